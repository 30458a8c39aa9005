P10T on SKY130
==============

The P10T cell is a ten-transistor low-leakage SRAM bitcell after Section 3 of the P10T paper. Two cross-coupled inverters hold Q and QB. The inverter that drives Q has a header PM3 on WLPU and a footer MN2 on WLPD, which are turned off during a write so that the transmission gate MN4 and PM4 (on WL and WLB) writes Q against leakage only. A read goes through its own stack, MN6 on RWL and MN1 driven by QB, so a read never loads Q or QB. The copy of the paper that the project holds has no figure of the cell, so the names PM1, PM2, MN3 and MN5 are the project's own.

.. list-table::
   :header-rows: 1
   :widths: 10 8 10 10 10 52

   * - Device
     - Type
     - Drain
     - Gate
     - Source
     - Role
   * - PM3
     - pfet
     - NPU
     - WLPU
     - VDD
     - header of the inverter that drives Q
   * - PM1
     - pfet
     - Q
     - QB
     - NPU
     - pull-up of Q
   * - MN3
     - nfet
     - Q
     - QB
     - NPD
     - pull-down of Q
   * - MN2
     - nfet
     - NPD
     - WLPD
     - VSS
     - footer of the inverter that drives Q
   * - PM2
     - pfet
     - QB
     - Q
     - VDD
     - pull-up of QB
   * - MN5
     - nfet
     - QB
     - Q
     - VSS
     - pull-down of QB
   * - MN4
     - nfet
     - BL
     - WL
     - Q
     - write gate, n side
   * - PM4
     - pfet
     - BL
     - WLB
     - Q
     - write gate, p side
   * - MN6
     - nfet
     - RBL
     - RWL
     - NRD
     - read access
   * - MN1
     - nfet
     - NRD
     - QB
     - VSS
     - read driver

The bodies of the nfets are tied to VSS and those of the pfets to VDD. The sizes, each with its reason, are in ``cells/sizes/sky130A/p10t.toml``, which ``scavolt size`` wrote in run Z3 and again in run Z4. Every device is 0.42 um by 0.15 um except the read stack, where MN6 and MN1 are 0.52 um wide. The read strip has room for them within the height that the other strips set, so they cost no area. Sizing, below, compares these sizes with the ones that they replaced.

Ports
-----

The subcircuit ``p10t`` has its ports in this order.

.. list-table::
   :header-rows: 1
   :widths: 12 12 76

   * - Port
     - Runs
     - Function
   * - BL
     - column
     - write data, passed to Q by the write gate
   * - RBL
     - column
     - read bitline, precharged to VDD and discharged through MN6 and MN1 when Q is 0
   * - WL
     - row
     - gate of MN4, high to write
   * - WLB
     - row
     - gate of PM4, low to write
   * - WLPU
     - row
     - gate of the header PM3, high during a write
   * - WLPD
     - row
     - gate of the footer MN2, low during a write
   * - RWL
     - row
     - gate of MN6, high to read
   * - VDD
     - supply
     - 0.9 V
   * - VSS
     - ground
     -

Q and QB are internal nets. They are labelled in the layout, so that a bench can force and probe them as ``xdut.q`` and ``xdut.qb``.

Control
-------

.. list-table::
   :header-rows: 1
   :widths: 10 10 10 10 10 10 10 30

   * - Mode
     - WL
     - WLB
     - WLPU
     - WLPD
     - RWL
     - BL
     - RBL
   * - hold
     - 0
     - VDD
     - 0
     - VDD
     - 0
     - VDD
     - VDD
   * - read
     - 0
     - VDD
     - 0
     - VDD
     - VDD
     - VDD
     - precharged to VDD, then floating
   * - write
     - VDD
     - 0
     - VDD
     - 0
     - 0
     - data
     - VDD

A write drives a whole row, because WL, WLB, WLPU and WLPD run along the rows. The row driver raises WLPU and lowers WLPD no later than it opens the write gate.

Benches
-------

The cell is measured by four ngspice decks. Each is a jinja2 template in ``benches/`` (``hold.sp.j2``, ``read.sp.j2``, ``write.sp.j2`` and ``standby.sp.j2``, with the port sources in ``cell.j2``), which reads the ports, stored nodes, read bitline, read node, wordline, assist lines and control table from ``cells/p10t.toml``. ``make benches`` (``scavolt benches p10t``) renders them into ``build/benches/p10t/``, and the sign-off configurations name the rendered decks. Each port is driven at its level in the bench's mode, so a new cell needs a description and no deck of its own. Each deck instantiates ``p10t`` by name, takes its supply from ``{vdd}`` and prints its figures as ``name = number``. The decks carry no models, temperature or cells. ``signoff sim`` and ``signoff run`` supply them for every corner and mismatch sample, and these two commands are the only way the decks are run, in the tests too.

The rendered decks replace decks that were typed for this cell, which are kept in ``tests/cases/typed/``. On the schematic of both kits, at all five corners, the two sets gave the same butterflies, write margins and leakage to the last printed digit, and read currents within 3.3e-7 of each other (run B1). ``test_rendered_decks_give_the_typed_figures`` holds them within 0.1 mV and 0.1 % at tt on both kits.

