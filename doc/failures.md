# Design failures

Each entry gives what failed, the cause and the fix. Runs named "sizing runs" were hand ngspice runs of the
ring with an ideal regulation loop in place of the amplifier, made while sizing and not kept.

## Fine range of 1.10 with a small load PMOS
- Seen: sizing runs, band 3 at typical, 2.68 to 2.96 GHz over vtune 0.50 to 0.95 V with a 3u/0.3u PMOS beside
  the 850 ohm rppd.
- Cause: the PMOS carried about 0.13 of the rppd conductance at the top of the window, against the 0.35 budgeted.
- Fix: the load PMOS is 10u/0.3u with 4 fingers, and the replica's PMOS 5u/0.3u with 2. The fine range is now
  1.23 to 1.36 over corners in the sizing runs.

## Replica PMOS left at its old size
- Seen: start-up runs of the bias loop with the ring, vtune 0.95 V, peak differential swing of 0.12 to 0.24 V.
- Cause: the ring load PMOS had grown to 10u while the replica still held a 1.5u PMOS, so the replica asked for
  far less current than the ring needed at the top of the window.
- Fix: the replica PMOS is half the ring load PMOS (5u, 2 fingers).

## At-speed swing well below the DC swing
- Seen: sizing runs, peak differential swing 0.46 to 0.56 of the DC swing Vsw, not the 0.65 budgeted. With
  Vsw = 0.5 vdd the peak came out near 0.27 V at ss_cold, below the specification's 300 mV.
- Cause: the three-stage ring runs near the bandwidth of its own stage, so a stage never settles towards Vsw.
- Fix: Vsw was raised to a larger share of vdd. See the next entry for the share.

## Swing window too narrow for the corner spread
- Seen: swing bench with mismatch in full sign-off runs. With Vsw = 0.70 vdd the smallest swing was 291 mV
  (ss_hot, band 7, top of the window). With Vsw = 0.727 vdd the largest was 517 mV (ff_hot, band 0, top of the
  window) while the smallest rose to 320 mV.
- Cause: the peak swing spreads by about 1.6 between ss_hot and the fast corners (supply, and a lower ratio of
  peak to DC swing at the slow corner), and mismatch adds about 4% each way. That leaves little room in the
  specification's 300 to 500 mV.
- Fix: Vsw is 22/31 of vdd (0.71 vdd), set by a reference divider of 31 rppd units. A smaller spread needs a
  swing reference that depends less on the supply, or less offset in the replica amplifier. A larger input
  pair (8u/1u) halved the offset but cut the phase margin at ff_cold to 56 deg, so it was not kept.
- Later: the first cut's full run gave 308 mV at ss_hot to 509 mV at ff_hot (band 0, top of the window), 6 of
  1080 values above 500 mV. After the repairs of the first cut's review and with the core extracted, the
  release's full run gave 279.7 mV at ss_hot (band 7, top of the window) to 460.8 mV at ff_cold. Three attempts
  were made on the swing reference: the share of vdd (0.70, 0.727 and 22/31), the larger amplifier pair above,
  and a swing made less dependent on the supply. For the last, the reference divider was set to 3/4 of vdd and a
  5u/1u NMOS copy of the current reference's diode sank current from vref, so that Vsw = vdd/2 plus a fixed
  drop. DC runs of pearl_bias alone gave a target Vsw of 0.67 V at ss_cold, 0.78 V at ss_hot, 0.86 V at ff_cold
  and 0.99 V at ff_hot: the sunk current is PTAT (13.4, 17.1 and 21.9 uA at -40, 27 and 105 C at tt), so the
  spread widened and the change was not kept.
