* ============================================================================
* wires.sp        Wire estimates between blocks, scaled by wire_cap
* ============================================================================
* wire_cap comes from the corner header. The kit's cap setting never reaches
* these, so every estimate carries the corner's factor itself. Lengths and
* layers follow the core's floorplan, at 0.232 fF/um on metal2 and 0.219 on
* metal3.

* receivers and clock fan-out
.param cw_ck_fanout = {160e-15 * wire_cap}   ; 720 um: first ck receiver to its four loads, two equal branches
.param cw_rx        = {9.0e-15 * wire_cap}   ; 41 um: second receiver to unit 1, unit 5 or obuf, a link's route
.param cw_dqs_r     = {2.8e-15 * wire_cap}   ; 12 um: first dqs receiver to the second

* lines
.param cw_link      = {9.0e-15 * wire_cap}   ; 41 um: unit out to the next unit's in, or to an obuf
.param cw_tap       = {0.9e-15 * wire_cap}   ; 4 um: tap to its retime clock stage

* detector and controller
.param cw_pd        = {3.5e-15 * wire_cap}   ; 15 um: obuf to detector beside it, all four matched
.param cw_ctl       = {31.0e-15 * wire_cap}  ; 141 um: divider to controller
.param cw_pdq       = {78e-15 * wire_cap}    ; 358 um: detector's output driver to controller

* retime block
.param cw_code      = {7.2e-15 * wire_cap}   ; 31 um: code flop to its code pin, the longest (fine)
.param cw_rt_clk    = {75.2e-15 * wire_cap}  ; 329 um: clock along the 18 flops
.param cw_rt_update = {2.8e-15 * wire_cap}   ; 12 um: upd_ok flop to the load and enable gates
.param cw_rt_load   = {2.6e-15 * wire_cap}   ; 12 um: sync flop to the enable gate
.param cw_rt_enable = {71.7e-15 * wire_cap}  ; 314 um: enable along the 16 code flops

* receiver code flops
.param cw_rx_tap    = {2.3e-15 * wire_cap}   ; 10 um: retime clock or enable to the buffer
.param cw_rx_clock  = {15.0e-15 * wire_cap}  ; 68 um: retime clock along the five flops
.param cw_rx_enable = {15.0e-15 * wire_cap}  ; 68 um: retime enable along the five flops
