// ============================================================================
// parse.rs : Liberty text reader and kit table lookup
// ============================================================================

use anyhow::{anyhow, bail, Context, Result};
use nom::branch::alt;
use nom::bytes::complete::{tag, take_till1, take_while1};
use nom::character::complete::{char, line_ending, multispace1, not_line_ending, space0};
use nom::combinator::{opt, recognize};
use nom::error::{ErrorKind, ParseError};
use nom::multi::many0_count;
use nom::sequence::{preceded, tuple};
use nom::IResult;
use std::borrow::Cow;
use std::fs;
use std::path::Path;
use std::sync::Arc;

// ----------------------------------------------------------------------------
// Tree
// ----------------------------------------------------------------------------

#[derive(Clone, Debug, PartialEq)]
pub enum Value {
    Number(f64),
    Word(String),
    Text(String),
}

#[derive(Clone, Debug, PartialEq)]
pub struct Attribute {
    pub name: String,
    pub values: Vec<Value>,
    pub complex: bool,
    pub line: usize,
}

#[derive(Clone, Debug)]
pub struct Group {
    pub kind: String,
    pub names: Vec<String>,
    pub attributes: Vec<Attribute>,
    pub groups: Vec<Group>,
    pub line: usize,
    pub source: Arc<str>,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Table {
    pub index_1: Vec<f64>,
    pub index_2: Vec<f64>,
    pub values: Vec<Vec<f64>>,
}

#[derive(Clone, Debug, PartialEq)]
pub struct KitTable {
    pub when: Option<String>,
    pub related_pg_pin: Option<String>,
    pub table: Table,
}

impl Value {
    pub fn text(&self) -> Cow<'_, str> {
        match self {
            Value::Number(number) => Cow::Owned(number.to_string()),
            Value::Word(word) => Cow::Borrowed(word),
            Value::Text(text) => Cow::Borrowed(text),
        }
    }

    pub fn number(&self) -> Option<f64> {
        match self {
            Value::Number(number) => Some(*number),
            Value::Word(_) => None,
            Value::Text(text) => numeric(text.trim()),
        }
    }
}

// Rust reads "inf" and "nan" as floats, and those must stay words.
fn numeric(text: &str) -> Option<f64> {
    let first = text.chars().next()?;
    if first.is_ascii_digit() || matches!(first, '-' | '+' | '.') {
        text.parse().ok().filter(|number: &f64| number.is_finite())
    } else {
        None
    }
}

pub fn number_list(text: &str) -> std::result::Result<Vec<f64>, String> {
    text.split(',')
        .map(|entry| {
            let entry = entry.trim();
            numeric(entry).ok_or_else(|| format!("entry \"{entry}\" is not a number"))
        })
        .collect()
}

// ----------------------------------------------------------------------------
// Group queries
// ----------------------------------------------------------------------------

impl Group {
    pub fn name(&self) -> &str {
        self.names.first().map(String::as_str).unwrap_or("")
    }

    pub fn label(&self) -> String {
        format!("{} ({})", self.kind, self.names.join(", "))
    }

    pub fn place(&self, line: usize) -> String {
        format!("{}:{}", self.source, line)
    }

