// ============================================================================
// probe.rs : direct ngspice runs that hold a written figure to its own rule
// ============================================================================
//
// A probe row names one written figure of the library and a run that the
// figure must pass. Its last word is `pass`, for a row that fails the check
// when it misses, or `miss`, for a listed miss that is printed and does not
// fail it. A listed miss that passes fails the check, so that its word is
// changed with the change that mends it.

use crate::constraint::PUSH_OUT_LIMIT;
use crate::timing_sample::BETWEEN;
use crate::liberty::lookup::lookup;
use crate::liberty::parse::{table_of, Group};
use anyhow::{bail, Context as _, Result};

#[derive(Clone, Copy, Debug, PartialEq)]
pub enum Expect {
    Pass,
    Miss,
}

#[derive(Clone, Debug, PartialEq)]
pub enum Probe {
    // A clock gate's hold of a falling enable pin: the pin falls at the
    // written hold entry, and the enabled pulse's CLK-to-GCLK delay may grow
    // by at most PUSH_OUT_LIMIT over a run with the pin long settled.
    GateHoldPushOut { cell: String, pin: String, pin_slew_ps: f64, clock_slew_ps: f64 },
    // A latch's setup searched on ngspice on a bench whose latch closes and
    // opens again before the tested edge, as in any clocked use, held to the
    // written entry within the request's 5% or 2 ps.
    LatchSetupSearch { cell: String, pin: String, rising: bool, pin_slew_ps: f64, clock_slew_ps: f64 },
    // A pin's capacitance by charge over swing on ngspice: its rise from the
    // state of the code (the pin low) and its fall from the state that the
    // rise leaves, each from a 20 ps (10 to 90%) ramp on an ideal source
    // with the ledger's load on the output, held to the written
    // rise_capacitance and fall_capacitance within the request's 5%.
    PinCapacitance { cell: String, pin: String, state: String },
}

#[derive(Clone, Debug, PartialEq)]
pub struct Row {
    pub line: usize,
    pub text: String,
    pub probe: Probe,
    pub expect: Expect,
}

fn slew(word: &str, place: &str) -> Result<f64> {
    match word.parse::<f64>() {
        Ok(value) if value.is_finite() && value > 0.0 => Ok(value),
        _ => bail!("{place}: slew {word} is not a positive number of ps"),
    }
}

pub fn parse(text: &str, source: &str) -> Result<Vec<Row>> {
    let mut rows = Vec::new();
    for (number, raw) in text.lines().enumerate() {
        let line = raw.trim();
        if line.is_empty() || line.starts_with('#') {
            continue;
        }
        let place = format!("{source}:{}", number + 1);
        let words: Vec<&str> = line.split_whitespace().collect();
        let (last, head) = words.split_last().with_context(|| format!("{place}: empty row"))?;
        let expect = match *last {
            "pass" => Expect::Pass,
            "miss" => Expect::Miss,
            other => bail!("{place}: a row ends in pass or miss, not {other}"),
        };
        let probe = match head {
            ["gate-hold-push-out", cell, pin, "fall", pin_slew, clock_slew] => Probe::GateHoldPushOut {
                cell: cell.to_string(),
                pin: pin.to_string(),
                pin_slew_ps: slew(pin_slew, &place)?,
                clock_slew_ps: slew(clock_slew, &place)?,
            },
            ["gate-hold-push-out", ..] => bail!("{place}: gate-hold-push-out takes cell, pin, fall, pin slew and clock slew"),
            ["latch-setup-search", cell, pin, edge @ ("rise" | "fall"), pin_slew, clock_slew] => Probe::LatchSetupSearch {
                cell: cell.to_string(),
                pin: pin.to_string(),
                rising: *edge == "rise",
                pin_slew_ps: slew(pin_slew, &place)?,
                clock_slew_ps: slew(clock_slew, &place)?,
            },
            ["pin-capacitance", cell, pin, state] => Probe::PinCapacitance { cell: cell.to_string(), pin: pin.to_string(), state: state.to_string() },
            ["pin-capacitance", ..] => bail!("{place}: pin-capacitance takes cell, pin and the state code before the rise"),
            ["latch-setup-search", ..] => bail!("{place}: latch-setup-search takes cell, pin, rise or fall, pin slew and clock slew"),
            [kind, ..] => bail!("{place}: no probe kind {kind}"),
            [] => bail!("{place}: a row names a probe kind"),
        };
        rows.push(Row { line: number + 1, text: line.to_string(), probe, expect });
    }
    if rows.is_empty() {
        bail!("{source} holds no probe row");
    }
    Ok(rows)
}

