v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {nor2 of drive 1 on yb, then an inverter of drive fingers} -240 -300 0 0 0.4 0.4 {}
N 20 -190 20 -210 {lab=vdd}
N -20 -160 -40 -160 {lab=a}
N 20 -130 20 -110 {lab=m}
N 20 -160 40 -160 {lab=vdd}
N 20 -70 20 -90 {lab=m}
N -20 -40 -40 -40 {lab=b}
N 20 -10 20 10 {lab=yb}
N 20 -40 40 -40 {lab=vdd}
N -100 90 -100 70 {lab=yb}
N -140 120 -160 120 {lab=a}
N -100 150 -100 170 {lab=vss}
N -100 120 -80 120 {lab=vss}
N 80 90 80 70 {lab=yb}
N 40 120 20 120 {lab=b}
N 80 150 80 170 {lab=vss}
N 80 120 100 120 {lab=vss}
N 320 -70 320 -90 {lab=vdd}
N 280 -40 260 -40 {lab=yb}
N 320 -10 320 10 {lab=y}
N 320 -40 340 -40 {lab=vdd}
N 320 90 320 70 {lab=y}
N 280 120 260 120 {lab=yb}
N 320 150 320 170 {lab=vss}
N 320 120 340 120 {lab=vss}
C {ipin.sym} -240 -200 0 0 {name=p1 lab=a}
C {ipin.sym} -240 -180 0 0 {name=p2 lab=b}
C {opin.sym} -140 -200 0 0 {name=p3 lab=y}
C {iopin.sym} -140 -180 0 0 {name=p4 lab=vdd}
C {iopin.sym} -140 -160 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -160 0 0 {name=MPA
l=\{lpmos\}
w=\{2*wp\}
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -210 0 1 {name=l6 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -40 -160 0 0 {name=l7 sig_type=std_logic lab=a}
C {lab_pin.sym} 20 -110 0 1 {name=l8 sig_type=std_logic lab=m}
C {lab_pin.sym} 40 -160 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -40 0 0 {name=MPB
l=\{lpmos\}
w=\{2*wp\}
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -90 0 1 {name=l10 sig_type=std_logic lab=m}
C {lab_pin.sym} -40 -40 0 0 {name=l11 sig_type=std_logic lab=b}
C {lab_pin.sym} 20 10 0 1 {name=l12 sig_type=std_logic lab=yb}
C {lab_pin.sym} 40 -40 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} -120 120 0 0 {name=MNA
l=\{lnmos\}
w=\{wn\}
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -100 70 0 1 {name=l14 sig_type=std_logic lab=yb}
C {lab_pin.sym} -160 120 0 0 {name=l15 sig_type=std_logic lab=a}
C {lab_pin.sym} -100 170 0 1 {name=l16 sig_type=std_logic lab=vss}
C {lab_pin.sym} -80 120 0 1 {name=l17 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 60 120 0 0 {name=MNB
l=\{lnmos\}
w=\{wn\}
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 80 70 0 1 {name=l18 sig_type=std_logic lab=yb}
C {lab_pin.sym} 20 120 0 0 {name=l19 sig_type=std_logic lab=b}
C {lab_pin.sym} 80 170 0 1 {name=l20 sig_type=std_logic lab=vss}
C {lab_pin.sym} 100 120 0 1 {name=l21 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -40 0 0 {name=MP
l=\{lpmos\}
w=\{drive*wp\}
ng=\{drive\}
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 320 -90 0 1 {name=l22 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 260 -40 0 0 {name=l23 sig_type=std_logic lab=yb}
C {lab_pin.sym} 320 10 0 1 {name=l24 sig_type=std_logic lab=y}
C {lab_pin.sym} 340 -40 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 120 0 0 {name=MN
l=\{lnmos\}
w=\{drive*wn\}
ng=\{drive\}
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 70 0 1 {name=l26 sig_type=std_logic lab=y}
C {lab_pin.sym} 260 120 0 0 {name=l27 sig_type=std_logic lab=yb}
C {lab_pin.sym} 320 170 0 1 {name=l28 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 120 0 1 {name=l29 sig_type=std_logic lab=vss}
