// ============================================================================
// device_check.rs : stored tables against direct ngspice operating points
// ============================================================================
//
// Biases off the grid, drawn with a fixed seed, are solved by one ngspice op
// (one device copy per bias) and compared with the table's interpolation.
// Limit of architecture section 7: 1% or 1 pA per fin for the currents, 1% or
// 1e-21 C per fin for the charges. This is an accuracy gate.

use crate::bench::Context;
use crate::sweep::sweep_fillings;
use crate::devices::{centres, check_no_rescue, is_current, op_vectors, FIGURES, model_types, round_uv, segments_of, DeviceTable, Geometry, Grid, FINS, OPTIONS, QUANTITIES, UNITS};
use crate::engine::Runner;
use crate::ngspice::check_errors;
use crate::templates::{fill, template};
use anyhow::{anyhow, bail, Context as _, Result};
use nom::bytes::complete::take_while1;
use nom::character::complete::{char, space0};
use nom::combinator::all_consuming;
use nom::number::complete::double;
use nom::sequence::{delimited, tuple};
use nom::IResult;
use std::collections::HashMap;
use std::fmt::Write as _;
use std::fs;

pub const RELATIVE: f64 = 0.01;
pub const CURRENT_FLOOR: f64 = 1e-12;
pub const CHARGE_FLOOR: f64 = 1e-21;
pub const SEED: u64 = 0x6368_6172_6765_0004;

// Points per device: stratum, count and how the report words it
pub const STRATA: [(&str, usize, &str); 5] = [
    ("whole table", 100, "over the whole table"),
    ("|Vds| below 50 mV", 40, "with |Vds| below 50 mV"),
    ("Vgs 0 to 0.35 V", 40, "with Vgs from 0 to 0.35 V, in subthreshold"),
    ("3 fins", 10, "of a 3-fin copy over the whole table"),
    ("6 fins", 10, "of a 6-fin copy over the whole table"),
];

// ----------------------------------------------------------------------------
// Biases
// ----------------------------------------------------------------------------

// splitmix64, so the draw needs no crate and never changes with one
pub struct Draw(u64);

impl Draw {
    pub fn new(seed: u64) -> Draw {
        Draw(seed)
    }

    fn next(&mut self) -> u64 {
        self.0 = self.0.wrapping_add(0x9e37_79b9_7f4a_7c15);
        let mut z = self.0;
        z = (z ^ (z >> 30)).wrapping_mul(0xbf58_476d_1ce4_e5b9);
        z = (z ^ (z >> 27)).wrapping_mul(0x94d0_49bb_1331_11eb);
        z ^ (z >> 31)
    }

    pub fn uniform(&mut self, low: f64, high: f64) -> f64 {
        low + (high - low) * (self.next() >> 11) as f64 / (1u64 << 53) as f64
    }
}

#[derive(Clone, Debug, PartialEq)]
pub struct Bias {
    pub stratum: &'static str,
    pub vgs: f64,
    pub vds: f64,
    pub nfin: u32,
}

// Distance from the nearest node as a share of the local step
pub fn off_grid_share(axis: &[f64], v: f64) -> f64 {
    let at = axis.partition_point(|&node| node <= v).clamp(1, axis.len() - 1);
    let (low, high) = (axis[at - 1], axis[at]);
    ((v - low).min(high - v)) / (high - low)
}