// ----------------------------------------------------------------------------
// Figures
// ----------------------------------------------------------------------------

// What one row measured, and whether it meets its rule
#[derive(Clone, Debug, PartialEq)]
pub struct Measured {
    pub figure: String,
    pub passes: bool,
}

// Push-out of the delay at the written entry over the settled delay; a run
// that passes no GCLK edge misses
pub fn push_out(settled_ps: f64, at_entry_ps: Option<f64>, written_ps: f64) -> Result<Measured> {
    if !(settled_ps.is_finite() && settled_ps > 0.0) {
        bail!("settled CLK-to-GCLK delay {settled_ps} ps is not a positive time");
    }
    Ok(match at_entry_ps {
        Some(delay) if delay.is_finite() => {
            let grown = delay / settled_ps - 1.0;
            Measured {
                figure: format!(
                    "at the written {written_ps:.3} ps CLK-to-GCLK is {delay:.2} ps against {settled_ps:.2} ps settled, {:+.1}% (limit {:.0}%)",
                    100.0 * grown,
                    100.0 * PUSH_OUT_LIMIT
                ),
                passes: grown <= PUSH_OUT_LIMIT,
            }
        }
        Some(delay) => bail!("CLK-to-GCLK delay {delay} is not a number"),
        None => Measured { figure: format!("at the written {written_ps:.3} ps GCLK has no rising edge"), passes: false },
    })
}

// A written entry against ngspice's direct search at the same point, within
// the request's 5% or 2 ps of the latter
pub fn agreement(written_ps: f64, searched_ps: f64) -> Result<Measured> {
    if !(written_ps.is_finite() && searched_ps.is_finite()) {
        bail!("written {written_ps} ps or searched {searched_ps} ps is not a number");
    }
    let (share, floor_ps) = BETWEEN;
    let allowed = (share * searched_ps.abs()).max(floor_ps);
    let error = (written_ps - searched_ps).abs();
    Ok(Measured {
        figure: format!("written {written_ps:.3} ps against {searched_ps:.3} ps searched on ngspice, {error:.3} ps off, {allowed:.3} ps allowed"),
        passes: error <= allowed,
    })
}

// Written rise and fall capacitance against the charge over swing of each
// edge, within the request's 5% of the latter
pub const CAPACITANCE_SHARE: f64 = 0.05;

pub fn capacitance(written_ff: (f64, f64), measured_ff: (f64, f64)) -> Result<Measured> {
    let mut figures = Vec::new();
    let mut passes = true;
    for (edge, written, measured) in [("rise", written_ff.0, measured_ff.0), ("fall", written_ff.1, measured_ff.1)] {
        if !(written.is_finite() && written > 0.0 && measured.is_finite() && measured > 0.0) {
            bail!("{edge} capacitance written {written} fF or measured {measured} fF is not a positive number");
        }
        let error = written / measured - 1.0;
        passes &= error.abs() <= CAPACITANCE_SHARE;
        figures.push(format!("{edge} written {written:.4} fF against {measured:.4} fF, {:+.1}%", 100.0 * error));
    }
    Ok(Measured { figure: format!("{} (limit {:.0}%)", figures.join(", "), 100.0 * CAPACITANCE_SHARE), passes })
}

// The written rise_capacitance and fall_capacitance of a pin
pub fn written_capacitance(lib: &Group, cell: &str, pin: &str) -> Result<(f64, f64)> {
    let pin_group = lib.group("cell", cell)?.group("pin", pin)?;
    Ok((pin_group.number("rise_capacitance")?, pin_group.number("fall_capacitance")?))
}

