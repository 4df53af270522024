v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {issra_sleep} 40 -80 0 0 0.5 0.5 {}
T {periphery header and its gate driver} 40 -40 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 100 0 0 {name=MPD1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {driver pair on VDD, sized to swing the header gate in about 1 ns} 60 160 0 0 0.15 0.15 {}
C {lab_pin.sym} 120 70 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 80 100 0 0 {name=l2 lab=PERIPH_OFF}
C {lab_pin.sym} 120 130 0 0 {name=l3 lab=PERIPH_ON}
C {lab_pin.sym} 120 100 0 0 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 260 0 0 {name=MND1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {half the PMOS width} 60 320 0 0 0.15 0.15 {}
C {lab_pin.sym} 120 230 0 0 {name=l5 lab=PERIPH_ON}
C {lab_pin.sym} 80 260 0 0 {name=l6 lab=PERIPH_OFF}
C {lab_pin.sym} 120 290 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 120 260 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 100 0 0 {name=MPD2 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {swings the 40 by 0.26 um header gate in 0.4 ns at slow} 360 160 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 70 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 380 100 0 0 {name=l10 lab=PERIPH_ON}
C {lab_pin.sym} 420 130 0 0 {name=l11 lab=PGATE}
C {lab_pin.sym} 420 100 0 0 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 260 0 0 {name=MND2 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {half the PMOS width} 360 320 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 230 0 0 {name=l13 lab=PGATE}
C {lab_pin.sym} 380 260 0 0 {name=l14 lab=PERIPH_ON}
C {lab_pin.sym} 420 290 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 420 260 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 100 0 0 {name=MHP l=0.26u w=40u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
T {periphery header: it sees all of VDD in sleep, so L = 0.26 um, which leaks 22 nA at fast against 75 nA at 0.13 um;
40 um gives 126 ohm on at slow, as low as 20 um at 0.13 um, so a full write droops no more} 660 160 0 0 0.15 0.15 {}
C {lab_pin.sym} 720 70 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 680 100 0 0 {name=l18 lab=PGATE}
C {lab_pin.sym} 720 130 0 0 {name=l19 lab=VDDP}
C {lab_pin.sym} 720 100 0 0 {name=l20 lab=VDD}
T {array header, clamp diode and gate driver} 40 360 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 500 0 0 {name=MPD3 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as MPD1} 60 560 0 0 0.15 0.15 {}
C {lab_pin.sym} 120 470 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 80 500 0 0 {name=l22 lab=ARRAY_OFF}
C {lab_pin.sym} 120 530 0 0 {name=l23 lab=ARRAY_ON}
C {lab_pin.sym} 120 500 0 0 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 660 0 0 {name=MND3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MND1} 60 720 0 0 0.15 0.15 {}
C {lab_pin.sym} 120 630 0 0 {name=l25 lab=ARRAY_ON}
C {lab_pin.sym} 80 660 0 0 {name=l26 lab=ARRAY_OFF}
C {lab_pin.sym} 120 690 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 120 660 0 0 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 500 0 0 {name=MPD4 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {drives the 10 um header gate} 360 560 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 470 0 0 {name=l29 lab=VDD}
C {lab_pin.sym} 380 500 0 0 {name=l30 lab=ARRAY_ON}
C {lab_pin.sym} 420 530 0 0 {name=l31 lab=AGATE}
C {lab_pin.sym} 420 500 0 0 {name=l32 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 660 0 0 {name=MND4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {half the PMOS width} 360 720 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 630 0 0 {name=l33 lab=AGATE}
C {lab_pin.sym} 380 660 0 0 {name=l34 lab=ARRAY_ON}
C {lab_pin.sym} 420 690 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 420 660 0 0 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 500 0 0 {name=MHA l=0.13u w=10u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
T {array header: 16 read inverters charging their bitlines at once draw about 1 mA; VDDA sags under 30 mV} 660 560 0 0 0.15 0.15 {}
C {lab_pin.sym} 720 470 0 0 {name=l37 lab=VDD}
C {lab_pin.sym} 680 500 0 0 {name=l38 lab=AGATE}
C {lab_pin.sym} 720 530 0 0 {name=l39 lab=VDDA}
C {lab_pin.sym} 720 500 0 0 {name=l40 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 500 0 0 {name=MCL l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {retention clamp, diode connected: width sets the drop below VDD where it matches the array leakage} 960 560 0 0 0.15 0.15 {}
C {lab_pin.sym} 1020 470 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 980 500 0 0 {name=l42 lab=VDDA}
C {lab_pin.sym} 1020 530 0 0 {name=l43 lab=VDDA}
C {lab_pin.sym} 1020 500 0 0 {name=l44 lab=VDD}
T {VDDP discharge and its gate driver} 40 760 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 860 0 0 {name=MPD5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum inverter on VDD, the discharge gate is small} 60 920 0 0 0.15 0.15 {}
C {lab_pin.sym} 120 830 0 0 {name=l45 lab=VDD}
C {lab_pin.sym} 80 860 0 0 {name=l46 lab=PERIPH_ON}
C {lab_pin.sym} 120 890 0 0 {name=l47 lab=NGATE}
C {lab_pin.sym} 120 860 0 0 {name=l48 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1020 0 0 {name=MND5 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {falls 0.14 ns before the header gate, so the discharge lets go before the header turns on} 60 1080 0 0 0.15 0.15 {}
C {lab_pin.sym} 120 990 0 0 {name=l49 lab=NGATE}
C {lab_pin.sym} 80 1020 0 0 {name=l50 lab=PERIPH_ON}
C {lab_pin.sym} 120 1050 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 120 1020 0 0 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1020 0 0 {name=MNP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {holds the sleeping VDDP at 0 V, so the collapsed periphery has one state;
2 kohm on at slow, so the header's leakage lifts VDDP by under 0.1 mV; empties 1 pF in 16 ns at slow} 360 1080 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 990 0 0 {name=l53 lab=VDDP}
C {lab_pin.sym} 380 1020 0 0 {name=l54 lab=NGATE}
C {lab_pin.sym} 420 1050 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 420 1020 0 0 {name=l56 lab=VSS}
C {ipin.sym} 1300 60 0 0 {name=p1 lab=PERIPH_OFF}
C {ipin.sym} 1300 90 0 0 {name=p2 lab=ARRAY_OFF}
C {iopin.sym} 1300 120 0 0 {name=p3 lab=VDD}
C {iopin.sym} 1300 150 0 0 {name=p4 lab=VDDP}
C {iopin.sym} 1300 180 0 0 {name=p5 lab=VDDA}
C {iopin.sym} 1300 210 0 0 {name=p6 lab=VSS}
