v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Written by track_hold_sch.py: edit that script and run it again. Bootstrapped switch with pre-charge (Ma, Mblk), bottom-plate sampling (Mbp) and the interlocks of rules 1 to 10. MS is cut off by the two-step turn-off of rule 5 (MNbot grounds b, then MNoff on hdo finishes g through MNcas). The one-fall cut-off of rule 11, with its pull device, domain latch and MPcon's own gate node, is left for a later issue, so MPcon's gate is x. hd is h AND (h delayed by hb1 and hb3); it appears as k (Mb) and hdm (MPx). The transmission gate (MTGn on hb, MTGp on h) opens 0.1 ns before Mbp at tt, and VS2 rises 0.3 ns after it.} -400 -700 0 0 0.3 0.3 {}
C {ipin.sym} -400 -500 0 0 {name=p1 lab=vin}
C {opin.sym} -400 -480 0 0 {name=p2 lab=vout}
C {ipin.sym} -400 -460 0 0 {name=p3 lab=clk}
C {ipin.sym} -400 -440 0 0 {name=p4 lab=en}
C {iopin.sym} -400 -420 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 -400 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MS
w=8u
l=0.6u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 20 -30 20 -50 {lab=vin}
C {lab_pin.sym} 20 -50 0 1 {name=l1 sig_type=std_logic lab=vin}
N -20 0 -40 0 {lab=g}
C {lab_pin.sym} -40 0 0 0 {name=l2 sig_type=std_logic lab=g}
N 20 30 20 50 {lab=vout}
C {lab_pin.sym} 20 50 0 1 {name=l3 sig_type=std_logic lab=vout}
N 20 0 40 0 {lab=vss}
C {lab_pin.sym} 40 0 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 250 0 0 0 {name=CH
model=cap_cmim
w=25.77u
l=25.77u
m=1
spiceprefix=X
}
N 250 -30 250 -50 {lab=vout}
C {lab_pin.sym} 250 -50 0 1 {name=l5 sig_type=std_logic lab=vout}
N 250 30 250 50 {lab=bp}
C {lab_pin.sym} 250 50 0 1 {name=l6 sig_type=std_logic lab=bp}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 0 0 0 {name=Mbp
w=30u
l=0.6u
ng=6
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 520 -30 520 -50 {lab=bp}
C {lab_pin.sym} 520 -50 0 1 {name=l7 sig_type=std_logic lab=bp}
N 480 0 460 0 {lab=s}
C {lab_pin.sym} 460 0 0 0 {name=l8 sig_type=std_logic lab=s}
N 520 30 520 50 {lab=vss}
C {lab_pin.sym} 520 50 0 1 {name=l9 sig_type=std_logic lab=vss}
N 520 0 540 0 {lab=vss}
C {lab_pin.sym} 540 0 0 1 {name=l10 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 300 0 0 {name=Cboot
model=cap_cmim
w=21.04u
l=21.04u
m=1
spiceprefix=X
}
N 0 270 0 250 {lab=t}
C {lab_pin.sym} 0 250 0 1 {name=l11 sig_type=std_logic lab=t}
N 0 330 0 350 {lab=b}
C {lab_pin.sym} 0 350 0 1 {name=l12 sig_type=std_logic lab=b}
C {sg13g2_pr/sg13_hv_pmos.sym} 250 300 0 0 {name=MPchg
w=2u
l=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 270 330 270 350 {lab=t}
C {lab_pin.sym} 270 350 0 1 {name=l13 sig_type=std_logic lab=t}
N 230 300 210 300 {lab=z}
C {lab_pin.sym} 210 300 0 0 {name=l14 sig_type=std_logic lab=z}
N 270 270 270 250 {lab=vdd}
C {lab_pin.sym} 270 250 0 1 {name=l15 sig_type=std_logic lab=vdd}
N 270 300 290 300 {lab=t}
C {lab_pin.sym} 290 300 0 1 {name=l16 sig_type=std_logic lab=t}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 300 0 0 {name=MNbot
w=1u
l=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 520 270 520 250 {lab=b}
C {lab_pin.sym} 520 250 0 1 {name=l17 sig_type=std_logic lab=b}
N 480 300 460 300 {lab=vs2}
C {lab_pin.sym} 460 300 0 0 {name=l18 sig_type=std_logic lab=vs2}
N 520 330 520 350 {lab=vss}
C {lab_pin.sym} 520 350 0 1 {name=l19 sig_type=std_logic lab=vss}
N 520 300 540 300 {lab=vss}
C {lab_pin.sym} 540 300 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 750 300 0 0 {name=Rin
w=0.5e-6
l=19e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 750 270 750 250 {lab=vin}
C {lab_pin.sym} 750 250 0 1 {name=l21 sig_type=std_logic lab=vin}
N 750 330 750 350 {lab=vr}
C {lab_pin.sym} 750 350 0 1 {name=l22 sig_type=std_logic lab=vr}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 300 0 0 {name=MTGn
w=2u
l=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1020 270 1020 250 {lab=vr}
C {lab_pin.sym} 1020 250 0 1 {name=l23 sig_type=std_logic lab=vr}
N 980 300 960 300 {lab=hb}
C {lab_pin.sym} 960 300 0 0 {name=l24 sig_type=std_logic lab=hb}
N 1020 330 1020 350 {lab=ntg}
C {lab_pin.sym} 1020 350 0 1 {name=l25 sig_type=std_logic lab=ntg}
N 1020 300 1040 300 {lab=vss}
C {lab_pin.sym} 1040 300 0 1 {name=l26 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1250 300 0 0 {name=MTGp
w=4u
l=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1270 330 1270 350 {lab=ntg}
C {lab_pin.sym} 1270 350 0 1 {name=l27 sig_type=std_logic lab=ntg}
N 1230 300 1210 300 {lab=h}
C {lab_pin.sym} 1210 300 0 0 {name=l28 sig_type=std_logic lab=h}
N 1270 270 1270 250 {lab=vr}
C {lab_pin.sym} 1270 250 0 1 {name=l29 sig_type=std_logic lab=vr}
N 1270 300 1290 300 {lab=vdd}
C {lab_pin.sym} 1290 300 0 1 {name=l30 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 300 0 0 {name=MNtg
w=0.5u
l=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1520 270 1520 250 {lab=ntg}
C {lab_pin.sym} 1520 250 0 1 {name=l31 sig_type=std_logic lab=ntg}
N 1480 300 1460 300 {lab=h}
C {lab_pin.sym} 1460 300 0 0 {name=l32 sig_type=std_logic lab=h}
N 1520 330 1520 350 {lab=vss}
C {lab_pin.sym} 1520 350 0 1 {name=l33 sig_type=std_logic lab=vss}
N 1520 300 1540 300 {lab=vss}
C {lab_pin.sym} 1540 300 0 1 {name=l34 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1750 300 0 0 {name=MNin
w=2u
l=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1770 270 1770 250 {lab=ntg}
C {lab_pin.sym} 1770 250 0 1 {name=l35 sig_type=std_logic lab=ntg}
N 1730 300 1710 300 {lab=z}
C {lab_pin.sym} 1710 300 0 0 {name=l36 sig_type=std_logic lab=z}
N 1770 330 1770 350 {lab=b}
C {lab_pin.sym} 1770 350 0 1 {name=l37 sig_type=std_logic lab=b}
N 1770 300 1790 300 {lab=vss}
C {lab_pin.sym} 1790 300 0 1 {name=l38 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 300 0 0 {name=MPcon
w=3u
l=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 2020 330 2020 350 {lab=g}
C {lab_pin.sym} 2020 350 0 1 {name=l39 sig_type=std_logic lab=g}
N 1980 300 1960 300 {lab=x}
C {lab_pin.sym} 1960 300 0 0 {name=l40 sig_type=std_logic lab=x}
N 2020 270 2020 250 {lab=t}
C {lab_pin.sym} 2020 250 0 1 {name=l41 sig_type=std_logic lab=t}
N 2020 300 2040 300 {lab=t}
C {lab_pin.sym} 2040 300 0 1 {name=l42 sig_type=std_logic lab=t}
C {sg13g2_pr/sg13_hv_pmos.sym} 2250 300 0 0 {name=MPxs
w=0.5u
l=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 2270 330 2270 350 {lab=nx}
C {lab_pin.sym} 2270 350 0 1 {name=l43 sig_type=std_logic lab=nx}
N 2230 300 2210 300 {lab=vs2}
C {lab_pin.sym} 2210 300 0 0 {name=l44 sig_type=std_logic lab=vs2}
N 2270 270 2270 250 {lab=x}
C {lab_pin.sym} 2270 250 0 1 {name=l45 sig_type=std_logic lab=x}
N 2270 300 2290 300 {lab=vdd}
C {lab_pin.sym} 2290 300 0 1 {name=l46 sig_type=std_logic lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 2500 300 0 0 {name=Cnx
model=cap_cmim
w=1.8u
l=1.8u
m=1
spiceprefix=X
}
N 2500 270 2500 250 {lab=nx}
C {lab_pin.sym} 2500 250 0 1 {name=l47 sig_type=std_logic lab=nx}
N 2500 330 2500 350 {lab=vss}
C {lab_pin.sym} 2500 350 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2750 300 0 0 {name=MNx
w=1u
l=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 2770 270 2770 250 {lab=nx}
C {lab_pin.sym} 2770 250 0 1 {name=l49 sig_type=std_logic lab=nx}
N 2730 300 2710 300 {lab=z}
C {lab_pin.sym} 2710 300 0 0 {name=l50 sig_type=std_logic lab=z}
N 2770 330 2770 350 {lab=b}
C {lab_pin.sym} 2770 350 0 1 {name=l51 sig_type=std_logic lab=b}
N 2770 300 2790 300 {lab=vss}
C {lab_pin.sym} 2790 300 0 1 {name=l52 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 300 0 0 {name=Mb
w=1u
l=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 3020 270 3020 250 {lab=x}
C {lab_pin.sym} 3020 250 0 1 {name=l53 sig_type=std_logic lab=x}
N 2980 300 2960 300 {lab=mbg}
C {lab_pin.sym} 2960 300 0 0 {name=l54 sig_type=std_logic lab=mbg}
N 3020 330 3020 350 {lab=b}
C {lab_pin.sym} 3020 350 0 1 {name=l55 sig_type=std_logic lab=b}
N 3020 300 3040 300 {lab=vss}
C {lab_pin.sym} 3040 300 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 3250 300 0 0 {name=MPx
w=2u
l=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 3270 330 3270 350 {lab=x}
C {lab_pin.sym} 3270 350 0 1 {name=l57 sig_type=std_logic lab=x}
N 3230 300 3210 300 {lab=mpxg}
C {lab_pin.sym} 3210 300 0 0 {name=l58 sig_type=std_logic lab=mpxg}
N 3270 270 3270 250 {lab=vdd}
C {lab_pin.sym} 3270 250 0 1 {name=l59 sig_type=std_logic lab=vdd}
N 3270 300 3290 300 {lab=vdd}
C {lab_pin.sym} 3290 300 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 3500 300 0 0 {name=MPtb
w=3u
l=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 3520 330 3520 350 {lab=z}
C {lab_pin.sym} 3520 350 0 1 {name=l61 sig_type=std_logic lab=z}
N 3480 300 3460 300 {lab=x}
C {lab_pin.sym} 3460 300 0 0 {name=l62 sig_type=std_logic lab=x}
N 3520 270 3520 250 {lab=t}
C {lab_pin.sym} 3520 250 0 1 {name=l63 sig_type=std_logic lab=t}
N 3520 300 3540 300 {lab=t}
C {lab_pin.sym} 3540 300 0 1 {name=l64 sig_type=std_logic lab=t}
C {sg13g2_pr/sg13_hv_nmos.sym} 3750 300 0 0 {name=MNtb
w=0.5u
l=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 3770 270 3770 250 {lab=z}
C {lab_pin.sym} 3770 250 0 1 {name=l65 sig_type=std_logic lab=z}
N 3730 300 3710 300 {lab=x}
C {lab_pin.sym} 3710 300 0 0 {name=l66 sig_type=std_logic lab=x}
N 3770 330 3770 350 {lab=b}
C {lab_pin.sym} 3770 350 0 1 {name=l67 sig_type=std_logic lab=b}
N 3770 300 3790 300 {lab=vss}
C {lab_pin.sym} 3790 300 0 1 {name=l68 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=MNcas
w=4u
l=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 20 570 20 550 {lab=g}
C {lab_pin.sym} 20 550 0 1 {name=l69 sig_type=std_logic lab=g}
N -20 600 -40 600 {lab=x}
C {lab_pin.sym} -40 600 0 0 {name=l70 sig_type=std_logic lab=x}
N 20 630 20 650 {lab=m}
C {lab_pin.sym} 20 650 0 1 {name=l71 sig_type=std_logic lab=m}
N 20 600 40 600 {lab=vss}
C {lab_pin.sym} 40 600 0 1 {name=l72 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 250 600 0 0 {name=MNoff
w=2u
l=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 270 570 270 550 {lab=m}
C {lab_pin.sym} 270 550 0 1 {name=l73 sig_type=std_logic lab=m}
N 230 600 210 600 {lab=hdo}
C {lab_pin.sym} 210 600 0 0 {name=l74 sig_type=std_logic lab=hdo}
N 270 630 270 650 {lab=vss}
C {lab_pin.sym} 270 650 0 1 {name=l75 sig_type=std_logic lab=vss}
N 270 600 290 600 {lab=vss}
C {lab_pin.sym} 290 600 0 1 {name=l76 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 500 600 0 0 {name=Cm
model=cap_cmim
w=6.3u
l=6.3u
m=1
spiceprefix=X
}
N 500 570 500 550 {lab=m}
C {lab_pin.sym} 500 550 0 1 {name=l77 sig_type=std_logic lab=m}
N 500 630 500 650 {lab=vss}
C {lab_pin.sym} 500 650 0 1 {name=l78 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 750 600 0 0 {name=MPclamp
w=1u
l=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 770 630 770 650 {lab=m}
C {lab_pin.sym} 770 650 0 1 {name=l79 sig_type=std_logic lab=m}
N 730 600 710 600 {lab=vs2}
C {lab_pin.sym} 710 600 0 0 {name=l80 sig_type=std_logic lab=vs2}
N 770 570 770 550 {lab=vdd}
C {lab_pin.sym} 770 550 0 1 {name=l81 sig_type=std_logic lab=vdd}
N 770 600 790 600 {lab=vdd}
C {lab_pin.sym} 790 600 0 1 {name=l82 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 600 0 0 {name=Ma
w=2u
l=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1020 630 1020 650 {lab=p}
C {lab_pin.sym} 1020 650 0 1 {name=l83 sig_type=std_logic lab=p}
N 980 600 960 600 {lab=vs1}
C {lab_pin.sym} 960 600 0 0 {name=l84 sig_type=std_logic lab=vs1}
N 1020 570 1020 550 {lab=vdd}
C {lab_pin.sym} 1020 550 0 1 {name=l85 sig_type=std_logic lab=vdd}
N 1020 600 1040 600 {lab=vdd}
C {lab_pin.sym} 1040 600 0 1 {name=l86 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1250 600 0 0 {name=Mblk
w=1u
l=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1270 630 1270 650 {lab=g}
C {lab_pin.sym} 1270 650 0 1 {name=l87 sig_type=std_logic lab=g}
N 1230 600 1210 600 {lab=z}
C {lab_pin.sym} 1210 600 0 0 {name=l88 sig_type=std_logic lab=z}
N 1270 570 1270 550 {lab=p}
C {lab_pin.sym} 1270 550 0 1 {name=l89 sig_type=std_logic lab=p}
N 1270 600 1290 600 {lab=t}
C {lab_pin.sym} 1290 600 0 1 {name=l90 sig_type=std_logic lab=t}
C {sg13g2_pr/cap_cmim.sym} 1500 600 0 0 {name=Cp
model=cap_cmim
w=4.4u
l=4.4u
m=1
spiceprefix=X
}
N 1500 570 1500 550 {lab=p}
C {lab_pin.sym} 1500 550 0 1 {name=l91 sig_type=std_logic lab=p}
N 1500 630 1500 650 {lab=vdd}
C {lab_pin.sym} 1500 650 0 1 {name=l92 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1750 600 0 0 {name=MNsense
w=1u
l=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1770 570 1770 550 {lab=g}
C {lab_pin.sym} 1770 550 0 1 {name=l93 sig_type=std_logic lab=g}
N 1730 600 1710 600 {lab=vdd}
C {lab_pin.sym} 1710 600 0 0 {name=l94 sig_type=std_logic lab=vdd}
N 1770 630 1770 650 {lab=gs}
C {lab_pin.sym} 1770 650 0 1 {name=l95 sig_type=std_logic lab=gs}
N 1770 600 1790 600 {lab=vss}
C {lab_pin.sym} 1790 600 0 1 {name=l96 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 600 0 0 {name=MPkeep
w=0.3u
l=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 2020 630 2020 650 {lab=gs}
C {lab_pin.sym} 2020 650 0 1 {name=l97 sig_type=std_logic lab=gs}
N 1980 600 1960 600 {lab=gsb}
C {lab_pin.sym} 1960 600 0 0 {name=l98 sig_type=std_logic lab=gsb}
N 2020 570 2020 550 {lab=vdd}
C {lab_pin.sym} 2020 550 0 1 {name=l99 sig_type=std_logic lab=vdd}
N 2020 600 2040 600 {lab=vdd}
C {lab_pin.sym} 2040 600 0 1 {name=l100 sig_type=std_logic lab=vdd}
C {inverter.sym} 0 900 0 0 {name=xenb drive=1 wn=1u wp=2u lnmos=0.6u lpmos=0.5u}
N -60 900 -80 900 {lab=en}
C {lab_pin.sym} -80 900 0 0 {name=l101 sig_type=std_logic lab=en}
N 60 900 80 900 {lab=enb}
C {lab_pin.sym} 80 900 0 1 {name=l102 sig_type=std_logic lab=enb}
N 0 860 0 840 {lab=vdd}
C {lab_pin.sym} 0 840 0 1 {name=l103 sig_type=std_logic lab=vdd}
N 0 940 0 960 {lab=vss}
C {lab_pin.sym} 0 960 0 1 {name=l104 sig_type=std_logic lab=vss}
C {nor2.sym} 250 900 0 0 {name=xhb wn=2u wp=2u lnmos=0.6u lpmos=0.5u}
N 190 880 170 880 {lab=enb}
C {lab_pin.sym} 170 880 0 0 {name=l105 sig_type=std_logic lab=enb}
N 190 920 170 920 {lab=clk}
C {lab_pin.sym} 170 920 0 0 {name=l106 sig_type=std_logic lab=clk}
N 310 900 330 900 {lab=hb}
C {lab_pin.sym} 330 900 0 1 {name=l107 sig_type=std_logic lab=hb}
N 250 840 250 820 {lab=vdd}
C {lab_pin.sym} 250 820 0 1 {name=l108 sig_type=std_logic lab=vdd}
N 250 960 250 980 {lab=vss}
C {lab_pin.sym} 250 980 0 1 {name=l109 sig_type=std_logic lab=vss}
C {inverter.sym} 500 900 0 0 {name=xh drive=1 wn=1u wp=2u lnmos=0.6u lpmos=0.5u}
N 440 900 420 900 {lab=hb}
C {lab_pin.sym} 420 900 0 0 {name=l110 sig_type=std_logic lab=hb}
N 560 900 580 900 {lab=h}
C {lab_pin.sym} 580 900 0 1 {name=l111 sig_type=std_logic lab=h}
N 500 860 500 840 {lab=vdd}
C {lab_pin.sym} 500 840 0 1 {name=l112 sig_type=std_logic lab=vdd}
N 500 940 500 960 {lab=vss}
C {lab_pin.sym} 500 960 0 1 {name=l113 sig_type=std_logic lab=vss}
C {inverter.sym} 750 900 0 0 {name=xgsb drive=1 wn=1u wp=2u lnmos=0.6u lpmos=0.5u}
N 690 900 670 900 {lab=gs}
C {lab_pin.sym} 670 900 0 0 {name=l114 sig_type=std_logic lab=gs}
N 810 900 830 900 {lab=gsb}
C {lab_pin.sym} 830 900 0 1 {name=l115 sig_type=std_logic lab=gsb}
N 750 860 750 840 {lab=vdd}
C {lab_pin.sym} 750 840 0 1 {name=l116 sig_type=std_logic lab=vdd}
N 750 940 750 960 {lab=vss}
C {lab_pin.sym} 750 960 0 1 {name=l117 sig_type=std_logic lab=vss}
C {delay.sym} 1000 900 0 0 {name=xgd wn=0.3u wp=0.6u length=1u side=2u}
N 940 900 920 900 {lab=gs}
C {lab_pin.sym} 920 900 0 0 {name=l118 sig_type=std_logic lab=gs}
N 1060 900 1080 900 {lab=gd}
C {lab_pin.sym} 1080 900 0 1 {name=l119 sig_type=std_logic lab=gd}
N 1000 840 1000 820 {lab=vdd}
C {lab_pin.sym} 1000 820 0 1 {name=l120 sig_type=std_logic lab=vdd}
N 1000 960 1000 980 {lab=vss}
C {lab_pin.sym} 1000 980 0 1 {name=l121 sig_type=std_logic lab=vss}
C {or2.sym} 1250 900 0 0 {name=xvs1 wn=1u wp=2u lnmos=0.6u lpmos=0.5u}
N 1190 880 1170 880 {lab=gd}
C {lab_pin.sym} 1170 880 0 0 {name=l122 sig_type=std_logic lab=gd}
N 1190 920 1170 920 {lab=h}
C {lab_pin.sym} 1170 920 0 0 {name=l123 sig_type=std_logic lab=h}
N 1310 900 1330 900 {lab=vs1}
C {lab_pin.sym} 1330 900 0 1 {name=l124 sig_type=std_logic lab=vs1}
N 1250 840 1250 820 {lab=vdd}
C {lab_pin.sym} 1250 820 0 1 {name=l125 sig_type=std_logic lab=vdd}
N 1250 960 1250 980 {lab=vss}
C {lab_pin.sym} 1250 980 0 1 {name=l126 sig_type=std_logic lab=vss}
C {delay.sym} 1500 900 0 0 {name=xhb1 wn=0.3u wp=0.6u length=0.6u side=2u}
N 1440 900 1420 900 {lab=hb}
C {lab_pin.sym} 1420 900 0 0 {name=l127 sig_type=std_logic lab=hb}
N 1560 900 1580 900 {lab=hb1}
C {lab_pin.sym} 1580 900 0 1 {name=l128 sig_type=std_logic lab=hb1}
N 1500 840 1500 820 {lab=vdd}
C {lab_pin.sym} 1500 820 0 1 {name=l129 sig_type=std_logic lab=vdd}
N 1500 960 1500 980 {lab=vss}
C {lab_pin.sym} 1500 980 0 1 {name=l130 sig_type=std_logic lab=vss}
C {delay.sym} 1750 900 0 0 {name=xhb3 wn=0.3u wp=0.6u length=1u side=2u}
N 1690 900 1670 900 {lab=hb1}
C {lab_pin.sym} 1670 900 0 0 {name=l131 sig_type=std_logic lab=hb1}
N 1810 900 1830 900 {lab=hb3}
C {lab_pin.sym} 1830 900 0 1 {name=l132 sig_type=std_logic lab=hb3}
N 1750 840 1750 820 {lab=vdd}
C {lab_pin.sym} 1750 820 0 1 {name=l133 sig_type=std_logic lab=vdd}
N 1750 960 1750 980 {lab=vss}
C {lab_pin.sym} 1750 980 0 1 {name=l134 sig_type=std_logic lab=vss}
C {delay.sym} 2000 900 0 0 {name=xhb35 wn=0.3u wp=0.6u length=0.6u side=2u}
N 1940 900 1920 900 {lab=hb3}
C {lab_pin.sym} 1920 900 0 0 {name=l135 sig_type=std_logic lab=hb3}
N 2060 900 2080 900 {lab=hb35}
C {lab_pin.sym} 2080 900 0 1 {name=l136 sig_type=std_logic lab=hb35}
N 2000 840 2000 820 {lab=vdd}
C {lab_pin.sym} 2000 820 0 1 {name=l137 sig_type=std_logic lab=vdd}
N 2000 960 2000 980 {lab=vss}
C {lab_pin.sym} 2000 980 0 1 {name=l138 sig_type=std_logic lab=vss}
C {delay.sym} 2250 900 0 0 {name=xhb6 wn=0.3u wp=0.6u length=1u side=2u}
N 2190 900 2170 900 {lab=hb35}
C {lab_pin.sym} 2170 900 0 0 {name=l139 sig_type=std_logic lab=hb35}
N 2310 900 2330 900 {lab=hb6}
C {lab_pin.sym} 2330 900 0 1 {name=l140 sig_type=std_logic lab=hb6}
N 2250 840 2250 820 {lab=vdd}
C {lab_pin.sym} 2250 820 0 1 {name=l141 sig_type=std_logic lab=vdd}
N 2250 960 2250 980 {lab=vss}
C {lab_pin.sym} 2250 980 0 1 {name=l142 sig_type=std_logic lab=vss}
C {inverter.sym} 2500 900 0 0 {name=xhb1i drive=1 wn=1u wp=2u lnmos=0.6u lpmos=0.5u}
N 2440 900 2420 900 {lab=hb1}
C {lab_pin.sym} 2420 900 0 0 {name=l143 sig_type=std_logic lab=hb1}
N 2560 900 2580 900 {lab=hb1n}
C {lab_pin.sym} 2580 900 0 1 {name=l144 sig_type=std_logic lab=hb1n}
N 2500 860 2500 840 {lab=vdd}
C {lab_pin.sym} 2500 840 0 1 {name=l145 sig_type=std_logic lab=vdd}
N 2500 940 2500 960 {lab=vss}
C {lab_pin.sym} 2500 960 0 1 {name=l146 sig_type=std_logic lab=vss}
C {inverter.sym} 2750 900 0 0 {name=xhb1s drive=1 wn=1u wp=2u lnmos=0.6u lpmos=0.5u}
N 2690 900 2670 900 {lab=hb1n}
C {lab_pin.sym} 2670 900 0 0 {name=l147 sig_type=std_logic lab=hb1n}
N 2810 900 2830 900 {lab=hb1s}
C {lab_pin.sym} 2830 900 0 1 {name=l148 sig_type=std_logic lab=hb1s}
N 2750 860 2750 840 {lab=vdd}
C {lab_pin.sym} 2750 840 0 1 {name=l149 sig_type=std_logic lab=vdd}
N 2750 940 2750 960 {lab=vss}
C {lab_pin.sym} 2750 960 0 1 {name=l150 sig_type=std_logic lab=vss}
C {inverter.sym} 3000 900 0 0 {name=xhb35i drive=1 wn=1u wp=2u lnmos=0.6u lpmos=0.5u}
N 2940 900 2920 900 {lab=hb35}
C {lab_pin.sym} 2920 900 0 0 {name=l151 sig_type=std_logic lab=hb35}
N 3060 900 3080 900 {lab=hb35n}
C {lab_pin.sym} 3080 900 0 1 {name=l152 sig_type=std_logic lab=hb35n}
N 3000 860 3000 840 {lab=vdd}
C {lab_pin.sym} 3000 840 0 1 {name=l153 sig_type=std_logic lab=vdd}
N 3000 940 3000 960 {lab=vss}
C {lab_pin.sym} 3000 960 0 1 {name=l154 sig_type=std_logic lab=vss}
C {inverter.sym} 3250 900 0 0 {name=xhb35s drive=1 wn=1u wp=2u lnmos=0.6u lpmos=0.5u}
N 3190 900 3170 900 {lab=hb35n}
C {lab_pin.sym} 3170 900 0 0 {name=l155 sig_type=std_logic lab=hb35n}
N 3310 900 3330 900 {lab=hb35s}
C {lab_pin.sym} 3330 900 0 1 {name=l156 sig_type=std_logic lab=hb35s}
N 3250 860 3250 840 {lab=vdd}
C {lab_pin.sym} 3250 840 0 1 {name=l157 sig_type=std_logic lab=vdd}
N 3250 940 3250 960 {lab=vss}
C {lab_pin.sym} 3250 960 0 1 {name=l158 sig_type=std_logic lab=vss}
C {nand2.sym} 3500 900 0 0 {name=xhbxb wn=0.5u wp=1u lnmos=0.6u lpmos=0.5u}
N 3440 880 3420 880 {lab=hb}
C {lab_pin.sym} 3420 880 0 0 {name=l159 sig_type=std_logic lab=hb}
N 3440 920 3420 920 {lab=hb1s}
C {lab_pin.sym} 3420 920 0 0 {name=l160 sig_type=std_logic lab=hb1s}
N 3560 900 3580 900 {lab=hbxb}
C {lab_pin.sym} 3580 900 0 1 {name=l161 sig_type=std_logic lab=hbxb}
N 3500 840 3500 820 {lab=vdd}
C {lab_pin.sym} 3500 820 0 1 {name=l162 sig_type=std_logic lab=vdd}
N 3500 960 3500 980 {lab=vss}
C {lab_pin.sym} 3500 980 0 1 {name=l163 sig_type=std_logic lab=vss}
C {inverter.sym} 3750 900 0 0 {name=xhbx drive=1 wn=0.5u wp=1u lnmos=0.6u lpmos=0.5u}
N 3690 900 3670 900 {lab=hbxb}
C {lab_pin.sym} 3670 900 0 0 {name=l164 sig_type=std_logic lab=hbxb}
N 3810 900 3830 900 {lab=hbx}
C {lab_pin.sym} 3830 900 0 1 {name=l165 sig_type=std_logic lab=hbx}
N 3750 860 3750 840 {lab=vdd}
C {lab_pin.sym} 3750 840 0 1 {name=l166 sig_type=std_logic lab=vdd}
N 3750 940 3750 960 {lab=vss}
C {lab_pin.sym} 3750 960 0 1 {name=l167 sig_type=std_logic lab=vss}
C {nand2.sym} 4000 900 0 0 {name=xvs2 wn=1u wp=2u lnmos=0.6u lpmos=0.5u}
N 3940 880 3920 880 {lab=hbx}
C {lab_pin.sym} 3920 880 0 0 {name=l168 sig_type=std_logic lab=hbx}
N 3940 920 3920 920 {lab=vs1}
C {lab_pin.sym} 3920 920 0 0 {name=l169 sig_type=std_logic lab=vs1}
N 4060 900 4080 900 {lab=vs2}
C {lab_pin.sym} 4080 900 0 1 {name=l170 sig_type=std_logic lab=vs2}
N 4000 840 4000 820 {lab=vdd}
C {lab_pin.sym} 4000 820 0 1 {name=l171 sig_type=std_logic lab=vdd}
N 4000 960 4000 980 {lab=vss}
C {lab_pin.sym} 4000 980 0 1 {name=l172 sig_type=std_logic lab=vss}
C {inverter.sym} 4250 900 0 0 {name=xvs2b drive=1 wn=1u wp=2u lnmos=0.6u lpmos=0.5u}
N 4190 900 4170 900 {lab=vs2}
C {lab_pin.sym} 4170 900 0 0 {name=l173 sig_type=std_logic lab=vs2}
N 4310 900 4330 900 {lab=vs2b}
C {lab_pin.sym} 4330 900 0 1 {name=l174 sig_type=std_logic lab=vs2b}
N 4250 860 4250 840 {lab=vdd}
C {lab_pin.sym} 4250 840 0 1 {name=l175 sig_type=std_logic lab=vdd}
N 4250 940 4250 960 {lab=vss}
C {lab_pin.sym} 4250 960 0 1 {name=l176 sig_type=std_logic lab=vss}
C {nor2.sym} 4500 900 0 0 {name=xhdo wn=1u wp=2u lnmos=0.6u lpmos=0.5u}
N 4440 880 4420 880 {lab=hb}
C {lab_pin.sym} 4420 880 0 0 {name=l177 sig_type=std_logic lab=hb}
N 4440 920 4420 920 {lab=hb35s}
C {lab_pin.sym} 4420 920 0 0 {name=l178 sig_type=std_logic lab=hb35s}
N 4560 900 4580 900 {lab=hdo}
C {lab_pin.sym} 4580 900 0 1 {name=l179 sig_type=std_logic lab=hdo}
N 4500 840 4500 820 {lab=vdd}
C {lab_pin.sym} 4500 820 0 1 {name=l180 sig_type=std_logic lab=vdd}
N 4500 960 4500 980 {lab=vss}
C {lab_pin.sym} 4500 980 0 1 {name=l181 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 4750 900 0 0 {name=Chdo
model=cap_cmim
w=2.6u
l=2.6u
m=1
spiceprefix=X
}
N 4750 870 4750 850 {lab=hdo}
C {lab_pin.sym} 4750 850 0 1 {name=l182 sig_type=std_logic lab=hdo}
N 4750 930 4750 950 {lab=vss}
C {lab_pin.sym} 4750 950 0 1 {name=l183 sig_type=std_logic lab=vss}
C {inverter.sym} 5000 900 0 0 {name=xhb6b drive=1 wn=1u wp=2u lnmos=0.6u lpmos=0.5u}
N 4940 900 4920 900 {lab=hb6}
C {lab_pin.sym} 4920 900 0 0 {name=l184 sig_type=std_logic lab=hb6}
N 5060 900 5080 900 {lab=hb6b}
C {lab_pin.sym} 5080 900 0 1 {name=l185 sig_type=std_logic lab=hb6b}
N 5000 860 5000 840 {lab=vdd}
C {lab_pin.sym} 5000 840 0 1 {name=l186 sig_type=std_logic lab=vdd}
N 5000 940 5000 960 {lab=vss}
C {lab_pin.sym} 5000 960 0 1 {name=l187 sig_type=std_logic lab=vss}
C {nor2.sym} 5250 900 0 0 {name=xsb wn=2u wp=4u lnmos=0.6u lpmos=0.5u}
N 5190 880 5170 880 {lab=hb6b}
C {lab_pin.sym} 5170 880 0 0 {name=l188 sig_type=std_logic lab=hb6b}
N 5190 920 5170 920 {lab=hb}
C {lab_pin.sym} 5170 920 0 0 {name=l189 sig_type=std_logic lab=hb}
N 5310 900 5330 900 {lab=sb}
C {lab_pin.sym} 5330 900 0 1 {name=l190 sig_type=std_logic lab=sb}
N 5250 840 5250 820 {lab=vdd}
C {lab_pin.sym} 5250 820 0 1 {name=l191 sig_type=std_logic lab=vdd}
N 5250 960 5250 980 {lab=vss}
C {lab_pin.sym} 5250 980 0 1 {name=l192 sig_type=std_logic lab=vss}
C {inverter.sym} 5500 900 0 0 {name=xs drive=4 wn=1u wp=2u lnmos=0.6u lpmos=0.5u}
N 5440 900 5420 900 {lab=sb}
C {lab_pin.sym} 5420 900 0 0 {name=l193 sig_type=std_logic lab=sb}
N 5560 900 5580 900 {lab=s}
C {lab_pin.sym} 5580 900 0 1 {name=l194 sig_type=std_logic lab=s}
N 5500 860 5500 840 {lab=vdd}
C {lab_pin.sym} 5500 840 0 1 {name=l195 sig_type=std_logic lab=vdd}
N 5500 940 5500 960 {lab=vss}
C {lab_pin.sym} 5500 960 0 1 {name=l196 sig_type=std_logic lab=vss}
C {nand2.sym} 5750 900 0 0 {name=xk wn=1u wp=2u lnmos=0.6u lpmos=0.5u}
N 5690 880 5670 880 {lab=hb3}
C {lab_pin.sym} 5670 880 0 0 {name=l197 sig_type=std_logic lab=hb3}
N 5690 920 5670 920 {lab=h}
C {lab_pin.sym} 5670 920 0 0 {name=l198 sig_type=std_logic lab=h}
N 5810 900 5830 900 {lab=k}
C {lab_pin.sym} 5830 900 0 1 {name=l199 sig_type=std_logic lab=k}
N 5750 840 5750 820 {lab=vdd}
C {lab_pin.sym} 5750 820 0 1 {name=l200 sig_type=std_logic lab=vdd}
N 5750 960 5750 980 {lab=vss}
C {lab_pin.sym} 5750 980 0 1 {name=l201 sig_type=std_logic lab=vss}
C {nand2.sym} 6000 900 0 0 {name=xr wn=1u wp=2u lnmos=0.6u lpmos=0.5u}
N 5940 880 5920 880 {lab=vs2b}
C {lab_pin.sym} 5920 880 0 0 {name=l202 sig_type=std_logic lab=vs2b}
N 5940 920 5920 920 {lab=mpxg}
C {lab_pin.sym} 5920 920 0 0 {name=l203 sig_type=std_logic lab=mpxg}
N 6060 900 6080 900 {lab=r}
C {lab_pin.sym} 6080 900 0 1 {name=l204 sig_type=std_logic lab=r}
N 6000 840 6000 820 {lab=vdd}
C {lab_pin.sym} 6000 820 0 1 {name=l205 sig_type=std_logic lab=vdd}
N 6000 960 6000 980 {lab=vss}
C {lab_pin.sym} 6000 980 0 1 {name=l206 sig_type=std_logic lab=vss}
C {nand2.sym} 6250 900 0 0 {name=xmbg wn=1u wp=2u lnmos=0.6u lpmos=0.5u}
N 6190 880 6170 880 {lab=r}
C {lab_pin.sym} 6170 880 0 0 {name=l207 sig_type=std_logic lab=r}
N 6190 920 6170 920 {lab=k}
C {lab_pin.sym} 6170 920 0 0 {name=l208 sig_type=std_logic lab=k}
N 6310 900 6330 900 {lab=mbg}
C {lab_pin.sym} 6330 900 0 1 {name=l209 sig_type=std_logic lab=mbg}
N 6250 840 6250 820 {lab=vdd}
C {lab_pin.sym} 6250 820 0 1 {name=l210 sig_type=std_logic lab=vdd}
N 6250 960 6250 980 {lab=vss}
C {lab_pin.sym} 6250 980 0 1 {name=l211 sig_type=std_logic lab=vss}
C {nor2.sym} 6500 900 0 0 {name=xhdm wn=1u wp=2u lnmos=0.6u lpmos=0.5u}
N 6440 880 6420 880 {lab=hbx}
C {lab_pin.sym} 6420 880 0 0 {name=l212 sig_type=std_logic lab=hbx}
N 6440 920 6420 920 {lab=mbg}
C {lab_pin.sym} 6420 920 0 0 {name=l213 sig_type=std_logic lab=mbg}
N 6560 900 6580 900 {lab=hdm}
C {lab_pin.sym} 6580 900 0 1 {name=l214 sig_type=std_logic lab=hdm}
N 6500 840 6500 820 {lab=vdd}
C {lab_pin.sym} 6500 820 0 1 {name=l215 sig_type=std_logic lab=vdd}
N 6500 960 6500 980 {lab=vss}
C {lab_pin.sym} 6500 980 0 1 {name=l216 sig_type=std_logic lab=vss}
C {nor2.sym} 6750 900 0 0 {name=xqb wn=1u wp=2u lnmos=0.6u lpmos=0.5u}
N 6690 880 6670 880 {lab=vs2b}
C {lab_pin.sym} 6670 880 0 0 {name=l217 sig_type=std_logic lab=vs2b}
N 6690 920 6670 920 {lab=h}
C {lab_pin.sym} 6670 920 0 0 {name=l218 sig_type=std_logic lab=h}
N 6810 900 6830 900 {lab=qb}
C {lab_pin.sym} 6830 900 0 1 {name=l219 sig_type=std_logic lab=qb}
N 6750 840 6750 820 {lab=vdd}
C {lab_pin.sym} 6750 820 0 1 {name=l220 sig_type=std_logic lab=vdd}
N 6750 960 6750 980 {lab=vss}
C {lab_pin.sym} 6750 980 0 1 {name=l221 sig_type=std_logic lab=vss}
C {nor2.sym} 7000 900 0 0 {name=xmpxg wn=1u wp=2u lnmos=0.6u lpmos=0.5u}
N 6940 880 6920 880 {lab=hdm}
C {lab_pin.sym} 6920 880 0 0 {name=l222 sig_type=std_logic lab=hdm}
N 6940 920 6920 920 {lab=qb}
C {lab_pin.sym} 6920 920 0 0 {name=l223 sig_type=std_logic lab=qb}
N 7060 900 7080 900 {lab=mpxg}
C {lab_pin.sym} 7080 900 0 1 {name=l224 sig_type=std_logic lab=mpxg}
N 7000 840 7000 820 {lab=vdd}
C {lab_pin.sym} 7000 820 0 1 {name=l225 sig_type=std_logic lab=vdd}
N 7000 960 7000 980 {lab=vss}
C {lab_pin.sym} 7000 980 0 1 {name=l226 sig_type=std_logic lab=vss}