// A written setup or hold entry at (pin slew, clock slew), interpolated on
// the table's own index as STA reads it
pub fn written_constraint(lib: &Group, cell: &str, pin: &str, related: &str, timing_type: &str, rising: bool, pin_slew_ps: f64, clock_slew_ps: f64) -> Result<f64> {
    let cell_group = lib.group("cell", cell)?;
    let pin_group = cell_group.group("pin", pin)?;
    let timings: Vec<&Group> = pin_group
        .children("timing")
        .filter(|t| t.text("related_pin").ok().as_deref() == Some(related) && t.text("timing_type").ok().as_deref() == Some(timing_type))
        .collect();
    let timing = match timings.as_slice() {
        [one] => *one,
        [] => bail!("{cell} pin {pin} has no {timing_type} timing against {related}"),
        _ => bail!("{cell} pin {pin} has {} {timing_type} timings against {related}", timings.len()),
    };
    let kind = if rising { "rise_constraint" } else { "fall_constraint" };
    let table_group = timing.children(kind).next().with_context(|| format!("{cell} pin {pin} {timing_type} has no {kind}"))?;
    let template = lib.group("lu_table_template", table_group.name())?;
    let (first, second) = match (template.text("variable_1")?.as_str(), template.text("variable_2")?.as_str()) {
        ("constrained_pin_transition", "related_pin_transition") => (pin_slew_ps, clock_slew_ps),
        ("related_pin_transition", "constrained_pin_transition") => (clock_slew_ps, pin_slew_ps),
        (one, two) => bail!("template {} has variables {one} and {two}, not the two transitions", table_group.name()),
    };
    // the library's time unit is 1ps, which the writer sets and the header check holds
    lookup(&table_of(lib, table_group)?, first, Some(second))
}

// ----------------------------------------------------------------------------
// Verdict
// ----------------------------------------------------------------------------

