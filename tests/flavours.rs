// ============================================================================
// flavours.rs : two flavours of one corner set up at once
// ============================================================================

use charge_ledger::bench::{Window, EVENT_PS, WINDOW_LEAD_PS};
use charge_ledger::session::Session;
use charge_ledger::setup::{invx1_input_cap, setup_path, Setup};
use charge_ledger::states::Transition;
use std::fs;
use std::path::{Path, PathBuf};
use std::thread;

// INVx1 input capacitance at TT on ngspice (fF)
const INVX1_R_FF: f64 = 0.6147;
const INVX1_L_FF: f64 = 0.6386;

struct Job {
    setup: Setup,
    deck: String,
    models: Vec<String>,
    ledger: PathBuf,
}

fn fresh_build() -> PathBuf {
    let build = std::env::temp_dir().join(format!("charge-ledger-flavours-{}", std::process::id()));
    let _ = fs::remove_dir_all(&build);
    build
}

// The load of DFFHQNx1 from the flavour's own INVx1, written to its set-up
// file, and the ledger deck built from that file. Clock fins and window are
// not searched here, so fixed values stand in.
fn set_up(build: &Path, flavour: &str) -> Job {
    let session = Session::open(build, "tt", flavour).unwrap();
    let spec = session.cell("DFFHQNx1").unwrap();
    let runner = session.runner(spec.name).unwrap();
    let cap_ff = invx1_input_cap(&session.context, &runner).unwrap() * 1e15;
    let written = Setup {
        corner: "tt".into(),
        flavour: flavour.into(),
        cell: spec.name.into(),
        invx1_input_cap_ff: cap_ff,
        load_ff: 4.0 * cap_ff,
        clock_nfin: 3,
        clock_pfin: 4,
        clock_slew_rise_ps: 4.3,
        clock_slew_fall_ps: 4.4,
        window_ps: 200.0,
    };
    written.write(&setup_path(build, "tt", flavour, spec.name)).unwrap();

    let setup = session.setup(&spec).unwrap();
    let ports = session.ports(&spec).unwrap();
    let bench = session.ledger_bench(&spec, &setup, &ports);
    let transition = Transition::parse("001>100", spec.kind).unwrap();
    let window = Window { start_ps: EVENT_PS - WINDOW_LEAD_PS, lengths_ps: vec![setup.window_ps] };
    let deck = bench.deck(&transition, &window).unwrap();
    let models = session.swept_geometries(&[]).unwrap().iter().map(|geometry| geometry.file_name()).collect();
    Job { setup, deck, models, ledger: session.ledger_folder() }
}

fn text_of(folder: &Path) -> String {
    let mut text = String::new();
    for entry in fs::read_dir(folder).unwrap() {
        let path = entry.unwrap().path();
        if path.is_dir() {
            text.push_str(&text_of(&path));
        } else {
            text.push_str(&fs::read_to_string(&path).unwrap_or_default());
        }
    }
    text
}

#[test]
fn two_flavours_of_one_corner_keep_their_own_set_up() {
    let build = fresh_build();
    let (r, l) = thread::scope(|scope| {
        let l = scope.spawn(|| set_up(&build, "L"));
        (set_up(&build, "R"), l.join().unwrap())
    });

    // each load from its own INVx1
    let close = |found: f64, expected: f64| (found - expected).abs() <= 0.002 * expected;
    assert!(close(r.setup.invx1_input_cap_ff, INVX1_R_FF), "R INVx1 {} fF", r.setup.invx1_input_cap_ff);
    assert!(close(l.setup.invx1_input_cap_ff, INVX1_L_FF), "L INVx1 {} fF", l.setup.invx1_input_cap_ff);

    // set-up files, kit netlists, ledgers and device tables apart
    for (job, flavour) in [(&r, "R"), (&l, "L")] {
        let file = setup_path(&build, "tt", flavour, &format!("DFFHQNx1_ASAP7_75t_{flavour}"));
        assert_eq!(Setup::parse(&fs::read_to_string(&file).unwrap()).unwrap(), job.setup);
        assert!(build.join(format!("kit/asap7sc7p5t_28_{flavour}.sp")).is_file());
        assert_eq!(job.ledger, build.join("ledger/tt").join(flavour));
    }
    assert_eq!(r.models, ["nmos_rvt_L20n.tbl", "pmos_rvt_L20n.tbl"]);
    assert_eq!(l.models, ["nmos_lvt_L20n.tbl", "pmos_lvt_L20n.tbl"]);

    // each bench of its own cells, devices and load
    for (job, own, other) in [(&r, ("_75t_R", "mos_rvt", "28_R.sp"), ("_75t_L", "mos_lvt", "28_L.sp")), (&l, ("_75t_L", "mos_lvt", "28_L.sp"), ("_75t_R", "mos_rvt", "28_R.sp"))] {
        for part in [format!("INVx1_ASAP7{}", own.0), format!("INVx2_ASAP7{}", own.0), format!("DFFHQNx1_ASAP7{}", own.0), format!("n{}", own.1), format!("p{}", own.1), own.2.to_string()] {
            assert!(job.deck.contains(&part), "deck has no {part}:\n{}", job.deck);
        }
        assert!(job.deck.contains(&format!("CLOAD  out_load 0 {:.6e}", job.setup.load_ff * 1e-15)), "{}", job.deck);
        for part in [other.0, other.1, other.2] {
            assert!(!job.deck.contains(part), "deck holds {part}:\n{}", job.deck);
        }
    }

    // one run folder a flavour, holding nothing of the other
    let mut jobs: Vec<String> = fs::read_dir(build.join("runs")).unwrap().map(|e| e.unwrap().file_name().to_string_lossy().into_owned()).collect();
    jobs.sort();
    assert_eq!(jobs, ["DFFHQNx1_ASAP7_75t_L-tt-L", "DFFHQNx1_ASAP7_75t_R-tt-R"]);
    let r_runs = text_of(&build.join("runs/DFFHQNx1_ASAP7_75t_R-tt-R"));
    let l_runs = text_of(&build.join("runs/DFFHQNx1_ASAP7_75t_L-tt-L"));
    assert!(r_runs.contains("INVx1_ASAP7_75t_R") && !r_runs.contains("_75t_L") && !r_runs.contains("28_L.sp"));
    assert!(l_runs.contains("INVx1_ASAP7_75t_L") && !l_runs.contains("_75t_R") && !l_runs.contains("28_R.sp"));
    fs::remove_dir_all(&build).unwrap();
}
