"""Equations against ngspice"""

import importlib.util
import math
import subprocess

import numpy as np
import pytest
from scipy import optimize

from conftest import ROOT, say, signoff_sim
from scavolt import agree, cells, cli, compact, evaluate, fit

CASES = ROOT / "tests" / "cases" / "agree"


# worst()

@pytest.mark.parametrize("values", [{"tt": 300.0, "fs": 250.0}, {"tt": 250.0, "fs": 300.0}])
def test_worst_of_a_row_bounded_below_is_the_least(values):
    say(f"worst: a row bounded below over {values}")
    assert agree.worst(values, "min")[1] == 250.0


@pytest.mark.parametrize("values", [{"tt": 15.0, "ff": 115.0}, {"tt": 115.0, "ff": 15.0}])
def test_worst_of_a_row_bounded_above_is_the_greatest(values):
    say(f"worst: a row bounded above over {values}")
    assert agree.worst(values, "max")[1] == 115.0


def test_worst_names_its_corner():
    say("worst: the corner of the worst value comes with it")
    assert agree.worst({"tt": 1.0, "ss": 0.5, "ff": 2.0}, "min") == ("ss", 0.5)
    assert agree.worst({"tt": 1.0, "ss": 0.5, "ff": 2.0}, "max") == ("ff", 2.0)


def test_worst_refuses_bad_input():
    say("worst: no values, and a bound that is neither min nor max")
    with pytest.raises(agree.AgreementError, match="no value"):
        agree.worst({}, "min")
    with pytest.raises(agree.AgreementError, match="min or max"):
        agree.worst({"tt": 1.0}, "least")


def test_worst_follows_the_locked_rows():
    say("limits: every row's bound and corners come from the locked specification")
    rows = agree.limits("sky130A")
    assert rows["hsnm"][:2] == ("min", ("tt", "ss", "ff", "sf", "fs"))
    assert rows["leak_hold0"][:2] == ("max", ("tt",))
    assert rows["iread_ss"][:2] == ("min", ("ss",))


# Judging a figure

@pytest.mark.parametrize("predicted, miss", [(115.1, True), (114.9, False), (84.9, True), (85.1, False)])
def test_error_just_past_the_agreement_limit(predicted, miss):
    say(f"agreement: {predicted} predicted against 100 simulated")
    assert (agree.error(predicted, 100.0) > agree.LIMIT) == miss


# Reading a run

def test_run_is_read():
    say("read_values and read_worst on a committed schematic run")
    corners, sampled = agree.read_values(CASES / "run" / "values.csv")
    assert corners["hsnm"]["fs"] == 264.32
    assert set(corners["wm"]) == {"tt", "ss", "ff", "sf", "fs"}
    mean, sigma = sampled["hsnm_mc"]
    assert mean - 3 * sigma == pytest.approx(276.35, abs=0.01)
    worst = agree.read_worst(CASES / "run" / "table.md", agree.limits("sky130A"))
    assert worst["hsnm"] == ("fs", 264.32) and worst["wm"] == ("fs", 315.71)


@pytest.mark.parametrize("damage, message", [
    (lambda text: text.replace("row,where,value", "row,place,value", 1), "expected the columns"),
    (lambda text: text.replace("370.34", "37O.34", 1), "not a number"),
    (lambda text: text.replace(",tt,", ",xx,", 1), "unknown place"),
    (lambda text: text.replace(",mV,schematic", ",mV", 1), "expected 5 fields"),
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("hsnm_mc,\"tt, 3sigma of 40 samples\",412")), "not 2"),
])
def test_garbled_values_are_refused(tmp_path, damage, message):
    say(f"read_values: {message}")
    path = tmp_path / "values.csv"
    path.write_text(damage((CASES / "run" / "values.csv").read_text()))
    with pytest.raises(agree.AgreementError, match=message) as caught:
        agree.read_values(path)
    assert str(path) in str(caught.value)


def test_garbled_table_is_refused(tmp_path):
    say("read_worst: a row with a column missing, and a worst that is not a number")
    text = (CASES / "run" / "table.md").read_text()
    path = tmp_path / "table.md"
    path.write_text(text.replace(" | mV | fs | 264.32", " | fs | 264.32", 1))
    with pytest.raises(agree.AgreementError, match="expected 8 columns"):
        agree.read_worst(path, agree.limits("sky130A"))
    path.write_text(text.replace("| 264.32 | mV", "| n/a | mV", 1))
    with pytest.raises(agree.AgreementError, match="not a number"):
        agree.read_worst(path, agree.limits("sky130A"))


