"""The sizer"""

import concurrent.futures
import hashlib
import shutil
import re
import tomllib
from pathlib import Path

import pytest

from conftest import ROOT, say
from scavolt import cells, cli, netlist, size
from scavolt.errors import InputError

SPEC = ROOT / "spec" / "bitcell.toml"
CASES = ROOT / "tests" / "cases" / "size"
LOCKS = {(cell, pdk): ROOT / "signoff" / f"{cell}_{short}.limits.toml" for cell in ("p10t", "sram6t", "sram8t")
         for pdk, short in (("sky130A", "sky130"), ("ihp-sg13g2", "sg13g2"))}


def spec_copy(tmp_path, old, new, source=SPEC):
    """A copy of a spec file with one piece of text replaced."""
    text = source.read_text()
    assert old in text, f"{old!r} is not in {source}"
    path = tmp_path / "bitcell.toml"
    path.write_text(text.replace(old, new, 1))
    return path


# The targets against the lock

@pytest.mark.parametrize("cell, pdk", list(LOCKS))
def test_every_target_is_at_least_as_strict_as_its_locked_limit(cell, pdk):
    say(f"spec/bitcell.toml against {LOCKS[cell, pdk].relative_to(ROOT)}")
    targets = {entry["row"]: entry for entry in tomllib.loads(SPEC.read_text())["target"]
               if cell in entry.get("cells", [cell])}
    lock = tomllib.loads(LOCKS[cell, pdk].read_text())
    assert sorted(targets) == sorted(row["name"] for row in lock["spec"])
    for row in lock["spec"]:
        target = targets[row["name"]]
        assert target["figure"].replace("cell.", f"{cell}.") == row["figure"]
        assert target.get("corners") == row.get("corners")
        assert target.get("stretch", False) == row.get("stretch", False)
        assert (target.get("samples"), target.get("statistic")) == (row.get("samples"), row.get("statistic"))
        if "min" in row:
            assert "max" not in target and target["min"] >= row["min"]
        else:
            assert "min" not in target and target["max"] <= row["max"]
    for corner in lock["corner"]:
        assert (corner["vdd"], corner["temp"]) == (tomllib.loads(SPEC.read_text())["vdd"], 27)


def test_spec_loads_for_sky130():
    say("spec/bitcell.toml: the P10T targets and search space on sky130A")
    spec = size.load("p10t", "sky130A", SPEC)
    assert len(spec.targets) == 13 and spec.grid == pytest.approx(0.005)
    assert spec.space["MN6"] == ((0.42, 1.26), (0.15, 0.15))
    guards, sigmas = spec.guarded()
    assert guards[("hsnm", "fs")] == 0.007 and guards[("leak_hold1", "tt")] == 0.002
    assert sigmas == {"hsnm_mc": 0.75, "wm_mc": 0.75}


def test_spec_loads_for_the_6t_with_its_pull_ups_free_in_length():
    say("spec/bitcell.toml: the 6T targets and search space on sky130A, the right half tied to the left")
    spec = size.load("sram6t", "sky130A", SPEC)
    rows = [target.row for target in spec.targets]
    assert "pattern" not in rows and len(rows) == 12
    assert {target.row: target.figure for target in spec.targets}["area"] == "sram6t.area_um2"
    assert spec.space["PU1"] == ((0.42, 1.26), (0.15, 1.0)) and spec.space["PG1"] == ((0.42, 2.0), (0.15, 0.15))
    assert spec.same == {"PU2": "PU1", "PD2": "PD1", "PG2": "PG1"}
    assert spec.free == ["PU1", "PD1", "PG1"]
    sized = spec.sized({"PU1": (0.5, 0.6), "PD1": (1.0, 0.15), "PG1": (0.7, 0.15)})
    assert sized["PU2"] == (0.5, 0.6) and sized["PG2"] == (0.7, 0.15) and list(sized) == list(spec.space)
    guards, _ = spec.guarded()
    assert guards[("wm", "fs")] == 0.006 and guards[("area", "")] == 0.0


