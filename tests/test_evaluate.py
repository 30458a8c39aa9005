"""The generic evaluator"""

import json

import numpy as np
import pytest

from conftest import ROOT, say, signoff_sim
from scavolt import evaluate, netlist
from scavolt.errors import InputError

CASES = ROOT / "tests" / "cases"
PRESENT = CASES / "evaluate" / "present_p10t.json"


# Reading the netlist

def netlist_copy(root, pdk, damage):
    """The rendered P10T netlist of a kit under another root, with its XMN6 line changed."""
    evaluate.read_netlist("p10t", pdk)
    text = (ROOT / "build" / pdk / "netlist" / "p10t.spice").read_text()
    path = root / "build" / pdk / "netlist" / "p10t.spice"
    path.parent.mkdir(parents=True)
    lines = text.splitlines()
    number = next(place for place, line in enumerate(lines, 1) if line.startswith("XMN6 "))
    lines[number - 1] = damage(lines[number - 1])
    path.write_text("\n".join(lines) + "\n")
    return path, number


def test_netlist_devices_are_read():
    say("read_netlist: ten devices of the sky130A netlist, with sizes in um on both kits")
    ports, devices = evaluate.read_netlist("p10t", "sky130A")
    assert ports == ["BL", "RBL", "WL", "WLB", "WLPU", "WLPD", "RWL", "VDD", "VSS"]
    found = {device.name: device for device in devices}
    assert len(found) == 10
    assert (found["PM3"].kind, found["PM3"].drain, found["PM3"].gate, found["PM3"].source) == ("pfet", "NPU", "WLPU", "VDD")
    assert (found["MN1"].drain, found["MN1"].gate, found["MN1"].w, found["MN1"].l) == ("NRD", "QB", 0.52, 0.15)
    found = {device.name: device for device in evaluate.devices("p10t", "ihp-sg13g2")}
    assert (found["PM4"].w, found["PM4"].l) == (0.2, 0.3)


@pytest.mark.parametrize("pdk, damage, message", [
    ("sky130A", lambda line: line.replace("W=0.52", "W=0.5x2"), "W=0.5x2 is no length"),
    ("sky130A", lambda line: line.replace("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_g5v0d10v5"), "names no model"),
    ("sky130A", lambda line: line.replace(" NRD VSS ", " VSS ", 1), "needs drain, gate, source and body"),
    ("sky130A", lambda line: line.replace(" L=0.15", ""), "gives no L"),
    ("ihp-sg13g2", lambda line: line.replace("W=0.2u", "W=u"), "W=u is no length"),
])
def test_unreadable_netlist_line_names_file_and_line(tmp_path, pdk, damage, message):
    say(f"read_netlist on {pdk}: a damaged XMN6 line fails with {message!r}, its file and its line")
    path, number = netlist_copy(tmp_path, pdk, damage)
    with pytest.raises(InputError, match=message) as caught:
        evaluate.read_netlist("p10t", pdk, root=tmp_path)
    assert f"{path}:{number}:" in str(caught.value)


def test_sizes_replace_the_netlist_ones():
    say("load_cell: the caller's sizes replace the netlist's, and a size for no device fails")
    cell = evaluate.load_cell("sky130A", "tt", sizes={"MN6": (0.84, 0.18)})
    assert cell.sizes["MN6"] == (0.84, 0.18) and cell.sizes["MN1"] == (0.52, 0.15)
    with pytest.raises(InputError, match="MN9, which is no device"):
        evaluate.load_cell("sky130A", "tt", sizes={"MN9": (0.42, 0.15)})


# Solving

@pytest.mark.parametrize("node", ["Q", "QB"])
def test_solve_that_does_not_converge_raises(node):
    say(f"solve with {node} forced and one Newton iteration allowed raises, and gives no voltages")
    cell = evaluate.load_cell("sky130A", "tt")
    cell.iterations = 1
    grid = np.linspace(0.0, evaluate.VDD, 21)
    found = None
    with pytest.raises(evaluate.SolveError, match="did not converge in 1 iterations"):
        found = evaluate.forced(cell, "hold", {node: grid})
    assert found is None


