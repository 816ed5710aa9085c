PEARL model bench, the ring in band 3 at one control point and the comparison bands stepped in

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/spice/pearl_ring.spice
.include $ROOT/spice/pearl_replica.spice
.include $ROOT/spice/pearl_div8.spice
.include $ROOT/spice/pearl_vco.spice
.include $ROOT/benches/windows.inc

* BAND SCHEDULE
* Band 3 runs to edge1, one slot after the first slot opens at first, and the codes code1 to code7 follow every
* slot. The run at mid control starts from enable, the others running (running = 1 in the harness).
.func bit0(code) {code - 2 * floor(code / 2)}
.func bit1(code) {floor(code / 2) - 2 * floor(code / 4)}
.func bit2(code) {floor(code / 4)}
* model.sh fills in the control point, the second code, the stop time, the opening of the first slot and the
* start of each of its five runs.
.param vtune = $VTUNE push = 0 first = $FIRST
.param code1 = 0 code2 = $CODE2 code3 = 2 code4 = 4 code5 = 5 code6 = 6 code7 = 7
.param slot = {frequency_slot}
.param edge1 = {first + slot} edge2 = {first + 2 * slot} edge3 = {first + 3 * slot} edge4 = {first + 4 * slot}
.param edge5 = {first + 5 * slot} edge6 = {first + 6 * slot} edge7 = {first + 7 * slot}
vband0 band0 0 pwl(0 {vdd * bit0(3)} {edge1} {vdd * bit0(3)} {edge1 + 50p} {vdd * bit0(code1)}
+ {edge2} {vdd * bit0(code1)} {edge2 + 50p} {vdd * bit0(code2)} {edge3} {vdd * bit0(code2)} {edge3 + 50p} {vdd * bit0(code3)}
+ {edge4} {vdd * bit0(code3)} {edge4 + 50p} {vdd * bit0(code4)} {edge5} {vdd * bit0(code4)} {edge5 + 50p} {vdd * bit0(code5)}
+ {edge6} {vdd * bit0(code5)} {edge6 + 50p} {vdd * bit0(code6)} {edge7} {vdd * bit0(code6)} {edge7 + 50p} {vdd * bit0(code7)})
vband1 band1 0 pwl(0 {vdd * bit1(3)} {edge1} {vdd * bit1(3)} {edge1 + 50p} {vdd * bit1(code1)}
+ {edge2} {vdd * bit1(code1)} {edge2 + 50p} {vdd * bit1(code2)} {edge3} {vdd * bit1(code2)} {edge3 + 50p} {vdd * bit1(code3)}
+ {edge4} {vdd * bit1(code3)} {edge4 + 50p} {vdd * bit1(code4)} {edge5} {vdd * bit1(code4)} {edge5 + 50p} {vdd * bit1(code5)}
+ {edge6} {vdd * bit1(code5)} {edge6 + 50p} {vdd * bit1(code6)} {edge7} {vdd * bit1(code6)} {edge7 + 50p} {vdd * bit1(code7)})
vband2 band2 0 pwl(0 {vdd * bit2(3)} {edge1} {vdd * bit2(3)} {edge1 + 50p} {vdd * bit2(code1)}
+ {edge2} {vdd * bit2(code1)} {edge2 + 50p} {vdd * bit2(code2)} {edge3} {vdd * bit2(code2)} {edge3 + 50p} {vdd * bit2(code3)}
+ {edge4} {vdd * bit2(code3)} {edge4 + 50p} {vdd * bit2(code4)} {edge5} {vdd * bit2(code4)} {edge5 + 50p} {vdd * bit2(code5)}
+ {edge6} {vdd * bit2(code5)} {edge6 + 50p} {vdd * bit2(code6)} {edge7} {vdd * bit2(code6)} {edge7 + 50p} {vdd * bit2(code7)})
.include $ROOT/benches/harness.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
alterparam running = $RUNNING
reset
save v(en) v(clk_out) v(xvco.o3p) v(xvco.o3n)
tran 10p $STOP 0 10p
let d3 = v(xvco.o3p) - v(xvco.o3n)
wrdata ring_$VTUNE d3 v(clk_out) v(en)
.endc
.end
