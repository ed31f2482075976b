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
     - Bench ``positions`` (``make positions``, outside CI): the whole
       core on transistors with mismatch off, slave less each master at
       coarse 2 and fine 0, 16 and 31, every corner (stretch row
       ``slave_position``, aim 3 ps). Row ``quarter_cycle_error`` (bench
       ``mismatch``) covers the same positions with mismatch on.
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

3 Review of the first loop
==========================

The first loop was read as a design review, with short runs at one corner,
and the changed plan was read again against the specification. The table
lists each finding (Q1 to Q12 from the loop, C1 to C5 from the changed plan)
with its failing case, severity, fix and cover.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Q1
     - A unit at tt, fine 8, fell 3 to 15 ps early at even coarse codes and
       20 to 22 ps late at odd ones, and about 52 ps late at ss, coarse 3.
     - high
     - Forward and return NANDs matched in fall less rise delay in their
       own loads, the turnaround NAND at their mean, a symmetric return
       NAND, and an LVT fine stage on both sides.
     - Row ``edge_balance`` (bench ``unit``, every coarse code at fine 0
       and 31, every corner): 2.61, 4.18 and 4.26 ps at tt, ss and ff on the
       extracted unit in the CI run of 11bc350 (2.24, 3.28 and 2.50 ps on the
       schematic before).
   * - Q2
     - Range figures on the mean of both edges hid a rising-edge coarse
       step that alternated 57 and 80 ps at tt.
     - medium
     - Every range figure is computed on each edge and the worse is
       printed. K is one below the smallest single-edge s/L of the corners.
     - Rows ``lock_range_*``, ``fine_overlap`` and ``fine_monotonic`` on
       the worse edge; ``unit.carry_k`` at every corner; the worse-edge
       picks are tested in both orders.
   * - Q3
     - The dqs path at ss, 400 MHz gave 33.8 ps rising and 38.3 ps falling
       for 30 mV of ripple.
     - high
     - LVT receivers, obufs and fine stage. The unit's coarse line still
       uses regular pull-ups.
     - Row ``supply_jitter`` (bench ``jitter``): 29.32 ps at ss on the extracted unit in the CI run of 11bc350, open after three recorded attempts (``doc/failures.md``); of it the unit gives 20.2 ps, the receivers 2.5 ps and the obuf 6.7 ps.
   * - Q4
     - The settling run's stand-in unit took no input current and drove a
       fast edge, which put 13.8 of the 14.07 ps static error at tt.
     - high
     - The stand-in keeps cell 0 and ``dly_drv`` on transistors around its Verilog-A core and is fitted in the table's bench at the same step limit.
     - Row ``static_phase_error`` (bench ``loop``, settling run): 7.08, 7.24 and 11.46 ps at tt, ss and ff on the extracted unit in the CI run of 11bc350 (1.72, -0.44 and 4.59 ps on the schematic in the CI run of 9702b19), with the stand-in fitted at trtol 1 as the settling run runs it, against 14.07 ps at tt before.
   * - Q5
     - The transistor run started 76 to 111 ps long at a T/50 step, and
       its sign and step rows passed a stuck detector and half the step.
     - high
     - A 10 ps or T/200 step; a line pass of four transistor units with the reference path and the detector, stepping through the fine codes in rising order, finds the pair of adjacent codes where the detector's decision flips; the whole core runs at the one of them nearer T and steps one fine code to the other. The divider is clocked through two inverters, which removed a period-2 jitter of ck_r that made the detector alternate at the held code.
     - Rows ``loop_transistor_lock`` (within 20 ps), ``loop_transistor_sides`` (at least four samples asking for more delay at the shorter code and for less at the longer, a wrong one voids its side) and ``loop_transistor_unit_step`` (each unit within 30 % of its table step), every corner. In the CI run of 11bc350 (2026-12-21), on the extracted unit, all three are met: -4.97 / 9.45 / -1.38 ps, 6 / 6 / 6 samples and 3.2 / 0.2 / 5.0 % at tt / ss / ff. The attempts that read 0 are in doc/failures.md.
   * - Q6
     - A whole-core run expands to about 2.8 GB and the default solver
       spent 143 s finding the operating point.
     - medium
     - KLU in transient decks, at most four whole-core runs at once.
     - Every transient of the loop, power, mismatch and model benches uses KLU, and ``deck::run_core`` holds one of four machine-wide slots for a whole-core deck. Expansion measured 14.5 to 15.6 s; the 379 s of the first record was not reproduced.
   * - Q7
     - With pd_q stuck at 0 the ramp passed c = 11 into tracking, lost rose
       at 2,176 cycles and oor at 13,184 at the wrong end.
     - medium to high
     - A ramp to c = 11 without a 1 then a 0 is a failed search (state
       FAILED, oor held until a new search), and lost releases the slave's
       carry hold.
     - Logic cases ``stuck_low``, ``stuck_high`` (flagged at 828 input
       cycles) and ``lost_hold``.
   * - Q8
     - Locked at tt, the slave code changed on the ck edge after upd_ok
       fell.
     - medium
     - upd_ok passes one flop on the slave retime clock, and only that
       level gates the load request and the code enables.
     - Logic case ``upd_ok_phases`` (every ctl_clk phase); rows
       ``retime_no_tear``, ``retime_fall_offsets`` and ``retime_last_load``
       (bench ``upd_ok_fall``, 21 offsets across 400 ps of the clock edge,
       every corner).
   * - Q9
     - An override of coarse 15, fine 0 released after 6 cycles ended in
       TRACK at 2T with lock high.
     - medium
     - Every release of the override starts a new search at SETTLE.
     - Logic cases ``release_above`` and ``release_below``.
   * - Q10
     - A 20 C drift walked the line 52 to 57 ps with lock high, and K = 16
       overshot 5 to 8 LSBs after a carry.
     - medium
     - Lock is cleared after three updates in one direction. K resets to
       one below the smallest single-edge s/L of the corners.
     - Logic cases ``lock_walk``, ``carry_locked`` and ``carry_k_limits``;
       row ``relock`` (bench ``model``, a carry run from fine 28: 723, 851 and 531 input cycles at tt, ss and ff).
   * - Q11
     - The README called settling-run figures schematic figures.
     - medium
     - Every figure names its source (model, schematic bench, settling run,
       transistor run) and its run, and the loop table is generated from
       the run.
     - README section 2, generated by ``doc/results.tcl``.
   * - Q12
     - Multi-finger devices could take another model bin than their
       fingers.
     - low
     - The bins were read with ``tests/cases/bins.sp``. ngspice bins these devices by their whole width, so each takes another bin than one finger would: pd tail nshort 16 (one finger 32), pd pair nlowvt 24 (32), retime buffer nshort 24 (32) and pshort 8 (32), rt_ff output pshort 24 (32); the rt_ff output nfet keeps nlowvt 32.
     - Not mended. The devices stay multi-finger in this schematic, and the difference is covered only by the benches of these blocks (``pd_midpoint``, ``retime_settle``). Drawing them single-finger is open.
   * - C1
     - Matching forward and return alone left an alternating turnaround
       residue and an 8 ps limit, which fails the quarter-cycle budget.
     - high
     - The turnaround NAND sits at the mean of the forward and return
       NANDs, the limit is 5 ps, and the quarter-cycle budget is taken at
       3.3 sigma.
     - Rows ``edge_balance`` and ``quarter_cycle_error`` (bench
       ``mismatch``, 30 seeds at ss).
   * - C2
     - LVT pull-ups force L = 0.35 um and 2.3 times the gate capacitance,
       which costs the ss end margin.
     - high
     - LVT pfets only where a fixed load sets the delay (fine stage,
       receivers, obufs). The coarse line keeps regular pull-ups.
     - Row ``lock_range_overlap`` at ss: 1.16 steps on the schematic, 0.116
       on the extracted unit (finding D1).
   * - C3
     - A raw upd_ok on sixteen code enables tore fine 15 to 16 into 31 or
       0.
     - high
     - The registered upd_ok alone gates the enables.
     - Row ``retime_no_tear``. A variant with raw upd_ok and a fast enable
       gate read a torn code (fine 15 to 0) at -200 ps at tt.
   * - C4
     - A settling run with transistor retimes would take 4 to 4.5 hours a
       corner.
     - medium
     - Retimes as XSPICE registers clocked from the transistor taps, and a
       behavioural divider.
     - Bench ``loop``: the settling run takes 1,970 to 2,020 s of CPU a corner on the extracted unit's stand-ins (CI run of 11bc350) instead of 4 to 4.5 hours.
   * - C5
     - An override released in standby resumed into a 2T lock, or at ff
       into the minimum with oor and no way out.
     - high
     - Every release goes to SETTLE. Benches preset held codes through the
       cosimulation top.
     - Logic cases ``release_above_standby``, ``release_below_standby``
       and ``preset_resume``.

