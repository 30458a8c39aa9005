Peer cells
==========

The 6T cell is the conventional SRAM bitcell that the P10T paper sets out to improve on (its Section 2). Two cross-coupled inverters hold Q and QB, and two nfet access devices on WL connect them to BL and BLB for both the read and the write. The same access devices carry the read current out of the cell and the write current into it, so the ratio of the pull-down PD to the access device PG sets the read margin while the ratio of PG to the pull-up PU sets the write margin. The 8T cell is the 6T core with a read stack of its own, RPG on RWL and RPD gated by QB, on a read bitline RBL, so a read never loads Q or QB, as in the P10T, but without the P10T's write assist. scavolt sizes, measures and signs off both peers against the same rows as the P10T bitcell, all but the array's pattern row, so that you can set the three side by side.

The 6T cell
-----------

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

The 8T cell
-----------

The schematic is ``cells/sram8t.sch`` and the description ``cells/sram8t.toml``. On the command line the cell is ``8t``, and in every file it is ``sram8t``. Its six core devices are the 6T's, with the same names, and two more form the read stack.

.. list-table::
   :header-rows: 1

   * - Device
     - Type
     - Drain
     - Gate
     - Source
     - Body
     - Role
   * - RPG
     - nfet
     - RBL
     - RWL
     - NR
     - VSS
     - read access
   * - RPD
     - nfet
     - NR
     - QB
     - VSS
     - VSS
     - read driver

The subcircuit's ports are ``BL BLB RBL WL RWL VDD VSS``, in that order. RBL reads Q: it stays high when Q is 1 and discharges through RPG and RPD when Q is 0.

.. list-table::
   :header-rows: 1

   * - Mode
     - WL
     - RWL
     - BL
     - BLB
     - RBL
   * - hold
     - 0
     - 0
     - VDD
     - VDD
     - VDD
   * - read
     - 0
     - VDD
     - VDD
     - VDD
     - precharged to VDD
   * - write
     - VDD
     - 0
     - the data
     - the inverse of the data
     - VDD

In the read mode WL stays at 0, so the read butterfly is the hold butterfly, as on the P10T. The read current is the current into RBL held at VDD, taken as for the 6T from a copy of the cell with Q at 0. ``test_8t_decks_follow_its_description`` holds the rendered decks to this table.

Sizes
-----

The sizes are in ``cells/sizes/PDK/sram6t.toml`` and ``cells/sizes/PDK/sram8t.toml``, each device with its reason. Each device of the right half takes the size of its mirror in the left half.

.. list-table::
   :header-rows: 1

   * - Device
     - 6T, sky130A
     - 8T, sky130A
     - 6T and 8T, ihp-sg13g2
   * - PU1, PU2
     - 0.42/0.55
     - 0.42/0.55
     - 0.15/0.3
   * - PD1, PD2
     - 0.42/0.15
     - 0.42/0.15
     - 0.15/0.13
   * - PG1, PG2
     - 0.62/0.15
     - 0.62/0.15
     - 0.15/0.13
   * - RPG, RPD
     -
     - 0.42/0.15
     - 0.15/0.13

Widths and lengths are in um.

On sky130A the sizes come from ``scavolt size 6t --pdk sky130A --vdd 0.9``. Its search space in ``spec/bitcell.toml`` lets the pull-ups' length run from 0.15 to 1.0 um and the widths of PD and PG up to 2.0 um, because with minimum lengths no 6T reaches the write margin at fs (design review P1). The device fits of sky130A take the pfet to lengths of 0.5, 0.995 and 1.0 um for this reason. The write margin at fs binds. At the kit's minimum length the pull-ups hold the write margin at fs to 85 mV on the equations, against a guarded target of 201.2 mV. The start lengthened them step by step to 0.55 um, where the layout begins to grow (0.1 um2 more than at 0.5 um), and then widened PG to 0.62 um. The cell ratio PD/PG is 0.68, and RSNM at sf is still 100.38 mV against 60 mV. ``scavolt size 8t --pdk sky130A --vdd 0.9`` searches the 6T's space and the widths of RPG and RPD from 0.42 to 2.0 um. It arrives at the 6T's core, because the 8T writes as the 6T does and its read margin never binds, and it leaves the read stack at the minimum. The read current then meets its row at tt (5.07 uA) and the stretch row at ss (2.09 uA against 2 uA), and a wider read stack would cost area.

