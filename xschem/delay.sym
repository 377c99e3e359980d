v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname wn=@wn wp=@wp length=@length side=@side"
template="name=x1 wn=0.3u wp=0.6u length=3u side=2.26u"
}
V {}
S {}
E {}
L 4 -40 -30 40 -30 {}
L 4 40 -30 40 30 {}
L 4 40 30 -40 30 {}
L 4 -40 30 -40 -30 {}
L 4 -60 0 -40 0 {}
L 4 40 0 60 0 {}
L 4 0 -60 0 -30 {}
L 4 0 60 0 30 {}
T {delay} -22 -8 0 0 0.25 0.25 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=a dir=in}
B 5 57.5 -2.5 62.5 2.5 {name=y dir=out}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
T {a} -55 -14 0 0 0.2 0.2 {}
T {y} 55 -14 0 1 0.2 0.2 {}
T {vdd} 5 -58 0 0 0.15 0.15 {}
T {vss} 5 46 0 0 0.15 0.15 {}
T {@symname} -60 -60 0 0 0.2 0.2 {}
T {@name} -60 46 0 0 0.2 0.2 {}
