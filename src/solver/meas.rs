// ============================================================================
// meas.rs : the decks' .meas cards evaluated on solver results
// ============================================================================

use super::circuit::Circuit;
use super::engine::Trace;
use super::engine::{Crossing, Window};
use super::measure::{self, integral, Edge};
use crate::netlist::parse_value;
use anyhow::{anyhow, bail, Result};
use std::collections::HashMap;

// Waveforms of one run, by probe: v(node) or i(source)
pub struct Waves<'a> {
    pub circuit: &'a Circuit,
    pub trace: &'a Trace,
}

impl Waves<'_> {
    fn probe(&self, text: &str) -> Result<Vec<f64>> {
        let text = text.trim();
        let lower = text.to_ascii_lowercase();
        if let Some(node) = lower.strip_prefix("v(").and_then(|t| t.strip_suffix(')')) {
            return self.trace.voltage(self.circuit, node);
        }
        if let Some(source) = lower.strip_prefix("i(").and_then(|t| t.strip_suffix(')')) {
            return self.trace.current(self.circuit, source);
        }
        // par('a*b'): a product of probes
        if let Some(inner) = lower.strip_prefix("par('").and_then(|t| t.strip_suffix("')")) {
            let mut product: Option<Vec<f64>> = None;
            for factor in inner.split('*') {
                let wave = self.probe(factor)?;
                product = Some(match product {
                    None => wave,
                    Some(p) => p.iter().zip(&wave).map(|(a, b)| a * b).collect(),
                });
            }
            return product.ok_or_else(|| anyhow!("empty par() probe"));
        }
        bail!("probe `{text}` is not read by the solver")
    }
}

fn number(text: &str) -> Result<f64> {
    parse_value(text).filter(|v| v.is_finite()).ok_or_else(|| anyhow!("`{text}` is not a number"))
}

// key=value words after the kind, in order
fn options(words: &[&str]) -> Result<Vec<(String, String)>> {
    words
        .iter()
        .map(|w| w.split_once('=').map(|(k, v)| (k.to_ascii_lowercase(), v.to_string())).ok_or_else(|| anyhow!("`{w}` is no key=value")))
        .collect()
}

fn get<'a>(pairs: &'a [(String, String)], key: &str) -> Option<&'a str> {
    pairs.iter().find(|(k, _)| k == key).map(|(_, v)| v.as_str())
}

// N-th crossing of `level` after `after` in the direction that `edge` names
fn nth_crossing(times: &[f64], values: &[f64], level: f64, edge: &str, count: &str, after: f64) -> Result<f64> {
    let count = count.parse::<usize>().map_err(|_| anyhow!("crossing count `{count}` is no whole number"))?;
    measure::nth_crossing(times, values, level, Edge::parse(edge)?, count, after)
}

// One side of a trig/targ pair: v(x) val=.. rise=N [td=..]
fn event(waves: &Waves, words: &[&str]) -> Result<f64> {
    let (probe, rest) = words.split_first().ok_or_else(|| anyhow!("empty trigger"))?;
    let pairs = options(rest)?;
    let level = number(get(&pairs, "val").ok_or_else(|| anyhow!("no val="))?)?;
    let after = get(&pairs, "td").map(number).transpose()?.unwrap_or(0.0);
    let (edge, count) = pairs.iter().find(|(k, _)| matches!(k.as_str(), "rise" | "fall" | "cross")).ok_or_else(|| anyhow!("no rise=, fall= or cross="))?;
    let values = waves.probe(probe)?;
    nth_crossing(&waves.trace.times, &values, level, edge, count, after)
}

fn window(pairs: &[(String, String)], times: &[f64]) -> Result<(f64, f64)> {
    let from = get(pairs, "from").map(number).transpose()?.unwrap_or(times[0]);
    let to = get(pairs, "to").map(number).transpose()?.unwrap_or(times[times.len() - 1]);
    Ok((from, to))
}

