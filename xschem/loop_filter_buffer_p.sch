v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mirror, long for gain} 280 795 0 0 0.15 0.15 {}
T {same as N4} 900 795 0 0 0.15 0.15 {}
T {slvt, 64 fins: low Vgs leaves the tail headroom} 280 495 0 0 0.15 0.15 {}
T {same as N2, feedback from C1} 900 495 0 0 0.15 0.15 {}
T {tail, 8 times the loop_filter PMOS tail reference} 590 255 0 0 0.15 0.15 {}
T {output switch inside the feedback; rvt: low leakage in lock} 1560 510 0 0 0.15 0.15 {}
T {output switch inside the feedback; rvt: low leakage in lock} 2060 510 0 0 0.15 0.15 {}
T {off-state clamps} 2700 600 0 0 0.2 0.2 {}
T {off state} 2820 795 0 0 0.15 0.15 {}
T {off state} 3040 795 0 0 0.15 0.15 {}
T {off state} 3260 795 0 0 0.15 0.15 {}
T {loop_filter_buffer_p.sch   C1 buffer, PMOS-input half for the lower presets} 0 -100 0 0 0.4 0.4 {}
C {lab_pin.sym} 220 800 0 1 {name=l1 lab=vss}
C {lab_pin.sym} 840 800 0 1 {name=l2 lab=vss}
C {lab_pin.sym} 220 500 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 840 500 0 1 {name=l4 lab=vdd}
C {lab_pin.sym} 530 260 0 1 {name=l5 lab=vdd}
C {lab_wire.sym} 220 600 0 0 {name=l6 lab=nd}
C {lab_wire.sym} 430 380 0 0 {name=l7 lab=tp}
C {lab_pin.sym} 180 500 0 0 {name=l8 lab=in}
C {lab_pin.sym} 800 500 0 0 {name=l9 lab=out}
C {lab_pin.sym} 490 260 0 0 {name=l10 lab=bias}
C {lab_pin.sym} 1520 560 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 2020 560 0 1 {name=l12 lab=vdd}
C {lab_pin.sym} 1480 560 0 0 {name=l13 lab=preset}
C {lab_pin.sym} 1980 560 0 0 {name=l14 lab=presetb}
C {lab_wire.sym} 940 620 0 0 {name=l15 lab=op}
C {lab_wire.sym} 2120 480 0 0 {name=l16 lab=out}
C {lab_pin.sym} 2760 800 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 2720 800 0 0 {name=l18 lab=presetb}
C {lab_pin.sym} 2760 680 0 1 {name=l19 lab=nd}
C {lab_pin.sym} 2980 800 0 1 {name=l20 lab=vss}
C {lab_pin.sym} 2940 800 0 0 {name=l21 lab=presetb}
C {lab_pin.sym} 2980 680 0 1 {name=l22 lab=op}
C {lab_pin.sym} 3200 800 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 3160 800 0 0 {name=l24 lab=presetb}
C {lab_pin.sym} 3200 680 0 1 {name=l25 lab=tp}
C {lab_pin.sym} 0 80 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} 0 920 0 0 {name=l27 lab=vss}
C {lab_pin.sym} -240 40 0 1 {name=l28 lab=in}
C {lab_pin.sym} -240 80 0 1 {name=l29 lab=bias}
C {lab_pin.sym} -240 120 0 1 {name=l30 lab=preset}
C {lab_pin.sym} -240 160 0 1 {name=l31 lab=presetb}
C {lab_pin.sym} 3740 160 0 0 {name=l32 lab=out}
C {lab_pin.sym} -240 240 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} -240 280 0 1 {name=l34 lab=vss}
N 220 830 220 920 {lab=vss}
N 840 830 840 920 {lab=vss}
N 530 80 530 230 {lab=vdd}
N 220 530 220 680 {lab=nd}
N 220 680 220 770 {lab=nd}
N 840 530 840 620 {lab=op}
N 840 620 840 770 {lab=op}
N 180 680 180 800 {lab=nd}
N 180 680 220 680 {lab=nd}
N 220 680 760 680 {lab=nd}
N 760 680 760 800 {lab=nd}
N 760 800 800 800 {lab=nd}
N 220 380 220 470 {lab=tp}
N 220 380 530 380 {lab=tp}
N 530 380 840 380 {lab=tp}
N 840 380 840 470 {lab=tp}
N 530 290 530 380 {lab=tp}
N 840 620 1520 620 {lab=op}
N 1520 590 1520 620 {lab=op}
N 1520 620 2020 620 {lab=op}
N 2020 590 2020 620 {lab=op}
N 1520 480 1520 530 {lab=out}
N 1520 480 2020 480 {lab=out}
N 2020 480 2020 530 {lab=out}
N 2020 480 2200 480 {lab=out}
N 2760 830 2760 920 {lab=vss}
N 2760 680 2760 770 {lab=nd}
N 2980 830 2980 920 {lab=vss}
N 2980 680 2980 770 {lab=op}
N 3200 830 3200 920 {lab=vss}
N 3200 680 3200 770 {lab=tp}
N 0 80 530 80 {lab=vdd}
N 530 80 3360 80 {lab=vdd}
N 0 920 220 920 {lab=vss}
N 220 920 840 920 {lab=vss}
N 840 920 2760 920 {lab=vss}
N 2760 920 2980 920 {lab=vss}
N 2980 920 3200 920 {lab=vss}
N 3200 920 3360 920 {lab=vss}
N -300 40 -240 40 {lab=in}
N -300 80 -240 80 {lab=bias}
N -300 120 -240 120 {lab=preset}
N -300 160 -240 160 {lab=presetb}
N 3740 160 3800 160 {lab=out}
N -300 240 -240 240 {lab=vdd}
N -300 280 -240 280 {lab=vss}
C {pfet.sym} 510 260 2 1 {name=N1 model=pmos_lvt nfin=32 l=40n}
C {pfet.sym} 200 500 2 1 {name=N2 model=pmos_slvt nfin=64 l=60n}
C {pfet.sym} 820 500 2 1 {name=N3 model=pmos_slvt nfin=64 l=60n}
C {nfet.sym} 200 800 0 0 {name=N4 model=nmos_slvt nfin=32 l=100n}
C {nfet.sym} 820 800 0 0 {name=N5 model=nmos_slvt nfin=32 l=100n}
C {nfet.sym} 2740 800 0 0 {name=N6 model=nmos_lvt nfin=1 l=20n}
C {nfet.sym} 2960 800 0 0 {name=N7 model=nmos_lvt nfin=1 l=20n}
C {nfet.sym} 3180 800 0 0 {name=N8 model=nmos_lvt nfin=1 l=20n}
C {nfet.sym} 1500 560 2 1 {name=N9 model=nmos_rvt nfin=8 l=20n}
C {pfet.sym} 2000 560 2 1 {name=N10 model=pmos_rvt nfin=8 l=20n}
C {ipin.sym} -300 40 0 0 {name=p1 lab=in}
C {ipin.sym} -300 80 0 0 {name=p2 lab=bias}
C {ipin.sym} -300 120 0 0 {name=p3 lab=preset}
C {ipin.sym} -300 160 0 0 {name=p4 lab=presetb}
C {iopin.sym} 3800 160 0 0 {name=p5 lab=out}
C {iopin.sym} -300 240 2 0 {name=p6 lab=vdd}
C {iopin.sym} -300 280 2 0 {name=p7 lab=vss}
