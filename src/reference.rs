// ============================================================================
// reference.rs : committed ngspice reference of a library
// ============================================================================

use crate::files::write_text;
use crate::ngspice::{self, Measures};
use anyhow::{anyhow, bail, Context as _, Result};
use sha2::{Digest, Sha256};
use std::collections::{BTreeMap, BTreeSet, HashMap};
use std::fmt::Write as _;
use std::fs;
use std::path::{Path, PathBuf};
use std::process::Command;
use std::sync::Mutex;
use std::time::Instant;

pub const FOLDER: &str = "tests/cases/reference";
pub const SAMPLE: &str = "tests/cases/reference/sample.txt";

// Tables by deck name prefix
pub const TABLES: [(&str, &str); 14] = [
    ("input_cap_invx1", "setup"),
    ("clock_buffer_", "setup"),
    ("window_", "setup"),
    ("ledger_", "ledger"),
    ("dq_", "dq"),
    ("state_write_", "leakage"),
    ("leakage_", "leakage"),
    ("converge_", "converge"),
    ("pattern_", "patterns"),
    ("timing_", "timing"),
    ("pin_cap_", "timing"),
    ("hidden_", "hidden"),
    ("constraint_", "constraint"),
    ("solver_ledger", "proof"),
];

// Always run: device sweep and check, INVx1 and chain of the solver proof
pub const LIVE: [&str; 6] = ["sweep_", "device_op_", "centres_", "solver_transfer", "solver_edge", "solver_chain"];

pub fn table_names() -> Vec<&'static str> {
    let mut names: Vec<&'static str> = TABLES.iter().map(|(_, table)| *table).collect();
    names.dedup();
    names
}

pub fn table_of(deck_name: &str) -> Result<Option<&'static str>> {
    if LIVE.iter().any(|prefix| deck_name.starts_with(prefix)) {
        return Ok(None);
    }
    match TABLES.iter().find(|(prefix, _)| deck_name.starts_with(prefix)) {
        Some((_, table)) => Ok(Some(table)),
        None => bail!("deck {deck_name} belongs to no table of the ngspice reference; name its table in src/reference.rs"),
    }
}

pub fn renew_command(corner: &str, flavour: &str) -> String {
    format!("charge-ledger all --reference full --corner {corner} --flavour {flavour}")
}

// ----------------------------------------------------------------------------
// Digests
// ----------------------------------------------------------------------------

pub fn sha256_hex(bytes: &[u8]) -> String {
    let mut text = String::with_capacity(64);
    for byte in Sha256::digest(bytes) {
        write!(text, "{byte:02x}").unwrap();
    }
    text
}

// Includes are named by file alone, so that no build or run folder enters a
// digest. `.nodeset` lines carry the last point of the run that wrote the
// state, which is ngspice's own result and not served, so they are left out.
pub fn digest_text(deck: &str) -> Result<(String, Vec<PathBuf>)> {
    let mut text = String::new();
    let mut includes = Vec::new();
    for line in deck.lines() {
        let trimmed = line.trim();
        if trimmed.is_empty() || trimmed.to_ascii_lowercase().starts_with(".nodeset") {
            continue;
        }
        let lower = trimmed.to_ascii_lowercase();
        if lower.starts_with(".include") || lower.starts_with(".lib ") {
            let mut words = trimmed.split_whitespace();
            let card = words.next().unwrap_or_default();
            let path = words.next().with_context(|| format!("deck line `{trimmed}` names no file"))?;
            let path = PathBuf::from(path.trim_matches(|c| c == '"' || c == '\''));
            let name = path.file_name().and_then(|n| n.to_str()).with_context(|| format!("deck line `{trimmed}` names no file"))?.to_string();
            let rest: Vec<&str> = words.collect();
            writeln!(text, "{card} {name} {}", rest.join(" ")).unwrap();
            includes.push(path);
            continue;
        }
        writeln!(text, "{line}").unwrap();
    }
    Ok((text, includes))
}

// ----------------------------------------------------------------------------
// Facts of the simulator that every table's header holds
// ----------------------------------------------------------------------------

#[derive(Clone, Debug, PartialEq)]
pub struct Facts {
    pub ngspice: String,
    pub osdi: String,
    pub spiceinit: String,
}

// Version line of `ngspice -v`
pub fn ngspice_version() -> Result<String> {
    let output = Command::new("ngspice").arg("-v").output().map_err(|error| anyhow!("cannot start ngspice for its version: {error}"))?;
    let text = String::from_utf8_lossy(&output.stdout);
    version_line(&text)
}

pub fn version_line(text: &str) -> Result<String> {
    let line = text.lines().find(|line| line.contains("ngspice-")).context("ngspice -v printed no version line")?;
    Ok(line.trim_start_matches(['*', ' ']).trim().to_string())
}

// The .spiceinit names the OSDI model by file alone here, so that the kit's
// place on a host does not enter its digest; the model's own digest stands
// beside it.
pub fn facts(osdi: &Path) -> Result<Facts> {
    let model = fs::read(osdi).with_context(|| format!("OSDI model {} missing", osdi.display()))?;
    let name = osdi.file_name().with_context(|| format!("OSDI model {} has no file name", osdi.display()))?;
    Ok(Facts { ngspice: ngspice_version()?, osdi: sha256_hex(&model), spiceinit: sha256_hex(ngspice::spiceinit(Path::new(name)).as_bytes()) })
}

// ----------------------------------------------------------------------------
// Tables
// ----------------------------------------------------------------------------

#[derive(Clone, Debug, PartialEq)]
pub struct Header {
    pub library: String,
    pub table: String,
    pub commit: String,
    pub command: String,
    // the host's ngspice time of a DFFHQNx1 ledger bench in the run, s
    pub bench_seconds: f64,
    pub facts: Facts,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Row {
    pub name: String,
    pub deck: String,
    pub includes: String,
    pub measures: Measures,
}

// A search on ngspice that starts from another engine's answer keeps the
// start of its reference run, so that its recorded points are run again
#[derive(Clone, Debug, PartialEq)]
pub struct Seed {
    pub key: String,
    pub guess_ps: f64,
    pub decay_ps: f64,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Table {
    pub header: Header,
    pub rows: Vec<Row>,
    pub seeds: Vec<Seed>,
}

const HEADER_KEYS: [&str; 9] = ["library", "table", "commit", "command", "bench", "ngspice", "osdi", "spiceinit", "rows"];

impl Table {
    pub fn path(folder: &Path, table: &str) -> PathBuf {
        folder.join(format!("{table}.txt"))
    }

