v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {divider_latch.sch   Count select latch} 0 -260 0 0 0.4 0.4 {}
T {pass pair} 100 -60 0 0 0.25 0.25 {}
T {open in the first two counts} 460 135 0 0 0.15 0.15 {}
T {open in the first two counts} 460 235 0 0 0.15 0.15 {}
T {output and feedback inverters, keeper pair} 760 -60 0 0 0.25 0.25 {}
T {1 fin: drives one AOI input} 1020 135 0 0 0.15 0.15 {}
T {1 fin: drives one AOI input} 1020 235 0 0 0.15 0.15 {}
T {minimum keeper} 1460 135 0 0 0.15 0.15 {}
T {minimum keeper} 1460 235 0 0 0.15 0.15 {}
T {keeper gate, off while transparent} 2020 135 0 0 0.15 0.15 {}
T {keeper gate, off while transparent} 2020 235 0 0 0.15 0.15 {}
C {lab_pin.sym} 360 140 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 360 240 0 1 {name=l2 lab=vss}
C {lab_pin.sym} 320 140 0 0 {name=l3 lab=enb}
C {lab_pin.sym} 320 240 0 0 {name=l4 lab=en}
C {lab_pin.sym} 60 580 0 1 {name=l5 lab=en}
C {lab_pin.sym} 60 640 0 1 {name=l6 lab=enb}
C {lab_pin.sym} 920 140 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 920 240 0 1 {name=l8 lab=vss}
C {lab_wire.sym} 420 190 0 0 {name=l9 lab=m}
C {lab_wire.sym} 980 190 0 0 {name=l10 lab=q}
C {lab_pin.sym} 1360 140 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 1360 240 0 1 {name=l12 lab=vss}
C {lab_wire.sym} 1420 190 0 0 {name=l13 lab=m_f}
C {lab_pin.sym} 2180 190 0 0 {name=l14 lab=q}
C {lab_pin.sym} 1920 140 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 1920 240 0 1 {name=l16 lab=vss}
C {lab_pin.sym} 1880 140 0 0 {name=l17 lab=en}
C {lab_pin.sym} 1880 240 0 0 {name=l18 lab=enb}
N 0 0 2200 0 {lab=vdd}
N 0 520 2200 520 {lab=vss}
N 360 110 360 90 {lab=d}
N 360 170 360 190 {lab=m}
N 360 210 360 190 {lab=m}
N 360 270 360 290 {lab=d}
N 220 90 220 190 {lab=d}
N 220 190 220 290 {lab=d}
N 220 90 360 90 {lab=d}
N 220 290 360 290 {lab=d}
N 0 190 220 190 {lab=d}
N 0 580 60 580 {lab=en}
N 0 640 60 640 {lab=enb}
N 920 110 920 0 {lab=vdd}
N 920 170 920 190 {lab=q}
N 920 190 920 210 {lab=q}
N 920 270 920 520 {lab=vss}
N 840 140 880 140 {lab=m}
N 840 240 880 240 {lab=m}
N 840 140 840 190 {lab=m}
N 840 190 840 240 {lab=m}
N 360 190 800 190 {lab=m}
N 800 190 840 190 {lab=m}
N 920 190 1020 190 {lab=q}
N 1360 110 1360 0 {lab=vdd}
N 1360 170 1360 190 {lab=m_f}
N 1360 190 1360 210 {lab=m_f}
N 1360 270 1360 520 {lab=vss}
N 1280 140 1320 140 {lab=q}
N 1280 240 1320 240 {lab=q}
N 1280 140 1280 190 {lab=q}
N 1280 190 1280 240 {lab=q}
N 1360 190 1460 190 {lab=m_f}
N 1020 190 1280 190 {lab=q}
N 2180 190 2260 190 {lab=q}
N 1920 110 1920 90 {lab=m_f}
N 1920 170 1920 190 {lab=m}
N 1920 210 1920 190 {lab=m}
N 1920 270 1920 290 {lab=m_f}
N 1780 90 1780 190 {lab=m_f}
N 1780 190 1780 290 {lab=m_f}
N 1780 90 1920 90 {lab=m_f}
N 1780 290 1920 290 {lab=m_f}
N 1460 190 1780 190 {lab=m_f}
N 1920 190 2020 190 {lab=m}
N 2020 190 2020 450 {lab=m}
N 2020 450 800 450 {lab=m}
N 800 450 800 190 {lab=m}
C {nfet.sym} 340 240 0 0 {name=N1 model=nmos_lvt nfin=1 l=20n}
C {pfet.sym} 340 140 2 1 {name=N2 model=pmos_lvt nfin=1 l=20n}
C {pfet.sym} 900 140 2 1 {name=N3 model=pmos_lvt nfin=1 l=20n}
C {nfet.sym} 900 240 0 0 {name=N4 model=nmos_lvt nfin=1 l=20n}
C {pfet.sym} 1340 140 2 1 {name=N5 model=pmos_lvt nfin=1 l=20n}
C {nfet.sym} 1340 240 0 0 {name=N6 model=nmos_lvt nfin=1 l=20n}
C {nfet.sym} 1900 240 0 0 {name=N7 model=nmos_lvt nfin=1 l=20n}
C {pfet.sym} 1900 140 2 1 {name=N8 model=pmos_lvt nfin=1 l=20n}
C {ipin.sym} 0 190 0 0 {name=p1 lab=d}
C {ipin.sym} 0 580 0 0 {name=p2 lab=en}
C {ipin.sym} 0 640 0 0 {name=p3 lab=enb}
C {opin.sym} 2260 190 0 0 {name=p4 lab=q}
C {iopin.sym} 0 0 2 0 {name=p5 lab=vdd}
C {iopin.sym} 0 520 2 0 {name=p6 lab=vss}
