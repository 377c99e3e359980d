Track-and-hold gate drive at five DC input levels

* Analysis bench: the supply, clock, enable and input sources are ideal, each input through
* 50 Ohm. Five copies of the block, one per input level, share the clock. The clock is high
* (hold) for the first 50 ns and then runs at 10 MHz, so the third track ends at 300 ns.
Vsupply vdd 0 {vdd}
Ven en 0 {vdd}
Vclk clk 0 pulse({vdd} 0 50n 0.1n 0.1n 49.9n 100n)

Vsrc_0p25 src_0p25 0 0.25
Vsrc_0p95 src_0p95 0 0.95
Vsrc_1p65 src_1p65 0 1.65
Vsrc_2p35 src_2p35 0 2.35
Vsrc_3p05 src_3p05 0 3.05
Rsrc_0p25 src_0p25 vin_0p25 50
Rsrc_0p95 src_0p95 vin_0p95 50
Rsrc_1p65 src_1p65 vin_1p65 50
Rsrc_2p35 src_2p35 vin_2p35 50
Rsrc_3p05 src_3p05 vin_3p05 50

Xdut_0p25 vin_0p25 vout_0p25 clk en vdd 0 track_hold
Xdut_0p95 vin_0p95 vout_0p95 clk en vdd 0 track_hold
Xdut_1p65 vin_1p65 vout_1p65 clk en vdd 0 track_hold
Xdut_2p35 vin_2p35 vout_2p35 clk en vdd 0 track_hold
Xdut_3p05 vin_3p05 vout_3p05 clk en vdd 0 track_hold

* probe load, 20 fF at cap_typ
XCload_0p25 vout_0p25 0 cap_cmim w=3.6u l=3.6u m=1
XCload_0p95 vout_0p95 0 cap_cmim w=3.6u l=3.6u m=1
XCload_1p65 vout_1p65 0 cap_cmim w=3.6u l=3.6u m=1
XCload_2p35 vout_2p35 0 cap_cmim w=3.6u l=3.6u m=1
XCload_3p05 vout_3p05 0 cap_cmim w=3.6u l=3.6u m=1

* Start the nodes that no device holds in hold: the held value, p behind the off Ma and the
* middle node of the MNx stack
.ic v(vout_0p25)=1.65 v(vout_0p95)=1.65 v(vout_1p65)=1.65 v(vout_2p35)=1.65 v(vout_3p05)=1.65
.ic v(xdut_0p25.p)=0.64 v(xdut_0p95.p)=0.64 v(xdut_1p65.p)=0.64 v(xdut_2p35.p)=0.64 v(xdut_3p05.p)=0.64
.ic v(xdut_0p25.nx)=0 v(xdut_0p95.nx)=0 v(xdut_1p65.nx)=0 v(xdut_2p35.nx)=0 v(xdut_3p05.nx)=0

