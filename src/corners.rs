// ============================================================================
// corners.rs : flavours and corners held to the locked limits
// ============================================================================

use crate::kit::Kit;
use crate::liberty::header::read_header;
use anyhow::{anyhow, bail, Context, Result};
use nom::branch::alt;
use nom::bytes::complete::{tag, take_while, take_while1};
use nom::character::complete::{char, space0};
use nom::combinator::{all_consuming, map, map_res, opt};
use nom::multi::separated_list0;
use nom::number::complete::recognize_float;
use nom::sequence::{delimited, terminated, tuple};
use nom::IResult;
use std::fs;
use std::path::{Path, PathBuf};

// The one kit whose libraries and models this project reads
pub const KIT: &str = "asap7";

// Kit and locked values are both decimal text, so only rounding may part them
const TOLERANCE: f64 = 1e-9;

// ----------------------------------------------------------------------------
// Flavours
// ----------------------------------------------------------------------------

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Flavour {
    R,
    L,
    SL,
}

impl Flavour {
    pub const ALL: [Flavour; 3] = [Flavour::R, Flavour::L, Flavour::SL];

    pub fn parse(text: &str) -> Result<Flavour> {
        Flavour::ALL
            .into_iter()
            .find(|flavour| flavour.name() == text)
            .ok_or_else(|| anyhow!("flavour `{text}` is not one of R, L and SL"))
    }

    pub fn name(self) -> &'static str {
        match self {
            Flavour::R => "R",
            Flavour::L => "L",
            Flavour::SL => "SL",
        }
    }

    pub fn suffix(self) -> &'static str {
        match self {
            Flavour::R => "_ASAP7_75t_R",
            Flavour::L => "_ASAP7_75t_L",
            Flavour::SL => "_ASAP7_75t_SL",
        }
    }

    // Kit cell of the flavour, as INVx1_ASAP7_75t_L
    pub fn cell(self, base: &str) -> String {
        format!("{base}{}", self.suffix())
    }

    pub fn nmos(self) -> &'static str {
        match self {
            Flavour::R => "nmos_rvt",
            Flavour::L => "nmos_lvt",
            Flavour::SL => "nmos_slvt",
        }
    }

    pub fn pmos(self) -> &'static str {
        match self {
            Flavour::R => "pmos_rvt",
            Flavour::L => "pmos_lvt",
            Flavour::SL => "pmos_slvt",
        }
    }

    pub fn threshold(self) -> &'static str {
        match self {
            Flavour::R => "RVT",
            Flavour::L => "LVT",
            Flavour::SL => "SLVT",
        }
    }

    pub fn configuration(self) -> &'static str {
        match self {
            Flavour::R => "charge_ledger",
            Flavour::L => "charge_ledger_l",
            Flavour::SL => "charge_ledger_sl",
        }
    }
}

// ----------------------------------------------------------------------------
// Corners
// ----------------------------------------------------------------------------

pub const CORNER_NAMES: [&str; 3] = ["tt", "ff", "ss"];

pub fn corner_name(text: &str) -> Result<&'static str> {
    CORNER_NAMES
        .into_iter()
        .find(|name| *name == text)
        .ok_or_else(|| anyhow!("corner `{text}` is not one of tt, ff and ss"))
}

#[derive(Clone, Debug, PartialEq)]
pub struct Corner {
    pub name: &'static str,
    pub vdd: f64,
    pub temp: f64,
}

#[derive(Clone, Debug, PartialEq)]
pub struct LockedCorner {
    pub name: String,
    pub process: String,
    pub vdd: f64,
    pub temp: f64,
    pub lib: Vec<String>,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Locked {
    pub kind: String,
    pub kit: String,
    pub corners: Vec<LockedCorner>,
    pub cells: Vec<String>,
}

pub fn limits_path(flavour: Flavour) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR"))
        .join("signoff")
        .join(format!("{}.limits.toml", flavour.configuration()))
}

pub fn seq_library(kit: &Kit, flavour: Flavour, corner: &str) -> PathBuf {
    kit.flow_home.join(format!(
        "platforms/asap7/lib/NLDM/asap7sc7p5t_SEQ_{}_{}_nldm_220123.lib",
        flavour.threshold(),
        corner.to_uppercase()
    ))
}

pub fn resolve(kit: &Kit, flavour: Flavour, corner: &str, limits: &Path) -> Result<Corner> {
    let name = corner_name(corner)?;
    hold(&seq_library(kit, flavour, name), name, limits)
}

