PEARL bands, every band at the ends and the middle of the fine range

.include $ROOT/spice/pearl_stage.spice
.include $ROOT/spice/pearl_core.spice
.include $ROOT/spice/pearl_ring.spice
.include $ROOT/spice/pearl_replica.spice
.include $ROOT/spice/pearl_div8.spice
.include $ROOT/spice/pearl_vco.spice

* Band codes 0 to 7 follow each other every 6 ns from 53 ns, after start-up in band 0.
.param vtune = 0.65 push = 0
vband0 band0 0 pulse(0 {vdd} 59n 50p 50p 5.95n 12n)
vband1 band1 0 pulse(0 {vdd} 65n 50p 50p 11.95n 24n)
vband2 band2 0 pulse(0 {vdd} 77n 50p 50p 23.95n 48n)
.include $ROOT/benches/harness.inc

.options method=trap reltol=1e-3
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach point 0.65 0.8 0.95
  alterparam vtune = $point
  reset
  tran 10p 101n 48n 10p
  let d3 = v(xvco.o3p) - v(xvco.o3n)
  wrdata bands_$point d3
  destroy all
end
.endc
.end
