* Small subcircuits for the mismatch-copy tests, one drawn from a sub-cell
.subckt inverter a y vdd vss
N1 y a vdd vdd pmos_lvt nfin=4 l=20n
N2 y a vss vss nmos_lvt nfin=1 l=20n
Cwire_y y vss {0.15f*wire_scale}
.ends
.subckt divider_stub a y vdd vss
R1 a y 1k
.ends
.subckt buffer_pair a y vdd vss
xfirst a mid vdd vss buffer_pair_inverter
N9 mid mid vss vss nmos_lvt nfin=2 l=20n
xsecond mid y vdd vss buffer_pair_inverter
Cwire_mid mid vss {0.15f*wire_scale}
.ends
.subckt buffer_pair_inverter a y vdd vss
N1 y a s vdd pmos_lvt nfin=4 l=20n
N2 y a vss vss nmos_lvt nfin=1 l=20n
R1 s vdd 1k
Cwire_s s vss {0.15f*wire_scale}
.ends
