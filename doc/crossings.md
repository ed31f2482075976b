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
| whole core | loop       | static_phase_error, lock, the loop_transistor rows, model_agreement, fixture_line | the static phase error binds at every crossing, and only the whole transistor core gives it |

The model, mismatch and power benches were not run, and neither was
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
| lock_range_low    | at most 440   | ps           | unit         | 292.9          | 199           | 222.5         | 291.3           | 184.3          |
| lock_range_high   | at least 660  | ps           | unit         | 1616           | 1105          | 1237          | 1640            | 1002           |
| lock_range_overlap| at least 1    | coarse steps | unit         | 1.355          | 3.3           | 2.65          | 1.345           | 3.814          |
| fine_overlap      | at least 1.25 | ratio        | unit         | 1.332          | 1.478         | 1.413         | 1.434           | 1.442          |
| fine_monotonic    | at least 0    | ps           | unit         | 3.05           | 1.948         | 2.344         | 3.78            | 2.011          |
| edge_balance      | at most 5     | ps           | unit         | 4.24           | 2.124         | 4.612         | 4.89            | 1.946          |
| coarse_step_quiet | at most 0.2   | V            | coarse_step  | 1.24e-05       | 9.74e-04      | 8.77e-04      | 4.43e-05        | 1.97e-05       |
| pd_midpoint       | -5 to 5       | ps           | pd_offset    | -3.91          | 1.86          | 0.78          | -3.91           | 1.08           |
| retime_settle     | at most 250   | ps           | retime       | 241.2          | 140.5         | 161.5         | 230.8           | 136.5          |
| retime_quiet      | at most 469   | ps           | retime       | 377.5          | 229.8         | 260.2         | 356.7           | 228.7          |
| retime_upd_ok     | at least 1    | flag         | retime       | 1              | 1             | 1             | 1               | 1              |
| reset_restart     | at most 4     | input cycles | retime_reset | 1              | 1             | 1             | 1               | 1              |
| divide_by_eight   | 7.99 to 8.01  | ratio        | div8         | 8              | 8             | 8             | 8               | 8              |
| burst_first_edge  | -3 to 3       | ps           | burst        | 0.865          | 0.5654        | 0.721         | 1.586           | 0.4648         |
| supply_jitter     | at most 25    | ps           | jitter       | 34.24 missed   | 17.13         | 23.38         | 28.55 missed    | 18.71          |
| static_phase_error| -20 to 20     | ps           | loop         | -5.98          | 4.24          | 4.1           | -0.21           | -5.08          |
| lock              | at least 8    | updates      | loop         | 9              | 9             | 9             | 9               | 9              |
| loop_transistor_sides | at least 4 | samples     | loop         | 5              | 5             | 5             | 5               | 5              |
| loop_transistor_lock | -20 to 20  | ps           | loop         | 4.12           | 8.19          | -4.04         | 11.5            | 1.11           |
| loop_transistor_unit_step | at most 30 | %       | loop         | 10.4           | 8.8           | 6             | 9.6             | 14             |
| loop_transistor_count | 7.99 to 8.01 | ratio     | loop         | 7.999          | 7.9992        | 7.999         | 7.9983          | 7.9995         |
| model_agreement   | at most 20    | %            | loop         | 10.83          | 7.19          | 16.1          | 15.18           | 5.92           |
| fixture_line      | -2 to 2       | ps           | loop         | -1.8           | -1.19         | 1.54          | 1.41            | -0.96          |

The unit figures behind the table are given in the next table, each on the
worse edge where the bench prints one.

| Figure                        | Unit  | ss_cold | ff_hot | ff_hot_low | ss_rc_low | ff_rc_high |
|-------------------------------|-------|---------|--------|------------|-----------|------------|
| minimum delay, rising         | ps    | 292.9   | 199    | 222.5      | 291.3     | 184.3      |
| minimum delay, falling        | ps    | 289.9   | 198.2  | 221.9      | 290.6     | 183.7      |
| coarse step, rising           | ps    | 108.6   | 73.02  | 82.09      | 110.6     | 67.02      |
| coarse step, falling          | ps    | 109.1   | 72.74  | 81.83      | 109.8     | 67.22      |
| supply sensitivity            | ps/mV | 0.6884  | 0.3469 | 0.4467     | 0.527     | 0.4447     |
| carry step K allowed          | codes | 20      | 19     | 19         | 19        | 19         |

## 5 Misses

The only misses are supply_jitter at ss_cold, which is the ss row at
-40 C that the configuration already runs and lists, and at ss_rc_low
(28.55 ps), which no configured corner reaches and which stands in the
pending list under its own key. The loop settles within 6 ps of one period
at every crossing, and every other block works and meets its rows there.
The misses of the first drawn unit at these crossings are gone with the
redesigned unit.

## 6 Run

The figures come from runs on commit d9e4106 in this project's work tree,
through `signoff sim` of `benches/crossings.toml`: the eight benches of
section 2 at each crossing at its own temperature with 8 cores, one
crossing after the other (2,769 s of CPU in the command benches), and the
loop bench at all five crossings together with 6 cores (13,358 s of CPU),
the CI run of d9e4106 running beside it. `make crossings` runs all nine
benches at each crossing in turn.
