Behavioural stand-ins, one transient
* ============================================================================
* model_stand_ins.sp   Drives every behavioural stand-in once
* ============================================================================

.param vdd = 1.8
.options method=trap

.include ../model/dly_unit.sp
.include ../model/ckrx.sp
.include ../model/obuf.sp
.include ../model/pd.sp
.include ../model/div8.sp
.include ../model/retime.sp

Vsupply  VDD  0  {vdd}
Vground  VSS  0  0

* ----------------------------------------------------------------------------
* Delay unit
* ----------------------------------------------------------------------------
* Six code phases of 6 ns, one rising and one falling edge each. The codes
* change at 5.5 ns into a phase, after the last output edge:
*   c0 f0, c1 f0 (t0 set, t1 clear, t2 to t10 set), c0 f1, c0 f16, c11 f31, c0 f0
* Clocks with 20 to 80 % edges of 30 ps and 100 ps
Vclock_fast  clock_fast  0  pulse(0 {vdd} 1n 50p 50p 2.95n 6n)
Vclock_slow  clock_slow  0  pulse(0 {vdd} 1n 167p 167p 2.833n 6n)

Vt0     t0     0  pwl(0 0  5.5n 0  5.55n {vdd}  11.5n {vdd}  11.55n 0  23.5n 0  23.55n {vdd}  29.5n {vdd}  29.55n 0)
Vt1     t1     0  pwl(0 0  23.5n 0  23.55n {vdd}  29.5n {vdd}  29.55n 0)
Vtrest  trest  0  pwl(0 0  5.5n 0  5.55n {vdd}  11.5n {vdd}  11.55n 0  23.5n 0  23.55n {vdd}  29.5n {vdd}  29.55n 0)
Vf0     f0     0  pwl(0 0  11.5n 0  11.55n {vdd}  17.5n {vdd}  17.55n 0  23.5n 0  23.55n {vdd}  29.5n {vdd}  29.55n 0)
Vfmid   fmid   0  pwl(0 0  23.5n 0  23.55n {vdd}  29.5n {vdd}  29.55n 0)
Vf4     f4     0  pwl(0 0  17.5n 0  17.55n {vdd}  29.5n {vdd}  29.55n 0)

Xunit_fast  clock_fast  unit_fast  tap_fast  t0 t1 trest trest trest trest trest trest trest trest trest
+           f0 fmid fmid fmid f4  VDD VSS  dly_unit
Xunit_slow  clock_slow  unit_slow  tap_slow  t0 t1 trest trest trest trest trest trest trest trest trest
+           f0 fmid fmid fmid f4  VDD VSS  dly_unit

* Fitted tables in place of s and L: cell 1 and the fine MSB
Ntable  clock_fast  unit_table  tap_table  t0 t1 trest trest trest trest trest trest trest trest trest
+       f0 fmid fmid fmid f4  VDD VSS  table_rc
.model table_rc dly_unit (d0=180p s=75p L=3.9p s1=50p w4=100p)

* ----------------------------------------------------------------------------
* Line of four units at 533 MHz, c3 f16
* ----------------------------------------------------------------------------
Vclock_line  clock_line  0  pulse(0 {vdd} 0.5n 50p 50p 888p 1.876172n)

Xline1  clock_line  line1  tap1  VDD VDD VDD VSS VSS VSS VSS VSS VSS VSS VSS  VSS VSS VSS VSS VDD  VDD VSS  dly_unit
Xline2  line1       line2  tap2  VDD VDD VDD VSS VSS VSS VSS VSS VSS VSS VSS  VSS VSS VSS VSS VDD  VDD VSS  dly_unit
Xline3  line2       line3  tap3  VDD VDD VDD VSS VSS VSS VSS VSS VSS VSS VSS  VSS VSS VSS VSS VDD  VDD VSS  dly_unit
Xline4  line3       line4  tap4  VDD VDD VDD VSS VSS VSS VSS VSS VSS VSS VSS  VSS VSS VSS VSS VDD  VDD VSS  dly_unit

* ----------------------------------------------------------------------------
* Receiver and output buffer
* ----------------------------------------------------------------------------
Xreceiver  clock_fast  receiver  VDD VSS  ckrx
Xbuffer    clock_fast  buffer  buffer_b  VDD VSS  obuf
Xreceiver_set  clock_fast  receiver_set  VDD VSS  ckrx  delay=70p
Xbuffer_set    clock_fast  buffer_set  buffer_set_b  VDD VSS  obuf  delay=150p

