// ============================================================================
// deck.rs : ngspice deck text read into a solver circuit
// ============================================================================

use super::circuit::Circuit;
use super::waveform::Waveform;
use crate::devices::TableSet;
use crate::netlist::{parse_value, Capacitor, FlatCell, Library, Mosfet, Resistor};
use anyhow::{anyhow, bail, Context as _, Result};
use std::collections::HashMap;
use std::path::Path;

#[derive(Clone, Debug, PartialEq)]
pub enum Analysis {
    // stop time and the deck's own maximum step (s)
    Tran { stop: f64, max_step: Option<f64> },
    // one-point sweep of a source: the operating point at that value
    Dc { source: String, value: f64 },
}

#[derive(Debug)]
pub struct Deck {
    pub circuit: Circuit,
    pub analysis: Analysis,
    pub params: HashMap<String, f64>,
    // (line, text) of every .meas card
    pub measures: Vec<(usize, String)>,
    // node voltages to start the operating point from
    pub nodesets: Vec<(String, f64)>,
    // file that a control block's `wrdata FILE all` asks for
    pub write_state: Option<String>,
}

// What the deck's includes stand for: the kit netlist converted for ngspice
// is read from the kit's own file through the nom parser, and the model card
// is replaced by the device tables
pub struct Sources<'a> {
    pub kit_netlist: &'a Path,
    // the copy for DC points, which stands for the same library
    pub kit_dc_netlist: &'a Path,
    pub model_card: &'a Path,
    pub library: &'a Library,
    pub tables: &'a TableSet,
}

struct Card {
    line: usize,
    text: String,
}

// Logical lines: comments dropped, continuations joined
fn cards(text: &str) -> Vec<Card> {
    let mut found: Vec<Card> = Vec::new();
    for (number, raw) in text.lines().enumerate() {
        let line = raw.trim();
        if line.is_empty() || line.starts_with('*') {
            continue;
        }
        if let Some(rest) = line.strip_prefix('+') {
            if let Some(last) = found.last_mut() {
                last.text.push(' ');
                last.text.push_str(rest.trim());
                continue;
            }
        }
        found.push(Card { line: number + 1, text: line.to_string() });
    }
    found
}

// The text after the first `count` words, however they are spaced
fn after_tokens(text: &str, count: usize) -> &str {
    let mut rest = text.trim_start();
    for _ in 0..count {
        let end = rest.find(char::is_whitespace).unwrap_or(rest.len());
        rest = rest[end..].trim_start();
    }
    rest
}

fn value(deck: &str, card: &Card, token: &str) -> Result<f64> {
    parse_value(token).filter(|v| v.is_finite()).ok_or_else(|| anyhow!("{deck} line {}: `{token}` is not a number", card.line))
}

fn device_params(deck: &str, card: &Card, tokens: &[&str]) -> Result<(f64, u32)> {
    let (mut length, mut nfin) = (None, None);
    for token in tokens {
        let Some((key, text)) = token.split_once('=') else {
            bail!("{deck} line {}: parameter `{token}` has no value", card.line);
        };
        match key.to_ascii_lowercase().as_str() {
            "l" => length = Some(value(deck, card, text)?),
            "nfin" => {
                let fins = value(deck, card, text)?;
                if !(fins >= 1.0 && fins.fract() == 0.0) {
                    bail!("{deck} line {}: nfin={text} is not a positive whole number", card.line);
                }
                nfin = Some(fins as u32);
            }
            _ => bail!("{deck} line {}: transistor parameter {key} is not read by the solver", card.line),
        }
    }
    match (length, nfin) {
        (Some(length), Some(nfin)) => Ok((length, nfin)),
        _ => bail!("{deck} line {}: transistor needs L= and nfin=", card.line),
    }
}

// V source values: a number, DC number or PWL(...)
fn source_wave(deck: &str, card: &Card, rest: &str) -> Result<Waveform> {
    let rest = rest.trim();
    let upper = rest.to_ascii_uppercase();
    if upper.starts_with("PWL") {
        let open = rest.find('(').ok_or_else(|| anyhow!("{deck} line {}: PWL without '('", card.line))?;
        let close = rest.rfind(')').ok_or_else(|| anyhow!("{deck} line {}: PWL without ')'", card.line))?;
        if !rest[close + 1..].trim().is_empty() {
            bail!("{deck} line {}: text after the PWL list", card.line);
        }
        return Waveform::parse_pwl(&rest[open + 1..close]).with_context(|| format!("{deck} line {}", card.line));
    }
    let tokens: Vec<&str> = rest.split_whitespace().collect();
    match tokens.as_slice() {
        [number] => Ok(Waveform::Dc(value(deck, card, number)?)),
        [dc, number] if dc.eq_ignore_ascii_case("dc") => Ok(Waveform::Dc(value(deck, card, number)?)),
        _ => bail!("{deck} line {}: source value `{rest}` is not read by the solver", card.line),
    }
}

