v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname drive=@drive wn=@wn wp=@wp lnmos=@lnmos lpmos=@lpmos"
template="name=x1 drive=1 wn=1u wp=2u lnmos=0.6u lpmos=0.5u"
}
V {}
S {}
E {}
L 4 -20 -20 -20 20 {}
L 4 -20 -20 20 0 {}
L 4 -20 20 20 0 {}
A 4 25 0 5 0 360 {}
L 4 -60 0 -20 0 {}
L 4 30 0 60 0 {}
L 4 0 -40 0 -10 {}
L 4 0 40 0 10 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=a dir=in}
B 5 57.5 -2.5 62.5 2.5 {name=y dir=out}
B 5 -2.5 -42.5 2.5 -37.5 {name=vdd dir=inout}
B 5 -2.5 37.5 2.5 42.5 {name=vss dir=inout}
T {a} -55 -14 0 0 0.2 0.2 {}
T {y} 55 -14 0 1 0.2 0.2 {}
T {vdd} 5 -38 0 0 0.15 0.15 {}
T {vss} 5 26 0 0 0.15 0.15 {}
T {@symname} -60 -40 0 0 0.2 0.2 {}
T {@name} -60 26 0 0 0.2 0.2 {}
