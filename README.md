# scavolt

scavolt sizes, measures, draws and signs off low-voltage SRAM bitcells on two open PDKs, SKY130 (`--pdk sky130A`) and IHP SG13G2 (`--pdk ihp-sg13g2`). Its central block is the ten-transistor low-leakage P10T cell, specified at 0.9 V and 27 C. The conventional 6T cell (`6t` on the command line, `sram6t` in files) and the 8T cell with its own read stack (`8t`, `sram8t`) are sized, drawn and signed off beside it as peers, against the same rows. The cell is drawn as one kit-neutral xschem schematic (`cells/p10t.sch`) with the project's own nfet and pfet symbols, rendered for each kit with the kit's device names, units and the sizes in `cells/sizes/PDK/p10t.toml`, measured by ngspice decks that `make` renders from the jinja2 templates in `benches/` for each cell's description (`cells/p10t.toml`), and drawn by the project's own KLayout Python generator in `scavolt/layout/`.

## Set-up

Two commands do the whole set-up and the work.

| command | what it does |
|---|---|
| `make run` | renders the P10T netlists of both kits, draws the layouts, judges the schematics with `signoff sim` (whose figures the `max_aggregation` fault reads) and runs `scavolt signoff p10t --pdk sky130A`, so that its output ends with the verdict of `signoff run` |
| `make test` | builds every netlist and layout from source, runs pytest and the project's own checks on SG13G2 (section Own checks on SG13G2), judges every row of the specification on the schematics of both kits with `signoff sim` (the peers at the five corners without samples), compares the equations with those runs (`scavolt agree`), and runs `signoff run` whole for the 6T, the 8T and the P10T on both kits, the two P10T runs together and SKY130's output last |

Each builds the virtual environment `.venv` from PyPI with Debian's Python, `/usr/bin/python3` (3.13 on a fresh machine), when it is missing or older than `pyproject.toml`, and runs everything in it, the post scripts of `signoff` too. Another Python of 3.11 or newer can be named with `make test HOST_PYTHON=PATH` once `.venv` is removed. CI runs `.ci/run`, which installs the Debian packages, `python3` and `python3-venv` among them, prints `signoff/pending` and then calls `make test`.

## Tools

scavolt needs these tools on `PATH`: ngspice, xschem, Magic, Netgen, KLayout and `signoff`, and the kits under `$PDK_ROOT`. It imports numpy, scipy, klayout, optuna (the search of `scavolt size`) and jinja2 (the bench templates), and its tests use pytest. spicelib is not used: `scavolt fit` reads the text tables that ngspice's `wrdata` writes, which needs no reader of raw files.

