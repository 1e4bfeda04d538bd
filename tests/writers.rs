use std::fs;
use std::path::PathBuf;

use gds21::GdsElement;
use lef21::{LefGeometry, LefLibrary, LefShape};
use yamuk::layout::{Label, LabelLayer, Layer, Layout, Pin, PinUse, Rect, Shape};
use yamuk::{gds, lef, mag, rails};

const CELL: &str = "yamuk__probe_1";
const WIDTH: i64 = 1840;
const HEIGHT: i64 = 5440;

fn folder(test: &str) -> PathBuf {
    let path = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("writers").join(test);
    fs::create_dir_all(&path).unwrap();
    path
}

/// Two inverters, A to Y in the lower half and B to Z mirrored in the upper half.
fn probe() -> Layout {
    let mut shapes = Vec::new();
    let mut labels = Vec::new();
    let mut put = |flip: bool, layer: Layer, net: Option<&str>, x0, y0, x1, y1| {
        let (y0, y1) = if flip { (HEIGHT - y1, HEIGHT - y0) } else { (y0, y1) };
        shapes.push(Shape { layer, rect: Rect::new(x0, y0, x1, y1), net: net.map(String::from) });
    };

    // template
    for (net, y) in [("VGND", 0), ("VPWR", HEIGHT / 2), ("VGND", HEIGHT)] {
        put(false, Layer::Met1, Some(net), 0, y - 240, WIDTH, y + 240);
        labels.push(Label { layer: LabelLayer::Met1, text: net.into(), rect: Rect::centred(920, y, 170, 170) });
    }
    labels.push(Label { layer: LabelLayer::Pwell, text: "VNB".into(), rect: Rect::centred(920, 0, 170, 170) });
    labels.push(Label { layer: LabelLayer::Nwell, text: "VPB".into(), rect: Rect::centred(920, HEIGHT / 2, 170, 170) });
    put(false, Layer::Nwell, None, -190, 1305, WIDTH + 190, HEIGHT - 1305);
    put(false, Layer::Hvtp, None, 0, 1250, WIDTH, HEIGHT - 1250);
    put(false, Layer::Psdm, None, 0, 1355, WIDTH, HEIGHT - 1355);
    put(false, Layer::AreaStandardCell, None, 0, 0, WIDTH, HEIGHT);
    put(false, Layer::Boundary, None, 0, 0, WIDTH, HEIGHT);

    // inverters
    for (flip, gate, output) in [(false, "A", "Y"), (true, "B", "Z")] {
        let g = Some(gate);
        let y = Some(output);
        put(flip, Layer::Nsdm, None, 0, -190, WIDTH, 1015);
        put(flip, Layer::Npc, None, 0, 975, WIDTH, 1345);
        put(flip, Layer::Diff, None, 135, 235, 815, 885);
        put(flip, Layer::Diff, None, 135, 1485, 815, 2485);
        put(flip, Layer::Poly, g, 400, 105, 550, 2615);
        put(flip, Layer::Poly, g, 400, 995, 895, 1325);
        put(flip, Layer::Licon, g, 675, 1075, 845, 1245);
        put(flip, Layer::Li1, g, 595, 1075, 925, 1325);
        for bottom in [315, 655, 1575, 1915, 2255] {
            let supply = if bottom < 1000 { "VGND" } else { "VPWR" };
            put(flip, Layer::Licon, y, 175, bottom, 345, bottom + 170);
            put(flip, Layer::Licon, Some(supply), 605, bottom, 775, bottom + 170);
        }
        put(flip, Layer::Li1, y, 95, 255, 425, 2465);
        put(flip, Layer::Li1, Some("VGND"), 605, -85, 775, 905);
        put(flip, Layer::Mcon, Some("VGND"), 605, -85, 775, 85);
        put(flip, Layer::Li1, Some("VPWR"), 605, 1495, 775, 2805);
        for (text, left) in [(gate, 675), (output, 175)] {
            let rect = if flip { Rect::new(left, 4155, left + 170, 4325) } else { Rect::new(left, 1115, left + 170, 1285) };
            labels.push(Label { layer: LabelLayer::Li1, text: text.into(), rect });
        }
    }
    put(false, Layer::Mcon, Some("VPWR"), 605, 2635, 775, 2805);

    let pin = |name: &str, direction: &str, usage, antenna_gate_area| Pin {
        name: name.into(),
        direction: direction.into(),
        usage,
        antenna_gate_area,
    };
    let pins = vec![
        pin("A", "INPUT", PinUse::Signal, Some(0.2475)),
        pin("B", "INPUT", PinUse::Signal, Some(0.2475)),
        pin("VGND", "INOUT", PinUse::Ground, None),
        pin("VNB", "INOUT", PinUse::Ground, None),
        pin("VPB", "INOUT", PinUse::Power, None),
        pin("VPWR", "INOUT", PinUse::Power, None),
        pin("Y", "OUTPUT", PinUse::Signal, None),
        pin("Z", "OUTPUT", PinUse::Signal, None),
    ];
    Layout { cell: CELL.into(), width: WIDTH, height: HEIGHT, shapes, labels, pins }
}

