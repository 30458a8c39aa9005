"""Device sweeps and compact current fits"""

import concurrent.futures
import json
import math

import numpy as np
import pytest

from conftest import ROOT, say
from scavolt import cli, compact, fit, spice
from scavolt.kits import kit

FITS = ROOT / "tests" / "cases" / "fit"
KITS = ("sky130A", "ihp-sg13g2")
CORNERS = ("tt", "ss", "ff", "sf", "fs")

# Listed misses: fits whose worst residual passes a region's bound, by signoff/pending row
MISSES = {
    **{("sky130A", corner, "pfet"): f"scavolt:miss:fit_sky130A_{corner}_pfet" for corner in ("tt", "ss", "ff", "sf", "fs")},
    ("ihp-sg13g2", "ss", "nfet"): "scavolt:miss:fit_ihp-sg13g2_ss_nfet",
    ("ihp-sg13g2", "ss", "pfet"): "scavolt:miss:fit_ihp-sg13g2_ss_pfet",
}

# Sense of each corner's skew, nfet then pfet: +1 faster than tt, -1 slower
SENSE = {
    "sky130A": {"ss": (-1, -1), "ff": (1, 1), "sf": (1, -1), "fs": (-1, 1)},
    "ihp-sg13g2": {"ss": (-1, -1), "ff": (1, 1), "sf": (-1, 1), "fs": (1, -1)},
}


def committed(pdk, corner):
    return fit.load(FITS / pdk / f"{corner}.json")


def magnitudes(entry, kind):
    """Points of a device entry as magnitudes (w, l, vgs, vds, vsb, id_sim), and the fitted currents."""
    rows = np.array(entry["points"]["rows"])
    sign = 1 if kind == "nfet" else -1
    table = np.column_stack([rows[:, 0], rows[:, 1], sign * rows[:, 2], sign * rows[:, 3], -sign * rows[:, 4], rows[:, 5]])
    return table, rows[:, 6]


def sense_holds(pdk, skews):
    """Whether every corner's skew has the sense that the kit's corner name says."""
    return all(np.sign(skews[corner][index] - 1) == sign
               for corner, signs in SENSE[pdk].items() for index, sign in enumerate(signs))


def every(kinds=("nfet", "pfet")):
    return [(pdk, corner, kind) for pdk in KITS for corner in CORNERS for kind in kinds]


# Committed files

@pytest.mark.parametrize("pdk, corner", [(pdk, corner) for pdk in KITS for corner in CORNERS])
def test_file_is_whole(pdk, corner):
    say(f"tests/cases/fit/{pdk}/{corner}.json: whole, under 1.5 MB, and of its kit and corner")
    path = FITS / pdk / f"{corner}.json"
    content = committed(pdk, corner)
    # The sky130A grid takes 40 nfet and 70 pfet geometries, 1.45 MB a file
    assert path.stat().st_size < 1_500_000
    assert (content["kit"], content["corner"]) == (pdk, corner)
    assert content["written_by"] == f"scavolt fit --pdk {pdk} --corners {','.join(CORNERS)}"
    assert content["devices"]["nfet"]["model"] == kit(pdk).nfet
    assert content["devices"]["pfet"]["model"] == kit(pdk).pfet
    for kind in ("nfet", "pfet"):
        assert content["devices"][kind]["bounds"] == fit.BOUNDS
        assert ("mismatch" in content["devices"][kind]) == (corner == "tt")
        if corner == "tt":
            assert content["devices"][kind]["skew"] == 1.0


@pytest.mark.parametrize("pdk", KITS)
def test_skew_has_the_sense_of_the_corner_names(pdk):
    say(f"{pdk}: skew of every corner against the sense of its name")
    skews = {corner: tuple(committed(pdk, corner)["devices"][kind]["skew"] for kind in ("nfet", "pfet"))
             for corner in CORNERS}
    for corner in CORNERS[1:]:
        say(f"  {corner}: nfet {skews[corner][0]:.3f}, pfet {skews[corner][1]:.3f}")
    assert sense_holds(pdk, skews)

    # A swapped pair of labels must fail
    swapped = dict(skews, sf=skews["fs"], fs=skews["sf"])
    assert not sense_holds(pdk, swapped)


