PEARL supply pushing, band 3 at mid control, vdd 50 mV up and down with the control referred to vdd and to ground

.include $ROOT/spice/pearl_stage.spice
.include $ROOT/spice/pearl_core.spice
.include $ROOT/spice/pearl_ring.spice
.include $ROOT/spice/pearl_replica.spice
.include $ROOT/spice/pearl_div8.spice
.include $ROOT/spice/pearl_vco.spice
.include $ROOT/benches/windows.inc

.param vtune = {vtune_mid} push = 0
.csparam pushing_stop = {running_record + 20n}
vband0 band0 0 {vdd + push}
vband1 band1 0 {vdd + push}
vband2 band2 0 0
.include $ROOT/benches/harness.inc

.options method=trap reltol=1e-3
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
alterparam running = 1
foreach step 0.05 0 -0.05
  alterparam push = $step
  reset
  tran 10p $&pushing_stop $&running_record 10p
  wrdata pushing_$step v(clk_out)
  destroy all
end

alterparam referred = 0
foreach step 0.05 -0.05
  alterparam push = $step
  reset
  tran 10p $&pushing_stop $&running_record 10p
  wrdata pushing_ground_$step v(clk_out)
  destroy all
end
.endc
.end
