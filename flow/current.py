"""Supply current of the routed sequencer in the kit's cell SPICE, over one reading."""

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell"
INPUTS = ["clk", "en"] + [f"johnson[{i}]" for i in range(8)] + ["passes", "busy", "trip"]
OUTPUTS = (["bias_en", "go_ref", "go_ramp", "run", "clear_n", "valid", "error"]
           + [f"code_ref[{i}]" for i in range(12)] + [f"code_temp[{i}]" for i in range(12)])
RISE_PS = 50.0
OUTPUT_LOAD = "10f"
# en held low and the clock stopped, as behind the macro's static gate
LEAKAGE_WINDOW = ("40n", "90n")


class BenchError(RuntimeError):
    pass


def node(name):
    """A SPICE node for a net of the routed netlist."""
    return re.sub(r"[^A-Za-z0-9_]", "_", name.replace("\\", ""))


def read_spef_caps(text):
    """Total capacitance of each net, in farads, by net name."""
    units = {"FF": 1e-15, "PF": 1e-12, "NF": 1e-9}
    unit = re.search(r"^\*C_UNIT\s+([0-9.eE+-]+)\s+(\w+)", text, re.M)
    if not unit or unit.group(2).upper() not in units:
        raise BenchError("SPEF without a capacitance unit")
    scale = float(unit.group(1)) * units[unit.group(2).upper()]
    names = dict(re.findall(r"^(\*\d+)\s+(\S+)\s*$", text, re.M))
    caps = {}
    for key, value in re.findall(r"^\*D_NET\s+(\S+)\s+(\S+)", text, re.M):
        try:
            caps[names.get(key, key).replace("\\", "")] = float(value) * scale
        except ValueError:
            raise BenchError(f"SPEF net {key} has no number: {value}") from None
    if not caps:
        raise BenchError("SPEF without nets")
    return caps


