// ============================================================================
// main.rs : charge-ledger command line
// ============================================================================

use anyhow::{bail, Context as _, Result};
use charge_ledger::bench::{cell, corner, CellSpec, Context, LedgerBench, CELLS, REFERENCE, SEARCH, TIGHT};
use charge_ledger::kit::{convert_netlist, Kit};
use charge_ledger::ledger::{check_cell, run_ledger, run_rows, write_csv};
use charge_ledger::netlist::{parse_library, Library};
use charge_ledger::engine::Runner;
use charge_ledger::setup::{invx1_input_cap, pick_window, repeat_window_proof, setup_path, size_clock_buffer, window_lengths, window_runs, Setup};
use charge_ledger::states::{legal_states, State, Toggle, Transition};
use rayon::prelude::*;
use std::collections::HashMap;
use std::sync::Mutex;
use charge_ledger::timing::{pin_cap, run_arcs, CellTiming};
use charge_ledger::constraint::run_constraints;
use charge_ledger::dq::{data_pins, flip_flop_minimum, latch_transparent, DataToOutput};
use charge_ledger::ledger::read_csv;
use charge_ledger::{constraint, converge, delay_case, device_check, device_sample, devices, hand, kitpower, leakage, liberty, patterns, power};
use std::fmt::Write as _;
use clap::{Parser, Subcommand};
use std::path::PathBuf;
use std::time::Instant;

#[derive(Parser)]
#[command(name = "charge-ledger", about = "State-transition energy and Liberty of ASAP7 sequential cells")]
struct Cli {
    #[arg(long, default_value = "build", global = true)]
    build: PathBuf,
    #[command(subcommand)]
    command: Command,
}

#[derive(Subcommand)]
enum Command {
    /// Device tables of every model and gate length of the cells, one ngspice session
    Sweep {
        #[arg(long, default_value = "tt")]
        corner: String,
        #[arg(long = "cell")]
        cells: Vec<String>,
    },
    /// Stored device tables against direct ngspice operating points off the grid
    Devices {
        #[arg(long, default_value = "tt")]
        corner: String,
        #[arg(long = "cell")]
        cells: Vec<String>,
    },
    /// Small table window and direct probes for the unit tests, from the swept tables
    DeviceSample {
        #[arg(long, default_value = "tests/cases")]
        out: PathBuf,
    },
    /// The solver against ngspice on INVx1 and a five-stage chain, with its speed
    SolverProof {
        #[arg(long, default_value = "tt")]
        corner: String,
        #[arg(long, default_value = "tests/cases/solver_points.txt")]
        points: PathBuf,
    },
    /// Load, clock buffer and energy window per cell
    Setup {
        #[arg(long, default_value = "tt")]
        corner: String,
        #[arg(long = "cell")]
        cells: Vec<String>,
    },
    /// State-transition ledger of one cell
    Ledger {
        #[arg(long)]
        cell: String,
        #[arg(long, default_value = "tt")]
        corner: String,
        #[arg(long, default_value = "ngspice")]
        engine: String,
        /// one transition only, as 000>100
        #[arg(long)]
        only: Option<String>,
    },
    /// Solver ledgers entry by entry against ngspice, with bench times
    Compare {
        #[arg(long, default_value = "tt")]
        corner: String,
        #[arg(long = "cell")]
        cells: Vec<String>,
    },
    /// Delay, slew, capacitance and leakage tables of one cell
    Timing {
        #[arg(long)]
        cell: String,
        #[arg(long, default_value = "tt")]
        corner: String,
        #[arg(long, default_value = "solver")]
        engine: String,
    },
    /// Setup and hold tables of the data pin of one cell
    Constraint {
        #[arg(long)]
        cell: String,
        #[arg(long, default_value = "tt")]
        corner: String,
        #[arg(long, default_value = "solver")]
        engine: String,
    },
    /// Every arc of every cell at eight points of its index on both engines
    TimingSample {
        #[arg(long, default_value = "tt")]
        corner: String,
        #[arg(long = "cell")]
        cells: Vec<String>,
    },
    /// Liberty of the corner from the stored timing and constraints
    Liberty {
        #[arg(long, default_value = "tt")]
        corner: String,
        #[arg(long = "cell")]
        cells: Vec<String>,
        #[arg(long, default_value = "solver")]
        engine: String,
    },
    /// Ledger figures of the output moves again at half the step and tighter tolerances
    Converge {
        #[arg(long)]
        cell: String,
        #[arg(long, default_value = "tt")]
        corner: String,
    },
    /// Hand calculations: ideal capacitor bench and output energy
    Hand {
        #[arg(long, default_value = "tt")]
        corner: String,
    },
    /// Ledger entry 000>100 of DFFHQNx1 against a hand-written deck
    Case {
        deck: PathBuf,
        #[arg(long, default_value = "DFFHQNx1_ASAP7_75t_R")]
        cell: String,
        #[arg(long, default_value = "000>100")]
        transition: String,
        #[arg(long, default_value = "tt")]
        corner: String,
    },
    /// Study's test patterns run whole against the ledger's prediction
    Patterns {
        #[arg(long)]
        cell: String,
        #[arg(long, default_value = "tt")]
        corner: String,
    },
    /// Written CLK-to-output delays at an 80 ps clock slew against a hand-written deck
    DelayCase {
        deck: PathBuf,
        /// Liberty to check; the corner's written Liberty when left out
        #[arg(long)]
        liberty: Option<PathBuf>,
        /// Netlist conversion of the deck, run apart from the kit reader
        #[arg(long, default_value = "tests/cases/convert_netlist.sh")]
        convert: PathBuf,
        #[arg(long, default_value = "DFFHQNx1_ASAP7_75t_R")]
        cell: String,
        #[arg(long, default_value = "tt")]
        corner: String,
    },
    /// Ledger report from the stored ledgers
    Report {
        #[arg(long, default_value = "tt")]
        corner: String,
        #[arg(long = "cell")]
        cells: Vec<String>,
    },
    /// Every stage on the default cells at TT
    All {
        #[arg(long = "cell")]
        cells: Vec<String>,
    },
}

// Cells whose every stage is built; the rest stand in signoff/pending.
const BUILT: &[&str] = &["DFFHQNx1_ASAP7_75t_R", "DFFHQNx2_ASAP7_75t_R", "DHLx1_ASAP7_75t_R", "DLLx1_ASAP7_75t_R", "SDFHx1_ASAP7_75t_R", "ICGx1_ASAP7_75t_R"];

// Netlist flavour of every job
const FLAVOUR: &str = "R";

// Engine of the published Liberty tables; ngspice checks them at a fixed sample
const LIBERTY_ENGINE: &str = "solver";

struct Session {
    context: Context,
    runs: PathBuf,
    library: Library,
    // by engine, cell and state
    leakage: Mutex<HashMap<(bool, String, String), f64>>,
    solver: std::sync::OnceLock<std::sync::Arc<charge_ledger::engine::Solver>>,
}

