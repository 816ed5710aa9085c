PEARL stage gain at balance, in the closed ring biased by the replica loop

.include $ROOT/spice/pearl_stage.spice
.include $ROOT/spice/pearl_core.spice
.include $ROOT/spice/pearl_replica.spice
.include $ROOT/benches/windows.inc

* SUPPLY AND CONTROLS
vsupply vdd 0 {vdd}
ven enable 0 {vdd}
ren enable en 1k
vfine vdd fine {vtune_bottom}
rfine fine vctrl 2k
rband0 vdd b0 1k
rband1 vdd b1 1k
rband2 b2 0 1k

* BIAS AND REPLICA LOOP, as in the whole IP
xbias vdd en vrep vsense vref ibias vbn kick 0 pearl_bias
xamp vdd vsense vref ibias en vbn 0 pearl_amp
xreplica vdd vrep vctrl vbn 0 pearl_replica

* RING AT ITS BALANCED OPERATING POINT, every stage loaded by the buffer's input
xcore vdd vctrl vbn kick b0 b1 b2 o1p o1n o2p o2n o3p o3n 0 pearl_core
xload1 vdd o1p o1n 0 pearl_bufdummy
xload2 vdd o2p o2n 0 pearl_bufdummy
xload3 vdd o3p o3n 0 pearl_bufdummy

* DIFFERENTIAL TEST CURRENT INTO STAGE 1's OUTPUT
* Stage k then drives stage k+1 alone, so the ratio of adjacent differential outputs is one stage's gain.
iinjp 0 o1p dc 0 ac 0.5u
iinjn 0 o1n dc 0 ac -0.5u

.control
set num_threads=1
foreach point bottom top
  let run_vtune = vtune_$point
  alter vfine dc = $&run_vtune
  ac dec 10 100k 10meg
  let d1 = v(o1p) - v(o1n)
  let d2 = v(o2p) - v(o2n)
  let d3 = v(o3p) - v(o3n)
  let gain2 = abs(d2 / d1)
  let gain3 = abs(d3 / d2)
  let found2 = -1
  let found3 = -1
  meas ac found2 find gain2 at=1meg
  meas ac found3 find gain3 at=1meg
  if found2 <= 0 or found3 <= 0
    echo "gain: no measure at the $point of the window"
    quit 1
  end
  echo "stage_gain = $&found2"
  echo "stage_gain = $&found3"
end
.endc
.end
