// ============================================================================
// templates.rs : SPICE deck templates and their fields
// ============================================================================

use anyhow::{bail, Context, Result};
use std::fs;
use std::path::Path;

// Fills {key} fields of a template. A key left without a value, or a value
// given for no key, is an error so that a template and its caller never drift.
pub fn fill(template_name: &str, template: &str, values: &[(&str, String)]) -> Result<String> {
    let mut text = template.to_string();
    for (key, value) in values {
        let field = format!("{{{key}}}");
        if !text.contains(&field) {
            bail!("template {template_name} has no field {field}");
        }
        text = text.replace(&field, value);
    }
    for (number, line) in text.lines().enumerate() {
        let mut rest = line;
        while let Some(start) = rest.find('{') {
            let end = rest[start..].find('}').map(|at| start + at + 1).unwrap_or(rest.len());
            let field = &rest[start..end];
            if field.len() > 2 && field.ends_with('}') && field[1..field.len() - 1].chars().all(|c| c.is_ascii_lowercase() || c.is_ascii_digit() || c == '_') {
                bail!("template {template_name} line {}: field {field} left unfilled", number + 1);
            }
            rest = &rest[end..];
        }
    }
    Ok(text)
}

pub fn template(name: &str) -> Result<String> {
    let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("decks").join(name);
    fs::read_to_string(&path).with_context(|| format!("deck template {} missing", path.display()))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn a_field_left_anywhere_fails() {
        let template = "a {x}\nb {y} c {z}\n.param p={x}\n";
        assert!(fill("t", template, &[("x", "1".into()), ("y", "2".into()), ("z", "3".into())]).is_ok());
        let error = fill("t", template, &[("x", "1".into()), ("y", "2".into())]).unwrap_err().to_string();
        assert!(error.contains("t line 2") && error.contains("{z}"), "{error}");
        // a filled value that holds braces of its own is no field
        assert!(fill("t", "a {x}\n", &[("x", "{v(a)*2}".into())]).is_ok());
    }

    #[test]
    fn fill_checks_both_sides() {
        assert_eq!(fill("t", "a {x} b", &[("x", "1".into())]).unwrap(), "a 1 b");
        assert!(fill("t", "a {x} {y}", &[("x", "1".into())]).is_err());
        assert!(fill("t", "a {x}", &[("x", "1".into()), ("z", "2".into())]).is_err());
    }
}