impl Session {
    fn open(build: &PathBuf, corner_name: &str) -> Result<Session> {
        let kit = Kit::from_env()?;
        let corner = corner(corner_name)?;
        std::fs::create_dir_all(build)?;
        let build = build.canonicalize()?;
        let context = Context { kit: kit.clone(), corner, build: build.clone() };
        let source = kit.netlist(FLAVOUR);
        kit.require(&source)?;
        kit.require(&kit.model_card(corner_name))?;
        kit.require(&kit.osdi())?;
        convert_netlist(&source, &context.kit_netlist())?;
        let library = parse_library(&source)?;
        Ok(Session { context, runs: build.join("runs"), library, leakage: Mutex::new(HashMap::new()), solver: std::sync::OnceLock::new() })
    }

    // Device tables of every geometry of the library's cells and drivers,
    // loaded once for the session's solver runs
    fn solver(&self) -> Result<std::sync::Arc<charge_ledger::engine::Solver>> {
        if let Some(solver) = self.solver.get() {
            return Ok(solver.clone());
        }
        let geometries = swept_geometries(self, &[])?;
        let context = &self.context;
        let tables = devices::TableSet::load(&devices::table_folder(&context.build, context.corner.name), context.corner.name, &geometries)?;
        let solver = std::sync::Arc::new(charge_ledger::engine::Solver {
            library: self.library.clone(),
            tables,
            kit_netlist: context.kit_netlist(),
            kit_dc_netlist: context.kit_dc_netlist(),
            model_card: context.kit.model_card(context.corner.name),
            options: charge_ledger::solver::engine::SOLVER,
        });
        Ok(self.solver.get_or_init(|| solver).clone())
    }

    // Runs of a cell on the named engine
    fn engine_runner(&self, name: &str, engine: &str) -> Result<Runner> {
        match engine {
            "ngspice" => self.runner(name),
            "solver" => Ok(self.runner(name)?.on_solver(self.solver()?)),
            other => bail!("engine {other} is neither ngspice nor solver"),
        }
    }

    // Runs of a cell, or of a stage that serves no one cell, at this corner
    fn runner(&self, name: &str) -> Result<Runner> {
        Runner::new(&self.runs, &job(name, self.context.corner.name), &self.context.kit.osdi())
    }

    fn setup(&self, spec: &CellSpec) -> Result<Setup> {
        Setup::load(&self.context.build, self.context.corner.name, spec.name)
    }

    fn ports(&self, spec: &CellSpec) -> Result<Vec<String>> {
        match self.library.subckt(spec.name) {
            Some(subckt) => Ok(subckt.ports.clone()),
            None => bail!("cell {} is not in {}", spec.name, self.library.file),
        }
    }

    fn ledger_bench<'a>(&'a self, spec: &CellSpec, setup: &Setup, ports: &'a [String]) -> LedgerBench<'a> {
        LedgerBench {
            context: &self.context,
            spec: *spec,
            ports,
            load_farad: setup.load_ff * 1e-15,
            clock_fins: (setup.clock_nfin, setup.clock_pfin),
            tolerances: REFERENCE,
        }
    }

    // DC leakage power of a state, solved once per session
    fn leakage_of(&self, runner: &Runner, spec: &CellSpec, state: &State) -> Result<f64> {
        let key = (runner.solver.is_some(), spec.name.to_string(), state.code());
        if let Some(power) = self.leakage.lock().unwrap().get(&key) {
            return Ok(*power);
        }
        let ports = self.ports(spec)?;
        let power = leakage::state_leakage(&self.context, runner, spec, &ports, state)?.power_watt();
        self.leakage.lock().unwrap().insert(key, power);
        Ok(power)
    }

    fn solve_leakage(&self, runner: &Runner, spec: &CellSpec) -> Result<()> {
        legal_states(spec.kind).par_iter().map(|state| self.leakage_of(runner, spec, state).map(|_| ())).collect()
    }
}

// Job name of a cell or stage, which names its run folder
fn job(name: &str, corner: &str) -> String {
    format!("{name}-{corner}-{FLAVOUR}")
}

fn chosen(cells: &[String]) -> Result<Vec<CellSpec>> {
    if cells.is_empty() {
        return Ok(CELLS.iter().copied().filter(|c| BUILT.contains(&c.name)).collect());
    }
    if let Some((k, name)) = cells.iter().enumerate().find(|(k, name)| cells[..*k].contains(name)) {
        bail!("cell {name} is named twice (argument {})", k + 1);
    }
    cells.iter().map(|name| cell(name)).collect()
}

// ----------------------------------------------------------------------------
// Stages
// ----------------------------------------------------------------------------

// Every cell is measured afresh in its own job, INVx1 included, so that set-up
// jobs of two cells can run at once and each file holds what its benches used.
fn run_setup(session: &Session, cells: &[CellSpec]) -> Result<()> {
    let context = &session.context;
    for spec in cells {
        let runner = session.runner(spec.name)?;
        let invx1_input_cap_ff = invx1_input_cap(context, &runner)? * 1e15;
        let load_ff = 4.0 * invx1_input_cap_ff;
        println!("setup {} {}: INVx1 input {:.4} fF, load {:.4} fF", spec.name, context.corner.name, invx1_input_cap_ff, load_ff);

        let ports = session.ports(spec)?;
        let load = load_ff * 1e-15;
        let (fins, rise, fall) = size_clock_buffer(context, &runner, spec, &ports, load)?;
        session.solve_leakage(&runner, spec)?;
        let bench = LedgerBench { context, spec: *spec, ports: &ports, load_farad: load, clock_fins: fins, tolerances: SEARCH };
        let leak = |state: &State| session.leakage_of(&runner, spec, state);
        let runs = window_runs(&bench, &runner, &leak)?;
        let window = pick_window(&runs, &window_lengths(), context.corner.vdd)?;
        println!("setup {}: clock buffer n{} p{} (rise {:.2} ps, fall {:.2} ps), window {} ps", spec.name, fins.0, fins.1, rise, fall, window);

        let setup = Setup {
            corner: context.corner.name.to_string(),
            cell: spec.name.to_string(),
            invx1_input_cap_ff,
            load_ff,
            clock_nfin: fins.0,
            clock_pfin: fins.1,
            clock_slew_rise_ps: rise,
            clock_slew_fall_ps: fall,
            window_ps: window,
        };
        setup.write(&setup_path(&context.build, context.corner.name, spec.name))?;
    }
    Ok(())
}

