"""The margins command"""

import json
import math
import shutil
import subprocess

import pytest

from conftest import ROOT, say
from scavolt import cli, margins

CASES = ROOT / "tests" / "cases" / "margins"


def unpacked(tmp_path, name):
    """A case's spec folder with its logs renamed back to what signoff writes."""
    target = tmp_path / name / "spec"
    shutil.copytree(CASES / name / "spec", target)
    for path in list(target.rglob("*.txt")):
        path.rename(path.with_suffix(".log"))
    return target


# The two worst corners

@pytest.mark.parametrize("values", [{"tt": 300.0, "ss": 250.0, "ff": 280.0, "sf": 260.0, "fs": 320.0},
                                    {"tt": 300.0, "ss": 260.0, "ff": 280.0, "sf": 250.0, "fs": 320.0}])
def test_two_worst_of_a_figure_bounded_below_are_the_least(values):
    say(f"worst_two of a margin: {values}")
    found = margins.worst_two(values, "min")
    least = sorted(values.items(), key=lambda item: item[1])[:2]
    assert found == least and found[0][1] == 250.0 and found[1][1] == 260.0


@pytest.mark.parametrize("values", [{"tt": 10.0, "ss": 2.0, "ff": 90.0, "sf": 5.0, "fs": 120.0},
                                    {"tt": 10.0, "ss": 2.0, "ff": 120.0, "sf": 5.0, "fs": 90.0}])
def test_two_worst_of_a_figure_bounded_above_are_the_greatest(values):
    say(f"worst_two of a standby power: {values}")
    found = margins.worst_two(values, "max")
    assert [value for _, value in found] == [120.0, 90.0]
    assert {corner for corner, _ in found} == {"ff", "fs"}


def test_equal_values_keep_the_order_of_the_corners():
    say("worst_two with ss and sf equal: ss first, as the corners are ordered")
    assert margins.worst_two({"tt": 3.0, "sf": 1.0, "ss": 1.0}, "min") == [("ss", 1.0), ("sf", 1.0)]


def test_worst_two_refuses_bad_input():
    say("worst_two with one value and with a bound that is neither min nor max")
    with pytest.raises(margins.MarginsError, match="two worst corners need two values"):
        margins.worst_two({"tt": 1.0}, "min")
    with pytest.raises(margins.MarginsError, match="min or max"):
        margins.worst_two({"tt": 1.0, "ss": 2.0}, "least")


# Statistics

def test_statistics_against_a_hand_calculation():
    say("statistics of 300, 310, 320 and 350 mV by hand")
    stats = margins.statistics({4: 310.0, 9: 300.0, 2: 350.0, 7: 320.0})
    sigma = math.sqrt((20 ** 2 + 10 ** 2 + 0 + 30 ** 2) / 3)
    assert stats["mean"] == pytest.approx(320.0)
    assert stats["sigma"] == pytest.approx(sigma) == pytest.approx(21.6025, abs=1e-4)
    assert stats["3sigma"] == pytest.approx(320 - 3 * 21.6025, abs=1e-3)
    assert stats["4sigma"] == pytest.approx(320 - 4 * 21.6025, abs=1e-3)
    assert (stats["worst"], stats["worst_sample"]) == (300.0, 9)


@pytest.mark.parametrize("samples, number", [({1: 5.0, 2: 9.0}, 2), ({1: 9.0, 2: 5.0}, 1)])
def test_worst_sample_of_a_figure_bounded_above(samples, number):
    say(f"statistics of a figure bounded above: {samples}")
    assert margins.statistics(samples, "max")["worst_sample"] == number


def test_statistics_need_two_samples():
    with pytest.raises(margins.MarginsError, match="at least 2 samples"):
        margins.statistics({1: 300.0})


# Reading the runs

