// ============================================================================
// imports.rs : no import cycle among the files of src
// ============================================================================

use std::collections::{BTreeMap, BTreeSet, VecDeque};
use std::fs;
use std::path::Path;

// Module name of every file: lib and main for the two roots, solver::engine
// for src/solver/engine.rs and solver for src/solver/mod.rs
type Sources = BTreeMap<String, String>;

// Lines that make one edge, by (from, to)
type Graph = BTreeMap<(String, String), Vec<Site>>;

struct Site {
    line: usize,
    text: String,
    test: bool,
}

struct Token {
    text: String,
    line: usize,
}

// A path as written, inside the inline modules `scope` of its file, and
// the name that a use gives it
struct Found {
    path: Vec<String>,
    scope: Vec<String>,
    line: usize,
    test: bool,
    alias: Option<String>,
}

type UsePath = (Vec<(String, usize)>, Option<String>);

// ============================================================================
// Sources
// ============================================================================

fn read_sources(src: &Path) -> Result<Sources, String> {
    let mut sources = Sources::new();
    let mut folders = vec![src.to_path_buf()];
    while let Some(folder) = folders.pop() {
        let entries = fs::read_dir(&folder).map_err(|e| format!("{}: {e}", folder.display()))?;
        for entry in entries {
            let path = entry.map_err(|e| format!("{}: {e}", folder.display()))?.path();
            if path.is_dir() {
                folders.push(path);
                continue;
            }
            if path.extension().is_none_or(|e| e != "rs") {
                continue;
            }
            let relative = path.strip_prefix(src).unwrap().with_extension("");
            let mut parts: Vec<String> = relative.iter().map(|p| p.to_string_lossy().into_owned()).collect();
            if parts.len() > 1 && parts.last().is_some_and(|p| p == "mod") {
                parts.pop();
            }
            let text = fs::read_to_string(&path).map_err(|e| format!("{}: {e}", path.display()))?;
            if sources.insert(parts.join("::"), text).is_some() {
                return Err(format!("{}: a second file of module {}", path.display(), parts.join("::")));
            }
        }
    }
    if !sources.contains_key("lib") {
        return Err(format!("{}: no lib.rs", src.display()));
    }
    Ok(sources)
}

// ============================================================================
// Lexing
// ============================================================================

// Comments and literals become spaces, newlines stay, so lines keep their numbers
fn blank(text: &str) -> Result<String, String> {
    let chars: Vec<char> = text.chars().collect();
    let line = |at: usize| chars[..at].iter().filter(|&&c| c == '\n').count() + 1;
    let word = |at: usize| chars[at].is_alphanumeric() || chars[at] == '_';
    let mut out = String::with_capacity(text.len());
    let mut at = 0;
    while at < chars.len() {
        let rest = &chars[at..];
        let next = |k: usize| rest.get(k).copied().unwrap_or('\0');
        let hashes = rest[1..].iter().take_while(|&&c| c == '#').count();
        let raw = rest[0] == 'r'
            && next(1 + hashes) == '"'
            && (at == 0 || !word(at - 1) || (chars[at - 1] == 'b' && (at == 1 || !word(at - 2))));

        let end = if rest.starts_with(&['/', '/']) {
            at + rest.iter().position(|&c| c == '\n').unwrap_or(rest.len())
        } else if rest.starts_with(&['/', '*']) {
            let (mut depth, mut k) = (0, 0);
            loop {
                if k + 1 >= rest.len() {
                    return Err(format!("line {}: block comment never closed", line(at)));
                }
                match (rest[k], rest[k + 1]) {
                    ('/', '*') => (depth, k) = (depth + 1, k + 2),
                    ('*', '/') => (depth, k) = (depth - 1, k + 2),
                    _ => k += 1,
                }
                if depth == 0 {
                    break at + k;
                }
            }
        } else if raw {
            let close: Vec<char> = std::iter::once('"').chain(std::iter::repeat_n('#', hashes)).collect();
            let body = 2 + hashes;
            let k = rest[body..].windows(close.len()).position(|w| w == close.as_slice());
            at + body + k.ok_or_else(|| format!("line {}: raw string never closed", line(at)))? + close.len()
        } else if rest[0] == '"' {
            let mut k = 1;
            while next(k) != '"' {
                if k >= rest.len() {
                    return Err(format!("line {}: string never closed", line(at)));
                }
                k += if next(k) == '\\' { 2 } else { 1 };
            }
            at + k + 1
        } else if rest[0] == '\'' && next(1) == '\\' {
            let k = 3 + rest[3.min(rest.len())..].iter().position(|&c| c == '\'').ok_or_else(|| format!("line {}: character never closed", line(at)))?;
            at + k + 1
        } else if rest[0] == '\'' && next(2) == '\'' {
            at + 3
        } else {
            // lifetimes and labels fall through here with their quote
            out.push(rest[0]);
            at += 1;
            continue;
        };

        out.extend(chars[at..end].iter().map(|&c| if c == '\n' { '\n' } else { ' ' }));
        at = end;
    }
    Ok(out)
}

