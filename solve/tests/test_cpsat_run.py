import json
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
RUNNER = ROOT / "solve" / "cpsat_run.py"
YAMUK = ROOT / "target" / "release" / "yamuk"
WIDTHS = ROOT / "tests" / "cases" / "widths"

sys.path.insert(0, str(ROOT / "solve"))
import cpsat_run  # noqa: E402


def run(*args):
    return subprocess.run([sys.executable, str(RUNNER), *map(str, args)], capture_output=True, text=True, timeout=600)


@pytest.fixture(scope="module")
def instances(tmp_path_factory):
    if not YAMUK.exists():
        pytest.fail("the generator is not built: run make first")
    out = {}
    for spec in ("inv", "nand2"):
        folder = tmp_path_factory.mktemp(spec)
        subprocess.run([str(YAMUK), "models", str(WIDTHS / f"{spec}.toml"), "--out", str(folder)], check=True, capture_output=True)
        # the generator's SMT files stay unread here
        for path in folder.iterdir():
            if path.name != "instance.json":
                path.unlink()
        out[spec] = folder / "instance.json"
    return out


@pytest.fixture(scope="module")
def answers(instances, tmp_path_factory):
    folder = tmp_path_factory.mktemp("answers")
    out = {}
    for spec, path in instances.items():
        result = run(path, "--out", folder / f"{spec}.json")
        assert result.returncode == 0, result.stderr
        out[spec] = json.loads((folder / f"{spec}.json").read_text())
    return out


def break_instance(instances, folder):
    # three nfets with no net in common and no pin, on the inverter's rules
    inst = json.loads(instances["inv"].read_text())
    nets = [{"name": "VGND", "kind": "Ground", "pin": False, "private": False}, {"name": "VPWR", "kind": "Power", "pin": False, "private": False}]
    nets += [{"name": f"N{k}", "kind": "Signal", "pin": False, "private": False} for k in range(9)]
    inst["nets"] = nets
    inst["devices"] = [
        {"name": f"MN{k}", "p": False, "gate": 2 + 3 * k, "source": 3 + 3 * k, "drain": 4 + 3 * k, "w": 130, "model": "sky130_fd_pr__nfet_01v8"}
        for k in range(3)
    ]
    inst["min_sites"], inst["max_sites"] = 4, 7
    path = folder / "break.json"
    path.write_text(json.dumps(inst))
    return path


# least widths counted by hand

def test_inverter_fits_three_sites(answers):
    # One column needs 0.26 + 0.43 + 0.26 um, more than two sites, so 3 sites (2 columns) is the
    # floor. It is met: the nfet and pfet can sit in column 0 of the lower nfet and upper pfet bands, their line
    # is joined with one pad in the upper half, and Y runs up slot line 0 below the pad.
    assert answers["inv"]["width"] == 3
    assert [t["status"] for t in answers["inv"]["tries"]] in (["OPTIMAL"], ["FEASIBLE"])


def test_nand2_fits_three_sites(answers):
    # The series nfets share their private node in two columns of the lower nfet band and the
    # pfets share VPWR in the upper pfet band, so the floor of 3 sites is met. A's pad goes up and
    # B's down, each line joined, and Y climbs slot line 0 and crosses on the empty lower pfet band.
    assert answers["nand2"]["width"] == 3


def test_break_costs_two_columns(instances, tmp_path):
    # Two of the three nfets take the two nfet bands; the third shares a band with one of them
    # and, with no node in common, keeps two empty columns from it, in columns 0 and 3. Four
    # columns need 5 sites, and 4 sites hold only 3, so W = 5 with 4 proved infeasible.
    path = break_instance(instances, tmp_path)
    result = run(path, "--out", tmp_path / "answer.json")
    assert result.returncode == 0, result.stderr
    answer = json.loads((tmp_path / "answer.json").read_text())
    assert answer["width"] == 5
    assert answer["tries"][0]["status"] == "INFEASIBLE"
    assert answer["tries"][0]["model"] == "placement"


def test_placement_bound_refutes_the_narrow_width(instances, tmp_path):
    # 4 sites hold 3 columns, too few for the break whatever the routing, so the placement
    # groups refute 4 sites and the full model starts at 5
    inst = cpsat_run.load_instance(break_instance(instances, tmp_path))
    low, refuted = cpsat_run.placement_bound(inst, 1, 50.0, cpsat_run.GROUPS)
    assert low == 5
    assert [(t["width"], t["status"], t["model"]) for t in refuted] == [(4, "INFEASIBLE", "placement")]
    low, refuted = cpsat_run.placement_bound(inst, 1, 50.0, [g for g in cpsat_run.GROUPS if g != "breaks"])
    assert (low, refuted) == (4, [])


