// ============================================================================
// kitpower.rs : internal power median against the kit's NLDM
// ============================================================================

use crate::liberty::parse::{table_of, Group, Table};
use anyhow::{anyhow, bail, Context, Result};
use std::collections::{BTreeMap, HashMap, HashSet};
use std::fmt::Write as _;

pub const MEDIAN_LIMIT: f64 = 0.40;

// The kit's smallest sums are 0.0033 to 0.0041 fJ (SDFHx1 D with SE and CLK
// high) and the next are 0.0086 fJ and up. The floor is placed in that gap, at
// half the 0.01 fJ band of Liberty energies, because a relative error on a few
// aJ says nothing about the figure.
pub const FLOOR_FJ: f64 = 0.005;

pub const WORST_COUNT: usize = 10;

// upper bounds of the histogram bins, the last bin open
pub const BINS: [f64; 4] = [0.10, 0.20, 0.40, 0.80];

const INDEX_TOLERANCE: f64 = 1e-9;
const SLEW_VARIABLE: &str = "input_transition_time";
const LOAD_VARIABLE: &str = "total_output_net_capacitance";

// ----------------------------------------------------------------------------
// Entries and kit groups
// ----------------------------------------------------------------------------

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum Edge {
    Rise,
    Fall,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash)]
pub enum Rail {
    Vdd,
    Vss,
}

#[derive(Clone, Debug, PartialEq)]
pub struct PowerEntry {
    pub pin: String,
    pub related_pin: Option<String>,
    pub when: Option<String>,
    pub edge: Edge,
    pub slew_ps: f64,
    pub load_ff: Option<f64>,
    pub energy_fj: f64,
}

// Tables are held in ps, fF and fJ whatever the library's units.
#[derive(Clone, Debug, PartialEq)]
pub struct KitGroup {
    pub pin: String,
    pub related_pin: Option<String>,
    pub when: Option<String>,
    pub rail: Rail,
    pub edge: Edge,
    pub template: String,
    pub table: Table,
    pub place: String,
    pub when_place: String,
}

#[derive(Clone, Debug, PartialEq)]
pub struct KitPower {
    pub pin: String,
    pub related_pin: Option<String>,
    pub when: Option<String>,
    pub edge: Edge,
    pub vdd: Table,
    pub vss: Table,
    pub sum: Table,
    pub places: [String; 2],
    pub when_place: String,
}

#[derive(Clone, Debug, PartialEq)]
pub struct KitPoint {
    pub sum_fj: f64,
    pub vdd_fj: f64,
    pub vss_fj: f64,
    pub places: [String; 2],
}

#[derive(Clone, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub enum GroupKind {
    Output { related_pin: String, edge: Edge },
    Hidden { pin: String, edge: Edge },
}

impl Edge {
    pub fn group(self) -> &'static str {
        match self {
            Edge::Rise => "rise_power",
            Edge::Fall => "fall_power",
        }
    }

    pub fn word(self) -> &'static str {
        match self {
            Edge::Rise => "rise",
            Edge::Fall => "fall",
        }
    }
}

impl Rail {
    pub fn name(self) -> &'static str {
        match self {
            Rail::Vdd => "VDD",
            Rail::Vss => "VSS",
        }
    }
}

impl PowerEntry {
    pub fn kind(&self) -> GroupKind {
        match &self.related_pin {
            Some(related_pin) => GroupKind::Output { related_pin: related_pin.clone(), edge: self.edge },
            None => GroupKind::Hidden { pin: self.pin.clone(), edge: self.edge },
        }
    }

    pub fn describe(&self) -> String {
        let mut text = format!("pin {}", self.pin);
        if let Some(related_pin) = &self.related_pin {
            let _ = write!(text, " related to {related_pin}");
        }
        let _ = write!(text, " {}", self.edge.group());
        if let Some(when) = &self.when {
            let _ = write!(text, " when \"{when}\"");
        }
        let _ = write!(text, " at {} ps", self.slew_ps);
        if let Some(load) = self.load_ff {
            let _ = write!(text, " and {load} fF");
        }
        text
    }
}

impl KitGroup {
    pub fn is_scalar(&self) -> bool {
        self.table.index_1.is_empty()
    }
}

impl KitPower {
    pub fn is_scalar(&self) -> bool {
        self.sum.index_1.is_empty()
    }
}

// ----------------------------------------------------------------------------
// Library units
// ----------------------------------------------------------------------------

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Units {
    pub time_ps: f64,
    pub load_ff: f64,
    pub energy_fj: f64,
}

fn scaled(text: &str, suffixes: &[(&str, f64)]) -> Option<f64> {
    let text = text.trim();
    let split = text.find(|c: char| c.is_ascii_alphabetic())?;
    let count: f64 = text[..split].trim().parse().ok().filter(|count: &f64| *count > 0.0)?;
    let unit = text[split..].to_ascii_lowercase();
    suffixes.iter().find(|(suffix, _)| *suffix == unit).map(|(_, scale)| count * scale)
}

pub fn units(lib: &Group) -> Result<Units> {
    let time = lib.text("time_unit")?;
    let time_ps = scaled(&time, &[("fs", 1e-3), ("ps", 1.0), ("ns", 1e3)]);
    let Some(time_ps) = time_ps else {
        bail!("{}: time_unit \"{time}\" is not a time", lib.place(lib.require("time_unit")?.line));
    };

    let load = lib.require("capacitive_load_unit")?;
    let load_text: Vec<String> = load.values.iter().map(|value| value.text().into_owned()).collect();
    let load_ff = match load_text.as_slice() {
        [count, unit] => scaled(&format!("{count}{unit}"), &[("ff", 1.0), ("pf", 1e3)]),
        _ => None,
    };
    let Some(load_ff) = load_ff else {
        bail!(
            "{}: capacitive_load_unit ({}) is not a count and ff or pf",
            lib.place(load.line),
            load_text.join(",")
        );
    };

    let voltage = lib.text("voltage_unit")?;
    let Some(volt) = scaled(&voltage, &[("mv", 1e-3), ("v", 1.0)]) else {
        bail!(
            "{}: voltage_unit \"{voltage}\" is not a voltage",
            lib.place(lib.require("voltage_unit")?.line)
        );
    };

    Ok(Units { time_ps, load_ff, energy_fj: load_ff * volt })
}

// ----------------------------------------------------------------------------
// Kit groups of one cell
// ----------------------------------------------------------------------------

fn power_table(lib: &Group, group: &Group, units: Units) -> Result<Table> {
    let template = group.name();
    let mut table = if template == "scalar" {
        if let Some(index) = group.attribute("index_1").or(group.attribute("index_2")) {
            bail!("{}: scalar {} carries an index", group.place(index.line), group.kind);
        }
        table_of(lib, group)?
    } else {
        let Some(declared) = lib.find("power_lut_template", template) else {
            bail!(
                "{}: {} names template {template}, which the library does not declare",
                group.place(group.line),
                group.kind
            );
        };
        let table = table_of(lib, group)?;
        if table.index_1.is_empty() {
            bail!(
                "{}: {} has no index_1 and its template {template} gives none",
                group.place(group.line),
                group.kind
            );
        }

        // template variables
        let variable_1 = declared.text("variable_1")?;
        if variable_1 != SLEW_VARIABLE {
            let line = declared.require("variable_1")?.line;
            bail!(
                "{}: template {template} variable_1 is {variable_1}, expected {SLEW_VARIABLE}",
                declared.place(line)
            );
        }
        match (declared.attribute("variable_2"), table.index_2.is_empty()) {
            (None, true) => {}
            (Some(attribute), false) => {
                let variable_2 = declared.text("variable_2")?;
                if variable_2 != LOAD_VARIABLE {
                    bail!(
                        "{}: template {template} variable_2 is {variable_2}, expected {LOAD_VARIABLE}",
                        declared.place(attribute.line)
                    );
                }
            }
            (Some(_), true) => {
                bail!(
                    "{}: {} has no index_2 for template {template}'s variable_2",
                    group.place(group.line),
                    group.kind
                )
            }
            (None, false) => {
                bail!(
                    "{}: {} has an index_2 that template {template} names no variable for",
                    group.place(group.line),
                    group.kind
                )
            }
        }
        table
    };

    // ps, fF and fJ
    table.index_1.iter_mut().for_each(|slew| *slew *= units.time_ps);
    table.index_2.iter_mut().for_each(|load| *load *= units.load_ff);
    table.values.iter_mut().flatten().for_each(|value| *value *= units.energy_fj);
    Ok(table)
}