fn is_ident(text: &str) -> bool {
    let mut chars = text.strip_prefix("r#").unwrap_or(text).chars();
    chars.next().is_some_and(|c| c.is_alphabetic() || c == '_') && chars.all(|c| c.is_alphanumeric() || c == '_')
}

fn tokens(code: &str) -> Vec<Token> {
    let chars: Vec<char> = code.chars().collect();
    let word = |at: usize| at < chars.len() && (chars[at].is_alphanumeric() || chars[at] == '_');
    let mut out = Vec::new();
    let (mut at, mut line) = (0, 1);
    while at < chars.len() {
        let start = at;
        if chars[at] == '\n' {
            line += 1;
            at += 1;
            continue;
        }
        if chars[at].is_whitespace() {
            at += 1;
            continue;
        }

        if chars[at] == 'r' && chars.get(at + 1) == Some(&'#') && word(at + 2) {
            at += 2;
        }
        if word(at) {
            while word(at) {
                at += 1;
            }
        } else if chars[at] == ':' && chars.get(at + 1) == Some(&':') {
            at += 2;
        } else {
            at += 1;
        }
        out.push(Token { text: chars[start..at].iter().collect(), line });
    }
    out
}

// ============================================================================
// Paths
// ============================================================================

fn word(tokens: &[Token], at: usize) -> &str {
    tokens.get(at).map_or("", |t| t.text.as_str())
}

// One use tree, nested groups included, each leaf as a whole path with the line of its last segment
fn use_tree(tokens: &[Token], at: &mut usize, prefix: &[(String, usize)], out: &mut Vec<UsePath>) -> Result<(), String> {
    let mut path = prefix.to_vec();
    if prefix.is_empty() && word(tokens, *at) == "::" {
        *at += 1;
    }
    loop {
        let Some(token) = tokens.get(*at) else {
            return Err("the file ends inside it".into());
        };
        *at += 1;
        match token.text.as_str() {
            "*" => {
                out.push((path, None));
                return Ok(());
            }
            "{" => {
                while word(tokens, *at) != "}" {
                    use_tree(tokens, at, &path, out)?;
                    match word(tokens, *at) {
                        "," => *at += 1,
                        "}" => {}
                        other => return Err(format!("`{other}` on line {} inside braces", tokens.get(*at).map_or(0, |t| t.line))),
                    }
                }
                *at += 1;
                return Ok(());
            }
            name if is_ident(name) => {
                // `self` inside a group names the group's own prefix
                if name != "self" || path.is_empty() {
                    path.push((name.to_string(), token.line));
                }
                if word(tokens, *at) == "::" {
                    *at += 1;
                    continue;
                }
                let mut alias = path.last().map(|p| p.0.clone());
                if word(tokens, *at) == "as" {
                    if !is_ident(word(tokens, *at + 1)) {
                        return Err(format!("no name after `as` on line {}", token.line));
                    }
                    alias = Some(word(tokens, *at + 1).to_string()).filter(|a| a != "_");
                    *at += 2;
                }
                out.push((path, alias));
                return Ok(());
            }
            other => return Err(format!("`{other}` on line {}", token.line)),
        }
    }
}

