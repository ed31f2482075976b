#!/usr/bin/env python3
# =============================================================================
# budget.py   Random jitter and supply budget of the slave path
# =============================================================================

import concurrent.futures
import math
import os
import re
import resource
import subprocess
import sys
import threading

import numpy as np

from dll_model import MEASURE, WIRES, ModelError, check_log, code_bits, crossings, scaled_netlist

RT_CLOCK = os.path.join(os.path.dirname(WIRES), "rt_clock.sp")

PERIOD = 2.5e-9
EDGE = 60e-12
START = 0.5e-9
SEARCH_STEP = 10e-12
SEARCH_RUNS = 16
WAVE_STEP = 2e-12
KICK_STEP = 10e-12
WARM_CYCLES = 2
WORKERS = 2

# The jitter bench's 2 ohm of bond wire, package and grid, and the supply
# step each way for the sensitivity
SUPPLY_OHMS = 2.0
SUPPLY_STEP = 0.010

# Kicks on each edge of each stage, twenty a node. At a 10 ps step the
# edges' timing shifts by about 0.2 ps rms wherever a kick's breakpoints
# change the step sequence, so each kick moves its node by 120 mV, which
# lifts its effect clear of that and stays within 3 % of the response to
# 40 mV at a 5 ps step.
KICKS = 10
KICKS_PER_REFERENCE = 10
KICK_TAIL_SHARE = 0.2
KICK_VOLTS = 0.120
KICK_RISE = 1e-12
KICK_FLAT = 2e-12
KICK_HIT = 1e-14

# Noise at every other kick instant, and the band whose density is taken as
# white thermal noise: flicker noise lifts the density below about 200 MHz,
# and coupling through the fine stage's capacitors lifts it above 10 GHz.
NOISE_EVERY = 2
NOISE_START = 1e7
NOISE_STOP = 1e11
NOISE_POINTS_PER_DECADE = 5
WHITE_BAND = (0.5e9, 5e9)
CAPACITANCE_FREQUENCY = 4e9

# A pin holds a node at its transient voltage. Through 1 fH it is a short at
# every noise frequency. Through 1 kH it sets only the DC bias, and its
# 60 Mohm at 10 MHz leaves the node free across the noise grid.
PIN_HENRY = 1e-15
FREE_HENRY = 1e3

# A kick window must end where the sensitivity has nearly died out, and the
# smallest kick's effect must stand well clear of the numerical floor.
END_SHARE_MAX = 0.35
FLOOR_SHARE_MAX = 0.2

NOTE = ("note: random_jitter_rms_ps is an estimate from simulated impulse sensitivities and the device "
        "noise of .noise at frozen bias points, thermal density from %.1f to %.0f GHz; ngspice devices "
        "are silent in transient" % (WHITE_BAND[0] / 1e9, WHITE_BAND[1] / 1e9))


class BudgetError(Exception):
    pass


# =============================================================================
# Arithmetic
# =============================================================================

def integrated_rms(frequencies, density):
    """rms of a one-sided noise density (per root hertz) over its grid.
    Between points the density squared follows a power law, as in ngspice's
    own integration."""
    frequencies = np.asarray(frequencies, dtype=float)
    power = np.asarray(density, dtype=float) ** 2
    if frequencies.size < 2 or frequencies.size != power.size:
        raise BudgetError("a noise spectrum needs two or more points, one density a frequency")
    if not (np.all(np.isfinite(frequencies)) and np.all(np.isfinite(power))):
        raise BudgetError("a noise spectrum holds a value that is not finite")
    if np.any(frequencies <= 0) or np.any(np.diff(frequencies) <= 0):
        raise BudgetError("noise frequencies must be positive and rising")
    total = 0.0
    for f1, f2, p1, p2 in zip(frequencies[:-1], frequencies[1:], power[:-1], power[1:]):
        if p1 <= 0 or p2 <= 0:
            total += (p1 + p2) / 2 * (f2 - f1)
            continue
        slope = math.log(p2 / p1) / math.log(f2 / f1)
        if abs(slope + 1) < 1e-9:
            total += p1 * f1 * math.log(f2 / f1)
        else:
            total += p1 * f1 / (slope + 1) * ((f2 / f1) ** (slope + 1) - 1)
    return math.sqrt(total)


def band_density(frequencies, density, band):
    """rms density over the grid points inside band (low, high)."""
    frequencies = np.asarray(frequencies, dtype=float)
    density = np.asarray(density, dtype=float)
    inside = (frequencies >= band[0]) & (frequencies <= band[1])
    if not np.any(inside):
        raise BudgetError("no noise point between %.3g and %.3g Hz" % band)
    values = density[inside]
    if not np.all(np.isfinite(values)) or np.any(values < 0):
        raise BudgetError("a noise density in the band is negative or not finite")
    return float(np.sqrt(np.mean(values ** 2)))


def nearest_crossing(times, values, level, rising, near, within):
    """The crossing in the given direction nearest to time near, which must
    lie within that distance of it."""
    found = crossings(times, values, level, rising)
    kind = "rising" if rising else "falling"
    if not found.size:
        raise BudgetError("no %s crossing of %.3f V" % (kind, level))
    best = float(found[np.argmin(np.abs(found - near))])
    if abs(best - near) > within:
        raise BudgetError("no %s crossing of %.3f V within %.0f ps of %.1f ps"
                          % (kind, level, within * 1e12, near * 1e12))
    return best


