Peer cells
==========

The 6T cell is the conventional SRAM bitcell that the P10T paper sets out to improve on (its Section 2). Two cross-coupled inverters hold Q and QB, and two nfet access devices on WL connect them to BL and BLB for both the read and the write. The same access devices carry the read current out of the cell and the write current into it, so the ratio of the pull-down PD to the access device PG sets the read margin while the ratio of PG to the pull-up PU sets the write margin. That conflict is what the P10T avoids with its separate read stack and its write assist. scavolt sizes, measures and signs off the 6T against the same rows as the P10T bitcell, all but the array's pattern row, so that you can set the two side by side.

The cell
--------

The schematic is ``cells/sram6t.sch``, drawn with the project's own nfet and pfet symbols, and its description is ``cells/sram6t.toml``. On the command line the cell is ``6t``, and in every file, subcircuit, GDS cell and sign-off configuration it is ``sram6t``, because a SPICE token that starts with a digit reads as a number.

.. list-table::
   :header-rows: 1

   * - Device
     - Type
     - Drain
     - Gate
     - Source
     - Body
     - Role
   * - PU1
     - pfet
     - Q
     - QB
     - VDD
     - VDD
     - pull-up of Q
   * - PD1
     - nfet
     - Q
     - QB
     - VSS
     - VSS
     - pull-down of Q
   * - PU2
     - pfet
     - QB
     - Q
     - VDD
     - VDD
     - pull-up of QB
   * - PD2
     - nfet
     - QB
     - Q
     - VSS
     - VSS
     - pull-down of QB
   * - PG1
     - nfet
     - BL
     - WL
     - Q
     - VSS
     - access device of Q
   * - PG2
     - nfet
     - BLB
     - WL
     - QB
     - VSS
     - access device of QB

The subcircuit's ports are ``BL BLB WL VDD VSS``, in that order. Q and QB are labelled in the layout, so that a bench can force and probe them as ``xdut.q`` and ``xdut.qb``.

.. list-table::
   :header-rows: 1

   * - Mode
     - WL
     - BL
     - BLB
   * - hold
     - 0
     - VDD
     - VDD
   * - read
     - VDD
     - precharged to VDD
     - precharged to VDD
   * - write
     - VDD
     - the data
     - the inverse of the data

The benches are the same templates as the P10T's, rendered from this description into ``build/benches/sram6t/``. The read butterfly is taken with WL at VDD and both bitlines held at VDD, so the access devices load Q and QB while the curves are swept. The read current is the current into BL held at VDD, from a second copy of the cell started with Q at 0 and without any forcing resistor, so it flows through PG1 and PD1 in series (design review P4). ``test_6t_read_current_flows_through_its_own_pull_down`` holds it below 90 % of the current with Q tied to VSS by 1 mOhm: 5.94 against 19.69 uA at tt. The write sweep moves WL alone, since the 6T has no assist lines.

Two netlists of ``sram6t`` in ``tests/cases/`` differ from the rendered sky130A netlist in one place each, and the tests run the read bench on them. ``sram6t_without_pd1.spice`` has no PD1, so Q can't hold 0 against BL, and the run must fail with Q at VDD/2 or above (it reaches 900 mV). ``sram6t_q_tied_low.spice`` ties Q to VSS through 1 mOhm, which is the forced read that design review P4 warns of.

Sizes
-----

The sizes are in ``cells/sizes/sky130A/sram6t.toml`` and ``cells/sizes/ihp-sg13g2/sram6t.toml``, each device with its reason. Each device of the right half takes the size of its mirror in the left half.

.. list-table::
   :header-rows: 1

   * - Device
     - sky130A, W/L in um
     - ihp-sg13g2, W/L in um
   * - PU1, PU2
     - 0.42/0.55
     - 0.15/0.3
   * - PD1, PD2
     - 0.42/0.15
     - 0.15/0.13
   * - PG1, PG2
     - 0.62/0.15
     - 0.15/0.13

