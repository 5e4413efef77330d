Design notes
============

Each entry is a failure met while designing, with its cause and its fix. Figures are from schematic simulation at the corner named.

Bias
----

Start-up stalled at a low current
   The node that kicks the loop reached only 0.29 V, because the NMOS that sensed vbn conducted as much as the weak pull-up at the stuck point. The loop is now sensed with a PMOS copy of vbp into a weak NMOS, and the kick is a NOR of that node and the inverted enable, so it swings rail to rail.

Cascodes blocked start-up
   The NMOS cascode gate depends on the loop, and the PMOS cascode gate floats near vdd minus a threshold at zero current. The kick now pulls both vbp and the PMOS cascode gate low, and the NMOS cascode gate follows vbp.

Start-up branch stayed half on
   A 0.3u/20u pull-down held the sense node at 0.73 V, so the kick sat at 0.1 V at 1.26 V and the two branch currents differed by 25%. A 0.15u/40u pull-down lets the sense node reach about vdd minus 60 mV at tt.

Bias current moved 0.6% over supply
   M2 ran at a drain voltage of 0.09 V, close to the linear region. The NMOS cascode gate was raised (its diode at w/l of 1/8) and the cascode made 2 um long, which brought the movement to about 0.2%. The rest comes from the cascode's drain following vdd and is still open.

Pulse-shrinking cell and loop
-----------------------------

Shrink followed temperature
   With hysteresis on the NMOS side and a short buffer, the shrink went from -13 ps at -40 C to +69 ps at 125 C at tt, because the Schmitt stage's and the buffer's edge skews moved the same way over temperature. The feedback devices are now weak (l=8u), so the hysteresis is almost nil and the shrink comes from the balance of the rising and falling edges. The buffer lengths match the stack (0.39u and 0.62u), and W2, W4, W7 and W8 were solved on a six-cell chain at -40 and 125 C together.

Narrow pulses shrink faster (open)
   On the chain at tt and 27 C a 3 ns pulse loses 25 ps a cell, a 1.8 ns pulse 55 ps and a 1.4 ns pulse about 95 ps. The node between M1 and M2 recovers only through the weak M3 during the pulse, and likewise the node between M4 and M5 through M6. The pulse therefore dies at 0.7 to 2.9 ns over the corners, and the K0 residual misses 60 ps at most corners. Stronger, short feedback devices or less capacitance on those two nodes, followed by a new temperature solve, are the expected fix.

Short feedback devices did not settle the stack (attempt 1 of the corner round)
   M3 and M6 at 0.3 to 0.5 um wide and 0.13 to 0.5 um long, with M2 and M4 shortened, moved the shrink from 4.8 ps at tt and 27 C to -30 ps at ss and 125 C, or to 92 ps with the smaller M2 and M4, and a 2 ns pulse still shrank up to 20 ps more than a 5 ns one. p1 settles as the tail of a source follower (0.37, 0.45 and 0.69 V before the trailing edge for 5, 3 and 2 ns pulses at ss and 125 C), and the edges of a 1.2 to 1.6 ns cell are about 1 ns long, so a narrow pulse turns triangular. The l=8u feedback devices were kept.

Balanced n and p parts at one point (attempt 2)
   A Newton solve of the Schmitt stage's and the buffer's n and p edge differences (9 and 10 ps) at tt and 27 C with short feedback gave 18.6 ps there and R of 58.6, but -68 to +56 ps over the corners and crossings. With short feedback the term of slow input edges times the threshold offset dominates, and it follows the threshold voltage rather than the delay.

One move against the n/p skew (attempt 3)
   Scaling M1 and M2 by 0.8, M7 by 1.07, M8 by 1.15 and M4 and M5 by 0.88 removed the skew at -40 C (14.1 ps at sf, 13.1 ps at fs) but gave 56.9 ps at tt and 125 C against 14.3 ps cold, so R fell from 57 to 23. Taking 55% of the move with a temperature trim brought the cold skew back (7.2 ps at sf and -40 C, R of 118). The shrink moves about 4 ps for 1% of any stack or buffer width, which broke two least-squares searches. The cell kept 30% of the move with a trim that lowers the hot shrink (M1 16.76u, M2 15.47u, M4 4.56u, M5 6.85u, M7 8.19u, M8 2.85u). On the schematic it reads 11.4 to 28.0 ps at the three corners with R of 38 to 67, but sf at -40 C gives 7.81 ps in A1 and R of 81.4, and fs at 125 C gives 32.95 ps. Both crossings cannot be met together with the n/p skew that is left.

Flatness down to 1 ns out of reach with two stages a cell
   A loop of at least 13 ns at ff and -40 C needs about 0.75 ns a cell, which becomes about 1.55 ns at ss and 125 C. Two stages of that delay have edges too slow for a 1 to 2 ns pulse to settle, as the design review foresaw, so the shrink of the last passes rises at every corner.

Sizes from the schematic did not hold on the extraction
   The cell sized on the schematic read 25.7 to 52.8 ps on the extracted core over the three corners, against 11.4 to 28.0 ps on the schematic. The cell was sized again with every wide device at the drawn finger count (ng of 4 for M1 and M2, 2 for M4 and M5, 3 for M7), judged only on the extraction. M8 sets the level of the shrink (about 4.6 ps cold and 8 ps hot for 1% of its width) and M7 against it the temperature slope (about -4.1 and -5.5 ps for 1%). loop_or's M8 is 2% wider than the cell's, so that A1 reads like its neighbours.

Longer input devices for the loop (attempt 1 of the extraction round)
   M1 at 17.96/0.60 and M5 at 7.42/1.70 in every cell and gate slowed the sixteen cells by 7%, enough for a 13.5 ns loop at ff_hot and -40 C, but the shrink fell to 9.4 to 14.1 ps cold and -1.2 to 4.3 ps hot. The longer devices move the thresholds with temperature, and M7 and M8 cannot restore both ends, so the change was dropped and the loop stays at 12.64 ns there.

Loop delay from loop_and alone (attempt 2 of the extraction round)
   Halving loop_and's buffer (M7 4.40/0.39, M8 1.43/0.62) lengthened the loop only to 12.95 ns at ff_hot and -40 C, and moved gates_lsb from -0.11 to +1.84. The return wire's 45.7 fF makes the buffer's imbalance count double, so the change was dropped.

Shrink bench step too coarse
   With a 100 ps step the shrink bench read the worst cell at ss_cold and 125 C as 30.43 ps, while the one-pass bench at a 20 ps step read 28.94 ps for the same cell and layout. The first-pass edges of neighbouring cells were placed within about 1.5 ps only. Both benches now run at a 20 ps step, and K0 was set from that run (w0_ps of 1640.5 over 21.0 ps at tt and 27 C, K0 of 78).

Loop too fast at ff and -40 C
   The first sizing gave 0.655 ns a cell at ff, 1.26 V and -40 C, so sixteen cells made only about 10.5 ns, under the 13 ns that the widest pulse needs. Every W and L was scaled by 1.12, which made the cells about 1.25 times slower, and the sizes were solved again.

First cell reads a low shrink
   A1 follows loop_or, whose output edges differ from a cell's, so A1 reads 20.3 ps against 23.6 to 24.4 ps for the other cells at tt and 27 C, and 7.3 ps at ss_cold and -40 C, under the 8 ps minimum. The loop gates' own buffers are not trimmed yet.

Runt at B8 read 15 LSB off
   tap16 drove both the nor2 that reset johnson8 and the pass flip-flop's clock, so a runt that one of them took and the other did not read 16m in place of 16m + 15 or 16(m + 1). The runt bench (benches/runt.sp) drives 45 runts of tops rising by 5% into tap16 of the tap flip-flops after a pass through A1 to B7. On the old netlist it read the worst code 15.5 LSB from the true reading between cells 15 and 16 at tt, ss_cold and ff_hot, over about 15 ps of runt top at tt and 27 C (runt peaks of 1.00 to 1.03 V), where the nor2 reset johnson8 and the pass flip-flop did not toggle. johnson8 now comes from a flip-flop clocked at A8 that stores the inverted pass parity, through an xor2 with the pass flip-flop, and busy is taken at B7. The same bench then reads 0.5 LSB from the true reading (15 or 16) at every corner, with 20, 13 and 27 of the 45 runts toggling the pass flip-flop at tt, ss_cold and ff_hot (signoff sim of the runt bench, kit cell netlists, on the commit of the fix).

Equal load at B8 moved the reading at ff_hot and -40 C
   With the runt fix, tap16 carries the pass flip-flop's clock pin alone, one gate like every other tap, where it carried a nor2 input as well. B8 then shrinks a little less, and the readings move by up to 2 LSB: code_ref / code_temp 580 / 512 in place of 579 / 510 at ff_hot and -40 C, where the ratio error goes from 1.79 to 2.02%, 317 / 188 in place of 318 / 189 at tt and 125 C (0.92 to 0.71%), and 462 / 494 and 465 / 590 in place of 462 / 493 and 463 / 590 at tt and ss_cold at -40 C. The reading at tt and 27 C is unchanged (364 / 306, 1.80%), and so is K0 by its rule (w0_ps 1647.1 over a mean first-pass shrink of 20.96 ps at tt and 27 C, 78.6). K0 = 76 would bring ff_hot and -40 C back to 1.97% but takes ff_hot and 125 C from 4.18 to 4.75%, and a K0 picked from the readings is not the rule, so K0 stays 78 and the ratio error stays listed. model_agreement reads 1 / 1 LSB at tt and 1 / 2 LSB at ss_cold and ff_hot, in place of 1 LSB everywhere (signoff sim of the macro and agreement benches outside CI on the commit of the fix, extracted core with merged fingers). These readings are of the macro's former 100 ps step (below).

Runt bench could not fail
   The runt bench drove taps 1 to 15 from ideal sources into kit buffers and tap16 from a buf_1 into 15 fF, where loop_and's input pair is about ten times that, so with one flip-flop deciding B8 every runt read 15 or 16 and the row held by construction. A run that stopped early kept its earlier measurements. The bench now sends single passes through the macro's own tdc, so that the extracted B8 cell makes each runt and loop_and and its wire load it. It searches the entry width at which tap16 peaks at half the supply, then sweeps ten runts with run high across the pass flip-flop's threshold, bisecting on whether it toggles, and benches/runt.py judges each reading, the number that toggled and how far the runt peaks reach on both sides of the threshold (b8_runt_margin). A sentinel before each measurement and a check that each window's end was reached stop the figures where a run ends early.

   Building it, one transient a width cost about 25 s of CPU, so the passes now run in one transient with stop, alter and resume between them. The window in which tap16 goes from a small runt to the rail is only 40 to 70 ps of entry width wide and lies between about 1.25 ns (ff_hot, -40 C) and 2.55 ns (ss_cold, 125 C), so it is searched in every run, and only passes with run high count, because run low moves it. A pass that overshot came round again and spoiled the next one, so run drops for one loop after any pass that returns to A1. ngspice's continue inside a nested while restarted the outer loop and printed one pass ten times, so the script also rejects repeated passes. A toggling flip-flop lifts tap16's own peak (0.675 to 0.797 V at tt and -40 C), so the sweep brackets the threshold in width, not in height.

   On the present netlist the bench reads 0.5 LSB at every corner and both temperature ends, with 8 / 7, 5 / 3 and 7 / 8 of ten runts toggling and margins of 18.3 to 37.5% of the supply, at 2.6 to 3.0 CPU minutes a run (signoff sim at tt, ss_cold and ff_hot outside CI on commit fcd2132). With the former two-gate decision applied to a copy (tests/faults/b8_two_gates.patch) it read 15.5 LSB (readings of 31) at tt and 125 C, ss_cold at both ends and ff_hot and 125 C, where the flip-flop toggled and the nor2 did not reset johnson8, and 0.5 LSB at tt and ff_hot at -40 C, where tap16's peak jumps across the band between the two gates' thresholds as the flip-flop starts to toggle.

Holding devices took part of the shrink (open)
   NMOS and PMOS holders of 1.0/0.15 um on p1 and n1, gated by the input, removed the memory (the second pass of a 5 ns pulse within 0.05 ps of the first on a six-cell schematic chain at every corner), but with the former sizes the hot shrink fell to 7.85 ps at tt, 1.41 ps at ff_hot and -4.0 ps at sf, all at 125 C. Re-centring with M7 at 10.08 um and M8 at 3.33 um gave 8.08 to 29.84 ps on the schematic, and on the drawn core M8 at 3.36 um gave 12.5 to 27.8 ps with ratio_r of 41 to 68. That cell read the typical reading to 0.04% (code_ref 361, code_temp 298 for 6.607 ns), but drew 522.9 uA from en to valid at tt and 27 C against the 500 uA limit. Holders of 0.5 and 0.3 um moved the charge of one pass by only 0.8% and 1.0%, so the current comes from the wider buffer that the holders need to keep the hot shrink. The holders are left out until a cell keeps its hot shrink with a lighter buffer (signoff sim outside CI, extracted core with merged fingers).

Rest before the first pass sets its shrink
   The shrink benches ramp the supply from zero and send the pulse 30 ns later, so the cells' stack nodes have drifted for only about 28 ns. The one-pass bench at tt and -40 C, started instead from the operating point (source stepping converges with the loop open), where the stack nodes have settled completely, read a mean shrink of 17.86 ps in place of 16.36 ps (+9.2%), every cell 1.3 to 1.8 ps higher. At 125 C the stack nodes leak faster and have nearly settled after 28 ns: ss_cold read 28.16 in place of 27.77 ps (every cell 0.02 to 0.57 ps higher, at most 29.35 ps) and ff_hot 14.34 in place of 14.89 ps (0.24 to 1.15 ps lower). These are the one-pass bench's decks, edited outside CI at commit 0754c6b, on the extracted core finger by finger. In a reading the reference pulse comes after some 500 ns of rest, so the macro's first passes are closer to the settled case than the benches' are. Starting the benches and the model's runs from the operating point would also save their 30 ns of settling, but it was tried only at these three points, and the benches keep their 30 ns until the cell has no memory and the operating point is shown to converge at every corner and sample.

