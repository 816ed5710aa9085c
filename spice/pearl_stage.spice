.subckt pearl_stage vdd outp outn inp inn vctrl vbn kick b0 b1 b2 vss
xpair outp outn inp inn vbn kick vss pearl_pair
xloadp vdd outp vctrl vss pearl_load
xloadn vdd outn vctrl vss pearl_load
xbankp outp b0 b1 b2 vss pearl_bank
xbankn outn b0 b1 b2 vss pearl_bank
.ends