def test_missing_run_is_refused(tmp_path, capsys):
    say("scavolt agree on a folder that holds no run")
    assert cli.main(["agree", "p10t", "--pdk", "sky130A", "--run", str(tmp_path), "--samples", "0"]) == 2
    assert "no values of a schematic run" in capsys.readouterr().err


def test_bad_requests_are_refused(capsys):
    say("scavolt agree with nokit, another cell, and one run for two kits")
    assert cli.main(["agree", "p10t", "--pdk", "nokit"]) == 2
    assert "nokit: unknown kit" in capsys.readouterr().err
    assert cli.main(["agree", "nocell", "--pdk", "sky130A"]) == 2
    assert cli.main(["agree", "p10t", "--pdk", "both", "--run", "x"]) == 2
    assert "one kit" in capsys.readouterr().err


def test_unlisted_miss_fails(capsys):
    say("scavolt agree on a run whose fs HSNM is 200 mV: the miss is printed and, unlisted, fails")
    assert agree.main(["sky130A"], run=CASES / "miss", draws=0) == 1
    out = capsys.readouterr()
    assert "miss scavolt:agreement:p10t_sky130_fs_hsnm" in out.out and "NOT LISTED" in out.out
    assert "miss scavolt:agreement:p10t_sky130_worst_hsnm" in out.out


def test_committed_run_agrees(capsys):
    say("scavolt agree on the committed run, without the Monte Carlo")
    assert agree.main(["sky130A"], run=CASES / "run", draws=0) == 0
    assert "scavolt agree: no miss" in capsys.readouterr().out


# Hand checks of the evaluators

def test_read_current_against_a_hand_solution():
    say("read current at tt: the evaluator against the two-device stack solved by brentq from the fit")
    sizes = cells.sizes("p10t", "sky130A", [device.name for device in evaluate.devices("p10t", "sky130A")])
    table = fit.load(fit.committed("sky130A", "tt"))["devices"]["nfet"]["parameters"]
    vdd = 0.9

    def n(name, vgs, vds, vsb):
        return float(compact.current(table, *sizes[name], vgs, vds, vsb))

    # QB is at VDD with Q at 0, so MN1 is driven fully and MN6 sees RBL at VDD
    node = optimize.brentq(lambda x: n("MN6", vdd - x, vdd - x, x) - n("MN1", vdd, x, 0.0), 0.0, vdd, xtol=1e-14)
    hand = n("MN1", vdd, node, 0.0)
    cell = evaluate.load_cell("sky130A", "tt")
    found = float(evaluate.read_current(cell)[0])
    say(f"  {found * 1e6:.4f} uA from the evaluator, {hand * 1e6:.4f} uA by hand, with NRD at {node * 1e3:.1f} mV")
    assert found == pytest.approx(hand, rel=2e-3)


def test_inverter_against_a_hand_solution():
    say("QB at Q = 0.45 V at tt: the evaluator against brentq on PM2 and MN5")
    sizes = cells.sizes("p10t", "sky130A", [device.name for device in evaluate.devices("p10t", "sky130A")])
    content = fit.load(fit.committed("sky130A", "tt"))["devices"]
    vdd, q = 0.9, 0.45

    def balance(qb):
        up = float(compact.current(content["pfet"]["parameters"], *sizes["PM2"], vdd - q, vdd - qb, 0.0))
        down = float(compact.current(content["nfet"]["parameters"], *sizes["MN5"], q, qb, 0.0))
        return up - down

    hand = optimize.brentq(balance, 0.0, vdd, xtol=1e-12)
    found = float(evaluate.forced(evaluate.load_cell("sky130A", "tt"), "hold", {"Q": np.array([[q]])})["QB"][0, 0])
    say(f"  QB = {found * 1e3:.3f} mV from the evaluator, {hand * 1e3:.3f} mV by hand")
    assert found == pytest.approx(hand, abs=2e-4)


def test_smaller_lobe_and_direction_per_draw():
    say("monte_carlo: each draw takes its smaller lobe and its worse write direction")
    cell = evaluate.load_cell("sky130A", "tt", draws=3, seed=4)
    lobes = evaluate.margins(cell, points=evaluate.DRAW_POINTS)
    draws = evaluate.monte_carlo("sky130A", draws=3, seed=4)
    assert np.allclose(draws["hsnm_mv"], lobes.min(axis=1) * 1e3)
    zero = evaluate.write_margin(cell, 0, evaluate.DRAW_POINTS)
    one = evaluate.write_margin(cell, 1, evaluate.DRAW_POINTS)
    assert np.allclose(draws["wm_mv"], np.minimum(zero, one) * 1e3)


