v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pfd.sch   Tri-state phase-frequency detector} 0 -260 0 0 0.4 0.4 {}
T {ref flop, master latch} 0 -100 0 0 0.25 0.25 {}
C {nfet.sym} 100 0 0 0 {name=NU1 model=nmos_lvt nfin=2 l=20n}
T {series pair with NU2} 160 -40 0 0 0.15 0.15 {}
C {lab_pin.sym} 120 -30 0 0 {name=l1 lab=m_up}
C {lab_pin.sym} 80 0 0 0 {name=l2 lab=ref}
C {lab_pin.sym} 120 30 0 0 {name=l3 lab=s1_up}
C {lab_pin.sym} 120 0 0 0 {name=l4 lab=vss}
C {nfet.sym} 500 0 0 0 {name=NU2 model=nmos_lvt nfin=2 l=20n}
T {feedback leg of the master} 560 -40 0 0 0.15 0.15 {}
C {lab_pin.sym} 520 -30 0 0 {name=l5 lab=s1_up}
C {lab_pin.sym} 480 0 0 0 {name=l6 lab=mb_up}
C {lab_pin.sym} 520 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 520 0 0 0 {name=l8 lab=vss}
C {nfet.sym} 900 0 0 0 {name=NU3 model=nmos_lvt nfin=2 l=20n}
T {reset pulls the master low} 960 -40 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 -30 0 0 {name=l9 lab=m_up}
C {lab_pin.sym} 880 0 0 0 {name=l10 lab=rst}
C {lab_pin.sym} 920 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 920 0 0 0 {name=l12 lab=vss}
C {pfet.sym} 1300 0 0 0 {name=NU4 model=pmos_lvt nfin=2 l=20n}
T {sets the master while the clock is low} 1360 -40 0 0 0.15 0.15 {}
C {lab_pin.sym} 1320 -30 0 0 {name=l13 lab=p1_up}
C {lab_pin.sym} 1280 0 0 0 {name=l14 lab=ref}
C {lab_pin.sym} 1320 30 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 1320 0 0 0 {name=l16 lab=vdd}
C {pfet.sym} 100 200 0 0 {name=NU5 model=pmos_lvt nfin=2 l=20n}
T {keeps the master high} 160 160 0 0 0.15 0.15 {}
C {lab_pin.sym} 120 170 0 0 {name=l17 lab=p1_up}
C {lab_pin.sym} 80 200 0 0 {name=l18 lab=mb_up}
C {lab_pin.sym} 120 230 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 120 200 0 0 {name=l20 lab=vdd}
C {pfet.sym} 500 200 0 0 {name=NU6 model=pmos_lvt nfin=2 l=20n}
T {series reset device} 560 160 0 0 0.15 0.15 {}
C {lab_pin.sym} 520 170 0 0 {name=l21 lab=m_up}
C {lab_pin.sym} 480 200 0 0 {name=l22 lab=rst}
C {lab_pin.sym} 520 230 0 0 {name=l23 lab=p1_up}
C {lab_pin.sym} 520 200 0 0 {name=l24 lab=vdd}
C {pfet.sym} 900 200 0 0 {name=NU7 model=pmos_lvt nfin=1 l=20n}
T {feedback inverter, light load} 960 160 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 170 0 0 {name=l25 lab=mb_up}
C {lab_pin.sym} 880 200 0 0 {name=l26 lab=m_up}
C {lab_pin.sym} 920 230 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 920 200 0 0 {name=l28 lab=vdd}
C {nfet.sym} 1300 200 0 0 {name=NU8 model=nmos_lvt nfin=1 l=20n}
T {feedback inverter, light load} 1360 160 0 0 0.15 0.15 {}
C {lab_pin.sym} 1320 170 0 0 {name=l29 lab=mb_up}
C {lab_pin.sym} 1280 200 0 0 {name=l30 lab=m_up}
C {lab_pin.sym} 1320 230 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 1320 200 0 0 {name=l32 lab=vss}
T {ref flop, slave} 0 500 0 0 0.25 0.25 {}
C {nfet.sym} 100 600 0 0 {name=NU9 model=nmos_lvt nfin=2 l=20n}
T {edge path: clock and master} 160 560 0 0 0.15 0.15 {}
C {lab_pin.sym} 120 570 0 0 {name=l33 lab=x_up}
C {lab_pin.sym} 80 600 0 0 {name=l34 lab=ref}
C {lab_pin.sym} 120 630 0 0 {name=l35 lab=s2_up}
C {lab_pin.sym} 120 600 0 0 {name=l36 lab=vss}
C {nfet.sym} 500 600 0 0 {name=NU10 model=nmos_lvt nfin=2 l=20n}
T {edge path: clock and master} 560 560 0 0 0.15 0.15 {}
C {lab_pin.sym} 520 570 0 0 {name=l37 lab=s2_up}
C {lab_pin.sym} 480 600 0 0 {name=l38 lab=m_up}
C {lab_pin.sym} 520 630 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 520 600 0 0 {name=l40 lab=vss}
C {nfet.sym} 900 600 0 0 {name=NU11 model=nmos_lvt nfin=2 l=20n}
T {holds the set state} 960 560 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 570 0 0 {name=l41 lab=x_up}
C {lab_pin.sym} 880 600 0 0 {name=l42 lab=q_up}
C {lab_pin.sym} 920 630 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 920 600 0 0 {name=l44 lab=vss}
C {pfet.sym} 1300 600 0 0 {name=NU12 model=pmos_lvt nfin=2 l=20n}
T {restores x while the clock is low} 1360 560 0 0 0.15 0.15 {}
C {lab_pin.sym} 1320 570 0 0 {name=l45 lab=p2_up}
C {lab_pin.sym} 1280 600 0 0 {name=l46 lab=ref}
C {lab_pin.sym} 1320 630 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 1320 600 0 0 {name=l48 lab=vdd}
C {pfet.sym} 100 800 0 0 {name=NU13 model=pmos_lvt nfin=2 l=20n}
T {restores x after reset} 160 760 0 0 0.15 0.15 {}
C {lab_pin.sym} 120 770 0 0 {name=l49 lab=p2_up}
C {lab_pin.sym} 80 800 0 0 {name=l50 lab=m_up}
C {lab_pin.sym} 120 830 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 120 800 0 0 {name=l52 lab=vdd}
C {pfet.sym} 500 800 0 0 {name=NU14 model=pmos_lvt nfin=2 l=20n}
T {series with the restore pair} 560 760 0 0 0.15 0.15 {}
C {lab_pin.sym} 520 770 0 0 {name=l53 lab=x_up}
C {lab_pin.sym} 480 800 0 0 {name=l54 lab=q_up}
C {lab_pin.sym} 520 830 0 0 {name=l55 lab=p2_up}
C {lab_pin.sym} 520 800 0 0 {name=l56 lab=vdd}
C {nfet.sym} 900 800 0 0 {name=NU15 model=nmos_lvt nfin=2 l=20n}
T {reset clears the output} 960 760 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 770 0 0 {name=l57 lab=q_up}
C {lab_pin.sym} 880 800 0 0 {name=l58 lab=rst}
C {lab_pin.sym} 920 830 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 920 800 0 0 {name=l60 lab=vss}
C {nfet.sym} 1300 800 0 0 {name=NU16 model=nmos_lvt nfin=2 l=20n}
T {NOR of reset and x} 1360 760 0 0 0.15 0.15 {}
C {lab_pin.sym} 1320 770 0 0 {name=l61 lab=q_up}
C {lab_pin.sym} 1280 800 0 0 {name=l62 lab=x_up}
C {lab_pin.sym} 1320 830 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 1320 800 0 0 {name=l64 lab=vss}
C {pfet.sym} 100 1000 0 0 {name=NU17 model=pmos_lvt nfin=3 l=20n}
T {3 fins: two-high PMOS stack} 160 960 0 0 0.15 0.15 {}
C {lab_pin.sym} 120 970 0 0 {name=l65 lab=p3_up}
C {lab_pin.sym} 80 1000 0 0 {name=l66 lab=rst}
C {lab_pin.sym} 120 1030 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 120 1000 0 0 {name=l68 lab=vdd}
C {pfet.sym} 500 1000 0 0 {name=NU18 model=pmos_lvt nfin=3 l=20n}
T {3 fins: two-high PMOS stack} 560 960 0 0 0.15 0.15 {}
C {lab_pin.sym} 520 970 0 0 {name=l69 lab=q_up}
C {lab_pin.sym} 480 1000 0 0 {name=l70 lab=x_up}
C {lab_pin.sym} 520 1030 0 0 {name=l71 lab=p3_up}
C {lab_pin.sym} 520 1000 0 0 {name=l72 lab=vdd}
T {ref output pair} 0 1300 0 0 0.25 0.25 {}
C {pfet.sym} 100 1400 0 0 {name=NU19 model=pmos_lvt nfin=2 l=20n}
T {first inverter of the true path} 160 1360 0 0 0.15 0.15 {}
C {lab_pin.sym} 120 1370 0 0 {name=l73 lab=qb_up}
C {lab_pin.sym} 80 1400 0 0 {name=l74 lab=q_up}
C {lab_pin.sym} 120 1430 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 120 1400 0 0 {name=l76 lab=vdd}
C {nfet.sym} 500 1400 0 0 {name=NU20 model=nmos_lvt nfin=2 l=20n}
T {first inverter of the true path} 560 1360 0 0 0.15 0.15 {}
C {lab_pin.sym} 520 1370 0 0 {name=l77 lab=qb_up}
C {lab_pin.sym} 480 1400 0 0 {name=l78 lab=q_up}
C {lab_pin.sym} 520 1430 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 520 1400 0 0 {name=l80 lab=vss}
C {pfet.sym} 900 1400 0 0 {name=NU21 model=pmos_lvt nfin=4 l=20n}
T {drives the pump switch and its dummy} 960 1360 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 1370 0 0 {name=l81 lab=up}
C {lab_pin.sym} 880 1400 0 0 {name=l82 lab=qb_up}
C {lab_pin.sym} 920 1430 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 920 1400 0 0 {name=l84 lab=vdd}
C {nfet.sym} 1300 1400 0 0 {name=NU22 model=nmos_lvt nfin=4 l=20n}
T {drives the pump switch and its dummy} 1360 1360 0 0 0.15 0.15 {}
C {lab_pin.sym} 1320 1370 0 0 {name=l85 lab=up}
C {lab_pin.sym} 1280 1400 0 0 {name=l86 lab=qb_up}
C {lab_pin.sym} 1320 1430 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 1320 1400 0 0 {name=l88 lab=vss}
C {nfet.sym} 100 1600 0 0 {name=NU23 model=nmos_lvt nfin=2 l=20n}
T {pass gate matches the inverter delay} 160 1560 0 0 0.15 0.15 {}
C {lab_pin.sym} 120 1570 0 0 {name=l89 lab=a_up}
C {lab_pin.sym} 80 1600 0 0 {name=l90 lab=vdd}
C {lab_pin.sym} 120 1630 0 0 {name=l91 lab=q_up}
C {lab_pin.sym} 120 1600 0 0 {name=l92 lab=vss}
C {pfet.sym} 500 1600 0 0 {name=NU24 model=pmos_lvt nfin=2 l=20n}
T {pass gate matches the inverter delay} 560 1560 0 0 0.15 0.15 {}
C {lab_pin.sym} 520 1570 0 0 {name=l93 lab=a_up}
C {lab_pin.sym} 480 1600 0 0 {name=l94 lab=vss}
C {lab_pin.sym} 520 1630 0 0 {name=l95 lab=q_up}
C {lab_pin.sym} 520 1600 0 0 {name=l96 lab=vdd}
C {pfet.sym} 900 1600 0 0 {name=NU25 model=pmos_lvt nfin=4 l=20n}
T {drives the idle-branch switch} 960 1560 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 1570 0 0 {name=l97 lab=upb}
C {lab_pin.sym} 880 1600 0 0 {name=l98 lab=a_up}
C {lab_pin.sym} 920 1630 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 920 1600 0 0 {name=l100 lab=vdd}
C {nfet.sym} 1300 1600 0 0 {name=NU26 model=nmos_lvt nfin=4 l=20n}
T {drives the idle-branch switch} 1360 1560 0 0 0.15 0.15 {}
C {lab_pin.sym} 1320 1570 0 0 {name=l101 lab=upb}
C {lab_pin.sym} 1280 1600 0 0 {name=l102 lab=a_up}
C {lab_pin.sym} 1320 1630 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 1320 1600 0 0 {name=l104 lab=vss}
T {fb flop, master latch} 1800 -100 0 0 0.25 0.25 {}
C {nfet.sym} 1900 0 0 0 {name=ND1 model=nmos_lvt nfin=2 l=20n}
T {series pair with ND2} 1960 -40 0 0 0.15 0.15 {}
C {lab_pin.sym} 1920 -30 0 0 {name=l105 lab=m_dn}
C {lab_pin.sym} 1880 0 0 0 {name=l106 lab=fb}
C {lab_pin.sym} 1920 30 0 0 {name=l107 lab=s1_dn}
C {lab_pin.sym} 1920 0 0 0 {name=l108 lab=vss}
C {nfet.sym} 2300 0 0 0 {name=ND2 model=nmos_lvt nfin=2 l=20n}
T {feedback leg of the master} 2360 -40 0 0 0.15 0.15 {}
C {lab_pin.sym} 2320 -30 0 0 {name=l109 lab=s1_dn}
C {lab_pin.sym} 2280 0 0 0 {name=l110 lab=mb_dn}
C {lab_pin.sym} 2320 30 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 2320 0 0 0 {name=l112 lab=vss}
C {nfet.sym} 2700 0 0 0 {name=ND3 model=nmos_lvt nfin=2 l=20n}
T {reset pulls the master low} 2760 -40 0 0 0.15 0.15 {}
C {lab_pin.sym} 2720 -30 0 0 {name=l113 lab=m_dn}
C {lab_pin.sym} 2680 0 0 0 {name=l114 lab=rst}
C {lab_pin.sym} 2720 30 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 2720 0 0 0 {name=l116 lab=vss}
C {pfet.sym} 3100 0 0 0 {name=ND4 model=pmos_lvt nfin=2 l=20n}
T {sets the master while the clock is low} 3160 -40 0 0 0.15 0.15 {}
C {lab_pin.sym} 3120 -30 0 0 {name=l117 lab=p1_dn}
C {lab_pin.sym} 3080 0 0 0 {name=l118 lab=fb}
C {lab_pin.sym} 3120 30 0 0 {name=l119 lab=vdd}
C {lab_pin.sym} 3120 0 0 0 {name=l120 lab=vdd}
C {pfet.sym} 1900 200 0 0 {name=ND5 model=pmos_lvt nfin=2 l=20n}
T {keeps the master high} 1960 160 0 0 0.15 0.15 {}
C {lab_pin.sym} 1920 170 0 0 {name=l121 lab=p1_dn}
C {lab_pin.sym} 1880 200 0 0 {name=l122 lab=mb_dn}
C {lab_pin.sym} 1920 230 0 0 {name=l123 lab=vdd}
C {lab_pin.sym} 1920 200 0 0 {name=l124 lab=vdd}
C {pfet.sym} 2300 200 0 0 {name=ND6 model=pmos_lvt nfin=2 l=20n}
T {series reset device} 2360 160 0 0 0.15 0.15 {}
C {lab_pin.sym} 2320 170 0 0 {name=l125 lab=m_dn}
C {lab_pin.sym} 2280 200 0 0 {name=l126 lab=rst}
C {lab_pin.sym} 2320 230 0 0 {name=l127 lab=p1_dn}
C {lab_pin.sym} 2320 200 0 0 {name=l128 lab=vdd}
C {pfet.sym} 2700 200 0 0 {name=ND7 model=pmos_lvt nfin=1 l=20n}
T {feedback inverter, light load} 2760 160 0 0 0.15 0.15 {}
C {lab_pin.sym} 2720 170 0 0 {name=l129 lab=mb_dn}
C {lab_pin.sym} 2680 200 0 0 {name=l130 lab=m_dn}
C {lab_pin.sym} 2720 230 0 0 {name=l131 lab=vdd}
C {lab_pin.sym} 2720 200 0 0 {name=l132 lab=vdd}
C {nfet.sym} 3100 200 0 0 {name=ND8 model=nmos_lvt nfin=1 l=20n}
T {feedback inverter, light load} 3160 160 0 0 0.15 0.15 {}
C {lab_pin.sym} 3120 170 0 0 {name=l133 lab=mb_dn}
C {lab_pin.sym} 3080 200 0 0 {name=l134 lab=m_dn}
C {lab_pin.sym} 3120 230 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 3120 200 0 0 {name=l136 lab=vss}
T {fb flop, slave} 1800 500 0 0 0.25 0.25 {}
C {nfet.sym} 1900 600 0 0 {name=ND9 model=nmos_lvt nfin=2 l=20n}
T {edge path: clock and master} 1960 560 0 0 0.15 0.15 {}
C {lab_pin.sym} 1920 570 0 0 {name=l137 lab=x_dn}
C {lab_pin.sym} 1880 600 0 0 {name=l138 lab=fb}
C {lab_pin.sym} 1920 630 0 0 {name=l139 lab=s2_dn}
C {lab_pin.sym} 1920 600 0 0 {name=l140 lab=vss}
C {nfet.sym} 2300 600 0 0 {name=ND10 model=nmos_lvt nfin=2 l=20n}
T {edge path: clock and master} 2360 560 0 0 0.15 0.15 {}
C {lab_pin.sym} 2320 570 0 0 {name=l141 lab=s2_dn}
C {lab_pin.sym} 2280 600 0 0 {name=l142 lab=m_dn}
C {lab_pin.sym} 2320 630 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 2320 600 0 0 {name=l144 lab=vss}
C {nfet.sym} 2700 600 0 0 {name=ND11 model=nmos_lvt nfin=2 l=20n}
T {holds the set state} 2760 560 0 0 0.15 0.15 {}
C {lab_pin.sym} 2720 570 0 0 {name=l145 lab=x_dn}
C {lab_pin.sym} 2680 600 0 0 {name=l146 lab=q_dn}
C {lab_pin.sym} 2720 630 0 0 {name=l147 lab=vss}
C {lab_pin.sym} 2720 600 0 0 {name=l148 lab=vss}
C {pfet.sym} 3100 600 0 0 {name=ND12 model=pmos_lvt nfin=2 l=20n}
T {restores x while the clock is low} 3160 560 0 0 0.15 0.15 {}
C {lab_pin.sym} 3120 570 0 0 {name=l149 lab=p2_dn}
C {lab_pin.sym} 3080 600 0 0 {name=l150 lab=fb}
C {lab_pin.sym} 3120 630 0 0 {name=l151 lab=vdd}
C {lab_pin.sym} 3120 600 0 0 {name=l152 lab=vdd}
C {pfet.sym} 1900 800 0 0 {name=ND13 model=pmos_lvt nfin=2 l=20n}
T {restores x after reset} 1960 760 0 0 0.15 0.15 {}
C {lab_pin.sym} 1920 770 0 0 {name=l153 lab=p2_dn}
C {lab_pin.sym} 1880 800 0 0 {name=l154 lab=m_dn}
C {lab_pin.sym} 1920 830 0 0 {name=l155 lab=vdd}
C {lab_pin.sym} 1920 800 0 0 {name=l156 lab=vdd}
C {pfet.sym} 2300 800 0 0 {name=ND14 model=pmos_lvt nfin=2 l=20n}
T {series with the restore pair} 2360 760 0 0 0.15 0.15 {}
C {lab_pin.sym} 2320 770 0 0 {name=l157 lab=x_dn}
C {lab_pin.sym} 2280 800 0 0 {name=l158 lab=q_dn}
C {lab_pin.sym} 2320 830 0 0 {name=l159 lab=p2_dn}
C {lab_pin.sym} 2320 800 0 0 {name=l160 lab=vdd}
C {nfet.sym} 2700 800 0 0 {name=ND15 model=nmos_lvt nfin=2 l=20n}
T {reset clears the output} 2760 760 0 0 0.15 0.15 {}
C {lab_pin.sym} 2720 770 0 0 {name=l161 lab=q_dn}
C {lab_pin.sym} 2680 800 0 0 {name=l162 lab=rst}
C {lab_pin.sym} 2720 830 0 0 {name=l163 lab=vss}
C {lab_pin.sym} 2720 800 0 0 {name=l164 lab=vss}
C {nfet.sym} 3100 800 0 0 {name=ND16 model=nmos_lvt nfin=2 l=20n}
T {NOR of reset and x} 3160 760 0 0 0.15 0.15 {}
C {lab_pin.sym} 3120 770 0 0 {name=l165 lab=q_dn}
C {lab_pin.sym} 3080 800 0 0 {name=l166 lab=x_dn}
C {lab_pin.sym} 3120 830 0 0 {name=l167 lab=vss}
C {lab_pin.sym} 3120 800 0 0 {name=l168 lab=vss}
C {pfet.sym} 1900 1000 0 0 {name=ND17 model=pmos_lvt nfin=3 l=20n}
T {3 fins: two-high PMOS stack} 1960 960 0 0 0.15 0.15 {}
C {lab_pin.sym} 1920 970 0 0 {name=l169 lab=p3_dn}
C {lab_pin.sym} 1880 1000 0 0 {name=l170 lab=rst}
C {lab_pin.sym} 1920 1030 0 0 {name=l171 lab=vdd}
C {lab_pin.sym} 1920 1000 0 0 {name=l172 lab=vdd}
C {pfet.sym} 2300 1000 0 0 {name=ND18 model=pmos_lvt nfin=3 l=20n}
T {3 fins: two-high PMOS stack} 2360 960 0 0 0.15 0.15 {}
C {lab_pin.sym} 2320 970 0 0 {name=l173 lab=q_dn}
C {lab_pin.sym} 2280 1000 0 0 {name=l174 lab=x_dn}
C {lab_pin.sym} 2320 1030 0 0 {name=l175 lab=p3_dn}
C {lab_pin.sym} 2320 1000 0 0 {name=l176 lab=vdd}
T {fb output pair} 1800 1300 0 0 0.25 0.25 {}
C {pfet.sym} 1900 1400 0 0 {name=ND19 model=pmos_lvt nfin=2 l=20n}
T {first inverter of the true path} 1960 1360 0 0 0.15 0.15 {}
C {lab_pin.sym} 1920 1370 0 0 {name=l177 lab=qb_dn}
C {lab_pin.sym} 1880 1400 0 0 {name=l178 lab=q_dn}
C {lab_pin.sym} 1920 1430 0 0 {name=l179 lab=vdd}
C {lab_pin.sym} 1920 1400 0 0 {name=l180 lab=vdd}
C {nfet.sym} 2300 1400 0 0 {name=ND20 model=nmos_lvt nfin=2 l=20n}
T {first inverter of the true path} 2360 1360 0 0 0.15 0.15 {}
C {lab_pin.sym} 2320 1370 0 0 {name=l181 lab=qb_dn}
C {lab_pin.sym} 2280 1400 0 0 {name=l182 lab=q_dn}
C {lab_pin.sym} 2320 1430 0 0 {name=l183 lab=vss}
C {lab_pin.sym} 2320 1400 0 0 {name=l184 lab=vss}
C {pfet.sym} 2700 1400 0 0 {name=ND21 model=pmos_lvt nfin=4 l=20n}
T {drives the pump switch and its dummy} 2760 1360 0 0 0.15 0.15 {}
C {lab_pin.sym} 2720 1370 0 0 {name=l185 lab=dn}
C {lab_pin.sym} 2680 1400 0 0 {name=l186 lab=qb_dn}
C {lab_pin.sym} 2720 1430 0 0 {name=l187 lab=vdd}
C {lab_pin.sym} 2720 1400 0 0 {name=l188 lab=vdd}
C {nfet.sym} 3100 1400 0 0 {name=ND22 model=nmos_lvt nfin=4 l=20n}
T {drives the pump switch and its dummy} 3160 1360 0 0 0.15 0.15 {}
C {lab_pin.sym} 3120 1370 0 0 {name=l189 lab=dn}
C {lab_pin.sym} 3080 1400 0 0 {name=l190 lab=qb_dn}
C {lab_pin.sym} 3120 1430 0 0 {name=l191 lab=vss}
C {lab_pin.sym} 3120 1400 0 0 {name=l192 lab=vss}
C {nfet.sym} 1900 1600 0 0 {name=ND23 model=nmos_lvt nfin=2 l=20n}
T {pass gate matches the inverter delay} 1960 1560 0 0 0.15 0.15 {}
C {lab_pin.sym} 1920 1570 0 0 {name=l193 lab=a_dn}
C {lab_pin.sym} 1880 1600 0 0 {name=l194 lab=vdd}
C {lab_pin.sym} 1920 1630 0 0 {name=l195 lab=q_dn}
C {lab_pin.sym} 1920 1600 0 0 {name=l196 lab=vss}
C {pfet.sym} 2300 1600 0 0 {name=ND24 model=pmos_lvt nfin=2 l=20n}
T {pass gate matches the inverter delay} 2360 1560 0 0 0.15 0.15 {}
C {lab_pin.sym} 2320 1570 0 0 {name=l197 lab=a_dn}
C {lab_pin.sym} 2280 1600 0 0 {name=l198 lab=vss}
C {lab_pin.sym} 2320 1630 0 0 {name=l199 lab=q_dn}
C {lab_pin.sym} 2320 1600 0 0 {name=l200 lab=vdd}
C {pfet.sym} 2700 1600 0 0 {name=ND25 model=pmos_lvt nfin=4 l=20n}
T {drives the idle-branch switch} 2760 1560 0 0 0.15 0.15 {}
C {lab_pin.sym} 2720 1570 0 0 {name=l201 lab=dnb}
C {lab_pin.sym} 2680 1600 0 0 {name=l202 lab=a_dn}
C {lab_pin.sym} 2720 1630 0 0 {name=l203 lab=vdd}
C {lab_pin.sym} 2720 1600 0 0 {name=l204 lab=vdd}
C {nfet.sym} 3100 1600 0 0 {name=ND26 model=nmos_lvt nfin=4 l=20n}
T {drives the idle-branch switch} 3160 1560 0 0 0.15 0.15 {}
C {lab_pin.sym} 3120 1570 0 0 {name=l205 lab=dnb}
C {lab_pin.sym} 3080 1600 0 0 {name=l206 lab=a_dn}
C {lab_pin.sym} 3120 1630 0 0 {name=l207 lab=vss}
C {lab_pin.sym} 3120 1600 0 0 {name=l208 lab=vss}
T {reset path} 0 1900 0 0 0.25 0.25 {}
C {nfet.sym} 100 2000 0 0 {name=NR1 model=nmos_lvt nfin=2 l=20n}
T {NAND of both outputs} 160 1960 0 0 0.15 0.15 {}
C {lab_pin.sym} 120 1970 0 0 {name=l209 lab=rstb}
C {lab_pin.sym} 80 2000 0 0 {name=l210 lab=q_up}
C {lab_pin.sym} 120 2030 0 0 {name=l211 lab=r1}
C {lab_pin.sym} 120 2000 0 0 {name=l212 lab=vss}
C {nfet.sym} 500 2000 0 0 {name=NR2 model=nmos_lvt nfin=2 l=20n}
T {NAND of both outputs} 560 1960 0 0 0.15 0.15 {}
C {lab_pin.sym} 520 1970 0 0 {name=l213 lab=r1}
C {lab_pin.sym} 480 2000 0 0 {name=l214 lab=q_dn}
C {lab_pin.sym} 520 2030 0 0 {name=l215 lab=vss}
C {lab_pin.sym} 520 2000 0 0 {name=l216 lab=vss}
C {pfet.sym} 900 2000 0 0 {name=NR3 model=pmos_lvt nfin=2 l=20n}
T {NAND of both outputs} 960 1960 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 1970 0 0 {name=l217 lab=rstb}
C {lab_pin.sym} 880 2000 0 0 {name=l218 lab=q_up}
C {lab_pin.sym} 920 2030 0 0 {name=l219 lab=vdd}
C {lab_pin.sym} 920 2000 0 0 {name=l220 lab=vdd}
C {pfet.sym} 1300 2000 0 0 {name=NR4 model=pmos_lvt nfin=2 l=20n}
T {NAND of both outputs} 1360 1960 0 0 0.15 0.15 {}
C {lab_pin.sym} 1320 1970 0 0 {name=l221 lab=rstb}
C {lab_pin.sym} 1280 2000 0 0 {name=l222 lab=q_dn}
C {lab_pin.sym} 1320 2030 0 0 {name=l223 lab=vdd}
C {lab_pin.sym} 1320 2000 0 0 {name=l224 lab=vdd}
C {pfet.sym} 100 2200 0 0 {name=NR5 model=pmos_lvt nfin=1 l=40n}
T {delay stage: l=40n sets the dead-zone margin} 160 2160 0 0 0.15 0.15 {}
C {lab_pin.sym} 120 2170 0 0 {name=l225 lab=d1}
C {lab_pin.sym} 80 2200 0 0 {name=l226 lab=rstb}
C {lab_pin.sym} 120 2230 0 0 {name=l227 lab=vdd}
C {lab_pin.sym} 120 2200 0 0 {name=l228 lab=vdd}
C {nfet.sym} 500 2200 0 0 {name=NR6 model=nmos_lvt nfin=1 l=40n}
T {delay stage: l=40n sets the dead-zone margin} 560 2160 0 0 0.15 0.15 {}
C {lab_pin.sym} 520 2170 0 0 {name=l229 lab=d1}
C {lab_pin.sym} 480 2200 0 0 {name=l230 lab=rstb}
C {lab_pin.sym} 520 2230 0 0 {name=l231 lab=vss}
C {lab_pin.sym} 520 2200 0 0 {name=l232 lab=vss}
C {pfet.sym} 900 2200 0 0 {name=NR7 model=pmos_lvt nfin=1 l=40n}
T {delay stage: l=40n sets the dead-zone margin} 960 2160 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 2170 0 0 {name=l233 lab=d2}
C {lab_pin.sym} 880 2200 0 0 {name=l234 lab=d1}
C {lab_pin.sym} 920 2230 0 0 {name=l235 lab=vdd}
C {lab_pin.sym} 920 2200 0 0 {name=l236 lab=vdd}
C {nfet.sym} 1300 2200 0 0 {name=NR8 model=nmos_lvt nfin=1 l=40n}
T {delay stage: l=40n sets the dead-zone margin} 1360 2160 0 0 0.15 0.15 {}
C {lab_pin.sym} 1320 2170 0 0 {name=l237 lab=d2}
C {lab_pin.sym} 1280 2200 0 0 {name=l238 lab=d1}
C {lab_pin.sym} 1320 2230 0 0 {name=l239 lab=vss}
C {lab_pin.sym} 1320 2200 0 0 {name=l240 lab=vss}
C {pfet.sym} 100 2400 0 0 {name=NR9 model=pmos_lvt nfin=3 l=20n}
T {drives four reset gates} 160 2360 0 0 0.15 0.15 {}
C {lab_pin.sym} 120 2370 0 0 {name=l241 lab=rst}
C {lab_pin.sym} 80 2400 0 0 {name=l242 lab=d2}
C {lab_pin.sym} 120 2430 0 0 {name=l243 lab=vdd}
C {lab_pin.sym} 120 2400 0 0 {name=l244 lab=vdd}
C {nfet.sym} 500 2400 0 0 {name=NR10 model=nmos_lvt nfin=3 l=20n}
T {drives four reset gates} 560 2360 0 0 0.15 0.15 {}
C {lab_pin.sym} 520 2370 0 0 {name=l245 lab=rst}
C {lab_pin.sym} 480 2400 0 0 {name=l246 lab=d2}
C {lab_pin.sym} 520 2430 0 0 {name=l247 lab=vss}
C {lab_pin.sym} 520 2400 0 0 {name=l248 lab=vss}
C {ipin.sym} -200 -100 0 0 {name=p1 lab=ref}
C {ipin.sym} -200 -60 0 0 {name=p2 lab=fb}
C {opin.sym} -200 -20 0 0 {name=p3 lab=up}
C {opin.sym} -200 20 0 0 {name=p4 lab=upb}
C {opin.sym} -200 60 0 0 {name=p5 lab=dn}
C {opin.sym} -200 100 0 0 {name=p6 lab=dnb}
C {iopin.sym} -200 140 0 0 {name=p7 lab=vdd}
C {iopin.sym} -200 180 0 0 {name=p8 lab=vss}
