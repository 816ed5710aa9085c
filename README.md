# PEARL

PEARL is a band-calibrated 2.5 GHz differential ring VCO for the clock multiplier of a multi-lane serial-link
chip, on IHP SG13G2 with sg13_lv MOS, rppd and cap_cmim. It runs from 1.08 to 1.32 V over -40 to 105 C. Three
NMOS differential stages drive loads of rppd in parallel with a triode PMOS whose gate is the fine control. A
replica-bias loop sets every tail current so that the low level of the swing sits at a fixed share of the
supply, a 3-bit MIM bank on every ring node sets the coarse band, and a CML-to-CMOS buffer drives the output
clock and a TSPC divide-by-8.

```
 en ──► pearl_bias ──► ibias, vref, vsense, kick ─────────┐
                                                          ▼
 vctrl ─┬─► pearl_replica ──vrep──► pearl_amp ──► vbn ──► tails of all stages
        │                                                 │
        └─► pearl_ring: 3 × pearl_stage (pair, tail, 2 loads, 2 banks) ◄── band[2:0]
                  │ stage 3 outputs
                  ▼
            pearl_buf ──► clk_out ──► pearl_div8 (3 × pearl_tspc) ──► div_out
```

## Results

The figures below come from the schematic (every leaf cell netlisted from xschem, estimated wire loads on the
ring nodes, no layout extracted), in the full run `signoff run signoff/pearl.toml` of 2026-12-25, verdict
SIGNOFF OPEN. That run took 14 minutes on 8 cores; CI's whole `.ci/run` takes about 15 minutes. Rows whose
about text names the extracted core are still measured on the schematic, as the Status column says. Every
row that is missed or not measured is on the list in signoff/pending with its reason: the swing row misses its
upper limit at ff_hot, and the model, search, logic and flow rows wait for parts that are not built yet.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| whole IP from enable, middle band 3 at mid control: VCO frequency (transistors) | at least 2.3, at most 2.7 | 2.5373 | GHz | tt | 2.5373 | 2.5373 | met on the schematic |
| whole IP from enable, band 3 at mid control: VCO frequency over divided frequency (transistors) | at least 7.98, at most 8.02 | 8.0002 |  | ff_hot | 7.9999 | 8.0002 | met on the schematic |
| enable to 90% of the settled peak differential swing, replica loop included, band 7 at the bottom of the fine range (transistors) | at most 50 | 36.37 | ns | ss_hot | 23.071 | 36.37 | met on the schematic |
| small-signal gain of each ring stage at balance, over the fine range (transistors) | at least 3 | 3.7947 |  | ss_cold | 3.7947 | 4.3209 | met on the schematic |
| replica-bias loop phase margin at both ends of the fine range (transistors) | at least 60 | 71.597 | deg | ff_cold | 71.597 | 88.27 | met on the schematic |
| lower edge of the contiguous range that the bands cover together (extracted core) | at most 2.3 | 2.2037 | GHz | ff_hot | 1.5861 | 2.2037 | met on the schematic |
| upper edge of the contiguous range that the bands cover together (extracted core) | at least 2.7 | 2.9521 | GHz | ss_hot | 2.9521 | 4.0243 | met on the schematic |
| overlap of each adjacent band pair, as a share of the smaller fine range (transistors) | at least 30 | 67.269 | % | ff_hot | 67.269 | 84.111 | met on the schematic |
| peak differential swing, the largest \|outp - outn\| of each stage, every band at mid control and bands 0 and 7 at the ends of the fine range (transistors, mismatch) | at least 300, at most 500 | 509.43 | mV | ff_hot sample 3 | 307.69 | 509.43 | missed on the schematic |
| CML-to-CMOS buffer output duty cycle, every band at mid control and bands 0 and 7 at the ends of the fine range (transistors, mismatch) | at least 45, at most 55 | 47.161 | % | ss_cold sample 6 | 47.161 | 52.676 | met on the schematic |
| VCO frequency over divided frequency, every band at mid control and bands 0 and 7 at the ends of the fine range (transistors, mismatch) | at least 7.98, at most 8.02 | 7.9935 |  | ss_cold sample 4 | 7.9935 | 8.0013 | met on the schematic |
| supply power of the whole IP at the top of the fine range in band 0 (transistors) | at most 11 | 8.9523 | mW | tt | 8.9523 | 8.9523 | met on the schematic |
| frequency change per 100 mV of supply, band 3 at mid control (transistors) | at most 1 | 0.90699 | %/100mV | tt | 0.90699 | 0.90699 | met on the schematic (stretch) |
| phase noise at 1 MHz offset, estimated from the stages' .noise (reported, not bound) | no limit |  | dBc/Hz |  |  |  | not measured (stretch) |
| real-number model frequency against the transistors, every band at mid control and bands 0 and 7 at the ends of the fine range (model) | at most 3 |  | % |  |  |  | not measured |
| 2.5 GHz from the nearer end of the chosen band's fine range after the search (model with logic) | at least 10 |  | % |  |  |  | not measured |
| failed checks of the self-checking search bench around the model (Icarus) | at most 0 |  |  |  |  |  | not measured |
| outputs still unknown after reset (Icarus) | at most 0 |  |  |  |  |  | not measured |
| worst setup slack of the routed search logic at the slow and fast corners with 5% derate | at least 0 |  | ns |  |  |  | not measured |
| worst hold slack of the routed search logic at the slow and fast corners with 5% derate | at least 0 |  | ns |  |  |  | not measured |
| detailed-route violations of the search logic | at most 0 |  |  |  |  |  | not measured |

The PEARL datasheet, section Results, gives the figures per corner and the tuning curves.

## Use

Run the main job, the whole IP from enable in band 3 at mid control at the typical corner:

    make sim BENCH=vco CORNER=tt

Run the project's tests and the whole sign-off, as CI does:

    make test

## Ports

| Port | Direction | Meaning |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| en | in | high starts bias, replica loop and ring; low draws no static current |
| vctrl | in | fine control at the load PMOS gates; vtune = vdd − vctrl, window 0.65 to 0.95 V, mid 0.80 V |
| b0, b1, b2 | in | coarse band, code 0 is the fastest |
| clk_out | out | buffered VCO clock, CMOS |
| div_out | out | clk_out divided by 8, CMOS |

## Tools

The project needs ngspice, xschem, the IHP SG13G2 PDK under $PDK_ROOT (default /opt/pdk), GNU make,
Python 3 with numpy, pytest and matplotlib, and `signoff`, the sign-off command that judges the benches against the
specification's limits. `.ci/run` installs the Debian packages that are missing and runs `make test`.
Only a verdict of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the list in
signoff/pending, which CI prints.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf cells |
| spice/ | stage, replica, ring, divider and whole IP |
| benches/ | ngspice testbenches and the scripts that measure their waveforms |
| tools/ | waveform measurement, the schematic generators of the bank and the output cells, the datasheet plot |
| signoff/ | sign-off configuration, the copy of the locked limits, the pending list |
| tests/ | tests of the scripts and generators, test cases, planted faults |
| doc/ | datasheet, design review, design failures |
