P10T on SG13G2
==============

The P10T cell on SG13G2 is the cell of the page P10T on SKY130 (``doc/p10t_sky130.rst``), with the same schematic, ports, control levels and benches, rendered with the kit's lv devices ``sg13_lv_nmos`` and ``sg13_lv_pmos``. It is specified at 0.9 V and 27 C by ``signoff/p10t_sg13g2.limits.toml`` and configured by ``signoff/p10t_sg13g2.toml``. The cell and its 8x8 array are drawn by the project's layout generator and signed off after extraction. Figures before extraction come from the schematic netlist ``build/ihp-sg13g2/netlist/p10t.spice``, which ``scavolt netlist p10t --pdk ihp-sg13g2`` renders, and figures after extraction from the netlist that ``signoff`` extracts from the layout.

The write bench sweeps WL up to the nominal supply of the lv devices, 1.2 V. The bench takes ``vnominal`` from ``benches/nominal_sg13g2.sp``, which the configuration names in its ``[spice] include``, as SKY130's names ``benches/nominal_sky130.sp`` with 1.8 V. A cell that never flips therefore prints a write margin of VDD minus 1.2 V.

SG13G2 names its corners by the nfet first, so sf has the slow nfet and the fast pfet and fs the fast nfet and the slow pfet (README, Device fits). On SKY130 the skew of sf and fs runs the other way.

Sizes
-----

The sizes come from ``scavolt size p10t --pdk ihp-sg13g2 --vdd 0.9``, and ``cells/sizes/ihp-sg13g2/p10t.toml`` gives the reason for each. The search space of ``spec/bitcell.toml`` lets every width run from 0.15 to 0.6 um and fixes the lengths at the kit's minimum of 0.13 um, except PM4's at 0.3 um, for the reasons of the study at the end of this section.

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 60

   * - Device
     - w, um
     - l, um
     - Reason
   * - PM3, PM1
     - 0.15
     - 0.13
     - at the minimum; 0.2 um would cost no area but raise the leakage at ff
   * - MN3, PM2
     - 0.25
     - 0.13
     - widened at no cost in area
   * - PM4
     - 0.2
     - 0.3
     - widened at no cost in area; its length holds the leakage at ff under the stretch row
   * - MN1, MN2, MN4, MN5, MN6
     - 0.2
     - 0.13
     - widened at no cost in area

A contact needs 0.30 um of diffusion on this kit (section Layout), so each strip is 0.30 um high wherever it holds a contact, whatever its devices' widths, and up to that height a wider device costs no area. With every width at the minimum each binding row is met, and the least margin over the predicted rows is 9.6 %, set by the stretch row of leakage at ff. The sizer's start widens every device that raises the least margin at no cost in area, to 14.2 %. None of the 96 trials of the search had a smaller area than the start, the three best candidates met every corner row in ngspice, the pattern row of the schematic array among them, and in 40 samples the first showed a mean less three sigma of 47.7 sigma on HSNM and 31.3 sigma on the write margin, against 0.75 sigma asked.

The sizer ran four times (runs Z1 to Z4). Run Z1 used the errors of the equations measured on the earlier sizes, and run Z2 wrote the same file. Run Z3 used the errors measured at those sizes and widened MN3 from 0.2 to 0.25 um, and run Z4, with the errors measured at Z3's sizes, wrote the same file as Z3. Runs Z3 and Z4 took 340 s and 323 s on 8 cores, with 96 trials and 217 evaluations of the equations each.

The widening evens out the leakage of the two states. Against the earlier sizes, every device at the minimum but PM4's length (run S1), the cell holding 1 leaks 2.2 times as much at tt (14.579 against 6.7773 pA) and 1.7 times as much at ff (170.69 against 97.741 pA), while the cell holding 0 leaks less at ff (167.24 against 182.02 pA). The worse state at ff thus leaks 6.2 % less, and the write margin at fs rises from 393.62 to 408.62 mV. The read current falls by 12.5 % at tt (16.371 against 18.713 uA), because the lv nfet carries less current for its width at 0.2 um than at 0.15 um.

