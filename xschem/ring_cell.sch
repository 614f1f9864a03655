v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 200 300 200 470 {lab=outn}
N 200 530 200 580 {lab=vss}
N 200 800 200 970 {lab=outp}
N 200 1030 200 1080 {lab=vss}
N 860 350 860 300 {lab=outn}
N 860 410 860 430 {lab=bankn0}
N 860 430 860 470 {lab=bankn0}
N 860 530 860 580 {lab=vss}
N 1500 350 1500 300 {lab=outn}
N 1500 410 1500 430 {lab=bankn1}
N 1500 430 1500 470 {lab=bankn1}
N 1500 530 1500 580 {lab=vss}
N 2140 350 2140 300 {lab=outn}
N 2140 410 2140 430 {lab=bankn2}
N 2140 430 2140 470 {lab=bankn2}
N 2140 530 2140 580 {lab=vss}
N 2780 350 2780 300 {lab=outn}
N 2780 410 2780 430 {lab=bankn3}
N 2780 430 2780 470 {lab=bankn3}
N 2780 530 2780 580 {lab=vss}
N 3420 350 3420 300 {lab=outn}
N 3420 410 3420 430 {lab=bankn4}
N 3420 430 3420 470 {lab=bankn4}
N 3420 530 3420 580 {lab=vss}
N 4060 350 4060 300 {lab=outn}
N 4060 410 4060 430 {lab=bankn5}
N 4060 430 4060 470 {lab=bankn5}
N 4060 530 4060 580 {lab=vss}
N 860 850 860 800 {lab=outp}
N 860 910 860 930 {lab=bankp0}
N 860 930 860 970 {lab=bankp0}
N 860 1030 860 1080 {lab=vss}
N 1500 850 1500 800 {lab=outp}
N 1500 910 1500 930 {lab=bankp1}
N 1500 930 1500 970 {lab=bankp1}
N 1500 1030 1500 1080 {lab=vss}
N 2140 850 2140 800 {lab=outp}
N 2140 910 2140 930 {lab=bankp2}
N 2140 930 2140 970 {lab=bankp2}
N 2140 1030 2140 1080 {lab=vss}
N 2780 850 2780 800 {lab=outp}
N 2780 910 2780 930 {lab=bankp3}
N 2780 930 2780 970 {lab=bankp3}
N 2780 1030 2780 1080 {lab=vss}
N 3420 850 3420 800 {lab=outp}
N 3420 910 3420 930 {lab=bankp4}
N 3420 930 3420 970 {lab=bankp4}
N 3420 1030 3420 1080 {lab=vss}
N 4060 850 4060 800 {lab=outp}
N 4060 910 4060 930 {lab=bankp5}
N 4060 930 4060 970 {lab=bankp5}
N 4060 1030 4060 1080 {lab=vss}
N 100 300 200 300 {lab=outn}
N 200 300 860 300 {lab=outn}
N 860 300 1500 300 {lab=outn}
N 1500 300 2140 300 {lab=outn}
N 2140 300 2780 300 {lab=outn}
N 2780 300 3420 300 {lab=outn}
N 3420 300 4060 300 {lab=outn}
N 4060 300 4800 300 {lab=outn}
N -200 580 200 580 {lab=vss}
N 200 580 860 580 {lab=vss}
N 860 580 1500 580 {lab=vss}
N 1500 580 2140 580 {lab=vss}
N 2140 580 2780 580 {lab=vss}
N 2780 580 3420 580 {lab=vss}
N 3420 580 4060 580 {lab=vss}
N 100 800 200 800 {lab=outp}
N 200 800 860 800 {lab=outp}
N 860 800 1500 800 {lab=outp}
N 1500 800 2140 800 {lab=outp}
N 2140 800 2780 800 {lab=outp}
N 2780 800 3420 800 {lab=outp}
N 3420 800 4060 800 {lab=outp}
N 4060 800 4800 800 {lab=outp}
N -200 1080 200 1080 {lab=vss}
N 200 1080 860 1080 {lab=vss}
N 860 1080 1500 1080 {lab=vss}
N 1500 1080 2140 1080 {lab=vss}
N 2140 1080 2780 1080 {lab=vss}
N 2780 1080 3420 1080 {lab=vss}
N 3420 1080 4060 1080 {lab=vss}
N -300 -300 20 -300 {lab=vdd}
N 20 -300 620 -300 {lab=vdd}
N 620 -300 2180 -300 {lab=vdd}
N 2180 -300 2780 -300 {lab=vdd}
N 20 -230 20 -300 {lab=vdd}
N 620 -230 620 -300 {lab=vdd}
N 2180 -230 2180 -300 {lab=vdd}
N 2780 -230 2780 -300 {lab=vdd}
N -200 100 20 100 {lab=vss}
N 20 100 620 100 {lab=vss}
N 620 100 1380 100 {lab=vss}
N 1380 100 1620 100 {lab=vss}
N 1620 100 2180 100 {lab=vss}
N 2180 100 2780 100 {lab=vss}
N -200 100 -200 580 {lab=vss}
N -200 580 -200 1080 {lab=vss}
N -200 1080 -300 1080 {lab=vss}
N 20 30 20 100 {lab=vss}
N 620 30 620 100 {lab=vss}
N 1380 30 1380 100 {lab=vss}
N 1620 30 1620 100 {lab=vss}
N 2180 30 2180 100 {lab=vss}
N 2780 30 2780 100 {lab=vss}
N 20 -170 20 -100 {lab=outn}
N 20 -100 20 -30 {lab=outn}
N 620 -170 620 -100 {lab=outn}
N 620 -100 620 -30 {lab=outn}
N 20 -100 300 -100 {lab=outn}
N 300 -100 620 -100 {lab=outn}
N 620 -100 1380 -100 {lab=outn}
N 1380 -100 1380 -30 {lab=outn}
N 2180 -170 2180 -100 {lab=outp}
N 2180 -100 2180 -30 {lab=outp}
N 2780 -170 2780 -100 {lab=outp}
N 2780 -100 2780 -30 {lab=outp}
N 2780 -100 2500 -100 {lab=outp}
N 2500 -100 2180 -100 {lab=outp}
N 2180 -100 1620 -100 {lab=outp}
N 1620 -100 1620 -30 {lab=outp}
N 1420 0 1620 -100 {lab=outp}
N 1580 0 1380 -100 {lab=outn}
N -300 -60 -100 -60 {lab=vctrl}
N -100 -60 -100 -100 {lab=vctrl}
N -100 -100 -40 -100 {lab=vctrl}
N -20 -200 -40 -200 {lab=vctrl}
N -40 -200 -40 -100 {lab=vctrl}
N -40 -100 -40 0 {lab=vctrl}
N -40 0 -20 0 {lab=vctrl}
T {ring_cell.sch   Tail-less pseudo-differential ring stage} 0 -440 0 0 0.4 0.4 {}
C {ipin.sym} -300 -160 0 0 {name=p1 lab=inp}
C {ipin.sym} -300 -120 0 0 {name=p2 lab=inn}
C {opin.sym} 4800 800 0 0 {name=p3 lab=outp}
C {opin.sym} 4800 300 0 0 {name=p4 lab=outn}
C {ipin.sym} -300 -60 0 0 {name=p5 lab=vctrl}
C {ipin.sym} -300 300 0 0 {name=p6 lab=band5}
C {ipin.sym} -300 340 0 0 {name=p7 lab=band4}
C {ipin.sym} -300 380 0 0 {name=p8 lab=band3}
C {ipin.sym} -300 420 0 0 {name=p9 lab=band2}
C {ipin.sym} -300 460 0 0 {name=p10 lab=band1}
C {ipin.sym} -300 500 0 0 {name=p11 lab=band0}
C {iopin.sym} -300 -300 0 0 {name=p12 lab=vdd}
C {iopin.sym} -300 1080 0 0 {name=p13 lab=vss}
T {Input and cross-coupled pairs} 1240 -380 0 0 0.25 0.25 {}
C {nfet.sym} 600 0 0 0 {name=Nin1 model=nmos_rvt nfin=48 l=20n}
T {48 fins for the ring's noise at about 2 mW; minimum length keeps the fastest band above 4.0 GHz at ss with doubled wires} 730 40 0 0 0.15 0.15 {}
C {nfet.sym} 2200 0 0 1 {name=Nin2 model=nmos_rvt nfin=48 l=20n}
T {matches Nin1} 2330 40 0 0 0.15 0.15 {}
C {nfet.sym} 1400 0 0 1 {name=Nx1 model=nmos_rvt nfin=32 l=40n}
T {32 fins, 2/3 of the input pair, so the ring leaves a common-mode state; 2x length for flicker noise} 1100 130 0 0 0.15 0.15 {}
C {nfet.sym} 1600 0 0 0 {name=Nx2 model=nmos_rvt nfin=32 l=40n}
T {matches Nx1} 1100 160 0 0 0.15 0.15 {}
T {Loads} -60 -380 0 0 0.25 0.25 {}
C {pfet.sym} 600 -200 2 1 {name=Npl1 model=pmos_rvt nfin=24 l=40n}
T {24 fins, gate at vss: sets about 2 mW for the four cells at tt; 2x length for flicker noise} 730 -220 0 0 0.15 0.15 {}
C {pfet.sym} 2200 -200 2 0 {name=Npl2 model=pmos_rvt nfin=24 l=40n}
T {matches Npl1} 2330 -220 0 0 0.15 0.15 {}
C {pfet.sym} 0 -200 2 1 {name=Npc1 model=pmos_slvt nfin=8 l=60n}
T {vctrl pull-up, slvt and 3x length: gain highest at the low end of the window} 130 -220 0 0 0.15 0.15 {}
C {pfet.sym} 2800 -200 2 0 {name=Npc2 model=pmos_slvt nfin=8 l=60n}
T {matches Npc1} 2930 -220 0 0 0.15 0.15 {}
C {nfet.sym} 0 0 0 0 {name=Nsn1 model=nmos_rvt nfin=8 l=100n}
T {vctrl current steal, 5x length: gain highest at the high end, so the sum stays within 2:1} 130 40 0 0 0.15 0.15 {}
C {nfet.sym} 2800 0 0 1 {name=Nsn2 model=nmos_rvt nfin=8 l=100n}
T {matches Nsn1} 2930 40 0 0 0.15 0.15 {}
T {Band capacitors, binary weighted, switched in by a low band bit} 140 220 0 0 0.25 0.25 {}
C {cap.sym} 200 500 0 0 {name=Cfn value=\{6f*cscale\}}
T {6 fF fixed: with the dts load, the fastest band reaches 4.2 GHz at the fast end at ss with doubled wires} 310 490 0 0 0.15 0.15 {}
C {cap.sym} 200 1000 0 0 {name=Cfp value=\{6f*cscale\}}
T {matches Cfn} 310 990 0 0 0.15 0.15 {}
C {pfet.sym} 840 380 0 0 {name=Nswn0 model=pmos_rvt nfin=2 l=20n}
C {lab_pin.sym} 820 380 0 0 {name=l1 lab=band0}
C {lab_pin.sym} 860 380 0 1 {name=l2 lab=vdd}
T {PMOS, on while its band bit is low, so a higher band code is a faster band. 4 fins a unit keep RC near 6 ps} 970 360 0 0 0.15 0.15 {}
C {cap.sym} 860 500 0 0 {name=Cbn0 value=\{1.3f*cscale\}}
T {1.3 fF, half the unit: the step at the fast end stays under half the narrowest band span} 970 490 0 0 0.15 0.15 {}
C {lab_pin.sym} 860 430 0 1 {name=l3 lab=bankn0}
C {pfet.sym} 1480 380 0 0 {name=Nswn1 model=pmos_rvt nfin=4 l=20n}
C {lab_pin.sym} 1460 380 0 0 {name=l4 lab=band1}
C {lab_pin.sym} 1500 380 0 1 {name=l5 lab=vdd}
T {4 fins, same RC as bit 0} 1610 360 0 0 0.15 0.15 {}
C {cap.sym} 1500 500 0 0 {name=Cbn1 value=\{2.6f*cscale\}}
T {2.6 fF unit: 31.5 units bring the slowest band to 2.9 GHz at the middle preset at ff, -40 C, so mode 2 calibrates there} 1610 490 0 0 0.15 0.15 {}
C {lab_pin.sym} 1500 430 0 1 {name=l6 lab=bankn1}
C {pfet.sym} 2120 380 0 0 {name=Nswn2 model=pmos_rvt nfin=8 l=20n}
C {lab_pin.sym} 2100 380 0 0 {name=l7 lab=band2}
C {lab_pin.sym} 2140 380 0 1 {name=l8 lab=vdd}
T {8 fins, same RC as bit 0} 2250 360 0 0 0.15 0.15 {}
C {cap.sym} 2140 500 0 0 {name=Cbn2 value=\{5.2f*cscale\}}
T {binary weight 4} 2250 490 0 0 0.15 0.15 {}
C {lab_pin.sym} 2140 430 0 1 {name=l9 lab=bankn2}
C {pfet.sym} 2760 380 0 0 {name=Nswn3 model=pmos_rvt nfin=16 l=20n}
C {lab_pin.sym} 2740 380 0 0 {name=l10 lab=band3}
C {lab_pin.sym} 2780 380 0 1 {name=l11 lab=vdd}
T {16 fins, same RC as bit 0} 2890 360 0 0 0.15 0.15 {}
C {cap.sym} 2780 500 0 0 {name=Cbn3 value=\{10.4f*cscale\}}
T {binary weight 8} 2890 490 0 0 0.15 0.15 {}
C {lab_pin.sym} 2780 430 0 1 {name=l12 lab=bankn3}
C {pfet.sym} 3400 380 0 0 {name=Nswn4 model=pmos_rvt nfin=32 l=20n}
C {lab_pin.sym} 3380 380 0 0 {name=l13 lab=band4}
C {lab_pin.sym} 3420 380 0 1 {name=l14 lab=vdd}
T {32 fins, same RC as bit 0} 3530 360 0 0 0.15 0.15 {}
C {cap.sym} 3420 500 0 0 {name=Cbn4 value=\{20.8f*cscale\}}
T {binary weight 16} 3530 490 0 0 0.15 0.15 {}
C {lab_pin.sym} 3420 430 0 1 {name=l15 lab=bankn4}
C {pfet.sym} 4040 380 0 0 {name=Nswn5 model=pmos_rvt nfin=64 l=20n}
C {lab_pin.sym} 4020 380 0 0 {name=l16 lab=band5}
C {lab_pin.sym} 4060 380 0 1 {name=l17 lab=vdd}
T {64 fins, same RC as bit 0} 4170 360 0 0 0.15 0.15 {}
C {cap.sym} 4060 500 0 0 {name=Cbn5 value=\{41.6f*cscale\}}
T {binary weight 32} 4170 490 0 0 0.15 0.15 {}
C {lab_pin.sym} 4060 430 0 1 {name=l18 lab=bankn5}
C {pfet.sym} 840 880 0 0 {name=Nswp0 model=pmos_rvt nfin=2 l=20n}
C {lab_pin.sym} 820 880 0 0 {name=l19 lab=band0}
C {lab_pin.sym} 860 880 0 1 {name=l20 lab=vdd}
T {PMOS, on while its band bit is low, so a higher band code is a faster band. 4 fins a unit keep RC near 6 ps} 970 860 0 0 0.15 0.15 {}
C {cap.sym} 860 1000 0 0 {name=Cbp0 value=\{1.3f*cscale\}}
T {1.3 fF, half the unit: the step at the fast end stays under half the narrowest band span} 970 990 0 0 0.15 0.15 {}
C {lab_pin.sym} 860 930 0 1 {name=l21 lab=bankp0}
C {pfet.sym} 1480 880 0 0 {name=Nswp1 model=pmos_rvt nfin=4 l=20n}
C {lab_pin.sym} 1460 880 0 0 {name=l22 lab=band1}
C {lab_pin.sym} 1500 880 0 1 {name=l23 lab=vdd}
T {4 fins, same RC as bit 0} 1610 860 0 0 0.15 0.15 {}
C {cap.sym} 1500 1000 0 0 {name=Cbp1 value=\{2.6f*cscale\}}
T {2.6 fF unit: 31.5 units bring the slowest band to 2.9 GHz at the middle preset at ff, -40 C, so mode 2 calibrates there} 1610 990 0 0 0.15 0.15 {}
C {lab_pin.sym} 1500 930 0 1 {name=l24 lab=bankp1}
C {pfet.sym} 2120 880 0 0 {name=Nswp2 model=pmos_rvt nfin=8 l=20n}
C {lab_pin.sym} 2100 880 0 0 {name=l25 lab=band2}
C {lab_pin.sym} 2140 880 0 1 {name=l26 lab=vdd}
T {8 fins, same RC as bit 0} 2250 860 0 0 0.15 0.15 {}
C {cap.sym} 2140 1000 0 0 {name=Cbp2 value=\{5.2f*cscale\}}
T {binary weight 4} 2250 990 0 0 0.15 0.15 {}
C {lab_pin.sym} 2140 930 0 1 {name=l27 lab=bankp2}
C {pfet.sym} 2760 880 0 0 {name=Nswp3 model=pmos_rvt nfin=16 l=20n}
C {lab_pin.sym} 2740 880 0 0 {name=l28 lab=band3}
C {lab_pin.sym} 2780 880 0 1 {name=l29 lab=vdd}
T {16 fins, same RC as bit 0} 2890 860 0 0 0.15 0.15 {}
C {cap.sym} 2780 1000 0 0 {name=Cbp3 value=\{10.4f*cscale\}}
T {binary weight 8} 2890 990 0 0 0.15 0.15 {}
C {lab_pin.sym} 2780 930 0 1 {name=l30 lab=bankp3}
C {pfet.sym} 3400 880 0 0 {name=Nswp4 model=pmos_rvt nfin=32 l=20n}
C {lab_pin.sym} 3380 880 0 0 {name=l31 lab=band4}
C {lab_pin.sym} 3420 880 0 1 {name=l32 lab=vdd}
T {32 fins, same RC as bit 0} 3530 860 0 0 0.15 0.15 {}
C {cap.sym} 3420 1000 0 0 {name=Cbp4 value=\{20.8f*cscale\}}
T {binary weight 16} 3530 990 0 0 0.15 0.15 {}
C {lab_pin.sym} 3420 930 0 1 {name=l33 lab=bankp4}
C {pfet.sym} 4040 880 0 0 {name=Nswp5 model=pmos_rvt nfin=64 l=20n}
C {lab_pin.sym} 4020 880 0 0 {name=l34 lab=band5}
C {lab_pin.sym} 4060 880 0 1 {name=l35 lab=vdd}
T {64 fins, same RC as bit 0} 4170 860 0 0 0.15 0.15 {}
C {cap.sym} 4060 1000 0 0 {name=Cbp5 value=\{41.6f*cscale\}}
T {binary weight 32} 4170 990 0 0 0.15 0.15 {}
C {lab_pin.sym} 4060 930 0 1 {name=l36 lab=bankp5}
C {lab_pin.sym} 100 300 0 0 {name=l37 lab=outn}
C {lab_pin.sym} 100 800 0 0 {name=l38 lab=outp}
C {lab_pin.sym} 20 -200 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 620 -200 0 1 {name=l40 lab=vdd}
C {lab_pin.sym} 2180 -200 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 2780 -200 0 0 {name=l42 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 620 0 0 1 {name=l44 lab=vss}
C {lab_pin.sym} 1620 0 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 1380 0 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 2180 0 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 2780 0 0 0 {name=l48 lab=vss}
C {lab_wire.sym} 300 -100 0 0 {name=l49 lab=outn}
C {lab_wire.sym} 2500 -100 0 0 {name=l50 lab=outp}
C {lab_pin.sym} 580 -200 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 580 0 0 0 {name=l52 lab=inp}
C {lab_pin.sym} 2220 -200 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 2220 0 0 1 {name=l54 lab=inn}
C {lab_pin.sym} 2820 -200 0 1 {name=l55 lab=vctrl}
C {lab_pin.sym} 2820 0 0 1 {name=l56 lab=vctrl}
