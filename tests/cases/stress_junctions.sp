* one nmos and one pmos on separate diffusions
.subckt junctions dn sn bn dp sp w g
XMN dn g sn bn sg13_hv_nmos w=1u l=0.6u ng=1 m=1
XMP dp g sp w sg13_hv_pmos w=1u l=0.5u ng=1 m=1
.ends
xdut dn sn bn dp sp w g junctions
