// ============================================================================
// power.rs : Liberty internal and hidden power from ramp benches
// ============================================================================

use crate::bench::{pwl_slews, toggle_pin, CellSpec, Context, Edges, SideDrive, LEDGER_SLEW_PS};
use crate::engine::Runner;
use crate::states::{transitions, Kind, State, Toggle, Transition};
use crate::kitpower::{kit_point, kit_power, median, rail_split, Edge, PowerEntry, Summary, FLOOR_FJ};
use crate::liberty::parse::Group;
use crate::timing::{charge_measures, check_window, ramp_deck, read_charges, CellTiming, Charges, Hidden, PW_PS_IN_FJ, WINDOW_OPEN_PS};
use anyhow::{bail, Context as _, Result};
use rayon::prelude::*;

// First event of a hidden-power walk, after the state-writing edges
pub const WALK_START_PS: f64 = 1000.0;

// ----------------------------------------------------------------------------
// Hidden transitions
// ----------------------------------------------------------------------------

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Step {
    pub transition: Transition,
}

// Transitions that toggle `pin` and leave the output pin where it is
pub fn hidden_targets(kind: Kind, pin: Toggle) -> Vec<Transition> {
    transitions(kind).into_iter().filter(|t| t.toggle == pin && !t.output_changes(kind)).collect()
}

// Liberty condition of a hidden transition: every other input pin and the
// output, at the levels before the edge
pub fn hidden_when(spec: &CellSpec, transition: &Transition) -> String {
    let level = |name: &str, high: bool| if high { name.to_string() } else { format!("!{name}") };
    let state = transition.from;
    let mut terms = Vec::new();
    for toggle in spec.kind.toggles() {
        if toggle != transition.toggle {
            terms.push(level(toggle_pin(toggle, spec), state.level(toggle)));
        }
    }
    terms.push(level(spec.output, spec.kind.output(state)));
    terms.join(" & ")
}

// ----------------------------------------------------------------------------
// Hidden-power runs
// ----------------------------------------------------------------------------

// Each hidden transition runs on a bench of its own, its from-state written
// by the set-up edges as in the ledger. Stack nodes that float while the
// latch is opaque keep whatever charge the edges before left on them, and a
// chain of hidden steps in one bench read ICGx1's ENA fall under
// CLK & !SE & GCLK at 0.352 fJ against 0.385 fJ from a written state.
pub fn target_bench(target: Transition) -> (State, Vec<Step>) {
    (target.from, vec![Step { transition: target }])
}

// Event times of a walk: each step leaves one cell window and 20 ps after its
// ramp ends before the next ramp starts. The last time is the end of the walk.
pub fn walk_times(steps: &[Step], pin: Toggle, slew_ps: f64, cell_window_ps: f64) -> Vec<f64> {
    let full = |step: &Step| if step.transition.toggle == pin { slew_ps / 0.8 } else { LEDGER_SLEW_PS / 0.8 };
    let mut times = vec![WALK_START_PS + full(&steps[0]) / 2.0];
    for (index, step) in steps.iter().enumerate() {
        let next = steps.get(index + 1).map_or(0.0, |next| full(next) / 2.0);
        times.push(times[index] + full(step) / 2.0 + cell_window_ps + 2.0 * WINDOW_OPEN_PS + next);
    }
    times
}

struct HiddenRun {
    slew_index: usize,
    found: Vec<(Transition, f64, f64, f64)>,
}

