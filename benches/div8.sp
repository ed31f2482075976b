div8 count, duty and clock stop
* =============================================================================
* div8.sp   Divide-by-8 from reset and after a clock stop
* =============================================================================
.include ../circuits/wires.sp

.option method=trap

.param period  = 1.875n
.param cycles  = 40
.param edge    = 100p
.param release = 3n
.param start   = 5n
.param stop    = 200n
.param restart = {start + cycles*period + stop}

* -----------------------------------------------------------------------------
* Sources
* -----------------------------------------------------------------------------

vsupply VDD 0 {vdd}

* Two pulse trains in series: a run, a stop held low, then 24 cycles
vclock_run     clock_mid    0         pulse(0 {vdd} {start}   {edge} {edge} {period/2 - edge} {period} {cycles})
vclock_restart clock_source clock_mid pulse(0 {vdd} {restart} {edge} {edge} {period/2 - edge} {period} 24)
rclock         clock_source clock_pad 50

vreset reset_source 0 pwl(0 0 {release - edge/2} 0 {release + edge/2} {vdd})
rreset reset_source rst_n 50

* -----------------------------------------------------------------------------
* Receiver, divider and loads
* -----------------------------------------------------------------------------

xreceiver      clock_pad clk     VDD 0 ckrx
xreceiver_unit clk       unit_in 0 0 0 0 0 VDD 0 ckrx_fine
xreceiver_ref  clk       ref_in  0 0 0 0 0 VDD 0 ckrx_fine
cunit   unit_in 0 6f
cref    ref_in  0 6f
cretime clk     0 3f
cfanout clk     0 {cw_ck_fanout}

xdivider clk rst_n ctl_clk VDD 0 div8
cbridge  ctl_clk 0 {cw_ctl}

* -----------------------------------------------------------------------------
* Runs at 533 and 400 MHz
* -----------------------------------------------------------------------------

* The 400 MHz run stops after 41 cycles, which leaves both inner stage clocks
* and ctl_clk high through the stop. Its first ctl_clk rise after the restart
* then comes at the eighth clock edge instead of the first.
.control
set num_threads=1

foreach rate 533 400
  if $rate = 533
    set suffix = ""
    let period = 1.875e-9
    let cycles = 40
    let first = 1
  else
    set suffix = "_$rate"
    let period = 2.5e-9
    let cycles = 41
    let first = 8
    alterparam period = 2.5n
    alterparam cycles = 41
    reset
  end
  let release = 3e-9
  let restart = 5e-9 + cycles*period + 200e-9
  let finish = restart + 24*period
  tran 5p $&finish 0 20p

  let level = v(vdd)[0]
  let half = level/2

  * count from reset
  meas tran clk1  when v(clk)=$&half rise=1  td=$&release > /dev/null
  meas tran clk2  when v(clk)=$&half rise=2  td=$&release > /dev/null
  meas tran clk5  when v(clk)=$&half rise=5  td=$&release > /dev/null
  meas tran clk6  when v(clk)=$&half rise=6  td=$&release > /dev/null
  meas tran clk9  when v(clk)=$&half rise=9  td=$&release > /dev/null
  meas tran clk10 when v(clk)=$&half rise=10 td=$&release > /dev/null
  meas tran clk17 when v(clk)=$&half rise=17 td=$&release > /dev/null
  meas tran ctl_rise1 when v(ctl_clk)=$&half rise=1 td=$&release > /dev/null
  meas tran ctl_fall1 when v(ctl_clk)=$&half fall=1 td=$&release > /dev/null
  meas tran ctl_rise2 when v(ctl_clk)=$&half rise=2 td=$&release > /dev/null
  meas tran ctl_fall2 when v(ctl_clk)=$&half fall=2 td=$&release > /dev/null
  meas tran ctl_rise3 when v(ctl_clk)=$&half rise=3 td=$&release > /dev/null
  let count_ok = (ctl_rise1 gt clk1) and (ctl_rise1 lt clk2) and (ctl_fall1 gt clk5) and (ctl_fall1 lt clk6) and (ctl_rise2 gt clk9) and (ctl_rise2 lt clk10)
  let period_ratio = 8*(ctl_rise3 - ctl_rise2)/(clk17 - clk9)
  let duty = (ctl_fall2 - ctl_rise2)/(ctl_rise3 - ctl_rise2)
  let delay_ps = (ctl_rise2 - clk9)*1e12

  * levels while stopped
  let quiet = restart - 195e-9
  let window = restart - 1e-9
  meas tran ctl_high max v(ctl_clk) from=$&quiet to=$&window > /dev/null
  meas tran ctl_low  min v(ctl_clk) from=$&quiet to=$&window > /dev/null
  let stopped_level_ok = (ctl_high lt 0.1) or (ctl_low gt level - 0.1)
  let stopped_nodes_ok = 1
  foreach node latch1 dynamic1 state1 half latch2 dynamic2 state2 quarter latch3 dynamic3 state3
    meas tran node_level find v(xdivider.$node) at=$&window > /dev/null
    let stopped_nodes_ok = stopped_nodes_ok and ((node_level lt 0.1) or (node_level gt level - 0.1))
  end

  * count after the stop
  let second = first + 1
  let next = first + 8
  let after = first + 9
  meas tran rclk_first  when v(clk)=$&half rise=$&first  td=$&window > /dev/null
  meas tran rclk_second when v(clk)=$&half rise=$&second td=$&window > /dev/null
  meas tran rclk_next   when v(clk)=$&half rise=$&next   td=$&window > /dev/null
  meas tran rclk_after  when v(clk)=$&half rise=$&after  td=$&window > /dev/null
  meas tran rctl_rise1 when v(ctl_clk)=$&half rise=1 td=$&window > /dev/null
  meas tran rctl_rise2 when v(ctl_clk)=$&half rise=2 td=$&window > /dev/null
  let restart_count_ok = (rctl_rise1 gt rclk_first) and (rctl_rise1 lt rclk_second) and (rctl_rise2 gt rclk_next) and (rctl_rise2 lt rclk_after)
  let restart_ratio = 8*(rctl_rise2 - rctl_rise1)/(rclk_next - rclk_first)

  echo "period_ratio$suffix = $&period_ratio"
  echo "duty$suffix = $&duty"
  echo "clk_to_ctl_ps$suffix = $&delay_ps"
  echo "count_ok$suffix = $&count_ok"
  echo "restart_ratio$suffix = $&restart_ratio"
  echo "restart_count_ok$suffix = $&restart_count_ok"
  echo "stopped_level_ok$suffix = $&stopped_level_ok"
  echo "stopped_nodes_ok$suffix = $&stopped_nodes_ok"
end
rusage all
.endc

.end