def test_corner_figures_are_read(tmp_path):
    say("the figures of a run at the five corners, the power from the standby logs")
    found = margins.corner_figures(unpacked(tmp_path, "corners"))
    assert found["hsnm"]["fs"] == 264.32 and found["wm"]["tt"] == 411.639 and found["iread"]["fs"] == pytest.approx(2.0916721216)
    assert found["power0"]["fs"] == pytest.approx(323.23, rel=1e-4) and found["power1"]["tt"] == pytest.approx(8.8868, rel=1e-4)
    assert margins.worst_two(found["hsnm"], "min") == [("fs", 264.32), ("sf", 342.34)]
    assert [corner for corner, _ in margins.worst_two(found["power0"], "max")] == ["fs", "ff"]


def test_missing_figure_fails_with_its_corner(tmp_path):
    say("values.csv without the write margin at sf: the read fails and names the corner")
    spec = unpacked(tmp_path, "corners")
    text = (spec / "values.csv").read_text().split("\n")
    (spec / "values.csv").write_text("\n".join(line for line in text if not line.startswith("wm,sf,")))
    with pytest.raises(margins.MarginsError, match="no wm_mv at sf"):
        margins.corner_figures(spec)


def test_missing_standby_log_fails(tmp_path):
    say("a standby run at ff that left no log")
    spec = unpacked(tmp_path, "corners")
    (spec / "standby" / "ff" / "run.log").unlink()
    with pytest.raises(margins.MarginsError, match="standby/ff: the run left no log"):
        margins.corner_figures(spec)


@pytest.mark.parametrize("damage, message", [
    (lambda text: text.replace("hsnm,tt,370.34", "hsnm,tt,about 370"), "not a number"),
    (lambda text: text.replace("row,where,value,unit,netlist", "row;where;value"), "expected the columns"),
    (lambda text: text + "wm,tt\n", "expected 5 fields"),
])
def test_garbled_values_fail(tmp_path, damage, message):
    say(f"a garbled values.csv: {message}")
    spec = unpacked(tmp_path, "corners")
    (spec / "values.csv").write_text(damage((spec / "values.csv").read_text()))
    with pytest.raises(margins.MarginsError, match=message):
        margins.corner_figures(spec)


def test_samples_are_read_and_agree_with_the_band_of_signoff(tmp_path):
    say("three samples of seed 7: their statistics against the 3-sigma band in values.csv")
    spec = unpacked(tmp_path, "samples")
    found = margins.sample_figures(spec, 3)
    assert found["hsnm"] == {70001: 313.26, 70002: 383.0, 70003: 350.1}
    stats = {name: margins.statistics(values) for name, values in found.items()}
    margins.check_band(stats, spec)
    assert stats["hsnm"]["3sigma"] == pytest.approx(244.121, abs=1e-3)
    assert stats["hsnm"]["worst_sample"] == 70001


def test_failed_sample_fails_with_its_number(tmp_path):
    say("sample 70002 of the write bench printed no margin")
    spec = unpacked(tmp_path, "samples")
    log = spec / "write" / "tt_sample_70002" / "run.log"
    log.write_text("\n".join(line for line in log.read_text().split("\n") if not line.startswith("wm_mv")))
    with pytest.raises(margins.MarginsError, match="sample 70002 printed no wm_mv"):
        margins.sample_figures(spec, 3)


def test_missing_sample_fails(tmp_path):
    say("two sample runs where three were asked for")
    spec = unpacked(tmp_path, "samples")
    shutil.rmtree(spec / "hold" / "tt_sample_70003")
    with pytest.raises(margins.MarginsError, match="2 sample runs, where 3 were asked for"):
        margins.sample_figures(spec, 3)


def test_statistics_off_the_band_fail(tmp_path):
    say("a sample moved by 1 mV after signoff wrote its band")
    spec = unpacked(tmp_path, "samples")
    found = margins.sample_figures(spec, 3)
    found["wm"][70001] += 1.0
    stats = {name: margins.statistics(values) for name, values in found.items()}
    with pytest.raises(margins.MarginsError, match="wm_mc gives mean"):
        margins.check_band(stats, spec)