// A `pass` row that misses and a `miss` row that passes both fail
pub fn verdict(results: &[(Row, Measured)]) -> Result<()> {
    let mut wrong = Vec::new();
    for (row, measured) in results {
        let word = match (row.expect, measured.passes) {
            (Expect::Pass, true) => "pass",
            (Expect::Miss, false) => "listed miss",
            (Expect::Pass, false) => {
                wrong.push(format!("line {} misses: {}", row.line, row.text));
                "MISS"
            }
            (Expect::Miss, true) => {
                wrong.push(format!("line {} is listed as a miss and passes; mark it pass: {}", row.line, row.text));
                "PASSES, LISTED AS MISS"
            }
        };
        println!("probe line {} {word}: {} | {}", row.line, row.text, measured.figure);
    }
    if !wrong.is_empty() {
        bail!("{} of {} probe rows are wrong:\n{}", wrong.len(), results.len(), wrong.join("\n"));
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::liberty::parse::parse_library;

    #[test]
    fn rows_parse_and_garbled_rows_fail() {
        let rows = parse("# note\n\ngate-hold-push-out ICGx1_ASAP7_75t_R ENA fall 5 5 miss\n", "t").unwrap();
        assert_eq!(rows.len(), 1);
        assert_eq!(rows[0].line, 3);
        assert_eq!(rows[0].expect, Expect::Miss);
        assert_eq!(rows[0].probe, Probe::GateHoldPushOut { cell: "ICGx1_ASAP7_75t_R".into(), pin: "ENA".into(), pin_slew_ps: 5.0, clock_slew_ps: 5.0 });
        for bad in [
            "gate-hold-push-out ICGx1 ENA fall 5 5",
            "gate-hold-push-out ICGx1 ENA fall 5 5 maybe",
            "gate-hold-push-out ICGx1 ENA rise 5 5 pass",
            "gate-hold-push-out ICGx1 ENA fall five 5 pass",
            "gate-hold-push-out ICGx1 ENA fall 5 -5 pass",
            "gate-hold-push-out ICGx1 ENA fall 5 pass",
            "latch-setup-search DLLx1 D fall 5 pass",
            "latch-setup-search DLLx1 D down 5 5 pass",
            "other ICGx1 pass",
            "pass",
        ] {
            assert!(parse(bad, "t").is_err(), "{bad}");
        }
        // a file with no row is an error, not a pass
        assert!(parse("# nothing\n", "t").is_err());
        assert!(parse("", "t").is_err());
    }

    #[test]
    fn latch_rows_parse() {
        let rows = parse("latch-setup-search DLLx1_ASAP7_75t_R D fall 5 320 miss\n", "t").unwrap();
        assert_eq!(rows[0].probe, Probe::LatchSetupSearch { cell: "DLLx1_ASAP7_75t_R".into(), pin: "D".into(), rising: false, pin_slew_ps: 5.0, clock_slew_ps: 320.0 });
    }

    #[test]
    fn capacitance_rows_parse_and_their_figures_hold_both_edges() {
        let rows = parse("pin-capacitance ICGx1_ASAP7_75t_R CLK 0110 miss\n", "t").unwrap();
        assert_eq!(rows[0].probe, Probe::PinCapacitance { cell: "ICGx1_ASAP7_75t_R".into(), pin: "CLK".into(), state: "0110".into() });
        assert!(parse("pin-capacitance ICGx1_ASAP7_75t_R CLK miss", "t").is_err());
        // just inside and just past 5% on each edge, each way
        assert!(capacitance((1.0499, 0.9501), (1.0, 1.0)).unwrap().passes);
        assert!(!capacitance((1.0501, 1.0), (1.0, 1.0)).unwrap().passes);
        assert!(!capacitance((1.0, 0.9499), (1.0, 1.0)).unwrap().passes);
        // the hand figures for ICGx1 CLK: 1.625 fF written against 2.110 fF is 23% low
        let low = capacitance((1.625, 1.627), (2.110, 2.113)).unwrap();
        assert!(!low.passes && low.figure.contains("-23.0%"), "{}", low.figure);
        assert!(capacitance((0.0, 1.0), (1.0, 1.0)).is_err());
        assert!(capacitance((1.0, 1.0), (1.0, f64::NAN)).is_err());
    }

    #[test]
    fn written_capacitance_is_read_from_the_pin() {
        let lib = parse_library("library (t) {\n cell (G) { pin (CLK) { direction : input; rise_capacitance : 1.5; fall_capacitance : 1.25; } pin (D) { capacitance : 1.0; } }\n}\n", "t").unwrap();
        assert_eq!(written_capacitance(&lib, "G", "CLK").unwrap(), (1.5, 1.25));
        assert!(written_capacitance(&lib, "G", "D").is_err());
        assert!(written_capacitance(&lib, "G", "SE").is_err());
    }

    #[test]
    fn agreement_just_past_its_limit_misses_and_just_inside_passes() {
        // the 2 ps floor below 40 ps, 5% above it, on either side
        assert!(agreement(5.25 + 1.999, 5.25).unwrap().passes);
        assert!(!agreement(5.25 - 2.001, 5.25).unwrap().passes);
        assert!(agreement(-100.0 + 4.999, -100.0).unwrap().passes);
        assert!(!agreement(-100.0 - 5.001, -100.0).unwrap().passes);
        // the hand figures: 5.25 ps written against 8.81 ps searched
        let late = agreement(5.25, 8.81).unwrap();
        assert!(!late.passes && late.figure.contains("3.560 ps off"), "{}", late.figure);
        assert!(agreement(f64::NAN, 8.81).is_err());
        assert!(agreement(5.25, f64::INFINITY).is_err());
    }

    #[test]
    fn push_out_just_past_the_limit_misses_and_just_inside_passes() {
        assert!(push_out(20.0, Some(20.0 * 1.0999), -22.0).unwrap().passes);
        assert!(!push_out(20.0, Some(20.0 * 1.1001), -22.0).unwrap().passes);
        // a pulse that comes earlier than settled passes
        assert!(push_out(20.0, Some(19.0), -22.0).unwrap().passes);
        // the hand figures: 37.7 ps against 20.6 ps is 83% late
        let late = push_out(20.6, Some(37.7), -27.7).unwrap();
        assert!(!late.passes && late.figure.contains("+83.0%"), "{}", late.figure);
        // a blocked pulse misses; garbled figures are errors
        assert!(!push_out(20.0, None, -22.0).unwrap().passes);
        assert!(push_out(0.0, Some(20.0), -22.0).is_err());
        assert!(push_out(f64::NAN, Some(20.0), -22.0).is_err());
        assert!(push_out(20.0, Some(f64::NAN), -22.0).is_err());
    }

    fn row(expect: Expect) -> Row {
        Row { line: 7, text: "gate-hold-push-out X ENA fall 5 5".into(), probe: Probe::GateHoldPushOut { cell: "X".into(), pin: "ENA".into(), pin_slew_ps: 5.0, clock_slew_ps: 5.0 }, expect }
    }

    #[test]
    fn verdict_fails_a_missing_pass_row_and_a_passing_miss_row() {
        let passed = Measured { figure: "ok".into(), passes: true };
        let missed = Measured { figure: "late".into(), passes: false };
        assert!(verdict(&[(row(Expect::Pass), passed.clone()), (row(Expect::Miss), missed.clone())]).is_ok());
        assert!(verdict(&[(row(Expect::Pass), missed.clone())]).unwrap_err().to_string().contains("line 7 misses"));
        assert!(verdict(&[(row(Expect::Miss), passed.clone())]).unwrap_err().to_string().contains("mark it pass"));
    }

    // A 3 by 3 hold table whose entries all differ, read off the grid in
    // both axes, in the last interval, and with the template's axes swapped
    fn library(variables: (&str, &str)) -> Group {
        let text = format!(
            "library (t) {{\n lu_table_template (c3) {{ variable_1 : {}; variable_2 : {}; index_1 (\"5, 40, 320\"); index_2 (\"5, 40, 320\"); }}\n cell (G) {{ pin (ENA) {{ direction : input;\n timing () {{ related_pin : \"CLK\"; timing_type : hold_rising;\n fall_constraint (c3) {{ index_1 (\"5, 40, 320\"); index_2 (\"5, 40, 320\"); values (\"1, 2, 4\", \"8, 16, 32\", \"64, 128, 256\"); }} }} }} }}\n}}\n",
            variables.0, variables.1
        );
        parse_library(&text, "t").unwrap()
    }

    #[test]
    fn written_entry_is_interpolated_on_its_own_axes() {
        let lib = library(("constrained_pin_transition", "related_pin_transition"));
        let read = |pin: f64, clock: f64| written_constraint(&lib, "G", "ENA", "CLK", "hold_rising", false, pin, clock).unwrap();
        assert_eq!(read(5.0, 5.0), 1.0);
        assert_eq!(read(320.0, 40.0), 128.0);
        // halfway on both axes of the last interval: (16 + 32 + 128 + 256) / 4
        assert!((read(180.0, 180.0) - 108.0).abs() < 1e-9);
        // off the grid on the pin axis only, and on the clock axis only
        assert!((read(22.5, 5.0) - 4.5).abs() < 1e-9);
        assert!((read(5.0, 22.5) - 1.5).abs() < 1e-9);
        // swapped variables swap the axes
        let swapped = library(("related_pin_transition", "constrained_pin_transition"));
        let read = |pin: f64, clock: f64| written_constraint(&swapped, "G", "ENA", "CLK", "hold_rising", false, pin, clock).unwrap();
        assert_eq!(read(320.0, 40.0), 32.0);
        // a missing table, timing or pin fails
        assert!(written_constraint(&lib, "G", "ENA", "CLK", "hold_rising", true, 5.0, 5.0).is_err());
        assert!(written_constraint(&lib, "G", "ENA", "CLK", "setup_rising", false, 5.0, 5.0).is_err());
        assert!(written_constraint(&lib, "G", "SE", "CLK", "hold_rising", false, 5.0, 5.0).is_err());
        let odd = library(("input_net_transition", "related_pin_transition"));
        assert!(written_constraint(&odd, "G", "ENA", "CLK", "hold_rising", false, 5.0, 5.0).is_err());
    }
}
