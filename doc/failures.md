# Design failures

Each entry gives what failed, its cause and the fix.

## Loop and benches

**Whole transistor loop too slow for a corner.** A 20 ns run of the whole
transistor core took 234 s of transient analysis and 379 s of subcircuit
expansion, about 20 s of CPU an input cycle, so the resume of about 1,000
cycles would take five to six hours a corner. The cause is the device count
(about 4,000 kit transistors, each a subcircuit with its own binned models)
and an edge in flight in the line at every instant, which holds the step near
5 ps. The loop bench runs in the split form: the settling run with
behavioural units and retimes fitted at the corner, and 20 cycles of the
whole core on transistors from the held codes.

**Unit table runs held to the print step.** The first table deck used
`tran 5p`, and ngspice took the print step as its largest step, so each code
took two minutes. A 50 ps print step lets the edges set the step, and a code
takes about 5 s.

**Behavioural unit delay follows the time step.** The eight-stage RC
stand-in came out 21 ps long over four units with 50 steps a cycle, and within
1 ps only with a step of about 1 ps. The settling run bounds the step to 5 ps,
so the stand-in's error is a fixed part of its fit and the phase error is
measured on the waveforms themselves.

**Held code picked on the mean of both edges.** The first unit table took
the mean of the rising and falling delays, but the detector compares rising
edges, and at odd coarse codes a unit's falling edge is about 17 ps slower
than its rising edge at tt. The line at the held code came out about 1 ps
long instead of 50 ps, and the detector's samples were mixed. The table and
the phase error now use the rising edge, and the falling-edge figures are
printed beside them.

**Unit table faster than the units in the core.** At the held code the
whole transistor core's line is 94 ps long at tt (111 ps at ff) where four
units of the table give 50 ps, about 12 ps a unit. The table's unit sees a
plain 6 fF tap load and a unit or receiver of the same kind on each side,
while the core's taps drive a retime clock stage and its codes come from the
retime flops. The settling run's stand-ins are fitted to the table, so its
lock code is a few fine codes from the one the transistor core would take.

**Timestep too small at ss in the settling run.** ngspice stopped on the
clock source's branch about 1 us into the run at ss. The receiver inputs now
carry a 200 fF pad load behind the 50 ohm source, and the bench retries a run
that stops on its time step with a smaller largest step.

**Controller output aliasing in d_cosim.** The glue that vlnggen compiles
computes each bit mask as `1 << i` on a 32-bit int, so output bits above 31
aliased onto lower ones. The 49 outputs are split into two vectors of at
most 32 bits, and rtl/Makefile checks their order in the generated header.

**vlnggen library name.** Given only SystemVerilog sources, vlnggen writes a
library called `.so`. rtl/Makefile renames it.

**ngspice control language.** `<` and `>` inside `let` are file redirects
and silently created an empty file. Comparisons use `lt` and `gt`.

## Delay unit

**Fine stage as planned misses the slow-end margin.** With the switch off,
the MOS capacitor's channel floated and the capacitor still loaded the signal
node about as much as switching it on added. At fine code 0 this cost about
one fine range of delay, so the minimum at ss was 365 ps and the end margin
0.83 coarse steps. The floating node also made the first edge after a long
idle 24 ps slower than steady state at ss. A minimum pfet, gated by the same
fine bit as the switch, now holds the off channel at VDD. The ss minimum is
328 ps, the margin 1.29 steps, and the first-edge shift of the unit 0.2 ps.
This departs from the planned fine stage, which had the nfet switch alone.

**Fine range against coarse step over the corners.** With regular-Vt
floating capacitors the fine range stayed near 142 ps at every corner while
the coarse step moved by 1.63 times, so the ratio ran from 1.27 at ss to 2.10
at ff and a carry with K = 16 lowered the delay at ff. The fine stage was
resized so that the ratio is 1.32 to 1.45 and s/L is 21 to 23.

**Falling edge slower at odd coarse codes.** At tt a unit's falling delay
is 6 ps shorter than its rising delay at even coarse codes and 17 ps longer at
odd ones. In the whole transistor core at the held code the line's falling
edge lagged its rising edge by 94 ps at tt (coarse 3) and 211 ps at ss
(coarse 1). The cause is not isolated yet. The parity points at the turnaround
and return NANDs, whose series stacks see opposite edges at even and odd turn
cells. This is not mended yet, and it will show in the quarter-cycle row,
which takes the worse edge.

**Kit devices with nf above 1.** ngspice picked the model bin by the total
width and stopped on parameter checks. Devices are single-finger, scaled in
width.

**Device comments.** A `*` comment on a device line is read as a parameter.
Comments stand on the line above.

**Step limit of the unit table.** A 20 ps largest step moved the delay at
coarse 11 by about 20 ps. The unit benches limit the step to 10 ps.

**Coarse select hazard seen.** With a fast, symmetric select inverter, an
up-step of an odd cell with the input idle moved the coarse output by 0.44 V
at tt. The slow-falling select inverter holds it to 5 mV (bench
`coarse_step`).

## Detector, receivers and divider

**Late detector sampling.** With rail-to-rail d and db straight on the
pair, the pair acted as a switch and the latch had not decided before the
data flipped (+47 ps at tt, +58 ps at ss). A wider tail and pair and no
precharge of the pair's drains fixed it.

**Detector hysteresis.** The NAND latch's state coupled back onto the sense
nodes (5.4 ps at ss). Two inverters a side now separate them (1.95 ps).

**Kickback on db.** The pair's kickback pulled the weakly driven complement
across mid-rail at the clock edge. The detector's input inverters fixed it.

**Divider glitches.** A long-channel clocked keeper coupled charge into the
latch node and the divider divided by 2. Half-latch keepers gated by a local
inverter fixed it. A dynamic-node keeper gated by the state raced the state
pull-down at tt and ff, and is now gated from a local inverter of the dynamic
node. With the states reset low, the inner clocks sat high and toggled on
release, so the states now reset high and rst_n must rise with clk low.

**Measures read as figures.** signoff reads every `name = number` line, so
decks print their inner measures where they are not taken for figures.

## Controller

**Restart during standby entry.** A reg_restart rising on the same controller
edge as standby sent the loop to SETTLE, which changed the code and opened an
apply window that could still be open when ck stopped. Standby now takes
priority, and a restart during standby only clears the search-done flag, so
the exit searches again.

**Icarus 13 limits.** `$isunknown` on a concatenation reported known values
as unknown, and member selects of a packed struct in `always_comb` were not
supported. The bench gathers outputs in a declared vector, and the controller
uses separate registers.

## Retiming

**First flop sizing far too slow.** Minimum pass gates, a 0.55/1.1 then
2.52/5.04 clock buffer and a 0.84/1.26 output inverter settled in 580 ps at
ss, because an FO4 inverter at -40 C and 1.71 V takes about 100 ps. The
buffer is skewed to the rising edge with a low-threshold input nfet, the
clock-to-q path uses low-threshold nfets, and the output inverter is 5/2.5.

**Slow falling clock edge corrupted the master latch.** A 2.5 um buffer
pull-down made the falling clock slow, the master keeper fought the opening
pass gate and the flop captured a mid-rail value. The buffer nfet is 4 um.

**Settling from the retime port misses 250 ps at ss.** From the retime's
clock port the last code bit settles in 302 ps at ss. The flop itself settles
in 207 ps from its clock pin, which is the design review's requirement, and
the code lands well inside the 469 ps quiet time. Both are kept as rows:
`retime_settle` (flop, 250 ps) and `retime_quiet` (port, T/4 at 533 MHz).

**Fine code bits carry the heaviest load.** f4 drives two wide switches
(16.5 fF) against about 5 fF for a coarse select, so f4 sets the settling
time. The flop's output inverter is sized for it.

**First reset bench never tested reset.** With code inputs at 0, the
all-ones synchronising flop loaded code 0 before rst_n fell. The code inputs
are held at all ones, so only rst_n can clear the register.

## Behavioural stand-ins

**Three RC stages had long memory.** About 6 % of the last edge remained at
the next edge, so four units came out 39 ps fast at 533 MHz. The unit uses
eight stages.

**Charge written as tau times ddt(V).** OpenVAF added implicit equations and
the step collapsed to femtoseconds. The stage uses a fixed capacitor,
`ddt(C*V)`, with the conductance set by the code.

**Edge-spreading correction half its size.** A sliced edge is skewed by the
RC curve before it as much again, so the correction is pi^2 tau/(3 g^2).
