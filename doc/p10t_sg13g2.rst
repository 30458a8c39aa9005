P10T on SG13G2
==============

The P10T cell on SG13G2 is the cell of the page P10T on SKY130 (``doc/p10t_sky130.rst``), with the same schematic, ports, control levels and benches, rendered with the kit's lv devices ``sg13_lv_nmos`` and ``sg13_lv_pmos``. It is specified at 0.9 V and 27 C by ``signoff/p10t_sg13g2.limits.toml`` and configured by ``signoff/p10t_sg13g2.toml``. Only the schematic is built. The cell and the 8x8 array have no layout yet, so every figure on this page comes from the schematic netlist ``build/ihp-sg13g2/netlist/p10t.spice``, which ``scavolt netlist p10t --pdk ihp-sg13g2`` renders.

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

Every run was made with ``signoff sim`` on 25 December 2026 at 0.9 V and 27 C, on the schematic and with ``-j 3``. Run folders are under ``build/helper_sg13g2/``.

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

Margins
-------

``scavolt margins p10t --pdk ihp-sg13g2 --mc 40 --seed 7`` gives every figure of the schematic at tt and at its two worst corners and then 40 samples at tt (run M1, 13 s on six cores on 26 December 2026). The cell has no layout on this kit yet, so ``--extracted`` is refused. ``make mc-long`` runs ``scavolt margins p10t --pdk ihp-sg13g2 --mc 500 --seed 1 --plots --beside-ci`` (run MC, 117 s on six cores while CI ran on the other two). ``power0`` and ``power1`` are the standby power holding 0 and holding 1.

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

.. list-table::
   :header-rows: 1
   :widths: 24 18 18 14 26

   * - Row
     - Bound
     - Corners
     - Worst at
     - Status (S1)
   * - hsnm
     - at least 120 mV
     - all five
     - ff
     - met on the schematic
   * - rsnm
     - at least 60 mV
     - all five
     - ff
     - met on the schematic
   * - wm
     - at least 200 mV
     - all five
     - fs, writing 1
     - met on the schematic
   * - leak_hold0, leak_hold1
     - at most 200 pA
     - tt
     - tt
     - met on the schematic
   * - iread
     - at least 2 uA
     - tt
     - tt
     - met on the schematic
   * - hsnm_mc, wm_mc
     - mean less 3 sigma at least 0 mV
     - tt, 40 samples
     - tt
     - met on the schematic
   * - pattern
     - at most 0 bits
     - all five
     -
     - not built, pending
   * - area (stretch)
     - at most 10 um2
     -
     -
     - no layout yet
   * - iread_ss (stretch)
     - at least 2 uA
     - ss
     - ss
     - met on the schematic
   * - leak_hold0_ff, leak_hold1_ff (stretch)
     - at most 200 pA
     - ff
     - ff
     - met on the schematic

A row met on the schematic is not signed off. Until the layout is drawn and extracted, ``signoff run signoff/p10t_sg13g2.toml`` holds every row open under ``p10t_sg13g2:spec`` in ``signoff/pending``. CI runs that command after ``make schematic``. It ends with SIGNOFF OPEN, with the rows open under that item. The ``max_aggregation`` fault is caught by the write margin alone. With ``worst()`` taking the greatest value, the predicted worst write margin is 453.30 mV at ss against the 393.62 mV that signoff reports at fs, 15.2 % apart, while the corners of HSNM lie within 10.9 % of each other (``signoff run signoff/p10t_sg13g2.toml --only faults``).
