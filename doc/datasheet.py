#!/usr/bin/env python3
# =============================================================================
# datasheet.py   Datasheet of carryoverdll from a sign-off run
# =============================================================================
# Usage: python3 doc/datasheet.py copy RUN_DIR RUN_NAME OUT_DIR
#        python3 doc/datasheet.py write VALUES_DIR PLOT_DIR OUT_MD

import csv
import fnmatch
import glob
import json
import math
import os
import re
import struct
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
FIGURES_HEADER = ["figure", "where", "value"]
WHERE = re.compile(r"^(\w+)(?: temp=(-?\d+(?:\.\d+)?))?(?: sample (\d+))?$")
RUN_LINE = re.compile(r"^# run: (.+)$")
LOG_LINE = re.compile(r"^(\w+) = (\S+)$")

# Figures of a whole run rather than of a place, such as the drawn area
RUN_WIDE = "run"


class DatasheetError(Exception):
    pass


# =============================================================================
# Sources
# =============================================================================
# Each figure's source by the first matching prefix of its name. Every bench
# that holds a delay unit simulates the extracted unit in every position,
# whatever netlist signoff names for the row (it names a row without a cell
# "schematic"), so the bench decides and the values file's netlist column
# is not used.

SOURCES = [
    ("loop.transistor_", "layout and schematic, transistor run"),
    ("loop.phase_error", "layout and schematic, transistor run"),
    ("loop.model_",      "model against line pass"),
    ("loop.",            "stand-ins, settling run"),
    ("model.",           "model"),
    ("unit.",            "layout"),
    ("fine.",            "layout"),
    ("coarse_step.",     "layout and schematic"),
    ("burst.",           "layout and schematic"),
    ("retime_reset.",    "layout and schematic"),
    ("mismatch.",        "layout and schematic"),
    ("jitter.",          "layout and schematic"),
    ("power.",           "layout and schematic"),
    ("retime.",          "schematic"),
    ("upd_ok_fall.",     "schematic"),
    ("pd_offset.",       "schematic"),
    ("div8.",            "schematic"),
    ("logic.",           "RTL"),
    ("flow.",            "routed netlist"),
    ("budget.",          "estimate"),
]

SOURCE_NOTES = [
    ("layout", "unit and fine benches",
     "extracted layout of the unit under test, between the previous unit's cell 0 and fine stage and "
     "the next unit's cell 0, both cut from the extracted layout, with the retime's clock stage on each tap"),
    ("layout and schematic", "burst, coarse_step, retime_reset, mismatch, jitter and power benches",
     "extracted layout in every unit position, every other block a schematic"),
    ("schematic", "retime, upd_ok_fall, pd_offset and div8 benches",
     "schematics, no delay unit"),
    ("stand-ins, settling run", "loop bench, settling run",
     "Verilog-A stand-in units fitted to the extracted layout, XSPICE retime registers and "
     "divider, the controller's RTL, and the receivers, obufs, detector, unit 1's input stage "
     "and unit 4's fine stage at code 0 as transistors"),
    ("layout and schematic, line pass", "loop bench, line pass",
     "four extracted units with their retimes' loads, the receivers, obufs and detector as "
     "schematics, at the codes of the settling run"),
    ("layout and schematic, transistor run", "loop bench, transistor run",
     "the whole core, extracted units and schematic blocks, with codes from sources and one "
     "fine step across the detector's decision"),
    ("model", "model bench",
     "behavioural model fitted to block benches on the extracted layout and schematics, "
     "with the controller in RTL"),
    ("model against line pass", "loop bench",
     "the model's response to a 50 ps phase step against the line pass"),
    ("RTL", "logic bench", "the controller's RTL in Icarus"),
    ("routed netlist", "flow", "the controller through the kit's OpenROAD flow"),
    ("estimate", "budget", "noise budget from .noise results and delay sensitivities"),
]


def source(figure):
    for prefix, label in SOURCES:
        if figure.startswith(prefix):
            return label
    raise DatasheetError(f"no source is known for the figure {figure}")


# =============================================================================
# Configurations and pending list
# =============================================================================

def load_config(path, root=ROOT):
    """Rows and corners of one configuration, its included file first."""
    try:
        with open(path, "rb") as file:
            data = tomllib.load(file)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"cannot read {path}: {error}")
    rows, corners = [], []
    if "include" in data:
        _, corners, rows = load_config(os.path.join(root, data["include"]), root)
    corners = corners + data.get("corner", [])
    name = data.get("name", os.path.basename(path).split(".")[0])
    for spec in data.get("spec", []):
        for key in ("name", "figure", "unit"):
            if key not in spec:
                raise DatasheetError(f"{path}: a row has no {key}")
        if "min" not in spec and "max" not in spec:
            raise DatasheetError(f"{path}: row {spec['name']} has no bound")
        rows.append({
            "name": spec["name"],
            "figure": spec["figure"],
            "unit": spec["unit"],
            "min": spec.get("min"),
            "max": spec.get("max"),
            "corners": spec.get("corners"),
            "temps": spec.get("at", {}).get("temp"),
            "samples": spec.get("samples"),
            "stretch": bool(spec.get("stretch", False)),
        })
    return name, corners, rows


