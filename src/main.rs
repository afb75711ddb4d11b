// ============================================================================
// main.rs : charge-ledger command line
// ============================================================================

use anyhow::Result;
use charge_ledger::session::Session;
use charge_ledger::stages::{self, timed};
use clap::{Args, Parser, Subcommand};
use std::path::{Path, PathBuf};

#[derive(Parser)]
#[command(name = "charge-ledger", about = "State-transition energy and Liberty of ASAP7 sequential cells")]
struct Cli {
    #[arg(long, default_value = "build", global = true)]
    build: PathBuf,
    #[command(subcommand)]
    command: Command,
}

// Corner and flavour of a job
#[derive(Args)]
struct Library {
    /// tt, ff or ss
    #[arg(long, default_value = "tt")]
    corner: String,
    /// R, L or SL
    #[arg(long, default_value = "R")]
    flavour: String,
}

#[derive(Subcommand)]
enum Command {
    /// Device tables of every model and gate length of the cells, one ngspice session
    Sweep {
        #[command(flatten)]
        library: Library,
        #[arg(long = "cell")]
        cells: Vec<String>,
    },
    /// Stored device tables against direct ngspice operating points off the grid
    Devices {
        #[command(flatten)]
        library: Library,
        #[arg(long = "cell")]
        cells: Vec<String>,
    },
    /// Small table window and direct probes for the unit tests, from the swept tables
    DeviceSample {
        #[command(flatten)]
        library: Library,
        #[arg(long, default_value = "tests/cases")]
        out: PathBuf,
    },
    /// The solver against ngspice on INVx1 and a five-stage chain, with its speed
    SolverProof {
        #[command(flatten)]
        library: Library,
        #[arg(long, default_value = stages::all::SOLVER_POINTS)]
        points: PathBuf,
    },
    /// Load, clock buffer and energy window per cell
    Setup {
        #[command(flatten)]
        library: Library,
        #[arg(long = "cell")]
        cells: Vec<String>,
    },
    /// State-transition ledger of one cell
    Ledger {
        #[command(flatten)]
        library: Library,
        #[arg(long)]
        cell: String,
        #[arg(long, default_value = "ngspice")]
        engine: String,
        /// one transition only, as 000>100
        #[arg(long)]
        only: Option<String>,
    },
    /// Solver ledgers entry by entry against ngspice, with bench times
    Compare {
        #[command(flatten)]
        library: Library,
        #[arg(long = "cell")]
        cells: Vec<String>,
    },
    /// Delay, slew, capacitance and leakage tables of one cell
    Timing {
        #[command(flatten)]
        library: Library,
        #[arg(long)]
        cell: String,
        #[arg(long, default_value = "solver")]
        engine: String,
    },
    /// Setup and hold tables of the data pin of one cell
    Constraint {
        #[command(flatten)]
        library: Library,
        #[arg(long)]
        cell: String,
        #[arg(long, default_value = "solver")]
        engine: String,
    },
    /// Every arc of every cell at eight points of its index on both engines
    TimingSample {
        #[command(flatten)]
        library: Library,
        #[arg(long = "cell")]
        cells: Vec<String>,
    },
    /// Liberty of the corner and flavour from the stored timing and constraints
    Liberty {
        #[command(flatten)]
        library: Library,
        #[arg(long = "cell")]
        cells: Vec<String>,
        #[arg(long, default_value = "solver")]
        engine: String,
    },
    /// Ledger figures of the output moves again at half the step and tighter tolerances
    Converge {
        #[command(flatten)]
        library: Library,
        #[arg(long)]
        cell: String,
    },
    /// Hand calculations: ideal capacitor bench and output energy
    Hand {
        #[command(flatten)]
        library: Library,
    },
    /// Ledger entry 000>100 of DFFHQNx1 against a hand-written deck
    Case {
        deck: PathBuf,
        #[command(flatten)]
        library: Library,
        /// full or base name, as DFFHQNx1
        #[arg(long, default_value = "DFFHQNx1")]
        cell: String,
        #[arg(long, default_value = "000>100")]
        transition: String,
    },
    /// Activity-class patterns run whole against the ledger's prediction
    Patterns {
        #[command(flatten)]
        library: Library,
        #[arg(long)]
        cell: String,
    },
    /// Written CLK-to-output delays at an 80 ps clock slew against a hand-written deck
    DelayCase {
        deck: PathBuf,
        #[command(flatten)]
        library: Library,
        /// Liberty to check; the written Liberty of the corner and flavour when left out
        #[arg(long)]
        liberty: Option<PathBuf>,
        /// Netlist conversion of the deck, run apart from the kit reader
        #[arg(long, default_value = "tests/cases/convert_netlist.sh")]
        convert: PathBuf,
        /// full or base name, as DFFHQNx1
        #[arg(long, default_value = "DFFHQNx1")]
        cell: String,
    },
    /// Probe rows: written figures held to their own rule by direct ngspice runs
    Probe {
        #[arg(default_value = "tests/cases/probes.txt")]
        file: PathBuf,
        #[command(flatten)]
        library: Library,
    },
    /// OpenSTA power of a one-flop design against a hand calculation and ngspice
    StaPower {
        #[command(flatten)]
        library: Library,
    },
    /// Ledger report from the stored ledgers
    Report {
        #[command(flatten)]
        library: Library,
        #[arg(long = "cell")]
        cells: Vec<String>,
    },
    /// Every stage of every library built so far, or of those named
    All {
        #[arg(long = "cell")]
        cells: Vec<String>,
        #[arg(long = "corner")]
        corners: Vec<String>,
        #[arg(long = "flavour")]
        flavours: Vec<String>,
        /// full runs every ngspice deck and writes the reference of each
        /// library; committed serves the committed reference
        #[arg(long, default_value = "committed")]
        reference: String,
    },
}