fn optional_text(group: &Group, name: &str) -> Result<Option<String>> {
    match group.attribute(name) {
        Some(_) => Ok(Some(group.text(name)?)),
        None => Ok(None),
    }
}

pub fn kit_groups(lib: &Group, cell: &str) -> Result<Vec<KitGroup>> {
    let units = units(lib)?;
    let cell_group = lib.group("cell", cell)?;
    let mut found = Vec::new();

    for pin in cell_group.children("pin") {
        for power in pin.children("internal_power") {
            let related_pin = optional_text(power, "related_pin")?;
            if let Some(related) = &related_pin {
                if related.split_whitespace().count() != 1 {
                    let line = power.require("related_pin")?.line;
                    bail!("{}: related_pin \"{related}\" must name exactly one pin", power.place(line));
                }
            }
            let when = optional_text(power, "when")?;
            let when_line = power.attribute("when").map_or(power.line, |attribute| attribute.line);

            let rail_text = power.text("related_pg_pin")?;
            let rail = match rail_text.as_str() {
                "VDD" => Rail::Vdd,
                "VSS" => Rail::Vss,
                other => {
                    let line = power.require("related_pg_pin")?.line;
                    bail!("{}: related_pg_pin {other} is neither VDD nor VSS", power.place(line));
                }
            };

            let mut edges = 0;
            for edge in [Edge::Rise, Edge::Fall] {
                let mut tables = power.children(edge.group());
                let Some(group) = tables.next() else { continue };
                if let Some(extra) = tables.next() {
                    bail!("{}: second {} in one internal_power group", extra.place(extra.line), edge.group());
                }
                found.push(KitGroup {
                    pin: pin.name().to_string(),
                    related_pin: related_pin.clone(),
                    when: when.clone(),
                    rail,
                    edge,
                    template: group.name().to_string(),
                    table: power_table(lib, group, units)?,
                    place: group.place(group.line),
                    when_place: power.place(when_line),
                });
                edges += 1;
            }
            if edges == 0 {
                bail!(
                    "{}: internal_power of pin {} holds neither rise_power nor fall_power",
                    power.place(power.line),
                    pin.name()
                );
            }
        }
    }

    if found.is_empty() {
        bail!("{}: cell {cell} has no internal_power group", cell_group.place(cell_group.line));
    }
    Ok(found)
}

// ----------------------------------------------------------------------------
// VDD and VSS pairs
// ----------------------------------------------------------------------------

fn on_grid(point: f64, value: f64) -> bool {
    (point - value).abs() <= INDEX_TOLERANCE * point.abs().max(value.abs())
}

fn same_index(first: &[f64], second: &[f64]) -> bool {
    first.len() == second.len() && first.iter().zip(second).all(|(a, b)| on_grid(*a, *b))
}

fn sum_tables(vdd: &KitGroup, vss: &KitGroup) -> Result<Table> {
    let (first, second) = (&vdd.table, &vss.table);
    if !same_index(&first.index_1, &second.index_1) || !same_index(&first.index_2, &second.index_2) {
        bail!("{}: {} index differs from its VSS partner at {}", vdd.place, vdd.edge.group(), vss.place);
    }
    let values = first
        .values
        .iter()
        .zip(&second.values)
        .map(|(row_vdd, row_vss)| row_vdd.iter().zip(row_vss).map(|(a, b)| a + b).collect())
        .collect();
    Ok(Table { index_1: first.index_1.clone(), index_2: first.index_2.clone(), values })
}

type PairKey = (String, Option<String>, Option<String>, Edge);

pub fn pair_groups(groups: Vec<KitGroup>) -> Result<Vec<KitPower>> {
    let mut order: Vec<PairKey> = Vec::new();
    let mut halves: HashMap<PairKey, [Option<KitGroup>; 2]> = HashMap::new();

    for group in groups {
        let when = group.when.as_deref().map(|text| text.split_whitespace().collect::<Vec<_>>().join(" "));
        let key = (group.pin.clone(), group.related_pin.clone(), when, group.edge);
        let slots = halves.entry(key.clone()).or_insert_with(|| {
            order.push(key);
            [None, None]
        });
        let slot = &mut slots[if group.rail == Rail::Vdd { 0 } else { 1 }];
        if let Some(first) = slot {
            bail!(
                "{}: second {} {} group of pin {}, the first is at {}",
                group.place,
                group.rail.name(),
                group.edge.group(),
                group.pin,
                first.place
            );
        }
        *slot = Some(group);
    }

    let mut pairs = Vec::new();
    for key in order {
        match halves.remove(&key) {
            Some([Some(vdd), Some(vss)]) => pairs.push(KitPower {
                sum: sum_tables(&vdd, &vss)?,
                places: [vdd.place.clone(), vss.place.clone()],
                when_place: vdd.when_place.clone(),
                pin: vdd.pin,
                related_pin: vdd.related_pin,
                when: vdd.when,
                edge: vdd.edge,
                vdd: vdd.table,
                vss: vss.table,
            }),
            Some([Some(alone), None]) | Some([None, Some(alone)]) => {
                let partner = if alone.rail == Rail::Vdd { Rail::Vss } else { Rail::Vdd };
                bail!(
                    "{}: {} {} group of pin {} has no {} partner",
                    alone.place,
                    alone.rail.name(),
                    alone.edge.group(),
                    alone.pin,
                    partner.name()
                );
            }
            _ => unreachable!("every key holds at least one group"),
        }
    }
    Ok(pairs)
}

pub fn kit_power(lib: &Group, cell: &str) -> Result<Vec<KitPower>> {
    pair_groups(kit_groups(lib, cell)?)
}

// ----------------------------------------------------------------------------
// When conditions
// ----------------------------------------------------------------------------

// A condition is read as an AND of literals, so "(D * QN)" and "D & QN" give
// the same set. Parentheses are dropped, and OR, XOR and postfix NOT are
// refused because a set of literals cannot hold them.
pub fn literals(when: &str) -> std::result::Result<BTreeMap<String, bool>, String> {
    let mut found = BTreeMap::new();
    let mut depth = 0usize;
    let mut want_literal = true;
    let mut chars = when.char_indices().peekable();
    let is_name = |c: char| c.is_ascii_alphanumeric() || c == '_';

    while let Some((at, c)) = chars.next() {
        let column = at + 1;
        match c {
            c if c.is_whitespace() => {}
            '(' if want_literal => depth += 1,
            ')' if !want_literal && depth > 0 => depth -= 1,
            '*' | '&' if !want_literal => want_literal = true,
            c if want_literal && (c == '!' || is_name(c)) => {
                let level = c != '!';
                let mut name = if level { c.to_string() } else { String::new() };
                while let Some(&(_, next)) = chars.peek() {
                    if !is_name(next) {
                        break;
                    }
                    name.push(next);
                    chars.next();
                }
                if name.is_empty() {
                    return Err(format!("'!' at column {column} is not followed by a pin name"));
                }
                if found.insert(name.clone(), level) == Some(!level) {
                    return Err(format!("{name} is required both high and low"));
                }
                want_literal = false;
            }
            '+' | '|' | '^' | '\'' => {
                return Err(format!(
                    "operator '{c}' at column {column} is not read, only AND ('*', '&') and NOT ('!') are"
                ))
            }
            other => return Err(format!("'{other}' at column {column} is out of place")),
        }
    }

    if depth != 0 {
        return Err("a parenthesis is never closed".to_string());
    }
    if want_literal {
        let problem = if found.is_empty() { "names no pin" } else { "ends with an operator" };
        return Err(problem.to_string());
    }
    Ok(found)
}

// The kit writes some conditions as an OR ('+', '|') of AND terms, as in
// SDFHx1's "(CLK * D) + (CLK * !D * SI)"; each term is read by literals()
pub fn terms(when: &str) -> std::result::Result<Vec<BTreeMap<String, bool>>, String> {
    let mut parts = Vec::new();
    let mut depth = 0i32;
    let mut start = 0;
    for (at, c) in when.char_indices() {
        match c {
            '(' => depth += 1,
            ')' => depth -= 1,
            '+' | '|' if depth == 0 => {
                parts.push((start, &when[start..at]));
                start = at + 1;
            }
            _ => {}
        }
    }
    parts.push((start, &when[start..]));
    parts
        .into_iter()
        .map(|(offset, term)| literals(term).map_err(|problem| format!("term {} (from column {}): {problem}", term.trim(), offset + 1)))
        .collect()
}