On ihp-sg13g2 the layout generator draws no 6T or 8T yet to give the area, so ``scavolt size 6t --pdk ihp-sg13g2`` and ``scavolt size 8t --pdk ihp-sg13g2`` stop with exit status 2 and ``signoff/pending`` lists ``scavolt:size:6t:ihp-sg13g2`` and ``scavolt:size:8t:ihp-sg13g2``. The sizes there were chosen by reasoning on the equations and checked in runs G6 and G8. The lv nfet of that kit carries more current for its width at 0.15 um than at 0.22 um, so a wider PG writes worse, not better. Every device therefore stays at the minimum width, and the pull-ups are lengthened to 0.3 um, which raises the write margin from 171 mV at sf to 246 mV at ss on the equations (249.60 mV in run G6). The 8T takes the same core. Its read stack stays at the minimum, because the lv nfet leaks more as its channel grows (the leakage holding 0 at ff would rise from 133.3 to 211.3 pA on the equations with RPG at 0.2 um) and carries less current for its width when it is wider.

Layout on sky130A
-----------------

``scavolt layout 6t --pdk sky130A`` draws ``build/sky130A/gds/sram6t.gds`` with the project's own KLayout generator, ``scavolt/layout/sram6t.py``, from the same primitives and rule table as the P10T. An nfet strip carries BL, PG1, Q, PD1, VSS, PD2, QB, PG2 and BLB, and a pfet strip above it carries Q, PU1, VDD, PU2 and QB on the gate columns of PD1 and PD2. Q and QB cross in li1 between the strips. WL, VSS and VDD run along the row in met1, with the substrate tie under VSS at the bottom edge and the n-well tie under VDD at the top edge. BL and BLB run along the column in met2. Every shape keeps half a spacing from the cell's edge, so that a mirrored neighbour can abut. PU1 and PU2 grow outwards over the access devices as they lengthen, so the area does not change until they reach past them, which happens between 0.5 and 0.6 um as the access devices widen, and then grows by about 0.7 um2 for each 0.1 um (8.448 um2 at 0.55 um and 9.997 um2 at 0.8 um, with the committed widths).

The two cross-couple poly pads sit diagonally 0.212 um apart, corner to corner. The poly spacing rule of 0.21 um (poly.2) is measured corner to corner by the kit's KLayout deck and by Magic as ``signoff`` runs it, so the layout passes, and a square spacing would cost about 0.3 um2.

``scavolt layout 8t --pdk sky130A`` draws ``build/sky130A/gds/sram8t.gds`` with ``scavolt/layout/sram8t.py``, which places the 6T's core through the same functions of ``sram6t.py`` and adds a read band below it. There a third strip carries RPD on the QB gate column, extended down in poly, then NR, which has no contact, then RPG and the RBL contact. RWL runs in met1 just above VSS, and RBL in met2 in the middle of the cell. The substrate tie is a single contact in the lower left corner.

At the committed sizes the 6T measures 8.448 um2 and the 8T 9.511 um2, both under the stretch row of 10 um2. ``signoff run signoff/sram6t_sky130.toml`` finds the 6T clean in the kit's KLayout DRC deck and in Magic's full rules, matches it in LVS with Magic and netgen (6 devices and 5 ports), and extracts 3.569 fF and 61 resistors of wiring (run E6). ``signoff run signoff/sram8t_sky130.toml`` finds the 8T clean as well, matches 8 devices and 7 ports, and extracts 5.099 fF and 56 resistors (run E8).

Runs
----

Every figure on this page comes from one of these runs, made on 25 and 26 December 2026 at 0.9 V and 27 C, the 6T's on the sources of the commit that added it and the others on those of the commit that added the 8T.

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
   * - Z8-1
     - ``scavolt size 8t --pdk sky130A --vdd 0.9`` with every guard of the 8T at 15 % (73 s on 8 cores)
     - schematic of each candidate
   * - Z8-2
     - the same command with the errors measured in run Z8-1's check (83 s)
     - schematic of each candidate
   * - Z8-3
     - the same command with the errors measured at the sizes of run Z8-2 (81 s)
     - schematic of each candidate
   * - S8
     - ``signoff sim signoff/sram8t_sky130.toml hold read write standby --schematic``
     - schematic
   * - E8
     - ``signoff run signoff/sram8t_sky130.toml``, ending in SIGNOFF PASS
     - extracted with resistance and capacitance
   * - G8
     - ``signoff sim signoff/sram8t_sg13g2.toml hold read write standby --schematic``
     - schematic
   * - P1, P2
     - ``signoff sim signoff/p10t_sky130.toml hold read write standby --schematic`` and the same for ``p10t_sg13g2``
     - schematic of the P10T
   * - W
     - ``signoff sim signoff/CELL_KIT.toml standby --schematic --corner CORNER`` for each cell, kit and corner
     - schematic

