PEARL ring core alone from enable, band 3 at mid control, biased by the replica loop

.include $ROOT/build/xschem/pearl_bias.spice
.include $ROOT/build/xschem/pearl_amp.spice
.include $ROOT/build/xschem/pearl_half.spice
.include $ROOT/build/xschem/pearl_bufdummy.spice
.include $ROOT/spice/pearl_replica.spice
.include $ROOT/spice/pearl_core.spice
.include $ROOT/benches/windows.inc

.param vtune = {vtune_mid}
.csparam core_stop = {core_steady + 20n}

* SUPPLY, ENABLE AND FINE CONTROL
vsupply vdd 0 {vdd}
ven enable 0 pwl(0 0 2n 0 2.1n {vdd})
ren enable en 1k
vfine fine 0 {vdd - vtune}
rfine fine vctrl 2k
cfine vctrl 0 10p

* BAND 3
vband0 band0 0 {vdd}
vband1 band1 0 {vdd}
vband2 band2 0 0
rband0 band0 b0 1k
rband1 band1 b1 1k
rband2 band2 b2 1k

* BIAS AND REPLICA LOOP
xbias vdd en vrep vsense vref ibias vbn kick 0 pearl_bias
xamp vdd vsense vref ibias en vbn 0 pearl_amp
xreplica vdd vrep vctrl vbn 0 pearl_replica

* CORE, every stage loaded by the buffer's input
xcore vdd vctrl vbn kick b0 b1 b2 o1p o1n o2p o2n o3p o3n 0 pearl_core
xload1 vdd o1p o1n 0 pearl_bufdummy
xload2 vdd o2p o2n 0 pearl_bufdummy
xload3 vdd o3p o3n 0 pearl_bufdummy

.options method=trap reltol=1e-3
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(o3p) v(o3n)
tran 10p $&core_stop 0 10p
let ring = v(o3p) - v(o3n)
wrdata core.txt ring
.endc
.end