* Hint the operating point with the hold state of each copy, because a mismatch sample (tt,
* seed 9) found none without it
.nodeset v(xdut_0p25.g)=0 v(xdut_0p25.t)=3.3 v(xdut_0p25.b)=0 v(xdut_0p25.x)=3.3 v(xdut_0p25.z)=0 v(xdut_0p25.h)=3.3
+ v(xdut_0p25.hb)=0 v(xdut_0p25.vs1)=3.3 v(xdut_0p25.vs2)=3.3 v(xdut_0p25.vs2b)=0 v(xdut_0p25.s)=3.3 v(xdut_0p25.bp)=0
+ v(xdut_0p25.m)=0 v(xdut_0p25.hdo)=3.3 v(xdut_0p25.mpxg)=0 v(xdut_0p25.mbg)=0 v(xdut_0p25.k)=3.3 v(xdut_0p25.ntg)=0
+ v(xdut_0p25.gs)=0 v(xdut_0p25.gd)=0 v(xdut_0p25.gsb)=3.3 v(xdut_0p25.hbx)=0 v(xdut_0p25.hbxb)=3.3
+ v(xdut_0p25.lt)=0 v(xdut_0p25.lb)=3.3 v(xdut_0p25.cg)=3.3 v(xdut_0p25.zbd)=3.3 v(xdut_0p25.pg)=0 v(xdut_0p25.cgb)=0 v(xdut_0p25.cmd)=0 v(xdut_0p25.tgh)=3.3 v(xdut_0p25.tgn)=0 v(xdut_0p25.tgp)=3.3 v(xdut_0p25.botg)=3.3 v(xdut_0p25.nr)=0 v(xdut_0p25.lts)=3.3 v(xdut_0p25.cmdb)=3.3 v(xdut_0p25.zb)=3.3
.nodeset v(xdut_0p95.g)=0 v(xdut_0p95.t)=3.3 v(xdut_0p95.b)=0 v(xdut_0p95.x)=3.3 v(xdut_0p95.z)=0 v(xdut_0p95.h)=3.3
+ v(xdut_0p95.hb)=0 v(xdut_0p95.vs1)=3.3 v(xdut_0p95.vs2)=3.3 v(xdut_0p95.vs2b)=0 v(xdut_0p95.s)=3.3 v(xdut_0p95.bp)=0
+ v(xdut_0p95.m)=0 v(xdut_0p95.hdo)=3.3 v(xdut_0p95.mpxg)=0 v(xdut_0p95.mbg)=0 v(xdut_0p95.k)=3.3 v(xdut_0p95.ntg)=0
+ v(xdut_0p95.gs)=0 v(xdut_0p95.gd)=0 v(xdut_0p95.gsb)=3.3 v(xdut_0p95.hbx)=0 v(xdut_0p95.hbxb)=3.3
+ v(xdut_0p95.lt)=0 v(xdut_0p95.lb)=3.3 v(xdut_0p95.cg)=3.3 v(xdut_0p95.zbd)=3.3 v(xdut_0p95.pg)=0 v(xdut_0p95.cgb)=0 v(xdut_0p95.cmd)=0 v(xdut_0p95.tgh)=3.3 v(xdut_0p95.tgn)=0 v(xdut_0p95.tgp)=3.3 v(xdut_0p95.botg)=3.3 v(xdut_0p95.nr)=0 v(xdut_0p95.lts)=3.3 v(xdut_0p95.cmdb)=3.3 v(xdut_0p95.zb)=3.3
.nodeset v(xdut_1p65.g)=0 v(xdut_1p65.t)=3.3 v(xdut_1p65.b)=0 v(xdut_1p65.x)=3.3 v(xdut_1p65.z)=0 v(xdut_1p65.h)=3.3
+ v(xdut_1p65.hb)=0 v(xdut_1p65.vs1)=3.3 v(xdut_1p65.vs2)=3.3 v(xdut_1p65.vs2b)=0 v(xdut_1p65.s)=3.3 v(xdut_1p65.bp)=0
+ v(xdut_1p65.m)=0 v(xdut_1p65.hdo)=3.3 v(xdut_1p65.mpxg)=0 v(xdut_1p65.mbg)=0 v(xdut_1p65.k)=3.3 v(xdut_1p65.ntg)=0
+ v(xdut_1p65.gs)=0 v(xdut_1p65.gd)=0 v(xdut_1p65.gsb)=3.3 v(xdut_1p65.hbx)=0 v(xdut_1p65.hbxb)=3.3
+ v(xdut_1p65.lt)=0 v(xdut_1p65.lb)=3.3 v(xdut_1p65.cg)=3.3 v(xdut_1p65.zbd)=3.3 v(xdut_1p65.pg)=0 v(xdut_1p65.cgb)=0 v(xdut_1p65.cmd)=0 v(xdut_1p65.tgh)=3.3 v(xdut_1p65.tgn)=0 v(xdut_1p65.tgp)=3.3 v(xdut_1p65.botg)=3.3 v(xdut_1p65.nr)=0 v(xdut_1p65.lts)=3.3 v(xdut_1p65.cmdb)=3.3 v(xdut_1p65.zb)=3.3
.nodeset v(xdut_2p35.g)=0 v(xdut_2p35.t)=3.3 v(xdut_2p35.b)=0 v(xdut_2p35.x)=3.3 v(xdut_2p35.z)=0 v(xdut_2p35.h)=3.3
+ v(xdut_2p35.hb)=0 v(xdut_2p35.vs1)=3.3 v(xdut_2p35.vs2)=3.3 v(xdut_2p35.vs2b)=0 v(xdut_2p35.s)=3.3 v(xdut_2p35.bp)=0
+ v(xdut_2p35.m)=0 v(xdut_2p35.hdo)=3.3 v(xdut_2p35.mpxg)=0 v(xdut_2p35.mbg)=0 v(xdut_2p35.k)=3.3 v(xdut_2p35.ntg)=0
+ v(xdut_2p35.gs)=0 v(xdut_2p35.gd)=0 v(xdut_2p35.gsb)=3.3 v(xdut_2p35.hbx)=0 v(xdut_2p35.hbxb)=3.3
+ v(xdut_2p35.lt)=0 v(xdut_2p35.lb)=3.3 v(xdut_2p35.cg)=3.3 v(xdut_2p35.zbd)=3.3 v(xdut_2p35.pg)=0 v(xdut_2p35.cgb)=0 v(xdut_2p35.cmd)=0 v(xdut_2p35.tgh)=3.3 v(xdut_2p35.tgn)=0 v(xdut_2p35.tgp)=3.3 v(xdut_2p35.botg)=3.3 v(xdut_2p35.nr)=0 v(xdut_2p35.lts)=3.3 v(xdut_2p35.cmdb)=3.3 v(xdut_2p35.zb)=3.3
.nodeset v(xdut_3p05.g)=0 v(xdut_3p05.t)=3.3 v(xdut_3p05.b)=0 v(xdut_3p05.x)=3.3 v(xdut_3p05.z)=0 v(xdut_3p05.h)=3.3
+ v(xdut_3p05.hb)=0 v(xdut_3p05.vs1)=3.3 v(xdut_3p05.vs2)=3.3 v(xdut_3p05.vs2b)=0 v(xdut_3p05.s)=3.3 v(xdut_3p05.bp)=0
+ v(xdut_3p05.m)=0 v(xdut_3p05.hdo)=3.3 v(xdut_3p05.mpxg)=0 v(xdut_3p05.mbg)=0 v(xdut_3p05.k)=3.3 v(xdut_3p05.ntg)=0
+ v(xdut_3p05.gs)=0 v(xdut_3p05.gd)=0 v(xdut_3p05.gsb)=3.3 v(xdut_3p05.hbx)=0 v(xdut_3p05.hbxb)=3.3
+ v(xdut_3p05.lt)=0 v(xdut_3p05.lb)=3.3 v(xdut_3p05.cg)=3.3 v(xdut_3p05.zbd)=3.3 v(xdut_3p05.pg)=0 v(xdut_3p05.cgb)=0 v(xdut_3p05.cmd)=0 v(xdut_3p05.tgh)=3.3 v(xdut_3p05.tgn)=0 v(xdut_3p05.tgp)=3.3 v(xdut_3p05.botg)=3.3 v(xdut_3p05.nr)=0 v(xdut_3p05.lts)=3.3 v(xdut_3p05.cmdb)=3.3 v(xdut_3p05.zb)=3.3

