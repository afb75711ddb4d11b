// ============================================================================
// report.rs : ledger report of a corner and flavour
// ============================================================================

use crate::bench::CellSpec;
use crate::constraint::{read_cell, section as constraint_section};
use crate::converge;
use crate::files::read_text;
use crate::kitpower::{compare, markdown, CellEntries};
use crate::ledger::{check_cell, read_csv};
use crate::liberty::parse::read_library;
use crate::patterns;
use crate::power::{kit_entries, median_reason, Booking};
use crate::report::{ledger_report, CellReport};
use crate::session::{commit, listed_constraint_misses, Session, LIBERTY_ENGINE};
use crate::states::{study_transitions, transitions, Kind};
use crate::timing::CellTiming;
use anyhow::{bail, Context as _, Result};
use std::fmt::Write as _;

// How the state codes of a cell with side pins read in the report
fn codes_note(spec: &CellSpec) -> String {
    if spec.side.is_empty() {
        return String::new();
    }
    let mut order = vec![spec.clock, spec.data, "IQ"];
    order.extend(spec.side.iter().map(|(pin, _)| *pin));
    let study = study_transitions(spec.kind).len();
    let all = transitions(spec.kind).len();
    let columns = match spec.kind {
        Kind::ScanFlipFlopRising => "SE low with SI low and data on D, then SE high with D low and data on SI",
        _ => "SE low with data on ENA",
    };
    format!(
        "A state code gives {} in that order. The study's {study} columns come first ({columns}), and the other {} transitions toggle a side pin or hold one off its functional level. A toggled side pin is driven through a copy of the data driver, whose charge is in e_input.",
        order.join(", "),
        all - study
    )
}

// D-to-Q lines of a cell's section
fn data_to_output(spec: &CellSpec, path: &std::path::Path) -> Result<String> {
    let dq = std::fs::read_to_string(path).with_context(|| format!("{} missing", path.display()))?;
    let mut text = String::new();
    for line in dq.lines().skip(1) {
        let fields: Vec<&str> = line.split(',').collect();
        if fields.len() != 5 {
            bail!("{}: cannot read `{line}`", path.display());
        }
        let pin = fields[0];
        let heading = match spec.kind.transparent_level() {
            None if pin == spec.data && spec.kind.sides() > 0 => format!("Minimum {pin}-to-Q delay with SE low (least over the data arrival time)"),
            None if pin != spec.data => format!("Minimum {pin}-to-Q delay with SE high (least over the data arrival time)"),
            None => format!("Minimum {pin}-to-Q delay (least over the data arrival time)"),
            Some(_) => format!("{pin}-to-Q delay while transparent"),
        };
        let offset = if fields[3].is_empty() { String::new() } else { format!(", data {} ps ahead of the clock at the sources", fields[3]) };
        let runs = if fields[4] == "1" { "one run".to_string() } else { format!("{} runs", fields[4]) };
        writeln!(text, "\n{heading}, data {}: {} ps{offset} ({runs}).", fields[1], fields[2])?;
    }
    Ok(text)
}

pub fn run(session: &Session, cells: &[CellSpec], command: &str) -> Result<()> {
    let folder = session.ledger_folder();
    let compare_report = session.report_path("compare").display().to_string();
    let published = read_text(&folder.join("published.txt"), "list of published solver ledgers", "compare")?;
    let command = format!("{command}` at commit `{}", commit()?);
    let mut setups = Vec::new();
    let mut reports = Vec::new();
    for spec in cells {
        setups.push(session.setup(spec)?);
        if !published.lines().any(|line| line == spec.name) {
            println!("report: {} left out, its solver ledger misses ({compare_report})", spec.name);
            continue;
        }
        let rows = read_csv(&folder.join(format!("{}.solver.csv", spec.name)))?;
        check_cell(spec, &rows)?;
        let text = data_to_output(spec, &folder.join(format!("{}.solver.dq.csv", spec.name)))?;
        let timing = CellTiming::read(&session.timing_path(spec, LIBERTY_ENGINE))?;
        reports.push(CellReport { name: spec.name.to_string(), codes: codes_note(spec), rows, data_to_output: text, leakage: timing.leakage });
    }
    let mut text = session.name_ngspice_source(&ledger_report(&setups, &reports, &command, &compare_report)?);
    let mut number = cells.len() + 2;

    // activity classes
    for spec in cells {
        let results = patterns::read_csv(&folder.join(format!("{}.patterns.csv", spec.name)), spec.kind)?;
        let solver = patterns::read_csv(&folder.join(format!("{}.patterns.solver.csv", spec.name)), spec.kind).map_err(|error| error.context("the solver's pattern sums are written by `charge-ledger all`"))?;
        write!(text, "\n{}", patterns::section_with_solver(number, spec.name, spec.kind, &results, &solver)?)?;
        number += 1;
    }

    // setup and hold
    let mut constraints = Vec::new();
    for spec in cells {
        constraints.extend(read_cell(&session.timing_folder(), spec, LIBERTY_ENGINE, &listed_constraint_misses(spec)?)?);
    }
    write!(text, "\n{}", constraint_section(number, &constraints)?)?;

    // a listed pin with no stored table at all
    for spec in cells {
        for pin in listed_constraint_misses(spec)? {
            if !constraints.iter().any(|c| c.cell == spec.name && c.pin == pin) {
                writeln!(text, "The setup and hold of {} pin {pin} are left out of the Liberty, because their searches miss; signoff/pending gives the entries.\n", spec.name)?;
            }
        }
    }
    number += 1;

    // reference convergence
    let mut proofs = Vec::new();
    for spec in cells {
        proofs.push((spec.name.to_string(), converge::read_csv(&folder.join(format!("{}.converge.csv", spec.name)))?));
    }
    write!(text, "\n{}", converge::section(number, &proofs)?)?;
    number += 1;

    // internal power against the kit
    let vdd = session.context.corner.vdd;
    let lib = read_library(session.context.seq_library())?;
    let mut timings = Vec::new();
    for spec in cells {
        timings.push((*spec, CellTiming::read(&session.timing_path(spec, LIBERTY_ENGINE))?));
    }
    let booked = |booking: Booking| -> Result<_> {
        let entries: Vec<CellEntries> = timings.iter().map(|(spec, timing)| CellEntries { cell: spec.name.to_string(), entries: kit_entries(spec, timing, vdd, booking) }).collect();
        compare(&lib, &entries)
    };
    let (summary, written) = (booked(Booking::Rails)?, booked(Booking::Written)?);
    println!("report: internal power median against the kit {:.1}% rail-averaged, {:.1}% as written", 100.0 * summary.median, 100.0 * written.median);
    let reason = median_reason(&lib, &timings, &summary, vdd)?;
    write!(text, "\n{}", markdown(&summary, &written, number, &reason)?)?;
    summary.verdict()?;

    let path = session.report_path("ledger");
    crate::files::write_text(&path, &text)?;
    println!("report {}", path.display());
    Ok(())
}
