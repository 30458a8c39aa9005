P10T on SKY130
==============

The P10T cell is measured by four ngspice decks in ``benches/``. Each deck instantiates the cell ``p10t`` by name, feeds it from ``{vdd}`` and prints its figures as ``name = number``. The decks carry no models, temperature or cells of their own. ``signoff`` supplies them for every corner and mismatch sample, and ``scavolt.spice.run`` supplies them when you run a deck from Python. The control levels follow the hold, read and write rows of the cell's control table.

.. list-table::
   :header-rows: 1
   :widths: 14 36 50

   * - Bench
     - Figures
     - Condition
   * - ``hold``
     - ``hsnm_mv``, ``hsnm0_mv``, ``hsnm1_mv``
     - WL, WLPU and RWL at 0, WLB, WLPD, BL and RBL at VDD
   * - ``read``
     - ``rsnm_mv``, ``rsnm0_mv``, ``rsnm1_mv``, ``iread_ua``
     - as hold, with RWL at VDD and RBL held at VDD by a source
   * - ``write``
     - ``wm_mv``, ``wm0_mv``, ``wm1_mv``, and ``wm_assist0_mv``, ``wm_assist1_mv``, ``wm_assist_mv`` as information
     - WL swept, WLPU with WL, WLB and WLPD at VDD minus WL, RWL at 0, RBL at VDD, BL at the new data
   * - ``standby``
     - ``leak0_pa``, ``leak1_pa``, ``power0_pw``, ``power1_pw``
     - hold, on two copies holding 0 and 1

A figure that ends in 0 or 1 belongs to the state Q = 0 or Q = 1 (for the butterflies, the lobe around that state) or to the bit being written.

Running a bench
---------------

You run a bench at one corner on the schematic netlist with ``signoff sim``. The hold and read benches need their post script, so their entries in the sign-off configuration carry it::

   [[bench]]
   name = "hold"
   deck = "benches/hold.sp"
   post = "python3 benches/snm.py hsnm"

   [[bench]]
   name = "read"
   deck = "benches/read.sp"
   post = "python3 benches/snm.py rsnm"

From Python, ``scavolt.spice.run`` writes the deck with the kit's model library and the rendered netlist into its own folder under ``build/runs/``, runs ngspice with one thread and returns the figures. A run that prints an ngspice error, meets its time-out guard or leaves out a figure named in ``expect`` raises ``scavolt.spice.RunError``.

.. code-block:: python

   from scavolt import spice
   run = spice.run("benches/hold.sp", corner="ss", post="python3 benches/snm.py hsnm", expect=["hsnm_mv"])
   print(run.figures["hsnm_mv"], run.folder)

Pass ``seed=N`` for mismatch sample N at tt, and ``netlist=PATH`` to measure another netlist of the cell.

Hold and read margins
---------------------

One copy of the cell is swept twice in one ngspice run, so both transfer curves of a Monte Carlo sample come from one cell. A 1 mOhm resistor forces Q from a swept source while the resistor to QB is 1 TOhm, and the deck records QB. The two resistors are then swapped with ``alter`` and the sweep is repeated with QB forced. Both sweeps run from 0 to VDD in steps of 1 mV, and the deck writes them to ``butterfly_q.txt`` and ``butterfly_qb.txt`` in the run's folder.

``benches/snm.py`` finds the largest square in each lobe of the butterfly by the rotated-axis method. It turns both curves by 45 degrees, takes the gap between them along the diagonal at each point of either curve, and splits the two lobes at the metastable point, where the gap changes sign. The side of the largest square is the widest gap in the lobe divided by the square root of two. The figure is the smaller lobe. Where a lobe has closed, so that the cell holds one state only, that lobe prints the closest approach of the curves as a negative side. A missing or garbled curve file, or a curve that does not fall steadily, stops the script with a message and a non-zero exit, so the run fails.

The read butterfly is the same measurement with RWL at VDD and RBL held at VDD. The read port hangs on QB only through the gate of MN1, so the read margin equals the hold margin on this cell. ``iread_ua`` is the current into RBL with Q forced to 0 by the same resistor.

Write margin
------------

The write bench sweeps WL from 0 to the nominal device supply (the parameter ``vnominal``, 1.8 V on SKY130) in steps of 1 mV. WLPU follows WL, and WLB and WLPD follow VDD minus WL, so past VDD they go below 0 V. Writing 0 and writing 1 are two DC sweeps of one copy in one run. Each starts from a ``.nodeset`` that puts the old value, the inverse of the data, on Q and QB, and the parameters are changed with ``alterparam`` and ``reset``, which keep the sample's mismatch.

