v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {charge_pump.sch   Current-steering charge pump, 6-bit current code} 0 -260 0 0 0.4 0.4 {}
T {reference mirrors} 0 -80 0 0 0.25 0.25 {}
T {128 fins take 20 uA; 640n: low gm/Id for matching} 180 295 0 0 0.15 0.15 {}
T {copies 20 uA into the PMOS reference} 640 295 0 0 0.15 0.15 {}
T {PMOS reference, 4 fins a unit} 640 55 0 0 0.15 0.15 {}
T {sink legs, icp code} 0 520 0 0 0.25 0.25 {}
T {leg 0} 60 570 0 0 0.2 0.2 {}
T {gate switch, no current} 180 695 0 0 0.15 0.15 {}
T {holds the unused leg off} 180 815 0 0 0.15 0.15 {}
T {4 fins: 0.625 uA} 500 895 0 0 0.15 0.15 {}
T {leg 1} 700 570 0 0 0.2 0.2 {}
T {gate switch, no current} 820 695 0 0 0.15 0.15 {}
T {holds the unused leg off} 820 815 0 0 0.15 0.15 {}
T {8 fins: 1.25 uA} 1140 895 0 0 0.15 0.15 {}
T {leg 2} 1340 570 0 0 0.2 0.2 {}
T {gate switch, no current} 1460 695 0 0 0.15 0.15 {}
T {holds the unused leg off} 1460 815 0 0 0.15 0.15 {}
T {16 fins: 2.5 uA} 1780 895 0 0 0.15 0.15 {}
T {leg 3} 1980 570 0 0 0.2 0.2 {}
T {gate switch, no current} 2100 695 0 0 0.15 0.15 {}
T {holds the unused leg off} 2100 815 0 0 0.15 0.15 {}
T {32 fins: 5 uA} 2420 895 0 0 0.15 0.15 {}
T {leg 4} 2620 570 0 0 0.2 0.2 {}
T {gate switch, no current} 2740 695 0 0 0.15 0.15 {}
T {holds the unused leg off} 2740 815 0 0 0.15 0.15 {}
T {64 fins: 10 uA} 3060 895 0 0 0.15 0.15 {}
T {leg 5} 3260 570 0 0 0.2 0.2 {}
T {gate switch, no current} 3380 695 0 0 0.15 0.15 {}
T {holds the unused leg off} 3380 815 0 0 0.15 0.15 {}
T {128 fins: 20 uA} 3700 895 0 0 0.15 0.15 {}
T {source legs, icp code} 0 1120 0 0 0.25 0.25 {}
T {leg 0} 60 1610 0 0 0.2 0.2 {}
T {gate switch, no current} 180 1495 0 0 0.15 0.15 {}
T {holds the unused leg off} 180 1375 0 0 0.15 0.15 {}
T {4 fins: 0.625 uA} 500 1295 0 0 0.15 0.15 {}
T {leg 1} 700 1610 0 0 0.2 0.2 {}
T {gate switch, no current} 820 1495 0 0 0.15 0.15 {}
T {holds the unused leg off} 820 1375 0 0 0.15 0.15 {}
T {8 fins: 1.25 uA} 1140 1295 0 0 0.15 0.15 {}
T {leg 2} 1340 1610 0 0 0.2 0.2 {}
T {gate switch, no current} 1460 1495 0 0 0.15 0.15 {}
T {holds the unused leg off} 1460 1375 0 0 0.15 0.15 {}
T {16 fins: 2.5 uA} 1780 1295 0 0 0.15 0.15 {}
T {leg 3} 1980 1610 0 0 0.2 0.2 {}
T {gate switch, no current} 2100 1495 0 0 0.15 0.15 {}
T {holds the unused leg off} 2100 1375 0 0 0.15 0.15 {}
T {32 fins: 5 uA} 2420 1295 0 0 0.15 0.15 {}
T {leg 4} 2620 1610 0 0 0.2 0.2 {}
T {gate switch, no current} 2740 1495 0 0 0.15 0.15 {}
T {holds the unused leg off} 2740 1375 0 0 0.15 0.15 {}
T {64 fins: 10 uA} 3060 1295 0 0 0.15 0.15 {}
T {leg 5} 3260 1610 0 0 0.2 0.2 {}
T {gate switch, no current} 3380 1495 0 0 0.15 0.15 {}
T {holds the unused leg off} 3380 1375 0 0 0.15 0.15 {}
T {128 fins: 20 uA} 3700 1295 0 0 0.15 0.15 {}
T {code and enable inverters} 0 1720 0 0 0.25 0.25 {}
T {static, minimum size} 220 1855 0 0 0.15 0.15 {}
T {static, minimum size} 220 1975 0 0 0.15 0.15 {}
T {static, minimum size} 660 1855 0 0 0.15 0.15 {}
T {static, minimum size} 660 1975 0 0 0.15 0.15 {}
T {static, minimum size} 1100 1855 0 0 0.15 0.15 {}
T {static, minimum size} 1100 1975 0 0 0.15 0.15 {}
T {static, minimum size} 1540 1855 0 0 0.15 0.15 {}
T {static, minimum size} 1540 1975 0 0 0.15 0.15 {}
T {static, minimum size} 1980 1855 0 0 0.15 0.15 {}
T {static, minimum size} 1980 1975 0 0 0.15 0.15 {}
T {static, minimum size} 2420 1855 0 0 0.15 0.15 {}
T {static, minimum size} 2420 1975 0 0 0.15 0.15 {}
T {static, minimum size} 2860 1855 0 0 0.15 0.15 {}
T {static, minimum size} 2860 1975 0 0 0.15 0.15 {}
T {switch drivers gated by cp_en} 4400 -80 0 0 0.25 0.25 {}
T {NOR stack, twice the NMOS} 4680 55 0 0 0.15 0.15 {}
T {NOR stack, twice the NMOS} 4680 175 0 0 0.15 0.15 {}
T {NOR pull-down} 4680 295 0 0 0.15 0.15 {}
T {NOR pull-down} 5040 295 0 0 0.15 0.15 {}
T {upg = NOR(upb, cp_enb)} 4540 460 0 0 0.2 0.2 {}
T {NAND pull-up} 5700 55 0 0 0.15 0.15 {}
T {NAND pull-up} 6060 55 0 0 0.15 0.15 {}
T {NAND stack, twice the pull-up} 5700 175 0 0 0.15 0.15 {}
T {NAND stack, twice the pull-up} 5700 295 0 0 0.15 0.15 {}
T {upbg = NAND(up, cp_en)} 5560 460 0 0 0.2 0.2 {}
T {NAND pull-up} 6720 55 0 0 0.15 0.15 {}
T {NAND pull-up} 7080 55 0 0 0.15 0.15 {}
T {NAND stack, twice the pull-up} 6720 175 0 0 0.15 0.15 {}
T {NAND stack, twice the pull-up} 6720 295 0 0 0.15 0.15 {}
T {dnbg = NAND(dn, cp_en)} 6580 460 0 0 0.2 0.2 {}
T {NOR stack, twice the NMOS} 7740 55 0 0 0.15 0.15 {}
T {NOR stack, twice the NMOS} 7740 175 0 0 0.15 0.15 {}
T {NOR pull-down} 7740 295 0 0 0.15 0.15 {}
T {NOR pull-down} 8100 295 0 0 0.15 0.15 {}
T {dng = NOR(dnb, cp_enb)} 7600 460 0 0 0.2 0.2 {}
T {sink steering (up)} 4400 720 0 0 0.25 0.25 {}
T {idle switch, same as the up switch} 4780 915 0 0 0.15 0.15 {}
T {slvt: low drop at the window bottom} 5260 915 0 0 0.15 0.15 {}
T {dummy: half size, opposite phase} 5800 915 0 0 0.15 0.15 {}
T {source steering (dn)} 4400 1320 0 0 0.25 0.25 {}
T {idle switch, same as the dn switch} 4780 1515 0 0 0.15 0.15 {}
T {slvt: low drop at the window top} 5260 1515 0 0 0.15 0.15 {}
T {dummy: half size, opposite phase} 5800 1515 0 0 0.15 0.15 {}
C {lab_pin.sym} 120 300 0 1 {name=l1 lab=vss}
C {lab_pin.sym} 580 300 0 1 {name=l2 lab=vss}
C {lab_wire.sym} 820 200 0 0 {name=l3 lab=ibias}
C {lab_pin.sym} 580 60 0 1 {name=l4 lab=vdd}
C {lab_wire.sym} 820 150 0 0 {name=l5 lab=vbp}
C {lab_pin.sym} 120 700 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 120 820 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 440 900 0 1 {name=l8 lab=vss}
C {lab_pin.sym} 80 700 0 0 {name=l9 lab=icp0}
C {lab_pin.sym} 80 820 0 0 {name=l10 lab=icpb0}
C {lab_wire.sym} 200 760 0 0 {name=l11 lab=gn0}
C {lab_pin.sym} 760 700 0 1 {name=l12 lab=vss}
C {lab_pin.sym} 760 820 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 1080 900 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 720 700 0 0 {name=l15 lab=icp1}
C {lab_pin.sym} 720 820 0 0 {name=l16 lab=icpb1}
C {lab_wire.sym} 840 760 0 0 {name=l17 lab=gn1}
C {lab_pin.sym} 1400 700 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 1400 820 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 1720 900 0 1 {name=l20 lab=vss}
C {lab_pin.sym} 1360 700 0 0 {name=l21 lab=icp2}
C {lab_pin.sym} 1360 820 0 0 {name=l22 lab=icpb2}
C {lab_wire.sym} 1480 760 0 0 {name=l23 lab=gn2}
C {lab_pin.sym} 2040 700 0 1 {name=l24 lab=vss}
C {lab_pin.sym} 2040 820 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 2360 900 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 2000 700 0 0 {name=l27 lab=icp3}
C {lab_pin.sym} 2000 820 0 0 {name=l28 lab=icpb3}
C {lab_wire.sym} 2120 760 0 0 {name=l29 lab=gn3}
C {lab_pin.sym} 2680 700 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 2680 820 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 3000 900 0 1 {name=l32 lab=vss}
C {lab_pin.sym} 2640 700 0 0 {name=l33 lab=icp4}
C {lab_pin.sym} 2640 820 0 0 {name=l34 lab=icpb4}
C {lab_wire.sym} 2760 760 0 0 {name=l35 lab=gn4}
C {lab_pin.sym} 3320 700 0 1 {name=l36 lab=vss}
C {lab_pin.sym} 3320 820 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 3640 900 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 3280 700 0 0 {name=l39 lab=icp5}
C {lab_pin.sym} 3280 820 0 0 {name=l40 lab=icpb5}
C {lab_wire.sym} 3400 760 0 0 {name=l41 lab=gn5}
C {lab_pin.sym} 40 640 0 0 {name=l42 lab=ibias}
C {lab_wire.sym} 3700 600 0 0 {name=l43 lab=ns}
C {lab_pin.sym} 0 1000 0 0 {name=l44 lab=vss}
C {lab_pin.sym} 120 1500 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 120 1380 0 1 {name=l46 lab=vdd}
C {lab_pin.sym} 440 1300 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 80 1500 0 0 {name=l48 lab=icpb0}
C {lab_pin.sym} 80 1380 0 0 {name=l49 lab=icp0}
C {lab_wire.sym} 200 1440 0 0 {name=l50 lab=gp0}
C {lab_pin.sym} 760 1500 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 760 1380 0 1 {name=l52 lab=vdd}
C {lab_pin.sym} 1080 1300 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 720 1500 0 0 {name=l54 lab=icpb1}
C {lab_pin.sym} 720 1380 0 0 {name=l55 lab=icp1}
C {lab_wire.sym} 840 1440 0 0 {name=l56 lab=gp1}
C {lab_pin.sym} 1400 1500 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 1400 1380 0 1 {name=l58 lab=vdd}
C {lab_pin.sym} 1720 1300 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 1360 1500 0 0 {name=l60 lab=icpb2}
C {lab_pin.sym} 1360 1380 0 0 {name=l61 lab=icp2}
C {lab_wire.sym} 1480 1440 0 0 {name=l62 lab=gp2}
C {lab_pin.sym} 2040 1500 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 2040 1380 0 1 {name=l64 lab=vdd}
C {lab_pin.sym} 2360 1300 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 2000 1500 0 0 {name=l66 lab=icpb3}
C {lab_pin.sym} 2000 1380 0 0 {name=l67 lab=icp3}
C {lab_wire.sym} 2120 1440 0 0 {name=l68 lab=gp3}
C {lab_pin.sym} 2680 1500 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 2680 1380 0 1 {name=l70 lab=vdd}
C {lab_pin.sym} 3000 1300 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 2640 1500 0 0 {name=l72 lab=icpb4}
C {lab_pin.sym} 2640 1380 0 0 {name=l73 lab=icp4}
C {lab_wire.sym} 2760 1440 0 0 {name=l74 lab=gp4}
C {lab_pin.sym} 3320 1500 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 3320 1380 0 1 {name=l76 lab=vdd}
C {lab_pin.sym} 3640 1300 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 3280 1500 0 0 {name=l78 lab=icpb5}
C {lab_pin.sym} 3280 1380 0 0 {name=l79 lab=icp5}
C {lab_wire.sym} 3400 1440 0 0 {name=l80 lab=gp5}
C {lab_pin.sym} 40 1560 0 0 {name=l81 lab=vbp}
C {lab_wire.sym} 3700 1600 0 0 {name=l82 lab=ps}
C {lab_pin.sym} 0 1200 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 160 1860 0 1 {name=l84 lab=vdd}
C {lab_pin.sym} 160 1980 0 1 {name=l85 lab=vss}
C {lab_wire.sym} 220 1920 0 0 {name=l86 lab=icpb0}
C {lab_pin.sym} 600 1860 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 600 1980 0 1 {name=l88 lab=vss}
C {lab_wire.sym} 660 1920 0 0 {name=l89 lab=icpb1}
C {lab_pin.sym} 1040 1860 0 1 {name=l90 lab=vdd}
C {lab_pin.sym} 1040 1980 0 1 {name=l91 lab=vss}
C {lab_wire.sym} 1100 1920 0 0 {name=l92 lab=icpb2}
C {lab_pin.sym} 1480 1860 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 1480 1980 0 1 {name=l94 lab=vss}
C {lab_wire.sym} 1540 1920 0 0 {name=l95 lab=icpb3}
C {lab_pin.sym} 1920 1860 0 1 {name=l96 lab=vdd}
C {lab_pin.sym} 1920 1980 0 1 {name=l97 lab=vss}
C {lab_wire.sym} 1980 1920 0 0 {name=l98 lab=icpb4}
C {lab_pin.sym} 2360 1860 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 2360 1980 0 1 {name=l100 lab=vss}
C {lab_wire.sym} 2420 1920 0 0 {name=l101 lab=icpb5}
C {lab_pin.sym} 2800 1860 0 1 {name=l102 lab=vdd}
C {lab_pin.sym} 2800 1980 0 1 {name=l103 lab=vss}
C {lab_wire.sym} 2860 1920 0 0 {name=l104 lab=cp_enb}
C {lab_pin.sym} 0 1800 0 0 {name=l105 lab=vdd}
C {lab_pin.sym} 0 2040 0 0 {name=l106 lab=vss}
C {lab_pin.sym} 4620 60 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 4620 180 0 1 {name=l108 lab=vdd}
C {lab_pin.sym} 4620 300 0 1 {name=l109 lab=vss}
C {lab_pin.sym} 4980 300 0 1 {name=l110 lab=vss}
C {lab_wire.sym} 4620 120 0 0 {name=l111 lab=g1}
C {lab_wire.sym} 5040 240 0 0 {name=l112 lab=upg}
C {lab_pin.sym} 4580 180 0 0 {name=l113 lab=cp_enb}
C {lab_pin.sym} 4580 300 0 0 {name=l114 lab=upb}
C {lab_pin.sym} 4940 300 0 0 {name=l115 lab=cp_enb}
C {lab_pin.sym} 5640 60 0 1 {name=l116 lab=vdd}
C {lab_pin.sym} 6000 60 0 1 {name=l117 lab=vdd}
C {lab_pin.sym} 5640 180 0 1 {name=l118 lab=vss}
C {lab_pin.sym} 5640 300 0 1 {name=l119 lab=vss}
C {lab_wire.sym} 6060 120 0 0 {name=l120 lab=upbg}
C {lab_wire.sym} 5640 240 0 0 {name=l121 lab=g2}
C {lab_pin.sym} 5960 60 0 0 {name=l122 lab=cp_en}
C {lab_pin.sym} 5600 180 0 0 {name=l123 lab=up}
C {lab_pin.sym} 5600 300 0 0 {name=l124 lab=cp_en}
C {lab_pin.sym} 6660 60 0 1 {name=l125 lab=vdd}
C {lab_pin.sym} 7020 60 0 1 {name=l126 lab=vdd}
C {lab_pin.sym} 6660 180 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 6660 300 0 1 {name=l128 lab=vss}
C {lab_wire.sym} 7080 120 0 0 {name=l129 lab=dnbg}
C {lab_wire.sym} 6660 240 0 0 {name=l130 lab=g3}
C {lab_pin.sym} 6980 60 0 0 {name=l131 lab=cp_en}
C {lab_pin.sym} 6620 180 0 0 {name=l132 lab=dn}
C {lab_pin.sym} 6620 300 0 0 {name=l133 lab=cp_en}
C {lab_pin.sym} 7680 60 0 1 {name=l134 lab=vdd}
C {lab_pin.sym} 7680 180 0 1 {name=l135 lab=vdd}
C {lab_pin.sym} 7680 300 0 1 {name=l136 lab=vss}
C {lab_pin.sym} 8040 300 0 1 {name=l137 lab=vss}
C {lab_wire.sym} 7680 120 0 0 {name=l138 lab=g4}
C {lab_wire.sym} 8100 240 0 0 {name=l139 lab=dng}
C {lab_pin.sym} 7640 180 0 0 {name=l140 lab=cp_enb}
C {lab_pin.sym} 7640 300 0 0 {name=l141 lab=dnb}
C {lab_pin.sym} 8000 300 0 0 {name=l142 lab=cp_enb}
C {lab_pin.sym} 4500 0 0 0 {name=l143 lab=vdd}
C {lab_pin.sym} 4500 420 0 0 {name=l144 lab=vss}
C {lab_pin.sym} 4720 920 0 1 {name=l145 lab=vss}
C {lab_pin.sym} 5200 920 0 1 {name=l146 lab=vss}
C {lab_pin.sym} 5680 920 0 1 {name=l147 lab=vss}
C {lab_pin.sym} 4680 920 0 0 {name=l148 lab=upbg}
C {lab_pin.sym} 5160 920 0 0 {name=l149 lab=upg}
C {lab_pin.sym} 5640 920 0 0 {name=l150 lab=upbg}
C {lab_pin.sym} 4600 1000 0 0 {name=l151 lab=ns}
C {lab_pin.sym} 4720 1520 0 1 {name=l152 lab=vdd}
C {lab_pin.sym} 5200 1520 0 1 {name=l153 lab=vdd}
C {lab_pin.sym} 5680 1520 0 1 {name=l154 lab=vdd}
C {lab_pin.sym} 4680 1520 0 0 {name=l155 lab=dng}
C {lab_pin.sym} 5160 1520 0 0 {name=l156 lab=dnbg}
C {lab_pin.sym} 5640 1520 0 0 {name=l157 lab=dng}
C {lab_pin.sym} 4600 1440 0 0 {name=l158 lab=ps}
C {lab_pin.sym} 4600 1600 0 0 {name=l159 lab=vrep}
C {lab_pin.sym} 6160 1600 0 1 {name=l160 lab=vctrl}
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
N 120 640 120 670 {lab=ibias}
N 120 730 120 760 {lab=gn0}
N 120 760 120 790 {lab=gn0}
N 120 760 360 760 {lab=gn0}
N 360 760 360 900 {lab=gn0}
N 360 900 400 900 {lab=gn0}
N 120 850 120 1000 {lab=vss}
N 440 930 440 1000 {lab=vss}
N 440 600 440 870 {lab=ns}
N 760 640 760 670 {lab=ibias}
N 760 730 760 760 {lab=gn1}
N 760 760 760 790 {lab=gn1}
N 760 760 1000 760 {lab=gn1}
N 1000 760 1000 900 {lab=gn1}
N 1000 900 1040 900 {lab=gn1}
N 760 850 760 1000 {lab=vss}
N 1080 930 1080 1000 {lab=vss}
N 1080 600 1080 870 {lab=ns}
N 1400 640 1400 670 {lab=ibias}
N 1400 730 1400 760 {lab=gn2}
N 1400 760 1400 790 {lab=gn2}
N 1400 760 1640 760 {lab=gn2}
N 1640 760 1640 900 {lab=gn2}
N 1640 900 1680 900 {lab=gn2}
N 1400 850 1400 1000 {lab=vss}
N 1720 930 1720 1000 {lab=vss}
N 1720 600 1720 870 {lab=ns}
N 2040 640 2040 670 {lab=ibias}
N 2040 730 2040 760 {lab=gn3}
N 2040 760 2040 790 {lab=gn3}
N 2040 760 2280 760 {lab=gn3}
N 2280 760 2280 900 {lab=gn3}
N 2280 900 2320 900 {lab=gn3}
N 2040 850 2040 1000 {lab=vss}
N 2360 930 2360 1000 {lab=vss}
N 2360 600 2360 870 {lab=ns}
N 2680 640 2680 670 {lab=ibias}
N 2680 730 2680 760 {lab=gn4}
N 2680 760 2680 790 {lab=gn4}
N 2680 760 2920 760 {lab=gn4}
N 2920 760 2920 900 {lab=gn4}
N 2920 900 2960 900 {lab=gn4}
N 2680 850 2680 1000 {lab=vss}
N 3000 930 3000 1000 {lab=vss}
N 3000 600 3000 870 {lab=ns}
N 3320 640 3320 670 {lab=ibias}
N 3320 730 3320 760 {lab=gn5}
N 3320 760 3320 790 {lab=gn5}
N 3320 760 3560 760 {lab=gn5}
N 3560 760 3560 900 {lab=gn5}
N 3560 900 3600 900 {lab=gn5}
N 3320 850 3320 1000 {lab=vss}
N 3640 930 3640 1000 {lab=vss}
N 3640 600 3640 870 {lab=ns}
N 40 640 120 640 {lab=ibias}
N 120 640 760 640 {lab=ibias}
N 760 640 1400 640 {lab=ibias}
N 1400 640 2040 640 {lab=ibias}
N 2040 640 2680 640 {lab=ibias}
N 2680 640 3320 640 {lab=ibias}
N 440 600 1080 600 {lab=ns}
N 1080 600 1720 600 {lab=ns}
N 1720 600 2360 600 {lab=ns}
N 2360 600 3000 600 {lab=ns}
N 3000 600 3640 600 {lab=ns}
N 3640 600 3760 600 {lab=ns}
N 0 1000 120 1000 {lab=vss}
N 120 1000 440 1000 {lab=vss}
N 440 1000 760 1000 {lab=vss}
N 760 1000 1080 1000 {lab=vss}
N 1080 1000 1400 1000 {lab=vss}
N 1400 1000 1720 1000 {lab=vss}
N 1720 1000 2040 1000 {lab=vss}
N 2040 1000 2360 1000 {lab=vss}
N 2360 1000 2680 1000 {lab=vss}
N 2680 1000 3000 1000 {lab=vss}
N 3000 1000 3320 1000 {lab=vss}
N 3320 1000 3640 1000 {lab=vss}
N 3640 1000 3840 1000 {lab=vss}
N 120 1530 120 1560 {lab=vbp}
N 120 1440 120 1470 {lab=gp0}
N 120 1410 120 1440 {lab=gp0}
N 120 1440 360 1440 {lab=gp0}
N 360 1300 360 1440 {lab=gp0}
N 360 1300 400 1300 {lab=gp0}
N 120 1200 120 1350 {lab=vdd}
N 440 1200 440 1270 {lab=vdd}
N 440 1330 440 1600 {lab=ps}
N 760 1530 760 1560 {lab=vbp}
N 760 1440 760 1470 {lab=gp1}
N 760 1410 760 1440 {lab=gp1}
N 760 1440 1000 1440 {lab=gp1}
N 1000 1300 1000 1440 {lab=gp1}
N 1000 1300 1040 1300 {lab=gp1}
N 760 1200 760 1350 {lab=vdd}
N 1080 1200 1080 1270 {lab=vdd}
N 1080 1330 1080 1600 {lab=ps}
N 1400 1530 1400 1560 {lab=vbp}
N 1400 1440 1400 1470 {lab=gp2}
N 1400 1410 1400 1440 {lab=gp2}
N 1400 1440 1640 1440 {lab=gp2}
N 1640 1300 1640 1440 {lab=gp2}
N 1640 1300 1680 1300 {lab=gp2}
N 1400 1200 1400 1350 {lab=vdd}
N 1720 1200 1720 1270 {lab=vdd}
N 1720 1330 1720 1600 {lab=ps}
N 2040 1530 2040 1560 {lab=vbp}
N 2040 1440 2040 1470 {lab=gp3}
N 2040 1410 2040 1440 {lab=gp3}
N 2040 1440 2280 1440 {lab=gp3}
N 2280 1300 2280 1440 {lab=gp3}
N 2280 1300 2320 1300 {lab=gp3}
N 2040 1200 2040 1350 {lab=vdd}
N 2360 1200 2360 1270 {lab=vdd}
N 2360 1330 2360 1600 {lab=ps}
N 2680 1530 2680 1560 {lab=vbp}
N 2680 1440 2680 1470 {lab=gp4}
N 2680 1410 2680 1440 {lab=gp4}
N 2680 1440 2920 1440 {lab=gp4}
N 2920 1300 2920 1440 {lab=gp4}
N 2920 1300 2960 1300 {lab=gp4}
N 2680 1200 2680 1350 {lab=vdd}
N 3000 1200 3000 1270 {lab=vdd}
N 3000 1330 3000 1600 {lab=ps}
N 3320 1530 3320 1560 {lab=vbp}
N 3320 1440 3320 1470 {lab=gp5}
N 3320 1410 3320 1440 {lab=gp5}
N 3320 1440 3560 1440 {lab=gp5}
N 3560 1300 3560 1440 {lab=gp5}
N 3560 1300 3600 1300 {lab=gp5}
N 3320 1200 3320 1350 {lab=vdd}
N 3640 1200 3640 1270 {lab=vdd}
N 3640 1330 3640 1600 {lab=ps}
N 40 1560 120 1560 {lab=vbp}
N 120 1560 760 1560 {lab=vbp}
N 760 1560 1400 1560 {lab=vbp}
N 1400 1560 2040 1560 {lab=vbp}
N 2040 1560 2680 1560 {lab=vbp}
N 2680 1560 3320 1560 {lab=vbp}
N 440 1600 1080 1600 {lab=ps}
N 1080 1600 1720 1600 {lab=ps}
N 1720 1600 2360 1600 {lab=ps}
N 2360 1600 3000 1600 {lab=ps}
N 3000 1600 3640 1600 {lab=ps}
N 3640 1600 3760 1600 {lab=ps}
N 0 1200 120 1200 {lab=vdd}
N 120 1200 440 1200 {lab=vdd}
N 440 1200 760 1200 {lab=vdd}
N 760 1200 1080 1200 {lab=vdd}
N 1080 1200 1400 1200 {lab=vdd}
N 1400 1200 1720 1200 {lab=vdd}
N 1720 1200 2040 1200 {lab=vdd}
N 2040 1200 2360 1200 {lab=vdd}
N 2360 1200 2680 1200 {lab=vdd}
N 2680 1200 3000 1200 {lab=vdd}
N 3000 1200 3320 1200 {lab=vdd}
N 3320 1200 3640 1200 {lab=vdd}
N 3640 1200 3840 1200 {lab=vdd}
N 160 1800 160 1830 {lab=vdd}
N 160 2010 160 2040 {lab=vss}
N 120 1860 120 1920 {lab=icp0}
N 120 1920 120 1980 {lab=icp0}
N 60 1920 120 1920 {lab=icp0}
N 160 1890 160 1920 {lab=icpb0}
N 160 1920 160 1950 {lab=icpb0}
N 160 1920 280 1920 {lab=icpb0}
N 600 1800 600 1830 {lab=vdd}
N 600 2010 600 2040 {lab=vss}
N 560 1860 560 1920 {lab=icp1}
N 560 1920 560 1980 {lab=icp1}
N 500 1920 560 1920 {lab=icp1}
N 600 1890 600 1920 {lab=icpb1}
N 600 1920 600 1950 {lab=icpb1}
N 600 1920 720 1920 {lab=icpb1}
N 1040 1800 1040 1830 {lab=vdd}
N 1040 2010 1040 2040 {lab=vss}
N 1000 1860 1000 1920 {lab=icp2}
N 1000 1920 1000 1980 {lab=icp2}
N 940 1920 1000 1920 {lab=icp2}
N 1040 1890 1040 1920 {lab=icpb2}
N 1040 1920 1040 1950 {lab=icpb2}
N 1040 1920 1160 1920 {lab=icpb2}
N 1480 1800 1480 1830 {lab=vdd}
N 1480 2010 1480 2040 {lab=vss}
N 1440 1860 1440 1920 {lab=icp3}
N 1440 1920 1440 1980 {lab=icp3}
N 1380 1920 1440 1920 {lab=icp3}
N 1480 1890 1480 1920 {lab=icpb3}
N 1480 1920 1480 1950 {lab=icpb3}
N 1480 1920 1600 1920 {lab=icpb3}
N 1920 1800 1920 1830 {lab=vdd}
N 1920 2010 1920 2040 {lab=vss}
N 1880 1860 1880 1920 {lab=icp4}
N 1880 1920 1880 1980 {lab=icp4}
N 1820 1920 1880 1920 {lab=icp4}
N 1920 1890 1920 1920 {lab=icpb4}
N 1920 1920 1920 1950 {lab=icpb4}
N 1920 1920 2040 1920 {lab=icpb4}
N 2360 1800 2360 1830 {lab=vdd}
N 2360 2010 2360 2040 {lab=vss}
N 2320 1860 2320 1920 {lab=icp5}
N 2320 1920 2320 1980 {lab=icp5}
N 2260 1920 2320 1920 {lab=icp5}
N 2360 1890 2360 1920 {lab=icpb5}
N 2360 1920 2360 1950 {lab=icpb5}
N 2360 1920 2480 1920 {lab=icpb5}
N 2800 1800 2800 1830 {lab=vdd}
N 2800 2010 2800 2040 {lab=vss}
N 2760 1860 2760 1920 {lab=cp_en}
N 2760 1920 2760 1980 {lab=cp_en}
N 2700 1920 2760 1920 {lab=cp_en}
N 2800 1890 2800 1920 {lab=cp_enb}
N 2800 1920 2800 1950 {lab=cp_enb}
N 2800 1920 2920 1920 {lab=cp_enb}
N 0 1800 160 1800 {lab=vdd}
N 160 1800 600 1800 {lab=vdd}
N 600 1800 1040 1800 {lab=vdd}
N 1040 1800 1480 1800 {lab=vdd}
N 1480 1800 1920 1800 {lab=vdd}
N 1920 1800 2360 1800 {lab=vdd}
N 2360 1800 2800 1800 {lab=vdd}
N 2800 1800 3080 1800 {lab=vdd}
N 0 2040 160 2040 {lab=vss}
N 160 2040 600 2040 {lab=vss}
N 600 2040 1040 2040 {lab=vss}
N 1040 2040 1480 2040 {lab=vss}
N 1480 2040 1920 2040 {lab=vss}
N 1920 2040 2360 2040 {lab=vss}
N 2360 2040 2800 2040 {lab=vss}
N 2800 2040 3080 2040 {lab=vss}
N 4620 0 4620 30 {lab=vdd}
N 4620 90 4620 150 {lab=g1}
N 4620 210 4620 240 {lab=upg}
N 4620 240 4620 270 {lab=upg}
N 4620 240 4980 240 {lab=upg}
N 4980 240 4980 270 {lab=upg}
N 4980 240 5100 240 {lab=upg}
N 4620 330 4620 420 {lab=vss}
N 4980 330 4980 420 {lab=vss}
N 4520 60 4580 60 {lab=upb}
N 5640 0 5640 30 {lab=vdd}
N 6000 0 6000 30 {lab=vdd}
N 5640 90 5640 120 {lab=upbg}
N 5640 120 5640 150 {lab=upbg}
N 6000 90 6000 120 {lab=upbg}
N 5640 120 6000 120 {lab=upbg}
N 6000 120 6120 120 {lab=upbg}
N 5640 210 5640 270 {lab=g2}
N 5640 330 5640 420 {lab=vss}
N 5540 60 5600 60 {lab=up}
N 6660 0 6660 30 {lab=vdd}
N 7020 0 7020 30 {lab=vdd}
N 6660 90 6660 120 {lab=dnbg}
N 6660 120 6660 150 {lab=dnbg}
N 7020 90 7020 120 {lab=dnbg}
N 6660 120 7020 120 {lab=dnbg}
N 7020 120 7140 120 {lab=dnbg}
N 6660 210 6660 270 {lab=g3}
N 6660 330 6660 420 {lab=vss}
N 6560 60 6620 60 {lab=dn}
N 7680 0 7680 30 {lab=vdd}
N 7680 90 7680 150 {lab=g4}
N 7680 210 7680 240 {lab=dng}
N 7680 240 7680 270 {lab=dng}
N 7680 240 8040 240 {lab=dng}
N 8040 240 8040 270 {lab=dng}
N 8040 240 8160 240 {lab=dng}
N 7680 330 7680 420 {lab=vss}
N 8040 330 8040 420 {lab=vss}
N 7580 60 7640 60 {lab=dnb}
N 4500 0 4620 0 {lab=vdd}
N 4620 0 5640 0 {lab=vdd}
N 5640 0 6000 0 {lab=vdd}
N 6000 0 6660 0 {lab=vdd}
N 6660 0 7020 0 {lab=vdd}
N 7020 0 7680 0 {lab=vdd}
N 7680 0 8580 0 {lab=vdd}
N 4500 420 4620 420 {lab=vss}
N 4620 420 4980 420 {lab=vss}
N 4980 420 5640 420 {lab=vss}
N 5640 420 6660 420 {lab=vss}
N 6660 420 7680 420 {lab=vss}
N 7680 420 8040 420 {lab=vss}
N 8040 420 8580 420 {lab=vss}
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
C {nfet.sym} 100 300 0 0 {name=N1 model=nmos_lvt nfin=128 l=640n}
C {nfet.sym} 560 300 0 0 {name=N3 model=nmos_lvt nfin=128 l=640n}
C {pfet.sym} 560 60 2 1 {name=N5 model=pmos_lvt nfin=128 l=640n}
C {nfet.sym} 420 900 0 0 {name=N10 model=nmos_lvt nfin=4 l=640n}
C {nfet.sym} 100 700 0 0 {name=N16 model=nmos_lvt nfin=1 l=20n}
C {nfet.sym} 100 820 0 0 {name=N22 model=nmos_lvt nfin=1 l=20n}
C {nfet.sym} 1060 900 0 0 {name=N11 model=nmos_lvt nfin=8 l=640n}
C {nfet.sym} 740 700 0 0 {name=N17 model=nmos_lvt nfin=1 l=20n}
C {nfet.sym} 740 820 0 0 {name=N23 model=nmos_lvt nfin=1 l=20n}
C {nfet.sym} 1700 900 0 0 {name=N12 model=nmos_lvt nfin=16 l=640n}
C {nfet.sym} 1380 700 0 0 {name=N18 model=nmos_lvt nfin=1 l=20n}
C {nfet.sym} 1380 820 0 0 {name=N24 model=nmos_lvt nfin=1 l=20n}
C {nfet.sym} 2340 900 0 0 {name=N13 model=nmos_lvt nfin=32 l=640n}
C {nfet.sym} 2020 700 0 0 {name=N19 model=nmos_lvt nfin=1 l=20n}
C {nfet.sym} 2020 820 0 0 {name=N25 model=nmos_lvt nfin=1 l=20n}
C {nfet.sym} 2980 900 0 0 {name=N14 model=nmos_lvt nfin=64 l=640n}
C {nfet.sym} 2660 700 0 0 {name=N20 model=nmos_lvt nfin=1 l=20n}
C {nfet.sym} 2660 820 0 0 {name=N26 model=nmos_lvt nfin=1 l=20n}
C {nfet.sym} 3620 900 0 0 {name=N15 model=nmos_lvt nfin=128 l=640n}
C {nfet.sym} 3300 700 0 0 {name=N21 model=nmos_lvt nfin=1 l=20n}
C {nfet.sym} 3300 820 0 0 {name=N27 model=nmos_lvt nfin=1 l=20n}
C {pfet.sym} 420 1300 2 1 {name=N30 model=pmos_lvt nfin=4 l=640n}
C {pfet.sym} 100 1500 2 1 {name=N36 model=pmos_lvt nfin=1 l=20n}
C {pfet.sym} 100 1380 2 1 {name=N42 model=pmos_lvt nfin=1 l=20n}
C {pfet.sym} 1060 1300 2 1 {name=N31 model=pmos_lvt nfin=8 l=640n}
C {pfet.sym} 740 1500 2 1 {name=N37 model=pmos_lvt nfin=1 l=20n}
C {pfet.sym} 740 1380 2 1 {name=N43 model=pmos_lvt nfin=1 l=20n}
C {pfet.sym} 1700 1300 2 1 {name=N32 model=pmos_lvt nfin=16 l=640n}
C {pfet.sym} 1380 1500 2 1 {name=N38 model=pmos_lvt nfin=1 l=20n}
C {pfet.sym} 1380 1380 2 1 {name=N44 model=pmos_lvt nfin=1 l=20n}
C {pfet.sym} 2340 1300 2 1 {name=N33 model=pmos_lvt nfin=32 l=640n}
C {pfet.sym} 2020 1500 2 1 {name=N39 model=pmos_lvt nfin=1 l=20n}
C {pfet.sym} 2020 1380 2 1 {name=N45 model=pmos_lvt nfin=1 l=20n}
C {pfet.sym} 2980 1300 2 1 {name=N34 model=pmos_lvt nfin=64 l=640n}
C {pfet.sym} 2660 1500 2 1 {name=N40 model=pmos_lvt nfin=1 l=20n}
C {pfet.sym} 2660 1380 2 1 {name=N46 model=pmos_lvt nfin=1 l=20n}
C {pfet.sym} 3620 1300 2 1 {name=N35 model=pmos_lvt nfin=128 l=640n}
C {pfet.sym} 3300 1500 2 1 {name=N41 model=pmos_lvt nfin=1 l=20n}
C {pfet.sym} 3300 1380 2 1 {name=N47 model=pmos_lvt nfin=1 l=20n}
C {pfet.sym} 140 1860 2 1 {name=N52 model=pmos_lvt nfin=1 l=20n}
C {nfet.sym} 140 1980 0 0 {name=N53 model=nmos_lvt nfin=1 l=20n}
C {pfet.sym} 580 1860 2 1 {name=N54 model=pmos_lvt nfin=1 l=20n}
C {nfet.sym} 580 1980 0 0 {name=N55 model=nmos_lvt nfin=1 l=20n}
C {pfet.sym} 1020 1860 2 1 {name=N56 model=pmos_lvt nfin=1 l=20n}
C {nfet.sym} 1020 1980 0 0 {name=N57 model=nmos_lvt nfin=1 l=20n}
C {pfet.sym} 1460 1860 2 1 {name=N58 model=pmos_lvt nfin=1 l=20n}
C {nfet.sym} 1460 1980 0 0 {name=N59 model=nmos_lvt nfin=1 l=20n}
C {pfet.sym} 1900 1860 2 1 {name=N60 model=pmos_lvt nfin=1 l=20n}
C {nfet.sym} 1900 1980 0 0 {name=N61 model=nmos_lvt nfin=1 l=20n}
C {pfet.sym} 2340 1860 2 1 {name=N62 model=pmos_lvt nfin=1 l=20n}
C {nfet.sym} 2340 1980 0 0 {name=N63 model=nmos_lvt nfin=1 l=20n}
C {pfet.sym} 2780 1860 2 1 {name=N94 model=pmos_lvt nfin=1 l=20n}
C {nfet.sym} 2780 1980 0 0 {name=N95 model=nmos_lvt nfin=1 l=20n}
C {pfet.sym} 4600 60 2 1 {name=N64 model=pmos_lvt nfin=4 l=20n}
C {pfet.sym} 4600 180 2 1 {name=N65 model=pmos_lvt nfin=4 l=20n}
C {nfet.sym} 4600 300 0 0 {name=N66 model=nmos_lvt nfin=2 l=20n}
C {nfet.sym} 4960 300 0 0 {name=N67 model=nmos_lvt nfin=2 l=20n}
C {pfet.sym} 5620 60 2 1 {name=N68 model=pmos_lvt nfin=2 l=20n}
C {pfet.sym} 5980 60 2 1 {name=N69 model=pmos_lvt nfin=2 l=20n}
C {nfet.sym} 5620 180 0 0 {name=N76 model=nmos_lvt nfin=4 l=20n}
C {nfet.sym} 5620 300 0 0 {name=N77 model=nmos_lvt nfin=4 l=20n}
C {pfet.sym} 6640 60 2 1 {name=N86 model=pmos_lvt nfin=2 l=20n}
C {pfet.sym} 7000 60 2 1 {name=N87 model=pmos_lvt nfin=2 l=20n}
C {nfet.sym} 6640 180 0 0 {name=N88 model=nmos_lvt nfin=4 l=20n}
C {nfet.sym} 6640 300 0 0 {name=N89 model=nmos_lvt nfin=4 l=20n}
C {pfet.sym} 7660 60 2 1 {name=N90 model=pmos_lvt nfin=4 l=20n}
C {pfet.sym} 7660 180 2 1 {name=N91 model=pmos_lvt nfin=4 l=20n}
C {nfet.sym} 7660 300 0 0 {name=N92 model=nmos_lvt nfin=2 l=20n}
C {nfet.sym} 8020 300 0 0 {name=N93 model=nmos_lvt nfin=2 l=20n}
C {nfet.sym} 5180 920 0 0 {name=N70 model=nmos_slvt nfin=8 l=20n}
C {nfet.sym} 4700 920 0 0 {name=N72 model=nmos_slvt nfin=8 l=20n}
C {nfet.sym} 5660 920 0 0 {name=N75 model=nmos_slvt nfin=4 l=20n}
C {pfet.sym} 5180 1520 2 1 {name=N80 model=pmos_slvt nfin=12 l=20n}
C {pfet.sym} 4700 1520 2 1 {name=N82 model=pmos_slvt nfin=12 l=20n}
C {pfet.sym} 5660 1520 2 1 {name=N85 model=pmos_slvt nfin=6 l=20n}
C {ipin.sym} 5540 60 0 0 {name=p1 lab=up}
C {ipin.sym} 4520 60 0 0 {name=p2 lab=upb}
C {ipin.sym} 6560 60 0 0 {name=p3 lab=dn}
C {ipin.sym} 7580 60 0 0 {name=p4 lab=dnb}
C {ipin.sym} 2700 1920 0 0 {name=p5 lab=cp_en}
C {ipin.sym} 2260 1920 0 0 {name=p6 lab=icp5}
C {ipin.sym} 1820 1920 0 0 {name=p7 lab=icp4}
C {ipin.sym} 1380 1920 0 0 {name=p8 lab=icp3}
C {ipin.sym} 940 1920 0 0 {name=p9 lab=icp2}
C {ipin.sym} 500 1920 0 0 {name=p10 lab=icp1}
C {ipin.sym} 60 1920 0 0 {name=p11 lab=icp0}
C {ipin.sym} -100 200 0 0 {name=p12 lab=ibias}
C {iopin.sym} 6160 840 0 0 {name=p13 lab=vctrl}
C {iopin.sym} 4600 840 2 0 {name=p14 lab=vrep}
C {iopin.sym} -100 0 2 0 {name=p15 lab=vdd}
C {iopin.sym} -100 420 2 0 {name=p16 lab=vss}