// Biases strictly inside both axes, at least 5% of a step from every node
pub fn draw_biases(vgs: &[f64], vds: &[f64], seed: u64) -> Vec<Bias> {
    let mut draw = Draw::new(seed);
    let (g0, g1) = (vgs[0], vgs[vgs.len() - 1]);
    let (d0, d1) = (vds[0], vds[vds.len() - 1]);
    let mut found = Vec::new();
    for (stratum, count, _) in STRATA {
        let mut kept = 0;
        while kept < count {
            let (g, d) = match stratum {
                "|Vds| below 50 mV" => (draw.uniform(g0, g1), draw.uniform(-0.05, 0.05)),
                "Vgs 0 to 0.35 V" => (draw.uniform(0.0, 0.35), draw.uniform(d0, d1)),
                _ => (draw.uniform(g0, g1), draw.uniform(d0, d1)),
            };
            let (g, d) = (round_uv(g), round_uv(d));
            if off_grid_share(vgs, g) < 0.05 || off_grid_share(vds, d) < 0.05 {
                continue;
            }
            let nfin = match stratum {
                "3 fins" => 3,
                "6 fins" => 6,
                _ => 1,
            };
            found.push(Bias { stratum, vgs: g, vds: d, nfin });
            kept += 1;
        }
    }
    found
}

// ----------------------------------------------------------------------------
// Direct operating points
// ----------------------------------------------------------------------------

pub struct Probe<'a> {
    pub table: &'a DeviceTable,
    pub bias: Bias,
}

fn vector_names(k: usize) -> [String; FIGURES] {
    op_vectors(&format!("n{k}"))
}

pub fn op_deck(context: &Context, title: &str, probes: &[Probe]) -> Result<String> {
    let mut devices = String::new();
    let mut prints = String::new();
    for (k, probe) in probes.iter().enumerate() {
        let h = &probe.table.header;
        let s = h.sign as f64;
        writeln!(devices, "vd{k} d{k} 0 {}\nvg{k} g{k} 0 {}", s * probe.bias.vds, s * probe.bias.vgs)?;
        writeln!(devices, "n{k} d{k} g{k} 0 0 {} L={:e} nfin={}", h.model, h.length, probe.bias.nfin)?;
        writeln!(prints, "print {}", vector_names(k).join(" "))?;
    }
    let values = [
        ("title", title.to_string()),
        ("model_card", context.kit.model_card(context.corner.name).display().to_string()),
        ("options", OPTIONS.to_string()),
        ("temp", format!("{}", context.corner.temp)),
        ("devices", devices),
        ("prints", prints),
    ];
    fill("device_op.sp", &template("device_op.sp")?, &values)
}

fn printed(input: &str) -> IResult<&str, (&str, f64)> {
    let name = take_while1(|c: char| !c.is_ascii_whitespace());
    let (rest, (name, _, value)) = tuple((name, delimited(space0, char('='), space0), double))(input)?;
    Ok((rest, (name, value)))
}

// Every printed vector exactly once with a finite number, in device polarity
// and per the probe's fins as the simulator gives them (not per fin)
pub fn parse_op(deck_name: &str, output: &str, count: usize) -> Result<Vec<[f64; FIGURES]>> {
    let mut wanted: HashMap<String, (usize, usize)> = HashMap::new();
    for k in 0..count {
        for (q, name) in vector_names(k).into_iter().enumerate() {
            wanted.insert(name, (k, q));
        }
    }
    let mut found: Vec<[Option<f64>; FIGURES]> = vec![[None; FIGURES]; count];
    for line in output.lines() {
        let trimmed = line.trim();
        let Some(first) = trimmed.split_whitespace().next() else { continue };
        let Some(&(k, q)) = wanted.get(first) else { continue };
        let value = match all_consuming(printed)(trimmed) {
            Ok((_, (_, value))) if value.is_finite() => value,
            _ => bail!("{deck_name}: unparsed line `{trimmed}`"),
        };
        if found[k][q].replace(value).is_some() {
            bail!("{deck_name}: {first} printed twice");
        }
    }
    let mut values = Vec::with_capacity(count);
    for (k, row) in found.into_iter().enumerate() {
        let mut out = [0.0; FIGURES];
        for q in 0..FIGURES {
            out[q] = row[q].ok_or_else(|| anyhow!("{deck_name}: {} missing from the output", vector_names(k)[q]))?;
        }
        values.push(out);
    }
    Ok(values)
}

