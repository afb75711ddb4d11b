// ============================================================================
// setup.rs : load, clock buffer and energy window per cell
// ============================================================================

use crate::bench::{cell_nets, held_sides, instance_line, pwl, side_sources, CellSpec, Context, LedgerBench, Window, EVENT_PS, LEDGER_SLEW_PS, STOP_OFFSET_PS, WINDOW_LEAD_PS};
use crate::engine::{Measures, Runner};
use crate::templates::{fill, template};
use crate::states::transitions;
use crate::files::write_text;
use anyhow::{bail, Context as _, Result};
use nom::{
    bytes::complete::{tag, take_while1},
    character::complete::{space0, not_line_ending},
    sequence::{delimited, separated_pair},
    IResult,
};
use rayon::prelude::*;
use std::fs;
use std::io::ErrorKind;
use std::path::{Path, PathBuf};

pub const WINDOW_STEP_PS: f64 = 100.0;
pub const WINDOW_CANDIDATES: usize = 8;
pub const WINDOW_TOLERANCE_FJ: f64 = 0.01;
pub const SLEW_MATCH: f64 = 0.05;

// Bench of one cell at one corner, with the corner's INVx1 input capacitance
// and load as that cell's benches used them
#[derive(Clone, Debug, Default, PartialEq)]
pub struct Setup {
    pub corner: String,
    pub flavour: String,
    pub cell: String,
    pub invx1_input_cap_ff: f64,
    pub load_ff: f64,
    pub clock_nfin: u32,
    pub clock_pfin: u32,
    pub clock_slew_rise_ps: f64,
    pub clock_slew_fall_ps: f64,
    pub window_ps: f64,
}

// ----------------------------------------------------------------------------
// Input capacitance by charge over swing
// ----------------------------------------------------------------------------

pub fn input_cap_deck(context: &Context, title: &str, dut: &str) -> Result<String> {
    let vdd = context.corner.vdd;
    let edges = [(300.0, true), (800.0, false)];
    let mut values = context.common(title);
    values.extend([
        ("input_pwl", pwl(&edges, LEDGER_SLEW_PS, vdd)),
        ("dut", dut.to_string()),
        ("stop", format!("{}p", 1300.0 + STOP_OFFSET_PS)),
        ("rise_from", "250".to_string()),
        ("rise_to", "750".to_string()),
        ("fall_from", "750".to_string()),
        ("fall_to", "1250".to_string()),
    ]);
    fill("input_cap.sp", &template("input_cap.sp")?, &values)
}

pub fn charge_over_swing(measures: &Measures, vdd: f64) -> Result<f64> {
    let rise = measures.get("q_rise").context("q_rise missing")?;
    let fall = measures.get("q_fall").context("q_fall missing")?;
    if *rise >= 0.0 || *fall <= 0.0 {
        bail!("input charge has the wrong sign (rise {rise:e}, fall {fall:e})");
    }
    Ok((fall - rise) / 2.0 / vdd)
}

pub fn invx1_input_cap(context: &Context, runner: &Runner) -> Result<f64> {
    let inverter = context.flavour.cell("INVx1");
    let deck = input_cap_deck(context, &format!("{inverter} input A"), &format!("XINV 0 vdd in out {inverter}"))?;
    let measures = runner.run("input_cap_invx1", &deck)?;
    charge_over_swing(&measures, context.corner.vdd)
}

// ----------------------------------------------------------------------------
// Clock buffer sizing
// ----------------------------------------------------------------------------

fn clock_buffer_deck(context: &Context, spec: &CellSpec, ports: &[String], fins: (u32, u32), load: f64) -> Result<String> {
    let vdd = context.corner.vdd;
    let mut nets = cell_nets(spec);
    nets[0].1 = "0".to_string();
    let side = side_sources(spec, vdd, &mut nets, &held_sides(spec))?;
    let mut values = context.common(&format!("{} nfin {} pfin {}", spec.name, fins.0, fins.1));
    values.extend(context.device_fields());
    values.extend([
        ("clock_nfin", fins.0.to_string()),
        ("clock_pfin", fins.1.to_string()),
        ("clock_pwl", pwl(&[(300.0, true), (700.0, false)], LEDGER_SLEW_PS, vdd)),
        ("side_sources", side),
        ("instance", instance_line("DUT", spec, ports, &nets)?),
        ("load", format!("{load:.6e}")),
        ("stop", format!("{}p", 1000.0 + STOP_OFFSET_PS)),
        ("low", format!("{}", 0.1 * vdd)),
        ("high", format!("{}", 0.9 * vdd)),
    ]);
    fill("clock_buffer.sp", &template("clock_buffer.sp")?, &values)
}