.. list-table::
   :header-rows: 1
   :widths: 14 36 50

   * - Bench
     - Figures
     - Condition
   * - ``hold``
     - ``hsnm_mv``, ``hsnm0_mv``, ``hsnm1_mv``
     - hold row of the control table
   * - ``read``
     - ``rsnm_mv``, ``rsnm0_mv``, ``rsnm1_mv``, ``iread_ua``
     - read row, with RBL held at VDD by a source, on two copies: one swept for the butterfly and one for the read current
   * - ``write``
     - ``wm_mv``, ``wm0_mv``, ``wm1_mv``, and ``wm_assist0_mv``, ``wm_assist1_mv``, ``wm_assist_mv`` as information
     - WL swept from 0, the other row lines moving with it to their write levels, RWL at 0, RBL at VDD, BL at the new data
   * - ``standby``
     - ``leak0_pa``, ``leak1_pa``, ``power0_pw``, ``power1_pw``
     - hold row, on two copies holding 0 and 1

A figure that ends in 0 or 1 belongs to the state Q = 0 or Q = 1 (for the butterflies, the lobe around that state) or to the bit being written.

You run one bench at one corner on the schematic netlist like this::

   signoff sim signoff/p10t_sky130.toml hold --schematic --corner ss --samples 0

Each run leaves its deck and log in a folder of its own under ``build/signoff/``, and ``--out`` names another folder. ``--samples 5`` adds five mismatch samples at tt, whose runs are the folders ``tt_sample_1`` to ``tt_sample_5``. The configuration's ``[vars]`` entry ``netlist`` names the schematic netlist of the cell, and ``-D netlist=PATH`` points the run at another netlist of ``p10t``, as the tests do with the netlists in ``tests/cases/``.

Hold and read margins
~~~~~~~~~~~~~~~~~~~~~

One copy of the cell is swept twice in one ngspice run, so both transfer curves of a mismatch sample come from one cell. A 1 mOhm resistor forces Q from a swept source while the resistor to QB is 1 TOhm, and the deck records QB. The two resistors are then exchanged with ``alter`` and the sweep is repeated with QB forced. Both sweeps run from 0 to VDD in steps of 1 mV and are written to ``butterfly_q.txt`` and ``butterfly_qb.txt`` in the run's folder.

The post script ``benches/snm.py`` finds the largest square in each lobe by the rotated-axis method. It turns both curves by 45 degrees, takes the gap between them along the diagonal at each point of either curve, and splits the lobes at the metastable point, where the gap changes sign. The side of the largest square is the widest gap in the lobe divided by the square root of two, and the figure is the smaller lobe. A closed lobe, where the cell holds one state only, prints the closest approach of the curves as a negative side. A missing or garbled curve file, or a curve that does not fall steadily, stops the script with a message and a non-zero exit, and the run fails.

The read butterfly is the same measurement in the read condition. The read port hangs on QB only through the gate of MN1, so the read margin equals the hold margin on the schematic. ``iread_ua`` is the current into RBL of a second copy of the cell in the read condition, with its own sources and no forcing resistor, started by a ``.nodeset`` with Q at 0 and QB at VDD. Forcing Q through a resistor would short out a pull-down that carries the read current, as on a 6T cell. The bench prints ``iread_node_mv`` and fails the run where Q of that copy is at VDD/2 or above. The ``.nodeset`` stays off the swept copy, because on that copy it moved the SKY130 butterflies by up to 0.2 mV. In a Monte Carlo sample the read current therefore comes from another draw of the cell than the read butterfly, and no row pairs the two.

Write margin
~~~~~~~~~~~~

The write bench sweeps WL from 0 to the nominal device supply (the parameter ``vnominal``, 1.8 V on SKY130) in steps of 1 mV. Up to VDD, WLPU follows WL, and WLB and WLPD follow VDD minus WL. Past VDD, WLB and WLPD stay at 0 and WLPU at VDD, which are their write levels, so only WL is overdriven. Writing 0 and writing 1 are two DC sweeps of one copy in one run. Each starts from a ``.nodeset`` that puts the old value, the inverse of the data, on Q and QB, and the parameters are changed with ``alterparam`` and ``reset``, which keep the sample's mismatch.

At WL = 0 the bench checks that Q and QB are at least 0.8 VDD apart with the sign of the old value. Where they are not, it prints that gap as ``wm0_start_mv`` or ``wm1_start_mv``, prints no margin and fails the run with an ngspice error line. The flip is the first point at which Q crosses QB in the direction of the write, Q falling for a written 0 and rising for a written 1, and the margin is VDD minus WL there, interpolated between the two points beside the crossing. A cell that flips only above VDD prints a negative margin, and one that never flips prints VDD minus 1.8 V. ``wm_mv`` is the smaller of ``wm0_mv`` and ``wm1_mv``.

The assisted figures repeat both sweeps with WLPU at VDD and WLPD at 0 from the start. PM3 and MN2 are then off, so in a DC sweep only leakage holds Q. Where that leakage pulls Q to the new data before WL moves, the bench prints ``wm_assist0_start_mv`` or ``wm_assist1_start_mv`` and leaves out that margin, without failing the run.

Standby leakage
~~~~~~~~~~~~~~~

Two copies of the cell, each with its own sources, sit in the hold condition, one holding 0 and one holding 1 by ``.nodeset``. The bench checks that each copy holds its state with Q and QB at least 0.8 VDD apart, prints the gap as ``leak0_start_mv`` or ``leak1_start_mv`` where it does not, and fails the run. The leakage of a copy is the sum of the currents that its sources at VDD deliver (VDD, BL, RBL, WLB and WLPD), and its power is that current times VDD. The bench keeps ngspice's default gmin of 1 pS across every junction, which adds about 0.9 pA for each junction reverse biased at 0.9 V, so these figures bound the device leakage from above. The bench also prints ``return0_pa`` and ``return1_pa``, the current that comes back through the copy's sources at 0 V (VSS, WL, WLPU and RWL), and a test holds the two sums within 0.1 % of each other at tt and ff. They agreed within 2 parts per million at tt and ff in a run of ``signoff sim signoff/p10t_sky130.toml standby --schematic --samples 0`` on 25 December 2026.

