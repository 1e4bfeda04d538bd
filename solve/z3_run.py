#!/usr/bin/env python3
"""Search a cell's least width in sites with z3, from yamuk's models at each width."""

import argparse
import json
import os
import re
import sys
import time

import z3

SEED = 1

# z3's finite-domain solver bit-blasts the Boolean and cardinality model into its SAT core and
# stays incremental, so the connectivity cuts of each round are added to the same search. The
# default solver and a bit-blasting tactic both ran past 300 s on c2_1 at 5 sites when the
# model held its nets together with falling ranks instead.
LOGIC = "QF_FD"

# Leave timeout, max_memory and every threads option unset, because each makes the answer
# depend on the machine and not only on the model, the seed and the counts.
PARAMS = {"random_seed": SEED}

# A piece of a net that an answer leaves apart gives a cut for its own region and for that
# region grown by each ring of neighbouring points up to this many. At the least width of each
# cell, seed 1, 0 to 3 rings took these rlimit counts in millions (local runs at dca971f):
#
#   c2_1      51.2   19.3   27.4   19.4
#   ac2p_1    38.3   25.2    5.2   15.8
#   c2_2      70.4   87.4   38.4   85.4
#   c2_4     123.8  258.3  152.6  188.7
#   mutex2_1  1409    818    654    558
#
# Two rings give the least sum over the small cells and a little over half the mutex's count.
RINGS = 2

DECLARATION = re.compile(r"\(declare-const\s+([^\s()|]+)\s+(Bool|Int)\s*\)")


class SolveError(Exception):
    pass


def settings(rlimit, rounds):
    return {"logic": LOGIC, "parallel.enable": False, **PARAMS, "rlimit": rlimit, "rounds": rounds}


def read_text(path, what):
    if not os.path.isfile(path):
        raise SolveError(f"{path}: no such {what}")
    with open(path) as f:
        text = f.read()
    if not text.strip():
        raise SolveError(f"{path}: the {what} is empty")
    return text


def declarations(text):
    return dict(DECLARATION.findall(text))


def load(path, ctx):
    text = read_text(path, "model")
    sorts = declarations(text)
    if sorts.get("W") != "Int":
        raise SolveError(f"{path}: the model declares no integer W")
    z3.set_param("parallel.enable", False)
    s = z3.SolverFor(LOGIC, ctx=ctx)
    for name, value in PARAMS.items():
        s.set(name, value)
    try:
        assertions = z3.parse_smt2_file(path, ctx=ctx)
    except z3.Z3Exception as e:
        raise SolveError(f"{path}: {str(e)[:400]}") from e
    if len(assertions) == 0:
        raise SolveError(f"{path}: the model asserts nothing")
    # Assert through the C API, in the file's order: Solver.add wraps each of the 65k
    # assertions of c2_1 in Python and took 3.7 s of a 4 s load.
    for i in range(len(assertions)):
        z3.Z3_solver_assert(ctx.ref(), s.solver, z3.Z3_ast_vector_get(ctx.ref(), assertions.vector, i))
    return s, sorts, len(assertions)


def load_graph(path):
    try:
        graph = json.loads(read_text(path, "routing graph"))
        nets = graph["nets"]
        for net in nets:
            for key in ("net", "points", "joins", "vias", "terminals"):
                if key not in net:
                    raise KeyError(key)
            points = set(net["points"])
            ends = [p for pair in net["joins"] for p in pair]
            ends += [p for _, a, b in net["vias"] for p in (a, b)]
            ends += [p for _, p in net["terminals"]]
            unknown = sorted(set(ends) - points)
            if unknown:
                raise KeyError(f"{net['net']} names points it does not list: {', '.join(unknown[:3])}")
    except (ValueError, KeyError, TypeError) as e:
        raise SolveError(f"{path}: not a routing graph ({e})") from e
    return nets


def rlimit_count(s):
    stats = s.statistics()
    for key in stats.keys():
        if key == "rlimit count":
            return int(stats.get_key_value(key))
    raise SolveError("z3 statistics have no rlimit count")


