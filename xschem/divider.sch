v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {divider.sch   Divide by 16, 14 or 12} 0 -260 0 0 0.4 0.4 {}
T {reset release} 100 -60 0 0 0.25 0.25 {}
T {1 fin: static during a run} 360 135 0 0 0.15 0.15 {}
T {1 fin: static during a run} 360 235 0 0 0.15 0.15 {}
T {1 fin: release waits for a low clock} 800 35 0 0 0.15 0.15 {}
T {1 fin: light load on the input clock} 800 135 0 0 0.15 0.15 {}
T {1 fin: reset asserts at once} 800 235 0 0 0.15 0.15 {}
T {1 fin: drives the divide-by-2 reset} 1240 135 0 0 0.15 0.15 {}
T {1 fin: drives the divide-by-2 reset} 1240 235 0 0 0.15 0.15 {}
T {divide-by-2} 1820 -60 0 0 0.25 0.25 {}
T {2 fins: toggles at the full input rate} 2080 35 0 0 0.15 0.15 {}
T {as the data device in its stack} 2080 135 0 0 0.15 0.15 {}
T {as the pull-up stack} 2080 235 0 0 0.15 0.15 {}
T {3 fins: precharge within half a clock} 2520 135 0 0 0.15 0.15 {}
T {3 fins: second stage falls before the output can dip} 2520 235 0 0 0.15 0.15 {}
T {as the device above} 2520 335 0 0 0.15 0.15 {}
T {2 fins: drives the counter clocks} 2960 35 0 0 0.15 0.15 {}
T {as the pull-up, opens it in reset} 2960 135 0 0 0.15 0.15 {}
T {as the data device below} 2960 235 0 0 0.15 0.15 {}
T {2 fins: weaker than the second stage against the output dip} 2960 335 0 0 0.15 0.15 {}
T {1 fin: static reset, output held low} 3400 235 0 0 0.15 0.15 {}
T {Johnson flop 1} 100 660 0 0 0.25 0.25 {}
T {1 fin: runs at half the input rate} 360 755 0 0 0.15 0.15 {}
T {as the data device in its stack} 360 855 0 0 0.15 0.15 {}
T {as the pull-up stack} 360 955 0 0 0.15 0.15 {}
T {2 fins: precharge within half a clock} 800 855 0 0 0.15 0.15 {}
T {2 fins: second stage falls before the output can dip} 800 955 0 0 0.15 0.15 {}
T {as the device above} 800 1055 0 0 0.15 0.15 {}
T {1 fin: drives one stage and a gate} 1240 855 0 0 0.15 0.15 {}
T {as the data device below} 1240 955 0 0 0.15 0.15 {}
T {1 fin: weaker than the second stage against the output dip} 1240 1055 0 0 0.15 0.15 {}
T {as the stack, opens it in reset} 1240 1155 0 0 0.15 0.15 {}
T {1 fin: static reset, output held high} 1680 855 0 0 0.15 0.15 {}
T {Johnson flop 2} 2340 660 0 0 0.25 0.25 {}
T {1 fin: runs at half the input rate} 2600 755 0 0 0.15 0.15 {}
T {as the data device in its stack} 2600 855 0 0 0.15 0.15 {}
T {as the pull-up stack} 2600 955 0 0 0.15 0.15 {}
T {2 fins: precharge within half a clock} 3040 855 0 0 0.15 0.15 {}
T {2 fins: second stage falls before the output can dip} 3040 955 0 0 0.15 0.15 {}
T {as the device above} 3040 1055 0 0 0.15 0.15 {}
T {1 fin: drives one stage and a gate} 3480 755 0 0 0.15 0.15 {}
T {as the pull-up, opens it in reset} 3480 855 0 0 0.15 0.15 {}
T {as the data device below} 3480 955 0 0 0.15 0.15 {}
T {1 fin: weaker than the second stage against the output dip} 3480 1055 0 0 0.15 0.15 {}
T {1 fin: static reset, output held low} 3920 955 0 0 0.15 0.15 {}
T {Johnson flop 3} 100 1380 0 0 0.25 0.25 {}
T {1 fin: runs at half the input rate} 360 1475 0 0 0.15 0.15 {}
T {as the data device in its stack} 360 1575 0 0 0.15 0.15 {}
T {as the pull-up stack} 360 1675 0 0 0.15 0.15 {}
T {2 fins: precharge within half a clock} 800 1575 0 0 0.15 0.15 {}
T {2 fins: second stage falls before the output can dip} 800 1675 0 0 0.15 0.15 {}
T {as the device above} 800 1775 0 0 0.15 0.15 {}
T {1 fin: drives one stage and a gate} 1240 1575 0 0 0.15 0.15 {}
T {as the data device below} 1240 1675 0 0 0.15 0.15 {}
T {1 fin: weaker than the second stage against the output dip} 1240 1775 0 0 0.15 0.15 {}
T {as the stack, opens it in reset} 1240 1875 0 0 0.15 0.15 {}
T {1 fin: static reset, output held high} 1680 1575 0 0 0.15 0.15 {}
T {Johnson flop 4} 2340 1380 0 0 0.25 0.25 {}
T {1 fin: runs at half the input rate} 2600 1475 0 0 0.15 0.15 {}
T {as the data device in its stack} 2600 1575 0 0 0.15 0.15 {}
T {as the pull-up stack} 2600 1675 0 0 0.15 0.15 {}
T {2 fins: precharge within half a clock} 3040 1575 0 0 0.15 0.15 {}
T {2 fins: second stage falls before the output can dip} 3040 1675 0 0 0.15 0.15 {}
T {as the device above} 3040 1775 0 0 0.15 0.15 {}
T {1 fin: drives one stage and a gate} 3480 1475 0 0 0.15 0.15 {}
T {as the pull-up, opens it in reset} 3480 1575 0 0 0.15 0.15 {}
T {as the data device below} 3480 1675 0 0 0.15 0.15 {}
T {1 fin: weaker than the second stage against the output dip} 3480 1775 0 0 0.15 0.15 {}
T {1 fin: static reset, output held low} 3920 1675 0 0 0.15 0.15 {}
T {count logic} 100 2100 0 0 0.25 0.25 {}
T {minimum: a half-rate cycle of slack} 360 2295 0 0 0.15 0.15 {}
T {minimum: a half-rate cycle of slack} 360 2395 0 0 0.15 0.15 {}
T {terminal count select, minimum: a half-rate cycle of slack} 1240 2195 0 0 0.15 0.15 {}
T {terminal count select, minimum: a half-rate cycle of slack} 1240 2295 0 0 0.15 0.15 {}
T {terminal count select, minimum: a half-rate cycle of slack} 1240 2395 0 0 0.15 0.15 {}
T {terminal count select, minimum: a half-rate cycle of slack} 1240 2495 0 0 0.15 0.15 {}
T {terminal count select, minimum: a half-rate cycle of slack} 1680 2195 0 0 0.15 0.15 {}
T {terminal count select, minimum: a half-rate cycle of slack} 1680 2295 0 0 0.15 0.15 {}
T {terminal count select, minimum: a half-rate cycle of slack} 1680 2395 0 0 0.15 0.15 {}
T {terminal count select, minimum: a half-rate cycle of slack} 1680 2495 0 0 0.15 0.15 {}
T {self-correction} 2300 2100 0 0 0.25 0.25 {}
T {self-correction, minimum: a half-rate cycle of slack} 2560 2295 0 0 0.15 0.15 {}
T {self-correction, minimum: a half-rate cycle of slack} 2560 2395 0 0 0.15 0.15 {}
T {self-correction, minimum: a half-rate cycle of slack} 2560 2495 0 0 0.15 0.15 {}
T {self-correction, minimum: a half-rate cycle of slack} 3000 2295 0 0 0.15 0.15 {}
T {self-correction, minimum: a half-rate cycle of slack} 3440 2295 0 0 0.15 0.15 {}
T {self-correction, minimum: a half-rate cycle of slack} 3440 2395 0 0 0.15 0.15 {}
T {self-correction, minimum: a half-rate cycle of slack} 3440 2495 0 0 0.15 0.15 {}
T {self-correction, minimum: a half-rate cycle of slack} 3880 2295 0 0 0.15 0.15 {}
T {minimum: a half-rate cycle of slack} 4320 2295 0 0 0.15 0.15 {}
T {minimum: a half-rate cycle of slack} 4320 2395 0 0 0.15 0.15 {}
T {output driver} 4860 2100 0 0 0.25 0.25 {}
T {3 fins: retimer, latch enable and 1 fF of wire} 5120 2295 0 0 0.15 0.15 {}
T {3 fins: retimer, latch enable and 1 fF of wire} 5120 2395 0 0 0.15 0.15 {}
T {count select} 100 2820 0 0 0.25 0.25 {}
T {minimum, static input} 360 2915 0 0 0.15 0.15 {}
T {minimum, static input} 360 3015 0 0 0.15 0.15 {}
T {minimum, static input} 360 3115 0 0 0.15 0.15 {}
T {minimum, static input} 800 3115 0 0 0.15 0.15 {}
T {latch enable} 1380 2820 0 0 0.25 0.25 {}
T {minimum, changes once a cycle} 1640 2915 0 0 0.15 0.15 {}
T {minimum, changes once a cycle} 1640 3015 0 0 0.15 0.15 {}
T {minimum, changes once a cycle} 1640 3115 0 0 0.15 0.15 {}
T {minimum, changes once a cycle} 1640 3215 0 0 0.15 0.15 {}
T {minimum, changes once a cycle} 2080 3015 0 0 0.15 0.15 {}
T {minimum, changes once a cycle} 2520 3115 0 0 0.15 0.15 {}
T {minimum, changes once a cycle} 2960 3015 0 0 0.15 0.15 {}
T {minimum, changes once a cycle} 2960 3115 0 0 0.15 0.15 {}
T {count select latch, a} 100 3540 0 0 0.25 0.25 {}
T {open in the first two counts} 460 3735 0 0 0.15 0.15 {}
T {open in the first two counts} 460 3835 0 0 0.15 0.15 {}
T {1 fin: drives one AOI input} 1020 3735 0 0 0.15 0.15 {}
T {1 fin: drives one AOI input} 1020 3835 0 0 0.15 0.15 {}
T {minimum keeper} 1460 3735 0 0 0.15 0.15 {}
T {minimum keeper} 1460 3835 0 0 0.15 0.15 {}
T {keeper gate, off while transparent} 2020 3735 0 0 0.15 0.15 {}
T {keeper gate, off while transparent} 2020 3835 0 0 0.15 0.15 {}
T {count select latch, b} 100 4260 0 0 0.25 0.25 {}
T {open in the first two counts} 460 4455 0 0 0.15 0.15 {}
T {open in the first two counts} 460 4555 0 0 0.15 0.15 {}
T {1 fin: drives one AOI input} 1020 4455 0 0 0.15 0.15 {}
T {1 fin: drives one AOI input} 1020 4555 0 0 0.15 0.15 {}
T {minimum keeper} 1460 4455 0 0 0.15 0.15 {}
T {minimum keeper} 1460 4555 0 0 0.15 0.15 {}
T {keeper gate, off while transparent} 2020 4455 0 0 0.15 0.15 {}
T {keeper gate, off while transparent} 2020 4555 0 0 0.15 0.15 {}
C {lab_pin.sym} 60 580 0 1 {name=l1 lab=clk}
C {lab_pin.sym} 260 140 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 260 240 0 1 {name=l3 lab=vss}
C {lab_wire.sym} 320 190 0 0 {name=l4 lab=rstb}
C {lab_pin.sym} 700 40 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 700 140 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} 700 240 0 1 {name=l7 lab=vss}
C {lab_wire.sym} 700 80 0 0 {name=l8 lab=rel_s}
C {lab_pin.sym} 660 140 0 0 {name=l9 lab=clk}
C {lab_pin.sym} 580 140 0 0 {name=l10 lab=rst}
C {lab_pin.sym} 1140 140 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 1140 240 0 1 {name=l12 lab=vss}
C {lab_wire.sym} 1200 190 0 0 {name=l13 lab=rst2}
C {lab_wire.sym} 780 190 0 0 {name=l14 lab=rel}
C {lab_pin.sym} 1980 40 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 1980 140 0 1 {name=l16 lab=vdd}
C {lab_pin.sym} 1980 240 0 1 {name=l17 lab=vss}
C {lab_wire.sym} 1980 80 0 0 {name=l18 lab=pre_s1}
C {lab_pin.sym} 1940 140 0 0 {name=l19 lab=clk}
C {lab_pin.sym} 1860 140 0 0 {name=l20 lab=ck2}
C {lab_pin.sym} 2420 140 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 2420 240 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 2420 340 0 1 {name=l23 lab=vss}
C {lab_wire.sym} 2420 280 0 0 {name=l24 lab=pre_s2}
C {lab_pin.sym} 2380 140 0 0 {name=l25 lab=clk}
C {lab_pin.sym} 2380 340 0 0 {name=l26 lab=clk}
C {lab_wire.sym} 2040 190 0 0 {name=l27 lab=pre_x}
C {lab_pin.sym} 2860 40 0 1 {name=l28 lab=vdd}
C {lab_pin.sym} 2860 140 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 2860 240 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 2860 340 0 1 {name=l31 lab=vss}
C {lab_wire.sym} 2860 80 0 0 {name=l32 lab=pre_s3}
C {lab_wire.sym} 2860 280 0 0 {name=l33 lab=pre_s4}
C {lab_pin.sym} 2820 140 0 0 {name=l34 lab=rst2}
C {lab_pin.sym} 2820 240 0 0 {name=l35 lab=clk}
C {lab_wire.sym} 2480 190 0 0 {name=l36 lab=pre_y}
C {lab_pin.sym} 3300 240 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 3260 240 0 0 {name=l38 lab=rst2}
C {lab_wire.sym} 3400 190 0 0 {name=l39 lab=ck2}
C {lab_pin.sym} 0 720 0 0 {name=l40 lab=vdd}
C {lab_pin.sym} 0 1240 0 0 {name=l41 lab=vss}
C {lab_pin.sym} 260 760 0 1 {name=l42 lab=vdd}
C {lab_pin.sym} 260 860 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 260 960 0 1 {name=l44 lab=vss}
C {lab_wire.sym} 260 800 0 0 {name=l45 lab=f1_s1}
C {lab_pin.sym} 220 860 0 0 {name=l46 lab=ck2}
C {lab_pin.sym} 60 910 0 0 {name=l47 lab=i1}
C {lab_pin.sym} 700 860 0 1 {name=l48 lab=vdd}
C {lab_pin.sym} 700 960 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 700 1060 0 1 {name=l50 lab=vss}
C {lab_wire.sym} 700 1000 0 0 {name=l51 lab=f1_s2}
C {lab_pin.sym} 660 860 0 0 {name=l52 lab=ck2}
C {lab_pin.sym} 660 1060 0 0 {name=l53 lab=ck2}
C {lab_wire.sym} 320 910 0 0 {name=l54 lab=f1_x}
C {lab_pin.sym} 1140 860 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 1140 960 0 1 {name=l56 lab=vss}
C {lab_pin.sym} 1140 1060 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 1140 1160 0 1 {name=l58 lab=vss}
C {lab_wire.sym} 1140 1000 0 0 {name=l59 lab=f1_s4}
C {lab_wire.sym} 1140 1100 0 0 {name=l60 lab=f1_s5}
C {lab_pin.sym} 1100 960 0 0 {name=l61 lab=ck2}
C {lab_pin.sym} 1100 1160 0 0 {name=l62 lab=rstb}
C {lab_pin.sym} 1580 860 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 1540 860 0 0 {name=l64 lab=rstb}
C {lab_wire.sym} 760 910 0 0 {name=l65 lab=f1_y}
C {lab_wire.sym} 1640 910 0 0 {name=l66 lab=o1}
C {lab_pin.sym} 2500 760 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 2500 860 0 1 {name=l68 lab=vdd}
C {lab_pin.sym} 2500 960 0 1 {name=l69 lab=vss}
C {lab_wire.sym} 2500 800 0 0 {name=l70 lab=f2_s1}
C {lab_pin.sym} 2460 860 0 0 {name=l71 lab=ck2}
C {lab_pin.sym} 2940 860 0 1 {name=l72 lab=vdd}
C {lab_pin.sym} 2940 960 0 1 {name=l73 lab=vss}
C {lab_pin.sym} 2940 1060 0 1 {name=l74 lab=vss}
C {lab_wire.sym} 2940 1000 0 0 {name=l75 lab=f2_s2}
C {lab_pin.sym} 2900 860 0 0 {name=l76 lab=ck2}
C {lab_pin.sym} 2900 1060 0 0 {name=l77 lab=ck2}
C {lab_wire.sym} 2560 910 0 0 {name=l78 lab=f2_x}
C {lab_pin.sym} 3380 760 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 3380 860 0 1 {name=l80 lab=vdd}
C {lab_pin.sym} 3380 960 0 1 {name=l81 lab=vss}
C {lab_pin.sym} 3380 1060 0 1 {name=l82 lab=vss}
C {lab_wire.sym} 3380 800 0 0 {name=l83 lab=f2_s3}
C {lab_wire.sym} 3380 1000 0 0 {name=l84 lab=f2_s4}
C {lab_pin.sym} 3340 860 0 0 {name=l85 lab=rst}
C {lab_pin.sym} 3340 960 0 0 {name=l86 lab=ck2}
C {lab_pin.sym} 3820 960 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 3780 960 0 0 {name=l88 lab=rst}
C {lab_wire.sym} 3000 910 0 0 {name=l89 lab=f2_y}
C {lab_wire.sym} 3880 910 0 0 {name=l90 lab=o2}
C {lab_pin.sym} 0 1440 0 0 {name=l91 lab=vdd}
C {lab_pin.sym} 0 1960 0 0 {name=l92 lab=vss}
C {lab_pin.sym} 260 1480 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 260 1580 0 1 {name=l94 lab=vdd}
C {lab_pin.sym} 260 1680 0 1 {name=l95 lab=vss}
C {lab_wire.sym} 260 1520 0 0 {name=l96 lab=f3_s1}
C {lab_pin.sym} 220 1580 0 0 {name=l97 lab=ck2}
C {lab_pin.sym} 60 1630 0 0 {name=l98 lab=i3}
C {lab_pin.sym} 700 1580 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 700 1680 0 1 {name=l100 lab=vss}
C {lab_pin.sym} 700 1780 0 1 {name=l101 lab=vss}
C {lab_wire.sym} 700 1720 0 0 {name=l102 lab=f3_s2}
C {lab_pin.sym} 660 1580 0 0 {name=l103 lab=ck2}
C {lab_pin.sym} 660 1780 0 0 {name=l104 lab=ck2}
C {lab_wire.sym} 320 1630 0 0 {name=l105 lab=f3_x}
C {lab_pin.sym} 1140 1580 0 1 {name=l106 lab=vdd}
C {lab_pin.sym} 1140 1680 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 1140 1780 0 1 {name=l108 lab=vss}
C {lab_pin.sym} 1140 1880 0 1 {name=l109 lab=vss}
C {lab_wire.sym} 1140 1720 0 0 {name=l110 lab=f3_s4}
C {lab_wire.sym} 1140 1820 0 0 {name=l111 lab=f3_s5}
C {lab_pin.sym} 1100 1680 0 0 {name=l112 lab=ck2}
C {lab_pin.sym} 1100 1880 0 0 {name=l113 lab=rstb}
C {lab_pin.sym} 1580 1580 0 1 {name=l114 lab=vdd}
C {lab_pin.sym} 1540 1580 0 0 {name=l115 lab=rstb}
C {lab_wire.sym} 760 1630 0 0 {name=l116 lab=f3_y}
C {lab_wire.sym} 1640 1630 0 0 {name=l117 lab=o3}
C {lab_pin.sym} 2500 1480 0 1 {name=l118 lab=vdd}
C {lab_pin.sym} 2500 1580 0 1 {name=l119 lab=vdd}
C {lab_pin.sym} 2500 1680 0 1 {name=l120 lab=vss}
C {lab_wire.sym} 2500 1520 0 0 {name=l121 lab=f4_s1}
C {lab_pin.sym} 2460 1580 0 0 {name=l122 lab=ck2}
C {lab_pin.sym} 2940 1580 0 1 {name=l123 lab=vdd}
C {lab_pin.sym} 2940 1680 0 1 {name=l124 lab=vss}
C {lab_pin.sym} 2940 1780 0 1 {name=l125 lab=vss}
C {lab_wire.sym} 2940 1720 0 0 {name=l126 lab=f4_s2}
C {lab_pin.sym} 2900 1580 0 0 {name=l127 lab=ck2}
C {lab_pin.sym} 2900 1780 0 0 {name=l128 lab=ck2}
C {lab_wire.sym} 2560 1630 0 0 {name=l129 lab=f4_x}
C {lab_pin.sym} 3380 1480 0 1 {name=l130 lab=vdd}
C {lab_pin.sym} 3380 1580 0 1 {name=l131 lab=vdd}
C {lab_pin.sym} 3380 1680 0 1 {name=l132 lab=vss}
C {lab_pin.sym} 3380 1780 0 1 {name=l133 lab=vss}
C {lab_wire.sym} 3380 1520 0 0 {name=l134 lab=f4_s3}
C {lab_wire.sym} 3380 1720 0 0 {name=l135 lab=f4_s4}
C {lab_pin.sym} 3340 1580 0 0 {name=l136 lab=rst}
C {lab_pin.sym} 3340 1680 0 0 {name=l137 lab=ck2}
C {lab_pin.sym} 3820 1680 0 1 {name=l138 lab=vss}
C {lab_pin.sym} 3780 1680 0 0 {name=l139 lab=rst}
C {lab_wire.sym} 3000 1630 0 0 {name=l140 lab=f4_y}
C {lab_wire.sym} 3880 1630 0 0 {name=l141 lab=o4}
C {lab_pin.sym} 0 2160 0 0 {name=l142 lab=vdd}
C {lab_pin.sym} 0 2680 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 260 2300 0 1 {name=l144 lab=vdd}
C {lab_pin.sym} 260 2400 0 1 {name=l145 lab=vss}
C {lab_pin.sym} 100 2350 0 0 {name=l146 lab=o3}
C {lab_pin.sym} 1140 2200 0 1 {name=l147 lab=vdd}
C {lab_pin.sym} 1140 2300 0 1 {name=l148 lab=vdd}
C {lab_pin.sym} 1140 2400 0 1 {name=l149 lab=vss}
C {lab_pin.sym} 1140 2500 0 1 {name=l150 lab=vss}
C {lab_pin.sym} 1580 2200 0 1 {name=l151 lab=vdd}
C {lab_pin.sym} 1580 2300 0 1 {name=l152 lab=vdd}
C {lab_pin.sym} 1580 2400 0 1 {name=l153 lab=vss}
C {lab_pin.sym} 1580 2500 0 1 {name=l154 lab=vss}
C {lab_wire.sym} 320 2350 0 0 {name=l155 lab=q3}
C {lab_pin.sym} 1100 2300 0 0 {name=l156 lab=o4}
C {lab_pin.sym} 1100 2500 0 0 {name=l157 lab=a}
C {lab_pin.sym} 1540 2200 0 0 {name=l158 lab=a}
C {lab_pin.sym} 1540 2300 0 0 {name=l159 lab=b}
C {lab_pin.sym} 1540 2400 0 0 {name=l160 lab=o4}
C {lab_pin.sym} 1540 2500 0 0 {name=l161 lab=b}
C {lab_wire.sym} 1680 2350 0 0 {name=l162 lab=i1}
C {lab_wire.sym} 1140 2240 0 0 {name=l163 lab=i1_p}
C {lab_wire.sym} 1140 2440 0 0 {name=l164 lab=i1_n1}
C {lab_wire.sym} 1580 2440 0 0 {name=l165 lab=i1_n2}
C {lab_pin.sym} 2460 2300 0 1 {name=l166 lab=vdd}
C {lab_pin.sym} 2460 2400 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 2460 2500 0 1 {name=l168 lab=vss}
C {lab_pin.sym} 2900 2300 0 1 {name=l169 lab=vdd}
C {lab_wire.sym} 2460 2440 0 0 {name=l170 lab=g1_n}
C {lab_pin.sym} 2380 2300 0 0 {name=l171 lab=o1}
C {lab_pin.sym} 2420 2500 0 0 {name=l172 lab=o3}
C {lab_pin.sym} 2860 2300 0 0 {name=l173 lab=o3}
C {lab_pin.sym} 3340 2300 0 1 {name=l174 lab=vdd}
C {lab_pin.sym} 3340 2400 0 1 {name=l175 lab=vss}
C {lab_pin.sym} 3340 2500 0 1 {name=l176 lab=vss}
C {lab_pin.sym} 3780 2300 0 1 {name=l177 lab=vdd}
C {lab_wire.sym} 3340 2440 0 0 {name=l178 lab=g2_n}
C {lab_pin.sym} 3260 2300 0 0 {name=l179 lab=o2}
C {lab_pin.sym} 3740 2300 0 0 {name=l180 lab=g1}
C {lab_wire.sym} 2960 2350 0 0 {name=l181 lab=g1}
C {lab_pin.sym} 4220 2300 0 1 {name=l182 lab=vdd}
C {lab_pin.sym} 4220 2400 0 1 {name=l183 lab=vss}
C {lab_wire.sym} 4280 2350 0 0 {name=l184 lab=i3}
C {lab_wire.sym} 3840 2350 0 0 {name=l185 lab=g2}
C {lab_pin.sym} 5020 2300 0 1 {name=l186 lab=vdd}
C {lab_pin.sym} 5020 2400 0 1 {name=l187 lab=vss}
C {lab_pin.sym} 4860 2350 0 0 {name=l188 lab=o1}
C {lab_pin.sym} 0 2880 0 0 {name=l189 lab=vdd}
C {lab_pin.sym} 0 3400 0 0 {name=l190 lab=vss}
C {lab_pin.sym} 60 3460 0 1 {name=l191 lab=sel1}
C {lab_pin.sym} 260 2920 0 1 {name=l192 lab=vdd}
C {lab_pin.sym} 260 3020 0 1 {name=l193 lab=vdd}
C {lab_pin.sym} 260 3120 0 1 {name=l194 lab=vss}
C {lab_wire.sym} 260 2960 0 0 {name=l195 lab=na_p}
C {lab_pin.sym} 220 3020 0 0 {name=l196 lab=sel1}
C {lab_pin.sym} 700 3120 0 1 {name=l197 lab=vss}
C {lab_pin.sym} 660 3120 0 0 {name=l198 lab=sel1}
C {lab_wire.sym} 800 3070 0 0 {name=l199 lab=na}
C {lab_pin.sym} 1540 2920 0 1 {name=l200 lab=vdd}
C {lab_pin.sym} 1540 3020 0 1 {name=l201 lab=vdd}
C {lab_pin.sym} 1540 3120 0 1 {name=l202 lab=vss}
C {lab_pin.sym} 1540 3220 0 1 {name=l203 lab=vss}
C {lab_pin.sym} 1500 2920 0 0 {name=l204 lab=rst}
C {lab_pin.sym} 1500 3220 0 0 {name=l205 lab=o3}
C {lab_pin.sym} 1460 3020 0 0 {name=l206 lab=y}
C {lab_pin.sym} 1980 3020 0 1 {name=l207 lab=vdd}
C {lab_pin.sym} 1940 3020 0 0 {name=l208 lab=o3}
C {lab_pin.sym} 2420 3120 0 1 {name=l209 lab=vss}
C {lab_pin.sym} 2380 3120 0 0 {name=l210 lab=rst}
C {lab_wire.sym} 1540 2960 0 0 {name=l211 lab=sen_b_p}
C {lab_wire.sym} 1540 3160 0 0 {name=l212 lab=sen_b_n}
C {lab_wire.sym} 2040 3070 0 0 {name=l213 lab=sen_b}
C {lab_pin.sym} 2860 3020 0 1 {name=l214 lab=vdd}
C {lab_pin.sym} 2860 3120 0 1 {name=l215 lab=vss}
C {lab_wire.sym} 2920 3070 0 0 {name=l216 lab=sen}
C {lab_pin.sym} 0 3600 0 0 {name=l217 lab=vdd}
C {lab_pin.sym} 0 4120 0 0 {name=l218 lab=vss}
C {lab_pin.sym} 360 3740 0 1 {name=l219 lab=vdd}
C {lab_pin.sym} 360 3840 0 1 {name=l220 lab=vss}
C {lab_pin.sym} 320 3740 0 0 {name=l221 lab=sen_b}
C {lab_pin.sym} 320 3840 0 0 {name=l222 lab=sen}
C {lab_pin.sym} 140 3790 0 0 {name=l223 lab=na}
C {lab_pin.sym} 920 3740 0 1 {name=l224 lab=vdd}
C {lab_pin.sym} 920 3840 0 1 {name=l225 lab=vss}
C {lab_wire.sym} 980 3790 0 0 {name=l226 lab=a}
C {lab_wire.sym} 420 3790 0 0 {name=l227 lab=ma}
C {lab_pin.sym} 1360 3740 0 1 {name=l228 lab=vdd}
C {lab_pin.sym} 1360 3840 0 1 {name=l229 lab=vss}
C {lab_wire.sym} 1420 3790 0 0 {name=l230 lab=ma_f}
C {lab_pin.sym} 1920 3740 0 1 {name=l231 lab=vdd}
C {lab_pin.sym} 1920 3840 0 1 {name=l232 lab=vss}
C {lab_pin.sym} 1880 3740 0 0 {name=l233 lab=sen}
C {lab_pin.sym} 1880 3840 0 0 {name=l234 lab=sen_b}
C {lab_pin.sym} 0 4320 0 0 {name=l235 lab=vdd}
C {lab_pin.sym} 0 4840 0 0 {name=l236 lab=vss}
C {lab_pin.sym} 360 4460 0 1 {name=l237 lab=vdd}
C {lab_pin.sym} 360 4560 0 1 {name=l238 lab=vss}
C {lab_pin.sym} 320 4460 0 0 {name=l239 lab=sen_b}
C {lab_pin.sym} 320 4560 0 0 {name=l240 lab=sen}
C {lab_pin.sym} 140 4510 0 0 {name=l241 lab=sel1}
C {lab_pin.sym} 920 4460 0 1 {name=l242 lab=vdd}
C {lab_pin.sym} 920 4560 0 1 {name=l243 lab=vss}
C {lab_wire.sym} 980 4510 0 0 {name=l244 lab=b}
C {lab_wire.sym} 420 4510 0 0 {name=l245 lab=mb}
C {lab_pin.sym} 1360 4460 0 1 {name=l246 lab=vdd}
C {lab_pin.sym} 1360 4560 0 1 {name=l247 lab=vss}
C {lab_wire.sym} 1420 4510 0 0 {name=l248 lab=mb_f}
C {lab_pin.sym} 1920 4460 0 1 {name=l249 lab=vdd}
C {lab_pin.sym} 1920 4560 0 1 {name=l250 lab=vss}
C {lab_pin.sym} 1880 4460 0 0 {name=l251 lab=sen}
C {lab_pin.sym} 1880 4560 0 0 {name=l252 lab=sen_b}
N 0 0 3520 0 {lab=vdd}
N 0 520 3520 520 {lab=vss}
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
N 700 10 700 0 {lab=vdd}
N 700 70 700 90 {lab=rel_s}
N 700 90 700 110 {lab=rel_s}
N 700 170 700 190 {lab=rel}
N 700 190 700 210 {lab=rel}
N 700 270 700 520 {lab=vss}
N 580 40 660 40 {lab=rst}
N 580 240 660 240 {lab=rst}
N 580 40 580 140 {lab=rst}
N 580 140 580 240 {lab=rst}
N 1140 110 1140 0 {lab=vdd}
N 1140 170 1140 190 {lab=rst2}
N 1140 190 1140 210 {lab=rst2}
N 1140 270 1140 520 {lab=vss}
N 1060 140 1100 140 {lab=rel}
N 1060 240 1100 240 {lab=rel}
N 1060 140 1060 190 {lab=rel}
N 1060 190 1060 240 {lab=rel}
N 700 190 1060 190 {lab=rel}
N 1140 190 1240 190 {lab=rst2}
N 1980 10 1980 0 {lab=vdd}
N 1980 70 1980 90 {lab=pre_s1}
N 1980 90 1980 110 {lab=pre_s1}
N 1980 170 1980 190 {lab=pre_x}
N 1980 190 1980 210 {lab=pre_x}
N 1980 270 1980 520 {lab=vss}
N 1860 40 1940 40 {lab=ck2}
N 1860 240 1940 240 {lab=ck2}
N 1860 40 1860 140 {lab=ck2}
N 1860 140 1860 240 {lab=ck2}
N 2420 110 2420 0 {lab=vdd}
N 2420 170 2420 190 {lab=pre_y}
N 2420 190 2420 210 {lab=pre_y}
N 2420 270 2420 290 {lab=pre_s2}
N 2420 290 2420 310 {lab=pre_s2}
N 2420 370 2420 520 {lab=vss}
N 1980 190 2340 190 {lab=pre_x}
N 2340 190 2340 240 {lab=pre_x}
N 2340 240 2380 240 {lab=pre_x}
N 2860 10 2860 0 {lab=vdd}
N 2860 70 2860 90 {lab=pre_s3}
N 2860 90 2860 110 {lab=pre_s3}
N 2860 170 2860 190 {lab=ck2}
N 2860 190 2860 210 {lab=ck2}
N 2860 270 2860 290 {lab=pre_s4}
N 2860 290 2860 310 {lab=pre_s4}
N 2860 370 2860 520 {lab=vss}
N 2740 40 2820 40 {lab=pre_y}
N 2740 340 2820 340 {lab=pre_y}
N 2740 40 2740 190 {lab=pre_y}
N 2740 190 2740 340 {lab=pre_y}
N 2420 190 2740 190 {lab=pre_y}
N 3300 210 3300 190 {lab=ck2}
N 3300 270 3300 520 {lab=vss}
N 2860 190 3300 190 {lab=ck2}
N 3300 190 3400 190 {lab=ck2}
N 0 720 4020 720 {lab=vdd}
N 0 1240 4020 1240 {lab=vss}
N 260 730 260 720 {lab=vdd}
N 260 790 260 810 {lab=f1_s1}
N 260 810 260 830 {lab=f1_s1}
N 260 890 260 910 {lab=f1_x}
N 260 910 260 930 {lab=f1_x}
N 260 990 260 1240 {lab=vss}
N 140 760 220 760 {lab=i1}
N 140 960 220 960 {lab=i1}
N 140 760 140 910 {lab=i1}
N 140 910 140 960 {lab=i1}
N 60 910 140 910 {lab=i1}
N 700 830 700 720 {lab=vdd}
N 700 890 700 910 {lab=f1_y}
N 700 910 700 930 {lab=f1_y}
N 700 990 700 1010 {lab=f1_s2}
N 700 1010 700 1030 {lab=f1_s2}
N 700 1090 700 1240 {lab=vss}
N 260 910 620 910 {lab=f1_x}
N 620 910 620 960 {lab=f1_x}
N 620 960 660 960 {lab=f1_x}
N 1140 830 1140 720 {lab=vdd}
N 1140 890 1140 910 {lab=o1}
N 1140 910 1140 930 {lab=o1}
N 1140 990 1140 1010 {lab=f1_s4}
N 1140 1010 1140 1030 {lab=f1_s4}
N 1140 1090 1140 1110 {lab=f1_s5}
N 1140 1110 1140 1130 {lab=f1_s5}
N 1140 1190 1140 1240 {lab=vss}
N 1020 860 1100 860 {lab=f1_y}
N 1020 1060 1100 1060 {lab=f1_y}
N 1020 860 1020 910 {lab=f1_y}
N 1020 910 1020 1060 {lab=f1_y}
N 1580 830 1580 720 {lab=vdd}
N 1580 890 1580 910 {lab=o1}
N 700 910 1020 910 {lab=f1_y}
N 1140 910 1580 910 {lab=o1}
N 1580 910 1680 910 {lab=o1}
N 2500 730 2500 720 {lab=vdd}
N 2500 790 2500 810 {lab=f2_s1}
N 2500 810 2500 830 {lab=f2_s1}
N 2500 890 2500 910 {lab=f2_x}
N 2500 910 2500 930 {lab=f2_x}
N 2500 990 2500 1240 {lab=vss}
N 2380 760 2460 760 {lab=o1}
N 2380 960 2460 960 {lab=o1}
N 2380 760 2380 910 {lab=o1}
N 2380 910 2380 960 {lab=o1}
N 1680 910 2380 910 {lab=o1}
N 2940 830 2940 720 {lab=vdd}
N 2940 890 2940 910 {lab=f2_y}
N 2940 910 2940 930 {lab=f2_y}
N 2940 990 2940 1010 {lab=f2_s2}
N 2940 1010 2940 1030 {lab=f2_s2}
N 2940 1090 2940 1240 {lab=vss}
N 2500 910 2860 910 {lab=f2_x}
N 2860 910 2860 960 {lab=f2_x}
N 2860 960 2900 960 {lab=f2_x}
N 3380 730 3380 720 {lab=vdd}
N 3380 790 3380 810 {lab=f2_s3}
N 3380 810 3380 830 {lab=f2_s3}
N 3380 890 3380 910 {lab=o2}
N 3380 910 3380 930 {lab=o2}
N 3380 990 3380 1010 {lab=f2_s4}
N 3380 1010 3380 1030 {lab=f2_s4}
N 3380 1090 3380 1240 {lab=vss}
N 3260 760 3340 760 {lab=f2_y}
N 3260 1060 3340 1060 {lab=f2_y}
N 3260 760 3260 910 {lab=f2_y}
N 3260 910 3260 1060 {lab=f2_y}
N 3820 930 3820 910 {lab=o2}
N 3820 990 3820 1240 {lab=vss}
N 2940 910 3260 910 {lab=f2_y}
N 3380 910 3820 910 {lab=o2}
N 3820 910 3920 910 {lab=o2}
N 0 1440 4020 1440 {lab=vdd}
N 0 1960 4020 1960 {lab=vss}
N 260 1450 260 1440 {lab=vdd}
N 260 1510 260 1530 {lab=f3_s1}
N 260 1530 260 1550 {lab=f3_s1}
N 260 1610 260 1630 {lab=f3_x}
N 260 1630 260 1650 {lab=f3_x}
N 260 1710 260 1960 {lab=vss}
N 140 1480 220 1480 {lab=i3}
N 140 1680 220 1680 {lab=i3}
N 140 1480 140 1630 {lab=i3}
N 140 1630 140 1680 {lab=i3}
N 60 1630 140 1630 {lab=i3}
N 700 1550 700 1440 {lab=vdd}
N 700 1610 700 1630 {lab=f3_y}
N 700 1630 700 1650 {lab=f3_y}
N 700 1710 700 1730 {lab=f3_s2}
N 700 1730 700 1750 {lab=f3_s2}
N 700 1810 700 1960 {lab=vss}
N 260 1630 620 1630 {lab=f3_x}
N 620 1630 620 1680 {lab=f3_x}
N 620 1680 660 1680 {lab=f3_x}
N 1140 1550 1140 1440 {lab=vdd}
N 1140 1610 1140 1630 {lab=o3}
N 1140 1630 1140 1650 {lab=o3}
N 1140 1710 1140 1730 {lab=f3_s4}
N 1140 1730 1140 1750 {lab=f3_s4}
N 1140 1810 1140 1830 {lab=f3_s5}
N 1140 1830 1140 1850 {lab=f3_s5}
N 1140 1910 1140 1960 {lab=vss}
N 1020 1580 1100 1580 {lab=f3_y}
N 1020 1780 1100 1780 {lab=f3_y}
N 1020 1580 1020 1630 {lab=f3_y}
N 1020 1630 1020 1780 {lab=f3_y}
N 1580 1550 1580 1440 {lab=vdd}
N 1580 1610 1580 1630 {lab=o3}
N 700 1630 1020 1630 {lab=f3_y}
N 1140 1630 1580 1630 {lab=o3}
N 1580 1630 1680 1630 {lab=o3}
N 2500 1450 2500 1440 {lab=vdd}
N 2500 1510 2500 1530 {lab=f4_s1}
N 2500 1530 2500 1550 {lab=f4_s1}
N 2500 1610 2500 1630 {lab=f4_x}
N 2500 1630 2500 1650 {lab=f4_x}
N 2500 1710 2500 1960 {lab=vss}
N 2380 1480 2460 1480 {lab=o3}
N 2380 1680 2460 1680 {lab=o3}
N 2380 1480 2380 1630 {lab=o3}
N 2380 1630 2380 1680 {lab=o3}
N 1680 1630 2380 1630 {lab=o3}
N 2940 1550 2940 1440 {lab=vdd}
N 2940 1610 2940 1630 {lab=f4_y}
N 2940 1630 2940 1650 {lab=f4_y}
N 2940 1710 2940 1730 {lab=f4_s2}
N 2940 1730 2940 1750 {lab=f4_s2}
N 2940 1810 2940 1960 {lab=vss}
N 2500 1630 2860 1630 {lab=f4_x}
N 2860 1630 2860 1680 {lab=f4_x}
N 2860 1680 2900 1680 {lab=f4_x}
N 3380 1450 3380 1440 {lab=vdd}
N 3380 1510 3380 1530 {lab=f4_s3}
N 3380 1530 3380 1550 {lab=f4_s3}
N 3380 1610 3380 1630 {lab=o4}
N 3380 1630 3380 1650 {lab=o4}
N 3380 1710 3380 1730 {lab=f4_s4}
N 3380 1730 3380 1750 {lab=f4_s4}
N 3380 1810 3380 1960 {lab=vss}
N 3260 1480 3340 1480 {lab=f4_y}
N 3260 1780 3340 1780 {lab=f4_y}
N 3260 1480 3260 1630 {lab=f4_y}
N 3260 1630 3260 1780 {lab=f4_y}
N 3820 1650 3820 1630 {lab=o4}
N 3820 1710 3820 1960 {lab=vss}
N 2940 1630 3260 1630 {lab=f4_y}
N 3380 1630 3820 1630 {lab=o4}
N 3820 1630 3920 1630 {lab=o4}
N 0 2160 5260 2160 {lab=vdd}
N 0 2680 5260 2680 {lab=vss}
N 260 2270 260 2160 {lab=vdd}
N 260 2330 260 2350 {lab=q3}
N 260 2350 260 2370 {lab=q3}
N 260 2430 260 2680 {lab=vss}
N 180 2300 220 2300 {lab=o3}
N 180 2400 220 2400 {lab=o3}
N 180 2300 180 2350 {lab=o3}
N 180 2350 180 2400 {lab=o3}
N 100 2350 180 2350 {lab=o3}
N 1140 2170 1140 2160 {lab=vdd}
N 1140 2230 1140 2250 {lab=i1_p}
N 1140 2250 1140 2270 {lab=i1_p}
N 1140 2330 1140 2350 {lab=i1}
N 1140 2350 1140 2370 {lab=i1}
N 1140 2430 1140 2450 {lab=i1_n1}
N 1140 2450 1140 2470 {lab=i1_n1}
N 1140 2530 1140 2680 {lab=vss}
N 1580 2170 1580 2160 {lab=vdd}
N 1580 2230 1580 2250 {lab=i1_p}
N 1580 2250 1580 2270 {lab=i1_p}
N 1580 2330 1580 2350 {lab=i1}
N 1580 2350 1580 2370 {lab=i1}
N 1580 2430 1580 2450 {lab=i1_n2}
N 1580 2450 1580 2470 {lab=i1_n2}
N 1580 2530 1580 2680 {lab=vss}
N 1020 2200 1100 2200 {lab=q3}
N 1020 2400 1100 2400 {lab=q3}
N 1020 2200 1020 2350 {lab=q3}
N 1020 2350 1020 2400 {lab=q3}
N 260 2350 1020 2350 {lab=q3}
N 1140 2250 1580 2250 {lab=i1_p}
N 1140 2350 1580 2350 {lab=i1}
N 1580 2350 1680 2350 {lab=i1}
N 2460 2270 2460 2160 {lab=vdd}
N 2460 2330 2460 2350 {lab=g1}
N 2460 2350 2460 2370 {lab=g1}
N 2460 2430 2460 2450 {lab=g1_n}
N 2460 2450 2460 2470 {lab=g1_n}
N 2460 2530 2460 2680 {lab=vss}
N 2900 2270 2900 2160 {lab=vdd}
N 2900 2330 2900 2350 {lab=g1}
N 2460 2350 2900 2350 {lab=g1}
N 2380 2300 2420 2300 {lab=o1}
N 2380 2400 2420 2400 {lab=o1}
N 2380 2300 2380 2350 {lab=o1}
N 2380 2350 2380 2400 {lab=o1}
N 3340 2270 3340 2160 {lab=vdd}
N 3340 2330 3340 2350 {lab=g2}
N 3340 2350 3340 2370 {lab=g2}
N 3340 2430 3340 2450 {lab=g2_n}
N 3340 2450 3340 2470 {lab=g2_n}
N 3340 2530 3340 2680 {lab=vss}
N 3780 2270 3780 2160 {lab=vdd}
N 3780 2330 3780 2350 {lab=g2}
N 3340 2350 3780 2350 {lab=g2}
N 3260 2300 3300 2300 {lab=o2}
N 3260 2400 3300 2400 {lab=o2}
N 3260 2300 3260 2350 {lab=o2}
N 3260 2350 3260 2400 {lab=o2}
N 2900 2350 3220 2350 {lab=g1}
N 3220 2350 3220 2500 {lab=g1}
N 3220 2500 3300 2500 {lab=g1}
N 4220 2270 4220 2160 {lab=vdd}
N 4220 2330 4220 2350 {lab=i3}
N 4220 2350 4220 2370 {lab=i3}
N 4220 2430 4220 2680 {lab=vss}
N 4140 2300 4180 2300 {lab=g2}
N 4140 2400 4180 2400 {lab=g2}
N 4140 2300 4140 2350 {lab=g2}
N 4140 2350 4140 2400 {lab=g2}
N 4220 2350 4320 2350 {lab=i3}
N 3780 2350 4140 2350 {lab=g2}
N 5020 2270 5020 2160 {lab=vdd}
N 5020 2330 5020 2350 {lab=y}
N 5020 2350 5020 2370 {lab=y}
N 5020 2430 5020 2680 {lab=vss}
N 4940 2300 4980 2300 {lab=o1}
N 4940 2400 4980 2400 {lab=o1}
N 4940 2300 4940 2350 {lab=o1}
N 4940 2350 4940 2400 {lab=o1}
N 4860 2350 4940 2350 {lab=o1}
N 5020 2350 5160 2350 {lab=y}
N 0 2880 3120 2880 {lab=vdd}
N 0 3400 3120 3400 {lab=vss}
N 0 3460 60 3460 {lab=sel1}
N 260 2890 260 2880 {lab=vdd}
N 260 2950 260 2970 {lab=na_p}
N 260 2970 260 2990 {lab=na_p}
N 260 3050 260 3070 {lab=na}
N 260 3070 260 3090 {lab=na}
N 260 3150 260 3400 {lab=vss}
N 140 2920 220 2920 {lab=sel0}
N 140 3120 220 3120 {lab=sel0}
N 140 2920 140 3070 {lab=sel0}
N 140 3070 140 3120 {lab=sel0}
N 0 3070 140 3070 {lab=sel0}
N 700 3090 700 3070 {lab=na}
N 700 3150 700 3400 {lab=vss}
N 260 3070 700 3070 {lab=na}
N 700 3070 800 3070 {lab=na}
N 1540 2890 1540 2880 {lab=vdd}
N 1540 2950 1540 2970 {lab=sen_b_p}
N 1540 2970 1540 2990 {lab=sen_b_p}
N 1540 3050 1540 3070 {lab=sen_b}
N 1540 3070 1540 3090 {lab=sen_b}
N 1540 3150 1540 3170 {lab=sen_b_n}
N 1540 3170 1540 3190 {lab=sen_b_n}
N 1540 3250 1540 3400 {lab=vss}
N 1460 3020 1500 3020 {lab=y}
N 1460 3120 1500 3120 {lab=y}
N 1460 3020 1460 3070 {lab=y}
N 1460 3070 1460 3120 {lab=y}
N 1980 2990 1980 2970 {lab=sen_b_p}
N 1980 3050 1980 3070 {lab=sen_b}
N 2420 3090 2420 3070 {lab=sen_b}
N 2420 3150 2420 3400 {lab=vss}
N 1540 2970 1980 2970 {lab=sen_b_p}
N 1540 3070 1980 3070 {lab=sen_b}
N 1980 3070 2420 3070 {lab=sen_b}
N 2860 2990 2860 2880 {lab=vdd}
N 2860 3050 2860 3070 {lab=sen}
N 2860 3070 2860 3090 {lab=sen}
N 2860 3150 2860 3400 {lab=vss}
N 2780 3020 2820 3020 {lab=sen_b}
N 2780 3120 2820 3120 {lab=sen_b}
N 2780 3020 2780 3070 {lab=sen_b}
N 2780 3070 2780 3120 {lab=sen_b}
N 2860 3070 2960 3070 {lab=sen}
N 2420 3070 2780 3070 {lab=sen_b}
N 0 3600 2200 3600 {lab=vdd}
N 0 4120 2200 4120 {lab=vss}
N 360 3710 360 3690 {lab=na}
N 360 3770 360 3790 {lab=ma}
N 360 3810 360 3790 {lab=ma}
N 360 3870 360 3890 {lab=na}
N 220 3690 220 3790 {lab=na}
N 220 3790 220 3890 {lab=na}
N 220 3690 360 3690 {lab=na}
N 220 3890 360 3890 {lab=na}
N 140 3790 220 3790 {lab=na}
N 920 3710 920 3600 {lab=vdd}
N 920 3770 920 3790 {lab=a}
N 920 3790 920 3810 {lab=a}
N 920 3870 920 4120 {lab=vss}
N 840 3740 880 3740 {lab=ma}
N 840 3840 880 3840 {lab=ma}
N 840 3740 840 3790 {lab=ma}
N 840 3790 840 3840 {lab=ma}
N 920 3790 1020 3790 {lab=a}
N 360 3790 800 3790 {lab=ma}
N 800 3790 840 3790 {lab=ma}
N 1360 3710 1360 3600 {lab=vdd}
N 1360 3770 1360 3790 {lab=ma_f}
N 1360 3790 1360 3810 {lab=ma_f}
N 1360 3870 1360 4120 {lab=vss}
N 1280 3740 1320 3740 {lab=a}
N 1280 3840 1320 3840 {lab=a}
N 1280 3740 1280 3790 {lab=a}
N 1280 3790 1280 3840 {lab=a}
N 1360 3790 1460 3790 {lab=ma_f}
N 1020 3790 1280 3790 {lab=a}
N 1920 3710 1920 3690 {lab=ma_f}
N 1920 3770 1920 3790 {lab=ma}
N 1920 3810 1920 3790 {lab=ma}
N 1920 3870 1920 3890 {lab=ma_f}
N 1780 3690 1780 3790 {lab=ma_f}
N 1780 3790 1780 3890 {lab=ma_f}
N 1780 3690 1920 3690 {lab=ma_f}
N 1780 3890 1920 3890 {lab=ma_f}
N 1460 3790 1780 3790 {lab=ma_f}
N 1920 3790 2020 3790 {lab=ma}
N 2020 3790 2020 4050 {lab=ma}
N 2020 4050 800 4050 {lab=ma}
N 800 4050 800 3790 {lab=ma}
N 0 4320 2200 4320 {lab=vdd}
N 0 4840 2200 4840 {lab=vss}
N 360 4430 360 4410 {lab=sel1}
N 360 4490 360 4510 {lab=mb}
N 360 4530 360 4510 {lab=mb}
N 360 4590 360 4610 {lab=sel1}
N 220 4410 220 4510 {lab=sel1}
N 220 4510 220 4610 {lab=sel1}
N 220 4410 360 4410 {lab=sel1}
N 220 4610 360 4610 {lab=sel1}
N 140 4510 220 4510 {lab=sel1}
N 920 4430 920 4320 {lab=vdd}
N 920 4490 920 4510 {lab=b}
N 920 4510 920 4530 {lab=b}
N 920 4590 920 4840 {lab=vss}
N 840 4460 880 4460 {lab=mb}
N 840 4560 880 4560 {lab=mb}
N 840 4460 840 4510 {lab=mb}
N 840 4510 840 4560 {lab=mb}
N 920 4510 1020 4510 {lab=b}
N 360 4510 800 4510 {lab=mb}
N 800 4510 840 4510 {lab=mb}
N 1360 4430 1360 4320 {lab=vdd}
N 1360 4490 1360 4510 {lab=mb_f}
N 1360 4510 1360 4530 {lab=mb_f}
N 1360 4590 1360 4840 {lab=vss}
N 1280 4460 1320 4460 {lab=b}
N 1280 4560 1320 4560 {lab=b}
N 1280 4460 1280 4510 {lab=b}
N 1280 4510 1280 4560 {lab=b}
N 1360 4510 1460 4510 {lab=mb_f}
N 1020 4510 1280 4510 {lab=b}
N 1920 4430 1920 4410 {lab=mb_f}
N 1920 4490 1920 4510 {lab=mb}
N 1920 4530 1920 4510 {lab=mb}
N 1920 4590 1920 4610 {lab=mb_f}
N 1780 4410 1780 4510 {lab=mb_f}
N 1780 4510 1780 4610 {lab=mb_f}
N 1780 4410 1920 4410 {lab=mb_f}
N 1780 4610 1920 4610 {lab=mb_f}
N 1460 4510 1780 4510 {lab=mb_f}
N 1920 4510 2020 4510 {lab=mb}
N 2020 4510 2020 4770 {lab=mb}
N 2020 4770 800 4770 {lab=mb}
N 800 4770 800 4510 {lab=mb}
C {pfet.sym} 240 140 2 1 {name=N1 model=pmos_lvt nfin=1 l=20n}
C {nfet.sym} 240 240 0 0 {name=N2 model=nmos_lvt nfin=1 l=20n}
C {pfet.sym} 680 40 2 1 {name=N3 model=pmos_lvt nfin=1 l=20n}
C {pfet.sym} 680 140 2 1 {name=N4 model=pmos_lvt nfin=1 l=20n}
C {nfet.sym} 680 240 0 0 {name=N5 model=nmos_lvt nfin=1 l=20n}
C {pfet.sym} 1120 140 2 1 {name=N6 model=pmos_lvt nfin=1 l=20n}
C {nfet.sym} 1120 240 0 0 {name=N7 model=nmos_lvt nfin=1 l=20n}
C {pfet.sym} 1960 40 2 1 {name=N8 model=pmos_lvt nfin=2 l=20n}
C {pfet.sym} 1960 140 2 1 {name=N9 model=pmos_lvt nfin=2 l=20n}
C {nfet.sym} 1960 240 0 0 {name=N10 model=nmos_lvt nfin=2 l=20n}
C {pfet.sym} 2400 140 2 1 {name=N11 model=pmos_lvt nfin=3 l=20n}
C {nfet.sym} 2400 240 0 0 {name=N12 model=nmos_lvt nfin=3 l=20n}
C {nfet.sym} 2400 340 0 0 {name=N13 model=nmos_lvt nfin=3 l=20n}
C {pfet.sym} 2840 40 2 1 {name=N14 model=pmos_lvt nfin=2 l=20n}
C {pfet.sym} 2840 140 2 1 {name=N15 model=pmos_lvt nfin=2 l=20n}
C {nfet.sym} 2840 240 0 0 {name=N16 model=nmos_lvt nfin=2 l=20n}
C {nfet.sym} 2840 340 0 0 {name=N17 model=nmos_lvt nfin=2 l=20n}
C {nfet.sym} 3280 240 0 0 {name=N18 model=nmos_lvt nfin=1 l=20n}
C {pfet.sym} 240 760 2 1 {name=N19 model=pmos_lvt nfin=1 l=20n}
C {pfet.sym} 240 860 2 1 {name=N20 model=pmos_lvt nfin=1 l=20n}
C {nfet.sym} 240 960 0 0 {name=N21 model=nmos_lvt nfin=1 l=20n}
C {pfet.sym} 680 860 2 1 {name=N22 model=pmos_lvt nfin=2 l=20n}
C {nfet.sym} 680 960 0 0 {name=N23 model=nmos_lvt nfin=2 l=20n}
C {nfet.sym} 680 1060 0 0 {name=N24 model=nmos_lvt nfin=2 l=20n}
C {pfet.sym} 1120 860 2 1 {name=N25 model=pmos_lvt nfin=1 l=20n}
C {pfet.sym} 1560 860 2 1 {name=N26 model=pmos_lvt nfin=1 l=20n}
C {nfet.sym} 1120 960 0 0 {name=N27 model=nmos_lvt nfin=1 l=20n}
C {nfet.sym} 1120 1060 0 0 {name=N28 model=nmos_lvt nfin=1 l=20n}
C {nfet.sym} 1120 1160 0 0 {name=N29 model=nmos_lvt nfin=1 l=20n}
C {pfet.sym} 2480 760 2 1 {name=N30 model=pmos_lvt nfin=1 l=20n}
C {pfet.sym} 2480 860 2 1 {name=N31 model=pmos_lvt nfin=1 l=20n}
C {nfet.sym} 2480 960 0 0 {name=N32 model=nmos_lvt nfin=1 l=20n}
C {pfet.sym} 2920 860 2 1 {name=N33 model=pmos_lvt nfin=2 l=20n}
C {nfet.sym} 2920 960 0 0 {name=N34 model=nmos_lvt nfin=2 l=20n}
C {nfet.sym} 2920 1060 0 0 {name=N35 model=nmos_lvt nfin=2 l=20n}
C {pfet.sym} 3360 760 2 1 {name=N36 model=pmos_lvt nfin=1 l=20n}
C {pfet.sym} 3360 860 2 1 {name=N37 model=pmos_lvt nfin=1 l=20n}
C {nfet.sym} 3360 960 0 0 {name=N38 model=nmos_lvt nfin=1 l=20n}
C {nfet.sym} 3360 1060 0 0 {name=N39 model=nmos_lvt nfin=1 l=20n}
C {nfet.sym} 3800 960 0 0 {name=N40 model=nmos_lvt nfin=1 l=20n}
C {pfet.sym} 240 1480 2 1 {name=N41 model=pmos_lvt nfin=1 l=20n}
C {pfet.sym} 240 1580 2 1 {name=N42 model=pmos_lvt nfin=1 l=20n}
C {nfet.sym} 240 1680 0 0 {name=N43 model=nmos_lvt nfin=1 l=20n}
C {pfet.sym} 680 1580 2 1 {name=N44 model=pmos_lvt nfin=2 l=20n}
C {nfet.sym} 680 1680 0 0 {name=N45 model=nmos_lvt nfin=2 l=20n}
C {nfet.sym} 680 1780 0 0 {name=N46 model=nmos_lvt nfin=2 l=20n}
C {pfet.sym} 1120 1580 2 1 {name=N47 model=pmos_lvt nfin=1 l=20n}
C {pfet.sym} 1560 1580 2 1 {name=N48 model=pmos_lvt nfin=1 l=20n}
C {nfet.sym} 1120 1680 0 0 {name=N49 model=nmos_lvt nfin=1 l=20n}
C {nfet.sym} 1120 1780 0 0 {name=N50 model=nmos_lvt nfin=1 l=20n}
C {nfet.sym} 1120 1880 0 0 {name=N51 model=nmos_lvt nfin=1 l=20n}
C {pfet.sym} 2480 1480 2 1 {name=N52 model=pmos_lvt nfin=1 l=20n}
C {pfet.sym} 2480 1580 2 1 {name=N53 model=pmos_lvt nfin=1 l=20n}
C {nfet.sym} 2480 1680 0 0 {name=N54 model=nmos_lvt nfin=1 l=20n}
C {pfet.sym} 2920 1580 2 1 {name=N55 model=pmos_lvt nfin=2 l=20n}
C {nfet.sym} 2920 1680 0 0 {name=N56 model=nmos_lvt nfin=2 l=20n}
C {nfet.sym} 2920 1780 0 0 {name=N57 model=nmos_lvt nfin=2 l=20n}
C {pfet.sym} 3360 1480 2 1 {name=N58 model=pmos_lvt nfin=1 l=20n}
C {pfet.sym} 3360 1580 2 1 {name=N59 model=pmos_lvt nfin=1 l=20n}
C {nfet.sym} 3360 1680 0 0 {name=N60 model=nmos_lvt nfin=1 l=20n}
C {nfet.sym} 3360 1780 0 0 {name=N61 model=nmos_lvt nfin=1 l=20n}
C {nfet.sym} 3800 1680 0 0 {name=N62 model=nmos_lvt nfin=1 l=20n}
C {pfet.sym} 240 2300 2 1 {name=N63 model=pmos_lvt nfin=1 l=20n}
C {nfet.sym} 240 2400 0 0 {name=N64 model=nmos_lvt nfin=1 l=20n}
C {pfet.sym} 1120 2200 2 1 {name=N65 model=pmos_lvt nfin=1 l=20n}
C {pfet.sym} 1560 2200 2 1 {name=N66 model=pmos_lvt nfin=1 l=20n}
C {pfet.sym} 1120 2300 2 1 {name=N67 model=pmos_lvt nfin=1 l=20n}
C {pfet.sym} 1560 2300 2 1 {name=N68 model=pmos_lvt nfin=1 l=20n}
C {nfet.sym} 1120 2400 0 0 {name=N69 model=nmos_lvt nfin=1 l=20n}
C {nfet.sym} 1120 2500 0 0 {name=N70 model=nmos_lvt nfin=1 l=20n}
C {nfet.sym} 1560 2400 0 0 {name=N71 model=nmos_lvt nfin=1 l=20n}
C {nfet.sym} 1560 2500 0 0 {name=N72 model=nmos_lvt nfin=1 l=20n}
C {pfet.sym} 2440 2300 2 1 {name=N73 model=pmos_lvt nfin=1 l=20n}
C {pfet.sym} 2880 2300 2 1 {name=N74 model=pmos_lvt nfin=1 l=20n}
C {nfet.sym} 2440 2400 0 0 {name=N75 model=nmos_lvt nfin=1 l=20n}
C {nfet.sym} 2440 2500 0 0 {name=N76 model=nmos_lvt nfin=1 l=20n}
C {pfet.sym} 3320 2300 2 1 {name=N77 model=pmos_lvt nfin=1 l=20n}
C {pfet.sym} 3760 2300 2 1 {name=N78 model=pmos_lvt nfin=1 l=20n}
C {nfet.sym} 3320 2400 0 0 {name=N79 model=nmos_lvt nfin=1 l=20n}
C {nfet.sym} 3320 2500 0 0 {name=N80 model=nmos_lvt nfin=1 l=20n}
C {pfet.sym} 4200 2300 2 1 {name=N81 model=pmos_lvt nfin=1 l=20n}
C {nfet.sym} 4200 2400 0 0 {name=N82 model=nmos_lvt nfin=1 l=20n}
C {pfet.sym} 5000 2300 2 1 {name=N83 model=pmos_lvt nfin=3 l=20n}
C {nfet.sym} 5000 2400 0 0 {name=N84 model=nmos_lvt nfin=3 l=20n}
C {pfet.sym} 240 2920 2 1 {name=N85 model=pmos_rvt nfin=1 l=20n}
C {pfet.sym} 240 3020 2 1 {name=N86 model=pmos_rvt nfin=1 l=20n}
C {nfet.sym} 240 3120 0 0 {name=N87 model=nmos_rvt nfin=1 l=20n}
C {nfet.sym} 680 3120 0 0 {name=N88 model=nmos_rvt nfin=1 l=20n}
C {pfet.sym} 1520 2920 2 1 {name=N89 model=pmos_lvt nfin=1 l=20n}
C {pfet.sym} 1520 3020 2 1 {name=N90 model=pmos_lvt nfin=1 l=20n}
C {pfet.sym} 1960 3020 2 1 {name=N91 model=pmos_lvt nfin=1 l=20n}
C {nfet.sym} 1520 3120 0 0 {name=N92 model=nmos_lvt nfin=1 l=20n}
C {nfet.sym} 1520 3220 0 0 {name=N93 model=nmos_lvt nfin=1 l=20n}
C {nfet.sym} 2400 3120 0 0 {name=N94 model=nmos_lvt nfin=1 l=20n}
C {pfet.sym} 2840 3020 2 1 {name=N95 model=pmos_lvt nfin=1 l=20n}
C {nfet.sym} 2840 3120 0 0 {name=N96 model=nmos_lvt nfin=1 l=20n}
C {nfet.sym} 340 3840 0 0 {name=N97 model=nmos_lvt nfin=1 l=20n}
C {pfet.sym} 340 3740 2 1 {name=N98 model=pmos_lvt nfin=1 l=20n}
C {pfet.sym} 900 3740 2 1 {name=N99 model=pmos_lvt nfin=1 l=20n}
C {nfet.sym} 900 3840 0 0 {name=N100 model=nmos_lvt nfin=1 l=20n}
C {pfet.sym} 1340 3740 2 1 {name=N101 model=pmos_lvt nfin=1 l=20n}
C {nfet.sym} 1340 3840 0 0 {name=N102 model=nmos_lvt nfin=1 l=20n}
C {nfet.sym} 1900 3840 0 0 {name=N103 model=nmos_lvt nfin=1 l=20n}
C {pfet.sym} 1900 3740 2 1 {name=N104 model=pmos_lvt nfin=1 l=20n}
C {nfet.sym} 340 4560 0 0 {name=N105 model=nmos_lvt nfin=1 l=20n}
C {pfet.sym} 340 4460 2 1 {name=N106 model=pmos_lvt nfin=1 l=20n}
C {pfet.sym} 900 4460 2 1 {name=N107 model=pmos_lvt nfin=1 l=20n}
C {nfet.sym} 900 4560 0 0 {name=N108 model=nmos_lvt nfin=1 l=20n}
C {pfet.sym} 1340 4460 2 1 {name=N109 model=pmos_lvt nfin=1 l=20n}
C {nfet.sym} 1340 4560 0 0 {name=N110 model=nmos_lvt nfin=1 l=20n}
C {nfet.sym} 1900 4560 0 0 {name=N111 model=nmos_lvt nfin=1 l=20n}
C {pfet.sym} 1900 4460 2 1 {name=N112 model=pmos_lvt nfin=1 l=20n}
C {ipin.sym} 0 580 0 0 {name=p1 lab=clk}
C {ipin.sym} 0 190 0 0 {name=p2 lab=rst}
C {ipin.sym} 0 3460 0 0 {name=p3 lab=sel1}
C {ipin.sym} 0 3070 0 0 {name=p4 lab=sel0}
C {opin.sym} 5160 2350 0 0 {name=p5 lab=y}
C {iopin.sym} 0 0 2 0 {name=p6 lab=vdd}
C {iopin.sym} 0 520 2 0 {name=p7 lab=vss}
