v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {four long-channel stages, each loaded by a square cap_cmim of the given side} -240 -300 0 0 0.4 0.4 {}
N 20 -110 20 -130 {lab=vdd}
N -20 -80 -40 -80 {lab=a}
N 20 -50 20 -30 {lab=n1}
N 20 -80 40 -80 {lab=vdd}
N 20 50 20 30 {lab=n1}
N -20 80 -40 80 {lab=a}
N 20 110 20 130 {lab=vss}
N 20 80 40 80 {lab=vss}
N 100 50 100 30 {lab=n1}
N 100 110 100 130 {lab=vss}
N 220 -110 220 -130 {lab=vdd}
N 180 -80 160 -80 {lab=n1}
N 220 -50 220 -30 {lab=n2}
N 220 -80 240 -80 {lab=vdd}
N 220 50 220 30 {lab=n2}
N 180 80 160 80 {lab=n1}
N 220 110 220 130 {lab=vss}
N 220 80 240 80 {lab=vss}
N 300 50 300 30 {lab=n2}
N 300 110 300 130 {lab=vss}
N 420 -110 420 -130 {lab=vdd}
N 380 -80 360 -80 {lab=n2}
N 420 -50 420 -30 {lab=n3}
N 420 -80 440 -80 {lab=vdd}
N 420 50 420 30 {lab=n3}
N 380 80 360 80 {lab=n2}
N 420 110 420 130 {lab=vss}
N 420 80 440 80 {lab=vss}
N 500 50 500 30 {lab=n3}
N 500 110 500 130 {lab=vss}
N 620 -110 620 -130 {lab=vdd}
N 580 -80 560 -80 {lab=n3}
N 620 -50 620 -30 {lab=y}
N 620 -80 640 -80 {lab=vdd}
N 620 50 620 30 {lab=y}
N 580 80 560 80 {lab=n3}
N 620 110 620 130 {lab=vss}
N 620 80 640 80 {lab=vss}
N 700 50 700 30 {lab=y}
N 700 110 700 130 {lab=vss}
C {ipin.sym} -240 -200 0 0 {name=p1 lab=a}
C {opin.sym} -140 -200 0 0 {name=p2 lab=y}
C {iopin.sym} -140 -180 0 0 {name=p3 lab=vdd}
C {iopin.sym} -140 -160 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -80 0 0 {name=MP1
l=\{length\}
w=\{wp\}
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -130 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -40 -80 0 0 {name=l6 sig_type=std_logic lab=a}
C {lab_pin.sym} 20 -30 0 1 {name=l7 sig_type=std_logic lab=n1}
C {lab_pin.sym} 40 -80 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 80 0 0 {name=MN1
l=\{length\}
w=\{wn\}
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 30 0 1 {name=l9 sig_type=std_logic lab=n1}
C {lab_pin.sym} -40 80 0 0 {name=l10 sig_type=std_logic lab=a}
C {lab_pin.sym} 20 130 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 40 80 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 100 80 0 0 {name=C1
model=cap_cmim
w=\{side\}
l=\{side\}
m=1
spiceprefix=X
}
C {lab_pin.sym} 100 30 0 0 {name=l13 sig_type=std_logic lab=n1}
C {lab_pin.sym} 100 130 0 0 {name=l14 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -80 0 0 {name=MP2
l=\{length\}
w=\{wp\}
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 -130 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 160 -80 0 0 {name=l16 sig_type=std_logic lab=n1}
C {lab_pin.sym} 220 -30 0 1 {name=l17 sig_type=std_logic lab=n2}
C {lab_pin.sym} 240 -80 0 1 {name=l18 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 80 0 0 {name=MN2
l=\{length\}
w=\{wn\}
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 30 0 1 {name=l19 sig_type=std_logic lab=n2}
C {lab_pin.sym} 160 80 0 0 {name=l20 sig_type=std_logic lab=n1}
C {lab_pin.sym} 220 130 0 1 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 240 80 0 1 {name=l22 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 300 80 0 0 {name=C2
model=cap_cmim
w=\{side\}
l=\{side\}
m=1
spiceprefix=X
}
C {lab_pin.sym} 300 30 0 0 {name=l23 sig_type=std_logic lab=n2}
C {lab_pin.sym} 300 130 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -80 0 0 {name=MP3
l=\{length\}
w=\{wp\}
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 -130 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 360 -80 0 0 {name=l26 sig_type=std_logic lab=n2}
C {lab_pin.sym} 420 -30 0 1 {name=l27 sig_type=std_logic lab=n3}
C {lab_pin.sym} 440 -80 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 80 0 0 {name=MN3
l=\{length\}
w=\{wn\}
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 30 0 1 {name=l29 sig_type=std_logic lab=n3}
C {lab_pin.sym} 360 80 0 0 {name=l30 sig_type=std_logic lab=n2}
C {lab_pin.sym} 420 130 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 80 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 500 80 0 0 {name=C3
model=cap_cmim
w=\{side\}
l=\{side\}
m=1
spiceprefix=X
}
C {lab_pin.sym} 500 30 0 0 {name=l33 sig_type=std_logic lab=n3}
C {lab_pin.sym} 500 130 0 0 {name=l34 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -80 0 0 {name=MP4
l=\{length\}
w=\{wp\}
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 -130 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 560 -80 0 0 {name=l36 sig_type=std_logic lab=n3}
C {lab_pin.sym} 620 -30 0 1 {name=l37 sig_type=std_logic lab=y}
C {lab_pin.sym} 640 -80 0 1 {name=l38 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 80 0 0 {name=MN4
l=\{length\}
w=\{wn\}
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 30 0 1 {name=l39 sig_type=std_logic lab=y}
C {lab_pin.sym} 560 80 0 0 {name=l40 sig_type=std_logic lab=n3}
C {lab_pin.sym} 620 130 0 1 {name=l41 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 80 0 1 {name=l42 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 700 80 0 0 {name=C4
model=cap_cmim
w=\{side\}
l=\{side\}
m=1
spiceprefix=X
}
C {lab_pin.sym} 700 30 0 0 {name=l43 sig_type=std_logic lab=y}
C {lab_pin.sym} 700 130 0 0 {name=l44 sig_type=std_logic lab=vss}
