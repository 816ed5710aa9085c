# PEARL datasheet

PEARL is a three-stage differential ring VCO for 2.5 GHz on IHP SG13G2. Each stage is an NMOS pair with a long
NMOS tail and two loads, and each load is an rppd resistor in parallel with a PMOS in triode whose gate is the
fine control vctrl. A replica-bias loop sets the tail current so that the low level of the swing sits at
vdd − Vsw with Vsw = 22/31 of vdd (0.71·vdd), whatever the load conductance. A 3-bit binary MIM bank on every ring node sets
the coarse band, a CML-to-CMOS buffer drives clk_out, and a TSPC divide-by-8 drives div_out.

The figures in the Results section come from the schematic with estimated wire loads (15 fF on every ring
node), and each names the run that made it. The sizes table gives design targets and the kit's nominal values
(sheet resistance and capacitance per area), not measured figures, except where a run is named.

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
  it starts from rest in a noiseless simulation as in silicon.

## Main sizes

| Device | Size | Reason |
|---|---|---|
| Pair | 48u/0.15u, 8 fingers | stage gain above 3.5 at ss_cold |
| Tail | 24u/0.5u, 4 fingers | long, so the ring current follows the replica |
| Load rppd | 1u × 3u, about 850 Ω | the linear part of the load |
| Load PMOS | 10u/0.3u, 4 fingers | fine range near 1.3 |
| Bank unit | cap_cmim 3.2u × 3.2u, about 15 fF, switch 2u/0.13u | band step near 7% |
| Fixed cap | cap_cmim 4.6u × 4.6u, about 32 fF | band 3 near 2.5 GHz at mid control |
| Replica | half of a fully switched side | low level of the ring |
| Swing reference | 31 rppd units of 2u × 16u, vref at 20/31 of vdd | Vsw = 22/31 of vdd, units wide for matching |
| Kick one-shot | rppd 0.5u × 140u, cap_cmim 18u × 18u | kick falls 22.4 to 35.2 ns after en, after vbn has settled (startup bench, `signoff sim` at each corner, 2026-12-25) |
| clk_out driver | NMOS 5u, PMOS 9u, 2 fingers each | PMOS 1.8 times the NMOS centres the duty cycle |

## Fine control

The fine control is vtune = vdd − vctrl. The window is 0.65 to 0.95 V with mid control at 0.80 V.

## Results

Unless a line says otherwise, every figure is from the schematic in the full run `signoff run
signoff/pearl.toml` of 2026-12-25 (the README's table), where the bench named beside it made it. The corners
are tt (1.2 V, 27 C), ss_cold and ss_hot (1.08 V, -40 and 105 C) and ff_cold and ff_hot (1.32 V, -40 and
105 C), with the kit's matching resistor and capacitor corners.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot | Bench |
|---|---|---|---|---|---|---|
| Band 3 at mid control (GHz) | 2.537 | 2.218 | 2.171 | 2.944 | 2.885 | bands |
| Contiguous range of all bands (GHz) | 1.876 to 3.467 | 1.586 to 3.198 | 1.588 to 2.952 | 2.194 to 4.024 | 2.204 to 3.748 | bands |
| Fine range f(0.95 V) / f(0.65 V) over the bands | 1.23 to 1.26 | 1.31 to 1.35 | 1.23 to 1.27 | 1.25 to 1.27 | 1.18 to 1.20 | bands |
| Mid control's position in the fine range, p_mid (%) | 34.7 to 36.0 | 31.9 to 33.7 | 36.4 to 37.8 | 34.1 to 35.3 | 38.4 to 39.3 | bands |
| Enable to full swing, t_full (ns) | 28.9 | 36.0 | 36.4 | 23.1 | 23.9 | startup |
| Kick release after vbn has settled (ns) | 12.5 | 24.7 | 22.9 | 4.9 | 3.2 | startup |

Over all corners, with six mismatch samples each, every band at mid control and bands 0 and 7 at both ends
of the window (swing bench):

- Peak differential swing 307.7 to 509.4 mV. The specification asks for 300 to 500 mV; 6 of 1080 values,
  all at ff_hot in band 0 at the top of the window, are above it. This row is open (see the design failures).
- clk_out duty cycle 47.2 to 52.7%, worst at ss_cold in band 0 at the top of the window.
- clk_out over div_out 7.9935 to 8.0013.
- At tt the peak swing is 378 to 430 mV, 0.44 to 0.50 of the nominal DC swing Vsw = 22/31 × 1.2 V = 0.85 V,
  below the 0.65 of the plan, which is why Vsw is so large a share of vdd.

Other rows of the full run: stage gain at balance 3.79 to 4.32 at ss_cold over the window (gain bench), the
replica loop's phase margin 71.6 to 88.3 degrees at both window ends over corners (loop bench), supply power
8.95 mW at tt in band 0 at the top of the window (power bench), and frequency pushing 0.91% per 100 mV at tt
(pushing bench).

![Tuning curves](bands.png)

The plot is drawn by tools/plot_bands.py from the bands bench's tables of the same full run: every band at tt
on the left, band 3 at every corner on the right, three points a curve (vtune 0.65, 0.80 and 0.95 V).

### First runs of the plan

These figures come from `signoff sim` runs of single benches on the schematic on 2026-12-25, with the same
netlists as the full run, not from the full run itself.

- Threshold of the load PMOS, |Vtp| (vtp bench): 0.40 V at tt, 0.48 V at ss_cold, 0.40 V at ss_hot, 0.39 V at
  ff_cold and 0.29 V at ff_hot. The window starts at vtune 0.65 V, above the largest of them.
- Stage gain at ss_hot, outside the row's corner: 3.09 to 3.41 over the window (gain bench).

An earlier hand run of the whole IP, 80 ns at tt, took 41 s with trapezoidal integration at reltol 1e-3; it
set the lengths of the benches.

Not measured yet: phase noise, the real-number model, the band search and everything on the drawn core. They
are on the pending list.
