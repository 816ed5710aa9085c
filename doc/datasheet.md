# PEARL datasheet

PEARL is a three-stage differential ring VCO for 2.5 GHz on IHP SG13G2. Each stage is an NMOS pair with a long
NMOS tail and two loads, and each load is an rppd resistor in parallel with a PMOS in triode whose gate is the
fine control vctrl. A replica-bias loop sets the tail current so that the low level of the swing sits at
vdd − Vsw with Vsw = 0.30·vdd + 0.50 V, whatever the load conductance. A 3-bit binary MIM bank on every
ring node sets the coarse band, a CML-to-CMOS buffer drives clk_out, and a TSPC divide-by-8 drives div_out.

```
 en ──► pearl_bias ──► ibias, vref, vsense, kick ─────────┐
                                                          ▼
 vctrl ─┬─► pearl_replica ──vrep──► pearl_amp ──► vbn ──► tails of all stages
        │                                                 │
        └─► pearl_ring: pearl_core, drawn (3 × pair, tail, 2 loads, 2 banks) ◄── b0, b1, b2
                  │ stage 3 outputs                                   ▲
                  ▼                                                   │ band[2:0]
            pearl_buf ──► clk_out ──► pearl_div8 ──► div_out ──► pearl_search ◄── ref_clk, en, rst_n
```

pearl_search is the band search in SystemVerilog. It counts div_out against a 156.25 MHz reference at mid
control and drives the band bits, and pearl_vco_model is the real-number model of the whole VCO that it is
verified against.

The ring core (three stages with their pairs, tails, clamps, loads and banks) is drawn. Unless a line says
otherwise, the figures below come from transistor runs with the core extracted from its layout (capacitance
only) and every other cell from its schematic, and each names the run that made it. Figures of the model and
of the search logic are named as such. The sizes table gives design
targets and the kit's nominal values, not measured figures, except where a run is named.

## Changes from the published replica-biased ring

The design starts from J. G. Maneatis, "Low-jitter process-independent DLL and PLL based on self-biased
techniques", IEEE Journal of Solid-State Circuits, November 1996. We changed it as follows.

- The symmetric load is replaced by rppd in parallel with a triode PMOS. Most of the load is a linear resistor,
  so the fine range stays near 1.3 and the coarse bands cover process and temperature.
- The swing is set by a reference rather than by the control voltage. The amplifier compares the midpoint of
  vdd and the replica's low level (through a matched rppd divider) with vref = vdd − Vsw/2, so the amplitude
  stays the same across the fine range. Vsw follows the supply only in part (0.30·vdd) and takes the rest from a
  threshold difference that is flat in temperature (see Swing).
- The coarse band comes from switched MIM banks, and a counter-based search picks the band at mid control.
- The ring has three stages, to reach 2.5 GHz at 1.08 V.
- The kick, a one-shot clamp on stage 1 released after the tail bias has settled, unbalances the ring so that
  it starts from rest in a noiseless simulation as in silicon. The loop approaches its point from below, so at
  the bottom of the fine window the ring stays latched until the kick falls. Higher in the window the ring can
  start to oscillate while the kick is still high. The one-shot re-arms whenever en is low.

## Ports and operating conditions

| Port | Direction | Level | Meaning |
|---|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V | one supply for every block |
| en | in | CMOS | high starts bias, replica loop and ring; low leaves leakage only |
| vctrl | in | analog | fine control, vtune = vdd − vctrl from 0.65 to 0.87 V, mid control 0.76 V |
| b0, b1, b2 | in | CMOS | coarse band, code 0 is the fastest |
| clk_out | out | CMOS | buffered VCO clock |
| div_out | out | CMOS | clk_out divided by 8 |

en must rise after vdd has settled. With en tied to vdd and a supply that steps up within a few nanoseconds,
full swing at ss_hot comes later than the 50 ns of the specification.

The figures hold with clk_out loaded by 30 fF and one inverter (PMOS 2u/0.13u, NMOS 1u/0.13u) and div_out by
10 fF and one inverter (PMOS 1u/0.13u, NMOS 0.5u/0.13u), as in the benches. A heavier load on clk_out must be
buffered, because the duty cycle falls with the load and leaves 45 to 55% under a heavy one.

The junction temperature range is -40 to 105 C.

pearl_search is a separate synthesised block. Its outputs drive b0 to b2.

| Port | Direction | Meaning |
|---|---|---|
| ref_clk | in | 156.25 MHz reference |
| rst_n | in | asynchronous reset, active low, released through a two-flop synchroniser in each clock domain |
| en | in | high starts a search, low holds the block idle with done low; every rise repeats the search |
| div_out | in | the VCO's div_out |
| band[2:0] | out | band code, held after the search |
| done | out | high once the band is chosen, until en falls |

## Main sizes

| Device | Size | Reason |
|---|---|---|
| Pair | 66u/0.15u, 12 fingers | stage gain above 3.5 at ss_cold, and a low Vgs that leaves the tail saturated at 1.08 V |
| Tail | 140u/0.3u, 20 fingers | saturated at the slow corners under Vsw of 0.84 V, with a small gate load on vbn for the loop |
| Load rppd | 1u × 2.8u, about 800 Ω | the linear part of the load |
| Load PMOS | 18u/0.3u, 4 fingers | fine range near 1.25 over the window |
| Bank unit | cap_cmim 3.7u × 3.7u, about 21 fF, switch 2.6u/0.13u | seven units span the bands over 2.3 to 2.7 GHz with 5% to spare |
| Replica | half of a fully switched side, pair 33u/0.15u, tail 70u/0.3u | low level of the ring |
| Swing reference | divider of 20 rppd units of 1u × 18.65u tapped 3 units below vdd, with a threshold-difference current sunk from the tap | Vsw = 0.30·vdd + 0.50 V |
| Amplifier | input 4u/1.25u, output 64u/0.3u, Miller 1.35 pF with 2 kΩ | phase margin above 65 degrees with the tail gates on vbn |
| Kick one-shot | rppd 0.5u × 176u, cap_cmim 18u × 18u, reset switch 2u/0.13u | kick falls at least 5 ns after vbn has settled, also with bcs passives under ss MOS |
| clk_out driver | NMOS 5u, PMOS 9u, 2 fingers each | PMOS 1.8 times the NMOS centres the duty cycle |
| Wire above the core | 5 fF on each ring node | estimate of 25 µm of Metal4 from the core's top-edge ports to the buffer and dummy inputs |

