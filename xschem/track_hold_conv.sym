v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
L 4 -100 -20 -80 -20 {}
L 4 80 -20 100 -20 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=vin dir=in}
B 5 97.5 -22.5 102.5 -17.5 {name=vout dir=out}
B 5 -102.5 17.5 -97.5 22.5 {name=clk dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=en dir=in}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
T {vin} -75 -28 0 0 0.2 0.2 {}
T {vout} 75 -28 0 1 0.2 0.2 {}
T {clk} -75 12 0 0 0.2 0.2 {}
T {en} -75 32 0 0 0.2 0.2 {}
T {vdd} 5 -58 0 0 0.15 0.15 {}
T {vss} 5 46 0 0 0.15 0.15 {}
T {track_hold_conv} -60 -8 0 0 0.25 0.25 {}
T {@name} -80 -80 0 0 0.2 0.2 {}
