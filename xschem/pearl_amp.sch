v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {8u/0.3u, 2 fingers: same current density as the output device, so first sits at the mirror voltage and the loop has no systematic offset} 60 -380 0 0 0.2 0.2 {}
T {4u/1.25u: low gm keeps the phase margin above 60 deg at ff with wcs passives; small gate on the slow vsense node} 60 -180 0 0 0.2 0.2 {}
T {1u/0.5u unit: tail 4 units, so vbn slews at about 50 mV/ns from enable; output sink 16 units} 60 190 0 0 0.2 0.2 {}
T {64u/0.3u, 16 fingers: 8 times the load device at 8 times its current; low Vsg keeps the input pair saturated at 1.08 V} 860 -380 0 0 0.2 0.2 {}
T {rppd 0.5u x 4u, about 2 kohm: above 1/gm of the output device, so the zero is in the left half plane} 1160 -250 0 0 0.2 0.2 {}
T {cap_cmim 30u x 30u, 1.35 pF: phase margin above 65 deg against the tail gates on vbn at every corner} 1160 -50 0 0 0.2 0.2 {}
T {Parks first at vdd while disabled, so the output device is off and vbn rises from vss at enable} 1160 150 0 0 0.2 0.2 {}
C {iopin.sym} -200 -300 0 0 {name=p1 lab=vdd}
C {ipin.sym} -200 -270 0 0 {name=p2 lab=inp}
C {ipin.sym} -200 -240 0 0 {name=p3 lab=inn}
C {ipin.sym} -200 -210 0 0 {name=p4 lab=ibias}
C {ipin.sym} -200 -180 0 0 {name=p5 lab=en}
C {opin.sym} -200 -150 0 0 {name=p6 lab=out}
C {iopin.sym} -200 -120 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 -300 0 0 {name=M2 l=0.3u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 200 -300 0 0 {name=l5 lab=mirror}
C {lab_pin.sym} 240 -330 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} 240 -300 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 240 -270 0 0 {name=l8 lab=mirror}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -300 0 0 {name=M3 l=0.3u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 -300 0 0 {name=l9 lab=mirror}
C {lab_pin.sym} 540 -330 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} 540 -300 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 540 -270 0 0 {name=l12 lab=first}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 -100 0 0 {name=M4 l=1.25u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 -130 0 0 {name=l13 lab=mirror}
C {lab_pin.sym} 200 -100 0 0 {name=l14 lab=inn}
C {lab_pin.sym} 240 -70 0 0 {name=l15 lab=tail}
C {lab_pin.sym} 240 -100 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 -100 0 0 {name=M5 l=1.25u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -130 0 0 {name=l17 lab=first}
C {lab_pin.sym} 500 -100 0 0 {name=l18 lab=inp}
C {lab_pin.sym} 540 -70 0 0 {name=l19 lab=tail}
C {lab_pin.sym} 540 -100 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 70 100 0 0 {name=M6 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 90 70 0 0 {name=l21 lab=ibias}
C {lab_pin.sym} 50 100 0 0 {name=l22 lab=ibias}
C {lab_pin.sym} 90 130 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 90 100 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 370 100 0 0 {name=M7 l=0.5u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 390 70 0 0 {name=l25 lab=tail}
C {lab_pin.sym} 350 100 0 0 {name=l26 lab=ibias}
C {lab_pin.sym} 390 130 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 390 100 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 -300 0 0 {name=M8 l=0.3u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 -300 0 0 {name=l29 lab=first}
C {lab_pin.sym} 840 -330 0 0 {name=l30 lab=vdd}
C {lab_pin.sym} 840 -300 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 840 -270 0 0 {name=l32 lab=out}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 100 0 0 {name=M9 l=0.5u w=16u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 70 0 0 {name=l33 lab=out}
C {lab_pin.sym} 800 100 0 0 {name=l34 lab=ibias}
C {lab_pin.sym} 840 130 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 840 100 0 0 {name=l36 lab=vss}
C {sg13g2_pr/rppd.sym} 1120 -200 0 0 {name=R1 w=0.5e-6 l=4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1120 -230 0 0 {name=l37 lab=first}
C {lab_pin.sym} 1120 -170 0 0 {name=l38 lab=zero}
C {sg13g2_pr/cap_cmim.sym} 1120 0 0 0 {name=C1 model=cap_cmim w=30e-6 l=30e-6 spiceprefix=X m=1}
C {lab_pin.sym} 1120 -30 0 0 {name=l39 lab=zero}
C {lab_pin.sym} 1120 30 0 0 {name=l40 lab=out}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 200 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 170 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 1100 200 0 0 {name=l42 lab=en}
C {lab_pin.sym} 1140 230 0 0 {name=l43 lab=first}
C {lab_pin.sym} 1140 200 0 0 {name=l44 lab=vdd}