* ----------------------------------------------------------------------------
* Phase detector, data 20 ps before and after the clock
* ----------------------------------------------------------------------------
Vpd_clock    pd_clock    0  pulse(0 {vdd} 1.975n 50p 50p 3n 8n)
Vdata_early  data_early  0  pulse(0 {vdd} 1.955n 50p 50p 3n 8n)
Vdata_late   data_late   0  pulse(0 {vdd} 1.995n 50p 50p 3n 8n)

Xpd_early  pd_clock  data_early  VSS  pd_early  VDD VSS  pd
Xpd_late   pd_clock  data_late   VSS  pd_late   VDD VSS  pd
* A 30 ps midpoint turns both decisions over
Xpd_late_favoured   pd_clock  data_late   VSS  pd_late_favoured   VDD VSS  pd  offset=30p
Xpd_early_opposed   pd_clock  data_early  VSS  pd_early_opposed   VDD VSS  pd  offset=-30p

* ----------------------------------------------------------------------------
* Divider, held in reset for ten clocks
* ----------------------------------------------------------------------------
Vdiv_clock  div_clock  0  pulse(0 {vdd} 0.5n 50p 50p 450p 1n)
Vdiv_reset  div_reset  0  pwl(0 0  10.2n 0  10.25n {vdd})

Xdivider  div_clock  div_reset  ctl_clk  VDD VSS  div8

* ----------------------------------------------------------------------------
* Retime
* ----------------------------------------------------------------------------
* Code 0xA5C3 on d until 10 ns, then zero. upd_ok is registered at the
* clock edge at 2 ns, the first after reset. Apply covers the edge at 4 ns
* only, so the code must appear after the edge at 6 ns. The second
* instance has upd_ok low and must never load. Reset returns at 30 ns.
Vrt_clock  rt_clock  0  pulse(0 {vdd} 1.975n 50p 50p 950p 2n)
Vrt_reset  rt_reset  0  pwl(0 0  1n 0  1.05n {vdd}  30n {vdd}  30.05n 0)
Vrt_apply  rt_apply  0  pwl(0 0  3.5n 0  3.55n {vdd}  4.5n {vdd}  4.55n 0)
Vrt_one    rt_one    0  pwl(0 {vdd}  10n {vdd}  10.05n 0)

Xretime  rt_one rt_one VSS VSS VSS VSS rt_one rt_one rt_one VSS rt_one VSS VSS rt_one VSS rt_one
+        rt_apply VDD rt_clock rt_reset
+        rq0 rq1 rq2 rq3 rq4 rq5 rq6 rq7 rq8 rq9 rq10 rq11 rq12 rq13 rq14 rq15
+        rt_clock_local rt_enable VDD VSS  retime
Xblocked rt_one rt_one VSS VSS VSS VSS rt_one rt_one rt_one VSS rt_one VSS VSS rt_one VSS rt_one
+        rt_apply VSS rt_clock rt_reset
+        bq0 bq1 bq2 bq3 bq4 bq5 bq6 bq7 bq8 bq9 bq10 bq11 bq12 bq13 bq14 bq15
+        bq_clock_local bq_enable VDD VSS  retime

Bretime_value  retime_value  0  V = (v(rq0) + 2*v(rq1) + 4*v(rq2) + 8*v(rq3) + 16*v(rq4)
+  + 32*v(rq5) + 64*v(rq6) + 128*v(rq7) + 256*v(rq8) + 512*v(rq9) + 1024*v(rq10)
+  + 2048*v(rq11) + 4096*v(rq12) + 8192*v(rq13) + 16384*v(rq14) + 32768*v(rq15)) / {vdd}
Bblocked_value blocked_value 0  V = (v(bq0) + 2*v(bq1) + 4*v(bq2) + 8*v(bq3) + 16*v(bq4)
+  + 32*v(bq5) + 64*v(bq6) + 128*v(bq7) + 256*v(bq8) + 512*v(bq9) + 1024*v(bq10)
+  + 2048*v(bq11) + 4096*v(bq12) + 8192*v(bq13) + 16384*v(bq14) + 32768*v(bq15)) / {vdd}