- Fix: the swing analysis in the datasheet. At a fixed Vsw the ring's swing hardly depends on supply, process
  or temperature, so Vsw is now 0.30 vdd + 0.50 V, with the fixed part from a threshold difference that is flat
  in temperature and within 1% over process (see the design failures below and the datasheet's swing section).

## Mid control low in the fine range
- Seen: sizing runs, band 3, p_mid of 20 to 28% over corners with the window at vtune 0.50 to 0.95 V.
- Cause: at small overdrive the load PMOS saturates over most of the swing, so its conductance grows with the
  square of the overdrive and the tuning curve is convex.
- Fix: the window is vtune 0.65 to 0.95 V, mid control 0.80 V. The sizing runs gave p_mid of 34 to 39% at
  every corner, and the full run gives 31.9 to 39.3% over corners (bands bench).

## Band 3 above 2.7 GHz
- Seen: sizing runs, band 3 at mid control at 2.70 to 2.92 GHz at typical.
- Cause: the node capacitance came out lower than the 130 fF budget plus bank.
- Fix: a fixed 32 fF cap_cmim in each bank sets C0. The whole IP now runs at 2.54 GHz (vco bench, typical, full run).

## Start-up measured on the kick's latched state
- Seen: a synthetic case in the measurement tests, where the ring stays latched with a large difference after
  the kick and starts late.
- Cause: the start-up measurement took the first peak above 90% of the settled swing, which the latched
  difference already met.
- Fix: only half cycles that start with a zero crossing after kick falls count, and t_full is the second
  qualifying peak after the last miss of any stage.

## Loop with a switch at the bottom of the reference divider
- Seen: start-up runs of the bias loop, vbn driven the wrong way for several nanoseconds after enable.
- Cause: vref jumped to vdd at enable while vsense was still low.
- Fix: the switch is a PMOS at the top, so vref rises from 0 at enable.

## Plain resistor current reference
- Seen: loop bench, unity-gain frequency of only 28 MHz at ss_hot.
- Cause: the amplifier's bias current fell with temperature and the slow corner.
- Fix: a beta multiplier, 17 uA at typical, whose current rises with heat (13.4 to 21.9 uA from -40 to 105 C at
  tt, DC runs of pearl_bias), so the amplifier's gm falls less with heat.
- Later cause: the slow loop at ss_hot (23 to 33 MHz of unity gain) came from the tails, which sat in triode
  there, so the replica path had little gain. With the tails saturated it is 63 to 70 MHz (see below).

## Swing slots too short for the divider
- Seen: swing bench, 18 of 30 runs gave no value: two whole divided cycles in an 18 ns slot, three needed.
- Cause: in band 7 at the slow corners div_out runs near 4.5 ns a cycle.
- Fix: the slots are 22 ns, measured from 1.5 ns after each band step.

## Buffer nodes held by leakage alone with en low
- Seen: swing bench at ss_cold and ss_hot with mismatch, "timestep too small" at the initial point, which the
  runs then hid with rshunt=1e12 (1 Tohm from every node to ground).
- Cause: with en low the buffer's AC-coupled gates and the preamplifier outputs joined to them through rppd sat
  on capacitors and off transistors, so only leakage set them (0.08 V at ss_cold in the idle bench).
- Fix: minimum NMOS switches park the four AC-coupled gates at vss with en low, and the latch's shared header
  and footer are held off. rshunt is gone from every deck. Without rshunt and before the switches were added,
  three seeds each at ss_cold and ss_hot of the swing bench did start, after gmin stepping, so the original
  failure was not seen again in that run.

## Buffer duty cycle at the fastest setting of the slow corners
- Seen: swing bench with mismatch, band 0 at the top of the window: 41.0 to 49.4% at ss_cold (about 3.2 GHz)
  and 44.3 to 49.2% at ss_hot.
- Cause: the inverter chain after the gain stages costs about 3.5% of duty cycle at ss_cold with no mismatch,
  and device mismatch in the first inverter and the drivers adds up to 3.9% more.
- Fix: the clk_out driver's PMOS is 1.8 times its NMOS (9u against 5u), no longer 1.5 times, which lengthens
  the high time at the fast settings and centres the band 0 spread. The first attempt, a duty-cycle correction
  loop around the chain, brought the duty cycle to 50 to 53.6% in hand runs but did not settle within 40 ns,
  and the divider missed counts while it settled, so it was not kept. A PMOS twice the NMOS on the clk_out
  driver gave 48.4 to 54.2% at ss_cold, close to the upper limit; also widening the first inverter's PMOS gave
  56.3% at ss_cold sample 6 (hand run, band 0 at the top of the window). With 9u, `signoff sim` of the swing
  bench gave 47.0 to 52.6% at ss_cold.

## Kick released before vbn had settled at the fast corners
- Seen: full sign-off run, startup bench, kick_margin_ns of -1.57 ns at ff_hot and 0.27 ns at ff_cold: the
  kick fell while vbn was still 17% above its final value at ff_hot.
- Cause: at enable the amplifier drives vbn close to vdd, and vbn slews back over about 20 ns. The one-shot's
  rppd and cap_cmim are both at their low corner values at ff, so the kick fell after only 18 ns.
- Fix: the one-shot's rppd is 140u long instead of 110u. `signoff sim` of the startup bench gave a margin of
  3.2 ns at ff_hot and 4.9 ns at ff_cold, and t_full of 36 ns at ss_cold against the limit of 50 ns.
- Later cause: the amplifier drove vbn towards vdd at enable (see the next entry). With vbn rising from vss the
  margin grew, and the crossing corners then set the one-shot's length (see the last entry).

## Replica loop started from the wrong side
- Seen: startup bench with the first cut's amplifier, ff_cold: vbn peaked at 2.0 times its settled value, the
  ring toggled 19 to 52 times under the kick, and the supply current's 5 ns mean peaked at 9.7 mA against
  6.9 mA settled.
- Cause: the first stage was parked low while disabled, which turned the output PMOS fully on at enable. vbn
  rose towards vdd and came back only through the class-A sink.
- Fix: the first stage is parked at vdd, so the output device is off and vbn rises from vss at the rate the
  Miller capacitor allows. The header switch of the amplifier went, because nothing flows with the tail
  current off.

## Kick one-shot that did not re-arm
- Seen: startup bench, re-enable after 20 ns low, first cut: the kick fell 2 to 14 ns before vbn had settled
  at every corner.
- Cause: the one-shot's delay capacitor discharged through its own 140u rppd, with a time constant near 36 ns.
- Fix: a 2u/0.13u NMOS empties the delay capacitor whenever en is low.

## Tails at the edge of triode
- Seen: tails bench, first cut: Vds less Vdsat of a ring tail down to -183 mV at ss_hot, and the ring's tail
  current 0.93 to 1.11 times twice the replica's over corners.
- Cause: Vsw of 22/31 of vdd puts the ring's common mode near 0.645 vdd, which leaves 0.2 to 0.26 V for the
  tail at the slow corners, while a 24u/0.5u tail needed 0.33 to 0.45 V of Vdsat.
- Fix: tails of 120u/0.4u in the ring and 60u/0.4u in the replica. A 96u/0.5u tail left only 10 mV at ss_hot.
  A replica pair with its gate at vref in place of vdd, tried to match the two tails' Vds, put both tails
  deep into triode and was not kept.

## Loop phase margin after the tails were widened
- Seen: loop bench, phase margin 30 to 53 degrees once the wider tails had put 2.5 pF on vbn and raised the
  gain of the replica path.
- Cause: the output pole on vbn, and above the zero the loop's gain set by gm of the input pair, the zero
  resistor and gm of the output device, brought the crossing to 140 to 190 MHz.
- Fix: the input pair is 4u/1.25u (see the last entry), so its gm and the crossing are lower, the Miller capacitor is 1.2 pF, and the
  first stage's tail carries 4 units, so that vbn still slews at about 50 mV/ns from enable. A Miller capacitor of 1.35 pF with the old tail
  current slowed vbn so much that the kick fell before vbn had settled at ss_cold, and a 0.5 kohm zero
  resistor lowered the margin to 41 degrees.

## Regulation error from a starved output device
- Seen: tails bench, vsense 29 mV above vref at ss_hot and 11 mV at tt, so Vsw was about 8% short at ss_hot
  and the swing bench gave 252 to 315 mV there without mismatch. The amplifier's input device sat 90 mV into
  triode at ss_hot.
- Cause: an intermediate sizing halved the output device to 32u and tripled its current to move the first
  node's pole. Its larger Vsg pulled first down until the input pair left saturation, and the current density
  no longer matched the mirror's.
- Fix: the output device is 64u/0.3u again at 16 units, eight times the mirror device at eight times its
  current. vsense is within 1.9 mV of vref at every corner and the input device keeps 71 mV of margin at
  ss_hot. The tails bench prints both, so a sizing that starves the first stage is seen at once.

## Loop and kick at the crossing corners
- Seen: `make crossings` on the repaired design with the extracted core (2026-12-25, the run before the one
  that doc/crossings.md records): a phase margin of 58.8 degrees at ff MOS with wcs passives, -40 C and 1.32 V,
  and a kick margin of only 5.9 ns at ss MOS with bcs passives, 105 C and 1.08 V.
- Cause: the wcs rppd raises the gain of the replica path while ff MOS speeds the amplifier, so the loop
  crossed at up to 221 MHz. The bcs rppd and cap_cmim shorten the one-shot while ss MOS slows the loop.
- Fix: the amplifier's input pair is 4u/1.25u instead of 4u/1u, and the one-shot's rppd is 160u instead of
  140u. A 4u/1.5u pair gave 66 degrees or more but only 43 MHz of unity gain at ss_hot and a kick margin of
  2.2 ns at the ss and bcs crossing. Six tail units on a 4u/1.5u pair left that kick margin at 3.1 ns. The
  slow, hot start-up then takes about 41 ns against the limit of 50 ns. Both cases are kept as rows of the
  project's own, crossing_pm and crossing_kick, in the configuration signoff/pearl_crossings.toml, which CI runs.

## Bench windows that began before the ring had started
- Seen: a clean-clone CI run after the one-shot grew to 160u: divider 8.085 at ss_cold sample 6, in the first
  window of band 0 at the top of the window, where clk_out began to toggle only at 47 ns.
- Cause: the longer kick moves the start of oscillation at the slow corners to about 45 ns after the start of
  the run, and the first windows of the swing, bands, vco, power, pushing and fast benches began at 45 to
  50 ns.
- Fix: every window and band step of those benches starts 8 ns later. The swing bench at ss_cold with six
  seeds then gives 7.998 to 8.002.

## Search windows that began at the band change
- Seen: reading the first cut of pearl_search against its timing. The logic bench passed, because the model
  changes band at once.
- Cause: the count that starts and ends a window is sampled through two flops, so it is two reference cycles
  old. The two cycles of settling after each band change were cancelled, and every window began counting at
  the instant the band changed. The ref_clk flops were also released from rst_n without a synchroniser.
- Fix: the synchroniser's two cycles are added to the start delay and to every settling time, and rst_n is
  released through a two-flop synchroniser in each clock domain.
- Test: the logic bench checks that every window of its directed searches opens four or more reference cycles
  after the band changed.

## Divided-clock counter too slow at the slow corner
- Seen: the flow bench on the first cut of pearl_search, setup slack of −0.195 ns at the slow corner (1.08 V,
  125 C) against the 1.6 ns period of div_out, on bits 5 to 9 of the count and its Gray code.
- Cause: the 10-bit increment and the Gray code of the incremented value were one path of seven gate levels.
- Fix: the upper five bits step on a carry registered one cycle ahead, and the Gray register takes the
  registered count, one cycle later, which cancels in each window's difference. The flow bench gives 0.207 ns
  of setup slack and 0.053 ns of hold slack, with no route violation.

## Gray crossing left unbounded by the clock groups
- Seen: the flow's first constraints declared ref_clk and div_out asynchronous groups, so the skew between the
  Gray bits was not timed. OpenSTA lets clock groups override a maximum delay on the same path.
- Cause: the crossing needs each Gray bit to land within one div_out period of the others, which a false path
  does not bound.
- Fix: no clock groups. The path from div_out to ref_clk has a maximum delay of 1.6 ns without clock latency
  and no hold check, and ref_clk to div_out is cut. The slow corner gives 0.93 ns of slack on that path.

## Phase noise counted from the bias chain's low-frequency noise
- Seen: pn bench, first cut, −73.7 dBc/Hz at 1 MHz with the stage's noise taken at 100 MHz.
- Cause: at 100 MHz the stage's differential output noise is dominated by the bias chain (vbn and the tails)
  wherever the pair is switched, 50 to 88 nV/√Hz against 10 nV/√Hz at balance. That noise falls off above
  1 GHz, yet the estimate counts the node noise as white at every harmonic of the carrier.
- Fix: the stage's noise and impedance are taken at 2.5 GHz, 3.4 to 4.7 nV/√Hz over the swing. The estimate
  is −89.2 dBc/Hz. The low-frequency part that the tails turn into frequency noise is left out and said so.

## Model's node capacitance without the next stage's Miller share
- Seen: a trial run of the model bench at tt with both neighbouring stages of the probed node held at AC
  ground: C0 of 204.6 fF and a model error of 3.86% in band 0 at the top of the window, against 3% allowed.
- Cause: with stage 2's outputs held, its Cgd counts once instead of with the Miller factor of its gain, so
  C0 came out about 20 fF low and the bands away from band 3 were predicted too far from it.
- Fix: only stage 3's outputs are held at AC ground, so stage 2 amplifies into its real load. C0 is about
  225 fF at tt and the full run gives 1.49 to 2.47% over the corners.

## Fine window with its top at vtune 0.85 V
- Seen: sizing runs, band 3 at tt, ss_cold and ff_hot, window vtune 0.55 to 0.85 V with mid control at
  0.70 V: p_mid of 26.5 to 34.2% with a 14u/0.3u load PMOS and 27.6 to 32.6% with 20u/0.5u, below the 30% that
  mid control needs at ss_cold.
- Cause: the bottom of that window lies at the load's threshold at ss_cold (about 0.55 to 0.58 V in a fit of
  the tuning curve), where the PMOS adds current as the square of its overdrive, so the curve is convex and mid
  control sits low in it.
