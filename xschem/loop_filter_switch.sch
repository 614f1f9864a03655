v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {loop_filter_switch.sch   Preset switch onto vctrl and the buffer input} 0 -100 0 0 0.4 0.4 {}
T {rvt: low leakage in lock; 4 fins: vctrl settles in about 2 ns} 280 135 0 0 0.15 0.15 {}
T {same as N1} 980 135 0 0 0.15 0.15 {}
T {drives only the buffer's input gates} 280 355 0 0 0.15 0.15 {}
T {same as N3} 980 355 0 0 0.15 0.15 {}
C {lab_pin.sym} 220 140 0 1 {name=l1 lab=vss}
C {lab_pin.sym} 920 140 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 220 360 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 920 360 0 1 {name=l4 lab=vdd}
C {lab_pin.sym} 60 600 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 60 640 0 1 {name=l6 lab=vss}
N 220 110 220 60 {lab=vctrl}
N 220 60 920 60 {lab=vctrl}
N 920 60 920 110 {lab=vctrl}
N 920 60 1400 60 {lab=vctrl}
N 220 170 220 250 {lab=vpreset}
N 220 250 220 330 {lab=vpreset}
N 920 170 920 250 {lab=vpreset}
N 920 250 920 330 {lab=vpreset}
N 220 250 920 250 {lab=vpreset}
N 0 250 220 250 {lab=vpreset}
N 220 390 220 440 {lab=vsel}
N 220 440 920 440 {lab=vsel}
N 920 440 920 390 {lab=vsel}
N 920 440 1400 440 {lab=vsel}
N 180 140 120 140 {lab=en}
N 120 140 120 360 {lab=en}
N 120 360 180 360 {lab=en}
N 0 140 120 140 {lab=en}
N 880 140 820 140 {lab=enb}
N 820 140 820 360 {lab=enb}
N 820 360 880 360 {lab=enb}
N 0 520 820 520 {lab=enb}
N 820 520 820 360 {lab=enb}
N 0 600 60 600 {lab=vdd}
N 0 640 60 640 {lab=vss}
C {nfet.sym} 200 140 0 0 {name=N1 model=nmos_rvt nfin=4 l=20n}
C {pfet.sym} 900 140 0 0 {name=N2 model=pmos_rvt nfin=4 l=20n}
C {nfet.sym} 200 360 2 1 {name=N3 model=nmos_rvt nfin=2 l=20n}
C {pfet.sym} 900 360 2 1 {name=N4 model=pmos_rvt nfin=2 l=20n}
C {ipin.sym} 0 250 0 0 {name=p1 lab=vpreset}
C {ipin.sym} 0 140 0 0 {name=p2 lab=en}
C {ipin.sym} 0 520 0 0 {name=p3 lab=enb}
C {iopin.sym} 1400 60 0 0 {name=p4 lab=vctrl}
C {iopin.sym} 1400 440 0 0 {name=p5 lab=vsel}
C {iopin.sym} 0 600 2 0 {name=p6 lab=vdd}
C {iopin.sym} 0 640 2 0 {name=p7 lab=vss}
