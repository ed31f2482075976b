# Core floorplan

The five delay units stand in a staircase, all in the drawn unit's
orientation. Each unit sits 52.58 um right of and 88.07 um below the unit
that drives it, so every out pin lies straight above the next unit's in
pin. Master units 1 to 4 run from the top left to the bottom right. The
line's second receiver, the first dqs receiver, the slave obuf and retime
5's clock stage take the place of a unit above unit 1, and the slave unit
sits one step above them, under its second receiver. The detector lies
between the two obufs that it compares, under unit 4's output, and the
reference's second receiver stands right of unit 4. The first ck receiver
and the divider sit between the two second receivers, where two equal
branches reach both. Each unit's retime is split in two.
Its coarse code flops lie in two rows over the unit, at their select pins,
and its fine code flops and clock stage lie in a row under the unit's left
half, at the fine code pins and the tap. Each second receiver's five code
flops lie beside the retime whose clock and enable they take. The
controller lies left of the staircase. Only the unit is drawn, at 92.76 by
62.07 um. The other blocks are sized from their device counts, and the
controller from the flow's routed core.

## 1 Placement

The drawn unit has its in pin on metal2 at (3.67, 46.96) um, at the left
end of the coarse line and 15.1 um under the unit's top edge, and its out
and tap pins on metal3 at (56.25, 0) and (52.60, 0). The coarse select pins
t0 to t10 leave at the top edge (x = 8.305 + 6.83 k), the fine code pins f0
to f4 at the bottom edge at x = 1.25 to 7.2. The strip left of the coarse
line above the fine row (x < 3.6, y > 26.0) is empty, so a link reaches the
in pin from above. In one column every link would also run the 52.58 um
between the out pin and the in pin. The staircase moves each unit right by
that distance instead, and a link becomes a straight drop of 41.1 um.

A retime flop of 28 devices is taken as 13.66 by 12 um, two tiles wide, so
the eleven coarse flops need two rows over the unit. The five odd codes lie
in the row next to the unit, each centred on its pin. The six even codes lie
in the row above, 3 um right of their pins, so their wires run down the
joins between the odd flops and the first 4.5 um of the rows stay clear for
the link from the unit above. The update and sync flops and the load and
enable gates end the two rows past the unit's right edge. The row under the
unit holds the five fine flops, centred on the fine code pins, and the clock
stage under the tap, and it ends beside the next unit's coarse rows.

The blocks are placed as the table gives, with x and y measured from the
lower left corner of unit 4.

| Block | Position (um) | Size (um) | Placement |
|---|---|---|---|
| dly_unit 4, 3, 2, 1 | x 0, -52.58, -105.16, -157.74 and y 0, 88.07, 176.14, 264.21 | 92.76 x 62.07 | drawn, each one step up and left of the next |
| retime 1 to 4, coarse rows | x 4.5 to 100, y 63.07 to 87.07 from the unit's corner | 96 x 24 | odd codes next to the unit, even codes above, update and sync flops and gates at the right |
| retime 1 to 4, fine row | x -30 to 52.5, y -13 to -1 from the unit's corner | 82.5 x 12 | fine flops at the left, clock stage under the tap |
| obuf (line) | x 31.5 to 56.5, y -51 to -41 | 25 x 10 | input where a fifth unit's in pin would be |
| pd | x 60 to 80, y -53 to -41 | 20 x 12 | between the two obufs, 15 um from each output |
| obuf (ref) | x 83.5 to 108.5, y -51 to -41 | 25 x 10 | right of the detector, input a link's route under its receiver |
| ckrx_fine (ref) | x 100 to 190, y 0 to 25 | 90 x 25 | right of unit 4, output 41 um above the reference obuf's input |
| rx_code (ref) | x 100 to 168, y 63 to 75 | 68 x 12 | beside retime 4's gates, at the end of its coarse rows |
| ckrx (ck), div8 | x 10 to 50, y 196 to 216 | 40 x 20 | right of unit 2, the root of the two ck_r branches |
| ckrx_fine (line), ckrx (dqs), obuf (slave), retime 5's clock stage | x -210.3 to -110.3, y 352.3 to 440.4 | 100 x 88 | in the place of a unit above unit 1 |
| rx_code (line) | x -110 to -42, y 352.3 to 364.3 | 68 x 12 | beside retime 1's gates, at the end of its coarse rows |
| dly_unit 5 | x -262.90, y 440.35 | 92.76 x 62.07 | slave unit, one step above the receivers |
| retime 5 and rx_code (slave) | at unit 5 | as the master retimes | clocked from the first ck receiver |
| ckrx_fine (slave) | x -289 to -249, y 528.4 to 540.4, extended over unit 5's coarse rows | 90 x 25 | second receiver's output where a unit's out pin would be |
| controller | x -261.5 to -140.5, y 101 to 222 | 121 x 121 | standard cells, the flow's core of 14,534 um² |

