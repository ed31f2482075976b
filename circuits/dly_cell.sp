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
XPS     selb  sel   VDD   VDD  sky130_fd_pr__pfet_01v8      W=1.26  L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* slow fall: long weak pull-down, about 105 ps from sel at tt and ss
XNS     selb  sel   VSS   VSS  sky130_fd_pr__nfet_01v8      W=0.42  L=1    nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Forward NAND, fout = !(fin & sel)
* ----------------------------------------------------------------------------
* The three NANDs are sized so that the forward and return gates, and the
* turnaround and return-turn gates, have equal fall less rise delays in their
* own loads. Each edge then sees the same step at even and odd codes.
* fin pull-up: drives the next cell's forward and turnaround inputs
XPF1    fout  fin   VDD   VDD  sky130_fd_pr__pfet_01v8      W=2.8   L=0.15 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18
XNF1    fout  fin   nf    VSS  sky130_fd_pr__nfet_01v8_lvt  W=1.44  L=0.15 nf=1 ad=0.4176 as=0.4176 pd=3.46 ps=3.46
* sel is static: minimum pull-up, stack partner sized as the fin nfet
XPF2    fout  sel   VDD   VDD  sky130_fd_pr__pfet_01v8      W=0.42  L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNF2    nf    sel   VSS   VSS  sky130_fd_pr__nfet_01v8_lvt  W=1.44  L=0.15 nf=1 ad=0.4176 as=0.4176 pd=3.46 ps=3.46

* ----------------------------------------------------------------------------
* Turnaround NAND, turn = !(fin & selb)
* ----------------------------------------------------------------------------
* fin pull-up: fall less rise matches the mean of the forward and return NANDs
XPT1    turn  fin   VDD   VDD  sky130_fd_pr__pfet_01v8      W=1.76  L=0.15 nf=1 ad=0.5104 as=0.5104 pd=4.1 ps=4.1
XNT1    turn  fin   nt    VSS  sky130_fd_pr__nfet_01v8_lvt  W=1.05  L=0.15 nf=1 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
* selb is static during an edge. The minimum pull-up also slows turn on a step up,
* which adds to the make-before-break margin.
XPT2    turn  selb  VDD   VDD  sky130_fd_pr__pfet_01v8      W=0.42  L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNT2    nt    selb  VSS   VSS  sky130_fd_pr__nfet_01v8_lvt  W=1.05  L=0.15 nf=1 ad=0.3045 as=0.3045 pd=2.68 ps=2.68

* ----------------------------------------------------------------------------
* Return NAND, rout = !(rin & turn)
* ----------------------------------------------------------------------------
* Both inputs carry edges, so the gate is symmetric: equal pull-ups and two
* stacks in opposite order. Cell 0 then delays its turned edge (code 0) and
* its returned edge (every other code) alike into the fine stage.
XPR1    rout  rin   VDD   VDD  sky130_fd_pr__pfet_01v8      W=1.9   L=0.15 nf=1 ad=0.551 as=0.551 pd=4.38 ps=4.38
XPR2    rout  turn  VDD   VDD  sky130_fd_pr__pfet_01v8      W=1.9   L=0.15 nf=1 ad=0.551 as=0.551 pd=4.38 ps=4.38
* two 0.6 um stacks: the pull-down of one 1.2 um stack
XNR1    rout  rin   nr1   VSS  sky130_fd_pr__nfet_01v8_lvt  W=0.6   L=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XNR2    nr1   turn  VSS   VSS  sky130_fd_pr__nfet_01v8_lvt  W=0.6   L=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XNR3    rout  turn  nr2   VSS  sky130_fd_pr__nfet_01v8_lvt  W=0.6   L=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XNR4    nr2   rin   VSS   VSS  sky130_fd_pr__nfet_01v8_lvt  W=0.6   L=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78

.ends
