"""Jitter of one ps_cell edge and of the ramp pulse, an estimate from ngspice .noise, which has no periodic noise.

Each stage of the cell is biased where its output sits at the next stage's switching level, and its output
noise from 1/(2 pi^2 T) to 10 GHz is divided by its slope there, T being the time from the stage's input
leaving its rail to that crossing in a short transient of the cell between two others. The comparator's
input-referred noise at its trip point from 1 MHz to 1/(2 t_d) is divided by the ramp slope, and the ramp
current's relative noise from 1 MHz to 1/(2 W) is multiplied by the ramp time W, with the ramp reset's kT/C
added. Flicker below 1 MHz, supply and reference noise and the drawn wiring are left out.
"""

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

BOLTZMANN = 1.380649e-23
REFERENCE_V = 0.4
READING_HZ = 1e6
NOISE_TOP_HZ = 1e10
TAP_WIRE_F = 13e-15
PULSE_START = 0.5e-9
PULSE_WIDTH = 5e-9
RAMP_LIMIT = 30e-9
POINTS_PER_DECADE = 40
KIT_CELLS = ("sg13g2_nor2_1", "sg13g2_inv_1")
FAILURES = ("no convergence", "simulation(s) aborted", "timestep too small", "singular matrix",
            "fatal error", "could not find a valid", "unknown subckt", "cannot evaluate",
            "no such variable", "could not find include")


class JitterError(RuntimeError):
    pass


def estimate(header, netlists, workdir, vdd, temp):
    """One-sigma figures in seconds, with the band limits in Hz and the quantities behind them."""
    work = Path(workdir)
    work.mkdir(parents=True, exist_ok=True)
    netlists = [Path(name).resolve() for name in netlists]
    preamble = _preamble(Path(header).resolve(), netlists, temp)
    _write_spiceinit(work)
    cell = _cell(work, preamble, _subcircuits(netlists), vdd)
    front = _front_end(work, preamble, vdd, temp)
    figures = dict(cell)
    figures.update(front)
    for name, value in figures.items():
        if not math.isfinite(value) or value <= 0:
            raise JitterError(f"{name} came out as {value}")
    return figures


# decks and runs

def _preamble(header, netlists, temp):
    lines = [f".include {header}", f".temp {temp}"]
    lines += [f".include {name}" for name in netlists]
    defined = set()
    for name in netlists:
        defined |= set(_subcircuit_names(name.read_text()))
    if not set(KIT_CELLS) <= defined:
        lines.append(f".include {_kit_cells()}")
    return "\n".join(lines)


def _kit_cells():
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    path = root / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    if not path.is_file():
        raise JitterError(f"kit cells not found at {path}")
    return path


def _write_spiceinit(work):
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {osdi / name}" for name in
              ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")]
    (work / ".spiceinit").write_text("\n".join(lines) + "\n")


