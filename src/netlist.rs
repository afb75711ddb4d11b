// ============================================================================
// netlist.rs : kit SPICE netlist parser and cell flattener
// ============================================================================

use anyhow::{anyhow, bail, Context, Error, Result};
use nom::branch::alt;
use nom::bytes::complete::{tag_no_case, take_till, take_till1};
use nom::character::complete::{alphanumeric1, char, multispace0};
use nom::combinator::{all_consuming, map, opt, recognize, value};
use nom::multi::fold_many0;
use nom::number::complete::recognize_float;
use nom::sequence::{pair, preceded, separated_pair, terminated};
use nom::IResult;
use std::collections::HashMap;
use std::fmt::Display;
use std::fs;
use std::path::Path;

// ----------------------------------------------------------------------------
// Netlist records
// ----------------------------------------------------------------------------

#[derive(Clone, Debug, PartialEq)]
pub struct Mosfet {
    pub name: String,
    pub drain: String,
    pub gate: String,
    pub source: String,
    pub bulk: String,
    pub model: String,
    pub length: f64,
    pub nfin: u32,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Resistor {
    pub name: String,
    pub a: String,
    pub b: String,
    pub ohms: f64,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Capacitor {
    pub name: String,
    pub a: String,
    pub b: String,
    pub farads: f64,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Instance {
    pub name: String,
    pub nodes: Vec<String>,
    pub subckt: String,
    pub line: usize,
}

#[derive(Clone, Debug, Default)]
pub struct Subckt {
    pub name: String,
    pub ports: Vec<String>,
    pub line: usize,
    pub mosfets: Vec<Mosfet>,
    pub resistors: Vec<Resistor>,
    pub capacitors: Vec<Capacitor>,
    pub instances: Vec<Instance>,
}

#[derive(Debug)]
pub struct Library {
    pub file: String,
    subckts: Vec<Subckt>,
    index: HashMap<String, usize>,
    // cells flattened so far, shared by every bench of the run
    flattened: std::sync::Mutex<HashMap<String, std::sync::Arc<FlatCell>>>,
}

impl Clone for Library {
    fn clone(&self) -> Library {
        Library { file: self.file.clone(), subckts: self.subckts.clone(), index: self.index.clone(), flattened: std::sync::Mutex::new(HashMap::new()) }
    }
}

// Node, device and model names are lowercase and hierarchical ('.' between
// levels), while the ports keep the spelling of the kit's .subckt line.
#[derive(Clone, Debug, Default)]
pub struct FlatCell {
    pub name: String,
    pub ports: Vec<String>,
    pub mosfets: Vec<Mosfet>,
    pub resistors: Vec<Resistor>,
    pub capacitors: Vec<Capacitor>,
}

// ----------------------------------------------------------------------------
// Token grammar
// ----------------------------------------------------------------------------

fn scale(input: &str) -> IResult<&str, f64> {
    alt((
        value(1e6, tag_no_case("meg")),
        value(1e12, tag_no_case("t")),
        value(1e9, tag_no_case("g")),
        value(1e3, tag_no_case("k")),
        value(1e-3, tag_no_case("m")),
        value(1e-6, tag_no_case("u")),
        value(1e-9, tag_no_case("n")),
        value(1e-12, tag_no_case("p")),
        value(1e-15, tag_no_case("f")),
    ))(input)
}

fn number(input: &str) -> IResult<&str, f64> {
    let (rest, mantissa) = recognize_float(input)?;
    let (rest, factor) = opt(scale)(rest)?;
    let parsed: f64 = mantissa.parse().map_err(|_| {
        nom::Err::Error(nom::error::Error::new(input, nom::error::ErrorKind::Float))
    })?;
    Ok((rest, parsed * factor.unwrap_or(1.0)))
}

fn word(input: &str) -> IResult<&str, Option<&str>> {
    let annotation = recognize(pair(
        char('$'),
        take_till(|c: char| c.is_ascii_whitespace()),
    ));
    preceded(
        multispace0,
        alt((
            map(annotation, |_| None),
            map(take_till1(|c: char| c.is_ascii_whitespace()), Some),
        )),
    )(input)
}

fn words<'a>(input: &'a str, into: &mut Vec<&'a str>) -> IResult<&'a str, ()> {
    let collect = fold_many0(word, || (), |(), found| into.extend(found));
    all_consuming(terminated(collect, multispace0))(input)
}

fn parameter(input: &str) -> IResult<&str, (&str, f64)> {
    separated_pair(alphanumeric1, char('='), number)(input)
}

pub fn parse_value(token: &str) -> Option<f64> {
    all_consuming(number)(token).ok().map(|(_, parsed)| parsed)
}

// ----------------------------------------------------------------------------
// Logical lines
// ----------------------------------------------------------------------------

struct Card<'a> {
    line: usize,
    words: Vec<&'a str>,
}

fn located(file: &str, line: usize, message: impl Display) -> Error {
    anyhow!("{file}:{line}: {message}")
}

fn cards<'a>(text: &'a str, file: &str) -> Result<Vec<Card<'a>>> {
    let mut cards: Vec<Card<'a>> = Vec::new();
    for (index, raw) in text.lines().enumerate() {
        let line = index + 1;
        let trimmed = raw.trim_start();
        if trimmed.is_empty() || trimmed.starts_with('*') {
            continue;
        }

        let (body, continued) = match trimmed.strip_prefix('+') {
            Some(rest) => (rest, true),
            None => (trimmed, false),
        };
        if continued {
            let card = cards
                .last_mut()
                .ok_or_else(|| located(file, line, "continuation line with no line before it"))?;
            words(body, &mut card.words)
                .map_err(|_| located(file, line, "cannot split line into fields"))?;
        } else {
            let mut fields = Vec::new();
            words(body, &mut fields)
                .map_err(|_| located(file, line, "cannot split line into fields"))?;
            if !fields.is_empty() {
                cards.push(Card {
                    line,
                    words: fields,
                });
            }
        }
    }
    Ok(cards)
}

