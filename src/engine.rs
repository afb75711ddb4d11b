// ============================================================================
// engine.rs : deck runs on ngspice or on the solver
// ============================================================================

use crate::devices::TableSet;
use crate::netlist::Library;
use crate::ngspice;
use crate::reference::Reference;
use crate::solver;
use anyhow::{bail, Context as _, Result};
use std::collections::{BTreeMap, BTreeSet, HashMap};
use std::fs;
use std::path::{Path, PathBuf};
use std::sync::atomic::{AtomicU64, AtomicUsize, Ordering};
use std::sync::{Arc, Mutex};

pub use crate::ngspice::Measures;

// Runs of one job under build/runs/JOB, one folder a thread
#[derive(Clone, Debug)]
pub struct Runner {
    pub root: PathBuf,
    pub osdi: PathBuf,
    // set when the decks run on the project's solver instead of ngspice
    pub solver: Option<Arc<Solver>>,
    // set when ngspice decks are recorded in, or served from, a library's
    // committed reference
    pub reference: Option<Arc<Reference>>,
    // solver runs may go on from the thread's previous run
    pub resume: bool,
}

// What the solver needs besides the deck text
#[derive(Debug)]
pub struct Solver {
    pub library: Library,
    pub tables: TableSet,
    pub kit_netlist: PathBuf,
    pub kit_dc_netlist: PathBuf,
    pub model_card: PathBuf,
    pub options: solver::engine::Options,
}

// Measures of a solver run as the ngspice path gives them: every declared
// measure has a value, unless it failed and is listed in `may_fail`
pub fn solver_measures(deck_name: &str, deck: &str, found: &HashMap<String, f64>, failed: &[(String, String)], may_fail: &[&str]) -> Result<Measures> {
    let mut measures = Measures::new();
    for name in ngspice::declared_measures(deck_name, deck)? {
        if let Some(value) = found.get(&name) {
            measures.insert(name, *value);
        } else if let Some((_, reason)) = failed.iter().find(|(n, _)| *n == name) {
            if !may_fail.contains(&name.as_str()) {
                bail!("{deck_name}: measure {name} failed on the solver: {reason}");
            }
        } else {
            bail!("{deck_name}: measure {name} missing from the solver's results");
        }
    }
    Ok(measures)
}

// Core-seconds of every solver run of the process, for the budget of a
// library's solver work, in all and by kind of deck
static SOLVER_NANOS: AtomicU64 = AtomicU64::new(0);
static SOLVER_KINDS: Mutex<BTreeMap<String, Work>> = Mutex::new(BTreeMap::new());

// Solver work of one kind of deck: runs, core-seconds, accepted steps and
// Newton iterations
#[derive(Clone, Copy, Debug, Default, PartialEq)]
pub struct Work {
    pub runs: usize,
    pub seconds: f64,
    pub steps: usize,
    pub iterations: usize,
}

// Kind of a deck: the words of its name before the cell, as `timing` of
// timing_DFFHQNx1_ASAP7_75t_R_rising_edge_non_unate_0_0 or `state_write` of
// state_write_DHLx1_ASAP7_75t_R_010; a name without a cell is its own kind
// up to its first underscore
pub fn deck_kind(deck_name: &str) -> String {
    let words: Vec<&str> = deck_name.split('_').collect();
    match words.iter().position(|word| *word == "ASAP7") {
        Some(at) if at >= 2 => words[..at - 1].join("_"),
        _ => words[0].to_string(),
    }
}

pub fn add_solver_work(kind: &str, seconds: f64, steps: usize, iterations: usize) {
    SOLVER_NANOS.fetch_add((seconds * 1e9) as u64, Ordering::Relaxed);
    let mut kinds = SOLVER_KINDS.lock().unwrap_or_else(|poisoned| poisoned.into_inner());
    let work = kinds.entry(kind.to_string()).or_default();
    work.runs += 1;
    work.seconds += seconds;
    work.steps += steps;
    work.iterations += iterations;
}

pub fn solver_seconds() -> f64 {
    SOLVER_NANOS.load(Ordering::Relaxed) as f64 * 1e-9
}

// Work by kind since the process began
pub fn solver_kinds() -> BTreeMap<String, Work> {
    SOLVER_KINDS.lock().unwrap_or_else(|poisoned| poisoned.into_inner()).clone()
}

// Work by kind between two readings of solver_kinds
pub fn kinds_since(before: &BTreeMap<String, Work>, now: &BTreeMap<String, Work>) -> Vec<(String, Work)> {
    now.iter()
        .filter_map(|(kind, work)| {
            let old = before.get(kind).copied().unwrap_or_default();
            let runs = work.runs - old.runs;
            (runs > 0).then(|| (kind.clone(), Work { runs, seconds: work.seconds - old.seconds, steps: work.steps - old.steps, iterations: work.iterations - old.iterations }))
        })
        .collect()
}

// Folder name of the calling thread, fixed for its life. A thread of a
// second rayon pool has the index of one in the first, so a name already
// taken falls back to the counter that every thread outside a pool uses.
fn worker_name() -> String {
    static TAKEN: Mutex<BTreeSet<usize>> = Mutex::new(BTreeSet::new());
    static OUTSIDE: AtomicUsize = AtomicUsize::new(0);
    thread_local! {
        static NAME: String = match rayon::current_thread_index() {
            Some(index) if TAKEN.lock().unwrap().insert(index) => format!("worker{index}"),
            _ => format!("thread{}", OUTSIDE.fetch_add(1, Ordering::Relaxed)),
        };
    }
    NAME.with(|name| name.clone())
}

impl Runner {
    pub fn new(runs: &Path, job: &str, osdi: &Path) -> Result<Runner> {
        if job.is_empty() || job.starts_with('.') || job.contains(['/', '\\']) {
            bail!("job name `{job}` cannot name a folder under {}", runs.display());
        }
        Ok(Runner { root: runs.join(job), osdi: osdi.to_path_buf(), solver: None, reference: None, resume: true })
    }

    // The same runs on the solver, in a job folder of their own
    pub fn on_solver(&self, solver: Arc<Solver>) -> Runner {
        let mut root = self.root.clone().into_os_string();
        root.push("-solver");
        Runner { root: PathBuf::from(root), osdi: self.osdi.clone(), solver: Some(solver), reference: None, resume: true }
    }

    // The same runs, each solver run from zero, for benches whose time is
    // compared with ngspice's
    pub fn from_zero(&self) -> Runner {
        Runner { resume: false, ..self.clone() }
    }

    // The same runs recorded in, or served from, a committed reference
    pub fn with_reference(mut self, reference: Option<Arc<Reference>>) -> Runner {
        if self.solver.is_none() {
            self.reference = reference;
        }
        self
    }

    // Whether a deck of this name is served from the reference, not run
    pub fn serves(&self, deck_name: &str) -> Result<bool> {
        match &self.reference {
            Some(reference) if self.solver.is_none() => reference.serves(deck_name),
            _ => Ok(false),
        }
    }

    pub fn worker_folder(&self) -> Result<PathBuf> {
        let folder = self.root.join(worker_name());
        fs::create_dir_all(&folder).with_context(|| format!("cannot make run folder {}", folder.display()))?;
        fs::write(folder.join(".spiceinit"), ngspice::spiceinit(&self.osdi))?;
        Ok(folder)
    }

    pub fn run(&self, deck_name: &str, deck: &str) -> Result<Measures> {
        self.run_allowing(deck_name, deck, &[])
    }

