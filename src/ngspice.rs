// ============================================================================
// ngspice.rs : batch ngspice runs and measure parsing
// ============================================================================

use anyhow::{anyhow, bail, Result};
use nom::{
    bytes::complete::take_while1,
    character::complete::{char, space0, space1},
    number::complete::double,
    sequence::{delimited, tuple},
    IResult,
};
use std::collections::BTreeMap;
use std::fs;
use std::path::Path;
use std::process::Command;

pub type Measures = BTreeMap<String, f64>;

// ----------------------------------------------------------------------------
// Output parsing
// ----------------------------------------------------------------------------

// A value ends at white space or the line's end ("1.2e-9x" is no number)
fn measure_line(input: &str) -> IResult<&str, (&str, f64)> {
    let name = take_while1(|c: char| c.is_ascii_alphanumeric() || c == '_');
    let (rest, (name, _, value)) =
        tuple((name, delimited(space1, char('='), space0), double))(input)?;
    if !(rest.is_empty() || rest.starts_with(|c: char| c.is_ascii_whitespace())) {
        return Err(nom::Err::Error(nom::error::Error::new(rest, nom::error::ErrorKind::Space)));
    }
    Ok((rest, (name, value)))
}

// The decks write `.meas`; a `.measure` card would be read by ngspice but
// missed here, so it is refused
pub fn declared_measures(deck_name: &str, deck: &str) -> Result<Vec<String>> {
    let mut names = Vec::new();
    for (number, line) in deck.lines().enumerate() {
        let fields: Vec<&str> = line.split_whitespace().collect();
        let Some(first) = fields.first() else { continue };
        if first.eq_ignore_ascii_case(".measure") {
            bail!("{deck_name} line {}: `.measure` card; the decks write `.meas`", number + 1);
        }
        if first.eq_ignore_ascii_case(".meas") {
            if fields.len() < 3 {
                bail!("{deck_name} line {}: `.meas` card without a name", number + 1);
            }
            let name = fields[2].to_ascii_lowercase();
            if names.contains(&name) {
                bail!("{deck_name} line {}: measure {name} declared twice", number + 1);
            }
            names.push(name);
        }
    }
    Ok(names)
}

// Every .meas of the deck must come back with a number. ngspice reports a
// failed measure as a line ending in "failed!" and keeps going, so the run's
// exit code alone proves nothing.
pub fn parse_output(deck_name: &str, deck: &str, output: &str) -> Result<Measures> {
    parse_output_allowing(deck_name, deck, output, &[])
}

// Measures named in `may_fail` may come back failed, for searches that probe
// past the point where the cell still works; they are then left out.
pub fn parse_output_allowing(deck_name: &str, deck: &str, output: &str, may_fail: &[&str]) -> Result<Measures> {
    let wanted = declared_measures(deck_name, deck)?;
    let mut failed: Vec<String> = Vec::new();
    let mut found = Measures::new();
    for line in output.lines() {
        let trimmed = line.trim();
        if trimmed.contains("failed!") {
            let name = trimmed.split_whitespace().nth(2).unwrap_or("").to_ascii_lowercase();
            if may_fail.iter().any(|allowed| *allowed == name) {
                failed.push(name);
                continue;
            }
            bail!("{deck_name}: measure failed: {trimmed}");
        }
        if let Some(rest) = trimmed.strip_prefix("Error: measure") {
            let name = rest.split_whitespace().next().unwrap_or("").to_ascii_lowercase();
            if may_fail.iter().any(|allowed| *allowed == name) {
                failed.push(name);
                continue;
            }
        }
        if trimmed.starts_with("Error") || trimmed.contains("Timestep too small") {
            bail!("{deck_name}: ngspice error: {trimmed}");
        }
        let Some(first) = trimmed.split_whitespace().next() else { continue };
        if !wanted.iter().any(|name| name == first) {
            continue;
        }
        match measure_line(trimmed) {
            Ok((_, (name, value))) if value.is_finite() => {
                if found.insert(name.to_string(), value).is_some() {
                    bail!("{deck_name}: measure {name} printed twice");
                }
            }
            _ => bail!("{deck_name}: unparsed measure line: {trimmed}"),
        }
    }
    for name in &wanted {
        if !found.contains_key(name) && !failed.contains(name) {
            bail!("{deck_name}: measure {name} missing from the output");
        }
    }
    Ok(found)
}

// Output of a run that has no measures: an error line, a failed convergence
// or a step too small is an error naming the deck.
pub fn check_errors(deck_name: &str, output: &str) -> Result<()> {
    for line in output.lines() {
        let trimmed = line.trim();
        let lower = trimmed.to_ascii_lowercase();
        if trimmed.starts_with("Error") || lower.contains("timestep too small") || lower.contains("no convergence") || lower.contains("analysis failed") {
            bail!("{deck_name}: ngspice error: {trimmed}");
        }
    }
    Ok(())
}

// Values of `print` lines, each name exactly once with a finite number
pub fn parse_prints(deck_name: &str, output: &str, names: &[String]) -> Result<Vec<f64>> {
    let mut found: Vec<Option<f64>> = vec![None; names.len()];
    for line in output.lines() {
        let trimmed = line.trim();
        let Some((name, value)) = trimmed.split_once(" = ") else { continue };
        let Some(at) = names.iter().position(|n| n == name.trim()) else { continue };
        let value: f64 = value.trim().parse().ok().filter(|v: &f64| v.is_finite()).ok_or_else(|| anyhow!("{deck_name}: unparsed line `{trimmed}`"))?;
        if found[at].replace(value).is_some() {
            bail!("{deck_name}: {name} printed twice");
        }
    }
    found.into_iter().zip(names).map(|(value, name)| value.ok_or_else(|| anyhow!("{deck_name}: {name} missing from the output"))).collect()
}