fn hidden_run(
    context: &Context,
    runner: &Runner,
    spec: &CellSpec,
    ports: &[String],
    pin: Toggle,
    target: Transition,
    slew_ps: f64,
    load_ff: f64,
    cell_window_ps: f64,
    slew_index: usize,
) -> Result<HiddenRun> {
    let vdd = context.corner.vdd;
    let (start, steps) = target_bench(target);
    let times = walk_times(&steps, pin, slew_ps, cell_window_ps);
    // edges of the clock, the data pin and each side pin, with their slews
    let setup = Edges::setup(spec.kind, start);
    let with_slew = |edges: &[(f64, bool)]| -> Vec<(f64, bool, f64)> { edges.iter().map(|&(t, l)| (t, l, LEDGER_SLEW_PS)).collect() };
    let mut pins: Vec<Vec<(f64, bool, f64)>> = vec![with_slew(&setup.clock), with_slew(&setup.data)];
    pins.extend(setup.side.iter().map(|side| with_slew(side)));
    let mut measures = Vec::new();
    let mut windows = Vec::new();
    for (index, step) in steps.iter().enumerate() {
        let t = &step.transition;
        let slew = if t.toggle == pin { slew_ps } else { LEDGER_SLEW_PS };
        let column = match t.toggle {
            Toggle::Clock => 0,
            Toggle::Data => 1,
            Toggle::Side(side) => 2 + side as usize,
        };
        pins[column].push((times[index], t.to.level(t.toggle), slew));
        let next_slew = match steps.get(index + 1) {
            Some(next) if next.transition.toggle == pin => slew_ps,
            Some(_) => LEDGER_SLEW_PS,
            None => 0.0,
        };
        let start_ps = times[index] - slew / 0.8 / 2.0 - WINDOW_OPEN_PS;
        let end_ps = times[index + 1] - next_slew / 0.8 / 2.0 - WINDOW_OPEN_PS;
        check_window(&format!("{} {t}", spec.name), times[index] + slew / 0.8 / 2.0, None, end_ps, cell_window_ps)?;
        let tag = format!("s{index}");
        measures.push(charge_measures(&tag, start_ps, end_ps));
        measures.push(format!(".meas tran v_start_{tag} find v(out) at={start_ps:.4}p"));
        measures.push(format!(".meas tran v_end_{tag} find v(out) at={end_ps:.4}p"));
        windows.push((index, *t, end_ps - start_ps));
    }
    let stop = times[steps.len()] + 2.0;
    let title = format!("{} hidden power {:?} slew {slew_ps}", spec.name, pin);
    let max_step = (slew_ps / 40.0).clamp(1.0, 4.0);
    let sides: Vec<SideDrive> = pins[2..].iter().map(|edges| SideDrive::Ideal(pwl_slews(edges, vdd))).collect();
    let deck = ramp_deck(context, spec, ports, &title, &pwl_slews(&pins[0], vdd), &pwl_slews(&pins[1], vdd), &sides, load_ff, stop, max_step, &measures.join("\n"))?;
    let pin_name = toggle_pin(pin, spec);
    let measured = runner.run(&format!("hidden_{}_{pin_name}_{}_{slew_index}", spec.name, target.to_string().replace('>', "_")), &deck)?;

    let mut found = Vec::new();
    for (index, transition, window) in windows {
        let tag = format!("s{index}");
        let held = spec.kind.output(transition.from);
        for point in ["v_start", "v_end"] {
            let level = measured[&format!("{point}_{tag}")];
            if (level > vdd / 2.0) != held || (level - if held { vdd } else { 0.0 }).abs() > 0.1 * vdd {
                bail!("{} {transition} at slew {slew_ps} ps: {} reads {level:.3} V at {point}, not the held level", spec.name, spec.output);
            }
        }
        let (q_vdd, q_vss) = read_charges(&measured, &tag)?;
        found.push((transition, q_vdd, q_vss, window));
    }
    Ok(HiddenRun { slew_index, found })
}

pub fn run_hidden(
    context: &Context,
    runner: &Runner,
    spec: &CellSpec,
    ports: &[String],
    slews: &[f64],
    load_ff: f64,
    cell_window_ps: f64,
    leakage: &(dyn Fn(&State) -> Result<f64> + Sync),
) -> Result<Vec<Hidden>> {
    let mut hidden = Vec::new();
    for pin in spec.kind.toggles() {
        let targets = hidden_targets(spec.kind, pin);
        let jobs: Vec<(Transition, usize)> = targets.iter().flat_map(|&t| (0..slews.len()).map(move |index| (t, index))).collect();
        let runs: Vec<HiddenRun> = jobs
            .into_par_iter()
            .map(|(target, index)| hidden_run(context, runner, spec, ports, pin, target, slews[index], load_ff, cell_window_ps, index))
            .collect::<Result<Vec<_>>>()?;
        let pin_name = toggle_pin(pin, spec);
        for target in targets {
            let mut charges = Charges::empty(leakage(&target.to)? * 1e12);
            for index in 0..slews.len() {
                let &(_, q_vdd, q_vss, window) = runs
                    .iter()
                    .filter(|r| r.slew_index == index)
                    .flat_map(|r| r.found.iter())
                    .find(|(t, ..)| *t == target)
                    .with_context(|| format!("{} {target} not measured at slew {}", spec.name, slews[index]))?;
                charges.q_vdd.push(q_vdd);
                charges.q_vss.push(q_vss);
                charges.window.push(window);
            }
            let rising = target.to.level(pin);
            hidden.push(Hidden { pin: pin_name.to_string(), when: hidden_when(spec, &target), rising, charges });
        }
    }
    Ok(hidden)
}

