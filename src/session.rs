// ============================================================================
// session.rs : one job's corner, flavour, paths and caches
// ============================================================================

use crate::bench::{cell, cells, CellSpec, Context, LedgerBench, REFERENCE};
use crate::corners::{self, corner_name, Flavour};
use crate::devices::{self, Geometry, TableSet};
use crate::engine::{Runner, Solver};
use crate::kit::{convert_netlist, Kit};
use crate::leakage;
use crate::netlist::{parse_library, Library};
use crate::reference::Reference;
use crate::setup::Setup;
use crate::states::{legal_states, State};
use anyhow::{bail, Context as _, Result};
use rayon::prelude::*;
use std::collections::HashMap;
use std::path::{Path, PathBuf};
use std::sync::{Arc, Mutex, OnceLock};

// Libraries whose every stage is built, as (flavour, corner)
pub const BUILT: &[(Flavour, &str)] = &[(Flavour::R, "tt"), (Flavour::L, "tt"), (Flavour::SL, "tt")];

// Libraries that `all` writes unless others are named, and so CI writes and
// signs off. L and SL at TT run when named; CI leaves them out until the
// solver's work of three libraries fits its time on two cores.
pub const WRITTEN: &[(Flavour, &str)] = &[(Flavour::R, "tt")];

// Engine of the published Liberty tables; ngspice checks them at a fixed sample
pub const LIBERTY_ENGINE: &str = "solver";

pub const PENDING: &str = "signoff/pending";

// ----------------------------------------------------------------------------
// Libraries not built yet
// ----------------------------------------------------------------------------

// The rows of signoff/pending that stand for a library not yet written. A
// flavour with no corner written stands on its run rows, because signoff
// fails a configuration without any lib outright.
pub fn pending_rows(flavour: Flavour, corner: &str) -> Vec<String> {
    let name = flavour.configuration();
    if WRITTEN.iter().any(|(written, _)| *written == flavour) {
        vec![format!("{name}:liberty:{corner}/present")]
    } else {
        ["logic", "liberty", "arcs", "reference"].iter().map(|check| format!("{name}:{check}:run")).collect()
    }
}

// A library not built yet is an error naming its pending rows
pub fn require_built(flavour: Flavour, corner: &str) -> Result<()> {
    if BUILT.contains(&(flavour, corner)) {
        return Ok(());
    }
    bail!(
        "flavour {} at corner {corner} is not built yet; it stands in {PENDING} as {}",
        flavour.name(),
        pending_rows(flavour, corner).join(", ")
    )
}

pub fn pending_text() -> Result<String> {
    std::fs::read_to_string(PENDING).with_context(|| format!("{PENDING} missing"))
}

// Pins of a cell whose setup and hold stand in signoff/pending under
// `constraint:CELL/PIN`; they are searched on every run and left out of the
// Liberty while they miss
pub fn listed_constraint_misses(spec: &CellSpec) -> Result<Vec<String>> {
    let pending = pending_text()?;
    let prefix = format!("constraint:{}/", spec.name);
    Ok(pending.lines().filter_map(|line| line.strip_prefix(&prefix)).filter_map(|rest| rest.split_whitespace().next()).map(str::to_string).collect())
}

// The named cells of the flavour, or all of its cells when none is named
pub fn chosen(flavour: Flavour, names: &[String]) -> Result<Vec<CellSpec>> {
    if names.is_empty() {
        return Ok(cells(flavour).to_vec());
    }
    let found: Vec<CellSpec> = names.iter().map(|name| cell(flavour, name)).collect::<Result<_>>()?;
    if let Some((k, spec)) = found.iter().enumerate().find(|(k, spec)| found[..*k].iter().any(|other| other.name == spec.name)) {
        bail!("cell {} is named twice (argument {})", spec.name, k + 1);
    }
    Ok(found)
}

// The commit of the checkout that runs, for reports that name their run
pub fn commit() -> Result<String> {
    let output = std::process::Command::new("git").args(["rev-parse", "--short", "HEAD"]).output().context("cannot run git")?;
    if !output.status.success() {
        bail!("git rev-parse failed: the report must name the commit of its run");
    }
    Ok(String::from_utf8_lossy(&output.stdout).trim().to_string())
}

// ----------------------------------------------------------------------------
// Session of one corner and flavour
// ----------------------------------------------------------------------------

pub struct Session {
    pub context: Context,
    pub runs: PathBuf,
    pub library: Library,
    // by engine, cell and state
    leakage: Mutex<HashMap<(bool, String, String), f64>>,
    solver: OnceLock<Arc<Solver>>,
    // the library's committed ngspice reference, recorded or served; None
    // runs every ngspice deck
    pub reference: Option<Arc<Reference>>,
}

