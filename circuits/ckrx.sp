* =============================================================================
* ckrx.sp   Two-inverter clock receiver
* =============================================================================

.subckt ckrx in out VDD VSS

* input inverter, 4.1 fF: light load on a pad or on the first receiver
XMN1 middle in     VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* 3x pfet: trip point near VDD/2 keeps the duty cycle of a 100 ps pad edge
XMP1 middle in     VDD VDD sky130_fd_pr__pfet_01v8 W=2.5  L=0.15 nf=1 ad=0.725  as=0.725  pd=5.58 ps=5.58

* output inverter, 2x input: fanout near 3 into two receivers, div8 and a retime clock
XMN2 out    middle VSS VSS sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* 3x pfet: rise and fall delays within 3 ps at tt
XMP2 out    middle VDD VDD sky130_fd_pr__pfet_01v8 W=5    L=0.15 nf=2 ad=0.725  as=1.45   pd=5.58 ps=11.16

.ends
