slave tap dummy against a master's retime clock input
* ============================================================================
* taps.sp   Slave and master unit outputs with their tap loads
* ============================================================================
* Two units at one code from one driver. The master's tap clocks a retime
* block, the slave's drives the core's tap dummy, each output an obuf.
.include ../circuits/retime.sp
.include ../circuits/dly_fine.sp
.option method=trap

* ----------------------------------------------------------------------------
* Supplies and stimulus
* ----------------------------------------------------------------------------
Vdd  vdd 0 {vdd}
Vsrc src 0 pulse(0 {vdd} 0.2n 60p 60p 0.88n 1.876n)
Xsrc src drive drive_tap 0 0 0 0 0 vdd 0 dly_fine

* coarse 2, fine 10
Vh   high 0 {vdd}

* ----------------------------------------------------------------------------
* Units and their loads
* ----------------------------------------------------------------------------
Xmaster drive m_out m_tap high high 0 0 0 0 0 0 0 0 0 0 high 0 high 0 vdd 0 dly_unit
Xslave  drive s_out s_tap high high 0 0 0 0 0 0 0 0 0 0 high 0 high 0 vdd 0 dly_unit
Xob_m m_out m_ob m_obb vdd 0 obuf
Xob_s s_out s_ob s_obb vdd 0 obuf

Xrt 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd m_tap vdd
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 clk_local enable vdd 0 retime

* the core's slave tap dummy
Xtap5 s_tap tap5_local vdd 0 rt_clock

* ----------------------------------------------------------------------------
* Measures
* ----------------------------------------------------------------------------
* Third cycle, when the retime's flops have settled.
.control
set num_threads=1
tran 2p 7n 0 5p
let half = v(vdd)[0] / 2
meas tran m_rise when v(m_out)=$&half rise=3
meas tran s_rise when v(s_out)=$&half rise=3
meas tran m_fall when v(m_out)=$&half fall=3
meas tran s_fall when v(s_out)=$&half fall=3
meas tran m_tap_rise when v(m_tap)=$&half rise=3
meas tran s_tap_rise when v(s_tap)=$&half rise=3
let out_rise_ps = (s_rise - m_rise) * 1e12
let out_fall_ps = (s_fall - m_fall) * 1e12
let tap_rise_ps = (s_tap_rise - m_tap_rise) * 1e12
echo "slave_less_master_rise_ps = $&out_rise_ps"
echo "slave_less_master_fall_ps = $&out_fall_ps"
echo "slave_less_master_tap_ps = $&tap_rise_ps"
rusage all
.endc
.end
