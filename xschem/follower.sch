v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {follower.sch   Rail-to-rail unity-gain follower for vrep} 0 -200 0 0 0.4 0.4 {}
T {bias} 60 -80 0 0 0.25 0.25 {}
T {takes 10 uA from the bias cell} 108 540 0 1 0.15 0.15 {}
T {10 uA into the PMOS reference} 308 522 0 0 0.15 0.15 {}
T {PMOS reference for tail and load} 308 120 0 0 0.15 0.15 {}
C {lab_wire.sym} 300 300 0 0 {name=l1 lab=vbpf}
T {NMOS input half} 700 -80 0 0 0.25 0.25 {}
T {24 fins: 30 uA tail, low drop} 1138 392 0 0 0.15 0.15 {}
T {slvt: covers the top of the window} 968 272 0 0 0.15 0.15 {}
T {same as the input device} 1292 272 0 1 0.15 0.15 {}
T {slvt diode: keeps the pair out of triode} 968 120 0 0 0.15 0.15 {}
T {slvt diode: keeps the pair out of triode} 1292 120 0 1 0.15 0.15 {}
T {pushes the feedback current into o1} 1608 120 0 0 0.15 0.15 {}
T {copies the input current} 692 120 0 1 0.15 0.15 {}
T {folds it to the NMOS side} 692 522 0 1 0.15 0.15 {}
T {pulls the input current out of o1} 1608 522 0 0 0.15 0.15 {}
C {lab_pin.sym} 1090 370 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 920 250 0 0 {name=l3 lab=inp}
C {lab_pin.sym} 1340 250 0 1 {name=l4 lab=out}
C {lab_wire.sym} 960 185 0 0 {name=l5 lab=an}
C {lab_wire.sym} 1300 185 0 0 {name=l6 lab=bn}
C {lab_wire.sym} 1045 300 0 0 {name=l7 lab=tn}
C {lab_wire.sym} 700 300 0 0 {name=l8 lab=cn}
T {output stage} 1700 -80 0 0 0.25 0.25 {}
T {16 fins: o1 sits mid-rail} 2108 522 0 0 0.15 0.15 {}
T {80 uA: N30 keeps 40 uA and its gain while vrep takes a 20 uA pump leg} 2108 120 0 0 0.15 0.15 {}
T {Miller capacitor: 1 GHz at either half alone} 1740 320 0 0 0.15 0.15 {}
T {moves the Miller zero into the left half} 1640 240 0 0 0.15 0.15 {}
C {lab_wire.sym} 1800 300 0 0 {name=l9 lab=cz}
C {lab_pin.sym} 2180 200 0 1 {name=l10 lab=out}
C {lab_wire.sym} 1660 400 0 0 {name=l11 lab=o1}
T {PMOS input half} 2400 -80 0 0 0.25 0.25 {}
T {24 fins: 30 uA tail, low drop} 2838 210 0 0 0.15 0.15 {}
T {slvt: covers the bottom of the window} 3008 330 0 1 0.15 0.15 {}
T {same as the input device} 2652 330 0 0 0.15 0.15 {}
T {slvt diode: keeps the pair out of triode} 2992 522 0 1 0.15 0.15 {}
T {slvt diode: keeps the pair out of triode} 2668 522 0 0 0.15 0.15 {}
T {pulls the feedback current out of o1} 2392 522 0 1 0.15 0.15 {}
T {copies the input current} 3308 522 0 0 0.15 0.15 {}
T {folds it to the PMOS side} 3308 120 0 0 0.15 0.15 {}
T {pushes the input current into o1} 2392 120 0 1 0.15 0.15 {}
C {lab_pin.sym} 3040 290 0 1 {name=l12 lab=inp}
C {lab_pin.sym} 2620 290 0 0 {name=l13 lab=out}
C {lab_wire.sym} 2745 220 0 0 {name=l14 lab=tp}
C {lab_wire.sym} 2660 400 0 0 {name=l15 lab=bp}
C {lab_wire.sym} 3000 400 0 0 {name=l16 lab=ap}
C {lab_wire.sym} 3300 300 0 0 {name=l17 lab=cp}
C {lab_pin.sym} 300 80 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 960 80 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 1300 80 0 0 {name=l20 lab=vdd}
C {lab_pin.sym} 1600 80 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 700 80 0 0 {name=l22 lab=vdd}
C {lab_pin.sym} 2830 170 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 3000 290 0 0 {name=l24 lab=vdd}
C {lab_pin.sym} 2660 290 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 3300 80 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 2400 80 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 2100 80 0 1 {name=l28 lab=vdd}
C {lab_pin.sym} 100 500 0 0 {name=l29 lab=vss}
C {lab_pin.sym} 300 500 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 1130 370 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 960 250 0 1 {name=l32 lab=vss}
C {lab_pin.sym} 1300 250 0 0 {name=l33 lab=vss}
C {lab_pin.sym} 700 500 0 0 {name=l34 lab=vss}
C {lab_pin.sym} 1600 500 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 3000 500 0 0 {name=l36 lab=vss}
C {lab_pin.sym} 2660 500 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 2400 500 0 0 {name=l38 lab=vss}
C {lab_pin.sym} 3300 500 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 2100 500 0 1 {name=l40 lab=vss}
C {lab_pin.sym} 3460 300 0 0 {name=l41 lab=out}
N 140 500 160 500 {lab=ibias}
N 160 500 260 500 {lab=ibias}
N 160 500 160 440 {lab=ibias}
N 160 440 100 440 {lab=ibias}
N 100 470 100 440 {lab=ibias}
N 20 440 100 440 {lab=ibias}
N 260 80 240 80 {lab=vbpf}
N 240 80 240 150 {lab=vbpf}
N 240 150 300 150 {lab=vbpf}
N 300 110 300 150 {lab=vbpf}
N 300 150 300 180 {lab=vbpf}
N 300 180 300 470 {lab=vbpf}
N 300 180 380 180 {lab=vbpf}
N 380 180 380 20 {lab=vbpf}
N 740 80 900 80 {lab=an}
N 900 80 920 80 {lab=an}
N 900 80 900 150 {lab=an}
N 900 150 960 150 {lab=an}
N 960 110 960 150 {lab=an}
N 960 150 960 220 {lab=an}
N 1340 80 1360 80 {lab=bn}
N 1360 80 1560 80 {lab=bn}
N 1360 80 1360 150 {lab=bn}
N 1360 150 1300 150 {lab=bn}
N 1300 110 1300 150 {lab=bn}
N 1300 150 1300 220 {lab=bn}
N 960 280 960 300 {lab=tn}
N 960 300 1130 300 {lab=tn}
N 1130 300 1300 300 {lab=tn}
N 1300 300 1300 280 {lab=tn}
N 1130 340 1130 300 {lab=tn}
N 700 110 700 440 {lab=cn}
N 700 440 700 470 {lab=cn}
N 740 500 760 500 {lab=cn}
N 760 500 1560 500 {lab=cn}
N 760 500 760 440 {lab=cn}
N 760 440 700 440 {lab=cn}
N 1600 110 1600 300 {lab=o1}
N 1600 300 1600 470 {lab=o1}
N 1600 300 1660 300 {lab=o1}
N 1660 300 1690 300 {lab=o1}
N 1750 300 1850 300 {lab=cz}
N 1910 300 2100 300 {lab=out}
N 2100 110 2100 200 {lab=out}
N 2100 200 2100 300 {lab=out}
N 2100 300 2100 470 {lab=out}
N 2100 200 2180 200 {lab=out}
N 1660 300 1660 500 {lab=o1}
N 1660 500 2060 500 {lab=o1}
N 1660 500 1660 560 {lab=o1}
N 1660 560 2320 560 {lab=o1}
N 2830 200 2830 220 {lab=tp}
N 2660 260 2660 220 {lab=tp}
N 2660 220 2830 220 {lab=tp}
N 2830 220 3000 220 {lab=tp}
N 3000 220 3000 260 {lab=tp}
N 2660 320 2660 440 {lab=bp}
N 2660 440 2660 470 {lab=bp}
N 2440 500 2600 500 {lab=bp}
N 2600 500 2620 500 {lab=bp}
N 2600 500 2600 440 {lab=bp}
N 2600 440 2660 440 {lab=bp}
N 3000 320 3000 440 {lab=ap}
N 3000 440 3000 470 {lab=ap}
N 3040 500 3060 500 {lab=ap}
N 3060 500 3260 500 {lab=ap}
N 3060 500 3060 440 {lab=ap}
N 3060 440 3000 440 {lab=ap}
N 2440 80 3240 80 {lab=cp}
N 3240 80 3260 80 {lab=cp}
N 3240 80 3240 150 {lab=cp}
N 3240 150 3300 150 {lab=cp}
N 3300 110 3300 150 {lab=cp}
N 3300 150 3300 470 {lab=cp}
N 2400 110 2400 300 {lab=o1}
N 2400 300 2400 470 {lab=o1}
N 2320 560 2320 300 {lab=o1}
N 2320 300 2400 300 {lab=o1}
N 380 20 2040 20 {lab=vbpf}
N 2040 20 2770 20 {lab=vbpf}
N 2040 20 2040 80 {lab=vbpf}
N 2040 80 2060 80 {lab=vbpf}
N 2770 20 2770 170 {lab=vbpf}
N 2770 170 2790 170 {lab=vbpf}
N 20 0 300 0 {lab=vdd}
N 300 0 700 0 {lab=vdd}
N 700 0 960 0 {lab=vdd}
N 960 0 1300 0 {lab=vdd}
N 1300 0 1600 0 {lab=vdd}
N 1600 0 2100 0 {lab=vdd}
N 2100 0 2400 0 {lab=vdd}
N 2400 0 2830 0 {lab=vdd}
N 2830 0 3300 0 {lab=vdd}
N 20 600 100 600 {lab=vss}
N 100 600 300 600 {lab=vss}
N 300 600 700 600 {lab=vss}
N 700 600 1130 600 {lab=vss}
N 1130 600 1600 600 {lab=vss}
N 1600 600 2100 600 {lab=vss}
N 2100 600 2400 600 {lab=vss}
N 2400 600 2660 600 {lab=vss}
N 2660 600 3000 600 {lab=vss}
N 3000 600 3300 600 {lab=vss}
N 300 50 300 0 {lab=vdd}
N 700 50 700 0 {lab=vdd}
N 960 50 960 0 {lab=vdd}
N 1300 50 1300 0 {lab=vdd}
N 1600 50 1600 0 {lab=vdd}
N 2100 50 2100 0 {lab=vdd}
N 2400 50 2400 0 {lab=vdd}
N 2830 140 2830 0 {lab=vdd}
N 3300 50 3300 0 {lab=vdd}
N 100 530 100 600 {lab=vss}
N 300 530 300 600 {lab=vss}
N 700 530 700 600 {lab=vss}
N 1130 400 1130 600 {lab=vss}
N 1600 530 1600 600 {lab=vss}
N 2100 530 2100 600 {lab=vss}
N 2400 530 2400 600 {lab=vss}
N 2660 530 2660 600 {lab=vss}
N 3000 530 3000 600 {lab=vss}
N 3300 530 3300 600 {lab=vss}
N 3460 300 3520 300 {lab=out}
C {nfet.sym} 120 500 0 1 {name=N1 model=nmos_lvt nfin=8 l=40n}
C {nfet.sym} 280 500 0 0 {name=N2 model=nmos_lvt nfin=8 l=40n}
C {pfet.sym} 280 80 2 1 {name=N3 model=pmos_lvt nfin=8 l=40n}
C {nfet.sym} 1110 370 0 0 {name=N10 model=nmos_lvt nfin=24 l=40n}
C {nfet.sym} 940 250 0 0 {name=N11 model=nmos_slvt nfin=8 l=40n}
C {nfet.sym} 1320 250 0 1 {name=N12 model=nmos_slvt nfin=8 l=40n}
C {pfet.sym} 940 80 2 1 {name=N13 model=pmos_slvt nfin=8 l=40n}
C {pfet.sym} 1320 80 2 0 {name=N14 model=pmos_slvt nfin=8 l=40n}
C {pfet.sym} 1580 80 2 1 {name=N15 model=pmos_slvt nfin=8 l=40n}
C {pfet.sym} 720 80 2 0 {name=N16 model=pmos_slvt nfin=8 l=40n}
C {nfet.sym} 720 500 0 1 {name=N17 model=nmos_slvt nfin=8 l=40n}
C {nfet.sym} 1580 500 0 0 {name=N18 model=nmos_slvt nfin=8 l=40n}
C {pfet.sym} 2810 170 2 1 {name=N20 model=pmos_lvt nfin=24 l=40n}
C {pfet.sym} 3020 290 2 0 {name=N21 model=pmos_slvt nfin=8 l=40n}
C {pfet.sym} 2640 290 2 1 {name=N22 model=pmos_slvt nfin=8 l=40n}
C {nfet.sym} 3020 500 0 1 {name=N23 model=nmos_slvt nfin=8 l=40n}
C {nfet.sym} 2640 500 0 0 {name=N24 model=nmos_slvt nfin=8 l=40n}
C {nfet.sym} 2420 500 0 1 {name=N25 model=nmos_slvt nfin=8 l=40n}
C {nfet.sym} 3280 500 0 0 {name=N26 model=nmos_slvt nfin=8 l=40n}
C {pfet.sym} 3280 80 2 1 {name=N27 model=pmos_slvt nfin=8 l=40n}
C {pfet.sym} 2420 80 2 0 {name=N28 model=pmos_slvt nfin=8 l=40n}
C {nfet.sym} 2080 500 0 0 {name=N30 model=nmos_lvt nfin=16 l=40n}
C {pfet.sym} 2080 80 2 1 {name=N31 model=pmos_lvt nfin=64 l=40n}
C {cap.sym} 1880 300 1 0 {name=C1 value="\{20f*cscale\}"}
C {res.sym} 1720 300 1 0 {name=R1 value="\{3k*rscale\}"}
C {ipin.sym} 20 340 0 0 {name=p1 lab=inp}
C {opin.sym} 3520 300 0 0 {name=p2 lab=out}
C {ipin.sym} 20 440 0 0 {name=p3 lab=ibias}
C {iopin.sym} 20 0 2 0 {name=p4 lab=vdd}
C {iopin.sym} 20 600 2 0 {name=p5 lab=vss}
