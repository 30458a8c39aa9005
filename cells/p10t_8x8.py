#!/usr/bin/env python3
"""P10T 8x8 array netlist writer"""

import sys
from pathlib import Path

ROWS = 8
COLUMNS = 8
ROW_LINES = ("WL", "WLB", "WLPU", "WLPD", "RWL")
COLUMN_LINES = ("BL", "RBL")


def ports():
    found = [f"{line}{column}" for line in COLUMN_LINES for column in range(COLUMNS)]
    found += [f"{line}{row}" for line in ROW_LINES for row in range(ROWS)]
    return found + ["VDD", "VSS"]


def netlist():
    lines = ["* p10t_8x8, the P10T cell tiled 8 by 8, written by cells/p10t_8x8.py; row 0 is the bottom row and",
             "* column 0 the left column, as in the layout",
             f".subckt p10t_8x8 {' '.join(ports())}"]

    # One instance for each cell, never a multiplier
    for row in range(ROWS):
        for column in range(COLUMNS):
            lines.append(f"X{row}_{column} BL{column} RBL{column} WL{row} WLB{row} WLPU{row} WLPD{row} RWL{row} "
                         "VDD VSS p10t")
    lines += [".ends p10t_8x8", ""]
    return "\n".join(lines)


if __name__ == "__main__":
    target = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).with_suffix(".spice")
    target.write_text(netlist())
    print(f"wrote {target}")
