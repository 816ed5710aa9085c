.subckt pearl_ring vdd vctrl vbn kick b0 b1 b2 o1p o1n o2p o2n o3p o3n vss
xstage1 vdd o1p o1n o3n o3p vctrl vbn kick b0 b1 b2 vss pearl_stage
xstage2 vdd o2p o2n o1p o1n vctrl vbn vss b0 b1 b2 vss pearl_stage
xstage3 vdd o3p o3n o2p o2n vctrl vbn vss b0 b1 b2 vss pearl_stage

* buffer input load on stages 1 and 2, which stage 3 sees from pearl_buf
xdummy1 vdd o1p o1n vss pearl_bufdummy
xdummy2 vdd o2p o2n vss pearl_bufdummy
.ends
