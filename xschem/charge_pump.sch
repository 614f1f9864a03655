v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {reference mirrors} 0 -80 0 0 0.25 0.25 {}
T {128 fins take 20 uA; 640n: low gm/Id for matching} 180 295 0 0 0.15 0.15 {}
T {copies 20 uA into the PMOS reference} 640 295 0 0 0.15 0.15 {}
T {PMOS reference, 4 fins a unit} 640 55 0 0 0.15 0.15 {}
T {sink steering (up)} 4400 720 0 0 0.25 0.25 {}
T {idle switch, same as the up switch} 4780 915 0 0 0.15 0.15 {}
T {slvt: low drop at the window bottom} 5260 915 0 0 0.15 0.15 {}
T {dummy: half size, opposite phase} 5800 915 0 0 0.15 0.15 {}
T {source steering (dn)} 4400 1320 0 0 0.25 0.25 {}
T {idle switch, same as the dn switch} 4780 1515 0 0 0.15 0.15 {}
T {slvt: low drop at the window top} 5260 1515 0 0 0.15 0.15 {}
T {dummy: half size, opposite phase} 5800 1515 0 0 0.15 0.15 {}
T {charge_pump.sch   Current-steering charge pump, 6-bit current code} 0 -260 0 0 0.4 0.4 {}
T {sink legs, icp code} 0 520 0 0 0.25 0.25 {}
T {leg 0} 60 570 0 0 0.2 0.2 {}
T {4 fins: 0.625 uA} 500 895 0 0 0.15 0.15 {}
T {leg 1} 700 570 0 0 0.2 0.2 {}
T {8 fins: 1.25 uA} 1140 895 0 0 0.15 0.15 {}
T {leg 2} 1340 570 0 0 0.2 0.2 {}
T {16 fins: 2.5 uA} 1780 895 0 0 0.15 0.15 {}
T {leg 3} 1980 570 0 0 0.2 0.2 {}
T {32 fins: 5 uA} 2420 895 0 0 0.15 0.15 {}
T {leg 4} 2620 570 0 0 0.2 0.2 {}
T {64 fins: 10 uA} 3060 895 0 0 0.15 0.15 {}
T {leg 5} 3260 570 0 0 0.2 0.2 {}
T {128 fins: 20 uA} 3700 895 0 0 0.15 0.15 {}
T {source legs, icp code} 0 1120 0 0 0.25 0.25 {}
T {leg 0} 60 1640 0 0 0.2 0.2 {}
T {4 fins: 0.625 uA} 500 1295 0 0 0.15 0.15 {}
T {leg 1} 700 1640 0 0 0.2 0.2 {}
T {8 fins: 1.25 uA} 1140 1295 0 0 0.15 0.15 {}
T {leg 2} 1340 1640 0 0 0.2 0.2 {}
T {16 fins: 2.5 uA} 1780 1295 0 0 0.15 0.15 {}
T {leg 3} 1980 1640 0 0 0.2 0.2 {}
T {32 fins: 5 uA} 2420 1295 0 0 0.15 0.15 {}
T {leg 4} 2620 1640 0 0 0.2 0.2 {}
T {64 fins: 10 uA} 3060 1295 0 0 0.15 0.15 {}
T {leg 5} 3260 1640 0 0 0.2 0.2 {}
T {128 fins: 20 uA} 3700 1295 0 0 0.15 0.15 {}
T {code and enable inverters} 0 1720 0 0 0.25 0.25 {}
T {switch drivers gated by cp_en} 4400 -80 0 0 0.25 0.25 {}
T {upg = NOR(upb, cp_enb)} 4640 460 0 0 0.2 0.2 {}
T {upbg = NAND(up, cp_en)} 5240 460 0 0 0.2 0.2 {}
T {dnbg = NAND(dn, cp_en)} 5840 460 0 0 0.2 0.2 {}
T {dng = NOR(dnb, cp_enb)} 6440 460 0 0 0.2 0.2 {}
T {replica node hold} 4400 1720 0 0 0.25 0.25 {}
T {7 fF: damps the kick on vrep from the branch that switches first, for the charge slope at lock} 4800 1825 0 0 0.15 0.15 {}
C {lab_pin.sym} 120 300 0 1 {name=l1 lab=vss}
C {lab_pin.sym} 580 300 0 1 {name=l2 lab=vss}
C {lab_wire.sym} 820 200 0 0 {name=l3 lab=ibias}
C {lab_pin.sym} 580 60 0 1 {name=l4 lab=vdd}
C {lab_wire.sym} 820 150 0 0 {name=l5 lab=vbp}
C {lab_pin.sym} 4720 920 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 5200 920 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 5680 920 0 1 {name=l8 lab=vss}
C {lab_pin.sym} 4680 920 0 0 {name=l9 lab=upbg}
C {lab_pin.sym} 5160 920 0 0 {name=l10 lab=upg}
C {lab_pin.sym} 5640 920 0 0 {name=l11 lab=upbg}
C {lab_pin.sym} 4600 1000 0 0 {name=l12 lab=ns}
C {lab_pin.sym} 4720 1520 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 5200 1520 0 1 {name=l14 lab=vdd}
C {lab_pin.sym} 5680 1520 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 4680 1520 0 0 {name=l16 lab=dng}
C {lab_pin.sym} 5160 1520 0 0 {name=l17 lab=dnbg}
C {lab_pin.sym} 5640 1520 0 0 {name=l18 lab=dng}
C {lab_pin.sym} 4600 1440 0 0 {name=l19 lab=ps}
C {lab_pin.sym} 4600 1600 0 0 {name=l20 lab=vrep}
C {lab_pin.sym} 6160 1600 0 1 {name=l21 lab=vctrl}
C {lab_pin.sym} 80 740 0 0 {name=l22 lab=icp0}
C {lab_pin.sym} 80 780 0 0 {name=l23 lab=icpb0}
C {lab_wire.sym} 360 820 0 0 {name=l24 lab=gn0}
C {lab_pin.sym} 440 900 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 720 740 0 0 {name=l26 lab=icp1}
C {lab_pin.sym} 720 780 0 0 {name=l27 lab=icpb1}
C {lab_wire.sym} 1000 820 0 0 {name=l28 lab=gn1}
C {lab_pin.sym} 1080 900 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 1360 740 0 0 {name=l30 lab=icp2}
C {lab_pin.sym} 1360 780 0 0 {name=l31 lab=icpb2}
C {lab_wire.sym} 1640 820 0 0 {name=l32 lab=gn2}
C {lab_pin.sym} 1720 900 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 2000 740 0 0 {name=l34 lab=icp3}
C {lab_pin.sym} 2000 780 0 0 {name=l35 lab=icpb3}
C {lab_wire.sym} 2280 820 0 0 {name=l36 lab=gn3}
C {lab_pin.sym} 2360 900 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 2640 740 0 0 {name=l38 lab=icp4}
C {lab_pin.sym} 2640 780 0 0 {name=l39 lab=icpb4}
C {lab_wire.sym} 2920 820 0 0 {name=l40 lab=gn4}
C {lab_pin.sym} 3000 900 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 3280 740 0 0 {name=l42 lab=icp5}
C {lab_pin.sym} 3280 780 0 0 {name=l43 lab=icpb5}
C {lab_wire.sym} 3560 820 0 0 {name=l44 lab=gn5}
C {lab_pin.sym} 3640 900 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 40 640 0 0 {name=l46 lab=ibias}
C {lab_wire.sym} 3700 600 0 0 {name=l47 lab=ns}
C {lab_pin.sym} 0 1000 0 0 {name=l48 lab=vss}
C {lab_pin.sym} 80 1420 0 0 {name=l49 lab=icp0}
C {lab_pin.sym} 80 1460 0 0 {name=l50 lab=icpb0}
C {lab_wire.sym} 360 1360 0 0 {name=l51 lab=gp0}
C {lab_pin.sym} 440 1300 0 1 {name=l52 lab=vdd}
C {lab_pin.sym} 720 1420 0 0 {name=l53 lab=icp1}
C {lab_pin.sym} 720 1460 0 0 {name=l54 lab=icpb1}
C {lab_wire.sym} 1000 1360 0 0 {name=l55 lab=gp1}
C {lab_pin.sym} 1080 1300 0 1 {name=l56 lab=vdd}
C {lab_pin.sym} 1360 1420 0 0 {name=l57 lab=icp2}
C {lab_pin.sym} 1360 1460 0 0 {name=l58 lab=icpb2}
C {lab_wire.sym} 1640 1360 0 0 {name=l59 lab=gp2}
C {lab_pin.sym} 1720 1300 0 1 {name=l60 lab=vdd}
C {lab_pin.sym} 2000 1420 0 0 {name=l61 lab=icp3}
C {lab_pin.sym} 2000 1460 0 0 {name=l62 lab=icpb3}
C {lab_wire.sym} 2280 1360 0 0 {name=l63 lab=gp3}
C {lab_pin.sym} 2360 1300 0 1 {name=l64 lab=vdd}
C {lab_pin.sym} 2640 1420 0 0 {name=l65 lab=icp4}
C {lab_pin.sym} 2640 1460 0 0 {name=l66 lab=icpb4}
C {lab_wire.sym} 2920 1360 0 0 {name=l67 lab=gp4}
C {lab_pin.sym} 3000 1300 0 1 {name=l68 lab=vdd}
C {lab_pin.sym} 3280 1420 0 0 {name=l69 lab=icp5}
C {lab_pin.sym} 3280 1460 0 0 {name=l70 lab=icpb5}
C {lab_wire.sym} 3560 1360 0 0 {name=l71 lab=gp5}
C {lab_pin.sym} 3640 1300 0 1 {name=l72 lab=vdd}
C {lab_pin.sym} 0 1200 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 40 1560 0 0 {name=l74 lab=vbp}
C {lab_wire.sym} 3700 1600 0 0 {name=l75 lab=ps}
C {lab_pin.sym} 380 1900 0 1 {name=l76 lab=icpb0}
C {lab_pin.sym} 820 1900 0 1 {name=l77 lab=icpb1}
C {lab_pin.sym} 1260 1900 0 1 {name=l78 lab=icpb2}
C {lab_pin.sym} 1700 1900 0 1 {name=l79 lab=icpb3}
C {lab_pin.sym} 2140 1900 0 1 {name=l80 lab=icpb4}
C {lab_pin.sym} 2580 1900 0 1 {name=l81 lab=icpb5}
C {lab_pin.sym} 3020 1900 0 1 {name=l82 lab=cp_enb}
C {lab_pin.sym} 0 1800 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 0 2040 0 0 {name=l84 lab=vss}
C {lab_pin.sym} 4620 240 0 0 {name=l85 lab=cp_enb}
C {lab_pin.sym} 4860 200 0 1 {name=l86 lab=upg}
C {lab_pin.sym} 5220 240 0 0 {name=l87 lab=cp_en}
C {lab_pin.sym} 5460 200 0 1 {name=l88 lab=upbg}
C {lab_pin.sym} 5820 240 0 0 {name=l89 lab=cp_en}
C {lab_pin.sym} 6060 200 0 1 {name=l90 lab=dnbg}
C {lab_pin.sym} 6420 240 0 0 {name=l91 lab=cp_enb}
C {lab_pin.sym} 6660 200 0 1 {name=l92 lab=dng}
C {lab_pin.sym} 4500 0 0 0 {name=l93 lab=vdd}
C {lab_pin.sym} 4500 420 0 0 {name=l94 lab=vss}
N -100 200 120 200 {lab=ibias}
N 120 200 120 240 {lab=ibias}
N 120 240 120 270 {lab=ibias}
N 80 240 80 300 {lab=ibias}
N 80 240 120 240 {lab=ibias}
N 120 200 480 200 {lab=ibias}
N 480 200 480 300 {lab=ibias}
N 480 300 540 300 {lab=ibias}
N 480 200 900 200 {lab=ibias}
N 580 90 580 150 {lab=vbp}
N 580 150 580 270 {lab=vbp}
N 540 60 540 150 {lab=vbp}
N 540 150 580 150 {lab=vbp}
N 580 150 900 150 {lab=vbp}
N 120 330 120 420 {lab=vss}
N 580 330 580 420 {lab=vss}
N 580 0 580 30 {lab=vdd}
N -100 0 580 0 {lab=vdd}
N 580 0 1000 0 {lab=vdd}
N -100 420 120 420 {lab=vss}
N 120 420 580 420 {lab=vss}
N 580 420 1000 420 {lab=vss}
N 4720 950 4720 1000 {lab=ns}
N 4720 1000 5200 1000 {lab=ns}
N 5200 950 5200 1000 {lab=ns}
N 4600 1000 4720 1000 {lab=ns}
N 4720 840 4720 890 {lab=vrep}
N 4600 840 4720 840 {lab=vrep}
N 5200 840 5200 890 {lab=vctrl}
N 5200 840 5680 840 {lab=vctrl}
N 5680 840 5680 890 {lab=vctrl}
N 5680 950 5680 1000 {lab=vctrl}
N 5680 1000 5760 1000 {lab=vctrl}
N 5760 840 5760 1000 {lab=vctrl}
N 5680 840 5760 840 {lab=vctrl}
N 5760 840 6160 840 {lab=vctrl}
N 4720 1440 4720 1490 {lab=ps}
N 4720 1440 5200 1440 {lab=ps}
N 5200 1440 5200 1490 {lab=ps}
N 4600 1440 4720 1440 {lab=ps}
N 4720 1550 4720 1600 {lab=vrep}
N 4600 1600 4720 1600 {lab=vrep}
N 5200 1550 5200 1600 {lab=vctrl}
N 5200 1600 5680 1600 {lab=vctrl}
N 5680 1550 5680 1600 {lab=vctrl}
N 5680 1440 5680 1490 {lab=vctrl}
N 5680 1440 5760 1440 {lab=vctrl}
N 5760 1440 5760 1600 {lab=vctrl}
N 5680 1600 5760 1600 {lab=vctrl}
N 5760 1600 6160 1600 {lab=vctrl}
N 320 740 360 740 {lab=gn0}
N 360 740 360 900 {lab=gn0}
N 360 900 400 900 {lab=gn0}
N 200 640 200 680 {lab=ibias}
N 200 840 200 1000 {lab=vss}
N 440 930 440 1000 {lab=vss}
N 440 600 440 870 {lab=ns}
N 960 740 1000 740 {lab=gn1}
N 1000 740 1000 900 {lab=gn1}
N 1000 900 1040 900 {lab=gn1}
N 840 640 840 680 {lab=ibias}
N 840 840 840 1000 {lab=vss}
N 1080 930 1080 1000 {lab=vss}
N 1080 600 1080 870 {lab=ns}
N 1600 740 1640 740 {lab=gn2}
N 1640 740 1640 900 {lab=gn2}
N 1640 900 1680 900 {lab=gn2}
N 1480 640 1480 680 {lab=ibias}
N 1480 840 1480 1000 {lab=vss}
N 1720 930 1720 1000 {lab=vss}
N 1720 600 1720 870 {lab=ns}
N 2240 740 2280 740 {lab=gn3}
N 2280 740 2280 900 {lab=gn3}
N 2280 900 2320 900 {lab=gn3}
N 2120 640 2120 680 {lab=ibias}
N 2120 840 2120 1000 {lab=vss}
N 2360 930 2360 1000 {lab=vss}
N 2360 600 2360 870 {lab=ns}
N 2880 740 2920 740 {lab=gn4}
N 2920 740 2920 900 {lab=gn4}
N 2920 900 2960 900 {lab=gn4}
N 2760 640 2760 680 {lab=ibias}
N 2760 840 2760 1000 {lab=vss}
N 3000 930 3000 1000 {lab=vss}
N 3000 600 3000 870 {lab=ns}
N 3520 740 3560 740 {lab=gn5}
N 3560 740 3560 900 {lab=gn5}
N 3560 900 3600 900 {lab=gn5}
N 3400 640 3400 680 {lab=ibias}
N 3400 840 3400 1000 {lab=vss}
N 3640 930 3640 1000 {lab=vss}
N 3640 600 3640 870 {lab=ns}
N 40 640 200 640 {lab=ibias}
N 200 640 840 640 {lab=ibias}
N 840 640 1480 640 {lab=ibias}
N 1480 640 2120 640 {lab=ibias}
N 2120 640 2760 640 {lab=ibias}
N 2760 640 3400 640 {lab=ibias}
N 440 600 1080 600 {lab=ns}
N 1080 600 1720 600 {lab=ns}
N 1720 600 2360 600 {lab=ns}
N 2360 600 3000 600 {lab=ns}
N 3000 600 3640 600 {lab=ns}
N 3640 600 3700 600 {lab=ns}
N 0 1000 200 1000 {lab=vss}
N 200 1000 440 1000 {lab=vss}
N 440 1000 840 1000 {lab=vss}
N 840 1000 1080 1000 {lab=vss}
N 1080 1000 1480 1000 {lab=vss}
N 1480 1000 1720 1000 {lab=vss}
N 1720 1000 2120 1000 {lab=vss}
N 2120 1000 2360 1000 {lab=vss}
N 2360 1000 2760 1000 {lab=vss}
N 2760 1000 3000 1000 {lab=vss}
N 3000 1000 3400 1000 {lab=vss}
N 3400 1000 3640 1000 {lab=vss}
N 320 1420 360 1420 {lab=gp0}
N 360 1420 360 1300 {lab=gp0}
N 360 1300 400 1300 {lab=gp0}
N 200 1200 200 1360 {lab=vdd}
N 200 1520 200 1560 {lab=vbp}
N 440 1200 440 1270 {lab=vdd}
N 440 1330 440 1600 {lab=ps}
N 960 1420 1000 1420 {lab=gp1}
N 1000 1420 1000 1300 {lab=gp1}
N 1000 1300 1040 1300 {lab=gp1}
N 840 1200 840 1360 {lab=vdd}
N 840 1520 840 1560 {lab=vbp}
N 1080 1200 1080 1270 {lab=vdd}
N 1080 1330 1080 1600 {lab=ps}
N 1600 1420 1640 1420 {lab=gp2}
N 1640 1420 1640 1300 {lab=gp2}
N 1640 1300 1680 1300 {lab=gp2}
N 1480 1200 1480 1360 {lab=vdd}
N 1480 1520 1480 1560 {lab=vbp}
N 1720 1200 1720 1270 {lab=vdd}
N 1720 1330 1720 1600 {lab=ps}
N 2240 1420 2280 1420 {lab=gp3}
N 2280 1420 2280 1300 {lab=gp3}
N 2280 1300 2320 1300 {lab=gp3}
N 2120 1200 2120 1360 {lab=vdd}
N 2120 1520 2120 1560 {lab=vbp}
N 2360 1200 2360 1270 {lab=vdd}
N 2360 1330 2360 1600 {lab=ps}
N 2880 1420 2920 1420 {lab=gp4}
N 2920 1420 2920 1300 {lab=gp4}
N 2920 1300 2960 1300 {lab=gp4}
N 2760 1200 2760 1360 {lab=vdd}
N 2760 1520 2760 1560 {lab=vbp}
N 3000 1200 3000 1270 {lab=vdd}
N 3000 1330 3000 1600 {lab=ps}
N 3520 1420 3560 1420 {lab=gp5}
N 3560 1420 3560 1300 {lab=gp5}
N 3560 1300 3600 1300 {lab=gp5}
N 3400 1200 3400 1360 {lab=vdd}
N 3400 1520 3400 1560 {lab=vbp}
N 3640 1200 3640 1270 {lab=vdd}
N 3640 1330 3640 1600 {lab=ps}
N 0 1200 200 1200 {lab=vdd}
N 200 1200 440 1200 {lab=vdd}
N 440 1200 840 1200 {lab=vdd}
N 840 1200 1080 1200 {lab=vdd}
N 1080 1200 1480 1200 {lab=vdd}
N 1480 1200 1720 1200 {lab=vdd}
N 1720 1200 2120 1200 {lab=vdd}
N 2120 1200 2360 1200 {lab=vdd}
N 2360 1200 2760 1200 {lab=vdd}
N 2760 1200 3000 1200 {lab=vdd}
N 3000 1200 3400 1200 {lab=vdd}
N 3400 1200 3640 1200 {lab=vdd}
N 440 1600 1080 1600 {lab=ps}
N 1080 1600 1720 1600 {lab=ps}
N 1720 1600 2360 1600 {lab=ps}
N 2360 1600 3000 1600 {lab=ps}
N 3000 1600 3640 1600 {lab=ps}
N 3640 1600 3700 1600 {lab=ps}
N 40 1560 200 1560 {lab=vbp}
N 200 1560 840 1560 {lab=vbp}
N 840 1560 1480 1560 {lab=vbp}
N 1480 1560 2120 1560 {lab=vbp}
N 2120 1560 2760 1560 {lab=vbp}
N 2760 1560 3400 1560 {lab=vbp}
N 80 1900 140 1900 {lab=icp0}
N 260 1800 260 1840 {lab=vdd}
N 260 1960 260 2040 {lab=vss}
N 520 1900 580 1900 {lab=icp1}
N 700 1800 700 1840 {lab=vdd}
N 700 1960 700 2040 {lab=vss}
N 960 1900 1020 1900 {lab=icp2}
N 1140 1800 1140 1840 {lab=vdd}
N 1140 1960 1140 2040 {lab=vss}
N 1400 1900 1460 1900 {lab=icp3}
N 1580 1800 1580 1840 {lab=vdd}
N 1580 1960 1580 2040 {lab=vss}
N 1840 1900 1900 1900 {lab=icp4}
N 2020 1800 2020 1840 {lab=vdd}
N 2020 1960 2020 2040 {lab=vss}
N 2280 1900 2340 1900 {lab=icp5}
N 2460 1800 2460 1840 {lab=vdd}
N 2460 1960 2460 2040 {lab=vss}
N 2720 1900 2780 1900 {lab=cp_en}
N 2900 1800 2900 1840 {lab=vdd}
N 2900 1960 2900 2040 {lab=vss}
N 0 1800 260 1800 {lab=vdd}
N 260 1800 700 1800 {lab=vdd}
N 700 1800 1140 1800 {lab=vdd}
N 1140 1800 1580 1800 {lab=vdd}
N 1580 1800 2020 1800 {lab=vdd}
N 2020 1800 2460 1800 {lab=vdd}
N 2460 1800 2900 1800 {lab=vdd}
N 0 2040 260 2040 {lab=vss}
N 260 2040 700 2040 {lab=vss}
N 700 2040 1140 2040 {lab=vss}
N 1140 2040 1580 2040 {lab=vss}
N 1580 2040 2020 2040 {lab=vss}
N 2020 2040 2460 2040 {lab=vss}
N 2460 2040 2900 2040 {lab=vss}
N 4560 200 4620 200 {lab=upb}
N 4740 0 4740 140 {lab=vdd}
N 4740 300 4740 420 {lab=vss}
N 5160 200 5220 200 {lab=up}
N 5340 0 5340 140 {lab=vdd}
N 5340 300 5340 420 {lab=vss}
N 5760 200 5820 200 {lab=dn}
N 5940 0 5940 140 {lab=vdd}
N 5940 300 5940 420 {lab=vss}
N 6360 200 6420 200 {lab=dnb}
N 6540 0 6540 140 {lab=vdd}
N 6540 300 6540 420 {lab=vss}
N 4500 0 4740 0 {lab=vdd}
N 4740 0 5340 0 {lab=vdd}
N 5340 0 5940 0 {lab=vdd}
N 5940 0 6540 0 {lab=vdd}
N 4500 420 4740 420 {lab=vss}
N 4740 420 5340 420 {lab=vss}
N 5340 420 5940 420 {lab=vss}
N 5940 420 6540 420 {lab=vss}
N 4600 1810 4720 1810 {lab=vrep}
N 4600 1870 4720 1870 {lab=vss}
C {nfet.sym} 100 300 0 0 {name=N1 model=nmos_lvt nfin=128 l=640n}
C {nfet.sym} 560 300 0 0 {name=N3 model=nmos_lvt nfin=128 l=640n}
C {pfet.sym} 560 60 2 1 {name=N5 model=pmos_lvt nfin=128 l=640n}
C {nfet.sym} 420 900 0 0 {name=N10 model=nmos_lvt nfin=4 l=640n}
C {charge_pump_sink_switch.sym} 100 700 0 0 {name=xsink0}
C {nfet.sym} 1060 900 0 0 {name=N11 model=nmos_lvt nfin=8 l=640n}
C {charge_pump_sink_switch.sym} 740 700 0 0 {name=xsink1}
C {nfet.sym} 1700 900 0 0 {name=N12 model=nmos_lvt nfin=16 l=640n}
C {charge_pump_sink_switch.sym} 1380 700 0 0 {name=xsink2}
C {nfet.sym} 2340 900 0 0 {name=N13 model=nmos_lvt nfin=32 l=640n}
C {charge_pump_sink_switch.sym} 2020 700 0 0 {name=xsink3}
C {nfet.sym} 2980 900 0 0 {name=N14 model=nmos_lvt nfin=64 l=640n}
C {charge_pump_sink_switch.sym} 2660 700 0 0 {name=xsink4}
C {nfet.sym} 3620 900 0 0 {name=N15 model=nmos_lvt nfin=128 l=640n}
C {charge_pump_sink_switch.sym} 3300 700 0 0 {name=xsink5}
C {pfet.sym} 420 1300 2 1 {name=N30 model=pmos_lvt nfin=4 l=640n}
C {charge_pump_source_switch.sym} 100 1380 0 0 {name=xsource0}
C {pfet.sym} 1060 1300 2 1 {name=N31 model=pmos_lvt nfin=8 l=640n}
C {charge_pump_source_switch.sym} 740 1380 0 0 {name=xsource1}
C {pfet.sym} 1700 1300 2 1 {name=N32 model=pmos_lvt nfin=16 l=640n}
C {charge_pump_source_switch.sym} 1380 1380 0 0 {name=xsource2}
C {pfet.sym} 2340 1300 2 1 {name=N33 model=pmos_lvt nfin=32 l=640n}
C {charge_pump_source_switch.sym} 2020 1380 0 0 {name=xsource3}
C {pfet.sym} 2980 1300 2 1 {name=N34 model=pmos_lvt nfin=64 l=640n}
C {charge_pump_source_switch.sym} 2660 1380 0 0 {name=xsource4}
C {pfet.sym} 3620 1300 2 1 {name=N35 model=pmos_lvt nfin=128 l=640n}
C {charge_pump_source_switch.sym} 3300 1380 0 0 {name=xsource5}
C {charge_pump_inverter.sym} 160 1860 0 0 {name=xcode0}
C {charge_pump_inverter.sym} 600 1860 0 0 {name=xcode1}
C {charge_pump_inverter.sym} 1040 1860 0 0 {name=xcode2}
C {charge_pump_inverter.sym} 1480 1860 0 0 {name=xcode3}
C {charge_pump_inverter.sym} 1920 1860 0 0 {name=xcode4}
C {charge_pump_inverter.sym} 2360 1860 0 0 {name=xcode5}
C {charge_pump_inverter.sym} 2800 1860 0 0 {name=xen}
C {charge_pump_nor.sym} 4640 160 0 0 {name=xupg}
C {charge_pump_nand.sym} 5240 160 0 0 {name=xupbg}
C {charge_pump_nand.sym} 5840 160 0 0 {name=xdnbg}
C {charge_pump_nor.sym} 6440 160 0 0 {name=xdng}
C {nfet.sym} 5180 920 0 0 {name=N70 model=nmos_slvt nfin=8 l=20n}
C {nfet.sym} 4700 920 0 0 {name=N72 model=nmos_slvt nfin=8 l=20n}
C {nfet.sym} 5660 920 0 0 {name=N75 model=nmos_slvt nfin=4 l=20n}
C {pfet.sym} 5180 1520 2 1 {name=N80 model=pmos_slvt nfin=12 l=20n}
C {pfet.sym} 4700 1520 2 1 {name=N82 model=pmos_slvt nfin=12 l=20n}
C {pfet.sym} 5660 1520 2 1 {name=N85 model=pmos_slvt nfin=6 l=20n}
C {ipin.sym} 5160 200 0 0 {name=p1 lab=up}
C {ipin.sym} 4560 200 0 0 {name=p2 lab=upb}
C {ipin.sym} 5760 200 0 0 {name=p3 lab=dn}
C {ipin.sym} 6360 200 0 0 {name=p4 lab=dnb}
C {ipin.sym} 2720 1900 0 0 {name=p5 lab=cp_en}
C {ipin.sym} 2280 1900 0 0 {name=p6 lab=icp5}
C {ipin.sym} 1840 1900 0 0 {name=p7 lab=icp4}
C {ipin.sym} 1400 1900 0 0 {name=p8 lab=icp3}
C {ipin.sym} 960 1900 0 0 {name=p9 lab=icp2}
C {ipin.sym} 520 1900 0 0 {name=p10 lab=icp1}
C {ipin.sym} 80 1900 0 0 {name=p11 lab=icp0}
C {ipin.sym} -100 200 0 0 {name=p12 lab=ibias}
C {iopin.sym} 6160 840 0 0 {name=p13 lab=vctrl}
C {iopin.sym} 4600 840 2 0 {name=p14 lab=vrep}
C {iopin.sym} -100 0 2 0 {name=p15 lab=vdd}
C {iopin.sym} -100 420 2 0 {name=p16 lab=vss}
C {cap.sym} 4720 1840 0 0 {name=C1 value="\{7f*cscale\}"}
C {lab_pin.sym} 4600 1810 0 0 {name=l95 lab=vrep}
C {lab_pin.sym} 4600 1870 0 0 {name=l96 lab=vss}
