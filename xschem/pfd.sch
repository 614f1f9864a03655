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
T {fb flop, master latch} 100 740 0 0 0.25 0.25 {}
T {sets the master while the clock is low} 360 835 0 0 0.15 0.15 {}
T {series reset device} 360 935 0 0 0.15 0.15 {}
T {series pair with ND2} 360 1035 0 0 0.15 0.15 {}
T {feedback leg of the master} 360 1135 0 0 0.15 0.15 {}
T {keeps the master high} 800 835 0 0 0.15 0.15 {}
T {reset pulls the master low} 800 1035 0 0 0.15 0.15 {}
T {feedback inverter, light load} 1240 935 0 0 0.15 0.15 {}
T {feedback inverter, light load} 1240 1035 0 0 0.15 0.15 {}
T {fb flop, slave latch} 1820 740 0 0 0.25 0.25 {}
T {restores x while the clock is low} 2080 835 0 0 0.15 0.15 {}
T {series with the restore pair} 2080 935 0 0 0.15 0.15 {}
T {edge path: clock and master} 2080 1035 0 0 0.15 0.15 {}
T {edge path: clock and master} 2080 1135 0 0 0.15 0.15 {}
T {restores x after reset} 2520 835 0 0 0.15 0.15 {}
T {holds the set state} 2520 1035 0 0 0.15 0.15 {}
T {fb flop, output NOR} 3100 740 0 0 0.25 0.25 {}
T {3 fins: two-high PMOS stack} 3360 835 0 0 0.15 0.15 {}
T {3 fins: two-high PMOS stack} 3360 935 0 0 0.15 0.15 {}
T {NOR of reset and x} 3360 1035 0 0 0.15 0.15 {}
T {reset clears the output} 3800 1035 0 0 0.15 0.15 {}
T {fb output pair} 4380 740 0 0 0.25 0.25 {}
T {first inverter of the true path} 4640 935 0 0 0.15 0.15 {}
T {first inverter of the true path} 4640 1035 0 0 0.15 0.15 {}
T {drives the pump switch and its dummy} 5080 935 0 0 0.15 0.15 {}
T {drives the pump switch and its dummy} 5080 1035 0 0 0.15 0.15 {}
T {pass gate matches the inverter delay} 5520 935 0 0 0.15 0.15 {}
T {pass gate matches the inverter delay} 5520 1035 0 0 0.15 0.15 {}
T {drives the idle-branch switch} 5960 935 0 0 0.15 0.15 {}
T {drives the idle-branch switch} 5960 1035 0 0 0.15 0.15 {}
T {reset NAND} 100 1540 0 0 0.25 0.25 {}
T {NAND of both outputs} 360 1735 0 0 0.15 0.15 {}
T {NAND of both outputs} 360 1835 0 0 0.15 0.15 {}
T {NAND of both outputs} 360 1935 0 0 0.15 0.15 {}
T {NAND of both outputs} 800 1735 0 0 0.15 0.15 {}
T {reset delay and driver} 1300 1540 0 0 0.25 0.25 {}
T {delay stage: l=40n sets the dead-zone margin} 1560 1735 0 0 0.15 0.15 {}
T {delay stage: l=40n sets the dead-zone margin} 1560 1835 0 0 0.15 0.15 {}
T {delay stage: l=40n sets the dead-zone margin} 2000 1735 0 0 0.15 0.15 {}
T {delay stage: l=40n sets the dead-zone margin} 2000 1835 0 0 0.15 0.15 {}
T {drives four reset gates} 2440 1735 0 0 0.15 0.15 {}
T {drives four reset gates} 2440 1835 0 0 0.15 0.15 {}
C {lab_pin.sym} 260 40 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 260 140 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 260 240 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 260 340 0 1 {name=l4 lab=vss}
C {lab_wire.sym} 260 80 0 0 {name=l5 lab=p1_up}
C {lab_wire.sym} 260 280 0 0 {name=l6 lab=s1_up}
C {lab_wire.sym} 260 180 0 0 {name=l7 lab=m_up}
C {lab_pin.sym} 220 140 0 0 {name=l8 lab=rst}
C {lab_pin.sym} 700 40 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 700 240 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 660 240 0 0 {name=l11 lab=rst}
C {lab_pin.sym} 1140 140 0 1 {name=l12 lab=vdd}
C {lab_pin.sym} 1140 240 0 1 {name=l13 lab=vss}
C {lab_wire.sym} 1200 190 0 0 {name=l14 lab=mb_up}
C {lab_pin.sym} 1980 40 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 1980 140 0 1 {name=l16 lab=vdd}
C {lab_pin.sym} 1980 240 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 1980 340 0 1 {name=l18 lab=vss}
C {lab_wire.sym} 1980 80 0 0 {name=l19 lab=p2_up}
C {lab_wire.sym} 1980 280 0 0 {name=l20 lab=s2_up}
C {lab_pin.sym} 1940 140 0 0 {name=l21 lab=q_up}
C {lab_pin.sym} 1860 140 0 0 {name=l22 lab=ref}
C {lab_pin.sym} 2420 40 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 2420 240 0 1 {name=l24 lab=vss}
C {lab_pin.sym} 2380 240 0 0 {name=l25 lab=q_up}
C {lab_wire.sym} 1980 180 0 0 {name=l26 lab=x_up}
C {lab_pin.sym} 3260 40 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 3260 140 0 1 {name=l28 lab=vdd}
C {lab_pin.sym} 3260 240 0 1 {name=l29 lab=vss}
C {lab_wire.sym} 3260 80 0 0 {name=l30 lab=p3_up}
C {lab_pin.sym} 3220 40 0 0 {name=l31 lab=rst}
C {lab_pin.sym} 3700 240 0 1 {name=l32 lab=vss}
C {lab_pin.sym} 3660 240 0 0 {name=l33 lab=rst}
C {lab_wire.sym} 3260 180 0 0 {name=l34 lab=q_up}
C {lab_pin.sym} 4540 140 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 4540 240 0 1 {name=l36 lab=vss}
C {lab_pin.sym} 4980 140 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 4980 240 0 1 {name=l38 lab=vss}
C {lab_wire.sym} 4600 190 0 0 {name=l39 lab=qb_up}
C {lab_pin.sym} 5420 140 0 1 {name=l40 lab=vdd}
C {lab_pin.sym} 5420 240 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 5380 140 0 0 {name=l42 lab=vss}
C {lab_pin.sym} 5380 240 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 5860 140 0 1 {name=l44 lab=vdd}
C {lab_pin.sym} 5860 240 0 1 {name=l45 lab=vss}
C {lab_wire.sym} 5460 190 0 0 {name=l46 lab=a_up}
C {lab_pin.sym} 0 800 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 0 1320 0 0 {name=l48 lab=vss}
C {lab_pin.sym} 260 840 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 260 940 0 1 {name=l50 lab=vdd}
C {lab_pin.sym} 260 1040 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 260 1140 0 1 {name=l52 lab=vss}
C {lab_wire.sym} 260 880 0 0 {name=l53 lab=p1_dn}
C {lab_wire.sym} 260 1080 0 0 {name=l54 lab=s1_dn}
C {lab_wire.sym} 260 980 0 0 {name=l55 lab=m_dn}
C {lab_pin.sym} 220 940 0 0 {name=l56 lab=rst}
C {lab_pin.sym} 700 840 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 700 1040 0 1 {name=l58 lab=vss}
C {lab_pin.sym} 660 1040 0 0 {name=l59 lab=rst}
C {lab_pin.sym} 1140 940 0 1 {name=l60 lab=vdd}
C {lab_pin.sym} 1140 1040 0 1 {name=l61 lab=vss}
C {lab_wire.sym} 1200 990 0 0 {name=l62 lab=mb_dn}
C {lab_pin.sym} 1980 840 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 1980 940 0 1 {name=l64 lab=vdd}
C {lab_pin.sym} 1980 1040 0 1 {name=l65 lab=vss}
C {lab_pin.sym} 1980 1140 0 1 {name=l66 lab=vss}
C {lab_wire.sym} 1980 880 0 0 {name=l67 lab=p2_dn}
C {lab_wire.sym} 1980 1080 0 0 {name=l68 lab=s2_dn}
C {lab_pin.sym} 1940 940 0 0 {name=l69 lab=q_dn}
C {lab_pin.sym} 1860 940 0 0 {name=l70 lab=fb}
C {lab_pin.sym} 2420 840 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 2420 1040 0 1 {name=l72 lab=vss}
C {lab_pin.sym} 2380 1040 0 0 {name=l73 lab=q_dn}
C {lab_wire.sym} 1980 980 0 0 {name=l74 lab=x_dn}
C {lab_pin.sym} 3260 840 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 3260 940 0 1 {name=l76 lab=vdd}
C {lab_pin.sym} 3260 1040 0 1 {name=l77 lab=vss}
C {lab_wire.sym} 3260 880 0 0 {name=l78 lab=p3_dn}
C {lab_pin.sym} 3220 840 0 0 {name=l79 lab=rst}
C {lab_pin.sym} 3700 1040 0 1 {name=l80 lab=vss}
C {lab_pin.sym} 3660 1040 0 0 {name=l81 lab=rst}
C {lab_wire.sym} 3260 980 0 0 {name=l82 lab=q_dn}
C {lab_pin.sym} 4540 940 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 4540 1040 0 1 {name=l84 lab=vss}
C {lab_pin.sym} 4980 940 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 4980 1040 0 1 {name=l86 lab=vss}
C {lab_wire.sym} 4600 990 0 0 {name=l87 lab=qb_dn}
C {lab_pin.sym} 5420 940 0 1 {name=l88 lab=vdd}
C {lab_pin.sym} 5420 1040 0 1 {name=l89 lab=vss}
C {lab_pin.sym} 5380 940 0 0 {name=l90 lab=vss}
C {lab_pin.sym} 5380 1040 0 0 {name=l91 lab=vdd}
C {lab_pin.sym} 5860 940 0 1 {name=l92 lab=vdd}
C {lab_pin.sym} 5860 1040 0 1 {name=l93 lab=vss}
C {lab_wire.sym} 5460 990 0 0 {name=l94 lab=a_dn}
C {lab_pin.sym} 0 1600 0 0 {name=l95 lab=vdd}
C {lab_pin.sym} 0 2120 0 0 {name=l96 lab=vss}
C {lab_pin.sym} 260 1740 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} 260 1840 0 1 {name=l98 lab=vss}
C {lab_pin.sym} 260 1940 0 1 {name=l99 lab=vss}
C {lab_wire.sym} 260 1880 0 0 {name=l100 lab=r1}
C {lab_pin.sym} 100 1790 0 0 {name=l101 lab=q_up}
C {lab_pin.sym} 220 1940 0 0 {name=l102 lab=q_dn}
C {lab_pin.sym} 700 1740 0 1 {name=l103 lab=vdd}
C {lab_pin.sym} 660 1740 0 0 {name=l104 lab=q_dn}
C {lab_wire.sym} 760 1790 0 0 {name=l105 lab=rstb}
C {lab_pin.sym} 1460 1740 0 1 {name=l106 lab=vdd}
C {lab_pin.sym} 1460 1840 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 1900 1740 0 1 {name=l108 lab=vdd}
C {lab_pin.sym} 1900 1840 0 1 {name=l109 lab=vss}
C {lab_pin.sym} 2340 1740 0 1 {name=l110 lab=vdd}
C {lab_pin.sym} 2340 1840 0 1 {name=l111 lab=vss}
C {lab_wire.sym} 2520 1790 0 0 {name=l112 lab=rst}
C {lab_wire.sym} 1960 1790 0 0 {name=l113 lab=d2}
C {lab_wire.sym} 1520 1790 0 0 {name=l114 lab=d1}
N 0 0 6060 0 {lab=vdd}
N 0 520 6060 520 {lab=vss}
N 260 10 260 0 {lab=vdd}
N 260 70 260 90 {lab=p1_up}
N 260 90 260 110 {lab=p1_up}
N 260 170 260 190 {lab=m_up}
N 260 190 260 210 {lab=m_up}
N 260 270 260 290 {lab=s1_up}
N 260 290 260 310 {lab=s1_up}
N 260 370 260 520 {lab=vss}
N 140 40 220 40 {lab=ref}
N 140 240 220 240 {lab=ref}
N 140 40 140 140 {lab=ref}
N 140 140 140 240 {lab=ref}
N 0 140 140 140 {lab=ref}
N 700 10 700 0 {lab=vdd}
N 700 70 700 90 {lab=p1_up}
N 260 90 700 90 {lab=p1_up}
N 700 210 700 190 {lab=m_up}
N 700 270 700 520 {lab=vss}
N 260 190 700 190 {lab=m_up}
N 1140 110 1140 0 {lab=vdd}
N 1140 170 1140 190 {lab=mb_up}
N 1140 190 1140 210 {lab=mb_up}
N 1140 270 1140 520 {lab=vss}
N 1060 140 1100 140 {lab=m_up}
N 1060 240 1100 240 {lab=m_up}
N 1060 140 1060 190 {lab=m_up}
N 1060 190 1060 240 {lab=m_up}
N 700 190 1060 190 {lab=m_up}
N 1140 190 1240 190 {lab=mb_up}
N 1240 190 1240 440 {lab=mb_up}
N 1240 440 620 440 {lab=mb_up}
N 620 440 180 440 {lab=mb_up}
N 180 440 180 340 {lab=mb_up}
N 180 340 220 340 {lab=mb_up}
N 620 440 620 40 {lab=mb_up}
N 620 40 660 40 {lab=mb_up}
N 1980 10 1980 0 {lab=vdd}
N 1980 70 1980 90 {lab=p2_up}
N 1980 90 1980 110 {lab=p2_up}
N 1980 170 1980 190 {lab=x_up}
N 1980 190 1980 210 {lab=x_up}
N 1980 270 1980 290 {lab=s2_up}
N 1980 290 1980 310 {lab=s2_up}
N 1980 370 1980 520 {lab=vss}
N 1060 240 1060 480 {lab=m_up}
N 1060 480 1900 480 {lab=m_up}
N 1900 480 2340 480 {lab=m_up}
N 1900 480 1900 340 {lab=m_up}
N 1900 340 1940 340 {lab=m_up}
N 2340 480 2340 40 {lab=m_up}
N 2340 40 2380 40 {lab=m_up}
N 1860 40 1940 40 {lab=ref}
N 1860 240 1940 240 {lab=ref}
N 1860 40 1860 140 {lab=ref}
N 1860 140 1860 240 {lab=ref}
N 2420 10 2420 0 {lab=vdd}
N 2420 70 2420 90 {lab=p2_up}
N 1980 90 2420 90 {lab=p2_up}
N 2420 210 2420 190 {lab=x_up}
N 2420 270 2420 520 {lab=vss}
N 1980 190 2420 190 {lab=x_up}
N 3260 10 3260 0 {lab=vdd}
N 3260 70 3260 90 {lab=p3_up}
N 3260 90 3260 110 {lab=p3_up}
N 3260 170 3260 190 {lab=q_up}
N 3260 190 3260 210 {lab=q_up}
N 3260 270 3260 520 {lab=vss}
N 3180 140 3220 140 {lab=x_up}
N 3180 240 3220 240 {lab=x_up}
N 3180 140 3180 190 {lab=x_up}
N 3180 190 3180 240 {lab=x_up}
N 2420 190 3180 190 {lab=x_up}
N 3700 210 3700 190 {lab=q_up}
N 3700 270 3700 520 {lab=vss}
N 3260 190 3700 190 {lab=q_up}
N 4540 110 4540 0 {lab=vdd}
N 4540 170 4540 190 {lab=qb_up}
N 4540 190 4540 210 {lab=qb_up}
N 4540 270 4540 520 {lab=vss}
N 4460 140 4500 140 {lab=q_up}
N 4460 240 4500 240 {lab=q_up}
N 4460 140 4460 190 {lab=q_up}
N 4460 190 4460 240 {lab=q_up}
N 4460 240 4460 390 {lab=q_up}
N 3700 190 4460 190 {lab=q_up}
N 4980 110 4980 0 {lab=vdd}
N 4980 170 4980 190 {lab=up}
N 4980 190 4980 210 {lab=up}
N 4980 270 4980 520 {lab=vss}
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
N 5860 270 5860 520 {lab=vss}
N 5780 140 5820 140 {lab=a_up}
N 5780 240 5820 240 {lab=a_up}
N 5780 140 5780 190 {lab=a_up}
N 5780 190 5780 240 {lab=a_up}
N 5420 190 5780 190 {lab=a_up}
N 5860 190 6040 190 {lab=upb}
N 0 800 6060 800 {lab=vdd}
N 0 1320 6060 1320 {lab=vss}
N 260 810 260 800 {lab=vdd}
N 260 870 260 890 {lab=p1_dn}
N 260 890 260 910 {lab=p1_dn}
N 260 970 260 990 {lab=m_dn}
N 260 990 260 1010 {lab=m_dn}
N 260 1070 260 1090 {lab=s1_dn}
N 260 1090 260 1110 {lab=s1_dn}
N 260 1170 260 1320 {lab=vss}
N 140 840 220 840 {lab=fb}
N 140 1040 220 1040 {lab=fb}
N 140 840 140 940 {lab=fb}
N 140 940 140 1040 {lab=fb}
N 0 940 140 940 {lab=fb}
N 700 810 700 800 {lab=vdd}
N 700 870 700 890 {lab=p1_dn}
N 260 890 700 890 {lab=p1_dn}
N 700 1010 700 990 {lab=m_dn}
N 700 1070 700 1320 {lab=vss}
N 260 990 700 990 {lab=m_dn}
N 1140 910 1140 800 {lab=vdd}
N 1140 970 1140 990 {lab=mb_dn}
N 1140 990 1140 1010 {lab=mb_dn}
N 1140 1070 1140 1320 {lab=vss}
N 1060 940 1100 940 {lab=m_dn}
N 1060 1040 1100 1040 {lab=m_dn}
N 1060 940 1060 990 {lab=m_dn}
N 1060 990 1060 1040 {lab=m_dn}
N 700 990 1060 990 {lab=m_dn}
N 1140 990 1240 990 {lab=mb_dn}
N 1240 990 1240 1240 {lab=mb_dn}
N 1240 1240 620 1240 {lab=mb_dn}
N 620 1240 180 1240 {lab=mb_dn}
N 180 1240 180 1140 {lab=mb_dn}
N 180 1140 220 1140 {lab=mb_dn}
N 620 1240 620 840 {lab=mb_dn}
N 620 840 660 840 {lab=mb_dn}
N 1980 810 1980 800 {lab=vdd}
N 1980 870 1980 890 {lab=p2_dn}
N 1980 890 1980 910 {lab=p2_dn}
N 1980 970 1980 990 {lab=x_dn}
N 1980 990 1980 1010 {lab=x_dn}
N 1980 1070 1980 1090 {lab=s2_dn}
N 1980 1090 1980 1110 {lab=s2_dn}
N 1980 1170 1980 1320 {lab=vss}
N 1060 1040 1060 1280 {lab=m_dn}
N 1060 1280 1900 1280 {lab=m_dn}
N 1900 1280 2340 1280 {lab=m_dn}
N 1900 1280 1900 1140 {lab=m_dn}
N 1900 1140 1940 1140 {lab=m_dn}
N 2340 1280 2340 840 {lab=m_dn}
N 2340 840 2380 840 {lab=m_dn}
N 1860 840 1940 840 {lab=fb}
N 1860 1040 1940 1040 {lab=fb}
N 1860 840 1860 940 {lab=fb}
N 1860 940 1860 1040 {lab=fb}
N 2420 810 2420 800 {lab=vdd}
N 2420 870 2420 890 {lab=p2_dn}
N 1980 890 2420 890 {lab=p2_dn}
N 2420 1010 2420 990 {lab=x_dn}
N 2420 1070 2420 1320 {lab=vss}
N 1980 990 2420 990 {lab=x_dn}
N 3260 810 3260 800 {lab=vdd}
N 3260 870 3260 890 {lab=p3_dn}
N 3260 890 3260 910 {lab=p3_dn}
N 3260 970 3260 990 {lab=q_dn}
N 3260 990 3260 1010 {lab=q_dn}
N 3260 1070 3260 1320 {lab=vss}
N 3180 940 3220 940 {lab=x_dn}
N 3180 1040 3220 1040 {lab=x_dn}
N 3180 940 3180 990 {lab=x_dn}
N 3180 990 3180 1040 {lab=x_dn}
N 2420 990 3180 990 {lab=x_dn}
N 3700 1010 3700 990 {lab=q_dn}
N 3700 1070 3700 1320 {lab=vss}
N 3260 990 3700 990 {lab=q_dn}
N 4540 910 4540 800 {lab=vdd}
N 4540 970 4540 990 {lab=qb_dn}
N 4540 990 4540 1010 {lab=qb_dn}
N 4540 1070 4540 1320 {lab=vss}
N 4460 940 4500 940 {lab=q_dn}
N 4460 1040 4500 1040 {lab=q_dn}
N 4460 940 4460 990 {lab=q_dn}
N 4460 990 4460 1040 {lab=q_dn}
N 4460 1040 4460 1190 {lab=q_dn}
N 3700 990 4460 990 {lab=q_dn}
N 4980 910 4980 800 {lab=vdd}
N 4980 970 4980 990 {lab=dn}
N 4980 990 4980 1010 {lab=dn}
N 4980 1070 4980 1320 {lab=vss}
N 4900 940 4940 940 {lab=qb_dn}
N 4900 1040 4940 1040 {lab=qb_dn}
N 4900 940 4900 990 {lab=qb_dn}
N 4900 990 4900 1040 {lab=qb_dn}
N 4540 990 4900 990 {lab=qb_dn}
N 4980 990 5160 990 {lab=dn}
N 5420 910 5420 890 {lab=q_dn}
N 5420 970 5420 990 {lab=a_dn}
N 5420 1010 5420 990 {lab=a_dn}
N 5420 1070 5420 1090 {lab=q_dn}
N 4460 1190 5280 1190 {lab=q_dn}
N 5280 1190 5280 1090 {lab=q_dn}
N 5280 1090 5280 890 {lab=q_dn}
N 5280 890 5420 890 {lab=q_dn}
N 5280 1090 5420 1090 {lab=q_dn}
N 5860 910 5860 800 {lab=vdd}
N 5860 970 5860 990 {lab=dnb}
N 5860 990 5860 1010 {lab=dnb}
N 5860 1070 5860 1320 {lab=vss}
N 5780 940 5820 940 {lab=a_dn}
N 5780 1040 5820 1040 {lab=a_dn}
N 5780 940 5780 990 {lab=a_dn}
N 5780 990 5780 1040 {lab=a_dn}
N 5420 990 5780 990 {lab=a_dn}
N 5860 990 6040 990 {lab=dnb}
N 0 1600 2720 1600 {lab=vdd}
N 0 2120 2720 2120 {lab=vss}
N 260 1710 260 1600 {lab=vdd}
N 260 1770 260 1790 {lab=rstb}
N 260 1790 260 1810 {lab=rstb}
N 260 1870 260 1890 {lab=r1}
N 260 1890 260 1910 {lab=r1}
N 260 1970 260 2120 {lab=vss}
N 180 1740 220 1740 {lab=q_up}
N 180 1840 220 1840 {lab=q_up}
N 180 1740 180 1790 {lab=q_up}
N 180 1790 180 1840 {lab=q_up}
N 100 1790 180 1790 {lab=q_up}
N 700 1710 700 1600 {lab=vdd}
N 700 1770 700 1790 {lab=rstb}
N 260 1790 700 1790 {lab=rstb}
N 1460 1710 1460 1600 {lab=vdd}
N 1460 1770 1460 1790 {lab=d1}
N 1460 1790 1460 1810 {lab=d1}
N 1460 1870 1460 2120 {lab=vss}
N 1380 1740 1420 1740 {lab=rstb}
N 1380 1840 1420 1840 {lab=rstb}
N 1380 1740 1380 1790 {lab=rstb}
N 1380 1790 1380 1840 {lab=rstb}
N 700 1790 1380 1790 {lab=rstb}
N 1900 1710 1900 1600 {lab=vdd}
N 1900 1770 1900 1790 {lab=d2}
N 1900 1790 1900 1810 {lab=d2}
N 1900 1870 1900 2120 {lab=vss}
N 1820 1740 1860 1740 {lab=d1}
N 1820 1840 1860 1840 {lab=d1}
N 1820 1740 1820 1790 {lab=d1}
N 1820 1790 1820 1840 {lab=d1}
N 1460 1790 1820 1790 {lab=d1}
N 2340 1710 2340 1600 {lab=vdd}
N 2340 1770 2340 1790 {lab=rst}
N 2340 1790 2340 1810 {lab=rst}
N 2340 1870 2340 2120 {lab=vss}
N 2260 1740 2300 1740 {lab=d2}
N 2260 1840 2300 1840 {lab=d2}
N 2260 1740 2260 1790 {lab=d2}
N 2260 1790 2260 1840 {lab=d2}
N 1900 1790 2260 1790 {lab=d2}
N 2340 1790 2520 1790 {lab=rst}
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
C {nfet.sym} 240 1040 0 0 {name=ND1 model=nmos_lvt nfin=2 l=20n}
C {nfet.sym} 240 1140 0 0 {name=ND2 model=nmos_lvt nfin=2 l=20n}
C {nfet.sym} 680 1040 0 0 {name=ND3 model=nmos_lvt nfin=2 l=20n}
C {pfet.sym} 240 840 2 1 {name=ND4 model=pmos_lvt nfin=2 l=20n}
C {pfet.sym} 680 840 2 1 {name=ND5 model=pmos_lvt nfin=2 l=20n}
C {pfet.sym} 240 940 2 1 {name=ND6 model=pmos_lvt nfin=2 l=20n}
C {pfet.sym} 1120 940 2 1 {name=ND7 model=pmos_lvt nfin=1 l=20n}
C {nfet.sym} 1120 1040 0 0 {name=ND8 model=nmos_lvt nfin=1 l=20n}
C {nfet.sym} 1960 1040 0 0 {name=ND9 model=nmos_lvt nfin=2 l=20n}
C {nfet.sym} 1960 1140 0 0 {name=ND10 model=nmos_lvt nfin=2 l=20n}
C {nfet.sym} 2400 1040 0 0 {name=ND11 model=nmos_lvt nfin=2 l=20n}
C {pfet.sym} 1960 840 2 1 {name=ND12 model=pmos_lvt nfin=2 l=20n}
C {pfet.sym} 2400 840 2 1 {name=ND13 model=pmos_lvt nfin=2 l=20n}
C {pfet.sym} 1960 940 2 1 {name=ND14 model=pmos_lvt nfin=2 l=20n}
C {nfet.sym} 3680 1040 0 0 {name=ND15 model=nmos_lvt nfin=2 l=20n}
C {nfet.sym} 3240 1040 0 0 {name=ND16 model=nmos_lvt nfin=2 l=20n}
C {pfet.sym} 3240 840 2 1 {name=ND17 model=pmos_lvt nfin=3 l=20n}
C {pfet.sym} 3240 940 2 1 {name=ND18 model=pmos_lvt nfin=3 l=20n}
C {pfet.sym} 4520 940 2 1 {name=ND19 model=pmos_lvt nfin=2 l=20n}
C {nfet.sym} 4520 1040 0 0 {name=ND20 model=nmos_lvt nfin=2 l=20n}
C {pfet.sym} 4960 940 2 1 {name=ND21 model=pmos_lvt nfin=4 l=20n}
C {nfet.sym} 4960 1040 0 0 {name=ND22 model=nmos_lvt nfin=4 l=20n}
C {nfet.sym} 5400 1040 0 0 {name=ND23 model=nmos_lvt nfin=2 l=20n}
C {pfet.sym} 5400 940 2 1 {name=ND24 model=pmos_lvt nfin=2 l=20n}
C {pfet.sym} 5840 940 2 1 {name=ND25 model=pmos_lvt nfin=4 l=20n}
C {nfet.sym} 5840 1040 0 0 {name=ND26 model=nmos_lvt nfin=4 l=20n}
C {nfet.sym} 240 1840 0 0 {name=NR1 model=nmos_lvt nfin=2 l=20n}
C {nfet.sym} 240 1940 0 0 {name=NR2 model=nmos_lvt nfin=2 l=20n}
C {pfet.sym} 240 1740 2 1 {name=NR3 model=pmos_lvt nfin=2 l=20n}
C {pfet.sym} 680 1740 2 1 {name=NR4 model=pmos_lvt nfin=2 l=20n}
C {pfet.sym} 1440 1740 2 1 {name=NR5 model=pmos_lvt nfin=1 l=40n}
C {nfet.sym} 1440 1840 0 0 {name=NR6 model=nmos_lvt nfin=1 l=40n}
C {pfet.sym} 1880 1740 2 1 {name=NR7 model=pmos_lvt nfin=1 l=40n}
C {nfet.sym} 1880 1840 0 0 {name=NR8 model=nmos_lvt nfin=1 l=40n}
C {pfet.sym} 2320 1740 2 1 {name=NR9 model=pmos_lvt nfin=3 l=20n}
C {nfet.sym} 2320 1840 0 0 {name=NR10 model=nmos_lvt nfin=3 l=20n}
C {ipin.sym} 0 140 0 0 {name=p1 lab=ref}
C {ipin.sym} 0 940 0 0 {name=p2 lab=fb}
C {opin.sym} 5160 190 0 0 {name=p3 lab=up}
C {opin.sym} 6040 190 0 0 {name=p4 lab=upb}
C {opin.sym} 5160 990 0 0 {name=p5 lab=dn}
C {opin.sym} 6040 990 0 0 {name=p6 lab=dnb}
C {iopin.sym} 0 0 2 0 {name=p7 lab=vdd}
C {iopin.sym} 0 520 2 0 {name=p8 lab=vss}