- Fix: the window is vtune 0.65 to 0.87 V with mid control at 0.76 V, which keeps vctrl at 0.21 V or more at
  1.08 V, and the load PMOS is 18u/0.3u for a fine range near 1.25. The bands bench gives p_mid of 33.2 to
  42.5% over the corners. A 36u/1u PMOS, whose threshold is lower, added as much capacitance as it tuned: band 3
  moved by 7% or less over the window, and not at all at tt, so it was not kept.

## Loop phase margin with wider tails
- Seen: loop bench, 61.0 degrees at ff_cold with tails of 140u/0.4u under a 72u pair (`signoff sim`, five
  corners, 2026-12-26), against the 65.5 degrees of the release.
- Cause: the wider tails put 17% more gate on vbn, which lowers the output pole of the amplifier.
- Fix: the tails are 140u/0.3u, with less gate area and a lower Vdsat, and the Miller capacitor is 1.35 pF
  (30u x 30u). The loop bench gives 67.3 degrees at ff_cold and 40.5 MHz of unity gain at ss_hot. A zero
  resistor of 6u or 8u (about 3 and 4 kohm) raised the crossing instead and gave 45 and 29 degrees at ff_cold,
  and 1.56 pF (32u x 32u) gave 70.4 degrees but only 38 MHz at ss_hot.

