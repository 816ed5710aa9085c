.subckt pearl_ring vdd vctrl vbn kick b0 b1 b2 o1p o1n o2p o2n o3p o3n vss
xcore vdd vctrl vbn kick b0 b1 b2 o1p o1n o2p o2n o3p o3n vss pearl_core

* buffer input load on stages 1 and 2, which stage 3 sees from pearl_buf
xdummy1 vdd o1p o1n vss pearl_bufdummy
xdummy2 vdd o2p o2n vss pearl_bufdummy

* ESTIMATED WIRE OUTSIDE THE CORE
* The core's ring ports sit on its top edge and the buffer and dummies are not drawn yet: about 60 um of
* Metal4 at 0.16 fF/um from each port to its input. Removed once this level is drawn.
cwire1p o1p vss 10f
cwire1n o1n vss 10f
cwire2p o2p vss 10f
cwire2n o2n vss 10f
cwire3p o3p vss 10f
cwire3n o3n vss 10f
.ends
