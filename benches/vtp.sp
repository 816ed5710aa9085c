PEARL load PMOS threshold by constant current

* The threshold is read where the drain current reaches 100 nA times W/L at 50 mV drain-source.
vsupply vdd 0 {vdd}
vdrain vdd drain 0.05
vgate vdd gate 0
xload drain gate vdd vdd sg13_lv_pmos w=18u l=0.3u ng=4 m=1

.control
set num_threads=1
dc vgate 0 1 1m
let current = -i(vdrain)
let found = -1
meas dc found when current=6u
if found <= 0
  echo "vtp: no crossing"
  quit 1
end
echo "vtp_v = $&found"
.endc
.end
