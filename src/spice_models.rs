//! The FET part of the kit's combined SPICE library, for our own ngspice sessions.

use std::fs;
use std::path::{Component, Path, PathBuf};

use crate::netlist::{NFET_MODEL, PFET_MODEL, SPECIAL_NFET_MODEL};

/// Corners we characterise, each a section of the combined library.
pub const CORNERS: [&str; 4] = ["tt", "ss", "sf", "fs"];

/// Every model our cells use. Each must be defined as a subcircuit by the files kept.
pub const DEVICES: [&str; 3] = [NFET_MODEL, PFET_MODEL, SPECIAL_NFET_MODEL];

pub const COMBINED: &str = "libs.tech/combined";
pub const LIBRARY: &str = "sky130.lib.spice";

/// One statement of the subset, in the order the kit's section gives it.
#[derive(Clone, Debug, PartialEq)]
pub enum Statement {
    /// A `.param` statement as the kit writes it, continuation lines included.
    Param(String),
    /// An absolute path into the kit.
    Include(PathBuf),
}

/// What one corner's section of the combined library loads for our FETs.
#[derive(Clone, Debug, PartialEq)]
pub struct FetModels {
    pub pdk: String,
    pub corner: String,
    pub statements: Vec<Statement>,
}

impl FetModels {
    pub fn includes(&self) -> impl Iterator<Item = &Path> {
        self.statements.iter().filter_map(|statement| match statement {
            Statement::Include(path) => Some(path.as_path()),
            Statement::Param(_) => None,
        })
    }

    /// SPICE text to follow the title line of a deck. Widths and lengths in the deck are then
    /// in µm, because `models_global.spice` sets `.option scale=1.0u`.
    pub fn deck_lines(&self) -> String {
        let mut text = format!("* FET models of {} at {}, from {COMBINED}/{LIBRARY}\n", self.pdk, self.corner);
        for statement in &self.statements {
            match statement {
                Statement::Param(param) => text.push_str(param),
                Statement::Include(path) => text.push_str(&format!(".include \"{}\"", path.display())),
            }
            text.push('\n');
        }
        text
    }
}

/// Reads the corner's section of `$PDK_ROOT/<pdk>/libs.tech/combined/sky130.lib.spice` and
/// keeps what our FETs need.
///
/// We keep the section's own `.param` lines, every `parameters_*.spice` file it includes,
/// `models_global.spice` and `models_fet.spice`. The resistor and capacitor parameter files
/// stay in as well. They hold `.param` lines alone, and `models_global.spice` and
/// `models_fet.spice` refer to sw_rdn, sw_rdp, sw_pw_rs and sw_rnw, which ngspice must find
/// defined. The kit defines special_nfet_01v8 outside the continuous models, in a libs.ref file
/// that the corner's file under `corners/` includes among RF, SONOS and diode models, so from
/// that file we take only the includes named after one of our devices.
pub fn fet_models(pdk_root: &Path, pdk: &str, corner: &str) -> Result<FetModels, String> {
    if !CORNERS.contains(&corner) {
        return Err(format!("corner \"{corner}\" is not one of {}", CORNERS.join(", ")));
    }
    let kit = kit_folder(pdk_root, pdk)?;
    let library = kit.join(COMBINED).join(LIBRARY);
    let text = read(&library, "the kit's combined library")?;
    let section = section(&text, corner).map_err(|e| format!("{}: {e}", library.display()))?;

    let mut statements = Vec::new();
    for (line, statement) in section {
        match directive(&statement).as_str() {
            ".param" => statements.push(Statement::Param(statement)),
            ".include" | ".inc" => {
                let path = included(&library, &statement);
                match kind(&path) {
                    Kind::Keep => statements.push(Statement::Include(path)),
                    Kind::Search => statements.extend(device_files(&path, corner)?),
                    Kind::Drop => {}
                }
            }
            word => {
                return Err(format!(
                    "{} line {line}: {word} is not expected in the {corner} section",
                    library.display()
                ));
            }
        }
    }

    let models = FetModels { pdk: pdk.to_string(), corner: corner.to_string(), statements };
    check_devices(&models, &library)?;
    Ok(models)
}

/// The kit's ngspice start-up file for the combined library, to be copied as `.spiceinit`
/// into the folder ngspice runs in.
pub fn spinit(pdk_root: &Path, pdk: &str) -> Result<PathBuf, String> {
    let path = kit_folder(pdk_root, pdk)?.join(COMBINED).join("spinit");
    if !path.is_file() {
        return Err(format!("the kit's spinit {} is missing", path.display()));
    }
    Ok(path)
}

