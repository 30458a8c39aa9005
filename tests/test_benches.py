"""P10T benches and their second opinions"""

import concurrent.futures
import math
import re
import shutil
import subprocess
from bisect import bisect_left

import pytest

from conftest import ROOT, load_script, say, signoff_sim
from scavolt import benches, cells, netlist, spice
from scavolt.errors import InputError

BENCHES = ROOT / "benches"
RENDERED = ROOT / "build" / "benches" / "p10t"
CASES = ROOT / "tests" / "cases"
VDD = 0.9


snm = load_script(BENCHES / "snm.py")


@pytest.fixture(scope="module", autouse=True)
def rendered():
    """The P10T decks as make renders them."""
    say("rendering the p10t bench decks from benches/*.sp.j2")
    return benches.build("p10t")


@pytest.fixture(scope="module")
def cell_netlist():
    path = ROOT / "build" / "sky130A" / "netlist" / "p10t.spice"
    if not path.is_file():
        say("building the p10t netlist for sky130A")
        netlist.build("p10t", "sky130A")
    return path


# Synthetic butterflies

def step_curves(trip_q, trip_qb, top=VDD, points=200):
    """Ideal inverters: QB falls at Q = trip_q, Q falls at QB = trip_qb."""
    grid = [top * i / points for i in range(points + 1)]
    forced_q = [(x, top) for x in grid if x < trip_q] + [(trip_q, top), (trip_q, 0.0)] + [(x, 0.0) for x in grid if x > trip_q]
    forced_qb = [(top, y) for y in grid if y < trip_qb] + [(top, trip_qb), (0.0, trip_qb)] + [(0.0, y) for y in grid if y > trip_qb]
    return forced_q, forced_qb


def logistic_curves(trip_q, trip_qb, floor=0.0, top=VDD, steepness=0.03):
    """Smooth inverters; floor lifts the low level of the inverter that drives Q."""
    grid = [top * i / 900 for i in range(901)]
    forced_q = [(x, top / (1 + math.exp((x - trip_q) / steepness))) for x in grid]
    forced_qb = [(floor + (top - floor) / (1 + math.exp((y - trip_qb) / steepness)), y) for y in grid]
    return forced_q, forced_qb


def write_curves(folder, forced_q, forced_qb):
    for name, points in ((snm.FORCED_Q, forced_q), (snm.FORCED_QB, forced_qb)):
        rows = [" v-sweep v(xdut.q) v(xdut.qb)"] + [f" {i:.6e} {q:.8e} {qb:.8e}" for i, (q, qb) in enumerate(points)]
        (folder / name).write_text("\n".join(rows) + "\n")


def run_snm(folder, monkeypatch, capsys, name="hsnm"):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    code = snm.main([name])
    out = capsys.readouterr()
    return code, spice.figures(out.out), out.err


@pytest.mark.parametrize("side, limit", [(0.121, 120), (0.119, 120), (0.061, 60), (0.059, 60)])
def test_square_just_past_each_limit(side, limit):
    say(f"square finder: lobe of {side * 1e3:.0f} mV beside the limit of {limit} mV")
    zero, one = snm.lobes(*step_curves(side, VDD / 2))
    assert zero * 1e3 == pytest.approx(side * 1e3, abs=0.05)
    assert one * 1e3 == pytest.approx(VDD / 2 * 1e3, abs=0.05)
    assert (zero * 1e3 >= limit) == (side * 1e3 >= limit)


@pytest.mark.parametrize("trip_q, trip_qb, smaller", [(0.30, 0.45, 0), (0.60, 0.45, 1)])
def test_smaller_lobe_is_the_figure(tmp_path, monkeypatch, capsys, trip_q, trip_qb, smaller):
    say(f"square finder: unequal lobes, the lobe around Q = {smaller} smaller")
    write_curves(tmp_path, *step_curves(trip_q, trip_qb))
    code, figures, _ = run_snm(tmp_path, monkeypatch, capsys)
    assert code == 0
    expected = (min(trip_q, VDD - trip_qb), min(VDD - trip_q, trip_qb))
    assert figures["hsnm0_mv"] == pytest.approx(expected[0] * 1e3, abs=0.05)
    assert figures["hsnm1_mv"] == pytest.approx(expected[1] * 1e3, abs=0.05)
    assert expected[smaller] < expected[1 - smaller]
    assert figures["hsnm_mv"] == pytest.approx(expected[smaller] * 1e3, abs=0.05)


def test_rectangular_lobe_gives_its_short_side():
    say("square finder: lobes that are rectangles, not squares")
    zero, one = snm.lobes(*step_curves(0.25, 0.40))
    assert zero == pytest.approx(0.25, abs=5e-5)
    assert one == pytest.approx(0.40, abs=5e-5)


def test_smooth_butterfly_is_symmetric():
    say("square finder: a symmetric smooth butterfly has equal lobes")
    zero, one = snm.lobes(*logistic_curves(0.45, 0.45))
    assert zero == pytest.approx(one, abs=1e-4)
    assert 0.25 < zero < 0.45