fn open(build: &Path, library: &Library) -> Result<Session> {
    Session::open(build, &library.corner, &library.flavour)
}

// The command as a report names it
fn named(stage: &str, library: &Library) -> String {
    format!("charge-ledger {stage} --corner {} --flavour {}", library.corner, library.flavour)
}

fn main() -> Result<()> {
    let cli = Cli::parse();
    let build = cli.build.as_path();
    match &cli.command {
        Command::Sweep { library, cells } => timed("sweep", || stages::sweep::run(&open(build, library)?, cells)),
        Command::Devices { library, cells } => timed("devices", || stages::devices::run(&open(build, library)?, cells)),
        Command::DeviceSample { library, out } => stages::devices::sample(&open(build, library)?, out),
        Command::SolverProof { library, points } => timed("solver-proof", || stages::solver_proof::run(&open(build, library)?, points)),
        Command::Setup { library, cells } => {
            let session = open(build, library)?;
            stages::setup::run(&session, &session.chosen(cells)?).map(|_| ())
        }
        Command::Ledger { library, cell, engine, only } => {
            let session = open(build, library)?;
            stages::ledger::run(&session, &session.cell(cell)?, only.as_deref(), engine)
        }
        Command::Compare { library, cells } => timed("compare", || {
            let session = open(build, library)?;
            stages::compare::run(&session, &session.chosen(cells)?, &named("compare", library))
        }),
        Command::Timing { library, cell, engine } => timed("timing", || {
            let session = open(build, library)?;
            stages::timing::run(&session, &session.cell(cell)?, engine)
        }),
        Command::Constraint { library, cell, engine } => timed("constraint", || {
            let session = open(build, library)?;
            stages::constraint::run(&session, &session.cell(cell)?, engine)
        }),
        Command::TimingSample { library, cells } => timed("timing sample", || {
            let session = open(build, library)?;
            stages::timing_sample::run(&session, &session.chosen(cells)?, &named("timing-sample", library))
        }),
        Command::Liberty { library, cells, engine } => {
            let session = open(build, library)?;
            stages::liberty::run(&session, &session.chosen(cells)?, engine)
        }
        Command::Converge { library, cell } => {
            let session = open(build, library)?;
            stages::converge::run(&session, &session.cell(cell)?)
        }
        Command::Hand { library } => stages::hand::run(&open(build, library)?),
        Command::Case { deck, library, cell, transition } => {
            let session = open(build, library)?;
            stages::case::ledger_entry(&session, deck, &session.cell(cell)?, transition)
        }
        Command::Patterns { library, cell } => {
            let session = open(build, library)?;
            stages::patterns::run(&session, &session.cell(cell)?)
        }
        Command::DelayCase { deck, library, liberty, convert, cell } => timed("delay-case", || {
            let session = open(build, library)?;
            stages::case::delays(&session, deck, liberty.as_deref(), convert, &session.cell(cell)?)
        }),
        Command::Probe { file, library } => timed("probe", || stages::probe::run(&open(build, library)?, file)),
        Command::StaPower { library } => timed("sta-power", || stages::sta_power::run(&open(build, library)?, &named("sta-power", library))),
        Command::Report { library, cells } => {
            let session = open(build, library)?;
            stages::report::run(&session, &session.chosen(cells)?, &named("report", library))
        }
        Command::All { cells, corners, flavours, reference } => stages::all::run(build, cells, corners, flavours, reference),
    }
}
