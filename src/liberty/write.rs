// ============================================================================
// write.rs : Liberty cells from stored timing
// ============================================================================

use crate::bench::{CellSpec, Corner};
use crate::constraint::{liberty_groups, CellConstraints};
use crate::liberty::header::Header;
use crate::states::Kind;
use crate::timing::{Arc, CellTiming};
use anyhow::{bail, Context, Result};
use std::fmt::Write as _;
use std::fs;
use std::path::Path;

fn list(values: &[f64]) -> String {
    values.iter().map(|v| format!("{v}")).collect::<Vec<_>>().join(", ")
}

fn table(out: &mut String, name: &str, template: &str, slews: &[f64], loads: &[f64], values: &[f64]) -> Result<()> {
    if values.len() != slews.len() * loads.len() {
        bail!("{name}: {} values for a {}x{} index", values.len(), slews.len(), loads.len());
    }
    writeln!(out, "        {name} ({template}) {{")?;
    writeln!(out, "          index_1 (\"{}\");", list(slews))?;
    writeln!(out, "          index_2 (\"{}\");", list(loads))?;
    writeln!(out, "          values ( \\")?;
    for (row, chunk) in values.chunks(loads.len()).enumerate() {
        let line = chunk.iter().map(|v| format!("{v:.4}")).collect::<Vec<_>>().join(", ");
        let end = if row + 1 == slews.len() { " \\" } else { ", \\" };
        writeln!(out, "            \"{line}\"{end}")?;
    }
    writeln!(out, "          );")?;
    writeln!(out, "        }}")?;
    Ok(())
}

fn timing_group(out: &mut String, arc: &Arc, slews: &[f64], loads: &[f64]) -> Result<()> {
    writeln!(out, "      timing () {{")?;
    writeln!(out, "        related_pin : \"{}\";", arc.related)?;
    writeln!(out, "        timing_sense : {};", arc.timing_sense)?;
    writeln!(out, "        timing_type : {};", arc.timing_type)?;
    table(out, "cell_rise", "delay_template_7x7", slews, loads, &arc.cell_rise)?;
    table(out, "rise_transition", "delay_template_7x7", slews, loads, &arc.rise_transition)?;
    table(out, "cell_fall", "delay_template_7x7", slews, loads, &arc.cell_fall)?;
    table(out, "fall_transition", "delay_template_7x7", slews, loads, &arc.fall_transition)?;
    writeln!(out, "      }}")?;
    Ok(())
}

// ----------------------------------------------------------------------------
// Cell area from the kit's LEF
// ----------------------------------------------------------------------------

pub fn lef_area(lef: &Path, cell: &str) -> Result<f64> {
    let text = fs::read_to_string(lef).with_context(|| format!("kit LEF {} missing", lef.display()))?;
    let start = text.find(&format!("MACRO {cell}\n")).with_context(|| format!("{cell} not in {}", lef.display()))?;
    let body = &text[start..];
    let end = body.find(&format!("END {cell}")).unwrap_or(body.len());
    for line in body[..end].lines() {
        let fields: Vec<&str> = line.split_whitespace().collect();
        if fields.first() == Some(&"SIZE") {
            if let [_, width, "BY", height, ..] = fields.as_slice() {
                let width: f64 = width.parse().with_context(|| format!("{cell}: garbled SIZE in {}", lef.display()))?;
                let height: f64 = height.parse().with_context(|| format!("{cell}: garbled SIZE in {}", lef.display()))?;
                return Ok(width * height);
            }
            bail!("{cell}: garbled SIZE line `{line}` in {}", lef.display());
        }
    }
    bail!("{cell}: no SIZE in {}", lef.display())
}

// ----------------------------------------------------------------------------
// Cells
// ----------------------------------------------------------------------------