fn kit_folder(pdk_root: &Path, pdk: &str) -> Result<PathBuf, String> {
    if pdk.is_empty() || pdk.contains(['/', '\\']) {
        return Err(format!("\"{pdk}\" is not a kit name"));
    }
    let root = std::path::absolute(pdk_root).map_err(|e| format!("{}: {e}", pdk_root.display()))?;
    let kit = root.join(pdk);
    if !kit.is_dir() {
        return Err(format!("the kit folder {} does not exist", kit.display()));
    }
    Ok(kit)
}

fn read(path: &Path, what: &str) -> Result<String, String> {
    fs::read_to_string(path).map_err(|e| format!("cannot read {what} {}: {e}", path.display()))
}

// Reading SPICE

/// Statements with their first line number, comments and blank lines left out.
fn statements(lines: &[(usize, &str)]) -> Result<Vec<(usize, String)>, String> {
    let mut joined: Vec<(usize, String)> = Vec::new();
    for &(number, line) in lines {
        let trimmed = line.trim();
        if trimmed.is_empty() || trimmed.starts_with('*') {
            continue;
        }
        if trimmed.starts_with('+') {
            match joined.last_mut() {
                Some((_, statement)) => {
                    statement.push('\n');
                    statement.push_str(trimmed);
                }
                None => return Err(format!("line {number} continues no statement")),
            }
        } else {
            joined.push((number, trimmed.to_string()));
        }
    }
    Ok(joined)
}

fn directive(statement: &str) -> String {
    statement.split_whitespace().next().unwrap_or_default().to_ascii_lowercase()
}

/// The statements between `.lib <corner>` and the next `.endl`.
fn section(text: &str, corner: &str) -> Result<Vec<(usize, String)>, String> {
    let lines: Vec<(usize, &str)> = text.lines().enumerate().map(|(i, line)| (i + 1, line)).collect();
    let is_start = |line: &str| {
        let words: Vec<&str> = line.split_whitespace().collect();
        words.len() == 2 && words[0].eq_ignore_ascii_case(".lib") && words[1].eq_ignore_ascii_case(corner)
    };
    let is_end = |line: &str| line.split_whitespace().next().is_some_and(|word| word.eq_ignore_ascii_case(".endl"));

    let start = lines.iter().position(|(_, line)| is_start(line)).ok_or(format!("no .lib {corner} section"))?;
    let length = lines[start + 1..]
        .iter()
        .position(|(_, line)| is_end(line))
        .ok_or(format!("the .lib {corner} section on line {} has no .endl", start + 1))?;
    let body = statements(&lines[start + 1..start + 1 + length])?;
    if body.is_empty() {
        return Err(format!("the .lib {corner} section on line {} is empty", start + 1));
    }
    Ok(body)
}

/// The absolute path an include statement names. ngspice reads a relative path from the
/// including file's own folder.
fn included(from: &Path, statement: &str) -> PathBuf {
    let name = statement.split_once(char::is_whitespace).map(|(_, rest)| rest).unwrap_or_default();
    let name = name.trim().trim_matches(|c| c == '"' || c == '\'');
    let folder = from.parent().unwrap_or(Path::new("/"));
    normalise(&folder.join(name))
}

/// The path with `.` and `..` worked out by name, so that it reads cleanly in a deck.
fn normalise(path: &Path) -> PathBuf {
    let mut clean = PathBuf::new();
    for component in path.components() {
        match component {
            Component::CurDir => {}
            Component::ParentDir => {
                clean.pop();
            }
            other => clean.push(other),
        }
    }
    clean
}

// Choosing files

enum Kind {
    Keep,
    Search,
    Drop,
}

fn kind(path: &Path) -> Kind {
    let name = path.file_name().and_then(|n| n.to_str()).unwrap_or_default();
    let folder = path.parent().and_then(Path::file_name).and_then(|n| n.to_str()).unwrap_or_default();
    if name.starts_with("parameters_") || name == "models_global.spice" || name == "models_fet.spice" {
        Kind::Keep
    } else if folder == "corners" {
        Kind::Search
    } else {
        Kind::Drop
    }
}

fn names_device(path: &Path) -> bool {
    let name = path.file_name().and_then(|n| n.to_str()).unwrap_or_default();
    DEVICES.iter().any(|device| name.starts_with(&format!("{device}__")))
}

