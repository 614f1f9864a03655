v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mirror, long for gain} 280 195 0 0 0.15 0.15 {}
T {same as N4} 900 195 0 0 0.15 0.15 {}
T {slvt, 64 fins: low Vgs leaves the tail headroom} 280 495 0 0 0.15 0.15 {}
T {same as N2, feedback from C1} 900 495 0 0 0.15 0.15 {}
T {tail, 8 times the loop_filter tail reference; runs near triode at the low preset} 590 735 0 0 0.15 0.15 {}
T {output switch inside the feedback; rvt: low leakage in lock} 1560 480 0 0 0.15 0.15 {}
T {same as N9} 2060 480 0 0 0.15 0.15 {}
T {off-state clamps} 2700 120 0 0 0.2 0.2 {}
T {off state: every node held at a rail} 2820 195 0 0 0.15 0.15 {}
T {off state} 3220 195 0 0 0.15 0.15 {}
T {off state: pair cut off from both sides} 3440 195 0 0 0.15 0.15 {}
T {loop_filter_buffer_n.sch   C1 buffer, NMOS-input half for the upper presets} 0 -100 0 0 0.4 0.4 {}
C {lab_pin.sym} 220 200 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 840 200 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 220 500 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 840 500 0 1 {name=l4 lab=vss}
C {lab_pin.sym} 530 740 0 1 {name=l5 lab=vss}
C {lab_wire.sym} 220 400 0 0 {name=l6 lab=pd}
C {lab_wire.sym} 430 620 0 0 {name=l7 lab=tn}
C {lab_pin.sym} 180 500 0 0 {name=l8 lab=in}
C {lab_pin.sym} 800 500 0 0 {name=l9 lab=out}
C {lab_pin.sym} 490 740 0 0 {name=l10 lab=bias}
C {lab_pin.sym} 1520 440 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 2020 440 0 1 {name=l12 lab=vdd}
C {lab_pin.sym} 1480 440 0 0 {name=l13 lab=preset}
C {lab_pin.sym} 1980 440 0 0 {name=l14 lab=presetb}
C {lab_wire.sym} 940 380 0 0 {name=l15 lab=on}
C {lab_wire.sym} 2120 520 0 0 {name=l16 lab=out}
C {lab_pin.sym} 2760 200 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 2720 200 0 0 {name=l18 lab=preset}
C {lab_pin.sym} 2760 320 0 1 {name=l19 lab=pd}
C {lab_pin.sym} 3160 200 0 1 {name=l20 lab=vdd}
C {lab_pin.sym} 3120 200 0 0 {name=l21 lab=preset}
C {lab_pin.sym} 3160 320 0 1 {name=l22 lab=on}
C {lab_pin.sym} 3380 200 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 3340 200 0 0 {name=l24 lab=preset}
C {lab_pin.sym} 3380 320 0 1 {name=l25 lab=tn}
C {lab_pin.sym} 0 80 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} 0 920 0 0 {name=l27 lab=vss}
C {lab_pin.sym} -240 40 0 1 {name=l28 lab=in}
C {lab_pin.sym} -240 80 0 1 {name=l29 lab=bias}
C {lab_pin.sym} -240 120 0 1 {name=l30 lab=preset}
C {lab_pin.sym} -240 160 0 1 {name=l31 lab=presetb}
C {lab_pin.sym} 3740 160 0 0 {name=l32 lab=out}
C {lab_pin.sym} -240 240 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} -240 280 0 1 {name=l34 lab=vss}
N 220 80 220 170 {lab=vdd}
N 840 80 840 170 {lab=vdd}
N 530 770 530 920 {lab=vss}
N 220 230 220 320 {lab=pd}
N 220 320 220 470 {lab=pd}
N 840 230 840 380 {lab=on}
N 840 380 840 470 {lab=on}
N 180 200 180 320 {lab=pd}
N 180 320 220 320 {lab=pd}
N 220 320 760 320 {lab=pd}
N 760 200 760 320 {lab=pd}
N 760 200 800 200 {lab=pd}
N 220 530 220 620 {lab=tn}
N 220 620 530 620 {lab=tn}
N 530 620 840 620 {lab=tn}
N 840 530 840 620 {lab=tn}
N 530 620 530 710 {lab=tn}
N 840 380 1520 380 {lab=on}
N 1520 380 1520 410 {lab=on}
N 1520 380 2020 380 {lab=on}
N 2020 380 2020 410 {lab=on}
N 1520 470 1520 520 {lab=out}
N 1520 520 2020 520 {lab=out}
N 2020 470 2020 520 {lab=out}
N 2020 520 2200 520 {lab=out}
N 2760 80 2760 170 {lab=vdd}
N 2760 230 2760 320 {lab=pd}
N 3160 80 3160 170 {lab=vdd}
N 3160 230 3160 320 {lab=on}
N 3380 80 3380 170 {lab=vdd}
N 3380 230 3380 320 {lab=tn}
N 0 80 220 80 {lab=vdd}
N 220 80 840 80 {lab=vdd}
N 840 80 2760 80 {lab=vdd}
N 2760 80 3160 80 {lab=vdd}
N 3160 80 3380 80 {lab=vdd}
N 3380 80 3740 80 {lab=vdd}
N 0 920 530 920 {lab=vss}
N 530 920 3740 920 {lab=vss}
N -300 40 -240 40 {lab=in}
N -300 80 -240 80 {lab=bias}
N -300 120 -240 120 {lab=preset}
N -300 160 -240 160 {lab=presetb}
N 3740 160 3800 160 {lab=out}
N -300 240 -240 240 {lab=vdd}
N -300 280 -240 280 {lab=vss}
C {nfet.sym} 510 740 0 0 {name=N1 model=nmos_lvt nfin=32 l=40n}
C {nfet.sym} 200 500 0 0 {name=N2 model=nmos_slvt nfin=64 l=60n}
C {nfet.sym} 820 500 0 0 {name=N3 model=nmos_slvt nfin=64 l=60n}
C {pfet.sym} 200 200 2 1 {name=N4 model=pmos_slvt nfin=32 l=100n}
C {pfet.sym} 820 200 2 1 {name=N5 model=pmos_slvt nfin=32 l=100n}
C {pfet.sym} 2740 200 2 1 {name=N6 model=pmos_lvt nfin=1 l=20n}
C {pfet.sym} 3140 200 2 1 {name=N7 model=pmos_lvt nfin=1 l=20n}
C {pfet.sym} 3360 200 2 1 {name=N8 model=pmos_lvt nfin=1 l=20n}
C {nfet.sym} 1500 440 0 0 {name=N9 model=nmos_rvt nfin=8 l=20n}
C {pfet.sym} 2000 440 0 0 {name=N10 model=pmos_rvt nfin=8 l=20n}
C {ipin.sym} -300 40 0 0 {name=p1 lab=in}
C {ipin.sym} -300 80 0 0 {name=p2 lab=bias}
C {ipin.sym} -300 120 0 0 {name=p3 lab=preset}
C {ipin.sym} -300 160 0 0 {name=p4 lab=presetb}
C {iopin.sym} 3800 160 0 0 {name=p5 lab=out}
C {iopin.sym} -300 240 2 0 {name=p6 lab=vdd}
C {iopin.sym} -300 280 2 0 {name=p7 lab=vss}
