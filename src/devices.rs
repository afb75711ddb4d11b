// ============================================================================
// devices.rs : device sweep, stored tables and table lookup
// ============================================================================
//
// One ngspice session per corner sweeps every device model and gate length of
// the characterised netlists over Vgs and Vds, one fin, bulk on source. Each
// geometry gets a table file in build/devices/CORNER/. Tables hold device
// polarity: for a PMOS every voltage, current and charge is negated, so both
// kinds conduct at positive Vgs and Vds. Lookup is bicubic (table.rs) and
// returns the drain and gate currents and the four terminal charges with their
// partial derivatives, per fin.

use crate::corners::Flavour;
use crate::netlist::{parse_value, Library};
use crate::templates::template;
use crate::table::{check_axis, Bicubic, Sample};
use anyhow::{anyhow, bail, Context as _, Result};
use nom::bytes::complete::take_while1;
use nom::character::complete::{space0, space1};
use nom::combinator::all_consuming;
use nom::multi::separated_list1;
use nom::number::complete::double;
use nom::sequence::{preceded, terminated};
use nom::IResult;
use std::collections::{BTreeMap, HashMap};
use std::fmt::Write as _;
use std::fs;
use std::path::{Path, PathBuf};

// Figures of a device, in file order
pub const FIGURES: usize = 7;
pub const QUANTITIES: [&str; FIGURES] = ["id", "ig", "qg", "qd", "qs", "qb", "igidl"];
pub const UNITS: [&str; FIGURES] = ["A", "A", "C", "C", "C", "C", "A"];
pub const GIDL: usize = 6;

// Figures that are currents, held to the current floor
pub fn is_current(quantity: usize) -> bool {
    UNITS[quantity] == "A"
}

// Fin counts swept for every geometry. Currents, qg, qd and qs scale with the
// fin count, but the model's qb holds a part of about -7.0e-21 C per device
// that does not (an ngspice probe at Vgs -0.5 to 0.7 V gave qb of -6.9999,
// -7.0014, -7.0029 and -7.0044e-21 C for 1 to 4 fins), so a one-fin table
// times three misses qb of a 3-fin device by 1.4e-20 C, 4.7 times the limit.
// A table therefore holds a one-fin and a two-fin device, and n fins are
// (2 - n) times the first plus (n - 1) times the second, exact for every
// figure that is affine in the fin count.
pub const FINS: [u32; 2] = [1, 2];

// Newton tolerances of the sweep and of the direct operating points. The
// devices sit between ideal sources, so these only close the model's own
// internal nodes, and reltol and vntol are tight so that the comparison sees
// the table alone. abstol stays at ngspice's 1 pA: below it the OSDI model's
// rounding noise defeats Newton at negative Vgs and Vds (a probe at 0.1 pA
// fell back to gmin and source stepping on 66 points of one Vds segment).
pub const OPTIONS: &str = "reltol=1e-6 abstol=1e-12 vntol=1e-9";

// A point that ngspice could solve only with a convergence aid is an error,
// so that no table value comes from a rescued solution.
pub fn check_no_rescue(deck_name: &str, output: &str) -> Result<()> {
    for line in output.lines() {
        let lower = line.to_ascii_lowercase();
        if lower.contains("stepping") || lower.contains("transient op") {
            bail!("{deck_name}: a point needed a convergence aid: {}", line.trim());
        }
    }
    Ok(())
}

// ----------------------------------------------------------------------------
// Geometries
// ----------------------------------------------------------------------------

#[derive(Clone, Debug, PartialEq)]
pub struct Geometry {
    pub model: String,
    pub length: f64,
}

impl Geometry {
    // gate length in nm, '.' written as 'p': 2e-08 is L20n, 2.15e-08 is L21p5n
    pub fn length_label(&self) -> String {
        let nm = (self.length * 1e12).round() / 1000.0;
        format!("L{}n", format!("{nm}").replace('.', "p"))
    }

    pub fn file_name(&self) -> String {
        format!("{}_{}.tbl", self.model, self.length_label())
    }

    pub fn label(&self) -> String {
        format!("{} L={:e}", self.model, self.length)
    }

    fn same(&self, model: &str, length: f64) -> bool {
        self.model == model && (self.length - length).abs() <= 1e-6 * self.length.abs()
    }
}

fn push_geometry(found: &mut Vec<Geometry>, model: &str, length: f64) {
    if !found.iter().any(|g| g.same(model, length)) {
        found.push(Geometry { model: model.to_string(), length });
    }
}

// Device geometries of transistor cards written in a deck template (the clock
// buffer's inverters): name, four nodes, model, then L= among the parameters.
pub fn deck_geometries(template_name: &str, text: &str) -> Result<Vec<Geometry>> {
    let mut found = Vec::new();
    for (number, line) in text.lines().enumerate() {
        let fields: Vec<&str> = line.split_whitespace().collect();
        let is_device = fields.first().is_some_and(|name| name.starts_with('N') || name.starts_with('M'));
        if !is_device || fields.len() < 6 || !fields[5].contains("mos") {
            continue;
        }
        let length = fields[6..]
            .iter()
            .find_map(|field| field.strip_prefix("L=").or_else(|| field.strip_prefix("l=")))
            .and_then(parse_value)
            .ok_or_else(|| anyhow!("{template_name} line {}: transistor without a readable L=: {line}", number + 1))?;
        push_geometry(&mut found, fields[5], length);
    }
    Ok(found)
}

// Every model and gate length of the given kit cells, flattened by the nom
// parser, and of the clock buffer template with the flavour's devices, sorted
// by model then length
pub fn geometries(library: &Library, cells: &[&str], flavour: Flavour) -> Result<Vec<Geometry>> {
    let mut found = Vec::new();
    for cell in cells {
        for (model, length) in library.flatten(cell)?.geometries() {
            push_geometry(&mut found, &model, length);
        }
    }
    let buffer = template("clock_buffer.sp")?.replace("{nmos}", flavour.nmos()).replace("{pmos}", flavour.pmos());
    for geometry in deck_geometries("clock_buffer.sp", &buffer)? {
        push_geometry(&mut found, &geometry.model, geometry.length);
    }
    found.sort_by(|a, b| a.model.cmp(&b.model).then(a.length.total_cmp(&b.length)));
    Ok(found)
}

