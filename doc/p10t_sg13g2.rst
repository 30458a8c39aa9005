P10T on SG13G2
==============

The P10T cell on SG13G2 is the cell of the page P10T on SKY130 (``doc/p10t_sky130.rst``), with the same schematic, ports, control levels and benches, rendered with the kit's lv devices ``sg13_lv_nmos`` and ``sg13_lv_pmos``. It is specified at 0.9 V and 27 C by ``signoff/p10t_sg13g2.limits.toml`` and configured by ``signoff/p10t_sg13g2.toml``. The cell is drawn by the project's layout generator and signed off after extraction, section Layout below. The 8x8 array is not drawn on this kit yet, so its pattern row stays open. Figures before extraction come from the schematic netlist ``build/ihp-sg13g2/netlist/p10t.spice``, which ``scavolt netlist p10t --pdk ihp-sg13g2`` renders, and figures after extraction from the netlist that ``signoff`` extracts from the layout.

The write bench sweeps WL up to the nominal supply of the lv devices, 1.2 V. The bench takes ``vnominal`` from ``benches/nominal_sg13g2.sp``, which the configuration names in its ``[spice] include``, as SKY130's names ``benches/nominal_sky130.sp`` with 1.8 V. A cell that never flips therefore prints a write margin of VDD minus 1.2 V.

SG13G2 names its corners by the nfet first, so sf has the slow nfet and the fast pfet and fs the fast nfet and the slow pfet (README, Device fits). On SKY130 the skew of sf and fs runs the other way.

Sizes
-----

Every device is 0.15 um by 0.13 um, the kit's minimum, except PM4, which is 0.3 um long. The reason for each size is in ``cells/sizes/ihp-sg13g2/p10t.toml``. With every device at the minimum (run A1) each binding row is met, and only the stretch row of leakage at ff is missed, by the cell holding 0. The lengths were then studied one device at a time (run L1).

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

Runs S1 to R1-C were made with ``signoff sim`` on 25 December 2026 at 0.9 V and 27 C, on the schematic and with ``-j 3``, and their run folders are under ``build/helper_sg13g2/``. Runs E1 and F1 were made with ``signoff run`` on 26 December 2026 on the sources of the commit that last changed this page.

.. list-table::
   :header-rows: 1
   :widths: 8 92

   * - Run
     - Command
   * - S1
     - ``signoff sim signoff/p10t_sg13g2.toml hold read write standby --schematic --out build/helper_sg13g2/s1 -j 3``, which runs every bench at the corners of its rows and 40 mismatch samples at tt (seeds 1 to 40). ``make schematic`` runs the same command with ``--out build/schematic/p10t/ihp-sg13g2``, and it was not run through ``make`` for this page.
   * - S2
     - ``signoff sim signoff/p10t_sg13g2.toml standby --schematic --corner ss,sf,fs --samples 0 --out build/helper_sg13g2/s2 -j 3``, for the leakage at the corners that no row asks for
   * - A1
     - the command of S1 on the first sizes, every device at 0.15 um by 0.13 um
   * - L1
     - ``signoff sim signoff/p10t_sg13g2.toml standby --schematic --corner tt,ff --samples 0 -D netlist=NETLIST`` on copies of the netlist of run A1 with one device lengthened to 0.2 um or 0.39 um, and ``hold write standby --schematic --samples 0`` at all five corners with PM1 at 0.3 um and 0.39 um and PM4 at 0.3 um and 0.39 um, where PM4 at 0.3 um is the netlist of run S1 and gives its figures
   * - W1
     - ``signoff sim signoff/p10t_sg13g2.toml write --schematic --samples 0 -D netlist=NETLIST`` on the netlist of run A1 less MN4 and PM4
   * - R1-C
     - ``signoff sim signoff/p10t_sg13g2.toml write --schematic --samples 0 -j 3 -D netlist=build/write_assist/p10t_ihp-sg13g2_pm3x4.spice``, and the same with ``p10t_ihp-sg13g2_pm3x1.spice``, on the netlists that ``tools/widened_pm3.py`` writes from the committed sizes with PM3 widened fourfold (or not) and MN2 at 0.15 um

   * - E1
     - ``signoff run signoff/p10t_sg13g2.toml``, which runs the kit's KLayout DRC deck, LVS with Magic and netgen, extraction with resistance and capacitance, every row of the specification on the extracted cell at its corners with 40 mismatch samples at tt (seeds 1 to 40), and the faults
   * - F1
     - the ``write_assist_sizes`` fault of run E1, which ``signoff`` runs on the extracted netlist of the patched sizes with ``--only =spec --items=wm``; its report is ``build/signoff/p10t_sg13g2/faults/write_assist_sizes/run/report.json``

