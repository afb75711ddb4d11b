// ============================================================================
// dq.rs : minimum D-to-Q delay of flip-flops, D-to-Q of latches
// ============================================================================

use crate::bench::{delay_measure, toggle_net, toggle_pin, Edges, LedgerBench, EVENT_PS, STOP_OFFSET_PS};
use crate::states::{Kind, State, Toggle};
use crate::engine::Runner;
use anyhow::{bail, Result};
use rayon::prelude::*;

#[derive(Clone, Debug, PartialEq)]
pub struct DataToOutput {
    // the pin that carries the data: D, or SI with SE high
    pub pin: String,
    pub data_rising: bool,
    pub delay_ps: f64,
    // data edge ahead of the clock edge at the sources, before the data
    // driver and the clock buffer; none for a transparent latch
    pub offset_ps: Option<f64>,
    pub runs: usize,
}

pub const COARSE_OFFSETS_PS: [f64; 14] = [200.0, 150.0, 100.0, 80.0, 60.0, 50.0, 40.0, 30.0, 25.0, 20.0, 15.0, 10.0, 5.0, 0.0];
pub const GOLDEN_RUNS: usize = 12;
pub const GOLDEN_SPAN_PS: f64 = 0.25;

// Least finite delay and its index; a failed capture counts as infinite.
pub fn least(points: &[(f64, Option<f64>)]) -> Option<(usize, f64)> {
    let mut best: Option<(usize, f64)> = None;
    for (index, (_, delay)) in points.iter().enumerate() {
        if let Some(value) = delay {
            if value.is_finite() && best.map_or(true, |(_, low)| *value < low) {
                best = Some((index, *value));
            }
        }
    }
    best
}

// Golden-section search for the least of a unimodal function on [low, high],
// by a fixed count of evaluations.
pub fn golden(mut low: f64, mut high: f64, runs: usize, span: f64, eval: &mut dyn FnMut(f64) -> Result<Option<f64>>) -> Result<Vec<(f64, Option<f64>)>> {
    let ratio = (5f64.sqrt() - 1.0) / 2.0;
    let mut seen = Vec::new();
    let score = |value: Option<f64>| value.unwrap_or(f64::INFINITY);
    let mut left = high - ratio * (high - low);
    let mut right = low + ratio * (high - low);
    let mut left_value = eval(left)?;
    let mut right_value = eval(right)?;
    seen.push((left, left_value));
    seen.push((right, right_value));
    while seen.len() < runs && high - low > span {
        if score(left_value) <= score(right_value) {
            high = right;
            right = left;
            right_value = left_value;
            left = high - ratio * (high - low);
            left_value = eval(left)?;
            seen.push((left, left_value));
        } else {
            low = left;
            left = right;
            left_value = right_value;
            right = low + ratio * (high - low);
            right_value = eval(right)?;
            seen.push((right, right_value));
        }
    }
    Ok(seen)
}

// Pins that carry data: D (with SE low), and SI with SE high on a scan
// flip-flop, whose SE rises before any data edge, on every kind but the clock
// gate
// flip-flop, and none on the clock gate, whose output follows the clock only
pub fn data_pins(kind: Kind) -> Vec<Toggle> {
    match kind {
        Kind::ScanFlipFlopRising => vec![Toggle::Data, Toggle::Side(1)],
        Kind::ClockGate => vec![],
        _ => vec![Toggle::Data],
    }
}

const SCAN_ENABLE_PS: f64 = 100.0;

// Edges of a D-to-Q bench: the clock's, and `pin_edges` on the data pin;
// a side pin that carries data goes through a copy of the data driver
fn edges_for(bench: &LedgerBench, pin: Toggle, clock: Vec<(f64, bool)>, pin_edges: Vec<(f64, bool)>) -> (Edges, Vec<u8>) {
    let mut edges = Edges { clock, data: vec![], side: vec![vec![]; bench.spec.side.len()] };
    let mut driven = vec![];
    match pin {
        Toggle::Side(index) => {
            edges.side[0] = vec![(SCAN_ENABLE_PS, true)];
            edges.side[index as usize] = pin_edges;
            driven.push(index);
        }
        _ => edges.data = pin_edges,
    }
    (edges, driven)
}

fn flip_flop_point(bench: &LedgerBench, runner: &Runner, pin: Toggle, data_rising: bool, offset: f64) -> Result<Option<f64>> {
    let vdd = bench.context.corner.vdd;
    let stored = !data_rising;
    let clock = vec![(300.0, true), (500.0, false), (EVENT_PS, true)];
    let (edges, driven) = edges_for(bench, pin, clock, vec![(150.0, stored), (EVENT_PS - offset, data_rising)]);
    let out_rising = bench.spec.kind.output(State::with_sides(true, data_rising, data_rising, bench.spec.kind.sides()));
    let after = EVENT_PS - offset - 100.0;
    let measures = [
        delay_measure("t_dq", &toggle_net(pin, &bench.spec), data_rising, out_rising, after, vdd),
        format!(".meas tran v_final find v(out) at={}p", EVENT_PS + 400.0),
    ]
    .join("\n");
    let pin_name = toggle_pin(pin, &bench.spec);
    let title = format!("{} {pin_name}-to-Q {} offset {offset:.3} ps", bench.spec.name, if data_rising { "rise" } else { "fall" });
    let deck = bench.deck_with(&title, &edges, &driven, EVENT_PS + 402.0 + STOP_OFFSET_PS, &measures)?;
    let name = format!("dq_{}_{pin_name}_{}_{}", bench.spec.name, data_rising as u8, (offset * 1000.0).round() as i64);
    let found = runner.run_allowing(&name, &deck, &["t_dq"])?;
    let captured = (found["v_final"] > vdd / 2.0) == out_rising;
    Ok(match found.get("t_dq") {
        Some(delay) if captured => Some(delay * 1e12),
        _ => None,
    })
}

