#!/usr/bin/env python3
import argparse
import io
import json
import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
from PIL import Image

CORNERS = ("tt", "ss_cold", "ff_hot")
TEMPERATURE_ENDS = (-40, 125)
CELLS = 16
CLOCK_NS = 8

CORNER_COLOURS = {"tt": "tab:green", "ss_cold": "tab:blue", "ff_hot": "tab:red"}
SUPPLY_STYLES = {1.14: "--", 1.2: "-", 1.26: ":"}
TEMPERATURE_STYLES = {-40: "--", 125: "-"}

WIDTH_INCHES = 7.0
HEIGHT_INCHES = 4.5
DPI = 100

ROOT = Path(__file__).resolve().parent.parent


class InputError(Exception):
    pass


# input checks

def load_json(path):
    if not path.is_file():
        raise InputError(f"{path}: missing")
    try:
        data = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as problem:
        raise InputError(f"{path}: not readable as JSON ({problem})")
    if not isinstance(data, dict):
        raise InputError(f"{path}: expected an object at the top level")
    return data


def field(data, key, path):
    if key not in data:
        raise InputError(f"{path}: no field '{key}'")
    return data[key]


def number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise InputError(f"{where}: {value!r} is not a finite number")
    return float(value)


def numbers(value, where, length=None):
    if not isinstance(value, list) or not value:
        raise InputError(f"{where}: expected a non-empty list of numbers")
    if length is not None and len(value) != length:
        raise InputError(f"{where}: {len(value)} values where {length} were expected")
    return np.array([number(item, f"{where}[{index}]") for index, item in enumerate(value)])


def text(value, where):
    if not isinstance(value, str) or not value.strip():
        raise InputError(f"{where}: expected a non-empty string")
    return value


def by_supply(table, supply, where):
    if not isinstance(table, dict):
        raise InputError(f"{where}: expected an object keyed by supply")
    for key, value in table.items():
        try:
            if abs(float(key) - supply) < 1e-9:
                return value
        except ValueError:
            raise InputError(f"{where}: key {key!r} is not a supply voltage")
    raise InputError(f"{where}: no entry for {supply:g} V")


def run_files(runs, bench, name):
    folder = runs / bench
    if not folder.is_dir():
        raise InputError(f"{folder}: missing")
    points = sorted(path for path in folder.iterdir() if path.is_dir())
    if not points:
        raise InputError(f"{folder}: no run folders")
    return [point / name for point in points]


def check_coverage(found, wanted, what):
    missing = [item for item in wanted if item not in found]
    if missing:
        raise InputError(f"{what}: no run for {', '.join(str(item) for item in missing)}")


# thermometer runs

def read_thermometer(runs):
    corners = {}
    for path in run_files(runs, "thermometer", "thermometer.json"):
        data = load_json(path)
        corner = text(field(data, "corner", path), f"{path}: corner")
        if corner in corners:
            raise InputError(f"{path}: corner {corner} appears twice")
        temperatures = numbers(field(data, "temps_c", path), f"{path}: temps_c")
        supplies = numbers(field(data, "supplies_v", path), f"{path}: supplies_v")
        run = {"temps": temperatures, "supplies": supplies, "ratio": {}, "error": {}, "jitter": {},
               "source": text(field(data, "source", path), f"{path}: source")}
        for key, table in (("ratio", "ratio"), ("error", "error_c"), ("jitter", "jitter_c")):
            values = field(data, table, path)
            for supply in supplies:
                where = f"{path}: {table}[{supply:g}]"
                run[key][supply] = numbers(by_supply(values, supply, f"{path}: {table}"), where,
                                           len(temperatures))
        trim = field(data, "trim", path)
        if not isinstance(trim, dict):
            raise InputError(f"{path}: trim is not an object")
        for coefficient in ("a", "b", "c"):
            number(field(trim, coefficient, f"{path}: trim"), f"{path}: trim.{coefficient}")
        corners[corner] = run
    check_coverage(corners, CORNERS, runs / "thermometer")
    return corners


# dnl runs

