* =============================================================================
* obuf.sp   Tapered output buffer with true and complement outputs
* =============================================================================

.subckt obuf in out outb VDD VSS

* stage 1, 5.9 fF input: the same load as a delay unit input
XMN1 stage1 in     VSS    VSS sky130_fd_pr__nfet_01v8 W=1.4  L=0.15 nf=1  ad=0.406  as=0.406  pd=3.38  ps=3.38
* 2.4x pfet: balanced edges
XMP1 stage1 in     VDD    VDD sky130_fd_pr__pfet_01v8 W=3.3  L=0.15 nf=2  ad=0.4785 as=0.957  pd=3.88  ps=7.76

* stage 2, taper 2.4: four stages from 6 fF to 200 fF
XMN2 stage2 stage1 VSS    VSS sky130_fd_pr__nfet_01v8 W=3.4  L=0.15 nf=2  ad=0.493  as=0.986  pd=3.98  ps=7.96
* 2.4x pfet: balanced edges
XMP2 stage2 stage1 VDD    VDD sky130_fd_pr__pfet_01v8 W=8    L=0.15 nf=4  ad=1.16   as=1.74   pd=9.16  ps=13.74

* stage 3, taper 2.4
XMN3 stage3 stage2 VSS    VSS sky130_fd_pr__nfet_01v8 W=8    L=0.15 nf=4  ad=1.16   as=1.74   pd=9.16  ps=13.74
* 2.4x pfet: balanced edges
XMP3 stage3 stage2 VDD    VDD sky130_fd_pr__pfet_01v8 W=19   L=0.15 nf=8  ad=2.755  as=3.444  pd=21.32 ps=26.65

* stage 4, taper 2.5 into 200 fF, nfet trimmed for delays within 2.5 ps
XMN4 out    stage3 VSS    VSS sky130_fd_pr__nfet_01v8 W=21   L=0.15 nf=8  ad=3.045  as=3.806  pd=23.32 ps=29.15
* 2.1x pfet: 43 ps rise time into 200 fF
XMP4 out    stage3 VDD    VDD sky130_fd_pr__pfet_01v8 W=45   L=0.15 nf=16 ad=6.525  as=7.341  pd=49.64 ps=55.84

* The complement is taken from stage 3 through an always-on pass gate, so
* it does not load the output stage. With a pd load it crosses 8 to 30 ps
* after out.
* minimum nfet: pass gate resistance sets the complement delay
XMN5 outb   VDD    stage3 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
* 2.4x pfet: equal pass resistance for both edges
XMP5 outb   VSS    stage3 VDD sky130_fd_pr__pfet_01v8 W=1    L=0.15 nf=1  ad=0.29   as=0.29   pd=2.58  ps=2.58

.ends