// ----------------------------------------------------------------------------
// Batch runs
// ----------------------------------------------------------------------------

// One thread a run, and the kit's compiled BSIM-CMG
pub fn spiceinit(osdi: &Path) -> String {
    format!("set num_threads=1\nosdi {}\n", osdi.display())
}

// Runs a deck in its run folder and returns the printed output. A failed
// exit is an error naming the deck and the folder.
pub fn run_batch(folder: &Path, deck_name: &str, deck: &str) -> Result<String> {
    fs::write(folder.join(format!("{deck_name}.sp")), deck)?;
    let output = Command::new("ngspice")
        .arg("-b")
        .arg(format!("{deck_name}.sp"))
        .current_dir(folder)
        .env("OMP_NUM_THREADS", "1")
        .output()
        .map_err(|error| anyhow!("{deck_name}: cannot start ngspice: {error}"))?;
    let mut text = String::from_utf8_lossy(&output.stdout).into_owned();
    text.push_str(&String::from_utf8_lossy(&output.stderr));
    fs::write(folder.join(format!("{deck_name}.log")), &text)?;
    if !output.status.success() {
        bail!("{deck_name}: ngspice exited with {} (log {})", output.status, folder.display());
    }
    Ok(text)
}

#[cfg(test)]
mod tests {
    use super::*;

    const DECK: &str = "* t\n.meas tran t50 when v(b)=0.5 rise=1\n.meas tran q integ i(v1) from=0 to=2n\n";

    #[test]
    fn reads_measures() {
        let out = "t50                 =   1.23447e-09\nq                   =   -7.67456e-13 from=  0.00000e+00 to=  2.00000e-09\n";
        let found = parse_output("d", DECK, out).unwrap();
        assert_eq!(found["t50"], 1.23447e-09);
        assert_eq!(found["q"], -7.67456e-13);
    }

    #[test]
    fn failed_measure_is_an_error() {
        let out = " .meas tran t50 when v(b)=0.5 rise=1 failed!\nq = 1e-13\n";
        assert!(parse_output("d", DECK, out).unwrap_err().to_string().contains("failed"));
    }

    #[test]
    fn listed_measure_may_fail() {
        let out = " .meas tran t50 when v(b)=0.5 rise=1 failed!\nq = 1e-13\n";
        let found = parse_output_allowing("d", DECK, out, &["t50"]).unwrap();
        assert!(!found.contains_key("t50"));
        let out = "Error: measure  t50  trig(TARG) : out of interval\n .meas tran t50 when v(b)=0.5 rise=1 failed!\nq = 1e-13\n";
        assert!(parse_output_allowing("d", DECK, out, &["t50"]).is_ok());
        assert!(parse_output("d", DECK, out).is_err());
        assert!(parse_output_allowing("d", DECK, out, &["q"]).is_err());
    }

    #[test]
    fn missing_or_garbled_measure_is_an_error() {
        assert!(parse_output("d", DECK, "t50 = 1e-9\n").is_err());
        assert!(parse_output("d", DECK, "t50 = 1e-9\nq = nonsense\n").is_err());
        assert!(parse_output("d", DECK, "t50 = 1e-9\nq = 1e-13\nError: singular matrix\n").is_err());
    }

    #[test]
    fn error_lines_of_a_plain_run_fail() {
        assert!(check_errors("d", "No. of Data Rows : 1\nunrecognized parameter (version) - ignored\n").is_ok());
        assert!(check_errors("d", "Error: no such vector v(x)\n").unwrap_err().to_string().contains("d: ngspice error"));
        assert!(check_errors("d", "doAnalyses: TRAN:  Timestep too small\n").is_err());
        assert!(check_errors("d", "Warning: Dc sweep: No convergence\n").is_err());
    }

    #[test]
    fn printed_values_are_read_strictly() {
        let names = vec!["v(out0)".to_string(), "v(out1)".to_string()];
        assert_eq!(parse_prints("d", "v(out0) = 6.9e-01\nv(out1) = 1.2e-03\n", &names).unwrap(), [0.69, 0.0012]);
        assert!(parse_prints("d", "v(out0) = 6.9e-01\n", &names).unwrap_err().to_string().contains("v(out1) missing"));
        assert!(parse_prints("d", "v(out0) = 6.9e-01\nv(out1) = 1e-3\nv(out1) = 1e-3\n", &names).unwrap_err().to_string().contains("twice"));
        assert!(parse_prints("d", "v(out0) = 6.9e-01x\nv(out1) = 1e-3\n", &names).unwrap_err().to_string().contains("unparsed"));
        assert!(parse_prints("d", "v(out0) = nan\nv(out1) = 1e-3\n", &names).is_err());
    }

    #[test]
    fn trailing_characters_repeats_and_measure_cards_fail() {
        let out = "t50 = 1.23e-09x\nq = 1e-13\n";
        assert!(parse_output("d", DECK, out).unwrap_err().to_string().contains("unparsed"));
        let out = "t50 = 1.23e-09\nq = 1e-13\nq = 2e-13\n";
        assert!(parse_output("d", DECK, out).unwrap_err().to_string().contains("twice"));
        let deck = "* t\n.measure tran t50 when v(b)=0.5 rise=1\n";
        assert!(parse_output("d", deck, "t50 = 1e-9\n").unwrap_err().to_string().contains("d line 2"));
        let deck = "* t\n.meas tran t50 when v(b)=0.5 rise=1\n.meas tran t50 max v(b)\n";
        assert!(parse_output("d", deck, "t50 = 1e-9\n").unwrap_err().to_string().contains("declared twice"));
    }
}
