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
T {ref flop, slave latch} 1820 -60 0 0 0.25 0.25 {}
T {restores x while the clock is low} 2080 35 0 0 0.15 0.15 {}
T {series with the restore pair} 2080 135 0 0 0.15 0.15 {}
T {edge path: clock and master} 2080 235 0 0 0.15 0.15 {}
T {edge path: clock and master} 2080 335 0 0 0.15 0.15 {}
T {restores x after reset} 2520 35 0 0 0.15 0.15 {}
T {holds the set state} 2520 235 0 0 0.15 0.15 {}
T {ref flop, output NOR} 3100 -60 0 0 0.25 0.25 {}
T {3 fins: two-high PMOS stack} 3360 35 0 0 0.15 0.15 {}
T {3 fins: two-high PMOS stack} 3360 135 0 0 0.15 0.15 {}
T {NOR of reset and x} 3360 235 0 0 0.15 0.15 {}
T {reset clears the output} 3800 235 0 0 0.15 0.15 {}
T {ref output pair} 4380 -60 0 0 0.25 0.25 {}
T {first inverter of the true path} 4640 135 0 0 0.15 0.15 {}
T {first inverter of the true path} 4640 235 0 0 0.15 0.15 {}
T {drives the pump switch and its dummy} 5080 135 0 0 0.15 0.15 {}
T {drives the pump switch and its dummy} 5080 235 0 0 0.15 0.15 {}
T {pass gate matches the inverter delay} 5520 135 0 0 0.15 0.15 {}
T {pass gate matches the inverter delay} 5520 235 0 0 0.15 0.15 {}
T {drives the idle-branch switch} 5960 135 0 0 0.15 0.15 {}
T {drives the idle-branch switch} 5960 235 0 0 0.15 0.15 {}
T {fb flop, master latch} 100 640 0 0 0.25 0.25 {}
T {sets the master while the clock is low} 360 735 0 0 0.15 0.15 {}
T {series reset device} 360 835 0 0 0.15 0.15 {}
T {series pair with ND2} 360 935 0 0 0.15 0.15 {}
T {feedback leg of the master} 360 1035 0 0 0.15 0.15 {}
T {keeps the master high} 800 735 0 0 0.15 0.15 {}
T {reset pulls the master low} 800 935 0 0 0.15 0.15 {}
T {feedback inverter, light load} 1240 835 0 0 0.15 0.15 {}
T {feedback inverter, light load} 1240 935 0 0 0.15 0.15 {}
T {fb flop, slave latch} 1820 640 0 0 0.25 0.25 {}
T {restores x while the clock is low} 2080 735 0 0 0.15 0.15 {}
T {series with the restore pair} 2080 835 0 0 0.15 0.15 {}
T {edge path: clock and master} 2080 935 0 0 0.15 0.15 {}
T {edge path: clock and master} 2080 1035 0 0 0.15 0.15 {}
T {restores x after reset} 2520 735 0 0 0.15 0.15 {}
T {holds the set state} 2520 935 0 0 0.15 0.15 {}
T {fb flop, output NOR} 3100 640 0 0 0.25 0.25 {}
T {3 fins: two-high PMOS stack} 3360 735 0 0 0.15 0.15 {}
T {3 fins: two-high PMOS stack} 3360 835 0 0 0.15 0.15 {}
T {NOR of reset and x} 3360 935 0 0 0.15 0.15 {}
T {reset clears the output} 3800 935 0 0 0.15 0.15 {}
T {fb output pair} 4380 640 0 0 0.25 0.25 {}
T {first inverter of the true path} 4640 835 0 0 0.15 0.15 {}
T {first inverter of the true path} 4640 935 0 0 0.15 0.15 {}
T {drives the pump switch and its dummy} 5080 835 0 0 0.15 0.15 {}
T {drives the pump switch and its dummy} 5080 935 0 0 0.15 0.15 {}
T {pass gate matches the inverter delay} 5520 835 0 0 0.15 0.15 {}
T {pass gate matches the inverter delay} 5520 935 0 0 0.15 0.15 {}
T {drives the idle-branch switch} 5960 835 0 0 0.15 0.15 {}
T {drives the idle-branch switch} 5960 935 0 0 0.15 0.15 {}
T {reset NAND} 100 1340 0 0 0.25 0.25 {}
T {NAND of both outputs} 360 1535 0 0 0.15 0.15 {}
T {NAND of both outputs} 360 1635 0 0 0.15 0.15 {}
T {NAND of both outputs} 360 1735 0 0 0.15 0.15 {}
T {NAND of both outputs} 800 1535 0 0 0.15 0.15 {}
T {reset delay and driver} 1300 1340 0 0 0.25 0.25 {}
T {delay stage: l=40n sets the dead-zone margin} 1560 1535 0 0 0.15 0.15 {}
T {delay stage: l=40n sets the dead-zone margin} 1560 1635 0 0 0.15 0.15 {}
T {delay stage: l=40n sets the dead-zone margin} 2000 1535 0 0 0.15 0.15 {}
T {delay stage: l=40n sets the dead-zone margin} 2000 1635 0 0 0.15 0.15 {}
T {drives four reset gates} 2440 1535 0 0 0.15 0.15 {}
T {drives four reset gates} 2440 1635 0 0 0.15 0.15 {}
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
C {lab_pin.sym} 1980 40 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 1980 140 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 1980 240 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 1980 340 0 1 {name=l20 lab=vss}
C {lab_wire.sym} 1980 80 0 0 {name=l21 lab=p2_up}
C {lab_wire.sym} 1980 280 0 0 {name=l22 lab=s2_up}
C {lab_pin.sym} 1940 140 0 0 {name=l23 lab=q_up}
C {lab_pin.sym} 1940 340 0 0 {name=l24 lab=m_up}
C {lab_pin.sym} 1860 140 0 0 {name=l25 lab=ref}
C {lab_pin.sym} 2420 40 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 2380 40 0 0 {name=l27 lab=m_up}
C {lab_pin.sym} 2420 240 0 1 {name=l28 lab=vss}
C {lab_pin.sym} 2380 240 0 0 {name=l29 lab=q_up}
C {lab_wire.sym} 1980 180 0 0 {name=l30 lab=x_up}
C {lab_pin.sym} 3260 40 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 3260 140 0 1 {name=l32 lab=vdd}
C {lab_pin.sym} 3260 240 0 1 {name=l33 lab=vss}
C {lab_wire.sym} 3260 80 0 0 {name=l34 lab=p3_up}
C {lab_pin.sym} 3220 40 0 0 {name=l35 lab=rst}
C {lab_pin.sym} 3700 240 0 1 {name=l36 lab=vss}
C {lab_pin.sym} 3660 240 0 0 {name=l37 lab=rst}
C {lab_wire.sym} 3260 180 0 0 {name=l38 lab=q_up}
C {lab_pin.sym} 4540 140 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 4540 240 0 1 {name=l40 lab=vss}
C {lab_pin.sym} 4980 140 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 4980 240 0 1 {name=l42 lab=vss}
C {lab_wire.sym} 4600 190 0 0 {name=l43 lab=qb_up}
C {lab_pin.sym} 5420 140 0 1 {name=l44 lab=vdd}
C {lab_pin.sym} 5420 240 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 5380 140 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 5380 240 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 5860 140 0 1 {name=l48 lab=vdd}
C {lab_pin.sym} 5860 240 0 1 {name=l49 lab=vss}
C {lab_wire.sym} 5460 190 0 0 {name=l50 lab=a_up}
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
C {lab_pin.sym} 1980 740 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 1980 840 0 1 {name=l70 lab=vdd}
C {lab_pin.sym} 1980 940 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 1980 1040 0 1 {name=l72 lab=vss}
C {lab_wire.sym} 1980 780 0 0 {name=l73 lab=p2_dn}
C {lab_wire.sym} 1980 980 0 0 {name=l74 lab=s2_dn}
C {lab_pin.sym} 1940 840 0 0 {name=l75 lab=q_dn}
C {lab_pin.sym} 1940 1040 0 0 {name=l76 lab=m_dn}
C {lab_pin.sym} 1860 840 0 0 {name=l77 lab=fb}
C {lab_pin.sym} 2420 740 0 1 {name=l78 lab=vdd}
C {lab_pin.sym} 2380 740 0 0 {name=l79 lab=m_dn}
C {lab_pin.sym} 2420 940 0 1 {name=l80 lab=vss}
C {lab_pin.sym} 2380 940 0 0 {name=l81 lab=q_dn}
C {lab_wire.sym} 1980 880 0 0 {name=l82 lab=x_dn}
C {lab_pin.sym} 3260 740 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 3260 840 0 1 {name=l84 lab=vdd}
C {lab_pin.sym} 3260 940 0 1 {name=l85 lab=vss}
C {lab_wire.sym} 3260 780 0 0 {name=l86 lab=p3_dn}
C {lab_pin.sym} 3220 740 0 0 {name=l87 lab=rst}
C {lab_pin.sym} 3700 940 0 1 {name=l88 lab=vss}
C {lab_pin.sym} 3660 940 0 0 {name=l89 lab=rst}
C {lab_wire.sym} 3260 880 0 0 {name=l90 lab=q_dn}
C {lab_pin.sym} 4540 840 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 4540 940 0 1 {name=l92 lab=vss}
C {lab_pin.sym} 4980 840 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 4980 940 0 1 {name=l94 lab=vss}
C {lab_wire.sym} 4600 890 0 0 {name=l95 lab=qb_dn}
C {lab_pin.sym} 5420 840 0 1 {name=l96 lab=vdd}
C {lab_pin.sym} 5420 940 0 1 {name=l97 lab=vss}
C {lab_pin.sym} 5380 840 0 0 {name=l98 lab=vss}
C {lab_pin.sym} 5380 940 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 5860 840 0 1 {name=l100 lab=vdd}
C {lab_pin.sym} 5860 940 0 1 {name=l101 lab=vss}
C {lab_wire.sym} 5460 890 0 0 {name=l102 lab=a_dn}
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
C {lab_pin.sym} 1460 1540 0 1 {name=l114 lab=vdd}
C {lab_pin.sym} 1460 1640 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 1900 1540 0 1 {name=l116 lab=vdd}
C {lab_pin.sym} 1900 1640 0 1 {name=l117 lab=vss}
C {lab_pin.sym} 2340 1540 0 1 {name=l118 lab=vdd}
C {lab_pin.sym} 2340 1640 0 1 {name=l119 lab=vss}
C {lab_wire.sym} 2520 1590 0 0 {name=l120 lab=rst}
C {lab_wire.sym} 1960 1590 0 0 {name=l121 lab=d2}
C {lab_wire.sym} 1520 1590 0 0 {name=l122 lab=d1}
N 0 0 6060 0 {lab=vdd}
N 0 420 6060 420 {lab=vss}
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
N 1980 10 1980 0 {lab=vdd}
N 1980 70 1980 90 {lab=p2_up}
N 1980 90 1980 110 {lab=p2_up}
N 1980 170 1980 190 {lab=x_up}
N 1980 190 1980 210 {lab=x_up}
N 1980 270 1980 290 {lab=s2_up}
N 1980 290 1980 310 {lab=s2_up}
N 1980 370 1980 420 {lab=vss}
N 1860 40 1940 40 {lab=ref}
N 1860 240 1940 240 {lab=ref}
N 1860 40 1860 140 {lab=ref}
N 1860 140 1860 240 {lab=ref}
N 2420 10 2420 0 {lab=vdd}
N 2420 70 2420 90 {lab=p2_up}
N 1980 90 2420 90 {lab=p2_up}
N 2420 210 2420 190 {lab=x_up}
N 2420 270 2420 420 {lab=vss}
N 1980 190 2420 190 {lab=x_up}
N 3260 10 3260 0 {lab=vdd}
N 3260 70 3260 90 {lab=p3_up}
N 3260 90 3260 110 {lab=p3_up}
N 3260 170 3260 190 {lab=q_up}
N 3260 190 3260 210 {lab=q_up}
N 3260 270 3260 420 {lab=vss}
N 3180 140 3220 140 {lab=x_up}
N 3180 240 3220 240 {lab=x_up}
N 3180 140 3180 190 {lab=x_up}
N 3180 190 3180 240 {lab=x_up}
N 2420 190 3180 190 {lab=x_up}
N 3700 210 3700 190 {lab=q_up}
N 3700 270 3700 420 {lab=vss}
N 3260 190 3700 190 {lab=q_up}
N 4540 110 4540 0 {lab=vdd}
N 4540 170 4540 190 {lab=qb_up}
N 4540 190 4540 210 {lab=qb_up}
N 4540 270 4540 420 {lab=vss}
N 4460 140 4500 140 {lab=q_up}
N 4460 240 4500 240 {lab=q_up}
N 4460 140 4460 190 {lab=q_up}
N 4460 190 4460 240 {lab=q_up}
N 4460 240 4460 390 {lab=q_up}
N 3700 190 4460 190 {lab=q_up}
N 4980 110 4980 0 {lab=vdd}
N 4980 170 4980 190 {lab=up}
N 4980 190 4980 210 {lab=up}
N 4980 270 4980 420 {lab=vss}
N 4900 140 4940 140 {lab=qb_up}
N 4900 240 4940 240 {lab=qb_up}
N 4900 140 4900 190 {lab=qb_up}
N 4900 190 4900 240 {lab=qb_up}
N 4540 190 4900 190 {lab=qb_up}
N 4980 190 5160 190 {lab=up}
N 5420 110 5420 90 {lab=q_up}
N 5420 170 5420 190 {lab=a_up}
N 5420 210 5420 190 {lab=a_up}
N 5420 270 5420 290 {lab=q_up}
N 4460 390 5280 390 {lab=q_up}
N 5280 390 5280 290 {lab=q_up}
N 5280 290 5280 90 {lab=q_up}
N 5280 90 5420 90 {lab=q_up}
N 5280 290 5420 290 {lab=q_up}
N 5860 110 5860 0 {lab=vdd}
N 5860 170 5860 190 {lab=upb}
N 5860 190 5860 210 {lab=upb}
N 5860 270 5860 420 {lab=vss}
N 5780 140 5820 140 {lab=a_up}
N 5780 240 5820 240 {lab=a_up}
N 5780 140 5780 190 {lab=a_up}
N 5780 190 5780 240 {lab=a_up}
N 5420 190 5780 190 {lab=a_up}
N 5860 190 6040 190 {lab=upb}
N 0 700 6060 700 {lab=vdd}
N 0 1120 6060 1120 {lab=vss}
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
N 1980 710 1980 700 {lab=vdd}
N 1980 770 1980 790 {lab=p2_dn}
N 1980 790 1980 810 {lab=p2_dn}
N 1980 870 1980 890 {lab=x_dn}
N 1980 890 1980 910 {lab=x_dn}
N 1980 970 1980 990 {lab=s2_dn}
N 1980 990 1980 1010 {lab=s2_dn}
N 1980 1070 1980 1120 {lab=vss}
N 1860 740 1940 740 {lab=fb}
N 1860 940 1940 940 {lab=fb}
N 1860 740 1860 840 {lab=fb}
N 1860 840 1860 940 {lab=fb}
N 2420 710 2420 700 {lab=vdd}
N 2420 770 2420 790 {lab=p2_dn}
N 1980 790 2420 790 {lab=p2_dn}
N 2420 910 2420 890 {lab=x_dn}
N 2420 970 2420 1120 {lab=vss}
N 1980 890 2420 890 {lab=x_dn}
N 3260 710 3260 700 {lab=vdd}
N 3260 770 3260 790 {lab=p3_dn}
N 3260 790 3260 810 {lab=p3_dn}
N 3260 870 3260 890 {lab=q_dn}
N 3260 890 3260 910 {lab=q_dn}
N 3260 970 3260 1120 {lab=vss}
N 3180 840 3220 840 {lab=x_dn}
N 3180 940 3220 940 {lab=x_dn}
N 3180 840 3180 890 {lab=x_dn}
N 3180 890 3180 940 {lab=x_dn}
N 2420 890 3180 890 {lab=x_dn}
N 3700 910 3700 890 {lab=q_dn}
N 3700 970 3700 1120 {lab=vss}
N 3260 890 3700 890 {lab=q_dn}
N 4540 810 4540 700 {lab=vdd}
N 4540 870 4540 890 {lab=qb_dn}
N 4540 890 4540 910 {lab=qb_dn}
N 4540 970 4540 1120 {lab=vss}
N 4460 840 4500 840 {lab=q_dn}
N 4460 940 4500 940 {lab=q_dn}
N 4460 840 4460 890 {lab=q_dn}
N 4460 890 4460 940 {lab=q_dn}
N 4460 940 4460 1090 {lab=q_dn}
N 3700 890 4460 890 {lab=q_dn}
N 4980 810 4980 700 {lab=vdd}
N 4980 870 4980 890 {lab=dn}
N 4980 890 4980 910 {lab=dn}
N 4980 970 4980 1120 {lab=vss}
N 4900 840 4940 840 {lab=qb_dn}
N 4900 940 4940 940 {lab=qb_dn}
N 4900 840 4900 890 {lab=qb_dn}
N 4900 890 4900 940 {lab=qb_dn}
N 4540 890 4900 890 {lab=qb_dn}
N 4980 890 5160 890 {lab=dn}
N 5420 810 5420 790 {lab=q_dn}
N 5420 870 5420 890 {lab=a_dn}
N 5420 910 5420 890 {lab=a_dn}
N 5420 970 5420 990 {lab=q_dn}
N 4460 1090 5280 1090 {lab=q_dn}
N 5280 1090 5280 990 {lab=q_dn}
N 5280 990 5280 790 {lab=q_dn}
N 5280 790 5420 790 {lab=q_dn}
N 5280 990 5420 990 {lab=q_dn}
N 5860 810 5860 700 {lab=vdd}
N 5860 870 5860 890 {lab=dnb}
N 5860 890 5860 910 {lab=dnb}
N 5860 970 5860 1120 {lab=vss}
N 5780 840 5820 840 {lab=a_dn}
N 5780 940 5820 940 {lab=a_dn}
N 5780 840 5780 890 {lab=a_dn}
N 5780 890 5780 940 {lab=a_dn}
N 5420 890 5780 890 {lab=a_dn}
N 5860 890 6040 890 {lab=dnb}
N 0 1400 2720 1400 {lab=vdd}
N 0 1820 2720 1820 {lab=vss}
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
N 1460 1510 1460 1400 {lab=vdd}
N 1460 1570 1460 1590 {lab=d1}
N 1460 1590 1460 1610 {lab=d1}
N 1460 1670 1460 1820 {lab=vss}
N 1380 1540 1420 1540 {lab=rstb}
N 1380 1640 1420 1640 {lab=rstb}
N 1380 1540 1380 1590 {lab=rstb}
N 1380 1590 1380 1640 {lab=rstb}
N 700 1590 1380 1590 {lab=rstb}
N 1900 1510 1900 1400 {lab=vdd}
N 1900 1570 1900 1590 {lab=d2}
N 1900 1590 1900 1610 {lab=d2}
N 1900 1670 1900 1820 {lab=vss}
N 1820 1540 1860 1540 {lab=d1}
N 1820 1640 1860 1640 {lab=d1}
N 1820 1540 1820 1590 {lab=d1}
N 1820 1590 1820 1640 {lab=d1}
N 1460 1590 1820 1590 {lab=d1}
N 2340 1510 2340 1400 {lab=vdd}
N 2340 1570 2340 1590 {lab=rst}
N 2340 1590 2340 1610 {lab=rst}
N 2340 1670 2340 1820 {lab=vss}
N 2260 1540 2300 1540 {lab=d2}
N 2260 1640 2300 1640 {lab=d2}
N 2260 1540 2260 1590 {lab=d2}
N 2260 1590 2260 1640 {lab=d2}
N 1900 1590 2260 1590 {lab=d2}
N 2340 1590 2520 1590 {lab=rst}
C {nfet.sym} 240 240 0 0 {name=NU1 model=nmos_lvt nfin=2 l=20n}
C {nfet.sym} 240 340 0 0 {name=NU2 model=nmos_lvt nfin=2 l=20n}
C {nfet.sym} 680 240 0 0 {name=NU3 model=nmos_lvt nfin=2 l=20n}
C {pfet.sym} 240 40 2 1 {name=NU4 model=pmos_lvt nfin=2 l=20n}
C {pfet.sym} 680 40 2 1 {name=NU5 model=pmos_lvt nfin=2 l=20n}
C {pfet.sym} 240 140 2 1 {name=NU6 model=pmos_lvt nfin=2 l=20n}
C {pfet.sym} 1120 140 2 1 {name=NU7 model=pmos_lvt nfin=1 l=20n}
C {nfet.sym} 1120 240 0 0 {name=NU8 model=nmos_lvt nfin=1 l=20n}
C {nfet.sym} 1960 240 0 0 {name=NU9 model=nmos_lvt nfin=2 l=20n}
C {nfet.sym} 1960 340 0 0 {name=NU10 model=nmos_lvt nfin=2 l=20n}
C {nfet.sym} 2400 240 0 0 {name=NU11 model=nmos_lvt nfin=2 l=20n}
C {pfet.sym} 1960 40 2 1 {name=NU12 model=pmos_lvt nfin=2 l=20n}
C {pfet.sym} 2400 40 2 1 {name=NU13 model=pmos_lvt nfin=2 l=20n}
C {pfet.sym} 1960 140 2 1 {name=NU14 model=pmos_lvt nfin=2 l=20n}
C {nfet.sym} 3680 240 0 0 {name=NU15 model=nmos_lvt nfin=2 l=20n}
C {nfet.sym} 3240 240 0 0 {name=NU16 model=nmos_lvt nfin=2 l=20n}
C {pfet.sym} 3240 40 2 1 {name=NU17 model=pmos_lvt nfin=3 l=20n}
C {pfet.sym} 3240 140 2 1 {name=NU18 model=pmos_lvt nfin=3 l=20n}
C {pfet.sym} 4520 140 2 1 {name=NU19 model=pmos_lvt nfin=2 l=20n}
C {nfet.sym} 4520 240 0 0 {name=NU20 model=nmos_lvt nfin=2 l=20n}
C {pfet.sym} 4960 140 2 1 {name=NU21 model=pmos_lvt nfin=4 l=20n}
C {nfet.sym} 4960 240 0 0 {name=NU22 model=nmos_lvt nfin=4 l=20n}
C {nfet.sym} 5400 240 0 0 {name=NU23 model=nmos_lvt nfin=2 l=20n}
C {pfet.sym} 5400 140 2 1 {name=NU24 model=pmos_lvt nfin=2 l=20n}
C {pfet.sym} 5840 140 2 1 {name=NU25 model=pmos_lvt nfin=4 l=20n}
C {nfet.sym} 5840 240 0 0 {name=NU26 model=nmos_lvt nfin=4 l=20n}
C {nfet.sym} 240 940 0 0 {name=ND1 model=nmos_lvt nfin=2 l=20n}
C {nfet.sym} 240 1040 0 0 {name=ND2 model=nmos_lvt nfin=2 l=20n}
C {nfet.sym} 680 940 0 0 {name=ND3 model=nmos_lvt nfin=2 l=20n}
C {pfet.sym} 240 740 2 1 {name=ND4 model=pmos_lvt nfin=2 l=20n}
C {pfet.sym} 680 740 2 1 {name=ND5 model=pmos_lvt nfin=2 l=20n}
C {pfet.sym} 240 840 2 1 {name=ND6 model=pmos_lvt nfin=2 l=20n}
C {pfet.sym} 1120 840 2 1 {name=ND7 model=pmos_lvt nfin=1 l=20n}
C {nfet.sym} 1120 940 0 0 {name=ND8 model=nmos_lvt nfin=1 l=20n}
C {nfet.sym} 1960 940 0 0 {name=ND9 model=nmos_lvt nfin=2 l=20n}
C {nfet.sym} 1960 1040 0 0 {name=ND10 model=nmos_lvt nfin=2 l=20n}
C {nfet.sym} 2400 940 0 0 {name=ND11 model=nmos_lvt nfin=2 l=20n}
C {pfet.sym} 1960 740 2 1 {name=ND12 model=pmos_lvt nfin=2 l=20n}
C {pfet.sym} 2400 740 2 1 {name=ND13 model=pmos_lvt nfin=2 l=20n}
C {pfet.sym} 1960 840 2 1 {name=ND14 model=pmos_lvt nfin=2 l=20n}
C {nfet.sym} 3680 940 0 0 {name=ND15 model=nmos_lvt nfin=2 l=20n}
C {nfet.sym} 3240 940 0 0 {name=ND16 model=nmos_lvt nfin=2 l=20n}
C {pfet.sym} 3240 740 2 1 {name=ND17 model=pmos_lvt nfin=3 l=20n}
C {pfet.sym} 3240 840 2 1 {name=ND18 model=pmos_lvt nfin=3 l=20n}
C {pfet.sym} 4520 840 2 1 {name=ND19 model=pmos_lvt nfin=2 l=20n}
C {nfet.sym} 4520 940 0 0 {name=ND20 model=nmos_lvt nfin=2 l=20n}
C {pfet.sym} 4960 840 2 1 {name=ND21 model=pmos_lvt nfin=4 l=20n}
C {nfet.sym} 4960 940 0 0 {name=ND22 model=nmos_lvt nfin=4 l=20n}
C {nfet.sym} 5400 940 0 0 {name=ND23 model=nmos_lvt nfin=2 l=20n}
C {pfet.sym} 5400 840 2 1 {name=ND24 model=pmos_lvt nfin=2 l=20n}
C {pfet.sym} 5840 840 2 1 {name=ND25 model=pmos_lvt nfin=4 l=20n}
C {nfet.sym} 5840 940 0 0 {name=ND26 model=nmos_lvt nfin=4 l=20n}
C {nfet.sym} 240 1640 0 0 {name=NR1 model=nmos_lvt nfin=2 l=20n}
C {nfet.sym} 240 1740 0 0 {name=NR2 model=nmos_lvt nfin=2 l=20n}
C {pfet.sym} 240 1540 2 1 {name=NR3 model=pmos_lvt nfin=2 l=20n}
C {pfet.sym} 680 1540 2 1 {name=NR4 model=pmos_lvt nfin=2 l=20n}
C {pfet.sym} 1440 1540 2 1 {name=NR5 model=pmos_lvt nfin=1 l=40n}
C {nfet.sym} 1440 1640 0 0 {name=NR6 model=nmos_lvt nfin=1 l=40n}
C {pfet.sym} 1880 1540 2 1 {name=NR7 model=pmos_lvt nfin=1 l=40n}
C {nfet.sym} 1880 1640 0 0 {name=NR8 model=nmos_lvt nfin=1 l=40n}
C {pfet.sym} 2320 1540 2 1 {name=NR9 model=pmos_lvt nfin=3 l=20n}
C {nfet.sym} 2320 1640 0 0 {name=NR10 model=nmos_lvt nfin=3 l=20n}
C {ipin.sym} 0 140 0 0 {name=p1 lab=ref}
C {ipin.sym} 0 840 0 0 {name=p2 lab=fb}
C {opin.sym} 5160 190 0 0 {name=p3 lab=up}
C {opin.sym} 6040 190 0 0 {name=p4 lab=upb}
C {opin.sym} 5160 890 0 0 {name=p5 lab=dn}
C {opin.sym} 6040 890 0 0 {name=p6 lab=dnb}
C {iopin.sym} 0 0 2 0 {name=p7 lab=vdd}
C {iopin.sym} 0 420 2 0 {name=p8 lab=vss}
