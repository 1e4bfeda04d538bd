use std::env;
use std::path::{Path, PathBuf};
use std::sync::OnceLock;

use gds21::{GdsBoundary, GdsElement, GdsLibrary, GdsPoint, GdsStruct, GdsUnits};
use yamuk::gds;
use yamuk::template::{self, CELL_H, HALF_H};

// kit layers, GDS layer and datatype
const STANDARDC: (i16, i16) = (81, 4);
const NWELL: (i16, i16) = (64, 20);
const HVTP: (i16, i16) = (78, 44);
const PSDM: (i16, i16) = (94, 20);
const NSDM: (i16, i16) = (93, 44);

// Every one of these draws the library's plain row. Some other kit cells move the nsdm top or
// the psdm bottom (sdfrtp_1 takes nsdm up to 1155), so they are left out.
const CELLS: [&str; 3] = ["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nand2_1", "sky130_fd_sc_hd__dfxtp_1"];

/// realise.rs draws hvtp, psdm and nsdm from 0 to the cell width.
const IMPLANT_INSET: i64 = 0;

#[derive(Debug, Clone, Copy, PartialEq)]
struct Rect {
    left: i64,
    bottom: i64,
    right: i64,
    top: i64,
}

/// Layer extents of one kit cell, relative to the lower left corner of its areaid.standardc.
#[derive(Debug)]
struct Row {
    cell: String,
    width: i64,
    height: i64,
    nwell: Rect,
    hvtp: Rect,
    psdm: Rect,
    nsdm: Rect,
}

fn kit_gds(pdk_root: Option<String>) -> Result<PathBuf, String> {
    match pdk_root {
        Some(root) if !root.is_empty() => {
            Ok(Path::new(&root).join("sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"))
        }
        _ => Err("PDK_ROOT is not set, so the sky130_fd_sc_hd GDS cannot be read".into()),
    }
}

fn kit() -> &'static GdsLibrary {
    static KIT: OnceLock<Result<GdsLibrary, String>> = OnceLock::new();
    let library = KIT.get_or_init(|| kit_gds(env::var("PDK_ROOT").ok()).and_then(|path| gds::read(&path)));
    library.as_ref().unwrap_or_else(|e| panic!("{e}"))
}

/// Bounding box of every boundary the cell draws on a layer, in nm.
fn extent(cell: &GdsStruct, layer: (i16, i16), nm_per_unit: f64) -> Option<Rect> {
    let nm = |value: i32| (value as f64 * nm_per_unit).round() as i64;
    let mut points = cell.elems.iter().flat_map(|element| match element {
        GdsElement::GdsBoundary(b) if (b.layer, b.datatype) == layer => b.xy.as_slice(),
        _ => &[],
    });

    let first = points.next()?;
    let start = Rect { left: nm(first.x), bottom: nm(first.y), right: nm(first.x), top: nm(first.y) };
    Some(points.fold(start, |r, p| Rect {
        left: r.left.min(nm(p.x)),
        bottom: r.bottom.min(nm(p.y)),
        right: r.right.max(nm(p.x)),
        top: r.top.max(nm(p.y)),
    }))
}

fn measure(library: &GdsLibrary, name: &str) -> Result<Row, String> {
    let cell =
        library.structs.iter().find(|s| s.name == name).ok_or_else(|| format!("no cell {name} in the kit GDS"))?;
    let nm_per_unit = library.units.db_unit() / 1e-9;

    // The kit draws no prBoundary (235/4) in its GDS, so the cell outline is taken from
    // areaid.standardc.
    let outline = extent(cell, STANDARDC, nm_per_unit)
        .ok_or_else(|| format!("{name} draws no areaid.standardc {STANDARDC:?}"))?;
    let relative = |layer: (i16, i16), what: &str| {
        let r = extent(cell, layer, nm_per_unit).ok_or_else(|| format!("{name} draws no {what} {layer:?}"))?;
        Ok::<Rect, String>(Rect {
            left: r.left - outline.left,
            bottom: r.bottom - outline.bottom,
            right: r.right - outline.left,
            top: r.top - outline.bottom,
        })
    };

    Ok(Row {
        cell: name.to_string(),
        width: outline.right - outline.left,
        height: outline.top - outline.bottom,
        nwell: relative(NWELL, "nwell")?,
        hvtp: relative(HVTP, "hvtp")?,
        psdm: relative(PSDM, "psdm")?,
        nsdm: relative(NSDM, "nsdm")?,
    })
}

fn mirrored(band: (i64, i64)) -> (i64, i64) {
    (CELL_H - band.1, CELL_H - band.0)
}

/// The one band that a kit row and its mirror about HALF_H draw together, if they meet.
fn joined(band: (i64, i64)) -> Option<(i64, i64)> {
    (band.1 >= HALF_H).then(|| (band.0, mirrored(band).1))
}

fn lower_half_problems(row: &Row) -> Vec<String> {
    let checks = [
        ("HALF_H", HALF_H, row.height),
        ("NSDM_LOWER.0", template::NSDM_LOWER.0, row.nsdm.bottom),
        ("NSDM_LOWER.1", template::NSDM_LOWER.1, row.nsdm.top),
        ("PSDM.0", template::PSDM.0, row.psdm.bottom),
        ("NWELL.0", template::NWELL.0, row.nwell.bottom),
        ("HVTP.0", template::HVTP.0, row.hvtp.bottom),
        ("NWELL_OVERHANG on the left", template::NWELL_OVERHANG, -row.nwell.left),
        ("NWELL_OVERHANG on the right", template::NWELL_OVERHANG, row.nwell.right - row.width),
        ("hvtp inset on the left", IMPLANT_INSET, row.hvtp.left),
        ("hvtp inset on the right", IMPLANT_INSET, row.width - row.hvtp.right),
        ("psdm inset on the left", IMPLANT_INSET, row.psdm.left),
        ("psdm inset on the right", IMPLANT_INSET, row.width - row.psdm.right),
        ("nsdm inset on the left", IMPLANT_INSET, row.nsdm.left),
        ("nsdm inset on the right", IMPLANT_INSET, row.width - row.nsdm.right),
    ];
    checks
        .iter()
        .filter(|(_, ours, kit)| ours != kit)
        .map(|(name, ours, kit)| format!("{name} is {ours} but {} gives {kit}", row.cell))
        .collect()
}

fn upper_half_problems(row: &Row) -> Vec<String> {
    let band = |r: Rect| (r.bottom, r.top);
    let checks = [
        ("NSDM_UPPER", template::NSDM_UPPER, Some(mirrored(band(row.nsdm)))),
        ("NWELL", template::NWELL, joined(band(row.nwell))),
        ("HVTP", template::HVTP, joined(band(row.hvtp))),
        ("PSDM", template::PSDM, joined(band(row.psdm))),
    ];
    checks
        .iter()
        .filter(|(_, ours, kit)| Some(*ours) != *kit)
        .map(|(name, ours, kit)| match kit {
            Some(kit) => format!("{name} is {ours:?} but {} and its mirror give {kit:?}", row.cell),
            None => format!("{name}: {} stops short of the row top, so its mirror leaves a gap", row.cell),
        })
        .collect()
}

#[test]
fn lower_half_is_the_kit_row() {
    let mut problems = Vec::new();
    for cell in CELLS {
        let row = measure(kit(), cell).unwrap_or_else(|e| panic!("{e}"));
        println!("{row:?}");
        problems.extend(lower_half_problems(&row));
    }
    assert!(problems.is_empty(), "{}", problems.join("\n"));
}

#[test]
fn upper_half_is_the_mirrored_kit_row() {
    let mut problems = Vec::new();
    for cell in CELLS {
        let row = measure(kit(), cell).unwrap_or_else(|e| panic!("{e}"));
        problems.extend(upper_half_problems(&row));
    }
    assert!(problems.is_empty(), "{}", problems.join("\n"));
}

#[test]
fn double_height_bands_mirror_their_bottoms() {
    assert_eq!(CELL_H, 2 * HALF_H);
    assert_eq!(template::NWELL.1, CELL_H - template::NWELL.0);
    assert_eq!(template::PSDM.1, CELL_H - template::PSDM.0);
    assert_eq!(template::HVTP.1, CELL_H - template::HVTP.0);
    assert_eq!(template::NSDM_UPPER, mirrored(template::NSDM_LOWER));
}

// reader on a hand-made cell

fn rectangle(layer: (i16, i16), left: i32, bottom: i32, right: i32, top: i32) -> GdsElement {
    GdsElement::GdsBoundary(GdsBoundary {
        layer: layer.0,
        datatype: layer.1,
        xy: GdsPoint::vec(&[(left, bottom), (right, bottom), (right, top), (left, top), (left, bottom)]),
        ..Default::default()
    })
}

/// The kit's row drawn with its lower left corner at (460, 2720), without the layers in `left_out`.
fn made_up_library(left_out: &[(i16, i16)]) -> GdsLibrary {
    let (x, y) = (460, 2720);
    let shapes = [
        rectangle(STANDARDC, x, y, x + 1380, y + 2720),
        rectangle(NWELL, x - 190, y + 1305, x + 1570, y + 2910),
        rectangle(HVTP, x, y + 1250, x + 1380, y + 2720),
        rectangle(PSDM, x, y + 1355, x + 1380, y + 2910),
        rectangle(NSDM, x, y - 190, x + 1380, y + 1015),
    ];
    let mut cell = GdsStruct::new("nokit__inv_1");
    cell.elems = shapes
        .into_iter()
        .filter(|shape| match shape {
            GdsElement::GdsBoundary(b) => !left_out.contains(&(b.layer, b.datatype)),
            _ => true,
        })
        .collect();

    let mut library = GdsLibrary::new("nokit");
    library.units = GdsUnits::new(1e-3, 1e-9);
    library.structs.push(cell);
    library
}

#[test]
fn reader_measures_from_the_cell_outline() {
    let row = measure(&made_up_library(&[]), "nokit__inv_1").unwrap();
    assert_eq!((row.width, row.height), (1380, 2720));
    assert_eq!(row.nwell, Rect { left: -190, bottom: 1305, right: 1570, top: 2910 });
    assert_eq!(row.nsdm, Rect { left: 0, bottom: -190, right: 1380, top: 1015 });
}

#[test]
fn cell_without_a_layer_fails() {
    for (layer, what) in
        [(STANDARDC, "areaid.standardc"), (NWELL, "nwell"), (HVTP, "hvtp"), (PSDM, "psdm"), (NSDM, "nsdm")]
    {
        let e = measure(&made_up_library(&[layer]), "nokit__inv_1").unwrap_err();
        assert!(e.contains(&format!("draws no {what}")), "{e}");
    }
    assert!(measure(&made_up_library(&[]), "nokit__nand2_1").unwrap_err().contains("no cell"));
}

#[test]
fn missing_kit_fails() {
    assert!(kit_gds(None).unwrap_err().contains("PDK_ROOT is not set"));
    assert!(kit_gds(Some(String::new())).is_err());
    let root = Path::new(env!("CARGO_TARGET_TMPDIR")).join("implants/nokit");
    let path = kit_gds(Some(root.display().to_string())).unwrap();
    let e = gds::read(&path).unwrap_err();
    assert!(e.contains("cannot read GDS") && e.contains("nokit"), "{e}");
}
