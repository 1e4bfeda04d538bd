//! Turns z3's answer into rectangles on the kit's layers, by the rules in template.rs.

use crate::instance::{Instance, NetKind};
use crate::layout::{Label, LabelLayer, Layer, Layout, Pin, PinUse, Rect, Shape};
use crate::model;
use crate::netlist::{Direction, Netlist};
use crate::template as t;
use serde_json::Value;
use std::collections::{BTreeMap, BTreeSet};

/// The solver's values: every true Bool and every Int, by name.
pub struct Solution {
    values: BTreeMap<String, Value>,
}

impl Solution {
    pub fn from_json(text: &str) -> Result<Solution, String> {
        let root: Value = serde_json::from_str(text).map_err(|e| format!("solver result: {e}"))?;
        let values = root
            .get("values")
            .and_then(|v| v.as_object())
            .ok_or("solver result has no values")?
            .iter()
            .map(|(k, v)| (k.clone(), v.clone()))
            .collect();
        Ok(Solution { values })
    }

    pub fn truth(&self, name: &str) -> bool {
        matches!(self.values.get(name), Some(Value::Bool(true)))
    }

    pub fn int(&self, name: &str) -> Result<i64, String> {
        self.values.get(name).and_then(|v| v.as_i64()).ok_or(format!("solver result has no value for {name}"))
    }
}

/// A placed device.
#[derive(Clone, Debug)]
pub struct Placed {
    pub device: usize,
    pub band: usize,
    pub column: usize,
    pub flip: bool,
}

/// The decisions read back from a solution, in nm.
pub struct Decisions {
    pub sites: i64,
    pub columns: usize,
    pub placed: Vec<Placed>,
    pub gate_x: Vec<i64>,
    pub slot_x: Vec<i64>,
}

pub fn decisions(instance: &Instance, solution: &Solution) -> Result<Decisions, String> {
    let sites = solution.int("W")?;
    if sites < 1 || sites > instance.max_sites {
        return Err(format!("the solution's width of {sites} sites is outside the instance's range"));
    }
    let columns = t::columns_for(sites);
    let mut placed = Vec::new();
    for i in 0..instance.devices.len() {
        let spots: Vec<(usize, usize)> = instance
            .bands(i)
            .iter()
            .flat_map(|&b| (0..columns).map(move |c| (b, c)))
            .filter(|&(b, c)| solution.truth(&model::place(i, b, c)))
            .collect();
        if spots.len() != 1 {
            return Err(format!("device {} has {} places in the solution", instance.devices[i].name, spots.len()));
        }
        placed.push(Placed { device: i, band: spots[0].0, column: spots[0].1, flip: solution.truth(&model::flip(i)) });
    }
    let gate_x = (0..columns).map(|c| t::line_x(sites, 2 * c + 1)).collect();
    let slot_x = (0..=columns).map(|s| t::line_x(sites, 2 * s)).collect();
    Ok(Decisions { sites, columns, placed, gate_x, slot_x })
}

struct Drawing {
    shapes: Vec<Shape>,
}

impl Drawing {
    fn add(&mut self, layer: Layer, rect: Rect, net: Option<&str>) {
        self.shapes.push(Shape { layer, rect, net: net.map(|s| s.to_string()) });
    }
}

fn y_in_half(half: usize, y: i64) -> i64 {
    if half == 0 { y } else { t::mirror(y) }
}

/// Licon centres in a band for a contact over devices of width w (nm), on a 0.34 µm pitch. Each
/// licon keeps 0.06 of diffusion above and below it, and the li1 over the first one ends 0.255
/// from the outer rail, clear of a neighbouring row's li1 rail.
fn licon_rows(band: usize, w: i64) -> Vec<i64> {
    let mut rows = Vec::new();
    if t::band_is_p(band) {
        // from the inner edge up, leaving room for li1 to stop 0.01 short of the diffusion top
        let top = t::PDIFF_TOP - 90;
        let bottom = t::PDIFF_TOP - w + t::DIFF_LICON_ENC2;
        let mut y = top - t::LICON;
        while y >= bottom {
            rows.push(y + t::LICON / 2);
            y -= t::LICON + t::LICON_SPACE;
        }
    } else {
        let bottom = t::NDIFF_BOTTOM + 100;
        let top = t::NDIFF_BOTTOM + w - t::DIFF_LICON_ENC2;
        let mut y = bottom;
        while y + t::LICON <= top {
            rows.push(y + t::LICON / 2);
            y += t::LICON + t::LICON_SPACE;
        }
    }
    if t::band_half(band) == 1 {
        rows.iter_mut().for_each(|y| *y = t::mirror(*y));
    }
    rows
}

