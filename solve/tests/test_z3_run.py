import json
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
import z3_run  # noqa: E402

LIMIT = 10_000_000

# three cells of one site each in a row, so the least width is 3
ROW = """
(declare-const W Int)
(declare-const x0 Int)
(declare-const x1 Int)
(declare-const x2 Int)
(assert (>= x0 0))
(assert (>= x1 (+ x0 1)))
(assert (>= x2 (+ x1 1)))
(assert (<= (+ x2 1) W))
"""

# the same row with a free site between the first two cells, so the least width is 4
ROW_GAP = ROW + "(assert (>= x1 (+ x0 2)))\n"

# the row again with bit-vectors, bounded so that no sum wraps
ROW_BV = """
(declare-const W (_ BitVec 12))
(declare-const x0 (_ BitVec 12))
(declare-const x1 (_ BitVec 12))
(declare-const x2 (_ BitVec 12))
(declare-const used Bool)
(declare-const spare Bool)
(assert (bvule W (_ bv12 12)))
(assert (bvule x0 (_ bv12 12)))
(assert (bvule x1 (_ bv12 12)))
(assert (bvule x2 (_ bv12 12)))
(assert (bvuge x1 (bvadd x0 (_ bv1 12))))
(assert (bvuge x2 (bvadd x1 (_ bv1 12))))
(assert (bvule (bvadd x2 (_ bv1 12)) W))
(assert (= used (bvuge W (_ bv3 12))))
(assert (not spare))
"""

ROW_GAP_BV = ROW_BV + "(assert (bvuge x1 (bvadd x0 (_ bv2 12))))\n"

# a row of three whose outer cells stand four sites apart, so the least width is 5
ROW_WIDE_BV = ROW_BV + "(assert (bvuge x2 (bvadd x0 (_ bv4 12))))\n"

PAIRS = [(ROW, ROW, 3), (ROW, ROW_GAP, 4), (ROW_BV, ROW_BV, 3), (ROW_BV, ROW_GAP_BV, 4), (ROW_BV, ROW_WIDE_BV, 5)]
PAIR_NAMES = ["int", "int-gap", "bv", "bv-gap", "bv-wide"]


def write(tmp_path, text, name="model.smt2"):
    path = tmp_path / name
    path.write_text(text)
    return str(path)


# search without a bound
def test_least_width_and_the_widths_below(tmp_path):
    result = z3_run.solve(write(tmp_path, ROW), 1, 6, LIMIT)
    assert result["width"] == 3
    assert [t["answer"] for t in result["tries"]] == ["unsat", "unsat", "sat"]
    assert result["values"]["W"] == 3
    assert result["bound"] is None and result["bound_tries"] == []
    assert result["settings"]["solver"] == "default"


def test_bit_vector_width(tmp_path):
    result = z3_run.solve(write(tmp_path, ROW_BV), 1, 6, LIMIT)
    assert result["width"] == 3
    assert [t["answer"] for t in result["tries"]] == ["unsat", "unsat", "sat"]
    assert result["settings"]["solver"] == "bit-blast"
    assert result["settings"]["random_seed"] == z3_run.SEED
    assert result["settings"]["parallel.enable"] is False
    assert result["size"] == {"variables": 6, "assertions": 9}


def test_values_of_every_sort(tmp_path):
    values = z3_run.solve(write(tmp_path, ROW_BV), 1, 6, LIMIT)["values"]
    assert values["W"] == 3
    assert all(isinstance(values[name], int) and not isinstance(values[name], bool) for name in ("x0", "x1", "x2"))
    assert values["used"] is True
    assert "spare" not in values


def test_rlimit_count_of_each_width_is_its_own(tmp_path):
    first = z3_run.solve(write(tmp_path, ROW_BV), 3, 3, LIMIT)["tries"][0]
    later = z3_run.solve(write(tmp_path, ROW_BV), 1, 3, LIMIT)["tries"][-1]
    assert 0 < first["rlimit"] == later["rlimit"]


def test_search_starting_at_the_answer(tmp_path):
    result = z3_run.solve(write(tmp_path, ROW), 3, 3, LIMIT)
    assert result["width"] == 3


def test_no_width_in_range_fails(tmp_path):
    with pytest.raises(z3_run.SolveError, match="no width"):
        z3_run.solve(write(tmp_path, ROW), 1, 2, LIMIT)


@pytest.mark.parametrize("text", [ROW, ROW_BV], ids=["int", "bv"])
def test_exhausted_limit_fails(tmp_path, text):
    with pytest.raises(z3_run.SolveError, match="unknown"):
        z3_run.solve(write(tmp_path, text), 1, 6, 1)


def test_unknown_answer_fails(tmp_path):
    # the SAT solver takes no real arithmetic, so this model is answered unknown
    text = ROW_BV + "(declare-const r Real)\n(assert (> (* r r) 2.0))\n"
    with pytest.raises(z3_run.SolveError, match="unknown"):
        z3_run.solve(write(tmp_path, text), 3, 6, LIMIT)


