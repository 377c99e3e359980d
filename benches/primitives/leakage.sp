Logic cell leakage from vdd in each static input state

* Each instance has its own 0 V sense source from vdd, inputs tied to a rail and the output
* open. A state is named by its inputs, a0b1 for a low and b high.
Vsupply vdd 0 {vdd}

* inverter
Vsense_inverter_x1_a0 vdd vdd_inverter_x1_a0 0
Xinverter_x1_a0 0 y_inverter_x1_a0 vdd_inverter_x1_a0 0 inverter_x1
Vsense_inverter_x1_a1 vdd vdd_inverter_x1_a1 0
Xinverter_x1_a1 vdd y_inverter_x1_a1 vdd_inverter_x1_a1 0 inverter_x1
Vsense_inverter_x4_a0 vdd vdd_inverter_x4_a0 0
Xinverter_x4_a0 0 y_inverter_x4_a0 vdd_inverter_x4_a0 0 inverter_x4
Vsense_inverter_x4_a1 vdd vdd_inverter_x4_a1 0
Xinverter_x4_a1 vdd y_inverter_x4_a1 vdd_inverter_x4_a1 0 inverter_x4

* nand2
Vsense_nand2_x1_a0b0 vdd vdd_nand2_x1_a0b0 0
Xnand2_x1_a0b0 0 0 y_nand2_x1_a0b0 vdd_nand2_x1_a0b0 0 nand2_x1
Vsense_nand2_x1_a0b1 vdd vdd_nand2_x1_a0b1 0
Xnand2_x1_a0b1 0 vdd y_nand2_x1_a0b1 vdd_nand2_x1_a0b1 0 nand2_x1
Vsense_nand2_x1_a1b0 vdd vdd_nand2_x1_a1b0 0
Xnand2_x1_a1b0 vdd 0 y_nand2_x1_a1b0 vdd_nand2_x1_a1b0 0 nand2_x1
Vsense_nand2_x1_a1b1 vdd vdd_nand2_x1_a1b1 0
Xnand2_x1_a1b1 vdd vdd y_nand2_x1_a1b1 vdd_nand2_x1_a1b1 0 nand2_x1
Vsense_nand2_x2_a0b0 vdd vdd_nand2_x2_a0b0 0
Xnand2_x2_a0b0 0 0 y_nand2_x2_a0b0 vdd_nand2_x2_a0b0 0 nand2_x2
Vsense_nand2_x2_a0b1 vdd vdd_nand2_x2_a0b1 0
Xnand2_x2_a0b1 0 vdd y_nand2_x2_a0b1 vdd_nand2_x2_a0b1 0 nand2_x2
Vsense_nand2_x2_a1b0 vdd vdd_nand2_x2_a1b0 0
Xnand2_x2_a1b0 vdd 0 y_nand2_x2_a1b0 vdd_nand2_x2_a1b0 0 nand2_x2
Vsense_nand2_x2_a1b1 vdd vdd_nand2_x2_a1b1 0
Xnand2_x2_a1b1 vdd vdd y_nand2_x2_a1b1 vdd_nand2_x2_a1b1 0 nand2_x2

* nor2
Vsense_nor2_x1_a0b0 vdd vdd_nor2_x1_a0b0 0
Xnor2_x1_a0b0 0 0 y_nor2_x1_a0b0 vdd_nor2_x1_a0b0 0 nor2_x1
Vsense_nor2_x1_a0b1 vdd vdd_nor2_x1_a0b1 0
Xnor2_x1_a0b1 0 vdd y_nor2_x1_a0b1 vdd_nor2_x1_a0b1 0 nor2_x1
Vsense_nor2_x1_a1b0 vdd vdd_nor2_x1_a1b0 0
Xnor2_x1_a1b0 vdd 0 y_nor2_x1_a1b0 vdd_nor2_x1_a1b0 0 nor2_x1
Vsense_nor2_x1_a1b1 vdd vdd_nor2_x1_a1b1 0
Xnor2_x1_a1b1 vdd vdd y_nor2_x1_a1b1 vdd_nor2_x1_a1b1 0 nor2_x1
Vsense_nor2_x2_a0b0 vdd vdd_nor2_x2_a0b0 0
Xnor2_x2_a0b0 0 0 y_nor2_x2_a0b0 vdd_nor2_x2_a0b0 0 nor2_x2
Vsense_nor2_x2_a0b1 vdd vdd_nor2_x2_a0b1 0
Xnor2_x2_a0b1 0 vdd y_nor2_x2_a0b1 vdd_nor2_x2_a0b1 0 nor2_x2
Vsense_nor2_x2_a1b0 vdd vdd_nor2_x2_a1b0 0
Xnor2_x2_a1b0 vdd 0 y_nor2_x2_a1b0 vdd_nor2_x2_a1b0 0 nor2_x2
Vsense_nor2_x2_a1b1 vdd vdd_nor2_x2_a1b1 0
Xnor2_x2_a1b1 vdd vdd y_nor2_x2_a1b1 vdd_nor2_x2_a1b1 0 nor2_x2