// Supply and temperature of the kit library, held to the locked corner
fn hold(library: &Path, corner: &'static str, limits: &Path) -> Result<Corner> {
    let locked = read_locked(limits)?;
    if locked.kit != KIT {
        bail!("{}: kit \"{}\" is not {KIT}, the one kit charge-ledger reads", limits.display(), locked.kit);
    }
    let held = locked
        .corners
        .iter()
        .find(|entry| entry.name == corner)
        .ok_or_else(|| anyhow!("{} has no [[corner]] named {corner}", limits.display()))?;

    let header = read_header(library).with_context(|| format!("kit library {} cannot be read", library.display()))?;
    let (vdd, temp) = (header.nom_voltage, header.nom_temperature);
    if (vdd - held.vdd).abs() > TOLERANCE || (temp - held.temp).abs() > TOLERANCE {
        bail!(
            "kit library {} gives {vdd} V and {temp} C against {} V and {} C for the locked corner {corner} of {}",
            library.display(),
            held.vdd,
            held.temp,
            limits.display()
        );
    }
    Ok(Corner { name: corner, vdd: held.vdd, temp: held.temp })
}

// ----------------------------------------------------------------------------
// Limits file
// ----------------------------------------------------------------------------

#[derive(Clone, Debug, PartialEq)]
enum Value {
    Text(String),
    Number(f64),
    List(Vec<String>),
}

struct Entry {
    key: String,
    value: Value,
    line: usize,
}

#[derive(Clone, Copy, PartialEq)]
enum Section {
    Top,
    Corner,
    Library,
}

struct Table {
    section: Section,
    line: usize,
    entries: Vec<Entry>,
}

// A list left open at the end of its line
struct OpenList {
    key: String,
    items: Vec<String>,
    line: usize,
    comma_due: bool,
}

pub fn read_locked(path: &Path) -> Result<Locked> {
    let text = fs::read_to_string(path).with_context(|| format!("cannot read limits file {}", path.display()))?;
    parse_locked(&text, &path.display().to_string())
}

fn parse_locked(text: &str, source: &str) -> Result<Locked> {
    let tables = tables(text, source)?;
    let place = |line: usize| format!("{source}:{line}");
    let mut kind = None;
    let mut kit = None;
    let mut corners: Vec<LockedCorner> = Vec::new();
    let mut cells: Option<Vec<String>> = None;

    for table in &tables {
        match table.section {
            Section::Top => {
                for entry in &table.entries {
                    match entry.key.as_str() {
                        "kind" => kind = Some(text_of(entry, source)?),
                        "kit" => kit = Some(text_of(entry, source)?),
                        other => bail!("{}: unknown key {other} at the top of the file", place(entry.line)),
                    }
                }
            }
            Section::Corner => {
                let (mut name, mut process, mut vdd, mut temp, mut lib) = (None, None, None, None, Vec::new());
                for entry in &table.entries {
                    match entry.key.as_str() {
                        "name" => name = Some((text_of(entry, source)?, entry.line)),
                        "process" => process = Some(text_of(entry, source)?),
                        "vdd" => vdd = Some(number_of(entry, source)?),
                        "temp" => temp = Some(number_of(entry, source)?),
                        "lib" => lib = list_of(entry, source)?,
                        other => bail!("{}: unknown key {other} in [[corner]]", place(entry.line)),
                    }
                }
                let missing = |key: &str| anyhow!("{}: [[corner]] has no {key}", place(table.line));
                let (name, name_line) = name.ok_or_else(|| missing("name"))?;
                if corners.iter().any(|corner| corner.name == name) {
                    bail!("{}: corner {name} is given twice", place(name_line));
                }
                let vdd = vdd.ok_or_else(|| missing("vdd"))?;
                if vdd <= 0.0 {
                    bail!("{}: corner {name} has a supply of {vdd} V", place(table.line));
                }
                corners.push(LockedCorner {
                    name,
                    process: process.ok_or_else(|| missing("process"))?,
                    vdd,
                    temp: temp.ok_or_else(|| missing("temp"))?,
                    lib,
                });
            }
            Section::Library => {
                if cells.is_some() {
                    bail!("{}: [library] is given twice", place(table.line));
                }
                let mut listed = None;
                for entry in &table.entries {
                    match entry.key.as_str() {
                        "cells" => listed = Some((list_of(entry, source)?, entry.line)),
                        other => bail!("{}: unknown key {other} in [library]", place(entry.line)),
                    }
                }
                let (listed, line) = listed.ok_or_else(|| anyhow!("{}: [library] has no cells", place(table.line)))?;
                if listed.is_empty() {
                    bail!("{}: the cell list is empty", place(line));
                }
                if let Some((at, cell)) = listed.iter().enumerate().find(|(at, cell)| listed[..*at].contains(*cell)) {
                    bail!("{}: cell {cell} is listed twice (entry {})", place(line), at + 1);
                }
                cells = Some(listed);
            }
        }
    }

    let missing = |what: &str| anyhow!("{source}: {what} is missing");
    if corners.is_empty() {
        return Err(missing("[[corner]]"));
    }
    Ok(Locked {
        kind: kind.ok_or_else(|| missing("kind"))?,
        kit: kit.ok_or_else(|| missing("kit"))?,
        corners,
        cells: cells.ok_or_else(|| missing("[library]"))?,
    })
}

