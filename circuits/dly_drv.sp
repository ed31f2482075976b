* ============================================================================
* dly_drv.sp      Unit output driver with retime clock tap
* ============================================================================
.subckt dly_drv in out tap VDD VSS

* ----------------------------------------------------------------------------
* First stage
* ----------------------------------------------------------------------------
* wide: switches early on the slow edge of the fine-stage output
XP1     mid   in    VDD   VDD  sky130_fd_pr__pfet_01v8      W=5.2   L=0.15 nf=1 ad=1.508 as=1.508 pd=10.98 ps=10.98
XN1     mid   in    VSS   VSS  sky130_fd_pr__nfet_01v8_lvt  W=2.6   L=0.15 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78

* ----------------------------------------------------------------------------
* Output stage
* ----------------------------------------------------------------------------
* drives cell 0 of the next unit (about 5 um of gate) or an obuf input, and the link
XP2     out   mid   VDD   VDD  sky130_fd_pr__pfet_01v8      W=6.2   L=0.15 nf=1 ad=1.798 as=1.798 pd=12.98 ps=12.98
XN2     out   mid   VSS   VSS  sky130_fd_pr__nfet_01v8_lvt  W=3.1   L=0.15 nf=1 ad=0.899 as=0.899 pd=6.78 ps=6.78

* ----------------------------------------------------------------------------
* Tap stage
* ----------------------------------------------------------------------------
* A separate inverter feeds the retime clock, so the tap wire and its load
* stay off the delay path. Minimum size: the retime block buffers its clock.
XP3     tap   mid   VDD   VDD  sky130_fd_pr__pfet_01v8      W=0.84  L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN3     tap   mid   VSS   VSS  sky130_fd_pr__nfet_01v8_lvt  W=0.42  L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends
