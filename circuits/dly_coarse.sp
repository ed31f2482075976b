* ============================================================================
* dly_coarse.sp   Coarse line of twelve delay cells
* ============================================================================
.include dly_cell.sp
.include dly_cell0.sp

.subckt dly_coarse in out t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 VDD VSS

* ----------------------------------------------------------------------------
* Cells
* ----------------------------------------------------------------------------
* Cell 0 drives the fine stage (dly_cell0.sp). Cell 11 always turns the
* edge, so every select pattern returns it. Its forward output f12 is left
* open.
Xcell0   in   f1   r1   out  t0   VDD VSS dly_cell0
Xcell1   f1   f2   r2   r1   t1   VDD VSS dly_cell
Xcell2   f2   f3   r3   r2   t2   VDD VSS dly_cell
Xcell3   f3   f4   r4   r3   t3   VDD VSS dly_cell
Xcell4   f4   f5   r5   r4   t4   VDD VSS dly_cell
Xcell5   f5   f6   r6   r5   t5   VDD VSS dly_cell
Xcell6   f6   f7   r7   r6   t6   VDD VSS dly_cell
Xcell7   f7   f8   r8   r7   t7   VDD VSS dly_cell
Xcell8   f8   f9   r9   r8   t8   VDD VSS dly_cell
Xcell9   f9   f10  r10  r9   t9   VDD VSS dly_cell
Xcell10  f10  f11  r11  r10  t10  VDD VSS dly_cell
Xcell11  f11  f12  VDD  r11  VSS  VDD VSS dly_cell

.ends
