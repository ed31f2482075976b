* ============================================================================
* dly_fine.sp     Fine delay and unit output: two shunt-capacitor inverters
* ============================================================================
.subckt dly_fine in out tap f0 f1 f2 f3 f4 VDD VSS

* The second inverter drives the unit output: the next unit's cell 0 or an
* obuf input, and the link. A separate small inverter on the first
* inverter's node feeds the retime clock, so the tap wire stays off the
* delay path. There is no driver stage after the fine stage: it took about
* 110 ps of the minimum at ss, 125 C.
*
* Each load is a MOS capacitor (gate on the signal node) whose channel is
* switched to VSS by an nfet_01v8 gated by f[i]. Weights 1, 2, 4, 8 and 16
* are that many unit capacitors, and each switch is that many unit switches
* wide. The capacitors are LVT devices, which for the same fine range gave
* less minimum delay than regular ones.
*
* A minimum pfet on the same bit parks the channel of an off load at VDD, so
* the capacitor cannot invert. This roughly halves the off-state load, which
* adds directly to the minimum delay, and it leaves no floating node to drift
* while the strobe idles. A bit change then swings the channel rail to rail
* and kicks the signal node through the capacitor. Code changes land in the
* quiet time, and coarse_step.sp measures the kick.
*
* Edge balance. A loaded node falls more slowly than it rises, because an
* inverted MOS capacitor keeps its full value down to its threshold. LVT
* and regular devices part with temperature and corner: regular pull-ups
* run faster hot than cold, LVT ones slower. Each inverter therefore pulls
* up through an LVT and a regular pfet in parallel, so that its rising
* edge follows its falling one from ss, 125 C to ff, -40 C; the widths of
* each pair set the fall less rise of the fine range at the two ends.

* ----------------------------------------------------------------------------
* Inverter 1
* ----------------------------------------------------------------------------
* LVT pull-up at L 0.35: its strength moves little with temperature
XP1     mid   in    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt   W=6.45  L=0.35 nf=1 ad=1.8705 as=1.8705 pd=13.48 ps=13.48
* regular pull-up beside it: faster hot, takes the hot rising edge's lag
XP1R    mid   in    VDD   VDD  sky130_fd_pr__pfet_01v8       W=4.24  L=0.15 nf=1 ad=1.2296 as=1.2296 pd=9.06 ps=9.06
* LVT pull-down, with a small regular one that sets the cold falling edge
XN1     mid   in    VSS   VSS  sky130_fd_pr__nfet_01v8_lvt   W=3.32  L=0.15 nf=1 ad=0.9628 as=0.9628 pd=7.22 ps=7.22
XN1R    mid   in    VSS   VSS  sky130_fd_pr__nfet_01v8       W=0.67  L=0.15 nf=1 ad=0.1943 as=0.1943 pd=1.92 ps=1.92