fn text_of(entry: &Entry, source: &str) -> Result<String> {
    match &entry.value {
        Value::Text(text) => Ok(text.clone()),
        _ => bail!("{source}:{}: {} must be a quoted string", entry.line, entry.key),
    }
}

fn number_of(entry: &Entry, source: &str) -> Result<f64> {
    match &entry.value {
        Value::Number(number) => Ok(*number),
        _ => bail!("{source}:{}: {} must be a number", entry.line, entry.key),
    }
}

fn list_of(entry: &Entry, source: &str) -> Result<Vec<String>> {
    match &entry.value {
        Value::List(items) => Ok(items.clone()),
        _ => bail!("{source}:{}: {} must be a list of quoted strings", entry.line, entry.key),
    }
}

// Lines into tables, with lists gathered over the lines they span
fn tables(text: &str, source: &str) -> Result<Vec<Table>> {
    let mut tables = vec![Table { section: Section::Top, line: 0, entries: Vec::new() }];
    let mut open: Option<OpenList> = None;

    for (index, raw) in text.lines().enumerate() {
        let number = index + 1;
        let place = format!("{source}:{number}");
        let line = raw.trim();
        if line.is_empty() || line.starts_with('#') {
            continue;
        }

        // list continued
        if let Some(mut list) = open.take() {
            let (_, (items, trailing, closed)) =
                list_line(line).map_err(|_| anyhow!("{place}: cannot read `{line}` in the list of {}", list.key))?;
            if list.comma_due && !items.is_empty() {
                bail!("{place}: comma missing before \"{}\"", items[0]);
            }
            list.comma_due = !items.is_empty() && !trailing;
            list.items.extend(items);
            if closed {
                push(&mut tables, &list.key, Value::List(list.items), list.line, source)?;
            } else {
                open = Some(list);
            }
            continue;
        }

        // table heads
        if let Ok((_, name)) = array_head(line) {
            match name {
                "corner" => tables.push(Table { section: Section::Corner, line: number, entries: Vec::new() }),
                other => bail!("{place}: unknown table [[{other}]]"),
            }
            continue;
        }
        if let Ok((_, name)) = table_head(line) {
            match name {
                "library" => tables.push(Table { section: Section::Library, line: number, entries: Vec::new() }),
                other => bail!("{place}: unknown table [{other}]"),
            }
            continue;
        }

        // key = value
        let (rest, key) = key_part(line).map_err(|_| anyhow!("{place}: cannot read `{line}`"))?;
        if let Ok((_, value)) = scalar(rest) {
            push(&mut tables, key, value, number, source)?;
        } else if let Ok((_, (items, trailing, closed))) = list_start(rest) {
            if closed {
                push(&mut tables, key, Value::List(items), number, source)?;
            } else {
                let comma_due = !items.is_empty() && !trailing;
                open = Some(OpenList { key: key.to_string(), items, line: number, comma_due });
            }
        } else {
            bail!("{place}: value of {key} must be a quoted string, a number or a list, not `{rest}`");
        }
    }

    if let Some(list) = open {
        bail!("{source}:{}: the list of {} is never closed", list.line, list.key);
    }
    Ok(tables)
}

fn push(tables: &mut [Table], key: &str, value: Value, line: usize, source: &str) -> Result<()> {
    let table = tables.last_mut().expect("the top of the file is always a table");
    if let Some(first) = table.entries.iter().find(|entry| entry.key == key) {
        bail!("{source}:{line}: {key} is given a second value (first at line {})", first.line);
    }
    table.entries.push(Entry { key: key.to_string(), value, line });
    Ok(())
}

// ----------------------------------------------------------------------------
// Grammar
// ----------------------------------------------------------------------------

