import pytest

from tools.wiring import WiringError, net_rows, parse_value, table, wiring

CASES = "tests/cases/"


def test_pairs_add_in_either_order():
    w = wiring(CASES + "wiring_ok.spice")
    assert w[("g", "vss")] == pytest.approx(250e-15)
    assert w[("g", "x")] == pytest.approx(20e-15)
    assert w[("in", "vss")] == pytest.approx(40e-15)
    assert len(w) == 3


def test_suffixes():
    assert parse_value("2p") == pytest.approx(2e-12)
    assert parse_value("2f") == pytest.approx(2e-15)
    assert parse_value("2e-15") == pytest.approx(2e-15)


@pytest.mark.parametrize("text", ["100q", "nan", "-1f", ""])
def test_bad_value_fails(text):
    with pytest.raises(WiringError):
        parse_value(text)


def test_garbled_and_missing_fail():
    with pytest.raises(WiringError):
        wiring(CASES + "wiring_garbled.spice")
    with pytest.raises(WiringError):
        wiring(CASES + "wiring_missing.spice")


def test_net_rows_to_vss_and_total():
    w = wiring(CASES + "wiring_ok.spice")
    rows = net_rows("cell", w, ("g", "in"))
    assert rows[0][2] == pytest.approx(250e-15) and rows[0][3] == pytest.approx(270e-15)
    assert rows[1][2] == pytest.approx(40e-15) and rows[1][3] == pytest.approx(40e-15)
    assert "| cell | g | 250.0 | 270.0 |" in table(rows)


def test_net_with_no_capacitance_fails():
    with pytest.raises(WiringError, match="outp"):
        net_rows("cell", wiring(CASES + "wiring_ok.spice"), ("g", "outp"))


def test_crossings_view_names_the_drawn_and_the_schematic_leaves(tmp_path):
    from tools.crossings import view
    blocks = tmp_path / "blocks.toml"
    blocks.write_text('[[cell]]\nname = "a"\nlayout = "a.gds"\n\n[[cell]]\nname = "b"\n'
                      '\n[[cell]]\nname = "c"\nlayout = "c.gds"\n')
    assert view(str(blocks)) == "a, c extracted; b as schematics"
    blocks.write_text('[[bench]]\nname = "ac"\n')
    with pytest.raises(SystemExit):
        view(str(blocks))