* unit capacitor W=0.42 L=2.27: L sets this stage's share of the LSB. Bits
* 2 to 4 use capacitors four units wide, which keeps the array to ten
* devices and its wiring off the node. Bits 0 and 1 are drawn 0.52 wide:
* at 0.42 the narrow channel gave them 0.78 to 0.86 of their binary share,
* and the steps into bits 2 to 4 reached 1.6 LSB.
* unit switch W=0.42: on-resistance times unit capacitance well under 10 ps
* park pfet: minimum, it only holds the channel of an off load at VDD
* load 0, 1 unit
XC1000  c10   mid   c10   VSS  sky130_fd_pr__nfet_01v8_lvt   W=0.52  L=2.27 nf=1 ad=0.1508 as=0.1508 pd=1.62 ps=1.62
XS10    c10   f0    VSS   VSS  sky130_fd_pr__nfet_01v8       W=0.42  L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK10    c10   f0    VDD   VDD  sky130_fd_pr__pfet_01v8       W=0.42  L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* load 1, 2 units
XC1100  c11   mid   c11   VSS  sky130_fd_pr__nfet_01v8_lvt   W=0.52  L=2.27 nf=1 ad=0.1508 as=0.1508 pd=1.62 ps=1.62
XC1101  c11   mid   c11   VSS  sky130_fd_pr__nfet_01v8_lvt   W=0.52  L=2.27 nf=1 ad=0.1508 as=0.1508 pd=1.62 ps=1.62
XS11    c11   f1    VSS   VSS  sky130_fd_pr__nfet_01v8       W=0.84  L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XK11    c11   f1    VDD   VDD  sky130_fd_pr__pfet_01v8       W=0.42  L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* load 2, 4 units
XC1200  c12   mid   c12   VSS  sky130_fd_pr__nfet_01v8_lvt   W=1.68  L=2.27 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XS12    c12   f2    VSS   VSS  sky130_fd_pr__nfet_01v8       W=1.68  L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XK12    c12   f2    VDD   VDD  sky130_fd_pr__pfet_01v8       W=0.42  L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* load 3, 8 units
XC1300  c13   mid   c13   VSS  sky130_fd_pr__nfet_01v8_lvt   W=1.68  L=2.27 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XC1301  c13   mid   c13   VSS  sky130_fd_pr__nfet_01v8_lvt   W=1.68  L=2.27 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XS13    c13   f3    VSS   VSS  sky130_fd_pr__nfet_01v8       W=3.36  L=0.15 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XK13    c13   f3    VDD   VDD  sky130_fd_pr__pfet_01v8       W=0.42  L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* load 4, 16 units
XC1400  c14   mid   c14   VSS  sky130_fd_pr__nfet_01v8_lvt   W=1.68  L=2.27 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XC1401  c14   mid   c14   VSS  sky130_fd_pr__nfet_01v8_lvt   W=1.68  L=2.27 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XC1402  c14   mid   c14   VSS  sky130_fd_pr__nfet_01v8_lvt   W=1.68  L=2.27 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XC1403  c14   mid   c14   VSS  sky130_fd_pr__nfet_01v8_lvt   W=1.68  L=2.27 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XS14    c14   f4    VSS   VSS  sky130_fd_pr__nfet_01v8       W=6.72  L=0.15 nf=1 ad=1.9488 as=1.9488 pd=14.02 ps=14.02
XK14    c14   f4    VDD   VDD  sky130_fd_pr__pfet_01v8       W=0.42  L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Inverter 2, the unit output
* ----------------------------------------------------------------------------
* Drives the next unit's cell 0 (about 28 um of gate), or an obuf input, and
* the link. Regular pull-up for drive, an LVT one at L 0.35 beside it for the
* cold end; the LVT pull-down sets the unit's fixed fall less rise.
XP2     out   mid   VDD   VDD  sky130_fd_pr__pfet_01v8       W=11.37 L=0.15 nf=1 ad=3.2973 as=3.2973 pd=23.32 ps=23.32
XP2L    out   mid   VDD   VDD  sky130_fd_pr__pfet_01v8_lvt   W=6.92  L=0.35 nf=1 ad=2.0068 as=2.0068 pd=14.42 ps=14.42
XN2     out   mid   VSS   VSS  sky130_fd_pr__nfet_01v8_lvt   W=5.0  L=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* unit capacitor W=0.42 L=0.78: L sets this stage's share of the LSB, bits
* 2 to 4 in capacitors four units wide, bits 0 and 1 at W=0.52 as above
* unit switch W=0.42: on-resistance times unit capacitance well under 10 ps
* park pfet: minimum, it only holds the channel of an off load at VDD
* load 0, 1 unit
XC2000  c20   out   c20   VSS  sky130_fd_pr__nfet_01v8_lvt   W=0.52  L=0.78 nf=1 ad=0.1508 as=0.1508 pd=1.62 ps=1.62
XS20    c20   f0    VSS   VSS  sky130_fd_pr__nfet_01v8       W=0.42  L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK20    c20   f0    VDD   VDD  sky130_fd_pr__pfet_01v8       W=0.42  L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* load 1, 2 units
XC2100  c21   out   c21   VSS  sky130_fd_pr__nfet_01v8_lvt   W=0.52  L=0.78 nf=1 ad=0.1508 as=0.1508 pd=1.62 ps=1.62
XC2101  c21   out   c21   VSS  sky130_fd_pr__nfet_01v8_lvt   W=0.52  L=0.78 nf=1 ad=0.1508 as=0.1508 pd=1.62 ps=1.62
XS21    c21   f1    VSS   VSS  sky130_fd_pr__nfet_01v8       W=0.84  L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XK21    c21   f1    VDD   VDD  sky130_fd_pr__pfet_01v8       W=0.42  L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* load 2, 4 units
XC2200  c22   out   c22   VSS  sky130_fd_pr__nfet_01v8_lvt   W=1.68  L=0.78 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XS22    c22   f2    VSS   VSS  sky130_fd_pr__nfet_01v8       W=1.68  L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XK22    c22   f2    VDD   VDD  sky130_fd_pr__pfet_01v8       W=0.42  L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* load 3, 8 units
XC2300  c23   out   c23   VSS  sky130_fd_pr__nfet_01v8_lvt   W=1.68  L=0.78 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XC2301  c23   out   c23   VSS  sky130_fd_pr__nfet_01v8_lvt   W=1.68  L=0.78 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XS23    c23   f3    VSS   VSS  sky130_fd_pr__nfet_01v8       W=3.36  L=0.15 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XK23    c23   f3    VDD   VDD  sky130_fd_pr__pfet_01v8       W=0.42  L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* load 4, 16 units
XC2400  c24   out   c24   VSS  sky130_fd_pr__nfet_01v8_lvt   W=1.68  L=0.78 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XC2401  c24   out   c24   VSS  sky130_fd_pr__nfet_01v8_lvt   W=1.68  L=0.78 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XC2402  c24   out   c24   VSS  sky130_fd_pr__nfet_01v8_lvt   W=1.68  L=0.78 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XC2403  c24   out   c24   VSS  sky130_fd_pr__nfet_01v8_lvt   W=1.68  L=0.78 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XS24    c24   f4    VSS   VSS  sky130_fd_pr__nfet_01v8       W=6.72  L=0.15 nf=1 ad=1.9488 as=1.9488 pd=14.02 ps=14.02
XK24    c24   f4    VDD   VDD  sky130_fd_pr__pfet_01v8       W=0.42  L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Tap inverter
* ----------------------------------------------------------------------------
* Minimum size on the first inverter's node: the retime block buffers its
* clock, and the tap then has the unit output's polarity.
XP3     tap   mid   VDD   VDD  sky130_fd_pr__pfet_01v8       W=0.84  L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN3     tap   mid   VSS   VSS  sky130_fd_pr__nfet_01v8_lvt   W=0.42  L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends
