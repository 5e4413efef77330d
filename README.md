# Zanpulse Thermometer

A duty-cycled on-die temperature sensor macro for power-management chips, on IHP SG13G2 at 1.2 V. Thermal-management logic raises en, the macro takes one reading and returns a pair of codes, and en falls to power it down.

A weak-inversion beta multiplier makes a current proportional to absolute temperature. A mirrored copy charges a 300 fF MIM capacitor from zero, and a two-stage comparator with a PMOS input pair ends a pulse when the ramp crosses the 0.4 V reference, so the pulse width W is proportional to R·C/T. A cyclic time-to-digital converter of sixteen Schmitt-trigger pulse-shrinking cells converts one 8 ns clock period and then the ramp pulse. The host reads the ratio code_temp/code_ref, which equals W/8 ns whatever the cell delay and shrink are, and turns it into degrees with a two-point trim.

## Block diagram

```
 en  ──► static clock gate ──► sequencer (SystemVerilog) ─────────────────────► code_ref[11:0]
 clk ──►        │               │ bias_en go_ref go_ramp run clear_n            code_temp[11:0]
                ▼               ▼        ▲ tap flip-flops, B8 level, trip        valid, error
 vref ──► bias ──► ramp ──► comparator ──► pulse_former ──► tdc: loop_or ─ A1..A8 ─ B1..B8 ─ loop_and ┐
                                                              ▲                                    │
                                                              └────────────────────────────────────┘
```

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.2 V nominal, 1.14 to 1.26 V |
| en | input | Wake request, asynchronous. Low stops the clock at the pin, resets every flip-flop and powers the analog blocks down |
| clk | input | 8 ns reference clock. One period is the time reference |
| vref | analog input | 0.4 V comparator threshold |
| code_ref[11:0] | output | Code of one clock period, 16·m + p + K0 |
| code_temp[11:0] | output | Code of the ramp pulse, same format |
| valid | output | High from the capture of code_temp until en falls |
| error | output | High when a conversion reached its deadline of 128 cycles, or the ramp conversion saw no comparator trip |

m is the number of whole passes of the loop, p the number of cells passed after the last whole pass, and K0 restores proportionality for the intercept W0 of the straight part of the conversion (the shrink bench's w0_ps over the mean shrink of the first pass at tt and 27 C). p is read as the Johnson code A_i XOR B_i of sixteen toggle flip-flops, one on every tap, which keeps every tap's load equal.

## Results

Every figure below comes from `signoff run signoff/sensor.toml` as `make check` runs it, in a clean clone of commit 16699f7 and again in the CI run of commit 0bc625e, which gave the same figures. Both simulate the schematic of every block with estimated wire loads, since no block is drawn yet. The corners are tt (27 C, 1.2 V), ss_cold (ss, 1.14 V, wcs resistor and capacitor) and ff_hot (ff, 1.26 V, bcs resistor and capacitor), each run at -40 and 125 C where a row asks for both temperature ends. A row that is not met is listed in signoff/pending with its reason.

| Row | Limit | tt 27 C | tt -40 / 125 C | ss_cold -40 / 125 C | ff_hot -40 / 125 C | Source | Met |
|---|---|---|---|---|---|---|---|
| function_typical (ratio error, %) | ≤ 2 | 0.98 | | | | schematic, macro bench | yes |
| ratio_error (%) | ≤ 2 | | 2.12 / 2.42 | error, no code_temp / 6.02 | 0.80 / 1.06 | schematic, macro bench | no |
| shrink_per_cell (ps, worst cell) | 8 to 30 | | 16.4 to 20.0 / 18.7 to 24.9 | 7.3 to 12.2 / 11.6 to 19.1 | 17.7 to 20.0 / 19.1 to 23.7 | schematic, shrink bench | no |
| wake_time (ns) | ≤ 2000 | | 1002 / 818 | never valid / 1154 | 866 / 722 | schematic, macro bench | no |
| active_current (uA) | ≤ 500 | 456.7 | | | | schematic, macro bench | yes |
| powerdown_current (uA) | ≤ 1 | 0.146 | | | | schematic, powerdown bench | yes |
| bias_startup (ns) | ≤ 500 | | 316 / 224 | 333 / 246 | 294 / 235 | schematic, startup bench | yes |
| bias_loop_gain | ≤ 0.8 | | 0.45 / 0.61 | 0.30 / 0.57 | 0.55 / 0.64 | schematic, bias_loop bench | yes |
| logic_failures, logic_checks, logic_reset | 0, ≥ 100, 0 | 0, 392, 0 | | | | Icarus, logic bench | yes |
| dnl (LSB) | ≤ 0.5 | | | | | model, not built | no |
| temp_error (C) | ≤ 3 | | | | | model, not built | no |
| model_agreement (LSB) | ≤ 2 | | | | | model, not built | no |
| flow_setup_slack, flow_hold_slack (ns), flow_violations | ≥ 0, ≥ 0, 0 | | | | | flow, not built | no |
| wake_time_stretch (ns) | ≤ 1000 | | 1002 / 818 | never valid / 1154 | 866 / 722 | schematic, macro bench | stretch, printed |
| temp_error_stretch (C) | ≤ 1.5 | | | | | model, not built | stretch, printed |

The project's own rows hold the plan's budgets. They are judged in the same run.

| Row | Limit | tt -40 / 125 C | ss_cold -40 / 125 C | ff_hot -40 / 125 C | Met |
|---|---|---|---|---|---|
| ref_pulse (ps) | -20 to 20 | -5.6 / 8.0 | -14.5 / -2.7 | 2.0 / 16.0 | yes |
| k0_residual (ps) | -60 to 60 | 78.6 / -772 | 66.9 / -1607 | 43.8 / -727 | no |
| cell_ratio | ≤ 80 | 46.0 / 59.8 | 95.1 / 91.7 | 39.8 / 55.9 | no |
| loop_delay (ns) | 13 to 32 | 16.0 / 25.4 | 18.6 / 29.2 | 14.1 / 22.5 | yes |
| widest_pulse (ns) | ≤ 10.5 | 9.25 / 5.07 | 11.30 / 6.27 | 7.47 / 4.08 | no |
| comparator_delay (ns) | ≤ 0.5 | 1.14 / 0.76 | 1.34 / 0.86 | 1.03 / 0.69 | no |
| ramp_start (mV, frontend bench) | -1 to 1 | -0.70 / -0.62 | -0.62 / -0.57 | -0.80 / -0.69 | yes |
| vref_unreached_error, vref_unreached_valid | error 1, valid 0 | at tt 27 C: error 1, valid 0 | | | yes |
| vref_0v6_error, vref_0v6_valid | error 1, valid 0 | at tt 27 C: error 0, valid 1 (an 11.6 ns pulse, read as code_temp 454) | | | no |

One reading at tt and 27 C gives code_ref = 326 and code_temp = 295, a ratio of 0.905 against a ramp pulse of 7.169 ns (7.169/8 = 0.896). The ramp starts at -0.69 mV.

The macro transient at tt and 27 C stops at valid (866 ns after en) and took 15 minutes of wall time with all eight cores busy. The longest run is ss_cold at -40 C. It had not finished after 60 minutes in the first run and finished in 63 minutes of wall time in the CI run, where its limit is 90. There the shrink falls to 11 ps, so the 11.45 ns ramp pulse needs about 60 passes, the ramp conversion reaches the 128-cycle deadline, and the reading ends with error high and valid low (code_ref 786). The whole of `.ci/run` took 68 minutes on eight cores, against the plan's 45 minutes.

## Use

The project needs these tools on the PATH: `signoff` (the sign-off command of this machine), ngspice 45 with its d_cosim bridge to Icarus (`ivlng.so`), xschem, Magic, Netgen, KLayout, Icarus Verilog, GNU make and Python 3, and the IHP SG13G2 PDK under `$PDK_ROOT`. `.ci/run` installs the Debian packages and stops with a message where one of the other tools is missing.

| Command | What it does |
|---|---|
| `make reading` | Netlists the leaves, draws the core, compiles the sequencer and simulates one reading of the whole macro at tt, 27 C and 1.2 V (one transient), printing code_ref, code_temp, their ratio and the ramp pulse width |
| `make check` | Builds everything from source, runs the sequencer's Icarus testbench, runs `signoff run` on each configuration in signoff/ and prints signoff/pending |
| `make layout` | Draws the TDC core with Magic into build/tdc_core.gds and writes the netlist that LVS compares it with |
| `make layout-png` | Writes doc/tdc_core_layout.png from the GDS with KLayout |
| `make mode-change` | One reading at tt and 27 C with en low for one clock period during the reference conversion |
| `make core-ratio` | Converts 3.8, 8 and 11.5 ns on the core alone at the three corners and both temperature ends and prints core_ratio_error_pct |
| `make crossings` | Runs the shrink, startup, frontend and pulse benches at every crossing of signoff/crossings.toml and both temperature ends |

The last three are records outside CI.

`signoff run` ends with one verdict line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending with its reason, which is the state of this macro until every row of the specification is met.

## Layout of the sources

| Folder | Content |
|---|---|
| xschem/ | Leaf cells as xschem schematics: ps_cell, loop_or, loop_and, bias, ramp, comparator |
| layout/ | The Magic Tcl script that draws tdc_core with the kit's device generators, reading every size from the netlisted leaves, and the script of its picture |
| spice/ | Hand-written levels above the leaves: tdc_core, tdc, pulse_former, sequencer (the co-simulation wrapper) and thermometer, the top |
| rtl/ | The sequencer in SystemVerilog and its d_cosim wrapper |
| benches/ | ngspice testbenches of the signoff configurations |
| signoff/ | The configurations (sensor, the macro; tdc_core, the drawn core; crossings, the process, supply and passive crossings), the locked limits (a copy, never edited) and the pending list |
| tests/ | The sequencer's Icarus testbench and the planted faults |
| doc/ | The design review, the design notes and the layout picture |
