* SUPPLY
vsupply vdd 0 {vdd + push}

* ENABLE, rising at en_rise from a CMOS driver, low again from en_off to en_on
* With running = 1, en is high from the operating point on (see the running start below).
.param en_rise = 2n en_off = 1 en_on = 2 running = 0
ven enable 0 pwl(0 {running * (vdd + push)} {en_rise} {running * (vdd + push)} {en_rise + 0.1n} {vdd + push}
+ {en_off} {vdd + push} {en_off + 0.1n} 0 {en_on} 0 {en_on + 0.1n} {vdd + push})
ren enable en 1k
cen en 0 10f

* FINE CONTROL, held at vtune below vdd behind the loop filter
* With referred = 0 it stays at vdd - vtune from ground while the supply is pushed.
.param referred = 1
vfine fine 0 {vdd + referred * push - vtune}
rfine fine vctrl 2k
cfine vctrl 0 10p

* BAND BITS, driven by the deck on band0 to band2
rband0 band0 b0 1k
rband1 band1 b1 1k
rband2 band2 b2 1k

* DEVICE UNDER TEST
xvco vdd en vctrl b0 b1 b2 clk_out div_out 0 pearl_vco

* RUNNING START
* With en high at the operating point the kick one-shot's capacitor is charged, so the kick stays low, and the
* ring would rest at its balanced operating point. Initial conditions hold the ring's outputs at vdd, where en
* low leaves them, so that the banks and the buffer's coupling capacitors start charged as in a run from enable,
* and unbalance stage 1. The ring oscillates as soon as they are released. A deck sets running = 1 by
* alterparam before its first analysis, and resets.
* The buffer's latch is held where en low leaves it too: left free, its balanced state made the operating point
* fail in two of six mismatch samples at ss_cold.
.if (running == 1)
.ic v(xvco.o1p) = {vdd + push - 0.4} v(xvco.o1n) = {vdd + push}
.ic v(xvco.o2p) = {vdd + push} v(xvco.o2n) = {vdd + push} v(xvco.o3p) = {vdd + push} v(xvco.o3n) = {vdd + push}
.ic v(xvco.xbuf.oa) = {vdd + push} v(xvco.xbuf.ob) = 0
.endif

* OUTPUT LOADS: clock distribution and the PLL's phase detector
cclk clk_out 0 30f
xclkp clk_in clk_out vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xclkn clk_in clk_out 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
cdiv div_out 0 10f
xdivp div_in div_out vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xdivn div_in div_out 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
