//! SMT-LIB2 model of placement and in-cell routing. The width W in sites is a free integer, so the
//! runner fixes it with push and pop. Lengths are in 5 nm units.
//!
//! Devices sit in four bands (lower nfet, lower pfet, upper pfet, upper nfet) and in columns shared
//! by all bands. Node slot s lies left of column s. Routing runs on a grid of node slots and levels,
//! in li1 and met1, and each net's grid points must reach one root by strictly falling labels.

use crate::instance::{Instance, NetKind};
use crate::template as t;
use std::fmt::Write;

pub const LAYERS: [&str; 2] = ["li1", "met1"];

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
        writeln!(self.decls, "(declare-const {name} Int)").unwrap();
    }

    fn assert(&mut self, expr: &str) {
        writeln!(self.text, "(assert {expr})").unwrap();
    }

    fn comment(&mut self, text: &str) {
        writeln!(self.text, "; {text}").unwrap();
    }
}

fn or(terms: &[String]) -> String {
    match terms.len() {
        0 => "false".into(),
        1 => terms[0].clone(),
        _ => format!("(or {})", terms.join(" ")),
    }
}

fn and(terms: &[String]) -> String {
    match terms.len() {
        0 => "true".into(),
        1 => terms[0].clone(),
        _ => format!("(and {})", terms.join(" ")),
    }
}

fn not(term: &str) -> String {
    format!("(not {term})")
}

fn implies(a: &str, b: &str) -> String {
    format!("(=> {a} {b})")
}

fn at_most_one(terms: &[String]) -> Option<String> {
    if terms.len() < 2 { None } else { Some(format!("((_ at-most 1) {})", terms.join(" "))) }
}

// variable names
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
pub fn shift(half: usize, column: usize) -> String {
    format!("sh_{half}_{column}")
}
pub fn pad_link(half: usize, column: usize, side: usize) -> String {
    format!("pk_{half}_{column}_{side}")
}
pub fn point(layer: usize, slot: usize, level: usize, net: usize) -> String {
    format!("o_{layer}_{slot}_{level}_{net}")
}
pub fn across(layer: usize, slot: usize, level: usize, net: usize) -> String {
    format!("eh_{layer}_{slot}_{level}_{net}")
}
pub fn upward(layer: usize, slot: usize, level: usize, net: usize) -> String {
    format!("ev_{layer}_{slot}_{level}_{net}")
}
pub fn mcon(slot: usize, level: usize, net: usize) -> String {
    format!("mc_{slot}_{level}_{net}")
}
pub fn access(net: usize, track: usize) -> String {
    format!("ap_{net}_{track}")
}
fn label(layer: usize, slot: usize, level: usize, net: usize) -> String {
    format!("lb_{layer}_{slot}_{level}_{net}")
}
fn pad_label(half: usize, column: usize, net: usize) -> String {
    format!("lp_{half}_{column}_{net}")
}
fn root(layer: usize, slot: usize, level: usize, net: usize) -> String {
    format!("rt_{layer}_{slot}_{level}_{net}")
}
fn pad_root(half: usize, column: usize, net: usize) -> String {
    format!("rp_{half}_{column}_{net}")
}

pub fn layer_has_level(layer: usize, level: usize) -> bool {
    layer == 0 || t::MET1_LEVELS.contains(&level)
}