def test_spec_loads_for_the_8t_with_its_read_stack_free():
    say("spec/bitcell.toml: the 8T on sky130A, the 6T's core and a read stack of two free widths")
    spec = size.load("sram8t", "sky130A", SPEC)
    assert "pattern" not in [target.row for target in spec.targets]
    assert {target.row: target.figure for target in spec.targets}["area"] == "sram8t.area_um2"
    assert spec.free == ["PU1", "PD1", "PG1", "RPG", "RPD"]
    assert spec.space["RPG"] == spec.space["RPD"] == ((0.42, 2.0), (0.15, 0.15))
    assert spec.space["PU2"] == ((0.42, 1.26), (0.15, 1.0))


@pytest.mark.parametrize("old, new, words", [
    ('PU2 = { same = "PU1" }', 'PU2 = { same = "PD1" }', r"PU2\.same: 'PD1' must be another pfet"),
    ('PU2 = { same = "PU1" }', 'PU2 = { same = "PU2" }', r"PU2\.same: 'PU2' must be another pfet"),
    ('PD2 = { same = "PD1" }', 'PD2 = { same = "PX1" }', r"PD2\.same: 'PX1' must be another nfet"),
    ('PU2 = { same = "PU1" }', 'PU2 = { same = "PU1", w = 0.5 }', r"PU2: expected w and l, or same"),
    ('PU1 = { w = [0.42, 1.26], l = [0.15, 1.0] }', 'PU1 = { w = [0.42, 1.26], l = [0.15, 1.005] }',
     r"PU1\.l: .*must lie within 0\.15 to 1 um"),
    ('cells = ["p10t"]', 'cells = "p10t"', r"target pattern\.cells: expected a list"),
])
def test_garbled_6t_space_fails_with_the_key(tmp_path, old, new, words):
    say(f"spec/bitcell.toml with {new!r} in the 6T's space")
    with pytest.raises(size.SizeError, match=words):
        size.load("sram6t", "sky130A", spec_copy(tmp_path, old, new))


def test_tied_devices_move_together_in_the_search():
    say("a TPE trial of the 6T space gives each tied device its partner's size")
    import optuna

    spec = size.load("sram6t", "sky130A", SPEC)
    study = optuna.create_study(sampler=optuna.samplers.RandomSampler(seed=3))
    for _ in range(5):
        trial = study.ask()
        sizes = size.search_module.suggest(spec, trial)
        assert sorted(trial.params) == ["PD1.w", "PG1.w", "PU1.l", "PU1.w"]
        assert sizes["PU2"] == sizes["PU1"] and sizes["PD2"] == sizes["PD1"] and sizes["PG2"] == sizes["PG1"]
        assert 0.15 <= sizes["PU1"][1] <= 1.0
        study.tell(trial, 0.0)
    assert size.search_module.parameters(spec, sizes) == {"PU1.w": sizes["PU1"][0], "PU1.l": sizes["PU1"][1],
                                                         "PD1.w": sizes["PD1"][0], "PG1.w": sizes["PG1"][0]}


def test_cell_names_of_the_command_line():
    say("6t and 8t on the command line name sram6t and sram8t; p10t stays")
    assert cells.named("6t") == "sram6t" and cells.named("8T") == "sram8t" and cells.named("p10t") == "p10t"
    assert cli.main(["size", "6t", "--pdk", "nokit", "--vdd", "0.9"]) == 2
    assert cli.main(["size", "5t", "--pdk", "sky130A", "--vdd", "0.9"]) == 2


@pytest.mark.parametrize("old, new, words", [
    ("min = 120", "min = 119.99", "target hsnm.min: 119.99 is looser than the locked limit, at least 120"),
    ('figure = "standby.leak0_pa"\nmax = 200', 'figure = "standby.leak0_pa"\nmax = 200.01',
     "target leak_hold0.max: 200.01 is looser than the locked limit, at most 200"),
    ("min = 2\ncorners = [\"ss\"]", "min = 1.99\ncorners = [\"ss\"]", "target iread_ss.min: 1.99 is looser"),
])
def test_target_just_past_its_limit_is_refused(tmp_path, old, new, words):
    say(f"spec/bitcell.toml with {new.splitlines()[-1]}")
    with pytest.raises(size.SizeError, match=words.replace(".", r"\.")):
        size.load("p10t", "sky130A", spec_copy(tmp_path, old, new))


def test_target_at_its_limit_or_stricter_loads(tmp_path):
    say("spec/bitcell.toml with hsnm at exactly 120 mV and leakage at 150 pA")
    path = spec_copy(tmp_path, 'figure = "standby.leak0_pa"\nmax = 200', 'figure = "standby.leak0_pa"\nmax = 150')
    spec = size.load("p10t", "sky130A", path)
    assert {target.row: target.limit for target in spec.targets}["leak_hold0"] == 150