def read_cdl(text, top="sequencer"):
    """Ports and instances (name, nets, cell) of the top subcircuit of a CDL netlist."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            lines.append(line)
    ports, instances, inside = None, [], False
    for line in lines:
        words = line.split()
        if words[0].upper() == ".SUBCKT" and words[1] == top:
            ports, inside = words[2:], True
        elif words[0].upper() == ".ENDS":
            inside = False
        elif inside and words[0].upper().startswith("X"):
            instances.append((words[0], words[1:-1], words[-1]))
    if ports is None or not instances:
        raise BenchError(f"no subcircuit {top} with instances in the CDL netlist")
    return ports, instances


def read_events(text):
    """Changes of each input, as (time in ps, level) with level 0, 1 or None for unknown."""
    changes = {name: [] for name in INPUTS}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != len(INPUTS) + 1 or any(w not in "01xz" for w in words[1:]):
            raise BenchError(f"input record line {number} is garbled: {line!r}")
        try:
            time = float(words[0])
        except ValueError:
            raise BenchError(f"input record line {number} has no time: {line!r}") from None
        for name, word in zip(INPUTS, words[1:]):
            level = int(word) if word in "01" else None
            if not changes[name] or changes[name][-1][1] != level:
                changes[name].append((time, level))
    if not changes["en"]:
        raise BenchError("input record is empty")
    return changes


def pwl(changes, vdd="{vdd}"):
    """A PWL source of ramps of RISE_PS between levels; unknown levels before en are low."""
    points, level, last = [(0.0, 0)], 0, 0.0
    for time, new in changes:
        new = new or 0
        if new == level:
            continue
        start = max(time, last)
        points += [(start, level), (start + RISE_PS, new)]
        level, last = new, start + RISE_PS
    text = " ".join(f"{t:.2f}p {vdd if v else 0}" for t, v in points)
    return f"pwl({text})"


def figures(text, names):
    """The figures NAME = number that a log prints, every one of names present."""
    found = {}
    for name, value in re.findall(r"^(\w+)\s*=\s*(\S+)\s*$", text, re.M):
        try:
            found[name] = float(value)
        except ValueError:
            pass
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"figures missing: {', '.join(missing)}")
    return found


def code(bits, vdd):
    """The number that the output levels of a code bus read, least significant first."""
    value = 0
    for i, level in enumerate(bits):
        if 0.1 * vdd < level < 0.9 * vdd:
            raise BenchError(f"code bit {i} is at {level:.3f} V, neither low nor high")
        value |= (level > vdd / 2) << i
    return value


def deck(header, ports, instances, caps, changes, end_ps, vdd):
    nets = {net.replace("\\", "") for _, pins, _ in instances for net in pins}
    unknown = sorted(nets - set(caps) - {"VDD", "VSS"} - {n for n in nets if n.startswith("_unconnected")})
    lines = ["routed sequencer in the kit's cell SPICE over one reading", "",
             f".include {header}", f".include {KIT / 'spice/sg13g2_stdcell.spice'}", ""]
    lines.append(".subckt sequencer " + " ".join(node(p) for p in ports))
    for name, nets, cell in instances:
        lines.append(f"{node(name)} " + " ".join(node(n) for n in nets) + f" {cell}")
    for number, (net, cap) in enumerate(sorted(caps.items())):
        lines.append(f"cwire{number} {node(net)} VSS {cap:.4e}")
    lines += [".ends", ""]
    if unknown:
        lines.insert(1, "* nets without a SPEF entry: " + " ".join(unknown[:20]))

    lines += ["* supplies", "vlogic vdd_logic 0 {vdd}", "vdriver vdrive 0 {vdd}", ""]
    lines.append("* inputs through kit buffers")
    for name in INPUTS:
        pin = node(name)
        lines.append(f"v{pin} {pin}_source 0 {pwl(changes[name])}")
        size = 4 if name == "clk" else 1
        lines.append(f"x{pin}_driver {pin} {pin}_source vdrive 0 sg13g2_buf_{size}")
    lines += ["", "* outputs"]
    for name in OUTPUTS:
        lines.append(f"cload_{node(name)} {node(name)} 0 {OUTPUT_LOAD}")
    connections = []
    for port in ports:
        if port == "VDD":
            connections.append("vdd_logic")
        elif port == "VSS":
            connections.append("0")
        else:
            connections.append(node(port))
    lines += ["", "xdut " + " ".join(connections) + " sequencer", ""]

    bits = [node(f"code_ref[{i}]") for i in range(12)] + [node(f"code_temp[{i}]") for i in range(12)]
    lines += [
        # the time step follows the edges; a relative tolerance of 1e-3 and the trapezoidal
        # rule, because the signoff header's 1e-4 and gear took over 40 CPU minutes for the
        # reading; on the first 130 ns they moved the current by 1.3% (design notes)
        ".options reltol=1e-3 method=trap",
        f".tran 500p {end_ps:.0f}p",
        ".save v(en) v(run) v(valid) v(error) i(vlogic) " + " ".join(f"v({b})" for b in bits),
        "",
        ".control",
        "run",
        # the supply current and run, for the current of each phase
        "wrdata supply.txt i(vlogic) v(run)",
        # the control section sees no .param, so the threshold is a number
        f"meas tran t_en when v(en)={vdd / 2:g} rise=1",
        f"meas tran t_valid when v(valid)={vdd / 2:g} rise=1",
        "meas tran active avg i(vlogic) from=$&t_en to=$&t_valid",
        f"meas tran idle avg i(vlogic) from={LEAKAGE_WINDOW[0]} to={LEAKAGE_WINDOW[1]}",
        "let t_code = t_valid + 5n",
        "meas tran error_level find v(error) at=$&t_code",
    ]
    for b in bits:
        lines.append(f"meas tran bit_{b} find v({b}) at=$&t_code")
    lines += [
        "let sequencer_ua = -active * 1e6",
        "let leakage_ua = -idle * 1e6",
        "let valid_ns = (t_valid - t_en) * 1e9",
        "echo sequencer_ua = $&sequencer_ua",
        "echo leakage_ua = $&leakage_ua",
        "echo valid_ns = $&valid_ns",
        "echo error_level = $&error_level",
    ]
    for b in bits:
        lines.append(f"echo bit_{b} = $&bit_{b}")
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def run(command, folder, log, **options):
    with open(folder / log, "w") as handle:
        result = subprocess.run(command, cwd=folder, stdout=handle, stderr=subprocess.STDOUT,
                                timeout=3600, **options)
    text = (folder / log).read_text()
    if result.returncode != 0:
        raise BenchError(f"{command[0]} failed ({result.returncode}), see {folder / log}")
    return text


def main():
    needed = ["SIGNOFF_HEADER", "SIGNOFF_DIR", "SIGNOFF_VDD"]
    missing = [name for name in needed if not os.environ.get(name)]
    if missing:
        raise SystemExit(f"not run by signoff: {', '.join(missing)} unset")
    header = Path(os.environ["SIGNOFF_HEADER"])
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    vdd = float(os.environ["SIGNOFF_VDD"])

    # routed netlist, in the bench's own folder
    work = folder / "flow"
    subprocess.run([str(ROOT / "flow/run.sh"), str(work)], check=True, stdout=subprocess.DEVNULL)
    results = work / "results/ihp-sg13g2/sequencer/base"
    script = folder / "write_cdl.tcl"
    script.write_text(f"read_db {results / '6_final.odb'}\n"
                      f"write_cdl -masters {KIT / 'cdl/sg13g2_stdcell.cdl'} {folder / 'sequencer.cdl'}\n")
    run(["openroad", "-no_init", "-exit", str(script)], folder, "write_cdl.log")
    ports, instances = read_cdl((folder / "sequencer.cdl").read_text())
    caps = read_spef_caps((results / "6_final.spef").read_text())
    names = [node(p) for p in ports] + [node(i[0]) for i in instances]
    if len(set(names)) != len(names):
        raise BenchError("two nets or instances map to one SPICE name")

    # the reading on the routed netlist, delays from the kit's Verilog
    verilog = KIT / "verilog"
    run(["iverilog", "-g2012", "-o", "reading.vvp", str(ROOT / "flow/reading.sv"),
         str(ROOT / "tests/logic/loop_model.sv"),
         str(results / "6_final.v"), str(verilog / "sg13g2_udp.v"), str(verilog / "sg13g2_stdcell.v")],
        folder, "iverilog.log")
    gate = figures(run(["vvp", "-n", "reading.vvp"], folder, "reading.log"),
                   ["valid_ps", "error", "code_ref", "code_temp", "end_ps", "en_ps"])
    if gate["valid_ps"] < 0 or gate["error"] != 0:
        raise BenchError("the reading is not valid on the routed netlist in Icarus")
    changes = read_events((folder / "inputs.txt").read_text())
    for name in INPUTS:
        if any(level is None for time, level in changes[name] if time >= gate["en_ps"]):
            raise BenchError(f"input {name} is unknown after en rises")

    # the same reading in transistors
    (folder / "current.sp").write_text(deck(header, ports, instances, caps, changes, gate["end_ps"] + 20000, vdd))
    start = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = run(["ngspice", "-b", "current.sp"], folder, "current.log")
    done = resource.getrusage(resource.RUSAGE_CHILDREN)
    bits = [f"bit_{node(f'code_ref[{i}]')}" for i in range(12)] + \
           [f"bit_{node(f'code_temp[{i}]')}" for i in range(12)]
    spice = figures(log, ["sequencer_ua", "leakage_ua", "valid_ns", "error_level"] + bits)
    code_ref = code([spice[b] for b in bits[:12]], vdd)
    code_temp = code([spice[b] for b in bits[12:]], vdd)
    if spice["error_level"] > vdd / 2:
        raise BenchError("the transistor netlist raised error")
    if (code_ref, code_temp) != (gate["code_ref"], gate["code_temp"]):
        raise BenchError(f"transistor codes {code_ref} and {code_temp} differ from the routed "
                         f"netlist's {gate['code_ref']:.0f} and {gate['code_temp']:.0f} in Icarus")

    flops = sum(1 for _, _, cell in instances if cell.startswith("sg13g2_df"))
    print(f"cells = {len(instances)}")
    print(f"flip_flops = {flops}")
    print(f"code_ref = {code_ref}")
    print(f"code_temp = {code_temp}")
    print(f"valid_ns = {spice['valid_ns']:.1f}")
    print(f"sequencer_ua = {spice['sequencer_ua']:.2f}")
    print(f"leakage_ua = {spice['leakage_ua']:.4f}")
    print(f"spice_cpu_s = {done.ru_utime + done.ru_stime - start.ru_utime - start.ru_stime:.1f}")
    total = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {total.ru_utime + total.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, subprocess.SubprocessError, OSError) as failure:
        print(f"sequencer current bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