Runs
----

Every figure below comes from one of these runs, made on 25 December 2026 at 0.9 V and 27 C. Runs S1, S2, E1, Z3 and Z4 were made on the sources of the commit that last changed this page, and the others on earlier commits. Runs T1 to T3 use netlists of their own in ``tests/cases/``. Those of T1 and T2 have since taken MN6 at 0.52 um, and on them the tests print the same write margin without MN4 (211.95 mV at tt) and the same gaps (0.7895 and 0.8102 VDD). Runs B1, F1 and R1-A to R1-D used the sizes of run Z1, which differ from these in MN6 alone (0.47 um). MN6 is off in the hold and write benches, and runs S1 and E1 give the same margins on both sizes, so the margins of runs F1 and R1-A to R1-D hold for these sizes too.

.. list-table::
   :header-rows: 1
   :widths: 8 62 30

   * - Run
     - Command
     - Netlist
   * - S1
     - the SKY130 step of ``make schematic``, which is ``signoff sim signoff/p10t_sky130.toml hold read write standby --schematic``: every bench at the corners of its rows, and 40 mismatch samples at tt (seeds 1 to 40)
     - schematic
   * - S2
     - ``signoff sim signoff/p10t_sky130.toml standby --schematic --corner ss,sf,fs --samples 0``, for the leakage at the corners that no row asks for
     - schematic
   * - E1
     - ``signoff run signoff/p10t_sky130.toml``, the same benches and samples, and the checks and faults of sign-off (about 90 s on 8 cores)
     - extracted with resistance and capacitance
   * - T1
     - ``signoff sim signoff/p10t_sky130.toml write --schematic --samples 0 -D netlist=tests/cases/CASE.spice`` for each test netlist below
     - test netlists
   * - T2
     - ``signoff sim signoff/p10t_sky130.toml write standby --schematic --corner tt --samples 0 -D netlist=tests/cases/CASE.spice`` for the two start-threshold netlists
     - test netlists
   * - T3
     - ``signoff sim signoff/p10t_sky130.toml read --schematic --corner ss --samples 0 -D netlist=tests/cases/p10t_read_stack_042.spice``
     - test netlist
   * - F1
     - ``signoff sim signoff/p10t_sky130.toml write --schematic --samples 0`` on a copy of the project with ``tests/faults/write_assist_sizes.patch`` applied
     - schematic
   * - B1
     - ``signoff sim signoff/p10t_KIT.toml hold read write standby --schematic --corner tt,ss,ff,sf,fs --samples 0 -j 2`` on both kits, once with the typed decks before they moved to ``tests/cases/typed/`` and once with the rendered decks
     - schematic
   * - R1-A
     - ``signoff sim signoff/p10t_sky130.toml write --schematic --samples 0 -j 3 -D netlist=build/write_assist/p10t_sky130A_pm3x4.spice``, and the same with ``p10t_sky130A_pm3x1.spice``, on the netlists that ``tools/widened_pm3.py`` writes from the committed sizes with PM3 widened fourfold (or not) and MN2 at 0.42 um
     - widened PM3
   * - R1-B
     - ``signoff sim signoff/p10t_sky130.toml write --schematic --samples 40 --corner tt -j 3 -D netlist=build/write_assist/p10t_sky130A_pm3x4.spice``
     - widened PM3
   * - R1-D
     - the command of R1-A with ``p10t_sky130A_pm3x16.spice`` and ``p10t_sky130A_pm3x64.spice``
     - widened PM3
   * - Z1
     - ``scavolt size p10t --pdk sky130A --vdd 0.9`` with ``spec/bitcell.toml`` (seed 7, 96 trials, 100 draws of the equations), 381 s on 8 cores, which ran ``signoff sim`` on three candidates at the five corners and on the chosen one with 40 samples at tt
     - candidates rendered by the sizer
   * - Z2
     - the same command as Z1 on a clean clone of commit 311ff36, 5 min 43 s on 8 cores, which wrote the sizes file of Z1 again unchanged
     - candidates rendered by the sizer
   * - Z3
     - the same command on the equations with each junction conducting to its body and with 0.545 and 0.995 um on the fit's grid, and with the guard bands measured before those changes, 1 min 45 s on 8 cores, 157 evaluations
     - candidates rendered by the sizer
   * - Z4
     - the same command with the guard bands measured again on the Agreement of the equations page, 1 min 54 s on 8 cores, which wrote the sizes file of Z3 again unchanged
     - candidates rendered by the sizer
   * - P1, P2
     - the SKY130 step of ``make schematic``, and ``signoff run signoff/p10t_sky130.toml --only spec``, on a clone of commit 05f4412 with the sizes that run Z1 replaced
     - schematic, and extracted
   * - A1
     - ``signoff sim signoff/p10t_sky130.toml pattern_timing --corner tt,ss,ff,sf,fs -j 5`` with a slot of 10 ns, on 26 December 2026
     - extracted array with resistance and capacitance
   * - A2
     - the same with the slot of 9.25 ns
     - extracted array
   * - A3
     - the same with ``--schematic``
     - schematic array
   * - A4
     - ``signoff sim signoff/p10t_sky130.toml pattern --corner fs -j 1`` on one core, with another run on a second core, for T
     - extracted array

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
     - 6.27
     - 3.66
     - 9.41
     - 13.38
     - 2.09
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
     - start lost (-883.35)
     - start lost (524.13)
     - start lost (-898.10)
     - start lost (597.39)
     - start lost (-899.63)
     - information
   * - ``leak0_pa``
     - 15.23
     - 5.35
     - 114.76
     - 5.66
     - 359.15
     - at most 200 at tt, at ff as a stretch
   * - ``leak1_pa``
     - 9.87
     - 4.93
     - 59.63
     - 5.01
     - 181.84
     - at most 200 at tt, at ff as a stretch
   * - ``power0_pw``
     - 13.71
     - 4.82
     - 103.28
     - 5.09
     - 323.23
     -
   * - ``power1_pw``
     - 8.89
     - 4.44
     - 53.67
     - 4.51
     - 163.66
     -