@pytest.mark.parametrize("old, new, words", [
    ("[search]", "[search", r"bitcell.toml: .*line"),
    ("trials = 96\n", "", r"search\.trials: missing"),
    ("trials = 96", 'trials = "many"', r"search\.trials: expected a whole number"),
    ("retries = 3", "retries = 4", r"search\.retries: 4 is outside"),
    ("draws = 100", "draws = 100\nworkers = 8", r"search\.workers: unknown key"),
    ('corners = ["tt"]\n\n[[target]]\nrow = "leak_hold1"', 'corners = ["tt", "ff"]\n\n[[target]]\nrow = "leak_hold1"',
     r"target leak_hold0\.corners: .* differs from the locked row"),
    ('row = "wm"', 'row = "wm"\nstretch = "no"', r"target wm\.stretch: expected true or false"),
    ('[[target]]\nrow = "rsnm"\nfigure = "read.rsnm_mv"\nmin = 60\n', "", "no target for the locked row rsnm"),
    ('row = "rsnm"\n', "", r"target 2\.row: missing"),
    ("hsnm = { tt = 0.003,", "hsnm = { tt = 1.5,", r"error\.p10t\.sky130A\.hsnm\.tt: 1\.5 is outside"),
    ("leak_hold0 = { tt = 0.005 }", "leak_hold0 = { ff = 0.005 }", r"error\.p10t\.sky130A\.leak_hold0\.ff: row leak_hold0"),
    ("PM3 = { w = [0.42, 1.26]", "PM3 = { w = [0.415, 1.26]", r"space\.p10t\.sky130A\.PM3\.w: .*must lie within"),
    ("PM3 = { w = [0.42, 1.26]", "PM3 = { w = [0.4225, 1.26]", r"space\.p10t\.sky130A\.PM3\.w: 0\.4225 um is off"),
    ("PM3 = { w = [0.42, 1.26]", "PM3 = { w = [0.42, 1.2625]", r"space\.p10t\.sky130A\.PM3\.w: 1\.2625 um is off"),
    ("MN1 = { w = [0.42, 1.26], l = 0.15 }", "MX1 = { w = [0.42, 1.26], l = 0.15 }", r"space\.p10t\.sky130A: expected"),
    ("MN6 = { w = [0.42, 1.26]", "MN6 = { w = [1.26, 0.42]", r"MN6\.w: least 1\.26 is above greatest"),
    ("vdd = 0.9", "vdd = 1.0", r"vdd: 1 V and 27 C differ from corner tt"),
])
def test_garbled_spec_fails_with_the_file_and_key(tmp_path, old, new, words):
    say(f"spec/bitcell.toml with {old.splitlines()[0]!r} changed")
    with pytest.raises(InputError, match=r"bitcell\.toml: .*" + words if "line" not in words else words):
        size.load("p10t", "sky130A", spec_copy(tmp_path, old, new))


def test_missing_spec_fails(tmp_path):
    say("a spec file that is not there")
    with pytest.raises(InputError, match="file not found"):
        size.load("p10t", "sky130A", tmp_path / "none.toml")


# Guard bands and judging

def test_guard_moves_each_target_in_its_strict_direction():
    say("goal: 120 mV rises by 0.7 % to 120.84, 200 pA falls by 18.9 % to 162.2")
    hsnm = size.Target("hsnm", "hold.hsnm_mv", "min", 120.0, ("fs",))
    leak = size.Target("leak_hold1", "standby.leak1_pa", "max", 200.0, ("tt",))
    assert size.goal(hsnm, 0.007) == pytest.approx(120.84)
    assert size.goal(leak, 0.189) == pytest.approx(162.2)


def small_spec(*targets):
    return size.Spec(SPEC, 0.9, 27, {}, list(targets), {}, {}, 0.005)


def figures(**values):
    """Figures of every corner, with chosen values at some."""
    found = {corner: {name: 300.0 for name in size.PREDICTED} for corner in size.CORNERS}
    for place, value in values.items():
        name, corner = place.rsplit("_", 1)
        found[corner][name] = value
    return found


