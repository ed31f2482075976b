#!/usr/bin/env python3
# =============================================================================
# dll_model.py   Behavioural DLL loop fitted to transistor blocks
# =============================================================================
#
# Runs under signoff as the model bench, or as
#   python3 model/dll_model.py step --rate 533 --coarse C --fine F --error-ps 50
# for the loop bench. The step run prints one line an update,
#   step update N coarse C fine F error_ps X
# where N = 0 is the held code before the first update, C and F are the code
# in force after update N, and X is the line delay less T on the rising edge
# at the unit ports, the mean over the input edges between that update's
# load and the next one. The lines run to lock and end with
#   step lock_update N
# the update at which lock rose. Every figure line ("name = number") goes to
# stdout as well.

import argparse
import concurrent.futures
import math
import os
import re
import resource
import subprocess
import sys
import threading
import time

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def k_reset():
    """The controller's carry step at reset, read from the RTL."""
    path = os.path.join(ROOT, "rtl", "dll_ctrl.sv")
    with open(path) as handle:
        found = re.search(r"K_RESET\s*=\s*5'd(\d+)\s*;", handle.read())
    if not found:
        raise RuntimeError("no K_RESET in %s" % path)
    return int(found.group(1))


K_RESET = k_reset()
OSDI = os.path.join(ROOT, "build", "model", "dly_unit.osdi")
COSIM = os.path.join(ROOT, "build", "cosim", "dll_cosim.so")
COSIM_TOP = os.path.join(ROOT, "rtl", "dll_cosim.sv")
FIXTURE = os.path.join(ROOT, "benches", "unit_fixture.sp")
WIRES = os.path.join(ROOT, "circuits", "wires.sp")
WIRECAP = os.path.join(ROOT, "benches", "lib", "wirecap.tcl")

PERIODS = {400: 2.5e-9, 533: 1.876e-9}
DRIFT_C = 20.0
TEMP_MIDDLE = 42.5
CYCLE_BOUND = 4096
FAILED_STATE = 7
CARRY_BEYOND = 1.5
CARRY_HELD_FINE = {1: 28, -1: 3}
WORKERS = 2

# The specification's static_phase_error limit
STATIC_PHASE_ERROR_MAX = 20e-12

# Edges at the end of each update window that give its line error, because
# the first edges after a load may still pass through the old code
SETTLED_EDGES = 4

# Transistor decks hold their largest step to 10 ps. The behavioural loop
# uses the same bound.
MEASURE_STEP = 10e-12
LOOP_STEP = 10e-12
EDGE = 60e-12


class ModelError(Exception):
    pass


# =============================================================================
# Figures from logs
# =============================================================================

MEASURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\b")
UPDATE = re.compile(r"^\s*update\s+(\d+)\s+state\s+(\d+)\s+coarse\s+(\d+)\s+fine\s+(\d+)\s+pd\s+([01-])\s+lock\s+([01])\s*$")
FAULT = re.compile(r"(?i)(\berror\b|timestep too small|aborted|fatal|segmentation)")


