* Two-level library for the phases bench hierarchy tests
.subckt leaf a y vdd vss
N1 y a vdd vdd pmos_rvt nfin=4 l=20n
N2 y a vss vss nmos_rvt nfin=1 l=20n
Cwire_mid mid vss {0.15f*wire_scale}
.ends
.subckt pair a y vdd vss
Xfirst a mid vdd vss leaf
Xsecond mid y vdd vss
+ leaf
.ends