Charge of a pass with holding devices (open)
   A sizing round on the six-cell chain bench (schematic with the drawn wire in C1 and C2, 13.6 and 13.1 fF, signoff sim outside the project's main line) gave the six cells their own supply and integrated its charge over one pass. The present cell takes 600.3 fC a pass at tt and 27 C and the re-centred holder cell 652.9 fC. About 62% of a pass goes through the buffer's lead into the next cell's input devices (27 um2 of gate in the holder cell, 20 um2 of it in M1 and M5), and the holder cell's extra 53 fC are mostly the recharge of n1 and p1 through the holders, which follows those nodes' capacitance and not the holders' width. A cell with every width at 0.648 and every length at 1.08 of the holder cell's (M3 and M6 at 0.65/3 um, M11 0.485 um, M7 6.585 um) took 448.9 fC (74.8%), with memory within 0.07 ps at every point, 9.75 to 18.54 ps from cell 2 to 6 at tt, ss_cold and ff_hot at both temperature ends, and 752 ps a cell at ff_hot and -40 C. Cell 1 read 20.55 and 20.82 ps at tt and ss_cold at 125 C, ratio_r spanned 50.8 to 101.7 (-33% and +34% of its mean), the loop gates were not re-sized for it (gates_ps -22.5 to -64.4 ps on the loop bench), and one cell's shrink sigma grew from 5.02 to 5.41 ps over 8 samples at tt. Eleven other attempts are recorded with that round. The cell has not been drawn or extracted, so it is not taken in.

Folded drawing with equal taps (open)
   A layout script with every device at a fixed position and line B running back under line A gave taps of 14.6 to 15.2 fF in place of 13 fF with 42 and 46 fF on tap8 and the return wire, zero DRC errors and an LVS match. On it the cell without holders read 11.7 to 28.2 ps over the three corners, within 2.3 ps over the sixteen cells of a point, with ratio_r of 46 to 76 and gates_lsb of -1.28 to +0.26. In a clean-clone run of that branch (commit 480712f, not landed) the seven readings gave ratio errors of 0.62 to 4.40% with K0 of 77 from the shrink bench, 2.19% of it at tt and 27 C, and model_agreement read 4 LSB on code_temp at ss_cold and ff_hot against 2, where the present drawing reads 1 LSB. No K0 met 2% at every point, because the cell's memory makes a wide pulse shrink 24.5 ps a cell where a 5 ns pulse shrinks 20.9 ps, and the cause of the model's 4 LSB was not traced, so the drawing did not land. On the same branch the stock flow aborted in timing-driven global placement (signal 6 in the resizer's slack pass) for two values of K0, and wirelength-driven placement (GPL_TIMING_DRIVEN = 0) went through with 0.212 ns of setup slack.

No reading at slow process, 1.26 V and -40 C (open)
   The corners pair slow transistors with 1.14 V only, where the shrink is largest. At ss, 1.26 V and -40 C with wcs passives the one-pass bench reads 6.37 to 9.52 ps (mean 7.62 ps) on the extracted core, against 16.2 to 21.0 ps at 1.14 V, and on the shrink bench the pulse still circulates after 600 ns with ratio_r 103.9. The macro reads code_ref 1072 and gives no valid code pair by 2060 ns after en, so the reading is lost (signoff sim of the crossings' shrink and macro benches at ss_high outside CI, 7 and 57 CPU minutes, extracted core with merged fingers). Split into its stages on the extracted core, the Schmitt stage's two edges scale by 0.860 and 0.856 from 1.14 to 1.26 V there, while the buffer's rising edge (M7) speeds up by 15.3% and its falling edge (M8, l=0.62u) by 12.8%. The buffer's skew falls from 62.7 to 44.3 ps, which takes about 9 ps from the shrink. Six attempts on the extracted core, each run with the one-pass bench at the twelve crossings of tt, ss and ff with 1.14 and 1.26 V and -40 and 125 C and at sf and fs, did not close it.

   * Attempt 1, the Schmitt stage re-centred (M1 l=0.57u, M2 16.6u, M4 4.46u, M5 6.97/1.5u, M3 l=8.8u, M6 l=6.8u, M8 2.925u, the same stage in both loop gates). The fault point read 9.73 to 13.13 ps with ratio_r 70.7, but A8 read 30.72 ps at fs and -40 C and the loop at ff, 1.26 V and -40 C fell to 12.61 ns. No Schmitt step moved the buffer's supply term, so the stage can only trade shrink between corners. On the macro bench at ss_high this cell read code_ref 728 and code_temp 916, valid 1714 ns after en with error low (K0 kept at 78, 33 CPU minutes).
   * Attempt 2, a longer M8 (M7 9.96/0.39u, M8 3.69/0.75u), so that the falling edge gains as much with supply as the rising one. Inner cells read 10.1 to 10.4 ps at the fault point with ratio_r 74.0, but ss, 1.14 V and 125 C rose to 31.9 ps and ff, 1.26 V and -40 C fell to 7.5 ps, with 2.9% more gate area. M8's width moves all three points the same way.
   * Attempt 3, hysteresis from stronger feedback (M3 and M6 1.8/4.44u, the buffers 5% narrower, the same in both loop gates). The fault point read 15.23 to 18.20 ps with ratio_r 48.9 and the loop at ff, 1.26 V and -40 C grew to 12.85 ns, but tt, ss and ff at 1.14 V and fs, all at -40 C, read up to 31.8 to 37.5 ps, and ss, 1.14 V and 125 C 31.55 ps. The feedback adds shrink at every cold point, not only at 1.26 V. On the macro bench at ss_high this cell read 522 / 658, valid 1314 ns after en (26 CPU minutes).
   * Attempt 4, attempt 1's Schmitt stage with a longer buffer (M7 9.44/0.39u, M8 3.53/0.75u, M6 l=6.6u, M3 as before, the gates' M8 at the same length and ratio). The fault point read 14.47 to 17.45 ps with ratio_r 50.5, and every -40 C point stayed within 30 ps (29.12 ps at most), but five of the eight 125 C points fell under 8 ps, down to -0.05 ps in A8 at ff, 1.26 V and 125 C, and the loop at ff, 1.26 V and -40 C fell to 12.54 ns. The longer M8 takes the shrink away at fast NMOS and high temperature.
   * Attempt 5, attempt 1 trimmed (M1 16.31/0.57u, M4 4.31u, M3 l=9.3u, the same in both loop gates, W*L of the cell 48.20 um2 against 48.21 um2). Every cell at the sixteen points read within 8 to 30 ps on the merged extraction, with A8 at fs and -40 C at 29.00 ps and B8 at ss, 1.14 V and 125 C at 29.86 ps, the loop at ff, 1.26 V and -40 C was 12.64 ns, and ratio_r at sf and -40 C fell from 80.3 to 61.9. The fault point lost part of attempt 1's gain (9.35 to 12.65 ps, ratio_r 74.2), and at tt and 27 C the offset rule gives K0 = 70 (w0_ps 1566.4 over 22.30 ps) in place of 78. With K0 = 70 in the sequencer and the model, `make check` was run on it in a scratch clone of commit 7da756f; the macro, shrink and tdc_core figures below come from that run, whose model benches were stopped unfinished once the macro's rows were known. At ss_high the macro read 749 / 943, valid 1778 ns after en with error low (42 CPU minutes), and at tt and 27 C 348 / 293, a ratio error of 1.94%, which meets function_typical. It did not land, because it breaks met rows and worsens the ratio error. At ff_hot and 125 C the ratio error rose from 3.81 to 11.66% (470 / 196), ratio_r from 74.8 to 82.3 (over cell_ratio's 80) and shrink_flatness from 266 to 319%, because the hot, fast cells shrink only 9.02 to 14.37 ps on their first pass, so the 8 ns pulse crosses 400 taps against 336 today, and the ideal offset there rises (below). At tt and 125 C the ratio error rose from 1.11 to 3.59%. It fell at ss_cold and -40 C (3.88 to 2.97%) and at ff_hot and -40 C (1.79 to 1.43%). The tdc_core configuration, finger by finger, read B8 at ss_cold and 125 C at 30.08 ps, over shrink_per_cell's 30 ps, and its planted cell fault no longer applied to the new schematic. DRC and LVS passed. The core took 664.4 fC a cell transit at tt and 27 C against 640.6 fC today, with both over the 560 fC budget. Wake times were 1026 / 914 ns at tt, 1186 / 898 ns at ss_cold and 1042 / 1026 ns at ff_hot (-40 / 125 C). A trim with M3 at 9.0u (one-pass bench and the tdc_core bench, in separate scratch clones, not that run) took B8 at ss_cold and 125 C to 29.38 ps, with A8 at 29.04 ps at fs and -40 C, 8.92 ps at sf and 125 C and 8.80 ps at ff_hot and 125 C, and the fault point at 9.23 to 12.57 ps. That trim lowers the hot, fast shrink further, so it cannot mend the ratio error at ff_hot and 125 C. One more grid step of M4 (2.17 um a finger instead of 2.15 um) took ff_hot and 125 C to 7.29 ps and the fault point to a mean of 9.38 ps.

   * Attempt 6, a linear fit from attempt 5. The one-pass bench was run at seven points (ss, 1.26 V, -40 C; ff, 1.26 V, at -40 and 125 C; ss, 1.14 V, 125 C; fs, -40 C; tt, 1.14 V, -40 C; sf, 125 C) with each of ten sizes stepped once from attempt 5. A random search over the resulting linear model, four sizes at a time, kept every cell of the model within 9 to 29.4 ps (29.2 ps at ss, 1.14 V and 125 C), ff, 1.26 V and 125 C at a mean of at least 14.8 ps and the gate area no more than 0.2 um2 above attempt 5's, and it chose M3 l=8.4u, M5 6.78/1.41u and the buffers' M8 0.025u wider (2.95u, loop_or 3.01u, loop_and 2.88u). Built and extracted, the cell read within 9.84 to 29.28 ps at all sixteen points, with the fault point at 10.14 to 13.33 ps (mean 11.39) and ff, 1.26 V and 125 C at a mean of 14.29 ps, where the model had predicted 11.89 and at least 14.8. A second fit (M2 16.88u, M3 l=8.55u, M5 6.78/1.42u) put A8 at fs and -40 C at 30.26 ps and B8 at ss, 1.14 V and 125 C at 30.23 ps, so it was not taken further. Finger by finger, the highest cell at ss_cold and 125 C read 28.34 ps. ratio_r at ff_hot and 125 C was 74.7, with shrink_flatness 130%. The offset rule gives K0 = 68 (w0_ps 1520.7 over 22.30 ps at tt and 27 C). With that K0 the macro reads the typical reading at 2.13% (345 / 291). The ratio error is 8.13% at ff_hot and 125 C, 3.69% at ss_cold and -40 C, 2.26% at tt and 125 C, 2.14% at ss_cold and 125 C, 1.44% at ff_hot and -40 C and 1.16% at tt and -40 C, worse than today's except at ss_cold and -40 C and at ff_hot and -40 C. The wake time is at most 1154 ns at the six locked points, and the core takes 646.7 fC a cell transit at tt and 27 C. At ss_high it read 687 / 855 with K0 = 68, valid 1602 ns after en with error low (33 CPU minutes). It did not land, because the ratio error is worse. (signoff sim of the one-pass, shrink and macro benches in scratch clones of commit 7da756f outside the project's main line, extracted core with merged fingers, the macro with K0 = 70 and its codes read back with 68. The round took 13 builds and about 100 one-pass runs of about one CPU minute each.)

   The ideal offset of each reading, the K0 that would make code_temp/code_ref equal W/8 ns, shows why. For today's cell (codes of the clean-clone CI run of commit cc51834) it is 4 at ss_cold and -40 C, 11 at ff_hot and -40 C, 31 and 73 at tt at -40 and 125 C, 41 at tt and 27 C, 77 at ss_cold and 125 C and 92 at ff_hot and 125 C. K0 = 78 sits between the two ends, which miss by 3.88 and 3.81%. Attempt 5's cell spans 6 to 119 and attempt 6's 1 to 100, while the rule at tt and 27 C gives them 70 and 68. In both cells the ideal offset at ff_hot and 125 C rose above today's 92, while the rule at tt and 27 C fell below today's 78, so K0 lies farther from it. The spread of the ideal offset across corners comes from the cell's memory and runaway (design review H2 and V1). None of the sizings tried narrowed it, so the ratio error bounds every move of the shrink between corners.

   Attempts 1, 3, 5 and 6 give a valid reading at the fault point, and attempts 4, 5 and 6 hold every -40 C point within 8 to 30 ps. Attempts 1 to 4 each put another crossing outside 8 to 30 ps. Attempt 5 takes the hot, fast corner over cell_ratio and its ratio error to 11.66%, and attempt 6 takes that ratio error to 8.13%. The window is squeezed from two sides. On slow transistors at -40 C, attempt 5's cells shrink 1.9 times as much at 1.14 V as at 1.26 V (means of 20.36 and 10.68 ps), and the present cell's about 2.2 times. At 125 C attempt 5 shrinks 2.07 times as much at ss_cold as at ff_hot (means of 28.09 and 13.57 ps, finger by finger), against 1.86 times for the present cell. Attempt 5's mean of 10.68 ps at the fault point gave a valid reading at 1778 ns of the 2000 ns allowed. cell_ratio at ff_hot and 125 C needs about 14 ps there, since a cell there takes about 1.12 ns. A8 must also stay under 30 ps at fs and at 1.14 V, -40 C. The Schmitt stage and the buffer's lengths move shrink between those points, but no sizing tried holds all of them. A8's turn wire (42 fF) sits at those extremes, 4 to 7 ps above the other cells cold and 5 to 6 ps below them hot, which takes about 10 ps of the window (equal-taps). A buffer whose skew does not fall with supply is a change of topology, for example a current-limited buffer, and no such cell has been drawn. The present cell at ss, 1.2 V and -40 C reads 654 / 816, valid 1666 ns after en. The case stays listed with the present cell's figures (scratch runs outside the project's main line on the design of commit 86e188d, extracted core with merged fingers, 99, 92, 84, 28 and 57 CPU minutes of shrink benches for the first five attempts in turn, for attempt 5 the scratch `make check` above, whose eight macro runs took 171 CPU minutes, and for attempt 6 the runs given with it).

Drawn core
----------

N-well short of the tap ends (NW.e)
   The n-well ended exactly at the ends of the n-tap strip at each line end, so it did not enclose the tap by 0.24 um there (12 errors). The top cell extends the n-well 0.5 um past each line end.

Stacked via pads too small (M2.d, M3.d)
   Where a supply column meets its rail the stacked vias had pads of 0.06 um2 against the 0.144 um2 minimum (36 errors each). The pads are 0.4 by 0.4 um on metal2 and metal3, and every track is at least 0.8 um long.

Narrow fingers on the size sweep (M1.d, M1.b)
   With 0.3 um fingers a contact kept only 0.063 um2 of metal1, and a 0.21 um gate strip came 0.16 um from that metal. Metal1 on narrow contacts grows 0.1 um away from the gate, the strip is 0.16 um as the kit draws it, and fingers under 0.8 um keep the generator's centred via.

LVS of 313 nets against 78
   Tcl's expr turned the generator's "+25" via setting into 25, so the band-side vias were centred and the metal2 straps missed them. The script passes the setting on as a literal string.

Wire load of the first layout
   y carried 23 fF and each tap 15.8 fF. Placing the track bands between the device rows, the vias at the contact ends and the device order with the shortest weighted wiring brought them to 13.6 and 13.1 fF, and moved the tt, 125 C mean shrink from 46.6 to 40.0 ps.

Turn and return wires
   No cell is mirrored, so tap8 (A8 to B1) and the return wire run the whole line in the gap between the two lines, 42.1 and 45.3 fF against 13.1 fF on the other taps. At tt and -40 C A8 shrinks 35.4 ps against about 31.7 ps for its neighbours (first cut's sizes). This is left as drawn and shows in the spread of the sixteen cells.

Extracted shrink far above the schematic's
   With the first cut's sizes the extracted core read 25.3 to 45.8 ps against 16 to 25 ps on the schematic. Without any wiring the extracted transistors already read 29.2 ps at tt and -40 C against 18.5 ps, because the drawn fingers and the extracted device settings (pre_layout=0, shared junctions) are other devices than the schematic's single fingers. The cell is therefore sized with ng equal to the drawn fingers and judged on the extraction.

Ramp and comparator
-------------------

Comparator delay of 3.5 ns
   With a mirror load the first-stage output fell to 0 V before the crossing and had to slew about 0.4 V back. Diode loads with a bleed current and a push-pull output bring the delay to 0.96 ns at tt, which is still above the 0.5 ns budget.

Comparator tail out of headroom
   With 0.4 V on the inputs, a series enable switch left too little voltage across the tail. The tail gate is switched instead, by an NMOS pass from vbp and a PMOS pull-up.

Comparator delay, second round (open)
   A tail boost mirrored from the second-stage side while the ramp crosses gave 1.07 to 1.17 ns at ss_cold and -40 C, and raised the idle current from 18.2 to 22.0 uA there. It adds current only in the last 50 mV of the ramp, so it helps little. A second stage that idles at twice its mirror ratio times the bleed current gave 1.32 ns at ss_cold and -40 C and 38.1 uA at tt and 27 C, because the gate-drain capacitance of the 4 um mirror device is multiplied onto the first-stage output. Cross-coupled loads and cascodes made it slower (1.7 to 2.5 ns). The delay is set by the discharge of the second stage's 2.7 fF gate node over 0.6 V from a current that grows with overdrive, so it goes about as 1/sqrt(current times slope), and 0.5 ns would need about 130 uA at ss_cold and -40 C. The comparator is unchanged. Meeting delay, current and offset together needs a regenerative stage or offset trim.

Comparator offset of 18 mV
   The offset bench gave one sigma of 18.2 mV at -40 C and 19.0 mV at 125 C over 30 samples at tt. The input pair alone gives about 2.5 mV. The NMOS diode loads and mirrors (0.25 um2) and the PMOS mirror (0.1 um2) pass their mismatch to the input almost one to one, because the load's gm is about 0.9 of the input pair's. A 3 mV sigma needs some 25 to 60 times their area, which slows the first stage, so it is left open. The offset is a gain error of the pulse that a two-point trim removes where it holds over temperature.

Comparator offset by device pair (open)
   With mismatch left on one device pair at a time, the 30 seeds of the offset bench give the shares below at tt. They come from DC sweeps of the bench's circuit, which repeat its samples to within 0.01 mV. The input pair alone uses almost all of the 3 mV limit on these seeds, so about 0.6 mV is left for the rest of the comparator.

   ==========================  ==========  ==========
   Pair                        -40 C (mV)  125 C (mV)
   ==========================  ==========  ==========
   MIP, MIN                    2.88        2.93
   MDA, MDB                    8.40        8.45
   MNA, MNB                    8.94        9.19
   MPA, MPB                    4.57        5.22
   MBA, MBB                    0.27        0.31
   tail, switches and bias     0.18        0.23
   ==========================  ==========  ==========

Larger loads and mirrors (attempt 1 of the offset round)
   The input pair at 12u/0.5u, the diode loads and NMOS mirrors at 2u/2u and the PMOS mirror at 2u/1u gave 3.76 mV at -40 C and 3.57 mV at 125 C. The delay rose to 2.42 to 3.62 ns over the corners and the widest pulse to 13.14 ns at ss_cold and -40 C. The loads' share falls only as the square root of their gate area, while the time constant of d1 and d2 grows with it. The larger input pair also loads the ramp, which took 0.40 ns longer to reach vref at tt and at ss_cold, both at -40 C.

Resistor loads and a second pair (attempt 2 of the offset round)
   Loads of rppd (0.4u/40u) on the first stage and a PMOS pair with an NMOS mirror as the second stage, with tails of four and three times M3, divide the second stage's mismatch by the first stage's gain of 3 to 4. This gave 4.64 mV at -40 C and 2.50 mV at 125 C. The off-side d node starts from 0 V and settles through the load resistance, so the delay read 1.76 ns at ss_cold and -40 C and the widest pulse 11.17 ns. The second stage idles close to the output inverter's threshold, which moved the mean offset to -26.6 mV at -40 C and made the comparator trip 0.55 ns before the crossing at ff_hot and -40 C. The power-down current also rose to between 33 and 75 uA, and its cause was not traced.

   The comparator is unchanged. With diode loads, the share of the loads and mirrors times the time constant of d1 and d2 is set by the capacitance on those nodes, so 3 mV is out of reach at the present delay. A larger input pair also costs about 0.4 ns of the widest pulse, which only a faster ramp can win back. Offset trim or a latched stage remain. The figures of both attempts are from signoff sim of the offset bench (30 samples at tt) and of the frontend bench at tt, ss_cold and ff_hot on each attempt's netlist, outside CI, at commit 93390c0.

Widest pulse of 11.3 ns
   At ss_cold and -40 C the front end's pulse was 11.3 ns against the 10.5 ns budget. The ramp mirror was widened from 18 to 19.92 um (6.64 times M3), which gives 10.45 ns there and 3.77 ns at ff_hot and 125 C. The budget ratio of 10.5 to 3.8 ns is 2.76, while the ramp alone spreads by 2.94 over the corners, so only the comparator delay closes the gap and the narrow end lands 30 ps under 3.8 ns.

Ramp start voltage of -1.9 mV
   Charge injection from a 1 um reset switch caused it. A 0.3 um switch gives -0.67 mV at tt.

Ramp mirror switched off in reset kicked the bias (open)
   While its capacitor is held in reset the ramp's mirror runs 19.8 uA into vss at tt and -40 C, which is most of the 14.4 pC that the ramp takes in reset in a reading at tt and 27 C. An NMOS in series with the steering switch MSD, driven by a signal from the sequencer, stopped that current until two clock cycles (16 ns) before the release. The frontend bench at tt and -40 C then read a pulse of 6.95 ns against 8.53 ns (3.85 against 4.68 ns at 125 C), because the 20 by 2 um mirror device goes from triode at zero current to saturation as it turns on, which draws some 20 fC of channel charge from vbp, and the bias loop settles that kick with a time constant of about 50 ns. With the mirror turned on 100, 200 and 300 ns before the release the pulse read 8.243, 8.485 and 8.521 ns against 8.529 ns (-3.4, -0.52 and -0.09%). The bias itself is still starting up until about 330 ns after en, so a mirror held off until 300 ns before a release at about 600 ns saves only some 3 pC, and its kick still moves the pulse by 8 ps at tt. The switch was not taken. The figures are from signoff sim of the frontend bench at tt (schematic), outside CI, on the working tree of commit 3dd4e87 with the switch added and the turn-on time as a parameter. A mirror that can be switched without a kick, or a bias that settles faster, would be needed.

Pulse former
------------

Reference pulse 18 ps short
   With the opening edge on the nand3 pin nearest ground, the fall through the three-high stack took 77 ps against 65 ps for the inverter and nand3 rise of the closing edge, so the pulse came out 18.2 ps short at tt. The opening edge now enters at pin A, with rst_n on pin C, which gives -0.85 ps.

Reference pulse followed the n/p skew
   The pulse bench read -2.0 to 19.3 ps at tt, ss_cold and ff_hot, but 32.2 ps at sf and 125 C, 20.4 ps at ff, 1.14 V and 125 C and -8.3 ps at fs and -40 C, with a closing edge that passed one inverter more than the opening edge. Stage delays at sf and at fs, both at 125 C, showed that most of the skew sits in the merge nand2, whose fall into the core input is 39 ps slower than its rise at sf and 4 ps faster at fs, and the lightly loaded combiner does not cancel it.

   The closing flip-flop (armed, a dfrbp_2) now samples first_n, so the pulse closes on a falling edge and both edges pass a flip-flop, the nand2 combiner (first on A) and the nand2_2 merge in the same number of stages. A reset clears first and armed together, which holds ref_n high, so the reference combiner needs no rst_n.

   With this netlist the operating point of the pulse bench failed at -40 C for ss, sf and fs, although the former and the extracted core each converge alone there. The pulse bench therefore ramps its supply from zero over 2 ns, as the shrink and macro benches do, and measures the edges after 15 ns, past the glitch of the ramp. The reference still opens near 18.4 ns. The stray_mv windows (30 to 64 ns after the go_ref fall, 76 to 90 ns after the reset) are unchanged.

   The figures below are from signoff sim of the pulse bench on commit c44f936, with the extracted core, outside CI (signoff/sensor.toml at tt, ss_cold and ff_hot, signoff/crossings.toml at the other five corners).

   ========  ======================  =======================  ==============
   Corner    ref_error_ps at -40 C   ref_error_ps at 125 C    stray_mv
   ========  ======================  =======================  ==============
   tt        1.6                     10.9                     1.85 to 1.90
   ss_cold   -4.5                    5.7                      1.77 to 1.84
   ff_hot    6.9                     15.4                     1.92 to 1.94
   sf        9.4                     18.3                     1.67 to 1.78
   fs        -4.9                    5.9                      1.98 to 2.11
   ff_low    7.7                     17.4                     1.74 to 1.79
   ss_bcs    -4.5                    5.7                      1.77 to 1.84
   ff_wcs    6.9                     15.4                     1.92 to 1.94
   ========  ======================  =======================  ==============

   The five mismatch samples at tt read -9.3, 2.5, -1.9, -4.7 and -2.0 ps at -40 C and 1.9, 12.6, 7.7, 3.7 and 7.4 ps at 125 C. signoff sim with --corner also drew samples at ss_cold and ff_hot, where they read -20.4 to 17.1 ps, and sample 1 at ss_cold and -40 C (-20.4 ps) is 0.4 ps outside the band. The row itself names tt only, where every sample holds.

   A change of one cell was sought to make the width about 5 ps shorter and leave room for mismatch. At ff_hot the combiner with first on B read -0.9 and 6.2 ps (8.4 and 9.6 ps shorter), a nand2_2 combiner read 8.3 and 17.5 ps, and a nand2_1 merge read 20.6 and 39.0 ps. In the earlier round, with a nand2_2 combiner, a dfrbp_1 for armed made the width about 21 ps shorter and a dfrbp_2 for first about 33 ps shorter. None of these moves it by about 5 ps, and any shorter width would also push the low ss_cold sample further out, so the netlist stays as described.

Sequencer
---------

Odd pass count cases missed the clear fault
   The first odd and even reference cases ended before the 512 ns bias wait, which kept the clear gap long, so a sequencer with a one-cycle gap still passed them. Those cases now use references longer than the bias wait, where the gap is at its shortest, and the one-cycle gap reads code_temp 16 high and fails.

Testbench model raced at a death width
   The en glitch case missed by one LSB because the behavioural loop's width landed exactly on a stage's death width, where the inertial delay model races. The bench picks shrinks that avoid exact death widths.

Planted decode fault gave no value
   With the Johnson decode fault planted, the logic bench ended in $fatal, vvp exited with 1 and signoff read the run as giving no value, which is an error and not a catch. Printing the whole log with exit status 0 did not help either, because the FATAL line itself voids a run. The bench now keeps vvp's log and prints only its checks, failures and unknown_outputs lines, and fails only when they are missing. The fault then reads logic_failures 24 against 0 without it.

Current bench read no figure
   The first run of the sequencer's current bench on the routed netlist ran 55 CPU minutes and printed no current, because its measurements compared v(en) and v(valid) with {vdd/2}, and a .control section sees no .param, so every measurement failed and only the leakage, which used fixed times, was read. The bench failed as it should, on the missing figures. The thresholds are now written as numbers.

Transistor run of the routed sequencer far over ten CPU minutes
   A Newton iteration of the routed sequencer in the kit's cell SPICE takes about 35 ms of CPU (2879 transient iterations in 101 s for the first 130 ns of a reading at tt and 27 C), because each of its devices is a PSP instance, and a reading needs tens of thousands of iterations, so the whole reading takes about 45 CPU minutes against the 10 aimed at. On those 130 ns (outside CI, on the netlist of the sequencer's branch before its merge) the trapezoidal rule cut the time from 115 to 101 s and moved the current from 87.3 to 88.5 uA; a relative tolerance of 3e-3 or a trtol of 20 cut it to 95 and 91 s but moved the current by 6.1 and 4.9%; tighter vntol, abstol and chgtol took 142 s; a relative tolerance of 1e-2 stopped with a time step too small at a Johnson input. The bench runs with the trapezoidal rule and a relative tolerance of 1e-3, and its CPU time is listed in signoff/pending.

Sequencer drew 194.9 uA with the decode still moving (open)
   The sequencer on a halved clock, with ripple counters and gated clocks, drew 194.9 uA from en to valid at tt and 27 C in transistors against 428.7 uA before (make sequencer-current's bench, outside CI, on the tree that became commit 23368a9; 74.7 uA in the drain and 216.3 and 201.3 uA in the two conversions), against a budget of 60 uA. The routed netlist showed why the conversions draw three times the drain: the Johnson inputs drove the xor and xnor tree of the popcount through fanout buffers, and only the decoded result was gated by read, because synthesis moves logic across the and gates and the (* keep *) attribute keeps nets, not the order of the gates. Registers that take the Johnson code and the pass count on the rise of read, so that the ports reach nothing but their D pins, were tried on the tree of commit d9d6319: the logic bench passed and the planted decode fault read 24 failures, but in the sign-off timing the synchroniser clock's gate was mapped to an a21oi into an o21ai with the state bits, which the SDC's search for slow does not follow, so the synchronisers and read went unclocked; with the gate's enable as a register the control registers saw two clocks and hold missed by 0.414 ns. The registers did not land, and the current stays listed with this cause.

Stock flow of the sequencer
---------------------------

Hold misses at the code latches
   The first routed run missed hold by 0.88 ns at the slow corner, from the johnson inputs into the code latches. The second run, with a minimum input delay of one period on johnson, missed by 0.74 ns from pass_count and rst_n. A latch is checked against the edge that closes it, which is also the edge that clocks those registers. The resizer put delay cells on the rst_n paths, which cost 0.7 ns of setup slack, and still ended at -1.61 ns (RSZ-0064). The SDC now moves the hold check at the latches' D pins one period later (set_multicycle_path -hold 1), because the sequencer keeps pass_count and the johnson code changes only when clear_n falls a period after the latch closes. Setup slack is now 0.80 ns at the slow corner and hold slack 0.13 ns at the fast corner.

Zero setup slack at every code latch
   A code latch opens at the same edge that launches its data, so it borrows and OpenSTA reports zero slack at its D pin, which hid the real margin (worst slack 0.000). The borrowed time is passed on to the paths from Q to the code ports, so the flow bench leaves a latch check out when its slack is exactly zero and judges those paths instead. A latch that borrows more than it may still shows negative slack at D and is counted.

Synchroniser false path matched nothing in OpenROAD
   The SDC named the first stages as ``passes_sync\[0\]*/D``, which OpenSTA matches on the Verilog netlist but OpenROAD matches nothing in its database. The false path was then dropped from the flow's own SDC without an error, only a warning in the synthesis log. The pattern ``passes_sync*0*_DFF*/D`` reads the same in both and matches the first stage alone.

Gate-level compile failed on the kit's models
   Icarus stopped with unknown module types (ihp_dff_r, ihp_latch_r), because the flip-flop and latch primitives of the kit's cell models are in sg13g2_udp.v beside sg13g2_stdcell.v. Both files are now compiled with the netlist. The "sorry: ifnone" messages that remain come from specify blocks, which Icarus ignores without -gspecify, and every delay in them is zero anyway.

Age counter's release missed removal by 0.42 ns
   With the bias wait on a ripple down counter, the timing of the routed sequencer missed hold by 0.416 ns at the slow corner and 0.182 ns at the fast one: OpenSTA checked the release of rst_n at each age stage's reset pin against the stage's ripple clock, which the SDC gives from the clock port and which rises with slow. rst_n is released at a clock edge while it still holds slow low, so the first stage is clocked a clock period later at the earliest and a later stage cannot toggle before the first. The release of the age stages is now a false path, as that of the deadline stages was, and hold slack is 0.123 ns (signoff sim of the flow bench outside CI on the sequencer's branch before its merge).

Benches
-------

Narrow single pass died within the line at ss_cold and 125 C
   The clean-clone CI run of commit 00407b0 ended with two dnl runs without a value, at ss_cold and 125 C, samples 1 and 4: the 2.5 ns single pass that characterises the rested cells at hot corners ran away in the line's last cells (1.09 ns at tap14, 0.24 ns at tap15, dead before tap16 in sample 1), and the characterisation required it to pass every tap, so the run failed and the run-time table failed make check on its missing CPU figure. The characterisation now keeps the points of the cells that such a pass crossed and gives the rest none, so those cells follow their other single passes; read again from that run's stored waveforms the two samples give 14.4 and 6.5 LSB. A pulse that passes a tap twice, or comes back after it died, still fails.

Crossing count voided the runt bench
   The first cut of b8_runt_glitch counted the pass flip-flop's crossings of half the supply with a second measurement that finds nothing in a pass without a glitch, and signoff voids a run in which a measurement finds nothing, so both runs at tt gave no value. The bench now reads the output's highest and lowest level over the window, or from 100 ps after the toggle where the runt toggled it, and benches/runt.py takes the reach away from the output's level.

Settle time read falsely short
   Inside a .control block, ">" is output redirection, so a comparison silently wrote a file and settle_ns read 12.5 ns while the current was still 13% off. Comparisons use gt and lt.

Operating point of the closed loop did not converge
   With sixteen Schmitt triggers in a closed loop and their flip-flops, the operating point failed in gmin and source stepping, and every node of the macro came out as NaN. The shrink and macro benches ramp the supply up from zero over 2 ns, so the transient starts from a trivial operating point. The pulse (shrink) or en (macro) comes only after the cells' stack nodes have settled, which takes about 25 ns.

Macro transient too slow for CI
   The first macro run had not reached valid after 30 minutes. ngspice drops trtol to 1 wherever an XSPICE device is present, and the d_cosim bridge is one, so the analog time step was about half of what it needs. The option xtrtol=7 restores the default for the analog part (272 s instead of 480 s of CPU for the first 300 ns at tt), and the run now stops when valid or error rises instead of running a fixed 2.1 us.

Macro transient over the CPU budget of CI
   The CI run of commit ff4f77e took 378 CPU minutes against the budget of 200, 240 of them in the macro. Runs of the first 400 ns of a reading at tt and 27 C (outside CI, from commit 93390c0) took 693 s as built, 498 s with the fingers of each extracted device merged, and 246 s with the sixteen toggle flip-flops left out, so the flip-flops were about two thirds of the cost. The benches of the macro now simulate Magic's extraction with the fingers merged (156 devices in place of 370, with the same 584 fF of wiring and the kit's post-layout setting), and the Johnson code comes from eight flip-flops and one pass flip-flop. A whole reading at tt and 27 C then took 12 minutes in place of 23.5, with code_ref 363 and code_temp 307 in place of 364 and 307. A reltol of 1e-3 halved the time again but moved code_ref to 353, so reltol stays at 1e-4. A largest step of 400 ps in place of 100 ps saved nothing (15.3 against 14.8 minutes at tt and 27 C, side by side, at commit bc5b906) and moved code_temp by 1 LSB, so the step stays at 100 ps.

Netlist order moved a code by 1 LSB
   Two builds of the same layout gave extracted netlists that differ only in the order of their devices and capacitors, because Magic's order changes from build to build. With one, the reading at tt and 27 C gave code_temp 306 (ratio error 1.79%, commit bc5b906, outside CI). With the other, in the CI-style run of commit 66b0c89, it gave 307 (2.12%). The reading sits within 1 LSB of the 2% limit, where rounding alone decides it. merge_fingers.py now writes devices and capacitors in sorted order, so every build simulates the same netlist.

Macro's 100 ps step misread the codes
   The macro ran at a largest step of 100 ps, where the shrink benches and the model's runs use 20 ps. At tt and 27 C the reading was code_ref / code_temp 364 / 306 at 100 ps, 365 / 308 at 20 ps and 365 / 308 at 10 ps (2.17% and 2.15% ratio error at the two finer steps, against 1.80%). At ff_hot and 125 C it was 409 / 185 at 100 ps and 414 / 188 at 20 ps, and the agreement bench's transistor run reads the same 8 ns as 414, so the step was the difference between the macro's reference code and that bench's (design review G2). The 20 ps step cost about the same at tt and 27 C (821 s of CPU against 848 s, runs side by side on a loaded machine), because between edges the step is set by the truncation error and not by its limit. The macro now runs at 20 ps. Its readings at the seven points are 462 / 493, 319 / 190, 464 / 590, 269 / 198, 580 / 511, 414 / 188 and 365 / 308 at tt -40 and 125 C, ss_cold -40 and 125 C, ff_hot -40 and 125 C and tt 27 C, with ratio errors of 0.71, 1.11, 3.93, 0.18, 1.82, 3.80 and 2.17% (signoff sim outside CI on the commit that decides B8 by the pass flip-flop, with the step edited, extracted core with merged fingers). The typical reading then misses its 2% by 1 LSB of code_temp, for the reason of the ratio error's misses (the cell's memory and the tail that K0 cannot cancel), so function_typical is listed with them. The figures of the mode-change and core-ratio records are of the 100 ps step.

   With the Johnson latches (commit 3dd4e87) the typical reading is 364 / 307 at 20 ps (2.12%) and 365 / 308 at 10 ps (2.15%, 919 s of CPU), from signoff sim of the macro bench at tt and 27 C outside CI on that commit with the step edited for the 10 ps run. The finer step moves each code by 1 LSB and leaves the ratio error over 2%, so the miss of function_typical is the design's and not the bench's.

Merged fingers share one draw of mismatch
   The kit's mismatch model draws w and l once for each device, and only its threshold term scales with m. A device written with m=4 therefore gets the w and l error of a single finger on all four, twice the sigma of four fingers drawn apart. The rows shrink_mismatch and shrink_spread are judged in the drawn core's configuration, on Magic's finger-by-finger extraction, while the benches of the macro keep the merged netlist. Of those, only the pulse bench draws mismatch, and there the core is just the load of the pulse former.

Johnson flip-flops were a third of every bench's devices
   The seven flip-flops that the A taps set, kit dfrbpq_1 cells with D tied high, had 32 devices each, 224 of the 488 devices of the core and its taps and 224 of the macro's 692, and every bench that circulates a pulse evaluated them at each time point. Only their clock pin loads a tap. Each is now an inv_1 into a latch of two nand2_1 (ten devices), set while its A tap is high and cleared while its B tap or clear is high. A pulse leaves A(k) about eight cell delays before it leaves B(k), so the reset is released last and each pass ends with the chain as the flip-flops left it; the sequencer reads the chain only after the pulse has died. The tap still sees a 0.74/1.12 um inverter input, though the inverter's output now drives one nand2 input in place of the flip-flop's clock nodes. On the decks of the sensor's shrink bench from the clean-clone CI run of commit 17a7ba0 (scratch runs outside CI), the run took 131 s of CPU in place of 223 s at tt and -40 C and 177 s in place of 297 s at ff_hot and -40 C, and the mean first-pass shrink rose by 0.016 and 0.066 ps. For scale, moving the input pulse by 1.3 ps on the unchanged deck moved single cells by up to 0.15 ps and the mean by 0.007 ps.

   The readings of the macro were then, at tt -40 and 125 C, ss_cold -40 and 125 C, ff_hot -40 and 125 C and tt 27 C, 462 / 493, 319 / 190, 463 / 589, 269 / 198, 579 / 510, 414 / 188 and 364 / 307, 1 LSB or none from the flip-flops' (ratio errors 0.70, 1.11, 3.88, 0.19, 1.79, 3.81 and 2.12%), with the same wake times and 459.9 uA in place of 469.7 uA at tt and 27 C. The nine transients of CI took 108 CPU minutes in place of 171, the longest 16.0 (signoff sim of the macro at each corner, commit 6d3eb78, eight to twenty runs sharing the machine's eight cores).

   A lighter replica for the benches that read no Johnson code was tried first: the flip-flops' two clock inverters kept, with the gates inside the flip-flop as capacitors of 2.9, 2.7 and 3.3 fF from the kit's devices. It ran the shrink bench in 88.5 and 105.9 s, but moved the mean first-pass shrink by 0.045 and 0.064 ps against the full flip-flops, and the benches would no longer simulate the product, so it was not taken.

Shrink bench ran on after the pulse died
   The shrink bench ran to 600 ns at a 20 ps step, while at tt and 27 C the pulse dies near 210 ns. An ideal watch capacitor, emptied while the loop's level (busy) is high, now stops the run once the pulse has not reached it for 40 ns, half as much again as the longest loop (26.6 ns at ss_cold and -40 C). At tt and 27 C the run took 2.0 minutes instead of 4.3, with the same figures, when the watch waited 60 ns. The characterisations of the model and the agreement bench's conversions stop the same way.

Codes read out of interval
   The first codes were read with a measure at the last time point, which its printed form placed just past the end of the data, so every bit failed to measure. The bits are now read by index at the last point.

Reference pulse taken for the ramp pulse
   The pulse node glitches once while the supply ramps up, so the second rising edge of the run was the reference pulse, not the ramp pulse. Pulses are counted from the rise of en.

Jitter estimate
---------------

No noise in a transient
   ngspice has no periodic noise analysis and its devices make no noise in a transient, so model/jitter.py estimates the jitter from .noise at operating points that stand in for the edges. Each stage of ps_cell is biased where its output sits at the switching level of the stage after it (where that stage's output equals its input), and its output noise, integrated from 1/(2 pi^2 T) to 10 GHz, is divided by the node's slope at that level. T is the time from the stage's input leaving its rail (10% of the supply) to that crossing. T and the slope come from a 10 ns transient of one cell between a driver cell and a load cell, each output carrying a tap load of one nor2 input and 13 fF. A white current on a node's capacitance gathers over T the variance of its 1/f^2 spectrum above 1/(2 pi^2 T). The two stages of one output edge add in power, and cell_edge_s is the worse of the rising and the falling output edge.

   The comparator's input-referred noise at its trip point is integrated from 1 MHz to 1/(2 t_d), t_d being its delay from the ramp crossing vref, and divided by the ramp slope there. The ramp current's noise, with the ramp output held at vref, is integrated from 1 MHz to 1/(2 W), taken relative to the current and multiplied by the ramp time W. The reset switch leaves kT/C on the ramp capacitance, with C taken as the current over the slope, and this is added to the pulse as reset_s, so pulse_s is the root sum of squares of comparator_s, bias_s and reset_s. The pulse is that of the corner, supply and temperature of the call, from the release of rst to the crossing of 0.4 V.

   The figure is an estimate because the edges are replaced by fixed operating points and the band limits by brick walls. Flicker noise below 1 MHz is left out, since it moves from one reading to the next like a slow offset. Noise on the supply and on vref is left out, and so are the loop gates and the pulse former. The cell is the schematic with its estimated wire loads C1 and C2, while y carries about 13.6 fF as drawn. With a mismatch header every instance in the decks draws its own sample. One call runs four decks in about 5 CPU seconds.

   The figures below are from the schematic netlists of commit 0639906.

   =========================  ========  ==============  =============
   Figure                     tt, 27 C  ss_cold, -40 C  ff_hot, 125 C
   =========================  ========  ==============  =============
   cell_edge_s (ps)           0.266     0.186           0.390
   trigger part (ps)          0.19      0.13            0.31
   inverter part (ps)         0.19      0.13            0.24
   pulse_s (ps)               15.2      24.0            9.5
   comparator_s (ps)          12.5      17.4            8.6
   bias_s (ps)                8.5       16.4            4.0
   reset_s (ps)               1.6       2.3             1.0
   ramp time (ns)             5.55      9.06            3.03
   comparator delay (ns)      0.94      1.34            0.68
   comparator band (MHz)      1 to 530  1 to 374        1 to 738
   bias band (MHz)            1 to 90   1 to 55         1 to 165
   CPU (s)                    5.3       5.2             4.8
   =========================  ========  ==============  =============

Edge band from the node's own edge read low
   The first band ran from 1/(2 pi^2 T), with T from 10% of the node's own swing to its level, up to the noise bandwidth of the stage that reads the node. White current of 0.1 nA/sqrt(Hz), injected with seeded PWL sources into y or into the output of 24 cells at tt and 27 C, moved the crossings by 3.0 to 3.7 ps rms, where that band predicted 1.2 to 2.1 ps. The node gathers noise from the moment its input starts to move, and the reading stage follows noise well above its own edge rate. With T taken from the input leaving its rail and the band up to 10 GHz, the prediction for one output edge (both stages in power) came within 8% of the injected figures for cells driven by an ideal ramp, and within 3% for 16 cells driven by a cell, although single nodes of that smaller sample differ by up to 53%.

Trigger had no operating point at its level
   At ss, 1.14 V and -40 C the trigger's transfer curve jumps from 1.01 to 0.30 V between inputs of 0.542 and 0.543 V, so the level of 0.53 V lies inside its hysteresis, and the operating point settled at 0.32 V. Moving the feedback gates (M3, M6) to a fixed source opened the loop, but it also took their 8 um2 of gate off y and doubled the noise at y above 100 MHz at tt. The decks now hold the feedback gates at the level through 1 MH and join them to y through 1 F (the copy ps_cell_held), so the loop is open for the operating point and closed for the noise. The bias search and the noise run on the same instance, which a mismatch header needs.

Comparator band
   White noise of 50 nV/sqrt(Hz) added to vref of 60 comparators on one ideal ramp at tt and 27 C moved their trip by 14.1 ps rms (with a statistical error of 1.3 ps), against 16.6 ps from the band up to 1/(2 t_d). The comparator part therefore reads about 18% high, and the plain rule is kept.

Model
-----

A train of single passes overstated the shrink
   The first characterisation passed twelve pulses of 10 down to 0.9 ns once through the open loop, 6 ns apart. At tt and 27 C it read 25.3 to 25.8 ps a cell at 5 ns, where the circulating pulse of the shrink bench loses 21.0 to 22.0 ps (scratch runs outside CI, commit 0639906). The cells' stack nodes recover over several nanoseconds (design review F1), so a cell's shrink depends on how long it rested before the pulse, which in a conversion is the loop less the pulse. The core is now characterised by a pulse that circulates until it dies, as in a conversion, with one single pass of a 5 ns pulse beside it for a rested cell.

B8 shrinks five times as much with the loop open
   With run low, loop_and loads B8 unlike a conversion, and B8 shrank a single pass by 103 to 107 ps against 22 ps with the loop closed. B8's shrink of the single pass is now its circulated first pass plus B7's difference between the two.

The shrink bench's pulses missed the wide pulses
   A model taken from a 5 ns pulse circulated until it died and one pass of a 10 ns pulse read 8 ns as code 369, where the same core fed through a kit buffer converted it as 364 (tt and 27 C, scratch runs). Between 5 and 10 ns the data held only the rested first pass, while in later passes a wide pulse leaves a cell less time to recover. With a 10 ns pulse circulated, the model read 8, 6.607 and 5 ns as 363, 306 and 237 against 364, 308 and 238 converted. The circulated pulse is now 0.5 ns wider than the widest pulse a bench converts.

Two temperatures of the core were not enough
   The thermometer bench first characterised the core at -40 and 125 C and interpolated its codes between them. Against three temperatures (-40, 42.5 and 125 C) this moved the trimmed error at tt by 0.7 C (2.09 against 1.39 C unquantised, scratch run). Interpolating the codes normalised by the reference code gave the same difference (2.24 against 1.55 C), because the core's departure from a straight conversion changes unevenly with temperature. The bench characterises the core at three temperatures.

Front-end equation missed the pulse by 31 ps
   With the ramp slope taken between 0.1 and 0.3 V and quadratic fits of S/T and the comparator delay, the front-end equation missed the simulated pulse by up to 31.6 ps at tt, about 1.3 C. The slope is now the mean slope from release to vref, and both fits are cubic over the nine temperatures, which leaves 2.6 ps.

A stopped run read as a failed one
   The runner took ngspice's "simulation interrupted" for an error, while the death watch stops every conversion that way. It now fails on error lines and on the exit status, and a run that ended before the watch fired is caught where its waveforms are read.

Model and transistors disagree by 4 LSB at ss_cold
   The agreement bench at ss_cold and -40 C read code_ref 462 against 463 and code_temp 565 against 569 (a 10.15 ns pulse at the core's input, scratch runs outside CI at commit 16d014d), against 2 LSB. Mid-conversion the model's width at B8 stays within 6 to 10 ps of the transistors', under one LSB. The codes part in the last two or three passes, where the shrink runs away towards the death width. Three attempts were made.

   * The loop input was driven through a nand2_1 and the nand2_2 merge gate, as the pulse former drives it, in place of a kit buffer. The first pass then agreed within 0.3 ps, but the codes did not move (-1 and -4).
   * Between the passes the shrink is interpolated by a monotone cubic in place of straight lines, which lie above a shrink that rises steeply. ss_cold read -1 and -3, tt +1 and +1, and ff_hot +1 and +2. This is kept.
   * Two more pulses (2.5 and 3.2 ns) were circulated at ss_cold to sample the last passes more densely, which gave 0 and -3. The death width alone moves the two codes apart: set from 0.5 to 0.9 ns it gave +6 and 0, +5 and -2, +3 and -2, +1 and -2, and -1 and -4. No single death width holds both codes within 2 LSB, so the model's death rule, not its sampling, is the limit. The extra pulses were not kept. A later trace of the last pass with every tap saved put the cause in the cells' shrink below their narrowest characterised width (Model and transistors 3 LSB apart at ss_cold after the Johnson latches, below).

Model and transistors 3 LSB apart at ss_cold after the Johnson latches
   With the Johnson latches (below), the agreement bench at ss_cold and -40 C read code_temp 573 on the model against 570 on transistors, over the 2 LSB of model_agreement, and 1 and 2 LSB at tt and ff_hot (signoff sim of the agreement bench at each corner outside CI, with the latches of commit 6d3eb78 and the model before it). A rerun of the transistors' code_temp conversion with every tap saved put the model's width at B8 within 0.7 to 6.7 ps of the transistors' for all 30 passes, down to 1.20 ns. In the last pass the transistors' pulse reached tap12 and died in cell 13, where the model's passed 15 cells. The cause was the model's shrink below a cell's narrowest characterised width: it went on along the straight line through the cell's two narrowest points (cell 13: 41 ps at 0.887 ns and 31 ps at 1.461 ns), while the cells that the circulated pulse crossed at narrower widths show the runaway (49 ps at 0.846 ns, 71 ps at 0.797 ns and 262 ps at 0.725 ns). The circulated pulse crosses that region within a few cells, each at another width, so no single cell's points show it. Below a table's narrowest width a cell's shrink now rises as the fit of all sixteen cells' circulated points rises, made non-increasing in width by pooling adjacent violators. From the transistors' width at the loop entry of the last pass, the model then gives 1.155 ... 0.754 ns at taps 1 to 11 against 1.156 ... 0.750 ns, and 12 taps, as the transistors.

   The codes were recomputed from the stored runs of both netlists. On the latch netlist (the signoff sim runs above) the model now reads +1 and +1 LSB at tt, -1 and 0 at ss_cold and 0 and 0 at ff_hot (code_ref and code_temp), in place of +1 and +2, 0 and +3, and +1 and +2. On the flip-flop netlist (the clean-clone CI run of commit 17a7ba0) it reads +1 and 0, -1 and 0, and 0 and 0 in place of +1 and +1, +1 and +2, and +1 and +2. The rule was chosen with these agreement runs in view: pooling only the points below 1.5 ns left ff_hot at +2, and pooling those below 2, 2.5, 3 or 5 ns or all of them gave the figures above, so all are pooled. model_agreement is therefore not an independent test of this rule at these two widths. On the thirty stored dnl samples of the run of 17a7ba0 the same rule gives a worst DNL of 1.82 to 10.40 LSB in place of 2.30 to 10.92 LSB.

First passes borrowed the later passes' runaway
   Below 5 ns every first pass took its shrink from the pooled runaway of the sixteen cells' later passes, which were not rested, and that rule had been chosen with the agreement codes in view. The pooled runaway now applies only below a later-pass table's narrowest point. A single pass of 3.5 ns after 45 ns of rest characterises the first pass below the narrowest reading (3.61 ns at the core at ff_hot and 125 C), and below its narrowest point a first-pass table goes on along its own two narrowest points. The agreement codes did not move at any corner (+1 / +1 at tt, -1 / 0 at ss_cold, 0 / 0 at ff_hot), and at 4.2 and 9.6 ns, widths not used to choose either rule, the model reads 0 / -1, 0 / 0 and -1 / -1 LSB from the transistors (make agreement-record, commit eff7034, outside CI, 35.5 CPU minutes). The extra pass costs about a tenth of a characterisation.

   At tt and 125 C the circulated pulse now follows a 3.5 ns pass in place of a 5 ns one, and its death width read 0.50 ns in place of 1.04 ns and its later-pass mean shrink 32.1 in place of 28.5 ps. temp_error at tt moved from 6.07 / 5.10 / 5.57 to 5.82 / 5.54 / 5.83 C at 1.14 / 1.2 / 1.26 V, of which the rule alone, on the same runs, accounts for -0.07 C. The dnl bench's inputs of 1 to 2.5 ns die in their first or second pass, and their first pass now follows the straight continuation of its own table, which has no runaway. dnl at tt rose from 1.86 to 4.88 / 3.21 to 4.49 to 4.07 to 7.49 / 6.81 to 17.27 LSB at -40 / 125 C, with the widest bins at inputs of 1.0 to 1.9 ns. A 1 ns single pass did not characterise that region, because it left loop_or 0.70 ns wide and died in cell 1 at -40 C and never reached the loop entry at 125 C (13.57 and 11.26 LSB on the first sample), so it was not kept. The former figure rested on a shrink the cells were never shown to have, so the new one stands (signoff sim of the thermometer and dnl benches at tt outside CI on commit eff7034).

Short recipe, supply and trim points cost more than they saved (open)
   A round outside the project's main line characterised the core at 1.14, 1.2 and 1.26 V and at -40, 0, 35, 70, 100 and 125 C (18 points a corner), loaded the taps with kit nor2 inputs in place of the flip-flops (same 0.74 and 1.12 um input devices, shrinks within 0.57 ps, a third of the time), stopped each run 5 ns after the last tap fell, drew dnl's mismatch on the finger-by-finger extraction, and ran agreement on the whole analog chain from en with the sequencer's outputs from kit buffers. Single runs added up to about 170 CPU minutes for the 36 runs of CI, against about 160 before and an aim of 40, and agreement missed by 1 to 23 LSB, so the round was not taken in. A largest step of 50 or 100 ps in place of 20 ps saved only a quarter of a characterisation and moved the 8 ns code by 8 to 9 LSB at tt and 125 C. The present agreement bench's front-end widths are short of the macro's by the pulse former's own delays (50, 137 and 9 ps), because its trip is placed by an ideal source. The macro's reference code reads 1 to 4 LSB below that bench's, and a whole-chain run at a 20 ps step read the bench's codes, so the macro's 100 ps largest step is the likely cause (not confirmed with a 100 ps whole-chain run). With the present cell, whose shrink follows its rest, a 5 ns circulated pulse left the model 5 to 23 LSB from the transistors, so a cheap recipe needs a cell without memory (scratch runs outside CI, model on the extracted core with merged fingers).

CI over its time and CPU budget
   The clean-clone CI run of commit f06a0d8 took 49.1 minutes and 332 CPU minutes, against 45 and 200. The model's benches added about 160 CPU minutes: thirty one-sample characterisations of the core for dnl (59 minutes), and at each corner three circulated characterisations for the thermometer bench and two conversions and one characterisation for the agreement bench. Each characterisation must circulate a pulse until it dies, because a train of single passes misstates the shrink (above). The macro's vref runs, started last by signoff, set the end of the run. Not tried yet: a cheaper dnl sample (the single passes alone, with the death region from the nominal core), and running the vref cases of the macro first.

   The clean-clone run of commit 730f2b0, the first with a CPU figure for each run, took 63.5 minutes and 413 CPU minutes. By the table that make check prints, the nine macro transients took 147 CPU minutes (9.8 to 24.3 for the seven readings of the rows, 17.0 and 18.5 for the two vref cases, which grew at the 20 ps step), dnl 62, thermometer 61 and agreement 61, and the shrink benches of the three configurations 50.

   Where the time goes was measured on the one-pass bench at tt and -40 C (90 ns, extracted core finger by finger, commit 0754c6b, outside CI). The run took 87 s of CPU for 5048 time points, so the 20 ps largest step sets the step almost everywhere, with 3.3 Newton iterations a point, and 90% of the time is spent evaluating the devices (116 of 129 s, 2382 equations, about two fifths of the devices in the tap flip-flops). The KLU solver in place of Sparse 1.3 saved 5% with identical figures. A largest step of 100 ps saved 5% and moved the cells' shrink by up to 0.38 ps, a reltol of 1e-3 saved 21% and moved it by up to 0.25 ps, and both together saved 56% and moved it by up to 1.43 ps (9%). None of these is taken, because the shrink is a difference of two delays some fifty times larger and follows the step. CI's time can therefore only fall with fewer simulated nanoseconds or fewer devices: a cell without memory, which lets one short characterisation stand for a circulated wide pulse, and the runs' fixed parts (30 ns of settling, 45 ns of rest between the two pulses of a characterisation and 60 ns of death watch), which are about half of a dnl sample.

   The clean-clone run of commit 006dec2, with the Johnson latches (above) and the model's runaway rule, took 41.2 minutes and 257.7 CPU minutes: the nine macro transients 94.8 (longest 14.2), dnl 37.8, thermometer 33.1, agreement 31.5 and the shrink benches of the three configurations 27.8. The wall time is met. The CPU time is still 78 minutes over, most of it in the macro and in the model's circulated characterisations, which a cell without memory would let shorten. The frontend, pulse, offset and powerdown decks printed no CPU time until then; they now end in a control block that runs their transient and quits, which printed the same figures at tt (signoff sim outside CI).
