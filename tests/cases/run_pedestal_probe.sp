Pedestal runner probe at nine levels: a V-shaped pedestal curve from the input levels
* An analysis bench with ideal sources: the pedestal of a level is 20 mV plus 2 mV for each volt
* from 1.65 V, so the spread is 2.8 mV and the curve lies 0.7 mV x 20/9 = 1.5556 mV below its
* straight line at 1.65 V
v0p25 l0p25 0 0.25
r0p25 l0p25 0 1k
v0p60 l0p60 0 0.60
r0p60 l0p60 0 1k
v0p95 l0p95 0 0.95
r0p95 l0p95 0 1k
v1p30 l1p30 0 1.30
r1p30 l1p30 0 1k
v1p65 l1p65 0 1.65
r1p65 l1p65 0 1k
v2p00 l2p00 0 2.00
r2p00 l2p00 0 1k
v2p35 l2p35 0 2.35
r2p35 l2p35 0 1k
v2p70 l2p70 0 2.70
r2p70 l2p70 0 1k
v3p05 l3p05 0 3.05
r3p05 l3p05 0 1k
.control
set num_threads=1
op
let pedestal_0p25_mv = 20 + 2 * abs(v(l0p25) - 1.65)
let pedestal_0p60_mv = 20 + 2 * abs(v(l0p60) - 1.65)
let pedestal_0p95_mv = 20 + 2 * abs(v(l0p95) - 1.65)
let pedestal_1p30_mv = 20 + 2 * abs(v(l1p30) - 1.65)
let pedestal_1p65_mv = 20 + 2 * abs(v(l1p65) - 1.65)
let pedestal_2p00_mv = 20 + 2 * abs(v(l2p00) - 1.65)
let pedestal_2p35_mv = 20 + 2 * abs(v(l2p35) - 1.65)
let pedestal_2p70_mv = 20 + 2 * abs(v(l2p70) - 1.65)
let pedestal_3p05_mv = 20 + 2 * abs(v(l3p05) - 1.65)
let settle_mv = 0.01
print pedestal_0p25_mv pedestal_0p60_mv pedestal_0p95_mv pedestal_1p30_mv pedestal_1p65_mv
print pedestal_2p00_mv pedestal_2p35_mv pedestal_2p70_mv pedestal_3p05_mv
print settle_mv
.endc
.end
