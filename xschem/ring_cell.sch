v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ring_cell.sch   Tail-less pseudo-differential ring stage} 0 -300 0 0 0.4 0.4 {}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=inp}
C {ipin.sym} -300 -160 0 0 {name=p2 lab=inn}
C {opin.sym} -300 -120 0 0 {name=p3 lab=outp}
C {opin.sym} -300 -80 0 0 {name=p4 lab=outn}
C {ipin.sym} -300 -40 0 0 {name=p5 lab=vctrl}
C {ipin.sym} -300 0 0 0 {name=p6 lab=band5}
C {ipin.sym} -300 40 0 0 {name=p7 lab=band4}
C {ipin.sym} -300 80 0 0 {name=p8 lab=band3}
C {ipin.sym} -300 120 0 0 {name=p9 lab=band2}
C {ipin.sym} -300 160 0 0 {name=p10 lab=band1}
C {ipin.sym} -300 200 0 0 {name=p11 lab=band0}
C {iopin.sym} -300 240 0 0 {name=p12 lab=vdd}
C {iopin.sym} -300 280 0 0 {name=p13 lab=vss}
T {Input and cross-coupled pairs} 0 -240 0 0 0.25 0.25 {}
C {nfet.sym} 0 0 0 0 {name=Nin1 model=nmos_rvt nfin=48 l=20n}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=outn}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=inp}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {48 fins for the ring's noise at about 2 mW; minimum length keeps the fastest band above 4.0 GHz at ss with doubled wires} 110 -20 0 0 0.15 0.15 {}
C {nfet.sym} 0 120 0 0 {name=Nin2 model=nmos_rvt nfin=48 l=20n}
C {lab_pin.sym} 20 90 0 0 {name=l5 lab=outp}
C {lab_pin.sym} -20 120 0 0 {name=l6 lab=inn}
C {lab_pin.sym} 20 150 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 120 0 0 {name=l8 lab=vss}
T {matches Nin1} 110 100 0 0 0.15 0.15 {}
C {nfet.sym} 0 240 0 0 {name=Nx1 model=nmos_rvt nfin=32 l=40n}
C {lab_pin.sym} 20 210 0 0 {name=l9 lab=outn}
C {lab_pin.sym} -20 240 0 0 {name=l10 lab=outp}
C {lab_pin.sym} 20 270 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 20 240 0 0 {name=l12 lab=vss}
T {32 fins, 2/3 of the input pair, so the ring leaves a common-mode state; 2x length for flicker noise} 110 220 0 0 0.15 0.15 {}
C {nfet.sym} 0 360 0 0 {name=Nx2 model=nmos_rvt nfin=32 l=40n}
C {lab_pin.sym} 20 330 0 0 {name=l13 lab=outp}
C {lab_pin.sym} -20 360 0 0 {name=l14 lab=outn}
C {lab_pin.sym} 20 390 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 20 360 0 0 {name=l16 lab=vss}
T {matches Nx1} 110 340 0 0 0.15 0.15 {}
T {Loads} 600 -240 0 0 0.25 0.25 {}
C {pfet.sym} 600 0 0 0 {name=Npl1 model=pmos_rvt nfin=24 l=40n}
C {lab_pin.sym} 620 -30 0 0 {name=l17 lab=outn}
C {lab_pin.sym} 580 0 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 620 30 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 620 0 0 0 {name=l20 lab=vdd}
T {24 fins, gate at vss: sets about 2 mW for the four cells at tt; 2x length for flicker noise} 710 -20 0 0 0.15 0.15 {}
C {pfet.sym} 600 120 0 0 {name=Npl2 model=pmos_rvt nfin=24 l=40n}
C {lab_pin.sym} 620 90 0 0 {name=l21 lab=outp}
C {lab_pin.sym} 580 120 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 620 150 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 620 120 0 0 {name=l24 lab=vdd}
T {matches Npl1} 710 100 0 0 0.15 0.15 {}
C {pfet.sym} 600 240 0 0 {name=Npc1 model=pmos_slvt nfin=8 l=60n}
C {lab_pin.sym} 620 210 0 0 {name=l25 lab=outn}
C {lab_pin.sym} 580 240 0 0 {name=l26 lab=vctrl}
C {lab_pin.sym} 620 270 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 620 240 0 0 {name=l28 lab=vdd}
T {vctrl pull-up, slvt and 3x length: gain highest at the low end of the window} 710 220 0 0 0.15 0.15 {}
C {pfet.sym} 600 360 0 0 {name=Npc2 model=pmos_slvt nfin=8 l=60n}
C {lab_pin.sym} 620 330 0 0 {name=l29 lab=outp}
C {lab_pin.sym} 580 360 0 0 {name=l30 lab=vctrl}
C {lab_pin.sym} 620 390 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 620 360 0 0 {name=l32 lab=vdd}
T {matches Npc1} 710 340 0 0 0.15 0.15 {}
C {nfet.sym} 600 480 0 0 {name=Nsn1 model=nmos_rvt nfin=8 l=100n}
C {lab_pin.sym} 620 450 0 0 {name=l33 lab=outn}
C {lab_pin.sym} 580 480 0 0 {name=l34 lab=vctrl}
C {lab_pin.sym} 620 510 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 620 480 0 0 {name=l36 lab=vss}
T {vctrl current steal, 5x length: gain highest at the high end, so the sum stays within 2:1} 710 460 0 0 0.15 0.15 {}
C {nfet.sym} 600 600 0 0 {name=Nsn2 model=nmos_rvt nfin=8 l=100n}
C {lab_pin.sym} 620 570 0 0 {name=l37 lab=outp}
C {lab_pin.sym} 580 600 0 0 {name=l38 lab=vctrl}
C {lab_pin.sym} 620 630 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 620 600 0 0 {name=l40 lab=vss}
T {matches Nsn1} 710 580 0 0 0.15 0.15 {}
C {cap.sym} 600 760 0 0 {name=Cfn value=\{6f*cscale\}}
C {lab_pin.sym} 600 730 0 0 {name=l41 lab=outn}
C {lab_pin.sym} 600 790 0 0 {name=l42 lab=vss}
T {6 fF fixed: with the dts load, the fastest band reaches 4.2 GHz at the fast end at ss with doubled wires} 710 740 0 0 0.15 0.15 {}
C {cap.sym} 600 880 0 0 {name=Cfp value=\{6f*cscale\}}
C {lab_pin.sym} 600 850 0 0 {name=l43 lab=outp}
C {lab_pin.sym} 600 910 0 0 {name=l44 lab=vss}
T {matches Cfn} 710 860 0 0 0.15 0.15 {}
T {Band capacitors, binary weighted, switched in by a low band bit} 1300 -240 0 0 0.25 0.25 {}
C {pfet.sym} 1300 0 0 0 {name=Nswn0 model=pmos_rvt nfin=2 l=20n}
C {lab_pin.sym} 1320 -30 0 0 {name=l45 lab=outn}
C {lab_pin.sym} 1280 0 0 0 {name=l46 lab=band0}
C {lab_pin.sym} 1320 30 0 0 {name=l47 lab=bankn0}
C {lab_pin.sym} 1320 0 0 0 {name=l48 lab=vdd}
T {PMOS, on while its band bit is low, so a higher band code is a faster band. 4 fins a unit keep RC near 6 ps} 1410 -20 0 0 0.15 0.15 {}
C {cap.sym} 1360 120 0 0 {name=Cbn0 value=\{1.3f*cscale\}}
C {lab_pin.sym} 1360 90 0 0 {name=l49 lab=bankn0}
C {lab_pin.sym} 1360 150 0 0 {name=l50 lab=vss}
T {1.3 fF, half the unit: the step at the fast end stays under half the narrowest band span} 1470 100 0 0 0.15 0.15 {}
C {pfet.sym} 1300 240 0 0 {name=Nswn1 model=pmos_rvt nfin=4 l=20n}
C {lab_pin.sym} 1320 210 0 0 {name=l51 lab=outn}
C {lab_pin.sym} 1280 240 0 0 {name=l52 lab=band1}
C {lab_pin.sym} 1320 270 0 0 {name=l53 lab=bankn1}
C {lab_pin.sym} 1320 240 0 0 {name=l54 lab=vdd}
T {4 fins, same RC as bit 0} 1410 220 0 0 0.15 0.15 {}
C {cap.sym} 1360 360 0 0 {name=Cbn1 value=\{2.6f*cscale\}}
C {lab_pin.sym} 1360 330 0 0 {name=l55 lab=bankn1}
C {lab_pin.sym} 1360 390 0 0 {name=l56 lab=vss}
T {2.6 fF unit: 31.5 units bring the slowest band to 2.9 GHz at the middle preset at ff, -40 C, so mode 2 calibrates there} 1470 340 0 0 0.15 0.15 {}
C {pfet.sym} 1300 480 0 0 {name=Nswn2 model=pmos_rvt nfin=8 l=20n}
C {lab_pin.sym} 1320 450 0 0 {name=l57 lab=outn}
C {lab_pin.sym} 1280 480 0 0 {name=l58 lab=band2}
C {lab_pin.sym} 1320 510 0 0 {name=l59 lab=bankn2}
C {lab_pin.sym} 1320 480 0 0 {name=l60 lab=vdd}
T {8 fins, same RC as bit 0} 1410 460 0 0 0.15 0.15 {}
C {cap.sym} 1360 600 0 0 {name=Cbn2 value=\{5.2f*cscale\}}
C {lab_pin.sym} 1360 570 0 0 {name=l61 lab=bankn2}
C {lab_pin.sym} 1360 630 0 0 {name=l62 lab=vss}
T {binary weight 4} 1470 580 0 0 0.15 0.15 {}
C {pfet.sym} 1300 720 0 0 {name=Nswn3 model=pmos_rvt nfin=16 l=20n}
C {lab_pin.sym} 1320 690 0 0 {name=l63 lab=outn}
C {lab_pin.sym} 1280 720 0 0 {name=l64 lab=band3}
C {lab_pin.sym} 1320 750 0 0 {name=l65 lab=bankn3}
C {lab_pin.sym} 1320 720 0 0 {name=l66 lab=vdd}
T {16 fins, same RC as bit 0} 1410 700 0 0 0.15 0.15 {}
C {cap.sym} 1360 840 0 0 {name=Cbn3 value=\{10.4f*cscale\}}
C {lab_pin.sym} 1360 810 0 0 {name=l67 lab=bankn3}
C {lab_pin.sym} 1360 870 0 0 {name=l68 lab=vss}
T {binary weight 8} 1470 820 0 0 0.15 0.15 {}
C {pfet.sym} 1300 960 0 0 {name=Nswn4 model=pmos_rvt nfin=32 l=20n}
C {lab_pin.sym} 1320 930 0 0 {name=l69 lab=outn}
C {lab_pin.sym} 1280 960 0 0 {name=l70 lab=band4}
C {lab_pin.sym} 1320 990 0 0 {name=l71 lab=bankn4}
C {lab_pin.sym} 1320 960 0 0 {name=l72 lab=vdd}
T {32 fins, same RC as bit 0} 1410 940 0 0 0.15 0.15 {}
C {cap.sym} 1360 1080 0 0 {name=Cbn4 value=\{20.8f*cscale\}}
C {lab_pin.sym} 1360 1050 0 0 {name=l73 lab=bankn4}
C {lab_pin.sym} 1360 1110 0 0 {name=l74 lab=vss}
T {binary weight 16} 1470 1060 0 0 0.15 0.15 {}
C {pfet.sym} 1300 1200 0 0 {name=Nswn5 model=pmos_rvt nfin=64 l=20n}
C {lab_pin.sym} 1320 1170 0 0 {name=l75 lab=outn}
C {lab_pin.sym} 1280 1200 0 0 {name=l76 lab=band5}
C {lab_pin.sym} 1320 1230 0 0 {name=l77 lab=bankn5}
C {lab_pin.sym} 1320 1200 0 0 {name=l78 lab=vdd}
T {64 fins, same RC as bit 0} 1410 1180 0 0 0.15 0.15 {}
C {cap.sym} 1360 1320 0 0 {name=Cbn5 value=\{41.6f*cscale\}}
C {lab_pin.sym} 1360 1290 0 0 {name=l79 lab=bankn5}
C {lab_pin.sym} 1360 1350 0 0 {name=l80 lab=vss}
T {binary weight 32} 1470 1300 0 0 0.15 0.15 {}
C {pfet.sym} 2000 0 0 0 {name=Nswp0 model=pmos_rvt nfin=2 l=20n}
C {lab_pin.sym} 2020 -30 0 0 {name=l81 lab=outp}
C {lab_pin.sym} 1980 0 0 0 {name=l82 lab=band0}
C {lab_pin.sym} 2020 30 0 0 {name=l83 lab=bankp0}
C {lab_pin.sym} 2020 0 0 0 {name=l84 lab=vdd}
T {PMOS, on while its band bit is low, so a higher band code is a faster band. 4 fins a unit keep RC near 6 ps} 2110 -20 0 0 0.15 0.15 {}
C {cap.sym} 2060 120 0 0 {name=Cbp0 value=\{1.3f*cscale\}}
C {lab_pin.sym} 2060 90 0 0 {name=l85 lab=bankp0}
C {lab_pin.sym} 2060 150 0 0 {name=l86 lab=vss}
T {1.3 fF, half the unit: the step at the fast end stays under half the narrowest band span} 2170 100 0 0 0.15 0.15 {}
C {pfet.sym} 2000 240 0 0 {name=Nswp1 model=pmos_rvt nfin=4 l=20n}
C {lab_pin.sym} 2020 210 0 0 {name=l87 lab=outp}
C {lab_pin.sym} 1980 240 0 0 {name=l88 lab=band1}
C {lab_pin.sym} 2020 270 0 0 {name=l89 lab=bankp1}
C {lab_pin.sym} 2020 240 0 0 {name=l90 lab=vdd}
T {4 fins, same RC as bit 0} 2110 220 0 0 0.15 0.15 {}
C {cap.sym} 2060 360 0 0 {name=Cbp1 value=\{2.6f*cscale\}}
C {lab_pin.sym} 2060 330 0 0 {name=l91 lab=bankp1}
C {lab_pin.sym} 2060 390 0 0 {name=l92 lab=vss}
T {2.6 fF unit: 31.5 units bring the slowest band to 2.9 GHz at the middle preset at ff, -40 C, so mode 2 calibrates there} 2170 340 0 0 0.15 0.15 {}
C {pfet.sym} 2000 480 0 0 {name=Nswp2 model=pmos_rvt nfin=8 l=20n}
C {lab_pin.sym} 2020 450 0 0 {name=l93 lab=outp}
C {lab_pin.sym} 1980 480 0 0 {name=l94 lab=band2}
C {lab_pin.sym} 2020 510 0 0 {name=l95 lab=bankp2}
C {lab_pin.sym} 2020 480 0 0 {name=l96 lab=vdd}
T {8 fins, same RC as bit 0} 2110 460 0 0 0.15 0.15 {}
C {cap.sym} 2060 600 0 0 {name=Cbp2 value=\{5.2f*cscale\}}
C {lab_pin.sym} 2060 570 0 0 {name=l97 lab=bankp2}
C {lab_pin.sym} 2060 630 0 0 {name=l98 lab=vss}
T {binary weight 4} 2170 580 0 0 0.15 0.15 {}
C {pfet.sym} 2000 720 0 0 {name=Nswp3 model=pmos_rvt nfin=16 l=20n}
C {lab_pin.sym} 2020 690 0 0 {name=l99 lab=outp}
C {lab_pin.sym} 1980 720 0 0 {name=l100 lab=band3}
C {lab_pin.sym} 2020 750 0 0 {name=l101 lab=bankp3}
C {lab_pin.sym} 2020 720 0 0 {name=l102 lab=vdd}
T {16 fins, same RC as bit 0} 2110 700 0 0 0.15 0.15 {}
C {cap.sym} 2060 840 0 0 {name=Cbp3 value=\{10.4f*cscale\}}
C {lab_pin.sym} 2060 810 0 0 {name=l103 lab=bankp3}
C {lab_pin.sym} 2060 870 0 0 {name=l104 lab=vss}
T {binary weight 8} 2170 820 0 0 0.15 0.15 {}
C {pfet.sym} 2000 960 0 0 {name=Nswp4 model=pmos_rvt nfin=32 l=20n}
C {lab_pin.sym} 2020 930 0 0 {name=l105 lab=outp}
C {lab_pin.sym} 1980 960 0 0 {name=l106 lab=band4}
C {lab_pin.sym} 2020 990 0 0 {name=l107 lab=bankp4}
C {lab_pin.sym} 2020 960 0 0 {name=l108 lab=vdd}
T {32 fins, same RC as bit 0} 2110 940 0 0 0.15 0.15 {}
C {cap.sym} 2060 1080 0 0 {name=Cbp4 value=\{20.8f*cscale\}}
C {lab_pin.sym} 2060 1050 0 0 {name=l109 lab=bankp4}
C {lab_pin.sym} 2060 1110 0 0 {name=l110 lab=vss}
T {binary weight 16} 2170 1060 0 0 0.15 0.15 {}
C {pfet.sym} 2000 1200 0 0 {name=Nswp5 model=pmos_rvt nfin=64 l=20n}
C {lab_pin.sym} 2020 1170 0 0 {name=l111 lab=outp}
C {lab_pin.sym} 1980 1200 0 0 {name=l112 lab=band5}
C {lab_pin.sym} 2020 1230 0 0 {name=l113 lab=bankp5}
C {lab_pin.sym} 2020 1200 0 0 {name=l114 lab=vdd}
T {64 fins, same RC as bit 0} 2110 1180 0 0 0.15 0.15 {}
C {cap.sym} 2060 1320 0 0 {name=Cbp5 value=\{41.6f*cscale\}}
C {lab_pin.sym} 2060 1290 0 0 {name=l115 lab=bankp5}
C {lab_pin.sym} 2060 1350 0 0 {name=l116 lab=vss}
T {binary weight 32} 2170 1300 0 0 0.15 0.15 {}
