.subckt pearl_ring vdd vctrl vbn kick b0 b1 b2 o1p o1n o2p o2n o3p o3n vss
xcore vdd vctrl vbn kick b0 b1 b2 o1p o1n o2p o2n o3p o3n vss pearl_core

* buffer input load on stages 1 and 2, which stage 3 sees from pearl_buf
xdummy1 vdd o1p o1n vss pearl_bufdummy
xdummy2 vdd o2p o2n vss pearl_bufdummy

* ESTIMATED WIRE OUTSIDE THE CORE
* The ring ports sit on the core's top edge, and the buffer and the dummies go in a row above it, each over
* its own stage. About 25 um of Metal4 at 0.16 fF/um from each port to its input capacitors, with the via
* stacks: 5 fF a node. Removed once this level is drawn.
cwire1p o1p vss 5f
cwire1n o1n vss 5f
cwire2p o2p vss 5f
cwire2n o2n vss 5f
cwire3p o3p vss 5f
cwire3n o3n vss 5f
.ends
