"""The datasheet generator (tools/datasheet.py): its readers and pickers, with known answers.

Inputs are tests/cases/datasheet/ (written for these tests; model_params.json and
model_command.log are the model bench's own output at tt, see tests/cases/README.md).
"""
import hashlib
import json
import os
import shutil
import subprocess
import time

import pytest

from tools import datasheet as ds
from tools import run_record as rr
from tools.datasheet import DatasheetError
from tools.run_record import RunError

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases", "datasheet")
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
GAIN = {"name": "gain", "figure": "ac.gain_min_db", "min": 18, "unit": "dB"}
NF = {"name": "nf", "figure": "noise.nf_max_db", "max": 4.0, "unit": "dB"}


def case(name):
    return os.path.join(CASES, name)


def vals(row, pairs):
    """values as read_values gives them, from (where, value) pairs."""
    out = []
    for where, value in pairs:
        corner, code, sample = rr.parse_where(where, CORNERS)
        out.append({"row": row, "corner": corner, "code": code, "sample": sample,
                    "where": where, "value": value, "unit": "dB"})
    return out


# ---- signoff/pending --------------------------------------------------------

def test_pending_parser_sorts_rows_parts_and_tool_notes():
    items = ds.parse_pending(open(case("pending_ok")).read())
    assert [it["key"] for it in items] == ["elm:spec:nf", "elm:spec:gain_*", "model",
                                          "view_label", "elm_core:spec:core_s11"]
    assert [it["kind"] for it in items] == ["row", "row", "part", "tool", "row"]
    nf = items[0]
    assert (nf["config"], nf["check"], nf["item"]) == ("elm", "spec", "nf")
    assert nf["reason"].startswith("4.32 dB at ss_hot against 4.0.")
    assert items[2]["reason"] == "the model is not built yet"


def test_pending_rows_take_this_configuration_and_wildcards():
    items = ds.parse_pending(open(case("pending_ok")).read())
    specs = {"nf": NF, "gain": GAIN, "gain_500_low": GAIN, "s11": {}}
    rows = ds.pending_rows(items, specs, "elm")
    # gain_* covers gain_500_low only; the elm_core row is another configuration's
    assert sorted(rows) == ["gain_500_low", "nf"]
    assert rows["nf"].startswith("4.32 dB")


def test_pending_row_that_names_no_row_fails():
    items = ds.parse_pending("elm:spec:nosuchrow   a reason\n")
    with pytest.raises(DatasheetError):
        ds.pending_rows(items, {"nf": NF}, "elm")


@pytest.mark.parametrize("name", ["pending_no_reason", "pending_bad_key"])
def test_garbled_pending_fails(name):
    with pytest.raises(DatasheetError):
        ds.parse_pending(open(case(name)).read())


def test_best_figure_sentence():
    items = ds.parse_pending(open(case("pending_ok")).read())
    assert ds.best_figure(items[0]["reason"]) == "Best figure 4.24 dB at ss_hot (the 40 pF decap)"
    assert ds.best_figure(items[1]["reason"]) == "Best figures 17.2 dB and 17.9 dB at ff_hot"
    assert ds.best_figure("the model is not built yet") is None


# ---- values.csv ---------------------------------------------------------------

def test_values_read_with_codes_and_samples():
    v = rr.read_values(case("values_ok.csv"), CORNERS)
    assert len(v) == 9
    assert (v[0]["row"], v[0]["corner"], v[0]["value"]) == ("gain", "tt", 27.5)
    assert (v[6]["corner"], v[6]["code"], v[6]["value"]) == ("tt", 1, 65.2)
    assert (v[8]["corner"], v[8]["sample"], v[8]["value"]) == ("tt", 2, -14.9)


@pytest.mark.parametrize("name", ["values_garbled.csv", "values_short_row.csv", "values_nan.csv",
                                  "values_unknown_corner.csv", "values_no_header.csv",
                                  "values_empty.csv", "values_missing.csv"])
def test_garbled_or_missing_values_fail(name):
    with pytest.raises(RunError):
        rr.read_values(case(name), CORNERS)


@pytest.mark.parametrize("where, parsed", [
    ("ff_hot temp=85 vdd=1.7", ("ff_hot", None, None)),
    ("ss_cold temp=-40.0 vdd=1.9", ("ss_cold", None, None)),
    ("tt rfsel=2", ("tt", 2, None)), ("tt sample 7", ("tt", None, 7))])
