PEARL replica-bias loop gain and phase at both ends of the fine range

.include $ROOT/spice/pearl_stage.spice
.include $ROOT/spice/pearl_core.spice
.include $ROOT/spice/pearl_ring.spice
.include $ROOT/spice/pearl_replica.spice
.include $ROOT/benches/windows.inc

* SUPPLY
Vdd vdd 0 {vdd}

* ENABLE, held high
Ven enable 0 {vdd}
Ren enable en 1k

* FINE CONTROL, vtune below vdd, stepped by the control block
Vtune vdd tune {vtune_bottom}
Rtune tune vctrl 1k

* BAND 3
Rband0 vdd b0 1k
Rband1 vdd b1 1k
Rband2 b2 0 1k

* BIAS AND AMPLIFIER
xbias vdd en vrep vsense vref ibias vbn kick 0 pearl_bias
xamp vdd vsense vref ibias en vamp 0 pearl_amp

* LOOP BREAK AT VBN
Lbreak vamp vbn 1G
Cbreak vbn inject 1
Vinject inject 0 dc 0 ac 1

* LOADS ON VBN
xreplica vdd vrep vctrl vbn 0 pearl_replica
xring vdd vctrl vbn kick b0 b1 b2 o1p o1n o2p o2n o3p o3n 0 pearl_ring

* COPY OF THE LOADS ON THE AMPLIFIER OUTPUT
* The break takes the tail gates off the amplifier output, and with them its output pole.
* A second replica and ring on vamp put that pole back.
xreplicacopy vdd vrepcopy vctrl vamp 0 pearl_replica
xringcopy vdd vctrl vamp kick b0 b1 b2 c1p c1n c2p c2n c3p c3n 0 pearl_ring

.control
set num_threads=1
foreach point bottom top
  let run_vtune = vtune_$point
  alter vtune dc = $&run_vtune
  ac dec 40 10k 10G
  let gain = -v(vamp)/v(vbn)
  let gaindb = db(gain)
  let phase = 180/pi*cph(gain)

  * A loop with the wrong sign starts near 180 degrees
  if abs(phase[0]) > 45
    echo "loop: positive feedback at the $point of the window"
    quit 1
  end

  let crossing = -1
  meas ac crossing when gaindb=0 fall=1
  if crossing <= 0
    echo "loop: no unity-gain crossing at the $point of the window"
    quit 1
  end
  let crossphase = 1000
  meas ac crossphase find phase at=crossing
  if crossphase > 999
    echo "loop: no phase at the crossing at the $point of the window"
    quit 1
  end

  let pm = 180 + crossphase
  let ugf = crossing/1e6
  echo "pm_deg = $&pm"
  echo "ugf_mhz = $&ugf"
end
.endc
.end
