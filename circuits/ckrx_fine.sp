* ============================================================================
* ckrx_fine.sp    Second receiver: a replica of the unit's fine stage
* ============================================================================
.subckt ckrx_fine in out f0 f1 f2 f3 f4 VDD VSS

* The second receivers of the line, the reference and the slave are each
* a copy of the delay unit's fine stage, its loads switched by the fine
* code of the unit that it feeds or stands beside. Unit 1 and the slave then
* take their input edge from an output stage at their own code, as units 2
* to 4 do, and the reference obuf sees the line obuf's input edge at every
* fine code. A receiver of fixed edge left the two obufs 20 ps apart across
* the fine range at ss. Sizes follow circuits/dly_fine.sp device for device.

* ----------------------------------------------------------------------------
* Inverter 1
* ----------------------------------------------------------------------------
XP1     mid   in    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt   W=6.45  L=0.35 nf=1 ad=1.8705 as=1.8705 pd=13.48 ps=13.48
XP1R    mid   in    VDD   VDD  sky130_fd_pr__pfet_01v8       W=4.24  L=0.15 nf=1 ad=1.2296 as=1.2296 pd=9.06 ps=9.06
XN1     mid   in    VSS   VSS  sky130_fd_pr__nfet_01v8_lvt   W=3.32  L=0.15 nf=1 ad=0.9628 as=0.9628 pd=7.22 ps=7.22
XN1R    mid   in    VSS   VSS  sky130_fd_pr__nfet_01v8       W=0.67  L=0.15 nf=1 ad=0.1943 as=0.1943 pd=1.92 ps=1.92

