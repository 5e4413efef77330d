"""Temperature error after the two-point trim, over -40 to 125 C at each supply.

The front end is simulated at nine temperatures and three supplies, the drawn core is
characterised at the temperatures in CORE_TEMPS at 1.2 V, and its continuous code is
interpolated between them in temperature. The trim is made at 1.2 V, and the same
coefficients read at 1.14 and 1.26 V. A single reading is quantised, each trim point is
the mean of 16 readings dithered by the jitter estimate, and the error printed adds three
sigma of the jitter estimate, which is also printed apart.
"""

import json
import sys
from pathlib import Path

import numpy as np

from . import frontend, jitter, ngspice, tdc, trim

SUPPLIES = (1.14, 1.2, 1.26)
FRONT_TEMPS = np.linspace(-40, 125, 9)
CORE_TEMPS = (-40.0, 42.5, 125.0)
GRID = np.arange(-40, 125.5, 1.0)
REFERENCE = 8e-9
SEED = 1


def code_sigma(taps, cell_edge, pulse, shrink):
    """One sigma of a code (LSB): each cell adds two edges' jitter, the pulse its own."""
    return np.sqrt(2 * taps * cell_edge**2 + pulse**2) / shrink


class Reader:
    """Codes at any temperature, interpolated between characterised temperatures."""

    def __init__(self, temps, transfers, shrinks, jitters):
        self.temps = np.asarray(temps)
        self.transfers = transfers
        self.shrinks = np.asarray(shrinks)
        self.jitters = jitters

    def _weights(self, temp):
        return [np.interp(temp, self.temps, np.eye(len(self.temps))[i]) for i in range(len(self.temps))]

    def continuous(self, width, temp):
        weights = self._weights(temp)
        return sum(w * transfer(width) for w, transfer in zip(weights, self.transfers))

    def sigma(self, width, temp, with_pulse):
        weights = self._weights(temp)
        shrink = sum(w * s for w, s in zip(weights, self.shrinks))
        edge = sum(w * j["cell_edge_s"] for w, j in zip(weights, self.jitters))
        pulse = sum(w * j["pulse_s"] for w, j in zip(weights, self.jitters)) if with_pulse else 0.0
        taps = self.continuous(width, temp) - tdc.K0
        return code_sigma(taps, edge, pulse, shrink)


def ratio(reader, front, temps, quantised):
    ref = np.array([reader.continuous(REFERENCE, t) for t in temps])
    temp = np.array([reader.continuous(front.pulse(t), t) for t in temps])
    if quantised:
        ref, temp = np.floor(ref), np.floor(temp)
    return ref / temp


def trim_point(reader, front, temp, rng):
    """Mean ratio of 16 readings with the jitter estimate as dither."""
    width = front.pulse(temp)
    ref = reader.continuous(REFERENCE, temp) + rng.standard_normal(trim.TRIM_READINGS) * reader.sigma(REFERENCE, temp, False)
    code = reader.continuous(width, temp) + rng.standard_normal(trim.TRIM_READINGS) * reader.sigma(width, temp, True)
    return float(np.mean(np.floor(ref) / np.floor(code)))


