PEARL swing, duty cycle and division in every band at mid control and in bands 0 and 7 at the ends

.include $ROOT/spice/pearl_stage.spice
.include $ROOT/spice/pearl_core.spice
.include $ROOT/spice/pearl_ring.spice
.include $ROOT/spice/pearl_replica.spice
.include $ROOT/spice/pearl_div8.spice
.include $ROOT/spice/pearl_vco.spice

* At mid control the codes step 0 to 7 every 22 ns from 53 ns. At the ends band 0 is
* followed by band 7 at 75 ns. A slot holds three whole divided cycles in band 7 at ss_cold.
.param vtune = 0.8 push = 0
.param delay0 = 75n delay1 = 97n delay2 = 141n
.param width0 = 21.95n width1 = 43.95n width2 = 87.95n
vband0 band0 0 pulse(0 {vdd} {delay0} 50p 50p {width0} {2 * width0 + 100p})
vband1 band1 0 pulse(0 {vdd} {delay1} 50p 50p {width1} {2 * width1 + 100p})
vband2 band2 0 pulse(0 {vdd} {delay2} 50p 50p {width2} {2 * width2 + 100p})
.include $ROOT/benches/harness.inc

.options method=trap reltol=1e-3
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10p 229n 53n 10p
wrdata swing_mid.txt v(xvco.o1p) v(xvco.o1n) v(xvco.o2p) v(xvco.o2n) v(xvco.o3p) v(xvco.o3n) v(clk_out) v(div_out)
destroy all

alterparam delay0 = 75n
alterparam delay1 = 75n
alterparam delay2 = 75n
alterparam width0 = 200n
alterparam width1 = 200n
alterparam width2 = 200n
foreach point 0.65 0.95
  alterparam vtune = $point
  reset
  tran 10p 97n 53n 10p
  wrdata swing_$point v(xvco.o1p) v(xvco.o1n) v(xvco.o2p) v(xvco.o2n) v(xvco.o3p) v(xvco.o3n) v(clk_out) v(div_out)
  destroy all
end
.endc
.end