## Replica tail at the edge of triode
- Seen: tails bench at ss_hot with Vsw of 0.84 V and tails of 140u/0.4u: the replica's tail 11 mV into
  triode at one end of the window, while the ring's tails kept 33 mV of margin.
- Cause: the replica's pair has its gate at vdd and its drain at vrep, 0.24 V at ss_hot, so its tail sits below
  the ring's.
- Fix: tails of 0.3u length (above), which gives the replica's tail 5 to 23 mV of margin there.

## Upper band edge with the first bank unit
- Seen: bands bench, cover_high 2.828 GHz at ss_hot with 3.55u units and a 72u pair, below the 2.835 GHz that
  keeps 5% above 2.7 GHz. cover_low was 2.127 GHz at ff_cold.
- Cause: the pair's capacitance in C0 narrowed the span of the bands, and the low edge had more room than the
  high one.
- Fix: a 66u pair and 3.7u units with 2.6u switches: cover_high 2.908 GHz at ss_hot and cover_low 2.100 GHz at
  ff_hot (bands bench, `signoff sim` at the five corners, 2026-12-26).

## Model's C0 from the admittance at balance
- Seen: model bench on the changed ring (`make model-params`, 2026-12-26): model_match of 2.37 to 3.62%, worst
  at ff_cold, the model high in band 7 and low in band 0 by up to 3.6%.
