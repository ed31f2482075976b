* =============================================================================
* obuf.sp   Tapered output buffer with true and complement outputs
* =============================================================================

.subckt obuf in out outb VDD VSS

* LVT inverters, for the strobe's supply jitter. At ss the buffer is 75 ps
* slower than one of regular devices but moves 0.14 ps/mV against 0.21. Wide
* devices are repeated single-finger instances, so each takes the model bin
* of its own finger width.

* stage 1
XMN1  stage1 in     VSS    VSS sky130_fd_pr__nfet_01v8_lvt W=0.75 L=0.15 nf=1 ad=0.2175 as=0.2175 pd=2.08  ps=2.08
* 3.7x pfet: balanced edges
XMP1  stage1 in     VDD    VDD sky130_fd_pr__pfet_01v8_lvt W=2.8  L=0.35 nf=1 ad=0.812  as=0.812  pd=6.18  ps=6.18

* Input dummy. Stage 1 and these gates load a receiver or a unit output as
* the drawn unit's cell 0 and input wire do: a second receiver reaches an
* obuf within 0.6 ps of its time into a unit, both edges, tt, ss and ff.
* The reference and line paths into the detector rest on this match.
XMDN  VSS    in     VSS    VSS sky130_fd_pr__nfet_01v8_lvt W=10.08 L=0.15 nf=1 ad=2.9232 as=2.9232 pd=20.74 ps=20.74
XMDP  VDD    in     VDD    VDD sky130_fd_pr__pfet_01v8     W=13    L=0.15 nf=1 ad=3.77   as=3.77   pd=27.58 ps=27.58

* stage 2, taper 1.8
XMN2  stage2 stage1 VSS    VSS sky130_fd_pr__nfet_01v8_lvt W=1.45 L=0.15 nf=1 ad=0.4205 as=0.4205 pd=3.48  ps=3.48
* 3.4x pfet: sets the rise and fall balance, within 3 ps at tt, ss and ff
XMP2  stage2 stage1 VDD    VDD sky130_fd_pr__pfet_01v8_lvt W=4.9  L=0.35 nf=1 ad=1.421  as=1.421  pd=10.38 ps=10.38

* stage 3, taper 2.3
XMN3  stage3 stage2 VSS    VSS sky130_fd_pr__nfet_01v8_lvt W=3.2  L=0.15 nf=1 ad=0.928  as=0.928  pd=6.98  ps=6.98
* 2 x 5.75 um pfet
XMP3A stage3 stage2 VDD    VDD sky130_fd_pr__pfet_01v8_lvt W=5.75 L=0.35 nf=1 ad=1.6675 as=1.6675 pd=12.08 ps=12.08
XMP3B stage3 stage2 VDD    VDD sky130_fd_pr__pfet_01v8_lvt W=5.75 L=0.35 nf=1 ad=1.6675 as=1.6675 pd=12.08 ps=12.08

* stage 4 into 200 fF, taper 2.2: 2 x 3.8 um nfet, 91 ps rise time at ss
XMN4A out    stage3 VSS    VSS sky130_fd_pr__nfet_01v8_lvt W=3.8  L=0.15 nf=1 ad=1.102  as=1.102  pd=8.18  ps=8.18
XMN4B out    stage3 VSS    VSS sky130_fd_pr__nfet_01v8_lvt W=3.8  L=0.15 nf=1 ad=1.102  as=1.102  pd=8.18  ps=8.18
* 5 x 5 um pfet
XMP4A out    stage3 VDD    VDD sky130_fd_pr__pfet_01v8_lvt W=5    L=0.35 nf=1 ad=1.45   as=1.45   pd=10.58 ps=10.58
XMP4B out    stage3 VDD    VDD sky130_fd_pr__pfet_01v8_lvt W=5    L=0.35 nf=1 ad=1.45   as=1.45   pd=10.58 ps=10.58
XMP4C out    stage3 VDD    VDD sky130_fd_pr__pfet_01v8_lvt W=5    L=0.35 nf=1 ad=1.45   as=1.45   pd=10.58 ps=10.58
XMP4D out    stage3 VDD    VDD sky130_fd_pr__pfet_01v8_lvt W=5    L=0.35 nf=1 ad=1.45   as=1.45   pd=10.58 ps=10.58
XMP4E out    stage3 VDD    VDD sky130_fd_pr__pfet_01v8_lvt W=5    L=0.35 nf=1 ad=1.45   as=1.45   pd=10.58 ps=10.58

* The complement is taken from stage 3 through an always-on pass gate, so
* it does not load the output stage.
* minimum nfet: pass gate resistance sets the complement delay
XMN5  outb   VDD    stage3 VSS sky130_fd_pr__nfet_01v8     W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
* 2.4x pfet: equal pass resistance for both edges
XMP5  outb   VSS    stage3 VDD sky130_fd_pr__pfet_01v8     W=1    L=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58

.ends
