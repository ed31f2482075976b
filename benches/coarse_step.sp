* coarse and fine code steps with the unit input static
* ============================================================================
* coarse_step.sp   False output pulses on code steps
* ============================================================================
* With the input low the coarse code steps up from 0 to 11, one select every
* 1 ns, then back down. The fine code then steps through its large changes,
* first with the input low and again after the input has risen. The unit
* output must hold its level throughout.

.include ../circuits/dly_cell0.sp
.include ../circuits/dly_fine.sp
.option method=trap

* ----------------------------------------------------------------------------
* Supplies and static input
* ----------------------------------------------------------------------------
* The input rises at 40 ns, between the two fine sequences.
Vdd  VDD 0 {vdd}
Vss  VSS 0 0
Vsrc src 0 pwl(0 0 40n 0 40.1n {vdd})
Xprev src in tap_prev VSS VSS VSS VSS VSS VDD VSS dly_fine
Cwin  in VSS {cw_link}

* ----------------------------------------------------------------------------
* Unit under test and its load
* ----------------------------------------------------------------------------
Xdut  in out tap t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 f0 f1 f2 f3 f4 VDD VSS dly_unit
Xnext out next_f VDD next_r VSS VDD VSS dly_cell0
Cwout out VSS {cw_link}
Cwtap tap VSS {cw_tap}

* ----------------------------------------------------------------------------
* Code drivers
* ----------------------------------------------------------------------------
* Each code bit is a 100 ps ramp through a kit inverter pair, as from a flop.
.subckt code_buf a y VDD VSS
XP1 ab a  VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN1 ab a  VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP2 y  ab VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XN2 y  ab VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends

* coarse: t[k] rises at (k+1) ns and falls at (23-k) ns
Vs0  s0  0 pwl(0 0  1.0n 0  1.1n {vdd} 22.0n {vdd} 22.1n 0)
Vs1  s1  0 pwl(0 0  2.0n 0  2.1n {vdd} 21.0n {vdd} 21.1n 0)
Vs2  s2  0 pwl(0 0  3.0n 0  3.1n {vdd} 20.0n {vdd} 20.1n 0)
Vs3  s3  0 pwl(0 0  4.0n 0  4.1n {vdd} 19.0n {vdd} 19.1n 0)
Vs4  s4  0 pwl(0 0  5.0n 0  5.1n {vdd} 18.0n {vdd} 18.1n 0)
Vs5  s5  0 pwl(0 0  6.0n 0  6.1n {vdd} 17.0n {vdd} 17.1n 0)
Vs6  s6  0 pwl(0 0  7.0n 0  7.1n {vdd} 16.0n {vdd} 16.1n 0)
Vs7  s7  0 pwl(0 0  8.0n 0  8.1n {vdd} 15.0n {vdd} 15.1n 0)
Vs8  s8  0 pwl(0 0  9.0n 0  9.1n {vdd} 14.0n {vdd} 14.1n 0)
Vs9  s9  0 pwl(0 0 10.0n 0 10.1n {vdd} 13.0n {vdd} 13.1n 0)
Vs10 s10 0 pwl(0 0 11.0n 0 11.1n {vdd} 12.0n {vdd} 12.1n 0)
Xb0  s0  t0  VDD VSS code_buf
Xb1  s1  t1  VDD VSS code_buf
Xb2  s2  t2  VDD VSS code_buf
Xb3  s3  t3  VDD VSS code_buf
Xb4  s4  t4  VDD VSS code_buf
Xb5  s5  t5  VDD VSS code_buf
Xb6  s6  t6  VDD VSS code_buf
Xb7  s7  t7  VDD VSS code_buf
Xb8  s8  t8  VDD VSS code_buf
Xb9  s9  t9  VDD VSS code_buf
Xb10 s10 t10 VDD VSS code_buf

