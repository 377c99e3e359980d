Track-and-hold enable time at four phases of the clock and both ends of the input range

* Analysis bench: the supply, clock, enables and inputs are ideal sources, each input through
* 50 Ohm. Eight copies of the block share the clock, which is high (hold) until 50 ns and then
* runs at 10 MHz, low (track) from 50 ns to 100 ns. Each copy has its own enable, low at the
* start, so the block starts from standby, and rising at 46, 75, 96 or 100.6 ns (copies p0 to p3):
* 4 ns before a track, mid-track, 4 ns before a hold edge, where the first track is too short
* to settle, and just after a hold edge. Copy lo sits at 0.25 V with vout starting at VDD, copy hi at
* 3.05 V with vout starting at 0 V. benches/enable.py reads the held value 45 ns after each
* hold edge and the end of each edge from s.
Vsupply vdd 0 {vdd}
Vclk clk 0 pulse({vdd} 0 50n 0.1n 0.1n 49.9n 100n)
Ven_p0_lo en_p0_lo 0 pwl(0 0 46n 0 46.1n {vdd})
Ven_p0_hi en_p0_hi 0 pwl(0 0 46n 0 46.1n {vdd})
Ven_p1_lo en_p1_lo 0 pwl(0 0 75n 0 75.1n {vdd})
Ven_p1_hi en_p1_hi 0 pwl(0 0 75n 0 75.1n {vdd})
Ven_p2_lo en_p2_lo 0 pwl(0 0 96n 0 96.1n {vdd})
Ven_p2_hi en_p2_hi 0 pwl(0 0 96n 0 96.1n {vdd})
Ven_p3_lo en_p3_lo 0 pwl(0 0 100.6n 0 100.7n {vdd})
Ven_p3_hi en_p3_hi 0 pwl(0 0 100.6n 0 100.7n {vdd})
Vsrc_lo src_lo 0 0.25
Vsrc_hi src_hi 0 3.05

Rsrc_p0_lo src_lo vin_p0_lo 50
Xdut_p0_lo vin_p0_lo vout_p0_lo clk en_p0_lo vdd 0 track_hold
XCload_p0_lo vout_p0_lo 0 cap_cmim w=3.6u l=3.6u m=1
Rsrc_p0_hi src_hi vin_p0_hi 50
Xdut_p0_hi vin_p0_hi vout_p0_hi clk en_p0_hi vdd 0 track_hold
XCload_p0_hi vout_p0_hi 0 cap_cmim w=3.6u l=3.6u m=1
Rsrc_p1_lo src_lo vin_p1_lo 50
Xdut_p1_lo vin_p1_lo vout_p1_lo clk en_p1_lo vdd 0 track_hold
XCload_p1_lo vout_p1_lo 0 cap_cmim w=3.6u l=3.6u m=1
Rsrc_p1_hi src_hi vin_p1_hi 50
Xdut_p1_hi vin_p1_hi vout_p1_hi clk en_p1_hi vdd 0 track_hold
XCload_p1_hi vout_p1_hi 0 cap_cmim w=3.6u l=3.6u m=1
Rsrc_p2_lo src_lo vin_p2_lo 50
Xdut_p2_lo vin_p2_lo vout_p2_lo clk en_p2_lo vdd 0 track_hold
XCload_p2_lo vout_p2_lo 0 cap_cmim w=3.6u l=3.6u m=1
Rsrc_p2_hi src_hi vin_p2_hi 50
Xdut_p2_hi vin_p2_hi vout_p2_hi clk en_p2_hi vdd 0 track_hold
XCload_p2_hi vout_p2_hi 0 cap_cmim w=3.6u l=3.6u m=1
Rsrc_p3_lo src_lo vin_p3_lo 50
Xdut_p3_lo vin_p3_lo vout_p3_lo clk en_p3_lo vdd 0 track_hold
XCload_p3_lo vout_p3_lo 0 cap_cmim w=3.6u l=3.6u m=1
Rsrc_p3_hi src_hi vin_p3_hi 50
Xdut_p3_hi vin_p3_hi vout_p3_hi clk en_p3_hi vdd 0 track_hold
XCload_p3_hi vout_p3_hi 0 cap_cmim w=3.6u l=3.6u m=1

