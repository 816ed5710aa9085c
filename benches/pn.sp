PEARL phase noise, band 3 at mid control: impulse-response ISF of a ring node and .noise of a stage

.include $ROOT/spice/pearl_stage.spice
.include $ROOT/spice/pearl_core.spice
.include $ROOT/spice/pearl_ring.spice
.include $ROOT/spice/pearl_replica.spice
.include $ROOT/spice/pearl_div8.spice
.include $ROOT/spice/pearl_vco.spice
.include $ROOT/benches/windows.inc

.param vtune = {vtune_mid} push = 0
vband0 band0 0 {vdd}
vband1 band1 0 {vdd}
vband2 band2 0 0
.include $ROOT/benches/harness.inc

* CHARGE IMPULSES INTO A RING NODE
* 1 fC every 7 7/24 periods from isf_first, so that successive impulses step through the cycle in 24ths. The run
* is written from running_record and ends 6.5 ns after the last impulse.
.param charge = 1f width = 5p spacing = 2.9363n
iisf 0 xvco.o1p pulse(0 {charge / width} {isf_first} 1p 1p {width - 1p} {spacing})
.csparam isf_stop = {isf_first + 74n}

* STAGE FIXTURE FOR .NOISE
* A second bias chain and a stage whose inputs are held at points of the ring's cycle, loaded by the next stage.
* The bench's own resistors are noiseless, so only the IP's devices make noise. The inputs sit at the ring's
* mean common mode at typical, 0.695 of vdd in this bench's transient.
.param offset = 0 common = {0.695 * vdd}
vfsupply fvdd 0 {vdd}
vfen fen_source 0 {vdd}
rfen fen_source fen 1k noisy=0
vfctrl fctrl_source 0 {vdd - vtune}
rfctrl fctrl_source fctrl 2k noisy=0
cfctrl fctrl 0 10p
xfbias fvdd fen fvrep fvsense fvref fibias fvbn fkick 0 pearl_bias
xfamp fvdd fvsense fvref fibias fen fvbn 0 pearl_amp
xfreplica fvdd fvrep fctrl fvbn 0 pearl_replica
vfinp finp_source 0 dc {common + offset / 2}
rfinp finp_source finp 100 noisy=0
vfinn finn_source 0 dc {common - offset / 2}
rfinn finn_source finn 100 noisy=0
xfstage fvdd foutp foutn finp finn fctrl fvbn 0 b0 b1 b2 0 pearl_stage
xfnext fvdd fnextp fnextn foutp foutn fctrl fvbn 0 b0 b1 b2 0 pearl_stage
ifprobep 0 foutp dc 0 ac 1
ifproben foutn 0 dc 0 ac 1

* LONE RPPD, the load resistor's size
vrppd rppd_source 0 dc 0 ac 1
rrppd rppd_source rppd 1e9 noisy=0
xrppd rppd 0 0 rppd w=1e-6 l=3e-6 m=1 b=0
irppd 0 rppd dc 0 ac 1

.options method=trap reltol=1e-3
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* load resistor: thermal noise against its own resistance
noise v(rppd) vrppd lin 2 100e6 101e6
setplot noise1
let rppd_noise = onoise_spectrum[0]
set rppd_noise = "$&rppd_noise"
ac lin 2 100e6 101e6
let rppd_ohm = mag(v(rppd))
echo "rppd $&rppd_ohm $rppd_noise" > rppd.txt
destroy all

* stage output noise at points of its input swing, differential, at the carrier, with vrppd as the reference
* source. .noise aborts when its reference source has no AC value, and the stage's inputs must have none. The
* bias chain's noise rises below 1 GHz and would be counted as white at every harmonic if taken lower.
echo "offset noise impedance" > stage.txt
foreach point -0.5 -0.4 -0.3 -0.2 -0.15 -0.1 -0.05 0 0.05 0.1 0.15 0.2 0.3 0.4 0.5
  alterparam offset = $point
  reset
  noise v(foutp, foutn) vrppd lin 2 2.5e9 2.51e9
  setplot noise1
  let stage_noise = onoise_spectrum[0]
  set stage_noise = "$&stage_noise"
  ac lin 2 2.5e9 2.51e9
  let stage_ohm = mag(v(foutp) - v(foutn))
  echo "$point $stage_noise $&stage_ohm" >> stage.txt
  destroy all
end

alterparam offset = 0
alterparam running = 1
reset
tran 5p $&isf_stop $&running_record 5p
wrdata isf.txt v(xvco.o1p) v(xvco.o1n) v(xvco.o3p) v(xvco.o3n) i(vsupply) v(vdd)
.endc
.end