## Swing

The peak differential swing of a stage is the product of two factors:

    swing = ratio · Vsw

Vsw = vdd − vrep is the DC swing, the replica's low level below vdd, which the replica loop holds at its
reference. The ratio is the share of Vsw that the three-stage ring reaches at its own frequency. A ring whose
stages switched fully would reach tanh(T/4RC) ≈ 0.61 of Vsw, and ours reaches 0.29 to 0.48.

### Spread of the release

The release set Vsw at 22/31 of vdd. Its full run (`signoff run signoff/pearl.toml` of 2026-12-26, made by
`.ci/run`, extracted core, six mismatch samples) gave 279.7 mV at ss_hot (sample 6, band 7 at the top of the
window) to 460.8 mV at ff_cold, against 300 to 500 mV.

The design run benches/swingmap.sp holds Vsw at a forced value through the amplifier's reference input and
reads stage 3's peak swing in bands 0 and 7 at the top of the window, so it separates the two factors. On the
release's ring, with the window's top at vtune 0.95 V (`signoff sim benches/design.toml swingmap` at the five
corners and at two crossings, 2026-12-26, extracted core):

| Corner | Band 7 at Vsw 0.65, 0.75, 0.85 V (mV) | Band 0 at Vsw 0.65, 0.75, 0.85 V (mV) |
|---|---|---|
| tt, 1.2 V | 233, 294, 354 | 264, 324, 385 |
| ss_cold, 1.08 V | 243, 295, 355 | 274, 329, 393 |
| ss_hot, 1.08 V | 207, 279, 356 | 254, 322, 401 |
| ff_cold, 1.32 V | 246, 302, 359 | 271, 327, 384 |
| ff_hot, 1.32 V | 189, 271, 338 | 232, 306, 372 |
| ff MOS, bcs, 105 C, 1.08 V | 191, 277, 367 | 241, 319, 406 |
| ss MOS, wcs, −40 C, 1.32 V | 250, 299, 352 | 273, 324, 378 |

The release's spread splits into four parts:

- Supply. It acts through Vsw alone. At a fixed Vsw the supply moves the swing by less than 9% (ff_hot
  against ff MOS at 105 C and 1.08 V). The release's Vsw grew from 0.766 V at 1.08 V to 0.937 V at 1.32 V,
  1.22 times, and because the ratio grows with Vsw (0.36 to 0.42 in band 7 at tt from 0.65 to 0.85 V) the
  swing grew about as Vsw to the power 1.5, 1.35 times.
- Band. Band 0 swings 7 to 13% more than band 7 at the same Vsw.
- Process and temperature. At a fixed Vsw of 0.85 V band 7 lies at 338 to 367 mV and band 0 at 372 to 406 mV
  over all seven corners, within 9% each. Heat lowers the ratio most where Vsw is small.
- Mismatch. About 4%: the swing bench without mismatch gives 291.7 mV at ss_hot at the setting where the full
  run's sample 6 gives 279.7 mV (`signoff sim signoff/pearl.toml swing --corner ss_hot --samples 0` on the
  release, 2026-12-26).

### Candidates

- Another share of vdd. Band 7 at ss_hot keeps 300 mV under 4% of mismatch only with 312 mV or more, which
  asks Vsw ≥ 0.79 V, 0.73 of vdd. Band 0 at ff_cold stays under 500 mV with 4% of mismatch only up to about
  480 mV, which allows Vsw ≤ 0.94 V, 0.71 of vdd. No share meets both, because a share moves both ends of the
  spread together. The three earlier attempts (see the design failures) were of this kind.
- A Vsw flat in supply and temperature. At 0.85 V every corner of the map lies within 338 to 406 mV, the
  crossings included, which leaves room for mismatch on both sides. The references that sg13_lv MOS and rppd
  give are built on thresholds, though, and carry their process spread: the difference of Vgs between a
  0.13 µm and a 2 µm NMOS at the same current density is 0.279 V at tt and 27 C, flat within 3% from −40 to
  105 C, but 6% higher at ss and 7% lower at ff (sizing runs). At the sign-off corners that raises Vsw at
  1.08 V, where the tails have the least headroom, and lowers it at 1.32 V.
- A stage that switches harder. In sizing runs at a fixed Vsw of 0.75 V at tt, a pair of 72 µm or 144 µm a
  side in place of 48 µm moved the ratio by less than 2%: the ring is limited by its stages' bandwidth, not by
  the pair's overdrive. The wider pair does lower its Vgs, which gives the tail 25 to 40 mV more Vds at the
  slow corners.