// Direct values of each probe in device polarity, all fins of the copy
pub fn run_probes(context: &Context, runner: &Runner, deck_name: &str, probes: &[Probe]) -> Result<Vec<[f64; FIGURES]>> {
    let deck = op_deck(context, deck_name, probes)?;
    let (_, output) = runner.run_text(deck_name, &deck)?;
    check_errors(deck_name, &output)?;
    check_no_rescue(deck_name, &output)?;
    let raw = parse_op(deck_name, &output, probes.len())?;
    Ok(raw
        .into_iter()
        .zip(probes)
        .map(|(row, probe)| {
            let s = probe.table.header.sign as f64;
            // ideff and igtot flow into the drain and the gate
            row.map(|v| s * v)
        })
        .collect())
}

// ----------------------------------------------------------------------------
// Errors
// ----------------------------------------------------------------------------

#[derive(Clone, Debug)]
pub struct PointError {
    pub device: String,
    pub bias: Bias,
    pub quantity: usize,
    pub table: f64,
    pub direct: f64,
}

pub fn floor(quantity: usize) -> f64 {
    if is_current(quantity) {
        CURRENT_FLOOR
    } else {
        CHARGE_FLOOR
    }
}

impl PointError {
    pub fn error(&self) -> f64 {
        (self.table - self.direct).abs()
    }

    // 1% of the direct value or the floor per fin, whichever is larger
    pub fn allowed(&self) -> f64 {
        (RELATIVE * self.direct.abs()).max(floor(self.quantity) * self.bias.nfin as f64)
    }

    pub fn ratio(&self) -> f64 {
        self.error() / self.allowed()
    }

    pub fn misses(&self) -> bool {
        !(self.ratio() <= 1.0)
    }

    pub fn describe(&self) -> String {
        format!(
            "{} {} at vgs {:.6} V, vds {:.6} V, {} fin{}: table {:.6e} {}, ngspice {:.6e} {}, error {:.3e} of {:.3e} allowed",
            self.device,
            QUANTITIES[self.quantity],
            self.bias.vgs,
            self.bias.vds,
            self.bias.nfin,
            if self.bias.nfin == 1 { "" } else { "s" },
            self.table,
            UNITS[self.quantity],
            self.direct,
            UNITS[self.quantity],
            self.error(),
            self.allowed()
        )
    }
}

// Largest ratio; on a tie the first one found stays
pub fn worst<'a>(errors: impl IntoIterator<Item = &'a PointError>) -> Option<&'a PointError> {
    let mut best: Option<&PointError> = None;
    for e in errors {
        if best.is_none_or(|b| e.ratio() > b.ratio()) {
            best = Some(e);
        }
    }
    best
}

pub fn compare(table: &DeviceTable, biases: &[Bias], direct: &[[f64; FIGURES]]) -> Result<Vec<PointError>> {
    if biases.len() != direct.len() {
        bail!("{}: {} biases against {} direct points", table.label(), biases.len(), direct.len());
    }
    let mut errors = Vec::new();
    for (bias, values) in biases.iter().zip(direct) {
        let s = table.header.sign as f64;
        let at = table.terminal(&table.label(), bias.nfin, s * bias.vgs, s * bias.vds, 0.0)?;
        for q in 0..FIGURES {
            errors.push(PointError { device: table.label(), bias: bias.clone(), quantity: q, table: s * at.value[q], direct: values[q] });
        }
    }
    Ok(errors)
}

// Bins of error over allowed
pub const BINS: [(f64, &str); 6] = [(0.001, "below 0.001"), (0.01, "0.001 to 0.01"), (0.1, "0.01 to 0.1"), (0.5, "0.1 to 0.5"), (1.0, "0.5 to 1"), (f64::INFINITY, "above 1 (miss)")];

pub fn histogram(errors: &[&PointError]) -> [usize; 6] {
    let mut counts = [0; 6];
    for e in errors {
        let r = e.ratio();
        let bin = BINS.iter().position(|(top, _)| r < *top || (*top == 1.0 && r <= 1.0)).unwrap_or(5);
        counts[if r.is_nan() { 5 } else { bin }] += 1;
    }
    counts
}