Where an assisted start is lost, the table gives the gap between Q and QB at WL = 0 in mV that the bench printed instead, which must be at least 720 mV. No row bounds leakage at fs, where the cell holding 0 leaks most.

Forty mismatch samples at tt in run S1 give these statistics.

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

Results after extraction
------------------------

Figures of run E1, on the netlist that ``signoff`` extracts from the layout with Magic, with 6.25 fF and 53 resistors of wiring.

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
     - 371.03
     - 359.85
     - 367.94
     - 344.40
     - 264.58
     - at least 120
   * - ``rsnm_mv``
     - 371.03
     - 359.85
     - 367.94
     - 344.39
     - 264.58
     - at least 60
   * - ``iread_ua``
     - 6.11
     - 3.60
     - 9.11
     - 12.87
     - 2.07
     - at least 2 at tt, at ss as a stretch
   * - ``wm_mv``
     - 411.64
     - 389.62
     - 421.63
     - 371.63
     - 315.71
     - at least 200
   * - ``leak0_pa``
     - 15.23
     -
     - 114.76
     -
     -
     - at most 200 at tt, at ff as a stretch
   * - ``leak1_pa``
     - 9.87
     -
     - 59.63
     -
     -
     - at most 200 at tt, at ff as a stretch

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 20 14 14

   * - Figure, 40 samples at tt
     - Mean
     - Sigma
     - Mean less 3 sigma
     - Least
     - Greatest
   * - ``hsnm_mv``
     - 348.91
     - 21.49
     - 284.45
     - 285.65
     - 384.09
   * - ``wm_mv``
     - 416.01
     - 43.30
     - 286.10
     - 288.66
     - 503.63

Extraction adds the resistance and capacitance of the wiring. Capacitance does not enter these DC benches, but resistance does. The read current falls by 1 to 4 %, because the wiring's resistance sits in series with the read stack, and the hold margin moves by up to 2.1 mV at sf. The write margin is the same to the printed digits at every corner. The mismatch statistics differ between the two netlists because ``signoff`` draws the mismatch of each device of the netlist that it simulates, and the extracted netlist numbers its devices otherwise.

Sizing
------

Run Z1 sized the cell against ``spec/bitcell.toml``, whose targets are the locked limits moved by the equations' measured error (0.7 % on HSNM at fs, 0.5 % on the write margin at fs, 18.8 % on leakage holding 1 at tt). At the kit's minimum width everywhere every binding target already holds. The start therefore widened only the read stack, MN1 to 0.52 um and MN6 to 0.47 um, where the read strip has room within the height of the cell and the least margin of the predicted rows rose from 6.3 % to 42.6 %. Past that point the leakage holding 0 at ff sets the least margin, and a wider MN6 only adds to that leakage. All 96 trials of the search met every binding target on the equations, and none had a smaller area than the start. The three best candidates (11.111, 11.331 and 11.435 um2) met every corner row in ngspice, and the first, with 40 samples, gave a mean less three sigma of 12.14 sigma on HSNM and 8.84 sigma on the write margin, against 0.75 sigma asked.

Runs Z3 and Z4 sized the cell again once the equations had changed (the Agreement of the equations page, section Changes to the equations). Inside the kit's width bin from 0.42 to 0.55 um the read current of the equations now follows the kit, and the start widened MN6 to 0.52 um as well, at no cost in area. None of the 96 trials of the search had a smaller area than the start, the three best candidates (11.111, 11.331 and 11.435 um2) met every corner row in ngspice. In its 40 samples the first showed a mean less three sigma of 12.14 sigma on HSNM and 8.84 sigma on the write margin, where the equations predicted 11.82 and 6.76 sigma. Against the sizes of run Z1 the read current rises by 3.7 % at tt and 8.3 % at fs, and no margin moves.

The table compares the worst figure of each row at these sizes with the sizes that run Z1 replaced, which had the read stack at 0.64 um and every other device at 0.42 um.