def test_closed_lobe_is_negative():
    say("square finder: a cell that can hold only 1 gives a negative figure")
    zero, one = snm.lobes(*logistic_curves(0.25, 0.45, floor=0.35))
    assert zero < 0 < one


def test_missing_curve_fails(tmp_path, monkeypatch, capsys):
    say("square finder: a missing curve file")
    write_curves(tmp_path, *step_curves(0.3, 0.45))
    (tmp_path / snm.FORCED_QB).unlink()
    code, figures, error = run_snm(tmp_path, monkeypatch, capsys)
    assert code != 0 and not figures
    assert "no transfer curve" in error


@pytest.mark.parametrize("damage, message", [
    (lambda text: text.replace("v(xdut.qb)", ""), "expected the columns"),
    (lambda text: text.replace("e-01", "e-O1", 1), "not a number"),
    (lambda text: "\n".join(text.split("\n")[:5]), "too few"),
    (lambda text: text.replace("\n 3.", "\n nan 3.", 1), "three finite numbers"),
])
def test_garbled_curve_fails(tmp_path, monkeypatch, capsys, damage, message):
    say(f"square finder: a garbled curve ({message})")
    write_curves(tmp_path, *logistic_curves(0.45, 0.45))
    path = tmp_path / snm.FORCED_Q
    path.write_text(damage(path.read_text()))
    code, figures, error = run_snm(tmp_path, monkeypatch, capsys)
    assert code != 0 and not figures
    assert message in error


def test_curve_that_turns_back_fails():
    say("square finder: a transfer curve that rises again")
    forced_q, forced_qb = logistic_curves(0.45, 0.45)
    forced_q[500] = (forced_q[500][0], forced_q[500][1] + 0.2)
    with pytest.raises(snm.CurveError, match="does not fall steadily"):
        snm.lobes(forced_q, forced_qb)


def test_curve_swept_on_the_wrong_node_fails():
    say("square finder: the Q-forced curve given twice")
    forced_q, _ = logistic_curves(0.45, 0.45)
    with pytest.raises(snm.CurveError, match="does not sweep QB"):
        snm.lobes(forced_q, forced_q)


def test_disjoint_curves_fail():
    say("square finder: curves with no common span")
    forced_q = [(x / 100, 0.9) for x in range(20)]
    forced_qb = [(0.9, 0.5 + y / 100) for y in range(20)]
    with pytest.raises(snm.CurveError):
        snm.lobes(forced_q, forced_qb)


def test_bad_usage_fails(capsys):
    say("square finder: no figure name")
    assert snm.main([]) != 0
    assert "usage" in capsys.readouterr().err


# Decks

def test_read_current_copy_is_unforced():
    say("read.sp: the read current comes from its own copy, unforced, from a .nodeset with Q at 0")
    text = (RENDERED / "read.sp").read_text()
    assert not re.search(r"(?im)^r\w+ \S+ xread\.", text)
    assert re.findall(r"(?im)^\.nodeset (.*)$", text) == ["v(xread.q)=0 v(xread.qb)={vdd}"]
    assert "let iread_ua = -i(vrblr) * 1e6" in text
    assert "let held = v(xread.q)" in text


@pytest.mark.parametrize("bench, copies", [("hold", 1), ("read", 2), ("write", 1), ("standby", 2)])
def test_deck_form(bench, copies):
    say(f"build/benches/p10t/{bench}.sp: title, one thread, supply from vdd, {copies} copy of the cell")
    text = (RENDERED / f"{bench}.sp").read_text()
    lines = text.split("\n")
    assert lines[0].strip() and not lines[0].startswith(("*", "."))
    assert lines[0].endswith(f"generated by make from benches/{bench}.sp.j2")
    assert "set num_threads=1" in text
    assert re.search(r"(?m)^vsupply\w* +\w+ +0 +\{vdd\}$", text)
    assert not re.search(r"(?im)^\.(lib|include|temp)\b", text)
    assert len(re.findall(r"(?im)^x\w+ .* p10t$", text)) == copies


def test_both_curves_come_from_one_copy():
    say("hold.sp and read.sp: both sweeps force and record the same instance")
    for bench in ("hold", "read"):
        text = (RENDERED / f"{bench}.sp").read_text()
        instances = re.findall(r"(?im)^(x\w+) .* p10t$", text)
        assert instances == (["xdut"] if bench == "hold" else ["xdut", "xread"])
        assert re.findall(r"(?im)^rforce\w+ force (\S+)", text) == ["xdut.q", "xdut.qb"]
        assert re.findall(r"(?im)^wrdata \S+ (.*)$", text) == ["v(xdut.q) v(xdut.qb)"] * 2


