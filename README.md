# carryoverdll

carryoverdll is a master/slave delay-locked loop for the read path of a DDR3
PHY on SKY130 (sky130A) at 1.8 V ±5 % and -40 to 125 C. A master line of four
identical delay units locks to one period of the 400 to 533 MHz controller
clock, and a fifth, identical unit delays the read strobe (dqs) by a quarter
cycle. A SystemVerilog controller clocked at one eighth of the input clock
searches, tracks and holds the codes. In self-refresh the clock stops and the
codes stay in the controller's powered flops and in the static retiming
flops, and on exit tracking resumes from them instead of searching again.

## 1 Block diagram

```
 ck ─►[ckrx]─┬─►[ckrx]──►[unit1]►[unit2]►[unit3]►[unit4]──►[obuf]──►[pd d, db]─┐
             │             ▲        ▲        ▲        ▲   (each tap clocks its    │
             │          [retime] [retime] [retime] [retime]   unit's retime)     │ pd_q
             ├─►[ckrx]──►[obuf]──────────────────────────────────►[pd clk]       │
             ├─►[div8]── ctl_clk ──►[ controller (SystemVerilog) ]◄──────────────┘
             └─► slave retime clock                   │ master code, slave code, apply
 dqs ─►[ckrx]──►[ckrx]──►[unit5 slave]──►[obuf]──► dqs90
                            ▲
                         [retime] ◄── upd_ok
```

The reference reaches the detector through a second receiver and an obuf
that match the master path's second receiver and obuf, so at lock the four
units alone equal T.

## 2 Results

RESULTS_TABLE

## 3 Commands

Two commands do everything on a fresh machine, from the project's root:

| Command | What it does |
|---|---|
| `make loop CORNER=tt RATE=533` | the loop bench at one corner (tt, ss or ff) and rate (400 or 533 MHz), with its progress in updates and its figures |
| `make test` | builds everything from source, runs the measurement tests, runs `signoff run` on `signoff/carryoverdll.toml` and prints the pending list |

`make unit CORNER=ss` runs the delay-unit bench alone, and `make logic` the
controller's self-checking bench.

The project needs the sign-off command `signoff`, which is installed on the
machine. It judges every figure against the locked limits. The last line of
`signoff run` is the verdict, and only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed is on the pending list
(`signoff/pending`).
