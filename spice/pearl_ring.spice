.subckt pearl_ring vdd vctrl vbn kick b0 b1 b2 o1p o1n o2p o2n o3p o3n vss
xcore vdd vctrl vbn kick b0 b1 b2 o1p o1n o2p o2n o3p o3n vss pearl_core

* buffer input load on stages 1 and 2, which stage 3 sees from pearl_buf
xdummy1 vdd o1p o1n vss pearl_bufdummy
xdummy2 vdd o2p o2n vss pearl_bufdummy
.ends
