v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {divider.sch   Divide by 16, 14 or 12} 0 -260 0 0 0.4 0.4 {}
T {reset} 100 -60 0 0 0.25 0.25 {}
T {1 fin: static during a run} 360 135 0 0 0.15 0.15 {}
T {1 fin: static during a run} 360 235 0 0 0.15 0.15 {}
T {reset release and divide-by-2} 900 -60 0 0 0.25 0.25 {}
T {Johnson counter} 100 660 0 0 0.25 0.25 {}
T {output high in reset} 520 1120 0 0 0.15 0.15 {}
T {output low in reset} 1220 1120 0 0 0.15 0.15 {}
T {output high in reset} 1920 1120 0 0 0.15 0.15 {}
T {output low in reset} 2620 1120 0 0 0.15 0.15 {}
T {count logic} 100 1380 0 0 0.25 0.25 {}
T {minimum: a half-rate cycle of slack} 360 1575 0 0 0.15 0.15 {}
T {minimum: a half-rate cycle of slack} 360 1675 0 0 0.15 0.15 {}
T {terminal count select, minimum: a half-rate cycle of slack} 1240 1475 0 0 0.15 0.15 {}
T {terminal count select, minimum: a half-rate cycle of slack} 1240 1575 0 0 0.15 0.15 {}
T {terminal count select, minimum: a half-rate cycle of slack} 1240 1675 0 0 0.15 0.15 {}
T {terminal count select, minimum: a half-rate cycle of slack} 1240 1775 0 0 0.15 0.15 {}
T {terminal count select, minimum: a half-rate cycle of slack} 1680 1475 0 0 0.15 0.15 {}
T {terminal count select, minimum: a half-rate cycle of slack} 1680 1575 0 0 0.15 0.15 {}
T {terminal count select, minimum: a half-rate cycle of slack} 1680 1675 0 0 0.15 0.15 {}
T {terminal count select, minimum: a half-rate cycle of slack} 1680 1775 0 0 0.15 0.15 {}
T {self-correction} 2740 1380 0 0 0.25 0.25 {}
T {self-correction, minimum: a half-rate cycle of slack} 3000 1575 0 0 0.15 0.15 {}
T {self-correction, minimum: a half-rate cycle of slack} 3000 1675 0 0 0.15 0.15 {}
T {self-correction, minimum: a half-rate cycle of slack} 3000 1775 0 0 0.15 0.15 {}
T {self-correction, minimum: a half-rate cycle of slack} 3440 1575 0 0 0.15 0.15 {}
T {self-correction, minimum: a half-rate cycle of slack} 3880 1575 0 0 0.15 0.15 {}
T {self-correction, minimum: a half-rate cycle of slack} 3880 1675 0 0 0.15 0.15 {}
T {self-correction, minimum: a half-rate cycle of slack} 3880 1775 0 0 0.15 0.15 {}
T {self-correction, minimum: a half-rate cycle of slack} 4320 1575 0 0 0.15 0.15 {}
T {minimum: a half-rate cycle of slack} 4760 1575 0 0 0.15 0.15 {}
T {minimum: a half-rate cycle of slack} 4760 1675 0 0 0.15 0.15 {}
T {output driver} 5300 1380 0 0 0.25 0.25 {}
T {3 fins: retimer, latch enable and 1 fF of wire} 5560 1575 0 0 0.15 0.15 {}
T {3 fins: retimer, latch enable and 1 fF of wire} 5560 1675 0 0 0.15 0.15 {}
T {count select} 100 2100 0 0 0.25 0.25 {}
T {minimum, static input} 360 2195 0 0 0.15 0.15 {}
T {minimum, static input} 360 2295 0 0 0.15 0.15 {}
T {minimum, static input} 360 2395 0 0 0.15 0.15 {}
T {minimum, static input} 800 2395 0 0 0.15 0.15 {}
T {latch enable} 1380 2100 0 0 0.25 0.25 {}
T {minimum, changes once a cycle} 1640 2195 0 0 0.15 0.15 {}
T {minimum, changes once a cycle} 1640 2295 0 0 0.15 0.15 {}
T {minimum, changes once a cycle} 1640 2395 0 0 0.15 0.15 {}
T {minimum, changes once a cycle} 1640 2495 0 0 0.15 0.15 {}
T {minimum, changes once a cycle} 2080 2295 0 0 0.15 0.15 {}
T {minimum, changes once a cycle} 2520 2395 0 0 0.15 0.15 {}
T {minimum, changes once a cycle} 2960 2295 0 0 0.15 0.15 {}
T {minimum, changes once a cycle} 2960 2395 0 0 0.15 0.15 {}
T {count select latches} 100 2820 0 0 0.25 0.25 {}
T {spare code as 16, minimum: static} 2560 1575 0 0 0.15 0.15 {}
T {spare code as 16, minimum: static} 2560 1775 0 0 0.15 0.15 {}
T {1 fin: static} 1280 2295 0 0 0.15 0.15 {}
T {1 fin: static} 1280 2395 0 0 0.15 0.15 {}
C {lab_pin.sym} 60 580 0 1 {name=l1 lab=clk}
C {lab_pin.sym} 260 140 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 260 240 0 1 {name=l3 lab=vss}
C {lab_wire.sym} 320 190 0 0 {name=l4 lab=rstb}
C {lab_pin.sym} 1020 240 0 0 {name=l5 lab=clk}
C {lab_pin.sym} 1020 280 0 0 {name=l6 lab=rst}
C {lab_wire.sym} 1360 260 0 0 {name=l7 lab=ck2}
C {lab_pin.sym} 0 720 0 0 {name=l8 lab=vdd}
C {lab_pin.sym} 0 1240 0 0 {name=l9 lab=vss}
C {lab_pin.sym} 420 940 0 0 {name=l10 lab=i1}
C {lab_pin.sym} 420 980 0 0 {name=l11 lab=ck2}
C {lab_pin.sym} 420 1020 0 0 {name=l12 lab=rstb}
C {lab_pin.sym} 1120 980 0 0 {name=l13 lab=ck2}
C {lab_pin.sym} 1120 1020 0 0 {name=l14 lab=rst}
C {lab_wire.sym} 760 980 0 0 {name=l15 lab=o1}
C {lab_pin.sym} 1520 980 0 1 {name=l16 lab=o2}
C {lab_pin.sym} 1820 940 0 0 {name=l17 lab=i3}
C {lab_pin.sym} 1820 980 0 0 {name=l18 lab=ck2}
C {lab_pin.sym} 1820 1020 0 0 {name=l19 lab=rstb}
C {lab_pin.sym} 2520 980 0 0 {name=l20 lab=ck2}
C {lab_pin.sym} 2520 1020 0 0 {name=l21 lab=rst}
C {lab_wire.sym} 2160 980 0 0 {name=l22 lab=o3}
C {lab_pin.sym} 2920 980 0 1 {name=l23 lab=o4}
C {lab_pin.sym} 0 1440 0 0 {name=l24 lab=vdd}
C {lab_pin.sym} 0 1960 0 0 {name=l25 lab=vss}
C {lab_pin.sym} 260 1580 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 260 1680 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 100 1630 0 0 {name=l28 lab=o3}
C {lab_pin.sym} 1140 1480 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 1140 1580 0 1 {name=l30 lab=vdd}
C {lab_pin.sym} 1140 1680 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1140 1780 0 1 {name=l32 lab=vss}
C {lab_pin.sym} 1580 1480 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 1580 1580 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} 1580 1680 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 1580 1780 0 1 {name=l36 lab=vss}
C {lab_wire.sym} 320 1630 0 0 {name=l37 lab=q3}
C {lab_pin.sym} 1100 1580 0 0 {name=l38 lab=o4}
C {lab_pin.sym} 1100 1780 0 0 {name=l39 lab=a}
C {lab_pin.sym} 1540 1480 0 0 {name=l40 lab=a}
C {lab_pin.sym} 1540 1580 0 0 {name=l41 lab=b}
C {lab_pin.sym} 1540 1680 0 0 {name=l42 lab=o4}
C {lab_pin.sym} 1540 1780 0 0 {name=l43 lab=b}
C {lab_wire.sym} 1680 1630 0 0 {name=l44 lab=i1}
C {lab_wire.sym} 1140 1520 0 0 {name=l45 lab=i1_p}
C {lab_wire.sym} 1140 1720 0 0 {name=l46 lab=i1_n1}
C {lab_wire.sym} 1580 1720 0 0 {name=l47 lab=i1_n2}
C {lab_pin.sym} 2900 1580 0 1 {name=l48 lab=vdd}
C {lab_pin.sym} 2900 1680 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 2900 1780 0 1 {name=l50 lab=vss}
C {lab_pin.sym} 3340 1580 0 1 {name=l51 lab=vdd}
C {lab_wire.sym} 2900 1720 0 0 {name=l52 lab=g1_n}
C {lab_pin.sym} 2820 1580 0 0 {name=l53 lab=o1}
C {lab_pin.sym} 2860 1780 0 0 {name=l54 lab=o3}
C {lab_pin.sym} 3300 1580 0 0 {name=l55 lab=o3}
C {lab_pin.sym} 3780 1580 0 1 {name=l56 lab=vdd}
C {lab_pin.sym} 3780 1680 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 3780 1780 0 1 {name=l58 lab=vss}
C {lab_pin.sym} 4220 1580 0 1 {name=l59 lab=vdd}
C {lab_wire.sym} 3780 1720 0 0 {name=l60 lab=g2_n}
C {lab_pin.sym} 3700 1580 0 0 {name=l61 lab=o2}
C {lab_pin.sym} 4180 1580 0 0 {name=l62 lab=g1}
C {lab_wire.sym} 3400 1630 0 0 {name=l63 lab=g1}
C {lab_pin.sym} 4660 1580 0 1 {name=l64 lab=vdd}
C {lab_pin.sym} 4660 1680 0 1 {name=l65 lab=vss}
C {lab_wire.sym} 4720 1630 0 0 {name=l66 lab=i3}
C {lab_wire.sym} 4280 1630 0 0 {name=l67 lab=g2}
C {lab_pin.sym} 5460 1580 0 1 {name=l68 lab=vdd}
C {lab_pin.sym} 5460 1680 0 1 {name=l69 lab=vss}
C {lab_pin.sym} 5300 1630 0 0 {name=l70 lab=o1}
C {lab_pin.sym} 0 2160 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 0 2680 0 0 {name=l72 lab=vss}
C {lab_pin.sym} 60 2740 0 1 {name=l73 lab=sel1}
C {lab_pin.sym} 260 2200 0 1 {name=l74 lab=vdd}
C {lab_pin.sym} 260 2300 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 260 2400 0 1 {name=l76 lab=vss}
C {lab_wire.sym} 260 2240 0 0 {name=l77 lab=na_p}
C {lab_pin.sym} 220 2300 0 0 {name=l78 lab=sel1}
C {lab_pin.sym} 700 2400 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 660 2400 0 0 {name=l80 lab=sel1}
C {lab_wire.sym} 800 2350 0 0 {name=l81 lab=na}
C {lab_pin.sym} 1540 2200 0 1 {name=l82 lab=vdd}
C {lab_pin.sym} 1540 2300 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 1540 2400 0 1 {name=l84 lab=vss}
C {lab_pin.sym} 1540 2500 0 1 {name=l85 lab=vss}
C {lab_pin.sym} 1500 2200 0 0 {name=l86 lab=rst}
C {lab_pin.sym} 1500 2500 0 0 {name=l87 lab=o3}
C {lab_pin.sym} 1460 2300 0 0 {name=l88 lab=y}
C {lab_pin.sym} 1980 2300 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 1940 2300 0 0 {name=l90 lab=o3}
C {lab_pin.sym} 2420 2400 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 2380 2400 0 0 {name=l92 lab=rst}
C {lab_wire.sym} 1540 2240 0 0 {name=l93 lab=sen_b_p}
C {lab_wire.sym} 1540 2440 0 0 {name=l94 lab=sen_b_n}
C {lab_wire.sym} 2040 2350 0 0 {name=l95 lab=sen_b}
C {lab_pin.sym} 2860 2300 0 1 {name=l96 lab=vdd}
C {lab_pin.sym} 2860 2400 0 1 {name=l97 lab=vss}
C {lab_wire.sym} 2920 2350 0 0 {name=l98 lab=sen}
C {lab_pin.sym} 0 2880 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 0 3400 0 0 {name=l100 lab=vss}
C {lab_pin.sym} 420 3100 0 0 {name=l101 lab=na}
C {lab_pin.sym} 420 3140 0 0 {name=l102 lab=sen}
C {lab_pin.sym} 420 3180 0 0 {name=l103 lab=sen_b}
C {lab_pin.sym} 820 3140 0 1 {name=l104 lab=a}
C {lab_pin.sym} 1120 3100 0 0 {name=l105 lab=sel1}
C {lab_pin.sym} 1120 3140 0 0 {name=l106 lab=sen}
C {lab_pin.sym} 1120 3180 0 0 {name=l107 lab=sen_b}
C {lab_pin.sym} 1520 3140 0 1 {name=l108 lab=b}
C {lab_pin.sym} 1580 1550 0 1 {name=l109 lab=i1_pb}
C {lab_pin.sym} 2460 1610 0 1 {name=l110 lab=i1_pb}
C {lab_pin.sym} 2460 1580 0 1 {name=l111 lab=vdd}
C {lab_pin.sym} 2420 1580 0 0 {name=l112 lab=a_b}
C {lab_pin.sym} 2460 1750 0 1 {name=l113 lab=i1_n2}
C {lab_pin.sym} 2460 1780 0 1 {name=l114 lab=vss}
C {lab_pin.sym} 2420 1780 0 0 {name=l115 lab=a_b}
C {lab_pin.sym} 1060 2350 0 0 {name=l116 lab=a}
C {lab_pin.sym} 1160 2300 0 1 {name=l117 lab=vdd}
C {lab_pin.sym} 1160 2400 0 1 {name=l118 lab=vss}
C {lab_pin.sym} 1240 2350 0 1 {name=l119 lab=a_b}
N 0 0 2000 0 {lab=vdd}
N 0 520 2000 520 {lab=vss}
N 0 580 60 580 {lab=clk}
N 260 110 260 0 {lab=vdd}
N 260 170 260 190 {lab=rstb}
N 260 190 260 210 {lab=rstb}
N 260 270 260 520 {lab=vss}
N 180 140 220 140 {lab=rst}
N 180 240 220 240 {lab=rst}
N 180 140 180 190 {lab=rst}
N 180 190 180 240 {lab=rst}
N 260 190 360 190 {lab=rstb}
N 0 190 180 190 {lab=rst}
N 1200 180 1200 0 {lab=vdd}
N 1200 340 1200 520 {lab=vss}
N 1020 240 1100 240 {lab=clk}
N 1020 280 1100 280 {lab=rst}
N 1300 260 1460 260 {lab=ck2}
N 0 720 3000 720 {lab=vdd}
N 0 1240 3000 1240 {lab=vss}
N 600 880 600 720 {lab=vdd}
N 600 1080 600 1240 {lab=vss}
N 1300 880 1300 720 {lab=vdd}
N 1300 1080 1300 1240 {lab=vss}
N 420 940 500 940 {lab=i1}
N 420 980 500 980 {lab=ck2}
N 420 1020 500 1020 {lab=rstb}
N 1120 980 1200 980 {lab=ck2}
N 1120 1020 1200 1020 {lab=rst}
N 700 980 900 980 {lab=o1}
N 900 980 900 940 {lab=o1}
N 900 940 1200 940 {lab=o1}
N 1400 980 1520 980 {lab=o2}
N 2000 880 2000 720 {lab=vdd}
N 2000 1080 2000 1240 {lab=vss}
N 2700 880 2700 720 {lab=vdd}
N 2700 1080 2700 1240 {lab=vss}
N 1820 940 1900 940 {lab=i3}
N 1820 980 1900 980 {lab=ck2}
N 1820 1020 1900 1020 {lab=rstb}
N 2520 980 2600 980 {lab=ck2}
N 2520 1020 2600 1020 {lab=rst}
N 2100 980 2300 980 {lab=o3}
N 2300 980 2300 940 {lab=o3}
N 2300 940 2600 940 {lab=o3}
N 2800 980 2920 980 {lab=o4}
N 0 1440 5700 1440 {lab=vdd}
N 0 1960 5700 1960 {lab=vss}
N 260 1550 260 1440 {lab=vdd}
N 260 1610 260 1630 {lab=q3}
N 260 1630 260 1650 {lab=q3}
N 260 1710 260 1960 {lab=vss}
N 180 1580 220 1580 {lab=o3}
N 180 1680 220 1680 {lab=o3}
N 180 1580 180 1630 {lab=o3}
N 180 1630 180 1680 {lab=o3}
N 100 1630 180 1630 {lab=o3}
N 1140 1450 1140 1440 {lab=vdd}
N 1140 1510 1140 1530 {lab=i1_p}
N 1140 1530 1140 1550 {lab=i1_p}
N 1140 1610 1140 1630 {lab=i1}
N 1140 1630 1140 1650 {lab=i1}
N 1140 1710 1140 1730 {lab=i1_n1}
N 1140 1730 1140 1750 {lab=i1_n1}
N 1140 1810 1140 1960 {lab=vss}
N 1580 1450 1580 1440 {lab=vdd}
N 1580 1510 1580 1530 {lab=i1_p}
N 1580 1610 1580 1630 {lab=i1}
N 1580 1630 1580 1650 {lab=i1}
N 1580 1710 1580 1730 {lab=i1_n2}
N 1580 1730 1580 1750 {lab=i1_n2}
N 1580 1810 1580 1960 {lab=vss}
N 1020 1480 1100 1480 {lab=q3}
N 1020 1680 1100 1680 {lab=q3}
N 1020 1480 1020 1630 {lab=q3}
N 1020 1630 1020 1680 {lab=q3}
N 260 1630 1020 1630 {lab=q3}
N 1140 1530 1580 1530 {lab=i1_p}
N 1140 1630 1580 1630 {lab=i1}
N 1580 1630 1680 1630 {lab=i1}
N 2900 1550 2900 1440 {lab=vdd}
N 2900 1610 2900 1630 {lab=g1}
N 2900 1630 2900 1650 {lab=g1}
N 2900 1710 2900 1730 {lab=g1_n}
N 2900 1730 2900 1750 {lab=g1_n}
N 2900 1810 2900 1960 {lab=vss}
N 3340 1550 3340 1440 {lab=vdd}
N 3340 1610 3340 1630 {lab=g1}
N 2900 1630 3340 1630 {lab=g1}
N 2820 1580 2860 1580 {lab=o1}
N 2820 1680 2860 1680 {lab=o1}
N 2820 1580 2820 1630 {lab=o1}
N 2820 1630 2820 1680 {lab=o1}
N 3780 1550 3780 1440 {lab=vdd}
N 3780 1610 3780 1630 {lab=g2}
N 3780 1630 3780 1650 {lab=g2}
N 3780 1710 3780 1730 {lab=g2_n}
N 3780 1730 3780 1750 {lab=g2_n}
N 3780 1810 3780 1960 {lab=vss}
N 4220 1550 4220 1440 {lab=vdd}
N 4220 1610 4220 1630 {lab=g2}
N 3780 1630 4220 1630 {lab=g2}
N 3700 1580 3740 1580 {lab=o2}
N 3700 1680 3740 1680 {lab=o2}
N 3700 1580 3700 1630 {lab=o2}
N 3700 1630 3700 1680 {lab=o2}
N 3340 1630 3660 1630 {lab=g1}
N 3660 1630 3660 1780 {lab=g1}
N 3660 1780 3740 1780 {lab=g1}
N 4660 1550 4660 1440 {lab=vdd}
N 4660 1610 4660 1630 {lab=i3}
N 4660 1630 4660 1650 {lab=i3}
N 4660 1710 4660 1960 {lab=vss}
N 4580 1580 4620 1580 {lab=g2}
N 4580 1680 4620 1680 {lab=g2}
N 4580 1580 4580 1630 {lab=g2}
N 4580 1630 4580 1680 {lab=g2}
N 4660 1630 4760 1630 {lab=i3}
N 4220 1630 4580 1630 {lab=g2}
N 5460 1550 5460 1440 {lab=vdd}
N 5460 1610 5460 1630 {lab=y}
N 5460 1630 5460 1650 {lab=y}
N 5460 1710 5460 1960 {lab=vss}
N 5380 1580 5420 1580 {lab=o1}
N 5380 1680 5420 1680 {lab=o1}
N 5380 1580 5380 1630 {lab=o1}
N 5380 1630 5380 1680 {lab=o1}
N 5300 1630 5380 1630 {lab=o1}
N 5460 1630 5600 1630 {lab=y}
N 0 2160 3120 2160 {lab=vdd}
N 0 2680 3120 2680 {lab=vss}
N 0 2740 60 2740 {lab=sel1}
N 260 2170 260 2160 {lab=vdd}
N 260 2230 260 2250 {lab=na_p}
N 260 2250 260 2270 {lab=na_p}
N 260 2330 260 2350 {lab=na}
N 260 2350 260 2370 {lab=na}
N 260 2430 260 2680 {lab=vss}
N 140 2200 220 2200 {lab=sel0}
N 140 2400 220 2400 {lab=sel0}
N 140 2200 140 2350 {lab=sel0}
N 140 2350 140 2400 {lab=sel0}
N 0 2350 140 2350 {lab=sel0}
N 700 2370 700 2350 {lab=na}
N 700 2430 700 2680 {lab=vss}
N 260 2350 700 2350 {lab=na}
N 700 2350 800 2350 {lab=na}
N 1540 2170 1540 2160 {lab=vdd}
N 1540 2230 1540 2250 {lab=sen_b_p}
N 1540 2250 1540 2270 {lab=sen_b_p}
N 1540 2330 1540 2350 {lab=sen_b}
N 1540 2350 1540 2370 {lab=sen_b}
N 1540 2430 1540 2450 {lab=sen_b_n}
N 1540 2450 1540 2470 {lab=sen_b_n}
N 1540 2530 1540 2680 {lab=vss}
N 1460 2300 1500 2300 {lab=y}
N 1460 2400 1500 2400 {lab=y}
N 1460 2300 1460 2350 {lab=y}
N 1460 2350 1460 2400 {lab=y}
N 1980 2270 1980 2250 {lab=sen_b_p}
N 1980 2330 1980 2350 {lab=sen_b}
N 2420 2370 2420 2350 {lab=sen_b}
N 2420 2430 2420 2680 {lab=vss}
N 1540 2250 1980 2250 {lab=sen_b_p}
N 1540 2350 1980 2350 {lab=sen_b}
N 1980 2350 2420 2350 {lab=sen_b}
N 2860 2270 2860 2160 {lab=vdd}
N 2860 2330 2860 2350 {lab=sen}
N 2860 2350 2860 2370 {lab=sen}
N 2860 2430 2860 2680 {lab=vss}
N 2780 2300 2820 2300 {lab=sen_b}
N 2780 2400 2820 2400 {lab=sen_b}
N 2780 2300 2780 2350 {lab=sen_b}
N 2780 2350 2780 2400 {lab=sen_b}
N 2860 2350 2960 2350 {lab=sen}
N 2420 2350 2780 2350 {lab=sen_b}
N 0 2880 1800 2880 {lab=vdd}
N 0 3400 1800 3400 {lab=vss}
N 600 3040 600 2880 {lab=vdd}
N 600 3240 600 3400 {lab=vss}
N 420 3100 500 3100 {lab=na}
N 420 3140 500 3140 {lab=sen}
N 420 3180 500 3180 {lab=sen_b}
N 700 3140 820 3140 {lab=a}
N 1300 3040 1300 2880 {lab=vdd}
N 1300 3240 1300 3400 {lab=vss}
N 1120 3100 1200 3100 {lab=sel1}
N 1120 3140 1200 3140 {lab=sen}
N 1120 3180 1200 3180 {lab=sen_b}
N 1400 3140 1520 3140 {lab=b}
N 1580 1530 2460 1530 {lab=i1_p}
N 2460 1530 2460 1550 {lab=i1_p}
N 2460 1810 2460 1960 {lab=vss}
N 1160 2270 1160 2160 {lab=vdd}
N 1160 2330 1160 2350 {lab=a_b}
N 1160 2350 1160 2370 {lab=a_b}
N 1160 2430 1160 2680 {lab=vss}
N 1100 2300 1120 2300 {lab=a}
N 1100 2400 1120 2400 {lab=a}
N 1100 2300 1100 2350 {lab=a}
N 1100 2350 1100 2400 {lab=a}
N 1060 2350 1100 2350 {lab=a}
N 1160 2350 1240 2350 {lab=a_b}
C {pfet.sym} 240 140 2 1 {name=N1 model=pmos_lvt nfin=1 l=20n}
C {nfet.sym} 240 240 0 0 {name=N2 model=nmos_lvt nfin=1 l=20n}
C {divider_prescaler.sym} 1200 260 0 0 {name=Xprescaler}
C {divider_flop_set.sym} 600 980 0 0 {name=Xflop1}
C {divider_flop_clear.sym} 1300 980 0 0 {name=Xflop2}
C {divider_flop_set.sym} 2000 980 0 0 {name=Xflop3}
C {divider_flop_clear.sym} 2700 980 0 0 {name=Xflop4}
C {pfet.sym} 240 1580 2 1 {name=N3 model=pmos_lvt nfin=1 l=20n}
C {nfet.sym} 240 1680 0 0 {name=N4 model=nmos_lvt nfin=1 l=20n}
C {pfet.sym} 1120 1480 2 1 {name=N5 model=pmos_lvt nfin=1 l=20n}
C {pfet.sym} 1560 1480 2 1 {name=N6 model=pmos_lvt nfin=1 l=20n}
C {pfet.sym} 1120 1580 2 1 {name=N7 model=pmos_lvt nfin=1 l=20n}
C {pfet.sym} 1560 1580 2 1 {name=N8 model=pmos_lvt nfin=1 l=20n}
C {nfet.sym} 1120 1680 0 0 {name=N9 model=nmos_lvt nfin=1 l=20n}
C {nfet.sym} 1120 1780 0 0 {name=N10 model=nmos_lvt nfin=1 l=20n}
C {nfet.sym} 1560 1680 0 0 {name=N11 model=nmos_lvt nfin=1 l=20n}
C {nfet.sym} 1560 1780 0 0 {name=N12 model=nmos_lvt nfin=1 l=20n}
C {pfet.sym} 2880 1580 2 1 {name=N13 model=pmos_lvt nfin=1 l=20n}
C {pfet.sym} 3320 1580 2 1 {name=N14 model=pmos_lvt nfin=1 l=20n}
C {nfet.sym} 2880 1680 0 0 {name=N15 model=nmos_lvt nfin=1 l=20n}
C {nfet.sym} 2880 1780 0 0 {name=N16 model=nmos_lvt nfin=1 l=20n}
C {pfet.sym} 3760 1580 2 1 {name=N17 model=pmos_lvt nfin=1 l=20n}
C {pfet.sym} 4200 1580 2 1 {name=N18 model=pmos_lvt nfin=1 l=20n}
C {nfet.sym} 3760 1680 0 0 {name=N19 model=nmos_lvt nfin=1 l=20n}
C {nfet.sym} 3760 1780 0 0 {name=N20 model=nmos_lvt nfin=1 l=20n}
C {pfet.sym} 4640 1580 2 1 {name=N21 model=pmos_lvt nfin=1 l=20n}
C {nfet.sym} 4640 1680 0 0 {name=N22 model=nmos_lvt nfin=1 l=20n}
C {pfet.sym} 5440 1580 2 1 {name=N23 model=pmos_lvt nfin=3 l=20n}
C {nfet.sym} 5440 1680 0 0 {name=N24 model=nmos_lvt nfin=3 l=20n}
C {pfet.sym} 240 2200 2 1 {name=N25 model=pmos_rvt nfin=1 l=20n}
C {pfet.sym} 240 2300 2 1 {name=N26 model=pmos_rvt nfin=1 l=20n}
C {nfet.sym} 240 2400 0 0 {name=N27 model=nmos_rvt nfin=1 l=20n}
C {nfet.sym} 680 2400 0 0 {name=N28 model=nmos_rvt nfin=1 l=20n}
C {pfet.sym} 1520 2200 2 1 {name=N29 model=pmos_lvt nfin=1 l=20n}
C {pfet.sym} 1520 2300 2 1 {name=N30 model=pmos_lvt nfin=1 l=20n}
C {pfet.sym} 1960 2300 2 1 {name=N31 model=pmos_lvt nfin=1 l=20n}
C {nfet.sym} 1520 2400 0 0 {name=N32 model=nmos_lvt nfin=1 l=20n}
C {nfet.sym} 1520 2500 0 0 {name=N33 model=nmos_lvt nfin=1 l=20n}
C {nfet.sym} 2400 2400 0 0 {name=N34 model=nmos_lvt nfin=1 l=20n}
C {pfet.sym} 2840 2300 2 1 {name=N35 model=pmos_lvt nfin=1 l=20n}
C {nfet.sym} 2840 2400 0 0 {name=N36 model=nmos_lvt nfin=1 l=20n}
C {divider_latch.sym} 600 3140 0 0 {name=Xlatch_a}
C {divider_latch.sym} 1300 3140 0 0 {name=Xlatch_b}
C {pfet.sym} 2440 1580 2 1 {name=N37 model=pmos_lvt nfin=1 l=20n}
C {nfet.sym} 2440 1780 0 0 {name=N38 model=nmos_lvt nfin=1 l=20n}
C {pfet.sym} 1140 2300 2 1 {name=N39 model=pmos_lvt nfin=1 l=20n}
C {nfet.sym} 1140 2400 0 0 {name=N40 model=nmos_lvt nfin=1 l=20n}
C {ipin.sym} 0 580 0 0 {name=p1 lab=clk}
C {ipin.sym} 0 190 0 0 {name=p2 lab=rst}
C {ipin.sym} 0 2740 0 0 {name=p3 lab=sel1}
C {ipin.sym} 0 2350 0 0 {name=p4 lab=sel0}
C {opin.sym} 5600 1630 0 0 {name=p5 lab=y}
C {iopin.sym} 0 0 2 0 {name=p6 lab=vdd}
C {iopin.sym} 0 520 2 0 {name=p7 lab=vss}
