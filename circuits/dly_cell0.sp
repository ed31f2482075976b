* ============================================================================
* dly_cell0.sp    First coarse cell, the unit's coarse output
* ============================================================================
.subckt dly_cell0 fin fout rin rout sel VDD VSS

* Cell 0 of the coarse line: dly_cell with a return NAND whose pull-down is
* 1.35 times as wide. Its rout is the unit's coarse output, which carries
* the fine stage's first inverter (about 10 um of gate) and the column down
* to it, more than any other cell's rout. The wider pull-down takes the
* falling edge's extra delay out of the unit's fixed fall less rise.

* Every device but the two static pull-ups is twice as wide as in the cell
* it replaces: the tile is then about half as long, so each coarse net
* carries half the wire for twice the drive, and the step falls from 149 to
* about 105 ps at ss, 125 C (doc/failures.md, Unit for the slow corner).

* ----------------------------------------------------------------------------
* Select inverter
* ----------------------------------------------------------------------------
* selb rises fast and falls slowly. On a step up (sel 0 to 1 with fin high)
* the turnaround NAND then holds rout high until the path through the next
* cell has settled, which keeps a false pulse off the unit output. On a step
* down the fast rise engages the turnaround as the forward path opens.
* fast rise, about 40 ps from sel
XPS     selb  sel   VDD   VDD  sky130_fd_pr__pfet_01v8       W=5.04  L=0.15 nf=1 ad=1.4616 as=1.4616 pd=10.66 ps=10.66
* slow fall: long weak pull-down, about 105 ps from sel at tt and ss
XNS     selb  sel   VSS   VSS  sky130_fd_pr__nfet_01v8       W=1.68  L=1    nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* ----------------------------------------------------------------------------
* Forward NAND, fout = !(fin & sel)
* ----------------------------------------------------------------------------
* The three NANDs are sized so that the forward and return gates, and the
* turnaround and return-turn gates, have equal fall less rise delays in their
* own loads. Each edge then sees the same step at even and odd codes.
* fin pull-up: drives the next cell's forward and turnaround inputs
XPF1    fout  fin   VDD   VDD  sky130_fd_pr__pfet_01v8       W=11.2  L=0.15 nf=1 ad=3.248 as=3.248 pd=22.98 ps=22.98
XNF1    fout  fin   nf    VSS  sky130_fd_pr__nfet_01v8_lvt   W=5.76  L=0.15 nf=1 ad=1.6704 as=1.6704 pd=12.1 ps=12.1
* sel is static: minimum pull-up, stack partner sized as the fin nfet
XPF2    fout  sel   VDD   VDD  sky130_fd_pr__pfet_01v8       W=0.84  L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNF2    nf    sel   VSS   VSS  sky130_fd_pr__nfet_01v8_lvt   W=5.76  L=0.15 nf=1 ad=1.6704 as=1.6704 pd=12.1 ps=12.1

* ----------------------------------------------------------------------------
* Turnaround NAND, turn = !(fin & selb)
* ----------------------------------------------------------------------------
* fin pull-up: fall less rise matches the mean of the forward and return NANDs
XPT1    turn  fin   VDD   VDD  sky130_fd_pr__pfet_01v8       W=7.04  L=0.15 nf=1 ad=2.0416 as=2.0416 pd=14.66 ps=14.66
XNT1    turn  fin   nt    VSS  sky130_fd_pr__nfet_01v8_lvt   W=4.2   L=0.15 nf=1 ad=1.218 as=1.218 pd=8.98 ps=8.98
* selb is static during an edge. The minimum pull-up also slows turn on a step up,
* which adds to the make-before-break margin.
XPT2    turn  selb  VDD   VDD  sky130_fd_pr__pfet_01v8       W=0.84  L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNT2    nt    selb  VSS   VSS  sky130_fd_pr__nfet_01v8_lvt   W=4.2   L=0.15 nf=1 ad=1.218 as=1.218 pd=8.98 ps=8.98

* ----------------------------------------------------------------------------
* Return NAND, rout = !(rin & turn)
* ----------------------------------------------------------------------------
* Both inputs carry edges, so the gate is symmetric: equal pull-ups and two
* stacks in opposite order.
XPR1    rout  rin   VDD   VDD  sky130_fd_pr__pfet_01v8       W=7.6   L=0.15 nf=1 ad=2.204 as=2.204 pd=15.78 ps=15.78
XPR2    rout  turn  VDD   VDD  sky130_fd_pr__pfet_01v8       W=7.6   L=0.15 nf=1 ad=2.204 as=2.204 pd=15.78 ps=15.78
* two 3.24 um stacks: the pull-down of one 6.48 um stack
XNR1    rout  rin   nr1   VSS  sky130_fd_pr__nfet_01v8_lvt   W=3.24  L=0.15 nf=1 ad=0.9396 as=0.9396 pd=7.06 ps=7.06
XNR2    nr1   turn  VSS   VSS  sky130_fd_pr__nfet_01v8_lvt   W=3.24  L=0.15 nf=1 ad=0.9396 as=0.9396 pd=7.06 ps=7.06
XNR3    rout  turn  nr2   VSS  sky130_fd_pr__nfet_01v8_lvt   W=3.24  L=0.15 nf=1 ad=0.9396 as=0.9396 pd=7.06 ps=7.06
XNR4    nr2   rin   VSS   VSS  sky130_fd_pr__nfet_01v8_lvt   W=3.24  L=0.15 nf=1 ad=0.9396 as=0.9396 pd=7.06 ps=7.06

.ends
