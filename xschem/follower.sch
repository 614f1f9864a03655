v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {follower.sch   Rail-to-rail unity-gain follower for vrep} 0 -260 0 0 0.4 0.4 {}
T {bias} 0 -100 0 0 0.25 0.25 {}
C {nfet.sym} 100 0 0 0 {name=N1 model=nmos_lvt nfin=8 l=40n}
T {takes 10 uA from the bias cell} 160 -40 0 0 0.15 0.15 {}
C {lab_pin.sym} 120 -30 0 0 {name=l1 lab=ibias}
C {lab_pin.sym} 80 0 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 120 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 120 0 0 0 {name=l4 lab=vss}
C {nfet.sym} 500 0 0 0 {name=N2 model=nmos_lvt nfin=8 l=40n}
T {10 uA into the PMOS reference} 560 -40 0 0 0.15 0.15 {}
C {lab_pin.sym} 520 -30 0 0 {name=l5 lab=vbpf}
C {lab_pin.sym} 480 0 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 520 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 520 0 0 0 {name=l8 lab=vss}
C {pfet.sym} 900 0 0 0 {name=N3 model=pmos_lvt nfin=8 l=40n}
T {PMOS reference for tail and load} 960 -40 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 -30 0 0 {name=l9 lab=vbpf}
C {lab_pin.sym} 880 0 0 0 {name=l10 lab=vbpf}
C {lab_pin.sym} 920 30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 920 0 0 0 {name=l12 lab=vdd}
T {NMOS input half} 0 300 0 0 0.25 0.25 {}
C {nfet.sym} 100 400 0 0 {name=N10 model=nmos_lvt nfin=24 l=40n}
T {24 fins: 30 uA tail, low drop} 160 360 0 0 0.15 0.15 {}
C {lab_pin.sym} 120 370 0 0 {name=l13 lab=tn}
C {lab_pin.sym} 80 400 0 0 {name=l14 lab=ibias}
C {lab_pin.sym} 120 430 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 120 400 0 0 {name=l16 lab=vss}
C {nfet.sym} 500 400 0 0 {name=N11 model=nmos_slvt nfin=8 l=40n}
T {slvt: covers the top of the window} 560 360 0 0 0.15 0.15 {}
C {lab_pin.sym} 520 370 0 0 {name=l17 lab=an}
C {lab_pin.sym} 480 400 0 0 {name=l18 lab=inp}
C {lab_pin.sym} 520 430 0 0 {name=l19 lab=tn}
C {lab_pin.sym} 520 400 0 0 {name=l20 lab=vss}
C {nfet.sym} 900 400 0 0 {name=N12 model=nmos_slvt nfin=8 l=40n}
T {same as the input device} 960 360 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 370 0 0 {name=l21 lab=bn}
C {lab_pin.sym} 880 400 0 0 {name=l22 lab=out}
C {lab_pin.sym} 920 430 0 0 {name=l23 lab=tn}
C {lab_pin.sym} 920 400 0 0 {name=l24 lab=vss}
C {pfet.sym} 1300 400 0 0 {name=N13 model=pmos_slvt nfin=8 l=40n}
T {slvt diode: keeps the pair out of triode} 1360 360 0 0 0.15 0.15 {}
C {lab_pin.sym} 1320 370 0 0 {name=l25 lab=an}
C {lab_pin.sym} 1280 400 0 0 {name=l26 lab=an}
C {lab_pin.sym} 1320 430 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 1320 400 0 0 {name=l28 lab=vdd}
C {pfet.sym} 100 600 0 0 {name=N14 model=pmos_slvt nfin=8 l=40n}
T {slvt diode: keeps the pair out of triode} 160 560 0 0 0.15 0.15 {}
C {lab_pin.sym} 120 570 0 0 {name=l29 lab=bn}
C {lab_pin.sym} 80 600 0 0 {name=l30 lab=bn}
C {lab_pin.sym} 120 630 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 120 600 0 0 {name=l32 lab=vdd}
C {pfet.sym} 500 600 0 0 {name=N15 model=pmos_slvt nfin=8 l=40n}
T {pushes the feedback current into o1} 560 560 0 0 0.15 0.15 {}
C {lab_pin.sym} 520 570 0 0 {name=l33 lab=o1}
C {lab_pin.sym} 480 600 0 0 {name=l34 lab=bn}
C {lab_pin.sym} 520 630 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 520 600 0 0 {name=l36 lab=vdd}
C {pfet.sym} 900 600 0 0 {name=N16 model=pmos_slvt nfin=8 l=40n}
T {copies the input current} 960 560 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 570 0 0 {name=l37 lab=cn}
C {lab_pin.sym} 880 600 0 0 {name=l38 lab=an}
C {lab_pin.sym} 920 630 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 920 600 0 0 {name=l40 lab=vdd}
C {nfet.sym} 1300 600 0 0 {name=N17 model=nmos_slvt nfin=8 l=40n}
T {folds it to the NMOS side} 1360 560 0 0 0.15 0.15 {}
C {lab_pin.sym} 1320 570 0 0 {name=l41 lab=cn}
C {lab_pin.sym} 1280 600 0 0 {name=l42 lab=cn}
C {lab_pin.sym} 1320 630 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 1320 600 0 0 {name=l44 lab=vss}
C {nfet.sym} 100 800 0 0 {name=N18 model=nmos_slvt nfin=8 l=40n}
T {pulls the input current out of o1} 160 760 0 0 0.15 0.15 {}
C {lab_pin.sym} 120 770 0 0 {name=l45 lab=o1}
C {lab_pin.sym} 80 800 0 0 {name=l46 lab=cn}
C {lab_pin.sym} 120 830 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 120 800 0 0 {name=l48 lab=vss}
T {PMOS input half} 0 1100 0 0 0.25 0.25 {}
C {pfet.sym} 100 1200 0 0 {name=N20 model=pmos_lvt nfin=24 l=40n}
T {24 fins: 30 uA tail, low drop} 160 1160 0 0 0.15 0.15 {}
C {lab_pin.sym} 120 1170 0 0 {name=l49 lab=tp}
C {lab_pin.sym} 80 1200 0 0 {name=l50 lab=vbpf}
C {lab_pin.sym} 120 1230 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 120 1200 0 0 {name=l52 lab=vdd}
C {pfet.sym} 500 1200 0 0 {name=N21 model=pmos_slvt nfin=8 l=40n}
T {slvt: covers the bottom of the window} 560 1160 0 0 0.15 0.15 {}
C {lab_pin.sym} 520 1170 0 0 {name=l53 lab=ap}
C {lab_pin.sym} 480 1200 0 0 {name=l54 lab=inp}
C {lab_pin.sym} 520 1230 0 0 {name=l55 lab=tp}
C {lab_pin.sym} 520 1200 0 0 {name=l56 lab=vdd}
C {pfet.sym} 900 1200 0 0 {name=N22 model=pmos_slvt nfin=8 l=40n}
T {same as the input device} 960 1160 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 1170 0 0 {name=l57 lab=bp}
C {lab_pin.sym} 880 1200 0 0 {name=l58 lab=out}
C {lab_pin.sym} 920 1230 0 0 {name=l59 lab=tp}
C {lab_pin.sym} 920 1200 0 0 {name=l60 lab=vdd}
C {nfet.sym} 1300 1200 0 0 {name=N23 model=nmos_slvt nfin=8 l=40n}
T {slvt diode: keeps the pair out of triode} 1360 1160 0 0 0.15 0.15 {}
C {lab_pin.sym} 1320 1170 0 0 {name=l61 lab=ap}
C {lab_pin.sym} 1280 1200 0 0 {name=l62 lab=ap}
C {lab_pin.sym} 1320 1230 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 1320 1200 0 0 {name=l64 lab=vss}
C {nfet.sym} 100 1400 0 0 {name=N24 model=nmos_slvt nfin=8 l=40n}
T {slvt diode: keeps the pair out of triode} 160 1360 0 0 0.15 0.15 {}
C {lab_pin.sym} 120 1370 0 0 {name=l65 lab=bp}
C {lab_pin.sym} 80 1400 0 0 {name=l66 lab=bp}
C {lab_pin.sym} 120 1430 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 120 1400 0 0 {name=l68 lab=vss}
C {nfet.sym} 500 1400 0 0 {name=N25 model=nmos_slvt nfin=8 l=40n}
T {pulls the feedback current out of o1} 560 1360 0 0 0.15 0.15 {}
C {lab_pin.sym} 520 1370 0 0 {name=l69 lab=o1}
C {lab_pin.sym} 480 1400 0 0 {name=l70 lab=bp}
C {lab_pin.sym} 520 1430 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 520 1400 0 0 {name=l72 lab=vss}
C {nfet.sym} 900 1400 0 0 {name=N26 model=nmos_slvt nfin=8 l=40n}
T {copies the input current} 960 1360 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 1370 0 0 {name=l73 lab=cp}
C {lab_pin.sym} 880 1400 0 0 {name=l74 lab=ap}
C {lab_pin.sym} 920 1430 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 920 1400 0 0 {name=l76 lab=vss}
C {pfet.sym} 1300 1400 0 0 {name=N27 model=pmos_slvt nfin=8 l=40n}
T {folds it to the PMOS side} 1360 1360 0 0 0.15 0.15 {}
C {lab_pin.sym} 1320 1370 0 0 {name=l77 lab=cp}
C {lab_pin.sym} 1280 1400 0 0 {name=l78 lab=cp}
C {lab_pin.sym} 1320 1430 0 0 {name=l79 lab=vdd}
C {lab_pin.sym} 1320 1400 0 0 {name=l80 lab=vdd}
C {pfet.sym} 100 1600 0 0 {name=N28 model=pmos_slvt nfin=8 l=40n}
T {pushes the input current into o1} 160 1560 0 0 0.15 0.15 {}
C {lab_pin.sym} 120 1570 0 0 {name=l81 lab=o1}
C {lab_pin.sym} 80 1600 0 0 {name=l82 lab=cp}
C {lab_pin.sym} 120 1630 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 120 1600 0 0 {name=l84 lab=vdd}
T {output stage} 0 1900 0 0 0.25 0.25 {}
C {nfet.sym} 100 2000 0 0 {name=N30 model=nmos_lvt nfin=16 l=40n}
T {16 fins: o1 sits mid-rail} 160 1960 0 0 0.15 0.15 {}
C {lab_pin.sym} 120 1970 0 0 {name=l85 lab=out}
C {lab_pin.sym} 80 2000 0 0 {name=l86 lab=o1}
C {lab_pin.sym} 120 2030 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 120 2000 0 0 {name=l88 lab=vss}
C {pfet.sym} 500 2000 0 0 {name=N31 model=pmos_lvt nfin=32 l=40n}
T {40 uA: covers the pump's 20 uA steps} 560 1960 0 0 0.15 0.15 {}
C {lab_pin.sym} 520 1970 0 0 {name=l89 lab=out}
C {lab_pin.sym} 480 2000 0 0 {name=l90 lab=vbpf}
C {lab_pin.sym} 520 2030 0 0 {name=l91 lab=vdd}
C {lab_pin.sym} 520 2000 0 0 {name=l92 lab=vdd}
C {cap.sym} 900 2000 0 0 {name=C1 value="\{20f*cscale\}"}
T {Miller capacitor: 1 GHz at either half alone} 960 1960 0 0 0.15 0.15 {}
C {lab_pin.sym} 900 1970 0 0 {name=l93 lab=out}
C {lab_pin.sym} 900 2030 0 0 {name=l94 lab=cz}
C {res.sym} 1300 2000 0 0 {name=R1 value="\{3k*rscale\}"}
T {moves the Miller zero into the left half} 1360 1960 0 0 0.15 0.15 {}
C {lab_pin.sym} 1300 1970 0 0 {name=l95 lab=cz}
C {lab_pin.sym} 1300 2030 0 0 {name=l96 lab=o1}
C {ipin.sym} -200 -100 0 0 {name=p1 lab=inp}
C {opin.sym} -200 -60 0 0 {name=p2 lab=out}
C {ipin.sym} -200 -20 0 0 {name=p3 lab=ibias}
C {iopin.sym} -200 20 0 0 {name=p4 lab=vdd}
C {iopin.sym} -200 60 0 0 {name=p5 lab=vss}