def test_placement_bound_keeps_a_feasible_width(instances):
    inst = cpsat_run.load_instance(instances["nand2"])
    assert cpsat_run.placement_bound(inst, 1, 50.0, cpsat_run.GROUPS) == (inst["min_sites"], [])


def test_symmetry_keeps_the_width(instances, tmp_path):
    for spec, path in instances.items():
        result = run(path, "--no-symmetry", "--out", tmp_path / f"{spec}.json")
        assert result.returncode == 0, result.stderr
        assert json.loads((tmp_path / f"{spec}.json").read_text())["width"] == 3


# failures

def test_limit_below_the_need_fails(instances, answers, tmp_path):
    need = max(t["deterministic_time"] for t in answers["nand2"]["tries"])
    result = run(instances["nand2"], "--limit", need / 2, "--out", tmp_path / "short.json")
    assert result.returncode == 1
    assert "limit" in result.stderr
    assert json.loads((tmp_path / "short.json").read_text())["width"] is None


@pytest.mark.parametrize("text", [None, "", "{\"nets\": [1, 2"])
def test_bad_instance_fails(tmp_path, text):
    path = tmp_path / "instance.json"
    if text is not None:
        path.write_text(text)
    result = run(path, "--out", tmp_path / "answer.json")
    assert result.returncode == 2
    assert "cpsat_run:" in result.stderr
    assert not (tmp_path / "answer.json").exists()


def test_device_on_a_missing_net_fails(instances, tmp_path):
    inst = json.loads(instances["inv"].read_text())
    inst["devices"][0]["drain"] = len(inst["nets"])
    path = tmp_path / "instance.json"
    path.write_text(json.dumps(inst))
    result = run(path, "--out", tmp_path / "answer.json")
    assert result.returncode == 2
    assert "does not exist" in result.stderr
    assert not (tmp_path / "answer.json").exists()


# pin mode

def mirrored(instance_path, answer):
    inst = json.loads(Path(instance_path).read_text())
    sites = answer["width"]
    geo = cpsat_run.Geometry(inst, sites)
    C, V = geo.columns, geo.lines
    out = {"W": sites}
    for name in answer["values"]:
        if name == "W":
            continue
        kind, *index = name.split("_")
        index = [int(i) for i in index]
        if kind == "pl":
            index[2] = C - 1 - index[2]
        elif kind in ("pd", "sl", "sr"):
            index[1] = C - 1 - index[1]
            kind = {"sl": "sr", "sr": "sl"}.get(kind, kind)
        elif kind == "jn":
            index[0] = C - 1 - index[0]
        elif kind in ("sg", "ct"):
            index[1] = C - index[1]
        elif kind in ("p0", "p1", "mc"):
            index[0] = V - 1 - index[0]
        elif kind == "ap":
            index[1] = sites - 1 - index[1]
        if kind == "fl":
            continue
        out["_".join([kind] + [str(i) for i in index])] = True
    for i in range(len(inst["devices"])):
        if f"fl_{i}" not in answer["values"]:
            out[f"fl_{i}"] = True
    return {"width": sites, "values": out}


def test_pin_accepts_own_answer(instances, answers, tmp_path):
    path = tmp_path / "own.json"
    path.write_text(json.dumps(answers["nand2"]))
    result = run(instances["nand2"], "--pin", path, "--out", tmp_path / "pin.json")
    assert result.returncode == 0, result.stdout + result.stderr
    assert json.loads((tmp_path / "pin.json").read_text())["accepted"]


def test_pin_accepts_mirrored_answer(instances, answers, tmp_path):
    path = tmp_path / "mirror.json"
    path.write_text(json.dumps(mirrored(instances["nand2"], answers["nand2"])))
    result = run(instances["nand2"], "--pin", path, "--out", tmp_path / "pin.json")
    assert result.returncode == 0, result.stdout + result.stderr


