v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {2 um: a rises within a 45% low phase} -40 -355 0 0 0.2 0.2 {}
T {2 um, in series with the data pull-up} -40 -205 0 0 0.2 0.2 {}
T {pull-down of a} -40 -55 0 0 0.2 0.2 {}
T {1.5 um: precharge of b} 260 -355 0 0 0.2 0.2 {}
T {1.5 um: evaluates a into b} 260 -205 0 0 0.2 0.2 {}
T {clock foot of b and its keeper} 260 -55 0 0 0.2 0.2 {}
T {2.5 um: x rises in time at ss_cold} 560 -355 0 0 0.2 0.2 {}
T {2 um: x falls within a short high phase} 560 -205 0 0 0.2 0.2 {}
T {clock foot of x} 560 -55 0 0 0.2 0.2 {}
T {drives the next stage clock} 860 -355 0 0 0.2 0.2 {}
T {drives the next stage clock} 860 -205 0 0 0.2 0.2 {}
T {3 um long: weak keeper supply} 1160 -355 0 0 0.2 0.2 {}
T {holds x while clk is low} 1160 -205 0 0 0.2 0.2 {}
T {holds x while clk is low} 1160 -55 0 0 0.2 0.2 {}
T {3 um long: weak keeper return} 1160 95 0 0 0.2 0.2 {}
T {3 um long: weak keeper supply} 1460 -355 0 0 0.2 0.2 {}
T {holds b while clk is high} 1460 -205 0 0 0.2 0.2 {}
T {holds b while clk is high} 1460 -55 0 0 0.2 0.2 {}
T {3 um long: returns through the clock foot} 1460 95 0 0 0.2 0.2 {}
C {iopin.sym} -200 -160 0 0 {name=p1 lab=vdd}
C {ipin.sym} -200 -130 0 0 {name=p2 lab=clk}
C {opin.sym} -200 -100 0 0 {name=p3 lab=q}
C {iopin.sym} -200 -70 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=M1 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -430 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=x}
C {lab_pin.sym} 20 -370 0 0 {name=l3 lab=n1}
C {lab_pin.sym} 20 -400 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -250 0 0 {name=M2 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -280 0 0 {name=l5 lab=n1}
C {lab_pin.sym} -20 -250 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 20 -220 0 0 {name=l7 lab=a}
C {lab_pin.sym} 20 -250 0 0 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=M3 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=l9 lab=a}
C {lab_pin.sym} -20 -100 0 0 {name=l10 lab=x}
C {lab_pin.sym} 20 -70 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 20 -100 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -400 0 0 {name=M4 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -430 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 280 -400 0 0 {name=l14 lab=clk}
C {lab_pin.sym} 320 -370 0 0 {name=l15 lab=b}
C {lab_pin.sym} 320 -400 0 0 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -250 0 0 {name=M5 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -280 0 0 {name=l17 lab=b}
C {lab_pin.sym} 280 -250 0 0 {name=l18 lab=a}
C {lab_pin.sym} 320 -220 0 0 {name=l19 lab=n2}
C {lab_pin.sym} 320 -250 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -100 0 0 {name=M6 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -130 0 0 {name=l21 lab=n2}
C {lab_pin.sym} 280 -100 0 0 {name=l22 lab=clk}
C {lab_pin.sym} 320 -70 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 320 -100 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -400 0 0 {name=M7 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -430 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 580 -400 0 0 {name=l26 lab=b}
C {lab_pin.sym} 620 -370 0 0 {name=l27 lab=x}
C {lab_pin.sym} 620 -400 0 0 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -250 0 0 {name=M8 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -280 0 0 {name=l29 lab=x}
C {lab_pin.sym} 580 -250 0 0 {name=l30 lab=b}
C {lab_pin.sym} 620 -220 0 0 {name=l31 lab=n3}
C {lab_pin.sym} 620 -250 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -100 0 0 {name=M9 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -130 0 0 {name=l33 lab=n3}
C {lab_pin.sym} 580 -100 0 0 {name=l34 lab=clk}
C {lab_pin.sym} 620 -70 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 620 -100 0 0 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -400 0 0 {name=M10 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -430 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 880 -400 0 0 {name=l38 lab=x}
C {lab_pin.sym} 920 -370 0 0 {name=l39 lab=q}
C {lab_pin.sym} 920 -400 0 0 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -250 0 0 {name=M11 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -280 0 0 {name=l41 lab=q}
C {lab_pin.sym} 880 -250 0 0 {name=l42 lab=x}
C {lab_pin.sym} 920 -220 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 920 -250 0 0 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -400 0 0 {name=M12 l=3.0u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -430 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 1180 -400 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 1220 -370 0 0 {name=l47 lab=k1}
C {lab_pin.sym} 1220 -400 0 0 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -250 0 0 {name=M13 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -280 0 0 {name=l49 lab=k1}
C {lab_pin.sym} 1180 -250 0 0 {name=l50 lab=q}
C {lab_pin.sym} 1220 -220 0 0 {name=l51 lab=x}
C {lab_pin.sym} 1220 -250 0 0 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -100 0 0 {name=M14 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -130 0 0 {name=l53 lab=x}
C {lab_pin.sym} 1180 -100 0 0 {name=l54 lab=q}
C {lab_pin.sym} 1220 -70 0 0 {name=l55 lab=k2}
C {lab_pin.sym} 1220 -100 0 0 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 50 0 0 {name=M15 l=3.0u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 20 0 0 {name=l57 lab=k2}
C {lab_pin.sym} 1180 50 0 0 {name=l58 lab=vdd}
C {lab_pin.sym} 1220 80 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 1220 50 0 0 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -400 0 0 {name=M16 l=3.0u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -430 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 1480 -400 0 0 {name=l62 lab=vss}
C {lab_pin.sym} 1520 -370 0 0 {name=l63 lab=k3}
C {lab_pin.sym} 1520 -400 0 0 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -250 0 0 {name=M17 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -280 0 0 {name=l65 lab=k3}
C {lab_pin.sym} 1480 -250 0 0 {name=l66 lab=x}
C {lab_pin.sym} 1520 -220 0 0 {name=l67 lab=b}
C {lab_pin.sym} 1520 -250 0 0 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -100 0 0 {name=M18 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -130 0 0 {name=l69 lab=b}
C {lab_pin.sym} 1480 -100 0 0 {name=l70 lab=x}
C {lab_pin.sym} 1520 -70 0 0 {name=l71 lab=k4}
C {lab_pin.sym} 1520 -100 0 0 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 50 0 0 {name=M19 l=3.0u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 20 0 0 {name=l73 lab=k4}
C {lab_pin.sym} 1480 50 0 0 {name=l74 lab=vdd}
C {lab_pin.sym} 1520 80 0 0 {name=l75 lab=n2}
C {lab_pin.sym} 1520 50 0 0 {name=l76 lab=vss}