* or2
Vsense_or2_x1_a0b0 vdd vdd_or2_x1_a0b0 0
Xor2_x1_a0b0 0 0 y_or2_x1_a0b0 vdd_or2_x1_a0b0 0 or2_x1
Vsense_or2_x1_a0b1 vdd vdd_or2_x1_a0b1 0
Xor2_x1_a0b1 0 vdd y_or2_x1_a0b1 vdd_or2_x1_a0b1 0 or2_x1
Vsense_or2_x1_a1b0 vdd vdd_or2_x1_a1b0 0
Xor2_x1_a1b0 vdd 0 y_or2_x1_a1b0 vdd_or2_x1_a1b0 0 or2_x1
Vsense_or2_x1_a1b1 vdd vdd_or2_x1_a1b1 0
Xor2_x1_a1b1 vdd vdd y_or2_x1_a1b1 vdd_or2_x1_a1b1 0 or2_x1
Vsense_or2_x2_a0b0 vdd vdd_or2_x2_a0b0 0
Xor2_x2_a0b0 0 0 y_or2_x2_a0b0 vdd_or2_x2_a0b0 0 or2_x2
Vsense_or2_x2_a0b1 vdd vdd_or2_x2_a0b1 0
Xor2_x2_a0b1 0 vdd y_or2_x2_a0b1 vdd_or2_x2_a0b1 0 or2_x2
Vsense_or2_x2_a1b0 vdd vdd_or2_x2_a1b0 0
Xor2_x2_a1b0 vdd 0 y_or2_x2_a1b0 vdd_or2_x2_a1b0 0 or2_x2
Vsense_or2_x2_a1b1 vdd vdd_or2_x2_a1b1 0
Xor2_x2_a1b1 vdd vdd y_or2_x2_a1b1 vdd_or2_x2_a1b1 0 or2_x2

* delay
Vsense_delay_s4_a0 vdd vdd_delay_s4_a0 0
Xdelay_s4_a0 0 y_delay_s4_a0 vdd_delay_s4_a0 0 delay_s4
Vsense_delay_s4_a1 vdd vdd_delay_s4_a1 0
Xdelay_s4_a1 vdd y_delay_s4_a1 vdd_delay_s4_a1 0 delay_s4
Vsense_delay_s8_a0 vdd vdd_delay_s8_a0 0
Xdelay_s8_a0 0 y_delay_s8_a0 vdd_delay_s8_a0 0 delay_s8
Vsense_delay_s8_a1 vdd vdd_delay_s8_a1 0
Xdelay_s8_a1 vdd y_delay_s8_a1 vdd_delay_s8_a1 0 delay_s8

.control
set num_threads=1

* solve the operating point
op