def test_write_sweep_reaches_the_nominal_supply():
    import tomllib

    say("write.sp: the sweep ends at vnominal from each kit's [spice] include, 1.8 V on sky130A and 1.2 V on ihp-sg13g2")
    text = (RENDERED / "write.sp").read_text()
    # The deck's own .param would follow the include and win, so the deck holds none
    assert not re.search(r"(?im)^\.param\b.*\bvnominal\b", text)
    assert "dc vwl 0 $nominal 1m" in text
    for config, include, volts in (("p10t_sky130", "nominal_sky130", "1.8"), ("p10t_sg13g2", "nominal_sg13g2", "1.2")):
        settings = tomllib.loads((ROOT / "signoff" / f"{config}.toml").read_text())
        assert f"benches/{include}.sp" in settings["spice"]["include"]
        assert re.search(rf"(?m)^\.param vnominal={re.escape(volts)}$", (BENCHES / f"{include}.sp").read_text())


def test_write_row_lines_stop_at_their_write_levels():
    say("write.sp: past VDD, WLB and WLPD stay at 0 and WLPU at VDD")
    text = (RENDERED / "write.sp").read_text()
    assert re.search(r"(?m)^bwlb wlb 0 v = max\(v\(vdd\) - v\(wl\), 0\)$", text)
    assert re.search(r"(?m)^bwlpu wlpu 0 v = assist\*v\(vdd\) \+ \(1 - assist\)\*min\(v\(wl\), v\(vdd\)\)$", text)
    assert re.search(r"(?m)^bwlpd wlpd 0 v = \(1 - assist\)\*max\(v\(vdd\) - v\(wl\), 0\)$", text)
    assert not re.search(r"(?im)^e\w+ ", text)


def test_wrong_start_case_differs_only_in_its_start():
    say("tests/cases/write_wrong_start.sp: the bench with the start state inverted")
    bench = (RENDERED / "write.sp").read_text().split("\n")
    case = (CASES / "write_wrong_start.sp").read_text().split("\n")
    changed = [(old, new) for old, new in zip(bench, case) if old != new]
    assert len(bench) == len(case)
    assert [new for _, new in changed][-1] == ".nodeset v(xdut.q)={data*vdd} v(xdut.qb)={(1 - data)*vdd}"
    assert len(changed) == 3


def device_lines(path):
    return [line for line in path.read_text().split("\n")[1:]]


@pytest.mark.parametrize("case, removed", [("p10t_without_mn4", ("XMN4",)), ("p10t_without_write_gate", ("XMN4", "XPM4")),
                                           ("p10t_without_mn3", ("XMN3",))])
def test_case_netlist_lacks_only_its_devices(cell_netlist, case, removed):
    say(f"tests/cases/{case}.spice: the rendered netlist less {' and '.join(removed)}")
    full = device_lines(cell_netlist)
    lines = device_lines(CASES / f"{case}.spice")
    assert lines == [line for line in full if line.split(" ")[0] not in removed]
    assert len(lines) == len(full) - len(removed)


@pytest.mark.parametrize("case, resistor", [("p10t_q_gap_079", "610k"), ("p10t_q_gap_081", "650k")])
def test_gap_netlist_adds_only_its_resistor(cell_netlist, case, resistor):
    say(f"tests/cases/{case}.spice: the rendered netlist with {resistor} from Q to VSS")
    full = device_lines(cell_netlist)
    lines = device_lines(CASES / f"{case}.spice")
    assert lines == full[:-2] + [f"RGAP Q VSS {resistor}"] + full[-2:]


def test_read_stack_netlist_narrows_only_the_read_stack(cell_netlist):
    say("tests/cases/p10t_read_stack_042.spice: the rendered netlist with MN6 and MN1 at 0.42 um")
    full = device_lines(cell_netlist)
    lines = device_lines(CASES / "p10t_read_stack_042.spice")
    narrow = "W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42"

    def narrowed(line):
        words = line.split(" ")
        return " ".join(words[:6]) + " " + narrow if words[0] in ("XMN6", "XMN1") else line

    assert lines == [narrowed(line) for line in full]
    assert lines != full


# Runner of the project's own decks

def test_unknown_kit_is_refused_before_any_run():
    say("runner: --pdk nokit")
    with pytest.raises(InputError, match="nokit"):
        spice.run(CASES / "hold_gap.sp", pdk="nokit")


def test_missing_deck_and_netlist_are_refused(tmp_path):
    say("runner: a missing deck and a missing netlist")
    with pytest.raises(InputError, match="deck not found"):
        spice.run(tmp_path / "none.sp")
    with pytest.raises(InputError, match="no netlist"):
        spice.run(CASES / "hold_gap.sp", netlist=tmp_path / "none.spice")


@pytest.mark.parametrize("deck", ["build/benches/p10t/hold.sp", "build/benches/p10t/write.sp", "benches/read.sp.j2"])
def test_bench_deck_is_refused(deck):
    say(f"runner: {deck} belongs to signoff sim")
    with pytest.raises(InputError, match="runs through signoff sim"):
        spice.run(ROOT / deck)