pub fn cell(spec: &CellSpec, timing: &CellTiming, constraints: &CellConstraints, time_unit_ps: f64, area: f64, max_load: f64) -> Result<String> {
    let mut out = String::new();
    writeln!(out, "  cell ({}) {{", spec.name)?;
    writeln!(out, "    area : {area:.4};")?;
    writeln!(out, "    pg_pin (VDD) {{\n      pg_type : primary_power;\n      voltage_name : \"VDD\";\n    }}")?;
    writeln!(out, "    pg_pin (VSS) {{\n      pg_type : primary_ground;\n      voltage_name : \"VSS\";\n    }}")?;
    if timing.leakage.is_empty() {
        bail!("{}: no leakage states", spec.name);
    }
    let mean = timing.leakage.iter().map(|l| l.power_pw).sum::<f64>() / timing.leakage.len() as f64;
    writeln!(out, "    cell_leakage_power : {mean:.4};")?;
    for leak in &timing.leakage {
        writeln!(out, "    leakage_power () {{\n      when : \"{}\";\n      value : {:.4};\n      related_pg_pin : VDD;\n    }}", leak.when, leak.power_pw)?;
    }

    // output
    let function = match spec.kind {
        Kind::FlipFlopRising => "IQN",
        Kind::LatchHigh | Kind::LatchLow => "IQ",
        Kind::ClockGate => bail!("{}: clock gate Liberty is not built yet", spec.name),
    };
    writeln!(out, "    pin ({}) {{", spec.output)?;
    writeln!(out, "      direction : output;")?;
    writeln!(out, "      function : \"{function}\";")?;
    writeln!(out, "      related_power_pin : VDD;\n      related_ground_pin : VSS;")?;
    writeln!(out, "      max_capacitance : {max_load};")?;
    for arc in &timing.arcs {
        timing_group(&mut out, arc, &timing.slews, &timing.loads)?;
    }
    writeln!(out, "    }}")?;

    // inputs
    for (pin, is_clock) in [(spec.clock, true), (spec.data, false)] {
        let cap = timing.caps.iter().find(|c| c.pin == pin).with_context(|| format!("{}: no capacitance for {pin}", spec.name))?;
        writeln!(out, "    pin ({pin}) {{")?;
        writeln!(out, "      direction : input;")?;
        if is_clock {
            writeln!(out, "      clock : true;")?;
        }
        writeln!(out, "      related_power_pin : VDD;\n      related_ground_pin : VSS;")?;
        writeln!(out, "      capacitance : {:.5};", cap.rise.max(cap.fall))?;
        writeln!(out, "      rise_capacitance : {:.5};", cap.rise)?;
        writeln!(out, "      fall_capacitance : {:.5};", cap.fall)?;
        if !is_clock {
            if constraints.pin != pin || constraints.related != spec.clock {
                bail!("{}: constraints of {} against {} given for {pin}", spec.name, constraints.pin, constraints.related);
            }
            liberty_groups(&mut out, constraints, time_unit_ps)?;
        }
        writeln!(out, "    }}")?;
    }

    // state
    match spec.kind {
        Kind::FlipFlopRising => {
            writeln!(out, "    ff (IQ, IQN) {{\n      clocked_on : \"{}\";\n      next_state : \"{}\";\n    }}", spec.clock, spec.data)?;
        }
        Kind::LatchHigh => {
            writeln!(out, "    latch (IQ, IQN) {{\n      enable : \"{}\";\n      data_in : \"{}\";\n    }}", spec.clock, spec.data)?;
        }
        Kind::LatchLow => {
            writeln!(out, "    latch (IQ, IQN) {{\n      enable : \"!{}\";\n      data_in : \"{}\";\n    }}", spec.clock, spec.data)?;
        }
        Kind::ClockGate => unreachable!(),
    }
    writeln!(out, "  }}")?;
    Ok(out)
}

