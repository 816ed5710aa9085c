# PEARL datasheet

PEARL is a three-stage differential ring VCO for 2.5 GHz on IHP SG13G2. Each stage is an NMOS pair with a long
NMOS tail and two loads, and each load is an rppd resistor in parallel with a PMOS in triode whose gate is the
fine control vctrl. A replica-bias loop sets the tail current so that the low level of the swing sits at
vdd − Vsw with Vsw = 22/31 of vdd (0.71·vdd), whatever the load conductance. A 3-bit binary MIM bank on every
ring node sets the coarse band, a CML-to-CMOS buffer drives clk_out, and a TSPC divide-by-8 drives div_out.

The ring core (three stages with their pairs, tails, clamps, loads and banks) is drawn. Unless a line says
otherwise, the figures below come from transistor runs with the core extracted from its layout (capacitance
only) and every other cell from its schematic, and each names the run that made it. The sizes table gives design
targets and the kit's nominal values, not measured figures, except where a run is named.

## Changes from the published replica-biased ring

The design starts from J. G. Maneatis, "Low-jitter process-independent DLL and PLL based on self-biased
techniques", IEEE Journal of Solid-State Circuits, November 1996. We changed it as follows.

- The symmetric load is replaced by rppd in parallel with a triode PMOS. Most of the load is a linear resistor,
  so the fine range stays near 1.3 and the coarse bands cover process and temperature.
- The swing is set by a share of the supply rather than by the control voltage. The amplifier compares the
  midpoint of vdd and the replica's low level (through a matched rppd divider) with a reference at 20/31 of vdd,
  so the amplitude stays the same across the fine range.
- The coarse band comes from switched MIM banks, and a counter-based search picks the band at mid control.
- The ring has three stages, to reach 2.5 GHz at 1.08 V.
- The kick, a one-shot clamp on stage 1 released after the tail bias has settled, unbalances the ring so that
  it starts from rest in a noiseless simulation as in silicon. The loop approaches its point from below, so the
  ring stays latched until the kick falls, and the one-shot re-arms whenever en is low.

## Ports and operating conditions

| Port | Direction | Level | Meaning |
|---|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V | one supply for every block |
| en | in | CMOS | high starts bias, replica loop and ring; low leaves leakage only |
| vctrl | in | analog | fine control, vtune = vdd − vctrl from 0.65 to 0.95 V, mid control 0.80 V |
| b0, b1, b2 | in | CMOS | coarse band, code 0 is the fastest |
| clk_out | out | CMOS | buffered VCO clock |
| div_out | out | CMOS | clk_out divided by 8 |

The junction temperature range is -40 to 105 C.

## Main sizes

| Device | Size | Reason |
|---|---|---|
| Pair | 48u/0.15u, 8 fingers | stage gain above 3.5 at ss_cold |
| Tail | 120u/0.4u, 20 fingers | saturated with 43 mV or more at the slow corners, so the ring follows the replica (tails bench, schematic) |
| Load rppd | 1u × 3u, about 850 Ω | the linear part of the load |
| Load PMOS | 10u/0.3u, 4 fingers | fine range near 1.3 |
| Bank unit | cap_cmim 3.2u × 3.2u, about 15 fF, switch 2u/0.13u | band step near 7% |
| Fixed cap | cap_cmim 4.6u × 4.6u, about 32 fF | band 3 near 2.5 GHz at mid control |
| Replica | half of a fully switched side, tail 60u/0.4u | low level of the ring |
| Swing reference | 31 rppd units of 2u × 16u, vref at 20/31 of vdd | Vsw = 22/31 of vdd, units wide for matching |
| Amplifier | input 4u/1.25u, output 64u/0.3u, Miller 1.2 pF with 2 kΩ | phase margin above 60 degrees with 2.5 pF of tail gates on vbn |
| Kick one-shot | rppd 0.5u × 160u, cap_cmim 18u × 18u, reset switch 2u/0.13u | kick falls 26 to 40 ns after en, at least 13 ns after vbn has settled (startup bench of the full run, extracted core) |
| clk_out driver | NMOS 5u, PMOS 9u, 2 fingers each | PMOS 1.8 times the NMOS centres the duty cycle |

## Results