We therefore take Vsw = 0.30·vdd + F, where F comes from a threshold difference turned into a current through
an rppd and back into a voltage by the reference divider's rppd, so that the kit's resistor spread cancels
and the temperature slope is that of the threshold difference. The supply then moves Vsw by 1.09 times over
1.08 to 1.32 V, and the process spread of F reaches Vsw only in F's share. F = 0.50 V gives Vsw of 0.82 V at
1.08 V and 0.90 V at 1.32 V, where the map gives about 335 mV or more in band 7 at the slow corners and about
410 mV in band 0 at ff_cold before mismatch. The pair grows to 72 µm a side and the tails to 140 µm, so that
the tails keep their saturation at 1.08 V under the larger Vsw. The pair was then narrowed to 66 µm and the bank
unit enlarged, for band edges with 5% of margin (see the design failures).

### Swing reference

vref comes from a divider of 20 rppd units between vdd and ground, tapped 3 units below vdd, and a current I_F
that a copy of a threshold-difference reference sinks from the tap:

    vref = 17/20·vdd − I_F·R_th,  Vsw = 2·(vdd − vref) = 0.30·vdd + 2·I_F·R_th

R_th is the divider's Thevenin resistance at the tap, 2.55 units. The reference is built like a beta multiplier
in which eight diode-connected 4u/0.13u NMOS face one 45u/1.25u NMOS drawn in 102 fingers of 0.44u. The loop
puts the difference of their Vgs, about 0.17 V at 20 µA, across an rppd (8.5 kΩ), and an identical NMOS and
rppd sink the same current from the tap. F = 2·I_F·R_th is therefore that difference times a ratio of rppd
values, so the kit's resistor spread cancels. The short devices' halo threshold and the long device's
narrow-width threshold rise together at ss, which keeps F within 1% over process at 27 C, and F rises by up to
3% from −40 to 105 C, where the ratio of the ring falls. Cascodes on the mirror and on both NMOS branches keep F
within 1 mV from 1.08 to 1.32 V. The short device is split into eight separate devices because the kit draws the
length spread once per device. While en is low every branch is off, and at enable the divider stays off until
the reference runs, so vref rises from 0 and the replica loop approaches its point from below.

The design bench benches/reference.sp prints Vsw = 2·(vdd − vref) with en high. `signoff sim benches/design.toml
reference --schematic` at the sign-off corners (2026-12-26):

| Corner | Vsw (mV) | F (mV) | Vsw at 1.08, 1.2, 1.32 V (mV) |
|---|---|---|---|
| tt | 860.6 | 500.6 | 824.5, 860.6, 896.7 |
| ss_cold | 815.7 | 491.7 | 815.7, 851.8, 887.8 |
| ss_hot | 840.0 | 516.0 | 840.0, 876.5, 912.8 |
| ff_cold | 895.2 | 499.2 | 823.0, 859.1, 895.2 |
| ff_hot | 900.6 | 504.6 | 827.3, 864.0, 900.6 |

Over six mismatch samples at ss_hot the reference's Vsw spreads with a sigma of 5.5 mV (0.66%), and the loop's own
vdd − vrep with 13.1 mV, most of it from the amplifier's offset and the sensing divider.

### Swing of the changed design

The swing bench prints for every stage and setting the peak differential swing and its ratio to the DC swing
vdd − vrep over the same window (peak_ratio). The full run, six mismatch samples at each corner, every band at
mid control and bands 0 and 7 at both ends of the window:

| Corner | Swing, least to greatest (mV) | Least at | Ratio to Vsw, least to greatest | Duty cycle (%) | clk_out over div_out |
|---|---|---|---|---|---|
| tt | 356.5 to 436.7 | sample 3, band 7 top | 0.420 to 0.497 | 49.40 to 50.57 | 7.9993 to 8.0009 |
| ss_cold | 325.3 to 413.0 | sample 6, band 7 top | 0.405 to 0.496 | 47.60 to 51.24 | 7.9986 to 8.0017 |
| ss_hot | 337.1 to 433.1 | sample 3, band 7 top | 0.409 to 0.507 | 48.47 to 50.76 | 7.9995 to 8.0012 |
| ff_cold | 377.5 to 458.1 | sample 6, band 7 top | 0.427 to 0.502 | 49.22 to 50.32 | 7.9968 to 8.0024 |
| ff_hot | 365.7 to 446.9 | sample 3, band 7 top | 0.410 to 0.486 | 49.09 to 50.40 | 7.9992 to 8.0011 |

The ratio now lies at 0.41 to 0.51, against 0.38 to 0.47 on the release,, and the least swing is again band 7 at
the top of the window. The spread splits as follows:

- Supply: Vsw grows 1.09 times from 1.08 to 1.32 V (reference bench), against 1.22 times on the release.
- Band: band 0 swings 6 to 15% more than band 7 at the same corner, sample and end of the window.
- Process and temperature: at 1.08 V the least swing of ss_cold and ss_hot, and at 1.32 V that of ff_cold and
  ff_hot, lie within 4% of each other.
- Mismatch: over the six samples each value spreads with a sigma of 2.6 to 3.3% of its mean, averaged over the
  settings of a corner, most at ss_hot; the 30-sample run is in the section Mismatch beyond CI.
- The crossing that the release missed without mismatch, ff MOS at 105 C and 1.08 V with bcs passives, gives
  349.1 to 402.4 mV against 291.9 mV on the release, and the least swing at any crossing is 334.9 mV, with wcs
  passives under ff MOS at -40 C and 1.08 V (`make crossings`, swing bench without mismatch).

## Fine control

The fine window is vtune = vdd − vctrl from 0.65 to 0.87 V with mid control at 0.76 V, the same at every supply,
so that the loop filter of a PLL on the same supply holds it. In vctrl the window lies at least 0.21 V from
either rail, which a charge pump's source and sink can reach:

