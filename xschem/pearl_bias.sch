v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {minimum inverters: enable and its complement for the switches and the one-shot} 160 -700 0 0 0.2 0.2 {}
T {4u/1u mirror, 1:1:1} 160 -190 0 0 0.2 0.2 {}
T {10u/1u and 4 x 10u/1u on R: a beta multiplier, 17 uA within 5% at every corner, so the amplifier gm moves less than with a plain resistor} 160 20 0 0 0.2 0.2 {}
T {rppd 1u x 16u, about 4.2 kohm: 17 uA at typical} 260 220 0 0 0.2 0.2 {}
T {minimum switches: no current flows in them} 1060 -190 0 0 0.2 0.2 {}
T {0.5u/8u pull-up against a 10u/1u copy of the reference diode: start is high only while the reference is off} 1360 -190 0 0 0.2 0.2 {}
T {1u/0.13u start device, stacked on en so that nothing flows while disabled} 1660 20 0 0 0.2 0.2 {}
T {20u/0.13u, 4 fingers: about 2 mV drop, 0.2% of vref} 2060 -690 0 0 0.2 0.2 {}
T {31 units of rppd 2u x 16u, 65 kohm, wide for matching: 11 above vref, 20 below, so Vsw is 22/31 of vdd} 2040 -560 0 0 0.2 0.2 {}
T {8 units of rppd 0.5u x 48u, 100 kohm a side: 0.8% of the replica current} 2340 -560 0 0 0.2 0.2 {}
T {cap_cmim 4u x 4u, 24 fF: partly cancels the lag of the input and string capacitance on vsense} 2540 -60 0 0 0.2 0.2 {}
T {1u/0.13u: holds the tails off while disabled} 2840 -490 0 0 0.2 0.2 {}
T {rppd 0.5u x 160u and cap_cmim 18u x 18u: kick falls 7 ns or more after vbn has settled, also with bcs passives under ss MOS} 2840 -190 0 0 0.2 0.2 {}
T {NAND of en and the delayed complement} 3340 -190 0 0 0.2 0.2 {}
T {PMOS 2u, NMOS 1u: CMOS driver for the clamp gate and its wire} 3940 -190 0 0 0.2 0.2 {}
C {iopin.sym} -200 -300 0 0 {name=p1 lab=vdd}
C {ipin.sym} -200 -270 0 0 {name=p2 lab=en}
C {ipin.sym} -200 -240 0 0 {name=p3 lab=vrep}
C {opin.sym} -200 -210 0 0 {name=p4 lab=vsense}
C {opin.sym} -200 -180 0 0 {name=p5 lab=vref}
C {opin.sym} -200 -150 0 0 {name=p6 lab=ibias}
C {iopin.sym} -200 -120 0 0 {name=p7 lab=vbn}
C {opin.sym} -200 -90 0 0 {name=p8 lab=kick}
C {iopin.sym} -200 -60 0 0 {name=p9 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 -600 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 200 -600 0 0 {name=l1 lab=en}
C {lab_pin.sym} 240 -630 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 240 -600 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 240 -570 0 0 {name=l4 lab=enb}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 -400 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 -430 0 0 {name=l5 lab=enb}
C {lab_pin.sym} 200 -400 0 0 {name=l6 lab=en}
C {lab_pin.sym} 240 -370 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 240 -400 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -600 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 -600 0 0 {name=l9 lab=enb}
C {lab_pin.sym} 540 -630 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} 540 -600 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 540 -570 0 0 {name=l12 lab=enbuf}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 -400 0 0 {name=M4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -430 0 0 {name=l13 lab=enbuf}
C {lab_pin.sym} 500 -400 0 0 {name=l14 lab=enb}
C {lab_pin.sym} 540 -370 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 540 -400 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 -100 0 0 {name=M5 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 200 -100 0 0 {name=l17 lab=pgate}
C {lab_pin.sym} 240 -130 0 0 {name=l18 lab=vdd}
C {lab_pin.sym} 240 -100 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 240 -70 0 0 {name=l20 lab=pgate}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -100 0 0 {name=M6 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 -100 0 0 {name=l21 lab=pgate}
C {lab_pin.sym} 540 -130 0 0 {name=l22 lab=vdd}
C {lab_pin.sym} 540 -100 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 540 -70 0 0 {name=l24 lab=ngate}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 -100 0 0 {name=M7 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 -100 0 0 {name=l25 lab=pgate}
C {lab_pin.sym} 840 -130 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} 840 -100 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 840 -70 0 0 {name=l28 lab=ibias}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 100 0 0 {name=M8 l=1u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 70 0 0 {name=l29 lab=pgate}
C {lab_pin.sym} 200 100 0 0 {name=l30 lab=ngate}
C {lab_pin.sym} 240 130 0 0 {name=l31 lab=degen}
C {lab_pin.sym} 240 100 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 100 0 0 {name=M9 l=1u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 70 0 0 {name=l33 lab=ngate}
C {lab_pin.sym} 500 100 0 0 {name=l34 lab=ngate}
C {lab_pin.sym} 540 130 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 540 100 0 0 {name=l36 lab=vss}
C {sg13g2_pr/rppd.sym} 220 250 0 0 {name=R1 w=1e-6 l=16e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 220 220 0 0 {name=l37 lab=degen}
C {lab_pin.sym} 220 280 0 0 {name=l38 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 -100 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 -100 0 0 {name=l39 lab=en}
C {lab_pin.sym} 1140 -130 0 0 {name=l40 lab=vdd}
C {lab_pin.sym} 1140 -100 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 1140 -70 0 0 {name=l42 lab=pgate}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 100 0 0 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 70 0 0 {name=l43 lab=ngate}
C {lab_pin.sym} 1100 100 0 0 {name=l44 lab=enb}
C {lab_pin.sym} 1140 130 0 0 {name=l45 lab=vss}
C {lab_pin.sym} 1140 100 0 0 {name=l46 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 100 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 70 0 0 {name=l47 lab=ibias}
C {lab_pin.sym} 800 100 0 0 {name=l48 lab=enb}
C {lab_pin.sym} 840 130 0 0 {name=l49 lab=vss}
C {lab_pin.sym} 840 100 0 0 {name=l50 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1420 -100 0 0 {name=M13 l=8u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1400 -100 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 1440 -130 0 0 {name=l52 lab=vdd}
C {lab_pin.sym} 1440 -100 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 1440 -70 0 0 {name=l54 lab=start}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 100 0 0 {name=M14 l=1u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1440 70 0 0 {name=l55 lab=start}
C {lab_pin.sym} 1400 100 0 0 {name=l56 lab=ngate}
C {lab_pin.sym} 1440 130 0 0 {name=l57 lab=vss}
C {lab_pin.sym} 1440 100 0 0 {name=l58 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1720 -100 0 0 {name=M15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1740 -130 0 0 {name=l59 lab=pgate}
C {lab_pin.sym} 1700 -100 0 0 {name=l60 lab=start}
C {lab_pin.sym} 1740 -70 0 0 {name=l61 lab=startfoot}
C {lab_pin.sym} 1740 -100 0 0 {name=l62 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1720 100 0 0 {name=M16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1740 70 0 0 {name=l63 lab=startfoot}
C {lab_pin.sym} 1700 100 0 0 {name=l64 lab=en}
C {lab_pin.sym} 1740 130 0 0 {name=l65 lab=vss}
C {lab_pin.sym} 1740 100 0 0 {name=l66 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2020 -600 0 0 {name=M17 l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2000 -600 0 0 {name=l67 lab=enb}
C {lab_pin.sym} 2040 -630 0 0 {name=l68 lab=vdd}
C {lab_pin.sym} 2040 -600 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 2040 -570 0 0 {name=l70 lab=reftop}
C {sg13g2_pr/rppd.sym} 2000 -460 0 0 {name=R100 w=2e-6 l=16e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 -490 0 0 {name=ld0 lab=reftop}
C {lab_pin.sym} 2000 -430 0 0 {name=ld1 lab=ref1}
C {sg13g2_pr/rppd.sym} 2000 -360 0 0 {name=R101 w=2e-6 l=16e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 -390 0 0 {name=ld2 lab=ref1}
C {lab_pin.sym} 2000 -330 0 0 {name=ld3 lab=ref2}
C {sg13g2_pr/rppd.sym} 2000 -260 0 0 {name=R102 w=2e-6 l=16e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 -290 0 0 {name=ld4 lab=ref2}
C {lab_pin.sym} 2000 -230 0 0 {name=ld5 lab=ref3}
C {sg13g2_pr/rppd.sym} 2000 -160 0 0 {name=R103 w=2e-6 l=16e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 -190 0 0 {name=ld6 lab=ref3}
C {lab_pin.sym} 2000 -130 0 0 {name=ld7 lab=ref4}
C {sg13g2_pr/rppd.sym} 2000 -60 0 0 {name=R104 w=2e-6 l=16e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 -90 0 0 {name=ld8 lab=ref4}
C {lab_pin.sym} 2000 -30 0 0 {name=ld9 lab=ref5}
C {sg13g2_pr/rppd.sym} 2000 40 0 0 {name=R105 w=2e-6 l=16e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 10 0 0 {name=ld10 lab=ref5}
C {lab_pin.sym} 2000 70 0 0 {name=ld11 lab=ref6}
C {sg13g2_pr/rppd.sym} 2000 140 0 0 {name=R106 w=2e-6 l=16e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 110 0 0 {name=ld12 lab=ref6}
C {lab_pin.sym} 2000 170 0 0 {name=ld13 lab=ref7}
C {sg13g2_pr/rppd.sym} 2000 240 0 0 {name=R107 w=2e-6 l=16e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 210 0 0 {name=ld14 lab=ref7}
C {lab_pin.sym} 2000 270 0 0 {name=ld15 lab=ref8}
C {sg13g2_pr/rppd.sym} 2000 340 0 0 {name=R108 w=2e-6 l=16e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 310 0 0 {name=ld16 lab=ref8}
C {lab_pin.sym} 2000 370 0 0 {name=ld17 lab=ref9}
C {sg13g2_pr/rppd.sym} 2000 440 0 0 {name=R109 w=2e-6 l=16e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 410 0 0 {name=ld18 lab=ref9}
C {lab_pin.sym} 2000 470 0 0 {name=ld19 lab=ref10}
C {sg13g2_pr/rppd.sym} 2000 540 0 0 {name=R110 w=2e-6 l=16e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 510 0 0 {name=ld20 lab=ref10}
C {lab_pin.sym} 2000 570 0 0 {name=ld21 lab=vref}
C {sg13g2_pr/rppd.sym} 2000 640 0 0 {name=R111 w=2e-6 l=16e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 610 0 0 {name=ld22 lab=vref}
C {lab_pin.sym} 2000 670 0 0 {name=ld23 lab=ref11}
C {sg13g2_pr/rppd.sym} 2000 740 0 0 {name=R112 w=2e-6 l=16e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 710 0 0 {name=ld24 lab=ref11}
C {lab_pin.sym} 2000 770 0 0 {name=ld25 lab=ref12}
C {sg13g2_pr/rppd.sym} 2000 840 0 0 {name=R113 w=2e-6 l=16e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 810 0 0 {name=ld26 lab=ref12}
C {lab_pin.sym} 2000 870 0 0 {name=ld27 lab=ref13}
C {sg13g2_pr/rppd.sym} 2000 940 0 0 {name=R114 w=2e-6 l=16e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 910 0 0 {name=ld28 lab=ref13}
C {lab_pin.sym} 2000 970 0 0 {name=ld29 lab=ref14}
C {sg13g2_pr/rppd.sym} 2000 1040 0 0 {name=R115 w=2e-6 l=16e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 1010 0 0 {name=ld30 lab=ref14}
C {lab_pin.sym} 2000 1070 0 0 {name=ld31 lab=ref15}
C {sg13g2_pr/rppd.sym} 2100 -460 0 0 {name=R116 w=2e-6 l=16e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 -490 0 0 {name=ld32 lab=ref15}
C {lab_pin.sym} 2100 -430 0 0 {name=ld33 lab=ref16}
C {sg13g2_pr/rppd.sym} 2100 -360 0 0 {name=R117 w=2e-6 l=16e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 -390 0 0 {name=ld34 lab=ref16}
C {lab_pin.sym} 2100 -330 0 0 {name=ld35 lab=ref17}
C {sg13g2_pr/rppd.sym} 2100 -260 0 0 {name=R118 w=2e-6 l=16e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 -290 0 0 {name=ld36 lab=ref17}
C {lab_pin.sym} 2100 -230 0 0 {name=ld37 lab=ref18}
C {sg13g2_pr/rppd.sym} 2100 -160 0 0 {name=R119 w=2e-6 l=16e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 -190 0 0 {name=ld38 lab=ref18}
C {lab_pin.sym} 2100 -130 0 0 {name=ld39 lab=ref19}
C {sg13g2_pr/rppd.sym} 2100 -60 0 0 {name=R120 w=2e-6 l=16e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 -90 0 0 {name=ld40 lab=ref19}
C {lab_pin.sym} 2100 -30 0 0 {name=ld41 lab=ref20}
C {sg13g2_pr/rppd.sym} 2100 40 0 0 {name=R121 w=2e-6 l=16e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 10 0 0 {name=ld42 lab=ref20}
C {lab_pin.sym} 2100 70 0 0 {name=ld43 lab=ref21}
C {sg13g2_pr/rppd.sym} 2100 140 0 0 {name=R122 w=2e-6 l=16e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 110 0 0 {name=ld44 lab=ref21}
C {lab_pin.sym} 2100 170 0 0 {name=ld45 lab=ref22}
C {sg13g2_pr/rppd.sym} 2100 240 0 0 {name=R123 w=2e-6 l=16e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 210 0 0 {name=ld46 lab=ref22}
C {lab_pin.sym} 2100 270 0 0 {name=ld47 lab=ref23}
C {sg13g2_pr/rppd.sym} 2100 340 0 0 {name=R124 w=2e-6 l=16e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 310 0 0 {name=ld48 lab=ref23}
C {lab_pin.sym} 2100 370 0 0 {name=ld49 lab=ref24}
C {sg13g2_pr/rppd.sym} 2100 440 0 0 {name=R125 w=2e-6 l=16e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 410 0 0 {name=ld50 lab=ref24}
C {lab_pin.sym} 2100 470 0 0 {name=ld51 lab=ref25}
C {sg13g2_pr/rppd.sym} 2100 540 0 0 {name=R126 w=2e-6 l=16e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 510 0 0 {name=ld52 lab=ref25}
C {lab_pin.sym} 2100 570 0 0 {name=ld53 lab=ref26}
C {sg13g2_pr/rppd.sym} 2100 640 0 0 {name=R127 w=2e-6 l=16e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 610 0 0 {name=ld54 lab=ref26}
C {lab_pin.sym} 2100 670 0 0 {name=ld55 lab=ref27}
C {sg13g2_pr/rppd.sym} 2100 740 0 0 {name=R128 w=2e-6 l=16e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 710 0 0 {name=ld56 lab=ref27}
C {lab_pin.sym} 2100 770 0 0 {name=ld57 lab=ref28}
C {sg13g2_pr/rppd.sym} 2100 840 0 0 {name=R129 w=2e-6 l=16e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 810 0 0 {name=ld58 lab=ref28}
C {lab_pin.sym} 2100 870 0 0 {name=ld59 lab=ref29}
C {sg13g2_pr/rppd.sym} 2100 940 0 0 {name=R130 w=2e-6 l=16e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 910 0 0 {name=ld60 lab=ref29}
C {lab_pin.sym} 2100 970 0 0 {name=ld61 lab=vss}
C {sg13g2_pr/rppd.sym} 2300 -460 0 0 {name=R12 w=0.5e-6 l=48e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2300 -490 0 0 {name=l91 lab=vdd}
C {lab_pin.sym} 2300 -430 0 0 {name=l92 lab=sense1}
C {sg13g2_pr/rppd.sym} 2300 -360 0 0 {name=R13 w=0.5e-6 l=48e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2300 -390 0 0 {name=l93 lab=sense1}
C {lab_pin.sym} 2300 -330 0 0 {name=l94 lab=sense2}
C {sg13g2_pr/rppd.sym} 2300 -260 0 0 {name=R14 w=0.5e-6 l=48e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2300 -290 0 0 {name=l95 lab=sense2}
C {lab_pin.sym} 2300 -230 0 0 {name=l96 lab=sense3}
C {sg13g2_pr/rppd.sym} 2300 -160 0 0 {name=R15 w=0.5e-6 l=48e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2300 -190 0 0 {name=l97 lab=sense3}
C {lab_pin.sym} 2300 -130 0 0 {name=l98 lab=vsense}
C {sg13g2_pr/rppd.sym} 2300 -60 0 0 {name=R16 w=0.5e-6 l=48e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2300 -90 0 0 {name=l99 lab=vsense}
C {lab_pin.sym} 2300 -30 0 0 {name=l100 lab=sense4}
C {sg13g2_pr/rppd.sym} 2300 40 0 0 {name=R17 w=0.5e-6 l=48e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2300 10 0 0 {name=l101 lab=sense4}
C {lab_pin.sym} 2300 70 0 0 {name=l102 lab=sense5}
C {sg13g2_pr/rppd.sym} 2300 140 0 0 {name=R18 w=0.5e-6 l=48e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2300 110 0 0 {name=l103 lab=sense5}
C {lab_pin.sym} 2300 170 0 0 {name=l104 lab=sense6}
C {sg13g2_pr/rppd.sym} 2300 240 0 0 {name=R19 w=0.5e-6 l=48e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2300 210 0 0 {name=l105 lab=sense6}
C {lab_pin.sym} 2300 270 0 0 {name=l106 lab=vrep}
C {sg13g2_pr/cap_cmim.sym} 2500 0 0 0 {name=C1 model=cap_cmim w=4e-6 l=4e-6 spiceprefix=X m=1}
C {lab_pin.sym} 2500 -30 0 0 {name=l107 lab=vsense}
C {lab_pin.sym} 2500 30 0 0 {name=l108 lab=vrep}
C {sg13g2_pr/sg13_lv_nmos.sym} 2820 -400 0 0 {name=M18 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2840 -430 0 0 {name=l109 lab=vbn}
C {lab_pin.sym} 2800 -400 0 0 {name=l110 lab=enb}
C {lab_pin.sym} 2840 -370 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 2840 -400 0 0 {name=l112 lab=vss}
C {sg13g2_pr/rppd.sym} 2800 -100 0 0 {name=R20 w=0.5e-6 l=160e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 -130 0 0 {name=l113 lab=enbuf}
C {lab_pin.sym} 2800 -70 0 0 {name=l114 lab=delay}
C {sg13g2_pr/cap_cmim.sym} 2800 100 0 0 {name=C2 model=cap_cmim w=18e-6 l=18e-6 spiceprefix=X m=1}
C {lab_pin.sym} 2800 70 0 0 {name=l115 lab=delay}
C {lab_pin.sym} 2800 130 0 0 {name=l116 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 -100 0 0 {name=M19 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3080 -100 0 0 {name=l117 lab=delay}
C {lab_pin.sym} 3120 -130 0 0 {name=l118 lab=vdd}
C {lab_pin.sym} 3120 -100 0 0 {name=l119 lab=vdd}
C {lab_pin.sym} 3120 -70 0 0 {name=l120 lab=delayb}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 100 0 0 {name=M20 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3120 70 0 0 {name=l121 lab=delayb}
C {lab_pin.sym} 3080 100 0 0 {name=l122 lab=delay}
C {lab_pin.sym} 3120 130 0 0 {name=l123 lab=vss}
C {lab_pin.sym} 3120 100 0 0 {name=l124 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 -100 0 0 {name=M21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3380 -100 0 0 {name=l125 lab=en}
C {lab_pin.sym} 3420 -130 0 0 {name=l126 lab=vdd}
C {lab_pin.sym} 3420 -100 0 0 {name=l127 lab=vdd}
C {lab_pin.sym} 3420 -70 0 0 {name=l128 lab=kickb}
C {sg13g2_pr/sg13_lv_pmos.sym} 3700 -100 0 0 {name=M22 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3680 -100 0 0 {name=l129 lab=delayb}
C {lab_pin.sym} 3720 -130 0 0 {name=l130 lab=vdd}
C {lab_pin.sym} 3720 -100 0 0 {name=l131 lab=vdd}
C {lab_pin.sym} 3720 -70 0 0 {name=l132 lab=kickb}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 100 0 0 {name=M23 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 70 0 0 {name=l133 lab=kickb}
C {lab_pin.sym} 3380 100 0 0 {name=l134 lab=en}
C {lab_pin.sym} 3420 130 0 0 {name=l135 lab=stack}
C {lab_pin.sym} 3420 100 0 0 {name=l136 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 300 0 0 {name=M24 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 270 0 0 {name=l137 lab=stack}
C {lab_pin.sym} 3380 300 0 0 {name=l138 lab=delayb}
C {lab_pin.sym} 3420 330 0 0 {name=l139 lab=vss}
C {lab_pin.sym} 3420 300 0 0 {name=l140 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 -100 0 0 {name=M25 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3980 -100 0 0 {name=l141 lab=kickb}
C {lab_pin.sym} 4020 -130 0 0 {name=l142 lab=vdd}
C {lab_pin.sym} 4020 -100 0 0 {name=l143 lab=vdd}
C {lab_pin.sym} 4020 -70 0 0 {name=l144 lab=kick}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 100 0 0 {name=M26 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4020 70 0 0 {name=l145 lab=kick}
C {lab_pin.sym} 3980 100 0 0 {name=l146 lab=kickb}
C {lab_pin.sym} 4020 130 0 0 {name=l147 lab=vss}
C {lab_pin.sym} 4020 100 0 0 {name=l148 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 300 0 0 {name=M27 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 270 0 0 {name=l200 lab=delay}
C {lab_pin.sym} 2780 300 0 0 {name=l201 lab=enb}
C {lab_pin.sym} 2820 330 0 0 {name=l202 lab=vss}
C {lab_pin.sym} 2820 300 0 0 {name=l203 lab=vss}
T {2u/0.13u: empties the delay cap within a nanosecond of en falling, so every re-enable gets a whole kick} 2840 360 0 0 0.2 0.2 {}