.control
set num_threads=1

* three cycles and the third hold edge, steps of at most 0.25 ns (the gate drive is read on a
* settled node; 20 ps steps moved it by less than 1 mV and took four times as long)
tran 0.25n 330n
let half = v(vdd)[0] / 2

* gate drive 1 ns before the end of the third track
let drive_0p25 = v(xdut_0p25.g) - v(vin_0p25)
let drive_0p95 = v(xdut_0p95.g) - v(vin_0p95)
let drive_1p65 = v(xdut_1p65.g) - v(vin_1p65)
let drive_2p35 = v(xdut_2p35.g) - v(vin_2p35)
let drive_3p05 = v(xdut_3p05.g) - v(vin_3p05)
meas tran vgs_0p25_v find drive_0p25 at=299n
meas tran vgs_0p95_v find drive_0p95 at=299n
meas tran vgs_1p65_v find drive_1p65 at=299n
meas tran vgs_2p35_v find drive_2p35 at=299n
meas tran vgs_3p05_v find drive_3p05 at=299n

* gate at the fall of VS2 in the third cycle, the end of pre-charge
meas tran vg_precharge_0p25_v find v(xdut_0p25.g) when v(xdut_0p25.vs2)=$&half fall=1 td=250n
meas tran vg_precharge_0p95_v find v(xdut_0p95.g) when v(xdut_0p95.vs2)=$&half fall=1 td=250n
meas tran vg_precharge_1p65_v find v(xdut_1p65.g) when v(xdut_1p65.vs2)=$&half fall=1 td=250n
meas tran vg_precharge_2p35_v find v(xdut_2p35.g) when v(xdut_2p35.vs2)=$&half fall=1 td=250n
meas tran vg_precharge_3p05_v find v(xdut_3p05.g) when v(xdut_3p05.vs2)=$&half fall=1 td=250n