fn implies(entry: &BTreeMap<String, bool>, kit: &BTreeMap<String, bool>) -> bool {
    kit.iter().all(|(name, level)| entry.get(name) == Some(level))
}

fn implies_any(entry: &BTreeMap<String, bool>, kit: &[BTreeMap<String, bool>]) -> bool {
    kit.iter().any(|term| implies(entry, term))
}

fn entry_literals(entry: &PowerEntry) -> Result<BTreeMap<String, bool>> {
    match &entry.when {
        Some(when) => {
            literals(when).map_err(|problem| anyhow!("entry {}: when \"{when}\" {problem}", entry.describe()))
        }
        None => Ok(BTreeMap::new()),
    }
}

// ----------------------------------------------------------------------------
// Matching an entry to a kit table
// ----------------------------------------------------------------------------

fn grid_position(index: &[f64], value: f64) -> Option<usize> {
    index.iter().position(|point| on_grid(*point, value))
}

fn list(values: &[f64]) -> String {
    values.iter().map(f64::to_string).collect::<Vec<_>>().join(", ")
}

// Scalar tables are never candidates. The kit writes a scalar on an input pin
// for an edge that moves the output, because that event is booked on the
// output pin, and every entry names an index point that a scalar lacks. An
// entry that reaches only scalar tables fails and names them.
pub fn kit_point(tables: &[KitPower], entry: &PowerEntry) -> Result<KitPoint> {
    let (indexed, scalar) = candidates(tables, entry)?;
    kit_point_of(&indexed, &scalar, entry)
}

// Tables whose pin, related pin, edge and condition fit the entry, indexed
// and scalar apart
fn candidates<'a>(tables: &'a [KitPower], entry: &PowerEntry) -> Result<(Vec<&'a KitPower>, Vec<&'a KitPower>)> {
    let wanted = entry_literals(entry)?;
    let mut indexed = Vec::new();
    let mut scalar = Vec::new();
    for table in tables {
        if table.pin != entry.pin || table.related_pin != entry.related_pin || table.edge != entry.edge {
            continue;
        }
        let kit = match &table.when {
            Some(when) => terms(when)
                .map_err(|problem| anyhow!("{}: when \"{when}\" {problem}", table.when_place))?,
            None => vec![BTreeMap::new()],
        };
        if implies_any(&wanted, &kit) {
            if table.is_scalar() {
                scalar.push(table)
            } else {
                indexed.push(table)
            }
        }
    }
    Ok((indexed, scalar))
}

// The kit point of an entry, or none where the kit's only table is a scalar.
// The kit books the clock gate's GCLK rise as a scalar on the output and its
// energy under CLK's own pin, which has no load axis, so such an entry has no
// table to be held to.
fn indexed_point(tables: &[KitPower], entry: &PowerEntry) -> Result<Option<KitPoint>> {
    let (indexed, scalar) = candidates(tables, entry)?;
    if indexed.is_empty() && !scalar.is_empty() {
        return Ok(None);
    }
    kit_point_of(&indexed, &scalar, entry).map(Some)
}

fn kit_point_of(indexed: &[&KitPower], scalar: &[&KitPower], entry: &PowerEntry) -> Result<KitPoint> {
    let table = match indexed {
        [table] => *table,
        [] if !scalar.is_empty() => {
            let places: Vec<&str> = scalar.iter().map(|table| table.places[0].as_str()).collect();
            bail!(
                "entry {}: the kit gives only a scalar {} here ({}), because the edge moves the output and is booked on the output pin",
                entry.describe(),
                entry.edge.group(),
                places.join(", ")
            );
        }
        [] => bail!("entry {}: no kit table of the cell matches", entry.describe()),
        several => {
            let places: Vec<&str> = several.iter().map(|table| table.places[0].as_str()).collect();
            bail!("entry {}: {} kit tables match ({})", entry.describe(), several.len(), places.join(", "));
        }
    };

    // index point
    let place = &table.places[0];
    let row = grid_position(&table.sum.index_1, entry.slew_ps).ok_or_else(|| {
        anyhow!(
            "entry {}: slew is not on index_1 ({}) of the kit table at {place}",
            entry.describe(),
            list(&table.sum.index_1)
        )
    })?;
    let (row, column) = match (entry.load_ff, table.sum.index_2.is_empty()) {
        (None, true) => (0, row),
        (Some(load), false) => {
            let column = grid_position(&table.sum.index_2, load).ok_or_else(|| {
                anyhow!(
                    "entry {}: load is not on index_2 ({}) of the kit table at {place}",
                    entry.describe(),
                    list(&table.sum.index_2)
                )
            })?;
            (row, column)
        }
        (None, false) => {
            bail!("entry {}: no load, but the kit table at {place} has index_2", entry.describe())
        }
        (Some(_), true) => {
            bail!("entry {}: a load, but the kit table at {place} has no index_2", entry.describe())
        }
    };

    Ok(KitPoint {
        sum_fj: table.sum.values[row][column],
        vdd_fj: table.vdd.values[row][column],
        vss_fj: table.vss.values[row][column],
        places: table.places.clone(),
    })
}

// ----------------------------------------------------------------------------
// Rails of the output entries
// ----------------------------------------------------------------------------

#[derive(Clone, Debug, PartialEq)]
pub struct RailSplit {
    pub entry: PowerEntry,
    pub kit: KitPoint,
}

// Output entries with their kit rails; an entry whose only kit table is a
// scalar is passed over, as compare() passes it
pub fn rail_split(lib: &Group, cell: &str, entries: &[PowerEntry]) -> Result<Vec<RailSplit>> {
    let tables = kit_power(lib, cell)?;
    let mut found = Vec::new();
    for entry in entries.iter().filter(|entry| entry.related_pin.is_some()) {
        if let Some(kit) = indexed_point(&tables, entry).with_context(|| format!("cell {cell}"))? {
            found.push(RailSplit { entry: entry.clone(), kit });
        }
    }
    Ok(found)
}

// ----------------------------------------------------------------------------
// Comparison and statistics
// ----------------------------------------------------------------------------