    pub fn children<'a>(&'a self, kind: &'a str) -> impl Iterator<Item = &'a Group> + 'a {
        self.groups.iter().filter(move |group| group.kind == kind)
    }

    pub fn find(&self, kind: &str, name: &str) -> Option<&Group> {
        self.groups.iter().find(|group| group.kind == kind && group.name() == name)
    }

    pub fn group(&self, kind: &str, name: &str) -> Result<&Group> {
        self.find(kind, name)
            .ok_or_else(|| anyhow!("{}: {} has no {kind} ({name})", self.place(self.line), self.label()))
    }

    pub fn attribute(&self, name: &str) -> Option<&Attribute> {
        self.attributes.iter().find(|attribute| attribute.name == name)
    }

    pub fn all<'a>(&'a self, name: &'a str) -> impl Iterator<Item = &'a Attribute> + 'a {
        self.attributes.iter().filter(move |attribute| attribute.name == name)
    }

    pub fn require(&self, name: &str) -> Result<&Attribute> {
        self.attribute(name)
            .ok_or_else(|| anyhow!("{}: {} has no attribute {name}", self.place(self.line), self.label()))
    }

    fn single(&self, name: &str) -> Result<(usize, &Value)> {
        let attribute = self.require(name)?;
        match attribute.values.as_slice() {
            [value] => Ok((attribute.line, value)),
            _ => bail!("{}: {name} must hold one value", self.place(attribute.line)),
        }
    }

    pub fn number(&self, name: &str) -> Result<f64> {
        let (line, value) = self.single(name)?;
        value
            .number()
            .ok_or_else(|| anyhow!("{}: {name} value \"{}\" is not a number", self.place(line), value.text()))
    }

    pub fn text(&self, name: &str) -> Result<String> {
        Ok(self.single(name)?.1.text().into_owned())
    }

    pub fn numbers(&self, name: &str) -> Result<Vec<f64>> {
        Ok(self.table(name)?.concat())
    }

    pub fn table(&self, name: &str) -> Result<Vec<Vec<f64>>> {
        let attribute = self.require(name)?;
        if attribute.values.is_empty() {
            bail!("{}: {name} holds no numbers", self.place(attribute.line));
        }
        attribute
            .values
            .iter()
            .map(|value| match value {
                Value::Number(number) => Ok(vec![*number]),
                other => number_list(&other.text())
                    .map_err(|problem| anyhow!("{}: {name} {problem}", self.place(attribute.line))),
            })
            .collect()
    }
}

// ----------------------------------------------------------------------------
// Reading
// ----------------------------------------------------------------------------

pub fn read_library(path: impl AsRef<Path>) -> Result<Group> {
    let path = path.as_ref();
    let text =
        fs::read_to_string(path).with_context(|| format!("cannot read Liberty file {}", path.display()))?;
    parse_library(&text, &path.display().to_string())
}

pub fn parse_library(text: &str, source: &str) -> Result<Group> {
    let reader = Reader::new(text, source);
    let outcome = (|| {
        let (rest, _) = blank(text)?;
        let (rest, library) = match reader.statement(rest, 1) {
            Ok((rest, Statement::Group(group))) => (rest, group),
            Ok(_) | Err(nom::Err::Error(_)) => return fail(rest, "expected a library group"),
            Err(error) => return Err(error),
        };
        let (rest, _) = blank(rest)?;
        if !rest.is_empty() {
            return fail(rest, "text after the end of the library group");
        }
        Ok((rest, library))
    })();
    match outcome {
        Ok((_, library)) => Ok(library),
        Err(nom::Err::Error(failure)) | Err(nom::Err::Failure(failure)) => {
            let near: String = failure.at.chars().take(24).take_while(|c| *c != '\n').collect();
            bail!("{source}:{}: {} near \"{near}\"", reader.line(failure.at), failure.message)
        }
        Err(nom::Err::Incomplete(_)) => bail!("{source}: text ends early"),
    }
}

// ----------------------------------------------------------------------------
// Grammar
// ----------------------------------------------------------------------------

// Groups recurse, so nesting is limited by count rather than by the stack;
// the kit's libraries nest five deep
pub const MAX_DEPTH: usize = 32;

struct Failure<'a> {
    at: &'a str,
    message: Cow<'static, str>,
}

impl<'a> ParseError<&'a str> for Failure<'a> {
    // Backtracking makes many of these, so the message is left unallocated.
    fn from_error_kind(input: &'a str, _: ErrorKind) -> Self {
        Failure { at: input, message: Cow::Borrowed("unexpected text") }
    }

    fn append(_: &'a str, _: ErrorKind, other: Self) -> Self {
        other
    }
}

type Parsed<'a, T> = IResult<&'a str, T, Failure<'a>>;

fn fail<'a, T>(at: &'a str, message: impl Into<Cow<'static, str>>) -> Parsed<'a, T> {
    Err(nom::Err::Failure(Failure { at, message: message.into() }))
}

struct Token<'a> {
    text: Cow<'a, str>,
    quoted: bool,
}

enum Statement {
    Attribute(Attribute),
    Group(Group),
}

// whitespace, comments and line continuations
fn blank(input: &str) -> Parsed<'_, ()> {
    let (rest, _) = many0_count(alt((
        multispace1,
        recognize(preceded(tag("//"), not_line_ending)),
        block_comment,
        recognize(tuple((char('\\'), space0, line_ending))),
    )))(input)?;
    Ok((rest, ()))
}

