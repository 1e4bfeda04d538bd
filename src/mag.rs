//! Magic view of a drawn cell in the sky130A technology, written directly.

use std::fmt::Write as _;
use std::path::Path;

use crate::layout::{LabelLayer, Layer, Layout, PinUse, Rect};
use crate::util::{format_um, write_atomic};

/// One Magic unit under `magscale 1 2` in sky130A, whose lambda is 10 nm.
pub const UNIT_NM: i64 = 5;

/// Section order of a Magic file, which is the order of the types in the tech file.
const ORDER: [&str; 17] = [
    "nwell", "pwell", "nmos", "scnmos", "pmos", "scpmos", "scpmoshvt", "pmoshvt", "ndiff", "pdiff", "ndiffc",
    "pdiffc", "poly", "polycont", "locali", "viali", "metal1",
];

/// Drawn layers that Magic has no type for. It generates them from the device types on GDS
/// output, and ORs in the mask hints that we give for them.
const HINTS: [(Layer, &str); 5] = [
    (Layer::Hvtp, "HVTP"),
    (Layer::Npc, "NPC"),
    (Layer::Nsdm, "NSDM"),
    (Layer::Psdm, "PSDM"),
    (Layer::AreaStandardCell, "STDCELL"),
];

pub fn write(layout: &Layout, path: &Path) -> Result<(), String> {
    let text = to_text(layout).map_err(|e| format!("{}: {e}", layout.cell))?;
    write_atomic(path, text.as_bytes()).map_err(|e| format!("{}: cannot write .mag: {e}", path.display()))
}

pub fn to_text(layout: &Layout) -> Result<String, String> {
    // Timestamp 0 keeps the file the same from build to build. Magic only notes on loading
    // that the cell has none.
    let mut text = String::from("magic\ntech sky130A\nmagscale 1 2\ntimestamp 0\n");

    // paint
    let tiles = paint(layout)?;
    for name in ORDER {
        let mut rects: Vec<&Rect> = tiles.iter().filter(|(t, _)| *t == name).map(|(_, r)| r).collect();
        if rects.is_empty() {
            continue;
        }
        rects.sort_by_key(|r| (-r.y1, r.x0));
        writeln!(text, "<< {name} >>").unwrap();
        for rect in rects {
            writeln!(text, "rect {}", units(rect)?).unwrap();
        }
    }

    // labels, with port numbers in pin order
    text.push_str("<< labels >>\n");
    for label in &layout.labels {
        let (layer, size) = match label.layer {
            LabelLayer::Li1 => ("locali", 340),
            LabelLayer::Met1 => ("metal1", 200),
            LabelLayer::Nwell => ("nwell", 200),
            LabelLayer::Pwell => ("pwell", 200),
        };
        writeln!(text, "flabel {layer} s {} 0 FreeSans {size} 0 0 0 {}", units(&label.rect)?, label.text).unwrap();
        if let Some(number) = layout.pins.iter().position(|pin| pin.name == label.text) {
            let pin = &layout.pins[number];
            let class = match pin.usage {
                PinUse::Signal => "signal",
                PinUse::Power => "power",
                PinUse::Ground => "ground",
            };
            let usage = match pin.direction.as_str() {
                "INPUT" => "input",
                "OUTPUT" => "output",
                _ => "bidirectional",
            };
            let abutment = if pin.usage != PinUse::Signal && label.layer == LabelLayer::Met1 { " abutment" } else { "" };
            writeln!(text, "port {} nsew {class} {usage}{abutment}", number + 1).unwrap();
        }
    }

    // properties
    text.push_str("<< properties >>\n");
    writeln!(text, "string FIXED_BBOX {}", units(&Rect::new(0, 0, layout.width, layout.height))?).unwrap();
    text.push_str("string LEFclass CORE\nstring LEFsite yamuk_double\nstring LEFsymmetry X Y\n");
    for (layer, name) in HINTS {
        let rects = layout.on(layer).map(|shape| units(&shape.rect)).collect::<Result<Vec<_>, _>>()?;
        if !rects.is_empty() {
            writeln!(text, "string MASKHINTS_{name} {}", rects.join(" ")).unwrap();
        }
    }
    text.push_str("<< end >>\n");
    Ok(text)
}

fn units(rect: &Rect) -> Result<String, String> {
    let corners = [rect.x0, rect.y0, rect.x1, rect.y1];
    if corners.iter().any(|nm| nm % UNIT_NM != 0) {
        return Err(format!("rectangle {rect:?} is off the 5 nm grid"));
    }
    Ok(corners.map(|nm| (nm / UNIT_NM).to_string()).join(" "))
}