def parse_values(text, names):
    """Named measure results of a log; each must be present once as a number."""
    found = {}
    for line in text.splitlines():
        match = MEASURE.match(line)
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise ModelError("%s printed twice" % match.group(1))
            found[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise ModelError("no value for %s" % ", ".join(missing[:4]))
    return found


def parse_updates(text):
    """Controller decision lines, in order; a garbled one raises."""
    updates = []
    for line in text.splitlines():
        if not re.match(r"^\s*update\s", line):
            continue
        match = UPDATE.match(line)
        if not match:
            raise ModelError("garbled controller line '%s'" % line.strip())
        number, state, coarse, fine, pd, lock = match.groups()
        updates.append({"number": int(number), "state": int(state), "coarse": int(coarse),
                        "fine": int(fine), "pd": pd, "lock": int(lock)})
    numbers = [update["number"] for update in updates]
    if numbers != list(range(1, len(numbers) + 1)):
        raise ModelError("controller lines out of order")
    return updates


def check_log(text, path):
    for line in text.splitlines():
        if FAULT.search(line):
            raise ModelError("ngspice reported a fault: %s (see %s)" % (line.strip(), path))


# =============================================================================
# Fit and counts
# =============================================================================

FINE_CODES = (1, 2, 4, 8, 16, 3, 7, 15, 31)


def fit_unit(coarse_delays, fine_delays, coarse_code):
    """Unit parameters from rising delays at coarse 0..11, fine 0, and at
    coarse_code with the fine codes of FINE_CODES. The fine loads do not add
    exactly (about 10 % less for all five than for each alone), so the bit
    weights are a least-squares fit to single bits and to runs of bits."""
    if len(coarse_delays) != 12:
        raise ModelError("the coarse table needs 12 codes, not %d" % len(coarse_delays))
    for fine in FINE_CODES:
        if fine not in fine_delays:
            raise ModelError("no delay at fine %d" % fine)
    values = list(coarse_delays) + [fine_delays[fine] for fine in FINE_CODES]
    if any(not math.isfinite(value) or value <= 0 for value in values):
        raise ModelError("delays must be positive numbers")
    base = coarse_delays[coarse_code]
    steps = [coarse_delays[k] - coarse_delays[k - 1] for k in range(1, 12)]
    bits = np.array([[(fine >> bit) & 1 for bit in range(5)] for fine in FINE_CODES], dtype=float)
    added = np.array([fine_delays[fine] - base for fine in FINE_CODES])
    weights, _, rank, _ = np.linalg.lstsq(bits, added, rcond=None)
    if rank != 5:
        raise ModelError("the fine codes do not fix all five weights")
    residual = added - bits @ weights
    return {
        "d0": coarse_delays[0],
        "steps": steps,
        "weights": [float(weight) for weight in weights],
        "lsb": (fine_delays[31] - base) / 31.0,
        "step": float(np.mean(steps)),
        "residual": float(np.max(np.abs(residual))),
        "code": coarse_code,
    }


def unit_delay(fit, coarse, fine):
    if not (0 <= coarse <= 11 and 0 <= fine <= 31):
        raise ModelError("code (%s, %s) is outside coarse 0 to 11, fine 0 to 31" % (coarse, fine))
    delay = fit["d0"] + sum(fit["steps"][:coarse])
    for bit in range(5):
        if (fine >> bit) & 1:
            delay += fit["weights"][bit]
    return delay


def carry_code(fit, period, direction):
    """Coarse code from which tracking must carry, in direction +1 (up from
    fine 28) or -1 (down from fine 3). Up takes the largest code below 11
    whose fine range ends at least two line LSBs short of the period, down
    the smallest code above 0 whose fine range starts at least two line LSBs
    over it."""
    margin = 2 * 4 * abs(fit["lsb"])
    if direction > 0:
        for coarse in range(10, -1, -1):
            if 4 * unit_delay(fit, coarse, 31) <= period - margin:
                return coarse
    else:
        for coarse in range(1, 12):
            if 4 * unit_delay(fit, coarse, 0) >= period + margin:
                return coarse
    raise ModelError("no coarse code lies two line LSBs %s the period with a carry %s"
                     % (("short of", "up") if direction > 0 else ("over", "down")))


def carry_shift(fit, period, coarse, direction):
    """Unit shift that puts lock CARRY_BEYOND LSBs past the end of the fine
    range at coarse, in direction."""
    if direction > 0:
        return period / 4 - unit_delay(fit, coarse, 31) - CARRY_BEYOND * fit["lsb"]
    return period / 4 - unit_delay(fit, coarse, 0) + CARRY_BEYOND * fit["lsb"]


def carry_run(fit):
    """Rate, held code, direction and unit shift of the carry run. The held
    code is (coarse, 28) going up or (coarse, 3) going down, as a lock code
    would be, and each unit is moved so that lock lies CARRY_BEYOND LSBs
    beyond that end of the fine range, as after a drift just large enough to
    need the carry. That leaves the longest walk back after it. The up case
    is taken wherever the table allows it, and of the rates the one that
    needs the smaller shift."""
    for direction in (1, -1):
        choices = []
        for rate, period in sorted(PERIODS.items()):
            try:
                coarse = carry_code(fit, period, direction)
            except ModelError:
                continue
            shift = carry_shift(fit, period, coarse, direction)
            choices.append((abs(shift), rate, coarse, shift))
        if choices:
            _, rate, coarse, shift = min(choices)
            return {"rate": rate, "coarse": coarse, "fine": CARRY_HELD_FINE[direction],
                    "direction": direction, "shift": shift}
    raise ModelError("at neither rate does tracking from fine 28 need a carry up or from fine 3 a carry down "
                     "(coarse 0 ends at %.1f ps and coarse 11 starts at %.1f ps a unit)"
                     % (unit_delay(fit, 0, 31) * 1e12, unit_delay(fit, 11, 0) * 1e12))


def inner_temperature(temperature):
    """The corner temperature moved 20 C towards the middle of the range."""
    return temperature + DRIFT_C if temperature < TEMP_MIDDLE else temperature - DRIFT_C


def cycles_between(start, end, period):
    if not (math.isfinite(start) and math.isfinite(end)) or period <= 0:
        raise ModelError("garbled times")
    if end <= start:
        raise ModelError("lock at %.4g s is not after the start at %.4g s" % (end, start))
    return int(math.ceil((end - start) / period - 1e-9))


def worst(counts):
    """Largest count of named runs; every run must have one."""
    if not counts:
        raise ModelError("no runs to take the worst of")
    for name, value in counts.items():
        if not isinstance(value, int) or value <= 0:
            raise ModelError("run %s has no count" % name)
    name = max(counts, key=lambda key: counts[key])
    return name, counts[name]


def locked_line(fit, code):
    """Four units at code, rising edge."""
    return 4 * unit_delay(fit, *code)


def lock_check(name, updates, fit, period, held=None):
    """Lock code, its line delay, the dither line and any failure of one run.
    Lock counts only with the line within the static phase error limit of
    one period, because the coarse ramp can also lock at 2T. The line judged
    is the mean over the two codes of the dither (the lock code and the code
    before it), as in the static phase error. One side of a correct dither
    can lie over 30 ps from T where the fine code crosses a bit boundary
    (fine 3 and 4 at ss, 125 C). held is the code before the first update of
    a resumed run."""
    result = {"code": None, "line": None, "dither": None, "failure": None}
    index = next((k for k, update in enumerate(updates) if update["lock"]), None)
    if index is None:
        if any(update["state"] == FAILED_STATE for update in updates):
            result["failure"] = "%s: the search failed (state %d) with lock never high" % (name, FAILED_STATE)
        else:
            result["failure"] = "%s: no lock within %d cycles" % (name, CYCLE_BOUND)
        return result
    code = (updates[index]["coarse"], updates[index]["fine"])
    before = (updates[index - 1]["coarse"], updates[index - 1]["fine"]) if index else held
    result["code"] = code
    result["line"] = locked_line(fit, code)
    if before is None:
        result["failure"] = "%s: lock at the first update, with no dither" % name
        return result
    result["dither"] = (result["line"] + locked_line(fit, before)) / 2
    if not math.isfinite(result["dither"]) or result["dither"] <= 0:
        raise ModelError("%s: garbled line delay" % name)
    if abs(result["dither"] - period) > STATIC_PHASE_ERROR_MAX:
        result["failure"] = ("%s: lock at coarse %d fine %d with the line at %.1f ps and %.1f ps over the "
                             "dither, %+.1f ps from T, outside +-%.0f ps"
                             % (name, code[0], code[1], result["line"] * 1e12, result["dither"] * 1e12,
                                (result["dither"] - period) * 1e12, STATIC_PHASE_ERROR_MAX * 1e12))
    return result


def judge_lock(name, updates, fit, period, cycles, held=None):
    """lock_check with the run's count, which is the cycle bound for a
    failed run."""
    outcome = lock_check(name, updates, fit, period, held)
    if outcome["failure"] is None and (not isinstance(cycles, int) or not 0 < cycles <= CYCLE_BOUND):
        raise ModelError("%s: lock with no count" % name)
    outcome["name"] = name
    outcome["count"] = CYCLE_BOUND if outcome["failure"] else cycles
    return outcome


def crossings(times, values, level, rising=True):
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.shape != values.shape or times.size < 2:
        raise ModelError("times and values differ in length or are empty")
    before, after = values[:-1], values[1:]
    if rising:
        index = np.nonzero((before < level) & (after >= level))[0]
    else:
        index = np.nonzero((before > level) & (after <= level))[0]
    share = (level - before[index]) / (after[index] - before[index])
    return times[index] + share * (times[index + 1] - times[index])


def line_errors(inputs, outputs, period):
    """(input edge, line delay less T) for each input edge whose output edge
    lies between T/2 and 3T/2 after it."""
    outputs = np.asarray(outputs, dtype=float)
    if not period > 0 or not (np.all(np.isfinite(outputs)) and np.all(np.isfinite(inputs))):
        raise ModelError("garbled edges or period for the line error")
    pairs = []
    for edge in inputs:
        later = outputs[outputs > edge + period / 2]
        if later.size and later[0] < edge + 1.5 * period:
            pairs.append((edge, later[0] - edge - period))
    return pairs


def errors_after_updates(updates, held, apply_times, errors, end):
    """Line error after the held code and after each update: the mean of the
    last SETTLED_EDGES input edges of its window, which runs from its load to
    the next code change, or of every edge of a shorter window."""
    changes = []
    code = held
    for update in updates:
        new = (update["coarse"], update["fine"])
        changes.append(new != code)
        code = new
    if sum(changes) > len(apply_times):
        raise ModelError("%d code changes but %d apply pulses" % (sum(changes), len(apply_times)))
    bounds = [None]
    times = iter(apply_times)
    for changed in changes:
        bounds.append(next(times) if changed else bounds[-1])
    results = []
    for index in range(len(bounds)):
        start = bounds[index]
        stop = end
        for later in bounds[index + 1:]:
            if later is not None and later != start:
                stop = later
                break
        window = [error for edge, error in errors
                  if (start is None or edge > start) and edge < stop]
        if not window:
            raise ModelError("no line edge after update %d" % index)
        results.append(float(np.mean(window[-SETTLED_EDGES:])))
    return results


# =============================================================================
# ngspice
# =============================================================================

class Runner:
    def __init__(self, folder):
        self.folder = folder
        self.cpu = {}
        self.lock = threading.Lock()
        with open(os.path.join(folder, ".spiceinit"), "w") as init:
            init.write("set num_threads=1\nset ngbehavior=hsa\nset norefvalue\n")

    def run(self, name, deck, part):
        path = os.path.join(self.folder, name + ".sp")
        log = os.path.join(self.folder, name + ".log")
        with open(path, "w") as out:
            out.write(deck)
        with open(log, "w") as out:
            process = subprocess.Popen(["ngspice", "-b", path], cwd=self.folder,
                                       stdout=out, stderr=subprocess.STDOUT)
            _, status, usage = os.wait4(process.pid, 0)
            process.returncode = os.waitstatus_to_exitcode(status)
        with self.lock:
            self.cpu[part] = self.cpu.get(part, 0.0) + usage.ru_utime + usage.ru_stime
        with open(log) as inp:
            text = inp.read()
        if process.returncode != 0:
            raise ModelError("ngspice exited with %d on %s (see %s)" % (process.returncode, name, log))
        check_log(text, log)
        return text


# =============================================================================
# Transistor decks
# =============================================================================

def corner_header(folder, header, temperature, nominal):
    """Copy of signoff's header with its .temp line set to temperature."""
    with open(header) as inp:
        text = inp.read()
    lines = re.findall(r"(?im)^\.temp\s+(\S+)\s*$", text)
    if len(lines) != 1 or abs(float(lines[0]) - nominal) > 1e-9:
        raise ModelError("the header must set .temp %g once" % nominal)
    text = re.sub(r"(?im)^\.temp\s+\S+\s*$", ".temp %g" % temperature, text)
    path = os.path.join(folder, "header_%s.spice" % temperature_tag(temperature))
    with open(path, "w") as out:
        out.write(text)
    return path


def temperature_tag(temperature):
    return ("m%d" % -temperature) if temperature < 0 else ("%d" % temperature)


def code_nodes(prefix=""):
    return ["%st%d" % (prefix, k) for k in range(11)] + ["%sf%d" % (prefix, k) for k in range(5)]


def code_bits(coarse, fine):
    if not (0 <= coarse <= 11 and 0 <= fine <= 31):
        raise ModelError("code (%s, %s) is outside coarse 0 to 11, fine 0 to 31" % (coarse, fine))
    return [int(k < coarse) for k in range(11)] + [(fine >> k) & 1 for k in range(5)]


def unit_deck(header, netlist, vdd, codes, title):
    """One unit in the unit bench's fixture, one run a code. The neighbour
    parts are cut from the netlist's unit by the deck library's own script.
    The previous unit runs at coarse 0 and the same fine code, so each run
    lasts that unit's delay longer, estimated as unit_stop estimates."""
    parts = os.path.join(ROOT, "benches", "lib", "unitparts.tcl")
    done = subprocess.run(["tclsh", parts, netlist], capture_output=True, text=True)
    if done.returncode != 0:
        raise ModelError("unit parts: %s" % (done.stderr.strip() or "unitparts.tcl exited %d" % done.returncode))
    half = vdd / 2
    lines = [title, ".include %s" % header, ".include %s" % netlist, ".include %s" % WIRES]
    lines += [".include %s" % os.path.join(ROOT, "circuits", block + ".sp")
              for block in ("dly_cell0", "dly_fine", "rt_clock")]
    lines += [".option method=trap noinit", ".option klu noopiter", done.stdout.rstrip("\n"),
              ".include %s" % FIXTURE, "",
              ".control", "set num_threads=1"]
    for coarse, fine in codes:
        for node, bit in zip(code_nodes(), code_bits(coarse, fine)):
            lines.append("alter v%s dc = %g" % (node, vdd if bit else 0))
        previous = 0.55e-9 + fine * 8e-12
        lines.append("tran 2p %.4g 0 %.4g" % (unit_stop(coarse, fine) + previous, MEASURE_STEP))
        lines.append("meas tran rise_%d_%d trig v(in) val=%g rise=1 targ v(out) val=%g rise=1"
                     % (coarse, fine, half, half))
        lines.append("meas tran fall_%d_%d trig v(in) val=%g fall=2 targ v(out) val=%g fall=2"
                     % (coarse, fine, half, half))
        lines.append("destroy all")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def unit_stop(coarse, fine):
    """Stop time of one code. The measured falling edge enters near 2.1 ns.
    The estimate runs about 20 % over the extracted unit at ss, 125 C, the
    slowest corner, and a run that ends early fails its measure."""
    estimate = 0.55e-9 + coarse * 0.16e-9 + fine * 8e-12
    return 2.2e-9 + 1.15 * estimate


def unit_table(runner, header, netlist, vdd, codes, name):
    text = runner.run(name, unit_deck(header, netlist, vdd, codes, "model bench: " + name), "unit table")
    names = ["%s_%d_%d" % (direction, coarse, fine) for coarse, fine in codes for direction in ("rise", "fall")]
    values = parse_values(text, names)
    return {(coarse, fine): (values["rise_%d_%d" % (coarse, fine)], values["fall_%d_%d" % (coarse, fine)])
            for coarse, fine in codes}


def block_deck(header, netlist, vdd):
    """Receiver and obuf delays in their core loads."""
    half = vdd / 2
    lines = ["model bench: receiver and obuf delays", ".include %s" % header, ".include %s" % netlist,
             ".include %s" % WIRES,
             ".option method=trap noinit", "",
             "Vdd vdd 0 {vdd}",
             "Vsrc src 0 pulse(0 {vdd} 0.3n 60p 60p 0.9n 1.876n)",
             "Rsrc src ck 50",
             "Cpad ck 0 200f",
             "Xrx_ck ck ck_r vdd 0 ckrx",
             "Xrx_line ck_r u1_in 0 0 0 0 0 vdd 0 ckrx_fine",
             "Xrx_ref ck_r ref_in 0 0 0 0 0 vdd 0 ckrx_fine",
             "Xu1 u1_in u1_out u1_tap %s vdd 0 dly_unit" % " ".join(["0"] * 16),
             "Xob_ref ref_in pd_clk pd_clk_b vdd 0 obuf",
             "Xpd pd_clk pd_d pd_db pd_q vdd 0 pd",
             "Vd pd_d 0 0", "Vdb pd_db 0 {vdd}",
             "Cw_ck_r ck_r 0 {cw_ck_fanout}", "Cw_u1 u1_in 0 {cw_rx}", "Cw_ref ref_in 0 {cw_rx}",
             "Cw_pdclk pd_clk 0 {cw_pd}", "Cw_pdclkb pd_clk_b 0 {cw_pd}", "Cw_tap u1_tap 0 {cw_tap}",
             ".control", "set num_threads=1",
             "tran 2p 6n 0 %.4g" % MEASURE_STEP]
    for direction in ("rise", "fall"):
        lines.append("meas tran ckrx_%s trig v(ck_r) val=%g %s=2 targ v(u1_in) val=%g %s=2"
                     % (direction, half, direction, half, direction))
        lines.append("meas tran obuf_%s trig v(ref_in) val=%g %s=2 targ v(pd_clk) val=%g %s=2"
                     % (direction, half, direction, half, direction))
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# Detector decks: data edges 0 and 1 lead by 300 ps and edges 4 and 5 lag,
# so edge 2 is decided after a latched 1 and edge 6 after a latched 0.
PD_PERIOD = 1.875e-9
PD_FIRST = 0.6e-9
PD_PRESET = 300e-12
PD_SHIFTS = [-PD_PRESET, -PD_PRESET, 0, 0, PD_PRESET, PD_PRESET, 0]
PD_SPAN = 40e-12
PD_FINEST = 0.5e-12
PD_RUNS = 16


def pd_pwl(skew, shifts, vdd):
    points = ["0 0"]
    level = 0
    edge = 100e-12
    for k, shift in enumerate(shifts):
        start = PD_FIRST + k * PD_PERIOD
        for time_ in (start + skew + shift, start + skew + PD_PERIOD / 2):
            points.append("%.6e %g" % (time_ - edge / 2, level * vdd))
            level = 1 - level
            points.append("%.6e %g" % (time_ + edge / 2, level * vdd))
    return "pwl(%s)" % " ".join(points)


def pd_deck(header, netlist, vdd, skew):
    half = vdd / 2
    stop = PD_FIRST + 7 * PD_PERIOD + 0.2e-9
    lines = ["model bench: detector at skew %.3f ps" % (skew * 1e12),
             ".include %s" % header, ".include %s" % netlist, ".include %s" % WIRES,
             ".option method=trap noinit", "",
             "Vdd vdd 0 {vdd}",
             "Vclock clock_source 0 %s" % pd_pwl(0, [0] * 7, vdd),
             "Vdata data_source 0 %s" % pd_pwl(skew, PD_SHIFTS, vdd),
             "Rclock clock_source clock_pad 50", "Rdata data_source data_pad 50",
             "Xrx_clock clock_pad clock_r vdd 0 ckrx",
             "Xrx_data data_pad data_r vdd 0 ckrx",
             "Xsecond_clock clock_r clock_in 0 0 0 0 vdd vdd 0 ckrx_fine",
             "Xsecond_data data_r data_in 0 0 0 0 vdd vdd 0 ckrx_fine",
             "Cw_clock_in clock_in 0 {cw_rx}", "Cw_data_in data_in 0 {cw_rx}",
             "Xob_clock clock_in clk clk_b vdd 0 obuf",
             "Xob_data data_in d db vdd 0 obuf",
             "Xpd clk d db q vdd 0 pd",
             "Cq q 0 {cw_pdq}",
             "Xdummy 0 0 clk_b dummy_q vdd 0 pd",
             "Cw_clk clk 0 {cw_pd}", "Cw_d d 0 {cw_pd}", "Cw_db db 0 {cw_pd}", "Cw_clkb clk_b 0 {cw_pd}",
             ".control", "set num_threads=1",
             "tran 2p %.6e 0 %.4g" % (stop, MEASURE_STEP)]
    for k in (1, 2, 5, 6):
        lines.append("meas tran q_edge%d find v(q) at=%.6e" % (k, PD_FIRST + (k + 1) * PD_PERIOD - 0.05e-9))
    for k in (2, 6):
        window = PD_FIRST + k * PD_PERIOD - 0.4e-9
        lines.append("meas tran skew_edge%d trig v(clock_in) val=%g td=%.6e rise=1 targ v(data_in) val=%g td=%.6e rise=1"
                     % (k, half, window, half, window))
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def decision(level, vdd):
    """1 or 0, or "u" for a latch still resolving at the next clock edge:
    the skew then lies in the detector's metastable band."""
    if level > 0.8 * vdd:
        return 1
    if level < 0.2 * vdd:
        return 0
    return "u"


def midpoint(samples):
    """Skew halfway between the last 1 and the first 0; the decisions must
    fall from 1 to 0 as skew grows. The measured skews carry the time
    step's resolution, so a 1 and a 0 may swap within PD_FINEST of the
    change; the midpoint is then the middle of that band. Unresolved
    samples (u) must lie in the band and then mark the midpoint."""
    if len(samples) < 2:
        raise ModelError("a midpoint needs two samples")
    for _, value in samples:
        if value not in (0, 1, "u"):
            raise ModelError("garbled decision %r" % (value,))
    ones = [skew for skew, value in samples if value == 1]
    zeros = [skew for skew, value in samples if value == 0]
    unresolved = [skew for skew, value in samples if value == "u"]
    if not ones or not zeros:
        raise ModelError("no change of decision across the samples")
    last_one, first_zero = max(ones), min(zeros)
    if last_one - first_zero > PD_FINEST:
        raise ModelError("decision 1 at %.4g above a 0 at %.4g" % (last_one, first_zero))
    for skew in unresolved:
        if skew < last_one - PD_FINEST or skew > first_zero + PD_FINEST:
            raise ModelError("unresolved decision at %.4g outside %.4g to %.4g" % (skew, last_one, first_zero))
    if unresolved:
        return sum(unresolved) / len(unresolved), first_zero - last_one
    return (last_one + first_zero) / 2, first_zero - last_one


def pd_midpoint(runner, header, netlist, vdd):
    results = []

    def sample(skew):
        name = "pd_%02d" % len(results)
        text = runner.run(name, pd_deck(header, netlist, vdd, skew), "detector")
        values = parse_values(text, ["q_edge1", "q_edge2", "q_edge5", "q_edge6", "skew_edge2", "skew_edge6"])
        if decision(values["q_edge1"], vdd) != 1 or decision(values["q_edge5"], vdd) != 0:
            raise ModelError("detector not preset by the shifted edges in %s" % name)
        results.append({"skew": skew,
                        "after_one": (values["skew_edge2"], decision(values["q_edge2"], vdd)),
                        "after_zero": (values["skew_edge6"], decision(values["q_edge6"], vdd))})

    sample(-PD_SPAN)
    sample(PD_SPAN)
    for _ in range(PD_RUNS):
        widest = None
        for state in ("after_one", "after_zero"):
            low = max([r["skew"] for r in results if r[state][1] == 1], default=None)
            high = min([r["skew"] for r in results if r[state][1] == 0], default=None)
            if low is None or high is None:
                raise ModelError("the detector gives one decision across +-%g ps" % (PD_SPAN * 1e12))
            # an unresolved sample has found this bracket's midpoint
            if any(r[state][1] == "u" for r in results):
                continue
            if widest is None or high - low > widest[1] - widest[0]:
                widest = (low, high)
        if widest is None or widest[1] - widest[0] < PD_FINEST:
            break
        sample(sum(widest) / 2)
    one, _ = midpoint([r["after_one"] for r in results])
    zero, _ = midpoint([r["after_zero"] for r in results])
    return one, zero


# =============================================================================
# Behavioural loop
# =============================================================================

def check_presets():
    """The cosimulation top must have the bench preset inputs."""
    with open(COSIM_TOP) as inp:
        text = inp.read()
    match = re.search(r"input\s+logic\s*\[(\d+):0\]\s*d_in", text)
    if not match:
        raise ModelError("no d_in vector in %s" % COSIM_TOP)
    if int(match.group(1)) != 29:
        raise ModelError("d_in has %d bits, not the 30 with the preset inputs" % (int(match.group(1)) + 1))


def unit_model_line(fit, name):
    fields = ["d0=%.6g" % fit["d0"]]
    fields += ["s%d=%.6g" % (k + 1, step) for k, step in enumerate(fit["steps"])]
    fields += ["w%d=%.6g" % (k, weight) for k, weight in enumerate(fit["weights"])]
    return ".model %s dly_unit (%s)" % (name, " ".join(fields))


def clock_pwl(period, start, stop):
    points = ["0 0"]
    cycles = int((stop - start) / period) + 1
    for cycle in range(cycles):
        rise = start + cycle * period
        fall = rise + period / 2
        points.append("%.6g 0 %.6g {vdd}" % (rise, rise + EDGE))
        points.append("%.6g {vdd} %.6g 0" % (fall, fall + EDGE))
    return "pwl(%s)" % " ".join(points)


def step_pwl(times, levels):
    points = []
    for time_, level in zip(times, levels):
        points.append("%.6g %s" % (time_, level))
    return "pwl(%s)" % " ".join(points)


def loop_deck(blocks, fit, period, vdd, sequence, held=None, presets=False, waves=False):
    """The loop on behavioural blocks with the controller cosimulated.
    sequence holds the reset release, the standby and preset edges and the
    stop time."""
    lines = ["model bench: behavioural loop",
             ".param vdd=%g" % vdd,
             ".option method=trap noinit"]
    for block in ("ckrx", "obuf", "pd", "div8"):
        lines.append(".include %s" % os.path.join(ROOT, "model", block + ".sp"))
    lines += [".subckt dly_unit in out tap %s VDD VSS" % " ".join(code_nodes()),
              "Nunit in out tap %s VDD VSS fitted_unit" % " ".join(code_nodes()),
              unit_model_line(fit, "fitted_unit"),
              ".ends", "",
              "Vdd vdd 0 {vdd}",
              "Vck ck_source 0 %s" % clock_pwl(period, sequence["clock"], sequence["stop"]),
              "Rck ck_source ck 50",
              "Cpad_ck ck 0 200f",
              "Vrst rst_n 0 %s" % step_pwl([0, sequence["reset"], sequence["reset"] + EDGE], [0, 0, "{vdd}"])]
    if "standby_off" in sequence:
        off = sequence["standby_off"]
        lines.append("Vstandby standby 0 %s" % step_pwl([0, off, off + EDGE], ["{vdd}", "{vdd}", 0]))
    else:
        lines.append("Vstandby standby 0 0")
    # Static controller inputs are digital constants, so they need no bridge
    constants = []
    one = lambda name, bit: constants.append("A%s %s %s" % (name, name, "logic_one" if bit else "logic_zero"))
    one("d_reg_ovr", 0)
    one("d_reg_restart", 0)
    registers = ["reg_c%d" % k for k in range(4)] + ["reg_f%d" % k for k in range(5)] + \
        ["reg_k%d" % k for k in range(5)]
    for k in range(4):
        one("d_reg_c%d" % k, 0)
    for k in range(5):
        one("d_reg_f%d" % k, 0)
    for k in range(5):
        one("d_reg_k%d" % k, (K_RESET >> k) & 1)
    # Bench presets, tied low in a cold run
    dynamic = ["ctl_clk", "rst_n", "pd_q", "standby"]
    registers.append("preset")
    if presets:
        off = sequence["preset_off"]
        lines.append("Vpreset preset 0 %s" % step_pwl([0, off, off + EDGE], ["{vdd}", "{vdd}", 0]))
        dynamic.append("preset")
        coarse, fine = held
    else:
        one("d_preset", 0)
        coarse, fine = 0, 0
    for k in range(4):
        one("d_preset_c%d" % k, (coarse >> k) & 1)
        registers.append("preset_c%d" % k)
    for k in range(5):
        one("d_preset_f%d" % k, (fine >> k) & 1)
        registers.append("preset_f%d" % k)
    lines += constants
    lines += [".model logic_one d_pullup", ".model logic_zero d_pulldown"]

    # Receivers and line. The codes drive the units straight from the
    # controller, without the retimes: a load lands up to two input cycles
    # earlier than in the core, which no decision sees, and the retimes'
    # bridges doubled the run time.
    lines += ["Xrx_ck ck ck_r vdd 0 ckrx delay=%.6g" % blocks["ckrx"],
              "Xrx_line ck_r u1_in vdd 0 ckrx delay=%.6g" % blocks["ckrx"],
              "Xrx_ref ck_r ref_in vdd 0 ckrx delay=%.6g" % blocks["ckrx"]]
    line = ["u1_in", "u2_in", "u3_in", "u4_in", "line_out"]
    master = code_nodes("m") + ["m_apply"]
    for unit in range(1, 5):
        lines.append("Xu%d %s %s tap%d %s vdd 0 dly_unit" % (unit, line[unit - 1], line[unit], unit,
                                                          " ".join(code_nodes("m"))))
    lines += ["Xob_ref ref_in pd_clk pd_clk_b vdd 0 obuf delay=%.6g" % blocks["obuf"],
              "Xob_line line_out pd_d pd_db vdd 0 obuf delay=%.6g" % blocks["obuf"],
              "Xpd pd_clk pd_d pd_db pd_q vdd 0 pd offset=%.6g" % blocks["midpoint"],
              "Xdiv ck_r rst_n ctl_clk vdd 0 div8"]

    # Controller
    inputs = ["ctl_clk", "rst_n", "pd_q", "standby", "reg_ovr", "reg_restart"] + registers
    outputs = master + ["lock", "lost", "oor"] + code_nodes("s") + ["s_apply"] + \
        ["rbc%d" % k for k in range(4)] + ["rbf%d" % k for k in range(5)] + ["rbs%d" % k for k in range(3)]
    bridged = master + ["lock", "lost", "oor"]
    lines += [".model ctl_cosim d_cosim simulation=\"%s\" delay=10p" % COSIM,
              ".model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p",
              ".model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=50p t_fall=50p",
              "Ain [%s] [%s] to_digital" % (" ".join(dynamic), " ".join("d_" + n for n in dynamic)),
              "Actrl [%s] [%s] ctl_cosim" % (" ".join("d_" + n for n in inputs), " ".join("d_" + n for n in outputs)),
              "Aout [%s] [%s] to_analog" % (" ".join("d_" + n for n in bridged), " ".join(bridged))]

    saved = ["v(lock)", "v(lost)"]
    if waves:
        saved += ["v(u1_in)", "v(line_out)", "v(m_apply)"]
        # Lock timer: reaches 1 V once lock has been high for two and a half
        # updates, so the last update's line error is seen before the stop.
        lines += ["Btimer 0 timer I = 1e-6 * (v(lock) > {vdd/2})",
                  "Ctimer timer 0 %.6g" % (1e-6 * 2.5 * 64 * period),
                  "Rtimer timer 0 1e12"]
    lines += [".control",
              "pre_osdi %s" % OSDI,
              "set num_threads=1",
              "save %s" % " ".join(saved + (["v(timer)"] if waves else []))]
    if waves:
        lines.append("stop when v(timer) > 1")
    else:
        lines.append("stop when v(lock) > %g" % (vdd / 2))
    lines += ["tran 1p %.6g 0 %.4g" % (sequence["stop"], LOOP_STEP),
              "let last = length(time) - 1",
              "let run_end = time[last]",
              "let lock_end = v(lock)[last]",
              "let lost_peak = vecmax(v(lost))",
              "print run_end lock_end lost_peak"]
    if waves:
        lines += ["set wr_singlescale", "set wr_vecnames",
                  "wrdata %s %s" % (sequence["waves"], " ".join(saved))]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def run_loop(runner, name, blocks, fit, rate, vdd, kind, held=None, waves=None, stop_cycles=CYCLE_BOUND):
    """One loop run. kind is cold (from reset) or resume (held codes through
    standby exit). Returns the count from reset or standby exit to lock."""
    period = PERIODS[rate]
    start = 1e-9
    reset = start + 10.75 * period
    sequence = {"clock": start, "reset": reset}
    presets = kind == "resume"
    if presets:
        # Preset passes two synchronising flops of the controller; ck runs
        # 32 cycles before standby falls.
        sequence["preset_off"] = reset + 32 * period
        sequence["standby_off"] = sequence["preset_off"] + 33.25 * period
        origin = sequence["standby_off"]
    else:
        origin = reset
    sequence["stop"] = origin + stop_cycles * period
    if waves:
        sequence["waves"] = waves
    deck = loop_deck(blocks, fit, period, vdd, sequence, held, presets, bool(waves))
    text = runner.run(name, deck, "loop")
    values = parse_values(text, ["run_end", "lock_end", "lost_peak"])
    updates = parse_updates(text)
    locked = values["lock_end"] > vdd / 2
    result = {"name": name, "updates": updates, "lost": int(values["lost_peak"] > vdd / 2),
              "locked": locked, "origin": origin, "sequence": sequence, "period": period}
    if waves:
        first = next((u for u in updates if u["lock"]), None)
        result["locked"] = first is not None
    if result["locked"] and not waves:
        result["cycles"] = cycles_between(origin, values["run_end"], period)
        if not any(u["lock"] for u in updates):
            raise ModelError("%s: lock rose with no locking decision in the log" % name)
    elif not waves:
        result["cycles"] = stop_cycles
    return result


# =============================================================================
# Measure and fit
# =============================================================================

def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_CORNER"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise ModelError("%s not set; run it through signoff" % ", ".join(missing))
    for built in (OSDI, COSIM):
        if not os.path.exists(built):
            raise ModelError("%s is missing; run make model" % built)
    return {"header": os.environ["SIGNOFF_HEADER"],
            "netlist": scaled_netlist(os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_DIR"]),
            "folder": os.environ["SIGNOFF_DIR"], "vdd": float(os.environ["SIGNOFF_VDD"]),
            "temp": float(os.environ["SIGNOFF_TEMP"]), "corner": os.environ["SIGNOFF_CORNER"]}


def scaled_netlist(netlist, folder):
    """signoff's netlist with its extracted wiring scaled to the corner's
    wire_cap, by the deck library's own rule (SIGNOFF_WIRE_CAP and the
    header's wire_cap must agree)."""
    path = os.path.join(folder, "cells_wire_cap.spice")
    done = subprocess.run(["tclsh", WIRECAP, netlist, path], capture_output=True, text=True)
    if done.returncode != 0:
        raise ModelError("wire_cap: %s" % (done.stderr.strip() or "wirecap.tcl exited %d" % done.returncode))
    return path


def measure_unit(runner, header, netlist, vdd, tag):
    """Coarse table, then the fine bits at the coarse code between the two
    rates' lock codes."""
    coarse_codes = [(coarse, 0) for coarse in range(12)]
    table = unit_table(runner, header, netlist, vdd, coarse_codes, "unit_coarse_" + tag)
    rising = [table[(coarse, 0)][0] for coarse in range(12)]
    targets = [PERIODS[rate] / 4 for rate in PERIODS]
    middle = float(np.mean(targets))
    code = int(max(k for k in range(12) if rising[k] <= middle) if rising[0] <= middle else 0)
    fine_codes = [(code, fine) for fine in FINE_CODES]
    fine_table = unit_table(runner, header, netlist, vdd, fine_codes, "unit_fine_" + tag)
    fit = fit_unit(rising, {fine: fine_table[(code, fine)][0] for _, fine in fine_codes}, code)
    fit["falling"] = [table[(coarse, 0)][1] for coarse in range(12)]
    return fit


def measure(env, runner, temperatures):
    headers = {t: corner_header(env["folder"], env["header"], t, env["temp"]) for t in temperatures}
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        futures = {t: pool.submit(measure_unit, runner, headers[t], env["netlist"], env["vdd"],
                                  temperature_tag(t)) for t in temperatures}
        blocks_future = pool.submit(runner.run, "blocks", block_deck(headers[env["temp"]], env["netlist"], env["vdd"]),
                                    "receiver and obuf")
        fits = {t: futures[t].result() for t in temperatures}
        text = blocks_future.result()
    values = parse_values(text, ["ckrx_rise", "ckrx_fall", "obuf_rise", "obuf_fall"])
    one, zero = pd_midpoint(runner, headers[env["temp"]], env["netlist"], env["vdd"])
    blocks = {"ckrx": values["ckrx_rise"], "obuf": values["obuf_rise"],
              "ckrx_fall": values["ckrx_fall"], "obuf_fall": values["obuf_fall"],
              "midpoint": (one + zero) / 2, "midpoint_one": one, "midpoint_zero": zero}
    for name in ("ckrx", "obuf"):
        if not 0 < blocks[name] < 1e-9:
            raise ModelError("%s delay %.4g s is out of range" % (name, blocks[name]))
    return fits, blocks


def print_fit(tag, fit):
    print("fit_%s_d0_ps = %.2f" % (tag, fit["d0"] * 1e12))
    print("fit_%s_d0_fall_ps = %.2f" % (tag, fit["falling"][0] * 1e12))
    print("fit_%s_step_ps = %.2f" % (tag, fit["step"] * 1e12))
    print("fit_%s_lsb_ps = %.3f" % (tag, fit["lsb"] * 1e12))
    print("fit_%s_fine_code = %d" % (tag, fit["code"]))
    for k, step in enumerate(fit["steps"]):
        print("fit_%s_step%d_ps = %.2f" % (tag, k + 1, step * 1e12))
    for k, weight in enumerate(fit["weights"]):
        print("fit_%s_weight%d_ps = %.3f" % (tag, k, weight * 1e12))
    print("fit_%s_fine_residual_ps = %.3f" % (tag, fit["residual"] * 1e12))


def print_blocks(blocks):
    print("ckrx_delay_ps = %.2f" % (blocks["ckrx"] * 1e12))
    print("ckrx_fall_delay_ps = %.2f" % (blocks["ckrx_fall"] * 1e12))
    print("obuf_delay_ps = %.2f" % (blocks["obuf"] * 1e12))
    print("obuf_fall_delay_ps = %.2f" % (blocks["obuf_fall"] * 1e12))
    print("pd_midpoint_ps = %.2f" % (blocks["midpoint"] * 1e12))
    print("pd_midpoint_after_one_ps = %.2f" % (blocks["midpoint_one"] * 1e12))
    print("pd_midpoint_after_zero_ps = %.2f" % (blocks["midpoint_zero"] * 1e12))


# =============================================================================
# Bench
# =============================================================================

def bench():
    started = time.time()
    env = environment()
    check_presets()
    runner = Runner(env["folder"])
    corner_temp = env["temp"]
    inner_temp = inner_temperature(corner_temp)
    fits, blocks = measure(env, runner, [corner_temp, inner_temp])
    print_blocks(blocks)
    print_fit("corner", fits[corner_temp])
    print_fit("inner", fits[inner_temp])
    print("fit_inner_temp_c = %g" % inner_temp)
    sys.stdout.flush()

    tags = {corner_temp: "corner", inner_temp: "inner"}

    def chain(rate):
        """Cold lock at the corner temperature, then relock into the other
        table and back. A failed run ends the chain, and the relocks after
        it count as failed."""
        period = PERIODS[rate]
        names = ["relock_%d_%s_to_%s" % (rate, tags[source], tags[target])
                 for source, target in ((corner_temp, inner_temp), (inner_temp, corner_temp))]
        name = "cold_lock_%d" % rate
        run = run_loop(runner, "cold_%d" % rate, blocks, fits[corner_temp], rate, env["vdd"], "cold")
        outcome = judge_lock(name, run["updates"], fits[corner_temp], period, run["cycles"])
        outcomes = [(outcome, run)]
        for relock, target in zip(names, (inner_temp, corner_temp)):
            if outcome["failure"]:
                outcomes.append((failed_run(relock, "%s: not run, because %s failed" % (relock, outcome["name"])),
                                 None))
                continue
            held = outcome["code"]
            run = run_loop(runner, relock, blocks, fits[target], rate, env["vdd"], "resume", held)
            outcome = judge_lock(relock, run["updates"], fits[target], period, run["cycles"], held)
            outcomes.append((outcome, run))
        return outcomes

    try:
        carry = carry_run(fits[corner_temp])
        carry_name = "relock_%d_carry" % carry["rate"]
        carry_held = (carry["coarse"], carry["fine"])
        carry_fit = dict(fits[corner_temp])
        carry_fit["d0"] += carry["shift"]
        carry_problem = None
    except ModelError as problem:
        carry = None
        carry_name = "relock_carry"
        carry_problem = "%s: the carry case cannot be set up, %s" % (carry_name, problem)

    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        chains = [pool.submit(chain, rate) for rate in (400, 533)]
        if carry_problem is None:
            carry_future = pool.submit(run_loop, runner, carry_name, blocks, carry_fit, carry["rate"], env["vdd"],
                                       "resume", carry_held)
        outcomes = [item for future in chains for item in future.result()]
        if carry_problem is None:
            run = carry_future.result()
            outcomes.append((judge_lock(carry_name, run["updates"], carry_fit, PERIODS[carry["rate"]],
                                        run["cycles"], carry_held), run))
        else:
            outcomes.append((failed_run(carry_name, carry_problem), None))

    print_shortest(fits[corner_temp])
    report_runs(outcomes, carry)
    for part, seconds in sorted(runner.cpu.items()):
        print("cpu_%s_s = %.1f" % (part.replace(" ", "_"), seconds))
    print("cpu_total_s = %.1f" % sum(runner.cpu.values()))
    print("process_cpu_s = %.1f" % process_cpu())
    print("wall_s = %.1f" % (time.time() - started))
    if carry_problem:
        raise ModelError("the carry case cannot be set up in either direction")


def process_cpu():
    """User and system time of this process and of the children it waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def report_runs(outcomes, carry):
    """Prints each run's figures and the worst counts, and returns the
    failures, each also printed on stderr. A failed run counts CYCLE_BOUND,
    so its row misses, and the bench goes on. outcomes holds (outcome, run)
    pairs with the carry run last; carry is None when its case could not be
    set up."""
    outcomes = list(outcomes)
    if carry is not None:
        carried, run = outcomes[-1]
        outcomes[-1] = (judge_carry(carried, run["updates"], carry), run)
    for outcome, run in outcomes:
        print_run(outcome, run)
    if carry is not None:
        run = outcomes[-1][1]
        print("carry_direction = %+d" % carry["direction"])
        print("carry_from_coarse = %d" % carry["coarse"])
        print("carry_from_fine = %d" % carry["fine"])
        print("carry_rate_mhz = %d" % carry["rate"])
        print("carry_unit_shift_ps = %.2f" % (carry["shift"] * 1e12))
        print("carry_seen = %d" % int(carry_move(run["updates"], carry) == carry["direction"]))

    cold = {outcome["name"]: outcome["count"] for outcome, _ in outcomes if outcome["name"].startswith("cold")}
    relock = {outcome["name"]: outcome["count"] for outcome, _ in outcomes if not outcome["name"].startswith("cold")}
    print("cold_lock_cycles = %d" % worst(cold)[1])
    print("relock_cycles = %d" % worst(relock)[1])
    lost = [run["lost"] for outcome, run in outcomes if run is not None and not outcome["name"].startswith("cold")]
    if lost:
        print("relock_lost = %d" % max(lost))
    sys.stdout.flush()
    failures = [outcome["failure"] for outcome, _ in outcomes if outcome["failure"]]
    for failure in failures:
        print("dll_model: %s" % failure, file=sys.stderr)
    return failures


def print_run(outcome, run):
    name = outcome["name"]
    print("%s = %d" % (name, outcome["count"]))
    if run is not None:
        print("%s_updates = %d" % (name, len(run["updates"])))
        if not name.startswith("cold"):
            print("%s_lost = %d" % (name, run["lost"]))
    if outcome["code"] is not None:
        print("%s_lock_coarse = %d" % (name, outcome["code"][0]))
        print("%s_lock_fine = %d" % (name, outcome["code"][1]))
        print("%s_line_ps = %.2f" % (name, outcome["line"] * 1e12))
    if outcome["dither"] is not None:
        print("%s_dither_line_ps = %.2f" % (name, outcome["dither"] * 1e12))


def carry_move(updates, carry):
    """Direction of the first change of coarse code from the held one, or 0
    where there is none."""
    for update in updates:
        if update["coarse"] != carry["coarse"]:
            return 1 if update["coarse"] > carry["coarse"] else -1
    return 0


def judge_carry(outcome, updates, carry):
    """The carry run's outcome, failed with the cycle bound where it locked
    without a carry in the case's direction."""
    move = carry_move(updates, carry)
    if outcome["failure"] or move == carry["direction"]:
        return outcome
    if move == 0:
        reason = "lock with no carry"
    else:
        reason = "the coarse code moved %s from %d, not %s" % (
            "up" if move > 0 else "down", carry["coarse"], "up" if carry["direction"] > 0 else "down")
    return dict(outcome, failure="%s: %s" % (outcome["name"], reason), count=CYCLE_BOUND)


def print_shortest(fit):
    """The shortest line of the table against each period, because a line
    longer than T at its minimum holds T at no code."""
    shortest = locked_line(fit, (0, 0))
    print("shortest_line_ps = %.2f" % (shortest * 1e12))
    for rate, period in sorted(PERIODS.items()):
        print("shortest_line_less_t_ps_%d = %.2f" % (rate, (shortest - period) * 1e12))


def failed_run(name, failure):
    return {"name": name, "count": CYCLE_BOUND, "code": None, "line": None, "dither": None, "failure": failure}


def step(arguments):
    env = environment()
    runner = Runner(env["folder"])
    check_presets()
    fits, blocks = measure(env, runner, [env["temp"]])
    fit = dict(fits[env["temp"]])
    period = PERIODS[arguments.rate]
    held = (arguments.coarse, arguments.fine)
    error = arguments.error_ps * 1e-12
    shift = (period + error - 4 * unit_delay(fit, *held)) / 4
    fit["d0"] += shift
    print_blocks(blocks)
    print_fit("corner", fit)
    print("step_unit_shift_ps = %.2f" % (shift * 1e12))

    waves = os.path.join(env["folder"], "step_waves.txt")
    updates_bound = 24
    run = run_loop(runner, "step_%d" % arguments.rate, blocks, fit, arguments.rate, env["vdd"], "resume", held,
                   waves=waves, stop_cycles=64 * updates_bound)
    data = np.loadtxt(waves, skiprows=1)
    if data.ndim != 2 or data.shape[1] != 6:
        raise ModelError("%s: expected 6 columns" % waves)
    times, lock, _, u1_in, line_out, apply = data.T
    half = env["vdd"] / 2
    origin = run["origin"]
    errors = line_errors(crossings(times, u1_in, half), crossings(times, line_out, half), period)
    applies = [t for t in crossings(times, apply, half) if t > origin]
    updates = run["updates"]
    locks = crossings(times, lock, half)
    if not locks.size:
        last = (updates[-1]["coarse"], updates[-1]["fine"]) if updates else held
        raise ModelError("step_%d: no lock within %d updates of the step, ending at coarse %d fine %d with the "
                         "line at %.1f ps against T = %.1f ps (shortest line %.1f ps)"
                         % (arguments.rate, updates_bound, last[0], last[1], locked_line(fit, last) * 1e12,
                            period * 1e12, locked_line(fit, (0, 0)) * 1e12))
    lock_index = next(index for index, update in enumerate(updates) if update["lock"])
    values = errors_after_updates(updates[:lock_index + 1], held, applies, errors, times[-1])
    for line in step_lines(held, updates[:lock_index + 1], values):
        print(line)
    outcome = lock_check("step_%d" % arguments.rate, updates, fit, period, held)
    print("step_start_error_ps = %.2f" % (values[0] * 1e12))
    print("step_lock_update = %d" % (lock_index + 1))
    print("step_lock_coarse = %d" % outcome["code"][0])
    print("step_lock_fine = %d" % outcome["code"][1])
    print("step_line_ps = %.2f" % (outcome["line"] * 1e12))
    if outcome["dither"] is not None:
        print("step_dither_line_ps = %.2f" % (outcome["dither"] * 1e12))
    for part, seconds in sorted(runner.cpu.items()):
        print("cpu_%s_s = %.1f" % (part.replace(" ", "_"), seconds))
    if outcome["failure"]:
        raise ModelError(outcome["failure"])


def step_lines(held, updates, errors):
    """Loop bench lines: the held code and the code after each update with
    its line error, then the update at which lock rose, which must be the
    last one given."""
    if len(errors) != len(updates) + 1:
        raise ModelError("%d errors for %d updates and the held code" % (len(errors), len(updates)))
    numbers = [update["number"] for update in updates]
    if numbers != list(range(1, len(updates) + 1)):
        raise ModelError("updates out of order: %s" % numbers)
    if not updates or not updates[-1]["lock"] or any(update["lock"] for update in updates[:-1]):
        raise ModelError("the last update given must be the first with lock high")
    codes = [held] + [(update["coarse"], update["fine"]) for update in updates]
    lines = []
    for number, (code, error) in enumerate(zip(codes, errors)):
        if not all(isinstance(value, int) for value in code):
            raise ModelError("garbled code %r after update %d" % (code, number))
        code_bits(*code)
        if not math.isfinite(error):
            raise ModelError("no line error after update %d" % number)
        lines.append("step update %d coarse %d fine %d error_ps %.2f" % (number, code[0], code[1], error * 1e12))
    lines.append("step lock_update %d" % len(updates))
    return lines


def main(argv):
    parser = argparse.ArgumentParser(description="behavioural DLL loop fitted to transistor blocks")
    commands = parser.add_subparsers(dest="command")
    stepper = commands.add_parser("step", help="response to a phase step from held codes")
    stepper.add_argument("--rate", type=int, choices=sorted(PERIODS), required=True)
    stepper.add_argument("--coarse", type=int, required=True)
    stepper.add_argument("--fine", type=int, required=True)
    stepper.add_argument("--error-ps", type=float, default=50.0)
    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "step":
            code_bits(arguments.coarse, arguments.fine)
            step(arguments)
        else:
            bench()
    except ModelError as problem:
        sys.stdout.flush()
        print("dll_model: %s" % problem, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