.. list-table::
   :header-rows: 1
   :widths: 22 16 16 16 16 14

   * - Row
     - Replaced, schematic (P1)
     - Replaced, extracted (P2)
     - Sized, schematic (S1)
     - Sized, extracted (E1)
     - Bound
   * - area
     - 11.396
     - 11.396
     - 11.111
     - 11.111
     - at most 10 um2, stretch
   * - hsnm, at fs
     - 264.32
     - 264.58
     - 264.32
     - 264.58
     - at least 120 mV
   * - rsnm, at fs
     - 264.32
     - 264.58
     - 264.32
     - 264.58
     - at least 60 mV
   * - wm, at fs
     - 315.71
     - 315.71
     - 315.71
     - 315.71
     - at least 200 mV
   * - leak_hold0, at tt
     - 15.25
     - 15.25
     - 15.23
     - 15.23
     - at most 200 pA
   * - leak_hold1, at tt
     - 9.88
     - 9.88
     - 9.87
     - 9.87
     - at most 200 pA
   * - iread, at tt
     - 8.13
     - 7.95
     - 6.27
     - 6.11
     - at least 2 uA
   * - hsnm_mc
     - 276.35
     - 278.01
     - 276.35
     - 284.45
     - at least 0 mV
   * - wm_mc
     - 308.58
     - 286.08
     - 308.58
     - 286.10
     - at least 0 mV
   * - iread_ss
     - 5.23
     - 5.14
     - 3.66
     - 3.60
     - at least 2 uA, stretch
   * - leak_hold0_ff
     - 114.93
     - 114.93
     - 114.76
     - 114.76
     - at most 200 pA, stretch
   * - leak_hold1_ff
     - 59.68
     - 59.68
     - 59.63
     - 59.63
     - at most 200 pA, stretch
   * - read current at fs
     - 3.28
     - 3.24
     - 2.09
     - 2.07
     - no row

The area falls by 2.5 %. The margins do not move, because the read port loads the cell only through the gate of MN1. The price is read current: 23 % less at tt and 36 % less at fs, where it falls to 2.09 uA. No row bounds the read current at fs, but it is the slowest read of the five corners, so it will set the period of the array's pattern test (design review S3).

The 8x8 array
-------------

``scavolt layout p10t --pdk sky130A`` also draws ``build/sky130A/gds/p10t_8x8.gds``, the cell tiled 8 by 8 by ``scavolt/layout/array.py``. The tile ``p10t_tile`` is the bitcell as its generator draws it, less its port labels and pins, so a change of size or a fault in the bitcell reaches every cell of the array. Every other row is mirrored about the edge that it shares with the row below: rows 0 and 1 meet at their n-well edge and share one n-well with both rows' well ties in it, and rows 1 and 2 meet at their VSS edge, where their VSS rails merge. The columns are tiled by translation, because the cell keeps half of every spacing from its left and right edges and mirroring them would share nothing. The row lines run in met1 and BL and RBL in met2 through the whole array. The top cell labels ``BL0`` to ``BL7`` and ``RBL0`` to ``RBL7`` on met2, ``WL0`` to ``WL7``, ``WLB0`` to ``WLB7``, ``WLPU0`` to ``WLPU7``, ``WLPD0`` to ``WLPD7`` and ``RWL0`` to ``RWL7`` on met1, with row 0 at the bottom and column 0 at the left, and every VDD rail (8 pieces) and VSS rail (5 pieces). The level above joins the rails, which the sign-off configuration states with ``joined = ["VDD", "VSS"]``, because a strap would not fit between the met1 tracks. The array measures 20.72 by 34.32 um, 711.110 um2, which is 64 cells of 11.111 um2.

``cells/p10t_8x8.py`` writes the array's netlist, ``cells/p10t_8x8.spice``, with one instance of ``p10t`` for each cell and no multiplier.

Pattern test
~~~~~~~~~~~~

The bench is the template ``benches/pattern.sp.j2``, which ``make`` renders for the P10T cell with the schedule of ``scavolt/pattern.py``. It drives only the array's ports: a source for each row line of each row and for each BL, and a kit pfet of 2 by 0.15 um on each RBL (``benches/precharge_sky130.sp``), whose gate pc is low at the start of every read. No net inside the array gets an initial condition, so the cells start from the state in which ngspice finds them. The test takes 16 cycles of four slots each. Cycles 0 to 7 take row r = c, write the inverse of the checkerboard (bit (r + column) mod 2), read it, write the checkerboard and read it. Cycles 8 to 15 take row r = c - 8, read the checkerboard that the row has held since, write the inverse, read it and rest. Every cell is thus written in both directions and read holding 0 and holding 1, and ``errors`` counts the wrong bits among the 256 reads, each judged by RBL against VDD/2 at the end of its read window. The write driver raises WLPU and lowers WLPD before it opens the write gate and restores them after it closes it.

.. list-table:: Slot of the pattern test, in fractions of the slot
   :header-rows: 1

   * - Event
     - Write slot
     - Read slot
   * - BL at the data
     - 0.005 to 0.9
     - stays at VDD
   * - WLPU raised, WLPD lowered
     - 0.05 to 0.8
     - 
   * - WL raised, WLB lowered
     - 0.1 to 0.75
     - 
   * - precharge gate pc low
     - 
     - 0.005 to 0.3
   * - RWL raised
     - 
     - 0.35 to 0.9
   * - RBL judged against VDD/2
     - 
     - 0.85

The post script ``benches/pattern_delays.py`` turns the times that the deck measures into ``read_ns``, the slowest delay from RWL at VDD/2 to RBL at VDD/2 over the 128 reads of a 0. The bench ``pattern_timing`` (``benches/pattern_timing.sp.j2``) is the same test, which also saves the 64 nodes Q and gives ``write_ns``, the slowest delay from WL at VDD/2 to Q at VDD/2 over the 128 writes that flip a cell. That delay ends when Q reaches VDD/2, before QB has followed and the cell has flipped, so it is no measure of the shortest write pulse. The timing bench carries no row and serves to set the slot. The pattern bench itself saves only RBL and pc, because under a layout fault such as ``q_qb_short_pattern`` the nets inside the cells can't be probed.