def test_place_parsed(where, parsed):
    assert rr.parse_where(where, CORNERS) == parsed


@pytest.mark.parametrize("where", ["tt rfsel=", "tt sample", "tt  rfsel=1", "", "rfsel=1",
                                   "tt temp=", "tt vdd=1.7x", "tt cload=1p", "hot_ss temp=85"])
def test_unparsed_place_fails(where):
    with pytest.raises(RunError):
        rr.parse_where(where, CORNERS)


# ---- typ, min, max ------------------------------------------------------------

FIVE = [("tt", 27.5), ("ss_cold", 26.4), ("ss_hot", 26.1), ("ff_cold", 28.7), ("ff_hot", 26.7)]


@pytest.mark.parametrize("order", [1, -1])
def test_picker_row_with_a_min(order):
    s = ds.summarise(GAIN, vals("gain", FIVE[::order]), CORNERS)
    assert s["typ"] == 27.5
    assert (s["least"]["value"], s["least"]["corner"]) == (26.1, "ss_hot")
    assert (s["greatest"]["value"], s["greatest"]["corner"]) == (28.7, "ff_cold")
    assert s["worst"] is s["least"] and s["side"] == "least"


@pytest.mark.parametrize("order", [1, -1])
def test_picker_row_with_a_max(order):
    pairs = [("tt", 3.38), ("ss_cold", 3.0), ("ss_hot", 4.32), ("ff_cold", 2.44), ("ff_hot", 3.78)]
    s = ds.summarise(NF, vals("nf", pairs[::order]), CORNERS)
    assert s["typ"] == 3.38
    assert s["least"]["value"] == 2.44 and s["greatest"]["value"] == 4.32
    assert s["worst"] is s["greatest"] and s["worst"]["corner"] == "ss_hot"
    assert s["side"] == "greatest"


@pytest.mark.parametrize("order", [1, -1])
def test_picker_codes_take_the_worst_code_at_tt(order):
    spec = {"name": "loop_pm", "figure": "stability.loop_pm_deg", "min": 45,
            "at": {"rfsel": [0, 1]}}
    pairs = [(f"{c} rfsel={r}", 70.0 + 5 * r - i) for i, c in enumerate(CORNERS) for r in (0, 1)]
    pairs = pairs[::order]
    s = ds.summarise(spec, vals("loop_pm", pairs), CORNERS)
    assert s["typ"] == 70.0                       # tt: 70 (code 0) and 75 (code 1)
    assert s["least"]["where"] == "ff_hot rfsel=0" and s["least"]["value"] == 66.0
    assert s["greatest"]["where"] == "tt rfsel=1" and s["greatest"]["value"] == 75.0
    assert s["codes"] == 2


@pytest.mark.parametrize("order", [1, -1])
def test_picker_mismatch_samples(order):
    spec = {"name": "s11_mismatch", "figure": "ac.s11_max_db", "max": -10, "samples": 3}
    pairs = [("tt sample 1", -16.0), ("tt sample 2", -15.0), ("tt sample 3", -17.0)][::order]
    s = ds.summarise(spec, vals("s11_mismatch", pairs), CORNERS)
    assert s["mean"] == pytest.approx(-16.0)
    assert s["sigma"] == pytest.approx(1.0)
    assert s["worst"]["where"] == "tt sample 2"
    assert s["typ"] is None


def test_row_at_one_corner():
    spec = {"name": "head_margin", "figure": "headroom.head_margin_mv", "min": 50,
            "corners": ["ss_cold"]}
    s = ds.summarise(spec, vals("head_margin", [("ss_cold", 236.0)]), CORNERS)
    assert s["typ"] is None and s["corners"] == ["ss_cold"] and s["least"]["value"] == 236.0


def test_missing_corner_fails():
    with pytest.raises(DatasheetError, match="ff_hot"):
        ds.summarise(GAIN, vals("gain", FIVE[:4]), CORNERS)


def test_missing_code_or_sample_fails():
    spec = {"name": "loop_pm", "figure": "stability.loop_pm_deg", "min": 45,
            "at": {"rfsel": [0, 1]}}
    pairs = [(f"{c} rfsel={r}", 70.0) for c in CORNERS for r in (0, 1)][:-1]
    with pytest.raises(DatasheetError):
        ds.summarise(spec, vals("loop_pm", pairs), CORNERS)
    mm = {"name": "s11_mismatch", "figure": "ac.s11_max_db", "max": -10, "samples": 3}
    with pytest.raises(DatasheetError):
        ds.summarise(mm, vals("s11_mismatch", [("tt sample 1", -16.0)]), CORNERS)


