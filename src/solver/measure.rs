// ============================================================================
// measure.rs : crossings, slews and integrals of solver traces
// ============================================================================

use anyhow::{anyhow, bail, Result};

// First time after `after` at which `values` crosses `level` in the given
// direction, by linear interpolation between accepted points as .meas does
pub fn crossing(times: &[f64], values: &[f64], level: f64, rising: bool, after: f64) -> Result<f64> {
    if times.len() != values.len() || times.len() < 2 {
        bail!("trace has {} times and {} values", times.len(), values.len());
    }
    for k in 1..times.len() {
        if times[k] < after {
            continue;
        }
        let (v0, v1) = (values[k - 1], values[k]);
        let crossed = if rising { v0 < level && v1 >= level } else { v0 > level && v1 <= level };
        if crossed {
            let t = times[k - 1] + (level - v0) / (v1 - v0) * (times[k] - times[k - 1]);
            if t >= after {
                return Ok(t);
            }
        }
    }
    Err(anyhow!("no {} crossing of {level} after {:.3} ps", if rising { "rising" } else { "falling" }, after * 1e12))
}

#[derive(Clone, Copy, Debug, PartialEq)]
pub enum Edge {
    Rise,
    Fall,
    Cross,
}

impl Edge {
    pub fn parse(word: &str) -> Result<Edge> {
        match word {
            "rise" => Ok(Edge::Rise),
            "fall" => Ok(Edge::Fall),
            "cross" => Ok(Edge::Cross),
            other => bail!("edge `{other}` is not rise, fall or cross"),
        }
    }
}

// The `count`-th crossing of `level` after `after` in the direction of `edge`
pub fn nth_crossing(times: &[f64], values: &[f64], level: f64, edge: Edge, count: usize, after: f64) -> Result<f64> {
    if count == 0 {
        bail!("crossing count is zero");
    }
    let mut from = after;
    let mut found = 0.0;
    for _ in 0..count {
        found = match edge {
            Edge::Rise => crossing(times, values, level, true, from)?,
            Edge::Fall => crossing(times, values, level, false, from)?,
            Edge::Cross => {
                let up = crossing(times, values, level, true, from).ok();
                let down = crossing(times, values, level, false, from).ok();
                match (up, down) {
                    (Some(a), Some(b)) => a.min(b),
                    (Some(a), None) | (None, Some(a)) => a,
                    _ => bail!("no crossing of {level} after {:.3} ps", from * 1e12),
                }
            }
        };
        from = found + 1e-18;
    }
    Ok(found)
}

// 10 to 90% transition time of an edge between 0 and `vdd`
pub fn slew(times: &[f64], values: &[f64], vdd: f64, rising: bool, after: f64) -> Result<f64> {
    let (first, second) = if rising { (0.1, 0.9) } else { (0.9, 0.1) };
    let start = crossing(times, values, first * vdd, rising, after)?;
    let end = crossing(times, values, second * vdd, rising, start)?;
    Ok(end - start)
}

fn value_at(times: &[f64], values: &[f64], t: f64) -> f64 {
    let after = times.partition_point(|&x| x <= t).clamp(1, times.len() - 1);
    let (t0, t1) = (times[after - 1], times[after]);
    values[after - 1] + (values[after] - values[after - 1]) * (t - t0) / (t1 - t0)
}

// Trapezoidal integral from `from` to `to` on the accepted points
pub fn integral(times: &[f64], values: &[f64], from: f64, to: f64) -> Result<f64> {
    if times.len() != values.len() || times.len() < 2 {
        bail!("trace has {} times and {} values", times.len(), values.len());
    }
    if !(from >= times[0] && to <= times[times.len() - 1] && from < to) {
        bail!("integral from {from} to {to} s lies outside the trace");
    }
    let mut points: Vec<(f64, f64)> = vec![(from, value_at(times, values, from))];
    for (t, v) in times.iter().zip(values) {
        if *t > from && *t < to {
            points.push((*t, *v));
        }
    }
    points.push((to, value_at(times, values, to)));
    Ok(points.windows(2).map(|p| 0.5 * (p[0].1 + p[1].1) * (p[1].0 - p[0].0)).sum())
}

// Largest value of `sign` times the trace within the window, on accepted points
pub fn peak(times: &[f64], values: &[f64], from: f64, to: f64, sign: f64) -> Result<f64> {
    times
        .iter()
        .zip(values)
        .filter(|(t, _)| **t >= from && **t <= to)
        .map(|(_, v)| sign * v)
        .fold(None, |best: Option<f64>, v| Some(best.map_or(v, |b| b.max(v))))
        .ok_or_else(|| anyhow!("no point between {from} and {to} s"))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn crossing_and_slew_of_a_ramp() {
        let times = [0.0, 1e-12, 2e-12, 3e-12, 4e-12];
        let values = [0.0, 0.0, 0.35, 0.7, 0.7];
        let t50 = crossing(&times, &values, 0.35, true, 0.0).unwrap();
        assert!((t50 - 2e-12).abs() < 1e-18);
        let s = slew(&times, &values, 0.7, true, 0.0).unwrap();
        assert!((s - 1.6e-12).abs() < 1e-18);
        assert!(crossing(&times, &values, 0.35, false, 0.0).is_err());
        assert!(crossing(&times, &values, 0.35, true, 2.5e-12).is_err());
    }

    #[test]
    fn integral_and_peak_both_orders() {
        let times = [0.0, 1.0, 2.0, 3.0];
        let values = [0.0, 2.0, 1.0, 4.0];
        assert!((integral(&times, &values, 0.0, 3.0).unwrap() - (1.0 + 1.5 + 2.5)).abs() < 1e-12);
        assert!((integral(&times, &values, 0.5, 1.5).unwrap() - (0.5 * (1.0 + 2.0) * 0.5 + 0.5 * (2.0 + 1.5) * 0.5)).abs() < 1e-12);
        assert_eq!(peak(&times, &values, 0.0, 3.0, 1.0).unwrap(), 4.0);
        let reversed = [4.0, 1.0, 2.0, 0.0];
        assert_eq!(peak(&times, &reversed, 0.0, 3.0, 1.0).unwrap(), 4.0);
        assert_eq!(peak(&times, &values, 0.0, 3.0, -1.0).unwrap(), 0.0);
        assert!(integral(&times, &values, 2.0, 4.0).is_err());
        assert!(peak(&times, &values, 5.0, 6.0, 1.0).is_err());
    }
}
