v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias.sch   Pump current and preset levels} 0 -260 0 0 0.4 0.4 {}
C {code.sym} -400 -200 0 0 {name=params only_toplevel=false value=".param ladder_r=40k set_r=80k
.param cp_fraction=\{icp_nominal*filter_r/0.7\}"}
T {preset ladder} 0 -100 0 0 0.25 0.25 {}
C {res.sym} 100 0 0 0 {name=R1 value="\{ladder_r*0.32*rscale\}"}
T {top 0.32 of vdd} 160 -40 0 0 0.15 0.15 {}
C {lab_pin.sym} 100 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 100 30 0 0 {name=l2 lab=vpreset2}
C {res.sym} 500 0 0 0 {name=R2 value="\{ladder_r*0.18*rscale\}"}
T {0.68 to 0.50 of vdd} 560 -40 0 0 0.15 0.15 {}
C {lab_pin.sym} 500 -30 0 0 {name=l3 lab=vpreset2}
C {lab_pin.sym} 500 30 0 0 {name=l4 lab=vpreset1}
C {res.sym} 900 0 0 0 {name=R3 value="\{ladder_r*0.18*rscale\}"}
T {0.50 to 0.32 of vdd} 960 -40 0 0 0.15 0.15 {}
C {lab_pin.sym} 900 -30 0 0 {name=l5 lab=vpreset1}
C {lab_pin.sym} 900 30 0 0 {name=l6 lab=vpreset0}
C {res.sym} 1300 0 0 0 {name=R4 value="\{ladder_r*0.32*rscale\}"}
T {bottom 0.32 of vdd} 1360 -40 0 0 0.15 0.15 {}
C {lab_pin.sym} 1300 -30 0 0 {name=l7 lab=vpreset0}
C {lab_pin.sym} 1300 30 0 0 {name=l8 lab=vss}
T {pump set level} 0 200 0 0 0.25 0.25 {}
C {res.sym} 100 300 0 0 {name=R5 value="\{set_r*(1-cp_fraction)*rscale\}"}
T {own divider: 0.40 vdd lies between two presets} 160 260 0 0 0.15 0.15 {}
C {lab_pin.sym} 100 270 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 100 330 0 0 {name=l10 lab=vset}
C {res.sym} 500 300 0 0 {name=R6 value="\{set_r*cp_fraction*rscale\}"}
T {pump current times filter_r is cp_fraction vdd, so cp_fraction follows the noise budget} 560 260 0 0 0.15 0.15 {}
C {lab_pin.sym} 500 270 0 0 {name=l11 lab=vset}
C {lab_pin.sym} 500 330 0 0 {name=l12 lab=vss}
T {current set by the filter resistor replica} 0 600 0 0 0.25 0.25 {}
C {res.sym} 100 700 0 0 {name=R7 value="\{filter_r*2*rscale\}"}
T {replica: two filter resistors in series, so the replica voltage is Icp times filter_r} 160 660 0 0 0.15 0.15 {}
C {lab_pin.sym} 100 670 0 0 {name=l13 lab=vr}
C {lab_pin.sym} 100 730 0 0 {name=l14 lab=vss}
C {pfet.sym} 500 700 0 0 {name=N1 model=pmos_lvt nfin=32 l=1u}
T {pass device, 10 uA; long: matches the outputs at low gm/Id} 560 660 0 0 0.15 0.15 {}
C {lab_pin.sym} 520 670 0 0 {name=l15 lab=vr}
C {lab_pin.sym} 480 700 0 0 {name=l16 lab=gate}
C {lab_pin.sym} 520 730 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 520 700 0 0 {name=l18 lab=vdd}
C {cap.sym} 900 700 0 0 {name=C1 value="\{50f*cscale\}"}
T {dominant pole of the regulation loop} 960 660 0 0 0.15 0.15 {}
C {lab_pin.sym} 900 670 0 0 {name=l19 lab=gate}
C {lab_pin.sym} 900 730 0 0 {name=l20 lab=vdd}
C {nfet.sym} 100 900 0 0 {name=N2 model=nmos_slvt nfin=32 l=40n}
T {slvt, 32 fins: weak inversion, pair offset 3.8 mV sigma} 160 860 0 0 0.15 0.15 {}
C {lab_pin.sym} 120 870 0 0 {name=l21 lab=oa}
C {lab_pin.sym} 80 900 0 0 {name=l22 lab=vr}
C {lab_pin.sym} 120 930 0 0 {name=l23 lab=tail}
C {lab_pin.sym} 120 900 0 0 {name=l24 lab=vss}
C {nfet.sym} 500 900 0 0 {name=N3 model=nmos_slvt nfin=32 l=40n}
T {same as N2} 560 860 0 0 0.15 0.15 {}
C {lab_pin.sym} 520 870 0 0 {name=l25 lab=gate}
C {lab_pin.sym} 480 900 0 0 {name=l26 lab=vset}
C {lab_pin.sym} 520 930 0 0 {name=l27 lab=tail}
C {lab_pin.sym} 520 900 0 0 {name=l28 lab=vss}
C {res.sym} 900 900 0 0 {name=R8 value="\{12k*rscale\}"}
T {amplifier tail, about 10 uA} 960 860 0 0 0.15 0.15 {}
C {lab_pin.sym} 900 870 0 0 {name=l29 lab=tail}
C {lab_pin.sym} 900 930 0 0 {name=l30 lab=vss}
C {pfet.sym} 100 1100 0 0 {name=N4 model=pmos_lvt nfin=16 l=320n}
T {mirror load, long: low gm against the pair} 160 1060 0 0 0.15 0.15 {}
C {lab_pin.sym} 120 1070 0 0 {name=l31 lab=oa}
C {lab_pin.sym} 80 1100 0 0 {name=l32 lab=oa}
C {lab_pin.sym} 120 1130 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 120 1100 0 0 {name=l34 lab=vdd}
C {pfet.sym} 500 1100 0 0 {name=N5 model=pmos_lvt nfin=16 l=320n}
T {mirror load} 560 1060 0 0 0.15 0.15 {}
C {lab_pin.sym} 520 1070 0 0 {name=l35 lab=gate}
C {lab_pin.sym} 480 1100 0 0 {name=l36 lab=oa}
C {lab_pin.sym} 520 1130 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 520 1100 0 0 {name=l38 lab=vdd}
T {current outputs} 0 1400 0 0 0.25 0.25 {}
C {pfet.sym} 100 1500 0 0 {name=N6 model=pmos_lvt nfin=64 l=1u}
T {20 uA to the pump reference, twice N1} 160 1460 0 0 0.15 0.15 {}
C {lab_pin.sym} 120 1470 0 0 {name=l39 lab=ibias}
C {lab_pin.sym} 80 1500 0 0 {name=l40 lab=gate}
C {lab_pin.sym} 120 1530 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 120 1500 0 0 {name=l42 lab=vdd}
C {pfet.sym} 500 1500 0 0 {name=N7 model=pmos_lvt nfin=32 l=1u}
T {10 uA to the follower} 560 1460 0 0 0.15 0.15 {}
C {lab_pin.sym} 520 1470 0 0 {name=l43 lab=ibias_follower}
C {lab_pin.sym} 480 1500 0 0 {name=l44 lab=gate}
C {lab_pin.sym} 520 1530 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 520 1500 0 0 {name=l46 lab=vdd}
C {opin.sym} -200 -100 0 0 {name=p1 lab=ibias}
C {opin.sym} -200 -60 0 0 {name=p2 lab=vpreset2}
C {opin.sym} -200 -20 0 0 {name=p3 lab=vpreset1}
C {opin.sym} -200 20 0 0 {name=p4 lab=vpreset0}
C {opin.sym} -200 60 0 0 {name=p5 lab=ibias_follower}
C {iopin.sym} -200 100 0 0 {name=p6 lab=vdd}
C {iopin.sym} -200 140 0 0 {name=p7 lab=vss}