HSNM = size.Target("hsnm", "hold.hsnm_mv", "min", 120.0, ("tt", "fs"))
LEAK = size.Target("leak_hold0", "standby.leak0_pa", "max", 200.0, ("tt", "ff"))
GUARDS = {("hsnm", "tt"): 0.01, ("hsnm", "fs"): 0.01, ("leak_hold0", "tt"): 0.1, ("leak_hold0", "ff"): 0.1}


@pytest.mark.parametrize("tt, fs, worst", [(150.0, 130.0, "fs"), (130.0, 150.0, "tt")])
def test_worst_corner_of_a_row_bounded_below(tt, fs, worst):
    say(f"assess: hsnm {tt} mV at tt and {fs} at fs")
    trial = size.assess(small_spec(HSNM), size.Trial(1, {}, 11.0, figures(hsnm_mv_tt=tt, hsnm_mv_fs=fs), None),
                        GUARDS, {})
    assert trial.worst["hsnm"][:2] == (worst, 130.0) and trial.met


@pytest.mark.parametrize("tt, ff, worst", [(100.0, 150.0, "ff"), (150.0, 100.0, "tt")])
def test_worst_corner_of_a_row_bounded_above(tt, ff, worst):
    say(f"assess: leakage {tt} pA at tt and {ff} at ff")
    trial = size.assess(small_spec(LEAK), size.Trial(1, {}, 11.0, figures(leak0_pa_tt=tt, leak0_pa_ff=ff), None),
                        GUARDS, {})
    assert trial.worst["leak_hold0"][:2] == (worst, 150.0) and trial.met


@pytest.mark.parametrize("value, met", [(121.1, False), (121.3, True)])
def test_guarded_target_just_past_its_edge(value, met):
    say(f"assess: hsnm {value} mV at fs against 120 mV guarded by 1 % (121.2 mV)")
    trial = size.assess(small_spec(HSNM), size.Trial(1, {}, 11.0, figures(hsnm_mv_fs=value), None), GUARDS, {})
    assert trial.met == met
    if not met:
        assert trial.misses[0][:2] == ("hsnm", "fs") and trial.misses[0][3] == pytest.approx(121.2)


@pytest.mark.parametrize("value, met", [(180.1, False), (179.9, True)])
def test_guarded_upper_target_just_past_its_edge(value, met):
    say(f"assess: leakage {value} pA at ff against 200 pA guarded by 10 % (180 pA)")
    trial = size.assess(small_spec(LEAK), size.Trial(1, {}, 11.0, figures(leak0_pa_tt=100.0, leak0_pa_ff=value), None),
                        GUARDS, {})
    assert trial.met == met


@pytest.mark.parametrize("share, met", [(0.74, False), (0.76, True)])
def test_mean_less_three_sigma_just_past_its_sigma_guard(share, met):
    say(f"assess: mean less 3 sigma at {share} sigma against 0.75")
    target = size.Target("hsnm_mc", "hold.hsnm_mv", "min", 0.0, ("tt",), samples=40, statistic="3sigma", sigmas=0.75)
    sigma = 20.0
    sampled = {"hsnm_mv": {"mean": (3 + share) * sigma, "sigma": sigma, "3sigma": share * sigma}}
    trial = size.assess(small_spec(target), size.Trial(1, {}, 11.0, figures(), sampled), {}, {"hsnm_mc": 0.75})
    assert trial.met == met


@pytest.mark.parametrize("target, place, value, met", [
    (HSNM, "hsnm_mv_fs", 121.1, False), (HSNM, "hsnm_mv_fs", 121.3, True),
    (LEAK, "leak0_pa_ff", 180.1, False), (LEAK, "leak0_pa_ff", 179.9, True)])
def test_worker_draws_where_assess_meets_the_corners(monkeypatch, target, place, value, met):
    say(f"_work and assess: {place} at {value} against its guarded goal, the draws taken where assess meets it")
    monkeypatch.setattr(size.evaluate, "monte_carlo", lambda *args, **kwargs: {name: [300.0, 310.0] for name in size.SAMPLED})
    spec = small_spec(target)
    found = figures(leak0_pa_tt=100.0, **{place: value})
    _, sampled = size._work("sky130A", {}, found, size.corner_goals(spec, GUARDS), 2, 1, True, ROOT)
    trial = size.assess(spec, size.Trial(1, {}, 11.0, found, None), GUARDS, {})
    say(f"  {'drawn' if sampled else 'not drawn'}, {'met' if trial.met else 'missed'}")
    assert trial.met == met and (sampled is not None) == met


