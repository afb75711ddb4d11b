// ============================================================================
// sta.rs : OpenSTA runs of the project's Tcl scripts
// ============================================================================

use anyhow::{bail, Context as _, Result};
use std::path::Path;
use std::process::Command;

// Runs `sta` on a script with the given environment, keeps its log, and
// returns the log text. OpenSTA 3.1 tags problems "Warning 1130: ..." and
// "Error: ...", and any such line fails the run, as does a non-zero exit.
pub fn run_script(script: &Path, environment: &[(&str, String)], log: &Path) -> Result<String> {
    if !script.is_file() {
        bail!("OpenSTA script {} missing", script.display());
    }
    if let Some(parent) = log.parent() {
        std::fs::create_dir_all(parent).with_context(|| format!("cannot make {}", parent.display()))?;
    }
    let mut command = Command::new("sta");
    command.args(["-no_init", "-no_splash", "-exit"]).arg(script);
    for (key, value) in environment {
        command.env(key, value);
    }
    let output = command.output().with_context(|| format!("cannot run sta on {}; OpenSTA must be on the PATH", script.display()))?;
    let mut text = String::from_utf8_lossy(&output.stdout).into_owned();
    text.push_str(&String::from_utf8_lossy(&output.stderr));
    std::fs::write(log, &text).with_context(|| format!("cannot write {}", log.display()))?;
    check_log(&text, output.status.success(), script, log)?;
    Ok(text)
}

pub fn check_log(text: &str, success: bool, script: &Path, log: &Path) -> Result<()> {
    let problems: Vec<&str> = text.lines().filter(|line| is_problem(line)).collect();
    if !success || !problems.is_empty() {
        let first = problems.first().map(|line| format!(": {line}")).unwrap_or_default();
        bail!("sta {} failed ({} problem lines, exit {}){first}; log {}", script.display(), problems.len(), if success { "0" } else { "non-zero" }, log.display());
    }
    Ok(())
}

fn is_problem(line: &str) -> bool {
    for tag in ["Warning", "Error"] {
        if let Some(rest) = line.strip_prefix(tag) {
            let rest = rest.trim_start_matches(|c: char| c == ' ' || c.is_ascii_digit());
            if rest.starts_with(':') {
                return true;
            }
        }
    }
    false
}

// Lines that a script prints under its own tag, as "power: ..."
pub fn tagged<'a>(text: &'a str, tag: &str) -> Vec<&'a str> {
    let prefix = format!("{tag}: ");
    text.lines().filter_map(|line| line.strip_prefix(prefix.as_str())).collect()
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn warning_and_error_lines_fail() {
        let (script, log) = (Path::new("s.tcl"), Path::new("s.log"));
        assert!(check_log("power: 1\n", true, script, log).is_ok());
        assert!(check_log("Warning 1130: x\n", true, script, log).is_err());
        assert!(check_log("Warning: x\n", true, script, log).is_err());
        assert!(check_log("Error: s.tcl, 13 invalid command\n", true, script, log).unwrap_err().to_string().contains("invalid command"));
        assert!(check_log("power: 1\n", false, script, log).is_err());
        // a word inside a line is no tag
        assert!(check_log("no Warning here\nWarnings: none\n", true, script, log).is_ok());
    }

    #[test]
    fn tagged_lines_are_found() {
        assert_eq!(tagged("a: 1\npower: 2 3\npowers: 4\n", "power"), ["2 3"]);
    }

    #[test]
    fn a_missing_script_fails() {
        let error = run_script(Path::new("/nonexistent/x.tcl"), &[], Path::new("/tmp/x.log")).unwrap_err().to_string();
        assert!(error.contains("missing"), "{error}");
    }
}