fn block_comment(input: &str) -> Parsed<'_, &str> {
    let (rest, _) = tag("/*")(input)?;
    match rest.find("*/") {
        Some(end) => Ok((&rest[end + 2..], &rest[..end])),
        None => fail(input, "comment is never closed"),
    }
}

fn identifier(input: &str) -> Parsed<'_, &str> {
    take_while1(|c: char| c.is_ascii_alphanumeric() || c == '_' || c == '.')(input)
}

fn quoted(input: &str) -> Parsed<'_, Cow<'_, str>> {
    let (body, _) = char('"')(input)?;
    let bytes = body.as_bytes();
    let mut at = 0;
    while at < bytes.len() {
        match bytes[at] {
            b'\\' => at += 2,
            b'"' => return Ok((&body[at + 1..], unescape(&body[..at]))),
            _ => at += 1,
        }
    }
    fail(input, "string is never closed")
}

// A backslash before a line end continues the string, as in statetable rows.
fn unescape(raw: &str) -> Cow<'_, str> {
    if !raw.contains('\\') {
        return Cow::Borrowed(raw);
    }
    let mut out = String::with_capacity(raw.len());
    let mut chars = raw.chars().peekable();
    while let Some(c) = chars.next() {
        if c != '\\' {
            out.push(c);
            continue;
        }
        let tail = chars.clone().find(|c| !matches!(c, ' ' | '\t' | '\r'));
        match (chars.peek(), tail) {
            (_, Some('\n')) => while chars.next() != Some('\n') {},
            (Some('"'), _) => {
                out.push('"');
                chars.next();
            }
            _ => out.push('\\'),
        }
    }
    Cow::Owned(out)
}

fn token(input: &str) -> Parsed<'_, Token<'_>> {
    if input.starts_with('"') {
        let (rest, text) = quoted(input)?;
        return Ok((rest, Token { text, quoted: true }));
    }
    let (rest, word) = take_while1(|c: char| {
        !c.is_whitespace() && !matches!(c, ',' | '(' | ')' | '{' | '}' | ';' | '"' | '\\')
    })(input)?;
    Ok((rest, Token { text: Cow::Borrowed(word), quoted: false }))
}

fn simple_value(input: &str) -> Parsed<'_, Token<'_>> {
    if input.starts_with('"') {
        return token(input);
    }
    let (rest, word) = take_till1(|c: char| matches!(c, ';' | ':' | '\n' | '\r' | '{' | '}' | '"'))(input)?;
    Ok((rest, Token { text: Cow::Borrowed(word.trim_end()), quoted: false }))
}

fn arguments(input: &str) -> Parsed<'_, Vec<Token<'_>>> {
    let (mut rest, _) = char('(')(input)?;
    let mut tokens = Vec::new();
    loop {
        let (after, _) = blank(rest)?;
        if let Some(after) = after.strip_prefix(')') {
            return Ok((after, tokens));
        }
        if after.is_empty() {
            return fail(input, "argument list is never closed");
        }
        let (after, _) = if tokens.is_empty() { (after, None) } else { opt(char(','))(after)? };
        let (after, _) = blank(after)?;
        match token(after) {
            Ok((after, item)) => {
                tokens.push(item);
                rest = after;
            }
            Err(nom::Err::Error(_)) => return fail(after, "expected a value or ')'"),
            Err(error) => return Err(error),
        }
    }
}

fn value_of(token: Token) -> Value {
    if token.quoted {
        return Value::Text(token.text.into_owned());
    }
    match numeric(&token.text) {
        Some(number) => Value::Number(number),
        None => Value::Word(token.text.into_owned()),
    }
}

struct Reader<'a> {
    text: &'a str,
    source: Arc<str>,
    line_starts: Vec<usize>,
}

impl<'a> Reader<'a> {
    fn new(text: &'a str, source: &str) -> Self {
        let line_starts = std::iter::once(0)
            .chain(text.bytes().enumerate().filter(|(_, b)| *b == b'\n').map(|(at, _)| at + 1))
            .collect();
        Reader { text, source: Arc::from(source), line_starts }
    }

    fn line(&self, at: &str) -> usize {
        let offset = self.text.len() - at.len();
        self.line_starts.partition_point(|start| *start <= offset)
    }

