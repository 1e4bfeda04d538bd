import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "sim"))
import op  # noqa: E402

CDL = """\
* yamuk__special_nfet
.SUBCKT yamuk__special_nfet A B VGND VNB VPB VPWR Q
*.PININFO A:I B:I VGND:I VNB:I VPB:I VPWR:I Q:O
MMN0 SN A SN_n0 VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
MMN1 SN_n0 B VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
MMN5 Q SN VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
MMP5 Q SN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ENDS yamuk__special_nfet
"""

DEVICE = "@m.xdut.x{}.xsky130_fd_pr__nfet_01v8.msky130_fd_pr__nfet_01v8[w]"


def log(sn="1.433903e-08", q="1.800000e+00", widths=(("mn0", "3.600000e-07"), ("mn1", "3.600000e-07"))):
    lines = [
        "Note: Compatibility modes selected: hs a",
        "Doing analysis at TEMP = 25.000000 and TNOM = 27.000000",
        "No. of Data Rows : 1",
    ]
    if sn is not None:
        lines.append(f"v(xdut.sn) = {sn}")
    if q is not None:
        lines.append(f"v(q) = {q}")
    lines += [f"{DEVICE.format(name)} = {value}" for name, value in widths]
    lines.append("ngspice-45 done")
    return "\n".join(lines) + "\n"


def devices():
    return op.special_nfets(CDL)


# the clean run


def test_clean_run_passes():
    assert op.problems(log(), devices()) == []


def test_special_nfets_come_from_the_cdl():
    assert devices() == {"mn0": 0.36, "mn1": 0.36}


def test_netlist_calls_the_kit_subcircuits():
    text = op.spice_netlist(CDL, "build/cases/cdl/yamuk__special_nfet.cdl")
    assert text.startswith("* written by sim/op.py from build/cases/cdl/yamuk__special_nfet.cdl\n")
    assert "\nXMN0 SN A SN_n0 VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15\n" in text
    assert "\nXMP5 Q SN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15\n" in text
    assert "\nMMN" not in text and "\n.ENDS yamuk__special_nfet\n" in text


# node limits


def test_state_node_just_over_its_limit_fails():
    assert op.problems(log(sn="1.999e-01"), devices()) == []
    assert op.problems(log(sn="2.001e-01"), devices()) == ["v(xdut.sn) = 0.2001 V, not under 0.2 V"]


def test_output_just_under_its_limit_fails():
    assert op.problems(log(q="1.6001e+00"), devices()) == []
    assert op.problems(log(q="1.5999e+00"), devices()) == ["v(q) = 1.5999 V, not over 1.6 V"]


# missing or garbled output


def test_empty_log_fails():
    found = op.problems("", devices())
    assert "v(xdut.sn) was not printed, so the operating point did not converge" in found
    assert "MN0 (sky130_fd_pr__special_nfet_01v8) has no instance in the models" in found


def test_missing_node_fails():
    assert op.problems(log(q=None), devices()) == ["v(q) was not printed, so the operating point did not converge"]


def test_garbled_value_fails():
    with pytest.raises(op.OpError, match="no number"):
        op.problems(log(sn="1.43e-0x"), devices())


def test_ngspice_errors_fail():
    text = log() + "Error: no such vector v(q)\nrun simulation(s) aborted\n"
    assert op.problems(text, devices()) == [
        "ngspice: Error: no such vector v(q)",
        "ngspice: run simulation(s) aborted",
    ]


def test_missing_model_fails():
    text = (
        "warning, can't find model 'sky130_fd_pr__special_nfet_01v8' from line\n"
        "    mn0 sn a sn_n0 vnb sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15\n"
        "Error on line 4 or its substitute:\n"
        "could not find a valid modelname\n"
        "    Simulation interrupted due to error!\n"
    )
    found = op.problems(text, devices())
    assert found[:4] == [
        "ngspice: warning, can't find model 'sky130_fd_pr__special_nfet_01v8' from line",
        "ngspice: Error on line 4 or its substitute:",
        "ngspice: could not find a valid modelname",
        "ngspice: Simulation interrupted due to error!",
    ]


# the special nfets in the models


def test_missing_special_nfet_fails():
    found = op.problems(log(widths=[("mn0", "3.600000e-07")]), devices())
    assert found == ["MN1 (sky130_fd_pr__special_nfet_01v8) has no instance in the models"]


def test_other_width_fails():
    found = op.problems(log(widths=[("mn0", "3.600000e-07"), ("mn1", "4.200000e-07")]), devices())
    assert found == ["MN1 is 0.42 um wide in the models, against 0.36 um in the netlist"]


def test_netlist_without_special_nfet_fails():
    plain = CDL.replace("sky130_fd_pr__special_nfet_01v8", "sky130_fd_pr__nfet_01v8")
    assert op.problems(log(), op.special_nfets(plain)) == ["the netlist has no sky130_fd_pr__special_nfet_01v8"]


# a run that can't start


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    pdk = tmp_path / "pdk"
    (pdk / op.SPINIT).parent.mkdir(parents=True)
    (pdk / op.SPINIT).write_text("set ngbehavior=hsa\n")
    monkeypatch.setenv("PDK_ROOT", str(pdk))
    cdl = tmp_path / "yamuk__special_nfet.cdl"
    cdl.write_text(CDL)
    deck = tmp_path / "special_nfet_op.spice"
    deck.write_text("title\n.end\n")
    with pytest.raises(op.OpError, match="no_such_ngspice is not installed"):
        op.run(deck, cdl, tmp_path / "out", ngspice="no_such_ngspice")


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(op.OpError, match="PDK_ROOT is not set"):
        op.run(tmp_path / "deck.spice", tmp_path / "cell.cdl", tmp_path / "out")


def test_missing_cdl_fails(tmp_path):
    args = ["--deck", str(tmp_path / "deck.spice"), "--cdl", str(tmp_path / "none.cdl"), "--out", str(tmp_path)]
    assert op.main(args) == 1
