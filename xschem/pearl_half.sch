v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {two rppd 1u x 2.8u in series: half the conductance of one ring load} 80 -330 0 0 0.2 0.2 {}
T {PMOS 9u/0.3u, 2 fingers: half of the ring load PMOS} 260 -230 0 0 0.2 0.2 {}
T {33u/0.15u, 6 fingers: half of one ring pair side, fully switched with its gate at vdd} 260 -90 0 0 0.2 0.2 {}
T {70u/0.3u, 10 fingers: half of the ring tail, same length so the current follows vbn alike} 260 50 0 0 0.2 0.2 {}
C {iopin.sym} -200 -260 0 0 {name=p1 lab=vdd}
C {opin.sym} -200 -230 0 0 {name=p2 lab=vrep}
C {ipin.sym} -200 -200 0 0 {name=p3 lab=vctrl}
C {ipin.sym} -200 -170 0 0 {name=p4 lab=vbn}
C {iopin.sym} -200 -140 0 0 {name=p5 lab=vss}
C {sg13g2_pr/rppd.sym} 40 -280 0 0 {name=R1 w=1e-6 l=2.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 40 -310 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 40 -250 0 0 {name=l2 lab=loadmid}
C {sg13g2_pr/rppd.sym} 40 -180 0 0 {name=R2 w=1e-6 l=2.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 40 -210 0 0 {name=l3 lab=loadmid}
C {lab_pin.sym} 40 -150 0 0 {name=l4 lab=vrep}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 -200 0 0 {name=M1 l=0.3u w=9u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 200 -200 0 0 {name=l5 lab=vctrl}
C {lab_pin.sym} 240 -230 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} 240 -200 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 240 -170 0 0 {name=l8 lab=vrep}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 -60 0 0 {name=M2 l=0.15u w=33u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 -90 0 0 {name=l9 lab=vrep}
C {lab_pin.sym} 200 -60 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} 240 -30 0 0 {name=l11 lab=tail}
C {lab_pin.sym} 240 -60 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 80 0 0 {name=M3 l=0.3u w=70u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 50 0 0 {name=l13 lab=tail}
C {lab_pin.sym} 200 80 0 0 {name=l14 lab=vbn}
C {lab_pin.sym} 240 110 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 240 80 0 0 {name=l16 lab=vss}
