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
- Still open: in the full run the smallest swing is 308 mV at ss_hot and the largest 509 mV at ff_hot (band 0,
  top of the window), 6 of 1080 values above 500 mV, all at ff_hot. Three attempts are recorded: the share of
  vdd (0.70, 0.727 and 22/31), the larger amplifier pair above, and a swing made less dependent on the supply.
  For the last, the reference divider was set to 3/4 of vdd and a 5u/1u NMOS copy of the current reference's
  diode sank current from vref, so that Vsw = vdd/2 plus a fixed drop. DC runs of pearl_bias alone gave a target
  Vsw of 0.67 V at ss_cold, 0.78 V at ss_hot, 0.86 V at ff_cold and 0.99 V at ff_hot: the sunk current grows
  with temperature, so the spread widened and the change was not kept. The row stays on the pending list.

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
- Fix: a beta multiplier gives 17 uA within 5% at every corner.
- Still seen: with the later sizes the loop bench gives a unity-gain frequency of 23 to 33 MHz at ss_hot again
  (`signoff sim` of 2026-12-25; 69 to 86 MHz at tt, 150 to 166 MHz at ff_cold). No row bounds it, the phase
  margin is 87 degrees there and the kick falls 22.9 ns after vbn has settled at ss_hot, but the cause of the
  slow loop at ss_hot has not been traced yet.

## Swing slots too short for the divider
- Seen: swing bench, 18 of 30 runs gave no value: two whole divided cycles in an 18 ns slot, three needed.
- Cause: in band 7 at the slow corners div_out runs near 4.5 ns a cycle.
- Fix: the slots are 22 ns, measured from 1.5 ns after each band step.

## Operating point failed with mismatch at the slow corners
- Seen: swing bench at ss_cold and ss_hot with mismatch, "timestep too small" at the initial point.
- Cause: with en low the buffer's AC-coupled nodes sit on capacitors alone.
- Fix: the runs use rshunt=1e12 (1 Tohm from every node to ground). A design that parks every node while
  disabled would make this unnecessary.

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
