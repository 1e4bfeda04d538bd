import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "sim"))
import mutex_overlap as mo  # noqa: E402

VDD = mo.VDD

CDL = """\
* yamuk__mutex2_1
.SUBCKT yamuk__mutex2_1 R1 R2 VGND VNB VPB VPWR G1 G2
*.PININFO R1:I R2:I VGND:I VNB:I VPB:I VPWR:I G1:O G2:O
MNr1 X1 R1 nd1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ENDS yamuk__mutex2_1
"""


def sampled(signals):
    """wrdata text of piecewise-linear signals, sampled at every corner of any of them."""
    times = sorted({0.0, mo.STOP} | {moment for signal in signals for moment, _ in signal})
    lines = [" ".join(mo.WAVE_COLUMNS)]
    for moment in times:
        values = [mo.value_at([t for t, _ in signal], [v for _, v in signal], moment) for signal in signals]
        lines.append(" ".join(f"{value:.12e}" for value in [moment * 1e-12] + values))
    return "\n".join(lines) + "\n"


def low():
    return [(0.0, 0.0), (mo.STOP, 0.0)]


def ramp_up(start, end, level=VDD):
    return [(0.0, 0.0), (start, 0.0), (end, level), (mo.STOP, level)]


def pulse(rise, fall):
    return [(0.0, 0.0), (rise, 0.0), (rise + mo.EDGE, VDD), (fall, VDD), (fall + mo.EDGE, 0.0), (mo.STOP, 0.0)]


def handover(first="R1", taker=(2240.0, 2280.0), holder_fall=(2200.0, 2300.0)):
    """A handover from first in which the holder's grant falls and the taker's rises linearly."""
    releasing = pulse(mo.START, mo.RELEASE)
    waiting = ramp_up(mo.SECOND, mo.SECOND + mo.EDGE)
    held = [(0.0, 0.0), (200.0, 0.0), (300.0, VDD), (holder_fall[0], VDD), (holder_fall[1], 0.0), (mo.STOP, 0.0)]
    taken = ramp_up(*taker) if taker else low()
    if first == "R1":
        return sampled([releasing, waiting, held, taken])
    return sampled([waiting, releasing, taken, held])


def case(name):
    return next(found for found in mo.cases(10.0) if found.name == name)


def measured(name, text):
    return mo.measure(case(name), mo.read_wave(text, mo.STOP))


# overlap against a hand calculation


def test_crossing_between_points_matches_the_hand_calculation():
    # G1 falls 1.8 V in 100 ps from 2200 ps and G2 rises 1.8 V in 40 ps from 2240 ps, so they
    # meet where 1 - u/100 = (u - 40)/40, at u = 400/7 ps, at 3/7 of VDD.
    result = measured("handover_r1_10ff_10ff", handover(taker=(2240.0, 2280.0)))
    assert result.problems == []
    assert result.overlap == pytest.approx(300 / 7, abs=1e-9)
    assert result.at == pytest.approx(2200 + 400 / 7, abs=1e-9)
    assert result.winner == "G2"


def test_mirror_handover_gives_the_same_overlap():
    result = measured("handover_r2_10ff_10ff", handover(first="R2", taker=(2240.0, 2280.0)))
    assert result.problems == []
    assert result.overlap == pytest.approx(300 / 7, abs=1e-9)
    assert result.winner == "G1"


def test_peak_is_the_higher_of_two_unequal_bumps_in_either_order():
    times = [0.0, 10.0, 20.0, 30.0, 40.0, 50.0]
    low, high = 0.3, 0.5
    first = [0.0, low, 0.0, high, 0.0, 0.0]
    second = [0.0, 1.8, 0.0, 1.8, 0.0, 0.0]
    assert mo.peak_overlap(times, first, second, 0.0, 50.0) == (high, 30.0)
    first = [0.0, high, 0.0, low, 0.0, 0.0]
    assert mo.peak_overlap(times, first, second, 0.0, 50.0) == (high, 10.0)
    assert mo.peak_overlap(times, second, first, 0.0, 50.0) == (high, 10.0)


def test_peak_before_the_window_is_not_counted():
    times = [0.0, 10.0, 20.0, 30.0]
    first = [0.0, 1.0, 0.0, 0.0]
    second = [0.0, 1.0, 0.0, 0.0]
    assert mo.peak_overlap(times, first, second, 15.0, 30.0) == (0.5, 15.0)