@pytest.mark.parametrize("pdk, corner, kind", every())
def test_skew_against_the_swept_on_current(pdk, corner, kind):
    say(f"{pdk} {corner} {kind}: skew recomputed from the swept points of 1 um by minimum length")
    lmin = kit(pdk).min_length_um

    def on(content):
        table, _ = magnitudes(content["devices"][kind], kind)
        rows = (table[:, 0] == 1.0) & (table[:, 1] == lmin) & (table[:, 2] == 0.9) & (table[:, 3] == 0.9) & (table[:, 4] == 0)
        return table[rows, 5][0]

    recomputed = on(committed(pdk, corner)) / on(committed(pdk, "tt"))
    assert committed(pdk, corner)["devices"][kind]["skew"] == pytest.approx(recomputed, rel=2e-3)


@pytest.mark.parametrize("pdk, corner, kind", every())
def test_points_follow_the_equations(pdk, corner, kind):
    say(f"{pdk} {corner} {kind}: id_fit of every point from the committed parameters")
    entry = committed(pdk, corner)["devices"][kind]
    table, fitted = magnitudes(entry, kind)
    again = compact.current(entry["parameters"], *table[:, :5].T)
    assert np.allclose(again, fitted, rtol=1e-3, atol=0)


@pytest.mark.parametrize("pdk, corner, kind", every())
def test_recorded_residuals_are_the_worst_of_the_points(pdk, corner, kind):
    say(f"{pdk} {corner} {kind}: worst residual of each region recomputed from the points")
    entry = committed(pdk, corner)["devices"][kind]
    table, fitted = magnitudes(entry, kind)
    again = fit.worst_residuals(table, fitted)
    for region in fit.REGIONS:
        assert entry["residuals"][region] == pytest.approx(again[region], abs=3e-3)


def within_bounds_cases():
    cases = []
    for pdk, corner, kind in every():
        row = MISSES.get((pdk, corner, kind))
        marks = [pytest.mark.xfail(strict=True, reason=f"listed miss {row}")] if row else []
        cases.append(pytest.param(pdk, corner, kind, marks=marks, id=f"{pdk}-{corner}-{kind}"))
    return cases


@pytest.mark.parametrize("pdk, corner, kind", within_bounds_cases())
def test_residuals_within_their_bounds(pdk, corner, kind):
    entry = committed(pdk, corner)["devices"][kind]
    say(f"{pdk} {corner} {kind}: " + ", ".join(f"{region} {100 * entry['residuals'][region]:.1f} % "
                                               f"(bound {100 * fit.BOUNDS[region]:.0f} %)" for region in fit.REGIONS))
    assert fit.misses(entry["residuals"]) == []


@pytest.mark.parametrize("region", fit.REGIONS)
def test_residual_just_past_a_bound_is_a_miss(region):
    say(f"misses: a residual just above and just below the {region} bound")
    bound = fit.BOUNDS[region]
    residuals = {name: 0.0 for name in fit.REGIONS}
    assert fit.misses(dict(residuals, **{region: bound * 1.001})) == [region]
    assert fit.misses(dict(residuals, **{region: bound * 0.999})) == []


def test_misses_refuse_a_missing_region():
    say("misses: residuals without one region")
    with pytest.raises(fit.FitError, match="strong"):
        fit.misses({"off": 0.1, "weak": 0.1, "moderate": 0.1})


def test_worst_residual_takes_the_greatest_error():
    say("worst_residuals: unequal errors in both orders give the greater")
    table = np.array([[1.0, 0.15, 0.9, 0.9, 0.0, 1e-5]] * 2 + [[1.0, 0.15, 0.0, 0.9, 0.0, 1e-12]] * 2
                     + [[1.0, 0.15, vgs, 0.05, 0.0, 10 ** (-12 + 10 * vgs)] for vgs in np.arange(0, 0.95, 0.05)])
    for first, second in ((0.1, 0.2), (0.2, 0.1)):
        fitted = table[:, 5].copy()
        fitted[0] *= 1 + first
        fitted[1] *= 1 + second
        assert fit.worst_residuals(table, fitted)["strong"] == pytest.approx(0.2)


# Second opinions

OFF_GRID = {"sky130A": (0.8, 0.22), "ihp-sg13g2": (0.8, 0.3)}
OFF_GRID_DRAIN = 0.37

# MN1 of the P10T cell at ff, just below the kit's bin edge at 0.55 um, at |Vds| = 0.1 V, about the level of NRD
# while the cell is read
BELOW_BIN_EDGE = ("sky130A", "nfet", "ff", 0.54, 0.15, 0.1)