impl Session {
    pub fn open(build: &Path, corner: &str, flavour: &str) -> Result<Session> {
        let flavour = Flavour::parse(flavour)?;
        let corner = corner_name(corner)?;
        require_built(flavour, corner)?;
        let kit = Kit::from_env()?;
        let corner = corners::resolve(&kit, flavour, corner, &corners::limits_path(flavour))?;
        std::fs::create_dir_all(build)?;
        let build = build.canonicalize()?;
        let context = Context { kit: kit.clone(), corner, flavour, build: build.clone() };
        let source = kit.netlist(flavour.name());
        kit.require(&source)?;
        kit.require(&kit.model_card(context.corner.name))?;
        kit.require(&kit.osdi())?;
        convert_netlist(&source, &context.kit_netlist())?;
        let library = parse_library(&source)?;
        Ok(Session { context, runs: build.join("runs"), library, leakage: Mutex::new(HashMap::new()), solver: OnceLock::new(), reference: None })
    }

    pub fn corner(&self) -> &'static str {
        self.context.corner.name
    }

    pub fn flavour(&self) -> &'static str {
        self.context.flavour.name()
    }

    // A cell of the session's flavour, by full or base name
    pub fn cell(&self, name: &str) -> Result<CellSpec> {
        cell(self.context.flavour, name)
    }

    pub fn chosen(&self, names: &[String]) -> Result<Vec<CellSpec>> {
        chosen(self.context.flavour, names)
    }

    // ------------------------------------------------------------------------
    // Paths
    // ------------------------------------------------------------------------

    // Job name of a cell or stage, which names its run folder
    pub fn job(&self, name: &str) -> String {
        format!("{name}-{}-{}", self.corner(), self.flavour())
    }

    pub fn ledger_folder(&self) -> PathBuf {
        self.context.build.join("ledger").join(self.corner()).join(self.flavour())
    }

    pub fn timing_folder(&self) -> PathBuf {
        self.context.build.join("timing").join(self.corner()).join(self.flavour())
    }

    pub fn timing_path(&self, spec: &CellSpec, engine: &str) -> PathBuf {
        self.timing_folder().join(format!("{}.{engine}.txt", spec.name))
    }

    pub fn library_name(&self) -> String {
        format!("charge_ledger_{}_{}", self.flavour(), self.corner())
    }

    pub fn liberty_path(&self) -> PathBuf {
        self.context.build.join("liberty").join(self.corner()).join(format!("{}.lib", self.library_name()))
    }

    // A committed report of this corner and flavour, as reports/KIND_R_tt.md
    pub fn report_path(&self, kind: &str) -> PathBuf {
        PathBuf::from(format!("reports/{kind}_{}_{}.md", self.flavour(), self.corner()))
    }

    // ------------------------------------------------------------------------
    // Engines
    // ------------------------------------------------------------------------

    // Runs of a cell, or of a stage that serves no one cell
    pub fn runner(&self, name: &str) -> Result<Runner> {
        Ok(Runner::new(&self.runs, &self.job(name), &self.context.kit.osdi())?.with_reference(self.reference.clone()))
    }

    pub fn engine_runner(&self, name: &str, engine: &str) -> Result<Runner> {
        match engine {
            "ngspice" => self.runner(name),
            "solver" => Ok(self.runner(name)?.on_solver(self.solver()?)),
            other => bail!("engine {other} is neither ngspice nor solver"),
        }
    }

    // Device tables of every geometry of the library's cells and drivers,
    // loaded once for the session's solver runs
    pub fn solver(&self) -> Result<Arc<Solver>> {
        if let Some(solver) = self.solver.get() {
            return Ok(solver.clone());
        }
        let tables = self.tables(&self.swept_geometries(&[])?)?;
        let context = &self.context;
        let solver = Arc::new(Solver {
            library: self.library.clone(),
            tables,
            kit_netlist: context.kit_netlist(),
            kit_dc_netlist: context.kit_dc_netlist(),
            model_card: context.kit.model_card(self.corner()),
            options: crate::solver::engine::SOLVER,
        });
        Ok(self.solver.get_or_init(|| solver).clone())
    }

    // Device tables of the corner for the given geometries, from `sweep`
    pub fn tables(&self, geometries: &[Geometry]) -> Result<TableSet> {
        TableSet::load(&devices::table_folder(&self.context.build, self.corner()), self.corner(), geometries)
    }

    // Geometries of the named cells (every cell of the library when none is
    // named), of the data driver's inverters and of the clock buffer, from
    // the nom parser
    pub fn swept_geometries(&self, names: &[String]) -> Result<Vec<Geometry>> {
        let flavour = self.context.flavour;
        let drivers = [flavour.cell("INVx1"), flavour.cell("INVx2")];
        let mut found: Vec<&str> = self.chosen(names)?.iter().map(|spec| spec.name).collect();
        found.extend(drivers.iter().map(String::as_str));
        devices::geometries(&self.library, &found, flavour)
    }

    // ------------------------------------------------------------------------
    // Benches
    // ------------------------------------------------------------------------

    pub fn setup(&self, spec: &CellSpec) -> Result<Setup> {
        Setup::load(&self.context.build, self.corner(), self.flavour(), spec.name)
    }

    pub fn ports(&self, spec: &CellSpec) -> Result<Vec<String>> {
        match self.library.subckt(spec.name) {
            Some(subckt) => Ok(subckt.ports.clone()),
            None => bail!("cell {} is not in {}", spec.name, self.library.file),
        }
    }

    // The sentence of a report that says where its ngspice figures come
    // from, placed before its first section
    pub fn name_ngspice_source(&self, text: &str) -> String {
        let folder = format!("{}/{}_{}", crate::reference::FOLDER, self.flavour(), self.corner());
        let sentence = match self.reference.as_deref() {
            None => "The ngspice figures come from runs of this command.".to_string(),
            Some(reference) => match (&reference.mode, &reference.made_by) {
                (crate::reference::Mode::Replay, Some(made)) => format!(
                    "The ngspice figures are served from the committed reference in `{folder}`, made by `{}` at commit {} on a host whose ngspice DFFHQNx1 ledger bench took {:.2} s, after each deck of this run was held to its row by digest. The decks that `{}` lists ran on ngspice again in this run (reports/reference_{}_{}.md).",
                    made.command, made.commit, made.bench_seconds, crate::reference::SAMPLE, self.flavour(), self.corner()
                ),
                _ if reference.writes_tables => format!("The ngspice figures come from runs of this command, which wrote them to the reference in `{folder}`."),
                _ => "The ngspice figures come from runs of this command, which wrote no reference, because it ran only some cells of the library.".to_string(),
            },
        };
        match text.find("\n## ") {
            Some(at) => format!("{}\n{sentence}\n{}", &text[..at], &text[at..]),
            None => format!("{text}\n{sentence}\n"),
        }
    }

    pub fn ledger_bench<'a>(&'a self, spec: &CellSpec, setup: &Setup, ports: &'a [String]) -> LedgerBench<'a> {
        LedgerBench {
            context: &self.context,
            spec: *spec,
            ports,
            load_farad: setup.load_ff * 1e-15,
            clock_fins: (setup.clock_nfin, setup.clock_pfin),
            tolerances: REFERENCE,
        }
    }

    // DC leakage power of a state, solved once per session and engine
    pub fn leakage_of(&self, runner: &Runner, spec: &CellSpec, state: &State) -> Result<f64> {
        let key = (runner.solver.is_some(), spec.name.to_string(), state.code());
        if let Some(power) = self.leakage.lock().unwrap().get(&key) {
            return Ok(*power);
        }
        let ports = self.ports(spec)?;
        let power = leakage::state_leakage(&self.context, runner, spec, &ports, state)?.power_watt();
        self.leakage.lock().unwrap().insert(key, power);
        Ok(power)
    }

    pub fn solve_leakage(&self, runner: &Runner, spec: &CellSpec) -> Result<()> {
        legal_states(spec.kind).par_iter().map(|state| self.leakage_of(runner, spec, state).map(|_| ())).collect()
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn a_library_not_built_names_its_pending_rows() {
        assert!(require_built(Flavour::R, "tt").is_ok());
        let error = require_built(Flavour::R, "ff").unwrap_err().to_string();
        assert!(error.contains("charge_ledger:liberty:ff/present"), "{error}");
        assert!(require_built(Flavour::L, "tt").is_ok() && require_built(Flavour::SL, "tt").is_ok());
        let error = require_built(Flavour::L, "ff").unwrap_err().to_string();
        assert!(error.contains("flavour L at corner ff") && error.contains("charge_ledger_l:logic:run") && error.contains("charge_ledger_l:reference:run"), "{error}");
        assert!(require_built(Flavour::SL, "ss").unwrap_err().to_string().contains("charge_ledger_sl:liberty:run"));
    }

    // every library not built stands in the committed pending list
    #[test]
    fn pending_list_holds_every_library_not_built() {
        let pending = std::fs::read_to_string(Path::new(env!("CARGO_MANIFEST_DIR")).join(PENDING)).unwrap();
        let keys: Vec<&str> = pending.lines().filter(|line| !line.trim_start().starts_with('#')).filter_map(|line| line.split_whitespace().next()).collect();
        for flavour in Flavour::ALL {
            for corner in corners::CORNER_NAMES {
                if WRITTEN.contains(&(flavour, corner)) {
                    continue;
                }
                for row in pending_rows(flavour, corner) {
                    assert!(keys.contains(&row.as_str()), "{row} is not in {PENDING}");
                }
            }
        }
    }

    // each locked library holds the cells that charge-ledger characterises
    #[test]
    fn locked_cells_are_the_library() {
        for flavour in Flavour::ALL {
            let locked = corners::read_locked(&corners::limits_path(flavour)).unwrap();
            let names: Vec<&str> = cells(flavour).iter().map(|spec| spec.name).collect();
            assert_eq!(locked.cells, names, "{}", flavour.name());
        }
    }

    #[test]
    fn wrong_names_fail_before_the_kit_is_read() {
        let build = std::env::temp_dir().join(format!("charge-ledger-session-{}", std::process::id()));
        assert!(Session::open(&build, "tf", "R").err().unwrap().to_string().contains("tf"));
        assert!(Session::open(&build, "tt", "HVT").err().unwrap().to_string().contains("HVT"));
        assert!(Session::open(&build, "ss", "R").err().unwrap().to_string().contains("charge_ledger:liberty:ss/present"));
    }
}
