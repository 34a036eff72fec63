"""`make run`'s table from `signoff sim` logs (tools/results_table.py).

tests/cases/run_logs/CASE/BENCH.log are logs of real `signoff sim` runs, each closed by the
exit line that the Makefile adds: a bench that ran with every row met, one that
ran with a row missed, one whose deck failed in ngspice, and one that signoff
refused because another run held its folder.
"""
import os

import pytest

from tools.results_table import bench_result, main, read_log

LOGS = os.path.join(os.path.dirname(__file__), "cases", "run_logs")


def log(name):
    return read_log(os.path.join(LOGS, name))


def text(name):
    with open(os.path.join(LOGS, name)) as f:
        return f.read()


def test_bench_that_ran_shows_its_rows():
    r = log("ran/ac.log")
    assert r["problem"] is None and r["exit"] == 0
    assert r["figures"] == 15
    assert [name for name, _ in r["rows"]] == ["gain", "s11", "s11_1g", "gain_500_low",
                                               "gain_500_high", "s11_band"]
    assert r["rows"][0][1].startswith("met")


def test_row_missed_is_a_result_not_a_failure():
    r = log("row_missed/noise.log")
    assert r["problem"] is None and r["exit"] == 1
    assert dict(r["rows"])["nf"].startswith("missed")


@pytest.mark.parametrize("name, words", [("deck_broken/ac.log", "unknown subckt"),
                                         ("folder_busy/ac.log", "SIGNOFF ERROR")])
def test_bench_that_could_not_run_gives_no_result(name, words):
    r = log(name)
    assert r["problem"] is not None and words in r["problem"]


def test_target_fails_on_one_bench_without_result_in_either_order(capsys):
    good, bad = os.path.join(LOGS, "ran/ac.log"), os.path.join(LOGS, "deck_broken/ac.log")
    missed = os.path.join(LOGS, "row_missed/noise.log")
    for paths in ([good, missed, bad], [bad, missed, good]):
        assert main(paths) == 1
        out = capsys.readouterr().out
        assert out.count("  no result: ") == 1 and "1 gave no result: ac" in out
        assert "row nf, missed" in out and "row gain, met" in out
    assert main([good, missed]) == 0
    assert "0 gave no result" in capsys.readouterr().out


def test_missing_cut_or_garbled_logs_give_no_result(tmp_path):
    assert "no log" in read_log(str(tmp_path / "ac.log"))["problem"]
    lines = text("ran/ac.log").splitlines()
    # stopped before the exit line (the run was killed)
    assert "exit status" in bench_result("ac", "\n".join(lines[:-1]))["problem"]
    # the figures garbled: not one number
    garbled = [lines[0].replace("=", "~")] + lines[1:]
    assert bench_result("ac", "\n".join(garbled))["problem"] is not None
    # a row not measured beside figures
    unmeasured = lines[:2] + ["row s11, not measured: 1 of 1 runs gave no value"] + lines[2:]
    assert "s11" in bench_result("ac", "\n".join(unmeasured))["problem"]
    # exit 1 with every row met: signoff failed for a reason the log does not show
    assert "exit 1" in bench_result("ac", "\n".join(lines[:-1] + ["signoff sim exit 1"]))["problem"]
    # an empty log
    assert bench_result("ac", "")["problem"] == "no figure printed"


def test_bench_with_no_row_at_the_corner_ran():
    lines = [ln for ln in text("ran/ac.log").splitlines() if not ln.startswith("row ")]
    r = bench_result("ac", "\n".join(lines))
    assert r["problem"] is None and r["rows"] == []