The slot follows from the slowest corner of the extracted array (design review S3). With a slot of 10 ns (run A1) the slowest read took 3.08 ns at fs and the slowest write 0.87 ns at sf. The read window, from RWL rising to the judgement, is half a slot, so a slot of 9.25 ns gives the slowest read 50 % slack without mismatch. With the kit's mismatch at ss, sf and fs, some cells read too slowly for the read window or fall back after a write at this slot. The slot also assumes the bench's drive and sense. Every row line, every BL and the precharge gate pc are driven by ideal voltage sources whose edges take 0.005 of a slot, and each read is judged by RBL against VDD/2 with no sense element. Row drivers and sense inverters built from the kit's hd standard cells, whose pfets are high-threshold, are too slow for this slot at 0.9 V, so reads of 0 fail with them at the slow corners.

The test at 9.25 ns a slot takes 592 ns. The pattern bench lets ngspice step by up to 2 ns, and the timing bench by up to 0.5 ns, because it interpolates its crossings; at 2 ns the slowest read at fs moves from 3.081 to 3.118 ns. One transient of the extracted array at fs, T, took 172 s on one core with the pattern bench (run A4) and 202 s with the timing bench, against the 100 s that the plan allows for the CI budget.

.. list-table:: Pattern test of the 8x8 array, delays in ns
   :header-rows: 1

   * - Corner
     - Errors, schematic (A3)
     - Errors, extracted (A2)
     - Slowest read, schematic
     - Slowest read, extracted
     - Slowest write, schematic
     - Slowest write, extracted
   * - tt
     - 0
     - 0
     - 0.420
     - 1.012
     - 0.309
     - 0.348
   * - ss
     - 0
     - 0
     - 0.723
     - 1.712
     - 0.640
     - 0.709
   * - ff
     - 0
     - 0
     - 0.277
     - 0.700
     - 0.172
     - 0.196
   * - sf
     - 0
     - 0
     - 0.192
     - 0.469
     - 0.779
     - 0.873
   * - fs
     - 0
     - 0
     - 1.327
     - 3.081
     - 0.332
     - 0.366

Both netlists give no wrong bit at any corner, and so does the pattern row of ``signoff run signoff/p10t_sky130.toml`` in CI at commit beab735, whose slowest read at fs is 3.118 ns with the 2 ns step. There the fault ``q_qb_short_pattern``, the met1 bar of ``q_qb_short_lvs`` joining Q to QB in every cell, gives 128 wrong bits at each of the five corners, every read of one of the two values, and fails the row as it must. With the 384.6 fF of wiring that extraction adds to the whole array, the extracted array reads 2.3 to 2.5 times slower than the schematic one and writes 10 to 14 % slower.

Margins
-------

``scavolt margins p10t --pdk sky130A --mc 40 --seed 7`` gives every figure at tt and at its two worst corners and then 40 samples at tt (run M2, 40 s on six cores on 26 December 2026), and with ``--extracted`` the same on the netlist that ``signoff`` extracts (run M3, 72 s). ``make mc-long`` runs ``scavolt margins p10t --pdk sky130A --mc 500 --seed 1 --plots --beside-ci`` (run MC, 366 s on six cores while CI ran on the other two), which draws the histograms ``build/sky130A/margins/p10t_mc500_hsnm.png`` and ``p10t_mc500_wm.png`` and prints the 40 samples of ``make schematic`` (seeds 1 to 40, as run S1) beside its own. ``power0`` and ``power1`` are the standby power holding 0 and holding 1.

.. list-table:: Margins of the P10T on sky130A, runs M2 (schematic) and M3 (extracted)
   :header-rows: 1

   * - Figure
     - Unit
     - tt, schematic
     - Worst two, schematic
     - tt, extracted
     - Worst two, extracted
   * - hsnm
     - mV
     - 370.34
     - 264.32 (fs), 342.34 (sf)
     - 371.03
     - 264.58 (fs), 344.40 (sf)
   * - rsnm
     - mV
     - 370.34
     - 264.32 (fs), 342.34 (sf)
     - 371.03
     - 264.58 (fs), 344.39 (sf)
   * - wm
     - mV
     - 411.64
     - 315.71 (fs), 371.63 (sf)
     - 411.64
     - 315.71 (fs), 371.63 (sf)
   * - power0
     - pW
     - 13.71
     - 323.23 (fs), 103.28 (ff)
     - 13.71
     - 323.23 (fs), 103.28 (ff)
   * - power1
     - pW
     - 8.887
     - 163.66 (fs), 53.67 (ff)
     - 8.886
     - 163.65 (fs), 53.67 (ff)
   * - iread
     - uA
     - 6.266
     - 2.092 (fs), 3.663 (ss)
     - 6.112
     - 2.067 (fs), 3.601 (ss)

.. list-table:: Monte Carlo of the P10T on sky130A at tt, in mV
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
     - M2, schematic
     - 40
     - 347.11
     - 19.07
     - 289.90
     - 270.83
     - 312.62 (70013)
   * - hsnm
     - M3, extracted
     - 40
     - 348.76
     - 22.14
     - 282.35
     - 260.22
     - 314.23 (70005)
   * - hsnm
     - MC, schematic
     - 500
     - 344.59
     - 22.86
     - 276.00
     - 253.14
     - 249.80 (10413)
   * - hsnm
     - S1, schematic (CI)
     - 40
     - 344.66
     - 22.77
     - 276.35
     - 253.58
     - 
   * - wm
     - M2, schematic
     - 40
     - 413.99
     - 33.36
     - 313.91
     - 280.56
     - 354.65 (70039)
   * - wm
     - M3, extracted
     - 40
     - 405.74
     - 35.96
     - 297.86
     - 261.90
     - 330.63 (70037)
   * - wm
     - MC, schematic
     - 500
     - 408.89
     - 37.76
     - 295.62
     - 257.86
     - 293.65 (10013)
   * - wm
     - S1, schematic (CI)
     - 40
     - 413.26
     - 34.89
     - 308.58
     - 273.69
     - 