// ----------------------------------------------------------------------------
// Element lines
// ----------------------------------------------------------------------------

fn mosfet(card: &Card, file: &str) -> Result<Mosfet> {
    let name = card.words[0];
    let fail = |message: String| located(file, card.line, format!("MOSFET {name} {message}"));

    let positional = card.words[1..]
        .iter()
        .take_while(|field| !field.contains('='))
        .count();
    match positional {
        0..=3 => {
            return Err(fail(format!(
                "has {positional} nodes, needs drain, gate, source and bulk"
            )))
        }
        4 => return Err(fail("has no model".to_string())),
        5 => {}
        _ => {
            return Err(fail(format!(
                "has {positional} fields before its parameters, expects 5"
            )))
        }
    }
    let fields = &card.words[1..6];

    let mut length = None;
    let mut nfin = None;
    for token in &card.words[6..] {
        let (key, parsed) = all_consuming(parameter)(token)
            .map(|(_, pair)| pair)
            .map_err(|_| fail(format!("has a garbled parameter `{token}`")))?;
        match key.to_ascii_lowercase().as_str() {
            "l" => length = Some(parsed),
            "nfin" => nfin = Some(parsed),
            _ => {}
        }
    }

    let length = length.ok_or_else(|| fail("has no L=".to_string()))?;
    if !(length > 0.0 && length.is_finite()) {
        return Err(fail(format!(
            "has a gate length {length} that is not positive"
        )));
    }
    let nfin = nfin.ok_or_else(|| fail("has no nfin=".to_string()))?;
    if !(nfin >= 1.0 && nfin.fract() == 0.0 && nfin <= u32::MAX as f64) {
        return Err(fail(format!(
            "has nfin={nfin}, which is not a positive whole number"
        )));
    }

    Ok(Mosfet {
        name: name.to_string(),
        drain: fields[0].to_string(),
        gate: fields[1].to_string(),
        source: fields[2].to_string(),
        bulk: fields[3].to_string(),
        model: fields[4].to_string(),
        length,
        nfin: nfin as u32,
    })
}

