.. ============================================================================
.. design_review.rst   Faults found in the plan and their cover
.. ============================================================================

=====================
Design review record
=====================

1 Method
========

The plan was read against the specification before any design work, by
reviewers who had no part in it. Each fault below comes with its failing
case. A second reading of the plan added the cases S1 to S5. Every fix is in
the design, and each row names the bench, row or run that covers it. Where
that part is not built yet, the row says so and the part is listed in
``signoff/pending``.

2 Findings
==========

The table lists every finding with its severity, its fix and its cover.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The detector's clock came straight from the receiver while the data
       passed an obuf, so the loop set four units plus an obuf to T (150 to
       320 ps short, or lock at 2T at ss).
     - high
     - The reference and the line reach the detector through identical
       obufs with identical loads, the complement made alike on both.
     - Row ``pd_midpoint`` (bench ``pd_offset``, tt, ss, ff, within 5 ps),
       then ``loop.phase_error_ps``.
   * - R2
     - Units were driven and loaded differently, so the slave came out 34
       to 60 ps shorter than the mean master.
     - high
     - A fixed ``dly_drv`` ends every unit, equal receivers drive unit 1 and
       unit 5, and every unit carries one equal tap load (the slave's tap a
       dummy).
     - Bench ``positions``: the whole core on transistors with mismatch
       off, slave less each master at coarse 2 and fine 0, 16 and 31, every
       corner (stretch row ``slave_position``, aim 3 ps).
   * - R3
     - The slow-end margin used d0 + s as the minimum and read 0.56 steps as
       one.
     - high
     - d0 at most 180 ps at tt with the driver, s about 75 ps, F = 1.6 s.
     - Rows ``lock_range_overlap``, ``lock_range_low`` and
       ``lock_range_high`` (bench ``unit``, every corner).
   * - R4
     - F/s fell under 1.25 at ss, and a carry with K = 22 lowered the delay
       at ff.
     - high
     - F = 1.6 s at tt, K resets to 16, and the carry leftover is counted in
       the relock budget.
     - Rows ``fine_overlap`` and ``fine_monotonic`` (bench ``unit``, every
       carry at K = 16).
   * - R5
     - A power-up pattern or an override of coarse 12 to 15 could stop a
       unit's output for good, since its retime runs on that output.
     - high
     - Cell 11 always turns the edge, every ``rt_ff`` resets on rst_n, and
       the override clamps coarse at 11.
     - Row ``reset_restart`` (bench ``retime_reset``, every flop at 1 then
       rst_n) and the logic case ``override_clamp``.
   * - R6
     - With the switch between signal and MOS capacitor, the first strobe
       edge after idle came 33 to 42 ps late at ss.
     - medium to high
     - Capacitor gate on the signal node, nfet switch from its channel to
       VSS.
     - Row ``burst_first_edge`` (bench ``burst``: 1 us idle, preamble,
       BL8, first dqs90 edge against the last). The fine stage also holds
       each off capacitor's channel at VDD, so no node floats in idle.
   * - R7
     - upd_ok through the controller's synchroniser let a slave load land
       18 to 34 cycles after it fell, inside a burst.
     - medium
     - upd_ok is ANDed with apply at the slave retime's ck-domain flop and
       must fall 4 ck cycles before the first dqs edge.
     - Row ``retime_upd_ok`` (bench ``retime``). The eight-phase case is
       not built yet (``burst`` in ``signoff/pending``).
   * - R8
     - Apply one controller cycle after the code made half the samples
       stale, so decisions took 96 cycles.
     - high
     - Code and apply change on one edge, at most two of eight samples are
       stale, and a tie holds.
     - Logic case ``stale_samples``. The model rows ``cold_lock`` and
       ``relock`` are not built yet.
   * - R9
     - Relock used the tt LSB, so at ff a drift took 8 updates and tripped
       lost.
     - medium
     - Drift per corner, lock after two alternations, lost after 16
       updates, lost never restarts the search.
     - Logic cases ``resume_drift_up``, ``resume_drift_down``,
       ``resume_drift_carry`` and ``lost_walk``. The model relock runs are
       not built yet.
   * - R10
     - Supply jitter was estimated with a sensitivity of 1.0 instead of 1.7
       to 2.3, for 20 to 34 ps against 25 ps.
     - high
     - The unit bench prints its supply sensitivity at every corner. Levers:
       LVT devices, short matched receivers and drivers, a filtered rail.
     - ``unit.supply_sensitivity_ps_per_mv`` at every corner. The jitter
       bench is not built yet (``supply_jitter`` in ``signoff/pending``).
   * - R11
     - Comparing the mean correction per update could hardly fail.
     - medium
     - The largest difference in phase error after each update, from the 50
       ps step to the first sign change, as a share of 50 ps.
     - Not built yet (``model_agreement`` in ``signoff/pending``).
   * - R12
     - A kit-like flop settled in 550 to 700 ps at ss, longer than the
       quiet time.
     - medium
     - ``rt_ff`` settles within 250 ps at ss.
     - Rows ``retime_settle`` (flop clock pin to code, 250 ps) and
       ``retime_quiet`` (retime clock port to code, inside T/4 at 533 MHz),
       bench ``retime``, every corner.
   * - R13
     - The first draft put ss hot and ff cold.
     - medium
     - ss at -40 C and ff at 125 C in the locked corners.
     - The locked corners. The crossings are not run yet.
   * - S1
     - Standby during the search froze the codes short of T, and the exit
       went to TRACK, walked to the minimum and stuck with oor and lost.
     - high
     - The controller records whether the search finished. Standby during
       SETTLE, COARSE or FINE returns to SETTLE on exit.
     - Logic cases ``standby_settle``, ``standby_coarse``, ``standby_fine``
       and ``standby_locked``.
   * - S2
     - A coarse up-step of an odd cell with the strobe idle released the
       turnaround before the new path settled, putting a high pulse on
       dqs90.
     - high
     - Make-before-break select: the cell's select inverter falls slowly,
       so the turnaround holds until the path through the next cell has
       settled.
     - Row ``coarse_step_quiet`` (bench ``coarse_step``, every up and down
       step with the input low).
   * - S3
     - After a carry the slave could keep the carry's overshoot through a
       run of reads, about 30 ps long.
     - medium
     - After a carry the slave keeps its previous code until the decision
       alternates, then takes the settled code.
     - Logic case ``carry_upd_ok``.
   * - S4
     - An override during reads could never reach the slave, because its
       one-cycle apply window closed while upd_ok was low.
     - medium
     - s_apply is held open while the slave code is stable and drops one
       controller cycle around each slave code change.
     - Logic case ``override_reads``.
   * - S5
     - The reference path lacked the second receiver, so the line locked
       short of T by one receiver delay.
     - high
     - An identical receiver sits between the first receiver and the
       reference obuf, loaded as unit 1's input.
     - ``dll_core`` (five receivers), row ``pd_midpoint`` and
       ``loop.phase_error_ps``.

3 CPU time of the transistor loop
=================================

The review did not estimate the CPU time of the transistor loop, so it was
measured. A 20 ns run of the whole transistor core (about 3,900 kit
transistors) took 234 s of transient analysis and 379 s of subcircuit
expansion, about 20 s of CPU an input cycle. A resume from held codes to
eight locked updates takes about 1,100 input cycles, five to six hours a
corner, against 30 minutes. The loop bench therefore runs in the split form:
a settling run with the delay units and retimes as stand-ins fitted at the
corner (about 1,100 s of CPU), and 20 input cycles of the whole core on
transistors (about 850 s). Both are described in the README, and each figure
names its run.
