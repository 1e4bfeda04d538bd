//! The area table of doc/area.rst: every committed cell against the kit's majority gate.

use std::path::{Path, PathBuf};

use lef21::LefLibrary;

use crate::template::{CELL_H, SITE_W};
use crate::util::format_um;

pub const KIT_LEF: &str = "sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef";
const KIT_PREFIX: &str = "sky130_fd_sc_hd__";
const PREFIX: &str = "yamuk__";

/// The kit cell that each of our cells is compared with, and a note where the drives differ.
const COMPARISONS: [(&str, &str, Option<&str>); 8] = [
    ("ac2m_1", "maj3_1", None),
    ("ac2p_1", "maj3_1", None),
    ("c2_1", "maj3_1", None),
    ("c2r_1", "maj3_1", None),
    ("c3_1", "maj3_1", None),
    ("c2_2", "maj3_2", None),
    ("c2_4", "maj3_4", None),
    ("c2_8", "maj3_4", Some("The kit has no maj3_8, so yamuk__c2_8 is compared with maj3_4, its strongest majority gate.")),
];

#[derive(Clone, Debug, PartialEq)]
pub struct Size {
    pub name: String,
    pub width_nm: i64,
    pub height_nm: i64,
}

impl Size {
    pub fn area_nm2(&self) -> i64 {
        self.width_nm * self.height_nm
    }
}

#[derive(Clone, Debug, PartialEq)]
pub struct Row {
    pub cell: Size,
    pub kit: Option<Size>,
    pub note: Option<&'static str>,
}

impl Row {
    pub fn sites(&self) -> i64 {
        self.cell.width_nm / SITE_W
    }

    pub fn ratio(&self) -> Option<f64> {
        self.kit.as_ref().map(|kit| self.cell.area_nm2() as f64 / kit.area_nm2() as f64)
    }
}

pub fn kit_lef(pdk_root: Option<String>) -> Result<PathBuf, String> {
    match pdk_root {
        Some(root) if !root.is_empty() => Ok(Path::new(&root).join(KIT_LEF)),
        _ => Err("PDK_ROOT is not set, so the sky130_fd_sc_hd LEF cannot be read".into()),
    }
}

/// Every cell LEF in `dir`, leaving out the site's LEF.
pub fn cell_lefs(dir: &Path) -> Result<Vec<PathBuf>, String> {
    let entries = std::fs::read_dir(dir).map_err(|e| format!("{}: {e}", dir.display()))?;
    let mut paths = Vec::new();
    for entry in entries {
        let path = entry.map_err(|e| format!("{}: {e}", dir.display()))?.path();
        let name = path.file_name().and_then(|n| n.to_str()).unwrap_or_default();
        if name.starts_with(PREFIX) && name.ends_with(".lef") {
            paths.push(path);
        }
    }
    if paths.is_empty() {
        return Err(format!("{}: no {PREFIX}*.lef to measure", dir.display()));
    }
    Ok(paths)
}

fn open(path: &Path) -> Result<LefLibrary, String> {
    if !path.is_file() {
        return Err(format!("{}: no such LEF file", path.display()));
    }
    LefLibrary::open(path).map_err(|e| format!("{}: cannot read LEF: {e:?}", path.display()))
}

fn size_of(library: &LefLibrary, path: &Path, name: &str) -> Result<Size, String> {
    let cell = library
        .macros
        .iter()
        .find(|m| m.name == name)
        .ok_or(format!("{}: no MACRO {name}", path.display()))?;
    let (width, height) = cell.size.as_ref().ok_or(format!("{}: MACRO {name} has no SIZE", path.display()))?;
    let nm = |value: String| nanometres(&value).map_err(|e| format!("{}: SIZE of {name}: {e}", path.display()));
    Ok(Size { name: name.into(), width_nm: nm(width.to_string())?, height_nm: nm(height.to_string())? })
}

/// A length in µm as written in LEF, in whole nm, with no rounding.
fn nanometres(text: &str) -> Result<i64, String> {
    let (whole, fraction) = text.split_once('.').unwrap_or((text, ""));
    let fraction = fraction.trim_end_matches('0');
    let digits = |part: &str| !part.is_empty() && part.bytes().all(|b| b.is_ascii_digit());
    if !digits(whole) || (!fraction.is_empty() && !digits(fraction)) || fraction.len() > 3 {
        return Err(format!("{text} is not a length in whole nm"));
    }
    let whole: i64 = whole.parse().map_err(|_| format!("{text} is too large"))?;
    let fraction: i64 = format!("{fraction:0<3}").parse().unwrap_or(0);
    Ok(whole * 1000 + fraction)
}

