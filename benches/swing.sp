PEARL swing, duty cycle and division in every band at mid control and in bands 0 and 7 at the ends

.include $ROOT/spice/pearl_stage.spice
.include $ROOT/spice/pearl_core.spice
.include $ROOT/spice/pearl_ring.spice
.include $ROOT/spice/pearl_replica.spice
.include $ROOT/spice/pearl_div8.spice
.include $ROOT/spice/pearl_vco.spice
.include $ROOT/benches/windows.inc

* BAND SCHEDULE
* Slot k ends at edge(k+1), where code(k+1) takes over. At mid control the codes step 0 to 7 from
* running_record. At the ends every later code is 7, and edge1 moves to the end of the setting's band 0 slot.
.func bit0(code) {code - 2 * floor(code / 2)}
.func bit1(code) {floor(code / 2) - 2 * floor(code / 4)}
.func bit2(code) {floor(code / 4)}
.param vtune = {vtune_mid} push = 0
.param code1 = 1 code2 = 2 code3 = 3 code4 = 4 code5 = 5 code6 = 6 code7 = 7
.param edge1 = {running_record + swing_mid0}
.param edge2 = {edge1 + swing_mid1} edge3 = {edge2 + swing_mid2} edge4 = {edge3 + swing_mid3}
.param edge5 = {edge4 + swing_mid4} edge6 = {edge5 + swing_mid5} edge7 = {edge6 + swing_mid6}
vband0 band0 0 pwl(0 0 {edge1} 0 {edge1 + 50p} {vdd * bit0(code1)} {edge2} {vdd * bit0(code1)}
+ {edge2 + 50p} {vdd * bit0(code2)} {edge3} {vdd * bit0(code2)} {edge3 + 50p} {vdd * bit0(code3)}
+ {edge4} {vdd * bit0(code3)} {edge4 + 50p} {vdd * bit0(code4)} {edge5} {vdd * bit0(code4)}
+ {edge5 + 50p} {vdd * bit0(code5)} {edge6} {vdd * bit0(code5)} {edge6 + 50p} {vdd * bit0(code6)}
+ {edge7} {vdd * bit0(code6)} {edge7 + 50p} {vdd * bit0(code7)})
vband1 band1 0 pwl(0 0 {edge1} 0 {edge1 + 50p} {vdd * bit1(code1)} {edge2} {vdd * bit1(code1)}
+ {edge2 + 50p} {vdd * bit1(code2)} {edge3} {vdd * bit1(code2)} {edge3 + 50p} {vdd * bit1(code3)}
+ {edge4} {vdd * bit1(code3)} {edge4 + 50p} {vdd * bit1(code4)} {edge5} {vdd * bit1(code4)}
+ {edge5 + 50p} {vdd * bit1(code5)} {edge6} {vdd * bit1(code5)} {edge6 + 50p} {vdd * bit1(code6)}
+ {edge7} {vdd * bit1(code6)} {edge7 + 50p} {vdd * bit1(code7)})
vband2 band2 0 pwl(0 0 {edge1} 0 {edge1 + 50p} {vdd * bit2(code1)} {edge2} {vdd * bit2(code1)}
+ {edge2 + 50p} {vdd * bit2(code2)} {edge3} {vdd * bit2(code2)} {edge3 + 50p} {vdd * bit2(code3)}
+ {edge4} {vdd * bit2(code3)} {edge4 + 50p} {vdd * bit2(code4)} {edge5} {vdd * bit2(code4)}
+ {edge5 + 50p} {vdd * bit2(code5)} {edge6} {vdd * bit2(code5)} {edge6 + 50p} {vdd * bit2(code6)}
+ {edge7} {vdd * bit2(code6)} {edge7 + 50p} {vdd * bit2(code7)})
.include $ROOT/benches/harness.inc

* RUN ENDS
.csparam stop_mid = {edge7 + swing_mid7}
.csparam edge_bottom = {running_record + swing_bottom0}
.csparam stop_bottom = {running_record + swing_bottom0 + swing_bottom7}
.csparam edge_top = {running_record + swing_top0}
.csparam stop_top = {running_record + swing_top0 + swing_top7}

.options method=trap reltol=1e-3
* Steps of at most 15 ps, 17 or more a period at the fastest setting (band 0 at the top of the window at
* ff_cold, 3.96 GHz). tools/waves.py reads each peak at the vertex of a parabola through the samples. Steps of
* 20 ps moved the swing by up to 0.91% and the duty cycle by up to 0.4 points against 10 ps at ff_cold (0.20%
* and 0.08 points at ss_hot, one mismatch sample each), so 15 ps is kept.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
alterparam running = 1
reset
tran 10p $&stop_mid $&running_record 15p
wrdata swing_mid.txt v(xvco.o1p) v(xvco.o1n) v(xvco.o2p) v(xvco.o2n) v(xvco.o3p) v(xvco.o3n) v(clk_out) v(div_out) v(xvco.vrep)
destroy all

alterparam code1 = 7
alterparam code2 = 7
alterparam code3 = 7
alterparam code4 = 7
alterparam code5 = 7
alterparam code6 = 7
foreach point bottom top
  let run_vtune = vtune_$point
  let run_edge = edge_$point
  let run_stop = stop_$point
  alterparam vtune = $&run_vtune
  alterparam edge1 = $&run_edge
  reset
  tran 10p $&run_stop $&running_record 15p
  wrdata swing_{$point}.txt v(xvco.o1p) v(xvco.o1n) v(xvco.o2p) v(xvco.o2n) v(xvco.o3p) v(xvco.o3n) v(clk_out) v(div_out) v(xvco.vrep)
  destroy all
end
.endc
.end