// Polarity of each model from the `type` parameter of its .model card
pub fn model_types(card_name: &str, text: &str) -> Result<HashMap<String, i32>> {
    let mut types = HashMap::new();
    for (number, line) in text.lines().enumerate() {
        let fields: Vec<&str> = line.split_whitespace().collect();
        if fields.len() < 3 || !fields[0].eq_ignore_ascii_case(".model") {
            continue;
        }
        let joined = fields[2..].join(" ").replace(" = ", "=").replace("= ", "=").replace(" =", "=");
        let kind = joined
            .split_whitespace()
            .find_map(|field| field.strip_prefix("type="))
            .ok_or_else(|| anyhow!("{card_name} line {}: model {} has no type", number + 1, fields[1]))?;
        let sign = match kind {
            "1" => 1,
            "-1" => -1,
            other => bail!("{card_name} line {}: model {} has type {other}, not 1 or -1", number + 1, fields[1]),
        };
        types.insert(fields[1].to_ascii_lowercase(), sign);
    }
    Ok(types)
}

// ----------------------------------------------------------------------------
// Grid
// ----------------------------------------------------------------------------

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Segment {
    pub start: f64,
    pub stop: f64,
    pub step: f64,
}

impl Segment {
    pub fn points(&self) -> Vec<f64> {
        let count = ((self.stop - self.start) / self.step).round() as usize + 1;
        (0..count).map(|k| round_uv(self.start + k as f64 * self.step)).collect()
    }

    // the same points in the other polarity
    pub fn mirrored(&self) -> Segment {
        Segment { start: -self.stop, stop: -self.start, step: self.step }
    }
}

pub fn round_uv(volts: f64) -> f64 {
    (volts * 1e6).round() / 1e6
}

#[derive(Clone, Debug)]
pub struct Grid {
    pub vgs: Vec<Segment>,
    pub vds: Vec<Segment>,
}

fn seg(start: f64, stop: f64, step: f64) -> Segment {
    Segment { start, stop, step }
}

// The axes of architecture section 5: Vgs at 10 mV, Vds at 10 mV with 1 mV
// steps below 50 mV, both from -1 to 1 V in device polarity.
pub fn grid() -> Grid {
    Grid {
        vgs: vec![seg(-1.0, 1.0, 0.01)],
        vds: vec![seg(-1.0, -0.06, 0.01), seg(-0.05, 0.05, 0.001), seg(0.06, 1.0, 0.01)],
    }
}

// Centre of every interval of an axis
pub fn centres(axis: &[f64]) -> Vec<f64> {
    axis.windows(2).map(|pair| round_uv((pair[0] + pair[1]) / 2.0)).collect()
}

// Points as the fewest dc segments: maximal runs of equal spacing
pub fn segments_of(points: &[f64]) -> Vec<Segment> {
    let mut found: Vec<Segment> = Vec::new();
    let mut start = 0;
    while start < points.len() {
        let mut stop = start;
        if start + 1 < points.len() {
            let step = points[start + 1] - points[start];
            stop = start + 1;
            while stop + 1 < points.len() && ((points[stop + 1] - points[stop]) - step).abs() < 1e-9 {
                stop += 1;
            }
        }
        let step = if stop > start { round_uv(points[start + 1] - points[start]) } else { 0.001 };
        found.push(Segment { start: points[start], stop: points[stop], step });
        start = stop + 1;
    }
    found
}

pub fn axis_points(segments: &[Segment]) -> Result<Vec<f64>> {
    let points: Vec<f64> = segments.iter().flat_map(|s| s.points()).collect();
    check_axis("sweep", &points)?;
    Ok(points)
}

// Position of a value on an axis, within 0.1 uV
fn index_of(axis: &[f64], value: f64) -> Option<usize> {
    let at = axis.partition_point(|&node| node < value - 1e-7);
    (at < axis.len() && (axis[at] - value).abs() <= 1e-7).then_some(at)
}

// ----------------------------------------------------------------------------
// Sweep deck and its output
// ----------------------------------------------------------------------------

// The drain and gate currents are the model's own terminal currents, ideff
// and igtot, not the currents of the sources. A source current carries the
// Newton residual of its node, up to abstol: a probe at Vgs -0.305 V and Vds
// -0.315 V gave the drain source 10.74 pA by op and 7.28 pA inside a dc
// sweep, against ideff 10.81 pA, while the source current and ideff agree to
// eight digits at 13 uA. ideff and igtot are evaluated at the solved bias and
// carry no residual.
pub fn op_vectors(device: &str) -> [String; FIGURES] {
    ["ideff", "igtot", "qg", "qd", "qs", "qb", "igidl"].map(|name| format!("@{device}[{name}]"))
}

// Columns of one device in a sweep file
pub fn vectors(k: usize) -> String {
    let mut names = vec![format!("v(g{k})"), format!("v(d{k})")];
    for fins in FINS {
        names.extend(op_vectors(&format!("n{k}_{fins}")));
    }
    names.join(" ")
}

pub fn polarity(types: &HashMap<String, i32>, geometry: &Geometry) -> Result<i32> {
    types.get(&geometry.model.to_ascii_lowercase()).copied().ok_or_else(|| anyhow!("model {} has no .model card in the corner's model file", geometry.model))
}

// Values of one device on the full grid, filled from the sweep's files
pub struct Filling {
    pub vgs: Vec<f64>,
    pub vds: Vec<f64>,
    pub sign: i32,
    // the six figures of the one-fin copy, then those of the two-fin copy
    pub values: [Vec<f64>; 2 * FIGURES],
    filled: Vec<bool>,
}

impl Filling {
    pub fn new(vgs: Vec<f64>, vds: Vec<f64>, sign: i32) -> Filling {
        let n = vgs.len() * vds.len();
        Filling { vgs, vds, sign, values: std::array::from_fn(|_| vec![0.0; n]), filled: vec![false; n] }
    }