# the limit


def crossing_at(percent):
    """A handover whose equal ramps of 100 ps cross at percent of VDD."""
    start = 2300.0 - 2 * percent
    return handover(taker=(start, start + 100.0))


def test_overlap_just_over_the_limit_fails():
    under = measured("handover_r1_10ff_10ff", crossing_at(9.99))
    over = measured("handover_r1_10ff_10ff", crossing_at(10.01))
    assert under.overlap == pytest.approx(9.99, abs=1e-9)
    assert over.overlap == pytest.approx(10.01, abs=1e-9)
    assert mo.verdict([under], 10.0)[1] == []
    worst, found = mo.verdict([over], 10.0)
    assert worst is over
    assert found == ["worst overlap 10.01% of VDD in handover_r1_10ff_10ff, over the limit of 10%"]


def test_worst_case_is_picked_in_either_order():
    small = mo.Result(case("acquire_r1_25ps"), overlap=3.0, at=1.0, winner="G1", delay=1.0)
    large = mo.Result(case("handover_r2_0ff_10ff"), overlap=7.0, at=1.0, winner="G1", delay=1.0)
    assert mo.verdict([small, large], 10.0) == (large, [])
    assert mo.verdict([large, small], 10.0) == (large, [])


# grants that do not behave


def test_handover_where_the_other_grant_never_rises_fails():
    result = measured("handover_r1_10ff_0ff", handover(taker=None))
    assert result.overlap is None
    assert result.problems == ["the grant was not handed over to R2 by 4000 ps (G1 0.000 V, G2 0.000 V)"]
    worst, found = mo.verdict([result], 10.0)
    assert worst is None
    assert found == [
        "handover_r1_10ff_0ff: the grant was not handed over to R2 by 4000 ps (G1 0.000 V, G2 0.000 V)",
        "no case was measured",
    ]


def test_grant_just_short_of_its_high_level_fails():
    releasing = pulse(mo.START, mo.RELEASE)
    waiting = ramp_up(mo.SECOND, mo.SECOND + mo.EDGE)
    held = [(0.0, 0.0), (200.0, 0.0), (300.0, VDD), (2200.0, VDD), (2300.0, 0.0), (mo.STOP, 0.0)]
    enough = sampled([releasing, waiting, held, ramp_up(2240.0, 2280.0, 0.901 * VDD)])
    short = sampled([releasing, waiting, held, ramp_up(2240.0, 2280.0, 0.899 * VDD)])
    assert measured("handover_r1_10ff_10ff", enough).problems == []
    assert measured("handover_r1_10ff_10ff", short).problems == [
        "the grant was not handed over to R2 by 4000 ps (G1 0.000 V, G2 1.618 V)"
    ]


def test_handover_where_the_first_grant_never_rose_fails():
    requests = [pulse(mo.START, mo.RELEASE), ramp_up(mo.SECOND, mo.SECOND + mo.EDGE)]
    text = sampled(requests + [low(), ramp_up(2240.0, 2280.0)])
    result = measured("handover_r1_0ff_0ff", text)
    assert result.problems == ["G1 was not granted alone before R1 fell (G1 0.000 V, G2 0.000 V)"]


def test_acquisition_reports_its_winner():
    text = sampled([ramp_up(100.0, 162.5), ramp_up(125.0, 187.5), ramp_up(250.0, 350.0), low()])
    result = measured("acquire_r1_25ps", text)
    assert result.problems == []
    assert (result.winner, result.overlap) == ("G1", 0.0)
    assert result.delay == pytest.approx(300.0 - 131.25)


def test_acquisition_with_no_settled_grant_fails():
    half = [(0.0, 0.0), (300.0, 0.0), (400.0, VDD / 2), (mo.STOP, VDD / 2)]
    text = sampled([ramp_up(100.0, 162.5), ramp_up(125.0, 187.5), half, half])
    result = measured("acquire_r1_25ps", text)
    assert result.overlap is None
    assert result.problems == ["no grant settled by 4000 ps (G1 0.900 V, G2 0.900 V)"]


def test_request_just_outside_its_edge_tolerance_fails():
    grants = [ramp_up(250.0, 350.0), low()]
    close = sampled([ramp_up(100.0, 162.5), ramp_up(150.99, 213.49)] + grants)
    late = sampled([ramp_up(100.0, 162.5), ramp_up(151.01, 213.51)] + grants)
    assert measured("acquire_r1_50ps", close).problems == []
    assert measured("acquire_r1_50ps", late).problems == ["R2 rose at 182.26 ps, not at 181.25 ps"]


