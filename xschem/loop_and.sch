v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 -200 0 0 {name=p1 lab=a}
C {ipin.sym} -200 -160 0 0 {name=p2 lab=b}
C {opin.sym} -200 -120 0 0 {name=p3 lab=out}
C {iopin.sym} -200 -80 0 0 {name=p4 lab=vdd}
C {iopin.sym} -200 -40 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -200 0 0 {name=M1
l=0.56u
w=16.76u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 120 -170 2 0 {name=l1 sig_type=std_logic lab=p1}
C {lab_pin.sym} 80 -200 0 0 {name=l2 sig_type=std_logic lab=a}
C {lab_pin.sym} 120 -230 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 -200 2 0 {name=l4 sig_type=std_logic lab=vdd}
T {as ps_cell M1} 40 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 -200 0 0 {name=M2
l=0.34u
w=15.48u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 380 -170 2 0 {name=l5 sig_type=std_logic lab=y}
C {lab_pin.sym} 340 -200 0 0 {name=l6 sig_type=std_logic lab=a}
C {lab_pin.sym} 380 -230 0 0 {name=l7 sig_type=std_logic lab=p1}
C {lab_pin.sym} 380 -200 2 0 {name=l8 sig_type=std_logic lab=vdd}
T {as ps_cell M2} 300 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 -200 0 0 {name=M3
l=8u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 640 -170 2 0 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} 600 -200 0 0 {name=l10 sig_type=std_logic lab=y}
C {lab_pin.sym} 640 -230 0 0 {name=l11 sig_type=std_logic lab=p1}
C {lab_pin.sym} 640 -200 2 0 {name=l12 sig_type=std_logic lab=vdd}
T {l=8u keeps the hysteresis narrow} 560 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 -200 0 0 {name=M4
l=0.34u
w=4.56u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 900 -230 2 0 {name=l13 sig_type=std_logic lab=y}
C {lab_pin.sym} 860 -200 0 0 {name=l14 sig_type=std_logic lab=a}
C {lab_pin.sym} 900 -170 0 0 {name=l15 sig_type=std_logic lab=n1}
C {lab_pin.sym} 900 -200 2 0 {name=l16 sig_type=std_logic lab=vss}
T {as ps_cell M4} 820 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 0 0 0 {name=M5
l=1.57u
w=6.86u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 120 -30 2 0 {name=l17 sig_type=std_logic lab=n1}
C {lab_pin.sym} 80 0 0 0 {name=l18 sig_type=std_logic lab=a}
C {lab_pin.sym} 120 30 0 0 {name=l19 sig_type=std_logic lab=nt}
C {lab_pin.sym} 120 0 2 0 {name=l20 sig_type=std_logic lab=vss}
T {as ps_cell M5} 40 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 0 0 0 {name=M6
l=8u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 380 -30 2 0 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 340 0 0 0 {name=l22 sig_type=std_logic lab=y}
C {lab_pin.sym} 380 30 0 0 {name=l23 sig_type=std_logic lab=n1}
C {lab_pin.sym} 380 0 2 0 {name=l24 sig_type=std_logic lab=vss}
T {l=8u keeps the hysteresis narrow} 300 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 0 0 0 {name=M7
l=0.39u
w=8.79u
ng=3
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 640 30 2 0 {name=l25 sig_type=std_logic lab=out}
C {lab_pin.sym} 600 0 0 0 {name=l26 sig_type=std_logic lab=y}
C {lab_pin.sym} 640 -30 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 640 0 2 0 {name=l28 sig_type=std_logic lab=vdd}
T {as ps_cell M7} 560 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 0 0 0 {name=M8
l=0.62u
w=2.86u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 900 -30 2 0 {name=l29 sig_type=std_logic lab=out}
C {lab_pin.sym} 860 0 0 0 {name=l30 sig_type=std_logic lab=y}
C {lab_pin.sym} 900 30 0 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 900 0 2 0 {name=l32 sig_type=std_logic lab=vss}
T {w trims the gate shrink against loop_or} 820 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 200 0 0 {name=M9
l=0.13u
w=16u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 120 170 2 0 {name=l33 sig_type=std_logic lab=nt}
C {lab_pin.sym} 80 200 0 0 {name=l34 sig_type=std_logic lab=b}
C {lab_pin.sym} 120 230 0 0 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 200 2 0 {name=l36 sig_type=std_logic lab=vss}
T {wide so that the stack keeps the cell edges, 4 fingers} 40 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 200 0 0 {name=M10
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 380 230 2 0 {name=l37 sig_type=std_logic lab=y}
C {lab_pin.sym} 340 200 0 0 {name=l38 sig_type=std_logic lab=b}
C {lab_pin.sym} 380 170 0 0 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 200 2 0 {name=l40 sig_type=std_logic lab=vdd}
T {run low only, small to keep y light} 300 245 0 0 0.2 0.2 {}
C {capa.sym} 100 400 0 0 {name=C1
m=1
value=1f}
C {lab_pin.sym} 100 370 2 0 {name=l41 sig_type=std_logic lab=y}
C {lab_pin.sym} 100 430 2 0 {name=l42 sig_type=std_logic lab=vss}
T {wire estimate} 40 445 0 0 0.2 0.2 {}
C {capa.sym} 360 400 0 0 {name=C2
m=1
value=5f}
C {lab_pin.sym} 360 370 2 0 {name=l43 sig_type=std_logic lab=out}
C {lab_pin.sym} 360 430 2 0 {name=l44 sig_type=std_logic lab=vss}
T {wire estimate, next cell and tap} 300 445 0 0 0.2 0.2 {}
T {loop return, a is a ps_cell input, M8 trims the gate shrink} -200 -300 0 0 0.3 0.3 {}
