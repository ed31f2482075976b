* ============================================================================
* unit_fixture.sp   Stimulus and loads of one delay unit, as in the core
* ============================================================================
* Included by the unit bench and by the model bench's unit table, after the
* corner header, the netlist, dly_cell0, dly_fine, rt_clock and the
* neighbour parts that benches/lib/unitparts.tcl cuts from the netlist's
* unit. The source is a 533 MHz clock that falls at once, so the unit input
* starts with a falling edge about one unit delay later. Measure the first
* rising edge at the unit and the falling edge half a period after it
* (rise=1 and fall=2 on both in and out), so each edge follows the other by
* T/2 as in a running clock.

* supplies
Vdd VDD 0 {vdd}
Vss VSS 0 0

* edge source
Vsrc src 0 pulse({vdd} 0 0 80p 80p 0.86n 1.876n)

* previous unit, unit under test, next unit
* The previous unit's cell 0 turns the edge into its fine stage, which runs
* at the fine code under test as in the core and gives the unit its real
* input edge. The next unit's cell 0 takes the same select as the
* unit's own.
Xprev src in tap_prev f0 f1 f2 f3 f4 VDD VSS dly_unit_back
Xdut  in out tap t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 f0 f1 f2 f3 f4 VDD VSS dly_unit
Xnext out t0 VDD VSS dly_unit_front

* links, as in the core
Cwin  in  VSS {cw_link}
Cwout out VSS {cw_link}

* retime clock stages and their wires on both taps
Xclock_prev tap_prev clk_prev VDD VSS rt_clock
Xclock      tap      clk      VDD VSS rt_clock
Cwtap_prev  tap_prev VSS {cw_tap}
Cwtap       tap      VSS {cw_tap}
Cwclk_prev  clk_prev VSS {cw_rt_clk}
Cwclk       clk      VSS {cw_rt_clk}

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