Run W1 prints ``wm0_mv`` = -300 mV at tt, which is 0.9 V less 1.2 V, so the nominal supply of the include reaches the deck.

Results on the schematic
------------------------

Figures of runs S1 and S2. S2 gives the leakage and power at ss, sf and fs, and S1 everything else.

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
     - 389.70
     - 403.95
     - 362.82
     - 381.05
     - 368.81
     - at least 120
   * - ``hsnm0_mv``
     - 390.72
     - 404.08
     - 365.72
     - 382.14
     - 369.83
     -
   * - ``hsnm1_mv``
     - 389.70
     - 403.95
     - 362.82
     - 381.05
     - 368.81
     -
   * - ``rsnm_mv``
     - 389.70
     - 403.95
     - 362.82
     - 381.05
     - 368.81
     - at least 60
   * - ``iread_ua``
     - 18.713
     - 12.275
     - 26.178
     - 15.255
     - 22.238
     - at least 2 at tt, at ss as a stretch
   * - ``wm_mv``
     - 431.62
     - 453.61
     - 411.62
     - 417.65
     - 393.62
     - at least 200
   * - ``wm0_mv``
     - 465.64
     - 466.64
     - 463.66
     - 417.65
     - 509.68
     -
   * - ``wm1_mv``
     - 431.62
     - 453.61
     - 411.62
     - 474.62
     - 393.62
     -
   * - ``wm_assist0_mv``
     - start lost (-884.17)
     - start lost (-685.23)
     - start lost (-880.77)
     - 806.66
     - start lost (-897.72)
     - information
   * - ``wm_assist1_mv``
     - start lost (-869.38)
     - start lost (-811.77)
     - start lost (-888.18)
     - start lost (-896.73)
     - 803.67
     - information
   * - ``leak0_pa``
     - 13.388
     - 0.85305
     - 182.02
     - 18.796
     - 33.214
     - at most 200 at tt, at ff as a stretch
   * - ``leak1_pa``
     - 6.7773
     - 0.53031
     - 97.741
     - 11.242
     - 15.455
     - at most 200 at tt, at ff as a stretch
   * - ``power0_pw``
     - 12.049
     - 0.76775
     - 163.81
     - 16.917
     - 29.892
     -
   * - ``power1_pw``
     - 6.0995
     - 0.47728
     - 87.967
     - 10.118
     - 13.910
     -

The read butterflies equal the hold butterflies at every corner to the printed digits, so ``rsnm0_mv`` and ``rsnm1_mv`` are ``hsnm0_mv`` and ``hsnm1_mv``. Where an assisted start is lost, the table gives the gap between Q and QB at WL = 0 in mV that the bench printed instead. Under the assist only leakage holds Q, and on SG13G2 it pulls Q to the new data before WL moves at most corners.

Forty mismatch samples at tt in run S1 give these statistics. Sigma is the sample standard deviation, as ``signoff`` takes it.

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
     - 378.14
     - 9.95
     - 348.29
     - 354.08
     - 393.57
   * - ``wm_mv``
     - 428.78
     - 15.81
     - 381.34
     - 395.63
     - 460.66
   * - ``wm0_mv``
     - 462.77
     - 18.88
     - 406.14
     - 419.64
     - 502.64
   * - ``wm1_mv``
     - 429.65
     - 16.02
     - 381.60
     - 395.63
     - 460.66

Results after extraction
------------------------

Figures of run E1, on the netlist that ``signoff`` extracts from the layout with Magic, with 7.75 fF and 31 resistors of wiring.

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
     - 390.08
     - 404.18
     - 363.38
     - 381.30
     - 369.26
     - at least 120
   * - ``rsnm_mv``
     - 390.08
     - 404.18
     - 363.38
     - 381.30
     - 369.26
     - at least 60
   * - ``iread_ua``
     - 18.676
     - 12.256
     - 26.117
     - 15.228
     - 22.190
     - at least 2 at tt, at ss as a stretch
   * - ``wm_mv``
     - 431.62
     - 453.61
     - 411.62
     - 417.65
     - 393.62
     - at least 200
   * - ``wm0_mv``
     - 465.64
     - 466.64
     - 463.66
     - 417.65
     - 509.68
     -
   * - ``wm1_mv``
     - 431.62
     - 453.61
     - 411.62
     - 474.62
     - 393.62
     -
   * - ``leak0_pa``
     - 12.995
     -
     - 180.52
     -
     -
     - at most 200 at tt, at ff as a stretch
   * - ``leak1_pa``
     - 6.4112
     -
     - 96.347
     -
     -
     - at most 200 at tt, at ff as a stretch