Before the sizer, the lengths were studied one device at a time on the cell with every device at the minimum (runs A1 and L1).

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Change from the sizes of run A1
     - ``leak0_pa`` at tt
     - ``leak0_pa`` at ff
   * - none (run A1)
     - 13.329
     - 203.01
   * - MN4 or MN6 at 0.2 um
     - 17.742
     - 278.71
   * - MN5 at 0.2 um
     - 17.742
     - 278.72
   * - MN4 at 0.39 um
     - 36.295
     - 581.21
   * - MN5 at 0.39 um
     - 36.295
     - 581.28
   * - MN6 at 0.39 um
     - 36.295
     - 581.24
   * - MN1, MN2 or MN3 at 0.2 um
     - 14.869
     - 207.92
   * - MN1, MN2 or MN3 at 0.39 um
     - 21.866
     - 234.40
   * - PM2 or PM3 at 0.2 um
     - 13.458
     - 203.35
   * - PM2 or PM3 at 0.39 um
     - 13.909
     - 204.38
   * - PM1 or PM4 at 0.2 um
     - 14.440
     - 201.10
   * - PM1 or PM4 at 0.39 um
     - 12.829
     - 174.01

The threshold of the lv nfet falls as its channel grows, so an off nfet (MN4, MN5 and MN6 in a cell holding 0) leaks more when it is longer. A longer nfet that is on (MN1, MN2 and MN3) adds leakage too, though less. The nfets therefore stay at the minimum length. Of the pfets, only PM1 and PM4 lie on a path of the cell holding 0, from NPU and from BL into Q, and a longer channel cuts their leakage. PM1 at 0.3 um lowers the hold margin at ff from 362.82 mV to 344.81 mV, and at 0.39 um to 340.23 mV, because it weakens the pull-up of Q. PM4 is off in hold and read, so its length leaves both butterflies as they were. At 0.39 um it gives a write margin of 390.62 mV at fs. PM4 at 0.3 um is the shortest length tried that meets the stretch row with margin, and it is the size of runs S1 and S2.


Runs
----

Runs Z1 to Z4, S3, S4, P1, P2, E0, E1, F1, R1-E, C1, M2, M3 and MC2 were made on 26 December 2026 at 0.9 V and 27 C, and all but Z1, Z2 and E0 on the sources of the commit that last changed this page. Runs S1 to R1-C and M1 and MC were made on 25 and 26 December on the sizes that came before the sizer, every device at the minimum but PM4's length, and their figures are kept only where this page compares with them. Run folders are under ``build/helper_sg13g2/`` unless the command names another.

.. list-table::
   :header-rows: 1
   :widths: 8 92

   * - Run
     - Command
   * - Z1 to Z4
     - ``scavolt size p10t --pdk ihp-sg13g2 --vdd 0.9`` on 8 cores; Z1 and Z2 with the errors of the equations at the earlier sizes, Z3 with those at Z1's sizes and Z4 with those at Z3's, which ``spec/bitcell.toml`` now holds
   * - S3
     - ``signoff sim signoff/p10t_sg13g2.toml hold read write standby pattern --schematic --out build/schematic/p10t/ihp-sg13g2``, the command of ``make schematic``, which runs every bench at the corners of its rows and 40 mismatch samples at tt (seeds 1 to 40)
   * - S4
     - ``signoff sim signoff/p10t_sg13g2.toml standby --schematic --corner ss,sf,fs --samples 0 --out build/helper_sg13g2/s4 -j 3``, for the leakage at the corners that no row asks for
   * - P1
     - ``signoff sim signoff/p10t_sg13g2.toml pattern_timing --schematic --samples 0 --out build/helper_sg13g2/p1 -j 5``
   * - P2
     - the command of P1 without ``--schematic``, on the extracted array, with ``--out build/helper_sg13g2/p2``
   * - E0
     - ``signoff run signoff/p10t_sg13g2.toml`` on the sizes of run Z1 and the layout before the supply straps, with the array's VDD and VSS stated as ``joined``; it was stopped during the faults. The resistance from each row's read stack to the VSS port was computed with numpy from the resistors of its extracted array, ``build/signoff/p10t_sg13g2/netlists/p10t_8x8.spice``
   * - E1
     - ``signoff run signoff/p10t_sg13g2.toml``, with ``q_qb_short_pattern`` still an entry and ``max_aggregation`` still running the agreement run; stopped during the ``ss`` run of ``q_qb_short_pattern``, after every other check and fault had ended
   * - E2
     - the same command in the 8-core CI run of the README on the commit that last changed this page
   * - F1
     - the ``write_assist_sizes`` fault of run E1, which ``signoff`` runs on the extracted netlist of the patched sizes with ``--only =spec --items=wm``
   * - R1-E
     - ``signoff sim signoff/p10t_sg13g2.toml write --schematic --samples 0 -j 5 -D netlist=build/write_assist/p10t_ihp-sg13g2_fault.spice --out build/helper_sg13g2/r1e``, on the netlist rendered from the sizes with the ``write_assist_sizes`` patch applied
   * - C1
     - ``make klayout-lvs sg13g2-rules``
   * - M2, M3, MC2
     - ``scavolt margins`` as section Margins gives it
   * - S1
     - ``signoff sim signoff/p10t_sg13g2.toml hold read write standby --schematic --out build/helper_sg13g2/s1 -j 3`` on the earlier sizes
   * - S2
     - ``signoff sim signoff/p10t_sg13g2.toml standby --schematic --corner ss,sf,fs --samples 0 --out build/helper_sg13g2/s2 -j 3`` on the earlier sizes
   * - A1
     - the command of S1 on the first sizes, every device at 0.15 um by 0.13 um
   * - L1
     - ``signoff sim signoff/p10t_sg13g2.toml standby --schematic --corner tt,ff --samples 0 -D netlist=NETLIST`` on copies of the netlist of run A1 with one device lengthened to 0.2 um or 0.39 um, and ``hold write standby --schematic --samples 0`` at all five corners with PM1 at 0.3 um and 0.39 um and PM4 at 0.3 um and 0.39 um, where PM4 at 0.3 um is the netlist of run S1 and gives its figures
   * - W1
     - ``signoff sim signoff/p10t_sg13g2.toml write --schematic --samples 0 -D netlist=NETLIST`` on the netlist of run A1 less MN4 and PM4
   * - R1-C
     - ``signoff sim signoff/p10t_sg13g2.toml write --schematic --samples 0 -j 3 -D netlist=build/write_assist/p10t_ihp-sg13g2_pm3x4.spice``, and the same with ``p10t_ihp-sg13g2_pm3x1.spice``, on the netlists that ``tools/widened_pm3.py`` writes from the earlier sizes with PM3 widened fourfold (or not) and MN2 at 0.15 um
   * - M1, MC
     - ``scavolt margins p10t --pdk ihp-sg13g2 --mc 40 --seed 7``, and the command of ``make mc-long``, on the earlier sizes

Run W1 prints ``wm0_mv`` = -300 mV at tt, which is 0.9 V less 1.2 V, so the nominal supply of the include reaches the deck.

Results on the schematic
------------------------

Figures of runs S3 and S4. S4 gives the leakage and power at ss, sf and fs, and S3 everything else.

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
     - 384.56
     - 393.44
     - 363.15
     - 376.61
     - 368.66
     - at least 120
   * - ``hsnm0_mv``
     - 390.26
     - 409.33
     - 363.15
     - 379.07
     - 376.65
     -
   * - ``hsnm1_mv``
     - 384.56
     - 393.44
     - 367.91
     - 376.61
     - 368.66
     -
   * - ``rsnm_mv``
     - 384.56
     - 393.44
     - 363.15
     - 376.61
     - 368.66
     - at least 60
   * - ``iread_ua``
     - 16.371
     - 11.013
     - 23.032
     - 13.513
     - 19.533
     - at least 2 at tt, at ss as a stretch
   * - ``wm_mv``
     - 442.64
     - 461.63
     - 427.63
     - 414.64
     - 408.62
     - at least 200
   * - ``wm0_mv``
     - 460.64
     - 466.65
     - 451.65
     - 414.64
     - 503.66
     -
   * - ``wm1_mv``
     - 442.64
     - 461.63
     - 427.63
     - 481.64
     - 408.62
     -
   * - ``wm_assist0_mv``
     - start lost (-859.94)
     - start lost (-598.13)
     - start lost (-860.95)
     - 807.66
     - start lost (-892.90)
     - information
   * - ``wm_assist1_mv``
     - start lost (-867.73)
     - start lost (-823.71)
     - start lost (-888.60)
     - start lost (-896.07)
     - 818.65
     - information
   * - ``leak0_pa``
     - 15.236
     - 1.3190
     - 167.24
     - 20.378
     - 33.126
     - at most 200 at tt, at ff as a stretch
   * - ``leak1_pa``
     - 14.579
     - 0.98885
     - 170.69
     - 35.726
     - 18.264
     - at most 200 at tt, at ff as a stretch
   * - ``power0_pw``
     - 13.713
     - 1.1871
     - 150.51
     - 18.340
     - 29.813
     -
   * - ``power1_pw``
     - 13.121
     - 0.88997
     - 153.62
     - 32.153
     - 16.438
     -
   * - ``errors``
     - 0
     - 0
     - 0
     - 0
     - 0
     - at most 0

The read butterflies equal the hold butterflies at every corner to the printed digits, so ``rsnm0_mv`` and ``rsnm1_mv`` are ``hsnm0_mv`` and ``hsnm1_mv``. Where an assisted start is lost, the table gives the gap between Q and QB at WL = 0 in mV that the bench printed instead. Under the assist only leakage holds Q, and on SG13G2 it pulls Q to the new data before WL moves at most corners.

