// ============================================================================
// write.rs : Liberty cells from stored timing
// ============================================================================

use crate::bench::{toggle_pin, CellSpec};
use crate::corners::Corner;
use crate::constraint::{liberty_groups, CellConstraints};
use crate::liberty::header::{Header, PASSIVE_TEMPLATE, POWER_TEMPLATE};
use crate::timing::{Charges, Hidden};
use crate::states::{Kind, Toggle};
use crate::timing::{Arc, CellTiming};
use anyhow::{bail, Context, Result};
use std::fmt::Write as _;
use std::fs;
use std::path::Path;

fn list(values: &[f64]) -> String {
    values.iter().map(|v| format!("{v}")).collect::<Vec<_>>().join(", ")
}

// A table on index_1 by index_2; an empty index_2 makes a one-dimensional table
fn table(out: &mut String, name: &str, template: &str, slews: &[f64], loads: &[f64], values: &[f64]) -> Result<()> {
    let columns = loads.len().max(1);
    if values.len() != slews.len() * columns {
        bail!("{name}: {} values for a {}x{} index", values.len(), slews.len(), loads.len());
    }
    writeln!(out, "        {name} ({template}) {{")?;
    writeln!(out, "          index_1 (\"{}\");", list(slews))?;
    if !loads.is_empty() {
        writeln!(out, "          index_2 (\"{}\");", list(loads))?;
    }
    writeln!(out, "          values ( \\")?;
    let rows: Vec<&[f64]> = if loads.is_empty() { vec![values] } else { values.chunks(columns).collect() };
    for (row, chunk) in rows.iter().enumerate() {
        let line = chunk.iter().map(|v| format!("{v:.5}")).collect::<Vec<_>>().join(", ");
        let end = if row + 1 == rows.len() { " \\" } else { ", \\" };
        writeln!(out, "            \"{line}\"{end}")?;
    }
    writeln!(out, "          );")?;
    writeln!(out, "        }}")?;
    Ok(())
}

// Liberty energies are in the unit of capacitance times voltage squared
pub fn energy_unit_fj(header: &Header) -> Result<f64> {
    let load = &header.capacitive_load_unit;
    let farad = match load.unit.to_ascii_lowercase().as_str() {
        "ff" => 1.0,
        "pf" => 1e3,
        _ => bail!("capacitive_load_unit {} is not ff or pf", load.unit),
    };
    let volt = match header.voltage_unit.as_str() {
        "1V" => 1.0,
        "1mV" => 1e-3,
        other => bail!("voltage_unit {other} is not 1V or 1mV"),
    };
    Ok(load.value * farad * volt * volt)
}

// Internal power of the output, related to one input pin
fn output_power(out: &mut String, arc: &Arc, slews: &[f64], loads: &[f64], vdd: f64, unit_fj: f64) -> Result<()> {
    let columns = loads.len();
    let energies = |charges: &Charges, charged: bool| -> Vec<f64> {
        (0..charges.len()).map(|point| charges.liberty_fj(point, vdd, if charged { loads[point % columns] } else { 0.0 }) / unit_fj).collect()
    };
    writeln!(out, "      internal_power () {{")?;
    writeln!(out, "        related_pin : \"{}\";", arc.related)?;
    writeln!(out, "        related_pg_pin : VDD;")?;
    table(out, "rise_power", POWER_TEMPLATE, slews, loads, &energies(&arc.rise_charges, true))?;
    table(out, "fall_power", POWER_TEMPLATE, slews, loads, &energies(&arc.fall_charges, false))?;
    writeln!(out, "      }}")?;
    Ok(())
}