def test_deck_without_title_is_refused(tmp_path):
    say("runner: a deck that begins with a card")
    deck = tmp_path / "untitled.sp"
    deck.write_text(".control\nop\n.endc\n.end\n")
    with pytest.raises(InputError, match="title line"):
        spice.run(deck)


def test_missing_figure_fails(cell_netlist):
    say("runner: a figure that the deck never prints")
    with pytest.raises(spice.RunError, match="printed no figure hsnm_mv"):
        spice.run(CASES / "hold_gap.sp", expect=["hsnm_mv"])


def test_ngspice_error_fails(cell_netlist, tmp_path):
    say("runner: a deck with an unknown command")
    deck = tmp_path / "broken.sp"
    deck.write_text("broken\nxdut bl rbl wl wlb wlpu wlpd rwl vdd 0 p10t\nvsupply vdd 0 {vdd}\n"
                    ".control\nset num_threads=1\nop\nfrobnicate\n.endc\n.end\n")
    with pytest.raises(spice.RunError, match="ngspice failed"):
        spice.run(deck)


def test_time_out_guard_fails(cell_netlist):
    say("runner: a guard of 0.5 s on a run that needs seconds")
    with pytest.raises(spice.RunError, match="guard"):
        spice.run(CASES / "write_transient.sp", timeout=0.5)


def test_run_files_say_what_wrote_them(cell_netlist):
    say("runner: run.sp and .spiceinit name their writer")
    run = spice.run(CASES / "hold_gap.sp", expect=["gap_ratio"])
    assert "written by scavolt.spice from" in (run.folder / "run.sp").read_text().split("\n")[0]
    assert (run.folder / ".spiceinit").read_text().startswith("* written by scavolt.spice")


# Second opinion on the hold margin

def curve_function(points):
    points = sorted(points)
    xs, ys = [p[0] for p in points], [p[1] for p in points]

    def at(x):
        i = min(max(bisect_left(xs, x), 1), len(xs) - 1)
        return ys[i - 1] + (ys[i] - ys[i - 1]) * (x - xs[i - 1]) / (xs[i] - xs[i - 1])

    return at


def brute_force_square(forced_q, forced_qb, lobe, top=VDD, coarse=0.01, fine=0.001, edge=10):
    """Largest upright square whose whole edge lies in a lobe, over a grid of lower left corners."""
    qb_of_q = curve_function(forced_q)
    q_of_qb = curve_function([(qb, q) for q, qb in forced_qb])
    if lobe == 0:
        def inside(x, y):
            return y < qb_of_q(x) and x > q_of_qb(y)
    else:
        def inside(x, y):
            return y > qb_of_q(x) and x < q_of_qb(y)
    share = [i / edge for i in range(edge + 1)]

    def fits(x, y, side):
        return all(inside(x + a * side, y) and inside(x + a * side, y + side) and inside(x, y + a * side)
                   and inside(x + side, y + a * side) for a in share)

    def largest(x, y):
        if not inside(x, y):
            return 0.0
        low, high = 0.0, top
        while high - low > 1e-4:
            middle = (low + high) / 2
            low, high = (middle, high) if fits(x, y, middle) else (low, middle)
        return low

    count = round(top / coarse)
    best = max((largest(i * coarse, j * coarse), i * coarse, j * coarse) for i in range(count + 1) for j in range(count + 1))
    _, x, y = best
    return max(best, *((largest(x + i * fine, y + j * fine), 0, 0) for i in range(-10, 11) for j in range(-10, 11)))[0]


@pytest.fixture(scope="module")
def hold_runs(cell_netlist):
    return signoff_sim("hold_brute_force", ["hold"], samples=5, cores=2)


@pytest.mark.parametrize("where", ["tt", "tt_sample_5"])
def test_hold_margin_against_brute_force(hold_runs, where):
    point = "tt" if where == "tt" else "tt mismatch sample 5, whose lobes differ by about 70 mV"
    say(f"hold: bench against a brute-force square search at {point}")
    assert hold_runs.status == 0, hold_runs.output
    folder = hold_runs.run("hold", where)
    figures = hold_runs.figures("hold", where)
    forced_q = snm.read_curve(folder / snm.FORCED_Q)
    forced_qb = snm.read_curve(folder / snm.FORCED_QB)
    for lobe in (0, 1):
        found = brute_force_square(forced_q, forced_qb, lobe) * 1e3
        bench = figures[f"hsnm{lobe}_mv"]
        say(f"  lobe around Q = {lobe}: bench {bench:.2f} mV, brute force {found:.2f} mV")
        assert bench == pytest.approx(found, abs=2.0)
    assert figures["hsnm_mv"] == min(figures["hsnm0_mv"], figures["hsnm1_mv"])


# Second opinion on the write margin

@pytest.fixture(scope="module")
def write_figures(cell_netlist):
    sim = signoff_sim("write_tt", ["write"])
    assert sim.status == 0, sim.output
    return sim.figures("write")


def test_write_margin_against_transient(write_figures):
    cases = []
    for bit in (0, 1):
        flip = VDD - write_figures[f"wm{bit}_mv"] / 1e3
        cases += [(bit, round(flip - 0.02, 4), False), (bit, round(flip + 0.02, 4), True)]
    say("write: transient writes 20 mV below and above each flip point, three at a time")

    def written(case):
        bit, level, _ = case
        run = spice.run(CASES / "write_transient.sp", params={"data": bit, "level": level}, expect=["start_v", "end_v"])
        sign = 1 if bit == 0 else -1
        assert sign * run.figures["start_v"] > 0.8 * VDD, f"writing {bit} at WL = {level} V did not start from the old value"
        return sign * run.figures["end_v"] < 0

    with concurrent.futures.ThreadPoolExecutor(max_workers=3) as pool:
        outcomes = list(pool.map(written, cases))
    for (bit, level, expected), outcome in zip(cases, outcomes):
        say(f"  writing {bit} with WL held at {level:.3f} V: {'written' if outcome else 'not written'}")
        assert outcome == expected


def test_write_margin_is_the_worse_direction(write_figures):
    say("write: wm_mv is the smaller of wm0_mv and wm1_mv")
    assert write_figures["wm_mv"] == min(write_figures["wm0_mv"], write_figures["wm1_mv"])


# Decks and netlists that must fail

def test_write_from_the_wrong_state_fails(cell_netlist):
    say("write: a sweep that starts at the new value must fail the run")
    sim = signoff_sim("write_wrong_start", ["write_wrong_start"], config="tests/cases/p10t_sky130_cases.toml")
    assert sim.status != 0
    assert "does not hold the old value" in sim.output
    log = (sim.run("write_wrong_start") / "run.log").read_text()
    assert re.search(r"(?m)^wm0_start_mv = -", log)
    assert not re.search(r"(?m)^wm0?_mv =", log)


def test_read_without_a_pull_down_fails(cell_netlist):
    say("read: the cell without MN3 can't hold Q at 0, so the read current must fail the run")
    sim = signoff_sim("read_without_mn3", ["read"], netlist=CASES / "p10t_without_mn3.spice")
    figures = sim.figures("read")
    say(f"  iread_node_mv = {figures.get('iread_node_mv')}")
    assert sim.status != 0 and "rises to VDD/2 or more" in sim.output
    assert figures["iread_node_mv"] >= VDD / 2 * 1e3
    assert "iread_ua" not in figures


# Listed miss scavolt:miss:write_without_mn4. Without MN4, PM4 alone writes 0 once WLB falls to
# about 0.21 V, because the assist has already cut PM1 off from VDD, so wm_mv stays at +212 mV at tt.
@pytest.mark.xfail(strict=True, reason="listed miss scavolt:miss:write_without_mn4: wm_mv is +211.95 mV at tt")
def test_write_without_mn4_prints_a_negative_margin(cell_netlist):
    say("write: the cell without MN4 must print a negative wm_mv, without a crash")
    sim = signoff_sim("write_without_mn4", ["write"], netlist=CASES / "p10t_without_mn4.spice")
    figures = sim.figures("write")
    say(f"  wm0_mv = {figures.get('wm0_mv')}, wm1_mv = {figures.get('wm1_mv')}")
    assert figures["wm_mv"] < 0


def test_write_without_the_write_gate_never_flips_to_0(cell_netlist):
    say("write: the cell without MN4 and PM4 must print VDD minus 1.8 V for writing 0")
    sim = signoff_sim("write_without_write_gate", ["write"], netlist=CASES / "p10t_without_write_gate.spice")
    figures = sim.figures("write")
    say(f"  wm0_mv = {figures.get('wm0_mv')}, wm1_mv = {figures.get('wm1_mv')}")
    assert sim.status != 0 and "row wm, missed" in sim.output
    assert figures["wm0_mv"] == pytest.approx((VDD - 1.8) * 1e3, abs=1e-3)
    assert figures["wm_mv"] == figures["wm0_mv"]


# Rendered against typed decks

# Figures in mV must agree within 0.1 mV and every other figure within 0.1 %
SAME_MV = 0.1
SAME_SHARE = 1e-3


def differences(typed, rendered):
    """Figures of two runs that differ by more than SAME_MV or SAME_SHARE, and figures that one run lacks."""
    found = [f"{name} only in {'the typed' if name in typed else 'the rendered'} run"
             for name in sorted(set(typed) ^ set(rendered))]
    for name in sorted(set(typed) & set(rendered)):
        gap = abs(typed[name] - rendered[name])
        if gap > (SAME_MV if name.endswith("_mv") else SAME_SHARE * abs(typed[name])):
            found.append(f"{name}: {typed[name]:.6g} typed, {rendered[name]:.6g} rendered")
    return found


