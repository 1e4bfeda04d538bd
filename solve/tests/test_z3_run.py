import json
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
import z3_run  # noqa: E402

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


def write(tmp_path, text, name="model.smt2"):
    path = tmp_path / name
    path.write_text(text)
    return str(path)


def test_least_width_and_the_widths_below(tmp_path):
    result = z3_run.solve(write(tmp_path, ROW), 1, 6, 10_000_000)
    assert result["width"] == 3
    assert [t["answer"] for t in result["tries"]] == ["unsat", "unsat", "sat"]
    assert result["values"]["W"] == 3


def test_search_starting_at_the_answer(tmp_path):
    result = z3_run.solve(write(tmp_path, ROW), 3, 3, 10_000_000)
    assert result["width"] == 3


def test_no_width_in_range_fails(tmp_path):
    with pytest.raises(z3_run.SolveError, match="no width"):
        z3_run.solve(write(tmp_path, ROW), 1, 2, 10_000_000)


def test_exhausted_limit_fails(tmp_path):
    with pytest.raises(z3_run.SolveError, match="unknown"):
        z3_run.solve(write(tmp_path, ROW), 1, 6, 1)


def test_missing_model_fails(tmp_path):
    with pytest.raises(z3_run.SolveError, match="no such model"):
        z3_run.solve(str(tmp_path / "absent.smt2"), 1, 6, 10_000_000)


def test_garbled_model_fails(tmp_path):
    with pytest.raises(z3_run.SolveError):
        z3_run.solve(write(tmp_path, "(declare-const W Int)\n(assert (>= W"), 1, 6, 10_000_000)


def test_empty_model_fails(tmp_path):
    with pytest.raises(z3_run.SolveError, match="asserts nothing"):
        z3_run.solve(write(tmp_path, ""), 1, 6, 10_000_000)


def test_command_writes_result_and_fails_without_one(tmp_path):
    out = tmp_path / "z3.json"
    assert z3_run.main([write(tmp_path, ROW), "--low", "1", "--high", "6", "--rlimit", "10000000", "--out", str(out)]) == 0
    assert json.loads(out.read_text())["width"] == 3
    missing = tmp_path / "none.json"
    assert z3_run.main([str(tmp_path / "absent.smt2"), "--low", "1", "--high", "6", "--rlimit", "10000000", "--out", str(missing)]) == 1
    assert not missing.exists()


def test_each_width_counts_on_its_own(tmp_path):
    path = write(tmp_path, ROW)
    whole = z3_run.solve(path, 1, 6, 10_000_000)["tries"]
    alone = z3_run.solve(path, 3, 3, 10_000_000)["tries"]
    assert [t["width"] for t in whole] == [1, 2, 3]
    assert alone[0]["rlimit"] == whole[2]["rlimit"]
    assert alone[0]["answer"] == whole[2]["answer"] == "sat"
