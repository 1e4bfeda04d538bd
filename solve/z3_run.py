#!/usr/bin/env python3
"""Solve a yamuk SMT-LIB2 model for the least width in sites with z3."""

import argparse
import json
import os
import sys
import time

import z3

SEED = 1


class SolveError(Exception):
    pass


def solver(rlimit, ctx=None):
    z3.set_param("parallel.enable", False)
    s = z3.Solver(ctx=ctx)
    s.set("random_seed", SEED)
    s.set("rlimit", rlimit)
    return s


def rlimit_count(s):
    stats = s.statistics()
    for key in stats.keys():
        if key == "rlimit count":
            return int(stats.get_key_value(key))
    raise SolveError("z3 statistics have no rlimit count")


def load(model_path, rlimit, ctx=None):
    s = solver(rlimit, ctx)
    try:
        s.from_file(model_path)
    except z3.Z3Exception as e:
        raise SolveError(f"{model_path}: {str(e)[:400]}") from e
    if len(s.assertions()) == 0:
        raise SolveError(f"{model_path}: the model asserts nothing")
    return s


def check_width(s, width_var, width):
    # No push: in incremental mode the default solver is slower. On the trunk model of c2_1,
    # W = 7 was sat in 166 s without it and in 296 s with it.
    s.add(width_var == width)
    started = time.monotonic()
    answer = s.check()
    elapsed = time.monotonic() - started
    result = {"width": width, "answer": str(answer), "seconds": round(elapsed, 3), "rlimit": rlimit_count(s)}
    model = s.model() if answer == z3.sat else None
    if answer == z3.unknown:
        result["reason"] = s.reason_unknown()
    return result, model


def model_values(model):
    values = {}
    for decl in model.decls():
        value = model[decl]
        if z3.is_true(value):
            values[decl.name()] = True
        elif z3.is_false(value):
            continue
        elif z3.is_int_value(value):
            values[decl.name()] = value.as_long()
        else:
            raise SolveError(f"unexpected value for {decl.name()}: {value}")
    return values


def size_of(s):
    assertions = s.assertions()
    names = set()
    todo = list(assertions)
    seen = set()
    while todo:
        e = todo.pop()
        if e.get_id() in seen:
            continue
        seen.add(e.get_id())
        if z3.is_const(e) and e.decl().kind() == z3.Z3_OP_UNINTERPRETED:
            names.add(e.decl().name())
        todo.extend(e.children())
    return {"variables": len(names), "assertions": len(assertions)}


def solve(model_path, low, high, rlimit):
    if not os.path.isfile(model_path):
        raise SolveError(f"{model_path}: no such model")
    tries = []
    for width in range(low, high + 1):
        # A fresh context for every width, so one width's answer never depends on the others
        # and its rlimit count is its own, not the sum since the first width.
        ctx = z3.Context()
        s = load(model_path, rlimit, ctx)
        result, model = check_width(s, z3.Int("W", ctx), width)
        tries.append(result)
        print(f"z3_run: W = {width}: {result['answer']} in {result['seconds']} s, rlimit {result['rlimit']}", flush=True)
        if result["answer"] == "unknown":
            raise SolveError(f"width {width}: z3 answered unknown ({result.get('reason', '')})")
        if result["answer"] == "sat":
            values = model_values(model)
            if values.get("W") != width:
                raise SolveError(f"width {width}: the model gives W = {values.get('W')}")
            return {"width": width, "tries": tries, "size": size_of(s), "seed": SEED, "rlimit_limit": rlimit, "values": values}
    raise SolveError(f"no width from {low} to {high} sites is satisfiable")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("model")
    parser.add_argument("--low", type=int, required=True)
    parser.add_argument("--high", type=int, required=True)
    parser.add_argument("--rlimit", type=int, required=True)
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        result = solve(args.model, args.low, args.high, args.rlimit)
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
