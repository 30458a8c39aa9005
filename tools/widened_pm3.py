"""Netlists of the P10T cell with PM3 widened"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from scavolt import cells, netlist  # noqa: E402

MINIMUM = {"sky130A": 0.42, "ihp-sg13g2": 0.15}
FACTORS = {"sky130A": (1, 4, 16, 64), "ihp-sg13g2": (1, 4)}


def main():
    out = cells.ROOT / "build" / "write_assist"
    out.mkdir(parents=True, exist_ok=True)
    text = netlist.xschem_netlist("p10t", out=out)
    devices = [device[0] for device in netlist.parse(text, "cells/p10t.sch")[1]]

    # Widen PM3 from the committed sizes and put MN2 at the kit's minimum width
    for pdk, factors in FACTORS.items():
        committed = cells.sizes("p10t", pdk, devices)
        for factor in factors:
            sizes = dict(committed)
            sizes["PM3"] = (round(committed["PM3"][0] * factor, 3), committed["PM3"][1])
            sizes["MN2"] = (MINIMUM[pdk], committed["MN2"][1])
            source = f"cells/sizes/{pdk}/p10t.toml with PM3 widened {factor} times and MN2 at {MINIMUM[pdk]} um"
            path = out / f"p10t_{pdk}_pm3x{factor}.spice"
            path.write_text(netlist.render("p10t", pdk, text, sizes=sizes, source=source))
            print(f"widened_pm3: wrote {path.relative_to(cells.ROOT)}, PM3 {sizes['PM3'][0]} um", flush=True)


if __name__ == "__main__":
    main()
