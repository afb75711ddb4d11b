// ============================================================================
// files.rs : stored results written and read back
// ============================================================================

use anyhow::{anyhow, bail, Context, Error, Result};
use std::fs;
use std::path::Path;

pub fn write_text(path: &Path, text: &str) -> Result<()> {
    if let Some(parent) = path.parent() {
        fs::create_dir_all(parent).with_context(|| format!("cannot make {}", parent.display()))?;
    }
    fs::write(path, text).with_context(|| format!("cannot write {}", path.display()))
}

// One data line of a comma-separated file, with its place for errors
pub struct CsvLine<'a> {
    pub place: String,
    pub text: &'a str,
    pub fields: Vec<&'a str>,
}

impl CsvLine<'_> {
    pub fn garbled(&self) -> Error {
        anyhow!("{}: cannot read `{}`", self.place, self.text)
    }
}

// Lines under `header`, each with exactly `count` fields. `missing` tells
// what to run when the file is not there.
pub fn read_csv_lines<'a>(path: &Path, text: &'a str, header: &str, count: usize) -> Result<Vec<CsvLine<'a>>> {
    let mut lines = text.lines();
    if lines.next() != Some(header) {
        bail!("{}: header differs from this version's", path.display());
    }
    let mut found = Vec::new();
    for (number, line) in lines.enumerate() {
        let entry = CsvLine { place: format!("{} line {}", path.display(), number + 2), text: line, fields: line.split(',').collect() };
        if entry.fields.len() != count {
            return Err(entry.garbled());
        }
        found.push(entry);
    }
    Ok(found)
}

pub fn read_text(path: &Path, what: &str, command: &str) -> Result<String> {
    fs::read_to_string(path).with_context(|| format!("{what} {} missing; run `charge-ledger {command}`", path.display()))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn header_and_field_count_are_checked() {
        let path = Path::new("t.csv");
        let lines = read_csv_lines(path, "a,b\n1,2\n3,4\n", "a,b", 2).unwrap();
        assert_eq!(lines[1].fields, ["3", "4"]);
        assert!(lines[1].garbled().to_string().contains("t.csv line 3"));
        assert!(read_csv_lines(path, "a,c\n1,2\n", "a,b", 2).is_err());
        assert!(read_csv_lines(path, "a,b\n1,2,3\n", "a,b", 2).is_err());
        assert!(read_csv_lines(path, "", "a,b", 2).is_err());
        assert!(read_text(Path::new("/nonexistent/t.csv"), "ledger", "ledger").is_err());
    }

    #[test]
    fn write_makes_the_folder() {
        let path = std::env::temp_dir().join("charge-ledger-files-test/a/b.txt");
        write_text(&path, "x").unwrap();
        assert_eq!(fs::read_to_string(&path).unwrap(), "x");
    }
}