    pub fn text(&self) -> String {
        let h = &self.header;
        let mut out = String::new();
        writeln!(out, "# ngspice reference of library {}, table {}.", h.library, h.table).unwrap();
        writeln!(out, "# Generated by `{}`; do not edit. Each row is one deck: its name, the", h.command).unwrap();
        writeln!(out, "# SHA-256 of its text (includes by file name, no blank or .nodeset lines),").unwrap();
        writeln!(out, "# the SHA-256 of the files it includes, and the measures ngspice printed.").unwrap();
        writeln!(out, "library {}", h.library).unwrap();
        writeln!(out, "table {}", h.table).unwrap();
        writeln!(out, "commit {}", h.commit).unwrap();
        writeln!(out, "command {}", h.command).unwrap();
        writeln!(out, "bench {:.3}", h.bench_seconds).unwrap();
        writeln!(out, "ngspice {}", h.facts.ngspice).unwrap();
        writeln!(out, "osdi {}", h.facts.osdi).unwrap();
        writeln!(out, "spiceinit {}", h.facts.spiceinit).unwrap();
        writeln!(out, "rows {}", self.rows.len() + self.seeds.len()).unwrap();
        for row in &self.rows {
            write!(out, "row {} {} {}", row.name, row.deck, row.includes).unwrap();
            for (name, value) in &row.measures {
                write!(out, " {name}={value:e}").unwrap();
            }
            out.push('\n');
        }
        for seed in &self.seeds {
            writeln!(out, "seed {} {:e} {:e}", seed.key, seed.guess_ps, seed.decay_ps).unwrap();
        }
        out.push_str("end\n");
        out
    }

