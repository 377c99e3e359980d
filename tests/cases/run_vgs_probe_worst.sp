Gate drive runner probe at the worst level only: one nmos, its gate held 3 V above its source
* An analysis bench with ideal sources; the cell probe comes from the netlist file
vdd vdd 0 3.0
vb b 0 1.65
vgb gb b 3.0
xb vdd gb b probe
.control
set num_threads=1
op
let levels = 1
let vgs_min_v = v(gb) - v(b)
print levels vgs_min_v
.endc
.end
