* ============================================================================
* wires.sp        Wire estimates between blocks, scaled by wire_cap
* ============================================================================
* wire_cap comes from the corner header. The kit's cap setting never reaches
* these, so every estimate carries the corner's factor itself. Lengths and
* layers follow the core's floorplan, at 0.232 fF/um on metal2, 0.219 on
* metal3 and 0.221 on metal4.

* receivers and clock fan-out
.param cw_ck_fanout = {23.2e-15 * wire_cap}  ; 100 um: first ck receiver to its four loads
.param cw_rx        = {13.1e-15 * wire_cap}  ; 58 um: second receiver to unit 1, unit 5 or obuf, a link's route
.param cw_dqs_r     = {2.8e-15 * wire_cap}   ; 12 um: first dqs receiver to the second

* lines
.param cw_link      = {13.1e-15 * wire_cap}  ; 58 um: unit out to the next unit's in, or to an obuf
.param cw_tap       = {0.9e-15 * wire_cap}   ; 4 um: tap to its retime clock stage

* detector and controller
.param cw_pd        = {33.2e-15 * wire_cap}  ; 149 um: obuf to detector, all four matched
.param cw_ctl       = {18.6e-15 * wire_cap}  ; 80 um: divider to controller
.param cw_pdq       = {5.8e-15 * wire_cap}   ; 25 um: detector to controller

* retime block
.param cw_code      = {10.6e-15 * wire_cap}  ; 48 um: code flop to its select pin, the longest
.param cw_rt_clk    = {54.1e-15 * wire_cap}  ; 233 um: clock along the 17 flops
.param cw_rt_update = {2.8e-15 * wire_cap}   ; 12 um: upd_ok flop to the load gate
.param cw_rt_load   = {2.8e-15 * wire_cap}   ; 12 um: load gate to the enable buffer
.param cw_rt_enable = {49.4e-15 * wire_cap}  ; 213 um: enable along the 16 code flops
