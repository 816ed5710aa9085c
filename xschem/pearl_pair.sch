v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {66u/0.15u, 12 fingers: low Vgs leaves the tail saturated at 1.08 V under the larger swing, while its capacitance leaves room for the bank; L above minimum for a lower threshold and more r_o} -80 -250 0 0 0.2 0.2 {}
T {140u/0.3u, 20 fingers: Vds above Vdsat at the slow corners with Vsw of 0.84 V at 1.08 V, so the ring follows the replica; L of 0.3u keeps the gate load on vbn small for the loop} 220 -50 0 0 0.2 0.2 {}
T {4u/0.13u: pulls outp low during kick; tied off in stages 2 and 3} 420 -250 0 0 0.2 0.2 {}
C {iopin.sym} -300 -250 0 0 {name=p1 lab=outp}
C {iopin.sym} -300 -220 0 0 {name=p2 lab=outn}
C {ipin.sym} -300 -190 0 0 {name=p3 lab=inp}
C {ipin.sym} -300 -160 0 0 {name=p4 lab=inn}
C {ipin.sym} -300 -130 0 0 {name=p5 lab=vbn}
C {ipin.sym} -300 -100 0 0 {name=p6 lab=kick}
C {iopin.sym} -300 -70 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -180 0 0 {name=M1 l=0.15u w=66u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -180 0 0 {name=l1 lab=inp}
C {lab_pin.sym} 20 -210 0 0 {name=l2 lab=outn}
C {lab_pin.sym} 20 -150 0 0 {name=l3 lab=tail}
C {lab_pin.sym} 20 -180 0 0 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 -180 0 0 {name=M2 l=0.15u w=66u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 140 -180 0 0 {name=l5 lab=inn}
C {lab_pin.sym} 180 -210 0 0 {name=l6 lab=outp}
C {lab_pin.sym} 180 -150 0 0 {name=l7 lab=tail}
C {lab_pin.sym} 180 -180 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 -60 0 0 {name=M3 l=0.3u w=140u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 140 -60 0 0 {name=l9 lab=vbn}
C {lab_pin.sym} 180 -90 0 0 {name=l10 lab=tail}
C {lab_pin.sym} 180 -30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 180 -60 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -180 0 0 {name=M4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -180 0 0 {name=l13 lab=kick}
C {lab_pin.sym} 420 -210 0 0 {name=l14 lab=outp}
C {lab_pin.sym} 420 -150 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 420 -180 0 0 {name=l16 lab=vss}
