Stress runner probe: one nmos behind 10 kOhm, its gate ramped to 3.7 V and back
* An analysis bench with ideal sources; the cell probe comes from the netlist file
vdd vdd 0 3.0
vg g 0 pwl(0 0 100p 0 200p 3.7 250p 3.7 350p 0 400p 0)
vb b 0 0
xdut vdd g b probe
.control
set num_threads=1
set filetype=ascii
save all
tran 1p 500p 0 1p
meas tran vg_peak_v max v(g)
write stress.raw all
.endc
.end
