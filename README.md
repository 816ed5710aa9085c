# PEARL

PEARL is a band-calibrated 2.5 GHz differential ring VCO for the clock multiplier of a multi-lane serial-link
chip, on IHP SG13G2 with sg13_lv MOS, rppd and cap_cmim. It runs from 1.08 to 1.32 V over -40 to 105 C. Three
NMOS differential stages drive loads of rppd in parallel with a triode PMOS whose gate is the fine control. A
replica-bias loop sets every tail current so that the low level of the swing sits Vsw = 0.30·vdd + 0.50 V
below the supply, a 3-bit MIM bank on every ring node sets the coarse band, and a CML-to-CMOS buffer drives the output
clock and a TSPC divide-by-8.

```
 en ──► pearl_bias ──► ibias, vref, vsense, kick ─────────┐
                                                          ▼
 vctrl ─┬─► pearl_replica ──vrep──► pearl_amp ──► vbn ──► tails of all stages
        │                                                 │
        └─► pearl_ring: pearl_core, drawn (3 × pair, tail, 2 loads, 2 banks) ◄── band[2:0]
                  │ stage 3 outputs
                  ▼
            pearl_buf ──► clk_out ──► pearl_div8 (3 × pearl_tspc) ──► div_out
```

## Results

The figures below come from the full run `signoff run signoff/pearl.toml` of 2026-12-26, made by `.ci/run` in a
clean clone, verdict SIGNOFF PASS, with the ring core extracted from its drawn layout (capacitance only) and
every other cell from its schematic. The model rows come from the real-number model whose parameters the model
bench fits at each corner, and the logic rows from pearl_search in Icarus and through the OpenROAD flow. No row
is missed, and signoff/pending is empty.

CI runs two more configurations beside it. `signoff run signoff/pearl_core.toml` signs off the drawn core alone:
zero DRC errors, an LVS match and core_function 2.523 GHz on the extracted core, SIGNOFF PASS. `signoff run
signoff/pearl_crossings.toml` holds two cases that the crossing corners showed, the loop with wcs passives under
ff MOS (phase margin 63.2 degrees, at least 60) and the kick with bcs passives under ss MOS (kick margin
7.26 ns, at least 5), SIGNOFF PASS. Four planted faults are caught: two circuit faults and a logic fault in
signoff/pearl.toml and a layout fault in signoff/pearl_core.toml. CI's whole `.ci/run` passed and took 1837 s (30.6 minutes) in a clean clone of the
commit before this record (45b2614) with an empty HOME on 8 cores on 2026-12-26, with nothing else running, and
1929 s in an earlier clean-clone run of the same sources (6443b9e) while `make mc` ran beside it at the lowest
priority. Both are above the 30 minutes that CI aims at: the planted fault on the model's band bits repeats the
model bench at five corners (318 s of the first run). Of the sign-off's benches, the swing bench's 30 runs take the most time, then the model, startup and bands
benches at five corners each.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| whole IP from enable, middle band 3 at mid control: VCO frequency | at least 2.3, at most 2.7 | 2.4785 | GHz | tt | 2.4785 | 2.4785 | met, extracted core |
| whole IP from enable, band 3 at mid control: VCO frequency over divided frequency | at least 7.98, at most 8.02 | 7.9996 |  | ss_hot | 7.9996 | 8.0002 | met, extracted core |
| enable to 90% of the settled peak differential swing, replica loop included, band 7 at the bottom of the fine range | at most 50 | 45.351 | ns | ss_hot | 28.835 | 45.351 | met, extracted core |
| small-signal gain of each ring stage at balance, over the fine range | at least 3 | 4.4709 |  | ss_cold | 4.4709 | 4.8957 | met, extracted core |
| replica-bias loop phase margin at both ends of the fine range | at least 60 | 67.302 | deg | ff_cold | 67.302 | 94.108 | met, extracted core |
| lower edge of the contiguous range that the bands cover together | at most 2.3 | 2.102 | GHz | ff_cold | 1.5539 | 2.102 | met, extracted core |
| upper edge of the contiguous range that the bands cover together | at least 2.7 | 2.907 | GHz | ss_hot | 2.907 | 3.9585 | met, extracted core |
| overlap of each adjacent band pair, as a share of the smaller fine range | at least 30 | 72.018 | % | ss_hot | 72.018 | 85.005 | met, extracted core |
| peak differential swing, the largest \ | outp - outn\ | of each stage, every band at mid control and bands 0 and 7 at the ends of the fine range (transistors, mismatch) | at least 300, at most 500 | 325.33 | mV | ss_cold sample 6 | 325.33 | 458.06 | met, extracted core |
| CML-to-CMOS buffer output duty cycle, every band at mid control and bands 0 and 7 at the ends of the fine range (mismatch) | at least 45, at most 55 | 47.599 | % | ss_cold sample 5 | 47.599 | 51.24 | met, extracted core |
| VCO frequency over divided frequency, every band at mid control and bands 0 and 7 at the ends of the fine range (mismatch) | at least 7.98, at most 8.02 | 7.9968 |  | ff_cold sample 1 | 7.9968 | 8.0024 | met, extracted core |
| supply power of the whole IP at the top of the fine range in band 0 | at most 11 | 10.268 | mW | tt | 10.268 | 10.268 | met, extracted core |
| frequency change per 100 mV of supply, band 3 at mid control | at most 1 | 0.25854 | %/100mV | tt | 0.25854 | 0.25854 | met, extracted core (stretch) |
| phase noise at 1 MHz offset, estimated from the stages' .noise | no limit | −90.29 | dBc/Hz | tt | -90.29 | -90.29 | printed, extracted core, estimate (stretch) |
| real-number model frequency against the transistors, every band at mid control and bands 0 and 7 at the ends of the fine range | at most 3 | 1.5131 | % | ss_cold | 0.72848 | 1.5131 | met, model |
| 2.5 GHz from the nearer end of the chosen band's fine range after the search | at least 10 | 35.117 | % | ss_cold | 35.117 | 48.005 | met, model with logic |
| failed checks of the self-checking search bench around the model | at most 0 | 0 |  | tt | 0 | 0 | met, logic |
| outputs still unknown after reset | at most 0 | 0 |  | tt | 0 | 0 | met, logic |
| worst setup slack of the routed search logic at the slow and fast corners with 5% derate | at least 0 | 0.2069 | ns | tt | 0.2069 | 0.2069 | met, routed logic |
| worst hold slack of the routed search logic at the slow and fast corners with 5% derate | at least 0 | 0.0525 | ns | tt | 0.0525 | 0.0525 | met, routed logic |
| detailed-route violations of the search logic | at most 0 | 0 |  | tt | 0 | 0 | met, routed logic |
| kick release after vbn has settled within 10%, from enable and after 20 ns low, band 7 at the bottom of the fine range | at least 5 | 12.133 | ns | ss_cold | 12.133 | 28.117 | met, extracted core |
| ring stage toggles while the kick holds the ring, from enable and after 20 ns low, band 7 at the bottom of the fine range | at most 0 | 0 |  | tt | 0 | 0 | met, extracted core |
| supply current with en low, leakage only | at most 25 | 17.295 | uA | ff_hot | 0.0010309 | 17.295 | met, extracted core |

