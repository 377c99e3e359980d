* passives only
.subckt passives a b
XC1 a b cap_cmim w=5u l=5u m=1
XR1 a b rppd w=0.5u l=2u m=1
.ends
xdut in out passives