Results after extraction
------------------------

Figures of run E1, on the netlists that ``signoff`` extracts from the layouts with Magic, with 9.88 fF and 31 resistors of wiring in the cell and 620.4 fF and 4,093 resistors in the array.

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
     - 384.89
     - 393.64
     - 363.54
     - 376.84
     - 369.08
     - at least 120
   * - ``rsnm_mv``
     - 384.89
     - 393.64
     - 363.53
     - 376.84
     - 369.08
     - at least 60
   * - ``iread_ua``
     - 16.340
     - 10.997
     - 22.980
     - 13.491
     - 19.493
     - at least 2 at tt, at ss as a stretch
   * - ``wm_mv``
     - 442.64
     - 461.63
     - 427.63
     - 414.64
     - 408.62
     - at least 200
   * - ``leak0_pa``
     - 14.697
     -
     - 165.18
     -
     -
     - at most 200 at tt, at ff as a stretch
   * - ``leak1_pa``
     - 14.155
     -
     - 169.06
     -
     -
     - at most 200 at tt, at ff as a stretch
   * - ``errors``
     - 0
     - 0
     - 0
     - 0
     - 0
     - at most 0

Forty mismatch samples at tt, seeds 1 to 40, give these statistics on both netlists. Sigma is the sample standard deviation, as ``signoff`` takes it.

.. list-table::
   :header-rows: 1
   :widths: 18 10 14 12 18 14 14

   * - Figure
     - Run
     - Mean
     - Sigma
     - Mean less 3 sigma
     - Least
     - Greatest
   * - ``hsnm_mv``
     - S3
     - 377.09
     - 7.44
     - 354.76
     - 354.62
     - 388.55
   * - ``hsnm_mv``
     - E1
     - 378.01
     - 5.95
     - 360.16
     - 361.83
     - 388.47
   * - ``wm_mv``
     - S3
     - 439.51
     - 12.81
     - 401.09
     - 417.65
     - 465.65
   * - ``wm_mv``
     - E1
     - 442.96
     - 14.22
     - 400.30
     - 416.64
     - 467.63

The DC benches see the wiring's resistance and not its capacitance. The hold margin rises by at most 0.42 mV, at fs, and the read current falls by at most 0.23 %, at ff. The write margin is the same to the printed digits at every corner. The extracted netlist carries the junction areas and perimeters of the drawing in place of the schematic's, and the leakage falls by 3.5 % holding 0 and 2.9 % holding 1 at tt, and by 1.2 % and 1.0 % at ff. The mismatch statistics differ between the two netlists because ``signoff`` draws the mismatch of each device of the netlist that it simulates, and the extracted netlist numbers its devices otherwise. The sigma of HSNM after extraction is 20 % below the schematic's here, about two standard errors of 40 samples, while run M3 below, with other seeds, gives 6.95 mV after extraction against 7.31 mV on the schematic (run M2).

Layout
------

``scavolt layout p10t --pdk ihp-sg13g2`` draws the cell into ``build/ihp-sg13g2/gds/p10t.gds`` with the generator of the SKY130 cell and the kit's own rule table, and prints its area. No PCell or kit cell is used. The floorplan is the SKY130 one (the P10T on SKY130 page, section Layout), with each layer of that stack taken by its SG13G2 counterpart.

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - SKY130 layer
     - SG13G2 layer
     - Carries
   * - diff, tap
     - Activ
     - the three strips and both ties
   * - poly
     - GatPoly
     - gates and gate pads
   * - licon1
     - Cont
     - diffusion and gate contacts
   * - li1
     - Metal1
     - Q and QB, straps and landings
   * - mcon
     - Via1
     -
   * - met1
     - Metal2
     - VSS, RWL, WL, WLPD, WLPU, VDD and WLB, horizontal
   * - via
     - Via2
     -
   * - met2
     - Metal3
     - BL and RBL, vertical
   * - psdm
     - pSD
     - the pull-ups and the substrate tie
   * - nsdm, npc
     - none
     - N+ is Activ outside pSD, and the kit has no nitride cut

Every port carries a label and a pin shape on its metal in the top cell, and Q and QB are labelled on Metal1. The rule values sit in their own table in ``scavolt/layout/rules.py``, each with the name of its rule in the SG13G2 Layout Rules, and ``test_sg13g2_rules_match_the_kits_deck`` compares every cited value with the value table of the kit's KLayout DRC deck. Five rules of this kit change the drawing itself, not only its numbers:

