use std::collections::{BTreeSet, HashMap, HashSet};
use std::env;
use std::fs;
use std::path::{Path, PathBuf};

use yamuk::template;

/// Template constant, its value, the rule's output name in the deck and the measurement that checks it.
type Row = (&'static str, i64, &'static str, &'static str);

// The deck names licon.5a as licon.5, via.5a as via1.5a and the npc enclosure of a poly licon
// as licon.15.
const RULES: [Row; 26] = [
    ("GATE_L", template::GATE_L, "poly.1a", "width"),
    ("POLY_SPACE", template::POLY_SPACE, "poly.2", "isolated"),
    ("POLY_DIFF_SPACE", template::POLY_DIFF_SPACE, "poly.4", "separation"),
    ("POLY_ENDCAP", template::POLY_ENDCAP, "poly.8", "enclosing"),
    ("DIFF_SPACE", template::DIFF_SPACE, "difftap.3", "isolated"),
    ("LICON", template::LICON, "licon.1", "without_length"),
    ("LICON_SPACE", template::LICON_SPACE, "licon.2", "isolated"),
    ("DIFF_LICON_ENC", template::DIFF_LICON_ENC, "licon.5", "enclosing"),
    ("LICON_GATE", template::LICON_GATE, "licon.11", "separation"),
    ("POLY_LICON_ENC", template::POLY_LICON_ENC, "licon.8", "enclosing"),
    ("POLY_LICON_ENC2", template::POLY_LICON_ENC2, "licon.8a", "enclosing"),
    ("NPC_LICON_ENC", template::NPC_LICON_ENC, "licon.15", "enclosing"),
    ("LI_W", template::LI_W, "li.1", "width"),
    ("LI_SPACE", template::LI_SPACE, "li.3", "space"),
    ("LI_LICON_ENC2", template::LI_LICON_ENC2, "li.5", "enclosing"),
    ("LI_AREA_NM2", template::LI_AREA_NM2, "li.6", "with_area"),
    ("MCON", template::MCON, "ct.1", "without_length"),
    ("MCON_SPACE", template::MCON_SPACE, "ct.2", "space"),
    ("M1_W", template::M1_W, "m1.1", "width"),
    ("M1_SPACE", template::M1_SPACE, "m1.2", "space"),
    ("M1_MCON_ENC", template::M1_MCON_ENC, "m1.4", "enclosing"),
    ("M1_MCON_ENC2", template::M1_MCON_ENC2, "m1.5", "enclosing"),
    ("M1_AREA_NM2", template::M1_AREA_NM2, "m1.6", "with_area"),
    ("VIA", template::VIA, "via.1a", "without_length"),
    ("M1_VIA_ENC", template::M1_VIA_ENC, "via.4a", "enclosing"),
    ("M1_VIA_ENC2", template::M1_VIA_ENC2, "via1.5a", "enclosing"),
];

const UNMATCHED: [(&str, i64, &str); 1] = [("DIFF_LICON_ENC2", template::DIFF_LICON_ENC2, "licon.5c")];

fn deck_file(pdk_root: Option<String>) -> Result<PathBuf, String> {
    match pdk_root {
        Some(root) if !root.is_empty() => Ok(Path::new(&root).join("sky130A/libs.tech/klayout/drc/sky130A.lydrc")),
        _ => Err("PDK_ROOT is not set, so the sky130 KLayout deck cannot be read".into()),
    }
}

/// The deck is a KLayout macro, an XML file, so its script comes back with the entities decoded.
fn read_deck(path: &Path) -> Result<String, String> {
    let text = fs::read_to_string(path).map_err(|e| format!("cannot read the KLayout deck {}: {e}", path.display()))?;
    let text = text.replace("&lt;", "<").replace("&gt;", ">").replace("&quot;", "\"").replace("&apos;", "'");
    Ok(text.replace("&amp;", "&"))
}

fn strip_comment(line: &str) -> &str {
    let mut quoted = false;
    for (i, c) in line.char_indices() {
        match c {
            '"' => quoted = !quoted,
            '#' if !quoted => return &line[..i],
            _ => {}
        }
    }
    line
}

fn drop_strings(code: &str) -> String {
    code.split('"').step_by(2).collect::<Vec<_>>().join("\"\"")
}

/// The check expression in front of `.output("name", ...)`.
fn output_check(line: &str, name: &str) -> Option<String> {
    let code = strip_comment(line);
    let at = code.find(".output(\"")?;
    let output = code[at + 9..].split('"').next()?;
    (output == name).then(|| drop_strings(&code[..at]))
}

fn definition(line: &str) -> Option<(&str, String)> {
    let (name, value) = strip_comment(line).split_once('=')?;
    let name = name.trim();
    let plain = !name.is_empty() && name.chars().all(|c| c.is_ascii_alphanumeric() || c == '_');
    (plain && !value.starts_with('=')).then(|| (name, drop_strings(value)))
}

/// Variable names used in an expression, leaving out methods and numbers.
fn names(code: &str) -> Vec<&str> {
    let mut words = Vec::new();
    let mut start = None;
    for (i, c) in code.char_indices().chain([(code.len(), ' ')]) {
        let part = c.is_ascii_alphanumeric() || c == '_';
        match start {
            None if part => start = Some(i),
            Some(s) if !part => {
                let word = &code[s..i];
                if !code[..s].ends_with('.') && !word.starts_with(|c: char| c.is_ascii_digit()) {
                    words.push(word);
                }
                start = None;
            }
            _ => {}
        }
    }
    words
}

/// Plain numbers passed to every `.measure(...)` call; a range gives its upper end.
fn measured(code: &str, measure: &str) -> Vec<String> {
    let call = format!(".{measure}(");
    let mut numbers = Vec::new();
    for (at, _) in code.match_indices(&call) {
        let mut depth = 0;
        let mut argument = String::new();
        for c in code[at + call.len()..].chars() {
            match c {
                '(' => depth += 1,
                ')' if depth == 0 => break,
                ')' => depth -= 1,
                ',' if depth == 0 => {
                    numbers.push(argument.clone());
                    argument.clear();
                    continue;
                }
                _ => {}
            }
            argument.push(c);
        }
        numbers.push(argument);
    }
    numbers
        .iter()
        .map(|a| a.rsplit("..").next().unwrap_or(a).trim().to_string())
        .filter(|a| a.starts_with(|c: char| c.is_ascii_digit()) && a.parse::<f64>().is_ok())
        .collect()
}

/// Decimal µm (or µm² with six places) to whole nm (or nm²) without going through floats.
fn scaled(number: &str, places: usize) -> Result<i64, String> {
    let (whole, fraction) = number.split_once('.').unwrap_or((number, ""));
    let fraction = fraction.trim_end_matches('0');
    if fraction.len() > places {
        return Err(format!("{number} is not a whole number of nm"));
    }
    format!("{whole}{fraction:0<places$}").parse().map_err(|e| format!("{number}: {e}"))
}

/// Value of a rule in nm (nm² for an area), read from its check and the variables that check uses.
fn kit_value(deck: &str, name: &str, measure: &str) -> Result<i64, String> {
    let lines: Vec<&str> = deck.lines().collect();
    let checks: Vec<(usize, String)> =
        lines.iter().enumerate().filter_map(|(i, line)| output_check(line, name).map(|c| (i, c))).collect();
    let [(at, check)] = checks.as_slice() else {
        return Err(format!("{name}: {} checks output it in the deck, expected one", checks.len()));
    };

    // definitions in force at the check
    let mut definitions = HashMap::new();
    for line in &lines[..*at] {
        if let Some((variable, value)) = definition(line) {
            definitions.insert(variable, value);
        }
    }

    let mut pending = vec![check.clone()];
    let mut seen = HashSet::new();
    let mut values = BTreeSet::new();
    let places = if measure == "with_area" { 6 } else { 3 };
    while let Some(code) = pending.pop() {
        for number in measured(&code, measure) {
            values.insert(scaled(&number, places)?);
        }
        for word in names(&code) {
            if seen.insert(word.to_string()) {
                pending.extend(definitions.get(word).cloned());
            }
        }
    }

    match values.iter().collect::<Vec<_>>().as_slice() {
        [value] => Ok(**value),
        [] => Err(format!("{name}: no number in its {measure} check")),
        many => Err(format!("{name}: its {measure} check uses several values {many:?}")),
    }
}

fn compare(deck: &str, row: &Row) -> Result<i64, String> {
    let (constant, value, name, measure) = *row;
    let kit = kit_value(deck, name, measure)?;
    if kit == value { Ok(kit) } else { Err(format!("{constant} is {value} but {name} in the deck is {kit}")) }
}

#[test]
fn template_rules_match_the_deck() {
    let deck = deck_file(env::var("PDK_ROOT").ok()).and_then(|path| read_deck(&path));
    let deck = deck.unwrap_or_else(|e| panic!("{e}"));
    let mut failures = Vec::new();
    for row in &RULES {
        match compare(&deck, row) {
            Ok(kit) => println!("{} {} {kit}", row.2, row.0),
            Err(e) => failures.push(e),
        }
    }
    assert!(failures.is_empty(), "{}", failures.join("\n"));
}

/// A rule constant that the deck gives no check for is not held yet, so it must stand on the
/// pending list under its rule name.
#[test]
fn every_rule_constant_without_a_check_is_pending() {
    let pending = fs::read_to_string(Path::new(env!("CARGO_MANIFEST_DIR")).join("signoff/pending")).expect("signoff/pending");
    for (constant, _, rule) in UNMATCHED {
        let row = format!("yamuk-plan:rule:{}", rule.replace('.', "_"));
        assert!(
            pending.lines().any(|line| line.split_whitespace().next() == Some(row.as_str())),
            "{constant} ({rule}) has no check in the deck and no row {row} on signoff/pending"
        );
    }
}

// deck lines as the kit writes them
const SNIPPET: &str = r#"poly = polygons(66, 20)
licon = polygons(66, 44)
poly.isolated(0.21, euclidian).output("poly.2", "poly.2 : min. poly spacing : 0.21um")
licon008 = licon.interacting(poly.enclosing(licon, 0.08, euclidian).polygons)
licon_edges_with_less_enclosure_poly = poly.enclosing(licon, 0.08, projection).second_edges
opposite2 = (licon.edges - licon_edges_with_less_enclosure_poly).width(0.17 + 1.dbu, projection).polygons
licon008.not_interacting(opposite2).output("licon.8a", "licon.8a : min. poly enclosure of licon by one of 2 opposite edges : 0.08um")
m1.enclosing(via.not_interacting(via.edges.without_length(0.15)), 0.055, euclidian).output("via.4a", "via.4a : min. m1 enclosure of 0.15um via : 0.055um")
li.with_area(0..0.0561).output("li.6", "li.6 : min. li area : 0.0561um²")
#diff.not(gate).not_interacting(licon).output("licon.16", "licon.16 : diff must enclose one licon")
"#;

#[test]
fn parser_reads_checks_and_their_variables() {
    assert_eq!(kit_value(SNIPPET, "poly.2", "isolated"), Ok(210));
    assert_eq!(kit_value(SNIPPET, "licon.8a", "enclosing"), Ok(80));
    assert_eq!(kit_value(SNIPPET, "via.4a", "enclosing"), Ok(55));
    assert_eq!(kit_value(SNIPPET, "li.6", "with_area"), Ok(56_100));
}

#[test]
fn one_grid_step_below_the_kit_fails() {
    assert_eq!(compare(SNIPPET, &("POLY_SPACE", 210, "poly.2", "isolated")), Ok(210));
    assert!(compare(SNIPPET, &("POLY_SPACE", 205, "poly.2", "isolated")).is_err());
    assert!(compare(SNIPPET, &("LI_AREA_NM2", 56_095, "li.6", "with_area")).is_err());
}

#[test]
fn missing_rule_fails() {
    assert!(kit_value(SNIPPET, "licon.5c", "enclosing").is_err());
    assert!(kit_value(SNIPPET, "licon.16", "enclosing").is_err());
    assert!(kit_value(SNIPPET, "poly.2", "width").is_err());
}

#[test]
fn garbled_rule_fails() {
    let garbled = r#"poly.width(euclidian).output("poly.1a", "poly.1a : min. poly width : 0.15um")"#;
    assert!(kit_value(garbled, "poly.1a", "width").is_err());
    let again = r#"poly.isolated(0.2, euclidian).output("poly.2", "poly.2 : min. poly spacing : 0.2um")"#;
    let doubled = format!("{SNIPPET}{again}");
    assert!(kit_value(&doubled, "poly.2", "isolated").is_err());
    assert!(scaled("0.0001", 3).is_err());
}

#[test]
fn missing_deck_fails() {
    assert!(deck_file(None).is_err());
    assert!(deck_file(Some(String::new())).is_err());
    let path = Path::new(env!("CARGO_TARGET_TMPDIR")).join("kit_rules/nokit.lydrc");
    assert!(read_deck(&path).is_err());
}
