import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
import bench_solve  # noqa: E402


def test_every_library_cell_and_bench_instance_is_benched():
    cells = bench_solve.library_cells()
    library = sorted(os.path.splitext(name)[0] for name in os.listdir(os.path.join(bench_solve.ROOT, "cells")))
    assert list(cells)[: len(library)] == library
    assert cells["c2r_1"] == "tests/cases/bench/c2r_1.toml" and cells["c2_8"] == "tests/cases/bench/c2_8.toml"


def test_table_lists_both_models_in_order(capsys):
    attempt = {"seconds": 1.0, "rlimit": 10, "rounds": 1, "cuts": 0}
    result = {
        "bound_tries": [{"width": 4, "answer": "sat", **attempt}],
        "tries": [{"width": 4, "answer": "unsat", **attempt}, {"width": 5, "answer": "sat", **attempt}],
        "size": {"variables": 3, "assertions": 4},
        "bound": 4,
        "width": 5,
    }
    bench_solve.print_table({"cell": "c2_1", "devices": 12, "seconds": 2.0, "result": result})
    lines = capsys.readouterr().out.splitlines()
    rows = [line.split()[:3] for line in lines if line.startswith(("placement", "full"))]
    assert rows == [["placement", "4", "sat"], ["full", "4", "unsat"], ["full", "5", "sat"]]
