v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Written by thd_tb_sch.py: edit that script and run it again. Testbench of the active bench: the stimulus of thd_tb, and the mean supply current over 16 periods after one settling period.} -400 -300 0 0 0.3 0.3 {}
C {devices/vsource.sym} -400 0 0 0 {name=Vsupply value="\{vdd\}"}
N -400 -30 -400 -50 {lab=vdd}
C {lab_pin.sym} -400 -50 0 1 {name=l1 sig_type=std_logic lab=vdd}
N -400 30 -400 50 {lab=0}
C {lab_pin.sym} -400 50 0 1 {name=l2 sig_type=std_logic lab=0}
C {devices/vsource.sym} -250 0 0 0 {name=Ven value="\{vdd\}"}
N -250 -30 -250 -50 {lab=en}
C {lab_pin.sym} -250 -50 0 1 {name=l3 sig_type=std_logic lab=en}
N -250 30 -250 50 {lab=0}
C {lab_pin.sym} -250 50 0 1 {name=l4 sig_type=std_logic lab=0}
C {devices/vsource.sym} -100 0 0 0 {name=Vclk value="pulse(\{vdd\} 0 50n 0.1n 0.1n 49.9n 100n)"}
N -100 -30 -100 -50 {lab=clk}
C {lab_pin.sym} -100 -50 0 1 {name=l5 sig_type=std_logic lab=clk}
N -100 30 -100 50 {lab=0}
C {lab_pin.sym} -100 50 0 1 {name=l6 sig_type=std_logic lab=0}
C {devices/vsource.sym} -400 300 0 0 {name=Vsrc value="sin(1.65 1.4 1093750 0 0 0)"}
N -400 270 -400 250 {lab=src}
C {lab_pin.sym} -400 250 0 1 {name=l7 sig_type=std_logic lab=src}
N -400 330 -400 350 {lab=0}
C {lab_pin.sym} -400 350 0 1 {name=l8 sig_type=std_logic lab=0}
C {devices/res.sym} -250 300 0 0 {name=Rsrc value="\{rs\}" m=1}
N -250 270 -250 250 {lab=src}
C {lab_pin.sym} -250 250 0 1 {name=l9 sig_type=std_logic lab=src}
N -250 330 -250 350 {lab=vin}
C {lab_pin.sym} -250 350 0 1 {name=l10 sig_type=std_logic lab=vin}
C {track_hold.sym} 100 300 0 0 {name=xdut}
N 0 280 -20 280 {lab=vin}
C {lab_pin.sym} -20 280 0 0 {name=l11 sig_type=std_logic lab=vin}
N 200 280 220 280 {lab=vout}
C {lab_pin.sym} 220 280 0 1 {name=l12 sig_type=std_logic lab=vout}
N 0 320 -20 320 {lab=clk}
C {lab_pin.sym} -20 320 0 0 {name=l13 sig_type=std_logic lab=clk}
N 0 340 -20 340 {lab=en}
C {lab_pin.sym} -20 340 0 0 {name=l14 sig_type=std_logic lab=en}
N 100 220 100 200 {lab=vdd}
C {lab_pin.sym} 100 200 0 1 {name=l15 sig_type=std_logic lab=vdd}
N 100 380 100 400 {lab=0}
C {lab_pin.sym} 100 400 0 1 {name=l16 sig_type=std_logic lab=0}
C {sg13g2_pr/cap_cmim.sym} 400 300 0 0 {name=Cload model=cap_cmim w=3.6u l=3.6u m=1 spiceprefix=X}
N 400 270 400 250 {lab=vout}
C {lab_pin.sym} 400 250 0 1 {name=l17 sig_type=std_logic lab=vout}
N 400 330 400 350 {lab=0}
C {lab_pin.sym} 400 350 0 1 {name=l18 sig_type=std_logic lab=0}
C {devices/code_shown.sym} -400 600 0 0 {name=START_STATE only_toplevel=true value="* START STATE OF THE BLOCK: node names of xschem/track_hold.sch, change them with the block
* Start the nodes that no device holds in hold: the held value, p behind the off Ma and the
* middle node of the MNx stack
.ic v(vout)=1.65 v(xdut.p)=0.64 v(xdut.nx)=0
* Hint the operating point with the hold state of the main nodes, as the gate drive deck does
.nodeset v(xdut.g)=0 v(xdut.t)=3.3 v(xdut.b)=0 v(xdut.x)=3.3 v(xdut.z)=0 v(xdut.h)=3.3
+ v(xdut.hb)=0 v(xdut.vs1)=3.3 v(xdut.vs2)=3.3 v(xdut.vs2b)=0 v(xdut.s)=3.3 v(xdut.bp)=0
+ v(xdut.m)=0 v(xdut.hdo)=3.3 v(xdut.mpxg)=0 v(xdut.mbg)=0 v(xdut.k)=3.3 v(xdut.ntg)=0
+ v(xdut.gs)=0 v(xdut.gd)=0 v(xdut.gsb)=3.3 v(xdut.hbx)=0 v(xdut.hbxb)=3.3 v(xdut.lt)=0
+ v(xdut.lb)=3.3 v(xdut.lts)=3.3 v(xdut.cg)=3.3 v(xdut.cgb)=0 v(xdut.pg)=0 v(xdut.zb)=3.3
+ v(xdut.zbd)=3.3 v(xdut.cmd)=0 v(xdut.cmdb)=3.3 v(xdut.tgn)=0 v(xdut.tgp)=3.3 v(xdut.tgh)=3.3
+ v(xdut.botg)=3.3 v(xdut.nr)=0
* END OF THE START STATE"}
C {devices/code_shown.sym} 400 600 0 0 {name=NGSPICE only_toplevel=true value="* source resistance, 50 Ohm for thd and active; thd_source_4k7 sets 4.7 kOhm
.param rs=50
* Accuracy: runs of this deck at tt on the block as drawn (two-step turn-off), ngspice on one
* core of a shared machine (load 4 to 11 on 8 cores), THD and H2, H3 by FFT, and the run time:
*   reltol 1e-5, step 50 ps      -54.40 dB, H2 -61.35, H3 -56.17 dBc   916 s
*   reltol 1e-5, step 0.5 ns     -54.40 dB, H2 -61.35, H3 -56.17 dBc   573 s
*   reltol 1e-5, step 1 ns       stopped: time step too small at 3.05 us (a clock fall)
*   reltol 1e-4, step 1 ns       -54.32 dB, H2 -61.10, H3 -56.15 dBc   323 s
*   reltol 1e-4, step 0.5 ns     -54.32 dB, H2 -61.08, H3 -56.15 dBc   292 s   (this deck)
*   reltol 1e-4, step 5 ns       -54.31 dB, H2 -61.06, H3 -56.15 dBc   287 s
*   reltol 1e-4, 0.5 ns, gear    -54.24 dB, H2 -60.85, H3 -56.13 dBc   420 s
*   reltol 1e-4, trtol 20        -54.12 dB, H2 -60.61, H3 -56.00 dBc   271 s
*   reltol 1e-4, chgtol 1e-13    -54.03 dB, H2 -60.30, H3 -56.02 dBc   219 s
*   reltol 3e-4, step 0.5 ns     -54.01 dB, H2 -60.42, H3 -55.84 dBc   260 s
*   reltol 1e-3, step 0.5 ns     -54.01 dB, H2 -58.69, H3 -56.86 dBc   175 s
* reltol 1e-4 stays within 0.1 dB of 1e-5 in THD and 0.3 dB in H2, and the step below 5 ns moves
* nothing; the looser settings move H2 by 0.7 dB or more. The run at 5 ns took 154000 Newton
* iterations and rejected 29 % of its time points; a 1 us profile spent 85 % in device evaluation.
.option reltol=1e-4
.control
set num_threads=1
tran 0.1n 1750n 0 0.5n

* the source resistance that this run used
let rs_ohm = @rsrc[resistance]
print rs_ohm

* mean supply and vin currents over 16 periods from 150 ns, drawn into the block
meas tran i_supply avg i(vsupply) from=150n to=1750n
meas tran i_source avg i(vsrc) from=150n to=1750n
let i_avg_ua = -i_supply * 1e6
let i_vin_ua = -i_source * 1e6
print i_avg_ua i_vin_ua
.endc"}
