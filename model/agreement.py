"""The model's codes against a transistor run of the pulse former and the drawn core.

The front end is simulated at the corner's temperature for its pulse width W. The core is
characterised as in the thermometer bench, and the model converts the reference and the
ramp pulse. The transistor run feeds the pulse former with the clock, go_ref and go_ramp,
and trip W after the ramp opens, and the core converts both pulses as in a reading, with
the codes read from the Johnson flip-flops and the pass flip-flop. The model converts the
widths that the transistor run measured at the core's input.

With AGREEMENT_RECORD_NS set (make agreement-record) the same deck converts those ramp
pulses in place of the reference and the front end's pulse, and the bench prints
record_error_lsb in place of code_error_lsb, because no row judges the record.
"""

import json
import os
import sys

import numpy as np

from . import frontend, measure, ngspice, tdc

PERIOD_NS = 8.0
CLOCK_NS = 2.0
GO_NS = CLOCK_NS + 3 * PERIOD_NS + 0.3


def conversion_deck(header, netlist, vdd, ramp_ns):
    """One conversion: the reference if ramp_ns is None, else a ramp pulse of ramp_ns."""
    go = f"pwl(0 0 {GO_NS}n 0 {GO_NS + 0.1}n {vdd} {GO_NS + 16}n {vdd} {GO_NS + 16.1}n 0)"
    if ramp_ns is None:
        go_ref, go_ramp, trip = go, "0", "0"
    else:
        opened = CLOCK_NS + 4 * PERIOD_NS
        trip_at = opened + ramp_ns
        go_ref, go_ramp = "0", go
        trip = f"pwl(0 0 {trip_at}n 0 {trip_at + 0.1}n {vdd})"
    saved = " ".join(f"v({n})" for n in ["pulse", "passes", "xtdc.tap16"] +
                     [f"johnson{k}" for k in range(1, 9)])
    return f"""pulse former and drawn core, one conversion
.include {header}
.include {ngspice.STDCELLS}
* the extracted core comes first, so that tdc.spice's schematic copy is ignored
.include {netlist}
.include {ngspice.ROOT}/spice/tdc.spice
.include {ngspice.ROOT}/spice/pulse_former.spice

* supply ramped from zero, because the closed loop's operating point fails cold
vsupply vdd 0 pwl(0 0 2n {vdd})
xdecouple1 vdd 0 cap_cmim w=26u l=26u
xdecouple2 vdd 0 cap_cmim w=26u l=26u

vclk clk_source 0 pulse(0 {vdd} {CLOCK_NS}n 100p 100p 3.9n {PERIOD_NS}n)
xclk clk clk_source vdd 0 sg13g2_buf_4
vreset reset_source 0 pwl(0 0 5n 0 5.1n {vdd})
xreset rst_n reset_source vdd 0 sg13g2_buf_1
vgo_ref go_ref_source 0 {go_ref}
xgo_ref go_ref go_ref_source vdd 0 sg13g2_buf_1
vgo_ramp go_ramp_source 0 {go_ramp}
xgo_ramp go_ramp go_ramp_source vdd 0 sg13g2_buf_1
vtrip trip_source 0 {trip}
xtrip trip trip_source vdd 0 sg13g2_buf_1
vclear clear 0 pwl(0 0 20n 0 20.1n {vdd})
xclear clear_n clear vdd 0 sg13g2_buf_1
vhold hold 0 pwl(0 0 20n 0 20.1n {vdd})
xrun run hold vdd 0 sg13g2_buf_1

xformer clk rst_n go_ref go_ramp trip pulse ramp_rst vdd 0 pulse_former
xtdc pulse run clear_n johnson1 johnson2 johnson3 johnson4 johnson5 johnson6 johnson7 johnson8 passes busy vdd 0 tdc

* death watch, emptied while B7 is high, passes 4 V once B7 has been low for 40 ns
iwatch 0 watch pwl(0 0 {GO_NS + 8}n 0 {GO_NS + 8.1}n 1u)
cwatch watch 0 10f
swatch watch 0 busy 0 emptied
.model emptied sw vt=0.6 vh=0.1 ron=10 roff=1e12

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save {saved} v(watch)
stop when v(watch) > 4
tran 20p 2000n
wrdata conversion.txt {saved} v(watch)
.endc
.end
"""