def test_request_that_was_not_altered_fails():
    text = sampled([ramp_up(100.0, 162.5), ramp_up(100.0, 162.5), ramp_up(250.0, 350.0), low()])
    result = measured("acquire_r1_50ps", text)
    assert result.problems == ["R2 rose at 131.25 ps, not at 181.25 ps"]


# missing or garbled output


def test_empty_waveform_fails():
    with pytest.raises(mo.MutexError, match="empty"):
        mo.read_wave("", mo.STOP)


def test_other_header_fails():
    text = handover().replace("v(g2)", "v(g3)", 1)
    with pytest.raises(mo.MutexError, match="header"):
        mo.read_wave(text, mo.STOP)


def test_garbled_line_fails():
    lines = handover().splitlines()
    lines[5] = lines[5][:-3] + "x12"
    with pytest.raises(mo.MutexError, match="line 6 of the waveform holds no number"):
        mo.read_wave("\n".join(lines), mo.STOP)


def test_short_line_fails():
    lines = handover().splitlines()
    lines[5] = " ".join(lines[5].split()[:4])
    with pytest.raises(mo.MutexError, match="line 6 of the waveform has 4 values, not 5"):
        mo.read_wave("\n".join(lines), mo.STOP)


def test_value_that_is_not_finite_fails():
    lines = handover().splitlines()
    lines[5] = " ".join(lines[5].split()[:4] + ["nan"])
    with pytest.raises(mo.MutexError, match="not finite"):
        mo.read_wave("\n".join(lines), mo.STOP)


def test_time_going_back_fails():
    lines = handover().splitlines()
    lines[5], lines[6] = lines[6], lines[5]
    with pytest.raises(mo.MutexError, match="goes back in time"):
        mo.read_wave("\n".join(lines), mo.STOP)


def test_run_that_stopped_early_fails():
    lines = handover().splitlines()
    with pytest.raises(mo.MutexError, match="ends at 2300 ps, before 4000 ps"):
        mo.read_wave("\n".join(lines[:-1]), mo.STOP)


def test_missing_waveform_fails(tmp_path):
    found = mo.results([case("acquire_r1_25ps")], tmp_path)
    assert found[0].problems == ["ngspice wrote no acquire_r1_25ps.txt"]
    assert mo.verdict(found, 10.0)[1] == [
        "acquire_r1_25ps: ngspice wrote no acquire_r1_25ps.txt",
        "no case was measured",
    ]


def log(sections):
    lines = ["Note: Compatibility modes selected: hs a"]
    for name, loads in sections:
        lines.append(f"case: {name}")
        lines += [f"@c{i}[capacitance] = {load}" for i, load in enumerate(loads, start=1)]
        lines.append("No. of Data Rows : 8011")
    lines.append("ngspice-45 done")
    return "\n".join(lines) + "\n"


def test_clean_log_passes():
    cases = [case("acquire_r1_25ps"), case("handover_r1_0ff_10ff")]
    text = log(
        [
            ("acquire_r1_25ps", ("1.000000e-14", "1.000000e-14")),
            ("handover_r1_0ff_10ff", ("0.000000e+00", "1.000000e-14")),
        ]
    )
    assert mo.log_problems(text, cases) == []


def test_case_missing_from_the_log_fails():
    cases = [case("acquire_r1_25ps"), case("acquire_r2_25ps")]
    text = log([("acquire_r1_25ps", ("1.000000e-14", "1.000000e-14"))])
    assert mo.log_problems(text, cases) == ["acquire_r2_25ps did not run"]


def test_load_that_was_not_altered_fails():
    text = log([("handover_r1_0ff_10ff", ("1.000000e-14", "1.000000e-14"))])
    assert mo.log_problems(text, [case("handover_r1_0ff_10ff")]) == ["handover_r1_0ff_10ff: C1 is 1e-14 F, not 0 fF"]


def test_load_that_was_not_printed_fails():
    text = log([("handover_r1_0ff_10ff", ("0.000000e+00",))])
    assert mo.log_problems(text, [case("handover_r1_0ff_10ff")]) == [
        "handover_r1_0ff_10ff: ngspice did not print @c2[capacitance]"
    ]