def load_configs(signoff_dir, root=ROOT):
    """Every configuration in the folder, each with its name on its rows."""
    paths = sorted(path for path in glob.glob(os.path.join(signoff_dir, "*.toml"))
                   if not path.endswith(".limits.toml"))
    if not paths:
        raise DatasheetError(f"no configuration in {signoff_dir}")
    configs = []
    for path in paths:
        name, corners, rows = load_config(path, root)
        if not corners:
            raise DatasheetError(f"{path}: no corner")
        names = [corner["name"] for corner in corners]
        for row in rows:
            row["config"] = name
            if row["corners"] is None:
                row["corners"] = names
        configs.append((name, corners, rows))
    return configs


def places(row):
    """(corner, temperature) pairs at which a row is judged, in table order."""
    temps = row["temps"] or [None]
    return [(corner, temp) for corner in row["corners"] for temp in temps]


def load_pending(path):
    """Keys and reasons of the pending list, in file order."""
    try:
        with open(path) as file:
            lines = file.read().splitlines()
    except OSError as error:
        raise DatasheetError(f"cannot read the pending list: {error}")
    pending = []
    for line in lines:
        if not line.strip() or line.startswith("#"):
            continue
        words = line.split(None, 1)
        if len(words) != 2:
            raise DatasheetError(f"pending entry without a reason: '{line}'")
        pending.append((words[0], words[1].strip()))
    return pending


def pending_reason(pending, config, name):
    key = f"{config}:spec:{name}"
    for pattern, reason in pending:
        if fnmatch.fnmatchcase(key, pattern):
            return reason
    return None


# =============================================================================
# Values of a run
# =============================================================================

def parse_where(where, context):
    match = WHERE.match(where)
    if not match:
        raise DatasheetError(f"{context}: unreadable place '{where}'")
    corner, temp, sample = match.groups()
    return corner, (float(temp) if temp is not None else None), (int(sample) if sample else None)


def parse_number(text, context):
    try:
        value = float(text)
    except ValueError:
        raise DatasheetError(f"{context}: '{text}' is not a number")
    if not math.isfinite(value):
        raise DatasheetError(f"{context}: '{text}' is not a finite number")
    return value


def read_table(path, header):
    """Comment lines, then a CSV table with the given header. Returns the
    run name from the '# run:' line (or None) and the data rows."""
    try:
        with open(path, newline="") as file:
            lines = file.read().splitlines()
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error}")
    run = None
    start = 0
    while start < len(lines) and lines[start].startswith("#"):
        match = RUN_LINE.match(lines[start])
        if match:
            run = match.group(1).strip()
        start += 1
    if start >= len(lines) or lines[start] != ",".join(header):
        raise DatasheetError(f"{path}: no header '{','.join(header)}'")
    rows = []
    for number, fields in enumerate(csv.reader(lines[start + 1:]), start + 2):
        if len(fields) != len(header):
            raise DatasheetError(f"{path}:{number}: {len(fields)} fields, not {len(header)}")
        rows.append((f"{path}:{number}", fields))
    return run, rows


def read_values(path):
    """A values file: {(row, corner, temp, sample): value} and the run."""
    run, rows = read_table(path, VALUES_HEADER)
    values = {}
    for context, (name, where, text, _unit, _netlist) in rows:
        key = (name,) + parse_where(where, context)
        if key in values:
            raise DatasheetError(f"{context}: second value of {name} at {where}")
        values[key] = parse_number(text, context)
    return run, values


def read_figures(path):
    """A figures file: {(figure, corner, temp): value} and the run. A whole
    run's figure has corner 'run'."""
    run, rows = read_table(path, FIGURES_HEADER)
    figures = {}
    for context, (figure, where, text) in rows:
        if "." not in figure:
            raise DatasheetError(f"{context}: figure '{figure}' names no bench")
        corner, temp, sample = parse_where(where, context)
        if sample is not None:
            raise DatasheetError(f"{context}: a logged figure has no sample")
        key = (figure, corner, temp)
        if key in figures:
            raise DatasheetError(f"{context}: second value of {figure} at {where}")
        figures[key] = parse_number(text, context)
    return run, figures


def load_run(values_dir, configs):
    """Values of every configuration and the logged figures, from one run."""
    runs = set()
    values = {}
    for name, _, _ in configs:
        run, found = read_values(os.path.join(values_dir, f"{name}.values.csv"))
        runs.add(run)
        values[name] = found
    run, figures = read_figures(os.path.join(values_dir, "figures.csv"))
    runs.add(run)
    if None in runs:
        raise DatasheetError(f"a file in {values_dir} has no '# run:' line")
    if len(runs) != 1:
        raise DatasheetError(f"the files in {values_dir} name different runs: {sorted(runs)}")
    return runs.pop(), values, figures


def row_figures(row, values, figures):
    """Figures of a row at each place: {(corner, temp): [(value, sample, logged)]}.
    Values of the configuration come first; a place with none takes the
    bench's logged figure there."""
    found = {}
    own = values.get(row["config"], {})
    for (name, corner, temp, sample), value in own.items():
        if name == row["name"]:
            found.setdefault((corner, temp), []).append((value, sample, False))
    for place in places(row):
        if place not in found and (row["figure"],) + place in figures:
            found[place] = [(figures[(row["figure"],) + place], None, True)]
    for entries in found.values():
        entries.sort(key=lambda entry: (entry[1] is not None, entry[1] or 0))
    return found


# =============================================================================
# Judging a figure against its limit
# =============================================================================

