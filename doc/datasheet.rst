Zanpulse Thermometer
====================

The Zanpulse Thermometer is a duty-cycled on-die temperature sensor macro for power-management chips on IHP SG13G2 at 1.2 V. Thermal-management logic raises en, the macro takes one reading, returns a pair of 12-bit codes with valid, and is powered down when en falls. A weak-inversion beta multiplier makes a current proportional to absolute temperature, and a mirrored copy charges a 300 fF MIM capacitor from zero. A two-stage comparator ends a pulse when the ramp crosses vref, so the pulse width W is proportional to R·C/T. A cyclic time-to-digital converter of sixteen pulse-shrinking cells converts one clock period and then the ramp pulse. The ratio of the two codes equals W/8 ns whatever the cell delay and shrink are, and the host turns it into degrees with a two-point trim.

Block diagram
-------------

::

    en  ──► static clock gate ──► sequencer (SystemVerilog) ─────────────────────► code_ref[11:0]
    clk ──►        │               │ bias_en go_ref go_ramp run clear_n            code_temp[11:0]
                   ▼               ▼        ▲ chain, passes, busy, trip            valid, error
    vref ──► bias ──► ramp ──► comparator ──► pulse_former ──► tdc: loop_or ─ A1..A8 ─ B1..B8 ─ loop_and ┐
                                                                 ▲                                    │
                                                                 └────────────────────────────────────┘

The static clock gate is a nand2 with the raw en pin, so the internal clock stops at the pin while en is low. The TDC core (loop_or, cells A1 to A8 and B1 to B8, loop_and) is drawn by layout/tdc_core.tcl, with every cell identically oriented. The macro contains 2 pF of cap_cmim decoupling between vdd and vss.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 22 16 62

   * - Pin
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.2 V nominal, 1.14 to 1.26 V
   * - en
     - input
     - Wake request, asynchronous. Low stops the clock at the pin, resets every flip-flop, clears both codes and powers the analog blocks down
   * - clk
     - input
     - 8 ns reference clock. One period is the time reference of every reading
   * - vref
     - analog input
     - 0.4 V comparator threshold
   * - code_ref[11:0]
     - output
     - Code of one clock period, 16·m + p + K0 (pins code_ref0 to code_ref11)
   * - code_temp[11:0]
     - output
     - Code of the ramp pulse, same format (pins code_temp0 to code_temp11)
   * - valid
     - output
     - High from the capture of code_temp until en falls
   * - error
     - output
     - High when a conversion reached its deadline of 126 cycles (63 slow cycles), or the ramp conversion saw no comparator trip

In a code, m is the number of whole passes of the pulse round the loop and p the number of cells it passed after the last whole pass. K0 = 78 restores proportionality for the width at which the straight part of the conversion would reach zero. p is read from the 8-bit Johnson code of a chain of eight bits, which the A taps set and the B taps hold reset (bits 1 to 7 are latches of an inv_1 and two nand2_1, set while their A tap is high), and a flip-flop toggled at B8 gives the sequencer the passes. Bit 8 is the stored pass parity at A8 against the pass flip-flop, so B8 is decided by one flip-flop alone.

The specification names a chain of D flip-flops for the Johnson code, and bits 1 to 7 depart from it as latches of ten devices in place of a flip-flop of 32, which cuts the simulated devices of the macro by 154. After the pulse has died each latch holds the bit that a flip-flop would hold: both are set by the pulse at A_i and cleared by it at B_i, and the pulse leaves A_i about eight cell delays before B_i, so the clear is released last, as the flip-flop's reset was. They differ only while the pulse covers A_i and B_i at once, and the sequencer reads the chain only after the pulse has died.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 34 10 10 10 10 26

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Note
   * - Supply, vdd to vss
     - 1.14
     - 1.2
     - 1.26
     - V
     - At slow process and -40 C the macro gives no reading at 1.26 V (see below)
   * - Die temperature
     - -40
     -
     - 125
     - C
     -
   * - clk frequency
     -
     - 125
     -
     - MHz
     - The period is the time reference, so its error enters the ratio one to one
   * - vref
     -
     - 0.4
     -
     - V
     - Driven through 1 kΩ in the testbenches

At slow process, 1.26 V and -40 C the macro gives no reading. The cell's shrink falls to 6.4 to 9.5 ps there, so the reference conversion reads code 1072 and the ramp conversion is still running when the bench stops 2060 ns after en, and valid stays low (signoff sim of the macro bench at that crossing outside CI on the design of commit 86e188d, extracted core). At slow process, 1.2 V and -40 C the reading is valid 1666 ns after en (code_ref 654, code_temp 816, the same kind of run).

The figures below are judged at three corners, each at both temperature ends where a row asks for them.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 28 28

   * - Corner
     - Process
     - Supply (V)
     - Resistors and capacitors
     - Temperatures (C)
   * - tt
     - tt
     - 1.2
     - typical
     - 27, -40 and 125
   * - ss_cold
     - ss
     - 1.14
     - wcs
     - -40 and 125
   * - ff_hot
     - ff
     - 1.26
     - bcs
     - -40 and 125

Reading sequence
----------------

en may rise at any time. The clock then reaches the sequencer, whose reset is released through two flip-flops. The sequencer asserts bias_en and holds clear_n and run low for six cycles, so that any pulse left in the loop drains. It then asserts go_ref, and at the next clock edge the pulse former sends a pulse of one clock period into the loop. The pulse shrinks at every cell until it dies. The sequencer steps on slow cycles of two clock periods, so its events fall on every second clock edge. A conversion ends once the synchronised loop level at B7 (busy) has stayed low for three slow cycles (six clock cycles) after the last pass; only then is the Johnson code let into the decode, and the code is captured one slow cycle later. The loop latches and flip-flops are cleared from the next slow cycle, and go_ramp is asserted 64 cycles (512 ns) after bias_en, which leaves the bias time to settle, or eight cycles after the capture where that is later. At the next clock edge the pulse former releases the ramp and opens the ramp pulse, which the comparator trip closes. That pulse is converted in the same way, and valid is asserted at the edge that captures code_temp. bias_en falls with valid.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - clk edge after en
     - Event
   * - 2
     - Reset released
   * - 3
     - bias_en asserted, drain starts with clear_n and run low
   * - 9
     - go_ref, run and clear_n asserted
   * - 10
     - Reference pulse of one clock period enters the loop
   * - e
     - Reference conversion ends, code_ref captured, go_ref and run deasserted
   * - e+2
     - clear_n driven low, which clears the loop latches and flip-flops
   * - 67 or e+8, the later
     - go_ramp, run and clear_n asserted
   * - next edge
     - Ramp released, ramp pulse opens, and the comparator trip closes it
   * - f
     - Ramp conversion ends, code_temp captured, valid asserted, bias_en, go_ramp and run deasserted

A conversion takes about (code − K0) cell delays after its pulse enters the loop, plus the six idle cycles. A conversion that reaches 126 cycles (63 slow cycles) stops the loop, asserts error and powers the analog blocks down, and so does a reference conversion whose pulse dies before B8 or a ramp conversion that sees no trip. valid then stays low. The host must read the codes before en falls, because en low clears them. A fall of en for one clock period during the reference conversion is followed by a correct reading, because the six-cycle drain clears what is left in the loop. At tt and 27 C that reading gave the codes of the undisturbed reading (``make mode-change``, outside CI, commit bc5b906).

.. figure:: timing.png

   One reading, drawn from the cycle counts of rtl/sequencer.sv and the pulse former's netlist, not simulated (``make plots``).

Electrical characteristics
--------------------------

The figures of the core, the macro and the model below are from ``signoff sim``, one bench at one corner, outside CI on commit 6d3eb78 (the Johnson latches and the model's runaway rule); the bias, front-end, offset, flow and logic figures, which that commit does not touch, are from the clean-clone run of ``.ci/run`` (``make check``) on commit 730f2b0, unless a source names another run. The clean-clone CI run of commit 006dec2 read the same figures. The curves below are from the run of 730f2b0. The benches of the macro simulate the TDC core as Magic's C-only extraction with the fingers of each device merged, and the other blocks as schematics with estimated wire loads.

.. list-table:: Rows of the specification
   :header-rows: 1
   :widths: 20 10 8 11 11 11 15 14

   * - Parameter
     - Limit
     - tt 27 C
     - tt -40 / 125 C
     - ss_cold -40 / 125 C
     - ff_hot -40 / 125 C
     - Source
     - Met
   * - Code ratio error against W/8 ns, untrimmed (%)
     - ≤ 2
     - 2.12
     - 0.70 / 1.11
     - 3.88 / 0.19
     - 1.79 / 3.81
     - Whole macro, extracted core
     - No, at tt 27 C, ss_cold -40 C and ff_hot at both ends (see Limitations)
   * - Shrink per cell, 5 ns input, sixteen cells (ps)
     - 8 to 30
     -
     - 15.4 to 20.4 / 18.4 to 22.8
     - 16.2 to 21.0 / 22.3 to 29.5
     - 10.9 to 15.7 / 10.6 to 15.8
     - Extracted core (shrink bench)
     - Yes
   * - DNL, inputs of 1 to 10 ns, untrimmed (LSB, five mismatch samples)
     - ≤ 0.5
     -
     - 1.86 to 4.88 / 3.21 to 4.49
     - 1.95 to 16.78 / 3.78 to 6.39
     - 2.07 to 3.62 / 4.16 to 5.02
     - Model, extracted core (dnl bench)
     - No
   * - Temperature error after trim at 0 and 100 C, -40 to 125 C, read at 1.14 / 1.2 / 1.26 V, three sigma of jitter included (C)
     - ≤ 3 (stretch 1.5)
     - 6.07 / 5.10 / 5.57 (tt)
     -
     - 9.57 / 7.68 / 8.35 (ss_cold)
     - 13.77 at each supply (ff_hot)
     - Model, extracted core and schematic front end (thermometer bench)
     - No
   * - Wake time, en to valid, bias from zero (ns)
     - ≤ 2000 (stretch 1000)
     - 930
     - 1106 / 882
     - 1314 / 866
     - 1074 / 946
     - Whole macro, extracted core (clean-clone CI run of commit 34e7992)
     - Yes. Stretch missed at every -40 C point
   * - Average supply current, en to valid (uA)
     - ≤ 500
     - 623.5 (428.6 analog macro + 194.9 sequencer)
     -
     -
     -
     - Whole macro, extracted core (macro bench, commit b861f51), and the routed sequencer in transistors (make sequencer-current)
     - No
   * - Power-down current, clk running (uA)
     - ≤ 1
     - 0.127
     -
     -
     -
     - Whole macro, extracted core
     - Yes
   * - Bias start-up to 0.1% of final (ns)
     - ≤ 500
     -
     - 328 / 228
     - 346 / 248
     - 307 / 241
     - Schematic
     - Yes
   * - Peak gain of the bias loop
     - ≤ 0.8
     -
     - 0.45 / 0.61
     - 0.30 / 0.57
     - 0.55 / 0.64
     - Schematic
     - Yes
   * - Model against transistors, code_ref / code_temp (LSB)
     - ≤ 2
     - +1 / +1
     -
     - -1 / 0 (-40 C)
     - 0 / 0 (125 C)
     - Model against pulse former and extracted core (agreement bench)
     - Yes
   * - Sequencer bench: failed checks, checks, unknown outputs after reset
     - 0, ≥ 100, 0
     - 0, 392, 0
     -
     -
     -
     - RTL in Icarus
     - Yes
   * - Setup and hold slack at slow and fast corners, 5% derate (ns), routing violations
     - ≥ 0, ≥ 0, 0
     - 0.804, 0.130, 0
     -
     -
     -
     - Stock OpenROAD flow (flow bench)
     - Yes

The shrink per cell is also judged in the drawn core's own configuration (signoff/tdc_core.toml, with DRC, LVS and Magic's extraction finger by finger), where it read 15.3 to 20.2 / 18.4 to 22.9 ps at tt, 16.1 to 20.9 / 22.3 to 29.5 ps at ss_cold and 10.6 to 15.6 / 10.9 to 15.9 ps at ff_hot (-40 / 125 C, run of 730f2b0 with the former tap flip-flops), and 15.2 to 20.3 / 18.5 to 23.0 ps at tt with the latches (signoff sim, commit 6d3eb78).

.. list-table:: Readings of the whole macro (extracted core, wake times from the clean-clone CI run of commit 34e7992)
   :header-rows: 1
   :widths: 20 16 16 24 24

   * - Reading
     - code_ref
     - code_temp
     - Ramp pulse (ns)
     - Wake time (ns)
   * - tt 27 C
     - 364
     - 307
     - 6.607
     - 930
   * - tt -40 C
     - 462
     - 493
     - 8.598
     - 1106
   * - tt 125 C
     - 319
     - 190
     - 4.713
     - 882
   * - ss_cold -40 C
     - 463
     - 589
     - 10.588
     - 1314
   * - ss_cold 125 C
     - 269
     - 198
     - 5.878
     - 866
   * - ff_hot -40 C
     - 579
     - 510
     - 6.923
     - 1074
   * - ff_hot 125 C
     - 414
     - 188
     - 3.777
     - 946

.. list-table:: Rows of the project
   :header-rows: 1
   :widths: 24 11 12 12 12 15 14

   * - Parameter
     - Limit
     - tt -40 / 125 C
     - ss_cold -40 / 125 C
     - ff_hot -40 / 125 C
     - Source
     - Met
   * - Flatness of the mean shrink down to 1 ns (%)
     - ≤ 10
     - 18.5 / 83.9
     - 80.1 / 78.1
     - 29.9 / 266
     - Extracted core
     - No
   * - K0 residual (ps)
     - -60 to 60
     - 59.6 / -630
     - 83.5 / -339
     - -301 / -1212
     - Extracted core
     - No
   * - Shrink of loop_or and loop_and a pass (LSB)
     - -0.1 to 0.1
     - -0.38 / -0.12
     - -1.19 / -0.22
     - -0.13 / -0.15
     - Extracted core
     - No
   * - Cell delay over shrink, R
     - ≤ 80
     - 47.9 / 57.9
     - 54.1 / 52.4
     - 56.6 / 74.8
     - Extracted core
     - Yes
   * - Loop delay (ns)
     - 13 to 32
     - 14.4 / 23.0
     - 16.9 / 26.6
     - 12.63 / 20.3
     - Extracted core
     - No, at ff_hot -40 C
   * - Reference pulse against 8 ns (ps)
     - -20 to 20
     - 1.6 / 10.9
     - -4.5 / 5.7
     - 6.9 / 15.4
     - Pulse former on the extracted core
     - Yes
   * - Widest pulse of the front end (ns)
     - ≤ 10.5
     - 8.53 / 4.68
     - 10.45 / 5.80
     - 6.89 / 3.77
     - Schematic
     - Yes
   * - Comparator delay at the ramp's slope (ns)
     - ≤ 0.5
     - 1.12 / 0.75
     - 1.33 / 0.86
     - 1.00 / 0.67
     - Schematic
     - No
   * - Ramp start voltage (mV)
     - -1 to 1
     - -0.70 / -0.62
     - -0.62 / -0.57
     - -0.80 / -0.69
     - Schematic
     - Yes

Two readings at tt and 27 C check the error path. With vref at the supply the ramp never trips, and the macro reads error 1 and valid 0 (code_ref 364), as required. With vref at 0.6 V the specification asks for the same, but the ramp still reaches 0.6 V, so the macro reads a 10.84 ns pulse as code_temp 470 with error 0 and valid 1 (ratio error 4.69%). That row is not met.

.. list-table:: Mismatch, fixed seeds at tt
   :header-rows: 1
   :widths: 30 11 9 14 14 12 10

   * - Parameter
     - Limit
     - Samples
     - -40 C
     - 125 C
     - Source
     - Met
   * - Shrink of every cell of every sample (ps)
     - 8 to 30
     - 5
     - 8.03 to 24.6
     - 6.78 to 35.66
     - Extracted core, finger by finger (1)
     - No
   * - Spread of the sixteen cells, one sigma over their mean (%)
     - ≤ 8
     - 5
     - 19.3 to 22.6
     - 19.9 to 29.6
     - Extracted core, finger by finger (1)
     - No
   * - Reference pulse against 8 ns (ps)
     - -20 to 20
     - 5
     - -8.9 to 2.0
     - 2.3 to 12.1
     - Pulse former on the extracted core
     - Yes
   * - Bias start-up (ns)
     - ≤ 500
     - 5
     - 303 to 332
     - 228 to 243
     - Schematic
     - Yes
   * - Comparator offset, one sigma (mV)
     - ≤ 3
     - 30
     - 18.2
     - 19.0
     - Schematic
     - No

(1) From signoff/tdc_core.toml in the same run.

Host conversion
---------------

The host forms the ratio

.. math::

   x = \frac{\text{code\_ref}}{\text{code\_temp}}

from a reading with valid high and error low, and converts it to degrees with

.. math::

   T = a + b\,x + c\,x^2

Because code_temp/code_ref equals W/8 ns and W falls roughly as 1/T, x rises with temperature. c is a constant of the macro that takes up the curvature of the resistor and of the slope factor, and is the same for every part. a and b are trimmed for each part.

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - Constant
     - Value
     - Origin
   * - c
     - -108.2
     - The least worst error after the two-point trim for the model's unquantised x at tt and 1.2 V over -40 to 125 C (``make host-constant``, model of commit 4fab8fe)
   * - a, b
     - per part
     - Two-point trim below

The part is trimmed at 1.2 V and at two known die temperatures, :math:`T_1` = 0 C and :math:`T_2` = 100 C. At each point 16 readings are taken, and :math:`x_1` and :math:`x_2` are the means of their x. The mean, with the jitter of the readings as dither, reduces the quantisation of the trim points, which the extrapolation to 125 C magnifies. With c fixed, the two trim equations

.. math::

   T_1 = a + b\,x_1 + c\,x_1^2, \qquad T_2 = a + b\,x_2 + c\,x_2^2

give

.. math::

   b = \frac{T_2 - T_1}{x_2 - x_1} - c\,(x_1 + x_2), \qquad a = T_1 - b\,x_1 - c\,x_1^2

The same a and b are used at every supply from 1.14 to 1.26 V, and the temperature error row is judged that way, with the trim at 1.2 V and readings at 1.14, 1.2 and 1.26 V.

Curves
------

The curves are drawn by ``make plots`` (doc/plots.py) from the run folders of a signoff run of signoff/sensor.toml, by default build/signoff/sensor/spec. Each figure prints the source field of the benches' JSON files at its foot. The generator stops with a message, and draws nothing, if a run folder or a field is missing or malformed.

.. figure:: ratio_vs_temperature.png

   Code ratio code_temp/code_ref against temperature at tt, ss_cold and ff_hot and at each supply, from thermometer.json of each corner's run of the thermometer bench (model, with extracted shrinks and schematic benches).

.. figure:: temperature_error.png

   Error after trim at 0 and 100 C against temperature at each corner and supply, with three sigma of the jitter estimate from .noise shaded at 1.2 V, from thermometer.json of the thermometer bench (model, with extracted shrinks and schematic benches).

.. figure:: shrink_vs_width.png

   Mean shrink a cell against pulse width at -40 and 125 C, over the sixteen cells and the mismatch samples of each corner, from dnl.json of the dnl bench (model, with extracted shrinks and fixed-seed mismatch).

