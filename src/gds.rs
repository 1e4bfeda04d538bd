//! GDS view of a drawn cell.

use std::fs;
use std::panic;
use std::path::Path;

use gds21::{GdsBoundary, GdsDateTimes, GdsElement, GdsLibrary, GdsPoint, GdsStruct, GdsTextElem, GdsUnits};

use crate::layout::{Layout, Rect};
use crate::util::write_atomic;

const LIBRARY: &str = "yamuk";

/// Writes the cell as the one top structure of a library with a 1 nm database unit.
pub fn write(layout: &Layout, path: &Path) -> Result<(), String> {
    let bytes = to_bytes(layout).map_err(|e| format!("{}: {e}", layout.cell))?;
    write_atomic(path, &bytes).map_err(|e| format!("{}: cannot write GDS: {e}", path.display()))
}

pub fn to_bytes(layout: &Layout) -> Result<Vec<u8>, String> {
    let dates = fixed_dates()?;
    let mut cell = GdsStruct::new(layout.cell.as_str());
    cell.dates = dates.clone();

    // shapes
    for shape in &layout.shapes {
        let (layer, datatype) = shape.layer.gds();
        cell.elems.push(boundary(layer, datatype, &shape.rect)?);
    }

    // labels and pin boxes
    for label in &layout.labels {
        let (layer, texttype) = label.layer.text_gds();
        let rect = &label.rect;
        cell.elems.push(GdsElement::GdsTextElem(GdsTextElem {
            string: label.text.clone(),
            layer,
            texttype,
            xy: GdsPoint::new(coordinate((rect.x0 + rect.x1) / 2)?, coordinate((rect.y0 + rect.y1) / 2)?),
            ..Default::default()
        }));
        if let Some((layer, datatype)) = label.layer.pin_gds() {
            cell.elems.push(boundary(layer, datatype, rect)?);
        }
    }

    let mut library = GdsLibrary::new(LIBRARY);
    library.dates = dates;
    library.units = GdsUnits::new(1e-3, 1e-9);
    library.structs.push(cell);
    let mut bytes = Vec::new();
    library.write(&mut bytes).map_err(|e| format!("cannot encode GDS: {e}"))?;
    Ok(bytes)
}

/// Reads a GDS file whole, as the tests and checks need it.
pub fn read(path: &Path) -> Result<GdsLibrary, String> {
    let bytes = fs::read(path).map_err(|e| format!("{}: cannot read GDS: {e}", path.display()))?;

    // gds21 panics on some malformed records (an impossible date, a string of length zero),
    // so a panic is caught here and reported as a garbled file.
    match panic::catch_unwind(move || GdsLibrary::from_bytes(bytes)) {
        Ok(Ok(library)) => Ok(library),
        Ok(Err(e)) => Err(format!("{}: cannot parse GDS: {e}", path.display())),
        Err(_) => Err(format!("{}: cannot parse GDS: malformed record", path.display())),
    }
}

fn boundary(layer: i16, datatype: i16, rect: &Rect) -> Result<GdsElement, String> {
    let (x0, y0, x1, y1) = (coordinate(rect.x0)?, coordinate(rect.y0)?, coordinate(rect.x1)?, coordinate(rect.y1)?);
    Ok(GdsElement::GdsBoundary(GdsBoundary {
        layer,
        datatype,
        xy: GdsPoint::vec(&[(x0, y0), (x1, y0), (x1, y1), (x0, y1), (x0, y0)]),
        ..Default::default()
    }))
}

fn coordinate(nm: i64) -> Result<i32, String> {
    i32::try_from(nm).map_err(|_| format!("coordinate {nm} nm does not fit a GDS record"))
}

/// Both dates are set to the start of 1970 so that the same cell always gives the same bytes.
/// gds21 holds them as chrono values, which are reached here through serde.
fn fixed_dates() -> Result<GdsDateTimes, String> {
    let start = serde_json::json!("1970-01-01T00:00:00");
    serde_json::from_value(serde_json::json!({ "modified": start, "accessed": start }))
        .map_err(|e| format!("cannot set the GDS dates: {e}"))
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::layout::{Label, LabelLayer, Layer, Shape};

    fn cell() -> Layout {
        Layout {
            cell: "yamuk__test_1".into(),
            width: 460,
            height: 5440,
            shapes: vec![Shape { layer: Layer::Met1, rect: Rect::new(0, -240, 460, 240), net: Some("VGND".into()) }],
            labels: vec![Label { layer: LabelLayer::Met1, text: "VGND".into(), rect: Rect::new(145, -85, 315, 85) }],
            pins: vec![],
        }
    }

    #[test]
    fn same_cell_gives_same_bytes() {
        assert_eq!(to_bytes(&cell()).unwrap(), to_bytes(&cell()).unwrap());
    }

    #[test]
    fn coordinate_past_32_bits_fails() {
        let mut layout = cell();
        layout.shapes[0].rect.x1 = 1 << 40;
        assert!(to_bytes(&layout).unwrap_err().contains("does not fit"));
    }
}