#[derive(Clone, Debug, PartialEq)]
pub struct CellEntries {
    pub cell: String,
    pub entries: Vec<PowerEntry>,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Compared {
    pub cell: String,
    pub entry: PowerEntry,
    pub kit_fj: f64,
    pub relative: Option<f64>,
}

#[derive(Clone, Debug, PartialEq)]
pub struct CellMedian {
    pub cell: String,
    pub entries: usize,
    pub below_floor: usize,
    pub median: f64,
}

#[derive(Clone, Debug, PartialEq)]
pub struct KindMedian {
    pub kind: GroupKind,
    pub entries: usize,
    pub median: Option<f64>,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Summary {
    pub compared: Vec<Compared>,
    // entries whose only kit table is a scalar, which are not compared
    pub scalar_only: usize,
    pub cells: Vec<CellMedian>,
    pub median: f64,
    pub below_floor: usize,
    pub worst: Vec<Compared>,
}

impl Compared {
    pub fn new(cell: &str, entry: &PowerEntry, kit_fj: f64) -> Compared {
        let relative = (kit_fj.abs() >= FLOOR_FJ).then(|| (entry.energy_fj - kit_fj).abs() / kit_fj.abs());
        Compared { cell: cell.to_string(), entry: entry.clone(), kit_fj, relative }
    }
}

pub fn median(values: &[f64]) -> Option<f64> {
    if values.is_empty() || values.iter().any(|value| value.is_nan()) {
        return None;
    }
    let mut sorted = values.to_vec();
    sorted.sort_by(f64::total_cmp);
    let middle = sorted.len() / 2;
    if sorted.len() % 2 == 1 {
        Some(sorted[middle])
    } else {
        Some((sorted[middle - 1] + sorted[middle]) / 2.0)
    }
}

pub fn bin(relative: f64) -> usize {
    BINS.iter().position(|upper| relative <= *upper).unwrap_or(BINS.len())
}

pub fn compare(lib: &Group, cells: &[CellEntries]) -> Result<Summary> {
    let mut compared = Vec::new();
    let mut scalar_only = 0;
    for cell in cells {
        let tables = kit_power(lib, &cell.cell)?;
        let mut seen = HashSet::new();
        for entry in &cell.entries {
            let context = || format!("cell {}", cell.cell);
            if !entry.energy_fj.is_finite() {
                bail!("cell {}: entry {} has energy {}", cell.cell, entry.describe(), entry.energy_fj);
            }
            let key = (
                entry.pin.clone(),
                entry.related_pin.clone(),
                entry_literals(entry).with_context(context)?,
                entry.edge,
                entry.slew_ps.to_bits(),
                entry.load_ff.map(f64::to_bits),
            );
            if !seen.insert(key) {
                bail!("cell {}: entry {} is given twice", cell.cell, entry.describe());
            }
            match indexed_point(&tables, entry).with_context(context)? {
                Some(kit) => compared.push(Compared::new(&cell.cell, entry, kit.sum_fj)),
                None => scalar_only += 1,
            }
        }
    }
    let mut summary = summarise(compared)?;
    summary.scalar_only = scalar_only;
    Ok(summary)
}

pub fn summarise(compared: Vec<Compared>) -> Result<Summary> {
    if compared.is_empty() {
        bail!("no internal power entries to compare with the kit");
    }

    // per cell, in the order given
    let mut names: Vec<&str> = Vec::new();
    for item in &compared {
        if !names.contains(&item.cell.as_str()) {
            names.push(&item.cell);
        }
    }
    let mut cells = Vec::new();
    for name in names {
        let items: Vec<&Compared> = compared.iter().filter(|item| item.cell == name).collect();
        let errors: Vec<f64> = items.iter().filter_map(|item| item.relative).collect();
        let median = median(&errors).ok_or_else(|| {
            anyhow!(
                "cell {name}: no entry has a kit value of {FLOOR_FJ} fJ or more, so no median can be taken"
            )
        })?;
        cells.push(CellMedian {
            cell: name.to_string(),
            entries: items.len(),
            below_floor: items.len() - errors.len(),
            median,
        });
    }

    // library
    let errors: Vec<f64> = compared.iter().filter_map(|item| item.relative).collect();
    let median = median(&errors).ok_or_else(|| anyhow!("the median of all entries cannot be taken"))?;
    let mut ranked: Vec<(f64, &Compared)> =
        compared.iter().filter_map(|item| item.relative.map(|relative| (relative, item))).collect();
    ranked.sort_by(|a, b| b.0.total_cmp(&a.0));
    let worst = ranked.into_iter().take(WORST_COUNT).map(|(_, item)| item.clone()).collect();

    Ok(Summary { below_floor: compared.len() - errors.len(), compared, cells, median, worst, scalar_only: 0 })
}

impl Summary {
    pub fn passed(&self) -> bool {
        self.median <= MEDIAN_LIMIT && self.cells.iter().all(|cell| cell.median <= MEDIAN_LIMIT)
    }

    pub fn verdict(&self) -> Result<()> {
        let mut misses: Vec<String> = self
            .cells
            .iter()
            .filter(|cell| cell.median > MEDIAN_LIMIT)
            .map(|cell| format!("{} {:.1}%", cell.cell, 100.0 * cell.median))
            .collect();
        if self.median > MEDIAN_LIMIT {
            misses.push(format!("all cells {:.1}%", 100.0 * self.median));
        }
        if !misses.is_empty() {
            bail!(
                "internal power median against the kit is above {:.0}%: {}",
                100.0 * MEDIAN_LIMIT,
                misses.join(", ")
            );
        }
        Ok(())
    }

    pub fn histogram(&self) -> [usize; 5] {
        let mut counts = [0; 5];
        for relative in self.compared.iter().filter_map(|item| item.relative) {
            counts[bin(relative)] += 1;
        }
        counts
    }

    pub fn kinds(&self) -> Vec<KindMedian> {
        let mut groups: BTreeMap<GroupKind, (usize, Vec<f64>)> = BTreeMap::new();
        for item in &self.compared {
            let slot = groups.entry(item.entry.kind()).or_default();
            slot.0 += 1;
            slot.1.extend(item.relative);
        }
        groups
            .into_iter()
            .map(|(kind, (entries, errors))| KindMedian { kind, entries, median: median(&errors) })
            .collect()
    }
}

// ----------------------------------------------------------------------------
// Report section
// ----------------------------------------------------------------------------

fn percent(value: f64) -> String {
    format!("{:.1}%", 100.0 * value)
}

fn counted(count: usize, one: &str, many: &str) -> String {
    format!("{count} {}", if count == 1 { one } else { many })
}

fn entry_row(item: &Compared, with_error: bool) -> String {
    let entry = &item.entry;
    let mut row = format!(
        "| {} | {} | {} | {} | {} | {} | {} | {:.4} | {:.4} |",
        item.cell,
        entry.pin,
        entry.related_pin.as_deref().unwrap_or("-"),
        entry.when.as_deref().unwrap_or("-"),
        entry.edge.word(),
        entry.slew_ps,
        entry.load_ff.map_or("-".to_string(), |load| load.to_string()),
        entry.energy_fj,
        item.kit_fj
    );
    if with_error {
        let _ = write!(row, " {} |", item.relative.map_or("-".to_string(), percent));
    }
    row
}

const ENTRY_HEADING: &str =
    "| Cell | Pin | Related pin | When | Edge | Slew (ps) | Load (fF) | Own (fJ) | Kit sum (fJ) |";

// The reason paragraph is measured elsewhere and passed in, because the
// report must give one with the median.
// `written` is the same comparison with the entries booked as the written
// groups book them
pub fn markdown(summary: &Summary, written: &Summary, section: usize, reason: &str) -> Result<String> {
    if reason.trim().is_empty() {
        bail!("the internal power section needs a measured reason for the median");
    }
    let limit = percent(MEDIAN_LIMIT);
    let verdict = if summary.passed() { "passes" } else { "fails" };
    if written.compared.len() != summary.compared.len() || written.cells.len() != summary.cells.len() {
        bail!("the written groups were compared over {} entries of {} cells, the rail-averaged booking over {} of {}", written.compared.len(), written.cells.len(), summary.compared.len(), summary.cells.len());
    }
    let kit_count = summary.compared.len() - summary.below_floor;
    let mut out = String::new();

    writeln!(out, "## {section}. Internal power against the kit\n")?;
    writeln!(
        out,
        "The median relative error of internal power in the kit's rail-averaged booking, V (q_vdd + q_vss) / 2 less leakage times window and C V^2 / 2 of the load, against the sum of the kit's VDD and VSS groups is {} over {} of {}. The limit is {limit} for every cell and for all cells together, and the check {verdict}. This median is not the written groups' agreement with the kit, because the written groups book V q_vdd less leakage times window and, where the cell charges the load, C V^2. Read against the same kit sums over the same entries, the written groups' median relative error is {}, and per cell as below; it is reported, not held to the limit.\n",
        percent(summary.median),
        counted(kit_count, "entry", "entries"),
        counted(summary.cells.len(), "cell", "cells"),
        percent(written.median)
    )?;
    writeln!(out, "{}\n", reason.trim())?;

    // cells
    writeln!(out, "The median of each cell is given below, rail-averaged and as written.\n")?;
    writeln!(out, "| Cell | Entries | Below floor | Median | Median of the written groups |\n|---|---|---|---|---|")?;
    for (cell, as_written) in summary.cells.iter().zip(&written.cells) {
        if cell.cell != as_written.cell {
            bail!("cells out of order between the bookings: {} and {}", cell.cell, as_written.cell);
        }
        writeln!(
            out,
            "| {} | {} | {} | {} | {} |",
            cell.cell,
            cell.entries,
            cell.below_floor,
            percent(cell.median),
            percent(as_written.median)
        )?;
    }

    // histogram
    writeln!(out, "\nThe relative error of the entries above the floor is distributed as below.\n")?;
    writeln!(out, "| Relative error | Entries |\n|---|---|")?;
    let labels = ["0 to 10%", "10 to 20%", "20 to 40%", "40 to 80%", "above 80%"];
    for (label, count) in labels.iter().zip(summary.histogram()) {
        writeln!(out, "| {label} | {count} |")?;
    }

    // group kinds
    writeln!(out, "\nThe median of each group kind is given below.\n")?;
    writeln!(out, "| Group | Pin | Edge | Entries | Median |\n|---|---|---|---|---|")?;
    for kind in summary.kinds() {
        let (group, pin, edge) = match &kind.kind {
            GroupKind::Output { related_pin, edge } => ("output, related to", related_pin, edge),
            GroupKind::Hidden { pin, edge } => ("hidden, on", pin, edge),
        };
        let median = kind.median.map_or("below floor".to_string(), percent);
        writeln!(out, "| {group} | {pin} | {} | {} | {median} |", edge.word(), kind.entries)?;
    }

    // worst entries
    writeln!(out, "\nThe largest errors are listed below.\n")?;
    writeln!(out, "{ENTRY_HEADING} Error |\n|---|---|---|---|---|---|---|---|---|---|")?;
    for item in &summary.worst {
        writeln!(out, "{}", entry_row(item, true))?;
    }

    // floor
    match summary.below_floor {
        0 => writeln!(out, "\nNo entry has a kit sum below the {FLOOR_FJ} fJ floor.")?,
        count => {
            writeln!(
                out,
                "\n{} left out of the medians, because the kit's sum is below {FLOOR_FJ} fJ. The list is given below.\n",
                if count == 1 { "One entry is".to_string() } else { format!("{count} entries are") }
            )?;
            writeln!(out, "{ENTRY_HEADING}\n|---|---|---|---|---|---|---|---|---|")?;
            for item in summary.compared.iter().filter(|item| item.relative.is_none()) {
                writeln!(out, "{}", entry_row(item, false))?;
            }
        }
    }
    if summary.scalar_only > 0 {
        writeln!(
            out,
            "\n{} entries are not compared, because the kit's only table for them is a scalar: it books the clock gate's GCLK rise on CLK's own pin, which has no load axis.",
            summary.scalar_only
        )?;
    }
    Ok(out)
}

// ----------------------------------------------------------------------------
// Tests
// ----------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;
    use crate::liberty::parse::{parse_library, read_library, Value};
    use std::fs;
    use std::sync::OnceLock;

