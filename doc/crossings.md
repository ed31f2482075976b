# Crossings

The locked corners pair each process end with one end of the supply and
temperature ranges: ss at 1.71 V and 125 C with res and cap high and the
wiring at 1.225 times nominal, ff at 1.89 V and -40 C with res and cap low
and the wiring at 0.899. Each block's shortest bench was also run once,
outside CI, at the crossings of those ranges that no locked corner reaches.
The rows were judged by `signoff sim` at each crossing.

## 1 Crossings

The crossings are corners of `benches/crossings.toml`, which includes the
loop's configuration and adds them. They are listed in the table below.
wire_cap scales the drawn unit's extracted capacitance and every wire
estimate, and follows the passives' corner.

| Corner     | Process | Supply (V) | Temperature (C) | res and cap | wire_cap | Crossing                        |
|------------|---------|------------|-----------------|-------------|----------|---------------------------------|
| ss_cold    | ss      | 1.71       | -40             | high        | 1.225    | slow and cold                   |
| ff_hot     | ff      | 1.89       | 125             | low         | 0.899    | fast and hot                    |
| ff_hot_low | ff      | 1.71       | 125             | low         | 0.899    | fast and hot at low supply      |
| ss_rc_low  | ss      | 1.71       | 125             | low         | 0.899    | slow transistors, fast passives |
| ff_rc_high | ff      | 1.89       | -40             | high        | 1.225    | fast transistors, slow passives |

The unit and jitter rows already run at ss and ff at both ends of the
temperature range, so at ss_cold and ff_hot they repeat those runs and gave
the same figures. Every other row ran at ss_cold and ff_hot for the first
time. `make crossings` runs each crossing at its own temperature, because
the unit and jitter rows would otherwise sweep both.

## 2 Benches

Each block is covered by the benches in the table below. The controller
logic has no corner and is not run.

| Block    | Bench        | Rows                                        | Chosen because |
|----------|--------------|---------------------------------------------|----------------|
| dly_unit | unit         | lock range, fine range and step, edge balance | the only bench of the unit's own rows |
| dly_unit | coarse_step  | coarse_step_quiet                           | short, and the only check of a coarse step on an idle unit |
| ckrx, obuf, pd | pd_offset | pd_midpoint                             | the shortest bench holding both receivers, both obufs and the detector |
| rt_ff    | retime       | retime_settle, retime_quiet, retime_upd_ok  | the flop's timing rows, on a short deck |
| rt_ff    | retime_reset | reset_restart                               | the reset from every flop at 1, with a unit |
| div8     | div8         | divide_by_eight                             | the divider behind its receivers |
| strobe path | burst     | burst_first_edge                            | the fine loads creep while dqs idles, which leakage moves |
| strobe path | jitter    | supply_jitter                               | supply sensitivity at the slow crossings |

The loop, model, mismatch and power benches were not run, and neither was
upd_ok_fall, whose 21 offsets cost several times the retime bench. The
extracted unit was used wherever a bench holds the unit, and the other
blocks are schematics, because only the unit is drawn.

## 3 Passive devices

No circuit of the design holds a kit resistor or capacitor. The blocks use
nfet_01v8, nfet_01v8_lvt, pfet_01v8 and pfet_01v8_lvt alone, and the fine
loads are MOS capacitors. The passives are the drawn unit's extracted
capacitance and the wire estimates between blocks (`circuits/wires.sp`),
which the kit's res and cap settings never reach, so each corner scales
them by its wire_cap. Magic's ngspice(hrhc) and ngspice(lrlc) styles give
the drawn unit 1.225 and 0.899 times its nominal signal capacitance (`make
extract-corners`). ss_rc_low and ff_rc_high therefore differ from ss and ff
in their wiring alone, and give figures of their own.

## 4 Results

The figures and verdicts of every row at each crossing are given in the
table below. A missed row is marked "missed", and every other row was met.
Every unit sits in the core's loads (the unit bench's fixture and the
core's wire estimates).

