cosim smoke test of the controller library
* ============================================================================
* cosim_smoke.sp   Controller cosimulation plumbing check
* ============================================================================
* Run from the project root after make -C rtl cosim, because the library
* path is relative:  ngspice -b tests/cosim_smoke.sp
*
* Model lines for a deck that runs the controller
*   .model dll_ctrl_cosim d_cosim simulation="build/cosim/dll_cosim.so" delay=10p
*   .model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
*   .model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=50p t_fall=50p
.option method=trap

* Benches get vdd from the sign-off header. This test runs on its own.
.param vdd = 1.8

.model dll_ctrl_cosim d_cosim simulation="build/cosim/dll_cosim.so" delay=10p
.model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=50p t_fall=50p

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------
* ctl_clk rises at 10 ns + k x 15 ns. The first edge after reset is at
* 55 ns, so edge n comes at 40 ns + n x 15 ns. Every other input changes
* at least 2 ns away from an edge.
Vclk     ctl_clk     0 pulse(0 {vdd} 10n 100p 100p 7.4n 15n)
Vrst     rst_n       0 pwl(0 0 52n 0 52.1n {vdd})
Vpd      pd_q        0 pwl(0 {vdd} 437n {vdd} 437.1n 0)
Vcode    ovr_code    0 pwl(0 0 3457n 0 3457.1n {vdd})
Vovr     reg_ovr     0 pwl(0 0 3507n 0 3507.1n {vdd} 3757n {vdd} 3757.1n 0)
Vstandby standby     0 pwl(0 0 3607n 0 3607.1n {vdd} 3807n {vdd} 3807.1n 0 3907n 0 3907.1n {vdd} 4207n {vdd} 4207.1n 0)
Vrestart reg_restart 0 pwl(0 0 3707n 0 3707.1n {vdd})
Vsleep   sleep       0 pwl(0 0 3907n 0 3907.1n {vdd} 4207n {vdd} 4207.1n 0)
Vpreset  preset      0 pwl(0 0 3907n 0 3907.1n {vdd} 4057n {vdd} 4057.1n 0)
Vlo      lo          0 0
Vhi      hi          0 {vdd}

* ----------------------------------------------------------------------------
* Controller
* ----------------------------------------------------------------------------
* The override code is c = 5, f = 19, the preset code c = 6, f = 21, and
* reg_k = 16
Abridge_in [ctl_clk rst_n pd_q standby reg_ovr reg_restart
+  ovr_code lo ovr_code lo ovr_code ovr_code lo lo ovr_code lo lo lo lo hi
+  preset lo sleep sleep lo sleep lo sleep lo sleep]
+ [d_ctl_clk d_rst_n d_pd_q d_standby d_reg_ovr d_reg_restart
+  d_rc0 d_rc1 d_rc2 d_rc3 d_rf0 d_rf1 d_rf2 d_rf3 d_rf4 d_rk0 d_rk1 d_rk2 d_rk3 d_rk4
+  d_preset d_pc0 d_pc1 d_pc2 d_pc3 d_pf0 d_pf1 d_pf2 d_pf3 d_pf4] to_digital

Actrl [d_ctl_clk d_rst_n d_pd_q d_standby d_reg_ovr d_reg_restart
+  d_rc0 d_rc1 d_rc2 d_rc3 d_rf0 d_rf1 d_rf2 d_rf3 d_rf4 d_rk0 d_rk1 d_rk2 d_rk3 d_rk4
+  d_preset d_pc0 d_pc1 d_pc2 d_pc3 d_pf0 d_pf1 d_pf2 d_pf3 d_pf4]
+ [d_mt0 d_mt1 d_mt2 d_mt3 d_mt4 d_mt5 d_mt6 d_mt7 d_mt8 d_mt9 d_mt10
+  d_mf0 d_mf1 d_mf2 d_mf3 d_mf4 d_m_apply d_lock d_lost d_oor
+  d_st0 d_st1 d_st2 d_st3 d_st4 d_st5 d_st6 d_st7 d_st8 d_st9 d_st10
+  d_sf0 d_sf1 d_sf2 d_sf3 d_sf4 d_s_apply
+  d_rbc0 d_rbc1 d_rbc2 d_rbc3 d_rbf0 d_rbf1 d_rbf2 d_rbf3 d_rbf4 d_rbs0 d_rbs1 d_rbs2] dll_ctrl_cosim

