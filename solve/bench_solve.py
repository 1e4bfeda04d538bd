#!/usr/bin/env python3
"""Time the whole z3 search, placement bound and full model, on a few cells."""

import argparse
import json
import os
import re
import subprocess
import sys
import time

CELLS = {"c2_1": "cells/c2_1.toml", "c2r_1": "tests/cases/bench/c2r_1.toml"}
YAMUK = "target/release/yamuk"
RLIMIT = 4_000_000_000

DEVICE = re.compile(r"\(declare-const pl_(\d+)_")
WIDTH_RANGE = re.compile(r"\(bvuge W \(_ bv(\d+) \d+\)\) \(bvule W \(_ bv(\d+) \d+\)\)")


class BenchError(Exception):
    pass


def write_models(cell, spec, folder):
    os.makedirs(folder, exist_ok=True)
    model = os.path.join(folder, "model.smt2")
    placement = os.path.join(folder, "placement.smt2")
    for extra, path in (([], model), (["--placement"], placement)):
        status = subprocess.run([YAMUK, "model", spec, "--out", path, *extra])
        if status.returncode != 0:
            raise BenchError(f"{cell}: yamuk model failed")
    return model, placement


def describe(placement):
    with open(placement) as f:
        text = f.read()
    devices = len(set(DEVICE.findall(text)))
    found = WIDTH_RANGE.search(text)
    if devices == 0 or found is None:
        raise BenchError(f"{placement}: no placement variables or no range of W")
    return devices, int(found.group(1)), int(found.group(2))


def run(cell, spec, out, rlimit):
    folder = os.path.join(out, cell)
    model, placement = write_models(cell, spec, folder)
    devices, low, high = describe(placement)
    result_path = os.path.join(folder, "z3.json")
    if os.path.exists(result_path):
        os.remove(result_path)

    command = [sys.executable, os.path.join(os.path.dirname(__file__), "z3_run.py"), model, "--bound", placement]
    command += ["--low", str(low), "--high", str(high), "--rlimit", str(rlimit), "--out", result_path]
    print(f"bench: {cell}, {devices} devices, W from {low} to {high}", flush=True)
    started = time.monotonic()
    status = subprocess.run(command)
    total = time.monotonic() - started
    if status.returncode != 0:
        raise BenchError(f"{cell}: the z3 search failed after {total:.1f} s")
    with open(result_path) as f:
        result = json.load(f)
    return {"cell": cell, "devices": devices, "total": total, "result": result}


def print_table(rows):
    print()
    print(f"{'cell':<8}{'devices':>8}  {'model':<10}{'variables':>10}{'assertions':>11}")
    for row in rows:
        result = row["result"]
        for label, size in (("placement", result["bound_size"]), ("full", result["size"])):
            print(f"{row['cell']:<8}{row['devices']:>8}  {label:<10}{size['variables']:>10}{size['assertions']:>11}")

    print()
    print(f"{'cell':<8}{'model':<10}{'W':>3}  {'answer':<8}{'seconds':>9}{'rlimit':>14}")
    for row in rows:
        result = row["result"]
        for label, tries in (("placement", result["bound_tries"]), ("full", result["tries"])):
            for t in tries:
                print(f"{row['cell']:<8}{label:<10}{t['width']:>3}  {t['answer']:<8}{t['seconds']:>9.2f}{t['rlimit']:>14}")

    print()
    print(f"{'cell':<8}{'bound':>6}{'width':>6}{'total s':>9}")
    for row in rows:
        result = row["result"]
        print(f"{row['cell']:<8}{result['bound']:>6}{result['width']:>6}{row['total']:>9.1f}")
    settings = rows[0]["result"]["settings"] if rows else {}
    print(f"\nz3 settings: {json.dumps(settings, sort_keys=True)}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cells", nargs="*", default=list(CELLS), help=f"cells to run, from {', '.join(CELLS)}")
    parser.add_argument("--out", default="build/bench")
    parser.add_argument("--rlimit", type=int, default=RLIMIT)
    args = parser.parse_args(argv)

    rows = []
    try:
        for cell in args.cells:
            if cell not in CELLS:
                raise BenchError(f"{cell}: not a bench cell")
            rows.append(run(cell, CELLS[cell], args.out, args.rlimit))
    except BenchError as e:
        print_table(rows)
        print(f"bench: {e}", file=sys.stderr)
        return 1
    print_table(rows)
    return 0


if __name__ == "__main__":
    sys.exit(main())
