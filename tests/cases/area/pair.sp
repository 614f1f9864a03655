* Test input of the block area estimate: two devices, two capacitors, a ladder
.subckt pair a b vdd vss
Nlow a b vss vss nmos_rvt nfin=10 l=20n
Nlong b a vdd vdd pmos_rvt nfin=4 l=60n
Cload a vss {20f*cscale}
Cwire_a a vss {0.15f*wire_scale}
Cfilter b vss {filter_c1*cscale}
R1 a b {ladder_r*0.25*rscale}
.param ladder_r=40k
.ends