def test_absurd_device_does_not_converge():
    say("solve with Q forced on a pull-up PM2 whose threshold is not a number raises")
    cell = evaluate.load_cell("sky130A", "tt")
    rows = np.flatnonzero(cell.owners == [device.name for device in cell.devices].index("PM2"))
    cell.stacked = dict(cell.stacked, vt0=cell.stacked["vt0"].copy())
    cell.stacked["vt0"][rows] = np.nan
    with pytest.raises(evaluate.SolveError), np.errstate(invalid="ignore"):
        evaluate.forced(cell, "hold", {"Q": np.linspace(0.0, evaluate.VDD, 11)})


def test_hold_is_bistable():
    say("stable_states in hold on both kits: two states, Q near 0 with QB near VDD and the reverse")
    for pdk in ("sky130A", "ihp-sg13g2"):
        states = evaluate.stable_states(evaluate.load_cell(pdk, "tt"))
        say(f"  {pdk}: " + ", ".join(f"Q = {state['Q'] * 1e3:.6f} mV, QB = {state['QB'] * 1e3:.6f} mV" for state in states))
        assert len(states) == 2
        low, high = states
        assert low["Q"] < 0.01 and low["QB"] > evaluate.VDD - 0.01
        assert high["Q"] > evaluate.VDD - 0.01 and high["QB"] < 0.01


# A point of the search space whose state holding 1 lies within a microvolt of VDD at ss
NEAR_VDD = {"PM3": (0.49, 0.15), "PM1": (1.21, 0.15), "MN3": (0.43, 0.15), "MN2": (0.575, 0.15),
            "PM2": (1.175, 0.15), "MN5": (0.925, 0.15), "MN4": (1.12, 0.15), "PM4": (0.63, 0.15),
            "MN6": (0.79, 0.15), "MN1": (0.84, 0.18)}


def test_state_near_the_end_of_the_range_is_kept():
    say("stable_states at ss on sizes whose state holding 1 lies within a microvolt of VDD: both states are found, "
        "and the leakage holding 1 is its own")
    cell = evaluate.load_cell("sky130A", "ss", NEAR_VDD)
    states = evaluate.stable_states(cell)
    zero, one = evaluate.leakage(cell, 0, states), evaluate.leakage(cell, 1, states)
    say(f"  Q = {states[-1]['Q']:.12f} V holding 1, leakage {zero * 1e12:.3f} pA holding 0, {one * 1e12:.3f} pA holding 1")
    assert len(states) == 2 and states[-1]["Q"] > evaluate.VDD - 1e-6
    assert abs(one - zero) > 0.1 * zero


def test_state_holding_1_is_a_zero_of_the_current_into_q():
    say("stable_states at ss on the same sizes: Q holding 1 is a zero of the current into Q below VDD, not the "
        "point where MN4's drain and source meet")
    cell = evaluate.load_cell("sky130A", "ss", NEAR_VDD)
    state = evaluate.stable_states(cell)[-1]
    voltages = np.array([state[net] for net in cell.nets])[:, None, None]
    place = cell.index["Q"]

    def into_q(shift):
        moved = voltages.copy()
        moved[place] += shift
        return float(evaluate.into(cell, moved, "Q")[0, 0])

    step = (evaluate.VDD - state["Q"]) / 2
    slope = (into_q(step) - into_q(-step)) / (2 * step) if step > 0 else float("nan")
    say(f"  Q = VDD less {(evaluate.VDD - state['Q']) * 1e9:.3f} nV, {into_q(0) * 1e15:.6f} fA into Q, "
        f"{slope:.3e} A/V along Q")
    assert state["Q"] < evaluate.VDD
    assert abs(into_q(0)) <= abs(slope) * evaluate.POLISH


@pytest.fixture(scope="module")
def near_vdd_standby():
    return signoff_sim("leakage_near_vdd", ["standby"], corner="ss", netlist=CASES / "p10t_hold1_at_vdd.spice")


@pytest.mark.parametrize("bit", [0, 1])
def test_leakage_near_vdd_against_ngspice(near_vdd_standby, bit):
    say(f"leakage holding {bit} at ss on the same sizes: the equations against signoff sim standby")
    simulated = near_vdd_standby.figures("standby", "ss")[f"leak{bit}_pa"]
    assert "XMN4 BL WL Q VSS sky130_fd_pr__nfet_01v8 W=1.12" in (CASES / "p10t_hold1_at_vdd.spice").read_text()
    predicted = evaluate.leakage(evaluate.load_cell("sky130A", "ss", NEAR_VDD), bit) * 1e12
    say(f"  {predicted:.3f} pA from the equations, {simulated:.3f} pA from ngspice")
    # MN4's junction at Q carries about 0.9 pA; taken through the channel it moved the figure holding 1 by 25 %
    assert predicted == pytest.approx(simulated, rel=0.05)


def test_write_sweep_moves_the_row_lines():
    say("write_levels at a wordline of 0.3 V writing 0: WL and WLPU follow it, WLB and WLPD follow VDD less it")
    cell = evaluate.load_cell("sky130A", "tt")
    found = evaluate.write_levels(cell, 0.3, 0)
    assert found == pytest.approx({"WL": 0.3, "WLB": 0.6, "WLPU": 0.3, "WLPD": 0.6, "RWL": 0.0, "BL": 0.0,
                                   "RBL": 0.9, "VDD": 0.9, "VSS": 0.0})


def test_read_current_starts_from_the_read_node_at_0():
    say("read_current at tt: the state with Q at 0 holds while RBL is read, and the current flows into RBL")
    cell = evaluate.load_cell("sky130A", "tt")
    found = evaluate.read_current(cell)
    say(f"  {found[0] * 1e6:.4f} uA")
    assert found.shape == (1,) and 1e-6 < found[0] < 1e-4


# Against the evaluator that solved the P10T's own stacks

# Figures that the equations moved on purpose after that evaluator was replaced: the junctions of a diffusion
# now drain to its body rather than through the channel, and the sky130A grid gained widths inside the kit's
# model bins. Each must lie nearer to ngspice than the figure of that evaluator.
MOVED = {("sky130A", "leak1_pa"): "standby", ("sky130A", "iread_ua"): "read"}


@pytest.mark.parametrize("pdk, corner", [("sky130A", "fs"), ("ihp-sg13g2", "tt")])
def test_figures_match_the_present_evaluator(pdk, corner):
    present = json.loads(PRESENT.read_text())
    say(f"figures on {pdk} at {corner} against {present['made_by']}")
    sizes = {name: tuple(size) for name, size in present["sizes"][pdk].items()}
    found = evaluate.figures(pdk, corner, sizes)
    benches = sorted({bench for (kit, _), bench in MOVED.items() if kit == pdk})
    simulated = {}
    if benches:
        # Simulate the sizes of the fixture, which the committed ones may since have replaced
        target = ROOT / "build" / "tests" / "present_sizes" / f"p10t_{pdk}.spice"
        target.parent.mkdir(parents=True, exist_ok=True)
        text = netlist.xschem_netlist("p10t", out=target.parent)
        target.write_text(netlist.render("p10t", pdk, text, sizes=sizes, source="the sizes of the present evaluator's figures"))
        config = f"signoff/p10t_{evaluate.find_kit(pdk).short}.toml"
        sim = signoff_sim(f"present_{pdk}_{corner}", benches, corner=corner, config=config, netlist=target)
        simulated = {name: sim.figures(bench, corner)[name] for (kit, name), bench in MOVED.items() if kit == pdk}
    for name, value in present["figures"][pdk][corner].items():
        gap = abs(found[name] - value) / abs(value)
        say(f"  {name}: {found[name]:.4f} against {value:.4f}, {100 * gap:.4f} % apart")
        if name in simulated:
            before, after = (abs(figure / simulated[name] - 1) for figure in (value, found[name]))
            say(f"    moved on purpose: {100 * after:.2f} % from ngspice's {simulated[name]:.4f}, "
                f"where that evaluator was {100 * before:.2f} % from it")
            assert after < before, name
        else:
            assert gap <= 0.005, name
