# Design failures

Each entry gives what failed, its cause and the fix.

## Loop and benches

**Settling run's error came from its stand-ins.** The Verilog-A unit drew no
input current and drove a sharp edge, so unit 1's receiver and the line obuf
saw neither their real load nor their real edge, which put 13.8 of the 14.07
ps at tt. The stand-in keeps cell 0 and dly_drv on transistors and is fitted
in the table's bench at the same step limit. The tt error is 1.48 ps.

**Transistor run outside lock and blind to the sign.** It started 76 to 111
ps long at a T/50 step, its sign flag passed an empty or stuck detector, and
its step row passed half the expected step. It now starts at the settling
run's lock code corrected on a line of four transistor units, steps one fine
code across T with a 10 ps or T/200 step, and is judged on three rows.

**Detector offset against the port error.** The detector decides about 5 ps
long at ff, inside its own 5 ps limit, so the settling run dithers on the
long side and its port error never changes sign. The model comparison first
ran into that dither (49 % at ff) and now ends at the first reversal of
either run, which is where the approach ends (4.9 to 5.7 % in the CI run).
The transistor run's step was placed about zero port error, so the code
nearer T lay 0.6 to 6.2 ps long, on the detector's far side, and
`loop_transistor_sides` read 0 at every corner (first attempt, CI run of
efc8a84). The line pass now carries the reference receiver, both obufs and
the detector, and the step is the pair of adjacent codes where its decision
flips (at tt fine 12, 2.5 ps long, asks for more; fine 13, 17.4 ps long, for
less). In the whole core the row still read 0 at tt and ff (second attempt):
the stepped side was right in 7 of 7 samples, but at the held code the
detector alternated every cycle (see the divider's clock load, below). With
the divider's clock buffered the row read 6 at tt but 0 at ss (third
attempt): the line pass, each code in its own run, said less at fine 10
(0.8 ps long), while the whole core, coming to fine 10 from reset with a
short line, said more in every sample. The detector keeps a little of its
last decision (2.3 ps of hysteresis at ss in its own bench). The line pass
now steps through the codes in rising order in one run, so it meets each code
from a shorter line as the transistor run does; at ss it then says more at
fine 10 and less at 11, and it costs 240 s of CPU against 339 s.

**Stand-in fitted under another time-step control.** ngspice cuts trtol
from 7 to 1 wherever an XSPICE device is present (its log says "Reducing trtol
to 1 for xspice 'A' devices"). The settling run holds XSPICE devices and the
stand-in's fit bench none, so the stand-in was fitted at trtol 7 and run at
trtol 1. At tt, coarse 2 fine 0, one stand-in measured 459.6 ps at trtol 7,
461.9 ps at trtol 1 and 461.7 ps with a 1 ps step: about 9 ps over the line
of four, most of the gap between the settling run and the transistor line at
the same code (fine 11: -6.6 ps against -13.4 ps in the CI run of
efc8a84). The fit bench now runs at trtol 1 as well. The transistor unit
hardly moves with trtol (423.6 against 423.2 ps).

**trtol 7 in the settling run.** `set xtrtol=7` brings the default back
with XSPICE devices present. Over the first 300 ns at tt it cut the CPU from
168 to 73 s and the rejected time points from 24,144 to 617, but moved the
port error at the held code from 55.22 ps to 64.64 ps, where a 2 ps step at
trtol 1 gives 55.12 ps; trtol 3 gave 60.13 ps at 53 % of the CPU. The
stand-in's RC stages need the tight control, so trtol stays at 1 and the
settling run keeps its cost.

**Settling run costs twice its budget.** It takes about 930 Newton
iterations a simulated nanosecond, twice the whole transistor core's rate,
and rejects 28 % of its time points at the Verilog-A stages' sharp edges and
the XSPICE breakpoints, under the trtol of 1 that XSPICE imposes (see trtol 7
in the settling run, above). The bench took 3,450 to 3,680 s of CPU a corner
in CI against 1,200 s, and CI as a whole took 74.6 minutes and 349 minutes of
CPU against aims of 60 minutes and 2.5 hours. The settling run now runs in
the background beside the line pass and the transistor run, and the line pass
times all its codes in one run. In the CI run of 9702b19 the bench took 3,110
to 3,230 s of CPU a corner (its settling run 1,850 to 1,920 s, where the same
run alone on a quiet machine took 1,290 s), and CI took 49 minutes and 279
minutes of CPU: the wall aim is met, the CPU aim is not.

**Model loop too slow with retimes.** With the behavioural retimes in the
loop each input cycle cost 0.17 s of CPU, because each XSPICE instance raises
the time-point count about 2.5 times. The model drives the units straight
from the controller, at 0.105 s a cycle.

**Fine loads do not add.** The five fine bits measured alone summed 16 ps
more than fine 31 at ss, so the model's fine 31 came out 3.6 LSBs long. The
model's bit weights are a least-squares fit over single bits and runs of bits.

**Controller lines broken by ngspice's progress output.** ngspice's
"Reference value" lines ran into the controller's update lines. The model
decks set `norefvalue`.

**Standby operating point lost the held code.** The whole core's operating
point converges only through gmin stepping, which drops nodesets, and each
retime's slave latch is bistable while the clock is low, so every code bit
came out high. The power bench holds the code nodes by `.ic`, idles the core
for 0.2 ns and checks every code node before it takes the leakage.

**Mismatch runs.** The kit draws each device's mismatch once, when the
netlist is expanded, so a sample runs all its searches in one ngspice process
and changes only the code levels. The first edge after the operating point
came 2 to 7 ps slow on the line, so the clock starts high and one falling
edge passes T/2 before the measured edge. `.option bypass=1` gave wrong
delays and is not used.

**Whole transistor loop too slow for a corner.** The whole transistor core
costs 20 to 25 s of CPU an input cycle with KLU and a 10 ps step (25.5 s in
the whole form, whose cosimulation adds about 27 % more iterations), so a
resume of about 1,100 cycles takes about 7.8 hours a corner. The 379 s of
subcircuit expansion first recorded here was not reproduced: expansion takes
14.5 to 15.6 s and parsing 5 to 7 s. The loop bench runs in the split form:
the settling run with behavioural units and retimes fitted at the corner, and
a short run of the whole core on transistors from the lock code.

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

**Settling run's inner units loaded lightly.** With every unit's cell 0 and
driver on transistors and only the core between them behavioural, each
stand-in's input stage loaded the driver ahead of it more lightly than a
drawn unit does, so units 1 to 3 ran at 478.7 to 479.0 ps where the table's
own bench, loaded by a drawn unit, gives 482.7 ps. The settling line was
about 10 ps short at tt (43.26 against the whole form's 55.56 ps after
update 0). The settling run now keeps only unit 1's input stage and unit
4's driver on transistors, with the inner links inside the fitted line, and
its units run at 481.2 to 481.8 ps (53.26 ps after update 0). The change
also halved the run's CPU.

**Transistor run from its operating point.** Starting the whole core with
the code already set in the retime flops, to skip the load cycles, spent
180 s of CPU finding the operating point, and the units lost line edges for
about four cycles while the flops settled, so it cost 703 s against 632 s
for the deck that loads the code through the retimes. It was not taken. The
run ends at 21.5 cycles instead, which keeps six detector samples and six
line edges on each side of the step.

**Loop bench cannot set up ss hot.** In the loop bench's table, with the
core's loads (each tap on a retime's clock stages, 3 fF links), four units
at coarse 0, fine 0 are 1,884.7 ps on the rising edge at ss, 125 C, longer
than T at 533 MHz, where the unit bench, whose taps carry one small
inverter, gives 4 x 462 ps. No code then holds the line at one period, so
the bench stops with that message and every loop row at ss is listed. The
two benches differ in their tap loads, links and drivers, and the 36 ps
between them was not traced further.

**Budget kicks inside the time step's own spread.** The budget bench first
kicked each node by 40 mV. At ff, -40 C, kicks of zero charge with the same
breakpoints moved dqs90 by 0.16 to 0.19 ps rms and by up to 0.6 ps, against
0.5 to 1.5 ps for a real kick, because the breakpoints change the 10 ps step
sequence and the edges' timing with it. The unkicked reference cycles repeat
one step sequence, so they agreed within 0.02 ps and did not show it. A 5 ps
step cut the spread to 0.04 ps at 1.7 times the CPU. The kicks now move
their node by 120 mV, which at the 10 ps step comes within 0.06 ps rms of
40 mV kicks at a 5 ps step, scaled, and within 10 % on each stage's sum of
squares.

**Budget kicks stepped over.** The budget bench first gave each stage one
PWL current source holding all its kicks. ngspice sets a PWL corner's
breakpoint only when the time has landed exactly on the corner before it,
so once one corner was missed the source's later kicks fell between time
points. At ff every obuf1 kick from the fifth on moved dqs90 by nothing, or
by up to 5.5 ps/fC where a time point caught part of it, and the stage read
0.075 ps where its neighbours read 0.023 ps. Each kick is now a pulse source
of its own, and the bench fails if any kick start has no time point on it.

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
was 3 to 15 ps shorter than its rising delay at even coarse codes and 20 to
22 ps longer at odd ones, and about 52 ps longer at ss, coarse 3, so the line
fell 211 ps late at ss. The four NAND roles had rise less fall delays of 10,
2, 18 and 23 ps, and which edge each sees flips with the parity of the turning
cell. Making every role symmetric with dummy loads to a fanout of two raised
the ss coarse step to 128 to 150 ps and d0 + s above 440 ps, so it was not
kept. The roles are matched in pairs instead: the forward and return NANDs
have equal fall less rise delays in their own loads, the turnaround NAND sits
at their mean, and the return NAND is symmetric (equal pull-ups, two stacks in
opposite order), so cell 0 treats its turned and its returned edge alike. The
coarse line's alternation at ss is now within about 1.5 ps.

**Fine stage edge balance moved with the corner.** Two identical fine
inverters did not cancel the capacitor loads' asymmetry (fall less rise grew
28 ps from fine 0 to 31 at ss), because the slow top of a loaded rising node
delays the next inverter's fall. With regular pfets the balance moved 20 ps
from ss to tt, and with LVT inverters the fine range still added +4.6 ps of
fall less rise at ss and -5.4 ps at ff (edge balance 7.05 ps at ff). Moving
load between the inverters shifted every corner alike. Strong pull-ups in
both fine inverters (5.2 and 6.6 um) bring the spread to about 2 ps, LVT
capacitors take 13 ps off the ss minimum, and the second inverter's and the
driver's pull-downs set the level. Edge balance is 2.24, 3.28 and 2.50 ps at
tt, ss and ff.

**Unit too sensitive to the supply.** The dqs path at ss, 400 MHz gave 33.8
ps rising and 38.3 ps falling for 30 mV of ripple. At ss and -40 C a chain of
regular devices slows 2.2 % for each 1 % of supply, an LVT chain 1.3 %. LVT
receivers, obufs and fine stage bring the path to 27.9 ps and the unit to
0.661 ps/mV at its 625 ps code (attempts 1 and 2). The coarse line sets the
rest: at ss its minimum delay gives 0.33 ps/mV and each coarse step 0.13
ps/mV. LVT pull-ups in every coarse NAND (attempt 3) lowered the sensitivity
per picosecond by 30 % but raised the ss coarse step from 96 to 121 ps and the
minimum by 16 ps, which gives fine_over_coarse 1.10 and an end margin of
0.74, so it was not kept. The row stays open until the coarse cell is
redesigned.

**Unit bench edges disturbed by the stimulus.** With a 0.5 ns input pulse
the second edge met a fine stage that had not settled (14 ps at fine 31, ss),
and an edge taken straight from the operating point drifted 0.4 to 0.55 ps a
coarse code. The bench drives a 533 MHz clock and measures the first rising
and the second falling edge. The burst deck stopped on its time step at the
first strobe edge after 1 us of idle, and now limits its first and largest
step to 10 ps.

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

## Drawn unit

**Extracted unit at 0.6 of the schematic's speed.** The first drawn unit
(commit d9a0a01: tiles of 15.8 um, fine loads as two rows of 31 unit
capacitors beside one channel, 168 um long) ran at tt from 445 ps with a
139 ps coarse step, against 273 and 76 ps for the schematic, and at ss from
548 ps. Extraction put 8 to 9 fF on every coarse forward and return net
against the 0.5 fF estimate, 37 fF on the fine stage's first node and 30 fF
on its output. A stage-by-stage run at tt showed cell 0 62 ps, the fine
stage 88 ps and the driver 25 ps slower than the schematic. Halving the
coarse wiring alone took the first step from 235 to 178 ps, and 0.4 of the
fine wiring took 89 ps off the minimum, so both were worked on.

**lock_range_drawn, three attempts.** The row asks for one largest coarse
step between the minimum delay and 440 ps. Attempt 1 is the first drawn unit
above: end margin -0.03, -0.57 and 0.39 steps at tt, ss and ff (unit bench
on d9a0a01). Attempt 2 drew neighbouring pads on one net with one shared stub
(tile 12.3 um, coarse nets 8.1 and 6.5 fF) and each load array in two rows
of sixteen on both sides of a channel; the array's gate stacks and tracks
gave the first node 43 fF, and the tt minimum stayed at 452 ps in the
stage-by-stage run, so it was not measured further. Attempt 3 doubled every
coarse cell device (wiring then loads it half as much), built each fine load
from ten devices (bits 2 to 4 in capacitors four units wide) in one row
beside its inverter, lengthened the capacitors 18 % for the fine range, and
retrimmed the edges (next note). The margin is 0.865, 0.116 and 1.417 steps
(unit bench on 89f9012), with minima of 351, 425 and 315 ps and largest
steps of about 102, 130 and 88 ps. One more step at ss needs about 110 ps off the
ss minimum, which six gate stages with real wiring do not give; taking the
driver out of the unit (the second fine inverter as output stage) was
estimated at 40 to 50 ps and not done. The row, and lock_range_overlap on
the same figure, stay open.

**Edge balance on the extracted unit.** The drawn unit fell 17 to 24 ps
after it rose at every code (tt, ss, ff), most of it in the fine stage's
first node (mid rose 26 ps slower than it fell at tt) and the driver (21
ps). A stronger first pull-up alone also shrank the fine range on the
falling edge, so fine 31 fell 14 ps early. Stronger pull-ups in both fine
inverters (5.6 and 8.0 um) cut the corner spread of the fine range's fall
less rise from 6.7 to 1.9 ps, and the driver's output pull-down (4.55 um)
and first pull-up (5.6 um) set the level. Edge balance is 2.61, 4.18 and
4.26 ps at tt, ss and ff (unit bench on 89f9012). The rest is a 4 ps
alternation between even and odd coarse codes at ff from the forward NAND
in its drawn load.

**Range and edge balance at ff, 1.71 V, 125 C.** In the crossings run of
379c540 the extracted unit missed two rows at ff hot on the low supply.
Its lowest code took 352.3 ps against 315.1 ps at 1.89 V, while the largest
coarse step grew only from 88.2 to 100.6 ps, so lock_range_overlap read
0.87 steps. The fine stage's fall less rise at fine 31 moved from -4.3 to
0.1 ps at 1.89 V to 2.0 to 8.1 ps at 1.71 V, and edge_balance read 8.06 ps.
Both follow from the unit's fixed delay and fine stage, which wait on the
unit's redesign for the slow corner, so neither was mended. Every other
block held its rows at every crossing.

**Receivers loaded unequally.** After the coarse cells doubled, a unit input
drew 33.9 fC on an edge at tt and an obuf input 13.7 fC, so the reference
receiver ran faster than the line's and the loop would settle that far off.
Gate dummies at the obuf input (3.3 um nfet, 6.6 um pfet, sources on their
rails) bring it to 33.86 fC. Every obuf carries them, so unit 4 and the
slave also drive a load like a unit input.