/// The next level up on a layer, if a wire may run there from `level`.
pub fn level_above(layer: usize, level: usize) -> Option<usize> {
    let next = level + 1;
    if next >= t::LEVELS.len() || !layer_has_level(layer, level) || !layer_has_level(layer, next) {
        return None;
    }
    Some(next)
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

pub fn write(instance: &Instance) -> String {
    let mut smt = Smt { decls: String::new(), text: String::new() };
    let r = &instance.rules;
    let columns = instance.columns;
    let slots = columns + 1;
    let nets = instance.nets.len();
    let routed = instance.signal_nets();
    let levels = t::LEVELS.len();

    smt.int("W");
    smt.assert(&format!("(and (>= W {}) (<= W {}))", instance.min_sites, instance.max_sites));

    // placement
    smt.comment("placement");
    for (i, _) in instance.devices.iter().enumerate() {
        smt.boolean(&flip(i));
        let mut choices = Vec::new();
        for b in instance.bands(i) {
            for c in 0..columns {
                smt.boolean(&place(i, b, c));
                choices.push(place(i, b, c));
            }
        }
        smt.assert(&or(&choices));
        if let Some(e) = at_most_one(&choices) {
            smt.assert(&e);
        }
    }
    let in_band = |b: usize| -> Vec<usize> {
        (0..instance.devices.len()).filter(|&i| instance.bands(i).contains(&b)).collect()
    };
    for b in 0..4 {
        for c in 0..columns {
            let here: Vec<String> = in_band(b).iter().map(|&i| place(i, b, c)).collect();
            if let Some(e) = at_most_one(&here) {
                smt.assert(&e);
            }
            smt.boolean(&occupied(b, c));
            smt.assert(&format!("(= {} {})", occupied(b, c), or(&here)));
        }
    }

    // neighbours share their facing terminal
    smt.comment("diffusion sharing");
    for b in 0..4 {
        let devices = in_band(b);
        for c in 1..columns {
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

    // nets on node slots, and contacts
    smt.comment("node slots");
    for b in 0..4 {
        let devices = in_band(b);
        for s in 0..slots {
            for n in 0..nets {
                let mut terms = Vec::new();
                for &i in &devices {
                    if s >= 1 {
                        let right = terminal_right(instance, i, n);
                        if right != "false" {
                            terms.push(and(&[place(i, b, s - 1), right]));
                        }
                    }
                    if s < columns {
                        let left = terminal_left(instance, i, n);
                        if left != "false" {
                            terms.push(and(&[place(i, b, s), left]));
                        }
                    }
                }
                smt.boolean(&node(b, s, n));
                smt.assert(&format!("(= {} {})", node(b, s, n), or(&terms)));
            }
            let present: Vec<String> = (0..nets).map(|n| node(b, s, n)).collect();
            let private: Vec<String> =
                (0..nets).filter(|&n| instance.nets[n].private).map(|n| node(b, s, n)).collect();
            let shared_private = if s >= 1 && s < columns {
                and(&[occupied(b, s - 1), occupied(b, s), or(&private)])
            } else {
                "false".into()
            };
            smt.boolean(&contact(b, s));
            smt.assert(&format!("(= {} (and {} {}))", contact(b, s), or(&present), not(&shared_private)));
        }
    }

    // columns and positions
    smt.comment("columns");
    for c in 0..columns {
        smt.boolean(&used(c));
        let any: Vec<String> = (0..4).map(|b| occupied(b, c)).collect();
        smt.assert(&format!("(= {} {})", used(c), or(&any)));
        if c + 1 < columns {
            smt.assert(&implies(&used(c + 1), &used(c)));
        }
        smt.int(&gate_x(c));
    }
    for s in 0..slots {
        smt.int(&slot_x(s));
    }
    smt.assert(&used(0));
    smt.assert(&format!("(>= {} {})", slot_x(0), r.first_contact));
    let half = r.half_gate_pitch;
    for c in 0..columns {
        let (g, left, right) = (gate_x(c), slot_x(c), slot_x(c + 1));
        smt.assert(&implies(
            &used(c),
            &format!("(and (>= (- {g} {left}) {half}) (>= (- {right} {g}) {half}) (<= (+ {right} {}) (* {} W)))", r.first_contact, r.site),
        ));
        smt.assert(&implies(&not(&used(c)), &format!("(and (= {g} {left}) (= {right} {left}))")));
    }
    for b in 0..4 {
        for s in 0..slots {
            if s >= 1 {
                smt.assert(&implies(
                    &and(&[contact(b, s), occupied(b, s - 1)]),
                    &format!("(>= (- {} {}) {})", slot_x(s), gate_x(s - 1), r.contact_to_gate),
                ));
            }
            if s < columns {
                smt.assert(&implies(
                    &and(&[contact(b, s), occupied(b, s)]),
                    &format!("(>= (- {} {}) {})", gate_x(s), slot_x(s), r.contact_to_gate),
                ));
            }
        }
        // a strip that ends at slot s and the next that starts at slot u keep difftap.3
        for s in 1..columns {
            for u in s + 1..columns {
                let mut terms = vec![occupied(b, s - 1), occupied(b, u)];
                terms.extend((s..u).map(|c| not(&occupied(b, c))));
                smt.assert(&implies(&and(&terms), &format!("(>= (- {} {}) {})", slot_x(u), slot_x(s), r.break_pitch)));
            }
        }
    }

    // gate lines, joins under the middle rail, and gate-contact pads
    smt.comment("poly");
    let band_of = |h: usize, p: bool| -> usize {
        match (h, p) {
            (0, false) => 0,
            (0, true) => 1,
            (_, true) => 2,
            _ => 3,
        }
    };
    for h in 0..2 {
        for c in 0..columns {
            let (nb, pb) = (band_of(h, false), band_of(h, true));
            smt.boolean(&line(h, c));
            smt.assert(&format!("(= {} (or {} {}))", line(h, c), occupied(nb, c), occupied(pb, c)));
            for n in 0..nets {
                let terms: Vec<String> = [nb, pb]
                    .iter()
                    .flat_map(|&b| in_band(b).into_iter().map(move |i| (b, i)))
                    .filter(|&(_, i)| instance.devices[i].gate == n)
                    .map(|(b, i)| place(i, b, c))
                    .collect();
                smt.boolean(&gate_net(h, c, n));
                smt.assert(&format!("(= {} {})", gate_net(h, c, n), or(&terms)));
            }
            for &i in &in_band(nb) {
                for &j in &in_band(pb) {
                    if instance.devices[i].gate != instance.devices[j].gate {
                        smt.assert(&not(&and(&[place(i, nb, c), place(j, pb, c)])));
                    }
                }
            }
            // a line runs through both bands of its half, so it keeps poly.4 from diffusion ends there
            for b in [nb, pb] {
                smt.assert(&implies(
                    &and(&[line(h, c), not(&occupied(b, c)), contact(b, c)]),
                    &format!("(>= (- {} {}) {})", gate_x(c), slot_x(c), r.gate_over_empty),
                ));
                smt.assert(&implies(
                    &and(&[line(h, c), not(&occupied(b, c)), contact(b, c + 1)]),
                    &format!("(>= (- {} {}) {})", slot_x(c + 1), gate_x(c), r.gate_over_empty),
                ));
            }
        }
    }
    for c in 0..columns {
        smt.boolean(&join(c));
        let same: Vec<String> = (0..nets).map(|n| and(&[gate_net(0, c, n), gate_net(1, c, n)])).collect();
        smt.assert(&implies(&join(c), &and(&[line(0, c), line(1, c), or(&same)])));
        for b in 0..4 {
            for s in [c, c + 1] {
                let pass = and(&[join(c), not(&occupied(b, c)), contact(b, s)]);
                let gap = if s == c {
                    format!("(>= (- {} {}) {})", gate_x(c), slot_x(c), r.gate_over_empty)
                } else {
                    format!("(>= (- {} {}) {})", slot_x(c + 1), gate_x(c), r.gate_over_empty)
                };
                smt.assert(&implies(&pass, &gap));
            }
        }
    }
    let pad_line_gap = r.pad_half_w + r.poly_space + r.gate_half_l;
    let pad_pad_gap = 2 * r.pad_li_half_w + r.li_space;
    for h in 0..2 {
        for c in 0..columns {
            let (p, sh) = (pad(h, c), shift(h, c));
            smt.boolean(&p);
            smt.int(&sh);
            smt.assert(&format!("(and (>= {sh} -1) (<= {sh} 1))"));
            smt.assert(&implies(&p, &line(h, c)));
            smt.assert(&implies(&line(h, c), &or(&[p.clone(), and(&[join(c), pad(1 - h, c)])])));
            let centre = format!("(+ {} (* {} {sh}))", gate_x(c), r.pad_shift);
            smt.assert(&implies(
                &p,
                &format!(
                    "(and (>= (- {centre} {}) {}) (<= (+ {centre} {}) (* {} W)))",
                    r.pad_li_half_w,
                    r.edge_li,
                    r.pad_li_half_w + r.edge_li,
                    r.site
                ),
            ));
            if c + 1 < columns {
                smt.assert(&implies(
                    &and(&[p.clone(), line(h, c + 1)]),
                    &format!("(>= (- {} {centre}) {pad_line_gap})", gate_x(c + 1)),
                ));
                let next = format!("(+ {} (* {} {}))", gate_x(c + 1), r.pad_shift, shift(h, c + 1));
                smt.assert(&implies(
                    &and(&[p.clone(), pad(h, c + 1)]),
                    &format!("(>= (- {next} {centre}) {pad_pad_gap})"),
                ));
            }
            if c >= 1 {
                smt.assert(&implies(
                    &and(&[p.clone(), line(h, c - 1)]),
                    &format!("(>= (- {centre} {}) {pad_line_gap})", gate_x(c - 1)),
                ));
            }
        }
    }

    // routing grid
    smt.comment("routing grid");
    let live = |s: usize| -> String { if s == 0 { "true".into() } else { used(s - 1) } };
    for layer in 0..2 {
        for s in 0..slots {
            for l in 0..levels {
                if !layer_has_level(layer, l) {
                    continue;
                }
                let here: Vec<String> = (0..nets).map(|n| point(layer, s, l, n)).collect();
                for name in &here {
                    smt.boolean(name);
                    smt.assert(&implies(name, &live(s)));
                }
                if let Some(e) = at_most_one(&here) {
                    smt.assert(&e);
                }
            }
        }
    }
    for &n in &routed {
        for layer in 0..2 {
            for s in 0..slots {
                for l in 0..levels {
                    if !layer_has_level(layer, l) {
                        continue;
                    }
                    if s + 1 < slots {
                        let e = across(layer, s, l, n);
                        smt.boolean(&e);
                        smt.assert(&implies(&e, &and(&[point(layer, s, l, n), point(layer, s + 1, l, n)])));
                    }
                    if let Some(up) = level_above(layer, l) {
                        let e = upward(layer, s, l, n);
                        smt.boolean(&e);
                        smt.assert(&implies(&e, &and(&[point(layer, s, l, n), point(layer, s, up, n)])));
                    }
                }
            }
        }
        for s in 0..slots {
            for &l in &t::MET1_LEVELS {
                let m = mcon(s, l, n);
                smt.boolean(&m);
                smt.assert(&implies(&m, &and(&[point(0, s, l, n), point(1, s, l, n)])));
            }
        }
    }
    // mcons of different nets keep ct.2 and m1.2 between their pads
    for &n in &routed {
        for &m in &routed {
            if m <= n {
                continue;
            }
            for s in 0..slots {
                for &l in &t::MET1_LEVELS {
                    for s2 in s.saturating_sub(1)..(s + 2).min(slots) {
                        for &l2 in &t::MET1_LEVELS {
                            if l2 + 1 < l || l2 > l + 1 {
                                continue;
                            }
                            smt.assert(&not(&and(&[mcon(s, l, n), mcon(s2, l2, m)])));
                        }
                    }
                }
            }
        }
    }

    // contact straps
    smt.comment("straps");
    for b in 0..4 {
        for s in 0..slots {
            for n in 0..nets {
                let here = and(&[node(b, s, n), contact(b, s)]);
                let (covered, crowded): (Vec<usize>, Option<usize>) =
                    if instance.nets[n].kind == NetKind::Power && t::band_is_p(b) {
                        let (levels, crowd) = t::vpwr_strap_levels(b);
                        (levels.to_vec(), Some(crowd))
                    } else {
                        let (levels, crowd) = t::strap_levels(b);
                        (levels.to_vec(), crowd)
                    };
                let mut must: Vec<String> = covered.iter().map(|&l| point(0, s, l, n)).collect();
                if instance.nets[n].kind == NetKind::Signal {
                    for pair in covered.windows(2) {
                        must.push(upward(0, s, pair[0], n));
                    }
                }
                if let Some(l) = crowded {
                    for m in 0..nets {
                        if m != n {
                            must.push(not(&point(0, s, l, m)));
                        }
                    }
                }
                smt.assert(&implies(&here, &and(&must)));
            }
        }
    }

    // pads reach the channel level beside them and crowd it for other nets
    smt.comment("pad links");
    for h in 0..2 {
        let ch = t::CHANNEL_LEVEL[h];
        for c in 0..columns {
            for side in 0..2 {
                let k = pad_link(h, c, side);
                smt.boolean(&k);
                let s = c + side;
                let allowed = if side == 0 { format!("(<= {} 0)", shift(h, c)) } else { format!("(>= {} 0)", shift(h, c)) };
                let same: Vec<String> = routed.iter().map(|&n| and(&[gate_net(h, c, n), point(0, s, ch, n)])).collect();
                smt.assert(&implies(&k, &and(&[pad(h, c), allowed, or(&same)])));
            }
            for n in 0..nets {
                for s in [c, c + 1] {
                    let others: Vec<String> = (0..nets).filter(|&m| m != n).map(|m| not(&point(0, s, ch, m))).collect();
                    smt.assert(&implies(&and(&[pad(h, c), gate_net(h, c, n)]), &and(&others)));
                }
            }
        }
    }

    // connectivity: every grid point and pad of a net falls to its root
    smt.comment("connectivity");
    let bound = (2 * slots * levels + 2 * columns) as i64;
    for &n in &routed {
        let mut roots = Vec::new();
        for layer in 0..2 {
            for s in 0..slots {
                for l in 0..levels {
                    if !layer_has_level(layer, l) {
                        continue;
                    }
                    let (lb, rt) = (label(layer, s, l, n), root(layer, s, l, n));
                    smt.int(&lb);
                    smt.boolean(&rt);
                    smt.assert(&format!("(and (>= {lb} 0) (<= {lb} {bound}))"));
                    smt.assert(&implies(&rt, &point(layer, s, l, n)));
                    roots.push(rt.clone());
                    let mut ways = Vec::new();
                    let lower = |edge: String, other: String| format!("(and {edge} (< {other} {lb}))");
                    if s + 1 < slots {
                        ways.push(lower(across(layer, s, l, n), label(layer, s + 1, l, n)));
                    }
                    if s >= 1 {
                        ways.push(lower(across(layer, s - 1, l, n), label(layer, s - 1, l, n)));
                    }
                    if let Some(up) = level_above(layer, l) {
                        ways.push(lower(upward(layer, s, l, n), label(layer, s, up, n)));
                    }
                    if l >= 1 && level_above(layer, l - 1) == Some(l) {
                        ways.push(lower(upward(layer, s, l - 1, n), label(layer, s, l - 1, n)));
                    }
                    if t::MET1_LEVELS.contains(&l) {
                        ways.push(lower(mcon(s, l, n), label(1 - layer, s, l, n)));
                    }
                    if layer == 0 {
                        for h in 0..2 {
                            if l != t::CHANNEL_LEVEL[h] {
                                continue;
                            }
                            if s < columns {
                                ways.push(lower(pad_link(h, s, 0), pad_label(h, s, n)));
                            }
                            if s >= 1 {
                                ways.push(lower(pad_link(h, s - 1, 1), pad_label(h, s - 1, n)));
                            }
                        }
                    }
                    smt.assert(&implies(&and(&[point(layer, s, l, n), not(&rt)]), &or(&ways)));
                }
            }
        }
        for h in 0..2 {
            for c in 0..columns {
                let (lp, rp) = (pad_label(h, c, n), pad_root(h, c, n));
                smt.int(&lp);
                smt.boolean(&rp);
                smt.assert(&format!("(and (>= {lp} 0) (<= {lp} {bound}))"));
                let present = and(&[pad(h, c), gate_net(h, c, n)]);
                smt.assert(&implies(&rp, &present));
                roots.push(rp.clone());
                let ch = t::CHANNEL_LEVEL[h];
                let ways = vec![
                    format!("(and {} (< {} {lp}))", pad_link(h, c, 0), label(0, c, ch, n)),
                    format!("(and {} (< {} {lp}))", pad_link(h, c, 1), label(0, c + 1, ch, n)),
                    format!("(and {} {} (< {} {lp}))", join(c), pad(1 - h, c), pad_label(1 - h, c, n)),
                ];
                smt.assert(&implies(&and(&[present, not(&rp)]), &or(&ways)));
            }
        }
        if let Some(e) = at_most_one(&roots) {
            smt.assert(&e);
        }
    }

    // access points of pins
    smt.comment("access points");
    for &n in &routed {
        if !instance.nets[n].pin {
            continue;
        }
        let mut points = Vec::new();
        for k in 0..instance.max_sites as usize {
            let x = r.platform_x0 + r.site * k as i64;
            let mut options = Vec::new();
            for &l in &t::ACCESS_LEVELS {
                let mut clear = Vec::new();
                for &m in &routed {
                    if m == n {
                        continue;
                    }
                    for s in 0..slots {
                        let far = format!("(>= (abs (- {} {x})) {})", slot_x(s), r.access_clear);
                        if layer_has_level(1, l) {
                            clear.push(implies(&point(1, s, l, m), &far));
                            if s + 1 < slots {
                                clear.push(implies(
                                    &across(1, s, l, m),
                                    &format!("(or (> {} {x}) (< {} {x}))", slot_x(s), slot_x(s + 1)),
                                ));
                            }
                        }
                        for l2 in [l.wrapping_sub(1), l + 1] {
                            if t::MET1_LEVELS.contains(&l2) {
                                clear.push(implies(&mcon(s, l2, m), &far));
                            }
                        }
                    }
                }
                let spans: Vec<String> = (0..slots - 1)
                    .map(|s| {
                        and(&[
                            across(0, s, l, n),
                            format!("(<= {} {x})", slot_x(s)),
                            format!("(>= {} {x})", slot_x(s + 1)),
                        ])
                    })
                    .collect();
                let mut terms = vec![or(&spans)];
                terms.extend(clear);
                options.push(and(&terms));
            }
            let a = access(n, k);
            smt.boolean(&a);
            smt.assert(&implies(&a, &and(&[format!("(> W {k})"), or(&options)])));
            points.push(format!("(ite {a} 1 0)"));
        }
        smt.assert(&format!("(>= (+ {}) 2)", points.join(" ")));
    }

    format!(
        "; placement and routing model of {}, lengths in 5 nm units, written by yamuk\n(set-logic ALL)\n{}{}",
        instance.cell, smt.decls, smt.text
    )
}