pub fn slew_mismatch(rise: f64, fall: f64) -> f64 {
    (rise - fall).abs() / rise.max(fall)
}

// The fewest fins in all whose rise and fall slew agree within SLEW_MATCH;
// among equal totals the least mismatch, then fewer N fins. Least mismatch
// alone is no stable pick: DHLx1's n3 p4 and n4 p5 both agree within 5%,
// 1.8 points apart on ngspice and 0.02 points apart, in the other order, on
// the solver, whose set-up must give the same fins (design review K1).
pub fn pick_clock_fins(candidates: &[((u32, u32), f64, f64)]) -> Result<((u32, u32), f64, f64)> {
    let total = |c: &((u32, u32), f64, f64)| c.0 .0 + c.0 .1;
    let mismatch = |c: &((u32, u32), f64, f64)| slew_mismatch(c.1, c.2);
    let passing = candidates.iter().filter(|c| mismatch(c) <= SLEW_MATCH);
    if let Some(found) = passing.min_by(|a, b| total(a).cmp(&total(b)).then(mismatch(a).total_cmp(&mismatch(b))).then(a.0 .0.cmp(&b.0 .0))) {
        return Ok(*found);
    }
    match candidates.iter().min_by(|a, b| mismatch(a).total_cmp(&mismatch(b))) {
        Some(found) => bail!("no clock buffer meets the slew match: best {:?} at {:.1}%", found.0, 100.0 * mismatch(found)),
        None => bail!("no clock buffer candidate was simulated"),
    }
}

pub fn size_clock_buffer(context: &Context, runner: &Runner, spec: &CellSpec, ports: &[String], load: f64) -> Result<((u32, u32), f64, f64)> {
    let mut grid = Vec::new();
    for nfin in 1..=4u32 {
        for pfin in 1..=5u32 {
            grid.push((nfin, pfin));
        }
    }
    let results: Vec<((u32, u32), f64, f64)> = grid
        .par_iter()
        .map(|&fins| {
            let deck = clock_buffer_deck(context, spec, ports, fins, load)?;
            let name = format!("clock_buffer_{}_{}_{}", spec.name, fins.0, fins.1);
            let measures = runner.run(&name, &deck)?;
            Ok((fins, measures["slew_rise"] * 1e12, measures["slew_fall"] * 1e12))
        })
        .collect::<Result<Vec<_>>>()?;
    pick_clock_fins(&results).with_context(|| format!("{}: clock buffer sizing", spec.name))
}

// ----------------------------------------------------------------------------
// Energy window by doubling
// ----------------------------------------------------------------------------

pub fn window_lengths() -> Vec<f64> {
    let mut lengths: Vec<f64> = (1..=WINDOW_CANDIDATES).map(|k| k as f64 * WINDOW_STEP_PS).collect();
    let doubled: Vec<f64> = lengths.iter().map(|l| 2.0 * l).filter(|l| *l > WINDOW_CANDIDATES as f64 * WINDOW_STEP_PS).collect();
    lengths.extend(doubled);
    lengths
}

pub const WINDOW_FIGURES: [&str; 6] = ["q_cell", "q_data", "q_data0", "q_clock", "q_clock0", "e_deck"];

