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

RESULTS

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
Python 3 with numpy and pytest, and `signoff`, the sign-off command that judges the benches against the
specification's limits. `.ci/run` installs the Debian packages that are missing and runs `make test`.
Only a verdict of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the list in
signoff/pending, which CI prints.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf cells |
| spice/ | stage, replica, ring, divider and whole IP |
| benches/ | ngspice testbenches and the scripts that measure their waveforms |
| tools/ | waveform measurement and the bank schematic generator |
| signoff/ | sign-off configuration, the copy of the locked limits, the pending list |
| tests/ | tests of the measurement script, test cases, planted faults |
| doc/ | datasheet, design review, design failures |