Before it looks for the flip, the bench checks at WL = 0 that Q and QB are at least 0.8 VDD apart with the sign of the old value. Where they are not, it prints that gap as ``wm0_start_mv`` or ``wm1_start_mv``, prints no margin and fails the run with an ngspice error line. The flip is the first point at which Q crosses QB in the direction of the write, Q falling for a written 0 and rising for a written 1, and the margin is VDD minus WL there, interpolated between the two points beside the crossing. A cell that flips only above VDD prints a negative margin, and one that never flips prints VDD minus 1.8 V. ``wm_mv`` is the smaller of ``wm0_mv`` and ``wm1_mv``.

The assisted figures repeat both sweeps with WLPU at VDD and WLPD at 0 from the start. PM3 and MN2 are then off, so in a DC sweep only leakage holds Q. Where that leakage pulls Q to the new data before WL moves, the bench prints ``wm_assist0_start_mv`` or ``wm_assist1_start_mv`` and leaves out that margin, without failing the run. On the present sizes writing 1 under the assist is lost this way at every corner, so ``wm_assist_mv`` is not printed, and ``wm_assist0_mv`` is printed at tt, ff and fs only.

Standby leakage
---------------

Two copies of the cell, each with its own sources, sit in the hold condition, one holding 0 and one holding 1 by ``.nodeset``. The bench checks that each copy holds its state with Q and QB at least 0.8 VDD apart and fails the run otherwise. The leakage of a copy is the sum of the currents that its sources at VDD deliver (VDD, BL, RBL, WLB and WLPD), and its power is that current times VDD.

Second opinions
---------------

``tests/test_benches.py`` checks the benches against independent measurements at tt.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Check
     - Method
   * - Hold margin
     - A brute-force search over upright squares, on a grid of lower left corners with every edge sampled against both curves, is run on the same two curve files. Each lobe must agree with the bench within 2 mV, at nominal tt and at mismatch sample 5, whose lobes differ by about 70 mV.
   * - Write margin
     - A transient write ramps the row lines slowly to a WL level 20 mV below and 20 mV above each flip point and holds them for 1 us (``tests/cases/write_transient.sp``). Below the flip the cell must keep its value, and above it the cell must be written, in both directions.
   * - Wrong start
     - ``tests/cases/write_wrong_start.sp`` is the write bench with the start state inverted, and its run must fail with no margin printed.
   * - MN4 removed
     - The write bench on ``tests/cases/p10t_without_mn4.spice`` must print a negative ``wm_mv`` without a failed run.
   * - Write gate removed
     - The write bench on ``tests/cases/p10t_without_write_gate.spice``, which has neither MN4 nor PM4, must print VDD minus 1.8 V for writing 0.

Results on the schematic
------------------------

All figures were measured on the schematic netlist at 0.9 V and 27 C with the sizes in ``cells/sizes/sky130A/p10t.toml``. They come from ``make schematic``, which runs every bench at every corner of its rows and the two 40-sample rows at tt (seeds 1 to 40) in one command, and fails on a missed row::

   signoff sim signoff/p10t_sky130.toml hold read write standby --schematic

No row asks for leakage at ss, sf and fs, so those figures come from one more run::

   signoff sim signoff/p10t_sky130.toml standby --schematic --corner ss,sf,fs --samples 0

.. list-table::
   :header-rows: 1
   :widths: 22 12 12 12 12 12 18

   * - Figure
     - tt
     - ss
     - ff
     - sf
     - fs
     - Row
   * - ``hsnm_mv``
     - 370.34
     - 359.65
     - 366.48
     - 342.34
     - 264.32
     - at least 120
   * - ``hsnm0_mv``
     - 370.42
     - 359.66
     - 366.69
     - 342.52
     - 264.32
     -
   * - ``hsnm1_mv``
     - 370.34
     - 359.65
     - 366.48
     - 342.34
     - 264.81
     -
   * - ``rsnm_mv``
     - 370.34
     - 359.65
     - 366.48
     - 342.34
     - 264.32
     - at least 60
   * - ``iread_ua``
     - 8.13
     - 5.23
     - 12.59
     - 15.71
     - 3.28
     - at least 2 at tt, at ss as a stretch
   * - ``wm_mv``
     - 411.64
     - 389.62
     - 421.63
     - 371.63
     - 315.71
     - at least 200
   * - ``wm0_mv``
     - 411.64
     - 389.62
     - 421.63
     - 537.72
     - 315.71
     -
   * - ``wm1_mv``
     - 499.65
     - 520.66
     - 492.65
     - 371.63
     - 629.71
     -
   * - ``wm_assist0_mv``
     - 680.61
     - start lost (639.58)
     - 678.69
     - start lost (562.27)
     - 572.49
     - information
   * - ``wm_assist1_mv``
     - start lost (-883.88)
     - start lost (524.13)
     - start lost (-898.10)
     - start lost (597.39)
     - start lost (-899.63)
     - information
   * - ``leak0_pa``
     - 15.25
     - 5.36
     - 114.93
     - 5.71
     - 359.15
     - at most 200 at tt, at ff as a stretch
   * - ``leak1_pa``
     - 9.88
     - 4.94
     - 59.68
     - 5.03
     - 181.84
     - at most 200 at tt, at ff as a stretch
   * - ``power0_pw``
     - 13.73
     - 4.83
     - 103.44
     - 5.14
     - 323.24
     -
   * - ``power1_pw``
     - 8.90
     - 4.44
     - 53.71
     - 4.52
     - 163.66
     -

Where an assisted start is lost, the table gives the gap between Q and QB at WL = 0 in mV that the bench printed instead, which must be at least 720 mV.

Forty mismatch samples at tt (seeds 1 to 40) give these statistics.

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 20 14 14

   * - Figure
     - Mean
     - Sigma
     - Mean less 3 sigma
     - Least
     - Greatest
   * - ``hsnm_mv``
     - 344.66
     - 22.77
     - 276.35
     - 280.47
     - 381.63
   * - ``wm_mv``
     - 413.26
     - 34.89
     - 308.58
     - 357.65
     - 512.67
   * - ``wm0_mv``
     - 414.38
     - 36.09
     - 306.13
     - 357.65
     - 525.61
   * - ``wm1_mv``
     - 492.26
     - 36.51
     - 382.71
     - 382.62
     - 564.63

The worst figure of each row is below. Every row is met on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 22 22 20 36

   * - Row
     - Bound
     - Worst
     - Where
   * - hsnm
     - at least 120 mV
     - 264.32 mV
     - fs
   * - rsnm
     - at least 60 mV
     - 264.32 mV
     - fs
   * - wm
     - at least 200 mV
     - 315.71 mV
     - fs, writing 0
   * - leak_hold0
     - at most 200 pA
     - 15.25 pA
     - tt
   * - leak_hold1
     - at most 200 pA
     - 9.88 pA
     - tt
   * - iread
     - at least 2 uA
     - 8.13 uA
     - tt
   * - hsnm_mc
     - at least 0 mV
     - 276.35 mV
     - tt, mean less 3 sigma of 40 samples
   * - wm_mc
     - at least 0 mV
     - 308.58 mV
     - tt, mean less 3 sigma of 40 samples
   * - iread_ss (stretch)
     - at least 2 uA
     - 5.23 uA
     - ss
   * - leak_hold0_ff (stretch)
     - at most 200 pA
     - 114.93 pA
     - ff
   * - leak_hold1_ff (stretch)
     - at most 200 pA
     - 59.68 pA
     - ff

No row binds leakage at fs, where the cell holding 0 leaks 359.15 pA.

The test netlists give these write margins at tt. Without MN4 the cell still writes 0 through PM4 once WLB has fallen far enough, so ``wm_mv`` stays positive and the MN4 test fails. With the same netlist the wm row is missed at sf only, where ``wm_mv`` is 129.71 mV, and the other corners give 210.96 mV to 297.68 mV.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Netlist
     - ``wm0_mv``
     - ``wm1_mv``
     - ``wm_mv``
   * - ``tests/cases/p10t_without_mn4.spice``
     - 211.95
     - 499.65
     - 211.95
   * - ``tests/cases/p10t_without_write_gate.spice``
     - -900.00
     - 218.65
     - -900.00

The cell without MN4 and PM4 still prints a positive margin for writing 1, because once WLPU and WLPD have cut off the inverter that drives Q, leakage alone pulls Q up.

Layout
------

``scavolt layout p10t --pdk sky130A`` draws the cell with the project's own ``klayout.db`` primitives into ``build/sky130A/gds/p10t.gds``. No PCell or kit cell is used. Every rule value sits in one table (``scavolt/layout/rules.py``) with the name of its rule, and every position is computed from those rules and the sizes, so a change of size redraws the cell.

