Track-and-hold standby current with the clock stopped high, stopped low and running

* Analysis bench: the supplies, clocks, enable and input are ideal sources, the input at 3.05 V
* through 50 Ohm. Three copies of the block, each on its own supply so that its current is read
* alone, all with en low. Copy high has its clock stopped high, copy low stopped low, and copy
* run a 10 MHz clock. Each current is the mean over four periods after two, from 225 ns to
* 625 ns (mid-hold at both ends), which leaves the capacitive currents of the nodes that only
* leakage moves at a few pA.
* The running copy's mean carries a numerical spread of a few nA: at ff_hot it read 2.0 nA,
* 4.0 nA and 3.4 nA with steps of at most 0.05 ns, 0.1 ns and 0.2 ns over ten periods, and
* -1.1 nA with 1 ns steps, against 0.85 nA with the clock stopped.
Vsup_high vdd_high 0 {vdd}
Vsup_low vdd_low 0 {vdd}
Vsup_run vdd_run 0 {vdd}
Ven en 0 0
Vclk_high clk_high 0 {vdd}
Vclk_low clk_low 0 0
Vclk_run clk_run 0 pulse({vdd} 0 50n 0.1n 0.1n 49.9n 100n)
Vsrc src 0 3.05
Rsrc src vin 50

Xdut_high vin vout_high clk_high en vdd_high 0 track_hold
Xdut_low vin vout_low clk_low en vdd_low 0 track_hold
Xdut_run vin vout_run clk_run en vdd_run 0 track_hold

* probe load, 20 fF at cap_typ
XCload_high vout_high 0 cap_cmim w=3.6u l=3.6u m=1
XCload_low vout_low 0 cap_cmim w=3.6u l=3.6u m=1
XCload_run vout_run 0 cap_cmim w=3.6u l=3.6u m=1

* Start the nodes that no device holds in hold: the held value, p behind the off Ma and the
* middle node of the MNx stack
.ic v(vout_high)=1.65 v(vout_low)=1.65 v(vout_run)=1.65
.ic v(xdut_high.p)=0.64 v(xdut_low.p)=0.64 v(xdut_run.p)=0.64
.ic v(xdut_high.nx)=0 v(xdut_low.nx)=0 v(xdut_run.nx)=0

* Hint the operating point with the hold state of each copy
.nodeset v(xdut_high.g)=0 v(xdut_high.t)=3.3 v(xdut_high.b)=0 v(xdut_high.x)=3.3 v(xdut_high.z)=0
+ v(xdut_high.h)=3.3 v(xdut_high.hb)=0 v(xdut_high.vs1)=3.3 v(xdut_high.vs2)=3.3 v(xdut_high.s)=3.3
+ v(xdut_high.bp)=0 v(xdut_high.m)=0 v(xdut_high.hdo)=3.3 v(xdut_high.mpxg)=0 v(xdut_high.mbg)=0
+ v(xdut_high.gs)=0 v(xdut_high.gd)=0 v(xdut_high.hbx)=0
+ v(xdut_high.lt)=0 v(xdut_high.lb)=3.3 v(xdut_high.cg)=3.3 v(xdut_high.zbd)=3.3 v(xdut_high.pg)=0 v(xdut_high.cgb)=0 v(xdut_high.cmd)=0 v(xdut_high.tgh)=3.3 v(xdut_high.tgn)=0 v(xdut_high.tgp)=3.3 v(xdut_high.botg)=3.3 v(xdut_high.nr)=0 v(xdut_high.lts)=3.3 v(xdut_high.cmdb)=3.3 v(xdut_high.zb)=3.3
.nodeset v(xdut_low.g)=0 v(xdut_low.t)=3.3 v(xdut_low.b)=0 v(xdut_low.x)=3.3 v(xdut_low.z)=0
+ v(xdut_low.h)=3.3 v(xdut_low.hb)=0 v(xdut_low.vs1)=3.3 v(xdut_low.vs2)=3.3 v(xdut_low.s)=3.3
+ v(xdut_low.bp)=0 v(xdut_low.m)=0 v(xdut_low.hdo)=3.3 v(xdut_low.mpxg)=0 v(xdut_low.mbg)=0
+ v(xdut_low.gs)=0 v(xdut_low.gd)=0 v(xdut_low.hbx)=0
+ v(xdut_low.lt)=0 v(xdut_low.lb)=3.3 v(xdut_low.cg)=3.3 v(xdut_low.zbd)=3.3 v(xdut_low.pg)=0 v(xdut_low.cgb)=0 v(xdut_low.cmd)=0 v(xdut_low.tgh)=3.3 v(xdut_low.tgn)=0 v(xdut_low.tgp)=3.3 v(xdut_low.botg)=3.3 v(xdut_low.nr)=0 v(xdut_low.lts)=3.3 v(xdut_low.cmdb)=3.3 v(xdut_low.zb)=3.3
.nodeset v(xdut_run.g)=0 v(xdut_run.t)=3.3 v(xdut_run.b)=0 v(xdut_run.x)=3.3 v(xdut_run.z)=0
+ v(xdut_run.h)=3.3 v(xdut_run.hb)=0 v(xdut_run.vs1)=3.3 v(xdut_run.vs2)=3.3 v(xdut_run.s)=3.3
+ v(xdut_run.bp)=0 v(xdut_run.m)=0 v(xdut_run.hdo)=3.3 v(xdut_run.mpxg)=0 v(xdut_run.mbg)=0
+ v(xdut_run.gs)=0 v(xdut_run.gd)=0 v(xdut_run.hbx)=0
+ v(xdut_run.lt)=0 v(xdut_run.lb)=3.3 v(xdut_run.cg)=3.3 v(xdut_run.zbd)=3.3 v(xdut_run.pg)=0 v(xdut_run.cgb)=0 v(xdut_run.cmd)=0 v(xdut_run.tgh)=3.3 v(xdut_run.tgn)=0 v(xdut_run.tgp)=3.3 v(xdut_run.botg)=3.3 v(xdut_run.nr)=0 v(xdut_run.lts)=3.3 v(xdut_run.cmdb)=3.3 v(xdut_run.zb)=3.3

.control
set num_threads=1

* four periods after two, steps of at most 0.2 ns
tran 0.2n 630n
meas tran i_high_avg avg i(vsup_high) from=225n to=625n
meas tran i_low_avg avg i(vsup_low) from=225n to=625n
meas tran i_run_avg avg i(vsup_run) from=225n to=625n
let i_standby_high_na = -i_high_avg * 1e9
let i_standby_low_na = -i_low_avg * 1e9
let i_standby_running_na = -i_run_avg * 1e9
let i_standby_na = i_standby_high_na
if i_standby_low_na > i_standby_na
  let i_standby_na = i_standby_low_na
end
print i_standby_high_na i_standby_low_na i_standby_na i_standby_running_na

* levels of the nodes that standby must define, 10 ns before the end, with the clock stopped low
meas tran p_low_v find v(xdut_low.p) at=620n
meas tran z_low_v find v(xdut_low.z) at=620n
meas tran x_low_v find v(xdut_low.x) at=620n
meas tran gs_low_v find v(xdut_low.gs) at=620n
meas tran t_low_v find v(xdut_low.t) at=620n
meas tran g_low_v find v(xdut_low.g) at=620n
.endc

.end
