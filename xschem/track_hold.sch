v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Written by track_hold_sch.py: edit that script and run it again. Bootstrapped switch with pre-charge (Ma, Mblk), bottom-plate sampling (Mbp) and the interlocks of rules 1 to 10. MS is cut off by one fall of g (rule 11): at the hold edge Mbp opens, the command cmd sets the latch (lt, lb) inside the t-b domain through Ccmd, MPcon's gate cg rises to t, and the pull device MNpull takes g to b while b still holds vin. Mbp closes again from hb3, the transmission gate opens from hb35, MNbot then grounds b and g with it, x is released from hb8, and zbd resets the latch and holds the pull device off. MNcas and MNoff hold g at 0 V in hold.} -400 -700 0 0 0.3 0.3 {}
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
l=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 520 270 520 250 {lab=b}
C {lab_pin.sym} 520 250 0 1 {name=l17 sig_type=std_logic lab=b}
N 480 300 460 300 {lab=botg}
C {lab_pin.sym} 460 300 0 0 {name=l18 sig_type=std_logic lab=botg}
N 520 330 520 350 {lab=vss}
C {lab_pin.sym} 520 350 0 1 {name=l19 sig_type=std_logic lab=vss}
N 520 300 540 300 {lab=vss}
C {lab_pin.sym} 540 300 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 750 300 0 0 {name=MTGn
w=2u
l=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 770 270 770 250 {lab=vin}
C {lab_pin.sym} 770 250 0 1 {name=l21 sig_type=std_logic lab=vin}
N 730 300 710 300 {lab=tgn}
C {lab_pin.sym} 710 300 0 0 {name=l22 sig_type=std_logic lab=tgn}
N 770 330 770 350 {lab=ntg}
C {lab_pin.sym} 770 350 0 1 {name=l23 sig_type=std_logic lab=ntg}
N 770 300 790 300 {lab=vss}
C {lab_pin.sym} 790 300 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 300 0 0 {name=MTGp
w=4u
l=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1020 330 1020 350 {lab=ntg}
C {lab_pin.sym} 1020 350 0 1 {name=l25 sig_type=std_logic lab=ntg}
N 980 300 960 300 {lab=tgp}
C {lab_pin.sym} 960 300 0 0 {name=l26 sig_type=std_logic lab=tgp}
N 1020 270 1020 250 {lab=vin}
C {lab_pin.sym} 1020 250 0 1 {name=l27 sig_type=std_logic lab=vin}
N 1020 300 1040 300 {lab=vdd}
C {lab_pin.sym} 1040 300 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1250 300 0 0 {name=MNtg
w=0.5u
l=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1270 270 1270 250 {lab=ntg}
C {lab_pin.sym} 1270 250 0 1 {name=l29 sig_type=std_logic lab=ntg}
N 1230 300 1210 300 {lab=tgh}
C {lab_pin.sym} 1210 300 0 0 {name=l30 sig_type=std_logic lab=tgh}
N 1270 330 1270 350 {lab=vss}
C {lab_pin.sym} 1270 350 0 1 {name=l31 sig_type=std_logic lab=vss}
N 1270 300 1290 300 {lab=vss}
C {lab_pin.sym} 1290 300 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1500 300 0 0 {name=Rin
w=0.5e-6
l=19e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 1500 270 1500 250 {lab=ntg}
C {lab_pin.sym} 1500 250 0 1 {name=l33 sig_type=std_logic lab=ntg}
N 1500 330 1500 350 {lab=nr}
C {lab_pin.sym} 1500 350 0 1 {name=l34 sig_type=std_logic lab=nr}
C {sg13g2_pr/sg13_hv_nmos.sym} 1750 300 0 0 {name=MNin
w=2u
l=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1770 270 1770 250 {lab=nr}
C {lab_pin.sym} 1770 250 0 1 {name=l35 sig_type=std_logic lab=nr}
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
N 1980 300 1960 300 {lab=cg}
C {lab_pin.sym} 1960 300 0 0 {name=l40 sig_type=std_logic lab=cg}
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
C {sg13g2_pr/sg13_hv_pmos.sym} 0 600 0 0 {name=MPl1s
w=2u
l=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 20 630 20 650 {lab=lts}
C {lab_pin.sym} 20 650 0 1 {name=l69 sig_type=std_logic lab=lts}
N -20 600 -40 600 {lab=zb}
C {lab_pin.sym} -40 600 0 0 {name=l70 sig_type=std_logic lab=zb}
N 20 570 20 550 {lab=t}
C {lab_pin.sym} 20 550 0 1 {name=l71 sig_type=std_logic lab=t}
N 20 600 40 600 {lab=t}
C {lab_pin.sym} 40 600 0 1 {name=l72 sig_type=std_logic lab=t}
C {sg13g2_pr/sg13_hv_pmos.sym} 250 600 0 0 {name=MPl1
w=2u
l=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 270 630 270 650 {lab=lt}
C {lab_pin.sym} 270 650 0 1 {name=l73 sig_type=std_logic lab=lt}
N 230 600 210 600 {lab=lb}
C {lab_pin.sym} 210 600 0 0 {name=l74 sig_type=std_logic lab=lb}
N 270 570 270 550 {lab=lts}
C {lab_pin.sym} 270 550 0 1 {name=l75 sig_type=std_logic lab=lts}
N 270 600 290 600 {lab=t}
C {lab_pin.sym} 290 600 0 1 {name=l76 sig_type=std_logic lab=t}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 600 0 0 {name=MNl1
w=0.5u
l=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 520 570 520 550 {lab=lt}
C {lab_pin.sym} 520 550 0 1 {name=l77 sig_type=std_logic lab=lt}
N 480 600 460 600 {lab=lb}
C {lab_pin.sym} 460 600 0 0 {name=l78 sig_type=std_logic lab=lb}
N 520 630 520 650 {lab=b}
C {lab_pin.sym} 520 650 0 1 {name=l79 sig_type=std_logic lab=b}
N 520 600 540 600 {lab=vss}
C {lab_pin.sym} 540 600 0 1 {name=l80 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 750 600 0 0 {name=MPl2
w=0.5u
l=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 770 630 770 650 {lab=lb}
C {lab_pin.sym} 770 650 0 1 {name=l81 sig_type=std_logic lab=lb}
N 730 600 710 600 {lab=lt}
C {lab_pin.sym} 710 600 0 0 {name=l82 sig_type=std_logic lab=lt}
N 770 570 770 550 {lab=t}
C {lab_pin.sym} 770 550 0 1 {name=l83 sig_type=std_logic lab=t}
N 770 600 790 600 {lab=t}
C {lab_pin.sym} 790 600 0 1 {name=l84 sig_type=std_logic lab=t}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 600 0 0 {name=MNl2
w=2u
l=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1020 570 1020 550 {lab=lb}
C {lab_pin.sym} 1020 550 0 1 {name=l85 sig_type=std_logic lab=lb}
N 980 600 960 600 {lab=lt}
C {lab_pin.sym} 960 600 0 0 {name=l86 sig_type=std_logic lab=lt}
N 1020 630 1020 650 {lab=b}
C {lab_pin.sym} 1020 650 0 1 {name=l87 sig_type=std_logic lab=b}
N 1020 600 1040 600 {lab=vss}
C {lab_pin.sym} 1040 600 0 1 {name=l88 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1250 600 0 0 {name=Ccmd
model=cap_cmim
w=5.11u
l=5.11u
m=1
spiceprefix=X
}
N 1250 570 1250 550 {lab=cmd}
C {lab_pin.sym} 1250 550 0 1 {name=l89 sig_type=std_logic lab=cmd}
N 1250 630 1250 650 {lab=lt}
C {lab_pin.sym} 1250 650 0 1 {name=l90 sig_type=std_logic lab=lt}
C {sg13g2_pr/cap_cmim.sym} 1500 600 0 0 {name=Ccmb
model=cap_cmim
w=2.66u
l=2.66u
m=1
spiceprefix=X
}
N 1500 570 1500 550 {lab=cmdb}
C {lab_pin.sym} 1500 550 0 1 {name=l91 sig_type=std_logic lab=cmdb}
N 1500 630 1500 650 {lab=b}
C {lab_pin.sym} 1500 650 0 1 {name=l92 sig_type=std_logic lab=b}
C {sg13g2_pr/sg13_hv_pmos.sym} 1750 600 0 0 {name=MPzf
w=0.5u
l=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1770 630 1770 650 {lab=zb}
C {lab_pin.sym} 1770 650 0 1 {name=l93 sig_type=std_logic lab=zb}
N 1730 600 1710 600 {lab=z}
C {lab_pin.sym} 1710 600 0 0 {name=l94 sig_type=std_logic lab=z}
N 1770 570 1770 550 {lab=t}
C {lab_pin.sym} 1770 550 0 1 {name=l95 sig_type=std_logic lab=t}
N 1770 600 1790 600 {lab=t}
C {lab_pin.sym} 1790 600 0 1 {name=l96 sig_type=std_logic lab=t}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 600 0 0 {name=MNzf
w=0.5u
l=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 2020 570 2020 550 {lab=zb}
C {lab_pin.sym} 2020 550 0 1 {name=l97 sig_type=std_logic lab=zb}
N 1980 600 1960 600 {lab=z}
C {lab_pin.sym} 1960 600 0 0 {name=l98 sig_type=std_logic lab=z}
N 2020 630 2020 650 {lab=b}
C {lab_pin.sym} 2020 650 0 1 {name=l99 sig_type=std_logic lab=b}
N 2020 600 2040 600 {lab=vss}
C {lab_pin.sym} 2040 600 0 1 {name=l100 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2250 600 0 0 {name=MPzb
w=0.3u
l=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 2270 630 2270 650 {lab=zbd}
C {lab_pin.sym} 2270 650 0 1 {name=l101 sig_type=std_logic lab=zbd}
N 2230 600 2210 600 {lab=z}
C {lab_pin.sym} 2210 600 0 0 {name=l102 sig_type=std_logic lab=z}
N 2270 570 2270 550 {lab=t}
C {lab_pin.sym} 2270 550 0 1 {name=l103 sig_type=std_logic lab=t}
N 2270 600 2290 600 {lab=t}
C {lab_pin.sym} 2290 600 0 1 {name=l104 sig_type=std_logic lab=t}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 600 0 0 {name=MNzb
w=0.3u
l=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 2520 570 2520 550 {lab=zbd}
C {lab_pin.sym} 2520 550 0 1 {name=l105 sig_type=std_logic lab=zbd}
N 2480 600 2460 600 {lab=z}
C {lab_pin.sym} 2460 600 0 0 {name=l106 sig_type=std_logic lab=z}
N 2520 630 2520 650 {lab=b}
C {lab_pin.sym} 2520 650 0 1 {name=l107 sig_type=std_logic lab=b}
N 2520 600 2540 600 {lab=vss}
C {lab_pin.sym} 2540 600 0 1 {name=l108 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2750 600 0 0 {name=MNrst
w=4u
l=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 2770 570 2770 550 {lab=lt}
C {lab_pin.sym} 2770 550 0 1 {name=l109 sig_type=std_logic lab=lt}
N 2730 600 2710 600 {lab=zbd}
C {lab_pin.sym} 2710 600 0 0 {name=l110 sig_type=std_logic lab=zbd}
N 2770 630 2770 650 {lab=b}
C {lab_pin.sym} 2770 650 0 1 {name=l111 sig_type=std_logic lab=b}
N 2770 600 2790 600 {lab=vss}
C {lab_pin.sym} 2790 600 0 1 {name=l112 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 600 0 0 {name=MPcg1
w=1u
l=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 3020 630 3020 650 {lab=cg}
C {lab_pin.sym} 3020 650 0 1 {name=l113 sig_type=std_logic lab=cg}
N 2980 600 2960 600 {lab=lb}
C {lab_pin.sym} 2960 600 0 0 {name=l114 sig_type=std_logic lab=lb}
N 3020 570 3020 550 {lab=t}
C {lab_pin.sym} 3020 550 0 1 {name=l115 sig_type=std_logic lab=t}
N 3020 600 3040 600 {lab=t}
C {lab_pin.sym} 3040 600 0 1 {name=l116 sig_type=std_logic lab=t}
C {sg13g2_pr/sg13_hv_pmos.sym} 3250 600 0 0 {name=MPcg2
w=1u
l=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 3270 630 3270 650 {lab=cg}
C {lab_pin.sym} 3270 650 0 1 {name=l117 sig_type=std_logic lab=cg}
N 3230 600 3210 600 {lab=z}
C {lab_pin.sym} 3210 600 0 0 {name=l118 sig_type=std_logic lab=z}
N 3270 570 3270 550 {lab=t}
C {lab_pin.sym} 3270 550 0 1 {name=l119 sig_type=std_logic lab=t}
N 3270 600 3290 600 {lab=t}
C {lab_pin.sym} 3290 600 0 1 {name=l120 sig_type=std_logic lab=t}
C {sg13g2_pr/sg13_hv_nmos.sym} 3500 600 0 0 {name=MNcg1
w=1u
l=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 3520 570 3520 550 {lab=cg}
C {lab_pin.sym} 3520 550 0 1 {name=l121 sig_type=std_logic lab=cg}
N 3480 600 3460 600 {lab=z}
C {lab_pin.sym} 3460 600 0 0 {name=l122 sig_type=std_logic lab=z}
N 3520 630 3520 650 {lab=ncg}
C {lab_pin.sym} 3520 650 0 1 {name=l123 sig_type=std_logic lab=ncg}
N 3520 600 3540 600 {lab=vss}
C {lab_pin.sym} 3540 600 0 1 {name=l124 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3750 600 0 0 {name=MNcg2
w=1u
l=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 3770 570 3770 550 {lab=ncg}
C {lab_pin.sym} 3770 550 0 1 {name=l125 sig_type=std_logic lab=ncg}
N 3730 600 3710 600 {lab=lb}
C {lab_pin.sym} 3710 600 0 0 {name=l126 sig_type=std_logic lab=lb}
N 3770 630 3770 650 {lab=b}
C {lab_pin.sym} 3770 650 0 1 {name=l127 sig_type=std_logic lab=b}
N 3770 600 3790 600 {lab=vss}
C {lab_pin.sym} 3790 600 0 1 {name=l128 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 4000 600 0 0 {name=MPcgb
w=0.5u
l=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 4020 630 4020 650 {lab=cgb}
C {lab_pin.sym} 4020 650 0 1 {name=l129 sig_type=std_logic lab=cgb}
N 3980 600 3960 600 {lab=cg}
C {lab_pin.sym} 3960 600 0 0 {name=l130 sig_type=std_logic lab=cg}
N 4020 570 4020 550 {lab=t}
C {lab_pin.sym} 4020 550 0 1 {name=l131 sig_type=std_logic lab=t}
N 4020 600 4040 600 {lab=t}
C {lab_pin.sym} 4040 600 0 1 {name=l132 sig_type=std_logic lab=t}
C {sg13g2_pr/sg13_hv_nmos.sym} 4250 600 0 0 {name=MNcgb
w=0.3u
l=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 4270 570 4270 550 {lab=cgb}
C {lab_pin.sym} 4270 550 0 1 {name=l133 sig_type=std_logic lab=cgb}
N 4230 600 4210 600 {lab=cg}
C {lab_pin.sym} 4210 600 0 0 {name=l134 sig_type=std_logic lab=cg}
N 4270 630 4270 650 {lab=b}
C {lab_pin.sym} 4270 650 0 1 {name=l135 sig_type=std_logic lab=b}
N 4270 600 4290 600 {lab=vss}
C {lab_pin.sym} 4290 600 0 1 {name=l136 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 4500 600 0 0 {name=MPpg
w=1u
l=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 4520 630 4520 650 {lab=pg}
C {lab_pin.sym} 4520 650 0 1 {name=l137 sig_type=std_logic lab=pg}
N 4480 600 4460 600 {lab=cgb}
C {lab_pin.sym} 4460 600 0 0 {name=l138 sig_type=std_logic lab=cgb}
N 4520 570 4520 550 {lab=lt}
C {lab_pin.sym} 4520 550 0 1 {name=l139 sig_type=std_logic lab=lt}
N 4520 600 4540 600 {lab=t}
C {lab_pin.sym} 4540 600 0 1 {name=l140 sig_type=std_logic lab=t}
C {sg13g2_pr/sg13_hv_nmos.sym} 4750 600 0 0 {name=MNpg
w=0.5u
l=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 4770 570 4770 550 {lab=pg}
C {lab_pin.sym} 4770 550 0 1 {name=l141 sig_type=std_logic lab=pg}
N 4730 600 4710 600 {lab=cgb}
C {lab_pin.sym} 4710 600 0 0 {name=l142 sig_type=std_logic lab=cgb}
N 4770 630 4770 650 {lab=b}
C {lab_pin.sym} 4770 650 0 1 {name=l143 sig_type=std_logic lab=b}
N 4770 600 4790 600 {lab=vss}
C {lab_pin.sym} 4790 600 0 1 {name=l144 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 5000 600 0 0 {name=MNpoff
w=1u
l=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 5020 570 5020 550 {lab=pg}
C {lab_pin.sym} 5020 550 0 1 {name=l145 sig_type=std_logic lab=pg}
N 4980 600 4960 600 {lab=zbd}
C {lab_pin.sym} 4960 600 0 0 {name=l146 sig_type=std_logic lab=zbd}
N 5020 630 5020 650 {lab=b}
C {lab_pin.sym} 5020 650 0 1 {name=l147 sig_type=std_logic lab=b}
N 5020 600 5040 600 {lab=vss}
C {lab_pin.sym} 5040 600 0 1 {name=l148 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 5250 600 0 0 {name=MNpull
w=2u
l=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 5270 570 5270 550 {lab=g}
C {lab_pin.sym} 5270 550 0 1 {name=l149 sig_type=std_logic lab=g}
N 5230 600 5210 600 {lab=pg}
C {lab_pin.sym} 5210 600 0 0 {name=l150 sig_type=std_logic lab=pg}
N 5270 630 5270 650 {lab=b}
C {lab_pin.sym} 5270 650 0 1 {name=l151 sig_type=std_logic lab=b}
N 5270 600 5290 600 {lab=vss}
C {lab_pin.sym} 5290 600 0 1 {name=l152 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 5500 600 0 0 {name=MNbyp
w=2u
l=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 5520 570 5520 550 {lab=ntg}
C {lab_pin.sym} 5520 550 0 1 {name=l153 sig_type=std_logic lab=ntg}
N 5480 600 5460 600 {lab=lt}
C {lab_pin.sym} 5460 600 0 0 {name=l154 sig_type=std_logic lab=lt}
N 5520 630 5520 650 {lab=b}
C {lab_pin.sym} 5520 650 0 1 {name=l155 sig_type=std_logic lab=b}
N 5520 600 5540 600 {lab=vss}
C {lab_pin.sym} 5540 600 0 1 {name=l156 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 900 0 0 {name=MNcas
w=4u
l=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 20 870 20 850 {lab=g}
C {lab_pin.sym} 20 850 0 1 {name=l157 sig_type=std_logic lab=g}
N -20 900 -40 900 {lab=x}
C {lab_pin.sym} -40 900 0 0 {name=l158 sig_type=std_logic lab=x}
N 20 930 20 950 {lab=m}
C {lab_pin.sym} 20 950 0 1 {name=l159 sig_type=std_logic lab=m}
N 20 900 40 900 {lab=vss}
C {lab_pin.sym} 40 900 0 1 {name=l160 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 250 900 0 0 {name=MNoff
w=2u
l=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 270 870 270 850 {lab=m}
C {lab_pin.sym} 270 850 0 1 {name=l161 sig_type=std_logic lab=m}
N 230 900 210 900 {lab=hdo}
C {lab_pin.sym} 210 900 0 0 {name=l162 sig_type=std_logic lab=hdo}
N 270 930 270 950 {lab=vss}
C {lab_pin.sym} 270 950 0 1 {name=l163 sig_type=std_logic lab=vss}
N 270 900 290 900 {lab=vss}
C {lab_pin.sym} 290 900 0 1 {name=l164 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 500 900 0 0 {name=Cm
model=cap_cmim
w=6.3u
l=6.3u
m=1
spiceprefix=X
}
N 500 870 500 850 {lab=m}
C {lab_pin.sym} 500 850 0 1 {name=l165 sig_type=std_logic lab=m}
N 500 930 500 950 {lab=vss}
C {lab_pin.sym} 500 950 0 1 {name=l166 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 750 900 0 0 {name=MPclamp
w=1u
l=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 770 930 770 950 {lab=m}
C {lab_pin.sym} 770 950 0 1 {name=l167 sig_type=std_logic lab=m}
N 730 900 710 900 {lab=vs2}
C {lab_pin.sym} 710 900 0 0 {name=l168 sig_type=std_logic lab=vs2}
N 770 870 770 850 {lab=vdd}
C {lab_pin.sym} 770 850 0 1 {name=l169 sig_type=std_logic lab=vdd}
N 770 900 790 900 {lab=vdd}
C {lab_pin.sym} 790 900 0 1 {name=l170 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 900 0 0 {name=Ma
w=2u
l=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1020 930 1020 950 {lab=p}
C {lab_pin.sym} 1020 950 0 1 {name=l171 sig_type=std_logic lab=p}
N 980 900 960 900 {lab=vs1}
C {lab_pin.sym} 960 900 0 0 {name=l172 sig_type=std_logic lab=vs1}
N 1020 870 1020 850 {lab=vdd}
C {lab_pin.sym} 1020 850 0 1 {name=l173 sig_type=std_logic lab=vdd}
N 1020 900 1040 900 {lab=vdd}
C {lab_pin.sym} 1040 900 0 1 {name=l174 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1250 900 0 0 {name=Mblk
w=1u
l=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1270 930 1270 950 {lab=g}
C {lab_pin.sym} 1270 950 0 1 {name=l175 sig_type=std_logic lab=g}
N 1230 900 1210 900 {lab=z}
C {lab_pin.sym} 1210 900 0 0 {name=l176 sig_type=std_logic lab=z}
N 1270 870 1270 850 {lab=p}
C {lab_pin.sym} 1270 850 0 1 {name=l177 sig_type=std_logic lab=p}
N 1270 900 1290 900 {lab=t}
C {lab_pin.sym} 1290 900 0 1 {name=l178 sig_type=std_logic lab=t}
C {sg13g2_pr/cap_cmim.sym} 1500 900 0 0 {name=Cp
model=cap_cmim
w=4.4u
l=4.4u
m=1
spiceprefix=X
}
N 1500 870 1500 850 {lab=p}
C {lab_pin.sym} 1500 850 0 1 {name=l179 sig_type=std_logic lab=p}
N 1500 930 1500 950 {lab=vdd}
C {lab_pin.sym} 1500 950 0 1 {name=l180 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1750 900 0 0 {name=MNsense
w=1u
l=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1770 870 1770 850 {lab=g}
C {lab_pin.sym} 1770 850 0 1 {name=l181 sig_type=std_logic lab=g}
N 1730 900 1710 900 {lab=x}
C {lab_pin.sym} 1710 900 0 0 {name=l182 sig_type=std_logic lab=x}
N 1770 930 1770 950 {lab=gs}
C {lab_pin.sym} 1770 950 0 1 {name=l183 sig_type=std_logic lab=gs}
N 1770 900 1790 900 {lab=vss}
C {lab_pin.sym} 1790 900 0 1 {name=l184 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 900 0 0 {name=MPkeep
w=0.3u
l=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 2020 930 2020 950 {lab=gs}
C {lab_pin.sym} 2020 950 0 1 {name=l185 sig_type=std_logic lab=gs}
N 1980 900 1960 900 {lab=gsb}
C {lab_pin.sym} 1960 900 0 0 {name=l186 sig_type=std_logic lab=gsb}
N 2020 870 2020 850 {lab=vdd}
C {lab_pin.sym} 2020 850 0 1 {name=l187 sig_type=std_logic lab=vdd}
N 2020 900 2040 900 {lab=vdd}
C {lab_pin.sym} 2040 900 0 1 {name=l188 sig_type=std_logic lab=vdd}
C {inverter.sym} 0 1200 0 0 {name=xenb drive=1 wn=1u wp=2u lnmos=0.6u lpmos=0.5u}
N -60 1200 -80 1200 {lab=en}
C {lab_pin.sym} -80 1200 0 0 {name=l189 sig_type=std_logic lab=en}
N 60 1200 80 1200 {lab=enb}
C {lab_pin.sym} 80 1200 0 1 {name=l190 sig_type=std_logic lab=enb}
N 0 1160 0 1140 {lab=vdd}
C {lab_pin.sym} 0 1140 0 1 {name=l191 sig_type=std_logic lab=vdd}
N 0 1240 0 1260 {lab=vss}
C {lab_pin.sym} 0 1260 0 1 {name=l192 sig_type=std_logic lab=vss}
C {nor2.sym} 250 1200 0 0 {name=xhb wn=2u wp=2u lnmos=0.6u lpmos=0.5u}
N 190 1180 170 1180 {lab=enb}
C {lab_pin.sym} 170 1180 0 0 {name=l193 sig_type=std_logic lab=enb}
N 190 1220 170 1220 {lab=clk}
C {lab_pin.sym} 170 1220 0 0 {name=l194 sig_type=std_logic lab=clk}
N 310 1200 330 1200 {lab=hb}
C {lab_pin.sym} 330 1200 0 1 {name=l195 sig_type=std_logic lab=hb}
N 250 1140 250 1120 {lab=vdd}
C {lab_pin.sym} 250 1120 0 1 {name=l196 sig_type=std_logic lab=vdd}
N 250 1260 250 1280 {lab=vss}
C {lab_pin.sym} 250 1280 0 1 {name=l197 sig_type=std_logic lab=vss}
C {inverter.sym} 500 1200 0 0 {name=xh drive=1 wn=1u wp=2u lnmos=0.6u lpmos=0.5u}
N 440 1200 420 1200 {lab=hb}
C {lab_pin.sym} 420 1200 0 0 {name=l198 sig_type=std_logic lab=hb}
N 560 1200 580 1200 {lab=h}
C {lab_pin.sym} 580 1200 0 1 {name=l199 sig_type=std_logic lab=h}
N 500 1160 500 1140 {lab=vdd}
C {lab_pin.sym} 500 1140 0 1 {name=l200 sig_type=std_logic lab=vdd}
N 500 1240 500 1260 {lab=vss}
C {lab_pin.sym} 500 1260 0 1 {name=l201 sig_type=std_logic lab=vss}
C {inverter.sym} 750 1200 0 0 {name=xgsb drive=1 wn=1u wp=2u lnmos=0.6u lpmos=0.5u}
N 690 1200 670 1200 {lab=gs}
C {lab_pin.sym} 670 1200 0 0 {name=l202 sig_type=std_logic lab=gs}
N 810 1200 830 1200 {lab=gsb}
C {lab_pin.sym} 830 1200 0 1 {name=l203 sig_type=std_logic lab=gsb}
N 750 1160 750 1140 {lab=vdd}
C {lab_pin.sym} 750 1140 0 1 {name=l204 sig_type=std_logic lab=vdd}
N 750 1240 750 1260 {lab=vss}
C {lab_pin.sym} 750 1260 0 1 {name=l205 sig_type=std_logic lab=vss}
C {delay.sym} 1000 1200 0 0 {name=xgd wn=0.3u wp=0.6u length=1u side=2u}
N 940 1200 920 1200 {lab=gs}
C {lab_pin.sym} 920 1200 0 0 {name=l206 sig_type=std_logic lab=gs}
N 1060 1200 1080 1200 {lab=gd}
C {lab_pin.sym} 1080 1200 0 1 {name=l207 sig_type=std_logic lab=gd}
N 1000 1140 1000 1120 {lab=vdd}
C {lab_pin.sym} 1000 1120 0 1 {name=l208 sig_type=std_logic lab=vdd}
N 1000 1260 1000 1280 {lab=vss}
C {lab_pin.sym} 1000 1280 0 1 {name=l209 sig_type=std_logic lab=vss}
C {or2.sym} 1250 1200 0 0 {name=xvs1 wn=1u wp=2u lnmos=0.6u lpmos=0.5u}
N 1190 1180 1170 1180 {lab=gd}
C {lab_pin.sym} 1170 1180 0 0 {name=l210 sig_type=std_logic lab=gd}
N 1190 1220 1170 1220 {lab=h}
C {lab_pin.sym} 1170 1220 0 0 {name=l211 sig_type=std_logic lab=h}
N 1310 1200 1330 1200 {lab=vs1}
C {lab_pin.sym} 1330 1200 0 1 {name=l212 sig_type=std_logic lab=vs1}
N 1250 1140 1250 1120 {lab=vdd}
C {lab_pin.sym} 1250 1120 0 1 {name=l213 sig_type=std_logic lab=vdd}
N 1250 1260 1250 1280 {lab=vss}
C {lab_pin.sym} 1250 1280 0 1 {name=l214 sig_type=std_logic lab=vss}
C {delay.sym} 1500 1200 0 0 {name=xhb1 wn=0.3u wp=0.6u length=0.6u side=2u}
N 1440 1200 1420 1200 {lab=hb}
C {lab_pin.sym} 1420 1200 0 0 {name=l215 sig_type=std_logic lab=hb}
N 1560 1200 1580 1200 {lab=hb1}
C {lab_pin.sym} 1580 1200 0 1 {name=l216 sig_type=std_logic lab=hb1}
N 1500 1140 1500 1120 {lab=vdd}
C {lab_pin.sym} 1500 1120 0 1 {name=l217 sig_type=std_logic lab=vdd}
N 1500 1260 1500 1280 {lab=vss}
C {lab_pin.sym} 1500 1280 0 1 {name=l218 sig_type=std_logic lab=vss}
C {delay.sym} 1750 1200 0 0 {name=xhb3 wn=0.3u wp=0.6u length=1u side=2u}
N 1690 1200 1670 1200 {lab=hb1}
C {lab_pin.sym} 1670 1200 0 0 {name=l219 sig_type=std_logic lab=hb1}
N 1810 1200 1830 1200 {lab=hb3}
C {lab_pin.sym} 1830 1200 0 1 {name=l220 sig_type=std_logic lab=hb3}
N 1750 1140 1750 1120 {lab=vdd}
C {lab_pin.sym} 1750 1120 0 1 {name=l221 sig_type=std_logic lab=vdd}
N 1750 1260 1750 1280 {lab=vss}
C {lab_pin.sym} 1750 1280 0 1 {name=l222 sig_type=std_logic lab=vss}
C {delay.sym} 2000 1200 0 0 {name=xhb35 wn=0.3u wp=0.6u length=0.6u side=2u}
N 1940 1200 1920 1200 {lab=hb3}
C {lab_pin.sym} 1920 1200 0 0 {name=l223 sig_type=std_logic lab=hb3}
N 2060 1200 2080 1200 {lab=hb35}
C {lab_pin.sym} 2080 1200 0 1 {name=l224 sig_type=std_logic lab=hb35}
N 2000 1140 2000 1120 {lab=vdd}
C {lab_pin.sym} 2000 1120 0 1 {name=l225 sig_type=std_logic lab=vdd}
N 2000 1260 2000 1280 {lab=vss}
C {lab_pin.sym} 2000 1280 0 1 {name=l226 sig_type=std_logic lab=vss}
C {delay.sym} 2250 1200 0 0 {name=xhb6 wn=0.3u wp=0.6u length=1u side=2u}
N 2190 1200 2170 1200 {lab=hb35}
C {lab_pin.sym} 2170 1200 0 0 {name=l227 sig_type=std_logic lab=hb35}
N 2310 1200 2330 1200 {lab=hb6}
C {lab_pin.sym} 2330 1200 0 1 {name=l228 sig_type=std_logic lab=hb6}
N 2250 1140 2250 1120 {lab=vdd}
C {lab_pin.sym} 2250 1120 0 1 {name=l229 sig_type=std_logic lab=vdd}
N 2250 1260 2250 1280 {lab=vss}
C {lab_pin.sym} 2250 1280 0 1 {name=l230 sig_type=std_logic lab=vss}
C {delay.sym} 2500 1200 0 0 {name=xhb8 wn=0.3u wp=0.6u length=1u side=2u}
N 2440 1200 2420 1200 {lab=hb6}
C {lab_pin.sym} 2420 1200 0 0 {name=l231 sig_type=std_logic lab=hb6}
N 2560 1200 2580 1200 {lab=hb8}
C {lab_pin.sym} 2580 1200 0 1 {name=l232 sig_type=std_logic lab=hb8}
N 2500 1140 2500 1120 {lab=vdd}
C {lab_pin.sym} 2500 1120 0 1 {name=l233 sig_type=std_logic lab=vdd}
N 2500 1260 2500 1280 {lab=vss}
C {lab_pin.sym} 2500 1280 0 1 {name=l234 sig_type=std_logic lab=vss}
C {delay.sym} 2750 1200 0 0 {name=xhb10 wn=0.3u wp=0.6u length=1u side=2u}
N 2690 1200 2670 1200 {lab=hb8}
C {lab_pin.sym} 2670 1200 0 0 {name=l235 sig_type=std_logic lab=hb8}
N 2810 1200 2830 1200 {lab=hb10}
C {lab_pin.sym} 2830 1200 0 1 {name=l236 sig_type=std_logic lab=hb10}
N 2750 1140 2750 1120 {lab=vdd}
C {lab_pin.sym} 2750 1120 0 1 {name=l237 sig_type=std_logic lab=vdd}
N 2750 1260 2750 1280 {lab=vss}
C {lab_pin.sym} 2750 1280 0 1 {name=l238 sig_type=std_logic lab=vss}
C {inverter.sym} 3000 1200 0 0 {name=xhb1i drive=1 wn=1u wp=2u lnmos=0.6u lpmos=0.5u}
N 2940 1200 2920 1200 {lab=hb1}
C {lab_pin.sym} 2920 1200 0 0 {name=l239 sig_type=std_logic lab=hb1}
N 3060 1200 3080 1200 {lab=hb1n}
C {lab_pin.sym} 3080 1200 0 1 {name=l240 sig_type=std_logic lab=hb1n}
N 3000 1160 3000 1140 {lab=vdd}
C {lab_pin.sym} 3000 1140 0 1 {name=l241 sig_type=std_logic lab=vdd}
N 3000 1240 3000 1260 {lab=vss}
C {lab_pin.sym} 3000 1260 0 1 {name=l242 sig_type=std_logic lab=vss}
C {inverter.sym} 3250 1200 0 0 {name=xhb1s drive=1 wn=1u wp=2u lnmos=0.6u lpmos=0.5u}
N 3190 1200 3170 1200 {lab=hb1n}
C {lab_pin.sym} 3170 1200 0 0 {name=l243 sig_type=std_logic lab=hb1n}
N 3310 1200 3330 1200 {lab=hb1s}
C {lab_pin.sym} 3330 1200 0 1 {name=l244 sig_type=std_logic lab=hb1s}
N 3250 1160 3250 1140 {lab=vdd}
C {lab_pin.sym} 3250 1140 0 1 {name=l245 sig_type=std_logic lab=vdd}
N 3250 1240 3250 1260 {lab=vss}
C {lab_pin.sym} 3250 1260 0 1 {name=l246 sig_type=std_logic lab=vss}
C {inverter.sym} 3500 1200 0 0 {name=xhb35i drive=1 wn=1u wp=2u lnmos=0.6u lpmos=0.5u}
N 3440 1200 3420 1200 {lab=hb35}
C {lab_pin.sym} 3420 1200 0 0 {name=l247 sig_type=std_logic lab=hb35}
N 3560 1200 3580 1200 {lab=hb35n}
C {lab_pin.sym} 3580 1200 0 1 {name=l248 sig_type=std_logic lab=hb35n}
N 3500 1160 3500 1140 {lab=vdd}
C {lab_pin.sym} 3500 1140 0 1 {name=l249 sig_type=std_logic lab=vdd}
N 3500 1240 3500 1260 {lab=vss}
C {lab_pin.sym} 3500 1260 0 1 {name=l250 sig_type=std_logic lab=vss}
C {inverter.sym} 3750 1200 0 0 {name=xhb35s drive=1 wn=1u wp=2u lnmos=0.6u lpmos=0.5u}
N 3690 1200 3670 1200 {lab=hb35n}
C {lab_pin.sym} 3670 1200 0 0 {name=l251 sig_type=std_logic lab=hb35n}
N 3810 1200 3830 1200 {lab=hb35s}
C {lab_pin.sym} 3830 1200 0 1 {name=l252 sig_type=std_logic lab=hb35s}
N 3750 1160 3750 1140 {lab=vdd}
C {lab_pin.sym} 3750 1140 0 1 {name=l253 sig_type=std_logic lab=vdd}
N 3750 1240 3750 1260 {lab=vss}
C {lab_pin.sym} 3750 1260 0 1 {name=l254 sig_type=std_logic lab=vss}
C {inverter.sym} 4000 1200 0 0 {name=xhb8i drive=1 wn=1u wp=2u lnmos=0.6u lpmos=0.5u}
N 3940 1200 3920 1200 {lab=hb8}
C {lab_pin.sym} 3920 1200 0 0 {name=l255 sig_type=std_logic lab=hb8}
N 4060 1200 4080 1200 {lab=hb8n}
C {lab_pin.sym} 4080 1200 0 1 {name=l256 sig_type=std_logic lab=hb8n}
N 4000 1160 4000 1140 {lab=vdd}
C {lab_pin.sym} 4000 1140 0 1 {name=l257 sig_type=std_logic lab=vdd}
N 4000 1240 4000 1260 {lab=vss}
C {lab_pin.sym} 4000 1260 0 1 {name=l258 sig_type=std_logic lab=vss}
C {inverter.sym} 4250 1200 0 0 {name=xhb8s drive=1 wn=1u wp=2u lnmos=0.6u lpmos=0.5u}
N 4190 1200 4170 1200 {lab=hb8n}
C {lab_pin.sym} 4170 1200 0 0 {name=l259 sig_type=std_logic lab=hb8n}
N 4310 1200 4330 1200 {lab=hb8s}
C {lab_pin.sym} 4330 1200 0 1 {name=l260 sig_type=std_logic lab=hb8s}
N 4250 1160 4250 1140 {lab=vdd}
C {lab_pin.sym} 4250 1140 0 1 {name=l261 sig_type=std_logic lab=vdd}
N 4250 1240 4250 1260 {lab=vss}
C {lab_pin.sym} 4250 1260 0 1 {name=l262 sig_type=std_logic lab=vss}
C {inverter.sym} 4500 1200 0 0 {name=xhb3i drive=1 wn=1u wp=2u lnmos=0.6u lpmos=0.5u}
N 4440 1200 4420 1200 {lab=hb3}
C {lab_pin.sym} 4420 1200 0 0 {name=l263 sig_type=std_logic lab=hb3}
N 4560 1200 4580 1200 {lab=hb3b}
C {lab_pin.sym} 4580 1200 0 1 {name=l264 sig_type=std_logic lab=hb3b}
N 4500 1160 4500 1140 {lab=vdd}
C {lab_pin.sym} 4500 1140 0 1 {name=l265 sig_type=std_logic lab=vdd}
N 4500 1240 4500 1260 {lab=vss}
C {lab_pin.sym} 4500 1260 0 1 {name=l266 sig_type=std_logic lab=vss}
C {inverter.sym} 4750 1200 0 0 {name=xhb35t drive=1 wn=1u wp=2u lnmos=0.6u lpmos=0.5u}
N 4690 1200 4670 1200 {lab=hb35n}
C {lab_pin.sym} 4670 1200 0 0 {name=l267 sig_type=std_logic lab=hb35n}
N 4810 1200 4830 1200 {lab=hb35t}
C {lab_pin.sym} 4830 1200 0 1 {name=l268 sig_type=std_logic lab=hb35t}
N 4750 1160 4750 1140 {lab=vdd}
C {lab_pin.sym} 4750 1140 0 1 {name=l269 sig_type=std_logic lab=vdd}
N 4750 1240 4750 1260 {lab=vss}
C {lab_pin.sym} 4750 1260 0 1 {name=l270 sig_type=std_logic lab=vss}
C {or2.sym} 5000 1200 0 0 {name=xtgn wn=1u wp=2u lnmos=0.6u lpmos=0.5u}
N 4940 1180 4920 1180 {lab=hb}
C {lab_pin.sym} 4920 1180 0 0 {name=l271 sig_type=std_logic lab=hb}
N 4940 1220 4920 1220 {lab=hb35t}
C {lab_pin.sym} 4920 1220 0 0 {name=l272 sig_type=std_logic lab=hb35t}
N 5060 1200 5080 1200 {lab=tgn}
C {lab_pin.sym} 5080 1200 0 1 {name=l273 sig_type=std_logic lab=tgn}
N 5000 1140 5000 1120 {lab=vdd}
C {lab_pin.sym} 5000 1120 0 1 {name=l274 sig_type=std_logic lab=vdd}
N 5000 1260 5000 1280 {lab=vss}
C {lab_pin.sym} 5000 1280 0 1 {name=l275 sig_type=std_logic lab=vss}
C {inverter.sym} 5250 1200 0 0 {name=xtgp drive=1 wn=1u wp=2u lnmos=0.6u lpmos=0.5u}
N 5190 1200 5170 1200 {lab=tgn}
C {lab_pin.sym} 5170 1200 0 0 {name=l276 sig_type=std_logic lab=tgn}
N 5310 1200 5330 1200 {lab=tgp}
C {lab_pin.sym} 5330 1200 0 1 {name=l277 sig_type=std_logic lab=tgp}
N 5250 1160 5250 1140 {lab=vdd}
C {lab_pin.sym} 5250 1140 0 1 {name=l278 sig_type=std_logic lab=vdd}
N 5250 1240 5250 1260 {lab=vss}
C {lab_pin.sym} 5250 1260 0 1 {name=l279 sig_type=std_logic lab=vss}
C {nor2.sym} 5500 1200 0 0 {name=xbotg wn=1u wp=2u lnmos=0.6u lpmos=0.5u}
N 5440 1180 5420 1180 {lab=tgn}
C {lab_pin.sym} 5420 1180 0 0 {name=l280 sig_type=std_logic lab=tgn}
N 5440 1220 5420 1220 {lab=vs2b}
C {lab_pin.sym} 5420 1220 0 0 {name=l281 sig_type=std_logic lab=vs2b}
N 5560 1200 5580 1200 {lab=botg}
C {lab_pin.sym} 5580 1200 0 1 {name=l282 sig_type=std_logic lab=botg}
N 5500 1140 5500 1120 {lab=vdd}
C {lab_pin.sym} 5500 1120 0 1 {name=l283 sig_type=std_logic lab=vdd}
N 5500 1260 5500 1280 {lab=vss}
C {lab_pin.sym} 5500 1280 0 1 {name=l284 sig_type=std_logic lab=vss}
C {nand2.sym} 5750 1200 0 0 {name=xhbxb wn=0.5u wp=1u lnmos=0.6u lpmos=0.5u}
N 5690 1180 5670 1180 {lab=hb}
C {lab_pin.sym} 5670 1180 0 0 {name=l285 sig_type=std_logic lab=hb}
N 5690 1220 5670 1220 {lab=hb1s}
C {lab_pin.sym} 5670 1220 0 0 {name=l286 sig_type=std_logic lab=hb1s}
N 5810 1200 5830 1200 {lab=hbxb}
C {lab_pin.sym} 5830 1200 0 1 {name=l287 sig_type=std_logic lab=hbxb}
N 5750 1140 5750 1120 {lab=vdd}
C {lab_pin.sym} 5750 1120 0 1 {name=l288 sig_type=std_logic lab=vdd}
N 5750 1260 5750 1280 {lab=vss}
C {lab_pin.sym} 5750 1280 0 1 {name=l289 sig_type=std_logic lab=vss}
C {inverter.sym} 6000 1200 0 0 {name=xhbx drive=1 wn=0.5u wp=1u lnmos=0.6u lpmos=0.5u}
N 5940 1200 5920 1200 {lab=hbxb}
C {lab_pin.sym} 5920 1200 0 0 {name=l290 sig_type=std_logic lab=hbxb}
N 6060 1200 6080 1200 {lab=hbx}
C {lab_pin.sym} 6080 1200 0 1 {name=l291 sig_type=std_logic lab=hbx}
N 6000 1160 6000 1140 {lab=vdd}
C {lab_pin.sym} 6000 1140 0 1 {name=l292 sig_type=std_logic lab=vdd}
N 6000 1240 6000 1260 {lab=vss}
C {lab_pin.sym} 6000 1260 0 1 {name=l293 sig_type=std_logic lab=vss}
C {nand2.sym} 6250 1200 0 0 {name=xvs2 wn=1u wp=2u lnmos=0.6u lpmos=0.5u}
N 6190 1180 6170 1180 {lab=hbx}
C {lab_pin.sym} 6170 1180 0 0 {name=l294 sig_type=std_logic lab=hbx}
N 6190 1220 6170 1220 {lab=vs1}
C {lab_pin.sym} 6170 1220 0 0 {name=l295 sig_type=std_logic lab=vs1}
N 6310 1200 6330 1200 {lab=vs2}
C {lab_pin.sym} 6330 1200 0 1 {name=l296 sig_type=std_logic lab=vs2}
N 6250 1140 6250 1120 {lab=vdd}
C {lab_pin.sym} 6250 1120 0 1 {name=l297 sig_type=std_logic lab=vdd}
N 6250 1260 6250 1280 {lab=vss}
C {lab_pin.sym} 6250 1280 0 1 {name=l298 sig_type=std_logic lab=vss}
C {inverter.sym} 6500 1200 0 0 {name=xvs2b drive=1 wn=1u wp=2u lnmos=0.6u lpmos=0.5u}
N 6440 1200 6420 1200 {lab=vs2}
C {lab_pin.sym} 6420 1200 0 0 {name=l299 sig_type=std_logic lab=vs2}
N 6560 1200 6580 1200 {lab=vs2b}
C {lab_pin.sym} 6580 1200 0 1 {name=l300 sig_type=std_logic lab=vs2b}
N 6500 1160 6500 1140 {lab=vdd}
C {lab_pin.sym} 6500 1140 0 1 {name=l301 sig_type=std_logic lab=vdd}
N 6500 1240 6500 1260 {lab=vss}
C {lab_pin.sym} 6500 1260 0 1 {name=l302 sig_type=std_logic lab=vss}
C {nor2.sym} 6750 1200 0 0 {name=xhdo wn=1u wp=2u lnmos=0.6u lpmos=0.5u}
N 6690 1180 6670 1180 {lab=hb}
C {lab_pin.sym} 6670 1180 0 0 {name=l303 sig_type=std_logic lab=hb}
N 6690 1220 6670 1220 {lab=hb35s}
C {lab_pin.sym} 6670 1220 0 0 {name=l304 sig_type=std_logic lab=hb35s}
N 6810 1200 6830 1200 {lab=hdo}
C {lab_pin.sym} 6830 1200 0 1 {name=l305 sig_type=std_logic lab=hdo}
N 6750 1140 6750 1120 {lab=vdd}
C {lab_pin.sym} 6750 1120 0 1 {name=l306 sig_type=std_logic lab=vdd}
N 6750 1260 6750 1280 {lab=vss}
C {lab_pin.sym} 6750 1280 0 1 {name=l307 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 7000 1200 0 0 {name=Chdo
model=cap_cmim
w=2.6u
l=2.6u
m=1
spiceprefix=X
}
N 7000 1170 7000 1150 {lab=hdo}
C {lab_pin.sym} 7000 1150 0 1 {name=l308 sig_type=std_logic lab=hdo}
N 7000 1230 7000 1250 {lab=vss}
C {lab_pin.sym} 7000 1250 0 1 {name=l309 sig_type=std_logic lab=vss}
C {nor2.sym} 7250 1200 0 0 {name=xsb wn=2u wp=4u lnmos=0.6u lpmos=0.5u}
N 7190 1180 7170 1180 {lab=hb3b}
C {lab_pin.sym} 7170 1180 0 0 {name=l310 sig_type=std_logic lab=hb3b}
N 7190 1220 7170 1220 {lab=hb}
C {lab_pin.sym} 7170 1220 0 0 {name=l311 sig_type=std_logic lab=hb}
N 7310 1200 7330 1200 {lab=sb}
C {lab_pin.sym} 7330 1200 0 1 {name=l312 sig_type=std_logic lab=sb}
N 7250 1140 7250 1120 {lab=vdd}
C {lab_pin.sym} 7250 1120 0 1 {name=l313 sig_type=std_logic lab=vdd}
N 7250 1260 7250 1280 {lab=vss}
C {lab_pin.sym} 7250 1280 0 1 {name=l314 sig_type=std_logic lab=vss}
C {inverter.sym} 7500 1200 0 0 {name=xs drive=4 wn=1u wp=2u lnmos=0.6u lpmos=0.5u}
N 7440 1200 7420 1200 {lab=sb}
C {lab_pin.sym} 7420 1200 0 0 {name=l315 sig_type=std_logic lab=sb}
N 7560 1200 7580 1200 {lab=s}
C {lab_pin.sym} 7580 1200 0 1 {name=l316 sig_type=std_logic lab=s}
N 7500 1160 7500 1140 {lab=vdd}
C {lab_pin.sym} 7500 1140 0 1 {name=l317 sig_type=std_logic lab=vdd}
N 7500 1240 7500 1260 {lab=vss}
C {lab_pin.sym} 7500 1260 0 1 {name=l318 sig_type=std_logic lab=vss}
C {inverter.sym} 7750 1200 0 0 {name=xhb10b drive=1 wn=1u wp=2u lnmos=0.6u lpmos=0.5u}
N 7690 1200 7670 1200 {lab=hb10}
C {lab_pin.sym} 7670 1200 0 0 {name=l319 sig_type=std_logic lab=hb10}
N 7810 1200 7830 1200 {lab=hb10b}
C {lab_pin.sym} 7830 1200 0 1 {name=l320 sig_type=std_logic lab=hb10b}
N 7750 1160 7750 1140 {lab=vdd}
C {lab_pin.sym} 7750 1140 0 1 {name=l321 sig_type=std_logic lab=vdd}
N 7750 1240 7750 1260 {lab=vss}
C {lab_pin.sym} 7750 1260 0 1 {name=l322 sig_type=std_logic lab=vss}
C {nor2.sym} 8000 1200 0 0 {name=xcmd wn=0.3u wp=2u lnmos=2u lpmos=0.5u}
N 7940 1180 7920 1180 {lab=hb10b}
C {lab_pin.sym} 7920 1180 0 0 {name=l323 sig_type=std_logic lab=hb10b}
N 7940 1220 7920 1220 {lab=hbx}
C {lab_pin.sym} 7920 1220 0 0 {name=l324 sig_type=std_logic lab=hbx}
N 8060 1200 8080 1200 {lab=cmd}
C {lab_pin.sym} 8080 1200 0 1 {name=l325 sig_type=std_logic lab=cmd}
N 8000 1140 8000 1120 {lab=vdd}
C {lab_pin.sym} 8000 1120 0 1 {name=l326 sig_type=std_logic lab=vdd}
N 8000 1260 8000 1280 {lab=vss}
C {lab_pin.sym} 8000 1280 0 1 {name=l327 sig_type=std_logic lab=vss}
C {inverter.sym} 8250 1200 0 0 {name=xhb10s drive=1 wn=1u wp=2u lnmos=0.6u lpmos=0.5u}
N 8190 1200 8170 1200 {lab=hb10b}
C {lab_pin.sym} 8170 1200 0 0 {name=l328 sig_type=std_logic lab=hb10b}
N 8310 1200 8330 1200 {lab=hb10s}
C {lab_pin.sym} 8330 1200 0 1 {name=l329 sig_type=std_logic lab=hb10s}
N 8250 1160 8250 1140 {lab=vdd}
C {lab_pin.sym} 8250 1140 0 1 {name=l330 sig_type=std_logic lab=vdd}
N 8250 1240 8250 1260 {lab=vss}
C {lab_pin.sym} 8250 1260 0 1 {name=l331 sig_type=std_logic lab=vss}
C {inverter.sym} 8500 1200 0 0 {name=xcmdb drive=1 wn=1u wp=2u lnmos=0.6u lpmos=0.5u}
N 8440 1200 8420 1200 {lab=cmd}
C {lab_pin.sym} 8420 1200 0 0 {name=l332 sig_type=std_logic lab=cmd}
N 8560 1200 8580 1200 {lab=cmdb}
C {lab_pin.sym} 8580 1200 0 1 {name=l333 sig_type=std_logic lab=cmdb}
N 8500 1160 8500 1140 {lab=vdd}
C {lab_pin.sym} 8500 1140 0 1 {name=l334 sig_type=std_logic lab=vdd}
N 8500 1240 8500 1260 {lab=vss}
C {lab_pin.sym} 8500 1260 0 1 {name=l335 sig_type=std_logic lab=vss}
C {nor2.sym} 8750 1200 0 0 {name=xtgh wn=1u wp=2u lnmos=0.6u lpmos=0.5u}
N 8690 1180 8670 1180 {lab=hb}
C {lab_pin.sym} 8670 1180 0 0 {name=l336 sig_type=std_logic lab=hb}
N 8690 1220 8670 1220 {lab=hb10s}
C {lab_pin.sym} 8670 1220 0 0 {name=l337 sig_type=std_logic lab=hb10s}
N 8810 1200 8830 1200 {lab=tgh}
C {lab_pin.sym} 8830 1200 0 1 {name=l338 sig_type=std_logic lab=tgh}
N 8750 1140 8750 1120 {lab=vdd}
C {lab_pin.sym} 8750 1120 0 1 {name=l339 sig_type=std_logic lab=vdd}
N 8750 1260 8750 1280 {lab=vss}
C {lab_pin.sym} 8750 1280 0 1 {name=l340 sig_type=std_logic lab=vss}
C {nand2.sym} 9000 1200 0 0 {name=xk wn=1u wp=2u lnmos=0.6u lpmos=0.5u}
N 8940 1180 8920 1180 {lab=hb8s}
C {lab_pin.sym} 8920 1180 0 0 {name=l341 sig_type=std_logic lab=hb8s}
N 8940 1220 8920 1220 {lab=h}
C {lab_pin.sym} 8920 1220 0 0 {name=l342 sig_type=std_logic lab=h}
N 9060 1200 9080 1200 {lab=k}
C {lab_pin.sym} 9080 1200 0 1 {name=l343 sig_type=std_logic lab=k}
N 9000 1140 9000 1120 {lab=vdd}
C {lab_pin.sym} 9000 1120 0 1 {name=l344 sig_type=std_logic lab=vdd}
N 9000 1260 9000 1280 {lab=vss}
C {lab_pin.sym} 9000 1280 0 1 {name=l345 sig_type=std_logic lab=vss}
C {nand2.sym} 9250 1200 0 0 {name=xr wn=1u wp=2u lnmos=0.6u lpmos=0.5u}
N 9190 1180 9170 1180 {lab=vs2b}
C {lab_pin.sym} 9170 1180 0 0 {name=l346 sig_type=std_logic lab=vs2b}
N 9190 1220 9170 1220 {lab=mpxg}
C {lab_pin.sym} 9170 1220 0 0 {name=l347 sig_type=std_logic lab=mpxg}
N 9310 1200 9330 1200 {lab=r}
C {lab_pin.sym} 9330 1200 0 1 {name=l348 sig_type=std_logic lab=r}
N 9250 1140 9250 1120 {lab=vdd}
C {lab_pin.sym} 9250 1120 0 1 {name=l349 sig_type=std_logic lab=vdd}
N 9250 1260 9250 1280 {lab=vss}
C {lab_pin.sym} 9250 1280 0 1 {name=l350 sig_type=std_logic lab=vss}
C {nand2.sym} 9500 1200 0 0 {name=xmbg wn=1u wp=2u lnmos=0.6u lpmos=0.5u}
N 9440 1180 9420 1180 {lab=r}
C {lab_pin.sym} 9420 1180 0 0 {name=l351 sig_type=std_logic lab=r}
N 9440 1220 9420 1220 {lab=k}
C {lab_pin.sym} 9420 1220 0 0 {name=l352 sig_type=std_logic lab=k}
N 9560 1200 9580 1200 {lab=mbg}
C {lab_pin.sym} 9580 1200 0 1 {name=l353 sig_type=std_logic lab=mbg}
N 9500 1140 9500 1120 {lab=vdd}
C {lab_pin.sym} 9500 1120 0 1 {name=l354 sig_type=std_logic lab=vdd}
N 9500 1260 9500 1280 {lab=vss}
C {lab_pin.sym} 9500 1280 0 1 {name=l355 sig_type=std_logic lab=vss}
C {nor2.sym} 9750 1200 0 0 {name=xhdm wn=1u wp=2u lnmos=0.6u lpmos=0.5u}
N 9690 1180 9670 1180 {lab=hbx}
C {lab_pin.sym} 9670 1180 0 0 {name=l356 sig_type=std_logic lab=hbx}
N 9690 1220 9670 1220 {lab=mbg}
C {lab_pin.sym} 9670 1220 0 0 {name=l357 sig_type=std_logic lab=mbg}
N 9810 1200 9830 1200 {lab=hdm}
C {lab_pin.sym} 9830 1200 0 1 {name=l358 sig_type=std_logic lab=hdm}
N 9750 1140 9750 1120 {lab=vdd}
C {lab_pin.sym} 9750 1120 0 1 {name=l359 sig_type=std_logic lab=vdd}
N 9750 1260 9750 1280 {lab=vss}
C {lab_pin.sym} 9750 1280 0 1 {name=l360 sig_type=std_logic lab=vss}
C {nor2.sym} 10000 1200 0 0 {name=xqb wn=1u wp=2u lnmos=0.6u lpmos=0.5u}
N 9940 1180 9920 1180 {lab=vs2b}
C {lab_pin.sym} 9920 1180 0 0 {name=l361 sig_type=std_logic lab=vs2b}
N 9940 1220 9920 1220 {lab=h}
C {lab_pin.sym} 9920 1220 0 0 {name=l362 sig_type=std_logic lab=h}
N 10060 1200 10080 1200 {lab=qb}
C {lab_pin.sym} 10080 1200 0 1 {name=l363 sig_type=std_logic lab=qb}
N 10000 1140 10000 1120 {lab=vdd}
C {lab_pin.sym} 10000 1120 0 1 {name=l364 sig_type=std_logic lab=vdd}
N 10000 1260 10000 1280 {lab=vss}
C {lab_pin.sym} 10000 1280 0 1 {name=l365 sig_type=std_logic lab=vss}
C {nor2.sym} 10250 1200 0 0 {name=xmpxg wn=1u wp=2u lnmos=0.6u lpmos=0.5u}
N 10190 1180 10170 1180 {lab=hdm}
C {lab_pin.sym} 10170 1180 0 0 {name=l366 sig_type=std_logic lab=hdm}
N 10190 1220 10170 1220 {lab=qb}
C {lab_pin.sym} 10170 1220 0 0 {name=l367 sig_type=std_logic lab=qb}
N 10310 1200 10330 1200 {lab=mpxg}
C {lab_pin.sym} 10330 1200 0 1 {name=l368 sig_type=std_logic lab=mpxg}
N 10250 1140 10250 1120 {lab=vdd}
C {lab_pin.sym} 10250 1120 0 1 {name=l369 sig_type=std_logic lab=vdd}
N 10250 1260 10250 1280 {lab=vss}
C {lab_pin.sym} 10250 1280 0 1 {name=l370 sig_type=std_logic lab=vss}
