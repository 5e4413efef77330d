v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p_rst lab=rst}
C {ipin.sym} -400 -360 0 0 {name=p_vbp lab=vbp}
C {opin.sym} -400 -320 0 0 {name=p_out lab=out}
C {iopin.sym} -400 -280 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -400 -240 0 0 {name=p_vss lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MI1 w=0.5u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 20 -30 0 1 {name=l_MI1_D lab=rstb}
C {lab_pin.sym} -20 0 0 0 {name=l_MI1_G lab=rst}
C {lab_pin.sym} 20 30 0 1 {name=l_MI1_S lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l_MI1_B lab=vss}
T {reset inverter} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 0 0 0 {name=MI2 w=1u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 440 30 0 1 {name=l_MI2_D lab=rstb}
C {lab_pin.sym} 400 0 0 0 {name=l_MI2_G lab=rst}
C {lab_pin.sym} 440 -30 0 1 {name=l_MI2_S lab=vdd}
C {lab_pin.sym} 440 0 0 1 {name=l_MI2_B lab=vdd}
T {reset inverter} 460 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 0 0 0 {name=MB1 w=1u l=2u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 860 30 0 1 {name=l_MB1_D lab=nr}
C {lab_pin.sym} 820 0 0 0 {name=l_MB1_G lab=vbp}
C {lab_pin.sym} 860 -30 0 1 {name=l_MB1_S lab=vdd}
C {lab_pin.sym} 860 0 0 1 {name=l_MB1_B lab=vdd}
T {a third of the bias branch} 880 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 0 0 0 {name=MB2 w=1u l=1u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 1280 -30 0 1 {name=l_MB2_D lab=nr}
C {lab_pin.sym} 1240 0 0 0 {name=l_MB2_G lab=nr}
C {lab_pin.sym} 1280 30 0 1 {name=l_MB2_S lab=vss}
C {lab_pin.sym} 1280 0 0 1 {name=l_MB2_B lab=vss}
T {local nmos mirror} 1300 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 0 0 0 {name=MB3 w=1u l=1u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 1700 -30 0 1 {name=l_MB3_D lab=vpcr}
C {lab_pin.sym} 1660 0 0 0 {name=l_MB3_G lab=nr}
C {lab_pin.sym} 1700 30 0 1 {name=l_MB3_S lab=vss}
C {lab_pin.sym} 1700 0 0 1 {name=l_MB3_B lab=vss}
T {local nmos mirror} 1720 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=MB4 w=0.5u l=4u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 2120 30 0 1 {name=l_MB4_D lab=vpcr}
C {lab_pin.sym} 2080 0 0 0 {name=l_MB4_G lab=vpcr}
C {lab_pin.sym} 2120 -30 0 1 {name=l_MB4_S lab=vdd}
C {lab_pin.sym} 2120 0 0 1 {name=l_MB4_B lab=vdd}
T {same density as M6D in the bias} 2140 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 240 0 0 {name=MR w=19.92u l=2u ng=6 model=sg13_lv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 20 270 0 1 {name=l_MR_D lab=xr}
C {lab_pin.sym} -20 240 0 0 {name=l_MR_G lab=vbp}
C {lab_pin.sym} 20 210 0 1 {name=l_MR_S lab=vdd}
C {lab_pin.sym} 20 240 0 1 {name=l_MR_B lab=vdd}
T {6.64 times M3, widest pulse under 10.5 ns at ss_cold} 40 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 240 0 0 {name=MRC w=18u l=0.5u ng=6 model=sg13_lv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 440 270 0 1 {name=l_MRC_D lab=c}
C {lab_pin.sym} 400 240 0 0 {name=l_MRC_G lab=vpcr}
C {lab_pin.sym} 440 210 0 1 {name=l_MRC_S lab=xr}
C {lab_pin.sym} 440 240 0 1 {name=l_MRC_B lab=vdd}
T {cascode for supply rejection} 460 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 240 0 0 {name=MSO w=1u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 860 210 0 1 {name=l_MSO_D lab=c}
C {lab_pin.sym} 820 240 0 0 {name=l_MSO_G lab=rstb}
C {lab_pin.sym} 860 270 0 1 {name=l_MSO_S lab=out}
C {lab_pin.sym} 860 240 0 1 {name=l_MSO_B lab=vss}
T {steers the current to out} 880 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 240 0 0 {name=MSD w=1u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 1280 210 0 1 {name=l_MSD_D lab=c}
C {lab_pin.sym} 1240 240 0 0 {name=l_MSD_G lab=rst}
C {lab_pin.sym} 1280 270 0 1 {name=l_MSD_S lab=vss}
C {lab_pin.sym} 1280 240 0 1 {name=l_MSD_B lab=vss}
T {steers the current to vss in reset} 1300 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 240 0 0 {name=MZ w=0.3u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 1700 210 0 1 {name=l_MZ_D lab=out}
C {lab_pin.sym} 1660 240 0 0 {name=l_MZ_G lab=rst}
C {lab_pin.sym} 1700 270 0 1 {name=l_MZ_S lab=vss}
C {lab_pin.sym} 1700 240 0 1 {name=l_MZ_B lab=vss}
T {reset, small to limit injection} 1720 280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 240 0 0 {name=C1 w=14u l=14u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 2100 210 0 1 {name=l_C1_P lab=out}
C {lab_pin.sym} 2100 270 0 1 {name=l_C1_M lab=vss}
T {about 300 fF} 2140 280 0 0 0.2 0.2 {}
C {capa.sym} 0 720 0 0 {name=CW1 m=1 value=3f}
C {lab_pin.sym} 0 690 0 0 {name=l_CW1_p lab=out}
C {lab_pin.sym} 0 750 0 0 {name=l_CW1_m lab=vss}
T {wire estimate, ramp to comparator} 20 760 0 0 0.2 0.2 {}
C {capa.sym} 300 720 0 0 {name=CW2 m=1 value=1f}
C {lab_pin.sym} 300 690 0 0 {name=l_CW2_p lab=c}
C {lab_pin.sym} 300 750 0 0 {name=l_CW2_m lab=vss}
T {wire estimate} 320 760 0 0 0.2 0.2 {}