**Relock with a carry at ss, three attempts.** On the extracted unit the
model's relock from fine 28, with lock 1.5 LSBs past fine 31 at 400 MHz,
took 1,043 input cycles at ss against a limit of 1,024. After the carry to
fine 31 - K the line walks back eight LSBs, because the model's s/L at ss is
26.5 (step 127.6 ps over an LSB of 4.81 ps at the corner's code), while ff
allows K no higher than 17. Attempt 1, K = 16: 1,043 cycles (CI run of
d2d4806). Attempt 2, K = 17, one below the smallest single-edge s/L of the
extracted unit: 1,043 cycles, since the carry lands one LSB lower but lock
waits one more update (15 updates both times). Attempt 3, K = 18: 979
cycles, but a carry then lengthens the line by only 0.42 LSB on the rising
edge at ff, inside the margin that K keeps below s/L, so it was not taken.
The row stayed open. All three attempts rest on a wrong unit table: the
model took it with a 0.5 ns pulse, so at every code longer than 0.5 ns the
second edge entered the unit while the first was still inside it, and long
codes read short (coarse 0, fine 31 at ss cold: 572.6 ps against 593.1 ps
with edges T/2 apart). That gave the fit an s/L of 26.5 and a residual of
6.6 ps. The model now takes its table from the unit bench's own fixture,
with edges T/2 apart, and at ss cold s/L is 23.35, the residual 1.37 ps and
the carry run takes 787 cycles with K = 17 (model bench at ss, -40 C, on
commit 3e31a26).

**Stand-ins short of the drawn line.** On the extracted unit the whole
form at tt (commit 81fae35) started 12.3 ps longer than the settling run
from the same held code (55.56 against 43.26 ps) and stayed 14.8 ps longer
after update 1, where on the schematic the two were within 1.6 ps. The
stand-in is fitted to one unit's table within 0.04 ps, but four drawn units
in the core run about 3 to 4 ps a unit longer near fine 25; the loop bench's
transistor run sees the same (21.6 ps at fine 24 against the settling run's
7.1 ps). Not mended: the settling run's rows read the stand-ins, and the
transistor rows hold on the drawn line.

**Stale cells in Magic.** `load` reads a cell's .mag from the build folder
when one is there, and the script drew over the old layout. `make layout`
empties build/layout first.

**Vias across the hierarchy.** A via2 drawn in the top cell over a block's
via1 fails Magic's rule against contacts that partly overlap between cells.
Pins take a clear metal3 column inside their block, with their vias there.

## Unit for the slow corner

The redesign starts from a sizing study on the unit bench. Each candidate
is the extracted unit with its devices edited by role (width, length,
flavour, removal) and the coarse nets' extracted capacitance scaled for a
shorter tile, so its wiring is an estimate, not a drawn layout. The edit
lists and the editor (`benches/lib/unitedit.tcl`, with its tests) are on
branch unit22; the runs were made with signoff's
.spiceinit, and the unmodified netlist reproduced the CI run's figures.
The editor divided two whole-number widths as integers, so in c01 to c06
the changed pull-up of fine inverter 2 kept the drawn device's diffusion
areas; c07 onwards are not affected.
All candidates but c01 to c03 keep c03's coarse line: every coarse device
twice as wide except the static pull-ups, a tile half as long, and the
driver merged into the fine stage (its second inverter drives the unit
output, a 0.84 / 0.42 um inverter drives the tap). The table gives the
worse edge at ss, 125 C and ff, -40 C (margins at the low and the high
end in coarse steps, edge balance and supply sensitivity).

| Candidate | Change | ss 125 C: min, step (ps), fine/step, low margin, edge (ps), ps/mV | ff -40 C: min, step, fine/step, high margin, edge, ps/mV |
|---|---|---|---|
| today | drawn unit | 524.4, 148.9, 1.256, -0.57, 19.1, 0.51 | 270.6, 74.5, 1.484, 7.09, 10.85, 0.44 |
| c01 | driver merged, coarse 1.5 times, tile 0.6 | 358.1, 115.7, 1.344, 0.71, 67.9, 0.49 | 193.9, 62.4, 1.261, 4.00, 74.9, 0.43 |
| c02 | c01, fine inverter 1 with a regular pull-up | 339.6, 115.6, 1.156, 0.87, 112, 0.50 | 181.5, 62.5, 1.28, 3.95, 65.0, 0.43 |
| c03 | c01, coarse 2 times, tile 0.5 | 344.6, 107.1, 1.464, 0.89, 65.3, 0.48 | 188.8, 58.3, 1.319, 3.41, 70.9, 0.40 |
| c04 | c03, regular fine pull-ups, inverter 2 loads at L 1.0 | 351.9, 107.5, 1.817, 0.85, 54.7, 0.61 | 200.7, 59.2, 2.154, 4.38, 43.1, 0.50 |
| c05 | c04, inverter 2 loads at L 0.5 | 346.3, 106.7, 1.667, 0.90, 37.5, 0.61 | 197.2, 59.1, 1.883, 4.18, 31.6, 0.47 |
| c06 | c04, LVT pull-up in inverter 1 | 347.1, 107.4, 1.858, 0.89, 12.3, 0.51 | 184.5, 58.7, 1.915, 4.29, 21.1, 0.40 |
| c07 | c05, inverters 7.6 / 3.8 and 9.8 / 3.9 um, loads at L 2.3 and 0.25 | 309.9, 106.5, 1.437, 1.25, 24.2, 0.59 | 173.1, 59.2, 1.588, 3.68, 17.2, 0.49 |
| c08 | c07, inverter 1 at 8.7 / 4.55 um, loads at L 2.5, cell 0's return pull-down twice as wide | 302.0, 104.1, 1.354, 1.33, 20.7, 0.56 | 170.0, 58.3, 1.524, 3.69, 6.65, 0.45 |
| c09 | between c07 and c08: inverter 1 at 8.3 / 4.25 um, loads at L 2.42, cell 0's return pull-down 1.62 times | 295.7, 104.3, 1.394, 1.38, 9.2, 0.56 | 165.7, 58.2, 1.574, 3.69, 3.30, 0.49 |
| c10 | c09, inverter 1 with its loads and switches 1.5 times, cell 0 as the others | 300.5, 106.3, 1.357, 1.34, 25.5, 0.59 | 167.5, 59.1, 1.533, 3.50, 19.3, 0.49 |
| c11 | c09 with LVT pull-ups at L 0.35: 11 / 4.25 and 15 / 4.6 um, loads at L 2.6 and 0.25, cell 0's return pull-down 1.5 times | 325.3, 104.7, 1.268, 1.10, 14.5, 0.51 | 176.1, 58.3, 1.381, 3.69, 8.1, 0.40 |
| c12 | c11, inverter 2 pull-down 4.95 um, loads at L 2.7 and 0.28, cell 0's return pull-down 1.35 times | 325.4, 105.3, 1.307, 1.10, 14.2, 0.51 | 175.3, 58.1, 1.417, 3.72, 8.8, 0.41 |
| c13 | c12 with mixed pull-ups: inverter 1 LVT 6.694 um at L 0.35 beside regular 2.577 um, pull-downs LVT 3.01 and regular 0.604 um; inverter 2 regular 9.6 um beside LVT 6.171 um at L 0.35, pull-down 4.67 um; loads at L 1.904 and 0.508 | 309.1, 104.9, 1.354, 1.26, 4.79, 0.52 | 167.7, 58.2, 1.441, 3.61, 4.08, 0.43 |

c09 holds the range rows at every corner and temperature: at least 1.38
steps at the low end, 3.69 at the high end, fine_overlap 1.297 at ss,
-40 C, every fine step positive (1.97 ps at least), and s/L from 17.8 to
22.8, so s/L less K stays at 5.8 or fewer with K = 17. Its edge balance
misses at four of the six runs: 9.2 ps at ss, 125 C, 38.5 ps at ss, -40 C,
13.95 and 9.9 ps at tt, and 3.3 and 4.4 ps at ff. At ss, -40 C the fall
LSB is 5.20 ps against 4.07 ps rising, and the regular pull-ups of the
fine inverters go fall-heavy when cold, the drift that the LVT pull-ups of
the drawn fine stage were chosen to avoid. Its supply sensitivity is 0.56
and 0.84 ps/mV at ss hot and cold, against 0.51 and 0.64 today, because
the regular pull-ups and the extra coarse cells inside 625 ps have a
larger S. Every sizing change moved the edge offset about twice as much at
ss hot as at ff cold, so no candidate held both ends within 5 ps.

c11 and c12 put LVT pull-ups back in both fine inverters on c09's coarse
line. At ss, -40 C c12's fine range is balanced (fall less rise over the
fine sweep 0.0 ps against +34.2 ps in c09), its edge balance is 5.18 ps
there and its supply sensitivity 0.51 and 0.68 ps/mV at ss hot and cold.
Its edge balance is still 14.2 ps at ss, 125 C and 8.8 ps at ff, -40 C,
where the fine range's difference now goes the other way (about +9 ps and
-6.5 ps): the slowly rising first-inverter node at fine 31 holds the
second inverter's LVT pull-up on through much of its swing, most of all
when hot. Its low margin is 1.10 steps, since the L = 0.35 um pull-ups add
about 25 ps to the minimum at ss, 125 C. c11 misses fine_overlap at ss,
-40 C (1.247). None is taken. The next candidates keep c12's coarse line,
merged driver, tap inverter and cell 0, and need a second-inverter pull-up
whose strength moves less between ss hot and ff cold (a mixed-flavour or a
longer-channel device was not tried).

c13 puts a regular and an LVT pull-up in parallel in each fine inverter and
moves part of the first inverter's load to the second. Its edge balance is
4.79, 4.35 and 4.08 ps at ss 125 C, ss -40 C and ff -40 C, but 6.92 ps at
tt, -40 C and 5.15 ps at ff, 125 C (3.54 ps at tt, 125 C), and at ss it
holds the limit by only 0.2 to 0.65 ps. It keeps every range row at all six
runs (low margin 1.26 steps at ss, 125 C, high margin 3.61 at ff, -40 C,
fine_overlap 1.32 at ss, -40 C, s/L 19.4 to 22.4), and its supply
sensitivity is 0.52 and 0.72 ps/mV at ss hot and cold. Its widths come from
a finite-difference search over a short per-stage probe and are not on the
layout grid yet. It is the nearest candidate so far and is not taken, since
its edge balance misses at two runs. A tile of half the length with devices twice as wide, the fine
array's wiring kept at its extracted value, and cell 0 as a tile of its own
are assumptions that only the drawn unit can confirm.

**Half-length tile did not halve the coarse nets' capacitance.** The unit
was drawn from c13 with every coarse tile in two row blocks (forward and
turnaround NANDs over the return NAND), 6.83 um long against 12.33 um.
Routing on the coarse nets fell to 0.25 to 0.7 of the old tile's, but the
capacitance that Magic extracts inside the kit's device cells (the
full-width contact straps along each diffusion) doubled with the device
widths, so a mid-line forward net carries 9.60 fF against 9.46 fF and a
return net 7.71 against 7.58. The drawn unit therefore behaves like c13
with the coarse wiring at 1.0, not 0.5: in unit bench runs on its
extraction the step at ss, 125 C was 117.4 ps against 104.9, the low
margin 1.05 steps and fine_overlap 1.18 at ss, -40 C, under the row's
1.25. The straps were kept, because thinner ones add source and drain
resistance that a capacitance-only extraction does not show. The
high-cap extraction gives the drawn unit 1.235 times its nominal signal
capacitance (1.225 for the old unit and in the lock), and the low-cap one
0.911.

Fix: the fine stage was sized again on the drawn unit's extraction, in
unit bench runs at all six corner and temperature runs with the unit
editor (benches/lib/unitedit.tcl) on the extracted netlist. Seven
variables were stepped one at a time (each fine load length, each
inverter's width, each inverter's split between LVT and regular pull-up,
and the output pull-down), the edge offsets at fine 0 and 31, the fine
range over the step and the low margin were fitted linearly, and the
candidates below were drawn from the fit and run. Cell 0's return
pull-down stays at 1.35 times. The staircase floorplan shortened the
links from 13.1 to 9.0 fF between the first and second rounds.

| Candidate | ss 125 C: min (ps), low margin, edge (ps) | ss -40 C: fine/step, edge (ps) | tt -40 C: edge (ps) | worst edge (ps) |
|---|---|---|---|---|
| drawn from c13 | 317.1, 1.05, 5.49 | 1.180, 5.42 | 8.75 | 8.75 |
| A (links 13.1 fF) | 313.0, 1.08, 2.23 | 1.299, 7.12 | 2.79 | 7.12 |
| C (links 13.1 fF) | 314.8, 1.07, 4.83 | 1.368, 5.04 | 4.54 | 5.04 |
| A | 308.8, 1.12, 3.08 | 1.300, 5.83 | 3.83 | 5.83 |
| C | 310.7, 1.10, 6.09 | 1.369, 3.86 | 5.25 | 6.09 |
| B1 | 308.9, 1.12, 4.22 | 1.334, 4.43 | 4.98 | 4.98 |
| B2 | 306.7, 1.14, 9.47 | 1.304, 6.25 | 7.12 | 9.47 |
| B3 | 306.7, 1.14, 4.17 | 1.270, 4.53 | 3.77 | 4.53 |
| drawn, between B1 and B3 | 311.8, 1.09, 3.57 | 1.305, 4.96 | 4.42 | 4.96 |

The drawn fine stage lies between B1 and B3: the first inverter's loads at
L 2.27 um, the second's at 0.78, the first inverter with a 6.35 um LVT
pull-up at L 0.35 beside a 4.24 um regular one and 3.32 plus 0.67 um
pull-downs, the second with 11.37 um regular and 6.92 um LVT pull-ups and a
5.04 um pull-down. Its edge balance holds 5 ps at all six runs, but at ss,
-40 C by only 0.04 ps. Every edge offset lies within 3 ps of zero; the
rest is the coarse line's alternation between even and odd codes, about
2 ps at ss with opposite signs hot and cold, which a fine-stage change
cannot move. The fit's steps are linear only to about 1 ps, so a
further trim was not tried.

**Merged driver makes the unit's output edge follow its fine code.** With
the driver gone, the second fine inverter's loads hang on the unit output,
so at fine 16 the next unit sees a slower input edge than at fine 0. The
fixture drives the unit under test from a unit at the same fine code, as
units 2 to 4 of the line are driven, while unit 1 of the core takes its
edge from a receiver at every code. In the CI pre-run of ad3a0ad the line
pass was shorter than four times the fixture by 2.98 ps at coarse 0, fine
0 and by 10.39 ps at coarse 1, fine 16 at tt (ss: 2.14 and 12.56 ps; ff:
3.00 and 8.29 ps), against the fixture_line row's 2 ps. Copies of the two
decks at tt gave 4.47 ps at coarse 1, fine 0 and 8.04 ps at coarse 0, fine
16, so the fine code sets most of it and the coarse code, through the next
unit's cell 0, the rest. The obuf's input dummy also still stands for the
old cell 0, which has half the gate of the new one.

Not fixed yet. The receiver's output stage and the obuf's input dummy must
be matched to the new unit's output edge and input again, and the model's
line must then either take a first unit driven by a receiver or a unit
output whose edge does not depend on the fine code. fixture_line is listed
in signoff/pending with these figures.

**Supply jitter after the redesign.** The jitter bench gives 31.51 and
26.87 ps peak to peak at ss, 400 MHz, -40 C and 125 C (CI pre-run of
ad3a0ad), against 31.08 and 25.5 ps for the previous unit, and the budget
bench's stage table (README section 7, `doc/supplytable.tcl`) shows why.
At ss, -40 C the slave unit runs at coarse 3, fine 4: its ten stages take
625.0 ps and move by 0.739 ps/mV, a relative sensitivity S of 2.02. The
coarse NANDs, with their regular pull-ups, have S of 1.6 to 2.3, the
first fine inverter 1.58 and the second, now the unit output, 2.00. The
receivers add 0.07 ps/mV and the obuf 0.245, for 1.053 ps/mV along the
path. The row's 25 ps at the same ripple needs at most about 0.83 ps/mV,
so the unit may take at most 0.515 ps/mV over its 625 ps, an S of 1.41 at
1.71 V. A unit of the specified topology (NAND coarse cells and a
shunt-capacitor fine stage) reaches that only with LVT or long-channel
pull-ups in every coarse cell, which lengthened the ss step and minimum
past the range rows in every earlier attempt, or with a bias network,
which the specification does not provide. At ss, 125 C the unit's S is
1.45 to 1.67 in the coarse cells and 1.06 in the first fine inverter,
where its LVT pull-up carries most of the load, and the row misses by 1.9
ps. The row stays open with this attempt's figure.

**The loop locks at ss.** With the redrawn unit the loop bench at ss, 533
MHz (`signoff sim` on commit 0df46b5) locks at coarse 1, fine 8 after 9
updates, with a static phase error of -10.20 ps in the settling run and
-10.79 ps on the whole transistor core, against the 20 ps limit. The
model's step run from the same held code locks 27.0 ps short of T on its
own line, outside its own 20 ps check, because its detector carries the
transistor detector's midpoint, which the longer detector wires of the
staircase floorplan moved to -12.6 ps at ss. The loop bench then stopped
before its settling run. It now leaves only the model's figures out, so
model_agreement has no figure at ss and every transistor row of the loop
has one.

## Detector, receivers and divider

**LVT output buffer out of balance.** The first LVT obuf fell 15 ps after it
rose at ss, and its balance moved about 10 ps between corners. Stage 2's nfet
is 1.45 um with pfet ratios of 3.4 to 3.7, and rise and fall now agree within
2.5 ps at every corner.

**Late detector sampling.** With rail-to-rail d and db straight on the
pair, the pair acted as a switch and the latch had not decided before the
data flipped (+47 ps at tt, +58 ps at ss). A wider tail and pair and no
precharge of the pair's drains fixed it.

**Detector hysteresis.** The NAND latch's state coupled back onto the sense
nodes (5.4 ps at ss). Two inverters a side now separate them (1.95 ps).

**Kickback on db.** The pair's kickback pulled the weakly driven complement
across mid-rail at the clock edge. The detector's input inverters fixed it.

**Detector's midpoint measured without its wires.** The pd_offset bench
drove the detector from the obufs with no wire on the four detector inputs
and 5 fF on q, while the core carries the floorplan's 149 um (33.2 fF at
tt, times the corner's wire_cap) on each input and 5.8 fF on q. With those
wires the bench gives -2.25, -7.52 and 0.30 ps at tt, ss and ff
(`signoff sim` of pd_offset at each corner), against 0.29, -2.64 and
1.27 ps without them (CI run of 2bd32e7), so pd_midpoint is missed at ss.
The model bench's detector deck already held the wires and read -7.38 ps
at ss, 125 C. The slower obuf edges into the wired inputs move the
decision, and the static phase error, which the line pass measures on the
core's own detector, already contains it. The obuf and the detector are
not resized yet.

**Divider's state on ck_r.** Stage 1 of the divider took its clock gates
straight from ck_r, and their load follows the stage's state, which toggles
every cycle. In the whole core ck_r's period alternated by +-0.65 ps at tt
(+-0.77 ps at ff), the detector's inputs by +-0.7 ps from one cycle to the
next, and a line within that band of the decision point got alternating
decisions: the held code of the transistor run gave 1, 0, 1, 0 at tt and ff.
Two inverters now clock stage 1, so ck_r sees the same load every cycle; in
the same 22-cycle run at tt the alternation is 0.00 ps, the line sits 3.0 ps
from the reference steadily and every sample at the held code asks for more.
The divider's clock to ctl_clk grew to 615 / 782 / 521 ps (tt / ss / ff).

