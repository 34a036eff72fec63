import pytest

from elm import MeasurementError
from tools.merge_fingers import merge

CASE = "tests/cases/merge_fingers.spice"


def mos_lines(out):
    return [ln.split() for ln in out if ln.startswith("X") and "nfet" in ln]


def params(words):
    return {k: float(v) for k, v in (w.split("=") for w in words[6:])}


def test_parallel_fingers_one_instance_junctions_kept():
    out = merge(open(CASE).readlines())
    lines = mos_lines(out)
    # X0 and X1 (drawn the other way round) are one device of two fingers; X2 (w 5) is not
    # theirs, and the second subcircuit's X0 stays its own
    assert [ln[:6] for ln in lines] == [
        ["X0", "vss", "g", "x", "vss", "sky130_fd_pr__nfet_01v8_lvt"],
        ["X2", "vss", "g", "x", "vss", "sky130_fd_pr__nfet_01v8_lvt"],
        ["X0", "vss", "g", "x", "vss", "sky130_fd_pr__nfet_01v8_lvt"]]
    p = params(lines[0])
    assert p["m"] == 2 and p["mult"] == 2
    # oriented vss first: X0's source (3, 20) and X1's drain (2, 10) on vss, the mean area
    assert p["ad"] == pytest.approx((3 + 2) / 2) and p["as"] == pytest.approx((1 + 0) / 2)
    # a perimeter keeps what each finger has beyond its 7 um gate edge: (13 + 3) / 2 on vss,
    # (1 + 0) / 2 on x
    assert p["pd"] == pytest.approx(7 + (13 + 3) / 2) and p["ps"] == pytest.approx(7 + 0.5)
    # a single finger keeps its values, turned the same way
    q = params(lines[1])
    assert q["m"] == 1 and q["ad"] == pytest.approx(1) and q["pd"] == pytest.approx(8)
    # other elements pass unchanged, in place
    assert "C0 x vss 1.5f\n" in out and any(ln.startswith("X3 x vss") for ln in out)


def test_garbled_mos_line_fails():
    with pytest.raises(MeasurementError):
        merge([".subckt c a b\n", "X0 a b a a sky130_fd_pr__nfet_01v8 ad=1 pd=2 w=7 l=0.35\n",
               ".ends\n"])
    with pytest.raises(MeasurementError):
        merge([".subckt c a b\n",
               "X0 a b a a sky130_fd_pr__nfet_01v8 ad=1 pd=2 as=1 ps=2 w=seven l=0.35\n", ".ends\n"])
    with pytest.raises(MeasurementError, match="after the last"):
        merge(["X0 a b a a sky130_fd_pr__nfet_01v8 ad=1 pd=2 as=1 ps=2 w=7 l=0.35\n"])
