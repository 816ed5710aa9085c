v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {minimum inverters: enable and its complement for the switches and the one-shot} 160 -700 0 0 0.2 0.2 {}
T {4u/1u mirror, 1:1:1} 160 -190 0 0 0.2 0.2 {}
T {10u/1u and 4 x 10u/1u on R: a beta multiplier, 17 uA at typical and rising with heat (13 to 22 uA from -40 to 105 C), so the amplifier gm falls less with heat than with a plain resistor} 160 20 0 0 0.2 0.2 {}
T {rppd 1u x 16u, about 4.2 kohm: 17 uA at typical} 260 220 0 0 0.2 0.2 {}
T {minimum switches: no current flows in them} 1060 -190 0 0 0.2 0.2 {}
T {0.5u/8u pull-up against a 10u/1u copy of the reference diode: start is high only while the reference is off} 1360 -190 0 0 0.2 0.2 {}
T {1u/0.13u start device, stacked on en so that nothing flows while disabled} 1660 20 0 0 0.2 0.2 {}
T {8 units of rppd 0.5u x 48u, 100 kohm a side: 0.8% of the replica current} 2340 -560 0 0 0.2 0.2 {}
T {cap_cmim 4u x 4u, 24 fF: partly cancels the lag of the input and string capacitance on vsense} 2540 -60 0 0 0.2 0.2 {}
T {1u/0.13u: holds the tails off while disabled} 2840 -490 0 0 0.2 0.2 {}
T {rppd 0.5u x 176u and cap_cmim 18u x 18u: kick falls 5 ns or more after vbn has settled, also with bcs passives under ss MOS} 2840 -190 0 0 0.2 0.2 {}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 2020 -600 0 0 {name=M17 l=0.13u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2000 -600 0 0 {name=l67 lab=enb}
C {lab_pin.sym} 2040 -630 0 0 {name=l68 lab=refsw}
C {lab_pin.sym} 2040 -600 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 2040 -570 0 0 {name=l70 lab=reftop}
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
C {sg13g2_pr/rppd.sym} 2800 -100 0 0 {name=R20 w=0.5e-6 l=176e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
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
T {M17 and M56, 40u/0.13u, 8 fingers: about 1 mV drop each at 12 uA; M56 holds the divider off until the threshold reference runs, so vref rises from 0 with its sink already drawing} 2040 -890 0 0 0.2 0.2 {}
T {20 units of rppd 1u x 18.65u, 4.9 kohm each: 3 above vref and 17 below, so Vsw = 2 (vdd - vref) rises by 2 x 3/20 = 0.30 of vdd} 2040 -590 0 0 0.2 0.2 {}
T {the sink M45 draws Vx / R33 through the divider's 2.55 units, so F = 2 x 2.55 x R(unit) / R33 x Vx = 0.50 V: the unit length trims F, the tap trims the supply share} 2040 -560 0 0 0.2 0.2 {}
T {cap_cmim 6u x 6u, 54 fF: holds vref against the coupling of the amplifier input, phase margin 67 deg at ff_cold} 2280 680 0 0 0.2 0.2 {}
T {8 x 4u/0.13u, 1u fingers: the high threshold of the short device sets Vx; eight devices, because the kit draws the length spread per device and not per finger} 4400 580 0 0 0.2 0.2 {}
T {8u/1u and 32u/1u, 1:4: the short device runs at the density where Vx holds within 1% over process} 4400 -690 0 0 0.2 0.2 {}
T {16u/0.5u and 64u/0.5u cascodes: both mirror drains hold still, so F moves by about 1 mV from 1.08 to 1.32 V} 4400 -470 0 0 0.2 0.2 {}
T {rppd 2u x 16u, 2 kohm: lifts gc about 0.17 V above g, so M43 and M45 stay saturated under their cascodes} 4780 260 0 0 0.2 0.2 {}
T {20u/1u cascodes on gc: M43 and M45 see the same drain voltage, so the sink copies M43 whatever vref is} 5400 -200 0 0 0.2 0.2 {}
T {45u/1.25u in 102 fingers of 0.44u: the narrow width raises the threshold at ss as the halo does in M30 to M37, so Vx holds within 1% over process; width and length set the temperature slope} 5400 190 0 0 0.2 0.2 {}
T {rppd 1u x 32.5u, 8.5 kohm: carries Vx = Vgs(M30) - Vgs(M43), 0.17 V at 20 uA, and R33 is its copy for the sink} 5380 380 0 0 0.2 0.2 {}
T {2u/2u diode on a 4u/0.13u copy of the short device: the cascode gates sit 0.2 to 0.4 V below the mirror gate} 6200 -690 0 0 0.2 0.2 {}
T {minimum switches: mirror and cascode gates high, g low while disabled} 6600 -690 0 0 0.2 0.2 {}
T {1u/0.13u, M55 on en: ties the mirror gate to gc until the reference runs, so it starts near its working current and the sink does not overshoot} 7300 -490 0 0 0.2 0.2 {}
T {0.5u/0.5u: turns the cascodes on at start} 7600 -490 0 0 0.2 0.2 {}
T {0.5u/1u pull-up against 40u/1u on g: refstart falls once g passes 0.1 to 0.27 V, well below its working value, and is high while disabled; M57 on en stops the leakage of M53 while disabled} 7900 -690 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 -460 0 0 {name=R100 w=1e-6 l=18.65e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 -490 0 0 {name=lr1 lab=reftop}
C {lab_pin.sym} 2000 -430 0 0 {name=lr2 lab=ref1}
C {sg13g2_pr/rppd.sym} 2000 -360 0 0 {name=R101 w=1e-6 l=18.65e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 -390 0 0 {name=lr3 lab=ref1}
C {lab_pin.sym} 2000 -330 0 0 {name=lr4 lab=ref2}
C {sg13g2_pr/rppd.sym} 2000 -260 0 0 {name=R102 w=1e-6 l=18.65e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 -290 0 0 {name=lr5 lab=ref2}
C {lab_pin.sym} 2000 -230 0 0 {name=lr6 lab=vref}
C {sg13g2_pr/rppd.sym} 2000 -160 0 0 {name=R103 w=1e-6 l=18.65e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 -190 0 0 {name=lr7 lab=vref}
C {lab_pin.sym} 2000 -130 0 0 {name=lr8 lab=ref4}
C {sg13g2_pr/rppd.sym} 2000 -60 0 0 {name=R104 w=1e-6 l=18.65e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 -90 0 0 {name=lr9 lab=ref4}
C {lab_pin.sym} 2000 -30 0 0 {name=lr10 lab=ref5}
C {sg13g2_pr/rppd.sym} 2000 40 0 0 {name=R105 w=1e-6 l=18.65e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 10 0 0 {name=lr11 lab=ref5}
C {lab_pin.sym} 2000 70 0 0 {name=lr12 lab=ref6}
C {sg13g2_pr/rppd.sym} 2000 140 0 0 {name=R106 w=1e-6 l=18.65e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 110 0 0 {name=lr13 lab=ref6}
C {lab_pin.sym} 2000 170 0 0 {name=lr14 lab=ref7}
C {sg13g2_pr/rppd.sym} 2000 240 0 0 {name=R107 w=1e-6 l=18.65e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 210 0 0 {name=lr15 lab=ref7}
C {lab_pin.sym} 2000 270 0 0 {name=lr16 lab=ref8}
C {sg13g2_pr/rppd.sym} 2000 340 0 0 {name=R108 w=1e-6 l=18.65e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 310 0 0 {name=lr17 lab=ref8}
C {lab_pin.sym} 2000 370 0 0 {name=lr18 lab=ref9}
C {sg13g2_pr/rppd.sym} 2000 440 0 0 {name=R109 w=1e-6 l=18.65e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 410 0 0 {name=lr19 lab=ref9}
C {lab_pin.sym} 2000 470 0 0 {name=lr20 lab=ref10}
C {sg13g2_pr/rppd.sym} 2100 -460 0 0 {name=R110 w=1e-6 l=18.65e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 -490 0 0 {name=lr21 lab=ref10}
C {lab_pin.sym} 2100 -430 0 0 {name=lr22 lab=ref11}
C {sg13g2_pr/rppd.sym} 2100 -360 0 0 {name=R111 w=1e-6 l=18.65e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 -390 0 0 {name=lr23 lab=ref11}
C {lab_pin.sym} 2100 -330 0 0 {name=lr24 lab=ref12}
C {sg13g2_pr/rppd.sym} 2100 -260 0 0 {name=R112 w=1e-6 l=18.65e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 -290 0 0 {name=lr25 lab=ref12}
C {lab_pin.sym} 2100 -230 0 0 {name=lr26 lab=ref13}
C {sg13g2_pr/rppd.sym} 2100 -160 0 0 {name=R113 w=1e-6 l=18.65e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 -190 0 0 {name=lr27 lab=ref13}
C {lab_pin.sym} 2100 -130 0 0 {name=lr28 lab=ref14}
C {sg13g2_pr/rppd.sym} 2100 -60 0 0 {name=R114 w=1e-6 l=18.65e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 -90 0 0 {name=lr29 lab=ref14}
C {lab_pin.sym} 2100 -30 0 0 {name=lr30 lab=ref15}
C {sg13g2_pr/rppd.sym} 2100 40 0 0 {name=R115 w=1e-6 l=18.65e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 10 0 0 {name=lr31 lab=ref15}
C {lab_pin.sym} 2100 70 0 0 {name=lr32 lab=ref16}
C {sg13g2_pr/rppd.sym} 2100 140 0 0 {name=R116 w=1e-6 l=18.65e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 110 0 0 {name=lr33 lab=ref16}
C {lab_pin.sym} 2100 170 0 0 {name=lr34 lab=ref17}
C {sg13g2_pr/rppd.sym} 2100 240 0 0 {name=R117 w=1e-6 l=18.65e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 210 0 0 {name=lr35 lab=ref17}
C {lab_pin.sym} 2100 270 0 0 {name=lr36 lab=ref18}
C {sg13g2_pr/rppd.sym} 2100 340 0 0 {name=R118 w=1e-6 l=18.65e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 310 0 0 {name=lr37 lab=ref18}
C {lab_pin.sym} 2100 370 0 0 {name=lr38 lab=ref19}
C {sg13g2_pr/rppd.sym} 2100 440 0 0 {name=R119 w=1e-6 l=18.65e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 410 0 0 {name=lr39 lab=ref19}
C {lab_pin.sym} 2100 470 0 0 {name=lr40 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2020 -800 0 0 {name=M56 l=0.13u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2040 -830 0 0 {name=lr41 lab=vdd}
C {lab_pin.sym} 2000 -800 0 0 {name=lr42 lab=refstart}
C {lab_pin.sym} 2040 -770 0 0 {name=lr43 lab=refsw}
C {lab_pin.sym} 2040 -800 0 0 {name=lr44 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 2300 600 0 0 {name=C3 model=cap_cmim w=6e-6 l=6e-6 spiceprefix=X m=1}
C {lab_pin.sym} 2300 570 0 0 {name=lr45 lab=vref}
C {lab_pin.sym} 2300 630 0 0 {name=lr46 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4420 500 0 0 {name=M30 l=0.13u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4440 470 0 0 {name=lr47 lab=g}
C {lab_pin.sym} 4400 500 0 0 {name=lr48 lab=g}
C {lab_pin.sym} 4440 530 0 0 {name=lr49 lab=vss}
C {lab_pin.sym} 4440 500 0 0 {name=lr50 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4570 500 0 0 {name=M31 l=0.13u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4590 470 0 0 {name=lr51 lab=g}
C {lab_pin.sym} 4550 500 0 0 {name=lr52 lab=g}
C {lab_pin.sym} 4590 530 0 0 {name=lr53 lab=vss}
C {lab_pin.sym} 4590 500 0 0 {name=lr54 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4720 500 0 0 {name=M32 l=0.13u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4740 470 0 0 {name=lr55 lab=g}
C {lab_pin.sym} 4700 500 0 0 {name=lr56 lab=g}
C {lab_pin.sym} 4740 530 0 0 {name=lr57 lab=vss}
C {lab_pin.sym} 4740 500 0 0 {name=lr58 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4870 500 0 0 {name=M33 l=0.13u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4890 470 0 0 {name=lr59 lab=g}
C {lab_pin.sym} 4850 500 0 0 {name=lr60 lab=g}
C {lab_pin.sym} 4890 530 0 0 {name=lr61 lab=vss}
C {lab_pin.sym} 4890 500 0 0 {name=lr62 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 5020 500 0 0 {name=M34 l=0.13u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5040 470 0 0 {name=lr63 lab=g}
C {lab_pin.sym} 5000 500 0 0 {name=lr64 lab=g}
C {lab_pin.sym} 5040 530 0 0 {name=lr65 lab=vss}
C {lab_pin.sym} 5040 500 0 0 {name=lr66 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 5170 500 0 0 {name=M35 l=0.13u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5190 470 0 0 {name=lr67 lab=g}
C {lab_pin.sym} 5150 500 0 0 {name=lr68 lab=g}
C {lab_pin.sym} 5190 530 0 0 {name=lr69 lab=vss}
C {lab_pin.sym} 5190 500 0 0 {name=lr70 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 5320 500 0 0 {name=M36 l=0.13u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5340 470 0 0 {name=lr71 lab=g}
C {lab_pin.sym} 5300 500 0 0 {name=lr72 lab=g}
C {lab_pin.sym} 5340 530 0 0 {name=lr73 lab=vss}
C {lab_pin.sym} 5340 500 0 0 {name=lr74 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 5470 500 0 0 {name=M37 l=0.13u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5490 470 0 0 {name=lr75 lab=g}
C {lab_pin.sym} 5450 500 0 0 {name=lr76 lab=g}
C {lab_pin.sym} 5490 530 0 0 {name=lr77 lab=vss}
C {lab_pin.sym} 5490 500 0 0 {name=lr78 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4420 -600 0 0 {name=M38 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4440 -630 0 0 {name=lr79 lab=vdd}
C {lab_pin.sym} 4400 -600 0 0 {name=lr80 lab=pg}
C {lab_pin.sym} 4440 -570 0 0 {name=lr81 lab=p1d}
C {lab_pin.sym} 4440 -600 0 0 {name=lr82 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 4420 -400 0 0 {name=M39 l=0.5u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4440 -430 0 0 {name=lr83 lab=p1d}
C {lab_pin.sym} 4400 -400 0 0 {name=lr84 lab=pcb}
C {lab_pin.sym} 4440 -370 0 0 {name=lr85 lab=pg}
C {lab_pin.sym} 4440 -400 0 0 {name=lr86 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 4820 -600 0 0 {name=M40 l=1u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4840 -630 0 0 {name=lr87 lab=vdd}
C {lab_pin.sym} 4800 -600 0 0 {name=lr88 lab=pg}
C {lab_pin.sym} 4840 -570 0 0 {name=lr89 lab=p2d}
C {lab_pin.sym} 4840 -600 0 0 {name=lr90 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 4820 -400 0 0 {name=M41 l=0.5u w=64u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4840 -430 0 0 {name=lr91 lab=p2d}
C {lab_pin.sym} 4800 -400 0 0 {name=lr92 lab=pcb}
C {lab_pin.sym} 4840 -370 0 0 {name=lr93 lab=gc}
C {lab_pin.sym} 4840 -400 0 0 {name=lr94 lab=vdd}
C {sg13g2_pr/rppd.sym} 4800 200 0 0 {name=R31 w=2e-6 l=16e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4800 170 0 0 {name=lr95 lab=gc}
C {lab_pin.sym} 4800 230 0 0 {name=lr96 lab=g}
C {sg13g2_pr/sg13_lv_nmos.sym} 5420 -100 0 0 {name=M42 l=1u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5440 -130 0 0 {name=lr97 lab=pg}
C {lab_pin.sym} 5400 -100 0 0 {name=lr98 lab=gc}
C {lab_pin.sym} 5440 -70 0 0 {name=lr99 lab=bd}
C {lab_pin.sym} 5440 -100 0 0 {name=lr100 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 5420 100 0 0 {name=M43 l=1.25u w=45u ng=102 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5440 70 0 0 {name=lr101 lab=bd}
C {lab_pin.sym} 5400 100 0 0 {name=lr102 lab=g}
C {lab_pin.sym} 5440 130 0 0 {name=lr103 lab=sx}
C {lab_pin.sym} 5440 100 0 0 {name=lr104 lab=vss}
C {sg13g2_pr/rppd.sym} 5400 300 0 0 {name=R32 w=1e-6 l=32.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5400 270 0 0 {name=lr105 lab=sx}
C {lab_pin.sym} 5400 330 0 0 {name=lr106 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 5820 -100 0 0 {name=M44 l=1u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5840 -130 0 0 {name=lr107 lab=vref}
C {lab_pin.sym} 5800 -100 0 0 {name=lr108 lab=gc}
C {lab_pin.sym} 5840 -70 0 0 {name=lr109 lab=sd}
C {lab_pin.sym} 5840 -100 0 0 {name=lr110 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 5820 100 0 0 {name=M45 l=1.25u w=45u ng=102 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5840 70 0 0 {name=lr111 lab=sd}
C {lab_pin.sym} 5800 100 0 0 {name=lr112 lab=g}
C {lab_pin.sym} 5840 130 0 0 {name=lr113 lab=sy}
C {lab_pin.sym} 5840 100 0 0 {name=lr114 lab=vss}
C {sg13g2_pr/rppd.sym} 5800 300 0 0 {name=R33 w=1e-6 l=32.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5800 270 0 0 {name=lr115 lab=sy}
C {lab_pin.sym} 5800 330 0 0 {name=lr116 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 6220 -600 0 0 {name=M46 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6240 -630 0 0 {name=lr117 lab=vdd}
C {lab_pin.sym} 6200 -600 0 0 {name=lr118 lab=pcb}
C {lab_pin.sym} 6240 -570 0 0 {name=lr119 lab=pcb}
C {lab_pin.sym} 6240 -600 0 0 {name=lr120 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 6220 -300 0 0 {name=M47 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6240 -330 0 0 {name=lr121 lab=pcb}
C {lab_pin.sym} 6200 -300 0 0 {name=lr122 lab=g}
C {lab_pin.sym} 6240 -270 0 0 {name=lr123 lab=vss}
C {lab_pin.sym} 6240 -300 0 0 {name=lr124 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 6620 -600 0 0 {name=M48 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6640 -630 0 0 {name=lr125 lab=vdd}
C {lab_pin.sym} 6600 -600 0 0 {name=lr126 lab=en}
C {lab_pin.sym} 6640 -570 0 0 {name=lr127 lab=pg}
C {lab_pin.sym} 6640 -600 0 0 {name=lr128 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 6920 -600 0 0 {name=M49 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6940 -630 0 0 {name=lr129 lab=vdd}
C {lab_pin.sym} 6900 -600 0 0 {name=lr130 lab=en}
C {lab_pin.sym} 6940 -570 0 0 {name=lr131 lab=pcb}
C {lab_pin.sym} 6940 -600 0 0 {name=lr132 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 6620 -300 0 0 {name=M50 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6640 -330 0 0 {name=lr133 lab=g}
C {lab_pin.sym} 6600 -300 0 0 {name=lr134 lab=enb}
C {lab_pin.sym} 6640 -270 0 0 {name=lr135 lab=vss}
C {lab_pin.sym} 6640 -300 0 0 {name=lr136 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 7320 -400 0 0 {name=M51 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7340 -430 0 0 {name=lr137 lab=pg}
C {lab_pin.sym} 7300 -400 0 0 {name=lr138 lab=refstart}
C {lab_pin.sym} 7340 -370 0 0 {name=lr139 lab=startmid}
C {lab_pin.sym} 7340 -400 0 0 {name=lr140 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 7320 -200 0 0 {name=M55 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7340 -230 0 0 {name=lr141 lab=startmid}
C {lab_pin.sym} 7300 -200 0 0 {name=lr142 lab=en}
C {lab_pin.sym} 7340 -170 0 0 {name=lr143 lab=gc}
C {lab_pin.sym} 7340 -200 0 0 {name=lr144 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 7620 -400 0 0 {name=M52 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7640 -430 0 0 {name=lr145 lab=pcb}
C {lab_pin.sym} 7600 -400 0 0 {name=lr146 lab=refstart}
C {lab_pin.sym} 7640 -370 0 0 {name=lr147 lab=startfoot}
C {lab_pin.sym} 7640 -400 0 0 {name=lr148 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 7920 -600 0 0 {name=M54 l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7940 -630 0 0 {name=lr149 lab=vdd}
C {lab_pin.sym} 7900 -600 0 0 {name=lr150 lab=vss}
C {lab_pin.sym} 7940 -570 0 0 {name=lr151 lab=refstart}
C {lab_pin.sym} 7940 -600 0 0 {name=lr152 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 7920 -300 0 0 {name=M53 l=1u w=40u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7940 -330 0 0 {name=lr153 lab=refstart}
C {lab_pin.sym} 7900 -300 0 0 {name=lr154 lab=g}
C {lab_pin.sym} 7940 -270 0 0 {name=lr155 lab=relfoot}
C {lab_pin.sym} 7940 -300 0 0 {name=lr156 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 7920 -100 0 0 {name=M57 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7940 -130 0 0 {name=lr157 lab=relfoot}
C {lab_pin.sym} 7900 -100 0 0 {name=lr158 lab=en}
C {lab_pin.sym} 7940 -70 0 0 {name=lr159 lab=vss}
C {lab_pin.sym} 7940 -100 0 0 {name=lr160 lab=vss}