.. figure:: dnl.png

   DNL against code for inputs of 1 to 10 ns at each corner and temperature end, one line a mismatch sample, from dnl.json of the dnl bench (model, with extracted shrinks and fixed-seed mismatch).

.. figure:: tdc_core_layout.png

   The drawn TDC core, from build/tdc_core.gds by ``make layout-png`` (KLayout).

Limitations
-----------

The macro does not yet meet every row of its specification. Every miss below except the stretch row is listed in signoff/pending with its reason, and the design notes record the attempts made.

* The average supply current from en to valid at tt and 27 C is 623.5 uA against 500 uA: 428.6 uA in the analog macro (macro bench, commit b861f51) and 194.9 uA in the routed sequencer in transistors (``make sequencer-current``, outside CI). The macro bench leaves out the sequencer, which runs in d_cosim there, so the row's figure in CI is the analog part alone.
* The untrimmed code ratio misses 2% at ss_cold and -40 C (3.88%, the widest pulse) and at ff_hot and 125 C (3.81%, the narrowest pulse). It also misses at ff_hot and -40 C, where the deck's 1.79% lies within 2 LSB of code_ref of the limit and a supply fed through a source resistance with the clock from a kit buffer moves it over, and at ff, 1.14 V and 125 C with bcs passives, where the pulse is as narrow as at ff_hot and 125 C. The shrink of the last passes rises by 80 to 266% over the first pass there, so K0, set at tt and 27 C, does not cancel the tail. The reading at tt and 27 C misses by 1 LSB of code_temp (2.12%).
* The core's own conversion is not proportional. Converting 3.8, 8 and 11.5 ns on the core alone (``make core-ratio``, outside CI, commit aca23e8) gave errors of up to 7.81% at 3.8 ns and -9.01% at 11.5 ns against the 1% aimed at. The flatness and K0 residual rows miss for the same reason.
* The loop gates shrink a pass by -1.19 to -0.12 LSB against a limit of ±0.1 LSB, because the turn and return wires (about 42 and 46 fF) load them unlike the cells.
* The loop at ff_hot and -40 C is 12.63 ns, under the 13 ns that leaves room for the widest pulse.
* The comparator is slower than its 0.5 ns budget (0.67 to 1.33 ns), and its offset is 18.2 to 19.0 mV one sigma against 3 mV. The offset is a gain error of the pulse, which the two-point trim removes where it holds over temperature.
* With mismatch the cells shrink 6.78 to 35.66 ps, outside 8 to 30 ps, and their spread is 19.3 to 29.6% against 8%.
* With vref at 0.6 V the reading is valid rather than flagged (see above).
* At slow process, 1.26 V and -40 C the macro gives no reading, because the cells shrink only 6.4 to 9.5 ps there, the reference conversion reads 1072 and the ramp conversion runs past 2 us (see Operating conditions).
* At the sf crossing and -40 C the cell ratio R reaches 80.3, over 80 (``make crossings``, outside CI, commit bc5b906).
* The wake time misses the 1 us stretch at every -40 C point: 1106 ns at tt, 1314 ns at ss_cold and 1074 ns at ff_hot (clean-clone CI run of commit 34e7992).
* The DNL over 1 to 10 ns is several LSB, not 0.5. The widest bins lie where a pulse dies, because the shrink runs away below about 2 ns, and at the pass boundaries, where the loop gates add their shrink. Cell mismatch adds the rest.
* The temperature error after trim exceeds 3 C at every corner once three sigma of the jitter estimate is added, and at ss_cold and ff_hot even without it. The core's conversion departs from proportion differently at each corner and temperature, which one fixed curvature c cannot follow.
* Without the jitter term the temperature error is 2.81 to 3.75 C at tt, 5.18 to 7.28 C at ss_cold and 13.09 C at ff_hot, and the jitter estimate is 0.77 to 1.02 C one sigma.
