v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {r} -40 -355 0 0 0.2 0.2 {}
T {r} -40 -205 0 0 0.2 0.2 {}
T {r} -40 -55 0 0 0.2 0.2 {}
T {r} 260 -355 0 0 0.2 0.2 {}
T {r} 260 -205 0 0 0.2 0.2 {}
T {r} 260 -55 0 0 0.2 0.2 {}
T {r} 560 -355 0 0 0.2 0.2 {}
T {r} 560 -205 0 0 0.2 0.2 {}
T {r} 560 -55 0 0 0.2 0.2 {}
T {r} 860 -355 0 0 0.2 0.2 {}
T {r} 860 -205 0 0 0.2 0.2 {}
C {iopin.sym} -200 -160 0 0 {name=p1 lab=vdd}
C {ipin.sym} -200 -130 0 0 {name=p2 lab=clk}
C {opin.sym} -200 -100 0 0 {name=p3 lab=q}
C {iopin.sym} -200 -70 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=M1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -430 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=x}
C {lab_pin.sym} 20 -370 0 0 {name=l3 lab=n1}
C {lab_pin.sym} 20 -400 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -250 0 0 {name=M2 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -280 0 0 {name=l5 lab=n1}
C {lab_pin.sym} -20 -250 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 20 -220 0 0 {name=l7 lab=a}
C {lab_pin.sym} 20 -250 0 0 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=M3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=l9 lab=a}
C {lab_pin.sym} -20 -100 0 0 {name=l10 lab=x}
C {lab_pin.sym} 20 -70 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 20 -100 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -400 0 0 {name=M4 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -430 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 280 -400 0 0 {name=l14 lab=clk}
C {lab_pin.sym} 320 -370 0 0 {name=l15 lab=b}
C {lab_pin.sym} 320 -400 0 0 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -250 0 0 {name=M5 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -280 0 0 {name=l17 lab=b}
C {lab_pin.sym} 280 -250 0 0 {name=l18 lab=a}
C {lab_pin.sym} 320 -220 0 0 {name=l19 lab=n2}
C {lab_pin.sym} 320 -250 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -100 0 0 {name=M6 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -130 0 0 {name=l21 lab=n2}
C {lab_pin.sym} 280 -100 0 0 {name=l22 lab=clk}
C {lab_pin.sym} 320 -70 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 320 -100 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -400 0 0 {name=M7 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -430 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 580 -400 0 0 {name=l26 lab=b}
C {lab_pin.sym} 620 -370 0 0 {name=l27 lab=x}
C {lab_pin.sym} 620 -400 0 0 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -250 0 0 {name=M8 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -280 0 0 {name=l29 lab=x}
C {lab_pin.sym} 580 -250 0 0 {name=l30 lab=b}
C {lab_pin.sym} 620 -220 0 0 {name=l31 lab=n3}
C {lab_pin.sym} 620 -250 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -100 0 0 {name=M9 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -130 0 0 {name=l33 lab=n3}
C {lab_pin.sym} 580 -100 0 0 {name=l34 lab=clk}
C {lab_pin.sym} 620 -70 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 620 -100 0 0 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -400 0 0 {name=M10P l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -430 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 880 -400 0 0 {name=l38 lab=x}
C {lab_pin.sym} 920 -370 0 0 {name=l39 lab=q}
C {lab_pin.sym} 920 -400 0 0 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -250 0 0 {name=M10N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -280 0 0 {name=l41 lab=q}
C {lab_pin.sym} 880 -250 0 0 {name=l42 lab=x}
C {lab_pin.sym} 920 -220 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 920 -250 0 0 {name=l44 lab=vss}
