PEARL tail headroom and loop regulation, band 3 at both ends of the fine range

.include $ROOT/spice/pearl_stage.spice
.include $ROOT/spice/pearl_core.spice
.include $ROOT/spice/pearl_ring.spice
.include $ROOT/spice/pearl_replica.spice
.include $ROOT/spice/pearl_div8.spice
.include $ROOT/spice/pearl_vco.spice
.include $ROOT/benches/windows.inc

.param vtune = {vtune_bottom} push = 0
.csparam tails_stop = {running_record + 20n}
vband0 band0 0 {vdd}
vband1 band1 0 {vdd}
vband2 band2 0 0
.include $ROOT/benches/harness.inc

.options method=trap reltol=1e-3
.control
set num_threads=1
alterparam running = 1
foreach point bottom top
  let run_vtune = vtune_$point
  alterparam vtune = $&run_vtune
  reset
  save v(xvco.xring.xcore.xstage1.xpair.tail) v(xvco.xreplica.xhalf.tail) v(xvco.vbn)
  save @n.xvco.xring.xcore.xstage1.xpair.xm3.nsg13_lv_nmos[vdss] @n.xvco.xring.xcore.xstage1.xpair.xm3.nsg13_lv_nmos[ids]
  save @n.xvco.xreplica.xhalf.xm3.nsg13_lv_nmos[vdss] @n.xvco.xreplica.xhalf.xm3.nsg13_lv_nmos[ids]
  save v(xvco.vsense) v(xvco.vref) v(xvco.xamp.first) v(xvco.xamp.tail) @n.xvco.xamp.xm5.nsg13_lv_nmos[vdss]
  tran 10p $&tails_stop 0 10p

  * Means over whole ring cycles, once the running start has settled
  let ringds = 0
  let ringsat = 0
  let ringid = 0
  let repds = 0
  let repsat = 0
  let repid = 0
  meas tran ringds avg v(xvco.xring.xcore.xstage1.xpair.tail) from=$&running_record to=$&tails_stop
  meas tran ringsat avg @n.xvco.xring.xcore.xstage1.xpair.xm3.nsg13_lv_nmos[vdss] from=$&running_record to=$&tails_stop
  meas tran ringid avg @n.xvco.xring.xcore.xstage1.xpair.xm3.nsg13_lv_nmos[ids] from=$&running_record to=$&tails_stop
  meas tran repds avg v(xvco.xreplica.xhalf.tail) from=$&running_record to=$&tails_stop
  meas tran repsat avg @n.xvco.xreplica.xhalf.xm3.nsg13_lv_nmos[vdss] from=$&running_record to=$&tails_stop
  meas tran repid avg @n.xvco.xreplica.xhalf.xm3.nsg13_lv_nmos[ids] from=$&running_record to=$&tails_stop
  let sense = 0
  let ref = 0
  let first = 0
  let amptail = 0
  let inputsat = 0
  meas tran sense avg v(xvco.vsense) from=$&running_record to=$&tails_stop
  meas tran ref avg v(xvco.vref) from=$&running_record to=$&tails_stop
  meas tran first avg v(xvco.xamp.first) from=$&running_record to=$&tails_stop
  meas tran amptail avg v(xvco.xamp.tail) from=$&running_record to=$&tails_stop
  meas tran inputsat avg @n.xvco.xamp.xm5.nsg13_lv_nmos[vdss] from=$&running_record to=$&tails_stop
  if repid <= 0
    echo "tails: no replica current at the $point of the window"
    quit 1
  end
  let ringmargin = 1000 * (ringds - ringsat)
  let repmargin = 1000 * (repds - repsat)
  let ratio = ringid / (2 * repid)
  echo "ring_tail_margin_mv = $&ringmargin"
  echo "replica_tail_margin_mv = $&repmargin"
  echo "tail_ratio = $&ratio"

  * Regulation of the loop: vsense against vref, and headroom of the amplifier's input device
  let error = 1000 * (sense - ref)
  let inputmargin = 1000 * (first - amptail - inputsat)
  echo "sense_error_mv = $&error"
  echo "input_margin_mv = $&inputmargin"
  destroy all
end
.endc
.end
