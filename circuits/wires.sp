* ============================================================================
* wires.sp        Wire estimates between blocks, scaled by wire_cap
* ============================================================================
* wire_cap comes from the corner header. The kit's cap setting never reaches
* these, so every estimate carries the corner's factor itself.

* receivers and clock fan-out
.param cw_ck_fanout = {8e-15 * wire_cap}   ; 50 um: first ck receiver to its three loads
.param cw_rx        = {3e-15 * wire_cap}   ; 20 um: receiver to receiver, unit 1, unit 5 or obuf

* lines
.param cw_link      = {3e-15 * wire_cap}   ; 20 um: unit to unit, unit to obuf
.param cw_tap       = {3e-15 * wire_cap}   ; 20 um: tap to its retime clock stage

* detector and controller
.param cw_pd        = {8e-15 * wire_cap}   ; 50 um: obuf to detector
.param cw_ctl       = {10e-15 * wire_cap}  ; 60 um: divider to controller
.param cw_pdq       = {5e-15 * wire_cap}   ; 30 um: detector to controller

* retime block
.param cw_code      = {5e-15 * wire_cap}   ; 40 um: code flop to its unit's select
.param cw_rt_clk    = {12e-15 * wire_cap}  ; 100 um: clock along the 17 flops
.param cw_rt_update = {3e-15 * wire_cap}   ; 20 um: upd_ok flop to the load gate
.param cw_rt_load   = {3e-15 * wire_cap}   ; 20 um: load gate to the enable buffer
.param cw_rt_enable = {12e-15 * wire_cap}  ; 100 um: enable along the 16 code flops
