v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {drive fingers in each device; wn and wp are the widths at drive 1} -240 -300 0 0 0.4 0.4 {}
N 20 -110 20 -130 {lab=vdd}
N -20 -80 -40 -80 {lab=a}
N 20 -50 20 -30 {lab=y}
N 20 -80 40 -80 {lab=vdd}
N 20 50 20 30 {lab=y}
N -20 80 -40 80 {lab=a}
N 20 110 20 130 {lab=vss}
N 20 80 40 80 {lab=vss}
C {ipin.sym} -240 -200 0 0 {name=p1 lab=a}
C {opin.sym} -140 -200 0 0 {name=p2 lab=y}
C {iopin.sym} -140 -180 0 0 {name=p3 lab=vdd}
C {iopin.sym} -140 -160 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -80 0 0 {name=MP
l=\{lpmos\}
w=\{drive*wp\}
ng=\{drive\}
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -130 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -40 -80 0 0 {name=l6 sig_type=std_logic lab=a}
C {lab_pin.sym} 20 -30 0 1 {name=l7 sig_type=std_logic lab=y}
C {lab_pin.sym} 40 -80 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 80 0 0 {name=MN
l=\{lnmos\}
w=\{drive*wn\}
ng=\{drive\}
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 30 0 1 {name=l9 sig_type=std_logic lab=y}
C {lab_pin.sym} -40 80 0 0 {name=l10 sig_type=std_logic lab=a}
C {lab_pin.sym} 20 130 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 40 80 0 1 {name=l12 sig_type=std_logic lab=vss}