/// The `.param` lines of a corner file and its includes named after one of our devices.
fn device_files(path: &Path, corner: &str) -> Result<Vec<Statement>, String> {
    let text = read(path, &format!("the {corner} corner file"))?;
    let lines: Vec<(usize, &str)> = text.lines().enumerate().map(|(i, line)| (i + 1, line)).collect();
    let body = statements(&lines).map_err(|e| format!("{}: {e}", path.display()))?;

    let mut kept = Vec::new();
    for (line, statement) in body {
        match directive(&statement).as_str() {
            ".param" => kept.push(Statement::Param(statement)),
            ".include" | ".inc" => {
                let file = included(path, &statement);
                if names_device(&file) {
                    kept.push(Statement::Include(file));
                }
            }
            word => return Err(format!("{} line {line}: {word} is not expected in a corner file", path.display())),
        }
    }
    Ok(kept)
}

/// Every included file must be readable, and together they must define each of our devices.
fn check_devices(models: &FetModels, library: &Path) -> Result<(), String> {
    let mut defined = Vec::new();
    for path in models.includes() {
        let text = fs::read_to_string(path).map_err(|e| {
            format!(
                "{}, which the {} section of {} includes, cannot be read: {e}",
                path.display(),
                models.corner,
                library.display()
            )
        })?;
        for line in text.lines() {
            let mut words = line.split_whitespace();
            if words.next().is_some_and(|word| word.eq_ignore_ascii_case(".subckt"))
                && let Some(name) = words.next()
            {
                defined.push(name.to_ascii_lowercase());
            }
        }
    }

    let missing: Vec<&str> =
        DEVICES.iter().copied().filter(|device| !defined.iter().any(|name| name == device)).collect();
    if !missing.is_empty() {
        return Err(format!(
            "the {} section of {} keeps no definition of {}",
            models.corner,
            library.display(),
            missing.join(", ")
        ));
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn continuation_lines_join_their_statement() {
        let lines = [(1, "* comment"), (2, ".param"), (3, "+ a = 1"), (4, ""), (5, ".include x.spice")];
        let joined = statements(&lines).unwrap();
        assert_eq!(joined, vec![(2, ".param\n+ a = 1".to_string()), (5, ".include x.spice".to_string())]);
        assert!(statements(&[(1, "+ a = 1")]).unwrap_err().contains("line 1 continues no statement"));
    }

    #[test]
    fn section_ends_at_endl() {
        let text = ".lib ss\n.param a=1\n.endl ss\n.lib tt\n.param b=2\n.endl tt\n";
        assert_eq!(section(text, "tt").unwrap(), vec![(5, ".param b=2".to_string())]);
        assert!(section(text, "sf").unwrap_err().contains("no .lib sf section"));
        assert!(section(".lib tt\n.param b=2\n", "tt").unwrap_err().contains("has no .endl"));
        assert!(section(".lib tt\n.endl tt\n", "tt").unwrap_err().contains("is empty"));
    }

    #[test]
    fn included_paths_are_read_from_the_including_folder() {
        let corner = Path::new("/kit/libs.tech/combined/corners/tt.spice");
        let statement = ".include \"../../../libs.ref/sky130_fd_pr/spice/a.spice\"";
        assert_eq!(included(corner, statement), PathBuf::from("/kit/libs.ref/sky130_fd_pr/spice/a.spice"));
        let library = Path::new("/kit/libs.tech/combined/sky130.lib.spice");
        assert_eq!(
            included(library, ".include continuous/models_fet.spice"),
            PathBuf::from("/kit/libs.tech/combined/continuous/models_fet.spice")
        );
    }

    #[test]
    fn files_are_kept_by_name() {
        let keeps = |path: &str| matches!(kind(Path::new(path)), Kind::Keep);
        assert!(keeps("/c/continuous/parameters_fet_tt.spice"));
        assert!(keeps("/c/continuous/models_fet.spice"));
        assert!(!keeps("/c/continuous/models_bjt.spice"));
        assert!(matches!(kind(Path::new("/c/corners/tt.spice")), Kind::Search));
        assert!(matches!(kind(Path::new("/c/corners/tt/specialized_cells.spice")), Kind::Drop));
        assert!(names_device(Path::new("/s/sky130_fd_pr__special_nfet_01v8__tt.pm3.spice")));
        assert!(!names_device(Path::new("/s/sky130_fd_pr__special_pfet_01v8_hvt__tt.pm3.spice")));
    }
}