pub fn realise(instance: &Instance, netlist: &Netlist, solution: &Solution) -> Result<Layout, String> {
    let d = decisions(instance, solution)?;
    let width = d.sites * t::SITE_W;
    let columns = d.columns;
    let slots = columns + 1;
    let net_name = |n: usize| instance.nets[n].name.as_str();
    let mut drawing = Drawing { shapes: Vec::new() };

    // template
    drawing.add(Layer::Nwell, Rect::new(-t::NWELL_OVERHANG, t::NWELL.0, width + t::NWELL_OVERHANG, t::NWELL.1), None);
    drawing.add(Layer::Hvtp, Rect::new(0, t::HVTP.0, width, t::HVTP.1), None);
    drawing.add(Layer::Psdm, Rect::new(0, t::PSDM.0, width, t::PSDM.1), None);
    drawing.add(Layer::Nsdm, Rect::new(0, t::NSDM_LOWER.0, width, t::NSDM_LOWER.1), None);
    drawing.add(Layer::Nsdm, Rect::new(0, t::NSDM_UPPER.0, width, t::NSDM_UPPER.1), None);
    for h in 0..2 {
        drawing.add(Layer::Npc, Rect::new(0, y_in_half(h, t::NPC_BOTTOM), width, y_in_half(h, t::NPC_TOP)), None);
    }
    drawing.add(Layer::AreaStandardCell, Rect::new(0, 0, width, t::CELL_H), None);
    drawing.add(Layer::Boundary, Rect::new(0, 0, width, t::CELL_H), None);
    let rails = [
        ("VGND", Rect::new(0, -t::RAIL_HALF, width, t::RAIL_HALF)),
        ("VPWR", Rect::new(0, t::HALF_H - t::RAIL_HALF, width, t::HALF_H + t::RAIL_HALF)),
        ("VGND", Rect::new(0, t::CELL_H - t::RAIL_HALF, width, t::CELL_H + t::RAIL_HALF)),
    ];
    for (net, rect) in rails {
        drawing.add(Layer::Met1, rect, Some(net));
    }

    // the outer rails have li1 under them and an mcon on every site, as the kit's rows do, so the
    // mcons of the cells above and below line up with ours
    for y in [0, t::CELL_H] {
        drawing.add(Layer::Li1, Rect::new(0, y - t::MCON / 2, width, y + t::MCON / 2), Some("VGND"));
        for k in 0..d.sites {
            drawing.add(Layer::Mcon, Rect::centred(t::platform_x(k), y, t::MCON, t::MCON), Some("VGND"));
        }
    }

    // devices by band and column
    let mut at: BTreeMap<(usize, usize), &Placed> = BTreeMap::new();
    for p in &d.placed {
        at.insert((p.band, p.column), p);
    }
    let left_net = |p: &Placed| {
        let dev = &instance.devices[p.device];
        if p.flip { dev.drain } else { dev.source }
    };
    let right_net = |p: &Placed| {
        let dev = &instance.devices[p.device];
        if p.flip { dev.source } else { dev.drain }
    };

    // node slots: net and contact, read back from the solution and cross-checked with the placement
    let mut nodes: BTreeMap<(usize, usize), (usize, bool, i64)> = BTreeMap::new();
    for b in 0..4 {
        for s in 0..slots {
            let left = if s >= 1 { at.get(&(b, s - 1)) } else { None };
            let right = if s < columns { at.get(&(b, s)) } else { None };
            let net = match (left, right) {
                (Some(l), Some(r)) => {
                    if right_net(l) != left_net(r) {
                        return Err(format!("band {b} slot {s}: neighbours do not share their node"));
                    }
                    right_net(l)
                }
                (Some(l), None) => right_net(l),
                (None, Some(r)) => left_net(r),
                (None, None) => continue,
            };
            let contacted = solution.truth(&model::contact(b, s));
            let w = [left, right].iter().flatten().map(|p| instance.devices[p.device].w * 5).min().unwrap();
            nodes.insert((b, s), (net, contacted, w));
        }
    }

    // diffusion and contacts
    for p in &d.placed {
        let dev = &instance.devices[p.device];
        let (y0, y1) = t::diff_span(p.band, dev.w * 5);
        let edge = |s: usize| -> i64 {
            let (_, contacted, _) = nodes[&(p.band, s)];
            if contacted { t::CONTACT_TO_DIFF_EDGE } else { 0 }
        };
        let x0 = d.slot_x[p.column] - edge(p.column);
        let x1 = d.slot_x[p.column + 1] + edge(p.column + 1);
        drawing.add(Layer::Diff, Rect::new(x0, y0, x1, y1), None);
    }
    let mut rail_mcons: BTreeMap<(usize, usize), i64> = BTreeMap::new();
    let mut straps: Vec<(Rect, String)> = Vec::new();
    for (&(b, s), &(net, contacted, w)) in &nodes {
        if !contacted {
            continue;
        }
        let x = d.slot_x[s];
        let name = net_name(net);
        let kind = t::STRAPS
            .into_iter()
            .find(|&k| {
                let drawn = model::strap_kind(b, s, k);
                drawn == "true" || solution.truth(&drawn) || (k == t::Strap::Full && t::band_is_p(b) && !solution.truth(&model::single(b, s)) && !solution.truth(&model::narrow(b, s)))
            })
            .unwrap_or(t::Strap::Full);
        let mut rows = licon_rows(b, w);
        if rows.is_empty() {
            return Err(format!("band {b} slot {s}: a {w} nm device leaves no room for a licon"));
        }
        if t::band_is_p(b) {
            if let Some(fixed) = t::strap_rows(kind) {
                if w < t::PDIFF_MAX {
                    return Err(format!("band {b} slot {s}: a {kind:?} contact needs the full band, and a {w} nm device is narrower"));
                }
                rows = fixed.iter().map(|&y| if b == 1 { y } else { t::mirror(y) }).collect();
            }
        }
        for &y in &rows {
            drawing.add(Layer::Licon, Rect::centred(x, y, t::LICON, t::LICON), Some(name));
        }
        let (lo, hi) = t::strap_span(b, kind);
        let mut strap = Rect::new(x - t::LI_W / 2, lo, x + t::LI_W / 2, hi);
        match instance.nets[net].kind {
            NetKind::Ground => {
                let rail_y = if b == 0 { 0 } else { t::CELL_H };
                strap = strap.union(&Rect::centred(x, rail_y, t::LI_W, t::MCON));
            }
            NetKind::Power => {
                *rail_mcons.entry((s, 0)).or_insert(0) |= if b == 1 { 1 } else { 2 };
                let reach = if b == 1 {
                    Rect::new(x - t::LI_W / 2, strap.y1, x + t::LI_W / 2, t::HALF_H)
                } else {
                    Rect::new(x - t::LI_W / 2, t::HALF_H, x + t::LI_W / 2, strap.y0)
                };
                strap = strap.union(&reach);
            }
            NetKind::Signal => {}
        }
        drawing.add(Layer::Li1, strap, Some(name));
        straps.push((strap, name.to_string()));
    }
    for (&(s, _), &halves) in &rail_mcons {
        let x = d.slot_x[s];
        // a lone strap's mcon sits on its own side of the rail, so li1 keeps li.3 from the other half
        let y = match halves {
            1 => t::HALF_H - t::MCON / 2,
            2 => t::HALF_H + t::MCON / 2,
            _ => t::HALF_H,
        };
        drawing.add(Layer::Mcon, Rect::centred(x, y, t::MCON, t::MCON), Some("VPWR"));
        drawing.add(Layer::Li1, Rect::centred(x, y, t::LI_W, t::MCON), Some("VPWR"));
    }

    // gate lines, joins and pads; a line runs from its outermost gate to its pad, or on to the
    // middle where it is joined
    for c in 0..columns {
        let joined = solution.truth(&model::join(c));
        for h in 0..2 {
            let (nb, pb) = if h == 0 { (0, 1) } else { (3, 2) };
            let (n_dev, p_dev) = (at.get(&(nb, c)), at.get(&(pb, c)));
            let Some(first) = n_dev.or(p_dev) else { continue };
            let net = instance.devices[first.device].gate;
            let has_pad = solution.truth(&model::pad(h, c));
            let lo = match (n_dev, p_dev) {
                (Some(_), _) => t::NDIFF_BOTTOM - t::POLY_ENDCAP,
                (None, _) if has_pad => t::PAD_LICON_Y - t::PAD_H / 2,
                (None, Some(p)) => t::PDIFF_TOP - instance.devices[p.device].w * 5 - t::POLY_ENDCAP,
                (None, None) => unreachable!(),
            };
            let hi = if joined {
                t::HALF_H
            } else if p_dev.is_some() {
                t::PDIFF_TOP + t::POLY_ENDCAP
            } else if has_pad {
                t::PAD_LICON_Y + t::PAD_H / 2
            } else {
                return Err(format!("column {c}: a gate line in half {h} has no pad and no join"));
            };
            let (y0, y1) = if h == 0 { (lo, hi) } else { (t::mirror(hi), t::mirror(lo)) };
            let x = d.gate_x[c];
            drawing.add(Layer::Poly, Rect::new(x - t::GATE_L / 2, y0, x + t::GATE_L / 2, y1), Some(net_name(net)));
            if has_pad {
                let shift = solution.truth(&model::shift(h, c, true)) as i64 - solution.truth(&model::shift(h, c, false)) as i64;
                let px = x + shift * t::PAD_SHIFT;
                let py = y_in_half(h, t::PAD_LICON_Y);
                let name = net_name(net);
                drawing.add(Layer::Poly, Rect::centred(px, py, t::PAD_W, t::PAD_H), Some(name));
                drawing.add(Layer::Licon, Rect::centred(px, py, t::LICON, t::LICON), Some(name));
                let level_y = t::LEVELS[t::CHANNEL_LEVEL[h]];
                let li = Rect::centred(px, py, t::PAD_LI_W, t::LICON).union(&Rect::centred(x, level_y, t::LI_W, t::LI_W));
                drawing.add(Layer::Li1, li, Some(name));
            }
        }
    }

    // routing: every point of a net, joined to its neighbours of the same net
    let line_x = |v: usize| if v % 2 == 0 { d.slot_x[v / 2] } else { d.gate_x[v / 2] };
    let lines = 2 * columns + 1;
    for &n in &instance.signal_nets() {
        let name = net_name(n);
        for layer in 0..2 {
            let (draw_layer, w) = if layer == 0 { (Layer::Li1, t::LI_W) } else { (Layer::Met1, t::M1_W) };
            let on = |v: usize, l: usize| v < lines && model::has_point(layer, v, l) && solution.truth(&model::point(layer, v, l, n));
            for v in 0..lines {
                for l in 0..t::LEVELS.len() {
                    if !on(v, l) {
                        continue;
                    }
                    let (x, y) = (line_x(v), t::LEVELS[l]);
                    drawing.add(draw_layer, Rect::centred(x, y, w, w), Some(name));
                    for (u, m) in model::neighbours(lines, layer, v, l) {
                        if (u, m) > (v, l) && on(u, m) {
                            let (x2, y2) = (line_x(u), t::LEVELS[m]);
                            drawing.add(draw_layer, Rect::new(x - w / 2, y - w / 2, x2 + w / 2, y2 + w / 2), Some(name));
                        }
                    }
                    // four points of one net in a square are filled, so no hole is left
                    let step = 1;
                    for m in model::level_neighbours(layer, l) {
                        if m > l && on(v, m) && on(v + step, l) && on(v + step, m) {
                            drawing.add(draw_layer, Rect::new(x - w / 2, y - w / 2, line_x(v + step) + w / 2, t::LEVELS[m] + w / 2), Some(name));
                        }
                    }
                }
            }
        }
        for v in 0..lines {
            for &l in &t::MET1_LEVELS {
                if solution.truth(&model::mcon(v, l, n)) {
                    let (x, y) = (line_x(v), t::LEVELS[l]);
                    drawing.add(Layer::Mcon, Rect::centred(x, y, t::MCON, t::MCON), Some(name));
                    drawing.add(
                        Layer::Met1,
                        Rect::centred(x, y, t::MCON + 2 * t::M1_MCON_ENC2, t::MCON + 2 * t::M1_MCON_ENC),
                        Some(name),
                    );
                }
            }
        }
    }
    // A contact's li1 reaches a little past its last level. A wire that leaves that level along
    // the band and then turns past the contact would leave a notch under li.3 between the two,
    // so the wire is widened to the contact's extent where it is the shorter, and so is the rest
    // of its run along the level, to avoid moving the notch to the next turn.
    let mut extents: Vec<(Rect, String)> = straps.clone();
    loop {
        let mut widened = false;
        for shape in drawing.shapes.iter_mut() {
            let r = shape.rect;
            if shape.layer != Layer::Li1 || r.height() != t::LI_W || r.width() <= t::LI_W {
                continue;
            }
            for (extent, net) in &extents {
                if shape.net.as_deref() != Some(net.as_str()) || !(extent.x0 < r.x1 && r.x0 < extent.x1 && extent.y0 <= r.y1 && r.y0 <= extent.y1) {
                    continue;
                }
                if extent.y1 > shape.rect.y1 && extent.y1 - r.y1 < t::LI_SPACE {
                    shape.rect.y1 = extent.y1;
                }
                if extent.y0 < shape.rect.y0 && r.y0 - extent.y0 < t::LI_SPACE {
                    shape.rect.y0 = extent.y0;
                }
            }
            if shape.rect != r {
                extents.push((shape.rect, shape.net.clone().unwrap_or_default()));
                widened = true;
            }
        }
        if !widened {
            break;
        }
    }

    // stubs from the outermost lines out to the platform tracks of the access points
    for &n in &instance.signal_nets() {
        if !instance.nets[n].pin {
            continue;
        }
        for k in 0..d.sites {
            let x = t::platform_x(k);
            let Some(model::Cover::Stub(v)) = model::li1_cover(d.sites, lines, x) else { continue };
            for &l in &t::ACCESS_LEVELS {
                if solution.truth(&model::access(n, k as usize, l)) {
                    let (x0, y) = (line_x(v), t::LEVELS[l]);
                    drawing.add(Layer::Li1, Rect::centred(x, y, t::MCON, t::LI_W).union(&Rect::centred(x0, y, t::LI_W, t::LI_W)), Some(net_name(n)));
                }
            }
        }
    }
    check_metal_area(&drawing.shapes)?;
    let gate_area = drawn_gate_area(&drawing.shapes);

    // labels and pins
    let mut labels = Vec::new();
    let mut pins = Vec::new();
    for port in &netlist.ports {
        let name = port.name.as_str();
        match name {
            "VGND" => {
                for (_, rect) in rails.iter().filter(|(net, _)| *net == name) {
                    labels.push(Label { layer: LabelLayer::Met1, text: name.into(), rect: Rect::centred(t::SITE_W / 2, rect.y0 + t::RAIL_HALF, t::MCON, t::MCON) });
                }
                pins.push(Pin { name: name.into(), direction: "INOUT".into(), usage: PinUse::Ground, antenna_gate_area: None });
            }
            "VPWR" => {
                for (_, rect) in rails.iter().filter(|(net, _)| *net == name) {
                    labels.push(Label { layer: LabelLayer::Met1, text: name.into(), rect: Rect::centred(t::SITE_W / 2, rect.y0 + t::RAIL_HALF, t::MCON, t::MCON) });
                }
                pins.push(Pin { name: name.into(), direction: "INOUT".into(), usage: PinUse::Power, antenna_gate_area: None });
            }
            "VNB" => {
                labels.push(Label { layer: LabelLayer::Pwell, text: name.into(), rect: Rect::centred(t::SITE_W / 2, 0, t::MCON, t::MCON) });
                pins.push(Pin { name: name.into(), direction: "INOUT".into(), usage: PinUse::Ground, antenna_gate_area: None });
            }
            "VPB" => {
                labels.push(Label { layer: LabelLayer::Nwell, text: name.into(), rect: Rect::centred(t::SITE_W / 2, t::HALF_H, t::MCON, t::MCON) });
                pins.push(Pin { name: name.into(), direction: "INOUT".into(), usage: PinUse::Power, antenna_gate_area: None });
            }
            _ => {
                let net = instance.net(name).ok_or(format!("port {name} has no net"))?;
                let rect = access_rect(instance, solution, &d, &drawing.shapes, net).ok_or(format!("pin {name} has no access point in the solution"))?;
                labels.push(Label { layer: LabelLayer::Li1, text: name.into(), rect });
                let input = port.direction == Direction::Input;
                let area = gate_area.get(name).copied().unwrap_or(0);
                pins.push(Pin {
                    name: name.into(),
                    direction: if input { "INPUT".into() } else { "OUTPUT".into() },
                    usage: PinUse::Signal,
                    antenna_gate_area: if input { Some(area as f64 / 1e6) } else { None },
                });
            }
        }
    }

    Ok(Layout { cell: instance.cell.clone(), width, height: t::CELL_H, shapes: drawing.shapes, labels, pins })
}