def read_conversion(path, vdd):
    """Pulse width at the core's input, and the code from the Johnson and pass flip-flops."""
    waves = measure.read_waveforms(path)
    time = waves["time"]
    if waves["v(watch)"][-1] < 4:
        raise measure.WaveformError(f"{path}: the pulse still circulated at the end of the run")
    width = measure.widths(time, waves["v(pulse)"], vdd / 2, 10e-9)
    if width.size != 1:
        raise measure.WaveformError(f"{path}: {width.size} pulses at the core's input")
    bits = [measure.logic_level(waves[f"v(johnson{k})"][-1], vdd) for k in range(1, 9)]
    after = time > 21e-9
    passes = measure.crossings(time[after], waves["v(passes)"][after], vdd / 2, True).size + \
        measure.crossings(time[after], waves["v(passes)"][after], vdd / 2, False).size
    b8 = measure.count_rises(time, waves["v(xtdc.tap16)"], vdd / 2, 21e-9)
    if passes != b8:
        raise measure.WaveformError(f"{path}: the pass flip-flop toggled {passes} times for {b8} pulses at B8")
    return float(width[0]), 16 * passes + measure.johnson_cells(bits) + tdc.K0


def record_widths():
    """Ramp pulses (ns) of the record outside CI, from AGREEMENT_RECORD_NS, or None."""
    text = os.environ.get("AGREEMENT_RECORD_NS", "").strip()
    if not text:
        return None
    widths = [float(item) for item in text.split(",")]
    if not widths or any(not 1.0 < width < 12.0 for width in widths):
        raise ValueError(f"AGREEMENT_RECORD_NS={text}: widths of 1 to 12 ns with commas between them")
    return widths


def main():
    corner = ngspice.corner()
    folder, netlist, header, vdd = corner["folder"], corner["netlist"], corner["header"], corner["vdd"]
    record = record_widths()

    # the record converts its own widths in place of the reference and the front end's pulse
    if record is None:
        front = frontend.simulate(header, [netlist], folder, vdd, [corner["temp"]])
        ramp = front.points[0]["pulse"]
        jobs = [("code_ref", None), ("code_temp", ramp * 1e9)]
        widest = max(8e-9, ramp) + 0.5e-9
    else:
        ramp = None
        jobs = [(f"record_{index + 1}", width) for index, width in enumerate(record)]
        widest = max(record) * 1e-9 + 0.5e-9

    def convert(job):
        name, ramp_ns = job
        run = folder / name
        run.mkdir(exist_ok=True)
        ngspice.run(conversion_deck(header, netlist, vdd, ramp_ns), run, "conversion")
        return read_conversion(run / "conversion.txt", vdd)

    def characterise(widest):
        run = folder / "core"
        run.mkdir(exist_ok=True)
        return tdc.characterise(header, netlist, run, vdd, circulated=widest * 1e9,
                                singles=(5.0, tdc.NARROWEST))

    # the conversions and the characterisation are independent, and run side by side;
    # the circulated pulse is 0.5 ns wider than the widest pulse converted
    results = ngspice.side_by_side(lambda job: convert(job) if job else characterise(widest), jobs + [None])
    transistor = dict(zip([name for name, _ in jobs], results[:-1]))
    core = results[-1]

    report = {"corner": corner["name"], "temp_c": corner["temp"],
              "ramp_pulse_ns": None if ramp is None else ramp * 1e9,
              "record_ns": record,
              "source": "model against transistors: pulse former and drawn core extracted (merged fingers)"}
    errors = []
    for (name, ramp_ns), (width, code) in zip(jobs, results[:-1]):
        model = int(core.convert([width])[0])
        margin = core.first_pass_margin(width)
        report[name] = {"ramp_ns": ramp_ns, "width_ns": width * 1e9, "transistors": code, "model": model,
                        "first_pass_margin_ps": margin * 1e12}
        errors.append(abs(model - code))
        print(f"* {name}: {width * 1e9:.4f} ns, transistors {code}, model {model}, "
              f"first pass {margin * 1e12:+.0f} ps over the narrowest characterised width")
        print(f"{name}_difference_lsb = {model - code}")
        print(f"{name}_transistors = {code}")
        print(f"{name}_model = {model}")
        print(f"{name}_width_ns = {width * 1e9:.4f}")
    if record is None:
        for error in errors:
            print(f"code_error_lsb = {error}")
    else:
        print(f"record_error_lsb = {max(errors)}")
    (folder / "agreement.json").write_text(json.dumps(report, indent=1))
    ngspice.print_deck_seconds()
    print(f"cpu_s = {ngspice.cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        print(f"agreement: {error}", file=sys.stderr)
        sys.exit(1)