- Cause: the admittance runs take C0 at the balanced point, where the next stage's Cgd counts with the Miller
  factor of its full gain. The ring only passes through balance, so its effective C0 is about 45 fF lower (about
  215 against 260 fF). The release's fixed 32 fF capacitor, which is linear, had hidden most of this.
- Fix: C0 at each control point is fitted to the ring's own frequencies in bands 0 and 7 (the least squares of
  the logarithms of the model's errors), and the bank bits still come from the admittance runs. Every ring run
  now steps bands 0 and 7 after band 3, and the admittance's C0 is only printed.

## Swing reference from a threshold difference
- Seen: design runs of the first threshold-difference reference (a 0.13u NMOS diode against a 2u one, whose
  difference in Vgs is put across an rppd): the fixed part of Vsw 6% high at ss and 7% low at ff.
- Cause: the halo raises the short device's threshold at ss more than the long device's.
- Fix: the long device is drawn in fingers of 0.44u, whose narrow-width threshold rises at ss as the halo does,
  so the fixed part stays within 1% over process at 27 C and 1.2 V (reference bench).
- Seen also: a sigma of 0.97% of Vsw from the reference alone with one short device. The kit draws the length
  spread once per device and not per finger, so the short device is eight separate 4u/0.13u devices: 0.65%.
