.subckt pearl_div8 vdd clk div_out vss

* RIPPLE CHAIN
X1 vdd clk q1 vss pearl_tspc
X2 vdd q1 q2 vss pearl_tspc
X3 vdd q2 q3 vss pearl_tspc

* OUTPUT DRIVER
XM1 div_out q3 vdd vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
XM2 div_out q3 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1

.ends
