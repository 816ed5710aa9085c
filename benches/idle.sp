PEARL supply current with en low

.include $ROOT/spice/pearl_stage.spice
.include $ROOT/spice/pearl_core.spice
.include $ROOT/spice/pearl_ring.spice
.include $ROOT/spice/pearl_replica.spice
.include $ROOT/spice/pearl_div8.spice
.include $ROOT/spice/pearl_vco.spice
.include $ROOT/benches/windows.inc

.param vtune = {vtune_mid} push = 0
vband0 band0 0 {vdd}
vband1 band1 0 {vdd}
vband2 band2 0 0
.include $ROOT/benches/harness.inc

.options method=trap reltol=1e-3
.control
set num_threads=1
save i(vsupply) v(en)

* en stays low for the whole run
alterparam en_rise = 1
reset
tran 10p 30n 0 10p
let drawn = -i(vsupply)
let idle = -1
meas tran idle avg drawn from=20n to=30n
if idle < 0
  echo "idle: no current measured"
  quit 1
end
let idle_ua = 1e6 * idle
echo "i_idle_ua = $&idle_ua"
.endc
.end