The figures of this section come from the full run `signoff run signoff/pearl.toml` of 2026-12-25, made by
`.ci/run` in a clean clone (the README's table), with the core extracted, where the bench named beside each made it. The corners are tt (1.2 V,
27 C), ss_cold and ss_hot (1.08 V, -40 and 105 C) and ff_cold and ff_hot (1.32 V, -40 and 105 C), with the
kit's matching resistor and capacitor corners.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot | Bench |
|---|---|---|---|---|---|---|
| Band 3 at mid control (GHz) | 2.483 | 2.194 | 2.111 | 2.918 | 2.821 | vco |
| Contiguous range of all bands (GHz) | 1.888 to 3.305 | 1.625 to 3.057 | 1.589 to 2.804 | 2.235 to 3.876 | 2.201 to 3.603 | bands |
| Fine range f(0.95 V) / f(0.65 V) over the bands | 1.24 to 1.26 | 1.31 to 1.34 | 1.24 to 1.26 | 1.26 to 1.27 | 1.19 to 1.21 | bands |
| Mid control's position in the fine range, p_mid (%) | 35.3 to 36.5 | 32.2 to 33.7 | 36.9 to 38.2 | 35.0 to 36.3 | 38.7 to 39.7 | bands |
| Adjacent band overlap (% of the smaller fine range) | 76.9 to 82.3 | 81.6 to 85.5 | 76.3 to 82.0 | 79.9 to 84.3 | 74.0 to 80.4 | bands |
| Enable to full swing, t_full (ns) | 33.0 | 40.9 | 41.5 | 26.4 | 27.4 | startup |
| Kick release after en (ns) | 32.2 | 39.9 | 40.3 | 25.7 | 26.6 | startup |
| Kick release after vbn has settled, first enable and re-enable (ns) | 18.4, 20.3 | 13.8, 24.8 | 15.3, 23.0 | 18.2, 18.5 | 16.3, 16.7 | startup |
| Peak of vbn over its settled value | 1.012 | 1.006 | 1.009 | 1.026 | 1.029 | startup |
| Replica loop phase margin (deg), both window ends | 80.1, 81.5 | 78.8, 81.9 | 89.9, 90.1 | 65.5, 68.2 | 79.1, 79.3 | loop |
| Replica loop unity gain (MHz), both window ends | 97.7, 108.1 | 97.6, 113.8 | 50.5, 53.1 | 146.9, 162.2 | 85.3, 90.3 | loop |
| Supply current with en low (µA) | 0.21 | 0.001 | 1.15 | 0.046 | 16.3 | idle |

Over all corners, with six mismatch samples each, every band at mid control and bands 0 and 7 at both ends
of the window (swing bench):

- Peak differential swing 279.7 to 460.8 mV. The specification asks for 300 to 500 mV. 18 of 1080 values are
  below it, 15 at ss_hot and 3 at ss_cold, the least in band 7 at the top of the window. This row is open (see
  the design failures and the pending list).
- clk_out duty cycle 48.9 to 51.6%, widest at ss_cold.
- clk_out over div_out 7.998 to 8.002.

Other rows of the full run: stage gain at balance 3.90 to 4.39 at ss_cold over the window (gain bench, the
ratio of adjacent stage outputs in the closed ring), supply power 9.02 mW at tt in band 0 at the top of the window (power bench), and
frequency pushing 0.94% per 100 mV at tt (pushing bench, stretch). Outside its row's corner the gain bench gives
3.15 to 3.48 at ss_hot (`signoff sim signoff/pearl.toml gain --corner ss_hot`, 2026-12-25).

![Tuning curves](bands.png)

The plot is drawn by tools/plot_bands.py from the bands bench's tables of the same full run: every band at tt
on the left, band 3 at every corner on the right, three points a curve (vtune 0.65, 0.80 and 0.95 V).

### Loop and tails

The tails bench (`signoff sim benches/design.toml tails --schematic` at the five corners, 2026-12-25) probes
devices inside the cells and runs on the schematic. Vds less Vdsat is 43 to 262 mV for a ring tail and 46 to
199 mV for the replica's tail, the ring's tail current is 0.939 to 1.056 times twice the replica's, and vsense
sits within 1.9 mV of vref.

## Layout

![Ring core](layout.png)

The core is drawn by layout/pearl_core.py (`make layout`) with the kit's PCells, 137.4 × 69.6 µm
(9558 µm²). Each pair is one interdigitated device with a dummy finger at each end, each stage's two loads and
two banks are mirrored about the stage's axis, the three stages are one cell placed three times, and each ring
node runs on its own wire of equal length across the core, the crossover from stage 3 to stage 1 included.
vctrl runs along the top, vbn down each stage's axis and the band lines along the sides and the bottom, away
from the ring wires. `signoff run signoff/pearl_core.toml` of 2026-12-25 gives zero DRC errors, an LVS match and
507.7 fF of extracted wiring capacitance in all, about 30 fF on each ring node against the 15 fF the schematic
had estimated. tools/rules.py, the project's own measure of LU.b and of the wide-metal spacing rules, finds
no violation in the core.

### Schematic against extracted

