v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {phase_buffer.sch   Four-inverter phase buffer, non-inverting} 0 -260 0 0 0.4 0.4 {}
T {input stage} 0 -200 0 0 0.25 0.25 {}
C {pfet.sym} 100 -100 0 0 {name=N1 model=pmos_rvt nfin=4 l=20n}
T {4 fins: threshold offset small against the input edge} 160 -140 0 0 0.15 0.15 {}
C {lab_pin.sym} 120 -130 0 0 {name=l1 lab=s1}
C {lab_pin.sym} 80 -100 0 0 {name=l2 lab=a}
C {lab_pin.sym} 120 -70 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 120 -100 0 0 {name=l4 lab=vdd}
C {nfet.sym} 100 0 0 0 {name=N2 model=nmos_rvt nfin=4 l=20n}
T {4 fins: senses the rising edge, largest buffer term} 160 -40 0 0 0.15 0.15 {}
C {lab_pin.sym} 120 -30 0 0 {name=l5 lab=s1}
C {lab_pin.sym} 80 0 0 0 {name=l6 lab=a}
C {lab_pin.sym} 120 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 120 0 0 0 {name=l8 lab=vss}
T {predrivers} 400 -200 0 0 0.25 0.25 {}
C {pfet.sym} 500 -100 0 0 {name=N3 model=pmos_rvt nfin=8 l=20n}
T {fan-out of 2, fast edge into the next stage} 560 -140 0 0 0.15 0.15 {}
C {lab_pin.sym} 520 -130 0 0 {name=l9 lab=s2}
C {lab_pin.sym} 480 -100 0 0 {name=l10 lab=s1}
C {lab_pin.sym} 520 -70 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 520 -100 0 0 {name=l12 lab=vdd}
C {nfet.sym} 500 0 0 0 {name=N4 model=nmos_rvt nfin=8 l=20n}
T {fan-out of 2} 560 -40 0 0 0.15 0.15 {}
C {lab_pin.sym} 520 -30 0 0 {name=l13 lab=s2}
C {lab_pin.sym} 480 0 0 0 {name=l14 lab=s1}
C {lab_pin.sym} 520 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 520 0 0 0 {name=l16 lab=vss}
C {pfet.sym} 800 -100 0 0 {name=N5 model=pmos_rvt nfin=16 l=20n}
T {fan-out of 2, P a fin up for equal edges} 860 -140 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 -130 0 0 {name=l17 lab=s3}
C {lab_pin.sym} 780 -100 0 0 {name=l18 lab=s2}
C {lab_pin.sym} 820 -70 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 820 -100 0 0 {name=l20 lab=vdd}
C {nfet.sym} 800 0 0 0 {name=N6 model=nmos_rvt nfin=15 l=20n}
T {fan-out of 2} 860 -40 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 -30 0 0 {name=l21 lab=s3}
C {lab_pin.sym} 780 0 0 0 {name=l22 lab=s2}
C {lab_pin.sym} 820 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 820 0 0 0 {name=l24 lab=vss}
T {output stage} 1100 -200 0 0 0.25 0.25 {}
C {pfet.sym} 1200 -100 0 0 {name=N7 model=pmos_rvt nfin=32 l=20n}
T {32 fins: 20-80 rise into 10 fF under 15 ps at ss} 1260 -140 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 -130 0 0 {name=l25 lab=y}
C {lab_pin.sym} 1180 -100 0 0 {name=l26 lab=s3}
C {lab_pin.sym} 1220 -70 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 1220 -100 0 0 {name=l28 lab=vdd}
C {nfet.sym} 1200 0 0 0 {name=N8 model=nmos_rvt nfin=28 l=20n}
T {28 fins: matches the fall to the rise} 1260 -40 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 -30 0 0 {name=l29 lab=y}
C {lab_pin.sym} 1180 0 0 0 {name=l30 lab=s3}
C {lab_pin.sym} 1220 30 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l32 lab=vss}
C {ipin.sym} -100 -100 0 0 {name=p1 lab=a}
C {opin.sym} -100 -60 0 0 {name=p2 lab=y}
C {iopin.sym} -100 -20 0 0 {name=p3 lab=vdd}
C {iopin.sym} -100 20 0 0 {name=p4 lab=vss}
