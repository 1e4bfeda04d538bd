import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import run  # noqa: E402

PIN_ACCESS_LOG = """[INFO DRT-0165] Start pin access.
[ERROR DRT-0073] No access point for fixed_c2_1_r0/B (yamuk__c2_1).
[ERROR DRT-0073] No access point for stage_3/A (yamuk__c2_1).
Error: global_route.tcl, 121 DRT-0073
"""

ROUTE_LOG = """[INFO DRT-0194] Start detail routing.
[INFO DRT-0195] Start 0th optimization iteration.
    Completing 100% with 12 violations.
[INFO DRT-0199]   Number of violations = 12.
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = 3.
[INFO DRT-0195] Start 2nd optimization iteration.
    Completing 20% with 1 violations.
[INFO DRT-0199]   Number of violations = 1.
[INFO DRT-0195] Start 3rd guides tiles iteration.
    Completing 100% with 0 violations.
[INFO DRT-0199]   Number of violations = 0.
[INFO DRT-0198] Complete detail routing.
"""


def test_pins_without_access_in_log_order():
    assert run.unreached_pins(PIN_ACCESS_LOG) == [
        ("fixed_c2_1_r0", "B", "yamuk__c2_1"),
        ("stage_3", "A", "yamuk__c2_1"),
    ]
    assert run.unreached_pins(ROUTE_LOG) == []


def test_violations_after_each_iteration():
    assert run.route_iterations(ROUTE_LOG) == [(0, 12), (1, 3), (2, 1), (3, 0)]


def test_iteration_without_a_count_fails():
    cut = ROUTE_LOG.replace("[INFO DRT-0199]   Number of violations = 0.\n", "")
    with pytest.raises(run.FlowError, match="iteration 3"):
        run.route_iterations(cut)
    stray = "[INFO DRT-0199]   Number of violations = 4.\n" + ROUTE_LOG
    with pytest.raises(run.FlowError, match="outside an iteration"):
        run.route_iterations(stray)


INSTANCES = """left inv_1 R0 0 0 1380 2720
cell yamuk__c2_1 MY 1380 0 3680 5440
right nand2_1 MX 3680 2720 5060 5440
far nand2_1 R0 9000 0 10380 2720
above inv_1 R0 0 5440 1380 8160
"""


def test_neighbours_abut_and_overlap_in_y():
    instances = run.read_instances(INSTANCES)
    assert run.neighbours(instances, "yamuk__") == [("cell", "yamuk__c2_1", "MY", ["inv_1"], ["nand2_1"])]


def test_neighbours_on_both_sides_are_read_in_either_order():
    instances = run.read_instances(INSTANCES)
    swapped = [(n, m, o, b) for n, m, o, b in instances]
    swapped.reverse()
    assert run.neighbours(swapped, "yamuk__") == run.neighbours(instances, "yamuk__")
    lone = [i for i in instances if i[0] != "left"]
    assert run.neighbours(lone, "yamuk__") == [("cell", "yamuk__c2_1", "MY", [], ["nand2_1"])]


def test_counts_by_master_and_orientation():
    counts = run.counts_by_master(run.read_instances(INSTANCES))
    assert counts[("inv_1", "R0")] == 2
    assert counts[("nand2_1", "MX")] == 1
    assert counts[("yamuk__c2_1", "MY")] == 1


@pytest.mark.parametrize(
    "text",
    ["", "cell yamuk__c2_1 MZ 0 0 1 1\n", "cell yamuk__c2_1 R0 0 0 1\n", "cell yamuk__c2_1 R0 a 0 1 1\n"],
)
def test_empty_or_garbled_instance_list_fails(text):
    with pytest.raises(run.FlowError):
        run.read_instances(text)
