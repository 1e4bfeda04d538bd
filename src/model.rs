//! SMT-LIB2 model of placement and in-cell routing. The width W in sites is a free integer, which
//! the runner fixes for each width it tries. Lengths are in 5 nm units.
//!
//! Devices sit in four bands (lower nfet, lower pfet, upper pfet, upper nfet) and in columns shared
//! by all bands; a column may also stay empty as a diffusion break or a routing channel. Node slot s
//! lies left of column s. Each net has one trunk, a horizontal run in li1 or met1 at one level, and
//! every terminal (a contact strap or a gate pad) reaches it at its own slot, by li1 or by an mcon
//! and met1. Every li1 and met1 point is occupied exactly where one of these puts it.

use crate::instance::{Instance, NetKind};
use crate::template as t;
use std::fmt::Write;

/// Declarations go ahead of every assertion, so a constraint may name a variable declared later.
struct Smt {
    decls: String,
    text: String,
    count: usize,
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

    fn fresh(&mut self) -> usize {
        self.count += 1;
        self.count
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
pub fn shift(half: usize, column: usize) -> String {
    format!("sh_{half}_{column}")
}
pub fn pad_link(half: usize, column: usize, side: usize) -> String {
    format!("pk_{half}_{column}_{side}")
}
pub fn point(layer: usize, slot: usize, level: usize, net: usize) -> String {
    format!("o_{layer}_{slot}_{level}_{net}")
}
pub fn mcon(slot: usize, level: usize, net: usize) -> String {
    format!("mc_{slot}_{level}_{net}")
}
pub fn access(net: usize, track: usize, level: usize) -> String {
    format!("ap_{net}_{track}_{level}")
}
pub fn trunk(net: usize) -> String {
    format!("tp_{net}")
}
pub fn trunk_metal(net: usize) -> String {
    format!("tm_{net}")
}
pub fn trunk_level(net: usize, level: usize) -> String {
    format!("tv_{net}_{level}")
}
pub fn trunk_lo(net: usize) -> String {
    format!("tlo_{net}")
}
pub fn trunk_hi(net: usize) -> String {
    format!("thi_{net}")
}
pub fn trunk_covers(net: usize, slot: usize) -> String {
    format!("tc_{net}_{slot}")
}
fn on_track(slot: usize, track: usize) -> String {
    format!("ot_{slot}_{track}")
}
fn far(slot: usize, track: usize) -> String {
    format!("fr_{slot}_{track}")
}
fn spans(slot: usize, track: usize) -> String {
    format!("sp_{slot}_{track}")
}
fn metal_any(slot: usize, level: usize) -> String {
    format!("ma_{slot}_{level}")
}
fn mcon_any(slot: usize, level: usize) -> String {
    format!("mca_{slot}_{level}")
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

/// Reasons for li1 points, met1 points and mcons, a list each, by slot, level and net.
struct Reasons {
    li1: Vec<Vec<Vec<Vec<String>>>>,
    met1: Vec<Vec<Vec<Vec<String>>>>,
    mcon: Vec<Vec<Vec<Vec<String>>>>,
}

/// A terminal at slot s covering levels first..=last reaches its net's trunk at that slot, either
/// by li1 up or down to the trunk's level, or, under a met1 trunk, by an mcon on its own nearest
/// level and met1 from there to the trunk.
fn connect(smt: &mut Smt, reasons: &mut Reasons, s: usize, n: usize, terminal: &str, first: usize, last: usize) {
    let levels = t::LEVELS.len();
    let dropped = format!("dr_{}", smt.fresh());
    smt.boolean(&dropped);
    smt.assert(&implies(&dropped, &trunk_metal(n)));
    for target in 0..levels {
        let level = trunk_level(n, target);
        // li1 branch
        let (from, to) = if target > last {
            (last + 1, target)
        } else if target < first {
            (target, first - 1)
        } else {
            (1, 0)
        };
        let by_li1 = format!("(and {terminal} (not {dropped}) {level})");
        for l in from..=to {
            reasons.li1[s][l][n].push(by_li1.clone());
        }
        reasons.mcon[s][target][n].push(format!("(and {by_li1} {})", trunk_metal(n)));

        // met1 drop
        let start = target.clamp(first, last);
        let by_met1 = format!("(and {terminal} {dropped} {level})");
        let (low, high) = (start.min(target), start.max(target));
        if (low..=high).all(|l| layer_has_level(1, l)) {
            for l in low..=high {
                reasons.met1[s][l][n].push(by_met1.clone());
            }
            reasons.mcon[s][start][n].push(by_met1);
        } else {
            smt.assert(&not(&by_met1));
        }
    }
}

pub fn write(instance: &Instance) -> String {
    let mut smt = Smt { decls: String::new(), text: String::new(), count: 0 };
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
    // a cell mirrored about the middle rail is as good, so the first device sits in the lower half
    let lower: Vec<String> = (0..columns).map(|c| place(0, instance.bands(0)[0], c)).collect();
    smt.assert(&or(&lower));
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
        // an active column without devices is a routing channel; inactive ones close up at the end
        smt.boolean(&active(c));
        smt.assert(&implies(&used(c), &active(c)));
        if c + 1 < columns {
            smt.assert(&implies(&active(c + 1), &active(c)));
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
            &active(c),
            &format!("(and (>= (- {g} {left}) {half}) (>= (- {right} {g}) {half}) (<= (+ {right} {}) (* {} W)))", r.first_contact, r.site),
        ));
        smt.assert(&implies(&not(&active(c)), &format!("(and (= {g} {left}) (= {right} {left}))")));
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

    // routing: every net has one trunk, a horizontal run in li1 or met1 at one level, and each of
    // its terminals reaches the trunk by a vertical li1 branch at its own slot
    smt.comment("routing");
    let live = |s: usize| -> String { if s == 0 { "true".into() } else { active(s - 1) } };
    let empty: Vec<Vec<Vec<Vec<String>>>> = vec![vec![vec![Vec::new(); nets]; levels]; slots];
    let mut reasons = Reasons { li1: empty.clone(), met1: empty.clone(), mcon: empty };
    let mut terminal_at: Vec<Vec<Vec<String>>> = vec![vec![Vec::new(); nets]; slots];

    // straps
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
                for &l in &covered {
                    reasons.li1[s][l][n].push(here.clone());
                }
                if let Some(l) = crowded {
                    for m in 0..nets {
                        if m != n {
                            smt.assert(&implies(&here, &not(&point(0, s, l, m))));
                        }
                    }
                }
                if instance.nets[n].kind == NetKind::Signal {
                    terminal_at[s][n].push(here.clone());
                    connect(&mut smt, &mut reasons, s, n, &here, covered[0], *covered.last().unwrap());
                }
            }
        }
    }

    // pads reach the channel level at a slot beside them and crowd both slots for other nets
    smt.comment("pad links");
    for h in 0..2 {
        let ch = t::CHANNEL_LEVEL[h];
        for c in 0..columns {
            let mut links = Vec::new();
            for side in 0..2 {
                let k = pad_link(h, c, side);
                smt.boolean(&k);
                links.push(k.clone());
                let allowed = if side == 0 { format!("(<= {} 0)", shift(h, c)) } else { format!("(>= {} 0)", shift(h, c)) };
                smt.assert(&implies(&k, &and(&[pad(h, c), allowed])));
                for &n in &routed {
                    let link = and(&[k.clone(), gate_net(h, c, n)]);
                    reasons.li1[c + side][ch][n].push(link.clone());
                    terminal_at[c + side][n].push(link.clone());
                    connect(&mut smt, &mut reasons, c + side, n, &link, ch, ch);
                }
            }
            smt.assert(&implies(&pad(h, c), &or(&links)));
            for n in 0..nets {
                for s in [c, c + 1] {
                    let others: Vec<String> = (0..nets).filter(|&m| m != n).map(|m| not(&point(0, s, ch, m))).collect();
                    smt.assert(&implies(&and(&[pad(h, c), gate_net(h, c, n)]), &and(&others)));
                }
            }
        }
    }

    // trunks
    smt.comment("trunks");
    for &n in &routed {
        let (present, metal) = (trunk(n), trunk_metal(n));
        smt.boolean(&present);
        smt.boolean(&metal);
        let any: Vec<String> = (0..slots).flat_map(|s| terminal_at[s][n].clone()).collect();
        smt.assert(&format!("(= {present} {})", or(&any)));
        let (lo, hi) = (trunk_lo(n), trunk_hi(n));
        smt.int(&lo);
        smt.int(&hi);
        smt.assert(&format!("(and (>= {lo} 0) (<= {lo} {hi}) (< {hi} {slots}))"));
        let choice: Vec<String> = (0..levels).map(|l| trunk_level(n, l)).collect();
        for l in 0..levels {
            smt.boolean(&choice[l]);
            if !layer_has_level(1, l) {
                smt.assert(&implies(&choice[l], &not(&metal)));
            }
        }
        smt.assert(&or(&choice));
        if let Some(e) = at_most_one(&choice) {
            smt.assert(&e);
        }
        // a met1 trunk carries at least two mcons, so it meets m1.6
        smt.assert(&implies(&metal, &format!("(< {lo} {hi})")));
        for s in 0..slots {
            let covers = trunk_covers(n, s);
            smt.boolean(&covers);
            smt.assert(&format!("(= {covers} (and {present} (<= {lo} {s}) (>= {hi} {s})))"));
            smt.assert(&implies(&covers, &live(s)));
            smt.assert(&implies(&or(&terminal_at[s][n]), &covers));
            for l in 0..levels {
                reasons.li1[s][l][n].push(and(&[covers.clone(), not(&metal), choice[l].clone()]));
                if layer_has_level(1, l) {
                    reasons.met1[s][l][n].push(and(&[covers.clone(), metal.clone(), choice[l].clone()]));
                }
            }
        }
    }

    // li1 points: occupied exactly where something above puts them
    smt.comment("li1 points");
    for s in 0..slots {
        for l in 0..levels {
            let here: Vec<String> = (0..nets).map(|n| point(0, s, l, n)).collect();
            for n in 0..nets {
                smt.boolean(&here[n]);
                smt.assert(&format!("(= {} {})", here[n], or(&reasons.li1[s][l][n])));
            }
            if let Some(e) = at_most_one(&here) {
                smt.assert(&e);
            }
        }
    }

    // met1 trunks and their mcons
    smt.comment("met1 points");
    for s in 0..slots {
        for &l in &t::MET1_LEVELS {
            let here: Vec<String> = routed.iter().map(|&n| point(1, s, l, n)).collect();
            for &n in &routed {
                let m = point(1, s, l, n);
                smt.boolean(&m);
                smt.assert(&format!("(= {m} {})", or(&reasons.met1[s][l][n])));
                let v = mcon(s, l, n);
                smt.boolean(&v);
                smt.assert(&format!("(= {v} {})", or(&reasons.mcon[s][l][n])));
            }
            if let Some(e) = at_most_one(&here) {
                smt.assert(&e);
            }
        }
    }
    smt.comment("met1 spacing");
    for &n in &routed {
        for &m in &routed {
            if m == n {
                continue;
            }
            for s in 0..slots {
                for &l in &t::MET1_LEVELS {
                    // met1 of two nets on one level keeps a free slot between them, for the mcon pads
                    if s + 1 < slots {
                        smt.assert(&not(&and(&[point(1, s, l, n), point(1, s + 1, l, m)])));
                    }
                    if m < n {
                        continue;
                    }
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

    // access points of pins: shared facts about slots and platform tracks first
    smt.comment("access points");
    let tracks = instance.max_sites as usize;
    for s in 0..slots {
        for k in 0..tracks {
            let x = r.platform_x0 + r.site * k as i64;
            smt.boolean(&far(s, k));
            smt.assert(&format!("(= {} (>= (abs (- {} {x})) {}))", far(s, k), slot_x(s), r.access_clear));
            smt.boolean(&on_track(s, k));
            smt.assert(&format!("(= {} (= {} {x}))", on_track(s, k), slot_x(s)));
            if s + 1 < slots {
                smt.boolean(&spans(s, k));
                smt.assert(&format!("(= {} (and (<= {} {x}) (>= {} {x})))", spans(s, k), slot_x(s), slot_x(s + 1)));
            }
        }
        for &l in &t::MET1_LEVELS {
            let any: Vec<String> = routed.iter().map(|&m| point(1, s, l, m)).collect();
            smt.boolean(&metal_any(s, l));
            smt.assert(&format!("(= {} {})", metal_any(s, l), or(&any)));
            let vias: Vec<String> = routed.iter().map(|&m| mcon(s, l, m)).collect();
            smt.boolean(&mcon_any(s, l));
            smt.assert(&format!("(= {} {})", mcon_any(s, l), or(&vias)));
        }
    }
    for &n in &routed {
        if !instance.nets[n].pin {
            continue;
        }
        let mut points = Vec::new();
        for k in 0..tracks {
            for &l in &t::ACCESS_LEVELS {
                let mut reach: Vec<String> = (0..slots).map(|s| and(&[point(0, s, l, n), on_track(s, k)])).collect();
                for s in 0..slots - 1 {
                    reach.push(and(&[
                        not(&trunk_metal(n)),
                        trunk_level(n, l),
                        trunk_covers(n, s),
                        trunk_covers(n, s + 1),
                        spans(s, k),
                    ]));
                }
                let mut terms = vec![format!("(> W {k})"), or(&reach)];
                for s in 0..slots {
                    if layer_has_level(1, l) {
                        terms.push(or(&[far(s, k), not(&metal_any(s, l)), point(1, s, l, n)]));
                        if s + 1 < slots {
                            let passing: Vec<String> = routed
                                .iter()
                                .filter(|&&m| m != n)
                                .map(|&m| and(&[point(1, s, l, m), point(1, s + 1, l, m)]))
                                .collect();
                            terms.push(or(&[not(&spans(s, k)), not(&or(&passing))]));
                        }
                    }
                    for l2 in [l.wrapping_sub(1), l + 1] {
                        if t::MET1_LEVELS.contains(&l2) {
                            terms.push(or(&[far(s, k), not(&mcon_any(s, l2)), mcon(s, l2, n)]));
                        }
                    }
                }
                let a = access(n, k, l);
                smt.boolean(&a);
                smt.assert(&implies(&a, &and(&terms)));
                points.push(format!("(ite {a} 1 0)"));
            }
        }
        smt.assert(&format!("(>= (+ {}) 2)", points.join(" ")));
    }

    format!(
        "; placement and routing model of {}, lengths in 5 nm units, written by yamuk\n(set-logic ALL)\n{}{}",
        instance.cell, smt.decls, smt.text
    )
}
