* ============================================================================
* dly_unit.sp   Behavioural delay unit on the OSDI model
* ============================================================================

* Needs build/model/dly_unit.osdi loaded before the netlist is read, by
* pre_osdi in the deck's .control block or an osdi line in .spiceinit.
* Fitted values of d0, s and L can be passed on each instance.
* Bound the time step to about 1 ps where the delay matters to 1 ps. With 50
* steps a cycle, four units at 533 MHz came out 21 ps slow.

.subckt dly_unit in out tap t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 f0 f1 f2 f3 f4 VDD VSS
+ d0=180p s=75p L=3.9p
Nunit in out tap t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 f0 f1 f2 f3 f4 VDD VSS unit_rc
.model unit_rc dly_unit (d0={d0} s={s} L={L})
.ends