* pedestal: held value minus input, 25 ns into the third hold, after Mbp has closed again. At
* these steps and the default reltol a held value moved by up to 4 mV between samples in the
* enable deck, so read these as a few mV wide; the pedestal bench measures the pedestal itself
let pedestal_0p25 = v(vout_0p25) - v(vin_0p25)
let pedestal_0p95 = v(vout_0p95) - v(vin_0p95)
let pedestal_1p65 = v(vout_1p65) - v(vin_1p65)
let pedestal_2p35 = v(vout_2p35) - v(vin_2p35)
let pedestal_3p05 = v(vout_3p05) - v(vin_3p05)
meas tran pedestal_0p25_v find pedestal_0p25 at=325n
meas tran pedestal_0p95_v find pedestal_0p95 at=325n
meas tran pedestal_1p65_v find pedestal_1p65 at=325n
meas tran pedestal_2p35_v find pedestal_2p35 at=325n
meas tran pedestal_3p05_v find pedestal_3p05 at=325n
let pedestal_0p25_mv = pedestal_0p25_v * 1000
let pedestal_0p95_mv = pedestal_0p95_v * 1000
let pedestal_1p65_mv = pedestal_1p65_v * 1000
let pedestal_2p35_mv = pedestal_2p35_v * 1000
let pedestal_3p05_mv = pedestal_3p05_v * 1000

* mean input current at 3.05 V over the second and third periods, into the block
meas tran i_src_3p05 avg i(vsrc_3p05) from=100n to=300n
let i_vin_ua = -i_src_3p05 * 1e6

* largest gate to held value over the run
let gate_vout_0p25 = v(xdut_0p25.g) - v(vout_0p25)
let gate_vout_3p05 = v(xdut_3p05.g) - v(vout_3p05)
meas tran g_vout_0p25_v max gate_vout_0p25
meas tran g_vout_3p05_v max gate_vout_3p05

* least over the levels
let drives = vector(5)
let drives[0] = vgs_0p25_v
let drives[1] = vgs_0p95_v
let drives[2] = vgs_1p65_v
let drives[3] = vgs_2p35_v
let drives[4] = vgs_3p05_v
let vgs_min_v = vecmin(drives)
let gates = vector(5)
let gates[0] = vg_precharge_0p25_v
let gates[1] = vg_precharge_0p95_v
let gates[2] = vg_precharge_1p65_v
let gates[3] = vg_precharge_2p35_v
let gates[4] = vg_precharge_3p05_v
let vg_precharge_v = vecmin(gates)
let g_vout_max_v = g_vout_0p25_v
if g_vout_3p05_v > g_vout_max_v
  let g_vout_max_v = g_vout_3p05_v
end
print vgs_min_v vg_precharge_v g_vout_max_v i_vin_ua
print pedestal_0p25_mv pedestal_0p95_mv pedestal_1p65_mv pedestal_2p35_mv pedestal_3p05_mv
.endc

.end
