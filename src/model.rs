//! SMT-LIB2 model of placement and in-cell routing on a grid, at one width W in sites.
//!
//! Devices sit in four bands (lower nfet, lower pfet, upper pfet, upper nfet) and in gate
//! columns on a fixed pitch shared by all bands, so every x in the model is a constant of W.
//! Node slot s lies left of column s. The routing grid has a vertical line at every slot and
//! every gate column, and a horizontal line at every level of the template.
//! A net holds li1 and met1 points on that grid; two points of one net next to each other are
//! always drawn joined, and every point of a net falls in rank towards one root, which keeps the
//! net in one piece.

use crate::instance::{Instance, NetKind};
use crate::template as t;
use std::fmt::Write;
use std::collections::{BTreeMap, BTreeSet};

/// Constraint groups of the model, in the order they are written.
pub const GROUPS: [&str; 17] = [
    "width", "placement", "diffusion", "contacts", "breaks", "poly", "pads", "symmetry", "terminals",
    "occupancy", "spacing", "crowding", "cuts", "stubs", "ends", "partitions", "pins",
];

/// Which constraint groups go into the model.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Options {
    /// Only placement, poly and pads: a relaxation whose unsat answer bounds W from below.
    pub placement_only: bool,
    /// Groups left out, for study only: a model without a group is a relaxation, and its
    /// answers may break the rules of that group.
    pub dropped: Vec<String>,
}

impl Options {
    fn keeps(&self, group: &str) -> bool {
        !self.dropped.iter().any(|g| g == group)
    }
}

impl Default for Options {
    fn default() -> Self {
        Options { placement_only: false, dropped: Vec::new() }
    }
}

/// Declarations go ahead of every assertion, so a constraint may name a variable declared later.
struct Smt {
    decls: String,
    text: String,
}

impl Smt {
    fn boolean(&mut self, name: &str) {
        writeln!(self.decls, "(declare-const {name} Bool)").unwrap();
    }

    fn assert(&mut self, expr: &str) {
        if expr != "true" {
            writeln!(self.text, "(assert {expr})").unwrap();
        }
    }

    fn define(&mut self, name: &str, expr: &str) {
        self.boolean(name);
        self.assert(&format!("(= {name} {expr})"));
    }

    fn comment(&mut self, text: &str) {
        writeln!(self.text, "; {text}").unwrap();
    }
}

fn or(terms: &[String]) -> String {
    let terms: Vec<&String> = terms.iter().filter(|t| *t != "false").collect();
    if terms.iter().any(|t| *t == "true") {
        return "true".into();
    }
    match terms.len() {
        0 => "false".into(),
        1 => terms[0].clone(),
        _ => format!("(or {})", terms.iter().map(|t| t.as_str()).collect::<Vec<_>>().join(" ")),
    }
}

fn and(terms: &[String]) -> String {
    let terms: Vec<&String> = terms.iter().filter(|t| *t != "true").collect();
    if terms.iter().any(|t| *t == "false") {
        return "false".into();
    }
    match terms.len() {
        0 => "true".into(),
        1 => terms[0].clone(),
        _ => format!("(and {})", terms.iter().map(|t| t.as_str()).collect::<Vec<_>>().join(" ")),
    }
}

fn not(term: &str) -> String {
    match term {
        "true" => "false".into(),
        "false" => "true".into(),
        _ => format!("(not {term})"),
    }
}

fn implies(a: &str, b: &str) -> String {
    match (a, b) {
        ("false", _) | (_, "true") => "true".into(),
        ("true", _) => b.into(),
        _ => format!("(=> {a} {b})"),
    }
}

fn at_most_one(terms: &[String]) -> Option<String> {
    let terms: Vec<&String> = terms.iter().filter(|t| *t != "false").collect();
    if terms.len() < 2 {
        None
    } else {
        Some(format!("((_ at-most 1) {})", terms.iter().map(|t| t.as_str()).collect::<Vec<_>>().join(" ")))
    }
}

// variable names, read back by the drawing
pub fn place(device: usize, band: usize, column: usize) -> String {
    format!("pl_{device}_{band}_{column}")
}
pub fn flip(device: usize) -> String {
    format!("fl_{device}")
}
pub fn occupied(band: usize, column: usize) -> String {
    format!("oc_{band}_{column}")
}
pub fn node(band: usize, slot: usize, net: usize) -> String {
    format!("nd_{band}_{slot}_{net}")
}
pub fn contact(band: usize, slot: usize) -> String {
    format!("ct_{band}_{slot}")
}
pub fn single(band: usize, slot: usize) -> String {
    format!("sg_{band}_{slot}")
}
pub fn narrow(band: usize, slot: usize) -> String {
    format!("nw_{band}_{slot}")
}

/// The condition under which a contact of a band and slot is drawn as `kind`.
pub fn strap_kind(band: usize, slot: usize, kind: t::Strap) -> String {
    if !t::band_is_p(band) {
        return if kind == t::Strap::Full { "true".into() } else { "false".into() };
    }
    match kind {
        t::Strap::Full => and(&[not(&single(band, slot)), not(&narrow(band, slot))]),
        t::Strap::Single => single(band, slot),
        t::Strap::Narrow => narrow(band, slot),
    }
}
pub fn active(column: usize) -> String {
    format!("ac_{column}")
}
pub fn used(column: usize) -> String {
    format!("us_{column}")
}
pub fn gate_x(column: usize) -> String {
    format!("xg_{column}")
}
pub fn slot_x(slot: usize) -> String {
    format!("xn_{slot}")
}
pub fn line(half: usize, column: usize) -> String {
    format!("ln_{half}_{column}")
}
pub fn gate_net(half: usize, column: usize, net: usize) -> String {
    format!("gn_{half}_{column}_{net}")
}
pub fn join(column: usize) -> String {
    format!("jn_{column}")
}
pub fn pad(half: usize, column: usize) -> String {
    format!("pd_{half}_{column}")
}
/// A pad moved by PAD_SHIFT to the left, or to the right.
pub fn shift(half: usize, column: usize, right: bool) -> String {
    if right { format!("sr_{half}_{column}") } else { format!("sl_{half}_{column}") }
}
/// li1 (layer 0) or met1 (layer 1) of a net at grid line v and a level.
pub fn point(layer: usize, v: usize, level: usize, net: usize) -> String {
    format!("p{layer}_{v}_{level}_{net}")
}
pub fn mcon(v: usize, level: usize, net: usize) -> String {
    format!("mc_{v}_{level}_{net}")
}
pub fn terminal(v: usize, level: usize, net: usize) -> String {
    format!("tm_{v}_{level}_{net}")
}
/// An access point of a pin's net on platform track k at a level.
pub fn access(net: usize, k: usize, level: usize) -> String {
    format!("ap_{net}_{k}_{level}")
}
fn taken(layer: usize, v: usize, level: usize) -> String {
    format!("tk{layer}_{v}_{level}")
}
fn mcon_any(v: usize, level: usize) -> String {
    format!("mca_{v}_{level}")
}
pub fn layer_has_level(layer: usize, level: usize) -> bool {
    layer == 0 || t::MET1_LEVELS.contains(&level)
}

