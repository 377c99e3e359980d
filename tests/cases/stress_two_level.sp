** two levels of cells around three devices
.global vdd
.subckt core in out bias
XMN out in mid 0 sg13_hv_nmos w=2u l=0.6u
+ ng=2 m=1
XMP out in vdd vdd sg13_hv_pmos w = 4u l = 0.5u ng=2 m=1 ; pull-up
XMT mid bias gnd gnd sg13_hv_nmos w=1u l=0.6u ng=1 m=1
XC1 out 0 cap_cmim w=5u l=5u m=1
.ends core
.subckt block a y vb
xcore a t vb core
xr t y 0 rppd w=0.5u l=2u m=1
.ends block
.control
xfake n1 n2 block
.endc
Xdut vin vout vbias block