// Arithmetic of param='...': + - * / and parentheses over numbers, params
// and earlier measures
fn expression(text: &str, names: &HashMap<String, f64>) -> Result<f64> {
    let tokens: Vec<char> = text.chars().filter(|c| !c.is_whitespace()).collect();
    let mut at = 0;
    let value = sum(&tokens, &mut at, names)?;
    if at != tokens.len() {
        bail!("`{text}`: unexpected text at {at}");
    }
    Ok(value)
}

fn sum(t: &[char], at: &mut usize, names: &HashMap<String, f64>) -> Result<f64> {
    let mut value = product(t, at, names)?;
    while *at < t.len() && (t[*at] == '+' || t[*at] == '-') {
        let sign = if t[*at] == '+' { 1.0 } else { -1.0 };
        *at += 1;
        value += sign * product(t, at, names)?;
    }
    Ok(value)
}

fn product(t: &[char], at: &mut usize, names: &HashMap<String, f64>) -> Result<f64> {
    let mut value = factor(t, at, names)?;
    while *at < t.len() && (t[*at] == '*' || t[*at] == '/') {
        let divide = t[*at] == '/';
        *at += 1;
        let next = factor(t, at, names)?;
        value = if divide { value / next } else { value * next };
    }
    Ok(value)
}

fn factor(t: &[char], at: &mut usize, names: &HashMap<String, f64>) -> Result<f64> {
    if *at >= t.len() {
        bail!("expression ends early");
    }
    if t[*at] == '-' {
        *at += 1;
        return Ok(-factor(t, at, names)?);
    }
    if t[*at] == '(' {
        *at += 1;
        let value = sum(t, at, names)?;
        if *at >= t.len() || t[*at] != ')' {
            bail!("unclosed parenthesis");
        }
        *at += 1;
        return Ok(value);
    }
    let start = *at;
    while *at < t.len() && (t[*at].is_ascii_alphanumeric() || t[*at] == '_' || t[*at] == '.' || ((t[*at] == '+' || t[*at] == '-') && *at > start && (t[*at - 1] == 'e' || t[*at - 1] == 'E') && t[start].is_ascii_digit())) {
        *at += 1;
    }
    let word: String = t[start..*at].iter().collect();
    if word.is_empty() {
        bail!("expected a value at {start}");
    }
    if word.chars().next().is_some_and(|c| c.is_ascii_digit() || c == '.') {
        return number(&word);
    }
    names.get(&word.to_ascii_lowercase()).copied().ok_or_else(|| anyhow!("`{word}` is neither a param nor an earlier measure"))
}