- A Cont needs 0.07 um of Activ round it (Cnt.c), so a 0.15 um device cannot hold one. The strip widens to 0.30 um round each contact and steps back 0.07 um from the gate (Gat.d), and the contact stands 0.14 um from the gate rather than the 0.11 um of Cnt.f.
- Via1 is 0.19 um wide and needs 0.01 um of Metal1 on two sides and 0.05 um on the other two (V1.c, V1.c1), where Cont is 0.16 um. Each Via1 therefore sits on a Metal1 landing of its own, and the columns and rows beside it make room for that landing.
- A Metal2 pad under a lone Via2 must hold 0.144 um2 (M2.d). The BL and RBL pads lie across the column at 0.50 um by 0.29 um.
- pSD must enclose a pfet gate by 0.30 um (pSD.i) and keep 0.30 um from an nfet gate (pSD.j), which sets the gap between the pull-down and pull-up strips and the place of the read stack above the substrate tie.
- The VSS rail is doubled by the mirrored neighbour to 0.71 um, wider than 0.39 um, so RWL keeps 0.24 um from it (M2.e).

The SG13G2 cell also carries two supply straps, which the SKY130 cell does not. They run down the cell in Metal3 between BL and RBL, VSS beside BL and VDD beside RBL, each with one Via2 onto its Metal2 rail. The VSS via keeps half of V2.b from the cell's bottom edge, clear of its mirror in the row below. In an array the straps join the rails of every row. Without them, Magic's extraction on this kit joins the rails of the rows only through the resistance of the wells: on the extracted array the source of the read stack in row 7 lay 1.72 MOhm from the VSS port, against 22 Ohm in row 0, and the pattern test gave 112 wrong bits at tt, ff, sf and fs, every read of a 0 in rows 1 to 7, while ngspice stopped at ss with a timestep too small (run E0). The SKY130 array passes the same test without straps.

The cell measures 3.30 um by 4.415 um, 14.57 um2, which is 31 % more than the 11.111 um2 of the SKY130 cell, although the SG13G2 devices are narrower. The contacts, vias and rows set the size on both kits, not the devices. On SG13G2 the contacted diffusion is 0.30 um wide, the Via1 landings reach past the contacts, and the seven Metal2 rows need a pitch of 0.41 um against 0.37 um for met1 on SKY130. The cell misses the 10 um2 stretch row, which gates nothing.

The 8x8 array
-------------

``scavolt layout p10t --pdk ihp-sg13g2`` also draws ``build/ihp-sg13g2/gds/p10t_8x8.gds``, the cell tiled 8 by 8 by the SKY130 array's generator, with odd rows mirrored and the same labels (the P10T on SKY130 page, section The 8x8 array). It measures 26.40 by 35.32 um, 932.448 um2, which is 64 cells of 14.569 um2. The cell's supply straps join the VDD and VSS rails of all rows, so the sign-off configuration states no ``joined`` ports for this array, and LVS passes with one VDD and one VSS net.

The pattern bench is the SKY130 one, rendered once for the P10T with the same schedule and slot of 9.25 ns, and its precharge device on each RBL is a kit pfet of 2 by 0.13 um (``benches/precharge_sg13g2.sp``). The schematic array gives no wrong bit at the five corners (runs S3 and P1), and so does the extracted array (runs E1 and P2).

.. list-table:: Pattern test of the SG13G2 8x8 array, delays in ns
   :header-rows: 1

   * - Corner
     - Errors, schematic (S3)
     - Errors, extracted (E1)
     - Slowest read, schematic (P1)
     - Slowest read, extracted (P2)
     - Slowest write, schematic (P1)
     - Slowest write, extracted (P2)
   * - tt
     - 0
     - 0
     - 0.1803
     - 0.4457
     - 0.0971
     - 0.1101
   * - ss
     - 0
     - 0
     - 0.2542
     - 0.6560
     - 0.1214
     - 0.1393
   * - ff
     - 0
     - 0
     - 0.1305
     - 0.3307
     - 0.0809
     - 0.0884
   * - sf
     - 0
     - 0
     - 0.2072
     - 0.5342
     - 0.0965
     - 0.1098
   * - fs
     - 0
     - 0
     - 0.1543
     - 0.3822
     - 0.0959
     - 0.1077

The slowest read of the extracted array takes 0.656 ns at ss, 4.7 times less than the 3.08 ns of SKY130 at fs, because the SG13G2 read stack carries about 2.7 times the current, and the read window of half the slot gives it 7.0 times its delay. The extracted array reads 2.5 to 2.6 times slower than the schematic one and writes 9 to 15 % slower. One transient of the extracted array with the timing bench took 305 s at fs in run P2, with five runs and the faults of run E1 sharing the eight cores, against 202 s on SKY130 (the P10T on SKY130 page, section The 8x8 array).

Sign-off
--------