Mean less four sigma stays above 0 for both figures over 500 samples, at 253.14 mV on HSNM and 257.86 mV on the write margin. The 500 samples put sigma of the write margin 8 % above the 40 samples of CI and mean less three sigma 12.96 mV lower, within the standard error of 0.375 sigma (14 mV) that 40 samples carry. The write margin leans towards its low side, so its worst sample of 500 lies 3.05 sigma below the mean, about where the least of 500 normal samples is expected.

Rows
----

.. list-table::
   :header-rows: 1
   :widths: 24 18 18 14 26

   * - Row
     - Bound
     - Corners
     - Worst at
     - Status (S1 and E1)
   * - hsnm
     - at least 120 mV
     - all five
     - fs
     - met on both netlists
   * - rsnm
     - at least 60 mV
     - all five
     - fs
     - met on both netlists
   * - wm
     - at least 200 mV
     - all five
     - fs, writing 0
     - met on both netlists
   * - leak_hold0, leak_hold1
     - at most 200 pA
     - tt
     - tt
     - met on both netlists
   * - iread
     - at least 2 uA
     - tt
     - tt
     - met on both netlists
   * - hsnm_mc, wm_mc
     - mean less 3 sigma at least 0 mV
     - tt, 40 samples
     - tt
     - met on both netlists
   * - pattern
     - at most 0 bits
     - all five
     -
     - not built, pending
   * - area (stretch)
     - at most 10 um2
     -
     -
     - missed, see Layout
   * - iread_ss (stretch)
     - at least 2 uA
     - ss
     - ss
     - met on both netlists
   * - leak_hold0_ff, leak_hold1_ff (stretch)
     - at most 200 pA
     - ff
     - ff
     - met on both netlists

Test netlists
-------------

The tests run the benches on netlists of ``p10t`` in ``tests/cases/`` that differ from the rendered netlist in one place. Each must give the result in the last column, and a test holds it.

.. list-table::
   :header-rows: 1
   :widths: 28 36 36

   * - Netlist
     - Change
     - Expected
   * - ``p10t_without_mn4.spice``
     - MN4 removed
     - a negative ``wm_mv`` without a failed run. This is the listed miss ``scavolt:miss:write_without_mn4``, see below.
   * - ``p10t_without_write_gate.spice``
     - MN4 and PM4 removed
     - ``wm0_mv`` of VDD minus 1.8 V, the cell never written to 0
   * - ``p10t_q_gap_079.spice``
     - 610 kOhm from Q to VSS, so that Q holding 1 sits 0.79 VDD above QB at tt
     - the write run and the standby run both fail their start checks
   * - ``p10t_q_gap_081.spice``
     - 650 kOhm from Q to VSS, a gap of 0.81 VDD at tt
     - both runs pass their start checks and print their figures
   * - ``p10t_read_stack_042.spice``
     - MN6 and MN1 at 0.42 um
     - the read current at ss of the minimum read stack
   * - ``p10t_read_stack_052_047.spice``
     - MN6 at 0.52 um and MN1 at 0.47 um, both between the fit's grid widths, written by ``scavolt.netlist.render``
     - a read current at ss within 10 % of the equations' figure (3.195 uA in ngspice against 3.137 uA)
   * - ``p10t_read_mn1_054.spice``
     - MN6 at 0.47 um and MN1 at 0.54 um, just below the kit's bin edge at 0.55 um
     - a read current at ff within 3 % of the equations' figure (9.257 uA in ngspice against 9.332 uA)
   * - ``p10t_hold1_at_vdd.spice``
     - a point of the search space whose state holding 1 lies within a microvolt of VDD at ss
     - a leakage at ss within 5 % of the equations' figure, holding 0 and holding 1 (10.511 and 7.826 pA in ngspice against 10.199 and 7.703 pA)

Write margins of run T1 on the netlists without parts of the write gate:

.. list-table::
   :header-rows: 1
   :widths: 34 14 13 13 13 13

   * - Netlist and figure
     - tt
     - ss
     - ff
     - sf
     - fs
   * - without MN4, ``wm0_mv``
     - 211.95
     - 222.89
     - 210.96
     - 129.71
     - 297.68
   * - without MN4, ``wm1_mv``
     - 499.65
     - 520.66
     - 492.65
     - 371.63
     - 629.77
   * - without MN4 and PM4, ``wm0_mv``
     - -900.00
     - -900.00
     - -900.00
     - -900.00
     - -900.00
   * - without MN4 and PM4, ``wm1_mv``
     - 218.65
     - -900.00
     - 235.64
     - -900.00
     - 468.69

Without MN4 the cell is still written to 0 through PM4 once WLB has fallen to about 0.21 V, because the assist has already cut PM1 off from VDD. So ``wm_mv`` stays positive, the test that asks for a negative margin fails, and it stays in as the listed miss ``scavolt:miss:write_without_mn4``. On that netlist the wm row is missed at sf only. Without MN4 and PM4 the cell is never written to 0. Writing 1 still flips at tt, ff and fs, because once WLPU and WLPD have cut off the inverter that drives Q, leakage alone pulls Q up, and it does not flip at ss and sf.

