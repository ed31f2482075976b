* ============================================================================
* obuf.sp   Behavioural output buffer, true and complement
* ============================================================================

* The delay unit's OSDI model with its code pins unread. It needs
* build/model/dly_unit.osdi loaded before the netlist is read. The model
* bench passes the delay measured on the transistor buffer.

.subckt obuf in out outb VDD VSS delay=120p
Nbuffer     in out tap
+           VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS
+           VSS VSS VSS VSS VSS
+           VDD VSS obuf_rc
Bcomplement outb VSS V = V(VDD, VSS) - V(out, VSS)
.model obuf_rc dly_unit (d0={delay} s=0 L=0 coded=0)
.ends