def true_names(model, sorts, ctx):
    """The declared Booleans that an answer holds true. A name the answer leaves out is false."""
    # Read the answer through the C API, because model.eval on each of c2_1's 6k names took
    # 0.37 s a round.
    c, m = ctx.ref(), model.model
    names = set()
    for i in range(z3.Z3_model_get_num_consts(c, m)):
        decl = z3.Z3_model_get_const_decl(c, m, i)
        if z3.Z3_get_bool_value(c, z3.Z3_model_get_const_interp(c, m, decl)) == z3.Z3_L_TRUE:
            name = z3.Z3_get_symbol_string(c, z3.Z3_get_decl_name(c, decl))
            if sorts.get(name) == "Bool":
                names.add(name)
    return names


def pieces(net, true):
    """The pieces of a net in an answer, each a set of point names."""
    used = [p for p in net["points"] if p in true]
    parent = {p: p for p in used}

    def find(p):
        while parent[p] != p:
            parent[p] = parent[parent[p]]
            p = parent[p]
        return p

    def join(a, b):
        if a in parent and b in parent:
            parent[find(a)] = find(b)

    for a, b in net["joins"]:
        join(a, b)
    for via, a, b in net["vias"]:
        if via in true:
            join(a, b)
    groups = {}
    for p in used:
        groups.setdefault(find(p), set()).add(p)
    return list(groups.values())


def neighbours(net):
    """Each point's ways out: a joined point, which the net joins by holding it, and the other
    layer where an mcon may sit, which the net reaches only through the mcon."""
    out = {p: set() for p in net["points"]}
    for a, b in net["joins"]:
        out[a].add((b, b))
        out[b].add((a, a))
    for via, a, b in net["vias"]:
        out[a].add((b, via))
        out[b].add((a, via))
    return out


class Cuts:
    """Connectivity cuts added to a solver, kept as SMT-LIB2 text so that a proof can be read
    again with the model."""

    def __init__(self, s, ctx):
        self.s, self.ctx, self.count, self.text = s, ctx, 0, []
        self.pending, self.names, self.declared = [], set(), set()

    def add(self, net, piece, next_to, true):
        region = set(piece)
        for ring in range(RINGS + 1):
            exits = {(q, literal) for p in region for q, literal in next_to[p] if q not in region}
            boundary = sorted({literal for _, literal in exits})
            inner = [t for t, p in net["terminals"] if p in region]
            if any(t in true for t in inner):
                outer = [t for t, p in net["terminals"] if p not in region]
                self.leave(inner, outer, boundary)
            elif ring == 0:
                self.hold(sorted(region)[0], inner, boundary)
            region |= {q for q, _ in exits}

    def leave(self, inner, outer, boundary):
        """Terminals on both sides of a region: the net uses a point next to it."""
        self.count += 1
        tag = f"cut_{self.count}"
        self.text += [f"(declare-const {tag}_in Bool)", f"(declare-const {tag}_out Bool)"]
        lines = [f"(assert (=> {t} {tag}_in))" for t in inner]
        lines += [f"(assert (=> {t} {tag}_out))" for t in outer]
        lines.append(f"(assert (or (not {tag}_in) (not {tag}_out) {' '.join(boundary)}))")
        self.names.update(inner, outer, boundary, [f"{tag}_in", f"{tag}_out"])
        self.text += lines
        self.pending += lines

    def hold(self, first, inner, boundary):
        """A piece with no terminal: its points need a terminal inside or a way out."""
        self.count += 1
        line = f"(assert (or (not {first}) {' '.join(inner + boundary)}))"
        self.names.update([first], inner, boundary)
        self.text.append(line)
        self.pending.append(line)

    def flush(self):
        """Assert the round's cuts in one parse, which gives the solver the same clauses as
        building them one by one through the Python API, at a fraction of the time."""
        if not self.pending:
            return
        # The solver keeps the names of its earlier parses, so each name is declared once.
        fresh = sorted(self.names - self.declared)
        declared = "".join(f"(declare-const {name} Bool)" for name in fresh)
        try:
            self.s.from_string(declared + "\n".join(self.pending))
        except z3.Z3Exception as e:
            raise SolveError(f"the cuts do not parse: {str(e)[:400]}") from e
        self.declared.update(fresh)
        self.pending, self.names = [], set()


