* =============================================================================
* div8.sp   Ripple divide-by-8 of three TSPC stages
* =============================================================================

.subckt div8 clk rst_n ctl_clk VDD VSS

* Keepers hold every node at a rail with a stage clock stopped at either
* level, because a clock stop can leave the inner stage clocks high.
* rst_n sets every state high, so ctl_clk and the inner clocks stay low in
* reset. Release rst_n with clk low: a release while clk is high can count
* as a clk edge.

* -----------------------------------------------------------------------------
* Clock buffer
* -----------------------------------------------------------------------------

* Stage 1's clock gates load ck_r by an amount that follows its state, which
* toggles every cycle: straight on ck_r they put +-0.65 ps (tt) of period-2
* jitter on the line and the reference, and the detector's decision alternated
* within that band. Two inverters give ck_r a load that is the same every cycle.
* 0.84 / 0.42 um inverter: a fixed, small load on ck_r
XMPB1  clk_b         clk          VDD           VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNB1  clk_b         clk          VSS           VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 2 / 1 um inverter: drives stage 1's 4.2 um of clock gates with sharp edges
XMPB2  clk_i         clk_b        VDD           VDD sky130_fd_pr__pfet_01v8 W=2    L=0.15 nf=1 ad=0.58   as=0.58   pd=4.58 ps=4.58
XMNB2  clk_i         clk_b        VSS           VSS sky130_fd_pr__nfet_01v8 W=1    L=0.15 nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58

* -----------------------------------------------------------------------------
* Stage 1: clk to half
* -----------------------------------------------------------------------------

* 0.84 um series pfets: latch node follows the state in half a period at ss
XMP1A  latch_feed1   state1       VDD           VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP2A  latch1        clk_i        latch_feed1   VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* minimum nfet: pulls the latch node low once the state is high
XMN1A  latch1        state1       VSS           VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* 0.84 um precharge: restores the dynamic node while the clock is low
XMP3A  dynamic1      clk_i        VDD           VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* 0.84 um pair: discharges the dynamic node past its keeper within 100 ps
XMN2A  dynamic1      latch1       dynamic_foot1 VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN3A  dynamic_foot1 clk_i        VSS           VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* 2 um pfet: fast state rise keeps the ctl_clk duty cycle near 50 %
XMP4A  state1        dynamic1     VDD           VDD sky130_fd_pr__pfet_01v8 W=2    L=0.15 nf=1 ad=0.58   as=0.58   pd=4.58 ps=4.58
* 0.84 um stack of three: the rst_n nfet cuts the pull-down in reset
XMN4A  state1        dynamic1     state_foot1   VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN5A  state_foot1   clk_i        reset_foot1   VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN6A  reset_foot1   rst_n        VSS           VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* 0.84 um reset pfet: sets the state high against the keeper
XMP5A  state1        rst_n        VDD           VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* 1 um output inverter: drives the next stage clock or ctl_clk, and the
* equal widths slow its rise to match the slower state rise
XMP6A  half          state1       VDD           VDD sky130_fd_pr__pfet_01v8 W=1    L=0.15 nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58
XMN7A  half          state1       VSS           VSS sky130_fd_pr__nfet_01v8 W=1    L=0.15 nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58
* L = 0.5 um feedback: holds the state, weak against its drivers
XMP7A  state1        half         VDD           VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5  nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN8A  state1        half         VSS           VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5  nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* minimum inverter: senses the dynamic node for its keeper
XMP8A  dynamic_bar1  dynamic1     VDD           VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN9A  dynamic_bar1  dynamic1     VSS           VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* L = 0.5 um keeper: weak against the precharge and the discharge pair
XMP9A  dynamic1      dynamic_bar1 VDD           VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5  nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN10A dynamic1      dynamic_bar1 keeper_foot1  VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5  nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum clock switch: no fight with the precharge
XMN11A keeper_foot1  clk_i        VSS           VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* minimum inverter: senses the latch node for its keeper
XMP10A latch_bar1    latch1       VDD           VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN12A latch_bar1    latch1       VSS           VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum pull-down: holds a low latch node while the clock is high
XMN13A latch1        clk_i        hold_foot1    VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN14A hold_foot1    latch_bar1   VSS           VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* -----------------------------------------------------------------------------
* Stage 2: half to quarter
* -----------------------------------------------------------------------------