// Every measure of the deck; a measure that cannot be taken (no crossing, say)
// is left out with its reason, as ngspice prints "failed"
pub fn evaluate(deck_name: &str, cards: &[(usize, String)], params: &HashMap<String, f64>, waves: &Waves) -> Result<(HashMap<String, f64>, Vec<(String, String)>)> {
    let mut names = params.clone();
    let mut found = HashMap::new();
    let mut failed = Vec::new();
    let times = &waves.trace.times;
    for (line, text) in cards {
        let words: Vec<&str> = text.split_whitespace().collect();
        if words.len() < 4 || !words[0].eq_ignore_ascii_case(".meas") {
            bail!("{deck_name} line {line}: cannot read `{text}`");
        }
        let name = words[2].to_ascii_lowercase();
        let kind = words[3].to_ascii_lowercase();
        let located = |error: anyhow::Error| anyhow!("{deck_name} line {line}: {error}");
        let outcome: Result<f64> = (|| match kind.as_str() {
            "integ" | "min" | "max" | "avg" => {
                let probe = words.get(4).ok_or_else(|| anyhow!("no probe"))?;
                let values = waves.probe(probe)?;
                let pairs = options(&words[5..])?;
                let (from, to) = window(&pairs, times)?;
                match kind.as_str() {
                    "integ" => integral(times, &values, from, to),
                    "avg" => Ok(integral(times, &values, from, to)? / (to - from)),
                    _ => {
                        let sign = if kind == "max" { 1.0 } else { -1.0 };
                        let inside: Vec<f64> = times.iter().zip(&values).filter(|(t, _)| **t >= from && **t <= to).map(|(_, v)| sign * v).collect();
                        let ends = [from, to].map(|t| sign * value_at(times, &values, t));
                        let best = inside.iter().chain(ends.iter()).fold(f64::NEG_INFINITY, |m, v| m.max(*v));
                        Ok(sign * best)
                    }
                }
            }
            "find" => {
                let probe = words.get(4).ok_or_else(|| anyhow!("no probe"))?;
                let pairs = options(&words[5..])?;
                let at = number(get(&pairs, "at").ok_or_else(|| anyhow!("find without at="))?)?;
                if !(at >= times[0] && at <= times[times.len() - 1]) {
                    bail!("at={at} lies outside the run");
                }
                Ok(value_at(times, &waves.probe(probe)?, at))
            }
            "trig" => {
                let split = words.iter().position(|w| w.eq_ignore_ascii_case("targ")).ok_or_else(|| anyhow!("trig without targ"))?;
                let start = event(waves, &words[4..split])?;
                let end = event(waves, &words[split + 1..])?;
                Ok(end - start)
            }
            "when" => {
                let (probe, level) = words[4].split_once('=').ok_or_else(|| anyhow!("when without a level"))?;
                let mut rest = vec![probe];
                let val = format!("val={level}");
                rest.push(&val);
                rest.extend(&words[5..]);
                event(waves, &rest)
            }
            _ if kind.starts_with("param=") => {
                let body = text.split_once("param=").map(|(_, b)| b.trim().trim_matches('\'')).unwrap_or("");
                expression(body, &names)
            }
            other => bail!("measure kind {other} is not read by the solver"),
        })();
        match outcome {
            Ok(value) if value.is_finite() => {
                names.insert(name.clone(), value);
                if found.insert(name.clone(), value).is_some() {
                    return Err(located(anyhow!("measure {name} declared twice")));
                }
            }
            Ok(value) => failed.push((name, format!("line {line}: value {value}"))),
            Err(error) => {
                // a crossing that never happens, or a param over such a
                // measure, fails as in ngspice; anything else is an error
                let message = format!("{error:#}");
                let missed = message.contains("crossing") || message.contains("outside the run") || message.contains("neither a param nor an earlier measure");
                if !missed {
                    return Err(located(error));
                }
                failed.push((name, format!("line {line}: {message}")));
            }
        }
    }
    Ok((found, failed))
}

fn value_at(times: &[f64], values: &[f64], t: f64) -> f64 {
    let after = times.partition_point(|&x| x <= t).clamp(1, times.len() - 1);
    let (t0, t1) = (times[after - 1], times[after]);
    values[after - 1] + (values[after] - values[after - 1]) * (t - t0) / (t1 - t0)
}

// Times the figures are read at, where the step cap holds: integrals and
// extremes over their windows, finds just before their point, crossings
// from their delay on
pub fn windows(cards: &[(usize, String)], stop: f64) -> Vec<Window> {
    let mut found = Vec::new();
    for (_, text) in cards {
        let words: Vec<&str> = text.split_whitespace().collect();
        let pairs: Vec<(String, String)> = words.iter().filter_map(|w| w.split_once('=').map(|(k, v)| (k.to_ascii_lowercase(), v.to_string()))).collect();
        let pick = |key: &str| get(&pairs, key).and_then(|v| number(v).ok());
        let kind = words.get(3).map(|k| k.to_ascii_lowercase()).unwrap_or_default();
        let plain = |from: f64, to: f64| Window { from, to, until: Vec::new() };
        match kind.as_str() {
            "integ" | "min" | "max" | "avg" => found.push(plain(pick("from").unwrap_or(0.0), pick("to").unwrap_or(stop))),
            "find" => {
                if let Some(at) = pick("at") {
                    found.push(plain((at - 20e-12).max(0.0), (at + 1e-12).min(stop)));
                }
            }
            "trig" | "when" => found.push(Window { from: pick("td").unwrap_or(0.0), to: stop, until: crossings(&words).unwrap_or_default() }),
            _ => {}
        }
    }
    found.retain(|window| window.from < window.to);
    if found.is_empty() {
        found.push(Window { from: 0.0, to: stop, until: Vec::new() });
    }
    found
}