/// A label box on the pin's li1 at its first access point, checked against the drawn li1.
fn access_rect(instance: &Instance, solution: &Solution, d: &Decisions, shapes: &[Shape], net: usize) -> Option<Rect> {
    let name = &instance.nets[net].name;
    for k in 0..d.sites {
        for &l in &t::ACCESS_LEVELS {
            if !solution.truth(&model::access(net, k as usize, l)) {
                continue;
            }
            let spot = Rect::centred(t::platform_x(k), t::LEVELS[l], t::MCON, t::MCON);
            let covered = shapes.iter().any(|s| {
                s.layer == Layer::Li1
                    && s.net.as_deref() == Some(name.as_str())
                    && s.rect.x0 <= spot.x0
                    && spot.x1 <= s.rect.x1
                    && s.rect.y0 <= spot.y0
                    && spot.y1 <= s.rect.y1
            });
            if covered {
                return Some(spot);
            }
        }
    }
    None
}

/// Gate area in nm² on each poly net, as drawn: poly over diffusion.
fn drawn_gate_area(shapes: &[Shape]) -> BTreeMap<&str, i64> {
    let mut gates: BTreeMap<&str, Vec<Rect>> = BTreeMap::new();
    for poly in shapes.iter().filter(|s| s.layer == Layer::Poly) {
        let Some(net) = poly.net.as_deref() else { continue };
        for diff in shapes.iter().filter(|s| s.layer == Layer::Diff) {
            if let Some(gate) = poly.rect.intersection(&diff.rect) {
                gates.entry(net).or_default().push(gate);
            }
        }
    }
    gates.into_iter().map(|(net, rects)| (net, union_area(&rects))).collect()
}