    pub fn run_allowing(&self, deck_name: &str, deck: &str, may_fail: &[&str]) -> Result<Measures> {
        let Some(solver) = &self.solver else {
            let live = || -> Result<Measures> {
                let (_, text) = self.run_text(deck_name, deck)?;
                ngspice::parse_output_allowing(deck_name, deck, &text, may_fail)
            };
            return match &self.reference {
                Some(reference) => reference.run(deck_name, deck, may_fail, &live),
                None => live(),
            };
        };
        let started = std::time::Instant::now();
        let folder = self.worker_folder()?;
        fs::write(folder.join(format!("{deck_name}.sp")), deck)?;
        let sources = solver::deck::Sources { kit_netlist: &solver.kit_netlist, kit_dc_netlist: &solver.kit_dc_netlist, model_card: &solver.model_card, library: &solver.library, tables: &solver.tables };
        let outcome = solver::run::run_deck(deck_name, deck, &sources, solver.options, &folder, self.resume)?;

        // log in the form of ngspice's printed measures
        let mut log = format!("solver: {} steps, {} Newton iterations, {} pivoting LU fallbacks\n", outcome.steps, outcome.iterations, outcome.fallbacks);
        if outcome.resumed_steps > 0 {
            log.push_str(&format!("solver: the first {} steps and {} iterations taken over from the thread's previous run\n", outcome.resumed_steps, outcome.resumed_iterations));
        }
        let mut names: Vec<&String> = outcome.measures.keys().collect();
        names.sort();
        for name in names {
            log.push_str(&format!("{name} = {:e}\n", outcome.measures[name]));
        }
        for (name, reason) in &outcome.failed {
            log.push_str(&format!("{name} failed: {reason}\n"));
        }
        fs::write(folder.join(format!("{deck_name}.solver.log")), log)?;
        add_solver_work(&deck_kind(deck_name), started.elapsed().as_secs_f64(), outcome.steps - outcome.resumed_steps, outcome.iterations - outcome.resumed_iterations);
        solver_measures(deck_name, deck, &outcome.measures, &outcome.failed, may_fail)
    }

    // Runs a deck in ngspice and returns its run folder and printed output
    pub fn run_text(&self, deck_name: &str, deck: &str) -> Result<(PathBuf, String)> {
        if self.solver.is_some() {
            bail!("{deck_name}: runs for ngspice's printed output have no solver counterpart");
        }
        let folder = self.worker_folder()?;
        let text = ngspice::run_batch(&folder, deck_name, deck)?;
        Ok((folder, text))
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    const DECK: &str = "* t\n.meas tran t50 when v(b)=0.5 rise=1\n.meas tran q integ i(v1) from=0 to=2n\n";

    #[test]
    fn solver_measures_follow_the_ngspice_rules() {
        let found = HashMap::from([("q".to_string(), 1e-13)]);
        let failed = vec![("t50".to_string(), "no rising crossing".to_string())];
        assert!(solver_measures("d", DECK, &found, &failed, &["t50"]).unwrap().contains_key("q"));
        assert!(solver_measures("d", DECK, &found, &failed, &[]).unwrap_err().to_string().contains("t50 failed"));
        assert!(solver_measures("d", DECK, &found, &[], &["t50"]).unwrap_err().to_string().contains("missing"));
    }

    #[test]
    fn deck_kinds_are_the_words_before_the_cell() {
        assert_eq!(deck_kind("timing_DFFHQNx1_ASAP7_75t_R_rising_edge_non_unate_0_0"), "timing");
        assert_eq!(deck_kind("state_write_DHLx1_ASAP7_75t_L_010"), "state_write");
        assert_eq!(deck_kind("solver_ledger"), "solver");
        assert_eq!(deck_kind("DFFHQNx1_ASAP7_75t_R_x"), "DFFHQNx1");
        assert_eq!(deck_kind(""), "");
    }

    #[test]
    fn work_since_counts_only_new_runs() {
        let before = BTreeMap::from([("a".to_string(), Work { runs: 2, seconds: 1.0, steps: 10, iterations: 30 })]);
        let now = BTreeMap::from([
            ("a".to_string(), Work { runs: 5, seconds: 4.0, steps: 40, iterations: 90 }),
            ("b".to_string(), Work { runs: 1, seconds: 0.5, steps: 7, iterations: 9 }),
            ("c".to_string(), Work::default()),
        ]);
        let since = kinds_since(&before, &now);
        assert_eq!(since, vec![("a".to_string(), Work { runs: 3, seconds: 3.0, steps: 30, iterations: 60 }), ("b".to_string(), Work { runs: 1, seconds: 0.5, steps: 7, iterations: 9 })]);
    }

    #[test]
    fn failing_deck_names_itself() {
        let runner = Runner::new(&std::env::temp_dir().join("charge-ledger-test-runs"), "broken-tt-R", Path::new("/nonexistent.osdi")).unwrap();
        let deck = "* broken\nV1 a 0 1\nR1 a b nonsense\n.meas tran x max v(a)\n.tran 1p 10p\n.end\n";
        let error = runner.run("broken_deck", deck).unwrap_err().to_string();
        assert!(error.contains("broken_deck"), "{error}");
    }
}