In run T2 the netlist with 610 kOhm fails both start checks with a gap of 710.56 mV (0.7895 VDD), printed as ``wm0_start_mv`` and ``leak1_start_mv``. The netlist with 650 kOhm passes both, and its copy holding 1 draws 1.122 uA through the resistor, which is 0.81 VDD over 650 kOhm. A deck of the tests' own (``tests/cases/hold_gap.sp``) measures the gap of each netlist in the hold condition at tt.

In run T3 the 0.42 um read stack gives 2.09 uA at ss, against 3.66 uA for the sized stack in run S1.

Second opinions
---------------

``tests/test_benches.py`` checks the benches against independent measurements at tt.

.. list-table::
   :header-rows: 1
   :widths: 24 76

   * - Check
     - Method
   * - Hold margin
     - A brute-force search over upright squares, on a grid of lower left corners with every edge sampled against both curves, is run on the two curve files of a ``signoff sim`` run. Each lobe must agree with the bench within 2 mV, at nominal tt and at mismatch sample 5, whose lobes differ by about 70 mV.
   * - Write margin
     - A transient write of the tests' own (``tests/cases/write_transient.sp``) ramps the row lines slowly to a WL level 20 mV below and 20 mV above each flip point of a ``signoff sim`` run and holds them for 1 us. Below the flip the cell must keep its value, and above it the cell must be written, in both directions.
   * - Wrong start
     - ``tests/cases/write_wrong_start.sp`` is the write bench with the start state inverted, run through ``signoff sim`` with ``tests/cases/p10t_sky130_cases.toml``. Its run must fail with no margin printed.

The project's own decks, the transient write and the gap deck, run through ``scavolt.spice.run``, which writes each into a folder of its own under ``build/runs/`` with the kit's model library and one ngspice thread. It refuses the decks in ``benches/``.

Layout
------

``scavolt layout p10t --pdk sky130A`` draws the cell with the project's own ``klayout.db`` primitives into ``build/sky130A/gds/p10t.gds``. No PCell or kit cell is used. Every rule value sits in the kit's table (``scavolt/layout/rules.py``, one table for each kit) with the name of its rule, and every position is computed from those rules and the sizes, so a change of size redraws the cell. The same generator draws the SG13G2 cell from that kit's table (the P10T on SG13G2 page, section Layout).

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

Every port carries a label and a pin shape on its metal in the top cell. The cell measures 2.59 um by 4.29 um, so its area is 11.111 um2. That misses the 10 um2 stretch row of the specification, which gates nothing. Reaching it would take another floorplan. The cell abuts its neighbour and its mirror, as in the 8x8 array (section The 8x8 array), and ``test_p10t_keeps_half_a_spacing_from_its_edges`` holds its diffusion, poly, contacts, li1 and mcons half a spacing from every edge on both kits.

Sign-off
--------

Run E1 runs the kit's KLayout DRC deck and Magic's full rules, LVS with Magic and netgen, extraction with resistance and capacitance, every row of the specification on the extracted cell and the planted faults. It ends with::

   SIGNOFF OPEN p10t_sky130 (not signed off): 4 passed; open: spec, faults; not applicable: lef, rebuilt, goals

The lock, DRC, LVS and extraction pass on ``p10t``. ``spec`` is open because the array ``p10t_8x8`` has no layout and no pattern bench yet, and ``faults`` because ``write_assist_sizes`` is not caught. Both stand in ``signoff/pending``. The run also notes that an operating point converged only by ngspice's transient fallback. That is the start of the assisted write of 1 at ss on the extracted cell, an information figure whose start is lost anyway (a gap of 524.03 mV against the 720 mV asked). It did not appear on the sizes of run Z1, and no row reads that sweep.

.. list-table::
   :header-rows: 1
   :widths: 14 40 46

   * - Check
     - What signoff says
     - Reason
   * - lef
     - not applicable: no block is handed over with a LEF, and ``p10t_8x8`` is not laid out
     - The configuration lists no LEF yet. ``make`` is to write the LEF from the layout before ``signoff run`` when the views are built.
   * - rebuilt
     - not applicable: no ``[[rebuilt]]`` view is listed
     - No view is committed yet. The symbol, LEF and Verilog come with the views.
   * - goals
     - not applicable: no ``[[goal]]`` has a bound
     - The specification sets rows only, and the project adds no goal.

Faults
------

.. list-table::
   :header-rows: 1
   :widths: 22 40 14 24

   * - Fault
     - Planted as
     - Must fail
     - Result in run E1
   * - ``spacing_cut``
     - the Q cross-couple track moved 0.04 um towards the QB track, leaving 0.13 um of li1 spacing where li.3 asks for 0.17 um
     - ``drc``
     - caught by li.3
   * - ``q_qb_short_lvs``
     - a met1 bar with two mcons joining Q and QB
     - ``lvs``
     - caught
   * - ``write_assist_sizes``
     - PM3 widened fourfold to 1.68 um; MN2 is already at the minimum width of 0.42 um
     - ``spec:wm``
     - not caught
   * - ``max_aggregation``
     - ``worst()`` of the agreement check taking the greatest value of a row bounded below
     - its command, ``scavolt agree p10t --pdk sky130A --samples 0``
     - caught

With the write-assist fault the worst write margin is 318.68 mV at fs in run F1 as in run E1, about 3 mV above the write margin of the cell without the fault at fs in runs S1 and E1, because PM3 and MN2 are nearly off at the flip. The fault lowers the write margin at tt to 390.62 mV in run F1, and raises it at fs. Its entry stays, failing, and ``signoff/pending`` lists it with both figures. Neither the bench nor the cell is changed to catch it.