def read_dnl(runs):
    points = []
    for path in run_files(runs, "dnl", "dnl.json"):
        data = load_json(path)
        widths = numbers(field(data, "widths_ns", path), f"{path}: widths_ns")
        shrinks = field(data, "cell_shrink_ps", path)
        if not isinstance(shrinks, list) or len(shrinks) != len(widths):
            raise InputError(f"{path}: cell_shrink_ps needs one list of {CELLS} cells for each width")
        shrinks = np.array([numbers(row, f"{path}: cell_shrink_ps[{index}]", CELLS)
                            for index, row in enumerate(shrinks)])
        codes = numbers(field(data, "codes", path), f"{path}: codes")
        points.append({
            "corner": text(field(data, "corner", path), f"{path}: corner"),
            "temp": number(field(data, "temp_c", path), f"{path}: temp_c"),
            "sample": number(field(data, "sample", path), f"{path}: sample"),
            "widths": widths,
            "shrinks": shrinks,
            "codes": codes,
            "dnl": numbers(field(data, "dnl_lsb", path), f"{path}: dnl_lsb", len(codes)),
            "lsb": number(field(data, "lsb_ps", path), f"{path}: lsb_ps"),
            "source": text(field(data, "source", path), f"{path}: source"),
        })
    found = {(point["corner"], point["temp"]) for point in points}
    wanted = [(corner, float(temp)) for corner in CORNERS for temp in TEMPERATURE_ENDS]
    check_coverage(found, wanted, runs / "dnl")
    return points


# figures

def new_figure():
    return plt.figure(figsize=(WIDTH_INCHES, HEIGHT_INCHES), dpi=DPI)


# a palette of 64 colours keeps the noisy curves under 100 kB
def save(figure, path):
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI)
    plt.close(figure)
    buffer.seek(0)
    image = Image.open(buffer).convert("RGB").quantize(colors=64)
    image.save(path, optimize=True)
    print(f"wrote {path} ({path.stat().st_size // 1024} kB)")


def source_note(figure, sources):
    note = "; ".join(sorted(set(sources)))
    if len(note) > 130:
        note = note[:127] + "..."
    figure.text(0.01, 0.01, f"source: {note}", fontsize=7, color="0.35")


def corner_label(corner):
    return corner.replace("_", " ")


def plot_ratio(corners, path):
    figure = new_figure()
    axes = figure.add_axes([0.1, 0.15, 0.62, 0.77])
    for corner in CORNERS:
        run = corners[corner]
        for supply in run["supplies"]:
            axes.plot(run["temps"], run["ratio"][supply], SUPPLY_STYLES.get(round(supply, 2), "-."),
                      color=CORNER_COLOURS[corner], marker=".", markersize=4, linewidth=1,
                      label=f"{corner_label(corner)}, {supply:g} V")
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("code_temp / code_ref")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, loc="upper left", bbox_to_anchor=(1.02, 1.0), frameon=False)
    source_note(figure, [corners[corner]["source"] for corner in CORNERS])
    save(figure, path)


def plot_error(corners, path):
    figure = new_figure()
    axes = figure.add_axes([0.1, 0.15, 0.62, 0.77])
    for corner in CORNERS:
        run = corners[corner]
        for supply in run["supplies"]:
            colour = CORNER_COLOURS[corner]
            axes.plot(run["temps"], run["error"][supply], SUPPLY_STYLES.get(round(supply, 2), "-."),
                      color=colour, marker=".", markersize=4, linewidth=1,
                      label=f"{corner_label(corner)}, {supply:g} V")
            if abs(supply - 1.2) < 1e-9:
                spread = 3 * run["jitter"][supply]
                axes.fill_between(run["temps"], run["error"][supply] - spread,
                                  run["error"][supply] + spread, color=colour, alpha=0.12, linewidth=0)
    for limit, style, label in ((3, "--", "limit, 3 C"), (1.5, ":", "stretch, 1.5 C")):
        axes.axhline(limit, color="0.4", linestyle=style, linewidth=0.8, label=label)
        axes.axhline(-limit, color="0.4", linestyle=style, linewidth=0.8)
    for trim in (0, 100):
        axes.axvline(trim, color="0.6", linewidth=0.6)
    axes.set_xlabel("temperature (C), trimmed at 0 and 100 C")
    axes.set_ylabel("error after trim (C)")
    axes.set_title("band: 3 sigma of the jitter estimate at 1.2 V", fontsize=8)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, loc="upper left", bbox_to_anchor=(1.02, 1.0), frameon=False)
    source_note(figure, [corners[corner]["source"] for corner in CORNERS])
    save(figure, path)