/// Every met1 piece away from the rails must meet m1.6.
fn check_metal_area(shapes: &[Shape]) -> Result<(), String> {
    let metal: Vec<&Shape> = shapes.iter().filter(|s| s.layer == Layer::Met1).collect();
    let mut group: Vec<usize> = (0..metal.len()).collect();
    fn find(group: &mut Vec<usize>, i: usize) -> usize {
        let mut r = i;
        while group[r] != r {
            r = group[r];
        }
        group[i] = r;
        r
    }
    for i in 0..metal.len() {
        for j in i + 1..metal.len() {
            if metal[i].rect.touches(&metal[j].rect) {
                let (a, b) = (find(&mut group, i), find(&mut group, j));
                group[a] = b;
            }
        }
    }
    let mut pieces: BTreeMap<usize, Vec<Rect>> = BTreeMap::new();
    for i in 0..metal.len() {
        let r = find(&mut group, i);
        pieces.entry(r).or_default().push(metal[i].rect);
    }
    for rects in pieces.values() {
        let area = union_area(rects);
        if area < t::M1_AREA_NM2 {
            let r = rects[0];
            return Err(format!("met1 piece at ({}, {}) nm has {} nm², under m1.6", r.x0, r.y0, area));
        }
    }
    Ok(())
}

pub fn union_area(rects: &[Rect]) -> i64 {
    let xs: BTreeSet<i64> = rects.iter().flat_map(|r| [r.x0, r.x1]).collect();
    let ys: BTreeSet<i64> = rects.iter().flat_map(|r| [r.y0, r.y1]).collect();
    let (xs, ys): (Vec<i64>, Vec<i64>) = (xs.into_iter().collect(), ys.into_iter().collect());
    let mut area = 0;
    for i in 0..xs.len().saturating_sub(1) {
        for j in 0..ys.len().saturating_sub(1) {
            let cell = Rect::new(xs[i], ys[j], xs[i + 1], ys[j + 1]);
            if rects.iter().any(|r| r.x0 <= cell.x0 && cell.x1 <= r.x1 && r.y0 <= cell.y0 && cell.y1 <= r.y1) {
                area += cell.area();
            }
        }
    }
    area
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn union_area_counts_overlap_once() {
        let a = Rect::new(0, 0, 100, 100);
        let b = Rect::new(50, 0, 150, 100);
        assert_eq!(union_area(&[a, b]), 15_000);
        assert_eq!(union_area(&[b, a]), 15_000);
        assert_eq!(union_area(&[]), 0);
    }

    #[test]
    fn nfet_licons_stay_inside_their_band() {
        assert_eq!(licon_rows(0, 650), vec![420]);
        assert_eq!(licon_rows(3, 650), vec![t::mirror(420)]);
        assert_eq!(licon_rows(1, 1000).len(), 3);
        assert!(licon_rows(0, 420).len() == 1);
    }

    #[test]
    fn gate_area_is_poly_over_diffusion() {
        let shape = |layer, rect, net: Option<&str>| Shape { layer, rect, net: net.map(String::from) };
        let shapes = [
            shape(Layer::Diff, Rect::new(0, 235, 1000, 885), None),
            shape(Layer::Poly, Rect::new(400, 105, 550, 2615), Some("A")),
            shape(Layer::Poly, Rect::new(700, 105, 850, 800), Some("B")),
            shape(Layer::Poly, Rect::new(1200, 105, 1350, 2615), Some("C")),
        ];
        let area = drawn_gate_area(&shapes);
        assert_eq!(area["A"], 150 * 650);
        assert_eq!(area["B"], 150 * 565);
        assert!(!area.contains_key("C"));
    }

    #[test]
    fn lone_met1_pad_is_refused() {
        let pad = Shape { layer: Layer::Met1, rect: Rect::centred(0, 0, 290, 230), net: Some("A".into()) };
        assert!(check_metal_area(&[pad.clone()]).is_err());
        let wire = Shape { layer: Layer::Met1, rect: Rect::new(-70, 0, 70, 400), net: Some("A".into()) };
        assert!(check_metal_area(&[pad, wire]).is_ok());
    }
}
