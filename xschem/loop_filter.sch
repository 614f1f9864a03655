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
T {preset and select inverters} 0 820 0 0 0.25 0.25 {}
T {drives the 64-fin switch gate} 180 955 0 0 0.15 0.15 {}
T {same as N42} 180 1075 0 0 0.15 0.15 {}
T {static, minimum size} 580 955 0 0 0.15 0.15 {}
T {static, minimum size} 580 1075 0 0 0.15 0.15 {}
T {static, minimum size} 920 955 0 0 0.15 0.15 {}
T {static, minimum size} 920 1075 0 0 0.15 0.15 {}
T {tap enables: NAND3 and inverter} 0 1420 0 0 0.25 0.25 {}
T {tap 0} 200 1800 0 0 0.2 0.2 {}
T {tap 1} 1000 1800 0 0 0.2 0.2 {}
T {tap 2} 1800 1800 0 0 0.2 0.2 {}
T {preset taps onto vctrl and the buffer input} 3000 -80 0 0 0.25 0.25 {}
T {tap 0} 3200 360 0 0 0.2 0.2 {}
T {tap 1} 4100 360 0 0 0.2 0.2 {}
T {tap 2} 5000 360 0 0 0.2 0.2 {}
T {holds the input low in lock} 5860 575 0 0 0.15 0.15 {}
T {buffer bias} 1400 -80 0 0 0.25 0.25 {}
T {enable; wide, so R3 sets the current} 1580 55 0 0 0.15 0.15 {}
T {about 40 uA} 1610 155 0 0 0.15 0.15 {}
T {tail reference} 1580 295 0 0 0.15 0.15 {}
T {holds the tails off in lock} 1840 295 0 0 0.15 0.15 {}
T {copy for the PMOS tail} 2160 295 0 0 0.15 0.15 {}
T {PMOS tail reference} 2160 55 0 0 0.15 0.15 {}
T {holds the PMOS tail off in lock} 2420 55 0 0 0.15 0.15 {}
T {C1 buffer, NMOS-input and PMOS-input halves} 0 2220 0 0 0.25 0.25 {}
T {upper presets} 200 2700 0 0 0.2 0.2 {}
T {lower presets} 1000 2700 0 0 0.2 0.2 {}
C {lab_wire.sym} 160 160 0 0 {name=l1 lab=vr}
C {lab_pin.sym} 100 220 0 1 {name=l2 lab=vss}
C {lab_pin.sym} 660 220 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 60 220 0 0 {name=l4 lab=presetb}
C {lab_pin.sym} 620 220 0 0 {name=l5 lab=preset}
C {lab_wire.sym} 200 290 0 0 {name=l6 lab=vz}
C {lab_pin.sym} 0 420 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 120 960 0 1 {name=l8 lab=vdd}
C {lab_pin.sym} 120 1080 0 1 {name=l9 lab=vss}
C {lab_wire.sym} 180 1020 0 0 {name=l10 lab=presetb}
C {lab_pin.sym} 520 960 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 520 1080 0 1 {name=l12 lab=vss}
C {lab_wire.sym} 580 1020 0 0 {name=l13 lab=psel1b}
C {lab_pin.sym} 860 960 0 1 {name=l14 lab=vdd}
C {lab_pin.sym} 860 1080 0 1 {name=l15 lab=vss}
C {lab_wire.sym} 920 1020 0 0 {name=l16 lab=psel0b}
C {lab_pin.sym} 180 1560 0 0 {name=l17 lab=preset}
C {lab_pin.sym} 180 1600 0 0 {name=l18 lab=psel1b}
C {lab_pin.sym} 180 1640 0 0 {name=l19 lab=psel0b}
C {lab_pin.sym} 420 1560 0 1 {name=l20 lab=en0b}
C {lab_pin.sym} 420 1600 0 1 {name=l21 lab=en0}
C {lab_pin.sym} 980 1560 0 0 {name=l22 lab=preset}
C {lab_pin.sym} 980 1600 0 0 {name=l23 lab=psel1b}
C {lab_pin.sym} 980 1640 0 0 {name=l24 lab=psel0}
C {lab_pin.sym} 1220 1560 0 1 {name=l25 lab=en1b}
C {lab_pin.sym} 1220 1600 0 1 {name=l26 lab=en1}
C {lab_pin.sym} 1780 1560 0 0 {name=l27 lab=preset}
C {lab_pin.sym} 1780 1600 0 0 {name=l28 lab=psel1}
C {lab_pin.sym} 1780 1640 0 0 {name=l29 lab=psel0b}
C {lab_pin.sym} 2020 1560 0 1 {name=l30 lab=en2b}
C {lab_pin.sym} 2020 1600 0 1 {name=l31 lab=en2}
C {lab_pin.sym} 0 1460 0 0 {name=l32 lab=vdd}
C {lab_pin.sym} 0 1760 0 0 {name=l33 lab=vss}
C {lab_pin.sym} 3180 180 0 0 {name=l34 lab=en0}
C {lab_pin.sym} 3180 220 0 0 {name=l35 lab=en0b}
C {lab_pin.sym} 3300 80 0 0 {name=l36 lab=vdd}
C {lab_pin.sym} 3300 280 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 4080 180 0 0 {name=l38 lab=en1}
C {lab_pin.sym} 4080 220 0 0 {name=l39 lab=en1b}
C {lab_pin.sym} 4200 80 0 0 {name=l40 lab=vdd}
C {lab_pin.sym} 4200 280 0 0 {name=l41 lab=vss}
C {lab_pin.sym} 4980 180 0 0 {name=l42 lab=en2}
C {lab_pin.sym} 4980 220 0 0 {name=l43 lab=en2b}
C {lab_pin.sym} 5100 80 0 0 {name=l44 lab=vdd}
C {lab_pin.sym} 5100 280 0 0 {name=l45 lab=vss}
C {lab_pin.sym} 3100 40 0 0 {name=l46 lab=vctrl}
C {lab_wire.sym} 5740 480 0 0 {name=l47 lab=vsel}
C {lab_pin.sym} 5820 540 0 1 {name=l48 lab=vss}
C {lab_pin.sym} 5780 540 0 0 {name=l49 lab=presetb}
C {lab_pin.sym} 5820 620 0 1 {name=l50 lab=vss}
C {lab_pin.sym} 1520 60 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 1480 60 0 0 {name=l52 lab=presetb}
C {lab_wire.sym} 1520 110 0 0 {name=l53 lab=ba}
C {lab_pin.sym} 1520 300 0 1 {name=l54 lab=vss}
C {lab_pin.sym} 1780 300 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 1740 300 0 0 {name=l56 lab=presetb}
C {lab_wire.sym} 1620 240 0 0 {name=l57 lab=nb}
C {lab_pin.sym} 2100 300 0 1 {name=l58 lab=vss}
C {lab_pin.sym} 2100 60 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 2360 60 0 1 {name=l60 lab=vdd}
C {lab_pin.sym} 2320 60 0 0 {name=l61 lab=preset}
C {lab_wire.sym} 2180 150 0 0 {name=l62 lab=pb}
C {lab_pin.sym} 1400 0 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 1400 420 0 0 {name=l64 lab=vss}
C {lab_pin.sym} 180 2460 0 0 {name=l65 lab=vsel}
C {lab_pin.sym} 180 2500 0 0 {name=l66 lab=nb}
C {lab_pin.sym} 180 2540 0 0 {name=l67 lab=preset}
C {lab_pin.sym} 180 2580 0 0 {name=l68 lab=presetb}
C {lab_pin.sym} 300 2400 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 300 2640 0 0 {name=l70 lab=vss}
C {lab_pin.sym} 980 2460 0 0 {name=l71 lab=vsel}
C {lab_pin.sym} 980 2500 0 0 {name=l72 lab=pb}
C {lab_pin.sym} 980 2540 0 0 {name=l73 lab=preset}
C {lab_pin.sym} 980 2580 0 0 {name=l74 lab=presetb}
C {lab_pin.sym} 1100 2400 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 1100 2640 0 0 {name=l76 lab=vss}
C {lab_wire.sym} 720 2360 0 0 {name=l77 lab=vz}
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
N 300 1460 300 1500 {lab=vdd}
N 300 1700 300 1760 {lab=vss}
N 1100 1460 1100 1500 {lab=vdd}
N 1100 1700 1100 1760 {lab=vss}
N 1900 1460 1900 1500 {lab=vdd}
N 1900 1700 1900 1760 {lab=vss}
N 0 1460 300 1460 {lab=vdd}
N 300 1460 1100 1460 {lab=vdd}
N 1100 1460 1900 1460 {lab=vdd}
N 0 1760 300 1760 {lab=vss}
N 300 1760 1100 1760 {lab=vss}
N 1100 1760 1900 1760 {lab=vss}
N 3120 140 3180 140 {lab=vpreset0}
N 3420 140 3460 140 {lab=vctrl}
N 3460 140 3460 40 {lab=vctrl}
N 3420 180 3500 180 {lab=vsel}
N 3500 180 3500 480 {lab=vsel}
N 4020 140 4080 140 {lab=vpreset1}
N 4320 140 4360 140 {lab=vctrl}
N 4360 140 4360 40 {lab=vctrl}
N 4320 180 4400 180 {lab=vsel}
N 4400 180 4400 480 {lab=vsel}
N 4920 140 4980 140 {lab=vpreset2}
N 5220 140 5260 140 {lab=vctrl}
N 5260 140 5260 40 {lab=vctrl}
N 5220 180 5300 180 {lab=vsel}
N 5300 180 5300 480 {lab=vsel}
N 3100 40 3460 40 {lab=vctrl}
N 3460 40 4360 40 {lab=vctrl}
N 4360 40 5260 40 {lab=vctrl}
N 3500 480 4400 480 {lab=vsel}
N 4400 480 5300 480 {lab=vsel}
N 5300 480 5820 480 {lab=vsel}
N 5820 480 5820 510 {lab=vsel}
N 5820 570 5820 620 {lab=vss}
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
N 420 2460 480 2460 {lab=vz}
N 480 2460 480 2360 {lab=vz}
N 480 2360 1280 2360 {lab=vz}
N 1280 2360 1280 2460 {lab=vz}
N 1280 2460 1220 2460 {lab=vz}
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
C {loop_filter_decode.sym} 200 1520 0 0 {name=xenable0}
C {loop_filter_decode.sym} 1000 1520 0 0 {name=xenable1}
C {loop_filter_decode.sym} 1800 1520 0 0 {name=xenable2}
C {loop_filter_switch.sym} 3200 100 0 0 {name=xtap0}
C {loop_filter_switch.sym} 4100 100 0 0 {name=xtap1}
C {loop_filter_switch.sym} 5000 100 0 0 {name=xtap2}
C {nfet.sym} 5800 540 0 0 {name=N86 model=nmos_lvt nfin=1 l=20n}
C {pfet.sym} 1500 60 2 1 {name=N50 model=pmos_lvt nfin=8 l=20n}
C {res.sym} 1520 160 0 0 {name=R3 value="\{5k*rscale\}"}
C {nfet.sym} 1500 300 0 0 {name=N51 model=nmos_lvt nfin=4 l=40n}
C {nfet.sym} 1760 300 0 0 {name=N52 model=nmos_lvt nfin=1 l=20n}
C {nfet.sym} 2080 300 0 0 {name=N53 model=nmos_lvt nfin=4 l=40n}
C {pfet.sym} 2080 60 2 1 {name=N54 model=pmos_lvt nfin=4 l=40n}
C {pfet.sym} 2340 60 2 1 {name=N55 model=pmos_lvt nfin=1 l=20n}
C {loop_filter_buffer_n.sym} 200 2420 0 0 {name=xbuffer_n}
C {loop_filter_buffer_p.sym} 1000 2420 0 0 {name=xbuffer_p}
C {iopin.sym} -120 40 2 0 {name=p1 lab=vctrl}
C {ipin.sym} 40 1020 0 0 {name=p2 lab=preset}
C {ipin.sym} 440 1020 0 0 {name=p3 lab=psel1}
C {ipin.sym} 780 1020 0 0 {name=p4 lab=psel0}
C {ipin.sym} 4920 140 0 0 {name=p5 lab=vpreset2}
C {ipin.sym} 4020 140 0 0 {name=p6 lab=vpreset1}
C {ipin.sym} 3120 140 0 0 {name=p7 lab=vpreset0}
C {iopin.sym} 0 900 2 0 {name=p8 lab=vdd}
C {iopin.sym} 0 1140 2 0 {name=p9 lab=vss}