// ----------------------------------------------------------------------------
// Centre of every grid cell
// ----------------------------------------------------------------------------

// Interpolation error is largest near the middle of a cell, and a fixed draw
// of 200 points can miss a narrow feature (a kink of the model along one bias
// line), so every cell's centre is also swept in ngspice, for both copies.
pub struct CentreResult {
    pub table: String,
    pub points: usize,
    pub counts: [[usize; 6]; FIGURES],
    pub worst: Vec<PointError>,
    pub misses: Vec<PointError>,
}

pub fn centre_scan(context: &Context, runner: &Runner, tables: &[&DeviceTable]) -> Result<Vec<CentreResult>> {
    let first = tables.first().ok_or_else(|| anyhow!("centre scan has no tables"))?;
    for t in tables {
        if t.vgs() != first.vgs() || t.vds() != first.vds() {
            bail!("{} and {} have different axes; the centre scan sweeps one grid", t.label(), first.label());
        }
    }
    let grid = Grid { vgs: segments_of(&centres(first.vgs())), vds: segments_of(&centres(first.vds())) };
    let geometries: Vec<Geometry> = tables.iter().map(|t| Geometry { model: t.header.model.clone(), length: t.header.length }).collect();
    let fillings = sweep_fillings(context, runner, &format!("centres_{}", context.corner.name), &geometries, &grid)?;
    let mut results = Vec::new();
    for (table, filling) in tables.iter().zip(&fillings) {
        if filling.sign != table.header.sign {
            bail!("{}: polarity differs from the model card", table.path.display());
        }
        let mut result = CentreResult { table: table.label(), points: 0, counts: [[0; 6]; FIGURES], worst: Vec::new(), misses: Vec::new() };
        for (i, &vgs) in filling.vgs.iter().enumerate() {
            for (j, &vds) in filling.vds.iter().enumerate() {
                let k = i * filling.vds.len() + j;
                for (copy, &nfin) in FINS.iter().enumerate() {
                    let at = table.lookup(&table.label(), nfin, vgs, vds)?;
                    for q in 0..FIGURES {
                        let e = PointError { device: table.label(), bias: Bias { stratum: "cell centre", vgs, vds, nfin }, quantity: q, table: at.value[q], direct: filling.values[FIGURES * copy + q][k] };
                        result.counts[q][histogram(&[&e]).iter().position(|&c| c == 1).unwrap_or(5)] += 1;
                        if e.misses() {
                            result.misses.push(e.clone());
                        }
                        match result.worst.iter().position(|w| w.quantity == q) {
                            None => result.worst.push(e),
                            Some(at) if e.ratio() > result.worst[at].ratio() => result.worst[at] = e,
                            _ => {}
                        }
                    }
                    result.points += 1;
                }
            }
        }
        results.push(result);
    }
    Ok(results)
}

// ----------------------------------------------------------------------------
// Report
// ----------------------------------------------------------------------------

pub struct DeviceResult {
    pub table: String,
    pub errors: Vec<PointError>,
}