def slew_at(times, values, time):
    """Slope (V/s) of the sampled waveform across the interval holding time."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    index = int(np.searchsorted(times, time, side="right")) - 1
    if index < 0 or index + 1 >= times.size:
        raise BudgetError("time %.4g s lies outside the waveform" % time)
    return float((values[index + 1] - values[index]) / (times[index + 1] - times[index]))


def transition_time(times, values, crossing, low, high, rising):
    """Time from the low to the high level (rising) or back (falling) on
    the edge through crossing."""
    start_level, end_level = (low, high) if rising else (high, low)
    before = crossings(times, values, start_level, rising)
    after = crossings(times, values, end_level, rising)
    before = before[before <= crossing]
    after = after[after >= crossing]
    if not before.size or not after.size:
        raise BudgetError("the edge at %.1f ps does not pass both levels" % (crossing * 1e12))
    return float(after[0] - before[-1])


def kick_sensitivity(delays, references, charges):
    """Impulse sensitivity (s/C) of each kicked cycle: its delay less the
    reference delay interpolated between the unkicked cycles around it,
    over the kick's charge. delays maps cycle numbers to delays, references
    lists the unkicked cycles and charges maps kicked cycles to charges."""
    references = sorted(references)
    if len(references) < 2:
        raise BudgetError("two or more reference cycles are needed")
    missing = [cycle for cycle in references + sorted(charges) if cycle not in delays]
    if missing:
        raise BudgetError("no delay in cycle %d" % missing[0])
    reference_delays = [delays[cycle] for cycle in references]
    result = {}
    for cycle, charge in charges.items():
        if not references[0] < cycle < references[-1]:
            raise BudgetError("kicked cycle %d lies outside the reference cycles" % cycle)
        if charge == 0:
            raise BudgetError("the kick of cycle %d has no charge" % cycle)
        base = float(np.interp(cycle, references, reference_delays))
        result[cycle] = (delays[cycle] - base) / charge
    return result


def reference_floor(delays, references):
    """Largest departure of an inner reference cycle's delay from the line
    through its neighbours: the numerical floor of the kick figures."""
    references = sorted(references)
    floor = 0.0
    for before, middle, after in zip(references, references[1:], references[2:]):
        line = delays[before] + (delays[after] - delays[before]) * (middle - before) / (after - before)
        floor = max(floor, abs(delays[middle] - line))
    return floor


def thermal_rms(times, sensitivity, density):
    """rms edge shift from a node's white noise current, given its one-sided
    density (A/rtHz) at the frozen bias of each kick instant and its impulse
    sensitivity (s/C) there."""
    times = np.asarray(times, dtype=float)
    sensitivity = np.asarray(sensitivity, dtype=float)
    density = np.asarray(density, dtype=float)
    if not (times.size == sensitivity.size == density.size) or times.size < 2:
        raise BudgetError("times, sensitivities and densities differ in length or are too short")
    if np.any(np.diff(times) <= 0):
        raise BudgetError("kick times must rise")
    if np.any(density < 0) or not np.all(np.isfinite(sensitivity)):
        raise BudgetError("a density is negative or a sensitivity is not finite")
    # A charge q at time t moves the output edge by G(t) q. White current of
    # one-sided density S has autocorrelation S/2 delta(t), so the variance
    # is the integral of S(t)/2 G(t)^2, with S taken at each instant's bias.
    integrand = 0.5 * density ** 2 * sensitivity ** 2
    return math.sqrt(float(np.sum((integrand[1:] + integrand[:-1]) / 2 * np.diff(times))))


def root_sum_square(values):
    values = list(values)
    if not values or not all(math.isfinite(value) for value in values):
        raise BudgetError("a sum needs finite figures")
    return math.sqrt(sum(value * value for value in values))


def plain_sum(values):
    values = list(values)
    if not values or not all(math.isfinite(value) for value in values):
        raise BudgetError("a sum needs finite figures")
    return sum(values)


def worse(rise, fall):
    """The edge whose figure has the larger magnitude, and that figure."""
    if not (math.isfinite(rise) and math.isfinite(fall)):
        raise BudgetError("both edges need a finite figure")
    return ("fall", fall) if abs(fall) > abs(rise) else ("rise", rise)


# =============================================================================
# ngspice output
# =============================================================================

def measured(text, name):
    """A measure's value, which must be printed exactly once."""
    found = [float(match.group(2)) for match in map(MEASURE.match, text.splitlines())
             if match and match.group(1) == name]
    if len(found) != 1 or not math.isfinite(found[0]):
        raise BudgetError("no single value for %s" % name)
    return found[0]


def read_rows(path, width):
    if not os.path.exists(path):
        raise BudgetError("no table at %s" % path)
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words:
                continue
            try:
                row = [float(word) for word in words]
            except ValueError:
                raise BudgetError("garbled line %d of %s" % (number, path)) from None
            if len(row) != width or not all(math.isfinite(value) for value in row):
                raise BudgetError("garbled line %d of %s" % (number, path))
            rows.append(row)
    return rows


def read_table(path, count):
    """A wrdata table of count vectors on one time scale: (times, values)
    with one row of values a vector."""
    rows = read_rows(path, 2 * count)
    if len(rows) < 2:
        raise BudgetError("%s holds fewer than two rows" % path)
    data = np.array(rows)
    times = data[:, 0]
    if np.any(np.abs(data[:, 0::2] - times[:, None]) > 1e-18):
        raise BudgetError("the vectors of %s are on different time scales" % path)
    if np.any(np.diff(times) < 0):
        raise BudgetError("time goes backwards in %s" % path)
    return times, data[:, 1::2].T


def read_spectra(path, blocks, points):
    """Noise spectra written one analysis after another, each a list of
    (frequencies, output density, input density)."""
    rows = read_rows(path, 4)
    if len(rows) != blocks * points:
        raise BudgetError("%s holds %d rows, not %d analyses of %d points" % (path, len(rows), blocks, points))
    spectra = []
    for block in np.array(rows).reshape(blocks, points, 4):
        if np.any(block[:, 0] != block[:, 2]) or np.any(np.diff(block[:, 0]) <= 0):
            raise BudgetError("a spectrum in %s is not on one rising frequency grid" % path)
        spectra.append((block[:, 0], block[:, 1], block[:, 3]))
    return spectra


def noise_points():
    return int(round(math.log10(NOISE_STOP / NOISE_START) * NOISE_POINTS_PER_DECADE)) + 1


# =============================================================================
# Netlist
# =============================================================================

def subckt(text, name):
    found = re.search(r"(?ims)^\.subckt\s+%s\s+([^\n]*)\n(.*?)^\.ends\b" % re.escape(name), text)
    if not found:
        raise BudgetError("no subcircuit %s in the netlist" % name)
    return found.group(1).split(), found.group(2)


def opened(text, name, nodes):
    """A copy of a subcircuit, named NAME_open, with inner nodes as ports."""
    ports, body = subckt(text, name)
    for node in nodes:
        if node in ports or not re.search(r"(?m)\s%s(\s|$)" % re.escape(node), body):
            raise BudgetError("%s has no inner node %s; the budget needs the extracted, flat unit"
                              % (name, node))
    return ".subckt %s_open %s %s\n%s.ends\n" % (name, " ".join(ports), " ".join(nodes), body)


def unit_nodes(coarse):
    """Stages and inner nodes of the unit's edge path at a coarse code: the
    forward NANDs up to the turning cell, its turnaround NAND, the return
    NANDs back to cell 0 and the first fine inverter. The second fine
    inverter's output is the unit's port out."""
    stages = [("unit_fwd%d" % cell, "xcoarse_f%d" % (cell + 1)) for cell in range(coarse)]
    stages.append(("unit_turn%d" % coarse, "xcoarse_xcell%d_turn" % coarse))
    stages += [("unit_ret%d" % cell, "xcoarse_r%d" % cell) for cell in range(coarse, 0, -1)]
    stages += [("unit_ret0", "cout"), ("unit_fine1", "xfine_mid")]
    return stages


def path_stages(coarse):
    """(stage, top-level node) along the slave path, receiver to dqs90."""
    stages = [("rx_dqs1", "rx_dqs_mid"), ("rx_dqs2", "dqs_r"),
              ("rx_slave1", "rx_slave_mid"), ("rx_slave2", "u5_in")]
    stages += [(name, "u5_" + node) for name, node in unit_nodes(coarse)]
    stages += [("unit_fine2", "s_out"), ("obuf1", "ob_stage1"), ("obuf2", "ob_stage2"),
               ("obuf3", "ob_stage3"), ("obuf4", "dqs90")]
    return stages


def write_opened(folder, netlist, coarse):
    with open(netlist) as handle:
        text = handle.read()
    parts = ["* Written by model/budget.py from %s: the slave path's blocks with" % netlist,
             "* their inner path nodes as ports, for pins, kicks and noise inputs",
             opened(text, "ckrx", ["middle"]),
             opened(text, "ckrx_fine", ["mid"]),
             opened(text, "dly_unit", [node for _, node in unit_nodes(coarse)]),
             opened(text, "obuf", ["stage1", "stage2", "stage3"])]
    path = os.path.join(folder, "path_open_c%d.sp" % coarse)
    with open(path, "w") as out:
        out.write("\n".join(parts))
    return path


# =============================================================================
# Decks
# =============================================================================

class Bench:
    def __init__(self, env):
        self.env = env
        self.folder = env["folder"]
        self.vdd = env["vdd"]
        self.half = env["vdd"] / 2
        self.cpu = {}
        self.lock = threading.Lock()
        self.opened = {}

    def run(self, name, lines, part):
        path = os.path.join(self.folder, name + ".sp")
        log = os.path.join(self.folder, name + ".log")
        with open(path, "w") as out:
            out.write("\n".join(lines + [".endc", ".end", ""]))
        with open(log, "w") as out:
            process = subprocess.Popen(["ngspice", "-b", path], cwd=self.folder,
                                       stdout=out, stderr=subprocess.STDOUT)
            _, status, usage = os.wait4(process.pid, 0)
            code = os.waitstatus_to_exitcode(status)
        with self.lock:
            self.cpu[part] = self.cpu.get(part, 0.0) + usage.ru_utime + usage.ru_stime
        with open(log) as handle:
            text = handle.read()
        if code != 0:
            raise BudgetError("ngspice exited with %d on %s (see %s)" % (code, name, log))
        check_log(text, log)
        return text

    def circuit(self, title, code, options):
        """The slave path of dll_core from the dqs pad to dqs90, as the
        jitter bench holds it, with the code pins tied to VDD or VSS as the
        retime flops would drive them."""
        coarse, fine = code
        if coarse not in self.opened:
            self.opened[coarse] = write_opened(self.folder, self.env["netlist"], coarse)
        pins = " ".join("VDD" if bit else "VSS" for bit in code_bits(coarse, fine))
        inner = " ".join("u5_" + node for _, node in unit_nodes(coarse))
        width = PERIOD / 2 - EDGE
        return [
            title,
            ".include %s" % self.env["header"],
            ".include %s" % self.env["netlist"],
            ".include %s" % WIRES,
            ".include %s" % RT_CLOCK,
            ".include %s" % self.opened[coarse],
            ".option method=trap noinit",
            ".options %s" % options,
            "",
            "* supply through its source resistance",
            "Vsupply supply 0 dc %.6g" % self.vdd,
            "Rsupply supply VDD %g" % SUPPLY_OHMS,
            "Vss VSS 0 0",
            "",
            "* strobe from a clean source through 50 ohm onto the pad",
            "Vdqs dqs_source 0 pulse(0 %.6g %.6g %.6g %.6g %.6g %.6g)"
            % (self.vdd, START, EDGE, EDGE, width, PERIOD),
            "Rdqs dqs_source dqs 50",
            "Cpad_dqs dqs VSS 200f",
            "",
            "* receivers, slave unit and its obuf",
            "Xrx_dqs   dqs   dqs_r VDD VSS rx_dqs_mid ckrx_open",
            "Xrx_slave dqs_r u5_in %s VDD VSS rx_slave_mid ckrx_fine_open" % " ".join(pins.split()[11:16]),
            "Xu5 u5_in s_out tap5 %s VDD VSS %s dly_unit_open" % (pins, inner),
            "Xob_slave s_out dqs90 dqs90_b VDD VSS ob_stage1 ob_stage2 ob_stage3 obuf_open",
            "Cdqs90 dqs90 VSS 200f",
            "",
            "* slave tap dummy, as in dll_core",
            "Xtap5 tap5 tap5_local VDD VSS rt_clock",
            "",
            "* wire estimates, as in the jitter bench",
            "Cw_u5    u5_in VSS {cw_rx}",
            "Cw_s     s_out VSS {cw_link}",
            "Cw_tap5  tap5  VSS {cw_tap}",
            "Cw_dqs_r dqs_r VSS {cw_dqs_r}",
            "",
        ]


# -----------------------------------------------------------------------------
# Code search
# -----------------------------------------------------------------------------
# The jitter bench's rule: the highest coarse code at fine 0 whose rising
# unit delay is not longer than T/4, then the fine code by bisection, then
# the nearer of the two codes around T/4.

def search_code(bench):
    target = PERIOD / 4
    delays = {}

    def delay(coarse, fine):
        if (coarse, fine) in delays:
            return delays[(coarse, fine)]
        if len(delays) >= SEARCH_RUNS:
            raise BudgetError("the code search took more than %d runs" % SEARCH_RUNS)
        name = "search_%02d" % (len(delays) + 1)
        lines = bench.circuit("budget bench: code %d, %d" % (coarse, fine), (coarse, fine), "klu")
        lines += [".control", "set num_threads=1", "save v(u5_in) v(s_out)",
                  "tran 2p %.6g 0 %.6g" % (START + 1.5 * PERIOD, SEARCH_STEP),
                  "meas tran unit_rise trig v(u5_in) val=%.6g rise=1 targ v(s_out) val=%.6g rise=1"
                  % (bench.half, bench.half)]
        value = measured(bench.run(name, lines, "search"), "unit_rise")
        if not 0 < value < PERIOD:
            raise BudgetError("unit delay %.4g s at coarse %d, fine %d is out of range" % (value, coarse, fine))
        delays[(coarse, fine)] = value
        return value

    low, high = 0, 11
    if delay(0, 0) <= target:
        while low < high:
            middle = (low + high + 1) // 2
            if delay(middle, 0) <= target:
                low = middle
            else:
                high = middle - 1
    coarse = low
    low, high = 0, 31
    if delay(coarse, 0) <= target:
        while low < high:
            middle = (low + high + 1) // 2
            if delay(coarse, middle) <= target:
                low = middle
            else:
                high = middle - 1
    candidates = [(coarse, low)]
    if low < 31:
        candidates.append((coarse, low + 1))
    elif coarse < 11:
        candidates.append((coarse + 1, 0))
    code = min(candidates, key=lambda pair: abs(delay(*pair) - target))
    return code, delay(*code), len(delays)


# -----------------------------------------------------------------------------
# Waveforms and supply steps
# -----------------------------------------------------------------------------

def source_edge(cycle, rising):
    return START + cycle * PERIOD + (0 if rising else PERIOD / 2)


def wave_lines(bench, code, name, supplies, nodes):
    """Transients to half a period past the measured cycle, one a supply."""
    lines = bench.circuit("budget bench: %s" % name, code, "klu")
    vectors = " ".join("v(%s)" % node for node in nodes)
    lines += [".control", "set num_threads=1", "save %s" % vectors]
    stop = source_edge(WARM_CYCLES + 1, False)
    for number, supply in enumerate(supplies):
        if number:
            lines.append("destroy all")
        lines += ["alter Vsupply dc = %.6g" % supply,
                  "tran 1p %.6g 0 %.6g" % (stop, WAVE_STEP),
                  "wrdata %s_%d.txt %s" % (name, number, vectors)]
    return lines


