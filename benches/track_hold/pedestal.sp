Track-and-hold pedestal at nine DC input levels

* Analysis bench: the supply, clock, enable and input sources are ideal, each input through
* 50 Ohm. Nine copies of the block, one per input level from 0.25 V to 3.05 V in steps of 0.35 V,
* share the clock, as in benches/track_hold/vgs.sp. The clock is high (hold) for the first 50 ns
* and then runs at 10 MHz: track from 50, 150 and 250 ns, hold edges at 100, 200 and 300 ns. The
* pedestal of a level is the held value minus the input, v(vout) minus v(vin) of its copy, read at
* 349 ns, 1 ns before the fourth track begins, after the third hold edge. Each held value starts
* at 1.65 V. benches/track_hold/run_pedestal.py runs this deck at the corners and computes the
* spread and the deviation from a straight line. A run at tt took 312 s on one core.
Vsupply vdd 0 {vdd}
Ven en 0 {vdd}
Vclk clk 0 pulse({vdd} 0 50n 0.1n 0.1n 49.9n 100n)

Vsrc_0p25 src_0p25 0 0.25
Vsrc_0p60 src_0p60 0 0.60
Vsrc_0p95 src_0p95 0 0.95
Vsrc_1p30 src_1p30 0 1.30
Vsrc_1p65 src_1p65 0 1.65
Vsrc_2p00 src_2p00 0 2.00
Vsrc_2p35 src_2p35 0 2.35
Vsrc_2p70 src_2p70 0 2.70
Vsrc_3p05 src_3p05 0 3.05
Rsrc_0p25 src_0p25 vin_0p25 50
Rsrc_0p60 src_0p60 vin_0p60 50
Rsrc_0p95 src_0p95 vin_0p95 50
Rsrc_1p30 src_1p30 vin_1p30 50
Rsrc_1p65 src_1p65 vin_1p65 50
Rsrc_2p00 src_2p00 vin_2p00 50
Rsrc_2p35 src_2p35 vin_2p35 50
Rsrc_2p70 src_2p70 vin_2p70 50
Rsrc_3p05 src_3p05 vin_3p05 50

Xdut_0p25 vin_0p25 vout_0p25 clk en vdd 0 track_hold
Xdut_0p60 vin_0p60 vout_0p60 clk en vdd 0 track_hold
Xdut_0p95 vin_0p95 vout_0p95 clk en vdd 0 track_hold
Xdut_1p30 vin_1p30 vout_1p30 clk en vdd 0 track_hold
Xdut_1p65 vin_1p65 vout_1p65 clk en vdd 0 track_hold
Xdut_2p00 vin_2p00 vout_2p00 clk en vdd 0 track_hold
Xdut_2p35 vin_2p35 vout_2p35 clk en vdd 0 track_hold
Xdut_2p70 vin_2p70 vout_2p70 clk en vdd 0 track_hold
Xdut_3p05 vin_3p05 vout_3p05 clk en vdd 0 track_hold

* probe load, 20 fF at cap_typ
XCload_0p25 vout_0p25 0 cap_cmim w=3.6u l=3.6u m=1
XCload_0p60 vout_0p60 0 cap_cmim w=3.6u l=3.6u m=1
XCload_0p95 vout_0p95 0 cap_cmim w=3.6u l=3.6u m=1
XCload_1p30 vout_1p30 0 cap_cmim w=3.6u l=3.6u m=1
XCload_1p65 vout_1p65 0 cap_cmim w=3.6u l=3.6u m=1
XCload_2p00 vout_2p00 0 cap_cmim w=3.6u l=3.6u m=1
XCload_2p35 vout_2p35 0 cap_cmim w=3.6u l=3.6u m=1
XCload_2p70 vout_2p70 0 cap_cmim w=3.6u l=3.6u m=1
XCload_3p05 vout_3p05 0 cap_cmim w=3.6u l=3.6u m=1