* fine: 0, 31, 0, 15, 16, 15, 31, 0 from 24 ns and again from 42 ns
Vg0 g0 0 pwl(0 0 26n 0 26.1n {vdd} 28n {vdd} 28.1n 0 30n 0 30.1n {vdd} 32n {vdd} 32.1n 0 34n 0 34.1n {vdd}
+ 38n {vdd} 38.1n 0 44n 0 44.1n {vdd} 46n {vdd} 46.1n 0 48n 0 48.1n {vdd} 50n {vdd} 50.1n 0 52n 0 52.1n {vdd} 56n {vdd} 56.1n 0)
Vg1 g1 0 pwl(0 0 26n 0 26.1n {vdd} 28n {vdd} 28.1n 0 30n 0 30.1n {vdd} 32n {vdd} 32.1n 0 34n 0 34.1n {vdd}
+ 38n {vdd} 38.1n 0 44n 0 44.1n {vdd} 46n {vdd} 46.1n 0 48n 0 48.1n {vdd} 50n {vdd} 50.1n 0 52n 0 52.1n {vdd} 56n {vdd} 56.1n 0)
Vg2 g2 0 pwl(0 0 26n 0 26.1n {vdd} 28n {vdd} 28.1n 0 30n 0 30.1n {vdd} 32n {vdd} 32.1n 0 34n 0 34.1n {vdd}
+ 38n {vdd} 38.1n 0 44n 0 44.1n {vdd} 46n {vdd} 46.1n 0 48n 0 48.1n {vdd} 50n {vdd} 50.1n 0 52n 0 52.1n {vdd} 56n {vdd} 56.1n 0)
Vg3 g3 0 pwl(0 0 26n 0 26.1n {vdd} 28n {vdd} 28.1n 0 30n 0 30.1n {vdd} 32n {vdd} 32.1n 0 34n 0 34.1n {vdd}
+ 38n {vdd} 38.1n 0 44n 0 44.1n {vdd} 46n {vdd} 46.1n 0 48n 0 48.1n {vdd} 50n {vdd} 50.1n 0 52n 0 52.1n {vdd} 56n {vdd} 56.1n 0)
Vg4 g4 0 pwl(0 0 26n 0 26.1n {vdd} 28n {vdd} 28.1n 0 32n 0 32.1n {vdd} 34n {vdd} 34.1n 0 36n 0 36.1n {vdd}
+ 38n {vdd} 38.1n 0 44n 0 44.1n {vdd} 46n {vdd} 46.1n 0 50n 0 50.1n {vdd} 52n {vdd} 52.1n 0 54n 0 54.1n {vdd} 56n {vdd} 56.1n 0)
Xc0 g0 f0 VDD VSS code_buf
Xc1 g1 f1 VDD VSS code_buf
Xc2 g2 f2 VDD VSS code_buf
Xc3 g3 f3 VDD VSS code_buf
Xc4 g4 f4 VDD VSS code_buf

* ----------------------------------------------------------------------------
* Run and measures
* ----------------------------------------------------------------------------
.control
set num_threads=1
tran 5p 58n 0 10p
let vdd_half = v(VDD)[0] / 2

* coarse steps, input low: largest excursion from 0 V
meas tran out_high max v(out) from=0.5n to=24n
meas tran out_low min v(out) from=0.5n to=24n
let glitch = out_high
if -out_low > out_high
  let glitch = -out_low
end
echo "coarse_step_glitch_v = $&glitch"

* same at the coarse line output, ahead of the filtering fine stage
meas tran cout_high max v(xdut.cout) from=0.5n to=24n
meas tran cout_low min v(xdut.cout) from=0.5n to=24n
let cout_glitch = cout_high
if -cout_low > cout_high
  let cout_glitch = -cout_low
end
echo "coarse_step_cout_glitch_v = $&cout_glitch"

* selb edges of cell 1: the slow fall on its step up is the make-before-break window
meas tran selb_fall trig v(t1) val=$&vdd_half rise=1 targ v(xdut.xcoarse.xcell1.selb) val=$&vdd_half fall=1
let selb_fall_ps = selb_fall * 1e12
echo "coarse_step_selb_fall_ps = $&selb_fall_ps"
meas tran selb_rise trig v(t1) val=$&vdd_half fall=1 targ v(xdut.xcoarse.xcell1.selb) val=$&vdd_half rise=1
let selb_rise_ps = selb_rise * 1e12
echo "coarse_step_selb_rise_ps = $&selb_rise_ps"

* fine steps: largest excursion of the output, the second fine-stage node,
* and of the first from their static levels, with the input low and then high
meas tran low_out_high max v(out) from=24n to=40n
meas tran high_out_low min v(out) from=42n to=58n
meas tran low_mid_low min v(xdut.xfine.mid) from=24n to=40n
meas tran high_mid_high max v(xdut.xfine.mid) from=42n to=58n
let fine_glitch = low_out_high
if v(VDD)[0] - high_out_low > fine_glitch
  let fine_glitch = v(VDD)[0] - high_out_low
end
echo "fine_step_glitch_v = $&fine_glitch"
let mid_kick = v(VDD)[0] - low_mid_low
if high_mid_high > mid_kick
  let mid_kick = high_mid_high
end
echo "fine_step_mid_kick_v = $&mid_kick"
rusage all
.endc

.end
