* =============================================================================
* ckrx.sp   Two-inverter clock receiver
* =============================================================================

.subckt ckrx in out VDD VSS

* LVT devices throughout, for the strobe's supply jitter. At ss an inverter
* chain of regular devices slows by 2.2 % for 1 % less supply, an LVT chain
* by 1.3 %.

* input inverter, 16 fF: the pad takes it, and it drives its own output
* stage at a fanout near 1.3
XMN1 middle in     VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94  ps=3.94
* 4.2x pfet: trip point near VDD/2 keeps the duty cycle of the pad edge
XMP1 middle in     VDD VDD sky130_fd_pr__pfet_01v8_lvt W=7    L=0.35 nf=1 ad=2.03   as=2.03   pd=14.58 ps=14.58

* output inverter: a unit input, or the second receivers, div8 and a retime
* clock. Sized so that unit 1 and the slave see about the edge that units 2
* to 4 get from the driver of the unit before them (slave less each master
* within 2.7 ps at ss and ff, both temperatures); LVT throughout, unlike the
* driver's regular pull-up, which added 2.3 ps of supply jitter at ss cold.
XMN2 out    middle VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2.8 L=0.15 nf=1 ad=0.812 as=0.812 pd=6.18  ps=6.18
* pfet 3x the nfet at L 0.35; the slave's two edges through this stage are
* judged together in quarter_cycle_error
XMP2 out    middle VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8.4  L=0.35 nf=1 ad=2.436  as=2.436  pd=17.38 ps=17.38

.ends