Abridge_out [d_mt0 d_mt1 d_mt2 d_mt4 d_mt5 d_mt6 d_mf0 d_mf1 d_mf2 d_mf3 d_mf4 d_m_apply
+  d_lock d_lost d_oor d_st0 d_st5 d_st6 d_sf0 d_sf1 d_sf4 d_s_apply
+  d_rbc0 d_rbc1 d_rbc2 d_rbf0 d_rbf4 d_rbs0 d_rbs1 d_rbs2]
+ [mt0 mt1 mt2 mt4 mt5 mt6 mf0 mf1 mf2 mf3 mf4 m_apply
+  lock lost oor st0 st5 st6 sf0 sf1 sf4 s_apply rbc0 rbc1 rbc2 rbf0 rbf4 rbs0 rbs1 rbs2] to_analog

* ----------------------------------------------------------------------------
* Checks
* ----------------------------------------------------------------------------
* pd_q high ramps the coarse code once a decision (120 ns) from edge 16.
* pd_q falls at 437 ns, so the window ending at edge 32 is a 4-4 tie and
* holds c = 2. Edge 40 starts FINE at c = 1, f = 16. Five low decisions
* clear f and enter TRACK at edge 80, and edge 88 carries down to
* c = 0, f = 16 while the slave keeps c = 1. The walk down sets lost at
* edge 208 and oor at edge 224. The override takes effect at edge 234,
* standby at edge 240, and the restart and the override release in
* standby send the exit at edge 254 to SETTLE. The preset holds c = 6,
* f = 21 in STANDBY with both applies open from 3907 to 4057 ns, and the
* codes stay with the applies closed after it falls. The exit resumes at
* edge 280 and tracks from edge 288. The first update, at edge 296, steps
* the master down to f = 20, and the slave follows at edge 298.
.control
set num_threads=1
tran 0.1n 4.6u

let high = 0.9

