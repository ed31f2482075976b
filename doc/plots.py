#!/usr/bin/env python3
# =============================================================================
# plots.py   Datasheet plots from a sign-off run
# =============================================================================
# Usage: python3 doc/plots.py RUN_DIR RUN_NAME OUT_DIR

import csv
import io
import os
import re
import sys

CORNERS = ["tt", "ss", "ff"]
TEMPS = [-40, 125]
LOCK_RANGE_PS = (440.0, 660.0)
PHASE_LIMIT_PS = 20.0
DPI = 100
COLOURS = 64

UNIT_HEADER = ["coarse", "fine", "rise_ps", "fall_ps", "fall_less_rise_ps"]
# pd is the controller's decision, "-" where its samples tied and it held
UPDATE_LINE = re.compile(r"^update (\d+) state (\d+) coarse (\d+) fine (\d+) pd ([01-]) lock ([01])$")
LOG_LINE = re.compile(r"^(\w+) = (\S+)$")


class PlotError(Exception):
    pass


# =============================================================================
# Unit bench tables
# =============================================================================

def read_unit_table(path):
    """{(coarse, fine): (rise_ps, fall_ps)} of a unit bench's unit_delays.csv."""
    try:
        with open(path, newline="") as file:
            text = file.read().splitlines()
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error}")
    start = 0
    while start < len(text) and text[start].startswith("#"):
        start += 1
    lines = list(csv.reader(text[start:]))
    if not lines or lines[0] != UNIT_HEADER:
        raise PlotError(f"{path}: no header '{','.join(UNIT_HEADER)}'")
    table = {}
    for number, fields in enumerate(lines[1:], start + 2):
        try:
            coarse, fine = int(fields[0]), int(fields[1])
            rise, fall = float(fields[2]), float(fields[3])
        except (ValueError, IndexError):
            raise PlotError(f"{path}:{number}: garbled line '{','.join(fields)}'")
        if len(fields) != len(UNIT_HEADER) or not (0 <= coarse <= 11 and 0 <= fine <= 31):
            raise PlotError(f"{path}:{number}: garbled line '{','.join(fields)}'")
        if (coarse, fine) in table:
            raise PlotError(f"{path}:{number}: code {coarse}, {fine} given twice")
        table[(coarse, fine)] = (rise, fall)
    for code in [(coarse, fine) for coarse in range(12) for fine in (0, 31)] + \
                [(0, fine) for fine in range(32)]:
        if code not in table:
            raise PlotError(f"{path}: no delay at coarse {code[0]}, fine {code[1]}")
    return table


def unit_folder(run_dir, corner, temp):
    """The unit bench's folder at one place, the drawn unit's own
    configuration first."""
    for config in ("dly_unit", "carryoverdll"):
        for name in (f"{corner}_temp_{temp}", f"{corner}_temp_{temp}.0"):
            folder = os.path.join(run_dir, config, "spec", "unit", name)
            if os.path.isfile(os.path.join(folder, "unit_delays.csv")):
                return folder
    raise PlotError(f"no unit bench table at {corner}, {temp} C under {run_dir}")


def unit_tables(run_dir):
    return {(corner, temp): read_unit_table(os.path.join(unit_folder(run_dir, corner, temp),
                                                         "unit_delays.csv"))
            for corner in CORNERS for temp in TEMPS}


# =============================================================================
# Settling run of the loop bench
# =============================================================================

def read_log(path):
    try:
        with open(path) as file:
            lines = file.read().splitlines()
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error}")
    return lines