    // A full grid of values, as a window cut from a stored table
    pub fn from_values(vgs: Vec<f64>, vds: Vec<f64>, sign: i32, values: [Vec<f64>; 2 * FIGURES]) -> Result<Filling> {
        let n = vgs.len() * vds.len();
        if values.iter().any(|v| v.len() != n) {
            bail!("values do not fill a {} by {} grid", vgs.len(), vds.len());
        }
        Ok(Filling { vgs, vds, sign, values, filled: vec![true; n] })
    }

    // Rows of one wrdata file: the scale, v(g), v(d), then per copy the
    // drain and gate currents and qg qd qs qb
    pub fn read_file(&mut self, name: &str, text: &str) -> Result<usize> {
        let mut lines = text.lines();
        let header = lines.next().ok_or_else(|| anyhow!("{name} is empty"))?;
        if header.split_whitespace().count() != ROW {
            bail!("{name}: header `{}` does not name a scale and {} vectors", header.trim(), ROW - 1);
        }
        let mut rows = 0;
        for (number, line) in lines.enumerate() {
            let place = || format!("{name} line {}", number + 2);
            let numbers = all_consuming(numbers_line)(line).map_err(|_| anyhow!("{}: cannot read `{line}`", place()))?.1;
            if numbers.len() != ROW || numbers.iter().any(|v| !v.is_finite()) {
                bail!("{}: expected {ROW} finite numbers in `{line}`", place());
            }
            let s = self.sign as f64;
            let (vgs, vds) = (round_uv(s * numbers[1]), round_uv(s * numbers[2]));
            let (Some(i), Some(j)) = (index_of(&self.vgs, vgs), index_of(&self.vds, vds)) else {
                bail!("{}: bias vgs {vgs} V, vds {vds} V is not on the grid", place());
            };
            let k = i * self.vds.len() + j;
            if self.filled[k] {
                bail!("{}: bias vgs {vgs} V, vds {vds} V written twice", place());
            }
            self.filled[k] = true;
            // ideff and igtot flow into the drain and the gate
            for (q, value) in numbers[3..].iter().enumerate() {
                self.values[q][k] = s * value;
            }
            rows += 1;
        }
        if rows == 0 {
            bail!("{name} holds no rows");
        }
        Ok(rows)
    }

    pub fn check_complete(&self, label: &str) -> Result<()> {
        if let Some(k) = self.filled.iter().position(|f| !f) {
            let (i, j) = (k / self.vds.len(), k % self.vds.len());
            bail!("{label}: sweep wrote no point at vgs {} V, vds {} V", self.vgs[i], self.vds[j]);
        }
        Ok(())
    }
}

// numbers in one wrdata row: scale, v(g), v(d) and six figures per copy
const ROW: usize = 3 + FIGURES * FINS.len();

fn numbers_line(input: &str) -> IResult<&str, Vec<f64>> {
    preceded(space0, terminated(separated_list1(space1, double), space0))(input)
}

// ----------------------------------------------------------------------------
// Table files
// ----------------------------------------------------------------------------

#[derive(Clone, Debug)]
pub struct Header {
    pub corner: String,
    pub model: String,
    pub length: f64,
    pub sign: i32,
}

pub fn table_text(header: &Header, filling: &Filling, generator: &str) -> Result<String> {
    let mut out = String::new();
    writeln!(out, "# charge-ledger device table, generated by {generator}; do not edit")?;
    writeln!(out, "# one fin, bulk on source, device polarity (a PMOS's biases, currents and charges negated)")?;
    writeln!(out, "# id and ig flow into the drain and gate; qg qd qs qb are the model's operating-point charges")?;
    writeln!(out, "# columns ending 1 hold a one-fin device, ending 2 a two-fin device; n fins are (2 - n) times the first plus (n - 1) times the second")?;
    writeln!(out, "corner {}", header.corner)?;
    writeln!(out, "model {}", header.model)?;
    writeln!(out, "length {:e}", header.length)?;
    writeln!(out, "polarity {}", if header.sign > 0 { "n" } else { "p" })?;
    writeln!(out, "fins {}", FINS.map(|f| f.to_string()).join(" "))?;
    writeln!(out, "vgs {} {}", filling.vgs.len(), join(&filling.vgs))?;
    writeln!(out, "vds {} {}", filling.vds.len(), join(&filling.vds))?;
    writeln!(out, "columns vgs vds {}", columns())?;
    writeln!(out, "units V V {}", UNITS.repeat(FINS.len()).join(" "))?;
    writeln!(out, "rows {}", filling.vgs.len() * filling.vds.len())?;
    for (i, vgs) in filling.vgs.iter().enumerate() {
        for (j, vds) in filling.vds.iter().enumerate() {
            let k = i * filling.vds.len() + j;
            write!(out, "{vgs} {vds}")?;
            for column in &filling.values {
                write!(out, " {:.8e}", column[k])?;
            }
            out.push('\n');
        }
    }
    out.push_str("end\n");
    Ok(out)
}

fn columns() -> String {
    FINS.iter().flat_map(|fins| QUANTITIES.iter().map(move |q| format!("{q}{fins}"))).collect::<Vec<_>>().join(" ")
}

fn join(values: &[f64]) -> String {
    values.iter().map(|v| format!("{v}")).collect::<Vec<_>>().join(" ")
}

// Written under a temporary name and renamed, so that another job never reads
// half a table
pub fn write_table(path: &Path, text: &str) -> Result<()> {
    let folder = path.parent().ok_or_else(|| anyhow!("{} has no folder", path.display()))?;
    fs::create_dir_all(folder).with_context(|| format!("cannot make {}", folder.display()))?;
    let temporary = path.with_extension(format!("tbl.tmp{}", std::process::id()));
    fs::write(&temporary, text).with_context(|| format!("cannot write {}", temporary.display()))?;
    fs::rename(&temporary, path).with_context(|| format!("cannot rename {} to {}", temporary.display(), path.display()))
}

#[derive(Clone, Debug)]
pub struct DeviceTable {
    pub path: PathBuf,
    pub header: Header,
    surfaces: Vec<Bicubic>,
    // set when the fin rule is applied to the nodes for one fin count
    fins: Option<u32>,
}

// Currents and charges at one bias with their partial derivatives
#[derive(Clone, Copy, Debug)]
pub struct Lookup {
    pub value: [f64; FIGURES],
    pub d_vgs: [f64; FIGURES],
    pub d_vds: [f64; FIGURES],
}

fn key_value(input: &str) -> IResult<&str, &str> {
    terminated(take_while1(|c: char| c.is_ascii_alphanumeric() || c == '_'), space0)(input)
}

impl DeviceTable {
    pub fn read(path: &Path) -> Result<DeviceTable> {
        let text = fs::read_to_string(path).with_context(|| format!("device table {} missing; run `charge-ledger sweep`", path.display()))?;
        DeviceTable::parse(path, &text)
    }

    pub fn parse(path: &Path, text: &str) -> Result<DeviceTable> {
        let name = path.display().to_string();
        let mut fields: BTreeMap<&str, (usize, &str)> = BTreeMap::new();
        let mut lines = text.lines().enumerate().filter(|(_, line)| !line.starts_with('#'));
        // header, up to and including `rows`
        for (number, line) in lines.by_ref() {
            let (rest, key) = key_value(line).map_err(|_| anyhow!("{name} line {}: cannot read `{line}`", number + 1))?;
            if fields.insert(key, (number + 1, rest)).is_some() {
                bail!("{name} line {}: `{key}` given twice", number + 1);
            }
            if key == "rows" {
                break;
            }
        }
        let field = |key: &str| fields.get(key).copied().ok_or_else(|| anyhow!("{name}: header has no `{key}` line"));
        let number_of = |key: &str| -> Result<f64> {
            let (line, rest) = field(key)?;
            parse_number(rest).ok_or_else(|| anyhow!("{name} line {line}: `{key}` is not a finite number: `{rest}`"))
        };
        let axis_of = |key: &str| -> Result<Vec<f64>> {
            let (line, rest) = field(key)?;
            let values = all_consuming(numbers_line)(rest).map_err(|_| anyhow!("{name} line {line}: cannot read axis {key}"))?.1;
            if values.is_empty() || values[0] as usize != values.len() - 1 || values.iter().any(|v| !v.is_finite()) {
                bail!("{name} line {line}: axis {key} does not hold the count it gives");
            }
            let axis = values[1..].to_vec();
            check_axis(key, &axis).with_context(|| format!("{name} line {line}"))?;
            Ok(axis)
        };
        let (columns_line, written) = field("columns")?;
        let expected = format!("vgs vds {}", columns());
        if written.trim() != expected {
            bail!("{name} line {columns_line}: columns `{written}` differ from `{expected}`");
        }
        let sign = match field("polarity")?.1.trim() {
            "n" => 1,
            "p" => -1,
            other => bail!("{name} line {}: polarity `{other}` is neither n nor p", field("polarity")?.0),
        };
        let (fins_line, fins) = field("fins")?;
        if fins.trim() != FINS.map(|f| f.to_string()).join(" ") {
            bail!("{name} line {fins_line}: fins `{fins}` differ from {FINS:?}");
        }
        let header = Header { corner: field("corner")?.1.trim().to_string(), model: field("model")?.1.trim().to_string(), length: number_of("length")?, sign };
        let (vgs, vds) = (axis_of("vgs")?, axis_of("vds")?);
        let rows = number_of("rows")?;
        let count = vgs.len() * vds.len();
        if rows != count as f64 {
            bail!("{name}: `rows {rows}` differs from the {count} points of the axes");
        }
        let mut values: [Vec<f64>; 2 * FIGURES] = std::array::from_fn(|_| Vec::with_capacity(count));
        let mut read = 0;
        let mut ended = false;
        for (number, line) in lines {
            if ended {
                bail!("{name} line {}: text after `end`", number + 1);
            }
            if line == "end" {
                ended = true;
                continue;
            }
            let numbers = all_consuming(numbers_line)(line).map_err(|_| anyhow!("{name} line {}: cannot read `{line}`", number + 1))?.1;
            if numbers.len() != 2 + values.len() || numbers.iter().any(|v| !v.is_finite()) {
                bail!("{name} line {}: expected {} finite numbers in `{line}`", number + 1, 2 + values.len());
            }
            if read >= count {
                bail!("{name} line {}: more rows than the {count} given", number + 1);
            }
            let (i, j) = (read / vds.len(), read % vds.len());
            if (numbers[0] - vgs[i]).abs() > 1e-9 || (numbers[1] - vds[j]).abs() > 1e-9 {
                bail!("{name} line {}: bias {} {} out of order, expected {} {}", number + 1, numbers[0], numbers[1], vgs[i], vds[j]);
            }
            for (column, value) in values.iter_mut().zip(&numbers[2..]) {
                column.push(*value);
            }
            read += 1;
        }
        if read != count || !ended {
            bail!("{name}: truncated, {read} of {count} rows{}", if ended { "" } else { " and no `end` line" });
        }
        let surfaces = values
            .into_iter()
            .map(|v| Bicubic::new(vgs.clone(), vds.clone(), v))
            .collect::<Result<Vec<_>>>()
            .with_context(|| format!("{name}: table"))?;
        Ok(DeviceTable { path: path.to_path_buf(), header, surfaces, fins: None })
    }

    // The same table for one fin count, with the fin rule applied to the
    // stored nodes. Slopes are linear in the node values, so lookups agree
    // with the two-copy table while evaluating six patches instead of twelve.
    pub fn for_fins(&self, nfin: u32) -> Result<DeviceTable> {
        if self.fins.is_some() || nfin == 0 {
            bail!("{}: cannot make a {nfin}-fin table from this one", self.label());
        }
        let n = nfin as f64;
        let (vgs, vds) = (self.vgs().to_vec(), self.vds().to_vec());
        let mut surfaces = Vec::with_capacity(FIGURES);
        for q in 0..FIGURES {
            let values = (0..vgs.len())
                .flat_map(|i| (0..vds.len()).map(move |j| (i, j)))
                .map(|(i, j)| (2.0 - n) * self.surfaces[q].node(i, j) + (n - 1.0) * self.surfaces[FIGURES + q].node(i, j))
                .collect();
            surfaces.push(Bicubic::new(vgs.clone(), vds.clone(), values)?);
        }
        Ok(DeviceTable { path: self.path.clone(), header: self.header.clone(), surfaces, fins: Some(nfin) })
    }