On sky130A the sizes come from ``scavolt size 6t --pdk sky130A --vdd 0.9``. Its search space in ``spec/bitcell.toml`` lets the pull-ups' length run from 0.15 to 1.0 um and the widths of PD and PG up to 2.0 um, because with minimum lengths no 6T reaches the write margin at fs (design review P1). The device fits of sky130A take the pfet to lengths of 0.5, 0.995 and 1.0 um for this reason. The write margin at fs binds. At the kit's minimum length the pull-ups hold the write margin at fs to 85 mV on the equations, against a guarded target of 201.2 mV. The start lengthened them to 0.55 um, which is the longest that the layout draws at no cost in area, and then widened PG to 0.62 um. The cell ratio PD/PG is 0.68, and RSNM at sf is still 100.38 mV against 60 mV.

On ihp-sg13g2 the sizer has no layout generator to give the area, so ``scavolt size 6t --pdk ihp-sg13g2`` stops with exit status 2 and ``signoff/pending`` lists ``scavolt:size:6t:ihp-sg13g2``. The sizes there were chosen by reasoning on the equations and checked in run G6. The lv nfet of that kit carries more current for its width at 0.15 um than at 0.22 um, so a wider PG writes worse, not better. Every device therefore stays at the minimum width, and the pull-ups are lengthened to 0.3 um, which raises the write margin from 171 mV at sf to 246 mV at ss on the equations (249.60 mV in run G6).

Layout on sky130A
-----------------

``scavolt layout 6t --pdk sky130A`` draws ``build/sky130A/gds/sram6t.gds`` with the project's own KLayout generator, ``scavolt/layout/sram6t.py``, from the same primitives and rule table as the P10T. An nfet strip carries BL, PG1, Q, PD1, VSS, PD2, QB, PG2 and BLB, and a pfet strip above it carries Q, PU1, VDD, PU2 and QB on the gate columns of PD1 and PD2. Q and QB cross in li1 between the strips. WL, VSS and VDD run along the row in met1, with the substrate tie under VSS at the bottom edge and the n-well tie under VDD at the top edge. BL and BLB run along the column in met2. Every shape keeps half a spacing from the cell's edge, so that a mirrored neighbour can abut. PU1 and PU2 grow outwards over the access devices as they lengthen, so the area does not change up to 0.55 um and then grows by about 0.83 um2 for each 0.1 um.

The two cross-couple poly pads sit diagonally 0.212 um apart, corner to corner. The poly spacing rule of 0.21 um (poly.2) is measured corner to corner by the kit's KLayout deck and by Magic as ``signoff`` runs it, so the layout passes, and a square spacing would cost about 0.3 um2.

At the committed sizes the cell measures 8.448 um2, under the stretch row of 10 um2. ``signoff run signoff/sram6t_sky130.toml`` finds it clean in the kit's KLayout DRC deck and in Magic's full rules, matches it in LVS with Magic and netgen (6 devices and 5 ports), and extracts 3.569 fF and 61 resistors of wiring (run E6).

Runs
----

Every figure on this page comes from one of these runs, made on 25 December 2026 at 0.9 V and 27 C on the sources of the commit that added this page.

.. list-table::
   :header-rows: 1
   :widths: 10 60 30

   * - Run
     - Command
     - Netlist
   * - Z6-1
     - ``scavolt size 6t --pdk sky130A --vdd 0.9`` with every guard of the 6T at 15 %, before its errors were measured (81 s on 8 cores)
     - schematic of each candidate
   * - Z6-2
     - the same command with the errors measured in run Z6-1's check copied into ``spec/bitcell.toml`` (67 s)
     - schematic of each candidate
   * - Z6-3, Z6-4
     - the same command with the errors measured at the sizes of run Z6-2, on 4 cores (127 s) and 8 cores (75 s)
     - schematic of each candidate
   * - S6
     - ``signoff sim signoff/sram6t_sky130.toml hold read write standby --schematic``, every bench at the corners of its rows and 40 mismatch samples at tt
     - schematic
   * - E6
     - ``signoff run signoff/sram6t_sky130.toml``, the same benches and samples and the checks of sign-off, ending in SIGNOFF PASS
     - extracted with resistance and capacitance
   * - G6
     - ``signoff sim signoff/sram6t_sg13g2.toml hold read write standby --schematic``
     - schematic
   * - P1, P2
     - ``signoff sim signoff/p10t_sky130.toml hold read write standby --schematic`` and the same for ``p10t_sg13g2``
     - schematic of the P10T