def main():
    corner = ngspice.corner()
    folder = corner["folder"]
    netlist = corner["netlist"]
    header = corner["header"]

    # the runs of each stage are independent, and run side by side
    def front_end(vdd):
        run = folder / f"frontend_{vdd:g}"
        run.mkdir(exist_ok=True)
        return frontend.simulate(ngspice.header_at(header, run, "header.spice", vdd=vdd),
                                 [netlist], run, vdd, FRONT_TEMPS)

    fronts = dict(zip(SUPPLIES, ngspice.side_by_side(front_end, SUPPLIES)))

    def core_at(temp):
        run = folder / f"core_{temp:g}"
        run.mkdir(exist_ok=True)
        corner_header = ngspice.header_at(header, run, "header.spice", temp=temp, vdd=1.2)
        widest = max(REFERENCE, max(f.pulse(temp) for f in fronts.values())) + 0.5e-9
        core = tdc.characterise(corner_header, netlist, run, 1.2, circulated=widest * 1e9,
                                singles=(5.0, tdc.NARROWEST))
        narrowest = min(f.pulse(temp) for f in fronts.values())
        # the cell's jitter is estimated on its schematic, which the drawn core does not list
        noise = jitter.estimate(corner_header, [netlist, ngspice.ROOT / "build/ps_cell.spice"], run, 1.2, temp)
        return tdc.Transfer(core, 0.9e-9, widest), core.mean_cycled(4e-9), noise, core.first_pass_margin(narrowest)

    transfers, shrinks, jitters, margins = zip(*ngspice.side_by_side(core_at, CORE_TEMPS))
    for temp, margin in zip(CORE_TEMPS, margins):
        print(f"* {temp:g} C: first pass of the narrowest pulse {margin * 1e12:+.0f} ps over the characterised width")

    reader = Reader(CORE_TEMPS, transfers, shrinks, jitters)
    rng = np.random.default_rng(SEED)
    nominal = fronts[1.2]
    x1 = trim_point(reader, nominal, trim.TRIM_C[0], rng)
    x2 = trim_point(reader, nominal, trim.TRIM_C[1], rng)
    a, b = trim.coefficients(x1, x2, trim.HOST_C)
    exact = ratio(reader, nominal, np.array(trim.TRIM_C), False)
    a0, b0 = trim.coefficients(exact[0], exact[1], trim.HOST_C)

    result = {"corner": corner["name"], "temps_c": list(GRID), "supplies_v": list(SUPPLIES),
              "ratio": {}, "error_c": {}, "jitter_c": {}, "trim": {"a": a, "b": b, "c": trim.HOST_C},
              "source": "model: drawn core extracted (merged fingers), front end schematic"}
    figures = []
    for vdd, front in fronts.items():
        x = ratio(reader, front, GRID, True)
        smooth = ratio(reader, front, GRID, False)
        error = trim.temperature(x, a, b, trim.HOST_C) - GRID
        smooth_error = trim.temperature(smooth, a, b, trim.HOST_C) - GRID
        slope = np.abs(b + 2 * trim.HOST_C * x)
        sigma_ref = np.array([reader.sigma(REFERENCE, t, False) for t in GRID])
        codes_ref = np.array([reader.continuous(REFERENCE, t) for t in GRID])
        codes_temp = np.array([reader.continuous(front.pulse(t), t) for t in GRID])
        sigma_temp = np.array([reader.sigma(front.pulse(t), t, True) for t in GRID])
        sigma_x = x * np.sqrt((sigma_ref / codes_ref) ** 2 + (sigma_temp / codes_temp) ** 2)
        jitter_c = slope * sigma_x
        key = f"{vdd:g}"
        result["ratio"][key] = list(1 / x)
        result.setdefault("x_unquantised", {})[key] = list(smooth)
        result["error_c"][key] = list(error)
        result["jitter_c"][key] = list(jitter_c)
        figures += [
            (f"temp_error_c", float(np.max(np.abs(error) + 3 * jitter_c))),
            (f"error_without_jitter_c", float(np.max(np.abs(error)))),
            (f"error_unquantised_c", float(np.max(np.abs(smooth_error)))),
            (f"quantisation_c", float(np.max(np.abs(error - smooth_error)))),
            (f"trim_points_c", float(np.max(np.abs(smooth_error - (trim.temperature(smooth, a0, b0, trim.HOST_C) - GRID))))),
            (f"jitter_estimate_c", float(np.max(jitter_c))),
            (f"frontend_fit_ps", front.residual() * 1e12),
        ]
        print(f"* {vdd:g} V: worst error at {GRID[np.argmax(np.abs(error))]:g} C")
        for name, value in figures[-7:]:
            print(f"{name} = {value:.4g}")
    result["first_pass_margin_ps"] = [margin * 1e12 for margin in margins]
    (folder / "thermometer.json").write_text(json.dumps(result, indent=1))
    ngspice.print_deck_seconds()
    print(f"cpu_s = {ngspice.cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        print(f"thermometer: {error}", file=sys.stderr)
        sys.exit(1)
