Logic cell propagation delay into 20 fF, both edges

* One ideal pulse source of this bench drives every cell with 20 ps edges, rising at 1 ns and
* falling at 21 ns. Each output carries a cap_cmim of 3.6 um by 3.6 um to ground, 20.0 fF at
* cap_typ and 27 C. A two-input gate has one copy with a switching and b at its non-controlling
* level, and one the other way round.
Vsupply vdd 0 {vdd}
Vin in 0 pulse(0 {vdd} 1n 20p 20p 20n 60n)

* inverters
Xinverter_x1 in y_inverter_x1 vdd 0 inverter_x1
Xinverter_x4 in y_inverter_x4 vdd 0 inverter_x4
XCinverter_x1 y_inverter_x1 0 cap_cmim w=3.6u l=3.6u m=1
XCinverter_x4 y_inverter_x4 0 cap_cmim w=3.6u l=3.6u m=1

* nand2, the other input high
Xnand2_x1_a in vdd y_nand2_x1_a vdd 0 nand2_x1
Xnand2_x1_b vdd in y_nand2_x1_b vdd 0 nand2_x1
Xnand2_x2_a in vdd y_nand2_x2_a vdd 0 nand2_x2
Xnand2_x2_b vdd in y_nand2_x2_b vdd 0 nand2_x2
XCnand2_x1_a y_nand2_x1_a 0 cap_cmim w=3.6u l=3.6u m=1
XCnand2_x1_b y_nand2_x1_b 0 cap_cmim w=3.6u l=3.6u m=1
XCnand2_x2_a y_nand2_x2_a 0 cap_cmim w=3.6u l=3.6u m=1
XCnand2_x2_b y_nand2_x2_b 0 cap_cmim w=3.6u l=3.6u m=1

* nor2, the other input low
Xnor2_x1_a in 0 y_nor2_x1_a vdd 0 nor2_x1
Xnor2_x1_b 0 in y_nor2_x1_b vdd 0 nor2_x1
Xnor2_x2_a in 0 y_nor2_x2_a vdd 0 nor2_x2
Xnor2_x2_b 0 in y_nor2_x2_b vdd 0 nor2_x2
XCnor2_x1_a y_nor2_x1_a 0 cap_cmim w=3.6u l=3.6u m=1
XCnor2_x1_b y_nor2_x1_b 0 cap_cmim w=3.6u l=3.6u m=1
XCnor2_x2_a y_nor2_x2_a 0 cap_cmim w=3.6u l=3.6u m=1
XCnor2_x2_b y_nor2_x2_b 0 cap_cmim w=3.6u l=3.6u m=1

* or2, the other input low
Xor2_x1_a in 0 y_or2_x1_a vdd 0 or2_x1
Xor2_x1_b 0 in y_or2_x1_b vdd 0 or2_x1
Xor2_x2_a in 0 y_or2_x2_a vdd 0 or2_x2
Xor2_x2_b 0 in y_or2_x2_b vdd 0 or2_x2
XCor2_x1_a y_or2_x1_a 0 cap_cmim w=3.6u l=3.6u m=1
XCor2_x1_b y_or2_x1_b 0 cap_cmim w=3.6u l=3.6u m=1
XCor2_x2_a y_or2_x2_a 0 cap_cmim w=3.6u l=3.6u m=1
XCor2_x2_b y_or2_x2_b 0 cap_cmim w=3.6u l=3.6u m=1

* delay cells
Xdelay_s4 in y_delay_s4 vdd 0 delay_s4
Xdelay_s8 in y_delay_s8 vdd 0 delay_s8
XCdelay_s4 y_delay_s4 0 cap_cmim w=3.6u l=3.6u m=1
XCdelay_s8 y_delay_s8 0 cap_cmim w=3.6u l=3.6u m=1

.control
set num_threads=1

* run both edges with steps of at most 5 ps
tran 1p 41n 0 5p
let half = v(vdd)[0] / 2

* inverting outputs: fall after the input rises, rise after it falls
meas tran fall_inverter_x1 trig v(in) val=$&half rise=1 targ v(y_inverter_x1) val=$&half fall=1
meas tran rise_inverter_x1 trig v(in) val=$&half fall=1 targ v(y_inverter_x1) val=$&half rise=1
meas tran fall_inverter_x4 trig v(in) val=$&half rise=1 targ v(y_inverter_x4) val=$&half fall=1
meas tran rise_inverter_x4 trig v(in) val=$&half fall=1 targ v(y_inverter_x4) val=$&half rise=1
meas tran fall_nand2_x1_a trig v(in) val=$&half rise=1 targ v(y_nand2_x1_a) val=$&half fall=1
meas tran rise_nand2_x1_a trig v(in) val=$&half fall=1 targ v(y_nand2_x1_a) val=$&half rise=1
meas tran fall_nand2_x1_b trig v(in) val=$&half rise=1 targ v(y_nand2_x1_b) val=$&half fall=1
meas tran rise_nand2_x1_b trig v(in) val=$&half fall=1 targ v(y_nand2_x1_b) val=$&half rise=1
meas tran fall_nand2_x2_a trig v(in) val=$&half rise=1 targ v(y_nand2_x2_a) val=$&half fall=1
meas tran rise_nand2_x2_a trig v(in) val=$&half fall=1 targ v(y_nand2_x2_a) val=$&half rise=1
meas tran fall_nand2_x2_b trig v(in) val=$&half rise=1 targ v(y_nand2_x2_b) val=$&half fall=1
meas tran rise_nand2_x2_b trig v(in) val=$&half fall=1 targ v(y_nand2_x2_b) val=$&half rise=1
meas tran fall_nor2_x1_a trig v(in) val=$&half rise=1 targ v(y_nor2_x1_a) val=$&half fall=1
meas tran rise_nor2_x1_a trig v(in) val=$&half fall=1 targ v(y_nor2_x1_a) val=$&half rise=1
meas tran fall_nor2_x1_b trig v(in) val=$&half rise=1 targ v(y_nor2_x1_b) val=$&half fall=1
meas tran rise_nor2_x1_b trig v(in) val=$&half fall=1 targ v(y_nor2_x1_b) val=$&half rise=1
meas tran fall_nor2_x2_a trig v(in) val=$&half rise=1 targ v(y_nor2_x2_a) val=$&half fall=1
meas tran rise_nor2_x2_a trig v(in) val=$&half fall=1 targ v(y_nor2_x2_a) val=$&half rise=1
meas tran fall_nor2_x2_b trig v(in) val=$&half rise=1 targ v(y_nor2_x2_b) val=$&half fall=1
meas tran rise_nor2_x2_b trig v(in) val=$&half fall=1 targ v(y_nor2_x2_b) val=$&half rise=1

