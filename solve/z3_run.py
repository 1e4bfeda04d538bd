#!/usr/bin/env python3
"""Solve a yamuk SMT-LIB2 model for the least width in sites with z3."""

import argparse
import json
import os
import re
import sys
import time

import z3

SEED = 1

# A model with a bit-vector W is bit-blasted whole and handed to z3's SAT solver. On c2r_1
# this proved W = 5 unsat in 25 s, where the default solver ran past 400 s. The SAT solver
# takes no Int, so a model with an Int W goes to the default solver.
TACTICS = ("simplify", "propagate-values", "solve-eqs", "card2bv", "bit-blast", "sat")

# Leave timeout, max_memory and every threads option unset, because each makes the answer
# depend on the machine and not only on the model, the seed and the counts.
PARAMS = {"random_seed": SEED}

DECLARATION = re.compile(r"\(declare-const\s+([^\s()|]+)\s+(Bool|Int|\(_\s+BitVec\s+(\d+)\s*\))\s*\)")


class SolveError(Exception):
    pass


def settings(kind, rlimit):
    chosen = {"solver": kind, "parallel.enable": False, **PARAMS, "rlimit": rlimit}
    if kind == "bit-blast":
        chosen["tactics"] = list(TACTICS)
    return chosen


def solver(kind, ctx, rlimit):
    z3.set_param("parallel.enable", False)
    s = z3.Then(*TACTICS, ctx=ctx).solver() if kind == "bit-blast" else z3.Solver(ctx=ctx)
    for name, value in PARAMS.items():
        s.set(name, value)
    s.set("rlimit", rlimit)
    return s


def rlimit_count(s):
    stats = s.statistics()
    for key in stats.keys():
        if key == "rlimit count":
            return int(stats.get_key_value(key))
    raise SolveError("z3 statistics have no rlimit count")


def declarations(model_path):
    if not os.path.isfile(model_path):
        raise SolveError(f"{model_path}: no such model")
    with open(model_path) as f:
        text = f.read()
    return {name: int(bits) if bits else sort for name, sort, bits in DECLARATION.findall(text)}


def solver_kind(sorts):
    return "default" if sorts.get("W") == "Int" else "bit-blast"


def constant(name, sort, ctx=None):
    if sort == "Bool":
        return z3.Bool(name, ctx)
    if sort == "Int":
        return z3.Int(name, ctx)
    return z3.BitVec(name, sort, ctx)


def width_var(model_path, ctx=None):
    sorts = declarations(model_path)
    if "W" not in sorts:
        raise SolveError(f"{model_path}: the model declares no W")
    return constant("W", sorts["W"], ctx)


def load(model_path, rlimit, ctx=None):
    sorts = declarations(model_path)
    s = solver(solver_kind(sorts), ctx, rlimit)
    try:
        s.from_file(model_path)
    except z3.Z3Exception as e:
        raise SolveError(f"{model_path}: {str(e)[:400]}") from e
    if len(s.assertions()) == 0:
        raise SolveError(f"{model_path}: the model asserts nothing")
    if "W" not in sorts:
        raise SolveError(f"{model_path}: the model declares no W")
    return s


def model_values(model, sorts, ctx):
    values = {}
    for name, sort in sorts.items():
        value = model.eval(constant(name, sort, ctx), model_completion=True)
        if z3.is_true(value):
            values[name] = True
        elif z3.is_false(value):
            continue
        elif z3.is_int_value(value) or z3.is_bv_value(value):
            values[name] = value.as_long()
        else:
            raise SolveError(f"unexpected value for {name}: {value}")
    return values


def check_width(model_path, width, rlimit):
    # A fresh context for every width, so one width's answer never depends on the others and
    # the rlimit count of its statistics is this width's own, not the sum since the start.
    ctx = z3.Context()
    s = load(model_path, rlimit, ctx)
    size = {"variables": len(declarations(model_path)), "assertions": len(s.assertions())}
    w = width_var(model_path, ctx)
    if z3.is_bv(w) and not 0 <= width < 2 ** w.size():
        raise SolveError(f"{model_path}: width {width} does not fit W of {w.size()} bits")
    s.add(w == width)

    started = time.monotonic()
    answer = s.check()
    elapsed = time.monotonic() - started
    result = {"width": width, "answer": str(answer), "seconds": round(elapsed, 3), "rlimit": rlimit_count(s)}
    if answer == z3.unknown:
        result["reason"] = s.reason_unknown()
    return result, s, size


def search(model_path, low, high, rlimit, label):
    tries = []
    for width in range(low, high + 1):
        result, s, size = check_width(model_path, width, rlimit)
        tries.append(result)
        print(f"z3_run: {label} W = {width}: {result['answer']} in {result['seconds']} s, rlimit {result['rlimit']}", flush=True)
        if result["answer"] == "unknown":
            raise SolveError(f"{label} width {width}: z3 answered unknown ({result.get('reason', '')})")
        if result["answer"] == "sat":
            return width, tries, s, size
    raise SolveError(f"{label}: no width from {low} to {high} sites is satisfiable")


def solve(model_path, low, high, rlimit, bound=None):
    sorts = declarations(model_path)
    result = {"seed": SEED, "rlimit_limit": rlimit, "settings": settings(solver_kind(sorts), rlimit), "bound": None, "bound_tries": []}

    # placement bound
    if bound is not None:
        low, result["bound_tries"], _, result["bound_size"] = search(bound, low, high, rlimit, "placement")
        result["bound"] = low
        result["bound_settings"] = settings(solver_kind(declarations(bound)), rlimit)

    # full model
    width, result["tries"], s, result["size"] = search(model_path, low, high, rlimit, "full model")
    values = model_values(s.model(), sorts, s.ctx)
    if values.get("W") != width:
        raise SolveError(f"width {width}: the model gives W = {values.get('W')}")
    result.update(width=width, values=values)
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("model")
    parser.add_argument("--bound", help="placement part of the model, searched first for a lower bound")
    parser.add_argument("--low", type=int, required=True)
    parser.add_argument("--high", type=int, required=True)
    parser.add_argument("--rlimit", type=int, required=True)
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        result = solve(args.model, args.low, args.high, args.rlimit, args.bound)
    except SolveError as e:
        print(f"z3_run: {e}", file=sys.stderr)
        return 1
    tmp = args.out + ".tmp"
    with open(tmp, "w") as f:
        json.dump(result, f, indent=1, sort_keys=True)
    os.replace(tmp, args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