* take each supply current in pA
let leak_inverter_x1_a0 = i(vsense_inverter_x1_a0) * 1e12
let leak_inverter_x1_a1 = i(vsense_inverter_x1_a1) * 1e12
let leak_inverter_x4_a0 = i(vsense_inverter_x4_a0) * 1e12
let leak_inverter_x4_a1 = i(vsense_inverter_x4_a1) * 1e12
let leak_nand2_x1_a0b0 = i(vsense_nand2_x1_a0b0) * 1e12
let leak_nand2_x1_a0b1 = i(vsense_nand2_x1_a0b1) * 1e12
let leak_nand2_x1_a1b0 = i(vsense_nand2_x1_a1b0) * 1e12
let leak_nand2_x1_a1b1 = i(vsense_nand2_x1_a1b1) * 1e12
let leak_nand2_x2_a0b0 = i(vsense_nand2_x2_a0b0) * 1e12
let leak_nand2_x2_a0b1 = i(vsense_nand2_x2_a0b1) * 1e12
let leak_nand2_x2_a1b0 = i(vsense_nand2_x2_a1b0) * 1e12
let leak_nand2_x2_a1b1 = i(vsense_nand2_x2_a1b1) * 1e12
let leak_nor2_x1_a0b0 = i(vsense_nor2_x1_a0b0) * 1e12
let leak_nor2_x1_a0b1 = i(vsense_nor2_x1_a0b1) * 1e12
let leak_nor2_x1_a1b0 = i(vsense_nor2_x1_a1b0) * 1e12
let leak_nor2_x1_a1b1 = i(vsense_nor2_x1_a1b1) * 1e12
let leak_nor2_x2_a0b0 = i(vsense_nor2_x2_a0b0) * 1e12
let leak_nor2_x2_a0b1 = i(vsense_nor2_x2_a0b1) * 1e12
let leak_nor2_x2_a1b0 = i(vsense_nor2_x2_a1b0) * 1e12
let leak_nor2_x2_a1b1 = i(vsense_nor2_x2_a1b1) * 1e12
let leak_or2_x1_a0b0 = i(vsense_or2_x1_a0b0) * 1e12
let leak_or2_x1_a0b1 = i(vsense_or2_x1_a0b1) * 1e12
let leak_or2_x1_a1b0 = i(vsense_or2_x1_a1b0) * 1e12
let leak_or2_x1_a1b1 = i(vsense_or2_x1_a1b1) * 1e12
let leak_or2_x2_a0b0 = i(vsense_or2_x2_a0b0) * 1e12
let leak_or2_x2_a0b1 = i(vsense_or2_x2_a0b1) * 1e12
let leak_or2_x2_a1b0 = i(vsense_or2_x2_a1b0) * 1e12
let leak_or2_x2_a1b1 = i(vsense_or2_x2_a1b1) * 1e12
let leak_delay_s4_a0 = i(vsense_delay_s4_a0) * 1e12
let leak_delay_s4_a1 = i(vsense_delay_s4_a1) * 1e12
let leak_delay_s8_a0 = i(vsense_delay_s8_a0) * 1e12
let leak_delay_s8_a1 = i(vsense_delay_s8_a1) * 1e12

echo "leak_inverter_x1_a0_pa = $&leak_inverter_x1_a0"
echo "leak_inverter_x1_a1_pa = $&leak_inverter_x1_a1"
echo "leak_inverter_x4_a0_pa = $&leak_inverter_x4_a0"
echo "leak_inverter_x4_a1_pa = $&leak_inverter_x4_a1"
echo "leak_nand2_x1_a0b0_pa = $&leak_nand2_x1_a0b0"
echo "leak_nand2_x1_a0b1_pa = $&leak_nand2_x1_a0b1"
echo "leak_nand2_x1_a1b0_pa = $&leak_nand2_x1_a1b0"
echo "leak_nand2_x1_a1b1_pa = $&leak_nand2_x1_a1b1"
echo "leak_nand2_x2_a0b0_pa = $&leak_nand2_x2_a0b0"
echo "leak_nand2_x2_a0b1_pa = $&leak_nand2_x2_a0b1"
echo "leak_nand2_x2_a1b0_pa = $&leak_nand2_x2_a1b0"
echo "leak_nand2_x2_a1b1_pa = $&leak_nand2_x2_a1b1"
echo "leak_nor2_x1_a0b0_pa = $&leak_nor2_x1_a0b0"
echo "leak_nor2_x1_a0b1_pa = $&leak_nor2_x1_a0b1"
echo "leak_nor2_x1_a1b0_pa = $&leak_nor2_x1_a1b0"
echo "leak_nor2_x1_a1b1_pa = $&leak_nor2_x1_a1b1"
echo "leak_nor2_x2_a0b0_pa = $&leak_nor2_x2_a0b0"
echo "leak_nor2_x2_a0b1_pa = $&leak_nor2_x2_a0b1"
echo "leak_nor2_x2_a1b0_pa = $&leak_nor2_x2_a1b0"
echo "leak_nor2_x2_a1b1_pa = $&leak_nor2_x2_a1b1"
echo "leak_or2_x1_a0b0_pa = $&leak_or2_x1_a0b0"
echo "leak_or2_x1_a0b1_pa = $&leak_or2_x1_a0b1"
echo "leak_or2_x1_a1b0_pa = $&leak_or2_x1_a1b0"
echo "leak_or2_x1_a1b1_pa = $&leak_or2_x1_a1b1"
echo "leak_or2_x2_a0b0_pa = $&leak_or2_x2_a0b0"
echo "leak_or2_x2_a0b1_pa = $&leak_or2_x2_a0b1"
echo "leak_or2_x2_a1b0_pa = $&leak_or2_x2_a1b0"
echo "leak_or2_x2_a1b1_pa = $&leak_or2_x2_a1b1"
echo "leak_delay_s4_a0_pa = $&leak_delay_s4_a0"
echo "leak_delay_s4_a1_pa = $&leak_delay_s4_a1"
echo "leak_delay_s8_a0_pa = $&leak_delay_s8_a0"
echo "leak_delay_s8_a1_pa = $&leak_delay_s8_a1"
.endc

.end
