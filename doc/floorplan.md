# Core floorplan

The five delay units are stacked in one column, all in the drawn unit's
orientation: the slave unit at the top, then the ck receivers and the
divider, then master units 1 to 4. Each unit's retime lies in the strip
under the unit, at the unit's bottom edge, which holds the unit's out, tap
and fine code pins. The detector sits beside the column halfway down, and
the controller's standard cells lie to its left. Only the unit is drawn,
at 198.14 by 41.07 um, and the other blocks are sized from their device
counts.

## 1 Placement

The drawn unit has its in pin on metal2 at (41.25, 30.72) um, at the left
end of the coarse line and 10.4 um under the unit's top edge, and its out
and tap pins on metal3 at (73.40, 0) and (78.40, 0). The coarse select pins
t0 to t10 leave at the top edge above their cells (x = 48.59 + 12.33 k),
the fine code pins f0 to f4 at the bottom edge at x = 4.9 to 9.2. The area
left of the coarse line above the fine row (x < 41.2, y > 26.4) is empty, so
a link reaches the in pin from above. Mirroring alternate units would move
the in pin 30.7 um from the facing edge, so every unit keeps the drawn
orientation and each out pin faces the next unit's in pin across one strip.

The blocks are placed as the table gives, with y measured up from the
bottom of unit 4 and x from the column's left edge.

| Block | Position (um) | Size (um) | Placement |
|---|---|---|---|
| dly_unit 4, 3, 2, 1 | x 0, y 0, 55.07, 110.14, 165.21 | 198.14 x 41.07 | drawn, at a pitch of 55.07 um |
| retime 1 to 4 | under each master unit | 225 x 12 | 17 flops at the tile pitch, coarse flops under their cells, fine flops at the left, clock stage under the tap |
| obuf (line) | x 16 to 41, y -29 | 25 x 10 | input where a fifth unit's in pin would be |
| ckrx (line, ck, ref), obuf (ref), div8 | channel above unit 1, y 206 to 232 | two rows, 26 um high | second receiver's output where a unit's out pin would be |
| retime 5 | over the ck channel, under unit 5 | 225 x 12 | clocked from the first ck receiver |
| dly_unit 5 | y 244 | 198.14 x 41.07 | slave unit |
| obuf (slave) | upper row of the ck channel | 25 x 10 | input where the next unit's in pin would be |
| ckrx (dqs, slave) | channel above unit 5 | 12 um high | as the ck receivers |
| pd | x -40 to -20, y 72 to 84 | 20 x 12 | halfway between the two obufs it compares |
| controller | x -190 to -60, y 76 to 206 | 130 x 130 | standard cells, about 600 at 35 % utilisation |

The second receivers, the reference obuf and the slave obuf sit where a
neighbouring unit's pin would be, so unit 1, unit 5 and both obufs see a
unit's input wire and every unit sees the same drive and load.

## 2 Wire capacitance

The capacitance a micron was taken from Magic's extraction of test wires in
the kit's sky130A technology (nominal style): a 100 um wire of minimum width
between two neighbours at minimum spacing, the case of a routing channel.
The table lists it by layer, beside an isolated wire of the same width.

| Layer | Width, spacing (um) | Channel (fF/um) | Isolated (fF/um) |
|---|---|---|---|
| metal2 | 0.14, 0.14 | 0.232 | 0.078 |
| metal3 | 0.30, 0.30 | 0.219 | 0.086 |
| metal4 | 0.30, 0.30 | 0.221 | 0.076 |

The drawn unit's own metal2 tracks agree: its fine code nets, which run
along the 79.3 um fine row at 0.5 um pitch, extract 17.4 to 21.8 fF, about
0.25 fF/um with their gate contacts.

## 3 Wires

Each wire between blocks is a parameter of circuits/wires.sp, scaled by the
corner's wire_cap. The table gives every wire at the nominal wiring.

| Wire | From | To | Length (um) | Layer | fF/um | Estimate (fF) |
|---|---|---|---|---|---|---|
| cw_link | unit out | next unit's in, or an obuf's | 57.8 | metal3 24.4, metal2 33.4 | 0.219, 0.232 | 13.1 |
| cw_rx | second receiver | unit 1, unit 5 or the reference obuf | 57.8 | as cw_link | 0.219, 0.232 | 13.1 |
| cw_dqs_r | first dqs receiver | second dqs receiver | 12 | metal2 | 0.232 | 2.8 |
| cw_ck_fanout | first ck receiver | second receivers, div8, retime 5's clock stage | 100 | metal2 | 0.232 | 23.2 |
| cw_tap | unit tap | its retime's clock stage | 4 | metal3 | 0.219 | 0.9 |
| cw_pd | reference obuf (each output) | pd clk, clk_b | 149 | metal3 134, metal2 15 | 0.219, 0.232 | 32.8 |
| cw_pd | line obuf (each output) | pd d, db | 149 | metal3 103, metal2 46 | 0.219, 0.232 | 33.2 |
| cw_ctl | div8 | controller clock | 80 | metal2 | 0.232 | 18.6 |
| cw_pdq | pd q | controller | 25 | metal2 | 0.232 | 5.8 |
| cw_code | coarse code flop | select pin over the unit | 48 | metal4 | 0.221 | 10.6 |
| cw_rt_clk | retime clock stage | 17 flop clock pins | 233 | metal2 | 0.232 | 54.1 |
| cw_rt_update | upd_ok flop | load gate | 12 | metal2 | 0.232 | 2.8 |
| cw_rt_load | load gate | enable buffer | 12 | metal2 | 0.232 | 2.8 |
| cw_rt_enable | enable buffer | 16 code flop enables | 213 | metal2 | 0.232 | 49.4 |

A link leaves the out pin on metal3 across the retime strip, runs along the
channel on metal2 to x = 40.6 um and drops on metal3 through the next
unit's empty corner to its in pin. The four detector inputs are matched, and
cw_pd takes the larger of the two routes. The fine code wires are shorter
than the coarse ones (at most 33 um), so cw_code holds the coarse wire.
Wiring inside the drawn unit is held by its extraction and carries no
estimate.
