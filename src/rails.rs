//! Supply rails of a built cell, read back from its GDS and LEF.

use std::fmt;
use std::fs;
use std::panic;
use std::path::Path;

use gds21::{GdsElement, GdsLibrary, GdsPoint, GdsStruct};
use lef21::{LefDecimal, LefError, LefGeometry, LefLibrary, LefMacro, LefPinUse, LefShape};

pub const CELL_HEIGHT_NM: i64 = 5440;
pub const SITE_WIDTH_NM: i64 = 460;

const MET1: (i16, i16) = (68, 20);
const MET1_LABEL: (i16, i16) = (68, 5);
const MET1_LEF: &str = "met1";

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Rail {
    pub net: &'static str,
    pub bottom_nm: i64,
    pub top_nm: i64,
}

pub const RAILS: [Rail; 3] = [
    Rail {
        net: "VGND",
        bottom_nm: -240,
        top_nm: 240,
    },
    Rail {
        net: "VPWR",
        bottom_nm: 2480,
        top_nm: 2960,
    },
    Rail {
        net: "VGND",
        bottom_nm: 5200,
        top_nm: 5680,
    },
];

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Report {
    pub cell: String,
    pub width_nm: i64,
    pub rails: Vec<Rail>,
}

impl fmt::Display for Report {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        write!(
            f,
            "{}: {} by {} um, rails",
            self.cell,
            um(self.width_nm),
            um(CELL_HEIGHT_NM)
        )?;
        for rail in &self.rails {
            write!(
                f,
                " {} {}..{}",
                rail.net,
                um(rail.bottom_nm),
                um(rail.top_nm)
            )?;
        }
        Ok(())
    }
}

impl Rail {
    fn band(&self, width_nm: i64) -> Rect {
        Rect {
            left: 0,
            bottom: self.bottom_nm,
            right: width_nm,
            top: self.top_nm,
        }
    }

    fn describe(&self) -> String {
        format!(
            "{} rail at y {}..{}",
            self.net,
            um(self.bottom_nm),
            um(self.top_nm)
        )
    }
}