/// Every line carries li1 on every level and met1 on the met1 levels.
pub fn has_point(layer: usize, _v: usize, level: usize) -> bool {
    layer_has_level(layer, level)
}

/// Levels next to `level` on a slot line that a wire may join.
pub fn level_neighbours(layer: usize, level: usize) -> Vec<usize> {
    let mut out = Vec::new();
    if level >= 1 && layer_has_level(layer, level) && layer_has_level(layer, level - 1) && (layer == 0 || level - 1 != 5) {
        out.push(level - 1);
    }
    if level + 1 < t::LEVELS.len() && layer_has_level(layer, level) && layer_has_level(layer, level + 1) && (layer == 0 || level != 5) {
        out.push(level + 1);
    }
    out
}

/// Points next to (v, level) on one layer. A net that holds two neighbours is drawn joined
/// between them. Along a level li1 steps to the next line, met1 to the next slot line.
pub fn neighbours(lines: usize, layer: usize, v: usize, level: usize) -> Vec<(usize, usize)> {
    let mut out = Vec::new();
    if !has_point(layer, v, level) {
        return out;
    }
    let step = 1;
    if v >= step {
        out.push((v - step, level));
    }
    if v + step < lines {
        out.push((v + step, level));
    }
    out.extend(level_neighbours(layer, level).into_iter().map(|l| (v, l)));
    out
}

fn terminal_left(instance: &Instance, device: usize, net: usize) -> String {
    let d = &instance.devices[device];
    match (d.source == net, d.drain == net) {
        (true, true) => "true".into(),
        (true, false) => not(&flip(device)),
        (false, true) => flip(device),
        _ => "false".into(),
    }
}

fn terminal_right(instance: &Instance, device: usize, net: usize) -> String {
    let d = &instance.devices[device];
    match (d.source == net, d.drain == net) {
        (true, true) => "true".into(),
        (true, false) => flip(device),
        (false, true) => not(&flip(device)),
        _ => "false".into(),
    }
}

fn band_of(half: usize, p: bool) -> usize {
    match (half, p) {
        (0, false) => 0,
        (0, true) => 1,
        (_, true) => 2,
        _ => 3,
    }
}

struct Grid<'a> {
    instance: &'a Instance,
    sites: i64,
    columns: usize,
    slots: usize,
    lines: usize,
    levels: usize,
    nets: usize,
    routed: Vec<usize>,
}

