retime clock-to-code settling, load edge and upd_ok gating
* ============================================================================
* retime.sp   Retime settling, load edge and upd_ok gating
* ============================================================================
.include ../circuits/retime.sp
.option method=trap

* ----------------------------------------------------------------------------
* Timing
* ----------------------------------------------------------------------------
.param period = 1.876n
.param start  = 1n
.param edge   = 100p
.param apply1 = {start + 3.5*period}
.param apply2 = {apply1 + 11*period}
.param apply3 = {apply1 + 22*period}
.param apply4 = {apply1 + 33*period}

* ----------------------------------------------------------------------------
* Source driver
* ----------------------------------------------------------------------------
* The second stage has the size of a unit's tap inverter, so clk sees the
* edge of a real tap.
.subckt driver in out VDD VSS
XMN1 mid in  VSS VSS sky130_fd_pr__nfet_01v8     W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP1 mid in  VDD VDD sky130_fd_pr__pfet_01v8     W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN2 out mid VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP2 out mid VDD VDD sky130_fd_pr__pfet_01v8     W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
.ends

* ----------------------------------------------------------------------------
* Supply and sources
* ----------------------------------------------------------------------------
Vsupply vdd 0 {vdd}

Vclock  clock_source  0 pulse(0 {vdd} {start} 60p 60p {period/2 - 60p} {period})
Vreset  reset_source  0 pwl(0 0 2.5n 0 {2.5n + edge} {vdd})
Vapply  apply_source  0 pulse(0 {vdd} {apply1} {edge} {edge} {8*period - edge} {11*period})
* upd_ok moves a quarter cycle after a clock edge, clear of the slave
* retime's upd_ok flop sampling it
Vupdate update_source 0 pwl(0 {vdd} {apply3 - 1.25*period} {vdd} {apply3 - 1.25*period + edge} 0
+                           {apply4 - 1.25*period} 0 {apply4 - 1.25*period + edge} {vdd})

* every bit rises at apply1 and falls at apply2, then bits set in 0xA3C9 rise at apply3
Vcode_one  one_source  0 pwl(0 0 {apply1} 0 {apply1 + edge} {vdd} {apply2} {vdd} {apply2 + edge} 0
+                            {apply3} 0 {apply3 + edge} {vdd})
Vcode_zero zero_source 0 pwl(0 0 {apply1} 0 {apply1 + edge} {vdd} {apply2} {vdd} {apply2 + edge} 0)

Xclock_driver  clock_source  clk    vdd 0 driver
Xreset_driver  reset_source  rst_n  vdd 0 driver
Xapply_driver  apply_source  apply  vdd 0 driver
Xupdate_driver update_source upd_ok vdd 0 driver

Xcode0  one_source  d0  vdd 0 driver
Xcode1  zero_source d1  vdd 0 driver
Xcode2  zero_source d2  vdd 0 driver
Xcode3  one_source  d3  vdd 0 driver
Xcode4  zero_source d4  vdd 0 driver
Xcode5  zero_source d5  vdd 0 driver
Xcode6  one_source  d6  vdd 0 driver
Xcode7  one_source  d7  vdd 0 driver
Xcode8  one_source  d8  vdd 0 driver
Xcode9  one_source  d9  vdd 0 driver
Xcode10 zero_source d10 vdd 0 driver
Xcode11 zero_source d11 vdd 0 driver
Xcode12 zero_source d12 vdd 0 driver
Xcode13 one_source  d13 vdd 0 driver
Xcode14 zero_source d14 vdd 0 driver
Xcode15 one_source  d15 vdd 0 driver

* ----------------------------------------------------------------------------
* Block under test
* ----------------------------------------------------------------------------
Xretime d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 apply upd_ok clk rst_n
+       q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 clk_local enable vdd 0 retime
* a second receiver's code flops on its clock and enable, as at units 1 and 4
* and the slave
Xreceiver d11 d12 d13 d14 d15 clk_local enable rst_n r0 r1 r2 r3 r4 vdd 0 rx_code