``signoff run signoff/p10t_sg13g2.toml`` runs the kit's KLayout DRC deck, LVS with Magic and netgen, extraction with resistance and capacitance, every row of the specification on the extracted cell and array at the five corners with 40 mismatch samples at tt, and the faults. Run E1 was stopped during a fault that is no longer an entry (below), and run E2, the same command in CI, ends with::

   SIGNOFF OPEN p10t_sg13g2 (not signed off): 4 passed; open: faults; not applicable: lock, lef, rebuilt, goals

DRC, LVS and extraction pass on ``p10t`` and ``p10t_8x8``, and the lock, which CI can't compare as it has no copy of the locked files, passes in ``signoff lock`` and in runs made beside them, where LVS matches 10 devices and 9 ports in the cell and 640 devices and 58 ports in the array. Every row of the specification is met after extraction, the pattern row among them, and ``faults`` is open only for ``write_assist_sizes``, which ``signoff/pending`` lists. LVS is Magic and netgen, as ``signoff`` runs it on this kit. The specification asks for the kit's KLayout LVS deck as well, which ``signoff`` does not run, and ``signoff/pending`` keeps that item as a ``tool:`` row while the project's own run of that deck stands in (section Own checks).

.. list-table::
   :header-rows: 1
   :widths: 22 40 14 24

   * - Fault
     - Planted as
     - Must fail
     - Result in run E1
   * - ``spacing_cut``
     - the Q cross-couple track moved 0.04 um towards the QB track, leaving 0.14 um of Metal1 spacing where M1.b asks for 0.18 um
     - ``drc``
     - caught by M1.b in the cell and the array
   * - ``q_qb_short_lvs``
     - a Metal2 bar with a Via1 on the Q strap and another on the QB track, each on its own landing
     - ``lvs``
     - caught
   * - ``q_qb_short_pattern``
     - the same bar, which the array copies into every cell
     - ``spec:pattern``
     - caught at tt in run E1, 128 wrong bits; not an entry of the configuration
   * - ``write_assist_sizes``
     - PM3 widened fourfold to 0.6 um and MN2 cut to the minimum width of 0.15 um
     - ``spec:wm``
     - not caught
   * - ``max_aggregation``
     - ``worst()`` of the agreement check taking the greatest value of a row bounded below
     - its command, ``scavolt agree p10t --pdk ihp-sg13g2 --samples 0``
     - caught

Each patch is its own file under ``tests/faults/`` with the suffix ``_sg13g2``, beside the SKY130 one. Run E1 planted ``q_qb_short_pattern`` once: every read of one of the two values went wrong at tt, 128 wrong bits, while its ss run had not ended after 11 minutes when the run was stopped, because the shorted cells fight at every step. Its five transients of the extracted array, at about 5 minutes each and longer under the short, would take CI past its 60 minutes on two cores beside the SKY130 pattern fault (design review R10), so the fault is no entry of ``signoff/p10t_sg13g2.toml`` and ``signoff/pending`` lists it. The ``max_aggregation`` entry runs the agreement check's unit test of ``worst()``, because the sized cell's corners of the write margin lie within 12.8 % of each other, under the check's 15 %, and the agreement run itself no longer shows the fault.

With the write-assist fault the worst write margin on the schematic falls from 408.62 mV at fs to 391.64 mV at sf (run R1-E), where the written 0 sets it. The written 0 loses 22 to 37 mV at every corner and the written 1 up to 13 mV. After extraction the worst margin is the same, 391.64 mV at sf (run F1). Both stay far above the 200 mV row. Design review R1 gives the reason: at the flip PM3 conducts in weak inversion in series with PM1, so a fourfold width changes the pull-up of Q by little. The entry stays, failing, and ``signoff/pending`` lists it with its figures. Neither the bench nor the cell is changed to catch it.

Own checks
----------

The specification asks for three checks on SG13G2 that ``signoff`` does not make. The project makes them with its own code, and ``make test`` runs them on the cell and on the 8x8 array through two targets.

.. list-table::
   :header-rows: 1
   :widths: 22 34 44

   * - Check
     - Command
     - Result on ``p10t`` and ``p10t_8x8`` (run C1)
   * - LVS with the kit's KLayout deck
     - ``make klayout-lvs``
     - match: 10 devices, 14 nets and 9 ports in the cell; 640 devices, 378 nets and 58 ports in the array
   * - LU.b
     - ``make sg13g2-rules``
     - worst distance 2.028 um in each, at (2.989, 2.144) um in the cell, against 20 um
   * - space beside wide metal
     - ``make sg13g2-rules``
     - in the cell no line wider than a rule's width; in the array a least margin of 0.000 um (M2.e) at (13.200, 9.305) um