**Divider glitches.** A long-channel clocked keeper coupled charge into the
latch node and the divider divided by 2. Half-latch keepers gated by a local
inverter fixed it. A dynamic-node keeper gated by the state raced the state
pull-down at tt and ff, and is now gated from a local inverter of the dynamic
node. With the states reset low, the inner clocks sat high and toggled on
release, so the states now reset high and rst_n must rise with clk low.

**Slave against the masters on the drawn unit.** Units 2 to 4 take their
input edge from the driver of the unit before them (output stage: regular
pfet 7.4 um, LVT nfet 4.55 um), unit 1 and the slave from a receiver whose
output stage was an LVT nfet of 1.68 um and an LVT pfet of 6 um at L 0.35.
On the drawn unit, whose coarse devices were doubled, the receiver's edge was
the slower, and the positions bench (whole core, mismatch off, coarse 2 at
fine 0, 16 and 31) read the slave 4.22 ps slower than the slowest of units 2
to 4 at tt, 8.57 ps at ss and 2.3 ps at ff (runs on commit 065aacb), against
3 ps; the slave stayed within 0.44 ps of unit 1. At lock the four units sum
to T, so the slave sat about three quarters of that above T/4, a systematic
part of the quarter-cycle error. Four output stages were tried, with the
positions bench at ss and ff and the ripple bench at ss, -40 C:
the driver's own devices (regular pfet 7.4 um, LVT nfet 4.55 um): -2.88 /
-3.41 / -2.13 ps at tt / ss / ff, but 31.64 ps of supply jitter against
29.32, the regular pull-up adding 1.9 ps in the receivers; LVT pfet 11 um at
L 0.35 with an LVT nfet of 4.55 um: -1.13 / -2.05 ps at ss / ff, 29.11 ps;
LVT pfet 9 um at L 0.35 with an LVT nfet of 3 um: +2.08 / -1.17 ps at ss /
ff and 29.16 ps, but -3.22 ps at ss, -40 C, where the LVT receiver gains on
the driver's regular pull-up. The taken stage, LVT pfet 8.4 um and LVT nfet
2.8 um, centres the two ss temperatures: 0.15 ps at tt, +2.63 / -2.64 ps at
ss 125 / -40 C, -0.82 / +1.37 ps at ff -40 / 125 C (runs on commit
29f3228). It also moved the first strobe edge after idle at ss from 3.065 to
2.75 ps (burst row) and the ripple at ss from 29.32 / 26.32 to 29.21 / 25.96
ps at -40 / 125 C.

**Measures read as figures.** signoff reads every `name = number` line, so
decks print their inner measures where they are not taken for figures.

## Reference path and static phase error

**The loop settled 27 ps short of T at ss.** The whole transistor core's
detector changed its decision between fine 7 and 8 at ss, 533 MHz, where
the line read 40.5 and 10.5 ps short of T (line pass on commit ef18d0a, the
line from u1_in to line_out), so the dither's mean was -25.5 ps against the
row's 20. At tt the pair was fine 18 and 19 (-26.7 ps). The row had been
taken at the settling run's codes, whose stand-in line changes its
decision elsewhere, so it read -10.2 ps. Four causes added up, each shown
below with its fix.

**Reference lighter than unit 1.** The reference's second receiver drove
an obuf whose input dummy stood for the previous cell 0, about half the
redrawn one's gate, so ref_in reached its obuf 15.6 ps ahead of u1_in at
ss (11.3 at tt, 8.6 at ff). A sweep of the dummy's widths, each obuf behind
a receiver of its own beside a receiver into the drawn unit, gave 10.08 um
LVT nfet and 13 um pfet, within 0.6 ps of the unit on both edges at tt, ss
and ff. Unit 4, which drives the line obuf, now also runs as units 2 and
3 do, and fixture_line fell from -10.4 to -1.7 ps at tt.

**Obuf input edge following the fine code.** The unit's output edge runs
from 61 to 123 ps (20 to 80 %, ss, coarse 1, fine 0 to 31), and the line
obuf's delay with it from 327 to 347 ps, while the reference obuf behind a
receiver stayed at 332 ps: -5 to +15 ps across the fine range at ss, -3 to
+11 at tt. A receiver ending in a copy of the unit's output inverter and
its switched loads, behind an unloaded copy of the first inverter, left 1
to 7 ps at ss, because its input edge did not follow the first fine
node's. A receiver that is a whole replica of the fine stage at the unit's
code holds the two obufs within 0.5 ps rising and 2.2 ps falling at every
fine code at tt and ss, and unit 1 within 1 ps of units 2 and 3. The
second receivers of the line, the reference and the slave are now such
replicas.

**Receiver codes on the retime outputs.** The replicas' switches on unit
1's fine code nets doubled their load, and the retime bench's flop settle
at ss rose from 241 to 301 ps against 250; even 4 fF more on each fine net
gave 251 ps. Five flops of their own on the retime's clock and enable took
it to 247.4 ps, and behind a clock and an enable buffer to 241.9 ps.

**Detector 297 um from its obufs.** The staircase floorplan left the
detector's four inputs on 297 um of wire, which the obuf's complement pass
gate could not drive at ss (pd_midpoint -12.8 ps). The detector now sits
between the two obufs, 15 um from each, with an output driver for the
route to the controller: -0.49, -4.69 and +1.08 ps at tt, ss and ff. The
reference's second receiver moved beside it, and the first ck receiver
feeds both second receivers through equal branches.

**Detector read too early.** With the output driver and 78 fF of route on
pd_q, a decision near the midpoint still resolves half a period after its
clock edge at ss. The pd_offset bisection met such a latch at 0.2 ps from
the midpoint and stopped on it, and the loop bench, which read the
detector half a period after each reference edge, saw old decisions at
the lock code. Both now take a latch still resolving at the next clock
edge as the midpoint itself, and the loop bench reads each decision at the
next reference edge.

**Dither steps at the binary boundaries.** The steps into bits 2, 3 and 4
were 1.5 to 1.6 fine LSBs (at ss 7.0, 7.6 and 8.3 ps a unit against a 5.1
ps LSB), so four units stepped 30 ps from fine 7 to 8, and half of it
counted in the mean. Bits 0 and 1 had 0.78 to 0.86 of their binary share,
because a 0.42 um capacitor loses more of its width to the channel edge
than the 1.68 um ones. At 0.48 and 0.52 um the largest step falls to 1.24
and 1.07 LSB at ss (1.09 at tt); 0.52 um was drawn. It moved the edge
balance at ss, -40 C from 4.96 to 5.72 ps, the fine end heavier on the
falling edge, and inverter 1's LVT pull-up (6.35 to 6.45 um) and inverter
2's pull-down (5.04 to 5.00 um) were taken from single-device sweeps of the
six corner and temperature runs to bring it back: 4.50 ps at most (tt,
-40 C). A wider output pull-down alone (5.30 um) moved every corner by -4
to -7 ps.

**Line pass's pair against the core's.** With the circuits mended, the
line pass at ss gave fine 7 and 8 (-18.4 and +0.7 ps), while the whole
core asked for more delay at fine 8 (+0.4 ps): the decision lay within a
picosecond of that code, and the transistor run, which stepped only
between the line pass's two codes, found no right sample on one side. The
transistor run now visits the line pass's code nearer T and the codes on
either side, and the row takes the core's own pair from it.

## Controller

**Stuck detector flagged late at the wrong end.** With pd_q stuck at 0 the
ramp passed c = 11 into FINE and TRACK, lost rose at 2,176 cycles, oor at
13,184 at c 0, f 0, and the slave stayed at c 11 behind its carry hold. The
end of the ramp now fails the search (state FAILED, oor held), 828 input
cycles after reset, and lost releases the hold.

**Override release locked at 2T.** TRACK took the override code as its start
and dithered at 2T with lock high. Every release now searches again from
SETTLE.

**Lock held through long walks.** Lock was cleared only by lost. It now
clears on the third update in one direction.

**Preset lost the slave code under Verilator.** A released variable returns
to its process's last write in Verilator but keeps the forced value in
Icarus, and the slave code flops are not written in standby. The preset also
forces the slave load path open, so the controller writes the preset codes on
every edge.

**Relock from fine 28 misses at ss.** The carry step K must stay below the
smallest single-edge s/L of the corners (17.9 at ff), so K resets to 16. At
ss s/L is 22 to 26, and a carry overshoots by 6 to 10 LSBs that the loop must
walk back one update at a time. The model's carry run took 1,043 input cycles
at ss with the first fine stage. The second fine stage has a larger LSB at ss
(s/L 22 to 23.5), and the carry run now takes 851 cycles at ss, which leaves
173 cycles of margin. A unit whose s/L tracks over the corners would remove
the overshoot.

**Restart during standby entry.** A reg_restart rising on the same controller
edge as standby sent the loop to SETTLE, which changed the code and opened an
apply window that could still be open when ck stopped. Standby now takes
priority, and a restart during standby only clears the search-done flag, so
the exit searches again.