    const CASE: &str = concat!(env!("CARGO_MANIFEST_DIR"), "/tests/cases/two_group_power.lib");
    const CELL: &str = "TWOGROUP_nokit";
    const DFF: &str = "DFFHQNx1_ASAP7_75t_R";
    const LATCH: &str = "DHLx1_ASAP7_75t_R";

    fn kit() -> &'static Group {
        static KIT: OnceLock<Group> = OnceLock::new();
        KIT.get_or_init(|| {
            let flow = std::env::var("FLOW_HOME").expect("FLOW_HOME is not set");
            read_library(format!("{flow}/platforms/asap7/lib/NLDM/asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib"))
                .unwrap()
        })
    }

    fn case_text() -> String {
        fs::read_to_string(CASE).unwrap()
    }

    fn line_of(text: &str, needle: &str) -> usize {
        text.lines().position(|line| line.contains(needle)).expect(needle) + 1
    }

    // error of the case with one edit, read as garbled.lib
    fn edited_error(from: &str, to: &str) -> (String, String) {
        let text = case_text();
        assert!(text.contains(from), "{from}");
        let edited = text.replacen(from, to, 1);
        let error = parse_library(&edited, "garbled.lib").and_then(|lib| kit_power(&lib, CELL)).unwrap_err();
        (format!("{error:#}"), edited)
    }

    fn entry(
        pin: &str,
        related_pin: Option<&str>,
        when: Option<&str>,
        edge: Edge,
        slew_ps: f64,
        load_ff: Option<f64>,
        energy_fj: f64,
    ) -> PowerEntry {
        PowerEntry {
            pin: pin.to_string(),
            related_pin: related_pin.map(str::to_string),
            when: when.map(str::to_string),
            edge,
            slew_ps,
            load_ff,
            energy_fj,
        }
    }

    // own figures equal to the VDD plus VSS sums of the case, as literals
    fn case_entries() -> Vec<PowerEntry> {
        let mut entries = Vec::new();
        let output =
            [(Edge::Rise, [[0.915, 0.953], [0.986, 1.029]]), (Edge::Fall, [[0.884, 0.899], [0.933, 0.967]])];
        for (edge, rows) in output {
            for (row, slew) in [10.0, 40.0].into_iter().enumerate() {
                for (column, load) in [1.0, 4.0].into_iter().enumerate() {
                    entries.push(entry("Q", Some("CLK"), None, edge, slew, Some(load), rows[row][column]));
                }
            }
        }
        for (edge, values) in [(Edge::Rise, [0.031, 0.026]), (Edge::Fall, [-0.020, -0.024])] {
            for (slew, energy) in [10.0, 40.0].into_iter().zip(values) {
                entries.push(entry("D", None, Some("!CLK & Q"), edge, slew, None, energy));
            }
        }
        entries
    }

    fn case_cells() -> Vec<CellEntries> {
        vec![CellEntries { cell: CELL.to_string(), entries: case_entries() }]
    }

    // the case as it reads against VDD alone
    fn zero_vss(group: &mut Group) {
        let vss =
            group.kind == "internal_power" && group.text("related_pg_pin").is_ok_and(|rail| rail == "VSS");
        for child in &mut group.groups {
            if vss {
                for attribute in child.attributes.iter_mut().filter(|attribute| attribute.name == "values") {
                    for value in &mut attribute.values {
                        let count = value.text().split(',').count();
                        *value = Value::Text(vec!["0"; count].join(", "));
                    }
                }
            }
            zero_vss(child);
        }
    }

    fn compared(cell: &str, ours: f64, kit: f64) -> Compared {
        Compared::new(cell, &entry("D", None, Some("CLK"), Edge::Rise, 10.0, None, ours), kit)
    }

    // ------------------------------------------------------------------------
    // Case library
    // ------------------------------------------------------------------------

    #[test]
    fn case_groups_and_pairs() {
        let lib = read_library(CASE).unwrap();
        let groups = kit_groups(&lib, CELL).unwrap();
        assert_eq!(groups.len(), 8);
        let pairs = kit_power(&lib, CELL).unwrap();
        assert_eq!(pairs.len(), 4);

        let rise = &pairs[0];
        assert_eq!(
            (rise.pin.as_str(), rise.related_pin.as_deref(), rise.edge),
            ("Q", Some("CLK"), Edge::Rise)
        );
        assert_eq!((rise.sum.index_1.clone(), rise.sum.index_2.clone()), (vec![10.0, 40.0], vec![1.0, 4.0]));
        assert!((rise.sum.values[1][0] - 0.986).abs() < 1e-12);
        let fall = &pairs[1];
        assert!((fall.sum.values[0][1] - 0.899).abs() < 1e-12);
        assert!(fall.places[0].ends_with(&format!(":{}", line_of(&case_text(), "fall_power"))));

        let hidden = &pairs[2];
        assert_eq!(
            (hidden.pin.as_str(), hidden.when.as_deref(), hidden.related_pin.clone()),
            ("D", Some("(!CLK * Q)"), None)
        );
        assert!(hidden.sum.index_2.is_empty());
        assert!((hidden.sum.values[0][0] - 0.031).abs() < 1e-12);
        assert_eq!((hidden.vdd.values[0][0], hidden.vss.values[0][0]), (-0.041, 0.072));
    }

    #[test]
    fn case_sum_passes() {
        let summary = compare(&read_library(CASE).unwrap(), &case_cells()).unwrap();
        assert_eq!((summary.compared.len(), summary.below_floor), (12, 0));
        assert!(summary.median < 1e-12, "{}", summary.median);
        assert!(summary.passed());
        summary.verdict().unwrap();
        assert_eq!(summary.histogram(), [12, 0, 0, 0, 0]);
    }

    #[test]
    fn case_against_vdd_alone_fails() {
        let mut lib = read_library(CASE).unwrap();
        zero_vss(&mut lib);
        let summary = compare(&lib, &case_cells()).unwrap();

        // VSS over VDD at every point, median of the sixth and seventh of twelve
        let expected = (0.494 / 0.405 + 0.503 / 0.412) / 2.0;
        assert!((summary.median - expected).abs() < 1e-9, "{} {expected}", summary.median);
        assert!(summary.median > MEDIAN_LIMIT && !summary.passed());
        let message = format!("{:#}", summary.verdict().unwrap_err());
        assert!(message.contains("TWOGROUP_nokit 122.0%"), "{message}");
        assert_eq!(summary.histogram(), [0, 0, 0, 0, 12]);
    }

