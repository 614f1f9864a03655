v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {divider.sch   Divide by 16, 14 or 12} 0 -260 0 0 0.4 0.4 {}
T {reset and divide-by-2} 0 -200 0 0 0.25 0.25 {}
C {pfet.sym} 100 -100 0 0 {name=N1 model=pmos_lvt nfin=1 l=20n}
T {1 fin: static during a run} 160 -140 0 0 0.15 0.15 {}
C {lab_pin.sym} 120 -130 0 0 {name=l1 lab=rstb}
C {lab_pin.sym} 80 -100 0 0 {name=l2 lab=rst}
C {lab_pin.sym} 120 -70 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 120 -100 0 0 {name=l4 lab=vdd}
C {nfet.sym} 100 40 0 0 {name=N2 model=nmos_lvt nfin=1 l=20n}
T {1 fin: static during a run} 160 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 120 10 0 0 {name=l5 lab=rstb}
C {lab_pin.sym} 80 40 0 0 {name=l6 lab=rst}
C {lab_pin.sym} 120 70 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 120 40 0 0 {name=l8 lab=vss}
C {pfet.sym} 100 180 0 0 {name=N3 model=pmos_lvt nfin=1 l=20n}
T {1 fin: release waits for a low clock} 160 140 0 0 0.15 0.15 {}
C {lab_pin.sym} 120 150 0 0 {name=l9 lab=rel_s}
C {lab_pin.sym} 80 180 0 0 {name=l10 lab=rst}
C {lab_pin.sym} 120 210 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 120 180 0 0 {name=l12 lab=vdd}
C {pfet.sym} 100 320 0 0 {name=N4 model=pmos_lvt nfin=1 l=20n}
T {1 fin: light load on the input clock} 160 280 0 0 0.15 0.15 {}
C {lab_pin.sym} 120 290 0 0 {name=l13 lab=rel}
C {lab_pin.sym} 80 320 0 0 {name=l14 lab=clk}
C {lab_pin.sym} 120 350 0 0 {name=l15 lab=rel_s}
C {lab_pin.sym} 120 320 0 0 {name=l16 lab=vdd}
C {nfet.sym} 100 460 0 0 {name=N5 model=nmos_lvt nfin=1 l=20n}
T {1 fin: reset asserts at once} 160 420 0 0 0.15 0.15 {}
C {lab_pin.sym} 120 430 0 0 {name=l17 lab=rel}
C {lab_pin.sym} 80 460 0 0 {name=l18 lab=rst}
C {lab_pin.sym} 120 490 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 120 460 0 0 {name=l20 lab=vss}
C {pfet.sym} 100 600 0 0 {name=N6 model=pmos_lvt nfin=1 l=20n}
T {1 fin: drives the divide-by-2 reset} 160 560 0 0 0.15 0.15 {}
C {lab_pin.sym} 120 570 0 0 {name=l21 lab=rst2}
C {lab_pin.sym} 80 600 0 0 {name=l22 lab=rel}
C {lab_pin.sym} 120 630 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 120 600 0 0 {name=l24 lab=vdd}
C {nfet.sym} 100 740 0 0 {name=N7 model=nmos_lvt nfin=1 l=20n}
T {1 fin: drives the divide-by-2 reset} 160 700 0 0 0.15 0.15 {}
C {lab_pin.sym} 120 710 0 0 {name=l25 lab=rst2}
C {lab_pin.sym} 80 740 0 0 {name=l26 lab=rel}
C {lab_pin.sym} 120 770 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 120 740 0 0 {name=l28 lab=vss}
C {pfet.sym} 100 880 0 0 {name=N8 model=pmos_lvt nfin=2 l=20n}
T {2 fins: toggles at the full input rate} 160 840 0 0 0.15 0.15 {}
C {lab_pin.sym} 120 850 0 0 {name=l29 lab=pre_s1}
C {lab_pin.sym} 80 880 0 0 {name=l30 lab=ck2}
C {lab_pin.sym} 120 910 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 120 880 0 0 {name=l32 lab=vdd}
C {pfet.sym} 100 1020 0 0 {name=N9 model=pmos_lvt nfin=2 l=20n}
T {as the data device in its stack} 160 980 0 0 0.15 0.15 {}
C {lab_pin.sym} 120 990 0 0 {name=l33 lab=pre_x}
C {lab_pin.sym} 80 1020 0 0 {name=l34 lab=clk}
C {lab_pin.sym} 120 1050 0 0 {name=l35 lab=pre_s1}
C {lab_pin.sym} 120 1020 0 0 {name=l36 lab=vdd}
C {nfet.sym} 100 1160 0 0 {name=N10 model=nmos_lvt nfin=2 l=20n}
T {as the pull-up stack} 160 1120 0 0 0.15 0.15 {}
C {lab_pin.sym} 120 1130 0 0 {name=l37 lab=pre_x}
C {lab_pin.sym} 80 1160 0 0 {name=l38 lab=ck2}
C {lab_pin.sym} 120 1190 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 120 1160 0 0 {name=l40 lab=vss}
C {pfet.sym} 100 1300 0 0 {name=N11 model=pmos_lvt nfin=3 l=20n}
T {3 fins: precharge within half a clock} 160 1260 0 0 0.15 0.15 {}
C {lab_pin.sym} 120 1270 0 0 {name=l41 lab=pre_y}
C {lab_pin.sym} 80 1300 0 0 {name=l42 lab=clk}
C {lab_pin.sym} 120 1330 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 120 1300 0 0 {name=l44 lab=vdd}
C {nfet.sym} 100 1440 0 0 {name=N12 model=nmos_lvt nfin=3 l=20n}
T {3 fins: second stage falls before the output can dip} 160 1400 0 0 0.15 0.15 {}
C {lab_pin.sym} 120 1410 0 0 {name=l45 lab=pre_y}
C {lab_pin.sym} 80 1440 0 0 {name=l46 lab=pre_x}
C {lab_pin.sym} 120 1470 0 0 {name=l47 lab=pre_s2}
C {lab_pin.sym} 120 1440 0 0 {name=l48 lab=vss}
T {reset and divide-by-2 (cont.)} 520 -200 0 0 0.25 0.25 {}
C {nfet.sym} 620 -100 0 0 {name=N13 model=nmos_lvt nfin=3 l=20n}
T {as the device above} 680 -140 0 0 0.15 0.15 {}
C {lab_pin.sym} 640 -130 0 0 {name=l49 lab=pre_s2}
C {lab_pin.sym} 600 -100 0 0 {name=l50 lab=clk}
C {lab_pin.sym} 640 -70 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 640 -100 0 0 {name=l52 lab=vss}
C {pfet.sym} 620 40 0 0 {name=N14 model=pmos_lvt nfin=2 l=20n}
T {2 fins: drives the counter clocks} 680 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 640 10 0 0 {name=l53 lab=pre_s3}
C {lab_pin.sym} 600 40 0 0 {name=l54 lab=pre_y}
C {lab_pin.sym} 640 70 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 640 40 0 0 {name=l56 lab=vdd}
C {pfet.sym} 620 180 0 0 {name=N15 model=pmos_lvt nfin=2 l=20n}
T {as the pull-up, opens it in reset} 680 140 0 0 0.15 0.15 {}
C {lab_pin.sym} 640 150 0 0 {name=l57 lab=ck2}
C {lab_pin.sym} 600 180 0 0 {name=l58 lab=rst2}
C {lab_pin.sym} 640 210 0 0 {name=l59 lab=pre_s3}
C {lab_pin.sym} 640 180 0 0 {name=l60 lab=vdd}
C {nfet.sym} 620 320 0 0 {name=N16 model=nmos_lvt nfin=2 l=20n}
T {as the data device below} 680 280 0 0 0.15 0.15 {}
C {lab_pin.sym} 640 290 0 0 {name=l61 lab=ck2}
C {lab_pin.sym} 600 320 0 0 {name=l62 lab=clk}
C {lab_pin.sym} 640 350 0 0 {name=l63 lab=pre_s4}
C {lab_pin.sym} 640 320 0 0 {name=l64 lab=vss}
C {nfet.sym} 620 460 0 0 {name=N17 model=nmos_lvt nfin=2 l=20n}
T {2 fins: weaker than the second stage against the output dip} 680 420 0 0 0.15 0.15 {}
C {lab_pin.sym} 640 430 0 0 {name=l65 lab=pre_s4}
C {lab_pin.sym} 600 460 0 0 {name=l66 lab=pre_y}
C {lab_pin.sym} 640 490 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 640 460 0 0 {name=l68 lab=vss}
C {nfet.sym} 620 600 0 0 {name=N18 model=nmos_lvt nfin=1 l=20n}
T {1 fin: static reset, output held low} 680 560 0 0 0.15 0.15 {}
C {lab_pin.sym} 640 570 0 0 {name=l69 lab=ck2}
C {lab_pin.sym} 600 600 0 0 {name=l70 lab=rst2}
C {lab_pin.sym} 640 630 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 640 600 0 0 {name=l72 lab=vss}
T {Johnson flops 1 and 2} 1040 -200 0 0 0.25 0.25 {}
C {pfet.sym} 1140 -100 0 0 {name=N19 model=pmos_lvt nfin=1 l=20n}
T {1 fin: runs at half the input rate} 1200 -140 0 0 0.15 0.15 {}
C {lab_pin.sym} 1160 -130 0 0 {name=l73 lab=f1_s1}
C {lab_pin.sym} 1120 -100 0 0 {name=l74 lab=i1}
C {lab_pin.sym} 1160 -70 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 1160 -100 0 0 {name=l76 lab=vdd}
C {pfet.sym} 1140 40 0 0 {name=N20 model=pmos_lvt nfin=1 l=20n}
T {as the data device in its stack} 1200 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 1160 10 0 0 {name=l77 lab=f1_x}
C {lab_pin.sym} 1120 40 0 0 {name=l78 lab=ck2}
C {lab_pin.sym} 1160 70 0 0 {name=l79 lab=f1_s1}
C {lab_pin.sym} 1160 40 0 0 {name=l80 lab=vdd}
C {nfet.sym} 1140 180 0 0 {name=N21 model=nmos_lvt nfin=1 l=20n}
T {as the pull-up stack} 1200 140 0 0 0.15 0.15 {}
C {lab_pin.sym} 1160 150 0 0 {name=l81 lab=f1_x}
C {lab_pin.sym} 1120 180 0 0 {name=l82 lab=i1}
C {lab_pin.sym} 1160 210 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 1160 180 0 0 {name=l84 lab=vss}
C {pfet.sym} 1140 320 0 0 {name=N22 model=pmos_lvt nfin=2 l=20n}
T {2 fins: precharge within half a clock} 1200 280 0 0 0.15 0.15 {}
C {lab_pin.sym} 1160 290 0 0 {name=l85 lab=f1_y}
C {lab_pin.sym} 1120 320 0 0 {name=l86 lab=ck2}
C {lab_pin.sym} 1160 350 0 0 {name=l87 lab=vdd}
C {lab_pin.sym} 1160 320 0 0 {name=l88 lab=vdd}
C {nfet.sym} 1140 460 0 0 {name=N23 model=nmos_lvt nfin=2 l=20n}
T {2 fins: second stage falls before the output can dip} 1200 420 0 0 0.15 0.15 {}
C {lab_pin.sym} 1160 430 0 0 {name=l89 lab=f1_y}
C {lab_pin.sym} 1120 460 0 0 {name=l90 lab=f1_x}
C {lab_pin.sym} 1160 490 0 0 {name=l91 lab=f1_s2}
C {lab_pin.sym} 1160 460 0 0 {name=l92 lab=vss}
C {nfet.sym} 1140 600 0 0 {name=N24 model=nmos_lvt nfin=2 l=20n}
T {as the device above} 1200 560 0 0 0.15 0.15 {}
C {lab_pin.sym} 1160 570 0 0 {name=l93 lab=f1_s2}
C {lab_pin.sym} 1120 600 0 0 {name=l94 lab=ck2}
C {lab_pin.sym} 1160 630 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 1160 600 0 0 {name=l96 lab=vss}
C {pfet.sym} 1140 740 0 0 {name=N25 model=pmos_lvt nfin=1 l=20n}
T {1 fin: drives one stage and a gate} 1200 700 0 0 0.15 0.15 {}
C {lab_pin.sym} 1160 710 0 0 {name=l97 lab=o1}
C {lab_pin.sym} 1120 740 0 0 {name=l98 lab=f1_y}
C {lab_pin.sym} 1160 770 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 1160 740 0 0 {name=l100 lab=vdd}
C {pfet.sym} 1140 880 0 0 {name=N26 model=pmos_lvt nfin=1 l=20n}
T {1 fin: static reset, output held high} 1200 840 0 0 0.15 0.15 {}
C {lab_pin.sym} 1160 850 0 0 {name=l101 lab=o1}
C {lab_pin.sym} 1120 880 0 0 {name=l102 lab=rstb}
C {lab_pin.sym} 1160 910 0 0 {name=l103 lab=vdd}
C {lab_pin.sym} 1160 880 0 0 {name=l104 lab=vdd}
C {nfet.sym} 1140 1020 0 0 {name=N27 model=nmos_lvt nfin=1 l=20n}
T {as the data device below} 1200 980 0 0 0.15 0.15 {}
C {lab_pin.sym} 1160 990 0 0 {name=l105 lab=o1}
C {lab_pin.sym} 1120 1020 0 0 {name=l106 lab=ck2}
C {lab_pin.sym} 1160 1050 0 0 {name=l107 lab=f1_s4}
C {lab_pin.sym} 1160 1020 0 0 {name=l108 lab=vss}
C {nfet.sym} 1140 1160 0 0 {name=N28 model=nmos_lvt nfin=1 l=20n}
T {1 fin: weaker than the second stage against the output dip} 1200 1120 0 0 0.15 0.15 {}
C {lab_pin.sym} 1160 1130 0 0 {name=l109 lab=f1_s4}
C {lab_pin.sym} 1120 1160 0 0 {name=l110 lab=f1_y}
C {lab_pin.sym} 1160 1190 0 0 {name=l111 lab=f1_s5}
C {lab_pin.sym} 1160 1160 0 0 {name=l112 lab=vss}
C {nfet.sym} 1140 1300 0 0 {name=N29 model=nmos_lvt nfin=1 l=20n}
T {as the stack, opens it in reset} 1200 1260 0 0 0.15 0.15 {}
C {lab_pin.sym} 1160 1270 0 0 {name=l113 lab=f1_s5}
C {lab_pin.sym} 1120 1300 0 0 {name=l114 lab=rstb}
C {lab_pin.sym} 1160 1330 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 1160 1300 0 0 {name=l116 lab=vss}
C {pfet.sym} 1140 1440 0 0 {name=N30 model=pmos_lvt nfin=1 l=20n}
T {1 fin: runs at half the input rate} 1200 1400 0 0 0.15 0.15 {}
C {lab_pin.sym} 1160 1410 0 0 {name=l117 lab=f2_s1}
C {lab_pin.sym} 1120 1440 0 0 {name=l118 lab=o1}
C {lab_pin.sym} 1160 1470 0 0 {name=l119 lab=vdd}
C {lab_pin.sym} 1160 1440 0 0 {name=l120 lab=vdd}
T {Johnson flops 1 and 2 (cont.)} 1560 -200 0 0 0.25 0.25 {}
C {pfet.sym} 1660 -100 0 0 {name=N31 model=pmos_lvt nfin=1 l=20n}
T {as the data device in its stack} 1720 -140 0 0 0.15 0.15 {}
C {lab_pin.sym} 1680 -130 0 0 {name=l121 lab=f2_x}
C {lab_pin.sym} 1640 -100 0 0 {name=l122 lab=ck2}
C {lab_pin.sym} 1680 -70 0 0 {name=l123 lab=f2_s1}
C {lab_pin.sym} 1680 -100 0 0 {name=l124 lab=vdd}
C {nfet.sym} 1660 40 0 0 {name=N32 model=nmos_lvt nfin=1 l=20n}
T {as the pull-up stack} 1720 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 1680 10 0 0 {name=l125 lab=f2_x}
C {lab_pin.sym} 1640 40 0 0 {name=l126 lab=o1}
C {lab_pin.sym} 1680 70 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 1680 40 0 0 {name=l128 lab=vss}
C {pfet.sym} 1660 180 0 0 {name=N33 model=pmos_lvt nfin=2 l=20n}
T {2 fins: precharge within half a clock} 1720 140 0 0 0.15 0.15 {}
C {lab_pin.sym} 1680 150 0 0 {name=l129 lab=f2_y}
C {lab_pin.sym} 1640 180 0 0 {name=l130 lab=ck2}
C {lab_pin.sym} 1680 210 0 0 {name=l131 lab=vdd}
C {lab_pin.sym} 1680 180 0 0 {name=l132 lab=vdd}
C {nfet.sym} 1660 320 0 0 {name=N34 model=nmos_lvt nfin=2 l=20n}
T {2 fins: second stage falls before the output can dip} 1720 280 0 0 0.15 0.15 {}
C {lab_pin.sym} 1680 290 0 0 {name=l133 lab=f2_y}
C {lab_pin.sym} 1640 320 0 0 {name=l134 lab=f2_x}
C {lab_pin.sym} 1680 350 0 0 {name=l135 lab=f2_s2}
C {lab_pin.sym} 1680 320 0 0 {name=l136 lab=vss}
C {nfet.sym} 1660 460 0 0 {name=N35 model=nmos_lvt nfin=2 l=20n}
T {as the device above} 1720 420 0 0 0.15 0.15 {}
C {lab_pin.sym} 1680 430 0 0 {name=l137 lab=f2_s2}
C {lab_pin.sym} 1640 460 0 0 {name=l138 lab=ck2}
C {lab_pin.sym} 1680 490 0 0 {name=l139 lab=vss}
C {lab_pin.sym} 1680 460 0 0 {name=l140 lab=vss}
C {pfet.sym} 1660 600 0 0 {name=N36 model=pmos_lvt nfin=1 l=20n}
T {1 fin: drives one stage and a gate} 1720 560 0 0 0.15 0.15 {}
C {lab_pin.sym} 1680 570 0 0 {name=l141 lab=f2_s3}
C {lab_pin.sym} 1640 600 0 0 {name=l142 lab=f2_y}
C {lab_pin.sym} 1680 630 0 0 {name=l143 lab=vdd}
C {lab_pin.sym} 1680 600 0 0 {name=l144 lab=vdd}
C {pfet.sym} 1660 740 0 0 {name=N37 model=pmos_lvt nfin=1 l=20n}
T {as the pull-up, opens it in reset} 1720 700 0 0 0.15 0.15 {}
C {lab_pin.sym} 1680 710 0 0 {name=l145 lab=o2}
C {lab_pin.sym} 1640 740 0 0 {name=l146 lab=rst}
C {lab_pin.sym} 1680 770 0 0 {name=l147 lab=f2_s3}
C {lab_pin.sym} 1680 740 0 0 {name=l148 lab=vdd}
C {nfet.sym} 1660 880 0 0 {name=N38 model=nmos_lvt nfin=1 l=20n}
T {as the data device below} 1720 840 0 0 0.15 0.15 {}
C {lab_pin.sym} 1680 850 0 0 {name=l149 lab=o2}
C {lab_pin.sym} 1640 880 0 0 {name=l150 lab=ck2}
C {lab_pin.sym} 1680 910 0 0 {name=l151 lab=f2_s4}
C {lab_pin.sym} 1680 880 0 0 {name=l152 lab=vss}
C {nfet.sym} 1660 1020 0 0 {name=N39 model=nmos_lvt nfin=1 l=20n}
T {1 fin: weaker than the second stage against the output dip} 1720 980 0 0 0.15 0.15 {}
C {lab_pin.sym} 1680 990 0 0 {name=l153 lab=f2_s4}
C {lab_pin.sym} 1640 1020 0 0 {name=l154 lab=f2_y}
C {lab_pin.sym} 1680 1050 0 0 {name=l155 lab=vss}
C {lab_pin.sym} 1680 1020 0 0 {name=l156 lab=vss}
C {nfet.sym} 1660 1160 0 0 {name=N40 model=nmos_lvt nfin=1 l=20n}
T {1 fin: static reset, output held low} 1720 1120 0 0 0.15 0.15 {}
C {lab_pin.sym} 1680 1130 0 0 {name=l157 lab=o2}
C {lab_pin.sym} 1640 1160 0 0 {name=l158 lab=rst}
C {lab_pin.sym} 1680 1190 0 0 {name=l159 lab=vss}
C {lab_pin.sym} 1680 1160 0 0 {name=l160 lab=vss}
T {Johnson flops 3 and 4} 2080 -200 0 0 0.25 0.25 {}
C {pfet.sym} 2180 -100 0 0 {name=N41 model=pmos_lvt nfin=1 l=20n}
T {1 fin: runs at half the input rate} 2240 -140 0 0 0.15 0.15 {}
C {lab_pin.sym} 2200 -130 0 0 {name=l161 lab=f3_s1}
C {lab_pin.sym} 2160 -100 0 0 {name=l162 lab=i3}
C {lab_pin.sym} 2200 -70 0 0 {name=l163 lab=vdd}
C {lab_pin.sym} 2200 -100 0 0 {name=l164 lab=vdd}
C {pfet.sym} 2180 40 0 0 {name=N42 model=pmos_lvt nfin=1 l=20n}
T {as the data device in its stack} 2240 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 2200 10 0 0 {name=l165 lab=f3_x}
C {lab_pin.sym} 2160 40 0 0 {name=l166 lab=ck2}
C {lab_pin.sym} 2200 70 0 0 {name=l167 lab=f3_s1}
C {lab_pin.sym} 2200 40 0 0 {name=l168 lab=vdd}
C {nfet.sym} 2180 180 0 0 {name=N43 model=nmos_lvt nfin=1 l=20n}
T {as the pull-up stack} 2240 140 0 0 0.15 0.15 {}
C {lab_pin.sym} 2200 150 0 0 {name=l169 lab=f3_x}
C {lab_pin.sym} 2160 180 0 0 {name=l170 lab=i3}
C {lab_pin.sym} 2200 210 0 0 {name=l171 lab=vss}
C {lab_pin.sym} 2200 180 0 0 {name=l172 lab=vss}
C {pfet.sym} 2180 320 0 0 {name=N44 model=pmos_lvt nfin=2 l=20n}
T {2 fins: precharge within half a clock} 2240 280 0 0 0.15 0.15 {}
C {lab_pin.sym} 2200 290 0 0 {name=l173 lab=f3_y}
C {lab_pin.sym} 2160 320 0 0 {name=l174 lab=ck2}
C {lab_pin.sym} 2200 350 0 0 {name=l175 lab=vdd}
C {lab_pin.sym} 2200 320 0 0 {name=l176 lab=vdd}
C {nfet.sym} 2180 460 0 0 {name=N45 model=nmos_lvt nfin=2 l=20n}
T {2 fins: second stage falls before the output can dip} 2240 420 0 0 0.15 0.15 {}
C {lab_pin.sym} 2200 430 0 0 {name=l177 lab=f3_y}
C {lab_pin.sym} 2160 460 0 0 {name=l178 lab=f3_x}
C {lab_pin.sym} 2200 490 0 0 {name=l179 lab=f3_s2}
C {lab_pin.sym} 2200 460 0 0 {name=l180 lab=vss}
C {nfet.sym} 2180 600 0 0 {name=N46 model=nmos_lvt nfin=2 l=20n}
T {as the device above} 2240 560 0 0 0.15 0.15 {}
C {lab_pin.sym} 2200 570 0 0 {name=l181 lab=f3_s2}
C {lab_pin.sym} 2160 600 0 0 {name=l182 lab=ck2}
C {lab_pin.sym} 2200 630 0 0 {name=l183 lab=vss}
C {lab_pin.sym} 2200 600 0 0 {name=l184 lab=vss}
C {pfet.sym} 2180 740 0 0 {name=N47 model=pmos_lvt nfin=1 l=20n}
T {1 fin: drives one stage and a gate} 2240 700 0 0 0.15 0.15 {}
C {lab_pin.sym} 2200 710 0 0 {name=l185 lab=o3}
C {lab_pin.sym} 2160 740 0 0 {name=l186 lab=f3_y}
C {lab_pin.sym} 2200 770 0 0 {name=l187 lab=vdd}
C {lab_pin.sym} 2200 740 0 0 {name=l188 lab=vdd}
C {pfet.sym} 2180 880 0 0 {name=N48 model=pmos_lvt nfin=1 l=20n}
T {1 fin: static reset, output held high} 2240 840 0 0 0.15 0.15 {}
C {lab_pin.sym} 2200 850 0 0 {name=l189 lab=o3}
C {lab_pin.sym} 2160 880 0 0 {name=l190 lab=rstb}
C {lab_pin.sym} 2200 910 0 0 {name=l191 lab=vdd}
C {lab_pin.sym} 2200 880 0 0 {name=l192 lab=vdd}
C {nfet.sym} 2180 1020 0 0 {name=N49 model=nmos_lvt nfin=1 l=20n}
T {as the data device below} 2240 980 0 0 0.15 0.15 {}
C {lab_pin.sym} 2200 990 0 0 {name=l193 lab=o3}
C {lab_pin.sym} 2160 1020 0 0 {name=l194 lab=ck2}
C {lab_pin.sym} 2200 1050 0 0 {name=l195 lab=f3_s4}
C {lab_pin.sym} 2200 1020 0 0 {name=l196 lab=vss}
C {nfet.sym} 2180 1160 0 0 {name=N50 model=nmos_lvt nfin=1 l=20n}
T {1 fin: weaker than the second stage against the output dip} 2240 1120 0 0 0.15 0.15 {}
C {lab_pin.sym} 2200 1130 0 0 {name=l197 lab=f3_s4}
C {lab_pin.sym} 2160 1160 0 0 {name=l198 lab=f3_y}
C {lab_pin.sym} 2200 1190 0 0 {name=l199 lab=f3_s5}
C {lab_pin.sym} 2200 1160 0 0 {name=l200 lab=vss}
C {nfet.sym} 2180 1300 0 0 {name=N51 model=nmos_lvt nfin=1 l=20n}
T {as the stack, opens it in reset} 2240 1260 0 0 0.15 0.15 {}
C {lab_pin.sym} 2200 1270 0 0 {name=l201 lab=f3_s5}
C {lab_pin.sym} 2160 1300 0 0 {name=l202 lab=rstb}
C {lab_pin.sym} 2200 1330 0 0 {name=l203 lab=vss}
C {lab_pin.sym} 2200 1300 0 0 {name=l204 lab=vss}
C {pfet.sym} 2180 1440 0 0 {name=N52 model=pmos_lvt nfin=1 l=20n}
T {1 fin: runs at half the input rate} 2240 1400 0 0 0.15 0.15 {}
C {lab_pin.sym} 2200 1410 0 0 {name=l205 lab=f4_s1}
C {lab_pin.sym} 2160 1440 0 0 {name=l206 lab=o3}
C {lab_pin.sym} 2200 1470 0 0 {name=l207 lab=vdd}
C {lab_pin.sym} 2200 1440 0 0 {name=l208 lab=vdd}
T {Johnson flops 3 and 4 (cont.)} 2600 -200 0 0 0.25 0.25 {}
C {pfet.sym} 2700 -100 0 0 {name=N53 model=pmos_lvt nfin=1 l=20n}
T {as the data device in its stack} 2760 -140 0 0 0.15 0.15 {}
C {lab_pin.sym} 2720 -130 0 0 {name=l209 lab=f4_x}
C {lab_pin.sym} 2680 -100 0 0 {name=l210 lab=ck2}
C {lab_pin.sym} 2720 -70 0 0 {name=l211 lab=f4_s1}
C {lab_pin.sym} 2720 -100 0 0 {name=l212 lab=vdd}
C {nfet.sym} 2700 40 0 0 {name=N54 model=nmos_lvt nfin=1 l=20n}
T {as the pull-up stack} 2760 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 2720 10 0 0 {name=l213 lab=f4_x}
C {lab_pin.sym} 2680 40 0 0 {name=l214 lab=o3}
C {lab_pin.sym} 2720 70 0 0 {name=l215 lab=vss}
C {lab_pin.sym} 2720 40 0 0 {name=l216 lab=vss}
C {pfet.sym} 2700 180 0 0 {name=N55 model=pmos_lvt nfin=2 l=20n}
T {2 fins: precharge within half a clock} 2760 140 0 0 0.15 0.15 {}
C {lab_pin.sym} 2720 150 0 0 {name=l217 lab=f4_y}
C {lab_pin.sym} 2680 180 0 0 {name=l218 lab=ck2}
C {lab_pin.sym} 2720 210 0 0 {name=l219 lab=vdd}
C {lab_pin.sym} 2720 180 0 0 {name=l220 lab=vdd}
C {nfet.sym} 2700 320 0 0 {name=N56 model=nmos_lvt nfin=2 l=20n}
T {2 fins: second stage falls before the output can dip} 2760 280 0 0 0.15 0.15 {}
C {lab_pin.sym} 2720 290 0 0 {name=l221 lab=f4_y}
C {lab_pin.sym} 2680 320 0 0 {name=l222 lab=f4_x}
C {lab_pin.sym} 2720 350 0 0 {name=l223 lab=f4_s2}
C {lab_pin.sym} 2720 320 0 0 {name=l224 lab=vss}
C {nfet.sym} 2700 460 0 0 {name=N57 model=nmos_lvt nfin=2 l=20n}
T {as the device above} 2760 420 0 0 0.15 0.15 {}
C {lab_pin.sym} 2720 430 0 0 {name=l225 lab=f4_s2}
C {lab_pin.sym} 2680 460 0 0 {name=l226 lab=ck2}
C {lab_pin.sym} 2720 490 0 0 {name=l227 lab=vss}
C {lab_pin.sym} 2720 460 0 0 {name=l228 lab=vss}
C {pfet.sym} 2700 600 0 0 {name=N58 model=pmos_lvt nfin=1 l=20n}
T {1 fin: drives one stage and a gate} 2760 560 0 0 0.15 0.15 {}
C {lab_pin.sym} 2720 570 0 0 {name=l229 lab=f4_s3}
C {lab_pin.sym} 2680 600 0 0 {name=l230 lab=f4_y}
C {lab_pin.sym} 2720 630 0 0 {name=l231 lab=vdd}
C {lab_pin.sym} 2720 600 0 0 {name=l232 lab=vdd}
C {pfet.sym} 2700 740 0 0 {name=N59 model=pmos_lvt nfin=1 l=20n}
T {as the pull-up, opens it in reset} 2760 700 0 0 0.15 0.15 {}
C {lab_pin.sym} 2720 710 0 0 {name=l233 lab=o4}
C {lab_pin.sym} 2680 740 0 0 {name=l234 lab=rst}
C {lab_pin.sym} 2720 770 0 0 {name=l235 lab=f4_s3}
C {lab_pin.sym} 2720 740 0 0 {name=l236 lab=vdd}
C {nfet.sym} 2700 880 0 0 {name=N60 model=nmos_lvt nfin=1 l=20n}
T {as the data device below} 2760 840 0 0 0.15 0.15 {}
C {lab_pin.sym} 2720 850 0 0 {name=l237 lab=o4}
C {lab_pin.sym} 2680 880 0 0 {name=l238 lab=ck2}
C {lab_pin.sym} 2720 910 0 0 {name=l239 lab=f4_s4}
C {lab_pin.sym} 2720 880 0 0 {name=l240 lab=vss}
C {nfet.sym} 2700 1020 0 0 {name=N61 model=nmos_lvt nfin=1 l=20n}
T {1 fin: weaker than the second stage against the output dip} 2760 980 0 0 0.15 0.15 {}
C {lab_pin.sym} 2720 990 0 0 {name=l241 lab=f4_s4}
C {lab_pin.sym} 2680 1020 0 0 {name=l242 lab=f4_y}
C {lab_pin.sym} 2720 1050 0 0 {name=l243 lab=vss}
C {lab_pin.sym} 2720 1020 0 0 {name=l244 lab=vss}
C {nfet.sym} 2700 1160 0 0 {name=N62 model=nmos_lvt nfin=1 l=20n}
T {1 fin: static reset, output held low} 2760 1120 0 0 0.15 0.15 {}
C {lab_pin.sym} 2720 1130 0 0 {name=l245 lab=o4}
C {lab_pin.sym} 2680 1160 0 0 {name=l246 lab=rst}
C {lab_pin.sym} 2720 1190 0 0 {name=l247 lab=vss}
C {lab_pin.sym} 2720 1160 0 0 {name=l248 lab=vss}
T {count logic} 3120 -200 0 0 0.25 0.25 {}
C {pfet.sym} 3220 -100 0 0 {name=N63 model=pmos_lvt nfin=1 l=20n}
T {minimum: a half-rate cycle of slack} 3280 -140 0 0 0.15 0.15 {}
C {lab_pin.sym} 3240 -130 0 0 {name=l249 lab=q3}
C {lab_pin.sym} 3200 -100 0 0 {name=l250 lab=o3}
C {lab_pin.sym} 3240 -70 0 0 {name=l251 lab=vdd}
C {lab_pin.sym} 3240 -100 0 0 {name=l252 lab=vdd}
C {nfet.sym} 3220 40 0 0 {name=N64 model=nmos_lvt nfin=1 l=20n}
T {minimum: a half-rate cycle of slack} 3280 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 3240 10 0 0 {name=l253 lab=q3}
C {lab_pin.sym} 3200 40 0 0 {name=l254 lab=o3}
C {lab_pin.sym} 3240 70 0 0 {name=l255 lab=vss}
C {lab_pin.sym} 3240 40 0 0 {name=l256 lab=vss}
C {pfet.sym} 3220 180 0 0 {name=N65 model=pmos_lvt nfin=1 l=20n}
T {terminal count select, minimum: a half-rate cycle of slack} 3280 140 0 0 0.15 0.15 {}
C {lab_pin.sym} 3240 150 0 0 {name=l257 lab=i1_p}
C {lab_pin.sym} 3200 180 0 0 {name=l258 lab=q3}
C {lab_pin.sym} 3240 210 0 0 {name=l259 lab=vdd}
C {lab_pin.sym} 3240 180 0 0 {name=l260 lab=vdd}
C {pfet.sym} 3220 320 0 0 {name=N66 model=pmos_lvt nfin=1 l=20n}
T {terminal count select, minimum: a half-rate cycle of slack} 3280 280 0 0 0.15 0.15 {}
C {lab_pin.sym} 3240 290 0 0 {name=l261 lab=i1_p}
C {lab_pin.sym} 3200 320 0 0 {name=l262 lab=a}
C {lab_pin.sym} 3240 350 0 0 {name=l263 lab=vdd}
C {lab_pin.sym} 3240 320 0 0 {name=l264 lab=vdd}
C {pfet.sym} 3220 460 0 0 {name=N67 model=pmos_lvt nfin=1 l=20n}
T {terminal count select, minimum: a half-rate cycle of slack} 3280 420 0 0 0.15 0.15 {}
C {lab_pin.sym} 3240 430 0 0 {name=l265 lab=i1}
C {lab_pin.sym} 3200 460 0 0 {name=l266 lab=o4}
C {lab_pin.sym} 3240 490 0 0 {name=l267 lab=i1_p}
C {lab_pin.sym} 3240 460 0 0 {name=l268 lab=vdd}
C {pfet.sym} 3220 600 0 0 {name=N68 model=pmos_lvt nfin=1 l=20n}
T {terminal count select, minimum: a half-rate cycle of slack} 3280 560 0 0 0.15 0.15 {}
C {lab_pin.sym} 3240 570 0 0 {name=l269 lab=i1}
C {lab_pin.sym} 3200 600 0 0 {name=l270 lab=b}
C {lab_pin.sym} 3240 630 0 0 {name=l271 lab=i1_p}
C {lab_pin.sym} 3240 600 0 0 {name=l272 lab=vdd}
C {nfet.sym} 3220 740 0 0 {name=N69 model=nmos_lvt nfin=1 l=20n}
T {terminal count select, minimum: a half-rate cycle of slack} 3280 700 0 0 0.15 0.15 {}
C {lab_pin.sym} 3240 710 0 0 {name=l273 lab=i1}
C {lab_pin.sym} 3200 740 0 0 {name=l274 lab=q3}
C {lab_pin.sym} 3240 770 0 0 {name=l275 lab=i1_n1}
C {lab_pin.sym} 3240 740 0 0 {name=l276 lab=vss}
C {nfet.sym} 3220 880 0 0 {name=N70 model=nmos_lvt nfin=1 l=20n}
T {terminal count select, minimum: a half-rate cycle of slack} 3280 840 0 0 0.15 0.15 {}
C {lab_pin.sym} 3240 850 0 0 {name=l277 lab=i1_n1}
C {lab_pin.sym} 3200 880 0 0 {name=l278 lab=a}
C {lab_pin.sym} 3240 910 0 0 {name=l279 lab=vss}
C {lab_pin.sym} 3240 880 0 0 {name=l280 lab=vss}
C {nfet.sym} 3220 1020 0 0 {name=N71 model=nmos_lvt nfin=1 l=20n}
T {terminal count select, minimum: a half-rate cycle of slack} 3280 980 0 0 0.15 0.15 {}
C {lab_pin.sym} 3240 990 0 0 {name=l281 lab=i1}
C {lab_pin.sym} 3200 1020 0 0 {name=l282 lab=o4}
C {lab_pin.sym} 3240 1050 0 0 {name=l283 lab=i1_n2}
C {lab_pin.sym} 3240 1020 0 0 {name=l284 lab=vss}
C {nfet.sym} 3220 1160 0 0 {name=N72 model=nmos_lvt nfin=1 l=20n}
T {terminal count select, minimum: a half-rate cycle of slack} 3280 1120 0 0 0.15 0.15 {}
C {lab_pin.sym} 3240 1130 0 0 {name=l285 lab=i1_n2}
C {lab_pin.sym} 3200 1160 0 0 {name=l286 lab=b}
C {lab_pin.sym} 3240 1190 0 0 {name=l287 lab=vss}
C {lab_pin.sym} 3240 1160 0 0 {name=l288 lab=vss}
C {pfet.sym} 3220 1300 0 0 {name=N73 model=pmos_lvt nfin=1 l=20n}
T {self-correction, minimum: a half-rate cycle of slack} 3280 1260 0 0 0.15 0.15 {}
C {lab_pin.sym} 3240 1270 0 0 {name=l289 lab=g1}
C {lab_pin.sym} 3200 1300 0 0 {name=l290 lab=o1}
C {lab_pin.sym} 3240 1330 0 0 {name=l291 lab=vdd}
C {lab_pin.sym} 3240 1300 0 0 {name=l292 lab=vdd}
C {pfet.sym} 3220 1440 0 0 {name=N74 model=pmos_lvt nfin=1 l=20n}
T {self-correction, minimum: a half-rate cycle of slack} 3280 1400 0 0 0.15 0.15 {}
C {lab_pin.sym} 3240 1410 0 0 {name=l293 lab=g1}
C {lab_pin.sym} 3200 1440 0 0 {name=l294 lab=o3}
C {lab_pin.sym} 3240 1470 0 0 {name=l295 lab=vdd}
C {lab_pin.sym} 3240 1440 0 0 {name=l296 lab=vdd}
T {count logic (cont.)} 3640 -200 0 0 0.25 0.25 {}
C {nfet.sym} 3740 -100 0 0 {name=N75 model=nmos_lvt nfin=1 l=20n}
T {self-correction, minimum: a half-rate cycle of slack} 3800 -140 0 0 0.15 0.15 {}
C {lab_pin.sym} 3760 -130 0 0 {name=l297 lab=g1}
C {lab_pin.sym} 3720 -100 0 0 {name=l298 lab=o1}
C {lab_pin.sym} 3760 -70 0 0 {name=l299 lab=g1_n}
C {lab_pin.sym} 3760 -100 0 0 {name=l300 lab=vss}
C {nfet.sym} 3740 40 0 0 {name=N76 model=nmos_lvt nfin=1 l=20n}
T {self-correction, minimum: a half-rate cycle of slack} 3800 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 3760 10 0 0 {name=l301 lab=g1_n}
C {lab_pin.sym} 3720 40 0 0 {name=l302 lab=o3}
C {lab_pin.sym} 3760 70 0 0 {name=l303 lab=vss}
C {lab_pin.sym} 3760 40 0 0 {name=l304 lab=vss}
C {pfet.sym} 3740 180 0 0 {name=N77 model=pmos_lvt nfin=1 l=20n}
T {self-correction, minimum: a half-rate cycle of slack} 3800 140 0 0 0.15 0.15 {}
C {lab_pin.sym} 3760 150 0 0 {name=l305 lab=g2}
C {lab_pin.sym} 3720 180 0 0 {name=l306 lab=o2}
C {lab_pin.sym} 3760 210 0 0 {name=l307 lab=vdd}
C {lab_pin.sym} 3760 180 0 0 {name=l308 lab=vdd}
C {pfet.sym} 3740 320 0 0 {name=N78 model=pmos_lvt nfin=1 l=20n}
T {self-correction, minimum: a half-rate cycle of slack} 3800 280 0 0 0.15 0.15 {}
C {lab_pin.sym} 3760 290 0 0 {name=l309 lab=g2}
C {lab_pin.sym} 3720 320 0 0 {name=l310 lab=g1}
C {lab_pin.sym} 3760 350 0 0 {name=l311 lab=vdd}
C {lab_pin.sym} 3760 320 0 0 {name=l312 lab=vdd}
C {nfet.sym} 3740 460 0 0 {name=N79 model=nmos_lvt nfin=1 l=20n}
T {self-correction, minimum: a half-rate cycle of slack} 3800 420 0 0 0.15 0.15 {}
C {lab_pin.sym} 3760 430 0 0 {name=l313 lab=g2}
C {lab_pin.sym} 3720 460 0 0 {name=l314 lab=o2}
C {lab_pin.sym} 3760 490 0 0 {name=l315 lab=g2_n}
C {lab_pin.sym} 3760 460 0 0 {name=l316 lab=vss}
C {nfet.sym} 3740 600 0 0 {name=N80 model=nmos_lvt nfin=1 l=20n}
T {self-correction, minimum: a half-rate cycle of slack} 3800 560 0 0 0.15 0.15 {}
C {lab_pin.sym} 3760 570 0 0 {name=l317 lab=g2_n}
C {lab_pin.sym} 3720 600 0 0 {name=l318 lab=g1}
C {lab_pin.sym} 3760 630 0 0 {name=l319 lab=vss}
C {lab_pin.sym} 3760 600 0 0 {name=l320 lab=vss}
C {pfet.sym} 3740 740 0 0 {name=N81 model=pmos_lvt nfin=1 l=20n}
T {minimum: a half-rate cycle of slack} 3800 700 0 0 0.15 0.15 {}
C {lab_pin.sym} 3760 710 0 0 {name=l321 lab=i3}
C {lab_pin.sym} 3720 740 0 0 {name=l322 lab=g2}
C {lab_pin.sym} 3760 770 0 0 {name=l323 lab=vdd}
C {lab_pin.sym} 3760 740 0 0 {name=l324 lab=vdd}
C {nfet.sym} 3740 880 0 0 {name=N82 model=nmos_lvt nfin=1 l=20n}
T {minimum: a half-rate cycle of slack} 3800 840 0 0 0.15 0.15 {}
C {lab_pin.sym} 3760 850 0 0 {name=l325 lab=i3}
C {lab_pin.sym} 3720 880 0 0 {name=l326 lab=g2}
C {lab_pin.sym} 3760 910 0 0 {name=l327 lab=vss}
C {lab_pin.sym} 3760 880 0 0 {name=l328 lab=vss}
C {pfet.sym} 3740 1020 0 0 {name=N83 model=pmos_lvt nfin=3 l=20n}
T {3 fins: retimer, latch enable and 1 fF of wire} 3800 980 0 0 0.15 0.15 {}
C {lab_pin.sym} 3760 990 0 0 {name=l329 lab=y}
C {lab_pin.sym} 3720 1020 0 0 {name=l330 lab=o1}
C {lab_pin.sym} 3760 1050 0 0 {name=l331 lab=vdd}
C {lab_pin.sym} 3760 1020 0 0 {name=l332 lab=vdd}
C {nfet.sym} 3740 1160 0 0 {name=N84 model=nmos_lvt nfin=3 l=20n}
T {3 fins: retimer, latch enable and 1 fF of wire} 3800 1120 0 0 0.15 0.15 {}
C {lab_pin.sym} 3760 1130 0 0 {name=l333 lab=y}
C {lab_pin.sym} 3720 1160 0 0 {name=l334 lab=o1}
C {lab_pin.sym} 3760 1190 0 0 {name=l335 lab=vss}
C {lab_pin.sym} 3760 1160 0 0 {name=l336 lab=vss}
T {mode decode and capture window} 4160 -200 0 0 0.25 0.25 {}
C {pfet.sym} 4260 -100 0 0 {name=N85 model=pmos_rvt nfin=1 l=20n}
T {minimum, static input} 4320 -140 0 0 0.15 0.15 {}
C {lab_pin.sym} 4280 -130 0 0 {name=l337 lab=na_p}
C {lab_pin.sym} 4240 -100 0 0 {name=l338 lab=sel0}
C {lab_pin.sym} 4280 -70 0 0 {name=l339 lab=vdd}
C {lab_pin.sym} 4280 -100 0 0 {name=l340 lab=vdd}
C {pfet.sym} 4260 40 0 0 {name=N86 model=pmos_rvt nfin=1 l=20n}
T {minimum, static input} 4320 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 4280 10 0 0 {name=l341 lab=na}
C {lab_pin.sym} 4240 40 0 0 {name=l342 lab=sel1}
C {lab_pin.sym} 4280 70 0 0 {name=l343 lab=na_p}
C {lab_pin.sym} 4280 40 0 0 {name=l344 lab=vdd}
C {nfet.sym} 4260 180 0 0 {name=N87 model=nmos_rvt nfin=1 l=20n}
T {minimum, static input} 4320 140 0 0 0.15 0.15 {}
C {lab_pin.sym} 4280 150 0 0 {name=l345 lab=na}
C {lab_pin.sym} 4240 180 0 0 {name=l346 lab=sel0}
C {lab_pin.sym} 4280 210 0 0 {name=l347 lab=vss}
C {lab_pin.sym} 4280 180 0 0 {name=l348 lab=vss}
C {nfet.sym} 4260 320 0 0 {name=N88 model=nmos_rvt nfin=1 l=20n}
T {minimum, static input} 4320 280 0 0 0.15 0.15 {}
C {lab_pin.sym} 4280 290 0 0 {name=l349 lab=na}
C {lab_pin.sym} 4240 320 0 0 {name=l350 lab=sel1}
C {lab_pin.sym} 4280 350 0 0 {name=l351 lab=vss}
C {lab_pin.sym} 4280 320 0 0 {name=l352 lab=vss}
C {pfet.sym} 4260 460 0 0 {name=N89 model=pmos_lvt nfin=1 l=20n}
T {minimum, changes once a cycle} 4320 420 0 0 0.15 0.15 {}
C {lab_pin.sym} 4280 430 0 0 {name=l353 lab=sen_b_p}
C {lab_pin.sym} 4240 460 0 0 {name=l354 lab=rst}
C {lab_pin.sym} 4280 490 0 0 {name=l355 lab=vdd}
C {lab_pin.sym} 4280 460 0 0 {name=l356 lab=vdd}
C {pfet.sym} 4260 600 0 0 {name=N90 model=pmos_lvt nfin=1 l=20n}
T {minimum, changes once a cycle} 4320 560 0 0 0.15 0.15 {}
C {lab_pin.sym} 4280 570 0 0 {name=l357 lab=sen_b}
C {lab_pin.sym} 4240 600 0 0 {name=l358 lab=y}
C {lab_pin.sym} 4280 630 0 0 {name=l359 lab=sen_b_p}
C {lab_pin.sym} 4280 600 0 0 {name=l360 lab=vdd}
C {pfet.sym} 4260 740 0 0 {name=N91 model=pmos_lvt nfin=1 l=20n}
T {minimum, changes once a cycle} 4320 700 0 0 0.15 0.15 {}
C {lab_pin.sym} 4280 710 0 0 {name=l361 lab=sen_b}
C {lab_pin.sym} 4240 740 0 0 {name=l362 lab=o3}
C {lab_pin.sym} 4280 770 0 0 {name=l363 lab=sen_b_p}
C {lab_pin.sym} 4280 740 0 0 {name=l364 lab=vdd}
C {nfet.sym} 4260 880 0 0 {name=N92 model=nmos_lvt nfin=1 l=20n}
T {minimum, changes once a cycle} 4320 840 0 0 0.15 0.15 {}
C {lab_pin.sym} 4280 850 0 0 {name=l365 lab=sen_b}
C {lab_pin.sym} 4240 880 0 0 {name=l366 lab=y}
C {lab_pin.sym} 4280 910 0 0 {name=l367 lab=sen_b_n}
C {lab_pin.sym} 4280 880 0 0 {name=l368 lab=vss}
C {nfet.sym} 4260 1020 0 0 {name=N93 model=nmos_lvt nfin=1 l=20n}
T {minimum, changes once a cycle} 4320 980 0 0 0.15 0.15 {}
C {lab_pin.sym} 4280 990 0 0 {name=l369 lab=sen_b_n}
C {lab_pin.sym} 4240 1020 0 0 {name=l370 lab=o3}
C {lab_pin.sym} 4280 1050 0 0 {name=l371 lab=vss}
C {lab_pin.sym} 4280 1020 0 0 {name=l372 lab=vss}
C {nfet.sym} 4260 1160 0 0 {name=N94 model=nmos_lvt nfin=1 l=20n}
T {minimum, changes once a cycle} 4320 1120 0 0 0.15 0.15 {}
C {lab_pin.sym} 4280 1130 0 0 {name=l373 lab=sen_b}
C {lab_pin.sym} 4240 1160 0 0 {name=l374 lab=rst}
C {lab_pin.sym} 4280 1190 0 0 {name=l375 lab=vss}
C {lab_pin.sym} 4280 1160 0 0 {name=l376 lab=vss}
C {pfet.sym} 4260 1300 0 0 {name=N95 model=pmos_lvt nfin=1 l=20n}
T {minimum, changes once a cycle} 4320 1260 0 0 0.15 0.15 {}
C {lab_pin.sym} 4280 1270 0 0 {name=l377 lab=sen}
C {lab_pin.sym} 4240 1300 0 0 {name=l378 lab=sen_b}
C {lab_pin.sym} 4280 1330 0 0 {name=l379 lab=vdd}
C {lab_pin.sym} 4280 1300 0 0 {name=l380 lab=vdd}
C {nfet.sym} 4260 1440 0 0 {name=N96 model=nmos_lvt nfin=1 l=20n}
T {minimum, changes once a cycle} 4320 1400 0 0 0.15 0.15 {}
C {lab_pin.sym} 4280 1410 0 0 {name=l381 lab=sen}
C {lab_pin.sym} 4240 1440 0 0 {name=l382 lab=sen_b}
C {lab_pin.sym} 4280 1470 0 0 {name=l383 lab=vss}
C {lab_pin.sym} 4280 1440 0 0 {name=l384 lab=vss}
T {mode latches} 4680 -200 0 0 0.25 0.25 {}
C {nfet.sym} 4780 -100 0 0 {name=N97 model=nmos_lvt nfin=1 l=20n}
T {open in the first two counts} 4840 -140 0 0 0.15 0.15 {}
C {lab_pin.sym} 4800 -130 0 0 {name=l385 lab=ma}
C {lab_pin.sym} 4760 -100 0 0 {name=l386 lab=sen}
C {lab_pin.sym} 4800 -70 0 0 {name=l387 lab=na}
C {lab_pin.sym} 4800 -100 0 0 {name=l388 lab=vss}
C {pfet.sym} 4780 40 0 0 {name=N98 model=pmos_lvt nfin=1 l=20n}
T {open in the first two counts} 4840 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 4800 10 0 0 {name=l389 lab=ma}
C {lab_pin.sym} 4760 40 0 0 {name=l390 lab=sen_b}
C {lab_pin.sym} 4800 70 0 0 {name=l391 lab=na}
C {lab_pin.sym} 4800 40 0 0 {name=l392 lab=vdd}
C {pfet.sym} 4780 180 0 0 {name=N99 model=pmos_lvt nfin=1 l=20n}
T {1 fin: drives one AOI input} 4840 140 0 0 0.15 0.15 {}
C {lab_pin.sym} 4800 150 0 0 {name=l393 lab=a}
C {lab_pin.sym} 4760 180 0 0 {name=l394 lab=ma}
C {lab_pin.sym} 4800 210 0 0 {name=l395 lab=vdd}
C {lab_pin.sym} 4800 180 0 0 {name=l396 lab=vdd}
C {nfet.sym} 4780 320 0 0 {name=N100 model=nmos_lvt nfin=1 l=20n}
T {1 fin: drives one AOI input} 4840 280 0 0 0.15 0.15 {}
C {lab_pin.sym} 4800 290 0 0 {name=l397 lab=a}
C {lab_pin.sym} 4760 320 0 0 {name=l398 lab=ma}
C {lab_pin.sym} 4800 350 0 0 {name=l399 lab=vss}
C {lab_pin.sym} 4800 320 0 0 {name=l400 lab=vss}
C {pfet.sym} 4780 460 0 0 {name=N101 model=pmos_lvt nfin=1 l=20n}
T {minimum keeper} 4840 420 0 0 0.15 0.15 {}
C {lab_pin.sym} 4800 430 0 0 {name=l401 lab=ma_f}
C {lab_pin.sym} 4760 460 0 0 {name=l402 lab=a}
C {lab_pin.sym} 4800 490 0 0 {name=l403 lab=vdd}
C {lab_pin.sym} 4800 460 0 0 {name=l404 lab=vdd}
C {nfet.sym} 4780 600 0 0 {name=N102 model=nmos_lvt nfin=1 l=20n}
T {minimum keeper} 4840 560 0 0 0.15 0.15 {}
C {lab_pin.sym} 4800 570 0 0 {name=l405 lab=ma_f}
C {lab_pin.sym} 4760 600 0 0 {name=l406 lab=a}
C {lab_pin.sym} 4800 630 0 0 {name=l407 lab=vss}
C {lab_pin.sym} 4800 600 0 0 {name=l408 lab=vss}
C {nfet.sym} 4780 740 0 0 {name=N103 model=nmos_lvt nfin=1 l=20n}
T {keeper gate, off while transparent} 4840 700 0 0 0.15 0.15 {}
C {lab_pin.sym} 4800 710 0 0 {name=l409 lab=ma}
C {lab_pin.sym} 4760 740 0 0 {name=l410 lab=sen_b}
C {lab_pin.sym} 4800 770 0 0 {name=l411 lab=ma_f}
C {lab_pin.sym} 4800 740 0 0 {name=l412 lab=vss}
C {pfet.sym} 4780 880 0 0 {name=N104 model=pmos_lvt nfin=1 l=20n}
T {keeper gate, off while transparent} 4840 840 0 0 0.15 0.15 {}
C {lab_pin.sym} 4800 850 0 0 {name=l413 lab=ma}
C {lab_pin.sym} 4760 880 0 0 {name=l414 lab=sen}
C {lab_pin.sym} 4800 910 0 0 {name=l415 lab=ma_f}
C {lab_pin.sym} 4800 880 0 0 {name=l416 lab=vdd}
C {nfet.sym} 4780 1020 0 0 {name=N105 model=nmos_lvt nfin=1 l=20n}
T {open in the first two counts} 4840 980 0 0 0.15 0.15 {}
C {lab_pin.sym} 4800 990 0 0 {name=l417 lab=mb}
C {lab_pin.sym} 4760 1020 0 0 {name=l418 lab=sen}
C {lab_pin.sym} 4800 1050 0 0 {name=l419 lab=sel1}
C {lab_pin.sym} 4800 1020 0 0 {name=l420 lab=vss}
C {pfet.sym} 4780 1160 0 0 {name=N106 model=pmos_lvt nfin=1 l=20n}
T {open in the first two counts} 4840 1120 0 0 0.15 0.15 {}
C {lab_pin.sym} 4800 1130 0 0 {name=l421 lab=mb}
C {lab_pin.sym} 4760 1160 0 0 {name=l422 lab=sen_b}
C {lab_pin.sym} 4800 1190 0 0 {name=l423 lab=sel1}
C {lab_pin.sym} 4800 1160 0 0 {name=l424 lab=vdd}
C {pfet.sym} 4780 1300 0 0 {name=N107 model=pmos_lvt nfin=1 l=20n}
T {1 fin: drives one AOI input} 4840 1260 0 0 0.15 0.15 {}
C {lab_pin.sym} 4800 1270 0 0 {name=l425 lab=b}
C {lab_pin.sym} 4760 1300 0 0 {name=l426 lab=mb}
C {lab_pin.sym} 4800 1330 0 0 {name=l427 lab=vdd}
C {lab_pin.sym} 4800 1300 0 0 {name=l428 lab=vdd}
C {nfet.sym} 4780 1440 0 0 {name=N108 model=nmos_lvt nfin=1 l=20n}
T {1 fin: drives one AOI input} 4840 1400 0 0 0.15 0.15 {}
C {lab_pin.sym} 4800 1410 0 0 {name=l429 lab=b}
C {lab_pin.sym} 4760 1440 0 0 {name=l430 lab=mb}
C {lab_pin.sym} 4800 1470 0 0 {name=l431 lab=vss}
C {lab_pin.sym} 4800 1440 0 0 {name=l432 lab=vss}
T {mode latches (cont.)} 5200 -200 0 0 0.25 0.25 {}
C {pfet.sym} 5300 -100 0 0 {name=N109 model=pmos_lvt nfin=1 l=20n}
T {minimum keeper} 5360 -140 0 0 0.15 0.15 {}
C {lab_pin.sym} 5320 -130 0 0 {name=l433 lab=mb_f}
C {lab_pin.sym} 5280 -100 0 0 {name=l434 lab=b}
C {lab_pin.sym} 5320 -70 0 0 {name=l435 lab=vdd}
C {lab_pin.sym} 5320 -100 0 0 {name=l436 lab=vdd}
C {nfet.sym} 5300 40 0 0 {name=N110 model=nmos_lvt nfin=1 l=20n}
T {minimum keeper} 5360 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 5320 10 0 0 {name=l437 lab=mb_f}
C {lab_pin.sym} 5280 40 0 0 {name=l438 lab=b}
C {lab_pin.sym} 5320 70 0 0 {name=l439 lab=vss}
C {lab_pin.sym} 5320 40 0 0 {name=l440 lab=vss}
C {nfet.sym} 5300 180 0 0 {name=N111 model=nmos_lvt nfin=1 l=20n}
T {keeper gate, off while transparent} 5360 140 0 0 0.15 0.15 {}
C {lab_pin.sym} 5320 150 0 0 {name=l441 lab=mb}
C {lab_pin.sym} 5280 180 0 0 {name=l442 lab=sen_b}
C {lab_pin.sym} 5320 210 0 0 {name=l443 lab=mb_f}
C {lab_pin.sym} 5320 180 0 0 {name=l444 lab=vss}
C {pfet.sym} 5300 320 0 0 {name=N112 model=pmos_lvt nfin=1 l=20n}
T {keeper gate, off while transparent} 5360 280 0 0 0.15 0.15 {}
C {lab_pin.sym} 5320 290 0 0 {name=l445 lab=mb}
C {lab_pin.sym} 5280 320 0 0 {name=l446 lab=sen}
C {lab_pin.sym} 5320 350 0 0 {name=l447 lab=mb_f}
C {lab_pin.sym} 5320 320 0 0 {name=l448 lab=vdd}
C {ipin.sym} -100 -100 0 0 {name=p1 lab=clk}
C {ipin.sym} -100 -60 0 0 {name=p2 lab=rst}
C {ipin.sym} -100 -20 0 0 {name=p3 lab=sel1}
C {ipin.sym} -100 20 0 0 {name=p4 lab=sel0}
C {opin.sym} -100 60 0 0 {name=p5 lab=y}
C {iopin.sym} -100 100 0 0 {name=p6 lab=vdd}
C {iopin.sym} -100 140 0 0 {name=p7 lab=vss}