The line and slave receivers' outputs and the line and slave obufs' inputs
sit where a neighbouring unit's out or in pin would be, and the reference
obuf lies a link's route under its receiver. Unit 1, unit 5 and all three
obufs therefore see a unit's input wire, and every unit sees the same drive
and load. The slave's tap drives a clock stage of its own under the tap, as
in a master retime, while retime 5's clock stage sits in the receiver block
beside the line's second receiver.

The first ck receiver feeds the line's and the reference's second
receivers through two branches of 364 um each on metal3, the shorter route
made up by a jog. Their ends differ by one retime clock input (retime 5's,
at the line's end), about 3 fF, which skews them by about 0.2 ps through
the branch's 57 ohm. The divider sits at the root.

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

The drawn unit's own metal2 tracks agree. Its fine code nets, which run
along the 89.4 um fine row at 0.42 um pitch, extract 17.5 to 25.3 fF, 0.20
to 0.28 fF/um with their gate contacts.

## 3 Wires

Each wire between blocks is a parameter of circuits/wires.sp, scaled by the
corner's wire_cap. The table gives every wire at the nominal wiring.

| Wire | From | To | Length (um) | Layer | fF/um | Estimate (fF) |
|---|---|---|---|---|---|---|
| cw_link | unit out | next unit's in, or an obuf's | 41.1 | metal3 | 0.219 | 9.0 |
| cw_rx | second receiver | unit 1, unit 5 or the reference obuf | 41.1 | as cw_link | 0.219 | 9.0 |
| cw_dqs_r | first dqs receiver | second dqs receiver | 12 | metal2 | 0.232 | 2.8 |
| cw_ck_fanout | first ck receiver | second receivers, div8, retime 5's clock stage | 730 | metal3 | 0.219 | 160 |
| cw_tap | unit tap | its retime's clock stage | 4 | metal3 | 0.219 | 0.9 |
| cw_pd | reference obuf (each output) | pd clk, clk_b | 15 | metal2 | 0.232 | 3.5 |
| cw_pd | line obuf (each output) | pd d, db | 15 | metal2 | 0.232 | 3.5 |
| cw_ctl | div8 | controller clock | 141 | metal3 130, metal2 11 | 0.219, 0.232 | 31.0 |
| cw_pdq | pd q (its output driver) | controller | 358 | metal3 | 0.219 | 78 |
| cw_code | outermost fine code flop | its code pin under the unit | 31 | metal2 | 0.232 | 7.2 |
| cw_rt_clk | retime clock stage | 18 flop clock pins | 329 | metal2 241, metal3 88 | 0.232, 0.219 | 75.2 |
| cw_rt_update | upd_ok flop | load and enable gates | 12 | metal2 | 0.232 | 2.8 |
| cw_rt_load | sync flop | enable gate | 12 | metal3 | 0.219 | 2.6 |
| cw_rt_enable | enable buffer | 16 code flop enables | 314 | metal2 226, metal3 88 | 0.232, 0.219 | 71.7 |
| cw_rx_tap | retime clock or enable | a receiver code block's buffer | 10 | metal2 | 0.232 | 2.3 |
| cw_rx_clock, cw_rx_enable | receiver code block's buffers | its five flops | 68 | metal2 | 0.219 | 15.0 |

A link drops on metal3 from the out pin through the clear end of the next
unit's coarse rows and the empty strip left of its coarse line onto the in
pin. The detector's four inputs run 15 um on metal2 from the obufs beside
it, and its output driver takes pd_q up the core's left side on metal3 to
the controller. The coarse code wires are at most 22 um long, so cw_code
holds the longest fine wire, which also stands for a receiver code flop's
wire to its receiver.

The retime clock runs along the fine row, rises on metal3 1 um left of the
unit's edge to the coarse rows and runs along both of them. The enable takes
the same path back from the gates at the right end of the coarse rows. Both
stay off the unit to keep the retime's switching away from the coarse line.
Wiring inside the drawn unit is held by its extraction and carries no
estimate.
