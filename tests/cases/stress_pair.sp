* two nmos of one cell, each with its own gate and drain
.subckt pair a b c d vss
xm1 a b vss vss sg13_hv_nmos w=1u l=0.6u ng=1 m=1
xm2 c d vss vss sg13_hv_nmos w=1u l=0.6u ng=1 m=1
.ends pair
xdut n1 n2 n3 n4 0 pair