- Seen also: 64.5 degrees of phase margin at ff_cold with vref on the divider alone. 54 fF on vref brings it back.

## Kick margin at the crossing after the swing reference
- Seen: `signoff run signoff/pearl_crossings.toml` on the changed design (2026-12-26): crossing_kick 4.70 ns
  with bcs passives under ss MOS, 105 C, 1.08 V, against at least 5 ns, with the one-shot's rppd at 160u.
- Cause: the larger Miller capacitor (1.35 pF) and the larger Vsw make the replica loop settle later, while the
  one-shot's delay stayed as it was.
- Fix: the one-shot's rppd is 176u. crossing_kick gives 7.27 ns there, and the startup bench gives t_full of
  45.4 ns at ss_hot against at most 50 ns.

## Model bench without an operating point at ss_cold
- Seen: a clean-clone CI run on the changed design (exit 2 after 2462 s): the model bench's admittance runs found
  no operating point at ss_cold at vtune 0.705 V with bank bit 2 on. Gmin and source stepping both failed, so
  model_match and search gave no value at ss_cold, and the planted fault on the model's band bits could catch
  nothing.
- Cause: the admittance runs are the only decks that solve the operating point of the whole IP with en high and
  the ring free, at its balanced point, which has high gain around the ring and the replica loop. Which node
  stalled the solver was not found.
- Fix: that deck alone gives every node 100 GOhm to ground (10 pS, below a millionth of a ring node's admittance
  at 1 GHz), with which gmin stepping converges at that point. The bank bits' capacitances that the model takes
  from those runs see it only through the open switches' leakage. No other deck carries it; the decks that start
  running hold the ring's outputs by initial conditions instead.

