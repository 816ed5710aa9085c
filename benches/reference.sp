PEARL swing reference: Vsw = 2 (vdd - vref) with en high, at the corner's supply and over 1.08 to 1.32 V

.include $ROOT/spice/pearl_stage.spice
.include $ROOT/spice/pearl_replica.spice

* SUPPLY AND ENABLE, high for the operating points and rising at 2 ns in the transient
.param en_start = {vdd}
vsupply vdd 0 {vdd}
ven enable 0 pwl(0 {en_start} 2n {en_start} 2.1n {vdd})
ren enable en 1k
cen en 0 10f

* BIAS, AMPLIFIER AND REPLICA, the whole replica loop with the ring's tail gates as a capacitor
vfine vdd vctrl 0.8
xbias vdd en vrep vsense vref ibias vbn kick 0 pearl_bias
xamp vdd vsense vref ibias en vbn 0 pearl_amp
xreplica vdd vrep vctrl vbn 0 pearl_replica
cvbn vbn 0 2.5p

.options method=gear reltol=1e-4
.control
set num_threads=1

* CORNER SUPPLY
op
let supply = v(vdd)
set corner_vdd = $&supply
let sink = v(xbias.sy)
let reference = v(vref)

* A reference that did not start leaves vref at 17/20 of vdd, which would read as F = 0
if sink < 0.05
  echo "reference: the threshold reference did not start at vdd = $&supply"
  quit 1
end
if reference < 0.3
  echo "reference: vref of $&reference V at vdd = $&supply"
  quit 1
end
let vsw = 2000 * (supply - reference)
let f = vsw - 300 * supply
let loop = 1000 * (supply - v(vrep))
echo "vsw_mv = $&vsw"
echo "f_mv = $&f"
echo "loop_vsw_mv = $&loop"

* SUPPLY SWEEP at the corner's process and temperature
foreach point 108 120 132
  alterparam vdd = {$point/100}
  reset
  op
  let supply = v(vdd)
  let sink = v(xbias.sy)
  let reference = v(vref)
  if sink < 0.05
    echo "reference: the threshold reference did not start at vdd = $&supply"
    quit 1
  end
  if reference < 0.3
    echo "reference: vref of $&reference V at vdd = $&supply"
    quit 1
  end
  let vsw = 2000 * (supply - reference)
  echo "vsw_{$point}_mv = $&vsw"
  if $point = 108
    set low = $&vsw
  end
end

* Rise of Vsw per volt of supply from 1.08 to 1.32 V, 0.30 by design
let share = (vsw - $low) / 240
echo "supply_share = $&share"

* START FROM ENABLE at the corner's supply
alterparam vdd = $corner_vdd
alterparam en_start = 0
reset
save v(vref) v(xbias.sy)
tran 20p 60n
let sinkend = v(xbias.sy)[length(v(xbias.sy)) - 1]
let refend = v(vref)[length(v(vref)) - 1]
if sinkend < 0.05
  echo "reference: the threshold reference did not start from enable"
  quit 1
end

* Settling: the last time each signal is outside a band around its final value
let index = vector(length(time))
let sinkout = abs(v(xbias.sy) - sinkend) gt 0.02 * sinkend
let refout = abs(v(vref) - refend) gt 0.01 * refend
let sinklast = vecmax(sinkout * index)
let reflast = vecmax(refout * index)
let tsink = 1e9 * (time[sinklast] - 2e-9)
let tref = 1e9 * (time[reflast] - 2e-9)
let refpeak = vecmax(v(vref)) / refend
echo "t_sink_ns = $&tsink"
echo "t_vref_ns = $&tref"
echo "vref_peak_ratio = $&refpeak"
.endc
.end