def check_width(model_path, graph_path, width, rlimit, rounds):
    if rlimit <= 0 or rounds <= 0:
        raise SolveError(f"rlimit {rlimit} and rounds {rounds} must both be counts above zero")
    # A fresh context for every width, so one width's answer never depends on the others and
    # its counts are its own.
    ctx = z3.Context()
    s, sorts, asserted = load(model_path, ctx)
    nets = load_graph(graph_path) if graph_path else []
    size = {"variables": len(sorts), "assertions": asserted}
    cuts = Cuts(s, ctx)
    started = time.monotonic()
    for round_ in range(1, rounds + 1):
        left = rlimit - (rlimit_count(s) if round_ > 1 else 0)
        if left <= 0:
            answer = z3.unknown
            break
        s.set("rlimit", left)
        answer = s.check()
        if answer != z3.sat:
            break
        true = true_names(s.model(), sorts, ctx)
        apart = 0
        for net in nets:
            found = pieces(net, true)
            if len(found) > 1:
                apart += 1
                next_to = neighbours(net)
                for piece in found:
                    cuts.add(net, piece, next_to, true)
        cuts.flush()
        if apart == 0:
            break
    else:
        raise SolveError(f"{model_path}: nets still apart after {rounds} rounds")
    result = {
        "width": width,
        "answer": str(answer),
        "seconds": round(time.monotonic() - started, 3),
        "rlimit": rlimit_count(s),
        "rounds": round_,
        "cuts": cuts.count,
        **size,
    }
    if answer == z3.unknown:
        result["reason"] = s.reason_unknown() or "rlimit"
    return result, s, sorts, size, cuts


def search(model_pattern, graph_pattern, low, high, rlimit, rounds, label, cuts_pattern=None):
    tries = []
    for width in range(low, high + 1):
        model_path = model_pattern.format(width=width)
        graph_path = graph_pattern.format(width=width) if graph_pattern else None
        result, s, sorts, size, cuts = check_width(model_path, graph_path, width, rlimit, rounds)
        tries.append(result)
        print(
            f"z3_run: {label} W = {width}: {result['answer']} in {result['seconds']} s, "
            f"rlimit {result['rlimit']}, {result['rounds']} rounds, {result['cuts']} cuts",
            flush=True,
        )
        if cuts_pattern and cuts.text:
            write_atomic(cuts_pattern.format(width=width), "; connectivity cuts, written by z3_run.py\n" + "\n".join(cuts.text) + "\n")
        if result["answer"] == "unknown":
            raise SolveError(f"{label} width {width}: z3 answered unknown ({result['reason']})")
        if result["answer"] == "sat":
            return width, tries, s, sorts, size
    raise SolveError(f"{label}: no width from {low} to {high} sites is satisfiable")


def solve(model_pattern, graph_pattern, low, high, rlimit, rounds, bound=None, cuts_pattern=None):
    result = {"seed": SEED, "settings": settings(rlimit, rounds), "bound": None, "bound_tries": []}

    # placement bound
    if bound is not None:
        low, result["bound_tries"], _, _, result["bound_size"] = search(bound, None, low, high, rlimit, 1, "placement")
        result["bound"] = low

    # full model
    width, result["tries"], s, sorts, result["size"] = search(
        model_pattern, graph_pattern, low, high, rlimit, rounds, "full model", cuts_pattern
    )
    # The full model one site narrower is answered again unless the search did so, and both
    # answers are written whatever they are. `make proofs` judges them, so that a claim that is
    # not minimal is still drawn and fails there, apart from the drawn checks.
    below = width - 1
    if below < 1:
        raise SolveError(f"width {width}: no narrower width is left to prove unsat")
    proof = next((t for t in result["tries"] if t["width"] == below), None)
    if proof is None:
        proof, _, _, _, _ = check_width(
            model_pattern.format(width=below),
            graph_pattern.format(width=below) if graph_pattern else None,
            below,
            rlimit,
            rounds,
        )
        print(f"z3_run: proof W = {below}: {proof['answer']} in {proof['seconds']} s, rlimit {proof['rlimit']}", flush=True)
    result["proof"] = {"claim": result["tries"][-1], "below": proof}

    model = s.model()
    values = {name: True for name in true_names(model, sorts, s.ctx)}
    w = model.eval(z3.Int("W", s.ctx), model_completion=True)
    if not z3.is_int_value(w) or w.as_long() != width:
        raise SolveError(f"width {width}: the model gives W = {w}")
    values["W"] = width
    result.update(width=width, values=values)
    return result