def test_garbled_load_fails():
    text = log([("acquire_r1_25ps", ("1.000000e-1x", "1.000000e-14"))])
    found = mo.log_problems(text, [case("acquire_r1_25ps")])
    assert found == ["acquire_r1_25ps: ngspice printed @c1[capacitance] = 1.000000e-1x, which is no number"]


def test_ngspice_error_is_placed_in_its_case():
    text = log([("acquire_r1_25ps", ("1.000000e-14", "1.000000e-14"))]).replace(
        "No. of Data Rows : 8011\n",
        "doAnalyses: TRAN:  Timestep too small; time = 4e-09, timestep = 1.25e-24\ntran simulation(s) aborted\n",
    )
    assert mo.log_problems(text, [case("acquire_r1_25ps")]) == [
        "acquire_r1_25ps: ngspice: doAnalyses: TRAN:  Timestep too small; time = 4e-09, timestep = 1.25e-24",
        "acquire_r1_25ps: ngspice: tran simulation(s) aborted",
    ]


# the deck


def test_cases_cover_both_orders_and_all_loads():
    names = [found.name for found in mo.cases(10.0)]
    assert len(names) == len(set(names)) == 16
    assert "acquire_r2_0.001ps" in names and "acquire_r1_100ps" in names
    assert [found.loads for found in mo.cases(10.0) if found.kind == "handover" and found.first == "R2"] == [
        (0.0, 0.0),
        (0.0, 10.0),
        (10.0, 0.0),
        (10.0, 10.0),
    ]


def test_deck_sets_every_case_again():
    text = mo.deck_text(mo.cases(10.0), "tests/cases/yamuk__mutex2_1.cdl", 10.0)
    assert text.startswith("yamuk__mutex2_1 grant overlap at acquisition and handover, tt\n")
    assert ".lib $PDK_ROOT/sky130A/libs.tech/ngspice/sky130.lib.spice tt\n" in text
    assert "set num_threads=1\n" in text
    assert text.count("\ntran 0.5p 4000p\n") == 16
    assert text.count("\nalter @vr1[pulse]") == text.count("\nalter c2 ") == 16
    handover_r1 = text.split("echo case: handover_r1_10ff_0ff\n")[1].split("\n\n")[0]
    assert "alter c1 10f\nalter c2 0f\n" in handover_r1
    assert "alter @vr1[pulse] = [ 0 1.8 100p 62.5p 62.5p 1937.5p 20000p ]" in handover_r1
    assert "alter @vr2[pulse] = [ 0 1.8 1100p 62.5p 62.5p 10000p 20000p ]" in handover_r1


def test_load_must_be_over_zero():
    with pytest.raises(mo.MutexError, match="over 0 fF"):
        mo.cases(0.0)


def test_cdl_with_other_pins_fails():
    with pytest.raises(mo.MutexError, match="has pins R1 R2 VGND VNB VPB VPWR G2 G1"):
        mo.check_cdl(CDL.replace("VPWR G1 G2\n", "VPWR G2 G1\n"))
    with pytest.raises(mo.MutexError, match="no subcircuit yamuk__mutex2_1"):
        mo.check_cdl(CDL.replace("yamuk__mutex2_1", "yamuk__mutex2_2"))


# a run that can't start


def test_missing_ngspice_fails(tmp_path, monkeypatch, capsys):
    pdk = tmp_path / "pdk"
    (pdk / mo.op.SPINIT).parent.mkdir(parents=True)
    (pdk / mo.op.SPINIT).write_text("set ngbehavior=hsa\n")
    monkeypatch.setenv("PDK_ROOT", str(pdk))
    cdl = tmp_path / "yamuk__mutex2_1.cdl"
    cdl.write_text(CDL)
    args = ["--cdl", str(cdl), "--out", str(tmp_path / "out"), "--ngspice", "no_such_ngspice"]
    assert mo.main(args) == 1
    assert "no_such_ngspice is not installed" in capsys.readouterr().err


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(mo.MutexError, match="PDK_ROOT is not set"):
        mo.run(tmp_path / "cell.cdl", tmp_path / "out", 10.0)


def test_missing_cdl_fails(tmp_path):
    assert mo.main(["--cdl", str(tmp_path / "none.cdl"), "--out", str(tmp_path / "out")]) == 1
