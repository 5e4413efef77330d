"""DNL over inputs of 1 to 10 ns, untrimmed, from one mismatch sample of the drawn core.

The sample's core passes single pulses once and then circulates another until it dies,
which gives every cell's shrink pass by pass down to the death width with the sample's own
mismatch, and the loop gates' shrink a pass. Cold, where the pulse dies narrow, 2.5 ns
circulate after a 5 ns single pass, and the circulated pulse's first pass gives the rested
cells at 2.5 ns. Hot, where it dies near 1 ns and the last passes shrink fast, 5 ns
circulate after single passes of 8 and 2.5 ns, so that the first circulated passes lie
where the shrink is flat and the rested cells are seen down to 2.5 ns as well. Above the
circulated passes each cell follows its single-pass shrink.
"""

import json
import sys

import numpy as np

from . import measure, ngspice, tdc

WIDTHS = np.linspace(1e-9, 10e-9, 19)


def main():
    corner = ngspice.corner()
    folder = corner["folder"]
    circulated, singles = (2.5, (5.0,)) if corner["temp"] < 50 else (5.0, (8.0, 2.5))
    core = tdc.characterise(corner["header"], corner["netlist"], folder, corner["vdd"],
                            circulated=circulated, singles=singles)
    result = tdc.dnl(core)
    worst = measure.worst(result["dnl_lsb"])
    index = int(np.argmax(np.abs(result["dnl_lsb"])))
    shrink = [[float(core.shrink(k, np.array(w), False)) * 1e12 for k in range(tdc.CELLS)] for w in WIDTHS]
    report = {
        "corner": corner["name"], "temp_c": corner["temp"], "sample": corner["seed"],
        "widths_ns": list(WIDTHS * 1e9), "cell_shrink_ps": shrink,
        "codes": result["codes"], "dnl_lsb": result["dnl_lsb"], "from_ns": result["from_ns"],
        "lsb_ps": result["lsb_ps"],
        "core": core.to_json(),
        "source": "model: drawn core extracted (merged fingers), one mismatch sample",
    }
    (folder / "dnl.json").write_text(json.dumps(report, indent=1))
    print(f"* worst bin at code {result['codes'][index]}, {worst:+.3f} LSB")
    print(f"dnl_lsb = {abs(worst):.4g}")
    wide = np.array(result["from_ns"]) >= 2.0
    print(f"dnl_from_2ns_lsb = {np.max(np.abs(np.array(result['dnl_lsb'])[wide])):.4g}")
    print(f"lsb_ps = {result['lsb_ps']:.4g}")
    print(f"death_ns = {core.death * 1e9:.4g}")
    print(f"gates_ps = {float(np.mean(core.gates[1])) * 1e12:.4g}")
    ngspice.print_deck_seconds()
    print(f"cpu_s = {ngspice.cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        print(f"dnl: {error}", file=sys.stderr)
        sys.exit(1)