fn name(input: &str) -> IResult<&str, &str> {
    take_while1(|c: char| c.is_ascii_alphanumeric() || c == '_')(input)
}

fn array_head(input: &str) -> IResult<&str, &str> {
    all_consuming(delimited(tag("[["), name, tag("]]")))(input)
}

fn table_head(input: &str) -> IResult<&str, &str> {
    all_consuming(delimited(char('['), name, char(']')))(input)
}

fn key_part(input: &str) -> IResult<&str, &str> {
    terminated(name, tuple((space0, char('='), space0)))(input)
}

// No escapes: a backslash or a quote inside a string is not read.
fn quoted(input: &str) -> IResult<&str, String> {
    map(delimited(char('"'), take_while(|c: char| c != '"' && c != '\\'), char('"')), str::to_string)(input)
}

fn number(input: &str) -> IResult<&str, f64> {
    map_res(recognize_float, |text: &str| match text.parse::<f64>() {
        Ok(value) if value.is_finite() => Ok(value),
        _ => Err(()),
    })(input)
}

fn scalar(input: &str) -> IResult<&str, Value> {
    all_consuming(alt((map(quoted, Value::Text), map(number, Value::Number))))(input)
}

fn comma(input: &str) -> IResult<&str, char> {
    delimited(space0, char(','), space0)(input)
}

// Items of one line: the names, whether a comma follows the last, and
// whether the line closes the list
fn items(input: &str) -> IResult<&str, (Vec<String>, bool, bool)> {
    let (rest, names) = separated_list0(comma, quoted)(input)?;
    let (rest, trailing) = if names.is_empty() { (rest, None) } else { opt(comma)(rest)? };
    let (rest, _) = space0(rest)?;
    let (rest, closed) = opt(char(']'))(rest)?;
    Ok((rest, (names, trailing.is_some(), closed.is_some())))
}

fn list_start(input: &str) -> IResult<&str, (Vec<String>, bool, bool)> {
    all_consuming(delimited(tuple((char('['), space0)), items, space0))(input)
}

fn list_line(input: &str) -> IResult<&str, (Vec<String>, bool, bool)> {
    all_consuming(items)(input)
}