fn two_terminal(card: &Card, file: &str, kind: &str) -> Result<(String, String, String, f64)> {
    let name = card.words[0];
    if card.words.len() != 4 {
        bail!(located(
            file,
            card.line,
            format!(
                "{kind} {name} has {} fields, expects name, two nodes and a value",
                card.words.len()
            )
        ));
    }
    let token = card.words[3];
    let parsed = parse_value(token).ok_or_else(|| {
        located(
            file,
            card.line,
            format!("{kind} {name} value `{token}` is not a number"),
        )
    })?;
    Ok((
        name.to_string(),
        card.words[1].to_string(),
        card.words[2].to_string(),
        parsed,
    ))
}

fn instance(card: &Card, file: &str) -> Result<Instance> {
    let name = card.words[0];
    if card.words.len() < 2 {
        bail!(located(
            file,
            card.line,
            format!("instance {name} names no subckt")
        ));
    }
    if let Some(token) = card.words.iter().find(|field| field.contains('=')) {
        bail!(located(
            file,
            card.line,
            format!("instance {name} has a parameter `{token}`, which is not supported")
        ));
    }
    let last = card.words.len() - 1;
    Ok(Instance {
        name: name.to_string(),
        nodes: card.words[1..last]
            .iter()
            .map(|node| node.to_string())
            .collect(),
        subckt: card.words[last].to_string(),
        line: card.line,
    })
}

fn element(card: &Card, file: &str, subckt: &mut Subckt) -> Result<()> {
    let letter = card.words[0]
        .chars()
        .next()
        .unwrap_or(' ')
        .to_ascii_lowercase();
    match letter {
        'm' => subckt.mosfets.push(mosfet(card, file)?),
        'r' => {
            let (name, a, b, ohms) = two_terminal(card, file, "resistor")?;
            if !(ohms > 0.0 && ohms.is_finite()) {
                bail!(located(
                    file,
                    card.line,
                    format!("resistor {name} has {ohms} ohms, must be positive")
                ));
            }
            subckt.resistors.push(Resistor { name, a, b, ohms });
        }
        'c' => {
            let (name, a, b, farads) = two_terminal(card, file, "capacitor")?;
            if !(farads >= 0.0 && farads.is_finite()) {
                bail!(located(
                    file,
                    card.line,
                    format!("capacitor {name} has {farads} F, must not be negative")
                ));
            }
            subckt.capacitors.push(Capacitor { name, a, b, farads });
        }
        'x' => subckt.instances.push(instance(card, file)?),
        _ => bail!(located(
            file,
            card.line,
            format!("unknown element letter `{letter}` in `{}`", card.words[0])
        )),
    }
    Ok(())
}

// ----------------------------------------------------------------------------
// Library
// ----------------------------------------------------------------------------

pub fn parse_library(path: &Path) -> Result<Library> {
    let text = fs::read_to_string(path)
        .with_context(|| format!("cannot read netlist {}", path.display()))?;
    parse_text(&text, &path.display().to_string())
}

