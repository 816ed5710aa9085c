.subckt pearl_replica vdd vrep vctrl vbn vss
xhalf vdd vrep vctrl vbn vss pearl_half
.ends