/// Checks the rails of `cell` (full name, as in yamuk__c2_1) in its built GDS and LEF.
pub fn check(gds_path: &Path, lef_path: &Path, cell: &str) -> Result<Report, String> {
    let lef = read_lef(lef_path)?;
    let gds = read_gds(gds_path)?;
    let in_lef = |reason: String| format!("{}: {reason}", lef_path.display());
    let lef_macro = find_macro(&lef, cell).map_err(in_lef)?;
    let width_nm = macro_width(lef_macro).map_err(in_lef)?;

    let mut problems: Vec<String> = lef_problems(lef_macro, width_nm)
        .into_iter()
        .map(in_lef)
        .collect();
    for problem in gds_problems(&gds, cell, width_nm) {
        problems.push(format!("{}: {problem}", gds_path.display()));
    }

    if problems.is_empty() {
        Ok(Report {
            cell: cell.to_string(),
            width_nm,
            rails: RAILS.to_vec(),
        })
    } else {
        Err(format!(
            "rails of {cell} fail:\n  {}",
            problems.join("\n  ")
        ))
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
struct Rect {
    left: i64,
    bottom: i64,
    right: i64,
    top: i64,
}

impl Rect {
    fn bounding(points: impl IntoIterator<Item = (i64, i64)>) -> Option<Rect> {
        let mut points = points.into_iter();
        let (x, y) = points.next()?;
        let mut rect = Rect {
            left: x,
            bottom: y,
            right: x,
            top: y,
        };
        for (x, y) in points {
            rect.left = rect.left.min(x);
            rect.bottom = rect.bottom.min(y);
            rect.right = rect.right.max(x);
            rect.top = rect.top.max(y);
        }
        Some(rect)
    }

    fn overlaps(&self, other: &Rect) -> bool {
        self.left < other.right
            && other.left < self.right
            && self.bottom < other.top
            && other.bottom < self.top
    }

    fn contains(&self, other: &Rect) -> bool {
        self.left <= other.left
            && other.right <= self.right
            && self.bottom <= other.bottom
            && other.top <= self.top
    }

    fn holds_point(&self, x: i64, y: i64) -> bool {
        self.left <= x && x <= self.right && self.bottom <= y && y <= self.top
    }

    fn clip(&self, window: &Rect) -> Rect {
        Rect {
            left: self.left.max(window.left),
            bottom: self.bottom.max(window.bottom),
            right: self.right.min(window.right),
            top: self.top.min(window.top),
        }
    }
}

impl fmt::Display for Rect {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        write!(
            f,
            "({} {}) ({} {})",
            um(self.left),
            um(self.bottom),
            um(self.right),
            um(self.top)
        )
    }
}

fn um(nm: i64) -> String {
    let sign = if nm < 0 { "-" } else { "" };
    format!("{sign}{}.{:03}", nm.abs() / 1000, nm.abs() % 1000)
}

// LEF

fn read_lef(path: &Path) -> Result<LefLibrary, String> {
    LefLibrary::open(path).map_err(|e| {
        format!(
            "{}: cannot read LEF: {}",
            path.display(),
            lef_error_text(&e)
        )
    })
}

fn lef_error_text(error: &LefError) -> String {
    match error {
        LefError::Lex { line, pos, .. } => {
            format!("unexpected character at line {line}, column {pos}")
        }
        LefError::Parse {
            token, line_num, ..
        } => format!("unexpected \"{token}\" at line {line_num}"),
        LefError::Boxed(inner) => inner.to_string(),
        LefError::Str(text) => text.clone(),
    }
}

fn find_macro<'a>(lef: &'a LefLibrary, cell: &str) -> Result<&'a LefMacro, String> {
    lef.macros
        .iter()
        .find(|m| m.name == cell)
        .ok_or_else(|| format!("no MACRO {cell}"))
}

fn lef_nm(value: LefDecimal) -> Option<i64> {
    let nm = value * LefDecimal::from(1000);
    if nm.fract().is_zero() {
        i64::try_from(nm).ok()
    } else {
        None
    }
}

fn macro_width(lef_macro: &LefMacro) -> Result<i64, String> {
    let (width, _) = lef_macro
        .size
        .ok_or_else(|| format!("MACRO {} has no SIZE", lef_macro.name))?;
    match lef_nm(width) {
        Some(nm) if nm > 0 && nm % SITE_WIDTH_NM == 0 => Ok(nm),
        _ => Err(format!(
            "SIZE width {width} is not a whole number of {} um sites",
            um(SITE_WIDTH_NM)
        )),
    }
}