* ----------------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------------
* gate load of the next stage: a coarse cell select, or both fine switches
Cgate0  q0  0 5f
Cgate1  q1  0 5f
Cgate2  q2  0 5f
Cgate3  q3  0 5f
Cgate4  q4  0 5f
Cgate5  q5  0 5f
Cgate6  q6  0 5f
Cgate7  q7  0 5f
Cgate8  q8  0 5f
Cgate9  q9  0 5f
Cgate10 q10 0 5f
Cgate11 q11 0 1f
Cgate12 q12 0 2f
Cgate13 q13 0 4f
Cgate14 q14 0 8f
Cgate15 q15 0 16.5f
* the receiver's switch gates, as the unit's
Crx0    r0  0 1f
Crx1    r1  0 2f
Crx2    r2  0 4f
Crx3    r3  0 8f
Crx4    r4  0 16.5f
* about 40 um of metal from the register to the unit
Cw0     q0  0 {cw_code}
Cw1     q1  0 {cw_code}
Cw2     q2  0 {cw_code}
Cw3     q3  0 {cw_code}
Cw4     q4  0 {cw_code}
Cw5     q5  0 {cw_code}
Cw6     q6  0 {cw_code}
Cw7     q7  0 {cw_code}
Cw8     q8  0 {cw_code}
Cw9     q9  0 {cw_code}
Cw10    q10 0 {cw_code}
Cw11    q11 0 {cw_code}
Cw12    q12 0 {cw_code}
Cw13    q13 0 {cw_code}
Cw14    q14 0 {cw_code}
Cw15    q15 0 {cw_code}

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------
.control
set num_threads=1
tran 10p 89n

let supply = v(vdd)[0]
let half   = 0.5*supply
let low    = 0.1*supply
let high   = 0.9*supply
let failed = 0

* code load, all bits up then all bits down
let settle_rise = 0
let settle_fall = 0
let cycles_worst = 0
let flop_worst = 0
foreach phase 1 2
  if $phase = 1
    set direction = rise
    let level = high
  else
    set direction = fall
    let level = low
  end

  let apply_at = -1
  meas tran apply_at when v(apply)=$&half rise=$phase
  if apply_at < 0
    let failed = 1
  end

  let first_change = 1
  let last_settled = 0
  foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let changed = -1
    let settled = -1
    meas tran changed when v(q$bit)=$&half $direction=1 td=$&apply_at
    meas tran settled when v(q$bit)=$&level $direction=1 td=$&apply_at
    if changed < 0
      let failed = 1
    end
    if settled < 0
      let failed = 1
    end
    if changed < first_change
      let first_change = changed
    end
    if settled > last_settled
      let last_settled = settled
    end
  end

  * the load edge is the last clock edge before the first output moves
  let cycles = 0
  let load_edge = 0
  foreach count 1 2 3 4
    let clock_at = -1
    meas tran clock_at when v(clk)=$&half rise=$count td=$&apply_at
    if clock_at < 0
      let failed = 1
    end
    if clock_at < first_change
      let cycles = $count
      let load_edge = clock_at
    end
  end

  let local_at = -1
  meas tran local_at when v(clk_local)=$&half rise=1 td=$&load_edge
  if local_at < 0
    let failed = 1
  end

  let settle = (last_settled - load_edge)*1e12
  let flop_settle = (last_settled - local_at)*1e12
  if $phase = 1
    let settle_rise = settle
  else
    let settle_fall = settle
  end
  if flop_settle > flop_worst
    let flop_worst = flop_settle
  end
  if cycles > cycles_worst
    let cycles_worst = cycles
  end
end

* upd_ok low holds the code, upd_ok high loads it
compose pattern values 1 0 0 1 0 0 1 1 1 1 0 0 0 1 0 1
let apply_held = -1
let apply_open = -1
meas tran apply_held when v(apply)=$&half rise=3
meas tran apply_open when v(apply)=$&half rise=4
if apply_held < 0
  let failed = 1
end
if apply_open < 0
  let failed = 1
end
let blocked = 1
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let peak = -1
  let final = -1
  meas tran peak max v(q$bit) from=$&apply_held to=$&apply_open
  meas tran final find v(q$bit) at=88n
  if peak < -0.5
    let failed = 1
  end
  if peak > low
    let blocked = 0
  end
  if abs(final - pattern[$bit]*supply) > low
    let blocked = 0
  end
end

if failed = 0
  let settle_worst = settle_rise
  if settle_fall > settle_worst
    let settle_worst = settle_fall
  end
  echo "settle_rise_ps = $&settle_rise"
  echo "settle_fall_ps = $&settle_fall"
  echo "settle_ps = $&settle_worst"
  echo "flop_settle_ps = $&flop_worst"
  echo "load_cycles = $&cycles_worst"
  echo "blocked_ok = $&blocked"
else
  echo "Error: a retime measurement found no crossing"
end
rusage all
.endc

.end
