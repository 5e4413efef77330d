"""CPU time of every bench of a signoff run, from the logs in its run folders.

A deck prints the cpu_s of its ngspice run (the cputime alias of the configurations'
spice init), and a command the cpu_s of itself and the simulations it ran. A run whose
log holds none is listed as unread and left out of the sums.
"""

import re
import sys
from collections import defaultdict
from pathlib import Path

CPU = re.compile(r"^cpu_s = *([0-9.eE+-]+)", re.M)


def run_seconds(folder):
    """CPU seconds of one run folder, or None if its log does not say."""
    for name in ("run.log", "command.log"):
        log = folder / name
        if log.is_file():
            found = CPU.findall(log.read_text(errors="replace"))
            return float(found[-1]) if found else None
    return None


def collect(root):
    """{(configuration, bench): [(run, seconds)]} over spec and fault runs."""
    runs = defaultdict(list)
    for config in sorted(p for p in Path(root).iterdir() if p.is_dir()):
        specs = [("", config / "spec")]
        specs += [(f"fault {fault.name}: ", fault / "run" / "spec")
                  for fault in sorted((config / "faults").glob("*"))]
        for prefix, spec in specs:
            for bench in sorted(p for p in spec.glob("*") if p.is_dir()):
                for run in sorted(p for p in bench.iterdir() if p.is_dir()):
                    runs[(config.name, prefix + bench.name)].append((run.name, run_seconds(run)))
    return runs


def table(runs):
    lines = ["| Configuration | Bench | Runs | CPU (min) | Longest run (min) |",
             "|---|---|---|---|---|"]
    total = 0.0
    unread = []
    for (config, bench), items in sorted(runs.items()):
        read = [(run, seconds) for run, seconds in items if seconds is not None]
        if len(read) < len(items):
            unread.append(f"{config}/{bench} ({len(items) - len(read)})")
        minutes = sum(seconds for _, seconds in read) / 60
        total += minutes
        longest = max(read, key=lambda item: item[1], default=None)
        longest_text = f"{longest[1] / 60:.1f} ({longest[0]})" if longest else "none read"
        lines.append(f"| {config} | {bench} | {len(items)} | {minutes:.1f} | {longest_text} |")
    lines.append(f"| all | | {sum(len(i) for i in runs.values())} | {total:.1f} | |")
    if unread:
        lines.append("")
        lines.append("Runs whose CPU time could not be read, by bench: " + ", ".join(unread))
    return "\n".join(lines)


def main():
    root = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff")
    if not root.is_dir():
        sys.exit(f"run_times: no signoff runs in {root}")
    runs = collect(root)
    if not runs:
        sys.exit(f"run_times: no run folders in {root}")
    print(table(runs))


if __name__ == "__main__":
    main()
