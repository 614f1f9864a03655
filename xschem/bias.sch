v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias.sch   Pump current, preset levels and ring load bias} 0 -260 0 0 0.4 0.4 {}
C {code.sym} -400 -200 0 0 {name=params only_toplevel=false value=".param ladder_r=40k load_r=100k load_fraction=0.15
.param cp_fraction=\{icp_nominal*filter_r/5.6\}"}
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
C {res.sym} 1300 0 0 0 {name=R4 value="\{ladder_r*(0.32-cp_fraction)*rscale\}"}
T {down to the pump set level} 1360 -40 0 0 0.15 0.15 {}
C {lab_pin.sym} 1300 -30 0 0 {name=l7 lab=vpreset0}
C {lab_pin.sym} 1300 30 0 0 {name=l8 lab=vset}
C {res.sym} 100 200 0 0 {name=R5 value="\{ladder_r*cp_fraction*rscale\}"}
T {pump set level: pump current times filter_r is 8 cp_fraction vdd, so cp_fraction follows the noise budget} 160 160 0 0 0.15 0.15 {}
C {lab_pin.sym} 100 170 0 0 {name=l9 lab=vset}
C {lab_pin.sym} 100 230 0 0 {name=l10 lab=vss}
T {ring load bias} 0 500 0 0 0.25 0.25 {}
C {res.sym} 100 600 0 0 {name=R6 value="\{load_r*(1-load_fraction)*rscale\}"}
T {load_fraction sets the tap} 160 560 0 0 0.15 0.15 {}
C {lab_pin.sym} 100 570 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 100 630 0 0 {name=l12 lab=vload}
C {res.sym} 500 600 0 0 {name=R7 value="\{load_r*load_fraction*rscale\}"}
T {load_fraction sets the tap} 560 560 0 0 0.15 0.15 {}
C {lab_pin.sym} 500 570 0 0 {name=l13 lab=vload}
C {lab_pin.sym} 500 630 0 0 {name=l14 lab=vss}
C {cap.sym} 900 600 0 0 {name=C1 value="\{1p*cscale\}"}
T {absorbs kicks from eight load gates} 960 560 0 0 0.15 0.15 {}
C {lab_pin.sym} 900 570 0 0 {name=l15 lab=vload}
C {lab_pin.sym} 900 630 0 0 {name=l16 lab=vss}
T {current set by the filter resistor replica} 0 900 0 0 0.25 0.25 {}
C {res.sym} 100 1000 0 0 {name=R8 value="\{filter_r*rscale/4\}"}
T {replica: a quarter of the filter resistor} 160 960 0 0 0.15 0.15 {}
C {lab_pin.sym} 100 970 0 0 {name=l17 lab=vr}
C {lab_pin.sym} 100 1030 0 0 {name=l18 lab=vss}
C {nfet.sym} 500 1000 0 0 {name=N1 model=nmos_slvt nfin=16 l=40n}
T {slvt, 16 fins: low gate voltage} 560 960 0 0 0.15 0.15 {}
C {lab_pin.sym} 520 970 0 0 {name=l19 lab=pd}
C {lab_pin.sym} 480 1000 0 0 {name=l20 lab=gate}
C {lab_pin.sym} 520 1030 0 0 {name=l21 lab=vr}
C {lab_pin.sym} 520 1000 0 0 {name=l22 lab=vss}
C {cap.sym} 900 1000 0 0 {name=C2 value="\{50f*cscale\}"}
T {dominant pole of the regulation loop} 960 960 0 0 0.15 0.15 {}
C {lab_pin.sym} 900 970 0 0 {name=l23 lab=gate}
C {lab_pin.sym} 900 1030 0 0 {name=l24 lab=vss}
C {res.sym} 1300 1000 0 0 {name=R9 value="\{34k*rscale\}"}
T {amplifier tail, about 7 uA} 1360 960 0 0 0.15 0.15 {}
C {lab_pin.sym} 1300 970 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 1300 1030 0 0 {name=l26 lab=tail}
C {pfet.sym} 100 1200 0 0 {name=N2 model=pmos_rvt nfin=8 l=40n}
T {rvt: keeps the tail high above vset} 160 1160 0 0 0.15 0.15 {}
C {lab_pin.sym} 120 1170 0 0 {name=l27 lab=oa}
C {lab_pin.sym} 80 1200 0 0 {name=l28 lab=vset}
C {lab_pin.sym} 120 1230 0 0 {name=l29 lab=tail}
C {lab_pin.sym} 120 1200 0 0 {name=l30 lab=vdd}
C {pfet.sym} 500 1200 0 0 {name=N3 model=pmos_rvt nfin=8 l=40n}
T {rvt: keeps the tail high above vset} 560 1160 0 0 0.15 0.15 {}
C {lab_pin.sym} 520 1170 0 0 {name=l31 lab=gate}
C {lab_pin.sym} 480 1200 0 0 {name=l32 lab=vr}
C {lab_pin.sym} 520 1230 0 0 {name=l33 lab=tail}
C {lab_pin.sym} 520 1200 0 0 {name=l34 lab=vdd}
C {nfet.sym} 900 1200 0 0 {name=N4 model=nmos_lvt nfin=4 l=40n}
T {mirror load} 960 1160 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 1170 0 0 {name=l35 lab=oa}
C {lab_pin.sym} 880 1200 0 0 {name=l36 lab=oa}
C {lab_pin.sym} 920 1230 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 920 1200 0 0 {name=l38 lab=vss}
C {nfet.sym} 1300 1200 0 0 {name=N5 model=nmos_lvt nfin=4 l=40n}
T {mirror load} 1360 1160 0 0 0.15 0.15 {}
C {lab_pin.sym} 1320 1170 0 0 {name=l39 lab=gate}
C {lab_pin.sym} 1280 1200 0 0 {name=l40 lab=oa}
C {lab_pin.sym} 1320 1230 0 0 {name=l41 lab=vss}
C {lab_pin.sym} 1320 1200 0 0 {name=l42 lab=vss}
T {current outputs} 0 1500 0 0 0.25 0.25 {}
C {pfet.sym} 100 1600 0 0 {name=N6 model=pmos_lvt nfin=16 l=80n}
T {16 fins: 0.625 uA a fin} 160 1560 0 0 0.15 0.15 {}
C {lab_pin.sym} 120 1570 0 0 {name=l43 lab=pd}
C {lab_pin.sym} 80 1600 0 0 {name=l44 lab=pd}
C {lab_pin.sym} 120 1630 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 120 1600 0 0 {name=l46 lab=vdd}
C {pfet.sym} 500 1600 0 0 {name=N7 model=pmos_lvt nfin=16 l=80n}
T {10 uA to the pump reference} 560 1560 0 0 0.15 0.15 {}
C {lab_pin.sym} 520 1570 0 0 {name=l47 lab=ibias}
C {lab_pin.sym} 480 1600 0 0 {name=l48 lab=pd}
C {lab_pin.sym} 520 1630 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 520 1600 0 0 {name=l50 lab=vdd}
C {pfet.sym} 900 1600 0 0 {name=N8 model=pmos_lvt nfin=16 l=80n}
T {10 uA to the follower} 960 1560 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 1570 0 0 {name=l51 lab=ibias_follower}
C {lab_pin.sym} 880 1600 0 0 {name=l52 lab=pd}
C {lab_pin.sym} 920 1630 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 920 1600 0 0 {name=l54 lab=vdd}
C {opin.sym} -200 -100 0 0 {name=p1 lab=ibias}
C {opin.sym} -200 -60 0 0 {name=p2 lab=vload}
C {opin.sym} -200 -20 0 0 {name=p3 lab=vpreset2}
C {opin.sym} -200 20 0 0 {name=p4 lab=vpreset1}
C {opin.sym} -200 60 0 0 {name=p5 lab=vpreset0}
C {opin.sym} -200 100 0 0 {name=p6 lab=ibias_follower}
C {iopin.sym} -200 140 0 0 {name=p7 lab=vdd}
C {iopin.sym} -200 180 0 0 {name=p8 lab=vss}
