"""Figures of the runt bench, from the passes that benches/runt.sp prints to run.log.

Run after the deck by signoff (post), in the project's root, or on a log given as
the first argument.
"""

import os
import sys
from pathlib import Path

from model import measure

SWEEP = 10
# a pass that ends in a runt at b8 reads between cells 15 and 16
TRUE_READING = 15.5
FULL_TAP15 = 0.75


class RuntError(ValueError):
    pass


def read_log(path):
    """The supply and the passes of one run, each a dict of the printed fields."""
    supply = None
    passes = []
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if not words:
                continue
            if words[0].startswith("Error"):
                raise RuntError(f"{path}: {line.strip()}")
            if words[0] != "runt":
                continue
            try:
                if words[1] == "supply" and len(words) == 3:
                    supply = float(words[2])
                elif words[1] == "pass" and len(words) == 32 and words[23] == "johnson":
                    fields = dict(zip(words[1:23:2], words[2:23:2]))
                    passes.append({
                        "pass": int(float(fields["pass"])),
                        "phase": int(float(fields["phase"])),
                        "width_ps": float(fields["width"]),
                        "position": float(fields["position"]),
                        "tap15": float(fields["tap15"]),
                        "tap16": float(fields["tap16"]),
                        "back": float(fields["back"]),
                        "before": float(fields["before"]),
                        "after": float(fields["after"]),
                        "high": float(fields["high"]),
                        "low": float(fields["low"]),
                        "johnson": [float(value) for value in words[24:32]],
                    })
                else:
                    raise RuntError(f"{path}: unread line: {line.strip()}")
            except (KeyError, ValueError) as error:
                raise RuntError(f"{path}: unread line: {line.strip()} ({error})") from None
    if supply is None:
        raise RuntError(f"{path}: no supply line")
    numbers = [entry["pass"] for entry in passes]
    if numbers != list(range(len(numbers))):
        raise RuntError(f"{path}: passes numbered {numbers}, not once each in order")
    return supply, passes


def reading(entry, supply):
    """Code of one pass as the sequencer reads it: 16 for a toggle, plus the Johnson cells."""
    toggled = measure.logic_level(entry["before"], supply) != measure.logic_level(entry["after"], supply)
    bits = [measure.logic_level(value, supply) for value in entry["johnson"]]
    return 16 * int(toggled) + measure.johnson_cells(bits), toggled


def passes_glitch(entry, flipped, supply):
    """How far the pass flip-flop's output strayed from its level, in percent of the supply.

    Every fall of that output clocks the ripple chain of the pass count. The bench gives
    the output's reach over the window, or from 100 ps after the toggle in a pass that
    toggled it, so a bounce after a toggle counts as a glitch of a held level does.
    """
    if measure.logic_level(entry["after"], supply):
        level = entry["after"] if flipped else min(entry["before"], entry["after"])
        reach = level - entry["low"]
    else:
        level = entry["after"] if flipped else max(entry["before"], entry["after"])
        reach = entry["high"] - level
    return 100 * max(reach, 0.0) / supply


def figures(supply, passes):
    sweep = [entry for entry in passes if entry["phase"] == 2]
    if len(sweep) != SWEEP:
        raise RuntError(f"{len(sweep)} passes in the sweep, where {SWEEP} are run")
    worst = 0.0
    glitch = 0.0
    held, toggled = [], []
    for entry in sweep:
        if entry["tap15"] < FULL_TAP15 * supply or entry["back"] > supply / 2:
            raise RuntError(f"pass {entry['pass']} of the sweep did not end as a runt at b8")
        code, flipped = reading(entry, supply)
        worst = max(worst, abs(code - TRUE_READING))
        (toggled if flipped else held).append(entry["tap16"])
        glitch = max(glitch, passes_glitch(entry, flipped, supply))
    # reach of the sweep below the lowest runt that toggled and above the highest
    # that did not, in percent of the supply; nil when one side is missing
    peaks = held + toggled
    margin = 0.0
    if held and toggled:
        below = min(toggled) - min(peaks)
        above = max(peaks) - max(held)
        margin = 100 * min(below, above) / supply
    return {"runt_error_lsb": worst, "runt_toggles": len(toggled), "runt_margin_pct": margin,
            "runt_glitch_pct": glitch}


def main(argv):
    path = Path(argv[1]) if len(argv) > 1 else Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    try:
        results = figures(*read_log(path))
    except (OSError, ValueError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