Forty mismatch samples at tt in run E1 give a mean of 381.02 mV and a sigma of 8.14 mV on ``hsnm_mv`` (356.60 mV less three sigma, least 359.45 mV), and a mean of 432.93 mV and a sigma of 17.55 mV on ``wm_mv`` (380.27 mV less three sigma, least 393.63 mV).

The DC benches see the wiring's resistance and not its capacitance. The hold margin rises by at most 0.56 mV and the read current falls by at most 0.23 %, both at ff. The write margin is the same to the printed digits at every corner. The extracted netlist carries the junction areas and perimeters of the drawing in place of the schematic's 0.0465 um2 and 0.92 um on every junction, and the leakage falls by 2.9 % holding 0 and 5.4 % holding 1 at tt, and by 0.8 % and 1.4 % at ff. The mismatch statistics differ from those of run S1 because ``signoff`` draws the mismatch of each device of the netlist that it simulates, and the extracted netlist numbers its devices otherwise.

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

The cell measures 3.30 um by 4.415 um, 14.57 um2, which is 31 % more than the 11.111 um2 of the SKY130 cell, although the SG13G2 devices are narrower. The contacts, vias and rows set the size on both kits, not the devices. On SG13G2 the contacted diffusion is 0.30 um wide, the Via1 landings reach past the contacts, and the seven Metal2 rows need a pitch of 0.41 um against 0.37 um for met1 on SKY130. The cell misses the 10 um2 stretch row, which gates nothing.

Sign-off
--------

Run E1 ends with::

   SIGNOFF OPEN p10t_sg13g2 (not signed off): 4 passed; open: spec, faults; not applicable: lef, rebuilt, goals

The lock, DRC, LVS and extraction pass on ``p10t``, where LVS matches 10 devices and 9 ports. ``spec`` is open only for the pattern row, because the 8x8 array is not drawn on this kit, and ``faults`` only for ``write_assist_sizes``. Both stand in ``signoff/pending``. LVS is Magic and netgen, as ``signoff`` runs it on this kit. The specification asks for the kit's KLayout LVS deck as well, which ``signoff`` does not run, and ``signoff/pending`` keeps that item as a ``tool:`` row.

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
     - caught by M1.b
   * - ``q_qb_short_lvs``
     - a Metal2 bar with a Via1 on the Q strap and another on the QB track, each on its own landing
     - ``lvs``
     - caught
   * - ``write_assist_sizes``
     - PM3 widened fourfold to 0.6 um; MN2 is already at the minimum width of 0.15 um
     - ``spec:wm``
     - not caught
   * - ``max_aggregation``
     - ``worst()`` of the agreement check taking the greatest value of a row bounded below
     - its command, ``scavolt agree p10t --pdk ihp-sg13g2 --samples 0``
     - caught

Each patch is its own file under ``tests/faults/`` with the suffix ``_sg13g2``, beside the SKY130 one. With the write-assist fault the worst write margin after extraction is 393.62 mV at fs in run F1, as in run E1, because writing 1 at fs sets it and PM3 only opposes a written 0. The written 0 falls by 21 to 37 mV on the schematic (run R1-C), to 395.64 mV at sf at the lowest, which stays above the worst written 1. Design review R1 gives the reason: at the flip PM3 conducts in weak inversion in series with PM1, so a fourfold width changes the pull-up of Q by little, and MN2 has no width to give up. The entry stays, failing, and ``signoff/pending`` lists it with its figures. Neither the bench nor the cell is changed to catch it.

Margins
-------

``scavolt margins p10t --pdk ihp-sg13g2 --mc 40 --seed 7`` gives every figure of the schematic at tt and at its two worst corners and then 40 samples at tt (run M1, 13 s on six cores on 26 December 2026). Run M1 was made before the cell was drawn, and ``--extracted`` now runs the same on the extracted netlist. ``make mc-long`` runs ``scavolt margins p10t --pdk ihp-sg13g2 --mc 500 --seed 1 --plots --beside-ci`` (run MC, 117 s on six cores while CI ran on the other two). ``power0`` and ``power1`` are the standby power holding 0 and holding 1.