* Start the held value at the other rail, and the nodes that no device holds in hold: p behind
* the off Ma and the middle node of the MNx stack
.ic v(vout_p0_lo)=3.3 v(xdut_p0_lo.p)=0.64 v(xdut_p0_lo.nx)=0
.ic v(vout_p0_hi)=0.0 v(xdut_p0_hi.p)=0.64 v(xdut_p0_hi.nx)=0
.ic v(vout_p1_lo)=3.3 v(xdut_p1_lo.p)=0.64 v(xdut_p1_lo.nx)=0
.ic v(vout_p1_hi)=0.0 v(xdut_p1_hi.p)=0.64 v(xdut_p1_hi.nx)=0
.ic v(vout_p2_lo)=3.3 v(xdut_p2_lo.p)=0.64 v(xdut_p2_lo.nx)=0
.ic v(vout_p2_hi)=0.0 v(xdut_p2_hi.p)=0.64 v(xdut_p2_hi.nx)=0
.ic v(vout_p3_lo)=3.3 v(xdut_p3_lo.p)=0.64 v(xdut_p3_lo.nx)=0
.ic v(vout_p3_hi)=0.0 v(xdut_p3_hi.p)=0.64 v(xdut_p3_hi.nx)=0

* Hint the operating point with the hold state of each copy
.nodeset v(xdut_p0_lo.g)=0 v(xdut_p0_lo.t)=3.3 v(xdut_p0_lo.b)=0 v(xdut_p0_lo.x)=3.3 v(xdut_p0_lo.z)=0 v(xdut_p0_lo.h)=3.3
+ v(xdut_p0_lo.hb)=0 v(xdut_p0_lo.vs1)=3.3 v(xdut_p0_lo.vs2)=3.3 v(xdut_p0_lo.s)=3.3 v(xdut_p0_lo.bp)=0 v(xdut_p0_lo.m)=0
+ v(xdut_p0_lo.hdo)=3.3 v(xdut_p0_lo.mpxg)=0 v(xdut_p0_lo.mbg)=0 v(xdut_p0_lo.gs)=0 v(xdut_p0_lo.gd)=0 v(xdut_p0_lo.hbx)=0
+ v(xdut_p0_lo.lt)=0 v(xdut_p0_lo.lb)=3.3 v(xdut_p0_lo.cg)=3.3 v(xdut_p0_lo.zbd)=3.3 v(xdut_p0_lo.pg)=0 v(xdut_p0_lo.cgb)=0 v(xdut_p0_lo.cmd)=0 v(xdut_p0_lo.tgh)=3.3 v(xdut_p0_lo.tgn)=0 v(xdut_p0_lo.tgp)=3.3 v(xdut_p0_lo.botg)=3.3 v(xdut_p0_lo.nr)=0 v(xdut_p0_lo.lts)=3.3 v(xdut_p0_lo.cmdb)=3.3 v(xdut_p0_lo.zb)=3.3
.nodeset v(xdut_p0_hi.g)=0 v(xdut_p0_hi.t)=3.3 v(xdut_p0_hi.b)=0 v(xdut_p0_hi.x)=3.3 v(xdut_p0_hi.z)=0 v(xdut_p0_hi.h)=3.3
+ v(xdut_p0_hi.hb)=0 v(xdut_p0_hi.vs1)=3.3 v(xdut_p0_hi.vs2)=3.3 v(xdut_p0_hi.s)=3.3 v(xdut_p0_hi.bp)=0 v(xdut_p0_hi.m)=0
+ v(xdut_p0_hi.hdo)=3.3 v(xdut_p0_hi.mpxg)=0 v(xdut_p0_hi.mbg)=0 v(xdut_p0_hi.gs)=0 v(xdut_p0_hi.gd)=0 v(xdut_p0_hi.hbx)=0
+ v(xdut_p0_hi.lt)=0 v(xdut_p0_hi.lb)=3.3 v(xdut_p0_hi.cg)=3.3 v(xdut_p0_hi.zbd)=3.3 v(xdut_p0_hi.pg)=0 v(xdut_p0_hi.cgb)=0 v(xdut_p0_hi.cmd)=0 v(xdut_p0_hi.tgh)=3.3 v(xdut_p0_hi.tgn)=0 v(xdut_p0_hi.tgp)=3.3 v(xdut_p0_hi.botg)=3.3 v(xdut_p0_hi.nr)=0 v(xdut_p0_hi.lts)=3.3 v(xdut_p0_hi.cmdb)=3.3 v(xdut_p0_hi.zb)=3.3
.nodeset v(xdut_p1_lo.g)=0 v(xdut_p1_lo.t)=3.3 v(xdut_p1_lo.b)=0 v(xdut_p1_lo.x)=3.3 v(xdut_p1_lo.z)=0 v(xdut_p1_lo.h)=3.3
+ v(xdut_p1_lo.hb)=0 v(xdut_p1_lo.vs1)=3.3 v(xdut_p1_lo.vs2)=3.3 v(xdut_p1_lo.s)=3.3 v(xdut_p1_lo.bp)=0 v(xdut_p1_lo.m)=0
+ v(xdut_p1_lo.hdo)=3.3 v(xdut_p1_lo.mpxg)=0 v(xdut_p1_lo.mbg)=0 v(xdut_p1_lo.gs)=0 v(xdut_p1_lo.gd)=0 v(xdut_p1_lo.hbx)=0
+ v(xdut_p1_lo.lt)=0 v(xdut_p1_lo.lb)=3.3 v(xdut_p1_lo.cg)=3.3 v(xdut_p1_lo.zbd)=3.3 v(xdut_p1_lo.pg)=0 v(xdut_p1_lo.cgb)=0 v(xdut_p1_lo.cmd)=0 v(xdut_p1_lo.tgh)=3.3 v(xdut_p1_lo.tgn)=0 v(xdut_p1_lo.tgp)=3.3 v(xdut_p1_lo.botg)=3.3 v(xdut_p1_lo.nr)=0 v(xdut_p1_lo.lts)=3.3 v(xdut_p1_lo.cmdb)=3.3 v(xdut_p1_lo.zb)=3.3
.nodeset v(xdut_p1_hi.g)=0 v(xdut_p1_hi.t)=3.3 v(xdut_p1_hi.b)=0 v(xdut_p1_hi.x)=3.3 v(xdut_p1_hi.z)=0 v(xdut_p1_hi.h)=3.3
+ v(xdut_p1_hi.hb)=0 v(xdut_p1_hi.vs1)=3.3 v(xdut_p1_hi.vs2)=3.3 v(xdut_p1_hi.s)=3.3 v(xdut_p1_hi.bp)=0 v(xdut_p1_hi.m)=0
+ v(xdut_p1_hi.hdo)=3.3 v(xdut_p1_hi.mpxg)=0 v(xdut_p1_hi.mbg)=0 v(xdut_p1_hi.gs)=0 v(xdut_p1_hi.gd)=0 v(xdut_p1_hi.hbx)=0
+ v(xdut_p1_hi.lt)=0 v(xdut_p1_hi.lb)=3.3 v(xdut_p1_hi.cg)=3.3 v(xdut_p1_hi.zbd)=3.3 v(xdut_p1_hi.pg)=0 v(xdut_p1_hi.cgb)=0 v(xdut_p1_hi.cmd)=0 v(xdut_p1_hi.tgh)=3.3 v(xdut_p1_hi.tgn)=0 v(xdut_p1_hi.tgp)=3.3 v(xdut_p1_hi.botg)=3.3 v(xdut_p1_hi.nr)=0 v(xdut_p1_hi.lts)=3.3 v(xdut_p1_hi.cmdb)=3.3 v(xdut_p1_hi.zb)=3.3
.nodeset v(xdut_p2_lo.g)=0 v(xdut_p2_lo.t)=3.3 v(xdut_p2_lo.b)=0 v(xdut_p2_lo.x)=3.3 v(xdut_p2_lo.z)=0 v(xdut_p2_lo.h)=3.3
+ v(xdut_p2_lo.hb)=0 v(xdut_p2_lo.vs1)=3.3 v(xdut_p2_lo.vs2)=3.3 v(xdut_p2_lo.s)=3.3 v(xdut_p2_lo.bp)=0 v(xdut_p2_lo.m)=0
+ v(xdut_p2_lo.hdo)=3.3 v(xdut_p2_lo.mpxg)=0 v(xdut_p2_lo.mbg)=0 v(xdut_p2_lo.gs)=0 v(xdut_p2_lo.gd)=0 v(xdut_p2_lo.hbx)=0
+ v(xdut_p2_lo.lt)=0 v(xdut_p2_lo.lb)=3.3 v(xdut_p2_lo.cg)=3.3 v(xdut_p2_lo.zbd)=3.3 v(xdut_p2_lo.pg)=0 v(xdut_p2_lo.cgb)=0 v(xdut_p2_lo.cmd)=0 v(xdut_p2_lo.tgh)=3.3 v(xdut_p2_lo.tgn)=0 v(xdut_p2_lo.tgp)=3.3 v(xdut_p2_lo.botg)=3.3 v(xdut_p2_lo.nr)=0 v(xdut_p2_lo.lts)=3.3 v(xdut_p2_lo.cmdb)=3.3 v(xdut_p2_lo.zb)=3.3
.nodeset v(xdut_p2_hi.g)=0 v(xdut_p2_hi.t)=3.3 v(xdut_p2_hi.b)=0 v(xdut_p2_hi.x)=3.3 v(xdut_p2_hi.z)=0 v(xdut_p2_hi.h)=3.3
+ v(xdut_p2_hi.hb)=0 v(xdut_p2_hi.vs1)=3.3 v(xdut_p2_hi.vs2)=3.3 v(xdut_p2_hi.s)=3.3 v(xdut_p2_hi.bp)=0 v(xdut_p2_hi.m)=0
+ v(xdut_p2_hi.hdo)=3.3 v(xdut_p2_hi.mpxg)=0 v(xdut_p2_hi.mbg)=0 v(xdut_p2_hi.gs)=0 v(xdut_p2_hi.gd)=0 v(xdut_p2_hi.hbx)=0
+ v(xdut_p2_hi.lt)=0 v(xdut_p2_hi.lb)=3.3 v(xdut_p2_hi.cg)=3.3 v(xdut_p2_hi.zbd)=3.3 v(xdut_p2_hi.pg)=0 v(xdut_p2_hi.cgb)=0 v(xdut_p2_hi.cmd)=0 v(xdut_p2_hi.tgh)=3.3 v(xdut_p2_hi.tgn)=0 v(xdut_p2_hi.tgp)=3.3 v(xdut_p2_hi.botg)=3.3 v(xdut_p2_hi.nr)=0 v(xdut_p2_hi.lts)=3.3 v(xdut_p2_hi.cmdb)=3.3 v(xdut_p2_hi.zb)=3.3
.nodeset v(xdut_p3_lo.g)=0 v(xdut_p3_lo.t)=3.3 v(xdut_p3_lo.b)=0 v(xdut_p3_lo.x)=3.3 v(xdut_p3_lo.z)=0 v(xdut_p3_lo.h)=3.3
+ v(xdut_p3_lo.hb)=0 v(xdut_p3_lo.vs1)=3.3 v(xdut_p3_lo.vs2)=3.3 v(xdut_p3_lo.s)=3.3 v(xdut_p3_lo.bp)=0 v(xdut_p3_lo.m)=0
+ v(xdut_p3_lo.hdo)=3.3 v(xdut_p3_lo.mpxg)=0 v(xdut_p3_lo.mbg)=0 v(xdut_p3_lo.gs)=0 v(xdut_p3_lo.gd)=0 v(xdut_p3_lo.hbx)=0
+ v(xdut_p3_lo.lt)=0 v(xdut_p3_lo.lb)=3.3 v(xdut_p3_lo.cg)=3.3 v(xdut_p3_lo.zbd)=3.3 v(xdut_p3_lo.pg)=0 v(xdut_p3_lo.cgb)=0 v(xdut_p3_lo.cmd)=0 v(xdut_p3_lo.tgh)=3.3 v(xdut_p3_lo.tgn)=0 v(xdut_p3_lo.tgp)=3.3 v(xdut_p3_lo.botg)=3.3 v(xdut_p3_lo.nr)=0 v(xdut_p3_lo.lts)=3.3 v(xdut_p3_lo.cmdb)=3.3 v(xdut_p3_lo.zb)=3.3
.nodeset v(xdut_p3_hi.g)=0 v(xdut_p3_hi.t)=3.3 v(xdut_p3_hi.b)=0 v(xdut_p3_hi.x)=3.3 v(xdut_p3_hi.z)=0 v(xdut_p3_hi.h)=3.3
+ v(xdut_p3_hi.hb)=0 v(xdut_p3_hi.vs1)=3.3 v(xdut_p3_hi.vs2)=3.3 v(xdut_p3_hi.s)=3.3 v(xdut_p3_hi.bp)=0 v(xdut_p3_hi.m)=0
+ v(xdut_p3_hi.hdo)=3.3 v(xdut_p3_hi.mpxg)=0 v(xdut_p3_hi.mbg)=0 v(xdut_p3_hi.gs)=0 v(xdut_p3_hi.gd)=0 v(xdut_p3_hi.hbx)=0
+ v(xdut_p3_hi.lt)=0 v(xdut_p3_hi.lb)=3.3 v(xdut_p3_hi.cg)=3.3 v(xdut_p3_hi.zbd)=3.3 v(xdut_p3_hi.pg)=0 v(xdut_p3_hi.cgb)=0 v(xdut_p3_hi.cmd)=0 v(xdut_p3_hi.tgh)=3.3 v(xdut_p3_hi.tgn)=0 v(xdut_p3_hi.tgp)=3.3 v(xdut_p3_hi.botg)=3.3 v(xdut_p3_hi.nr)=0 v(xdut_p3_hi.lts)=3.3 v(xdut_p3_hi.cmdb)=3.3 v(xdut_p3_hi.zb)=3.3

* The held values are compared to 1 mV, so the charge of each hold edge must be integrated to
* well within that: at the default reltol of 1e-3 the held value at ss_cold moved by 4 mV from
* one sample to the next, and with reltol 1e-4 by less than 0.05 mV
.option reltol=1e-4

.control
set num_threads=1
set filetype=ascii

* three hold edges after the last enable, each read 45 ns later
save v(clk) v(en_p0_lo) v(en_p0_hi) v(en_p1_lo) v(en_p1_hi) v(en_p2_lo) v(en_p2_hi)
save v(en_p3_lo) v(en_p3_hi) v(vout_p0_lo) v(vout_p0_hi) v(vout_p1_lo) v(vout_p1_hi)
save v(vout_p2_lo) v(vout_p2_hi) v(vout_p3_lo) v(vout_p3_hi) v(xdut_p0_lo.s) v(xdut_p0_hi.s)
save v(xdut_p1_lo.s) v(xdut_p1_hi.s) v(xdut_p2_lo.s) v(xdut_p2_hi.s) v(xdut_p3_lo.s) v(xdut_p3_hi.s)
tran 0.25n 450n
write enable.raw
.endc

.end