// Every use path, and every inline path of two or more segments
fn scan(tokens: &[Token]) -> Result<Vec<Found>, String> {
    const CFG_TEST: [&str; 7] = ["#", "[", "cfg", "(", "test", ")", "]"];
    let mut found = Vec::new();
    let mut scopes: Vec<(String, usize, bool)> = Vec::new();
    let mut depth = 0;
    let mut test_attribute = false;
    let mut at = 0;
    while at < tokens.len() {
        let scope: Vec<String> = scopes.iter().map(|s| s.0.clone()).collect();
        let test = test_attribute || scopes.last().is_some_and(|s| s.2);
        let first = word(tokens, at);

        if (0..7).all(|k| word(tokens, at + k) == CFG_TEST[k]) {
            test_attribute = true;
            at += 7;
            continue;
        }
        if first == "mod" && is_ident(word(tokens, at + 1)) && word(tokens, at + 2) == "{" {
            depth += 1;
            scopes.push((word(tokens, at + 1).to_string(), depth, test));
            test_attribute = false;
            at += 3;
            continue;
        }

        match first {
            "{" | ";" => {
                depth += usize::from(first == "{");
                test_attribute = false;
            }
            "}" => {
                if depth == 0 {
                    return Err(format!("line {}: unbalanced `}}`", tokens[at].line));
                }
                if scopes.last().is_some_and(|s| s.1 == depth) {
                    scopes.pop();
                }
                depth -= 1;
                test_attribute = false;
            }
            "use" => {
                let line = tokens[at].line;
                let mut paths = Vec::new();
                at += 1;
                use_tree(tokens, &mut at, &[], &mut paths).map_err(|e| format!("line {line}: use cannot be read, {e}"))?;
                if word(tokens, at) != ";" {
                    return Err(format!("line {line}: use cannot be read, `{}` where `;` ends it", word(tokens, at)));
                }
                for (path, alias) in paths {
                    let last = path.last().map_or(line, |p| p.1);
                    found.push(Found { path: path.into_iter().map(|p| p.0).collect(), scope: scope.clone(), line: last, test, alias });
                }
                test_attribute = false;
            }
            _ if is_ident(first) && word(tokens, at + 1) == "::" && (at == 0 || !matches!(word(tokens, at - 1), "::" | ".")) => {
                let mut path = vec![first.to_string()];
                while word(tokens, at + 1) == "::" && is_ident(word(tokens, at + 2)) {
                    path.push(word(tokens, at + 2).to_string());
                    at += 2;
                }
                found.push(Found { path, scope, line: tokens[at].line, test, alias: None });
            }
            _ => {}
        }
        at += 1;
    }
    if depth != 0 {
        return Err(format!("{depth} `{{` never closed"));
    }
    Ok(found)
}

// Path from the crate root, for paths that start in this crate
fn resolve(module: &str, found: &Found, children: &BTreeSet<String>, aliases: &BTreeMap<String, Vec<String>>) -> Result<Option<Vec<String>>, String> {
    let binary = module == "main";
    let mut here: Vec<String> = if binary || module == "lib" { Vec::new() } else { module.split("::").map(String::from).collect() };
    here.extend(found.scope.iter().cloned());
    let first = found.path[0].as_str();

    // the binary has no modules of its own, so its crate paths stay in main.rs
    let rest = found.path[1..].iter().cloned();
    Ok(Some(match first {
        "crate" | "self" | "super" if binary => return Ok(None),
        "charge_ledger" if binary => rest.collect(),
        "crate" => rest.collect(),
        "self" => here.into_iter().chain(rest).collect(),
        "super" => {
            let ups = found.path.iter().take_while(|s| *s == "super").count();
            if ups > here.len() {
                return Err(format!("line {}: super past the crate root", found.line));
            }
            here[..here.len() - ups].iter().chain(&found.path[ups..]).cloned().collect()
        }
        _ if found.scope.is_empty() && children.contains(first) => here.into_iter().chain(found.path.iter().cloned()).collect(),
        _ if aliases.contains_key(first) => aliases[first].iter().cloned().chain(rest).collect(),
        _ => return Ok(None),
    }))
}

// File module that a path lands in: the longest prefix of it that is a file
fn file_of(absolute: &[String], sources: &Sources) -> Option<String> {
    for length in (0..=absolute.len()).rev() {
        let name = if length == 0 { "lib".to_string() } else { absolute[..length].join("::") };
        if sources.contains_key(&name) {
            return Some(name);
        }
    }
    None
}

// ============================================================================
// Graph and cycles
// ============================================================================