def edges(times, values, stages, rising, levels, vdd):
    """The pad's crossing, then the crossing time, slew and 10 to 90 % time
    of each stage's output on the measured cycle's edge. levels holds the
    crossing level of the pad and of each stage. Every stage inverts, and a
    stage's output may cross before its input does, so each crossing is the
    one nearest the previous stage's."""
    if len(levels) != len(stages) + 1 or len(values) != len(stages) + 1:
        raise BudgetError("one waveform and one level are needed for the pad and for each stage")
    at = nearest_crossing(times, values[0], levels[0], rising, source_edge(WARM_CYCLES, rising) + EDGE / 2,
                          PERIOD / 4)
    result = [{"stage": "pad", "node": "dqs", "rising": rising, "crossing": at}]
    direction = rising
    for index, (stage, node) in enumerate(stages, 1):
        direction = not direction
        crossing = nearest_crossing(times, values[index], levels[index], direction, at, PERIOD / 4)
        result.append({"stage": stage, "node": node, "rising": direction, "crossing": crossing,
                       "slew": abs(slew_at(times, values[index], crossing)),
                       "transition": transition_time(times, values[index], crossing, 0.1 * vdd, 0.9 * vdd,
                                                     direction)})
        at = crossing
    if result[-1]["rising"] != rising:
        raise BudgetError("dqs90 does not follow the pad's edge")
    return result


def supply_sensitivity(high, low, stages, rising, half, step, vdd):
    """Each stage's delay change (s) per volt of supply, from waveforms at
    the supply plus and minus step. Edges are timed at half the stepped
    supply inside the path, and at half the corner supply at the pad and at
    dqs90 as in the jitter bench, so the stages add up to that bench's path."""
    delays = []
    for (times, values), supply in ((high, vdd + step), (low, vdd - step)):
        levels = [half] + [supply / 2] * (len(stages) - 1) + [half]
        found = edges(times, values, stages, rising, levels, vdd)
        delays.append([after["crossing"] - before["crossing"] for before, after in zip(found[:-1], found[1:])])
    return [(up - down) / (2 * step) for up, down in zip(*delays)]


# -----------------------------------------------------------------------------
# Noise at frozen bias points
# -----------------------------------------------------------------------------
# Every path node is pinned to its transient voltage at the instant, so each
# device sits at the bias it has at that point of the edge. The stage's own
# output is pinned through an inductor alone, which leaves it free at noise
# frequencies, while the pinned neighbours cut off the noise of the stages
# around it. A current source on the output is the noise input, so ngspice
# refers the output noise back to a current into that node.

def noise_lines(bench, code, name, nodes, analyses):
    """analyses: (stage node, {node: voltage}) in order."""
    lines = bench.circuit("budget bench: %s" % name, code, "sparse")
    lines.append("* pins and noise inputs")
    for node in nodes:
        lines += ["Vpin_%s pin_%s 0 dc 0" % (node, node),
                  "Lpin_%s pin_%s %s %g" % (node, node, node, PIN_HENRY)]
    for node in nodes[1:]:
        lines.append("Inoise_%s 0 %s dc 0 ac 1" % (node, node))
    lines += ["", ".control", "set num_threads=1", "set appendwrite"]
    for node, voltages in analyses:
        lines += ["alter Vpin_%s dc = %.6f" % (pinned, voltages[pinned]) for pinned in nodes]
        lines += ["alter Lpin_%s = %g" % (node, FREE_HENRY),
                  "noise v(%s) Inoise_%s dec %d %g %g"
                  % (node, node, NOISE_POINTS_PER_DECADE, NOISE_START, NOISE_STOP),
                  "setplot noise1",
                  "wrdata %s.txt onoise_spectrum inoise_spectrum" % name,
                  "destroy all",
                  "alter Lpin_%s = %g" % (node, PIN_HENRY)]
    return lines


def run_noise(bench, code, name, nodes, analyses):
    table = os.path.join(bench.folder, name + ".txt")
    if os.path.exists(table):
        os.remove(table)
    bench.run(name, noise_lines(bench, code, name, nodes, analyses), "noise")
    return read_spectra(table, len(analyses), noise_points())


def noise_kicks():
    """Kicks whose instants get a noise analysis of their own, every other
    one and the last; the density at the others is interpolated in time."""
    return list(range(0, KICKS - 1, NOISE_EVERY)) + [KICKS - 1]


def frozen(times, values, nodes, instant):
    return {node: float(np.interp(instant, times, column)) for node, column in zip(nodes, values)}


def capacitance(spectrum):
    """A node's capacitance from its impedance (output over input noise)
    at a high frequency."""
    frequencies, output, current = spectrum
    index = int(np.argmin(np.abs(np.log(frequencies / CAPACITANCE_FREQUENCY))))
    if output[index] <= 0 or current[index] <= 0:
        raise BudgetError("no node impedance at %.3g Hz" % frequencies[index])
    return float(current[index] / (2 * math.pi * frequencies[index] * output[index]))


# -----------------------------------------------------------------------------
# Kicks
# -----------------------------------------------------------------------------

