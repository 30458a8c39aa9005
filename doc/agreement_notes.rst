Changes to the equations
------------------------

Two changes of 25 December 2026 moved the leakage holding 1 and the read current of the P10T cell on sky130A. There the margins moved by less than 0.01 % and the leakage holding 0 by less than 0.05 %. On ihp-sg13g2 only the leakage holding 1 moved by more than 0.13 %, by 4.1 % at most (0.185 to 0.193 pA at ss, against 0.530 pA in ``signoff sim signoff/p10t_sg13g2.toml standby --schematic --corner ss``, run L2), because the junction conductance of that kit's nfet fits lies below 0.01 pS.

Leakage holding 1
~~~~~~~~~~~~~~~~~

The sky130A fits carry a conductance of about 1 pS across the drain junction, where ngspice puts its minimum conductance. The equations used to pass that current through the channel to the source. Where a source sits above its body, as MN4's does at Q holding 1, that put 0.9 pA into Q that ngspice draws out of Q into the body, and the current jumped where drain and source met. At some sizes the solver took that jump for the state holding 1. Each junction now conducts from its own diffusion to the body, which is continuous. The table gives the leakage holding 1 at the committed sizes from the equations before and after the change, against ``signoff sim signoff/p10t_sky130.toml standby --schematic --corner CORNER`` (run L1).

.. list-table::
   :header-rows: 1

   * - Corner
     - ngspice, pA
     - Before, pA
     - After, pA
   * - tt
     - 9.870
     - 8.025 (-18.7 %)
     - 9.850 (-0.2 %)
   * - ss
     - 4.927
     - 3.124 (-36.6 %)
     - 4.924 (-0.1 %)
   * - ff
     - 59.64
     - 55.28 (-7.3 %)
     - 57.14 (-4.2 %)
   * - sf
     - 5.008
     - 3.095 (-38.2 %)
     - 5.037 (+0.6 %)
   * - fs
     - 181.8
     - 172.0 (-5.4 %)
     - 173.8 (-4.4 %)

The leakage holding 0 moved by less than 0.05 %. At the sizes of ``test_leakage_near_vdd_against_ngspice`` (``tests/cases/p10t_hold1_at_vdd.spice``), whose state holding 1 sat on the jump at ss, the leakage holding 1 went from 5.895 to 7.703 pA against 7.826 pA in ngspice, and Q now settles 0.12 uV below VDD.

Read current between grid widths
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The sky130A models are binned in width at 0.42, 0.55, 1.0 and 3.0 um, and the bins' parameters do not join up. At ff the nfet carries 15 % more current per um of width at 0.55 um than at 0.549 um (Vgs = 0.9 V, Vds = 0.05 V), while at tt, sf and fs the step is under 0.5 %. A width inside the bin below 0.55 um was blended towards the grid point at 0.55 um, across the edge. The grid now also takes 0.545 and 0.995 um, the last widths of their bins on the kit's 5 nm grid. The table gives the read current at ff with MN1 at each width and every other device at its committed size, from ``signoff sim signoff/p10t_sky130.toml read --schematic --corner ff`` on a netlist of those sizes (run G1), against the equations with the fits before and after the change.

.. list-table::
   :header-rows: 1

   * - MN1, um
     - ngspice, uA
     - Before
     - After
   * - 0.42
     - 9.435
     - +3.34 %
     - +2.08 %
   * - 0.52 (committed)
     - 9.313
     - +9.72 %
     - +0.70 %
   * - 0.54
     - 9.257
     - +11.29 %
     - +0.80 %
   * - 0.545
     - 9.242
     - +11.70 %
     - +0.84 %
   * - 0.55
     - 10.125
     - +2.16 %
     - +0.88 %
   * - 0.84
     - 13.321
     - +2.75 %
     - +1.07 %
   * - 0.995
     - 14.403
     - +3.75 %
     - +1.19 %
   * - 1.0
     - 14.547
     - +2.97 %
     - +1.13 %

At the committed sizes the read current moved from +0.9 % to +1.1 % at tt and from -2.9 % to -0.8 % at ss against the schematic run above, and from -2.2 % to -1.8 % at fs. The lengths are still blended across the model's edges at 0.18 and 0.25 um, which the P10T cell, at 0.15 um throughout, does not use.