impl<'a> Grid<'a> {
    fn new(instance: &'a Instance, sites: i64) -> Grid<'a> {
        let columns = t::columns_for(sites);
        Grid {
            instance,
            sites,
            columns,
            slots: columns + 1,
            lines: 2 * columns + 1,
            levels: t::LEVELS.len(),
            nets: instance.nets.len(),
            routed: instance.signal_nets(),
        }
    }

    /// Every grid point as (layer, line, level), line by line and level by level.
    fn points(&self) -> Vec<(usize, usize, usize)> {
        let mut out = Vec::new();
        for v in 0..self.lines {
            for l in 0..self.levels {
                for layer in 0..2 {
                    if has_point(layer, v, l) {
                        out.push((layer, v, l));
                    }
                }
            }
        }
        out
    }

    fn in_band(&self, band: usize) -> Vec<usize> {
        (0..self.instance.devices.len()).filter(|&i| self.instance.bands(i).contains(&band)).collect()
    }

    /// x of grid line v in nm.
    fn x(&self, v: usize) -> i64 {
        t::line_x(self.sites, v)
    }

    fn signal(&self, n: usize) -> bool {
        self.instance.nets[n].kind == NetKind::Signal
    }

    /// A point's variable, or false where the net can never be.
    fn at(&self, layer: usize, v: usize, level: usize, n: usize) -> String {
        if !has_point(layer, v, level) {
            return "false".into();
        }
        if self.signal(n) || (layer == 0 && v % 2 == 0) { point(layer, v, level, n) } else { "false".into() }
    }

    fn via(&self, v: usize, level: usize, n: usize) -> String {
        if self.signal(n) && v % 2 == 0 && t::MET1_LEVELS.contains(&level) { mcon(v, level, n) } else { "false".into() }
    }

    fn neighbours(&self, layer: usize, v: usize, level: usize) -> Vec<(usize, usize)> {
        neighbours(self.lines, layer, v, level)
    }

    /// Every way a diffusion contact may be drawn, slot by slot: a kind with the condition
    /// that it is drawn so, and for the power net in a pfet band its run to the middle rail.
    fn straps(&self) -> Vec<StrapWay> {
        let mut out = Vec::new();
        for band in 0..4 {
            for s in 0..self.slots {
                for net in 0..self.nets {
                    let strap = and(&[node(band, s, net), contact(band, s)]);
                    for kind in t::STRAPS {
                        let drawn = strap_kind(band, s, kind);
                        if drawn != "false" {
                            out.push(StrapWay { band, v: 2 * s, net, strap: strap.clone(), kind: Some((kind, drawn)) });
                        }
                    }
                    if self.instance.nets[net].kind == NetKind::Power && t::band_is_p(band) {
                        out.push(StrapWay { band, v: 2 * s, net, strap, kind: None });
                    }
                }
            }
        }
        out
    }
}

/// One way a diffusion contact may be drawn. Without a kind it is a supply contact's run to
/// the middle rail.
struct StrapWay {
    band: usize,
    v: usize,
    net: usize,
    strap: String,
    kind: Option<(t::Strap, String)>,
}

/// Every reason that puts a net's li1 on a point: contacts and pads.
struct Terminals {
    reasons: Vec<Vec<Vec<Vec<String>>>>,
}

/// The model of `instance` in a cell of `sites` sites.
pub fn write(instance: &Instance, sites: i64, options: &Options) -> String {
    let mut smt = Smt { decls: String::new(), text: String::new() };
    let grid = Grid::new(instance, sites);

    width(&mut smt, &grid);
    placement(&mut smt, &grid);
    diffusion(&mut smt, &grid);
    contacts(&mut smt, &grid);
    if options.keeps("breaks") {
        breaks(&mut smt, &grid);
    }
    poly(&mut smt, &grid);
    pads(&mut smt, &grid);
    if options.keeps("symmetry") {
        symmetry(&mut smt, &grid);
    }
    if !options.placement_only {
        let terminals = terminals(&mut smt, &grid);
        occupancy(&mut smt, &grid, &terminals);
        let groups: [(&str, &dyn Fn(&mut Smt)); 7] = [
            ("spacing", &|smt| spacing(smt, &grid)),
            ("crowding", &|smt| crowding(smt, &grid)),
            ("cuts", &|smt| cuts(smt, &grid)),
            ("stubs", &|smt| stubs(smt, &grid, &terminals)),
            ("ends", &|smt| ends(smt, &grid)),
            ("partitions", &|smt| partitions(smt, &grid, &terminals)),
            ("pins", &|smt| pins(smt, &grid)),
        ];
        for (name, group) in groups {
            if options.keeps(name) {
                group(&mut smt);
            }
        }
    }

    let part = if options.placement_only { "placement part of the model" } else { "placement and routing model" };
    format!(
        "; {part} of {} at {sites} sites, written by yamuk\n(set-logic ALL)\n{}{}",
        instance.cell, smt.decls, smt.text
    )
}

fn width(smt: &mut Smt, grid: &Grid) {
    writeln!(smt.decls, "(declare-const W Int)").unwrap();
    smt.assert(&format!("(= W {})", grid.sites));
}

/// Each device in one band of its type and one column, at most one device a band and column.
fn placement(smt: &mut Smt, grid: &Grid) {
    smt.comment("placement");
    let instance = grid.instance;
    for i in 0..instance.devices.len() {
        smt.boolean(&flip(i));
        let mut choices = Vec::new();
        for b in instance.bands(i) {
            for c in 0..grid.columns {
                smt.boolean(&place(i, b, c));
                choices.push(place(i, b, c));
            }
        }
        smt.assert(&or(&choices));
        if let Some(e) = at_most_one(&choices) {
            smt.assert(&e);
        }
    }
    for b in 0..4 {
        for c in 0..grid.columns {
            let here: Vec<String> = grid.in_band(b).iter().map(|&i| place(i, b, c)).collect();
            if let Some(e) = at_most_one(&here) {
                smt.assert(&e);
            }
            smt.define(&occupied(b, c), &or(&here));
        }
    }
}

/// Neighbours in a band share their facing terminal.
fn diffusion(smt: &mut Smt, grid: &Grid) {
    smt.comment("diffusion sharing");
    let instance = grid.instance;
    for b in 0..4 {
        let devices = grid.in_band(b);
        for c in 1..grid.columns {
            for &i in &devices {
                for &j in &devices {
                    if i == j {
                        continue;
                    }
                    let (di, dj) = (&instance.devices[i], &instance.devices[j]);
                    let mut common: Vec<usize> = vec![di.source, di.drain];
                    common.retain(|n| *n == dj.source || *n == dj.drain);
                    common.dedup();
                    let both = and(&[place(i, b, c - 1), place(j, b, c)]);
                    let facing: Vec<String> = common
                        .iter()
                        .map(|&n| and(&[terminal_right(instance, i, n), terminal_left(instance, j, n)]))
                        .collect();
                    smt.assert(&implies(&both, &or(&facing)));
                }
            }
        }
    }
}

/// The net on every node slot, and whether it is contacted. A node shared by two devices on a
/// net of its own needs no contact. A contact in a pfet band has its full column of licons or
/// only the one nearest the middle rail.
fn contacts(smt: &mut Smt, grid: &Grid) {
    smt.comment("node slots and contacts");
    let instance = grid.instance;
    for b in 0..4 {
        let devices = grid.in_band(b);
        for s in 0..grid.slots {
            for n in 0..grid.nets {
                let mut terms = Vec::new();
                for &i in &devices {
                    if s >= 1 {
                        let right = terminal_right(instance, i, n);
                        if right != "false" {
                            terms.push(and(&[place(i, b, s - 1), right]));
                        }
                    }
                    if s < grid.columns {
                        let left = terminal_left(instance, i, n);
                        if left != "false" {
                            terms.push(and(&[place(i, b, s), left]));
                        }
                    }
                }
                smt.define(&node(b, s, n), &or(&terms));
            }
            let present: Vec<String> = (0..grid.nets).map(|n| node(b, s, n)).collect();
            let private: Vec<String> =
                (0..grid.nets).filter(|&n| instance.nets[n].private).map(|n| node(b, s, n)).collect();
            let shared_private = if s >= 1 && s < grid.columns {
                and(&[occupied(b, s - 1), occupied(b, s), or(&private)])
            } else {
                "false".into()
            };
            smt.define(&contact(b, s), &and(&[or(&present), not(&shared_private)]));
            if t::band_is_p(b) {
                // fixed licon rows need full-width devices on both sides, and a supply contact
                // runs to the rail anyway, so it is never single
                let mut beside = Vec::new();
                for &i in &devices {
                    if instance.devices[i].w < t::units(t::PDIFF_MAX) {
                        for c in [s.wrapping_sub(1), s] {
                            if c < grid.columns {
                                beside.push(place(i, b, c));
                            }
                        }
                    }
                }
                smt.define(&narrow(b, s), &or(&beside));
                let mut bars = vec![contact(b, s), not(&narrow(b, s))];
                bars.extend((0..grid.nets).filter(|&n| instance.nets[n].kind != NetKind::Signal).map(|n| not(&node(b, s, n))));
                smt.boolean(&single(b, s));
                smt.assert(&implies(&single(b, s), &and(&bars)));
            }
        }
    }
}

/// A strip that ends at slot s and the next one in its band keep difftap.3 between their
/// contacts. On the fixed pitch that takes two empty columns between them.
fn breaks(smt: &mut Smt, grid: &Grid) {
    smt.comment("diffusion breaks");
    let pitch = 2 * t::CONTACT_TO_GATE;
    for b in 0..4 {
        for s in 1..grid.columns {
            for u in s + 1..grid.columns {
                if (u - s) as i64 * pitch >= t::BREAK {
                    break;
                }
                let mut terms = vec![occupied(b, s - 1), occupied(b, u)];
                terms.extend((s..u).map(|c| not(&occupied(b, c))));
                smt.assert(&not(&and(&terms)));
            }
        }
    }
}

/// Gate lines in each half, their nets, and lines that run on through the middle.
fn poly(smt: &mut Smt, grid: &Grid) {
    smt.comment("poly");
    let instance = grid.instance;
    for h in 0..2 {
        for c in 0..grid.columns {
            let (nb, pb) = (band_of(h, false), band_of(h, true));
            smt.define(&line(h, c), &or(&[occupied(nb, c), occupied(pb, c)]));
            for n in 0..grid.nets {
                let terms: Vec<String> = [nb, pb]
                    .iter()
                    .flat_map(|&b| grid.in_band(b).into_iter().map(move |i| (b, i)))
                    .filter(|&(_, i)| instance.devices[i].gate == n)
                    .map(|(b, i)| place(i, b, c))
                    .collect();
                smt.define(&gate_net(h, c, n), &or(&terms));
            }
            for &i in &grid.in_band(nb) {
                for &j in &grid.in_band(pb) {
                    if instance.devices[i].gate != instance.devices[j].gate {
                        smt.assert(&not(&and(&[place(i, nb, c), place(j, pb, c)])));
                    }
                }
            }
        }
    }

    // A joined line crosses both pfet bands to the middle. Where a pfet band has no device in
    // its column, the line passes between the diffusion ends on either side, and one contact
    // pitch is too close for poly.4.
    let over_empty = t::CONTACT_TO_DIFF_EDGE + t::POLY_DIFF_SPACE + t::GATE_L / 2;
    for c in 0..grid.columns {
        smt.boolean(&join(c));
        let same: Vec<String> = (0..grid.nets).map(|n| and(&[gate_net(0, c, n), gate_net(1, c, n)])).collect();
        smt.assert(&implies(&join(c), &and(&[line(0, c), line(1, c), or(&same)])));
        if t::CONTACT_TO_GATE < over_empty {
            for h in 0..2 {
                let pb = band_of(h, true);
                for s in [c, c + 1] {
                    let present: Vec<String> = (0..grid.nets).map(|n| node(pb, s, n)).collect();
                    smt.assert(&not(&and(&[join(c), not(&occupied(pb, c)), or(&present)])));
                }
            }
        }
    }
}

/// Pad centre offsets: shifted left, centred, shifted right.
const SHIFTS: [i64; 3] = [-1, 0, 1];

fn shifted(h: usize, c: usize, k: i64) -> String {
    match k {
        -1 => shift(h, c, false),
        1 => shift(h, c, true),
        _ => and(&[not(&shift(h, c, false)), not(&shift(h, c, true))]),
    }
}

/// Gate-contact pads in the npc channel: centred on the gate or shifted either way, clear of
/// the neighbouring lines (poly.2), of the neighbouring pads (poly.2 and li.3) and of the cell
/// edges.
fn pads(smt: &mut Smt, grid: &Grid) {
    smt.comment("pads");
    let pitch = 2 * t::CONTACT_TO_GATE;
    let pad_line_gap = t::PAD_W / 2 + t::POLY_SPACE + t::GATE_L / 2;
    let pad_pad_gap = (t::PAD_LI_W + t::LI_SPACE).max(t::PAD_W + t::POLY_SPACE);
    let edge = t::PAD_LI_W / 2 + t::LI_SPACE / 2;
    let width = grid.sites * t::SITE_W;
    for h in 0..2 {
        for c in 0..grid.columns {
            let p = pad(h, c);
            let (left, right) = (shift(h, c, false), shift(h, c, true));
            smt.boolean(&p);
            smt.boolean(&left);
            smt.boolean(&right);
            smt.assert(&not(&and(&[left.clone(), right.clone()])));
            smt.assert(&implies(&p, &line(h, c)));
            smt.assert(&implies(&line(h, c), &or(&[p.clone(), and(&[join(c), pad(1 - h, c)])])));
            for k in SHIFTS {
                let here = and(&[p.clone(), shifted(h, c, k)]);
                let centre = grid.x(2 * c + 1) + k * t::PAD_SHIFT;
                if centre - edge < 0 || centre + edge > width {
                    smt.assert(&not(&here));
                }
                if c + 1 < grid.columns {
                    if pitch - k * t::PAD_SHIFT < pad_line_gap {
                        smt.assert(&not(&and(&[here.clone(), line(h, c + 1)])));
                    }
                    for k2 in SHIFTS {
                        if pitch + (k2 - k) * t::PAD_SHIFT < pad_pad_gap {
                            smt.assert(&not(&and(&[here.clone(), pad(h, c + 1), shifted(h, c + 1, k2)])));
                        }
                    }
                }
                if c >= 1 && pitch + k * t::PAD_SHIFT < pad_line_gap {
                    smt.assert(&not(&and(&[here.clone(), line(h, c - 1)])));
                }
            }
        }
    }
}

/// Equal devices of one class, each a list of device indices in order.
pub fn equal_classes(instance: &Instance) -> Vec<Vec<usize>> {
    let mut classes: Vec<Vec<usize>> = Vec::new();
    for (i, d) in instance.devices.iter().enumerate() {
        let key = |e: &crate::instance::Device| (e.p, e.gate, e.source.min(e.drain), e.source.max(e.drain), e.w);
        match classes.iter_mut().find(|class| key(&instance.devices[class[0]]) == key(d)) {
            Some(class) => class.push(i),
            None => classes.push(vec![i]),
        }
    }
    classes
}

/// A layout mirrored left to right, or with its halves exchanged about the middle rail, is the
/// same cell, and so is one with two equal devices swapped. One of each is kept: the first
/// device that has no equal sits in the lower half and in the left half of the columns, and
/// equal devices come in order of band and column.
fn symmetry(smt: &mut Smt, grid: &Grid) {
    smt.comment("symmetry");
    let instance = grid.instance;
    let columns = grid.columns;
    let spots = |i: usize| -> Vec<String> {
        instance.bands(i).iter().flat_map(|&b| (0..columns).map(move |c| place(i, b, c))).collect()
    };
    let classes = equal_classes(instance);
    for class in &classes {
        for pair in class.windows(2) {
            let (first, second) = (spots(pair[0]), spots(pair[1]));
            for p in 0..first.len() {
                for q in 0..=p {
                    smt.assert(&not(&and(&[first[p].clone(), second[q].clone()])));
                }
            }
        }
    }
    let Some(lone) = classes.iter().find(|class| class.len() == 1).map(|class| class[0]) else { return };
    let [lower, upper] = instance.bands(lone);
    for c in 0..columns {
        smt.assert(&not(&place(lone, upper, c)));
        if 2 * c + 1 > columns {
            smt.assert(&not(&place(lone, lower, c)));
        }
    }
}

/// Contacts and pads put their net's li1 on the points they cover.
fn terminals(smt: &mut Smt, grid: &Grid) -> Terminals {
    smt.comment("terminals");
    let mut reasons = vec![vec![vec![Vec::new(); grid.nets]; grid.levels]; grid.lines];
    for way in grid.straps() {
        let (b, v, n) = (way.band, way.v, way.net);
        match &way.kind {
            Some((kind, drawn)) => {
                for l in t::strap_levels(b, *kind) {
                    reasons[v][l][n].push(and(&[way.strap.clone(), drawn.clone()]));
                }
            }
            // a supply contact in a pfet band reaches the middle rail
            None => {
                let rail = t::rail_levels(b).0;
                let (low, high) = if b == 1 { (3, rail) } else { (rail, 10) };
                for l in low..=high {
                    if !reasons[v][l][n].contains(&way.strap) {
                        reasons[v][l][n].push(way.strap.clone());
                    }
                }
            }
        }
    }
    for h in 0..2 {
        let ch = t::CHANNEL_LEVEL[h];
        for c in 0..grid.columns {
            for &n in &grid.routed {
                reasons[2 * c + 1][ch][n].push(and(&[pad(h, c), gate_net(h, c, n)]));
            }
        }
    }
    Terminals { reasons }
}

/// One net a point; supplies only where their contacts are.
fn occupancy(smt: &mut Smt, grid: &Grid, terminals: &Terminals) {
    smt.comment("occupancy");
    for (layer, v, l) in grid.points() {
        let here: Vec<String> = (0..grid.nets).map(|n| grid.at(layer, v, l, n)).collect();
        for n in 0..grid.nets {
            if here[n] == "false" {
                continue;
            }
            smt.boolean(&here[n]);
            let reasons = &terminals.reasons[v][l][n];
            if layer == 1 {
                continue;
            }
            if grid.signal(n) {
                smt.define(&terminal(v, l, n), &or(reasons));
                smt.assert(&implies(&terminal(v, l, n), &here[n]));
            } else {
                smt.assert(&format!("(= {} {})", here[n], or(reasons)));
            }
        }
        if let Some(e) = at_most_one(&here) {
            smt.assert(&e);
        }
        smt.define(&taken(layer, v, l), &or(&here));
    }

    // an mcon joins li1 and met1 of its net on a slot line
    for v in (0..grid.lines).step_by(2) {
        for &l in &t::MET1_LEVELS {
            let vias: Vec<String> = grid.routed.iter().map(|&n| mcon(v, l, n)).collect();
            for &n in &grid.routed {
                smt.boolean(&mcon(v, l, n));
                smt.assert(&implies(&mcon(v, l, n), &and(&[point(0, v, l, n), point(1, v, l, n)])));
            }
            smt.define(&mcon_any(v, l), &or(&vias));
        }
    }
}

/// Neighbouring lines are 0.215 um apart, closer than li.3 and m1.2 allow, so two nets never
/// hold li1 or met1 side by side on a level. Slot lines are 0.43 um apart, which both allow.
fn spacing(smt: &mut Smt, grid: &Grid) {
    smt.comment("spacing");
    for layer in 0..2 {
        for l in 0..grid.levels {
            if !layer_has_level(layer, l) {
                continue;
            }
            for v in 0..grid.lines - 1 {
                for n in 0..grid.nets {
                    let (a, b) = (grid.at(layer, v, l, n), grid.at(layer, v + 1, l, n));
                    smt.assert(&implies(&and(&[a.clone(), taken(layer, v + 1, l)]), &b));
                    smt.assert(&implies(&and(&[b, taken(layer, v, l)]), &a));
                }
            }
        }
    }
}

/// The li1 of a pfet contact reaches the level under the middle rail, and a supply contact's
/// li1 runs to the rail, so another net keeps off those points of the slot line. A pad's li1 is
/// wider than a point, and a shifted one reaches within li.3 of the next gate line.
fn crowding(smt: &mut Smt, grid: &Grid) {
    smt.comment("crowding");
    for way in grid.straps() {
        let (b, v, n, strap) = (way.band, way.v, way.net, &way.strap);
        match &way.kind {
            Some((kind, drawn)) => {
                for l in t::strap_crowded_levels(b, *kind) {
                    smt.assert(&implies(&and(&[strap.clone(), drawn.clone(), taken(0, v, l)]), &grid.at(0, v, l, n)));
                    // a point on the gate line beside it would leave a notch unless the slot
                    // line's point bridges them
                    for w in [v.wrapping_sub(1), v + 1] {
                        if w < grid.lines {
                            smt.assert(&implies(&and(&[strap.clone(), drawn.clone(), taken(0, w, l)]), &taken(0, v, l)));
                        }
                    }
                }
            }
            None => {
                let beyond = t::rail_levels(b).1;
                smt.assert(&implies(&and(&[strap.clone(), taken(0, v, beyond)]), &grid.at(0, v, beyond, n)));
                for w in [v.wrapping_sub(1), v + 1] {
                    if w < grid.lines {
                        smt.assert(&implies(strap, &not(&taken(0, w, beyond))));
                    }
                }
            }
        }
    }

    // a pad shifted towards the next gate line comes within li.3 of that line's point on the
    // channel level, unless the slot line between bridges them
    let pitch = 2 * t::CONTACT_TO_GATE;
    for h in 0..2 {
        let ch = t::CHANNEL_LEVEL[h];
        for c in 0..grid.columns {
            for (k, next) in [(1, c + 1), (-1, c.wrapping_sub(1))] {
                if next >= grid.columns {
                    continue;
                }
                let gap = pitch - t::PAD_LI_W / 2 - t::PAD_SHIFT - t::LI_W / 2;
                if gap >= t::LI_SPACE {
                    continue;
                }
                let between = if k == 1 { 2 * c + 2 } else { 2 * c };
                smt.assert(&implies(
                    &and(&[pad(h, c), shifted(h, c, k), taken(0, 2 * next + 1, ch)]),
                    &taken(0, between, ch),
                ));
            }
        }
    }
}

/// Two mcons on close levels of one slot line are too close whatever their nets, and on
/// neighbouring slot lines their met1 pads need the mcon pitch.
fn cuts(smt: &mut Smt, grid: &Grid) {
    smt.comment("cuts");
    let r = &grid.instance.rules;
    let close = |a: usize, b: usize| (t::LEVELS[a] - t::LEVELS[b]).abs() < 5 * r.mcon_close;
    for v in (0..grid.lines).step_by(2) {
        for &l in &t::MET1_LEVELS {
            for &m in &t::MET1_LEVELS {
                if close(l, m) && m > l {
                    smt.assert(&not(&and(&[mcon_any(v, l), mcon_any(v, m)])));
                }
                if close(l, m) && v + 2 < grid.lines && t::units(grid.x(v + 2) - grid.x(v)) < r.mcon_pitch {
                    smt.assert(&not(&and(&[mcon_any(v, l), mcon_any(v + 2, m)])));
                }
            }
        }
    }
}

/// Every li1 point away from a contact or a pad, and every met1 point, has a neighbour of its
/// net, so that no piece falls under li.6 or m1.6.
fn stubs(smt: &mut Smt, grid: &Grid, terminals: &Terminals) {
    smt.comment("stubs");
    for (layer, v, l) in grid.points() {
        for &n in &grid.routed {
            let mut held: Vec<String> = if layer == 0 {
                grid.neighbours(layer, v, l).iter().map(|&(w, m)| point(layer, w, m, n)).collect()
            } else {
                level_neighbours(1, l).iter().map(|&m| point(1, v, m, n)).collect()
            };
            if layer == 0 {
                held.extend(terminals.reasons[v][l][n].iter().cloned());
            } else {
                // two met1 points side by side meet m1.6 only from a distance
                let left = if v >= 1 { point(1, v - 1, l, n) } else { "false".into() };
                let right = if v + 1 < grid.lines { point(1, v + 1, l, n) } else { "false".into() };
                held.push(and(&[left.clone(), right.clone()]));
                let stub = grid.instance.rules.met1_stub;
                if v >= 1 && t::units(grid.x(v) - grid.x(v - 1)) >= stub {
                    held.push(left);
                }
                if v + 1 < grid.lines && t::units(grid.x(v + 1) - grid.x(v)) >= stub {
                    held.push(right);
                }
            }
            smt.assert(&implies(&point(layer, v, l, n), &or(&held)));
        }
    }
}

/// A wire ends only at a terminal or, for a pin, on an access level, so every other point has
/// two neighbours of its net and no square of four. This keeps stray loops and stubs out.
fn ends(smt: &mut Smt, grid: &Grid) {
    smt.comment("ends");
    for (layer, v, l) in grid.points() {
        for &n in &grid.routed {
            let mut next: Vec<String> =
                grid.neighbours(layer, v, l).iter().map(|&(w, m)| point(layer, w, m, n)).collect();
            next.push(grid.via(v, l, n));
            // two of the ways out, written as one clause for each way: the others hold one
            let next: Vec<String> = next.into_iter().filter(|x| x != "false").collect();
            let mut free = vec![not(&point(layer, v, l, n))];
            if layer == 0 {
                free.push(terminal(v, l, n));
            }
            let single = layer == 0 && grid.instance.nets[n].pin && t::ACCESS_LEVELS.contains(&l);
            let mut all = free.clone();
            all.extend(next.iter().cloned());
            smt.assert(&or(&all));
            if !single {
                for skip in 0..next.len() {
                    let mut clause = free.clone();
                    clause.extend(next.iter().enumerate().filter(|&(i, _)| i != skip).map(|(_, x)| x.clone()));
                    smt.assert(&or(&clause));
                }
            }

            let step = 1;
            if has_point(layer, v, l) && v + step < grid.lines {
                for m in level_neighbours(layer, l) {
                    if m < l {
                        continue;
                    }
                    let square = [(v, l), (v + step, l), (v, m), (v + step, m)];
                    let mut open: Vec<String> = square.iter().map(|&(w, k)| not(&point(layer, w, k, n))).collect();
                    if layer == 0 {
                        open.extend(square.iter().map(|&(w, k)| terminal(w, k, n)));
                    }
                    smt.assert(&or(&open));
                }
            }
        }
    }
}

/// The points next to a region of the grid and outside it, on the net's own neighbours and
/// through its mcons.
fn boundary(grid: &Grid, n: usize, within: &dyn Fn(usize, usize, usize) -> bool) -> Vec<(usize, usize, usize)> {
    let mut out = std::collections::BTreeSet::new();
    for layer in 0..2 {
        for v in 0..grid.lines {
            for l in 0..grid.levels {
                if !has_point(layer, v, l) || !within(layer, v, l) {
                    continue;
                }
                let mut next: Vec<(usize, usize, usize)> =
                    grid.neighbours(layer, v, l).into_iter().map(|(w, m)| (layer, w, m)).collect();
                if grid.via(v, l, n) != "false" {
                    next.push((1 - layer, v, l));
                }
                out.extend(next.into_iter().filter(|&(a, w, m)| !within(a, w, m)));
            }
        }
    }
    out.into_iter().collect()
}

/// A net with terminals on both sides of a region uses a point next to it. The regions are
/// the parts left of each line and below each level, and every band of lines in each half.
/// These cuts follow from connectivity and cost no layout; the runner adds further ones for
/// the regions of the pieces that an answer leaves apart, until every net is in one piece.
fn partitions(smt: &mut Smt, grid: &Grid, terminals: &Terminals) {
    smt.comment("partitions");
    let middle = t::LEVELS.len() / 2;
    let half = |l: usize| usize::from(l >= middle);
    let halves = [(0, middle - 1), (middle, t::LEVELS.len() - 1)];
    // A shape is a region of the grid, and which terminals lie in it is read from the lines
    // and halves it covers (Lines) or from the levels (Levels).
    enum Side {
        Lines,
        Levels,
    }
    let mut shapes: Vec<(Side, Box<dyn Fn(usize, usize, usize) -> bool>)> = Vec::new();
    for k in 0..grid.lines - 1 {
        shapes.push((Side::Lines, Box::new(move |_, v, _| v <= k)));
    }
    for k in 0..grid.levels - 1 {
        shapes.push((Side::Levels, Box::new(move |_, _, l| l <= k)));
    }
    for first in 0..grid.lines {
        for last in first..grid.lines {
            for (low, high) in halves {
                shapes.push((Side::Lines, Box::new(move |_, v, l| first <= v && v <= last && low <= l && l <= high)));
            }
        }
    }
    for &n in &grid.routed {
        // The net has a terminal on line v in half h (tl), or on level l (tv), and it holds a
        // point there (hl, hv). Every shape's sides are read from these.
        let mut terminal_at = vec![vec![false; grid.levels]; grid.lines];
        let mut named = BTreeSet::new();
        let mut feed = |smt: &mut Smt, from: &str, to: String| {
            if named.insert(to.clone()) {
                smt.boolean(&to);
            }
            smt.assert(&implies(from, &to));
        };
        for v in 0..grid.lines {
            for l in 0..grid.levels {
                if !terminals.reasons[v][l][n].is_empty() {
                    terminal_at[v][l] = true;
                    feed(smt, &terminal(v, l, n), format!("tl_{v}_{}_{n}", half(l)));
                    feed(smt, &terminal(v, l, n), format!("tv_{l}_{n}"));
                }
                for layer in 0..2 {
                    if has_point(layer, v, l) {
                        feed(smt, &point(layer, v, l, n), format!("hl_{v}_{}_{n}", half(l)));
                        feed(smt, &point(layer, v, l, n), format!("hv_{l}_{n}"));
                    }
                }
            }
        }
        for (index, (side, within)) in shapes.iter().enumerate() {
            // (kind, inside): terminals and held points on each side of the shape
            let mut sides: BTreeMap<(char, bool), Vec<String>> = BTreeMap::new();
            let mut any_terminal = [false; 2];
            match side {
                Side::Lines => {
                    for v in 0..grid.lines {
                        for (h, &(low, high)) in halves.iter().enumerate() {
                            let inside = within(0, v, low);
                            if (low..=high).any(|l| terminal_at[v][l]) {
                                sides.entry(('t', inside)).or_default().push(format!("tl_{v}_{h}_{n}"));
                                any_terminal[usize::from(inside)] = true;
                            }
                            sides.entry(('h', inside)).or_default().push(format!("hl_{v}_{h}_{n}"));
                        }
                    }
                }
                Side::Levels => {
                    for l in 0..grid.levels {
                        let inside = within(0, 0, l);
                        if (0..grid.lines).any(|v| terminal_at[v][l]) {
                            sides.entry(('t', inside)).or_default().push(format!("tv_{l}_{n}"));
                            any_terminal[usize::from(inside)] = true;
                        }
                        sides.entry(('h', inside)).or_default().push(format!("hv_{l}_{n}"));
                    }
                }
            }
            let boundary = boundary(grid, n, within.as_ref());
            // a held point on one side and a terminal on the other: the net crosses
            for (inside, tag) in [(true, "pi"), (false, "po")] {
                if !any_terminal[usize::from(!inside)] {
                    continue;
                }
                let (held, term) = (format!("{tag}h_{index}_{n}"), format!("{tag}t_{index}_{n}"));
                for name in &sides[&('h', inside)] {
                    feed(smt, name, held.clone());
                }
                for name in &sides[&('t', !inside)] {
                    feed(smt, name, term.clone());
                }
                let mut cut = vec![not(&held), not(&term)];
                cut.extend(boundary.iter().map(|&(layer, v, l)| point(layer, v, l, n)));
                smt.assert(&or(&cut));
            }
        }
    }
}

/// The routing graph of every routed net, for the runner's connectivity check: the points, the
/// pairs that are drawn joined when both are of the net, the mcons that join the two layers and
/// the terminals.
pub fn graph(instance: &Instance, sites: i64) -> serde_json::Value {
    let grid = Grid::new(instance, sites);
    let mut nets = Vec::new();
    for &n in &grid.routed {
        let mut points = Vec::new();
        let mut joins = Vec::new();
        let mut vias = Vec::new();
        let mut ends = Vec::new();
        for layer in 0..2 {
            for v in 0..grid.lines {
                for l in 0..grid.levels {
                    if !has_point(layer, v, l) {
                        continue;
                    }
                    points.push(point(layer, v, l, n));
                    if layer == 0 {
                        ends.push(serde_json::json!([terminal(v, l, n), point(0, v, l, n)]));
                    }
                    for (w, m) in grid.neighbours(layer, v, l) {
                        if (w, m) > (v, l) {
                            joins.push(serde_json::json!([point(layer, v, l, n), point(layer, w, m, n)]));
                        }
                    }
                    let via = grid.via(v, l, n);
                    if layer == 0 && via != "false" {
                        vias.push(serde_json::json!([via, point(0, v, l, n), point(1, v, l, n)]));
                    }
                }
            }
        }
        nets.push(serde_json::json!({
            "net": instance.nets[n].name,
            "points": points,
            "joins": joins,
            "vias": vias,
            "terminals": ends,
        }));
    }
    serde_json::json!({ "cell": instance.cell, "width": sites, "nets": nets })
}

/// How a pin's li1 covers the router's mcon on platform track x: a point of the net on a line
/// at x, two joined points on the lines either side of x, or a stub drawn out from the first or
/// last line to x, where no other li1 of the cell lies.
#[derive(Clone, Debug, PartialEq, Eq)]
pub enum Cover {
    Line(usize),
    Pair(usize, usize),
    Stub(usize),
}

impl Cover {
    pub fn lines(&self) -> Vec<usize> {
        match *self {
            Cover::Line(v) | Cover::Stub(v) => vec![v],
            Cover::Pair(v, w) => vec![v, w],
        }
    }
}

pub fn li1_cover(sites: i64, lines: usize, x: i64) -> Option<Cover> {
    let at = |v: usize| t::line_x(sites, v);
    let last = lines.checked_sub(1)?;
    if let Some(v) = (0..lines).find(|&v| at(v) == x) {
        return Some(Cover::Line(v));
    }
    if let Some(v) = (0..last).find(|&v| at(v) < x && x < at(v + 1)) {
        return Some(Cover::Pair(v, v + 1));
    }
    // a stub keeps half of li.3 from the cell edge, as every inner shape does
    let edge = t::MCON / 2 + t::LI_SPACE / 2;
    let width = sites * t::SITE_W;
    if x < at(0) && x - edge >= 0 && at(0) - x < t::CONTACT_TO_GATE {
        return Some(Cover::Stub(0));
    }
    if x > at(last) && x + edge <= width && x - at(last) < t::CONTACT_TO_GATE {
        return Some(Cover::Stub(last));
    }
    None
}

/// Every pin has two access points. An access point is a crossing of a vertical platform track
/// with a level on a kit track, where the pin's li1 covers the router's mcon, and the router's
/// mcon, its met1 pad and a via fit clear of every met1 and mcon of the cell, the pin's own
/// included. The router's met1 is the via's pad, which encloses the mcon's. The platform tracks
/// lie off the grid lines but in the middle of a cell of odd width, so most access points are
/// joined pairs, and the outermost tracks are reached by stubs.
fn pins(smt: &mut Smt, grid: &Grid) {
    smt.comment("access points");
    let (pad_x, pad_y) = t::ROUTER_PAD_HALF;
    let met1_reach = (pad_x + t::M1_SPACE + t::M1_W / 2, pad_y + t::M1_SPACE + t::M1_W / 2);
    let mcon_pad = (t::MCON / 2 + t::M1_MCON_ENC2, t::MCON / 2 + t::M1_MCON_ENC);
    let mcon_reach = (
        (pad_x + t::M1_SPACE + mcon_pad.0).max(t::MCON + t::MCON_SPACE),
        (pad_y + t::M1_SPACE + mcon_pad.1).max(t::MCON + t::MCON_SPACE),
    );
    for &n in &grid.routed {
        if !grid.instance.nets[n].pin {
            continue;
        }
        let mut count = Vec::new();
        for k in 0..grid.sites {
            let x = t::platform_x(k);
            let Some(cover) = li1_cover(grid.sites, grid.lines, x) else { continue };
            for &l in &t::ACCESS_LEVELS {
                let mut terms: Vec<String> = cover.lines().iter().map(|&v| point(0, v, l, n)).collect();
                for v in 0..grid.lines {
                    let dx = (grid.x(v) - x).abs();
                    for &m in &t::MET1_LEVELS {
                        let dy = (t::LEVELS[m] - t::LEVELS[l]).abs();
                        if dx < met1_reach.0 && dy < met1_reach.1 {
                            terms.push(not(&taken(1, v, m)));
                        }
                        if v % 2 == 0 && dx < mcon_reach.0 && dy < mcon_reach.1 {
                            terms.push(not(&mcon_any(v, m)));
                        }
                    }
                }
                let a = access(n, k as usize, l);
                smt.boolean(&a);
                smt.assert(&implies(&a, &and(&terms)));
                count.push(a);
            }
        }
        if count.len() < 2 {
            smt.assert("false");
            continue;
        }
        smt.assert(&format!("((_ pbge 2 {}) {})", vec!["1"; count.len()].join(" "), count.join(" ")));
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::{instance, spec};
    use std::collections::BTreeSet;
    use std::path::Path;

    fn c2_1() -> Instance {
        let netlist = spec::build(Path::new("cells/c2_1.toml")).unwrap();
        instance::from_netlist(&netlist).unwrap()
    }

    fn declared(model: &str) -> BTreeSet<String> {
        model
            .lines()
            .filter_map(|line| line.strip_prefix("(declare-const "))
            .map(|rest| rest.split_whitespace().next().unwrap().to_string())
            .collect()
    }

    #[test]
    fn model_declares_every_name_of_its_routing_graph() {
        let inst = c2_1();
        let names = declared(&write(&inst, 5, &Options::default()));
        let graph = graph(&inst, 5);
        for net in graph["nets"].as_array().unwrap() {
            for key in ["points", "joins", "vias", "terminals"] {
                for entry in net[key].as_array().unwrap() {
                    let listed: Vec<&str> = match entry.as_array() {
                        Some(items) => items.iter().map(|n| n.as_str().unwrap()).collect(),
                        None => vec![entry.as_str().unwrap()],
                    };
                    for name in listed {
                        assert!(names.contains(name), "{key}: {name} is not declared");
                    }
                }
            }
        }
    }

    #[test]
    fn each_width_fixes_its_own_w_and_grid() {
        let inst = c2_1();
        for sites in [4, 5] {
            let model = write(&inst, sites, &Options::default());
            assert!(model.contains(&format!("(assert (= W {sites}))")));
            let columns = t::columns_for(sites);
            assert!(declared(&model).contains(&place(0, 0, columns - 1)));
            assert!(!declared(&model).contains(&place(0, 0, columns)));
        }
    }

    #[test]
    fn platform_tracks_are_covered_on_a_line_by_a_pair_or_by_a_stub() {
        // 5 sites: lines from 0.29 to 2.01 um, 0.215 apart
        let covers: Vec<Option<Cover>> = (0..5).map(|k| li1_cover(5, 9, t::platform_x(k))).collect();
        assert_eq!(
            covers,
            vec![Some(Cover::Stub(0)), Some(Cover::Pair(1, 2)), Some(Cover::Line(4)), Some(Cover::Pair(6, 7)), Some(Cover::Stub(8))]
        );
        // 4 sites: lines from 0.275 to 1.565 um
        assert_eq!(li1_cover(4, 7, t::platform_x(2)), Some(Cover::Pair(4, 5)));
        assert_eq!(li1_cover(4, 7, t::platform_x(3)), Some(Cover::Stub(6)));
        // a track a whole pitch beyond the last line is out of reach
        assert_eq!(li1_cover(4, 5, t::platform_x(3)), None);
        assert_eq!(li1_cover(4, 0, t::platform_x(0)), None);
    }

    #[test]
    fn the_router_pad_is_the_via_pad() {
        assert_eq!(t::ROUTER_PAD_HALF, (160, 130));
        assert!(t::ROUTER_PAD_HALF.0 >= t::MCON / 2 + t::M1_MCON_ENC2 && t::ROUTER_PAD_HALF.1 >= t::MCON / 2 + t::M1_MCON_ENC);
    }

    #[test]
    fn a_dropped_group_is_left_out_and_the_others_stay() {
        let inst = c2_1();
        let full = write(&inst, 5, &Options::default());
        let relaxed = write(&inst, 5, &Options { placement_only: false, dropped: vec!["pins".into()] });
        assert!(full.contains("; access points") && !relaxed.contains("; access points"));
        for group in ["; cuts", "; stubs", "; partitions"] {
            assert!(relaxed.contains(group), "{group}");
        }
        let cuts = write(&inst, 5, &Options { placement_only: false, dropped: vec!["cuts".into()] });
        assert!(declared(&cuts).contains(&mcon(0, 1, 2)), "mcons are declared without the cuts group");
    }
}