* ---- start nodes: the node names of the block (the list of vgs.sp); change them here alone ----
* nodes that no device holds in hold: the held value, p behind the off Ma and the middle node
* of the MNx stack, each as in vgs.sp
.ic v(vout_0p25)=1.65 v(vout_0p60)=1.65 v(vout_0p95)=1.65 v(vout_1p30)=1.65 v(vout_1p65)=1.65
.ic v(vout_2p00)=1.65 v(vout_2p35)=1.65 v(vout_2p70)=1.65 v(vout_3p05)=1.65
.ic v(xdut_0p25.p)=0.64 v(xdut_0p60.p)=0.64 v(xdut_0p95.p)=0.64 v(xdut_1p30.p)=0.64 v(xdut_1p65.p)=0.64
.ic v(xdut_2p00.p)=0.64 v(xdut_2p35.p)=0.64 v(xdut_2p70.p)=0.64 v(xdut_3p05.p)=0.64
.ic v(xdut_0p25.nx)=0 v(xdut_0p60.nx)=0 v(xdut_0p95.nx)=0 v(xdut_1p30.nx)=0 v(xdut_1p65.nx)=0
.ic v(xdut_2p00.nx)=0 v(xdut_2p35.nx)=0 v(xdut_2p70.nx)=0 v(xdut_3p05.nx)=0
* the hold state of each copy, a hint for the operating point (vgs.sp found none without it for a
* mismatch sample)
.nodeset v(xdut_0p25.g)=0 v(xdut_0p25.t)=3.3 v(xdut_0p25.b)=0 v(xdut_0p25.x)=3.3 v(xdut_0p25.z)=0 v(xdut_0p25.h)=3.3
+ v(xdut_0p25.hb)=0 v(xdut_0p25.vs1)=3.3 v(xdut_0p25.vs2)=3.3 v(xdut_0p25.vs2b)=0 v(xdut_0p25.s)=3.3 v(xdut_0p25.bp)=0
+ v(xdut_0p25.m)=0 v(xdut_0p25.hdo)=3.3 v(xdut_0p25.mpxg)=0 v(xdut_0p25.mbg)=0 v(xdut_0p25.k)=3.3 v(xdut_0p25.ntg)=0
+ v(xdut_0p25.gs)=0 v(xdut_0p25.gd)=0 v(xdut_0p25.gsb)=3.3 v(xdut_0p25.hbx)=0 v(xdut_0p25.hbxb)=3.3
+ v(xdut_0p25.lt)=0 v(xdut_0p25.lb)=3.3 v(xdut_0p25.cg)=3.3 v(xdut_0p25.zbd)=3.3 v(xdut_0p25.pg)=0 v(xdut_0p25.cgb)=0 v(xdut_0p25.cmd)=0 v(xdut_0p25.tgh)=3.3 v(xdut_0p25.tgn)=0 v(xdut_0p25.tgp)=3.3 v(xdut_0p25.botg)=3.3 v(xdut_0p25.nr)=0 v(xdut_0p25.lts)=3.3 v(xdut_0p25.cmdb)=3.3 v(xdut_0p25.zb)=3.3
.nodeset v(xdut_0p60.g)=0 v(xdut_0p60.t)=3.3 v(xdut_0p60.b)=0 v(xdut_0p60.x)=3.3 v(xdut_0p60.z)=0 v(xdut_0p60.h)=3.3
+ v(xdut_0p60.hb)=0 v(xdut_0p60.vs1)=3.3 v(xdut_0p60.vs2)=3.3 v(xdut_0p60.vs2b)=0 v(xdut_0p60.s)=3.3 v(xdut_0p60.bp)=0
+ v(xdut_0p60.m)=0 v(xdut_0p60.hdo)=3.3 v(xdut_0p60.mpxg)=0 v(xdut_0p60.mbg)=0 v(xdut_0p60.k)=3.3 v(xdut_0p60.ntg)=0
+ v(xdut_0p60.gs)=0 v(xdut_0p60.gd)=0 v(xdut_0p60.gsb)=3.3 v(xdut_0p60.hbx)=0 v(xdut_0p60.hbxb)=3.3
+ v(xdut_0p60.lt)=0 v(xdut_0p60.lb)=3.3 v(xdut_0p60.cg)=3.3 v(xdut_0p60.zbd)=3.3 v(xdut_0p60.pg)=0 v(xdut_0p60.cgb)=0 v(xdut_0p60.cmd)=0 v(xdut_0p60.tgh)=3.3 v(xdut_0p60.tgn)=0 v(xdut_0p60.tgp)=3.3 v(xdut_0p60.botg)=3.3 v(xdut_0p60.nr)=0 v(xdut_0p60.lts)=3.3 v(xdut_0p60.cmdb)=3.3 v(xdut_0p60.zb)=3.3
.nodeset v(xdut_0p95.g)=0 v(xdut_0p95.t)=3.3 v(xdut_0p95.b)=0 v(xdut_0p95.x)=3.3 v(xdut_0p95.z)=0 v(xdut_0p95.h)=3.3
+ v(xdut_0p95.hb)=0 v(xdut_0p95.vs1)=3.3 v(xdut_0p95.vs2)=3.3 v(xdut_0p95.vs2b)=0 v(xdut_0p95.s)=3.3 v(xdut_0p95.bp)=0
+ v(xdut_0p95.m)=0 v(xdut_0p95.hdo)=3.3 v(xdut_0p95.mpxg)=0 v(xdut_0p95.mbg)=0 v(xdut_0p95.k)=3.3 v(xdut_0p95.ntg)=0
+ v(xdut_0p95.gs)=0 v(xdut_0p95.gd)=0 v(xdut_0p95.gsb)=3.3 v(xdut_0p95.hbx)=0 v(xdut_0p95.hbxb)=3.3
+ v(xdut_0p95.lt)=0 v(xdut_0p95.lb)=3.3 v(xdut_0p95.cg)=3.3 v(xdut_0p95.zbd)=3.3 v(xdut_0p95.pg)=0 v(xdut_0p95.cgb)=0 v(xdut_0p95.cmd)=0 v(xdut_0p95.tgh)=3.3 v(xdut_0p95.tgn)=0 v(xdut_0p95.tgp)=3.3 v(xdut_0p95.botg)=3.3 v(xdut_0p95.nr)=0 v(xdut_0p95.lts)=3.3 v(xdut_0p95.cmdb)=3.3 v(xdut_0p95.zb)=3.3
.nodeset v(xdut_1p30.g)=0 v(xdut_1p30.t)=3.3 v(xdut_1p30.b)=0 v(xdut_1p30.x)=3.3 v(xdut_1p30.z)=0 v(xdut_1p30.h)=3.3
+ v(xdut_1p30.hb)=0 v(xdut_1p30.vs1)=3.3 v(xdut_1p30.vs2)=3.3 v(xdut_1p30.vs2b)=0 v(xdut_1p30.s)=3.3 v(xdut_1p30.bp)=0
+ v(xdut_1p30.m)=0 v(xdut_1p30.hdo)=3.3 v(xdut_1p30.mpxg)=0 v(xdut_1p30.mbg)=0 v(xdut_1p30.k)=3.3 v(xdut_1p30.ntg)=0
+ v(xdut_1p30.gs)=0 v(xdut_1p30.gd)=0 v(xdut_1p30.gsb)=3.3 v(xdut_1p30.hbx)=0 v(xdut_1p30.hbxb)=3.3
+ v(xdut_1p30.lt)=0 v(xdut_1p30.lb)=3.3 v(xdut_1p30.cg)=3.3 v(xdut_1p30.zbd)=3.3 v(xdut_1p30.pg)=0 v(xdut_1p30.cgb)=0 v(xdut_1p30.cmd)=0 v(xdut_1p30.tgh)=3.3 v(xdut_1p30.tgn)=0 v(xdut_1p30.tgp)=3.3 v(xdut_1p30.botg)=3.3 v(xdut_1p30.nr)=0 v(xdut_1p30.lts)=3.3 v(xdut_1p30.cmdb)=3.3 v(xdut_1p30.zb)=3.3
.nodeset v(xdut_1p65.g)=0 v(xdut_1p65.t)=3.3 v(xdut_1p65.b)=0 v(xdut_1p65.x)=3.3 v(xdut_1p65.z)=0 v(xdut_1p65.h)=3.3
+ v(xdut_1p65.hb)=0 v(xdut_1p65.vs1)=3.3 v(xdut_1p65.vs2)=3.3 v(xdut_1p65.vs2b)=0 v(xdut_1p65.s)=3.3 v(xdut_1p65.bp)=0
+ v(xdut_1p65.m)=0 v(xdut_1p65.hdo)=3.3 v(xdut_1p65.mpxg)=0 v(xdut_1p65.mbg)=0 v(xdut_1p65.k)=3.3 v(xdut_1p65.ntg)=0
+ v(xdut_1p65.gs)=0 v(xdut_1p65.gd)=0 v(xdut_1p65.gsb)=3.3 v(xdut_1p65.hbx)=0 v(xdut_1p65.hbxb)=3.3
+ v(xdut_1p65.lt)=0 v(xdut_1p65.lb)=3.3 v(xdut_1p65.cg)=3.3 v(xdut_1p65.zbd)=3.3 v(xdut_1p65.pg)=0 v(xdut_1p65.cgb)=0 v(xdut_1p65.cmd)=0 v(xdut_1p65.tgh)=3.3 v(xdut_1p65.tgn)=0 v(xdut_1p65.tgp)=3.3 v(xdut_1p65.botg)=3.3 v(xdut_1p65.nr)=0 v(xdut_1p65.lts)=3.3 v(xdut_1p65.cmdb)=3.3 v(xdut_1p65.zb)=3.3
.nodeset v(xdut_2p00.g)=0 v(xdut_2p00.t)=3.3 v(xdut_2p00.b)=0 v(xdut_2p00.x)=3.3 v(xdut_2p00.z)=0 v(xdut_2p00.h)=3.3
+ v(xdut_2p00.hb)=0 v(xdut_2p00.vs1)=3.3 v(xdut_2p00.vs2)=3.3 v(xdut_2p00.vs2b)=0 v(xdut_2p00.s)=3.3 v(xdut_2p00.bp)=0
+ v(xdut_2p00.m)=0 v(xdut_2p00.hdo)=3.3 v(xdut_2p00.mpxg)=0 v(xdut_2p00.mbg)=0 v(xdut_2p00.k)=3.3 v(xdut_2p00.ntg)=0
+ v(xdut_2p00.gs)=0 v(xdut_2p00.gd)=0 v(xdut_2p00.gsb)=3.3 v(xdut_2p00.hbx)=0 v(xdut_2p00.hbxb)=3.3
+ v(xdut_2p00.lt)=0 v(xdut_2p00.lb)=3.3 v(xdut_2p00.cg)=3.3 v(xdut_2p00.zbd)=3.3 v(xdut_2p00.pg)=0 v(xdut_2p00.cgb)=0 v(xdut_2p00.cmd)=0 v(xdut_2p00.tgh)=3.3 v(xdut_2p00.tgn)=0 v(xdut_2p00.tgp)=3.3 v(xdut_2p00.botg)=3.3 v(xdut_2p00.nr)=0 v(xdut_2p00.lts)=3.3 v(xdut_2p00.cmdb)=3.3 v(xdut_2p00.zb)=3.3
.nodeset v(xdut_2p35.g)=0 v(xdut_2p35.t)=3.3 v(xdut_2p35.b)=0 v(xdut_2p35.x)=3.3 v(xdut_2p35.z)=0 v(xdut_2p35.h)=3.3
+ v(xdut_2p35.hb)=0 v(xdut_2p35.vs1)=3.3 v(xdut_2p35.vs2)=3.3 v(xdut_2p35.vs2b)=0 v(xdut_2p35.s)=3.3 v(xdut_2p35.bp)=0
+ v(xdut_2p35.m)=0 v(xdut_2p35.hdo)=3.3 v(xdut_2p35.mpxg)=0 v(xdut_2p35.mbg)=0 v(xdut_2p35.k)=3.3 v(xdut_2p35.ntg)=0
+ v(xdut_2p35.gs)=0 v(xdut_2p35.gd)=0 v(xdut_2p35.gsb)=3.3 v(xdut_2p35.hbx)=0 v(xdut_2p35.hbxb)=3.3
+ v(xdut_2p35.lt)=0 v(xdut_2p35.lb)=3.3 v(xdut_2p35.cg)=3.3 v(xdut_2p35.zbd)=3.3 v(xdut_2p35.pg)=0 v(xdut_2p35.cgb)=0 v(xdut_2p35.cmd)=0 v(xdut_2p35.tgh)=3.3 v(xdut_2p35.tgn)=0 v(xdut_2p35.tgp)=3.3 v(xdut_2p35.botg)=3.3 v(xdut_2p35.nr)=0 v(xdut_2p35.lts)=3.3 v(xdut_2p35.cmdb)=3.3 v(xdut_2p35.zb)=3.3
.nodeset v(xdut_2p70.g)=0 v(xdut_2p70.t)=3.3 v(xdut_2p70.b)=0 v(xdut_2p70.x)=3.3 v(xdut_2p70.z)=0 v(xdut_2p70.h)=3.3
+ v(xdut_2p70.hb)=0 v(xdut_2p70.vs1)=3.3 v(xdut_2p70.vs2)=3.3 v(xdut_2p70.vs2b)=0 v(xdut_2p70.s)=3.3 v(xdut_2p70.bp)=0
+ v(xdut_2p70.m)=0 v(xdut_2p70.hdo)=3.3 v(xdut_2p70.mpxg)=0 v(xdut_2p70.mbg)=0 v(xdut_2p70.k)=3.3 v(xdut_2p70.ntg)=0
+ v(xdut_2p70.gs)=0 v(xdut_2p70.gd)=0 v(xdut_2p70.gsb)=3.3 v(xdut_2p70.hbx)=0 v(xdut_2p70.hbxb)=3.3
+ v(xdut_2p70.lt)=0 v(xdut_2p70.lb)=3.3 v(xdut_2p70.cg)=3.3 v(xdut_2p70.zbd)=3.3 v(xdut_2p70.pg)=0 v(xdut_2p70.cgb)=0 v(xdut_2p70.cmd)=0 v(xdut_2p70.tgh)=3.3 v(xdut_2p70.tgn)=0 v(xdut_2p70.tgp)=3.3 v(xdut_2p70.botg)=3.3 v(xdut_2p70.nr)=0 v(xdut_2p70.lts)=3.3 v(xdut_2p70.cmdb)=3.3 v(xdut_2p70.zb)=3.3
.nodeset v(xdut_3p05.g)=0 v(xdut_3p05.t)=3.3 v(xdut_3p05.b)=0 v(xdut_3p05.x)=3.3 v(xdut_3p05.z)=0 v(xdut_3p05.h)=3.3
+ v(xdut_3p05.hb)=0 v(xdut_3p05.vs1)=3.3 v(xdut_3p05.vs2)=3.3 v(xdut_3p05.vs2b)=0 v(xdut_3p05.s)=3.3 v(xdut_3p05.bp)=0
+ v(xdut_3p05.m)=0 v(xdut_3p05.hdo)=3.3 v(xdut_3p05.mpxg)=0 v(xdut_3p05.mbg)=0 v(xdut_3p05.k)=3.3 v(xdut_3p05.ntg)=0
+ v(xdut_3p05.gs)=0 v(xdut_3p05.gd)=0 v(xdut_3p05.gsb)=3.3 v(xdut_3p05.hbx)=0 v(xdut_3p05.hbxb)=3.3
+ v(xdut_3p05.lt)=0 v(xdut_3p05.lb)=3.3 v(xdut_3p05.cg)=3.3 v(xdut_3p05.zbd)=3.3 v(xdut_3p05.pg)=0 v(xdut_3p05.cgb)=0 v(xdut_3p05.cmd)=0 v(xdut_3p05.tgh)=3.3 v(xdut_3p05.tgn)=0 v(xdut_3p05.tgp)=3.3 v(xdut_3p05.botg)=3.3 v(xdut_3p05.nr)=0 v(xdut_3p05.lts)=3.3 v(xdut_3p05.cmdb)=3.3 v(xdut_3p05.zb)=3.3
* ---- end of start nodes ----

