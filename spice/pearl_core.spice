.include pearl_stage.spice
.include ../build/xschem/pearl_pair.spice
.include ../build/xschem/pearl_load.spice
.include ../build/xschem/pearl_bank.spice

.subckt pearl_core vdd vctrl vbn kick b0 b1 b2 o1p o1n o2p o2n o3p o3n vss
xstage1 vdd o1p o1n o3n o3p vctrl vbn kick b0 b1 b2 vss pearl_stage
xstage2 vdd o2p o2n o1p o1n vctrl vbn vss b0 b1 b2 vss pearl_stage
xstage3 vdd o3p o3n o2p o2n vctrl vbn vss b0 b1 b2 vss pearl_stage
.ends
