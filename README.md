# Zanpulse Thermometer

A duty-cycled on-die temperature sensor macro for power-management chips, on IHP SG13G2 at 1.2 V. Thermal-management logic raises en, the macro takes one reading and returns a pair of codes, and en falls to power it down.

A weak-inversion beta multiplier makes a current proportional to absolute temperature. A mirrored copy charges a 300 fF MIM capacitor from zero, and a two-stage comparator with a PMOS input pair ends a pulse when the ramp crosses the 0.4 V reference, so the pulse width W is proportional to R·C/T. A cyclic time-to-digital converter of sixteen Schmitt-trigger pulse-shrinking cells converts one 8 ns clock period and then the ramp pulse. The host reads the ratio code_temp/code_ref, which equals W/8 ns whatever the cell delay and shrink are, and turns it into degrees with a two-point trim.

## Block diagram

```
 en  ──► static clock gate ──► sequencer (SystemVerilog) ─────────────────────► code_ref[11:0]
 clk ──►        │               │ bias_en go_ref go_ramp run clear_n            code_temp[11:0]
                ▼               ▼        ▲ chain, passes, busy, trip            valid, error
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
| error | output | High when a conversion reached its deadline of 126 cycles (63 slow cycles), or the ramp conversion saw no comparator trip |

m is the number of whole passes of the loop, p the number of cells passed after the last whole pass, and K0 = 78 restores proportionality for the intercept W0 of the straight part of the conversion (the shrink bench's w0_ps over the mean shrink of the first pass at tt and 27 C). p is read from the 8-bit Johnson code of a chain of eight bits: the pulse at A_i sets bit i, and B_i holds it reset while the pulse is there, so a pulse that died three cells into line A leaves 11100000 and one that died three cells into line B leaves 00011111. Bits 1 to 7 are latches of three kit cells (an inv_1 at the tap into two nand2_1), set while A_i is high and cleared while B_i or clear is high; a pulse leaves A_i about eight cell delays before it leaves B_i, so the reset is released last, and the sequencer reads the chain only after the pulse has died. A flip-flop toggles at B8 and gives the sequencer the passes. Bit 8 is not reset by B8. Its flip-flop stores the inverted pass parity when the pulse passes A8, and an xor2 with the pass flip-flop gives johnson8, which is high until the pass flip-flop toggles. The pass flip-flop alone therefore decides B8, so a runt there reads 16·m + 15 or 16·(m + 1) and never a code 15 LSB off. Every tap carries one gate of the same input size (an inv_1 on A1 to A7, a flip-flop's clock pin at A8 and B8, a nor2 input on B1 to B7). The loop level that the sequencer watches (busy) is taken at B7.

The specification asks for the Johnson code of a chain of D flip-flops. Bits 1 to 7 depart from it: each is a set-reset latch, because a kit flip-flop with its D tied high has 32 devices of which only the clock pin loads the tap, and the latch has ten, which took 154 devices from every bench of the macro and the core. After the pulse has died the latch holds the bit that the flip-flop would hold. Both are set by the pulse at A_i and cleared by it at B_i, and the pulse leaves A_i about eight cell delays before it leaves B_i, so the clear is the last input released, as the flip-flop's reset was. The two differ only while the pulse covers A_i and B_i at once, and the sequencer reads the chain only after the pulse has died. Bit 8 is a flip-flop at A8 against the pass flip-flop, as described above.

## Model

The Python model in model/ follows one reading. The front end gives the pulse W = (vref - V0)/S(T) + t_d(T), where S is the ramp's mean slope up to vref and t_d the comparator's delay (offset included), both fitted as cubics in temperature to the front-end circuit at nine temperatures. The drawn core is characterised by a pulse that circulates until it dies, 0.5 ns wider than the widest pulse to convert, and by single passes of 5 and 3.5 ns through the open loop, each after 45 ns of rest. Each cell then has its own shrink against width for the first pass (a rested cell) and for later passes (a cell that passed the pulse one loop earlier), the loop gates have theirs a pass, and a pulse narrower than the death width vanishes. Below the narrowest width of its later-pass table a cell's shrink rises as the runaway of all sixteen cells' later passes pooled, because the circulated pulse crosses that region in a few cells only. A reading's first pass never falls below 3.5 ns (the narrowest pulse at the core is 3.61 ns, at ff_hot and 125 C), and below its narrowest point a first-pass table goes on along its own two narrowest points. The code is the number of taps reached plus K0. The thermometer bench interpolates the core between -40, 42.5 and 125 C, trims at 0 and 100 C with T = a + b·x + c·x² (x = code_ref/code_temp, c = -108.2 fixed, a and b from the two trim points, each the mean of 16 readings dithered by the jitter estimate) and reads the front end at 1.14, 1.2 and 1.26 V with the same coefficients. The jitter is an estimate from .noise (model/jitter.py, design notes), for the cells, the comparator and the bias.

Every model bench simulates its cells through signoff's header and netlists and writes no cache. The dnl bench characterises each mismatch sample of the core with a 2.5 ns pulse circulated after a 5 ns single pass at -40 C, and a 5 ns pulse circulated after single passes of 8 and 2.5 ns at 125 C, so its inputs of 1 to 2.5 ns take their first pass from the straight continuation of the first-pass tables, which has no runaway. The agreement bench converts 8 ns and the front end's pulse on transistors, with the pulse former fed by the clock and with trip placed W after the ramp opens, and compares the codes that the Johnson chain and the pass flip-flop hold with the model's codes for the widths measured at the core's input.

## Results

The figures below come from the clean-clone run of `.ci/run` (which runs `make check`) on commit 34e7992 on an eight-core machine, unless a line says otherwise. The clean-clone run of commit cc51834, whose design is the same, read the same figures for every row below. The TDC core is drawn (layout/tdc_core.tcl). The benches of signoff/sensor.toml simulate its C-only extraction with each device's fingers merged, and signoff/tdc_core.toml simulates Magic's extraction finger by finger, so the shrink, pulse, macro and powerdown figures are from the extracted core with the other blocks as schematics with estimated wire loads. The front-end figures (frontend, startup, bias_loop, offset) are from schematics. The corners are tt (27 C, 1.2 V), ss_cold (ss, 1.14 V, wcs resistor and capacitor) and ff_hot (ff, 1.26 V, bcs resistor and capacitor), each run at -40 and 125 C where a row asks for both temperature ends. A row that is not met is listed in signoff/pending with its reason.

### Rows of the specification

| Row | Limit | tt 27 C | tt -40 / 125 C | ss_cold -40 / 125 C | ff_hot -40 / 125 C | Met |
|---|---|---|---|---|---|---|
| function_typical (ratio error, %) | ≤ 2 | 2.12 | | | | no |
| ratio_error (%) | ≤ 2 | | 0.70 / 1.11 | 3.88 / 0.19 | 1.79 / 3.81 | no |
| shrink_per_cell (ps, sixteen cells) | 8 to 30 | | 15.4 to 20.4 / 18.4 to 22.8 | 16.2 to 21.0 / 22.3 to 29.5 | 10.9 to 15.7 / 10.6 to 15.8 | yes |
| wake_time (ns) | ≤ 2000 | 930 | 1106 / 882 | 1314 / 866 | 1074 / 946 | yes |
| active_current (uA, the analog macro and the sequencer) | ≤ 500 | 623.5 (428.6 + 194.9) | | | | no |
| powerdown_current (uA) | ≤ 1 | 0.127 | | | | yes |
| bias_startup (ns) | ≤ 500 | | 328 / 228 | 346 / 248 | 307 / 241 | yes |
| bias_loop_gain | ≤ 0.8 | | 0.45 / 0.61 | 0.30 / 0.57 | 0.55 / 0.64 | yes |
| logic_failures, logic_checks, logic_reset | 0, ≥ 100, 0 | 0, 450, 0 | | | | yes |
| dnl (LSB, 5 samples, model) | ≤ 0.5 | | 4.03 to 7.24 / 6.80 to 16.89 | 4.30 to 24.80 / 6.35 to 13.42 | 3.02 to 3.64 / 6.11 to 12.28 | no |
| temp_error (C, model, trim at 1.2 V, read at 1.14 / 1.2 / 1.26 V) | ≤ 3 (stretch 1.5) | 6.29 / 5.29 / 5.58 (4.00 / 3.00 / 3.30 without jitter) | | 9.52 / 7.65 / 8.31 (7.10 / 5.14 / 5.89) (ss_cold) | 13.82 at each supply (13.15) (ff_hot) | no |
| model_agreement (LSB, code_ref / code_temp) | ≤ 2 | +1 / +1 (366 / 298 against 365 / 297) | | -1 / 0 (463 / 570 against 464 / 570) (ss_cold, -40 C) | 0 / 0 (414 / 176 against 414 / 176) (ff_hot, 125 C) | yes |
| flow_setup_slack, flow_hold_slack (ns), flow_violations | ≥ 0, ≥ 0, 0 | 3.874, 0.123, 0 | | | | yes |

The model's rows are on the extracted core with merged fingers and the front end on schematics. temp_error_c adds three sigma of the jitter estimate from .noise, which is 0.81, 1.02 and 0.77 C one sigma at tt, ss_cold and ff_hot, and the bench also prints its terms. The unquantised error after trim is 3.11 to 3.84 C at tt, 5.24 to 7.12 C at ss_cold and 13.07 to 13.21 C at ff_hot. The rest is the core's conversion, which departs from proportion (shrink_flatness, k0_residual) unevenly over temperature and corner, so that one host curvature c cannot follow it. The DNL's widest bins lie where a pulse dies and at the pass boundaries; over inputs from 2 ns upward it is still 0.63 to 13.42 LSB. Since the pooled runaway applies only below a later-pass table's narrowest point (design review H2), the first passes below their narrowest single pass follow their own two narrowest points, which widened the worst bins against the 1.86 to 16.78 LSB of commit 6d3eb78. Below a cell's narrowest characterised width the model follows the runaway of all sixteen cells pooled (design notes); recomputed on the thirty stored samples of the CI run of commit 17a7ba0, this alone took the worst DNL from 2.30 to 10.92 LSB down to 1.82 to 10.40 LSB. The latches of commit 6d3eb78 changed the order of the mismatch draws, so the samples above are other samples. The merged netlist overstates the cells' mismatch in the dnl bench (design notes). The agreement bench converts 8 ns and the front end's pulse on the pulse former and the drawn core and reads the codes from the Johnson chain and the pass flip-flop; the model reads code_ref 1 LSB high at tt, 1 LSB low at ss_cold and equal at ff_hot, and code_temp 1 LSB high at tt and equal at ss_cold and ff_hot. The runaway rule was chosen with these runs in view, so model_agreement is not an independent test of it at these two widths (design notes). The flow bench's routed sequencer has 441 cells, of which 71 are flip-flops and one (the slow-clock divider) is clocked by clk, and its testbench passes on the routed netlist (450 checks, no failure, no unknown output).

shrink_per_cell is met on the extracted core in both configurations: in signoff/sensor.toml by the shrink bench and in signoff/tdc_core.toml (kind analog, with DRC, LVS and extraction) by the one-pass bench. The codes of the readings are in the table below.

| Reading | code_ref | code_temp | ramp pulse (ns) | wake (ns) |
|---|---|---|---|---|
| tt 27 C | 364 | 307 | 6.607 | 930 |
| tt -40 C | 462 | 493 | 8.598 | 1106 |
| tt 125 C | 319 | 190 | 4.713 | 882 |
| ss_cold -40 C | 463 | 589 | 10.588 | 1314 |
| ss_cold 125 C | 269 | 198 | 5.878 | 866 |
| ff_hot -40 C | 579 | 510 | 6.923 | 1074 |
| ff_hot 125 C | 414 | 188 | 3.777 | 946 |

active_current is not met. The specification counts the whole supply, and the macro bench, whose active_ua passes the row in CI at 428.6 uA, leaves out the sequencer, which runs in d_cosim and draws nothing from the bench's supply. With the routed sequencer's 194.9 uA in transistors (make sequencer-current, outside CI, see Current of the sequencer) the reading draws 623.5 uA at tt and 27 C, and signoff/pending lists this as sequencer-current.

The ratio error misses at ss_cold and -40 C (3.88%, the widest pulse) and ff_hot and 125 C (3.81%, the narrowest pulse). These are the points where the conversion is least straight: the shrink of the last passes rises by 80% to 266% over the first pass, so the offset K0 = 78, set at tt and 27 C, no longer matches. At ff_hot and -40 C the macro deck reads 1.79%, within 2 LSB of code_ref of the limit, and the ratio misses 2% there once the supply comes from its operating point through a source resistance and the clock through a kit buffer with real edges; it also misses at ff, 1.14 V and 125 C with bcs passives, where the pulse is as narrow as at ff_hot and 125 C. The reading at tt and 27 C misses by 1 LSB: code_temp 306 would read 1.80%. The macro runs at a 20 ps largest step, which reads as 10 ps does. At the former 100 ps step the codes were up to 5 LSB off, and the typical reading showed 1.80% (design notes). The stretch row wake_time_stretch (1 us) is missed at every -40 C point: tt (1106 ns), ss_cold (1314 ns) and ff_hot (1074 ns); the sequencer's halved clock made every reading 64 to 112 ns longer than on commit 006dec2.

### Rows of the project

| Row | Limit | tt -40 / 125 C | ss_cold -40 / 125 C | ff_hot -40 / 125 C | Met |
|---|---|---|---|---|---|
| shrink_flatness (%) | ≤ 10 | 18.5 / 83.9 | 80.1 / 78.1 | 29.9 / 266 | no |
| k0_residual (ps) | -60 to 60 | 59.6 / -630 | 83.5 / -339 | -301 / -1212 | no |
| gates_lsb | -0.1 to 0.1 | -0.38 / -0.12 | -1.19 / -0.22 | -0.13 / -0.15 | no |
| cell_ratio | ≤ 80 | 47.9 / 57.9 | 54.1 / 52.4 | 56.6 / 74.8 | yes |
| loop_delay (ns) | 13 to 32 | 14.4 / 23.0 | 16.9 / 26.6 | 12.63 / 20.3 | no |
| ref_pulse (ps) | -20 to 20 | 1.6 / 10.9 | -4.5 / 5.7 | 6.9 / 15.4 | yes |
| widest_pulse (ns, front end) | ≤ 10.5 | 8.53 / 4.68 | 10.45 / 5.80 | 6.89 / 3.77 | yes |
| comparator_delay (ns) | ≤ 0.5 | 1.12 / 0.75 | 1.33 / 0.86 | 1.00 / 0.67 | no |
| ramp_start (mV) | -1 to 1 | -0.70 / -0.62 | -0.62 / -0.57 | -0.80 / -0.69 | yes |
| vref_unreached_error, vref_unreached_valid | error 1, valid 0 | at tt 27 C: error 1, valid 0 (code_ref 364) | | | yes |
| vref_0v6_error, vref_0v6_valid | error 1, valid 0 | at tt 27 C: error 0, valid 1 (a 10.84 ns pulse, code_temp 470, ratio error 4.69%) | | | no |
| b8_runt (LSB from the true reading, worst of ten runts at B8) | ≤ 1 | 0.5 / 0.5 | 0.5 / 0.5 | 0.5 / 0.5 | yes |
| b8_runt_sweep (runts of the ten that toggle the pass flip-flop) | 1 to 9 | 4 / 7 | 5 / 3 | 7 / 8 | yes |
| b8_runt_margin (% of the supply, reach of the peaks below the lowest toggling runt and above the highest other) | ≥ 10 | 20.18 / 24.99 | 19.15 / 23.70 | 18.16 / 32.82 | yes |
| b8_runt_glitch (% of the supply, the pass flip-flop's output away from its level in a runt) | ≤ 20 | 12.76 / 0.85 | 1.25 / 1.00 | 0.80 / 0.72 | yes |

The runt rows are from signoff sim of the runt bench at each corner outside CI on the tree of commit d9d6319, which added b8_runt_glitch (extracted core with merged fingers). Every fall of the pass flip-flop's output clocks the ripple chain of the pass count, so b8_runt_glitch judges how far that output strays in a runt. At tt and -40 C the runt nearest the threshold (0.753 V at tap16) left the output low but lifted it to 0.153 V.

The k0_residual figure takes the shrink of a 5 ns pulse's first pass as the slope of the conversion. At 125 C the shrink keeps rising as the pulse narrows, so the codes of the macro follow a steeper mean slope than that figure assumes, and the ratio error at tt and 125 C is 0.92% although the residual reads -643 ps.

Mismatch rows, with fixed seeds at tt. The core's rows are judged in signoff/tdc_core.toml on the finger-by-finger extraction, because merged fingers share one draw of w and l (design notes).

| Row | Limit | Samples | -40 C | 125 C | Met |
|---|---|---|---|---|---|
| shrink_mismatch (ps, every cell of every sample) | 8 to 30 | 5 | 8.03 to 24.6 | 6.78 to 35.66 | no |
| shrink_spread (%, one sigma of sixteen cells over their mean) | ≤ 8 | 5 | 19.3 to 22.6 | 19.9 to 29.6 | no |
| ref_pulse_mismatch (ps) | -20 to 20 | 5 | -8.9 to 2.0 | 2.3 to 12.1 | yes |
| bias_startup_mismatch (ns) | ≤ 500 | 5 | 303 to 332 | 228 to 243 | yes |
| comparator_offset (mV, one sigma) | ≤ 3 | 30 | 18.2 | 19.0 | no |


### Charge of a reading

The macro bench reads the charge of each block from the rise of en to the rise of valid through a zero-volt source in each block's supply (spice/thermometer.spice and spice/tdc.spice), and prints it with their sum and the supply's; `make check` prints them for every valid macro reading. The figures below are from `make reading` (signoff sim of the macro bench at tt and 27 C) outside CI on commit b861f51 (extracted core with merged fingers, the other blocks as schematics, the sequencer in d_cosim). The sum of the blocks equals the supply's charge to six digits. The reading is 72 ns longer than on commit b300ebf (858 ns), because the sequencer steps on a halved clock, so the bias, ramp and comparator take a little more.

| Block | Charge (pC) |
|---|---|
| TDC core (loop_or, sixteen cells, loop_and) | 329.9 (640.6 fC a cell transit over 515 transits) |
| comparator | 21.9 |
| ramp | 16.4 |
| tap logic (Johnson chain and pass flip-flop) | 11.6 |
| bias | 9.1 |
| pulse former | 6.0 |
| clock gate and en buffer | 3.5 |
| sequencer's output buffers | 0.2 |
| all blocks, and the supply | 398.7 over 930.2 ns (428.6 uA) |

The sequencer's logic runs in d_cosim and draws nothing from the bench's supply, so its own current is measured on its routed netlist in transistors (Current of the sequencer, below).

### Current of the sequencer

The sequencer steps on a slow clock at half the clock's rate, the only register on clk. The drain and the bias wait count on a ripple down counter of slow cycles, the conversion deadline on a second ripple counter that runs only while run is high, and the passes above the first on a ripple chain of the pass flip-flop's output. The control registers are clocked through an or gate only on the slow cycles where they can change, the input synchronisers only from the first conversion to the second's capture, and each code register once, on the slow edge that ends its load, so each holds zero from en until it is loaded (the testbench checks this on the RTL and on the routed netlist). The Johnson code and the pass count reach the decode only after the loop has been idle for three slow cycles, so nothing behind the tap inputs' first gates toggles while a pulse circulates. The static gate at en stops the clock while en is low.

`make sequencer-current` (flow/current.py, signoff/records/sequencer.toml) takes the sequencer through the stock flow into its own folder, writes the routed netlist as CDL with OpenROAD's write_cdl, lumps each net's SPEF capacitance to ground, and simulates one reading on the routed netlist in Icarus with the kit's Verilog models and the testbench's loop model set to read 364 / 307 (flow/reading.sv). It records every change of the sequencer's thirteen inputs and drives the same changes through kit buffers into the netlist in the kit's cell SPICE at tt and 27 C, with 10 fF on each output. It prints the sequencer's supply current from en to valid and with en low and the clock stopped, and fails unless the codes at valid equal the Icarus run's.

| Figure at tt and 27 C | Value |
|---|---|
| sequencer_ua, en to valid (926.1 ns) | 194.9 uA (180.5 pC) |
| drain, from en to the reference conversion (62 ns) | 74.7 uA |
| reference conversion (432 ns) | 216.3 uA |
| gap between the conversions (64 ns) | 130.7 uA |
| ramp conversion, to valid (368 ns) | 201.3 uA |
| leakage_ua, en low and the clock stopped | 0.0709 uA |
| the analog macro (macro bench) | 428.6 uA |
| sum | 623.5 uA |

The figures are from make sequencer-current's bench outside CI, on the routed netlist of the sequencer's branch at the tree that became commit 23368a9, before the SDC's false path at the age counter; the run passed the bench's 60-minute limit, so its deck was finished directly, in 55.4 CPU minutes; the codes at valid were 364 and 307, as in Icarus, and the phases are read from the run's supply current. The reviewed sequencer drew 428.7 uA in the same kind of run (design review E2). The budget is 60 uA (row sequencer_current of signoff/records/sequencer.toml), and most of the rest is the Johnson decode: the (* keep *) attribute kept the gates that hold the code back until read, but synthesis built the popcount from the raw Johnson inputs and gated its result, so its tree still toggles with every Johnson input while a pulse circulates (the conversions draw about three times the drain's current). Capture registers clocked once by read remove that in the routed netlist, but did not yet close sign-off timing (design notes). active_current's row reads the macro bench, where the sequencer runs in d_cosim and draws nothing, so it still leaves the sequencer out; with it the sum is over the 500 uA limit, and signoff/pending lists this as sequencer-current. The transistor run takes about 55 CPU minutes against the 10 aimed at, which is why it runs outside CI and make check does not print sequencer_ua.

### Crossings

signoff/crossings.toml holds six rows. reading_valid_ss_high, reading_error_ss_high and wake_time_ss_high run the macro bench at ss, 1.26 V and -40 C with wcs passives (corner ss_high), and cell_ratio_ss_high runs the shrink bench there. The corners pair slow transistors with 1.14 V only, where the shrink is largest, while at 1.26 V the one-pass bench reads 6.37 to 9.52 ps, the shrink bench's pulse still circulates after 600 ns (ratio_r 103.9 from its first pass), and the macro reads code_ref 1072 and no valid code pair by 2060 ns after en (signoff sim of each bench at ss_high outside CI, on the design of commit 86e188d). The error row holds only because the bench stops before the deadline of the ramp conversion. The three other rows fail and are listed in signoff/pending, and the datasheet states that the macro gives no reading there. Of the six recorded cell attempts (design notes), the fifth reads 749 / 943 there, valid at 1778 ns, and meets function_typical at 1.94%. It takes the ratio error at ff_hot and 125 C from 3.81 to 11.66% and ratio_r there to 82.3, so it did not land. The sixth, a linear fit from the fifth, keeps all sixteen crossings within 9.84 to 29.28 ps, but it reads that ratio error at 8.13%. The fifth's figures come from a make check, and the sixth's from signoff sim of the one-pass, shrink and macro benches, both in scratch clones of commit 7da756f outside the project's main line, on the extracted core. shrink_skew runs the one-pass shrink bench at sf and fs (1.2 V) at both temperature ends, where the first cut's shrink followed the n/p skew. ref_pulse_skew runs the pulse bench at sf and at ff with 1.14 V, both at -40 and 125 C, where the reference pulse was 32.2 and 20.4 ps long before the pulse former was made symmetric.

`make crossings` ran every short bench at every crossing and both temperature ends once, outside CI, on commit bc5b906 (56 CPU minutes). The core's figures are from its extraction with merged fingers, the rest from schematics.

| Crossing, -40 / 125 C | Shrink (ps) | R | Loop (ns) | gates_lsb | Front-end pulse (ns) | Comparator delay (ns) | Bias settle (ns) | Reference pulse error (ps) |
|---|---|---|---|---|---|---|---|---|
| sf, 1.2 V | 9.10-10.90 / 9.83-19.16 | **80.3** / 70.2 | 14.42 / 22.88 | -1.64 / -0.34 | 8.51 / 4.71 | 1.10 / 0.73 | 439 / 261 | 9.4 / 18.3 |
| fs, 1.2 V | 18.03-26.45 / 18.00-23.90 | 39.8 / 55.3 | 14.42 / 23.08 | -0.10 / -0.19 | 8.55 / 4.67 | 1.14 / 0.77 | 312 / 194 | -4.9 / 5.9 |
| ff, 1.14 V | 16.60-22.10 / 14.72-19.87 | 43.7 / 66.5 | 14.32 / 22.63 | 0.28 / 0.03 | 8.43 / 4.62 | 1.08 / 0.72 | 319 / 256 | 7.7 / 17.4 |
| ss, 1.14 V, bcs R and C | 16.14-20.96 / 22.29-28.92 | 54.0 / 52.5 | 16.88 / 26.57 | -1.20 / -0.25 | 7.17 / 3.98 | 1.10 / 0.72 | 300 / 308 | -4.5 / 5.7 |
| ff, 1.26 V, wcs R and C | 10.64-15.57 / 10.58-15.88 | 56.9 / 75.1 | 12.63 / 20.27 | -0.11 / -0.16 | 10.24 / 5.60 | 1.28 / 0.87 | 355 / 152 | 6.9 / 15.4 |

The passives do not reach the core or the pulse former, so their figures at the last two crossings equal those of ss_cold and ff_hot. Every reference pulse is now within 20 ps. R reaches 80.3 at sf and -40 C, over the 80 of cell_ratio, which is listed in signoff/pending. The narrowest front-end pulse falls to 3.98 ns at ss with bcs passives, and at ff with wcs passives and -40 C the widest pulse (10.24 ns) and the loop (12.63 ns) leave 2.4 ns.

### Mode change record

`make mode-change` (commit bc5b906, outside CI, 20 minutes, at the macro's former 100 ps step) runs one reading at tt and 27 C in which en falls for one clock period at 240 ns, during the reference conversion, and rises again. The reading that follows is valid with error low, with code_ref 364 and code_temp 306 and a 6.607 ns ramp pulse, the codes of the undisturbed reading at the same step. That undisturbed reading misses 2% (function_typical, listed).

### Core ratio record

`make core-ratio` (commit aca23e8, outside CI, 82 CPU minutes for its six runs) converts 3.8, 8 and 11.5 ns on the extracted core alone, with K0 = 78, and compares each code ratio with the width ratio.

| Point | Codes 8 / 3.8 / 11.5 ns | Error at 3.8 ns (%) | Error at 11.5 ns (%) |
|---|---|---|---|
| tt -40 C | 462 / 236 / 616 | 7.54 | -7.25 |
| tt 125 C | 316 / 150 / 437 | -0.07 | -3.80 |
| ss_cold -40 C | 464 / 222 / 629 | 0.73 | -5.70 |
| ss_cold 125 C | 267 / 126 / 373 | -0.65 | -2.82 |
| ff_hot -40 C | 578 / 296 / 756 | 7.81 | -9.01 |
| ff_hot 125 C | 408 / 186 / 569 | -4.02 | -2.98 |

Every point misses the 1% aimed at in one of its two widths. The core's own conversion is not proportional over 3.8 to 11.5 ns, for the reason given under shrink_flatness. At -40 C the 11.5 ns pulse reads low and the 3.8 ns pulse high, so the shrink a cell is larger for wide pulses than the first pass of the 5 ns pulse shows.

### Drawn core

The core is 16 ps_cell instances in two lines of eight, identically oriented, with loop_or and a dummy at the ends of line A and a dummy and loop_and at the ends of line B (doc/tdc_core_layout.png). In signoff/tdc_core.toml it has zero DRC errors in the kit's KLayout deck, an LVS match in Netgen, and a C-only extraction. It covers 10308 um2 and carries 584 fF of wiring capacitance in all. Every tap but two carries about 13 fF of wire, while tap8 (A8 to B1) and the return wire cross the whole line and carry about 42 and 46 fF, because no cell is mirrored. The loop entry (head) is a port as well, so that the benches can probe it on any extraction. The planted layout fault (tap8 landing on B2) is caught by LVS. Its row, shrink_per_cell on the one-pass bench, reads 15.3 to 20.2 / 18.4 to 22.9 ps at tt, 16.1 to 20.9 / 22.3 to 29.5 ps at ss_cold and 10.6 to 15.6 / 10.9 to 15.9 ps at ff_hot (-40 / 125 C). The planted cell fault (a shorter buffer NMOS) is caught there too. The configuration ends SIGNOFF OPEN only for the two mismatch rows of the core.

### Run times

`make check` ends with a table of the CPU time of every bench, which doc/run_times.py reads from the run folders. Each deck prints the CPU seconds of its own ngspice run (the cputime alias of each configuration's spice init), and the model's benches and the flow bench print theirs with that of the simulations they ran. The logic benches, which run Icarus, print none, and signoff's own builds, DRC, LVS and extraction are not counted either.

The clean-clone run of `.ci/run` on commit cc51834, alone on the eight-core machine with the three configurations side by side and an empty HOME, took 67.5 minutes of wall time and 457.8 CPU minutes (455.4 user and 2.4 system), against 45 and 180. tdc_core ended SIGNOFF OPEN with its two mismatch rows, sensor SIGNOFF OPEN with every failure a listed row, and crossings SIGNOFF OPEN with the three failing rows of ss_high listed. Its table, which make check prints:

| Configuration | Bench | Runs | CPU (min) | Longest run (min) |
|---|---|---|---|---|
| crossings | macro | 1 | 45.3 | 45.3 (ss_high) |
| crossings | pulse | 4 | 3.0 | 0.8 (ff_low_temp_125) |
| crossings | shrink | 1 | 6.3 | 6.3 (ss_high) |
| crossings | shrink_pass | 4 | 2.6 | 0.8 (sf_temp_-40) |
| sensor | agreement | 3 | 55.3 | 25.6 (ss_cold) |
| sensor | bias_loop | 6 | 0.1 | 0.0 (ff_hot_temp_-40) |
| sensor | dnl | 30 | 54.2 | 3.1 (ff_hot_temp_125_sample_5) |
| sensor | fault sequencer_line_b_decode: logic | 1 | 0.0 | no simulation (Icarus only) |
| sensor | flow | 1 | 2.8 | 2.8 (tt) |
| sensor | frontend | 6 | 7.7 | 1.4 (tt_temp_-40) |
| sensor | logic | 1 | 0.0 | no simulation (Icarus only) |
| sensor | macro | 9 | 137.8 | 21.5 (ss_cold_temp_-40) |
| sensor | offset | 60 | 4.2 | 0.1 (tt_temp_-40_sample_12) |
| sensor | powerdown | 1 | 4.0 | 4.0 (tt) |
| sensor | pulse | 16 | 13.1 | 1.0 (tt_temp_125) |
| sensor | runt | 6 | 23.3 | 4.0 (tt_temp_-40) |
| sensor | shrink | 6 | 12.8 | 3.3 (ff_hot_temp_-40) |
| sensor | startup | 16 | 0.8 | 0.1 (tt_temp_-40) |
| sensor | thermometer | 3 | 58.8 | 22.2 (ss_cold) |
| tdc_core | fault ps_cell_buffer_length: shrink | 6 | 5.8 | 1.2 (ff_hot_temp_-40) |
| tdc_core | shrink | 16 | 17.5 | 1.4 (ff_hot_temp_-40) |
| all | | 197 | 455.2 | |

Total 455.2 CPU minutes against the budget of 180, over it by 275.2. The logic benches run Icarus only. The crossings' macro run at ss_high (45.3 CPU minutes) runs to the bench's stop, because that reading never becomes valid, and it ran for most of the 67.5 minutes. Every other bench took 30 to 70% more CPU than in the run of commit 34e7992 (40.6 minutes, 269.0 CPU minutes, the same benches without the two at ss_high), for example 137.8 against 94.3 CPU minutes for the sensor's nine macro runs, with the same figures; the machine's load average reached 13 to 15 on eight cores during this run, where that run kept 6.6 cores busy on average (its CPU time over its wall time), so the CPU time of one run is not a fixed cost of the bench. The sequencer's current bench is not in CI: its transistor run takes about 55 CPU minutes (make sequencer-current). Both the wall time and the CPU time are over their budgets, so ci-budget stays listed; the macro's runs and the model's three benches take most of it, because each characterisation must circulate a pulse until it dies while the cell has memory.

## Use

The project needs these tools on the PATH: `signoff` (the sign-off command of this machine), ngspice 45 with its d_cosim bridge to Icarus (`ivlng.so`), xschem, Magic, Netgen, KLayout, Icarus Verilog, Yosys, OpenROAD and OpenSTA with OpenROAD-flow-scripts under `$FLOW_HOME`, GNU make and Python 3 with NumPy and pytest (requirements.txt), and the IHP SG13G2 PDK under `$PDK_ROOT`. `.ci/run` installs the Debian and Python packages and stops with a message where one of the other tools is missing.

| Command | What it does |
|---|---|
| `make reading` | Netlists the leaves, draws the core, compiles the sequencer and simulates one reading of the whole macro at tt, 27 C and 1.2 V (one transient), printing code_ref, code_temp, their ratio and the ramp pulse width |
| `make check` | Builds everything from source, runs the sequencer's Icarus testbench and the model's tests, runs `signoff run` on each configuration in signoff/ side by side, prints each log whole, then signoff/pending and the CPU time of every bench |
| `make layout` | Draws the TDC core with Magic into build/tdc_core.gds and writes the netlist that LVS compares it with |
| `make layout-png` | Writes doc/tdc_core_layout.png from the GDS with KLayout |
| `make mode-change` | One reading at tt and 27 C with en low for one clock period during the reference conversion |
| `make core-ratio` | Converts 3.8, 8 and 11.5 ns on the core alone at the three corners and both temperature ends and prints core_ratio_error_pct |
| `make crossings` | Runs the shrink, startup, frontend and pulse benches at every crossing of signoff/crossings.toml and both temperature ends |
| `make sequencer-current` | Takes the sequencer through the flow, simulates one reading on its routed netlist in the kit's cell SPICE at tt and 27 C (signoff/records/sequencer.toml) and prints sequencer_ua and leakage_ua, in about an hour of CPU |
| `make flow` | Takes the sequencer through the stock OpenROAD flow at the slow and fast corners into build/flow |
| `make test` | Runs the sequencer's Icarus testbench and the pytest tests of the model's measurement code |
| `make host-constant` | Runs the thermometer bench at tt and fits the host's quadratic term c to its unquantised ratio |
| `make plots` | Draws the datasheet's curves in doc/ from a signoff run's thermometer and dnl folders (RUNS, default build/signoff/sensor/spec) |

mode-change, core-ratio, crossings, sequencer-current, agreement-record and host-constant are records outside CI. `make plots` needs matplotlib (doc/requirements.txt).

`signoff run` ends with one verdict line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending with its reason, which is the state of this macro until every row of the specification is met.

## Layout of the sources

| Folder | Content |
|---|---|
| xschem/ | Leaf cells as xschem schematics: ps_cell, loop_or, loop_and, bias, ramp, comparator |
| layout/ | The Magic Tcl script that draws tdc_core with the kit's device generators, reading every size from the netlisted leaves, the script of its picture, and the extraction for simulation (Magic's C-only extraction with each device's fingers merged by merge_fingers.py) |
| spice/ | Hand-written levels above the leaves: tdc_core, tdc, pulse_former, sequencer (the co-simulation wrapper) and thermometer, the top |
| rtl/ | The sequencer in SystemVerilog and its d_cosim wrapper |
| benches/ | ngspice testbenches of the signoff configurations |
| signoff/ | The configurations (sensor, the macro; tdc_core, the drawn core; crossings, the process, supply and passive crossings), records/sequencer.toml for the sequencer's current outside CI, the locked limits (a copy, never edited) and the pending list |
| model/ | The Python model and its benches: measurement code (measure.py), the drawn core's characterisation and conversion (tdc.py), the front-end equation (frontend.py), the jitter estimate (jitter.py), the trim and host conversion (trim.py), and the command benches dnl, thermometer and agreement |
| flow/ | The sequencer's stock OpenROAD flow: configuration, constraints, the flow bench (check.sh), which times the routed design, checks it and runs the testbench on its netlist, and the current bench (current.py with the reading of reading.sv), which simulates the routed netlist in transistors |
| tests/ | The sequencer's Icarus testbench, the pytest tests of the model with their inputs in tests/cases/, and the planted faults |
| doc/ | The datasheet and its curves (plots.py), the design review, the design notes and the layout picture |
