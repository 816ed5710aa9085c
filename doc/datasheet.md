# PEARL datasheet

PEARL is a three-stage differential ring VCO for 2.5 GHz on IHP SG13G2. Each stage is an NMOS pair with a long
NMOS tail and two loads, and each load is an rppd resistor in parallel with a PMOS in triode whose gate is the
fine control vctrl. A replica-bias loop sets the tail current so that the low level of the swing sits at
vdd − Vsw with Vsw = 22/31 of vdd (0.71·vdd), whatever the load conductance. A 3-bit binary MIM bank on every ring node sets
the coarse band, a CML-to-CMOS buffer drives clk_out, and a TSPC divide-by-8 drives div_out.

All figures below come from the schematic with estimated wire loads (15 fF on every ring node). The run that
made each is named beside it.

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

## Fine control

The fine control is vtune = vdd − vctrl. The window is 0.65 to 0.95 V with mid control at 0.80 V.

RESULTS