Sizing on sky130A
~~~~~~~~~~~~~~~~~

Run Z6-1 guarded every row of the 6T by 15 %, so the write margin at fs had to reach 230 mV on the equations. The start lengthened the pull-ups to 0.55 um and widened PG to 0.77 um, and none of the 96 trials of the search had a smaller area. The three best candidates (8.808, 9.498 and 9.612 um2) met every corner row in ngspice, and the first gave 233.53 mV at fs. Its schematic run agreed with the equations within 2.3 % on every margin, so the measured errors went into ``spec/bitcell.toml``. Run Z6-2 then asked for 202 mV at fs and stopped at PG = 0.62 um and 8.448 um2. Runs Z6-3 and Z6-4, with the errors measured at those sizes, wrote the same sizes. Run Z6-4 took 75 s on 8 cores for 96 trials in one round and 153 evaluations of the equations. Its three candidates (8.448, 8.556 and 8.606 um2) met every corner row in ngspice, and the first showed a mean less three sigma of 6.70 sigma on the write margin and 8.85 sigma on HSNM in its 40 samples, where the equations predicted 7.82 and 9.48 sigma.

Run Z8-1 guarded the 8T's rows by 15 % and stopped at PU 0.42/0.6 and PG 0.72 um, 9.835 um2. With the errors of its check, run Z8-2 found the 6T's core and the minimum read stack, 9.511 um2, and run Z8-3 wrote the same sizes in 81 s, with 96 trials in one round and 181 evaluations of the equations. Its three candidates (9.511, 10.707 and 10.771 um2) met every corner row in ngspice, and the first showed 6.70 sigma on the write margin and 8.85 sigma on HSNM in its 40 samples.

Results
-------

Worst figure of each row over its corners. The margins are in mV, the read current in uA and the leakage in pA.

.. list-table:: 6T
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

The 6T is symmetric, so holding 0 and holding 1 leak the same. Extraction moves its margins by at most 1.1 mV and lowers the read current by 2.2 % at tt, because the wiring's resistance sits in series with PG1 and PD1. The write margin is the same to the printed digits. The write margin at fs binds on sky130A, 5 % above its limit, because the sizer buys it with area only as far as its guard asks. On ihp-sg13g2 it binds at ss, 25 % above its limit.

.. list-table:: 8T
   :header-rows: 1
   :widths: 24 18 18 18 22

   * - Row
     - sky130A, schematic (S8)
     - sky130A, extracted (E8)
     - ihp-sg13g2, schematic (G8)
     - Limit
   * - hsnm
     - 269.88 at sf
     - 270.20 at sf
     - 360.60 at ff
     - at least 120
   * - rsnm
     - 269.88 at sf
     - 270.20 at sf
     - 360.60 at ff
     - at least 60
   * - wm
     - 210.53 at fs
     - 210.53 at fs
     - 249.60 at ss
     - at least 200
   * - leak_hold0
     - 5.48 at tt
     - 5.48 at tt
     - 11.64 at tt
     - at most 200
   * - leak_hold1
     - 5.47 at tt
     - 5.47 at tt
     - 9.59 at tt
     - at most 200
   * - iread
     - 5.07 at tt
     - 4.99 at tt
     - 18.71 at tt
     - at least 2
   * - hsnm_mc
     - 253.98
     - 252.59
     - 348.87
     - at least 0
   * - wm_mc
     - 213.41
     - 238.38
     - 221.55
     - at least 0
   * - area (stretch)
     - 9.511 um2
     - 9.511 um2
     - not drawn
     - at most 10 um2
   * - iread_ss (stretch)
     - 2.09
     - 2.07
     - 12.28
     - at least 2
   * - leak_hold0_ff (stretch)
     - 5.94
     - 5.94
     - 136.40
     - at most 200
   * - leak_hold1_ff (stretch)
     - 5.85
     - 5.85
     - 111.98
     - at most 200

The 8T's margins are the 6T's, because its core is the same and its read stack hangs on QB only through the gate of RPD. Its read margin is its hold margin. The read current through the minimum read stack is 15 % below the 6T's at tt on sky130A, and meets the stretch row at ss with 3.4 % to spare after extraction.

Comparison with the P10T
------------------------

