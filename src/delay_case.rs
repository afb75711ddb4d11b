// ============================================================================
// delay_case.rs : written clock-to-output delays against a hand deck
// ============================================================================

use crate::bench::{CellSpec, Context};
use crate::hand::within;
use crate::liberty::parse::{kit_table, read_library, Group};
use crate::engine::{Measures, Runner};
use crate::templates::fill;
use crate::timing::arc_plans;
use anyhow::{bail, Context as _, Result};
use std::fs;
use std::path::Path;
use std::process::Command;

pub const CASE_SLEW_PS: f64 = 80.0;
pub const LOAD_CEILING_FF: f64 = 2.88;

// Both sides run the same circuit in the same simulator, so the limit only
// covers numerical noise.
pub const NOISE_LIMIT: (f64, f64) = (0.01, 0.1);

const TABLES: [&str; 2] = ["cell_rise", "cell_fall"];

#[derive(Clone, Debug, PartialEq)]
pub struct DeckPoint {
    pub measure: String,
    pub table: &'static str,
    pub load_ff: f64,
}

#[derive(Clone, Debug, PartialEq)]
pub struct DelayPoint {
    pub point: DeckPoint,
    pub written_ps: f64,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Difference {
    pub point: DeckPoint,
    pub written_ps: f64,
    pub hand_ps: f64,
    pub difference_ps: f64,
    pub allowed_ps: f64,
}

impl Difference {
    pub fn share(&self) -> f64 {
        self.difference_ps / self.allowed_ps
    }
}

fn same_point(a: f64, b: f64) -> bool {
    (a - b).abs() <= 1e-9 * b.abs().max(1.0)
}

fn listed(values: &[f64]) -> String {
    values.iter().map(|v| v.to_string()).collect::<Vec<_>>().join(", ")
}

// ----------------------------------------------------------------------------
// Deck points from measure names
// ----------------------------------------------------------------------------

// Measures are named TABLE_LOAD with the point written as p (cell_rise_0p72).
pub fn deck_points(deck: &str) -> Result<Vec<DeckPoint>> {
    let mut points = Vec::new();
    for line in deck.lines() {
        let fields: Vec<&str> = line.split_whitespace().collect();
        if fields.len() < 3 || !fields[0].eq_ignore_ascii_case(".meas") {
            continue;
        }
        let measure = fields[2].to_ascii_lowercase();
        let Some((table, load)) = TABLES.iter().find_map(|table| measure.strip_prefix(&format!("{table}_")).map(|load| (*table, load))) else {
            bail!("deck measure {measure} is not named cell_rise_LOAD or cell_fall_LOAD");
        };
        let digits = load.chars().all(|c| c.is_ascii_digit() || c == 'p') && load.matches('p').count() <= 1;
        let load_ff = match load.replace('p', ".").parse::<f64>() {
            Ok(value) if digits && value > 0.0 => value,
            _ => bail!("deck measure {measure}: `{load}` is not a load in fF"),
        };
        if points.iter().any(|p: &DeckPoint| p.table == table && same_point(p.load_ff, load_ff)) {
            bail!("deck measures {table} at {load_ff} fF twice");
        }
        points.push(DeckPoint { measure, table, load_ff });
    }
    if points.is_empty() {
        bail!("deck holds no cell_rise or cell_fall measure");
    }
    for point in &points {
        let other = if point.table == "cell_rise" { "cell_fall" } else { "cell_rise" };
        if !points.iter().any(|p| p.table == other && same_point(p.load_ff, point.load_ff)) {
            bail!("deck measures {} at {} fF but not {other}", point.table, point.load_ff);
        }
    }
    Ok(points)
}

// ----------------------------------------------------------------------------
// Written delays at the deck points
// ----------------------------------------------------------------------------

pub fn written_delays(lib: &Group, spec: &CellSpec, points: &[DeckPoint]) -> Result<Vec<DelayPoint>> {
    let timing_type = arc_plans(spec.kind, CASE_SLEW_PS, LOAD_CEILING_FF)[0].timing_type;
    let mut found = Vec::new();
    for table_name in TABLES {
        let table = kit_table(lib, spec.name, spec.output, spec.clock, timing_type, table_name)?;
        let arc = format!("{} {} {}>{} {table_name}", lib.source, spec.name, spec.clock, spec.output);
        let Some(row) = table.index_1.iter().position(|s| same_point(*s, CASE_SLEW_PS)) else {
            bail!("{arc}: slew {CASE_SLEW_PS} ps is not a grid point of index_1 ({})", listed(&table.index_1));
        };

        // deck loads and grid loads under the ceiling must be the same set
        for point in points.iter().filter(|p| p.table == table_name) {
            if point.load_ff > LOAD_CEILING_FF && !same_point(point.load_ff, LOAD_CEILING_FF) {
                bail!("{arc}: deck load {} fF lies above the {LOAD_CEILING_FF} fF ceiling", point.load_ff);
            }
            let Some(column) = table.index_2.iter().position(|l| same_point(*l, point.load_ff)) else {
                bail!("{arc}: deck load {} fF is not a grid point of index_2 ({})", point.load_ff, listed(&table.index_2));
            };
            found.push(DelayPoint { point: point.clone(), written_ps: table.values[row][column] });
        }
        for load in table.index_2.iter().filter(|l| **l <= LOAD_CEILING_FF || same_point(**l, LOAD_CEILING_FF)) {
            if !points.iter().any(|p| p.table == table_name && same_point(p.load_ff, *load)) {
                bail!("{arc}: grid point {load} fF has no measure in the deck");
            }
        }
    }
    Ok(found)
}

// ----------------------------------------------------------------------------
// Comparison
// ----------------------------------------------------------------------------

pub fn differences(written: &[DelayPoint], hand: &Measures) -> Result<Vec<Difference>> {
    written
        .iter()
        .map(|delay| {
            let seconds = hand.get(&delay.point.measure).with_context(|| format!("deck measure {} missing", delay.point.measure))?;
            let hand_ps = seconds * 1e12;
            Ok(Difference {
                point: delay.point.clone(),
                written_ps: delay.written_ps,
                hand_ps,
                difference_ps: (delay.written_ps - hand_ps).abs(),
                allowed_ps: (NOISE_LIMIT.0 * hand_ps.abs()).max(NOISE_LIMIT.1),
            })
        })
        .collect()
}

// The largest share of its allowed difference; a non-finite value is largest.
pub fn worst(found: &[Difference]) -> Option<&Difference> {
    found.iter().max_by(|a, b| {
        let key = |d: &Difference| if d.share().is_finite() { d.share() } else { f64::INFINITY };
        key(a).total_cmp(&key(b))
    })
}

pub fn judge(spec: &CellSpec, found: &[Difference]) -> Result<()> {
    let arc = format!("{}-to-{}", spec.clock, spec.output);
    for d in found {
        println!(
            "delay-case {} {arc} {} slew {CASE_SLEW_PS} ps load {} fF: written {:.4} ps, hand-written deck {:.4} ps, difference {:.4} of {:.4} ps allowed",
            spec.name, d.point.table, d.point.load_ff, d.written_ps, d.hand_ps, d.difference_ps, d.allowed_ps
        );
    }
    let Some(largest) = worst(found) else { bail!("no {arc} point to compare") };
    println!(
        "delay-case {} {arc}: largest difference {:.4} ps at {} {} fF, {:.4} of the {:.4} ps allowed",
        spec.name, largest.difference_ps, largest.point.table, largest.point.load_ff, largest.share(), largest.allowed_ps
    );
    let misses: Vec<String> = found
        .iter()
        .filter(|d| !within(d.written_ps, d.hand_ps, NOISE_LIMIT))
        .map(|d| format!("{} {} fF", d.point.table, d.point.load_ff))
        .collect();
    if !misses.is_empty() {
        bail!("written {arc} of {} differs from the hand-written deck at {}", spec.name, misses.join(", "));
    }
    Ok(())
}

// ----------------------------------------------------------------------------
// Run
// ----------------------------------------------------------------------------

pub fn convert_netlist(script: &Path, pdk_root: &Path, target: &Path) -> Result<()> {
    let output = Command::new("sh")
        .arg(script)
        .arg(target)
        .env("PDK_ROOT", pdk_root)
        .output()
        .with_context(|| format!("cannot start {}", script.display()))?;
    if !output.status.success() {
        bail!("{} failed with {}: {}", script.display(), output.status, String::from_utf8_lossy(&output.stderr).trim());
    }
    let size = fs::metadata(target).with_context(|| format!("{} wrote no {}", script.display(), target.display()))?.len();
    if size == 0 {
        bail!("{} wrote an empty {}", script.display(), target.display());
    }
    Ok(())
}

pub fn run(context: &Context, runner: &Runner, deck_path: &Path, liberty: &Path, script: &Path, spec: &CellSpec) -> Result<()> {
    let lib = read_library(liberty)?;
    let template = fs::read_to_string(deck_path).with_context(|| format!("hand-written deck {} missing", deck_path.display()))?;
    let points = deck_points(&template).with_context(|| format!("in {}", deck_path.display()))?;
    let written = written_delays(&lib, spec, &points)?;

    let netlist = runner.root.join("asap7sc7p5t_28_R.sp");
    convert_netlist(script, &context.kit.pdk_root, &netlist)?;

    let values = vec![
        ("model_card", context.kit.model_card(context.corner.name).display().to_string()),
        ("kit_netlist", netlist.display().to_string()),
        ("temp", format!("{}", context.corner.temp)),
        ("vdd", format!("{}", context.corner.vdd)),
    ];
    let deck = fill(&deck_path.display().to_string(), &template, &values)?;
    let name = deck_path.file_stem().and_then(|s| s.to_str()).unwrap_or("delay_case");
    let measures = runner.run(name, &deck)?;
    judge(spec, &differences(&written, &measures)?)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::bench::cell;
    use crate::corners::{Corner, Flavour};
    use crate::kit::Kit;
    use crate::liberty::parse::parse_library;

    const DECK: &str = "\
.meas tran cell_rise_0p72 trig v(clock_pin) val='vdd/2' rise=1 td=1650p targ v(out_0p72) val='vdd/2' rise=1 td=1650p
.meas tran cell_rise_1p44 trig v(clock_pin) val='vdd/2' rise=1 td=1650p targ v(out_1p44) val='vdd/2' rise=1 td=1650p
.meas tran cell_fall_0p72 trig v(clock_pin) val='vdd/2' rise=1 td=3250p targ v(out_0p72) val='vdd/2' fall=1 td=3250p
.meas tran cell_fall_1p44 trig v(clock_pin) val='vdd/2' rise=1 td=3250p targ v(out_1p44) val='vdd/2' fall=1 td=3250p
";

    // every corner differs; the 80 ps row is the second
    const LIBERTY: &str = r#"library (sample) {
  cell (DFFHQNx1_ASAP7_75t_R) {
    pin (QN) {
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (delay_template_7x7) {
          index_1 ("40, 80");
          index_2 ("0.72, 1.44, 5.76");
          values ("50.1, 55.2, 70.3", "60.4, 65.5, 80.6");
        }
        cell_fall (delay_template_7x7) {
          index_1 ("40, 80");
          index_2 ("0.72, 1.44, 5.76");
          values ("51.1, 56.2, 71.3", "61.4, 66.5, 81.6");
        }
      }
    }
  }
}
"#;

    fn dff() -> CellSpec {
        cell(crate::corners::Flavour::R, "DFFHQNx1_ASAP7_75t_R").unwrap()
    }

    fn written(text: &str, deck: &str) -> Result<Vec<DelayPoint>> {
        let lib = parse_library(text, "sample.lib")?;
        written_delays(&lib, &dff(), &deck_points(deck)?)
    }

    fn hand(values: &[(&str, f64)]) -> Measures {
        values.iter().map(|(name, ps)| (name.to_string(), ps * 1e-12)).collect()
    }

    fn exact() -> Vec<(&'static str, f64)> {
        vec![("cell_rise_0p72", 60.4), ("cell_rise_1p44", 65.5), ("cell_fall_0p72", 61.4), ("cell_fall_1p44", 66.5)]
    }

    fn outcome(changes: &[(&str, f64)]) -> Result<()> {
        let mut values = exact();
        for (name, ps) in changes {
            values.iter_mut().find(|(n, _)| n == name).unwrap().1 = *ps;
        }
        judge(&dff(), &differences(&written(LIBERTY, DECK)?, &hand(&values))?)
    }

    #[test]
    fn points_come_from_the_80_ps_row() {
        let found = written(LIBERTY, DECK).unwrap();
        let pairs: Vec<(&str, f64, f64)> = found.iter().map(|d| (d.point.table, d.point.load_ff, d.written_ps)).collect();
        assert_eq!(pairs, [("cell_rise", 0.72, 60.4), ("cell_rise", 1.44, 65.5), ("cell_fall", 0.72, 61.4), ("cell_fall", 1.44, 66.5)]);
    }

    #[test]
    fn limit_is_one_percent_or_a_tenth_of_a_picosecond() {
        assert!(outcome(&[]).is_ok());
        assert!(outcome(&[("cell_rise_1p44", 65.5 / 1.0099)]).is_ok());
        let error = outcome(&[("cell_rise_1p44", 65.5 / 1.0101)]).unwrap_err().to_string();
        assert!(error.contains("differs from the hand-written deck at cell_rise 1.44 fF"), "{error}");
        assert!(!error.contains("cell_fall"), "{error}");
        assert!(outcome(&[("cell_fall_0p72", 61.4 / 0.9901)]).is_ok());
        assert!(outcome(&[("cell_fall_0p72", 61.4 / 0.9899)]).is_err());
        assert!(outcome(&[("cell_rise_0p72", f64::NAN)]).is_err());
    }

    #[test]
    fn floor_of_a_tenth_holds_for_short_delays() {
        let point = DeckPoint { measure: "cell_rise_0p72".into(), table: "cell_rise", load_ff: 0.72 };
        let short = [DelayPoint { point, written_ps: 5.0 }];
        assert!(judge(&dff(), &differences(&short, &hand(&[("cell_rise_0p72", 5.099)])).unwrap()).is_ok());
        assert!(judge(&dff(), &differences(&short, &hand(&[("cell_rise_0p72", 5.101)])).unwrap()).is_err());
        assert!(differences(&short, &hand(&[("cell_fall_0p72", 5.0)])).is_err());
    }

    #[test]
    fn worst_point_wins_in_either_order() {
        let lib = written(LIBERTY, DECK).unwrap();
        let near = differences(&lib[..1], &hand(&[("cell_rise_0p72", 60.45)])).unwrap().remove(0);
        let far = differences(&lib[1..2], &hand(&[("cell_rise_1p44", 65.0)])).unwrap().remove(0);
        assert_eq!(worst(&[near.clone(), far.clone()]).unwrap().point.measure, "cell_rise_1p44");
        assert_eq!(worst(&[far.clone(), near.clone()]).unwrap().point.measure, "cell_rise_1p44");
        let broken = differences(&lib[..1], &hand(&[("cell_rise_0p72", f64::NAN)])).unwrap().remove(0);
        assert_eq!(worst(&[far.clone(), broken.clone()]).unwrap().point.measure, "cell_rise_0p72");
        assert_eq!(worst(&[broken, far]).unwrap().point.measure, "cell_rise_0p72");
        assert!(worst(&[]).is_none());
    }

    #[test]
    fn missing_liberty_fails() {
        let kit = Kit { pdk_root: "/tmp/nokit".into(), flow_home: "/tmp/nokit".into() };
        let context = Context { kit, corner: Corner { name: "tt", vdd: 0.7, temp: 25.0 }, flavour: Flavour::R, build: std::env::temp_dir().join("charge-ledger-nokit") };
        let deck = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/dffhqnx1_clk_qn.sp");
        let script = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/convert_netlist.sh");
        let runner = Runner::new(&context.build.join("runs"), "delay-case-tt-R", &context.kit.osdi()).unwrap();
        let error = format!("{:#}", run(&context, &runner, &deck, Path::new("nokit/charge_ledger_tt.lib"), &script, &dff()).unwrap_err());
        assert!(error.contains("nokit/charge_ledger_tt.lib"), "{error}");
    }

    #[test]
    fn missing_cell_pin_or_arc_fails() {
        let no_cell = LIBERTY.replace("DFFHQNx1_ASAP7_75t_R", "DHLx1_ASAP7_75t_R");
        assert!(format!("{:#}", written(&no_cell, DECK).unwrap_err()).contains("no cell (DFFHQNx1_ASAP7_75t_R)"));
        let no_pin = LIBERTY.replace("pin (QN)", "pin (Q)");
        assert!(format!("{:#}", written(&no_pin, DECK).unwrap_err()).contains("no pin (QN)"));
        let no_arc = LIBERTY.replace("related_pin : \"CLK\"", "related_pin : \"D\"");
        assert!(format!("{:#}", written(&no_arc, DECK).unwrap_err()).contains("no cell_rise table"));
        let no_fall = LIBERTY.replacen("cell_fall", "fall_transition", 1);
        assert!(format!("{:#}", written(&no_fall, DECK).unwrap_err()).contains("no cell_fall table"));
    }

    #[test]
    fn off_grid_points_fail() {
        let no_slew = LIBERTY.replace("\"40, 80\"", "\"40, 79.5\"");
        let error = format!("{:#}", written(&no_slew, DECK).unwrap_err());
        assert!(error.contains("slew 80 ps is not a grid point"), "{error}");
        let off_load = DECK.replace("_1p44", "_2p0");
        let error = format!("{:#}", written(LIBERTY, &off_load).unwrap_err());
        assert!(error.contains("deck load 2 fF is not a grid point"), "{error}");
        let above = LIBERTY.replace("5.76", "2.88");
        let error = format!("{:#}", written(&above, DECK).unwrap_err());
        assert!(error.contains("grid point 2.88 fF has no measure"), "{error}");
        let high = DECK.replace("_1p44", "_5p76");
        let error = format!("{:#}", written(LIBERTY, &high).unwrap_err());
        assert!(error.contains("above the 2.88 fF ceiling"), "{error}");
    }

    #[test]
    fn garbled_values_fail() {
        let garbled = LIBERTY.replace("60.4, 65.5", "60.4, 65.5x");
        assert!(format!("{:#}", written(&garbled, DECK).unwrap_err()).contains("is not a number"));
        let unclosed = LIBERTY.replace("\"61.4, 66.5, 81.6\");", "\"61.4, 66.5, 81.6\"");
        assert!(written(&unclosed, DECK).is_err());
        let short = LIBERTY.replace("\"61.4, 66.5, 81.6\"", "\"61.4, 66.5\"");
        assert!(format!("{:#}", written(&short, DECK).unwrap_err()).contains("values are not 2 by 3"));
    }

    #[test]
    fn deck_names_must_read_as_points() {
        assert!(deck_points("* nothing\n").is_err());
        assert!(deck_points(&DECK.replace("cell_rise_0p72", "delay_rise_0p72")).is_err());
        assert!(deck_points(&DECK.replace("cell_rise_0p72", "cell_rise_0x72")).is_err());
        assert!(deck_points(&DECK.replace("cell_rise_0p72", "cell_rise_0p7p2")).is_err());
        assert!(deck_points(&DECK.replace("cell_rise_1p44", "cell_rise_0p72")).is_err());
        let lone: String = DECK.lines().filter(|l| !l.contains("cell_fall_1p44")).map(|l| format!("{l}\n")).collect();
        assert!(deck_points(&lone).unwrap_err().to_string().contains("but not cell_fall"));
    }

    #[test]
    fn failing_script_is_named() {
        let error = convert_netlist(Path::new("/nonexistent/convert_netlist.sh"), Path::new("/tmp/nokit"), &std::env::temp_dir().join("charge-ledger-nokit.sp"))
            .unwrap_err()
            .to_string();
        assert!(error.contains("convert_netlist.sh failed"), "{error}");
    }
}