**Icarus 13 limits.** `$isunknown` on a concatenation reported known values
as unknown, and member selects of a packed struct in `always_comb` were not
supported. The bench gathers outputs in a declared vector, and the controller
uses separate registers.

**Code outputs timed from the clock.** The first flow run gave every code
port a plain output delay against ctl_clk, and the slow corner missed by
1.29 ns, because the flops and a port buffer alone take about 1.3 ns of the
1.63 ns left. The codes only need to settle one rt_ff setup inside T of the
apply that loads them, so each code port is now checked against its apply's
rise (set_data_check). That check still missed by 0.12 ns at the slow
corner. Each apply must now leave at least 0.5 ns after the registers'
clock, which hold repair meets with a delay cell (about 1 ns at the slow
corner), and the retime samples apply on its own clock, so the delay costs
nothing there. Synthesis against the slow Liberty changed nothing, and
banning the three- and four-input OR and NOR cells still missed by 0.125 ns.

**Slow decode from the kit's half adders.** The platform's adder mapping
built the thermometer decode from two half adders in series on the code
paths. ABC now maps the comparisons itself (ADDER_MAP_FILE empty).

**Port buffers as delay cells.** buffer_ports on sky130hd takes
clkdlybuf4s15_1 by default, and one of the 68 port buffers delayed s_apply
by 1 ns. The ports are now buffered with buf_4.

## Retiming

**Slave code loaded after upd_ok fell.** upd_ok went straight to the slave
retime's load request and code enables, so a fall inside the setup window of
the clock edge could load some bits and not others. upd_ok now passes a flop
of its own on the slave clock, and only that level gates the request and the
enables. A variant with raw upd_ok and a fast enable gate read fine 15 as
fine 0 with upd_ok falling 200 ps before the edge. With the minimum enable
gate the tear window lay about 300 ps before the edge, outside the bench's
400 ps sweep, so a slower gate would need a wider sweep to be covered.

**upd_ok fall bench stopped on a torn code.** A torn code left by one phase of
the bench had no output crossing in the next phase, and the classifier took
it for an error. Only a new code without a crossing is an error now.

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

**The model's detector resolves phase to its time step.** At tt, -40 C and
533 MHz the model's cold lock dithered between fine 3 and 4, 22.9 ps short
of T over the dither, and failed its lock check, although fine 4 and 5 lie
-10.2 and +4.8 ps from T on the model's own line (`signoff run` on commit
8fafac5; the line measured in the model's run agrees with four times its
table to 0.1 ps). The behavioural detector's bridges see clk and d only at
time points, so each edge is timed up to one 10 ps step late, and at fine
4 between 10 and 15 of 64 detector samples read 0; when the controller's
eight samples of an update take enough of them, it steps down to fine 3. A
step of 5 ps would halve the error and about double the model's CPU.

Fix: each detector input passes a steep slicer into an RC of 1 ohm and
1 pF before its bridge. The node's charge swing (1.8 pC) is far above the
step control's charge tolerance, so ngspice places time points at every
crossing, and the bridges time each edge to a fraction of a picosecond.
With 0.5 fF (0.9 fC, under the 10 fC tolerance) the step control ignored
the node and nothing changed. tests/cases/pd_resolution.sp drives the
detector through matched behavioural obufs with data 2 ps before and 2 ps
after its clock at the loop's 10 ps step: the fixed detector reads 38 of
38 cycles right on both sides, the old one read the late data as early in
all 38. In the CI run of 2bd32e7 the cold lock at tt, -40 C locks in
1,020 cycles at 400 MHz and 764 at 533 MHz (line 1880.9 ps, dither 1873.4
ps), every relock ends (at most 723 cycles), and every model figure at
tt, 125 C equals the CI run of 6a37682; elsewhere the counts moved by one
or two updates. In `signoff sim` of the model bench at tt the loop's runs
took about 5 % more CPU at 125 C for the same locks, with the receivers
and obufs, whose code pins are tied low, no longer reading them
(`coded = 0`): in a paired run of the 533 MHz cold lock that took 11 %
off the run's CPU.

## Corners

**Slow corner taken cold.** The first locked corners followed the kit's
standard-cell Liberty at 1.60 V, where gates are slower cold, and put ss at
-40 C and ff at 125 C. At 1.71 and 1.89 V the drawn unit is slower hot. The
unit bench on commit f0f885b gave a minimum of 472.5 ps at ss, 125 C against
425.1 ps at -40 C, and 266.6 ps at ff, -40 C against 315.1 ps at 125 C. At
these supplies the loss of mobility with temperature outweighs the fall of
the threshold voltage, so the supply at which the delay does not change with
temperature lies below 1.71 V for this unit. The slow corner is now ss, 1.71 V, 125 C and the fast
corner ff, 1.89 V, -40 C. Every row of the unit bench, cold lock, relock,
the quarter-cycle error and the supply jitter also run at the other end of
the range. At ss hot the end margin is -0.23 steps, the minimum delay
misses 440 ps and the edge balance is 20.6 ps, so those rows are listed
until the unit is redrawn for the slow corner. The three range attempts in
the drawn-unit section were judged at ss cold.

**Range rows judged at the wrong end.** With one plain run at each corner,
the fine range (smallest at ss cold, 1.281 steps), the carry (smallest s/L
at ff hot, 18.4) and the supply sensitivity (largest at ss cold, 29.3 ps of
ripple jitter against 26.3 ps hot) would no longer be judged where they are
worst. Those rows carry both temperatures, and K stays at 17, one below the
smallest single-edge s/L of all six runs.

**A lock at 2T counted as lock.** The model took the lock flag alone as
success, and the loop bench counted locked updates. At ss hot and 533 MHz
four units at minimum are only 27 ps under T on the rising edge, so a line a
little longer makes the coarse ramp read 0, 0, 1, 1, 0 and stop at 2T with
lock high, and an error measured modulo T reads zero there. Every lock
figure now checks the locked line's own delay against one period. The
model judges the mean line of the two codes it dithers between, because at
a fine bit boundary one step moves the line by up to 35 ps and one side of
a correct dither lies more than 20 ps from T (ss hot, 400 MHz: -33.7 ps at
the lock code, -16.2 ps over the dither). At ss hot the model locks at
coarse 0, fine 2, 4.8 ps long over the dither, and cannot set up its carry
case, because even coarse 0, fine 31 is longer than T/4 less two line LSBs
at both rates.

**First strobe edge at ss hot.** At the new slow corner the first dqs90
rising edge after 1 us of idle came 3.065 ps later than the steady state
(burst bench, slave path at coarse 2, fine 16; CI run of c48c372), against
3 ps; the falling edge moved 0.23 ps, and tt and ff read 1.14 and 0.56 ps.
The same bench at ss, 125 C with the code changed (runs on commit 065aacb):
coarse 2, fine 0 gave 1.84 ps and coarse 0, fine 16 gave 1.78 ps. The shift
grows with each coarse cell in the path and with the fine stage's largest
load switched on, so it comes from nodes inside the unit that settle over
the idle; it was not traced to a node. The receiver's output stage, resized
for the slave's position, gives the unit a faster input edge and took the
figure to 2.75 ps at ss, 125 C.

With the wiring at 1.225 and the core's loads (13.1 fF links, the retime's
clock stage as the slave's tap dummy) the same bench reads 4.858 ps at ss,
125 C, and 3.059 ps at ss with the wiring at 0.899 (`signoff run` and `make
crossings` on commit 8fafac5). tt and ff read 1.18 and 0.54 ps. The shift
grows with the unit's own wiring, which again points at nodes inside the
unit; it is listed until the unit is redrawn.

## Wiring corner