pub fn parse_text(text: &str, file_label: &str) -> Result<Library> {
    let file = file_label;
    let mut library = Library {
        file: file.to_string(),
        subckts: Vec::new(),
        index: HashMap::new(),
        flattened: std::sync::Mutex::new(HashMap::new()),
    };
    let mut open: Option<Subckt> = None;

    for card in cards(text, file)? {
        let head = card.words[0];
        if !head.starts_with('.') {
            let subckt = open.as_mut().ok_or_else(|| {
                located(
                    file,
                    card.line,
                    format!("element {head} is outside any .subckt"),
                )
            })?;
            element(&card, file, subckt)?;
            continue;
        }

        match head.to_ascii_lowercase().as_str() {
            ".subckt" => {
                if let Some(outer) = &open {
                    bail!(located(
                        file,
                        card.line,
                        format!("nested .subckt inside {}", outer.name)
                    ));
                }
                let name = *card
                    .words
                    .get(1)
                    .ok_or_else(|| located(file, card.line, ".subckt has no name"))?;
                if let Some(token) = card.words.iter().find(|field| field.contains('=')) {
                    bail!(located(
                        file,
                        card.line,
                        format!(".subckt {name} has a parameter `{token}`, which is not supported")
                    ));
                }
                open = Some(Subckt {
                    name: name.to_string(),
                    ports: card.words[2..]
                        .iter()
                        .map(|port| port.to_string())
                        .collect(),
                    line: card.line,
                    ..Subckt::default()
                });
            }
            ".ends" => {
                let subckt = open
                    .take()
                    .ok_or_else(|| located(file, card.line, ".ends with no open .subckt"))?;
                let key = subckt.name.to_lowercase();
                if let Some(&earlier) = library.index.get(&key) {
                    bail!(located(
                        file,
                        subckt.line,
                        format!(
                            "subckt {} is defined again (first at line {})",
                            subckt.name, library.subckts[earlier].line
                        )
                    ));
                }
                library.index.insert(key, library.subckts.len());
                library.subckts.push(subckt);
            }
            ".end" => break,
            _ => bail!(located(
                file,
                card.line,
                format!("control line {head} is not supported")
            )),
        }
    }

    if let Some(subckt) = open {
        bail!(located(
            file,
            subckt.line,
            format!("subckt {} has no .ends", subckt.name)
        ));
    }

    // Instances are resolved on load, so a broken library fails before any cell is flattened.
    for subckt in &library.subckts {
        for placed in &subckt.instances {
            library.resolve(placed)?;
        }
    }
    Ok(library)
}

impl Library {
    pub fn subckt(&self, name: &str) -> Option<&Subckt> {
        self.index
            .get(&name.to_lowercase())
            .map(|&at| &self.subckts[at])
    }

    pub fn subckts(&self) -> &[Subckt] {
        &self.subckts
    }

    fn resolve(&self, placed: &Instance) -> Result<&Subckt> {
        let child = self.subckt(&placed.subckt).ok_or_else(|| {
            located(
                &self.file,
                placed.line,
                format!(
                    "instance {} uses undefined subckt {}",
                    placed.name, placed.subckt
                ),
            )
        })?;
        if child.ports.len() != placed.nodes.len() {
            bail!(located(
                &self.file,
                placed.line,
                format!(
                    "instance {} has {} nodes but subckt {} (line {}) has {} ports",
                    placed.name,
                    placed.nodes.len(),
                    child.name,
                    child.line,
                    child.ports.len()
                )
            ));
        }
        Ok(child)
    }

    // The flattened cell, made once and then shared
    pub fn flattened(&self, cell: &str) -> Result<std::sync::Arc<FlatCell>> {
        let key = cell.to_ascii_lowercase();
        if let Some(found) = self.flattened.lock().map_err(|_| anyhow!("flattened cells poisoned"))?.get(&key) {
            return Ok(found.clone());
        }
        let flat = std::sync::Arc::new(self.flatten(cell)?);
        self.flattened.lock().map_err(|_| anyhow!("flattened cells poisoned"))?.insert(key, flat.clone());
        Ok(flat)
    }

    pub fn flatten(&self, cell: &str) -> Result<FlatCell> {
        let top = self
            .subckt(cell)
            .ok_or_else(|| anyhow!("cell {cell} is not in {}", self.file))?;
        let mut flat = FlatCell {
            name: top.name.clone(),
            ports: top.ports.clone(),
            ..FlatCell::default()
        };
        let bindings: HashMap<String, String> = top
            .ports
            .iter()
            .map(|port| (port.to_lowercase(), port.to_lowercase()))
            .collect();
        let mut path = vec![top.name.to_lowercase()];
        self.expand(top, "", &bindings, &mut path, &mut flat)?;
        Ok(flat)
    }