* The pedestal is a difference of a few mV on held values, so the charge of each hold edge must be
* integrated to well within 0.1 mV. With ngspice's default chgtol the step control judges the
* charge of a device against 1e-14 C, 10 mV on 1 pF: at reltol 1e-3 the pedestal at tt moved by
* about 2 mV against reltol 1e-4, and at reltol 1e-4 the pedestal at ss_cold still moved by up to
* 0.37 mV from one hold edge to the next. With chgtol 1e-16 C (runs at ss_cold, 0.95 V to 1.65 V,
* five hold edges) it moved by less than 0.001 mV from the second edge on, and lay within 0.035 mV
* of a run at reltol 1e-5 with the same chgtol, for 2.4 times the time. Steps are at most 1 ns.
.option reltol=1e-4 chgtol=1e-16

.control
set num_threads=1
save v(vin_0p25) v(vin_0p60) v(vin_0p95) v(vin_1p30) v(vin_1p65) v(vin_2p00) v(vin_2p35) v(vin_2p70) v(vin_3p05)
save v(vout_0p25) v(vout_0p60) v(vout_0p95) v(vout_1p30) v(vout_1p65) v(vout_2p00) v(vout_2p35) v(vout_2p70) v(vout_3p05)
tran 0.25n 350n 0 1n

