retime reset start-up of a delay unit clocked by its own tap
* ============================================================================
* retime_reset.sp   Unit start-up from an all-ones retime state
* ============================================================================
.include ../circuits/retime.sp
.option method=trap

* ----------------------------------------------------------------------------
* Timing
* ----------------------------------------------------------------------------
.param period      = 1.876n
.param start       = 1n
.param reset_start = {start + 4*period}
.param reset_width = 2n

* ----------------------------------------------------------------------------
* Source driver
* ----------------------------------------------------------------------------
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

Vclock clock_source 0 pulse(0 {vdd} {start} 60p 60p {period/2 - 60p} {period})
Vreset reset_source 0 pwl(0 {vdd} {reset_start} {vdd} {reset_start + 100p} 0
+                        {reset_start + reset_width} 0 {reset_start + reset_width + 100p} {vdd})

Xclock_driver clock_source in    vdd 0 driver
Xreset_driver reset_source rst_n vdd 0 driver

* ----------------------------------------------------------------------------
* Unit and its retime
* ----------------------------------------------------------------------------
* The code inputs hold all ones with apply low, so only rst_n can clear
* the register.
Xunit   in out tap t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 f0 f1 f2 f3 f4 vdd 0 dly_unit
Xretime vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd 0 vdd tap rst_n
+       t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 f0 f1 f2 f3 f4 clk_local enable vdd 0 retime

* next unit input, two NAND2 inputs plus wire
Cnext out 0 3f
Cw_next out 0 {cw_link}

* ----------------------------------------------------------------------------
* Power-up state: every flop holds 1
* ----------------------------------------------------------------------------
.ic v(xretime.xbit0.master)={vdd} v(xretime.xbit0.master_b)=0 v(xretime.xbit0.slave_b)=0 v(t0)={vdd}
.ic v(xretime.xbit1.master)={vdd} v(xretime.xbit1.master_b)=0 v(xretime.xbit1.slave_b)=0 v(t1)={vdd}
.ic v(xretime.xbit2.master)={vdd} v(xretime.xbit2.master_b)=0 v(xretime.xbit2.slave_b)=0 v(t2)={vdd}
.ic v(xretime.xbit3.master)={vdd} v(xretime.xbit3.master_b)=0 v(xretime.xbit3.slave_b)=0 v(t3)={vdd}
.ic v(xretime.xbit4.master)={vdd} v(xretime.xbit4.master_b)=0 v(xretime.xbit4.slave_b)=0 v(t4)={vdd}
.ic v(xretime.xbit5.master)={vdd} v(xretime.xbit5.master_b)=0 v(xretime.xbit5.slave_b)=0 v(t5)={vdd}
.ic v(xretime.xbit6.master)={vdd} v(xretime.xbit6.master_b)=0 v(xretime.xbit6.slave_b)=0 v(t6)={vdd}
.ic v(xretime.xbit7.master)={vdd} v(xretime.xbit7.master_b)=0 v(xretime.xbit7.slave_b)=0 v(t7)={vdd}
.ic v(xretime.xbit8.master)={vdd} v(xretime.xbit8.master_b)=0 v(xretime.xbit8.slave_b)=0 v(t8)={vdd}
.ic v(xretime.xbit9.master)={vdd} v(xretime.xbit9.master_b)=0 v(xretime.xbit9.slave_b)=0 v(t9)={vdd}
.ic v(xretime.xbit10.master)={vdd} v(xretime.xbit10.master_b)=0 v(xretime.xbit10.slave_b)=0 v(t10)={vdd}
.ic v(xretime.xbit11.master)={vdd} v(xretime.xbit11.master_b)=0 v(xretime.xbit11.slave_b)=0 v(f0)={vdd}
.ic v(xretime.xbit12.master)={vdd} v(xretime.xbit12.master_b)=0 v(xretime.xbit12.slave_b)=0 v(f1)={vdd}
.ic v(xretime.xbit13.master)={vdd} v(xretime.xbit13.master_b)=0 v(xretime.xbit13.slave_b)=0 v(f2)={vdd}
.ic v(xretime.xbit14.master)={vdd} v(xretime.xbit14.master_b)=0 v(xretime.xbit14.slave_b)=0 v(f3)={vdd}
.ic v(xretime.xbit15.master)={vdd} v(xretime.xbit15.master_b)=0 v(xretime.xbit15.slave_b)=0 v(f4)={vdd}
.ic v(xretime.xsync.master)={vdd} v(xretime.xsync.master_b)=0 v(xretime.xsync.slave_b)=0 v(xretime.load)={vdd}
.ic v(xretime.xupdate.master)={vdd} v(xretime.xupdate.master_b)=0 v(xretime.xupdate.slave_b)=0 v(xretime.upd_ok_q)={vdd}
.ic v(enable)={vdd}

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------
.control
set num_threads=1
tran 10p 26n

let supply = v(vdd)[0]
let half   = 0.5*supply
let failed = 0

let cycle    = -1
let released = -1
let toggled  = -1
meas tran cycle trig v(in) val=$&half rise=1 targ v(in) val=$&half rise=2
meas tran released when v(rst_n)=$&half rise=1
meas tran toggled when v(out)=$&half cross=1 td=$&released
if cycle < 0
  let failed = 1
end
if released < 0
  let failed = 1
end
if toggled < 0
  let failed = 1
end

* every code bit low four cycles after release
let cleared  = 1
let check_at = released + 4*cycle
foreach bit t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 f0 f1 f2 f3 f4
  let level = -1
  meas tran level find v($bit) at=$&check_at
  if level < -0.5
    let failed = 1
  end
  if level > 0.1*supply
    let cleared = 0
  end
end

if failed = 0
  let cycles = ceil((toggled - released)/cycle)
  echo "run_cycles = $&cycles"
  echo "cleared_ok = $&cleared"
else
  echo "Error: a reset measurement found no crossing"
end
rusage all
.endc

.end
