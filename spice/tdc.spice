.include tdc_core.spice

.subckt tdc pulse run clear_n johnson1 johnson2 johnson3 johnson4 johnson5 johnson6 johnson7 johnson8 passes busy vdd vss
xcore pulse run head tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 vdd vss tdc_core
xtaps tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 clear_n johnson1 johnson2 johnson3 johnson4 johnson5 johnson6 johnson7 johnson8 passes busy vdd vss tdc_taps
.ends

.subckt tdc_taps tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 clear_n johnson1 johnson2 johnson3 johnson4 johnson5 johnson6 johnson7 johnson8 passes busy vdd vss

* johnson chain, set by the A taps and reset by the B taps
* a flip-flop's clock pin and a nor2 input load a tap alike (0.74 um n, 1.12 um p)
xclear clear clear_n vdd vss sg13g2_inv_1
xset1 johnson1 tap1 vdd reset1 vdd vss sg13g2_dfrbpq_1
xset2 johnson2 tap2 vdd reset2 vdd vss sg13g2_dfrbpq_1
xset3 johnson3 tap3 vdd reset3 vdd vss sg13g2_dfrbpq_1
xset4 johnson4 tap4 vdd reset4 vdd vss sg13g2_dfrbpq_1
xset5 johnson5 tap5 vdd reset5 vdd vss sg13g2_dfrbpq_1
xset6 johnson6 tap6 vdd reset6 vdd vss sg13g2_dfrbpq_1
xset7 johnson7 tap7 vdd reset7 vdd vss sg13g2_dfrbpq_1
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
