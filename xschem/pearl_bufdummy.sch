v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {as in pearl_buf} 260 -355 0 0 0.2 0.2 {}
T {as in pearl_buf} 260 -55 0 0 0.2 0.2 {}
T {as in pearl_buf} 560 -355 0 0 0.2 0.2 {}
T {as in pearl_buf} 560 -205 0 0 0.2 0.2 {}
T {as in pearl_buf} 560 45 0 0 0.2 0.2 {}
T {as in pearl_buf} 560 195 0 0 0.2 0.2 {}
T {parks the gates low: no static current} 860 -355 0 0 0.2 0.2 {}
T {parks the gates low: no static current} 860 45 0 0 0.2 0.2 {}
C {iopin.sym} -200 -160 0 0 {name=p1 lab=vdd}
C {ipin.sym} -200 -130 0 0 {name=p2 lab=inp}
C {ipin.sym} -200 -100 0 0 {name=p3 lab=inn}
C {iopin.sym} -200 -70 0 0 {name=p4 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 300 -400 0 0 {name=C1 model=cap_cmim w=4e-6 l=4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 -430 0 0 {name=l1 lab=inp}
C {lab_pin.sym} 300 -370 0 0 {name=l2 lab=ga}
C {sg13g2_pr/cap_cmim.sym} 300 -100 0 0 {name=C2 model=cap_cmim w=4e-6 l=4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 -130 0 0 {name=l3 lab=inn}
C {lab_pin.sym} 300 -70 0 0 {name=l4 lab=gb}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -400 0 0 {name=M1P l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -430 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 580 -400 0 0 {name=l6 lab=ga}
C {lab_pin.sym} 620 -370 0 0 {name=l7 lab=oa}
C {lab_pin.sym} 620 -400 0 0 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -250 0 0 {name=M1N l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -280 0 0 {name=l9 lab=oa}
C {lab_pin.sym} 580 -250 0 0 {name=l10 lab=ga}
C {lab_pin.sym} 620 -220 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 620 -250 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M2P l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=gb}
C {lab_pin.sym} 620 30 0 0 {name=l15 lab=ob}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 150 0 0 {name=M2N l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 120 0 0 {name=l17 lab=ob}
C {lab_pin.sym} 580 150 0 0 {name=l18 lab=gb}
C {lab_pin.sym} 620 180 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 620 150 0 0 {name=l20 lab=vss}
C {sg13g2_pr/rppd.sym} 900 -400 0 0 {name=R1 w=0.5e-6 l=60e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 -430 0 0 {name=l21 lab=ga}
C {lab_pin.sym} 900 -370 0 0 {name=l22 lab=vss}
C {sg13g2_pr/rppd.sym} 900 0 0 0 {name=R2 w=0.5e-6 l=60e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 -30 0 0 {name=l23 lab=gb}
C {lab_pin.sym} 900 30 0 0 {name=l24 lab=vss}
