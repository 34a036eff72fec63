import json

import pytest

from tools.results import areas_table
from tools.run_record import RunError

SIZES = {"elm_core": ("547.6", "241.2", 132030.0), "elm_bias": ("142.6", "38.6", 5507.0),
         "elm_balun": ("404.2", "254.1", 102703.0)}


def made_up(tmp_path, drop=None):
    signoff, layout = tmp_path / "signoff", tmp_path / "layout"
    layout.mkdir(parents=True)
    for leaf, (w, h, area) in SIZES.items():
        (signoff / leaf).mkdir(parents=True)
        figures = {} if leaf == drop else {f"{leaf}.area_um2": area}
        (signoff / leaf / "report.json").write_text(json.dumps({"figures": figures}))
        (layout / f"{leaf.split('_')[1]}.log").write_text(f"track a\n{leaf}: {w} x {h} um\n")
    return str(signoff), str(layout)


def test_areas_and_their_sum(tmp_path):
    table = areas_table(*made_up(tmp_path))
    assert "| elm_bias | 142.6 x 38.6 | 5,507 |" in table
    assert table.splitlines()[-1] == "| sum | | 240,240 |"


def test_missing_area_or_size_fails(tmp_path):
    with pytest.raises(RunError, match="elm_balun.area_um2"):
        areas_table(*made_up(tmp_path / "a", drop="elm_balun"))
    signoff, layout = made_up(tmp_path / "b")
    (tmp_path / "b" / "layout" / "core.log").write_text("elm_core: garbled\n")
    with pytest.raises(RunError, match="core.log"):
        areas_table(signoff, layout)


def test_goal_lines_name_where_and_the_word():
    from tools.results import goal_lines
    specs = {"a": {"name": "a", "figure": "ac.g", "max": 60, "at": {"vdd": [1.7, 1.9], "temp": [-40, 85]}},
             "b": {"name": "b", "figure": "ac.g", "min": 18, "at": {"vdd": [1.7, 1.9], "temp": [-40, 85]}}}
    goal = [{"figure": "spread", "value": "spec.a - spec.b", "max": 3}]
    report = {"figures": {"spread": 3.243},
              "checks": {"goals": {"items": [{"name": "spread", "status": "fail", "pending": "x"}]}}}
    out = "\n".join(goal_lines(report, specs, "all extracted", goal))
    assert "Goal spread (`spec.a - spec.b`, <= 3), over tt, ss and ff, each at 1.7 and 1.9 V" in out
    assert ": 3.24, missed (signoff/pending); all extracted." in out
    report["checks"]["goals"]["items"][0] = {"name": "spread", "status": "pass"}
    assert ": 3.24, met; all extracted." in "\n".join(goal_lines(report, specs, "all extracted", goal))
    with pytest.raises(SystemExit):
        goal_lines({"figures": {}, "checks": {}}, specs, "v", goal)
