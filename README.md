# scavolt

scavolt sizes, measures, draws and signs off low-voltage SRAM bitcells on two open PDKs, SKY130 (`--pdk sky130A`) and IHP SG13G2 (`--pdk ihp-sg13g2`). Its central block is the ten-transistor low-leakage P10T cell, specified at 0.9 V and 27 C. The cell is drawn as one kit-neutral xschem schematic (`cells/p10t.sch`) with the project's own nfet and pfet symbols, rendered for each kit with the kit's device names, units and the sizes in `cells/sizes/PDK/p10t.toml`, measured by the ngspice decks in `benches/`, and drawn by the project's own KLayout Python generator in `scavolt/layout/`.

## Set-up

Two commands do the whole set-up and the work.

| command | what it does |
|---|---|
| `make run` | renders the P10T netlist, draws its layout on sky130A and runs `scavolt signoff p10t --pdk sky130A`, so that its output ends with the verdict of `signoff run` |
| `make test` | builds every netlist and layout from source, runs pytest, judges every row of the specification on the schematic with `signoff sim`, and runs `signoff run` whole |

Each builds the virtual environment `.venv` from PyPI with the first `python3` on `PATH` (3.11 or newer) when it is missing or older than `pyproject.toml`, and runs everything in it, the post scripts of `signoff` too. CI runs `.ci/run`, which installs the Debian packages, prints `signoff/pending` and then calls `make test`.

## Tools

scavolt needs these tools on `PATH`: ngspice, xschem, Magic, Netgen, KLayout and `signoff`, and the kits under `$PDK_ROOT`. It imports numpy and klayout, and its tests use pytest. scipy, optuna, spicelib and jinja2 come with the commands that use them (`fit`, `size` and `views`), which are not built yet.

`signoff` is the project's sign-off, and the project needs it. It runs the kit's DRC deck (and Magic's full rules on SKY130), LVS with Magic and netgen, extraction with Magic, every specification row on the extracted netlists at the five corners, the 40-sample Monte Carlo rows at tt, and the planted faults. Only its last line SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which holds every row that is not met or not built yet. No release is cut while that list holds a row. The bench decks in `benches/` run only through `signoff sim` and `signoff run`, in the tests too. The project's own runner, `scavolt.spice`, serves only its own decks, such as the transient second opinion of the tests.

LVS on both kits is Magic and netgen through `signoff`. The specification asks for the KLayout LVS deck on SG13G2, and that deck is not run by `signoff`. The item stays open as a `tool:` row of `signoff/pending` until the kit's KLayout deck runs on the SG13G2 layouts as the stand-in check.

## Kits

Only sky130A is built. SG13G2 is not built yet: it has no sizes, no layout generator and no sign-off configuration. Today `--pdk ihp-sg13g2` is accepted as a kit name, and each command stops with a message and exit status 2. `scavolt netlist p10t --pdk ihp-sg13g2` stops because `cells/sizes/ihp-sg13g2/p10t.toml` is missing, `scavolt layout` because only sky130A has a layout generator, and `scavolt signoff` because `signoff/p10t_sg13g2.toml` does not exist. The rows `p10t_sg13g2:*` of `signoff/pending` list what is missing.

## Commands

| command | what it does |
|---|---|
| `scavolt netlist CELL --pdk P` | netlists `cells/CELL.sch` with xschem and writes `build/P/netlist/CELL.spice` |
| `scavolt layout CELL --pdk P` | draws `build/P/gds/CELL.gds` and prints the cell's area |
| `scavolt signoff CELL --pdk P` | runs `signoff run signoff/CELL_KIT.toml` for each kit named (`sky130A`, `ihp-sg13g2` or `both`), with its output and exit status passed through |
| `scavolt fit`, `size`, `margins`, `views` | not built yet, and each exits with the pending row that lists it |

A kit name that is not installed is refused before any run. A missing or garbled input stops a command with a message that names the file and the key, and a non-zero exit.

## Results

The P10T cell on sky130A is DRC and LVS clean in `signoff run signoff/p10t_sky130.toml`, and every binding row that the bitcell can be judged on is met on the schematic and after extraction. The cell misses the 10 um2 stretch row of area. `signoff run` ends with SIGNOFF OPEN, because the array's pattern row and the `write_assist_sizes` fault stay in `signoff/pending`. The page P10T on SKY130 (`doc/p10t_sky130.rst`) gives every figure at every corner and the runs that made them. The design review table is in `doc/design_review.rst`.

## CI time

`.ci/run` was timed on clean clones of main with an empty HOME on 25 December 2026, after the benches in the tests moved to `signoff sim`. With the machine's 8 cores it took 3 min 14 s, of which pytest took 75 s. Under `taskset -c 0,1` it took 6 min 43 s, of which pytest took 96 s. Each run built its virtual environment from PyPI.