/// One row for every cell LEF, in order of cell name, each with its kit cell read from
/// `kit_lef`. The kit's LEF is read even when no cell needs it, so a wrong kit path always fails.
pub fn rows(cell_lefs: &[PathBuf], kit_lef: &Path) -> Result<Vec<Row>, String> {
    let kit = open(kit_lef)?;
    let mut rows = Vec::new();
    for path in cell_lefs {
        let name = path.file_stem().and_then(|n| n.to_str()).unwrap_or_default();
        let short = name.strip_prefix(PREFIX).ok_or(format!("{}: not a {PREFIX}*.lef", path.display()))?;
        let cell = size_of(&open(path)?, path, name)?;
        if cell.height_nm != CELL_H || cell.width_nm <= 0 || cell.width_nm % SITE_W != 0 {
            return Err(format!(
                "{}: {name} is {} by {} µm, not a double-height cell of whole {} µm sites",
                path.display(),
                format_um(cell.width_nm),
                format_um(cell.height_nm),
                format_um(SITE_W)
            ));
        }
        let (kit_cell, note) = match COMPARISONS.iter().find(|(ours, _, _)| *ours == short) {
            Some((_, theirs, note)) => (Some(size_of(&kit, kit_lef, &format!("{KIT_PREFIX}{theirs}"))?), *note),
            None => (None, None),
        };
        rows.push(Row { cell, kit: kit_cell, note });
    }
    rows.sort_by(|a, b| a.cell.name.cmp(&b.cell.name));
    Ok(rows)
}

/// An area in nm² as µm², exactly.
fn format_um2(nm2: i64) -> String {
    let fraction = format!("{:06}", nm2 % 1_000_000);
    let fraction = fraction.trim_end_matches('0');
    format!("{}.{}", nm2 / 1_000_000, if fraction.is_empty() { "0" } else { fraction })
}

pub fn document(rows: &[Row], run: &str) -> Result<String, String> {
    let run = run.trim();
    if run.is_empty() || run.contains('\n') {
        return Err("--run must name the run that makes the table, on one line".into());
    }
    if rows.is_empty() {
        return Err("no cells to put in the table".into());
    }

    let mut text = String::from(
        ".. Generated by yamuk area from the committed LEF files. Do not edit, run make area instead.

Cell area
=========

",
    );
    text.push_str(&format!(":Run: {run}\n\n"));
    text.push_str(&format!(
        "A C-element is a majority gate with its output fed back to one input. The nearest \
construction in the kit is therefore sky130_fd_sc_hd__maj3, and each cell is compared with the \
maj3 of its drive. Our cells are double height ({} µm) and maj3 is single height ({} µm), so the \
table compares areas, not widths. A site of yamuk_double is {} µm wide. Our sizes come from the \
committed LEF views in lef/ and the kit's from the SIZE of each MACRO in the PDK's \
sky130_fd_sc_hd LEF. The ratio is our area over the area of the kit cell.
",
        format_um(CELL_H),
        format_um(CELL_H / 2),
        format_um(SITE_W)
    ));

    text.push_str(
        "
.. list-table::
   :header-rows: 1

   * - Cell
     - Sites
     - Width (µm)
     - Height (µm)
     - Area (µm²)
     - Kit cell
     - Kit area (µm²)
     - Ratio
",
    );
    for row in rows {
        let (kit_name, kit_area, ratio) = match (&row.kit, row.ratio()) {
            (Some(kit), Some(ratio)) => (kit.name.clone(), format_um2(kit.area_nm2()), format!("{ratio:.3}")),
            _ => ("none".to_string(), "".to_string(), "".to_string()),
        };
        let cells = [
            row.cell.name.clone(),
            row.sites().to_string(),
            format_um(row.cell.width_nm),
            format_um(row.cell.height_nm),
            format_um2(row.cell.area_nm2()),
            kit_name,
            kit_area,
            ratio,
        ];
        for (i, cell) in cells.iter().enumerate() {
            let bullet = if i == 0 { "   * -" } else { "     -" };
            text.push_str(&format!("{bullet} {cell}\n").replace(" \n", "\n"));
        }
    }

    let notes: Vec<String> = rows
        .iter()
        .filter_map(|row| match (&row.kit, row.note) {
            (Some(_), note) => note.map(String::from),
            (None, _) => Some(format!("The kit has no cell to compare {} with.", row.cell.name)),
        })
        .collect();
    if !notes.is_empty() {
        text.push('\n');
        text.push_str(&notes.join(" "));
        text.push('\n');
    }
    Ok(text)
}