# The command

class Failed:
    """A signoff process that stops with an error."""

    def __init__(self, *args, **kwargs):
        self.stdout = iter(["signoff: configuration can't be read\n"])

    def wait(self):
        return 2


def test_failed_run_fails_and_writes_nothing(tmp_path, monkeypatch):
    say("signoff sim exits with 2: the command fails and writes no JSON")
    monkeypatch.setattr(margins.subprocess, "Popen", Failed)
    target = ROOT / "build" / "sky130A" / "margins" / "p10t.json"
    before = target.read_bytes() if target.is_file() else None
    with pytest.raises(margins.MarginsError, match="signoff sim failed"):
        margins.run("p10t", "sky130A", draws=0, cores=1, say=lambda text: None)
    assert (target.read_bytes() if target.is_file() else None) == before


def test_unknown_kit_is_refused_before_any_run(monkeypatch, capsys):
    say("scavolt margins p10t --pdk nokit")

    def refuse(*args, **kwargs):
        raise AssertionError("a run was started")

    monkeypatch.setattr(subprocess, "Popen", refuse)
    monkeypatch.setattr(margins.subprocess, "Popen", refuse)
    assert cli.main(["margins", "p10t", "--pdk", "nokit"]) == 2
    assert "nokit: unknown kit" in capsys.readouterr().err


@pytest.mark.parametrize("cell, words, message", [("p10t", ["--mc", "1"], "--mc 1"), ("p10t", ["--seed", "0"], "--seed 0"),
                                                  ("6t", ["--pdk", "ihp-sg13g2", "--extracted"], "names no layout")])
def test_bad_requests_are_refused(monkeypatch, capsys, cell, words, message):
    say(f"scavolt margins {cell} {' '.join(words)}")
    monkeypatch.setattr(margins.subprocess, "Popen", Failed)
    arguments = ["margins", cell] + (words if "--pdk" in words else ["--pdk", "sky130A", *words])
    assert cli.main(arguments) == 2
    assert message in capsys.readouterr().err


def test_margins_of_the_6t_with_three_samples(capsys):
    say("scavolt margins 6t --pdk sky130A --mc 3 --seed 7 through signoff sim")
    assert cli.main(["margins", "6t", "--pdk", "sky130A", "--mc", "3", "--seed", "7", "--cores", "4"]) == 0
    printed = capsys.readouterr().out
    result = json.loads((ROOT / "build" / "sky130A" / "margins" / "sram6t.json").read_text())
    assert result["command"] == "scavolt margins 6t --pdk sky130A --mc 3 --seed 7"
    for name, entry in result["figures"].items():
        assert sorted(entry["corners"]) == sorted(margins.CORNERS)
        assert [list(pair) for pair in margins.worst_two(entry["corners"], entry["bound"])] == entry["worst"]
    assert result["figures"]["wm"]["worst"][0] == ["fs", 210.534]
    stats = result["samples"]["statistics"]["hsnm"]
    values = list(result["samples"]["values"]["hsnm"].values())
    assert len(values) == 3 and stats["mean"] == pytest.approx(sum(values) / 3)
    assert "samples at tt, seed 7" in printed and "mean-4s" in printed


def test_histogram_is_drawn_as_a_png(tmp_path):
    say("the histogram of three samples of seed 7 as a PNG image")
    from scavolt import histogram

    found = margins.sample_figures(unpacked(tmp_path, "samples"), 3)
    stats = margins.statistics(found["hsnm"])
    path = histogram.draw(found["hsnm"], stats, "P10T on sky130A, hold static noise margin", "mV", tmp_path / "hsnm.png")
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n" and path.stat().st_size > 1000
    assert sorted(item.name for item in tmp_path.iterdir()) == ["hsnm.png", "samples"]
    with pytest.raises(ValueError, match="at least 2 samples"):
        histogram.draw({1: 300.0}, stats, "one sample", "mV", tmp_path / "one.png")
