"""The array's pattern test"""

import re

import pytest

from conftest import ROOT, load_script, say
from scavolt import benches, cells, pattern

BENCHES = ROOT / "benches"


delays = load_script(BENCHES / "pattern_delays.py")


# The schedule

def test_every_cell_is_written_both_ways_and_read_in_both_states():
    say("schedule: each of the 64 cells flips 0 to 1 and 1 to 0, and is read holding 0 and holding 1")
    operations = pattern.schedule()
    assert len(operations) == 64 and len(pattern.reads(operations)) == 256
    flipped = {}
    for _, row, column, bit, _ in pattern.flips(operations):
        flipped.setdefault((row, column), set()).add(bit)
    read = {}
    for _, row, column, bit, _ in pattern.reads(operations):
        read.setdefault((row, column), set()).add(bit)
    cells_ = {(row, column) for row in range(8) for column in range(8)}
    assert set(flipped) == cells_ and all(bits == {0, 1} for bits in flipped.values())
    assert set(read) == cells_ and all(bits == {0, 1} for bits in read.values())


def test_held_checkerboard_is_read_after_every_other_row_was_written():
    say("schedule: cycles 8 to 15 first read the checkerboard that cycles 0 to 7 left")
    operations = pattern.schedule()
    for cycle in range(8, 16):
        first = operations[4 * cycle]
        assert (first.kind, first.row, first.bits) == ("read", cycle - 8, pattern.checkerboard(cycle - 8))
    assert pattern.checkerboard(3) == (1, 0, 1, 0, 1, 0, 1, 0)
    assert pattern.checkerboard(3, True) == (0, 1, 0, 1, 0, 1, 0, 1)


def test_sources_rise_in_time_and_the_assist_leads_the_gate():
    say("waveforms: every line's points rise in time; WLPU rises before WL and falls after it")
    table = cells.description("p10t")
    lines = pattern.waveforms(table, pattern.schedule())
    for name, points in lines.items():
        times = [time for time, _ in points]
        assert all(later > earlier for earlier, later in zip(times, times[1:])), name
    wl, wlpu = lines["WL3"], lines["WLPU3"]
    assert wlpu[1][0] < wl[1][0] and wlpu[4][0] > wl[4][0]
    assert [level for _, level in wl[:5]] == ["0", "0", "vdd", "vdd", "0"]
    assert "RBL0" not in lines and lines["pc"][0] == (0.0, "vdd")


def test_bitline_carries_the_data_of_its_column():
    say("waveforms: BL of a column falls in the write of a 0 and stays at VDD for a 1")
    table = cells.description("p10t")
    lines = pattern.waveforms(table, [pattern.Operation("write", 0, (0, 1) + (1,) * 6)])
    assert [level for _, level in lines["BL0"]] == ["vdd", "vdd", "0", "0", "vdd"]
    assert lines["BL1"] == [(0.0, "vdd")]


# The deck

def test_deck_judges_256_reads_against_half_vdd():
    say("build/benches/p10t/pattern.sp: 256 reads of RBL, judged against VDD/2, no initial condition")
    benches.build("p10t")
    text = (ROOT / "build" / "benches" / "p10t" / "pattern.sp").read_text()
    finds = re.findall(r"(?m)^meas tran rbl_(\d+) find v\(rbl(\d)\) at=([\d.]+)n$", text)
    assert len(finds) == 256
    checks = re.findall(r"(?m)^if rbl_(\d+) ([<>]) half$", text)
    expected = {number: bit for number, _, _, bit, _ in pattern.reads(pattern.schedule())}
    assert len(checks) == 256 and all((sign == "<") == bool(expected[int(number)]) for number, sign in checks)
    assert not re.search(r"(?im)^\.(ic|nodeset)\b", text)
    assert re.search(r"(?m)^xdut (\S+ ){58}p10t_8x8$", text)
    assert len(re.findall(r"(?m)^xprecharge\d rbl\d pc vdd vdd rbl_precharge$", text)) == 8
    assert f"tran {pattern.STEP_NS}n {64 * pattern.SLOT_NS}n" in text
    timing = (ROOT / "build" / "benches" / "p10t" / "pattern_timing.sp").read_text()
    assert f"tran {pattern.TIMING_STEP_NS}n {64 * pattern.SLOT_NS}n" in timing
    assert len(re.findall(r"(?m)^meas tran write_\d+ when v\(xdut\.x\d_\d\.q\)", timing)) == 128
    assert "xdut.x" not in text


# The delays of the post script

DECK = """pattern
meas tran read_0 when v(rbl1)=$half fall=1 td=3.5n
meas tran read_4 when v(rbl3)=$half fall=1 td=23.5n
meas tran write_0 when v(xdut.x0_0.q)=$half rise=1 td=21.0n
"""


def test_delays_against_a_hand_calculation():
    say("pattern_delays: read_0 at 4.5 ns from 3.5 ns, read_4 at 26.0 ns from 23.5 ns, write_0 at 21.3 ns")
    log = "read_0 = 4.5e-09\nread_4 = 2.6e-08\nwrite_0 = 2.13e-08\n"
    found, missing = delays.delays(DECK, log)
    assert found["read"] == pytest.approx([1.0, 2.5]) and found["write"] == pytest.approx([0.3])
    assert missing == []


def test_unmeasured_delays_are_named():
    say("pattern_delays: a read that never fell is named, not counted")
    found, missing = delays.delays(DECK, "read_4 = 2.6e-08\n")
    assert found == {"read": [pytest.approx(2.5)], "write": []} and missing == ["read_0", "write_0"]


def test_deck_without_timed_events_fails():
    with pytest.raises(ValueError, match="no timed read or write"):
        delays.delays("pattern\n.end\n", "")


def test_missing_log_fails(tmp_path, monkeypatch, capsys):
    say("pattern_delays with no run.log in the run folder")
    (tmp_path / "run.sp").write_text(DECK)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert delays.main() == 2
    assert "run.log is missing" in capsys.readouterr().err


def test_committed_array_netlist_is_its_writer_output():
    say("cells/p10t_8x8.spice against what cells/p10t_8x8.py writes")
    writer = load_script(ROOT / "cells" / "p10t_8x8.py")
    text = (ROOT / "cells" / "p10t_8x8.spice").read_text()
    assert text == writer.netlist()
    assert len(re.findall(r"(?m)^X\d_\d ", text)) == 64 and " m=" not in text.lower()
