Mim array capacitance of each group

* Each group gets its own instance, driven at its top plate by a 1 V AC source
* over a DC bias of vdd/2, while every other plate and the dummy net sit at ground.
* The capacitance is the imaginary part of the current over omega, which a series
* wire resistance barely moves.
Vtop_2x2 top_2x2 0 dc {vdd/2} ac 1
Xc2x2 top_2x2 0 0 mim_array_2x2

Vtop_4x4_c1 top_4x4_c1 0 dc {vdd/2} ac 1
Xc4x4_c1 top_4x4_c1 0 0 0 0 mim_array_4x4

Vtop_4x4_c2 top_4x4_c2 0 dc {vdd/2} ac 1
Xc4x4_c2 0 0 top_4x4_c2 0 0 mim_array_4x4

.control
set num_threads=1

* run one AC point at 1 MHz
ac lin 1 1meg 1meg
let omega = 2 * pi * real(frequency)

* read each capacitance in fF
let c_2x2 = -imag(i(vtop_2x2)) / omega * 1e15
let c_4x4_c1 = -imag(i(vtop_4x4_c1)) / omega * 1e15
let c_4x4_c2 = -imag(i(vtop_4x4_c2)) / omega * 1e15

echo "cap_mim_array_2x2_c1_ff = $&c_2x2"
echo "cap_mim_array_4x4_c1_ff = $&c_4x4_c1"
echo "cap_mim_array_4x4_c2_ff = $&c_4x4_c2"
.endc

.end