// Energies of one run at window length `length` (fJ), less the final state's
// leakage over the length, so that a leaky corner still has a window.
pub fn energies_at(measures: &Measures, lengths: &[f64], length: f64, vdd: f64, leak_watt: f64) -> Result<Vec<f64>> {
    let index = lengths.iter().position(|l| (*l - length).abs() < 1e-9).context("window length not simulated")?;
    let tag = if index == 0 { String::new() } else { format!("_w{index}") };
    let mut values = Vec::new();
    for figure in WINDOW_FIGURES {
        let key = format!("{figure}{tag}");
        let raw = *measures.get(&key).with_context(|| format!("measure {key} missing"))?;
        let energy = if figure == "e_deck" { raw } else { -vdd * raw };
        let leak = if figure == "q_cell" || figure == "e_deck" { leak_watt * length * 1e-12 } else { 0.0 };
        values.push((energy - leak) * 1e15);
    }
    Ok(values)
}

// Largest move of any energy of any run when the length doubles (fJ)
pub fn largest_move(runs: &[(Measures, f64)], lengths: &[f64], length: f64, vdd: f64) -> Result<f64> {
    let mut moved = 0.0f64;
    for (measures, leak) in runs {
        let short = energies_at(measures, lengths, length, vdd, *leak)?;
        let long = energies_at(measures, lengths, 2.0 * length, vdd, *leak)?;
        for (a, b) in short.iter().zip(&long) {
            moved = moved.max((a - b).abs());
        }
    }
    Ok(moved)
}

// The least length whose doubling moves no energy of any run by the tolerance.
pub fn pick_window(runs: &[(Measures, f64)], lengths: &[f64], vdd: f64) -> Result<f64> {
    for k in 1..=WINDOW_CANDIDATES {
        let length = k as f64 * WINDOW_STEP_PS;
        if largest_move(runs, lengths, length, vdd)? < WINDOW_TOLERANCE_FJ {
            return Ok(length);
        }
    }
    bail!("no window up to {} ps settles within {} fJ", WINDOW_CANDIDATES as f64 * WINDOW_STEP_PS, WINDOW_TOLERANCE_FJ)
}

pub fn window_runs(bench: &LedgerBench, runner: &Runner, leakage: &(dyn Fn(&crate::states::State) -> Result<f64> + Sync)) -> Result<Vec<(Measures, f64)>> {
    let lengths = window_lengths();
    let window = Window { start_ps: EVENT_PS - WINDOW_LEAD_PS, lengths_ps: lengths };
    transitions(bench.spec.kind)
        .par_iter()
        .map(|transition| {
            let deck = bench.deck(transition, &window)?;
            let name = format!("window_{}_{}", bench.spec.name, transition.to_string().replace('>', "_"));
            let measures = runner.run(&name, &deck)?;
            let leak = leakage(&transition.to)?;
            Ok((measures, leak))
        })
        .collect()
}

// Separate run at the chosen length and its double, so the proof does not
// lean on the sweep that picked the length. Returns the largest move (fJ).
pub fn repeat_window_proof(bench: &LedgerBench, runner: &Runner, transition: &crate::states::Transition, window_ps: f64, leak_watt: f64) -> Result<f64> {
    let lengths = vec![window_ps, 2.0 * window_ps];
    let window = Window { start_ps: EVENT_PS - WINDOW_LEAD_PS, lengths_ps: lengths.clone() };
    let deck = bench.deck(transition, &window)?;
    let name = format!("window_proof_{}_{}", bench.spec.name, transition.to_string().replace('>', "_"));
    let measures = runner.run(&name, &deck)?;
    let vdd = bench.context.corner.vdd;
    let short = energies_at(&measures, &lengths, window_ps, vdd, leak_watt)?;
    let long = energies_at(&measures, &lengths, 2.0 * window_ps, vdd, leak_watt)?;
    doubling_moves(&short, &long).with_context(|| format!("{} {transition}: doubling the {window_ps} ps window", bench.spec.name))
}

// Largest move of an energy when the window doubles, below WINDOW_TOLERANCE_FJ
pub fn doubling_moves(short: &[f64], long: &[f64]) -> Result<f64> {
    if short.len() != long.len() || short.is_empty() {
        bail!("{} energies against {}", short.len(), long.len());
    }
    let mut moved = 0.0f64;
    for (a, b) in short.iter().zip(long) {
        let change = (a - b).abs();
        if !change.is_finite() {
            bail!("an energy is not finite");
        }
        moved = moved.max(change);
    }
    if moved >= WINDOW_TOLERANCE_FJ {
        bail!("an energy moves by {moved:.4} fJ");
    }
    Ok(moved)
}

// ----------------------------------------------------------------------------
// The solver's set-up against ngspice's
// ----------------------------------------------------------------------------

// Solver's set-up against ngspice's
pub const SETUP_CAP: (f64, f64) = (0.02, 0.01);
pub const SETUP_SLEW: (f64, f64) = (0.02, 1.0);

#[derive(Clone, Debug, PartialEq)]
pub struct SetupCheck {
    pub cell: String,
    pub committed: Setup,
    pub solver: Setup,
    // largest error as a fraction of its limit
    pub worst: f64,
}

pub fn check_setup(committed: &Setup, solver: &Setup) -> Result<SetupCheck> {
    let cell = &committed.cell;
    let fraction = |a: f64, b: f64, (relative, absolute): (f64, f64)| (a - b).abs() / (relative * a.abs()).max(absolute);
    let figures = [
        ("INVx1 input capacitance", fraction(committed.invx1_input_cap_ff, solver.invx1_input_cap_ff, SETUP_CAP)),
        ("clock rise slew", fraction(committed.clock_slew_rise_ps, solver.clock_slew_rise_ps, SETUP_SLEW)),
        ("clock fall slew", fraction(committed.clock_slew_fall_ps, solver.clock_slew_fall_ps, SETUP_SLEW)),
    ];
    let mut worst = 0.0f64;
    for (figure, found) in figures {
        if !(found <= 1.0) {
            bail!("{cell}: the solver's {figure} misses the committed set-up at {found:.2} of its limit");
        }
        worst = worst.max(found);
    }
    if (committed.clock_nfin, committed.clock_pfin) != (solver.clock_nfin, solver.clock_pfin) {
        bail!("{cell}: the solver sizes the clock buffer n{} p{} against the committed n{} p{}", solver.clock_nfin, solver.clock_pfin, committed.clock_nfin, committed.clock_pfin);
    }
    if committed.window_ps != solver.window_ps {
        bail!("{cell}: the solver's window is {} ps against the committed {} ps", solver.window_ps, committed.window_ps);
    }
    Ok(SetupCheck { cell: cell.clone(), committed: committed.clone(), solver: solver.clone(), worst })
}

// ----------------------------------------------------------------------------
// Setup file
// ----------------------------------------------------------------------------

pub fn setup_path(build: &Path, corner: &str, flavour: &str, cell: &str) -> PathBuf {
    build.join("setup").join(corner).join(flavour).join(format!("{cell}.toml"))
}

const KEYS: [&str; 10] = [
    "corner",
    "flavour",
    "cell",
    "invx1_input_cap_ff",
    "load_ff",
    "clock_nfin",
    "clock_pfin",
    "clock_slew_rise_ps",
    "clock_slew_fall_ps",
    "window_ps",
];

impl Setup {
    pub fn write(&self, path: &Path) -> Result<()> {
        let mut text = String::new();
        text.push_str("# Written by charge-ledger setup; do not edit.\n");
        text.push_str(&format!("corner             = \"{}\"\n", self.corner));
        text.push_str(&format!("flavour            = \"{}\"\n", self.flavour));
        text.push_str(&format!("cell               = \"{}\"\n", self.cell));
        text.push_str(&format!("invx1_input_cap_ff = {:.6}\n", self.invx1_input_cap_ff));
        text.push_str(&format!("load_ff            = {:.6}\n", self.load_ff));
        text.push_str(&format!("clock_nfin         = {}\n", self.clock_nfin));
        text.push_str(&format!("clock_pfin         = {}\n", self.clock_pfin));
        text.push_str(&format!("clock_slew_rise_ps = {:.3}\n", self.clock_slew_rise_ps));
        text.push_str(&format!("clock_slew_fall_ps = {:.3}\n", self.clock_slew_fall_ps));
        text.push_str(&format!("window_ps          = {:.0}\n", self.window_ps));
        write_text(path, &text)
    }

    // The set-up of one cell at one corner and flavour under `build`
    pub fn load(build: &Path, corner: &str, flavour: &str, cell: &str) -> Result<Setup> {
        let path = setup_path(build, corner, flavour, cell);
        let text = match fs::read_to_string(&path) {
            Ok(text) => text,
            Err(error) if error.kind() == ErrorKind::NotFound => {
                bail!("setup file {} missing; run `charge-ledger setup --cell {cell} --corner {corner} --flavour {flavour}`", path.display())
            }
            Err(error) => bail!("cannot read setup file {}: {error}", path.display()),
        };
        let setup = Setup::parse(&text).with_context(|| format!("setup file {} cannot be read", path.display()))?;
        if setup.corner != corner || setup.flavour != flavour || setup.cell != cell {
            bail!("setup file {} holds {} at {} {}, not {cell} at {corner} {flavour}", path.display(), setup.cell, setup.corner, setup.flavour);
        }
        Ok(setup)
    }

    pub fn parse(text: &str) -> Result<Setup> {
        let mut setup = Setup::default();
        let mut seen: Vec<&str> = Vec::new();
        for (number, line) in text.lines().enumerate() {
            let line = line.trim();
            if line.is_empty() || line.starts_with('#') {
                continue;
            }
            let (_, (key, value)) = key_line(line).map_err(|_| anyhow::anyhow!("line {}: cannot read `{line}`", number + 1))?;
            let value = value.trim();
            let number_value = || -> Result<f64> {
                value.parse::<f64>().with_context(|| format!("line {}: {key} is not a number", number + 1))
            };
            let fins = || -> Result<u32> {
                value.parse::<u32>().with_context(|| format!("line {}: {key} is not a fin count", number + 1))
            };
            match key {
                "corner" => setup.corner = value.trim_matches('"').to_string(),
                "flavour" => setup.flavour = value.trim_matches('"').to_string(),
                "cell" => setup.cell = value.trim_matches('"').to_string(),
                "invx1_input_cap_ff" => setup.invx1_input_cap_ff = number_value()?,
                "load_ff" => setup.load_ff = number_value()?,
                "clock_nfin" => setup.clock_nfin = fins()?,
                "clock_pfin" => setup.clock_pfin = fins()?,
                "clock_slew_rise_ps" => setup.clock_slew_rise_ps = number_value()?,
                "clock_slew_fall_ps" => setup.clock_slew_fall_ps = number_value()?,
                "window_ps" => setup.window_ps = number_value()?,
                _ => bail!("line {}: unknown key {key}", number + 1),
            }
            if seen.contains(&key) {
                bail!("line {}: {key} given twice", number + 1);
            }
            seen.push(key);
        }
        if let Some(key) = KEYS.iter().find(|key| !seen.contains(key)) {
            bail!("{key} missing");
        }
        if setup.corner.is_empty() || setup.flavour.is_empty() || setup.cell.is_empty() {
            bail!("corner, flavour or cell left empty");
        }
        if !(setup.invx1_input_cap_ff > 0.0 && setup.load_ff > 0.0 && setup.window_ps > 0.0) || setup.clock_nfin == 0 || setup.clock_pfin == 0 {
            bail!("capacitance, load, fins and window must be positive");
        }
        Ok(setup)
    }
}