The tables set the three cells side by side on each kit. On sky130A the figures are those after extraction, from run E1 of the P10T on SKY130 page and runs E6 and E8, and the schematic figures of the same rows are in the Results tables above and on that page (run S1 there, run P1 here). On ihp-sg13g2 only the P10T has a layout, so the figures are those of the schematic, from runs G6 and G8 and from run S3 of the P10T on SG13G2 page for the P10T at the sizes that ``scavolt size`` chose there. Runs P2 and W on ihp-sg13g2 had the P10T's earlier sizes, every device at the minimum but PM4's length. The margins are in mV, the read current in uA, the leakage in pA and the area in um2. The standby bench keeps ngspice's default gmin of 1 pS across every junction (the P10T on SKY130 page, section Standby leakage). On sky130A that gmin current is most of the 6T's and 8T's leakage, so the leakage rows of that table give no ratio of device leakage between the cells. The Monte Carlo rows give mean less three sigma over 40 samples at tt, with sigma in brackets.

.. list-table:: sky130A, extracted
   :header-rows: 1
   :widths: 28 24 24 24

   * - Figure
     - P10T (E1)
     - 6T (E6)
     - 8T (E8)
   * - area
     - 11.111
     - 8.448
     - 9.511
   * - leakage holding 0, tt
     - 15.23
     - 4.56
     - 5.48
   * - leakage holding 1, tt
     - 9.87
     - 4.56
     - 5.47
   * - leakage holding 0, ff
     - 114.76
     - 4.89
     - 5.94
   * - leakage holding 1, ff
     - 59.63
     - 4.89
     - 5.85
   * - HSNM, worst
     - 264.58 at fs
     - 270.15 at sf
     - 270.20 at sf
   * - RSNM, worst
     - 264.58 at fs
     - 101.45 at sf
     - 270.20 at sf
   * - write margin, worst
     - 315.71 at fs
     - 210.53 at fs
     - 210.53 at fs
   * - read current, tt
     - 6.11
     - 5.81
     - 4.99
   * - read current, ss
     - 3.60
     - 2.67
     - 2.07
   * - hsnm_mc
     - 284.45 (21.49)
     - 267.02 (24.12)
     - 252.59 (27.86)
   * - wm_mc
     - 286.10 (43.30)
     - 231.47 (28.76)
     - 238.38 (25.13)

.. list-table:: ihp-sg13g2, schematic
   :header-rows: 1
   :widths: 28 24 24 24

   * - Figure
     - P10T (S3)
     - 6T (G6)
     - 8T (G8)
   * - leakage holding 0, tt
     - 15.24
     - 8.57
     - 11.64
   * - leakage holding 1, tt
     - 14.58
     - 8.57
     - 9.59
   * - leakage holding 0, ff
     - 167.24
     - 99.66
     - 136.40
   * - leakage holding 1, ff
     - 170.69
     - 99.66
     - 111.98
   * - HSNM, worst
     - 363.15 at ff
     - 360.60 at ff
     - 360.60 at ff
   * - RSNM, worst
     - 363.15 at ff
     - 145.66 at ff
     - 360.60 at ff
   * - write margin, worst
     - 408.62 at fs
     - 249.60 at ss
     - 249.60 at ss
   * - read current, tt
     - 16.37
     - 18.71
     - 18.71
   * - read current, ss
     - 11.01
     - 12.28
     - 12.28
   * - hsnm_mc
     - 354.76 (7.44)
     - 348.87 (9.39)
     - 348.87 (9.39)
   * - wm_mc
     - 401.09 (12.81)
     - 221.55 (23.86)
     - 221.55 (23.86)

The P10T does what its design promises for stability. Its read goes through a separate stack, so its read margin equals its hold margin, 2.6 times the 6T's on sky130A and 2.5 times on ihp-sg13g2. The 8T gets the same from its own read stack. The P10T's write assist cuts the inverter that drives Q off the rails, so its write margin is 105 mV above the 6T's and 8T's on sky130A and 159 mV above on ihp-sg13g2, where the two peers have to lengthen their pull-ups to reach the limit at all. The hold margins of the three cells lie within 2.1 % of each other on both kits.

Standby power
~~~~~~~~~~~~~

The P10T paper's headline is the standby power holding 0 and holding 1 over the five corners (its Section 4.1 and Figure 3). The tables give it for the three cells at their committed sizes, from runs W on the schematic, and for the P10T on ihp-sg13g2 from runs S3 and S4 of the P10T on SG13G2 page. It is the leakage that the sources at VDD deliver times 0.9 V, so it follows the leakage rows above. The last column names the cell with the least power at that corner and state.