## Phase noise read from the ring's drift
- Seen: pn bench on the changed design (2026-12-26): −83.5 dBc/Hz at 1 MHz and a figure of merit of 142.0 dB,
  against −89.2 dBc/Hz and 148.2 dB on the release, with an ISF of up to 0.0377 rad per fC against 0.0202.
- Cause: the ring's period drifts by about 0.16 ps over the 74 ns of impulses, as the nodes between the open
  bank switches and their capacitors settle, five times as much as on the release. The phase fit took one period
  for the whole run, so the drift was read as phase steps: the fit's residual was 336 fs against about 40 fs of
  interpolation noise.
- Fix: the fit's grid of crossings is a cubic in the cycle count, so that the drift of frequency is fitted with
  the steps. The residual is then 41 fs on both designs, a quartic changes the ISF by less than 4%, and runs
  started from enable and running give the same −90.29 dBc/Hz. The release's own run, measured the same way,
  gives −90.32 dBc/Hz and 149.4 dB.

## Band frequencies read low with 20 ps steps
- Seen: a clean-clone CI run with steps of at most 20 ps in the bands, model and pushing benches: cover_high
  2.883 GHz at ss_hot against 2.907 GHz with 10 ps steps, band 3 at mid control 0.4% below the vco bench, and a
  pushing figure of 0.334 %/100 mV against 0.259.
- Cause: trapezoidal integration with 13 to 20 steps a period lags the ring's phase, which lowers the
  frequency by up to 0.8%, and the pushing figure is a difference of such frequencies.
- Fix: the benches that measure frequency keep steps of at most 10 ps. The startup bench keeps 20 ps (its times
  moved by less than 0.01 ns), and the swing bench takes 15 ps with its peaks read at a parabola's vertex.

## Metal2 spacing at the vbn via of each stage
- Seen: `signoff run signoff/pearl_core.toml` on the redrawn core (2026-12-26): six M2.b violations, 0.18 um
  between the two-via pad where vbn drops to Metal2 on each stage's axis and the tail straps' Metal2 either side.
- Cause: the pad of two vias is 0.7 um wide, and the tail straps' Metal2 lines stand 0.53 um from the axis.
- Fix: one via there. `signoff run signoff/pearl_core.toml` then gives zero DRC errors, an LVS match and PASS.

## Divider ratio after the step from band 0 to band 7
- Seen: a clean-clone CI run with swing slots of two divided periods: clk_out over div_out 8.082 at ss_cold
  sample 1, in band 7 at the top of the window, against at most 8.02.
- Cause: after the step from band 0 to band 7 the divider's first output edge came 117 ps early, and with two
  divided periods in the slot that one edge moved the ratio by 1%.
- Fix: band 7's slot at both ends opens one divided period after the step (swing_settle_step, 7.5 ns). The same
  sample then gives 7.99966. At a crossing (bcs passives under ss MOS, -40 C, 1.08 V) band 4 at mid control,
  after the step in which all three bits change, still reads 8.0172; that slot keeps swing_settle.

## CI above 30 minutes after the cuts
- Seen: clean-clone CI runs of 1837 s with nothing beside them and 1929 s with `make mc` beside them at the
  lowest priority, after the running starts, the two-period swing slots and the 15 ps swing steps (from 2034 to
  2199 s before).
- Cause: the benches that measure frequency went back to 10 ps steps, band 7's slots at the ends grew, and the
  planted fault on the model's band bits repeats the model bench at five corners (318 s).
- Fix: not yet; the case stays open in the design review.

## Mismatch and crossing runs timed out under load
- Seen: `make mc` and `make crossings` run beside CI runs at the lowest priority: 9 of 30 swing samples at
  ss_hot and the model bench at four crossings did not finish within signoff's time limits.
- Cause: the runs were starved of the cores, not slow in themselves.
- Fix: the model bench was run again at the four crossings; the nine ss_hot samples are named as misses in the
  mismatch record and need a run of `make mc` on a quiet machine.
