.include tdc_core.spice

.subckt tdc pulse run clear_n johnson1 johnson2 johnson3 johnson4 johnson5 johnson6 johnson7 johnson8 passes busy vdd vss
* zero-volt sources that let a bench read the charge of the core and of its taps
vcore_supply vdd vdd_core 0
vtaps_supply vdd vdd_taps 0
xcore pulse run head tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 vdd_core vss tdc_core
xtaps tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 clear_n johnson1 johnson2 johnson3 johnson4 johnson5 johnson6 johnson7 johnson8 passes busy vdd_taps vss tdc_taps
.ends

.subckt tdc_taps tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 clear_n johnson1 johnson2 johnson3 johnson4 johnson5 johnson6 johnson7 johnson8 passes busy vdd vss

* johnson chain, set by the A taps and reset by the B taps
* an inv_1, a flip-flop's clock pin and a nor2 input load a tap alike (0.74 um n, 1.12 um p)
xclear clear clear_n vdd vss sg13g2_inv_1
xset1 johnson1 tap1 reset1 vdd vss johnson_set
xset2 johnson2 tap2 reset2 vdd vss johnson_set
xset3 johnson3 tap3 reset3 vdd vss johnson_set
xset4 johnson4 tap4 reset4 vdd vss johnson_set
xset5 johnson5 tap5 reset5 vdd vss johnson_set
xset6 johnson6 tap6 reset6 vdd vss johnson_set
xset7 johnson7 tap7 reset7 vdd vss johnson_set
xreset1 reset1 tap9 clear vdd vss sg13g2_nor2_1
xreset2 reset2 tap10 clear vdd vss sg13g2_nor2_1
xreset3 reset3 tap11 clear vdd vss sg13g2_nor2_1
xreset4 reset4 tap12 clear vdd vss sg13g2_nor2_1
xreset5 reset5 tap13 clear vdd vss sg13g2_nor2_1
xreset6 reset6 tap14 clear vdd vss sg13g2_nor2_1
xreset7 reset7 tap15 clear vdd vss sg13g2_nor2_1

* pass counter
xpass passes passes_n tap16 passes_n clear_n vdd vss sg13g2_dfrbp_1

* cell 8 of the chain
* a8 stores the pass parity that b8 will change, and johnson8 is high while they
* still differ. the pass flip-flop alone then decides b8, so a runt there moves the
* code by one cell or not at all, and tap16 carries only its clock pin
xset8 stored8 tap8 passes_n clear_n vdd vss sg13g2_dfrbpq_1
xdecide8 johnson8 stored8 passes vdd vss sg13g2_xor2_1

* busy is high while the pulse is at b7 or the chain is cleared. it is taken from
* reset7, so that no tap carries a third gate
xbusy busy reset7 vdd vss sg13g2_inv_1
.ends

* one cell of the johnson chain: high from the pulse's arrival at A(k) until it reaches
* B(k), eight cells on, or until clear. It was a kit flip-flop with its D tied high, 32
* devices of which only the clock pin loads the tap; this latch has ten. A pulse leaves
* A(k) about eight cell delays before it leaves B(k), so the reset is released last and
* the latch ends each pass as the flip-flop did. Only while a pulse covers A(k) and B(k)
* at once does it read high where the flip-flop read low, and the sequencer reads the
* chain only after the pulse has died
.subckt johnson_set q tap reset_b vdd vss
* the tap's load, the same 0.74/1.12 um pair as the clock pin of the flip-flops at tap8
* and tap16 and as the nor2 inputs at B1 to B7
xsense set_b tap vdd vss sg13g2_inv_1
* nand latch, set while set_b is low and cleared while reset_b is low
xset q set_b q_b vdd vss sg13g2_nand2_1
xhold q_b q reset_b vdd vss sg13g2_nand2_1
.ends
