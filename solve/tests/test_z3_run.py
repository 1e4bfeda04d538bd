import json
import os
import sys

import pytest
import z3

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
import z3_run  # noqa: E402

RLIMIT = 10_000_000
ROUNDS = 10


def row(width, cells=3):
    """Cells of one site each in a row of `width` sites, no two on the same site."""
    names = "abcdefgh"[:cells]
    lines = ["(declare-const W Int)", f"(assert (= W {width}))"]
    lines += [f"(declare-const {c}{i} Bool)" for c in names for i in range(width)]
    for c in names:
        sites = " ".join(f"{c}{i}" for i in range(width))
        lines.append(f"(assert ((_ pbge 1 {' '.join(['1'] * width)}) {sites}))")
    for i in range(width):
        lines.append(f"(assert ((_ at-most 1) {' '.join(f'{c}{i}' for c in names)}))")
    return "\n".join(lines) + "\n"


def write_rows(tmp_path, widths, cells=3, name="row"):
    for width in widths:
        (tmp_path / f"{name}_{width}.smt2").write_text(row(width, cells))
    return str(tmp_path / (name + "_{width}.smt2"))


def write_net(tmp_path, width, points, joins, vias=(), forbidden=(), ends=None):
    """One net with a terminal at each end, both terminals used."""
    first, last = ends or (points[0], points[-1])
    terminals = [["t_first", first], ["t_last", last]]
    names = list(points) + [v for v, _, _ in vias] + [t for t, _ in terminals]
    lines = ["(declare-const W Int)", f"(assert (= W {width}))"]
    lines += [f"(declare-const {n} Bool)" for n in names]
    for t, p in terminals:
        lines += [f"(assert {t})", f"(assert (=> {t} {p}))"]
    for v, a, b in vias:
        lines.append(f"(assert (=> {v} (and {a} {b})))")
    lines += [f"(assert (not {p}))" for p in forbidden]
    (tmp_path / f"model_{width}.smt2").write_text("\n".join(lines) + "\n")

    net = {
        "net": "Y",
        "points": list(points),
        "joins": [list(j) for j in joins],
        "vias": [list(v) for v in vias],
        "terminals": terminals,
    }
    (tmp_path / f"graph_{width}.json").write_text(json.dumps({"nets": [net]}))
    write_narrower(tmp_path, width - 1)


def write_narrower(tmp_path, width):
    """A model one site narrower with no room at all, for the proof of the claimed width."""
    if (tmp_path / f"model_{width}.smt2").exists():
        return
    (tmp_path / f"model_{width}.smt2").write_text(f"(declare-const W Int)\n(assert (= W {width}))\n(assert false)\n")
    (tmp_path / f"graph_{width}.json").write_text(json.dumps({"nets": []}))


def patterns(tmp_path):
    return str(tmp_path / "model_{width}.smt2"), str(tmp_path / "graph_{width}.json")


def read_net(tmp_path, width):
    return json.loads((tmp_path / f"graph_{width}.json").read_text())["nets"][0]


def write_line(tmp_path, width, length, forbidden=()):
    points = [f"p{i}" for i in range(length)]
    write_net(tmp_path, width, points, list(zip(points, points[1:])), forbidden=forbidden)


def write_blocked(tmp_path):
    # At 3 sites the line p0-p1-p2 has p1 blocked, so the net cannot be joined. At 4 sites
    # a detour through q opens.
    write_line(tmp_path, 3, 3, forbidden=["p1"])
    joins = [("p0", "p1"), ("p1", "p2"), ("p0", "q"), ("q", "p2")]
    write_net(tmp_path, 4, ["p0", "p1", "p2", "q"], joins, forbidden=["p1"], ends=("p0", "p2"))


def answer(*texts):
    s = z3.SolverFor("QF_FD")
    s.add(z3.parse_smt2_string("".join(texts)))
    return s.check()


# least width and its proof
def test_proof_is_answered_where_the_bound_skipped_it(tmp_path):
    # the bound starts the full search at 3 sites, so the proof answers 2 sites itself
    bound = write_rows(tmp_path, range(1, 7), name="bound")
    result = z3_run.solve(write_rows(tmp_path, range(1, 7)), None, 3, 6, RLIMIT, ROUNDS, bound=bound)
    assert [t["width"] for t in result["tries"]] == [3]
    assert result["proof"]["below"]["width"] == 2 and result["proof"]["below"]["answer"] == "unsat"