/// Splits the drawing into Magic's tile types, which may not overlap within a plane: the
/// gate area of a transistor, plain and contacted diffusion, poly and its contacts, then li1,
/// mcon and met1.
fn paint(layout: &Layout) -> Result<Vec<(&'static str, Rect)>, String> {
    let pwell: Vec<Rect> = layout
        .labels
        .iter()
        .filter(|label| label.layer == LabelLayer::Pwell && label.rect.area() > 0)
        .map(|label| label.rect)
        .collect();
    let grid = Grid::new(layout.shapes.iter().map(|shape| &shape.rect).chain(&pwell));
    let covered = |layer: Layer| grid.cover(layout.on(layer).map(|shape| &shape.rect));
    let nwell = covered(Layer::Nwell);
    let pwell = grid.cover(pwell.iter());
    let diff = covered(Layer::Diff);
    let poly = covered(Layer::Poly);
    let licon = covered(Layer::Licon);
    let li1 = covered(Layer::Li1);
    let mcon = covered(Layer::Mcon);
    let met1 = covered(Layer::Met1);
    let nsdm = covered(Layer::Nsdm);
    let psdm = covered(Layer::Psdm);
    let hvtp = covered(Layer::Hvtp);
    let standard = covered(Layer::AreaStandardCell);

    let mut planes: [Vec<Option<&'static str>>; 4] = Default::default();
    for plane in &mut planes {
        plane.resize(grid.cells(), None);
    }
    let [well, active, local, metal] = &mut planes;
    for cell in 0..grid.cells() {
        let at = || grid.place(cell);
        well[cell] = if nwell[cell] {
            Some("nwell")
        } else if pwell[cell] {
            Some("pwell")
        } else {
            None
        };

        // The implant decides the polarity of diffusion, the well where there is none or both.
        // Diffusion of its own well's polarity is a tap, which sky130 draws on 65/44 and the
        // layout has no layer for, so it is refused rather than written as a Magic tap type.
        let p_type = if psdm[cell] != nsdm[cell] { psdm[cell] } else { nwell[cell] };
        active[cell] = match (diff[cell], poly[cell], licon[cell]) {
            (true, _, _) if p_type != nwell[cell] => return Err(format!("tap diffusion at {}", at())),
            (true, true, true) => return Err(format!("licon on a gate at {}", at())),
            (true, true, false) => Some(match (p_type, standard[cell], hvtp[cell]) {
                (false, true, _) => "scnmos",
                (false, false, _) => "nmos",
                (true, true, true) => "scpmoshvt",
                (true, true, false) => "scpmos",
                (true, false, true) => "pmoshvt",
                (true, false, false) => "pmos",
            }),
            (true, false, contact) => Some(match (p_type, contact) {
                (false, false) => "ndiff",
                (true, false) => "pdiff",
                (false, true) => "ndiffc",
                (true, true) => "pdiffc",
            }),
            (false, true, contact) => Some(if contact { "polycont" } else { "poly" }),
            (false, false, true) => return Err(format!("licon on neither diffusion nor poly at {}", at())),
            (false, false, false) => None,
        };

        // licon contacts take the li1 plane too, and mcon both li1 and met1. The kit's contacts
        // are stackable, and Magic itself writes an mcon on a licon as both types at one place.
        local[cell] = if mcon[cell] {
            Some("viali")
        } else if li1[cell] && !licon[cell] {
            Some("locali")
        } else {
            None
        };
        metal[cell] = (met1[cell] && !mcon[cell]).then_some("metal1");
    }

    let mut tiles = Vec::new();
    for plane in &planes {
        tiles.extend(grid.tiles(plane));
    }
    Ok(tiles)
}

/// The cells between every x and y at which some rectangle starts or ends.
struct Grid {
    xs: Vec<i64>,
    ys: Vec<i64>,
}

impl Grid {
    fn new<'a>(rects: impl Iterator<Item = &'a Rect>) -> Grid {
        let (mut xs, mut ys) = (Vec::new(), Vec::new());
        for rect in rects {
            xs.extend([rect.x0, rect.x1]);
            ys.extend([rect.y0, rect.y1]);
        }
        for edges in [&mut xs, &mut ys] {
            edges.sort_unstable();
            edges.dedup();
        }
        Grid { xs, ys }
    }

    fn columns(&self) -> usize {
        self.xs.len().saturating_sub(1)
    }

    fn cells(&self) -> usize {
        self.columns() * self.ys.len().saturating_sub(1)
    }

    fn place(&self, cell: usize) -> String {
        let (i, j) = (cell % self.columns(), cell / self.columns());
        format!("({}, {}) um", format_um(self.xs[i]), format_um(self.ys[j]))
    }

    fn cover<'a>(&self, rects: impl Iterator<Item = &'a Rect>) -> Vec<bool> {
        let mut covered = vec![false; self.cells()];
        let index = |edges: &[i64], value: i64| edges.binary_search(&value).unwrap_or_else(|i| i);
        for rect in rects {
            for j in index(&self.ys, rect.y0)..index(&self.ys, rect.y1) {
                for i in index(&self.xs, rect.x0)..index(&self.xs, rect.x1) {
                    covered[j * self.columns() + i] = true;
                }
            }
        }
        covered
    }

    /// Merges equal cells into runs along each row, then stacks runs of equal span that sit
    /// on top of each other.
    fn tiles(&self, plane: &[Option<&'static str>]) -> Vec<(&'static str, Rect)> {
        let columns = self.columns();
        let mut done = Vec::new();
        let mut open: Vec<(&'static str, Rect)> = Vec::new();
        for j in 0..self.ys.len().saturating_sub(1) {
            let mut runs = Vec::new();
            let mut i = 0;
            while i < columns {
                let Some(name) = plane[j * columns + i] else {
                    i += 1;
                    continue;
                };
                let start = i;
                while i < columns && plane[j * columns + i] == Some(name) {
                    i += 1;
                }
                runs.push((name, Rect::new(self.xs[start], self.ys[j], self.xs[i], self.ys[j + 1])));
            }
            let mut next = Vec::new();
            for (name, run) in runs {
                match open.iter().position(|(n, r)| *n == name && r.x0 == run.x0 && r.x1 == run.x1 && r.y1 == run.y0) {
                    Some(k) => {
                        let (_, below) = open.swap_remove(k);
                        next.push((name, Rect { y0: below.y0, ..run }));
                    }
                    None => next.push((name, run)),
                }
            }
            done.append(&mut open);
            open = next;
        }
        done.append(&mut open);
        done
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::layout::Shape;

    fn shape(layer: Layer, x0: i64, y0: i64, x1: i64, y1: i64) -> Shape {
        Shape { layer, rect: Rect::new(x0, y0, x1, y1), net: None }
    }

    fn cell(shapes: Vec<Shape>) -> Layout {
        Layout { cell: "yamuk__test_1".into(), width: 920, height: 5440, shapes, labels: vec![], pins: vec![] }
    }

    fn section<'a>(text: &'a str, name: &str) -> Vec<&'a str> {
        let start = format!("<< {name} >>");
        text.lines().skip_while(|line| *line != start).skip(1).take_while(|line| line.starts_with("rect ")).collect()
    }

    #[test]
    fn gate_splits_the_diffusion() {
        let text = to_text(&cell(vec![
            shape(Layer::AreaStandardCell, 0, 0, 920, 5440),
            shape(Layer::Nsdm, 0, 0, 920, 1015),
            shape(Layer::Diff, 135, 235, 815, 885),
            shape(Layer::Poly, 400, 105, 550, 1015),
            shape(Layer::Licon, 175, 315, 345, 485),
            shape(Layer::Li1, 95, 255, 425, 905),
        ]))
        .unwrap();
        assert_eq!(section(&text, "scnmos"), ["rect 80 47 110 177"]);
        assert_eq!(section(&text, "ndiffc"), ["rect 35 63 69 97"]);
        assert_eq!(section(&text, "ndiff").len(), 5);
        assert_eq!(section(&text, "poly"), ["rect 80 177 110 203", "rect 80 21 110 47"]);
        assert_eq!(section(&text, "locali").len(), 4);
        assert!(text.contains("string MASKHINTS_NSDM 0 0 184 203\n"), "{text}");
    }

    #[test]
    fn pfet_under_hvtp_in_nwell() {
        let text = to_text(&cell(vec![
            shape(Layer::AreaStandardCell, 0, 0, 920, 5440),
            shape(Layer::Nwell, -190, 1305, 1110, 4135),
            shape(Layer::Hvtp, 0, 1250, 920, 4190),
            shape(Layer::Diff, 135, 1485, 815, 2485),
            shape(Layer::Poly, 400, 1355, 550, 2615),
        ]))
        .unwrap();
        assert_eq!(section(&text, "scpmoshvt"), ["rect 80 297 110 497"]);
        assert_eq!(section(&text, "pdiff").len(), 2);
    }

    #[test]
    fn off_grid_and_stray_contacts_fail() {
        let off_grid = to_text(&cell(vec![shape(Layer::Li1, 0, 0, 172, 170)])).unwrap_err();
        assert!(off_grid.contains("off the 5 nm grid"), "{off_grid}");
        let stray = to_text(&cell(vec![shape(Layer::Licon, 0, 0, 170, 170)])).unwrap_err();
        assert!(stray.contains("licon on neither diffusion nor poly at (0.0, 0.0) um"), "{stray}");
        let tap = to_text(&cell(vec![shape(Layer::Psdm, 0, 0, 460, 460), shape(Layer::Diff, 145, 145, 315, 315)]));
        assert!(tap.unwrap_err().contains("tap diffusion at (0.145, 0.145) um"));
    }
}