def test_missing_model_fails(tmp_path):
    with pytest.raises(z3_run.SolveError, match="no such model"):
        z3_run.solve(str(tmp_path / "absent.smt2"), 1, 6, LIMIT)


def test_garbled_model_fails(tmp_path):
    with pytest.raises(z3_run.SolveError):
        z3_run.solve(write(tmp_path, "(declare-const W Int)\n(assert (>= W"), 1, 6, LIMIT)


def test_empty_model_fails(tmp_path):
    with pytest.raises(z3_run.SolveError, match="asserts nothing"):
        z3_run.solve(write(tmp_path, ""), 1, 6, LIMIT)


def test_model_without_width_fails(tmp_path):
    with pytest.raises(z3_run.SolveError, match="declares no W"):
        z3_run.solve(write(tmp_path, "(declare-const x Int)\n(assert (> x 0))\n"), 1, 6, LIMIT)


# search with a placement bound
@pytest.mark.parametrize("placement, full, least", PAIRS, ids=PAIR_NAMES)
def test_bound_then_full_search(tmp_path, placement, full, least):
    result = z3_run.solve(write(tmp_path, full), 1, 8, LIMIT, write(tmp_path, placement, "placement.smt2"))
    assert result["bound"] == 3
    assert [t["answer"] for t in result["bound_tries"]] == ["unsat", "unsat", "sat"]
    assert [t["width"] for t in result["tries"]] == list(range(3, least + 1))
    assert [t["answer"] for t in result["tries"]] == ["unsat"] * (least - 3) + ["sat"]
    assert result["width"] == result["values"]["W"] == least


@pytest.mark.parametrize("placement, full, least", PAIRS, ids=PAIR_NAMES)
def test_bound_never_above_the_least_width(tmp_path, placement, full, least):
    unbounded = z3_run.solve(write(tmp_path, full), 1, 8, LIMIT)
    bounded = z3_run.solve(write(tmp_path, full), 1, 8, LIMIT, write(tmp_path, placement, "placement.smt2"))
    assert bounded["bound"] <= unbounded["width"] == bounded["width"] == least


def test_bound_sat_everywhere_leaves_full_unsat_fails(tmp_path):
    with pytest.raises(z3_run.SolveError, match="full model: no width"):
        z3_run.solve(write(tmp_path, ROW_GAP_BV), 1, 3, LIMIT, write(tmp_path, ROW_BV, "placement.smt2"))


def test_bound_unsat_everywhere_fails(tmp_path):
    with pytest.raises(z3_run.SolveError, match="placement: no width"):
        z3_run.solve(write(tmp_path, ROW_BV), 1, 2, LIMIT, write(tmp_path, ROW_BV, "placement.smt2"))


@pytest.mark.parametrize(
    "text, message",
    [(None, "no such model"), ("", "asserts nothing"), ("(declare-const W (_ BitVec 12))\n(assert (bvuge W", "placement")],
    ids=["missing", "empty", "garbled"],
)
def test_bad_bound_fails(tmp_path, text, message):
    bound = str(tmp_path / "placement.smt2") if text is None else write(tmp_path, text, "placement.smt2")
    with pytest.raises(z3_run.SolveError, match=message):
        z3_run.solve(write(tmp_path, ROW_BV), 1, 6, LIMIT, bound)


def test_exhausted_limit_in_bound_fails(tmp_path):
    with pytest.raises(z3_run.SolveError, match="placement width 1: z3 answered unknown"):
        z3_run.solve(write(tmp_path, ROW_BV), 1, 6, 1, write(tmp_path, ROW_BV, "placement.smt2"))


# command line
def test_command_writes_result_and_fails_without_one(tmp_path):
    out = tmp_path / "z3.json"
    assert z3_run.main([write(tmp_path, ROW), "--low", "1", "--high", "6", "--rlimit", "10000000", "--out", str(out)]) == 0
    assert json.loads(out.read_text())["width"] == 3
    missing = tmp_path / "none.json"
    assert z3_run.main([str(tmp_path / "absent.smt2"), "--low", "1", "--high", "6", "--rlimit", "10000000", "--out", str(missing)]) == 1
    assert not missing.exists()


def test_command_with_bound(tmp_path):
    out = tmp_path / "z3.json"
    model = write(tmp_path, ROW_GAP_BV)
    bound = write(tmp_path, ROW_BV, "placement.smt2")
    assert z3_run.main([model, "--bound", bound, "--low", "1", "--high", "6", "--rlimit", "10000000", "--out", str(out)]) == 0
    result = json.loads(out.read_text())
    assert (result["bound"], result["width"]) == (3, 4)
    assert [t["width"] for t in result["bound_tries"]] == [1, 2, 3]
    assert all(set(t) == {"width", "answer", "seconds", "rlimit"} for t in result["bound_tries"] + result["tries"])
    assert result["settings"]["rlimit"] == 10_000_000
