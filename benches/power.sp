PEARL supply power, and the buffer and divider at their fastest, band 0 at the top of the fine range

.include $ROOT/spice/pearl_stage.spice
.include $ROOT/spice/pearl_core.spice
.include $ROOT/spice/pearl_ring.spice
.include $ROOT/spice/pearl_replica.spice
.include $ROOT/spice/pearl_div8.spice
.include $ROOT/spice/pearl_vco.spice
.include $ROOT/benches/windows.inc

.param vtune = {vtune_top} push = 0
.csparam power_stop = {running_record + 20n}
vband0 band0 0 0
vband1 band1 0 0
vband2 band2 0 0
.include $ROOT/benches/harness.inc

.options method=trap reltol=1e-3
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
alterparam running = 1
reset
tran 10p $&power_stop $&running_record 10p
wrdata power.txt v(vdd) i(vsupply) v(clk_out) v(div_out)
.endc
.end