def test_value_where_the_row_does_not_run_fails():
    spec = {"name": "power", "figure": "startup.power_mw", "max": 26, "corners": ["tt"]}
    with pytest.raises(DatasheetError):
        ds.summarise(spec, vals("power", [("tt", 21.6), ("ss_cold", 12.0)]), CORNERS)


# ---- the figures table: never a blank shown as met ------------------------------

def table(specs, values, said, pend=None):
    return ds.figures_table(specs, values, said, pend or {}, "elm_core extracted; elm_bias schematic",
                            CORNERS)


def test_table_row_with_its_view_and_verdict():
    out = table({"gain": GAIN}, vals("gain", FIVE), {"gain": ("met", "")})
    line = [ln for ln in out.splitlines() if ln.startswith("| gain |")][0]
    assert "| 27.5 |" in line and "**26.1 (ss_hot)**" in line and "| extracted |" in line
    assert line.endswith("| met |")


def test_table_model_row_is_marked_model():
    spec = {"name": "model_nf", "figure": "model.nf_500_error_db", "max": 0.5, "unit": "dB"}
    out = table({"model_nf": spec}, vals("model_nf", [(c, 0.04) for c in CORNERS]),
                {"model_nf": ("met", "")})
    line = out.splitlines()[-1]
    assert "| model |" in line
    # equal values everywhere: the max column, the side of its limit, is the bold one
    assert "| 0.04 (tt) | **0.04 (tt)** |" in line


def test_table_row_without_figures_fails_unless_a_pending_miss():
    spec = {"name": "model_nf", "figure": "model.nf_500_error_db", "max": 0.5, "unit": "dB"}
    with pytest.raises(DatasheetError):
        table({"model_nf": spec}, [], {"model_nf": ("met", "")})
    with pytest.raises(DatasheetError):
        table({"model_nf": spec}, [], {"model_nf": ("missed", "")})
    out = table({"model_nf": spec}, [], {"model_nf": ("missed (signoff/pending)", "")},
                {"model_nf": "the model bench is not built yet"})
    assert "missed (pending): the model bench is not built yet" in out
    assert "| met |" not in out


def test_table_row_with_no_verdict_fails():
    with pytest.raises(DatasheetError):
        table({"gain": GAIN}, vals("gain", FIVE), {})


def test_table_missing_corner_fails():
    with pytest.raises(DatasheetError):
        table({"gain": GAIN}, vals("gain", FIVE[1:]), {"gain": ("met", "")})


def test_table_values_of_an_unknown_row_fail():
    with pytest.raises(DatasheetError):
        table({"gain": GAIN}, vals("gain", FIVE) + vals("gian", [("tt", 1.0)]),
              {"gain": ("met", "")})


# ---- the model bench's folders --------------------------------------------------

def model_run(tmp_path, corners, drop=None):
    for c in corners:
        d = tmp_path / "spec" / "model" / c
        d.mkdir(parents=True)
        shutil.copy(case("model_params.json"), d / "params.json")
        text = open(case("model_command.log")).read()
        if drop:
            text = "".join(ln for ln in text.splitlines(True) if not ln.startswith(drop))
        (d / "command.log").write_text(text)
    return str(tmp_path)


def test_model_read_at_every_corner(tmp_path):
    m = rr.read_model(model_run(tmp_path, CORNERS), CORNERS)
    assert m["ss_hot"]["figures"]["nf_500_error_db"] == 0.03661
    assert m["tt"]["figures"]["nf_500_db"] == 2.936
    assert m["tt"]["params"]["gm_n"] == pytest.approx(0.0554, rel=1e-3)


def test_no_model_bench_is_none(tmp_path):
    assert rr.read_model(str(tmp_path), CORNERS) is None


def test_model_missing_corner_fails(tmp_path):
    with pytest.raises(RunError, match="ff_hot"):
        rr.read_model(model_run(tmp_path, CORNERS[:4]), CORNERS)


def test_model_missing_figure_fails(tmp_path):
    with pytest.raises(RunError, match="go_share_pct"):
        rr.read_model(model_run(tmp_path, CORNERS, drop="go_share_pct"), CORNERS)


