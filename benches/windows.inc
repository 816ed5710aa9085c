* The decks include these values and the post scripts read them through tools/windows.py, so each is set here
* once. A line is a comment, a .param that sets names to plain numbers or to expressions in braces over the names
* above them, or a .csparam that hands a .param of the same name to the control sections.

* FINE-CONTROL WINDOW
* vtune = vdd - vctrl, in V. The swing slots below follow from the frequencies at these points.
.param vtune_bottom = 0.65 vtune_mid = 0.76 vtune_top = 0.87

* START OF THE MEASURING WINDOWS
* The whole IP holds its full swing 44 ns after the enable at 2 ns at the slowest corner (startup bench, ss_hot).
* Waveforms are written from record, the benches that step the band open their first slot there, and the
* benches at one setting measure from steady. The core bench, the ring core alone, measures from core_steady.
.param record = 53n
.param steady = {record + 5n}
.param core_steady = 40n

* FREQUENCY SLOTS
* The bands and model benches step the band every frequency_slot and count the ring from frequency_settle
* after each step.
.param frequency_slot = 6n
.param frequency_settle = 2n

* SWING SLOTS
* The swing bench steps the codes 0 to 7 at mid control in one run, and band 0 then band 7 at the bottom and
* at the top of the window in two more. A slot holds the settling after its step (the start-up, in the first
* slot of a run) and three whole divided periods, which take four rising edges of div_out wherever the first
* one falls: slot = swing_settle + 1.1 x 4 x 8 / f, rounded up to 0.5 ns. f is the setting's frequency at
* the slower of ss_hot and ss_cold, which is ss_hot at every setting today, and 1.1 is the margin for mismatch
* and for the crossing corners, which all run faster. To derive the slots again, run
* `signoff sim signoff/pearl.toml bands --corner ss_hot,ss_cold` and take f from the bands.table of each corner
* (band, vtune, GHz).
*
*   band   f at bottom, mid, top (GHz)   slot at bottom, mid, top (ns)
*   0      2.268  2.473  2.804           17.5  16    14.5
*   1             2.342                        17
*   2             2.220                        17.5
*   3             2.111                        18.5
*   4             2.012                        19
*   5             1.912                        20
*   6             1.825                        21
*   7      1.589  1.744  2.008           24    22    19.5
.param swing_settle = 1.5n
.param swing_mid0 = 16n
.param swing_mid1 = 17n
.param swing_mid2 = 17.5n
.param swing_mid3 = 18.5n
.param swing_mid4 = 19n
.param swing_mid5 = 20n
.param swing_mid6 = 21n
.param swing_mid7 = 22n
.param swing_bottom0 = 17.5n
.param swing_bottom7 = 24n
.param swing_top0 = 14.5n
.param swing_top7 = 19.5n

* CONTROL SECTIONS
.csparam vtune_bottom = {vtune_bottom}
.csparam vtune_mid = {vtune_mid}
.csparam vtune_top = {vtune_top}
.csparam record = {record}
.csparam steady = {steady}