* loads 0 to 4: 1, 2, 4, 8 and 16 units
XC1000  c10   mid   c10   VSS  sky130_fd_pr__nfet_01v8_lvt   W=0.52  L=2.27 nf=1 ad=0.1508 as=0.1508 pd=1.62 ps=1.62
XS10    c10   f0    VSS   VSS  sky130_fd_pr__nfet_01v8       W=0.42  L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK10    c10   f0    VDD   VDD  sky130_fd_pr__pfet_01v8       W=0.42  L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC1100  c11   mid   c11   VSS  sky130_fd_pr__nfet_01v8_lvt   W=0.52  L=2.27 nf=1 ad=0.1508 as=0.1508 pd=1.62 ps=1.62
XC1101  c11   mid   c11   VSS  sky130_fd_pr__nfet_01v8_lvt   W=0.52  L=2.27 nf=1 ad=0.1508 as=0.1508 pd=1.62 ps=1.62
XS11    c11   f1    VSS   VSS  sky130_fd_pr__nfet_01v8       W=0.84  L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XK11    c11   f1    VDD   VDD  sky130_fd_pr__pfet_01v8       W=0.42  L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC1200  c12   mid   c12   VSS  sky130_fd_pr__nfet_01v8_lvt   W=1.68  L=2.27 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XS12    c12   f2    VSS   VSS  sky130_fd_pr__nfet_01v8       W=1.68  L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XK12    c12   f2    VDD   VDD  sky130_fd_pr__pfet_01v8       W=0.42  L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC1300  c13   mid   c13   VSS  sky130_fd_pr__nfet_01v8_lvt   W=1.68  L=2.27 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XC1301  c13   mid   c13   VSS  sky130_fd_pr__nfet_01v8_lvt   W=1.68  L=2.27 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XS13    c13   f3    VSS   VSS  sky130_fd_pr__nfet_01v8       W=3.36  L=0.15 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XK13    c13   f3    VDD   VDD  sky130_fd_pr__pfet_01v8       W=0.42  L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC1400  c14   mid   c14   VSS  sky130_fd_pr__nfet_01v8_lvt   W=1.68  L=2.27 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XC1401  c14   mid   c14   VSS  sky130_fd_pr__nfet_01v8_lvt   W=1.68  L=2.27 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XC1402  c14   mid   c14   VSS  sky130_fd_pr__nfet_01v8_lvt   W=1.68  L=2.27 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XC1403  c14   mid   c14   VSS  sky130_fd_pr__nfet_01v8_lvt   W=1.68  L=2.27 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XS14    c14   f4    VSS   VSS  sky130_fd_pr__nfet_01v8       W=6.72  L=0.15 nf=1 ad=1.9488 as=1.9488 pd=14.02 ps=14.02
XK14    c14   f4    VDD   VDD  sky130_fd_pr__pfet_01v8       W=0.42  L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Inverter 2, the receiver output
* ----------------------------------------------------------------------------
XP2     out   mid   VDD   VDD  sky130_fd_pr__pfet_01v8       W=11.37 L=0.15 nf=1 ad=3.2973 as=3.2973 pd=23.32 ps=23.32
XP2L    out   mid   VDD   VDD  sky130_fd_pr__pfet_01v8_lvt   W=6.92  L=0.35 nf=1 ad=2.0068 as=2.0068 pd=14.42 ps=14.42
XN2     out   mid   VSS   VSS  sky130_fd_pr__nfet_01v8_lvt   W=5.0  L=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* loads 0 to 4
XC2000  c20   out   c20   VSS  sky130_fd_pr__nfet_01v8_lvt   W=0.52  L=0.78 nf=1 ad=0.1508 as=0.1508 pd=1.62 ps=1.62
XS20    c20   f0    VSS   VSS  sky130_fd_pr__nfet_01v8       W=0.42  L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK20    c20   f0    VDD   VDD  sky130_fd_pr__pfet_01v8       W=0.42  L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC2100  c21   out   c21   VSS  sky130_fd_pr__nfet_01v8_lvt   W=0.52  L=0.78 nf=1 ad=0.1508 as=0.1508 pd=1.62 ps=1.62
XC2101  c21   out   c21   VSS  sky130_fd_pr__nfet_01v8_lvt   W=0.52  L=0.78 nf=1 ad=0.1508 as=0.1508 pd=1.62 ps=1.62
XS21    c21   f1    VSS   VSS  sky130_fd_pr__nfet_01v8       W=0.84  L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XK21    c21   f1    VDD   VDD  sky130_fd_pr__pfet_01v8       W=0.42  L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC2200  c22   out   c22   VSS  sky130_fd_pr__nfet_01v8_lvt   W=1.68  L=0.78 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XS22    c22   f2    VSS   VSS  sky130_fd_pr__nfet_01v8       W=1.68  L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XK22    c22   f2    VDD   VDD  sky130_fd_pr__pfet_01v8       W=0.42  L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC2300  c23   out   c23   VSS  sky130_fd_pr__nfet_01v8_lvt   W=1.68  L=0.78 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XC2301  c23   out   c23   VSS  sky130_fd_pr__nfet_01v8_lvt   W=1.68  L=0.78 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XS23    c23   f3    VSS   VSS  sky130_fd_pr__nfet_01v8       W=3.36  L=0.15 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XK23    c23   f3    VDD   VDD  sky130_fd_pr__pfet_01v8       W=0.42  L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC2400  c24   out   c24   VSS  sky130_fd_pr__nfet_01v8_lvt   W=1.68  L=0.78 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XC2401  c24   out   c24   VSS  sky130_fd_pr__nfet_01v8_lvt   W=1.68  L=0.78 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XC2402  c24   out   c24   VSS  sky130_fd_pr__nfet_01v8_lvt   W=1.68  L=0.78 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XC2403  c24   out   c24   VSS  sky130_fd_pr__nfet_01v8_lvt   W=1.68  L=0.78 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XS24    c24   f4    VSS   VSS  sky130_fd_pr__nfet_01v8       W=6.72  L=0.15 nf=1 ad=1.9488 as=1.9488 pd=14.02 ps=14.02
XK24    c24   f4    VDD   VDD  sky130_fd_pr__pfet_01v8       W=0.42  L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Tap inverter and its load
* ----------------------------------------------------------------------------
* The unit's tap inverter loads its first node, so the replica keeps it,
* with the gates of a retime clock input on its output in place of the
* retime.
XP3     tap   mid   VDD   VDD  sky130_fd_pr__pfet_01v8       W=0.84  L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN3     tap   mid   VSS   VSS  sky130_fd_pr__nfet_01v8_lvt   W=0.42  L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTN     VSS   tap   VSS   VSS  sky130_fd_pr__nfet_01v8_lvt   W=1.68  L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XTP     VDD   tap   VDD   VDD  sky130_fd_pr__pfet_01v8       W=0.84  L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* ----------------------------------------------------------------------------
* Wire estimates
* ----------------------------------------------------------------------------
* The drawn unit's fine row extracts these to the rails and its other nets,
* the capacitors' own overlap left out; the tap's includes the link to the
* retime clock input. Benches scale them by wire_cap with the extraction.
Cw_mid  mid   VSS  18f
Cw_out  out   VSS  12f
Cw_tap  tap   VSS  3.8f

.ends