fn graph(sources: &Sources) -> Result<Graph, String> {
    let mut graph = Graph::new();
    for (module, text) in sources {
        let code = blank(text).map_err(|e| format!("{module}: {e}"))?;
        let lines: Vec<&str> = text.lines().collect();
        let prefix = if module == "lib" { String::new() } else { format!("{module}::") };
        let children: BTreeSet<String> = if module == "main" {
            BTreeSet::new()
        } else {
            sources
                .keys()
                .filter_map(|name| name.strip_prefix(&prefix))
                .filter(|rest| !rest.is_empty() && !rest.contains("::") && *rest != "lib" && *rest != "main")
                .map(String::from)
                .collect()
        };

        let found = scan(&tokens(&code)).map_err(|e| format!("{module}: {e}"))?;

        // modules that a use names, so `use crate::solver;` makes `solver::run::x` a path into solver::run
        let mut aliases = BTreeMap::new();
        for item in &found {
            let Some(alias) = &item.alias else { continue };
            if let Some(absolute) = resolve(module, item, &children, &BTreeMap::new()).map_err(|e| format!("{module}: {e}"))? {
                if !absolute.is_empty() && sources.contains_key(&absolute.join("::")) {
                    aliases.insert(alias.clone(), absolute);
                }
            }
        }

        for item in &found {
            let Some(absolute) = resolve(module, item, &children, &aliases).map_err(|e| format!("{module}: {e}"))? else {
                continue;
            };
            let Some(target) = file_of(&absolute, sources) else { continue };
            if target != *module {
                let text = lines.get(item.line - 1).map_or("", |l| l.trim()).to_string();
                graph.entry((module.clone(), target)).or_default().push(Site { line: item.line, text, test: item.test });
            }
        }
    }
    Ok(graph)
}

fn adjacency(graph: &Graph, with_tests: bool) -> BTreeMap<&str, BTreeSet<&str>> {
    let mut next: BTreeMap<&str, BTreeSet<&str>> = BTreeMap::new();
    for ((from, to), sites) in graph {
        if with_tests || sites.iter().any(|s| !s.test) {
            next.entry(from.as_str()).or_default().insert(to.as_str());
        }
    }
    next
}

fn reach<'a>(next: &BTreeMap<&'a str, BTreeSet<&'a str>>, from: &'a str) -> BTreeSet<&'a str> {
    let mut seen = BTreeSet::new();
    let mut queue = VecDeque::from([from]);
    while let Some(node) = queue.pop_front() {
        for &to in next.get(node).into_iter().flatten() {
            if seen.insert(to) {
                queue.push_back(to);
            }
        }
    }
    seen
}

// Strongly connected components of two or more files, by mutual reachability
fn components<'a>(next: &BTreeMap<&'a str, BTreeSet<&'a str>>) -> Vec<BTreeSet<&'a str>> {
    let reached: BTreeMap<&str, BTreeSet<&str>> = next.keys().map(|&node| (node, reach(next, node))).collect();
    let mut found: Vec<BTreeSet<&str>> = Vec::new();
    for (&node, ahead) in &reached {
        if !ahead.contains(node) || found.iter().any(|c| c.contains(node)) {
            continue;
        }
        found.push(ahead.iter().copied().filter(|other| reached.get(other).is_some_and(|r| r.contains(node))).collect());
    }
    found
}

// Shortest way from the first file of a component back to itself
fn chain<'a>(next: &BTreeMap<&'a str, BTreeSet<&'a str>>, component: &BTreeSet<&'a str>) -> Vec<&'a str> {
    let start = *component.first().unwrap();
    let mut came_from: BTreeMap<&str, &str> = BTreeMap::new();
    let mut queue = VecDeque::from([start]);
    while let Some(node) = queue.pop_front() {
        for &to in &next[node] {
            if !component.contains(to) || came_from.contains_key(to) {
                continue;
            }
            came_from.insert(to, node);
            if to == start {
                let mut path = vec![start];
                let mut at = came_from[start];
                while at != start {
                    path.push(at);
                    at = came_from[at];
                }
                path.push(start);
                path.reverse();
                return path;
            }
            queue.push_back(to);
        }
    }
    unreachable!("a component always holds a cycle")
}

fn check(sources: &Sources) -> Result<(), String> {
    let graph = graph(sources)?;
    let next = adjacency(&graph, true);
    let found = components(&next);
    if found.is_empty() {
        return Ok(());
    }
    let without_tests = components(&adjacency(&graph, false));

    let mut report = String::new();
    for component in &found {
        let files: Vec<&str> = component.iter().copied().collect();
        report += &format!("import cycle among {} files: {}\n", files.len(), files.join(", "));
        if !without_tests.contains(component) {
            report += "  closed only by imports in #[cfg(test)] modules\n";
        }
        let mut rows = Vec::new();
        for pair in chain(&next, component).windows(2) {
            let sites = &graph[&(pair[0].to_string(), pair[1].to_string())];
            let site = sites.iter().find(|s| !s.test).unwrap_or(&sites[0]);
            let tag = if site.test { "  (test module)" } else { "" };
            rows.push((format!("{} -> {}", pair[0], pair[1]), format!("{}:{}", pair[0], site.line), format!("{}{tag}", site.text)));
        }
        let edge_width = rows.iter().map(|r| r.0.len()).max().unwrap();
        let place_width = rows.iter().map(|r| r.1.len()).max().unwrap();
        for (edge, place, text) in rows {
            report += &format!("  {edge:<edge_width$}  {place:<place_width$}  {text}\n");
        }
    }
    Err(report)
}

// ============================================================================
// The crate
// ============================================================================

#[test]
fn source_files_import_no_cycle() {
    let src = Path::new(env!("CARGO_MANIFEST_DIR")).join("src");
    let sources = read_sources(&src).unwrap_or_else(|e| panic!("{e}"));
    if let Err(report) = check(&sources) {
        panic!("\n{report}");
    }
}

// ============================================================================
// Self-tests
// ============================================================================

fn set(files: &[(&str, &str)]) -> Sources {
    files.iter().map(|(name, text)| (name.to_string(), text.to_string())).collect()
}

fn edges(sources: &Sources) -> BTreeSet<(String, String)> {
    graph(sources).unwrap().into_keys().collect()
}

#[test]
fn acyclic_set_passes() {
    // back edges held only in comments and strings
    let sources = set(&[
        ("lib", "pub mod a;\npub mod b;\npub mod c;\n"),
        ("a", "use crate::b::{run, Plan};\n"),
        ("b", "// use crate::a::Thing;\nuse super::c::Table;\nfn f() -> &'static str { \"http://a // crate::a::x\" }\n/* crate::a::y /* nested */ */\nconst Q: char = '\"';\nconst R: &str = r#\"crate::a\"#;\n"),
        ("c", "pub struct Table;\n"),
    ]);
    assert_eq!(check(&sources), Ok(()));
    assert_eq!(edges(&sources).len(), 2);
}

#[test]
fn direct_cycle_fails() {
    let report = check(&set(&[("a", "use crate::b::Thing;\n"), ("b", "use crate::a::Other;\n")])).unwrap_err();
    assert!(report.contains("2 files: a, b"), "{report}");
    assert!(report.contains("a -> b") && report.contains("b -> a"), "{report}");
}

#[test]
fn cycle_through_third_file_fails() {
    let sources = set(&[("a", "use crate::b::Thing;\n"), ("b", "\nuse crate::c::Thing;\n"), ("c", "use crate::a::Thing;\n"), ("d", "use crate::a::Thing;\n")]);
    let report = check(&sources).unwrap_err();
    assert!(report.contains("3 files: a, b, c\n"), "{report}");
    assert!(report.contains("b:2"), "{report}");
}

#[test]
fn inline_path_cycle_found() {
    let sources = set(&[("a", "fn f() -> u8 { crate::b::g() }\n"), ("b", "pub fn g(x: super::a::Group) -> u8 { 0 }\n")]);
    let report = check(&sources).unwrap_err();
    assert!(report.contains("a -> b") && report.contains("b -> a"), "{report}");
}

#[test]
fn nested_use_tree_resolved() {
    let sources = set(&[
        ("lib", "pub mod a;\npub mod b;\npub mod solver;\n"),
        ("a", "use crate::{b::{self, Item as Other}, solver::{engine::{Engine, Options}}};\nuse crate::solver as sim;\nfn f() { sim::deck::read() }\nmod tests {\n    use super::super::solver::*;\n}\n"),
        ("b", ""),
        ("solver", "pub mod deck;\npub mod engine;\n"),
        ("solver::deck", ""),
        ("solver::engine", "use crate::a;\n"),
    ]);
    let expected: BTreeSet<(String, String)> = [("a", "b"), ("a", "solver"), ("a", "solver::deck"), ("a", "solver::engine"), ("solver::engine", "a")]
        .iter()
        .map(|(from, to)| (from.to_string(), to.to_string()))
        .collect();
    assert_eq!(edges(&sources), expected);
}

#[test]
fn garbled_use_fails() {
    for text in ["use crate::{b, c;\n", "use crate::b::{c}};\n", "use crate::b::\n"] {
        let sources = set(&[("a", text), ("b", ""), ("c", "")]);
        let report = check(&sources).unwrap_err();
        assert!(report.contains("use cannot be read"), "{report}");
    }
}