def test_a_claim_whose_narrower_width_is_sat_is_written_for_the_proof_step(tmp_path):
    # started one site above the least width, the search claims 4 and its proof answers sat
    result = z3_run.solve(write_rows(tmp_path, range(1, 7)), None, 4, 6, RLIMIT, ROUNDS)
    assert result["width"] == 4
    assert result["proof"]["below"]["answer"] == "sat"


def test_least_width_with_every_narrower_width_unsat(tmp_path):
    # three cells on three distinct sites need 3 sites
    result = z3_run.solve(write_rows(tmp_path, range(1, 7)), None, 1, 6, RLIMIT, ROUNDS)
    assert result["width"] == result["values"]["W"] == 3
    assert [t["width"] for t in result["tries"]] == [1, 2, 3]
    assert [t["answer"] for t in result["tries"]] == ["unsat", "unsat", "sat"]
    assert result["bound"] is None and result["bound_tries"] == []


def test_no_width_in_range_fails(tmp_path):
    with pytest.raises(z3_run.SolveError, match="full model: no width from 1 to 2"):
        z3_run.solve(write_rows(tmp_path, range(1, 3)), None, 1, 2, RLIMIT, ROUNDS)


# connectivity cuts
def test_net_apart_is_joined_by_a_cut(tmp_path):
    write_line(tmp_path, 3, 3)
    result = z3_run.solve(*patterns(tmp_path), 3, 3, RLIMIT, ROUNDS)
    assert result["tries"][0]["rounds"] >= 2 and result["tries"][0]["cuts"] >= 1
    assert "p1" in result["values"]
    assert len(z3_run.pieces(read_net(tmp_path, 3), set(result["values"]))) == 1


def test_net_that_cannot_be_joined_makes_the_width_unsat(tmp_path):
    write_blocked(tmp_path)
    model, graph = patterns(tmp_path)

    # without the graph, 3 sites would do
    assert z3_run.solve(model, None, 3, 4, RLIMIT, ROUNDS)["width"] == 3

    result = z3_run.solve(model, graph, 3, 4, RLIMIT, ROUNDS)
    assert [t["answer"] for t in result["tries"]] == ["unsat", "sat"]
    assert result["tries"][0]["cuts"] >= 1
    assert result["width"] == 4
    assert {"p0", "q", "p2"} <= set(result["values"]) and "p1" not in result["values"]


def test_net_apart_at_an_unused_via_is_joined(tmp_path):
    # li1 and met1 at one place, both used by the net, with the mcon left out
    write_net(tmp_path, 3, ["li", "met"], [], vias=[("mcon", "li", "met")])
    result = z3_run.solve(*patterns(tmp_path), 3, 3, RLIMIT, ROUNDS)
    assert result["values"]["mcon"] is True


def test_one_round_short_fails_and_enough_rounds_pass(tmp_path):
    # a line of seven points needs its middle opened from both ends over more than one round
    write_line(tmp_path, 3, 7)
    needed = z3_run.solve(*patterns(tmp_path), 3, 3, RLIMIT, ROUNDS)["tries"][0]["rounds"]
    assert needed >= 2

    assert z3_run.solve(*patterns(tmp_path), 3, 3, RLIMIT, needed)["width"] == 3
    with pytest.raises(z3_run.SolveError, match=f"still apart after {needed - 1} rounds"):
        z3_run.solve(*patterns(tmp_path), 3, 3, RLIMIT, needed - 1)


def test_cuts_read_back_with_the_model_give_the_same_answers(tmp_path):
    write_blocked(tmp_path)
    cuts = str(tmp_path / "cuts_{width}.smt2")
    result = z3_run.solve(*patterns(tmp_path), 3, 4, RLIMIT, ROUNDS, cuts_pattern=cuts)
    model = [(tmp_path / f"model_{w}.smt2").read_text() for w in (3, 4)]
    cut = [(tmp_path / f"cuts_{w}.smt2").read_text() for w in (3, 4)]

    assert answer(model[0]) == z3.sat
    assert answer(model[0], cut[0]) == z3.unsat

    chosen = "".join(f"(assert {name})" for name in result["values"] if name != "W")
    assert answer(model[1], cut[1], chosen) == z3.sat