    fn expand(
        &self,
        subckt: &Subckt,
        prefix: &str,
        bindings: &HashMap<String, String>,
        path: &mut Vec<String>,
        flat: &mut FlatCell,
    ) -> Result<()> {
        let node = |local: &str| -> String {
            let key = local.to_lowercase();
            if key == "0" {
                return key;
            }
            match bindings.get(&key) {
                Some(outer) => outer.clone(),
                None => format!("{prefix}{key}"),
            }
        };
        let label = |name: &str| format!("{prefix}{}", name.to_lowercase());

        // Devices and parasitics
        for device in &subckt.mosfets {
            flat.mosfets.push(Mosfet {
                name: label(&device.name),
                drain: node(&device.drain),
                gate: node(&device.gate),
                source: node(&device.source),
                bulk: node(&device.bulk),
                model: device.model.to_lowercase(),
                length: device.length,
                nfin: device.nfin,
            });
        }
        for resistor in &subckt.resistors {
            flat.resistors.push(Resistor {
                name: label(&resistor.name),
                a: node(&resistor.a),
                b: node(&resistor.b),
                ohms: resistor.ohms,
            });
        }
        for capacitor in &subckt.capacitors {
            flat.capacitors.push(Capacitor {
                name: label(&capacitor.name),
                a: node(&capacitor.a),
                b: node(&capacitor.b),
                farads: capacitor.farads,
            });
        }

        // Child instances
        for placed in &subckt.instances {
            let child = self.resolve(placed)?;
            let key = child.name.to_lowercase();
            if path.contains(&key) {
                bail!(located(
                    &self.file,
                    placed.line,
                    format!(
                        "instance {} places {} inside itself",
                        placed.name, child.name
                    )
                ));
            }
            let inner: HashMap<String, String> = child
                .ports
                .iter()
                .zip(&placed.nodes)
                .map(|(port, outer)| (port.to_lowercase(), node(outer)))
                .collect();
            path.push(key);
            self.expand(
                child,
                &format!("{}.", label(&placed.name)),
                &inner,
                path,
                flat,
            )?;
            path.pop();
        }
        Ok(())
    }
}

impl FlatCell {
    pub fn geometries(&self) -> Vec<(String, f64)> {
        let mut pairs: Vec<(String, f64)> = self
            .mosfets
            .iter()
            .map(|device| (device.model.clone(), device.length))
            .collect();
        pairs.sort_by(|left, right| left.0.cmp(&right.0).then(left.1.total_cmp(&right.1)));
        pairs.dedup();
        pairs
    }
}