meas tran reset_mt0       find v(mt0)     at=50n
meas tran reset_apply     find v(s_apply) at=50n
meas tran reset_state     find v(rbs0)    at=50n
meas tran open_s_apply    find v(s_apply) at=58n
meas tran coarse_state    find v(rbs0)    at=170n
meas tran mt0_before      find v(mt0)     at=279n
meas tran mt0_after       find v(mt0)     at=282n
meas tran m_apply_open    find v(m_apply) at=287n
meas tran m_apply_closed  find v(m_apply) at=298n
meas tran s_apply_drop    find v(s_apply) at=300n
meas tran st0_before      find v(st0)     at=308n
meas tran st0_after       find v(st0)     at=313n
meas tran s_apply_reopen  find v(s_apply) at=328n
meas tran mt1_before      find v(mt1)     at=399n
meas tran mt1_after       find v(mt1)     at=402n
meas tran tie_mt2         find v(mt2)     at=530n
meas tran tie_apply       find v(m_apply) at=523n
meas tran fine_mt1        find v(mt1)     at=643n
meas tran fine_mf4        find v(mf4)     at=643n
meas tran fine_state      find v(rbs1)    at=643n
meas tran fine_mf4_next   find v(mf4)     at=763n
meas tran fine_mf3_next   find v(mf3)     at=763n
meas tran track_state0    find v(rbs0)    at=1243n
meas tran track_state1    find v(rbs1)    at=1243n
meas tran carry_mt0       find v(mt0)     at=1363n
meas tran carry_mf4       find v(mf4)     at=1363n
meas tran carry_st0       find v(st0)     at=1420n
meas tran carry_lock      find v(lock)    at=1420n
meas tran lost_before     find v(lost)    at=3155n
meas tran lost_after      find v(lost)    at=3165n
meas tran oor_before      find v(oor)     at=3395n
meas tran oor_after       find v(oor)     at=3405n
meas tran ovr_mt4         find v(mt4)     at=3560n
meas tran ovr_mt5         find v(mt5)     at=3560n
meas tran ovr_mf0         find v(mf0)     at=3560n
meas tran ovr_mf1         find v(mf1)     at=3560n
meas tran ovr_mf2         find v(mf2)     at=3560n
meas tran ovr_mf4         find v(mf4)     at=3560n
meas tran ovr_rbc0        find v(rbc0)    at=3560n
meas tran ovr_rbc1        find v(rbc1)    at=3560n
meas tran ovr_rbc2        find v(rbc2)    at=3560n
meas tran ovr_rbf0        find v(rbf0)    at=3560n
meas tran ovr_rbf4        find v(rbf4)    at=3560n
meas tran ovr_state0      find v(rbs0)    at=3560n
meas tran ovr_state1      find v(rbs1)    at=3560n
meas tran ovr_state2      find v(rbs2)    at=3560n
meas tran ovr_lost        find v(lost)    at=3560n
meas tran ovr_oor         find v(oor)     at=3560n
meas tran sleep_state0    find v(rbs0)    at=3760n
meas tran sleep_state1    find v(rbs1)    at=3760n
meas tran sleep_state2    find v(rbs2)    at=3760n
meas tran sleep_mt4       find v(mt4)     at=3760n
meas tran sleep_apply     find v(s_apply) at=3760n
meas tran exit_state0     find v(rbs0)    at=3860n
meas tran exit_state2     find v(rbs2)    at=3860n
meas tran exit_mt0        find v(mt0)     at=3860n
meas tran preset_state0   find v(rbs0)    at=4000n
meas tran preset_state1   find v(rbs1)    at=4000n
meas tran preset_state2   find v(rbs2)    at=4000n
meas tran preset_mt5      find v(mt5)     at=4000n
meas tran preset_mt6      find v(mt6)     at=4000n
meas tran preset_mf0      find v(mf0)     at=4000n
meas tran preset_mf1      find v(mf1)     at=4000n
meas tran preset_mf2      find v(mf2)     at=4000n
meas tran preset_mf4      find v(mf4)     at=4000n
meas tran preset_st5      find v(st5)     at=4000n
meas tran preset_st6      find v(st6)     at=4000n
meas tran preset_sf0      find v(sf0)     at=4000n
meas tran preset_sf1      find v(sf1)     at=4000n
meas tran preset_sf4      find v(sf4)     at=4000n
meas tran preset_m_apply  find v(m_apply) at=4000n
meas tran preset_s_apply  find v(s_apply) at=4000n
meas tran held_state0     find v(rbs0)    at=4150n
meas tran held_state2     find v(rbs2)    at=4150n
meas tran held_mt5        find v(mt5)     at=4150n
meas tran held_mf0        find v(mf0)     at=4150n
meas tran held_st5        find v(st5)     at=4150n
meas tran held_sf0        find v(sf0)     at=4150n
meas tran held_m_apply    find v(m_apply) at=4150n
meas tran held_s_apply    find v(s_apply) at=4150n
meas tran resume_state0   find v(rbs0)    at=4300n
meas tran resume_state1   find v(rbs1)    at=4300n
meas tran resume_state2   find v(rbs2)    at=4300n
meas tran resume_mf0      find v(mf0)     at=4300n
meas tran track_after0    find v(rbs0)    at=4420n
meas tran track_after1    find v(rbs1)    at=4420n
meas tran track_after2    find v(rbs2)    at=4420n
meas tran track_mf0       find v(mf0)     at=4420n
meas tran step_mf0        find v(mf0)     at=4560n
meas tran step_mf2        find v(mf2)     at=4560n
meas tran step_sf0        find v(sf0)     at=4560n
meas tran step_lock       find v(lock)    at=4560n

