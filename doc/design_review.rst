Design review
=============

The plan was reviewed before design work by readers who hunted faults in ordinary operation, in limits and mode
changes, and in the budgets. A second reading of the plan and the specification found two more cases (S1 and S2).
The table keeps each fault with its failing case, its severity, the fix, and the test or run that covers it.
The first cut was then reviewed as netlists and waveforms, which found P1 to P6 in the second table, and
the model, the band search and its flow were reviewed in the same way as they were built (M1 to M5, third
table). The release was then read as a whole, which found Q1 to Q7 (fourth table), each closed by a change
to the design or the benches. The first three tables describe the release as it was reviewed; where Q1 to Q7
changed a device, a window or a bench, the fourth table says so.

These runs are named in the tables:

- release run: ``signoff run signoff/pearl.toml`` of 2026-12-26 on the release, made by ``.ci/run`` in a
  clean clone, with pearl_core extracted from its drawn layout (capacitance only) and every other cell from
  its schematic. The figures of the first three tables come from it.
- full run: ``signoff run signoff/pearl.toml`` of 2026-12-26 on the changed design, made by ``.ci/run`` in a
  clean clone in the same way and recorded in the README. The figures of the fourth table come from it.
- first-cut run: ``signoff sim signoff/pearl.toml BENCH`` at the five corners on the circuits of the first cut,
  with the present benches, on 2026-12-25.
- tails bench: ``signoff sim benches/design.toml tails --schematic`` at the five corners, which probes the
  devices inside the cells and therefore runs on the schematic.