def test_model_garbled_params_fail(tmp_path):
    run = model_run(tmp_path, CORNERS)
    (tmp_path / "spec" / "model" / "ss_cold" / "params.json").write_text('{"gm_n": ')
    with pytest.raises(RunError):
        rr.read_model(run, CORNERS)


def test_model_per_code_table_orders_the_codes(tmp_path):
    m = rr.read_model(model_run(tmp_path, CORNERS), CORNERS)
    lines = ds.code_model_table(m, CORNERS).splitlines()[2:]
    r_f = [float(ln.split("|")[2]) for ln in lines]
    nf = [float(ln.split("|")[3]) for ln in lines]
    # codes 00, 01, 10, 11: R_F falls and its noise rises, about 2 : 1 : 2/3 : 1/2
    assert r_f[0] / r_f[1] == pytest.approx(2.0, rel=0.05)
    assert r_f[3] / r_f[1] == pytest.approx(0.5, rel=0.05)
    assert nf == sorted(nf)


# ---- the design's own files and the template -----------------------------------

def test_code_map_from_the_design():
    rows, stated = ds.code_map()
    assert [rows[c][0] for c in range(4)] == ["00", "01", "10", "11"]
    assert [rows[c][3] for c in range(4)] == [2.0, 1.0, 0.667, 0.5]
    assert rows[1][2] == 555
    assert stated == {0: 1.92, 1: 1.0, 2: 0.69, 3: 0.53}


def test_code_map_garbled_or_missing_fails(tmp_path):
    p = tmp_path / "rf_codes.toml"
    p.write_text('[[code]]\npins = "00"\nbranches = "base only"\nrf_ohm = 1110\n'
                 'resistor_ratio = 2.0\nratio = "1.92"\nnote = ""\n')
    with pytest.raises(DatasheetError):
        ds.code_map(str(p))
    with pytest.raises(DatasheetError):
        ds.code_map(str(tmp_path / "none.toml"))


def test_template_pins_are_the_ips_pins():
    pins = ds.subckt_ports(os.path.join(ds.ROOT, "design", "lna.spice"), "elm_lna")
    assert pins == ["rfin", "outp", "outn", "rf0", "rf1", "en", "vdd", "vss"]
    assert sorted(ds.template_pins(open(ds.TEMPLATE).read())) == sorted(pins)


def test_render_fails_on_a_missing_or_unused_field():
    assert ds.render("a {{x}} b", {"x": "1"}) == "a 1 b"
    with pytest.raises(DatasheetError):
        ds.render("a {{x}} {{y}}", {"x": "1"})
    with pytest.raises(DatasheetError):
        ds.render("a {{x}}", {"x": "1", "y": "2"})


# ---- which commit ---------------------------------------------------------------

def test_run_commit_by_the_inputs_hashes():
    path = "design/lna.spice"
    text = subprocess.run(["git", "-C", ds.ROOT, "show", f"HEAD:{path}"], capture_output=True,
                          check=True).stdout
    good = {"inputs": {f"benches/../{path}": hashlib.sha256(text).hexdigest()}}
    commit, paths = ds.run_commit(good, time.time())
    assert paths == [path]
    # the newest commit before the run with that file's content
    assert commit is not None
    assert subprocess.run(["git", "-C", ds.ROOT, "show", f"{commit}:{path}"],
                          capture_output=True, check=True).stdout == text
    bad = {"inputs": {path: "0" * 64}}
    assert ds.run_commit(bad, time.time())[0] is None
    with pytest.raises(DatasheetError):
        ds.run_commit({"inputs": {}}, time.time())


# ---- every R_F code (make codes) -----------------------------------------------

SRC = "design/lna.spice"


def codes_folder(tmp_path, gain_of, skip=None, hash_="a" * 64):
    """A `make codes` folder: gain_min_db = gain_of(corner, code), other figures fixed."""
    (tmp_path / "sources.sha256").write_text(f"{hash_}  {SRC}\n")
    for c in CORNERS:
        for code in ds.CODES:
            if skip == ("ac", c, code):
                continue
            (tmp_path / f"ac.{c}.{code}.log").write_text(
                f"gain_min_db = {gain_of(c, code)}\ngain_500_db = 29.0\ns11_max_db = -15.0\n"
                f"s11_1g_db = -13.0\ns11_band_max_db = -13.0\n")
            (tmp_path / f"noise.{c}.{code}.log").write_text("nf_max_db = 3.3\nnf_500_db = 2.9\n")
    return str(tmp_path)