def _run(work, name, deck, outputs):
    for output in outputs:
        (work / output).unlink(missing_ok=True)
    (work / f"{name}.sp").write_text(deck)
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise JitterError("ngspice is not on the PATH")
    result = subprocess.run([ngspice, "-b", f"{name}.sp"], cwd=work, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (work / f"{name}.log").write_text(log)
    lowered = log.lower()
    failure = next((text for text in FAILURES if text in lowered), None)
    if result.returncode != 0 or failure:
        raise JitterError(f"ngspice failed on {name}.sp ({failure or 'exit ' + str(result.returncode)}),"
                          f" see {work / name}.log")
    return {output: _table(work / output) for output in outputs}


def _table(path):
    if not path.is_file():
        raise JitterError(f"ngspice wrote no {path}")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    try:
        rows = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise JitterError(f"unreadable number in {path}: {error}") from None
    if rows.ndim != 2 or rows.shape[1] != len(names) or not np.all(np.isfinite(rows)):
        raise JitterError(f"unreadable table in {path}")
    return {name: rows[:, column] for column, name in enumerate(names)}


def _control(body):
    return "\n".join([".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
                      body.strip(), ".endc", ".end", ""])


# ps_cell split into its stages

def _subcircuit_names(text):
    return [match.group(1).lower() for match in re.finditer(r"^\s*\.subckt\s+(\S+)", text, re.I | re.M)]


def _subcircuits(netlists):
    for path in netlists:
        lines = path.read_text().split("\n")
        joined = []
        for line in lines:
            if line.startswith("+") and joined:
                joined[-1] += " " + line[1:]
            else:
                joined.append(line)
        for start, line in enumerate(joined):
            words = line.split()
            if len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() == "ps_cell":
                end = next(index for index in range(start, len(joined))
                           if joined[index].strip().lower().startswith(".ends"))
                return joined[start:end + 1]
    raise JitterError("no ps_cell subcircuit in the netlists")


def _split_cell(lines):
    """Two copies of ps_cell with the gates on its internal node partly moved.

    ps_cell_output has the inverter's gates on a port, so the inverter can be driven alone. ps_cell_held
    has the trigger's feedback gates held by a port at DC through a large inductor and joined to the
    internal node at AC through a large capacitor. The loop that makes the trigger bistable at some corners
    is then open for the operating point only, and the noise sees the whole closed cell.
    """
    ports = lines[0].split()[2:]
    output = ports[1]
    devices = {}
    for index, line in enumerate(lines[1:-1], start=1):
        words = line.split()
        if words and words[0][0].lower() in "xm":
            nodes = [word for word in words[1:] if "=" not in word][:-1]
            if len(nodes) == 4:
                devices[index] = nodes
    inverter = {index for index, nodes in devices.items() if output in (nodes[0], nodes[2])}
    gates = {devices[index][1] for index in inverter}
    if len(inverter) < 2 or len(gates) != 1 or next(iter(gates)) in ports:
        raise JitterError("ps_cell does not end in one inverting stage")
    internal = gates.pop()
    feedback = {index for index, nodes in devices.items() if nodes[1] == internal} - inverter

    def copy(name, port, moved, extra=()):
        text = [f".subckt {name} {' '.join(ports)} {port}"]
        for index, line in enumerate(lines[1:-1], start=1):
            if index in moved:
                words = line.split()
                words[2] = port if not extra else "feedback_gate_ac"
                line = " ".join(words)
            text.append(line)
        return "\n".join(text + list(extra) + [".ends"])

    held = ("lhold feedback_gate feedback_gate_ac 1e6", f"cclose feedback_gate_ac {internal} 1")
    return internal, "\n".join([copy("ps_cell_output", "output_gate", inverter),
                                copy("ps_cell_held", "feedback_gate", feedback, held)])


def _tap(node, name, next_cell=True):
    """A tap as drawn: the next cell, one gate of the Johnson chain and the wire."""
    lines = [f"x{name}_gate {name}_gate_out {node} 0 vdd 0 sg13g2_nor2_1", f"c{name}_wire {node} 0 {TAP_WIRE_F}"]
    if next_cell:
        lines.insert(0, f"x{name}_next {node} {name}_next vdd 0 ps_cell")
    return "\n".join(lines)


def _cell(work, preamble, cell_lines, vdd):
    internal, variants = _split_cell(cell_lines)

    # stage levels and bias points, then the noise of each stage on the steep part of its curve.
    # each stage is judged at the switching level of the stage after it, where output equals input
    deck = f"""ps_cell stage noise
{preamble}
{variants}
vsupply vdd 0 {vdd}

* trigger level, its feedback gates on its input
vlevel level_in 0 0
xlevel level_in level_out vdd 0 level_in ps_cell_held
{_tap('level_out', 'level')}

* trigger stage, input driven and feedback gates held at the inverter's level
vfirst first_in 0 0 ac 1
vfeedback feedback 0 0
xfirst first_in first_out vdd 0 feedback ps_cell_held
{_tap('first_out', 'first')}

* inverter stage alone, its gate driven
vsecond second_gate 0 0
xsecond 0 second_out vdd 0 second_gate ps_cell_output
{_tap('second_out', 'second')}
{_control(f'''
dc vlevel 0 {vdd} 1m
meas dc first_level when v(xlevel.{internal})=v(level_in)
set first_level = $&first_level
dc vsecond 0 {vdd} 1m
meas dc second_level when v(second_out)=v(second_gate)
set second_level = $&second_level
meas dc second_bias when v(second_out)=$first_level
set second_bias = $&second_bias
alter vfeedback dc = $second_level
dc vfirst 0 {vdd} 1m
meas dc first_bias when v(xfirst.{internal})=$second_level
alter vfirst dc = $&first_bias
alter vsecond dc = $second_bias
op
echo "levels $first_level $second_level"
wrdata cell_bias.txt v(xfirst.{internal}) v(second_out)
noise v(xfirst.{internal}) vfirst dec {POINTS_PER_DECADE} 1e5 {NOISE_TOP_HZ}
setplot previous
wrdata cell_first_noise.txt onoise_spectrum
noise v(second_out) vfirst dec {POINTS_PER_DECADE} 1e5 {NOISE_TOP_HZ}
setplot previous
wrdata cell_second_noise.txt onoise_spectrum
''')}"""
    data = _run(work, "cell_noise", deck, ["cell_bias.txt", "cell_first_noise.txt", "cell_second_noise.txt"])
    found = re.findall(r"^levels (\S+) (\S+)$", (work / "cell_noise.log").read_text(), re.M)
    if len(found) != 1:
        raise JitterError("the stage levels were not measured, see cell_noise.log")
    first_level, second_level = (float(value) for value in found[0])
    bias = data["cell_bias.txt"]
    for name, level in ((f"v(xfirst.{internal})", second_level), ("v(second_out)", first_level)):
        if abs(bias[name][0] - level) > 0.05 * vdd:
            raise JitterError(f"stage bias missed: {name} = {bias[name][0]:.3f} V, aimed at {level:.3f} V")
    first_noise, second_noise = data["cell_first_noise.txt"], data["cell_second_noise.txt"]

    # edges of a cell between a driver cell and a load cell, after a settled stack as in the loop
    end = PULSE_START + PULSE_WIDTH
    stop = end + 5e-9
    deck = f"""ps_cell edges
{preamble}
vsupply vdd 0 {vdd}
vpulse pulse 0 pwl(0 0 {PULSE_START} 0 {PULSE_START + 50e-12} {vdd} {end} {vdd} {end + 50e-12} 0)
xdriver pulse drive vdd 0 ps_cell
{_tap('drive', 'driver', next_cell=False)}
xcell drive cell_out vdd 0 ps_cell
{_tap('cell_out', 'cell')}
{_control(f'''
save v(drive) v(xcell.{internal}) v(cell_out)
tran 1p {stop} 0 5p
wrdata cell_edges.txt v(drive) v(xcell.{internal}) v(cell_out)
''')}"""
    edges = _run(work, "cell_edges", deck, ["cell_edges.txt"])["cell_edges.txt"]

    # one output edge is an edge of each stage, the trigger's of opposite sense
    time, driven = edges["time"], edges["v(drive)"]
    inner, outer = edges[f"v(xcell.{internal})"], edges["v(cell_out)"]
    figures = {}
    for sense, window in (("rise", (0, end)), ("fall", (end, stop))):
        rising = sense == "rise"
        inner_edge = _edge(time, driven, inner, second_level, vdd, window, rising)
        outer_edge = _edge(time, inner, outer, first_level, vdd, window, not rising)

        # white current on a node's capacitance over T has the variance of its 1/f^2 spectrum above low
        parts = []
        for edge, noise in ((inner_edge, first_noise), (outer_edge, second_noise)):
            low = 1 / (2 * math.pi ** 2 * edge["window_s"])
            volts = math.sqrt(_band(noise["frequency"], noise["onoise_spectrum"], low, NOISE_TOP_HZ))
            parts.append((volts / edge["slope_v_per_s"], low))
        figures[sense] = (math.hypot(parts[0][0], parts[1][0]), parts)
    worse = max(figures, key=lambda sense: figures[sense][0])
    trigger, inverter = figures[worse][1]
    return {
        "cell_edge_s": figures[worse][0],
        "cell_rise_s": figures["rise"][0],
        "cell_fall_s": figures["fall"][0],
        "cell_trigger_s": trigger[0],
        "cell_inverter_s": inverter[0],
        "cell_trigger_low_hz": trigger[1],
        "cell_inverter_low_hz": inverter[1],
        "cell_high_hz": NOISE_TOP_HZ,
    }


# ramp, bias and comparator

def _front_end(work, preamble, vdd, temp):

    # ramp released into the comparator, stopped once it trips
    deck = f"""ramp pulse
{preamble}
vsupply vdd 0 {vdd}
ven en 0 {vdd}
vref vref 0 {REFERENCE_V}
vrst rst 0 pwl(0 {vdd} {PULSE_START} {vdd} {PULSE_START + 50e-12} 0)
xbias en vbp vdd 0 bias
xramp rst vbp ramp vdd 0 ramp
xcomp ramp vref en vbp trip vdd 0 comparator
xtrip_load trip_next trip vdd 0 sg13g2_inv_1
{_control(f'''
save v(rst) v(ramp) v(trip)
stop when v(trip) gt {0.9 * vdd}
tran 2p {PULSE_START + RAMP_LIMIT} 0 5p
wrdata front_pulse.txt v(rst) v(ramp) v(trip)
''')}"""
    pulse = _run(work, "front_pulse", deck, ["front_pulse.txt"])["front_pulse.txt"]
    time = pulse["time"]
    release = _crossing(time, pulse["v(rst)"] - vdd / 2, rising=False)
    crossing = _crossing(time, pulse["v(ramp)"] - REFERENCE_V, rising=True, after=release)
    trip = _crossing(time, pulse["v(trip)"] - vdd / 2, rising=True, after=crossing)
    slope = _slope(time, pulse["v(ramp)"], crossing)
    ramp_time = crossing - release
    delay = trip - crossing
    if slope <= 0 or delay <= 0:
        raise JitterError(f"ramp slope {slope} V/s or comparator delay {delay} s not positive")

    # ramp current and comparator noise, the comparator held at its trip point
    deck = f"""ramp current and comparator noise
{preamble}
vsupply vdd 0 {vdd}
ven en 0 {vdd}
vref vref 0 {REFERENCE_V}
xbias en vbp vdd 0 bias

* ramp current, its output held at the reference
vrst rst 0 0
xramp rst vbp ramp vdd 0 ramp
vhold ramp 0 {REFERENCE_V}
hsense sense 0 vhold 1

* comparator with its plus input driven
vsweep sweep 0 {REFERENCE_V} ac 1
xsense sweep vref en vbp sense_out vdd 0 comparator
xsense_load sense_next sense_out vdd 0 sg13g2_inv_1
{_control(f'''
dc vsweep {REFERENCE_V - 0.15} {REFERENCE_V + 0.15} 0.5m
meas dc trip_point when v(sense_out)={vdd / 2} cross=1
alter vsweep dc = $&trip_point
op
wrdata front_bias.txt i(vhold) v(sense_out)
noise v(sense_out) vsweep dec {POINTS_PER_DECADE} 1e5 {NOISE_TOP_HZ}
setplot previous
wrdata front_comparator.txt inoise_spectrum
noise v(sense) vsweep dec {POINTS_PER_DECADE} 1e5 {NOISE_TOP_HZ}
setplot previous
wrdata front_current.txt onoise_spectrum
''')}"""
    data = _run(work, "front_noise", deck, ["front_bias.txt", "front_comparator.txt", "front_current.txt"])
    current = abs(data["front_bias.txt"]["i(vhold)"][0])
    output = data["front_bias.txt"]["v(sense_out)"][0]
    if not 0.1 * vdd < output < 0.9 * vdd:
        raise JitterError(f"comparator not held at its trip point, its output sits at {output:.3f} V")
    if current < 1e-8:
        raise JitterError(f"ramp current of {current} A, the bias did not start")

    comparator_high = 1 / (2 * delay)
    spectrum = data["front_comparator.txt"]
    comparator_v = math.sqrt(_band(spectrum["frequency"], spectrum["inoise_spectrum"],
                                   READING_HZ, comparator_high))
    bias_high = 1 / (2 * ramp_time)
    spectrum = data["front_current.txt"]
    relative = math.sqrt(_band(spectrum["frequency"], spectrum["onoise_spectrum"],
                               READING_HZ, bias_high)) / current

    # the reset switch leaves kT/C on the ramp capacitance, which is current over slope
    capacitance = current / slope
    reset_v = math.sqrt(BOLTZMANN * (temp + 273.15) / capacitance)

    comparator = comparator_v / slope
    bias = relative * ramp_time
    reset = reset_v / slope
    return {
        "pulse_s": math.sqrt(comparator ** 2 + bias ** 2 + reset ** 2),
        "comparator_s": comparator,
        "bias_s": bias,
        "reset_s": reset,
        "comparator_low_hz": READING_HZ,
        "comparator_high_hz": comparator_high,
        "bias_low_hz": READING_HZ,
        "bias_high_hz": bias_high,
        "comparator_noise_v": comparator_v,
        "ramp_current_noise": relative,
        "ramp_current_a": current,
        "ramp_slope_v_per_s": slope,
        "ramp_time_s": ramp_time,
        "comparator_delay_s": delay,
    }


# waveform arithmetic

def _crossing(x, y, rising=None, after=None):
    """First x past after where y crosses zero in the given sense, linearly interpolated."""
    sign = np.sign(y)
    index = np.nonzero(sign[:-1] * sign[1:] <= 0)[0]
    index = index[(sign[index] != sign[index + 1])]
    if rising is not None:
        index = index[(y[index + 1] > y[index]) == rising]
    if after is not None:
        index = index[x[index + 1] > after]
    if not len(index):
        raise JitterError("an expected crossing is missing")
    i = index[0]
    return float(x[i] - y[i] * (x[i + 1] - x[i]) / (y[i + 1] - y[i]))


def _slope(time, voltage, at):
    i = int(np.searchsorted(time, at))
    span = slice(max(i - 3, 0), min(i + 3, len(time)))
    return float(np.polyfit(time[span], voltage[span], 1)[0])


def _edge(time, source, voltage, level, vdd, window, rising):
    """Slope of an inverting stage's output edge at level, and the time from its input leaving the rail."""
    inside = (time >= window[0]) & (time <= window[1])
    time, source, voltage = time[inside], source[inside], voltage[inside]
    begin = _crossing(time, source - (0.1 if rising else 0.9) * vdd, rising=rising)
    crossing = _crossing(time, voltage - level, rising=not rising, after=begin)
    return {"slope_v_per_s": abs(_slope(time, voltage, crossing)), "window_s": crossing - begin}


def _band(frequency, density, low, high):
    """Power of a noise density in V/sqrt(Hz) from low to high, interpolated in log-log."""
    if low < frequency[0] or high > frequency[-1] or low >= high:
        raise JitterError(f"band {low:.3g} to {high:.3g} Hz outside the analysis")
    grid = np.geomspace(low, high, 400)
    power = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(density ** 2)))
    return float(np.trapezoid(power * grid, np.log(grid)))