* non-inverting outputs: rise after the input rises
meas tran rise_or2_x1_a trig v(in) val=$&half rise=1 targ v(y_or2_x1_a) val=$&half rise=1
meas tran fall_or2_x1_a trig v(in) val=$&half fall=1 targ v(y_or2_x1_a) val=$&half fall=1
meas tran rise_or2_x1_b trig v(in) val=$&half rise=1 targ v(y_or2_x1_b) val=$&half rise=1
meas tran fall_or2_x1_b trig v(in) val=$&half fall=1 targ v(y_or2_x1_b) val=$&half fall=1
meas tran rise_or2_x2_a trig v(in) val=$&half rise=1 targ v(y_or2_x2_a) val=$&half rise=1
meas tran fall_or2_x2_a trig v(in) val=$&half fall=1 targ v(y_or2_x2_a) val=$&half fall=1
meas tran rise_or2_x2_b trig v(in) val=$&half rise=1 targ v(y_or2_x2_b) val=$&half rise=1
meas tran fall_or2_x2_b trig v(in) val=$&half fall=1 targ v(y_or2_x2_b) val=$&half fall=1
meas tran rise_delay_s4 trig v(in) val=$&half rise=1 targ v(y_delay_s4) val=$&half rise=1
meas tran fall_delay_s4 trig v(in) val=$&half fall=1 targ v(y_delay_s4) val=$&half fall=1
meas tran rise_delay_s8 trig v(in) val=$&half rise=1 targ v(y_delay_s8) val=$&half rise=1
meas tran fall_delay_s8 trig v(in) val=$&half fall=1 targ v(y_delay_s8) val=$&half fall=1

* take the larger edge of each cell, over both inputs of a gate
compose edges_inverter_x1 values $&fall_inverter_x1 $&rise_inverter_x1
compose edges_inverter_x4 values $&fall_inverter_x4 $&rise_inverter_x4
compose edges_nand2_x1 values $&fall_nand2_x1_a $&rise_nand2_x1_a $&fall_nand2_x1_b $&rise_nand2_x1_b
compose edges_nand2_x2 values $&fall_nand2_x2_a $&rise_nand2_x2_a $&fall_nand2_x2_b $&rise_nand2_x2_b
compose edges_nor2_x1 values $&fall_nor2_x1_a $&rise_nor2_x1_a $&fall_nor2_x1_b $&rise_nor2_x1_b
compose edges_nor2_x2 values $&fall_nor2_x2_a $&rise_nor2_x2_a $&fall_nor2_x2_b $&rise_nor2_x2_b
compose edges_or2_x1 values $&rise_or2_x1_a $&fall_or2_x1_a $&rise_or2_x1_b $&fall_or2_x1_b
compose edges_or2_x2 values $&rise_or2_x2_a $&fall_or2_x2_a $&rise_or2_x2_b $&fall_or2_x2_b
compose edges_delay_s4 values $&rise_delay_s4 $&fall_delay_s4
compose edges_delay_s8 values $&rise_delay_s8 $&fall_delay_s8

let tpd_inverter_x1 = vecmax(edges_inverter_x1) * 1e12
let tpd_inverter_x4 = vecmax(edges_inverter_x4) * 1e12
let tpd_nand2_x1 = vecmax(edges_nand2_x1) * 1e12
let tpd_nand2_x2 = vecmax(edges_nand2_x2) * 1e12
let tpd_nor2_x1 = vecmax(edges_nor2_x1) * 1e12
let tpd_nor2_x2 = vecmax(edges_nor2_x2) * 1e12
let tpd_or2_x1 = vecmax(edges_or2_x1) * 1e12
let tpd_or2_x2 = vecmax(edges_or2_x2) * 1e12
let tpd_delay_s4 = vecmax(edges_delay_s4) * 1e9
let tpd_delay_s8 = vecmax(edges_delay_s8) * 1e9

echo "tpd_inverter_x1_ps = $&tpd_inverter_x1"
echo "tpd_inverter_x4_ps = $&tpd_inverter_x4"
echo "tpd_nand2_x1_ps = $&tpd_nand2_x1"
echo "tpd_nand2_x2_ps = $&tpd_nand2_x2"
echo "tpd_nor2_x1_ps = $&tpd_nor2_x1"
echo "tpd_nor2_x2_ps = $&tpd_nor2_x2"
echo "tpd_or2_x1_ps = $&tpd_or2_x1"
echo "tpd_or2_x2_ps = $&tpd_or2_x2"
echo "tpd_delay_s4_ns = $&tpd_delay_s4"
echo "tpd_delay_s8_ns = $&tpd_delay_s8"
.endc

.end