#[cfg(test)]
mod tests {
    use super::*;

    struct Folder(PathBuf);

    impl Folder {
        fn new(test: &str) -> Folder {
            let path = std::env::temp_dir().join(format!("yamuk_area_{test}_{}", std::process::id()));
            let _ = std::fs::remove_dir_all(&path);
            std::fs::create_dir_all(&path).unwrap();
            Folder(path)
        }

        /// A LEF of bare macros, each with its SIZE in µm when it has one.
        fn lef(&self, file: &str, macros: &[(&str, Option<&str>)]) -> PathBuf {
            let mut text = String::from("VERSION 5.7 ;\nBUSBITCHARS \"[]\" ;\nDIVIDERCHAR \"/\" ;\n");
            for (name, size) in macros {
                text.push_str(&format!("MACRO {name}\n    CLASS CORE ;\n    ORIGIN 0.000 0.000 ;\n"));
                if let Some(size) = size {
                    text.push_str(&format!("    SIZE {size} ;\n"));
                }
                text.push_str(&format!("END {name}\n"));
            }
            text.push_str("END LIBRARY\n");
            let path = self.0.join(file);
            std::fs::write(&path, text).unwrap();
            path
        }

        /// The real sizes, from sky130_fd_sc_hd.lef in the kit's libs.ref/sky130_fd_sc_hd/lef.
        fn kit(&self) -> PathBuf {
            self.lef(
                "kit.lef",
                &[
                    ("sky130_fd_sc_hd__maj3_1", Some("3.680 BY 2.720")),
                    ("sky130_fd_sc_hd__maj3_2", Some("4.140 BY 2.720")),
                    ("sky130_fd_sc_hd__maj3_4", Some("5.060 BY 2.720")),
                ],
            )
        }
    }

    impl Drop for Folder {
        fn drop(&mut self) {
            let _ = std::fs::remove_dir_all(&self.0);
        }
    }

    #[test]
    fn five_sites_against_maj3_1() {
        let folder = Folder::new("ratio");
        let cell = folder.lef("yamuk__c2_1.lef", &[("yamuk__c2_1", Some("2.300 BY 5.440"))]);
        let rows = rows(&[cell], &folder.kit()).unwrap();

        // 5 x 0.46 x 5.44 = 12.512 µm² over 3.68 x 2.72 = 10.0096 µm²
        assert_eq!(rows[0].sites(), 5);
        assert_eq!(rows[0].cell.area_nm2(), 12_512_000);
        assert_eq!(rows[0].kit.as_ref().unwrap().area_nm2(), 10_009_600);
        assert!((rows[0].ratio().unwrap() - 1.25).abs() < 1e-12);

        let text = document(&rows, "local run at 0000000").unwrap();
        assert!(text.contains("   * - yamuk__c2_1\n     - 5\n     - 2.3\n     - 5.44\n     - 12.512\n     - sky130_fd_sc_hd__maj3_1\n     - 10.0096\n     - 1.250\n"), "{text}");
        assert!(text.starts_with(".. Generated by yamuk area from the committed LEF files."), "{text}");
    }

    #[test]
    fn cells_come_out_in_name_order() {
        let folder = Folder::new("order");
        let c2_2 = folder.lef("yamuk__c2_2.lef", &[("yamuk__c2_2", Some("3.220 BY 5.440"))]);
        let ac2p_1 = folder.lef("yamuk__ac2p_1.lef", &[("yamuk__ac2p_1", Some("2.760 BY 5.440"))]);
        let kit = folder.kit();
        for order in [[c2_2.clone(), ac2p_1.clone()], [ac2p_1, c2_2]] {
            let rows = rows(&order, &kit).unwrap();
            let names: Vec<&str> = rows.iter().map(|r| r.cell.name.as_str()).collect();
            assert_eq!(names, ["yamuk__ac2p_1", "yamuk__c2_2"]);
            assert_eq!(rows[1].kit.as_ref().unwrap().name, "sky130_fd_sc_hd__maj3_2");
        }
    }

    #[test]
    fn c2_8_and_unknown_cells_are_explained() {
        let folder = Folder::new("notes");
        let c2_8 = folder.lef("yamuk__c2_8.lef", &[("yamuk__c2_8", Some("6.440 BY 5.440"))]);
        let mutex = folder.lef("yamuk__mutex.lef", &[("yamuk__mutex", Some("2.760 BY 5.440"))]);
        let rows = rows(&[mutex, c2_8], &folder.kit()).unwrap();
        assert_eq!(rows[0].kit.as_ref().unwrap().name, "sky130_fd_sc_hd__maj3_4");
        assert_eq!(rows[1].kit, None);
        let text = document(&rows, "local run at 0000000").unwrap();
        assert!(text.contains("yamuk__c2_8 is compared with maj3_4"), "{text}");
        assert!(text.contains("The kit has no cell to compare yamuk__mutex with."), "{text}");
    }