def own_sweep_deck(pdk, kind, devices, drain, title):
    """A deck of the tests' own: Id against Vgs at one drain voltage for each device, one ammeter each."""
    sign = 1 if kind == "nfet" else -1
    lines = [title, "vg g 0 0", f"vd d 0 {sign * drain}", "vb b 0 0"]
    for index, (w, l) in enumerate(devices):
        lines += [f"vm{index} d n{index} 0", kit(pdk).instance(f"xd{index}", f"n{index}", "g", "0", "b", kind, w, l)]
    lines += [".control", "set num_threads=1", "set wr_singlescale", "option numdgt=7",
              f"dc vg 0 {sign * 0.9} {sign * 0.01}", "wrdata curves.txt " + " ".join(f"i(vm{i})" for i in range(len(devices))),
              ".endc", ".end", ""]
    return "\n".join(lines)


def own_curves(folder, count):
    table = np.loadtxt(folder / "curves.txt", ndmin=2)
    assert table.shape == (91, count + 1)
    return np.abs(table[:, 0]), np.abs(table[:, 1:])


def off_grid_cases():
    found = {f"{pdk}-{kind}": (pdk, kind, "tt", *OFF_GRID[pdk], OFF_GRID_DRAIN) for pdk in KITS for kind in ("nfet", "pfet")}
    found["sky130A-nfet-ff-below-bin-edge"] = BELOW_BIN_EDGE
    cases = []
    for name, case in found.items():
        row = OFF_GRID_MISSES.get(name)
        marks = [pytest.mark.xfail(strict=True, reason=f"listed miss {row}")] if row else []
        cases.append(pytest.param(*case, marks=marks, id=name))
    return cases


# Listed misses of the off-grid comparison, by signoff/pending row
OFF_GRID_MISSES = {"sky130A-pfet": "scavolt:miss:fit_off_grid_sky130A_pfet"}


@pytest.mark.parametrize("pdk, kind, corner, w, l, drain", off_grid_cases())
def test_off_grid_device_against_its_own_simulation(pdk, kind, corner, w, l, drain):
    say(f"{pdk} {kind}: {w} um by {l} um at |Vds| = {drain} V, swept in a deck of its own, against the {corner} fit")
    run = spice.run_text(own_sweep_deck(pdk, kind, [(w, l)], drain, f"off-grid {kind}"), f"offgrid-{kind}", "test_fit",
                         pdk=pdk, corner=corner)
    gates, currents = own_curves(run.folder, 1)
    simulated = currents[:, 0]
    entry = committed(pdk, corner)["devices"][kind]
    fitted = compact.current(entry["parameters"], w, l, gates, drain, 0.0)

    # Judge each point against the bound of its region, found on the simulated curve
    table = np.column_stack([np.full_like(gates, w), np.full_like(gates, l), np.round(gates, 6),
                             np.full_like(gates, drain), np.zeros_like(gates), simulated])
    level = fit.regions(table, fit.thresholds(table))
    error = np.abs(fitted / simulated - 1)
    for region in fit.REGIONS:
        rows = (level == region) & (simulated > 1e-16)
        if rows.any():
            say(f"  {region}: worst {100 * error[rows].max():.1f} % at Vgs = {gates[rows][np.argmax(error[rows])]:.2f} V "
                f"(bound {100 * fit.BOUNDS[region]:.0f} %)")
    assert all(error[(level == region) & (simulated > 1e-16)].max(initial=0) <= fit.BOUNDS[region] for region in fit.REGIONS)


MISMATCH_OFF_GRID = {"sky130A": (0.75, 0.18), "ihp-sg13g2": (0.4, 0.16)}


@pytest.mark.parametrize("pdk, kind", [(pdk, kind) for pdk in KITS for kind in ("nfet", "pfet")])
def test_mismatch_sigma_off_grid_against_fresh_draws(pdk, kind):
    w, l = MISMATCH_OFF_GRID[pdk]
    say(f"{pdk} {kind}: 40 fresh mismatch draws at {w} um by {l} um, seed 23, against the table")
    devices = [(w, l)] * fit.SAMPLES
    run = spice.run_text(own_sweep_deck(pdk, kind, devices, fit.MISMATCH_DRAIN, f"fresh draws {kind}"),
                         f"draws-{kind}", "test_fit", pdk=pdk, seed=23)
    gates, currents = own_curves(run.folder, len(devices))
    shift, factor = fit.draw_shifts(w, l, gates, currents)
    fresh = (np.std(shift, ddof=1) * 1e3, np.std(factor, ddof=1))
    table = fit.mismatch_sigma(committed(pdk, "tt")["devices"][kind]["mismatch"], w, l)
    say(f"  threshold sigma {fresh[0]:.2f} mV fresh, {table[0]:.2f} mV from the table; "
        f"current factor sigma {fresh[1]:.4f} fresh, {table[1]:.4f} from the table")
    assert 0.65 < fresh[0] / table[0] < 1.5
    assert 0.6 < fresh[1] / table[1] < 1.67