@pytest.mark.parametrize("typed, rendered, missed", [
    ({"hsnm_mv": 264.32}, {"hsnm_mv": 264.41}, False), ({"hsnm_mv": 264.42}, {"hsnm_mv": 264.32}, True),
    ({"leak0_pa": 15.0}, {"leak0_pa": 15.0149}, False), ({"leak0_pa": 15.0151}, {"leak0_pa": 15.0}, True),
    ({"iread_ua": 6.0, "wm_mv": 300.0}, {"iread_ua": 6.0}, True)])
def test_differences_just_past_their_limits(typed, rendered, missed):
    say(f"rendered against typed: {typed} and {rendered}")
    assert bool(differences(typed, rendered)) == missed


@pytest.mark.parametrize("config, kit", [("tests/cases/p10t_sky130_cases.toml", "sky130A"),
                                         ("tests/cases/p10t_sg13g2_cases.toml", "ihp-sg13g2")])
def test_rendered_decks_give_the_typed_figures(config, kit):
    say(f"{kit} at tt: the four rendered decks against the typed decks that they replace")
    if not (ROOT / "build" / kit / "netlist" / "p10t.spice").is_file():
        netlist.build("p10t", kit)
    names = ["hold", "read", "write", "standby"]
    sim = signoff_sim(f"typed_{kit}", names + [f"typed_{name}" for name in names], config=config, cores=4)
    for name in names:
        typed, rendered = sim.figures(f"typed_{name}"), sim.figures(name)
        say(f"  {name}: {len(rendered)} figures, " + ", ".join(f"{key} {rendered[key]:.6g}" for key in sorted(rendered)))
        assert typed and differences(typed, rendered) == []


# Cell descriptions

def damaged(project, old, new):
    path = project / "cells" / "p10t.toml"
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    return path


@pytest.mark.parametrize("old, new, message, line", [
    ('RWL = "0"\nBL = "vdd"\nRBL = "vdd"\n\n[control.read]', 'BL = "vdd"\nRBL = "vdd"\n\n[control.read]',
     r"\[control.hold\] gives no level of RWL", "[control.hold]"),
    ('RWL = "vdd"', 'RWL = "high"', "'high' is no level", 'RWL = "high"'),
    ('[control.hold]\nWL = "0"\nWLB = "vdd"', '[control.hold]\nWL = "0"\nWLB = "data"', "only a write carries data",
     'WLB = "data"'),
    ('read_node = "Q"', 'read_node = "NRD"', "key 'read_node'", 'read_node = "NRD"'),
    ('wordline = "WL"', 'wordline = "BL"', "key 'wordline'", 'wordline = "BL"'),
])
def test_bad_description_names_its_file_and_line(project, old, new, message, line):
    say(f"cells/p10t.toml with {new.splitlines()[-1]!r}: {message}")
    path = damaged(project, old, new)
    number = path.read_text().split("\n").index(line) + 1
    with pytest.raises(InputError, match=message) as caught:
        cells.description("p10t", project)
    assert f"{path}:{number}:" in str(caught.value)


def test_rendering_a_bad_description_writes_nothing(project):
    say("benches.build on a description without a level: an error, and no deck written")
    shutil.copytree(BENCHES, project / "benches")
    damaged(project, 'RWL = "0"\nBL = "data"', 'BL = "data"')
    with pytest.raises(InputError, match="gives no level of RWL"):
        benches.build("p10t", project)
    assert not (project / "build" / "benches").exists()


def test_missing_template_fails(project):
    say("benches.render of a bench with no template")
    shutil.copytree(BENCHES, project / "benches")
    with pytest.raises(InputError, match="bench template not found"):
        benches.render("p10t", "nosuchbench", project)


# Leakage balance

# The leakage that the sources at VDD deliver to a copy must return through its sources at 0 V. The two
# sums agreed within 2 parts per million at tt and ff (run of signoff sim standby --schematic), so 0.1 %
# leaves room for the solver and still catches any source that carries a thousandth of the leakage.
BALANCE = 1e-3


def balance_misses(figures):
    """Copies whose delivered leakage and returned current differ by more than BALANCE."""
    found = []
    for copy in ("0", "1"):
        names = (f"leak{copy}_pa", f"return{copy}_pa")
        missing = [name for name in names if name not in figures or not math.isfinite(figures[name])]
        if missing:
            raise AssertionError(f"the standby run printed no {', '.join(missing)}")
        delivered, returned = (figures[name] for name in names)
        if abs(delivered - returned) > BALANCE * abs(returned):
            found.append(f"holding {copy}: {delivered:.4g} pA delivered, {returned:.4g} pA returned")
    return found


@pytest.mark.parametrize("share, copy, missed", [(0.9991, "0", False), (1.0011, "0", True), (0.9989, "1", True),
                                                 (1.0009, "1", False)])