**The cap corner never reached the wiring.** The kit's res and cap settings
load only its own resistor and capacitor models, and no circuit of the
design holds one: its passives are the drawn unit's extracted capacitors
and the wire estimates between blocks. So ss and ff ran at nominal wiring,
and the crossings with the passives against the transistors repeated ss
and ff exactly. Each corner now carries wire_cap (1.0, 1.225, 0.899). The
deck library writes signoff's netlist again with every capacitor but the
VDD to VSS ones scaled by it (`benches/lib/wirecap.tcl`, which the Python
benches call too), and every wire estimate is a parameter of
`circuits/wires.sp` that carries the factor. A deck bench cannot rewrite
the netlist that signoff gives it, so the four that hold the extracted unit
(coarse_step, burst, taps, retime_reset) run as command benches through
`benches/deckrun.tcl`, which also renames probes into the extracted unit to
Magic's flattened net names. Magic's styles give the drawn unit 456.5 fF of
signal capacitance nominal, 559.4 fF under ngspice(hrhc) and 410.6 fF under
ngspice(lrlc), ratios 1.225 and 0.899, the lock's values (`make
extract-corners` on commit c569354).

**The noise budget's kick run ended on its last edge.** At ss, 125 C with the
wiring at 1.225 the slave path's falling delay is 1,211 ps, and the kick run
ended at the next rising source edge, 1,250 ps after the last falling one, so
the last falling dqs90 edge fell outside the run and the bench stopped
(`make budget` on commit c569354). The run now ends one period after the last
falling source edge, the end of the window in which each edge is sought.

**The noise budget's kick window at ss hot.** With the run's end mended, the
budget at ss, 125 C and wire_cap 1.225 stops on its own check that each kick
window starts where the sensitivity has fallen below 0.35 of its peak: on
the first fine inverter's rising edge the first kick, 933 ps before the
crossing, still moves the edge by 0.43 of the peak (0.37 once the unit
sits in the core's loads, below). The node's falling edge
half a period earlier has not settled when the window opens, so the kicks
there act on the previous edge's tail, which belongs to neither window. The
estimate of that run, 0.2275 ps rms, is not given as a figure. At -40 C the
check holds (0.208) and the estimate is 0.183 ps rms, with the slave path's
supply sensitivity 1.00 ps/mV (0.83 ps/mV at 125 C). The window start is not
moved later, because that would leave out sensitivity that is there. The
unit's redesign for the slow corner makes that node faster.

## Core loads

**Light fixture against the transistor line.** The unit bench's fixture
drove the unit from an inverter and a schematic driver and loaded it with a
schematic cell 0, 3 fF links and a minimum inverter on the tap. Four times
its table ran 21.1 to 21.8 ps shorter than the line of four transistor units
at tt (coarse 0, fine 0 and coarse 1, fine 16) and 33.5 to 34.4 ps at ss,
125 C, the gap left untraced under "Loop bench cannot set up ss hot", and
the model judged its locks on that table. The fixture now carries the
core's neighbours, tap loads and links, and the loop bench holds it to the
line (`fixture_line`).

**Schematic neighbours.** With dly_cell, dly_fine and dly_drv from
circuits/ as the previous and next units, the fixture gave 361.1 ps at tt,
coarse 0, fine 0, against 366.1 ps with whole extracted units on both sides.
The drawn unit's own wiring on the two link nodes was missing: 7.5 fF on the
previous unit's out net and 4.0 fF on the next unit's in net. The neighbours
are now cut from the netlist's extracted unit (the previous unit's cell 0,
fine stage and driver, the next unit's cell 0), 82 devices against 508,
which gives 366.0 ps. Adding the next unit's cell 1, or the flops' clock
pins behind both tap stages, moved it by less than 0.1 ps.

**Unit 1 driven more lightly than the others.** With the second receiver
19 um from unit 1, unit 1 of the line ran 3.0 ps shorter than units 2 and 3
at tt and 3.1 ps at ss, 125 C, so no fixture of an inner unit could hold four
units to the line within 2 ps (-2.2 and -3.1 ps). The second receivers now
reach unit 1, unit 5 and the reference obuf on a link's route, so each of
them sees a unit input's wire, and unit 1 lies within 0.9 ps of units 2 and
3.

**Measured edges after the stop.** With the previous unit ahead, the
measured edges enter the unit one unit delay later, and at ss, 125 C the
falling edge at coarse 0, fine 0 had not left the unit when the run stopped,
so its measure failed. Each stop time now adds the previous unit's delay at
the same fine code, the range-end run lasts 6 ns, and the model's table adds
the same.

**Edge balance in the core's loads.** With the links at 13.1 fF instead of
3 fF, the unit's falling edge at ss, -40 C gains about 10 ps on its rising
edge at every coarse code (it leads by 10.5 ps at coarse 0, fine 0, against
0.8 ps in the light fixture), and edge_balance rose from 5.95 to 17.29 ps
there and from 8.07 to 13.23 ps at tt, -40 C (at 125 C it fell, from 21.35
to 19.1 ps at ss and from 7.57 to 5.64 ps at tt). The driver's output stage,
a 7.4 um regular pull-up against a 4.55 um LVT pull-down, was balanced in
the light fixture, and its rising edge slows more with the heavier link where
the regular pull-up is weakest, cold. The driver is to be balanced again in
the core's loads with the unit's redesign.

**Fine range at ss cold in the core's loads.** With the links at 13.1 fF
and the wiring at 1.225, the coarse step at ss, -40 C grows more than the
fine range, and fine_overlap fell from 1.281 (nominal wiring, light fixture)
to 1.164 on the rising edge (1.256 at 125 C), against 1.25. It is listed
until the unit's redesign for the slow corner, whose window sets the fine
range at 1.4 steps.

**Mismatch at ss hot.** In the core's loads four units at coarse 0, fine 0
are 2,078 ps at ss, 125 C, longer than T at 533 MHz, so the mismatch bench
cannot set the master line to one period in any sample and the row has no
figure there. At ss, -40 C the 30 samples give at most 16.5 ps.

## CI time

**CI over 200 CPU-minutes.** The CI run of c48c372 took 328 minutes of CPU
(324 user, 4 system) and 3,061 s of wall time on 8 cores, against an aim of
200 minutes, under which a 2-core machine finishes inside CI's two hours.
The table gives each bench's CPU from that run: a command bench's own
process time with every ngspice run it waited for, and a deck bench's
ngspice elapsed time, which on a loaded machine exceeds its CPU.

| Bench | Runs | CPU (s) |
|---|---|---|
| loop | tt, ff (ss stops after its table) | 4,183 |
| mismatch | 30 samples at ss, -40 C and 125 C | 3,318 |
| model | 3 corners at -40 C and 125 C | 2,750 |
| unit (loop configuration) | 3 corners at -40 C and 125 C | 1,457 |
| unit (dly_unit configuration) | 3 corners at -40 C and 125 C | 1,329 |
| unit under fault fine_msb_half_load | 3 corners at -40 C and 125 C | 1,139 |
| unit under fault fine_switch_bit | 3 corners at -40 C and 125 C | 1,137 |
| upd_ok_fall | 3 corners | 1,526 |
| burst (elapsed) | 3 corners | 792 |
| power | tt | 726 |
| retime (elapsed) | 3 corners | 400 |
| pd_offset | 3 corners | 258 |
| retime_reset (elapsed) | 3 corners | 232 |
| jitter | ss, -40 C and 125 C | 188 |
| coarse_step, div8 (elapsed) | 3 corners each | 183 |
| logic, with its fault | one run each | 7 |

The cuts tried on the loop bench, which took 3,285 to 3,401 s a corner in
the CI run of 11bc350, are listed below. It now takes 1,999 s at tt and
2,157 s at ff.

| Cut | Saved | Taken |
|---|---|---|
| Settling run with only unit 1's input stage and unit 4's driver on transistors, no slave path | 46 % of the run in a 150-cycle trial at tt (203 to 109 s); its ngspice time fell from 1,977 to 1,159 s at tt | yes; it also corrected the line (section Loop and benches) |
| Model's block measurements and step run beside the settling run | wall time only (129 to 153 s of CPU) | yes |
| Transistor run started at its operating point with the code in the retime flops | cost 70 s more (703 against 632 s) | no |
| Transistor run ended at 21.5 cycles | about 2 % of the run | yes |
| KLU | none: every transient deck of the bench had it | - |

The fine-bit table of the stand-in fit and the line pass's extra codes add
about 100 s a corner. When the unit is redrawn so that ss hot can lock, the
loop bench will run its third corner and add about 2,100 s. What remains
above the aim is the six temperature runs of the unit bench in four places
(the loop's and the unit's configurations, and the two fine faults), the 60
mismatch samples and the six model runs, which the lock sets and which
share no results.


The CI run of 18ef4e2, whose benches and decks are those of c48c372 with
the receivers' output stage resized, took 193 minutes of CPU (user; 3
system) and 1,921 s of wall time, with the whole form running on one more
core: loop 2,527 s, mismatch 2,001, model 1,882, unit 756 / 721 / 754 /
764 (the four places as above), upd_ok_fall 718, burst 470 (elapsed),
power 447, retime 247 (elapsed), pd_offset 196, jitter 122, retime_reset
107, coarse_step 60 and div8 54 (elapsed), logic 6. Every bench took 32 to
53 % less CPU than in the run of c48c372 for the same work, so the
difference lies in the machine at the time of each run, not in the
project, and the 200-minute aim is met here without a margin that another
machine can rely on.

The CI run of 2107391 added the controller's flow to the build and the
budget bench at ss, and took 256 minutes of CPU (user; 4 system) and 2,479
s of wall time. The flow took about 4 minutes of CPU and the budget bench
212 s. The other benches ran the same work to the same figures and took 3
to 37 % more CPU than in the CI run of 18ef4e2: loop 3,233 s, mismatch
2,737, model 2,290, unit 1,002 / 919 / 901 / 931, upd_ok_fall 941, burst
627 (elapsed), power 536, retime 255 (elapsed), pd_offset 246, jitter 152,
retime_reset 145, coarse_step 68 and div8 65 (elapsed), logic 7. No other
job ran on the machine during the run, so the spread between runs of the
same work is at least that wide, and the 200-minute aim is missed by 56
minutes here.

The CI runs of 24f584f and d380e18, on the same benches, took 234 and 236
minutes of CPU and 2,355 and 2,388 s of wall time.

**CI over 180 CPU-minutes.** The last CI run from a clean clone took about
270 minutes of user CPU: loop 3,526 s (ss stopping before its settling
run), mismatch 2,877, model 2,500, unit 1,097 in the loop's configuration
and 877 in the drawn unit's, the two fine-stage faults 921 and 926,
upd_ok_fall 1,065 and burst 556. The aim is now 180 minutes with the loop
bench's ss run counted at its tt cost (about 1,700 s more once the unit
locks there). Every cut keeps each row's corners, temperatures, samples and
limits. The table lists the cuts tried, each compared before and after on
one corner. CPU on the shared machine varied by up to 36 % for the same
work (the loop bench's unit table took 89.6 and 121.7 s in two runs), so the
settling run's saving is given in time points.

| Cut | Saved | Figure before / after | Taken |
|---|---|---|---|
| Fine faults judged on the fine bench (fine sweep at coarse 0 and the step to coarse 1), rows `fine_monotonic_coarse_0` and `fine_overlap_coarse_0` at the corners' own temperatures | six unit runs a fault (259 s at tt here, 921 and 926 s a fault in CI) become three fine runs (32, 31 and 43 s at tt, ss and ff); the configuration's own run adds those three | the fine bench's 34 delays at tt, -40 C equal the unit bench's to 0.01 ps | yes |
| Drawn unit's configuration on the coarse sweeps alone (`benches/unit_margin.tcl`, bench name unit) | 259 to 63 s at tt; 206 s at all three corners, against 877 s in CI | `unit.end_margin_steps` 1.077 / 1.077 at tt, -40 C and 0.5182 / 0.5182 at 125 C; the 24 shared delays equal to 0.01 ps | yes |
| Settling run with preset held 24 input cycles, not 48, and stopped 8.25 updates after lock rises, not 8.6 | 1,945.7 to 1,858.6 ns and 469,849 to 449,078 time points at tt (4.4 %) | the 13 updates identical; `locked_updates` 9 / 9; lock code coarse 0, fine 23 in both; window 4 updates at fine 23 and 4 at fine 24 in both; `phase_error_ps` 6.36 / 6.36 | yes |
| Model's resumed runs with standby falling 9.25 input cycles after preset, not 33.25 | about 2 % of the loop runs (loop part 280.5 to 273.0 s at tt, -40 C) | relock with a carry 723 / 787 cycles at tt, -40 C; relock inner to corner at 533 MHz 467 / 339 at tt, 125 C | no |
| Mismatch with a shorter transient | none found | - | no |

Without a fault the fine bench gives 4.05 ps and 1.473 at tt, 4.63 ps and
1.276 at ss, and 3.03 ps and 1.526 at ff, so both rows are met at every
corner. Under `fine_switch_bit` its smallest fine step is -38.4, -48.5 and
-29.6 ps, and under `fine_msb_half_load` its fine range is 1.172, 1.054 and
1.237 coarse steps, so each fault fails its row at every corner.

The mismatch transient holds only what the figure needs: the falling edge
T/2 before the measured rising edge, the receivers (about 255 ps at ss,
-40 C), the line's T and the 100 ps by which the search tells a line longer
than T. A sample at ss, -40 C took 30 s, of which about 12 s went to
loading the kit's models and 3.9 s to each of its three runs. The model's
loop runs already end when lock rises.

The CI machine ran the unit bench about 1.18 times slower than this one
(153 s a run against 130 s). At that rate the cuts save about 2,150 s of
CPU: 1,470 s on the faults after the fine bench's own runs, 630 s on the
drawn unit and about 70 s on the settling runs. CI would take about 234
CPU-minutes, and about 262 with the loop's ss run, which is still about 80
minutes over the aim. The rest lies in the loop bench, mismatch, the model,
the unit bench of the loop's configuration and upd_ok_fall, whose corners,
temperatures and samples are set by the lock.

A whole `signoff run` of both configurations on commit 8fafac5, on this
machine with `make crossings` running beside it, took 200 CPU-minutes
(user; 3 system) with the build, and 2,071 s of wall time. By bench:
loop 3,238 s (ss stopping after the fixture comparison, 73 s), model
2,268, unit 1,383 in the loop's configuration and 302 in the drawn unit's,
mismatch 1,161 (the 30 samples at 125 C stop at once), upd_ok_fall 834,
burst 556, power 467, budget 417 (both temperatures), retime 284, the two
fine faults 147 and 152, pd_offset 210, fine 197, jitter 135. The core's
loads made the unit bench about 1.5 times as long. Counting the ss loop at
its tt cost (1,489 s) and the mismatch samples at 125 C at the cost of
those at -40 C (1,161 s), CI would take about 243 CPU-minutes, still over
the 180-minute aim; the bench CPU that CI prints is the record.

**Solver choices.** The unit decks re-ran an operating point at every code,
and at every code the plain Newton start failed before gmin stepping found
it. The table lists the solver changes tried, each on one deck at tt, the
two versions run side by side.

| Change | CPU before / after | Figures | Taken |
|---|---|---|---|
| KLU in the unit decks (unit bench of both configurations, fine bench and its faults, the loop bench's fixture, the model's unit table) | 26.6 / 20.8 s on 20 codes at tt, -40 C | the 40 delays identical to the printed digit | yes |
| No plain Newton start in the same decks (`noopiter`) | 21.5 / 20.3 s with KLU | identical | yes |
| gmin stepping off (`gminsteps=0`) | 24.3 / 25.5 s | identical | no |
| More Newton iterations (`itl1=500`) | 20.8 / 24.6 s with KLU | identical | no |
| KLU in the upd_ok fall sweep | 206 / 189 s (21 runs) | every measure identical | yes |
| KLU in the burst deck | 138 / 124 s | every measure identical | yes |
| Settling run with a 30 ps step limit, not 9.38 ps | none: 343,456 accepted time points against 337,838, because the stand-in units' edges set the step, not the limit | the 14 updates identical | no |

The CI run of 2bd32e7 took 173 minutes of CPU (user; 3 system) and 1,699 s
of wall time, against 178 and 1,751 s in the CI run of 6a37682. By bench
(s, 6a37682 / 2bd32e7): unit 1,331 / 903, the drawn unit's 322 / 228,
upd_ok_fall 691 / 619, burst 449 / 387, fine 158 / 143, each fine fault
142 / 132, model 2,025 / 2,264, loop 2,838 / 2,890, mismatch 1,029 / 1,046.
The model took more because its detector now resolves each edge (section
Behavioural stand-ins) and because the runs at tt, -40 C, 533 MHz now lock
and its relocks run, where before they stopped at the bound or did not run.
The loop bench's tt run took 1,879 s with every child counted and its ss
run 75 s, so with the ss run at the tt cost CI would take about 206
CPU-minutes, still 26 over the aim. What remains lies in the loop bench
(1,879 and 1,961 s a corner at tt and ff, of which the settling run 832
and 850 s and the whole-core transistor run 535 and 504 s), the model's six
temperature runs and the 60 mismatch samples, whose corners, temperatures,
samples and step limits the lock and the figures set.

**CI on two cores.** CI was run on a clean clone of e26eec8 restricted to
two of the machine's cores (`taskset -c 6,7`, so `nproc` and every job
count saw two), with an empty HOME. It passed in 5,721 s of wall time (95
minutes) and 177 CPU-minutes (174 user, 3 system), both configurations
ending SIGNOFF OPEN as in the eight-core runs. Its loop bench stopped
early at ss, as in every run before the unit's redesign; at the tt run's
cost the ss run would add about 1,400 s of CPU, which on two cores is up
to 12 minutes more, so CI would still end inside its two hours, with
about 10 minutes to spare. The 180-minute CPU aim itself stays missed
after the three rounds of cuts above (about 199 minutes with the ss loop
at the tt cost) and is listed in signoff/pending.

**CI after the unit's redesign.** The CI run of afdedee, the first in
which the loop bench runs its ss corner in full (1,618 s) and the 30
mismatch samples at 125 C run instead of stopping (mismatch 2,929 s
against 1,046), took 216 CPU-minutes (213 user, 3 system) and 1,962 s of
wall time on 8 cores, with its ff loop run stopping after 549 s on a fault
of the model's detector search that is now mended. With that run in full,
CI comes to about 234 CPU-minutes. At the two-core run's rate that is
about 126 minutes, over CI's two hours, so the redesign that let every
bench run in full has pushed CI past the 2-core limit. The cost lies in the
loop bench's three corners (about 1,650 s each), the mismatch samples and
the model's six temperature runs; no cut has been tried on them since.
The CI run of beb7c4a, with the detector search mended and every loop
corner in full (loop 5,778 s over tt, ss and ff, mismatch 3,120 s, model
2,909 s), took 284 CPU-minutes (280 user, 4 system) and 2,473 s of wall
time, about 150 minutes at the two-core run's rate.
