import json
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
import proofs  # noqa: E402


def z3_result(width=5, claim="sat", below="unsat", below_width=None):
    return {
        "width": width,
        "proof": {
            "claim": {"width": width, "answer": claim},
            "below": {"width": width - 1 if below_width is None else below_width, "answer": below},
        },
    }


def cpsat_result(width=5, statuses=None):
    statuses = statuses or {4: "INFEASIBLE", 5: "OPTIMAL"}
    return {"width": width, "tries": [{"width": w, "status": s} for w, s in sorted(statuses.items())]}


def test_a_proved_claim_is_its_width():
    assert proofs.judge_proof(z3_result()) == 5


@pytest.mark.parametrize(
    "result, words",
    [
        (z3_result(below="sat"), "answered sat at 4"),
        (z3_result(below="unknown"), "answered unknown at 4"),
        (z3_result(claim="unknown"), "its answer there is unknown"),
        (z3_result(below_width=3), "answers width 3"),
        ({"width": 5}, "no proof"),
    ],
)
def test_a_claim_without_its_proof_fails(result, words):
    with pytest.raises(proofs.ProofError, match=words):
        proofs.judge_proof(result)


def test_equal_widths_agree():
    assert proofs.judge_agreement(5, cpsat_result()) == 5


@pytest.mark.parametrize("z3_width, cpsat_width", [(5, 6), (6, 5)])
def test_unequal_widths_fail_in_both_orders(z3_width, cpsat_width):
    statuses = {w: "INFEASIBLE" for w in range(4, cpsat_width)}
    statuses[cpsat_width] = "OPTIMAL"
    with pytest.raises(proofs.ProofError, match=f"z3 claims {z3_width} sites and CP-SAT finds {cpsat_width}"):
        proofs.judge_agreement(z3_width, cpsat_result(cpsat_width, statuses))


def test_cpsat_unknown_below_its_width_fails():
    with pytest.raises(proofs.ProofError, match="UNKNOWN at 4"):
        proofs.judge_agreement(5, cpsat_result(statuses={4: "UNKNOWN", 5: "OPTIMAL"}))


def test_missing_empty_or_garbled_result_fails(tmp_path):
    with pytest.raises(proofs.ProofError, match="no z3 result"):
        proofs.read_json(str(tmp_path / "z3.json"), "z3 result")
    empty = tmp_path / "empty.json"
    empty.write_text("  \n")
    with pytest.raises(proofs.ProofError, match="is empty"):
        proofs.read_json(str(empty), "z3 result")
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"width": 5,')
    with pytest.raises(proofs.ProofError, match="not JSON"):
        proofs.read_json(str(garbled), "z3 result")
    with pytest.raises(proofs.ProofError):
        proofs.judge_agreement(5, json.loads('{"tries": []}'))
    with pytest.raises(proofs.ProofError, match="without a width"):
        proofs.judge_agreement(5, json.loads('{"width": 5, "tries": [{"status": "INFEASIBLE"}]}'))


def test_every_cell_is_judged_side_by_side_and_one_failure_fails_the_step(tmp_path, capsys):
    specs = [str(tmp_path / "c2_1.toml"), str(tmp_path / "ac2p_1.toml")]
    assert proofs.main(["--jobs", "2", "--build", str(tmp_path), *specs]) == 1
    err = capsys.readouterr().err
    assert "proofs: c2_1: " in err and "proofs: ac2p_1: " in err


def test_no_jobs_is_refused(tmp_path):
    with pytest.raises(SystemExit):
        proofs.main(["--jobs", "0", str(tmp_path / "c2_1.toml")])


def test_a_width_left_out_below_cpsats_width_fails():
    assert proofs.judge_agreement(5, cpsat_result(statuses={3: "INFEASIBLE", 4: "INFEASIBLE", 5: "OPTIMAL"}), 3) == 5
    with pytest.raises(proofs.ProofError, match="no answer at 3 sites"):
        proofs.judge_agreement(5, cpsat_result(), 3)
    with pytest.raises(proofs.ProofError, match="no answer at 4 sites"):
        proofs.judge_agreement(5, cpsat_result(statuses={3: "INFEASIBLE", 5: "OPTIMAL"}), 3)