- sizing runs: hand ngspice runs of the ring with an ideal regulation loop, made while sizing and not kept.
- timing runs: ``signoff sim signoff/pearl.toml BENCH --corner ss_hot`` of every bench but flow, one bench at a
  time on two cores, before and after the swing slots were fitted, and the swing bench with two samples before
  and after side by side, on 2026-12-26.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by, and what it showed
   * - R1
     - The at-speed peak of a three-stage ring is only part of the DC swing. With a half-current replica
       reading the PMOS below saturation the swing also grew with vtune, wider than 300 to 500 mV allows.
     - Blocks swing at every corner
     - Full-current replica at half scale regulating the low level, long tails, amplifier on the midpoint of
       vdd and vrep. The sizing runs gave a ratio of peak to DC swing of 0.46 to 0.56, not 0.65, so Vsw is 22/31 of vdd
       and vref 20/31 of vdd (see the design failures).
     - swing bench, rows swing, duty and divider, every corner, six seeds, both window ends. The release run gave
       279.7 to 460.8 mV, 18 of 1080 values below 300 mV at ss_hot and ss_cold: the swing row is open and on
       the pending list.
   * - R2
     - Stage gain 2.2 to 2.7 at ss_cold with a short pair and Vsw of 0.36 V.
     - Misses stage_gain
     - Pair 48u/0.15u, larger Vsw. Gain at balance is 3.90 to 4.39 at ss_cold in the release run, measured as
       the ratio of adjacent stage outputs in the closed ring, and 3.15 to 3.48 at ss_hot.
     - gain bench, row stage_gain at ss_cold. The gain at ss_hot is printed by ``signoff sim`` and recorded in
       the datasheet.
   * - R3
     - Fine range of 2.2 put band 0 at 5 to 6.5 GHz, beyond the divider and buffer.
     - Misses divider and duty at the fast corners
     - PMOS share near 0.35 of the rppd conductance at the top of the window. The fine range is 1.19 to 1.34
       over corners in the release run, and band 0 at the top reaches 3.31 GHz at typical and 3.88 GHz at
       ff_cold.
     - swing bench in band 0 at the top of the window at ff_cold and ff_hot, where duty and divider are met
       in the release run; bands bench.
   * - R4
     - Mid control at the bottom of the fine range at ss_cold.
     - Misses search at ss_cold
     - The window was set from the measured load thresholds (vtp bench: 0.40 V tt, 0.48 V ss_cold, 0.40 V
       ss_hot, 0.39 V ff_cold, 0.29 V ff_hot). With the window at 0.50 to 0.95 V the tuning curve was convex
       and p_mid read 20 to 28%, so the window is 0.65 to 0.95 V, mid control 0.80 V.
     - bands bench printing p_mid at every corner: 32.2 to 39.7% over corners, 35.3 to
       36.5% at typical in the release run. The search row waits for the model
       bench, which is on the pending list.
   * - R5
     - The model's conductance from the replica is the chord one, while the ring follows the incremental one.
     - Misses model_match
     - The model takes f_ref from ring runs in band 3 at five control points and C0, C_i from AC runs of a ring
       node, with the next stage amplifying into its real load.
     - model bench, rows model_match and search, at every corner. Release run: the model is within 1.49 to 2.47%
       of the transistors over every band at mid control and bands 0 and 7 at both ends of the window, worst in
       band 7 at the bottom at ff_cold. A trial run at tt with both neighbouring stages held at AC ground gave
       3.86%, so that probe was not kept.
   * - R6
     - The search never measured code 000 and its fourth window repeated the third.
     - Fails logic_bench
     - Every window's count is stored with its code, and the fourth window measures the code without a count.
     - logic bench, row logic_bench: all eight final codes from above and below 256, a count of exactly 256,
       ties, and the code 0 and code 7 ends, with a bench-only clock source, and the model of every corner at
       seven control points against a full sweep of its counts. Release run: 0 failed of 408 checks. The model
       bench's searches end in bands 3, 1, 0, 7 and 6 at tt, ss_cold, ss_hot, ff_cold and ff_hot.
   * - R7
     - A gain-sized pair pushes C0 up and band 3 down to 1.95 GHz.
     - Misses function_tt
     - Bank unit and a fixed cap are set from the sized pair. C0 is about 206 fF in band 0, unit 15 fF. The
       drawn core carries about 30 fF of wiring on each ring node and runs 12 to 13% slower than its
       schematic. The bands still cover 2.3 to 2.7 GHz at every corner, so the fixed cap was not changed.
     - vco bench, row function_tt: 2.483 GHz at typical in the release run; bands bench, band 3 at mid control
       2.111 GHz (ss_hot) to 2.918 GHz (ff_cold), and the bands cover 1.589 to 2.804 GHz at ss_hot and
       2.235 to 3.876 GHz at ff_cold.
   * - R8
     - Stepping vtune inside a transient made the replica re-settle for each point and the swing bench too long.
     - Costs CI time
     - vtune is fixed within each transient, bands are stepped live, one whole-IP run at typical was timed
       (80 ns of simulation in 41 s with trapezoidal integration at reltol 1e-3), and the planted circuit
       faults are aimed at the vco and model benches, never at the swing bench. The model bench keeps vtune
       fixed in each of its runs and runs them side by side. Each swing slot holds the settling after its band
       step and three divided periods at the slowest corner with 10% margin (benches/windows.inc), and the
       power bench prints the duty cycle and ratio of its own run, which a separate bench repeated before.
     - The CI wall time in the README: 2034 s on 2026-12-26, above the 30-minute aim. The swing bench's 30
       runs take about 125 of the 200 CPU-minutes of signoff/pearl.toml's benches. Timing runs: a swing
       sample simulates 385.5 ns in place of 423 ns, and two samples side by side took 608 CPU-seconds against
       673 before (10% less). Every swing, duty cycle and ratio value at ss_hot stays within 0.4 mV, 0.02
       points and 0.003 of the run before, and the other benches give the same figures.
   * - R9
     - The kick could end before the tails had gain.
     - Blocks start-up at that corner
     - The one-shot releases the kick 26 to 40 ns after enable. The loop's unity gain is 50 to 162 MHz over
       corners (loop bench, release run), and vbn rises from vss with at most 2.9% of overshoot (P1).
     - startup bench at every corner, rows startup and kick_margin: the kick falls 13.8 ns (ss_cold) to
       24.8 ns after vbn has settled in the release run, t_full 26.4 to 41.5 ns. Loop bench, row replica_pm:
       65.5 degrees or more.
   * - S1
     - The start-up figure could be met by the kick's latched state before the ring oscillates.
     - Hides a late start
     - t_full counts only the half cycles after kick falls, and every stage's positive and negative peaks
       must reach 90% of their settled values and stay there.
     - Measurement test with a latched ring that starts late; startup bench.
   * - S2
     - The band search has no defined start and can finish on a stopped VCO.
     - Wrong band at the fast corner
     - pearl_search takes en and reset, stays idle with done low while en is low, and starts its first window
       18 reference cycles after it has seen en rise. The count crosses into ref_clk as a sampled Gray code,
       so a stopped div_out ends the search in band 1 with done high.
     - logic bench, rows logic_bench and logic_reset: reset released before, after and with en, a re-enable
       after 20 ns low, en falling mid-search, reset during a search and div_out stopped low and high. Full
       run: 0 failed checks and 0 unknown values on band and done in 234780 samples after reset.