REPORT = {"inputs": {f"benches/../{SRC}": "a" * 64}}


@pytest.mark.parametrize("order", [1, -1])
def test_codes_table_typ_and_worst(tmp_path, order):
    # gain falls with the corner's index in one order and rises in the other; tt is index 0
    def gain(c, code):
        i = CORNERS.index(c)
        return 27.0 + code - (i if order > 0 else -i) * 0.5
    figs, _, n = ds.read_codes(codes_folder(tmp_path, gain), REPORT, CORNERS)
    assert n == 1
    assert figs[("gain_min_db", "tt", 2)] == 29.0
    line = ds.codes_table(figs, CORNERS).splitlines()[2 + 2]     # code 10
    assert line.startswith("| 1 0 | 29 (worst ")
    worst_corner = "ff_hot" if order > 0 else "tt"
    worst_value = 27.0 if order > 0 else 29.0
    assert f"(worst {worst_value:g} {worst_corner})" in line


def test_codes_missing_log_fails(tmp_path):
    with pytest.raises(DatasheetError, match="ac.ss_hot.3.log"):
        ds.read_codes(codes_folder(tmp_path, lambda c, k: 27.0, skip=("ac", "ss_hot", 3)),
                      REPORT, CORNERS)


def test_codes_on_other_sources_fail(tmp_path):
    with pytest.raises(DatasheetError, match="other sources"):
        ds.read_codes(codes_folder(tmp_path, lambda c, k: 27.0, hash_="b" * 64), REPORT, CORNERS)


def test_codes_garbled_fail(tmp_path):
    folder = codes_folder(tmp_path, lambda c, k: 27.0)
    (tmp_path / "noise.ff_cold.1.log").write_text("nf_max_db = 3.3\nnf_500_db = x2.9\n")
    with pytest.raises(DatasheetError):
        ds.read_codes(folder, REPORT, CORNERS)
    folder = codes_folder(tmp_path, lambda c, k: 27.0)
    (tmp_path / "noise.ff_cold.1.log").write_text("nf_max_db = 3.3\n")
    with pytest.raises(DatasheetError, match="nf_500_db"):
        ds.read_codes(folder, REPORT, CORNERS)
    (tmp_path / "sources.sha256").write_text("not a hash line\n")
    with pytest.raises(DatasheetError):
        ds.read_codes(folder, REPORT, CORNERS)


def test_codes_agree_with_the_run_at_code_01(tmp_path):
    figs, _, _ = ds.read_codes(codes_folder(tmp_path, lambda c, k: 27.0 + k), REPORT, CORNERS)
    run = vals("gain", [(c, 28.0) for c in CORNERS])
    assert ds.codes_agree(figs, run) == 5
    # one corner off by 0.1 dB (a factor of 2 would be further still): fails
    with pytest.raises(DatasheetError, match="ss_cold"):
        ds.codes_agree(figs, vals("gain", [(c, 28.1 if c == "ss_cold" else 28.0) for c in CORNERS]))
    with pytest.raises(DatasheetError):
        ds.codes_agree(figs, vals("power", [("tt", 21.6)]))


# ---- the whole page, from a made-up run ------------------------------------------