| vdd | vctrl at the top of the window (fastest) | vctrl at mid control | vctrl at the bottom (slowest) |
|---|---|---|---|
| 1.08 V | 0.21 V | 0.32 V | 0.43 V |
| 1.20 V | 0.33 V | 0.44 V | 0.55 V |
| 1.32 V | 0.45 V | 0.56 V | 0.67 V |

The output path is specified inside the window only. Below it, toward vctrl at ground, the ring at ss_cold in
band 0 runs faster than the divider and then the buffer can follow: div_out divides by more than 8 and then
stops, and clk_out stops, while the ring runs on. A PLL must therefore hold vctrl at or above the window's top,
because a divided clock that slows as the VCO speeds up can hold its loop at the rail.

The window starts above the load PMOS's threshold at ss_cold (vtp bench), where the PMOS adds current as the
square of its overdrive, and mid control lies at 33.2 to 42.5% of the fine range at every corner (p_mid, bands
bench of the full run). Kvco below, in MHz/V of vtune, is the slope at mid control of the parabola through the
bands bench's three points of each band, which for points equally spaced is (f(0.87 V) − f(0.65 V)) / 0.22 V
(bands bench of the full run, extracted core). Frequency rises as vctrl falls, so the sign seen from vctrl is
negative.

| Band | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| 0 | 3181 | 3361 | 2481 | 4166 | 3094 |
| 1 | 3039 | 3202 | 2382 | 3990 | 2987 |
| 2 | 2903 | 3049 | 2281 | 3826 | 2880 |
| 3 | 2777 | 2906 | 2185 | 3673 | 2779 |
| 4 | 2659 | 2771 | 2091 | 3530 | 2682 |
| 5 | 2542 | 2638 | 1999 | 3387 | 2586 |
| 6 | 2437 | 2517 | 1912 | 3260 | 2497 |
| 7 | 2338 | 2403 | 1832 | 3138 | 2412 |

## Specification

The full run is `signoff run signoff/pearl.toml` of 2026-12-26 on the changed design, made by `.ci/run` in a
clean clone, verdict SIGNOFF PASS. Every figure of this section and the next comes from it unless another run is
named. The corners are tt (1.2 V, 27 C), ss_cold and ss_hot (1.08 V, -40 and 105 C) and ff_cold and ff_hot
(1.32 V, -40 and 105 C), with the kit's matching resistor and capacitor corners. "Extracted" means the
transistor runs with the core extracted from its layout and the other cells as schematics, which signoff prints
as "on the schematic" since those cells have no layout.

| Row | Limit | Least to greatest | Worst, where | Source | Status |
|---|---|---|---|---|---|
| Band 3 at mid control, typical (GHz) | 2.3 to 2.7 | 2.479 | 2.479, tt | extracted | met |
| Band 3 at mid control, clk_out over div_out | 7.98 to 8.02 | 7.9996 to 8.0002 | 7.9996, ss_hot | extracted | met |
| Enable to full swing, band 7, bottom of the window (ns) | at most 50 | 28.8 to 45.4 | 45.4, ss_hot | extracted | met |
| Stage gain at balance, over the window, ss_cold | at least 3 | 4.47 to 4.90 | 4.47, ss_cold | extracted | met |
| Replica loop phase margin (deg) | at least 60 | 67.3 to 94.1 | 67.3, ff_cold | extracted | met |
| Lower edge of the bands' cover (GHz) | at most 2.3 | 1.554 to 2.102 | 2.102, ff_cold | extracted | met |
| Upper edge of the bands' cover (GHz) | at least 2.7 | 2.907 to 3.959 | 2.907, ss_hot | extracted | met |
| Adjacent band overlap (% of the smaller fine range) | at least 30 | 72.0 to 85.0 | 72.0, ss_hot | extracted | met |
| Peak differential swing, six mismatch samples (mV) | 300 to 500 | 325.3 to 458.1 | 325.3, ss_cold sample 6 | extracted | met |
| clk_out duty cycle, six mismatch samples (%) | 45 to 55 | 47.60 to 51.24 | 47.60, ss_cold sample 5 | extracted | met |
| clk_out over div_out, six mismatch samples | 7.98 to 8.02 | 7.9968 to 8.0024 | 7.9968, ff_cold sample 1 | extracted | met |
| Supply power, band 0, top of the window, typical (mW) | at most 11 | 10.27 | 10.27, tt | extracted | met |
| Supply pushing, band 3, mid control, typical (%/100 mV) | at most 1 (stretch) | 0.26 | 0.26, tt | extracted | met |
| Phase noise at 1 MHz, typical (dBc/Hz) | reported | −90.3 | −90.3, tt | extracted, estimate | printed |
| Model against the transistors (%) | at most 3 | 0.73 to 1.51 | 1.51, ss_cold | model | met |
| 2.5 GHz from the nearer end of the chosen band's fine range (%) | at least 10 | 35.1 to 48.0 | 35.1, ss_cold | model with logic | met |
| Failed checks of the search's testbench | 0 | 0 | 0, tt | logic, Icarus | met |
| Unknown outputs after reset | 0 | 0 | 0, tt | logic, Icarus | met |
| Setup slack of the routed search, slow and fast (ns) | at least 0 | 0.207 | 0.207, tt | routed logic | met |
| Hold slack of the routed search, slow and fast (ns) | at least 0 | 0.052 | 0.052, tt | routed logic | met |
| Detailed-route violations of the search | 0 | 0 | 0, tt | routed logic | met |
| Kick release after vbn has settled (ns, own row) | at least 5 | 12.1 to 28.1 | 12.1, ss_cold | extracted | met |
| Ring toggles while the kick holds it, band 7 at the bottom of the fine range (own row) | 0 | 0 | 0, tt | extracted | met |
| Supply current with en low (µA, own row) | at most 25 | 0.00103 to 17.3 | 17.3, ff_hot | extracted | met |

