import json
import os
import re
import subprocess
import sys

import pytest
import z3

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
import z3_run  # noqa: E402

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
YAMUK = os.path.join(ROOT, "target", "release", "yamuk")
WIDTHS = os.path.join(ROOT, "tests", "cases", "widths")
RLIMIT = 100_000_000
ROUNDS = 400

# Least widths in sites, counted by hand. The number of gate columns at W sites is
# floor((460 W - 520) / 430), so 2 sites hold none and 3 sites hold 2.
HAND_COUNTED = {
    # one nfet and one pfet: a band with one device needs one gate column, and 2 sites
    # hold none, so at least 3
    "inv.toml": 3,
    # two nfet and two pfet fingers: every band that holds a finger needs a gate column,
    # so at least 3, and 3 sites hold 2 columns, room for both fingers of a type in one band
    "inv_2.toml": 3,
    # two nfets in series and two pfets in parallel: again at least one gate column, so
    # at least 3, and the 2 columns at 3 sites take either pair in one band
    "nand2.toml": 3,
}

MCON = re.compile(r"mc_\d+_\d+_\d+")


def write_models(folder, spec, *dropped):
    command = [YAMUK, "models", os.path.join(WIDTHS, spec), "--out", str(folder)]
    if dropped:
        command += ["--drop", ",".join(dropped)]
    printed = subprocess.run(command, check=True, capture_output=True, text=True).stdout.split()
    low, high = (int(word) for word in printed)
    return str(folder), low, high


def search(folder, low, high, routed=True):
    pattern = os.path.join(folder, "{kind}_{{width}}.{ext}")
    return z3_run.solve(
        pattern.format(kind="model", ext="smt2"),
        pattern.format(kind="graph", ext="json") if routed else None,
        low,
        high,
        RLIMIT,
        ROUNDS,
        bound=pattern.format(kind="placement", ext="smt2"),
    )


@pytest.fixture(scope="module")
def searched(tmp_path_factory):
    results = {}

    def run(spec, *dropped, routed=True):
        key = (spec, dropped, routed)
        if key not in results:
            folder = tmp_path_factory.mktemp(spec.replace(".toml", "") + "".join(f"-{g}" for g in dropped))
            results[key] = search(*write_models(folder, spec, *dropped), routed=routed)
        return results[key]

    return run


# hand counts
@pytest.mark.parametrize("spec", sorted(HAND_COUNTED))
def test_symmetry_breaking_keeps_the_hand_counted_width(searched, spec):
    # The search without symmetry breaking leaves out the routing graph and its cut rounds,
    # which would double the run time. Its answer then lies at or below the least width of
    # that model, which lies at or below the kept width because a dropped group only adds
    # layouts. With both answers equal to the hand count, that least width is the hand count.
    kept = searched(spec)["width"]
    free = searched(spec, "symmetry", routed=False)["width"]
    assert kept == free == HAND_COUNTED[spec]


@pytest.mark.parametrize("spec", sorted(HAND_COUNTED))
def test_placement_bound_never_exceeds_the_optimum(searched, spec):
    result = searched(spec)
    assert result["bound"] <= result["width"] == HAND_COUNTED[spec]


# mcon spacing on one slot line
def answer(path, extra):
    ctx = z3.Context()
    s = z3.SolverFor("QF_FD", ctx=ctx)
    s.set("random_seed", 1)
    s.set("rlimit", RLIMIT)
    s.add(z3.parse_smt2_file(path, ctx=ctx))
    names = {name: z3.Bool(name, ctx) for name in MCON.findall(extra)}
    s.add(z3.parse_smt2_string(extra, decls=names, ctx=ctx))
    return s.check()


def test_two_mcons_on_neighbouring_levels_are_refused(tmp_path):
    # The inverter's output Y (net 3) on the middle slot line 2 at 3 sites. Levels 3 and 4
    # are 0.34 um apart and levels 3 and 5 are 0.68 um apart. The connectivity cuts are left
    # out because the spacing rule alone decides these answers, and an unsat without the cuts
    # stays unsat with them.
    folder, _, _ = write_models(tmp_path, "inv.toml")
    with open(os.path.join(folder, "instance.json")) as f:
        net = [n["name"] for n in json.load(f)["nets"]].index("Y")
    path = os.path.join(folder, f"model_{HAND_COUNTED['inv.toml']}.smt2")
    one = f"(assert mc_2_3_{net})"
    assert answer(path, one) == z3.sat
    assert answer(path, one + f"(assert mc_2_4_{net})") == z3.unsat
    assert answer(path, one + f"(assert mc_2_5_{net})") == z3.sat


# command line faults
def test_missing_spec_fails(tmp_path):
    command = [YAMUK, "models", str(tmp_path / "absent.toml"), "--out", str(tmp_path / "out")]
    assert subprocess.run(command, capture_output=True).returncode != 0


def test_unknown_group_fails(tmp_path):
    command = [YAMUK, "models", os.path.join(WIDTHS, "inv.toml"), "--out", str(tmp_path), "--drop", "symmetry,gates"]
    finished = subprocess.run(command, capture_output=True, text=True)
    assert finished.returncode != 0
    assert "no such constraint group" in finished.stderr