def test_stretch_row_never_rejects_a_trial():
    say("assess: iread at ss of 1 uA against its stretch row of 2 uA")
    target = size.Target("iread_ss", "read.iread_ua", "min", 2.0, ("ss",), stretch=True)
    trial = size.assess(small_spec(target), size.Trial(1, {}, 11.0, figures(iread_ua_ss=1.0), None),
                        {("iread_ss", "ss"): 0.0}, {})
    assert trial.met and trial.stretch_misses and trial.shortfall == pytest.approx(0.5)
    assert trial.margin == pytest.approx(-0.5)


def trials(*rows):
    found = []
    for number, (violation, area, margin) in enumerate(rows, 1):
        trial = size.Trial(number, {}, area, {}, None, violation=violation, margin=margin)
        found.append(trial)
    return found


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_rank_takes_the_least_area_of_the_trials_that_meet_every_target(order):
    say("rank: 11.1 um2 before 11.4 um2, in both orders, and a failing trial last")
    found = trials((0.0, 11.4, 0.1), (0.0, 11.1, 0.1))
    failing = trials((0.2, 10.0, 0.5))[0]
    ranked = sorted([found[order[0]], found[order[1]], failing], key=size.Trial.rank)
    assert [trial.area for trial in ranked] == [11.1, 11.4, 10.0]


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_rank_at_equal_area_takes_the_greater_least_margin(order):
    say("rank: two trials of equal area, least margins 9 % and 13 %, in both orders")
    found = trials((0.0, 11.1111, 0.09), (0.0, 11.1111, 0.13))
    ranked = sorted([found[order[0]], found[order[1]]], key=size.Trial.rank)
    assert ranked[0].margin == 0.13


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_rank_of_failing_trials_takes_the_least_violation(order):
    say("rank: violations of 0.3 and 0.1, in both orders")
    found = trials((0.3, 11.0, 0.0), (0.1, 12.0, 0.0))
    ranked = sorted([found[order[0]], found[order[1]]], key=size.Trial.rank)
    assert ranked[0].violation == 0.1


# Reading the verification runs

WORDS = size.lock_words("p10t", "sky130A", ROOT)


def test_status_of_a_run_that_meets_every_corner_row():
    say("read_status: a signoff sim table of five corners with every row met")
    status = size.read_status(CASES / "met" / "table.md", WORDS)
    check = size.Check(None, CASES, status, {})
    assert size.rows_not_met(check, size.load("p10t", "sky130A", SPEC)) == []
    assert status["iread_ss"] == "met on the schematic (stretch)"


def test_status_of_a_run_that_misses_a_row():
    say("read_status: the four benches at five corners on the cell without MN4, which misses wm at sf")
    status = size.read_status(CASES / "missed" / "table.md", WORDS)
    check = size.Check(None, CASES, status, {})
    assert size.rows_not_met(check, size.load("p10t", "sky130A", SPEC)) == ["wm"]
    assert status["wm"].startswith("missed")


def test_row_that_a_run_does_not_report_is_not_met(tmp_path):
    say("corners_met: a table without the hsnm row counts hsnm as not met")
    text = (CASES / "met" / "table.md").read_text().splitlines()
    (tmp_path / "table.md").write_text("\n".join(line for line in text if not line.startswith("| hold static")) + "\n")
    check = size.Check(None, tmp_path, size.read_status(tmp_path / "table.md", WORDS), {})
    assert size.rows_not_met(check, size.load("p10t", "sky130A", SPEC)) == ["hsnm"]


@pytest.mark.parametrize("damage", ["columns", "missing"])
def test_garbled_or_missing_table_fails(tmp_path, damage):
    say(f"read_status: a table with {damage}")
    if damage == "columns":
        text = (CASES / "met" / "table.md").read_text().replace(" | mV | fs |", " | mV fs |", 1)
        (tmp_path / "table.md").write_text(text)
        with pytest.raises(size.SizeError, match=r"table\.md:3: expected 8 columns"):
            size.read_status(tmp_path / "table.md", WORDS)
    else:
        with pytest.raises(size.SizeError, match="left no table"):
            size.read_status(tmp_path / "table.md", WORDS)