def margin(value, low, high):
    """Distance inside the limits, negative outside."""
    inside = math.inf
    if low is not None:
        inside = min(inside, value - low)
    if high is not None:
        inside = min(inside, high - value)
    return inside


def worst(entries, low, high):
    """The entry nearest to or farthest beyond its limits. Equal margins go
    to the larger magnitude, then the larger value, so that the pick never
    depends on the order of the entries."""
    if not entries:
        raise DatasheetError("no figure to pick the worst from")
    return min(entries, key=lambda entry: (margin(entry[0], low, high), -abs(entry[0]), -entry[0]))


def limit_text(row):
    low, high = row["min"], row["max"]
    if low is not None and high is not None:
        return f"{number(low)} to {number(high)}"
    if low is not None:
        return f"at least {number(low)}"
    return f"at most {number(high)}"


def number(value):
    return f"{value:g}"


def place_text(corner, temp, sample=None):
    text = corner if temp is None else f"{corner}, {number(temp)} C"
    return text if sample is None else f"{text}, sample {sample}"


def status(row, found, reason):
    if row["stretch"]:
        return "stretch"
    if reason is not None:
        return "open"
    judged = [found[place] for place in places(row) if place in found]
    if len(judged) < len(places(row)):
        return "no figure"
    if any(margin(entry[0], row["min"], row["max"]) < 0 for entries in judged for entry in entries):
        return "missed"
    return "met"


def corner_cell(row, found, corner):
    if corner not in row["corners"]:
        return "-"
    texts = []
    for temp in row["temps"] or [None]:
        entries = found.get((corner, temp))
        if not entries:
            texts.append("none")
        elif len(entries) > 1:
            value = worst(entries, row["min"], row["max"])[0]
            texts.append(f"{number(value)} ({len(entries)} samples)")
        else:
            texts.append(number(entries[0][0]))
    return " / ".join(texts)


def result_line(row, found, reason, run, corners):
    """One line of the results table."""
    label = row["name"] + (" (stretch)" if row["stretch"] else "")
    cells = [corner_cell(row, found, corner) for corner in corners]
    judged = [(entry, place) for place in places(row) for entry in found.get(place, [])]
    if judged:
        pick = worst([entry + (place,) for entry, place in judged], row["min"], row["max"])
        value, sample, _, (corner, temp) = pick
        worst_text = f"{number(value)} ({place_text(corner, temp, sample)})"
        source_text = source(row["figure"])
        run_text = run
    else:
        worst_text = source_text = run_text = "-"
    return "| " + " | ".join([label, limit_text(row), row["unit"], *cells, worst_text,
                              source_text, run_text, status(row, found, reason)]) + " |"


# =============================================================================
# Copy of a run beside the generator
# =============================================================================

# A bench's own stop message ("budget.py: ..."); its run gives no figure
STOP_LINE = re.compile(r"^\w+\.(tcl|py): ")


def log_figures(path):
    """A bench log's figures, or None where the log is missing or ends in
    the bench's own stop message."""
    figures = {}
    try:
        with open(path) as file:
            for line in file:
                if STOP_LINE.match(line):
                    return None
                match = LOG_LINE.match(line.strip())
                if match:
                    figures[match.group(1)] = match.group(2)
    except OSError:
        return None
    return figures


def run_folder(spec_dir, bench, corner, temp):
    """A bench's folder at one place: signoff run names it CORNER_temp_T and
    signoff sim CORNER_temp_T.0."""
    if temp is None:
        names = [corner]
    else:
        names = [f"{corner}_temp_{number(temp)}", f"{corner}_temp_{temp:.1f}"]
    for name in names:
        folder = os.path.join(spec_dir, bench, name)
        if os.path.isdir(folder):
            return folder
    return None


def where_text(corner, temp):
    return corner if temp is None else f"{corner} temp={number(temp)}"