Sizing on sky130A
~~~~~~~~~~~~~~~~~

Run Z6-1 guarded every row of the 6T by 15 %, so the write margin at fs had to reach 230 mV on the equations. The start lengthened the pull-ups to 0.55 um and widened PG to 0.77 um, and none of the 96 trials of the search had a smaller area. The three best candidates (8.808, 9.498 and 9.612 um2) met every corner row in ngspice, and the first gave 233.53 mV at fs. Its schematic run agreed with the equations within 2.3 % on every margin, so the measured errors went into ``spec/bitcell.toml``. Run Z6-2 then asked for 202 mV at fs and stopped at PG = 0.62 um and 8.448 um2. Runs Z6-3 and Z6-4, with the errors measured at those sizes, wrote the same sizes. Run Z6-4 took 75 s on 8 cores for 96 trials in one round and 153 evaluations of the equations. Its three candidates (8.448, 8.556 and 8.606 um2) met every corner row in ngspice, and the first showed a mean less three sigma of 6.70 sigma on the write margin and 8.85 sigma on HSNM in its 40 samples, where the equations predicted 7.82 and 9.48 sigma.

Results
-------

Worst figure of each row over its corners. The margins are in mV, the read current in uA and the leakage in pA.

.. list-table::
   :header-rows: 1
   :widths: 24 18 18 18 22

   * - Row
     - sky130A, schematic (S6)
     - sky130A, extracted (E6)
     - ihp-sg13g2, schematic (G6)
     - Limit
   * - hsnm
     - 269.88 at sf
     - 270.15 at sf
     - 360.60 at ff
     - at least 120
   * - rsnm
     - 100.38 at sf
     - 101.45 at sf
     - 145.66 at ff
     - at least 60
   * - wm
     - 210.53 at fs
     - 210.53 at fs
     - 249.60 at ss
     - at least 200
   * - leak_hold0, leak_hold1
     - 4.56 at tt
     - 4.56 at tt
     - 8.57 at tt
     - at most 200
   * - iread
     - 5.94 at tt
     - 5.81 at tt
     - 18.71 at tt
     - at least 2
   * - hsnm_mc
     - 253.98
     - 267.02
     - 348.87
     - at least 0
   * - wm_mc
     - 213.41
     - 231.47
     - 221.55
     - at least 0
   * - area (stretch)
     - 8.448 um2
     - 8.448 um2
     - not drawn
     - at most 10 um2
   * - iread_ss (stretch)
     - 2.70
     - 2.67
     - 12.28
     - at least 2
   * - leak_hold0_ff, leak_hold1_ff (stretch)
     - 4.89
     - 4.89
     - 99.66
     - at most 200

The cell is symmetric, so holding 0 and holding 1 leak the same. Extraction moves the margins by at most 1.1 mV and lowers the read current by 2.2 % at tt, because the wiring's resistance sits in series with PG1 and PD1. The write margin is the same to the printed digits. The write margin at fs binds on sky130A, 5 % above its limit, because the sizer buys it with area only as far as its guard asks. On ihp-sg13g2 it binds at ss, 25 % above its limit.

Comparison with the P10T
------------------------

The tables set the 6T beside the P10T on each kit. The P10T's figures on sky130A come from run E1 of the P10T on SKY130 page (extracted) and run P1 (schematic), and those on ihp-sg13g2 from run P2 (schematic, as that cell has no layout yet). The margins are in mV, the read current in uA, the leakage in pA and the area in um2. The Monte Carlo rows give mean less three sigma over 40 samples at tt, with sigma in brackets.