* ----------------------------------------------------------------------------
* Run and figures
* ----------------------------------------------------------------------------
.control
* pre_osdi loads the model before the netlist is read, and so does an osdi
* line in .spiceinit. A relative path is tried against the working folder and
* against the folder of this deck.
pre_osdi ../build/model/dly_unit.osdi
set num_threads=1

* The 1 ps step bound holds the bridges' timing and the unit delay to 1 ps.
tran 1p 36n 0 1p

* Unit
meas tran rise_c0f0   trig v(clock_fast) val=0.9 rise=1 targ v(unit_fast) val=0.9 rise=1
meas tran rise_c1f0   trig v(clock_fast) val=0.9 rise=2 targ v(unit_fast) val=0.9 rise=2
meas tran rise_c0f1   trig v(clock_fast) val=0.9 rise=3 targ v(unit_fast) val=0.9 rise=3
meas tran rise_c0f16  trig v(clock_fast) val=0.9 rise=4 targ v(unit_fast) val=0.9 rise=4
meas tran rise_c11f31 trig v(clock_fast) val=0.9 rise=5 targ v(unit_fast) val=0.9 rise=5
meas tran fall_c11f31 trig v(clock_fast) val=0.9 fall=5 targ v(unit_fast) val=0.9 fall=5
meas tran rise_after  trig v(clock_fast) val=0.9 rise=6 targ v(unit_fast) val=0.9 rise=6
meas tran slow_c0f0   trig v(clock_slow) val=0.9 rise=1 targ v(unit_slow) val=0.9 rise=1
meas tran slow_c11f31 trig v(clock_slow) val=0.9 rise=5 targ v(unit_slow) val=0.9 rise=5
meas tran edge_c11f31 trig v(unit_fast) val=0.36 rise=5 targ v(unit_fast) val=1.44 rise=5
meas tran tap_skew    trig v(unit_fast) val=0.9 rise=5 targ v(tap_fast) val=0.9 rise=5

let unit_delay_c0f0_ps        = rise_c0f0 * 1e12
let unit_delay_c11f31_ps      = rise_c11f31 * 1e12
let unit_step_coarse_ps       = (rise_c1f0 - rise_c0f0) * 1e12
let unit_lsb_ps               = (rise_c0f1 - rise_c0f0) * 1e12
let unit_fine_msb_ps          = (rise_c0f16 - rise_c0f0) * 1e12
let unit_fall_skew_ps         = (fall_c11f31 - rise_c11f31) * 1e12
let unit_recovery_ps          = (rise_after - rise_c0f0) * 1e12
let unit_slow_edge_c0f0_ps    = (slow_c0f0 - rise_c0f0) * 1e12
let unit_slow_edge_c11f31_ps  = (slow_c11f31 - rise_c11f31) * 1e12
let unit_output_edge_ps       = edge_c11f31 * 1e12
let unit_tap_skew_ps          = tap_skew * 1e12

meas tran table_c0f0   trig v(clock_fast) val=0.9 rise=1 targ v(unit_table) val=0.9 rise=1
meas tran table_c1f0   trig v(clock_fast) val=0.9 rise=2 targ v(unit_table) val=0.9 rise=2
meas tran table_c0f16  trig v(clock_fast) val=0.9 rise=4 targ v(unit_table) val=0.9 rise=4
let unit_table_s1_ps = (table_c1f0 - table_c0f0) * 1e12
let unit_table_w4_ps = (table_c0f16 - table_c0f0) * 1e12

* Line at 533 MHz, after ten cycles
meas tran line_rise trig v(clock_line) val=0.9 rise=10 targ v(line4) val=0.9 rise=10
meas tran line_fall trig v(clock_line) val=0.9 fall=10 targ v(line4) val=0.9 fall=10
let line_delay_533_rise_ps = line_rise * 1e12
let line_delay_533_fall_ps = line_fall * 1e12

