// ============================================================================
// sta_power.rs : one-flop OpenSTA power against hand and ngspice
// ============================================================================

use crate::bench::SEARCH;
use crate::files::write_text;
use crate::kitpower::{kit_groups, Edge};
use crate::liberty::parse::read_library;
use crate::session::{commit, Session};
use crate::sta::run_script;
use crate::sta_power::*;
use anyhow::{bail, Result};
use rayon::prelude::*;
use std::fmt::Write as _;
use std::path::Path;
use std::time::Instant;

pub const SCRIPT: &str = "sta/power.tcl";

// Everything found for one activity
struct Case {
    stimulus: Stimulus,
    design: Design,
    simulated: Simulated,
    seconds: f64,
    sta: StaFigures,
    terms: Vec<Term>,
    hand_internal_uw: f64,
    hand_leakage_pw: f64,
    trace: TraceEnergy,
}

impl Case {
    fn label(&self) -> String {
        format!("activity {}", self.stimulus.activity)
    }

    // OpenSTA's internal plus leakage power over one period (fJ)
    fn sta_per_cycle_fj(&self) -> f64 {
        (self.sta.internal_w + self.sta.leakage_w) * self.design.period_ps * 1e3
    }

    fn checks(&self) -> Vec<(&'static str, f64, f64, f64)> {
        vec![
            ("internal power (uW)", self.sta.internal_w * 1e6, self.hand_internal_uw, HAND_LIMIT),
            ("leakage power (pW)", self.sta.leakage_w * 1e12, self.hand_leakage_pw, HAND_LIMIT),
            ("internal plus leakage, fJ a cycle", self.sta_per_cycle_fj(), self.simulated.per_cycle_fj, SIMULATION_LIMIT),
        ]
    }

    // hand calculation over one period by pin (fJ)
    fn hand_part_fj(&self, pin: &str) -> f64 {
        self.terms.iter().filter(|term| term.pin == pin).map(Term::power_uw).sum::<f64>() * self.design.period_ps * 1e-3
    }
}

pub fn run(session: &Session, command: &str) -> Result<()> {
    let spec = session.cell(CELL)?;
    let setup = session.setup(&spec)?;
    let ports = session.ports(&spec)?;
    // Energies are integrals and no peak is read, so the runs step at 1 ps
    // as the D-to-Q searches do, a quarter of the ledger's time.
    let mut bench = session.ledger_bench(&spec, &setup, &ports);
    bench.tolerances = SEARCH;
    let runner = session.runner("sta-power")?;
    let vdd = session.context.corner.vdd;
    let liberty = session.liberty_path();
    let lib = read_library(&liberty)?;
    let groups = kit_groups(&lib, spec.name)?;
    let leakage = leakage_groups(&lib, spec.name)?;
    if !Path::new(SCRIPT).is_file() {
        bail!("{SCRIPT} missing; run from the repository root");
    }
    let folder = session.context.build.join("sta").join(format!("{}_{}", session.flavour(), session.corner()));
    let netlist = folder.join("one_flop.v");
    write_text(&netlist, &one_flop(spec.name))?;

    // ngspice, both cases at once
    let simulated = ACTIVITIES
        .par_iter()
        .map(|&activity| -> Result<(Stimulus, Simulated, f64)> {
            let started = Instant::now();
            let stimulus = Stimulus::draw(activity, CYCLES, SEED)?;
            let deck = deck(&bench, &stimulus)?;
            let label = format!("one_flop_power_{activity}");
            let measures = runner.run(&label, &deck)?;
            let result = simulated(&label, &measures, &stimulus, vdd, setup.load_ff)?;
            Ok((stimulus, result, started.elapsed().as_secs_f64()))
        })
        .collect::<Result<Vec<_>>>()?;

    // OpenSTA and the Liberty at the slews of each run
    let mut cases = Vec::new();
    for (stimulus, simulated, seconds) in simulated {
        let design = Design {
            period_ps: PERIOD_PS,
            activity: stimulus.activity,
            duty: data_duty(&stimulus),
            clock_slew_ps: simulated.clock_slew_ps,
            data_slew_ps: simulated.data_slew_ps,
            load_ff: setup.load_ff,
        };
        let sta = run_sta(&liberty, &netlist, &design, &folder.join(format!("power_{}.log", stimulus.activity)))?;
        let terms = hand_terms(&groups, &design)?;
        let hand_internal_uw = terms.iter().map(Term::power_uw).sum();
        let hand_leakage_pw = hand_leakage_pw(&leakage, &design)?;
        let trace = trace_energy(&groups, &leakage, &stimulus, &design)?;
        cases.push(Case { stimulus, design, simulated, seconds, sta, terms, hand_internal_uw, hand_leakage_pw, trace });
    }

    // verdicts
    let mut misses = Vec::new();
    for case in &cases {
        for (figure, sta, reference, limit) in case.checks() {
            let verdict = verdict(sta, reference, limit);
            println!(
                "sta-power {}: {figure} OpenSTA {sta:.6} against {reference:.6}, {:+.2}% of {:.0}% allowed, {verdict}",
                case.label(),
                100.0 * relative(sta, reference),
                100.0 * limit
            );
            if verdict == "miss" {
                misses.push(format!("{} {figure}", case.label()));
            }
        }
        println!("sta-power {}: ngspice run of {} cycles in {:.1} s", case.label(), case.stimulus.cycles(), case.seconds);
    }

    let path = session.report_path("sta_power");
    write_text(&path, &report(spec.name, &cases, command, &commit()?, &liberty, setup.load_ff)?)?;
    println!("sta-power: report in {}", path.display());
    if !misses.is_empty() {
        bail!("sta-power misses its limit on {}", misses.join(", "));
    }
    Ok(())
}

