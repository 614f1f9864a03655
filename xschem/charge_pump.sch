v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {charge_pump.sch   Current-steering charge pump, 6-bit current code} 0 -260 0 0 0.4 0.4 {}
T {reference mirrors} 0 -100 0 0 0.25 0.25 {}
C {nfet.sym} 100 0 0 0 {name=N1 model=nmos_lvt nfin=128 l=640n}
T {128 fins take 20 uA; 640n: low gm/Id for matching} 160 -40 0 0 0.15 0.15 {}
C {lab_pin.sym} 120 -30 0 0 {name=l1 lab=ibias}
C {lab_pin.sym} 80 0 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 120 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 120 0 0 0 {name=l4 lab=vss}
C {nfet.sym} 500 0 0 0 {name=N3 model=nmos_lvt nfin=128 l=640n}
T {copies 20 uA into the PMOS reference} 560 -40 0 0 0.15 0.15 {}
C {lab_pin.sym} 520 -30 0 0 {name=l5 lab=vbp}
C {lab_pin.sym} 480 0 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 520 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 520 0 0 0 {name=l8 lab=vss}
C {pfet.sym} 900 0 0 0 {name=N5 model=pmos_lvt nfin=128 l=640n}
T {PMOS reference, 4 fins a unit} 960 -40 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 -30 0 0 {name=l9 lab=vbp}
C {lab_pin.sym} 880 0 0 0 {name=l10 lab=vbp}
C {lab_pin.sym} 920 30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 920 0 0 0 {name=l12 lab=vdd}
T {sink legs, icp code} 0 500 0 0 0.25 0.25 {}
C {nfet.sym} 100 600 0 0 {name=N10 model=nmos_lvt nfin=4 l=640n}
T {4 fins: 0.625 uA} 160 560 0 0 0.15 0.15 {}
C {lab_pin.sym} 120 570 0 0 {name=l13 lab=ns}
C {lab_pin.sym} 80 600 0 0 {name=l14 lab=gn0}
C {lab_pin.sym} 120 630 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 120 600 0 0 {name=l16 lab=vss}
C {nfet.sym} 500 600 0 0 {name=N16 model=nmos_lvt nfin=1 l=20n}
T {gate switch, no current} 560 560 0 0 0.15 0.15 {}
C {lab_pin.sym} 520 570 0 0 {name=l17 lab=ibias}
C {lab_pin.sym} 480 600 0 0 {name=l18 lab=icp0}
C {lab_pin.sym} 520 630 0 0 {name=l19 lab=gn0}
C {lab_pin.sym} 520 600 0 0 {name=l20 lab=vss}
C {nfet.sym} 900 600 0 0 {name=N22 model=nmos_lvt nfin=1 l=20n}
T {holds the unused leg off} 960 560 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 570 0 0 {name=l21 lab=gn0}
C {lab_pin.sym} 880 600 0 0 {name=l22 lab=icpb0}
C {lab_pin.sym} 920 630 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 920 600 0 0 {name=l24 lab=vss}
C {nfet.sym} 1300 600 0 0 {name=N11 model=nmos_lvt nfin=8 l=640n}
T {8 fins: 1.25 uA} 1360 560 0 0 0.15 0.15 {}
C {lab_pin.sym} 1320 570 0 0 {name=l25 lab=ns}
C {lab_pin.sym} 1280 600 0 0 {name=l26 lab=gn1}
C {lab_pin.sym} 1320 630 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 1320 600 0 0 {name=l28 lab=vss}
C {nfet.sym} 100 800 0 0 {name=N17 model=nmos_lvt nfin=1 l=20n}
T {gate switch, no current} 160 760 0 0 0.15 0.15 {}
C {lab_pin.sym} 120 770 0 0 {name=l29 lab=ibias}
C {lab_pin.sym} 80 800 0 0 {name=l30 lab=icp1}
C {lab_pin.sym} 120 830 0 0 {name=l31 lab=gn1}
C {lab_pin.sym} 120 800 0 0 {name=l32 lab=vss}
C {nfet.sym} 500 800 0 0 {name=N23 model=nmos_lvt nfin=1 l=20n}
T {holds the unused leg off} 560 760 0 0 0.15 0.15 {}
C {lab_pin.sym} 520 770 0 0 {name=l33 lab=gn1}
C {lab_pin.sym} 480 800 0 0 {name=l34 lab=icpb1}
C {lab_pin.sym} 520 830 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 520 800 0 0 {name=l36 lab=vss}
C {nfet.sym} 900 800 0 0 {name=N12 model=nmos_lvt nfin=16 l=640n}
T {16 fins: 2.5 uA} 960 760 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 770 0 0 {name=l37 lab=ns}
C {lab_pin.sym} 880 800 0 0 {name=l38 lab=gn2}
C {lab_pin.sym} 920 830 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 920 800 0 0 {name=l40 lab=vss}
C {nfet.sym} 1300 800 0 0 {name=N18 model=nmos_lvt nfin=1 l=20n}
T {gate switch, no current} 1360 760 0 0 0.15 0.15 {}
C {lab_pin.sym} 1320 770 0 0 {name=l41 lab=ibias}
C {lab_pin.sym} 1280 800 0 0 {name=l42 lab=icp2}
C {lab_pin.sym} 1320 830 0 0 {name=l43 lab=gn2}
C {lab_pin.sym} 1320 800 0 0 {name=l44 lab=vss}
C {nfet.sym} 100 1000 0 0 {name=N24 model=nmos_lvt nfin=1 l=20n}
T {holds the unused leg off} 160 960 0 0 0.15 0.15 {}
C {lab_pin.sym} 120 970 0 0 {name=l45 lab=gn2}
C {lab_pin.sym} 80 1000 0 0 {name=l46 lab=icpb2}
C {lab_pin.sym} 120 1030 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 120 1000 0 0 {name=l48 lab=vss}
C {nfet.sym} 500 1000 0 0 {name=N13 model=nmos_lvt nfin=32 l=640n}
T {32 fins: 5 uA} 560 960 0 0 0.15 0.15 {}
C {lab_pin.sym} 520 970 0 0 {name=l49 lab=ns}
C {lab_pin.sym} 480 1000 0 0 {name=l50 lab=gn3}
C {lab_pin.sym} 520 1030 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 520 1000 0 0 {name=l52 lab=vss}
C {nfet.sym} 900 1000 0 0 {name=N19 model=nmos_lvt nfin=1 l=20n}
T {gate switch, no current} 960 960 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 970 0 0 {name=l53 lab=ibias}
C {lab_pin.sym} 880 1000 0 0 {name=l54 lab=icp3}
C {lab_pin.sym} 920 1030 0 0 {name=l55 lab=gn3}
C {lab_pin.sym} 920 1000 0 0 {name=l56 lab=vss}
C {nfet.sym} 1300 1000 0 0 {name=N25 model=nmos_lvt nfin=1 l=20n}
T {holds the unused leg off} 1360 960 0 0 0.15 0.15 {}
C {lab_pin.sym} 1320 970 0 0 {name=l57 lab=gn3}
C {lab_pin.sym} 1280 1000 0 0 {name=l58 lab=icpb3}
C {lab_pin.sym} 1320 1030 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 1320 1000 0 0 {name=l60 lab=vss}
C {nfet.sym} 100 1200 0 0 {name=N14 model=nmos_lvt nfin=64 l=640n}
T {64 fins: 10 uA} 160 1160 0 0 0.15 0.15 {}
C {lab_pin.sym} 120 1170 0 0 {name=l61 lab=ns}
C {lab_pin.sym} 80 1200 0 0 {name=l62 lab=gn4}
C {lab_pin.sym} 120 1230 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 120 1200 0 0 {name=l64 lab=vss}
C {nfet.sym} 500 1200 0 0 {name=N20 model=nmos_lvt nfin=1 l=20n}
T {gate switch, no current} 560 1160 0 0 0.15 0.15 {}
C {lab_pin.sym} 520 1170 0 0 {name=l65 lab=ibias}
C {lab_pin.sym} 480 1200 0 0 {name=l66 lab=icp4}
C {lab_pin.sym} 520 1230 0 0 {name=l67 lab=gn4}
C {lab_pin.sym} 520 1200 0 0 {name=l68 lab=vss}
C {nfet.sym} 900 1200 0 0 {name=N26 model=nmos_lvt nfin=1 l=20n}
T {holds the unused leg off} 960 1160 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 1170 0 0 {name=l69 lab=gn4}
C {lab_pin.sym} 880 1200 0 0 {name=l70 lab=icpb4}
C {lab_pin.sym} 920 1230 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 920 1200 0 0 {name=l72 lab=vss}
C {nfet.sym} 1300 1200 0 0 {name=N15 model=nmos_lvt nfin=128 l=640n}
T {128 fins: 20 uA} 1360 1160 0 0 0.15 0.15 {}
C {lab_pin.sym} 1320 1170 0 0 {name=l73 lab=ns}
C {lab_pin.sym} 1280 1200 0 0 {name=l74 lab=gn5}
C {lab_pin.sym} 1320 1230 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 1320 1200 0 0 {name=l76 lab=vss}
C {nfet.sym} 100 1400 0 0 {name=N21 model=nmos_lvt nfin=1 l=20n}
T {gate switch, no current} 160 1360 0 0 0.15 0.15 {}
C {lab_pin.sym} 120 1370 0 0 {name=l77 lab=ibias}
C {lab_pin.sym} 80 1400 0 0 {name=l78 lab=icp5}
C {lab_pin.sym} 120 1430 0 0 {name=l79 lab=gn5}
C {lab_pin.sym} 120 1400 0 0 {name=l80 lab=vss}
C {nfet.sym} 500 1400 0 0 {name=N27 model=nmos_lvt nfin=1 l=20n}
T {holds the unused leg off} 560 1360 0 0 0.15 0.15 {}
C {lab_pin.sym} 520 1370 0 0 {name=l81 lab=gn5}
C {lab_pin.sym} 480 1400 0 0 {name=l82 lab=icpb5}
C {lab_pin.sym} 520 1430 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 520 1400 0 0 {name=l84 lab=vss}
T {source legs, icp code} 0 1700 0 0 0.25 0.25 {}
C {pfet.sym} 100 1800 0 0 {name=N30 model=pmos_lvt nfin=4 l=640n}
T {4 fins: 0.625 uA} 160 1760 0 0 0.15 0.15 {}
C {lab_pin.sym} 120 1770 0 0 {name=l85 lab=ps}
C {lab_pin.sym} 80 1800 0 0 {name=l86 lab=gp0}
C {lab_pin.sym} 120 1830 0 0 {name=l87 lab=vdd}
C {lab_pin.sym} 120 1800 0 0 {name=l88 lab=vdd}
C {pfet.sym} 500 1800 0 0 {name=N36 model=pmos_lvt nfin=1 l=20n}
T {gate switch, no current} 560 1760 0 0 0.15 0.15 {}
C {lab_pin.sym} 520 1770 0 0 {name=l89 lab=vbp}
C {lab_pin.sym} 480 1800 0 0 {name=l90 lab=icpb0}
C {lab_pin.sym} 520 1830 0 0 {name=l91 lab=gp0}
C {lab_pin.sym} 520 1800 0 0 {name=l92 lab=vdd}
C {pfet.sym} 900 1800 0 0 {name=N42 model=pmos_lvt nfin=1 l=20n}
T {holds the unused leg off} 960 1760 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 1770 0 0 {name=l93 lab=gp0}
C {lab_pin.sym} 880 1800 0 0 {name=l94 lab=icp0}
C {lab_pin.sym} 920 1830 0 0 {name=l95 lab=vdd}
C {lab_pin.sym} 920 1800 0 0 {name=l96 lab=vdd}
C {pfet.sym} 1300 1800 0 0 {name=N31 model=pmos_lvt nfin=8 l=640n}
T {8 fins: 1.25 uA} 1360 1760 0 0 0.15 0.15 {}
C {lab_pin.sym} 1320 1770 0 0 {name=l97 lab=ps}
C {lab_pin.sym} 1280 1800 0 0 {name=l98 lab=gp1}
C {lab_pin.sym} 1320 1830 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 1320 1800 0 0 {name=l100 lab=vdd}
C {pfet.sym} 100 2000 0 0 {name=N37 model=pmos_lvt nfin=1 l=20n}
T {gate switch, no current} 160 1960 0 0 0.15 0.15 {}
C {lab_pin.sym} 120 1970 0 0 {name=l101 lab=vbp}
C {lab_pin.sym} 80 2000 0 0 {name=l102 lab=icpb1}
C {lab_pin.sym} 120 2030 0 0 {name=l103 lab=gp1}
C {lab_pin.sym} 120 2000 0 0 {name=l104 lab=vdd}
C {pfet.sym} 500 2000 0 0 {name=N43 model=pmos_lvt nfin=1 l=20n}
T {holds the unused leg off} 560 1960 0 0 0.15 0.15 {}
C {lab_pin.sym} 520 1970 0 0 {name=l105 lab=gp1}
C {lab_pin.sym} 480 2000 0 0 {name=l106 lab=icp1}
C {lab_pin.sym} 520 2030 0 0 {name=l107 lab=vdd}
C {lab_pin.sym} 520 2000 0 0 {name=l108 lab=vdd}
C {pfet.sym} 900 2000 0 0 {name=N32 model=pmos_lvt nfin=16 l=640n}
T {16 fins: 2.5 uA} 960 1960 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 1970 0 0 {name=l109 lab=ps}
C {lab_pin.sym} 880 2000 0 0 {name=l110 lab=gp2}
C {lab_pin.sym} 920 2030 0 0 {name=l111 lab=vdd}
C {lab_pin.sym} 920 2000 0 0 {name=l112 lab=vdd}
C {pfet.sym} 1300 2000 0 0 {name=N38 model=pmos_lvt nfin=1 l=20n}
T {gate switch, no current} 1360 1960 0 0 0.15 0.15 {}
C {lab_pin.sym} 1320 1970 0 0 {name=l113 lab=vbp}
C {lab_pin.sym} 1280 2000 0 0 {name=l114 lab=icpb2}
C {lab_pin.sym} 1320 2030 0 0 {name=l115 lab=gp2}
C {lab_pin.sym} 1320 2000 0 0 {name=l116 lab=vdd}
C {pfet.sym} 100 2200 0 0 {name=N44 model=pmos_lvt nfin=1 l=20n}
T {holds the unused leg off} 160 2160 0 0 0.15 0.15 {}
C {lab_pin.sym} 120 2170 0 0 {name=l117 lab=gp2}
C {lab_pin.sym} 80 2200 0 0 {name=l118 lab=icp2}
C {lab_pin.sym} 120 2230 0 0 {name=l119 lab=vdd}
C {lab_pin.sym} 120 2200 0 0 {name=l120 lab=vdd}
C {pfet.sym} 500 2200 0 0 {name=N33 model=pmos_lvt nfin=32 l=640n}
T {32 fins: 5 uA} 560 2160 0 0 0.15 0.15 {}
C {lab_pin.sym} 520 2170 0 0 {name=l121 lab=ps}
C {lab_pin.sym} 480 2200 0 0 {name=l122 lab=gp3}
C {lab_pin.sym} 520 2230 0 0 {name=l123 lab=vdd}
C {lab_pin.sym} 520 2200 0 0 {name=l124 lab=vdd}
C {pfet.sym} 900 2200 0 0 {name=N39 model=pmos_lvt nfin=1 l=20n}
T {gate switch, no current} 960 2160 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 2170 0 0 {name=l125 lab=vbp}
C {lab_pin.sym} 880 2200 0 0 {name=l126 lab=icpb3}
C {lab_pin.sym} 920 2230 0 0 {name=l127 lab=gp3}
C {lab_pin.sym} 920 2200 0 0 {name=l128 lab=vdd}
C {pfet.sym} 1300 2200 0 0 {name=N45 model=pmos_lvt nfin=1 l=20n}
T {holds the unused leg off} 1360 2160 0 0 0.15 0.15 {}
C {lab_pin.sym} 1320 2170 0 0 {name=l129 lab=gp3}
C {lab_pin.sym} 1280 2200 0 0 {name=l130 lab=icp3}
C {lab_pin.sym} 1320 2230 0 0 {name=l131 lab=vdd}
C {lab_pin.sym} 1320 2200 0 0 {name=l132 lab=vdd}
C {pfet.sym} 100 2400 0 0 {name=N34 model=pmos_lvt nfin=64 l=640n}
T {64 fins: 10 uA} 160 2360 0 0 0.15 0.15 {}
C {lab_pin.sym} 120 2370 0 0 {name=l133 lab=ps}
C {lab_pin.sym} 80 2400 0 0 {name=l134 lab=gp4}
C {lab_pin.sym} 120 2430 0 0 {name=l135 lab=vdd}
C {lab_pin.sym} 120 2400 0 0 {name=l136 lab=vdd}
C {pfet.sym} 500 2400 0 0 {name=N40 model=pmos_lvt nfin=1 l=20n}
T {gate switch, no current} 560 2360 0 0 0.15 0.15 {}
C {lab_pin.sym} 520 2370 0 0 {name=l137 lab=vbp}
C {lab_pin.sym} 480 2400 0 0 {name=l138 lab=icpb4}
C {lab_pin.sym} 520 2430 0 0 {name=l139 lab=gp4}
C {lab_pin.sym} 520 2400 0 0 {name=l140 lab=vdd}
C {pfet.sym} 900 2400 0 0 {name=N46 model=pmos_lvt nfin=1 l=20n}
T {holds the unused leg off} 960 2360 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 2370 0 0 {name=l141 lab=gp4}
C {lab_pin.sym} 880 2400 0 0 {name=l142 lab=icp4}
C {lab_pin.sym} 920 2430 0 0 {name=l143 lab=vdd}
C {lab_pin.sym} 920 2400 0 0 {name=l144 lab=vdd}
C {pfet.sym} 1300 2400 0 0 {name=N35 model=pmos_lvt nfin=128 l=640n}
T {128 fins: 20 uA} 1360 2360 0 0 0.15 0.15 {}
C {lab_pin.sym} 1320 2370 0 0 {name=l145 lab=ps}
C {lab_pin.sym} 1280 2400 0 0 {name=l146 lab=gp5}
C {lab_pin.sym} 1320 2430 0 0 {name=l147 lab=vdd}
C {lab_pin.sym} 1320 2400 0 0 {name=l148 lab=vdd}
C {pfet.sym} 100 2600 0 0 {name=N41 model=pmos_lvt nfin=1 l=20n}
T {gate switch, no current} 160 2560 0 0 0.15 0.15 {}
C {lab_pin.sym} 120 2570 0 0 {name=l149 lab=vbp}
C {lab_pin.sym} 80 2600 0 0 {name=l150 lab=icpb5}
C {lab_pin.sym} 120 2630 0 0 {name=l151 lab=gp5}
C {lab_pin.sym} 120 2600 0 0 {name=l152 lab=vdd}
C {pfet.sym} 500 2600 0 0 {name=N47 model=pmos_lvt nfin=1 l=20n}
T {holds the unused leg off} 560 2560 0 0 0.15 0.15 {}
C {lab_pin.sym} 520 2570 0 0 {name=l153 lab=gp5}
C {lab_pin.sym} 480 2600 0 0 {name=l154 lab=icp5}
C {lab_pin.sym} 520 2630 0 0 {name=l155 lab=vdd}
C {lab_pin.sym} 520 2600 0 0 {name=l156 lab=vdd}
T {code and enable inverters} 0 2900 0 0 0.25 0.25 {}
C {pfet.sym} 100 3000 0 0 {name=N52 model=pmos_lvt nfin=1 l=20n}
T {static, minimum size} 160 2960 0 0 0.15 0.15 {}
C {lab_pin.sym} 120 2970 0 0 {name=l157 lab=icpb0}
C {lab_pin.sym} 80 3000 0 0 {name=l158 lab=icp0}
C {lab_pin.sym} 120 3030 0 0 {name=l159 lab=vdd}
C {lab_pin.sym} 120 3000 0 0 {name=l160 lab=vdd}
C {nfet.sym} 500 3000 0 0 {name=N53 model=nmos_lvt nfin=1 l=20n}
T {static, minimum size} 560 2960 0 0 0.15 0.15 {}
C {lab_pin.sym} 520 2970 0 0 {name=l161 lab=icpb0}
C {lab_pin.sym} 480 3000 0 0 {name=l162 lab=icp0}
C {lab_pin.sym} 520 3030 0 0 {name=l163 lab=vss}
C {lab_pin.sym} 520 3000 0 0 {name=l164 lab=vss}
C {pfet.sym} 900 3000 0 0 {name=N54 model=pmos_lvt nfin=1 l=20n}
T {static, minimum size} 960 2960 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 2970 0 0 {name=l165 lab=icpb1}
C {lab_pin.sym} 880 3000 0 0 {name=l166 lab=icp1}
C {lab_pin.sym} 920 3030 0 0 {name=l167 lab=vdd}
C {lab_pin.sym} 920 3000 0 0 {name=l168 lab=vdd}
C {nfet.sym} 1300 3000 0 0 {name=N55 model=nmos_lvt nfin=1 l=20n}
T {static, minimum size} 1360 2960 0 0 0.15 0.15 {}
C {lab_pin.sym} 1320 2970 0 0 {name=l169 lab=icpb1}
C {lab_pin.sym} 1280 3000 0 0 {name=l170 lab=icp1}
C {lab_pin.sym} 1320 3030 0 0 {name=l171 lab=vss}
C {lab_pin.sym} 1320 3000 0 0 {name=l172 lab=vss}
C {pfet.sym} 100 3200 0 0 {name=N56 model=pmos_lvt nfin=1 l=20n}
T {static, minimum size} 160 3160 0 0 0.15 0.15 {}
C {lab_pin.sym} 120 3170 0 0 {name=l173 lab=icpb2}
C {lab_pin.sym} 80 3200 0 0 {name=l174 lab=icp2}
C {lab_pin.sym} 120 3230 0 0 {name=l175 lab=vdd}
C {lab_pin.sym} 120 3200 0 0 {name=l176 lab=vdd}
C {nfet.sym} 500 3200 0 0 {name=N57 model=nmos_lvt nfin=1 l=20n}
T {static, minimum size} 560 3160 0 0 0.15 0.15 {}
C {lab_pin.sym} 520 3170 0 0 {name=l177 lab=icpb2}
C {lab_pin.sym} 480 3200 0 0 {name=l178 lab=icp2}
C {lab_pin.sym} 520 3230 0 0 {name=l179 lab=vss}
C {lab_pin.sym} 520 3200 0 0 {name=l180 lab=vss}
C {pfet.sym} 900 3200 0 0 {name=N58 model=pmos_lvt nfin=1 l=20n}
T {static, minimum size} 960 3160 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 3170 0 0 {name=l181 lab=icpb3}
C {lab_pin.sym} 880 3200 0 0 {name=l182 lab=icp3}
C {lab_pin.sym} 920 3230 0 0 {name=l183 lab=vdd}
C {lab_pin.sym} 920 3200 0 0 {name=l184 lab=vdd}
C {nfet.sym} 1300 3200 0 0 {name=N59 model=nmos_lvt nfin=1 l=20n}
T {static, minimum size} 1360 3160 0 0 0.15 0.15 {}
C {lab_pin.sym} 1320 3170 0 0 {name=l185 lab=icpb3}
C {lab_pin.sym} 1280 3200 0 0 {name=l186 lab=icp3}
C {lab_pin.sym} 1320 3230 0 0 {name=l187 lab=vss}
C {lab_pin.sym} 1320 3200 0 0 {name=l188 lab=vss}
C {pfet.sym} 100 3400 0 0 {name=N60 model=pmos_lvt nfin=1 l=20n}
T {static, minimum size} 160 3360 0 0 0.15 0.15 {}
C {lab_pin.sym} 120 3370 0 0 {name=l189 lab=icpb4}
C {lab_pin.sym} 80 3400 0 0 {name=l190 lab=icp4}
C {lab_pin.sym} 120 3430 0 0 {name=l191 lab=vdd}
C {lab_pin.sym} 120 3400 0 0 {name=l192 lab=vdd}
C {nfet.sym} 500 3400 0 0 {name=N61 model=nmos_lvt nfin=1 l=20n}
T {static, minimum size} 560 3360 0 0 0.15 0.15 {}
C {lab_pin.sym} 520 3370 0 0 {name=l193 lab=icpb4}
C {lab_pin.sym} 480 3400 0 0 {name=l194 lab=icp4}
C {lab_pin.sym} 520 3430 0 0 {name=l195 lab=vss}
C {lab_pin.sym} 520 3400 0 0 {name=l196 lab=vss}
C {pfet.sym} 900 3400 0 0 {name=N62 model=pmos_lvt nfin=1 l=20n}
T {static, minimum size} 960 3360 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 3370 0 0 {name=l197 lab=icpb5}
C {lab_pin.sym} 880 3400 0 0 {name=l198 lab=icp5}
C {lab_pin.sym} 920 3430 0 0 {name=l199 lab=vdd}
C {lab_pin.sym} 920 3400 0 0 {name=l200 lab=vdd}
C {nfet.sym} 1300 3400 0 0 {name=N63 model=nmos_lvt nfin=1 l=20n}
T {static, minimum size} 1360 3360 0 0 0.15 0.15 {}
C {lab_pin.sym} 1320 3370 0 0 {name=l201 lab=icpb5}
C {lab_pin.sym} 1280 3400 0 0 {name=l202 lab=icp5}
C {lab_pin.sym} 1320 3430 0 0 {name=l203 lab=vss}
C {lab_pin.sym} 1320 3400 0 0 {name=l204 lab=vss}
C {pfet.sym} 100 3600 0 0 {name=N94 model=pmos_lvt nfin=1 l=20n}
T {static, minimum size} 160 3560 0 0 0.15 0.15 {}
C {lab_pin.sym} 120 3570 0 0 {name=l205 lab=cp_enb}
C {lab_pin.sym} 80 3600 0 0 {name=l206 lab=cp_en}
C {lab_pin.sym} 120 3630 0 0 {name=l207 lab=vdd}
C {lab_pin.sym} 120 3600 0 0 {name=l208 lab=vdd}
C {nfet.sym} 500 3600 0 0 {name=N95 model=nmos_lvt nfin=1 l=20n}
T {static, minimum size} 560 3560 0 0 0.15 0.15 {}
C {lab_pin.sym} 520 3570 0 0 {name=l209 lab=cp_enb}
C {lab_pin.sym} 480 3600 0 0 {name=l210 lab=cp_en}
C {lab_pin.sym} 520 3630 0 0 {name=l211 lab=vss}
C {lab_pin.sym} 520 3600 0 0 {name=l212 lab=vss}
T {switch drivers gated by cp_en} 2000 -100 0 0 0.25 0.25 {}
C {pfet.sym} 2100 0 0 0 {name=N64 model=pmos_lvt nfin=4 l=20n}
T {NOR stack, twice the NMOS} 2160 -40 0 0 0.15 0.15 {}
C {lab_pin.sym} 2120 -30 0 0 {name=l213 lab=g1}
C {lab_pin.sym} 2080 0 0 0 {name=l214 lab=upb}
C {lab_pin.sym} 2120 30 0 0 {name=l215 lab=vdd}
C {lab_pin.sym} 2120 0 0 0 {name=l216 lab=vdd}
C {pfet.sym} 2500 0 0 0 {name=N65 model=pmos_lvt nfin=4 l=20n}
T {NOR stack, twice the NMOS} 2560 -40 0 0 0.15 0.15 {}
C {lab_pin.sym} 2520 -30 0 0 {name=l217 lab=upg}
C {lab_pin.sym} 2480 0 0 0 {name=l218 lab=cp_enb}
C {lab_pin.sym} 2520 30 0 0 {name=l219 lab=g1}
C {lab_pin.sym} 2520 0 0 0 {name=l220 lab=vdd}
C {nfet.sym} 2900 0 0 0 {name=N66 model=nmos_lvt nfin=2 l=20n}
T {NOR pull-down} 2960 -40 0 0 0.15 0.15 {}
C {lab_pin.sym} 2920 -30 0 0 {name=l221 lab=upg}
C {lab_pin.sym} 2880 0 0 0 {name=l222 lab=upb}
C {lab_pin.sym} 2920 30 0 0 {name=l223 lab=vss}
C {lab_pin.sym} 2920 0 0 0 {name=l224 lab=vss}
C {nfet.sym} 3300 0 0 0 {name=N67 model=nmos_lvt nfin=2 l=20n}
T {NOR pull-down} 3360 -40 0 0 0.15 0.15 {}
C {lab_pin.sym} 3320 -30 0 0 {name=l225 lab=upg}
C {lab_pin.sym} 3280 0 0 0 {name=l226 lab=cp_enb}
C {lab_pin.sym} 3320 30 0 0 {name=l227 lab=vss}
C {lab_pin.sym} 3320 0 0 0 {name=l228 lab=vss}
C {pfet.sym} 2100 200 0 0 {name=N68 model=pmos_lvt nfin=2 l=20n}
T {NAND pull-up} 2160 160 0 0 0.15 0.15 {}
C {lab_pin.sym} 2120 170 0 0 {name=l229 lab=upbg}
C {lab_pin.sym} 2080 200 0 0 {name=l230 lab=up}
C {lab_pin.sym} 2120 230 0 0 {name=l231 lab=vdd}
C {lab_pin.sym} 2120 200 0 0 {name=l232 lab=vdd}
C {pfet.sym} 2500 200 0 0 {name=N69 model=pmos_lvt nfin=2 l=20n}
T {NAND pull-up} 2560 160 0 0 0.15 0.15 {}
C {lab_pin.sym} 2520 170 0 0 {name=l233 lab=upbg}
C {lab_pin.sym} 2480 200 0 0 {name=l234 lab=cp_en}
C {lab_pin.sym} 2520 230 0 0 {name=l235 lab=vdd}
C {lab_pin.sym} 2520 200 0 0 {name=l236 lab=vdd}
C {nfet.sym} 2900 200 0 0 {name=N76 model=nmos_lvt nfin=4 l=20n}
T {NAND stack, twice the pull-up} 2960 160 0 0 0.15 0.15 {}
C {lab_pin.sym} 2920 170 0 0 {name=l237 lab=upbg}
C {lab_pin.sym} 2880 200 0 0 {name=l238 lab=up}
C {lab_pin.sym} 2920 230 0 0 {name=l239 lab=g2}
C {lab_pin.sym} 2920 200 0 0 {name=l240 lab=vss}
C {nfet.sym} 3300 200 0 0 {name=N77 model=nmos_lvt nfin=4 l=20n}
T {NAND stack, twice the pull-up} 3360 160 0 0 0.15 0.15 {}
C {lab_pin.sym} 3320 170 0 0 {name=l241 lab=g2}
C {lab_pin.sym} 3280 200 0 0 {name=l242 lab=cp_en}
C {lab_pin.sym} 3320 230 0 0 {name=l243 lab=vss}
C {lab_pin.sym} 3320 200 0 0 {name=l244 lab=vss}
C {pfet.sym} 2100 400 0 0 {name=N86 model=pmos_lvt nfin=2 l=20n}
T {NAND pull-up} 2160 360 0 0 0.15 0.15 {}
C {lab_pin.sym} 2120 370 0 0 {name=l245 lab=dnbg}
C {lab_pin.sym} 2080 400 0 0 {name=l246 lab=dn}
C {lab_pin.sym} 2120 430 0 0 {name=l247 lab=vdd}
C {lab_pin.sym} 2120 400 0 0 {name=l248 lab=vdd}
C {pfet.sym} 2500 400 0 0 {name=N87 model=pmos_lvt nfin=2 l=20n}
T {NAND pull-up} 2560 360 0 0 0.15 0.15 {}
C {lab_pin.sym} 2520 370 0 0 {name=l249 lab=dnbg}
C {lab_pin.sym} 2480 400 0 0 {name=l250 lab=cp_en}
C {lab_pin.sym} 2520 430 0 0 {name=l251 lab=vdd}
C {lab_pin.sym} 2520 400 0 0 {name=l252 lab=vdd}
C {nfet.sym} 2900 400 0 0 {name=N88 model=nmos_lvt nfin=4 l=20n}
T {NAND stack, twice the pull-up} 2960 360 0 0 0.15 0.15 {}
C {lab_pin.sym} 2920 370 0 0 {name=l253 lab=dnbg}
C {lab_pin.sym} 2880 400 0 0 {name=l254 lab=dn}
C {lab_pin.sym} 2920 430 0 0 {name=l255 lab=g3}
C {lab_pin.sym} 2920 400 0 0 {name=l256 lab=vss}
C {nfet.sym} 3300 400 0 0 {name=N89 model=nmos_lvt nfin=4 l=20n}
T {NAND stack, twice the pull-up} 3360 360 0 0 0.15 0.15 {}
C {lab_pin.sym} 3320 370 0 0 {name=l257 lab=g3}
C {lab_pin.sym} 3280 400 0 0 {name=l258 lab=cp_en}
C {lab_pin.sym} 3320 430 0 0 {name=l259 lab=vss}
C {lab_pin.sym} 3320 400 0 0 {name=l260 lab=vss}
C {pfet.sym} 2100 600 0 0 {name=N90 model=pmos_lvt nfin=4 l=20n}
T {NOR stack, twice the NMOS} 2160 560 0 0 0.15 0.15 {}
C {lab_pin.sym} 2120 570 0 0 {name=l261 lab=g4}
C {lab_pin.sym} 2080 600 0 0 {name=l262 lab=dnb}
C {lab_pin.sym} 2120 630 0 0 {name=l263 lab=vdd}
C {lab_pin.sym} 2120 600 0 0 {name=l264 lab=vdd}
C {pfet.sym} 2500 600 0 0 {name=N91 model=pmos_lvt nfin=4 l=20n}
T {NOR stack, twice the NMOS} 2560 560 0 0 0.15 0.15 {}
C {lab_pin.sym} 2520 570 0 0 {name=l265 lab=dng}
C {lab_pin.sym} 2480 600 0 0 {name=l266 lab=cp_enb}
C {lab_pin.sym} 2520 630 0 0 {name=l267 lab=g4}
C {lab_pin.sym} 2520 600 0 0 {name=l268 lab=vdd}
C {nfet.sym} 2900 600 0 0 {name=N92 model=nmos_lvt nfin=2 l=20n}
T {NOR pull-down} 2960 560 0 0 0.15 0.15 {}
C {lab_pin.sym} 2920 570 0 0 {name=l269 lab=dng}
C {lab_pin.sym} 2880 600 0 0 {name=l270 lab=dnb}
C {lab_pin.sym} 2920 630 0 0 {name=l271 lab=vss}
C {lab_pin.sym} 2920 600 0 0 {name=l272 lab=vss}
C {nfet.sym} 3300 600 0 0 {name=N93 model=nmos_lvt nfin=2 l=20n}
T {NOR pull-down} 3360 560 0 0 0.15 0.15 {}
C {lab_pin.sym} 3320 570 0 0 {name=l273 lab=dng}
C {lab_pin.sym} 3280 600 0 0 {name=l274 lab=cp_enb}
C {lab_pin.sym} 3320 630 0 0 {name=l275 lab=vss}
C {lab_pin.sym} 3320 600 0 0 {name=l276 lab=vss}
T {sink steering (up)} 2000 900 0 0 0.25 0.25 {}
C {nfet.sym} 2100 1000 0 0 {name=N70 model=nmos_slvt nfin=8 l=20n}
T {slvt: low drop at the window bottom} 2160 960 0 0 0.15 0.15 {}
C {lab_pin.sym} 2120 970 0 0 {name=l277 lab=vctrl}
C {lab_pin.sym} 2080 1000 0 0 {name=l278 lab=upg}
C {lab_pin.sym} 2120 1030 0 0 {name=l279 lab=ns}
C {lab_pin.sym} 2120 1000 0 0 {name=l280 lab=vss}
C {nfet.sym} 2500 1000 0 0 {name=N72 model=nmos_slvt nfin=8 l=20n}
T {idle switch, same as the up switch} 2560 960 0 0 0.15 0.15 {}
C {lab_pin.sym} 2520 970 0 0 {name=l281 lab=vrep}
C {lab_pin.sym} 2480 1000 0 0 {name=l282 lab=upbg}
C {lab_pin.sym} 2520 1030 0 0 {name=l283 lab=ns}
C {lab_pin.sym} 2520 1000 0 0 {name=l284 lab=vss}
C {nfet.sym} 2900 1000 0 0 {name=N75 model=nmos_slvt nfin=4 l=20n}
T {dummy: half size, opposite phase} 2960 960 0 0 0.15 0.15 {}
C {lab_pin.sym} 2920 970 0 0 {name=l285 lab=vctrl}
C {lab_pin.sym} 2880 1000 0 0 {name=l286 lab=upbg}
C {lab_pin.sym} 2920 1030 0 0 {name=l287 lab=vctrl}
C {lab_pin.sym} 2920 1000 0 0 {name=l288 lab=vss}
T {source steering (dn)} 2000 1300 0 0 0.25 0.25 {}
C {pfet.sym} 2100 1400 0 0 {name=N80 model=pmos_slvt nfin=12 l=20n}
T {slvt: low drop at the window top} 2160 1360 0 0 0.15 0.15 {}
C {lab_pin.sym} 2120 1370 0 0 {name=l289 lab=vctrl}
C {lab_pin.sym} 2080 1400 0 0 {name=l290 lab=dnbg}
C {lab_pin.sym} 2120 1430 0 0 {name=l291 lab=ps}
C {lab_pin.sym} 2120 1400 0 0 {name=l292 lab=vdd}
C {pfet.sym} 2500 1400 0 0 {name=N82 model=pmos_slvt nfin=12 l=20n}
T {idle switch, same as the dn switch} 2560 1360 0 0 0.15 0.15 {}
C {lab_pin.sym} 2520 1370 0 0 {name=l293 lab=vrep}
C {lab_pin.sym} 2480 1400 0 0 {name=l294 lab=dng}
C {lab_pin.sym} 2520 1430 0 0 {name=l295 lab=ps}
C {lab_pin.sym} 2520 1400 0 0 {name=l296 lab=vdd}
C {pfet.sym} 2900 1400 0 0 {name=N85 model=pmos_slvt nfin=6 l=20n}
T {dummy: half size, opposite phase} 2960 1360 0 0 0.15 0.15 {}
C {lab_pin.sym} 2920 1370 0 0 {name=l297 lab=vctrl}
C {lab_pin.sym} 2880 1400 0 0 {name=l298 lab=dng}
C {lab_pin.sym} 2920 1430 0 0 {name=l299 lab=vctrl}
C {lab_pin.sym} 2920 1400 0 0 {name=l300 lab=vdd}
C {ipin.sym} -200 -100 0 0 {name=p1 lab=up}
C {ipin.sym} -200 -60 0 0 {name=p2 lab=upb}
C {ipin.sym} -200 -20 0 0 {name=p3 lab=dn}
C {ipin.sym} -200 20 0 0 {name=p4 lab=dnb}
C {ipin.sym} -200 60 0 0 {name=p5 lab=cp_en}
C {ipin.sym} -200 100 0 0 {name=p6 lab=icp5}
C {ipin.sym} -200 140 0 0 {name=p7 lab=icp4}
C {ipin.sym} -200 180 0 0 {name=p8 lab=icp3}
C {ipin.sym} -200 220 0 0 {name=p9 lab=icp2}
C {ipin.sym} -200 260 0 0 {name=p10 lab=icp1}
C {ipin.sym} -200 300 0 0 {name=p11 lab=icp0}
C {ipin.sym} -200 340 0 0 {name=p12 lab=ibias}
C {iopin.sym} -200 380 0 0 {name=p13 lab=vctrl}
C {iopin.sym} -200 420 0 0 {name=p14 lab=vrep}
C {iopin.sym} -200 460 0 0 {name=p15 lab=vdd}
C {iopin.sym} -200 500 0 0 {name=p16 lab=vss}