def test_draws_repeat_with_their_seed():
    say("load_cell: a seed gives the same draws, another seed others")
    first = evaluate.load_cell("sky130A", "tt", draws=2, seed=7).parameters["MN4"][0][1]["vt0"]
    again = evaluate.load_cell("sky130A", "tt", draws=2, seed=7).parameters["MN4"][0][1]["vt0"]
    other = evaluate.load_cell("sky130A", "tt", draws=2, seed=8).parameters["MN4"][0][1]["vt0"]
    assert np.array_equal(first, again) and not np.array_equal(first, other)


def test_statistics_by_hand():
    say("statistics: mean, sigma and mean less three sigma of four values")
    found = evaluate.statistics([1.0, 2.0, 3.0, 4.0])
    sigma = math.sqrt(5 / 3)
    assert found == pytest.approx({"mean": 2.5, "sigma": sigma, "3sigma": 2.5 - 3 * sigma})


# Between grid widths

def test_nfet_current_rises_with_width_between_grid_widths():
    say("compact.current: the ss nfet at Vds = 20 mV from 0.42 to 0.545 um, inside one model bin, where blended parameters "
        "dipped by a quarter")
    table = fit.load(fit.committed("sky130A", "ss"))["devices"]["nfet"]["parameters"]
    widths = np.arange(0.42, 0.5451, 0.005)
    currents = compact.current(table, widths, 0.15, 0.9, 0.02, 0.0)
    say("  " + ", ".join(f"{w:.3f}: {i * 1e6:.3f}" for w, i in zip(widths, currents)) + " uA")
    assert np.all(np.diff(currents) > 0)


# Read stacks off the grid: case netlist, corner, read stack widths in um, and the bound on the equations' error.
# At ff 3 % holds the 0.8 % seen with 0.545 um on the grid and catches the 11.3 % of a blend across the bin edge.
READ_STACKS = {
    "between grid widths": ("p10t_read_stack_052_047", "ss", 0.52, 0.47, 0.1),
    "just below a bin edge": ("p10t_read_mn1_054", "ff", 0.47, 0.54, 0.03),
}


@pytest.mark.parametrize("where", list(READ_STACKS))
def test_read_current_off_the_grid_against_ngspice(where):
    case, corner, read, driver, bound = READ_STACKS[where]
    say(f"iread at {corner} with MN6 at {read} um and MN1 at {driver} um, {where}, against signoff sim")
    path = ROOT / "tests" / "cases" / f"{case}.spice"
    sizes = ({device.name: (0.42, 0.15) for device in evaluate.devices("p10t", "sky130A")}
             | {"MN6": (read, 0.15), "MN1": (driver, 0.15)})
    assert f"XMN6 RBL RWL NRD VSS sky130_fd_pr__nfet_01v8 W={read:g} " in path.read_text()
    assert f"XMN1 NRD QB VSS VSS sky130_fd_pr__nfet_01v8 W={driver:g} " in path.read_text()
    run = signoff_sim(f"{case}_{corner}", ["read"], corner=corner, netlist=path)
    simulated = run.figures("read", corner)["iread_ua"]
    predicted = evaluate.figures("sky130A", corner, sizes)["iread_ua"]
    say(f"  {predicted:.3f} uA from the equations, {simulated:.3f} uA from ngspice, bound {100 * bound:g} %")
    assert predicted == pytest.approx(simulated, rel=bound)


# Judging a Monte Carlo sigma

def test_sigma_limit_by_hand():
    say("sigma_limit: two standard errors of 40 samples and 1000 draws together")
    assert agree.sigma_limit(40, 1000) == pytest.approx(2 * math.sqrt(1 / 78 + 1 / 1998))
    assert agree.sigma_limit(40, 1000) == pytest.approx(0.2308, abs=1e-4)
    with pytest.raises(agree.AgreementError, match="at least 2"):
        agree.sigma_limit(1, 1000)


def planted_draws(run, share):
    """Draws whose mean less three sigma equals the run's and whose sigma is the run's times share."""
    _, sampled = agree.read_values(run / "values.csv")
    standard = np.random.default_rng(3).standard_normal(1000)
    standard = (standard - standard.mean()) / standard.std(ddof=1)
    draws = {}
    for name, figure in agree.SAMPLED.items():
        mean, sigma = sampled[name]
        draws[figure] = mean - 3 * sigma + 3 * sigma * share + sigma * share * standard
    return lambda *args, **kwargs: draws


