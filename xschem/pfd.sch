v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pfd.sch   Tri-state phase-frequency detector} 0 -260 0 0 0.4 0.4 {}
T {ref flop, master latch} 100 -60 0 0 0.25 0.25 {}
T {sets the master while the clock is low} 360 35 0 0 0.15 0.15 {}
T {series reset device} 360 135 0 0 0.15 0.15 {}
T {series pair with NU2} 360 235 0 0 0.15 0.15 {}
T {feedback leg of the master} 360 335 0 0 0.15 0.15 {}
T {keeps the master high} 800 35 0 0 0.15 0.15 {}
T {reset pulls the master low} 800 235 0 0 0.15 0.15 {}
T {feedback inverter, light load} 1240 135 0 0 0.15 0.15 {}
T {feedback inverter, light load} 1240 235 0 0 0.15 0.15 {}
T {ref flop, slave latch} 1500 -60 0 0 0.25 0.25 {}
T {restores x while the clock is low} 1760 35 0 0 0.15 0.15 {}
T {series with the restore pair} 1760 135 0 0 0.15 0.15 {}
T {edge path: clock and master} 1760 235 0 0 0.15 0.15 {}
T {edge path: clock and master} 1760 335 0 0 0.15 0.15 {}
T {restores x after reset} 2200 35 0 0 0.15 0.15 {}
T {holds the set state} 2200 235 0 0 0.15 0.15 {}
T {ref flop, output NOR} 2460 -60 0 0 0.25 0.25 {}
T {3 fins: two-high PMOS stack} 2720 35 0 0 0.15 0.15 {}
T {3 fins: two-high PMOS stack} 2720 135 0 0 0.15 0.15 {}
T {NOR of reset and x} 2720 235 0 0 0.15 0.15 {}
T {reset clears the output} 3160 235 0 0 0.15 0.15 {}
T {ref output pair} 3420 -60 0 0 0.25 0.25 {}
T {first inverter of the true path} 3680 135 0 0 0.15 0.15 {}
T {first inverter of the true path} 3680 235 0 0 0.15 0.15 {}
T {drives the pump switch and its dummy} 4120 135 0 0 0.15 0.15 {}
T {drives the pump switch and its dummy} 4120 235 0 0 0.15 0.15 {}
T {pass gate matches the inverter delay} 4560 135 0 0 0.15 0.15 {}
T {pass gate matches the inverter delay} 4560 235 0 0 0.15 0.15 {}
T {drives the idle-branch switch} 5000 135 0 0 0.15 0.15 {}
T {drives the idle-branch switch} 5000 235 0 0 0.15 0.15 {}
T {fb flop, master latch} 100 640 0 0 0.25 0.25 {}
T {sets the master while the clock is low} 360 735 0 0 0.15 0.15 {}
T {series reset device} 360 835 0 0 0.15 0.15 {}
T {series pair with ND2} 360 935 0 0 0.15 0.15 {}
T {feedback leg of the master} 360 1035 0 0 0.15 0.15 {}
T {keeps the master high} 800 735 0 0 0.15 0.15 {}
T {reset pulls the master low} 800 935 0 0 0.15 0.15 {}
T {feedback inverter, light load} 1240 835 0 0 0.15 0.15 {}
T {feedback inverter, light load} 1240 935 0 0 0.15 0.15 {}
T {fb flop, slave latch} 1500 640 0 0 0.25 0.25 {}
T {restores x while the clock is low} 1760 735 0 0 0.15 0.15 {}
T {series with the restore pair} 1760 835 0 0 0.15 0.15 {}
T {edge path: clock and master} 1760 935 0 0 0.15 0.15 {}
T {edge path: clock and master} 1760 1035 0 0 0.15 0.15 {}
T {restores x after reset} 2200 735 0 0 0.15 0.15 {}
T {holds the set state} 2200 935 0 0 0.15 0.15 {}
T {fb flop, output NOR} 2460 640 0 0 0.25 0.25 {}
T {3 fins: two-high PMOS stack} 2720 735 0 0 0.15 0.15 {}
T {3 fins: two-high PMOS stack} 2720 835 0 0 0.15 0.15 {}
T {NOR of reset and x} 2720 935 0 0 0.15 0.15 {}
T {reset clears the output} 3160 935 0 0 0.15 0.15 {}
T {fb output pair} 3420 640 0 0 0.25 0.25 {}
T {first inverter of the true path} 3680 835 0 0 0.15 0.15 {}
T {first inverter of the true path} 3680 935 0 0 0.15 0.15 {}
T {drives the pump switch and its dummy} 4120 835 0 0 0.15 0.15 {}
T {drives the pump switch and its dummy} 4120 935 0 0 0.15 0.15 {}
T {pass gate matches the inverter delay} 4560 835 0 0 0.15 0.15 {}
T {pass gate matches the inverter delay} 4560 935 0 0 0.15 0.15 {}
T {drives the idle-branch switch} 5000 835 0 0 0.15 0.15 {}
T {drives the idle-branch switch} 5000 935 0 0 0.15 0.15 {}
T {reset NAND} 100 1340 0 0 0.25 0.25 {}
T {NAND of both outputs} 360 1535 0 0 0.15 0.15 {}
T {NAND of both outputs} 360 1635 0 0 0.15 0.15 {}
T {NAND of both outputs} 360 1735 0 0 0.15 0.15 {}
T {NAND of both outputs} 800 1535 0 0 0.15 0.15 {}
T {reset delay and driver} 980 1340 0 0 0.25 0.25 {}
T {delay stage: l=40n sets the dead-zone margin} 1240 1535 0 0 0.15 0.15 {}
T {delay stage: l=40n sets the dead-zone margin} 1240 1635 0 0 0.15 0.15 {}
T {delay stage: l=40n sets the dead-zone margin} 1680 1535 0 0 0.15 0.15 {}
T {delay stage: l=40n sets the dead-zone margin} 1680 1635 0 0 0.15 0.15 {}
T {drives four reset gates} 2120 1535 0 0 0.15 0.15 {}
T {drives four reset gates} 2120 1635 0 0 0.15 0.15 {}
C {lab_pin.sym} 260 40 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 260 140 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 260 240 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 260 340 0 1 {name=l4 lab=vss}
C {lab_wire.sym} 260 80 0 0 {name=l5 lab=p1_up}
C {lab_wire.sym} 260 280 0 0 {name=l6 lab=s1_up}
C {lab_wire.sym} 260 180 0 0 {name=l7 lab=m_up}
C {lab_pin.sym} 220 140 0 0 {name=l8 lab=rst}
C {lab_pin.sym} 220 340 0 0 {name=l9 lab=mb_up}
C {lab_pin.sym} 700 40 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 660 40 0 0 {name=l11 lab=mb_up}
C {lab_pin.sym} 700 240 0 1 {name=l12 lab=vss}
C {lab_pin.sym} 660 240 0 0 {name=l13 lab=rst}
C {lab_pin.sym} 1140 140 0 1 {name=l14 lab=vdd}
C {lab_pin.sym} 1140 240 0 1 {name=l15 lab=vss}
C {lab_wire.sym} 1240 190 0 0 {name=l16 lab=mb_up}
C {lab_pin.sym} 1660 40 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 1660 140 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 1660 240 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 1660 340 0 1 {name=l20 lab=vss}
C {lab_wire.sym} 1660 80 0 0 {name=l21 lab=p2_up}
C {lab_wire.sym} 1660 280 0 0 {name=l22 lab=s2_up}
C {lab_pin.sym} 1620 140 0 0 {name=l23 lab=q_up}
C {lab_pin.sym} 1620 340 0 0 {name=l24 lab=m_up}
C {lab_pin.sym} 1540 140 0 0 {name=l25 lab=ref}
C {lab_pin.sym} 2100 40 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 2060 40 0 0 {name=l27 lab=m_up}
C {lab_pin.sym} 2100 240 0 1 {name=l28 lab=vss}
C {lab_pin.sym} 2060 240 0 0 {name=l29 lab=q_up}
C {lab_wire.sym} 1660 180 0 0 {name=l30 lab=x_up}
C {lab_pin.sym} 2620 40 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 2620 140 0 1 {name=l32 lab=vdd}
C {lab_pin.sym} 2620 240 0 1 {name=l33 lab=vss}
C {lab_wire.sym} 2620 80 0 0 {name=l34 lab=p3_up}
C {lab_pin.sym} 2580 40 0 0 {name=l35 lab=rst}
C {lab_pin.sym} 3060 240 0 1 {name=l36 lab=vss}
C {lab_pin.sym} 3020 240 0 0 {name=l37 lab=rst}
C {lab_wire.sym} 2620 180 0 0 {name=l38 lab=q_up}
C {lab_pin.sym} 3580 140 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 3580 240 0 1 {name=l40 lab=vss}
C {lab_pin.sym} 4020 140 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 4020 240 0 1 {name=l42 lab=vss}
C {lab_wire.sym} 3640 190 0 0 {name=l43 lab=qb_up}
C {lab_pin.sym} 4460 140 0 1 {name=l44 lab=vdd}
C {lab_pin.sym} 4460 240 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 4420 140 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 4420 240 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 4900 140 0 1 {name=l48 lab=vdd}
C {lab_pin.sym} 4900 240 0 1 {name=l49 lab=vss}
C {lab_wire.sym} 4500 190 0 0 {name=l50 lab=a_up}
C {lab_pin.sym} 0 700 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 0 1120 0 0 {name=l52 lab=vss}
C {lab_pin.sym} 260 740 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 260 840 0 1 {name=l54 lab=vdd}
C {lab_pin.sym} 260 940 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 260 1040 0 1 {name=l56 lab=vss}
C {lab_wire.sym} 260 780 0 0 {name=l57 lab=p1_dn}
C {lab_wire.sym} 260 980 0 0 {name=l58 lab=s1_dn}
C {lab_wire.sym} 260 880 0 0 {name=l59 lab=m_dn}
C {lab_pin.sym} 220 840 0 0 {name=l60 lab=rst}
C {lab_pin.sym} 220 1040 0 0 {name=l61 lab=mb_dn}
C {lab_pin.sym} 700 740 0 1 {name=l62 lab=vdd}
C {lab_pin.sym} 660 740 0 0 {name=l63 lab=mb_dn}
C {lab_pin.sym} 700 940 0 1 {name=l64 lab=vss}
C {lab_pin.sym} 660 940 0 0 {name=l65 lab=rst}
C {lab_pin.sym} 1140 840 0 1 {name=l66 lab=vdd}
C {lab_pin.sym} 1140 940 0 1 {name=l67 lab=vss}
C {lab_wire.sym} 1240 890 0 0 {name=l68 lab=mb_dn}
C {lab_pin.sym} 1660 740 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 1660 840 0 1 {name=l70 lab=vdd}
C {lab_pin.sym} 1660 940 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 1660 1040 0 1 {name=l72 lab=vss}
C {lab_wire.sym} 1660 780 0 0 {name=l73 lab=p2_dn}
C {lab_wire.sym} 1660 980 0 0 {name=l74 lab=s2_dn}
C {lab_pin.sym} 1620 840 0 0 {name=l75 lab=q_dn}
C {lab_pin.sym} 1620 1040 0 0 {name=l76 lab=m_dn}
C {lab_pin.sym} 1540 840 0 0 {name=l77 lab=fb}
C {lab_pin.sym} 2100 740 0 1 {name=l78 lab=vdd}
C {lab_pin.sym} 2060 740 0 0 {name=l79 lab=m_dn}
C {lab_pin.sym} 2100 940 0 1 {name=l80 lab=vss}
C {lab_pin.sym} 2060 940 0 0 {name=l81 lab=q_dn}
C {lab_wire.sym} 1660 880 0 0 {name=l82 lab=x_dn}
C {lab_pin.sym} 2620 740 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 2620 840 0 1 {name=l84 lab=vdd}
C {lab_pin.sym} 2620 940 0 1 {name=l85 lab=vss}
C {lab_wire.sym} 2620 780 0 0 {name=l86 lab=p3_dn}
C {lab_pin.sym} 2580 740 0 0 {name=l87 lab=rst}
C {lab_pin.sym} 3060 940 0 1 {name=l88 lab=vss}
C {lab_pin.sym} 3020 940 0 0 {name=l89 lab=rst}
C {lab_wire.sym} 2620 880 0 0 {name=l90 lab=q_dn}
C {lab_pin.sym} 3580 840 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 3580 940 0 1 {name=l92 lab=vss}
C {lab_pin.sym} 4020 840 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 4020 940 0 1 {name=l94 lab=vss}
C {lab_wire.sym} 3640 890 0 0 {name=l95 lab=qb_dn}
C {lab_pin.sym} 4460 840 0 1 {name=l96 lab=vdd}
C {lab_pin.sym} 4460 940 0 1 {name=l97 lab=vss}
C {lab_pin.sym} 4420 840 0 0 {name=l98 lab=vss}
C {lab_pin.sym} 4420 940 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 4900 840 0 1 {name=l100 lab=vdd}
C {lab_pin.sym} 4900 940 0 1 {name=l101 lab=vss}
C {lab_wire.sym} 4500 890 0 0 {name=l102 lab=a_dn}
C {lab_pin.sym} 0 1400 0 0 {name=l103 lab=vdd}
C {lab_pin.sym} 0 1820 0 0 {name=l104 lab=vss}
C {lab_pin.sym} 260 1540 0 1 {name=l105 lab=vdd}
C {lab_pin.sym} 260 1640 0 1 {name=l106 lab=vss}
C {lab_pin.sym} 260 1740 0 1 {name=l107 lab=vss}
C {lab_wire.sym} 260 1680 0 0 {name=l108 lab=r1}
C {lab_pin.sym} 100 1590 0 0 {name=l109 lab=q_up}
C {lab_pin.sym} 220 1740 0 0 {name=l110 lab=q_dn}
C {lab_pin.sym} 700 1540 0 1 {name=l111 lab=vdd}
C {lab_pin.sym} 660 1540 0 0 {name=l112 lab=q_dn}
C {lab_wire.sym} 760 1590 0 0 {name=l113 lab=rstb}
C {lab_pin.sym} 1140 1540 0 1 {name=l114 lab=vdd}
C {lab_pin.sym} 1140 1640 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 1580 1540 0 1 {name=l116 lab=vdd}
C {lab_pin.sym} 1580 1640 0 1 {name=l117 lab=vss}
C {lab_pin.sym} 2020 1540 0 1 {name=l118 lab=vdd}
C {lab_pin.sym} 2020 1640 0 1 {name=l119 lab=vss}
C {lab_wire.sym} 2200 1590 0 0 {name=l120 lab=rst}
C {lab_wire.sym} 1640 1590 0 0 {name=l121 lab=d2}
C {lab_wire.sym} 1200 1590 0 0 {name=l122 lab=d1}
N 0 0 5100 0 {lab=vdd}
N 0 420 5100 420 {lab=vss}
N 260 10 260 0 {lab=vdd}
N 260 70 260 90 {lab=p1_up}
N 260 90 260 110 {lab=p1_up}
N 260 170 260 190 {lab=m_up}
N 260 190 260 210 {lab=m_up}
N 260 270 260 290 {lab=s1_up}
N 260 290 260 310 {lab=s1_up}
N 260 370 260 420 {lab=vss}
N 140 40 220 40 {lab=ref}
N 140 240 220 240 {lab=ref}
N 140 40 140 140 {lab=ref}
N 140 140 140 240 {lab=ref}
N 0 140 140 140 {lab=ref}
N 700 10 700 0 {lab=vdd}
N 700 70 700 90 {lab=p1_up}
N 260 90 700 90 {lab=p1_up}
N 700 210 700 190 {lab=m_up}
N 700 270 700 420 {lab=vss}
N 260 190 700 190 {lab=m_up}
N 1140 110 1140 0 {lab=vdd}
N 1140 170 1140 190 {lab=mb_up}
N 1140 190 1140 210 {lab=mb_up}
N 1140 270 1140 420 {lab=vss}
N 1060 140 1100 140 {lab=m_up}
N 1060 240 1100 240 {lab=m_up}
N 1060 140 1060 190 {lab=m_up}
N 1060 190 1060 240 {lab=m_up}
N 700 190 1060 190 {lab=m_up}
N 1140 190 1240 190 {lab=mb_up}
N 1660 10 1660 0 {lab=vdd}
N 1660 70 1660 90 {lab=p2_up}
N 1660 90 1660 110 {lab=p2_up}
N 1660 170 1660 190 {lab=x_up}
N 1660 190 1660 210 {lab=x_up}
N 1660 270 1660 290 {lab=s2_up}
N 1660 290 1660 310 {lab=s2_up}
N 1660 370 1660 420 {lab=vss}
N 1540 40 1620 40 {lab=ref}
N 1540 240 1620 240 {lab=ref}
N 1540 40 1540 140 {lab=ref}
N 1540 140 1540 240 {lab=ref}
N 2100 10 2100 0 {lab=vdd}
N 2100 70 2100 90 {lab=p2_up}
N 1660 90 2100 90 {lab=p2_up}
N 2100 210 2100 190 {lab=x_up}
N 2100 270 2100 420 {lab=vss}
N 1660 190 2100 190 {lab=x_up}
N 2620 10 2620 0 {lab=vdd}
N 2620 70 2620 90 {lab=p3_up}
N 2620 90 2620 110 {lab=p3_up}
N 2620 170 2620 190 {lab=q_up}
N 2620 190 2620 210 {lab=q_up}
N 2620 270 2620 420 {lab=vss}
N 2540 140 2580 140 {lab=x_up}
N 2540 240 2580 240 {lab=x_up}
N 2540 140 2540 190 {lab=x_up}
N 2540 190 2540 240 {lab=x_up}
N 2100 190 2540 190 {lab=x_up}
N 3060 210 3060 190 {lab=q_up}
N 3060 270 3060 420 {lab=vss}
N 2620 190 3060 190 {lab=q_up}
N 3580 110 3580 0 {lab=vdd}
N 3580 170 3580 190 {lab=qb_up}
N 3580 190 3580 210 {lab=qb_up}
N 3580 270 3580 420 {lab=vss}
N 3500 140 3540 140 {lab=q_up}
N 3500 240 3540 240 {lab=q_up}
N 3500 140 3500 190 {lab=q_up}
N 3500 190 3500 240 {lab=q_up}
N 3500 240 3500 390 {lab=q_up}
N 3060 190 3500 190 {lab=q_up}
N 4020 110 4020 0 {lab=vdd}
N 4020 170 4020 190 {lab=up}
N 4020 190 4020 210 {lab=up}
N 4020 270 4020 420 {lab=vss}
N 3940 140 3980 140 {lab=qb_up}
N 3940 240 3980 240 {lab=qb_up}
N 3940 140 3940 190 {lab=qb_up}
N 3940 190 3940 240 {lab=qb_up}
N 3580 190 3940 190 {lab=qb_up}
N 4020 190 4200 190 {lab=up}
N 4460 110 4460 90 {lab=q_up}
N 4460 170 4460 190 {lab=a_up}
N 4460 210 4460 190 {lab=a_up}
N 4460 270 4460 290 {lab=q_up}
N 3500 390 4320 390 {lab=q_up}
N 4320 390 4320 290 {lab=q_up}
N 4320 290 4320 90 {lab=q_up}
N 4320 90 4460 90 {lab=q_up}
N 4320 290 4460 290 {lab=q_up}
N 4900 110 4900 0 {lab=vdd}
N 4900 170 4900 190 {lab=upb}
N 4900 190 4900 210 {lab=upb}
N 4900 270 4900 420 {lab=vss}
N 4820 140 4860 140 {lab=a_up}
N 4820 240 4860 240 {lab=a_up}
N 4820 140 4820 190 {lab=a_up}
N 4820 190 4820 240 {lab=a_up}
N 4460 190 4820 190 {lab=a_up}
N 4900 190 5080 190 {lab=upb}
N 0 700 5100 700 {lab=vdd}
N 0 1120 5100 1120 {lab=vss}
N 260 710 260 700 {lab=vdd}
N 260 770 260 790 {lab=p1_dn}
N 260 790 260 810 {lab=p1_dn}
N 260 870 260 890 {lab=m_dn}
N 260 890 260 910 {lab=m_dn}
N 260 970 260 990 {lab=s1_dn}
N 260 990 260 1010 {lab=s1_dn}
N 260 1070 260 1120 {lab=vss}
N 140 740 220 740 {lab=fb}
N 140 940 220 940 {lab=fb}
N 140 740 140 840 {lab=fb}
N 140 840 140 940 {lab=fb}
N 0 840 140 840 {lab=fb}
N 700 710 700 700 {lab=vdd}
N 700 770 700 790 {lab=p1_dn}
N 260 790 700 790 {lab=p1_dn}
N 700 910 700 890 {lab=m_dn}
N 700 970 700 1120 {lab=vss}
N 260 890 700 890 {lab=m_dn}
N 1140 810 1140 700 {lab=vdd}
N 1140 870 1140 890 {lab=mb_dn}
N 1140 890 1140 910 {lab=mb_dn}
N 1140 970 1140 1120 {lab=vss}
N 1060 840 1100 840 {lab=m_dn}
N 1060 940 1100 940 {lab=m_dn}
N 1060 840 1060 890 {lab=m_dn}
N 1060 890 1060 940 {lab=m_dn}
N 700 890 1060 890 {lab=m_dn}
N 1140 890 1240 890 {lab=mb_dn}
N 1660 710 1660 700 {lab=vdd}
N 1660 770 1660 790 {lab=p2_dn}
N 1660 790 1660 810 {lab=p2_dn}
N 1660 870 1660 890 {lab=x_dn}
N 1660 890 1660 910 {lab=x_dn}
N 1660 970 1660 990 {lab=s2_dn}
N 1660 990 1660 1010 {lab=s2_dn}
N 1660 1070 1660 1120 {lab=vss}
N 1540 740 1620 740 {lab=fb}
N 1540 940 1620 940 {lab=fb}
N 1540 740 1540 840 {lab=fb}
N 1540 840 1540 940 {lab=fb}
N 2100 710 2100 700 {lab=vdd}
N 2100 770 2100 790 {lab=p2_dn}
N 1660 790 2100 790 {lab=p2_dn}
N 2100 910 2100 890 {lab=x_dn}
N 2100 970 2100 1120 {lab=vss}
N 1660 890 2100 890 {lab=x_dn}
N 2620 710 2620 700 {lab=vdd}
N 2620 770 2620 790 {lab=p3_dn}
N 2620 790 2620 810 {lab=p3_dn}
N 2620 870 2620 890 {lab=q_dn}
N 2620 890 2620 910 {lab=q_dn}
N 2620 970 2620 1120 {lab=vss}
N 2540 840 2580 840 {lab=x_dn}
N 2540 940 2580 940 {lab=x_dn}
N 2540 840 2540 890 {lab=x_dn}
N 2540 890 2540 940 {lab=x_dn}
N 2100 890 2540 890 {lab=x_dn}
N 3060 910 3060 890 {lab=q_dn}
N 3060 970 3060 1120 {lab=vss}
N 2620 890 3060 890 {lab=q_dn}
N 3580 810 3580 700 {lab=vdd}
N 3580 870 3580 890 {lab=qb_dn}
N 3580 890 3580 910 {lab=qb_dn}
N 3580 970 3580 1120 {lab=vss}
N 3500 840 3540 840 {lab=q_dn}
N 3500 940 3540 940 {lab=q_dn}
N 3500 840 3500 890 {lab=q_dn}
N 3500 890 3500 940 {lab=q_dn}
N 3500 940 3500 1090 {lab=q_dn}
N 3060 890 3500 890 {lab=q_dn}
N 4020 810 4020 700 {lab=vdd}
N 4020 870 4020 890 {lab=dn}
N 4020 890 4020 910 {lab=dn}
N 4020 970 4020 1120 {lab=vss}
N 3940 840 3980 840 {lab=qb_dn}
N 3940 940 3980 940 {lab=qb_dn}
N 3940 840 3940 890 {lab=qb_dn}
N 3940 890 3940 940 {lab=qb_dn}
N 3580 890 3940 890 {lab=qb_dn}
N 4020 890 4200 890 {lab=dn}
N 4460 810 4460 790 {lab=q_dn}
N 4460 870 4460 890 {lab=a_dn}
N 4460 910 4460 890 {lab=a_dn}
N 4460 970 4460 990 {lab=q_dn}
N 3500 1090 4320 1090 {lab=q_dn}
N 4320 1090 4320 990 {lab=q_dn}
N 4320 990 4320 790 {lab=q_dn}
N 4320 790 4460 790 {lab=q_dn}
N 4320 990 4460 990 {lab=q_dn}
N 4900 810 4900 700 {lab=vdd}
N 4900 870 4900 890 {lab=dnb}
N 4900 890 4900 910 {lab=dnb}
N 4900 970 4900 1120 {lab=vss}
N 4820 840 4860 840 {lab=a_dn}
N 4820 940 4860 940 {lab=a_dn}
N 4820 840 4820 890 {lab=a_dn}
N 4820 890 4820 940 {lab=a_dn}
N 4460 890 4820 890 {lab=a_dn}
N 4900 890 5080 890 {lab=dnb}
N 0 1400 2400 1400 {lab=vdd}
N 0 1820 2400 1820 {lab=vss}
N 260 1510 260 1400 {lab=vdd}
N 260 1570 260 1590 {lab=rstb}
N 260 1590 260 1610 {lab=rstb}
N 260 1670 260 1690 {lab=r1}
N 260 1690 260 1710 {lab=r1}
N 260 1770 260 1820 {lab=vss}
N 180 1540 220 1540 {lab=q_up}
N 180 1640 220 1640 {lab=q_up}
N 180 1540 180 1590 {lab=q_up}
N 180 1590 180 1640 {lab=q_up}
N 100 1590 180 1590 {lab=q_up}
N 700 1510 700 1400 {lab=vdd}
N 700 1570 700 1590 {lab=rstb}
N 260 1590 700 1590 {lab=rstb}
N 1140 1510 1140 1400 {lab=vdd}
N 1140 1570 1140 1590 {lab=d1}
N 1140 1590 1140 1610 {lab=d1}
N 1140 1670 1140 1820 {lab=vss}
N 1060 1540 1100 1540 {lab=rstb}
N 1060 1640 1100 1640 {lab=rstb}
N 1060 1540 1060 1590 {lab=rstb}
N 1060 1590 1060 1640 {lab=rstb}
N 700 1590 1060 1590 {lab=rstb}
N 1580 1510 1580 1400 {lab=vdd}
N 1580 1570 1580 1590 {lab=d2}
N 1580 1590 1580 1610 {lab=d2}
N 1580 1670 1580 1820 {lab=vss}
N 1500 1540 1540 1540 {lab=d1}
N 1500 1640 1540 1640 {lab=d1}
N 1500 1540 1500 1590 {lab=d1}
N 1500 1590 1500 1640 {lab=d1}
N 1140 1590 1500 1590 {lab=d1}
N 2020 1510 2020 1400 {lab=vdd}
N 2020 1570 2020 1590 {lab=rst}
N 2020 1590 2020 1610 {lab=rst}
N 2020 1670 2020 1820 {lab=vss}
N 1940 1540 1980 1540 {lab=d2}
N 1940 1640 1980 1640 {lab=d2}
N 1940 1540 1940 1590 {lab=d2}
N 1940 1590 1940 1640 {lab=d2}
N 1580 1590 1940 1590 {lab=d2}
N 2020 1590 2200 1590 {lab=rst}
C {nfet.sym} 240 240 0 0 {name=NU1 model=nmos_lvt nfin=2 l=20n}
C {nfet.sym} 240 340 0 0 {name=NU2 model=nmos_lvt nfin=2 l=20n}
C {nfet.sym} 680 240 0 0 {name=NU3 model=nmos_lvt nfin=2 l=20n}
C {pfet.sym} 240 40 2 1 {name=NU4 model=pmos_lvt nfin=2 l=20n}
C {pfet.sym} 680 40 2 1 {name=NU5 model=pmos_lvt nfin=2 l=20n}
C {pfet.sym} 240 140 2 1 {name=NU6 model=pmos_lvt nfin=2 l=20n}
C {pfet.sym} 1120 140 2 1 {name=NU7 model=pmos_lvt nfin=1 l=20n}
C {nfet.sym} 1120 240 0 0 {name=NU8 model=nmos_lvt nfin=1 l=20n}
C {nfet.sym} 1640 240 0 0 {name=NU9 model=nmos_lvt nfin=2 l=20n}
C {nfet.sym} 1640 340 0 0 {name=NU10 model=nmos_lvt nfin=2 l=20n}
C {nfet.sym} 2080 240 0 0 {name=NU11 model=nmos_lvt nfin=2 l=20n}
C {pfet.sym} 1640 40 2 1 {name=NU12 model=pmos_lvt nfin=2 l=20n}
C {pfet.sym} 2080 40 2 1 {name=NU13 model=pmos_lvt nfin=2 l=20n}
C {pfet.sym} 1640 140 2 1 {name=NU14 model=pmos_lvt nfin=2 l=20n}
C {nfet.sym} 3040 240 0 0 {name=NU15 model=nmos_lvt nfin=2 l=20n}
C {nfet.sym} 2600 240 0 0 {name=NU16 model=nmos_lvt nfin=2 l=20n}
C {pfet.sym} 2600 40 2 1 {name=NU17 model=pmos_lvt nfin=3 l=20n}
C {pfet.sym} 2600 140 2 1 {name=NU18 model=pmos_lvt nfin=3 l=20n}
C {pfet.sym} 3560 140 2 1 {name=NU19 model=pmos_lvt nfin=2 l=20n}
C {nfet.sym} 3560 240 0 0 {name=NU20 model=nmos_lvt nfin=2 l=20n}
C {pfet.sym} 4000 140 2 1 {name=NU21 model=pmos_lvt nfin=4 l=20n}
C {nfet.sym} 4000 240 0 0 {name=NU22 model=nmos_lvt nfin=4 l=20n}
C {nfet.sym} 4440 240 0 0 {name=NU23 model=nmos_lvt nfin=2 l=20n}
C {pfet.sym} 4440 140 2 1 {name=NU24 model=pmos_lvt nfin=2 l=20n}
C {pfet.sym} 4880 140 2 1 {name=NU25 model=pmos_lvt nfin=4 l=20n}
C {nfet.sym} 4880 240 0 0 {name=NU26 model=nmos_lvt nfin=4 l=20n}
C {nfet.sym} 240 940 0 0 {name=ND1 model=nmos_lvt nfin=2 l=20n}
C {nfet.sym} 240 1040 0 0 {name=ND2 model=nmos_lvt nfin=2 l=20n}
C {nfet.sym} 680 940 0 0 {name=ND3 model=nmos_lvt nfin=2 l=20n}
C {pfet.sym} 240 740 2 1 {name=ND4 model=pmos_lvt nfin=2 l=20n}
C {pfet.sym} 680 740 2 1 {name=ND5 model=pmos_lvt nfin=2 l=20n}
C {pfet.sym} 240 840 2 1 {name=ND6 model=pmos_lvt nfin=2 l=20n}
C {pfet.sym} 1120 840 2 1 {name=ND7 model=pmos_lvt nfin=1 l=20n}
C {nfet.sym} 1120 940 0 0 {name=ND8 model=nmos_lvt nfin=1 l=20n}
C {nfet.sym} 1640 940 0 0 {name=ND9 model=nmos_lvt nfin=2 l=20n}
C {nfet.sym} 1640 1040 0 0 {name=ND10 model=nmos_lvt nfin=2 l=20n}
C {nfet.sym} 2080 940 0 0 {name=ND11 model=nmos_lvt nfin=2 l=20n}
C {pfet.sym} 1640 740 2 1 {name=ND12 model=pmos_lvt nfin=2 l=20n}
C {pfet.sym} 2080 740 2 1 {name=ND13 model=pmos_lvt nfin=2 l=20n}
C {pfet.sym} 1640 840 2 1 {name=ND14 model=pmos_lvt nfin=2 l=20n}
C {nfet.sym} 3040 940 0 0 {name=ND15 model=nmos_lvt nfin=2 l=20n}
C {nfet.sym} 2600 940 0 0 {name=ND16 model=nmos_lvt nfin=2 l=20n}
C {pfet.sym} 2600 740 2 1 {name=ND17 model=pmos_lvt nfin=3 l=20n}
C {pfet.sym} 2600 840 2 1 {name=ND18 model=pmos_lvt nfin=3 l=20n}
C {pfet.sym} 3560 840 2 1 {name=ND19 model=pmos_lvt nfin=2 l=20n}
C {nfet.sym} 3560 940 0 0 {name=ND20 model=nmos_lvt nfin=2 l=20n}
C {pfet.sym} 4000 840 2 1 {name=ND21 model=pmos_lvt nfin=4 l=20n}
C {nfet.sym} 4000 940 0 0 {name=ND22 model=nmos_lvt nfin=4 l=20n}
C {nfet.sym} 4440 940 0 0 {name=ND23 model=nmos_lvt nfin=2 l=20n}
C {pfet.sym} 4440 840 2 1 {name=ND24 model=pmos_lvt nfin=2 l=20n}
C {pfet.sym} 4880 840 2 1 {name=ND25 model=pmos_lvt nfin=4 l=20n}
C {nfet.sym} 4880 940 0 0 {name=ND26 model=nmos_lvt nfin=4 l=20n}
C {nfet.sym} 240 1640 0 0 {name=NR1 model=nmos_lvt nfin=2 l=20n}
C {nfet.sym} 240 1740 0 0 {name=NR2 model=nmos_lvt nfin=2 l=20n}
C {pfet.sym} 240 1540 2 1 {name=NR3 model=pmos_lvt nfin=2 l=20n}
C {pfet.sym} 680 1540 2 1 {name=NR4 model=pmos_lvt nfin=2 l=20n}
C {pfet.sym} 1120 1540 2 1 {name=NR5 model=pmos_lvt nfin=1 l=40n}
C {nfet.sym} 1120 1640 0 0 {name=NR6 model=nmos_lvt nfin=1 l=40n}
C {pfet.sym} 1560 1540 2 1 {name=NR7 model=pmos_lvt nfin=1 l=40n}
C {nfet.sym} 1560 1640 0 0 {name=NR8 model=nmos_lvt nfin=1 l=40n}
C {pfet.sym} 2000 1540 2 1 {name=NR9 model=pmos_lvt nfin=3 l=20n}
C {nfet.sym} 2000 1640 0 0 {name=NR10 model=nmos_lvt nfin=3 l=20n}
C {ipin.sym} 0 140 0 0 {name=p1 lab=ref}
C {ipin.sym} 0 840 0 0 {name=p2 lab=fb}
C {opin.sym} 4200 190 0 0 {name=p3 lab=up}
C {opin.sym} 5080 190 0 0 {name=p4 lab=upb}
C {opin.sym} 4200 890 0 0 {name=p5 lab=dn}
C {opin.sym} 5080 890 0 0 {name=p6 lab=dnb}
C {iopin.sym} 0 0 2 0 {name=p7 lab=vdd}
C {iopin.sym} 0 420 2 0 {name=p8 lab=vss}