// ----------------------------------------------------------------------------
// Tests
// ----------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;
    use std::path::PathBuf;
    use std::sync::OnceLock;
    use std::time::Instant;

    fn kit_file() -> PathBuf {
        let root =
            std::env::var("PDK_ROOT").expect("PDK_ROOT must be set for the kit netlist tests");
        PathBuf::from(root).join("asap7/netlist/asap7sc7p5t_28_R.sp")
    }

    fn kit() -> &'static Library {
        static LIBRARY: OnceLock<Library> = OnceLock::new();
        LIBRARY.get_or_init(|| {
            let start = Instant::now();
            let library = parse_library(&kit_file()).expect("kit netlist must parse");
            eprintln!(
                "kit netlist parsed in {:.1} ms",
                start.elapsed().as_secs_f64() * 1e3
            );
            library
        })
    }

    fn error_of<T: std::fmt::Debug>(result: Result<T>) -> String {
        format!("{:#}", result.expect_err("expected an error"))
    }

    // Kit netlist

    #[test]
    fn whole_kit_file_parses() {
        let library = kit();
        let total =
            |count: fn(&Subckt) -> usize| library.subckts().iter().map(count).sum::<usize>();
        // grep -c '^\.subckt' ; awk '/^M/' | wc -l ; likewise ^r, ^c, ^x
        assert_eq!(library.subckts().len(), 1853);
        assert_eq!(total(|s| s.mosfets.len()), 3813);
        assert_eq!(total(|s| s.resistors.len()), 44575);
        assert_eq!(total(|s| s.capacitors.len()), 34965);
        assert_eq!(total(|s| s.instances.len()), 1645);
    }

    // Counts by: awk -v c=CELL '/^\.subckt/{s=($2==c || index($2,"PM_" c "%")==1)}
    //   /^\.ends/{s=0} s&&/^M/{m++} s&&/^r/{r++} s&&/^c/{k++} END{print m,r,k}'
    // after checking that every PM_CELL% subckt is placed exactly once.
    #[test]
    fn inverter_flattens() {
        let flat = kit().flatten("INVx1_ASAP7_75t_R").unwrap();
        assert_eq!(flat.ports, ["VSS", "VDD", "A", "Y"]);
        assert_eq!(
            (
                flat.mosfets.len(),
                flat.resistors.len(),
                flat.capacitors.len()
            ),
            (2, 36, 18)
        );
        let m0 = flat.mosfets.iter().find(|m| m.name == "m0").unwrap();
        assert_eq!(
            (m0.model.as_str(), m0.length, m0.nfin),
            ("nmos_rvt", 2e-8, 3)
        );
    }

    #[test]
    fn flip_flop_flattens() {
        let flat = kit().flatten("DFFHQNx1_ASAP7_75t_R").unwrap();
        assert_eq!(flat.ports, ["VSS", "VDD", "CLK", "D", "QN"]);
        assert_eq!(
            (
                flat.mosfets.len(),
                flat.resistors.len(),
                flat.capacitors.len()
            ),
            (24, 386, 400)
        );

        let m0 = &flat.mosfets[0];
        assert_eq!(
            (m0.name.as_str(), m0.drain.as_str(), m0.gate.as_str()),
            ("m0", "vss", "n_m0_g")
        );
        assert_eq!(
            (m0.model.as_str(), m0.length, m0.nfin),
            ("nmos_rvt", 2e-8, 2)
        );
        assert_eq!(
            flat.geometries(),
            [
                ("nmos_rvt".to_string(), 2e-8),
                ("pmos_rvt".to_string(), 2e-8)
            ]
        );

        // r1 8 25 in PM_DFFHQNx1_ASAP7_75t_R%CLK, whose port 8 is bound to N_CLK_8
        let r1 = flat
            .resistors
            .iter()
            .find(|r| r.name == "x_pm_dffhqnx1_asap7_75t_r%clk.r1")
            .unwrap();
        assert_eq!(
            (r1.a.as_str(), r1.b.as_str()),
            ("n_clk_8", "x_pm_dffhqnx1_asap7_75t_r%clk.25")
        );
    }

    #[test]
    fn missing_kit_file_fails() {
        let text = error_of(parse_library(Path::new("/tmp/nokit/asap7sc7p5t_28_R.sp")));
        assert!(text.contains("/tmp/nokit/asap7sc7p5t_28_R.sp"), "{text}");
    }

    #[test]
    fn missing_cell_fails() {
        let text = error_of(kit().flatten("NOCELLx1_ASAP7_75t_R"));
        assert!(
            text.contains("NOCELLx1_ASAP7_75t_R") && text.contains("asap7sc7p5t_28_R.sp"),
            "{text}"
        );
    }

    // Inline netlists

    const PAIR: &str = "\
* two levels
.subckt LEAF vss a B
r1 a 5 2k $w=1e-08
+ $layer=M1
c1 5 VSS 1f
c2 b 0 2f
.ends
.SUBCKT Top VSS VDD IN OUT
M0 out in vss vss nmos_rvt L=2e-08 W=8.1e-08 nfin=3
x_leaf vss IN
+ $X=0.1
+ Out LEAF
.ends
";

    #[test]
    fn values_take_si_suffixes() {
        let cases = [
            ("0.00415199f", 0.00415199e-15),
            ("3.22357", 3.22357),
            ("9.89305e-20", 9.89305e-20),
            ("2MEG", 2e6),
            ("1.5k", 1.5e3),
            ("4m", 4e-3),
            ("3U", 3e-6),
            ("7n", 7e-9),
            ("5p", 5e-12),
        ];
        for (token, expected) in cases {
            let parsed = parse_value(token).unwrap();
            assert!(
                (parsed - expected).abs() <= 1e-12 * expected.abs(),
                "{token} gave {parsed}"
            );
        }
        for token in ["abc", "1.5x", "f", ""] {
            assert_eq!(parse_value(token), None, "{token}");
        }
    }

    #[test]
    fn continuation_and_hierarchy() {
        let flat = parse_text(PAIR, "pair.sp").unwrap().flatten("top").unwrap();
        assert_eq!(flat.ports, ["VSS", "VDD", "IN", "OUT"]);
        let r1 = &flat.resistors[0];
        assert_eq!(
            (r1.name.as_str(), r1.a.as_str(), r1.b.as_str(), r1.ohms),
            ("x_leaf.r1", "in", "x_leaf.5", 2e3)
        );
        let nodes: Vec<(&str, &str)> = flat
            .capacitors
            .iter()
            .map(|c| (c.a.as_str(), c.b.as_str()))
            .collect();
        assert_eq!(nodes, [("x_leaf.5", "vss"), ("out", "0")]);
        assert_eq!(flat.mosfets[0].nfin, 3);
    }

    #[test]
    fn geometries_are_sorted_in_either_order() {
        let mut flat = parse_text(PAIR, "pair.sp").unwrap().flatten("TOP").unwrap();
        let mut longer = flat.mosfets[0].clone();
        longer.length = 3e-8;
        flat.mosfets.insert(0, longer);
        let expected = [
            ("nmos_rvt".to_string(), 2e-8),
            ("nmos_rvt".to_string(), 3e-8),
        ];
        assert_eq!(flat.geometries(), expected);
        flat.mosfets.reverse();
        assert_eq!(flat.geometries(), expected);
    }

    #[test]
    fn garbled_lines_name_their_line() {
        let cases = [
            ("r1 a b abc", "pair.sp:3:", "`abc` is not a number"),
            ("M1 a b c d L=2e-08 nfin=2", "pair.sp:3:", "has no model"),
            ("q1 a b c", "pair.sp:3:", "unknown element letter"),
            ("c1 a b\n+ 1f 2f", "pair.sp:3:", "has 5 fields"),
            ("M1 a b c d nmos_rvt L=2e-08 nfin=2.5", "pair.sp:3:", "not a positive whole number"),
            ("M1 a b c d nmos_rvt L=2e-08 nfin=0", "pair.sp:3:", "not a positive whole number"),
            ("M1 a b c d nmos_rvt L=2e-08", "pair.sp:3:", "has no nfin="),
        ];
        for (line, place, message) in cases {
            let text = format!("* header\n.subckt BAD a b c d\n{line}\n.ends\n");
            let found = error_of(parse_text(&text, "pair.sp"));
            assert!(found.contains(place) && found.contains(message), "{found}");
        }
    }

    #[test]
    fn undefined_subckt_fails() {
        let text = PAIR.replace("+ Out LEAF", "+ Out NOLEAF");
        let found = error_of(parse_text(&text, "pair.sp"));
        assert!(
            found.contains("pair.sp:10:") && found.contains("undefined subckt NOLEAF"),
            "{found}"
        );
    }

    #[test]
    fn port_count_mismatch_fails() {
        for (nodes, count) in [("vss IN", 2), ("vss IN Out extra", 4)] {
            let text = PAIR
                .replace("x_leaf vss IN", &format!("x_leaf {nodes}"))
                .replace("+ Out LEAF", "+ LEAF");
            let found = error_of(parse_text(&text, "pair.sp"));
            assert!(
                found.contains("pair.sp:10:") && found.contains(&format!("has {count} nodes")),
                "{found}"
            );
        }
    }
}