``make klayout-lvs`` runs ``python3 -m scavolt.lvs CELL --pdk ihp-sg13g2`` for the cell and the array. It writes the schematic netlist with the kit's transistors as M elements (``build/ihp-sg13g2/lvs/CELL/CELL.cdl``, the array's with the cell's subcircuit above it), because the deck's netlist reader takes an X line as a call of a subcircuit. It then runs the kit's ``run_lvs.py`` on ``build/ihp-sg13g2/gds/CELL.gds`` and reads the deck's report, ``run/CELL.lvsdb``, with KLayout's own reader. The array is compared with no implicit nets, so its supply straps must join its rails. The deck's script ends with status 0 even where the netlists differ, so the report alone decides. Every circuit, net, device and pin pair must match, and every port of the schematic must be a pin of both netlists. A missing deck or report, a report that can't be read and a deck that stops with an error each fail the target. The labels Q and QB become two more pins of the layout, which the comparison pairs with the internal nets. With the ``q_qb_short_lvs`` patch applied to a copy, the deck reports the nets Q and QB as one and the target fails (``test_q_qb_short_fails_it``).

``python3 -m scavolt.drc.lu_b GDS`` takes N+ Activ in PWell as Activ outside pSD and NWell, and a substrate tie as Activ in pSD outside NWell and GatPoly that holds a Cont. It grows the ties by a regular polygon of 1024 sides inside a circle of radius d, with a vertex on each axis, and finds the least d in whole nanometres that covers every N+ area. That distance is exact along the axes and at most about 1.5 nm too long on a diagonal, which errs on the side of a failure. The worst distance on the cell lies at the top right corner of the pull-down strip, (2.99, 2.145) um. The nearest point of the tie is its top right corner, (1.95, 0.405) um, so by hand the distance is the square root of 1.04 squared plus 1.74 squared, 2.027 um, against 2.028 um measured.

``python3 -m scavolt.drc.wide_metal GDS`` takes the wide part of a line as what survives shrinking the metal by half the rule's width and growing it back, and looks for neighbours with KLayout's space check over a run longer than the rule's. It reports the least space less the rule's space for every rule that has a wide line, and the least of those margins.

.. list-table::
   :header-rows: 1
   :widths: 20 16 22 20 22

   * - Rule
     - Layers
     - Line wider than
     - Run above
     - Space at least
   * - M1.e
     - Metal1
     - 0.3 um
     - 1 um
     - 0.22 um
   * - M2.e to M5.e
     - Metal2 to Metal5
     - 0.39 um
     - 1 um
     - 0.24 um
   * - M1.f to M5.f
     - Metal1 to Metal5
     - 10 um
     - 10 um
     - 0.6 um
   * - TM2.bR
     - TopMetal2
     - 5 um
     - 50 um
     - 5 um

No line of the cell passes a rule's width. The widest is the Metal2 VSS rail at 0.355 um, which the mirrored row doubles to 0.71 um in the array, and the generator keeps RWL 0.24 um from it for that reason (section Layout). The array's least margin is that space, exactly at M2.e, between the VSS rail shared by rows 1 and 2 and the RWL track of row 2. Both scripts stop with exit status 2, and the target with them, on a file that is not a layout, on a layout without the layers that they measure, and where LU.b finds no N+ area or no tie. ``tests/test_drc.py`` draws small layouts one grid step on each side of every limit.

Margins
-------

``scavolt margins p10t --pdk ihp-sg13g2 --mc 40 --seed 7`` gives every figure of the schematic at tt and at its two worst corners and then 40 samples at tt (run M2, 20 s on six cores), and with ``--extracted`` the same on the extracted cell (run M3, 23 s). ``make mc-long`` runs ``scavolt margins p10t --pdk ihp-sg13g2 --mc 500 --seed 1 --plots --beside-ci`` (run MC2, 192 s on four cores beside other runs). ``power0`` and ``power1`` are the standby power holding 0 and holding 1.

.. list-table:: Margins of the P10T on ihp-sg13g2, schematic (M2) and extracted (M3)
   :header-rows: 1

   * - Figure
     - Unit
     - tt, M2
     - Worst two, M2
     - tt, M3
     - Worst two, M3
   * - hsnm
     - mV
     - 384.6
     - 363.1 (ff), 368.7 (fs)
     - 384.9
     - 363.5 (ff), 369.1 (fs)
   * - rsnm
     - mV
     - 384.6
     - 363.1 (ff), 368.7 (fs)
     - 384.9
     - 363.5 (ff), 369.1 (fs)
   * - wm
     - mV
     - 442.6
     - 408.6 (fs), 414.6 (sf)
     - 442.6
     - 408.6 (fs), 414.6 (sf)
   * - power0
     - pW
     - 13.71
     - 150.5 (ff), 29.81 (fs)
     - 13.23
     - 148.7 (ff), 29.33 (fs)
   * - power1
     - pW
     - 13.12
     - 153.6 (ff), 32.15 (sf)
     - 12.74
     - 152.2 (ff), 31.63 (sf)
   * - iread
     - uA
     - 16.37
     - 11.01 (ss), 13.51 (sf)
     - 16.34
     - 11.00 (ss), 13.49 (sf)

