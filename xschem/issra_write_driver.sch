v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {issra_write_driver} 40 -80 0 0 0.5 0.5 {}
T {latch clock, closes at once at the rising CLKA edge and opens on the shared timer after the falling one} 40 40 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 100 0 0 {name=MCKP l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum, two latch gates load it} 60 160 0 0 0.15 0.15 {}
C {lab_pin.sym} 120 70 0 0 {name=l1 lab=VDDP}
C {lab_pin.sym} 80 100 0 0 {name=l2 lab=OPEN}
C {lab_pin.sym} 120 130 0 0 {name=l3 lab=HOLD}
C {lab_pin.sym} 120 100 0 0 {name=l4 lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 300 0 0 {name=MCKN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum} 60 360 0 0 0.15 0.15 {}
C {lab_pin.sym} 120 270 0 0 {name=l5 lab=HOLD}
C {lab_pin.sym} 80 300 0 0 {name=l6 lab=OPEN}
C {lab_pin.sym} 120 330 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 120 300 0 0 {name=l8 lab=VSS}
T {data latch, transparent while OPEN is high} 460 40 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 100 0 0 {name=MIP1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {clocked input inverter, DA sees gates only, minimum} 480 160 0 0 0.15 0.15 {}
C {lab_pin.sym} 540 70 0 0 {name=l9 lab=VDDP}
C {lab_pin.sym} 500 100 0 0 {name=l10 lab=DA}
C {lab_pin.sym} 540 130 0 0 {name=l11 lab=IP}
C {lab_pin.sym} 540 100 0 0 {name=l12 lab=VDDP}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 300 0 0 {name=MIP2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {on while OPEN is high} 480 360 0 0 0.15 0.15 {}
C {lab_pin.sym} 540 270 0 0 {name=l13 lab=IP}
C {lab_pin.sym} 500 300 0 0 {name=l14 lab=HOLD}
C {lab_pin.sym} 540 330 0 0 {name=l15 lab=DN}
C {lab_pin.sym} 540 300 0 0 {name=l16 lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 500 0 0 {name=MIN2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {on while OPEN is high} 480 560 0 0 0.15 0.15 {}
C {lab_pin.sym} 540 470 0 0 {name=l17 lab=DN}
C {lab_pin.sym} 500 500 0 0 {name=l18 lab=OPEN}
C {lab_pin.sym} 540 530 0 0 {name=l19 lab=IN}
C {lab_pin.sym} 540 500 0 0 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 700 0 0 {name=MIN1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum} 480 760 0 0 0.15 0.15 {}
C {lab_pin.sym} 540 670 0 0 {name=l21 lab=IN}
C {lab_pin.sym} 500 700 0 0 {name=l22 lab=DA}
C {lab_pin.sym} 540 730 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 540 700 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 100 0 0 {name=MKP1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {clocked feedback from WBL, holds DN while OPEN is low} 900 160 0 0 0.15 0.15 {}
C {lab_pin.sym} 960 70 0 0 {name=l25 lab=VDDP}
C {lab_pin.sym} 920 100 0 0 {name=l26 lab=WBL}
C {lab_pin.sym} 960 130 0 0 {name=l27 lab=KP}
C {lab_pin.sym} 960 100 0 0 {name=l28 lab=VDDP}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 300 0 0 {name=MKP2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {on while OPEN is low} 900 360 0 0 0.15 0.15 {}
C {lab_pin.sym} 960 270 0 0 {name=l29 lab=KP}
C {lab_pin.sym} 920 300 0 0 {name=l30 lab=OPEN}
C {lab_pin.sym} 960 330 0 0 {name=l31 lab=DN}
C {lab_pin.sym} 960 300 0 0 {name=l32 lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 500 0 0 {name=MKN2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {on while OPEN is low} 900 560 0 0 0.15 0.15 {}
C {lab_pin.sym} 960 470 0 0 {name=l33 lab=DN}
C {lab_pin.sym} 920 500 0 0 {name=l34 lab=HOLD}
C {lab_pin.sym} 960 530 0 0 {name=l35 lab=KN}
C {lab_pin.sym} 960 500 0 0 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 700 0 0 {name=MKN1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum} 900 760 0 0 0.15 0.15 {}
C {lab_pin.sym} 960 670 0 0 {name=l37 lab=KN}
C {lab_pin.sym} 920 700 0 0 {name=l38 lab=WBL}
C {lab_pin.sym} 960 730 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 960 700 0 0 {name=l40 lab=VSS}
T {bitline drivers, full swing from VDDP} 1300 40 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 100 0 0 {name=MBP l=0.13u w=0.40u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {raises 16 access drains and 6.4 fF in about 0.2 ns} 1320 160 0 0 0.15 0.15 {}
C {lab_pin.sym} 1380 70 0 0 {name=l41 lab=VDDP}
C {lab_pin.sym} 1340 100 0 0 {name=l42 lab=DN}
C {lab_pin.sym} 1380 130 0 0 {name=l43 lab=WBL}
C {lab_pin.sym} 1380 100 0 0 {name=l44 lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 300 0 0 {name=MBN l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {3x the access device, so the selected cell sees almost all of its own pull-down} 1320 360 0 0 0.15 0.15 {}
C {lab_pin.sym} 1380 270 0 0 {name=l45 lab=WBL}
C {lab_pin.sym} 1340 300 0 0 {name=l46 lab=DN}
C {lab_pin.sym} 1380 330 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 1380 300 0 0 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 100 0 0 {name=MBBP l=0.13u w=0.40u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as MBP} 1740 160 0 0 0.15 0.15 {}
C {lab_pin.sym} 1800 70 0 0 {name=l49 lab=VDDP}
C {lab_pin.sym} 1760 100 0 0 {name=l50 lab=WBL}
C {lab_pin.sym} 1800 130 0 0 {name=l51 lab=WBLB}
C {lab_pin.sym} 1800 100 0 0 {name=l52 lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 300 0 0 {name=MBBN l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MBN} 1740 360 0 0 0.15 0.15 {}
C {lab_pin.sym} 1800 270 0 0 {name=l53 lab=WBLB}
C {lab_pin.sym} 1760 300 0 0 {name=l54 lab=WBL}
C {lab_pin.sym} 1800 330 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 1800 300 0 0 {name=l56 lab=VSS}
T {OPEN = NOR(CLKA, WT), so the latch stays shut until the write decoder's timer sees every WWL fallen} 900 840 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 900 0 0 {name=MNP1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum} 900 960 0 0 0.15 0.15 {}
C {lab_pin.sym} 960 870 0 0 {name=l73 lab=VDDP}
C {lab_pin.sym} 920 900 0 0 {name=l74 lab=CLKA}
C {lab_pin.sym} 960 930 0 0 {name=l75 lab=NP}
C {lab_pin.sym} 960 900 0 0 {name=l76 lab=VDDP}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 1100 0 0 {name=MNP2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum} 900 1160 0 0 0.15 0.15 {}
C {lab_pin.sym} 960 1070 0 0 {name=l77 lab=NP}
C {lab_pin.sym} 920 1100 0 0 {name=l78 lab=WT}
C {lab_pin.sym} 960 1130 0 0 {name=l79 lab=OPEN}
C {lab_pin.sym} 960 1100 0 0 {name=l80 lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 900 0 0 {name=MNN1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum, closes the latch one gate after CLKA rises} 1320 960 0 0 0.15 0.15 {}
C {lab_pin.sym} 1380 870 0 0 {name=l81 lab=OPEN}
C {lab_pin.sym} 1340 900 0 0 {name=l82 lab=CLKA}
C {lab_pin.sym} 1380 930 0 0 {name=l83 lab=VSS}
C {lab_pin.sym} 1380 900 0 0 {name=l84 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 1100 0 0 {name=MNN2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum} 1320 1160 0 0 0.15 0.15 {}
C {lab_pin.sym} 1380 1070 0 0 {name=l85 lab=OPEN}
C {lab_pin.sym} 1340 1100 0 0 {name=l86 lab=WT}
C {lab_pin.sym} 1380 1130 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 1380 1100 0 0 {name=l88 lab=VSS}
C {ipin.sym} 2200 60 0 0 {name=p1 lab=CLKA}
C {ipin.sym} 2200 90 0 0 {name=p2 lab=WT}
C {ipin.sym} 2200 120 0 0 {name=p3 lab=DA}
C {opin.sym} 2200 150 0 0 {name=p4 lab=WBL}
C {opin.sym} 2200 180 0 0 {name=p5 lab=WBLB}
C {iopin.sym} 2200 210 0 0 {name=p6 lab=VDDP}
C {iopin.sym} 2200 240 0 0 {name=p7 lab=VSS}
