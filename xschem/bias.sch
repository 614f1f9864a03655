v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias.sch   Pump current and preset levels} 0 -220 0 0 0.4 0.4 {}
C {code.sym} 0 -160 0 0 {name=params only_toplevel=false value=".param ladder_r=40k set_r=80k
.param cp_fraction=\{icp_nominal*filter_r/0.7\}"}
T {pump set level} 60 -40 0 0 0.25 0.25 {}
T {own divider: 0.40 vdd lies between two presets} 110 164 0 0 0.15 0.15 {}
T {pump current times filter_r is cp_fraction vdd, so cp_fraction follows the noise budget} 110 464 0 0 0.15 0.15 {}
C {lab_wire.sym} 100 250 0 0 {name=l1 lab=vset}
T {current set by the filter resistor replica} 460 -40 0 0 0.25 0.25 {}
T {mirror load} 492 120 0 1 0.15 0.15 {}
T {mirror load, long: low gm against the pair} 808 120 0 0 0.15 0.15 {}
T {same as N2} 508 352 0 0 0.15 0.15 {}
T {slvt, 32 fins: weak inversion, pair offset 3.8 mV sigma} 808 352 0 0 0.15 0.15 {}
T {amplifier tail, about 10 uA} 660 484 0 0 0.15 0.15 {}
T {pass device, 10 uA; long: matches the outputs at low gm/Id} 1108 120 0 0 0.15 0.15 {}
T {replica: two filter resistors in series, so the replica voltage is Icp times filter_r} 1110 484 0 0 0.15 0.15 {}
T {dominant pole of the regulation loop} 1410 114 0 0 0.15 0.15 {}
C {lab_wire.sym} 800 250 0 0 {name=l2 lab=oa}
C {lab_wire.sym} 575 400 0 0 {name=l3 lab=tail}
C {lab_wire.sym} 960 330 0 0 {name=l4 lab=vr}
C {lab_wire.sym} 1200 200 0 0 {name=l5 lab=gate}
T {current outputs} 1660 -40 0 0 0.25 0.25 {}
T {20 uA to the pump reference, twice N1} 1708 120 0 0 0.15 0.15 {}
T {10 uA to the follower} 2008 120 0 0 0.15 0.15 {}
T {preset and tracking ladder} 2460 -40 0 0 0.25 0.25 {}
T {top 0.32 of vdd} 2510 114 0 0 0.15 0.15 {}
T {0.68 to 0.62 of vdd} 2510 234 0 0 0.15 0.15 {}
T {0.62 to 0.50 of vdd} 2510 354 0 0 0.15 0.15 {}
T {0.50 to 0.38 of vdd} 2510 474 0 0 0.15 0.15 {}
T {0.38 to 0.32 of vdd} 2510 594 0 0 0.15 0.15 {}
T {bottom 0.32 of vdd} 2510 714 0 0 0.15 0.15 {}
T {tracking taps split the middle resistors, so the presets and their source resistance are unchanged} 2510 790 0 0 0.15 0.15 {}
C {lab_pin.sym} 500 80 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} 800 80 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 1100 80 0 1 {name=l8 lab=vdd}
C {lab_pin.sym} 1700 80 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 2000 80 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 800 330 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 500 330 0 1 {name=l12 lab=vss}
N 100 120 100 0 {lab=vdd}
N 100 180 100 330 {lab=vset}
N 100 330 100 420 {lab=vset}
N 100 480 100 600 {lab=vss}
N 100 330 460 330 {lab=vset}
N 540 80 740 80 {lab=oa}
N 740 80 760 80 {lab=oa}
N 740 80 740 150 {lab=oa}
N 740 150 800 150 {lab=oa}
N 800 110 800 150 {lab=oa}
N 800 150 800 300 {lab=oa}
N 500 360 500 400 {lab=tail}
N 500 400 650 400 {lab=tail}
N 650 400 800 400 {lab=tail}
N 800 400 800 360 {lab=tail}
N 650 400 650 440 {lab=tail}
N 650 500 650 600 {lab=vss}
N 1100 110 1100 330 {lab=vr}
N 1100 330 1100 440 {lab=vr}
N 1100 330 840 330 {lab=vr}
N 1100 500 1100 600 {lab=vss}
N 500 110 500 200 {lab=gate}
N 500 200 500 300 {lab=gate}
N 500 200 1040 200 {lab=gate}
N 1040 200 1400 200 {lab=gate}
N 1400 200 1640 200 {lab=gate}
N 1640 200 1940 200 {lab=gate}
N 1040 200 1040 80 {lab=gate}
N 1040 80 1060 80 {lab=gate}
N 1400 130 1400 200 {lab=gate}
N 1400 70 1400 0 {lab=vdd}
N 1640 200 1640 80 {lab=gate}
N 1640 80 1660 80 {lab=gate}
N 1940 200 1940 80 {lab=gate}
N 1940 80 1960 80 {lab=gate}
N 1700 110 1700 400 {lab=ibias}
N 1700 400 2200 400 {lab=ibias}
N 2000 110 2000 300 {lab=ibias_follower}
N 2000 300 2200 300 {lab=ibias_follower}
N 2500 70 2500 0 {lab=vdd}
N 2500 130 2500 160 {lab=vpreset2}
N 2500 160 2500 190 {lab=vpreset2}
N 2500 250 2500 280 {lab=vtrack_hi}
N 2500 280 2500 310 {lab=vtrack_hi}
N 2500 370 2500 400 {lab=vpreset1}
N 2500 400 2500 430 {lab=vpreset1}
N 2500 490 2500 520 {lab=vtrack_lo}
N 2500 520 2500 550 {lab=vtrack_lo}
N 2500 610 2500 640 {lab=vpreset0}
N 2500 640 2500 670 {lab=vpreset0}
N 2500 730 2500 760 {lab=vss}
N 2400 760 2500 760 {lab=vss}
N 2400 600 2400 760 {lab=vss}
N 2500 160 2700 160 {lab=vpreset2}
N 2500 280 2700 280 {lab=vtrack_hi}
N 2500 400 2700 400 {lab=vpreset1}
N 2500 520 2700 520 {lab=vtrack_lo}
N 2500 640 2700 640 {lab=vpreset0}
N 20 0 100 0 {lab=vdd}
N 100 0 500 0 {lab=vdd}
N 500 0 800 0 {lab=vdd}
N 800 0 1100 0 {lab=vdd}
N 1100 0 1400 0 {lab=vdd}
N 1400 0 1700 0 {lab=vdd}
N 1700 0 2000 0 {lab=vdd}
N 2000 0 2500 0 {lab=vdd}
N 20 600 100 600 {lab=vss}
N 100 600 650 600 {lab=vss}
N 650 600 1100 600 {lab=vss}
N 1100 600 2400 600 {lab=vss}
N 500 50 500 0 {lab=vdd}
N 800 50 800 0 {lab=vdd}
N 1100 50 1100 0 {lab=vdd}
N 1700 50 1700 0 {lab=vdd}
N 2000 50 2000 0 {lab=vdd}
C {res.sym} 2500 100 0 0 {name=R1 value="\{ladder_r*0.32*rscale\}"}
C {res.sym} 2500 220 0 0 {name=R2 value="\{ladder_r*0.06*rscale\}"}
C {res.sym} 2500 340 0 0 {name=R9 value="\{ladder_r*0.12*rscale\}"}
C {res.sym} 2500 460 0 0 {name=R3 value="\{ladder_r*0.12*rscale\}"}
C {res.sym} 2500 580 0 0 {name=R10 value="\{ladder_r*0.06*rscale\}"}
C {res.sym} 2500 700 0 0 {name=R4 value="\{ladder_r*0.32*rscale\}"}
C {res.sym} 100 150 0 0 {name=R5 value="\{set_r*(1-cp_fraction)*rscale\}"}
C {res.sym} 100 450 0 0 {name=R6 value="\{set_r*cp_fraction*rscale\}"}
C {res.sym} 1100 470 0 0 {name=R7 value="\{filter_r*2*rscale\}"}
C {pfet.sym} 1080 80 2 1 {name=N1 model=pmos_lvt nfin=32 l=1u}
C {cap.sym} 1400 100 2 0 {name=C1 value="\{50f*cscale\}"}
C {nfet.sym} 820 330 0 1 {name=N2 model=nmos_slvt nfin=32 l=40n}
C {nfet.sym} 480 330 0 0 {name=N3 model=nmos_slvt nfin=32 l=40n}
C {res.sym} 650 470 0 0 {name=R8 value="\{12k*rscale\}"}
C {pfet.sym} 780 80 2 1 {name=N4 model=pmos_lvt nfin=16 l=320n}
C {pfet.sym} 520 80 2 0 {name=N5 model=pmos_lvt nfin=16 l=320n}
C {pfet.sym} 1680 80 2 1 {name=N6 model=pmos_lvt nfin=64 l=1u}
C {pfet.sym} 1980 80 2 1 {name=N7 model=pmos_lvt nfin=32 l=1u}
C {opin.sym} 2200 400 0 0 {name=p1 lab=ibias}
C {opin.sym} 2700 160 0 0 {name=p2 lab=vpreset2}
C {opin.sym} 2700 400 0 0 {name=p3 lab=vpreset1}
C {opin.sym} 2700 640 0 0 {name=p4 lab=vpreset0}
C {opin.sym} 2200 300 0 0 {name=p5 lab=ibias_follower}
C {opin.sym} 2700 280 0 0 {name=p8 lab=vtrack_hi}
C {opin.sym} 2700 520 0 0 {name=p9 lab=vtrack_lo}
C {iopin.sym} 20 0 2 0 {name=p6 lab=vdd}
C {iopin.sym} 20 600 2 0 {name=p7 lab=vss}