The PEARL datasheet gives the swing's analysis, the figures per corner, the window and Kvco of every band, the
tuning curves, start-up and the search, the model, the phase noise before and after the change, the layout and
the schematic against the extracted core. The crossing corners and a 30-sample mismatch run are recorded in
doc/crossings.md and doc/mismatch.md: no row that binds at every
corner is missed at the ten crossings (`make crossings` of 2026-12-26, swing without mismatch 334.9 mV or more),
and with 30 samples at each corner (`make mc` of 2026-12-26, extracted core) the swing stays within 322.4 to
460.0 mV and the duty cycle within 47.40 to 52.86%; 9 of the 30 samples at ss_hot timed out and are named there.

## Use

Run the main job, the whole IP from enable in band 3 at mid control at the typical corner:

    make sim BENCH=vco CORNER=tt

Draw the ring core into build/layout/pearl_core.gds:

    make layout

Run the model bench at one corner (block runs, fit, model against the transistors and the search in Icarus),
or regenerate the committed parameter files of the model at all five corners:

    make sim BENCH=model CORNER=tt
    make model-params JOBS=5

Run the search logic's bench and reset test in Icarus, or take pearl_search through the OpenROAD flow:

    make logic
    make flow

Run the project's tests, the project's own layout rules on the core and the whole sign-off of every
configuration in signoff/, as CI does:

    make test

Run the benches at the crossing corners, or the swing bench with 30 mismatch seeds at the five corners. Both take
long, stay outside CI and rewrite doc/crossings.md and doc/mismatch.md (JOBS sets the cores). The crossing run
takes every bench that holds a row at corners, the swing bench without mismatch, and its model bench runs six
ngspice processes of its own at each corner:

    make crossings JOBS=8
    make mc JOBS=8

## Ports

| Port | Direction | Meaning |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| en | in | high, once vdd has settled, starts bias, replica loop and ring; low draws no static current |
| vctrl | in | fine control at the load PMOS gates; vtune = vdd − vctrl, window 0.65 to 0.87 V, mid 0.76 V; outputs specified inside the window only |
| b0, b1, b2 | in | coarse band, code 0 is the fastest |
| clk_out | out | buffered VCO clock, CMOS |
| div_out | out | clk_out divided by 8, CMOS |

## Tools

The project needs ngspice, xschem, Icarus Verilog, Yosys and OpenROAD with OpenROAD-flow-scripts (in
$FLOW_HOME, default /opt/orfs/flow), KLayout with its Python module (for /usr/bin/python3 and for $PYTHON_EXE,
default /opt/eda/bin/python3), the IHP SG13G2 PDK under $PDK_ROOT (default /opt/pdk), GNU make, Python 3 with
numpy, pytest and matplotlib, and `signoff`, the sign-off command that judges the benches against the
specification's limits. `.ci/run` installs the Debian packages that are missing, prints signoff/pending, runs
the main command `make sim BENCH=vco CORNER=tt` and then `make test`. Only a verdict of SIGNOFF PASS is signed
off. SIGNOFF OPEN means that every failure is on the list in signoff/pending, which CI prints.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf cells, and the generator of the regular bank beside it |
| spice/ | stage, ring core, replica, ring, divider and whole IP |
| benches/ | ngspice testbenches, the scripts that measure their waveforms, the bench windows (fine-control points, start and length of the measuring windows), the crossing-corner and design-run configurations |
| rtl/ | pearl_search, the band search |
| model/ | pearl_vco_model, the real-number model, and its generated parameter files of each corner |
| tb/ | SystemVerilog testbenches of the model and the search |
| flow/ | OpenROAD-flow-scripts configuration, constraints and the flow script of pearl_search |
| layout/ | the KLayout script of the ring core and the script that draws its picture |
| tools/ | waveform, phase-noise and model-fit measurements, the reader of the bench windows, the own layout rules, the crossing and mismatch summaries, the datasheet plots |
| signoff/ | sign-off configuration, the copy of the locked limits, the pending list |
| tests/ | tests of the scripts and generators, test cases, planted faults |
| doc/ | datasheet, design review, design failures |
