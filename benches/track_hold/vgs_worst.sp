Track-and-hold gate drive at the worst DC input level, for mismatch samples

* Analysis bench: the supply, clock, enable and input are ideal sources, the input at 3.05 V
* through 50 Ohm, where benches/track_hold/vgs.sp finds the least gate drive at every corner.
* The clock is high (hold) for the first 50 ns and then runs at 10 MHz, so the third track ends
* at 300 ns. benches/track_hold/run_vgs.py runs this deck for each mismatch sample.
Vsupply vdd 0 {vdd}
Ven en 0 {vdd}
Vclk clk 0 pulse({vdd} 0 50n 0.1n 0.1n 49.9n 100n)
Vsrc_3p05 src_3p05 0 3.05
Rsrc_3p05 src_3p05 vin_3p05 50
Xdut_3p05 vin_3p05 vout_3p05 clk en vdd 0 track_hold

* probe load, 20 fF at cap_typ
XCload_3p05 vout_3p05 0 cap_cmim w=3.6u l=3.6u m=1

* Start the nodes that no device holds in hold: the held value, p behind the off Ma and the
* middle node of the MNx stack
.ic v(vout_3p05)=1.65 v(xdut_3p05.p)=0.64 v(xdut_3p05.nx)=0

* Hint the operating point with the hold state
.nodeset v(xdut_3p05.g)=0 v(xdut_3p05.t)=3.3 v(xdut_3p05.b)=0 v(xdut_3p05.x)=3.3 v(xdut_3p05.z)=0 v(xdut_3p05.h)=3.3
+ v(xdut_3p05.hb)=0 v(xdut_3p05.vs1)=3.3 v(xdut_3p05.vs2)=3.3 v(xdut_3p05.vs2b)=0 v(xdut_3p05.s)=3.3 v(xdut_3p05.bp)=0
+ v(xdut_3p05.m)=0 v(xdut_3p05.hdo)=3.3 v(xdut_3p05.mpxg)=0 v(xdut_3p05.mbg)=0 v(xdut_3p05.k)=3.3 v(xdut_3p05.ntg)=0
+ v(xdut_3p05.gs)=0 v(xdut_3p05.gd)=0 v(xdut_3p05.gsb)=3.3 v(xdut_3p05.hbx)=0 v(xdut_3p05.hbxb)=3.3
+ v(xdut_3p05.lt)=0 v(xdut_3p05.lb)=3.3 v(xdut_3p05.cg)=3.3 v(xdut_3p05.zbd)=3.3 v(xdut_3p05.pg)=0 v(xdut_3p05.cgb)=0 v(xdut_3p05.cmd)=0 v(xdut_3p05.tgh)=3.3 v(xdut_3p05.tgn)=0 v(xdut_3p05.tgp)=3.3 v(xdut_3p05.botg)=3.3 v(xdut_3p05.nr)=0 v(xdut_3p05.lts)=3.3 v(xdut_3p05.cmdb)=3.3 v(xdut_3p05.zb)=3.3

.control
set num_threads=1

* three cycles, steps of at most 0.25 ns as in vgs.sp
tran 0.25n 300n

* gate drive 1 ns before the end of the third track, the least of the one level
let drive_3p05 = v(xdut_3p05.g) - v(vin_3p05)
meas tran vgs_3p05_v find drive_3p05 at=299n
let vgs_min_v = vgs_3p05_v
print vgs_min_v
.endc

.end