@pytest.mark.parametrize("reach, missed", [(0.99, False), (1.01, True), (-0.99, False), (-1.01, True)])
def test_sigma_just_past_its_limit(monkeypatch, reach, missed):
    bound = agree.sigma_limit(40, 1000)
    share = 1 + reach * bound
    say(f"agreement: predicted sigma {share:.4f} times the simulated one, against a bound of {100 * bound:.1f} %")
    monkeypatch.setattr(agree.evaluate, "monte_carlo", planted_draws(CASES / "run", share))
    _, statistics, misses = agree.agreement("sky130A", CASES / "run", draws=1000)
    items = [item for item, _ in misses]
    assert ("scavolt:agreement:p10t_sky130_hsnm_mc_sigma" in items) == missed
    assert ("scavolt:agreement:p10t_sky130_wm_mc_sigma" in items) == missed
    assert not any(item.endswith("_mc_hsnm_mc") or item.endswith("_mc_wm_mc") for item in items)
    assert [entry[3] for entry in statistics] == [bound, bound]


def test_halved_threshold_mismatch_fails_on_its_sigma(monkeypatch):
    say("agreement: the equations' threshold mismatch halved, 200 draws against the committed run")
    table = fit.mismatch_sigma
    monkeypatch.setattr(fit, "mismatch_sigma", lambda *args: (table(*args)[0] / 2, table(*args)[1]))
    _, statistics, misses = agree.agreement("sky130A", CASES / "run", draws=200)
    for name, guess, simulated, bound, _ in statistics:
        say(f"  {name}: sigma {guess['sigma']:.2f} predicted, {simulated['sigma']:.2f} simulated, bound {100 * bound:.1f} %")
    items = [item for item, _ in misses]
    assert "scavolt:agreement:p10t_sky130_hsnm_mc_sigma" in items
    assert "scavolt:agreement:p10t_sky130_wm_mc_sigma" in items


# One verdict for the table, the page and the exit status

def printed_sigma_verdicts(output):
    return [line.split("%", 1)[1].strip() for line in output.splitlines()
            if line.split()[1:3] == ["sigma", "error"]]


def page_sigma_verdicts(page):
    lines = page.read_text().splitlines()
    return [lines[place + 2].split("- ", 1)[1] for place, line in enumerate(lines) if line == "     - verdict"]


def verdict_misses(module, monkeypatch, capsys, page, share, missed):
    """What the terminal, the page and the exit status of one agreement run say otherwise than that the sigma
    of draws share times the simulated one is missed (or within its 23.1 %) on both Monte Carlo rows."""
    monkeypatch.setattr(agree.evaluate, "monte_carlo", planted_draws(CASES / "run", share))
    status = module.main(["sky130A"], run=CASES / "run", draws=1000, document=page)
    out = capsys.readouterr().out
    verdict = "miss" if missed else "within 23.1 %"
    say(f"  exit {status}; terminal {printed_sigma_verdicts(out)}; page {page_sigma_verdicts(page)}")
    found = []
    if status != (1 if missed else 0):
        found.append(f"exit {status}")
    if printed_sigma_verdicts(out) != [verdict, verdict]:
        found.append("terminal")
    if page_sigma_verdicts(page) != [verdict, verdict]:
        found.append("page")
    if ("miss scavolt:agreement:p10t_sky130_hsnm_mc_sigma" in out) != missed:
        found.append("miss lines")
    return found


@pytest.mark.parametrize("share, missed", [(1.2, False), (1.3, True), (0.8, False), (0.7, True)])
def test_table_page_and_status_give_one_verdict(monkeypatch, tmp_path, capsys, share, missed):
    say(f"scavolt agree: a predicted sigma {share} times the simulated one against 23.1 %, printed, paged and exited alike")
    assert verdict_misses(agree, monkeypatch, capsys, tmp_path / "agreement.rst", share, missed) == []


def planted_agree(tmp_path, patch):
    """scavolt.agree with a deliberate test bug applied to a copy of its source."""
    target = tmp_path / "agree.py"
    done = subprocess.run(["patch", "-s", "-o", str(target), str(ROOT / "scavolt" / "agree.py"), str(patch)],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    found = importlib.util.spec_from_file_location("scavolt.planted_agree", target)
    module = importlib.util.module_from_spec(found)
    found.loader.exec_module(module)
    return module


def test_sigma_judged_against_15_percent_is_caught(monkeypatch, tmp_path, capsys):
    say("scavolt agree with the sigma judged within 15 % (deliberate test bug) on a sigma 20 % off")
    module = planted_agree(tmp_path, ROOT / "tests" / "cases" / "agree_sigma_at_15_percent.patch")
    found = verdict_misses(module, monkeypatch, capsys, tmp_path / "agreement.rst", 1.2, False)
    say(f"  caught by: {', '.join(found) or 'nothing'}")
    assert found


def test_page_without_its_notes_is_refused(tmp_path):
    say("rst: the agreement page is not written without its hand-written notes")
    with pytest.raises(agree.AgreementError, match="hand-written notes of the agreement page are missing"):
        agree.rst({}, "scavolt agree p10t --pdk sky130A", tmp_path / "agreement_notes.rst")
