Hv switch on-resistance at VGS = vdd

* Every drain hangs off one swept offset through its own 0 V sense source, so one
* two-point sweep at -10 mV and +10 mV gives each switch's slope at the origin.
Voffset offset 0 0

* nmos: gate at vdd, source and bulk at 0
Vgate_n gate_n 0 {vdd}
Vsense_n2 offset drain_n2 0
Vsense_n8 offset drain_n8 0
Xn2 drain_n2 gate_n 0 0 hv_switch_n2
Xn8 drain_n8 gate_n 0 0 hv_switch_n8

* rated and long lengths
Vsense_n4_rated offset drain_n4_rated 0
Vsense_n2_long offset drain_n2_long 0
Xn4_rated drain_n4_rated gate_n 0 0 hv_switch_n4_rated
Xn2_long drain_n2_long gate_n 0 0 hv_switch_n2_long

* pmos: gate at 0, source and bulk at vdd
Vsource_p source_p 0 {vdd}
Eoffset_p drain_p source_p offset 0 1
Vsense_p2 drain_p drain_p2 0
Vsense_p8 drain_p drain_p8 0
Xp2 drain_p2 0 source_p source_p hv_switch_p2
Xp8 drain_p8 0 source_p source_p hv_switch_p8
Vsense_p4_rated drain_p drain_p4_rated 0
Xp4_rated drain_p4_rated 0 source_p source_p hv_switch_p4_rated

.control
set num_threads=1

* sweep the drain offset
dc Voffset -10m 10m 20m

* take each slope between the two points
let ron_n2 = 20m / (i(vsense_n2)[1] - i(vsense_n2)[0])
let ron_n8 = 20m / (i(vsense_n8)[1] - i(vsense_n8)[0])
let ron_p2 = 20m / (i(vsense_p2)[1] - i(vsense_p2)[0])
let ron_p8 = 20m / (i(vsense_p8)[1] - i(vsense_p8)[0])
let ron_n4_rated = 20m / (i(vsense_n4_rated)[1] - i(vsense_n4_rated)[0])
let ron_p4_rated = 20m / (i(vsense_p4_rated)[1] - i(vsense_p4_rated)[0])
let ron_n2_long = 20m / (i(vsense_n2_long)[1] - i(vsense_n2_long)[0])

echo "ron_hv_switch_n2_ohm = $&ron_n2"
echo "ron_hv_switch_n8_ohm = $&ron_n8"
echo "ron_hv_switch_p2_ohm = $&ron_p2"
echo "ron_hv_switch_p8_ohm = $&ron_p8"
echo "ron_hv_switch_n4_rated_ohm = $&ron_n4_rated"
echo "ron_hv_switch_p4_rated_ohm = $&ron_p4_rated"
echo "ron_hv_switch_n2_long_ohm = $&ron_n2_long"
.endc

.end
