PEARL model bench, admittance of a ring node in band 0 and with each bank bit on

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/spice/pearl_replica.spice
.include $ROOT/spice/pearl_div8.spice
.include $ROOT/benches/windows.inc

* SUPPLY, ENABLE, CONTROL AND BITS
* The core's bits are driven here directly, so a slip in the levels above it is not copied into the fit.
.param vtune = {vtune_mid} bit0 = 0 bit1 = 0 bit2 = 0
vsupply vdd 0 {vdd}
ven enable 0 {vdd}
ren enable en 1k
vfine fine 0 {vdd - vtune}
rfine fine vctrl 2k
cfine vctrl 0 10p
vband0 band0 0 {vdd * bit0}
vband1 band1 0 {vdd * bit1}
vband2 band2 0 {vdd * bit2}
rband0 band0 b0 1k
rband1 band1 b1 1k
rband2 band2 b2 1k

* THE IP AROUND THE CORE, as in pearl_vco and pearl_ring
xbias vdd en vrep vsense vref ibias vbn kick 0 pearl_bias
xamp vdd vsense vref ibias en vbn 0 pearl_amp
xreplica vdd vrep vctrl vbn 0 pearl_replica
xcore vdd vctrl vbn kick b0 b1 b2 o1p o1n o2p o2n o3p o3n 0 pearl_core
xdummy1 vdd o1p o1n 0 pearl_bufdummy
xdummy2 vdd o2p o2n 0 pearl_bufdummy
xbuf vdd o3p o3n en clk_out 0 pearl_buf
xdiv vdd clk_out div_out 0 pearl_div8
cclk clk_out 0 30f
cdiv div_out 0 10f

* PROBES
* Stage 1's outputs are driven differentially through 1 uF, which is open at the operating point.
* Stage 3's outputs are held at AC ground the same way, so stage 1's pair adds no gm current,
* while stage 2 amplifies into its own loads and bank and adds its Cgd with the Miller factor of its
* small-signal gain. The node then carries its real loads: stage 2's pair, the buffer's dummy, the
* loads, the bank and the extracted wiring. The bank bits' capacitances are taken from here. C0 at the
* balanced point is only printed: stage 2's Cgd counts there with the Miller factor of its full gain,
* which the ring only passes through, so the fit takes C0 from the ring's own frequencies.
cprobe1p o1p probe1p 1u
vprobe1p probe1p 0 dc 0 ac 1
cprobe1n o1n probe1n 1u
vprobe1n probe1n 0 dc 0 ac 1 180
chold3p o3p 0 1u
chold3n o3n 0 1u

* Every node carries 100 GOhm to ground: at ss MOS, -40 C the operating point with one bank bit on found
* no solution without it (gmin and source stepping both failed at vtune 0.705 with bit 2). 10 pS is below a
* millionth of the node's admittance at 1 GHz and of the bias currents' conductances.
.options rshunt=1e10

* model.sh fills in the model's control points.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach point $VTUNES
  alterparam vtune = $point
  foreach code 0 1 2 4
    alterparam bit0 = 0
    alterparam bit1 = 0
    alterparam bit2 = 0
    if $code = 1
      alterparam bit0 = 1
    end
    if $code = 2
      alterparam bit1 = 1
    end
    if $code = 4
      alterparam bit2 = 1
    end
    reset
    ac lin 36 1e9 4.5e9
    wrdata admittance_{$point}_{$code} v(o1p) i(vprobe1p)
    destroy all
  end
end
.endc
.end
