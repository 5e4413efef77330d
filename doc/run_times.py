"""CPU time of every bench of a signoff run, from the logs in its run folders.

A deck prints the cpu_s of its ngspice run (the cputime alias of the configurations'
spice init), and a command the cpu_s of itself and the simulations it ran. A run whose
figure is missing or is not a plain non-negative number fails the table, unless its
bench runs no simulation (NO_SIMULATION).
"""

import re
import sys
from collections import defaultdict
from pathlib import Path

CPU = re.compile(r"^cpu_s\s*=(.*)$", re.M)
PLAIN = re.compile(r"^[0-9]+(\.[0-9]+)?$")
BUDGET_MIN = 180.0

# benches that print no cpu_s, because they run no ngspice, by bench name
NO_SIMULATION = {
    "logic": "Icarus only",
}


class Unread(ValueError):
    pass


def run_seconds(folder):
    """CPU seconds of one run folder; Unread if its log holds no plain figure."""
    for name in ("run.log", "command.log"):
        log = folder / name
        if log.is_file():
            found = [value.strip() for value in CPU.findall(log.read_text(errors="replace"))]
            if not found:
                raise Unread(f"no cpu_s in {name}")
            garbled = [value for value in found if not PLAIN.match(value)]
            if garbled:
                raise Unread(f"cpu_s = {garbled[0]!r} in {name} is not a plain non-negative number")
            return float(found[-1])
    raise Unread("no run.log or command.log")


def bench_name(bench):
    """The bench of a table key, without the fault's prefix."""
    return bench.split(": ", 1)[-1]


def collect(root):
    """{(configuration, bench): [(run, seconds or Unread)]} over spec and fault runs."""
    runs = defaultdict(list)
    for config in sorted(p for p in Path(root).iterdir() if p.is_dir()):
        specs = [("", config / "spec")]
        specs += [(f"fault {fault.name}: ", fault / "run" / "spec")
                  for fault in sorted((config / "faults").glob("*"))]
        for prefix, spec in specs:
            for bench in sorted(p for p in spec.glob("*") if p.is_dir()):
                for run in sorted(p for p in bench.iterdir() if p.is_dir()):
                    try:
                        seconds = run_seconds(run)
                    except Unread as error:
                        seconds = error
                    runs[(config.name, prefix + bench.name)].append((run.name, seconds))
    return runs


def failures(runs):
    """Runs whose CPU time could not be read, outside the benches that run no simulation."""
    failed = []
    for (config, bench), items in sorted(runs.items()):
        if bench_name(bench) in NO_SIMULATION:
            continue
        failed += [f"{config}/{bench}/{run}: {seconds}" for run, seconds in items
                   if isinstance(seconds, Unread)]
    return failed


def table(runs):
    lines = ["| Configuration | Bench | Runs | CPU (min) | Longest run (min) |",
             "|---|---|---|---|---|"]
    total = 0.0
    for (config, bench), items in sorted(runs.items()):
        read = [(run, seconds) for run, seconds in items if not isinstance(seconds, Unread)]
        minutes = sum(seconds for _, seconds in read) / 60
        total += minutes
        longest = max(read, key=lambda item: item[1], default=None)
        if longest:
            longest_text = f"{longest[1] / 60:.1f} ({longest[0]})"
        elif bench_name(bench) in NO_SIMULATION:
            longest_text = f"no simulation ({NO_SIMULATION[bench_name(bench)]})"
        else:
            longest_text = "none read"
        lines.append(f"| {config} | {bench} | {len(items)} | {minutes:.1f} | {longest_text} |")
    lines.append(f"| all | | {sum(len(i) for i in runs.values())} | {total:.1f} | |")
    lines.append("")
    verdict = "within it" if total <= BUDGET_MIN else f"over it by {total - BUDGET_MIN:.1f}"
    lines.append(f"Total {total:.1f} CPU minutes against the budget of {BUDGET_MIN:.0f}, {verdict}.")
    return "\n".join(lines)


def main():
    root = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff")
    if not root.is_dir():
        sys.exit(f"run_times: no signoff runs in {root}")
    runs = collect(root)
    if not runs:
        sys.exit(f"run_times: no run folders in {root}")
    print(table(runs))
    failed = failures(runs)
    if failed:
        print(f"run_times: the CPU time of {len(failed)} runs could not be read:", file=sys.stderr)
        for line in failed:
            print(f"  {line}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
