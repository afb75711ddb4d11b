// ============================================================================
// main.rs : charge-ledger command line
// ============================================================================

use anyhow::{bail, Context as _, Result};
use charge_ledger::bench::{cell, corner, CellSpec, Context, LedgerBench, CELLS, REFERENCE};
use charge_ledger::kit::{convert_netlist, Kit};
use charge_ledger::ledger::{check_cell, run_ledger, write_csv};
use charge_ledger::netlist::{parse_library, Library};
use charge_ledger::ngspice::Runner;
use charge_ledger::setup::{invx1_input_cap, pick_window, repeat_window_proof, size_clock_buffer, window_lengths, window_runs, CellSetup, Setup};
use charge_ledger::states::{legal_states, State, Transition};
use rayon::prelude::*;
use std::collections::HashMap;
use std::sync::Mutex;
use charge_ledger::timing::{pin_cap, run_arcs, CellTiming, Related};
use charge_ledger::constraint::{run_constraints, stored_path, CellConstraints};
use charge_ledger::dq::{flip_flop_minimum, latch_transparent, DataToOutput};
use charge_ledger::ledger::read_csv;
use charge_ledger::{hand, leakage, liberty};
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
    /// Delay, slew, capacitance and leakage tables of one cell
    Timing {
        #[arg(long)]
        cell: String,
        #[arg(long, default_value = "tt")]
        corner: String,
        #[arg(long, default_value = "ngspice")]
        engine: String,
    },
    /// Setup and hold tables of the data pin of one cell
    Constraint {
        #[arg(long)]
        cell: String,
        #[arg(long, default_value = "tt")]
        corner: String,
    },
    /// Liberty of the corner from the stored timing and constraints
    Liberty {
        #[arg(long, default_value = "tt")]
        corner: String,
        #[arg(long = "cell")]
        cells: Vec<String>,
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
const BUILT: &[&str] = &["DFFHQNx1_ASAP7_75t_R", "DHLx1_ASAP7_75t_R"];

struct Session {
    context: Context,
    runner: Runner,
    library: Library,
    leakage: Mutex<HashMap<(String, String), f64>>,
}

impl Session {
    fn open(build: &PathBuf, corner_name: &str) -> Result<Session> {
        let kit = Kit::from_env()?;
        let corner = corner(corner_name)?;
        std::fs::create_dir_all(build)?;
        let build = build.canonicalize()?;
        let context = Context { kit: kit.clone(), corner, build: build.clone() };
        let source = kit.netlist("R");
        kit.require(&source)?;
        kit.require(&kit.model_card(corner_name))?;
        kit.require(&kit.osdi())?;
        convert_netlist(&source, &context.kit_netlist())?;
        let library = parse_library(&source)?;
        let runner = Runner::new(&build.join("runs"), &kit.osdi());
        Ok(Session { context, runner, library, leakage: Mutex::new(HashMap::new()) })
    }

    fn ports(&self, spec: &CellSpec) -> Result<Vec<String>> {
        match self.library.subckt(spec.name) {
            Some(subckt) => Ok(subckt.ports.clone()),
            None => bail!("cell {} is not in {}", spec.name, self.library.file),
        }
    }

    fn ledger_bench<'a>(&'a self, spec: &CellSpec, setup: &Setup, ports: &'a [String]) -> Result<LedgerBench<'a>> {
        let cell_setup = setup.cell(spec.name)?;
        Ok(LedgerBench {
            context: &self.context,
            spec: *spec,
            ports,
            load_farad: setup.load_ff * 1e-15,
            clock_fins: (cell_setup.clock_nfin, cell_setup.clock_pfin),
            tolerances: REFERENCE,
        })
    }

    fn setup_path(&self) -> PathBuf {
        self.context.build.join(format!("setup/{}.toml", self.context.corner.name))
    }

    // DC leakage power of a state, solved once per session
    fn leakage_of(&self, spec: &CellSpec, state: &State) -> Result<f64> {
        let key = (spec.name.to_string(), state.code());
        if let Some(power) = self.leakage.lock().unwrap().get(&key) {
            return Ok(*power);
        }
        let ports = self.ports(spec)?;
        let power = leakage::state_leakage(&self.context, &self.runner, spec, &ports, state)?.power_watt();
        self.leakage.lock().unwrap().insert(key, power);
        Ok(power)
    }

    fn solve_leakage(&self, spec: &CellSpec) -> Result<()> {
        legal_states(spec.kind).par_iter().map(|state| self.leakage_of(spec, state).map(|_| ())).collect()
    }
}

fn chosen(cells: &[String]) -> Result<Vec<CellSpec>> {
    if cells.is_empty() {
        return Ok(CELLS.iter().copied().filter(|c| BUILT.contains(&c.name)).collect());
    }
    cells.iter().map(|name| cell(name)).collect()
}

// ----------------------------------------------------------------------------
// Stages
// ----------------------------------------------------------------------------

fn run_setup(session: &Session, cells: &[CellSpec]) -> Result<Setup> {
    let context = &session.context;
    let mut setup = Setup::read(&session.setup_path()).unwrap_or_default();
    setup.corner = context.corner.name.to_string();
    let cap = invx1_input_cap(context, &session.runner)?;
    setup.invx1_input_cap_ff = cap * 1e15;
    setup.load_ff = 4.0 * setup.invx1_input_cap_ff;
    println!("setup {}: INVx1 input {:.4} fF, load {:.4} fF", context.corner.name, setup.invx1_input_cap_ff, setup.load_ff);
    for spec in cells {
        let ports = session.ports(spec)?;
        let load = setup.load_ff * 1e-15;
        let (fins, rise, fall) = size_clock_buffer(context, &session.runner, spec, &ports, load)?;
        session.solve_leakage(spec)?;
        let bench = LedgerBench { context, spec: *spec, ports: &ports, load_farad: load, clock_fins: fins, tolerances: REFERENCE };
        let leak = |state: &State| session.leakage_of(spec, state);
        let runs = window_runs(&bench, &session.runner, &leak)?;
        let window = pick_window(&runs, &window_lengths(), context.corner.vdd)?;
        println!("setup {}: clock buffer n{} p{} (rise {:.2} ps, fall {:.2} ps), window {} ps", spec.name, fins.0, fins.1, rise, fall, window);
        setup.cells.insert(
            spec.name.to_string(),
            CellSetup { clock_nfin: fins.0, clock_pfin: fins.1, clock_slew_rise_ps: rise, clock_slew_fall_ps: fall, window_ps: window },
        );
        setup.write(&session.setup_path())?;
    }
    Ok(setup)
}

fn run_ledger_stage(session: &Session, spec: &CellSpec, only: Option<&str>) -> Result<()> {
    let context = &session.context;
    let setup = Setup::read(&session.setup_path())?;
    let cell_setup = setup.cell(spec.name)?;
    let ports = session.ports(spec)?;
    let bench = session.ledger_bench(spec, &setup, &ports)?;
    session.solve_leakage(spec)?;
    let leak = |state: &State| session.leakage_of(spec, state);
    let rows = run_ledger(&bench, &session.runner, cell_setup.window_ps, only, &leak)?;
    if only.is_none() {
        check_cell(spec, &rows)?;
    }
    let path = context.build.join(format!("ledger/{}/{}.ngspice.csv", context.corner.name, spec.name));
    write_csv(&path, &rows)?;
    println!("ledger {}: {} rows in {}", spec.name, rows.len(), path.display());
    if only.is_none() {
        let mut text = String::from("data_edge,delay_ps,offset_ps,runs\n");
        for data_rising in [true, false] {
            let found: DataToOutput = match spec.kind.transparent_level() {
                None => flip_flop_minimum(&bench, &session.runner, data_rising)?,
                Some(_) => latch_transparent(&bench, &session.runner, data_rising)?,
            };
            let offset = found.offset_ps.map(|o| format!("{o:.3}")).unwrap_or_default();
            writeln!(text, "{},{:.3},{offset},{}", if data_rising { "rise" } else { "fall" }, found.delay_ps, found.runs)?;
            let offset = found.offset_ps.map(|o| format!(", data {o:.3} ps ahead")).unwrap_or_default();
            println!("ledger {}: D-to-Q, data {}, {:.3} ps{offset} ({} runs)", spec.name, if data_rising { "rise" } else { "fall" }, found.delay_ps, found.runs);
        }
        let path = context.build.join(format!("ledger/{}/{}.dq.csv", context.corner.name, spec.name));
        std::fs::write(&path, text)?;
    }
    Ok(())
}

fn run_hand(session: &Session) -> Result<()> {
    let context = &session.context;
    hand::ideal_capacitor(context, &session.runner)?;
    let setup = Setup::read(&session.setup_path())?;
    for (name, rising, falling) in [("DFFHQNx1_ASAP7_75t_R", "001>100", "010>111"), ("DHLx1_ASAP7_75t_R", "010>111", "111>100")] {
        let path = context.build.join(format!("ledger/{}/{name}.ngspice.csv", context.corner.name));
        hand::output_energy(&read_csv(&path)?, setup.load_ff, rising, falling).with_context(|| format!("{name} output energy"))?;
    }

    // window doubling repeated on the transitions with the longest stack-node tails
    let proofs = [("DFFHQNx1_ASAP7_75t_R", "100>000"), ("DFFHQNx1_ASAP7_75t_R", "010>111"), ("DHLx1_ASAP7_75t_R", "100>000")];
    let moves = proofs
        .par_iter()
        .map(|(name, code)| {
            let spec = cell(name)?;
            let cell_setup = setup.cell(name)?;
            let ports = session.ports(&spec)?;
            let bench = session.ledger_bench(&spec, &setup, &ports)?;
            let transition = Transition::parse(code, spec.kind).with_context(|| format!("{name} has no transition {code}"))?;
            let leak = session.leakage_of(&spec, &transition.to)?;
            repeat_window_proof(&bench, &session.runner, &transition, cell_setup.window_ps, leak).map(|moved| (name, code, cell_setup.window_ps, moved))
        })
        .collect::<Result<Vec<_>>>()?;
    for (name, code, window, moved) in moves {
        println!("hand: {name} {code}, doubling the {window} ps window moves no energy by more than {moved:.5} fJ");
    }
    Ok(())
}

fn run_case(session: &Session, deck: &PathBuf, spec: &CellSpec, transition: &str) -> Result<()> {
    let context = &session.context;
    let setup = Setup::read(&session.setup_path())?;
    let cell_setup = setup.cell(spec.name)?;
    let ports = session.ports(spec)?;
    let bench = session.ledger_bench(spec, &setup, &ports)?;
    let leak = |state: &State| session.leakage_of(spec, state);
    let rows = run_ledger(&bench, &session.runner, cell_setup.window_ps, Some(transition), &leak)?;
    let case = hand::run_case(context, &session.runner, deck, setup.load_ff, bench.clock_fins, cell_setup.window_ps)?;
    hand::compare_case(&rows[0], &case)
}

fn run_timing_stage(session: &Session, spec: &CellSpec) -> Result<()> {
    let context = &session.context;
    let header = liberty::header::read_header(&context.kit.nldm_seq(context.corner.name))?;
    let ports = session.ports(spec)?;
    let (slews, loads) = (header.delay_template.index_1.clone(), header.delay_template.index_2.clone());
    let arcs = run_arcs(context, &session.runner, spec, &ports, &slews, &loads)?;
    let caps = vec![
        pin_cap(context, &session.runner, spec, &ports, Related::Clock)?,
        pin_cap(context, &session.runner, spec, &ports, Related::Data)?,
    ];
    session.solve_leakage(spec)?;
    let leak = |state: &State| session.leakage_of(spec, state);
    let leakage = leakage::cell_leakage(spec, &leak)?;
    let timing = CellTiming { cell: spec.name.to_string(), slews, loads, arcs, caps, leakage };
    let path = context.build.join(format!("timing/{}/{}.ngspice.txt", context.corner.name, spec.name));
    timing.write(&path)?;
    println!("timing {}: {} arcs in {}", spec.name, timing.arcs.len(), path.display());
    Ok(())
}

fn run_constraint_stage(session: &Session, spec: &CellSpec) -> Result<()> {
    let context = &session.context;
    // load: the ledger's, four INVx1 input capacitances from the set-up file
    let setup = Setup::read(&session.setup_path())?;
    let ports = session.ports(spec)?;
    let started = Instant::now();
    let (constraints, core_seconds) = run_constraints(context, &session.runner, spec, &ports, setup.load_ff)?;
    let path = stored_path(&context.build, context.corner.name, spec.name);
    constraints.write(&path)?;
    let runs: Vec<usize> = constraints.tables.iter().flat_map(|t| t.runs.iter().copied()).collect();
    println!(
        "constraint {}: {} runs, {:.2} mean and {} most per entry (reference included), {:.0} s wall, {:.0} core-s, in {}",
        spec.name,
        constraints.total_runs,
        runs.iter().sum::<usize>() as f64 / runs.len() as f64,
        runs.iter().max().copied().unwrap_or(0),
        started.elapsed().as_secs_f64(),
        core_seconds,
        path.display()
    );
    Ok(())
}

fn run_liberty_stage(build: &PathBuf, corner_name: &str, cells: &[CellSpec]) -> Result<()> {
    let kit = Kit::from_env()?;
    let corner = corner(corner_name)?;
    let header = liberty::header::read_header(&kit.nldm_seq(corner_name))?;
    let mut timings = Vec::new();
    for spec in cells {
        let path = build.join(format!("timing/{}/{}.ngspice.txt", corner_name, spec.name));
        let constraints = CellConstraints::read(&stored_path(build, corner_name, spec.name))?;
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

fn run_report(build: &PathBuf, corner_name: &str, cells: &[CellSpec]) -> Result<()> {
    let setup = Setup::read(&build.join(format!("setup/{corner_name}.toml")))?;
    let mut reports = Vec::new();
    for spec in cells {
        let rows = read_csv(&build.join(format!("ledger/{corner_name}/{}.ngspice.csv", spec.name)))?;
        let dq_path = build.join(format!("ledger/{corner_name}/{}.dq.csv", spec.name));
        let dq = std::fs::read_to_string(&dq_path).with_context(|| format!("{} missing", dq_path.display()))?;
        let mut text = String::new();
        let heading = match spec.kind.transparent_level() {
            None => "Minimum D-to-Q delay (least over the data arrival time)",
            Some(_) => "D-to-Q delay while transparent",
        };
        for line in dq.lines().skip(1) {
            let fields: Vec<&str> = line.split(',').collect();
            if fields.len() != 4 {
                bail!("{}: cannot read `{line}`", dq_path.display());
            }
            let offset = if fields[2].is_empty() { String::new() } else { format!(", data {} ps ahead of the clock", fields[2]) };
            let runs = if fields[3] == "1" { "one run".to_string() } else { format!("{} runs", fields[3]) };
            writeln!(text, "\n{heading}, data {}: {} ps{offset} ({runs}).", fields[0], fields[1])?;
        }
        let timing = CellTiming::read(&build.join(format!("timing/{corner_name}/{}.ngspice.txt", spec.name)))?;
        reports.push(charge_ledger::report::CellReport { name: spec.name.to_string(), rows, data_to_output: text, leakage: timing.leakage });
    }
    let command = "charge-ledger all";
    let text = charge_ledger::report::ledger_report(&setup, &reports, command)?;
    let path = PathBuf::from(format!("reports/ledger_{corner_name}.md"));
    std::fs::create_dir_all("reports")?;
    std::fs::write(&path, text)?;
    println!("report {}", path.display());
    Ok(())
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
        Command::Setup { corner, cells } => {
            let session = Session::open(&cli.build, corner)?;
            run_setup(&session, &chosen(cells)?)?;
        }
        Command::Ledger { cell: name, corner, engine, only } => {
            if engine != "ngspice" {
                bail!("engine {engine} is not built yet; only ngspice is");
            }
            let session = Session::open(&cli.build, corner)?;
            run_ledger_stage(&session, &cell(name)?, only.as_deref())?;
        }
        Command::Timing { cell: name, corner, engine } => {
            if engine != "ngspice" {
                bail!("engine {engine} is not built yet; only ngspice is");
            }
            let session = Session::open(&cli.build, corner)?;
            run_timing_stage(&session, &cell(name)?)?;
        }
        Command::Constraint { cell: name, corner } => {
            let session = Session::open(&cli.build, corner)?;
            run_constraint_stage(&session, &cell(name)?)?;
        }
        Command::Hand { corner } => run_hand(&Session::open(&cli.build, corner)?)?,
        Command::Case { deck, cell: name, transition, corner } => {
            let session = Session::open(&cli.build, corner)?;
            run_case(&session, deck, &cell(name)?, transition)?;
        }
        Command::Report { corner, cells } => run_report(&cli.build, corner, &chosen(cells)?)?,
        Command::Liberty { corner, cells } => run_liberty_stage(&cli.build, corner, &chosen(cells)?)?,
        Command::All { cells } => {
            let cells = chosen(cells)?;
            for spec in CELLS.iter().filter(|c| !BUILT.contains(&c.name)) {
                println!("not built yet, listed in signoff/pending: {}", spec.name);
            }
            let session = Session::open(&cli.build, "tt")?;
            stage("setup", || run_setup(&session, &cells))?;
            for spec in &cells {
                stage(&format!("ledger {}", spec.name), || run_ledger_stage(&session, spec, None))?;
                stage(&format!("timing {}", spec.name), || run_timing_stage(&session, spec))?;
                stage(&format!("constraint {}", spec.name), || run_constraint_stage(&session, spec))?;
            }
            stage("liberty", || run_liberty_stage(&cli.build, "tt", &cells))?;
            stage("report", || run_report(&cli.build, "tt", &cells))?;
        }
    }
    Ok(())
}
