use std::fs;
use std::path::PathBuf;

use gds21::{GdsBoundary, GdsElement, GdsLibrary, GdsPoint, GdsStruct, GdsTextElem};
use yamuk::rails;

const CELL: &str = "yamuk__c2_1";
const WIDTH: i32 = 1840;

type Rails = [(&'static str, i32, i32); 3];

const GOOD: Rails = [
    ("VGND", -240, 240),
    ("VPWR", 2480, 2960),
    ("VGND", 5200, 5680),
];
const VPWR_ON_TOP: Rails = [
    ("VGND", -240, 240),
    ("VGND", 2480, 2960),
    ("VPWR", 5200, 5680),
];

fn folder(test: &str) -> PathBuf {
    let path = PathBuf::from(env!("CARGO_TARGET_TMPDIR"))
        .join("rails")
        .join(test);
    fs::create_dir_all(&path).unwrap();
    path
}

fn rectangle(
    layer: i16,
    datatype: i16,
    left: i32,
    bottom: i32,
    right: i32,
    top: i32,
) -> GdsElement {
    GdsElement::GdsBoundary(GdsBoundary {
        layer,
        datatype,
        xy: GdsPoint::vec(&[
            (left, bottom),
            (right, bottom),
            (right, top),
            (left, top),
            (left, bottom),
        ]),
        ..Default::default()
    })
}

fn label(layer: i16, texttype: i16, text: &str, x: i32, y: i32) -> GdsElement {
    GdsElement::GdsTextElem(GdsTextElem {
        string: text.to_string(),
        layer,
        texttype,
        xy: GdsPoint::new(x, y),
        ..Default::default()
    })
}

fn gds_bytes(rails: &Rails) -> Vec<u8> {
    let mut cell = GdsStruct::new(CELL);
    for &(net, bottom, top) in rails {
        cell.elems.push(rectangle(68, 20, 0, bottom, WIDTH, top));
        cell.elems
            .push(label(68, 5, net, WIDTH / 2, (bottom + top) / 2));
    }

    // an inner wire and a pin on li1
    cell.elems.push(rectangle(68, 20, 400, 1000, 540, 1500));
    cell.elems.push(rectangle(67, 20, 145, 1000, 315, 1700));
    cell.elems.push(label(67, 5, "A", 230, 1190));

    let mut library = GdsLibrary::new("yamuk");
    library.structs.push(cell);
    let mut bytes = Vec::new();
    library.write(&mut bytes).unwrap();
    bytes
}

fn lef_text(rails: &Rails) -> String {
    let width = f64::from(WIDTH) / 1000.0;
    let mut text = format!(
        "VERSION 5.7 ;\nBUSBITCHARS \"[]\" ;\nDIVIDERCHAR \"/\" ;\nMACRO {CELL}\n  CLASS CORE ;\n  ORIGIN 0 0 ;\n  FOREIGN {CELL} ;\n  SIZE {width:.3} BY 5.440 ;\n  SYMMETRY X Y ;\n  SITE yamuk_double ;\n"
    );
    for (net, usage) in [("VGND", "GROUND"), ("VPWR", "POWER")] {
        text += &format!(
            "  PIN {net}\n    DIRECTION INOUT ;\n    USE {usage} ;\n    PORT\n      LAYER met1 ;\n"
        );
        for &(_, bottom, top) in rails.iter().filter(|rail| rail.0 == net) {
            let (bottom, top) = (f64::from(bottom) / 1000.0, f64::from(top) / 1000.0);
            text += &format!("        RECT 0.000 {bottom:.3} {width:.3} {top:.3} ;\n");
        }
        text += &format!("    END\n  END {net}\n");
    }
    text += &format!("END {CELL}\nEND LIBRARY\n");
    text
}

fn check(test: &str, gds: &[u8], lef: &str) -> Result<rails::Report, String> {
    let dir = folder(test);
    let (gds_path, lef_path) = (dir.join("cell.gds"), dir.join("cell.lef"));
    fs::write(&gds_path, gds).unwrap();
    fs::write(&lef_path, lef).unwrap();
    rails::check(&gds_path, &lef_path, CELL)
}

#[test]
fn good_cell_passes() {
    let report = check("good", &gds_bytes(&GOOD), &lef_text(&GOOD)).unwrap();
    assert_eq!(report.cell, CELL);
    assert_eq!(report.width_nm, 1840);
    assert_eq!(report.rails, rails::RAILS.to_vec());
}

#[test]
fn rail_five_nm_off_fails() {
    let shifted: Rails = [("VGND", -235, 245), GOOD[1], GOOD[2]];
    let error = check("shifted", &gds_bytes(&shifted), &lef_text(&GOOD)).unwrap_err();
    assert!(
        error.contains("reaches past the VGND rail at y -0.240..0.240"),
        "{error}"
    );
}

#[test]
fn vpwr_on_top_rail_fails() {
    let both = check("swapped", &gds_bytes(&VPWR_ON_TOP), &lef_text(&VPWR_ON_TOP)).unwrap_err();
    assert!(
        both.contains("label VPWR at (0.920 5.440) lies on the VGND rail"),
        "{both}"
    );
    assert!(
        both.contains("PIN VPWR has met1 on the VGND rail"),
        "{both}"
    );

    let gds_only = check("swapped-gds", &gds_bytes(&VPWR_ON_TOP), &lef_text(&GOOD)).unwrap_err();
    assert!(gds_only.contains(".gds: no VPWR label"), "{gds_only}");

    let lef_only = check("swapped-lef", &gds_bytes(&GOOD), &lef_text(&VPWR_ON_TOP)).unwrap_err();
    assert!(
        lef_only.contains(".lef: PIN VPWR has no met1 RECT"),
        "{lef_only}"
    );
}

#[test]
fn unreadable_views_fail() {
    let dir = folder("unreadable");
    let (gds, lef) = (dir.join("cell.gds"), dir.join("cell.lef"));
    fs::write(&gds, gds_bytes(&GOOD)).unwrap();
    fs::write(&lef, lef_text(&GOOD)).unwrap();
    let missing = dir.join("missing");

    let error = rails::check(&missing, &lef, CELL).unwrap_err();
    assert!(error.contains("cannot read GDS"), "{error}");
    let error = rails::check(&gds, &missing, CELL).unwrap_err();
    assert!(error.contains("cannot read LEF"), "{error}");

    let cut_gds = check("cut-gds", &gds_bytes(&GOOD)[..300], &lef_text(&GOOD)).unwrap_err();
    assert!(cut_gds.contains("cannot parse GDS"), "{cut_gds}");
    let text_gds = check("text-gds", b"MACRO yamuk__c2_1\n", &lef_text(&GOOD)).unwrap_err();
    assert!(text_gds.contains("cannot parse GDS"), "{text_gds}");

    let lef_text = lef_text(&GOOD);
    let cut_lef = check(
        "cut-lef",
        &gds_bytes(&GOOD),
        &lef_text[..lef_text.len() / 2],
    )
    .unwrap_err();
    assert!(cut_lef.contains("cannot read LEF"), "{cut_lef}");
}
