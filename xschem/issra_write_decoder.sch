v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {issra_write_decoder} 40 -80 0 0 0.5 0.5 {}
T {clock inverter for the latches, on VDDP} 40 40 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 100 0 0 {name=MCKP l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {drives the ten latch clock gates of CLKN} 60 160 0 0 0.15 0.15 {}
C {lab_pin.sym} 120 70 0 0 {name=l1 lab=VDDP}
C {lab_pin.sym} 80 100 0 0 {name=l2 lab=CLKA}
C {lab_pin.sym} 120 130 0 0 {name=l3 lab=CLKN}
C {lab_pin.sym} 120 100 0 0 {name=l4 lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 300 0 0 {name=MCKN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum} 60 360 0 0 0.15 0.15 {}
C {lab_pin.sym} 120 270 0 0 {name=l5 lab=CLKN}
C {lab_pin.sym} 80 300 0 0 {name=l6 lab=CLKA}
C {lab_pin.sym} 120 330 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 120 300 0 0 {name=l8 lab=VSS}
T {address latches AA3..AA0, transparent while CLKA is low, on VDDP} 460 40 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 100 0 0 {name=MAIP1[3:0] l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {clocked input inverter, so the pin sees gates only, minimum} 480 160 0 0 0.15 0.15 {}
C {lab_pin.sym} 540 70 0 0 {name=l9 lab=VDDP}
C {lab_pin.sym} 500 100 0 0 {name=l10 lab=AA3,AA2,AA1,AA0}
C {lab_pin.sym} 540 130 0 0 {name=l11 lab=AIP3,AIP2,AIP1,AIP0}
C {lab_pin.sym} 540 100 0 0 {name=l12 lab=VDDP}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 300 0 0 {name=MAIP2[3:0] l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {on while CLKA is low} 480 360 0 0 0.15 0.15 {}
C {lab_pin.sym} 540 270 0 0 {name=l13 lab=AIP3,AIP2,AIP1,AIP0}
C {lab_pin.sym} 500 300 0 0 {name=l14 lab=CLKA}
C {lab_pin.sym} 540 330 0 0 {name=l15 lab=AN3,AN2,AN1,AN0}
C {lab_pin.sym} 540 300 0 0 {name=l16 lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 500 0 0 {name=MAIN2[3:0] l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {on while CLKA is low} 480 560 0 0 0.15 0.15 {}
C {lab_pin.sym} 540 470 0 0 {name=l17 lab=AN3,AN2,AN1,AN0}
C {lab_pin.sym} 500 500 0 0 {name=l18 lab=CLKN}
C {lab_pin.sym} 540 530 0 0 {name=l19 lab=AIN3,AIN2,AIN1,AIN0}
C {lab_pin.sym} 540 500 0 0 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 700 0 0 {name=MAIN1[3:0] l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum} 480 760 0 0 0.15 0.15 {}
C {lab_pin.sym} 540 670 0 0 {name=l21 lab=AIN3,AIN2,AIN1,AIN0}
C {lab_pin.sym} 500 700 0 0 {name=l22 lab=AA3,AA2,AA1,AA0}
C {lab_pin.sym} 540 730 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 540 700 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 100 0 0 {name=MAFP[3:0] l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {forward inverter, minimum, AN and A feed the predecoders} 900 160 0 0 0.15 0.15 {}
C {lab_pin.sym} 960 70 0 0 {name=l25 lab=VDDP}
C {lab_pin.sym} 920 100 0 0 {name=l26 lab=AN3,AN2,AN1,AN0}
C {lab_pin.sym} 960 130 0 0 {name=l27 lab=A3,A2,A1,A0}
C {lab_pin.sym} 960 100 0 0 {name=l28 lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 300 0 0 {name=MAFN[3:0] l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum} 900 360 0 0 0.15 0.15 {}
C {lab_pin.sym} 960 270 0 0 {name=l29 lab=A3,A2,A1,A0}
C {lab_pin.sym} 920 300 0 0 {name=l30 lab=AN3,AN2,AN1,AN0}
C {lab_pin.sym} 960 330 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 960 300 0 0 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 100 0 0 {name=MAKP1[3:0] l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {clocked feedback inverter, holds AN while CLKA is high} 1320 160 0 0 0.15 0.15 {}
C {lab_pin.sym} 1380 70 0 0 {name=l33 lab=VDDP}
C {lab_pin.sym} 1340 100 0 0 {name=l34 lab=A3,A2,A1,A0}
C {lab_pin.sym} 1380 130 0 0 {name=l35 lab=AKP3,AKP2,AKP1,AKP0}
C {lab_pin.sym} 1380 100 0 0 {name=l36 lab=VDDP}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 300 0 0 {name=MAKP2[3:0] l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {on while CLKA is high} 1320 360 0 0 0.15 0.15 {}
C {lab_pin.sym} 1380 270 0 0 {name=l37 lab=AKP3,AKP2,AKP1,AKP0}
C {lab_pin.sym} 1340 300 0 0 {name=l38 lab=CLKN}
C {lab_pin.sym} 1380 330 0 0 {name=l39 lab=AN3,AN2,AN1,AN0}
C {lab_pin.sym} 1380 300 0 0 {name=l40 lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 500 0 0 {name=MAKN2[3:0] l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {on while CLKA is high} 1320 560 0 0 0.15 0.15 {}
C {lab_pin.sym} 1380 470 0 0 {name=l41 lab=AN3,AN2,AN1,AN0}
C {lab_pin.sym} 1340 500 0 0 {name=l42 lab=CLKA}
C {lab_pin.sym} 1380 530 0 0 {name=l43 lab=AKN3,AKN2,AKN1,AKN0}
C {lab_pin.sym} 1380 500 0 0 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 700 0 0 {name=MAKN1[3:0] l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum} 1320 760 0 0 0.15 0.15 {}
C {lab_pin.sym} 1380 670 0 0 {name=l45 lab=AKN3,AKN2,AKN1,AKN0}
C {lab_pin.sym} 1340 700 0 0 {name=l46 lab=A3,A2,A1,A0}
C {lab_pin.sym} 1380 730 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 1380 700 0 0 {name=l48 lab=VSS}
T {write enable latch on WEA and READY, cleared while ISO is high} 1720 40 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 100 0 0 {name=MEIP1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {clocked NAND input stage, WEN = not (WEA and READY), minimum} 1740 160 0 0 0.15 0.15 {}
C {lab_pin.sym} 1800 70 0 0 {name=l49 lab=VDDP}
C {lab_pin.sym} 1760 100 0 0 {name=l50 lab=WEA}
C {lab_pin.sym} 1800 130 0 0 {name=l51 lab=EIP}
C {lab_pin.sym} 1800 100 0 0 {name=l52 lab=VDDP}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 300 0 0 {name=MEIP2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum} 1740 360 0 0 0.15 0.15 {}
C {lab_pin.sym} 1800 270 0 0 {name=l53 lab=VDDP}
C {lab_pin.sym} 1760 300 0 0 {name=l54 lab=READY}
C {lab_pin.sym} 1800 330 0 0 {name=l55 lab=EIP}
C {lab_pin.sym} 1800 300 0 0 {name=l56 lab=VDDP}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 500 0 0 {name=MEIP3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {on while CLKA is low} 1740 560 0 0 0.15 0.15 {}
C {lab_pin.sym} 1800 470 0 0 {name=l57 lab=EIP}
C {lab_pin.sym} 1760 500 0 0 {name=l58 lab=CLKA}
C {lab_pin.sym} 1800 530 0 0 {name=l59 lab=WEN}
C {lab_pin.sym} 1800 500 0 0 {name=l60 lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 700 0 0 {name=MEIN3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {on while CLKA is low} 1740 760 0 0 0.15 0.15 {}
C {lab_pin.sym} 1800 670 0 0 {name=l61 lab=WEN}
C {lab_pin.sym} 1760 700 0 0 {name=l62 lab=CLKN}
C {lab_pin.sym} 1800 730 0 0 {name=l63 lab=EIN1}
C {lab_pin.sym} 1800 700 0 0 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 900 0 0 {name=MEIN1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum} 1740 960 0 0 0.15 0.15 {}
C {lab_pin.sym} 1800 870 0 0 {name=l65 lab=EIN1}
C {lab_pin.sym} 1760 900 0 0 {name=l66 lab=WEA}
C {lab_pin.sym} 1800 930 0 0 {name=l67 lab=EIN2}
C {lab_pin.sym} 1800 900 0 0 {name=l68 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 1100 0 0 {name=MEIN2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum} 1740 1160 0 0 0.15 0.15 {}
C {lab_pin.sym} 1800 1070 0 0 {name=l69 lab=EIN2}
C {lab_pin.sym} 1760 1100 0 0 {name=l70 lab=READY}
C {lab_pin.sym} 1800 1130 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 1800 1100 0 0 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 100 0 0 {name=MEFP1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {forward NOR, WE = not (WEN or ISO), so ISO clears the latch at a gate} 2160 160 0 0 0.15 0.15 {}
C {lab_pin.sym} 2220 70 0 0 {name=l73 lab=VDDP}
C {lab_pin.sym} 2180 100 0 0 {name=l74 lab=ISO}
C {lab_pin.sym} 2220 130 0 0 {name=l75 lab=EFP}
C {lab_pin.sym} 2220 100 0 0 {name=l76 lab=VDDP}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 300 0 0 {name=MEFP2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum} 2160 360 0 0 0.15 0.15 {}
C {lab_pin.sym} 2220 270 0 0 {name=l77 lab=EFP}
C {lab_pin.sym} 2180 300 0 0 {name=l78 lab=WEN}
C {lab_pin.sym} 2220 330 0 0 {name=l79 lab=WE}
C {lab_pin.sym} 2220 300 0 0 {name=l80 lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 500 0 0 {name=MEFN1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum} 2160 560 0 0 0.15 0.15 {}
C {lab_pin.sym} 2220 470 0 0 {name=l81 lab=WE}
C {lab_pin.sym} 2180 500 0 0 {name=l82 lab=WEN}
C {lab_pin.sym} 2220 530 0 0 {name=l83 lab=VSS}
C {lab_pin.sym} 2220 500 0 0 {name=l84 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 700 0 0 {name=MEFN2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {holds WE low while ISO is high} 2160 760 0 0 0.15 0.15 {}
C {lab_pin.sym} 2220 670 0 0 {name=l85 lab=WE}
C {lab_pin.sym} 2180 700 0 0 {name=l86 lab=ISO}
C {lab_pin.sym} 2220 730 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 2220 700 0 0 {name=l88 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2620 100 0 0 {name=MEKP1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {clocked feedback inverter, rewrites WEN high once ISO has cleared WE} 2580 160 0 0 0.15 0.15 {}
C {lab_pin.sym} 2640 70 0 0 {name=l89 lab=VDDP}
C {lab_pin.sym} 2600 100 0 0 {name=l90 lab=WE}
C {lab_pin.sym} 2640 130 0 0 {name=l91 lab=EKP}
C {lab_pin.sym} 2640 100 0 0 {name=l92 lab=VDDP}
C {sg13g2_pr/sg13_lv_pmos.sym} 2620 300 0 0 {name=MEKP2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {on while CLKA is high} 2580 360 0 0 0.15 0.15 {}
C {lab_pin.sym} 2640 270 0 0 {name=l93 lab=EKP}
C {lab_pin.sym} 2600 300 0 0 {name=l94 lab=CLKN}
C {lab_pin.sym} 2640 330 0 0 {name=l95 lab=WEN}
C {lab_pin.sym} 2640 300 0 0 {name=l96 lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 2620 500 0 0 {name=MEKN2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {on while CLKA is high} 2580 560 0 0 0.15 0.15 {}
C {lab_pin.sym} 2640 470 0 0 {name=l97 lab=WEN}
C {lab_pin.sym} 2600 500 0 0 {name=l98 lab=CLKA}
C {lab_pin.sym} 2640 530 0 0 {name=l99 lab=EKN}
C {lab_pin.sym} 2640 500 0 0 {name=l100 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2620 700 0 0 {name=MEKN1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum} 2580 760 0 0 0.15 0.15 {}
C {lab_pin.sym} 2640 670 0 0 {name=l101 lab=EKN}
C {lab_pin.sym} 2600 700 0 0 {name=l102 lab=WE}
C {lab_pin.sym} 2640 730 0 0 {name=l103 lab=VSS}
C {lab_pin.sym} 2640 700 0 0 {name=l104 lab=VSS}
T {low predecoder, LOWBj = not (CLKA and AA1,AA0 = j), on VDDP} 40 1440 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1500 0 0 {name=MLP1[3:0] l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {raises the line at the falling clock edge, which ends the word line} 60 1560 0 0 0.15 0.15 {}
C {lab_pin.sym} 120 1470 0 0 {name=l105 lab=VDDP}
C {lab_pin.sym} 80 1500 0 0 {name=l106 lab=CLKA}
C {lab_pin.sym} 120 1530 0 0 {name=l107 lab=LOWB3,LOWB2,LOWB1,LOWB0}
C {lab_pin.sym} 120 1500 0 0 {name=l108 lab=VDDP}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1700 0 0 {name=MLP2[3:0] l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum} 60 1760 0 0 0.15 0.15 {}
C {lab_pin.sym} 120 1670 0 0 {name=l109 lab=VDDP}
C {lab_pin.sym} 80 1700 0 0 {name=l110 lab=A1,A1,AN1,AN1}
C {lab_pin.sym} 120 1730 0 0 {name=l111 lab=LOWB3,LOWB2,LOWB1,LOWB0}
C {lab_pin.sym} 120 1700 0 0 {name=l112 lab=VDDP}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1900 0 0 {name=MLP3[3:0] l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum} 60 1960 0 0 0.15 0.15 {}
C {lab_pin.sym} 120 1870 0 0 {name=l113 lab=VDDP}
C {lab_pin.sym} 80 1900 0 0 {name=l114 lab=A0,AN0,A0,AN0}
C {lab_pin.sym} 120 1930 0 0 {name=l115 lab=LOWB3,LOWB2,LOWB1,LOWB0}
C {lab_pin.sym} 120 1900 0 0 {name=l116 lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1500 0 0 {name=MLN1[3:0] l=0.13u w=0.40u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {clock at the top of the stack because it arrives last, three in series drive four word-line drivers} 480 1560 0 0 0.15 0.15 {}
C {lab_pin.sym} 540 1470 0 0 {name=l117 lab=LOWB3,LOWB2,LOWB1,LOWB0}
C {lab_pin.sym} 500 1500 0 0 {name=l118 lab=CLKA}
C {lab_pin.sym} 540 1530 0 0 {name=l119 lab=LS1_3,LS1_2,LS1_1,LS1_0}
C {lab_pin.sym} 540 1500 0 0 {name=l120 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1700 0 0 {name=MLN2[3:0] l=0.13u w=0.40u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MLN1} 480 1760 0 0 0.15 0.15 {}
C {lab_pin.sym} 540 1670 0 0 {name=l121 lab=LS1_3,LS1_2,LS1_1,LS1_0}
C {lab_pin.sym} 500 1700 0 0 {name=l122 lab=A1,A1,AN1,AN1}
C {lab_pin.sym} 540 1730 0 0 {name=l123 lab=LS2_3,LS2_2,LS2_1,LS2_0}
C {lab_pin.sym} 540 1700 0 0 {name=l124 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1900 0 0 {name=MLN3[3:0] l=0.13u w=0.40u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MLN1} 480 1960 0 0 0.15 0.15 {}
C {lab_pin.sym} 540 1870 0 0 {name=l125 lab=LS2_3,LS2_2,LS2_1,LS2_0}
C {lab_pin.sym} 500 1900 0 0 {name=l126 lab=A0,AN0,A0,AN0}
C {lab_pin.sym} 540 1930 0 0 {name=l127 lab=VSS}
C {lab_pin.sym} 540 1900 0 0 {name=l128 lab=VSS}
T {high predecoder, HIGHBk = not (WE and AA3,AA2 = k), on VDDP} 880 1440 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 1500 0 0 {name=MHP1[3:0] l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum, this line settles in the low phase} 900 1560 0 0 0.15 0.15 {}
C {lab_pin.sym} 960 1470 0 0 {name=l129 lab=VDDP}
C {lab_pin.sym} 920 1500 0 0 {name=l130 lab=WE}
C {lab_pin.sym} 960 1530 0 0 {name=l131 lab=HIGHB3,HIGHB2,HIGHB1,HIGHB0}
C {lab_pin.sym} 960 1500 0 0 {name=l132 lab=VDDP}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 1700 0 0 {name=MHP2[3:0] l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum} 900 1760 0 0 0.15 0.15 {}
C {lab_pin.sym} 960 1670 0 0 {name=l133 lab=VDDP}
C {lab_pin.sym} 920 1700 0 0 {name=l134 lab=A3,A3,AN3,AN3}
C {lab_pin.sym} 960 1730 0 0 {name=l135 lab=HIGHB3,HIGHB2,HIGHB1,HIGHB0}
C {lab_pin.sym} 960 1700 0 0 {name=l136 lab=VDDP}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 1900 0 0 {name=MHP3[3:0] l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum} 900 1960 0 0 0.15 0.15 {}
C {lab_pin.sym} 960 1870 0 0 {name=l137 lab=VDDP}
C {lab_pin.sym} 920 1900 0 0 {name=l138 lab=A2,AN2,A2,AN2}
C {lab_pin.sym} 960 1930 0 0 {name=l139 lab=HIGHB3,HIGHB2,HIGHB1,HIGHB0}
C {lab_pin.sym} 960 1900 0 0 {name=l140 lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 1500 0 0 {name=MHN1[3:0] l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {settles before the rising clock edge, so not speed critical} 1320 1560 0 0 0.15 0.15 {}
C {lab_pin.sym} 1380 1470 0 0 {name=l141 lab=HIGHB3,HIGHB2,HIGHB1,HIGHB0}
C {lab_pin.sym} 1340 1500 0 0 {name=l142 lab=WE}
C {lab_pin.sym} 1380 1530 0 0 {name=l143 lab=HS1_3,HS1_2,HS1_1,HS1_0}
C {lab_pin.sym} 1380 1500 0 0 {name=l144 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 1700 0 0 {name=MHN2[3:0] l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MHN1} 1320 1760 0 0 0.15 0.15 {}
C {lab_pin.sym} 1380 1670 0 0 {name=l145 lab=HS1_3,HS1_2,HS1_1,HS1_0}
C {lab_pin.sym} 1340 1700 0 0 {name=l146 lab=A3,A3,AN3,AN3}
C {lab_pin.sym} 1380 1730 0 0 {name=l147 lab=HS2_3,HS2_2,HS2_1,HS2_0}
C {lab_pin.sym} 1380 1700 0 0 {name=l148 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 1900 0 0 {name=MHN3[3:0] l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MHN1} 1320 1960 0 0 0.15 0.15 {}
C {lab_pin.sym} 1380 1870 0 0 {name=l149 lab=HS2_3,HS2_2,HS2_1,HS2_0}
C {lab_pin.sym} 1340 1900 0 0 {name=l150 lab=A2,AN2,A2,AN2}
C {lab_pin.sym} 1380 1930 0 0 {name=l151 lab=VSS}
C {lab_pin.sym} 1380 1900 0 0 {name=l152 lab=VSS}
T {word-line drivers on VDD, WWLi = not (LOWBj or HIGHBk or ISO) with i = 4k + j} 1720 1440 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 1500 0 0 {name=MWP1[15:0] l=0.26u w=0.80u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {ISO device at the top of the stack, 0.26 um long to cut its sleep leakage about 6x} 1740 1560 0 0 0.15 0.15 {}
C {lab_pin.sym} 1800 1470 0 0 {name=l153 lab=VDD}
C {lab_pin.sym} 1760 1500 0 0 {name=l154 lab=ISO}
C {lab_pin.sym} 1800 1530 0 0 {name=l155 lab=WU1_15,WU1_14,WU1_13,WU1_12,WU1_11,WU1_10,WU1_9,WU1_8,WU1_7,WU1_6,WU1_5,WU1_4,WU1_3,WU1_2,WU1_1,WU1_0}
C {lab_pin.sym} 1800 1500 0 0 {name=l156 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 1700 0 0 {name=MWP2[15:0] l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {three in series raise 32 access gates and 8 fF in well under 1 ns at sf} 1740 1760 0 0 0.15 0.15 {}
C {lab_pin.sym} 1800 1670 0 0 {name=l157 lab=WU1_15,WU1_14,WU1_13,WU1_12,WU1_11,WU1_10,WU1_9,WU1_8,WU1_7,WU1_6,WU1_5,WU1_4,WU1_3,WU1_2,WU1_1,WU1_0}
C {lab_pin.sym} 1760 1700 0 0 {name=l158 lab=HIGHB3,HIGHB3,HIGHB3,HIGHB3,HIGHB2,HIGHB2,HIGHB2,HIGHB2,HIGHB1,HIGHB1,HIGHB1,HIGHB1,HIGHB0,HIGHB0,HIGHB0,HIGHB0}
C {lab_pin.sym} 1800 1730 0 0 {name=l159 lab=WU2_15,WU2_14,WU2_13,WU2_12,WU2_11,WU2_10,WU2_9,WU2_8,WU2_7,WU2_6,WU2_5,WU2_4,WU2_3,WU2_2,WU2_1,WU2_0}
C {lab_pin.sym} 1800 1700 0 0 {name=l160 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 1900 0 0 {name=MWP3[15:0] l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as MWP2, the clocked input sits next to the output} 1740 1960 0 0 0.15 0.15 {}
C {lab_pin.sym} 1800 1870 0 0 {name=l161 lab=WU2_15,WU2_14,WU2_13,WU2_12,WU2_11,WU2_10,WU2_9,WU2_8,WU2_7,WU2_6,WU2_5,WU2_4,WU2_3,WU2_2,WU2_1,WU2_0}
C {lab_pin.sym} 1760 1900 0 0 {name=l162 lab=LOWB3,LOWB2,LOWB1,LOWB0,LOWB3,LOWB2,LOWB1,LOWB0,LOWB3,LOWB2,LOWB1,LOWB0,LOWB3,LOWB2,LOWB1,LOWB0}
C {lab_pin.sym} 1800 1930 0 0 {name=l163 lab=WWL15,WWL14,WWL13,WWL12,WWL11,WWL10,WWL9,WWL8,WWL7,WWL6,WWL5,WWL4,WWL3,WWL2,WWL1,WWL0}
C {lab_pin.sym} 1800 1900 0 0 {name=l164 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 1500 0 0 {name=MWN1[15:0] l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {ends the word line at the falling clock edge} 2160 1560 0 0 0.15 0.15 {}
C {lab_pin.sym} 2220 1470 0 0 {name=l165 lab=WWL15,WWL14,WWL13,WWL12,WWL11,WWL10,WWL9,WWL8,WWL7,WWL6,WWL5,WWL4,WWL3,WWL2,WWL1,WWL0}
C {lab_pin.sym} 2180 1500 0 0 {name=l166 lab=LOWB3,LOWB2,LOWB1,LOWB0,LOWB3,LOWB2,LOWB1,LOWB0,LOWB3,LOWB2,LOWB1,LOWB0,LOWB3,LOWB2,LOWB1,LOWB0}
C {lab_pin.sym} 2220 1530 0 0 {name=l167 lab=VSS}
C {lab_pin.sym} 2220 1500 0 0 {name=l168 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 1700 0 0 {name=MWN2[15:0] l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum, this input never ends a pulse} 2160 1760 0 0 0.15 0.15 {}
C {lab_pin.sym} 2220 1670 0 0 {name=l169 lab=WWL15,WWL14,WWL13,WWL12,WWL11,WWL10,WWL9,WWL8,WWL7,WWL6,WWL5,WWL4,WWL3,WWL2,WWL1,WWL0}
C {lab_pin.sym} 2180 1700 0 0 {name=l170 lab=HIGHB3,HIGHB3,HIGHB3,HIGHB3,HIGHB2,HIGHB2,HIGHB2,HIGHB2,HIGHB1,HIGHB1,HIGHB1,HIGHB1,HIGHB0,HIGHB0,HIGHB0,HIGHB0}
C {lab_pin.sym} 2220 1730 0 0 {name=l171 lab=VSS}
C {lab_pin.sym} 2220 1700 0 0 {name=l172 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 1900 0 0 {name=MWN3[15:0] l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum, holds the line low while ISO is high} 2160 1960 0 0 0.15 0.15 {}
C {lab_pin.sym} 2220 1870 0 0 {name=l173 lab=WWL15,WWL14,WWL13,WWL12,WWL11,WWL10,WWL9,WWL8,WWL7,WWL6,WWL5,WWL4,WWL3,WWL2,WWL1,WWL0}
C {lab_pin.sym} 2180 1900 0 0 {name=l174 lab=ISO}
C {lab_pin.sym} 2220 1930 0 0 {name=l175 lab=VSS}
C {lab_pin.sym} 2220 1900 0 0 {name=l176 lab=VSS}
C {ipin.sym} 3040 60 0 0 {name=p1 lab=CLKA}
C {ipin.sym} 3040 90 0 0 {name=p2 lab=WEA}
C {ipin.sym} 3040 120 0 0 {name=p3 lab=AA0}
C {ipin.sym} 3040 150 0 0 {name=p4 lab=AA1}
C {ipin.sym} 3040 180 0 0 {name=p5 lab=AA2}
C {ipin.sym} 3040 210 0 0 {name=p6 lab=AA3}
C {ipin.sym} 3040 240 0 0 {name=p7 lab=ISO}
C {ipin.sym} 3040 270 0 0 {name=p8 lab=READY}
C {opin.sym} 3040 300 0 0 {name=p9 lab=WWL0}
C {opin.sym} 3040 330 0 0 {name=p10 lab=WWL1}
C {opin.sym} 3040 360 0 0 {name=p11 lab=WWL2}
C {opin.sym} 3040 390 0 0 {name=p12 lab=WWL3}
C {opin.sym} 3040 420 0 0 {name=p13 lab=WWL4}
C {opin.sym} 3040 450 0 0 {name=p14 lab=WWL5}
C {opin.sym} 3040 480 0 0 {name=p15 lab=WWL6}
C {opin.sym} 3040 510 0 0 {name=p16 lab=WWL7}
C {opin.sym} 3040 540 0 0 {name=p17 lab=WWL8}
C {opin.sym} 3040 570 0 0 {name=p18 lab=WWL9}
C {opin.sym} 3040 600 0 0 {name=p19 lab=WWL10}
C {opin.sym} 3040 630 0 0 {name=p20 lab=WWL11}
C {opin.sym} 3040 660 0 0 {name=p21 lab=WWL12}
C {opin.sym} 3040 690 0 0 {name=p22 lab=WWL13}
C {opin.sym} 3040 720 0 0 {name=p23 lab=WWL14}
C {opin.sym} 3040 750 0 0 {name=p24 lab=WWL15}
C {iopin.sym} 3040 780 0 0 {name=p25 lab=VDDP}
C {iopin.sym} 3040 810 0 0 {name=p26 lab=VDD}
C {iopin.sym} 3040 840 0 0 {name=p27 lab=VSS}
T {predecode lines along the 16 rows, estimated wire until drawn} 40 2280 0 0 0.3 0.3 {}
C {capa.sym} 100 2400 0 0 {name=CW0 m=1 value=12.2f footprint=1206 device="wire estimate"}
T {61 um at 0.2 fF/um} 60 2450 0 0 0.15 0.15 {}
C {lab_pin.sym} 100 2370 0 0 {name=lw0p lab=LOWB0}
C {lab_pin.sym} 100 2430 0 0 {name=lw0m lab=VSS}
C {capa.sym} 300 2400 0 0 {name=CW1 m=1 value=12.2f footprint=1206 device="wire estimate"}
T {61 um at 0.2 fF/um} 260 2450 0 0 0.15 0.15 {}
C {lab_pin.sym} 300 2370 0 0 {name=lw1p lab=LOWB1}
C {lab_pin.sym} 300 2430 0 0 {name=lw1m lab=VSS}
C {capa.sym} 500 2400 0 0 {name=CW2 m=1 value=12.2f footprint=1206 device="wire estimate"}
T {61 um at 0.2 fF/um} 460 2450 0 0 0.15 0.15 {}
C {lab_pin.sym} 500 2370 0 0 {name=lw2p lab=LOWB2}
C {lab_pin.sym} 500 2430 0 0 {name=lw2m lab=VSS}
C {capa.sym} 700 2400 0 0 {name=CW3 m=1 value=12.2f footprint=1206 device="wire estimate"}
T {61 um at 0.2 fF/um} 660 2450 0 0 0.15 0.15 {}
C {lab_pin.sym} 700 2370 0 0 {name=lw3p lab=LOWB3}
C {lab_pin.sym} 700 2430 0 0 {name=lw3m lab=VSS}
C {capa.sym} 900 2400 0 0 {name=CW4 m=1 value=12.2f footprint=1206 device="wire estimate"}
T {61 um at 0.2 fF/um} 860 2450 0 0 0.15 0.15 {}
C {lab_pin.sym} 900 2370 0 0 {name=lw4p lab=HIGHB0}
C {lab_pin.sym} 900 2430 0 0 {name=lw4m lab=VSS}
C {capa.sym} 1100 2400 0 0 {name=CW5 m=1 value=12.2f footprint=1206 device="wire estimate"}
T {61 um at 0.2 fF/um} 1060 2450 0 0 0.15 0.15 {}
C {lab_pin.sym} 1100 2370 0 0 {name=lw5p lab=HIGHB1}
C {lab_pin.sym} 1100 2430 0 0 {name=lw5m lab=VSS}
C {capa.sym} 1300 2400 0 0 {name=CW6 m=1 value=12.2f footprint=1206 device="wire estimate"}
T {61 um at 0.2 fF/um} 1260 2450 0 0 0.15 0.15 {}
C {lab_pin.sym} 1300 2370 0 0 {name=lw6p lab=HIGHB2}
C {lab_pin.sym} 1300 2430 0 0 {name=lw6m lab=VSS}
C {capa.sym} 1500 2400 0 0 {name=CW7 m=1 value=12.2f footprint=1206 device="wire estimate"}
T {61 um at 0.2 fF/um} 1460 2450 0 0 0.15 0.15 {}
C {lab_pin.sym} 1500 2370 0 0 {name=lw7p lab=HIGHB3}
C {lab_pin.sym} 1500 2430 0 0 {name=lw7m lab=VSS}
