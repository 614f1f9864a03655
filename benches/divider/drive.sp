* ==============================================================================
* drive.sp   Clock driver and feedback load for the divider bench
* ==============================================================================

* Stand-in for the tap phase_buffer: a small pre-driver, then 5 fins each side
.subckt divider_drive a y vdd vss
Npre_p mid a   vdd vdd pmos_lvt nfin=2 l=20n
Npre_n mid a   vss vss nmos_lvt nfin=2 l=20n
Nbuf_p y   mid vdd vdd pmos_lvt nfin=5 l=20n
Nbuf_n y   mid vss vss nmos_lvt nfin=5 l=20n
Cwire_mid mid vss {0.15f*wire_scale}
.ends

* PFD feedback input as the retimer's load
.subckt divider_pfd_load a vdd vss
Nin_p y a vdd vdd pmos_rvt nfin=2 l=20n
Nin_n y a vss vss nmos_rvt nfin=2 l=20n
Cwire_y y vss {0.15f*wire_scale}
.ends

* Retimer data input (its first stage) where the retimer is not clocked
.subckt divider_retimer_input d vdd vss
Nin_p x d vdd vdd pmos_lvt nfin=1 l=20n
Nin_n x d vss vss nmos_lvt nfin=1 l=20n
Cwire_x x vss {0.15f*wire_scale}
.ends
