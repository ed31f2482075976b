* ============================================================================
* dly_cell.sp     Coarse delay cell, three NAND2 gates
* ============================================================================
.subckt dly_cell fin fout rin rout sel VDD VSS

* ----------------------------------------------------------------------------
* Select inverter
* ----------------------------------------------------------------------------
* selb rises fast and falls slowly. On a step up (sel 0 to 1 with fin high)
* the turnaround NAND then holds rout high until the path through the next
* cell has settled, which keeps a false pulse off the unit output. On a step
* down the fast rise engages the turnaround as the forward path opens.
* fast rise, about 40 ps from sel
XPS     selb  sel   VDD   VDD  sky130_fd_pr__pfet_01v8      W=2.52  L=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
* slow fall: long weak pull-down, about 105 ps from sel at tt and ss
XNS     selb  sel   VSS   VSS  sky130_fd_pr__nfet_01v8      W=0.84  L=1    nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* ----------------------------------------------------------------------------
* Forward NAND, fout = !(fin & sel)
* ----------------------------------------------------------------------------
* The three NANDs are sized so that the forward and return gates, and the
* turnaround and return-turn gates, have equal fall less rise delays in their
* own loads. Each edge then sees the same step at even and odd codes.
* fin pull-up: drives the next cell's forward and turnaround inputs
XPF1    fout  fin   VDD   VDD  sky130_fd_pr__pfet_01v8      W=5.6   L=0.15 nf=1 ad=1.624 as=1.624 pd=11.78 ps=11.78
XNF1    fout  fin   nf    VSS  sky130_fd_pr__nfet_01v8_lvt  W=2.88  L=0.15 nf=1 ad=0.8352 as=0.8352 pd=6.34 ps=6.34
* sel is static: minimum pull-up, stack partner sized as the fin nfet
XPF2    fout  sel   VDD   VDD  sky130_fd_pr__pfet_01v8      W=0.84  L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNF2    nf    sel   VSS   VSS  sky130_fd_pr__nfet_01v8_lvt  W=2.88  L=0.15 nf=1 ad=0.8352 as=0.8352 pd=6.34 ps=6.34

* ----------------------------------------------------------------------------
* Turnaround NAND, turn = !(fin & selb)
* ----------------------------------------------------------------------------
* fin pull-up: fall less rise matches the mean of the forward and return NANDs
XPT1    turn  fin   VDD   VDD  sky130_fd_pr__pfet_01v8      W=3.52  L=0.15 nf=1 ad=1.0208 as=1.0208 pd=7.62 ps=7.62
XNT1    turn  fin   nt    VSS  sky130_fd_pr__nfet_01v8_lvt  W=2.1   L=0.15 nf=1 ad=0.609 as=0.609 pd=4.78 ps=4.78
* selb is static during an edge. The minimum pull-up also slows turn on a step up,
* which adds to the make-before-break margin.
XPT2    turn  selb  VDD   VDD  sky130_fd_pr__pfet_01v8      W=0.84  L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNT2    nt    selb  VSS   VSS  sky130_fd_pr__nfet_01v8_lvt  W=2.1   L=0.15 nf=1 ad=0.609 as=0.609 pd=4.78 ps=4.78

* ----------------------------------------------------------------------------
* Return NAND, rout = !(rin & turn)
* ----------------------------------------------------------------------------
* Both inputs carry edges, so the gate is symmetric: equal pull-ups and two
* stacks in opposite order. Cell 0 then delays its turned edge (code 0) and
* its returned edge (every other code) alike into the fine stage.
XPR1    rout  rin   VDD   VDD  sky130_fd_pr__pfet_01v8      W=3.8   L=0.15 nf=1 ad=1.102 as=1.102 pd=8.18 ps=8.18
XPR2    rout  turn  VDD   VDD  sky130_fd_pr__pfet_01v8      W=3.8   L=0.15 nf=1 ad=1.102 as=1.102 pd=8.18 ps=8.18
* two 1.2 um stacks: the pull-down of one 2.4 um stack
XNR1    rout  rin   nr1   VSS  sky130_fd_pr__nfet_01v8_lvt  W=1.2   L=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
XNR2    nr1   turn  VSS   VSS  sky130_fd_pr__nfet_01v8_lvt  W=1.2   L=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
XNR3    rout  turn  nr2   VSS  sky130_fd_pr__nfet_01v8_lvt  W=1.2   L=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
XNR4    nr2   rin   VSS   VSS  sky130_fd_pr__nfet_01v8_lvt  W=1.2   L=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98

.ends
