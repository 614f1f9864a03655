v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pfd.sch   Tri-state phase-frequency detector} 0 -360 0 0 0.4 0.4 {}
T {ref flop} 100 -200 0 0 0.25 0.25 {}
T {fb flop} 100 260 0 0 0.25 0.25 {}
T {reset} 100 720 0 0 0.25 0.25 {}
T {a short rst pulse clears both flops once both are set;} 500 850 0 0 0.15 0.15 {}
T {its width is set inside pfd_reset} 500 870 0 0 0.15 0.15 {}
C {lab_pin.sym} 340 -80 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 340 80 0 1 {name=l2 lab=vss}
C {lab_pin.sym} 740 -100 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 740 100 0 1 {name=l4 lab=vss}
C {lab_pin.sym} 1140 -80 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 1140 80 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 1580 -80 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 1580 80 0 1 {name=l8 lab=vss}
C {lab_wire.sym} 540 0 0 0 {name=l9 lab=m_up}
C {lab_wire.sym} 900 0 0 0 {name=l10 lab=x_up}
C {lab_wire.sym} 1360 0 0 0 {name=l11 lab=q_up}
C {lab_pin.sym} 640 40 0 0 {name=l12 lab=q_up}
C {lab_pin.sym} 240 20 0 0 {name=l13 lab=rst}
C {lab_pin.sym} 1040 20 0 0 {name=l14 lab=rst}
C {lab_pin.sym} 340 380 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 340 540 0 1 {name=l16 lab=vss}
C {lab_pin.sym} 740 360 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 740 560 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 1140 380 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 1140 540 0 1 {name=l20 lab=vss}
C {lab_pin.sym} 1580 380 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 1580 540 0 1 {name=l22 lab=vss}
C {lab_wire.sym} 540 460 0 0 {name=l23 lab=m_dn}
C {lab_wire.sym} 900 460 0 0 {name=l24 lab=x_dn}
C {lab_wire.sym} 1360 460 0 0 {name=l25 lab=q_dn}
C {lab_pin.sym} 640 500 0 0 {name=l26 lab=q_dn}
C {lab_pin.sym} 240 480 0 0 {name=l27 lab=rst}
C {lab_pin.sym} 1040 480 0 0 {name=l28 lab=rst}
C {lab_pin.sym} 340 820 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 340 980 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 240 880 0 0 {name=l31 lab=q_up}
C {lab_pin.sym} 240 920 0 0 {name=l32 lab=q_dn}
C {lab_pin.sym} 440 900 0 1 {name=l33 lab=rst}
N 0 -100 200 -100 {lab=ref}
N 200 -100 200 -20 {lab=ref}
N 200 -20 240 -20 {lab=ref}
N 200 -100 600 -100 {lab=ref}
N 600 -100 600 -40 {lab=ref}
N 600 -40 640 -40 {lab=ref}
N 440 0 640 0 {lab=m_up}
N 840 0 940 0 {lab=x_up}
N 940 0 940 -20 {lab=x_up}
N 940 -20 1040 -20 {lab=x_up}
N 1240 0 1480 0 {lab=q_up}
N 1680 -20 1760 -20 {lab=up}
N 1680 20 1760 20 {lab=upb}
N 0 360 200 360 {lab=fb}
N 200 360 200 440 {lab=fb}
N 200 440 240 440 {lab=fb}
N 200 360 600 360 {lab=fb}
N 600 360 600 420 {lab=fb}
N 600 420 640 420 {lab=fb}
N 440 460 640 460 {lab=m_dn}
N 840 460 940 460 {lab=x_dn}
N 940 460 940 440 {lab=x_dn}
N 940 440 1040 440 {lab=x_dn}
N 1240 460 1480 460 {lab=q_dn}
N 1680 440 1760 440 {lab=dn}
N 1680 480 1760 480 {lab=dnb}
C {pfd_master.sym} 340 0 0 0 {name=xmaster_up}
C {pfd_slave.sym} 740 0 0 0 {name=xslave_up}
C {pfd_nor.sym} 1140 0 0 0 {name=xnor_up}
C {pfd_output.sym} 1580 0 0 0 {name=xout_up}
C {pfd_master.sym} 340 460 0 0 {name=xmaster_dn}
C {pfd_slave.sym} 740 460 0 0 {name=xslave_dn}
C {pfd_nor.sym} 1140 460 0 0 {name=xnor_dn}
C {pfd_output.sym} 1580 460 0 0 {name=xout_dn}
C {pfd_reset.sym} 340 900 0 0 {name=xreset}
C {ipin.sym} 0 -100 0 0 {name=p1 lab=ref}
C {ipin.sym} 0 360 0 0 {name=p2 lab=fb}
C {opin.sym} 1760 -20 0 0 {name=p3 lab=up}
C {opin.sym} 1760 20 0 0 {name=p4 lab=upb}
C {opin.sym} 1760 440 0 0 {name=p5 lab=dn}
C {opin.sym} 1760 480 0 0 {name=p6 lab=dnb}
C {iopin.sym} 0 -280 2 0 {name=p7 lab=vdd}
C {iopin.sym} 0 1100 2 0 {name=p8 lab=vss}
