Behavioural detector at the loop's 10 ps step
* ============================================================================
* pd_resolution.sp   The behavioural detector's decision for data edges
*                    2 ps before and after its clock, over 38 cycles
* ============================================================================

* The three edges pass matched behavioural obufs, as the line and the
* reference do in the model's loop, so they reach the detector with the
* loop's edge shape. The clock source runs 2 ps after the early data and
* 2 ps before the late data. The step limit is the model loop's 10 ps.

.param vdd = 1.8
.options method=trap noinit

.include ../../model/obuf.sp
.include ../../model/pd.sp

Vdd  VDD  0  {vdd}
Vck     ck_source     0  pulse(0 {vdd} 1.000n 50p 50p 0.888n 1.876n)
Vearly  early_source  0  pulse(0 {vdd} 0.998n 50p 50p 0.888n 1.876n)
Vlate   late_source   0  pulse(0 {vdd} 1.002n 50p 50p 0.888n 1.876n)

Xob_clock  ck_source     clk      clk_b    VDD 0  obuf  delay=199p
Xob_early  early_source  d_early  d_early_b VDD 0  obuf  delay=199p
Xob_late   late_source   d_late   d_late_b  VDD 0  obuf  delay=199p

Xpd_early  clk  d_early  d_early_b  q_early  VDD 0  pd
Xpd_late   clk  d_late   d_late_b   q_late   VDD 0  pd

.control
pre_osdi ../../build/model/dly_unit.osdi
set num_threads=1
tran 1p 75n 0 10p
meas tran clock_edge when v(clk)=0.9 rise=20
meas tran early_edge when v(d_early)=0.9 rise=20
meas tran late_edge  when v(d_late)=0.9 rise=20
let early_lead_ps = (clock_edge - early_edge) * 1e12
let late_lag_ps   = (late_edge - clock_edge) * 1e12
let early_ones = 0
let late_zeros = 0
let cycle = 0
while cycle < 38
  let instant = 2.1n + cycle * 1.876n
  meas tran early_level find v(q_early) at=$&instant
  meas tran late_level  find v(q_late)  at=$&instant
  if early_level > 0.9
    let early_ones = early_ones + 1
  end
  if late_level < 0.9
    let late_zeros = late_zeros + 1
  end
  let cycle = cycle + 1
end
echo "early_lead_ps = $&early_lead_ps"
echo "late_lag_ps = $&late_lag_ps"
echo "early_ones = $&early_ones"
echo "late_zeros = $&late_zeros"
.endc
.end