def settling_run(folder):
    """Line error after the held code and each update, with the code and the
    lock flag in force after it, and the loop bench's own figures."""
    figures = {}
    for line in read_log(os.path.join(folder, "command.log")):
        match = LOG_LINE.match(line)
        if match:
            figures[match.group(1)] = match.group(2)
    updates = {}
    for line in read_log(os.path.join(folder, "settle.log")):
        match = UPDATE_LINE.match(line.strip())
        if match:
            index, _, coarse, fine, lock = (int(word) for word in match.group(1, 2, 3, 4, 6))
            if index in updates:
                raise PlotError(f"{folder}: update {index} logged twice")
            updates[index] = (coarse, fine, lock)
        elif line.startswith("update "):
            raise PlotError(f"{folder}/settle.log: garbled update line '{line}'")

    def number(name):
        if name not in figures:
            raise PlotError(f"{folder}/command.log has no {name}")
        try:
            return float(figures[name])
        except ValueError:
            raise PlotError(f"{folder}/command.log: {name} = '{figures[name]}' is not a number")

    count = int(number("updates"))
    if sorted(updates) != list(range(1, count + 1)):
        raise PlotError(f"{folder}: settle.log holds updates {sorted(updates)}, not 1 to {count}")
    codes = [(int(number("held_coarse")), int(number("held_fine")), 0)]
    codes += [updates[index] for index in range(1, count + 1)]
    steps = []
    for index, (coarse, fine, lock) in enumerate(codes):
        line_name = f"line_c{coarse}_f{fine}_error_ps"
        line = number(line_name) if line_name in figures else None
        steps.append({"update": index, "coarse": coarse, "fine": fine, "lock": lock,
                      "error": number(f"settle_update{index}_error_ps"), "line": line})
    model = []
    for index in range(int(number("model_compared_updates"))):
        model.append(number(f"model_update{index}_error_ps"))
    return {"steps": steps, "model": model, "phase_error": number("phase_error_ps")}


# =============================================================================
# Drawing
# =============================================================================

def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


# Plots are committed, so each is cut to a small palette to stay well under
# 100 kB, and carries its run in a 'Source' text chunk for the datasheet.
def save(figure, path, run_name, title):
    from PIL import Image, PngImagePlugin
    buffer = io.BytesIO()
    figure.savefig(buffer, dpi=DPI, format="png")
    buffer.seek(0)
    image = Image.open(buffer).convert("RGB").quantize(colors=COLOURS, method=Image.Quantize.MEDIANCUT)
    info = PngImagePlugin.PngInfo()
    info.add_text("Title", title)
    info.add_text("Source", run_name)
    image.save(path, optimize=True, pnginfo=info)


def draw_unit_curves(tables, run_name, path):
    plt = pyplot()
    figure, axes = plt.subplots(2, 3, figsize=(12, 7.5), sharey="row")
    colours = {-40: "tab:blue", 125: "tab:red"}
    coarse_codes = list(range(12))
    fine_codes = list(range(32))
    for column, corner in enumerate(CORNERS):
        top, bottom = axes[0][column], axes[1][column]
        for axis in (top, bottom):
            axis.axhspan(*LOCK_RANGE_PS, color="0.88", zorder=0)
            for bound in LOCK_RANGE_PS:
                axis.axhline(bound, color="0.4", linewidth=0.8, zorder=1)
            axis.grid(True, color="0.92", linewidth=0.6)
        for temp in TEMPS:
            table = tables[(corner, temp)]
            colour = colours[temp]
            for edge, style, name in ((0, "-", "rising"), (1, "--", "falling")):
                for fine, marker in ((0, "o"), (31, "^")):
                    top.plot(coarse_codes, [table[(code, fine)][edge] for code in coarse_codes],
                             style, color=colour, marker=marker, markersize=3, linewidth=1,
                             label=f"{temp} C, {name}, fine {fine}")
                bottom.plot(fine_codes, [table[(0, code)][edge] for code in fine_codes],
                            style, color=colour, linewidth=1, label=f"{temp} C, {name}")
        top.set_title(f"{corner}, coarse code at fine 0 and 31")
        bottom.set_title(f"{corner}, fine code at coarse 0")
        top.set_xlabel("coarse code")
        bottom.set_xlabel("fine code")
        top.set_xticks(coarse_codes)
    axes[0][0].set_ylabel("unit delay (ps)")
    axes[1][0].set_ylabel("unit delay (ps)")
    axes[0][0].legend(fontsize=6.5, loc="upper left", ncol=2)
    axes[1][0].legend(fontsize=7, loc="upper left")
    axes[1][2].annotate("lock range 440 to 660 ps", xy=(31, 650), ha="right", va="top", fontsize=8)
    title = f"Extracted delay unit, code to delay at each corner (unit bench, {run_name})"
    figure.suptitle(title)
    figure.tight_layout()
    save(figure, path, run_name, title)
    plt.close(figure)


