v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {typed out by xschem/pearl_bank.py} -200 -260 0 0 0.2 0.2 {}
T {cap_cmim 3.7u x 3.7u, about 21 fF: seven units span 1.47 in frequency, so the bands cover 2.3 to 2.7 GHz with 5% to spare at every corner} -40 -105 0 0 0.2 0.2 {}
T {switch 2.6u/0.13u per unit: R_on C w near 0.1 at 4 GHz, off residue under 15% of the unit} -60 -15 0 0 0.2 0.2 {}
T {cap_cmim 3.7u x 3.7u, about 21 fF: seven units span 1.47 in frequency, so the bands cover 2.3 to 2.7 GHz with 5% to spare at every corner} 160 -105 0 0 0.2 0.2 {}
T {switch 2.6u/0.13u per unit: R_on C w near 0.1 at 4 GHz, off residue under 15% of the unit} 140 -15 0 0 0.2 0.2 {}
T {cap_cmim 3.7u x 3.7u, about 21 fF: seven units span 1.47 in frequency, so the bands cover 2.3 to 2.7 GHz with 5% to spare at every corner} 360 -105 0 0 0.2 0.2 {}
T {switch 2.6u/0.13u per unit: R_on C w near 0.1 at 4 GHz, off residue under 15% of the unit} 340 -15 0 0 0.2 0.2 {}
T {cap_cmim 3.7u x 3.7u, about 21 fF: seven units span 1.47 in frequency, so the bands cover 2.3 to 2.7 GHz with 5% to spare at every corner} 560 -105 0 0 0.2 0.2 {}
T {switch 2.6u/0.13u per unit: R_on C w near 0.1 at 4 GHz, off residue under 15% of the unit} 540 -15 0 0 0.2 0.2 {}
T {cap_cmim 3.7u x 3.7u, about 21 fF: seven units span 1.47 in frequency, so the bands cover 2.3 to 2.7 GHz with 5% to spare at every corner} 760 -105 0 0 0.2 0.2 {}
T {switch 2.6u/0.13u per unit: R_on C w near 0.1 at 4 GHz, off residue under 15% of the unit} 740 -15 0 0 0.2 0.2 {}
T {cap_cmim 3.7u x 3.7u, about 21 fF: seven units span 1.47 in frequency, so the bands cover 2.3 to 2.7 GHz with 5% to spare at every corner} 960 -105 0 0 0.2 0.2 {}
T {switch 2.6u/0.13u per unit: R_on C w near 0.1 at 4 GHz, off residue under 15% of the unit} 940 -15 0 0 0.2 0.2 {}
T {cap_cmim 3.7u x 3.7u, about 21 fF: seven units span 1.47 in frequency, so the bands cover 2.3 to 2.7 GHz with 5% to spare at every corner} 1160 -105 0 0 0.2 0.2 {}
T {switch 2.6u/0.13u per unit: R_on C w near 0.1 at 4 GHz, off residue under 15% of the unit} 1140 -15 0 0 0.2 0.2 {}
C {iopin.sym} -200 -160 0 0 {name=p1 lab=out}
C {ipin.sym} -200 -130 0 0 {name=p2 lab=b0}
C {ipin.sym} -200 -100 0 0 {name=p3 lab=b1}
C {ipin.sym} -200 -70 0 0 {name=p4 lab=b2}
C {iopin.sym} -200 -40 0 0 {name=p5 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 -150 0 0 {name=C1 model=cap_cmim w=3.7e-6 l=3.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -180 0 0 {name=l1 lab=out}
C {lab_pin.sym} 0 -120 0 0 {name=l2 lab=s1}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 -60 0 0 {name=M1 l=0.13u w=2.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 0 -90 0 0 {name=l3 lab=s1}
C {lab_pin.sym} -40 -60 0 0 {name=l4 lab=b0}
C {lab_pin.sym} 0 -30 0 0 {name=l5 lab=vss}
C {lab_pin.sym} 0 -60 0 0 {name=l6 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 200 -150 0 0 {name=C2 model=cap_cmim w=3.7e-6 l=3.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 -180 0 0 {name=l7 lab=out}
C {lab_pin.sym} 200 -120 0 0 {name=l8 lab=s2}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 -60 0 0 {name=M2 l=0.13u w=2.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 200 -90 0 0 {name=l9 lab=s2}
C {lab_pin.sym} 160 -60 0 0 {name=l10 lab=b1}
C {lab_pin.sym} 200 -30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 200 -60 0 0 {name=l12 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 400 -150 0 0 {name=C3 model=cap_cmim w=3.7e-6 l=3.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 -180 0 0 {name=l13 lab=out}
C {lab_pin.sym} 400 -120 0 0 {name=l14 lab=s3}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 -60 0 0 {name=M3 l=0.13u w=2.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 -90 0 0 {name=l15 lab=s3}
C {lab_pin.sym} 360 -60 0 0 {name=l16 lab=b1}
C {lab_pin.sym} 400 -30 0 0 {name=l17 lab=vss}
C {lab_pin.sym} 400 -60 0 0 {name=l18 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 -150 0 0 {name=C4 model=cap_cmim w=3.7e-6 l=3.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 -180 0 0 {name=l19 lab=out}
C {lab_pin.sym} 600 -120 0 0 {name=l20 lab=s4}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 -60 0 0 {name=M4 l=0.13u w=2.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 -90 0 0 {name=l21 lab=s4}
C {lab_pin.sym} 560 -60 0 0 {name=l22 lab=b2}
C {lab_pin.sym} 600 -30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 600 -60 0 0 {name=l24 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 800 -150 0 0 {name=C5 model=cap_cmim w=3.7e-6 l=3.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 -180 0 0 {name=l25 lab=out}
C {lab_pin.sym} 800 -120 0 0 {name=l26 lab=s5}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 -60 0 0 {name=M5 l=0.13u w=2.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 -90 0 0 {name=l27 lab=s5}
C {lab_pin.sym} 760 -60 0 0 {name=l28 lab=b2}
C {lab_pin.sym} 800 -30 0 0 {name=l29 lab=vss}
C {lab_pin.sym} 800 -60 0 0 {name=l30 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1000 -150 0 0 {name=C6 model=cap_cmim w=3.7e-6 l=3.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 -180 0 0 {name=l31 lab=out}
C {lab_pin.sym} 1000 -120 0 0 {name=l32 lab=s6}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 -60 0 0 {name=M6 l=0.13u w=2.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 -90 0 0 {name=l33 lab=s6}
C {lab_pin.sym} 960 -60 0 0 {name=l34 lab=b2}
C {lab_pin.sym} 1000 -30 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 1000 -60 0 0 {name=l36 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1200 -150 0 0 {name=C7 model=cap_cmim w=3.7e-6 l=3.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -180 0 0 {name=l37 lab=out}
C {lab_pin.sym} 1200 -120 0 0 {name=l38 lab=s7}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 -60 0 0 {name=M7 l=0.13u w=2.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1200 -90 0 0 {name=l39 lab=s7}
C {lab_pin.sym} 1160 -60 0 0 {name=l40 lab=b2}
C {lab_pin.sym} 1200 -30 0 0 {name=l41 lab=vss}
C {lab_pin.sym} 1200 -60 0 0 {name=l42 lab=vss}
