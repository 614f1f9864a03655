v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {loop_filter.sch   Second-order loop filter with a buffered preset} 0 -260 0 0 0.4 0.4 {}
T {filter and C1 preset switch} 0 -80 0 0 0.25 0.25 {}
T {zero at fc/4.5} 190 95 0 0 0.15 0.15 {}
T {ripple pole at 4.5 fc} 1090 95 0 0 0.15 0.15 {}
T {C1 apart during preset; 64 fins: on-resistance about 1% of R} 160 215 0 0 0.15 0.15 {}
T {same as N40} 720 215 0 0 0.15 0.15 {}
T {integrating capacitor} 190 345 0 0 0.15 0.15 {}
T {buffer bias} 1400 -80 0 0 0.25 0.25 {}
T {enable; wide, so R3 sets the current} 1580 55 0 0 0.15 0.15 {}
T {about 40 uA} 1610 155 0 0 0.15 0.15 {}
T {tail reference} 1580 295 0 0 0.15 0.15 {}
T {holds the tails off in lock} 1840 295 0 0 0.15 0.15 {}
T {copy for the PMOS tail} 2160 295 0 0 0.15 0.15 {}
T {PMOS tail reference} 2160 55 0 0 0.15 0.15 {}
T {holds the PMOS tail off in lock} 2420 55 0 0 0.15 0.15 {}
T {preset taps onto vctrl and the buffer input} 3000 -80 0 0 0.25 0.25 {}
T {rvt: low leakage in lock; 4 fins: vctrl settles in about 2 ns} 3240 95 0 0 0.15 0.15 {}
T {same as N29} 3680 95 0 0 0.15 0.15 {}
T {drives only the buffer's input gates} 3240 395 0 0 0.15 0.15 {}
T {same as N80} 3680 395 0 0 0.15 0.15 {}
T {same as N29} 4120 95 0 0 0.15 0.15 {}
T {same as N29} 4560 95 0 0 0.15 0.15 {}
T {same as N80} 4120 395 0 0 0.15 0.15 {}
T {same as N80} 4560 395 0 0 0.15 0.15 {}
T {same as N29} 5000 95 0 0 0.15 0.15 {}
T {same as N29} 5440 95 0 0 0.15 0.15 {}
T {same as N80} 5000 395 0 0 0.15 0.15 {}
T {same as N80} 5440 395 0 0 0.15 0.15 {}
T {holds the input low in lock} 5860 575 0 0 0.15 0.15 {}
T {preset and select inverters} 0 820 0 0 0.25 0.25 {}
T {drives the 64-fin switch gate} 180 955 0 0 0.15 0.15 {}
T {same as N42} 180 1075 0 0 0.15 0.15 {}
T {static, minimum size} 580 955 0 0 0.15 0.15 {}
T {static, minimum size} 580 1075 0 0 0.15 0.15 {}
T {static, minimum size} 920 955 0 0 0.15 0.15 {}
T {static, minimum size} 920 1075 0 0 0.15 0.15 {}
T {tap enable 0: NAND3 and inverter} 0 1420 0 0 0.25 0.25 {}
T {NAND3 pull-up} 180 1555 0 0 0.15 0.15 {}
T {NAND3 pull-up} 420 1555 0 0 0.15 0.15 {}
T {NAND3 pull-up} 660 1555 0 0 0.15 0.15 {}
T {lvt: ff model fails on an open rvt stack} 180 1675 0 0 0.15 0.15 {}
T {lvt: ff model fails on an open rvt stack} 180 1795 0 0 0.15 0.15 {}
T {lvt: ff model fails on an open rvt stack} 180 1915 0 0 0.15 0.15 {}
T {static, minimum size} 1000 1555 0 0 0.15 0.15 {}
T {static, minimum size} 1000 1675 0 0 0.15 0.15 {}
T {tap enable 1: NAND3 and inverter} 1260 1420 0 0 0.25 0.25 {}
T {NAND3 pull-up} 1440 1555 0 0 0.15 0.15 {}
T {NAND3 pull-up} 1680 1555 0 0 0.15 0.15 {}
T {NAND3 pull-up} 1920 1555 0 0 0.15 0.15 {}
T {lvt: ff model fails on an open rvt stack} 1440 1675 0 0 0.15 0.15 {}
T {lvt: ff model fails on an open rvt stack} 1440 1795 0 0 0.15 0.15 {}
T {lvt: ff model fails on an open rvt stack} 1440 1915 0 0 0.15 0.15 {}
T {static, minimum size} 2260 1555 0 0 0.15 0.15 {}
T {static, minimum size} 2260 1675 0 0 0.15 0.15 {}
T {tap enable 2: NAND3 and inverter} 2520 1420 0 0 0.25 0.25 {}
T {NAND3 pull-up} 2700 1555 0 0 0.15 0.15 {}
T {NAND3 pull-up} 2940 1555 0 0 0.15 0.15 {}
T {NAND3 pull-up} 3180 1555 0 0 0.15 0.15 {}
T {lvt: ff model fails on an open rvt stack} 2700 1675 0 0 0.15 0.15 {}
T {lvt: ff model fails on an open rvt stack} 2700 1795 0 0 0.15 0.15 {}
T {lvt: ff model fails on an open rvt stack} 2700 1915 0 0 0.15 0.15 {}
T {static, minimum size} 3520 1555 0 0 0.15 0.15 {}
T {static, minimum size} 3520 1675 0 0 0.15 0.15 {}
T {C1 buffer, NMOS-input half for the upper presets} 0 2320 0 0 0.25 0.25 {}
T {mirror, long for gain} 280 2515 0 0 0.15 0.15 {}
T {same as N63} 900 2515 0 0 0.15 0.15 {}
T {slvt, 64 fins: low Vgs leaves the tail headroom} 280 2815 0 0 0.15 0.15 {}
T {same as N61, feedback from C1} 900 2815 0 0 0.15 0.15 {}
T {tail, 8 times N51; runs near triode at the low preset} 590 3055 0 0 0.15 0.15 {}
T {output switch inside the feedback; rvt: low leakage in lock} 1560 2800 0 0 0.15 0.15 {}
T {same as N68} 2060 2800 0 0 0.15 0.15 {}
T {off-state clamps} 2700 2440 0 0 0.2 0.2 {}
T {off state: every node held at a rail} 2820 2515 0 0 0.15 0.15 {}
T {off state} 3220 2515 0 0 0.15 0.15 {}
T {off state: pair cut off from both sides} 3440 2515 0 0 0.15 0.15 {}
T {C1 buffer, PMOS-input half for the lower presets} 0 3420 0 0 0.25 0.25 {}
T {mirror, long for gain} 280 4215 0 0 0.15 0.15 {}
T {same as N73} 900 4215 0 0 0.15 0.15 {}
T {same as N61} 280 3915 0 0 0.15 0.15 {}
T {same as N71, feedback from C1} 900 3915 0 0 0.15 0.15 {}
T {tail, 8 times N54} 590 3675 0 0 0.15 0.15 {}
T {same as N68} 1560 3930 0 0 0.15 0.15 {}
T {same as N68} 2060 3930 0 0 0.15 0.15 {}
T {off-state clamps} 2700 4020 0 0 0.2 0.2 {}
T {off state} 2820 4215 0 0 0.15 0.15 {}
T {off state} 3040 4215 0 0 0.15 0.15 {}
T {off state} 3260 4215 0 0 0.15 0.15 {}
C {lab_wire.sym} 160 160 0 0 {name=l1 lab=vr}
C {lab_pin.sym} 100 220 0 1 {name=l2 lab=vss}
C {lab_pin.sym} 660 220 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 60 220 0 0 {name=l4 lab=presetb}
C {lab_pin.sym} 620 220 0 0 {name=l5 lab=preset}
C {lab_wire.sym} 200 290 0 0 {name=l6 lab=vz}
C {lab_pin.sym} 0 420 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 1520 60 0 1 {name=l8 lab=vdd}
C {lab_pin.sym} 1480 60 0 0 {name=l9 lab=presetb}
C {lab_wire.sym} 1520 110 0 0 {name=l10 lab=ba}
C {lab_pin.sym} 1520 300 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 1780 300 0 1 {name=l12 lab=vss}
C {lab_pin.sym} 1740 300 0 0 {name=l13 lab=presetb}
C {lab_wire.sym} 1620 240 0 0 {name=l14 lab=nb}
C {lab_pin.sym} 2100 300 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 2100 60 0 1 {name=l16 lab=vdd}
C {lab_pin.sym} 2360 60 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 2320 60 0 0 {name=l18 lab=preset}
C {lab_wire.sym} 2180 150 0 0 {name=l19 lab=pb}
C {lab_pin.sym} 1400 0 0 0 {name=l20 lab=vdd}
C {lab_pin.sym} 1400 420 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 3060 40 0 0 {name=l22 lab=vctrl}
C {lab_pin.sym} 3180 100 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 3620 100 0 1 {name=l24 lab=vdd}
C {lab_pin.sym} 3180 400 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 3620 400 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 3140 100 0 0 {name=l27 lab=en0}
C {lab_pin.sym} 3580 100 0 0 {name=l28 lab=en0b}
C {lab_pin.sym} 3140 400 0 0 {name=l29 lab=en0}
C {lab_pin.sym} 3580 400 0 0 {name=l30 lab=en0b}
C {lab_pin.sym} 4060 100 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 4500 100 0 1 {name=l32 lab=vdd}
C {lab_pin.sym} 4060 400 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 4500 400 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} 4020 100 0 0 {name=l35 lab=en1}
C {lab_pin.sym} 4460 100 0 0 {name=l36 lab=en1b}
C {lab_pin.sym} 4020 400 0 0 {name=l37 lab=en1}
C {lab_pin.sym} 4460 400 0 0 {name=l38 lab=en1b}
C {lab_pin.sym} 4940 100 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 5380 100 0 1 {name=l40 lab=vdd}
C {lab_pin.sym} 4940 400 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 5380 400 0 1 {name=l42 lab=vdd}
C {lab_pin.sym} 4900 100 0 0 {name=l43 lab=en2}
C {lab_pin.sym} 5340 100 0 0 {name=l44 lab=en2b}
C {lab_pin.sym} 4900 400 0 0 {name=l45 lab=en2}
C {lab_pin.sym} 5340 400 0 0 {name=l46 lab=en2b}
C {lab_wire.sym} 5740 480 0 0 {name=l47 lab=vsel}
C {lab_pin.sym} 5820 540 0 1 {name=l48 lab=vss}
C {lab_pin.sym} 5780 540 0 0 {name=l49 lab=presetb}
C {lab_pin.sym} 5820 620 0 1 {name=l50 lab=vss}
C {lab_pin.sym} 120 960 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 120 1080 0 1 {name=l52 lab=vss}
C {lab_wire.sym} 180 1020 0 0 {name=l53 lab=presetb}
C {lab_pin.sym} 520 960 0 1 {name=l54 lab=vdd}
C {lab_pin.sym} 520 1080 0 1 {name=l55 lab=vss}
C {lab_wire.sym} 580 1020 0 0 {name=l56 lab=psel1b}
C {lab_pin.sym} 860 960 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 860 1080 0 1 {name=l58 lab=vss}
C {lab_wire.sym} 920 1020 0 0 {name=l59 lab=psel0b}
C {lab_pin.sym} 120 1560 0 1 {name=l60 lab=vdd}
C {lab_pin.sym} 80 1560 0 0 {name=l61 lab=preset}
C {lab_pin.sym} 360 1560 0 1 {name=l62 lab=vdd}
C {lab_pin.sym} 320 1560 0 0 {name=l63 lab=psel1b}
C {lab_pin.sym} 600 1560 0 1 {name=l64 lab=vdd}
C {lab_pin.sym} 560 1560 0 0 {name=l65 lab=psel0b}
C {lab_pin.sym} 120 1680 0 1 {name=l66 lab=vss}
C {lab_pin.sym} 80 1680 0 0 {name=l67 lab=preset}
C {lab_pin.sym} 120 1800 0 1 {name=l68 lab=vss}
C {lab_pin.sym} 80 1800 0 0 {name=l69 lab=psel1b}
C {lab_pin.sym} 120 1920 0 1 {name=l70 lab=vss}
C {lab_pin.sym} 80 1920 0 0 {name=l71 lab=psel0b}
C {lab_wire.sym} 120 1740 0 0 {name=l72 lab=k0a}
C {lab_wire.sym} 120 1860 0 0 {name=l73 lab=k0b}
C {lab_pin.sym} 940 1560 0 1 {name=l74 lab=vdd}
C {lab_pin.sym} 940 1680 0 1 {name=l75 lab=vss}
C {lab_wire.sym} 640 1620 0 0 {name=l76 lab=en0b}
C {lab_wire.sym} 1000 1620 0 0 {name=l77 lab=en0}
C {lab_pin.sym} 0 1500 0 0 {name=l78 lab=vdd}
C {lab_pin.sym} 0 2000 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 1380 1560 0 1 {name=l80 lab=vdd}
C {lab_pin.sym} 1340 1560 0 0 {name=l81 lab=preset}
C {lab_pin.sym} 1620 1560 0 1 {name=l82 lab=vdd}
C {lab_pin.sym} 1580 1560 0 0 {name=l83 lab=psel1b}
C {lab_pin.sym} 1860 1560 0 1 {name=l84 lab=vdd}
C {lab_pin.sym} 1820 1560 0 0 {name=l85 lab=psel0}
C {lab_pin.sym} 1380 1680 0 1 {name=l86 lab=vss}
C {lab_pin.sym} 1340 1680 0 0 {name=l87 lab=preset}
C {lab_pin.sym} 1380 1800 0 1 {name=l88 lab=vss}
C {lab_pin.sym} 1340 1800 0 0 {name=l89 lab=psel1b}
C {lab_pin.sym} 1380 1920 0 1 {name=l90 lab=vss}
C {lab_pin.sym} 1340 1920 0 0 {name=l91 lab=psel0}
C {lab_wire.sym} 1380 1740 0 0 {name=l92 lab=k1a}
C {lab_wire.sym} 1380 1860 0 0 {name=l93 lab=k1b}
C {lab_pin.sym} 2200 1560 0 1 {name=l94 lab=vdd}
C {lab_pin.sym} 2200 1680 0 1 {name=l95 lab=vss}
C {lab_wire.sym} 1900 1620 0 0 {name=l96 lab=en1b}
C {lab_wire.sym} 2260 1620 0 0 {name=l97 lab=en1}
C {lab_pin.sym} 1260 1500 0 0 {name=l98 lab=vdd}
C {lab_pin.sym} 1260 2000 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 2640 1560 0 1 {name=l100 lab=vdd}
C {lab_pin.sym} 2600 1560 0 0 {name=l101 lab=preset}
C {lab_pin.sym} 2880 1560 0 1 {name=l102 lab=vdd}
C {lab_pin.sym} 2840 1560 0 0 {name=l103 lab=psel1}
C {lab_pin.sym} 3120 1560 0 1 {name=l104 lab=vdd}
C {lab_pin.sym} 3080 1560 0 0 {name=l105 lab=psel0b}
C {lab_pin.sym} 2640 1680 0 1 {name=l106 lab=vss}
C {lab_pin.sym} 2600 1680 0 0 {name=l107 lab=preset}
C {lab_pin.sym} 2640 1800 0 1 {name=l108 lab=vss}
C {lab_pin.sym} 2600 1800 0 0 {name=l109 lab=psel1}
C {lab_pin.sym} 2640 1920 0 1 {name=l110 lab=vss}
C {lab_pin.sym} 2600 1920 0 0 {name=l111 lab=psel0b}
C {lab_wire.sym} 2640 1740 0 0 {name=l112 lab=k2a}
C {lab_wire.sym} 2640 1860 0 0 {name=l113 lab=k2b}
C {lab_pin.sym} 3460 1560 0 1 {name=l114 lab=vdd}
C {lab_pin.sym} 3460 1680 0 1 {name=l115 lab=vss}
C {lab_wire.sym} 3160 1620 0 0 {name=l116 lab=en2b}
C {lab_wire.sym} 3520 1620 0 0 {name=l117 lab=en2}
C {lab_pin.sym} 2520 1500 0 0 {name=l118 lab=vdd}
C {lab_pin.sym} 2520 2000 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 220 2520 0 1 {name=l120 lab=vdd}
C {lab_pin.sym} 840 2520 0 1 {name=l121 lab=vdd}
C {lab_pin.sym} 220 2820 0 1 {name=l122 lab=vss}
C {lab_pin.sym} 840 2820 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 530 3060 0 1 {name=l124 lab=vss}
C {lab_wire.sym} 220 2720 0 0 {name=l125 lab=pd}
C {lab_wire.sym} 430 2940 0 0 {name=l126 lab=tn}
C {lab_pin.sym} 180 2820 0 0 {name=l127 lab=vsel}
C {lab_pin.sym} 800 2820 0 0 {name=l128 lab=vz}
C {lab_pin.sym} 490 3060 0 0 {name=l129 lab=nb}
C {lab_pin.sym} 1520 2760 0 1 {name=l130 lab=vss}
C {lab_pin.sym} 2020 2760 0 1 {name=l131 lab=vdd}
C {lab_pin.sym} 1480 2760 0 0 {name=l132 lab=preset}
C {lab_pin.sym} 1980 2760 0 0 {name=l133 lab=presetb}
C {lab_wire.sym} 940 2700 0 0 {name=l134 lab=on}
C {lab_wire.sym} 2120 2840 0 0 {name=l135 lab=vz}
C {lab_pin.sym} 2760 2520 0 1 {name=l136 lab=vdd}
C {lab_pin.sym} 2720 2520 0 0 {name=l137 lab=preset}
C {lab_pin.sym} 2760 2640 0 1 {name=l138 lab=pd}
C {lab_pin.sym} 3160 2520 0 1 {name=l139 lab=vdd}
C {lab_pin.sym} 3120 2520 0 0 {name=l140 lab=preset}
C {lab_pin.sym} 3160 2640 0 1 {name=l141 lab=on}
C {lab_pin.sym} 3380 2520 0 1 {name=l142 lab=vdd}
C {lab_pin.sym} 3340 2520 0 0 {name=l143 lab=preset}
C {lab_pin.sym} 3380 2640 0 1 {name=l144 lab=tn}
C {lab_pin.sym} 0 2400 0 0 {name=l145 lab=vdd}
C {lab_pin.sym} 0 3240 0 0 {name=l146 lab=vss}
C {lab_pin.sym} 220 4220 0 1 {name=l147 lab=vss}
C {lab_pin.sym} 840 4220 0 1 {name=l148 lab=vss}
C {lab_pin.sym} 220 3920 0 1 {name=l149 lab=vdd}
C {lab_pin.sym} 840 3920 0 1 {name=l150 lab=vdd}
C {lab_pin.sym} 530 3680 0 1 {name=l151 lab=vdd}
C {lab_wire.sym} 220 4020 0 0 {name=l152 lab=nd}
C {lab_wire.sym} 430 3800 0 0 {name=l153 lab=tp}
C {lab_pin.sym} 180 3920 0 0 {name=l154 lab=vsel}
C {lab_pin.sym} 800 3920 0 0 {name=l155 lab=vz}
C {lab_pin.sym} 490 3680 0 0 {name=l156 lab=pb}
C {lab_pin.sym} 1520 3980 0 1 {name=l157 lab=vss}
C {lab_pin.sym} 2020 3980 0 1 {name=l158 lab=vdd}
C {lab_pin.sym} 1480 3980 0 0 {name=l159 lab=preset}
C {lab_pin.sym} 1980 3980 0 0 {name=l160 lab=presetb}
C {lab_wire.sym} 940 4040 0 0 {name=l161 lab=op}
C {lab_wire.sym} 2120 3900 0 0 {name=l162 lab=vz}
C {lab_pin.sym} 2760 4220 0 1 {name=l163 lab=vss}
C {lab_pin.sym} 2720 4220 0 0 {name=l164 lab=presetb}
C {lab_pin.sym} 2760 4100 0 1 {name=l165 lab=nd}
C {lab_pin.sym} 2980 4220 0 1 {name=l166 lab=vss}
C {lab_pin.sym} 2940 4220 0 0 {name=l167 lab=presetb}
C {lab_pin.sym} 2980 4100 0 1 {name=l168 lab=op}
C {lab_pin.sym} 3200 4220 0 1 {name=l169 lab=vss}
C {lab_pin.sym} 3160 4220 0 0 {name=l170 lab=presetb}
C {lab_pin.sym} 3200 4100 0 1 {name=l171 lab=tp}
C {lab_pin.sym} 0 3500 0 0 {name=l172 lab=vdd}
C {lab_pin.sym} 0 4340 0 0 {name=l173 lab=vss}
N -120 40 100 40 {lab=vctrl}
N 100 40 1000 40 {lab=vctrl}
N 100 40 100 70 {lab=vctrl}
N 1000 40 1000 70 {lab=vctrl}
N 1000 130 1000 420 {lab=vss}
N 100 130 100 160 {lab=vr}
N 100 160 660 160 {lab=vr}
N 660 160 660 190 {lab=vr}
N 100 160 100 190 {lab=vr}
N 100 250 100 290 {lab=vz}
N 100 290 660 290 {lab=vz}
N 660 250 660 290 {lab=vz}
N 100 290 100 320 {lab=vz}
N 100 380 100 420 {lab=vss}
N 0 420 100 420 {lab=vss}
N 100 420 1000 420 {lab=vss}
N 1000 420 1200 420 {lab=vss}
N 1520 0 1520 30 {lab=vdd}
N 1520 90 1520 130 {lab=ba}
N 1520 190 1520 240 {lab=nb}
N 1520 240 1520 270 {lab=nb}
N 1480 240 1480 300 {lab=nb}
N 1480 240 1520 240 {lab=nb}
N 1520 240 1780 240 {lab=nb}
N 1780 240 1780 270 {lab=nb}
N 1780 240 2020 240 {lab=nb}
N 2020 240 2020 300 {lab=nb}
N 2020 300 2060 300 {lab=nb}
N 2100 90 2100 150 {lab=pb}
N 2100 150 2100 270 {lab=pb}
N 2060 60 2060 150 {lab=pb}
N 2060 150 2100 150 {lab=pb}
N 2100 150 2360 150 {lab=pb}
N 2360 90 2360 150 {lab=pb}
N 1520 330 1520 420 {lab=vss}
N 1780 330 1780 420 {lab=vss}
N 2100 330 2100 420 {lab=vss}
N 2100 0 2100 30 {lab=vdd}
N 2360 0 2360 30 {lab=vdd}
N 1400 0 1520 0 {lab=vdd}
N 1520 0 2100 0 {lab=vdd}
N 2100 0 2360 0 {lab=vdd}
N 2360 0 2640 0 {lab=vdd}
N 1400 420 1520 420 {lab=vss}
N 1520 420 1780 420 {lab=vss}
N 1780 420 2100 420 {lab=vss}
N 2100 420 2640 420 {lab=vss}
N 3060 40 3180 40 {lab=vctrl}
N 3180 40 3620 40 {lab=vctrl}
N 3620 40 4060 40 {lab=vctrl}
N 4060 40 4500 40 {lab=vctrl}
N 4500 40 4940 40 {lab=vctrl}
N 4940 40 5380 40 {lab=vctrl}
N 3180 40 3180 70 {lab=vctrl}
N 3620 40 3620 70 {lab=vctrl}
N 3180 130 3180 250 {lab=vpreset0}
N 3180 250 3180 370 {lab=vpreset0}
N 3620 130 3620 250 {lab=vpreset0}
N 3620 250 3620 370 {lab=vpreset0}
N 3080 250 3180 250 {lab=vpreset0}
N 3180 250 3620 250 {lab=vpreset0}
N 3180 430 3180 480 {lab=vsel}
N 3620 430 3620 480 {lab=vsel}
N 4060 40 4060 70 {lab=vctrl}
N 4500 40 4500 70 {lab=vctrl}
N 4060 130 4060 250 {lab=vpreset1}
N 4060 250 4060 370 {lab=vpreset1}
N 4500 130 4500 250 {lab=vpreset1}
N 4500 250 4500 370 {lab=vpreset1}
N 3960 250 4060 250 {lab=vpreset1}
N 4060 250 4500 250 {lab=vpreset1}
N 4060 430 4060 480 {lab=vsel}
N 4500 430 4500 480 {lab=vsel}
N 4940 40 4940 70 {lab=vctrl}
N 5380 40 5380 70 {lab=vctrl}
N 4940 130 4940 250 {lab=vpreset2}
N 4940 250 4940 370 {lab=vpreset2}
N 5380 130 5380 250 {lab=vpreset2}
N 5380 250 5380 370 {lab=vpreset2}
N 4840 250 4940 250 {lab=vpreset2}
N 4940 250 5380 250 {lab=vpreset2}
N 4940 430 4940 480 {lab=vsel}
N 5380 430 5380 480 {lab=vsel}
N 3180 480 3620 480 {lab=vsel}
N 3620 480 4060 480 {lab=vsel}
N 4060 480 4500 480 {lab=vsel}
N 4500 480 4940 480 {lab=vsel}
N 4940 480 5380 480 {lab=vsel}
N 5380 480 5820 480 {lab=vsel}
N 5820 480 5820 510 {lab=vsel}
N 5820 570 5820 620 {lab=vss}
N 120 900 120 930 {lab=vdd}
N 120 1110 120 1140 {lab=vss}
N 80 960 80 1020 {lab=preset}
N 80 1020 80 1080 {lab=preset}
N 40 1020 80 1020 {lab=preset}
N 120 990 120 1020 {lab=presetb}
N 120 1020 120 1050 {lab=presetb}
N 120 1020 240 1020 {lab=presetb}
N 520 900 520 930 {lab=vdd}
N 520 1110 520 1140 {lab=vss}
N 480 960 480 1020 {lab=psel1}
N 480 1020 480 1080 {lab=psel1}
N 440 1020 480 1020 {lab=psel1}
N 520 990 520 1020 {lab=psel1b}
N 520 1020 520 1050 {lab=psel1b}
N 520 1020 640 1020 {lab=psel1b}
N 860 900 860 930 {lab=vdd}
N 860 1110 860 1140 {lab=vss}
N 820 960 820 1020 {lab=psel0}
N 820 1020 820 1080 {lab=psel0}
N 780 1020 820 1020 {lab=psel0}
N 860 990 860 1020 {lab=psel0b}
N 860 1020 860 1050 {lab=psel0b}
N 860 1020 980 1020 {lab=psel0b}
N 0 900 120 900 {lab=vdd}
N 120 900 520 900 {lab=vdd}
N 520 900 860 900 {lab=vdd}
N 860 900 1080 900 {lab=vdd}
N 0 1140 120 1140 {lab=vss}
N 120 1140 520 1140 {lab=vss}
N 520 1140 860 1140 {lab=vss}
N 860 1140 1080 1140 {lab=vss}
N 120 1500 120 1530 {lab=vdd}
N 120 1590 120 1620 {lab=en0b}
N 360 1500 360 1530 {lab=vdd}
N 360 1590 360 1620 {lab=en0b}
N 600 1500 600 1530 {lab=vdd}
N 600 1590 600 1620 {lab=en0b}
N 120 1620 120 1650 {lab=en0b}
N 120 1710 120 1770 {lab=k0a}
N 120 1830 120 1890 {lab=k0b}
N 120 1950 120 2000 {lab=vss}
N 940 1500 940 1530 {lab=vdd}
N 940 1710 940 2000 {lab=vss}
N 900 1560 900 1620 {lab=en0b}
N 900 1620 900 1680 {lab=en0b}
N 860 1620 900 1620 {lab=en0b}
N 940 1590 940 1620 {lab=en0}
N 940 1620 940 1650 {lab=en0}
N 940 1620 1060 1620 {lab=en0}
N 120 1620 360 1620 {lab=en0b}
N 360 1620 600 1620 {lab=en0b}
N 600 1620 860 1620 {lab=en0b}
N 0 1500 120 1500 {lab=vdd}
N 120 1500 360 1500 {lab=vdd}
N 360 1500 600 1500 {lab=vdd}
N 600 1500 940 1500 {lab=vdd}
N 940 1500 1220 1500 {lab=vdd}
N 0 2000 120 2000 {lab=vss}
N 120 2000 940 2000 {lab=vss}
N 940 2000 1220 2000 {lab=vss}
N 1380 1500 1380 1530 {lab=vdd}
N 1380 1590 1380 1620 {lab=en1b}
N 1620 1500 1620 1530 {lab=vdd}
N 1620 1590 1620 1620 {lab=en1b}
N 1860 1500 1860 1530 {lab=vdd}
N 1860 1590 1860 1620 {lab=en1b}
N 1380 1620 1380 1650 {lab=en1b}
N 1380 1710 1380 1770 {lab=k1a}
N 1380 1830 1380 1890 {lab=k1b}
N 1380 1950 1380 2000 {lab=vss}
N 2200 1500 2200 1530 {lab=vdd}
N 2200 1710 2200 2000 {lab=vss}
N 2160 1560 2160 1620 {lab=en1b}
N 2160 1620 2160 1680 {lab=en1b}
N 2120 1620 2160 1620 {lab=en1b}
N 2200 1590 2200 1620 {lab=en1}
N 2200 1620 2200 1650 {lab=en1}
N 2200 1620 2320 1620 {lab=en1}
N 1380 1620 1620 1620 {lab=en1b}
N 1620 1620 1860 1620 {lab=en1b}
N 1860 1620 2120 1620 {lab=en1b}
N 1260 1500 1380 1500 {lab=vdd}
N 1380 1500 1620 1500 {lab=vdd}
N 1620 1500 1860 1500 {lab=vdd}
N 1860 1500 2200 1500 {lab=vdd}
N 2200 1500 2480 1500 {lab=vdd}
N 1260 2000 1380 2000 {lab=vss}
N 1380 2000 2200 2000 {lab=vss}
N 2200 2000 2480 2000 {lab=vss}
N 2640 1500 2640 1530 {lab=vdd}
N 2640 1590 2640 1620 {lab=en2b}
N 2880 1500 2880 1530 {lab=vdd}
N 2880 1590 2880 1620 {lab=en2b}
N 3120 1500 3120 1530 {lab=vdd}
N 3120 1590 3120 1620 {lab=en2b}
N 2640 1620 2640 1650 {lab=en2b}
N 2640 1710 2640 1770 {lab=k2a}
N 2640 1830 2640 1890 {lab=k2b}
N 2640 1950 2640 2000 {lab=vss}
N 3460 1500 3460 1530 {lab=vdd}
N 3460 1710 3460 2000 {lab=vss}
N 3420 1560 3420 1620 {lab=en2b}
N 3420 1620 3420 1680 {lab=en2b}
N 3380 1620 3420 1620 {lab=en2b}
N 3460 1590 3460 1620 {lab=en2}
N 3460 1620 3460 1650 {lab=en2}
N 3460 1620 3580 1620 {lab=en2}
N 2640 1620 2880 1620 {lab=en2b}
N 2880 1620 3120 1620 {lab=en2b}
N 3120 1620 3380 1620 {lab=en2b}
N 2520 1500 2640 1500 {lab=vdd}
N 2640 1500 2880 1500 {lab=vdd}
N 2880 1500 3120 1500 {lab=vdd}
N 3120 1500 3460 1500 {lab=vdd}
N 3460 1500 3740 1500 {lab=vdd}
N 2520 2000 2640 2000 {lab=vss}
N 2640 2000 3460 2000 {lab=vss}
N 3460 2000 3740 2000 {lab=vss}
N 220 2400 220 2490 {lab=vdd}
N 840 2400 840 2490 {lab=vdd}
N 530 3090 530 3240 {lab=vss}
N 220 2550 220 2640 {lab=pd}
N 220 2640 220 2790 {lab=pd}
N 840 2550 840 2700 {lab=on}
N 840 2700 840 2790 {lab=on}
N 180 2520 180 2640 {lab=pd}
N 180 2640 220 2640 {lab=pd}
N 220 2640 760 2640 {lab=pd}
N 760 2520 760 2640 {lab=pd}
N 760 2520 800 2520 {lab=pd}
N 220 2850 220 2940 {lab=tn}
N 220 2940 530 2940 {lab=tn}
N 530 2940 840 2940 {lab=tn}
N 840 2850 840 2940 {lab=tn}
N 530 2940 530 3030 {lab=tn}
N 840 2700 1520 2700 {lab=on}
N 1520 2700 1520 2730 {lab=on}
N 1520 2700 2020 2700 {lab=on}
N 2020 2700 2020 2730 {lab=on}
N 1520 2790 1520 2840 {lab=vz}
N 1520 2840 2020 2840 {lab=vz}
N 2020 2790 2020 2840 {lab=vz}
N 2020 2840 2200 2840 {lab=vz}
N 2760 2400 2760 2490 {lab=vdd}
N 2760 2550 2760 2640 {lab=pd}
N 3160 2400 3160 2490 {lab=vdd}
N 3160 2550 3160 2640 {lab=on}
N 3380 2400 3380 2490 {lab=vdd}
N 3380 2550 3380 2640 {lab=tn}
N 0 2400 220 2400 {lab=vdd}
N 220 2400 840 2400 {lab=vdd}
N 840 2400 2760 2400 {lab=vdd}
N 2760 2400 3160 2400 {lab=vdd}
N 3160 2400 3380 2400 {lab=vdd}
N 3380 2400 3740 2400 {lab=vdd}
N 0 3240 530 3240 {lab=vss}
N 530 3240 3740 3240 {lab=vss}
N 220 4250 220 4340 {lab=vss}
N 840 4250 840 4340 {lab=vss}
N 530 3500 530 3650 {lab=vdd}
N 220 3950 220 4100 {lab=nd}
N 220 4100 220 4190 {lab=nd}
N 840 3950 840 4040 {lab=op}
N 840 4040 840 4190 {lab=op}
N 180 4100 180 4220 {lab=nd}
N 180 4100 220 4100 {lab=nd}
N 220 4100 760 4100 {lab=nd}
N 760 4100 760 4220 {lab=nd}
N 760 4220 800 4220 {lab=nd}
N 220 3800 220 3890 {lab=tp}
N 220 3800 530 3800 {lab=tp}
N 530 3800 840 3800 {lab=tp}
N 840 3800 840 3890 {lab=tp}
N 530 3710 530 3800 {lab=tp}
N 840 4040 1520 4040 {lab=op}
N 1520 4010 1520 4040 {lab=op}
N 1520 4040 2020 4040 {lab=op}
N 2020 4010 2020 4040 {lab=op}
N 1520 3900 1520 3950 {lab=vz}
N 1520 3900 2020 3900 {lab=vz}
N 2020 3900 2020 3950 {lab=vz}
N 2020 3900 2200 3900 {lab=vz}
N 2760 4250 2760 4340 {lab=vss}
N 2760 4100 2760 4190 {lab=nd}
N 2980 4250 2980 4340 {lab=vss}
N 2980 4100 2980 4190 {lab=op}
N 3200 4250 3200 4340 {lab=vss}
N 3200 4100 3200 4190 {lab=tp}
N 0 3500 530 3500 {lab=vdd}
N 530 3500 3360 3500 {lab=vdd}
N 0 4340 220 4340 {lab=vss}
N 220 4340 840 4340 {lab=vss}
N 840 4340 2760 4340 {lab=vss}
N 2760 4340 2980 4340 {lab=vss}
N 2980 4340 3200 4340 {lab=vss}
N 3200 4340 3360 4340 {lab=vss}
C {res.sym} 100 100 0 0 {name=R1 value="\{filter_r*rscale\}"}
C {cap.sym} 100 350 0 0 {name=C1 value="\{filter_c1*cscale\}"}
C {cap.sym} 1000 100 0 0 {name=C2 value="\{filter_c2*cscale\}"}
C {nfet.sym} 80 220 0 0 {name=N40 model=nmos_lvt nfin=64 l=20n}
C {pfet.sym} 640 220 0 0 {name=N41 model=pmos_lvt nfin=64 l=20n}
C {pfet.sym} 100 960 2 1 {name=N42 model=pmos_lvt nfin=4 l=20n}
C {nfet.sym} 100 1080 0 0 {name=N43 model=nmos_lvt nfin=4 l=20n}
C {pfet.sym} 500 960 2 1 {name=N1 model=pmos_lvt nfin=1 l=20n}
C {nfet.sym} 500 1080 0 0 {name=N2 model=nmos_lvt nfin=1 l=20n}
C {pfet.sym} 840 960 2 1 {name=N3 model=pmos_lvt nfin=1 l=20n}
C {nfet.sym} 840 1080 0 0 {name=N4 model=nmos_lvt nfin=1 l=20n}
C {nfet.sym} 100 1680 0 0 {name=N5 model=nmos_lvt nfin=1 l=20n}
C {nfet.sym} 100 1800 0 0 {name=N6 model=nmos_lvt nfin=1 l=20n}
C {nfet.sym} 100 1920 0 0 {name=N7 model=nmos_lvt nfin=1 l=20n}
C {pfet.sym} 100 1560 2 1 {name=N8 model=pmos_lvt nfin=1 l=20n}
C {pfet.sym} 340 1560 2 1 {name=N9 model=pmos_lvt nfin=1 l=20n}
C {pfet.sym} 580 1560 2 1 {name=N10 model=pmos_lvt nfin=1 l=20n}
C {pfet.sym} 920 1560 2 1 {name=N11 model=pmos_lvt nfin=1 l=20n}
C {nfet.sym} 920 1680 0 0 {name=N12 model=nmos_lvt nfin=1 l=20n}
C {nfet.sym} 1360 1680 0 0 {name=N13 model=nmos_lvt nfin=1 l=20n}
C {nfet.sym} 1360 1800 0 0 {name=N14 model=nmos_lvt nfin=1 l=20n}
C {nfet.sym} 1360 1920 0 0 {name=N15 model=nmos_lvt nfin=1 l=20n}
C {pfet.sym} 1360 1560 2 1 {name=N16 model=pmos_lvt nfin=1 l=20n}
C {pfet.sym} 1600 1560 2 1 {name=N17 model=pmos_lvt nfin=1 l=20n}
C {pfet.sym} 1840 1560 2 1 {name=N18 model=pmos_lvt nfin=1 l=20n}
C {pfet.sym} 2180 1560 2 1 {name=N19 model=pmos_lvt nfin=1 l=20n}
C {nfet.sym} 2180 1680 0 0 {name=N20 model=nmos_lvt nfin=1 l=20n}
C {nfet.sym} 2620 1680 0 0 {name=N21 model=nmos_lvt nfin=1 l=20n}
C {nfet.sym} 2620 1800 0 0 {name=N22 model=nmos_lvt nfin=1 l=20n}
C {nfet.sym} 2620 1920 0 0 {name=N23 model=nmos_lvt nfin=1 l=20n}
C {pfet.sym} 2620 1560 2 1 {name=N24 model=pmos_lvt nfin=1 l=20n}
C {pfet.sym} 2860 1560 2 1 {name=N25 model=pmos_lvt nfin=1 l=20n}
C {pfet.sym} 3100 1560 2 1 {name=N26 model=pmos_lvt nfin=1 l=20n}
C {pfet.sym} 3440 1560 2 1 {name=N27 model=pmos_lvt nfin=1 l=20n}
C {nfet.sym} 3440 1680 0 0 {name=N28 model=nmos_lvt nfin=1 l=20n}
C {nfet.sym} 3160 100 0 0 {name=N29 model=nmos_rvt nfin=4 l=20n}
C {pfet.sym} 3600 100 0 0 {name=N30 model=pmos_rvt nfin=4 l=20n}
C {nfet.sym} 4040 100 0 0 {name=N31 model=nmos_rvt nfin=4 l=20n}
C {pfet.sym} 4480 100 0 0 {name=N32 model=pmos_rvt nfin=4 l=20n}
C {nfet.sym} 4920 100 0 0 {name=N33 model=nmos_rvt nfin=4 l=20n}
C {pfet.sym} 5360 100 0 0 {name=N34 model=pmos_rvt nfin=4 l=20n}
C {nfet.sym} 3160 400 2 1 {name=N80 model=nmos_rvt nfin=2 l=20n}
C {pfet.sym} 3600 400 2 1 {name=N81 model=pmos_rvt nfin=2 l=20n}
C {nfet.sym} 4040 400 2 1 {name=N82 model=nmos_rvt nfin=2 l=20n}
C {pfet.sym} 4480 400 2 1 {name=N83 model=pmos_rvt nfin=2 l=20n}
C {nfet.sym} 4920 400 2 1 {name=N84 model=nmos_rvt nfin=2 l=20n}
C {pfet.sym} 5360 400 2 1 {name=N85 model=pmos_rvt nfin=2 l=20n}
C {nfet.sym} 5800 540 0 0 {name=N86 model=nmos_lvt nfin=1 l=20n}
C {pfet.sym} 1500 60 2 1 {name=N50 model=pmos_lvt nfin=8 l=20n}
C {res.sym} 1520 160 0 0 {name=R3 value="\{5k*rscale\}"}
C {nfet.sym} 1500 300 0 0 {name=N51 model=nmos_lvt nfin=4 l=40n}
C {nfet.sym} 1760 300 0 0 {name=N52 model=nmos_lvt nfin=1 l=20n}
C {nfet.sym} 2080 300 0 0 {name=N53 model=nmos_lvt nfin=4 l=40n}
C {pfet.sym} 2080 60 2 1 {name=N54 model=pmos_lvt nfin=4 l=40n}
C {pfet.sym} 2340 60 2 1 {name=N55 model=pmos_lvt nfin=1 l=20n}
C {nfet.sym} 510 3060 0 0 {name=N60 model=nmos_lvt nfin=32 l=40n}
C {nfet.sym} 200 2820 0 0 {name=N61 model=nmos_slvt nfin=64 l=60n}
C {nfet.sym} 820 2820 0 0 {name=N62 model=nmos_slvt nfin=64 l=60n}
C {pfet.sym} 200 2520 2 1 {name=N63 model=pmos_slvt nfin=32 l=100n}
C {pfet.sym} 820 2520 2 1 {name=N64 model=pmos_slvt nfin=32 l=100n}
C {pfet.sym} 2740 2520 2 1 {name=N65 model=pmos_lvt nfin=1 l=20n}
C {pfet.sym} 3140 2520 2 1 {name=N66 model=pmos_lvt nfin=1 l=20n}
C {pfet.sym} 3360 2520 2 1 {name=N67 model=pmos_lvt nfin=1 l=20n}
C {nfet.sym} 1500 2760 0 0 {name=N68 model=nmos_rvt nfin=8 l=20n}
C {pfet.sym} 2000 2760 0 0 {name=N69 model=pmos_rvt nfin=8 l=20n}
C {pfet.sym} 510 3680 2 1 {name=N70 model=pmos_lvt nfin=32 l=40n}
C {pfet.sym} 200 3920 2 1 {name=N71 model=pmos_slvt nfin=64 l=60n}
C {pfet.sym} 820 3920 2 1 {name=N72 model=pmos_slvt nfin=64 l=60n}
C {nfet.sym} 200 4220 0 0 {name=N73 model=nmos_slvt nfin=32 l=100n}
C {nfet.sym} 820 4220 0 0 {name=N74 model=nmos_slvt nfin=32 l=100n}
C {nfet.sym} 2740 4220 0 0 {name=N75 model=nmos_lvt nfin=1 l=20n}
C {nfet.sym} 2960 4220 0 0 {name=N76 model=nmos_lvt nfin=1 l=20n}
C {nfet.sym} 3180 4220 0 0 {name=N77 model=nmos_lvt nfin=1 l=20n}
C {nfet.sym} 1500 3980 2 1 {name=N78 model=nmos_rvt nfin=8 l=20n}
C {pfet.sym} 2000 3980 2 1 {name=N79 model=pmos_rvt nfin=8 l=20n}
C {iopin.sym} -120 40 2 0 {name=p1 lab=vctrl}
C {ipin.sym} 40 1020 0 0 {name=p2 lab=preset}
C {ipin.sym} 440 1020 0 0 {name=p3 lab=psel1}
C {ipin.sym} 780 1020 0 0 {name=p4 lab=psel0}
C {ipin.sym} 4840 250 0 0 {name=p5 lab=vpreset2}
C {ipin.sym} 3960 250 0 0 {name=p6 lab=vpreset1}
C {ipin.sym} 3080 250 0 0 {name=p7 lab=vpreset0}
C {iopin.sym} 0 900 2 0 {name=p8 lab=vdd}
C {iopin.sym} 0 1140 2 0 {name=p9 lab=vss}