.. list-table:: Margins of the P10T on ihp-sg13g2, run M1 (schematic)
   :header-rows: 1

   * - Figure
     - Unit
     - tt
     - Worst two
   * - hsnm
     - mV
     - 389.70
     - 362.82 (ff), 368.81 (fs)
   * - rsnm
     - mV
     - 389.70
     - 362.82 (ff), 368.81 (fs)
   * - wm
     - mV
     - 431.62
     - 393.62 (fs), 411.63 (ff)
   * - power0
     - pW
     - 12.05
     - 163.81 (ff), 29.89 (fs)
   * - power1
     - pW
     - 6.100
     - 87.97 (ff), 13.91 (fs)
   * - iread
     - uA
     - 18.71
     - 12.28 (ss), 15.25 (sf)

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
     - M1
     - 40
     - 378.02
     - 9.12
     - 350.66
     - 341.55
     - 358.24 (70024)
   * - hsnm
     - MC
     - 500
     - 379.25
     - 8.30
     - 354.36
     - 346.06
     - 349.41 (10262)
   * - hsnm
     - S1 (CI)
     - 40
     - 378.14
     - 9.95
     - 348.29
     - 338.33
     - 
   * - wm
     - M1
     - 40
     - 431.05
     - 13.68
     - 390.01
     - 376.33
     - 404.63 (70038)
   * - wm
     - MC
     - 500
     - 429.34
     - 15.81
     - 381.90
     - 366.09
     - 383.64 (10023)
   * - wm
     - S1 (CI)
     - 40
     - 428.78
     - 15.81
     - 381.34
     - 365.52
     - 

Mean less four sigma stays above 0 for both figures over 500 samples, at 346.06 mV on HSNM and 366.09 mV on the write margin, and the 500 samples agree with the 40 of CI within 1.8 % on mean less three sigma.

Rows
----

Each row's worst figure before extraction (run S1) and after it (run E1), with its corner.

.. list-table::
   :header-rows: 1
   :widths: 24 18 20 20 18

   * - Row
     - Bound
     - Schematic (S1)
     - Extracted (E1)
     - Status (E1)
   * - hsnm
     - at least 120 mV
     - 362.82 at ff
     - 363.38 at ff
     - met
   * - rsnm
     - at least 60 mV
     - 362.82 at ff
     - 363.38 at ff
     - met
   * - wm
     - at least 200 mV
     - 393.62 at fs, writing 1
     - 393.62 at fs, writing 1
     - met
   * - leak_hold0
     - at most 200 pA
     - 13.388 at tt
     - 12.995 at tt
     - met
   * - leak_hold1
     - at most 200 pA
     - 6.7773 at tt
     - 6.4112 at tt
     - met
   * - iread
     - at least 2 uA
     - 18.713 at tt
     - 18.676 at tt
     - met
   * - hsnm_mc
     - mean less 3 sigma at least 0 mV
     - 348.29 at tt
     - 356.60 at tt
     - met
   * - wm_mc
     - mean less 3 sigma at least 0 mV
     - 381.34 at tt
     - 380.27 at tt
     - met
   * - pattern
     - at most 0 bits
     -
     -
     - open: no array on this kit
   * - area (stretch)
     - at most 10 um2
     -
     - 14.57
     - missed
   * - iread_ss (stretch)
     - at least 2 uA
     - 12.275 at ss
     - 12.256 at ss
     - met
   * - leak_hold0_ff (stretch)
     - at most 200 pA
     - 182.02 at ff
     - 180.52 at ff
     - met
   * - leak_hold1_ff (stretch)
     - at most 200 pA
     - 97.741 at ff
     - 96.347 at ff
     - met

CI runs ``signoff sim`` on the schematic in ``make schematic`` and then ``signoff run signoff/p10t_sg13g2.toml``, which ends with SIGNOFF OPEN for the two items above. The ``max_aggregation`` fault is caught by the write margin alone. With ``worst()`` taking the greatest value, the predicted worst write margin is 453.30 mV at ss against the 393.62 mV that signoff reports at fs, 15.2 % apart, while the corners of HSNM lie within 10.9 % of each other (``signoff run signoff/p10t_sg13g2.toml --only faults``).