def test_balance_just_past_its_limit(share, copy, missed):
    say(f"leakage balance: the copy holding {copy} delivering {share} times what returns")
    figures = {"leak0_pa": 15.0, "return0_pa": 15.0, "leak1_pa": 10.0, "return1_pa": 10.0}
    figures[f"leak{copy}_pa"] *= share
    assert bool(balance_misses(figures)) == missed


def test_balance_without_a_figure_fails():
    say("leakage balance: a run that printed no returned current")
    with pytest.raises(AssertionError, match="return1_pa"):
        balance_misses({"leak0_pa": 15.0, "return0_pa": 15.0, "leak1_pa": 10.0})


@pytest.mark.parametrize("corner", ["tt", "ff"])
def test_leakage_balances_the_returned_current(cell_netlist, corner):
    say(f"standby at {corner}: leakage delivered by the sources at VDD against the current returned at 0 V")
    sim = signoff_sim(f"standby_balance_{corner}", ["standby"], corner=corner)
    figures = sim.figures("standby", corner)
    say(f"  holding 0: {figures.get('leak0_pa')} pA delivered, {figures.get('return0_pa')} pA returned; "
        f"holding 1: {figures.get('leak1_pa')} pA delivered, {figures.get('return1_pa')} pA returned")
    assert sim.status == 0
    assert balance_misses(figures) == []