* held value minus input, 1 ns before the third and the fourth track. The third hold edge gives
* the figure: in this deck at tt the pedestal after the third edge differed from that after the
* second by 0.00001 mV at 0.25 V and by at most 0.00005 mV over the nine levels (0.0013 mV at
* ss_cold). That change is printed as settle_mv for every run, and run_pedestal.py fails a run
* where it passes 0.1 mV
let pedestal_0p25 = v(vout_0p25) - v(vin_0p25)
let pedestal_0p60 = v(vout_0p60) - v(vin_0p60)
let pedestal_0p95 = v(vout_0p95) - v(vin_0p95)
let pedestal_1p30 = v(vout_1p30) - v(vin_1p30)
let pedestal_1p65 = v(vout_1p65) - v(vin_1p65)
let pedestal_2p00 = v(vout_2p00) - v(vin_2p00)
let pedestal_2p35 = v(vout_2p35) - v(vin_2p35)
let pedestal_2p70 = v(vout_2p70) - v(vin_2p70)
let pedestal_3p05 = v(vout_3p05) - v(vin_3p05)
meas tran held2_0p25_v find pedestal_0p25 at=249n
meas tran held2_0p60_v find pedestal_0p60 at=249n
meas tran held2_0p95_v find pedestal_0p95 at=249n
meas tran held2_1p30_v find pedestal_1p30 at=249n
meas tran held2_1p65_v find pedestal_1p65 at=249n
meas tran held2_2p00_v find pedestal_2p00 at=249n
meas tran held2_2p35_v find pedestal_2p35 at=249n
meas tran held2_2p70_v find pedestal_2p70 at=249n
meas tran held2_3p05_v find pedestal_3p05 at=249n
meas tran held3_0p25_v find pedestal_0p25 at=349n
meas tran held3_0p60_v find pedestal_0p60 at=349n
meas tran held3_0p95_v find pedestal_0p95 at=349n
meas tran held3_1p30_v find pedestal_1p30 at=349n
meas tran held3_1p65_v find pedestal_1p65 at=349n
meas tran held3_2p00_v find pedestal_2p00 at=349n
meas tran held3_2p35_v find pedestal_2p35 at=349n
meas tran held3_2p70_v find pedestal_2p70 at=349n
meas tran held3_3p05_v find pedestal_3p05 at=349n