pub fn markdown(corner: &str, flavour: &str, grid_text: &str, results: &[DeviceResult], scans: &[CentreResult], command: &str) -> Result<String> {
    let mut out = String::new();
    writeln!(out, "# Device tables of the {flavour} flavour against direct operating points, {}", corner.to_uppercase())?;
    writeln!(out, "\nWritten by `{command}` from the tables of `charge-ledger sweep --corner {corner} --flavour {flavour}`. Each table holds a one-fin and a two-fin copy with the bulk on the source, in device polarity, and is read by bicubic interpolation with slopes from the table. The limit is the specification's: 1% or 1 pA per fin for the drain, gate and drain-to-bulk (GIDL) currents, 1% or 1e-21 C per fin for the charges qg, qd, qs and qb. The worst error of every figure must meet it or the run fails.")?;
    writeln!(out, "\n## 1. Grid\n\n{grid_text}")?;
    writeln!(out, "## 2. Points\n")?;
    let strata: Vec<String> = STRATA.iter().map(|(_, count, words)| format!("{count} {words}")).collect();
    writeln!(out, "Each device gets {} biases, drawn with the fixed seed {SEED:#x}: {}. The 3-fin and 6-fin points are compared with the table's fin rule (n fins are 2 - n times the one-fin copy plus n - 1 times the two-fin copy). Every bias lies at least 5% of a step from each grid line of both axes, so none sits on the grid. All points of both devices are solved by one ngspice op with the sweep's tolerances ({OPTIONS}).", STRATA.iter().map(|(_, c, _)| c).sum::<usize>(), strata.join(", "))?;
    writeln!(out, "\n## 3. Error over the allowed error\n")?;
    write!(out, "| Device | Figure |")?;
    for (_, label) in BINS {
        write!(out, " {label} |")?;
    }
    writeln!(out, " Worst |")?;
    writeln!(out, "|---|---|{}---|", "---:|".repeat(BINS.len()))?;
    for result in results {
        for (q, name) in QUANTITIES.iter().enumerate() {
            let errors: Vec<&PointError> = result.errors.iter().filter(|e| e.quantity == q).collect();
            let counts = histogram(&errors);
            write!(out, "| {} | {name} |", result.table)?;
            for c in counts {
                write!(out, " {c} |")?;
            }
            let w = worst(errors.iter().copied()).ok_or_else(|| anyhow!("{}: no points for {name}", result.table))?;
            writeln!(out, " {:.3} |", w.ratio())?;
        }
    }
    writeln!(out, "\n## 4. Worst point of each figure\n")?;
    for result in results {
        for q in 0..QUANTITIES.len() {
            let w = worst(result.errors.iter().filter(|e| e.quantity == q)).ok_or_else(|| anyhow!("no points"))?;
            writeln!(out, "- {}", w.describe())?;
        }
    }
    writeln!(out, "\n## 5. Centre of every grid cell\n")?;
    writeln!(out, "A second ngspice session sweeps the centre of every cell of the grid (midway in Vgs and in Vds) for the one-fin and the two-fin copy, and each is compared with the table at the same limit.\n")?;
    write!(out, "| Device | Figure | Points |")?;
    for (_, label) in BINS {
        write!(out, " {label} |")?;
    }
    writeln!(out, " Worst |")?;
    writeln!(out, "|---|---|---:|{}---|", "---:|".repeat(BINS.len()))?;
    for scan in scans {
        for (q, name) in QUANTITIES.iter().enumerate() {
            write!(out, "| {} | {name} | {} |", scan.table, scan.points)?;
            for c in scan.counts[q] {
                write!(out, " {c} |")?;
            }
            let w = scan.worst.iter().find(|w| w.quantity == q).ok_or_else(|| anyhow!("{}: no centre points for {name}", scan.table))?;
            writeln!(out, " {:.3} |", w.ratio())?;
        }
    }
    writeln!(out)?;
    for scan in scans {
        for w in &scan.worst {
            writeln!(out, "- {}", w.describe())?;
        }
    }
    writeln!(out, "\n## 6. Misses\n")?;
    let misses: Vec<&PointError> = results.iter().flat_map(|r| r.errors.iter()).filter(|e| e.misses()).chain(scans.iter().flat_map(|s| s.misses.iter())).collect();
    if misses.is_empty() {
        writeln!(out, "None.")?;
    } else {
        for m in misses {
            writeln!(out, "- {} ({})", m.describe(), m.bias.stratum)?;
        }
    }
    Ok(out)
}