    pub fn vgs(&self) -> &[f64] {
        self.surfaces[0].x()
    }

    pub fn vds(&self) -> &[f64] {
        self.surfaces[0].y()
    }

    pub fn label(&self) -> String {
        format!("{} L={:e}", self.header.model, self.header.length)
    }

    // Stored value of figure q of the copy with FINS[copy] fins at node (i, j)
    pub fn node(&self, copy: usize, q: usize, i: usize, j: usize) -> f64 {
        self.surfaces[FIGURES * copy + q].node(i, j)
    }

    // Device polarity, `nfin` fins. `device` names the instance for errors.
    pub fn lookup(&self, device: &str, nfin: u32, vgs: f64, vds: f64) -> Result<Lookup> {
        let place = self.surfaces[0].place(vgs, vds).ok_or_else(|| {
            let (g, d) = (self.vgs(), self.vds());
            anyhow!(
                "device {device} ({}): bias vgs {vgs} V, vds {vds} V is outside the table (vgs {} to {} V, vds {} to {} V, {})",
                self.label(), g[0], g[g.len() - 1], d[0], d[d.len() - 1], self.path.display()
            )
        })?;
        if nfin == 0 {
            bail!("device {device} ({}) has no fins", self.label());
        }
        if let Some(fins) = self.fins {
            if nfin != fins {
                bail!("device {device} ({}) has {nfin} fins, but this table is made for {fins}", self.label());
            }
            let mut found = Lookup { value: [0.0; FIGURES], d_vgs: [0.0; FIGURES], d_vds: [0.0; FIGURES] };
            for (q, surface) in self.surfaces.iter().enumerate() {
                let Sample { value, d_x, d_y } = surface.at(&place);
                found.value[q] = value;
                found.d_vgs[q] = d_x;
                found.d_vds[q] = d_y;
            }
            return Ok(found);
        }
        let n = nfin as f64;
        let weights = [2.0 - n, n - 1.0];
        let mut found = Lookup { value: [0.0; FIGURES], d_vgs: [0.0; FIGURES], d_vds: [0.0; FIGURES] };
        for (k, surface) in self.surfaces.iter().enumerate() {
            let (copy, q) = (k / FIGURES, k % FIGURES);
            if weights[copy] == 0.0 {
                continue;
            }
            let Sample { value, d_x, d_y } = surface.at(&place);
            found.value[q] += weights[copy] * value;
            found.d_vgs[q] += weights[copy] * d_x;
            found.d_vds[q] += weights[copy] * d_y;
        }
        Ok(found)
    }

    // As `terminal`, but a bias beyond the table is taken from the nearest
    // edge point, extended along its slopes, and flagged. Newton iterates may
    // pass outside the table on their way; a solution may not.
    pub fn terminal_extended(&self, device: &str, nfin: u32, vg: f64, vd: f64, vs: f64) -> Result<(Lookup, bool)> {
        let s = self.header.sign as f64;
        let (vgs, vds) = (s * (vg - vs), s * (vd - vs));
        let (g, d) = (self.vgs(), self.vds());
        let clamped = (vgs.clamp(g[0], g[g.len() - 1]), vds.clamp(d[0], d[d.len() - 1]));
        if !(vgs.is_finite() && vds.is_finite()) {
            bail!("device {device} ({}): bias vgs {vgs} V, vds {vds} V is not finite", self.label());
        }
        let mut found = self.lookup(device, nfin, clamped.0, clamped.1)?;
        let outside = clamped != (vgs, vds);
        if outside {
            for q in 0..FIGURES {
                found.value[q] += found.d_vgs[q] * (vgs - clamped.0) + found.d_vds[q] * (vds - clamped.1);
            }
        }
        Ok((Lookup { value: found.value.map(|v| s * v), d_vgs: found.d_vgs, d_vds: found.d_vds }, outside))
    }

    // GIDL of terminal x (drain or source), flowing into x and out of the
    // bulk, with its derivatives by vg and vx (by vb it is minus their sum).
    // It depends on the gate and x taken against the bulk only, so it is read
    // from the swept GIDL column with the bulk in the source's place, which
    // the sweep holds at the bulk's potential.
    pub fn bulk_leakage(&self, device: &str, nfin: u32, vg: f64, vx: f64, vb: f64) -> Result<(f64, f64, f64, bool)> {
        let s = self.header.sign as f64;
        let (vgb, vxb) = (s * (vg - vb), s * (vx - vb));
        if !(vgb.is_finite() && vxb.is_finite()) {
            bail!("device {device} ({}): bulk bias is not finite", self.label());
        }
        let (g, d) = (self.vgs(), self.vds());
        let clamped = (vgb.clamp(g[0], g[g.len() - 1]), vxb.clamp(d[0], d[d.len() - 1]));
        let place = self.surfaces[0].place(clamped.0, clamped.1).ok_or_else(|| anyhow!("device {device}: bulk bias outside the table"))?;
        let sample = |q: usize| self.surfaces[q].at(&place);
        let Sample { mut value, d_x, d_y } = match self.fins {
            Some(_) => sample(GIDL),
            None => {
                let n = nfin as f64;
                let (one, two) = (sample(GIDL), sample(FIGURES + GIDL));
                Sample { value: (2.0 - n) * one.value + (n - 1.0) * two.value, d_x: (2.0 - n) * one.d_x + (n - 1.0) * two.d_x, d_y: (2.0 - n) * one.d_y + (n - 1.0) * two.d_y }
            }
        };
        let outside = clamped != (vgb, vxb);
        if outside {
            value += d_x * (vgb - clamped.0) + d_y * (vxb - clamped.1);
        }
        Ok((s * value, d_x, d_y, outside))
    }

    // Terminal voltages as applied, `nfin` fins: currents into drain and gate
    // and the terminal charges, with derivatives by the applied Vgs and Vds
    // (the polarity's sign enters twice in a derivative and cancels)
    pub fn terminal(&self, device: &str, nfin: u32, vg: f64, vd: f64, vs: f64) -> Result<Lookup> {
        let s = self.header.sign as f64;
        let found = self.lookup(device, nfin, s * (vg - vs), s * (vd - vs))?;
        Ok(Lookup { value: found.value.map(|v| s * v), d_vgs: found.d_vgs, d_vds: found.d_vds })
    }
}

