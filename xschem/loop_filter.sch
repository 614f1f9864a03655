v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {loop_filter.sch   Second-order loop filter with preset switches} 0 -260 0 0 0.4 0.4 {}
T {filter} 0 -100 0 0 0.25 0.25 {}
C {res.sym} 100 0 0 0 {name=R1 value="\{filter_r*rscale\}"}
T {zero at fc/4.5} 160 -40 0 0 0.15 0.15 {}
C {lab_pin.sym} 100 -30 0 0 {name=l1 lab=vctrl}
C {lab_pin.sym} 100 30 0 0 {name=l2 lab=vz}
C {cap.sym} 500 0 0 0 {name=C1 value="\{filter_c1*cscale\}"}
T {integrating capacitor} 560 -40 0 0 0.15 0.15 {}
C {lab_pin.sym} 500 -30 0 0 {name=l3 lab=vz}
C {lab_pin.sym} 500 30 0 0 {name=l4 lab=vss}
C {cap.sym} 900 0 0 0 {name=C2 value="\{filter_c2*cscale\}"}
T {ripple pole at 4.5 fc} 960 -40 0 0 0.15 0.15 {}
C {lab_pin.sym} 900 -30 0 0 {name=l5 lab=vctrl}
C {lab_pin.sym} 900 30 0 0 {name=l6 lab=vss}
T {preset decode} 0 300 0 0 0.25 0.25 {}
C {pfet.sym} 100 400 0 0 {name=N1 model=pmos_lvt nfin=1 l=20n}
T {static, minimum size} 160 360 0 0 0.15 0.15 {}
C {lab_pin.sym} 120 370 0 0 {name=l7 lab=psel1b}
C {lab_pin.sym} 80 400 0 0 {name=l8 lab=psel1}
C {lab_pin.sym} 120 430 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 120 400 0 0 {name=l10 lab=vdd}
C {nfet.sym} 500 400 0 0 {name=N2 model=nmos_lvt nfin=1 l=20n}
T {static, minimum size} 560 360 0 0 0.15 0.15 {}
C {lab_pin.sym} 520 370 0 0 {name=l11 lab=psel1b}
C {lab_pin.sym} 480 400 0 0 {name=l12 lab=psel1}
C {lab_pin.sym} 520 430 0 0 {name=l13 lab=vss}
C {lab_pin.sym} 520 400 0 0 {name=l14 lab=vss}
C {pfet.sym} 900 400 0 0 {name=N3 model=pmos_lvt nfin=1 l=20n}
T {static, minimum size} 960 360 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 370 0 0 {name=l15 lab=psel0b}
C {lab_pin.sym} 880 400 0 0 {name=l16 lab=psel0}
C {lab_pin.sym} 920 430 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 920 400 0 0 {name=l18 lab=vdd}
C {nfet.sym} 1300 400 0 0 {name=N4 model=nmos_lvt nfin=1 l=20n}
T {static, minimum size} 1360 360 0 0 0.15 0.15 {}
C {lab_pin.sym} 1320 370 0 0 {name=l19 lab=psel0b}
C {lab_pin.sym} 1280 400 0 0 {name=l20 lab=psel0}
C {lab_pin.sym} 1320 430 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 1320 400 0 0 {name=l22 lab=vss}
C {nfet.sym} 100 600 0 0 {name=N5 model=nmos_lvt nfin=1 l=20n}
T {lvt: ff model fails on an open rvt stack} 160 560 0 0 0.15 0.15 {}
C {lab_pin.sym} 120 570 0 0 {name=l23 lab=en0b}
C {lab_pin.sym} 80 600 0 0 {name=l24 lab=preset}
C {lab_pin.sym} 120 630 0 0 {name=l25 lab=k0a}
C {lab_pin.sym} 120 600 0 0 {name=l26 lab=vss}
C {nfet.sym} 500 600 0 0 {name=N6 model=nmos_lvt nfin=1 l=20n}
T {lvt: ff model fails on an open rvt stack} 560 560 0 0 0.15 0.15 {}
C {lab_pin.sym} 520 570 0 0 {name=l27 lab=k0a}
C {lab_pin.sym} 480 600 0 0 {name=l28 lab=psel1b}
C {lab_pin.sym} 520 630 0 0 {name=l29 lab=k0b}
C {lab_pin.sym} 520 600 0 0 {name=l30 lab=vss}
C {nfet.sym} 900 600 0 0 {name=N7 model=nmos_lvt nfin=1 l=20n}
T {lvt: ff model fails on an open rvt stack} 960 560 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 570 0 0 {name=l31 lab=k0b}
C {lab_pin.sym} 880 600 0 0 {name=l32 lab=psel0b}
C {lab_pin.sym} 920 630 0 0 {name=l33 lab=vss}
C {lab_pin.sym} 920 600 0 0 {name=l34 lab=vss}
C {pfet.sym} 1300 600 0 0 {name=N8 model=pmos_lvt nfin=1 l=20n}
T {NAND3 pull-up} 1360 560 0 0 0.15 0.15 {}
C {lab_pin.sym} 1320 570 0 0 {name=l35 lab=en0b}
C {lab_pin.sym} 1280 600 0 0 {name=l36 lab=preset}
C {lab_pin.sym} 1320 630 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 1320 600 0 0 {name=l38 lab=vdd}
C {pfet.sym} 100 800 0 0 {name=N9 model=pmos_lvt nfin=1 l=20n}
T {NAND3 pull-up} 160 760 0 0 0.15 0.15 {}
C {lab_pin.sym} 120 770 0 0 {name=l39 lab=en0b}
C {lab_pin.sym} 80 800 0 0 {name=l40 lab=psel1b}
C {lab_pin.sym} 120 830 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 120 800 0 0 {name=l42 lab=vdd}
C {pfet.sym} 500 800 0 0 {name=N10 model=pmos_lvt nfin=1 l=20n}
T {NAND3 pull-up} 560 760 0 0 0.15 0.15 {}
C {lab_pin.sym} 520 770 0 0 {name=l43 lab=en0b}
C {lab_pin.sym} 480 800 0 0 {name=l44 lab=psel0b}
C {lab_pin.sym} 520 830 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 520 800 0 0 {name=l46 lab=vdd}
C {pfet.sym} 900 800 0 0 {name=N11 model=pmos_lvt nfin=1 l=20n}
T {static, minimum size} 960 760 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 770 0 0 {name=l47 lab=en0}
C {lab_pin.sym} 880 800 0 0 {name=l48 lab=en0b}
C {lab_pin.sym} 920 830 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 920 800 0 0 {name=l50 lab=vdd}
C {nfet.sym} 1300 800 0 0 {name=N12 model=nmos_lvt nfin=1 l=20n}
T {static, minimum size} 1360 760 0 0 0.15 0.15 {}
C {lab_pin.sym} 1320 770 0 0 {name=l51 lab=en0}
C {lab_pin.sym} 1280 800 0 0 {name=l52 lab=en0b}
C {lab_pin.sym} 1320 830 0 0 {name=l53 lab=vss}
C {lab_pin.sym} 1320 800 0 0 {name=l54 lab=vss}
C {nfet.sym} 100 1000 0 0 {name=N13 model=nmos_lvt nfin=1 l=20n}
T {lvt: ff model fails on an open rvt stack} 160 960 0 0 0.15 0.15 {}
C {lab_pin.sym} 120 970 0 0 {name=l55 lab=en1b}
C {lab_pin.sym} 80 1000 0 0 {name=l56 lab=preset}
C {lab_pin.sym} 120 1030 0 0 {name=l57 lab=k1a}
C {lab_pin.sym} 120 1000 0 0 {name=l58 lab=vss}
C {nfet.sym} 500 1000 0 0 {name=N14 model=nmos_lvt nfin=1 l=20n}
T {lvt: ff model fails on an open rvt stack} 560 960 0 0 0.15 0.15 {}
C {lab_pin.sym} 520 970 0 0 {name=l59 lab=k1a}
C {lab_pin.sym} 480 1000 0 0 {name=l60 lab=psel1b}
C {lab_pin.sym} 520 1030 0 0 {name=l61 lab=k1b}
C {lab_pin.sym} 520 1000 0 0 {name=l62 lab=vss}
C {nfet.sym} 900 1000 0 0 {name=N15 model=nmos_lvt nfin=1 l=20n}
T {lvt: ff model fails on an open rvt stack} 960 960 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 970 0 0 {name=l63 lab=k1b}
C {lab_pin.sym} 880 1000 0 0 {name=l64 lab=psel0}
C {lab_pin.sym} 920 1030 0 0 {name=l65 lab=vss}
C {lab_pin.sym} 920 1000 0 0 {name=l66 lab=vss}
C {pfet.sym} 1300 1000 0 0 {name=N16 model=pmos_lvt nfin=1 l=20n}
T {NAND3 pull-up} 1360 960 0 0 0.15 0.15 {}
C {lab_pin.sym} 1320 970 0 0 {name=l67 lab=en1b}
C {lab_pin.sym} 1280 1000 0 0 {name=l68 lab=preset}
C {lab_pin.sym} 1320 1030 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 1320 1000 0 0 {name=l70 lab=vdd}
C {pfet.sym} 100 1200 0 0 {name=N17 model=pmos_lvt nfin=1 l=20n}
T {NAND3 pull-up} 160 1160 0 0 0.15 0.15 {}
C {lab_pin.sym} 120 1170 0 0 {name=l71 lab=en1b}
C {lab_pin.sym} 80 1200 0 0 {name=l72 lab=psel1b}
C {lab_pin.sym} 120 1230 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 120 1200 0 0 {name=l74 lab=vdd}
C {pfet.sym} 500 1200 0 0 {name=N18 model=pmos_lvt nfin=1 l=20n}
T {NAND3 pull-up} 560 1160 0 0 0.15 0.15 {}
C {lab_pin.sym} 520 1170 0 0 {name=l75 lab=en1b}
C {lab_pin.sym} 480 1200 0 0 {name=l76 lab=psel0}
C {lab_pin.sym} 520 1230 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} 520 1200 0 0 {name=l78 lab=vdd}
C {pfet.sym} 900 1200 0 0 {name=N19 model=pmos_lvt nfin=1 l=20n}
T {static, minimum size} 960 1160 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 1170 0 0 {name=l79 lab=en1}
C {lab_pin.sym} 880 1200 0 0 {name=l80 lab=en1b}
C {lab_pin.sym} 920 1230 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} 920 1200 0 0 {name=l82 lab=vdd}
C {nfet.sym} 1300 1200 0 0 {name=N20 model=nmos_lvt nfin=1 l=20n}
T {static, minimum size} 1360 1160 0 0 0.15 0.15 {}
C {lab_pin.sym} 1320 1170 0 0 {name=l83 lab=en1}
C {lab_pin.sym} 1280 1200 0 0 {name=l84 lab=en1b}
C {lab_pin.sym} 1320 1230 0 0 {name=l85 lab=vss}
C {lab_pin.sym} 1320 1200 0 0 {name=l86 lab=vss}
C {nfet.sym} 100 1400 0 0 {name=N21 model=nmos_lvt nfin=1 l=20n}
T {lvt: ff model fails on an open rvt stack} 160 1360 0 0 0.15 0.15 {}
C {lab_pin.sym} 120 1370 0 0 {name=l87 lab=en2b}
C {lab_pin.sym} 80 1400 0 0 {name=l88 lab=preset}
C {lab_pin.sym} 120 1430 0 0 {name=l89 lab=k2a}
C {lab_pin.sym} 120 1400 0 0 {name=l90 lab=vss}
C {nfet.sym} 500 1400 0 0 {name=N22 model=nmos_lvt nfin=1 l=20n}
T {lvt: ff model fails on an open rvt stack} 560 1360 0 0 0.15 0.15 {}
C {lab_pin.sym} 520 1370 0 0 {name=l91 lab=k2a}
C {lab_pin.sym} 480 1400 0 0 {name=l92 lab=psel1}
C {lab_pin.sym} 520 1430 0 0 {name=l93 lab=k2b}
C {lab_pin.sym} 520 1400 0 0 {name=l94 lab=vss}
C {nfet.sym} 900 1400 0 0 {name=N23 model=nmos_lvt nfin=1 l=20n}
T {lvt: ff model fails on an open rvt stack} 960 1360 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 1370 0 0 {name=l95 lab=k2b}
C {lab_pin.sym} 880 1400 0 0 {name=l96 lab=psel0b}
C {lab_pin.sym} 920 1430 0 0 {name=l97 lab=vss}
C {lab_pin.sym} 920 1400 0 0 {name=l98 lab=vss}
C {pfet.sym} 1300 1400 0 0 {name=N24 model=pmos_lvt nfin=1 l=20n}
T {NAND3 pull-up} 1360 1360 0 0 0.15 0.15 {}
C {lab_pin.sym} 1320 1370 0 0 {name=l99 lab=en2b}
C {lab_pin.sym} 1280 1400 0 0 {name=l100 lab=preset}
C {lab_pin.sym} 1320 1430 0 0 {name=l101 lab=vdd}
C {lab_pin.sym} 1320 1400 0 0 {name=l102 lab=vdd}
C {pfet.sym} 100 1600 0 0 {name=N25 model=pmos_lvt nfin=1 l=20n}
T {NAND3 pull-up} 160 1560 0 0 0.15 0.15 {}
C {lab_pin.sym} 120 1570 0 0 {name=l103 lab=en2b}
C {lab_pin.sym} 80 1600 0 0 {name=l104 lab=psel1}
C {lab_pin.sym} 120 1630 0 0 {name=l105 lab=vdd}
C {lab_pin.sym} 120 1600 0 0 {name=l106 lab=vdd}
C {pfet.sym} 500 1600 0 0 {name=N26 model=pmos_lvt nfin=1 l=20n}
T {NAND3 pull-up} 560 1560 0 0 0.15 0.15 {}
C {lab_pin.sym} 520 1570 0 0 {name=l107 lab=en2b}
C {lab_pin.sym} 480 1600 0 0 {name=l108 lab=psel0b}
C {lab_pin.sym} 520 1630 0 0 {name=l109 lab=vdd}
C {lab_pin.sym} 520 1600 0 0 {name=l110 lab=vdd}
C {pfet.sym} 900 1600 0 0 {name=N27 model=pmos_lvt nfin=1 l=20n}
T {static, minimum size} 960 1560 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 1570 0 0 {name=l111 lab=en2}
C {lab_pin.sym} 880 1600 0 0 {name=l112 lab=en2b}
C {lab_pin.sym} 920 1630 0 0 {name=l113 lab=vdd}
C {lab_pin.sym} 920 1600 0 0 {name=l114 lab=vdd}
C {nfet.sym} 1300 1600 0 0 {name=N28 model=nmos_lvt nfin=1 l=20n}
T {static, minimum size} 1360 1560 0 0 0.15 0.15 {}
C {lab_pin.sym} 1320 1570 0 0 {name=l115 lab=en2}
C {lab_pin.sym} 1280 1600 0 0 {name=l116 lab=en2b}
C {lab_pin.sym} 1320 1630 0 0 {name=l117 lab=vss}
C {lab_pin.sym} 1320 1600 0 0 {name=l118 lab=vss}
T {preset switches} 0 1900 0 0 0.25 0.25 {}
C {nfet.sym} 100 2000 0 0 {name=N29 model=nmos_rvt nfin=2 l=20n}
T {rvt: low leakage while open} 160 1960 0 0 0.15 0.15 {}
C {lab_pin.sym} 120 1970 0 0 {name=l119 lab=vctrl}
C {lab_pin.sym} 80 2000 0 0 {name=l120 lab=en0}
C {lab_pin.sym} 120 2030 0 0 {name=l121 lab=vpreset0}
C {lab_pin.sym} 120 2000 0 0 {name=l122 lab=vss}
C {pfet.sym} 500 2000 0 0 {name=N30 model=pmos_rvt nfin=2 l=20n}
T {rvt: low leakage while open} 560 1960 0 0 0.15 0.15 {}
C {lab_pin.sym} 520 1970 0 0 {name=l123 lab=vctrl}
C {lab_pin.sym} 480 2000 0 0 {name=l124 lab=en0b}
C {lab_pin.sym} 520 2030 0 0 {name=l125 lab=vpreset0}
C {lab_pin.sym} 520 2000 0 0 {name=l126 lab=vdd}
C {nfet.sym} 900 2000 0 0 {name=N31 model=nmos_rvt nfin=2 l=20n}
T {rvt: low leakage while open} 960 1960 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 1970 0 0 {name=l127 lab=vctrl}
C {lab_pin.sym} 880 2000 0 0 {name=l128 lab=en1}
C {lab_pin.sym} 920 2030 0 0 {name=l129 lab=vpreset1}
C {lab_pin.sym} 920 2000 0 0 {name=l130 lab=vss}
C {pfet.sym} 1300 2000 0 0 {name=N32 model=pmos_rvt nfin=2 l=20n}
T {rvt: low leakage while open} 1360 1960 0 0 0.15 0.15 {}
C {lab_pin.sym} 1320 1970 0 0 {name=l131 lab=vctrl}
C {lab_pin.sym} 1280 2000 0 0 {name=l132 lab=en1b}
C {lab_pin.sym} 1320 2030 0 0 {name=l133 lab=vpreset1}
C {lab_pin.sym} 1320 2000 0 0 {name=l134 lab=vdd}
C {nfet.sym} 100 2200 0 0 {name=N33 model=nmos_rvt nfin=2 l=20n}
T {rvt: low leakage while open} 160 2160 0 0 0.15 0.15 {}
C {lab_pin.sym} 120 2170 0 0 {name=l135 lab=vctrl}
C {lab_pin.sym} 80 2200 0 0 {name=l136 lab=en2}
C {lab_pin.sym} 120 2230 0 0 {name=l137 lab=vpreset2}
C {lab_pin.sym} 120 2200 0 0 {name=l138 lab=vss}
C {pfet.sym} 500 2200 0 0 {name=N34 model=pmos_rvt nfin=2 l=20n}
T {rvt: low leakage while open} 560 2160 0 0 0.15 0.15 {}
C {lab_pin.sym} 520 2170 0 0 {name=l139 lab=vctrl}
C {lab_pin.sym} 480 2200 0 0 {name=l140 lab=en2b}
C {lab_pin.sym} 520 2230 0 0 {name=l141 lab=vpreset2}
C {lab_pin.sym} 520 2200 0 0 {name=l142 lab=vdd}
C {iopin.sym} -200 -100 0 0 {name=p1 lab=vctrl}
C {ipin.sym} -200 -60 0 0 {name=p2 lab=preset}
C {ipin.sym} -200 -20 0 0 {name=p3 lab=psel1}
C {ipin.sym} -200 20 0 0 {name=p4 lab=psel0}
C {ipin.sym} -200 60 0 0 {name=p5 lab=vpreset2}
C {ipin.sym} -200 100 0 0 {name=p6 lab=vpreset1}
C {ipin.sym} -200 140 0 0 {name=p7 lab=vpreset0}
C {iopin.sym} -200 180 0 0 {name=p8 lab=vdd}
C {iopin.sym} -200 220 0 0 {name=p9 lab=vss}
