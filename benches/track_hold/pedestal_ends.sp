Track-and-hold pedestal at both ends of the input range, one copy, for mismatch samples

* Analysis bench: the supply, clock, enable and input are ideal sources, the input through
* 50 Ohm. One copy of the block sees both ends of the range in turn, because the kit draws the
* mismatch of each device instance on its own, so two copies in one sample would be two different
* blocks. The clock is high (hold) for the first 50 ns and then runs at 10 MHz, with hold edges at
* 100, 200, 300 ns and so on. The input sits at 0.25 V until 349.5 ns, within the third hold, and
* then at 3.05 V, so each level has three hold edges, and the first track at 3.05 V starts from
* the held 0.25 V. The pedestal, v(vout) minus v(vin), is read 1 ns before a track begins: at
* 349 ns for 0.25 V and at 649 ns for 3.05 V. benches/track_hold/run_pedestal.py runs this deck
* for each mismatch sample. At tt without mismatch this deck gave 30.559 mV and 21.219 mV, and
* pedestal.sp 30.551 mV and 21.210 mV, a spread of 9.340 mV against 9.341 mV.
Vsupply vdd 0 {vdd}
Ven en 0 {vdd}
Vclk clk 0 pulse({vdd} 0 50n 0.1n 0.1n 49.9n 100n)
Vsrc src 0 pwl(0 0.25 349.5n 0.25 349.6n 3.05)
Rsrc src vin 50
Xdut vin vout clk en vdd 0 track_hold

* probe load, 20 fF at cap_typ
XCload vout 0 cap_cmim w=3.6u l=3.6u m=1

* ---- start nodes: the node names of the block (the list of vgs.sp); change them here alone ----
* nodes that no device holds in hold: the held value, p behind the off Ma and the middle node
* of the MNx stack
.ic v(vout)=1.65 v(xdut.p)=0.64 v(xdut.nx)=0
* the hold state of each node, a hint for the operating point
.nodeset v(xdut.g)=0 v(xdut.t)=3.3 v(xdut.b)=0 v(xdut.x)=3.3 v(xdut.z)=0 v(xdut.h)=3.3
+ v(xdut.hb)=0 v(xdut.vs1)=3.3 v(xdut.vs2)=3.3 v(xdut.vs2b)=0 v(xdut.s)=3.3 v(xdut.bp)=0
+ v(xdut.m)=0 v(xdut.hdo)=3.3 v(xdut.mpxg)=0 v(xdut.mbg)=0 v(xdut.k)=3.3 v(xdut.ntg)=0
+ v(xdut.gs)=0 v(xdut.gd)=0 v(xdut.gsb)=3.3 v(xdut.hbx)=0 v(xdut.hbxb)=3.3
+ v(xdut.lt)=0 v(xdut.lb)=3.3 v(xdut.cg)=3.3 v(xdut.zbd)=3.3 v(xdut.pg)=0 v(xdut.cgb)=0 v(xdut.cmd)=0 v(xdut.tgh)=3.3 v(xdut.tgn)=0 v(xdut.tgp)=3.3 v(xdut.botg)=3.3 v(xdut.nr)=0 v(xdut.lts)=3.3 v(xdut.cmdb)=3.3 v(xdut.zb)=3.3
* ---- end of start nodes ----

* tolerances and steps of at most 1 ns as in benches/track_hold/pedestal.sp, where they are explained
.option reltol=1e-4 chgtol=1e-16

.control
set num_threads=1
save v(vin) v(vout)
tran 0.25n 650n 0 1n

* held value minus input, 1 ns before a track, after each hold edge of each level
let pedestal = v(vout) - v(vin)
meas tran held1_0p25_v find pedestal at=149n
meas tran held2_0p25_v find pedestal at=249n
meas tran held3_0p25_v find pedestal at=349n
meas tran held1_3p05_v find pedestal at=449n
meas tran held2_3p05_v find pedestal at=549n
meas tran held3_3p05_v find pedestal at=649n
let pedestal_0p25_mv = held3_0p25_v * 1000
let pedestal_3p05_mv = held3_3p05_v * 1000

* largest change from the second to the third hold edge of a level, in mV
let settle = vector(2)
let settle[0] = abs(held3_0p25_v - held2_0p25_v)
let settle[1] = abs(held3_3p05_v - held2_3p05_v)
let settle_mv = vecmax(settle) * 1000
print pedestal_0p25_mv pedestal_3p05_mv
print settle_mv
.endc

.end
