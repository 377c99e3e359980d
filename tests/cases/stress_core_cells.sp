* the cell that stress_undefined.sp instantiates
.subckt track_hold_core in out vdd vss
xm1 out in vss vss sg13_hv_nmos w=1u l=0.6u
.ends
