* The decks include these values and the post scripts read them through tools/windows.py, so each is set here
* once. A line is a comment, a .param that sets names to plain numbers or to expressions in braces over the names
* above them, or a .csparam that hands a .param of the same name to the control sections.

* FINE-CONTROL WINDOW
* vtune = vdd - vctrl, in V. The swing slots below follow from the frequencies at these points.
.param vtune_bottom = 0.65 vtune_mid = 0.76 vtune_top = 0.87

* START OF THE MEASURING WINDOWS
* The whole IP holds its full swing 45.4 ns after the enable at 2 ns at the slowest corner (startup bench, ss_hot).
* The runs from enable write waveforms from record, the model bench opens its first slot there, and the vco
* bench measures from steady. The core bench, the ring core alone, measures from core_steady.
.param record = 53n
.param steady = {record + 5n}
.param core_steady = 40n

* The benches of steady-state figures (swing, bands, power, pushing, pn, tails) start running instead, with
* running = 1 in the harness, and write and measure from running_record. At ss_hot and ff_cold the ring, its
* loop, the buffer and the divider settle within 15 ns of such a start, the duty cycle last, and running_record
* adds 10 ns of margin. Bands 0 to 3 still differ from the runs from enable by up to 0.06% in frequency and 0.5%
* in swing, at starts of 15 to 25 ns alike: the open switches of the banks leave floating nodes, which keep the
* history of the start for longer than a run lasts. The pushing and pn figures follow the slow drift of
* frequency that these nodes bring, and move as much in the runs from enable when their window starts 10 ns
* later. The pn bench charges its first impulse 8 ns after running_record, so that its phase fit has crossings
* before it.
.param running_record = 25n
.param isf_first = {running_record + 8n}

* FREQUENCY SLOTS
* The bands and model benches step the band every frequency_slot and count the ring from frequency_settle
* after each step.
.param frequency_slot = 6n
.param frequency_settle = 2n

* SWING SLOTS
* The swing bench steps the codes 0 to 7 at mid control in one run, and band 0 then band 7 at the bottom and at
* the top of the window in two more. A slot holds the settling after its step and two whole divided periods,
* which take three rising edges of div_out wherever the first one falls: slot = swing_settle + 1.1 x 3 x 8 / f,
* rounded up to 0.5 ns. f is the setting's frequency at the slower of ss_hot and ss_cold, which is ss_hot at
* every setting today, and 1.1 is the margin for mismatch and for the crossing corners, which all run faster.
* The first slot of a run opens at running_record, where the running start has settled, and needs no more than
* the others. At the ends the step from band 0 to band 7 lowers the frequency by a third, and the divider's
* first output edge after it comes up to 120 ps early (ss_cold, one mismatch sample), so band 7's slot there
* opens after swing_settle_step, one divided period at the slowest band-7 frequency with 10% margin plus
* swing_settle: slot = swing_settle_step + 1.1 x 3 x 8 / f. To derive the slots again, run
* `signoff sim signoff/pearl.toml bands --corner ss_hot,ss_cold` and take f from the bands.table of each corner
* (band, vtune, GHz).
*
*   band   f at bottom, mid, top (GHz)   slot at bottom, mid, top (ns)
*   0      2.362  2.576  2.908           13    12    11
*   1             2.419                        12.5
*   2             2.273                        13.5
*   3             2.141                        14
*   4             2.020                        15
*   5             1.903                        15.5
*   6             1.801                        16.5
*   7      1.554  1.706  1.957           24.5  17    21
.param swing_settle = 1.5n
.param swing_settle_step = 7.5n
.param swing_mid0 = 12n
.param swing_mid1 = 12.5n
.param swing_mid2 = 13.5n
.param swing_mid3 = 14n
.param swing_mid4 = 15n
.param swing_mid5 = 15.5n
.param swing_mid6 = 16.5n
.param swing_mid7 = 17n
.param swing_bottom0 = 13n
.param swing_bottom7 = 24.5n
.param swing_top0 = 11n
.param swing_top7 = 21n

* CONTROL SECTIONS
.csparam vtune_bottom = {vtune_bottom}
.csparam vtune_mid = {vtune_mid}
.csparam vtune_top = {vtune_top}
.csparam record = {record}
.csparam steady = {steady}
.csparam running_record = {running_record}