def test_mismatch_sigma_scales_with_area():
    say("mismatch_sigma: a square of four times the area has half the sigma at the grid's corners")
    table = {"widths": [1.0, 2.0], "lengths": [0.5, 1.0], "sigma_vt_mv": [[10.0, 10 / math.sqrt(2)], [10 / math.sqrt(2), 5.0]],
             "sigma_beta": [[0.02, 0.02 / math.sqrt(2)], [0.02 / math.sqrt(2), 0.01]]}
    assert fit.mismatch_sigma(table, 1.0, 0.5) == pytest.approx((10.0, 0.02))
    assert fit.mismatch_sigma(table, 2.0, 1.0) == pytest.approx((5.0, 0.01))
    assert fit.mismatch_sigma(table, 1.4, 0.7)[0] == pytest.approx(10 / math.sqrt(1.4 * 0.7 / 0.5), rel=1e-6)


# Refit in CI

# A refit on another Python, numpy or scipy lands within these of the committed file. A current 1 % off moves
# a trip point by about n Ut ln 1.01, 0.35 mV, and it is a fifteenth of the tightest region bound. Python 3.11
# (numpy 2.4.6, scipy 1.17.1) and 3.13 (numpy 2.5.5, scipy 1.18.1) gave fits 0.43 % apart at most.
REFIT_CURRENT = 0.01
REFIT_RESIDUAL = 0.01

# The simulated currents are stored to four significant digits
STORED = 1e-3


def refit_misses(new_entry, old_entry):
    """What keeps a refit device entry from matching the committed one, and its worst current difference."""
    new_rows, old_rows = np.array(new_entry["points"]["rows"]), np.array(old_entry["points"]["rows"])
    if new_rows.shape != old_rows.shape or not np.array_equal(new_rows[:, :5], old_rows[:, :5]):
        return ["swept points"], math.inf
    found = []
    if not np.allclose(new_rows[:, 5], old_rows[:, 5], rtol=STORED, atol=0):
        found.append("simulated currents")
    difference = float(np.max(np.abs(new_rows[:, 6] / old_rows[:, 6] - 1)))
    if difference > REFIT_CURRENT:
        found.append("fitted currents")
    found += [f"{region} residual" for region in fit.REGIONS
              if abs(new_entry["residuals"][region] - old_entry["residuals"][region]) > REFIT_RESIDUAL]
    for key in ("sigma_vt_mv", "sigma_beta"):
        if "mismatch" in old_entry and not np.allclose(new_entry["mismatch"][key], old_entry["mismatch"][key],
                                                       rtol=STORED, atol=1e-5):
            found.append(key)
    return found, difference


@pytest.mark.parametrize("pdk", KITS)
def test_refit_of_one_corner_matches_the_committed_file(pdk, tmp_path, capsys):
    say(f"{pdk}: scavolt fit of tt again, fitted currents within {100 * REFIT_CURRENT:.0f} % of the committed file")
    fit.run(pdk, ["tt"], out=tmp_path)
    printed = capsys.readouterr().out
    assert f"{pdk} tt nfet fitted" in printed and f"{pdk} tt pfet fitted" in printed
    fresh, old = fit.load(tmp_path / pdk / "tt.json"), committed(pdk, "tt")
    for kind in ("nfet", "pfet"):
        found, difference = refit_misses(fresh["devices"][kind], old["devices"][kind])
        say(f"  {kind}: worst fitted current {100 * difference:.3f} % apart" + (f", misses {found}" if found else ""))
        assert found == []


@pytest.mark.parametrize("factor, misses", [(1 + 0.99 * REFIT_CURRENT, []), (1 + 1.01 * REFIT_CURRENT, ["fitted currents"]),
                                            (1 - 1.01 * REFIT_CURRENT, ["fitted currents"])])
def test_refit_comparison_at_its_current_tolerance(factor, misses):
    say(f"refit comparison: one fitted current scaled by {factor:.4f}")
    entry = committed("ihp-sg13g2", "tt")["devices"]["nfet"]
    moved = json.loads(json.dumps(entry))
    moved["points"]["rows"][100][6] *= factor
    found, difference = refit_misses(moved, entry)
    assert found == misses
    assert difference == pytest.approx(abs(factor - 1), rel=1e-6)


def test_refit_comparison_names_a_moved_residual():
    say(f"refit comparison: a strong-region residual {100 * REFIT_RESIDUAL:.0f} point and a bit apart")
    entry = committed("sky130A", "tt")["devices"]["pfet"]
    moved = json.loads(json.dumps(entry))
    moved["residuals"]["strong"] += 1.01 * REFIT_RESIDUAL
    assert refit_misses(moved, entry)[0] == ["strong residual"]
    assert refit_misses(entry, moved)[0] == ["strong residual"]