`signoff` is the project's sign-off, and the project needs it. It runs the kit's DRC deck (and Magic's full rules on SKY130), LVS with Magic and netgen, extraction with Magic, every specification row on the extracted netlists at the five corners, the 40-sample Monte Carlo rows at tt, and the planted faults. Only its last line SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which holds every row that is not met or not built yet. No release is cut while that list holds a row. The bench decks, rendered into `build/benches/CELL/`, run only through `signoff sim` and `signoff run`, in the tests too. The project's own runner, `scavolt.spice`, serves only its own decks, such as the transient second opinion of the tests.

LVS on both kits is Magic and netgen through `signoff`. The specification asks for the KLayout LVS deck on SG13G2, and that deck is not run by `signoff`. The item stays open as a `tool:` row of `signoff/pending`, and the kit's KLayout deck is to run on the SG13G2 cell as the stand-in check.

## Kits

sky130A is built through sign-off for every cell and the P10T 8x8 array, and so are the P10T cell and its 8x8 array on SG13G2. The 6T and 8T are built on SG13G2 on the schematic: each has sizes (`cells/sizes/ihp-sg13g2/CELL.toml`), a sign-off configuration (`signoff/CELL_sg13g2.toml`) and the kit's device fits, and `make schematic` judges every row of the specification on its schematic netlist. The layout generator draws only the P10T on SG13G2, so `scavolt layout 6t --pdk ihp-sg13g2` stops with a message naming the pending row and exit status 2, and the pages P10T on SG13G2 (`doc/p10t_sg13g2.rst`) and Peer cells (`doc/peers.rst`) give the figures. Each kit's rule values sit in their own table in `scavolt/layout/rules.py`, cited by rule name. The write sweep ends at each kit's nominal device supply, which each configuration takes from its `[spice]` include (`benches/nominal_sky130.sp` and `benches/nominal_sg13g2.sp`).

## Own checks on SG13G2

The specification asks for three checks on SG13G2 that `signoff` does not make, and the project makes them with its own code. `make test` runs them on the SG13G2 `p10t` and `p10t_8x8`, and each stops with a non-zero status on a mismatch or a violation, and on an input that it can't read.

| target | command | what it checks |
|---|---|---|
| `make klayout-lvs` | `python3 -m scavolt.lvs CELL --pdk ihp-sg13g2` | LVS with the kit's KLayout deck, judged from the deck's report, in `build/ihp-sg13g2/lvs/CELL/` |
| `make sg13g2-rules` | `python3 -m scavolt.drc.lu_b GDS` | LU.b: every part of N+ Activ outside NWell within 20 um of a contacted pSD tie; prints the worst distance and where it lies |
| `make sg13g2-rules` | `python3 -m scavolt.drc.wide_metal GDS` | the space beside wide lines on Metal1 to Metal5 and TopMetal2; prints the least margin and where it lies |

The P10T on SG13G2 page, section Own checks, gives the method and the results on the cell and the array.

## Commands

| command | what it does |
|---|---|
| `scavolt benches CELL` | renders the bench decks of the cell from `benches/*.sp.j2` into `build/benches/CELL/`, all or none |
| `scavolt netlist CELL --pdk P` | netlists `cells/CELL.sch` with xschem and writes `build/P/netlist/CELL.spice` |
| `scavolt layout CELL --pdk P` | draws `build/P/gds/CELL.gds` and prints the cell's area, and for `p10t` also the 8x8 array `build/P/gds/p10t_8x8.gds`; a kit that is not installed or a cell not drawn on the kit exits with status 2 |
| `scavolt signoff CELL --pdk P` | runs `signoff run signoff/CELL_KIT.toml` for each kit named (`sky130A`, `ihp-sg13g2` or `both`), with its output and exit status passed through |
| `scavolt fit --pdk P [--corners tt,ss,ff,sf,fs] [--out DIR]` | sweeps the kit's core devices, fits the compact current equations and writes `DIR/P/CORNER.json` (default `tests/cases/fit`) |
| `scavolt agree CELL[,CELL] --pdk P [--run DIR] [--samples N] [--doc FILE]` | compares the equations' figures with the last schematic run of each cell and prints the agreement table, exits 1 on a miss that `signoff/pending` does not list |
| `scavolt size CELL --pdk P --vdd V [--spec FILE] [--sizes FILE] [--out DIR] [--cores N]` | sizes the cell on the equations with an Optuna search, checks the best candidates with `signoff sim`, and writes `cells/sizes/P/CELL.toml` (see Sizing) |
| `scavolt margins CELL --pdk P [--mc N] [--seed S] [--extracted] [--cores N] [--plots] [--beside-ci] [--out FILE]` | every figure at tt and its two worst corners, then a Monte Carlo at tt, and `build/P/margins/CELL.json` (see Margins) |
| `scavolt views` | not built yet, and exits with the pending row that lists it |

CELL is `p10t`, `6t` or `8t`, and the peers' files are named `sram6t` and `sram8t`. `make agreement-page` runs the schematic benches of every cell with 40 samples and writes the page Agreement of the equations (`doc/agreement.rst`). A kit name that is not installed is refused before any run. A missing or garbled input stops a command with a message that names the file and the key, and a non-zero exit.

## Margins

`scavolt margins` is the everyday view of a cell. It runs the four benches through `signoff sim` at the five corners, on the schematic netlist or, with `--extracted`, on the netlist that `signoff` extracts from the layout. It then runs N mismatch samples at tt (`--mc N`, 40 unless you say otherwise, 0 for none) with the seed that you give (`--seed S`, 1 by default), in which every sample is a fresh ngspice process with the kit's mismatch models. For example:

    scavolt margins p10t --pdk ihp-sg13g2 --mc 40 --seed 7

prints the runs as they go and then this table (run M1 of 26 December 2026, 13 s on six cores):

    figure   unit         tt   worst              second
    hsnm     mV        389.7   362.8 (ff)         368.8 (fs)
    rsnm     mV        389.7   362.8 (ff)         368.8 (fs)
    wm       mV        431.6   393.6 (fs)         411.6 (ff)
    power0   pW        12.05   163.8 (ff)         29.89 (fs)
    power1   pW          6.1   87.97 (ff)         13.91 (fs)
    iread    uA        18.71   12.28 (ss)         15.25 (sf)

    40 samples at tt, seed 7
    figure   unit      mean    sigma   mean-3s   mean-4s     worst  sample
    hsnm     mV      378.02     9.12    350.66    341.55    358.24  70024
    wm       mV      431.05    13.68    390.01    376.33    404.63  70038

Each figure is given at tt and at its two worst corners: the least for a margin and the read current, the greatest for the standby power, equal values in the order tt, ss, ff, sf, fs. `power0` and `power1` are the standby power holding 0 and holding 1. The samples give the hold margin and the write margin, whose benches carry the sampled rows, with their mean, sigma (over N - 1), mean less three and four sigma, and the worst sample by its number, which is the name of its run folder (`tt_sample_70024`). The command holds these statistics to the 3-sigma band that `signoff sim` writes for the same samples, within 0.01 of the figure's unit.

Every figure, corner and sample goes into `build/P/margins/CELL.json` (`CELL_extracted.json` with `--extracted`, or the file that `--out` names), which is written whole or not at all. A run that fails, a figure missing at a corner or from a sample, and a `values.csv` that can't be read each stop the command with the corner or sample named, and nothing is written. `--plots` also draws the histograms of the two sampled figures as PNG images beside the JSON file, with KLayout's layout view, and `--beside-ci` prints the 40 samples of the last `make schematic` beside the new ones.

`make mc-long` runs 500 samples of the P10T cell at tt on each kit with both options, into `build/P/margins/p10t_mc500.json` and its two PNG images, `p10t_mc500_hsnm.png` and `p10t_mc500_wm.png`. On 26 December 2026 it took 6 min 6 s on sky130A and 1 min 57 s on ihp-sg13g2 on six of the machine's eight cores, while CI ran on the other two (runs MC of the pages P10T on SKY130 and P10T on SG13G2), so well within the 30 min per kit that the plan allows on 8 cores. Mean less four sigma stays above 0 for both figures on both kits: 253.14 and 257.86 mV for HSNM and the write margin on sky130A, 346.06 and 366.09 mV on ihp-sg13g2.

## Device fits

`scavolt fit` is the base of the sizer. It sweeps the kit's core devices at each corner in one ngspice process for each device type and corner, with one thread and a run folder of its own under `build/runs/`, on a pool of worker processes as large as the cores that the command may use. It fits the compact current equations to the sweeps with scipy and writes one file for each corner, `tests/cases/fit/PDK/CORNER.json`. The files are committed, because the sizer reads them. A file is written only when every sweep and fit of the run has succeeded, so a failed run leaves the earlier files as they were.

| kit | devices | widths in um | lengths in um |
|---|---|---|---|
| sky130A | `sky130_fd_pr__nfet_01v8`, `sky130_fd_pr__pfet_01v8` | 0.42, 0.545, 0.55, 0.64, 0.84, 0.995, 1.0, 1.26, 1.68, 2.0 | 0.15, 0.18, 0.25, 0.45, and for the pfet also 0.5, 0.995 and 1.0 |
| ihp-sg13g2 | `sg13_lv_nmos`, `sg13_lv_pmos` | 0.15, 0.22, 0.3, 0.45, 0.6, 1.0, 1.5, 2.0 | 0.13, 0.2, 0.39 |

The sky130A models are binned at widths of 0.42, 0.55, 1.0 and 3.0 um and at lengths of 0.15, 0.18, 0.25, 0.5 and 1.0 um, and the bins' parameters do not join up at their edges. The ff nfet, for example, carries 15 % more current per um of width at 0.55 um than at 0.549 um (Vgs = 0.9 V, Vds = 0.05 V). The grid therefore also takes 0.545 and 0.995 um, the last widths of their bins on the kit's 5 nm grid, so that no width that can be drawn is blended across an edge. The lengths between 0.15 and 0.25 um are still blended across the edges at 0.18 and 0.25 um, which the P10T cell, at 0.15 um throughout, does not use. The pfet is swept to 1.0 um, because the 6T's pull-ups may be that long (design review P1), and 0.995 um, the last length below the edge at 1.0 um, is swept too. Lengths between 0.45 and 0.5 um are still blended across the edge at 0.5 um. Its longer lengths come after the others, so the shorter ones are fitted as before and the P10T's figures on the agreement page did not move. The fit of those 70 pfet geometries makes the refit test of sky130A take about 4 min. Each device is swept for Id against Vgs at Vds of 0.05, 0.45 and 0.9 V, for Id against Vds at Vgs of 0, 0.3, 0.45, 0.6, 0.75 and 0.9 V (the first being the off current), and for Id against Vgs at Vds of 0.05 and 0.9 V with the source 0.15, 0.3 and 0.45 V above the body. A pfet is swept with the same magnitudes and negative voltages.

The equations are an EKV interpolation between weak and strong inversion. The threshold carries DIBL, a DIBL that grows with the body bias, and the body effect, and the slope factor changes with the body bias and the gate voltage. Mobility degradation, velocity saturation with a fitted knee, channel-length modulation, a parallel edge device that carries the weak-inversion hump of short devices, and a leakage floor complete them. The floor has a part that scales with the width and a conductance across the drain junction, because ngspice puts its minimum conductance there. The parameters are fitted for each geometry of the grid. The main device's threshold is held within 0.25 V of the constant-current threshold that the geometry's gate sweeps show, and every parameter is pulled weakly towards its start (a weight of 0.001 in units of its range). Without these the main and edge devices could swap roles, and the fit had two answers of nearly equal cost: Python 3.11 (numpy 2.4.6, scipy 1.17.1) and 3.13 (numpy 2.5.5, scipy 1.18.1) fitted the same sweeps up to 3.97 % apart at a point. With them the two fit every corner of both kits within 0.43 % of each other (the sky130A pfet at ff), and `test_refit_of_one_corner_matches_the_committed_file` holds a refit of tt within 1 % of the committed currents at every swept point, and each region's worst residual within one point. A current 1 % off moves a trip point by about 0.35 mV. The committed files were written with Debian's Python 3.13. Between grid geometries `scavolt.compact` evaluates the current of each of the four neighbouring geometries, scaled to the device's width and length, and takes their weighted geometric mean, with weights by log width and by inverse length. Within one model bin the kit's current is smooth in width, so the blend follows it. A blend across the edge at 0.55 um does not, and before 0.545 um was swept it put the read current at ff 11.3 % above ngspice with MN1 at 0.54 um, where the equations are now 0.8 % above. Blending the parameters instead gave currents that fell with width between 0.42 and 0.55 um on the ss nfet, because neighbouring fits trade one parameter against another. The fit minimises the log of the current ratio in weak inversion and the relative error of the current in moderate and strong inversion. Mismatch is a table of threshold sigma and current-factor sigma over the same grid, from 40 draws at each geometry with the kit's mismatch models (seed 11). The threshold is read at a constant current of 10 nA times W/L at |Vds| = 0.05 V, and the current factor from the current at |Vgs| = 0.9 V once the threshold shift is taken out along the mean curve.

### Regions and bounds

Each point of a sweep belongs to one region, by its gate voltage against the point's own threshold at 100 nA times W/L, read off the gate sweeps at its drain and body voltages. A fit file records the worst relative residual of each region and the bound that it is held to.

| region | points | bound | reason |
|---|---|---|---|
| off | Vgs = 0 | 50 % | Leakage binds far from its limit, at 15 pA against 200 pA at tt on the P10T cell (run S1 of the P10T on SKY130 page). The agreement table shows it as information only. |
| weak | more than 0.1 V below threshold | 30 % | A hold butterfly at 0.9 V is drawn by devices in weak and moderate inversion. An error of 30 % in one current moves a trip point by n Ut ln 1.3, about 10 mV, which is 3 % of a 300 mV margin, or 6 % when both devices of an inverter err apart. |
| moderate | within 0.1 V of threshold | 20 % | As for weak inversion, 20 % moves a trip point by about 7 mV. |
| strong | more than 0.1 V above threshold | 15 % | The write flip is set by the write gate against the pull-up in strong inversion, where the flip level moves by about half the current's error times the overdrive. 15 % at 0.4 V of overdrive is 30 mV, under 10 % of the write margin. |

So with every residual inside its bound the equations' figures lie within about 10 % of ngspice, inside the 15 % agreement that the sizer must meet. Where a fit passes a bound the tests list it as a miss in `signoff/pending`.

### Results

The P10T cell on sky130A is DRC and LVS clean in `signoff run signoff/p10t_sky130.toml`, and every binding row that the bitcell can be judged on is met on the schematic and after extraction. The sizes come from `scavolt size`, and the cell misses the 10 um2 stretch row of area at 11.111 um2. So is its 8x8 array, `p10t_8x8` (711.110 um2), whose pattern test of 256 reads gives no wrong bit at any of the five corners on the schematic and after extraction, and which the planted fault `q_qb_short_pattern` fails. `signoff run` ends with SIGNOFF OPEN, because the `write_assist_sizes` fault stays in `signoff/pending`. The P10T on SKY130 page, section The 8x8 array, gives the slot of the test (9.25 ns), the delays that set it and the time of one extracted array transient (172 s). On ihp-sg13g2 the P10T cell (14.569 um2, sized by `scavolt size`) and its 8x8 array (932.448 um2) are DRC and LVS clean in `signoff run signoff/p10t_sg13g2.toml`, and every binding row is met on the schematic and after extraction, the pattern test with no wrong bit at the five corners among them. The SG13G2 cell carries two supply straps in Metal3, without which the extracted array's rails meet only through the wells and the pattern test fails. That run too ends with SIGNOFF OPEN for the `write_assist_sizes` fault alone (the P10T on SG13G2 page). The equations agree with ngspice within 1 % on HSNM, RSNM and write margin at every corner of both kits. The agreement table also judges the two Monte Carlo rows at tt: mean less three sigma within 15 %, and sigma within two standard errors of the 40 samples and the 1000 draws together, which is 23.1 %, so that a factor of 2 in the mismatch fails on its own. Each figure is judged once, and the terminal table, the page and the exit status print that one verdict. The sigma errors are 8.6 % on HSNM and 14.9 % on the write margin on sky130A, and 16.1 % and 6.6 % on ihp-sg13g2 at the sized cell (`make agreement-page`, 26 December 2026). The 6T and the 8T on sky130A end `signoff run` with SIGNOFF PASS, at 8.448 and 9.511 um2: each is DRC and LVS clean and meets every row after extraction, the write margin binding at 210.53 mV at fs (runs E6 and E8 of the Peer cells page). On ihp-sg13g2 both meet every row on the schematic, and their `signoff run` ends with SIGNOFF OPEN because they have no layout. The page Peer cells (`doc/peers.rst`) sets the three cells side by side. The P10T's read margin is 2.6 times the 6T's on sky130A, as the 8T's is, and its write margin 105 mV higher than either peer's. Its standby power is not the lowest: on sky130A the 6T draws the least at every corner and state but sf holding 1. On ihp-sg13g2, at the widths that `scavolt size` chose, the P10T draws the most of the three at every corner and state but fs holding 1, and twice its earlier leakage holding 1 at tt, because the sizer widened devices at no cost in area to raise the least margin of the leakage rows at ff (the P10T on SG13G2 page, section Sizes). The pages P10T on SKY130 (`doc/p10t_sky130.rst`), P10T on SG13G2 (`doc/p10t_sg13g2.rst`) and Agreement of the equations (`doc/agreement.rst`) give every figure and the runs that made them. The design review table is in `doc/design_review.rst`.

## Equations

`scavolt.evaluate` computes every figure of a cell from the fits without ngspice. It reads the devices (type, terminals, width and length) from the cell's rendered schematic netlist and the levels from its description, so the same code serves any cell. The inner nets are solved by Newton's method on the compact currents, vectorised over sweep points and mismatch draws. A solve that does not converge raises an error and returns no value. The butterflies force one stored node and solve the rest. The write margin is the wordline level at which no stable state with the old value is left, found by bisection in 11 steps. Leakage is summed over the sources at VDD at each stable hold state, and the read current is taken at the cell's own state with the read node at 0. The fitted junction conductance is placed from each drain and source to the device's body, as ngspice places its minimum conductance, so every current is continuous where a device's drain and source meet. Until 25 December 2026 it was carried through the channel, which put the leakage holding 1 18.7 % below ngspice at tt on sky130A and let the state holding 1 sit on a jump of the current at Q = VDD (the Agreement of the equations page, section Changes to the equations).

On the P10T cell the generic evaluator agrees with the hand-written one that it replaced within 0.03 % at the five corners of both kits (the read current at fs on sky130A, 1.8894 against 1.8888 uA, now taken at the cell's own state). `tools/evaluator_speed.py` times all figures of the cell at tt on sky130A, five calls of the equations against two runs of `signoff sim ... hold read write standby --corner tt --samples 0 -j 1`. On 25 December 2026 it gave 51.3 ms against 6.24 s, 122 times faster, where at least 100 times is asked. The junction branches that conduct to the body add about 7 %: in one sitting later that day the evaluator gave 52.5 ms against 5.65 s, 108 times faster, and the code before them 48.9 ms against 5.86 s, 120 times. With the 6T added, `tools/evaluator_speed.py 6t` gave 91.3 ms against 3.77 s, 41 times, because the 6T's six devices simulate quickly in ngspice while the bisection of its write margin still takes two thirds of the equations' time. In the same sitting the P10T gave 84, 108 and 89 times in three runs. Both fall short of the plan's 100 times, and `signoff/pending` lists that as `scavolt:miss:evaluator_speed`.

## Sizing

`scavolt size p10t --pdk sky130A --vdd 0.9` sizes the P10T cell against `spec/bitcell.toml`. That file holds one target for each row of the locked specification, with the row's corners and stretch flag, the equations' measured error for each row and corner, and the search space of each kit. Each target is the locked limit moved by that error in its strict direction, so a lower bound rises and an upper bound falls, and a row or corner without a measured error is guarded by 15 %. The two Monte Carlo rows must reach a mean less three sigma of at least 0.75 sigma. A target looser than its locked limit is refused, and a test holds every target to the lock.

The sizer works in three steps.

1. The equations give a start. Every device begins at its least width, and the device whose next step of 0.05 um buys the most of the missing margin for its area is widened until every binding target holds. After that a device is still widened where that costs no area and raises the least margin, because the layout often leaves room in a strip that another device sets.
2. Optuna's TPE sampler, with the file's seed and after the file's count of random start-up trials, searches the widths (and the lengths that the file lets vary) on the kit's 5 nm grid, in batches whose trials run on a pool of worker processes. The start is the first trial. The first objective is the area that the layout generator computes for the sizes, and the second is the least margin over the predicted rows, so stretch rows weigh only where areas are equal and never reject a trial. A trial must meet every binding target at its worst corner, found by `worst()` over the row's own corners, and its equations' Monte Carlo must meet the sigma target.
3. The best three candidates are rendered into `build/size/PDK/CELL/roundR/candidateK/` and simulated with `signoff sim ... --schematic --samples 0` at the five corners. The best one that signoff reports as meeting every binding row then runs the 40 samples at tt, where its mean less three sigma must also reach 0.75 sigma. That candidate is written to the sizes file, whole, with a reason for each device from the equations one step either side of its size. Where none passes, the targets move by the errors just seen and the search runs again, at most three times. The sizer then prints the best candidate and its misses, writes nothing and exits with status 1.

The sizer prints every trial and every run of `signoff sim` as it goes, and at the end the agreement table of the chosen size, with the predicted and simulated mean and sigma of the Monte Carlo. `build/size/PDK/CELL/report.txt` keeps the same table. `scavolt size p10t --pdk ihp-sg13g2 --vdd 0.9` sizes the P10T on SG13G2 with the areas of that kit's generator (the P10T on SG13G2 page, section Sizes). The generator draws no 6T or 8T on SG13G2 yet, so `scavolt size 6t --pdk ihp-sg13g2` stops with exit status 2, and `signoff/pending` lists it.

The sizer reads the devices of any cell from its schematic netlist and the search space from `spec/bitcell.toml`, so the 6T needs no code of its own. A target can name the cells that it applies to (`cells = ["p10t"]` for the pattern row of the array), and the area target's figure `cell.area_um2` stands for the area of the cell being sized. The measured errors are kept for each cell and kit (`[error.CELL.PDK]`). In the search space a device may take the size of another (`PU2 = { same = "PU1" }`), so a symmetric cell stays symmetric, and a length given as a range is searched and stepped by the start as a width is. The package `scavolt/size/` holds the targets and their lock check (`spec.py`), the trials and the Optuna search (`search.py`), the ngspice check (`check.py`) and the writer (`write.py`).

The committed sizes of the P10T cell on sky130A come from `scavolt size p10t --pdk sky130A --vdd 0.9` on 25 December 2026, run on the equations whose junctions conduct to the body and whose grid takes 0.545 and 0.995 um. It took 1 min 45 s on the machine's 8 cores (run Z3 of the page P10T on SKY130), with 96 trials in one round and 157 evaluations of the equations, and widened MN6 from 0.47 to 0.52 um at no cost in area. Once the guard bands had been measured again on the new agreement page, the same command wrote the same file, byte for byte, in 1 min 54 s (run Z4). The sizes before, with MN6 at 0.47 um, came from runs Z1 (6 min 21 s) and Z2 (5 min 43 s on a clean clone of commit 311ff36) of the same command on the earlier equations and evaluator. That page compares the result with the sizes that run Z1 replaced.

The sizes of the 6T on sky130A come from `scavolt size 6t --pdk sky130A --vdd 0.9`. The write margin at fs binds: the pull-ups are lengthened to 0.55 um, just past where the layout begins to grow, and the access devices are widened to 0.62 um, for 8.448 um2 and 210.53 mV at fs in ngspice. The last run of the command took 75 s on 8 cores, with 96 trials in one round and 153 evaluations of the equations, and wrote the same file as the run before it (runs Z6-1 to Z6-4 of the Peer cells page). `scavolt size 8t --pdk sky130A --vdd 0.9` arrives at the 6T's core and a minimum read stack, 9.511 um2, in 81 s on 8 cores with 96 trials and 181 evaluations (run Z8-3). The SG13G2 sizes of both peers were chosen by reasoning on the equations, because that kit's generator draws the P10T only, and each device's reason is in its sizes file.

## CI time

`.ci/run` was timed on clean clones of main with an empty HOME on 25 December 2026, after the sizer and its tests were added. With the machine's 8 cores it took 14 min 13 s at commit 4c830f3, of which pytest took 8 min 0 s. Under `taskset -c 0,1` it took 18 min 26 s at commit 63fd899, of which pytest took 7 min 24 s. At commit 311ff36, with the sizer's sizes committed, it took 12 min 55 s on 8 cores, of which pytest took 7 min 41 s (301 passed, 9 expected failures). The sizer's tests run their searches on two worker processes whatever the machine has, so pytest takes about as long on both. Each run built its virtual environment from PyPI. With Debian's Python 3.13 building the environment, the leakage balance and the Monte Carlo sigma judged, it took 11 min 19 s on 8 cores at commit d5fc178, of which pytest took 6 min 46 s (319 passed, 9 expected failures). With the bench templates and their typed-deck comparison added, it took 14 min 59 s under `taskset -c 0,1` at commit f08370c, of which pytest took 6 min 48 s (337 passed, 9 expected failures). With the generic evaluator, whose speed shortens the sizer's tests, it took 5 min 55 s on 8 cores at commit 1c26743, of which pytest took 3 min 31 s (353 passed, 9 expected failures). With the junctions at the body, the grid widths inside the kit's bins and their tests, it took 6 min 18 s on 8 cores at commit 97a11a9, of which pytest took 3 min 51 s (364 passed, 9 expected failures). Under `taskset -c 0,1` it took 10 min 0 s at commit da8236a, of which pytest took 3 min 54 s (368 passed, 9 expected failures). With the 6T peer, whose schematics are judged at the five corners without samples and whose two configurations run `signoff run` whole, and with the sky130A pfet swept to 1.0 um, it took 10 min 13 s on 8 cores at commit 19b7044, of which pytest took 7 min 4 s (403 passed, 9 expected failures), while the runs of another layout on four of the cores shared the machine. Under `taskset -c 0,1` it took 15 min 8 s at commit 6840d19, of which pytest took 7 min 10 s (402 passed, 9 expected failures). The refit of the sky130A tt fit in `test_refit_of_one_corner_matches_the_committed_file` takes about 4 min of that, because the 70 pfet geometries are fitted one after another in one process. With the 8T peer added, it took 10 min 47 s on 8 cores at commit 5e57522, of which pytest took 7 min 13 s (425 passed, 9 expected failures), and 17 min 57 s under `taskset -c 0,1` at the same commit, of which pytest took 7 min 44 s, while the runs of `scavolt margins` used four of the other cores. With the P10T 8x8 array, whose pattern row `make schematic` judges on the schematic array and `signoff run` on the extracted array at the five corners, with the `q_qb_short_pattern` fault running it again, it took 26 min 36 s on 8 cores at commit beab735, of which pytest took 7 min 19 s (514 passed, 9 expected failures), the pattern row of `signoff run` 213 s with the rest of its rows, and its five faults 771 s, since the pattern fault runs its five extracted array transients one after another. Under `taskset -c 0,1` it took 37 min 25 s at the same commit, of which pytest took 7 min 4 s (514 passed, 9 expected failures), while another clone's CI ran on the other six cores, so it stays within the 60 min that CI is allowed on 2 cores. The docs-only commit b87088e that followed took 26 min 8 s under `taskset -c 2-7` beside it. With the P10T cell drawn and signed off on SG13G2, its three layout faults and their second `signoff run`, it took 28 min 26 s on 8 cores at commit 3079cbf, of which pytest took 7 min 17 s (541 passed, 9 expected failures). With the SG13G2 cell sized, its 8x8 array signed off with its pattern row at the five corners, the project's own SG13G2 checks and the two P10T runs of `signoff run` made together, it took 28 min 52 s on 8 cores at commit 246166c, of which pytest took 7 min 8 s (658 passed, 9 expected failures); the SG13G2 run took 332 s for its rows and 13 s for its faults, beside the SKY130 run's 287 s and 780 s. Under `taskset -c 0,1` it took 50 min 43 s at commit 091c0d3, which only shares the command line of the two rule scripts over 246166c, of which pytest took 7 min 27 s (658 passed, 9 expected failures); there the SG13G2 run took 1391 s for its rows and the SKY130 run 1209 s and 843 s, side by side on the two cores. That stays within the 60 min that CI is allowed on 2 cores. The SG13G2 pattern fault is no CI entry, because its five extracted array transients, of which the one at ss had not ended after 11 min on eight cores under the short (run E1 of the P10T on SG13G2 page), would take it past that limit (design review R10).
