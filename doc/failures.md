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

**Controller output aliasing in d_cosim.** The glue that vlnggen compiles
computes each bit mask as `1 << i` on a 32-bit int, so output bits above 31
aliased onto lower ones. The 49 outputs are split into two vectors of at
most 32 bits, and rtl/Makefile checks their order in the generated header.

**vlnggen library name.** Given only SystemVerilog sources, vlnggen writes a
library called `.so`. rtl/Makefile renames it.

**ngspice control language.** `<` and `>` inside `let` are file redirects
and silently created an empty file. Comparisons use `lt` and `gt`.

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
