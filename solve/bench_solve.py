#!/usr/bin/env python3
"""Time the whole z3 search, placement bound and full model, on a few cells."""

import argparse
import json
import os
import shutil
import subprocess
import sys
import time

import z3_run

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCH = {"c2r_1": "tests/cases/bench/c2r_1.toml", "c2_8": "tests/cases/bench/c2_8.toml"}


def library_cells():
    """Every cell of cells/, then the bench instances."""
    folder = os.path.join(ROOT, "cells")
    names = sorted(os.path.splitext(name)[0] for name in os.listdir(folder) if name.endswith(".toml"))
    return {**{name: f"cells/{name}.toml" for name in names}, **BENCH}


CELLS = library_cells()
YAMUK = "target/release/yamuk"
OUT = "build/bench"
RLIMIT = 4_000_000_000
ROUNDS = 400


class BenchError(Exception):
    pass


def write_models(cell, folder):
    # Clear the folder first, so that no cuts file of an earlier run is left beside the models.
    shutil.rmtree(folder, ignore_errors=True)
    command = [os.path.join(ROOT, YAMUK), "models", os.path.join(ROOT, CELLS[cell]), "--out", folder]
    finished = subprocess.run(command, capture_output=True, text=True)
    if finished.returncode != 0:
        raise BenchError(f"yamuk models failed: {finished.stderr.strip()}")
    try:
        low, high = (int(word) for word in finished.stdout.split())
    except ValueError as e:
        raise BenchError(f"yamuk models printed {finished.stdout.strip()!r}, not a width range") from e
    with open(os.path.join(folder, "instance.json")) as f:
        devices = len(json.load(f)["devices"])
    return devices, low, high


def run(cell, rlimit, rounds):
    folder = os.path.join(ROOT, OUT, cell)
    devices, low, high = write_models(cell, folder)
    print(f"bench: {cell}, {devices} devices, W from {low} to {high}", flush=True)

    def pattern(kind, ext):
        return os.path.join(folder, f"{kind}_{{width}}.{ext}")

    started = time.monotonic()
    try:
        result = z3_run.solve(
            pattern("model", "smt2"),
            pattern("graph", "json"),
            low,
            high,
            rlimit,
            rounds,
            bound=pattern("placement", "smt2"),
            cuts_pattern=pattern("cuts", "smt2"),
        )
    except z3_run.SolveError as e:
        raise BenchError(f"the search failed after {time.monotonic() - started:.1f} s: {e}") from e
    return {"cell": cell, "devices": devices, "seconds": time.monotonic() - started, "result": result}


def print_table(row):
    result = row["result"]
    print()
    print(f"{row['cell']}, {row['devices']} devices")
    print(f"{'model':<10}{'W':>3}  {'answer':<8}{'seconds':>9}{'rlimit':>14}{'rounds':>8}{'cuts':>7}")
    for label, tries in (("placement", result["bound_tries"]), ("full", result["tries"])):
        for t in tries:
            print(
                f"{label:<10}{t['width']:>3}  {t['answer']:<8}{t['seconds']:>9.2f}"
                f"{t['rlimit']:>14}{t['rounds']:>8}{t['cuts']:>7}"
            )
    size = result["size"]
    print(f"search {row['seconds']:.1f} s, bound {result['bound']} sites, width {result['width']} sites")
    print(f"model at {result['width']} sites: {size['variables']} variables, {size['assertions']} assertions")
    print(flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cells", nargs="+", choices=list(CELLS), default=list(CELLS), help="cells to run")
    parser.add_argument("--rlimit", type=int, default=RLIMIT)
    parser.add_argument("--rounds", type=int, default=ROUNDS)
    args = parser.parse_args(argv)

    failed = False
    for cell in args.cells:
        try:
            row = run(cell, args.rlimit, args.rounds)
        except BenchError as e:
            print(f"\n{cell}: {e}\n", flush=True)
            failed = True
            continue
        print_table(row)
    print(f"z3 settings: {json.dumps(z3_run.settings(args.rlimit, args.rounds), sort_keys=True)}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