fn run_ledger_stage(session: &Session, spec: &CellSpec, only: Option<&str>, engine: &str) -> Result<()> {
    let context = &session.context;
    let runner = session.engine_runner(spec.name, engine)?;
    let setup = session.setup(spec)?;
    let ports = session.ports(spec)?;
    let bench = session.ledger_bench(spec, &setup, &ports);
    session.solve_leakage(&runner, spec)?;
    let leak = |state: &State| session.leakage_of(&runner, spec, state);
    let timed = charge_ledger::ledger::run_ledger_timed(&bench, &runner, setup.window_ps, only, &leak)?;
    let rows: Vec<_> = timed.iter().map(|(row, _)| row.clone()).collect();
    if only.is_none() {
        check_cell(spec, &rows)?;
    }
    let folder = context.build.join(format!("ledger/{}", context.corner.name));
    let path = folder.join(charge_ledger::ledger::file_name(spec.name, engine, only));
    write_csv(&path, &rows)?;
    let seconds: f64 = timed.iter().map(|(_, s)| s).sum();
    println!("ledger {} on {engine}: {} rows in {}, {seconds:.2} s of bench time", spec.name, rows.len(), path.display());
    if only.is_none() {
        charge_ledger::ledger::write_seconds(&folder.join(format!("{}.{engine}.seconds.csv", spec.name)), &timed)?;
    }
    if only.is_none() {
        let mut text = String::from("pin,data_edge,delay_ps,offset_ps,runs\n");
        let delay_bench = LedgerBench { tolerances: SEARCH, ..bench };
        let searches: Vec<(Toggle, bool)> = data_pins(spec.kind).into_iter().flat_map(|pin| [(pin, true), (pin, false)]).collect();
        let searches: Vec<DataToOutput> = searches
            .par_iter()
            .map(|&(pin, data_rising)| match spec.kind.transparent_level() {
                None => flip_flop_minimum(&delay_bench, &runner, pin, data_rising),
                Some(_) => latch_transparent(&delay_bench, &runner, data_rising),
            })
            .collect::<Result<Vec<_>>>()?;
        for found in searches {
            let data_rising = found.data_rising;
            let offset = found.offset_ps.map(|o| format!("{o:.3}")).unwrap_or_default();
            writeln!(text, "{},{},{:.3},{offset},{}", found.pin, if data_rising { "rise" } else { "fall" }, found.delay_ps, found.runs)?;
            let offset = found.offset_ps.map(|o| format!(", data {o:.3} ps ahead")).unwrap_or_default();
            println!("ledger {}: {}-to-Q, data {}, {:.3} ps{offset} ({} runs)", spec.name, found.pin, if data_rising { "rise" } else { "fall" }, found.delay_ps, found.runs);
        }
        let path = folder.join(format!("{}.{engine}.dq.csv", spec.name));
        std::fs::write(&path, text)?;
    }
    Ok(())
}

fn run_converge(session: &Session, spec: &CellSpec) -> Result<()> {
    let context = &session.context;
    let runner = session.runner(spec.name)?;
    let setup = session.setup(spec)?;
    let ports = session.ports(spec)?;
    let mut bench = session.ledger_bench(spec, &setup, &ports);
    bench.tolerances = TIGHT;
    let leak = |state: &State| session.leakage_of(&runner, spec, state);
    let stored = read_csv(&context.build.join(format!("ledger/{}/{}.ngspice.csv", context.corner.name, spec.name)))?;
    check_cell(spec, &stored)?;
    let tight = run_rows(&bench, &runner, setup.window_ps, &converge::proof_transitions(spec.kind), "converge", &leak)?;
    let mut found = Vec::new();
    for row in &tight {
        let reference = stored.iter().find(|r| r.transition == row.transition).with_context(|| format!("{}: ledger has no row {}", spec.name, row.transition))?;
        found.extend(converge::movements(reference, row)?);
    }
    converge::write_csv(&context.build.join(format!("ledger/{}/{}.converge.csv", context.corner.name, spec.name)), &found)?;
    if let Some(worst) = converge::worst(&found) {
        println!(
            "converge {}: {} rows at {:e} reltol, {:e} A abstol and a {} ps step; largest move {} {} by {:.4} of {:.4} allowed",
            spec.name, tight.len(), TIGHT.reltol, TIGHT.abstol, TIGHT.max_step_ps, worst.transition, worst.figure, worst.moved(), worst.allowed
        );
    }
    converge::check(spec.name, &found)
}

fn run_hand(session: &Session) -> Result<()> {
    let context = &session.context;
    let runner = session.runner("hand")?;
    hand::ideal_capacitor(context, &runner)?;
    for (name, rising, falling) in [("DFFHQNx1_ASAP7_75t_R", "001>100", "010>111"), ("DHLx1_ASAP7_75t_R", "010>111", "111>100")] {
        let path = context.build.join(format!("ledger/{}/{name}.ngspice.csv", context.corner.name));
        let spec = cell(name)?;
        let setup = session.setup(&spec)?;
        let rows = read_csv(&path)?;
        check_cell(&spec, &rows)?;
        hand::output_energy(&rows, spec.kind, setup.load_ff, context.corner.vdd, rising, falling).with_context(|| format!("{name} output energy"))?;
    }

    // load's share of the written internal power against a hand calculation at 80 ps
    let lib = liberty::parse::read_library(context.build.join(format!("liberty/{0}/charge_ledger_{0}.lib", context.corner.name)))?;
    let spec = cell("DFFHQNx1_ASAP7_75t_R")?;
    let timing = CellTiming::read(&context.build.join(format!("timing/{}/{}.{LIBERTY_ENGINE}.txt", context.corner.name, spec.name)))?;

    // data rise of DFFHQNx1 against the D pin's capacitance times VDD squared
    let rows = read_csv(&context.build.join(format!("ledger/{}/{}.ngspice.csv", context.corner.name, spec.name)))?;
    let row = rows.iter().find(|r| r.transition == "000>010").context("DFFHQNx1 ledger has no 000>010")?;
    let pin = timing.caps.iter().find(|c| c.pin == spec.data).context("DFFHQNx1 timing has no D capacitance")?;
    let expected = hand::input_energy(row, pin.rise, context.corner.vdd)?;
    println!("hand: {} 000>010 e_input {:.4} fJ against D's {:.4} fF times VDD squared, {expected:.4} fJ", spec.name, row.e_input, pin.rise);
    hand::load_share(&spec, &timing, &lib, context.corner.vdd, 80.0)?.check(&format!("{} {}-to-{} at 80 ps", spec.name, spec.clock, spec.output))?;

    // window doubling repeated on the transitions with the longest stack-node tails
    let proofs = [("DFFHQNx1_ASAP7_75t_R", "100>000"), ("DFFHQNx1_ASAP7_75t_R", "010>111"), ("DHLx1_ASAP7_75t_R", "100>000")];
    let moves = proofs
        .par_iter()
        .map(|(name, code)| {
            let spec = cell(name)?;
            let setup = session.setup(&spec)?;
            let ports = session.ports(&spec)?;
            let bench = session.ledger_bench(&spec, &setup, &ports);
            let transition = Transition::parse(code, spec.kind).with_context(|| format!("{name} has no transition {code}"))?;
            let leak = session.leakage_of(&runner, &spec, &transition.to)?;
            repeat_window_proof(&bench, &runner, &transition, setup.window_ps, leak).map(|moved| (name, code, setup.window_ps, moved))
        })
        .collect::<Result<Vec<_>>>()?;
    for (name, code, window, moved) in moves {
        println!("hand: {name} {code}, doubling the {window} ps window moves no energy by more than {moved:.5} fJ");
    }
    Ok(())
}

