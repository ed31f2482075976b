* ============================================================================
* dly_unit.sp     Delay unit: coarse line, fine stage with the unit output
* ============================================================================
.include dly_coarse.sp
.include dly_fine.sp

.subckt dly_unit in out tap t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 f0 f1 f2 f3 f4 VDD VSS

Xcoarse in   cout t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 VDD VSS dly_coarse
Xfine   cout out  tap f0 f1 f2 f3 f4 VDD VSS dly_fine

.ends
