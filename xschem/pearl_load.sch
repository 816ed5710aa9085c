v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rppd 1u x 2.8u, about 800 ohm: most of the load is linear} 80 -130 0 0 0.2 0.2 {}
T {PMOS 18u/0.3u, 4 fingers: fine range near 1.25 over the window vtune 0.65 to 0.87 V; L above minimum keeps |Vtp| below the window} 260 -10 0 0 0.2 0.2 {}
C {iopin.sym} -200 -160 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -130 0 0 {name=p2 lab=out}
C {ipin.sym} -200 -100 0 0 {name=p3 lab=vctrl}
C {iopin.sym} -200 -70 0 0 {name=p4 lab=vss}
C {sg13g2_pr/rppd.sym} 40 -60 0 0 {name=R1 w=1e-6 l=2.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 40 -90 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 40 -30 0 0 {name=l2 lab=out}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 -60 0 0 {name=M1 l=0.3u w=18u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 200 -60 0 0 {name=l3 lab=vctrl}
C {lab_pin.sym} 240 -90 0 0 {name=l4 lab=vdd}
C {lab_pin.sym} 240 -60 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 240 -30 0 0 {name=l6 lab=out}
