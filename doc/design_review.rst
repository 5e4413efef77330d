Design review
=============

The plan was read for faults by readers who had no part in it, working from the specification, the plan and the locked limits, by hand calculation and without simulation. Each finding below was checked and the plan was changed before design work began. A second reading of the same kind added R15 and R16, and a later reading of the plan and the specification added S1 to S4. No limit of the specification was eased.

Once the first cut worked at typical, the whole macro was reviewed again from its netlists, benches and configuration, with the shrink bench rerun at tt at both temperature ends and at the sf and fs process corners (F1 to F9). The budgets that followed were read once more by hand (V1 to V5). The landed macro with its drawn core, model, flow and datasheet was reviewed from its files and a clean-clone rerun of CI (G1 to G5), and the plan that followed was read by hand for faults (W1 to W5). The Johnson latches, the B8 decision by the pass flip-flop and the model's runaway rule were reviewed from their files and a clean-clone rerun of CI (H1 to H5), and two measurements of where a reading's charge goes followed (E1, E2).

The last column names the test or run that covers each finding.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With en low and the clock running, the kit's clock-gating cell still switches inside (7.0 fJ rising, 8.4 fJ falling at typical), which is 1.6 uA against the 1 uA power-down limit, and a flip-flop on the free clock adds about 3 uA.
     - serious
     - A static nand2 with the raw en pin stops the clock at the pin, and every flip-flop after it is held in asynchronous reset while en is low.
     - powerdown bench with the clock running (row powerdown_current). Exists.
   * - R2
     - With vref above the ramp's reach the ramp pulse never closes, the loop latches high, B8 toggles once and the capture reads 16 + K0 with valid high and error low.
     - serious
     - A conversion ends only while the synchronised loop level is low (taken at B8 then, at B7 since the B8 decision of G4), and a ramp conversion only after a synchronised trip. Otherwise the deadline ends it with error.
     - sequencer test cases for a loop stuck high and for no trip (exist, Icarus), and macro runs at tt with vref at the supply (rows vref_unreached_error and vref_unreached_valid) and at 0.6 V (rows vref_0v6_error and vref_0v6_valid). The ramp reaches 0.6 V after about 11.5 ns, so the 0.6 V reading is valid and that case is listed as a miss in signoff/pending.
   * - R3
     - With a 32 ns loop the first toggle of B8 reaches the sequencer at edge 7, after five idle cycles counted from go have already ended the conversion.
     - serious
     - The idle counter is armed by the first toggle seen. A pulse that dies before B8 runs to the deadline and sets error.
     - sequencer test case with a 32 ns loop (exists, Icarus), and the ratio_error row at ss_cold and ff_hot with both temperature ends.
   * - R4
     - A single low cycle of en while a pulse is in the loop lets a fragment re-enter beside the new reference pulse, so code_ref reads about 40% high with valid set.
     - serious
     - After en rises the sequencer holds clear and stops the loop for six cycles (48 ns), longer than the slowest loop plus the widest pulse.
     - sequencer test case with en low for one cycle mid-conversion (exists, Icarus), and the macro run with en low for one clock period during the reference conversion (make mode-change, outside CI).
   * - R5
     - A K0 tolerance of 25% allows a residual of W0/3, and the ratio row fails at the narrowest (3.8 ns) pulse for any W0 above about 0.3 ns.
     - serious
     - The shrink bench prints the residual K0 times the shrink minus W0 at every corner and temperature end, and it must stay within 60 ps.
     - shrink bench figure k0_residual_ps (project row k0_residual). Exists.
   * - R6
     - The temperature-error budget left out the quantisation of the two trim readings, which extrapolation to 125 C weights by 1.25 and 0.25, giving 3.5 to 3.9 C.
     - serious
     - Each trim point is the mean of 16 readings with the jitter estimate as dither, and the budget was recomputed to 2.8 C.
     - thermometer bench (row temp_error), which prints quantisation_c and trim_points_c beside temp_error_c at each supply.
   * - R7
     - The DNL budget was fixed in picoseconds and reaches 0.66 to 0.83 LSB at the 12 ps shrink of the fastest corner.
     - serious
     - The budget is kept in fractions of the local shrink, with threshold devices of at least 8 um2 for a shrink sigma under 8%.
     - dnl bench with five seeds at every corner and both temperature ends (row dnl), in LSB of the local shrink.
   * - R8
     - A ratio t_cell over shrink of 60 contradicts the plan's own loop and shrink ranges, and at 167 the reference conversion outlasts the deadline.
     - serious
     - The ratio is a figure of the shrink bench and must stay at or under 80, with the shrink held to 12 to 30 ps and the loop to 13 to 32 ns. Wake time and deadline were recomputed.
     - shrink bench figures ratio_r and loop_ns (project rows). Exists.
   * - R9
     - With a wide hysteresis the shrink follows the n/p strength ratio, reaching about 37 ps cold and near zero hot, where the pulse never dies.
     - serious
     - Narrow hysteresis and balanced internal and buffer edges, with t_fall (VSP - VSPL)/VDD under 1.5 times the shrink.
     - shrink_per_cell row at -40 and 125 C at every corner, and the shrink_skew row of signoff/crossings.toml at sf and fs.
   * - R10
     - With every bias device in weak inversion at long L, the gate nodes carry 4 to 7 pF and settling to 0.1% takes about 0.8 us.
     - serious
     - Only the K pair is in weak inversion, at L near 1 um. The mirrors run in strong inversion. The sequencer waits 64 cycles (512 ns) before the ramp.
     - startup bench (row bias_startup). Exists.
   * - R11
     - A marginal death at B8 can leave its toggle flip-flop metastable and clock a ripple counter, an error of 32 LSB.
     - minor
     - Passes were counted inside the sequencer from the synchronised B8 flip-flop, and the ripple stages were gone. Since the review of the tap latches (E2) the passes above the first are again a ripple chain of the pass flip-flop's output, which clocked the pass counter at 125 MHz no longer: B8 is decided by that flip-flop alone (G4), so a runt there reads 16·m + 15 or 16·(m + 1), but a runt that left a glitch on its output would clock the chain and read 32 LSB high.
     - sequencer test case with a late-resolving toggle at B8 (exists, Icarus), and row b8_runt_glitch, in which the runt bench judges how far the pass flip-flop's output strays in each runt of its sweep and fails a pass that crosses half the supply more often than it toggles.
   * - R12
     - The sequencer and clock current was budgeted three times low.
     - minor
     - The budget uses the kit's Liberty energies, 325 uA in all against 500 uA.
     - active_current row. Exists.
   * - R13
     - The bias current was miscounted and the widest pulse could reach 12 ns.
     - minor
     - The ramp current is sized for a widest pulse of 10.5 ns at ss, -40 C, wcs resistor and capacitor, with the slope factor from the bias bench.
     - macro bench at ss_cold prints pulse_ns, and the frontend bench prints it for the front end alone. Exists. The crossing of ff transistors with wcs passives is run by make crossings, outside CI.
   * - R14
     - The CPU budget of CI was optimistic.
     - minor
     - CI is budgeted at 45 minutes, and the macro transient's CPU time is recorded.
     - the CI log and the README's run times.
   * - R15
     - The mirror current flows through the reset switch until release, so the ramp starts at I Ron and the pulse loses about 150 ps that moves with temperature.
     - serious
     - During reset the mirror current is steered to a dummy node, so the switch carries no current at release.
     - frontend bench row ramp_start (within 1 mV at every corner and both temperature ends), and the macro bench prints the same figure. Exists.
   * - R16
     - A reference pulse made as Q1 and not Q2 in an and2 is short by the gate's rise-fall skew, 51 ps at typical and 81 ps slow.
     - serious
     - Both edges of the reference pulse are rising Q edges of identical flip-flops, joined in a matched edge combiner.
     - pulse bench figure ref_error_ps (project row ref_pulse, within 20 ps). Exists.
   * - S1
     - Each corner is trimmed and read at its own supply, so a part trimmed at 1.2 V and read at 1.14 V is never tested, and a mirror that moves 5%/V adds about 1.2 C.
     - serious
     - The thermometer bench must trim at 1.2 V and read at 1.14 and 1.26 V with the same coefficients, with a supply line in the budget. The bias and ramp mirrors are cascoded.
     - thermometer bench, which trims at 1.2 V and reads the front end at 1.14, 1.2 and 1.26 V with the same coefficients (row temp_error, one figure a supply). The core is characterised at 1.2 V only.
   * - S2
     - After an odd reference pass count, clearing B8's flip-flop makes a change that leaves the synchroniser after the pass counter is zeroed, so code_temp reads 16 high.
     - serious
     - Clear is held until the synchronised B8 level has settled low for three cycles, then the pass counter is zeroed and the idle counter disarmed before go_ramp.
     - sequencer test cases with odd and even pass counts (exist, Icarus).
   * - S3
     - The temperature error row leaves out jitter, which at about 0.9 C rms alone takes a single reading past 3 C.
     - serious
     - temp_error_c must include three sigma of the estimated jitter, labelled as an estimate from .noise.
     - thermometer bench, whose temp_error_c adds three sigma of the jitter estimate (model/jitter.py) and prints it apart as jitter_estimate_c.
   * - S4
     - No run uses the extracted core, so shrink and DNL can pass on schematics while a long wire at the A8 to B1 turn adds 0.25 LSB.
     - serious
     - A configuration of kind analog for tdc_core with DRC, LVS and the shrink row, whose extracted netlist the shrink, dnl, thermometer, agreement and macro benches use.
     - the drawn core and its configuration. Not built yet.
   * - F1
     - Narrow pulses shrink faster. At tt and 125 C a 5 ns pulse loses 25.4, 25.8, 27.0, 29.6 and then 44.4 ps a cell on successive passes, so the width at which it dies moves from 0.75 to 2.8 ns over the corners, and the ratio error reads 2.1 to 6.0%.
     - serious
     - The stack nodes of the Schmitt stage must settle within a small fraction of the narrowest converted pulse (1 ns). The shrink bench prints the mean shrink a cell pass by pass down to 1 ns.
     - shrink bench figure shrink_flatness_pct (project row shrink_flatness, within 10%) and k0_residual_ps at every corner and temperature end, the ratio_error row, and the core ratio record (make core-ratio, outside CI).
   * - F2
     - The shrink follows the n/p skew in full. At sf and 1.2 V the cells read 4.75 to 8.41 ps at -40 C, at fs and 125 C up to 30.4 ps, and at ss_cold and -40 C cell A1 reads 7.3 ps.
     - serious
     - The cell is sized at sf and fs as well as at the three corners and both temperature ends, with the skew's movement of the thresholds set against the edge balance.
     - project row shrink_skew of signoff/crossings.toml (sf and fs at both temperature ends, in CI), and the shrink_per_cell row.
   * - F3
     - At ss_cold and -40 C the 11.45 ns ramp pulse needs about 65 passes at 11 ps of shrink and reaches the 128-cycle deadline, so that reading ends with error.
     - serious
     - Follows from F2, with a shrink of at least about 14 ps at the slow corner, or a narrower widest pulse.
     - the ratio_error and wake_time rows at ss_cold and -40 C.
   * - F4
     - loop_or and loop_and together shrink the pulse by -39 to +18 ps a pass, so every sixteenth code has a step of up to twice the LSB.
     - serious
     - The gates are sized so that together they shrink within 0.1 of the mean cell shrink a pass at every corner and temperature end.
     - shrink bench figure gates_lsb (project row gates_lsb), then the dnl bench.
   * - F5
     - CI took 68 minutes against the 30 minutes aimed at, most of it the macro transient at ss_cold and -40 C (63 minutes).
     - moderate
     - The Johnson code comes from eight flip-flops and a pass flip-flop in place of sixteen toggle flip-flops, the macro's benches simulate the extraction with each device's fingers merged, the shrink bench stops 60 ns after the pulse has died, and the planted cell fault is caught on the one-pass bench of the drawn core. A reading at tt and 27 C takes 12 minutes in place of 23.5, and the longest (ss_cold, -40 C) 24 in place of 51. The CPU time of every bench is recorded.
     - the CI log and the README's table of run times.
   * - F6
     - make reading ran the macro bench at every point of the tt corner, five transients, where one reading is promised.
     - moderate
     - make reading runs one transient, at tt, 27 C and vref of 0.4 V.
     - make reading.
   * - F7
     - The comparator delay falls from 1.14 to 0.76 ns over temperature at tt while the pulse falls from 9.25 to 5.07 ns, so part of the delay is a nonlinear term that the two-point trim leaves.
     - minor
     - The model carries the comparator delay over temperature from the front-end bench, and the 0.5 ns budget row stays.
     - frontend bench figure comp_delay_ns (project row comparator_delay) at every corner and temperature end, and the thermometer bench, whose front-end equation carries the delay as a cubic in temperature.
   * - F8
     - The ramp reaches 0.6 V after about 11.5 ns, so the reading with vref at 0.6 V is valid and does not reach the stuck-loop path.
     - minor
     - The rows of that case stay as listed misses. The case of a vref above the ramp's reach is run with vref at the supply.
     - rows vref_unreached_error and vref_unreached_valid, and the listed rows vref_0v6_error and vref_0v6_valid.
   * - F9
     - The estimated wire loads carried a board capacitor's footprint and device attributes, and the documents did not say how the 8-bit Johnson code is formed.
     - minor
     - The attributes are removed. The README says how the Johnson code is formed: eight bits set by the A taps and held reset by the B taps, with one flip-flop toggled at B8 for the passes. It replaced sixteen toggle flip-flops to halve the macro's simulation time. Bits 1 to 7 are latches since the review of the tap latches (H5).
     - reading the schematics and the README.
   * - V1
     - A cell slow enough for a 12.5 ns loop at ff and -40 C takes about 1.6 ns at ss and 125 C, too slow to shrink a 1 ns pulse evenly, where every node must settle within about 0.4 ns.
     - serious
     - The cell is sized for the slow corner's 1 ns pulse first, and the shrink bench at both extremes is the evidence. The dnl row near 1 ns is where three recorded attempts may show it out of reach.
     - shrink_flatness at ss_cold and 125 C, and the dnl row, whose bench takes each cell's shrink pass by pass down to the death width.
   * - V2
     - A shrink that rises evenly by 20% from the widest pass to 1 ns passes a 25% flatness rule, yet the 3.8 ns pulse at ff_hot then reads 4.2% off.
     - serious
     - Flatness is held within 10% in CI, and the core's own ratio error is recorded outside CI at 3.8, 8 and 11.5 ns.
     - project row shrink_flatness, the core ratio record (make core-ratio), and the ratio_error row.
   * - V3
     - A residual taken from the death width hides the tail that K0 must cancel, 403 ps at tt and 125 C in the first cut.
     - serious
     - K0 and its residual come from the intercept of the straight part of the conversion, 5 ns less the cells passed times the first pass's shrink, as the shrink bench already computes.
     - project row k0_residual and the core ratio record.
   * - V4
     - Gates at 0.2 LSB, mismatch at 0.2 and tap loads at 0.05 leave nothing for the faster shrink of narrow pulses, and the bins at 1 to 1.5 ns reach 0.79 LSB.
     - serious
     - Gates within 0.1 LSB and a width line of 0.1 LSB, which is the 10% flatness.
     - project rows gates_lsb and shrink_flatness, then the dnl row.
   * - V5
     - With R at most 80 the slowest corner needs about 23 ps of shrink, and a cell whose shrink does not track its delay cannot meet both ends.
     - serious
     - None in the budgets. The 12 ps floor is an aim and the row stays at 8 ps. The shrink must track the cell delay so that R stays nearly constant over the corners.
     - project row cell_ratio and the shrink_per_cell row, at the crossings too.
   * - G1
     - active_current leaves out the sequencer, which runs in d_cosim and draws nothing from the bench's supply, although its 48 flip-flops clocked at 125 MHz draw about 180 uA by the kit's Liberty, so the 469 uA measured would be about 650 uA.
     - serious
     - The sequencer's current is to be measured on its routed netlist in transistors and added to active_current, with its clock gated behind the static gate.
     - measured on the routed netlist in transistors by make sequencer-current, outside CI (E2). active_current's row still leaves it out, which signoff/pending lists as sequencer-current.
   * - G2
     - model_agreement placed trip with an ideal source and gave the model the width measured in that run, so the model's front end was never checked, and its reference code differed from the macro's by 1 to 4 LSB.
     - serious
     - The transistor side becomes one run of the whole analog chain from enable, driven at the sequencer's cycles, and the model converts its own front-end width.
     - The reference codes of the macro and of the bench differed because the macro ran at a 100 ps largest step. At 20 ps it read the bench's 365 and 414 at tt and ff_hot (design notes). The model's codes were 2 and 3 LSB high in the last pass at ss_cold and ff_hot, because a cell's shrink below its narrowest characterised width did not follow the runaway; it now follows the pooled runaway of all cells, and the bench reads within 1 LSB at every corner (design notes). The whole-chain transistor side is not built. Listed in signoff/pending as model-revision, with the figures of an attempt (design notes).
   * - G3
     - The model characterised the core at 1.2 V at every corner while the readings are taken at 1.14, 1.2 and 1.26 V.
     - serious
     - The core is characterised at the supply of each reading.
     - not built. Listed in signoff/pending as model-revision.
   * - G4
     - tap16 drives both the nor2 that resets johnson8 and the pass flip-flop's clock, so a runt that one takes and the other does not gives a valid code 15 LSB off.
     - serious
     - johnson8 from the pass parity stored at A8 against the pass flip-flop, so that one flip-flop decides B8, and busy taken at B7.
     - rows b8_runt and b8_runt_sweep of signoff/sensor.toml (benches/runt.sp, 45 runts of rising top at B8 at every corner).
   * - G5
     - The trim points (0 and 100 C) and the host constant rest on interpolation of the core between -40, 42.5 and 125 C.
     - serious
     - The core is characterised at 0 and 100 C as well, with no more than 42 C between characterised temperatures.
     - not built. Listed in signoff/pending as model-revision.
   * - W1
     - At 125 C a degree moves the pulse by about 11 ps, so 15 to 28 ps of shrink gives 1.0 to 2.0 C of quantisation against a 1.0 C line, and the core's jitter had no line.
     - serious
     - The shrink is aimed at 12 to 20 ps at 125 C, and the budget carries 5 ps of core jitter beside 3 ps from the front end.
     - row temp_error, whose bench prints quantisation and jitter apart. The core's and the front end's jitter are not yet printed apart.
   * - W2
     - Every conversion ends where the pulse dies, so each code's bin is the shrink plus the difference of adjacent cells' death widths, and a rough 50 ps of scatter is 2 LSB.
     - serious
     - None in the design. The dnl row near its limit is where three recorded attempts may show it out of reach.
     - row dnl, whose bench takes each sample's near-death shrink from a circulated pulse.
   * - W3
     - A fast core matched to 8% a code needs about 28 pJ a pass, about 970 uA, and the sequencer's budget was already taken by its flip-flops.
     - serious
     - The fast core is dropped, and the sequencer is budgeted at 60 uA.
     - the core keeps sixteen slow cells. The sequencer's current is listed in signoff/pending as sequencer-current.
   * - W4
     - A comparator tail switched at the ramp's release kicks about 2 fC into the ramp, and one lowered at the trip can undo the trip and let a second pulse in.
     - serious
     - Any switch of the tail comes two cycles before the release and goes only after the pulse former has taken the trip.
     - row ramp_start. The comparator's tail is not switched today, so no such case exists yet.
   * - W5
     - The seven macro runs and a fast core's model benches could not fit 200 CPU minutes on two cores.
     - serious
     - The core keeps sixteen slow cells, the macro run is capped at 25 CPU minutes and the model's benches are to be cut to one short characterisation a point. CI is budgeted at 180 CPU minutes.
     - the CI log and the README's table of run times. The Johnson chain's seven flip-flops became latches of ten devices, and the model's tail was mended; in the clean-clone CI runs of commits 17a7ba0 and 006dec2 the nine macro transients took 171 and 94.8 CPU minutes, the model's three benches 202 and 102, and the whole run 462 and 258 CPU minutes and 71.1 and 41.2 minutes of wall time, so the wall time is met (design notes). Not met, and listed in signoff/pending as ci-budget.
   * - H1
     - The runt bench drove taps 1 to 15 from ideal sources and tap16 from a buf_1 into 15 fF, a tenth of loop_and's input, so with one flip-flop deciding B8 every runt read 15 or 16 and the row could not fail. A run that stopped early kept its earlier figures, and the runts' peaks were not judged.
     - serious
     - The bench sends single passes through the macro's tdc on the extracted core, so B8 makes the runts and loop_and loads them, sweeps ten runts with run high across the pass flip-flop's threshold, sets a sentinel before each measurement, checks that each window's end was reached, judges how far the peaks reach on both sides of the threshold, runs at a 20 ps step and at both temperature ends of each corner.
     - rows b8_runt, b8_runt_sweep and b8_runt_margin (benches/runt.sp, benches/runt.py, tests/test_runt.py). With the former two-gate decision applied to a copy (tests/faults/b8_two_gates.patch) the bench read 15.5 LSB at four of its six points, outside CI (design notes).
   * - H2
     - The pooled runaway of the later passes was applied to first passes too, below the 5 ns single pass, so the 4.7 and 3.8 ns readings at 125 C and dnl's inputs of 1 to 5 ns took their first pass from cells that had not rested, and the rule had been chosen with the agreement codes in view.
     - serious
     - The pooled runaway applies only below a later-pass table's narrowest point, a 3.5 ns single pass characterises the first pass below the narrowest reading, and a first-pass table below its range follows its own two narrowest points.
     - tests/test_model.py, the agreement bench (row model_agreement), and make agreement-record at 4.2 and 9.6 ns, widths not used to choose the rule (outside CI, README). dnl's inputs under 2.5 ns have no first-pass runaway, which signoff/pending says under dnl.
   * - H3
     - function_typical was met at the former 100 ps step and stood in the pending list, so CI no longer failed on it although a met row must fail CI when missed.
     - serious
     - The finer step reads the truth: the typical reading is 364 / 307 (2.12%) at 20 ps and 365 / 308 (2.15%) at 10 ps on the latch netlist, so the design misses and not the bench. The row stays listed only until the cell without memory lands, which must meet it, and no later landing may list it.
     - row function_typical, and the 10 ps run recorded in the design notes.
   * - H4
     - The run-time table listed a log without a CPU figure as unread, left it out of the sum and exited 0, and the cputime alias fell back to its parent's figure when its process was not ngspice.
     - serious
     - doc/run_times.py fails on a missing or garbled figure or a run folder without a log, except the logic bench, which runs no simulation, and prints its total against 180 CPU minutes. The alias looks for ngspice in its parent and grandparent and otherwise prints an error and no figure.
     - tests/test_run_times.py, and the table at the end of make check, which failed the clean-clone CI run of commit 00407b0 on two dnl runs without a CPU figure (design notes).
   * - H5
     - The specification asks for a chain of D flip-flops for the Johnson code, while bits 1 to 7 are set-reset latches, and the change was not recorded as a departure. Several documents still named the loop level at B8.
     - minor
     - The README and the datasheet record the departure, its reason (ten devices in place of 32 a tap) and why the code after the pulse has died is the same (set at A_i, cleared at B_i, the clear released last). The loop level is named at B7.
     - reading the README, the datasheet and this table.
   * - E1
     - A reading at tt and 27 C takes 394.8 pC in the analog macro, of which the core takes 329.9 pC (640.7 fC a cell transit over 515 transits), the comparator 20.3, the ramp 15.5 (14.4 while held in reset), the taps 11.6, the bias 8.5, the pulse former 5.5 and the clock gate 3.3.
     - serious
     - The core's charge a transit is budgeted at 560 fC and the comparator, ramp and bias at 30 pC. Switching the ramp's mirror off while the ramp is held in reset kicked the bias and moved the pulse unless it turned on 300 ns before the release, where it saves about 3 pC, so it was not taken (design notes).
     - the macro bench, which prints each block's charge from en to valid with their sum and the supply's, and make check, which prints them.
   * - E2
     - The routed sequencer drew 428.7 uA in transistors from en to valid, about as much as the analog macro, because the Johnson inputs reached the decode while a pulse circulated and 51 flip-flops and their clock tree ran at 125 MHz; bit 3 of both code latches was high from the release of reset until each was loaded.
     - serious
     - The sequencer steps on a halved clock, with the bias wait and drain on a ripple down counter, the deadline on a ripple counter that runs only with run, and the passes above the first on a ripple chain of the pass flip-flop; the control registers, the synchronisers and each code register are clocked through or gates only where they can change, and the Johnson code and pass count reach the decode only after the loop has been idle for three slow cycles. The code registers are flip-flops clocked once, on the slow edge that ends their load, so each holds zero until it is loaded.
     - make sequencer-current, outside CI: 194.9 uA from en to valid at tt and 27 C (74.7 uA in the drain, 216.3 and 201.3 uA in the conversions) and 70.9 nA with en low, against the 60 uA budget, because synthesis built the Johnson popcount from the raw inputs and gated only its result; capture registers clocked by read were tried and did not close sign-off timing (design notes), and signoff/pending lists the figure as sequencer-current. The testbench checks each code before valid on the RTL and on the routed netlist (logic and flow benches). active_current's row still reads the macro bench, where the sequencer draws nothing, which signoff/pending lists as sequencer-current.
   * - D1
     - The documents counted active_current met without the sequencer, called the ratio met at ff_hot and -40 C, two LSB from its limit, and gave two deadlines and stale wake times.
     - minor
     - Corrected in the README and datasheet.
     - reading both.
   * - D2
     - At ss, 1.26 V and -40 C the cells shrink 6.4 to 9.5 ps, so the ramp conversion runs past 2 us and no reading comes.
     - serious
     - None yet, after six cell attempts (design notes). The fifth and sixth give a reading there, but they take the ratio error at ff_hot and 125 C to 11.66 and 8.13%, so they did not land.
     - crossings rows reading_valid_ss_high, wake_time_ss_high and cell_ratio_ss_high.
