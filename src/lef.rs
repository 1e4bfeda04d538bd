//! LEF abstract of a drawn cell, and the LEF of its site.

use std::path::Path;

use lef21::{
    LefDbuPerMicron, LefDecimal, LefGeometry, LefLayerGeometries, LefLibrary, LefMacro, LefMacroClass,
    LefPin, LefPinAntennaAttr, LefPinDirection, LefPinShape, LefPinUse, LefPoint, LefPort, LefShape, LefSite,
    LefSiteClass, LefSymmetry, LefUnits,
};

use crate::layout::{Layer, Layout, Pin, PinUse, Rect};
use crate::util::write_atomic;

pub const SITE: &str = "yamuk_double";
const SITE_WIDTH_NM: i64 = 460;
const SITE_HEIGHT_NM: i64 = 5440;

pub fn write(layout: &Layout, path: &Path) -> Result<(), String> {
    let text = to_text(layout).map_err(|e| format!("{}: {e}", layout.cell))?;
    write_atomic(path, text.as_bytes()).map_err(|e| format!("{}: cannot write LEF: {e}", path.display()))
}

pub fn write_site(path: &Path) -> Result<(), String> {
    let text = site_text()?;
    write_atomic(path, text.as_bytes()).map_err(|e| format!("{}: cannot write LEF: {e}", path.display()))
}

pub fn to_text(layout: &Layout) -> Result<String, String> {
    let mut library = header()?;
    library.macros.push(abstract_of(layout)?);
    encode(&library)
}

pub fn site_text() -> Result<String, String> {
    let mut library = header()?;
    library.sites.push(LefSite {
        name: SITE.into(),
        class: LefSiteClass::Core,
        size: (um(SITE_WIDTH_NM), um(SITE_HEIGHT_NM)),
        symmetry: Some(vec![LefSymmetry::Y]),
        row_pattern: Default::default(),
    });
    encode(&library)
}

fn header() -> Result<LefLibrary, String> {
    let database = LefDbuPerMicron::try_new(LefDecimal::from(1000)).map_err(|e| format!("{e:?}"))?;
    let mut library = LefLibrary::new();
    library.version = Some(LefDecimal::new(57, 1));
    library.bus_bit_chars = Some(('[', ']'));
    library.divider_char = Some('/');
    library.units = Some(LefUnits { database_microns: Some(database), ..Default::default() });
    Ok(library)
}

fn abstract_of(layout: &Layout) -> Result<LefMacro, String> {
    let mut cell = LefMacro::new(layout.cell.as_str());
    cell.class = Some(LefMacroClass::Core { tp: None });
    cell.foreign = Some(lef21::LefForeign { cell_name: layout.cell.clone(), pt: None, orient: Default::default() });
    cell.origin = Some(LefPoint::new(um(0), um(0)));
    cell.size = Some((um(layout.width), um(layout.height)));
    cell.symmetry = Some(vec![LefSymmetry::X, LefSymmetry::Y]);
    cell.site = Some(SITE.into());

    // pins, with the metal each one takes
    let mut pinned: Vec<(Layer, Rect)> = Vec::new();
    for pin in &layout.pins {
        let (layer, rects) = port_of(layout, pin);
        if rects.is_empty() {
            return Err(format!("PIN {} has no {layer} to put in its PORT", pin.name));
        }
        let metal = match layer {
            "li1" => Some(Layer::Li1),
            "met1" => Some(Layer::Met1),
            _ => None,
        };
        if let Some(metal) = metal {
            pinned.extend(rects.iter().map(|rect| (metal, *rect)));
        }
        cell.pins.push(lef_pin(pin, layer, &rects)?);
    }

    // everything else on li1 and met1
    for (layer, name) in [(Layer::Li1, "li1"), (Layer::Met1, "met1")] {
        let rects: Vec<Rect> = layout
            .on(layer)
            .map(|shape| shape.rect)
            .filter(|rect| !pinned.contains(&(layer, *rect)))
            .collect();
        if !rects.is_empty() {
            cell.obs.push(geometries(name, &rects));
        }
    }
    Ok(cell)
}

/// The layer and rectangles of a pin's PORT: li1 of its net for a signal, the met1 rails of
/// its net for VGND and VPWR, and the wells for the bodies as the kit draws them.
fn port_of(layout: &Layout, pin: &Pin) -> (&'static str, Vec<Rect>) {
    let of_net = |layer: Layer| {
        layout
            .on(layer)
            .filter(|shape| shape.net.as_deref() == Some(pin.name.as_str()))
            .map(|shape| shape.rect)
    };
    let wells = || layout.on(Layer::Nwell).map(|shape| shape.rect);

    match (pin.name.as_str(), pin.usage) {
        ("VPB", _) => ("nwell", wells().collect()),
        ("VNB", _) => {
            let outline = Rect::new(0, 0, layout.width, layout.height);
            ("pwell", wells().fold(vec![outline], |pieces, hole| subtract(&pieces, &hole)))
        }
        (_, PinUse::Signal) => ("li1", of_net(Layer::Li1).collect()),
        (_, PinUse::Power | PinUse::Ground) => {
            ("met1", of_net(Layer::Met1).filter(|rect| rect.x0 <= 0 && rect.x1 >= layout.width).collect())
        }
    }
}

fn lef_pin(pin: &Pin, layer: &str, rects: &[Rect]) -> Result<LefPin, String> {
    let direction = match pin.direction.as_str() {
        "INPUT" => LefPinDirection::Input,
        "OUTPUT" => LefPinDirection::Output { tristate: false },
        "INOUT" => LefPinDirection::Inout,
        other => return Err(format!("PIN {} has direction {other:?}, not INPUT, OUTPUT or INOUT", pin.name)),
    };
    let rail = pin.usage != PinUse::Signal && layer == "met1";
    let mut antenna_attrs = Vec::new();
    if let Some(area) = pin.antenna_gate_area {
        antenna_attrs.push(antenna_gate_area(area)?);
    }
    Ok(LefPin {
        name: pin.name.clone(),
        ports: vec![LefPort { class: None, layers: vec![geometries(layer, rects)] }],
        direction: Some(direction),
        use_: Some(match pin.usage {
            PinUse::Signal => LefPinUse::Signal,
            PinUse::Power => LefPinUse::Power,
            PinUse::Ground => LefPinUse::Ground,
        }),
        shape: rail.then_some(LefPinShape::Abutment),
        antenna_attrs,
        ..Default::default()
    })
}

/// lef21 keeps the fields of an antenna attribute private and builds one only while parsing,
/// so ours is made through serde.
fn antenna_gate_area(area_um2: f64) -> Result<LefPinAntennaAttr, String> {
    let value = LefDecimal::new((area_um2 * 1e6).round() as i64, 6);
    serde_json::from_value(serde_json::json!({ "key": "ANTENNAGATEAREA", "val": value.to_string(), "layer": null }))
        .map_err(|e| format!("cannot state ANTENNAGATEAREA {area_um2}: {e}"))
}

fn geometries(layer: &str, rects: &[Rect]) -> LefLayerGeometries {
    LefLayerGeometries {
        layer_name: layer.into(),
        geometries: rects
            .iter()
            .map(|r| LefGeometry::Shape(LefShape::Rect(LefPoint::new(um(r.x0), um(r.y0)), LefPoint::new(um(r.x1), um(r.y1)))))
            .collect(),
        ..Default::default()
    }
}

fn um(nm: i64) -> LefDecimal {
    LefDecimal::new(nm, 3)
}

/// The parts of `pieces` outside `hole`.
fn subtract(pieces: &[Rect], hole: &Rect) -> Vec<Rect> {
    let mut left = Vec::new();
    for piece in pieces {
        let Some(cut) = piece.intersection(hole) else {
            left.push(*piece);
            continue;
        };
        let candidates = [
            Rect { y1: cut.y0, ..*piece },
            Rect { y0: cut.y1, ..*piece },
            Rect { x1: cut.x0, y0: cut.y0, y1: cut.y1, ..*piece },
            Rect { x0: cut.x1, y0: cut.y0, y1: cut.y1, ..*piece },
        ];
        left.extend(candidates.into_iter().filter(|r| r.x0 < r.x1 && r.y0 < r.y1));
    }
    left
}

fn encode(library: &LefLibrary) -> Result<String, String> {
    let text = library.to_string().map_err(|e| format!("cannot encode LEF: {e:?}"))?;
    Ok(mend(&text))
}

/// lef21 0.2.0 ends the MACRO and SITE lines, and the END line of a SITE, with a semicolon,
/// and writes a site's class as "CLASS CORE;". No LEF reader accepts either (lef21's own
/// included), so those lines are mended here. Blanks before a semicolon become one and
/// trailing blanks go.
fn mend(text: &str) -> String {
    let mut mended = String::with_capacity(text.len());
    for line in text.lines() {
        let line = line.trim_end();
        let bare = ["MACRO ", "SITE ", "END "].iter().find_map(|keyword| {
            let name = line.strip_prefix(keyword)?.strip_suffix(" ;")?;
            (!name.contains(' ')).then(|| format!("{keyword}{name}"))
        });
        let spaced = line.strip_suffix(';').map(|start| format!("{} ;", start.trim_end()));
        mended.push_str(bare.or(spaced).as_deref().unwrap_or(line));
        mended.push('\n');
    }
    mended
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn site_reads_back() {
        let text = site_text().unwrap();
        assert!(text.contains("SITE yamuk_double\n") && text.contains("SIZE 0.460 BY 5.440 ;"), "{text}");
        let path = std::env::temp_dir().join(format!("yamuk_site_{}.lef", std::process::id()));
        write_site(&path).unwrap();
        let library = LefLibrary::open(&path).unwrap();
        std::fs::remove_file(&path).unwrap();
        assert_eq!(library.sites[0].name, SITE);
        assert_eq!(library.sites[0].symmetry, Some(vec![LefSymmetry::Y]));
    }

    #[test]
    fn mend_touches_only_the_bad_lines() {
        let text = "MACRO yamuk__c2_1 ; \n    SITE yamuk_double ;\n    CLASS CORE;\n    CLASS CORE  ;\nEND yamuk_double ; \nEND LIBRARY \n";
        let mended = "MACRO yamuk__c2_1\n    SITE yamuk_double ;\n    CLASS CORE ;\n    CLASS CORE ;\nEND yamuk_double\nEND LIBRARY\n";
        assert_eq!(mend(text), mended);
    }

    #[test]
    fn pwell_is_the_outline_less_the_nwell() {
        let outline = Rect::new(0, 0, 920, 5440);
        let nwell = Rect::new(-190, 1305, 1110, 4135);
        assert_eq!(subtract(&[outline], &nwell), vec![Rect::new(0, 0, 920, 1305), Rect::new(0, 4135, 920, 5440)]);
    }
}
