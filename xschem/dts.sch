v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 120 -90 120 -140 {lab=vdd}
N 120 90 120 120 {lab=vss}
N 120 -30 120 0 {lab=an}
N 120 0 120 30 {lab=an}
N 80 -60 60 -60 {lab=a}
N 60 -60 60 0 {lab=a}
N 60 0 60 60 {lab=a}
N 60 60 80 60 {lab=a}
N 120 510 120 480 {lab=vdd}
N 120 690 120 740 {lab=vss}
N 120 570 120 600 {lab=bn}
N 120 600 120 630 {lab=bn}
N 80 540 60 540 {lab=b}
N 60 540 60 600 {lab=b}
N 60 600 60 660 {lab=b}
N 60 660 80 660 {lab=b}
N 720 -90 720 -140 {lab=vdd}
N 720 90 720 120 {lab=vss}
N 720 -30 720 0 {lab=bn}
N 720 0 720 30 {lab=bn}
N 680 -60 660 -60 {lab=an}
N 660 -60 660 0 {lab=an}
N 660 0 660 60 {lab=an}
N 660 60 680 60 {lab=an}
N 680 510 680 480 {lab=vdd}
N 680 690 680 740 {lab=vss}
N 680 570 680 600 {lab=an}
N 680 600 680 630 {lab=an}
N 720 540 740 540 {lab=bn}
N 740 540 740 600 {lab=bn}
N 740 600 740 660 {lab=bn}
N 740 660 720 660 {lab=bn}
N 1320 -90 1320 -140 {lab=vdd}
N 1320 90 1320 120 {lab=vss}
N 1320 -30 1320 0 {lab=y}
N 1320 0 1320 30 {lab=y}
N 1280 -60 1260 -60 {lab=an}
N 1260 -60 1260 60 {lab=an}
N 1260 60 1280 60 {lab=an}
N 1320 510 1320 480 {lab=vdd}
N 1320 690 1320 740 {lab=vss}
N 1320 570 1320 600 {lab=dummy}
N 1320 600 1320 630 {lab=dummy}
N 1280 540 1260 540 {lab=bn}
N 1260 540 1260 600 {lab=bn}
N 1260 600 1260 660 {lab=bn}
N 1260 660 1280 660 {lab=bn}
N 120 0 300 0 {lab=an}
N 300 0 660 0 {lab=an}
N 660 60 660 250 {lab=an}
N 660 250 660 600 {lab=an}
N 660 600 680 600 {lab=an}
N 660 250 1260 250 {lab=an}
N 1260 250 1260 60 {lab=an}
N 720 0 760 0 {lab=bn}
N 760 0 760 350 {lab=bn}
N 760 350 760 600 {lab=bn}
N 760 600 740 600 {lab=bn}
N 120 600 180 600 {lab=bn}
N 180 600 180 350 {lab=bn}
N 180 350 360 350 {lab=bn}
N 360 350 760 350 {lab=bn}
N 760 600 1260 600 {lab=bn}
N 1320 600 1400 600 {lab=dummy}
N -20 0 60 0 {lab=a}
N -20 600 60 600 {lab=b}
N 1320 0 1800 0 {lab=y}
N -20 -140 120 -140 {lab=vdd}
N 120 -140 720 -140 {lab=vdd}
N 720 -140 1320 -140 {lab=vdd}
N -20 740 120 740 {lab=vss}
N 120 740 680 740 {lab=vss}
N 680 740 1320 740 {lab=vss}
T {dts.sch   Differential-to-single converter} 0 -300 0 0 0.4 0.4 {}
T {input inverters} 40 -220 0 0 0.25 0.25 {}
C {pfet.sym} 100 -60 2 1 {name=N1 model=pmos_rvt nfin=8 l=20n}
T {8 fins: senses the fast falling edge, duty term} 230 -80 0 0 0.15 0.15 {}
C {lab_pin.sym} 120 -60 0 1 {name=l1 lab=vdd}
C {nfet.sym} 100 60 0 0 {name=N2 model=nmos_rvt nfin=16 l=20n}
T {16 fins: senses the slow rising edge, largest spacing term} 230 40 0 0 0.15 0.15 {}
C {lab_pin.sym} 120 60 0 1 {name=l2 lab=vss}
C {lab_pin.sym} 120 120 0 1 {name=l3 lab=vss}
C {pfet.sym} 100 540 2 1 {name=N3 model=pmos_rvt nfin=8 l=20n}
T {same as N1, keeps a and b loads equal} 230 520 0 0 0.15 0.15 {}
C {lab_pin.sym} 120 540 0 1 {name=l4 lab=vdd}
C {nfet.sym} 100 660 0 0 {name=N4 model=nmos_rvt nfin=16 l=20n}
T {same as N2} 230 640 0 0 0.15 0.15 {}
C {lab_pin.sym} 120 660 0 1 {name=l5 lab=vss}
C {lab_pin.sym} 120 480 0 1 {name=l6 lab=vdd}
T {cross-coupled pair} 640 -220 0 0 0.25 0.25 {}
C {pfet.sym} 700 -60 2 1 {name=N5 model=pmos_rvt nfin=8 l=20n}
T {8 fins: pulls both crossings to their average} 830 -80 0 0 0.15 0.15 {}
C {lab_pin.sym} 720 -60 0 1 {name=l7 lab=vdd}
C {nfet.sym} 700 60 0 0 {name=N6 model=nmos_rvt nfin=8 l=20n}
T {8 fins: half the input inverter pull-down} 830 40 0 0 0.15 0.15 {}
C {lab_pin.sym} 720 60 0 1 {name=l8 lab=vss}
C {lab_pin.sym} 720 120 0 1 {name=l9 lab=vss}
C {pfet.sym} 700 540 2 0 {name=N7 model=pmos_rvt nfin=8 l=20n}
T {mirror of N5, holds an against N2 on the rising edge} 830 520 0 0 0.15 0.15 {}
C {lab_pin.sym} 680 540 0 0 {name=l10 lab=vdd}
C {nfet.sym} 700 660 0 1 {name=N8 model=nmos_rvt nfin=8 l=20n}
T {mirror of N6} 830 640 0 0 0.15 0.15 {}
C {lab_pin.sym} 680 660 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 680 480 0 1 {name=l12 lab=vdd}
T {output and dummy} 1240 -220 0 0 0.25 0.25 {}
C {pfet.sym} 1300 -60 2 1 {name=N9 model=pmos_rvt nfin=14 l=20n}
T {14 fins: sets the duty to 49.9 to 50.0% on the resized ring at tt, ss and ff} 1430 -80 0 0 0.15 0.15 {}
C {lab_pin.sym} 1320 -60 0 1 {name=l13 lab=vdd}
C {nfet.sym} 1300 60 0 0 {name=N10 model=nmos_rvt nfin=24 l=20n}
T {24 fins: skew centres the duty on the ring edges} 1430 40 0 0 0.15 0.15 {}
C {lab_pin.sym} 1320 60 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 1320 120 0 1 {name=l15 lab=vss}
C {pfet.sym} 1300 540 2 1 {name=N11 model=pmos_rvt nfin=14 l=20n}
T {dummy: loads bn exactly as N9 loads an} 1430 520 0 0 0.15 0.15 {}
C {lab_pin.sym} 1320 540 0 1 {name=l16 lab=vdd}
C {nfet.sym} 1300 660 0 0 {name=N12 model=nmos_rvt nfin=24 l=20n}
T {dummy of N10} 1430 640 0 0 0.15 0.15 {}
C {lab_pin.sym} 1320 660 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 1320 480 0 1 {name=l18 lab=vdd}
C {lab_wire.sym} 300 0 0 0 {name=l19 lab=an}
C {lab_wire.sym} 360 350 0 0 {name=l20 lab=bn}
C {lab_wire.sym} 1400 600 0 0 {name=l21 lab=dummy}
C {ipin.sym} -20 0 0 0 {name=p1 lab=a}
C {ipin.sym} -20 600 0 0 {name=p2 lab=b}
C {opin.sym} 1800 0 0 0 {name=p3 lab=y}
C {iopin.sym} -20 -140 0 0 {name=p4 lab=vdd}
C {iopin.sym} -20 740 0 0 {name=p5 lab=vss}