    #[test]
    fn rail_split_gives_both_groups() {
        let lib = read_library(CASE).unwrap();
        let split = rail_split(&lib, CELL, &case_entries()).unwrap();
        assert_eq!(split.len(), 8);
        assert!(split.iter().all(|point| point.entry.related_pin.is_some()));
        let corner = &split[3];
        assert_eq!((corner.entry.slew_ps, corner.entry.load_ff), (40.0, Some(4.0)));
        assert_eq!((corner.kit.vdd_fj, corner.kit.vss_fj), (0.468, 0.561));
        assert!((corner.kit.sum_fj - 1.029).abs() < 1e-12);
        assert!(rail_split(&lib, CELL, &[entry("Q", Some("CLK"), None, Edge::Rise, 15.0, Some(1.0), 1.0)])
            .is_err());
    }

    #[test]
    fn garbled_case_fails_with_its_line() {
        let (message, text) = edited_error("related_pg_pin : VSS;", "related_pg_pin : VDDX;");
        assert!(
            message.contains(&format!("garbled.lib:{}: related_pg_pin VDDX", line_of(&text, "VDDX"))),
            "{message}"
        );

        // the group opens two lines above its related_pg_pin
        let (message, _) = edited_error("related_pg_pin : VSS;", "");
        let group_line = line_of(&case_text(), "related_pg_pin : VSS;") - 2;
        assert!(message.contains(&format!("garbled.lib:{group_line}:")), "{message}");
        assert!(message.contains("has no attribute related_pg_pin"), "{message}");

        let (message, _) = edited_error(
            "rise_power (passive_power_template_2x1)",
            "rise_power (passive_power_template_2x3)",
        );
        assert!(message.contains("names template passive_power_template_2x3"), "{message}");

        let (message, _) = edited_error("\"0.503, 0.522\"", "\"0.503\"");
        assert!(message.contains("values are not 2 by 2"), "{message}");

        let (message, _) = edited_error(
            "index_2 (\"1, 4\");\n          values ( \\\n            \"0.488",
            "index_2 (\"1, 5\");\n          values ( \\\n            \"0.488",
        );
        assert!(message.contains("fall_power index differs from its VSS partner"), "{message}");

        let (message, _) = edited_error("\"0.412, 0.431\"", "\"0.412, 0.43l\"");
        assert!(message.contains("entry \"0.43l\""), "{message}");

        let (message, _) = edited_error(
            "rise_power (power_template_2x2) {\n          values",
            "rise_power (scalar) {\n          index_1 (\"10\");\n          values",
        );
        assert!(message.contains("scalar rise_power carries an index"), "{message}");

        let (message, _) =
            edited_error("variable_1 : input_transition_time;", "variable_1 : total_output_net_capacitance;");
        assert!(message.contains("variable_1 is total_output_net_capacitance"), "{message}");

        let (message, _) = edited_error("related_pin : \"CLK\";", "related_pin : \"CLK D\";");
        assert!(message.contains("must name exactly one pin"), "{message}");

        let (message, text) = edited_error("time_unit : \"1ps\";", "time_unit : \"1pc\";");
        assert!(
            message.contains(&format!("garbled.lib:{}: time_unit \"1pc\"", line_of(&text, "1pc"))),
            "{message}"
        );
        let (message, _) = edited_error("voltage_unit : \"1V\";\n", "");
        assert!(message.contains("voltage_unit"), "{message}");

        let (message, _) = edited_error("cell (TWOGROUP_nokit)", "cell (OTHER_nokit)");
        assert!(message.contains("has no cell (TWOGROUP_nokit)"), "{message}");

        let missing = format!("{:#}", read_library("nokit/two_group_power.lib").unwrap_err());
        assert!(missing.contains("nokit/two_group_power.lib"), "{missing}");
    }

    #[test]
    fn lone_and_doubled_groups_fail() {
        let text = case_text();
        let start = text.find("      internal_power () {\n        when").unwrap();
        let end = text[start + 10..].find("      internal_power ()").unwrap() + start + 10;
        let vdd_group = &text[start..end];

        let lone = text.replacen(vdd_group, "", 1);
        let error =
            format!("{:#}", kit_power(&parse_library(&lone, "garbled.lib").unwrap(), CELL).unwrap_err());
        assert!(error.contains("VSS rise_power group of pin D has no VDD partner"), "{error}");
        let line = line_of(&lone, "rise_power (passive_power_template_2x1)");
        assert!(error.starts_with(&format!("garbled.lib:{line}:")), "{error}");

        let doubled = text.replacen(vdd_group, &format!("{vdd_group}{vdd_group}"), 1);
        let error =
            format!("{:#}", kit_power(&parse_library(&doubled, "garbled.lib").unwrap(), CELL).unwrap_err());
        assert!(error.contains("second VDD rise_power group of pin D"), "{error}");

        let empty = text.replacen(
            vdd_group,
            "      internal_power () {\n        related_pg_pin : VDD;\n      }\n",
            1,
        );
        let error =
            format!("{:#}", kit_power(&parse_library(&empty, "garbled.lib").unwrap(), CELL).unwrap_err());
        assert!(error.contains("holds neither rise_power nor fall_power"), "{error}");
    }

    #[test]
    fn units_are_read() {
        let lib = read_library(CASE).unwrap();
        assert_eq!(units(&lib).unwrap(), Units { time_ps: 1.0, load_ff: 1.0, energy_fj: 1.0 });
        let text = case_text()
            .replace("\"1ps\"", "\"1ns\"")
            .replace("(1,ff)", "(1,pf)")
            .replace("\"1V\"", "\"1mV\"");
        let scaled = parse_library(&text, "scaled.lib").unwrap();
        assert_eq!(units(&scaled).unwrap(), Units { time_ps: 1000.0, load_ff: 1000.0, energy_fj: 1.0 });
        let pairs = kit_power(&scaled, CELL).unwrap();
        assert_eq!((pairs[0].sum.index_1[1], pairs[0].sum.index_2[1]), (40000.0, 4000.0));
        let nano = text.replace("(1,pf)", "(1,nf)");
        let message = format!("{:#}", units(&parse_library(&nano, "bad.lib").unwrap()).unwrap_err());
        let line = line_of(&nano, "(1,nf)");
        assert!(message.contains(&format!("bad.lib:{line}: capacitive_load_unit (1,nf)")), "{message}");
    }

    // ------------------------------------------------------------------------
    // Kit library
    // ------------------------------------------------------------------------

    #[test]
    fn kit_flip_flop_pairs() {
        let groups = kit_groups(kit(), DFF).unwrap();
        assert_eq!(groups.len(), 28);
        let pairs = kit_power(kit(), DFF).unwrap();
        assert_eq!(pairs.len(), 14);
        assert_eq!(pairs.iter().filter(|pair| pair.is_scalar()).count(), 2);

        let rise = pairs.iter().find(|pair| pair.pin == "QN" && pair.edge == Edge::Rise).unwrap();
        assert_eq!(rise.related_pin.as_deref(), Some("CLK"));
        assert_eq!((rise.vdd.values[0][0], rise.vss.values[0][0]), (0.509235, 0.620513));
        assert!((rise.sum.values[0][0] - 1.129748).abs() < 1e-12);

        let own = entry("CLK", None, Some("!QN & D"), Edge::Rise, 20.0, None, 0.6);
        let point = kit_point(&pairs, &own).unwrap();
        assert_eq!((point.vdd_fj, point.vss_fj), (0.239262, 0.344774));
        assert!(point.places[0].contains("asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib:"));
    }

    #[test]
    fn kit_latch_pairs() {
        let pairs = kit_power(kit(), LATCH).unwrap();
        assert_eq!(pairs.len(), 10);
        let own = entry("Q", Some("D"), None, Edge::Rise, 20.0, Some(2.88), 0.6);
        let point = kit_point(&pairs, &own).unwrap();
        assert_eq!((point.vdd_fj, point.vss_fj), (0.25213, 0.391994));
        let hidden = entry("D", None, Some("!CLK & Q"), Edge::Fall, 5.0, None, 0.0);
        let point = kit_point(&pairs, &hidden).unwrap();
        assert!((point.sum_fj - (0.0431451 - 0.0649134)).abs() < 1e-12);
    }