def test_true_names_match_the_evaluated_answer():
    # a declared name the answer leaves out counts as false, and an Int is never a name
    ctx = z3.Context()
    s = z3.SolverFor("QF_FD", ctx=ctx)
    s.from_string("(declare-const W Int)(declare-const a Bool)(declare-const b Bool)(declare-const c Bool)"
                  "(assert (= W 2))(assert a)(assert (not b))")
    assert s.check() == z3.sat
    sorts = {"W": "Int", "a": "Bool", "b": "Bool", "c": "Bool"}
    evaluated = {n for n in "abc" if z3.is_true(s.model().eval(z3.Bool(n, ctx), model_completion=True))}
    assert z3_run.true_names(s.model(), sorts, ctx) == evaluated
    assert "a" in evaluated and "b" not in evaluated


# resource limit
def test_exhausted_rlimit_fails(tmp_path):
    with pytest.raises(z3_run.SolveError, match="width 1: z3 answered unknown"):
        z3_run.solve(write_rows(tmp_path, range(1, 7)), None, 1, 6, 1, ROUNDS)


def test_each_width_counts_its_own_rlimit(tmp_path):
    model = write_rows(tmp_path, range(1, 4))
    alone = z3_run.solve(model, None, 3, 3, RLIMIT, ROUNDS)["tries"][-1]
    after = z3_run.solve(model, None, 1, 3, RLIMIT, ROUNDS)["tries"][-1]
    assert 0 < alone["rlimit"] == after["rlimit"]


def test_each_width_counts_its_own_rlimit_and_cuts(tmp_path):
    write_blocked(tmp_path)
    alone = z3_run.solve(*patterns(tmp_path), 4, 4, RLIMIT, ROUNDS)["tries"][-1]
    after = z3_run.solve(*patterns(tmp_path), 3, 4, RLIMIT, ROUNDS)["tries"][-1]
    assert alone["cuts"] >= 1
    assert 0 < alone["rlimit"] == after["rlimit"]


# placement bound
def test_bound_below_the_least_width(tmp_path):
    # the placement holds three of the four cells, so it is sat from 3 sites and the full model from 4
    full = write_rows(tmp_path, range(1, 7), cells=4)
    bound = write_rows(tmp_path, range(1, 7), name="bound")
    result = z3_run.solve(full, None, 1, 6, RLIMIT, ROUNDS, bound=bound)
    assert result["bound"] == 3
    assert [(t["width"], t["answer"]) for t in result["bound_tries"]] == [(1, "unsat"), (2, "unsat"), (3, "sat")]
    assert [(t["width"], t["answer"]) for t in result["tries"]] == [(3, "unsat"), (4, "sat")]
    assert result["width"] == z3_run.solve(full, None, 1, 6, RLIMIT, ROUNDS)["width"] == 4


def test_bound_at_the_least_width(tmp_path):
    full = write_rows(tmp_path, range(1, 7))
    bound = write_rows(tmp_path, range(1, 7), name="bound")
    result = z3_run.solve(full, None, 1, 6, RLIMIT, ROUNDS, bound=bound)
    assert result["bound"] == result["width"] == 3
    assert [(t["width"], t["answer"]) for t in result["tries"]] == [(3, "sat")]


def test_bound_sat_with_full_model_unsat_everywhere_fails(tmp_path):
    full = write_rows(tmp_path, range(1, 4), cells=4)
    bound = write_rows(tmp_path, range(1, 4), cells=1, name="bound")
    with pytest.raises(z3_run.SolveError, match="full model: no width from 1 to 3"):
        z3_run.solve(full, None, 1, 3, RLIMIT, ROUNDS, bound=bound)


def test_bound_unsat_everywhere_fails(tmp_path):
    full = write_rows(tmp_path, range(1, 3))
    bound = write_rows(tmp_path, range(1, 3), name="bound")
    with pytest.raises(z3_run.SolveError, match="placement: no width from 1 to 2"):
        z3_run.solve(full, None, 1, 2, RLIMIT, ROUNDS, bound=bound)