pub fn verdict(results: &[DeviceResult], scans: &[CentreResult]) -> Result<()> {
    let all: Vec<&PointError> = results.iter().flat_map(|r| r.errors.iter()).collect();
    let mut misses: Vec<String> = all.iter().filter(|e| e.misses()).map(|e| e.describe()).collect();
    misses.extend(scans.iter().flat_map(|s| s.misses.iter()).map(|e| format!("{} (cell centre)", e.describe())));
    let figures = all.len() + scans.iter().map(|s| FIGURES * s.points).sum::<usize>();
    if !misses.is_empty() {
        bail!("device tables miss the limit at {} of {figures} figures:\n{}", misses.len(), misses.join("\n"));
    }
    if all.is_empty() || scans.iter().any(|s| s.points == 0) || scans.len() != results.len() {
        bail!("device table comparison holds no points for some table");
    }
    Ok(())
}

// Geometries read from the model card's polarity, for the report's grid text
pub fn grid_text(tables: &[&DeviceTable]) -> Result<String> {
    let mut out = String::new();
    writeln!(out, "| Table | Polarity | Vgs points | Vds points | Vgs range (V) | Vds range (V) |")?;
    writeln!(out, "|---|---|---:|---:|---|---|")?;
    for t in tables {
        let (g, d) = (t.vgs(), t.vds());
        writeln!(
            out,
            "| {} | {} | {} | {} | {} to {} | {} to {} |",
            t.label(),
            if t.header.sign > 0 { "n" } else { "p" },
            g.len(),
            d.len(),
            g[0],
            g[g.len() - 1],
            d[0],
            d[d.len() - 1]
        )?;
    }
    writeln!(out, "\nVgs steps by 10 mV. Vds steps by 10 mV, and by 1 mV from -50 to 50 mV, so the axis runs through zero with central slopes there. Every table holds a one-fin and a two-fin copy swept together, because the model's qb has a part per device that does not scale with the fin count.")?;
    Ok(out)
}

