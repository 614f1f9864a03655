v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vctrl_monitor.sch   vctrl window comparators for band tracking} 0 -260 0 0 0.4 0.4 {}
T {late clock: the switches open before the latches fire} 0 -60 0 0 0.25 0.25 {}
C {lab_pin.sym} 120 40 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 120 160 0 1 {name=l2 lab=clk_1}
C {lab_pin.sym} 50 100 0 0 {name=l3 lab=clk}
C {lab_pin.sym} 150 100 0 1 {name=l4 lab=vdd}
T {minimum: four gate delays} 160 120 0 0 0.15 0.15 {}
C {lab_pin.sym} 120 290 0 1 {name=l5 lab=clk_1}
C {lab_pin.sym} 120 410 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 50 350 0 0 {name=l7 lab=clk}
C {lab_pin.sym} 150 350 0 1 {name=l8 lab=vss}
T {minimum} 160 370 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 40 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 620 160 0 1 {name=l10 lab=clk_2}
C {lab_pin.sym} 550 100 0 0 {name=l11 lab=clk_1}
C {lab_pin.sym} 650 100 0 1 {name=l12 lab=vdd}
T {minimum} 660 120 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 290 0 1 {name=l13 lab=clk_2}
C {lab_pin.sym} 620 410 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 550 350 0 0 {name=l15 lab=clk_1}
C {lab_pin.sym} 650 350 0 1 {name=l16 lab=vss}
T {minimum} 660 370 0 0 0.15 0.15 {}
C {lab_pin.sym} 1120 40 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 1120 160 0 1 {name=l18 lab=clk_3}
C {lab_pin.sym} 1050 100 0 0 {name=l19 lab=clk_2}
C {lab_pin.sym} 1150 100 0 1 {name=l20 lab=vdd}
T {minimum} 1160 120 0 0 0.15 0.15 {}
C {lab_pin.sym} 1120 290 0 1 {name=l21 lab=clk_3}
C {lab_pin.sym} 1120 410 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 1050 350 0 0 {name=l23 lab=clk_2}
C {lab_pin.sym} 1150 350 0 1 {name=l24 lab=vss}
T {minimum} 1160 370 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 40 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 1620 160 0 1 {name=l26 lab=clk_late}
C {lab_pin.sym} 1550 100 0 0 {name=l27 lab=clk_3}
C {lab_pin.sym} 1650 100 0 1 {name=l28 lab=vdd}
T {minimum} 1660 120 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 290 0 1 {name=l29 lab=clk_late}
C {lab_pin.sym} 1620 410 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 1550 350 0 0 {name=l31 lab=clk_3}
C {lab_pin.sym} 1650 350 0 1 {name=l32 lab=vss}
T {minimum} 1660 370 0 0 0.15 0.15 {}
T {eval = clk and clk_late} 0 540 0 0 0.25 0.25 {}
C {lab_pin.sym} 120 640 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 120 760 0 1 {name=l34 lab=eval_b}
C {lab_pin.sym} 50 700 0 0 {name=l35 lab=clk}
C {lab_pin.sym} 150 700 0 1 {name=l36 lab=vdd}
T {minimum NAND} 160 720 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 640 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 620 760 0 1 {name=l38 lab=eval_b}
C {lab_pin.sym} 550 700 0 0 {name=l39 lab=clk_late}
C {lab_pin.sym} 650 700 0 1 {name=l40 lab=vdd}
T {minimum} 660 720 0 0 0.15 0.15 {}
C {lab_pin.sym} 120 890 0 1 {name=l41 lab=eval_b}
C {lab_pin.sym} 120 1010 0 1 {name=l42 lab=eval_s}
C {lab_pin.sym} 50 950 0 0 {name=l43 lab=clk}
C {lab_pin.sym} 150 950 0 1 {name=l44 lab=vss}
T {minimum} 160 970 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 890 0 1 {name=l45 lab=eval_s}
C {lab_pin.sym} 620 1010 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 550 950 0 0 {name=l47 lab=clk_late}
C {lab_pin.sym} 650 950 0 1 {name=l48 lab=vss}
T {minimum} 660 970 0 0 0.15 0.15 {}
C {lab_pin.sym} 1120 640 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 1120 760 0 1 {name=l50 lab=eval}
C {lab_pin.sym} 1050 700 0 0 {name=l51 lab=eval_b}
C {lab_pin.sym} 1150 700 0 1 {name=l52 lab=vdd}
T {2 fins: 8 tail fins and 10 precharge gates} 1160 720 0 0 0.15 0.15 {}
C {lab_pin.sym} 1120 890 0 1 {name=l53 lab=eval}
C {lab_pin.sym} 1120 1010 0 1 {name=l54 lab=vss}
C {lab_pin.sym} 1050 950 0 0 {name=l55 lab=eval_b}
C {lab_pin.sym} 1150 950 0 1 {name=l56 lab=vss}
T {2 fins: as N13} 1160 970 0 0 0.15 0.15 {}
T {sample = not (clk or clk_late)} 0 1140 0 0 0.25 0.25 {}
C {lab_pin.sym} 120 1240 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 120 1360 0 1 {name=l58 lab=sample_s}
C {lab_pin.sym} 50 1300 0 0 {name=l59 lab=clk}
C {lab_pin.sym} 150 1300 0 1 {name=l60 lab=vdd}
T {minimum NOR} 160 1320 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 1240 0 1 {name=l61 lab=sample_s}
C {lab_pin.sym} 620 1360 0 1 {name=l62 lab=sample}
C {lab_pin.sym} 550 1300 0 0 {name=l63 lab=clk_late}
C {lab_pin.sym} 650 1300 0 1 {name=l64 lab=vdd}
T {minimum} 660 1320 0 0 0.15 0.15 {}
C {lab_pin.sym} 120 1490 0 1 {name=l65 lab=sample}
C {lab_pin.sym} 120 1610 0 1 {name=l66 lab=vss}
C {lab_pin.sym} 50 1550 0 0 {name=l67 lab=clk}
C {lab_pin.sym} 150 1550 0 1 {name=l68 lab=vss}
T {minimum} 160 1570 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 1490 0 1 {name=l69 lab=sample}
C {lab_pin.sym} 620 1610 0 1 {name=l70 lab=vss}
C {lab_pin.sym} 550 1550 0 0 {name=l71 lab=clk_late}
C {lab_pin.sym} 650 1550 0 1 {name=l72 lab=vss}
T {minimum} 660 1570 0 0 0.15 0.15 {}
C {lab_pin.sym} 1120 1240 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 1120 1360 0 1 {name=l74 lab=sample_b}
C {lab_pin.sym} 1050 1300 0 0 {name=l75 lab=sample}
C {lab_pin.sym} 1150 1300 0 1 {name=l76 lab=vdd}
T {1 fin: four 1-fin switch gates} 1160 1320 0 0 0.15 0.15 {}
C {lab_pin.sym} 1120 1490 0 1 {name=l77 lab=sample_b}
C {lab_pin.sym} 1120 1610 0 1 {name=l78 lab=vss}
C {lab_pin.sym} 1050 1550 0 0 {name=l79 lab=sample}
C {lab_pin.sym} 1150 1550 0 1 {name=l80 lab=vss}
T {1 fin} 1160 1570 0 0 0.15 0.15 {}
T {low: vctrl under lo; high: vctrl over hi} 2100 -60 0 0 0.25 0.25 {}
C {lab_pin.sym} 2260 220 0 0 {name=l81 lab=lo}
C {lab_pin.sym} 2260 260 0 0 {name=l82 lab=vctrl}
C {lab_pin.sym} 2260 300 0 0 {name=l83 lab=eval}
C {lab_pin.sym} 2260 340 0 0 {name=l84 lab=sample}
C {lab_pin.sym} 2260 380 0 0 {name=l85 lab=sample_b}
C {lab_pin.sym} 2540 300 0 1 {name=l86 lab=low}
C {lab_pin.sym} 2400 120 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 2400 480 0 1 {name=l88 lab=vss}
C {lab_pin.sym} 2260 820 0 0 {name=l89 lab=vctrl}
C {lab_pin.sym} 2260 860 0 0 {name=l90 lab=hi}
C {lab_pin.sym} 2260 900 0 0 {name=l91 lab=eval}
C {lab_pin.sym} 2260 940 0 0 {name=l92 lab=sample}
C {lab_pin.sym} 2260 980 0 0 {name=l93 lab=sample_b}
C {lab_pin.sym} 2540 900 0 1 {name=l94 lab=high}
C {lab_pin.sym} 2400 720 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} 2400 1080 0 1 {name=l96 lab=vss}
N 120 70 120 40 {lab=vdd}
N 120 130 120 160 {lab=clk_1}
N 80 100 50 100 {lab=clk}
N 120 100 150 100 {lab=vdd}
N 120 320 120 290 {lab=clk_1}
N 120 380 120 410 {lab=vss}
N 80 350 50 350 {lab=clk}
N 120 350 150 350 {lab=vss}
N 620 70 620 40 {lab=vdd}
N 620 130 620 160 {lab=clk_2}
N 580 100 550 100 {lab=clk_1}
N 620 100 650 100 {lab=vdd}
N 620 320 620 290 {lab=clk_2}
N 620 380 620 410 {lab=vss}
N 580 350 550 350 {lab=clk_1}
N 620 350 650 350 {lab=vss}
N 1120 70 1120 40 {lab=vdd}
N 1120 130 1120 160 {lab=clk_3}
N 1080 100 1050 100 {lab=clk_2}
N 1120 100 1150 100 {lab=vdd}
N 1120 320 1120 290 {lab=clk_3}
N 1120 380 1120 410 {lab=vss}
N 1080 350 1050 350 {lab=clk_2}
N 1120 350 1150 350 {lab=vss}
N 1620 70 1620 40 {lab=vdd}
N 1620 130 1620 160 {lab=clk_late}
N 1580 100 1550 100 {lab=clk_3}
N 1620 100 1650 100 {lab=vdd}
N 1620 320 1620 290 {lab=clk_late}
N 1620 380 1620 410 {lab=vss}
N 1580 350 1550 350 {lab=clk_3}
N 1620 350 1650 350 {lab=vss}
N 120 670 120 640 {lab=vdd}
N 120 730 120 760 {lab=eval_b}
N 80 700 50 700 {lab=clk}
N 120 700 150 700 {lab=vdd}
N 620 670 620 640 {lab=vdd}
N 620 730 620 760 {lab=eval_b}
N 580 700 550 700 {lab=clk_late}
N 620 700 650 700 {lab=vdd}
N 120 920 120 890 {lab=eval_b}
N 120 980 120 1010 {lab=eval_s}
N 80 950 50 950 {lab=clk}
N 120 950 150 950 {lab=vss}
N 620 920 620 890 {lab=eval_s}
N 620 980 620 1010 {lab=vss}
N 580 950 550 950 {lab=clk_late}
N 620 950 650 950 {lab=vss}
N 1120 670 1120 640 {lab=vdd}
N 1120 730 1120 760 {lab=eval}
N 1080 700 1050 700 {lab=eval_b}
N 1120 700 1150 700 {lab=vdd}
N 1120 920 1120 890 {lab=eval}
N 1120 980 1120 1010 {lab=vss}
N 1080 950 1050 950 {lab=eval_b}
N 1120 950 1150 950 {lab=vss}
N 120 1270 120 1240 {lab=vdd}
N 120 1330 120 1360 {lab=sample_s}
N 80 1300 50 1300 {lab=clk}
N 120 1300 150 1300 {lab=vdd}
N 620 1270 620 1240 {lab=sample_s}
N 620 1330 620 1360 {lab=sample}
N 580 1300 550 1300 {lab=clk_late}
N 620 1300 650 1300 {lab=vdd}
N 120 1520 120 1490 {lab=sample}
N 120 1580 120 1610 {lab=vss}
N 80 1550 50 1550 {lab=clk}
N 120 1550 150 1550 {lab=vss}
N 620 1520 620 1490 {lab=sample}
N 620 1580 620 1610 {lab=vss}
N 580 1550 550 1550 {lab=clk_late}
N 620 1550 650 1550 {lab=vss}
N 1120 1270 1120 1240 {lab=vdd}
N 1120 1330 1120 1360 {lab=sample_b}
N 1080 1300 1050 1300 {lab=sample}
N 1120 1300 1150 1300 {lab=vdd}
N 1120 1520 1120 1490 {lab=sample_b}
N 1120 1580 1120 1610 {lab=vss}
N 1080 1550 1050 1550 {lab=sample}
N 1120 1550 1150 1550 {lab=vss}
N 2300 220 2260 220 {lab=lo}
N 2300 260 2260 260 {lab=vctrl}
N 2300 300 2260 300 {lab=eval}
N 2300 340 2260 340 {lab=sample}
N 2300 380 2260 380 {lab=sample_b}
N 2500 300 2540 300 {lab=low}
N 2400 160 2400 120 {lab=vdd}
N 2400 440 2400 480 {lab=vss}
N 2300 820 2260 820 {lab=vctrl}
N 2300 860 2260 860 {lab=hi}
N 2300 900 2260 900 {lab=eval}
N 2300 940 2260 940 {lab=sample}
N 2300 980 2260 980 {lab=sample_b}
N 2500 900 2540 900 {lab=high}
N 2400 760 2400 720 {lab=vdd}
N 2400 1040 2400 1080 {lab=vss}
C {pfet.sym} 100 100 2 1 {name=N1 model=pmos_rvt nfin=1 l=20n}
C {nfet.sym} 100 350 0 0 {name=N2 model=nmos_rvt nfin=1 l=20n}
C {pfet.sym} 600 100 2 1 {name=N3 model=pmos_rvt nfin=1 l=20n}
C {nfet.sym} 600 350 0 0 {name=N4 model=nmos_rvt nfin=1 l=20n}
C {pfet.sym} 1100 100 2 1 {name=N5 model=pmos_rvt nfin=1 l=20n}
C {nfet.sym} 1100 350 0 0 {name=N6 model=nmos_rvt nfin=1 l=20n}
C {pfet.sym} 1600 100 2 1 {name=N7 model=pmos_rvt nfin=1 l=20n}
C {nfet.sym} 1600 350 0 0 {name=N8 model=nmos_rvt nfin=1 l=20n}
C {pfet.sym} 100 700 2 1 {name=N9 model=pmos_rvt nfin=1 l=20n}
C {pfet.sym} 600 700 2 1 {name=N10 model=pmos_rvt nfin=1 l=20n}
C {nfet.sym} 100 950 0 0 {name=N11 model=nmos_rvt nfin=1 l=20n}
C {nfet.sym} 600 950 0 0 {name=N12 model=nmos_rvt nfin=1 l=20n}
C {pfet.sym} 1100 700 2 1 {name=N13 model=pmos_rvt nfin=2 l=20n}
C {nfet.sym} 1100 950 0 0 {name=N14 model=nmos_rvt nfin=2 l=20n}
C {pfet.sym} 100 1300 2 1 {name=N15 model=pmos_rvt nfin=1 l=20n}
C {pfet.sym} 600 1300 2 1 {name=N16 model=pmos_rvt nfin=1 l=20n}
C {nfet.sym} 100 1550 0 0 {name=N17 model=nmos_rvt nfin=1 l=20n}
C {nfet.sym} 600 1550 0 0 {name=N18 model=nmos_rvt nfin=1 l=20n}
C {pfet.sym} 1100 1300 2 1 {name=N19 model=pmos_rvt nfin=1 l=20n}
C {nfet.sym} 1100 1550 0 0 {name=N20 model=nmos_rvt nfin=1 l=20n}
C {vctrl_monitor_comparator.sym} 2400 300 0 0 {name=Xlow}
C {vctrl_monitor_comparator.sym} 2400 900 0 0 {name=Xhigh}
C {ipin.sym} -400 0 0 0 {name=p1 lab=vctrl}
C {ipin.sym} -400 40 0 0 {name=p2 lab=lo}
C {ipin.sym} -400 80 0 0 {name=p3 lab=hi}
C {ipin.sym} -400 120 0 0 {name=p4 lab=clk}
C {opin.sym} -300 160 0 0 {name=p5 lab=low}
C {opin.sym} -300 200 0 0 {name=p6 lab=high}
C {iopin.sym} -400 240 2 0 {name=p7 lab=vdd}
C {iopin.sym} -400 280 2 0 {name=p8 lab=vss}