pub fn flip_flop_minimum(bench: &LedgerBench, runner: &Runner, pin: Toggle, data_rising: bool) -> Result<DataToOutput> {
    let coarse: Vec<(f64, Option<f64>)> = COARSE_OFFSETS_PS
        .par_iter()
        .map(|&offset| Ok((offset, flip_flop_point(bench, runner, pin, data_rising, offset)?)))
        .collect::<Result<Vec<_>>>()?;
    let Some((index, _)) = least(&coarse) else {
        bail!("{}: no data offset captured", bench.spec.name);
    };
    let high = coarse[index.saturating_sub(1)].0;
    let low = coarse[(index + 1).min(coarse.len() - 1)].0;
    let mut eval = |offset: f64| flip_flop_point(bench, runner, pin, data_rising, offset);
    let fine = golden(low, high, GOLDEN_RUNS, GOLDEN_SPAN_PS, &mut eval)?;
    let mut all = coarse;
    all.extend(fine);
    let (best, delay) = least(&all).expect("coarse minimum present");
    Ok(DataToOutput { pin: toggle_pin(pin, &bench.spec).to_string(), data_rising, delay_ps: delay, offset_ps: Some(all[best].0), runs: all.len() })
}

pub fn latch_transparent(bench: &LedgerBench, runner: &Runner, data_rising: bool) -> Result<DataToOutput> {
    let vdd = bench.context.corner.vdd;
    let open = bench.spec.kind.transparent_level().expect("latch");
    let clock = vec![(300.0, open)];
    let (edges, driven) = edges_for(bench, Toggle::Data, clock, vec![(150.0, !data_rising), (EVENT_PS, data_rising)]);
    let mut state = State::with_sides(open, data_rising, data_rising, bench.spec.kind.sides());
    state.stored = bench.spec.kind.input(state);
    let out_rising = bench.spec.kind.output(state);
    let measures = delay_measure("t_dq", "data_pin", data_rising, out_rising, EVENT_PS - 100.0, vdd);
    let title = format!("{} D-to-Q transparent {}", bench.spec.name, if data_rising { "rise" } else { "fall" });
    let deck = bench.deck_with(&title, &edges, &driven, EVENT_PS + 402.0 + STOP_OFFSET_PS, &measures)?;
    let found = runner.run(&format!("dq_{}_{}", bench.spec.name, data_rising as u8), &deck)?;
    Ok(DataToOutput { pin: bench.spec.data.to_string(), data_rising, delay_ps: found["t_dq"] * 1e12, offset_ps: None, runs: 1 })
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn least_in_both_orders_skips_failed_captures() {
        assert_eq!(least(&[(10.0, Some(31.0)), (5.0, Some(29.5))]), Some((1, 29.5)));
        assert_eq!(least(&[(5.0, Some(29.5)), (10.0, Some(31.0))]), Some((0, 29.5)));
        assert_eq!(least(&[(0.0, None), (5.0, Some(40.0))]), Some((1, 40.0)));
        assert_eq!(least(&[(0.0, None)]), None);
    }

    #[test]
    fn golden_finds_the_bottom_of_a_parabola() {
        let mut eval = |x: f64| Ok(Some((x - 13.7) * (x - 13.7) + 20.0));
        let seen = golden(0.0, 40.0, 30, 0.01, &mut eval).unwrap();
        let (index, value) = least(&seen).unwrap();
        assert!((seen[index].0 - 13.7).abs() < 0.02, "{:?}", seen[index]);
        assert!((value - 20.0).abs() < 1e-3);
    }

    #[test]
    fn golden_stops_at_its_run_count() {
        let mut count = 0;
        let mut eval = |x: f64| {
            count += 1;
            Ok(Some(x))
        };
        let seen = golden(0.0, 1000.0, 12, 1e-9, &mut eval).unwrap();
        assert_eq!(seen.len(), 12);
        assert_eq!(count, 12);
    }

    #[test]
    fn golden_treats_failed_capture_as_worst() {
        // below 10 ps the flop misses the edge
        let mut eval = |x: f64| Ok(if x < 10.0 { None } else { Some(x + 100.0 / x) });
        let seen = golden(0.0, 40.0, 30, 0.01, &mut eval).unwrap();
        let (index, _) = least(&seen).unwrap();
        assert!((seen[index].0 - 10.0).abs() < 0.1, "{:?}", seen[index]);
    }
}