| Row               | Limit         | Unit         | Bench        | ss_cold        | ff_hot        | ff_hot_low    | ss_rc_low       | ff_rc_high     |
|-------------------|---------------|--------------|--------------|----------------|---------------|---------------|-----------------|----------------|
| lock_range_low    | at most 440   | ps           | unit         | 484.3 missed   | 315.9         | 353.2         | 473.6 missed    | 301.4          |
| lock_range_high   | at least 660  | ps           | unit         | 2157           | 1366          | 1532          | 2103            | 1302           |
| lock_range_overlap| at least 1    | coarse steps | unit         | -0.308 missed  | 1.451         | 0.8904 missed | -0.2501 missed  | 1.679          |
| fine_overlap      | at least 1.25 | ratio        | unit         | 1.164 missed   | 1.595         | 1.496         | 1.391           | 1.333          |
| fine_monotonic    | at least 0    | ps           | unit         | 4.33           | 3.667         | 3.979         | 4.507           | 2.67           |
| edge_balance      | at most 5     | ps           | unit         | 17.29 missed   | 6.493 missed  | 5.43 missed   | 17.86 missed    | 12.64 missed   |
| coarse_step_quiet | at most 0.2   | V            | coarse_step  | 2.35e-07       | 2.04e-04      | 1.49e-04      | 3.31e-06        | 3.94e-07       |
| pd_midpoint       | -5 to 5       | ps           | pd_offset    | -2.83          | 2.05          | 1.07          | -2.64           | 1.27           |
| retime_settle     | at most 250   | ps           | retime       | 241            | 143.8         | 163.8         | 234             | 140.8          |
| retime_quiet      | at most 469   | ps           | retime       | 363.2          | 226.4         | 255           | 350.9           | 226.2          |
| retime_upd_ok     | at least 1    | flag         | retime       | 1              | 1             | 1             | 1               | 1              |
| reset_restart     | at most 4     | input cycles | retime_reset | 1              | 1             | 1             | 1               | 1              |
| divide_by_eight   | 7.99 to 8.01  | ratio        | div8         | 8              | 8             | 8             | 8               | 8              |
| burst_first_edge  | -3 to 3       | ps           | burst        | 2.67           | 0.7414        | 1.042         | 3.059 missed    | 0.5873         |
| supply_jitter     | at most 25    | ps           | jitter       | 31.08 missed   | 15.39         | 20.33         | 26.29 missed    | 16.85          |

The unit figures behind the misses are given in the next table, each on the
worse edge where the bench prints one.

| Figure                        | Unit  | ss_cold | ff_hot | ff_hot_low | ss_rc_low | ff_rc_high |
|-------------------------------|-------|---------|--------|------------|-----------|------------|
| minimum delay, rising         | ps    | 484.3   | 315.0  | 350.8      | 466.9     | 301.4      |
| minimum delay, falling        | ps    | 473.8   | 315.9  | 353.2      | 473.6     | 296.9      |
| coarse step, rising           | ps    | 143.9   | 85.57  | 96.87      | 135.1     | 82.58      |
| coarse step, falling          | ps    | 143.5   | 85.51  | 97.49      | 134.4     | 82.76      |
| supply sensitivity            | ps/mV | 0.6396  | 0.3431 | 0.4405     | 0.4997    | 0.4308     |
| carry step K allowed          | codes | 22      | 16     | 17         | 18        | 20         |

## 5 Misses

Every miss lies in the delay unit's range, fine range and edge balance, its
supply jitter, or the strobe's first edge after idle, and the unit's
redesign for the slow corner is still open. No other block missed a row or
stopped working at any crossing, so nothing was mended.

At ss_cold and ff_hot the misses are the ss rows at -40 C and the ff rows at
125 C, which the configuration already runs, and they stand in the pending
list under those rows. The misses at ff_hot_low, ss_rc_low and ff_rc_high,
which no configured corner reaches, are listed in the pending list under
their own keys. With its wiring at 0.899, ss_rc_low gains about 50 ps of
the minimum and 14 ps of the coarse step on ss, and still misses 440 ps by
34 ps. ff_rc_high, with its wiring at 1.225, has the smallest fine step of
any run (2.67 ps) and an edge balance of 12.64 ps.

At ff_hot the carry step that the unit bench allows is 16, one below the
controller's reset value of 17. fine_monotonic, which takes the carry codes
at K = 17, is still met there (3.667 ps).

The pd_offset bench holds no wire estimate on the detector's inputs, which
the core loads with 33.2 fF each (`circuits/wires.sp`), so its figures are
those of the earlier run.

## 6 Run

The figures come from one run of `make crossings` on commit 8fafac5, in a
clean work tree of its own, with `signoff run` of both configurations
running beside it on the same 8 cores. It ran the eight benches of section 2
at each crossing through `signoff sim -j 3`, one crossing after the other,
and left each crossing's runs, `spec/table.md` and `spec/values.csv` under
build/crossings. It took 2,167 s of wall time and 56 minutes of CPU (55.7
user). It exited non-zero, as every bench target does while a row that it
feeds is missed.

Earlier runs, on commit 379c540 and on a fresh clone of 743d1d5, were made
at nominal wiring with the unit in the light fixture of that time; their
figures are replaced by the table above.
