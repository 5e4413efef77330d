.subckt tdc_core pulse run head tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 vdd vss
xentry pulse return head vdd vss loop_or

* line a
xa1 head tap1 vdd vss ps_cell
xa2 tap1 tap2 vdd vss ps_cell
xa3 tap2 tap3 vdd vss ps_cell
xa4 tap3 tap4 vdd vss ps_cell
xa5 tap4 tap5 vdd vss ps_cell
xa6 tap5 tap6 vdd vss ps_cell
xa7 tap6 tap7 vdd vss ps_cell
xa8 tap7 tap8 vdd vss ps_cell

* line b
xb1 tap8 tap9 vdd vss ps_cell
xb2 tap9 tap10 vdd vss ps_cell
xb3 tap10 tap11 vdd vss ps_cell
xb4 tap11 tap12 vdd vss ps_cell
xb5 tap12 tap13 vdd vss ps_cell
xb6 tap13 tap14 vdd vss ps_cell
xb7 tap14 tap15 vdd vss ps_cell
xb8 tap15 tap16 vdd vss ps_cell

xclose tap16 run return vdd vss loop_and
.ends
