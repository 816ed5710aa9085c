PEARL model bench, the ring in band 3 at one control point and the comparison bands stepped in

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/spice/pearl_ring.spice
.include $ROOT/spice/pearl_replica.spice
.include $ROOT/spice/pearl_div8.spice
.include $ROOT/spice/pearl_vco.spice

* BAND SCHEDULE
* Band 3 runs from enable to 59 ns, and the codes code1 to code7 follow every 6 ns.
.func bit0(code) {code - 2 * floor(code / 2)}
.func bit1(code) {floor(code / 2) - 2 * floor(code / 4)}
.func bit2(code) {floor(code / 4)}
* model.sh fills in the control point, the second code and the stop time of each of its five runs.
.param vtune = $VTUNE push = 0
.param code1 = 0 code2 = $CODE2 code3 = 2 code4 = 4 code5 = 5 code6 = 6 code7 = 7
vband0 band0 0 pwl(0 {vdd * bit0(3)} 59n {vdd * bit0(3)} 59.05n {vdd * bit0(code1)}
+ 65n {vdd * bit0(code1)} 65.05n {vdd * bit0(code2)} 71n {vdd * bit0(code2)} 71.05n {vdd * bit0(code3)}
+ 77n {vdd * bit0(code3)} 77.05n {vdd * bit0(code4)} 83n {vdd * bit0(code4)} 83.05n {vdd * bit0(code5)}
+ 89n {vdd * bit0(code5)} 89.05n {vdd * bit0(code6)} 95n {vdd * bit0(code6)} 95.05n {vdd * bit0(code7)})
vband1 band1 0 pwl(0 {vdd * bit1(3)} 59n {vdd * bit1(3)} 59.05n {vdd * bit1(code1)}
+ 65n {vdd * bit1(code1)} 65.05n {vdd * bit1(code2)} 71n {vdd * bit1(code2)} 71.05n {vdd * bit1(code3)}
+ 77n {vdd * bit1(code3)} 77.05n {vdd * bit1(code4)} 83n {vdd * bit1(code4)} 83.05n {vdd * bit1(code5)}
+ 89n {vdd * bit1(code5)} 89.05n {vdd * bit1(code6)} 95n {vdd * bit1(code6)} 95.05n {vdd * bit1(code7)})
vband2 band2 0 pwl(0 {vdd * bit2(3)} 59n {vdd * bit2(3)} 59.05n {vdd * bit2(code1)}
+ 65n {vdd * bit2(code1)} 65.05n {vdd * bit2(code2)} 71n {vdd * bit2(code2)} 71.05n {vdd * bit2(code3)}
+ 77n {vdd * bit2(code3)} 77.05n {vdd * bit2(code4)} 83n {vdd * bit2(code4)} 83.05n {vdd * bit2(code5)}
+ 89n {vdd * bit2(code5)} 89.05n {vdd * bit2(code6)} 95n {vdd * bit2(code6)} 95.05n {vdd * bit2(code7)})
.include $ROOT/benches/harness.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(en) v(clk_out) v(xvco.o3p) v(xvco.o3n)
tran 10p $STOP 0 10p
let d3 = v(xvco.o3p) - v(xvco.o3n)
wrdata ring_$VTUNE d3 v(clk_out) v(en)
.endc
.end
