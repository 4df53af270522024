v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {issra_bitcell} 40 -80 0 0 0.5 0.5 {}
T {6T core} 40 -40 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 100 0 0 {name=MPU1 l=0.26u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum width; 0.26 um length cuts PMOS leakage about 6x and weakens it against the access device for writing} 60 160 0 0 0.15 0.15 {}
C {lab_pin.sym} 120 70 0 0 {name=l1 lab=VDDA}
C {lab_pin.sym} 80 100 0 0 {name=l2 lab=QB}
C {lab_pin.sym} 120 130 0 0 {name=l3 lab=Q}
C {lab_pin.sym} 120 100 0 0 {name=l4 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 300 0 0 {name=MPD1 l=0.13u w=0.20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {hold only, reads are decoupled; equal to the access device} 60 360 0 0 0.15 0.15 {}
C {lab_pin.sym} 120 270 0 0 {name=l5 lab=Q}
C {lab_pin.sym} 80 300 0 0 {name=l6 lab=QB}
C {lab_pin.sym} 120 330 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 120 300 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 100 0 0 {name=MPU2 l=0.26u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as MPU1} 460 160 0 0 0.15 0.15 {}
C {lab_pin.sym} 520 70 0 0 {name=l9 lab=VDDA}
C {lab_pin.sym} 480 100 0 0 {name=l10 lab=Q}
C {lab_pin.sym} 520 130 0 0 {name=l11 lab=QB}
C {lab_pin.sym} 520 100 0 0 {name=l12 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 300 0 0 {name=MPD2 l=0.13u w=0.20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MPD1} 460 360 0 0 0.15 0.15 {}
C {lab_pin.sym} 520 270 0 0 {name=l13 lab=QB}
C {lab_pin.sym} 480 300 0 0 {name=l14 lab=Q}
C {lab_pin.sym} 520 330 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 520 300 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 100 0 0 {name=MAX1 l=0.13u w=0.20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {write access; 0.20 um beats the long pull-up at sf, 1.08 V, with mismatch} 860 160 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 70 0 0 {name=l17 lab=WBL}
C {lab_pin.sym} 880 100 0 0 {name=l18 lab=WWL}
C {lab_pin.sym} 920 130 0 0 {name=l19 lab=Q}
C {lab_pin.sym} 920 100 0 0 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 300 0 0 {name=MAX2 l=0.13u w=0.20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MAX1} 860 360 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 270 0 0 {name=l21 lab=WBLB}
C {lab_pin.sym} 880 300 0 0 {name=l22 lab=WWL}
C {lab_pin.sym} 920 330 0 0 {name=l23 lab=QB}
C {lab_pin.sym} 920 300 0 0 {name=l24 lab=VSS}
T {read inverter, input QB, output RD = Q} 1240 -40 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 100 0 0 {name=MRP l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {0.30 um: charges the read bitline in under a nanosecond at slow with the gate below} 1260 160 0 0 0.15 0.15 {}
C {lab_pin.sym} 1320 70 0 0 {name=l25 lab=VDDA}
C {lab_pin.sym} 1280 100 0 0 {name=l26 lab=QB}
C {lab_pin.sym} 1320 130 0 0 {name=l27 lab=RD}
C {lab_pin.sym} 1320 100 0 0 {name=l28 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 300 0 0 {name=MRN l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {0.30 um, the same width enters the retention leakage budget} 1260 360 0 0 0.15 0.15 {}
C {lab_pin.sym} 1320 270 0 0 {name=l29 lab=RD}
C {lab_pin.sym} 1280 300 0 0 {name=l30 lab=QB}
C {lab_pin.sym} 1320 330 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 1320 300 0 0 {name=l32 lab=VSS}
T {transmission gate onto RBL} 1640 -40 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 100 0 0 {name=MTN l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {0.30 um, matched to the read inverter} 1660 160 0 0 0.15 0.15 {}
C {lab_pin.sym} 1720 70 0 0 {name=l33 lab=RD}
C {lab_pin.sym} 1680 100 0 0 {name=l34 lab=RWL}
C {lab_pin.sym} 1720 130 0 0 {name=l35 lab=RBL}
C {lab_pin.sym} 1720 100 0 0 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 300 0 0 {name=MTP l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {0.30 um, passes the full high level} 1660 360 0 0 0.15 0.15 {}
C {lab_pin.sym} 1720 270 0 0 {name=l37 lab=RD}
C {lab_pin.sym} 1680 300 0 0 {name=l38 lab=RWLB}
C {lab_pin.sym} 1720 330 0 0 {name=l39 lab=RBL}
C {lab_pin.sym} 1720 300 0 0 {name=l40 lab=VDDA}
C {iopin.sym} 2000 60 0 0 {name=p1 lab=WBL}
C {iopin.sym} 2000 90 0 0 {name=p2 lab=WBLB}
C {ipin.sym} 2000 120 0 0 {name=p3 lab=WWL}
C {ipin.sym} 2000 150 0 0 {name=p4 lab=RWL}
C {ipin.sym} 2000 180 0 0 {name=p5 lab=RWLB}
C {opin.sym} 2000 210 0 0 {name=p6 lab=RBL}
C {iopin.sym} 2000 240 0 0 {name=p7 lab=VDDA}
C {iopin.sym} 2000 270 0 0 {name=p8 lab=VSS}