# Bad input

def test_unknown_kit_is_refused(capsys, tmp_path):
    say("scavolt fit --pdk nokit")
    assert cli.main(["fit", "--pdk", "nokit", "--out", str(tmp_path)]) == 2
    assert "nokit: unknown kit" in capsys.readouterr().err
    assert not list(tmp_path.iterdir())


def test_unknown_corner_is_refused(capsys, tmp_path):
    say("scavolt fit --corners tt,xx")
    assert cli.main(["fit", "--pdk", "ihp-sg13g2", "--corners", "tt,xx", "--out", str(tmp_path)]) == 2
    assert "unknown corner 'xx'" in capsys.readouterr().err
    assert not list(tmp_path.iterdir())


@pytest.mark.parametrize("damage, message", [
    (lambda text: text[: len(text) // 2], "not a whole JSON file"),
    (lambda text: text.replace('"pfet":', '"qfet":', 1), "no entry 'pfet'"),
    (lambda text: text.replace('"vt0":[[', '"vt0":[["x",', 1), "parameters.vt0 is not a table"),
    (lambda text: text.replace('"widths":[', '"widths":[0.1,', 1), "parameters.vt0 must be"),
    (lambda text: text.replace('"written_by"', '"writer"', 1), "no key 'written_by'"),
    (lambda text: text.replace('"sigma_vt_mv":[[', '"sigma_vt_mv":[[NaN,', 1), "mismatch.sigma_vt_mv"),
])
def test_garbled_file_is_refused(tmp_path, damage, message):
    say(f"reading back a damaged fit file: {message}")
    path = tmp_path / "tt.json"
    path.write_text(damage((FITS / "ihp-sg13g2" / "tt.json").read_text()))
    with pytest.raises(fit.FitError, match=message) as caught:
        fit.load(path)
    assert str(path) in str(caught.value)


def test_missing_file_is_refused(tmp_path):
    say("reading back a fit file that is not there")
    with pytest.raises(fit.FitError, match="fit file not found"):
        fit.load(tmp_path / "none.json")


@pytest.fixture
def kept(tmp_path):
    """An out folder that already holds files, which a failed run must leave as they are."""
    folder = tmp_path / "ihp-sg13g2"
    folder.mkdir()
    for corner in ("tt", "ss"):
        (folder / f"{corner}.json").write_text(f"earlier {corner}\n")
    return tmp_path


def assert_kept(folder):
    assert sorted(path.name for path in (folder / "ihp-sg13g2").iterdir()) == ["ss.json", "tt.json"]
    assert (folder / "ihp-sg13g2" / "ss.json").read_text() == "earlier ss\n"


def test_failing_sweep_writes_nothing(kept, monkeypatch):
    say("a sweep whose ngspice run fails: a clear message and the earlier files kept")
    deck = fit.deck
    monkeypatch.setattr(fit, "deck", lambda *args: deck(*args).replace("sg13_lv_pmos", "sg13_no_such_device")
                        .replace("sg13_lv_nmos", "sg13_no_such_device"))
    with concurrent.futures.ThreadPoolExecutor(2) as pool, pytest.raises(fit.FitError) as caught:
        fit.run("ihp-sg13g2", ["ss"], out=kept, executor=pool)
    say(f"  {str(caught.value)[:160]}")
    assert "sweeps at" in str(caught.value) and "nothing was written" in str(caught.value)
    assert "build/runs" in str(caught.value)
    assert_kept(kept)


def test_sweep_that_prints_nothing_writes_nothing(kept, monkeypatch):
    say("a sweep that writes no data: a clear message naming the file, and the earlier files kept")
    deck = fit.deck
    monkeypatch.setattr(fit, "deck", lambda *args: "\n".join(line for line in deck(*args).split("\n")
                                                                if not line.startswith("wrdata")))
    with concurrent.futures.ThreadPoolExecutor(2) as pool, pytest.raises(fit.FitError, match="wrote no data") as caught:
        fit.run("ihp-sg13g2", ["ss"], out=kept, executor=pool)
    assert "sweep0.txt" in str(caught.value)
    assert_kept(kept)


def test_fit_file_json_round_trip():
    say("the committed tt file of each kit reads back with its mismatch table")
    for pdk in KITS:
        content = json.loads((FITS / pdk / "tt.json").read_text())
        assert fit.load(FITS / pdk / "tt.json") == content