    #[test]
    fn kit_scalar_groups_are_never_matched() {
        let pairs = kit_power(kit(), DFF).unwrap();
        let moving = entry("CLK", None, Some("D & QN"), Edge::Rise, 20.0, None, 0.0);
        let message = format!("{:#}", kit_point(&pairs, &moving).unwrap_err());
        assert!(message.contains("only a scalar rise_power"), "{message}");
        let fall = entry("CLK", None, Some("D & QN"), Edge::Fall, 20.0, None, 0.0);
        assert!(kit_point(&pairs, &fall).is_ok());
    }

    #[test]
    fn kit_or_condition_matches_any_term() {
        let either = terms("(CLK * D) + (CLK * !D * SI)").unwrap();
        assert_eq!(either.len(), 2);
        assert!(implies_any(&literals("CLK & D & SE & !SI & QN").unwrap(), &either));
        assert!(implies_any(&literals("CLK & !D & SE & SI & QN").unwrap(), &either));
        assert!(!implies_any(&literals("CLK & !D & SE & !SI & QN").unwrap(), &either));
        assert!(!implies_any(&literals("!CLK & D & SE & SI & QN").unwrap(), &either));
        assert_eq!(terms("(ENA) | (!ENA * SE)").unwrap().len(), 2);
        assert!(terms("(D * QN) +").unwrap_err().contains("names no pin"));
        assert!(terms("D + (SE ^ SI)").unwrap_err().contains("operator '^'"));
        // the kit's SDFHx1 SE rise under CLK with D high is one table
        let pairs = kit_power(kit(), "SDFHx1_ASAP7_75t_R").unwrap();
        let select = entry("SE", None, Some("CLK & D & !SI & QN"), Edge::Rise, 20.0, None, 0.5);
        assert!(kit_point(&pairs, &select).is_ok());
    }

    #[test]
    fn clock_gate_entries_find_one_kit_table_each() {
        let pairs = kit_power(kit(), "ICGx1_ASAP7_75t_R").unwrap();
        for (pin, related, when, load) in [
            ("CLK", None, "!ENA & !SE & !GCLK", None),
            ("ENA", None, "CLK & !SE & GCLK", None),
            ("ENA", None, "!CLK & SE & !GCLK", None),
            ("SE", None, "CLK & !ENA & !GCLK", None),
        ] {
            let found = entry(pin, related, Some(when), Edge::Rise, 20.0, load, 0.5);
            assert!(kit_point(&pairs, &found).is_ok(), "{pin} {when}: {:#}", kit_point(&pairs, &found).unwrap_err());
        }
        // the kit books GCLK's fall on GCLK and its rise as a scalar only
        let fall = entry("GCLK", Some("CLK"), Some("ENA & !SE"), Edge::Fall, 20.0, Some(2.88), 0.5);
        assert!(kit_point(&pairs, &fall).is_ok());
        let rise = entry("GCLK", Some("CLK"), Some("ENA & !SE"), Edge::Rise, 20.0, Some(2.88), 0.5);
        let (indexed, scalar) = candidates(&pairs, &rise).unwrap();
        assert!(indexed.is_empty() && !scalar.is_empty());
        let cells = [CellEntries { cell: "ICGx1_ASAP7_75t_R".into(), entries: vec![rise, fall] }];
        let summary = compare(kit(), &cells).unwrap();
        assert_eq!((summary.compared.len(), summary.scalar_only), (1, 1));
        assert_eq!(rail_split(kit(), "ICGx1_ASAP7_75t_R", &cells[0].entries).unwrap().len(), 1);
        // an output arc without its enabling condition matches no kit table
        let bare = entry("GCLK", Some("CLK"), None, Edge::Fall, 20.0, Some(2.88), 0.5);
        assert!(kit_point(&pairs, &bare).is_err());
    }

    // ------------------------------------------------------------------------
    // Matching
    // ------------------------------------------------------------------------

    #[test]
    fn when_literals() {
        let kit_form = literals("(CLK * D * !QN)").unwrap();
        assert_eq!(kit_form, literals("!QN & D & CLK").unwrap());
        assert_eq!(kit_form.get("QN"), Some(&false));
        assert!(implies(&literals("D & !QN & CLK").unwrap(), &literals("(D * !QN)").unwrap()));
        assert!(!implies(&literals("D").unwrap(), &literals("(D * !QN)").unwrap()));
        assert!(!implies(&literals("D & QN").unwrap(), &literals("(D * !QN)").unwrap()));
        assert!(implies(&literals("D").unwrap(), &BTreeMap::new()));

        for (garbled, problem) in [
            ("(ENA) + (!ENA * SE)", "operator '+' at column 7"),
            ("D ^ QN", "operator '^'"),
            ("D'", "operator '''"),
            ("D | QN", "operator '|'"),
            ("!(D * QN)", "'!' at column 1 is not followed"),
            ("D QN", "'Q' at column 3 is out of place"),
            ("D &", "ends with an operator"),
            ("", "names no pin"),
            ("(D * QN", "never closed"),
            ("D * QN)", "')' at column 7 is out of place"),
            ("D & !D", "D is required both high and low"),
            ("D = 1", "'=' at column 3"),
        ] {
            let error = literals(garbled).unwrap_err();
            assert!(error.contains(problem), "{garbled}: {error}");
        }
    }

    #[test]
    fn matching_faults_fail() {
        let pairs = kit_power(&read_library(CASE).unwrap(), CELL).unwrap();
        let cases = [
            (
                entry("Q", Some("CLK"), None, Edge::Rise, 15.0, Some(1.0), 1.0),
                "slew is not on index_1 (10, 40)",
            ),
            (
                entry("Q", Some("CLK"), None, Edge::Rise, 10.0, Some(2.0), 1.0),
                "load is not on index_2 (1, 4)",
            ),
            (entry("Q", Some("CLK"), None, Edge::Rise, 10.0, None, 1.0), "no load"),
            (entry("D", None, Some("!CLK & Q"), Edge::Rise, 10.0, Some(1.0), 1.0), "a load"),
            (entry("D", None, Some("CLK & Q"), Edge::Rise, 10.0, None, 1.0), "no kit table"),
            (entry("D", None, None, Edge::Rise, 10.0, None, 1.0), "no kit table"),
            (entry("Q", Some("D"), None, Edge::Rise, 10.0, Some(1.0), 1.0), "no kit table"),
            (entry("D", None, Some("!CLK + Q"), Edge::Rise, 10.0, None, 1.0), "operator '+'"),
        ];
        for (own, problem) in cases {
            let message = format!("{:#}", kit_point(&pairs, &own).unwrap_err());
            assert!(message.contains(problem), "{problem}: {message}");
        }

        // within the index tolerance, and just past it
        let near = entry("Q", Some("CLK"), None, Edge::Rise, 40.0 * (1.0 + 0.9e-9), Some(4.0), 1.0);
        assert!((kit_point(&pairs, &near).unwrap().sum_fj - 1.029).abs() < 1e-12);
        let past = entry("Q", Some("CLK"), None, Edge::Rise, 40.0 * (1.0 + 1.1e-9), Some(4.0), 1.0);
        assert!(kit_point(&pairs, &past).is_err());
    }

    #[test]
    fn two_matching_tables_fail() {
        let mut lib = read_library(CASE).unwrap();
        let cell = lib.groups.iter_mut().find(|group| group.kind == "cell").unwrap();
        let pin = cell.groups.iter_mut().find(|group| group.kind == "pin" && group.name() == "D").unwrap();
        let mut wider: Vec<Group> = pin.children("internal_power").cloned().collect();
        for group in &mut wider {
            let when = group.attributes.iter_mut().find(|attribute| attribute.name == "when").unwrap();
            when.values = vec![Value::Text("Q".to_string())];
        }
        pin.groups.extend(wider);

        let pairs = kit_power(&lib, CELL).unwrap();
        let own = entry("D", None, Some("!CLK & Q"), Edge::Rise, 10.0, None, 0.031);
        let message = format!("{:#}", kit_point(&pairs, &own).unwrap_err());
        assert!(message.contains("2 kit tables match"), "{message}");
        let narrow = entry("D", None, Some("CLK & Q"), Edge::Rise, 10.0, None, 0.031);
        assert!(kit_point(&pairs, &narrow).is_ok());
    }

