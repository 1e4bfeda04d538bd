import os
import subprocess
import sys

import pytest
import z3

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
import z3_run  # noqa: E402

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
YAMUK = os.path.join(ROOT, "target", "release", "yamuk")
WIDTHS = os.path.join(ROOT, "tests", "cases", "widths")
RLIMIT = 2_000_000_000

# least widths in sites, counted by hand in the Layout model document
HAND_COUNTED = {"inv.toml": 3, "inv_2.toml": 3}


def model(tmp_path, spec, *flags):
    out = tmp_path / (os.path.basename(spec) + "".join(flags) + ".smt2")
    subprocess.run([YAMUK, "model", spec, "--out", str(out), *flags], check=True)
    return str(out)


def answer(path, width, extra=""):
    s = z3_run.load(path, RLIMIT)
    s.from_string(extra)
    s.add(z3_run.width_var(path) == width)
    return s.check()


@pytest.mark.parametrize("spec", sorted(HAND_COUNTED))
def test_symmetry_breaking_keeps_the_hand_counted_width(tmp_path, spec):
    path = os.path.join(WIDTHS, spec)
    kept = z3_run.solve(model(tmp_path, path), 1, 8, RLIMIT)["width"]
    free = z3_run.solve(model(tmp_path, path, "--no-symmetry"), 1, 8, RLIMIT)["width"]
    assert kept == free == HAND_COUNTED[spec]


@pytest.mark.parametrize("spec", sorted(HAND_COUNTED))
def test_placement_bound_never_exceeds_the_optimum(tmp_path, spec):
    path = os.path.join(WIDTHS, spec)
    result = z3_run.solve(model(tmp_path, path), 1, 8, RLIMIT, bound=model(tmp_path, path, "--placement"))
    assert result["bound"] <= result["width"] == HAND_COUNTED[spec]


def test_two_mcons_on_neighbouring_tracks_are_refused(tmp_path):
    # the inverter's output Y (net 3) on slot line 2, once on one level and once on two
    # neighbouring ones, 0.34 um apart
    path = model(tmp_path, os.path.join(WIDTHS, "inv.toml"))
    one = "(assert mc_2_3_3)"
    assert answer(path, 4, one) == z3.sat
    assert answer(path, 4, one + "(assert mc_2_4_3)") == z3.unsat
    assert answer(path, 4, one + "(assert mc_2_5_3)") == z3.sat
