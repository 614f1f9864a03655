* Two small subcircuits for the mismatch-copy tests
.subckt inverter a y vdd vss
N1 y a vdd vdd pmos_lvt nfin=4 l=20n
N2 y a vss vss nmos_lvt nfin=1 l=20n
Cwire_y y vss {0.15f*wire_scale}
.ends
.subckt divider_stub a y vdd vss
R1 a y 1k
.ends