pub fn library(name: &str, header: &Header, corner: &Corner, cells: &[(CellSpec, CellTiming, CellConstraints)], lef: &Path) -> Result<String> {
    if (header.nom_voltage - corner.vdd).abs() > 1e-9 {
        bail!("kit header voltage {} differs from corner {} ({} V)", header.nom_voltage, corner.name, corner.vdd);
    }
    let mut out = format!("/* {name}: written by charge-ledger from its own ngspice runs; do not edit. */\n");
    out.push_str(&header.write(name));
    let max_load = header.delay_template.index_2.iter().cloned().fold(0.0, f64::max);
    for (spec, timing, constraints) in cells {
        if timing.cell != spec.name || constraints.cell != spec.name {
            bail!("timing of {} and constraints of {} given for {}", timing.cell, constraints.cell, spec.name);
        }
        out.push_str(&cell(spec, timing, constraints, header.time_unit_ps, lef_area(lef, spec.name)?, max_load)?);
    }
    out.push_str("}\n");
    Ok(out)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn lef_area_reads_size_and_fails_on_garble() {
        let path = std::env::temp_dir().join("charge-ledger-test.lef");
        fs::write(&path, "MACRO A_X\n  SIZE 1.08 BY 0.27 ;\nEND A_X\nMACRO B_X\n  SIZE x BY 0.27 ;\nEND B_X\n").unwrap();
        assert!((lef_area(&path, "A_X").unwrap() - 0.2916).abs() < 1e-12);
        assert!(lef_area(&path, "B_X").is_err());
        assert!(lef_area(&path, "C_X").is_err());
        assert!(lef_area(Path::new("/nonexistent.lef"), "A_X").is_err());
    }

    #[test]
    fn constraints_land_in_the_data_pin_only() {
        use crate::constraint::{Check, ConstraintTable};
        use crate::timing::{Leakage, PinCap};
        let spec = crate::bench::cell("DFFHQNx1_ASAP7_75t_R").unwrap();
        let timing = CellTiming {
            cell: spec.name.into(),
            slews: vec![5.0],
            loads: vec![0.72],
            arcs: vec![],
            caps: vec![PinCap { pin: "CLK".into(), rise: 0.47, fall: 0.46 }, PinCap { pin: "D".into(), rise: 0.55, fall: 0.54 }],
            leakage: vec![Leakage { when: "!CLK".into(), power_pw: 160.0 }],
        };
        let table = |check, data_rising| ConstraintTable { check, data_rising, values_ps: vec![1.5; 9], runs: vec![5; 9] };
        let mut constraints = CellConstraints {
            cell: spec.name.into(),
            pin: "D".into(),
            related: "CLK".into(),
            sampling_rising: true,
            index_ps: crate::liberty::header::CONSTRAINT_INDEX_PS.to_vec(),
            tables: vec![table(Check::Setup, true), table(Check::Setup, false), table(Check::Hold, true), table(Check::Hold, false)],
            total_runs: 170,
        };
        let text = cell(&spec, &timing, &constraints, 1.0, 1.0, 46.08).unwrap();
        let data_pin = &text[text.find("pin (D)").unwrap()..];
        assert!(data_pin.contains("timing_type : setup_rising;") && data_pin.contains("timing_type : hold_rising;"));
        assert!(!text[..text.find("pin (D)").unwrap()].contains("_constraint"));
        constraints.pin = "SI".into();
        assert!(cell(&spec, &timing, &constraints, 1.0, 1.0, 46.08).is_err());
    }

    #[test]
    fn table_rejects_wrong_size() {
        let mut out = String::new();
        assert!(table(&mut out, "cell_rise", "t", &[1.0, 2.0], &[1.0], &[1.0]).is_err());
        table(&mut out, "cell_rise", "t", &[1.0, 2.0], &[1.0, 3.0], &[1.0, 2.0, 3.0, 4.0]).unwrap();
        assert!(out.contains("\"1.0000, 2.0000\", \\\n            \"3.0000, 4.0000\" \\"));
    }
}