# Names of the layout's decisions in the solution format; everything else follows from them.
DECISION = re.compile(r"^(pl|fl|pd|sl|sr|jn|ct|sg|nw|p0|p1|mc)_")
ROUTED = re.compile(r"^(p0|p1|mc)_")


def pin(model_path, graph_path, solution_path, rlimit, rounds):
    """Fixes every decision of another solver's answer in a model written without its symmetry
    group, and returns this model's answer: sat only if the answer is a layout of this model."""
    try:
        answer = json.loads(read_text(solution_path, "solution"))
        values = answer["values"]
        width = int(values["W"])
    except (ValueError, KeyError, TypeError) as e:
        raise SolveError(f"{solution_path}: not a solution ({e})") from e
    ctx = z3.Context()
    s, sorts, _ = load(model_path, ctx)
    nets = load_graph(graph_path) if graph_path else []

    # The supplies' points follow from their contacts, so only the routed nets' points, joins
    # and mcons are fixed.
    routed = {name for net in nets for name in net["points"]} | {via for net in nets for via, _, _ in net["vias"]}
    decisions = [
        name
        for name, sort in sorts.items()
        if sort == "Bool" and DECISION.match(name) and (not ROUTED.match(name) or name in routed)
    ]
    unknown = sorted(name for name in values if DECISION.match(name) and sorts.get(name) != "Bool")
    if unknown:
        return {"width": width, "answer": "unsat", "reason": f"names not in this model: {', '.join(unknown[:5])}"}
    s.add(z3.Int("W", ctx) == width)
    for name in decisions:
        literal = z3.Bool(name, ctx)
        s.add(literal if values.get(name) is True else z3.Not(literal))
    s.set("rlimit", rlimit)
    verdict = s.check()
    result = {"width": width, "answer": str(verdict), "rlimit": rlimit_count(s)}
    if verdict == z3.sat:
        true = true_names(s.model(), sorts, ctx)
        apart = [net["net"] for net in nets if len(pieces(net, true)) > 1]
        if apart:
            result.update(answer="unsat", reason=f"nets in pieces: {', '.join(apart)}")
    elif verdict == z3.unknown:
        raise SolveError(f"{model_path}: z3 answered unknown on the pinned solution ({s.reason_unknown() or 'rlimit'})")
    return result


def write_atomic(path, text):
    tmp = path + ".tmp"
    with open(tmp, "w") as f:
        f.write(text)
    os.replace(tmp, path)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--model", required=True, help="model at each width, with {width} in the path")
    parser.add_argument("--graph", help="routing graph at each width, with {width} in the path")
    parser.add_argument("--bound", help="placement part of the model at each width, searched first")
    parser.add_argument("--cuts", help="where the connectivity cuts of each width are written")
    parser.add_argument("--low", type=int)
    parser.add_argument("--high", type=int)
    parser.add_argument("--rlimit", type=int, required=True)
    parser.add_argument("--rounds", type=int, required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("--pin", help="another solver's answer, to be fixed in --model instead of a search")
    args = parser.parse_args(argv)
    if args.pin:
        try:
            result = pin(args.model, args.graph, args.pin, args.rlimit, args.rounds)
        except SolveError as e:
            print(f"z3_run: {e}", file=sys.stderr)
            return 1
        write_atomic(args.out, json.dumps(result, indent=1, sort_keys=True))
        print(f"z3_run: pinned answer at {result['width']} sites: {'accepted' if result['answer'] == 'sat' else 'refused'}")
        return 0 if result["answer"] == "sat" else 1
    if args.low is None or args.high is None:
        parser.error("a search needs --low and --high")
    try:
        result = solve(args.model, args.graph, args.low, args.high, args.rlimit, args.rounds, args.bound, args.cuts)
    except SolveError as e:
        print(f"z3_run: {e}", file=sys.stderr)
        return 1
    write_atomic(args.out, json.dumps(result, indent=1, sort_keys=True))
    return 0


if __name__ == "__main__":
    sys.exit(main())