* 0.84 um series pfets: latch node follows the state in half a period at ss
XMP1B  latch_feed2   state2       VDD           VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP2B  latch2        half         latch_feed2   VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* minimum nfet: pulls the latch node low once the state is high
XMN1B  latch2        state2       VSS           VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* 0.84 um precharge: restores the dynamic node while the clock is low
XMP3B  dynamic2      half         VDD           VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* 0.84 um pair: discharges the dynamic node past its keeper within 100 ps
XMN2B  dynamic2      latch2       dynamic_foot2 VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN3B  dynamic_foot2 half         VSS           VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* 2 um pfet: fast state rise keeps the ctl_clk duty cycle near 50 %
XMP4B  state2        dynamic2     VDD           VDD sky130_fd_pr__pfet_01v8 W=2    L=0.15 nf=1 ad=0.58   as=0.58   pd=4.58 ps=4.58
* 0.84 um stack of three: the rst_n nfet cuts the pull-down in reset
XMN4B  state2        dynamic2     state_foot2   VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN5B  state_foot2   half         reset_foot2   VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN6B  reset_foot2   rst_n        VSS           VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* 0.84 um reset pfet: sets the state high against the keeper
XMP5B  state2        rst_n        VDD           VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* 1 um output inverter: drives the next stage clock or ctl_clk, and the
* equal widths slow its rise to match the slower state rise
XMP6B  quarter       state2       VDD           VDD sky130_fd_pr__pfet_01v8 W=1    L=0.15 nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58
XMN7B  quarter       state2       VSS           VSS sky130_fd_pr__nfet_01v8 W=1    L=0.15 nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58
* L = 0.5 um feedback: holds the state, weak against its drivers
XMP7B  state2        quarter      VDD           VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5  nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN8B  state2        quarter      VSS           VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5  nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* minimum inverter: senses the dynamic node for its keeper
XMP8B  dynamic_bar2  dynamic2     VDD           VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN9B  dynamic_bar2  dynamic2     VSS           VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* L = 0.5 um keeper: weak against the precharge and the discharge pair
XMP9B  dynamic2      dynamic_bar2 VDD           VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5  nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN10B dynamic2      dynamic_bar2 keeper_foot2  VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5  nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum clock switch: no fight with the precharge
XMN11B keeper_foot2  half         VSS           VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* minimum inverter: senses the latch node for its keeper
XMP10B latch_bar2    latch2       VDD           VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN12B latch_bar2    latch2       VSS           VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum pull-down: holds a low latch node while the clock is high
XMN13B latch2        half         hold_foot2    VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN14B hold_foot2    latch_bar2   VSS           VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* -----------------------------------------------------------------------------
* Stage 3: quarter to ctl_clk
* -----------------------------------------------------------------------------

* 0.84 um series pfets: latch node follows the state in half a period at ss
XMP1C  latch_feed3   state3       VDD           VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP2C  latch3        quarter      latch_feed3   VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* minimum nfet: pulls the latch node low once the state is high
XMN1C  latch3        state3       VSS           VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* 0.84 um precharge: restores the dynamic node while the clock is low
XMP3C  dynamic3      quarter      VDD           VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* 0.84 um pair: discharges the dynamic node past its keeper within 100 ps
XMN2C  dynamic3      latch3       dynamic_foot3 VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN3C  dynamic_foot3 quarter      VSS           VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* 2 um pfet: fast state rise keeps the ctl_clk duty cycle near 50 %
XMP4C  state3        dynamic3     VDD           VDD sky130_fd_pr__pfet_01v8 W=2    L=0.15 nf=1 ad=0.58   as=0.58   pd=4.58 ps=4.58
* 0.84 um stack of three: the rst_n nfet cuts the pull-down in reset
XMN4C  state3        dynamic3     state_foot3   VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN5C  state_foot3   quarter      reset_foot3   VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN6C  reset_foot3   rst_n        VSS           VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* 0.84 um reset pfet: sets the state high against the keeper
XMP5C  state3        rst_n        VDD           VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* 1 um output inverter: drives the next stage clock or ctl_clk, and the
* equal widths slow its rise to match the slower state rise
XMP6C  ctl_clk       state3       VDD           VDD sky130_fd_pr__pfet_01v8 W=1    L=0.15 nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58
XMN7C  ctl_clk       state3       VSS           VSS sky130_fd_pr__nfet_01v8 W=1    L=0.15 nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58
* L = 0.5 um feedback: holds the state, weak against its drivers
XMP7C  state3        ctl_clk      VDD           VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5  nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN8C  state3        ctl_clk      VSS           VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5  nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* minimum inverter: senses the dynamic node for its keeper
XMP8C  dynamic_bar3  dynamic3     VDD           VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN9C  dynamic_bar3  dynamic3     VSS           VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* L = 0.5 um keeper: weak against the precharge and the discharge pair
XMP9C  dynamic3      dynamic_bar3 VDD           VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5  nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN10C dynamic3      dynamic_bar3 keeper_foot3  VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5  nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum clock switch: no fight with the precharge
XMN11C keeper_foot3  quarter      VSS           VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* minimum inverter: senses the latch node for its keeper
XMP10C latch_bar3    latch3       VDD           VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN12C latch_bar3    latch3       VSS           VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum pull-down: holds a low latch node while the clock is high
XMN13C latch3        quarter      hold_foot3    VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN14C hold_foot3    latch_bar3   VSS           VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends
