Pedestal runner probe at both ends of the range
* An analysis bench with ideal sources: the pedestal of a level is 20 mV plus 1.5 mV for each volt,
* 20.375 mV at 0.25 V and 24.575 mV at 3.05 V, a spread of 4.2 mV
v0p25 l0p25 0 0.25
r0p25 l0p25 0 1k
v3p05 l3p05 0 3.05
r3p05 l3p05 0 1k
.control
set num_threads=1
op
let pedestal_0p25_mv = 20 + 1.5 * v(l0p25)
let pedestal_3p05_mv = 20 + 1.5 * v(l3p05)
let settle_mv = 0.01
print pedestal_0p25_mv pedestal_3p05_mv
print settle_mv
.endc
.end
