#!/usr/bin/env python3
"""Least-width search of a cell in OR-Tools CP-SAT, written apart from the SMT writer."""

import argparse
import json
import sys
import time
from collections import deque

from ortools.sat.python import cp_model

# template, nm (src/template.rs)
SITE_W = 460
HALF_H = 2720
CELL_H = 5440
NDIFF_BOTTOM = 235
NDIFF_MAX = 650
PDIFF_TOP = 2485
PDIFF_MAX = 1000
LICON = 170
LICON_SPACE = 170
DIFF_LICON_ENC2 = 60
LI_W = 170
LI_SPACE = 170
LI_LICON_ENC2 = 80
MCON = 170
M1_W = 140
M1_SPACE = 140
M1_MCON_ENC = 30
M1_MCON_ENC2 = 60
MCON_SPACE = 190
VIA = 150
M1_VIA_ENC = 55
M1_VIA_ENC2 = 85
LEVELS = [450, 790, 1190, 1530, 1870, 2210, 2550, 2890, 3230, 3570, 3910, 4250, 4650, 4990]
CHANNEL_LEVEL = [2, 11]
ACCESS_LEVELS = [2, 3, 4, 5, 8, 9, 10, 11]
MET1_LEVELS = [1, 2, 3, 4, 5, 8, 9, 10, 11, 12]

LOW_LICON_Y = PDIFF_TOP - PDIFF_MAX + DIFF_LICON_ENC2 + LICON // 2
MID_LICON_Y = LOW_LICON_Y + LICON + LICON_SPACE

# the router's stack at an access point: via pad, and its distance to our met1 and mcon pads
ROUTER_PAD_HALF_X = VIA // 2 + M1_VIA_ENC2
ACCESS_MET1_CLEAR = ROUTER_PAD_HALF_X + M1_SPACE + M1_W // 2
ROUTER_PAD_HALF_Y = VIA // 2 + M1_VIA_ENC
ACCESS_MCON_CLEAR = ROUTER_PAD_HALF_X + M1_SPACE + (MCON + 2 * M1_MCON_ENC2) // 2
ACCESS_MCON_BESIDE = ROUTER_PAD_HALF_Y + M1_SPACE + (MCON + 2 * M1_MCON_ENC) // 2
MCON_CLOSE = MCON + 2 * M1_MCON_ENC + M1_SPACE

GROUPS = [
    "placement",
    "diffusion",
    "breaks",
    "contacts",
    "crowding",
    "poly",
    "pads",
    "grid",
    "spacing",
    "mcons",
    "ends",
    "squares",
    "connectivity",
    "pins",
    "symmetry",
]

STATUS = {
    cp_model.OPTIMAL: "OPTIMAL",
    cp_model.FEASIBLE: "FEASIBLE",
    cp_model.INFEASIBLE: "INFEASIBLE",
    cp_model.MODEL_INVALID: "MODEL_INVALID",
    cp_model.UNKNOWN: "UNKNOWN",
}


class InstanceError(Exception):
    pass


class SearchError(Exception):
    pass


def mirror(y):
    return CELL_H - y


def band_half(band):
    return 0 if band < 2 else 1


def band_is_p(band):
    return band in (1, 2)


# contact straps

def strap_span(band, kind, supply=False):
    if band_is_p(band):
        bottom = LOW_LICON_Y - LICON // 2 - LI_LICON_ENC2
        top = {
            "full": MID_LICON_Y + LICON // 2 + LI_LICON_ENC2,
            "single": LOW_LICON_Y + LICON // 2 + LI_LICON_ENC2,
            "narrow": PDIFF_TOP - 10,
        }[kind]
        if supply:
            # a supply strap runs on to the rail and its mcon
            top = HALF_H
        lower = (bottom, top)
    else:
        lower = (NDIFF_BOTTOM + 20, LEVELS[1] + 115)
    if band_half(band) == 0:
        return lower
    return (mirror(lower[1]), mirror(lower[0]))


def strap_levels(span):
    return [l for l, y in enumerate(LEVELS) if span[0] <= y <= span[1]]


def crowded_levels(span):
    covered = strap_levels(span)
    return [
        l
        for l, y in enumerate(LEVELS)
        if l not in covered and y - LI_W // 2 - LI_SPACE < span[1] and y + LI_W // 2 + LI_SPACE > span[0]
    ]


def li1_neighbour_levels(l):
    return [m for m in (l - 1, l + 1) if 0 <= m < len(LEVELS)]


def met1_neighbour_levels(l):
    out = []
    for m in (l - 1, l + 1):
        if m in MET1_LEVELS and (m < 7) == (l < 7):
            out.append(m)
    return out


# instance

def load_instance(path):
    try:
        with open(path) as f:
            text = f.read()
    except OSError as e:
        raise InstanceError(f"{path}: {e.strerror}")
    if not text.strip():
        raise InstanceError(f"{path}: empty file")
    try:
        inst = json.loads(text)
    except json.JSONDecodeError as e:
        raise InstanceError(f"{path}: not JSON ({e})")
    try:
        nets = inst["nets"]
        devices = inst["devices"]
        for key in ("min_sites", "max_sites", "rules", "levels"):
            inst[key]
        for n in nets:
            n["name"], n["kind"], n["pin"], n["private"]
        for d in devices:
            for key in ("gate", "source", "drain"):
                if not 0 <= d[key] < len(nets):
                    raise InstanceError(f"{path}: device {d['name']} names net {d[key]}, which does not exist")
            d["p"], d["w"]
            if nets[d["gate"]]["kind"] != "Signal":
                raise InstanceError(f"{path}: device {d['name']} is gated by a supply")
    except (KeyError, TypeError) as e:
        raise InstanceError(f"{path}: not an instance ({e!r} missing or malformed)")
    if not devices:
        raise InstanceError(f"{path}: no devices")
    if [l * 5 for l in inst["levels"]] != LEVELS:
        raise InstanceError(f"{path}: levels differ from the template this runner was written for")
    rules = inst["rules"]
    if rules["site"] * 5 != SITE_W:
        raise InstanceError(f"{path}: site width differs from the template")
    return inst