* Receiver and buffer
meas tran receiver_rise    trig v(clock_fast) val=0.9 rise=1 targ v(receiver) val=0.9 rise=1
meas tran buffer_rise      trig v(clock_fast) val=0.9 rise=1 targ v(buffer) val=0.9 rise=1
meas tran buffer_crossing  trig v(buffer) val=0.9 rise=1 targ v(buffer_b) val=0.9 fall=1
meas tran receiver_set_rise  trig v(clock_fast) val=0.9 rise=1 targ v(receiver_set) val=0.9 rise=1
meas tran buffer_set_rise    trig v(clock_fast) val=0.9 rise=1 targ v(buffer_set) val=0.9 rise=1
let ckrx_delay_ps            = receiver_rise * 1e12
let ckrx_set_delay_ps        = receiver_set_rise * 1e12
let obuf_set_delay_ps        = buffer_set_rise * 1e12
let obuf_delay_ps            = buffer_rise * 1e12
let obuf_complement_skew_ps  = buffer_crossing * 1e12

* Phase detector
meas tran early_level find v(pd_early) at=3n
meas tran late_level  find v(pd_late) at=3n
meas tran favoured_level  find v(pd_late_favoured) at=3n
meas tran opposed_level   find v(pd_early_opposed) at=3n
let pd_q_early = early_level gt 0.9
let pd_q_late  = late_level gt 0.9
let pd_q_late_offset  = favoured_level gt 0.9
let pd_q_early_offset = opposed_level gt 0.9

* Divider
meas tran reset_peak  max v(ctl_clk) from=0 to=10.2n
meas tran ctl_period  trig v(ctl_clk) val=0.9 rise=1 targ v(ctl_clk) val=0.9 rise=2
let div8_reset_low = reset_peak lt 0.9
let div8_ratio     = ctl_period / 1n

* Retime
meas tran value_first   find v(retime_value) at=5.9n
meas tran value_second  find v(retime_value) at=6.5n
meas tran value_held    find v(retime_value) at=29n
meas tran value_reset   find v(retime_value) at=31n
meas tran blocked_peak  max v(blocked_value) from=0 to=36n
let retime_loaded  = abs(value_first) lt 0.5 and abs(value_second - 42435) lt 0.5
let retime_held    = abs(value_held - 42435) lt 0.5
let retime_reset   = abs(value_reset) lt 0.5
let retime_blocked = abs(blocked_peak) lt 0.5

echo
echo "unit_delay_c0f0_ps = $&unit_delay_c0f0_ps"
echo "unit_delay_c11f31_ps = $&unit_delay_c11f31_ps"
echo "unit_step_coarse_ps = $&unit_step_coarse_ps"
echo "unit_lsb_ps = $&unit_lsb_ps"
echo "unit_fine_msb_ps = $&unit_fine_msb_ps"
echo "unit_fall_skew_ps = $&unit_fall_skew_ps"
echo "unit_recovery_ps = $&unit_recovery_ps"
echo "unit_slow_edge_c0f0_ps = $&unit_slow_edge_c0f0_ps"
echo "unit_slow_edge_c11f31_ps = $&unit_slow_edge_c11f31_ps"
echo "unit_output_edge_ps = $&unit_output_edge_ps"
echo "unit_tap_skew_ps = $&unit_tap_skew_ps"
echo "unit_table_s1_ps = $&unit_table_s1_ps"
echo "unit_table_w4_ps = $&unit_table_w4_ps"
echo "line_delay_533_rise_ps = $&line_delay_533_rise_ps"
echo "line_delay_533_fall_ps = $&line_delay_533_fall_ps"
echo "ckrx_delay_ps = $&ckrx_delay_ps"
echo "obuf_delay_ps = $&obuf_delay_ps"
echo "obuf_complement_skew_ps = $&obuf_complement_skew_ps"
echo "ckrx_set_delay_ps = $&ckrx_set_delay_ps"
echo "obuf_set_delay_ps = $&obuf_set_delay_ps"
echo "pd_q_early = $&pd_q_early"
echo "pd_q_late = $&pd_q_late"
echo "pd_q_late_offset = $&pd_q_late_offset"
echo "pd_q_early_offset = $&pd_q_early_offset"
echo "div8_reset_low = $&div8_reset_low"
echo "div8_ratio = $&div8_ratio"
echo "retime_loaded = $&retime_loaded"
echo "retime_held = $&retime_held"
echo "retime_reset = $&retime_reset"
echo "retime_blocked = $&retime_blocked"
.endc

.end