fn run_case(session: &Session, deck: &PathBuf, spec: &CellSpec, transition: &str) -> Result<()> {
    let context = &session.context;
    let runner = session.runner("case")?;
    let setup = session.setup(spec)?;
    let ports = session.ports(spec)?;
    let bench = session.ledger_bench(spec, &setup, &ports);
    let leak = |state: &State| session.leakage_of(&runner, spec, state);
    let rows = run_ledger(&bench, &runner, setup.window_ps, Some(transition), &leak)?;
    let case = hand::run_case(context, &runner, deck, setup.load_ff, bench.clock_fins, setup.window_ps)?;
    hand::compare_case(&rows[0], &case)
}

// The study's activity classes hold the output still under a clock-only
// pattern, which an enabled clock gate does not, so the clock gate has none
fn has_patterns(spec: &CellSpec) -> bool {
    spec.kind != charge_ledger::states::Kind::ClockGate
}

fn run_patterns_stage(session: &Session, spec: &CellSpec) -> Result<()> {
    if !has_patterns(spec) {
        bail!("{}: the study's activity classes are not defined for a clock gate; signoff/pending lists it", spec.name);
    }
    let context = &session.context;
    let runner = session.runner(spec.name)?;
    let setup = session.setup(spec)?;
    let ports = session.ports(spec)?;
    let bench = session.ledger_bench(spec, &setup, &ports);
    let folder = context.build.join(format!("ledger/{}", context.corner.name));
    let rows = read_csv(&folder.join(format!("{}.ngspice.csv", spec.name)))?;
    check_cell(spec, &rows)?;
    session.solve_leakage(&runner, spec)?;
    let leak = |state: &State| session.leakage_of(&runner, spec, state);
    let outcomes = patterns::run_patterns(&bench, &runner, &rows, setup.window_ps, &leak)?;
    for outcome in &outcomes {
        let result = &outcome.result;
        println!(
            "patterns {} test {}: predicted {:.4} fJ, simulated {:.4} fJ, difference {:+.4} of {:.4} allowed, {} ({:.2} ns in {:.1} s)",
            spec.name, result.test, result.predicted_fj, result.simulated_fj, result.difference(), result.allowed(),
            result.verdict(), outcome.stop_ps / 1000.0, outcome.seconds
        );
    }
    let results: Vec<_> = outcomes.into_iter().map(|outcome| outcome.result).collect();
    let path = folder.join(format!("{}.patterns.csv", spec.name));
    patterns::write_csv(&path, &results)?;
    println!("patterns {}: {} patterns in {}", spec.name, results.len(), path.display());
    Ok(())
}

fn run_timing_stage(session: &Session, spec: &CellSpec, engine: &str) -> Result<()> {
    let context = &session.context;
    let header = liberty::header::read_header(&context.kit.nldm_seq(context.corner.name))?;
    let runner = session.engine_runner(spec.name, engine)?;
    let setup = session.setup(spec)?;
    let window = setup.window_ps;
    let ports = session.ports(spec)?;
    session.solve_leakage(&runner, spec)?;
    let leak = |state: &State| session.leakage_of(&runner, spec, state);

    // delay, slew and internal power on the kit's index of the cell
    let kit_library = liberty::parse::read_library(context.kit.nldm_seq(context.corner.name))?;
    let (slews, loads) = liberty::header::cell_delay_index(&kit_library, spec.name)?;
    let arcs = run_arcs(context, &runner, spec, &ports, &slews, &loads, window, &leak)?;

    // hidden power on the passive template's index
    let passive = &header.passive_template.index_1;
    if *passive != slews {
        bail!("kit passive power index {passive:?} differs from the delay index {slews:?}");
    }
    let hidden = power::run_hidden(context, &runner, spec, &ports, &slews, setup.load_ff, window, &leak)?;

    let caps = spec.kind.toggles().into_iter().map(|pin| pin_cap(context, &runner, spec, &ports, pin)).collect::<Result<Vec<_>>>()?;
    let leakage = leakage::cell_leakage(spec, &leak)?;
    let timing = CellTiming { cell: spec.name.to_string(), slews, loads, arcs, caps, leakage, hidden };
    let path = context.build.join(format!("timing/{}/{}.{engine}.txt", context.corner.name, spec.name));
    timing.write(&path)?;
    println!("timing {}: {} arcs, {} hidden-power groups in {}", spec.name, timing.arcs.len(), timing.hidden.len(), path.display());
    Ok(())
}

// Pins of a cell whose setup and hold stand in signoff/pending under
// `constraint:CELL/PIN`; they are searched on every run and left out of the
// Liberty while they miss
fn listed_constraint_misses(spec: &CellSpec) -> Result<Vec<String>> {
    let pending = std::fs::read_to_string("signoff/pending").context("signoff/pending missing")?;
    let prefix = format!("constraint:{}/", spec.name);
    Ok(pending.lines().filter_map(|line| line.strip_prefix(&prefix)).filter_map(|rest| rest.split_whitespace().next()).map(str::to_string).collect())
}