@pytest.mark.parametrize("bound, predicted, simulated, share", [
    ("min", 130.0, 100.0, 0.30), ("min", 100.0, 130.0, -0.3 / 1.3),
    ("max", 100.0, 130.0, 0.3 / 1.3), ("max", 130.0, 100.0, -0.30)])
def test_error_seen_is_signed_by_the_unsafe_side(bound, predicted, simulated, share):
    say(f"seen_errors: {predicted} predicted against {simulated} simulated on a row bounded by {bound}")
    target = size.Target("row", "hold.hsnm_mv", bound, 120.0, ("tt",))
    trial = size.Trial(1, {}, 11.0, {"tt": {"hsnm_mv": predicted}}, None)
    check = size.Check(trial, CASES, {}, {"row": {"tt": simulated}})
    assert size.seen_errors(check, small_spec(target))[("row", "tt")] == pytest.approx(share)


# The command

def test_sizer_refuses_a_cell_that_the_kit_does_not_draw(capsys):
    say("scavolt size 6t --pdk ihp-sg13g2 says that the kit's generator draws no 6T yet")
    assert cli.main(["size", "6t", "--pdk", "ihp-sg13g2", "--vdd", "0.9"]) == 2
    error = capsys.readouterr().err
    assert "draws no sram6t on ihp-sg13g2 yet" in error and "scavolt:size:6t:ihp-sg13g2" in error


def test_sizer_refuses_a_kit_without_a_search_space(capsys, tmp_path):
    say("scavolt size p10t --pdk ihp-sg13g2 with a spec file that holds no search space for it")
    text = (ROOT / "spec" / "bitcell.toml").read_text()
    start = text.index("[space.p10t.ihp-sg13g2]")
    spec_file = tmp_path / "bitcell.toml"
    spec_file.write_text(text[:start] + text[text.index("\n\n", start):])
    assert cli.main(["size", "p10t", "--pdk", "ihp-sg13g2", "--vdd", "0.9", "--spec", str(spec_file)]) == 2
    assert "space.p10t.ihp-sg13g2: missing" in capsys.readouterr().err


@pytest.mark.parametrize("words, message", [
    (["size", "p10t", "--pdk", "nokit", "--vdd", "0.9"], "nokit: unknown kit"),
    (["size", "p10t", "--pdk", "sky130A", "--vdd", "1.0"], "--vdd 1: the targets of"),
    (["size", "p10t", "--pdk", "sky130A", "--vdd", "0.9", "--cores", "0"], "--cores must be 1 or more"),
])
def test_sizer_refuses_bad_requests(capsys, words, message):
    say(f"scavolt {' '.join(words)}")
    assert cli.main(words) == 2
    assert message in capsys.readouterr().err


def test_candidate_netlist_matches_the_rendered_one():
    say("netlist.render with the committed sizes given gives the devices of the rendered netlist")
    text = netlist.xschem_netlist("p10t")
    sizes = cells.sizes("p10t", "sky130A", [device.name for device in size.evaluate.devices("p10t", "sky130A")])
    committed = netlist.render("p10t", "sky130A", text).splitlines()[1:]
    given = netlist.render("p10t", "sky130A", text, sizes=sizes).splitlines()[1:]
    assert committed == given
    with pytest.raises(InputError, match="no size given for device"):
        netlist.render("p10t", "sky130A", text, sizes={"MN1": (0.42, 0.15)})


def test_written_sizes_read_back(tmp_path):
    say("write_sizes: a file with a quote in a reason reads back through cells.sizes")
    spec = size.load("p10t", "sky130A", SPEC)
    sizes = {device: (0.42, 0.15) for device in spec.space}
    trial = size.Trial(3, sizes, 11.1111, {}, None)
    why = {device: f'kept at "the minimum" for {device}' for device in spec.space}
    path = size.write_sizes(tmp_path / "sky130A" / "p10t.toml", "p10t", "sky130A", spec, trial, why, "scavolt size",
                            "spec/bitcell.toml")
    root = tmp_path / "root"
    (root / "cells" / "sizes" / "sky130A").mkdir(parents=True)
    path.replace(root / "cells" / "sizes" / "sky130A" / "p10t.toml")
    assert cells.sizes("p10t", "sky130A", list(spec.space), root) == sizes
    assert not list(tmp_path.glob("sky130A/*.new"))


