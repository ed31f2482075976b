* ============================================================================
* obuf.sp   Behavioural output buffer, true and complement
* ============================================================================

* The delay unit's OSDI model with every code at zero. It needs
* build/model/dly_unit.osdi loaded before the netlist is read.

.subckt obuf in out outb VDD VSS
Nbuffer     in out tap
+           VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS
+           VSS VSS VSS VSS VSS
+           VDD VSS obuf_rc
Bcomplement outb VSS V = V(VDD, VSS) - V(out, VSS)
.model obuf_rc dly_unit (d0=120p s=0 L=0)
.ends
