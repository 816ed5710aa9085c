v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {minimum: static control} -40 -355 0 0 0.2 0.2 {}
T {minimum: static control} -40 -205 0 0 0.2 0.2 {}
T {55 fF: 0.8 of the swing reaches the gate} 260 -355 0 0 0.2 0.2 {}
T {55 fF: the PMOS adds its gm} 260 -205 0 0 0.2 0.2 {}
T {three times the vbp diode: about 0.2 mA class-A} 560 -355 0 0 0.2 0.2 {}
T {L 0.2: lower threshold, gain at ss_cold} 560 -205 0 0 0.2 0.2 {}
T {about 32 kOhm: self-bias, corner far below 1.5 GHz} 860 -355 0 0 0.2 0.2 {}
T {about 32 kOhm: vbp to the PMOS gate} 860 -205 0 0 0.2 0.2 {}
T {55 fF: 0.8 of the swing reaches the gate} 260 -55 0 0 0.2 0.2 {}
T {55 fF: the PMOS adds its gm} 260 95 0 0 0.2 0.2 {}
T {three times the vbp diode: about 0.2 mA class-A} 560 -55 0 0 0.2 0.2 {}
T {L 0.2: lower threshold, gain at ss_cold} 560 95 0 0 0.2 0.2 {}
T {about 32 kOhm: self-bias, corner far below 1.5 GHz} 860 -55 0 0 0.2 0.2 {}
T {about 32 kOhm: vbp to the PMOS gate} 860 95 0 0 0.2 0.2 {}
T {55 fF: 0.8 of the swing reaches the gate} 1160 -355 0 0 0.2 0.2 {}
T {55 fF: the PMOS adds its gm} 1160 -205 0 0 0.2 0.2 {}
T {three times the vbp diode: about 0.2 mA class-A} 1460 -355 0 0 0.2 0.2 {}
T {L 0.2: lower threshold, gain at ss_cold} 1460 -205 0 0 0.2 0.2 {}
T {about 32 kOhm: self-bias, corner far below 1.5 GHz} 1760 -355 0 0 0.2 0.2 {}
T {about 32 kOhm: vbp to the PMOS gate} 1760 -205 0 0 0.2 0.2 {}
T {55 fF: 0.8 of the swing reaches the gate} 1160 -55 0 0 0.2 0.2 {}
T {55 fF: the PMOS adds its gm} 1160 95 0 0 0.2 0.2 {}
T {three times the vbp diode: about 0.2 mA class-A} 1460 -55 0 0 0.2 0.2 {}
T {L 0.2: lower threshold, gain at ss_cold} 1460 95 0 0 0.2 0.2 {}
T {about 32 kOhm: self-bias, corner far below 1.5 GHz} 1760 -55 0 0 0.2 0.2 {}
T {about 32 kOhm: vbp to the PMOS gate} 1760 95 0 0 0.2 0.2 {}
T {diode: vbp for every preamplifier PMOS} 2060 -355 0 0 0.2 0.2 {}
T {about 10 kOhm: 65 uA reference at tt} 2060 -205 0 0 0.2 0.2 {}
T {cuts the reference with en low} 2060 -55 0 0 0.2 0.2 {}
T {pulls vbp to vdd with en low} 2060 145 0 0 0.2 0.2 {}
T {55 fF: near full swing at the gate} 2360 -355 0 0 0.2 0.2 {}
T {1.5 times the NMOS: trip at vdd/2 at every corner} 2660 -355 0 0 0.2 0.2 {}
T {self-biased through its own rppd} 2660 -205 0 0 0.2 0.2 {}
T {about 32 kOhm: holds the gate at the trip point} 2960 -355 0 0 0.2 0.2 {}
T {55 fF: near full swing at the gate} 2360 -55 0 0 0.2 0.2 {}
T {1.5 times the NMOS: trip at vdd/2 at every corner} 2660 -55 0 0 0.2 0.2 {}
T {self-biased through its own rppd} 2660 95 0 0 0.2 0.2 {}
T {about 32 kOhm: holds the gate at the trip point} 2960 -55 0 0 0.2 0.2 {}
T {shared header: off with en low} 3260 -355 0 0 0.2 0.2 {}
T {shared footer: off with en low} 3260 -205 0 0 0.2 0.2 {}
T {holds this phase high with en low} 3560 -355 0 0 0.2 0.2 {}
T {off: matches the other phase} 3560 -205 0 0 0.2 0.2 {}
T {holds this phase low with en low} 3560 -55 0 0 0.2 0.2 {}
T {off: matches the other phase} 3560 95 0 0 0.2 0.2 {}
T {weak: cannot latch at small swing} 3860 -355 0 0 0.2 0.2 {}
T {weak: cannot latch at small swing} 3860 -205 0 0 0.2 0.2 {}
T {weak: cannot latch at small swing} 3860 -55 0 0 0.2 0.2 {}
T {weak: cannot latch at small swing} 3860 95 0 0 0.2 0.2 {}
T {1.5 times the NMOS: trip at vdd/2} 4160 -355 0 0 0.2 0.2 {}
T {restores full swing} 4160 -205 0 0 0.2 0.2 {}
T {1.5 times the NMOS: trip at vdd/2} 4160 -55 0 0 0.2 0.2 {}
T {restores full swing} 4160 95 0 0 0.2 0.2 {}
T {twice the NMOS: evens the clk_out edges} 4460 -355 0 0 0.2 0.2 {}
T {pre-driver} 4460 -205 0 0 0.2 0.2 {}
T {twice the NMOS: evens the clk_out edges} 4460 -55 0 0 0.2 0.2 {}
T {pre-driver} 4460 95 0 0 0.2 0.2 {}
T {a third of the pre-driver: holds the phases in antiphase} 4760 -355 0 0 0.2 0.2 {}
T {a third of the pre-driver: holds the phases in antiphase} 4760 -205 0 0 0.2 0.2 {}
T {a third of the pre-driver: holds the phases in antiphase} 4760 -55 0 0 0.2 0.2 {}
T {a third of the pre-driver: holds the phases in antiphase} 4760 95 0 0 0.2 0.2 {}
T {1.8 times the NMOS: centres the clk_out duty cycle at the slow corners} 5060 -355 0 0 0.2 0.2 {}
T {drives the divider and 20 fF} 5060 -205 0 0 0.2 0.2 {}
T {copy of the clk_out driver} 5060 -55 0 0 0.2 0.2 {}
T {copy of the clk_out driver} 5060 95 0 0 0.2 0.2 {}
T {30 fF: the divider input and 20 fF on clk_out} 5360 -55 0 0 0.2 0.2 {}
C {iopin.sym} -200 -160 0 0 {name=p1 lab=vdd}
C {ipin.sym} -200 -130 0 0 {name=p2 lab=inp}
C {ipin.sym} -200 -100 0 0 {name=p3 lab=inn}
C {ipin.sym} -200 -70 0 0 {name=p4 lab=en}
C {opin.sym} -200 -40 0 0 {name=p5 lab=clk_out}
C {iopin.sym} -200 -10 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=M1 l=0.13u w=0.22u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -430 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=en}
C {lab_pin.sym} 20 -370 0 0 {name=l3 lab=enb}
C {lab_pin.sym} 20 -400 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -250 0 0 {name=M2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -280 0 0 {name=l5 lab=enb}
C {lab_pin.sym} -20 -250 0 0 {name=l6 lab=en}
C {lab_pin.sym} 20 -220 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 -250 0 0 {name=l8 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 300 -400 0 0 {name=C1 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 -430 0 0 {name=l9 lab=inp}
C {lab_pin.sym} 300 -370 0 0 {name=l10 lab=na1}
C {sg13g2_pr/cap_cmim.sym} 300 -250 0 0 {name=C2 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 -280 0 0 {name=l11 lab=inp}
C {lab_pin.sym} 300 -220 0 0 {name=l12 lab=pa1}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -400 0 0 {name=M3 l=0.13u w=6.0u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -430 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 580 -400 0 0 {name=l14 lab=pa1}
C {lab_pin.sym} 620 -370 0 0 {name=l15 lab=xa1}
C {lab_pin.sym} 620 -400 0 0 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -250 0 0 {name=M4 l=0.2u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -280 0 0 {name=l17 lab=xa1}
C {lab_pin.sym} 580 -250 0 0 {name=l18 lab=na1}
C {lab_pin.sym} 620 -220 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 620 -250 0 0 {name=l20 lab=vss}
C {sg13g2_pr/rppd.sym} 900 -400 0 0 {name=R1 w=0.5e-6 l=60e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 -430 0 0 {name=l21 lab=xa1}
C {lab_pin.sym} 900 -370 0 0 {name=l22 lab=na1}
C {sg13g2_pr/rppd.sym} 900 -250 0 0 {name=R2 w=0.5e-6 l=60e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 -280 0 0 {name=l23 lab=vbp}
C {lab_pin.sym} 900 -220 0 0 {name=l24 lab=pa1}
C {sg13g2_pr/cap_cmim.sym} 300 -100 0 0 {name=C3 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 -130 0 0 {name=l25 lab=inn}
C {lab_pin.sym} 300 -70 0 0 {name=l26 lab=nb1}
C {sg13g2_pr/cap_cmim.sym} 300 50 0 0 {name=C4 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 20 0 0 {name=l27 lab=inn}
C {lab_pin.sym} 300 80 0 0 {name=l28 lab=pb1}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -100 0 0 {name=M5 l=0.13u w=6.0u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -130 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 580 -100 0 0 {name=l30 lab=pb1}
C {lab_pin.sym} 620 -70 0 0 {name=l31 lab=xb1}
C {lab_pin.sym} 620 -100 0 0 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 50 0 0 {name=M6 l=0.2u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 20 0 0 {name=l33 lab=xb1}
C {lab_pin.sym} 580 50 0 0 {name=l34 lab=nb1}
C {lab_pin.sym} 620 80 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 620 50 0 0 {name=l36 lab=vss}
C {sg13g2_pr/rppd.sym} 900 -100 0 0 {name=R3 w=0.5e-6 l=60e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 -130 0 0 {name=l37 lab=xb1}
C {lab_pin.sym} 900 -70 0 0 {name=l38 lab=nb1}
C {sg13g2_pr/rppd.sym} 900 50 0 0 {name=R4 w=0.5e-6 l=60e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 20 0 0 {name=l39 lab=vbp}
C {lab_pin.sym} 900 80 0 0 {name=l40 lab=pb1}
C {sg13g2_pr/cap_cmim.sym} 1200 -400 0 0 {name=C5 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -430 0 0 {name=l41 lab=xa1}
C {lab_pin.sym} 1200 -370 0 0 {name=l42 lab=na2}
C {sg13g2_pr/cap_cmim.sym} 1200 -250 0 0 {name=C6 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -280 0 0 {name=l43 lab=xa1}
C {lab_pin.sym} 1200 -220 0 0 {name=l44 lab=pa2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -400 0 0 {name=M7 l=0.13u w=6.0u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -430 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 1480 -400 0 0 {name=l46 lab=pa2}
C {lab_pin.sym} 1520 -370 0 0 {name=l47 lab=xa2}
C {lab_pin.sym} 1520 -400 0 0 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -250 0 0 {name=M8 l=0.2u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -280 0 0 {name=l49 lab=xa2}
C {lab_pin.sym} 1480 -250 0 0 {name=l50 lab=na2}
C {lab_pin.sym} 1520 -220 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 1520 -250 0 0 {name=l52 lab=vss}
C {sg13g2_pr/rppd.sym} 1800 -400 0 0 {name=R5 w=0.5e-6 l=60e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 -430 0 0 {name=l53 lab=xa2}
C {lab_pin.sym} 1800 -370 0 0 {name=l54 lab=na2}
C {sg13g2_pr/rppd.sym} 1800 -250 0 0 {name=R6 w=0.5e-6 l=60e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 -280 0 0 {name=l55 lab=vbp}
C {lab_pin.sym} 1800 -220 0 0 {name=l56 lab=pa2}
C {sg13g2_pr/cap_cmim.sym} 1200 -100 0 0 {name=C7 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -130 0 0 {name=l57 lab=xb1}
C {lab_pin.sym} 1200 -70 0 0 {name=l58 lab=nb2}
C {sg13g2_pr/cap_cmim.sym} 1200 50 0 0 {name=C8 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 20 0 0 {name=l59 lab=xb1}
C {lab_pin.sym} 1200 80 0 0 {name=l60 lab=pb2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -100 0 0 {name=M9 l=0.13u w=6.0u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -130 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 1480 -100 0 0 {name=l62 lab=pb2}
C {lab_pin.sym} 1520 -70 0 0 {name=l63 lab=xb2}
C {lab_pin.sym} 1520 -100 0 0 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 50 0 0 {name=M10 l=0.2u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 20 0 0 {name=l65 lab=xb2}
C {lab_pin.sym} 1480 50 0 0 {name=l66 lab=nb2}
C {lab_pin.sym} 1520 80 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 1520 50 0 0 {name=l68 lab=vss}
C {sg13g2_pr/rppd.sym} 1800 -100 0 0 {name=R7 w=0.5e-6 l=60e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 -130 0 0 {name=l69 lab=xb2}
C {lab_pin.sym} 1800 -70 0 0 {name=l70 lab=nb2}
C {sg13g2_pr/rppd.sym} 1800 50 0 0 {name=R8 w=0.5e-6 l=60e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 20 0 0 {name=l71 lab=vbp}
C {lab_pin.sym} 1800 80 0 0 {name=l72 lab=pb2}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -400 0 0 {name=M11 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -430 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 2080 -400 0 0 {name=l74 lab=vbp}
C {lab_pin.sym} 2120 -370 0 0 {name=l75 lab=vbp}
C {lab_pin.sym} 2120 -400 0 0 {name=l76 lab=vdd}
C {sg13g2_pr/rppd.sym} 2100 -250 0 0 {name=R9 w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 -280 0 0 {name=l77 lab=vbp}
C {lab_pin.sym} 2100 -220 0 0 {name=l78 lab=nref}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -100 0 0 {name=M12 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -130 0 0 {name=l79 lab=nref}
C {lab_pin.sym} 2080 -100 0 0 {name=l80 lab=en}
C {lab_pin.sym} 2120 -70 0 0 {name=l81 lab=vss}
C {lab_pin.sym} 2120 -100 0 0 {name=l82 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 100 0 0 {name=M13 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 70 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 2080 100 0 0 {name=l84 lab=en}
C {lab_pin.sym} 2120 130 0 0 {name=l85 lab=vbp}
C {lab_pin.sym} 2120 100 0 0 {name=l86 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 2400 -400 0 0 {name=C9 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2400 -430 0 0 {name=l87 lab=xa2}
C {lab_pin.sym} 2400 -370 0 0 {name=l88 lab=ga}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -400 0 0 {name=M14 l=0.13u w=4.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 -430 0 0 {name=l89 lab=sp}
C {lab_pin.sym} 2680 -400 0 0 {name=l90 lab=ga}
C {lab_pin.sym} 2720 -370 0 0 {name=l91 lab=oa}
C {lab_pin.sym} 2720 -400 0 0 {name=l92 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 -250 0 0 {name=M15 l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 -280 0 0 {name=l93 lab=oa}
C {lab_pin.sym} 2680 -250 0 0 {name=l94 lab=ga}
C {lab_pin.sym} 2720 -220 0 0 {name=l95 lab=sn}
C {lab_pin.sym} 2720 -250 0 0 {name=l96 lab=vss}
C {sg13g2_pr/rppd.sym} 3000 -400 0 0 {name=R10 w=0.5e-6 l=60e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3000 -430 0 0 {name=l97 lab=oa}
C {lab_pin.sym} 3000 -370 0 0 {name=l98 lab=ga}
C {sg13g2_pr/cap_cmim.sym} 2400 -100 0 0 {name=C10 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2400 -130 0 0 {name=l99 lab=xb2}
C {lab_pin.sym} 2400 -70 0 0 {name=l100 lab=gb}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -100 0 0 {name=M16 l=0.13u w=4.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 -130 0 0 {name=l101 lab=sp}
C {lab_pin.sym} 2680 -100 0 0 {name=l102 lab=gb}
C {lab_pin.sym} 2720 -70 0 0 {name=l103 lab=ob}
C {lab_pin.sym} 2720 -100 0 0 {name=l104 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 50 0 0 {name=M17 l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 20 0 0 {name=l105 lab=ob}
C {lab_pin.sym} 2680 50 0 0 {name=l106 lab=gb}
C {lab_pin.sym} 2720 80 0 0 {name=l107 lab=sn}
C {lab_pin.sym} 2720 50 0 0 {name=l108 lab=vss}
C {sg13g2_pr/rppd.sym} 3000 -100 0 0 {name=R11 w=0.5e-6 l=60e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3000 -130 0 0 {name=l109 lab=ob}
C {lab_pin.sym} 3000 -70 0 0 {name=l110 lab=gb}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 -400 0 0 {name=M18 l=0.13u w=6.0u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3320 -430 0 0 {name=l111 lab=vdd}
C {lab_pin.sym} 3280 -400 0 0 {name=l112 lab=enb}
C {lab_pin.sym} 3320 -370 0 0 {name=l113 lab=sp}
C {lab_pin.sym} 3320 -400 0 0 {name=l114 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 -250 0 0 {name=M19 l=0.13u w=4.0u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3320 -280 0 0 {name=l115 lab=sn}
C {lab_pin.sym} 3280 -250 0 0 {name=l116 lab=en}
C {lab_pin.sym} 3320 -220 0 0 {name=l117 lab=vss}
C {lab_pin.sym} 3320 -250 0 0 {name=l118 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 -400 0 0 {name=M20 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 -430 0 0 {name=l119 lab=vdd}
C {lab_pin.sym} 3580 -400 0 0 {name=l120 lab=en}
C {lab_pin.sym} 3620 -370 0 0 {name=l121 lab=oa}
C {lab_pin.sym} 3620 -400 0 0 {name=l122 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 -250 0 0 {name=M21 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 -280 0 0 {name=l123 lab=oa}
C {lab_pin.sym} 3580 -250 0 0 {name=l124 lab=vss}
C {lab_pin.sym} 3620 -220 0 0 {name=l125 lab=vss}
C {lab_pin.sym} 3620 -250 0 0 {name=l126 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 -100 0 0 {name=M22 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 -130 0 0 {name=l127 lab=ob}
C {lab_pin.sym} 3580 -100 0 0 {name=l128 lab=enb}
C {lab_pin.sym} 3620 -70 0 0 {name=l129 lab=vss}
C {lab_pin.sym} 3620 -100 0 0 {name=l130 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 50 0 0 {name=M23 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 20 0 0 {name=l131 lab=vdd}
C {lab_pin.sym} 3580 50 0 0 {name=l132 lab=vdd}
C {lab_pin.sym} 3620 80 0 0 {name=l133 lab=ob}
C {lab_pin.sym} 3620 50 0 0 {name=l134 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3900 -400 0 0 {name=M24 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3920 -430 0 0 {name=l135 lab=vdd}
C {lab_pin.sym} 3880 -400 0 0 {name=l136 lab=oa}
C {lab_pin.sym} 3920 -370 0 0 {name=l137 lab=ob}
C {lab_pin.sym} 3920 -400 0 0 {name=l138 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3900 -250 0 0 {name=M25 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3920 -280 0 0 {name=l139 lab=ob}
C {lab_pin.sym} 3880 -250 0 0 {name=l140 lab=oa}
C {lab_pin.sym} 3920 -220 0 0 {name=l141 lab=vss}
C {lab_pin.sym} 3920 -250 0 0 {name=l142 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3900 -100 0 0 {name=M26 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3920 -130 0 0 {name=l143 lab=vdd}
C {lab_pin.sym} 3880 -100 0 0 {name=l144 lab=ob}
C {lab_pin.sym} 3920 -70 0 0 {name=l145 lab=oa}
C {lab_pin.sym} 3920 -100 0 0 {name=l146 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3900 50 0 0 {name=M27 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3920 20 0 0 {name=l147 lab=oa}
C {lab_pin.sym} 3880 50 0 0 {name=l148 lab=ob}
C {lab_pin.sym} 3920 80 0 0 {name=l149 lab=vss}
C {lab_pin.sym} 3920 50 0 0 {name=l150 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 -400 0 0 {name=M28 l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 -430 0 0 {name=l151 lab=vdd}
C {lab_pin.sym} 4180 -400 0 0 {name=l152 lab=oa}
C {lab_pin.sym} 4220 -370 0 0 {name=l153 lab=a2}
C {lab_pin.sym} 4220 -400 0 0 {name=l154 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 -250 0 0 {name=M29 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 -280 0 0 {name=l155 lab=a2}
C {lab_pin.sym} 4180 -250 0 0 {name=l156 lab=oa}
C {lab_pin.sym} 4220 -220 0 0 {name=l157 lab=vss}
C {lab_pin.sym} 4220 -250 0 0 {name=l158 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 -100 0 0 {name=M30 l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 -130 0 0 {name=l159 lab=vdd}
C {lab_pin.sym} 4180 -100 0 0 {name=l160 lab=ob}
C {lab_pin.sym} 4220 -70 0 0 {name=l161 lab=b2}
C {lab_pin.sym} 4220 -100 0 0 {name=l162 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 50 0 0 {name=M31 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 20 0 0 {name=l163 lab=b2}
C {lab_pin.sym} 4180 50 0 0 {name=l164 lab=ob}
C {lab_pin.sym} 4220 80 0 0 {name=l165 lab=vss}
C {lab_pin.sym} 4220 50 0 0 {name=l166 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4500 -400 0 0 {name=M32 l=0.13u w=6.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4520 -430 0 0 {name=l167 lab=vdd}
C {lab_pin.sym} 4480 -400 0 0 {name=l168 lab=a2}
C {lab_pin.sym} 4520 -370 0 0 {name=l169 lab=a3}
C {lab_pin.sym} 4520 -400 0 0 {name=l170 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 -250 0 0 {name=M33 l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4520 -280 0 0 {name=l171 lab=a3}
C {lab_pin.sym} 4480 -250 0 0 {name=l172 lab=a2}
C {lab_pin.sym} 4520 -220 0 0 {name=l173 lab=vss}
C {lab_pin.sym} 4520 -250 0 0 {name=l174 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4500 -100 0 0 {name=M34 l=0.13u w=6.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4520 -130 0 0 {name=l175 lab=vdd}
C {lab_pin.sym} 4480 -100 0 0 {name=l176 lab=b2}
C {lab_pin.sym} 4520 -70 0 0 {name=l177 lab=b3}
C {lab_pin.sym} 4520 -100 0 0 {name=l178 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 50 0 0 {name=M35 l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4520 20 0 0 {name=l179 lab=b3}
C {lab_pin.sym} 4480 50 0 0 {name=l180 lab=b2}
C {lab_pin.sym} 4520 80 0 0 {name=l181 lab=vss}
C {lab_pin.sym} 4520 50 0 0 {name=l182 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 -400 0 0 {name=M36 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4820 -430 0 0 {name=l183 lab=vdd}
C {lab_pin.sym} 4780 -400 0 0 {name=l184 lab=a3}
C {lab_pin.sym} 4820 -370 0 0 {name=l185 lab=b3}
C {lab_pin.sym} 4820 -400 0 0 {name=l186 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 -250 0 0 {name=M37 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4820 -280 0 0 {name=l187 lab=b3}
C {lab_pin.sym} 4780 -250 0 0 {name=l188 lab=a3}
C {lab_pin.sym} 4820 -220 0 0 {name=l189 lab=vss}
C {lab_pin.sym} 4820 -250 0 0 {name=l190 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 -100 0 0 {name=M38 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4820 -130 0 0 {name=l191 lab=vdd}
C {lab_pin.sym} 4780 -100 0 0 {name=l192 lab=b3}
C {lab_pin.sym} 4820 -70 0 0 {name=l193 lab=a3}
C {lab_pin.sym} 4820 -100 0 0 {name=l194 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 50 0 0 {name=M39 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4820 20 0 0 {name=l195 lab=a3}
C {lab_pin.sym} 4780 50 0 0 {name=l196 lab=b3}
C {lab_pin.sym} 4820 80 0 0 {name=l197 lab=vss}
C {lab_pin.sym} 4820 50 0 0 {name=l198 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 5100 -400 0 0 {name=M40 l=0.13u w=9.0u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5120 -430 0 0 {name=l199 lab=vdd}
C {lab_pin.sym} 5080 -400 0 0 {name=l200 lab=a3}
C {lab_pin.sym} 5120 -370 0 0 {name=l201 lab=clk_out}
C {lab_pin.sym} 5120 -400 0 0 {name=l202 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 5100 -250 0 0 {name=M41 l=0.13u w=5.0u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5120 -280 0 0 {name=l203 lab=clk_out}
C {lab_pin.sym} 5080 -250 0 0 {name=l204 lab=a3}
C {lab_pin.sym} 5120 -220 0 0 {name=l205 lab=vss}
C {lab_pin.sym} 5120 -250 0 0 {name=l206 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 5100 -100 0 0 {name=M42 l=0.13u w=9.0u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5120 -130 0 0 {name=l207 lab=vdd}
C {lab_pin.sym} 5080 -100 0 0 {name=l208 lab=b3}
C {lab_pin.sym} 5120 -70 0 0 {name=l209 lab=dummy}
C {lab_pin.sym} 5120 -100 0 0 {name=l210 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 5100 50 0 0 {name=M43 l=0.13u w=5.0u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5120 20 0 0 {name=l211 lab=dummy}
C {lab_pin.sym} 5080 50 0 0 {name=l212 lab=b3}
C {lab_pin.sym} 5120 80 0 0 {name=l213 lab=vss}
C {lab_pin.sym} 5120 50 0 0 {name=l214 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 5400 -100 0 0 {name=C11 model=cap_cmim w=4.45e-6 l=4.45e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 5400 -130 0 0 {name=l215 lab=dummy}
C {lab_pin.sym} 5400 -70 0 0 {name=l216 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 5700 -300 0 0 {name=M44 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5720 -330 0 0 {name=l300 lab=na1}
C {lab_pin.sym} 5680 -300 0 0 {name=l301 lab=enb}
C {lab_pin.sym} 5720 -270 0 0 {name=l302 lab=vss}
C {lab_pin.sym} 5720 -300 0 0 {name=l303 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 5700 -150 0 0 {name=M45 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5720 -180 0 0 {name=l304 lab=nb1}
C {lab_pin.sym} 5680 -150 0 0 {name=l305 lab=enb}
C {lab_pin.sym} 5720 -120 0 0 {name=l306 lab=vss}
C {lab_pin.sym} 5720 -150 0 0 {name=l307 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 5700 0 0 0 {name=M46 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5720 -30 0 0 {name=l308 lab=na2}
C {lab_pin.sym} 5680 0 0 0 {name=l309 lab=enb}
C {lab_pin.sym} 5720 30 0 0 {name=l310 lab=vss}
C {lab_pin.sym} 5720 0 0 0 {name=l311 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 5700 150 0 0 {name=M47 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5720 120 0 0 {name=l312 lab=nb2}
C {lab_pin.sym} 5680 150 0 0 {name=l313 lab=enb}
C {lab_pin.sym} 5720 180 0 0 {name=l314 lab=vss}
C {lab_pin.sym} 5720 150 0 0 {name=l315 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 6000 -300 0 0 {name=M48 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6020 -330 0 0 {name=l316 lab=sp}
C {lab_pin.sym} 5980 -300 0 0 {name=l317 lab=enb}
C {lab_pin.sym} 6020 -270 0 0 {name=l318 lab=vss}
C {lab_pin.sym} 6020 -300 0 0 {name=l319 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 6000 -100 0 0 {name=M49 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6020 -130 0 0 {name=l320 lab=vdd}
C {lab_pin.sym} 5980 -100 0 0 {name=l321 lab=en}
C {lab_pin.sym} 6020 -70 0 0 {name=l322 lab=sn}
C {lab_pin.sym} 6020 -100 0 0 {name=l323 lab=vdd}
T {minimum: parks the AC-coupled gates and, through their rppd, the preamplifier outputs at vss with en low} 5660 -400 0 0 0.2 0.2 {}
T {minimum: hold the shared header low and the footer high with en low, so both latch inverters are off} 5960 -400 0 0 0.2 0.2 {}