pub fn read(deck_name: &str, text: &str, sources: &Sources) -> Result<Deck> {
    let deck = deck_name;
    let mut circuit = Circuit::new();
    let mut params = HashMap::new();
    let mut measures = Vec::new();
    let mut nodesets = Vec::new();
    let mut analysis = None;
    let mut kit_included = false;
    let mut local: HashMap<String, FlatCell> = HashMap::new();
    let mut open: Option<FlatCell> = None;
    let mut ended = false;
    let mut control = false;
    let mut write_state = None;
    let all = cards(text);
    for (index, card) in all.iter().enumerate() {
        if index == 0 && !text.trim_start().starts_with('*') {
            bail!("{deck} line 1: a deck starts with its title line");
        }
        if ended {
            bail!("{deck} line {}: card after .end", card.line);
        }
        let tokens: Vec<&str> = card.text.split_whitespace().collect();
        let first = tokens[0].to_ascii_lowercase();

        // A control block is read for the few commands the decks use: its
        // tran, the final state to write, and optran, which only switches off
        // ngspice's own restarts and has no counterpart in the solver.
        if control {
            match first.as_str() {
                ".endc" => control = false,
                "tran" => {
                    if tokens.len() < 3 || analysis.is_some() {
                        bail!("{deck} line {}: tran needs a step and a stop time, once", card.line);
                    }
                    analysis = Some(Analysis::Tran { stop: value(deck, card, tokens[2])?, max_step: None });
                }
                "set" if tokens.len() == 2 && matches!(tokens[1], "wr_vecnames" | "wr_singlescale") => {}
                "wrdata" if tokens.len() == 3 && tokens[2] == "all" => write_state = Some(tokens[1].to_string()),
                "optran" => {}
                _ => bail!("{deck} line {}: control command `{}` is not read by the solver", card.line, card.text),
            }
            continue;
        }

        // inside a local subckt
        if let Some(cell) = open.as_mut() {
            if first == ".ends" {
                let cell = open.take().unwrap();
                local.insert(cell.name.to_ascii_lowercase(), cell);
                continue;
            }
            match first.chars().next() {
                Some('n') | Some('m') if tokens.len() >= 6 => {
                    let (length, nfin) = device_params(deck, card, &tokens[6..])?;
                    cell.mosfets.push(Mosfet {
                        name: first.clone(),
                        drain: tokens[1].to_ascii_lowercase(),
                        gate: tokens[2].to_ascii_lowercase(),
                        source: tokens[3].to_ascii_lowercase(),
                        bulk: tokens[4].to_ascii_lowercase(),
                        model: tokens[5].to_ascii_lowercase(),
                        length,
                        nfin,
                    });
                }
                Some('r') if tokens.len() == 4 => cell.resistors.push(Resistor { name: first.clone(), a: tokens[1].to_ascii_lowercase(), b: tokens[2].to_ascii_lowercase(), ohms: value(deck, card, tokens[3])? }),
                Some('c') if tokens.len() == 4 => cell.capacitors.push(Capacitor { name: first.clone(), a: tokens[1].to_ascii_lowercase(), b: tokens[2].to_ascii_lowercase(), farads: value(deck, card, tokens[3])? }),
                _ => bail!("{deck} line {}: card `{}` inside a subckt is not read by the solver", card.line, card.text),
            }
            continue;
        }

        match first.as_str() {
            ".include" | ".inc" => {
                let path = Path::new(tokens.get(1).ok_or_else(|| anyhow!("{deck} line {}: .include without a file", card.line))?.trim_matches('"'));
                if path == sources.kit_netlist || path == sources.kit_dc_netlist {
                    kit_included = true;
                } else if path != sources.model_card {
                    bail!("{deck} line {}: include {} is neither the kit netlist nor the model card", card.line, path.display());
                }
            }
            ".options" | ".option" | ".temp" => {}
            ".param" => {
                for assignment in &tokens[1..] {
                    let (name, text) = assignment.split_once('=').ok_or_else(|| anyhow!("{deck} line {}: `{assignment}` is no assignment", card.line))?;
                    params.insert(name.to_ascii_lowercase(), value(deck, card, text)?);
                }
            }
            ".subckt" => {
                if tokens.len() < 3 {
                    bail!("{deck} line {}: .subckt without ports", card.line);
                }
                open = Some(FlatCell { name: tokens[1].to_string(), ports: tokens[2..].iter().map(|p| p.to_string()).collect(), ..FlatCell::default() });
            }
            ".tran" => {
                if tokens.len() < 3 || analysis.is_some() {
                    bail!("{deck} line {}: .tran needs a step and a stop time, once", card.line);
                }
                let stop = value(deck, card, tokens[2])?;
                let max_step = match tokens.get(4) {
                    Some(token) if !token.eq_ignore_ascii_case("uic") => Some(value(deck, card, token)?),
                    _ => None,
                };
                analysis = Some(Analysis::Tran { stop, max_step });
            }
            ".dc" => {
                if tokens.len() != 5 || analysis.is_some() {
                    bail!("{deck} line {}: the solver reads a one-point .dc only", card.line);
                }
                let (start, stop) = (value(deck, card, tokens[2])?, value(deck, card, tokens[3])?);
                if start != stop {
                    bail!("{deck} line {}: .dc sweeps {start} to {stop}; the solver reads one point", card.line);
                }
                analysis = Some(Analysis::Dc { source: tokens[1].to_string(), value: start });
            }
            ".nodeset" => {
                for assignment in card.text.split_whitespace().skip(1) {
                    let (node, text) = assignment.split_once('=').ok_or_else(|| anyhow!("{deck} line {}: `{assignment}` is no nodeset", card.line))?;
                    let node = node.trim_start_matches("v(").trim_start_matches("V(").trim_end_matches(')');
                    nodesets.push((node.to_ascii_lowercase(), value(deck, card, text)?));
                }
            }
            ".meas" => measures.push((card.line, card.text.clone())),
            ".control" => control = true,
            ".end" => ended = true,
            _ => match first.chars().next() {
                Some('v') if tokens.len() >= 4 => {
                    let rest = after_tokens(&card.text, 3);
                    circuit.add_source(tokens[0], tokens[1], tokens[2], source_wave(deck, card, rest)?).with_context(|| format!("{deck} line {}", card.line))?;
                }
                Some('c') if tokens.len() == 4 => circuit.add_capacitor(tokens[0], tokens[1], tokens[2], value(deck, card, tokens[3])?)?,
                Some('r') if tokens.len() == 4 => circuit.add_resistor(tokens[0], tokens[1], tokens[2], value(deck, card, tokens[3])?)?,
                Some('x') if tokens.len() >= 3 => {
                    let subckt = tokens[tokens.len() - 1];
                    let nodes = &tokens[1..tokens.len() - 1];
                    let flat = match local.get(&subckt.to_ascii_lowercase()) {
                        Some(cell) => std::sync::Arc::new(cell.clone()),
                        None if kit_included => sources.library.flattened(subckt).with_context(|| format!("{deck} line {}", card.line))?,
                        None => bail!("{deck} line {}: subckt {subckt} is not defined", card.line),
                    };
                    if flat.ports.len() != nodes.len() {
                        bail!("{deck} line {}: {} has {} ports, the instance gives {} nodes", card.line, flat.name, flat.ports.len(), nodes.len());
                    }
                    let nets: Vec<(&str, &str)> = flat.ports.iter().map(|p| p.as_str()).zip(nodes.iter().copied()).collect();
                    circuit.add_cell(&tokens[0].to_ascii_lowercase(), &flat, &nets, sources.tables).with_context(|| format!("{deck} line {}", card.line))?;
                }
                _ => bail!("{deck} line {}: card `{}` is not read by the solver", card.line, card.text),
            },
        }
    }
    if open.is_some() {
        bail!("{deck}: a .subckt is not closed");
    }
    if control {
        bail!("{deck}: a .control block is not closed");
    }
    if !ended {
        bail!("{deck}: no .end card");
    }
    let analysis = analysis.ok_or_else(|| anyhow!("{deck}: no .tran or .dc card"))?;
    Ok(Deck { circuit, analysis, params, measures, nodesets, write_state })
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::netlist::parse_text;

    const KIT: &str = "* kit\n.subckt INVx1_ASAP7_75t_R VSS VDD A Y\nR1 A a1 10\nC1 Y VSS 0.1f\n.ends\n";

    fn sources<'a>(library: &'a Library, tables: &'a TableSet) -> Sources<'a> {
        Sources { kit_netlist: Path::new("/k/kit.sp"), kit_dc_netlist: Path::new("/k/kit.dc.sp"), model_card: Path::new("/k/model.pm"), library, tables }
    }

    fn empty_tables() -> TableSet {
        TableSet::load(Path::new("/nonexistent"), "tt", &[]).unwrap()
    }

    const DECK: &str = "* test deck\n.include /k/model.pm\n.include /k/kit.sp\n.options reltol=1e-4\n.param vdd=0.7\nVDD  vdd   0   PWL(0 0 100p 0.7)\nVIN in 0 0\nX1 0 vdd in out INVx1_ASAP7_75t_R\nCLOAD out 0 2.4f\n.tran 0.25p 1.2n 0 0.25p uic\n.meas tran q integ i(VDD) from=10p to=20p\n.end\n";

    #[test]
    fn ledger_style_deck_is_read() {
        let library = parse_text(KIT, "kit.sp").unwrap();
        let tables = empty_tables();
        let deck = read("d", DECK, &sources(&library, &tables)).unwrap();
        assert_eq!(deck.analysis, Analysis::Tran { stop: 1.2e-9, max_step: Some(0.25e-12) });
        assert_eq!(deck.params["vdd"], 0.7);
        assert_eq!(deck.measures.len(), 1);
        assert_eq!(deck.circuit.sources.len(), 2);
        assert_eq!(deck.circuit.resistors.len(), 1);
        assert_eq!(deck.circuit.capacitors.len(), 2);
        assert!(deck.circuit.find("x1.a1").is_ok());
    }

    #[test]
    fn unknown_cards_name_their_line() {
        let library = parse_text(KIT, "kit.sp").unwrap();
        let tables = empty_tables();
        let s = sources(&library, &tables);
        for (from, to, line) in [
            ("CLOAD out 0 2.4f", "LLOAD out 0 1n", "line 9"),
            ("VIN in 0 0", "VIN in 0 SIN(0 1 1g)", "line 7"),
            (".include /k/kit.sp", ".include /k/other.sp", "line 3"),
            (".tran 0.25p 1.2n 0 0.25p uic", ".ac dec 10 1 1g", "line 10"),
            ("CLOAD out 0 2.4f", "CLOAD out 0 2.4q", "line 9"),
        ] {
            let text = DECK.replace(from, to);
            let error = read("d", &text, &s).unwrap_err().to_string();
            assert!(error.contains(&format!("d {line}")), "{to}: {error}");
        }
        assert!(read("d", &DECK.replace(".end\n", ""), &s).unwrap_err().to_string().contains(".end"));
        assert!(read("d", &DECK.replace("X1 0 vdd in out", "X1 0 vdd in"), &s).is_err());
        assert!(read("d", &DECK.replace("INVx1_ASAP7_75t_R\nCLOAD", "NOINV\nCLOAD"), &s).is_err());
    }

    #[test]
    fn control_blocks_hold_known_commands_only() {
        let library = parse_text(KIT, "kit.sp").unwrap();
        let tables = empty_tables();
        let text = DECK.replace(".tran 0.25p 1.2n 0 0.25p uic\n", ".control\ntran 1p 1n 0 1p uic\nset wr_vecnames\nwrdata state.txt all\n.endc\n");
        let deck = read("d", &text, &sources(&library, &tables)).unwrap();
        assert_eq!(deck.analysis, Analysis::Tran { stop: 1e-9, max_step: None });
        assert_eq!(deck.write_state.as_deref(), Some("state.txt"));
        let error = read("d", &text.replace("set wr_vecnames", "alter VIN 0.7"), &sources(&library, &tables)).unwrap_err().to_string();
        assert!(error.contains("d line 12"), "{error}");
        assert!(read("d", &text.replace(".endc\n", ""), &sources(&library, &tables)).is_err());
    }

    #[test]
    fn local_subckts_and_dc_points() {
        let library = parse_text(KIT, "kit.sp").unwrap();
        let tables = empty_tables();
        let text = "* dc\n.subckt pair a b\nR1 a b 5\nC1 a b 1f\n.ends\nVSS vss 0 0\nVA a 0 0.7\nX1 a vss pair\n.nodeset v(x1.a)=0.1\n.dc VSS 0 0 1\n.meas dc v_out max v(a)\n.end\n";
        let deck = read("d", text, &sources(&library, &tables)).unwrap();
        assert_eq!(deck.analysis, Analysis::Dc { source: "VSS".into(), value: 0.0 });
        assert_eq!(deck.nodesets, [("x1.a".to_string(), 0.1)]);
        assert!(read("d", &text.replace(".dc VSS 0 0 1", ".dc VSS 0 1 0.1"), &sources(&library, &tables)).is_err());
        assert!(read("d", &text.replace("R1 a b 5", "Q1 a b 5"), &sources(&library, &tables)).unwrap_err().to_string().contains("d line 3"));
    }
}