// The crossings that a trig/targ or when card reads, each of one node's
// voltage; None where a side reads anything else, so its window runs on
fn crossings(words: &[&str]) -> Option<Vec<Crossing>> {
    let side = |probe: &str, rest: &[&str], level: Option<&str>| -> Option<Crossing> {
        let node = probe.to_ascii_lowercase().strip_prefix("v(")?.strip_suffix(')')?.to_string();
        let pairs = options(rest).ok()?;
        let level = number(level.or_else(|| get(&pairs, "val"))?).ok()?;
        let after = match get(&pairs, "td") {
            Some(text) => number(text).ok()?,
            None => 0.0,
        };
        let (edge, count) = pairs.iter().find(|(k, _)| matches!(k.as_str(), "rise" | "fall" | "cross"))?;
        Some(Crossing { node, level, edge: Edge::parse(edge).ok()?, count: count.parse().ok().filter(|&n: &usize| n > 0)?, after })
    };
    match words.get(3)?.to_ascii_lowercase().as_str() {
        "trig" => {
            let split = words.iter().position(|w| w.eq_ignore_ascii_case("targ"))?;
            Some(vec![side(words.get(4)?, &words[5..split], None)?, side(words.get(split + 1)?, &words[split + 2..], None)?])
        }
        "when" => {
            let (probe, level) = words.get(4)?.split_once('=')?;
            Some(vec![side(probe, &words[5..], Some(level))?])
        }
        _ => None,
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::solver::engine::{Engine, SOLVER};
    use crate::solver::waveform::Waveform;

    // 1 kohm into 1 fF from a 10 ps ramp at 10 ps: tau 1 ps
    fn run() -> (Circuit, Trace) {
        let mut circuit = Circuit::new();
        circuit.add_source("VIN", "in", "0", Waveform::pwl(vec![(0.0, 0.0), (10e-12, 0.0), (20e-12, 0.7)]).unwrap()).unwrap();
        circuit.add_resistor("R1", "in", "out", 1e3).unwrap();
        circuit.add_capacitor("C1", "out", "0", 1e-15).unwrap();
        let trace = Engine::new(&circuit, SOLVER).unwrap().transient(60e-12).unwrap();
        (circuit, trace)
    }

    fn cards(lines: &[&str]) -> Vec<(usize, String)> {
        lines.iter().enumerate().map(|(k, l)| (k + 1, l.to_string())).collect()
    }

    #[test]
    fn ledger_measures_against_hand_values() {
        let (circuit, trace) = run();
        let waves = Waves { circuit: &circuit, trace: &trace };
        let params = HashMap::from([("vdd".to_string(), 0.7)]);
        let (found, failed) = evaluate(
            "d",
            &cards(&[
                ".meas tran q integ i(VIN) from=0p to=60p",
                ".meas tran e integ par('v(in)*i(VIN)') from=0p to=60p",
                ".meas tran i2 integ par('i(VIN)*i(VIN)') from=0p to=60p",
                ".meas tran i_min min i(VIN) from=0p to=60p",
                ".meas tran v_end find v(out) at=59p",
                ".meas tran t_mid trig v(in) val=0.35 rise=1 targ v(out) val=0.35 rise=1",
                ".meas tran t50 when v(out)=0.35 rise=1 td=5p",
                ".meas tran total param='-vdd*q*2+e-e'",
                ".meas tran never trig v(in) val=0.35 fall=1 targ v(out) val=0.35 fall=1",
            ]),
            &params,
            &waves,
        )
        .unwrap();
        // C V drawn from the source: i(VIN) is negative while it delivers
        assert!((found["q"] + 0.7e-15).abs() < 1e-18, "{}", found["q"]);
        // source energy: C V^2 / 2 stored in the capacitor and R i^2 lost
        let stored = 0.5 * 1e-15 * 0.7 * 0.7;
        let lost = 1e3 * found["i2"];
        assert!((-found["e"] - (stored + lost)).abs() < 0.002e-15, "{} against {}", -found["e"], stored + lost);
        assert!(lost > 0.03e-15 && lost < 0.06e-15, "{lost}");
        assert!(found["i_min"] < -0.6e-4 && found["i_min"] > -0.8e-4, "{}", found["i_min"]);
        assert!((found["v_end"] - 0.7).abs() < 1e-6);
        // a 1 ps RC lags a slow ramp by about its time constant
        assert!((found["t_mid"] - 1e-12).abs() < 0.05e-12, "{}", found["t_mid"]);
        assert!((found["t50"] - 16e-12).abs() < 0.05e-12, "{}", found["t50"]);
        assert!((found["total"] - 2.0 * 0.7 * 0.7e-15).abs() < 1e-18);
        assert_eq!(failed.len(), 1);
        assert_eq!(failed[0].0, "never");
    }

    #[test]
    fn cards_the_solver_cannot_read_fail() {
        let (circuit, trace) = run();
        let waves = Waves { circuit: &circuit, trace: &trace };
        let params = HashMap::new();
        for card in [".meas tran x deriv v(out) at=10p", ".meas tran x integ v(nowhere) from=0p to=1p", ".meas tran x integ i(VIN) from=0q to=1p", ".meas tran x find v(out) at=10p extra"] {
            assert!(evaluate("d", &cards(&[card]), &params, &waves).is_err(), "{card}");
        }
        let (_, failed) = evaluate("d", &cards(&[".meas tran x param='y+1'"]), &params, &waves).unwrap();
        assert!(failed[0].1.contains("neither a param"));
        assert!(evaluate("d", &cards(&[".meas tran x max v(out)", ".meas tran x max v(out)"]), &params, &waves).unwrap_err().to_string().contains("twice"));
    }

    #[test]
    fn expressions() {
        let names = HashMap::from([("a".to_string(), 2.0), ("b_1".to_string(), 3.0)]);
        assert_eq!(expression("-a*(b_1+1e-1)-4/2", &names).unwrap(), -2.0 * 3.1 - 2.0);
        assert_eq!(expression("1.5e+2-a", &names).unwrap(), 148.0);
        assert!(expression("a+", &names).is_err());
        assert!(expression("(a", &names).is_err());
    }

    #[test]
    fn step_cap_windows_follow_the_measures() {
        let found = windows(&cards(&[".meas tran q integ i(V) from=980p to=1180p", ".meas tran t trig v(a) val=0.35 rise=1 td=980p targ v(b) val=0.35 fall=2 td=1n", ".meas tran v find v(out) at=1180p"]), 1.4e-9);
        let spans: Vec<(f64, f64)> = found.iter().map(|w| (w.from, w.to)).collect();
        assert!(spans.contains(&(980e-12, 1180e-12)) && spans.contains(&(980e-12, 1.4e-9)));
        assert!(spans.iter().any(|&(from, to)| (from - 1160e-12).abs() < 1e-21 && (to - 1181e-12).abs() < 1e-21));
        let trig = found.iter().find(|w| !w.until.is_empty()).unwrap();
        assert_eq!(trig.until, [Crossing { node: "a".into(), level: 0.35, edge: Edge::Rise, count: 1, after: 980e-12 }, Crossing { node: "b".into(), level: 0.35, edge: Edge::Fall, count: 2, after: 1e-9 }]);
        assert_eq!(found.iter().filter(|w| !w.until.is_empty()).count(), 1);

        let when = windows(&cards(&[".meas tran s when v(out)=0.63 rise=1 td=5p"]), 1e-9);
        assert_eq!(when[0].until, [Crossing { node: "out".into(), level: 0.63, edge: Edge::Rise, count: 1, after: 5e-12 }]);

        // a side that reads a current, or no count, keeps its window to the stop
        let current = windows(&cards(&[".meas tran t trig i(VDD) val=1e-6 rise=1 targ v(b) val=0.35 fall=1"]), 1e-9);
        let countless = windows(&cards(&[".meas tran t trig v(a) val=0.35 td=1p targ v(b) val=0.35 fall=1"]), 1e-9);
        assert!(current[0].until.is_empty() && countless[0].until.is_empty() && current[0].to == 1e-9);
        assert_eq!(windows(&[], 1e-9), [Window { from: 0.0, to: 1e-9, until: Vec::new() }]);
    }
}