fn lef_rects(geometries: &[LefGeometry]) -> Vec<Rect> {
    let nm = |value: lef21::LefDecimal| i64::try_from(value * lef21::LefDecimal::from(1000)).unwrap();
    geometries
        .iter()
        .map(|geometry| match geometry {
            LefGeometry::Shape(LefShape::Rect(a, b)) => Rect::new(nm(a.x), nm(a.y), nm(b.x), nm(b.y)),
            other => panic!("not a RECT: {other:?}"),
        })
        .collect()
}

#[test]
fn gds_holds_every_shape_label_and_pin_box() {
    let layout = probe();
    let path = folder("gds").join("cell.gds");
    gds::write(&layout, &path).unwrap();
    let library = gds::read(&path).unwrap();

    assert_eq!(library.units.db_unit(), 1e-9);
    assert_eq!(library.structs.len(), 1);
    let top = &library.structs[0];
    assert_eq!(top.name, CELL);
    let boundaries = top.elems.iter().filter(|e| matches!(e, GdsElement::GdsBoundary(_))).count();
    let pin_boxes = layout.labels.iter().filter(|l| l.layer.pin_gds().is_some()).count();
    assert_eq!(boundaries, layout.shapes.len() + pin_boxes);

    let texts: Vec<_> = top
        .elems
        .iter()
        .filter_map(|e| match e {
            GdsElement::GdsTextElem(t) => Some((t.string.clone(), (t.layer, t.texttype), (t.xy.x, t.xy.y))),
            _ => None,
        })
        .collect();
    assert_eq!(texts.len(), layout.labels.len());
    assert!(texts.contains(&("VNB".to_string(), (64, 59), (920, 0))));
    assert!(texts.contains(&("Z".to_string(), (67, 5), (260, 4240))));
}