def fake_run(tmp_path, drop=None):
    """A run folder with every row of the configuration at every place it runs, each met,
    the run's inputs hashed as the committed design/lna.spice, and a matching codes folder."""
    run = tmp_path / "run"
    (run / "spec").mkdir(parents=True)
    (run / "netlists").mkdir()
    for cell in ("elm_core", "elm_bias", "elm_balun"):
        (run / "netlists" / f"{cell}.spice").write_text(f"* {cell}, extracted by Magic\n")
    specs = ds.limits()
    lines = ["row,where,value,unit,netlist"]
    items = []
    for name, spec in specs.items():
        value = spec.get("min", spec.get("max", 0)) + (1 if "min" in spec else -1)
        for corner, n in ds.expected_places(spec).items():
            for k in range(n):
                if "samples" in spec:
                    where = f"{corner} sample {k + 1}"
                elif n > 1:
                    where = f"{corner} rfsel={k}"
                else:
                    where = corner
                if (name, where) != drop:
                    lines.append(f"{name},{where},{value + 0.01 * k},{spec.get('unit', '')},schematic")
        items.append({"name": name, "status": "pass", "text": "met"})
    (run / "spec" / "values.csv").write_text("\n".join(lines) + "\n")
    for c in ds.CORNERS:
        d = run / "spec" / "startup" / c
        d.mkdir(parents=True)
        (d / "post.log").write_text("settle_us = 1.2\npower_mw = 21.6\nidd_ma = 12.0\n")
    text = subprocess.run(["git", "-C", ds.ROOT, "show", f"HEAD:{SRC}"], capture_output=True,
                          check=True).stdout
    digest = hashlib.sha256(text).hexdigest()
    report = {"verdict": "PASS", "inputs": {SRC: digest},
              "figures": {g["figure"]: 1.0 for g in ds.goals()},
              "checks": {"goals": {"items": [{"name": g["figure"], "status": "pass"}
                                             for g in ds.goals()]},
                         "spec": {"items": items, "notes": []}}}
    (run / "report.json").write_text(json.dumps(report))
    gain = {c: specs["gain"]["min"] + 1 for c in ds.CORNERS}
    codes = tmp_path / "codes"
    codes.mkdir()
    codes_folder(codes, lambda c, k: gain[c] if k == 1 else 20.0 + k, hash_=digest)
    for c in ds.CORNERS:   # code 01 as the run has it
        s11, s11_1g, nf = (specs[r]["max"] - 1 for r in ("s11", "s11_1g", "nf"))
        g500 = specs["gain_500_low"]["min"] + 1
        (codes / f"ac.{c}.1.log").write_text(f"gain_min_db = {gain[c]}\ngain_500_db = {g500}\n"
                                             f"s11_max_db = {s11}\ns11_1g_db = {s11_1g}\n")
        (codes / f"noise.{c}.1.log").write_text(f"nf_max_db = {nf}\nnf_500_db = 2.9\n")
    return str(run), str(codes)


def test_whole_page_from_a_made_up_run(tmp_path):
    run, codes = fake_run(tmp_path)
    text, missing = ds.build(run, codes_dir=codes, core_run=str(tmp_path / "no_core_run"))
    assert "{{" not in text
    assert text.startswith("<!-- Generated by `make datasheet`")
    assert "verdict PASS" in text
    assert "um2, reported only (taken from the README" in text
    assert "| gain | " in text and "| rf_code_map | " in text
    for p in missing:
        assert f"`{p}` is not made yet" in text


@pytest.mark.parametrize("drop", [("gain", "ff_hot"), ("loop_pm", "ss_cold rfsel=3"),
                                  ("gain_mismatch", "tt sample 30")])
def test_whole_page_fails_on_a_missing_place(tmp_path, drop):
    run, codes = fake_run(tmp_path, drop=drop)
    with pytest.raises(DatasheetError, match=drop[0]):
        ds.build(run, codes_dir=codes, core_run=str(tmp_path / "no_core_run"))


def test_whole_page_fails_without_its_inputs(tmp_path):
    run, codes = fake_run(tmp_path)
    os.remove(os.path.join(run, "spec", "startup", "ss_hot", "post.log"))
    with pytest.raises(DatasheetError, match="startup"):
        ds.build(run, codes_dir=codes, core_run=str(tmp_path / "no_core_run"))
    run, codes = fake_run(tmp_path / "b")
    with open(os.path.join(run, "netlists", "elm_core.spice"), "w") as f:
        f.write("* elm_core\n")
    with pytest.raises(DatasheetError, match="extracted"):
        ds.build(run, codes_dir=codes, core_run=str(tmp_path / "no_core_run"))
    run, codes = fake_run(tmp_path / "c")
    os.remove(os.path.join(run, "report.json"))
    with pytest.raises(RunError, match="report.json"):
        ds.build(run, codes_dir=codes, core_run=str(tmp_path / "no_core_run"))


def test_core_area_from_its_run_on_the_same_gds(tmp_path):
    run, _ = fake_run(tmp_path)
    report = json.load(open(os.path.join(run, "report.json")))
    report["inputs"][ds.GDS] = "c" * 64
    core = tmp_path / "core"
    core.mkdir()
    core_report = {"verdict": "PASS", "inputs": dict(report["inputs"]),
                   "figures": {"elm_core.area_um2": 117509.68},
                   "checks": {"drc": {"items": [{"name": "elm_core", "status": "pass",
                                                 "text": "no violation"}]}}}
    (core / "report.json").write_text(json.dumps(core_report))
    out = ds.core_section(report, str(core))
    assert out.startswith("Area of the drawn core: 117,510 um2")
    assert "drc elm_core: pass" in out
    core_report["inputs"][ds.GDS] = "d" * 64
    (core / "report.json").write_text(json.dumps(core_report))
    with pytest.raises(DatasheetError, match="same"):
        ds.core_section(report, str(core))
    del core_report["figures"]["elm_core.area_um2"]
    core_report["inputs"][ds.GDS] = "c" * 64
    (core / "report.json").write_text(json.dumps(core_report))
    with pytest.raises(DatasheetError, match="area"):
        ds.core_section(report, str(core))