def copy_run(run_dir, run_name, out_dir, signoff_dir, root=ROOT):
    """Copies each configuration's values, and writes figures.csv with the
    figures that the values lack (read from each bench's log), the power
    bench's breakdown and the whole run's figures of each report."""
    if not run_name.strip() or "\n" in run_name:
        raise DatasheetError("the run needs a one-line name")
    configs = load_configs(signoff_dir, root)
    rule = "# " + "=" * 77 + "\n"
    note = (rule + "# {file}   {about}\n" + rule +
            "# Generated by doc/datasheet.py copy (make run-copy) from {path} of the {run}.\n"
            "# run: {run}\n")
    copies = {}
    figures = []
    for name, _, rows in configs:
        spec_dir = os.path.join(run_dir, name, "spec")
        source_path = os.path.join(spec_dir, "values.csv")
        _, values = read_values(source_path)
        with open(source_path) as file:
            copies[f"{name}.values.csv"] = note.format(
                file=f"{name}.values.csv", about="Sign-off values of one configuration, copied from a run",
                path=f"{name}/spec/values.csv", run=run_name) + file.read()

        # Places with no value, from the bench's own log
        for row in rows:
            if row["samples"]:
                continue
            bench, figure = row["figure"].split(".", 1)
            for corner, temp in places(row):
                if any(key[:3] == (row["name"], corner, temp) for key in values):
                    continue
                folder = run_folder(spec_dir, bench, corner, temp)
                logged = log_figures(os.path.join(folder, "command.log")) if folder else None
                if logged and figure in logged:
                    entry = (row["figure"], where_text(corner, temp), logged[figure])
                    if entry not in figures:
                        figures.append(entry)

        # Power breakdown
        for row in rows:
            if not row["figure"].startswith("power."):
                continue
            for corner, temp in places(row):
                folder = run_folder(spec_dir, "power", corner, temp)
                logged = log_figures(os.path.join(folder, "command.log")) if folder else None
                if not logged:
                    raise DatasheetError(f"no power bench log at {where_text(corner, temp)} in {spec_dir}")
                for figure, value in logged.items():
                    if figure.endswith("cpu_s"):
                        continue
                    entry = (f"power.{figure}", where_text(corner, temp), value)
                    if entry not in figures:
                        figures.append(entry)

        # The slave path's supply sensitivity from the noise budget, at each
        # place where the budget did not stop
        for row in rows:
            if not row["figure"].startswith("budget."):
                continue
            for corner, temp in places(row):
                folder = run_folder(spec_dir, "budget", corner, temp)
                logged = log_figures(os.path.join(folder, "command.log")) if folder else None
                if logged and "supply_ps_per_mv" in logged:
                    entry = ("budget.supply_ps_per_mv", where_text(corner, temp), logged["supply_ps_per_mv"])
                    if entry not in figures:
                        figures.append(entry)

        # Whole run's figures, such as the drawn area
        report_path = os.path.join(run_dir, name, "report.json")
        try:
            with open(report_path) as file:
                report = json.load(file)
        except (OSError, ValueError) as error:
            raise DatasheetError(f"cannot read {report_path}: {error}")
        for figure, value in sorted(report.get("figures", {}).items()):
            if not figure.startswith("spec."):
                figures.append((figure, RUN_WIDE, repr(float(value))))

    # Nothing is written until every part has been read
    lines = [",".join(FIGURES_HEADER)]
    for figure, where, value in figures:
        parse_number(value, f"{figure} at {where}")
        lines.append(f"{figure},{where},{value}")
    copies["figures.csv"] = note.format(
        file="figures.csv", about="Bench log and report figures of a sign-off run",
        path="the bench logs and reports", run=run_name) + \
        "\n".join(lines) + "\n"
    os.makedirs(out_dir, exist_ok=True)
    for file_name, text in copies.items():
        with open(os.path.join(out_dir, file_name), "w") as out:
            out.write(text)


# =============================================================================
# Ports and registers, checked against the RTL and the core netlist
# =============================================================================

# name, direction, width, block whose port list holds it, function
PORTS = [
    ("VDD, VSS", "supply", 1, "core", "1.8 V ±5 %"),
    ("ck", "in", 1, "core", "controller clock, 400 to 533 MHz, stopped low in self-refresh"),
    ("dqs", "in", 1, "core", "read strobe, in bursts, low when idle"),
    ("dqs90", "out", 1, "core", "strobe delayed by a quarter period, drives 200 fF"),
    ("rst_n", "in", 1, "core", "asynchronous reset, active low, of the controller, the divider and "
     "every retime, released while ck is low"),
    ("standby", "in", 1, "ctrl", "self-refresh request (section 3)"),
    ("upd_ok", "in", 1, "core", "read path idle, a level in the ck domain. It must fall at least 4 "
     "ck cycles before the first dqs edge of a burst, because the slave code can still load on "
     "the next two ck edges."),
    ("lock", "out", 1, "ctrl", "set after two alternations of the decision, cleared after three "
     "updates in one direction"),
    ("lost", "out", 1, "ctrl", "set after 16 updates in one direction. It releases the slave's "
     "carry hold and never restarts the search."),
    ("oor", "out", 1, "ctrl", "code at an end of its range with the decision asking for more, or a "
     "failed search"),
    ("reg_ovr", "in", 1, "ctrl", "register, table below"),
    ("reg_coarse", "in", 4, "ctrl", "register, table below"),
    ("reg_fine", "in", 5, "ctrl", "register, table below"),
    ("reg_k", "in", 5, "ctrl", "register, table below"),
    ("reg_restart", "in", 1, "ctrl", "register, table below"),
    ("rb_coarse", "out", 4, "ctrl", "readback, table below"),
    ("rb_fine", "out", 5, "ctrl", "readback, table below"),
    ("rb_state", "out", 3, "ctrl", "readback, table below"),
]


def read_text(path):
    try:
        with open(path) as file:
            return file.read()
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error}")


def rtl_ports(path):
    """{name: (direction, width)} of the first module's port list."""
    text = read_text(path)
    header = re.search(r"module\s+\w+\s*\((.*?)\);", text, re.S)
    if not header:
        raise DatasheetError(f"{path}: no module port list")
    ports = {}
    for direction, high, name in re.findall(
            r"(input|output)\s+logic\s*(?:\[(\d+):0\])?\s*(\w+)", header.group(1)):
        ports[name] = ("in" if direction == "input" else "out", int(high) + 1 if high else 1)
    return ports, text


def rtl_states(text, path):
    states = re.findall(r"\b([A-Z]+)\s*=\s*3'd(\d)", text)
    if len(states) != 8:
        raise DatasheetError(f"{path}: found {len(states)} controller states, not 8")
    return ", ".join(f"{code} {name}" for name, code in sorted(states, key=lambda state: int(state[1])))