fn parse_number(text: &str) -> Option<f64> {
    all_consuming(terminated(double::<&str, nom::error::Error<&str>>, space0))(text.trim_start()).ok().map(|(_, v)| v).filter(|v| v.is_finite())
}

// Tables of a corner for a set of geometries; a geometry with no table is an
// error, never a default
#[derive(Debug)]
pub struct TableSet {
    tables: Vec<(Geometry, DeviceTable)>,
    // tables made for one fin count, shared by every circuit of the run
    made: std::sync::Mutex<Vec<(Geometry, u32, std::sync::Arc<DeviceTable>)>>,
}

impl TableSet {
    pub fn load(folder: &Path, corner: &str, geometries: &[Geometry]) -> Result<TableSet> {
        let mut tables = Vec::new();
        for geometry in geometries {
            let path = folder.join(geometry.file_name());
            if !path.is_file() {
                bail!("no device table for {} in {}; run `charge-ledger sweep --corner {corner}`", geometry.label(), folder.display());
            }
            let table = DeviceTable::read(&path)?;
            let h = &table.header;
            if h.corner != corner || !geometry.same(&h.model, h.length) {
                bail!("{}: holds {} L={:e} at {}, expected {} at {corner}", path.display(), h.model, h.length, h.corner, geometry.label());
            }
            tables.push((geometry.clone(), table));
        }
        Ok(TableSet { tables, made: std::sync::Mutex::new(Vec::new()) })
    }

    pub fn for_fins(&self, model: &str, length: f64, nfin: u32) -> Result<std::sync::Arc<DeviceTable>> {
        let mut made = self.made.lock().map_err(|_| anyhow!("device table cache poisoned"))?;
        if let Some((_, _, table)) = made.iter().find(|(g, n, _)| *n == nfin && g.same(&model.to_ascii_lowercase(), length)) {
            return Ok(table.clone());
        }
        let table = std::sync::Arc::new(self.get(model, length)?.for_fins(nfin)?);
        made.push((Geometry { model: model.to_ascii_lowercase(), length }, nfin, table.clone()));
        Ok(table)
    }

    pub fn get(&self, model: &str, length: f64) -> Result<&DeviceTable> {
        self.tables
            .iter()
            .find(|(g, _)| g.same(&model.to_ascii_lowercase(), length))
            .map(|(_, t)| t)
            .ok_or_else(|| anyhow!("device geometry {model} L={length:e} was not swept; the sweep covers {}", self.covered()))
    }

    fn covered(&self) -> String {
        self.tables.iter().map(|(g, _)| g.label()).collect::<Vec<_>>().join(", ")
    }

    pub fn tables(&self) -> impl Iterator<Item = &DeviceTable> {
        self.tables.iter().map(|(_, t)| t)
    }
}