## Results

The figures per corner below come from the same full run, from the bench named beside each.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot | Bench |
|---|---|---|---|---|---|---|
| Band 3 at mid control (GHz) | 2.479 | 2.194 | 2.141 | 2.889 | 2.817 | vco |
| Contiguous range of all bands (GHz) | 1.803 to 3.393 | 1.562 to 3.125 | 1.554 to 2.907 | 2.102 to 3.959 | 2.100 to 3.702 | bands |
| Fine range f(0.87 V) / f(0.65 V) over the bands | 1.260 to 1.285 | 1.310 to 1.339 | 1.231 to 1.259 | 1.301 to 1.328 | 1.225 to 1.253 | bands |
| Mid control's position in the fine range, p_mid (%) | 37.3 to 38.8 | 33.2 to 35.0 | 37.8 to 39.3 | 38.2 to 39.7 | 41.4 to 42.5 | bands |
| Adjacent band overlap (% of the smaller fine range) | 75.6 to 81.3 | 79.1 to 83.0 | 72.0 to 78.4 | 80.6 to 85.0 | 74.2 to 81.1 | bands |
| Enable to full swing, t_full, first enable and re-enable (ns) | 36.1, 36.1 | 44.5, 44.5 | 45.3, 45.4 | 28.8, 28.8 | 30.0, 29.9 | startup |
| Kick release after vbn has settled, first enable and re-enable (ns) | 20.2, 23.0 | 12.1, 28.1 | 16.6, 23.4 | 20.0, 20.7 | 17.9, 18.3 | startup |
| Peak of vbn over its settled value | 1.010 | 1.004 | 1.006 | 1.017 | 1.024 | startup |
| Replica loop phase margin (deg), both window ends | 85.7, 83.7 | 87.0, 84.2 | 94.1, 94.0 | 71.1, 67.3 | 83.7, 83.1 | loop |
| Replica loop unity gain (MHz), both window ends | 100.0, 112.4 | 95.2, 107.5 | 41.8, 40.5 | 154.1, 174.9 | 89.2, 98.3 | loop |
| Supply current with en low (µA) | 0.202 | 0.00103 | 1.09 | 0.047 | 17.3 | idle |

Over all corners, with six mismatch samples each, every band at mid control and bands 0 and 7 at both ends
of the window (swing bench; the table per corner is in the section Swing):

- Peak differential swing 325.3 to 458.1 mV (least at ss_cold, sample 6), against 300 to 500 mV, the least in band 7 at the top of the window.
- clk_out duty cycle 47.60 to 51.24%, widest at ss_cold.
- clk_out over div_out 7.9968 to 8.0024.

