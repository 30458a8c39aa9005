Design review table
===================

This table answers each finding of the design review of the plan (R1 to R12, as they are tagged there) each case of the second review of the plan (C1 and C2, its cases 1 and 2), the findings of the second round on the sizer (S1 to S5), and the findings on the peer cells (P1 to P5). A finding whose part is not built yet says so and names the step of the plan's order of work, by its title, that will cover it. Severity is high where the finding would let a failing block be signed off or void a row, medium where it would waste a run or mislead a figure, and low otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Tag
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run that covers it
   * - R1
     - On the all-minimum P10T, MN2 at minimum and PM3 widened fourfold move the SKY130 write margin by a few millivolts only, so the ``write_assist_sizes`` fault with ``fails = "spec:wm"`` does not fail.
     - medium
     - The fault is planted as a ``[[fault]]`` entry and run with ``signoff sim`` at the five corners on the schematic. Where the write margin still passes, the entry stays, failing, and ``signoff/pending`` lists it with its best figure. Neither bench nor cell is changed to catch it.

       At the flip of a write of 0 at fs, which sets the worst write margin, WL is at 0.584 V. WLPU follows WL, so PM3 has a gate drive of 0.316 V and conducts in weak inversion in series with PM1. A fourfold width can raise its current fourfold at most, which is 1.4 e-folds of the strength of the pull-up of Q. At fs the kit's 1.68 um pfet bin carries only 0.44 of the current of four 0.42 um devices at that bias (the swept points of the fs fit), so the widened PM3 is 1.8 times as strong there. MN2 is already at the kit's minimum width on both kits, so the fault has no second half on these sizes.

       Three attempts were made to show the fault in the write margin without changing the cell, the bench or the row, each on the committed sizes with PM3 widened fourfold and MN2 at the minimum:

       1. Run R1-A, the five corners on SKY130. The fault lowers the write-0 margin by 21 mV at tt, 25 mV at ss, 19 mV at ff and 41 mV at sf, but raises it by 3 mV at fs, so the worst margin goes from 315.71 to 318.68 mV at fs against the bound of 200 mV.
       2. Run R1-B, the 40 mismatch samples at tt on SKY130, where a tail sample might show what the corners do not. Mean less three sigma of the write margin falls from 308.58 to 281.74 mV against the bound of 0 mV, and the least sample is 333.65 mV.
       3. Run R1-C, the five corners on SG13G2, whose PM3 is also at the minimum. The write-0 margin falls by 21 to 37 mV at every corner, but the worst margin is writing 1 at fs, which PM3 does not touch, and stays at 393.62 mV.

       Beyond the fault, run R1-D widens PM3 16 and 64 times on SKY130, which brings the worst margin at fs to 299.67 and 264.64 mV. Going on at the last step's rate of 35 mV for each fourfold width, PM3 would have to be about 800 times as wide to reach 200 mV. The fault stays open with its best figure, 318.68 mV at fs.

       Once the SG13G2 cell was drawn and sized, the fault was planted there too: PM3 at 0.6 um, and MN2 cut from the 0.2 um that the sizer gave it to 0.15 um. The worst margin falls from 408.62 mV at fs to 391.64 mV at sf, on the schematic and after extraction alike (runs R1-E and F1 of the P10T on SG13G2 page), and that entry stays open as well.
     - ``[[fault]] write_assist_sizes`` in both P10T sign-off configurations, runs R1-A, R1-B and R1-D of the P10T on SKY130 page and R1-C, R1-E and F1 of the P10T on SG13G2 page, and the pending rows ``p10t_sky130:faults:write_assist_sizes``, ``p10t_sg13g2:faults:write_assist_sizes`` and ``scavolt:fault:write_assist_sizes``.
   * - R2
     - Without corner lists, the sizer's ``worst()`` would take leakage at the fs corner and reject cells that meet the specification.
     - high
     - ``worst()`` takes a row's worst over the row's own corners in the locked specification, the least for a row bounded below and the greatest for one bounded above. The agreement check and the sizer both use it, and the sizer's targets carry each row's corners and stretch flag, so leakage binds at tt alone and a stretch row never rejects a trial.
     - ``test_worst_follows_the_locked_rows`` and the ``worst()`` tests of ``tests/test_agree.py``, the worst-corner and stretch tests of ``tests/test_size.py``, and the ``max_aggregation`` fault, caught on both kits.
   * - R3
     - ``signoff run`` checks the LEF and the committed views, so views written only by ``scavolt views`` fail ``lef`` and ``rebuilt``.
     - medium
     - ``make`` is to write the LEF, symbol and Verilog before ``signoff run``. Until then the configuration lists no LEF and no committed view, so ``signoff run`` reports ``lef`` and ``rebuilt`` as not applicable and no pending row stands for them.
     - Not built yet: ``scavolt views``.
   * - R4
     - The KLayout LVS deck that the specification asks for on SG13G2 is never run, because ``signoff`` runs Magic and netgen.
     - high
     - The README says so, and the item stays open as the ``tool:`` row ``scavolt:lvs:sg13g2_klayout``, with the kit's KLayout deck as the stand-in check on ``p10t`` and ``p10t_8x8`` (see C2).
     - Not built yet: P10T on SG13G2, with the two own rule checks.
   * - R5
     - The sizer never sees mismatch, so a sized cell can fail mean less three sigma over 40 samples.
     - high
     - The 40-sample rows ``hsnm_mc`` and ``wm_mc`` are judged on the schematic by ``make schematic`` and on the extracted cell by ``signoff run``. The sizer runs a Monte Carlo on the equations for every trial that meets its corner targets, and its chosen candidate runs the 40 samples of ``signoff sim`` before it is written.
     - ``make schematic`` and ``make signoff`` in CI (runs S1 and E1 of the P10T on SKY130 page), ``test_mean_less_three_sigma_just_past_its_sigma_guard``, and the sizer's run Z1 on that page.
   * - R6
     - A write sweep without a set start state can begin in the written state or count a crossing in the wrong direction.
     - high
     - The write bench sets Q and QB before each sweep, checks at WL = 0 that the cell holds the old value with Q and QB at least 0.8 VDD apart, and counts only a crossing in the direction of the write. The run fails where the start check fails.
     - ``test_write_from_the_wrong_state_fails``, and the two start-threshold cases ``test_start_just_below_the_threshold_fails`` and ``test_start_just_above_the_threshold_measures``, which put Q 0.79 VDD and 0.81 VDD above QB.
   * - R7
     - A pattern test that writes each cell in one direction only can pass a cell that cannot be written the other way.
     - high
     - The pattern bench of the 8x8 array follows the 16-cycle definition of the plan: cycles 0 to 7 write the inverse of the checkerboard, read, write the checkerboard and read, and cycles 8 to 15 read the held checkerboard, write the inverse and read. Only the array's ports are driven, and no inner net gets an initial condition.
     - ``test_every_cell_is_written_both_ways_and_read_in_both_states``, ``test_held_checkerboard_is_read_after_every_other_row_was_written`` and ``test_deck_judges_256_reads_against_half_vdd``, and the pattern row at the five corners on the schematic array in ``make schematic`` and on the extracted array in ``make signoff`` (runs A2 and A3 of the P10T on SKY130 page and S3 and E1 of the P10T on SG13G2 page, no wrong bit).
   * - R8
     - A sweep that ends at WL = VDD finds no crossing for a cell that cannot be written, so the run is void and no figure is printed.
     - high
     - The write sweep goes on to the device's nominal supply (1.8 V on SKY130), so a late flip prints a negative margin and a cell that never flips prints VDD minus that voltage.
     - ``test_write_without_the_write_gate_never_flips_to_0``, which prints VDD minus 1.8 V for writing 0 without MN4 and PM4. ``test_write_without_mn4_prints_a_negative_margin`` fails and stays in as the listed miss ``scavolt:miss:write_without_mn4``: PM4 alone still writes 0 once WLB has fallen to about 0.21 V, because the assist has cut PM1 off from VDD, so ``wm_mv`` is positive at tt.
   * - R9
     - Narrowing the broad locked row ``p10t_sky130:faults`` early would lock out later faults.
     - medium
     - The broad row stayed until the review narrowed the lock to the faults still open by name. The project's list narrows it further to ``p10t_sky130:faults:write_assist_sizes``, the one planted fault that is not caught.
     - The lock check of every ``signoff run`` and ``signoff lock``.
   * - R10
     - CI can run past its time on a 2-core machine once the extracted array runs at five corners twice.
     - medium
     - CI is timed once on 8 cores and once under ``taskset -c 0,1`` whenever simulation runs are added, and the README gives both times. The pattern runs save only RBL, the precharge gate and the 64 nodes Q, and solve with KLU. T, one extracted array transient at fs, is 172 s on SKY130 and about 305 s on SG13G2 with the timing bench, against the 100 s that the plan allows, so the README gives the CI time with both arrays as measured. ``make signoff`` runs the two P10T configurations together, as the review asked. The SG13G2 pattern fault, planted once in run E1 of the P10T on SG13G2 page, is no CI entry, because its five transients would take CI on two cores past 60 minutes, and ``signoff/pending`` lists it.
     - The CI timings in the README, run A4 of the P10T on SKY130 page and run P2 of the P10T on SG13G2 page.
   * - R11
     - A sized candidate sits exactly on its limit, so the equations' error and the Monte Carlo draw can move it below.
     - high
     - Each target is the locked limit moved in its strict direction by the equations' measured error at that row and corner, or by 15 % where none is measured. Where no candidate passes in ngspice, the targets move by the errors just seen and the search runs again, at most three times.
     - ``test_guard_moves_each_target_in_its_strict_direction`` and the just-past-the-edge tests of ``tests/test_size.py``, ``test_every_target_is_at_least_as_strict_as_its_locked_limit``, and ``test_missed_candidate_moves_the_targets_and_searches_again``, which runs the sizer with saved signoff tables in place of ngspice.
   * - R12
     - A Monte Carlo butterfly built from two copies of the cell mixes the mismatch of two cells.
     - high
     - The hold and read benches sweep one copy twice in one run, forcing Q and then QB through bench resistors that are altered between sweeps. The write bench writes 0 and 1 on one copy in one run.
     - ``test_both_curves_come_from_one_copy`` checks that each butterfly deck instantiates one copy and forces and records that copy in both sweeps, and ``test_hold_margin_against_brute_force`` compares the lobes of mismatch sample 5 of a ``signoff sim`` run with a brute-force square search. No test compares one sample's curves with a second instance.
   * - C1
     - ``signoff run`` judges only the extracted netlists, so a row missed on the schematic and met after extraction would pass, and the schematic array is never simulated.
     - high
     - ``make test`` runs ``signoff sim`` on the schematic for every bench, which judges every locked row at its corners and the two 40-sample statistics, and fails on a miss. On SKY130 that includes the pattern row on the schematic array.
     - ``make schematic`` in CI (run S1 of the P10T on SKY130 page), which runs the pattern bench on the schematic array at the five corners (run A3 there).
   * - C2
     - The KLayout LVS that the specification asks for on SG13G2 would be dropped with only a README note, and the pending list could empty without it.
     - high
     - The ``tool:`` row ``scavolt:lvs:sg13g2_klayout`` keeps the item open, and the kit's KLayout LVS deck is to stand in on ``p10t`` and ``p10t_8x8`` when SG13G2 is drawn.
     - Not built yet: P10T on SG13G2, with the two own rule checks.
   * - S2
     - One Pelgrom coefficient can't predict the mismatch of the SKY130 nfet, whose threshold sigma the kit scales with width and length, and the smaller-lobe statistic needs a Monte Carlo of its own.
     - high
     - ``scavolt fit`` measures a table of threshold and current-factor sigma over width and length for each device type from 40 draws at each geometry, and the evaluators run a Monte Carlo of their own on it with the worse lobe and direction of each draw.
     - ``test_mismatch_sigma_off_grid_against_fresh_draws``, which compares the table at an off-grid geometry with 40 fresh draws. The Monte Carlo on the equations is judged by ``make agreement`` against the 40 samples of ngspice.
   * - S4
     - Agreement misses could not be listed, because the project may add only ``tool:`` rows.
     - medium
     - ``scavolt agree`` names each miss as an item of the locked project row ``scavolt:agreement`` and fails on a miss that ``signoff/pending`` does not list.
     - ``test_unlisted_miss_fails``, and ``make agreement`` in CI.
   * - S1
     - A size that the equations' Monte Carlo passes can fail the 40-sample row, because the ngspice check accepted any mean less three sigma of at least 0.
     - high
     - The chosen candidate runs the 40 samples through ``signoff sim``, the draws that sign-off uses, and its mean less three sigma must reach 0.75 sigma as well as meet the row.
     - The sizer's run Z1 on the P10T on SKY130 page, where the chosen size shows 12.14 sigma on HSNM and 8.84 sigma on the write margin.
   * - S3
     - A pattern period set at ss is too short at fs, where the read stack is slower.
     - medium
     - The slot of the pattern test comes from the slowest read and write of the extracted array over the five corners: the slowest read is 3.08 ns at fs and the slowest write 0.87 ns at sf, so the slot of 9.25 ns gives the read window 50 % slack without mismatch and with the bench's ideal sources as drivers. The bench prints both delays at every corner, so a change of size that slows a corner shows in the next run.
     - Runs A1 and A2 of the P10T on SKY130 page, and ``test_delays_against_a_hand_calculation`` for the delays of the post script.
   * - S5
     - Checking three candidates at five corners and 40 samples each would take the sizer past 10 minutes.
     - medium
     - Candidates are checked at the corners first, and only the best one that passes runs the 40 samples. The guard band moves every target in its strict direction, so an upper bound falls.
     - The README's sizing time, and ``test_guard_moves_each_target_in_its_strict_direction``.
   * - P1
     - With every length at 0.15 um no 6T reaches the write margin at fs in the P10T's search space, so the sizer would stop with the wm row missed.
     - high
     - The 6T's search space in ``spec/bitcell.toml`` lets the pull-ups' length run from 0.15 to 1.0 um and the widths of PD and PG up to 2.0 um, and the sky130A pfet fits now reach 1.0 um. Each device of the right half takes the size of its mirror. The start of the sizer may lengthen a device as well as widen it.
     - ``test_spec_loads_for_the_6t_with_its_pull_ups_free_in_length``, and runs Z6-1 to Z6-4 of the Peer cells page, where the pull-ups go to 0.55 um because at 0.15 um the write margin at fs is 85 mV on the equations, and the sized cell gives 210.53 mV at fs before and after extraction.
   * - P2
     - Without locked limits and pending rows for the peers, any unmet peer row or missing layout gives SIGNOFF FAIL.
     - high
     - The lock holds ``sram6t_KIT.limits.toml`` and ``sram8t_KIT.limits.toml``, copied unchanged into ``signoff/``, and the pending list narrows as each peer lands. The 6T's sky130A rows are all met, so its rows are gone. On ihp-sg13g2 only ``sram6t_sg13g2:spec`` stays, with the ``tool:`` row ``scavolt:layout:sram6t:ihp-sg13g2`` for the layout that ``signoff`` judges as not applicable.
     - ``signoff lock``, ``signoff run signoff/sram6t_sky130.toml`` (SIGNOFF PASS in run E6 of the Peer cells page) and ``signoff run signoff/sram6t_sg13g2.toml`` in ``make signoff``.
   * - P3
     - The peers' schematic Monte Carlo would push CI past its budget on 2 cores.
     - medium
     - ``make schematic`` judges the peers' schematics at the five corners with ``--samples 0``. Their Monte Carlo rows are judged by ``signoff run`` (on the extracted netlist on sky130A, on the schematic on ihp-sg13g2) and by the sizer's own check. ``make agreement-page`` runs the peers' 40 samples for the Agreement of the equations page, outside CI.
     - The CI times in the README, on 8 cores and under ``taskset -c 0,1``.
   * - P4
     - Forcing Q to 0 through a resistor shorts out the 6T's pull-down and overstates its read current.
     - high
     - The cell description names the read bitline and the node that it reads. The read current is taken from a second copy of the cell without forcing resistors, started by a ``.nodeset`` with that node at 0, and the run fails where the node reaches VDD/2.
     - ``test_read_current_copy_is_unforced``, ``test_6t_decks_follow_its_description``, ``test_6t_read_without_a_pull_down_fails``, and ``test_6t_read_current_flows_through_its_own_pull_down``, where the 6T gives 5.94 uA at tt against 19.69 uA with Q tied to VSS by 1 mOhm. ``test_rendered_decks_give_the_typed_figures`` holds the rendered P10T decks to the typed ones.
   * - P5
     - A continuation along the write sweep costs too much, and a vectorised one loses the old state.
     - medium
     - The evaluator finds the write flip as the wordline level at which the old state's lobe of the write-condition butterfly closes, by bisection over the level, each level two forced solves vectorised over levels and draws.
     - ``test_smaller_lobe_and_direction_per_draw``, the agreement of the write margin within 1 % on every corner of the P10T and within 1.9 % on the 6T on both kits (Agreement of the equations page), and ``tools/evaluator_speed.py``, which gave 108 times the speed of ``signoff sim`` on the P10T (README, section Equations).