pub fn table_folder(build: &Path, corner: &str) -> PathBuf {
    build.join("devices").join(corner)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn small_filling() -> Filling {
        let vgs = vec![0.0, 0.1, 0.2];
        let vds = vec![-0.1, 0.0, 0.1, 0.3];
        let mut filling = Filling::new(vgs.clone(), vds.clone(), 1);
        for (i, g) in vgs.iter().enumerate() {
            for (j, d) in vds.iter().enumerate() {
                let k = i * vds.len() + j;
                filling.values[0][k] = 1e-6 * (g + 0.3) * d;
                filling.values[1][k] = 1e-13 * g;
                filling.values[2][k] = 1e-17 * (1.0 + g - 0.2 * d);
                filling.values[3][k] = -1e-18 * (1.0 + d);
                filling.values[4][k] = -1e-18 * (2.0 + g);
                filling.values[5][k] = 1e-21 * (3.0 + g * d);
                filling.values[GIDL][k] = 1e-12 * (1.0 + d) * (1.0 - g);
                // the two-fin copy: twice the one-fin figures, but qb with a
                // part of -7e-21 C per device, as the kit's model has
                for q in 0..FIGURES {
                    filling.values[FIGURES + q][k] = 2.0 * filling.values[q][k];
                }
                filling.values[FIGURES + 5][k] = 2.0 * filling.values[5][k] + 7e-21;
                filling.filled[k] = true;
            }
        }
        filling
    }

    fn small_text() -> String {
        let header = Header { corner: "tt".into(), model: "nmos_rvt".into(), length: 2e-8, sign: 1 };
        table_text(&header, &small_filling(), "a unit test").unwrap()
    }

    #[test]
    fn table_round_trip() {
        let table = DeviceTable::parse(Path::new("t.tbl"), &small_text()).unwrap();
        assert_eq!(table.header.model, "nmos_rvt");
        assert_eq!(table.vds(), &[-0.1, 0.0, 0.1, 0.3]);
        let at = table.lookup("M1", 1, 0.1, 0.1).unwrap();
        assert!((at.value[0] - 1e-6 * 0.4 * 0.1).abs() < 1e-15);
        assert!((at.value[5] - 1e-21 * 3.01).abs() < 1e-30);
        // three fins: currents three times one fin, qb three times less two per-device parts
        let three = table.lookup("M1", 3, 0.1, 0.1).unwrap();
        assert!((three.value[0] - 3.0 * at.value[0]).abs() < 1e-15);
        assert!((three.value[5] - (3.0 * at.value[5] + 2.0 * 7e-21)).abs() < 1e-30);
        // the table made for three fins agrees off the grid, value and slopes
        let made = table.for_fins(3).unwrap();
        let (a, b) = (table.lookup("M1", 3, 0.137, 0.21).unwrap(), made.lookup("M1", 3, 0.137, 0.21).unwrap());
        for q in 0..FIGURES {
            // a slope that is zero in the table is held to the figure's own size per volt
            let size = a.value[q].abs();
            assert!((a.value[q] - b.value[q]).abs() <= 1e-12 * size, "{q}");
            assert!((a.d_vgs[q] - b.d_vgs[q]).abs() <= 1e-9 * a.d_vgs[q].abs().max(size), "{q}");
            assert!((a.d_vds[q] - b.d_vds[q]).abs() <= 1e-9 * a.d_vds[q].abs().max(size), "{q}");
        }
        assert!(made.lookup("M1", 2, 0.1, 0.1).unwrap_err().to_string().contains("made for 3"));
        // beyond the table: flagged, continuous at the edge, extended along the slope
        let (edge, out) = table.terminal_extended("M1", 1, 0.2, 0.3, 0.0).unwrap();
        assert!(!out);
        let (beyond, out) = table.terminal_extended("M1", 1, 0.2, 0.31, 0.0).unwrap();
        assert!(out);
        assert!((beyond.value[0] - (edge.value[0] + 0.01 * edge.d_vds[0])).abs() < 1e-15);
        assert!(table.terminal_extended("M1", 1, f64::NAN, 0.3, 0.0).is_err());
        assert!(made.for_fins(2).is_err());
        assert!(table.lookup("M1", 0, 0.1, 0.1).unwrap_err().to_string().contains("no fins"));
    }

    #[test]
    fn truncated_or_garbled_tables_fail_naming_the_file() {
        let text = small_text();
        let lines: Vec<&str> = text.lines().collect();
        // truncated: last row and `end` gone
        let cut = lines[..lines.len() - 2].join("\n");
        let error = DeviceTable::parse(Path::new("cut.tbl"), &cut).unwrap_err().to_string();
        assert!(error.contains("cut.tbl") && error.contains("truncated"), "{error}");
        // a row lost in the middle reads as out of order
        let mut lost = lines.clone();
        lost.remove(16);
        assert!(DeviceTable::parse(Path::new("lost.tbl"), &lost.join("\n")).unwrap_err().to_string().contains("lost.tbl"));
        // garbled number, NaN, a value with trailing characters, a missing key
        for (from, to) in [("1.08000000e-17", "1.0800000oe-17"), ("1.08000000e-17", "NaN"), ("1.08000000e-17", "1.08000000e-17x")] {
            let bad = text.replacen(from, to, 1);
            assert_ne!(bad, text);
            let error = DeviceTable::parse(Path::new("bad.tbl"), &bad).unwrap_err().to_string();
            assert!(error.contains("bad.tbl line"), "{error}");
        }
        let no_polarity = text.replace("polarity n\n", "");
        assert!(DeviceTable::parse(Path::new("np.tbl"), &no_polarity).unwrap_err().to_string().contains("polarity"));
        let short_axis = text.replace("vgs 3 0 0.1 0.2", "vgs 4 0 0.1 0.2");
        assert!(DeviceTable::parse(Path::new("ax.tbl"), &short_axis).is_err());
        let error = DeviceTable::read(Path::new("/nonexistent/nokit/nmos_rvt_L20n.tbl")).unwrap_err().to_string();
        assert!(error.contains("nmos_rvt_L20n.tbl") && error.contains("sweep"), "{error}");
        assert!(DeviceTable::parse(Path::new("e.tbl"), "").unwrap_err().to_string().contains("e.tbl"));
    }

    #[test]
    fn bias_outside_the_table_names_device_and_bias() {
        let table = DeviceTable::parse(Path::new("t.tbl"), &small_text()).unwrap();
        let error = table.lookup("xcell.M7", 1, 0.25, 0.05).unwrap_err().to_string();
        assert!(error.contains("xcell.M7") && error.contains("vgs 0.25 V") && error.contains("vds 0.05 V"), "{error}");
        assert!(table.lookup("M7", 1, 0.1, 0.3000001).is_err());
        assert!(table.lookup("M7", 1, 0.2, 0.3).is_ok());
    }

    #[test]
    fn polarity_and_fins_at_the_terminals() {
        let header = Header { corner: "tt".into(), model: "pmos_rvt".into(), length: 2e-8, sign: -1 };
        let text = table_text(&header, &small_filling(), "a unit test").unwrap();
        let table = DeviceTable::parse(Path::new("p.tbl"), &text).unwrap();
        // a PMOS with source at 0.7 V, gate at 0.6 V and drain at 0.6 V: device bias 0.1, 0.1
        let at = table.terminal("MP", 3, 0.6, 0.6, 0.7).unwrap();
        let device = table.lookup("MP", 3, 0.1, 0.1).unwrap();
        assert!(device.value[0] > 0.0);
        assert!((at.value[0] + device.value[0]).abs() < 1e-18);
        assert!((at.d_vgs[0] - device.d_vgs[0]).abs() < 1e-15);
        // finite difference on the applied gate voltage
        let h = 1e-6;
        let up = table.terminal("MP", 3, 0.6 + h, 0.6, 0.7).unwrap().value[0];
        let down = table.terminal("MP", 3, 0.6 - h, 0.6, 0.7).unwrap().value[0];
        assert!(((up - down) / (2.0 * h) - at.d_vgs[0]).abs() < 1e-6 * at.d_vgs[0].abs().max(1e-12));
    }

    #[test]
    fn sweep_rows_fill_the_grid_once() {
        let mut filling = Filling::new(vec![0.0, 0.1, 0.2], vec![-0.1, 0.0, 0.1], -1);
        let header = format!(" v-sweep {}\n", vectors(0));
        let header = header.as_str();
        let figures = "1e-6 2e-13 3e-17 -1e-17 -2e-17 1e-21 3e-12 2e-6 4e-13 6e-17 -2e-17 -4e-17 -5e-21 6e-12";
        let row = |g: f64, d: f64| format!("{d} {g} {d} {figures}\n");
        let mut text = header.to_string();
        for g in [0.0, -0.1, -0.2] {
            for d in [0.1, 0.0, -0.1] {
                text.push_str(&row(g, d));
            }
        }
        assert_eq!(filling.read_file("f.dat", &text).unwrap(), 9);
        filling.check_complete("pmos").unwrap();
        // PMOS: ideff of 1e-6 A into the drain is -1e-6 A in device polarity
        assert_eq!(filling.values[0][0], -1e-6);
        assert_eq!(filling.values[2][0], -3e-17);
        assert_eq!(filling.values[FIGURES + 5][0], 5e-21);
        assert_eq!(filling.values[GIDL][0], -3e-12);
        // a repeated row, an off-grid bias, a garbled row and a missing point fail
        let mut again = Filling::new(vec![0.0, 0.1, 0.2], vec![-0.1, 0.0, 0.1], -1);
        let doubled = format!("{header}{}{}", row(0.0, 0.1), row(0.0, 0.1));
        assert!(again.read_file("f.dat", &doubled).unwrap_err().to_string().contains("twice"));
        let mut off = Filling::new(vec![0.0, 0.1, 0.2], vec![-0.1, 0.0, 0.1], -1);
        assert!(off.read_file("f.dat", &format!("{header}{}", row(0.0, 0.05))).unwrap_err().to_string().contains("not on the grid"));
        assert!(off.read_file("f.dat", &format!("{header}0.1 0 0.1 {}\n", figures.replacen("2e-13", "x", 1))).is_err());
        assert!(off.read_file("f.dat", &format!("{header}0.1 0 0.1 {}\n", figures.replacen(" 6e-12", "", 1))).is_err());
        assert!(off.read_file("f.dat", header).unwrap_err().to_string().contains("no rows"));
        let mut part = Filling::new(vec![0.0, 0.1, 0.2], vec![-0.1, 0.0, 0.1], 1);
        part.read_file("f.dat", &format!("{header}0.1 0 0.1 {figures}\n")).unwrap();
        assert!(part.check_complete("nmos").unwrap_err().to_string().contains("no point"));
    }

    #[test]
    fn axes_of_the_grid() {
        let g = grid();
        let vgs = axis_points(&g.vgs).unwrap();
        let vds = axis_points(&g.vds).unwrap();
        assert_eq!(vgs.len(), 201);
        assert_eq!(vds.len(), 95 + 101 + 95);
        assert!(vds.contains(&0.0) && vds.contains(&-0.001) && vds.contains(&0.05) && vds.contains(&0.06));
        assert!(!vds.contains(&0.055));
        // the PMOS sweep's mirrored segments give the same points
        let mirrored: Vec<Segment> = g.vds.iter().rev().map(|s| s.mirrored()).collect();
        assert_eq!(axis_points(&mirrored).unwrap(), vds);
    }

    #[test]
    fn a_rescued_point_is_an_error() {
        assert!(check_no_rescue("s", "No. of Data Rows : 10\n").is_ok());
        assert!(check_no_rescue("s", "Note: Starting dynamic gmin stepping\n").unwrap_err().to_string().contains("convergence aid"));
        assert!(check_no_rescue("s", "Note: Transient op started\n").is_err());
    }

    #[test]
    fn centres_as_dc_segments() {
        let vds = axis_points(&grid().vds).unwrap();
        let middle = centres(&vds);
        assert_eq!(middle.len(), vds.len() - 1);
        assert!(middle.contains(&-0.055) && middle.contains(&-0.0495) && middle.contains(&0.0495) && middle.contains(&0.995));
        let segments = segments_of(&middle);
        assert_eq!(axis_points(&segments).unwrap(), middle);
        // a lone point between two runs keeps its own segment
        let points = [0.0, 0.01, 0.02, 0.025, 0.026, 0.027];
        let found = segments_of(&points);
        assert_eq!(axis_points(&found).unwrap(), points);
        assert_eq!(found.len(), 2);
        let found = segments_of(&[0.0, 0.01, 0.02, 0.025]);
        assert_eq!(found.len(), 2);
        assert_eq!(found[1].points(), [0.025]);
    }

    #[test]
    fn geometry_names() {
        let g = Geometry { model: "nmos_rvt".into(), length: 2e-8 };
        assert_eq!(g.file_name(), "nmos_rvt_L20n.tbl");
        assert_eq!(Geometry { model: "pmos_rvt".into(), length: 2.15e-8 }.file_name(), "pmos_rvt_L21p5n.tbl");
    }

    #[test]
    fn template_geometries_and_model_types() {
        let text = "NMN y a vss vss nmos_rvt L=2e-08 nfin={clock_nfin}\nNMP y a vdd vdd pmos_rvt L=2e-08 nfin=2\nNMQ y a vdd vdd pmos_rvt L=3e-08 nfin=2\nVDD a 0 1\n";
        let found = deck_geometries("t.sp", text).unwrap();
        assert_eq!(found.len(), 3);
        assert_eq!(found[2], Geometry { model: "pmos_rvt".into(), length: 3e-8 });
        assert!(deck_geometries("t.sp", "NMN y a vss vss nmos_rvt nfin=2\n").unwrap_err().to_string().contains("t.sp line 1"));
        let card = ".model nmos_rvt bsimcmg_va type = 1\n+ l=2e-8\n.model pmos_rvt bsimcmg_va type = -1 \n";
        let types = model_types("c.pm", card).unwrap();
        assert_eq!(types["nmos_rvt"], 1);
        assert_eq!(types["pmos_rvt"], -1);
        assert!(model_types("c.pm", ".model x bsimcmg_va version=107\n").unwrap_err().to_string().contains("no type"));
        assert!(model_types("c.pm", ".model x bsimcmg_va type = 2\n").is_err());
    }

    #[test]
    fn a_geometry_not_swept_is_an_error() {
        let folder = std::env::temp_dir().join(format!("charge-ledger-tables-{}", std::process::id()));
        let geometry = Geometry { model: "nmos_rvt".into(), length: 2e-8 };
        write_table(&folder.join(geometry.file_name()), &small_text()).unwrap();
        let set = TableSet::load(&folder, "tt", &[geometry.clone()]).unwrap();
        assert!(set.get("nmos_rvt", 2e-8).is_ok());
        let error = set.get("nmos_rvt", 2.1e-8).unwrap_err().to_string();
        assert!(error.contains("nmos_rvt L=2.1e-8") && error.contains("not swept"), "{error}");
        let longer = Geometry { model: "nmos_rvt".into(), length: 3e-8 };
        assert!(TableSet::load(&folder, "tt", &[longer]).unwrap_err().to_string().contains("no device table"));
        assert!(TableSet::load(&folder, "ss", &[geometry]).unwrap_err().to_string().contains("expected"));
        assert!(fs::read_dir(&folder).unwrap().all(|e| !e.unwrap().file_name().to_string_lossy().contains("tmp")));
    }
}
