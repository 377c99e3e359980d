Gate drive runner probe at two levels: one nmos per level, its gate held 3 V above its source
* An analysis bench with ideal sources; the cell probe comes from the netlist file
vdd vdd 0 3.0
va a 0 0.25
vb b 0 1.65
vga ga a 3.0
vgb gb b 3.0
xa vdd ga a probe
xb vdd gb b probe
.control
set num_threads=1
op
let levels = 2
let drive_a = v(ga) - v(a)
let drive_b = v(gb) - v(b)
let vgs_min_v = drive_a
if drive_b < vgs_min_v
  let vgs_min_v = drive_b
end
print levels vgs_min_v
.endc
.end