.. list-table:: Standby power in pW on sky130A, schematic
   :header-rows: 1

   * - Corner
     - State
     - P10T
     - 6T
     - 8T
     - Lowest
   * - tt
     - holding 0
     - 13.71
     - 4.107
     - 4.929
     - 6T
   * - tt
     - holding 1
     - 8.887
     - 4.107
     - 4.927
     - 6T
   * - ss
     - holding 0
     - 4.818
     - 4.067
     - 4.878
     - 6T
   * - ss
     - holding 1
     - 4.437
     - 4.067
     - 4.878
     - 6T
   * - ff
     - holding 0
     - 103.28
     - 4.401
     - 5.346
     - 6T
   * - ff
     - holding 1
     - 53.67
     - 4.401
     - 5.268
     - 6T
   * - sf
     - holding 0
     - 5.090
     - 4.707
     - 5.790
     - 6T
   * - sf
     - holding 1
     - 4.510
     - 4.707
     - 5.609
     - P10T
   * - fs
     - holding 0
     - 323.23
     - 4.059
     - 4.870
     - 6T
   * - fs
     - holding 1
     - 163.66
     - 4.059
     - 4.870
     - 6T

.. list-table:: Standby power in pW on ihp-sg13g2, schematic
   :header-rows: 1

   * - Corner
     - State
     - P10T
     - 6T
     - 8T
     - Lowest
   * - tt
     - holding 0
     - 13.71
     - 7.716
     - 10.47
     - 6T
   * - tt
     - holding 1
     - 13.12
     - 7.716
     - 8.628
     - 6T
   * - ss
     - holding 0
     - 1.187
     - 0.586
     - 0.709
     - 6T
   * - ss
     - holding 1
     - 0.890
     - 0.586
     - 0.624
     - 6T
   * - ff
     - holding 0
     - 150.51
     - 89.70
     - 122.76
     - 6T
   * - ff
     - holding 1
     - 153.62
     - 89.70
     - 100.78
     - 6T
   * - sf
     - holding 0
     - 18.34
     - 8.190
     - 8.745
     - 6T
   * - sf
     - holding 1
     - 32.15
     - 8.190
     - 8.369
     - 6T
   * - fs
     - holding 0
     - 29.81
     - 19.97
     - 29.55
     - 6T
   * - fs
     - holding 1
     - 16.44
     - 19.97
     - 23.16
     - P10T

The P10T's standby power is not the lowest. On sky130A the 6T draws the least at every corner and state but one, sf holding 1, where the P10T draws 4.510 pW against the 6T's 4.707 pW. There the P10T draws the most of the three at tt, ff and fs in both states. Its short pfets leak at the corners where the sky130A pfet is fast (ff and fs, whose fits carry 1.63 and 1.68 times the pfet's on-current at tt). Holding 0, the equations put 170 pA at fs through each of PM4, the p side of the transmission gate from BL, and PM1, the pull-up of Q, both 0.42 by 0.15 um, while the peers' only pfets are their pull-ups, lengthened to 0.55 um. Most of the 6T's and 8T's power on sky130A is the gmin current of the standby bench, as in the leakage rows above, so these figures bound their device leakage from above and give no ratio between the cells. On ihp-sg13g2, at the sizes that ``scavolt size`` chose, the P10T draws the most of the three at every corner and state but fs holding 1, where it draws the least, 16.44 against the 6T's 19.97 pW. With its earlier sizes, every device at the minimum but PM4's length, it drew the least holding 1 at tt, ss, ff and fs, 21 % less than the 6T at tt (run W). The sizer widened PM2, MN3 and the others at no cost in area to raise the least margin of the predicted rows, which the stretch rows of leakage at ff set, and that doubled the leakage holding 1 at tt (the P10T on SG13G2 page, section Sizes). No row bounds the standby power at tt beyond the 200 pA that both sizes meet many times over.

The P10T paper compares the P10T's standby power with the 8T, 8TG and 9T cells, and gives no figure for the 6T. It reports that the P10T draws 4.91 % less than the 8T holding 1 at ff (its Section 4.1). Here the P10T draws 52 % more than the 8T holding 1 at ff on ihp-sg13g2 at its sized widths (153.62 against 100.78 pW) and 12.7 % less at its earlier sizes (87.97 pW). Of the 6T the paper says that the P10T's hold condition replicates the 6T's back-to-back inverters and that the P10T's HSNM rises slightly at every corner but SF (its Section 4.2), and that the 6T's write margin is held back by the sizing of its access, pull-down and pull-up devices (its Section 4.4). These are context from another process node and never a pass mark.