Band 3 at mid control, vco bench. The schematic column is `signoff sim signoff/pearl.toml vco --schematic` of
2026-12-25, which has no estimated wire loads left, and the extracted column is the full run.

| Corner | Schematic (GHz) | Extracted core (GHz) | Change |
|---|---|---|---|
| tt | 2.842 | 2.483 | −12.6% |
| ss_cold | 2.508 | 2.194 | −12.5% |
| ss_hot | 2.441 | 2.111 | −13.5% |
| ff_cold | 3.303 | 2.918 | −11.6% |
| ff_hot | 3.221 | 2.821 | −12.4% |

The extracted core alone, biased by the replica loop's schematic and loaded by buffer-input dummies, runs at
2.481 GHz at tt (core bench of the same analog sign-off run). The first cut's schematic had carried 15 fF of
estimated wire on every ring node and placed band 3 at 2.537 GHz at tt, so the drawn core lands close to it and
the bands still cover 2.3 to 2.7 GHz at every corner without re-centring the fixed cap.

## Mismatch beyond CI

`make mc` of 2026-12-26 ran the swing bench with 30 mismatch samples of fixed seed at tt and at the corners
where the full run found the extremes of the swing and the duty cycle, with the core extracted:

    signoff sim signoff/pearl.toml swing --corner tt,ff_hot,ss_hot,ss_cold --samples 30 -j 8 --out build/mc

Each sample gives 36 swing values (three stages, twelve settings: every band at mid control and bands 0 and 7
at both ends of the window) and 12 values each of duty cycle and ratio, so mean and sigma hold the spread over
the settings as well as the mismatch. [PEARL swing, duty cycle and division under mismatch](mismatch.md) holds
every figure and names every sample outside.

| Corner | Swing mean, sigma (mV) | Swing least to greatest (mV) | Swing values below 300 mV | Duty mean, sigma (%) | Duty least to greatest (%) | Ratio least to greatest |
|---|---|---|---|---|---|---|
| tt | 380.7, 13.6 | 341.2 to 415.0 | 0 of 1080 | 50.34, 0.44 | 48.91 to 51.32 | 7.9996 to 8.0005 |
| ff_hot | 420.8, 13.7 | 379.8 to 453.2 | 0 of 1080 | 50.02, 0.37 | 48.90 to 50.93 | 7.9995 to 8.0004 |
| ss_hot | 325.3, 17.1 | 275.1 to 363.7 | 79 of 1080, in 20 of 30 samples | 50.18, 0.66 | 47.36 to 51.49 | 7.9969 to 8.0024 |
| ss_cold | 332.0, 14.3 | 290.8 to 368.6 | 13 of 1080, in 5 of 30 samples | 50.08, 0.78 | 45.95 to 51.63 | 7.9966 to 8.0052 |

The swing row is missed at ss_hot and ss_cold, worst 275.1 mV at ss_hot (sample 18), and stays open on the
pending list. Duty cycle and ratio stay inside their rows in every sample; the duty cycle comes closest at
ss_cold, 45.95% against at least 45%. ff_cold was not run with 30 samples.

## Crossing corners

The shortest bench of each block was run once at ten crossings that the specification's ranges allow (`make
crossings`, 2026-12-25, core extracted): ss MOS at -40 C and 1.32 V, ff MOS at 105 C and 1.08 V, and wcs
passives under ff MOS and bcs passives under ss MOS at both temperature ends and both supply ends. The buffer and
the divider run at their fastest there (band 0 at the top of the window) and the start-up at its slowest (band 7
at the bottom). [PEARL at the crossing corners](crossings.md) holds every figure.

No row is missed at the crossings:

- replica loop phase margin 64.7 degrees or more, least with wcs passives under ff MOS at -40 C and 1.32 V;
- kick margin 7.3 ns or more, least with bcs passives under ss MOS at 105 C and 1.08 V;
- t_full at most 41.0 ns;
- in band 0 at the top of the window, duty cycle 49.9 to 51.6% and clk_out over div_out 7.9998 to 8.0002;
- the bands cover at least 2.17 to 3.07 GHz at every crossing, with 65.4% or more of overlap.

Band 3 at mid control lies at 2.25 to 2.77 GHz and the stage gain falls to 2.94 at ff MOS, 105 C and 1.08 V.
Those rows bind only at tt and at ss_cold. A first run at the crossings gave 58.8 degrees and 5.9 ns at the two
cases above, so the amplifier's input pair and the one-shot were changed (see the design failures), and both
cases are rows of signoff/pearl_crossings.toml, which CI runs.

## Not measured

Phase noise, the real-number model, the band search and its logic, and the OpenROAD flow are not built yet and
are on the pending list. Antenna rules are not run on the core, and wire resistance is not extracted.