def rtl_constant(text, name, path):
    match = re.search(rf"localparam\s+logic\s*\[\d+:0\]\s*{name}\s*=\s*\d+'d(\d+)", text)
    if not match:
        raise DatasheetError(f"{path}: no constant {name}")
    return int(match.group(1))


def core_ports(path):
    text = read_text(path)
    match = re.search(r"^\.subckt\s+dll_core\s+(.*?)^(?!\+)", text, re.S | re.M | re.I)
    if not match:
        raise DatasheetError(f"{path}: no dll_core subcircuit")
    return set(match.group(1).replace("+", " ").split())


def check_ports(root=ROOT):
    """Checks the port table against its sources and returns the figures of
    the RTL that the register table quotes."""
    rtl_path = os.path.join(root, "rtl", "dll_ctrl.sv")
    ports, text = rtl_ports(rtl_path)
    core = core_ports(os.path.join(root, "circuits", "dll_core.sp"))
    for name, direction, width, block, _ in PORTS:
        for single in name.split(", "):
            if block == "core":
                if single not in core:
                    raise DatasheetError(f"port {single} is not a port of dll_core")
            elif ports.get(single) != (direction, width):
                raise DatasheetError(f"port {single} is not a {width}-bit {direction}put of dll_ctrl")
    return {
        "k_reset": rtl_constant(text, "K_RESET", rtl_path),
        "coarse_max": rtl_constant(text, "COARSE_MAX", rtl_path),
        "states": rtl_states(text, rtl_path),
    }


def port_name(name, width):
    return name if width == 1 else f"{name}[{width - 1}:0]"


# =============================================================================
# Plots
# =============================================================================

# file, caption, whether the file names its run in a 'Source' text chunk
PLOTS = [
    ("unit_delay_curves.png", "Code-to-delay curves of the extracted delay unit", True),
    ("lock_transient.png", "Lock transient of the settling run at tt, 533 MHz", True),
    ("jitter_by_source.png", "Jitter at the slave output by source", True),
    ("dly_unit_layout.png", "Drawn delay unit (make layout-png)", False),
]


def png_text(path):
    """The tEXt chunks of a PNG file."""
    with open(path, "rb") as file:
        data = file.read()
    if data[:8] != b"\x89PNG\r\n\x1a\n":
        raise DatasheetError(f"{path} is not a PNG file")
    chunks = {}
    offset = 8
    while offset + 8 <= len(data):
        length, kind = struct.unpack(">I4s", data[offset:offset + 8])
        body = data[offset + 8:offset + 8 + length]
        if kind == b"tEXt" and b"\0" in body:
            key, value = body.split(b"\0", 1)
            chunks[key.decode("latin-1")] = value.decode("latin-1")
        offset += 12 + length
    return chunks


def check_plots(plot_dir):
    """Captions of every listed plot; a missing plot stops the datasheet."""
    missing = [name for name, _, _ in PLOTS if not os.path.isfile(os.path.join(plot_dir, name))]
    if missing:
        raise DatasheetError(f"missing plot(s) in {plot_dir}: {', '.join(missing)}")
    captions = []
    for name, caption, named in PLOTS:
        path = os.path.join(plot_dir, name)
        if named:
            made = png_text(path).get("Source")
            if not made:
                raise DatasheetError(f"{path} does not name its run")
            caption = f"{caption} ({made})"
        captions.append((name, caption))
    return captions


# =============================================================================
# Datasheet text
# =============================================================================

DIAGRAM = r"""
 ck ─►[ckrx]─┬─►[rxf]──►[unit1]►[unit2]►[unit3]►[unit4]──►[obuf]──►[pd d, db]─┐
             │    ▲        ▲        ▲        ▲        ▲   (each tap clocks its    │
             │    └─────[retime] [retime] [retime] [retime]   unit's retime)     │ pd_q
             ├─►[rxf]──►[obuf]─────────────────────────────────────►[pd clk]    │
             │    ▲                                   └──── retime 4's clock      │
             ├─►[div8]── ctl_clk ──►[ controller (SystemVerilog) ]◄──────────────┘
             └─► slave retime clock                   │ master code, slave code, apply
 dqs ─►[ckrx]──►[rxf]──►[unit5 slave]──►[obuf]──► dqs90
                  ▲        ▲
                  └─────[retime] ◄── upd_ok
"""

POWER_PARTS = [
    ("power.receivers_mw", "Receivers (five)"),
    ("power.units_mw", "Delay units (five)"),
    ("power.retimes_mw", "Retimes (five)"),
    ("power.obufs_mw", "Output buffers (three)"),
    ("power.dqs90_obuf_mw", "of them the dqs90 buffer"),
    ("power.pd_mw", "Phase detector"),
    ("power.div8_mw", "Divider"),
    ("power.parts_mw", "Sum of the groups"),
    ("power.active_mw", "Whole core, one supply"),
]


