* ============================================================================
* unit_fixture.sp   Stimulus and loads of one delay unit
* ============================================================================
* Included by the unit bench and by the model bench's unit table, after the
* corner header, the netlist, dly_cell and dly_drv. The unit input is a
* 533 MHz clock that starts with a falling edge near 0.15 ns. Measure the
* first rising edge at the unit and the falling edge half a period after it
* (rise=1 and fall=2 on both in and out), so each edge follows the other by
* T/2 as in a running clock.

* supplies
Vdd VDD 0 {vdd}
Vss VSS 0 0

* edge source and receiver inverter
Vsrc src 0 pulse(0 {vdd} 100p 80p 80p 0.86n 1.876n)
XRP srcb src VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRN srcb src VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* driver of the preceding unit, then the unit under test
Xprev srcb in tap_prev VDD VSS dly_drv
Xdut in out tap t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 f0 f1 f2 f3 f4 VDD VSS dly_unit

* cell 0 of the following unit
Xnext out next_f VDD next_r VSS VDD VSS dly_cell

* links between units, as in the core
Cwin in VSS {cw_link}
Cwout out VSS {cw_link}

* retime clock loads: one small inverter and its wire on each tap
XTP1 tapb_prev tap_prev VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XTN1 tapb_prev tap_prev VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTP2 tapb tap VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XTN2 tapb tap VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Cwtap_prev tap_prev VSS {cw_tap}
Cwtap tap VSS {cw_tap}

* code levels, set by alter before each run
Vt0 t0 0 0
Vt1 t1 0 0
Vt2 t2 0 0
Vt3 t3 0 0
Vt4 t4 0 0
Vt5 t5 0 0
Vt6 t6 0 0
Vt7 t7 0 0
Vt8 t8 0 0
Vt9 t9 0 0
Vt10 t10 0 0
Vf0 f0 0 0
Vf1 f1 0 0
Vf2 f2 0 0
Vf3 f3 0 0
Vf4 f4 0 0
