* =============================================================================
* pd.sp   Bang-bang phase detector, StrongARM flop
* =============================================================================

.subckt pd clk d db q VDD VSS

* -----------------------------------------------------------------------------
* Input buffers
* -----------------------------------------------------------------------------

* The inverters keep the kickback of the pair off the obufs. Their delay also
* sets the decision midpoint against the clk edge, so resize them only
* together with the pair and the tail.
* 0.84 um: 3.5 fF port load, sharp edges into the pair
XMN1  complement_gate d               VSS         VSS sky130_fd_pr__nfet_01v8     W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* 2.4x pfet: equal edges
XMP1  complement_gate d               VDD         VDD sky130_fd_pr__pfet_01v8     W=2    L=0.15 nf=1 ad=0.58   as=0.58   pd=4.58 ps=4.58
* same as the d buffer
XMN2  true_gate       db              VSS         VSS sky130_fd_pr__nfet_01v8     W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* same as the d buffer
XMP2  true_gate       db              VDD         VDD sky130_fd_pr__pfet_01v8     W=2    L=0.15 nf=1 ad=0.58   as=0.58   pd=4.58 ps=4.58

* -----------------------------------------------------------------------------
* Sense amplifier
* -----------------------------------------------------------------------------

* 6 um tail: fast evaluation keeps the sampling instant near the clk edge
XMN3  tail            clk             VSS         VSS sky130_fd_pr__nfet_01v8     W=6    L=0.15 nf=2 ad=0.87   as=1.74   pd=6.58 ps=13.16
* 3.5 um LVT pair: steers the early evaluation, width centers the midpoint
XMN4  left_drain      true_gate       tail        VSS sky130_fd_pr__nfet_01v8_lvt W=3.5  L=0.15 nf=2 ad=0.5075 as=1.015  pd=4.08 ps=8.16
XMN5  right_drain     complement_gate tail        VSS sky130_fd_pr__nfet_01v8_lvt W=3.5  L=0.15 nf=2 ad=0.5075 as=1.015  pd=4.08 ps=8.16

* 1 um latch nfets: weaker than the pair, so the data still steers them
XMN6  left_out        right_out       left_drain  VSS sky130_fd_pr__nfet_01v8     W=1    L=0.15 nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58
XMN7  right_out       left_out        right_drain VSS sky130_fd_pr__nfet_01v8     W=1    L=0.15 nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58
* 0.84 um latch pfets: hold the undecided side high
XMP3  left_out        right_out       VDD         VDD sky130_fd_pr__pfet_01v8     W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP4  right_out       left_out        VDD         VDD sky130_fd_pr__pfet_01v8     W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* The drain nodes of the pair are not precharged. They settle a threshold
* below VDD through the latch nfets, which moves the midpoint about 5 ps closer
* to the clk edge.
* minimum precharge: half a period to restore the outputs
XMP5  left_out        clk             VDD         VDD sky130_fd_pr__pfet_01v8     W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP6  right_out       clk             VDD         VDD sky130_fd_pr__pfet_01v8     W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* -----------------------------------------------------------------------------
* Output buffers and SR latch
* -----------------------------------------------------------------------------

* Two inverters on each side keep the latch state off the sense nodes, which
* would otherwise give 5 ps of hysteresis at ss.
* minimum inverters: 2 fF on each sense node
XMN8  left_buffer     left_out        VSS         VSS sky130_fd_pr__nfet_01v8     W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP7  left_buffer     left_out        VDD         VDD sky130_fd_pr__pfet_01v8     W=1    L=0.15 nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58
XMN9  right_buffer    right_out       VSS         VSS sky130_fd_pr__nfet_01v8     W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP8  right_buffer    right_out       VDD         VDD sky130_fd_pr__pfet_01v8     W=1    L=0.15 nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58
* minimum inverters: drive one NAND input each
XMN10 set_n           left_buffer     VSS         VSS sky130_fd_pr__nfet_01v8     W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP9  set_n           left_buffer     VDD         VDD sky130_fd_pr__pfet_01v8     W=1    L=0.15 nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58
XMN11 reset_n         right_buffer    VSS         VSS sky130_fd_pr__nfet_01v8     W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP10 reset_n         right_buffer    VDD         VDD sky130_fd_pr__pfet_01v8     W=1    L=0.15 nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58

* 0.84 um NANDs: each drives the other and one driver input
XMP11 latch           set_n           VDD         VDD sky130_fd_pr__pfet_01v8     W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP12 latch           q_bar           VDD         VDD sky130_fd_pr__pfet_01v8     W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN12 latch           q_bar           set_stack   VSS sky130_fd_pr__nfet_01v8     W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN13 set_stack       set_n           VSS         VSS sky130_fd_pr__nfet_01v8     W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* same NAND on q_bar
XMP13 q_bar           reset_n         VDD         VDD sky130_fd_pr__pfet_01v8     W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP14 q_bar           latch           VDD         VDD sky130_fd_pr__pfet_01v8     W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN14 q_bar           latch           reset_stack VSS sky130_fd_pr__nfet_01v8     W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN15 reset_stack     reset_n         VSS         VSS sky130_fd_pr__nfet_01v8     W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* -----------------------------------------------------------------------------
* Output driver
* -----------------------------------------------------------------------------

* The detector sits beside its obufs, so q crosses the core to the
* controller. Two inverters keep that wire off the latch.
XMN16 q_b             latch           VSS         VSS sky130_fd_pr__nfet_01v8     W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP15 q_b             latch           VDD         VDD sky130_fd_pr__pfet_01v8     W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* 1.26 / 2.52: 80 fF of route in under 200 ps at ss
XMN17 q               q_b             VSS         VSS sky130_fd_pr__nfet_01v8     W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1  ps=3.1
XMP16 q               q_b             VDD         VDD sky130_fd_pr__pfet_01v8     W=2.52 L=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.56 ps=5.56

.ends
