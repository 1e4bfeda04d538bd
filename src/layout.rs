//! A drawn cell as rectangles on the kit's layers, the common input of the GDS, .mag and LEF writers.

use serde::{Deserialize, Serialize};

/// Drawing layers, with their GDS layer and datatype in sky130.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord, Serialize, Deserialize)]
pub enum Layer {
    Nwell,
    Diff,
    Poly,
    Licon,
    Li1,
    Mcon,
    Met1,
    Npc,
    Nsdm,
    Psdm,
    Hvtp,
    AreaStandardCell,
    Boundary,
}

impl Layer {
    pub fn gds(self) -> (i16, i16) {
        match self {
            Layer::Nwell => (64, 20),
            Layer::Diff => (65, 20),
            Layer::Poly => (66, 20),
            Layer::Licon => (66, 44),
            Layer::Li1 => (67, 20),
            Layer::Mcon => (67, 44),
            Layer::Met1 => (68, 20),
            Layer::Npc => (95, 20),
            Layer::Nsdm => (93, 44),
            Layer::Psdm => (94, 20),
            Layer::Hvtp => (78, 44),
            Layer::AreaStandardCell => (81, 4),
            Layer::Boundary => (236, 0),
        }
    }
}

/// Where a label sits: text on the metal (li1 67/5, met1 68/5) with a pin box (67/16, 68/16), or a
/// well text for the bodies (nwell 64/5 for VPB, pwell 64/59 for VNB).
#[derive(Clone, Copy, Debug, PartialEq, Eq, Serialize, Deserialize)]
pub enum LabelLayer {
    Li1,
    Met1,
    Nwell,
    Pwell,
}

impl LabelLayer {
    pub fn text_gds(self) -> (i16, i16) {
        match self {
            LabelLayer::Li1 => (67, 5),
            LabelLayer::Met1 => (68, 5),
            LabelLayer::Nwell => (64, 5),
            LabelLayer::Pwell => (64, 59),
        }
    }

    /// The pin-box layer, as the kit draws it.
    pub fn pin_gds(self) -> Option<(i16, i16)> {
        match self {
            LabelLayer::Li1 => Some((67, 16)),
            LabelLayer::Met1 => Some((68, 16)),
            LabelLayer::Nwell => Some((64, 16)),
            LabelLayer::Pwell => Some((122, 16)),
        }
    }
}

/// A rectangle in nm, x0 < x1 and y0 < y1.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, Serialize, Deserialize)]
pub struct Rect {
    pub x0: i64,
    pub y0: i64,
    pub x1: i64,
    pub y1: i64,
}

impl Rect {
    pub fn new(x0: i64, y0: i64, x1: i64, y1: i64) -> Rect {
        Rect { x0: x0.min(x1), y0: y0.min(y1), x1: x0.max(x1), y1: y0.max(y1) }
    }

    pub fn centred(x: i64, y: i64, w: i64, h: i64) -> Rect {
        Rect::new(x - w / 2, y - h / 2, x + w - w / 2, y + h - h / 2)
    }

    pub fn width(&self) -> i64 {
        self.x1 - self.x0
    }

    pub fn height(&self) -> i64 {
        self.y1 - self.y0
    }

    pub fn area(&self) -> i64 {
        self.width() * self.height()
    }

    pub fn overlaps(&self, other: &Rect) -> bool {
        self.x0 < other.x1 && other.x0 < self.x1 && self.y0 < other.y1 && other.y0 < self.y1
    }

    pub fn touches(&self, other: &Rect) -> bool {
        self.x0 <= other.x1 && other.x0 <= self.x1 && self.y0 <= other.y1 && other.y0 <= self.y1
    }

    pub fn intersection(&self, other: &Rect) -> Option<Rect> {
        let r = Rect { x0: self.x0.max(other.x0), y0: self.y0.max(other.y0), x1: self.x1.min(other.x1), y1: self.y1.min(other.y1) };
        if r.x0 < r.x1 && r.y0 < r.y1 { Some(r) } else { None }
    }

    pub fn union(&self, other: &Rect) -> Rect {
        Rect { x0: self.x0.min(other.x0), y0: self.y0.min(other.y0), x1: self.x1.max(other.x1), y1: self.y1.max(other.y1) }
    }
}

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Shape {
    pub layer: Layer,
    pub rect: Rect,
    /// The net of a conducting shape (diffusion contacts, poly, li1, met1), where it has one.
    pub net: Option<String>,
}

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Label {
    pub layer: LabelLayer,
    pub text: String,
    /// The labelled area; the text sits at its centre.
    pub rect: Rect,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, Serialize, Deserialize)]
pub enum PinUse {
    Signal,
    Power,
    Ground,
}

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Pin {
    pub name: String,
    /// "INPUT", "OUTPUT" or "INOUT", as LEF writes it.
    pub direction: String,
    pub usage: PinUse,
    /// Drawn gate area on the pin's net in µm², inputs only.
    pub antenna_gate_area: Option<f64>,
}

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Layout {
    /// Full cell name, as in yamuk__c2_1.
    pub cell: String,
    pub width: i64,
    pub height: i64,
    pub shapes: Vec<Shape>,
    pub labels: Vec<Label>,
    /// Pins in the kit's port order: inputs, VGND VNB VPB VPWR, outputs.
    pub pins: Vec<Pin>,
}

impl Layout {
    pub fn on(&self, layer: Layer) -> impl Iterator<Item = &Shape> {
        self.shapes.iter().filter(move |s| s.layer == layer)
    }
}
