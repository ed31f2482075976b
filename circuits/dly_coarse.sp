* ============================================================================
* dly_coarse.sp   Coarse line of twelve delay cells
* ============================================================================
.subckt dly_coarse in out t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 VDD VSS

* ----------------------------------------------------------------------------
* Cells
* ----------------------------------------------------------------------------
* Cell 11 always turns the edge, so every select pattern returns it. Its
* forward output f12 is left open.
Xcell0   in   f1   r1   out  t0   VDD VSS dly_cell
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

* ----------------------------------------------------------------------------
* Wire between cells
* ----------------------------------------------------------------------------
* one cell pitch (about 5 um of metal 1) on each forward and return net
CwF1   f1   VSS 0.5f
CwR1   r1   VSS 0.5f
CwF2   f2   VSS 0.5f
CwR2   r2   VSS 0.5f
CwF3   f3   VSS 0.5f
CwR3   r3   VSS 0.5f
CwF4   f4   VSS 0.5f
CwR4   r4   VSS 0.5f
CwF5   f5   VSS 0.5f
CwR5   r5   VSS 0.5f
CwF6   f6   VSS 0.5f
CwR6   r6   VSS 0.5f
CwF7   f7   VSS 0.5f
CwR7   r7   VSS 0.5f
CwF8   f8   VSS 0.5f
CwR8   r8   VSS 0.5f
CwF9   f9   VSS 0.5f
CwR9   r9   VSS 0.5f
CwF10  f10  VSS 0.5f
CwR10  r10  VSS 0.5f
CwF11  f11  VSS 0.5f
CwR11  r11  VSS 0.5f

.ends