* pedestal after the third hold edge, in mV
let pedestal_0p25_mv = held3_0p25_v * 1000
let pedestal_0p60_mv = held3_0p60_v * 1000
let pedestal_0p95_mv = held3_0p95_v * 1000
let pedestal_1p30_mv = held3_1p30_v * 1000
let pedestal_1p65_mv = held3_1p65_v * 1000
let pedestal_2p00_mv = held3_2p00_v * 1000
let pedestal_2p35_mv = held3_2p35_v * 1000
let pedestal_2p70_mv = held3_2p70_v * 1000
let pedestal_3p05_mv = held3_3p05_v * 1000

* largest change from the second to the third hold edge, in mV
let settle = vector(9)
let settle[0] = abs(held3_0p25_v - held2_0p25_v)
let settle[1] = abs(held3_0p60_v - held2_0p60_v)
let settle[2] = abs(held3_0p95_v - held2_0p95_v)
let settle[3] = abs(held3_1p30_v - held2_1p30_v)
let settle[4] = abs(held3_1p65_v - held2_1p65_v)
let settle[5] = abs(held3_2p00_v - held2_2p00_v)
let settle[6] = abs(held3_2p35_v - held2_2p35_v)
let settle[7] = abs(held3_2p70_v - held2_2p70_v)
let settle[8] = abs(held3_3p05_v - held2_3p05_v)
let settle_mv = vecmax(settle) * 1000
print pedestal_0p25_mv pedestal_0p60_mv pedestal_0p95_mv pedestal_1p30_mv pedestal_1p65_mv
print pedestal_2p00_mv pedestal_2p35_mv pedestal_2p70_mv pedestal_3p05_mv
print settle_mv
.endc

.end
