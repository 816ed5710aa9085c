Design review
=============

The plan was reviewed before design work by readers who hunted faults in ordinary operation, in limits and mode
changes, and in the budgets. A second reading of the plan and the specification found two more cases (S1 and S2).
The table keeps each fault with its failing case, its severity, the fix, and the test or run that covers it. Runs
named "full run" are the sign-off run of the models configuration on the schematic, recorded in the README.
Runs named "sizing runs" were hand ngspice runs of the ring with an ideal regulation loop, made while sizing and
not kept.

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
     - swing bench, rows swing, duty and divider, every corner, six seeds, both window ends. The full run gave
       307.7 to 509.4 mV: the swing row is open at ff_hot and on the pending list.
   * - R2
     - Stage gain 2.2 to 2.7 at ss_cold with a short pair and Vsw of 0.36 V.
     - Misses stage_gain
     - Pair 48u/0.15u, larger Vsw. Gain at balance is 3.79 to 4.32 at ss_cold in the full run,
       and 3.09 to 3.41 at ss_hot.
     - gain bench, row stage_gain at ss_cold. The gain at ss_hot is printed by ``signoff sim`` and recorded in
       the datasheet.
   * - R3
     - Fine range of 2.2 put band 0 at 5 to 6.5 GHz, beyond the divider and buffer.
     - Misses divider and duty at the fast corners
     - PMOS share near 0.35 of the rppd conductance at the top of the window. The fine range is 1.18 to 1.35
       over corners in the full run, and band 0 at the top reaches 3.47 GHz at typical and 4.02 GHz at
       ff_cold.
     - swing bench in band 0 at the top of the window at ff_cold and ff_hot, where duty and divider are met
       in the full run; bands bench.
   * - R4
     - Mid control at the bottom of the fine range at ss_cold.
     - Misses search at ss_cold
     - The window was set from the measured load thresholds (vtp bench: 0.40 V tt, 0.48 V ss_cold, 0.40 V
       ss_hot, 0.39 V ff_cold, 0.29 V ff_hot). With the window at 0.50 to 0.95 V the tuning curve was convex
       and p_mid read 20 to 28%, so the window is 0.65 to 0.95 V, mid control 0.80 V.
     - bands bench printing p_mid at every corner: 31.9 to 39.3% over corners, 34.7 to
       36.0% at typical in the full run. The search row waits for the model
       bench, which is on the pending list.
   * - R5
     - The model's conductance from the replica is the chord one, while the ring follows the incremental one.
     - Misses model_match
     - The model takes f_ref from ring runs and C0, C_i from admittance runs.
     - The model and its bench come later and are on the pending list.
   * - R6
     - The search never measured code 000 and its fourth window repeated the third.
     - Fails logic_bench
     - Every window's count is stored with its code, and the fourth window measures the code without a count.
     - The search logic comes later and is on the pending list.
   * - R7
     - A gain-sized pair pushes C0 up and band 3 down to 1.95 GHz.
     - Misses function_tt
     - Bank unit and a fixed cap are set from the sized pair. C0 is about 206 fF in band 0, unit 15 fF.
     - vco bench, row function_tt: 2.537 GHz at typical in the full run; bands bench, band 3 at mid control
       2.171 GHz (ss_hot) to 2.944 GHz (ff_cold).
   * - R8
     - Stepping vtune inside a transient made the replica re-settle for each point and the swing bench too long.
     - Costs CI time
     - vtune is fixed within each transient, bands are stepped live, one whole-IP run at typical was timed
       (80 ns of simulation in 41 s with trapezoidal integration at reltol 1e-3), and the planted fault is
       aimed at the vco bench.
     - The CI wall time in the README.
   * - R9
     - The kick could end before the tails had gain.
     - Blocks start-up at that corner
     - The one-shot releases the kick 22.4 to 35.2 ns after enable (startup bench, ``signoff sim`` at
       each corner). The loop's unity gain is 23 to 33 MHz at ss_hot and up to 166 MHz at ff_cold (loop bench,
       ``signoff sim`` at each corner), and vbn settles at least 3.2 ns before the kick falls.
       A full run first showed the kick falling 1.6 ns before vbn settled at ff_hot, so the one-shot was
       lengthened (see the design failures).
     - startup bench at every corner, row startup, printing kick_margin_ns: 3.2 ns at ff_hot to 24.7 ns at
       ss_cold in the full run, t_full 23.1 to 36.4 ns. Loop bench, row replica_pm: 71.6 degrees or more.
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
       a fixed time after en rises.
     - The search logic comes later; the rule and the test of both orders are on the pending list.
