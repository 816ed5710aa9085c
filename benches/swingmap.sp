PEARL peak differential swing against a forced DC swing, bands 0 and 7 at the top of the fine range

.include $ROOT/spice/pearl_stage.spice
.include $ROOT/spice/pearl_core.spice
.include $ROOT/spice/pearl_ring.spice
.include $ROOT/spice/pearl_replica.spice
.include $ROOT/spice/pearl_div8.spice
.include $ROOT/benches/windows.inc

* WHOLE IP WITH ITS SWING REFERENCE FORCED
* pearl_vco with the amplifier comparing vsense with the bench's vforce instead of vref, so that the loop
* holds Vsw = 2 (vdd - vforce). A design run, outside CI: it shows what the ring makes of a given Vsw.
* slow = 0 is band 0 and slow = 1 band 7.
.subckt pearl_vco_forced vdd en vctrl b0 b1 b2 vforce clk_out div_out vss
xbias vdd en vrep vsense vref ibias vbn kick vss pearl_bias
xamp vdd vsense vforce ibias en vbn vss pearl_amp
xreplica vdd vrep vctrl vbn vss pearl_replica
xring vdd vctrl vbn kick b0 b1 b2 o1p o1n o2p o2n o3p o3n vss pearl_ring
xbuf vdd o3p o3n en clk_out vss pearl_buf
xdiv vdd clk_out div_out vss pearl_div8
.ends

.param vtune = {vtune_top} vsw_mv = 850 slow = 1
vsupply vdd 0 {vdd}
ven enable 0 pwl(0 0 2n 0 2.1n {vdd})
ren enable en 1k
vfine fine 0 {vdd - vtune}
rfine fine vctrl 2k
cfine vctrl 0 10p
vforce force 0 {vdd - vsw_mv / 2000}
rforce force vforce 1k
vband band 0 {slow * vdd}
rband0 band b0 1k
rband1 band b1 1k
rband2 band b2 1k
xvco vdd en vctrl b0 b1 b2 vforce clk_out div_out 0 pearl_vco_forced
cclk clk_out 0 40f

.options method=trap reltol=1e-3
.control
set num_threads=1
save v(xvco.o3p) v(xvco.o3n) v(xvco.vrep) v(vdd)
foreach slow 0 1
  alterparam slow = $slow
  foreach forced 650 750 850
    alterparam vsw_mv = $forced
    reset
    tran 10p 80n 0 10p
    let d3 = abs(v(xvco.o3p) - v(xvco.o3n))
    let peak = -1
    let low = -1
    let supply = -1
    meas tran peak max d3 from=60n to=80n
    meas tran low avg v(xvco.vrep) from=60n to=80n
    meas tran supply avg v(vdd) from=60n to=80n
    if peak <= 0 or low <= 0
      echo "swingmap: no swing with slow = $slow at Vsw $forced mV"
      quit 1
    end
    let dc = supply - low
    let ratio = peak / dc
    let mv = 1000 * peak
    echo "slow = $slow, vsw_forced_mv = $forced"
    echo "swing_mv = $&mv"
    echo "vsw_v = $&dc"
    echo "peak_ratio = $&ratio"
    destroy all
  end
end
.endc
.end