fn run_sta(liberty: &Path, netlist: &Path, design: &Design, log: &Path) -> Result<StaFigures> {
    let environment = [
        ("STA_LIBERTY", liberty.display().to_string()),
        ("STA_NETLIST", netlist.display().to_string()),
        ("STA_PERIOD", format!("{}", design.period_ps)),
        ("STA_ACTIVITY", format!("{}", design.activity)),
        ("STA_DUTY", format!("{:.9}", design.duty)),
        ("STA_CLOCK_RISE", format!("{:.6}", design.clock_slew_ps.0)),
        ("STA_CLOCK_FALL", format!("{:.6}", design.clock_slew_ps.1)),
        ("STA_DATA_RISE", format!("{:.6}", design.data_slew_ps.0)),
        ("STA_DATA_FALL", format!("{:.6}", design.data_slew_ps.1)),
        ("STA_LOAD", format!("{:.6}", design.load_ff)),
    ];
    let text = run_script(Path::new(SCRIPT), &environment, log)?;
    parse_sta(&text).map_err(|error| error.context(format!("OpenSTA log {}", log.display())))
}

// ----------------------------------------------------------------------------
// Report
// ----------------------------------------------------------------------------

// signed, without a sign on a figure that rounds to zero
fn percent(fraction: f64) -> String {
    let text = format!("{:+.2}%", 100.0 * fraction);
    if text == "+0.00%" || text == "-0.00%" { "0.00%".to_string() } else { text }
}

fn times(count: usize) -> String {
    match count {
        1 => "once".to_string(),
        2 => "twice".to_string(),
        n => format!("{n} times"),
    }
}

fn verdict(value: f64, reference: f64, limit: f64) -> &'static str {
    if within(value, reference, limit) { "pass" } else { "miss" }
}

