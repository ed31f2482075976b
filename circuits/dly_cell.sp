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
* fin devices set half the coarse step, fin nfet on the output side
XPF1    fout  fin   VDD   VDD  sky130_fd_pr__pfet_01v8      W=2.4   L=0.15 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
XNF1    fout  fin   nf    VSS  sky130_fd_pr__nfet_01v8_lvt  W=1.44  L=0.15 nf=1 ad=0.4176 as=0.4176 pd=3.46 ps=3.46
* sel is static: minimum pull-up, stack partner sized as the fin nfet
XPF2    fout  sel   VDD   VDD  sky130_fd_pr__pfet_01v8      W=0.42  L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNF2    nf    sel   VSS   VSS  sky130_fd_pr__nfet_01v8_lvt  W=1.44  L=0.15 nf=1 ad=0.4176 as=0.4176 pd=3.46 ps=3.46

* ----------------------------------------------------------------------------
* Turnaround NAND, turn = !(fin & selb)
* ----------------------------------------------------------------------------
* in the path of the turning cell only: smaller than the forward NAND to load fin less
XPT1    turn  fin   VDD   VDD  sky130_fd_pr__pfet_01v8      W=1.05  L=0.15 nf=1 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
XNT1    turn  fin   nt    VSS  sky130_fd_pr__nfet_01v8_lvt  W=1.05  L=0.15 nf=1 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
* selb is static during an edge. The minimum pull-up also slows turn on a step up,
* which adds to the make-before-break margin.
XPT2    turn  selb  VDD   VDD  sky130_fd_pr__pfet_01v8      W=0.42  L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNT2    nt    selb  VSS   VSS  sky130_fd_pr__nfet_01v8_lvt  W=1.05  L=0.15 nf=1 ad=0.3045 as=0.3045 pd=2.68 ps=2.68

* ----------------------------------------------------------------------------
* Return NAND, rout = !(rin & turn)
* ----------------------------------------------------------------------------
* rin devices set the other half of the coarse step
XPR1    rout  rin   VDD   VDD  sky130_fd_pr__pfet_01v8      W=2     L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNR1    rout  rin   nr    VSS  sky130_fd_pr__nfet_01v8_lvt  W=1.2   L=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
* turn pull-up: carries the turnaround edge of cell 0 into the fine stage
XPR2    rout  turn  VDD   VDD  sky130_fd_pr__pfet_01v8      W=1.26  L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNR2    nr    turn  VSS   VSS  sky130_fd_pr__nfet_01v8_lvt  W=1.2   L=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98

.ends
