PEARL bands, every band at the ends and the middle of the fine range

.include $ROOT/spice/pearl_stage.spice
.include $ROOT/spice/pearl_core.spice
.include $ROOT/spice/pearl_ring.spice
.include $ROOT/spice/pearl_replica.spice
.include $ROOT/spice/pearl_div8.spice
.include $ROOT/spice/pearl_vco.spice
.include $ROOT/benches/windows.inc

* Band codes 0 to 7 follow each other every frequency_slot from running_record, after a running start in band 0.
.param vtune = {vtune_bottom} push = 0 slot = {frequency_slot}
vband0 band0 0 pulse(0 {vdd} {running_record + slot} 50p 50p {slot - 50p} {2 * slot})
vband1 band1 0 pulse(0 {vdd} {running_record + 2 * slot} 50p 50p {2 * slot - 50p} {4 * slot})
vband2 band2 0 pulse(0 {vdd} {running_record + 4 * slot} 50p 50p {4 * slot - 50p} {8 * slot})
.include $ROOT/benches/harness.inc
.csparam bands_stop = {running_record + 8 * slot}

.options method=trap reltol=1e-3
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
alterparam running = 1
foreach point bottom mid top
  let run_vtune = vtune_$point
  alterparam vtune = $&run_vtune
  reset
  tran 10p $&bands_stop $&running_record 10p
  let d3 = v(xvco.o3p) - v(xvco.o3n)
  wrdata bands_{$point}.txt d3
  destroy all
end
.endc
.end
