"""Schedule of the array's pattern test"""

import dataclasses

ROWS = 8
COLUMNS = 8

# Slot fractions: the assist lines lead and trail the write gate, and the precharge ends before the read line rises
ASSIST_ON, GATE_ON, GATE_OFF, ASSIST_OFF, DATA_OFF = 0.05, 0.10, 0.75, 0.80, 0.90
PRECHARGE_OFF, READ_ON, JUDGE, READ_OFF = 0.30, 0.35, 0.85, 0.90
EDGE = 0.005

# Slot and time steps of the transient, in ns: the timing run steps finer, since it interpolates its crossings
SLOT_NS = 9.25
STEP_NS = 2.0
TIMING_STEP_NS = 0.5


@dataclasses.dataclass(frozen=True)
class Operation:
    """One slot: a write of bits into a row, a read of a row with the bits expected, or a rest."""

    kind: str
    row: int = 0
    bits: tuple = ()
    cycle: int = 0


def checkerboard(row, inverse=False):
    return tuple((row + column + int(inverse)) % 2 for column in range(COLUMNS))


def schedule():
    """Four slots a cycle over 16 cycles.

    Cycles 0 to 7 take row c: they write the inverse of the checkerboard, read it, write the checkerboard and
    read it. Cycles 8 to 15 take row c - 8: they read the checkerboard that the row has held since, write the
    inverse and read it, and rest for the fourth slot."""
    found = []
    for cycle in range(ROWS):
        inverse, board = checkerboard(cycle, True), checkerboard(cycle)
        found += [Operation("write", cycle, inverse, cycle), Operation("read", cycle, inverse, cycle),
                  Operation("write", cycle, board, cycle), Operation("read", cycle, board, cycle)]
    for cycle in range(ROWS, 2 * ROWS):
        row = cycle - ROWS
        inverse, board = checkerboard(row, True), checkerboard(row)
        found += [Operation("read", row, board, cycle), Operation("write", row, inverse, cycle),
                  Operation("read", row, inverse, cycle), Operation("rest", cycle=cycle)]
    return found


def column_level(cell, port, bit):
    """Level of a column line in a write of bit: vdd or 0, or None where the line does not carry data."""
    level = cell["control"]["write"][port]
    if level == "data":
        return "vdd" if bit else "0"
    if level == "notdata":
        return "0" if bit else "vdd"
    return None


def waveforms(cell, operations):
    """PWL points (time in slots, level name) of every driven line of the array.

    Each row line sits at its hold level and moves to its write or read level in its row's slots. A column
    line carries the data of a write and its hold level otherwise. The precharge gate pc is low, so the
    pfets conduct, at the start of every read slot, and high elsewhere."""
    control = cell["control"]
    hold, write, read = control["hold"], control["write"], control["read"]
    assist = set(cell.get("assist", []))
    lines = {f"{port}{row}": [(0.0, hold[port])] for row in range(ROWS) for port in cell["rows"]}
    lines |= {f"{port}{column}": [(0.0, hold[port])] for column in range(COLUMNS) for port in cell["columns"]
              if port != cell["read_bitline"]}
    lines["pc"] = [(0.0, "vdd")]

    for start, operation in enumerate(operations):
        if operation.kind == "write":
            for port in cell["rows"]:
                if write[port] != hold[port]:
                    on, off = (ASSIST_ON, ASSIST_OFF) if port in assist else (GATE_ON, GATE_OFF)
                    lines[f"{port}{operation.row}"] += pulse(start, on, off, hold[port], write[port])
            for column, bit in enumerate(operation.bits):
                for port in cell["columns"]:
                    level = column_level(cell, port, bit)
                    if port != cell["read_bitline"] and level is not None and level != hold[port]:
                        lines[f"{port}{column}"] += pulse(start, EDGE, DATA_OFF, hold[port], level)
        elif operation.kind == "read":
            lines["pc"] += pulse(start, EDGE, PRECHARGE_OFF, "vdd", "0")
            for port in cell["rows"]:
                if read[port] != hold[port]:
                    lines[f"{port}{operation.row}"] += pulse(start, READ_ON, READ_OFF, hold[port], read[port])
    return lines


def pulse(start, on, off, low, high):
    """Points of a pulse from level low to high between two fractions of the slot that begins at start."""
    return [(start + on, low), (start + on + EDGE, high), (start + off, high), (start + off + EDGE, low)]


def reads(operations):
    """(number, row, column, expected bit, slot) of every judged read, in the order of the slots."""
    found = []
    for slot, operation in enumerate(operations):
        if operation.kind == "read":
            for column, bit in enumerate(operation.bits):
                found.append((len(found), operation.row, column, bit, slot))
    return found


def flips(operations):
    """(number, row, column, bit, slot) of every write that changes the bit that its cell holds from a known one."""
    held, found = {}, []
    for slot, operation in enumerate(operations):
        if operation.kind != "write":
            continue
        for column, bit in enumerate(operation.bits):
            place = (operation.row, column)
            if place in held and held[place] != bit:
                found.append((len(found), operation.row, column, bit, slot))
            held[place] = bit
    return found
