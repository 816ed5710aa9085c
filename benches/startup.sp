PEARL start-up from enable and after a short low on en, band 7 at the bottom of the fine range

.include $ROOT/spice/pearl_stage.spice
.include $ROOT/spice/pearl_core.spice
.include $ROOT/spice/pearl_ring.spice
.include $ROOT/spice/pearl_replica.spice
.include $ROOT/spice/pearl_div8.spice
.include $ROOT/spice/pearl_vco.spice
.include $ROOT/benches/windows.inc

.param vtune = {vtune_bottom} push = 0
vband0 band0 0 {vdd}
vband1 band1 0 {vdd}
vband2 band2 0 {vdd}
.include $ROOT/benches/harness.inc

.options method=trap reltol=1e-3
* Steps of at most 20 ps: against 10 ps, t_full and the kick's margin moved by less than 0.01 ns at the five
* corners (clean-clone CI runs before and after), as they are times of tens of ns.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(en) v(xvco.kick) v(xvco.vbn) v(xvco.o1p) v(xvco.o1n) v(xvco.o2p) v(xvco.o2n) v(xvco.o3p) v(xvco.o3n) i(vsupply)
tran 10p 100n 0 20p
wrdata startup.txt v(en) v(xvco.kick) v(xvco.vbn) v(xvco.o1p) v(xvco.o1n) v(xvco.o2p) v(xvco.o2n) v(xvco.o3p) v(xvco.o3n) i(vsupply)
destroy all

* Re-enable after 20 ns low, once the first kick is long over
alterparam en_off = 60n
alterparam en_on = 80n
reset
tran 10p 180n 0 20p
wrdata restart.txt v(en) v(xvco.kick) v(xvco.vbn) v(xvco.o1p) v(xvco.o1n) v(xvco.o2p) v(xvco.o2n) v(xvco.o3p) v(xvco.o3n) i(vsupply)
.endc
.end
