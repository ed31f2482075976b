strobe burst after a long idle through the slave path
* ============================================================================
* burst.sp   First strobe edge after idle against steady state
* ============================================================================
.include ../circuits/rt_clock.sp
* KLU: a tenth less CPU than Sparse at tt, the same measures to the digit
.option method=trap noinit klu

* ----------------------------------------------------------------------------
* Timing
* ----------------------------------------------------------------------------
* 1 us of idle, one cycle of preamble low, then BL8: four strobe cycles.
.param period   = 1.876n
.param edge     = 60p
.param idle     = 1u
.param burst    = {idle + period}
.param cycles   = 6

* ----------------------------------------------------------------------------
* Supply and strobe
* ----------------------------------------------------------------------------
Vsupply vdd 0 {vdd}
Vdqs dqs_source 0 pulse(0 {vdd} {burst} {edge} {edge} {period/2 - edge} {period} {cycles})
Rdqs dqs_source dqs 50

* ----------------------------------------------------------------------------
* Slave path as in the core
* ----------------------------------------------------------------------------
Xrx1  dqs   dqs_r vdd 0 ckrx
Xrx2  dqs_r u5_in f0 f1 f2 f3 f4 vdd 0 ckrx_fine
Xunit u5_in s_out tap5 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 f0 f1 f2 f3 f4 vdd 0 dly_unit
Xob   s_out dqs90 dqs90_b vdd 0 obuf
Cdqs90   dqs90   0 200f
Cw_u5    u5_in   0 {cw_rx}
Cw_s     s_out   0 {cw_link}
* the core's slave tap dummy and its wire
Xtap5    tap5    tap5_local vdd 0 rt_clock
Cw_tap5  tap5    0 {cw_tap}
Cdqs90_b dqs90_b 0 {cw_pd}

* coarse 2, fine 16, with the fine stage's largest load on: near T/4 at
* 400 MHz at tt (about 635 ps a unit); at ss, 125 C about 850 ps, longer than
* any slave code there, and at ff, -40 C about 480 ps
Vt0  t0  0 {vdd}
Vt1  t1  0 {vdd}
Vt2  t2  0 0
Vt3  t3  0 0
Vt4  t4  0 0
Vt5  t5  0 0
Vt6  t6  0 0
Vt7  t7  0 0
Vt8  t8  0 0
Vt9  t9  0 0
Vt10 t10 0 0
Vf0  f0  0 0
Vf1  f1  0 0
Vf2  f2  0 0
Vf3  f3  0 0
Vf4  f4  0 {vdd}

* ----------------------------------------------------------------------------
* Measures
* ----------------------------------------------------------------------------
* Each dqs90 edge against the dqs edge that made it, first and last of the
* burst, rising and falling.
.control
set num_threads=1
* 1 us + 1.876 ns of idle and preamble, six cycles, 3 ns to settle. A 50 ps
* first step stopped on a too small time step at the first strobe edge.
tran 10p 1016.2n 0 10p
let half = v(vdd)[0] / 2
meas tran first_rise trig v(dqs) val=$&half rise=1 targ v(dqs90) val=$&half rise=1
meas tran last_rise  trig v(dqs) val=$&half rise=6 targ v(dqs90) val=$&half rise=6
meas tran first_fall trig v(dqs) val=$&half fall=1 targ v(dqs90) val=$&half fall=1
meas tran last_fall  trig v(dqs) val=$&half fall=6 targ v(dqs90) val=$&half fall=6
meas tran idle_high  max v(dqs90) from=10n to=1u
let first_edge_shift_ps = (first_rise - last_rise) * 1e12
let first_fall_shift_ps = (first_fall - last_fall) * 1e12
echo "first_edge_shift_ps = $&first_edge_shift_ps"
echo "first_fall_shift_ps = $&first_fall_shift_ps"
echo "idle_dqs90_max_v = $&idle_high"
rusage all
.endc
.end