fn key_line(input: &str) -> IResult<&str, (&str, &str)> {
    separated_pair(
        take_while1(|c: char| c.is_ascii_alphanumeric() || c == '_'),
        delimited(space0, tag("="), space0),
        not_line_ending,
    )(input)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn clock_pick_takes_fewest_fins_within_the_match_in_either_order() {
        // DHLx1 on ngspice: n3 p4 at 2.9%, n4 p5 at 4.7%
        let small = ((3, 4), 4.314, 4.442);
        let large = ((4, 5), 4.176, 3.979);
        assert_eq!(pick_clock_fins(&[small, large]).unwrap().0, (3, 4));
        assert_eq!(pick_clock_fins(&[large, small]).unwrap().0, (3, 4));
        // fewer fins win over a smaller mismatch, and a miss of 5% is no pick
        let close = ((4, 5), 20.0, 20.1);
        let fewer = ((3, 4), 20.0, 20.9);
        let cheap = ((1, 1), 20.0, 21.1);
        assert_eq!(pick_clock_fins(&[close, fewer, cheap]).unwrap().0, (3, 4));
        assert_eq!(pick_clock_fins(&[cheap, fewer, close]).unwrap().0, (3, 4));
    }

    #[test]
    fn clock_pick_of_equal_fins_takes_least_mismatch_then_fewer_n_fins() {
        let a = ((3, 4), 20.0, 20.9);
        let b = ((2, 5), 20.0, 20.4);
        assert_eq!(pick_clock_fins(&[a, b]).unwrap().0, (2, 5));
        assert_eq!(pick_clock_fins(&[b, a]).unwrap().0, (2, 5));
        let c = ((4, 3), 40.0, 40.8);
        let d = ((3, 4), 20.0, 20.4);
        assert_eq!(pick_clock_fins(&[c, d]).unwrap().0, (3, 4));
        assert_eq!(pick_clock_fins(&[d, c]).unwrap().0, (3, 4));
    }

    #[test]
    fn window_doubling_just_inside_and_past_the_tolerance() {
        let inside = WINDOW_TOLERANCE_FJ * 0.99;
        let past = WINDOW_TOLERANCE_FJ * 1.01;
        assert!((doubling_moves(&[1.0, 2.0], &[1.0 + inside, 2.0]).unwrap() - inside).abs() < 1e-12);
        assert!(doubling_moves(&[1.0, 2.0], &[1.0, 2.0 - past]).is_err());
        assert!(doubling_moves(&[1.0, 2.0 - past], &[1.0, 2.0]).is_err());
        assert!(doubling_moves(&[1.0], &[1.0, 2.0]).is_err());
        assert!(doubling_moves(&[f64::NAN], &[1.0]).is_err());
    }

    #[test]
    fn clock_pick_fails_just_past_five_percent() {
        assert!(pick_clock_fins(&[((1, 1), 20.0, 21.0)]).is_ok());
        let error = pick_clock_fins(&[((1, 1), 20.0, 21.06), ((2, 2), 20.0, 22.0)]).unwrap_err().to_string();
        assert!(error.contains("no clock buffer meets the slew match: best (1, 1) at 5.0%"), "{error}");
        let error = pick_clock_fins(&[((2, 2), 20.0, 22.0), ((1, 1), 21.06, 20.0)]).unwrap_err().to_string();
        assert!(error.contains("best (1, 1)"), "{error}");
        assert!(pick_clock_fins(&[]).unwrap_err().to_string().contains("no clock buffer candidate"));
    }

    fn run_with(values: &[(f64, f64)]) -> Measures {
        let lengths = window_lengths();
        let mut measures = Measures::new();
        for (index, length) in lengths.iter().enumerate() {
            let tag = if index == 0 { String::new() } else { format!("_w{index}") };
            let energy = values.iter().find(|(l, _)| *l >= *length).map(|v| v.1).unwrap_or(values.last().unwrap().1);
            for figure in WINDOW_FIGURES {
                let raw = if figure == "e_deck" { energy * 1e-15 } else { -energy * 1e-15 / 0.7 };
                measures.insert(format!("{figure}{tag}"), raw);
            }
        }
        measures
    }

    #[test]
    fn window_is_least_settled_length() {
        let lengths = window_lengths();
        let settling = run_with(&[(100.0, 1.0), (200.0, 1.5), (300.0, 1.52), (4000.0, 1.52)]);
        assert_eq!(pick_window(&[(settling, 0.0)], &lengths, 0.7).unwrap(), 300.0);
        let inside = run_with(&[(100.0, 1.0), (200.0, 1.0099), (4000.0, 1.0099)]);
        assert_eq!(pick_window(&[(inside, 0.0)], &lengths, 0.7).unwrap(), 100.0);
        let past = run_with(&[(100.0, 1.0), (200.0, 1.0101), (4000.0, 1.0101)]);
        assert_eq!(pick_window(&[(past, 0.0)], &lengths, 0.7).unwrap(), 200.0);
    }

    #[test]
    fn largest_move_in_both_orders() {
        let lengths = window_lengths();
        let small = run_with(&[(100.0, 1.0), (200.0, 1.004), (4000.0, 1.004)]);
        let large = run_with(&[(100.0, 1.0), (200.0, 1.03), (4000.0, 1.03)]);
        let ab = largest_move(&[(small.clone(), 0.0), (large.clone(), 0.0)], &lengths, 100.0, 0.7).unwrap();
        let ba = largest_move(&[(large, 0.0), (small, 0.0)], &lengths, 100.0, 0.7).unwrap();
        assert!((ab - 0.03).abs() < 1e-9 && (ba - 0.03).abs() < 1e-9, "{ab} {ba}");
    }

    #[test]
    fn leakage_slope_does_not_hold_the_window_open() {
        // 0.13 fJ per ns of leakage on every figure
        let lengths = window_lengths();
        let mut measures = Measures::new();
        let leak = 0.13e-15 / 1e-9;
        for (index, length) in lengths.iter().enumerate() {
            let tag = if index == 0 { String::new() } else { format!("_w{index}") };
            let energy = 1.0e-15 + leak * length * 1e-12;
            measures.insert(format!("e_deck{tag}"), energy);
            measures.insert(format!("q_cell{tag}"), -energy / 0.7);
            for figure in ["q_data", "q_data0", "q_clock", "q_clock0"] {
                measures.insert(format!("{figure}{tag}"), -1e-15);
            }
        }
        assert!(pick_window(&[(measures.clone(), 0.0)], &lengths, 0.7).is_err());
        assert_eq!(pick_window(&[(measures, leak)], &lengths, 0.7).unwrap(), 100.0);
    }

    fn sample(cell: &str, window_ps: f64) -> Setup {
        Setup {
            corner: "tt".into(),
            flavour: "R".into(),
            cell: cell.into(),
            invx1_input_cap_ff: 0.6147,
            load_ff: 2.4588,
            clock_nfin: 3,
            clock_pfin: 4,
            clock_slew_rise_ps: 4.33,
            clock_slew_fall_ps: 4.46,
            window_ps,
        }
    }

    fn fresh_build(name: &str) -> PathBuf {
        let build = std::env::temp_dir().join(format!("charge-ledger-{name}-{}", std::process::id()));
        let _ = fs::remove_dir_all(&build);
        build
    }

    #[test]
    fn setup_file_round_trip_and_garble() {
        let build = fresh_build("setup-round-trip");
        let setup = sample("DFFHQNx1_ASAP7_75t_R", 300.0);
        setup.write(&setup_path(&build, "tt", "R", &setup.cell)).unwrap();
        assert_eq!(Setup::load(&build, "tt", "R", &setup.cell).unwrap(), setup);

        let text = fs::read_to_string(setup_path(&build, "tt", "R", &setup.cell)).unwrap();
        assert!(Setup::parse(&text.replace("window_ps          = 300", "window_ps = long")).is_err());
        assert!(Setup::parse(&text.replace("clock_pfin         = 4\n", "")).unwrap_err().to_string().contains("clock_pfin missing"));
        assert!(Setup::parse(&format!("{text}load_ff = 3\n")).unwrap_err().to_string().contains("twice"));
        assert!(Setup::parse(&format!("{text}[DHLx1_ASAP7_75t_R]\n")).is_err());
    }

    #[test]
    fn each_cell_keeps_its_own_file() {
        let build = fresh_build("setup-cells");
        let flop = sample("DFFHQNx1_ASAP7_75t_R", 200.0);
        let latch = sample("DHLx1_ASAP7_75t_R", 300.0);
        flop.write(&setup_path(&build, "tt", "R", &flop.cell)).unwrap();
        latch.write(&setup_path(&build, "tt", "R", &latch.cell)).unwrap();
        assert_eq!(setup_path(&build, "tt", "R", &flop.cell), build.join("setup/tt/R/DFFHQNx1_ASAP7_75t_R.toml"));
        assert_eq!(Setup::load(&build, "tt", "R", &flop.cell).unwrap(), flop);
        assert_eq!(Setup::load(&build, "tt", "R", &latch.cell).unwrap(), latch);

        // a file under another cell's name
        fs::copy(setup_path(&build, "tt", "R", &flop.cell), setup_path(&build, "tt", "R", "DFFHQNx2_ASAP7_75t_R")).unwrap();
        let error = format!("{:#}", Setup::load(&build, "tt", "R", "DFFHQNx2_ASAP7_75t_R").unwrap_err());
        assert!(error.contains("holds DFFHQNx1_ASAP7_75t_R at tt R"), "{error}");

        // a file of the R flavour under the L flavour's folder
        let path = setup_path(&build, "tt", "L", &flop.cell);
        fs::create_dir_all(path.parent().unwrap()).unwrap();
        fs::copy(setup_path(&build, "tt", "R", &flop.cell), &path).unwrap();
        let error = format!("{:#}", Setup::load(&build, "tt", "L", &flop.cell).unwrap_err());
        assert!(error.contains("not DFFHQNx1_ASAP7_75t_R at tt L"), "{error}");
    }

    #[test]
    fn missing_or_unreadable_setup_is_named() {
        let build = fresh_build("setup-errors");
        let cell = "DHLx1_ASAP7_75t_R";
        let path = setup_path(&build, "tt", "R", cell);
        let error = format!("{:#}", Setup::load(&build, "tt", "R", cell).unwrap_err());
        assert!(error.contains(&format!("{} missing; run `charge-ledger setup --cell {cell} --corner tt --flavour R`", path.display())), "{error}");

        // garbled file, then a folder in its place
        write_text(&path, "corner = \"tt\"\n[DHLx1_ASAP7_75t_R]\nclock_nfin = 2\n").unwrap();
        let error = format!("{:#}", Setup::load(&build, "tt", "R", cell).unwrap_err());
        assert!(error.contains(&path.display().to_string()) && !error.contains("missing"), "{error}");
        fs::remove_file(&path).unwrap();
        fs::create_dir_all(&path).unwrap();
        let error = format!("{:#}", Setup::load(&build, "tt", "R", cell).unwrap_err());
        assert!(error.contains(&path.display().to_string()) && !error.contains("missing"), "{error}");
    }

    #[test]
    fn solver_setup_just_inside_and_past_its_limits() {
        let committed = Setup { invx1_input_cap_ff: 0.6145, clock_slew_rise_ps: 20.0, clock_slew_fall_ps: 60.0, ..sample("DFFHQNx1_ASAP7_75t_R", 400.0) };
        let moved = |f: &dyn Fn(&mut Setup)| {
            let mut solver = committed.clone();
            f(&mut solver);
            check_setup(&committed, &solver)
        };
        // 2% of 0.6145 fF is 0.01229 fF, above the 0.01 fF floor
        assert!(moved(&|s| s.invx1_input_cap_ff = 0.6145 + 0.01228).is_ok());
        assert!(moved(&|s| s.invx1_input_cap_ff = 0.6145 - 0.01230).unwrap_err().to_string().contains("INVx1 input capacitance"));
        // 1 ps floor on the 20 ps rise, 2% (1.2 ps) on the 60 ps fall
        assert!(moved(&|s| s.clock_slew_rise_ps = 20.99).is_ok());
        assert!(moved(&|s| s.clock_slew_rise_ps = 18.99).unwrap_err().to_string().contains("rise slew"));
        assert!(moved(&|s| s.clock_slew_fall_ps = 61.19).is_ok());
        assert!(moved(&|s| s.clock_slew_fall_ps = 61.21).unwrap_err().to_string().contains("fall slew"));
        assert!(moved(&|s| s.clock_pfin += 1).unwrap_err().to_string().contains("sizes the clock buffer"));
        assert!(moved(&|s| s.window_ps = 500.0).unwrap_err().to_string().contains("window"));
        let worst = moved(&|s| { s.clock_slew_rise_ps = 20.5; s.clock_slew_fall_ps = 60.3 }).unwrap().worst;
        assert!((worst - 0.5).abs() < 1e-9, "{worst}");
        let worst = moved(&|s| { s.clock_slew_rise_ps = 20.25; s.clock_slew_fall_ps = 60.6 }).unwrap().worst;
        assert!((worst - 0.5).abs() < 1e-9, "{worst}");
    }
}