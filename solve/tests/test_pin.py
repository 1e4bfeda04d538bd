import json
import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
import layouts  # noqa: E402
import z3_run  # noqa: E402

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
YAMUK = os.path.join(ROOT, "target", "release", "yamuk")
SPEC = os.path.join(ROOT, "tests", "cases", "widths", "nand2.toml")
RLIMIT = 100_000_000
ROUNDS = 400


@pytest.fixture(scope="module")
def solved(tmp_path_factory):
    folder = tmp_path_factory.mktemp("nand2")
    printed = subprocess.run([YAMUK, "models", SPEC, "--out", str(folder)], check=True, capture_output=True, text=True)
    low, high = (int(word) for word in printed.stdout.split())
    pattern = os.path.join(str(folder), "{kind}_{{width}}.{ext}")
    result = z3_run.solve(
        pattern.format(kind="model", ext="smt2"),
        pattern.format(kind="graph", ext="json"),
        low,
        high,
        RLIMIT,
        ROUNDS,
    )
    width = result["width"]
    free = folder / f"free_{width}.smt2"
    subprocess.run(
        [YAMUK, "model", SPEC, "--width", str(width), "--drop", "symmetry", "--out", str(free)], check=True
    )
    with open(folder / "instance.json") as f:
        devices = len(json.load(f)["devices"])
    return folder, result, str(free), str(folder / f"graph_{width}.json"), devices


def pinned(folder, values, model, graph, name):
    path = folder / f"{name}.json"
    path.write_text(json.dumps({"values": values}))
    return z3_run.pin(model, graph, str(path), RLIMIT, ROUNDS)


def test_own_mirrored_and_exchanged_copies_are_accepted(solved):
    folder, result, model, graph, devices = solved
    values = result["values"]
    copies = {
        "own": values,
        "mirrored": layouts.mirrored(values, devices),
        "exchanged": layouts.exchanged(values),
        "both": layouts.exchanged(layouts.mirrored(values, devices)),
    }
    assert copies["mirrored"] != values and copies["exchanged"] != values
    for name, copy in copies.items():
        assert pinned(folder, copy, model, graph, name)["answer"] == "sat", name


def test_mirror_twice_gives_the_layout_back(solved):
    _, result, _, _, devices = solved
    values = {k: v for k, v in result["values"].items() if layouts.NAME.match(k) or k == "W"}
    assert layouts.mirrored(layouts.mirrored(values, devices), devices) == values
    assert layouts.exchanged(layouts.exchanged(values)) == values


def test_a_point_moved_onto_another_net_is_refused(solved):
    folder, result, model, graph, _ = solved
    values = dict(result["values"])
    held = sorted(k for k in values if k.startswith("p0_"))
    first = held[0]
    _, v, level, net = first.split("_")
    other = next(k for k in held if k.split("_")[3] != net)
    _, v2, level2, _ = other.split("_")
    values[f"p0_{v2}_{level2}_{net}"] = True
    assert pinned(folder, values, model, graph, "moved")["answer"] == "unsat"


def test_garbled_or_foreign_solution_is_refused(solved):
    folder, result, model, graph, _ = solved
    garbled = folder / "garbled.json"
    garbled.write_text("{values")
    with pytest.raises(z3_run.SolveError):
        z3_run.pin(model, graph, str(garbled), RLIMIT, ROUNDS)
    with pytest.raises(z3_run.SolveError):
        z3_run.pin(model, graph, str(folder / "missing.json"), RLIMIT, ROUNDS)
    foreign = dict(result["values"], pl_99_0_0=True)
    assert pinned(folder, foreign, model, graph, "foreign")["answer"] == "unsat"