def need(figures, figure, corner="tt", temp=None):
    key = (figure, corner, temp)
    if key not in figures:
        raise DatasheetError(f"the run has no figure {figure} at {where_text(corner, temp)}")
    return figures[key]


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def render(configs, pending, run, values, figures, rtl, captions, plot_prefix, sources):
    corners = configs[0][1]
    corner_names = [corner["name"] for corner in corners]
    rows = [row for _, _, config_rows in configs for row in config_rows]
    found = {(row["config"], row["name"]): row_figures(row, values, figures) for row in rows}
    reasons = {(row["config"], row["name"]): pending_reason(pending, row["config"], row["name"])
               for row in rows}
    out = []
    add = out.append

    add("<!-- Generated by doc/datasheet.py (make datasheet) from the figures of the "
        f"{run} in {sources[0]}/, the configurations in signoff/ and the plots in "
        f"{sources[1]}/. Edit the generator, not this file. -->")
    add("")
    add("# carryoverdll datasheet")
    add("")
    add("carryoverdll is a master/slave delay-locked loop for the read path of a DDR3 PHY "
        "on SKY130 (sky130A), for a 400 to 533 MHz controller clock at 1.8 V ±5 % and -40 to "
        "125 C. It delays the read strobe by a quarter of the clock period and keeps the "
        "delay through self-refresh.")
    add("")

    # 1 Description
    add("## 1 Description")
    add("")
    add("A master line of four identical delay units locks to one period of the controller "
        "clock (ck), and a fifth, identical unit delays the read strobe (dqs) by a quarter "
        "period to give dqs90. A SystemVerilog controller clocked at one eighth of ck "
        "searches for the codes, tracks them by one fine step an update and holds them. In "
        "self-refresh the clock stops and the codes stay in the controller's powered flops and "
        "in the static retiming flops, so on exit tracking resumes from the held codes instead "
        "of searching again.")
    add("")
    add("Each delay unit is a NAND-based coarse line of twelve cells and a fine stage of two "
        "shunt-capacitor inverters with five binary-weighted MOS-capacitor loads each. The "
        "second inverter drives the unit output, and a small inverter on the first one's node "
        "drives the tap for the retime clock. The coarse code c (0 to 11) turns "
        "the edge in cell c and the fine code f (0 to 31) switches the loads, so a unit delays "
        "by about d0 + c s + f L. A carry replaces fine 31 by coarse c + 1 and fine 31 - K, and "
        "fine 0 by coarse c - 1 and fine K. A bang-bang phase detector (a sense-amplifier "
        "flip-flop) beside its two output buffers compares the line with the reference. Each "
        "second receiver is a replica of the unit's fine stage at the fine code of the unit "
        "beside it, and each output buffer's input carries a unit's input load, so the "
        "reference reaches its buffer as unit 1's input does and both buffers see a unit "
        "output's edge at every fine code. Retiming flops clocked by each unit's tap load a "
        "new code in the unit's quiet time, and the slave loads only while upd_ok is high.")
    add("")
    phase = [found[key] for key in found if key[1] == "static_phase_error"]
    if len(phase) != 1:
        raise DatasheetError("the configurations hold no single static_phase_error row")
    phase = phase[0]
    settled = words([number(phase[(corner, None)][0][0]) if (corner, None) in phase else "none"
                     for corner in corner_names])
    add("In lock the controller alternates between the two fine codes on either side of the "
        "detector's decision, and the four units' delay, averaged over them, lies "
        f"{settled} ps from one period at {words(corner_names)} in turn (533 MHz, whole transistor core, "
        f"{run}). Half a fine step of the four units, up to about 11 ps at ss, is the largest "
        "part of it.")
    add("")
    add("The block diagram is shown below.")
    add("")
    add("```" + DIAGRAM + "```")
    add("")

    # 2 Ports and registers
    add("## 2 Ports and registers")
    add("")
    add("The IP's ports are listed below.")
    add("")
    add(table(["Port", "Direction", "Function"],
              [(port_name(name, width), direction, function)
               for name, direction, width, _, function in PORTS]))
    add("")
    add("The register ports are static levels, synchronised by two flops in the controller. "
        "The registers and the readback are listed below.")
    add("")
    add(table(["Register", "Bits", "Reset", "Function"], [
        ("reg_ovr", 1, 0, "while high, both codes follow reg_coarse and reg_fine (state "
         "OVERRIDE), and every release starts a new search"),
        ("reg_coarse", 4, 0, f"override coarse code, with codes above {rtl['coarse_max']} "
         f"clamped to {rtl['coarse_max']}"),
        ("reg_fine", 5, 0, "override fine code"),
        ("reg_k", 5, rtl["k_reset"], "carry step K, legal from 1 to one below the smallest "
         "coarse step over fine step of any corner and temperature"),
        ("reg_restart", 1, 0, "a rising edge starts a new search"),
        ("rb_coarse, rb_fine", "4, 5", 0, "master code in the ctl_clk domain, read twice and "
         "compared"),
        ("rb_state", 3, 0, rtl["states"]),
    ]))
    add("")
    add(f"A coarse ramp that reaches c = {rtl['coarse_max']} without seeing the detector "
        "change from 1 to 0 is a failed search (a stuck detector, or a line shorter than one "
        f"period at every code). The codes then stay at c = {rtl['coarse_max']}, f = 0, "
        "rb_state reads FAILED and oor is held through standby and override until reg_restart, "
        "rst_n or an override release starts a new search. The controller makes legal codes "
        "for any reg_k, but with K = 0 a carry changes the coarse code alone, and with K at or "
        "above the coarse step over the fine step a carry moves the line against the decision.")
    add("")

    # 3 Self-refresh
    add("## 3 Self-refresh entry and exit")
    add("")
    add("Self-refresh is entered and left in the steps below.")
    add("")
    add("1. While ck runs, standby is raised. Within three controller cycles the codes "
        "freeze, lock falls and the slave's apply closes.")
    add("2. The clock keeps running for at least 32 cycles and is then stopped low. dqs stays "
        "low.")
    add("3. While ck is stopped, the codes are held in the controller's flops and the retiming "
        "flops, and the core draws only its leakage (standby_power).")
    add("4. The clock is restarted and runs for at least 32 cycles before standby falls.")
    add("5. When standby falls, the controller waits eight controller cycles (64 input cycles) "
        "in RESUME and then tracks from the held codes. The lock output is set again after two "
        "alternations of the decision.")
    add("")
    add("The sequence's timing is listed below.")
    add("")
    relock = next(row for row in rows if row["name"] == "relock")
    add(table(["Parameter", "Value"], [
        ("standby rising to codes frozen", "at most 3 controller cycles"),
        ("standby rising to ck stopped", "at least 32 ck cycles"),
        ("ck running before standby falls", "at least 32 ck cycles"),
        ("standby falling to tracking", "8 controller cycles (64 ck cycles)"),
        ("standby falling to lock after a 20 C drift",
         f"{limit_text(relock)} ck cycles (relock row)"),
    ]))
    add("")
    add("A standby request during the search (SETTLE, COARSE or FINE) returns the controller "
        "to SETTLE on exit, because a partial code is no guide. A rising edge of reg_restart or "
        "a release of reg_ovr during standby keeps the codes frozen, and the new search starts "
        "at the exit. A failed search stays in FAILED through standby.")
    add("")

    # 4 Operating conditions
    vdds = [corner["vdd"] for corner in corners]
    temps = sorted({temp for row in rows for temp in (row["temps"] or [])}
                   | {corner["temp"] for corner in corners})
    add("## 4 Operating conditions")
    add("")
    add("The IP is specified over the conditions below.")
    add("")
    add(table(["Parameter", "Min", "Typ", "Max", "Unit"], [
        ("Supply VDD", f"{min(vdds):.2f}", "1.80", f"{max(vdds):.2f}", "V"),
        ("Temperature", number(temps[0]), "27", number(temps[-1]), "C"),
        ("Input clock ck", "400", "", "533", "MHz"),
        ("Controller clock ctl_clk (ck / 8)", "50", "", "66.6", "MHz"),
        ("dqs90 load", "", "200", "", "fF"),
    ]))
    add("")
    add("Every row is judged at the sign-off corners below. A row that runs at both ends of the "
        "temperature range runs once at -40 C and once at 125 C at each of its corners, with "
        "the corner's process and supply.")
    add("")
    add(table(["Corner", "Process", "VDD (V)", "Temperature (C)", "Resistors and capacitors"],
              [(corner["name"], corner["process"], f"{corner['vdd']:.2f}", number(corner["temp"]),
                corner.get("res", "typical")) for corner in corners]))
    add("")
    add("The delay unit is slower hot than cold at 1.71 V and at 1.89 V, so the slow corner is "
        "ss at 125 C and the fast corner ff at -40 C.")
    add("")

    # 5 Electrical characteristics
    add("## 5 Electrical characteristics")
    add("")
    add(f"Every figure in this section comes from the {run}. The source of each figure, "
        "listed below, tells whether it comes from the model, from schematics or from the "
        "extracted layout.")
    add("")
    add(table(["Source", "Bench", "Netlists"], SOURCE_NOTES))
    add("")
    add("Every row of both sign-off configurations is listed below with its limit and its "
        "figure at each corner. A cell of a row that runs at both ends of the temperature "
        "range gives the figure at -40 C, then at 125 C. A mismatch row gives the sample "
        "nearest to or farthest beyond its limits, with the number of samples. \"none\" means "
        "that the run printed no figure there, and \"-\" that the row is not judged at that "
        "corner. The worst column gives the figure nearest to or farthest beyond the limits "
        "and where it was taken. A row is met, open (not met yet and listed with its reason in "
        "section 5.1) or a stretch row, which gates nothing. A row off the pending list that "
        "misses its limit or has no figure at one of its places reads missed or no figure.")
    add("")
    header = ["Row", "Limit", "Unit", *corner_names, "Worst", "Source", "Run", "Status"]
    add("| " + " | ".join(header) + " |")
    add("|" + "---|" * len(header))
    for row in rows:
        key = (row["config"], row["name"])
        add(result_line(row, found[key], reasons[key], run, corner_names))
    add("")
    logged = [row["name"] for row in rows
              if any(entry[2] for entries in found[(row["config"], row["name"])].values()
                     for entry in entries)]
    if logged:
        add("signoff records no figure of a row whose bench exits with an error at one of the "
            "row's places. The figures of " + words(logged) + " are therefore read from the "
            "bench's own log at each place where the bench printed them.")
        add("")
    supplies = sorted((abs(value), (corner, temp)) for (figure, corner, temp), value in figures.items()
                      if figure == "budget.supply_ps_per_mv")
    if supplies:
        value, (corner, temp) = supplies[-1]
        add(f"The slave path's supply sensitivity, from the noise budget, is {value:.2f} ps/mV at its worse "
            f"place ({place_text(corner, temp)}), about {30 * value:.0f} ps over the 30 mV of the supply "
            "jitter row.")
        add("")
    add("model_agreement is judged at the three corners only (tt at 27 C, ss at 125 C and ff "
        "at -40 C), while cold_lock and relock run at both ends of the temperature range at "
        "every corner, from unit tables measured there. The model is therefore not compared "
        "with the transistors at the other temperature ends.")
    add("")

    add("### 5.1 Open rows")
    add("")
    open_rows = [(row["name"], reasons[(row["config"], row["name"])]) for row in rows
                 if reasons[(row["config"], row["name"])] is not None]
    if open_rows:
        add("The rows below are not met yet. Each stays on the pending list with its reason, "
            "and no release is cut while one does.")
        add("")
        add(table(["Row", "Reason"], open_rows))
    else:
        add("No row is open.")
    add("")
    crossings = [(key[len("crossings-"):], reason) for key, reason in pending
                 if key.startswith("crossings-")]
    if crossings:
        add("The rows below miss their limits at a crossing of the ranges that no sign-off "
            "corner reaches (doc/crossings.md). Each stays on the pending list.")
        add("")
        add(table(["Crossing and row", "Reason"], crossings))
        add("")
    parts = [(key, reason) for key, reason in pending
             if ":" not in key and not key.startswith("crossings-")]
    if parts:
        add("The parts below are not built yet.")
        add("")
        add(table(["Part", "Content"], parts))
        add("")

    # 6 Power
    add("## 6 Power")
    add("")
    add(f"The power bench runs the whole core on transistors at tt, 533 MHz, at the code "
        f"where four units equal one period (coarse {number(need(figures, 'power.held_coarse'))}, "
        f"fine {number(need(figures, 'power.held_fine'))}). The breakdown below comes from a "
        "shorter run with each block group on its own supply, and its sum differs a little "
        "from the whole core's figure.")
    add("")
    add(table(["Block group", "Active power (mW)"],
              [(label, f"{need(figures, figure):.3f}") for figure, label in POWER_PARTS]))
    add("")
    add("In standby the clock is stopped low with the codes held. The leakage is listed below.")
    add("")
    add(table(["Part", "Standby power (uW)"], [
        ("Transistor core", f"{need(figures, 'power.standby_core_uw'):.4g}"),
        ("Controller cells, routed netlist (sky130_fd_sc_hd, tt Liberty)", f"{need(figures, 'power.standby_ctrl_uw'):.3g}"),
        ("Total", f"{need(figures, 'power.standby_uw'):.4g}"),
    ]))
    add("")

    # 7 Area
    add("## 7 Area")
    add("")
    add("Only the delay unit is drawn. Its layout figures, from the drawn unit's own "
        f"configuration in the {run}, are listed below.")
    add("")
    add(table(["Figure", "Value"], [
        ("Area of one unit", f"{need(figures, 'dly_unit.area_um2', RUN_WIDE):,.0f} µm²"),
        ("Extracted wiring capacitance of one unit", f"{need(figures, 'dly_unit.wiring_fF', RUN_WIDE):.1f} fF"),
    ]))
    add("")
    add("The other blocks are schematics, so no area is given for the IP as a whole.")
    add("")

    # 8 Plots
    add("## 8 Typical characteristics")
    add("")
    add("The code-to-delay curves span the lock range (440 to 660 ps) that every unit must "
        "cover, at each corner on both edges. The lock transient gives the line error at the "
        "unit ports after each controller update, from the held code with a 50 ps error to "
        "lock, against the static phase error limit.")
    add("")
    for number_, (name, caption) in enumerate(captions, 1):
        add(f"![Figure {number_}]({plot_prefix}{name})")
        add("")
        add(f"Figure {number_}. {caption}.")
        add("")
    return "\n".join(out).rstrip("\n") + "\n"


def words(names):
    if len(names) == 1:
        return names[0]
    return ", ".join(names[:-1]) + " and " + names[-1]


def write_datasheet(values_dir, plot_dir, out_path, root=ROOT, signoff_dir=None):
    signoff_dir = signoff_dir or os.path.join(root, "signoff")
    configs = load_configs(signoff_dir, root)
    pending = load_pending(os.path.join(signoff_dir, "pending"))
    run, values, figures = load_run(values_dir, configs)
    rtl = check_ports(root)
    captions = check_plots(plot_dir)
    prefix = os.path.relpath(plot_dir, os.path.dirname(os.path.abspath(out_path)))
    prefix = "" if prefix == "." else prefix + "/"
    sources = (os.path.relpath(values_dir, root), os.path.relpath(plot_dir, root))
    text = render(configs, pending, run, values, figures, rtl, captions, prefix, sources)
    with open(out_path, "w") as out:
        out.write(text)


def main(arguments):
    try:
        if len(arguments) == 4 and arguments[0] == "copy":
            copy_run(arguments[1], arguments[2], arguments[3], os.path.join(ROOT, "signoff"))
        elif len(arguments) == 4 and arguments[0] == "write":
            write_datasheet(arguments[1], arguments[2], arguments[3])
        else:
            sys.exit("usage: python3 doc/datasheet.py copy RUN_DIR RUN_NAME OUT_DIR\n"
                     "       python3 doc/datasheet.py write VALUES_DIR PLOT_DIR OUT_MD")
    except DatasheetError as error:
        sys.exit(f"datasheet: {error}")


if __name__ == "__main__":
    main(sys.argv[1:])
