* one nmos with its source in a cell
.subckt single d g s b
xm1 d g s b sg13_hv_nmos w=1u l=0.6u ng=1 m=1
.ends
xdut d g s b single
