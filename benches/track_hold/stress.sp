Track-and-hold device stress at both ends of the input range, with an enable edge and an input step

* Analysis bench: the supply, clock, enable and input sources are ideal, each input through
* 50 Ohm. Two copies of the block share the clock and the enable. Copy lo sits at 0.25 V and copy
* hi at 3.05 V. The enable rises at 20 ns, in hold, and the clock runs at 10 MHz, low (track) from
* 50 ns to 100 ns, so each copy runs three periods at its DC level (hold edges at 100, 200 and
* 300 ns). At 310 ns, in hold, the inputs step to the other end of the range in 0.5 ns, copy lo
* up and copy hi down, so the fourth track starts with the held value at the other end (rule 9)
* and its hold edge falls at 400 ns. benches/stress.py reads every node of the run and reports the
* part before 309 ns, after Mbp has closed again at the third hold edge at every corner, as
* stress and the rest as stress with the step.
Vsupply vdd 0 {vdd}
Ven en 0 pwl(0 0 20n 0 20.1n {vdd})
Vclk clk 0 pulse({vdd} 0 50n 0.1n 0.1n 49.9n 100n)

Vsrc_lo src_lo 0 pwl(0 0.25 310n 0.25 310.5n 3.05)
Vsrc_hi src_hi 0 pwl(0 3.05 310n 3.05 310.5n 0.25)
Rsrc_lo src_lo vin_lo 50
Rsrc_hi src_hi vin_hi 50

Xdut_lo vin_lo vout_lo clk en vdd 0 track_hold
Xdut_hi vin_hi vout_hi clk en vdd 0 track_hold

* probe load, 20 fF at cap_typ
XCload_lo vout_lo 0 cap_cmim w=3.6u l=3.6u m=1
XCload_hi vout_hi 0 cap_cmim w=3.6u l=3.6u m=1

* Start the nodes that no device holds in hold: the held value, p behind the off Ma and the
* middle node of the MNx stack
.ic v(vout_lo)=1.65 v(vout_hi)=1.65
.ic v(xdut_lo.p)=0.64 v(xdut_hi.p)=0.64
.ic v(xdut_lo.nx)=0 v(xdut_hi.nx)=0

* Hint the operating point with the hold state of each copy
.nodeset v(xdut_lo.g)=0 v(xdut_lo.t)=3.3 v(xdut_lo.b)=0 v(xdut_lo.x)=3.3 v(xdut_lo.z)=0 v(xdut_lo.h)=3.3
+ v(xdut_lo.hb)=0 v(xdut_lo.vs1)=3.3 v(xdut_lo.vs2)=3.3 v(xdut_lo.vs2b)=0 v(xdut_lo.s)=3.3 v(xdut_lo.bp)=0
+ v(xdut_lo.m)=0 v(xdut_lo.hdo)=3.3 v(xdut_lo.mpxg)=0 v(xdut_lo.mbg)=0 v(xdut_lo.k)=3.3 v(xdut_lo.ntg)=0
+ v(xdut_lo.gs)=0 v(xdut_lo.gd)=0 v(xdut_lo.gsb)=3.3 v(xdut_lo.hbx)=0 v(xdut_lo.hbxb)=3.3
+ v(xdut_lo.lt)=0 v(xdut_lo.lb)=3.3 v(xdut_lo.cg)=3.3 v(xdut_lo.zbd)=3.3 v(xdut_lo.pg)=0 v(xdut_lo.cgb)=0 v(xdut_lo.cmd)=0 v(xdut_lo.tgh)=3.3 v(xdut_lo.tgn)=0 v(xdut_lo.tgp)=3.3 v(xdut_lo.botg)=3.3 v(xdut_lo.nr)=0 v(xdut_lo.lts)=3.3 v(xdut_lo.cmdb)=3.3 v(xdut_lo.zb)=3.3
.nodeset v(xdut_hi.g)=0 v(xdut_hi.t)=3.3 v(xdut_hi.b)=0 v(xdut_hi.x)=3.3 v(xdut_hi.z)=0 v(xdut_hi.h)=3.3
+ v(xdut_hi.hb)=0 v(xdut_hi.vs1)=3.3 v(xdut_hi.vs2)=3.3 v(xdut_hi.vs2b)=0 v(xdut_hi.s)=3.3 v(xdut_hi.bp)=0
+ v(xdut_hi.m)=0 v(xdut_hi.hdo)=3.3 v(xdut_hi.mpxg)=0 v(xdut_hi.mbg)=0 v(xdut_hi.k)=3.3 v(xdut_hi.ntg)=0
+ v(xdut_hi.gs)=0 v(xdut_hi.gd)=0 v(xdut_hi.gsb)=3.3 v(xdut_hi.hbx)=0 v(xdut_hi.hbxb)=3.3
+ v(xdut_hi.lt)=0 v(xdut_hi.lb)=3.3 v(xdut_hi.cg)=3.3 v(xdut_hi.zbd)=3.3 v(xdut_hi.pg)=0 v(xdut_hi.cgb)=0 v(xdut_hi.cmd)=0 v(xdut_hi.tgh)=3.3 v(xdut_hi.tgn)=0 v(xdut_hi.tgp)=3.3 v(xdut_hi.botg)=3.3 v(xdut_hi.nr)=0 v(xdut_hi.lts)=3.3 v(xdut_hi.cmdb)=3.3 v(xdut_hi.zb)=3.3

.control
set num_threads=1
set filetype=ascii
save all

* four periods and the fourth hold edge, steps of at most 10 ps
tran 10p 420n 0 10p

* largest gate to held value, the rule 9 figure, before and after the step
let gate_vout_lo = v(xdut_lo.g) - v(vout_lo)
let gate_vout_hi = v(xdut_hi.g) - v(vout_hi)
meas tran g_vout_lo_v max gate_vout_lo from=0 to=309n
meas tran g_vout_hi_v max gate_vout_hi from=0 to=309n
meas tran step_g_vout_lo_v max gate_vout_lo from=309n to=420n
meas tran step_g_vout_hi_v max gate_vout_hi from=309n to=420n

* the whole run for benches/stress.py
write stress.raw all
.endc

.end