class Geometry:
    """Grid of one width, in nm."""

    def __init__(self, inst, sites):
        rules = inst["rules"]
        self.sites = sites
        self.ctg = rules["contact_to_gate"] * 5
        first_contact = rules["first_contact"] * 5
        self.columns = max(0, (sites * SITE_W - 2 * first_contact) // (2 * self.ctg))
        self.slots = self.columns + 1
        self.lines = 2 * self.columns + 1
        self.first = (sites * SITE_W - 2 * self.ctg * self.columns) // 2

    def x(self, v):
        return self.first + self.ctg * v

    def track_x(self, k):
        return SITE_W // 2 + SITE_W * k

    def cover(self, k):
        """Lines whose li1 covers platform track k: a line at it, the two either side, or a stub."""
        x = self.track_x(k)
        if x < self.x(0):
            return [0]
        if x > self.x(self.lines - 1):
            return [self.lines - 1]
        for v in range(self.lines):
            if self.x(v) == x:
                return [v]
            if self.x(v) < x < self.x(v + 1):
                return [v, v + 1]
        raise AssertionError


def equal_devices(inst, i, j):
    a, b = inst["devices"][i], inst["devices"][j]
    return (
        a["p"] == b["p"]
        and a["gate"] == b["gate"]
        and a["w"] == b["w"]
        and sorted((a["source"], a["drain"])) == sorted((b["source"], b["drain"]))
    )


class Layout:
    """The CP-SAT model of one width."""

    def __init__(self, inst, sites, groups):
        self.inst = inst
        self.geo = Geometry(inst, sites)
        self.groups = set(groups)
        self.m = cp_model.CpModel()
        self.named = {}
        nets = inst["nets"]
        self.signal = [n for n in range(len(nets)) if nets[n]["kind"] == "Signal"]
        self.power = [n for n in range(len(nets)) if nets[n]["kind"] == "Power"]
        self.ground = [n for n in range(len(nets)) if nets[n]["kind"] == "Ground"]
        self.pins = [n for n in self.signal if nets[n]["pin"]]
        self.gate_nets = sorted({d["gate"] for d in inst["devices"]})

        if self.geo.columns == 0:
            self.m.add_bool_or([])
            return
        self.variables()
        self.placement()
        self.diffusion()
        self.contacts()
        self.poly()
        self.pads()
        self.grid()
        self.mcons()
        self.ends()
        self.connectivity()
        self.pins_access()
        self.symmetry()

    # helpers

    def on(self, group):
        return group in self.groups

    def var(self, name):
        v = self.m.new_bool_var(name)
        self.named[name] = v
        return v

    def aux(self, name=""):
        return self.m.new_bool_var(name)

    def land(self, lits):
        lits = list(lits)
        if len(lits) == 1:
            return lits[0]
        v = self.aux()
        for lit in lits:
            self.m.add_implication(v, lit)
        self.m.add_bool_or([v] + [~lit for lit in lits])
        return v

    def lor(self, lits):
        lits = list(lits)
        if not lits:
            return self.false
        if len(lits) == 1:
            return lits[0]
        v = self.aux()
        for lit in lits:
            self.m.add_implication(lit, v)
        self.m.add_bool_or(lits + [~v])
        return v

    # variables of the solution format

    def variables(self):
        g, inst = self.geo, self.inst
        C, S, V = g.columns, g.slots, g.lines
        self.false = self.m.new_bool_var("false")
        self.m.add(self.false == 0)
        self.pl = {}
        for i, d in enumerate(inst["devices"]):
            for b in ((1, 2) if d["p"] else (0, 3)):
                for c in range(C):
                    self.pl[i, b, c] = self.var(f"pl_{i}_{b}_{c}")
        self.fl = [self.var(f"fl_{i}") for i in range(len(inst["devices"]))]
        self.pd = {(h, c): self.var(f"pd_{h}_{c}") for h in range(2) for c in range(C)}
        self.sl = {(h, c): self.var(f"sl_{h}_{c}") for h in range(2) for c in range(C)}
        self.sr = {(h, c): self.var(f"sr_{h}_{c}") for h in range(2) for c in range(C)}
        self.jn = [self.var(f"jn_{c}") for c in range(C)]
        self.sg = {(b, s): self.var(f"sg_{b}_{s}") for b in (1, 2) for s in range(S)}
        self.p = {}
        for n in self.signal:
            for v in range(V):
                for l in range(len(LEVELS)):
                    self.p[0, v, l, n] = self.var(f"p0_{v}_{l}_{n}")
                    if l in MET1_LEVELS:
                        self.p[1, v, l, n] = self.var(f"p1_{v}_{l}_{n}")
        self.mc = {}
        for n in self.signal:
            for v in range(0, V, 2):
                for l in MET1_LEVELS:
                    self.mc[v, l, n] = self.var(f"mc_{v}_{l}_{n}")
        self.ap = {}
        for n in self.pins:
            for k in range(g.sites):
                for l in ACCESS_LEVELS:
                    self.ap[n, k, l] = self.var(f"ap_{n}_{k}_{l}")

        # one net a point
        self.used = {}
        for layer in (0, 1):
            for v in range(V):
                for l in range(len(LEVELS)):
                    if layer == 1 and l not in MET1_LEVELS:
                        continue
                    lits = [self.p[layer, v, l, n] for n in self.signal]
                    u = self.aux()
                    self.m.add(sum(lits) == u)
                    self.used[layer, v, l] = u
        self.mcany = {}
        for v in range(0, V, 2):
            for l in MET1_LEVELS:
                u = self.aux()
                self.m.add(sum(self.mc[v, l, n] for n in self.signal) == u)
                self.mcany[v, l] = u

    # placement: one place a device, one device a band and column

    def placement(self):
        g, inst = self.geo, self.inst
        C = g.columns
        self.occ = {}
        for b in range(4):
            for c in range(C):
                lits = [self.pl[i, b, c] for i in range(len(inst["devices"])) if (i, b, c) in self.pl]
                o = self.aux()
                if self.on("placement"):
                    self.m.add(sum(lits) == o)
                else:
                    self.m.add_max_equality(o, lits or [self.false])
                self.occ[b, c] = o
        if self.on("placement"):
            for i in range(len(inst["devices"])):
                self.m.add_exactly_one([v for (j, _, _), v in self.pl.items() if j == i])

    def occupied(self, b, c):
        if 0 <= c < self.geo.columns:
            return self.occ[b, c]
        return self.false

    # diffusion: node nets of the slots, sharing, contacts, breaks

    def diffusion(self):
        g, inst = self.geo, self.inst
        C, S = g.columns, g.slots
        nets = inst["nets"]
        self.node = {}
        self.diff = {}
        self.contacted = {}
        self.cn = {}
        for b in range(4):
            for s in range(S):
                left, right = self.occupied(b, s - 1), self.occupied(b, s)
                self.diff[b, s] = self.lor([x for x in (left, right) if x is not self.false])
                for n in range(len(nets)):
                    self.node[b, s, n] = self.aux()
        for (i, b, c), place in self.pl.items():
            d = inst["devices"][i]
            flip = self.fl[i]
            self.m.add_bool_or([~place, flip, self.node[b, c, d["source"]]])
            self.m.add_bool_or([~place, flip, self.node[b, c + 1, d["drain"]]])
            self.m.add_bool_or([~place, ~flip, self.node[b, c, d["drain"]]])
            self.m.add_bool_or([~place, ~flip, self.node[b, c + 1, d["source"]]])
        private = [n for n in range(len(nets)) if nets[n]["private"]]
        for b in range(4):
            for s in range(S):
                lits = [self.node[b, s, n] for n in range(len(nets))]
                if self.on("diffusion"):
                    self.m.add(sum(lits) == self.diff[b, s])
                else:
                    for lit in lits:
                        self.m.add_implication(lit, self.diff[b, s])
                shared = self.land([self.occupied(b, s - 1), self.occupied(b, s)]) if 0 < s < C else self.false
                quiet = self.land([shared, self.lor([self.node[b, s, n] for n in private])]) if private and shared is not self.false else self.false
                ct = self.land([self.diff[b, s], ~quiet])
                self.contacted[b, s] = ct
                for n in range(len(nets)):
                    self.cn[b, s, n] = self.node[b, s, n] if n not in private else self.land([self.node[b, s, n], ~shared])
        if self.on("breaks"):
            # strips that do not touch keep two empty columns between them
            for b in range(4):
                for c in range(C - 2):
                    self.m.add_bool_or([~self.occ[b, c], self.occ[b, c + 1], ~self.occ[b, c + 2]])

    # contacts: strap kinds, the li1 they put down and the levels they crowd

    def contacts(self):
        g, inst = self.geo, self.inst
        S = g.slots
        nets = inst["nets"]
        devices = inst["devices"]
        narrow_devices = [i for i, d in enumerate(devices) if d["p"] and d["w"] * 5 < PDIFF_MAX]
        self.anchor = {}
        self.narrow = {}
        self.region = {}
        for b in range(4):
            for s in range(S):
                ct = self.contacted[b, s]
                supply_up = [self.cn[b, s, n] for n in self.power]
                supply_down = [self.cn[b, s, n] for n in self.ground]
                if self.on("contacts"):
                    wrong = supply_down if band_is_p(b) else supply_up
                    for lit in wrong:
                        self.m.add(lit == 0)
                kinds = []
                if band_is_p(b):
                    near = [self.pl[i, b, c] for i in narrow_devices for c in (s - 1, s) if (i, b, c) in self.pl]
                    nar = self.land([ct, self.lor(near)]) if near else self.false
                    self.narrow[b, s] = nar
                    single = self.sg[b, s]
                    if self.on("contacts"):
                        signal_here = self.lor([self.cn[b, s, n] for n in self.signal])
                        self.m.add_implication(single, ct)
                        self.m.add_implication(single, signal_here)
                        self.m.add_implication(single, ~nar)
                    full = self.land([ct, ~single, ~nar])
                    kinds = [("full", full), ("single", single), ("narrow", nar)]
                    supply = self.lor(supply_up)
                else:
                    kinds = [("full", ct)]
                    supply = self.false
                # signal straps cover levels, which hold their net's li1; supply straps only keep others off
                levels = {}
                for kind, lit in kinds:
                    span = strap_span(b, kind)
                    for l in strap_levels(span):
                        levels.setdefault(l, []).append(lit)
                        for n in self.signal:
                            self.anchor.setdefault((2 * s, l, n), []).append(self.land([lit, self.cn[b, s, n]]))
                    for l in crowded_levels(span):
                        levels.setdefault(l, []).append(lit)
                if supply is not self.false:
                    span = strap_span(b, "full", supply=True)
                    for l in strap_levels(span) + crowded_levels(span):
                        levels.setdefault(l, []).append(supply)
                for l, lits in levels.items():
                    self.region[b, s, l] = self.lor(lits)
        # a signal strap's covered points belong to its net
        self.anc = {}
        for key, lits in self.anchor.items():
            self.anc[key] = self.lor(lits)
        if self.on("contacts"):
            for (v, l, n), a in self.anc.items():
                self.m.add_implication(a, self.p[0, v, l, n])
        if self.on("crowding"):
            for (b, s, l), r in self.region.items():
                for v in (2 * s - 1, 2 * s, 2 * s + 1):
                    if not 0 <= v < g.lines:
                        continue
                    for n in self.signal:
                        self.m.add_bool_or([~r, ~self.p[0, v, l, n], self.cn[b, s, n]])

    # poly: gate nets of the lines, joins, empty bands under a join

    def poly(self):
        g, inst = self.geo, self.inst
        C = g.columns
        self.line = {}
        self.gnet = {}
        for h in range(2):
            nb, pb = (0, 1) if h == 0 else (3, 2)
            for c in range(C):
                self.line[h, c] = self.lor([self.occ[nb, c], self.occ[pb, c]])
                for n in self.gate_nets:
                    self.gnet[h, c, n] = self.aux()
        for (i, b, c), place in self.pl.items():
            self.m.add_implication(place, self.gnet[band_half(b), c, inst["devices"][i]["gate"]])
        for h in range(2):
            for c in range(C):
                lits = [self.gnet[h, c, n] for n in self.gate_nets]
                if self.on("poly"):
                    self.m.add(sum(lits) == self.line[h, c])
                else:
                    for lit in lits:
                        self.m.add_implication(lit, self.line[h, c])
        if not self.on("poly"):
            return
        for c in range(C):
            j = self.jn[c]
            self.m.add_implication(j, self.line[0, c])
            self.m.add_implication(j, self.line[1, c])
            for n in self.gate_nets:
                self.m.add_bool_or([~j, ~self.gnet[0, c, n], self.gnet[1, c, n]])
            for h in range(2):
                pb = 1 if h == 0 else 2
                # a joined line crossing an empty pfet band keeps poly.4 from diffusion beside it
                for side in (c - 1, c + 1):
                    if 0 <= side < C:
                        self.m.add_bool_or([~j, self.occ[pb, c], ~self.occ[pb, side]])
                # every line has a pad, or a join and a pad in the other half
                self.m.add_implication(self.pd[h, c], self.line[h, c])
                self.m.add_bool_or([~self.line[h, c], self.pd[h, c], self.land([j, self.pd[1 - h, c]])])

    # pads: shifts, spacing to lines and pads, the li1 they hold

    def pads(self):
        g = self.geo
        C = g.columns
        for (h, c), pad in self.pd.items():
            ch = CHANNEL_LEVEL[h]
            left, right = self.sl[h, c], self.sr[h, c]
            for n in self.gate_nets:
                lit = self.land([pad, self.gnet[h, c, n]])
                key = (2 * c + 1, ch, n)
                self.anc[key] = self.lor([self.anc[key], lit]) if key in self.anc else lit
                if self.on("pads"):
                    self.m.add_implication(lit, self.p[0, 2 * c + 1, ch, n])
            if not self.on("pads"):
                continue
            self.m.add_implication(left, pad)
            self.m.add_implication(right, pad)
            self.m.add_bool_or([~left, ~right])
            # poly.2 to a neighbouring line: never towards it
            if c + 1 < C:
                self.m.add_implication(right, ~self.line[h, c + 1])
                self.m.add_bool_or([~pad, ~self.pd[h, c + 1], left, self.sr[h, c + 1]])
            if c > 0:
                self.m.add_implication(left, ~self.line[h, c - 1])
            # the pad's li1 covers the slot points either side on the channel level
            for v in (2 * c, 2 * c + 1, 2 * c + 2):
                for n in self.signal:
                    if n in self.gate_nets:
                        self.m.add_bool_or([~pad, ~self.p[0, v, ch, n], self.gnet[h, c, n]])
                    else:
                        self.m.add_bool_or([~pad, ~self.p[0, v, ch, n]])
            # moved towards an empty column, it reaches that column's gate point only over a bridge
            for shift, far, near in ((right, 2 * c + 3, 2 * c + 2), (left, 2 * c - 1, 2 * c)):
                if not 0 <= far < g.lines:
                    continue
                for n in self.signal:
                    if n in self.gate_nets:
                        self.m.add_bool_or([~shift, ~self.p[0, far, ch, n], self.gnet[h, c, n]])
                    else:
                        self.m.add_bool_or([~shift, ~self.p[0, far, ch, n]])
                    self.m.add_bool_or([~shift, ~self.p[0, far, ch, n], self.p[0, near, ch, n]])

    # grid: two nets never on neighbouring lines of one level

    def grid(self):
        if not self.on("spacing"):
            return
        g = self.geo
        for layer in (0, 1):
            for l in range(len(LEVELS)):
                if layer == 1 and l not in MET1_LEVELS:
                    continue
                for v in range(g.lines - 1):
                    for n in self.signal:
                        a, b = self.p[layer, v, l, n], self.p[layer, v + 1, l, n]
                        self.m.add_bool_or([~a, ~self.used[layer, v + 1, l], b])
                        self.m.add_bool_or([~b, ~self.used[layer, v, l], a])

    # mcons: on slot points of one net, and apart from each other

    def mcons(self):
        if not self.on("mcons"):
            return
        g = self.geo
        for (v, l, n), cut in self.mc.items():
            self.m.add_implication(cut, self.p[0, v, l, n])
            self.m.add_implication(cut, self.p[1, v, l, n])
        for v in range(0, g.lines, 2):
            for a in MET1_LEVELS:
                for b in MET1_LEVELS:
                    if b <= a:
                        continue
                    if LEVELS[b] - LEVELS[a] < MCON_CLOSE:
                        self.m.add_bool_or([~self.mcany[v, a], ~self.mcany[v, b]])
                    elif b in met1_neighbour_levels(a):
                        for n in self.signal:
                            self.m.add_bool_or([~self.mc[v, a, n], ~self.mc[v, b, n]])

    def neighbours(self, layer, v, l):
        out = [(u, l) for u in (v - 1, v + 1) if 0 <= u < self.geo.lines]
        levels = li1_neighbour_levels(l) if layer == 0 else met1_neighbour_levels(l)
        return out + [(v, m) for m in levels]

    # ends: no stubs under li.6 or m1.6, no open ends, no squares

    def ends(self):
        g = self.geo
        for (layer, v, l, n), here in self.p.items():
            around = [self.p[layer, u, m, n] for (u, m) in self.neighbours(layer, v, l)]
            cut = self.mc.get((v, l, n))
            a = self.anc.get((v, l, n)) if layer == 0 else None
            if self.on("ends"):
                lone = around + ([a] if a is not None else [])
                self.m.add_bool_or(lone).only_enforce_if(here)
                pin_end = layer == 0 and n in self.pins and l in ACCESS_LEVELS
                if not pin_end:
                    # two ways out, as one clause for each way: the others hold at least one
                    ways = around + ([cut] if cut is not None else [])
                    free = [~here] + ([a] if a is not None else [])
                    for skip in range(len(ways)):
                        self.m.add_bool_or(free + ways[:skip] + ways[skip + 1 :])
        if not self.on("squares"):
            return
        for layer in (0, 1):
            for v in range(g.lines - 1):
                for l in range(len(LEVELS)):
                    if layer == 1 and l not in MET1_LEVELS:
                        continue
                    for m in (li1_neighbour_levels(l) if layer == 0 else met1_neighbour_levels(l)):
                        if m < l:
                            continue
                        corners = [(v, l), (v + 1, l), (v, m), (v + 1, m)]
                        for n in self.signal:
                            clause = [~self.p[layer, u, k, n] for (u, k) in corners]
                            if layer == 0:
                                clause += [self.anc[u, k, n] for (u, k) in corners if (u, k, n) in self.anc]
                            self.m.add_bool_or(clause)

    # connectivity: the fixed cuts of the model; the runner adds the cuts of each answer's pieces

    def connectivity(self):
        self.nodes = list(self.used)
        # A joined gate line with a pad in each half is one piece of poly, but the layout model
        # joins a net's points only through li1, met1 and mcons, so the poly is no link here.
        self.cuts = 0
        if not self.on("connectivity"):
            return
        for n in self.signal:
            self.fixed_cuts(n)
            self.tree(n)

    def tree(self, n):
        """Every held point has a parent of lower rank, over a link the answer holds, down to one
        root on a terminal. So the net is one piece with a terminal, as the runner's check asks."""
        terminals = {(0, v, l): a for (v, l, k), a in self.anc.items() if k == n}
        depth = len(self.nodes) - 1
        rank = {x: self.m.new_int_var(0, depth, "") for x in self.nodes}
        roots = []
        for x in self.nodes:
            here = self.p[x + (n,)]
            ways = []
            if x in terminals:
                root = self.aux()
                self.m.add_implication(root, terminals[x])
                self.m.add(rank[x] == 0).only_enforce_if(root)
                roots.append(root)
                ways.append(root)
            for y, lit in self.links(x, n):
                step = self.aux()
                self.m.add_implication(step, here)
                self.m.add_implication(step, self.p[y + (n,)])
                if x[0] != y[0]:
                    self.m.add_implication(step, lit)
                self.m.add(rank[x] >= rank[y] + 1).only_enforce_if(step)
                ways.append(step)
            self.m.add_bool_or([~here] + ways)
        self.m.add(sum(roots) == self.lor([self.p[x + (n,)] for x in self.nodes]))

    def fixed_cuts(self, n):
        g = self.geo
        V = g.lines
        # left of each line: a net on both sides crosses between line v and v + 1
        has = []
        for v in range(V):
            has.append(self.lor([self.p[key + (n,)] for key in self.nodes if key[1] == v]))
        for v in range(V - 1):
            left = self.lor(has[: v + 1])
            right = self.lor(has[v + 1 :])
            crossing = []
            for l in range(len(LEVELS)):
                for layer in (0, 1):
                    if (layer, v, l) in self.used:
                        crossing.append(self.land([self.p[layer, v, l, n], self.p[layer, v + 1, l, n]]))
            self.m.add_bool_or([~left, ~right] + crossing)
        # below each level: a net on both sides crosses upward
        rows = []
        for l in range(len(LEVELS)):
            rows.append(self.lor([self.p[key + (n,)] for key in self.nodes if key[2] == l]))
        for l in range(len(LEVELS) - 1):
            below = self.lor(rows[: l + 1])
            above = self.lor(rows[l + 1 :])
            crossing = []
            for v in range(V):
                crossing.append(self.land([self.p[0, v, l, n], self.p[0, v, l + 1, n]]))
                for a in MET1_LEVELS:
                    for b in met1_neighbour_levels(a):
                        if a <= l < b:
                            crossing.append(self.land([self.p[1, v, a, n], self.p[1, v, b, n]]))
            self.m.add_bool_or([~below, ~above] + crossing)
        self.band_cuts(n)

    def band_cuts(self, n):
        """Every band of neighbouring lines within a half: a net that holds a point inside it and
        one outside it holds a point next to the band."""
        V = self.geo.lines
        middle = len(LEVELS) // 2
        halves = [range(0, middle), range(middle, len(LEVELS))]
        held = {}
        for h, levels in enumerate(halves):
            for v in range(V):
                held[v, h] = self.lor([self.p[x + (n,)] for x in self.nodes if x[1] == v and x[2] in levels])
        for h, levels in enumerate(halves):
            other_half = self.lor([held[v, 1 - h] for v in range(V)])
            left_of = [self.lor([held[u, h] for u in range(v + 1)]) for v in range(V)]
            right_of = [self.lor([held[u, h] for u in range(v, V)]) for v in range(V)]
            # li1 leaves a half only to the level beside the middle, and met1 never does
            across = middle if h == 0 else middle - 1
            for first in range(V):
                for last in range(first, V):
                    inside = self.lor([held[v, h] for v in range(first, last + 1)])
                    boundary = []
                    for u in (first - 1, last + 1):
                        if 0 <= u < V:
                            boundary += [self.p[layer, u, l, n] for l in levels for layer in (0, 1) if (layer, u, l) in self.used]
                    for v in range(first, last + 1):
                        boundary.append(self.p[0, v, across, n])
                    outside = [other_half]
                    if first > 0:
                        outside.append(left_of[first - 1])
                    if last < V - 1:
                        outside.append(right_of[last + 1])
                    for lit in outside:
                        self.m.add_bool_or([~inside, ~lit] + boundary)

    def pieces(self, solver):
        """Pieces of every signal net in an answer, each as a set of nodes."""
        out = {}
        for n in self.signal:
            points = {key for key in self.nodes if solver.boolean_value(self.p[key + (n,)])}
            found = []
            while points:
                start = points.pop()
                piece = {start}
                queue = deque([start])
                while queue:
                    x = queue.popleft()
                    for y, _ in self.links(x, n):
                        if y in points and self.link_on(x, y, n, solver):
                            points.discard(y)
                            piece.add(y)
                            queue.append(y)
                found.append(piece)
            out[n] = found
        return out

    def links(self, x, n):
        """Nodes joined to x, each with the literal that a crossing to it needs."""
        layer, v, l = x
        out = [((layer, u, m), self.p[layer, u, m, n]) for (u, m) in self.neighbours(layer, v, l)]
        if (v, l, n) in self.mc:
            out.append(((1 - layer, v, l), self.mc[v, l, n]))
        return out

    def link_on(self, x, y, n, solver):
        if x[0] != y[0]:
            return solver.boolean_value(self.mc[x[1], x[2], n])
        return True

    def add_cut(self, n, region):
        """A net with a point in the region and a terminal outside it crosses out of the region; a
        net with a point in the region and none of its terminals there crosses out as well."""
        boundary = []
        for x in region:
            for y, lit in self.links(x, n):
                if y in region:
                    continue
                boundary.append(lit)
        inside = self.lor([self.p[x + (n,)] for x in region])
        terminals_in = [a for (v, l, k), a in self.anc.items() if k == n and (0, v, l) in region]
        terminals_out = [a for (v, l, k), a in self.anc.items() if k == n and (0, v, l) not in region]
        if terminals_out:
            self.m.add_bool_or([~inside, ~self.lor(terminals_out)] + boundary)
        self.m.add_bool_or([~inside] + boundary + terminals_in)
        self.cuts += 2

    def add_far_cut(self, n, piece, others):
        """The same cut on the widest region that holds the piece and keeps clear of the others."""
        rest = set().union(*others)
        near = set(rest)
        for x in rest:
            for y, _ in self.links(x, n):
                near.add(y)
        region = (set(self.nodes) - near) | piece
        self.add_cut(n, region)

    def has_anchor(self, piece, n, solver):
        return any(x[0] == 0 and (x[1], x[2], n) in self.anc and solver.boolean_value(self.anc[x[1], x[2], n]) for x in piece)

    # pins: at least two access points, each covered by the pin's li1 and clear of met1 and mcons

    def pins_access(self):
        if not self.on("pins"):
            return
        g = self.geo
        for n in self.pins:
            self.m.add(sum(self.ap[n, k, l] for k in range(g.sites) for l in ACCESS_LEVELS) >= 2)
        for (n, k, l), ap in self.ap.items():
            for v in g.cover(k):
                self.m.add_implication(ap, self.p[0, v, l, n])
            x = g.track_x(k)
            for v in range(g.lines):
                if abs(g.x(v) - x) < ACCESS_MET1_CLEAR:
                    self.m.add_implication(ap, ~self.used[1, v, l])
                if v % 2 == 0 and abs(g.x(v) - x) < ACCESS_MCON_CLEAR:
                    for m in MET1_LEVELS:
                        if abs(LEVELS[m] - LEVELS[l]) < ACCESS_MCON_BESIDE:
                            self.m.add_implication(ap, ~self.mcany[v, m])

    # symmetry: mirror, halves and equal devices

    def symmetry(self):
        if not self.on("symmetry"):
            return
        inst, g = self.inst, self.geo
        count = len(inst["devices"])
        C = g.columns
        lone = [i for i in range(count) if not any(equal_devices(inst, i, j) for j in range(count) if j != i)]
        if lone:
            i = lone[0]
            for (j, b, c), place in self.pl.items():
                if j == i and (band_half(b) == 1 or c > C - 1 - c):
                    self.m.add(place == 0)
        pos = {}
        for i in range(count):
            pos[i] = sum(place * (b * C + c) for (j, b, c), place in self.pl.items() if j == i)
        for i in range(count):
            for j in range(i + 1, count):
                if equal_devices(inst, i, j):
                    self.m.add(pos[i] < pos[j])
                    break


# solving

MAX_ROUNDS = 400


def solve_once(layout, seed, limit):
    solver = cp_model.CpSolver()
    solver.parameters.num_workers = 1
    solver.parameters.random_seed = seed
    solver.parameters.max_deterministic_time = max(limit, 0.0)
    status = solver.solve(layout.m)
    return solver, STATUS.get(status, str(status))


def solve(layout, seed, limit):
    """Solve, add the cuts of every net in more than one piece, and solve again until an answer
    is connected or the width is infeasible. The limit counts for all rounds together."""
    start = time.perf_counter()
    used = 0.0
    rounds = 0
    while True:
        rounds += 1
        solver, status = solve_once(layout, seed, limit - used)
        used += solver.deterministic_time
        if status not in ("OPTIMAL", "FEASIBLE") or not layout.on("connectivity"):
            break
        broken = False
        for n, found in layout.pieces(solver).items():
            if len(found) > 1 or (found and not layout.has_anchor(found[0], n, solver)):
                broken = True
                for piece in found:
                    layout.add_cut(n, piece)
                    if len(found) > 1:
                        layout.add_far_cut(n, piece, [q for q in found if q is not piece])
        if not broken:
            break
        if rounds >= MAX_ROUNDS:
            status = "UNKNOWN"
            break
        if used >= limit:
            status = "UNKNOWN"
            break
        # the last answer is a hint for the next round, which mostly needs a local repair
        layout.m.clear_hints()
        for var in layout.named.values():
            layout.m.add_hint(var, solver.boolean_value(var))
    stats = {"rounds": rounds, "cuts": layout.cuts, "deterministic_time": round(used, 4), "seconds": round(time.perf_counter() - start, 3)}
    return solver, status, stats


def model_size(layout):
    proto = layout.m.proto
    return {"variables": len(proto.variables), "constraints": len(proto.constraints)}


def values_of(layout, solver):
    values = {"W": layout.geo.sites}
    for name, v in layout.named.items():
        if solver.boolean_value(v):
            values[name] = True
    # the drawing reads the contacted slots as ct_{band}_{slot}, which the format table leaves out
    for (b, s), ct in layout.contacted.items():
        if solver.boolean_value(ct):
            values[f"ct_{b}_{s}"] = True
    return values


def check_connected(inst, geo, values):
    """Every signal net's points, pads and contacts in one piece, from the values alone."""
    problems = []
    for n in range(len(inst["nets"])):
        if inst["nets"][n]["kind"] != "Signal":
            continue
        points = set()
        for layer in (0, 1):
            for v in range(geo.lines):
                for l in range(len(LEVELS)):
                    if values.get(f"p{layer}_{v}_{l}_{n}"):
                        points.add((layer, v, l))
        if not points:
            continue
        start = next(iter(points))
        seen = {start}
        queue = deque([start])
        while queue:
            layer, v, l = queue.popleft()
            steps = [(layer, v - 1, l), (layer, v + 1, l)]
            levels = li1_neighbour_levels(l) if layer == 0 else met1_neighbour_levels(l)
            steps += [(layer, v, m) for m in levels]
            if values.get(f"mc_{v}_{l}_{n}"):
                steps.append((1 - layer, v, l))
            for step in steps:
                if step in points and step not in seen:
                    seen.add(step)
                    queue.append(step)
        if seen != points:
            problems.append(f"net {inst['nets'][n]['name']} is in more than one piece")
    return problems


PLACEMENT_GROUPS = ("placement", "diffusion", "contacts", "breaks", "poly", "pads", "symmetry")


def placement_bound(inst, seed, limit, groups):
    """The least width that the placement groups allow, with the tries of the narrower widths,
    which they refute. These groups are a relaxation of the full model, so a width they refute
    is infeasible in the full model too."""
    part = [g for g in groups if g in PLACEMENT_GROUPS]
    refuted = []
    for sites in range(inst["min_sites"], inst["max_sites"] + 1):
        layout = Layout(inst, sites, part)
        solver, status, stats = solve(layout, seed, limit)
        if status != "INFEASIBLE":
            return sites, refuted
        refuted.append({"width": sites, "status": status, "model": "placement", **stats, **model_size(layout)})
    return None, refuted


def search(inst, seed, limit, groups):
    low, tries = placement_bound(inst, seed, limit, groups)
    if low is None:
        raise SearchError(f"no width up to {inst['max_sites']} sites is feasible", tries)
    for sites in range(low, inst["max_sites"] + 1):
        layout = Layout(inst, sites, groups)
        size = model_size(layout)
        solver, status, stats = solve(layout, seed, limit)
        tries.append({"width": sites, "status": status, "model": "full", **stats, **size})
        if status == "INFEASIBLE":
            continue
        if status in ("OPTIMAL", "FEASIBLE"):
            values = values_of(layout, solver)
            problems = check_connected(inst, layout.geo, values)
            if problems:
                raise SearchError(f"width {sites}: the answer fails its own check: {'; '.join(problems)}", tries)
            return {"width": sites, "status": status, "size": model_size(layout), "values": values}, tries
        reason = "deterministic-time limit reached" if stats["deterministic_time"] >= limit * 0.99 else "no answer"
        if stats["rounds"] >= MAX_ROUNDS:
            reason = f"{MAX_ROUNDS} rounds of cuts"
        raise SearchError(f"width {sites}: {status} ({reason}, {stats['deterministic_time']} of {limit})", tries)
    raise SearchError(f"no width up to {inst['max_sites']} sites is feasible", tries)


# pinning another solver's answer

PINNED = ("pl_", "fl_", "pd_", "sl_", "sr_", "jn_", "sg_", "p0_", "p1_", "mc_")


def load_answer(path):
    try:
        with open(path) as f:
            answer = json.load(f)
        values = answer["values"]
        sites = int(values["W"])
    except (OSError, ValueError, KeyError, TypeError) as e:
        raise InstanceError(f"{path}: not a solver answer ({e})")
    if "width" in answer and answer["width"] != sites:
        raise InstanceError(f"{path}: width {answer['width']} and W {sites} disagree")
    return sites, values


def supply_point(layout, name):
    """Points and mcons named on a supply net: our supply straps are not points, and the drawing
    reads points of signal nets only, so these are left out of the pin."""
    if not name.startswith(("p0_", "p1_", "mc_")):
        return False
    net = int(name.rsplit("_", 1)[1])
    return net not in layout.signal


def pinned(layout, values, with_access):
    families = PINNED + (("ap_",) if with_access else ())
    named = [k for k, v in values.items() if v is True and k.startswith(families)]
    ignored = sorted(k for k in named if supply_point(layout, k) or loose_shift(values, k))
    unknown = sorted(k for k in named if k not in layout.named and k not in ignored)
    for name, var in layout.named.items():
        if name.startswith(families):
            layout.m.add(var == (1 if values.get(name) is True and name not in ignored else 0))
    return unknown, ignored


def loose_shift(values, name):
    """A shift named where the answer has no pad means nothing to the drawing; our model holds
    every shift to its pad, so such a shift is left out of the pin."""
    if not name.startswith(("sl_", "sr_")):
        return False
    return values.get("pd_" + name[3:]) is not True


def pin(inst, path, seed, limit, with_access=False):
    sites, values = load_answer(path)
    if not inst["min_sites"] <= sites <= inst["max_sites"]:
        return {"accepted": False, "width": sites, "reason": f"width {sites} is outside {inst['min_sites']} to {inst['max_sites']}"}
    groups = [g for g in GROUPS if g != "symmetry"]
    layout = Layout(inst, sites, groups)
    unknown, ignored = pinned(layout, values, with_access)
    if unknown:
        return {"accepted": False, "width": sites, "reason": "decisions outside this model", "names": unknown[:20]}
    solver, status, stats = solve(layout, seed, limit)
    report = {"width": sites, "status": status, **stats}
    if ignored:
        report["ignored"] = len(ignored)
    if status in ("OPTIMAL", "FEASIBLE"):
        return {"accepted": True, **report}
    if status != "INFEASIBLE":
        return {"accepted": False, "reason": "no answer within the limit", **report}
    rejecting = []
    for group in groups:
        trial = Layout(inst, sites, [g for g in groups if g != group])
        pinned(trial, values, with_access)
        _, trial_status, _ = solve(trial, seed, limit)
        if trial_status in ("OPTIMAL", "FEASIBLE"):
            rejecting.append(group)
    return {"accepted": False, "reason": "infeasible with these decisions", "rejected_by": rejecting, **report}


def write_json(path, data):
    text = json.dumps(data, indent=1, sort_keys=False)
    if path:
        with open(path, "w") as f:
            f.write(text + "\n")
    else:
        print(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description="CP-SAT least-width search of a yamuk instance")
    parser.add_argument("instance")
    parser.add_argument("--out")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--limit", type=float, default=200.0, help="deterministic time for each width")
    parser.add_argument("--no-symmetry", action="store_true")
    parser.add_argument("--drop", default="", help="constraint groups to leave out, comma separated")
    parser.add_argument("--pin", help="another solver's answer to fix in this model")
    parser.add_argument("--pin-access", action="store_true", help="fix the access points as well")
    args = parser.parse_args(argv)

    dropped = [g for g in args.drop.split(",") if g]
    for g in dropped:
        if g not in GROUPS:
            print(f"cpsat_run: unknown group {g}", file=sys.stderr)
            return 2
    if args.no_symmetry:
        dropped.append("symmetry")
    groups = [g for g in GROUPS if g not in dropped]
    settings = {"seed": args.seed, "max_deterministic_time": args.limit, "num_workers": 1, "groups": groups}

    try:
        inst = load_instance(args.instance)
        if args.pin:
            result = pin(inst, args.pin, args.seed, args.limit, args.pin_access)
            write_json(args.out, {"pinned": args.pin, **result, "settings": settings})
            print("accepted" if result["accepted"] else f"rejected: {result.get('reason')} {result.get('rejected_by', result.get('names', ''))}")
            return 0 if result["accepted"] else 1
        start = time.perf_counter()
        answer, tries = search(inst, args.seed, args.limit, groups)
    except InstanceError as e:
        print(f"cpsat_run: {e}", file=sys.stderr)
        return 2
    except SearchError as e:
        message, tries = e.args
        write_json(args.out, {"width": None, "error": message, "tries": tries, "settings": settings})
        print(f"cpsat_run: {message}", file=sys.stderr)
        return 1
    result = {
        "width": answer["width"],
        "status": answer["status"],
        "tries": tries,
        "size": answer["size"],
        "seconds": round(time.perf_counter() - start, 3),
        "settings": settings,
        "values": answer["values"],
    }
    write_json(args.out, result)
    for t in tries:
        print(f"W={t['width']} {t['model']} {t['status']} dtime {t['deterministic_time']} wall {t['seconds']} s, {t['rounds']} rounds, {t['cuts']} cuts, {t['variables']} variables, {t['constraints']} constraints")
    return 0


if __name__ == "__main__":
    sys.exit(main())