    fn statement(&self, input: &'a str, depth: usize) -> Parsed<'a, Statement> {
        let (rest, name) = identifier(input)?;
        let (rest, _) = blank(rest)?;
        let line = self.line(input);

        // simple attribute
        if let Some(rest) = rest.strip_prefix(':') {
            let (rest, _) = blank(rest)?;
            let (rest, value) = match simple_value(rest) {
                Ok(parsed) => parsed,
                Err(nom::Err::Error(_)) => return fail(input, format!("attribute {name} has no value")),
                Err(error) => return Err(error),
            };
            let attribute =
                Attribute { name: name.to_string(), values: vec![value_of(value)], complex: false, line };
            let (after, _) = space0(rest)?;
            if let Some(after) = after.strip_prefix(';') {
                return Ok((after, Statement::Attribute(attribute)));
            }

            // The kit ends a few simple attributes at the line end (area of the
            // ICG cells), so that is accepted. Anything else on the line is not.
            let line_ends = after.is_empty()
                || after.starts_with(['\n', '\r', '}'])
                || after.starts_with("//")
                || after.starts_with("/*");
            if line_ends {
                return Ok((after, Statement::Attribute(attribute)));
            }
            return fail(input, format!("attribute {name} does not end with ';'"));
        }

        if !rest.starts_with('(') {
            return fail(input, format!("expected ':' or '(' after {name}"));
        }
        let (rest, tokens) = arguments(rest)?;
        let (rest, _) = blank(rest)?;

        // complex attribute
        if let Some(rest) = rest.strip_prefix(';') {
            let values = tokens.into_iter().map(value_of).collect();
            let attribute = Attribute { name: name.to_string(), values, complex: true, line };
            return Ok((rest, Statement::Attribute(attribute)));
        }
        let Some(mut rest) = rest.strip_prefix('{') else {
            return fail(input, format!("attribute {name} does not end with ';'"));
        };
        if depth > MAX_DEPTH {
            return fail(input, format!("group {name} is nested deeper than {MAX_DEPTH} levels"));
        }

        // group body
        let mut group = Group {
            kind: name.to_string(),
            names: tokens.into_iter().map(|token| token.text.into_owned()).collect(),
            attributes: Vec::new(),
            groups: Vec::new(),
            line,
            source: self.source.clone(),
        };
        loop {
            let (after, _) = blank(rest)?;
            if after.is_empty() {
                return fail(rest, format!("file ends inside {} opened at line {line}", group.label()));
            }
            if let Some(after) = after.strip_prefix('}') {
                return Ok((after, Statement::Group(group)));
            }
            match self.statement(after, depth + 1) {
                Ok((after, Statement::Attribute(attribute))) => {
                    group.attributes.push(attribute);
                    rest = after;
                }
                Ok((after, Statement::Group(child))) => {
                    group.groups.push(child);
                    rest = after;
                }
                Err(nom::Err::Error(_)) => return fail(after, "expected an attribute, a group or '}'"),
                Err(error) => return Err(error),
            }
        }
    }
}

// ----------------------------------------------------------------------------
// Kit tables
// ----------------------------------------------------------------------------

fn related_to(group: &Group, related_pin: &str) -> bool {
    match group.attribute("related_pin") {
        Some(attribute) => {
            attribute.values.iter().any(|value| value.text().split_whitespace().any(|pin| pin == related_pin))
        }
        None => related_pin.is_empty(),
    }
}

fn index_of(table: &Group, template: Option<&Group>, name: &str) -> Result<Vec<f64>> {
    if table.attribute(name).is_some() {
        return table.numbers(name);
    }
    match template {
        Some(template) if template.attribute(name).is_some() => template.numbers(name),
        _ => Ok(Vec::new()),
    }
}

pub fn table_of(lib: &Group, table: &Group) -> Result<Table> {
    let template =
        ["lu_table_template", "power_lut_template"].iter().find_map(|kind| lib.find(kind, table.name()));
    let index_1 = index_of(table, template, "index_1")?;
    let index_2 = index_of(table, template, "index_2")?;
    let values = table.table("values")?;

    // shape against the index
    let line = table.require("values")?.line;
    let rows = if index_2.is_empty() { 1 } else { index_1.len() };
    let columns = if index_2.is_empty() { index_1.len().max(1) } else { index_2.len() };
    if values.len() != rows || values.iter().any(|row| row.len() != columns) {
        bail!("{}: {} values are not {rows} by {columns} as the index needs", table.place(line), table.kind);
    }
    Ok(Table { index_1, index_2, values })
}

// The selector is a timing_type (rising_edge, setup_rising) for timing groups,
// or a group kind such as internal_power. An empty related pin matches groups
// without one, as the kit's hidden power groups are.
pub fn kit_tables(
    lib: &Group,
    cell: &str,
    pin: &str,
    related_pin: &str,
    selector: &str,
    table: &str,
) -> Result<Vec<KitTable>> {
    let cell_group = lib.group("cell", cell)?;
    let pin_group = cell_group.group("pin", pin)?;
    let arcs: Vec<&Group> = if pin_group.children(selector).next().is_some() {
        pin_group.children(selector).collect()
    } else {
        pin_group
            .children("timing")
            .filter(|arc| {
                let timing_type = arc.text("timing_type").unwrap_or_else(|_| "combinational".into());
                timing_type == selector
            })
            .collect()
    };

    let mut found = Vec::new();
    for arc in arcs.into_iter().filter(|arc| related_to(arc, related_pin)) {
        for group in arc.children(table) {
            found.push(KitTable {
                when: arc.text("when").ok(),
                related_pg_pin: arc.text("related_pg_pin").ok(),
                table: table_of(lib, group)?,
            });
        }
    }
    if found.is_empty() {
        bail!(
            "{}: cell {cell} pin {pin} has no {table} table for {selector} related to \"{related_pin}\"",
            pin_group.place(pin_group.line)
        );
    }
    Ok(found)
}

pub fn kit_table(
    lib: &Group,
    cell: &str,
    pin: &str,
    related_pin: &str,
    selector: &str,
    table: &str,
) -> Result<Table> {
    let mut found = kit_tables(lib, cell, pin, related_pin, selector, table)?;
    if found.len() > 1 {
        bail!(
            "{}: cell {cell} pin {pin} has {} {table} tables for {selector} related to \"{related_pin}\"",
            lib.source,
            found.len()
        );
    }
    Ok(found.remove(0).table)
}

// ----------------------------------------------------------------------------
// Tests
// ----------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    const SAMPLE: &str = r#"/* header
   comment */
library (sample) {
  delay_model : table_lookup; // line comment
  time_unit : "1ps";
  capacitive_load_unit (1,ff);
  voltage_map (VDD, 0.7);
  nom_voltage : 0.7
  lu_table_template (delay_2x2) {
    index_1 ("5, 10");
    index_2 ("1, 2");
  }
  cell (DFF) {
    area : 0.29;
    statetable ("CLK D", "IQ") { \
      table : "L L : - : L , \
               H - : - : N ";
    }
    pin (Q) {
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (delay_2x2) {
          values ( \
            "1, 2", \
            "3, 4" \
          );
        }
      }
    }
  }
}
"#;

    fn error_of(text: &str) -> String {
        format!("{:#}", parse_library(text, "garbled.lib").unwrap_err())
    }

    #[test]
    fn nesting_is_limited_by_count() {
        let nested = |depth: usize| format!("{}{}", (0..depth).map(|k| format!("g{k} (x) {{ ")).collect::<String>(), "}".repeat(depth));
        assert!(parse_library(&nested(MAX_DEPTH), "deep.lib").is_ok());
        let error = parse_library(&nested(MAX_DEPTH + 1), "deep.lib").unwrap_err().to_string();
        assert!(error.contains("deep.lib:1") && error.contains("nested deeper"), "{error}");
        // far past the limit it still fails instead of overflowing the stack
        assert!(parse_library(&nested(200_000), "deep.lib").is_err());
    }

    #[test]
    fn sample_syntax() {
        let lib = parse_library(SAMPLE, "sample.lib").unwrap();
        assert_eq!((lib.kind.as_str(), lib.name(), lib.line), ("library", "sample", 3));
        assert_eq!(lib.text("delay_model").unwrap(), "table_lookup");
        assert_eq!(lib.text("time_unit").unwrap(), "1ps");
        assert_eq!(lib.number("nom_voltage").unwrap(), 0.7);
        let unit = &lib.require("capacitive_load_unit").unwrap().values;
        assert_eq!(unit, &[Value::Number(1.0), Value::Word("ff".into())]);
        assert_eq!(lib.require("voltage_map").unwrap().values[1], Value::Number(0.7));

        let cell = lib.group("cell", "DFF").unwrap();
        let state = &cell.groups[0];
        assert_eq!(state.names, ["CLK D", "IQ"]);
        let rows = state.text("table").unwrap();
        assert!(!rows.contains('\\') && !rows.contains('\n') && rows.ends_with("H - : - : N "));

        let table = kit_table(&lib, "DFF", "Q", "CLK", "rising_edge", "cell_rise").unwrap();
        assert_eq!(table.index_1, [5.0, 10.0]);
        assert_eq!(table.values, [[1.0, 2.0], [3.0, 4.0]]);
        assert!(kit_table(&lib, "DFF", "Q", "CLK", "setup_rising", "cell_rise").is_err());
    }

    #[test]
    fn garbled_text_names_the_line() {
        let unclosed = SAMPLE.trim_end().trim_end_matches('}');
        let message = error_of(unclosed);
        assert!(
            message.contains("garbled.lib:31: file ends inside library (sample) opened at line 3"),
            "{message}"
        );
        let extra = format!("{SAMPLE}}}\n");
        assert!(error_of(&extra).contains("garbled.lib:33:"), "{}", error_of(&extra));
        let open = SAMPLE.replacen("(1,ff);", "(1,ff)", 1);
        let message = error_of(&open);
        assert!(message.contains("garbled.lib:6: attribute capacitive_load_unit"), "{message}");
        let run_on = SAMPLE.replacen("area : 0.29;", "area : 0.29 pin : Q;", 1);
        assert!(error_of(&run_on).contains("garbled.lib:14: attribute area"), "{}", error_of(&run_on));
    }

    #[test]
    fn bad_numbers_and_missing_attributes_fail() {
        let lib = parse_library(&SAMPLE.replacen("\"5, 10\"", "\"5, 1O\"", 1), "bad.lib").unwrap();
        let bad =
            format!("{:#}", kit_table(&lib, "DFF", "Q", "CLK", "rising_edge", "cell_rise").unwrap_err());
        assert!(bad.contains("bad.lib:10: index_1 entry \"1O\""), "{bad}");
        let short = SAMPLE.replacen("\"3, 4\"", "\"3\"", 1);
        let lib_short = parse_library(&short, "short.lib").unwrap();
        let shape = format!(
            "{:#}",
            kit_table(&lib_short, "DFF", "Q", "CLK", "rising_edge", "cell_rise").unwrap_err()
        );
        assert!(shape.contains("short.lib:24: cell_rise values are not 2 by 2"), "{shape}");
        let missing = format!("{:#}", lib.number("nom_process").unwrap_err());
        assert!(missing.contains("bad.lib:3:") && missing.contains("nom_process"), "{missing}");
        let file = format!("{:#}", read_library("nokit/missing.lib").unwrap_err());
        assert!(file.contains("nokit/missing.lib"), "{file}");
    }

    #[test]
    fn kit_library() {
        let flow = std::env::var("FLOW_HOME").expect("FLOW_HOME is not set");
        let path = format!("{flow}/platforms/asap7/lib/NLDM/asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib");
        let lib = read_library(&path).unwrap();
        assert_eq!(lib.children("cell").count(), 33);

        let cell = "DFFHQNx1_ASAP7_75t_R";
        let delay = kit_table(&lib, cell, "QN", "CLK", "rising_edge", "cell_rise").unwrap();
        assert_eq!((delay.index_1.len(), delay.index_2.len(), delay.values.len()), (7, 7, 7));
        assert_eq!((delay.values[0][0], delay.values[0][6]), (46.8856, 233.065));
        let power = kit_tables(&lib, cell, "QN", "CLK", "internal_power", "rise_power").unwrap();
        let rails: Vec<_> = power.iter().map(|found| found.related_pg_pin.clone().unwrap()).collect();
        assert_eq!(rails, ["VDD", "VSS"]);
        assert!(kit_table(&lib, cell, "QN", "CLK", "internal_power", "rise_power").is_err());
    }
}