def test_standby_without_bl_fails_the_balance(cell_netlist):
    say("standby with the BL sources left out of the sums (deliberate test bug, the fault draw's survivor)")
    target = ROOT / "build" / "cases" / "standby_without_bl.sp"
    target.parent.mkdir(parents=True, exist_ok=True)
    done = subprocess.run(["patch", "-s", "-o", str(target), str(RENDERED / "standby.sp"),
                           str(CASES / "standby_without_bl.patch")], capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    sim = signoff_sim("standby_without_bl", ["standby_without_bl"], config="tests/cases/p10t_sky130_cases.toml")
    figures = sim.figures("standby_without_bl")
    found = balance_misses(figures)
    say(f"  {'; '.join(found) or 'balanced'}")
    assert [line.split(":")[0] for line in found] == ["holding 0", "holding 1"]


# Start threshold, one resistor on Q each side of 0.8 VDD

@pytest.mark.parametrize("case, low, high", [("p10t_q_gap_079", 0.785, 0.795), ("p10t_q_gap_081", 0.805, 0.815)])
def test_gap_netlist_sits_where_it_claims(cell_netlist, case, low, high):
    say(f"hold: {case} holding 1, gap between Q and QB from an own operating-point deck")
    run = spice.run(CASES / "hold_gap.sp", netlist=CASES / f"{case}.spice", expect=["gap_ratio"])
    say(f"  gap = {run.figures['gap_ratio']:.4f} VDD")
    assert low < run.figures["gap_ratio"] < high


def test_start_just_below_the_threshold_fails(cell_netlist):
    say("write and standby: Q holding 1 only 0.79 VDD above QB must fail both runs")
    sim = signoff_sim("start_gap_079", ["write", "standby"], netlist=CASES / "p10t_q_gap_079.spice", cores=2)
    assert sim.status != 0
    write, standby = sim.figures("write"), sim.figures("standby")
    say(f"  wm0_start_mv = {write.get('wm0_start_mv')}, leak1_start_mv = {standby.get('leak1_start_mv')}")
    assert "does not hold the old value before writing 0" in sim.output
    assert "the copy that should hold 1 does not" in sim.output
    assert write["wm0_start_mv"] == pytest.approx(0.79 * VDD * 1e3, abs=3)
    assert standby["leak1_start_mv"] == pytest.approx(0.79 * VDD * 1e3, abs=3)
    assert "wm0_mv" not in write and "wm_mv" not in write and "leak1_pa" not in standby


def test_start_just_above_the_threshold_measures(cell_netlist):
    say("write and standby: Q holding 1 at 0.81 VDD above QB must pass the start check and print figures")
    sim = signoff_sim("start_gap_081", ["write", "standby"], netlist=CASES / "p10t_q_gap_081.spice", cores=2)
    write, standby = sim.figures("write"), sim.figures("standby")
    say(f"  wm0_mv = {write.get('wm0_mv')}, leak1_pa = {standby.get('leak1_pa')}")
    assert "does not hold the old value" not in sim.output and "should hold" not in sim.output
    assert "wm0_start_mv" not in write and "leak1_start_mv" not in standby
    assert math.isfinite(write["wm0_mv"]) and math.isfinite(write["wm_mv"])
    # The resistor draws about 1.1 uA from the supply, so the leakage row is missed
    assert standby["leak1_pa"] == pytest.approx(0.81 * VDD / 650e3 * 1e12, rel=0.05)


# Read current of the minimum read stack against the sized one

def test_minimum_read_stack_at_ss(cell_netlist):
    say("read: MN6 and MN1 at 0.42 um against the sized stack at ss")
    narrow = signoff_sim("read_stack_042_ss", ["read"], corner="ss", netlist=CASES / "p10t_read_stack_042.spice")
    sized = signoff_sim("read_stack_sized_ss", ["read"], corner="ss")
    assert narrow.status == 0 and sized.status == 0, narrow.output + sized.output
    small, wide = narrow.figures("read", "ss")["iread_ua"], sized.figures("read", "ss")["iread_ua"]
    say(f"  iread_ua at ss: {small:.3f} at 0.42 um, {wide:.3f} with the sized stack")
    assert 1.9 < small < 2.3
    assert wide > 2 * 1.2


# The 6T peer

SIX = ROOT / "build" / "benches" / "sram6t"
SIX_CONFIG = "signoff/sram6t_sky130.toml"


@pytest.fixture(scope="module")
def six_netlist():
    say("rendering the sram6t decks and its sky130A netlist")
    benches.build("sram6t")
    return netlist.build("sram6t", "sky130A")


def test_6t_decks_follow_its_description(six_netlist):
    say("build/benches/sram6t: BL read with both bitlines at VDD, BLB written with the inverse of the data")
    read = (SIX / "read.sp").read_text()
    assert re.findall(r"(?m)^v(?:bl|blb|wl)r? .*$", read) == [
        "vbl bl 0 {vdd}", "vblb blb 0 {vdd}", "vwl wl 0 {vdd}", "vblr blr 0 {vdd}", "vblbr blbr 0 {vdd}", "vwlr wlr 0 {vdd}"]
    assert "let iread_ua = -i(vblr) * 1e6" in read and ".nodeset v(xread.q)=0 v(xread.qb)={vdd}" in read
    assert not re.search(r"(?im)^r\w+ \S+ xread\.", read)
    write = (SIX / "write.sp").read_text()
    assert "vbl bl 0 {data*vdd}" in write and "vblb blb 0 {(1 - data)*vdd}" in write
    assert not re.search(r"(?m)^b\w+ ", write) and "foreach mode 0\n" in write
    hold = (SIX / "hold.sp").read_text()
    assert "vwl wl 0 0" in hold and "vblb blb 0 {vdd}" in hold
    standby = (SIX / "standby.sp").read_text()
    assert "let leak0 = -(i(vsupply0) + i(vbl0) + i(vblb0))" in standby
    assert "let return0 = i(vground0) + i(vwl0)" in standby
    for text in (read, write, hold, standby):
        assert len(re.findall(r"(?m)^x\w+ .* sram6t$", text)) >= 1


def test_6t_read_without_a_pull_down_fails(six_netlist):
    say("6T read: the cell without PD1 can't hold Q at 0 against BL, so the run must fail")
    sim = signoff_sim("sram6t_without_pd1", ["read"], netlist=CASES / "sram6t_without_pd1.spice", config=SIX_CONFIG)
    figures = sim.figures("read")
    say(f"  iread_node_mv = {figures.get('iread_node_mv')}")
    assert sim.status != 0 and "rises to VDD/2 or more" in sim.output
    assert figures["iread_node_mv"] >= VDD / 2 * 1e3 and "iread_ua" not in figures


def test_6t_read_current_flows_through_its_own_pull_down(six_netlist):
    say("6T read: with Q tied low by a resistor the read current rises, so the bench's own read leaves PD1 in the path")
    own = signoff_sim("sram6t_read", ["read"], netlist=six_netlist, config=SIX_CONFIG).figures("read")
    tied = signoff_sim("sram6t_q_tied_low", ["read"], netlist=CASES / "sram6t_q_tied_low.spice",
                       config=SIX_CONFIG).figures("read")
    say(f"  iread_ua {own['iread_ua']:.3f} through PD1 against {tied['iread_ua']:.3f} with Q tied low")
    assert 2 < own["iread_ua"] < 0.9 * tied["iread_ua"]


# The 8T peer

def test_8t_decks_follow_its_description():
    say("build/benches/sram8t: RBL read through the read stack with WL at 0, RWL at 0 in hold and write")
    benches.build("sram8t")
    folder = ROOT / "build" / "benches" / "sram8t"
    read = (folder / "read.sp").read_text()
    assert "vwl wl 0 0" in read and "vrwl rwl 0 {vdd}" in read and "vbl bl 0 {vdd}" in read
    assert "let iread_ua = -i(vrblr) * 1e6" in read and ".nodeset v(xread.q)=0 v(xread.qb)={vdd}" in read
    write = (folder / "write.sp").read_text()
    assert "vrwl rwl 0 0" in write and "vrbl rbl 0 {vdd}" in write and "vblb blb 0 {(1 - data)*vdd}" in write
    assert not re.search(r"(?m)^b\w+ ", write)
    standby = (folder / "standby.sp").read_text()
    assert "let leak0 = -(i(vsupply0) + i(vbl0) + i(vblb0) + i(vrbl0))" in standby
    assert "let return0 = i(vground0) + i(vwl0) + i(vrwl0)" in standby
