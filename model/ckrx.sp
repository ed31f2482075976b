* ============================================================================
* ckrx.sp   Behavioural clock receiver, fixed delay
* ============================================================================

* The delay unit's OSDI model with its code pins unread. It needs
* build/model/dly_unit.osdi loaded before the netlist is read. The model
* bench passes the delay measured on the transistor receiver.

.subckt ckrx in out VDD VSS delay=40p
Nreceiver in out tap
+         VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS
+         VSS VSS VSS VSS VSS
+         VDD VSS ckrx_rc
.model ckrx_rc dly_unit (d0={delay} s=0 L=0 coded=0)
.ends