4 CPU time of the transistor loop
=================================

The review did not estimate the CPU time of the transistor loop, so it was
measured. The whole transistor core (about 4,200 kit transistors with the
slave retime's upd_ok flop) costs 20 to 22 s of CPU an input cycle with KLU
and a 10 ps step, and 25.5 s in the whole form, whose cosimulation adds about
27 % more iterations. Subcircuit expansion takes 14.5 to 15.6 s. A resume from
held codes to eight locked updates takes about 1,100 input cycles, about 7.8
hours a corner against 30 minutes. The loop bench therefore runs in the split
form: a settling run with the delay units' cores, the retimes' registers and
the divider as stand-ins fitted at the corner, and a short run of the whole
core on transistors from the lock code found on transistors. Both are
described in the README, and each figure names its run. The whole form is
``make loop``.

5 Review on the drawn unit
==========================

The delay unit is drawn in Magic by ``layout/dly_unit.tcl`` and signed off
in its own configuration (``signoff/dly_unit.toml``: DRC, LVS in netgen,
extraction). Every bench that holds a unit simulates its extracted netlist,
capacitance only, in all five positions, with the other blocks as
schematics. The rows that cover R2, R3, Q1, Q2, Q3, Q4, Q5, C1 and C2 are
therefore measured on the extracted unit in the CI run named in the README.
The positions bench (R2's stretch row, outside CI) was run on it at every
corner and at both temperatures (L7). The table lists what the drawn unit
brought up.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - Extraction put 8 to 9 fF on each coarse net and 30 to 37 fF on the
       fine stage's nodes, so the first drawn unit ran at 0.6 of the
       schematic's speed and its end margin fell to -0.57 steps at ss.
     - high
     - Coarse cell devices twice as wide, each fine load array in ten
       devices beside its inverter, capacitors 18 % longer for the fine
       range.
     - Rows ``lock_range_drawn`` (dly_unit) and ``lock_range_overlap``:
       0.865, 0.116 and 1.417 steps at tt, ss and ff, open after three
       recorded attempts (``doc/failures.md``). ``lock_range_low``,
       ``lock_range_high`` and ``fine_overlap`` are met.
   * - L2
     - The drawn unit fell 17 to 24 ps after it rose at every code.
     - high
     - Fine pull-ups of 5.6 and 8.0 um, which also cut the corner spread
       of the fine range's fall less rise; the driver's output pull-down
       and first pull-up set the level.
     - Row ``edge_balance``: 2.61, 4.18 and 4.26 ps at tt, ss and ff.
   * - L3
     - After the resize a unit input drew 20 fC more than an obuf input on
       an edge, so the reference receiver ran ahead of the line's.
     - high
     - Gate dummies at every obuf input, so an obuf loads its driver as a
       unit input does (33.86 against 33.89 fC at tt, measured outside CI).
     - Rows ``pd_midpoint``, ``static_phase_error`` and
       ``loop_transistor_lock``.
   * - L4
     - Matching is drawn, not only simulated: the slave's tap dummy must
       load the extracted unit as a master's retime clock input does.
     - medium
     - The dummy copies the retime's clock input stage.
     - Bench ``taps`` (``make taps``, no row, outside CI): two extracted
       units at coarse 2, fine 10, one tap on a retime block and one on the
       dummy. On commit 065aacb the outputs agree within 0.001 ps on both
       edges at tt (27 C), ss and ff at -40 C and at 125 C, and the slave's
       tap is 0.10 to 0.27 ps early (0.27 ps at ss, -40 C). The bench holds
       no receiver, so the receiver's later resize does not touch it. Row
       ``quarter_cycle_error`` on the extracted unit.
   * - L5
     - A slip in the layout script must not reach the netlist that the
       benches simulate.
     - medium
     - Magic's rules stop ``make layout``; DRC in the kit's decks and LVS
       in netgen run in sign-off.
     - Planted fault ``tests/faults/tile_jog_via.patch`` (a missing via in
       the coarse tile's forward jog), caught by ``lvs``.

   * - L6
     - The whole form on the extracted unit ran 12.3 ps longer than the
       settling run from the same held code, and 14.8 ps after update 1.
     - medium
     - The settling run's stand-ins are fitted to the drawn unit's fine
       bits, and its inner units load each other as drawn units do.
     - Whole form at tt (README section 4), on commit 29f3228, 430 cycles
       through update 4: the same codes as the settling run, the error's
       sign change after update 3 and the reversal at update 4 in both;
       the settling run within 0.3 to 1.3 ps of the whole form, the line
       pass within 0.13 ps and the model within 1.7 ps. Lock and eight
       locked updates were not reached. The loop bench's transistor rows
       hold on the drawn line.
   * - L7
     - On the drawn unit the slave ran 4.22, 8.57 and 2.3 ps slower than
       the slowest of masters 2 to 4 at tt, ss and ff (commit 065aacb,
       mismatch off): unit 1 and the slave take their input edge from a
       receiver, units 2 to 4 from a unit's driver, and the receiver's edge
       was the slower into the drawn unit's wider first cell. At lock the
       slave then sits about three quarters of that above T/4.
     - high
     - The receiver's output stage resized to give about the driver's edge
       in LVT devices (LVT nfet 2.8 um, LVT pfet 8.4 um at L 0.35); the
       driver's own regular pull-up would have added 2.3 ps of supply
       jitter. Four stages tried (``doc/failures.md``).
     - Bench ``positions`` (``make positions``, stretch row
       ``slave_position``, outside CI), on commit 29f3228: slave less each
       master 0.15 ps at tt, +2.63 / -2.64 ps at ss 125 / -40 C and -0.82 /
       +1.37 ps at ff -40 / 125 C, every code within 3 ps; the slave within
       0.6 ps of master 1. Row ``quarter_cycle_error`` with mismatch on.


6 Review of the drawn unit and of the corner change
===================================================

The landed project, with its drawn unit, benches, controller and model, was
read again and run in short decks. A further reading followed the change of
the locked corners. The table lists the findings that move figures,
corners or the loop's lock checks. The IDs are those of that review, so
they do not follow on from section 5.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The model took its unit table with a 0.5 ns pulse, so at every code
       longer than 0.5 ns the second edge entered while the first was still
       inside the unit. At ss cold, coarse 0, fine 31 read 572.6 ps against
       593.1 ps, the fit's s/L came out 26.5 and the carry relock 1,043
       cycles (the review's own decks and the model bench, on the extracted
       unit at nominal wiring).
     - high
     - The model's table is taken with the unit bench's own fixture
       (``benches/unit_fixture.sp``), edges T/2 apart, both edges kept.
     - Test ``tests/unit_table_test.py``: the model's table and the unit
       bench's deck at coarse 11, fine 31 and coarse 0, fine 31 within 1 ps
       on both edges, on the unit's schematic at tt (they agree within
       0.001 ps; the old pulse is 8 ps off). Row ``relock`` at every corner
       and temperature.
   * - D2
     - ``model_agreement`` compared the model with the settling run, whose
       units are stand-ins fitted to the same table, from that run's own
       error, so a stand-in offset cancelled: the whole form at tt sat 21
       and 22 % of the step away from the model while the row printed
       9.9 % (the review's whole-form run at tt and the CI run of the landed
       loop, both on the extracted unit at nominal wiring).
     - high
     - The model starts from the transistor line's error at the held code,
       and each update's error is compared with the line pass on
       transistors at the model's code, from the held code to the first
       reversal, as a share of 50 ps.
     - Row ``model_agreement`` (bench ``loop``, tt and ff; ss is listed
       while the bench stops there), with the model's and the transistor
       run's fine step at the lock pair beside it. Tests in
       ``tests/loopfig.test.tcl``.
   * - D3
     - ``static_phase_error`` described the stand-ins: their line was
       straight while the drawn fine curve steps 6.3 to 7.1 ps at every
       fourth code, so at tt the settling run read +4.4 ps where the
       transistor line read 21.6 ps (the loop bench at tt and the review's
       line pass at the same codes, extracted unit, nominal wiring).
     - high
     - Stand-ins take the five fine bit weights measured at the held coarse
       code, and the figure is the transistor line's error at the settling
       run's codes, weighted by the updates spent at each, with the stand-in
       line's error printed beside it.
     - Row ``static_phase_error`` (bench ``loop``, tt and ff).
   * - P3
     - Eight locked updates could hold a walk back after a carry, which the
       static error window would then average in.
     - high
     - The window is the last eight updates after the last carry and after
       the approach's first reversal; the line pass runs on exactly its
       codes, and a missing code or a run that never holds eight such
       updates fails the figure.
     - Window cases in ``tests/loopfig.test.tcl`` (a carry, a walk back, an
       approach, short and missing runs).
   * - D12
     - CI's CPU would not fit a 2-core machine: 271 to 282 minutes, 167 of
       them in the loop bench, and the temperature runs add more.
     - medium
     - The settling run keeps only unit 1's input stage and unit 4's driver
       on transistors and drops the slave path, and the model runs beside
       it. Every bench prints its own CPU and CI sums it by bench. The
       remaining excess is recorded in ``doc/failures.md``.
     - The CPU lines of CI's log.
   * - D14
     - The locked slow and fast corners were not the extremes: at 1.71 and
       1.89 V the drawn unit is slower hot (minimum 472.5 ps at ss, 125 C
       against 425.1 ps at -40 C) and faster cold (266.6 ps at ff, -40 C
       against 315.1 ps at 125 C). Unit bench in the CI run of d380e18, on
       the extracted unit at nominal wiring in the light fixture of that
       time.
     - high
     - ss is 1.71 V, 125 C and ff 1.89 V, -40 C. Every unit bench row
       (``edge_balance`` too), ``cold_lock``, ``relock``,
       ``quarter_cycle_error`` and ``supply_jitter`` also run at the other
       end of the range, and every bench checks that its header's
       temperature is ``SIGNOFF_TEMP``.
     - Every row at the new corners (README section 2). The misses at ss
       hot are listed in ``signoff/pending`` until the unit is redrawn.
   * - D15
     - A lock at 2T counted as lock: the model took the lock flag alone,
       the loop counted locked updates, and an error read modulo T is zero
       at 2T.
     - high
     - Every lock figure checks the locked line's own delay against one
       period within 20 ps, prints it, and fails a lock anywhere else or a
       failed search. The model judges the mean line of its two dither
       codes.
     - Tests in ``tests/dll_model_test.py`` and ``tests/loopfig.test.tcl``
       feed each figure a lock at 2T and a failed search. In the CI run of
       d380e18 the model bench at ss, 125 C locked at coarse 0, fine 2 (line
       4.8 ps long over the dither, on a table from the light fixture at
       nominal wiring) and failed its carry case, which it could not set up.
       E2 and E4 below show that lock to be false.
   * - P5
     - K and the relock bound came from figures before extraction; K = 19
       or 20 would shorten the line at a carry at ff.
     - medium
     - One K, 17, read from the RTL by every bench. The unit bench prints
       the K that each run allows.
     - ``unit.carry_k`` is 17 at ff, 125 C, where s/L is smallest (18.42
       rising), and 18 to 21 elsewhere, in the CI run of d380e18 (unit
       bench, extracted unit, nominal wiring); row ``fine_monotonic``
       includes the carry codes at K = 17.
   * - P6
     - The temperature runs cost more than the plan estimated.
     - high
     - Every unit bench row carries the same temperatures, so the bench
       runs six times, not nine. Each bench prints its own CPU, and CI
       prints the sum by bench.
     - The CPU lines of CI's log (README section 2, ``doc/failures.md``).
   * - P7
     - ``cold_lock`` and ``relock`` run at both ends of the temperature
       range, ``model_agreement`` at the three corners only.
     - medium
     - None in CI: a loop bench run costs about a third of the bench's
       CPU. The model's tables are measured at each temperature it runs
       at.
     - None; stated in README section 5.
   * - P9
     - The plan still said that four minimum units are shorter than T at
       every corner, which is not so at ss hot.
     - medium
     - Stated as the condition that ``lock_range_low`` guarantees, with the
       period check of D15 as the guard until the unit is redrawn.
     - D15's tests and the ss hot runs of the model and loop benches.


7 Review of the flow, the budget, the crossings and the wiring
==============================================================

The landed project was read again with short decks, the model at 466 MHz
and a trial flow. The table lists the findings on the wiring corner, the
unit's loads, the model's carry case, the budget and the measurement tests.
The same review's findings on the controller (E3, E5, E6) and on the
README (E8) have no fix or cover yet, and are not in the table.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - The kit's cap setting reaches only its own capacitors, and the
       design has none: its passives are the extracted unit's 456.5 fF of
       signal capacitance and the wire estimates. So ss and ff ran at
       nominal wiring, and the passives' crossings repeated ss and ff.
     - high
     - Every corner carries wire_cap (1.0, 1.225, 0.899). The deck library
       scales every extracted capacitor but the VDD to VSS ones
       (``benches/lib/wirecap.tcl``, also called by the Python benches),
       every wire estimate is a parameter of ``circuits/wires.sp`` that
       carries the factor, and the decks that hold the extracted unit run
       as command benches (``benches/deckrun.tcl``). A bench without
       wire_cap, or whose header disagrees with SIGNOFF_WIRE_CAP, fails.
       The crossings take the opposite factor to their transistors.
     - Tests ``tests/wirecap.test.tcl``, ``tests/wire_cap_test.py``,
       ``tests/deck.test.tcl`` and ``tests/deckrun.test.tcl``. ``make
       extract-corners`` (part of the build, printed by CI): Magic's
       high-cap and low-cap styles give the drawn unit 559.4 and 410.6 fF,
       ratios 1.225 and 0.899, on commit c569354. Every row at ss and ff
       in README section 2; ``make crossings``.
   * - E2
     - The unit bench and the model's table loaded the unit more lightly
       than the core. On the same comparison, four times the old fixture's
       table ran 21.1 to 21.8 ps short of four extracted units in the core
       at tt and 33.5 to 34.4 ps at ss, 125 C, and the model judged its
       locks on that table, reporting a lock at ss, 125 C, 533 MHz where no
       code holds T on transistors.
     - high
     - One fixture for the unit bench and the model's table, with the
       previous unit's cell 0, fine stage and driver and the next unit's
       cell 0 cut from the extracted unit, the retime's clock stage on each
       tap and the links at the floorplan's estimates (``doc/floorplan.md``).
       The slave's tap dummy is a copy of the retime's clock stage
       (``circuits/rt_clock.sp``), not an ideal 28 fF.
     - Row ``fixture_line`` (bench ``loop``, tt and ss): four times the
       fixture's table against the transistor line at coarse 0, fine 0 and
       coarse 1, fine 16, within 2 ps; -0.91 ps at tt (loop bench on
       commit b1e581d) and +1.76 ps at ss, 125 C (loop bench on commit
       fca3ba3 with the stop at the shortest line), extracted unit, wiring
       at the corner's factor. ``lock_range_low`` and ``cold_lock`` at ss,
       125 C.
   * - E4
     - The model's carry case went up from fine 28 only. At ss, 125 C no
       code needed a carry up, so the bench exited and signoff took neither
       cold lock nor relock there.
     - medium
     - The carry case goes up from fine 28 where the table allows it and
       down from fine 3 otherwise, and checks that the coarse code moved
       in that direction; the bench fails only when neither can be set up.
       A lock away from one period, or a failed search, is a figure (the
       cycle bound, with the line delay), not a crash.
     - Tests in ``tests/dll_model_test.py`` (up only, down only, both,
       neither, a carry the wrong way, failed cold locks). The model bench
       at ss, 125 C (README section 2).
   * - E7
     - The budget quoted the slave path's supply sensitivity at ss, 125 C
       only, where the ripple bench shows it larger cold.
     - medium
     - The budget runs at ss at both temperature ends (the lock's at on
       ``random_jitter``), and the worse supply sensitivity is quoted.
     - Row ``random_jitter`` at ss, -40 C and 125 C (README section 2).
   * - E9
     - Taking the first edges of each update window instead of the last
       passed every window test in the model and the loop bench, and the
       line pass's error sign had no test. Section 6 gave figures without
       their runs.
     - low
     - One rule in both files: the mean of the last four edges before the
       next code change. Test signals whose first three edges after an
       apply still carry the old error, and sign tests of the line pass.
       Every figure of section 6 names its run and netlists.
     - ``tests/dll_model_test.py`` and ``tests/loopfig.test.tcl``: a
       first-edge rule fails both (tried with the rule changed).
   * - P14
     - A fixture of whole units on both sides would cost about 2.7 times
       the unit bench's devices.
     - medium
     - Only the parts that set the unit's edges and load are kept: 82
       devices against 508 for two whole units. Adding the next unit's
       cell 1 or the flops' clock pins moved the delay by under 0.1 ps.
     - Row ``fixture_line``; the unit bench's CPU printed by CI (about 1.5
       times the light fixture's).

8 Review of the unit's range, balance and supply
================================================

The earlier reviews' findings on the drawn unit's range, edge balance and
supply jitter (D10, D11, P8) and on the redesign window (P12, P13) are
covered by the unit's redesign for the slow corner (``doc/failures.md``,
Unit for the slow corner). The table gives each with its cover. Figures are
from the CI run of beb7c4a on the extracted unit in the core's loads at each
corner's wiring.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D10
     - The drawn unit missed its range at tt and ss: end margin 0.865 and
       0.116 steps against 1, and at the wiring corner its ss minimum lay
       above 440 ps (484.3 and 524.4 ps at -40 C and 125 C).
     - high
     - Unit redesigned: the driver merged into the fine stage (its second
       inverter drives the output, a small inverter on its first node the
       tap), every coarse device but the static pull-ups twice as wide in
       a tile of 6.83 um, cell 0 a tile of its own, and the fine stage
       sized again on the drawn unit's extraction.
     - Rows ``lock_range_low``, ``lock_range_overlap``,
       ``lock_range_drawn`` (end margin 1.094 to 4.251 coarse steps
       and the minimum 170.4 to 311.8 ps at every corner and
       temperature, met).
   * - D11
     - Supply jitter 29.3 ps against 25 ps at ss.
     - high
     - One design attempt, on the unit: the fine stage's pull-ups split
       between LVT and regular devices, and fewer stages in the fixed path.
       The row still misses: the coarse NANDs' regular pull-ups give
       the unit an S of about 2.0 at ss, -40 C, and 25 ps needs about
       1.4 (``doc/failures.md``, Unit for the slow corner). It stays
       open in ``signoff/pending``.
     - Row ``supply_jitter`` (31.51 and 26.87 ps at ss, -40 C and 125
       C, open); the stage table of README section
       7 from the budget bench (``doc/supplytable.tcl``).
   * - P8
     - The quarter-cycle budget assumed 5 ps of edge balance, and the
       drawn unit had 20.6 ps at ss, 125 C.
     - medium
     - The redesign balances the edges within 5 ps at every corner and
       temperature.
     - Rows ``edge_balance`` (4.96 ps at most, at ss, -40 C) and
       ``quarter_cycle_error`` at ss at
       both temperatures (worst of 30 samples -24.80 ps at -40 C and
       -22.28 ps at 125 C, met).
   * - P12
     - The redesign window used the corner ratio at nominal wiring.
     - high
     - The window was taken again from unit bench runs at ss, 125 C with
       wire_cap 1.225 and at ff, -40 C with 0.899 on every candidate, and
       the drawn unit was sized on its own extraction at all six runs.
     - The unit bench at ss, 125 C and ff, -40 C (low margin 1.094
       steps at ss, 125 C and high margin 4.25 at ff, -40 C).
   * - P13
     - The wiring corner widened s/L, so K fell and the walk after a carry
       grew to a relock bound of 1,088 cycles.
     - medium
     - The fine range in steps is held near 1.3 to 1.5 at every corner,
       s/L is printed at each corner and temperature, and K resets to 18,
       one below the smallest single-edge s/L.
     - The unit bench's s/L (19.64 to 22.97, so s/L less K is at most
       4.97) and the model's carry relock at each corner's wiring (467 to
       787 cycles at every corner and temperature).
   * - F1
     - The core settled 26 ps short of T; the row read other codes.
     - high
     - Replica second receivers, obuf dummy at cell 0, detector beside its
       obufs, wider fine bits 0 and 1.
     - Row ``static_phase_error`` (CI run of d9e4106).