def kick_instants(edge, following):
    """Kick times across a stage's edge: a fifth of them in the tail before
    it, where the node sits at its rail and a kick decays, and the rest from
    the edge's start until the next stage's edge has passed."""
    crossing, transition = edge["crossing"], edge["transition"]
    start = max(crossing - 3 * transition, crossing - 0.45 * PERIOD)
    middle = crossing - transition
    end = following["crossing"] + following["transition"] if following else crossing + transition
    tail = int(round(KICKS * KICK_TAIL_SHARE))
    return np.concatenate([np.linspace(start, middle, tail, endpoint=False),
                           np.linspace(middle, end, KICKS - tail)])


def kick_plan(stages):
    """Cycles of one kick run: the warm cycles, then each stage's kicks in
    turn, with a reference cycle before every KICKS_PER_REFERENCE kicks and
    one at the end. Returns ({kicked cycle: (stage, kick)}, reference
    cycles, cycle count)."""
    kicked = {}
    references = []
    cycle = WARM_CYCLES
    for count, (stage, kick) in enumerate((stage, kick) for stage in stages for kick in range(KICKS)):
        if count % KICKS_PER_REFERENCE == 0:
            references.append(cycle)
            cycle += 1
        kicked[cycle] = (stage, kick)
        cycle += 1
    references.append(cycle)
    return kicked, references, cycle + 1


def kick_starts(plan, offsets):
    """Start time of every kick of a run, in time order."""
    kicked = plan[0]
    return sorted(source_edge(cycle, rising) + offsets[(stage, rising)][kick]
                  for cycle, (stage, kick) in kicked.items() for rising in (True, False))


def kick_lines(bench, code, name, plan, charges, offsets, node_of):
    """charges and offsets map (stage, rising) to one value a kick; each
    kicked cycle kicks its stage on both edges."""
    kicked, _, cycles = plan
    lines = bench.circuit("budget bench: %s" % name, code, "klu")
    lines.append("* charge kicks")
    # One pulse source a kick. A PWL source sets each corner's breakpoint
    # only once it has landed exactly on the one before, and a missed corner
    # leaves every later kick of that source unresolved.
    for cycle, (stage, kick) in sorted(kicked.items()):
        for rising in (True, False):
            time = source_edge(cycle, rising) + offsets[(stage, rising)][kick]
            current = charges[(stage, rising)][kick] / (KICK_RISE + KICK_FLAT)
            lines.append("Ikick_%d_%s 0 %s pulse(0 %.6e %.9e %g %g %g 1)"
                         % (cycle, "rise" if rising else "fall", node_of[stage], current, time, KICK_RISE,
                            KICK_RISE, KICK_FLAT))
    # The run ends one period after the last cycle's falling source edge, so
    # every edge that kick_figures looks for lies inside it. Ending at the
    # next rising edge left the last falling dqs90 edge outside at ss, 125 C
    # with the wiring at 1.225.
    lines += ["", ".control", "set num_threads=1", "save v(dqs90)",
              "tran 1p %.6g 0 %.6g" % (kick_stop(cycles), KICK_STEP),
              "wrdata %s.txt v(dqs90)" % name]
    return lines


def kick_stop(cycles):
    """End of a kick run of cycles cycles: one period past the last falling
    source edge, the end of the window that kick_figures searches."""
    return source_edge(cycles - 1, False) + PERIOD


def missed_kicks(times, starts):
    """Kick starts with no time point on them: the step went past them."""
    times = np.asarray(times, dtype=float)
    missed = []
    for start in starts:
        index = int(np.searchsorted(times, start))
        nearest = min(abs(times[k] - start) for k in (index - 1, index) if 0 <= k < times.size)
        if nearest > KICK_HIT:
            missed.append(start)
    return missed


def kick_figures(times, output, plan, charges, level):
    """Sensitivities {(stage, rising): one a kick} and the numerical floor
    from the dqs90 waveform of a kick run. Each delay runs from the source
    edge of its cycle to the first dqs90 crossing after it. A kick on dqs90
    just after its crossing can take it back over the level for a moment,
    and the first crossing is the edge a receiver would take."""
    kicked, references, cycles = plan
    result = {}
    floors = []
    for rising in (True, False):
        found = crossings(times, output, level, rising)
        delays = {}
        for cycle in range(WARM_CYCLES, cycles):
            launch = source_edge(cycle, rising)
            inside = found[(found > launch) & (found <= launch + PERIOD)]
            if not inside.size:
                raise BudgetError("no dqs90 edge follows the source edge of cycle %d" % cycle)
            delays[cycle] = float(inside[0] - launch)
        cycle_charges = {cycle: charges[(stage, rising)][kick] for cycle, (stage, kick) in kicked.items()}
        sensitivity = kick_sensitivity(delays, references, cycle_charges)
        for cycle, (stage, kick) in kicked.items():
            result.setdefault((stage, rising), [None] * KICKS)[kick] = sensitivity[cycle]
        floors.append(reference_floor(delays, references))
    return result, max(floors)


def run_kicks(bench, code, name, plan, charges, offsets, node_of):
    table = os.path.join(bench.folder, name + ".txt")
    if os.path.exists(table):
        os.remove(table)
    bench.run(name, kick_lines(bench, code, name, plan, charges, offsets, node_of), "kicks")
    times, values = read_table(table, 1)
    missed = missed_kicks(times, kick_starts(plan, offsets))
    if missed:
        raise BudgetError("%s: %d kicks fell between time points, the first at %.1f ps"
                          % (name, len(missed), missed[0] * 1e12))
    try:
        return kick_figures(times, values[0], plan, charges, bench.half)
    except BudgetError as problem:
        raise BudgetError("%s: %s" % (name, problem)) from None


# =============================================================================
# Bench
# =============================================================================

def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_CORNER"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BudgetError("%s not set; run it through signoff" % ", ".join(missing))
    env = {"header": os.environ["SIGNOFF_HEADER"], "netlist": os.environ["SIGNOFF_NETLIST"],
           "folder": os.environ["SIGNOFF_DIR"], "corner": os.environ["SIGNOFF_CORNER"]}
    try:
        env["vdd"] = float(os.environ["SIGNOFF_VDD"])
        env["temp"] = float(os.environ["SIGNOFF_TEMP"])
    except ValueError:
        raise BudgetError("SIGNOFF_VDD and SIGNOFF_TEMP must be numbers") from None
    check_temperature(env["header"], env["temp"])
    try:
        env["netlist"] = scaled_netlist(env["netlist"], env["folder"])
    except ModelError as problem:
        raise BudgetError(str(problem)) from None
    return env


def check_temperature(header, temperature):
    """The corner header must set exactly the run's temperature, once."""
    if not os.path.exists(header):
        raise BudgetError("no corner header at %s" % header)
    with open(header) as handle:
        found = re.findall(r"(?im)^\s*\.temp\s+(\S+)\s*$", handle.read())
    if len(found) != 1:
        raise BudgetError("the corner header %s must set .temp once" % header)
    try:
        value = float(found[0])
    except ValueError:
        raise BudgetError("the corner header sets .temp %s" % found[0]) from None
    if abs(value - temperature) > 1e-9:
        raise BudgetError("the corner header sets .temp %g, SIGNOFF_TEMP is %g" % (value, temperature))


def process_cpu():
    """User and system time of this process and of the children it waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def halves(items):
    return [items[0::2], items[1::2]]


def measure(bench, code):
    """Runs every deck at the code, at most WORKERS at once, and returns the
    stages' edges, sensitivities, noise densities and supply figures."""
    stages = path_stages(code[0])
    node_of = dict(stages)
    nodes = ["dqs"] + [node for _, node in stages]
    names = [stage for stage, _ in stages]
    vdd = bench.vdd
    keys = [(stage, rising) for rising in (True, False) for stage in names]

    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        # waveforms at the corner supply, and the supply steps
        nominal = pool.submit(bench.run, "waves", wave_lines(bench, code, "waves", [vdd], nodes), "waves")
        steps = pool.submit(bench.run, "supply",
                            wave_lines(bench, code, "supply", [vdd + SUPPLY_STEP, vdd - SUPPLY_STEP], nodes),
                            "supply")
        nominal.result()
        times, values = read_table(os.path.join(bench.folder, "waves_0.txt"), len(nodes))
        found = {rising: edges(times, values, stages, rising, [bench.half] * len(nodes), vdd)
                 for rising in (True, False)}
        edge_of = {(edge["stage"], rising): edge for rising in (True, False) for edge in found[rising][1:]}

        # noise at each crossing: the frozen figure and the kick charges
        spectra = run_noise(bench, code, "noise_crossing", nodes,
                            [(node_of[stage], frozen(times, values, nodes, edge_of[(stage, rising)]["crossing"]))
                             for stage, rising in keys])
        at_crossing = {key: {"rms": integrated_rms(spectrum[0], spectrum[1]), "capacitance": capacitance(spectrum)}
                       for key, spectrum in zip(keys, spectra)}

        # kick instants across each edge, and kick runs and noise runs at them
        instants = {}
        for rising in (True, False):
            for this, following in zip(found[rising][1:], found[rising][2:] + [None]):
                instants[(this["stage"], rising)] = kick_instants(this, following)
        offsets = {key: instants[key] - source_edge(WARM_CYCLES, key[1]) for key in keys}
        charges = {key: [KICK_VOLTS * at_crossing[key]["capacitance"]] * KICKS for key in keys}
        kick_runs = [pool.submit(run_kicks, bench, code, "kicks_%d" % number, kick_plan(group), charges, offsets,
                                 node_of) for number, group in enumerate(halves(names))]
        chosen = noise_kicks()
        noise_runs = []
        for number, group in enumerate(halves(names)):
            order = [(stage, rising) for stage in group for rising in (True, False)]
            analyses = [(node_of[stage], frozen(times, values, nodes, instants[(stage, rising)][kick]))
                        for stage, rising in order for kick in chosen]
            noise_runs.append((order, pool.submit(run_noise, bench, code, "noise_%d" % number, nodes, analyses)))

        steps.result()
        high = read_table(os.path.join(bench.folder, "supply_0.txt"), len(nodes))
        low = read_table(os.path.join(bench.folder, "supply_1.txt"), len(nodes))
        supply = {}
        for rising in (True, False):
            for stage, value in zip(names, supply_sensitivity(high, low, stages, rising, bench.half, SUPPLY_STEP,
                                                              vdd)):
                supply[(stage, rising)] = value / 1e3

        isf = {}
        floors = []
        for future in kick_runs:
            result, floor = future.result()
            isf.update(result)
            floors.append(floor)
        densities = {}
        for order, future in noise_runs:
            spectra = future.result()
            for number, key in enumerate(order):
                found_densities = [band_density(spectrum[0], spectrum[2], WHITE_BAND)
                                   for spectrum in spectra[number * len(chosen):(number + 1) * len(chosen)]]
                densities[key] = np.interp(instants[key], instants[key][chosen], found_densities)

    return {"stages": stages, "keys": keys, "found": found, "edge_of": edge_of, "instants": instants,
            "offsets": offsets, "charges": charges, "isf": isf, "floor": max(floors), "densities": densities,
            "at_crossing": at_crossing, "supply": supply}


def figures(data, folder):
    """Each stage's thermal and frozen jitter, and the checks on the kicks.
    The kicks, sensitivities and densities go to kicks.txt in folder."""
    thermal = {}
    frozen_jitter = {}
    end_share = 0.0
    smallest = math.inf
    rows = ["# stage edge offset_ps sensitivity_ps_per_fc density_pa_per_rthz"]
    for key in data["keys"]:
        sensitivity = data["isf"][key]
        magnitude = np.abs(np.array(sensitivity))
        peak = float(np.max(magnitude))
        if peak <= 0:
            raise BudgetError("no kick moved the edge at %s" % key[0])
        end_share = max(end_share, magnitude[0] / peak, magnitude[-1] / peak)
        smallest = min(smallest, peak * max(data["charges"][key]))
        thermal[key] = thermal_rms(data["instants"][key], sensitivity, data["densities"][key])
        # noise over slew at the crossing, a check on the kick figure
        frozen_jitter[key] = data["at_crossing"][key]["rms"] / data["edge_of"][key]["slew"]
        for offset, value, density in zip(data["offsets"][key], sensitivity, data["densities"][key]):
            rows.append("%s %s %.2f %.5g %.5g" % (key[0], "rise" if key[1] else "fall", offset * 1e12,
                                                value * 1e-3, density * 1e12))
    with open(os.path.join(folder, "kicks.txt"), "w") as out:
        out.write("\n".join(rows) + "\n")
    return thermal, frozen_jitter, end_share, smallest


def main():
    env = environment()
    bench = Bench(env)
    code, unit_delay, search_runs = search_code(bench)
    data = measure(bench, code)
    thermal, frozen_jitter, end_share, smallest = figures(data, bench.folder)
    names = [stage for stage, _ in data["stages"]]

    print(NOTE)
    print("vdd_v = %.4g" % env["vdd"])
    print("temp_c = %g" % env["temp"])
    print("slave_coarse = %d" % code[0])
    print("slave_fine = %d" % code[1])
    print("unit_delay_ps = %.2f" % (unit_delay * 1e12))
    print("search_runs = %d" % search_runs)
    print("stages = %d" % len(names))
    print("kicks = %d" % (2 * KICKS * len(names)))
    print("noise_analyses = %d" % (2 * (len(noise_kicks()) + 1) * len(names)))
    totals = {}
    for rising in (True, False):
        tag = "rise" if rising else "fall"
        path = data["found"][rising]
        print("path_delay_%s_ps = %.2f" % (tag, (path[-1]["crossing"] - path[0]["crossing"]) * 1e12))
        for stage, before, after in zip(names, path[:-1], path[1:]):
            key = (stage, rising)
            print("delay_%s_%s_ps = %.2f" % (stage, tag, (after["crossing"] - before["crossing"]) * 1e12))
            print("thermal_%s_%s_ps = %.5f" % (stage, tag, thermal[key] * 1e12))
            print("frozen_%s_%s_ps = %.5f" % (stage, tag, frozen_jitter[key] * 1e12))
            print("supply_%s_%s_ps_per_mv = %.5f" % (stage, tag, data["supply"][key] * 1e12))
        totals[rising] = [root_sum_square(thermal[(stage, rising)] for stage in names),
                          root_sum_square(frozen_jitter[(stage, rising)] for stage in names),
                          plain_sum(data["supply"][(stage, rising)] for stage in names)]
        print("random_jitter_%s_ps = %.5f" % (tag, totals[rising][0] * 1e12))
        print("frozen_jitter_%s_ps = %.5f" % (tag, totals[rising][1] * 1e12))
        print("supply_%s_ps_per_mv = %.4f" % (tag, totals[rising][2] * 1e12))
    print("kick_floor_ps = %.4f" % (data["floor"] * 1e12))
    print("kick_smallest_peak_ps = %.4f" % (smallest * 1e12))
    print("kick_end_share = %.3f" % end_share)
    print("frozen_jitter_rms_ps = %.5f" % (worse(totals[True][1], totals[False][1])[1] * 1e12))
    print("supply_ps_per_mv = %.4f" % (worse(totals[True][2], totals[False][2])[1] * 1e12))
    print("random_jitter_rms_ps = %.5f" % (worse(totals[True][0], totals[False][0])[1] * 1e12))
    for part, seconds in sorted(bench.cpu.items()):
        print("cpu_%s_s = %.1f" % (part, seconds))
    print("process_cpu_s = %.1f" % process_cpu())

    if end_share > END_SHARE_MAX:
        raise BudgetError("a kick window ends where the sensitivity is still %.2f of its peak" % end_share)
    if data["floor"] > FLOOR_SHARE_MAX * smallest:
        raise BudgetError("the kicks' numerical floor (%.3f ps) is over %.0f %% of the smallest kick's effect"
                          % (data["floor"] * 1e12, FLOOR_SHARE_MAX * 100))


if __name__ == "__main__":
    try:
        main()
    except (BudgetError, ModelError, OSError, ValueError) as problem:
        print("budget.py: %s" % problem, file=sys.stderr)
        sys.exit(1)
