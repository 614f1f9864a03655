v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dts.sch   Differential-to-single converter} 0 -260 0 0 0.4 0.4 {}
T {input inverters} 0 -200 0 0 0.25 0.25 {}
C {pfet.sym} 100 -100 0 0 {name=N1 model=pmos_rvt nfin=8 l=20n}
T {8 fins: senses the fast falling edge, duty term} 160 -140 0 0 0.15 0.15 {}
C {lab_pin.sym} 120 -130 0 0 {name=l1 lab=an}
C {lab_pin.sym} 80 -100 0 0 {name=l2 lab=a}
C {lab_pin.sym} 120 -70 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 120 -100 0 0 {name=l4 lab=vdd}
C {nfet.sym} 100 0 0 0 {name=N2 model=nmos_rvt nfin=16 l=20n}
T {16 fins: senses the slow rising edge, largest spacing term} 160 -40 0 0 0.15 0.15 {}
C {lab_pin.sym} 120 -30 0 0 {name=l5 lab=an}
C {lab_pin.sym} 80 0 0 0 {name=l6 lab=a}
C {lab_pin.sym} 120 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 120 0 0 0 {name=l8 lab=vss}
C {pfet.sym} 400 -100 0 0 {name=N3 model=pmos_rvt nfin=8 l=20n}
T {same as N1, keeps a and b loads equal} 460 -140 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 -130 0 0 {name=l9 lab=bn}
C {lab_pin.sym} 380 -100 0 0 {name=l10 lab=b}
C {lab_pin.sym} 420 -70 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 420 -100 0 0 {name=l12 lab=vdd}
C {nfet.sym} 400 0 0 0 {name=N4 model=nmos_rvt nfin=16 l=20n}
T {same as N2} 460 -40 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 -30 0 0 {name=l13 lab=bn}
C {lab_pin.sym} 380 0 0 0 {name=l14 lab=b}
C {lab_pin.sym} 420 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=l16 lab=vss}
T {cross-coupled pair} 700 -200 0 0 0.25 0.25 {}
C {pfet.sym} 800 -100 0 0 {name=N5 model=pmos_rvt nfin=8 l=20n}
T {8 fins: pulls both crossings to their average} 860 -140 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 -130 0 0 {name=l17 lab=bn}
C {lab_pin.sym} 780 -100 0 0 {name=l18 lab=an}
C {lab_pin.sym} 820 -70 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 820 -100 0 0 {name=l20 lab=vdd}
C {nfet.sym} 800 0 0 0 {name=N6 model=nmos_rvt nfin=8 l=20n}
T {8 fins: half the input inverter pull-down} 860 -40 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 -30 0 0 {name=l21 lab=bn}
C {lab_pin.sym} 780 0 0 0 {name=l22 lab=an}
C {lab_pin.sym} 820 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 820 0 0 0 {name=l24 lab=vss}
C {pfet.sym} 1100 -100 0 0 {name=N7 model=pmos_rvt nfin=8 l=20n}
T {mirror of N5, holds an against N2 on the rising edge} 1160 -140 0 0 0.15 0.15 {}
C {lab_pin.sym} 1120 -130 0 0 {name=l25 lab=an}
C {lab_pin.sym} 1080 -100 0 0 {name=l26 lab=bn}
C {lab_pin.sym} 1120 -70 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 1120 -100 0 0 {name=l28 lab=vdd}
C {nfet.sym} 1100 0 0 0 {name=N8 model=nmos_rvt nfin=8 l=20n}
T {mirror of N6} 1160 -40 0 0 0.15 0.15 {}
C {lab_pin.sym} 1120 -30 0 0 {name=l29 lab=an}
C {lab_pin.sym} 1080 0 0 0 {name=l30 lab=bn}
C {lab_pin.sym} 1120 30 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 1120 0 0 0 {name=l32 lab=vss}
T {output and dummy} 1400 -200 0 0 0.25 0.25 {}
C {pfet.sym} 1500 -100 0 0 {name=N9 model=pmos_rvt nfin=14 l=20n}
T {14 fins: sets the duty to 49.9 to 50.0% on the resized ring at tt, ss and ff} 1560 -140 0 0 0.15 0.15 {}
C {lab_pin.sym} 1520 -130 0 0 {name=l33 lab=y}
C {lab_pin.sym} 1480 -100 0 0 {name=l34 lab=an}
C {lab_pin.sym} 1520 -70 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 1520 -100 0 0 {name=l36 lab=vdd}
C {nfet.sym} 1500 0 0 0 {name=N10 model=nmos_rvt nfin=24 l=20n}
T {24 fins: skew centres the duty on the ring edges} 1560 -40 0 0 0.15 0.15 {}
C {lab_pin.sym} 1520 -30 0 0 {name=l37 lab=y}
C {lab_pin.sym} 1480 0 0 0 {name=l38 lab=an}
C {lab_pin.sym} 1520 30 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 1520 0 0 0 {name=l40 lab=vss}
C {pfet.sym} 1800 -100 0 0 {name=N11 model=pmos_rvt nfin=14 l=20n}
T {dummy: loads bn exactly as N9 loads an} 1860 -140 0 0 0.15 0.15 {}
C {lab_pin.sym} 1820 -130 0 0 {name=l41 lab=dummy}
C {lab_pin.sym} 1780 -100 0 0 {name=l42 lab=bn}
C {lab_pin.sym} 1820 -70 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 1820 -100 0 0 {name=l44 lab=vdd}
C {nfet.sym} 1800 0 0 0 {name=N12 model=nmos_rvt nfin=24 l=20n}
T {dummy of N10} 1860 -40 0 0 0.15 0.15 {}
C {lab_pin.sym} 1820 -30 0 0 {name=l45 lab=dummy}
C {lab_pin.sym} 1780 0 0 0 {name=l46 lab=bn}
C {lab_pin.sym} 1820 30 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 1820 0 0 0 {name=l48 lab=vss}
C {ipin.sym} -100 -100 0 0 {name=p1 lab=a}
C {ipin.sym} -100 -60 0 0 {name=p2 lab=b}
C {opin.sym} -100 -20 0 0 {name=p3 lab=y}
C {iopin.sym} -100 20 0 0 {name=p4 lab=vdd}
C {iopin.sym} -100 60 0 0 {name=p5 lab=vss}
