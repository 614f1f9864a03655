v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vctrl_monitor_comparator.sch   Sampled StrongARM comparator with output latch} 0 -260 0 0 0.4 0.4 {}
T {sampling switches and hold capacitors} 0 -60 0 0 0.25 0.25 {}
C {lab_pin.sym} 120 40 0 1 {name=l1 lab=inp}
C {lab_pin.sym} 120 160 0 1 {name=l2 lab=hold_p}
C {lab_pin.sym} 50 100 0 0 {name=l3 lab=sample}
C {lab_pin.sym} 150 100 0 1 {name=l4 lab=vss}
T {1 fin: injection small against the offset} 160 120 0 0 0.15 0.15 {}
C {lab_pin.sym} 120 290 0 1 {name=l5 lab=hold_p}
C {lab_pin.sym} 120 410 0 1 {name=l6 lab=inp}
C {lab_pin.sym} 50 350 0 0 {name=l7 lab=sample_b}
C {lab_pin.sym} 150 350 0 1 {name=l8 lab=vdd}
T {passes the top of the window} 160 370 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 40 0 1 {name=l9 lab=inn}
C {lab_pin.sym} 620 160 0 1 {name=l10 lab=hold_n}
C {lab_pin.sym} 550 100 0 0 {name=l11 lab=sample}
C {lab_pin.sym} 650 100 0 1 {name=l12 lab=vss}
T {same as N1, so injection cancels} 660 120 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 290 0 1 {name=l13 lab=hold_n}
C {lab_pin.sym} 620 410 0 1 {name=l14 lab=inn}
C {lab_pin.sym} 550 350 0 0 {name=l15 lab=sample_b}
C {lab_pin.sym} 650 350 0 1 {name=l16 lab=vdd}
T {same as N2} 660 370 0 0 0.15 0.15 {}
C {lab_pin.sym} 1100 40 0 1 {name=l17 lab=hold_p}
C {lab_pin.sym} 1100 160 0 1 {name=l18 lab=vss}
T {holds the sample while the latch kicks the pair} 1130 120 0 0 0.15 0.15 {}
C {lab_pin.sym} 1100 290 0 1 {name=l19 lab=hold_n}
C {lab_pin.sym} 1100 410 0 1 {name=l20 lab=vss}
T {same as C1} 1130 370 0 0 0.15 0.15 {}
T {StrongARM latch} 0 540 0 0 0.25 0.25 {}
C {lab_pin.sym} 120 640 0 1 {name=l21 lab=tail}
C {lab_pin.sym} 120 760 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 50 700 0 0 {name=l23 lab=eval}
C {lab_pin.sym} 150 700 0 1 {name=l24 lab=vss}
T {4 fins: small drop under the pair} 160 720 0 0 0.15 0.15 {}
C {lab_pin.sym} 120 890 0 1 {name=l25 lab=pair_p}
C {lab_pin.sym} 120 1010 0 1 {name=l26 lab=tail}
C {lab_pin.sym} 50 950 0 0 {name=l27 lab=hold_p}
C {lab_pin.sym} 150 950 0 1 {name=l28 lab=vss}
T {16 fins: 5.3 mV offset sigma; slvt for 0.25 V inputs} 160 970 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 890 0 1 {name=l29 lab=pair_n}
C {lab_pin.sym} 620 1010 0 1 {name=l30 lab=tail}
C {lab_pin.sym} 550 950 0 0 {name=l31 lab=hold_n}
C {lab_pin.sym} 650 950 0 1 {name=l32 lab=vss}
T {same as N6} 660 970 0 0 0.15 0.15 {}
C {lab_pin.sym} 120 1140 0 1 {name=l33 lab=out_p}
C {lab_pin.sym} 120 1260 0 1 {name=l34 lab=pair_p}
C {lab_pin.sym} 50 1200 0 0 {name=l35 lab=out_n}
C {lab_pin.sym} 150 1200 0 1 {name=l36 lab=vss}
T {8 fins: its offset divided by the pair's gain} 160 1220 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 1140 0 1 {name=l37 lab=out_n}
C {lab_pin.sym} 620 1260 0 1 {name=l38 lab=pair_n}
C {lab_pin.sym} 550 1200 0 0 {name=l39 lab=out_p}
C {lab_pin.sym} 650 1200 0 1 {name=l40 lab=vss}
T {same as N8} 660 1220 0 0 0.15 0.15 {}
C {lab_pin.sym} 120 1390 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 120 1510 0 1 {name=l42 lab=out_p}
C {lab_pin.sym} 50 1450 0 0 {name=l43 lab=out_n}
C {lab_pin.sym} 150 1450 0 1 {name=l44 lab=vdd}
T {8 fins: as N8} 160 1470 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 1390 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 620 1510 0 1 {name=l46 lab=out_n}
C {lab_pin.sym} 550 1450 0 0 {name=l47 lab=out_p}
C {lab_pin.sym} 650 1450 0 1 {name=l48 lab=vdd}
T {same as N10} 660 1470 0 0 0.15 0.15 {}
C {lab_pin.sym} 1120 640 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 1120 760 0 1 {name=l50 lab=out_p}
C {lab_pin.sym} 1050 700 0 0 {name=l51 lab=eval}
C {lab_pin.sym} 1150 700 0 1 {name=l52 lab=vdd}
T {1 fin: precharge of a few fF} 1160 720 0 0 0.15 0.15 {}
C {lab_pin.sym} 1120 890 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 1120 1010 0 1 {name=l54 lab=out_n}
C {lab_pin.sym} 1050 950 0 0 {name=l55 lab=eval}
C {lab_pin.sym} 1150 950 0 1 {name=l56 lab=vdd}
T {same as N12} 1160 970 0 0 0.15 0.15 {}
C {lab_pin.sym} 1120 1140 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 1120 1260 0 1 {name=l58 lab=pair_p}
C {lab_pin.sym} 1050 1200 0 0 {name=l59 lab=eval}
C {lab_pin.sym} 1150 1200 0 1 {name=l60 lab=vdd}
T {same as N12} 1160 1220 0 0 0.15 0.15 {}
C {lab_pin.sym} 1120 1390 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 1120 1510 0 1 {name=l62 lab=pair_n}
C {lab_pin.sym} 1050 1450 0 0 {name=l63 lab=eval}
C {lab_pin.sym} 1150 1450 0 1 {name=l64 lab=vdd}
T {same as N12} 1160 1470 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 640 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 1620 760 0 1 {name=l66 lab=tail}
C {lab_pin.sym} 1550 700 0 0 {name=l67 lab=eval}
C {lab_pin.sym} 1650 700 0 1 {name=l68 lab=vdd}
T {returns the pair's gate charge before the switches close} 1660 720 0 0 0.15 0.15 {}
T {buffers, output latch and driver} 2100 -60 0 0 0.25 0.25 {}
C {lab_pin.sym} 2220 40 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 2220 160 0 1 {name=l70 lab=won_p}
C {lab_pin.sym} 2150 100 0 0 {name=l71 lab=out_p}
C {lab_pin.sym} 2250 100 0 1 {name=l72 lab=vdd}
T {minimum: the latch state never loads out_p} 2260 120 0 0 0.15 0.15 {}
C {lab_pin.sym} 2220 290 0 1 {name=l73 lab=won_p}
C {lab_pin.sym} 2220 410 0 1 {name=l74 lab=vss}
C {lab_pin.sym} 2150 350 0 0 {name=l75 lab=out_p}
C {lab_pin.sym} 2250 350 0 1 {name=l76 lab=vss}
T {minimum} 2260 370 0 0 0.15 0.15 {}
C {lab_pin.sym} 2720 40 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 2720 160 0 1 {name=l78 lab=won_n}
C {lab_pin.sym} 2650 100 0 0 {name=l79 lab=out_n}
C {lab_pin.sym} 2750 100 0 1 {name=l80 lab=vdd}
T {same as N17} 2760 120 0 0 0.15 0.15 {}
C {lab_pin.sym} 2720 290 0 1 {name=l81 lab=won_n}
C {lab_pin.sym} 2720 410 0 1 {name=l82 lab=vss}
C {lab_pin.sym} 2650 350 0 0 {name=l83 lab=out_n}
C {lab_pin.sym} 2750 350 0 1 {name=l84 lab=vss}
T {minimum} 2760 370 0 0 0.15 0.15 {}
C {lab_pin.sym} 2220 640 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 2220 760 0 1 {name=l86 lab=state_s}
C {lab_pin.sym} 2150 700 0 0 {name=l87 lab=won_n}
C {lab_pin.sym} 2250 700 0 1 {name=l88 lab=vdd}
T {minimum NOR: holds the decision} 2260 720 0 0 0.15 0.15 {}
C {lab_pin.sym} 2220 890 0 1 {name=l89 lab=state_s}
C {lab_pin.sym} 2220 1010 0 1 {name=l90 lab=state}
C {lab_pin.sym} 2150 950 0 0 {name=l91 lab=state_b}
C {lab_pin.sym} 2250 950 0 1 {name=l92 lab=vdd}
T {minimum} 2260 970 0 0 0.15 0.15 {}
C {lab_pin.sym} 2220 1140 0 1 {name=l93 lab=state}
C {lab_pin.sym} 2220 1260 0 1 {name=l94 lab=vss}
C {lab_pin.sym} 2150 1200 0 0 {name=l95 lab=won_n}
C {lab_pin.sym} 2250 1200 0 1 {name=l96 lab=vss}
T {minimum} 2260 1220 0 0 0.15 0.15 {}
C {lab_pin.sym} 2220 1390 0 1 {name=l97 lab=state}
C {lab_pin.sym} 2220 1510 0 1 {name=l98 lab=vss}
C {lab_pin.sym} 2150 1450 0 0 {name=l99 lab=state_b}
C {lab_pin.sym} 2250 1450 0 1 {name=l100 lab=vss}
T {minimum} 2260 1470 0 0 0.15 0.15 {}
C {lab_pin.sym} 2720 640 0 1 {name=l101 lab=vdd}
C {lab_pin.sym} 2720 760 0 1 {name=l102 lab=state_b_s}
C {lab_pin.sym} 2650 700 0 0 {name=l103 lab=won_p}
C {lab_pin.sym} 2750 700 0 1 {name=l104 lab=vdd}
T {minimum NOR} 2760 720 0 0 0.15 0.15 {}
C {lab_pin.sym} 2720 890 0 1 {name=l105 lab=state_b_s}
C {lab_pin.sym} 2720 1010 0 1 {name=l106 lab=state_b}
C {lab_pin.sym} 2650 950 0 0 {name=l107 lab=state}
C {lab_pin.sym} 2750 950 0 1 {name=l108 lab=vdd}
T {minimum} 2760 970 0 0 0.15 0.15 {}
C {lab_pin.sym} 2720 1140 0 1 {name=l109 lab=state_b}
C {lab_pin.sym} 2720 1260 0 1 {name=l110 lab=vss}
C {lab_pin.sym} 2650 1200 0 0 {name=l111 lab=won_p}
C {lab_pin.sym} 2750 1200 0 1 {name=l112 lab=vss}
T {minimum} 2760 1220 0 0 0.15 0.15 {}
C {lab_pin.sym} 2720 1390 0 1 {name=l113 lab=state_b}
C {lab_pin.sym} 2720 1510 0 1 {name=l114 lab=vss}
C {lab_pin.sym} 2650 1450 0 0 {name=l115 lab=state}
C {lab_pin.sym} 2750 1450 0 1 {name=l116 lab=vss}
T {minimum} 2760 1470 0 0 0.15 0.15 {}
C {lab_pin.sym} 3220 40 0 1 {name=l117 lab=vdd}
C {lab_pin.sym} 3220 160 0 1 {name=l118 lab=q}
C {lab_pin.sym} 3150 100 0 0 {name=l119 lab=state_b}
C {lab_pin.sym} 3250 100 0 1 {name=l120 lab=vdd}
T {1 fin: one logic input and its wire} 3260 120 0 0 0.15 0.15 {}
C {lab_pin.sym} 3220 290 0 1 {name=l121 lab=q}
C {lab_pin.sym} 3220 410 0 1 {name=l122 lab=vss}
C {lab_pin.sym} 3150 350 0 0 {name=l123 lab=state_b}
C {lab_pin.sym} 3250 350 0 1 {name=l124 lab=vss}
T {1 fin} 3260 370 0 0 0.15 0.15 {}
N 120 70 120 40 {lab=inp}
N 120 130 120 160 {lab=hold_p}
N 80 100 50 100 {lab=sample}
N 120 100 150 100 {lab=vss}
N 120 320 120 290 {lab=hold_p}
N 120 380 120 410 {lab=inp}
N 80 350 50 350 {lab=sample_b}
N 120 350 150 350 {lab=vdd}
N 620 70 620 40 {lab=inn}
N 620 130 620 160 {lab=hold_n}
N 580 100 550 100 {lab=sample}
N 620 100 650 100 {lab=vss}
N 620 320 620 290 {lab=hold_n}
N 620 380 620 410 {lab=inn}
N 580 350 550 350 {lab=sample_b}
N 620 350 650 350 {lab=vdd}
N 1100 70 1100 40 {lab=hold_p}
N 1100 130 1100 160 {lab=vss}
N 1100 320 1100 290 {lab=hold_n}
N 1100 380 1100 410 {lab=vss}
N 120 670 120 640 {lab=tail}
N 120 730 120 760 {lab=vss}
N 80 700 50 700 {lab=eval}
N 120 700 150 700 {lab=vss}
N 120 920 120 890 {lab=pair_p}
N 120 980 120 1010 {lab=tail}
N 80 950 50 950 {lab=hold_p}
N 120 950 150 950 {lab=vss}
N 620 920 620 890 {lab=pair_n}
N 620 980 620 1010 {lab=tail}
N 580 950 550 950 {lab=hold_n}
N 620 950 650 950 {lab=vss}
N 120 1170 120 1140 {lab=out_p}
N 120 1230 120 1260 {lab=pair_p}
N 80 1200 50 1200 {lab=out_n}
N 120 1200 150 1200 {lab=vss}
N 620 1170 620 1140 {lab=out_n}
N 620 1230 620 1260 {lab=pair_n}
N 580 1200 550 1200 {lab=out_p}
N 620 1200 650 1200 {lab=vss}
N 120 1420 120 1390 {lab=vdd}
N 120 1480 120 1510 {lab=out_p}
N 80 1450 50 1450 {lab=out_n}
N 120 1450 150 1450 {lab=vdd}
N 620 1420 620 1390 {lab=vdd}
N 620 1480 620 1510 {lab=out_n}
N 580 1450 550 1450 {lab=out_p}
N 620 1450 650 1450 {lab=vdd}
N 1120 670 1120 640 {lab=vdd}
N 1120 730 1120 760 {lab=out_p}
N 1080 700 1050 700 {lab=eval}
N 1120 700 1150 700 {lab=vdd}
N 1120 920 1120 890 {lab=vdd}
N 1120 980 1120 1010 {lab=out_n}
N 1080 950 1050 950 {lab=eval}
N 1120 950 1150 950 {lab=vdd}
N 1120 1170 1120 1140 {lab=vdd}
N 1120 1230 1120 1260 {lab=pair_p}
N 1080 1200 1050 1200 {lab=eval}
N 1120 1200 1150 1200 {lab=vdd}
N 1120 1420 1120 1390 {lab=vdd}
N 1120 1480 1120 1510 {lab=pair_n}
N 1080 1450 1050 1450 {lab=eval}
N 1120 1450 1150 1450 {lab=vdd}
N 1620 670 1620 640 {lab=vdd}
N 1620 730 1620 760 {lab=tail}
N 1580 700 1550 700 {lab=eval}
N 1620 700 1650 700 {lab=vdd}
N 2220 70 2220 40 {lab=vdd}
N 2220 130 2220 160 {lab=won_p}
N 2180 100 2150 100 {lab=out_p}
N 2220 100 2250 100 {lab=vdd}
N 2220 320 2220 290 {lab=won_p}
N 2220 380 2220 410 {lab=vss}
N 2180 350 2150 350 {lab=out_p}
N 2220 350 2250 350 {lab=vss}
N 2720 70 2720 40 {lab=vdd}
N 2720 130 2720 160 {lab=won_n}
N 2680 100 2650 100 {lab=out_n}
N 2720 100 2750 100 {lab=vdd}
N 2720 320 2720 290 {lab=won_n}
N 2720 380 2720 410 {lab=vss}
N 2680 350 2650 350 {lab=out_n}
N 2720 350 2750 350 {lab=vss}
N 2220 670 2220 640 {lab=vdd}
N 2220 730 2220 760 {lab=state_s}
N 2180 700 2150 700 {lab=won_n}
N 2220 700 2250 700 {lab=vdd}
N 2220 920 2220 890 {lab=state_s}
N 2220 980 2220 1010 {lab=state}
N 2180 950 2150 950 {lab=state_b}
N 2220 950 2250 950 {lab=vdd}
N 2220 1170 2220 1140 {lab=state}
N 2220 1230 2220 1260 {lab=vss}
N 2180 1200 2150 1200 {lab=won_n}
N 2220 1200 2250 1200 {lab=vss}
N 2220 1420 2220 1390 {lab=state}
N 2220 1480 2220 1510 {lab=vss}
N 2180 1450 2150 1450 {lab=state_b}
N 2220 1450 2250 1450 {lab=vss}
N 2720 670 2720 640 {lab=vdd}
N 2720 730 2720 760 {lab=state_b_s}
N 2680 700 2650 700 {lab=won_p}
N 2720 700 2750 700 {lab=vdd}
N 2720 920 2720 890 {lab=state_b_s}
N 2720 980 2720 1010 {lab=state_b}
N 2680 950 2650 950 {lab=state}
N 2720 950 2750 950 {lab=vdd}
N 2720 1170 2720 1140 {lab=state_b}
N 2720 1230 2720 1260 {lab=vss}
N 2680 1200 2650 1200 {lab=won_p}
N 2720 1200 2750 1200 {lab=vss}
N 2720 1420 2720 1390 {lab=state_b}
N 2720 1480 2720 1510 {lab=vss}
N 2680 1450 2650 1450 {lab=state}
N 2720 1450 2750 1450 {lab=vss}
N 3220 70 3220 40 {lab=vdd}
N 3220 130 3220 160 {lab=q}
N 3180 100 3150 100 {lab=state_b}
N 3220 100 3250 100 {lab=vdd}
N 3220 320 3220 290 {lab=q}
N 3220 380 3220 410 {lab=vss}
N 3180 350 3150 350 {lab=state_b}
N 3220 350 3250 350 {lab=vss}
C {nfet.sym} 100 100 0 0 {name=N1 model=nmos_lvt nfin=1 l=20n}
C {pfet.sym} 100 350 2 1 {name=N2 model=pmos_lvt nfin=1 l=20n}
C {nfet.sym} 600 100 0 0 {name=N3 model=nmos_lvt nfin=1 l=20n}
C {pfet.sym} 600 350 2 1 {name=N4 model=pmos_lvt nfin=1 l=20n}
C {cap.sym} 1100 100 0 0 {name=C1 value="\{20f*cscale\}"}
C {cap.sym} 1100 350 0 0 {name=C2 value="\{20f*cscale\}"}
C {nfet.sym} 100 700 0 0 {name=N5 model=nmos_lvt nfin=4 l=20n}
C {nfet.sym} 100 950 0 0 {name=N6 model=nmos_slvt nfin=16 l=20n}
C {nfet.sym} 600 950 0 0 {name=N7 model=nmos_slvt nfin=16 l=20n}
C {nfet.sym} 100 1200 0 0 {name=N8 model=nmos_lvt nfin=8 l=20n}
C {nfet.sym} 600 1200 0 0 {name=N9 model=nmos_lvt nfin=8 l=20n}
C {pfet.sym} 100 1450 2 1 {name=N10 model=pmos_lvt nfin=8 l=20n}
C {pfet.sym} 600 1450 2 1 {name=N11 model=pmos_lvt nfin=8 l=20n}
C {pfet.sym} 1100 700 2 1 {name=N12 model=pmos_lvt nfin=1 l=20n}
C {pfet.sym} 1100 950 2 1 {name=N13 model=pmos_lvt nfin=1 l=20n}
C {pfet.sym} 1100 1200 2 1 {name=N14 model=pmos_lvt nfin=1 l=20n}
C {pfet.sym} 1100 1450 2 1 {name=N15 model=pmos_lvt nfin=1 l=20n}
C {pfet.sym} 1600 700 2 1 {name=N16 model=pmos_lvt nfin=1 l=20n}
C {pfet.sym} 2200 100 2 1 {name=N17 model=pmos_rvt nfin=1 l=20n}
C {nfet.sym} 2200 350 0 0 {name=N18 model=nmos_rvt nfin=1 l=20n}
C {pfet.sym} 2700 100 2 1 {name=N19 model=pmos_rvt nfin=1 l=20n}
C {nfet.sym} 2700 350 0 0 {name=N20 model=nmos_rvt nfin=1 l=20n}
C {pfet.sym} 2200 700 2 1 {name=N21 model=pmos_rvt nfin=1 l=20n}
C {pfet.sym} 2200 950 2 1 {name=N22 model=pmos_rvt nfin=1 l=20n}
C {nfet.sym} 2200 1200 0 0 {name=N23 model=nmos_rvt nfin=1 l=20n}
C {nfet.sym} 2200 1450 0 0 {name=N24 model=nmos_rvt nfin=1 l=20n}
C {pfet.sym} 2700 700 2 1 {name=N25 model=pmos_rvt nfin=1 l=20n}
C {pfet.sym} 2700 950 2 1 {name=N26 model=pmos_rvt nfin=1 l=20n}
C {nfet.sym} 2700 1200 0 0 {name=N27 model=nmos_rvt nfin=1 l=20n}
C {nfet.sym} 2700 1450 0 0 {name=N28 model=nmos_rvt nfin=1 l=20n}
C {pfet.sym} 3200 100 2 1 {name=N29 model=pmos_rvt nfin=1 l=20n}
C {nfet.sym} 3200 350 0 0 {name=N30 model=nmos_rvt nfin=1 l=20n}
C {ipin.sym} -400 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 40 0 0 {name=p2 lab=inn}
C {ipin.sym} -400 80 0 0 {name=p3 lab=eval}
C {ipin.sym} -400 120 0 0 {name=p4 lab=sample}
C {ipin.sym} -400 160 0 0 {name=p5 lab=sample_b}
C {opin.sym} -300 200 0 0 {name=p6 lab=q}
C {iopin.sym} -400 240 2 0 {name=p7 lab=vdd}
C {iopin.sym} -400 280 2 0 {name=p8 lab=vss}
