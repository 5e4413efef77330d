"""Decks of the model's benches, run in batch ngspice."""

import os
import resource
import subprocess
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
STDCELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


TIMEOUT_S = 3600

# CPU seconds of each deck run so far, by path
deck_seconds = {}
_lock = threading.Lock()


class SimulationError(RuntimeError):
    pass


def corner():
    """Header, netlist, folder, supply and temperature that signoff gives a command."""
    needed = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_CORNER"]
    missing = [name for name in needed if not os.environ.get(name)]
    if missing:
        raise SystemExit(f"not run by signoff: {', '.join(missing)} unset")
    return {
        "header": Path(os.environ["SIGNOFF_HEADER"]),
        "netlist": Path(os.environ["SIGNOFF_NETLIST"]),
        "folder": Path(os.environ["SIGNOFF_DIR"]),
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "temp": float(os.environ["SIGNOFF_TEMP"]),
        "name": os.environ["SIGNOFF_CORNER"],
        "seed": int(os.environ.get("SIGNOFF_SEED") or 0),
    }


def header_at(header, folder, name, temp=None, vdd=None):
    """A copy of the corner's header with its temperature or supply changed."""
    lines = []
    for line in Path(header).read_text().splitlines():
        if temp is not None and line.lower().startswith(".temp"):
            line = f".temp {temp:g}"
        if vdd is not None and line.lower().startswith(".param vdd="):
            line = f".param vdd={vdd:g}"
        lines.append(line)
    path = Path(folder) / name
    path.write_text("\n".join(lines) + "\n")
    return path


def run(deck, folder, name):
    """Write deck as NAME.sp in folder, run it, and return the log's text."""
    folder = Path(folder)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        process = subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, stdout=handle,
                                   stderr=subprocess.STDOUT)
        status, usage = _wait(process)
    with _lock:
        deck_seconds[str(path)] = usage.ru_utime + usage.ru_stime
    text = log.read_text()
    failed = [line for line in text.splitlines()
              if "error" in line.lower() and "errors: 0" not in line.lower()]
    if status != 0 or failed:
        raise SimulationError(f"{path}: ngspice failed ({status}): {failed[:3]}")
    return text


def _wait(process):
    """Exit status and resource usage of process, which is killed after TIMEOUT_S."""
    # wait4 in place of wait, because only it returns the child's own CPU time while
    # other threads run simulations of their own
    deadline = time.monotonic() + TIMEOUT_S
    while True:
        pid, status, usage = os.wait4(process.pid, os.WNOHANG)
        if pid:
            process.returncode = os.waitstatus_to_exitcode(status)
            return process.returncode, usage
        if time.monotonic() > deadline:
            process.kill()
            pid, status, usage = os.wait4(process.pid, 0)
            process.returncode = os.waitstatus_to_exitcode(status)
            return f"killed after {TIMEOUT_S} s", usage
        time.sleep(0.2)


def side_by_side(function, arguments):
    """function over arguments, each in a thread of its own, results in order.

    MODEL_JOBS, where set, caps the threads, for runs on a shared machine.
    """
    workers = len(arguments)
    if os.environ.get("MODEL_JOBS"):
        workers = max(1, min(workers, int(os.environ["MODEL_JOBS"])))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(function, arguments))


def print_deck_seconds():
    """One comment line a deck with its CPU seconds, under the bench's folder."""
    base = os.environ.get("SIGNOFF_DIR", "")
    for path, seconds in sorted(deck_seconds.items()):
        shown = os.path.relpath(path, base) if base else path
        print(f"* cpu of {shown}: {seconds:.1f} s")


def cpu_seconds():
    """CPU time of this process and of every simulation that it has waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime
