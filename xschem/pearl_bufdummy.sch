v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {as in pearl_buf} 260 -355 0 0 0.2 0.2 {}
T {as in pearl_buf} 260 -205 0 0 0.2 0.2 {}
T {as the preamplifier PMOS, 1.2 times wide: channel on, no current} 560 -355 0 0 0.2 0.2 {}
T {as the preamplifier NMOS, 1.2 times wide: channel on, no current} 560 -205 0 0 0.2 0.2 {}
T {about 8.5 kOhm to vdd: matches the input loss of pearl_buf} 860 -355 0 0 0.2 0.2 {}
T {about 8.5 kOhm to vss: matches the input loss of pearl_buf} 860 -205 0 0 0.2 0.2 {}
T {as in pearl_buf} 260 -55 0 0 0.2 0.2 {}
T {as in pearl_buf} 260 95 0 0 0.2 0.2 {}
T {as the preamplifier PMOS, 1.2 times wide: channel on, no current} 560 -55 0 0 0.2 0.2 {}
T {as the preamplifier NMOS, 1.2 times wide: channel on, no current} 560 95 0 0 0.2 0.2 {}
T {about 8.5 kOhm to vdd: matches the input loss of pearl_buf} 860 -55 0 0 0.2 0.2 {}
T {about 8.5 kOhm to vss: matches the input loss of pearl_buf} 860 95 0 0 0.2 0.2 {}
C {iopin.sym} -200 -160 0 0 {name=p1 lab=vdd}
C {ipin.sym} -200 -130 0 0 {name=p2 lab=inp}
C {ipin.sym} -200 -100 0 0 {name=p3 lab=inn}
C {iopin.sym} -200 -70 0 0 {name=p4 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 300 -400 0 0 {name=C1 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 -430 0 0 {name=l1 lab=inp}
C {lab_pin.sym} 300 -370 0 0 {name=l2 lab=na}
C {sg13g2_pr/cap_cmim.sym} 300 -250 0 0 {name=C2 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 -280 0 0 {name=l3 lab=inp}
C {lab_pin.sym} 300 -220 0 0 {name=l4 lab=pa}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -400 0 0 {name=M1 l=0.13u w=7.2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -430 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 580 -400 0 0 {name=l6 lab=pa}
C {lab_pin.sym} 620 -370 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 620 -400 0 0 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -250 0 0 {name=M2 l=0.2u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -280 0 0 {name=l9 lab=vss}
C {lab_pin.sym} 580 -250 0 0 {name=l10 lab=na}
C {lab_pin.sym} 620 -220 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 620 -250 0 0 {name=l12 lab=vss}
C {sg13g2_pr/rppd.sym} 900 -400 0 0 {name=R1 w=0.5e-6 l=16e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 -430 0 0 {name=l13 lab=na}
C {lab_pin.sym} 900 -370 0 0 {name=l14 lab=vdd}
C {sg13g2_pr/rppd.sym} 900 -250 0 0 {name=R2 w=0.5e-6 l=16e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 -280 0 0 {name=l15 lab=pa}
C {lab_pin.sym} 900 -220 0 0 {name=l16 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 300 -100 0 0 {name=C3 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 -130 0 0 {name=l17 lab=inn}
C {lab_pin.sym} 300 -70 0 0 {name=l18 lab=nb}
C {sg13g2_pr/cap_cmim.sym} 300 50 0 0 {name=C4 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 20 0 0 {name=l19 lab=inn}
C {lab_pin.sym} 300 80 0 0 {name=l20 lab=pb}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -100 0 0 {name=M3 l=0.13u w=7.2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -130 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 580 -100 0 0 {name=l22 lab=pb}
C {lab_pin.sym} 620 -70 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 620 -100 0 0 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 50 0 0 {name=M4 l=0.2u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 20 0 0 {name=l25 lab=vss}
C {lab_pin.sym} 580 50 0 0 {name=l26 lab=nb}
C {lab_pin.sym} 620 80 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 620 50 0 0 {name=l28 lab=vss}
C {sg13g2_pr/rppd.sym} 900 -100 0 0 {name=R3 w=0.5e-6 l=16e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 -130 0 0 {name=l29 lab=nb}
C {lab_pin.sym} 900 -70 0 0 {name=l30 lab=vdd}
C {sg13g2_pr/rppd.sym} 900 50 0 0 {name=R4 w=0.5e-6 l=16e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 20 0 0 {name=l31 lab=pb}
C {lab_pin.sym} 900 80 0 0 {name=l32 lab=vss}
