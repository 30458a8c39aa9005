# scavolt

scavolt sizes, measures, draws and signs off low-voltage SRAM bitcells on two open PDKs, SKY130 (`--pdk sky130A`) and IHP SG13G2 (`--pdk ihp-sg13g2`). Its central block is the ten-transistor low-leakage P10T cell, specified at 0.9 V and 27 C. The cell is drawn as one kit-neutral xschem schematic (`cells/p10t.sch`) with the project's own nfet and pfet symbols, rendered for each kit with the kit's device names, units and the sizes in `cells/sizes/PDK/p10t.toml`, measured by the ngspice decks in `benches/`, and drawn by the project's own KLayout Python generator in `scavolt/layout/`.

## Set-up

Two commands do the whole set-up and work.

| command | what it does |
|---|---|
| `make run` | renders the P10T netlist, draws its layout on sky130A and runs `scavolt signoff p10t --pdk sky130A` |
| `make test` | builds every netlist and layout from source, runs pytest, judges every row of the specification on the schematic with `signoff sim`, and runs `signoff run` whole |

CI runs `.ci/run`, which installs the Debian packages and a virtual environment from PyPI, prints `signoff/pending` and then calls `make test`, so that its output ends with the verdict of `signoff run`. Put the virtual environment's `bin` first on `PATH` (`python3 -m venv .venv && .venv/bin/pip install ".[test]"`) before you call either command by hand.

## Tools

scavolt needs these tools on `PATH`: ngspice, xschem, Magic, Netgen, KLayout and `signoff`, and the kits under `$PDK_ROOT`. It imports numpy and klayout, and its tests use pytest. scipy, optuna, spicelib and jinja2 come with the commands that use them (`fit`, `size` and `views`), which are not built yet.

`signoff` is the project's sign-off. It runs the kit's DRC deck (and Magic's full rules on SKY130), LVS with Magic and netgen, extraction with Magic, every specification row on the extracted netlists at the five corners, the 40-sample Monte Carlo rows at tt, and the planted faults. Only its last line SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which holds every row that is not met or not built yet. No release is cut while that list holds a row.

LVS on both kits is Magic and netgen through `signoff`. The specification asks for the KLayout LVS deck on SG13G2, and that deck is not run by `signoff`. The item stays open as a `tool:` row of `signoff/pending` until the kit's KLayout deck runs on the SG13G2 layouts as the stand-in check.

## Commands

| command | what it does |
|---|---|
| `scavolt netlist CELL --pdk P` | netlists `cells/CELL.sch` with xschem and writes `build/P/netlist/CELL.spice` |
| `scavolt layout CELL --pdk P` | draws `build/P/gds/CELL.gds` and prints the cell's area |
| `scavolt signoff CELL --pdk P` | runs `signoff run signoff/CELL_KIT.toml` for each kit named (`sky130A`, `ihp-sg13g2` or `both`), with its output and exit status passed through |
| `scavolt fit`, `size`, `margins`, `views` | not built yet, and each exits with the pending row that lists it |

A kit name that is not installed is refused before any run. A missing or garbled input stops a command with a message that names the file and the key, and a non-zero exit.

## Results

The P10T cell on sky130A is DRC and LVS clean in `signoff run signoff/p10t_sky130.toml`, and every binding row that the bitcell can be judged on is met on the schematic and after extraction. The worst figures are a hold and read margin of 264.6 mV and a write margin of 315.7 mV, both at fs, with 15.3 pA of leakage and 7.95 uA of read current at tt. The cell measures 11.396 um2, which misses the 10 um2 stretch row. `signoff run` ends with SIGNOFF OPEN, because the array's pattern row and the `write_assist_sizes` fault stay in `signoff/pending`. The page P10T on SKY130 (`doc/p10t_sky130.rst`) has every figure at every corner, the runs that made them and the faults. The design review table is in `doc/design_review.rst`.

## CI time

`.ci/run` was timed on clean clones with an empty HOME on 25 December 2026, while the P10T cell was added. With the machine's 8 cores two runs took 2 min 29 s and 4 min 8 s, the later one with one more test. Under `taskset -c 0,1` one run took 5 min 36 s, of which pytest took 63 s.
