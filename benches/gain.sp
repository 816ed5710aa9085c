PEARL stage gain at balance, biased by the replica loop and loaded by the next stage

.include $ROOT/spice/pearl_stage.spice
.include $ROOT/spice/pearl_replica.spice

* SUPPLY AND CONTROLS
vsupply vdd 0 {vdd}
ven enable 0 {vdd}
ren enable en 1k
vfine vdd fine 0.65
rfine fine vctrl 2k
rband0 vdd b0 1k
rband1 vdd b1 1k
rband2 b2 0 1k

* BIAS AND REPLICA LOOP, as in the whole IP
xbias vdd en vrep vsense vref ibias vbn kick 0 pearl_bias
xamp vdd vsense vref ibias en vbn 0 pearl_amp
xreplica vdd vrep vctrl vbn 0 pearl_replica

* BALANCE POINT: a stage with its inputs and outputs joined
xbalance vdd cm cm cm cm vctrl vbn 0 b0 b1 b2 0 pearl_stage

* STAGE UNDER TEST AND ITS LOAD
vinp drivep cm dc 0 ac 0.5
vinn driven cm dc 0 ac -0.5
rinp drivep inp 100
rinn driven inn 100
xstage vdd outp outn inp inn vctrl vbn 0 b0 b1 b2 0 pearl_stage
xnext vdd nextp nextn outp outn vctrl vbn 0 b0 b1 b2 0 pearl_stage

.control
set num_threads=1
foreach window 0.65 0.95
  alter vfine dc = $window
  ac dec 10 100k 10meg
  let gain = abs(v(outp) - v(outn))
  let found = -1
  meas ac found find gain at=1meg
  if found <= 0
    echo "gain: no measure at vtune = $window"
    quit 1
  end
  echo "stage_gain = $&found"
end
.endc
.end
