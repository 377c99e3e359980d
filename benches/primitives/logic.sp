Logic cell function and output levels over every input vector

* Both inputs come from ideal controlled sources of this bench, which a nested sweep sets to
* 10 % and 90 % of vdd, as far from the rails as a driving gate may leave them.
* Every cell sees the same two inputs, a on the sweep's inner source and b on the outer one.
* Each output drives a bench resistor to vdd/2 that draws 1 uA at either rail, so a level is
* the drop across the conducting devices at that current.
Vsupply vdd 0 {vdd}
Vmid mid 0 {vdd / 2}
Vsweep_a sweep_a 0 0
Vsweep_b sweep_b 0 0
Ea a 0 sweep_a 0 {vdd}
Eb b 0 sweep_b 0 {vdd}
.param load_ohm = {vdd / 2 * 1e6}

* inverters
Xinverter_x1 a y_inverter_x1 vdd 0 inverter_x1
Rload_inverter_x1 y_inverter_x1 mid {load_ohm}
Xinverter_x4 a y_inverter_x4 vdd 0 inverter_x4
Rload_inverter_x4 y_inverter_x4 mid {load_ohm}

* two-input gates
Xnand2_x1 a b y_nand2_x1 vdd 0 nand2_x1
Rload_nand2_x1 y_nand2_x1 mid {load_ohm}
Xnand2_x2 a b y_nand2_x2 vdd 0 nand2_x2
Rload_nand2_x2 y_nand2_x2 mid {load_ohm}
Xnor2_x1 a b y_nor2_x1 vdd 0 nor2_x1
Rload_nor2_x1 y_nor2_x1 mid {load_ohm}
Xnor2_x2 a b y_nor2_x2 vdd 0 nor2_x2
Rload_nor2_x2 y_nor2_x2 mid {load_ohm}
Xor2_x1 a b y_or2_x1 vdd 0 or2_x1
Rload_or2_x1 y_or2_x1 mid {load_ohm}
Xor2_x2 a b y_or2_x2 vdd 0 or2_x2
Rload_or2_x2 y_or2_x2 mid {load_ohm}

* delay cells, non-inverting
Xdelay_s4 a y_delay_s4 vdd 0 delay_s4
Rload_delay_s4 y_delay_s4 mid {load_ohm}
Xdelay_s8 a y_delay_s8 vdd 0 delay_s8
Rload_delay_s8 y_delay_s8 mid {load_ohm}

.control
set num_threads=1

* sweep the four vectors
dc Vsweep_a 0.1 0.9 0.8 Vsweep_b 0.1 0.9 0.8

* read each input as a logic level
let rail = v(vdd)
let high_a = v(a) gt rail / 2
let high_b = v(b) gt rail / 2

* ideal output of each function, in volts
let ideal_inverter = rail * (1 - high_a)
let ideal_nand2 = rail * (1 - high_a * high_b)
let ideal_nor2 = rail * (1 - high_a) * (1 - high_b)
let ideal_or2 = rail * (1 - (1 - high_a) * (1 - high_b))
let ideal_delay = rail * high_a

* take the largest distance from the ideal rail, in % of vdd
let levels_inverter_x1 = vecmax(abs(v(y_inverter_x1) - ideal_inverter) / rail) * 100
let levels_inverter_x4 = vecmax(abs(v(y_inverter_x4) - ideal_inverter) / rail) * 100
let levels_nand2_x1 = vecmax(abs(v(y_nand2_x1) - ideal_nand2) / rail) * 100
let levels_nand2_x2 = vecmax(abs(v(y_nand2_x2) - ideal_nand2) / rail) * 100
let levels_nor2_x1 = vecmax(abs(v(y_nor2_x1) - ideal_nor2) / rail) * 100
let levels_nor2_x2 = vecmax(abs(v(y_nor2_x2) - ideal_nor2) / rail) * 100
let levels_or2_x1 = vecmax(abs(v(y_or2_x1) - ideal_or2) / rail) * 100
let levels_or2_x2 = vecmax(abs(v(y_or2_x2) - ideal_or2) / rail) * 100
let levels_delay_s4 = vecmax(abs(v(y_delay_s4) - ideal_delay) / rail) * 100
let levels_delay_s8 = vecmax(abs(v(y_delay_s8) - ideal_delay) / rail) * 100

echo "levels_inverter_x1_worst_pct = $&levels_inverter_x1"
echo "levels_inverter_x4_worst_pct = $&levels_inverter_x4"
echo "levels_nand2_x1_worst_pct = $&levels_nand2_x1"
echo "levels_nand2_x2_worst_pct = $&levels_nand2_x2"
echo "levels_nor2_x1_worst_pct = $&levels_nor2_x1"
echo "levels_nor2_x2_worst_pct = $&levels_nor2_x2"
echo "levels_or2_x1_worst_pct = $&levels_or2_x1"
echo "levels_or2_x2_worst_pct = $&levels_or2_x2"
echo "levels_delay_s4_worst_pct = $&levels_delay_s4"
echo "levels_delay_s8_worst_pct = $&levels_delay_s8"
.endc

.end