#[test]
fn lef_pins_follow_the_port_order_and_cover_all_metal() {
    let layout = probe();
    let dir = folder("lef");
    let (gds_path, lef_path) = (dir.join("cell.gds"), dir.join("cell.lef"));
    gds::write(&layout, &gds_path).unwrap();
    lef::write(&layout, &lef_path).unwrap();
    rails::check(&gds_path, &lef_path, CELL).unwrap();

    let library = LefLibrary::open(&lef_path).unwrap();
    let cell = &library.macros[0];
    let names: Vec<&str> = cell.pins.iter().map(|pin| pin.name.as_str()).collect();
    assert_eq!(names, ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y", "Z"]);
    assert_eq!(cell.site.as_deref(), Some("yamuk_double"));
    let text = fs::read_to_string(&lef_path).unwrap();
    assert!(text.contains("ANTENNAGATEAREA 0.247500 ;") && text.contains("SIZE 1.840 BY 5.440 ;"), "{text}");

    let layer_of = |name: &str| {
        let pin = cell.pins.iter().find(|pin| pin.name == name).unwrap();
        let layer = &pin.ports[0].layers[0];
        (layer.layer_name.clone(), lef_rects(&layer.geometries))
    };
    assert_eq!(layer_of("VNB"), ("pwell".into(), vec![Rect::new(0, 0, WIDTH, 1305), Rect::new(0, 4135, WIDTH, HEIGHT)]));
    assert_eq!(layer_of("VPB").0, "nwell");
    assert_eq!(layer_of("Y"), ("li1".into(), vec![Rect::new(95, 255, 425, 2465)]));

    // every li1 and met1 shape is covered by a PIN or the OBS, in rectangles that never overlap
    let mut listed: Vec<(String, Rect)> = Vec::new();
    for layer in cell.pins.iter().flat_map(|pin| &pin.ports).flat_map(|port| &port.layers).chain(&cell.obs) {
        listed.extend(lef_rects(&layer.geometries).into_iter().map(|rect| (layer.layer_name.clone(), rect)));
    }
    for (i, (layer, a)) in listed.iter().enumerate() {
        for (other, b) in &listed[i + 1..] {
            assert!(layer != other || !a.overlaps(b), "{layer}: {a:?} overlaps {b:?}");
        }
    }
    for (name, drawn_layer) in [("li1", Layer::Li1), ("met1", Layer::Met1)] {
        let in_lef: Vec<Rect> = listed.iter().filter(|(layer, _)| layer == name).map(|(_, r)| *r).collect();
        let drawn: Vec<Rect> = layout.on(drawn_layer).map(|s| s.rect).collect();
        assert_eq!(lef::merge(&in_lef), lef::merge(&drawn), "{name}");
    }
}

#[test]
fn mag_numbers_ports_in_pin_order() {
    let path = folder("mag").join("cell.mag");
    mag::write(&probe(), &path).unwrap();
    let text = fs::read_to_string(&path).unwrap();
    assert!(text.starts_with("magic\ntech sky130A\nmagscale 1 2\n"));
    assert!(text.contains("flabel locali s 135 223 169 257 0 FreeSans 340 0 0 0 A\nport 1 nsew signal input\n"), "{text}");
    assert!(text.contains("flabel pwell s 167 -17 201 17 0 FreeSans 200 0 0 0 VNB\nport 4 nsew ground bidirectional\n"));
    assert!(text.contains("VPWR\nport 6 nsew power bidirectional abutment\n"));
    assert!(text.contains("string FIXED_BBOX 0 0 368 1088\n"));
    for section in ["scnmos", "scpmoshvt", "ndiffc", "pdiffc", "polycont", "viali"] {
        assert!(text.contains(&format!("<< {section} >>\n")), "no {section}");
    }
}

#[test]
fn bad_input_fails() {
    let dir = folder("bad");
    let layout = probe();

    let missing = dir.join("no_such_folder").join("cell");
    assert!(gds::write(&layout, &missing).unwrap_err().contains("cannot write GDS"));
    assert!(lef::write(&layout, &missing).unwrap_err().contains("cannot write LEF"));
    assert!(mag::write(&layout, &missing).unwrap_err().contains("cannot write .mag"));
    assert!(gds::read(&missing).unwrap_err().contains("cannot read GDS"));

    let path = dir.join("cell.gds");
    let bytes = gds::to_bytes(&layout).unwrap();
    for garbled in [&bytes[..bytes.len() / 2], b"MACRO yamuk__probe_1\n"] {
        fs::write(&path, garbled).unwrap();
        assert!(gds::read(&path).unwrap_err().contains("cannot parse GDS"));
    }

    let mut sideways = layout.clone();
    sideways.pins[0].direction = "SIDEWAYS".into();
    assert!(lef::to_text(&sideways).unwrap_err().contains("PIN A has direction \"SIDEWAYS\""));
    let mut bare = layout.clone();
    bare.shapes.retain(|s| !(s.layer == Layer::Li1 && s.net.as_deref() == Some("Y")));
    assert!(lef::to_text(&bare).unwrap_err().contains("PIN Y has no li1"));
}