let low_ok  = reset_mt0 lt high and reset_apply lt high and reset_state lt high
let low_ok  = low_ok and m_apply_closed lt high and s_apply_drop lt high
let low_ok  = low_ok and mt0_before lt high and st0_before lt high and mt1_before lt high
let low_ok  = low_ok and tie_mt2 lt high and tie_apply lt high and fine_mt1 lt high
let low_ok  = low_ok and fine_mf4_next lt high and carry_mt0 lt high and carry_lock lt high
let low_ok  = low_ok and lost_before lt high and oor_before lt high
let low_ok  = low_ok and ovr_mt5 lt high and ovr_mf2 lt high and ovr_rbc1 lt high
let low_ok  = low_ok and ovr_state0 lt high and ovr_lost lt high and ovr_oor lt high
let low_ok  = low_ok and sleep_state0 lt high and sleep_state1 lt high and sleep_apply lt high
let low_ok  = low_ok and exit_state0 lt high and exit_state2 lt high and exit_mt0 lt high
let low_ok  = low_ok and preset_state0 lt high and preset_state1 lt high and preset_mt6 lt high
let low_ok  = low_ok and preset_mf1 lt high and preset_st6 lt high and preset_sf1 lt high
let low_ok  = low_ok and held_state0 lt high and held_m_apply lt high and held_s_apply lt high
let low_ok  = low_ok and resume_state1 lt high and track_after2 lt high
let low_ok  = low_ok and step_mf0 lt high and step_sf0 lt high and step_lock lt high
let high_ok = open_s_apply gt high and coarse_state gt high and mt0_after gt high
let high_ok = high_ok and m_apply_open gt high and st0_after gt high and s_apply_reopen gt high
let high_ok = high_ok and mt1_after gt high and fine_mf4 gt high and fine_state gt high
let high_ok = high_ok and fine_mf3_next gt high and track_state0 gt high and track_state1 gt high
let high_ok = high_ok and carry_mf4 gt high and carry_st0 gt high
let high_ok = high_ok and lost_after gt high and oor_after gt high
let high_ok = high_ok and ovr_mt4 gt high and ovr_mf0 gt high and ovr_mf1 gt high and ovr_mf4 gt high
let high_ok = high_ok and ovr_rbc0 gt high and ovr_rbc2 gt high and ovr_rbf0 gt high and ovr_rbf4 gt high
let high_ok = high_ok and ovr_state1 gt high and ovr_state2 gt high
let high_ok = high_ok and sleep_state2 gt high and sleep_mt4 gt high
let high_ok = high_ok and preset_state2 gt high and preset_mt5 gt high and preset_mf0 gt high
let high_ok = high_ok and preset_mf2 gt high and preset_mf4 gt high and preset_st5 gt high
let high_ok = high_ok and preset_sf0 gt high and preset_sf4 gt high
let high_ok = high_ok and preset_m_apply gt high and preset_s_apply gt high
let high_ok = high_ok and held_state2 gt high and held_mt5 gt high and held_mf0 gt high
let high_ok = high_ok and held_st5 gt high and held_sf0 gt high
let high_ok = high_ok and resume_state0 gt high and resume_state2 gt high and resume_mf0 gt high
let high_ok = high_ok and track_after0 gt high and track_after1 gt high and track_mf0 gt high
let high_ok = high_ok and step_mf2 gt high
let smoke_ok = low_ok and high_ok

echo "smoke_ok = $&smoke_ok"
if smoke_ok = 0
  echo "smoke test failed"
  quit 1
end
quit 0
.endc

.end
