v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {loop_filter.sch   Second-order loop filter with a buffered preset} 0 -260 0 0 0.4 0.4 {}
T {filter} 0 -100 0 0 0.25 0.25 {}
C {res.sym} 100 0 0 0 {name=R1 value="\{filter_r*rscale\}"}
T {zero at fc/4.5} 160 -40 0 0 0.15 0.15 {}
C {lab_pin.sym} 100 -30 0 0 {name=l1 lab=vctrl}
C {lab_pin.sym} 100 30 0 0 {name=l2 lab=vr}
C {cap.sym} 500 0 0 0 {name=C1 value="\{filter_c1*cscale\}"}
T {integrating capacitor} 560 -40 0 0 0.15 0.15 {}
C {lab_pin.sym} 500 -30 0 0 {name=l3 lab=vz}
C {lab_pin.sym} 500 30 0 0 {name=l4 lab=vss}
C {cap.sym} 900 0 0 0 {name=C2 value="\{filter_c2*cscale\}"}
T {ripple pole at 4.5 fc} 960 -40 0 0 0.15 0.15 {}
C {lab_pin.sym} 900 -30 0 0 {name=l5 lab=vctrl}
C {lab_pin.sym} 900 30 0 0 {name=l6 lab=vss}
C {nfet.sym} 1300 0 0 0 {name=N40 model=nmos_lvt nfin=64 l=20n}
T {C1 apart during preset; 64 fins: on-resistance about 1% of R} 1360 -40 0 0 0.15 0.15 {}
C {lab_pin.sym} 1320 -30 0 0 {name=l7 lab=vr}
C {lab_pin.sym} 1280 0 0 0 {name=l8 lab=presetb}
C {lab_pin.sym} 1320 30 0 0 {name=l9 lab=vz}
C {lab_pin.sym} 1320 0 0 0 {name=l10 lab=vss}
C {pfet.sym} 100 200 0 0 {name=N41 model=pmos_lvt nfin=64 l=20n}
T {same as N40} 160 160 0 0 0.15 0.15 {}
C {lab_pin.sym} 120 170 0 0 {name=l11 lab=vr}
C {lab_pin.sym} 80 200 0 0 {name=l12 lab=preset}
C {lab_pin.sym} 120 230 0 0 {name=l13 lab=vz}
C {lab_pin.sym} 120 200 0 0 {name=l14 lab=vdd}
T {preset decode} 0 500 0 0 0.25 0.25 {}
C {pfet.sym} 100 600 0 0 {name=N42 model=pmos_lvt nfin=4 l=20n}
T {drives the 64-fin switch gate} 160 560 0 0 0.15 0.15 {}
C {lab_pin.sym} 120 570 0 0 {name=l15 lab=presetb}
C {lab_pin.sym} 80 600 0 0 {name=l16 lab=preset}
C {lab_pin.sym} 120 630 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 120 600 0 0 {name=l18 lab=vdd}
C {nfet.sym} 500 600 0 0 {name=N43 model=nmos_lvt nfin=4 l=20n}
T {same as N42} 560 560 0 0 0.15 0.15 {}
C {lab_pin.sym} 520 570 0 0 {name=l19 lab=presetb}
C {lab_pin.sym} 480 600 0 0 {name=l20 lab=preset}
C {lab_pin.sym} 520 630 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 520 600 0 0 {name=l22 lab=vss}
C {pfet.sym} 900 600 0 0 {name=N1 model=pmos_lvt nfin=1 l=20n}
T {static, minimum size} 960 560 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 570 0 0 {name=l23 lab=psel1b}
C {lab_pin.sym} 880 600 0 0 {name=l24 lab=psel1}
C {lab_pin.sym} 920 630 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 920 600 0 0 {name=l26 lab=vdd}
C {nfet.sym} 1300 600 0 0 {name=N2 model=nmos_lvt nfin=1 l=20n}
T {static, minimum size} 1360 560 0 0 0.15 0.15 {}
C {lab_pin.sym} 1320 570 0 0 {name=l27 lab=psel1b}
C {lab_pin.sym} 1280 600 0 0 {name=l28 lab=psel1}
C {lab_pin.sym} 1320 630 0 0 {name=l29 lab=vss}
C {lab_pin.sym} 1320 600 0 0 {name=l30 lab=vss}
C {pfet.sym} 100 800 0 0 {name=N3 model=pmos_lvt nfin=1 l=20n}
T {static, minimum size} 160 760 0 0 0.15 0.15 {}
C {lab_pin.sym} 120 770 0 0 {name=l31 lab=psel0b}
C {lab_pin.sym} 80 800 0 0 {name=l32 lab=psel0}
C {lab_pin.sym} 120 830 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 120 800 0 0 {name=l34 lab=vdd}
C {nfet.sym} 500 800 0 0 {name=N4 model=nmos_lvt nfin=1 l=20n}
T {static, minimum size} 560 760 0 0 0.15 0.15 {}
C {lab_pin.sym} 520 770 0 0 {name=l35 lab=psel0b}
C {lab_pin.sym} 480 800 0 0 {name=l36 lab=psel0}
C {lab_pin.sym} 520 830 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 520 800 0 0 {name=l38 lab=vss}
C {nfet.sym} 900 800 0 0 {name=N5 model=nmos_lvt nfin=1 l=20n}
T {lvt: ff model fails on an open rvt stack} 960 760 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 770 0 0 {name=l39 lab=en0b}
C {lab_pin.sym} 880 800 0 0 {name=l40 lab=preset}
C {lab_pin.sym} 920 830 0 0 {name=l41 lab=k0a}
C {lab_pin.sym} 920 800 0 0 {name=l42 lab=vss}
C {nfet.sym} 1300 800 0 0 {name=N6 model=nmos_lvt nfin=1 l=20n}
T {lvt: ff model fails on an open rvt stack} 1360 760 0 0 0.15 0.15 {}
C {lab_pin.sym} 1320 770 0 0 {name=l43 lab=k0a}
C {lab_pin.sym} 1280 800 0 0 {name=l44 lab=psel1b}
C {lab_pin.sym} 1320 830 0 0 {name=l45 lab=k0b}
C {lab_pin.sym} 1320 800 0 0 {name=l46 lab=vss}
C {nfet.sym} 100 1000 0 0 {name=N7 model=nmos_lvt nfin=1 l=20n}
T {lvt: ff model fails on an open rvt stack} 160 960 0 0 0.15 0.15 {}
C {lab_pin.sym} 120 970 0 0 {name=l47 lab=k0b}
C {lab_pin.sym} 80 1000 0 0 {name=l48 lab=psel0b}
C {lab_pin.sym} 120 1030 0 0 {name=l49 lab=vss}
C {lab_pin.sym} 120 1000 0 0 {name=l50 lab=vss}
C {pfet.sym} 500 1000 0 0 {name=N8 model=pmos_lvt nfin=1 l=20n}
T {NAND3 pull-up} 560 960 0 0 0.15 0.15 {}
C {lab_pin.sym} 520 970 0 0 {name=l51 lab=en0b}
C {lab_pin.sym} 480 1000 0 0 {name=l52 lab=preset}
C {lab_pin.sym} 520 1030 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 520 1000 0 0 {name=l54 lab=vdd}
C {pfet.sym} 900 1000 0 0 {name=N9 model=pmos_lvt nfin=1 l=20n}
T {NAND3 pull-up} 960 960 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 970 0 0 {name=l55 lab=en0b}
C {lab_pin.sym} 880 1000 0 0 {name=l56 lab=psel1b}
C {lab_pin.sym} 920 1030 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 920 1000 0 0 {name=l58 lab=vdd}
C {pfet.sym} 1300 1000 0 0 {name=N10 model=pmos_lvt nfin=1 l=20n}
T {NAND3 pull-up} 1360 960 0 0 0.15 0.15 {}
C {lab_pin.sym} 1320 970 0 0 {name=l59 lab=en0b}
C {lab_pin.sym} 1280 1000 0 0 {name=l60 lab=psel0b}
C {lab_pin.sym} 1320 1030 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 1320 1000 0 0 {name=l62 lab=vdd}
C {pfet.sym} 100 1200 0 0 {name=N11 model=pmos_lvt nfin=1 l=20n}
T {static, minimum size} 160 1160 0 0 0.15 0.15 {}
C {lab_pin.sym} 120 1170 0 0 {name=l63 lab=en0}
C {lab_pin.sym} 80 1200 0 0 {name=l64 lab=en0b}
C {lab_pin.sym} 120 1230 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 120 1200 0 0 {name=l66 lab=vdd}
C {nfet.sym} 500 1200 0 0 {name=N12 model=nmos_lvt nfin=1 l=20n}
T {static, minimum size} 560 1160 0 0 0.15 0.15 {}
C {lab_pin.sym} 520 1170 0 0 {name=l67 lab=en0}
C {lab_pin.sym} 480 1200 0 0 {name=l68 lab=en0b}
C {lab_pin.sym} 520 1230 0 0 {name=l69 lab=vss}
C {lab_pin.sym} 520 1200 0 0 {name=l70 lab=vss}
C {nfet.sym} 900 1200 0 0 {name=N13 model=nmos_lvt nfin=1 l=20n}
T {lvt: ff model fails on an open rvt stack} 960 1160 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 1170 0 0 {name=l71 lab=en1b}
C {lab_pin.sym} 880 1200 0 0 {name=l72 lab=preset}
C {lab_pin.sym} 920 1230 0 0 {name=l73 lab=k1a}
C {lab_pin.sym} 920 1200 0 0 {name=l74 lab=vss}
C {nfet.sym} 1300 1200 0 0 {name=N14 model=nmos_lvt nfin=1 l=20n}
T {lvt: ff model fails on an open rvt stack} 1360 1160 0 0 0.15 0.15 {}
C {lab_pin.sym} 1320 1170 0 0 {name=l75 lab=k1a}
C {lab_pin.sym} 1280 1200 0 0 {name=l76 lab=psel1b}
C {lab_pin.sym} 1320 1230 0 0 {name=l77 lab=k1b}
C {lab_pin.sym} 1320 1200 0 0 {name=l78 lab=vss}
C {nfet.sym} 100 1400 0 0 {name=N15 model=nmos_lvt nfin=1 l=20n}
T {lvt: ff model fails on an open rvt stack} 160 1360 0 0 0.15 0.15 {}
C {lab_pin.sym} 120 1370 0 0 {name=l79 lab=k1b}
C {lab_pin.sym} 80 1400 0 0 {name=l80 lab=psel0}
C {lab_pin.sym} 120 1430 0 0 {name=l81 lab=vss}
C {lab_pin.sym} 120 1400 0 0 {name=l82 lab=vss}
C {pfet.sym} 500 1400 0 0 {name=N16 model=pmos_lvt nfin=1 l=20n}
T {NAND3 pull-up} 560 1360 0 0 0.15 0.15 {}
C {lab_pin.sym} 520 1370 0 0 {name=l83 lab=en1b}
C {lab_pin.sym} 480 1400 0 0 {name=l84 lab=preset}
C {lab_pin.sym} 520 1430 0 0 {name=l85 lab=vdd}
C {lab_pin.sym} 520 1400 0 0 {name=l86 lab=vdd}
C {pfet.sym} 900 1400 0 0 {name=N17 model=pmos_lvt nfin=1 l=20n}
T {NAND3 pull-up} 960 1360 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 1370 0 0 {name=l87 lab=en1b}
C {lab_pin.sym} 880 1400 0 0 {name=l88 lab=psel1b}
C {lab_pin.sym} 920 1430 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} 920 1400 0 0 {name=l90 lab=vdd}
C {pfet.sym} 1300 1400 0 0 {name=N18 model=pmos_lvt nfin=1 l=20n}
T {NAND3 pull-up} 1360 1360 0 0 0.15 0.15 {}
C {lab_pin.sym} 1320 1370 0 0 {name=l91 lab=en1b}
C {lab_pin.sym} 1280 1400 0 0 {name=l92 lab=psel0}
C {lab_pin.sym} 1320 1430 0 0 {name=l93 lab=vdd}
C {lab_pin.sym} 1320 1400 0 0 {name=l94 lab=vdd}
C {pfet.sym} 100 1600 0 0 {name=N19 model=pmos_lvt nfin=1 l=20n}
T {static, minimum size} 160 1560 0 0 0.15 0.15 {}
C {lab_pin.sym} 120 1570 0 0 {name=l95 lab=en1}
C {lab_pin.sym} 80 1600 0 0 {name=l96 lab=en1b}
C {lab_pin.sym} 120 1630 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} 120 1600 0 0 {name=l98 lab=vdd}
C {nfet.sym} 500 1600 0 0 {name=N20 model=nmos_lvt nfin=1 l=20n}
T {static, minimum size} 560 1560 0 0 0.15 0.15 {}
C {lab_pin.sym} 520 1570 0 0 {name=l99 lab=en1}
C {lab_pin.sym} 480 1600 0 0 {name=l100 lab=en1b}
C {lab_pin.sym} 520 1630 0 0 {name=l101 lab=vss}
C {lab_pin.sym} 520 1600 0 0 {name=l102 lab=vss}
C {nfet.sym} 900 1600 0 0 {name=N21 model=nmos_lvt nfin=1 l=20n}
T {lvt: ff model fails on an open rvt stack} 960 1560 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 1570 0 0 {name=l103 lab=en2b}
C {lab_pin.sym} 880 1600 0 0 {name=l104 lab=preset}
C {lab_pin.sym} 920 1630 0 0 {name=l105 lab=k2a}
C {lab_pin.sym} 920 1600 0 0 {name=l106 lab=vss}
C {nfet.sym} 1300 1600 0 0 {name=N22 model=nmos_lvt nfin=1 l=20n}
T {lvt: ff model fails on an open rvt stack} 1360 1560 0 0 0.15 0.15 {}
C {lab_pin.sym} 1320 1570 0 0 {name=l107 lab=k2a}
C {lab_pin.sym} 1280 1600 0 0 {name=l108 lab=psel1}
C {lab_pin.sym} 1320 1630 0 0 {name=l109 lab=k2b}
C {lab_pin.sym} 1320 1600 0 0 {name=l110 lab=vss}
C {nfet.sym} 100 1800 0 0 {name=N23 model=nmos_lvt nfin=1 l=20n}
T {lvt: ff model fails on an open rvt stack} 160 1760 0 0 0.15 0.15 {}
C {lab_pin.sym} 120 1770 0 0 {name=l111 lab=k2b}
C {lab_pin.sym} 80 1800 0 0 {name=l112 lab=psel0b}
C {lab_pin.sym} 120 1830 0 0 {name=l113 lab=vss}
C {lab_pin.sym} 120 1800 0 0 {name=l114 lab=vss}
C {pfet.sym} 500 1800 0 0 {name=N24 model=pmos_lvt nfin=1 l=20n}
T {NAND3 pull-up} 560 1760 0 0 0.15 0.15 {}
C {lab_pin.sym} 520 1770 0 0 {name=l115 lab=en2b}
C {lab_pin.sym} 480 1800 0 0 {name=l116 lab=preset}
C {lab_pin.sym} 520 1830 0 0 {name=l117 lab=vdd}
C {lab_pin.sym} 520 1800 0 0 {name=l118 lab=vdd}
C {pfet.sym} 900 1800 0 0 {name=N25 model=pmos_lvt nfin=1 l=20n}
T {NAND3 pull-up} 960 1760 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 1770 0 0 {name=l119 lab=en2b}
C {lab_pin.sym} 880 1800 0 0 {name=l120 lab=psel1}
C {lab_pin.sym} 920 1830 0 0 {name=l121 lab=vdd}
C {lab_pin.sym} 920 1800 0 0 {name=l122 lab=vdd}
C {pfet.sym} 1300 1800 0 0 {name=N26 model=pmos_lvt nfin=1 l=20n}
T {NAND3 pull-up} 1360 1760 0 0 0.15 0.15 {}
C {lab_pin.sym} 1320 1770 0 0 {name=l123 lab=en2b}
C {lab_pin.sym} 1280 1800 0 0 {name=l124 lab=psel0b}
C {lab_pin.sym} 1320 1830 0 0 {name=l125 lab=vdd}
C {lab_pin.sym} 1320 1800 0 0 {name=l126 lab=vdd}
C {pfet.sym} 100 2000 0 0 {name=N27 model=pmos_lvt nfin=1 l=20n}
T {static, minimum size} 160 1960 0 0 0.15 0.15 {}
C {lab_pin.sym} 120 1970 0 0 {name=l127 lab=en2}
C {lab_pin.sym} 80 2000 0 0 {name=l128 lab=en2b}
C {lab_pin.sym} 120 2030 0 0 {name=l129 lab=vdd}
C {lab_pin.sym} 120 2000 0 0 {name=l130 lab=vdd}
C {nfet.sym} 500 2000 0 0 {name=N28 model=nmos_lvt nfin=1 l=20n}
T {static, minimum size} 560 1960 0 0 0.15 0.15 {}
C {lab_pin.sym} 520 1970 0 0 {name=l131 lab=en2}
C {lab_pin.sym} 480 2000 0 0 {name=l132 lab=en2b}
C {lab_pin.sym} 520 2030 0 0 {name=l133 lab=vss}
C {lab_pin.sym} 520 2000 0 0 {name=l134 lab=vss}
T {tap switches onto vctrl} 0 2300 0 0 0.25 0.25 {}
C {nfet.sym} 100 2400 0 0 {name=N29 model=nmos_rvt nfin=4 l=20n}
T {rvt: low leakage in lock; 4 fins: vctrl settles in about 2 ns} 160 2360 0 0 0.15 0.15 {}
C {lab_pin.sym} 120 2370 0 0 {name=l135 lab=vctrl}
C {lab_pin.sym} 80 2400 0 0 {name=l136 lab=en0}
C {lab_pin.sym} 120 2430 0 0 {name=l137 lab=vpreset0}
C {lab_pin.sym} 120 2400 0 0 {name=l138 lab=vss}
C {pfet.sym} 500 2400 0 0 {name=N30 model=pmos_rvt nfin=4 l=20n}
T {same as N29} 560 2360 0 0 0.15 0.15 {}
C {lab_pin.sym} 520 2370 0 0 {name=l139 lab=vctrl}
C {lab_pin.sym} 480 2400 0 0 {name=l140 lab=en0b}
C {lab_pin.sym} 520 2430 0 0 {name=l141 lab=vpreset0}
C {lab_pin.sym} 520 2400 0 0 {name=l142 lab=vdd}
C {nfet.sym} 900 2400 0 0 {name=N31 model=nmos_rvt nfin=4 l=20n}
T {same as N29} 960 2360 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 2370 0 0 {name=l143 lab=vctrl}
C {lab_pin.sym} 880 2400 0 0 {name=l144 lab=en1}
C {lab_pin.sym} 920 2430 0 0 {name=l145 lab=vpreset1}
C {lab_pin.sym} 920 2400 0 0 {name=l146 lab=vss}
C {pfet.sym} 1300 2400 0 0 {name=N32 model=pmos_rvt nfin=4 l=20n}
T {same as N29} 1360 2360 0 0 0.15 0.15 {}
C {lab_pin.sym} 1320 2370 0 0 {name=l147 lab=vctrl}
C {lab_pin.sym} 1280 2400 0 0 {name=l148 lab=en1b}
C {lab_pin.sym} 1320 2430 0 0 {name=l149 lab=vpreset1}
C {lab_pin.sym} 1320 2400 0 0 {name=l150 lab=vdd}
C {nfet.sym} 100 2600 0 0 {name=N33 model=nmos_rvt nfin=4 l=20n}
T {same as N29} 160 2560 0 0 0.15 0.15 {}
C {lab_pin.sym} 120 2570 0 0 {name=l151 lab=vctrl}
C {lab_pin.sym} 80 2600 0 0 {name=l152 lab=en2}
C {lab_pin.sym} 120 2630 0 0 {name=l153 lab=vpreset2}
C {lab_pin.sym} 120 2600 0 0 {name=l154 lab=vss}
C {pfet.sym} 500 2600 0 0 {name=N34 model=pmos_rvt nfin=4 l=20n}
T {same as N29} 560 2560 0 0 0.15 0.15 {}
C {lab_pin.sym} 520 2570 0 0 {name=l155 lab=vctrl}
C {lab_pin.sym} 480 2600 0 0 {name=l156 lab=en2b}
C {lab_pin.sym} 520 2630 0 0 {name=l157 lab=vpreset2}
C {lab_pin.sym} 520 2600 0 0 {name=l158 lab=vdd}
T {tap switches onto the buffer input} 0 2900 0 0 0.25 0.25 {}
C {nfet.sym} 100 3000 0 0 {name=N80 model=nmos_rvt nfin=2 l=20n}
T {drives only the buffer's input gates} 160 2960 0 0 0.15 0.15 {}
C {lab_pin.sym} 120 2970 0 0 {name=l159 lab=vsel}
C {lab_pin.sym} 80 3000 0 0 {name=l160 lab=en0}
C {lab_pin.sym} 120 3030 0 0 {name=l161 lab=vpreset0}
C {lab_pin.sym} 120 3000 0 0 {name=l162 lab=vss}
C {pfet.sym} 500 3000 0 0 {name=N81 model=pmos_rvt nfin=2 l=20n}
T {same as N80} 560 2960 0 0 0.15 0.15 {}
C {lab_pin.sym} 520 2970 0 0 {name=l163 lab=vsel}
C {lab_pin.sym} 480 3000 0 0 {name=l164 lab=en0b}
C {lab_pin.sym} 520 3030 0 0 {name=l165 lab=vpreset0}
C {lab_pin.sym} 520 3000 0 0 {name=l166 lab=vdd}
C {nfet.sym} 900 3000 0 0 {name=N82 model=nmos_rvt nfin=2 l=20n}
T {same as N80} 960 2960 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 2970 0 0 {name=l167 lab=vsel}
C {lab_pin.sym} 880 3000 0 0 {name=l168 lab=en1}
C {lab_pin.sym} 920 3030 0 0 {name=l169 lab=vpreset1}
C {lab_pin.sym} 920 3000 0 0 {name=l170 lab=vss}
C {pfet.sym} 1300 3000 0 0 {name=N83 model=pmos_rvt nfin=2 l=20n}
T {same as N80} 1360 2960 0 0 0.15 0.15 {}
C {lab_pin.sym} 1320 2970 0 0 {name=l171 lab=vsel}
C {lab_pin.sym} 1280 3000 0 0 {name=l172 lab=en1b}
C {lab_pin.sym} 1320 3030 0 0 {name=l173 lab=vpreset1}
C {lab_pin.sym} 1320 3000 0 0 {name=l174 lab=vdd}
C {nfet.sym} 100 3200 0 0 {name=N84 model=nmos_rvt nfin=2 l=20n}
T {same as N80} 160 3160 0 0 0.15 0.15 {}
C {lab_pin.sym} 120 3170 0 0 {name=l175 lab=vsel}
C {lab_pin.sym} 80 3200 0 0 {name=l176 lab=en2}
C {lab_pin.sym} 120 3230 0 0 {name=l177 lab=vpreset2}
C {lab_pin.sym} 120 3200 0 0 {name=l178 lab=vss}
C {pfet.sym} 500 3200 0 0 {name=N85 model=pmos_rvt nfin=2 l=20n}
T {same as N80} 560 3160 0 0 0.15 0.15 {}
C {lab_pin.sym} 520 3170 0 0 {name=l179 lab=vsel}
C {lab_pin.sym} 480 3200 0 0 {name=l180 lab=en2b}
C {lab_pin.sym} 520 3230 0 0 {name=l181 lab=vpreset2}
C {lab_pin.sym} 520 3200 0 0 {name=l182 lab=vdd}
C {nfet.sym} 900 3200 0 0 {name=N86 model=nmos_lvt nfin=1 l=20n}
T {holds the input low in lock} 960 3160 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 3170 0 0 {name=l183 lab=vsel}
C {lab_pin.sym} 880 3200 0 0 {name=l184 lab=presetb}
C {lab_pin.sym} 920 3230 0 0 {name=l185 lab=vss}
C {lab_pin.sym} 920 3200 0 0 {name=l186 lab=vss}
T {C1 buffer bias, on only during preset} 0 3500 0 0 0.25 0.25 {}
C {pfet.sym} 100 3600 0 0 {name=N50 model=pmos_lvt nfin=8 l=20n}
T {enable; wide, so R3 sets the current} 160 3560 0 0 0.15 0.15 {}
C {lab_pin.sym} 120 3570 0 0 {name=l187 lab=ba}
C {lab_pin.sym} 80 3600 0 0 {name=l188 lab=presetb}
C {lab_pin.sym} 120 3630 0 0 {name=l189 lab=vdd}
C {lab_pin.sym} 120 3600 0 0 {name=l190 lab=vdd}
C {res.sym} 500 3600 0 0 {name=R3 value="\{5k*rscale\}"}
T {about 40 uA} 560 3560 0 0 0.15 0.15 {}
C {lab_pin.sym} 500 3570 0 0 {name=l191 lab=ba}
C {lab_pin.sym} 500 3630 0 0 {name=l192 lab=nb}
C {nfet.sym} 900 3600 0 0 {name=N51 model=nmos_lvt nfin=4 l=40n}
T {tail reference} 960 3560 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 3570 0 0 {name=l193 lab=nb}
C {lab_pin.sym} 880 3600 0 0 {name=l194 lab=nb}
C {lab_pin.sym} 920 3630 0 0 {name=l195 lab=vss}
C {lab_pin.sym} 920 3600 0 0 {name=l196 lab=vss}
C {nfet.sym} 1300 3600 0 0 {name=N52 model=nmos_lvt nfin=1 l=20n}
T {holds the tails off in lock} 1360 3560 0 0 0.15 0.15 {}
C {lab_pin.sym} 1320 3570 0 0 {name=l197 lab=nb}
C {lab_pin.sym} 1280 3600 0 0 {name=l198 lab=presetb}
C {lab_pin.sym} 1320 3630 0 0 {name=l199 lab=vss}
C {lab_pin.sym} 1320 3600 0 0 {name=l200 lab=vss}
C {nfet.sym} 100 3800 0 0 {name=N53 model=nmos_lvt nfin=4 l=40n}
T {copy for the PMOS tail} 160 3760 0 0 0.15 0.15 {}
C {lab_pin.sym} 120 3770 0 0 {name=l201 lab=pb}
C {lab_pin.sym} 80 3800 0 0 {name=l202 lab=nb}
C {lab_pin.sym} 120 3830 0 0 {name=l203 lab=vss}
C {lab_pin.sym} 120 3800 0 0 {name=l204 lab=vss}
C {pfet.sym} 500 3800 0 0 {name=N54 model=pmos_lvt nfin=4 l=40n}
T {PMOS tail reference} 560 3760 0 0 0.15 0.15 {}
C {lab_pin.sym} 520 3770 0 0 {name=l205 lab=pb}
C {lab_pin.sym} 480 3800 0 0 {name=l206 lab=pb}
C {lab_pin.sym} 520 3830 0 0 {name=l207 lab=vdd}
C {lab_pin.sym} 520 3800 0 0 {name=l208 lab=vdd}
C {pfet.sym} 900 3800 0 0 {name=N55 model=pmos_lvt nfin=1 l=20n}
T {holds the PMOS tail off in lock} 960 3760 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 3770 0 0 {name=l209 lab=pb}
C {lab_pin.sym} 880 3800 0 0 {name=l210 lab=preset}
C {lab_pin.sym} 920 3830 0 0 {name=l211 lab=vdd}
C {lab_pin.sym} 920 3800 0 0 {name=l212 lab=vdd}
T {C1 buffer, NMOS-input half for the upper presets} 0 4100 0 0 0.25 0.25 {}
C {nfet.sym} 100 4200 0 0 {name=N60 model=nmos_lvt nfin=32 l=40n}
T {tail, 8 times N51; runs near triode at the low preset} 160 4160 0 0 0.15 0.15 {}
C {lab_pin.sym} 120 4170 0 0 {name=l213 lab=tn}
C {lab_pin.sym} 80 4200 0 0 {name=l214 lab=nb}
C {lab_pin.sym} 120 4230 0 0 {name=l215 lab=vss}
C {lab_pin.sym} 120 4200 0 0 {name=l216 lab=vss}
C {nfet.sym} 500 4200 0 0 {name=N61 model=nmos_slvt nfin=64 l=60n}
T {slvt, 64 fins: low Vgs leaves the tail headroom} 560 4160 0 0 0.15 0.15 {}
C {lab_pin.sym} 520 4170 0 0 {name=l217 lab=pd}
C {lab_pin.sym} 480 4200 0 0 {name=l218 lab=vsel}
C {lab_pin.sym} 520 4230 0 0 {name=l219 lab=tn}
C {lab_pin.sym} 520 4200 0 0 {name=l220 lab=vss}
C {nfet.sym} 900 4200 0 0 {name=N62 model=nmos_slvt nfin=64 l=60n}
T {same as N61, feedback from C1} 960 4160 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 4170 0 0 {name=l221 lab=on}
C {lab_pin.sym} 880 4200 0 0 {name=l222 lab=vz}
C {lab_pin.sym} 920 4230 0 0 {name=l223 lab=tn}
C {lab_pin.sym} 920 4200 0 0 {name=l224 lab=vss}
C {pfet.sym} 1300 4200 0 0 {name=N63 model=pmos_slvt nfin=32 l=100n}
T {mirror, long for gain} 1360 4160 0 0 0.15 0.15 {}
C {lab_pin.sym} 1320 4170 0 0 {name=l225 lab=pd}
C {lab_pin.sym} 1280 4200 0 0 {name=l226 lab=pd}
C {lab_pin.sym} 1320 4230 0 0 {name=l227 lab=vdd}
C {lab_pin.sym} 1320 4200 0 0 {name=l228 lab=vdd}
C {pfet.sym} 100 4400 0 0 {name=N64 model=pmos_slvt nfin=32 l=100n}
T {same as N63} 160 4360 0 0 0.15 0.15 {}
C {lab_pin.sym} 120 4370 0 0 {name=l229 lab=on}
C {lab_pin.sym} 80 4400 0 0 {name=l230 lab=pd}
C {lab_pin.sym} 120 4430 0 0 {name=l231 lab=vdd}
C {lab_pin.sym} 120 4400 0 0 {name=l232 lab=vdd}
C {pfet.sym} 500 4400 0 0 {name=N65 model=pmos_lvt nfin=1 l=20n}
T {off state: every node held at a rail} 560 4360 0 0 0.15 0.15 {}
C {lab_pin.sym} 520 4370 0 0 {name=l233 lab=pd}
C {lab_pin.sym} 480 4400 0 0 {name=l234 lab=preset}
C {lab_pin.sym} 520 4430 0 0 {name=l235 lab=vdd}
C {lab_pin.sym} 520 4400 0 0 {name=l236 lab=vdd}
C {pfet.sym} 900 4400 0 0 {name=N66 model=pmos_lvt nfin=1 l=20n}
T {off state} 960 4360 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 4370 0 0 {name=l237 lab=on}
C {lab_pin.sym} 880 4400 0 0 {name=l238 lab=preset}
C {lab_pin.sym} 920 4430 0 0 {name=l239 lab=vdd}
C {lab_pin.sym} 920 4400 0 0 {name=l240 lab=vdd}
C {pfet.sym} 1300 4400 0 0 {name=N67 model=pmos_lvt nfin=1 l=20n}
T {off state: pair cut off from both sides} 1360 4360 0 0 0.15 0.15 {}
C {lab_pin.sym} 1320 4370 0 0 {name=l241 lab=tn}
C {lab_pin.sym} 1280 4400 0 0 {name=l242 lab=preset}
C {lab_pin.sym} 1320 4430 0 0 {name=l243 lab=vdd}
C {lab_pin.sym} 1320 4400 0 0 {name=l244 lab=vdd}
C {nfet.sym} 100 4600 0 0 {name=N68 model=nmos_rvt nfin=8 l=20n}
T {output switch inside the feedback; rvt: low leakage in lock} 160 4560 0 0 0.15 0.15 {}
C {lab_pin.sym} 120 4570 0 0 {name=l245 lab=on}
C {lab_pin.sym} 80 4600 0 0 {name=l246 lab=preset}
C {lab_pin.sym} 120 4630 0 0 {name=l247 lab=vz}
C {lab_pin.sym} 120 4600 0 0 {name=l248 lab=vss}
C {pfet.sym} 500 4600 0 0 {name=N69 model=pmos_rvt nfin=8 l=20n}
T {same as N68} 560 4560 0 0 0.15 0.15 {}
C {lab_pin.sym} 520 4570 0 0 {name=l249 lab=on}
C {lab_pin.sym} 480 4600 0 0 {name=l250 lab=presetb}
C {lab_pin.sym} 520 4630 0 0 {name=l251 lab=vz}
C {lab_pin.sym} 520 4600 0 0 {name=l252 lab=vdd}
T {C1 buffer, PMOS-input half for the lower presets} 0 4900 0 0 0.25 0.25 {}
C {pfet.sym} 100 5000 0 0 {name=N70 model=pmos_lvt nfin=32 l=40n}
T {tail, 8 times N54} 160 4960 0 0 0.15 0.15 {}
C {lab_pin.sym} 120 4970 0 0 {name=l253 lab=tp}
C {lab_pin.sym} 80 5000 0 0 {name=l254 lab=pb}
C {lab_pin.sym} 120 5030 0 0 {name=l255 lab=vdd}
C {lab_pin.sym} 120 5000 0 0 {name=l256 lab=vdd}
C {pfet.sym} 500 5000 0 0 {name=N71 model=pmos_slvt nfin=64 l=60n}
T {same as N61} 560 4960 0 0 0.15 0.15 {}
C {lab_pin.sym} 520 4970 0 0 {name=l257 lab=nd}
C {lab_pin.sym} 480 5000 0 0 {name=l258 lab=vsel}
C {lab_pin.sym} 520 5030 0 0 {name=l259 lab=tp}
C {lab_pin.sym} 520 5000 0 0 {name=l260 lab=vdd}
C {pfet.sym} 900 5000 0 0 {name=N72 model=pmos_slvt nfin=64 l=60n}
T {same as N71, feedback from C1} 960 4960 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 4970 0 0 {name=l261 lab=op}
C {lab_pin.sym} 880 5000 0 0 {name=l262 lab=vz}
C {lab_pin.sym} 920 5030 0 0 {name=l263 lab=tp}
C {lab_pin.sym} 920 5000 0 0 {name=l264 lab=vdd}
C {nfet.sym} 1300 5000 0 0 {name=N73 model=nmos_slvt nfin=32 l=100n}
T {mirror, long for gain} 1360 4960 0 0 0.15 0.15 {}
C {lab_pin.sym} 1320 4970 0 0 {name=l265 lab=nd}
C {lab_pin.sym} 1280 5000 0 0 {name=l266 lab=nd}
C {lab_pin.sym} 1320 5030 0 0 {name=l267 lab=vss}
C {lab_pin.sym} 1320 5000 0 0 {name=l268 lab=vss}
C {nfet.sym} 100 5200 0 0 {name=N74 model=nmos_slvt nfin=32 l=100n}
T {same as N73} 160 5160 0 0 0.15 0.15 {}
C {lab_pin.sym} 120 5170 0 0 {name=l269 lab=op}
C {lab_pin.sym} 80 5200 0 0 {name=l270 lab=nd}
C {lab_pin.sym} 120 5230 0 0 {name=l271 lab=vss}
C {lab_pin.sym} 120 5200 0 0 {name=l272 lab=vss}
C {nfet.sym} 500 5200 0 0 {name=N75 model=nmos_lvt nfin=1 l=20n}
T {off state} 560 5160 0 0 0.15 0.15 {}
C {lab_pin.sym} 520 5170 0 0 {name=l273 lab=nd}
C {lab_pin.sym} 480 5200 0 0 {name=l274 lab=presetb}
C {lab_pin.sym} 520 5230 0 0 {name=l275 lab=vss}
C {lab_pin.sym} 520 5200 0 0 {name=l276 lab=vss}
C {nfet.sym} 900 5200 0 0 {name=N76 model=nmos_lvt nfin=1 l=20n}
T {off state} 960 5160 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 5170 0 0 {name=l277 lab=op}
C {lab_pin.sym} 880 5200 0 0 {name=l278 lab=presetb}
C {lab_pin.sym} 920 5230 0 0 {name=l279 lab=vss}
C {lab_pin.sym} 920 5200 0 0 {name=l280 lab=vss}
C {nfet.sym} 1300 5200 0 0 {name=N77 model=nmos_lvt nfin=1 l=20n}
T {off state} 1360 5160 0 0 0.15 0.15 {}
C {lab_pin.sym} 1320 5170 0 0 {name=l281 lab=tp}
C {lab_pin.sym} 1280 5200 0 0 {name=l282 lab=presetb}
C {lab_pin.sym} 1320 5230 0 0 {name=l283 lab=vss}
C {lab_pin.sym} 1320 5200 0 0 {name=l284 lab=vss}
C {nfet.sym} 100 5400 0 0 {name=N78 model=nmos_rvt nfin=8 l=20n}
T {same as N68} 160 5360 0 0 0.15 0.15 {}
C {lab_pin.sym} 120 5370 0 0 {name=l285 lab=op}
C {lab_pin.sym} 80 5400 0 0 {name=l286 lab=preset}
C {lab_pin.sym} 120 5430 0 0 {name=l287 lab=vz}
C {lab_pin.sym} 120 5400 0 0 {name=l288 lab=vss}
C {pfet.sym} 500 5400 0 0 {name=N79 model=pmos_rvt nfin=8 l=20n}
T {same as N68} 560 5360 0 0 0.15 0.15 {}
C {lab_pin.sym} 520 5370 0 0 {name=l289 lab=op}
C {lab_pin.sym} 480 5400 0 0 {name=l290 lab=presetb}
C {lab_pin.sym} 520 5430 0 0 {name=l291 lab=vz}
C {lab_pin.sym} 520 5400 0 0 {name=l292 lab=vdd}
C {iopin.sym} -200 -100 0 0 {name=p1 lab=vctrl}
C {ipin.sym} -200 -60 0 0 {name=p2 lab=preset}
C {ipin.sym} -200 -20 0 0 {name=p3 lab=psel1}
C {ipin.sym} -200 20 0 0 {name=p4 lab=psel0}
C {ipin.sym} -200 60 0 0 {name=p5 lab=vpreset2}
C {ipin.sym} -200 100 0 0 {name=p6 lab=vpreset1}
C {ipin.sym} -200 140 0 0 {name=p7 lab=vpreset0}
C {iopin.sym} -200 180 0 0 {name=p8 lab=vdd}
C {iopin.sym} -200 220 0 0 {name=p9 lab=vss}
