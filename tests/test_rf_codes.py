"""The R_F code map (design/rf_codes.toml), read by the stability bench's post code and the
datasheet (elm/rf_codes.py)."""
import os

import pytest

from elm import MeasurementError
from elm.post import stated_rf_ratios
from elm.rf_codes import read_rf_codes

CASES = os.path.join(os.path.dirname(__file__), "cases")


def test_the_design_states_every_code():
    codes = read_rf_codes()
    assert [codes[k]["pins"] for k in range(4)] == ["00", "01", "10", "11"]
    assert [codes[k]["rf_ohm"] for k in range(4)] == [1110, 555, 370, 278]
    # 00 highest ... 11 lowest, in resistors and in the stated impedance alike
    assert [codes[k]["resistor_ratio"] for k in range(4)] == [2.0, 1.0, 0.667, 0.5]
    assert stated_rf_ratios() == {0: 1.92, 1: 1.0, 2: 0.69, 3: 0.53}


@pytest.mark.parametrize("name, words", [("rf_codes_missing_code.toml", "no code 10"),
                                         ("rf_codes_garbled.toml", "rf_codes_garbled"),
                                         ("rf_codes_text_ratio.toml", "wrong kind"),
                                         ("rf_codes_code_twice.toml", "twice"),
                                         ("rf_codes_none.toml", "missing")])
def test_missing_garbled_or_repeated_codes_fail(name, words):
    with pytest.raises(MeasurementError, match=words):
        read_rf_codes(os.path.join(CASES, name))
    with pytest.raises(MeasurementError):
        stated_rf_ratios(os.path.join(CASES, name))


def test_reference_code_must_be_one(tmp_path):
    text = open(os.path.join(os.path.dirname(CASES), "..", "design", "rf_codes.toml")).read()
    bad = tmp_path / "rf_codes.toml"
    bad.write_text(text.replace("ratio = 1.00\nnote = \"default", "ratio = 1.05\nnote = \"default"))
    with pytest.raises(MeasurementError, match="01"):
        read_rf_codes(str(bad))
    bad.write_text(text.replace("rf_ohm = 370", "rf_ohm = -370"))
    with pytest.raises(MeasurementError, match="positive"):
        read_rf_codes(str(bad))
