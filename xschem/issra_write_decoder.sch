v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {issra_write_decoder} 40 -80 0 0 0.5 0.5 {}
T {clock inverter for the latches, on VDDP} 40 40 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 100 0 0 {name=MCKP l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {drives the twelve latch clock gates of CLKN} 60 160 0 0 0.15 0.15 {}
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
T {write enable latches, one for each byte, on WEA1, WEA0 and READY, cleared while ISO is high} 1720 40 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 100 0 0 {name=MEIP1[1:0] l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {clocked NAND input stage, WENb = not (WEAb and READY), minimum} 1740 160 0 0 0.15 0.15 {}
C {lab_pin.sym} 1800 70 0 0 {name=l49 lab=VDDP}
C {lab_pin.sym} 1760 100 0 0 {name=l50 lab=WEA1,WEA0}
C {lab_pin.sym} 1800 130 0 0 {name=l51 lab=EIP1,EIP0}
C {lab_pin.sym} 1800 100 0 0 {name=l52 lab=VDDP}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 300 0 0 {name=MEIP2[1:0] l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum} 1740 360 0 0 0.15 0.15 {}
C {lab_pin.sym} 1800 270 0 0 {name=l53 lab=VDDP}
C {lab_pin.sym} 1760 300 0 0 {name=l54 lab=READY}
C {lab_pin.sym} 1800 330 0 0 {name=l55 lab=EIP1,EIP0}
C {lab_pin.sym} 1800 300 0 0 {name=l56 lab=VDDP}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 500 0 0 {name=MEIP3[1:0] l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {on while CLKA is low} 1740 560 0 0 0.15 0.15 {}
C {lab_pin.sym} 1800 470 0 0 {name=l57 lab=EIP1,EIP0}
C {lab_pin.sym} 1760 500 0 0 {name=l58 lab=CLKA}
C {lab_pin.sym} 1800 530 0 0 {name=l59 lab=WEN1,WEN0}
C {lab_pin.sym} 1800 500 0 0 {name=l60 lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 700 0 0 {name=MEIN3[1:0] l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {on while CLKA is low} 1740 760 0 0 0.15 0.15 {}
C {lab_pin.sym} 1800 670 0 0 {name=l61 lab=WEN1,WEN0}
C {lab_pin.sym} 1760 700 0 0 {name=l62 lab=CLKN}
C {lab_pin.sym} 1800 730 0 0 {name=l63 lab=EIN1_1,EIN1_0}
C {lab_pin.sym} 1800 700 0 0 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 900 0 0 {name=MEIN1[1:0] l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum} 1740 960 0 0 0.15 0.15 {}
C {lab_pin.sym} 1800 870 0 0 {name=l65 lab=EIN1_1,EIN1_0}
C {lab_pin.sym} 1760 900 0 0 {name=l66 lab=WEA1,WEA0}
C {lab_pin.sym} 1800 930 0 0 {name=l67 lab=EIN2_1,EIN2_0}
C {lab_pin.sym} 1800 900 0 0 {name=l68 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 1100 0 0 {name=MEIN2[1:0] l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum} 1740 1160 0 0 0.15 0.15 {}
C {lab_pin.sym} 1800 1070 0 0 {name=l69 lab=EIN2_1,EIN2_0}
C {lab_pin.sym} 1760 1100 0 0 {name=l70 lab=READY}
C {lab_pin.sym} 1800 1130 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 1800 1100 0 0 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 100 0 0 {name=MEFP1[1:0] l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {forward NOR, WEb = not (WENb or ISO), so ISO clears both latches at a gate} 2160 160 0 0 0.15 0.15 {}
C {lab_pin.sym} 2220 70 0 0 {name=l73 lab=VDDP}
C {lab_pin.sym} 2180 100 0 0 {name=l74 lab=ISO}
C {lab_pin.sym} 2220 130 0 0 {name=l75 lab=EFP1,EFP0}
C {lab_pin.sym} 2220 100 0 0 {name=l76 lab=VDDP}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 300 0 0 {name=MEFP2[1:0] l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum} 2160 360 0 0 0.15 0.15 {}
C {lab_pin.sym} 2220 270 0 0 {name=l77 lab=EFP1,EFP0}
C {lab_pin.sym} 2180 300 0 0 {name=l78 lab=WEN1,WEN0}
C {lab_pin.sym} 2220 330 0 0 {name=l79 lab=WE1,WE0}
C {lab_pin.sym} 2220 300 0 0 {name=l80 lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 500 0 0 {name=MEFN1[1:0] l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum} 2160 560 0 0 0.15 0.15 {}
C {lab_pin.sym} 2220 470 0 0 {name=l81 lab=WE1,WE0}
C {lab_pin.sym} 2180 500 0 0 {name=l82 lab=WEN1,WEN0}
C {lab_pin.sym} 2220 530 0 0 {name=l83 lab=VSS}
C {lab_pin.sym} 2220 500 0 0 {name=l84 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 700 0 0 {name=MEFN2[1:0] l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {holds WE low while ISO is high} 2160 760 0 0 0.15 0.15 {}
C {lab_pin.sym} 2220 670 0 0 {name=l85 lab=WE1,WE0}
C {lab_pin.sym} 2180 700 0 0 {name=l86 lab=ISO}
C {lab_pin.sym} 2220 730 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 2220 700 0 0 {name=l88 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2620 100 0 0 {name=MEKP1[1:0] l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {clocked feedback inverter, rewrites WENb high once ISO has cleared WEb} 2580 160 0 0 0.15 0.15 {}
C {lab_pin.sym} 2640 70 0 0 {name=l89 lab=VDDP}
C {lab_pin.sym} 2600 100 0 0 {name=l90 lab=WE1,WE0}
C {lab_pin.sym} 2640 130 0 0 {name=l91 lab=EKP1,EKP0}
C {lab_pin.sym} 2640 100 0 0 {name=l92 lab=VDDP}
C {sg13g2_pr/sg13_lv_pmos.sym} 2620 300 0 0 {name=MEKP2[1:0] l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {on while CLKA is high} 2580 360 0 0 0.15 0.15 {}
C {lab_pin.sym} 2640 270 0 0 {name=l93 lab=EKP1,EKP0}
C {lab_pin.sym} 2600 300 0 0 {name=l94 lab=CLKN}
C {lab_pin.sym} 2640 330 0 0 {name=l95 lab=WEN1,WEN0}
C {lab_pin.sym} 2640 300 0 0 {name=l96 lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 2620 500 0 0 {name=MEKN2[1:0] l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {on while CLKA is high} 2580 560 0 0 0.15 0.15 {}
C {lab_pin.sym} 2640 470 0 0 {name=l97 lab=WEN1,WEN0}
C {lab_pin.sym} 2600 500 0 0 {name=l98 lab=CLKA}
C {lab_pin.sym} 2640 530 0 0 {name=l99 lab=EKN1,EKN0}
C {lab_pin.sym} 2640 500 0 0 {name=l100 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2620 700 0 0 {name=MEKN1[1:0] l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum} 2580 760 0 0 0.15 0.15 {}
C {lab_pin.sym} 2640 670 0 0 {name=l101 lab=EKN1,EKN0}
C {lab_pin.sym} 2600 700 0 0 {name=l102 lab=WE1,WE0}
C {lab_pin.sym} 2640 730 0 0 {name=l103 lab=VSS}
C {lab_pin.sym} 2640 700 0 0 {name=l104 lab=VSS}
T {low predecoder, LOWBj = not (CLKA and AA1,AA0 = j), on VDDP} 40 1440 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1500 0 0 {name=MLP1[3:0] l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {raises the line and its eight driver gates at the falling clock edge, which ends the word line} 60 1560 0 0 0.15 0.15 {}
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
T {clock at the top of the stack because it arrives last, three in series drive eight word-line drivers} 480 1560 0 0 0.15 0.15 {}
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
T {high predecoders, one set for each byte, HIGHBk_b = not (WEb and AA3,AA2 = k), on VDDP} 880 1440 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 1500 0 0 {name=MHP1[7:0] l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum, this line settles in the low phase} 900 1560 0 0 0.15 0.15 {}
C {lab_pin.sym} 960 1470 0 0 {name=l129 lab=VDDP}
C {lab_pin.sym} 920 1500 0 0 {name=l130 lab=WE1,WE1,WE1,WE1,WE0,WE0,WE0,WE0}
C {lab_pin.sym} 960 1530 0 0 {name=l131 lab=HIGHB3_1,HIGHB2_1,HIGHB1_1,HIGHB0_1,HIGHB3_0,HIGHB2_0,HIGHB1_0,HIGHB0_0}
C {lab_pin.sym} 960 1500 0 0 {name=l132 lab=VDDP}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 1700 0 0 {name=MHP2[7:0] l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum} 900 1760 0 0 0.15 0.15 {}
C {lab_pin.sym} 960 1670 0 0 {name=l133 lab=VDDP}
C {lab_pin.sym} 920 1700 0 0 {name=l134 lab=A3,A3,AN3,AN3,A3,A3,AN3,AN3}
C {lab_pin.sym} 960 1730 0 0 {name=l135 lab=HIGHB3_1,HIGHB2_1,HIGHB1_1,HIGHB0_1,HIGHB3_0,HIGHB2_0,HIGHB1_0,HIGHB0_0}
C {lab_pin.sym} 960 1700 0 0 {name=l136 lab=VDDP}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 1900 0 0 {name=MHP3[7:0] l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum} 900 1960 0 0 0.15 0.15 {}
C {lab_pin.sym} 960 1870 0 0 {name=l137 lab=VDDP}
C {lab_pin.sym} 920 1900 0 0 {name=l138 lab=A2,AN2,A2,AN2,A2,AN2,A2,AN2}
C {lab_pin.sym} 960 1930 0 0 {name=l139 lab=HIGHB3_1,HIGHB2_1,HIGHB1_1,HIGHB0_1,HIGHB3_0,HIGHB2_0,HIGHB1_0,HIGHB0_0}
C {lab_pin.sym} 960 1900 0 0 {name=l140 lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 1500 0 0 {name=MHN1[7:0] l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {settles before the rising clock edge, so not speed critical} 1320 1560 0 0 0.15 0.15 {}
C {lab_pin.sym} 1380 1470 0 0 {name=l141 lab=HIGHB3_1,HIGHB2_1,HIGHB1_1,HIGHB0_1,HIGHB3_0,HIGHB2_0,HIGHB1_0,HIGHB0_0}
C {lab_pin.sym} 1340 1500 0 0 {name=l142 lab=WE1,WE1,WE1,WE1,WE0,WE0,WE0,WE0}
C {lab_pin.sym} 1380 1530 0 0 {name=l143 lab=HS1_3_1,HS1_2_1,HS1_1_1,HS1_0_1,HS1_3_0,HS1_2_0,HS1_1_0,HS1_0_0}
C {lab_pin.sym} 1380 1500 0 0 {name=l144 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 1700 0 0 {name=MHN2[7:0] l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MHN1} 1320 1760 0 0 0.15 0.15 {}
C {lab_pin.sym} 1380 1670 0 0 {name=l145 lab=HS1_3_1,HS1_2_1,HS1_1_1,HS1_0_1,HS1_3_0,HS1_2_0,HS1_1_0,HS1_0_0}
C {lab_pin.sym} 1340 1700 0 0 {name=l146 lab=A3,A3,AN3,AN3,A3,A3,AN3,AN3}
C {lab_pin.sym} 1380 1730 0 0 {name=l147 lab=HS2_3_1,HS2_2_1,HS2_1_1,HS2_0_1,HS2_3_0,HS2_2_0,HS2_1_0,HS2_0_0}
C {lab_pin.sym} 1380 1700 0 0 {name=l148 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 1900 0 0 {name=MHN3[7:0] l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MHN1} 1320 1960 0 0 0.15 0.15 {}
C {lab_pin.sym} 1380 1870 0 0 {name=l149 lab=HS2_3_1,HS2_2_1,HS2_1_1,HS2_0_1,HS2_3_0,HS2_2_0,HS2_1_0,HS2_0_0}
C {lab_pin.sym} 1340 1900 0 0 {name=l150 lab=A2,AN2,A2,AN2,A2,AN2,A2,AN2}
C {lab_pin.sym} 1380 1930 0 0 {name=l151 lab=VSS}
C {lab_pin.sym} 1380 1900 0 0 {name=l152 lab=VSS}
T {word-line drivers on VDD, WWLi_b = not (LOWBj or HIGHBk_b or ISO) with i = 4k + j, byte b} 1720 1440 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 1500 0 0 {name=MWP1[31:0] l=0.26u w=0.80u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {ISO device at the top of the stack, 0.26 um long to cut its sleep leakage about 6x} 1740 1560 0 0 0.15 0.15 {}
C {lab_pin.sym} 1800 1470 0 0 {name=l153 lab=VDD}
C {lab_pin.sym} 1760 1500 0 0 {name=l154 lab=ISO}
C {lab_pin.sym} 1800 1530 0 0 {name=l155 lab=WU1_15_1,WU1_14_1,WU1_13_1,WU1_12_1,WU1_11_1,WU1_10_1,WU1_9_1,WU1_8_1,WU1_7_1,WU1_6_1,WU1_5_1,WU1_4_1,WU1_3_1,WU1_2_1,WU1_1_1,WU1_0_1,WU1_15_0,WU1_14_0,WU1_13_0,WU1_12_0,WU1_11_0,WU1_10_0,WU1_9_0,WU1_8_0,WU1_7_0,WU1_6_0,WU1_5_0,WU1_4_0,WU1_3_0,WU1_2_0,WU1_1_0,WU1_0_0}
C {lab_pin.sym} 1800 1500 0 0 {name=l156 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 1700 0 0 {name=MWP2[31:0] l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {three in series raise the far byte's 16 access gates and 19 fF in well under 1 ns at sf, the near byte's the same} 1740 1760 0 0 0.15 0.15 {}
C {lab_pin.sym} 1800 1670 0 0 {name=l157 lab=WU1_15_1,WU1_14_1,WU1_13_1,WU1_12_1,WU1_11_1,WU1_10_1,WU1_9_1,WU1_8_1,WU1_7_1,WU1_6_1,WU1_5_1,WU1_4_1,WU1_3_1,WU1_2_1,WU1_1_1,WU1_0_1,WU1_15_0,WU1_14_0,WU1_13_0,WU1_12_0,WU1_11_0,WU1_10_0,WU1_9_0,WU1_8_0,WU1_7_0,WU1_6_0,WU1_5_0,WU1_4_0,WU1_3_0,WU1_2_0,WU1_1_0,WU1_0_0}
C {lab_pin.sym} 1760 1700 0 0 {name=l158 lab=HIGHB3_1,HIGHB3_1,HIGHB3_1,HIGHB3_1,HIGHB2_1,HIGHB2_1,HIGHB2_1,HIGHB2_1,HIGHB1_1,HIGHB1_1,HIGHB1_1,HIGHB1_1,HIGHB0_1,HIGHB0_1,HIGHB0_1,HIGHB0_1,HIGHB3_0,HIGHB3_0,HIGHB3_0,HIGHB3_0,HIGHB2_0,HIGHB2_0,HIGHB2_0,HIGHB2_0,HIGHB1_0,HIGHB1_0,HIGHB1_0,HIGHB1_0,HIGHB0_0,HIGHB0_0,HIGHB0_0,HIGHB0_0}
C {lab_pin.sym} 1800 1730 0 0 {name=l159 lab=WU2_15_1,WU2_14_1,WU2_13_1,WU2_12_1,WU2_11_1,WU2_10_1,WU2_9_1,WU2_8_1,WU2_7_1,WU2_6_1,WU2_5_1,WU2_4_1,WU2_3_1,WU2_2_1,WU2_1_1,WU2_0_1,WU2_15_0,WU2_14_0,WU2_13_0,WU2_12_0,WU2_11_0,WU2_10_0,WU2_9_0,WU2_8_0,WU2_7_0,WU2_6_0,WU2_5_0,WU2_4_0,WU2_3_0,WU2_2_0,WU2_1_0,WU2_0_0}
C {lab_pin.sym} 1800 1700 0 0 {name=l160 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 1900 0 0 {name=MWP3[31:0] l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as MWP2, the clocked input sits next to the output} 1740 1960 0 0 0.15 0.15 {}
C {lab_pin.sym} 1800 1870 0 0 {name=l161 lab=WU2_15_1,WU2_14_1,WU2_13_1,WU2_12_1,WU2_11_1,WU2_10_1,WU2_9_1,WU2_8_1,WU2_7_1,WU2_6_1,WU2_5_1,WU2_4_1,WU2_3_1,WU2_2_1,WU2_1_1,WU2_0_1,WU2_15_0,WU2_14_0,WU2_13_0,WU2_12_0,WU2_11_0,WU2_10_0,WU2_9_0,WU2_8_0,WU2_7_0,WU2_6_0,WU2_5_0,WU2_4_0,WU2_3_0,WU2_2_0,WU2_1_0,WU2_0_0}
C {lab_pin.sym} 1760 1900 0 0 {name=l162 lab=LOWB3,LOWB2,LOWB1,LOWB0,LOWB3,LOWB2,LOWB1,LOWB0,LOWB3,LOWB2,LOWB1,LOWB0,LOWB3,LOWB2,LOWB1,LOWB0,LOWB3,LOWB2,LOWB1,LOWB0,LOWB3,LOWB2,LOWB1,LOWB0,LOWB3,LOWB2,LOWB1,LOWB0,LOWB3,LOWB2,LOWB1,LOWB0}
C {lab_pin.sym} 1800 1930 0 0 {name=l163 lab=WWL15_1,WWL14_1,WWL13_1,WWL12_1,WWL11_1,WWL10_1,WWL9_1,WWL8_1,WWL7_1,WWL6_1,WWL5_1,WWL4_1,WWL3_1,WWL2_1,WWL1_1,WWL0_1,WWL15_0,WWL14_0,WWL13_0,WWL12_0,WWL11_0,WWL10_0,WWL9_0,WWL8_0,WWL7_0,WWL6_0,WWL5_0,WWL4_0,WWL3_0,WWL2_0,WWL1_0,WWL0_0}
C {lab_pin.sym} 1800 1900 0 0 {name=l164 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 1500 0 0 {name=MWN1[31:0] l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {ends the word line at the falling clock edge} 2160 1560 0 0 0.15 0.15 {}
C {lab_pin.sym} 2220 1470 0 0 {name=l165 lab=WWL15_1,WWL14_1,WWL13_1,WWL12_1,WWL11_1,WWL10_1,WWL9_1,WWL8_1,WWL7_1,WWL6_1,WWL5_1,WWL4_1,WWL3_1,WWL2_1,WWL1_1,WWL0_1,WWL15_0,WWL14_0,WWL13_0,WWL12_0,WWL11_0,WWL10_0,WWL9_0,WWL8_0,WWL7_0,WWL6_0,WWL5_0,WWL4_0,WWL3_0,WWL2_0,WWL1_0,WWL0_0}
C {lab_pin.sym} 2180 1500 0 0 {name=l166 lab=LOWB3,LOWB2,LOWB1,LOWB0,LOWB3,LOWB2,LOWB1,LOWB0,LOWB3,LOWB2,LOWB1,LOWB0,LOWB3,LOWB2,LOWB1,LOWB0,LOWB3,LOWB2,LOWB1,LOWB0,LOWB3,LOWB2,LOWB1,LOWB0,LOWB3,LOWB2,LOWB1,LOWB0,LOWB3,LOWB2,LOWB1,LOWB0}
C {lab_pin.sym} 2220 1530 0 0 {name=l167 lab=VSS}
C {lab_pin.sym} 2220 1500 0 0 {name=l168 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 1700 0 0 {name=MWN2[31:0] l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum, this input never ends a pulse} 2160 1760 0 0 0.15 0.15 {}
C {lab_pin.sym} 2220 1670 0 0 {name=l169 lab=WWL15_1,WWL14_1,WWL13_1,WWL12_1,WWL11_1,WWL10_1,WWL9_1,WWL8_1,WWL7_1,WWL6_1,WWL5_1,WWL4_1,WWL3_1,WWL2_1,WWL1_1,WWL0_1,WWL15_0,WWL14_0,WWL13_0,WWL12_0,WWL11_0,WWL10_0,WWL9_0,WWL8_0,WWL7_0,WWL6_0,WWL5_0,WWL4_0,WWL3_0,WWL2_0,WWL1_0,WWL0_0}
C {lab_pin.sym} 2180 1700 0 0 {name=l170 lab=HIGHB3_1,HIGHB3_1,HIGHB3_1,HIGHB3_1,HIGHB2_1,HIGHB2_1,HIGHB2_1,HIGHB2_1,HIGHB1_1,HIGHB1_1,HIGHB1_1,HIGHB1_1,HIGHB0_1,HIGHB0_1,HIGHB0_1,HIGHB0_1,HIGHB3_0,HIGHB3_0,HIGHB3_0,HIGHB3_0,HIGHB2_0,HIGHB2_0,HIGHB2_0,HIGHB2_0,HIGHB1_0,HIGHB1_0,HIGHB1_0,HIGHB1_0,HIGHB0_0,HIGHB0_0,HIGHB0_0,HIGHB0_0}
C {lab_pin.sym} 2220 1730 0 0 {name=l171 lab=VSS}
C {lab_pin.sym} 2220 1700 0 0 {name=l172 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 1900 0 0 {name=MWN3[31:0] l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum, holds the line low while ISO is high} 2160 1960 0 0 0.15 0.15 {}
C {lab_pin.sym} 2220 1870 0 0 {name=l173 lab=WWL15_1,WWL14_1,WWL13_1,WWL12_1,WWL11_1,WWL10_1,WWL9_1,WWL8_1,WWL7_1,WWL6_1,WWL5_1,WWL4_1,WWL3_1,WWL2_1,WWL1_1,WWL0_1,WWL15_0,WWL14_0,WWL13_0,WWL12_0,WWL11_0,WWL10_0,WWL9_0,WWL8_0,WWL7_0,WWL6_0,WWL5_0,WWL4_0,WWL3_0,WWL2_0,WWL1_0,WWL0_0}
C {lab_pin.sym} 2180 1900 0 0 {name=l174 lab=ISO}
C {lab_pin.sym} 2220 1930 0 0 {name=l175 lab=VSS}
C {lab_pin.sym} 2220 1900 0 0 {name=l176 lab=VSS}
C {ipin.sym} 3040 60 0 0 {name=p1 lab=CLKA}
C {ipin.sym} 3040 90 0 0 {name=p2 lab=WEA0}
C {ipin.sym} 3040 120 0 0 {name=p3 lab=WEA1}
C {ipin.sym} 3040 150 0 0 {name=p4 lab=AA0}
C {ipin.sym} 3040 180 0 0 {name=p5 lab=AA1}
C {ipin.sym} 3040 210 0 0 {name=p6 lab=AA2}
C {ipin.sym} 3040 240 0 0 {name=p7 lab=AA3}
C {ipin.sym} 3040 270 0 0 {name=p8 lab=ISO}
C {ipin.sym} 3040 300 0 0 {name=p9 lab=READY}
C {opin.sym} 3040 330 0 0 {name=p10 lab=WWL0_0}
C {opin.sym} 3040 360 0 0 {name=p11 lab=WWL1_0}
C {opin.sym} 3040 390 0 0 {name=p12 lab=WWL2_0}
C {opin.sym} 3040 420 0 0 {name=p13 lab=WWL3_0}
C {opin.sym} 3040 450 0 0 {name=p14 lab=WWL4_0}
C {opin.sym} 3040 480 0 0 {name=p15 lab=WWL5_0}
C {opin.sym} 3040 510 0 0 {name=p16 lab=WWL6_0}
C {opin.sym} 3040 540 0 0 {name=p17 lab=WWL7_0}
C {opin.sym} 3040 570 0 0 {name=p18 lab=WWL8_0}
C {opin.sym} 3040 600 0 0 {name=p19 lab=WWL9_0}
C {opin.sym} 3040 630 0 0 {name=p20 lab=WWL10_0}
C {opin.sym} 3040 660 0 0 {name=p21 lab=WWL11_0}
C {opin.sym} 3040 690 0 0 {name=p22 lab=WWL12_0}
C {opin.sym} 3040 720 0 0 {name=p23 lab=WWL13_0}
C {opin.sym} 3040 750 0 0 {name=p24 lab=WWL14_0}
C {opin.sym} 3040 780 0 0 {name=p25 lab=WWL15_0}
C {opin.sym} 3040 810 0 0 {name=p26 lab=WWL0_1}
C {opin.sym} 3040 840 0 0 {name=p27 lab=WWL1_1}
C {opin.sym} 3040 870 0 0 {name=p28 lab=WWL2_1}
C {opin.sym} 3040 900 0 0 {name=p29 lab=WWL3_1}
C {opin.sym} 3040 930 0 0 {name=p30 lab=WWL4_1}
C {opin.sym} 3040 960 0 0 {name=p31 lab=WWL5_1}
C {opin.sym} 3040 990 0 0 {name=p32 lab=WWL6_1}
C {opin.sym} 3040 1020 0 0 {name=p33 lab=WWL7_1}
C {opin.sym} 3040 1050 0 0 {name=p34 lab=WWL8_1}
C {opin.sym} 3040 1080 0 0 {name=p35 lab=WWL9_1}
C {opin.sym} 3040 1110 0 0 {name=p36 lab=WWL10_1}
C {opin.sym} 3040 1140 0 0 {name=p37 lab=WWL11_1}
C {opin.sym} 3040 1170 0 0 {name=p38 lab=WWL12_1}
C {opin.sym} 3040 1200 0 0 {name=p39 lab=WWL13_1}
C {opin.sym} 3040 1230 0 0 {name=p40 lab=WWL14_1}
C {opin.sym} 3040 1260 0 0 {name=p41 lab=WWL15_1}
C {opin.sym} 3040 1290 0 0 {name=p42 lab=WT}
C {iopin.sym} 3040 1320 0 0 {name=p43 lab=VDDP}
C {iopin.sym} 3040 1350 0 0 {name=p44 lab=VDD}
C {iopin.sym} 3040 1380 0 0 {name=p45 lab=VSS}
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
C {lab_pin.sym} 900 2370 0 0 {name=lw4p lab=HIGHB0_0}
C {lab_pin.sym} 900 2430 0 0 {name=lw4m lab=VSS}
C {capa.sym} 1100 2400 0 0 {name=CW5 m=1 value=12.2f footprint=1206 device="wire estimate"}
T {61 um at 0.2 fF/um} 1060 2450 0 0 0.15 0.15 {}
C {lab_pin.sym} 1100 2370 0 0 {name=lw5p lab=HIGHB1_0}
C {lab_pin.sym} 1100 2430 0 0 {name=lw5m lab=VSS}
C {capa.sym} 1300 2400 0 0 {name=CW6 m=1 value=12.2f footprint=1206 device="wire estimate"}
T {61 um at 0.2 fF/um} 1260 2450 0 0 0.15 0.15 {}
C {lab_pin.sym} 1300 2370 0 0 {name=lw6p lab=HIGHB2_0}
C {lab_pin.sym} 1300 2430 0 0 {name=lw6m lab=VSS}
C {capa.sym} 1500 2400 0 0 {name=CW7 m=1 value=12.2f footprint=1206 device="wire estimate"}
T {61 um at 0.2 fF/um} 1460 2450 0 0 0.15 0.15 {}
C {lab_pin.sym} 1500 2370 0 0 {name=lw7p lab=HIGHB3_0}
C {lab_pin.sym} 1500 2430 0 0 {name=lw7m lab=VSS}
C {capa.sym} 1700 2400 0 0 {name=CW8 m=1 value=12.2f footprint=1206 device="wire estimate"}
T {61 um at 0.2 fF/um} 1660 2450 0 0 0.15 0.15 {}
C {lab_pin.sym} 1700 2370 0 0 {name=lw8p lab=HIGHB0_1}
C {lab_pin.sym} 1700 2430 0 0 {name=lw8m lab=VSS}
C {capa.sym} 1900 2400 0 0 {name=CW9 m=1 value=12.2f footprint=1206 device="wire estimate"}
T {61 um at 0.2 fF/um} 1860 2450 0 0 0.15 0.15 {}
C {lab_pin.sym} 1900 2370 0 0 {name=lw9p lab=HIGHB1_1}
C {lab_pin.sym} 1900 2430 0 0 {name=lw9m lab=VSS}
C {capa.sym} 2100 2400 0 0 {name=CW10 m=1 value=12.2f footprint=1206 device="wire estimate"}
T {61 um at 0.2 fF/um} 2060 2450 0 0 0.15 0.15 {}
C {lab_pin.sym} 2100 2370 0 0 {name=lw10p lab=HIGHB2_1}
C {lab_pin.sym} 2100 2430 0 0 {name=lw10m lab=VSS}
C {capa.sym} 2300 2400 0 0 {name=CW11 m=1 value=12.2f footprint=1206 device="wire estimate"}
T {61 um at 0.2 fF/um} 2260 2450 0 0 0.15 0.15 {}
C {lab_pin.sym} 2300 2370 0 0 {name=lw11p lab=HIGHB3_1}
C {lab_pin.sym} 2300 2430 0 0 {name=lw11m lab=VSS}
C {capa.sym} 2500 2400 0 0 {name=CW12 m=1 value=16f footprint=1206 device="wire estimate"}
T {80 um at 0.2 fF/um, along the 16 write drivers} 2460 2450 0 0 0.15 0.15 {}
C {lab_pin.sym} 2500 2370 0 0 {name=lw12p lab=WT}
C {lab_pin.sym} 2500 2430 0 0 {name=lw12m lab=VSS}
C {capa.sym} 2700 2400 0 0 {name=CW13 m=1 value=12.2f footprint=1206 device="wire estimate"}
T {61 um at 0.2 fF/um, copy of a LOWB line} 2660 2450 0 0 0.15 0.15 {}
C {lab_pin.sym} 2700 2370 0 0 {name=lw13p lab=LOWBR}
C {lab_pin.sym} 2700 2430 0 0 {name=lw13m lab=VSS}
C {capa.sym} 2900 2400 0 0 {name=CW14 m=1 value=20.5f footprint=1206 device="wire estimate"}
T {85 um at 0.241 fF/um, copy of a far-byte word line, which extracts at 20.5 fF in rows 0 and 15 and 21.4 fF inside the array} 2860 2450 0 0 0.15 0.15 {}
C {lab_pin.sym} 2900 2370 0 0 {name=lw14p lab=RWWL}
C {lab_pin.sym} 2900 2430 0 0 {name=lw14m lab=VSS}
T {shared write timer: a copy of one low predecoder and one far-byte word-line driver into copies of their loads; WT holds every data latch shut until the copy has fallen} 40 2640 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 2740 0 0 {name=MRLP1 l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as MLP1} 60 2800 0 0 0.15 0.15 {}
C {lab_pin.sym} 120 2710 0 0 {name=lMRLP1d lab=VDDP}
C {lab_pin.sym} 80 2740 0 0 {name=lMRLP1g lab=CLKA}
C {lab_pin.sym} 120 2770 0 0 {name=lMRLP1s lab=LOWBR}
C {lab_pin.sym} 120 2740 0 0 {name=lMRLP1b lab=VDDP}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 2940 0 0 {name=MRLP2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as MLP2, off, for its drain} 60 3000 0 0 0.15 0.15 {}
C {lab_pin.sym} 120 2910 0 0 {name=lMRLP2d lab=VDDP}
C {lab_pin.sym} 80 2940 0 0 {name=lMRLP2g lab=VDDP}
C {lab_pin.sym} 120 2970 0 0 {name=lMRLP2s lab=LOWBR}
C {lab_pin.sym} 120 2940 0 0 {name=lMRLP2b lab=VDDP}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 3140 0 0 {name=MRLP3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as MLP3, off, for its drain} 60 3200 0 0 0.15 0.15 {}
C {lab_pin.sym} 120 3110 0 0 {name=lMRLP3d lab=VDDP}
C {lab_pin.sym} 80 3140 0 0 {name=lMRLP3g lab=VDDP}
C {lab_pin.sym} 120 3170 0 0 {name=lMRLP3s lab=LOWBR}
C {lab_pin.sym} 120 3140 0 0 {name=lMRLP3b lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2740 0 0 {name=MRLN1 l=0.13u w=0.40u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MLN1} 480 2800 0 0 0.15 0.15 {}
C {lab_pin.sym} 540 2710 0 0 {name=lMRLN1d lab=LOWBR}
C {lab_pin.sym} 500 2740 0 0 {name=lMRLN1g lab=CLKA}
C {lab_pin.sym} 540 2770 0 0 {name=lMRLN1s lab=RLS1}
C {lab_pin.sym} 540 2740 0 0 {name=lMRLN1b lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2940 0 0 {name=MRLN2 l=0.13u w=0.40u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MLN2, always selected} 480 3000 0 0 0.15 0.15 {}
C {lab_pin.sym} 540 2910 0 0 {name=lMRLN2d lab=RLS1}
C {lab_pin.sym} 500 2940 0 0 {name=lMRLN2g lab=VDDP}
C {lab_pin.sym} 540 2970 0 0 {name=lMRLN2s lab=RLS2}
C {lab_pin.sym} 540 2940 0 0 {name=lMRLN2b lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 3140 0 0 {name=MRLN3 l=0.13u w=0.40u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MLN3, always selected} 480 3200 0 0 0.15 0.15 {}
C {lab_pin.sym} 540 3110 0 0 {name=lMRLN3d lab=RLS2}
C {lab_pin.sym} 500 3140 0 0 {name=lMRLN3g lab=VDDP}
C {lab_pin.sym} 540 3170 0 0 {name=lMRLN3s lab=VSS}
C {lab_pin.sym} 540 3140 0 0 {name=lMRLN3b lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 2740 0 0 {name=MRDP l=0.13u w=0.60u ng=1 m=7 model=sg13_lv_pmos spiceprefix=X}
T {gates of the seven other drivers on a LOWB line, as MWP3} 900 2800 0 0 0.15 0.15 {}
C {lab_pin.sym} 960 2710 0 0 {name=lMRDPd lab=VDD}
C {lab_pin.sym} 920 2740 0 0 {name=lMRDPg lab=LOWBR}
C {lab_pin.sym} 960 2770 0 0 {name=lMRDPs lab=VDD}
C {lab_pin.sym} 960 2740 0 0 {name=lMRDPb lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 2940 0 0 {name=MRDN l=0.13u w=0.30u ng=1 m=7 model=sg13_lv_nmos spiceprefix=X}
T {as MWN1, seven times} 900 3000 0 0 0.15 0.15 {}
C {lab_pin.sym} 960 2910 0 0 {name=lMRDNd lab=VSS}
C {lab_pin.sym} 920 2940 0 0 {name=lMRDNg lab=LOWBR}
C {lab_pin.sym} 960 2970 0 0 {name=lMRDNs lab=VSS}
C {lab_pin.sym} 960 2940 0 0 {name=lMRDNb lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 2740 0 0 {name=MRWP1 l=0.26u w=0.80u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as MWP1} 1320 2800 0 0 0.15 0.15 {}
C {lab_pin.sym} 1380 2710 0 0 {name=lMRWP1d lab=VDD}
C {lab_pin.sym} 1340 2740 0 0 {name=lMRWP1g lab=ISO}
C {lab_pin.sym} 1380 2770 0 0 {name=lMRWP1s lab=RU1}
C {lab_pin.sym} 1380 2740 0 0 {name=lMRWP1b lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 2940 0 0 {name=MRWP2 l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as MWP2, its byte selected} 1320 3000 0 0 0.15 0.15 {}
C {lab_pin.sym} 1380 2910 0 0 {name=lMRWP2d lab=RU1}
C {lab_pin.sym} 1340 2940 0 0 {name=lMRWP2g lab=VSS}
C {lab_pin.sym} 1380 2970 0 0 {name=lMRWP2s lab=RU2}
C {lab_pin.sym} 1380 2940 0 0 {name=lMRWP2b lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 3140 0 0 {name=MRWP3 l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as MWP3} 1320 3200 0 0 0.15 0.15 {}
C {lab_pin.sym} 1380 3110 0 0 {name=lMRWP3d lab=RU2}
C {lab_pin.sym} 1340 3140 0 0 {name=lMRWP3g lab=LOWBR}
C {lab_pin.sym} 1380 3170 0 0 {name=lMRWP3s lab=RWWL}
C {lab_pin.sym} 1380 3140 0 0 {name=lMRWP3b lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 2740 0 0 {name=MRWN1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {half of MWN1: the copy falls at half the rate of a real line, so a real line is near a quarter of the supply when the copy crosses half of it} 1740 2800 0 0 0.15 0.15 {}
C {lab_pin.sym} 1800 2710 0 0 {name=lMRWN1d lab=RWWL}
C {lab_pin.sym} 1760 2740 0 0 {name=lMRWN1g lab=LOWBR}
C {lab_pin.sym} 1800 2770 0 0 {name=lMRWN1s lab=VSS}
C {lab_pin.sym} 1800 2740 0 0 {name=lMRWN1b lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 2940 0 0 {name=MRWN2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MWN2, off, for its drain} 1740 3000 0 0 0.15 0.15 {}
C {lab_pin.sym} 1800 2910 0 0 {name=lMRWN2d lab=RWWL}
C {lab_pin.sym} 1760 2940 0 0 {name=lMRWN2g lab=VSS}
C {lab_pin.sym} 1800 2970 0 0 {name=lMRWN2s lab=VSS}
C {lab_pin.sym} 1800 2940 0 0 {name=lMRWN2b lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 3140 0 0 {name=MRWN3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MWN3} 1740 3200 0 0 0.15 0.15 {}
C {lab_pin.sym} 1800 3110 0 0 {name=lMRWN3d lab=RWWL}
C {lab_pin.sym} 1760 3140 0 0 {name=lMRWN3g lab=ISO}
C {lab_pin.sym} 1800 3170 0 0 {name=lMRWN3s lab=VSS}
C {lab_pin.sym} 1800 3140 0 0 {name=lMRWN3b lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 2740 0 0 {name=MRAX l=0.13u w=0.20u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
T {the far byte's 16 access gates, as the bitcell's MAX1 and MAX2} 2160 2800 0 0 0.15 0.15 {}
C {lab_pin.sym} 2220 2710 0 0 {name=lMRAXd lab=VSS}
C {lab_pin.sym} 2180 2740 0 0 {name=lMRAXg lab=RWWL}
C {lab_pin.sym} 2220 2770 0 0 {name=lMRAXs lab=VSS}
C {lab_pin.sym} 2220 2740 0 0 {name=lMRAXb lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2620 2740 0 0 {name=MTDP l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum inverter, trips near half supply} 2580 2800 0 0 0.15 0.15 {}
C {lab_pin.sym} 2640 2710 0 0 {name=lMTDPd lab=VDDP}
C {lab_pin.sym} 2600 2740 0 0 {name=lMTDPg lab=RWWL}
C {lab_pin.sym} 2640 2770 0 0 {name=lMTDPs lab=WTN}
C {lab_pin.sym} 2640 2740 0 0 {name=lMTDPb lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 2620 2940 0 0 {name=MTDN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum} 2580 3000 0 0 0.15 0.15 {}
C {lab_pin.sym} 2640 2910 0 0 {name=lMTDNd lab=WTN}
C {lab_pin.sym} 2600 2940 0 0 {name=lMTDNg lab=RWWL}
C {lab_pin.sym} 2640 2970 0 0 {name=lMTDNs lab=VSS}
C {lab_pin.sym} 2640 2940 0 0 {name=lMTDNb lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3040 3940 0 0 {name=MTOP l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {drives 16 NOR gates and 80 um of wire along the write drivers} 3000 4000 0 0 0.15 0.15 {}
C {lab_pin.sym} 3060 3910 0 0 {name=lMTOPd lab=VDDP}
C {lab_pin.sym} 3020 3940 0 0 {name=lMTOPg lab=WTN}
C {lab_pin.sym} 3060 3970 0 0 {name=lMTOPs lab=WT}
C {lab_pin.sym} 3060 3940 0 0 {name=lMTOPb lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 3040 4140 0 0 {name=MTON l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MTOP, reopens the latches on one sharp edge} 3000 4200 0 0 0.15 0.15 {}
C {lab_pin.sym} 3060 4110 0 0 {name=lMTONd lab=WT}
C {lab_pin.sym} 3020 4140 0 0 {name=lMTONg lab=WTN}
C {lab_pin.sym} 3060 4170 0 0 {name=lMTONs lab=VSS}
C {lab_pin.sym} 3060 4140 0 0 {name=lMTONb lab=VSS}