.. list-table:: Monte Carlo of the P10T on ihp-sg13g2 at tt, in mV
   :header-rows: 1

   * - Figure
     - Run
     - Samples
     - Mean
     - Sigma
     - Mean less 3 sigma
     - Mean less 4 sigma
     - Worst (sample)
   * - hsnm
     - M2
     - 40
     - 377.44
     - 7.31
     - 355.50
     - 348.19
     - 364.77 (70038)
   * - hsnm
     - M3, extracted
     - 40
     - 378.47
     - 6.95
     - 357.61
     - 350.66
     - 364.03 (70022)
   * - hsnm
     - MC2
     - 500
     - 378.19
     - 6.51
     - 358.65
     - 352.14
     - 357.01 (10262)
   * - hsnm
     - S3 (CI)
     - 40
     - 377.09
     - 7.44
     - 354.76
     - 347.32
     -
   * - wm
     - M2
     - 40
     - 442.06
     - 10.51
     - 410.53
     - 400.02
     - 418.65 (70038)
   * - wm
     - M3, extracted
     - 40
     - 437.26
     - 11.46
     - 402.87
     - 391.40
     - 414.64 (70001)
   * - wm
     - MC2
     - 500
     - 440.16
     - 12.73
     - 401.98
     - 389.25
     - 404.64 (10023)
   * - wm
     - S3 (CI)
     - 40
     - 439.51
     - 12.81
     - 401.09
     - 388.28
     -

Mean less four sigma stays above 0 for both figures over 500 samples, at 352.14 mV on HSNM and 389.25 mV on the write margin, and the 500 samples agree with the 40 of CI within 1.1 % on mean less three sigma.

Rows
----

Each row's worst figure before extraction (run S3) and after it (run E1), with its corner.

.. list-table::
   :header-rows: 1
   :widths: 24 18 20 20 18

   * - Row
     - Bound
     - Schematic (S3)
     - Extracted (E1)
     - Status (E1)
   * - hsnm
     - at least 120 mV
     - 363.15 at ff
     - 363.54 at ff
     - met
   * - rsnm
     - at least 60 mV
     - 363.15 at ff
     - 363.53 at ff
     - met
   * - wm
     - at least 200 mV
     - 408.62 at fs, writing 1
     - 408.62 at fs, writing 1
     - met
   * - leak_hold0
     - at most 200 pA
     - 15.236 at tt
     - 14.697 at tt
     - met
   * - leak_hold1
     - at most 200 pA
     - 14.579 at tt
     - 14.155 at tt
     - met
   * - iread
     - at least 2 uA
     - 16.371 at tt
     - 16.340 at tt
     - met
   * - hsnm_mc
     - mean less 3 sigma at least 0 mV
     - 354.76 at tt
     - 360.16 at tt
     - met
   * - wm_mc
     - mean less 3 sigma at least 0 mV
     - 401.09 at tt
     - 400.30 at tt
     - met
   * - pattern
     - at most 0 bits
     - 0 at every corner
     - 0 at every corner
     - met
   * - area (stretch)
     - at most 10 um2
     -
     - 14.569
     - missed
   * - iread_ss (stretch)
     - at least 2 uA
     - 11.013 at ss
     - 10.997 at ss
     - met
   * - leak_hold0_ff (stretch)
     - at most 200 pA
     - 167.24 at ff
     - 165.18 at ff
     - met
   * - leak_hold1_ff (stretch)
     - at most 200 pA
     - 170.69 at ff
     - 169.06 at ff
     - met

CI runs ``signoff sim`` on the schematic in ``make schematic`` and then ``signoff run signoff/p10t_sg13g2.toml``, which ends with SIGNOFF OPEN for the ``write_assist_sizes`` fault alone. With ``worst()`` taking the greatest value, the predicted worst write margin would be 460.77 mV at ss against the 408.62 mV that signoff reports at fs, 12.8 % apart, and the worst HSNM 392.47 mV at ss against 363.15 mV at ff, 8.1 % apart, so the agreement run passes the fault and its unit test catches it (section Sign-off).