def test_committed_sizes_were_written_by_the_sizer():
    say("cells/sizes/sky130A/p10t.toml names scavolt size and the seed and trials of spec/bitcell.toml")
    header = (ROOT / "cells" / "sizes" / "sky130A" / "p10t.toml").read_text().splitlines()[1]
    search = tomllib.loads(SPEC.read_text())["search"]
    assert header.startswith("# Written by scavolt size p10t --pdk sky130A --vdd 0.9 from spec/bitcell.toml")
    assert f"(seed {search['seed']}, {search['trials']} trials)" in header


# Searches on the equations

def run_search(spec_path, cores=2):
    spec = size.load("p10t", "sky130A", spec_path)
    guards, sigmas = spec.guarded()
    with concurrent.futures.ProcessPoolExecutor(cores) as pool:
        evaluator = size.Evaluator(spec, "sky130A", "p10t", pool, ROOT, say)
        queued = [size.start(evaluator, guards, sigmas)]
        return size.search(evaluator, guards, sigmas, queued, 1)


@pytest.fixture(scope="module")
def short_search():
    return run_search(CASES / "short.toml")


def test_same_seed_gives_the_same_sizes(tmp_path, short_search):
    say("search: tests/cases/size/short.toml (four random start-up trials, then four from the TPE model) twice "
        "with seed 7, then with seed 8")
    again = run_search(CASES / "short.toml")
    assert [trial.sizes for trial in short_search] == [trial.sizes for trial in again]
    assert [trial.area for trial in short_search] == [trial.area for trial in again]
    other = run_search(spec_copy(tmp_path, "seed = 7", "seed = 8", CASES / "short.toml"))
    assert sorted(map(size.key, (t.sizes for t in other))) != sorted(map(size.key, (t.sizes for t in short_search)))


def test_search_varies_a_length_that_the_file_lets_vary(short_search):
    say("search: MN1's length may run from 0.15 to 0.3 um in tests/cases/size/short.toml, the others are fixed")
    lengths = {trial.sizes["MN1"][1] for trial in short_search}
    assert len(lengths) > 1 and all(0.15 <= length <= 0.3 for length in lengths)
    assert all(trial.sizes[device][1] == 0.15 for trial in short_search for device in trial.sizes if device != "MN1")


def test_search_starts_from_the_queued_size_and_stays_on_the_grid(short_search):
    say("search: the first trial is the start, and every width lies on the 5 nm grid within its range")
    assert min(trial.number for trial in short_search) == 1
    first = next(trial for trial in short_search if trial.number == 1)
    assert all(w == 0.42 and l == 0.15 for w, l in first.sizes.values())
    for trial in short_search:
        for w, l in trial.sizes.values():
            assert 0.42 <= w <= 1.26 and abs(w * 200 - round(w * 200)) < 1e-6


def test_infeasible_target_ends_with_the_best_candidate_and_writes_nothing(tmp_path, capsys):
    say("scavolt size with HSNM of at least 500 mV (tests/cases/size/infeasible.toml)")
    committed = ROOT / "cells" / "sizes" / "sky130A" / "p10t.toml"
    before = hashlib.sha256(committed.read_bytes()).hexdigest()
    target = tmp_path / "p10t.toml"
    status = cli.main(["size", "p10t", "--pdk", "sky130A", "--vdd", "0.9", "--spec", str(CASES / "infeasible.toml"),
                       "--sizes", str(target), "--out", str(tmp_path / "runs"), "--cores", "2"])
    output = capsys.readouterr().out
    assert status == 1
    assert "nothing was written" in output and "best candidate, trial" in output
    assert re.search(r"misses hsnm at fs [\d.]+ against 503\.5", output)
    assert not target.exists() and not list(tmp_path.glob("*.new"))
    assert hashlib.sha256(committed.read_bytes()).hexdigest() == before


# Moving the targets after a round