    #[test]
    fn lef_without_size_fails_with_its_file() {
        let folder = Folder::new("size");
        let cell = folder.lef("yamuk__c2_1.lef", &[("yamuk__c2_1", None)]);
        let error = rows(std::slice::from_ref(&cell), &folder.kit()).unwrap_err();
        assert!(error.contains(&cell.display().to_string()) && error.contains("has no SIZE"), "{error}");

        let kit = folder.lef("kit.lef", &[("sky130_fd_sc_hd__maj3_1", None)]);
        let cell = folder.lef("yamuk__c2_1.lef", &[("yamuk__c2_1", Some("2.300 BY 5.440"))]);
        let error = rows(&[cell], &kit).unwrap_err();
        assert!(error.contains(&kit.display().to_string()) && error.contains("has no SIZE"), "{error}");
    }

    #[test]
    fn missing_kit_lef_fails() {
        let folder = Folder::new("kit");
        let cell = folder.lef("yamuk__c2_1.lef", &[("yamuk__c2_1", Some("2.300 BY 5.440"))]);
        let error = rows(&[cell], &folder.0.join("nokit.lef")).unwrap_err();
        assert!(error.contains("nokit.lef: no such LEF file"), "{error}");
        assert!(kit_lef(None).unwrap_err().contains("PDK_ROOT is not set"));
        assert!(kit_lef(Some(String::new())).is_err());
    }

    #[test]
    fn garbled_cells_fail() {
        let folder = Folder::new("garbled");
        let kit = folder.kit();
        for (size, reason) in [
            ("2.301 BY 5.440", "whole 0.46 µm sites"),
            ("2.300 BY 5.441", "double-height"),
            ("2.300 BY 2.720", "double-height"),
            ("2.3001 BY 5.440", "whole nm"),
        ] {
            let cell = folder.lef("yamuk__c2_1.lef", &[("yamuk__c2_1", Some(size))]);
            let error = rows(&[cell], &kit).unwrap_err();
            assert!(error.contains(reason), "{size}: {error}");
        }

        let misnamed = folder.lef("yamuk__c2_1.lef", &[("yamuk__c2_2", Some("2.300 BY 5.440"))]);
        assert!(rows(&[misnamed], &kit).unwrap_err().contains("no MACRO yamuk__c2_1"));

        let text = folder.0.join("yamuk__c3_1.lef");
        std::fs::write(&text, "MACRO yamuk__c3_1\n    SIZE 2.300 BY\n").unwrap();
        let error = rows(std::slice::from_ref(&text), &kit).unwrap_err();
        assert!(error.contains(&text.display().to_string()) && error.contains("cannot read LEF"), "{error}");
    }

    #[test]
    fn only_cell_lefs_are_taken() {
        let folder = Folder::new("listing");
        assert!(cell_lefs(&folder.0).unwrap_err().contains("no yamuk__*.lef"));
        folder.lef("yamuk_double.lef", &[]);
        folder.lef("yamuk__c2_1.lef", &[("yamuk__c2_1", Some("2.300 BY 5.440"))]);
        let names: Vec<PathBuf> = cell_lefs(&folder.0).unwrap();
        assert_eq!(names, [folder.0.join("yamuk__c2_1.lef")]);
    }

    #[test]
    fn no_table_without_a_run() {
        let row = Row { cell: Size { name: "yamuk__c2_1".into(), width_nm: 2300, height_nm: 5440 }, kit: None, note: None };
        for run in ["", "  ", "local run\nat 0000000"] {
            assert!(document(std::slice::from_ref(&row), run).unwrap_err().contains("--run"), "{run:?}");
        }
        assert!(document(&[], "local run at 0000000").is_err());
    }

    #[test]
    fn lengths_in_whole_nm() {
        assert_eq!(nanometres("3.680"), Ok(3680));
        assert_eq!(nanometres("5.44"), Ok(5440));
        assert_eq!(nanometres("12"), Ok(12000));
        assert!(nanometres("0.0005").is_err());
        assert!(nanometres("-1.0").is_err());
        assert!(nanometres("").is_err());
        assert_eq!(format_um2(12_512_000), "12.512");
        assert_eq!(format_um2(10_009_600), "10.0096");
        assert_eq!(format_um2(2_000_000), "2.0");
    }
}