    #[test]
    fn doubled_or_broken_entries_fail() {
        let lib = read_library(CASE).unwrap();
        let mut cells = case_cells();
        let mut copy = cells[0].entries[9].clone();
        copy.when = Some("Q & !CLK".to_string());
        cells[0].entries.push(copy);
        assert!(format!("{:#}", compare(&lib, &cells).unwrap_err()).contains("is given twice"));

        let mut cells = case_cells();
        cells[0].entries[0].energy_fj = f64::NAN;
        assert!(format!("{:#}", compare(&lib, &cells).unwrap_err()).contains("has energy NaN"));

        let mut cells = case_cells();
        cells[0].entries[0].when = Some("CLK +".to_string());
        assert!(format!("{:#}", compare(&lib, &cells).unwrap_err()).contains("operator '+'"));

        let mut cells = case_cells();
        cells[0].cell = "MISSING_nokit".to_string();
        assert!(format!("{:#}", compare(&lib, &cells).unwrap_err()).contains("has no cell (MISSING_nokit)"));
    }

    // ------------------------------------------------------------------------
    // Statistics
    // ------------------------------------------------------------------------

    #[test]
    fn floor_just_past() {
        assert_eq!(compared("A_nokit", 0.01, FLOOR_FJ).relative, Some(1.0));
        assert_eq!(compared("A_nokit", 0.01, -FLOOR_FJ).relative, Some(3.0));
        assert_eq!(compared("A_nokit", 0.01, 0.9999 * FLOOR_FJ).relative, None);
        assert_eq!(compared("A_nokit", 0.01, -0.9999 * FLOOR_FJ).relative, None);

        let summary = summarise(vec![
            compared("A_nokit", 1.1, 1.0),
            compared("A_nokit", 0.5, 0.004),
            compared("A_nokit", 1.3, 1.0),
        ])
        .unwrap();
        assert_eq!((summary.below_floor, summary.cells[0].below_floor, summary.cells[0].entries), (1, 1, 3));
        assert!((summary.median - 0.2).abs() < 1e-12);

        let message = format!("{:#}", summarise(vec![compared("B_nokit", 0.5, 0.004)]).unwrap_err());
        assert!(message.contains("cell B_nokit: no entry has a kit value"), "{message}");
        assert!(summarise(Vec::new()).is_err());
    }

    #[test]
    fn median_in_both_orders() {
        assert_eq!(median(&[0.1, 0.3]), Some(0.2));
        assert_eq!(median(&[0.3, 0.1]), Some(0.2));
        assert_eq!(median(&[0.9, 0.1, 0.3, 0.5]), Some(0.4));
        assert_eq!(median(&[0.5, 0.1, 0.3]), Some(0.3));
        assert_eq!(median(&[]), None);
        assert_eq!(median(&[0.1, f64::NAN]), None);
    }

    #[test]
    fn limit_just_past() {
        // 0.5 / 1.25 is exactly the limit in binary
        let at = summarise(vec![compared("A_nokit", 1.75, 1.25)]).unwrap();
        assert_eq!(at.median, MEDIAN_LIMIT);
        assert!(at.passed());
        at.verdict().unwrap();
        let past = summarise(vec![compared("A_nokit", 1.75 + 1e-9, 1.25)]).unwrap();
        assert!(!past.passed());
        assert!(format!("{:#}", past.verdict().unwrap_err()).contains("A_nokit 40.0%, all cells 40.0%"));

        // one cell above, all cells together below
        let mixed = summarise(vec![
            compared("A_nokit", 1.5, 1.0),
            compared("B_nokit", 1.1, 1.0),
            compared("B_nokit", 1.1, 1.0),
            compared("B_nokit", 1.1, 1.0),
        ])
        .unwrap();
        assert!((mixed.median - 0.1).abs() < 1e-12);
        assert!(!mixed.passed());
        let message = format!("{:#}", mixed.verdict().unwrap_err());
        assert!(message.contains("A_nokit 50.0%") && !message.contains("B_nokit"), "{message}");
    }

    #[test]
    fn worst_in_both_orders() {
        let small = compared("A_nokit", 1.5, 1.0);
        let large = compared("A_nokit", 1.9, 1.0);
        for order in [vec![small.clone(), large.clone()], vec![large.clone(), small.clone()]] {
            let summary = summarise(order).unwrap();
            assert_eq!(summary.worst, [large.clone(), small.clone()]);
        }
        let many: Vec<Compared> =
            (0..WORST_COUNT + 3).map(|step| compared("A_nokit", 1.0 + step as f64 * 0.01, 1.0)).collect();
        let summary = summarise(many).unwrap();
        assert_eq!(summary.worst.len(), WORST_COUNT);
        assert!((summary.worst[0].relative.unwrap() - 0.12).abs() < 1e-12);
    }

    #[test]
    fn histogram_bin_edges() {
        assert_eq!(bin(0.0), 0);
        assert_eq!(bin(0.10), 0);
        assert_eq!(bin(0.10 + 1e-9), 1);
        assert_eq!(bin(0.20), 1);
        assert_eq!(bin(0.40), 2);
        assert_eq!(bin(0.40 + 1e-9), 3);
        assert_eq!(bin(0.80), 3);
        assert_eq!(bin(0.80 + 1e-9), 4);
    }

    #[test]
    fn report_section() {
        let lib = read_library(CASE).unwrap();
        let mut cells = case_cells();
        cells[0].entries[8].energy_fj = 0.031 * 1.5;
        let summary = compare(&lib, &cells).unwrap();
        // the written booking of the same entries, with one entry 30% off
        let mut as_written = case_cells();
        as_written[0].entries[0].energy_fj *= 1.3;
        let written = compare(&lib, &as_written).unwrap();
        let text = markdown(&summary, &written, 5, "The measured reason.").unwrap();
        assert!(text.starts_with("## 5. Internal power against the kit\n"), "{text}");
        assert!(text.contains("is 0.0% over 12 entries of 1 cell."), "{text}");
        assert!(text.contains("The limit is 40.0% for every cell and for all cells together, and the check passes."), "{text}");
        assert!(text.contains("the written groups' median relative error is 0.0%, and per cell as below; it is reported, not held to the limit."), "{text}");
        assert!(text.contains("| Cell | Entries | Below floor | Median | Median of the written groups |"), "{text}");
        assert!(text.contains("\nThe measured reason.\n"), "{text}");
        assert!(text.contains("| 0 to 10% | 11 |") && text.contains("| 40 to 80% | 1 |"), "{text}");
        assert!(text.contains("| output, related to | CLK | rise | 4 | 0.0% |"), "{text}");
        assert!(text.contains("| hidden, on | D | rise | 2 | 25.0% |"), "{text}");
        assert!(
            text.contains("| TWOGROUP_nokit | D | - | !CLK & Q | rise | 10 | - | 0.0465 | 0.0310 | 50.0% |"),
            "{text}"
        );
        assert!(text.contains("No entry has a kit sum below"), "{text}");
        assert!(markdown(&summary, &written, 5, "  ").is_err());
        // a written booking over other entries or cells cannot stand beside it
        let fewer = summarise(written.compared[1..].to_vec()).unwrap();
        assert!(markdown(&summary, &fewer, 5, "Reason.").is_err());
        // a written booking 50% off is reported beside a passing check, per cell too
        let mut far = case_cells();
        for entry in far[0].entries.iter_mut() {
            entry.energy_fj *= 1.5;
        }
        let far = compare(&lib, &far).unwrap();
        let text = markdown(&summary, &far, 5, "Reason.").unwrap();
        assert!(text.contains("and the check passes.") && text.contains("the written groups' median relative error is 50.0%"), "{text}");
        assert!(text.contains("| 0.0% | 50.0% |"), "{text}");

        let floored =
            summarise(vec![compared("A_nokit", 1.1, 1.0), compared("A_nokit", 0.5, 0.004)]).unwrap();
        let text = markdown(&floored, &floored, 2, "Reason.").unwrap();
        assert!(text.contains("One entry is left out of the medians"), "{text}");
        assert!(text.contains("| A_nokit | D | - | CLK | rise | 10 | - | 0.5000 | 0.0040 |\n"), "{text}");
    }
}
