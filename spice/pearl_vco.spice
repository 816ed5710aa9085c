.subckt pearl_vco vdd en vctrl b0 b1 b2 clk_out div_out vss

* BIAS AND REPLICA LOOP
xbias vdd en vrep vsense vref ibias vbn kick vss pearl_bias
xamp vdd vsense vref ibias en vbn vss pearl_amp
xreplica vdd vrep vctrl vbn vss pearl_replica

* RING
xring vdd vctrl vbn kick b0 b1 b2 o1p o1n o2p o2n o3p o3n vss pearl_ring

* OUTPUT PATH
xbuf vdd o3p o3n en clk_out vss pearl_buf
xdiv vdd clk_out div_out vss pearl_div8
.ends