fn report(cell: &str, cases: &[Case], command: &str, commit: &str, liberty: &Path, load_ff: f64) -> Result<String> {
    let mut out = String::new();
    writeln!(out, "# OpenSTA power of one {cell}\n")?;
    writeln!(
        out,
        "Written by `{command}` at commit {commit} from the Liberty {} that the same build wrote. OpenSTA ran sta/power.tcl, and ngspice ran the ledger bench of the cell.\n",
        liberty.file_name().map_or(liberty.display().to_string(), |name| name.to_string_lossy().into_owned())
    )?;

    // design
    writeln!(out, "## 1. Design\n")?;
    writeln!(
        out,
        "The design holds one {cell}, with D from an input port and QN on an output port loaded with {load_ff:.4} fF, the ledger's load. \
         The clock period is {PERIOD_PS} ps. D toggles in a fixed-seed draw of whole cycles, exactly the activity times {CYCLES} of them, \
         and moves three quarters into its cycle, in the clock's low phase. \
         OpenSTA is given the slews that ngspice measured at the cell's pins (10 to 90%), D's activity and its duty over the run. The two cases are listed below.\n"
    )?;
    writeln!(out, "| Case | D toggles in {CYCLES} cycles | D duty | CLK slew, rise and fall (ps) | D slew, rise and fall (ps) | Setup slack (ps) | Hold slack (ps) |")?;
    writeln!(out, "|---|---|---|---|---|---|---|")?;
    for case in cases {
        let d = &case.design;
        writeln!(
            out,
            "| {} | {} | {:.3} | {:.3}, {:.3} | {:.3}, {:.3} | {:.2} | {:.2} |",
            case.label(), case.stimulus.count(), d.duty, d.clock_slew_ps.0, d.clock_slew_ps.1, d.data_slew_ps.0, d.data_slew_ps.1,
            case.sta.setup_slack_ps, case.sta.hold_slack_ps
        )?;
    }

    // hand calculation
    writeln!(out, "\n## 2. Hand calculation from the Liberty\n")?;
    writeln!(
        out,
        "Every internal_power group of the cell is read from the written Liberty and its table is interpolated at the design's slew, and on QN also at the load, \
         linearly and past the first index point where the slew lies below it. \
         Each edge of a pin is taken to occur at half the pin's transition density times the probability of the group's condition, with every pin taken apart from the others: \
         CLK high half the time, D high at its duty and QN high at one less D's duty. QN toggles as often as D, at most once a cycle. \
         QN's rise_power is read at the clock's rise slew and its fall_power at the fall slew, the pairing that OpenSTA makes for a non_unate arc. \
         Leakage is each state's leakage_power times the probability of its condition. The terms of each case are listed below.\n"
    )?;
    for case in cases {
        writeln!(out, "Terms at {}.\n", case.label())?;
        writeln!(out, "| Pin | Condition | Edge | Slew (ps) | Load (fF) | Energy (fJ) | Rate (per ns) | Power (uW) |")?;
        writeln!(out, "|---|---|---|---|---|---|---|---|")?;
        for term in &case.terms {
            writeln!(
                out,
                "| {} | {} | {} | {:.3} | {} | {:.5} | {:.5} | {:.6} |",
                term.pin,
                term.when.as_deref().unwrap_or("none"),
                if term.edge == Edge::Rise { "rise" } else { "fall" },
                term.slew_ps,
                term.load_ff.map_or("".to_string(), |load| format!("{load:.4}")),
                term.energy_fj,
                term.rate_per_ns,
                term.power_uw()
            )?;
        }
        writeln!(out, "\nThe terms sum to {:.6} uW of internal power, and the leakage to {:.4} pW.\n", case.hand_internal_uw, case.hand_leakage_pw)?;
    }

    // OpenSTA against the hand calculation and ngspice
    writeln!(out, "## 3. OpenSTA against the hand calculation and ngspice\n")?;
    writeln!(
        out,
        "OpenSTA's internal and leakage power of the flop are held to the hand calculation within {:.0}%. \
         The same cases were run whole in ngspice over {CYCLES} cycles on the ledger bench (data driver, clock buffer and load of the ledger). \
         The energy per cycle is the energy drawn from the cell's VDD pin over the {CYCLES} cycles, less C V^2 for each rise of QN, which OpenSTA books as switching power, divided by {CYCLES}. \
         It is held to OpenSTA's internal plus leakage power times the period within {:.0}% of the ngspice figure. The results are given below.\n",
        100.0 * HAND_LIMIT,
        100.0 * SIMULATION_LIMIT
    )?;
    writeln!(out, "| Case | Figure | OpenSTA | Reference | Reference from | Error | Limit | Verdict |")?;
    writeln!(out, "|---|---|---|---|---|---|---|---|")?;
    for case in cases {
        for (k, (figure, sta, reference, limit)) in case.checks().into_iter().enumerate() {
            let source = if k < 2 { "hand calculation" } else { "ngspice" };
            writeln!(
                out,
                "| {} | {figure} | {sta:.6} | {reference:.6} | {source} | {} | {:.0}% | {} |",
                case.label(),
                percent(relative(sta, reference)),
                100.0 * limit,
                verdict(sta, reference, limit)
            )?;
        }
    }
    writeln!(out)?;
    for case in cases {
        writeln!(
            out,
            "At {} the ngspice run drew {:.4} fJ from the cell's VDD pin, QN rose {} (C V^2 of {:.4} fJ taken off), and the run took {:.1} s.",
            case.label(), case.simulated.e_internal_fj, times(case.simulated.rises), case.simulated.load_fj, case.seconds
        )?;
    }

    // difference
    writeln!(out, "\n## 4. What makes up the difference\n")?;
    writeln!(
        out,
        "The Liberty was also summed over the exact trace of each case. Every edge is priced from the group whose condition holds in the state before it, at the same slews and load, \
         an output move on QN at the rising clock's slew, and every state's leakage over its time in the run. \
         OpenSTA's model less this sum is the cost of taking the pins apart and averaging the edges, and the sum less ngspice is the Liberty against the transistor-level run. \
         Because D moves only in the clock's low phase, D equals the stored bit at every falling clock edge, so CLK's fall_power under D & QN and !D & !QN never occurs in the trace, \
         while OpenSTA gives these conditions the share that D's duty gives them. Every D edge occurs with CLK low, where OpenSTA puts half of them with CLK high. \
         OpenSTA averages the rise and fall energy of every group, so a rise and fall swapped within one group would not move its figure at all. \
         The parts are given below in fJ per cycle.\n"
    )?;
    writeln!(out, "| Case | Part | OpenSTA's model | Liberty over the trace | Difference |")?;
    writeln!(out, "|---|---|---|---|---|")?;
    for case in cases {
        let cycles = case.stimulus.cycles() as f64;
        let t = &case.trace;
        let leakage_model = case.hand_leakage_pw * case.design.period_ps * 1e-9;
        for (part, model, trace) in [
            ("CLK hidden power", case.hand_part_fj("CLK"), t.clock_fj / cycles),
            ("D hidden power", case.hand_part_fj("D"), t.data_fj / cycles),
            ("QN internal power", case.hand_part_fj("QN"), t.output_fj / cycles),
            ("leakage", leakage_model, t.leakage_fj / cycles),
        ] {
            writeln!(out, "| {} | {part} | {model:.4} | {trace:.4} | {:+.4} |", case.label(), model - trace)?;
        }
    }
    writeln!(out, "\nThe totals are compared with ngspice below in fJ per cycle.\n")?;
    writeln!(out, "| Case | OpenSTA | Liberty over the trace | ngspice | OpenSTA less trace | Trace less ngspice |")?;
    writeln!(out, "|---|---|---|---|---|---|")?;
    for case in cases {
        let (sta, trace, spice) = (case.sta_per_cycle_fj(), case.trace.per_cycle_fj(), case.simulated.per_cycle_fj);
        writeln!(out, "| {} | {sta:.4} | {trace:.4} | {spice:.4} | {:+.4} ({:+.1}%) | {:+.4} ({:+.1}%) |", case.label(), sta - trace, 100.0 * (sta - trace) / spice, trace - spice, 100.0 * (trace - spice) / spice)?;
    }
    Ok(out)
}