def test_retarget_moves_only_the_guards_that_an_error_passed():
    say("retarget: hsnm 3 % high at fs against a 0.7 % guard moves to 3.7 %; 0.2 % high at tt leaves 0.3 %")
    trial = size.Trial(1, {}, 11.0, {"tt": {"hsnm_mv": 100.2}, "fs": {"hsnm_mv": 103.0}}, None)
    check = size.Check(trial, CASES, {}, {"hsnm": {"tt": 100.0, "fs": 100.0}})
    guards = {("hsnm", "tt"): 0.003, ("hsnm", "fs"): 0.007}
    assert size.retarget(guards, [check], small_spec(HSNM)) == [("hsnm", "fs", pytest.approx(0.03))]
    assert guards == {("hsnm", "tt"): 0.003, ("hsnm", "fs"): pytest.approx(0.037)}
    assert not size.retarget({("hsnm", "tt"): 0.003, ("hsnm", "fs"): 0.05}, [check], small_spec(HSNM))


@pytest.mark.parametrize("predicted, simulated, step", [(2.0, 1.5, 0.5), (2.0, 1.9, 0.25)])
def test_sigma_target_rises_by_the_excess_seen(predicted, simulated, step):
    say(f"sigma_step: the equations at {predicted} sigma and ngspice at {simulated}")
    target = size.Target("hsnm_mc", "hold.hsnm_mv", "min", 0.0, ("tt",), samples=40, statistic="3sigma", sigmas=0.75)
    trial = size.Trial(1, {}, 11.0, {}, {"hsnm_mv": {"mean": 100.0, "sigma": 10.0, "3sigma": predicted * 10.0}})
    check = size.Check(trial, CASES, {}, {}, sampled={"hsnm_mc": {"mean": 100.0, "sigma": 10.0,
                                                                     "3sigma": simulated * 10.0}})
    assert size.sigma_step(check, target) == pytest.approx(step)


def test_missed_candidate_moves_the_targets_and_searches_again(tmp_path, monkeypatch, capsys):
    say("scavolt size with signoff sim replaced by saved tables: the first candidate misses wm at sf with 360 mV "
        "against 373.8 predicted, so a second round runs with that guard moved, and its candidate passes")
    calls = []

    def tables(folder, config, netlist_path, bench_names, samples, corner, cores, root, say_):
        source = "samples" if samples else ("missed" if not calls else "met")
        calls.append((Path(folder).parent.parent.name, source))
        found = CASES / "round_missed" if source == "missed" else CASES / source
        say(f"  {Path(folder).relative_to(tmp_path)}: the tables of {found.relative_to(ROOT)}")
        (Path(folder) / "spec").mkdir(parents=True)
        for name in ("table.md", "values.csv"):
            shutil.copy(found / name, Path(folder) / "spec" / name)
        return Path(folder) / "spec"

    monkeypatch.setattr(size.checking, "simulate", tables)
    target = tmp_path / "p10t.toml"
    status = size.run("p10t", "sky130A", 0.9, CASES / "short.toml", target, tmp_path / "runs", 2, say=print)
    output = capsys.readouterr().out
    assert status == 0
    assert calls == [("round1", "missed"), ("round2", "met"), ("round2", "samples")]
    assert "round 1, candidate 1: missed wm" in output
    assert "round 1: the guards move by the errors just seen: wm at sf by 3.8 %" in output
    assert "scavolt size p10t --pdk sky130A --vdd 0.9: round 2" in output
    header = target.read_text().splitlines()[1]
    assert header.startswith("# Written by scavolt size p10t --pdk sky130A --vdd 0.9 from tests/cases/size/short.toml")


AGREED = [(cell, pdk) for cell in ("p10t", "sram6t", "sram8t") for pdk in ("sky130A", "ihp-sg13g2")]


@pytest.mark.parametrize("cell, pdk", AGREED)
def test_guards_cover_the_errors_on_the_agreement_page(cell, pdk):
    say(f"spec/bitcell.toml: every guard of {cell} on {pdk} at least the error that doc/agreement.rst prints")
    title = cells.description(cell)["title"]
    text = (ROOT / "doc" / "agreement.rst").read_text().split(f"{title} on {pdk}\n")[1].split(" on ")[0]
    rows = re.findall(r"\* - (\w+)\n\s+- (tt|ss|ff|sf|fs)\n\s+- ([-\d.]+)\n\s+- ([-\d.]+)\n", text)
    assert len(rows) == 21
    errors = tomllib.loads(SPEC.read_text())["error"][cell][pdk]
    for row, corner, predicted, simulated in rows:
        seen = abs(float(predicted) - float(simulated)) / abs(float(simulated))
        assert errors[row][corner] >= seen - 1e-9, f"{row} at {corner}: guard {errors[row][corner]} below {seen:.4f}"