fn lef_problems(lef_macro: &LefMacro, width_nm: i64) -> Vec<String> {
    let mut problems = Vec::new();

    if let Some((_, height)) = lef_macro.size
        && lef_nm(height) != Some(CELL_HEIGHT_NM)
    {
        problems.push(format!(
            "SIZE height is {height}, not {}",
            um(CELL_HEIGHT_NM)
        ));
    }
    if let Some(origin) = &lef_macro.origin
        && (!origin.x.is_zero() || !origin.y.is_zero())
    {
        problems.push(format!("ORIGIN is {origin}, not 0 0"));
    }

    // pin uses
    for (net, wanted) in [("VGND", LefPinUse::Ground), ("VPWR", LefPinUse::Power)] {
        match lef_macro.pins.iter().find(|pin| pin.name == net) {
            None => problems.push(format!("no PIN {net}")),
            Some(pin) if pin.use_.as_ref() != Some(&wanted) => {
                problems.push(format!("PIN {net} has USE {:?}, not {wanted:?}", pin.use_))
            }
            Some(_) => {}
        }
    }

    // met1 rectangles on the rails
    let rects: Vec<(&str, Option<Rect>)> = lef_macro
        .pins
        .iter()
        .flat_map(|pin| pin.ports.iter().map(move |port| (pin, port)))
        .flat_map(|(pin, port)| port.layers.iter().map(move |layer| (pin, layer)))
        .filter(|(_, layer)| layer.layer_name == MET1_LEF)
        .flat_map(|(pin, layer)| layer.geometries.iter().map(move |geometry| (pin, geometry)))
        .filter_map(|(pin, geometry)| match geometry {
            LefGeometry::Shape(LefShape::Rect(a, b)) => {
                let corners = [(lef_nm(a.x), lef_nm(a.y)), (lef_nm(b.x), lef_nm(b.y))];
                let rect = corners
                    .iter()
                    .map(|&(x, y)| Some((x?, y?)))
                    .collect::<Option<Vec<_>>>()
                    .and_then(Rect::bounding);
                Some((pin.name.as_str(), rect))
            }
            _ => None,
        })
        .collect();

    for rail in RAILS {
        let band = rail.band(width_nm);
        if !rects
            .iter()
            .any(|&(net, rect)| net == rail.net && rect == Some(band))
        {
            problems.push(format!(
                "PIN {} has no met1 RECT {band} for the {}",
                rail.net,
                rail.describe()
            ));
        }
        for &(net, rect) in &rects {
            if net != rail.net && rect.is_some_and(|r| r.overlaps(&band)) {
                problems.push(format!("PIN {net} has met1 on the {}", rail.describe()));
            }
        }
    }
    problems
}

// GDS

struct Shape {
    bounds: Rect,
    rectangle: bool,
}

struct Label {
    text: String,
    x: i64,
    y: i64,
}

fn read_gds(path: &Path) -> Result<GdsLibrary, String> {
    let bytes = fs::read(path).map_err(|e| format!("{}: cannot read GDS: {e}", path.display()))?;

    // gds21 panics on some malformed records (a string of length zero), so a panic is
    // caught here and reported as a garbled file.
    match panic::catch_unwind(move || GdsLibrary::from_bytes(bytes)) {
        Ok(Ok(library)) => Ok(library),
        Ok(Err(e)) => Err(format!("{}: cannot parse GDS: {e}", path.display())),
        Err(_) => Err(format!(
            "{}: cannot parse GDS: malformed record",
            path.display()
        )),
    }
}

fn gds_problems(gds: &GdsLibrary, cell: &str, width_nm: i64) -> Vec<String> {
    let Some(top) = gds.structs.iter().find(|s| s.name == cell) else {
        return vec![format!("no cell {cell}")];
    };
    let mut problems = Vec::new();

    for other in &gds.structs {
        let instantiates = other.elems.iter().any(|element| match element {
            GdsElement::GdsStructRef(r) => r.name == cell,
            GdsElement::GdsArrayRef(r) => r.name == cell,
            _ => false,
        });
        if instantiates {
            problems.push(format!(
                "{cell} is placed in {}, so it is not the top cell",
                other.name
            ));
        }
    }

    let nm_per_unit = gds.units.db_unit() / 1e-9;
    let (shapes, labels) = met1_of(top, nm_per_unit);

    // rail shapes
    for rail in RAILS {
        let band = rail.band(width_nm);
        let on_rail: Vec<&Shape> = shapes.iter().filter(|s| s.bounds.overlaps(&band)).collect();
        if on_rail.is_empty() {
            problems.push(format!("no met1 (68/20) on the {}", rail.describe()));
            continue;
        }
        for shape in &on_rail {
            if !shape.rectangle {
                problems.push(format!(
                    "met1 within {} on the {} is not a rectangle",
                    shape.bounds,
                    rail.describe()
                ));
            } else if !band.contains(&shape.bounds) {
                problems.push(format!(
                    "met1 {} reaches past the {} of x 0..{}",
                    shape.bounds,
                    rail.describe(),
                    um(width_nm)
                ));
            }
        }
        let rects: Vec<Rect> = on_rail.iter().map(|s| s.bounds.clip(&band)).collect();
        if !covers(&rects, &band) {
            problems.push(format!(
                "met1 leaves gaps in the {} of x 0..{}",
                rail.describe(),
                um(width_nm)
            ));
        }
    }

    // rail labels
    for label in &labels {
        for rail in RAILS {
            if rail.band(width_nm).holds_point(label.x, label.y) && label.text != rail.net {
                problems.push(format!(
                    "label {} at ({} {}) lies on the {}",
                    label.text,
                    um(label.x),
                    um(label.y),
                    rail.describe()
                ));
            }
        }
    }
    for rail in RAILS {
        let band = rail.band(width_nm);
        if !labels
            .iter()
            .any(|l| l.text == rail.net && band.holds_point(l.x, l.y))
        {
            problems.push(format!(
                "no {} label on met1 (68/5) on the {}",
                rail.net,
                rail.describe()
            ));
        }
    }
    problems
}

fn met1_of(top: &GdsStruct, nm_per_unit: f64) -> (Vec<Shape>, Vec<Label>) {
    let nm = |value: i32| (value as f64 * nm_per_unit).round() as i64;
    let point = |p: &GdsPoint| (nm(p.x), nm(p.y));
    let mut shapes = Vec::new();
    let mut labels = Vec::new();

    for element in &top.elems {
        match element {
            GdsElement::GdsBoundary(b) if (b.layer, b.datatype) == MET1 => {
                let Some(bounds) = Rect::bounding(b.xy.iter().map(point)) else {
                    continue;
                };
                let mut corners: Vec<(i64, i64)> = b.xy.iter().map(point).collect();
                corners.sort();
                corners.dedup();
                let rectangle = corners.len() == 4
                    && bounds.left < bounds.right
                    && bounds.bottom < bounds.top
                    && corners.iter().all(|&(x, y)| {
                        (x == bounds.left || x == bounds.right)
                            && (y == bounds.bottom || y == bounds.top)
                    });
                shapes.push(Shape { bounds, rectangle });
            }
            GdsElement::GdsPath(p) if (p.layer, p.datatype) == MET1 => {
                let Some(centre) = Rect::bounding(p.xy.iter().map(point)) else {
                    continue;
                };
                let reach = nm(p.width.unwrap_or(0).abs()) / 2
                    + nm(p.begin_extn.unwrap_or(0).max(p.end_extn.unwrap_or(0)).abs());
                let bounds = Rect {
                    left: centre.left - reach,
                    bottom: centre.bottom - reach,
                    right: centre.right + reach,
                    top: centre.top + reach,
                };
                shapes.push(Shape {
                    bounds,
                    rectangle: false,
                });
            }
            GdsElement::GdsTextElem(t) if (t.layer, t.texttype) == MET1_LABEL => {
                let (x, y) = point(&t.xy);
                labels.push(Label {
                    text: t.string.clone(),
                    x,
                    y,
                });
            }
            _ => {}
        }
    }
    (shapes, labels)
}

/// True when the rectangles, all inside `window`, leave no part of it bare.
fn covers(rects: &[Rect], window: &Rect) -> bool {
    let mut cuts: Vec<i64> = rects.iter().flat_map(|r| [r.left, r.right]).collect();
    cuts.extend([window.left, window.right]);
    cuts.sort();
    cuts.dedup();

    cuts.windows(2).all(|pair| {
        let mut spans: Vec<(i64, i64)> = rects
            .iter()
            .filter(|r| r.left <= pair[0] && pair[1] <= r.right)
            .map(|r| (r.bottom, r.top))
            .collect();
        spans.sort();
        let mut reached = window.bottom;
        for (bottom, top) in spans {
            if bottom > reached {
                return false;
            }
            reached = reached.max(top);
        }
        reached >= window.top
    })
}
