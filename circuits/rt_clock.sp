* ============================================================================
* rt_clock.sp     Retime clock input, two inverters
* ============================================================================
.subckt rt_clock clk clk_local VDD VSS

* The rising edge alone times the load, so both stages are skewed toward it.
* 1.68 lvt nfet, 0.84 pfet: about 3 fF on the tap that drives clk
XMN1  clk_b     clk     VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94  ps=3.94
XMP1  clk_b     clk     VDD VDD sky130_fd_pr__pfet_01v8     W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
* 16 pfet, 4 nfet: 18 flop clock inputs and the wire along them
XMN2  clk_local clk_b   VSS VSS sky130_fd_pr__nfet_01v8     W=4    L=0.15 nf=2 ad=0.58   as=1.16   pd=4.58  ps=9.16
XMP2  clk_local clk_b   VDD VDD sky130_fd_pr__pfet_01v8     W=16   L=0.15 nf=8 ad=2.32   as=2.9    pd=18.32 ps=22.9

.ends