// ----------------------------------------------------------------------------
// Entries for the comparison with the kit
// ----------------------------------------------------------------------------

// How an entry books a power event: as the kit does, half of V times each
// rail's charge over both rails, less leakage times window and C V^2 / 2 of
// the load (rails_fj); or as the written groups do, V times the VDD pin's
// charge, less leakage times window and C V^2 where the cell charges the
// load (liberty_fj)
#[derive(Clone, Copy, Debug, PartialEq)]
pub enum Booking {
    Rails,
    Written,
}

// Every written power point, booked as asked
pub fn kit_entries(spec: &CellSpec, timing: &CellTiming, vdd: f64, booking: Booking) -> Vec<PowerEntry> {
    let mut entries = Vec::new();
    let columns = timing.loads.len();
    // the clock gate's output arcs are measured enabled by ENA with SE low,
    // and the kit splits them by the enabling condition
    let arc_when = match (spec.kind, spec.side) {
        (Kind::ClockGate, [(test, _)]) => Some(format!("{} & !{test}", spec.data)),
        _ => None,
    };
    for arc in &timing.arcs {
        for (edge, charges) in [(Edge::Rise, &arc.rise_charges), (Edge::Fall, &arc.fall_charges)] {
            for point in 0..charges.len() {
                let load = timing.loads[point % columns];
                entries.push(PowerEntry {
                    pin: spec.output.to_string(),
                    related_pin: Some(arc.related.clone()),
                    when: arc_when.clone(),
                    edge,
                    slew_ps: timing.slews[point / columns],
                    load_ff: Some(load),
                    energy_fj: match (booking, edge) {
                        (Booking::Rails, _) => charges.rails_fj(point, vdd, load),
                        (Booking::Written, Edge::Rise) => charges.liberty_fj(point, vdd, load),
                        (Booking::Written, Edge::Fall) => charges.liberty_fj(point, vdd, 0.0),
                    },
                });
            }
        }
    }
    for hidden in &timing.hidden {
        for point in 0..hidden.charges.len() {
            entries.push(PowerEntry {
                pin: hidden.pin.clone(),
                related_pin: None,
                when: Some(hidden.when.clone()),
                edge: if hidden.rising { Edge::Rise } else { Edge::Fall },
                slew_ps: timing.slews[point],
                load_ff: None,
                energy_fj: match booking {
                    Booking::Rails => hidden.charges.rails_fj(point, vdd, 0.0),
                    Booking::Written => hidden.charges.liberty_fj(point, vdd, 0.0),
                },
            });
        }
    }
    entries
}

// Measured reason for the median against the kit: the rail split at one
// point, the median against the VDD group alone, and the error by slew
pub fn median_reason(lib: &Group, cells: &[(CellSpec, CellTiming)], summary: &Summary, vdd: f64) -> Result<String> {
    let Some((spec, timing)) = cells.first() else {
        bail!("no cell to give a reason from");
    };
    let arc = timing.arcs.first().with_context(|| format!("{}: no arc", spec.name))?;
    let (row, column) = (2.min(timing.slews.len() - 1), 2.min(timing.loads.len() - 1));
    let point = row * timing.loads.len() + column;
    let (slew, load) = (timing.slews[row], timing.loads[column]);
    let charges = &arc.rise_charges;
    let leak = charges.leak_pw * charges.window[point] * PW_PS_IN_FJ;
    let own_vdd = (vdd * charges.q_vdd[point] - leak - load * vdd * vdd) / 2.0;
    let own_vss = (vdd * charges.q_vss[point] - leak) / 2.0;
    let entry = PowerEntry {
        pin: spec.output.to_string(),
        related_pin: Some(arc.related.clone()),
        when: None,
        edge: Edge::Rise,
        slew_ps: slew,
        load_ff: Some(load),
        energy_fj: charges.rails_fj(point, vdd, load),
    };
    let kit = kit_point(&kit_power(lib, spec.name)?, &entry)?;

    // the same figures against the VDD group alone
    let mut vdd_alone = Vec::new();
    for (spec, timing) in cells {
        let entries = kit_entries(spec, timing, vdd, Booking::Rails);
        for split in rail_split(lib, spec.name, &entries)? {
            if split.kit.vdd_fj.abs() >= FLOOR_FJ {
                vdd_alone.push((split.entry.energy_fj - split.kit.vdd_fj).abs() / split.kit.vdd_fj.abs());
            }
        }
    }
    let vdd_median = median(&vdd_alone).context("no output entry to compare with the VDD group")?;

    // signed error of the output groups by input slew
    let mut by_slew = Vec::new();
    for slew in &cells[0].1.slews {
        let errors: Vec<f64> = summary
            .compared
            .iter()
            .filter(|c| c.entry.related_pin.is_some() && c.relative.is_some() && (c.entry.slew_ps - slew).abs() < 1e-9)
            .map(|c| (c.entry.energy_fj - c.kit_fj) / c.kit_fj.abs())
            .collect();
        if let Some(value) = median(&errors) {
            by_slew.push(format!("{:+.1}% at {slew} ps", 100.0 * value));
        }
    }

    // the largest error, split by rail
    let worst = summary.worst.first().context("no entry compared")?;
    let (worst_spec, worst_timing) = cells.iter().find(|(spec, _)| spec.name == worst.cell).context("worst entry of no cell")?;
    let (worst_vdd, worst_vss) = rail_halves(worst_spec, worst_timing, &worst.entry, vdd).context("worst entry has no charges")?;
    let worst_kit = kit_point(&kit_power(lib, worst_spec.name)?, &worst.entry)?;

    Ok(format!(
        "The kit books half of V times each rail's charge in each of its two groups. At {slew} ps and {load} fF on the {} rise of {} from {}, \
         the kit's VDD group holds {:.4} fJ against {:.4} fJ, half of the own VDD energy less the load's C V^2, and its VSS group {:.4} fJ against {:.4} fJ, half of the own VSS energy. \
         Compared with the VDD group alone, the own figures would read {:.0}% off in the median over the output groups, which is why the sum is used. \
         By input slew, the median signed error of the output groups is {}. \
         The largest error, {:.0}% on {}, splits into a VDD group of {:.4} fJ against {:.4} fJ own and a VSS group of {:.4} fJ against {:.4} fJ own. \
         The kit's tables were made with its PreDriver20.5 input waveform and the own benches use a straight ramp; that difference was not simulated.",
        spec.output, spec.name, arc.related, kit.vdd_fj, own_vdd, kit.vss_fj, own_vss, 100.0 * vdd_median, by_slew.join(", "),
        100.0 * worst.relative.unwrap_or(f64::NAN), worst.entry.describe(), worst_kit.vdd_fj, worst_vdd, worst_kit.vss_fj, worst_vss
    ))
}