// ----------------------------------------------------------------------------
// Tests
// ----------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    fn case(name: &str) -> PathBuf {
        Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases").join(name)
    }

    fn kit() -> Kit {
        Kit::from_env().expect("PDK_ROOT and FLOW_HOME must name the kit")
    }

    fn locked_error(name: &str) -> String {
        format!("{:#}", read_locked(&case(name)).unwrap_err())
    }

    #[test]
    fn locked_files_hold_three_corners_and_six_cells() {
        for flavour in Flavour::ALL {
            let locked = read_locked(&limits_path(flavour)).unwrap();
            assert_eq!((locked.kind.as_str(), locked.kit.as_str()), ("models", KIT));
            let corners: Vec<(&str, &str, f64, f64)> = locked
                .corners
                .iter()
                .map(|corner| (corner.name.as_str(), corner.process.as_str(), corner.vdd, corner.temp))
                .collect();
            assert_eq!(corners, [("tt", "tt", 0.7, 25.0), ("ff", "ff", 0.77, 0.0), ("ss", "ss", 0.63, 100.0)]);
            assert!(locked.corners.iter().all(|corner| corner.lib.is_empty()));
            assert_eq!(locked.cells.len(), 6);
            assert!(locked.cells.iter().all(|cell| cell.ends_with(flavour.suffix())), "{:?}", locked.cells);
        }
    }

    #[test]
    fn kit_gives_r_at_tt_its_locked_supply() {
        let corner = resolve(&kit(), Flavour::R, "tt", &limits_path(Flavour::R)).unwrap();
        assert_eq!(corner, Corner { name: "tt", vdd: 0.7, temp: 25.0 });
    }

    #[test]
    fn kit_gives_l_and_sl_their_locked_corners() {
        let kit = kit();
        for flavour in [Flavour::L, Flavour::SL] {
            let locked = read_locked(&limits_path(flavour)).unwrap();
            for name in CORNER_NAMES {
                let corner = resolve(&kit, flavour, name, &limits_path(flavour)).unwrap();
                let held = locked.corners.iter().find(|entry| entry.name == name).unwrap();
                assert_eq!((corner.name, corner.vdd, corner.temp), (name, held.vdd, held.temp));
            }
        }
    }

    #[test]
    fn library_of_another_corner_fails_naming_both() {
        let limits = case("limits_tt_holds_ff.toml");
        let error = format!("{:#}", resolve(&kit(), Flavour::R, "tt", &limits).unwrap_err());
        assert!(error.contains("asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib gives 0.7 V and 25 C"), "{error}");
        assert!(error.contains("against 0.77 V and 0 C for the locked corner tt"), "{error}");
        assert!(error.contains(&limits.display().to_string()), "{error}");
    }

    #[test]
    fn garbled_kit_header_fails_naming_it() {
        let library = case("garbled_seq_header.lib");
        let error = format!("{:#}", hold(&library, "tt", &limits_path(Flavour::R)).unwrap_err());
        assert!(error.contains(&format!("{}:22", library.display())) && error.contains("nom_voltage"), "{error}");
    }

    #[test]
    fn header_without_temperature_fails_naming_it() {
        let library = case("seq_header_no_temperature.lib");
        let error = format!("{:#}", hold(&library, "tt", &limits_path(Flavour::R)).unwrap_err());
        assert!(error.contains(&library.display().to_string()) && error.contains("nom_temperature"), "{error}");
    }

    #[test]
    fn missing_kit_library_fails_naming_it() {
        let nokit = Kit { pdk_root: "/tmp/nokit".into(), flow_home: "/tmp/nokit".into() };
        let error = format!("{:#}", resolve(&nokit, Flavour::SL, "ss", &limits_path(Flavour::SL)).unwrap_err());
        assert!(error.contains("/tmp/nokit/platforms/asap7/lib/NLDM/asap7sc7p5t_SEQ_SLVT_SS_nldm_220123.lib"), "{error}");
    }

    #[test]
    fn kit_nokit_is_refused() {
        let limits = case("limits_nokit.toml");
        let error = format!("{:#}", resolve(&kit(), Flavour::R, "tt", &limits).unwrap_err());
        assert!(error.contains("kit \"nokit\" is not asap7") && error.contains("limits_nokit.toml"), "{error}");
    }

    #[test]
    fn corner_libraries_read_on_one_line_and_several() {
        let locked = read_locked(&case("limits_corner_lib.toml")).unwrap();
        let libraries: Vec<usize> = locked.corners.iter().map(|corner| corner.lib.len()).collect();
        assert_eq!(libraries, [1, 2, 0]);
        assert_eq!(locked.corners[0].lib, ["build/liberty/tt/*.lib"]);
    }

    #[test]
    fn unknown_key_fails_at_its_line() {
        let error = locked_error("limits_unknown_key.toml");
        assert!(error.contains("limits_unknown_key.toml:14: unknown key model"), "{error}");
    }

    #[test]
    fn corner_without_vdd_fails() {
        let error = locked_error("limits_no_vdd.toml");
        assert!(error.contains("limits_no_vdd.toml:21: [[corner]] has no vdd"), "{error}");
    }

    #[test]
    fn duplicate_corner_fails() {
        let error = locked_error("limits_duplicate_corner.toml");
        assert!(error.contains("limits_duplicate_corner.toml:22: corner ff is given twice"), "{error}");
    }

    #[test]
    fn unquoted_word_fails() {
        let error = locked_error("limits_unquoted_word.toml");
        assert!(error.contains("limits_unquoted_word.toml:7: value of kit"), "{error}");
    }

    #[test]
    fn second_value_for_a_key_fails() {
        let error = locked_error("limits_key_twice.toml");
        assert!(error.contains("limits_key_twice.toml:14: temp is given a second value"), "{error}");
    }

    #[test]
    fn missing_limits_file_fails() {
        let error = locked_error("limits_absent.toml");
        assert!(error.contains("cannot read limits file") && error.contains("limits_absent.toml"), "{error}");
    }

    #[test]
    fn flavour_names_parse() {
        let parsed: Vec<Flavour> = ["R", "L", "SL"].into_iter().map(|text| Flavour::parse(text).unwrap()).collect();
        assert_eq!(parsed, Flavour::ALL);
        assert_eq!(Flavour::SL.threshold(), "SLVT");
        let error = Flavour::parse("rvt").unwrap_err().to_string();
        assert!(error.contains("`rvt`") && error.contains("R, L and SL"), "{error}");
    }

    #[test]
    fn corner_names_parse() {
        assert_eq!(CORNER_NAMES.map(|text| corner_name(text).unwrap()), ["tt", "ff", "ss"]);
        let error = corner_name("TT").unwrap_err().to_string();
        assert!(error.contains("`TT`") && error.contains("tt, ff and ss"), "{error}");
    }
}
