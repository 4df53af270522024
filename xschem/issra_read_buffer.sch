v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {issra_read_buffer} 40 -80 0 0 0.5 0.5 {}
T {sense inverter and keeper on VDDP} 40 -40 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 100 0 0 {name=MSP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {weak against the NMOS, so the threshold sits low and a rising RBL, the slower edge, is sensed early} 60 160 0 0 0.15 0.15 {}
C {lab_pin.sym} 120 70 0 0 {name=l1 lab=VDDP}
C {lab_pin.sym} 80 100 0 0 {name=l2 lab=RBL}
C {lab_pin.sym} 120 130 0 0 {name=l3 lab=SN}
C {lab_pin.sym} 120 100 0 0 {name=l4 lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 100 0 0 {name=MSN l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {twice the PMOS for the low threshold} 460 160 0 0 0.15 0.15 {}
C {lab_pin.sym} 520 70 0 0 {name=l5 lab=SN}
C {lab_pin.sym} 480 100 0 0 {name=l6 lab=RBL}
C {lab_pin.sym} 520 130 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 520 100 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 360 0 0 {name=MKP1 l=1.0u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {always on; a read of 0 overturns it at sf, 0 C, and it holds RBL against 15 leaking cells at fast} 60 420 0 0 0.15 0.15 {}
C {lab_pin.sym} 120 330 0 0 {name=l9 lab=VDDP}
C {lab_pin.sym} 80 360 0 0 {name=l10 lab=VSS}
C {lab_pin.sym} 120 390 0 0 {name=l11 lab=KP}
C {lab_pin.sym} 120 360 0 0 {name=l12 lab=VDDP}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 360 0 0 {name=MKP2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {keeper switch, minimum} 460 420 0 0 0.15 0.15 {}
C {lab_pin.sym} 520 330 0 0 {name=l13 lab=KP}
C {lab_pin.sym} 480 360 0 0 {name=l14 lab=SN}
C {lab_pin.sym} 520 390 0 0 {name=l15 lab=RBL}
C {lab_pin.sym} 520 360 0 0 {name=l16 lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 620 0 0 {name=MKN2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {keeper switch, minimum} 60 680 0 0 0.15 0.15 {}
C {lab_pin.sym} 120 590 0 0 {name=l17 lab=RBL}
C {lab_pin.sym} 80 620 0 0 {name=l18 lab=SN}
C {lab_pin.sym} 120 650 0 0 {name=l19 lab=KN}
C {lab_pin.sym} 120 620 0 0 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 620 0 0 {name=MKN1 l=2.0u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {always on; a read of 1 overturns it at fs, 85 C} 460 680 0 0 0.15 0.15 {}
C {lab_pin.sym} 520 590 0 0 {name=l21 lab=KN}
C {lab_pin.sym} 480 620 0 0 {name=l22 lab=VDDP}
C {lab_pin.sym} 520 650 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 520 620 0 0 {name=l24 lab=VSS}
T {QB driver on VDD, forced low by ISO} 1040 -40 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 100 0 0 {name=MQIP l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {ISO at a gate, on VDD} 1060 160 0 0 0.15 0.15 {}
C {lab_pin.sym} 1120 70 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 1080 100 0 0 {name=l26 lab=ISO}
C {lab_pin.sym} 1120 130 0 0 {name=l27 lab=QO}
C {lab_pin.sym} 1120 100 0 0 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 100 0 0 {name=MQSP l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {two in series raise QB, one inv_1 and 10 fF} 1460 160 0 0 0.15 0.15 {}
C {lab_pin.sym} 1520 70 0 0 {name=l29 lab=QO}
C {lab_pin.sym} 1480 100 0 0 {name=l30 lab=SN}
C {lab_pin.sym} 1520 130 0 0 {name=l31 lab=QB}
C {lab_pin.sym} 1520 100 0 0 {name=l32 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 360 0 0 {name=MQSN l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {QB falls} 1060 420 0 0 0.15 0.15 {}
C {lab_pin.sym} 1120 330 0 0 {name=l33 lab=QB}
C {lab_pin.sym} 1080 360 0 0 {name=l34 lab=SN}
C {lab_pin.sym} 1120 390 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 1120 360 0 0 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 360 0 0 {name=MQIN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {holds QB low while isolated} 1460 420 0 0 0.15 0.15 {}
C {lab_pin.sym} 1520 330 0 0 {name=l37 lab=QB}
C {lab_pin.sym} 1480 360 0 0 {name=l38 lab=ISO}
C {lab_pin.sym} 1520 390 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 1520 360 0 0 {name=l40 lab=VSS}
C {iopin.sym} 2140 60 0 0 {name=p1 lab=RBL}
C {ipin.sym} 2140 90 0 0 {name=p2 lab=ISO}
C {opin.sym} 2140 120 0 0 {name=p3 lab=QB}
C {iopin.sym} 2140 150 0 0 {name=p4 lab=VDDP}
C {iopin.sym} 2140 180 0 0 {name=p5 lab=VDD}
C {iopin.sym} 2140 210 0 0 {name=p6 lab=VSS}