// Half of V times each rail's charge of an entry, less half the leakage and
// the load's C V^2 on the rail that carries it
pub fn rail_halves(spec: &CellSpec, timing: &CellTiming, entry: &PowerEntry, vdd: f64) -> Option<(f64, f64)> {
    let rising = entry.edge == Edge::Rise;
    let slew = timing.slews.iter().position(|s| (s - entry.slew_ps).abs() < 1e-9)?;
    let (charges, point, load) = match (&entry.related_pin, &entry.when) {
        (Some(related), None) if entry.pin == spec.output => {
            let arc = timing.arcs.iter().find(|a| &a.related == related)?;
            let load = entry.load_ff?;
            let column = timing.loads.iter().position(|l| (l - load).abs() < 1e-9)?;
            (if rising { &arc.rise_charges } else { &arc.fall_charges }, slew * timing.loads.len() + column, load)
        }
        (None, Some(when)) => {
            let hidden = timing.hidden.iter().find(|h| h.pin == entry.pin && &h.when == when && h.rising == rising)?;
            (&hidden.charges, slew, 0.0)
        }
        _ => return None,
    };
    let leak = charges.leakage_fj(point);
    let load_energy = load * vdd * vdd;
    let vdd_half = (vdd * charges.q_vdd[point] - leak - if rising { load_energy } else { 0.0 }) / 2.0;
    let vss_half = (vdd * charges.q_vss[point] - leak - if rising { 0.0 } else { load_energy }) / 2.0;
    Some((vdd_half, vss_half))
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::bench::cell;

    fn charges() -> Charges {
        Charges { q_vdd: vec![3.0, 40.0], q_vss: vec![1.0, 2.0], window: vec![500.0, 600.0], leak_pw: 200.0 }
    }

    #[test]
    fn liberty_energy_by_hand() {
        // 0.7 V x 40 fC = 28 fJ, less 200 pW x 600 ps = 1.2e-4 fJ, less 46 fF x 0.49 V^2 = 22.54 fJ
        let energy = charges().liberty_fj(1, 0.7, 46.0);
        assert!((energy - (28.0 - 1.2e-4 - 22.54)).abs() < 1e-9, "{energy}");
        assert!((charges().liberty_fj(0, 0.7, 0.0) - (2.1 - 1e-4)).abs() < 1e-9);
    }

    #[test]
    fn rails_energy_takes_half_of_each_rail_and_half_the_load() {
        // 0.7 x (40 + 2) / 2 = 14.7 fJ, less 46 fF x 0.49 / 2 = 11.27 fJ
        let energy = charges().rails_fj(1, 0.7, 46.0);
        assert!((energy - (14.7 - 1.2e-4 - 11.27)).abs() < 1e-9, "{energy}");
    }

    #[test]
    fn charges_check_rejects_short_garbled_or_empty() {
        assert!(charges().check(2, "t").is_ok());
        assert!(charges().check(3, "t").is_err());
        let mut bad = charges();
        bad.q_vss[1] = f64::NAN;
        assert!(bad.check(2, "t").is_err());
        let mut bad = charges();
        bad.window[0] = 0.0;
        assert!(bad.check(2, "t").is_err());
        let mut bad = charges();
        bad.leak_pw = 0.0;
        assert!(bad.check(2, "t").is_err());
    }

    #[test]
    fn window_must_outlast_the_later_of_ramp_and_output() {
        assert!(check_window("t", 100.0, Some(150.0), 350.0, 200.0).is_ok());
        assert!(check_window("t", 100.0, Some(150.0), 349.9, 200.0).is_err());
        assert!(check_window("t", 150.0, Some(100.0), 349.9, 200.0).is_err());
        assert!(check_window("t", 150.0, None, 350.0, 200.0).is_ok());
    }

    #[test]
    fn every_hidden_transition_has_its_own_bench() {
        for kind in [Kind::FlipFlopRising, Kind::LatchHigh, Kind::LatchLow, Kind::ClockGate] {
            for pin in kind.toggles() {
                for target in hidden_targets(kind, pin) {
                    assert!(!target.output_changes(kind), "{kind:?} {target}");
                    let (start, steps) = target_bench(target);
                    assert_eq!(start, target.from);
                    assert_eq!(steps, vec![Step { transition: target }]);
                }
            }
        }
    }

    #[test]
    fn flip_flop_hidden_counts() {
        assert_eq!(hidden_targets(Kind::FlipFlopRising, Toggle::Clock).len(), 6);
        assert_eq!(hidden_targets(Kind::FlipFlopRising, Toggle::Data).len(), 8);
        assert_eq!(hidden_targets(Kind::LatchHigh, Toggle::Clock).len(), 4);
        assert_eq!(hidden_targets(Kind::LatchHigh, Toggle::Data).len(), 4);
    }

    #[test]
    fn when_names_the_other_pins_and_the_output() {
        let spec = cell(crate::corners::Flavour::R, "DFFHQNx1_ASAP7_75t_R").unwrap();
        let rise = Transition::parse("011>111", Kind::FlipFlopRising).unwrap();
        assert_eq!(hidden_when(&spec, &rise), "D & !QN");
        let data = Transition::parse("101>111", Kind::FlipFlopRising).unwrap();
        assert_eq!(hidden_when(&spec, &data), "CLK & !QN");
    }

    #[test]
    fn entries_are_booked_rail_averaged_or_as_written() {
        use crate::timing::Arc;
        let spec = cell(crate::corners::Flavour::R, "DFFHQNx1_ASAP7_75t_R").unwrap();
        let arc = Arc {
            related: "CLK".into(), timing_type: "rising_edge".into(), timing_sense: "non_unate".into(),
            cell_rise: vec![], rise_transition: vec![], cell_fall: vec![], fall_transition: vec![],
            rise_charges: Charges { q_vdd: vec![3.0], q_vss: vec![1.5], window: vec![500.0], leak_pw: 0.0 },
            fall_charges: Charges { q_vdd: vec![1.4], q_vss: vec![2.9], window: vec![500.0], leak_pw: 0.0 },
        };
        let timing = CellTiming { cell: spec.name.into(), slews: vec![20.0], loads: vec![2.0], arcs: vec![arc], caps: vec![], leakage: vec![], hidden: vec![] };
        let energies = |booking| kit_entries(&spec, &timing, 0.7, booking).iter().map(|e| (e.edge, e.energy_fj)).collect::<Vec<_>>();
        let near = |a: f64, b: f64| (a - b).abs() < 1e-12;
        // rail-averaged: rise 0.7 x (3.0 + 1.5) / 2 - 2 x 0.49 / 2 = 1.085, fall 0.7 x (1.4 + 2.9) / 2 - 0.49 = 1.015
        let rails = energies(Booking::Rails);
        assert!(rails[0].0 == Edge::Rise && near(rails[0].1, 1.085) && rails[1].0 == Edge::Fall && near(rails[1].1, 1.015), "{rails:?}");
        // as written: rise 0.7 x 3.0 - 2 x 0.49 = 1.12, fall 0.7 x 1.4 = 0.98, the load off the rise only
        let written = energies(Booking::Written);
        assert!(near(written[0].1, 1.12) && near(written[1].1, 0.98), "{written:?}");
    }

    #[test]
    fn rail_halves_take_the_load_off_the_charging_rail() {
        use crate::timing::Arc;
        let spec = cell(crate::corners::Flavour::R, "DFFHQNx1_ASAP7_75t_R").unwrap();
        let arc = Arc {
            related: "CLK".into(), timing_type: "rising_edge".into(), timing_sense: "non_unate".into(),
            cell_rise: vec![], rise_transition: vec![], cell_fall: vec![], fall_transition: vec![],
            rise_charges: Charges { q_vdd: vec![3.0, 4.0], q_vss: vec![1.5, 1.6], window: vec![500.0; 2], leak_pw: 0.0 },
            fall_charges: Charges { q_vdd: vec![1.4, 1.5], q_vss: vec![3.1, 4.2], window: vec![500.0; 2], leak_pw: 0.0 },
        };
        let timing = CellTiming {
            cell: spec.name.into(), slews: vec![20.0], loads: vec![1.0, 2.0], arcs: vec![arc],
            caps: vec![], leakage: vec![], hidden: vec![],
        };
        let entry = |edge: Edge, load: f64| PowerEntry {
            pin: "QN".into(), related_pin: Some("CLK".into()), when: None, edge, slew_ps: 20.0, load_ff: Some(load), energy_fj: 0.0,
        };
        // rise at 2 fF: (0.7 x 4.0 - 2 x 0.49) / 2 = 0.91, 0.7 x 1.6 / 2 = 0.56
        let (vdd, vss) = rail_halves(&spec, &timing, &entry(Edge::Rise, 2.0), 0.7).unwrap();
        assert!((vdd - 0.91).abs() < 1e-12 && (vss - 0.56).abs() < 1e-12, "{vdd} {vss}");
        // fall at 1 fF: 0.7 x 1.4 / 2 = 0.49, (0.7 x 3.1 - 0.49) / 2 = 0.84
        let (vdd, vss) = rail_halves(&spec, &timing, &entry(Edge::Fall, 1.0), 0.7).unwrap();
        assert!((vdd - 0.49).abs() < 1e-12 && (vss - 0.84).abs() < 1e-12, "{vdd} {vss}");
        assert!(rail_halves(&spec, &timing, &entry(Edge::Fall, 1.5), 0.7).is_none());
        let mut other = entry(Edge::Rise, 1.0);
        other.slew_ps = 40.0;
        assert!(rail_halves(&spec, &timing, &other, 0.7).is_none());
    }

    #[test]
    fn walk_times_leave_a_window_between_ramps() {
        let clock = hidden_targets(Kind::FlipFlopRising, Toggle::Clock);
        let data = hidden_targets(Kind::FlipFlopRising, Toggle::Data);
        let steps: Vec<Step> = [clock[0], data[0], clock[1]].iter().map(|&transition| Step { transition }).collect();
        let times = walk_times(&steps, Toggle::Clock, 320.0, 200.0);
        assert_eq!(times.len(), steps.len() + 1);
        for index in 0..steps.len() {
            let full = |i: usize| if steps[i].transition.toggle == Toggle::Clock { 400.0 } else { 25.0 };
            let next = if index + 1 < steps.len() { full(index + 1) / 2.0 } else { 0.0 };
            let gap = times[index + 1] - next - (times[index] + full(index) / 2.0);
            assert!((gap - 220.0).abs() < 1e-9, "{gap}");
        }
    }
}