// Model types are read again here so that a card edited since the sweep is
// caught before the comparison
pub fn check_polarity(context: &Context, tables: &[&DeviceTable]) -> Result<()> {
    let card = context.kit.model_card(context.corner.name);
    let text = fs::read_to_string(&card).with_context(|| format!("cannot read {}", card.display()))?;
    let types = model_types(&card.display().to_string(), &text)?;
    for t in tables {
        match types.get(&t.header.model) {
            Some(&sign) if sign == t.header.sign => {}
            _ => bail!("{}: polarity differs from the model card {}", t.path.display(), card.display()),
        }
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    fn bias(nfin: u32) -> Bias {
        Bias { stratum: "whole table", vgs: 0.3, vds: 0.2, nfin }
    }

    fn point(quantity: usize, table: f64, direct: f64, nfin: u32) -> PointError {
        PointError { device: "nmos_rvt L=2e-8".into(), bias: bias(nfin), quantity, table, direct }
    }

    #[test]
    fn limit_just_inside_and_just_past() {
        // 1% of 1 uA
        assert!(!point(0, 1.0099e-6, 1e-6, 1).misses());
        assert!(point(0, 1.0101e-6, 1e-6, 1).misses());
        // 1 pA floor per fin: 3 pA for three fins
        assert!(!point(0, 10.9e-12, 10e-12, 1).misses());
        assert!(point(0, 11.1e-12, 10e-12, 1).misses());
        assert!(!point(0, 12.9e-12, 10e-12, 3).misses());
        assert!(point(0, 13.1e-12, 10e-12, 3).misses());
        // 1e-21 C floor for charges, not 1 pA
        assert!(!point(3, 0.9e-21, 0.0, 1).misses());
        assert!(point(3, 1.1e-21, 0.0, 1).misses());
        assert!(point(2, 1.0e-12, 0.0, 1).misses());
        // NaN never passes
        assert!(point(0, f64::NAN, 1e-6, 1).misses());
    }

    #[test]
    fn worst_in_both_orders() {
        let a = point(0, 1.005e-6, 1e-6, 1);
        let b = point(0, 1.002e-6, 1e-6, 1);
        assert!((worst([&a, &b]).unwrap().table - 1.005e-6).abs() < 1e-15);
        assert!((worst([&b, &a]).unwrap().table - 1.005e-6).abs() < 1e-15);
        assert!(worst(std::iter::empty()).is_none());
    }

    #[test]
    fn histogram_bins_edges() {
        let inside = point(0, 1.009e-6, 1e-6, 1);
        let past = point(0, 1.02e-6, 1e-6, 1);
        let tiny = point(0, 1.0e-6, 1e-6, 1);
        let counts = histogram(&[&inside, &past, &tiny]);
        assert_eq!(counts, [1, 0, 0, 0, 1, 1]);
        let results = [DeviceResult { table: "t".into(), errors: vec![past.clone()] }];
        let scan = || CentreResult { table: "t".into(), points: 1, counts: [[0; 6]; FIGURES], worst: vec![], misses: vec![] };
        assert!(verdict(&results, &[scan()]).unwrap_err().to_string().contains("1 of 8"));
        let fine = [DeviceResult { table: "t".into(), errors: vec![inside.clone()] }];
        assert!(verdict(&fine, &[scan()]).is_ok());
        // a miss at a cell centre fails as well, and so does a missing scan
        let mut missed = scan();
        missed.misses.push(past);
        assert!(verdict(&fine, &[missed]).unwrap_err().to_string().contains("cell centre"));
        assert!(verdict(&fine, &[]).is_err());
        assert!(verdict(&[], &[]).is_err());
    }

    #[test]
    fn draw_is_fixed_and_off_grid() {
        let vgs: Vec<f64> = (0..=200).map(|k| round_uv(-1.0 + 0.01 * k as f64)).collect();
        let vds = crate::devices::axis_points(&crate::devices::grid().vds).unwrap();
        let first = draw_biases(&vgs, &vds, SEED);
        assert_eq!(first, draw_biases(&vgs, &vds, SEED));
        assert_eq!(STRATA.iter().map(|(_, count, _)| count).sum::<usize>(), 200);
        assert_ne!(first, draw_biases(&vgs, &vds, SEED + 1));
        assert_eq!(first.len(), 200);
        assert!(first.iter().all(|b| off_grid_share(&vgs, b.vgs) >= 0.05 && off_grid_share(&vds, b.vds) >= 0.05));
        assert_eq!(first.iter().filter(|b| b.vds.abs() < 0.05).count() >= 40, true);
        assert_eq!(first.iter().filter(|b| b.nfin == 3).count(), 10);
        assert_eq!(first.iter().filter(|b| b.nfin == 6).count(), 10);
        assert!((off_grid_share(&vgs, 0.105) - 0.5).abs() < 1e-9);
        assert!(off_grid_share(&vgs, 0.1) < 1e-9);
    }

    #[test]
    fn op_output_is_read_strictly() {
        let good = "@n0[ideff] = -2.612199115e-06\n@n0[igtot] = -6.4e-14\n@n0[qg] = 1.3e-17\n@n0[qd] = -6.3e-18\n@n0[qs] = -6.9e-18\n@n0[qb] = 1e-21\n@n0[igidl] = 2e-13\n";
        let values = parse_op("op", good, 1).unwrap();
        assert_eq!(values[0][0], -2.612199115e-06);
        assert!(parse_op("op", &good.replace("@n0[qb] = 1e-21\n", ""), 1).unwrap_err().to_string().contains("@n0[qb] missing"));
        assert!(parse_op("op", &format!("{good}@n0[ideff] = 1e-6\n"), 1).unwrap_err().to_string().contains("twice"));
        assert!(parse_op("op", &good.replace("-6.4e-14", "-6.4e-14x"), 1).unwrap_err().to_string().contains("unparsed"));
        assert!(parse_op("op", &good.replace("-6.4e-14", "nan"), 1).is_err());
        assert!(parse_op("op", good, 2).is_err());
    }
}