.. list-table:: sky130A
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure
     - P10T, schematic (P1)
     - P10T, extracted (E1)
     - 6T, schematic (S6)
     - 6T, extracted (E6)
   * - area
     - 11.111
     - 11.111
     - 8.448
     - 8.448
   * - leakage holding 0, tt
     - 15.23
     - 15.23
     - 4.56
     - 4.56
   * - leakage holding 1, tt
     - 9.87
     - 9.87
     - 4.56
     - 4.56
   * - leakage holding 0, ff
     - 114.76
     - 114.76
     - 4.89
     - 4.89
   * - leakage holding 1, ff
     - 59.63
     - 59.63
     - 4.89
     - 4.89
   * - HSNM, worst
     - 264.32 at fs
     - 264.58 at fs
     - 269.88 at sf
     - 270.15 at sf
   * - RSNM, worst
     - 264.32 at fs
     - 264.58 at fs
     - 100.38 at sf
     - 101.45 at sf
   * - write margin, worst
     - 315.71 at fs
     - 315.71 at fs
     - 210.53 at fs
     - 210.53 at fs
   * - read current, tt
     - 6.27
     - 6.11
     - 5.94
     - 5.81
   * - read current, ss
     - 3.66
     - 3.60
     - 2.70
     - 2.67
   * - hsnm_mc
     - 276.35 (22.77)
     - 284.45 (21.49)
     - 253.98 (28.69)
     - 267.02 (24.12)
   * - wm_mc
     - 308.58 (34.89)
     - 286.10 (43.30)
     - 213.41 (31.85)
     - 231.47 (28.76)

.. list-table:: ihp-sg13g2, schematic
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - P10T (P2)
     - 6T (G6)
   * - leakage holding 0, tt
     - 13.39
     - 8.57
   * - leakage holding 1, tt
     - 6.78
     - 8.57
   * - leakage holding 0, ff
     - 182.02
     - 99.66
   * - leakage holding 1, ff
     - 97.74
     - 99.66
   * - HSNM, worst
     - 362.82 at ff
     - 360.60 at ff
   * - RSNM, worst
     - 362.82 at ff
     - 145.66 at ff
   * - write margin, worst
     - 393.62 at fs
     - 249.60 at ss
   * - read current, tt
     - 18.71
     - 18.71
   * - read current, ss
     - 12.28
     - 12.28
   * - hsnm_mc
     - 348.29 (9.95)
     - 348.87 (9.39)
   * - wm_mc
     - 381.34 (15.81)
     - 221.55 (23.86)

The P10T does what its design promises for stability. Its read goes through a separate stack, so its read margin equals its hold margin, 2.6 times the 6T's on sky130A and 2.5 times on ihp-sg13g2. Its write assist cuts the inverter that drives Q off the rails, so its write margin is 105 mV higher on sky130A and 144 mV higher on ihp-sg13g2, and the 6T has to lengthen its pull-ups to reach the limit at all. Its hold margin is 2.1 % below the 6T's on sky130A and 0.6 % above it on ihp-sg13g2.

The P10T does not leak less than the 6T on sky130A, at these sizes. Holding 0 it leaks 3.3 times as much at tt and 23 times as much at ff, and holding 1 2.2 and 12 times as much. Holding 0, BL at VDD leaks into Q through both halves of the transmission gate, MN4 and PM4, and RBL leaks through MN6 into the read stack, whose driver MN1 is on, where the 6T has PG1 alone. The 6T's pull-ups are also 0.55 um long, which cuts their leakage. On ihp-sg13g2 the P10T leaks less than the 6T holding 1 (6.78 against 8.57 pA at tt and 97.74 against 99.66 pA at ff) and more holding 0 (13.39 against 8.57 pA at tt, 182.02 against 99.66 pA at ff). The P10T is also 32 % larger on sky130A.

The P10T paper compares the P10T's standby power with the 8T, 8TG and 9T cells and gives no percentage for the 6T. Of the 6T it says that the P10T's hold condition replicates the 6T's back-to-back inverters and that the P10T's HSNM rises slightly at every corner but SF (its Section 4.2), and that the 6T's write margin is held back by the sizing of its access, pull-down and pull-up devices (its Section 4.4). Both statements are context from another process node, never a pass mark. Here the hold margins of the two cells lie within 2.1 % of each other on both kits, and the 6T's write margin is the lower.