def draw_lock_transient(run, run_name, path):
    plt = pyplot()
    steps = run["steps"]
    updates = [step["update"] for step in steps]
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(8, 6), sharex=True,
                                         gridspec_kw={"height_ratios": [3, 1.3]})
    top.axhspan(-PHASE_LIMIT_PS, PHASE_LIMIT_PS, color="0.9", zorder=0,
                label=f"static phase error limit, ±{PHASE_LIMIT_PS:g} ps")
    top.axhline(0, color="0.5", linewidth=0.8)
    top.plot(updates, [step["error"] for step in steps], "-", color="tab:blue", linewidth=1.2,
             label="settling run")
    locked = [step for step in steps if step["lock"]]
    free = [step for step in steps if not step["lock"]]
    top.plot([step["update"] for step in free], [step["error"] for step in free], "o",
             color="tab:blue", markerfacecolor="white", label="lock low")
    top.plot([step["update"] for step in locked], [step["error"] for step in locked], "o",
             color="tab:blue", label="lock high")
    lines = [step for step in steps if step["line"] is not None]
    top.plot([step["update"] for step in lines], [step["line"] for step in lines], "x",
             color="tab:red", label="transistor line pass at the same code")
    if run["model"]:
        top.plot(range(len(run["model"])), run["model"], "s", color="tab:green", markersize=4,
                 markerfacecolor="none", label="model, approach")
    top.axhline(run["phase_error"], color="tab:red", linestyle=":", linewidth=1,
                label=f"static phase error {run['phase_error']:g} ps")
    top.set_ylabel("line delay less T at the unit ports (ps)")
    top.legend(fontsize=7.5, loc="upper right")
    top.grid(True, color="0.92", linewidth=0.6)
    bottom.step(updates, [step["fine"] for step in steps], where="post", color="tab:blue")
    bottom.plot(updates, [step["fine"] for step in steps], "o", color="tab:blue", markersize=3)
    bottom.set_ylabel("fine code")
    bottom.set_xlabel("controller update (64 input cycles each)")
    bottom.set_xticks(updates)
    bottom.grid(True, color="0.92", linewidth=0.6)
    coarse = sorted({step["coarse"] for step in steps})
    bottom.set_title(f"coarse code {', '.join(str(code) for code in coarse)}", fontsize=8)
    title = f"Lock transient at tt, 533 MHz, from held codes (settling run, {run_name})"
    figure.suptitle(title, fontsize=10.5)
    figure.tight_layout()
    save(figure, path, run_name, title)
    plt.close(figure)


def main(arguments):
    if len(arguments) != 3:
        sys.exit("usage: python3 doc/plots.py RUN_DIR RUN_NAME OUT_DIR")
    run_dir, run_name, out_dir = arguments
    try:
        if not run_name.strip():
            raise PlotError("the run needs a name")
        tables = unit_tables(run_dir)
        run = settling_run(os.path.join(run_dir, "carryoverdll", "spec", "loop", "tt"))
        draw_unit_curves(tables, run_name, os.path.join(out_dir, "unit_delay_curves.png"))
        draw_lock_transient(run, run_name, os.path.join(out_dir, "lock_transient.png"))
    except PlotError as error:
        sys.exit(f"plots: {error}")


if __name__ == "__main__":
    main(sys.argv[1:])