The cell has three diffusion strips. The pull-ups sit in the n-well in the order BL, PM4, Q, PM1, NPU, PM3, VDD, PM2, QB, the pull-downs share their gate columns below, and the read stack (MN1 on the QB gate column, then MN6) sits below the pull-downs. Q and QB cross over on two li1 tracks between the pull-up and pull-down strips. The substrate tie lies on the bottom edge under the VSS rail, and the well tie at the top right.

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - Net
     - Layer
     - Run
   * - VSS
     - met1
     - horizontal, on the bottom edge
   * - RWL, WL, WLPD, WLPU
     - met1
     - horizontal, full width, bottom to top in that order
   * - VDD
     - met1
     - horizontal, over the pull-ups
   * - WLB
     - met1
     - horizontal, at the top
   * - BL, RBL
     - met2
     - vertical, full height
   * - Q, QB
     - li1
     - labelled, no pin

Every port carries a label and a pin shape on its metal in the top cell. The cell measures 2.59 um by 4.40 um, so its area is 11.396 um2. That misses the 10 um2 stretch row of the specification, which gates nothing. Reaching it would take another floorplan.

The substrate and well ties sit just inside the cell's edges and are not shared with a mirrored neighbour yet. A mirrored 2 by 2 tile of the cell was checked with the kit's DRC deck during the layout work, and passed.

Sign-off
--------

``signoff run signoff/p10t_sky130.toml`` runs the kit's KLayout DRC deck and Magic's full rules, LVS with Magic and netgen, extraction with resistance and capacitance, every row of the specification on the extracted cell and the planted faults. It gave this result on the sizes above, in 51 s on 8 cores::

   SIGNOFF OPEN p10t_sky130 (not signed off): 4 passed; open: spec, faults; not applicable: lef, rebuilt, goals

DRC, LVS and extraction pass on ``p10t`` (6.29 fF of wiring capacitance). The array ``p10t_8x8`` has no layout yet, so it is only noted, and its pattern row stays pending. The table compares the worst figure of each row on the schematic (``make schematic``) and on the extracted cell.

.. list-table::
   :header-rows: 1
   :widths: 22 20 20 20 18

   * - Row
     - Bound
     - Schematic
     - Extracted
     - Where
   * - hsnm
     - at least 120 mV
     - 264.32 mV
     - 264.58 mV
     - fs
   * - rsnm
     - at least 60 mV
     - 264.32 mV
     - 264.58 mV
     - fs
   * - wm
     - at least 200 mV
     - 315.71 mV
     - 315.71 mV
     - fs
   * - leak_hold0
     - at most 200 pA
     - 15.25 pA
     - 15.25 pA
     - tt
   * - leak_hold1
     - at most 200 pA
     - 9.88 pA
     - 9.88 pA
     - tt
   * - iread
     - at least 2 uA
     - 8.13 uA
     - 7.95 uA
     - tt
   * - hsnm_mc
     - at least 0 mV
     - 276.35 mV
     - 278.01 mV
     - tt, 40 samples
   * - wm_mc
     - at least 0 mV
     - 308.58 mV
     - 286.08 mV
     - tt, 40 samples
   * - pattern
     - at most 0 bits
     - not built
     - not built
     - pending
   * - area (stretch)
     - at most 10 um2
     -
     - 11.396 um2
     -
   * - iread_ss (stretch)
     - at least 2 uA
     - 5.23 uA
     - 5.14 uA
     - ss
   * - leak_hold0_ff (stretch)
     - at most 200 pA
     - 114.93 pA
     - 114.93 pA
     - ff
   * - leak_hold1_ff (stretch)
     - at most 200 pA
     - 59.68 pA
     - 59.68 pA
     - ff

The write margin is a DC figure, so the extracted resistance does not move it, and the extracted cell gives the same 315.71 mV at fs. The Monte Carlo statistics differ between the two netlists because ``signoff`` draws the mismatch of each device of the netlist that it simulates, and the extracted netlist numbers its devices differently.

Faults
------

.. list-table::
   :header-rows: 1
   :widths: 22 40 14 24

   * - Fault
     - Planted as
     - Must fail
     - Result
   * - ``spacing_cut``
     - the Q cross-couple track moved 0.04 um towards the QB track, leaving 0.13 um of li1 spacing where li.3 asks for 0.17 um
     - ``drc``
     - caught
   * - ``q_qb_short_lvs``
     - a met1 bar with two mcons joining Q and QB
     - ``lvs``
     - caught
   * - ``write_assist_sizes``
     - PM3 widened fourfold to 1.68 um; MN2 is already at the minimum width of 0.42 um
     - ``spec:wm``
     - not caught

The write-assist fault moves the worst write margin from 315.71 mV to 318.68 mV at fs (``signoff sim signoff/p10t_sky130.toml write --schematic --samples 0`` on a copy with the patch applied), because PM3 and MN2 are nearly off at the flip. Its entry stays, failing, and ``signoff/pending`` lists it with both figures. Neither the bench nor the cell is changed to catch it.