def plot_shrink(points, path):
    figure = new_figure()
    axes = figure.add_axes([0.1, 0.15, 0.62, 0.77])
    for corner in CORNERS:
        for temperature in TEMPERATURE_ENDS:
            group = [point for point in points
                     if point["corner"] == corner and point["temp"] == temperature]
            sums = {}
            for point in group:
                for width, cells in zip(point["widths"], point["shrinks"]):
                    key = round(float(width), 6)
                    total, count = sums.get(key, (0.0, 0))
                    sums[key] = (total + cells.sum(), count + len(cells))
            widths = sorted(sums)
            means = [sums[width][0] / sums[width][1] for width in widths]
            axes.plot(widths, means, TEMPERATURE_STYLES[temperature], color=CORNER_COLOURS[corner],
                      marker=".", markersize=4, linewidth=1,
                      label=f"{corner_label(corner)}, {temperature} C")
    axes.set_xlabel("pulse width (ns)")
    axes.set_ylabel("mean shrink a cell (ps)")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, loc="upper left", bbox_to_anchor=(1.02, 1.0), frameon=False)
    source_note(figure, [point["source"] for point in points])
    save(figure, path)


def plot_dnl(points, path):
    figure, grid = plt.subplots(len(TEMPERATURE_ENDS), len(CORNERS), sharex=True, sharey=True,
                                figsize=(WIDTH_INCHES, HEIGHT_INCHES), dpi=DPI)
    for row, temperature in enumerate(TEMPERATURE_ENDS):
        for column, corner in enumerate(CORNERS):
            axes = grid[row][column]
            group = sorted((point for point in points
                            if point["corner"] == corner and point["temp"] == temperature),
                           key=lambda point: point["sample"])
            for point in group:
                axes.plot(point["codes"], point["dnl"], color=CORNER_COLOURS[corner],
                          linewidth=0.5, alpha=0.7)
            worst = max(np.abs(point["dnl"]).max() for point in group)
            for limit in (0.5, -0.5):
                axes.axhline(limit, color="0.4", linestyle="--", linewidth=0.8)
            axes.set_title(f"{corner_label(corner)}, {temperature} C, worst {worst:.2f} LSB",
                           fontsize=8)
            axes.grid(True, linewidth=0.3)
            axes.tick_params(labelsize=7)
            if row == len(TEMPERATURE_ENDS) - 1:
                axes.set_xlabel("code", fontsize=8)
            if column == 0:
                axes.set_ylabel("DNL (LSB)", fontsize=8)
    figure.subplots_adjust(left=0.09, right=0.98, top=0.93, bottom=0.15, hspace=0.3, wspace=0.1)
    source_note(figure, [point["source"] for point in points])
    save(figure, path)


# timing of one reading

def sequencer_counts(path):
    if not path.is_file():
        raise InputError(f"{path}: missing")
    source = path.read_text()
    counts = {}
    # the counters count slow cycles of two clock cycles; the age counter counts down
    # from zero, and the ramp waits for the slow cycle after the bias mark
    patterns = {
        "drain": r"localparam\s+logic\s*\[4:0\]\s*DRAIN_AGE\s*=\s*5'd(\d+)",
        "idle": r"localparam\s+int\s+IDLE_SLOW\s*=\s*(\d+)",
        "bias": r"localparam\s+logic\s*\[4:0\]\s*BIAS_AGE\s*=\s*5'd(\d+)",
        "deadline": r"localparam\s+logic\s*\[5:0\]\s*DEADLINE\s*=\s*6'd(\d+)",
        "gap": r"gap\s*==\s*2'd(\d+)\s*&&\s*aged",
        "wake": r"logic\s*\[(\d+):0\]\s*wake\b",
    }
    for name, pattern in patterns.items():
        match = re.search(pattern, source)
        if not match:
            raise InputError(f"{path}: cannot find the {name} count")
        counts[name] = int(match.group(1))
    counts["wake"] += 1
    counts["drain"] = 2 * (32 - counts["drain"])
    counts["idle"] = 2 * counts["idle"]
    counts["bias"] = 2 * (32 - counts["bias"] + 1)
    counts["deadline"] = 2 * (64 - counts["deadline"])
    # clear falls one slow cycle after the capture, and the gap counts from there
    counts["gap"] = 2 * (counts["gap"] + 1)
    return counts


