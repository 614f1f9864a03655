* Test input: a pair of inverters, flat and drawn from an inverter sub-cell
.subckt pair_flat a y vdd vss
N1 m a vdd vdd pmos_lvt nfin=2 l=20n
N2 m a vss vss nmos_lvt nfin=1 l=20n
N3 y m vdd vdd pmos_lvt nfin=4 l=20n
N4 y m vss vss nmos_lvt nfin=4 l=20n
Cwire_m m vss {0.15f*wire_scale}
.ends
.subckt pair_stage in out vdd vss
N1 out in vdd vdd pmos_lvt nfin=2 l=20n
N2 out in vss vss nmos_lvt nfin=1 l=20n
.ends
.subckt pair_output in out vdd vss
N3 out in vdd vdd pmos_lvt nfin=4 l=20n
N4 out in vss vss nmos_lvt nfin=4 l=20n
.ends
.subckt pair a y vdd vss
xfirst a m vdd vss pair_stage
xsecond m y vdd vss pair_output
Cwire_m m vss {0.15f*wire_scale}
.ends
