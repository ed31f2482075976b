* ============================================================================
* dly_drv.sp      Unit output driver with retime clock tap
* ============================================================================
.subckt dly_drv in out tap VDD VSS

* ----------------------------------------------------------------------------
* First stage
* ----------------------------------------------------------------------------
* Input sized as about one fine inverter. The low switching point answers the
* slow top of a rising fine-stage edge early, which takes part of the fine
* stage's fall less rise out at the long fine codes.
XP1     mid   in    VDD   VDD  sky130_fd_pr__pfet_01v8      W=5.6   L=0.15 nf=1 ad=1.624 as=1.624 pd=11.78 ps=11.78
XN1     mid   in    VSS   VSS  sky130_fd_pr__nfet_01v8_lvt  W=3     L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* ----------------------------------------------------------------------------
* Output stage
* ----------------------------------------------------------------------------
* Drives cell 0 of the next unit (about 14 um of gate) or an obuf input, and
* the link. The pull-down sets the unit's fixed fall less rise, which the
* drawn unit's wiring raised by about 20 ps.
XP2     out   mid   VDD   VDD  sky130_fd_pr__pfet_01v8      W=7.4   L=0.15 nf=1 ad=2.146 as=2.146 pd=15.38 ps=15.38
XN2     out   mid   VSS   VSS  sky130_fd_pr__nfet_01v8_lvt  W=4.55  L=0.15 nf=1 ad=1.3195 as=1.3195 pd=9.68 ps=9.68

* ----------------------------------------------------------------------------
* Tap stage
* ----------------------------------------------------------------------------
* A separate inverter feeds the retime clock, so the tap wire and its load
* stay off the delay path. Minimum size: the retime block buffers its clock.
XP3     tap   mid   VDD   VDD  sky130_fd_pr__pfet_01v8      W=0.84  L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN3     tap   mid   VSS   VSS  sky130_fd_pr__nfet_01v8_lvt  W=0.42  L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends
