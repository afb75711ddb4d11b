// ============================================================================
// run_folders.rs : two ngspice jobs at once on one build folder
// ============================================================================

use charge_ledger::kit::Kit;
use charge_ledger::engine::Runner;
use charge_ledger::ngspice::parse_output;
use rayon::prelude::*;
use std::collections::BTreeSet;
use std::fs;
use std::path::{Path, PathBuf};
use std::thread;

const FLOP_JOB: &str = "DFFHQNx1_ASAP7_75t_R-tt-R";
const LATCH_JOB: &str = "DHLx1_ASAP7_75t_R-tt-R";

// Decks of both jobs share their names, so a shared folder shows at once
fn divider(job: &str, index: usize, volts: f64) -> String {
    format!(
        "* {job} divider {index}\nV1 a 0 {volts}\nR1 a b 1k\nR2 b 0 1k\nC1 b 0 1f\n.tran 1p 200p\n.meas tran v_mid avg v(b) from=100p to=200p\n.end\n"
    )
}

fn volts(job: &str, index: usize) -> f64 {
    let base = if job == FLOP_JOB { 0.2 } else { 0.5 };
    base + 0.01 * index as f64
}

fn fresh_runs(name: &str) -> PathBuf {
    let build = std::env::temp_dir().join(format!("charge-ledger-{name}-{}", std::process::id()));
    let _ = fs::remove_dir_all(&build);
    build.join("runs")
}

fn osdi() -> PathBuf {
    Kit::from_env().expect("the kit is needed for ngspice runs").osdi()
}

// Folder of one run, whose stored log must give that deck's own half
fn run_divider(runner: &Runner, job: &str, index: usize) -> PathBuf {
    let name = format!("divider_{index}");
    let deck = divider(job, index, volts(job, index));
    let (folder, _) = runner.run_text(&name, &deck).unwrap();
    let log = fs::read_to_string(folder.join(format!("{name}.log"))).unwrap();
    let measures = parse_output(&name, &deck, &log).unwrap();
    let expected = volts(job, index) / 2.0;
    assert!((measures["v_mid"] - expected).abs() < 1e-6, "{job} {name}: {} V, not {expected} V", measures["v_mid"]);
    folder
}

// Six decks a job, four on the rayon pool and two from a thread outside it
fn run_job(runner: &Runner, job: &str) -> Vec<PathBuf> {
    let mut folders: Vec<PathBuf> = (0..4).into_par_iter().map(|index| run_divider(runner, job, index)).collect();
    folders.extend((4..6).map(|index| run_divider(runner, job, index)));
    folders
}

fn files_of(folder: &Path, extension: &str) -> Vec<PathBuf> {
    let mut found = Vec::new();
    for worker in fs::read_dir(folder).unwrap() {
        for entry in fs::read_dir(worker.unwrap().path()).unwrap() {
            let path = entry.unwrap().path();
            if path.extension().is_some_and(|e| e == extension) {
                found.push(path);
            }
        }
    }
    found
}

#[test]
fn two_jobs_keep_to_their_own_folders() {
    let runs = fresh_runs("two-jobs");
    let osdi = osdi();
    let flop = Runner::new(&runs, FLOP_JOB, &osdi).unwrap();
    let latch = Runner::new(&runs, LATCH_JOB, &osdi).unwrap();

    let (flop_folders, latch_folders) = thread::scope(|scope| {
        let flop_thread = scope.spawn(|| run_job(&flop, FLOP_JOB));
        let latch_folders = run_job(&latch, LATCH_JOB);
        (flop_thread.join().unwrap(), latch_folders)
    });

    // every folder under its own job
    for folder in &flop_folders {
        assert_eq!(folder.parent().unwrap(), runs.join(FLOP_JOB));
    }
    for folder in &latch_folders {
        assert_eq!(folder.parent().unwrap(), runs.join(LATCH_JOB));
    }

    // decks and logs of each job, and no other
    for (job, other) in [(FLOP_JOB, LATCH_JOB), (LATCH_JOB, FLOP_JOB)] {
        let folder = runs.join(job);
        let decks = files_of(&folder, "sp");
        let logs = files_of(&folder, "log");
        assert_eq!(decks.len(), 6, "{job}: {decks:?}");
        assert_eq!(logs.len(), 6, "{job}: {logs:?}");
        for path in decks.iter().chain(&logs) {
            // ngspice writes the title in lower case
            let text = fs::read_to_string(path).unwrap().to_lowercase();
            let (job, other) = (job.to_lowercase(), other.to_lowercase());
            assert!(text.contains(&format!("{job} divider")) && !text.contains(&other), "{} holds another job's run", path.display());
        }
        for worker in fs::read_dir(&folder).unwrap() {
            let init = fs::read_to_string(worker.unwrap().path().join(".spiceinit")).unwrap();
            assert!(init.starts_with("set num_threads=1\n"), "{init}");
        }
    }
}

#[test]
fn threads_outside_the_pool_get_folders_of_their_own() {
    let runs = fresh_runs("outside-threads");
    let runner = Runner::new(&runs, "hand-tt-R", &osdi()).unwrap();

    // two plain threads and every pool thread
    let mut folders: Vec<PathBuf> = thread::scope(|scope| {
        let first = scope.spawn(|| runner.worker_folder().unwrap());
        let second = scope.spawn(|| runner.worker_folder().unwrap());
        vec![first.join().unwrap(), second.join().unwrap()]
    });
    let pool = rayon::broadcast(|_| runner.worker_folder().unwrap());
    folders.extend(pool.iter().cloned());

    let distinct: BTreeSet<&PathBuf> = folders.iter().collect();
    assert_eq!(distinct.len(), folders.len(), "{folders:?}");
    assert!(folders.iter().all(|folder| folder.parent().unwrap() == runs.join("hand-tt-R")), "{folders:?}");
}

#[test]
fn job_names_stay_one_folder_deep() {
    let runs = fresh_runs("job-names");
    for bad in ["", "../tt", "a/b", ".hidden"] {
        assert!(Runner::new(&runs, bad, Path::new("/nonexistent.osdi")).is_err(), "`{bad}` accepted");
    }
}