Other rows of the full run: stage gain at balance 4.47 to 4.90 at ss_cold over the window (gain bench, the
ratio of adjacent stage outputs in the closed ring), supply power 10.27 mW at tt in band 0 at the top of the
window (power bench), and frequency pushing 0.26% per 100 mV at tt (pushing bench, stretch, see below). Outside
its row's corner the gain bench gives 3.67 to 3.95 at ss_hot (`signoff sim signoff/pearl.toml gain --corner
ss_hot`, 2026-12-26, on the changed design).

![Tuning curves](bands.png)

The plot is drawn by tools/plot_bands.py from the bands bench's tables of the same full run: every band at each
corner, and band 3 at every corner in the last panel, three points a curve (vtune 0.65, 0.76 and 0.87 V).

### Start-up

![Start-up](startup.png)

The plot is drawn by tools/plot_startup.py from the startup bench's runs of the same full run at tt, ss_hot
and ff_cold, band 7 at the bottom of the window. The kick holds stage 1 until vbn has settled, the ring starts
from rest when it falls, and full swing follows within one or two cycles.

### Loop and tails

The tails bench (`signoff sim benches/design.toml tails --schematic` at the five corners, 2026-12-26, on the
changed design) probes devices inside the cells and runs on the schematic, band 3 at both ends of the window.
Vds less Vdsat is 39 to 324 mV for a ring tail and 1.2 to 256 mV for the replica's tail, the least at ss_hot,
where the replica's tail is only just saturated at one end of the window. The ring's tail current is 0.960 to
1.067 times twice the replica's, vsense sits within 2.2 mV of vref, and the amplifier's input device keeps 100 mV
or more above its Vdsat.

### Supply pushing

The pushing bench moves vdd by ±50 mV at tt in band 3 at mid control. With the control referred to vdd
(vctrl = vdd − vtune, as the loop filter of a PLL on the same supply would hold it) the frequency moves by
0.26% per 100 mV, which the stretch row binds (0.94% on the release, whose Vsw followed 22/31 of the
supply). With the control held to ground the PMOS loads see the whole supply step as a change of
vtune, and the frequency moves by 11.7% per 100 mV (the same run, figure push_ground_pct). The fine control
should therefore be referred to vdd.

## Model

pearl_vco_model (model/pearl_vco_model.sv) has the ports of pearl_vco, with vctrl as a real. Its frequency is

    f(b, v) = f_ref(v) · (C0(v) + C_ref) / (C0(v) + b0·C_1 + b1·C_2 + b2·C_4)

where v is vtune = vdd − vctrl, f_ref(v) the ring's frequency in band 3, C_ref = C_1 + C_2 the bank
capacitance of band 3, C0(v) the capacitance of a ring node in band 0 and C_1, C_2, C_4 those of the bank's
bits. f_ref and C0 are interpolated linearly between five control points. clk_out starts t_start after en
rises and stops when en falls, and div_out is clk_out divided by 8. The model reads its parameters from a
file of its corner.

The model bench (benches/model.sh) makes the parameters at each corner from its own block runs on the same
netlists as the other benches, with the core extracted:

- the whole IP in band 3 at vtune 0.65, 0.705, 0.76, 0.815 and 0.87 V gives f_ref. The run at mid control starts
  from enable and gives t_start; the other four start running from their operating point;
- AC runs of the IP with stage 1's outputs driven differentially and stage 3's outputs held at AC ground give
  each C_i as Im(Y)/ω at f_ref, the mean over the five points. Stage 2 amplifies into its real load, so its Cgd
  counts with the Miller factor of its gain;
- C0 at each point is fitted to the ring's own frequencies in bands 0 and 7 there (the least squares of the
  logarithms of the model's errors). The admittance runs give C0 at the ring's balanced point, where stage 2's
  Cgd counts with the Miller factor of its full gain, which the ring only passes through; that value is printed
  (c0_balance_mid_ff) and not used (see the design failures).

The same transients step the other bands after band 3 (every band at mid control, bands 0 and 7 at the other
points), and the model runs in Icarus at every band at mid control and bands 0 and 7 at both ends of the window.

The table comes from the model bench of the full run. f_ref, C0, C_i and t_start are transistor figures with the
core extracted, the error is the model's against them, and the band and margin are the model's with the logic.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| f_ref at vtune 0.65, 0.76, 0.87 V (GHz) | 2.246, 2.479, 2.858 | 1.976, 2.196, 2.616 | 1.956, 2.143, 2.438 | 2.575, 2.890, 3.385 | 2.560, 2.817, 3.172 |
| C0 at vtune 0.65 to 0.87 V (fF) | 220.1 to 234.3 | 226.1 to 241.1 | 233.2 to 249.6 | 214.8 to 230.2 | 224.0 to 241.5 |
| C_1, C_2, C_4 (fF) | 15.3, 31.0, 62.0 | 16.7, 33.9, 68.2 | 17.1, 34.5, 69.1 | 13.6, 27.4, 54.8 | 14.0, 28.1, 55.9 |
| t_start (ns) | 36.2 | 45.1 | 45.6 | 28.7 | 30.0 |
| Worst model error (%), where | 1.05, band 7 at 0.76 V | 1.51, band 7 at 0.76 V | 1.36, band 7 at 0.76 V | 0.86, band 7 at 0.65 V | 0.73, band 7 at 0.76 V |
| Band chosen by the search, margin (%) | 3, 41.5 | 1, 35.1 | 1, 48.0 | 6, 39.2 | 6, 47.8 |

The error is largest in band 7 at every corner, the band farthest from the fit point in capacitance; C0 is
fitted to bands 0 and 7 together, so their errors lie on either side. Band 3 is the fit point itself, so its
error is near zero by construction. The bench's parameter files of the five corners are committed as
model/params/CORNER.txt (written by `make model-params`) for the search's testbench, which has no corners.

## Band search

pearl_search starts its first window 18 reference cycles (115 ns) after it has seen en rise, beyond the VCO's 50
ns start-up, and counts div_out over windows of 128 reference cycles (819.2 ns, 256 counts at 2.5 GHz). It sets
bit 2, then bit 1, then bit 0 of the band at mid control, keeping a bit while its window counts more than 256,
because more capacitance lowers the frequency. Every count is stored with its code. A fourth window measures
whichever of the final code and the next slower one has no count yet, and none when the final code is 7. The
code whose count is nearer 256 is kept, a tie going to the slower band. Each band change is followed by four
reference cycles before the next window, two for the VCO to settle and two for the age of the synchronised
count. In the model bench's searches of the full run (model with logic), en to done takes 2.66 µs with three
windows (tt, ff_cold, ff_hot) and 3.51 µs with four (ss_cold, ss_hot).

div_out drives a free-running 10-bit count in its own domain, whose Gray code is sampled by two flops in the
ref_clk domain, so no multi-bit value crosses unsynchronised and a stopped div_out cannot hang the search. A
VCO that never starts counts 0 in every window and ends in band 1 with done high.

| Register | Domain | Meaning |
|---|---|---|
| div_binary, div_carry, div_gray | div_out | count of divided cycles, the carry into its upper half, its Gray code |
| gray_meta, gray_sync | ref_clk | two-flop synchroniser of the Gray code |
| en_meta, en_sync | ref_clk | two-flop synchroniser of en |
| ref_rst_meta, ref_rst_n and div_rst_meta, div_rst_n | ref_clk and div_out | release of rst_n in each domain |
| state, timer, trial | ref_clk | settle, count and decide, the cycles left, the bit under trial |
| counts, counted | ref_clk | the count of every measured code and which codes have one |
| final_code | ref_clk | the code after the third window |

![Band search](search.png)

The plot is drawn by tools/plot_search.py from the model bench's search runs of the full run, at mid control at
every corner. It is a figure of the model with the logic.

The logic bench (benches/logic.sh, Icarus) runs the search around the model with the parameter files of all
five corners at seven points from vtune 0.65 to 0.87 V, and checks the band against a full sweep of the model's
counts over the same window. A bench-only clock source with set counts drives 36 directed searches: all eight
final codes from above and below 256, a count of exactly 256, ties, and every band too slow or too fast. The
bench also releases reset before, after and at the moment en rises, re-enables after 20 ns low, drops en in the
second window, asserts reset mid-search and stops div_out low and high. It checks as well that every window of
the directed searches opens four or more reference cycles after its band change. The full run gives 0 failed
of 408 checks and 0 unknown values on band and done in 234780 samples after reset.

The flow bench (flow/pearl_flow.py) takes pearl_search through the kit's stock OpenROAD flow with the slow
(1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty files, ref_clk at 6.4 ns and div_out at 1.6 ns, which is
5 GHz divided by 8 against the fastest band's 2.07 ns at ff_cold. The Gray crossing is bounded at 1.6 ns
without clock latency. Each corner is timed alone on the routed block with its parasitics and a 5% derate.
The full run gives setup slack of 0.207 ns (slow) and 0.968 ns (fast), hold slack of 0.195 ns (slow) and
0.053 ns (fast), and no route violation. The block has 1384 cells after synthesis and a design area of
24665 µm² at 47% utilisation after routing. It is not drawn into the IP's layout.

## Phase noise

The pn bench estimates the phase noise at tt in band 3 at mid control with Hajimiri and Lee's impulse
sensitivity function (ISF):

- a transient of the whole IP, started running from its operating point, injects 24 charge impulses of 1 fC
  into ring node o1p, 7 7/24 periods apart, so that they fall at 24 points of the cycle, and the step in phase of
  the ring after each one gives the ISF. The ring's rising crossings are fitted at once to a grid and the steps;
  the grid is a cubic in the cycle count, since the ring's frequency drifts slowly while the nodes behind the
  bank's open switches settle, and a grid of one period read that drift as phase steps (see the design failures);
- .noise of a stage copy, biased by its own replica loop and loaded by the next stage, with its inputs held at
  15 points of the ring's swing, gives the differential noise current of a ring node at 2.5 GHz at each point;
- the ISF and the noise at each impulse's point of the cycle give the white-noise phase noise of the six ring
  nodes, L(1 MHz) = 10·log10(6 · mean(Γ²·i²) / (2 · q_max² · Δω²)).

| Design | Run | f0 (GHz) | Supply power in the run (mW) | L(1 MHz) (dBc/Hz) | Figure of merit (dB) |
|---|---|---|---|---|---|
| Release | pn bench of the release run, its waveforms measured again by the present tools/phase_noise.py | 2.487 | 7.73 | −90.32 | 149.4 |
| Changed design | pn bench of the full run | 2.481 | 8.77 | −90.29 | 148.8 |

The figure of merit is −L + 20·log10(f0/Δf) − 10·log10(P/1 mW). With the fit of one period that the release's
datasheet used, the same release waveforms gave −89.19 dBc/Hz and 148.2 dB, and the changed design −83.5 dBc/Hz
and 142.0 dB (`signoff sim signoff/pearl.toml pn --corner tt` of 2026-12-26, before the fit changed): the drift,
five times larger on the changed design, had been read as phase steps. Measured the
same way, the changed design keeps its phase noise: the rms of its ISF over the cycle is 13% lower (0.0078
against 0.0090 rad per fC), and its supply power in the run is 13% higher. The bench's lone rppd gives 1.00
times the 4kT/R of its own resistance in .noise, so the loads' noise is counted.

The estimate leaves out flicker noise and its up-conversion (the 1/f³ region), the low-frequency noise of the
bias chain and of vctrl that the tails and loads turn into frequency noise in all stages together, the
correlation between the two outputs of a stage, and the noise of the buffer and the divider. ngspice has no
periodic noise analysis and its devices are silent in transient, so the figure is an estimate and is not bound.

## Layout

![Ring core](layout.png)

The core is drawn by layout/pearl_core.py (`make layout`) with the kit's PCells, 135.02 × 67.15 µm
(9066.6 µm²). Each pair is one interdigitated device with a dummy finger at each end, each stage's two loads and
two banks are mirrored about the stage's axis, the three stages are one cell placed three times, and each ring
node runs on its own wire of equal length across the core, the crossover from stage 3 to stage 1 included.
vctrl runs along the top, vbn down each stage's axis and the band lines along the sides and the bottom, away
from the ring wires. The ring nodes leave the core at ports on its top edge. `signoff run
signoff/pearl_core.toml` of 2026-12-26 (the same run as CI's) gives zero DRC errors, an LVS match of 108 devices
and 14 ports, 535.5 fF of extracted wiring capacitance in all and core_function 2.523 GHz at tt. tools/rules.py,
the project's own measure of LU.b and of the wide-metal spacing rules, finds no violation in the core.

### Schematic against extracted

Band 3 at mid control, vco bench. The schematic column is `signoff sim signoff/pearl.toml vco --schematic` of
2026-12-26 at the five corners, with the core's schematic and no wiring inside it, and the extracted column is
the full run. Both keep the 5 fF of estimated wire on each ring node above the core.

| Corner | Schematic (GHz) | Extracted core (GHz) | Change |
|---|---|---|---|
| tt | 2.882 | 2.479 | −14.0% |
| ss_cold | 2.557 | 2.194 | −14.2% |
| ss_hot | 2.527 | 2.141 | −15.3% |
| ff_cold | 3.308 | 2.889 | −12.7% |
| ff_hot | 3.256 | 2.817 | −13.5% |

The extracted core alone, biased by the replica loop's schematic and loaded by buffer-input dummies, runs at
2.523 GHz at tt (core bench of the analog sign-off). The bands were set on the extracted core, so they cover
2.3 to 2.7 GHz with 5% to spare at every corner as drawn.

## Mismatch beyond CI

`make mc` of 2026-12-26 ran the swing bench with 30 mismatch samples of fixed seed at each of the five corners,
with the core extracted:

    signoff sim signoff/pearl.toml swing --corner ss_cold,ss_hot,tt,ff_cold,ff_hot --samples 30 -j 8 --out build/mc

Each sample gives 36 swing values (three stages, twelve settings: every band at mid control and bands 0 and 7
at both ends of the window) and 12 values each of duty cycle and ratio, so mean and sigma hold the spread over
the settings as well as the mismatch. Samples 1 to 6 are those of the full run. [PEARL swing, duty cycle and
division under mismatch](mismatch.md) holds every figure and names every sample outside.

| Corner | Samples | Swing mean, sigma (mV) | Swing least to greatest (mV) | Swing values outside 300 to 500 mV | Duty mean, sigma (%) | Duty least to greatest (%) | Ratio least to greatest |
|---|---|---|---|---|---|---|---|
| tt | 30 | 393.5, 15.6 | 353.6 to 436.7 | 0 of 1080 | 50.28, 0.46 | 49.33 to 51.57 | 7.9984 to 8.0024 |
| ss_cold | 30 | 363.6, 17.8 | 322.4 to 413.0 | 0 of 1080 | 50.15, 0.81 | 47.40 to 52.86 | 7.9975 to 8.0025 |
| ss_hot | 21 | 381.0, 20.4 | 337.1 to 433.7 | 0 of 756 | 50.14, 0.58 | 48.47 to 52.08 | 7.9993 to 8.0012 |
| ff_cold | 30 | 418.9, 14.8 | 375.2 to 460.0 | 0 of 1080 | 50.00, 0.39 | 49.21 to 51.09 | 7.9967 to 8.0040 |
| ff_hot | 30 | 409.0, 15.4 | 364.2 to 449.0 | 0 of 1080 | 49.99, 0.42 | 48.94 to 51.11 | 7.9983 to 8.0019 |

No swing value of a finished sample lies outside 300 to 500 mV: the least is 322.4 mV at ss_cold and the
greatest 460.0 mV at ff_cold. The duty cycle stays within 47.40 to 52.86%, two points or more from either limit,
closest at ss_cold, and clk_out over div_out within 7.9967 to 8.0040. At ss_hot 9 of the 30 samples (11 to 18
and 27) gave no value: ngspice had not finished after signoff's 30 minutes, as those runs had been held at the
lowest priority beside a CI run, and doc/mismatch.md names them as misses. The full run's six samples at ss_hot
are met.

## Crossing corners

Every bench that holds a row at corners was run once at ten crossings that the specification's ranges allow
(`make crossings` of 2026-12-26 on the changed design, core extracted; the swing bench without mismatch): ss MOS
at -40 C and 1.32 V, ff MOS at 105 C and 1.08 V, and wcs passives under ff MOS and bcs passives under ss MOS at
both temperature ends and both supply ends. Each bench keeps its own settings there: the buffer and the divider
run at their fastest in band 0 at the top of the window, and the start-up at its slowest in band 7 at the
bottom. [PEARL at the crossing corners](crossings.md) holds every figure and names every miss.

No row that binds at every corner is missed at the crossings:

- peak differential swing without mismatch 334.9 to 437.4 mV, least with wcs passives under ff MOS at -40 C and
  1.08 V; 349.1 mV at ff MOS, 105 C, 1.08 V with bcs passives, which the release missed at 291.9 mV;
- duty cycle 49.69 to 50.67% and clk_out over div_out 7.9977 to 8.0172 over the swing bench's settings; the
  ratio comes closest to its limit, 8.0172 at ss MOS with bcs passives at -40 C and 1.08 V, in band 4 at mid
  control, the slot after the step from band 3 in which all three bits change. There the divider's first edge
  after the step moves, as at the ends of the window (see the bench windows in benches/windows.inc), and that
  slot still opens 1.5 ns after its step;
- replica loop phase margin 63.2 degrees or more, least with wcs passives under ff MOS at -40 C and 1.32 V;
- kick margin 7.26 ns or more, least with bcs passives under ss MOS at 105 C and 1.08 V, and no toggle under the
  kick at the bottom of the window; t_full at most 45.0 ns;
- the bands cover at least 2.08 to 3.14 GHz at every crossing, with 65.5% or more of overlap;
- model against the transistors within 1.39% and 2.5 GHz at least 26.7% inside the chosen band's fine range. At
  four crossings (wcs passives under ff MOS at 105 C, and bcs passives under ss MOS at -40 C, at both supplies)
  the model bench of `make crossings` did not finish within its 20 minutes while other runs held the machine,
  and doc/crossings.md names those four as misses; it was run again at those four (`signoff sim
  benches/crossings.toml model --corner ff_wcs_hot_1v08,ff_wcs_hot_1v32,ss_bcs_cold_1v08,ss_bcs_cold_1v32
  --samples 0`, 2026-12-26) and gives 0.94 to 1.21% and 26.7% or more;
- supply current with en low at most 17.3 µA.

Rows that the specification binds at fewer corners are printed there and judged by their limits in
doc/crossings.md: band 3 at mid control lies at 2.21 to 2.80 GHz (bound at tt), the stage gain falls to 3.32 at
ff MOS, 105 C and 1.08 V (bound at ss_cold), supply power reaches 12.69 mW with wcs passives under ff MOS at
-40 C and 1.32 V (bound at tt, at most 11 mW), and supply pushing reaches 1.74 %/100 mV with bcs passives under
ss MOS at 1.08 V (a stretch row at tt). The two cases that needed mending in the release's crossing run, the
loop with wcs passives under ff MOS and the kick with bcs passives under ss MOS, are rows of
signoff/pearl_crossings.toml, which CI runs; the kick's case was mended again on the changed design (one-shot
of 176u, see the design failures).

## Not measured

- Phase noise is an estimate of the white-noise region only (see Phase noise).
- Antenna rules are not run on the core, and wire resistance is not extracted.
- The wiring above the core (to the buffer and the dummies) is an estimate of 5 fF on each ring node, not drawn;
  the bias, amplifier, replica, buffer and divider are simulated from their schematics.
- The search logic is routed on its own and is not drawn into the IP's layout.
