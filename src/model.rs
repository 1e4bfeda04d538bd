//! SMT-LIB2 model of placement and in-cell routing on a grid. The width W in sites is a free
//! 12-bit vector, which the runner fixes for each width it tries. Lengths are in 5 nm units.
//!
//! Devices sit in four bands (lower nfet, lower pfet, upper pfet, upper nfet) and in columns
//! shared by all bands. Node slot s lies left of column s. The routing grid has a vertical line
//! at every slot and every gate column, and a horizontal line at every level of the template.
//! A net holds li1 and met1 points on that grid; two points of one net next to each other are
//! always drawn joined, and every point of a net falls in rank towards one root, which keeps the
//! net in one piece.

use crate::instance::{Instance, NetKind};
use crate::template as t;
use std::fmt::Write;

/// Which constraint groups go into the model.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Options {
    /// Only placement, poly and pads: a relaxation whose unsat answer bounds W from below.
    pub placement_only: bool,
    /// One layout of each mirror pair and each exchange of the halves, equal devices in order.
    pub symmetry: bool,
    /// The falling ranks that hold every net in one piece. A model without them is a relaxation
    /// for study only: its answers may leave a net in pieces.
    pub ranks: bool,
}

impl Default for Options {
    fn default() -> Self {
        Options { placement_only: false, symmetry: true, ranks: true }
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

    fn int(&mut self, name: &str) {
        writeln!(self.decls, "(declare-const {name} (_ BitVec {BITS}))").unwrap();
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

/// Every number in the model is a 12-bit vector: positions in 5 nm units stay under 4096, and
/// bit-vector arithmetic lets z3 solve the model as one SAT problem.
pub const BITS: u32 = 12;

fn num(k: i64) -> String {
    debug_assert!(k >= 0 && k < 1 << BITS, "{k} does not fit the model's bit-vectors");
    format!("(_ bv{k} {BITS})")
}

/// a - b >= c for positions a and b and a distance c.
fn apart(a: &str, b: &str, c: i64) -> String {
    format!("(bvuge {a} (bvadd {b} {}))", num(c))
}

/// a + c fits the cell of W sites.
fn inside(a: &str, c: i64, site: i64) -> String {
    format!("(bvule (bvadd {a} {}) (bvmul {} W))", num(c), num(site))
}

fn count(terms: &[String]) -> String {
    let terms: Vec<String> = terms.iter().map(|t| format!("(ite {t} {} {})", num(1), num(0))).collect();
    if terms.len() == 1 { terms[0].clone() } else { format!("(bvadd {})", terms.join(" ")) }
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
pub fn access(net: usize, track: usize, level: usize) -> String {
    format!("ap_{net}_{track}_{level}")
}
fn taken(layer: usize, v: usize, level: usize) -> String {
    format!("tk{layer}_{v}_{level}")
}
fn mcon_any(v: usize, level: usize) -> String {
    format!("mca_{v}_{level}")
}
fn root(v: usize, level: usize, net: usize) -> String {
    format!("rt_{v}_{level}_{net}")
}
fn on_track(v: usize, track: usize) -> String {
    format!("ot_{v}_{track}")
}
fn far(v: usize, track: usize) -> String {
    format!("fr_{v}_{track}")
}
fn clear(v: usize, track: usize) -> String {
    format!("cl_{v}_{track}")
}
fn spans(v: usize, w: usize, track: usize) -> String {
    format!("sp_{v}_{w}_{track}")
}

pub fn layer_has_level(layer: usize, level: usize) -> bool {
    layer == 0 || t::MET1_LEVELS.contains(&level)
}

/// Grid line v is slot v / 2 when v is even and gate column v / 2 when odd.
pub fn line_x(v: usize) -> String {
    if v % 2 == 0 { slot_x(v / 2) } else { gate_x(v / 2) }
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
    columns: usize,
    slots: usize,
    lines: usize,
    levels: usize,
    nets: usize,
    routed: Vec<usize>,
}

impl Grid<'_> {
    fn in_band(&self, band: usize) -> Vec<usize> {
        (0..self.instance.devices.len()).filter(|&i| self.instance.bands(i).contains(&band)).collect()
    }

    fn live(&self, v: usize) -> String {
        if v == 0 { "true".into() } else { active((v - 1) / 2) }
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
}

/// Every reason that puts a net's li1 on a point: contacts and pads.
struct Terminals {
    reasons: Vec<Vec<Vec<Vec<String>>>>,
}

pub fn write(instance: &Instance, options: &Options) -> String {
    let mut smt = Smt { decls: String::new(), text: String::new() };
    let columns = instance.columns;
    let grid = Grid {
        instance,
        columns,
        slots: columns + 1,
        lines: 2 * columns + 1,
        levels: t::LEVELS.len(),
        nets: instance.nets.len(),
        routed: instance.signal_nets(),
    };

    width(&mut smt, &grid);
    placement(&mut smt, &grid);
    diffusion(&mut smt, &grid);
    contacts(&mut smt, &grid);
    positions(&mut smt, &grid);
    poly(&mut smt, &grid);
    pads(&mut smt, &grid);
    if options.symmetry {
        symmetry(&mut smt, &grid);
    }
    if !options.placement_only {
        let terminals = terminals(&mut smt, &grid);
        occupancy(&mut smt, &grid, &terminals);
        spacing(&mut smt, &grid);
        crowding(&mut smt, &grid);
        cuts(&mut smt, &grid);
        stubs(&mut smt, &grid, &terminals);
        ends(&mut smt, &grid);
        if options.ranks {
            connectivity(&mut smt, &grid);
        }
        pins(&mut smt, &grid);
    }

    let part = if options.placement_only { "placement part of the model" } else { "placement and routing model" };
    format!(
        "; {part} of {}, lengths in 5 nm units, written by yamuk\n(set-logic ALL)\n{}{}",
        instance.cell, smt.decls, smt.text
    )
}

fn width(smt: &mut Smt, grid: &Grid) {
    smt.int("W");
    smt.assert(&format!("(and (bvuge W {}) (bvule W {}))", num(grid.instance.min_sites), num(grid.instance.max_sites)));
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

/// Column and slot x positions from the rule distances.
fn positions(smt: &mut Smt, grid: &Grid) {
    smt.comment("positions");
    let r = &grid.instance.rules;
    let columns = grid.columns;
    for c in 0..columns {
        let any: Vec<String> = (0..4).map(|b| occupied(b, c)).collect();
        smt.define(&used(c), &or(&any));
        // an active column without devices is a routing channel; inactive ones close up at the end
        smt.boolean(&active(c));
        smt.assert(&implies(&used(c), &active(c)));
        if c + 1 < columns {
            smt.assert(&implies(&active(c + 1), &active(c)));
        }
        smt.int(&gate_x(c));
    }
    for s in 0..grid.slots {
        smt.int(&slot_x(s));
    }
    let widest = grid.instance.max_sites * r.site;
    for v in 0..grid.lines {
        smt.assert(&format!("(bvule {} {})", line_x(v), num(widest)));
    }
    smt.assert(&format!("(bvuge {} {})", slot_x(0), num(r.first_contact)));
    let half = r.half_gate_pitch;
    for c in 0..columns {
        let (g, left, right) = (gate_x(c), slot_x(c), slot_x(c + 1));
        smt.assert(&implies(
            &active(c),
            &and(&[apart(&g, &left, half), apart(&right, &g, half), inside(&right, r.first_contact, r.site)]),
        ));
        smt.assert(&implies(&not(&active(c)), &format!("(and (= {g} {left}) (= {right} {left}))")));
    }
    for b in 0..4 {
        for s in 0..grid.slots {
            if s >= 1 {
                smt.assert(&implies(
                    &and(&[contact(b, s), occupied(b, s - 1)]),
                    &apart(&slot_x(s), &gate_x(s - 1), r.contact_to_gate),
                ));
            }
            if s < columns {
                smt.assert(&implies(
                    &and(&[contact(b, s), occupied(b, s)]),
                    &apart(&gate_x(s), &slot_x(s), r.contact_to_gate),
                ));
            }
        }
        // a strip that ends at slot s and the next that starts at slot u keep difftap.3
        for s in 1..columns {
            for u in s + 1..columns {
                let mut terms = vec![occupied(b, s - 1), occupied(b, u)];
                terms.extend((s..u).map(|c| not(&occupied(b, c))));
                smt.assert(&implies(&and(&terms), &apart(&slot_x(u), &slot_x(s), r.break_pitch)));
            }
        }
    }
}

/// Gate lines in each half, their nets, and lines that run on through the middle.
fn poly(smt: &mut Smt, grid: &Grid) {
    smt.comment("poly");
    let instance = grid.instance;
    let r = &instance.rules;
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
            // a line runs through both bands of its half, so it keeps poly.4 from diffusion ends there
            for b in [nb, pb] {
                smt.assert(&implies(
                    &and(&[line(h, c), not(&occupied(b, c)), contact(b, c)]),
                    &apart(&gate_x(c), &slot_x(c), r.gate_over_empty),
                ));
                smt.assert(&implies(
                    &and(&[line(h, c), not(&occupied(b, c)), contact(b, c + 1)]),
                    &apart(&slot_x(c + 1), &gate_x(c), r.gate_over_empty),
                ));
            }
        }
    }
    for c in 0..grid.columns {
        smt.boolean(&join(c));
        let same: Vec<String> = (0..grid.nets).map(|n| and(&[gate_net(0, c, n), gate_net(1, c, n)])).collect();
        smt.assert(&implies(&join(c), &and(&[line(0, c), line(1, c), or(&same)])));
        for b in 0..4 {
            for s in [c, c + 1] {
                let pass = and(&[join(c), not(&occupied(b, c)), contact(b, s)]);
                let gap = if s == c {
                    apart(&gate_x(c), &slot_x(c), r.gate_over_empty)
                } else {
                    apart(&slot_x(c + 1), &gate_x(c), r.gate_over_empty)
                };
                smt.assert(&implies(&pass, &gap));
            }
        }
    }
}

/// Gate-contact pads in the npc channel: centred on the gate or shifted either way, clear of
/// the neighbouring lines (poly.2) and pads (li.3) and of the cell edges.
fn pads(smt: &mut Smt, grid: &Grid) {
    smt.comment("pads");
    let r = &grid.instance.rules;
    let pad_line_gap = r.pad_half_w + r.poly_space + r.gate_half_l;
    let pad_pad_gap = 2 * r.pad_li_half_w + r.li_space;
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
            let centre = pad_centre(h, c, r.pad_shift);
            smt.assert(&implies(
                &p,
                &and(&[
                    format!("(bvuge {centre} {})", num(r.pad_li_half_w + r.edge_li)),
                    inside(&centre, r.pad_li_half_w + r.edge_li, r.site),
                ]),
            ));
            if c + 1 < grid.columns {
                smt.assert(&implies(&and(&[p.clone(), line(h, c + 1)]), &apart(&gate_x(c + 1), &centre, pad_line_gap)));
                smt.assert(&implies(
                    &and(&[p.clone(), pad(h, c + 1)]),
                    &apart(&pad_centre(h, c + 1, r.pad_shift), &centre, pad_pad_gap),
                ));
            }
            if c >= 1 {
                smt.assert(&implies(&and(&[p.clone(), line(h, c - 1)]), &apart(&centre, &gate_x(c - 1), pad_line_gap)));
            }
        }
    }
}

fn pad_centre(h: usize, c: usize, step: i64) -> String {
    format!(
        "(bvsub (bvadd {} (ite {} {} {})) (ite {} {} {}))",
        gate_x(c),
        shift(h, c, true),
        num(step),
        num(0),
        shift(h, c, false),
        num(step),
        num(0)
    )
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
/// device that has no equal sits in the lower half and in the left half of the active columns,
/// and equal devices come in order of band and column.
fn symmetry(smt: &mut Smt, grid: &Grid) {
    smt.comment("symmetry");
    let instance = grid.instance;
    let classes = equal_classes(instance);
    let columns = grid.columns;
    let position = |i: usize| -> String {
        let terms: Vec<String> = instance
            .bands(i)
            .iter()
            .enumerate()
            .flat_map(|(k, &b)| (0..columns).map(move |c| (k, b, c)))
            .map(|(k, b, c)| format!("(ite {} {} {})", place(i, b, c), num((k * columns + c) as i64), num(0)))
            .collect();
        format!("(bvadd {})", terms.join(" "))
    };
    for class in &classes {
        for pair in class.windows(2) {
            smt.assert(&format!("(bvult {} {})", position(pair[0]), position(pair[1])));
        }
    }
    let Some(lone) = classes.iter().find(|class| class.len() == 1).map(|class| class[0]) else { return };
    let lower = instance.bands(lone)[0];
    let choices: Vec<String> = (0..columns).map(|c| place(lone, lower, c)).collect();
    smt.assert(&or(&choices));
    let active: Vec<String> = (0..columns).map(active).collect();
    let column: Vec<String> =
        (0..columns).map(|c| format!("(ite {} {} {})", place(lone, lower, c), num(2 * c as i64), num(0))).collect();
    smt.assert(&format!("(bvult (bvadd {}) {})", column.join(" "), count(&active)));
}

/// Contacts and pads put their net's li1 on the points they cover.
fn terminals(smt: &mut Smt, grid: &Grid) -> Terminals {
    smt.comment("terminals");
    let instance = grid.instance;
    let mut reasons = vec![vec![vec![Vec::new(); grid.nets]; grid.levels]; grid.lines];
    for b in 0..4 {
        for s in 0..grid.slots {
            let v = 2 * s;
            for n in 0..grid.nets {
                let strap = and(&[node(b, s, n), contact(b, s)]);
                for kind in t::STRAPS {
                    let drawn = strap_kind(b, s, kind);
                    if drawn == "false" {
                        continue;
                    }
                    for l in t::strap_levels(b, kind) {
                        reasons[v][l][n].push(and(&[strap.clone(), drawn.clone()]));
                    }
                }
                // a supply contact in a pfet band reaches the middle rail
                if instance.nets[n].kind == NetKind::Power && t::band_is_p(b) {
                    let rail = t::rail_levels(b).0;
                    let (low, high) = if b == 1 { (3, rail) } else { (rail, 10) };
                    for l in low..=high {
                        if !reasons[v][l][n].contains(&strap) {
                            reasons[v][l][n].push(strap.clone());
                        }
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

/// One net a point; supplies only where their contacts are; nothing on the lines of columns
/// that are not active.
fn occupancy(smt: &mut Smt, grid: &Grid, terminals: &Terminals) {
    smt.comment("occupancy");
    for v in 0..grid.lines {
        for l in 0..grid.levels {
            for layer in 0..2 {
                if !has_point(layer, v, l) {
                    continue;
                }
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
                smt.assert(&implies(&not(&grid.live(v)), &not(&taken(layer, v, l))));
            }
        }
    }
}

/// Neighbouring lines are at most 0.215 um apart, closer than li.3 allows, so two nets never
/// hold li1 side by side on a level. Slot lines are 0.36 um apart at least, which li.3 and m1.2
/// allow.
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
/// wider than a point: a point of another net two lines away on the channel level needs a
/// bridge of the pad's net between them, unless it is a pad itself.
fn crowding(smt: &mut Smt, grid: &Grid) {
    smt.comment("crowding");
    let instance = grid.instance;
    for b in 0..4 {
        for s in 0..grid.slots {
            let v = 2 * s;
            for n in 0..grid.nets {
                let strap = and(&[node(b, s, n), contact(b, s)]);
                for kind in t::STRAPS {
                    let drawn = strap_kind(b, s, kind);
                    if drawn == "false" {
                        continue;
                    }
                    for l in t::strap_crowded_levels(b, kind) {
                        smt.assert(&implies(&and(&[strap.clone(), drawn.clone(), taken(0, v, l)]), &grid.at(0, v, l, n)));
                        // a point on the gate line beside it would leave a notch unless the
                        // slot line's point bridges them
                        for w in [v.wrapping_sub(1), v + 1] {
                            if w < grid.lines {
                                smt.assert(&implies(&and(&[strap.clone(), drawn.clone(), taken(0, w, l)]), &taken(0, v, l)));
                            }
                        }
                    }
                }
                if instance.nets[n].kind == NetKind::Power && t::band_is_p(b) {
                    let beyond = t::rail_levels(b).1;
                    smt.assert(&implies(&and(&[strap.clone(), taken(0, v, beyond)]), &grid.at(0, v, beyond, n)));
                    for w in [v.wrapping_sub(1), v + 1] {
                        if w < grid.lines {
                            smt.assert(&implies(&strap, &not(&taken(0, w, beyond))));
                        }
                    }
                }
            }
        }
    }
    for h in 0..2 {
        let ch = t::CHANNEL_LEVEL[h];
        for c in 0..grid.columns {
            for (next, between) in [(c + 1, c + 1), (c.wrapping_sub(1), c)] {
                if next >= grid.columns {
                    continue;
                }
                smt.assert(&implies(
                    &and(&[pad(h, c), taken(0, 2 * next + 1, ch), not(&taken(0, 2 * between, ch))]),
                    &pad(h, next),
                ));
            }
        }
    }
}

/// An mcon joins li1 and met1 of its net on a slot line. Two mcons on close levels of one slot
/// line are too close whatever their nets, and on neighbouring slot lines their met1 pads need
/// the mcon pitch.
fn cuts(smt: &mut Smt, grid: &Grid) {
    smt.comment("cuts");
    let r = &grid.instance.rules;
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
    let close = |a: usize, b: usize| (t::LEVELS[a] - t::LEVELS[b]).abs() < 5 * r.mcon_close;
    for v in (0..grid.lines).step_by(2) {
        for &l in &t::MET1_LEVELS {
            for &m in &t::MET1_LEVELS {
                if close(l, m) && m > l {
                    smt.assert(&not(&and(&[mcon_any(v, l), mcon_any(v, m)])));
                }
                if close(l, m) && v + 2 < grid.lines {
                    let both = and(&[mcon_any(v, l), mcon_any(v + 2, m)]);
                    smt.assert(&implies(&both, &apart(&line_x(v + 2), &line_x(v), r.mcon_pitch)));
                }
            }
        }
    }
}

/// Every li1 point away from a contact or a pad, and every met1 point, has a neighbour of its
/// net, so that no piece falls under li.6 or m1.6.
fn stubs(smt: &mut Smt, grid: &Grid, terminals: &Terminals) {
    smt.comment("stubs");
    for v in 0..grid.lines {
        for l in 0..grid.levels {
            for layer in 0..2 {
                if !has_point(layer, v, l) {
                    continue;
                }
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
                        if v >= 1 {
                            held.push(and(&[left, apart(&line_x(v), &line_x(v - 1), grid.instance.rules.met1_stub)]));
                        }
                        if v + 1 < grid.lines {
                            held.push(and(&[right, apart(&line_x(v + 1), &line_x(v), grid.instance.rules.met1_stub)]));
                        }
                    }
                    smt.assert(&implies(&point(layer, v, l, n), &or(&held)));
                }
            }
        }
    }
}

/// A wire ends only at a terminal or, for a pin, on an access level, so every other point has
/// two neighbours of its net and no square of four. This keeps stray loops and stubs out.
fn ends(smt: &mut Smt, grid: &Grid) {
    smt.comment("ends");
    for v in 0..grid.lines {
        for l in 0..grid.levels {
            for layer in 0..2 {
                if !has_point(layer, v, l) {
                    continue;
                }
                for &n in &grid.routed {
                    let mut next: Vec<String> =
                        grid.neighbours(layer, v, l).iter().map(|&(w, m)| point(layer, w, m, n)).collect();
                    next.push(grid.via(v, l, n));
                    let mut pairs = Vec::new();
                    for i in 0..next.len() {
                        for j in i + 1..next.len() {
                            pairs.push(and(&[next[i].clone(), next[j].clone()]));
                        }
                    }
                    if layer == 0 {
                        pairs.push(terminal(v, l, n));
                        if grid.instance.nets[n].pin && t::ACCESS_LEVELS.contains(&l) {
                            pairs.extend(next.iter().cloned());
                        }
                    }
                    smt.assert(&implies(&point(layer, v, l, n), &or(&pairs)));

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
    }
}

/// Depth of the falling ranks: a net reaches every point of its own from the root within this
/// many steps.
pub const DEPTH: usize = 24;

/// Every point of a net is the net's one root or has a parent, a neighbour of the same net one
/// rank lower at least, so all of a net's points hang together. Ranks are written in order
/// encoding (rank at least k) and roots sit where terminals may be.
fn connectivity(smt: &mut Smt, grid: &Grid) {
    smt.comment("connectivity");
    let at_least = |layer: usize, v: usize, l: usize, k: usize| format!("rk{layer}_{v}_{l}_{k}");
    for v in 0..grid.lines {
        for l in 0..grid.levels {
            for layer in 0..2 {
                if !has_point(layer, v, l) {
                    continue;
                }
                for k in 1..DEPTH {
                    smt.boolean(&at_least(layer, v, l, k));
                    if k > 1 {
                        smt.assert(&implies(&at_least(layer, v, l, k), &at_least(layer, v, l, k - 1)));
                    }
                }
            }
        }
    }
    // lower(a, b): the rank of point a is below that of point b
    let mut lower_done = std::collections::BTreeSet::new();
    let mut lower = |smt: &mut Smt, a: (usize, usize, usize), b: (usize, usize, usize)| -> String {
        let name = format!("lt_{}_{}_{}_{}_{}_{}", a.0, a.1, a.2, b.0, b.1, b.2);
        if lower_done.insert(name.clone()) {
            smt.boolean(&name);
            smt.assert(&implies(&name, &at_least(b.0, b.1, b.2, 1)));
            for k in 1..DEPTH {
                let next = if k + 1 < DEPTH { at_least(b.0, b.1, b.2, k + 1) } else { "false".into() };
                smt.assert(&implies(&and(&[name.clone(), at_least(a.0, a.1, a.2, k)]), &next));
            }
        }
        name
    };
    let candidate = |v: usize, l: usize| -> bool {
        if v % 2 == 0 { (0..4).any(|b| t::STRAPS.iter().any(|&k| t::strap_levels(b, k).contains(&l))) } else { t::CHANNEL_LEVEL.contains(&l) }
    };
    for &n in &grid.routed {
        let mut roots = Vec::new();
        for v in 0..grid.lines {
            for l in 0..grid.levels {
                for layer in 0..2 {
                    if !has_point(layer, v, l) {
                        continue;
                    }
                    let mut parents = Vec::new();
                    for (w, m) in grid.neighbours(layer, v, l) {
                        let below = lower(smt, (layer, w, m), (layer, v, l));
                        parents.push(and(&[point(layer, w, m, n), below]));
                    }
                    let via = grid.via(v, l, n);
                    if via != "false" {
                        let below = lower(smt, (1 - layer, v, l), (layer, v, l));
                        parents.push(and(&[via, below]));
                    }
                    if layer == 0 && candidate(v, l) {
                        let name = root(v, l, n);
                        smt.boolean(&name);
                        smt.assert(&implies(&name, &terminal(v, l, n)));
                        parents.push(name.clone());
                        roots.push(name);
                    }
                    smt.assert(&implies(&point(layer, v, l, n), &or(&parents)));
                }
            }
        }
        if let Some(e) = at_most_one(&roots) {
            smt.assert(&e);
        }
    }
}

/// Every pin has two access points: a platform track crossing one of its li1 points or wires
/// on a track level, with room for the router's mcon, met1 and via clear of other nets' met1.
fn pins(smt: &mut Smt, grid: &Grid) {
    smt.comment("access points");
    let r = &grid.instance.rules;
    let tracks = grid.instance.max_sites as usize;
    for v in 0..grid.lines {
        for k in 0..tracks {
            let at = num(r.platform_x0 + r.site * k as i64);
            let x = line_x(v);
            smt.define(&far(v, k), &or(&[apart(&x, &at, r.access_clear), format!("(bvule (bvadd {x} {}) {at})", num(r.access_clear))]));
            smt.define(&clear(v, k), &or(&[apart(&x, &at, r.access_wire), format!("(bvule (bvadd {x} {}) {at})", num(r.access_wire))]));
            smt.define(&on_track(v, k), &format!("(= {x} {at})"));
            for w in [v + 1, v + 2] {
                if w < grid.lines {
                    smt.define(&spans(v, w, k), &format!("(and (bvule {x} {at}) (bvuge {} {at}))", line_x(w)));
                }
            }
        }
    }
    for &n in &grid.routed {
        if !grid.instance.nets[n].pin {
            continue;
        }
        let mut count = Vec::new();
        for k in 0..tracks {
            for &l in &t::ACCESS_LEVELS {
                let mut reach: Vec<String> = (0..grid.lines).map(|v| and(&[grid.at(0, v, l, n), on_track(v, k)])).collect();
                for v in 0..grid.lines {
                    for (w, _) in grid.neighbours(0, v, l) {
                        if w > v {
                            reach.push(and(&[point(0, v, l, n), point(0, w, l, n), spans(v, w, k)]));
                        }
                    }
                }
                // a pad's li1 is wide enough for the router's mcon where its centre is near the track
                if let Some(h) = t::CHANNEL_LEVEL.iter().position(|&ch| ch == l) {
                    let x = r.platform_x0 + r.site * k as i64;
                    let slack = r.pad_li_half_w - r.li_half_w;
                    for c in 0..grid.columns {
                        let centre = pad_centre(h, c, r.pad_shift);
                        let near = format!(
                            "(and (bvuge {centre} {}) (bvule {centre} {}))",
                            num((x - slack).max(0)),
                            num(x + slack)
                        );
                        reach.push(and(&[pad(h, c), gate_net(h, c, n), near]));
                    }
                }
                let mut terms = vec![format!("(bvugt W {})", num(k as i64)), or(&reach)];
                if layer_has_level(1, l) {
                    for v in 0..grid.lines {
                        terms.push(or(&[clear(v, k), not(&taken(1, v, l)), point(1, v, l, n)]));
                        if v % 2 == 0 {
                            terms.push(or(&[far(v, k), not(&mcon_any(v, l)), mcon(v, l, n)]));
                        }
                        // points side by side on a level are one net, so two taken ones are a wire
                        if v + 1 < grid.lines {
                            let passing = and(&[spans(v, v + 1, k), taken(1, v, l), taken(1, v + 1, l)]);
                            terms.push(implies(&passing, &point(1, v, l, n)));
                        }
                    }
                }
                for m in [l.wrapping_sub(1), l + 1] {
                    if t::MET1_LEVELS.contains(&m) {
                        for v in (0..grid.lines).step_by(2) {
                            terms.push(or(&[far(v, k), not(&mcon_any(v, m)), grid.via(v, m, n)]));
                        }
                    }
                }
                let a = access(n, k, l);
                smt.boolean(&a);
                smt.assert(&implies(&a, &and(&terms)));
                count.push(a);
            }
        }
        smt.assert(&format!("((_ pbge 2 {}) {})", vec!["1"; count.len()].join(" "), count.join(" ")));
    }
}