Review of the first cut
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by, and what it showed
   * - P1
     - The amplifier's first stage was parked low while disabled, so at enable its output PMOS drove vbn
       towards vdd and the loop slewed back through the class-A sink. The ring oscillated under the kick at
       ff_cold and the supply current surged.
     - Start-up margin, wrong edges on div_out
     - first is parked at vdd, so the output device is off and vbn rises from vss through the Miller
       capacitor. The amplifier's header switch went, since nothing flows with the tail current off.
     - startup bench, which prints kick_toggles, vbn_peak_ratio, idd_peak_ma (the 5 ns mean of the supply
       current) and kick_margin_ns; rows kick_still and kick_margin of the project's own. First-cut run:
       vbn peaked at 1.12 (ss_hot) to 2.01 (ff_cold) times its settled value, 19 to 52 toggles under the kick
       at ff_cold, 9.7 mA of peak against 6.9 mA settled at ff_cold. Release run: vbn peaks at 1.005 to 1.029
       times its settled value, no toggle at any corner, 8.6 mA of peak against 7.5 mA settled at ff_hot (the
       ring's start after the kick), kick margin 13.8 ns or more.
   * - P2
     - Tails at the edge of triode at the slow corners, with the replica's tail at another Vds than the
       ring's.
     - The replica's tracking, the loop's bandwidth, the swing row
     - Tails of 120u/0.4u in the ring and 60u/0.4u in the replica. The 2.5 pF of tail gates on vbn then needed
       a new compensation: input pair 4u/1.25u, Miller capacitor 1.2 pF, first-stage tail of 4 units and an
       output device matched to its mirror (see the design failures).
     - tails bench, which prints Vds less Vdsat of a ring tail and of the replica tail, the ring's tail
       current over twice the replica's, vsense less vref and the input device's headroom. First cut: ring
       tail -183 to +103 mV, replica tail -182 to +57 mV, current ratio 0.926 to 1.106. Now: ring tail 43 to
       262 mV, replica tail 46 to 199 mV, ratio 0.939 to 1.056, vsense within 1.9 mV of vref. Loop bench in
       the release run: unity gain 50 to 53 MHz at ss_hot (23 to 33 MHz in the first cut), phase margin 65.5 to
       90 degrees. Swing bench without mismatch at ss_hot: 292 to 347 mV against 315 to 361 mV in the first cut,
       so the wider tails did not widen the window. The release run gives 279.7 to 460.8 mV with mismatch (the
       first cut gave 307.7 to 509.4 mV), and ``make mc`` of 2026-12-26, 30 samples at tt, ff_hot, ss_hot and
       ss_cold with the core extracted, gives 275.1 to 453.2 mV.
   * - P3
     - The kick's one-shot discharged through its own 140u rppd and did not re-arm after a short low on en.
     - The enable sequence on every re-enable
     - A 2u/0.13u NMOS empties the delay capacitor whenever en is low.
     - startup bench, second run: en low from 60 to 80 ns, then high, judged by rows startup, kick_margin and
       kick_still. First-cut run: the kick fell 2.4 to 14 ns before vbn had settled on the re-enable, at every
       corner. Release run: the re-enable gives the same t_full as the first enable, and the kick falls 16.7 ns
       or more after vbn has settled.
   * - P4
     - Nodes held by leakage alone while en is low, hidden by ``rshunt=1e12`` in the options.
     - An undefined state at enable
     - Minimum NMOS switches park the buffer's four AC-coupled gates, and through their rppd the preamplifier
       outputs, at vss, and the latch's shared header and footer are held off. rshunt is gone from
       [spice] and from every deck. The sources of stacks whose bottom device is off (the pair's tail nodes,
       the amplifier's tail) are left to their devices, as in any CMOS stack.
     - idle bench, row idle_current of the project's own: with en low the buffer's gates sat at 0.08 V at
       ss_cold in the first cut and sit at 0 V now. The idle current is 0.001 uA (ss_cold) to 16.3 uA
       (ff_hot) in the release run. Three seeds each of the first cut's swing bench at ss_cold and ss_hot without
       rshunt did start after gmin stepping, so the original failure was not reproduced.
   * - P5
     - The buffer, its dummy and the TSPC were written by a generator from a sizes file.
     - Style
     - pearl_buf, pearl_bufdummy and pearl_tspc are xschem sources edited as schematics. The bank keeps a short
       self-contained generator, xschem/pearl_bank.py, beside its output.
     - Reading the tree. A test checks that the bank's schematic equals its generator's output.
   * - P6
     - CI did not print the pending list.
     - Unbuilt parts invisible in CI
     - .ci/run prints signoff/pending before the checks.
     - The CI log.

Review of the model, the search and the flow
--------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by, and what it showed
   * - M1
     - C0 taken with both neighbouring stages held at AC ground leaves out the Miller share of the next stage's
       Cgd.
     - Misses model_match
     - Only stage 3's outputs are held, so stage 2 amplifies into its real load.
     - model bench: 3.86% at tt in the trial run, 1.49 to 2.47% over corners in the release run.
   * - M2
     - The count that opens and closes a window is two reference cycles old, so the two cycles of settling
       after a band change were cancelled and a window could count across the change.
     - Counts mixed from two bands, a wrong choice near a tie
     - The synchroniser's two cycles are added to every settling time.
     - Found by reading the RTL. The model changes band at once, so no count shows it. The logic bench now
       checks that every window of its directed searches opens four or more reference cycles after its band
       change. With the first cut's settling on a copy of the RTL the check fails (a window opened 12.8 ns after
       the change), and the release run gives no failure.
   * - M3
     - The ref_clk flops were released from rst_n without a synchroniser.
     - Recovery failure on the release of reset
     - A two-flop reset synchroniser in each clock domain.
     - flow bench, which times the reset's release at the slow and fast corners, and the logic bench's reset
       orders.
   * - M4
     - The 10-bit count of div_out and its Gray code in one cycle miss 1.6 ns at the slow corner.
     - Misses logic_setup (−0.195 ns)
     - The upper half steps on a registered carry and the Gray register follows the count by a cycle.
     - flow bench: setup slack 0.207 ns at the slow corner in the release run.
   * - M5
     - Clock groups between ref_clk and div_out left the skew of the Gray bits untimed.
     - A count wrong by more than one
     - A maximum delay of 1.6 ns without clock latency on the crossing, and no clock groups.
     - flow bench: 0.93 ns of slack on the crossing at the slow corner.

Review of the release
---------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by, and what it showed
   * - Q1
     - The swing followed the supply: Vsw was 22/31 of vdd, and the ring reached only 0.38 to 0.47 of it, more
       at the high supply. Band 7 at the top of the window gave 292 mV at ss_hot without mismatch, and the
       release run 279.7 mV at ss_hot sample 6.
     - The swing row
     - Analysed first in the datasheet's section Swing: swing = ratio · Vsw, the spread split into supply, band,
       process and temperature, and mismatch from the swing map and the swing bench. Vsw = 0.30·vdd + 0.50 V
       from a divider and a threshold-difference current (pearl_bias), which moves Vsw 1.09 times over the
       supply range in place of 1.22 times. The pair is 66u a side, the tails 140u/0.3u so that they stay
       saturated under the larger Vsw, the fixed cap is gone and the bank unit is 3.7u.
     - reference bench: Vsw 815.7 mV (ss_cold) to 900.6 mV (ff_hot), sigma 0.66% at ss_hot. Full run, swing
       bench, six samples at five corners: 325.3 mV (ss_cold sample 6, band 7 at the top of the window) to 458.1 mV (ff_cold sample 1), the
       swing row met at every corner. The swing bench prints the ratio of peak to DC swing
       (peak_ratio): 0.405 to 0.507 over the five corners, against 0.38 to 0.47 on the release. ``make mc`` of 2026-12-26, 30 samples at the five corners: 322.4 to 460.0 mV,
       none outside; at ss_hot 9 of 30 samples timed out (named in doc/mismatch.md). pn bench: −90.32 dBc/Hz and a figure of merit of 149.4 dB before (the release run's waveforms, measured by
       the present fit), −90.29 dBc/Hz and 148.8 dB after (full run).
   * - Q2
     - The top of the fine window needed vctrl of 0.13 V at 1.08 V, out of a charge pump's reach.
     - Overlap and search rows held only for an ideal control source
     - The window is vtune 0.65 to 0.87 V, mid control 0.76 V, with the load PMOS at 18u/0.3u, so vctrl stays
       0.21 V or more from either rail at 1.08 V and more at the higher supplies.
     - bands bench, full run: p_mid 33.2 to 42.5%, overlap 72.0% or more; model bench: search margin 35.1% or more and
       model within 1.51%. The datasheet's section Fine control gives the window in vctrl at each supply and
       the Kvco of every band at every corner.
   * - Q3
     - The band edges kept 2.8% and 3.8% inside 2.3 to 2.7 GHz, with no wire outside the drawn core.
     - cover_high at ss_hot once the level above the core is drawn
     - pearl_ring carries 5 fF on each ring node, 25 um of Metal4 from the core's top-edge ports to the buffer
       and dummy inputs. The narrower pair and the larger bank unit widen the span of the bands.
     - bands bench, full run: cover_low at most 2.102 GHz (ff_cold) and cover_high at least 2.907 GHz (ss_hot), against at most 2.185 and at least
       2.835 GHz for 5% of margin.
   * - Q4
     - CI took 2034 to 2199 s, above its 30 minutes.
     - The specification's CI aim
     - The starts of the measuring windows stand in benches/windows.inc alone. The benches of steady-state figures
       start running from their operating point and measure from 25 ns in place of 53 ns, and so do the model's
       ring runs away from mid control. The swing slots hold two divided periods each, fitted to each band's
       period at the slowest corner, and band 7's slot at the ends of the window opens one divided period after
       the step from band 0. The swing bench takes steps of at most 15 ps and reads its peaks at the vertex of a
       parabola, and the startup bench steps of 20 ps; the benches that measure frequency keep 10 ps, as 20 ps
       read the band edges up to 0.8% low (see the design failures). No bench repeats another's run: the power
       bench prints its own duty cycle and ratio. The model bench's ngspice runs go at a lower priority, and
       the analog and crossing sign-offs run beside the main one.
     - Timing runs of the swing bench at tt and at one mismatch sample of ss_hot and ff_cold against 10 ps
       steps (stated beside the steps in the decks). Wall time of two clean-clone CI runs in the README:
       1837 s with nothing beside it and 1929 s with ``make mc`` beside it at the lowest priority, against
       2034 to 2199 s before: still above the 30 minutes, and the case stays open.
   * - Q5
     - Thin margins: 45.95% of duty cycle at ss_cold in the 30-sample run, 65.5 degrees of phase margin at
       ff_cold, 0.94 %/100 mV of pushing.
     - A change for Q1 or Q2 could push them out
     - The loop was compensated again for the wider tails (Miller 1.35 pF); the duty cycle was left as it was.
     - Full run: phase margin 67.3 degrees or more (ff_cold), pushing 0.26 %/100 mV at tt. ``make mc``, 30 samples at the five corners: duty cycle
       47.40 to 52.86%, two points or more from either limit, closest at ss_cold (ss_hot with 21 of
       its 30 samples).
   * - Q6
     - ``make sim BENCH=vco CORNER=tt`` failed on a fresh clone, as the layout was not built.
     - The README's main command
     - Every make target that simulates builds the netlists and every layout that a configuration names.
     - ``.ci/run`` runs the README's main command before the tests in every clean-clone run, with an empty HOME.
   * - Q7
     - The crossings left the swing bench out, and the swing at ff MOS, 105 C, 1.08 V with bcs passives was
       291.9 mV without mismatch.
     - The swing row at a crossing the specification allows
     - ``make crossings`` runs every bench that holds a row at corners, the swing bench without mismatch and
       the model bench included, and doc/crossings.md names what ran where and every miss.
     - ``make crossings`` of 2026-12-26 on the changed design: every bench that holds a row at corners ran at the
       ten crossings; the swing without mismatch is 334.9 to 437.4 mV, and 349.1 mV at ff MOS, 105 C, 1.08 V
       with bcs passives. No row that binds at every corner is missed (doc/crossings.md, and the datasheet's
       section Crossing corners for the model bench at four crossings, run again after a time-out).