TABLE = [{"name": "tt", "process": "tt"}, {"name": "ss_cold", "process": "ss"},
         {"name": "ss_hot", "process": "ss"}, {"name": "ff_cold", "process": "ff"},
         {"name": "ff_hot", "process": "ff"}]
AB = {"a": {"name": "a", "figure": "ac.g", "max": 60}, "b": {"name": "b", "figure": "ac.g", "min": 18}}


def test_goal_with_its_figure_and_verdict():
    goal = [{"figure": "gain_500_spread_db", "value": "spec.a - spec.b", "max": 3}]
    report = {"figures": {"gain_500_spread_db": 2.5504},
              "checks": {"goals": {"items": [{"name": "gain_500_spread_db", "status": "pass"}]}}}
    out = ds.goals_section(report, "elm_core extracted", AB, goal, TABLE)
    assert ("| gain_500_spread_db | `spec.a - spec.b` | tt, ss_cold, ss_hot, ff_cold, ff_hot | <= 3 | "
            "2.55 | extracted | met |") in out
    report["checks"]["goals"]["items"][0].update(status="fail", pending="x")
    assert "| 2.55 | extracted | missed (signoff/pending) |" in ds.goals_section(
        report, "elm_core extracted", AB, goal, TABLE)
    del report["figures"]["gain_500_spread_db"]
    with pytest.raises(DatasheetError):
        ds.goals_section(report, "elm_core extracted", AB, goal, TABLE)
    with pytest.raises(DatasheetError):
        ds.goals_section({"figures": {"gain_500_spread_db": 2.55}}, "x", AB, goal, TABLE)


def test_goal_over_supply_and_temperature_names_them():
    at = {"vdd": [1.7, 1.9], "temp": [-40, 85]}
    specs = {k: dict(v, at=at) for k, v in AB.items()}
    goal = {"figure": "g", "value": "spec.a - spec.b", "max": 3}
    assert rr.goal_corners(goal, specs, TABLE) == ("tt, ss and ff, each at 1.7 and 1.9 V and at "
                                                   "-40 and 85 C (passives as at the locked corners)")
    # a row at the slow corners alone names its one process
    specs["a"]["corners"] = specs["b"]["corners"] = ["ss_cold", "ss_hot"]
    assert rr.goal_corners(goal, specs, TABLE).startswith("ss, each at 1.7 and 1.9 V")


@pytest.mark.parametrize("value, rows", [
    ("spec.a - spec.c", AB),                        # a row that no configuration holds
    ("1.0", AB),                                    # no row at all
    ("spec.a - spec.b", {"a": AB["a"], "b": dict(AB["b"], at={"vdd": [1.7]})}),  # rows that differ
])
def test_goal_whose_rows_cannot_be_placed_fails(value, rows):
    with pytest.raises(RunError):
        rr.goal_corners({"figure": "g", "value": value, "max": 3}, rows, TABLE)


@pytest.mark.parametrize("spec, word", [
    ({"samples": 30}, "samples"), ({"at": {"rfsel": [0, 1]}}, "codes"),
    ({"at": {"vdd": [1.7, 1.9], "temp": [-40, 85]}}, "supply and temperature points")])
def test_places_word(spec, word):
    assert rr.places_word(spec) == word


@pytest.mark.parametrize("where, words", [
    ("ff_cold temp=85 vdd=1.7", "ff, 1.7 V, 85 C"), ("ss_hot temp=-40.0 vdd=1.9", "ss, 1.9 V, -40 C"),
    ("tt rfsel=3", "tt rfsel=3"), ("ss_cold", "ss_cold")])
def test_place_words(where, words):
    assert rr.place_words(where, TABLE) == words


def test_place_words_of_an_unknown_corner_fail():
    with pytest.raises(RunError):
        rr.place_words("hot_ss temp=85 vdd=1.7", TABLE)