// Hidden power of an input pin, one group per condition. An edge that moves
// the output under a condition has no table there, because its energy is in
// the output's internal power.
fn hidden_power(out: &mut String, pin: &str, hidden: &[Hidden], slews: &[f64], vdd: f64, unit_fj: f64) -> Result<()> {
    let mut conditions: Vec<&str> = Vec::new();
    for group in hidden.iter().filter(|h| h.pin == pin) {
        if !conditions.contains(&group.when.as_str()) {
            conditions.push(&group.when);
        }
    }
    for when in conditions {
        writeln!(out, "      internal_power () {{")?;
        writeln!(out, "        when : \"{when}\";")?;
        writeln!(out, "        related_pg_pin : VDD;")?;
        for (name, rising) in [("rise_power", true), ("fall_power", false)] {
            let found: Vec<&Hidden> = hidden.iter().filter(|h| h.pin == pin && h.when == when && h.rising == rising).collect();
            match found.as_slice() {
                [] => {}
                [group] => {
                    let energies: Vec<f64> = (0..group.charges.len()).map(|point| group.charges.liberty_fj(point, vdd, 0.0) / unit_fj).collect();
                    table(out, name, PASSIVE_TEMPLATE, slews, &[], &energies)?;
                }
                _ => bail!("{pin}: {name} under {when} given {} times", found.len()),
            }
        }
        writeln!(out, "      }}")?;
    }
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

pub fn cell(spec: &CellSpec, timing: &CellTiming, constraints: &[CellConstraints], header: &Header, area: f64, max_load: f64, vdd: f64) -> Result<String> {
    let unit_fj = energy_unit_fj(header)?;
    let mut out = String::new();
    writeln!(out, "  cell ({}) {{", spec.name)?;
    writeln!(out, "    area : {area:.4};")?;
    if spec.kind == Kind::ClockGate {
        writeln!(out, "    clock_gating_integrated_cell : latch_posedge_precontrol;")?;
    }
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
    writeln!(out, "    pin ({}) {{", spec.output)?;
    writeln!(out, "      direction : output;")?;
    match spec.kind {
        Kind::FlipFlopRising | Kind::ScanFlipFlopRising => writeln!(out, "      function : \"IQN\";")?,
        Kind::LatchHigh | Kind::LatchLow => writeln!(out, "      function : \"IQ\";")?,
        Kind::ClockGate => {
            writeln!(out, "      clock_gate_out_pin : true;")?;
            writeln!(out, "      state_function : \"{} & IQ\";", spec.clock)?;
        }
    }
    writeln!(out, "      related_power_pin : VDD;\n      related_ground_pin : VSS;")?;
    writeln!(out, "      max_capacitance : {max_load};")?;
    for arc in &timing.arcs {
        timing_group(&mut out, arc, &timing.slews, &timing.loads)?;
    }
    for arc in &timing.arcs {
        output_power(&mut out, arc, &timing.slews, &timing.loads, vdd, unit_fj)?;
    }
    writeln!(out, "    }}")?;

    // inputs
    for (pin, is_clock) in spec.kind.toggles().into_iter().map(|toggle| (toggle_pin(toggle, spec), toggle == Toggle::Clock)) {
        let cap = timing.caps.iter().find(|c| c.pin == pin).with_context(|| format!("{}: no capacitance for {pin}", spec.name))?;
        writeln!(out, "    pin ({pin}) {{")?;
        writeln!(out, "      direction : input;")?;
        if is_clock {
            writeln!(out, "      clock : true;")?;
        }
        if spec.kind == Kind::ClockGate {
            let role = if is_clock { "clock_gate_clock_pin" } else if pin == spec.data { "clock_gate_enable_pin" } else { "clock_gate_test_pin" };
            writeln!(out, "      {role} : true;")?;
        }
        writeln!(out, "      related_power_pin : VDD;\n      related_ground_pin : VSS;")?;
        writeln!(out, "      capacitance : {:.5};", cap.rise.max(cap.fall))?;
        writeln!(out, "      rise_capacitance : {:.5};", cap.rise)?;
        writeln!(out, "      fall_capacitance : {:.5};", cap.fall)?;
        // a pin whose setup and hold miss is listed in signoff/pending and
        // written without them
        if let Some(own) = constraints.iter().find(|c| c.pin == pin) {
            if is_clock || own.related != spec.clock {
                bail!("{}: constraints of {pin} against {}", spec.name, own.related);
            }
            liberty_groups(&mut out, own, header.time_unit_ps)?;
        }
        hidden_power(&mut out, pin, &timing.hidden, &timing.slews, vdd, unit_fj)?;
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
        Kind::ScanFlipFlopRising => {
            let [(enable, _), (scan, _)] = spec.side else {
                bail!("{}: a scan flip-flop takes SE and SI as its side pins", spec.name);
            };
            writeln!(
                out,
                "    ff (IQ, IQN) {{\n      clocked_on : \"{}\";\n      next_state : \"({} * !{enable}) + ({enable} * {scan})\";\n    }}",
                spec.clock, spec.data
            )?;
        }
        Kind::ClockGate => {
            // the latch is transparent while the clock is low and takes ENA or SE
            let [(test, _)] = spec.side else {
                bail!("{}: a clock gate takes SE as its one side pin", spec.name);
            };
            writeln!(out, "    statetable (\"{} {} {test}\", \"IQ\") {{", spec.clock, spec.data)?;
            writeln!(out, "      table : \"L L L : - : L, \\")?;
            writeln!(out, "               L L H : - : H, \\")?;
            writeln!(out, "               L H L : - : H, \\")?;
            writeln!(out, "               L H H : - : H, \\")?;
            writeln!(out, "               H - - : - : N\";")?;
            writeln!(out, "    }}")?;
            writeln!(out, "    pin (IQ) {{\n      direction : internal;\n      internal_node : \"IQ\";\n    }}")?;
        }
    }
    writeln!(out, "  }}")?;
    Ok(out)
}

pub fn library(name: &str, header: &Header, corner: &Corner, cells: &[(CellSpec, CellTiming, Vec<CellConstraints>)], lef: &Path) -> Result<String> {
    if (header.nom_voltage - corner.vdd).abs() > 1e-9 {
        bail!("kit header voltage {} differs from corner {} ({} V)", header.nom_voltage, corner.name, corner.vdd);
    }
    let mut out = format!("/* {name}: written by charge-ledger from its own solver runs, which ngspice checks at a fixed sample; do not edit. */\n");
    out.push_str(&header.write(name));
    for (spec, timing, constraints) in cells {
        if timing.cell != spec.name {
            bail!("timing of {} given for {}", timing.cell, spec.name);
        }
        if let Some(other) = constraints.iter().find(|c| c.cell != spec.name) {
            bail!("constraints of {} given for {}", other.cell, spec.name);
        }
        // each cell is characterised up to the largest load of its own index
        let max_load = timing.loads.iter().cloned().fold(0.0, f64::max);
        out.push_str(&cell(spec, timing, constraints, header, lef_area(lef, spec.name)?, max_load, corner.vdd)?);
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
        let spec = crate::bench::cell(crate::corners::Flavour::R, "DFFHQNx1_ASAP7_75t_R").unwrap();
        let timing = CellTiming {
            cell: spec.name.into(),
            slews: vec![5.0],
            loads: vec![0.72],
            arcs: vec![],
            caps: vec![PinCap { pin: "CLK".into(), rise: 0.47, fall: 0.46 }, PinCap { pin: "D".into(), rise: 0.55, fall: 0.54 }],
            leakage: vec![Leakage { when: "!CLK".into(), power_pw: 160.0 }],
            hidden: vec![],
        };
        let header = kit_header();
        let table = |check, data_rising| ConstraintTable { check, data_rising, values_ps: vec![1.5; 9], runs: vec![5; 9], budget: vec![8; 9], open: vec![false; 9] };
        let mut constraints = CellConstraints {
            cell: spec.name.into(),
            pin: "D".into(),
            related: "CLK".into(),
            sampling_rising: true,
            index_ps: crate::liberty::header::CONSTRAINT_INDEX_PS.to_vec(),
            tables: vec![table(Check::Setup, true), table(Check::Setup, false), table(Check::Hold, true), table(Check::Hold, false)],
            total_runs: 170,
        };
        let text = cell(&spec, &timing, std::slice::from_ref(&constraints), &header, 1.0, 46.08, 0.7).unwrap();
        let data_pin = &text[text.find("pin (D)").unwrap()..];
        assert!(data_pin.contains("timing_type : setup_rising;") && data_pin.contains("timing_type : hold_rising;"));
        assert!(!text[..text.find("pin (D)").unwrap()].contains("_constraint"));
        constraints.pin = "SI".into();
        let without = cell(&spec, &timing, std::slice::from_ref(&constraints), &header, 1.0, 46.08, 0.7).unwrap();
        assert!(!without.contains("_constraint"));
        constraints.pin = "CLK".into();
        assert!(cell(&spec, &timing, std::slice::from_ref(&constraints), &header, 1.0, 46.08, 0.7).is_err());
    }

    #[test]
    fn table_rejects_wrong_size() {
        let mut out = String::new();
        assert!(table(&mut out, "cell_rise", "t", &[1.0, 2.0], &[1.0], &[1.0]).is_err());
        table(&mut out, "cell_rise", "t", &[1.0, 2.0], &[1.0, 3.0], &[1.0, 2.0, 3.0, 4.0]).unwrap();
        assert!(out.contains("\"1.00000, 2.00000\", \\\n            \"3.00000, 4.00000\" \\"));
    }

    #[test]
    fn one_dimensional_table_has_one_row() {
        let mut out = String::new();
        table(&mut out, "fall_power", "p", &[5.0, 10.0, 20.0], &[], &[0.1, 0.2, 0.3]).unwrap();
        assert!(!out.contains("index_2"));
        assert!(out.contains("\"0.10000, 0.20000, 0.30000\" \\\n"), "{out}");
        assert!(table(&mut out, "fall_power", "p", &[5.0, 10.0], &[], &[0.1]).is_err());
    }

    fn arc_with(rise: Vec<f64>, fall: Vec<f64>) -> Arc {
        let charges = |q: Vec<f64>| Charges { q_vss: q.clone(), window: vec![500.0; q.len()], q_vdd: q, leak_pw: 100.0 };
        Arc {
            related: "CLK".into(),
            timing_type: "rising_edge".into(),
            timing_sense: "non_unate".into(),
            cell_rise: vec![],
            rise_transition: vec![],
            cell_fall: vec![],
            fall_transition: vec![],
            rise_charges: charges(rise),
            fall_charges: charges(fall),
        }
    }

    // Hand calculation at 0.7 V: a rise drawing 3 fC into 1 fF gives 2.1 - 0.49 fJ and
    // a fall drawing 1 fC gives 0.7 fJ, each less 100 pW x 500 ps = 5e-5 fJ.
    #[test]
    fn output_power_takes_the_load_off_the_rise_only() {
        let mut out = String::new();
        output_power(&mut out, &arc_with(vec![3.0], vec![1.0]), &[10.0], &[1.0], 0.7, 1.0).unwrap();
        let rise = out.find("rise_power").unwrap();
        let fall = out.find("fall_power").unwrap();
        assert!(out[rise..fall].contains("\"1.60995\""), "{out}");
        assert!(out[fall..].contains("\"0.69995\""), "{out}");
        let mut scaled = String::new();
        output_power(&mut scaled, &arc_with(vec![3.0], vec![1.0]), &[10.0], &[1.0], 0.7, 1e3).unwrap();
        assert!(scaled.contains("\"0.00161\""), "{scaled}");
    }

    fn kit_header() -> Header {
        let flow = std::env::var("FLOW_HOME").expect("FLOW_HOME is not set");
        crate::liberty::header::read_header(format!("{flow}/platforms/asap7/lib/NLDM/asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib")).unwrap()
    }

    #[test]
    fn energy_unit_follows_the_header() {
        let mut header = kit_header();
        assert_eq!(energy_unit_fj(&header).unwrap(), 1.0);
        header.capacitive_load_unit.unit = "pf".into();
        assert_eq!(energy_unit_fj(&header).unwrap(), 1e3);
        header.capacitive_load_unit.unit = "nokit".into();
        assert!(energy_unit_fj(&header).is_err());
    }

    #[test]
    fn hidden_groups_follow_their_conditions() {
        let charges = |q: f64| Charges { q_vdd: vec![q, q], q_vss: vec![q, q], window: vec![400.0; 2], leak_pw: 150.0 };
        let hidden = vec![
            Hidden { pin: "CLK".into(), when: "!D & QN".into(), rising: true, charges: charges(1.0) },
            Hidden { pin: "CLK".into(), when: "!D & QN".into(), rising: false, charges: charges(2.0) },
            Hidden { pin: "CLK".into(), when: "D & QN".into(), rising: false, charges: charges(3.0) },
            Hidden { pin: "D".into(), when: "CLK & QN".into(), rising: true, charges: charges(4.0) },
        ];
        let mut out = String::new();
        hidden_power(&mut out, "CLK", &hidden, &[5.0, 10.0], 0.7, 1.0).unwrap();
        assert_eq!(out.matches("internal_power").count(), 2);
        assert_eq!(out.matches("rise_power").count(), 1);
        assert_eq!(out.matches("fall_power").count(), 2);
        assert!(!out.contains("CLK & QN"));
        let twice = [hidden.clone(), hidden[..1].to_vec()].concat();
        assert!(hidden_power(&mut String::new(), "CLK", &twice, &[5.0, 10.0], 0.7, 1.0).is_err());
    }
}