# bad inputs, as (file, text, message); a text of None removes the file
BAD_INPUTS = {
    "model-missing": ("model_3.smt2", None, "no such model"),
    "model-empty": ("model_3.smt2", " \n", "the model is empty"),
    "model-garbled": ("model_3.smt2", "(declare-const W Int)\n(assert (= W", "model_3.smt2"),
    "model-no-width": ("model_3.smt2", "(declare-const a Bool)\n(assert a)\n", "declares no integer W"),
    "model-boolean-width": ("model_3.smt2", "(declare-const W Bool)\n(assert W)\n", "declares no integer W"),
    "model-no-assertion": ("model_3.smt2", "(declare-const W Int)\n", "asserts nothing"),
    "graph-missing": ("graph_3.json", None, "no such routing graph"),
    "graph-empty": ("graph_3.json", "", "the routing graph is empty"),
    "graph-garbled": ("graph_3.json", '{"nets": [{"net": "Y", ', "not a routing graph"),
    "graph-no-nets": ("graph_3.json", '{"net": "Y"}', "not a routing graph"),
    "graph-no-terminals": (
        "graph_3.json",
        '{"nets": [{"net": "Y", "points": ["p0"], "joins": [], "vias": []}]}',
        "not a routing graph .*terminals",
    ),
}


@pytest.mark.parametrize("case", sorted(BAD_INPUTS))
def test_bad_input_fails(tmp_path, case):
    name, text, message = BAD_INPUTS[case]
    write_line(tmp_path, 3, 3)
    path = tmp_path / name
    if text is None:
        path.unlink()
    else:
        path.write_text(text)
    with pytest.raises(z3_run.SolveError, match=message):
        z3_run.solve(*patterns(tmp_path), 3, 3, RLIMIT, ROUNDS)


def test_graph_joining_an_unlisted_point_fails(tmp_path):
    write_line(tmp_path, 3, 3)
    graph = tmp_path / "graph_3.json"
    nets = json.loads(graph.read_text())
    nets["nets"][0]["joins"].append(["p1", "x"])
    graph.write_text(json.dumps(nets))
    with pytest.raises(z3_run.SolveError, match="names points it does not list"):
        z3_run.solve(*patterns(tmp_path), 3, 3, RLIMIT, ROUNDS)


def test_zero_rlimit_fails(tmp_path):
    write_line(tmp_path, 3, 3)
    with pytest.raises(z3_run.SolveError, match="counts above zero"):
        z3_run.solve(*patterns(tmp_path), 3, 3, 0, ROUNDS)


# command line
def command(tmp_path, out, *extra):
    model, graph = patterns(tmp_path)
    limits = ["--rlimit", str(RLIMIT), "--rounds", str(ROUNDS)]
    return z3_run.main(["--model", model, "--graph", graph, "--low", "3", "--high", "4", *limits, "--out", str(out), *extra])


def test_command_writes_the_result(tmp_path):
    write_blocked(tmp_path)
    bound = write_rows(tmp_path, range(3, 5), name="bound")
    out = tmp_path / "z3.json"
    assert command(tmp_path, out, "--bound", bound) == 0

    result = json.loads(out.read_text())
    assert result["width"] == 4
    assert result["values"] == {"W": 4, "t_first": True, "t_last": True, "p0": True, "q": True, "p2": True}
    assert result["bound"] == 3
    assert [(t["width"], t["answer"]) for t in result["tries"]] == [(3, "unsat"), (4, "sat")]
    assert set(result["tries"][0]) == {"width", "answer", "seconds", "rlimit", "rounds", "cuts", "variables", "assertions"}

    # the claim and, one site narrower, its proof, as the search answered them
    assert result["proof"]["claim"] == result["tries"][1]
    assert result["proof"]["below"] == result["tries"][0]

    # W, four points and two terminals, and asserted W, two terminals with their points and p1 blocked
    assert result["size"] == {"variables": 7, "assertions": 6}
    assert result["bound_size"] == {"variables": 10, "assertions": 7}
    assert result["seed"] == z3_run.SEED
    assert result["settings"] == {
        "logic": "QF_FD",
        "parallel.enable": False,
        "random_seed": z3_run.SEED,
        "rlimit": RLIMIT,
        "rounds": ROUNDS,
    }


def test_command_fails_without_a_result(tmp_path, capsys):
    write_blocked(tmp_path)
    (tmp_path / "graph_4.json").unlink()
    out = tmp_path / "z3.json"
    assert command(tmp_path, out) == 1
    assert not out.exists()
    assert "no such routing graph" in capsys.readouterr().err