    // Strict: every line is read, and a table cut short or garbled fails
    pub fn parse(text: &str, source: &str) -> Result<Table> {
        let mut lines = text.lines().enumerate().filter(|(_, line)| !line.starts_with('#') && !line.trim().is_empty());
        let mut values = Vec::new();
        for key in HEADER_KEYS {
            let (number, line) = lines.next().with_context(|| format!("{source}: cut short before its `{key}` line"))?;
            let value = line.strip_prefix(key).and_then(|rest| rest.strip_prefix(' ')).with_context(|| format!("{source} line {}: `{key}` expected", number + 1))?;
            values.push((number, value.trim().to_string()));
        }
        let number_of = |k: usize| values[k].0 + 1;
        let bench_seconds: f64 = values[4].1.parse().ok().filter(|s: &f64| s.is_finite() && *s > 0.0).with_context(|| format!("{source} line {}: bench time `{}` unreadable", number_of(4), values[4].1))?;
        let count: usize = values[8].1.parse().with_context(|| format!("{source} line {}: row count `{}` unreadable", number_of(8), values[8].1))?;
        for (k, digest) in [(6, &values[6].1), (7, &values[7].1)] {
            if !is_digest(digest) {
                bail!("{source} line {}: `{digest}` is no SHA-256 digest", number_of(k));
            }
        }
        let header = Header {
            library: values[0].1.clone(),
            table: values[1].1.clone(),
            commit: values[2].1.clone(),
            command: values[3].1.clone(),
            bench_seconds,
            facts: Facts { ngspice: values[5].1.clone(), osdi: values[6].1.clone(), spiceinit: values[7].1.clone() },
        };
        let (mut rows, mut seeds, mut ended) = (Vec::new(), Vec::new(), false);
        for (number, line) in lines {
            let place = || format!("{source} line {}", number + 1);
            if ended {
                bail!("{}: text after `end`", place());
            }
            let words: Vec<&str> = line.split_whitespace().collect();
            match words.first().copied() {
                Some("row") if words.len() >= 4 && is_digest(words[2]) && is_digest(words[3]) => {
                    let mut measures = Measures::new();
                    for word in &words[4..] {
                        let (name, value) = word.split_once('=').with_context(|| format!("{}: measure `{word}` unreadable", place()))?;
                        let value: f64 = value.parse().ok().filter(|v: &f64| v.is_finite()).with_context(|| format!("{}: measure `{word}` unreadable", place()))?;
                        if name.is_empty() || measures.insert(name.to_string(), value).is_some() {
                            bail!("{}: measure `{word}` unreadable or given twice", place());
                        }
                    }
                    rows.push(Row { name: words[1].to_string(), deck: words[2].to_string(), includes: words[3].to_string(), measures });
                }
                Some("seed") if words.len() == 4 => {
                    let number = |word: &str| word.parse::<f64>().ok().filter(|v| v.is_finite()).with_context(|| format!("{}: seed `{line}` unreadable", place()));
                    seeds.push(Seed { key: words[1].to_string(), guess_ps: number(words[2])?, decay_ps: number(words[3])? });
                }
                Some("end") if words.len() == 1 => ended = true,
                _ => bail!("{}: cannot read `{line}`", place()),
            }
        }
        if !ended {
            bail!("{source}: cut short, no `end` line");
        }
        let found = rows.len() + seeds.len();
        if found != count {
            bail!("{source}: {found} rows where its header gives {count}");
        }
        Ok(Table { header, rows, seeds })
    }
}

fn is_digest(word: &str) -> bool {
    word.len() == 64 && word.bytes().all(|b| b.is_ascii_hexdigit() && !b.is_ascii_uppercase())
}

// ----------------------------------------------------------------------------
// Sample runs: the limit that a figure run again is held to
// ----------------------------------------------------------------------------

// Limit of a measure as (relative, absolute in SI units), by its table and
// the figure its name gives. Liberty tables take the Liberty limits, the
// set-up its own, the others the ledger's. A charge feeding an energy or a
// capacitance takes that figure's floor over the supply.
pub fn measure_limit(table: &str, measure: &str, vdd: f64) -> Result<(f64, f64)> {
    let liberty = matches!(table, "timing" | "hidden" | "constraint");
    let starts = |prefixes: &[&str]| prefixes.iter().any(|p| measure.starts_with(p));
    let limit = if starts(&["e_"]) {
        if liberty { (0.02, 0.01e-15) } else { (0.05, 0.1e-15) }
    } else if starts(&["q_"]) {
        if table == "setup" { (0.02, 0.01e-15 * vdd) } else if liberty { (0.02, 0.01e-15 / vdd) } else { (0.05, 0.15e-15) }
    } else if starts(&["i_"]) {
        if table == "leakage" { (0.05, 0.0) } else { (0.05, 2e-6) }
    } else if starts(&["v_", "extreme"]) {
        (0.05, 2e-3)
    } else if starts(&["t_", "delay", "slew", "settled", "risen"]) {
        if liberty || table == "setup" { (0.02, 1e-12) } else { (0.05, 2e-12) }
    } else {
        bail!("measure {measure} of table {table} has no limit for a sample run; give it one in src/reference.rs");
    };
    Ok(limit)
}

// Largest move over one hundredth of the limit, and its measure
pub fn sample_move(table: &str, deck_name: &str, vdd: f64, reference: &Measures, again: &Measures) -> Result<(f64, String)> {
    let names: BTreeSet<&String> = reference.keys().chain(again.keys()).collect();
    let mut worst = (0.0f64, String::new());
    for name in names {
        let (Some(a), Some(b)) = (reference.get(name), again.get(name)) else {
            bail!("deck {deck_name}: measure {name} is in only one of the reference row and the run again");
        };
        let (relative, absolute) = measure_limit(table, name, vdd)?;
        let allowed = (relative * a.abs()).max(absolute) / 100.0;
        let fraction = if allowed > 0.0 { (a - b).abs() / allowed } else if a == b { 0.0 } else { f64::INFINITY };
        if worst.1.is_empty() || fraction > worst.0 {
            worst = (fraction, name.clone());
        }
    }
    Ok(worst)
}

// Largest relative difference of two runs
pub fn relative_difference(a: &Measures, b: &Measures) -> Result<f64> {
    if a.len() != b.len() || a.keys().any(|k| !b.contains_key(k)) {
        bail!("two runs of one deck gave different measures");
    }
    Ok(a.iter().map(|(k, x)| { let y = b[k]; if x == &y { 0.0 } else { (x - y).abs() / x.abs().max(y.abs()) } }).fold(0.0, f64::max))
}

// ----------------------------------------------------------------------------
// The sample list
// ----------------------------------------------------------------------------

// Rows of sample.txt for one library: LIBRARY DECK_NAME, and the start of
// the deck's digest where decks of one name differ (the eight points of an
// arc in `timing-sample`), then a remark after `#`
pub fn sample_rows(text: &str, source: &str, library: &str) -> Result<Vec<(String, Option<String>)>> {
    let mut found = Vec::new();
    for (number, line) in text.lines().enumerate() {
        let line = line.split('#').next().unwrap_or_default().trim();
        if line.is_empty() {
            continue;
        }
        let mut words = line.split_whitespace();
        let (Some(lib), Some(name)) = (words.next(), words.next()) else {
            bail!("{source} line {}: `{line}` is not LIBRARY DECK", number + 1);
        };
        let digest = words.next().map(str::to_string);
        if let Some(start) = &digest {
            if start.len() < 8 || start.len() > 64 || !start.bytes().all(|b| b.is_ascii_hexdigit() && !b.is_ascii_uppercase()) {
                bail!("{source} line {}: `{start}` is not the start of a SHA-256 digest", number + 1);
            }
        }
        if words.next().is_some() {
            bail!("{source} line {}: `{line}` has more than LIBRARY DECK DIGEST; a remark follows `#`", number + 1);
        }
        if lib == library {
            if found.iter().any(|(n, _)| n == name) {
                bail!("{source} line {}: deck {name} is listed twice", number + 1);
            }
            found.push((name.to_string(), digest));
        }
    }
    Ok(found)
}

// ----------------------------------------------------------------------------
// The reference of one library, recorded or served
// ----------------------------------------------------------------------------

#[derive(Clone, Copy, Debug, PartialEq)]
pub enum Mode {
    // every deck runs on ngspice and its row is kept for the tables
    Record,
    // every deck is served from its row, the sample's decks run again
    Replay,
}

// One deck of the sample run again
#[derive(Clone, Debug)]
pub struct SampleRun {
    pub name: String,
    pub table: String,
    pub seconds: f64,
    // largest move as a fraction of one hundredth of its limit, and its measure
    pub fraction: f64,
    pub measure: String,
}

pub struct Reference {
    pub mode: Mode,
    pub library: String,
    pub vdd: f64,
    pub folder: PathBuf,
    pub renew: String,
    pub facts: Facts,
    // whether a recording run writes its tables at the end; a run of some
    // cells of the library writes none
    pub writes_tables: bool,
    // served rows by deck name, and seeds by key
    rows: HashMap<String, Vec<(&'static str, Row)>>,
    seeds: HashMap<String, Seed>,
    // deck names run again, with the start of the digest where one is given
    sample: BTreeMap<String, Option<String>>,
    // the header of the committed tables, when served
    pub made_by: Option<Header>,
    recorded: Mutex<BTreeMap<(&'static str, String, String, String), Measures>>,
    recorded_seeds: Mutex<BTreeMap<String, Seed>>,
    bench_seconds: Mutex<Vec<f64>>,
    sampled: Mutex<Vec<SampleRun>>,
    // the first DFFHQNx1 ledger deck of the sample, run twice more at the end
    workers_deck: Mutex<Option<(String, String)>>,
    pub workers: Mutex<Option<(String, f64)>>,
    include_digests: Mutex<HashMap<PathBuf, String>>,
}

impl std::fmt::Debug for Reference {
    fn fmt(&self, f: &mut std::fmt::Formatter<'_>) -> std::fmt::Result {
        write!(f, "Reference({:?} {} from {})", self.mode, self.library, self.folder.display())
    }
}

impl Reference {
    fn empty(mode: Mode, library: &str, vdd: f64, folder: &Path, renew: &str, facts: Facts) -> Reference {
        Reference {
            mode,
            library: library.to_string(),
            vdd,
            folder: folder.to_path_buf(),
            renew: renew.to_string(),
            facts,
            writes_tables: mode == Mode::Record,
            rows: HashMap::new(),
            seeds: HashMap::new(),
            sample: BTreeMap::new(),
            made_by: None,
            recorded: Mutex::new(BTreeMap::new()),
            recorded_seeds: Mutex::new(BTreeMap::new()),
            bench_seconds: Mutex::new(Vec::new()),
            sampled: Mutex::new(Vec::new()),
            workers_deck: Mutex::new(None),
            workers: Mutex::new(None),
            include_digests: Mutex::new(HashMap::new()),
        }
    }

    pub fn record(library: &str, vdd: f64, folder: &Path, renew: &str, facts: Facts) -> Reference {
        Reference::empty(Mode::Record, library, vdd, folder, renew, facts)
    }

    // Simulator facts are checked before any deck is served
    pub fn replay(library: &str, vdd: f64, folder: &Path, renew: &str, facts: Facts, sample_text: &str, sample_source: &str) -> Result<Reference> {
        let mut reference = Reference::empty(Mode::Replay, library, vdd, folder, renew, facts);
        let mut made_by: Option<Header> = None;
        for table in table_names() {
            let path = Table::path(folder, table);
            let text = fs::read_to_string(&path).with_context(|| format!("reference table {} missing; renew the reference with `{renew}`", path.display()))?;
            let parsed = Table::parse(&text, &path.display().to_string())?;
            let header = &parsed.header;
            if header.library != library || header.table != table {
                bail!("{} holds table {} of library {}, not {table} of {library}", path.display(), header.table, header.library);
            }
            check_facts(&header.facts, &reference.facts, &path, renew)?;
            match &made_by {
                Some(first) if (&first.commit, &first.command) != (&header.commit, &header.command) => {
                    bail!("{} comes from commit {} and the other tables from {}; renew the whole reference with `{renew}`", path.display(), header.commit, first.commit)
                }
                Some(_) => {}
                None => made_by = Some(header.clone()),
            }
            for row in parsed.rows {
                reference.rows.entry(row.name.clone()).or_default().push((table, row));
            }
            for seed in parsed.seeds {
                reference.seeds.insert(seed.key.clone(), seed);
            }
        }
        reference.made_by = made_by;
        for (name, digest) in sample_rows(sample_text, sample_source, library)? {
            let Some(rows) = reference.rows.get(&name) else {
                bail!("{sample_source}: deck {name} of {library} has no row in the reference");
            };
            // a stage asks by name whether a deck runs, so only decks that
            // are never asked may be picked by digest
            if digest.is_some() && !matches!(table_of(&name)?, Some("timing" | "hidden" | "constraint")) {
                bail!("{sample_source}: deck {name} may not be picked by digest, because its stage asks by name whether it runs");
            }
            let matching = rows.iter().filter(|(_, row)| digest.as_ref().is_none_or(|start| row.deck.starts_with(start.as_str()))).count();
            if matching == 0 || (digest.is_some() && matching > 1) {
                bail!("{sample_source}: deck {name} of {library} with digest {} matches {matching} rows of the reference, not one", digest.as_deref().unwrap_or("(any)"));
            }
            reference.sample.insert(name, digest);
        }
        if reference.sample.is_empty() {
            bail!("{sample_source} lists no deck of {library}");
        }
        Ok(reference)
    }

    fn include_digest(&self, paths: &[PathBuf]) -> Result<String> {
        let mut all = String::new();
        for path in paths {
            let known = self.include_digests.lock().unwrap().get(path).cloned();
            let digest = match known {
                Some(digest) => digest,
                None => {
                    let bytes = fs::read(path).with_context(|| format!("included file {} missing", path.display()))?;
                    let digest = sha256_hex(&bytes);
                    self.include_digests.lock().unwrap().insert(path.clone(), digest.clone());
                    digest
                }
            };
            writeln!(all, "{} {digest}", path.file_name().and_then(|n| n.to_str()).unwrap_or_default()).unwrap();
        }
        Ok(sha256_hex(all.as_bytes()))
    }

    pub fn digests(&self, deck: &str) -> Result<(String, String)> {
        let (text, includes) = digest_text(deck)?;
        Ok((sha256_hex(text.as_bytes()), self.include_digest(&includes)?))
    }

    pub fn serves(&self, deck_name: &str) -> Result<bool> {
        Ok(self.mode == Mode::Replay && table_of(deck_name)?.is_some() && !self.sample.contains_key(deck_name))
    }

    pub fn find(&self, deck_name: &str, deck: &str, includes: &str) -> Result<&Row> {
        let table = table_of(deck_name)?.unwrap_or("none");
        let path = Table::path(&self.folder, table);
        let Some(rows) = self.rows.get(deck_name) else {
            bail!("deck {deck_name} has no row in {}; renew the reference with `{}`", path.display(), self.renew);
        };
        if let Some((_, row)) = rows.iter().find(|(_, row)| row.deck == deck && row.includes == includes) {
            return Ok(row);
        }
        if rows.iter().any(|(_, row)| row.deck == deck) {
            bail!("deck {deck_name}: the files it includes differ from its row in {} (digest {includes}); renew the reference with `{}`", path.display(), self.renew);
        }
        bail!(
            "deck {deck_name} differs from its row in {} (deck digest {deck}, the row's {}); renew the reference with `{}`",
            path.display(),
            rows.iter().map(|(_, row)| row.deck.as_str()).collect::<Vec<_>>().join(", "),
            self.renew
        )
    }

    pub fn run(&self, deck_name: &str, deck: &str, may_fail: &[&str], live: &(dyn Fn() -> Result<Measures> + Sync)) -> Result<Measures> {
        let Some(table) = table_of(deck_name)? else {
            return live();
        };
        let (deck_digest, include_digest) = self.digests(deck)?;
        match self.mode {
            Mode::Record => {
                let started = Instant::now();
                let measures = live()?;
                if deck_name.starts_with("ledger_DFFHQNx1_") {
                    self.bench_seconds.lock().unwrap().push(started.elapsed().as_secs_f64());
                }
                let key = (table, deck_name.to_string(), deck_digest, include_digest);
                let mut recorded = self.recorded.lock().unwrap();
                if let Some(earlier) = recorded.get(&key) {
                    if earlier != &measures {
                        bail!("deck {deck_name} ran twice with different measures");
                    }
                }
                recorded.insert(key, measures.clone());
                Ok(measures)
            }
            Mode::Replay => {
                let row = self.find(deck_name, &deck_digest, &include_digest)?;
                for name in ngspice::declared_measures(deck_name, deck)? {
                    if !row.measures.contains_key(&name) && !may_fail.contains(&name.as_str()) {
                        bail!("deck {deck_name}: measure {name} failed in the reference run");
                    }
                }
                let sampled = match self.sample.get(deck_name) {
                    Some(Some(start)) => deck_digest.starts_with(start.as_str()),
                    Some(None) => true,
                    None => false,
                };
                if sampled {
                    let started = Instant::now();
                    let again = live()?;
                    let seconds = started.elapsed().as_secs_f64();
                    let (fraction, measure) = sample_move(table, deck_name, self.vdd, &row.measures, &again)?;
                    self.sampled.lock().unwrap().push(SampleRun { name: deck_name.to_string(), table: table.to_string(), seconds, fraction, measure: measure.clone() });
                    if !(fraction <= 1.0) {
                        bail!("deck {deck_name} run again moves {measure} by {fraction:.2} times one hundredth of its limit from its reference row; renew the reference with `{}`", self.renew);
                    }
                    if deck_name.starts_with("ledger_DFFHQNx1_") {
                        self.workers_deck.lock().unwrap().get_or_insert_with(|| (deck_name.to_string(), deck.to_string()));
                    }
                }
                Ok(row.measures.clone())
            }
        }
    }

    // The start of a search that another engine's answer seeds: kept when
    // recording, and read back when served so that the same points run
    pub fn seed(&self, key: &str, guess_ps: f64, decay_ps: f64) -> Result<(f64, f64)> {
        match self.mode {
            Mode::Record => {
                self.recorded_seeds.lock().unwrap().insert(key.to_string(), Seed { key: key.to_string(), guess_ps, decay_ps });
                Ok((guess_ps, decay_ps))
            }
            Mode::Replay => match self.seeds.get(key) {
                Some(seed) => Ok((seed.guess_ps, seed.decay_ps)),
                None => bail!("search {key} has no seed in {}; renew the reference with `{}`", Table::path(&self.folder, "constraint").display(), self.renew),
            },
        }
    }

    // The deck that `all` runs twice more, on two workers, once the sample is done
    pub fn workers_deck(&self) -> Option<(String, String)> {
        self.workers_deck.lock().unwrap().clone()
    }

    pub fn sampled(&self) -> Vec<SampleRun> {
        let mut runs = self.sampled.lock().unwrap().clone();
        runs.sort_by(|a, b| a.name.cmp(&b.name));
        runs
    }

    // Every deck of the sample must have run again, but for the decks of
    // cells that this run left out
    pub fn check_sample_ran(&self, cells: &[&str]) -> Result<()> {
        let ran: BTreeSet<String> = self.sampled.lock().unwrap().iter().map(|run| run.name.clone()).collect();
        let of_run = |name: &str| !name.contains("_ASAP7_") || cells.iter().any(|cell| name.contains(cell));
        let missed: Vec<&String> = self.sample.keys().filter(|name| of_run(name) && !ran.contains(*name)).collect();
        if !missed.is_empty() {
            bail!("the sample of {} lists decks that no stage built: {}", self.library, missed.iter().map(|n| n.as_str()).collect::<Vec<_>>().join(", "));
        }
        Ok(())
    }

    // The recorded tables, one file each
    pub fn write(&self, commit: &str, command: &str) -> Result<Vec<PathBuf>> {
        if !self.writes_tables {
            bail!("the run of {} covers only some cells, and its tables would replace the whole reference", self.library);
        }
        let benches = self.bench_seconds.lock().unwrap().clone();
        if benches.is_empty() {
            bail!("the reference run of {} ran no DFFHQNx1 ledger bench, so it cannot give the host's bench time", self.library);
        }
        let bench_seconds = benches.iter().sum::<f64>() / benches.len() as f64;
        let recorded = self.recorded.lock().unwrap();
        let seeds = self.recorded_seeds.lock().unwrap();
        let mut written = Vec::new();
        for table in table_names() {
            let rows: Vec<Row> = recorded
                .iter()
                .filter(|((t, ..), _)| *t == table)
                .map(|((_, name, deck, includes), measures)| Row { name: name.clone(), deck: deck.clone(), includes: includes.clone(), measures: measures.clone() })
                .collect();
            let seeds: Vec<Seed> = if table == "constraint" { seeds.values().cloned().collect() } else { Vec::new() };
            if rows.is_empty() {
                bail!("the reference run of {} ran no deck of table {table}", self.library);
            }
            let header = Header { library: self.library.clone(), table: table.to_string(), commit: commit.to_string(), command: command.to_string(), bench_seconds, facts: self.facts.clone() };
            let path = Table::path(&self.folder, table);
            write_text(&path, &Table { header, rows, seeds }.text())?;
            written.push(path);
        }
        Ok(written)
    }

    pub fn rows_recorded(&self) -> usize {
        self.recorded.lock().unwrap().len()
    }
}

// The machine's ngspice, OSDI model and .spiceinit against a table's header
pub fn check_facts(committed: &Facts, here: &Facts, path: &Path, renew: &str) -> Result<()> {
    if committed.ngspice != here.ngspice {
        bail!("{}: made with `{}`, but ngspice here is `{}`; renew the reference with `{renew}`", path.display(), committed.ngspice, here.ngspice);
    }
    if committed.osdi != here.osdi {
        bail!("{}: the OSDI model (bsimcmg.osdi) has changed since the reference run (SHA-256 {} there, {} here); renew the reference with `{renew}`", path.display(), committed.osdi, here.osdi);
    }
    if committed.spiceinit != here.spiceinit {
        bail!("{}: the .spiceinit text has changed since the reference run (SHA-256 {} there, {} here); renew the reference with `{renew}`", path.display(), committed.spiceinit, here.spiceinit);
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    const OSDI: &str = "aaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaa";
    const INIT: &str = "bbbbbbbbbbbbbbbbbbbbbbbbbbbbbbbbbbbbbbbbbbbbbbbbbbbbbbbbbbbbbbbb";

    fn facts() -> Facts {
        Facts { ngspice: "ngspice-45 : Circuit level simulation program".into(), osdi: OSDI.into(), spiceinit: INIT.into() }
    }

    fn header(table: &str) -> Header {
        Header { library: "R_tt".into(), table: table.into(), commit: "c06b947".into(), command: "charge-ledger all --reference full".into(), bench_seconds: 6.83, facts: facts() }
    }

    fn folder(name: &str) -> PathBuf {
        let folder = std::env::temp_dir().join(format!("charge-ledger-reference-{name}-{}", std::process::id()));
        let _ = fs::remove_dir_all(&folder);
        fs::create_dir_all(&folder).unwrap();
        folder
    }

    // An included file, and a deck that includes it
    fn deck(folder: &Path, body: &str) -> String {
        let include = folder.join("cell.sp");
        if !include.exists() {
            fs::write(&include, ".subckt cell a y\n.ends\n").unwrap();
        }
        format!("* bench\n.include {}\n{body}\n.meas tran e_deck param='1'\n.meas tran q_cell integ i(V1)\n.end\n", include.display())
    }

    fn measures(pairs: &[(&str, f64)]) -> Measures {
        pairs.iter().map(|(k, v)| (k.to_string(), *v)).collect()
    }

    // Every table of a library, with `rows` in their tables
    fn write_tables(folder: &Path, rows: &[Row], facts: &Facts) {
        for table in table_names() {
            let own: Vec<Row> = rows.iter().filter(|row| table_of(&row.name).unwrap() == Some(table)).cloned().collect();
            let seeds = if table == "constraint" { vec![Seed { key: "DFFHQNx1:D:0:setup:rising:5:5".into(), guess_ps: 12.5, decay_ps: 3.0 }] } else { Vec::new() };
            let header = Header { facts: facts.clone(), ..header(table) };
            fs::write(Table::path(folder, table), Table { header, rows: own, seeds }.text()).unwrap();
        }
    }

    fn row_of(folder: &Path, name: &str, deck_text: &str, pairs: &[(&str, f64)]) -> Row {
        let probe = Reference::record("R_tt", 0.7, folder, "renew", facts());
        let (deck, includes) = probe.digests(deck_text).unwrap();
        Row { name: name.into(), deck, includes, measures: measures(pairs) }
    }

    fn served(folder: &Path, sample: &str) -> Result<Reference> {
        Reference::replay("R_tt", 0.7, folder, &renew_command("tt", "R"), facts(), sample, "sample.txt")
    }

    const LEDGER: &str = "ledger_DFFHQNx1_ASAP7_75t_R_000_100";
    const SAMPLED: &str = "R_tt ledger_DFFHQNx1_ASAP7_75t_R_000_100  # output-moving column\n";

    fn never() -> Result<Measures> {
        bail!("a served deck ran")
    }

    #[test]
    fn table_text_round_trips_and_is_read_strictly() {
        let row = Row { name: LEDGER.into(), deck: OSDI.into(), includes: INIT.into(), measures: measures(&[("e_deck", 1.25e-15), ("q_cell", -3.5e-15)]) };
        let table = Table { header: header("ledger"), rows: vec![row], seeds: vec![Seed { key: "k".into(), guess_ps: 1.5, decay_ps: 2.0 }] };
        let text = table.text();
        assert_eq!(Table::parse(&text, "t").unwrap(), table);

        let cut = text.replace("end\n", "");
        assert!(Table::parse(&cut, "t").unwrap_err().to_string().contains("cut short"));
        let short = text.replace("seed k 1.5e0 2e0\n", "");
        assert!(Table::parse(&short, "t").unwrap_err().to_string().contains("1 rows where its header gives 2"));
        let garbled = text.replace("e_deck=1.25e-15", "e_deck=1.25e-15x");
        assert!(Table::parse(&garbled, "t").unwrap_err().to_string().contains("line 14"));
        let bad_digest = text.replace(&format!("osdi {OSDI}"), "osdi 12ab");
        assert!(Table::parse(&bad_digest, "t").unwrap_err().to_string().contains("no SHA-256"));
        let no_bench = text.replace("bench 6.830\n", "");
        assert!(Table::parse(&no_bench, "t").unwrap_err().to_string().contains("`bench` expected"));
        assert!(Table::parse(&format!("{text}row x\n"), "t").unwrap_err().to_string().contains("after `end`"));
        assert!(Table::parse("", "t").unwrap_err().to_string().contains("cut short"));
    }

    #[test]
    fn digest_leaves_out_folders_blank_lines_and_nodesets() {
        let a = "* d\n.include /one/build/kit/R.sp\n\nR1 a 0 1\n.nodeset v(xdut.n1)=0.7\n";
        let b = "* d\n.include /two/kit/R.sp\nR1 a 0 1\n";
        assert_eq!(digest_text(a).unwrap().0, digest_text(b).unwrap().0);
        assert_eq!(digest_text(a).unwrap().1, vec![PathBuf::from("/one/build/kit/R.sp")]);
        assert_ne!(digest_text(a).unwrap().0, digest_text("* d\n.include /two/kit/R.sp\nR1 a 0 2\n").unwrap().0);
        assert!(digest_text("* d\n.include\n").is_err());
        assert_eq!(sha256_hex(b"abc"), "ba7816bf8f01cfea414140de5dae2223b00361a396177a9cb410ff61f20015ad");
    }

    #[test]
    fn version_line_is_read_from_ngspice_v() {
        let printed = "******\n** ngspice-45 : Circuit level simulation program\n** Compiled with KLU\n";
        assert_eq!(version_line(printed).unwrap(), "ngspice-45 : Circuit level simulation program");
        assert!(version_line("no version here\n").is_err());
    }

    #[test]
    fn every_deck_has_a_table_or_runs_live() {
        assert_eq!(table_of(LEDGER).unwrap(), Some("ledger"));
        assert_eq!(table_of("leakage_DFFHQNx1_ASAP7_75t_R_010").unwrap(), Some("leakage"));
        assert_eq!(table_of("solver_chain").unwrap(), None);
        assert!(table_of("mystery_deck").unwrap_err().to_string().contains("no table"));
    }

    #[test]
    fn a_served_deck_gives_its_row_and_a_changed_or_missing_one_fails() {
        let folder = folder("served");
        let text = deck(&folder, "V1 a 0 0.7");
        write_tables(&folder, &[row_of(&folder, LEDGER, &text, &[("e_deck", 1e-15), ("q_cell", -2e-15)])], &facts());
        let reference = served(&folder, &format!("R_tt {LEDGER}_sampled_elsewhere\n")).unwrap_err();
        assert!(reference.to_string().contains("has no row"), "{reference}");
        let sample = "R_tt ledger_DFFHQNx1_ASAP7_75t_R_other\n";
        let rows = [row_of(&folder, LEDGER, &text, &[("e_deck", 1e-15), ("q_cell", -2e-15)]), row_of(&folder, "ledger_DFFHQNx1_ASAP7_75t_R_other", &text, &[("e_deck", 1e-15), ("q_cell", -2e-15)])];
        write_tables(&folder, &rows, &facts());
        let reference = served(&folder, sample).unwrap();
        assert_eq!(reference.run(LEDGER, &text, &[], &never).unwrap()["e_deck"], 1e-15);
        assert_eq!(reference.seed("DFFHQNx1:D:0:setup:rising:5:5", 0.0, 0.0).unwrap(), (12.5, 3.0));
        assert!(reference.seed("DFFHQNx1:D:0:hold:rising:5:5", 0.0, 0.0).unwrap_err().to_string().contains("no seed"));

        // no row for the deck
        let error = reference.run("ledger_DFFHQNx1_ASAP7_75t_R_000_010", &text, &[], &never).unwrap_err().to_string();
        assert!(error.contains("has no row") && error.contains("charge-ledger all --reference full --corner tt --flavour R"), "{error}");

        // a file it includes changes
        fs::write(folder.join("cell.sp"), ".subckt cell a y b\n.ends\n").unwrap();
        let moved = served(&folder, sample).unwrap();
        let error = moved.run(LEDGER, &text, &[], &never).unwrap_err().to_string();
        assert!(error.contains("the files it includes differ"), "{error}");
    }

    #[test]
    fn a_template_line_patched_on_a_copy_fails_naming_its_row() {
        let folder = folder("patched");
        let include = folder.join("cell.sp");
        fs::write(&include, ".subckt cell a y\n.ends\n").unwrap();
        let original = fs::read_to_string(Path::new(env!("CARGO_MANIFEST_DIR")).join("decks/ledger.sp")).unwrap();

        // every field of the template, the two includes on a file of the test
        let mut fields: Vec<String> = Vec::new();
        for piece in original.split('{').skip(1) {
            let name = piece.split('}').next().unwrap();
            if !name.is_empty() && name.chars().all(|c| c.is_ascii_lowercase() || c.is_ascii_digit() || c == '_') && !fields.iter().any(|f| f == name) {
                fields.push(name.to_string());
            }
        }
        let values: Vec<(&str, String)> = fields.iter().map(|f| (f.as_str(), if f == "model_card" || f == "kit_netlist" { include.display().to_string() } else { "1".to_string() })).collect();
        let filled = |template: &str| crate::templates::fill("ledger.sp", template, &values).unwrap();

        // the patch: one line of a copy of the template
        let copy = original.replacen("VSSC   vss_cell   0  0", "VSSC   vss_cell   0  0.01", 1);
        assert_ne!(copy, original);
        write_tables(&folder, &[row_of(&folder, LEDGER, &filled(&original), &[("e_deck", 1e-15), ("q_cell", -2e-15)])], &facts());
        let reference = served(&folder, "R_tt ledger_DFFHQNx1_ASAP7_75t_R_000_100\n").unwrap();
        let error = reference.run(LEDGER, &filled(&copy), &[], &never).unwrap_err().to_string();
        assert!(error.contains(&format!("deck {LEDGER} differs from its row in")) && error.contains("ledger.txt") && error.contains("--reference full"), "{error}");
    }

    #[test]
    fn a_searched_row_whose_recorded_point_changes_fails() {
        // a D-to-Q search's points, each a deck of its own
        let folder = folder("searched");
        let point = |offset: &str| deck(&folder, &format!("VD d 0 PWL(0 0 {offset}p 0.7)"));
        let names = ["dq_DFFHQNx1_ASAP7_75t_R_D_1_16819", "dq_DFFHQNx1_ASAP7_75t_R_D_1_20000"];
        let rows = [
            row_of(&folder, names[0], &point("983.181"), &[("t_dq", 4.1e-11)]),
            row_of(&folder, names[1], &point("980.000"), &[("t_dq", 4.0e-11)]),
            row_of(&folder, LEDGER, &point("1"), &[("e_deck", 1e-15)]),
        ];
        write_tables(&folder, &rows, &facts());
        let reference = served(&folder, SAMPLED).unwrap();
        assert!(reference.run(names[0], &point("983.181"), &["e_deck", "q_cell"], &never).is_ok());
        let error = reference.run(names[1], &point("980.001"), &["e_deck", "q_cell"], &never).unwrap_err().to_string();
        assert!(error.contains(&format!("deck {} differs from its row", names[1])), "{error}");
    }

    #[test]
    fn a_changed_osdi_model_or_ngspice_version_fails_naming_the_file() {
        let folder = folder("facts");
        let text = deck(&folder, "V1 a 0 0.7");
        write_tables(&folder, &[row_of(&folder, LEDGER, &text, &[("e_deck", 1e-15), ("q_cell", -2e-15)])], &facts());
        let renew = renew_command("tt", "R");
        let osdi = Facts { osdi: "c".repeat(64), ..facts() };
        let error = Reference::replay("R_tt", 0.7, &folder, &renew, osdi, SAMPLED, "s").unwrap_err().to_string();
        assert!(error.contains("OSDI model") && error.contains(".txt"), "{error}");
        let version = Facts { ngspice: "ngspice-46 : Circuit level simulation program".into(), ..facts() };
        let error = Reference::replay("R_tt", 0.7, &folder, &renew, version, SAMPLED, "s").unwrap_err().to_string();
        assert!(error.contains("ngspice here is `ngspice-46"), "{error}");
        let init = Facts { spiceinit: "d".repeat(64), ..facts() };
        assert!(Reference::replay("R_tt", 0.7, &folder, &renew, init, SAMPLED, "s").unwrap_err().to_string().contains(".spiceinit"));
        assert!(Reference::replay("L_tt", 0.7, &folder, &renew, facts(), SAMPLED, "s").unwrap_err().to_string().contains("not setup of L_tt"));
    }

    #[test]
    fn a_missing_table_fails_naming_the_renew_command() {
        let folder = folder("missing");
        let text = deck(&folder, "V1 a 0 0.7");
        write_tables(&folder, &[row_of(&folder, LEDGER, &text, &[("e_deck", 1e-15), ("q_cell", -2e-15)])], &facts());
        fs::remove_file(Table::path(&folder, "hidden")).unwrap();
        let error = served(&folder, SAMPLED).unwrap_err().to_string();
        assert!(error.contains("hidden.txt missing") && error.contains("--reference full"), "{error}");
    }

    #[test]
    fn a_sample_run_just_past_one_hundredth_of_its_limit_fails() {
        let folder = folder("sample");
        let text = deck(&folder, "V1 a 0 0.7");
        // e_deck 10 fJ: 5% is 0.5 fJ, a hundredth of it 0.005 fJ; q_cell 1 fC
        // under the 0.15 fC floor: a hundredth is 0.0015 fC
        let pairs = [("e_deck", 10e-15), ("q_cell", -1e-15)];
        write_tables(&folder, &[row_of(&folder, LEDGER, &text, &pairs)], &facts());
        let reference = served(&folder, SAMPLED).unwrap();
        let inside = || Ok(measures(&[("e_deck", 10.0049e-15), ("q_cell", -1e-15)]));
        assert_eq!(reference.run(LEDGER, &text, &[], &inside).unwrap()["e_deck"], 10e-15);
        let runs = reference.sampled();
        assert!((runs[0].fraction - 0.98).abs() < 1e-6 && runs[0].measure == "e_deck", "{runs:?}");
        assert_eq!(reference.workers_deck().map(|(name, _)| name), Some(LEDGER.to_string()));
        let past = || Ok(measures(&[("e_deck", 10.0051e-15), ("q_cell", -1e-15)]));
        assert!(reference.run(LEDGER, &text, &[], &past).unwrap_err().to_string().contains("1.02 times one hundredth"));
        let charge = || Ok(measures(&[("e_deck", 10e-15), ("q_cell", -1.0016e-15)]));
        assert!(reference.run(LEDGER, &text, &[], &charge).unwrap_err().to_string().contains("q_cell"));
        let short = || Ok(measures(&[("e_deck", 10e-15)]));
        assert!(reference.run(LEDGER, &text, &[], &short).unwrap_err().to_string().contains("only one of"));
    }

    #[test]
    fn the_largest_move_is_found_in_both_orders() {
        let reference = measures(&[("e_a", 10e-15), ("e_b", 10e-15)]);
        let a_moves = measures(&[("e_a", 10.004e-15), ("e_b", 10.002e-15)]);
        let b_moves = measures(&[("e_a", 10.002e-15), ("e_b", 10.004e-15)]);
        assert_eq!(sample_move("ledger", "d", 0.7, &reference, &a_moves).unwrap().1, "e_a");
        assert_eq!(sample_move("ledger", "d", 0.7, &reference, &b_moves).unwrap().1, "e_b");
        assert!((sample_move("ledger", "d", 0.7, &reference, &b_moves).unwrap().0 - 0.8).abs() < 1e-6);
        assert!(sample_move("timing", "d", 0.7, &measures(&[("mystery", 1.0)]), &measures(&[("mystery", 1.0)])).unwrap_err().to_string().contains("no limit"));
    }

    // (table, measure, reference value, allowed move in SI units)
    const HUNDREDTHS: [(&str, &str, f64, f64); 8] = [
        // Liberty delay: 1 ps floor over 2% of 20 ps, then 2% of 100 ps
        ("timing", "delay_rise", 20e-12, 0.01e-12),
        ("constraint", "delay", 100e-12, 0.02e-12),
        // Liberty charge: 0.01 fJ over 0.7 V, a hundredth of it
        ("hidden", "q_vdd_s", 0.1e-15, 0.01e-15 / 0.7 / 100.0),
        // leakage: 5% and no floor
        ("leakage", "i_vdd", 1e-9, 0.05e-9 / 100.0),
        // D-to-Q: 5% or 2 ps
        ("dq", "t_dq", 30e-12, 0.02e-12),
        // INVx1 capacitance: 2% or 0.01 fF, as charge at 0.7 V
        ("setup", "q_rise", -0.1e-15, 0.01e-15 * 0.7 / 100.0),
        ("setup", "slew_rise", 4.3e-12, 0.01e-12),
        // a voltage: 5% or 2 mV
        ("converge", "v_end", 0.0, 0.02e-3),
    ];

    #[test]
    fn every_limit_kind_fails_just_past_one_hundredth() {
        for (table, measure, value, allowed) in HUNDREDTHS {
            let reference = measures(&[(measure, value)]);
            for sign in [1.0, -1.0] {
                let inside = measures(&[(measure, value + sign * 0.99 * allowed)]);
                let past = measures(&[(measure, value + sign * 1.01 * allowed)]);
                let fraction = |again: &Measures| sample_move(table, "d", 0.7, &reference, again).unwrap().0;
                assert!(fraction(&inside) <= 1.0, "{table} {measure} inside: {}", fraction(&inside));
                assert!(fraction(&past) > 1.0, "{table} {measure} past: {}", fraction(&past));
            }
        }
    }

    #[test]
    fn two_runs_differ_by_their_largest_relative_difference_in_both_orders() {
        let a = measures(&[("e_a", 1.0), ("e_b", 2.0)]);
        let b = measures(&[("e_a", 1.01), ("e_b", 2.0)]);
        let c = measures(&[("e_a", 1.0), ("e_b", 2.04)]);
        assert!((relative_difference(&a, &b).unwrap() - 0.01 / 1.01).abs() < 1e-12);
        assert!((relative_difference(&b, &a).unwrap() - 0.01 / 1.01).abs() < 1e-12);
        assert!((relative_difference(&a, &c).unwrap() - 0.04 / 2.04).abs() < 1e-12);
        assert!((relative_difference(&c, &a).unwrap() - 0.04 / 2.04).abs() < 1e-12);
        assert_eq!(relative_difference(&a, &a).unwrap(), 0.0);
        assert!(relative_difference(&a, &measures(&[("e_a", 1.0)])).is_err());
    }

    #[test]
    fn sample_rows_are_read_strictly_and_must_all_run() {
        assert_eq!(sample_rows("# c\nR_tt a  # x\nL_tt b\nR_tt c 0123abcd\n\n", "s", "R_tt").unwrap(), [("a".to_string(), None), ("c".to_string(), Some("0123abcd".to_string()))]);
        assert!(sample_rows("R_tt a b\n", "s", "R_tt").unwrap_err().to_string().contains("s line 1"));
        assert!(sample_rows("R_tt a 0123abcd x\n", "s", "R_tt").unwrap_err().to_string().contains("s line 1"));
        assert!(sample_rows("R_tt\n", "s", "R_tt").is_err());
        assert!(sample_rows("R_tt a\nR_tt a\n", "s", "R_tt").unwrap_err().to_string().contains("twice"));

        let folder = folder("ran");
        let text = deck(&folder, "V1 a 0 0.7");
        write_tables(&folder, &[row_of(&folder, LEDGER, &text, &[("e_deck", 1e-15), ("q_cell", -2e-15)])], &facts());
        let reference = served(&folder, SAMPLED).unwrap();
        assert!(reference.check_sample_ran(&["DHLx1_ASAP7_75t_R"]).is_ok());
        assert!(reference.check_sample_ran(&["DFFHQNx1_ASAP7_75t_R"]).unwrap_err().to_string().contains(LEDGER));
        assert!(served(&folder, "L_tt x\n").unwrap_err().to_string().contains("lists no deck"));
    }

    #[test]
    fn recording_writes_every_table_and_refuses_a_deck_that_moves() {
        let folder = folder("record");
        let reference = Reference::record("R_tt", 0.7, &folder, "renew", facts());
        let text = deck(&folder, "V1 a 0 0.7");
        let once = || Ok(measures(&[("e_deck", 1e-15), ("q_cell", -2e-15)]));
        reference.run(LEDGER, &text, &[], &once).unwrap();
        assert!(reference.write("c06b947", "charge-ledger all --reference full").unwrap_err().to_string().contains("ran no deck of table setup"));
        let moved = || Ok(measures(&[("e_deck", 1.1e-15), ("q_cell", -2e-15)]));
        assert!(reference.run(LEDGER, &text, &[], &moved).unwrap_err().to_string().contains("twice with different measures"));

        // a run of some cells writes nothing
        let mut some_cells = Reference::record("R_tt", 0.7, &folder, "renew", facts());
        some_cells.writes_tables = false;
        some_cells.run(LEDGER, &text, &[], &once).unwrap();
        assert!(some_cells.write("c06b947", "charge-ledger all --reference full").unwrap_err().to_string().contains("only some cells"));
        assert!(!Table::path(&folder, "ledger").exists());
    }

    #[test]
    fn a_sample_row_with_a_digest_runs_only_that_deck_of_its_name() {
        // the eight points of an arc in the timing sample share one name
        let folder = folder("points");
        let name = "timing_DFFHQNx1_ASAP7_75t_R_rising_edge_non_unate_0_0";
        let point = |load: &str| deck(&folder, &format!("CLOAD out 0 {load}f"));
        let rows = [row_of(&folder, name, &point("0.72"), &[("delay_rise", 2e-11)]), row_of(&folder, name, &point("46.08"), &[("delay_rise", 6e-11)]), row_of(&folder, LEDGER, &point("1"), &[("e_deck", 1e-15)])];
        write_tables(&folder, &rows, &facts());
        assert!(served(&folder, &format!("R_tt {LEDGER} {}\n", &rows[2].deck[..12])).unwrap_err().to_string().contains("may not be picked by digest"));
        let start = &rows[1].deck[..12];
        let reference = served(&folder, &format!("R_tt {name} {start}\n")).unwrap();
        let again = || Ok(measures(&[("delay_rise", 6e-11)]));
        assert_eq!(reference.run(name, &point("0.72"), &["e_deck", "q_cell"], &never).unwrap()["delay_rise"], 2e-11);
        assert_eq!(reference.run(name, &point("46.08"), &["e_deck", "q_cell"], &again).unwrap()["delay_rise"], 6e-11);
        assert_eq!(reference.sampled().len(), 1);
        assert!(served(&folder, &format!("R_tt {name} ffffffff\n")).unwrap_err().to_string().contains("matches 0 rows"));
    }
}