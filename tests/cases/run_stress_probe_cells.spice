* cell of the stress runner probe
.subckt probe top g b
xr1 top d 0 rppd w=0.5e-6 l=5e-6 b=0 m=1
xm1 d g 0 b sg13_hv_nmos w=1u l=0.6u ng=1 m=1
xc1 d 0 cap_cmim w=5u l=5u m=1
.ends