def test_pin_refuses_point_on_another_net(instances, answers, tmp_path):
    values = dict(answers["nand2"]["values"])
    points = {}
    for name in values:
        if name.startswith("p0_"):
            _, v, l, n = name.split("_")
            points.setdefault(n, []).append((v, l))
    first, second = sorted(points)[:2]
    v, l = points[second][0]
    del values[f"p0_{points[first][0][0]}_{points[first][0][1]}_{first}"]
    values[f"p0_{v}_{l}_{first}"] = True
    path = tmp_path / "moved.json"
    path.write_text(json.dumps({"width": answers["nand2"]["width"], "values": values}))
    result = run(instances["nand2"], "--pin", path, "--out", tmp_path / "pin.json")
    assert result.returncode == 1
    report = json.loads((tmp_path / "pin.json").read_text())
    assert not report["accepted"]


# connectivity

def held(layout, n, points):
    """Solve once with exactly these li1 points held by net n."""
    for (layer, v, l, k), var in layout.p.items():
        if k == n:
            layout.m.add(var == (1 if (layer, v, l) in points else 0))
    return cpsat_run.solve_once(layout, 1, 50.0)[1]


def ring(first, level):
    return {(0, v, l) for v in (first, first + 1) for l in (level, level + 1)}


def test_tree_answers_in_one_piece_without_cuts(instances):
    inst = cpsat_run.load_instance(instances["nand2"])
    layout = cpsat_run.Layout(inst, 3, cpsat_run.GROUPS)
    solver, status, stats = cpsat_run.solve(layout, 1, 50.0)
    assert status in ("OPTIMAL", "FEASIBLE")
    assert (stats["rounds"], stats["cuts"]) == (1, 0)
    assert cpsat_run.check_connected(inst, layout.geo, cpsat_run.values_of(layout, solver)) == []


def test_tree_needs_a_terminal(instances):
    # A ring of four li1 points meets every fixed cut and every band cut, so only the tree
    # refuses it where it holds no terminal. On lines 0 and 1 it holds the strap terminals of
    # slot 0 in the lower nfet band, which a placed nfet on that net can give it.
    inst = cpsat_run.load_instance(instances["nand2"])
    n = next(k for k, net in enumerate(inst["nets"]) if net["name"] == "Y")
    layout = cpsat_run.Layout(inst, 3, ["connectivity"])
    terminals = {(0, v, l) for (v, l, k) in layout.anc if k == n}
    assert not ring(1, 6) & terminals
    assert held(layout, n, ring(1, 6)) == "INFEASIBLE"
    layout = cpsat_run.Layout(inst, 3, ["connectivity"])
    assert ring(0, 0) & terminals
    assert held(layout, n, ring(0, 0)) in ("OPTIMAL", "FEASIBLE")
    layout = cpsat_run.Layout(inst, 3, [])
    assert held(layout, n, ring(1, 6)) in ("OPTIMAL", "FEASIBLE")


@pytest.mark.parametrize(
    "second, status",
    [
        (ring(3, 5), "INFEASIBLE"),
        (ring(0, 8), "INFEASIBLE"),
        (ring(3, 8), "INFEASIBLE"),
        (ring(2, 5), "OPTIMAL"),
    ],
)
def test_band_cuts_refuse_two_pieces(instances, second, status):
    # two rings with a free line between them, or in different halves, are two pieces; rings on
    # neighbouring lines touch, which the band cuts cannot tell from one piece
    inst = cpsat_run.load_instance(instances["nand2"])
    n = next(k for k, net in enumerate(inst["nets"]) if net["name"] == "Y")
    layout = cpsat_run.Layout(inst, 3, [])
    layout.band_cuts(n)
    assert held(layout, n, ring(0, 5) | second) == status
    alone = cpsat_run.Layout(inst, 3, [])
    assert held(alone, n, ring(0, 5) | second) == "OPTIMAL"


def test_a_joined_line_does_not_join_its_two_pads(instances):
    # The layout model joins a net's points through li1, met1 and mcons only, so the poly of a
    # joined line with a pad in each half leaves the two pads apart.
    inst = cpsat_run.load_instance(instances["nand2"])
    geo = cpsat_run.Geometry(inst, 3)
    net = next(n for n, info in enumerate(inst["nets"]) if info["name"] == "A")
    values = {"W": 3, "jn_0": True, "pd_0_0": True, "pd_1_0": True}
    values.update({f"p0_1_{level}_{net}": True for level in cpsat_run.CHANNEL_LEVEL})
    assert cpsat_run.check_connected(inst, geo, values) == ["net A is in more than one piece"]
    layout = cpsat_run.Layout(inst, 3, cpsat_run.GROUPS)
    pad = (0, 1, cpsat_run.CHANNEL_LEVEL[0])
    assert all(other[1:] != (1, cpsat_run.CHANNEL_LEVEL[1]) for other, _ in layout.links(pad, net))
