#!/usr/bin/env python3
"""Holds every built cell's claimed width to its proof and to CP-SAT: z3's width must be
satisfiable with the full model one site narrower unsat, CP-SAT must find the same width on its
own, and each solver must accept the other's layout pinned into its own model."""

import argparse
import concurrent.futures
import json
import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PYTHON = sys.executable
YAMUK = os.path.join(ROOT, "target", "release", "yamuk")
RLIMIT = 4_000_000_000
ROUNDS = 400


class ProofError(Exception):
    pass


def read_json(path, what):
    try:
        with open(path) as f:
            text = f.read()
    except OSError as e:
        raise ProofError(f"{path}: no {what} ({e.strerror})") from e
    if not text.strip():
        raise ProofError(f"{path}: the {what} is empty")
    try:
        return json.loads(text)
    except ValueError as e:
        raise ProofError(f"{path}: the {what} is not JSON ({e})") from e


def judge_proof(z3_result):
    """The claimed width, if z3's answers prove it: sat at W and unsat one site narrower."""
    try:
        width = int(z3_result["width"])
        claim = z3_result["proof"]["claim"]
        below = z3_result["proof"]["below"]
    except (KeyError, TypeError, ValueError) as e:
        raise ProofError(f"z3's result has no proof ({e})") from e
    if claim.get("width") != width or claim.get("answer") != "sat":
        raise ProofError(f"z3 claims {width} sites, but its answer there is {claim.get('answer')} at {claim.get('width')}")
    if below.get("width") != width - 1:
        raise ProofError(f"z3's proof of {width} sites answers width {below.get('width')}, not {width - 1}")
    if below.get("answer") != "unsat":
        raise ProofError(f"z3 claims {width} sites, but answered {below.get('answer')} at {width - 1} sites")
    return width


def judge_agreement(z3_width, cpsat_result, least=None):
    """CP-SAT's own least width, which must equal z3's, with every width from the instance's
    least one up to it tried."""
    try:
        width = int(cpsat_result["width"])
        tries = cpsat_result["tries"]
    except (KeyError, TypeError, ValueError) as e:
        raise ProofError(f"CP-SAT's result has no width ({e})") from e
    for attempt in tries:
        if not isinstance(attempt, dict) or not isinstance(attempt.get("width"), int):
            raise ProofError(f"CP-SAT's result has a try without a width: {attempt!r}")
        if attempt["width"] < width and attempt.get("status") != "INFEASIBLE":
            raise ProofError(f"CP-SAT answered {attempt.get('status')} at {attempt['width']} sites, below its width")
    if width != z3_width:
        raise ProofError(f"z3 claims {z3_width} sites and CP-SAT finds {width}")
    if least is not None:
        missing = sorted(set(range(least, width)) - {attempt["width"] for attempt in tries})
        if missing:
            raise ProofError(f"CP-SAT has no answer at {', '.join(map(str, missing))} sites, below its width")
    return width


def run(command, what):
    finished = subprocess.run(command, capture_output=True, text=True)
    if finished.returncode != 0:
        message = (finished.stderr.strip() or finished.stdout.strip()).splitlines()
        raise ProofError(f"{what}: {message[-1] if message else f'exit {finished.returncode}'}")
    return finished.stdout


def prove(spec, folder):
    z3_path = os.path.join(folder, "z3.json")
    width = judge_proof(read_json(z3_path, "z3 result"))

    # CP-SAT on its own
    cpsat_path = os.path.join(folder, "cpsat.json")
    instance = os.path.join(folder, "instance.json")
    run([PYTHON, os.path.join(ROOT, "solve", "cpsat_run.py"), instance, "--out", cpsat_path], "CP-SAT")
    try:
        least = int(read_json(instance, "instance")["min_sites"])
    except (KeyError, TypeError, ValueError) as e:
        raise ProofError(f"{instance}: no least width ({e})") from e
    judge_agreement(width, read_json(cpsat_path, "CP-SAT result"), least)

    # each layout in the other's model, without its symmetry constraints
    run(
        [PYTHON, os.path.join(ROOT, "solve", "cpsat_run.py"), instance, "--pin", z3_path,
         "--out", os.path.join(folder, "cpsat_pinned.json")],
        "z3's layout in CP-SAT's model",
    )
    free = os.path.join(folder, f"free_{width}.smt2")
    run([YAMUK, "model", spec, "--width", str(width), "--drop", "symmetry", "--out", free], "yamuk model")
    run(
        [PYTHON, os.path.join(ROOT, "solve", "z3_run.py"), "--pin", cpsat_path, "--model", free,
         "--graph", os.path.join(folder, f"graph_{width}.json"), "--rlimit", str(RLIMIT), "--rounds", str(ROUNDS),
         "--out", os.path.join(folder, "z3_pinned.json")],
        "CP-SAT's layout in z3's model",
    )
    return width


def judge(spec, build):
    cell = os.path.splitext(os.path.basename(spec))[0]
    try:
        width = prove(spec, os.path.join(build, "solve", cell))
    except ProofError as e:
        return False, f"proofs: {cell}: {e}"
    return True, f"proofs: {cell}: {width} sites, proved minimal in z3, found by CP-SAT, each layout accepted by the other"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("specs", nargs="+", help="cell specs whose build/solve results are judged")
    parser.add_argument("--build", default=os.path.join(ROOT, "build"))
    parser.add_argument("--jobs", type=int, default=1, help="cells judged at once, each in its own solve folder")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")

    # Each cell's solvers run one thread each in the cell's own folder, so cells can go side by side.
    failed = 0
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        for passed, line in pool.map(lambda spec: judge(spec, args.build), args.specs):
            print(line, file=sys.stdout if passed else sys.stderr, flush=True)
            failed += not passed
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