def plot_timing(counts, path):
    wake = counts["wake"]
    bias_on = wake + 1
    go_ref = wake + counts["drain"] + 1
    go_ramp = wake + counts["bias"] + 1

    # the conversion ends are symbolic edges e and f, drawn across breaks
    e = go_ref + 30
    f = go_ramp + 30
    en_fall = f + 3.5
    segments = [(-0.3, go_ref + 2.6), (e - 1.4, e + 3.6), (go_ramp - 1.6, go_ramp + 2.6),
                (f - 1.4, f + 4.6)]
    gap = 1.2

    def place(x):
        offset = 0.0
        for start, end in segments:
            if x <= end:
                return offset + max(x, start) - start
            offset += end - start + gap
        raise ValueError(x)

    labels = {1: "1", wake: str(wake), bias_on: str(bias_on), go_ref: str(go_ref),
              go_ref + 1: str(go_ref + 1), e: "e", e + 1: "e+1",
              go_ramp: str(go_ramp), go_ramp + 1: str(go_ramp + 1), f: "f", f + 1: "f+1"}

    width_pulse = 0.82
    waves = [
        ("en", 0, [(0.5, 1), (en_fall, 0)]),
        ("bias_en", 0, [(bias_on, 1), (f, 0)]),
        ("go_ref", 0, [(go_ref, 1), (e, 0)]),
        ("go_ramp", 0, [(go_ramp, 1), (f, 0)]),
        ("loop input", 0, [(go_ref + 1, 1), (go_ref + 2, 0), (go_ramp + 1, 1),
                           (go_ramp + 1 + width_pulse, 0)]),
        ("valid", 0, [(f, 1), (en_fall, 0)]),
    ]
    phases = [(0.5, wake, "reset"), (bias_on, go_ref, "drain"), (go_ref, e, "reference conversion"),
              (e, go_ramp, "clear"), (go_ramp, f, "ramp conversion"), (f, en_fall, "valid")]

    figure = new_figure()
    axes = figure.add_axes([0.13, 0.14, 0.85, 0.76])
    total = place(segments[-1][1])
    rows = ["en", "clk", "bias_en", "go_ref", "go_ramp", "loop input", "valid", "phase", "bias wait"]
    height = 0.6
    base = {name: len(rows) - 1 - index for index, name in enumerate(rows)}

    for x, label in labels.items():
        axes.axvline(place(x), color="0.85", linewidth=0.6, zorder=0)
        axes.text(place(x), len(rows) - 0.15, label, fontsize=7, ha="center", va="bottom")

    # clock drawn inside the segments only
    y = base["clk"]
    for start, end in segments:
        xs, ys = [], []
        for edge in range(math.ceil(start), math.floor(end) + 1):
            for x, level in ((edge, 0), (edge, 1), (edge + 0.5, 1), (edge + 0.5, 0)):
                if start <= x <= end:
                    xs.append(place(x))
                    ys.append(y + level * height)
        axes.plot([place(start)] + xs + [place(end)], [y] + ys + [y], color="black", linewidth=0.8)

    for name, initial, changes in waves:
        y = base[name]
        xs, ys, level = [0.0], [initial], initial
        for x, new_level in changes:
            xs += [place(x), place(x)]
            ys += [level, new_level]
            level = new_level
        xs.append(total)
        ys.append(level)
        axes.plot(xs, [y + value * height for value in ys], color="black", linewidth=0.8)

    for x0, x1, label in phases:
        axes.add_patch(plt.Rectangle((place(x0), base["phase"]), place(x1) - place(x0), height,
                                     facecolor="0.9", edgecolor="black", linewidth=0.6))
        axes.text((place(x0) + place(x1)) / 2, base["phase"] + height / 2, label, fontsize=6.5,
                  ha="center", va="center", zorder=4,
                  bbox={"facecolor": "0.9", "edgecolor": "none", "pad": 0.5})
    axes.add_patch(plt.Rectangle((place(bias_on), base["bias wait"]),
                                 place(go_ramp) - place(bias_on), height,
                                 facecolor="0.9", edgecolor="black", linewidth=0.6))
    axes.text((place(bias_on) + place(go_ramp)) / 2, base["bias wait"] + height / 2,
              f"{counts['bias']} cycles, {CLOCK_NS * counts['bias']} ns", fontsize=6.5,
              ha="center", va="center", zorder=4,
              bbox={"facecolor": "0.9", "edgecolor": "none", "pad": 0.5})

    axes.text(place(go_ramp + 1 + width_pulse / 2), base["loop input"] + height + 0.05, "W",
              fontsize=7, ha="center", va="bottom")
    axes.text(place(go_ref + 1.5), base["loop input"] + height + 0.05, f"{CLOCK_NS} ns", fontsize=7,
              ha="center", va="bottom")

    # break marks
    offset = 0.0
    for start, end in segments[:-1]:
        offset += end - start
        middle = offset + gap / 2
        axes.axvspan(offset + 0.1, offset + gap - 0.1, color="white", zorder=0.5)
        for y in range(len(rows)):
            for shift in (-0.12, 0.12):
                axes.plot([middle + shift - 0.1, middle + shift + 0.1], [y - 0.1, y + 0.7],
                          color="black", linewidth=0.6, zorder=3)
        offset += gap

    axes.set_xlim(0, total)
    axes.set_ylim(-0.3, len(rows) + 0.3)
    axes.set_yticks([base[name] + height / 2 for name in rows], rows, fontsize=8)
    axes.set_xticks([])
    for side in ("top", "right", "bottom", "left"):
        axes.spines[side].set_visible(False)
    axes.tick_params(left=False)
    figure.text(0.13, 0.95, "clk edges after en rises", fontsize=8)
    notes = [
        "Drawn from the cycle counts of rtl/sequencer.sv and spice/pulse_former.spice, not simulated.",
        f"A conversion ends {counts['idle']} idle cycles after its last pass, and one that reaches "
        f"{counts['deadline']} cycles sets error.",
        f"go_ramp rises at edge {go_ramp}, or at e+{counts['gap']} if that is later.",
    ]
    for line, note in enumerate(notes):
        figure.text(0.02, 0.085 - 0.035 * line, note, fontsize=7)
    save(figure, path)


def main():
    parser = argparse.ArgumentParser(description="Draws the datasheet's curves from signoff runs.")
    parser.add_argument("runs", nargs="?", default="build/signoff/sensor/spec",
                        help="folder of the runs, one folder a bench with one a point")
    parser.add_argument("--out", default=str(ROOT / "doc"), help="folder of the PNG files")
    parser.add_argument("--timing-only", action="store_true",
                        help="draw the timing diagram alone, which needs no run")
    arguments = parser.parse_args()
    out = Path(arguments.out)
    runs = Path(arguments.runs)

    try:
        counts = sequencer_counts(ROOT / "rtl" / "sequencer.sv")
        if arguments.timing_only:
            plot_timing(counts, out / "timing.png")
            return 0
        if not runs.is_dir():
            raise InputError(f"{runs}: missing")
        corners = read_thermometer(runs)
        points = read_dnl(runs)
    except InputError as problem:
        print(f"plots.py: {problem}", file=sys.stderr)
        return 1

    plot_ratio(corners, out / "ratio_vs_temperature.png")
    plot_error(corners, out / "temperature_error.png")
    plot_shrink(points, out / "shrink_vs_width.png")
    plot_dnl(points, out / "dnl.png")
    plot_timing(counts, out / "timing.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
