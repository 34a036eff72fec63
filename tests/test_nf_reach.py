"""Known answers of the joint study's arithmetic (tools/nf_reach.py)."""
import math

import pytest

from elm import MeasurementError
from tools import nf_reach as nr
from tests.test_model import ideal


def mw(dbm):
    return 10 ** (dbm / 10)


# ---- the IIP3 rule ----

def test_equal_parts_lose_3_dB():
    # 1/P = 1/0.1 + (1/0.1 + 1/0.1)/2 = 20 per mW: -13.01 dBm
    assert nr.whole_iip3_dbm(-10.0, -10.0, -10.0) == pytest.approx(-10 * math.log10(20), abs=1e-9)


def test_the_sides_count_half_each():
    # a perfect core leaves the sides' own mean: -10 dBm, where a rule without the
    # halving would give -13.01 and one halving twice -6.99
    print("whole with a perfect core:", nr.whole_iip3_dbm(100.0, -10.0, -10.0))
    assert nr.whole_iip3_dbm(100.0, -10.0, -10.0) == pytest.approx(-10.0, abs=0.01)
    assert nr.whole_iip3_dbm(-10.0, 100.0, 100.0) == pytest.approx(-10.0, abs=0.01)


def test_unequal_parts_in_both_orders():
    # the review's measured parts at ss_cold: core -11.42, CG -7.1, CS -7.8 dBm
    inv = 1 / mw(-11.42) + (1 / mw(-7.1) + 1 / mw(-7.8)) / 2
    whole = -10 * math.log10(inv)
    assert whole == pytest.approx(-12.89, abs=0.01)
    assert nr.whole_iip3_dbm(-11.42, -7.1, -7.8) == pytest.approx(whole, abs=1e-9)
    assert nr.whole_iip3_dbm(-11.42, -7.8, -7.1) == pytest.approx(whole, abs=1e-9)
    # the core and a side exchanged: the core counts twice a side's weight
    swapped = nr.whole_iip3_dbm(-7.1, -11.42, -7.8)
    assert swapped == pytest.approx(-11.78, abs=0.01)
    assert swapped - whole > 1.0


# ---- the sensitivity file ----

def test_the_committed_file_reads():
    data = nr.read_data()
    assert ("ss_cold", "none") in data["iip3"]
    assert data["transistors"]["nf_ss_hot_db"] > 0


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        nr.read_data(str(tmp_path / "none.toml"))


def test_a_garbled_file_fails(tmp_path):
    bad = tmp_path / "data.toml"
    bad.write_text("[[iip3]]\ncorner = \"ss_cold\nchange = none\n")
    with pytest.raises(nr.StudyError):
        nr.read_data(str(bad))


def test_a_missing_run_fails(tmp_path):
    text = open(nr.DATA).read()
    start = text.index('change = "rl:f=1.5"')
    block = text.rindex("[[iip3]]", 0, start)
    bad = tmp_path / "data.toml"
    bad.write_text(text[:block] + text[text.index("[[", start):])
    with pytest.raises(nr.StudyError, match="rl:f=1.5"):
        nr.read_data(str(bad))


def test_a_value_that_is_not_a_number_fails(tmp_path):
    text = open(nr.DATA).read()
    i = text.index("core_dbm = ")
    j = text.index("\n", i)
    bad = tmp_path / "data.toml"
    bad.write_text(text[:i] + 'core_dbm = "nan"' + text[j:])
    with pytest.raises(nr.StudyError, match="core_dbm"):
        nr.read_data(str(bad))


def test_a_source_without_its_circuit_fails(tmp_path):
    text = open(nr.DATA).read()
    i = text.index("circuit = ")
    j = text.index("\n", i)
    bad = tmp_path / "data.toml"
    bad.write_text(text[:i] + text[j + 1:])
    with pytest.raises(nr.StudyError, match="circuit"):
        nr.read_data(str(bad))


def test_an_unreadable_change_fails():
    with pytest.raises(nr.StudyError):
        nr.parse_change("balun:k=one")


# ---- the knobs on the model ----

def test_wiring_leaves_c_in_and_fb_load_scales_the_follower():
    p = ideal()
    p["c_in"] = 1.0e-12
    q = nr.moved(p, dc=0.14e-12)
    assert q["c_in"] == pytest.approx(0.86e-12)
    q = nr.moved(p, ro=0.9, rematch=False)
    assert q["r_o"] == pytest.approx(0.9 * p["r_o"])
    assert q["a_sf"] == pytest.approx(0.9 * p["a_sf"])


class FakeCorner(nr.Corner):
    def __init__(self, r_o, op0, op_pair):
        self.params = {"r_o": r_o}
        self.op0, self.op_pair, self.c_pair = op0, op_pair, 1.25
        self.r_cg0 = self.r_cg(1.0, 1.0)


OP0 = {"r_eg": 150.0, "gm_cg": 0.018, "gmb_cg": 0.002, "vdd_ip": 1.7, "v_gs_mn": 0.7,
       "vdsat_mp": 0.5, "vdsat_mh": 0.3, "id_mh": 5e-3}
OP1 = dict(OP0, v_gs_mn=0.78, vdsat_mp=0.56, id_mh=6e-3)


def test_cg_input_resistance_and_the_follower_it_loads():
    corner = FakeCorner(20.0, OP0, OP1)
    # R_CG = R_eg + 1/(gm + gmb) = 150 + 50; 1.5x current at equal gm R: 200/1.5
    assert corner.r_cg0 == pytest.approx(200.0)
    assert corner.r_cg(1.5, 1.0) == pytest.approx(200.0 / 1.5)
    assert corner.r_cg(1.0, 1.3) == pytest.approx(245.0)
    # the follower alone 1/(1/20 - 1/200) = 22.22 ohm; with 100 ohm on fb 18.18 ohm
    assert corner.ro_factor(200.0) == pytest.approx(1.0)
    assert corner.ro_factor(100.0) == pytest.approx((1 / (1 / (200 / 9) + 1 / 100)) / 20)


def test_stack_margin_between_the_runs():
    corner = FakeCorner(20.0, OP0, OP1)
    # 1.7 - (0.7 + 0.5 + 0.1 + 0.3 + 0.05) = 50 mV; at c = 1.25: 1.7 - 1.79 = -90 mV
    assert corner.stack_margin_mv(1.0) == pytest.approx(50.0)
    assert corner.stack_margin_mv(1.25) == pytest.approx(-90.0)
    assert corner.stack_margin_mv(1.125) == pytest.approx(-20.0)
    assert corner.current(1.25) == pytest.approx(1.2)


def test_balun_noise_follows_its_current_and_degeneration():
    data = {"noise": {("ss_hot", nr.BALUN_K[0]): {"f1_blk_balun": 0.10},
                      ("ss_hot", nr.BALUN_D): {"f1_blk_balun": 0.125}}}
    assert nr.balun_noise_factor(data, 1.5, 1.0) == pytest.approx(1 / 1.5)
    assert nr.balun_noise_factor(data, 1.0, 1.3) == pytest.approx(1.25)