fn run_constraint_stage(session: &Session, spec: &CellSpec, engine: &str) -> Result<()> {
    let context = &session.context;
    // load: the ledger's, four INVx1 input capacitances from the set-up file
    let runner = session.engine_runner(spec.name, engine)?;
    let setup = session.setup(spec)?;
    let ports = session.ports(spec)?;
    let listed = listed_constraint_misses(spec)?;
    for pin in constraint::constrained_pins(spec.kind) {
        let name = charge_ledger::bench::toggle_pin(pin, spec);
        let path = constraint::pin_path(&context.build, context.corner.name, spec, engine, pin);
        let started = Instant::now();
        let is_listed = listed.iter().any(|p| p == name);
        let (found, core_seconds) = match run_constraints(context, &runner, spec, &ports, setup.load_ff, pin) {
            Ok(found) => found,
            Err(error) if is_listed => {
                println!("constraint {} pin {name}: left out of the Liberty, listed in signoff/pending: {error:#}", spec.name);
                if path.exists() {
                    std::fs::remove_file(&path)?;
                }
                continue;
            }
            Err(error) => return Err(error),
        };

        // a table with an entry that no search closed is left out
        let open = found.open_entries();
        match (open.is_empty(), is_listed) {
            (true, true) => bail!("{} pin {name}: setup and hold now converge; remove its constraint row from signoff/pending", spec.name),
            (false, false) => bail!(
                "{} pin {name}: entries not converged within {} runs, and no constraint:{}/{name} row in signoff/pending:\n{}",
                spec.name,
                constraint::SEARCH_RUNS,
                spec.name,
                open.join("\n")
            ),
            _ => {}
        }
        for entry in &open {
            println!("constraint {}: open, its table left out of the Liberty: {entry}", spec.name);
        }
        let constraints = found.settled();
        if constraints.tables.is_empty() {
            if path.exists() {
                std::fs::remove_file(&path)?;
            }
            continue;
        }
        constraints.write(&path)?;
        let runs: Vec<usize> = constraints.tables.iter().flat_map(|t| t.runs.iter().copied()).collect();
        println!(
            "constraint {} pin {}: {} runs, {:.2} mean and {} most per written entry (reference included), {:.0} s wall, {:.0} core-s, in {}",
            spec.name,
            constraints.pin,
            constraints.total_runs,
            runs.iter().sum::<usize>() as f64 / runs.len() as f64,
            runs.iter().max().copied().unwrap_or(0),
            started.elapsed().as_secs_f64(),
            core_seconds,
            path.display()
        );
    }
    Ok(())
}

// Every arc of every cell at the eight sample points of its index, on both
// engines, held to the Liberty limits
fn run_timing_sample(session: &Session, cells: &[CellSpec], command: &str) -> Result<()> {
    let context = &session.context;
    let kit_library = liberty::parse::read_library(context.kit.nldm_seq(context.corner.name))?;
    let mut checks = Vec::new();
    for spec in cells {
        let (slews, loads) = liberty::header::cell_delay_index(&kit_library, spec.name)?;
        let setup = session.setup(spec)?;
        let ports = session.ports(spec)?;
        let runners = [session.engine_runner(spec.name, "ngspice")?, session.engine_runner(spec.name, "solver")?];
        // points run side by side, each in its worker's own folder
        let found = charge_ledger::timing_sample::points(&slews, &loads)?
            .into_par_iter()
            .map(|(slew, load, place)| {
                let mut arcs = Vec::new();
                for runner in &runners {
                    let leak = |state: &State| session.leakage_of(runner, spec, state);
                    arcs.push(run_arcs(context, runner, spec, &ports, &[slew], &[load], setup.window_ps, &leak)?);
                }
                charge_ledger::timing_sample::compare_point(spec.name, slew, load, place, &arcs[0], &arcs[1], context.corner.vdd)
            })
            .collect::<Result<Vec<_>>>()?;
        checks.extend(found.into_iter().flatten());
    }
    let text = charge_ledger::timing_sample::markdown(context.corner.name, command, &checks)?;
    let path = PathBuf::from(format!("reports/timing_sample_{}.md", context.corner.name));
    charge_ledger::files::write_text(&path, &text)?;
    if let Some(worst) = charge_ledger::timing_sample::worst(checks.iter()) {
        println!("timing sample: {} figures, worst {:.3} of its limit, {}; {}", checks.len(), worst.ratio(), worst.describe(), path.display());
    }
    charge_ledger::timing_sample::verdict(&checks)
}

fn run_liberty_stage(build: &PathBuf, corner_name: &str, cells: &[CellSpec], engine: &str) -> Result<()> {
    let kit = Kit::from_env()?;
    let corner = corner(corner_name)?;
    let header = liberty::header::read_header(&kit.nldm_seq(corner_name))?;
    let mut timings = Vec::new();
    for spec in cells {
        let path = build.join(format!("timing/{}/{}.{engine}.txt", corner_name, spec.name));
        let constraints = constraint::read_cell(build, corner_name, spec, engine, &listed_constraint_misses(spec)?)?;
        timings.push((*spec, CellTiming::read(&path)?, constraints));
    }
    let name = format!("charge_ledger_{corner_name}");
    let text = liberty::write::library(&name, &header, &corner, &timings, &kit.lef("R"))?;
    let path = build.join(format!("liberty/{corner_name}/{name}.lib"));
    std::fs::create_dir_all(path.parent().unwrap())?;
    std::fs::write(&path, text).with_context(|| format!("cannot write {}", path.display()))?;
    println!("liberty {corner_name}: {} cells in {}", cells.len(), path.display());
    Ok(())
}

// Both engines' ledgers and D-to-Q delays of every cell, compared figure by
// figure. A cell that misses is left out of the published list and must stand
// in signoff/pending by name; a published cell that misses fails the run.
fn run_compare(build: &PathBuf, corner_name: &str, cells: &[CellSpec], command: &str) -> Result<()> {
    let folder = build.join(format!("ledger/{corner_name}"));
    let mut entries = Vec::new();
    let mut speeds = Vec::new();
    for spec in cells {
        let read = |engine: &str| -> Result<Vec<charge_ledger::ledger::Row>> {
            let rows = read_csv(&folder.join(format!("{}.{engine}.csv", spec.name)))?;
            check_cell(spec, &rows)?;
            Ok(rows)
        };
        entries.extend(charge_ledger::compare::compare_cell(spec.name, &read("ngspice")?, &read("solver")?)?);
        let (ngspice_dq, solver_dq) = (read_dq(&folder, spec, "ngspice")?, read_dq(&folder, spec, "solver")?);
        if !data_pins(spec.kind).is_empty() {
            entries.extend(charge_ledger::compare::compare_delays(spec.name, &ngspice_dq, &solver_dq)?);
        }
        let seconds = |engine: &str| -> Result<(usize, f64)> {
            let found = charge_ledger::ledger::read_seconds(&folder.join(format!("{}.{engine}.seconds.csv", spec.name)))?;
            Ok((found.len(), found.iter().map(|(_, s)| s).sum()))
        };
        let ((benches, ngspice_seconds), (_, solver_seconds)) = (seconds("ngspice")?, seconds("solver")?);
        println!("compare {}: ngspice {ngspice_seconds:.2} s, solver {solver_seconds:.2} s over {benches} benches, {:.1} times", spec.name, ngspice_seconds / solver_seconds);
        speeds.push(charge_ledger::compare::Speed { cell: spec.name.to_string(), benches, ngspice_seconds, solver_seconds });
    }
    let text = charge_ledger::compare::markdown(corner_name, command, &entries, &speeds)?;
    let path = PathBuf::from(format!("reports/compare_{corner_name}.md"));
    charge_ledger::files::write_text(&path, &text)?;
    let pending = std::fs::read_to_string("signoff/pending").context("signoff/pending missing")?;
    let mut published = String::new();
    let mut unlisted = Vec::new();
    for (cell, missed) in charge_ledger::compare::passing(&entries) {
        match missed {
            None => published.push_str(&format!("{cell}\n")),
            Some(worst) => {
                println!("compare: {cell} left out, worst {}", worst.describe());
                if !pending.lines().any(|line| line.starts_with("solver-ledger:") && line.contains(&cell)) {
                    unlisted.push(worst.describe());
                }
            }
        }
    }
    charge_ledger::files::write_text(&folder.join("published.txt"), &published)?;
    if let Some(worst) = charge_ledger::compare::worst(entries.iter()) {
        println!("compare: {} figures, worst {:.3} of its limit, {}; {}", entries.len(), worst.ratio(), worst.describe(), path.display());
    }
    if !unlisted.is_empty() {
        bail!("solver ledgers miss and their cells stand in no solver-ledger row of signoff/pending:\n{}", unlisted.join("\n"));
    }
    Ok(())
}

fn read_dq(folder: &std::path::Path, spec: &CellSpec, engine: &str) -> Result<Vec<(String, f64)>> {
    let path = folder.join(format!("{}.{engine}.dq.csv", spec.name));
    let text = charge_ledger::files::read_text(&path, "D-to-Q delays", "ledger")?;
    let mut found = Vec::new();
    for entry in charge_ledger::files::read_csv_lines(&path, &text, "pin,data_edge,delay_ps,offset_ps,runs", 5)? {
        let delay = entry.fields[2].parse::<f64>().ok().filter(|d| d.is_finite() && *d > 0.0).ok_or_else(|| entry.garbled())?;
        if !matches!(entry.fields[1], "rise" | "fall") {
            return Err(entry.garbled());
        }
        found.push((format!("{}-to-Q, data {}", entry.fields[0], entry.fields[1]), delay));
    }
    let expected = 2 * data_pins(spec.kind).len();
    if found.len() != expected {
        bail!("{}: {} D-to-Q delays, {expected} expected", path.display(), found.len());
    }
    Ok(found)
}

// How the state codes of a cell with side pins read in the report
fn codes_note(spec: &CellSpec) -> String {
    if spec.side.is_empty() {
        return String::new();
    }
    let mut order = vec![spec.clock, spec.data, "IQ"];
    order.extend(spec.side.iter().map(|(pin, _)| *pin));
    let study = charge_ledger::states::study_transitions(spec.kind).len();
    let all = charge_ledger::states::transitions(spec.kind).len();
    let columns = match spec.kind {
        charge_ledger::states::Kind::ScanFlipFlopRising => "SE low with SI low and data on D, then SE high with D low and data on SI",
        _ => "SE low with data on ENA",
    };
    format!(
        "A state code gives {} in that order. The study's {study} columns come first ({columns}), and the other {} transitions toggle a side pin or hold one off its functional level. A toggled side pin is driven through a copy of the data driver, whose charge is in e_input.",
        order.join(", "),
        all - study
    )
}

// The commit of the checkout that runs, for reports that name their run
fn commit() -> Result<String> {
    let output = std::process::Command::new("git").args(["rev-parse", "--short", "HEAD"]).output().context("cannot run git")?;
    if !output.status.success() {
        bail!("git rev-parse failed: the report must name the commit of its run");
    }
    Ok(String::from_utf8_lossy(&output.stdout).trim().to_string())
}

fn run_report(build: &PathBuf, corner_name: &str, cells: &[CellSpec], command: &str) -> Result<()> {
    let mut setups = Vec::new();
    let mut reports = Vec::new();
    let published_path = build.join(format!("ledger/{corner_name}/published.txt"));
    let published = charge_ledger::files::read_text(&published_path, "list of published solver ledgers", "compare")?;
    let command = format!("{command}` at commit `{}", commit()?);
    let command = command.as_str();
    for spec in cells {
        setups.push(Setup::load(build, corner_name, spec.name)?);
        if !published.lines().any(|line| line == spec.name) {
            println!("report: {} left out, its solver ledger misses (reports/compare_{corner_name}.md)", spec.name);
            continue;
        }
        let rows = read_csv(&build.join(format!("ledger/{corner_name}/{}.solver.csv", spec.name)))?;
        check_cell(spec, &rows)?;
        let dq_path = build.join(format!("ledger/{corner_name}/{}.solver.dq.csv", spec.name));
        let dq = std::fs::read_to_string(&dq_path).with_context(|| format!("{} missing", dq_path.display()))?;
        let mut text = String::new();
        for line in dq.lines().skip(1) {
            let fields: Vec<&str> = line.split(',').collect();
            if fields.len() != 5 {
                bail!("{}: cannot read `{line}`", dq_path.display());
            }
            let pin = fields[0];
            let heading = match spec.kind.transparent_level() {
                None if pin == spec.data && spec.kind.sides() > 0 => format!("Minimum {pin}-to-Q delay with SE low (least over the data arrival time)"),
                None if pin != spec.data => format!("Minimum {pin}-to-Q delay with SE high (least over the data arrival time)"),
                None => format!("Minimum {pin}-to-Q delay (least over the data arrival time)"),
                Some(_) => format!("{pin}-to-Q delay while transparent"),
            };
            let offset = if fields[3].is_empty() { String::new() } else { format!(", data {} ps ahead of the clock", fields[3]) };
            let runs = if fields[4] == "1" { "one run".to_string() } else { format!("{} runs", fields[4]) };
            writeln!(text, "\n{heading}, data {}: {} ps{offset} ({runs}).", fields[1], fields[2])?;
        }
        let timing = CellTiming::read(&build.join(format!("timing/{corner_name}/{}.{LIBERTY_ENGINE}.txt", spec.name)))?;
        let codes = codes_note(spec);
        reports.push(charge_ledger::report::CellReport { name: spec.name.to_string(), codes, rows, data_to_output: text, leakage: timing.leakage });
    }
    let mut text = charge_ledger::report::ledger_report(&setups, &reports, command)?;
    let mut number = cells.len() + 2;

    // activity classes
    for spec in cells.iter().filter(|spec| has_patterns(spec)) {
        let results = patterns::read_csv(&build.join(format!("ledger/{corner_name}/{}.patterns.csv", spec.name)))?;
        write!(text, "\n{}", patterns::section(number, spec.name, &results)?)?;
        number += 1;
    }

    // setup and hold
    let mut constraints = Vec::new();
    for spec in cells {
        constraints.extend(constraint::read_cell(build, corner_name, spec, LIBERTY_ENGINE, &listed_constraint_misses(spec)?)?);
    }
    write!(text, "\n{}", constraint::section(number, &constraints)?)?;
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
        proofs.push((spec.name.to_string(), converge::read_csv(&build.join(format!("ledger/{corner_name}/{}.converge.csv", spec.name)))?));
    }
    write!(text, "\n{}", converge::section(number, &proofs)?)?;
    number += 1;

    // internal power against the kit
    let kit = Kit::from_env()?;
    let vdd = corner(corner_name)?.vdd;
    let lib = liberty::parse::read_library(kit.nldm_seq(corner_name))?;
    let mut timings = Vec::new();
    for spec in cells {
        timings.push((*spec, CellTiming::read(&build.join(format!("timing/{corner_name}/{}.{LIBERTY_ENGINE}.txt", spec.name)))?));
    }
    let entries: Vec<kitpower::CellEntries> = timings
        .iter()
        .map(|(spec, timing)| kitpower::CellEntries { cell: spec.name.to_string(), entries: power::kit_entries(spec, timing, vdd) })
        .collect();
    let summary = kitpower::compare(&lib, &entries)?;
    println!("report: internal power median against the kit {:.1}%", 100.0 * summary.median);
    let reason = power::median_reason(&lib, &timings, &summary, vdd)?;
    write!(text, "\n{}", kitpower::markdown(&summary, number, &reason)?)?;
    summary.verdict()?;

    let path = PathBuf::from(format!("reports/ledger_{corner_name}.md"));
    std::fs::create_dir_all("reports")?;
    std::fs::write(&path, text)?;
    println!("report {}", path.display());
    Ok(())
}

// Geometries of the named cells (the six of the library when none is named)
// and of the data driver's inverters, from the nom parser
fn swept_geometries(session: &Session, cells: &[String]) -> Result<Vec<devices::Geometry>> {
    let mut names: Vec<&str> = if cells.is_empty() { CELLS.iter().map(|c| c.name).collect() } else { cells.iter().map(|c| cell(c).map(|s| s.name)).collect::<Result<_>>()? };
    names.extend(["INVx1_ASAP7_75t_R", "INVx2_ASAP7_75t_R"]);
    devices::geometries(&session.library, &names)
}

fn run_sweep_stage(session: &Session, cells: &[String]) -> Result<()> {
    let geometries = swept_geometries(session, cells)?;
    let started = Instant::now();
    let written = charge_ledger::sweep::run_sweep(&session.context, &session.runner("sweep")?, &geometries)?;
    for path in &written {
        println!("sweep {}: {}", session.context.corner.name, path.display());
    }
    println!("sweep {}: {} geometries in one ngspice session, {:.1} s", session.context.corner.name, written.len(), started.elapsed().as_secs_f64());
    Ok(())
}

fn run_devices_stage(session: &Session, cells: &[String]) -> Result<()> {
    let context = &session.context;
    let geometries = swept_geometries(session, cells)?;
    let set = devices::TableSet::load(&devices::table_folder(&context.build, context.corner.name), context.corner.name, &geometries)?;
    let tables: Vec<&devices::DeviceTable> = set.tables().collect();
    device_check::check_polarity(context, &tables)?;
    let mut probes = Vec::new();
    for table in &tables {
        for bias in device_check::draw_biases(table.vgs(), table.vds(), device_check::SEED) {
            probes.push(device_check::Probe { table, bias });
        }
    }
    let runner = session.runner("devices")?;
    let direct = device_check::run_probes(context, &runner, &format!("device_op_{}", context.corner.name), &probes)?;
    let mut results = Vec::new();
    for table in &tables {
        let mut biases = Vec::new();
        let mut values = Vec::new();
        for (probe, value) in probes.iter().zip(&direct) {
            if std::ptr::eq(probe.table, *table) {
                biases.push(probe.bias.clone());
                values.push(*value);
            }
        }
        let errors = device_check::compare(table, &biases, &values)?;
        for q in 0..devices::QUANTITIES.len() {
            if let Some(w) = device_check::worst(errors.iter().filter(|e| e.quantity == q)) {
                println!("devices {}: worst {:.3} of the limit, {}", context.corner.name, w.ratio(), w.describe());
            }
        }
        results.push(device_check::DeviceResult { table: table.label(), errors });
    }
    let scans = device_check::centre_scan(context, &runner, &tables)?;
    for scan in &scans {
        for w in &scan.worst {
            println!("devices {}: cell centres, worst {:.3} of the limit, {}", context.corner.name, w.ratio(), w.describe());
        }
    }
    let command = format!("charge-ledger devices --corner {}", context.corner.name);
    let text = device_check::markdown(context.corner.name, &device_check::grid_text(&tables)?, &results, &scans, &command)?;
    let path = PathBuf::from(format!("reports/devices_{}.md", context.corner.name));
    charge_ledger::files::write_text(&path, &text)?;
    println!("devices {}: {} points and {} cell centres in {}", context.corner.name, probes.len(), scans.iter().map(|s| s.points).sum::<usize>(), path.display());
    device_check::verdict(&results, &scans)
}

fn run_solver_proof(session: &Session, points: &std::path::Path) -> Result<()> {
    use charge_ledger::solver::proof;
    let context = &session.context;
    let points = proof::read_points(points)?;
    let names: Vec<&str> = ["INVx1_ASAP7_75t_R", "INVx2_ASAP7_75t_R", "DFFHQNx1_ASAP7_75t_R"].to_vec();
    let geometries = devices::geometries(&session.library, &names)?;
    let tables = devices::TableSet::load(&devices::table_folder(&context.build, context.corner.name), context.corner.name, &geometries)?;
    let runner = session.runner("solver-proof")?;
    let kit = proof::Kit::new(context, &runner, &tables, &session.library)?;

    let transfer = kit.transfer(&points.transfer)?;
    let mut edges = Vec::new();
    for &(slew, load) in &points.edges {
        let (figures, solver_seconds, ngspice_seconds) = kit.edge(slew, load)?;
        println!("solver-proof: INVx1 {slew} ps into {load} fF, solver {solver_seconds:.3} s, ngspice {ngspice_seconds:.3} s");
        edges.extend(figures);
    }
    let (chain, chain_solver, chain_ngspice) = kit.chain(points.chain.0, points.chain.1)?;
    let hand = kit.hand(points.hand.0, points.hand.1, points.hand.2)?;

    let spec = cell("DFFHQNx1_ASAP7_75t_R")?;
    let setup = session.setup(&spec)?;
    let ports = session.ports(&spec)?;
    let bench = session.ledger_bench(&spec, &setup, &ports);
    let transition = Transition::parse("001>100", spec.kind).context("DFFHQNx1 has no transition 001>100")?;
    let ledger = proof::ledger_transition(&kit, &session.library, &bench, &transition, setup.window_ps)?;

    let speed = proof::Speed { chain: (chain_solver, chain_ngspice), ledger };
    let command = format!("charge-ledger solver-proof --corner {}", context.corner.name);
    let text = proof::markdown(context.corner.name, &command, &transfer, &edges, &chain, &hand, &speed)?;
    let path = PathBuf::from(format!("reports/solver_{}.md", context.corner.name));
    charge_ledger::files::write_text(&path, &text)?;
    for (label, figures) in [("transfer", &transfer), ("edges", &edges), ("chain", &chain)] {
        if let Some(w) = proof::worst(figures) {
            println!("solver-proof {label}: worst {:.3} of the limit, {} {}", w.ratio(), w.case, w.name);
        }
    }
    println!("solver-proof: hand {:.4e} C against {:.4e} C", hand.solver, hand.ngspice);
    println!(
        "solver-proof: chain {:.1} times faster, DFFHQNx1 001>100 {:.1} times faster ({} steps); {}",
        chain_ngspice / chain_solver,
        speed.ledger.ngspice_seconds / speed.ledger.solver_seconds,
        speed.ledger.steps,
        path.display()
    );
    proof::verdict(&[&transfer, &edges, &chain], &hand)
}

fn stage<T>(label: &str, work: impl FnOnce() -> Result<T>) -> Result<T> {
    let started = Instant::now();
    let result = work();
    println!("time {label}: {:.1} s", started.elapsed().as_secs_f64());
    result
}

fn main() -> Result<()> {
    let cli = Cli::parse();
    match &cli.command {
        Command::Sweep { corner, cells } => {
            let session = Session::open(&cli.build, corner)?;
            stage("sweep", || run_sweep_stage(&session, cells))?;
        }
        Command::Devices { corner, cells } => {
            let session = Session::open(&cli.build, corner)?;
            stage("devices", || run_devices_stage(&session, cells))?;
        }
        Command::DeviceSample { out } => {
            let session = Session::open(&cli.build, "tt")?;
            device_sample::generate(&session.context, &session.runner("device-sample")?, out)?;
        }
        Command::SolverProof { corner, points } => {
            let session = Session::open(&cli.build, corner)?;
            stage("solver-proof", || run_solver_proof(&session, points))?;
        }
        Command::Setup { corner, cells } => {
            let session = Session::open(&cli.build, corner)?;
            run_setup(&session, &chosen(cells)?)?;
        }
        Command::Ledger { cell: name, corner, engine, only } => {
            let session = Session::open(&cli.build, corner)?;
            run_ledger_stage(&session, &cell(name)?, only.as_deref(), engine)?;
        }
        Command::TimingSample { corner, cells } => {
            let session = Session::open(&cli.build, corner)?;
            stage("timing sample", || run_timing_sample(&session, &chosen(cells)?, &format!("charge-ledger timing-sample --corner {corner}")))?;
        }
        Command::Compare { corner, cells } => {
            stage("compare", || run_compare(&cli.build, corner, &chosen(cells)?, &format!("charge-ledger compare --corner {corner}")))?;
        }
        Command::Timing { cell: name, corner, engine } => {
            let session = Session::open(&cli.build, corner)?;
            stage("timing", || run_timing_stage(&session, &cell(name)?, engine))?;
        }
        Command::Converge { cell: name, corner } => {
            let session = Session::open(&cli.build, corner)?;
            run_converge(&session, &cell(name)?)?;
        }
        Command::Constraint { cell: name, corner, engine } => {
            let session = Session::open(&cli.build, corner)?;
            stage("constraint", || run_constraint_stage(&session, &cell(name)?, engine))?;
        }
        Command::Hand { corner } => run_hand(&Session::open(&cli.build, corner)?)?,
        Command::Case { deck, cell: name, transition, corner } => {
            let session = Session::open(&cli.build, corner)?;
            run_case(&session, deck, &cell(name)?, transition)?;
        }
        Command::Patterns { cell: name, corner } => {
            let session = Session::open(&cli.build, corner)?;
            run_patterns_stage(&session, &cell(name)?)?;
        }
        Command::DelayCase { deck, liberty, convert, cell: name, corner: corner_name } => {
            std::fs::create_dir_all(&cli.build)?;
            let context = Context { kit: Kit::from_env()?, corner: corner(corner_name)?, build: cli.build.canonicalize()? };
            let written = context.build.join(format!("liberty/{corner_name}/charge_ledger_{corner_name}.lib"));
            let liberty = liberty.clone().unwrap_or(written);
            let runner = Runner::new(&context.build.join("runs"), &job("delay-case", corner_name), &context.kit.osdi())?;
            stage("delay-case", || delay_case::run(&context, &runner, deck, &liberty, convert, &cell(name)?))?;
        }
        Command::Report { corner, cells } => run_report(&cli.build, corner, &chosen(cells)?, &format!("charge-ledger report --corner {corner}"))?,
        Command::Liberty { corner, cells, engine } => run_liberty_stage(&cli.build, corner, &chosen(cells)?, engine)?,
        Command::All { cells } => {
            let cells = chosen(cells)?;
            for spec in CELLS.iter().filter(|c| !BUILT.contains(&c.name)) {
                println!("not built yet, listed in signoff/pending: {}", spec.name);
            }
            let session = Session::open(&cli.build, "tt")?;
            stage("sweep", || run_sweep_stage(&session, &[]))?;
            stage("devices", || run_devices_stage(&session, &[]))?;
            stage("setup", || run_setup(&session, &cells))?;
            stage("solver-proof", || run_solver_proof(&session, std::path::Path::new("tests/cases/solver_points.txt")))?;
            for spec in &cells {
                stage(&format!("ledger {} on ngspice", spec.name), || run_ledger_stage(&session, spec, None, "ngspice"))?;
                stage(&format!("ledger {} on the solver", spec.name), || run_ledger_stage(&session, spec, None, "solver"))?;
                stage(&format!("converge {}", spec.name), || run_converge(&session, spec))?;
                if has_patterns(spec) {
                    stage(&format!("patterns {}", spec.name), || run_patterns_stage(&session, spec))?;
                } else {
                    let pending = std::fs::read_to_string("signoff/pending").context("signoff/pending missing")?;
                    if !pending.lines().any(|line| line.starts_with(&format!("patterns:{} ", spec.name))) {
                        bail!("{}: no pattern set, and no patterns:{} row in signoff/pending", spec.name, spec.name);
                    }
                    println!("patterns {}: not built, listed in signoff/pending", spec.name);
                }
                stage(&format!("timing {} on the solver", spec.name), || run_timing_stage(&session, spec, LIBERTY_ENGINE))?;
                stage(&format!("constraint {} on the solver", spec.name), || run_constraint_stage(&session, spec, LIBERTY_ENGINE))?;
            }
            stage("compare", || run_compare(&cli.build, "tt", &cells, "charge-ledger all"))?;
            stage("timing sample on both engines", || run_timing_sample(&session, &cells, "charge-ledger all"))?;
            stage("liberty", || run_liberty_stage(&cli.build, "tt", &cells, LIBERTY_ENGINE))?;
            stage("report", || run_report(&cli.build, "tt", &cells, "charge-ledger all"))?;
        }
    }
    Ok(())
}
