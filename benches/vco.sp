PEARL whole IP from enable, band 3 at mid control

.include $ROOT/spice/pearl_stage.spice
.include $ROOT/spice/pearl_core.spice
.include $ROOT/spice/pearl_ring.spice
.include $ROOT/spice/pearl_replica.spice
.include $ROOT/spice/pearl_div8.spice
.include $ROOT/spice/pearl_vco.spice
.include $ROOT/benches/windows.inc

.param vtune = {vtune_mid} push = 0
.csparam vco_stop = {steady + 30n}
vband0 band0 0 {vdd}
vband1 band1 0 {vdd}
vband2 band2 0 0
.include $ROOT/benches/harness.inc

.options method=trap reltol=1e-3
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10p $&vco_stop 0 10p
wrdata vco.txt v(clk_out) v(div_out)
.endc
.end
