* an inverter used twice through m
.subckt track_hold vin vout clk en vdd vss
XMS vin g vout vss sg13_hv_nmos w=8u l=0.6u ng=2 m=1
XMPcon g x t t sg13_hv_pmos w=3u l=0.5u ng=1 m=1
XCboot t b cap_cmim w=21.04u l=21.04u m=1
XCH vout bp cap_cmim w=25.77u l=25.77u m=1
XMbp bp s vss vss sg13_hv_nmos w=30u l=0.6u ng=6 m=1
XRin vin b vss rppd w=0.5e-6 l=19e-6 m=1 b=0
XMa p vs1 vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 m=1
XMtb z x t t sg13_hv_pmos w=3u l=0.5u ng=1 m=1
xh clk s vdd vss inverter m=2 drive=1 wn=1u wp=2u ln=0.6u lp=0.5u
xd s vs1 vdd vss delay wn=0.3u wp=0.6u length=1u side=2u
.ends
