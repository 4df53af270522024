v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {issra_read_decoder} 40 -80 0 0 0.5 0.5 {}
T {clock buffer on VDDP} 40 -40 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 100 0 0 {name=MCK1P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {one of two gates on the CLKB pin} 60 160 0 0 0.15 0.15 {}
C {lab_pin.sym} 120 70 0 0 {name=l1 lab=VDDP}
C {lab_pin.sym} 80 100 0 0 {name=l2 lab=CLKB}
C {lab_pin.sym} 120 130 0 0 {name=l3 lab=CKN}
C {lab_pin.sym} 120 100 0 0 {name=l4 lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 100 0 0 {name=MCK1N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum, 10 latch gates on CKN} 460 160 0 0 0.15 0.15 {}
C {lab_pin.sym} 520 70 0 0 {name=l5 lab=CKN}
C {lab_pin.sym} 480 100 0 0 {name=l6 lab=CLKB}
C {lab_pin.sym} 520 130 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 520 100 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 360 0 0 {name=MCK2P l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {rising CK starts the read, drives 10 latch and 4 predecode gates} 60 420 0 0 0.15 0.15 {}
C {lab_pin.sym} 120 330 0 0 {name=l9 lab=VDDP}
C {lab_pin.sym} 80 360 0 0 {name=l10 lab=CKN}
C {lab_pin.sym} 120 390 0 0 {name=l11 lab=CK}
C {lab_pin.sym} 120 360 0 0 {name=l12 lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 360 0 0 {name=MCK2N l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {falling CK ends the word line} 460 420 0 0 0.15 0.15 {}
C {lab_pin.sym} 520 330 0 0 {name=l13 lab=CK}
C {lab_pin.sym} 480 360 0 0 {name=l14 lab=CKN}
C {lab_pin.sym} 520 390 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 520 360 0 0 {name=l16 lab=VSS}
T {address latches, transparent while CLKB is low} 1040 -40 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 100 0 0 {name=MLIP1[3:0] l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum, the address settles 10 ns before the edge} 1060 160 0 0 0.15 0.15 {}
C {lab_pin.sym} 1120 70 0 0 {name=l17 lab=VDDP}
C {lab_pin.sym} 1080 100 0 0 {name=l18 lab=AB3,AB2,AB1,AB0}
C {lab_pin.sym} 1120 130 0 0 {name=l19 lab=LP3,LP2,LP1,LP0}
C {lab_pin.sym} 1120 100 0 0 {name=l20 lab=VDDP}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 100 0 0 {name=MLIP2[3:0] l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {clocked input, open while CK is low} 1460 160 0 0 0.15 0.15 {}
C {lab_pin.sym} 1520 70 0 0 {name=l21 lab=LP3,LP2,LP1,LP0}
C {lab_pin.sym} 1480 100 0 0 {name=l22 lab=CK}
C {lab_pin.sym} 1520 130 0 0 {name=l23 lab=ALB3,ALB2,ALB1,ALB0}
C {lab_pin.sym} 1520 100 0 0 {name=l24 lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 100 0 0 {name=MLIN2[3:0] l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum} 1860 160 0 0 0.15 0.15 {}
C {lab_pin.sym} 1920 70 0 0 {name=l25 lab=ALB3,ALB2,ALB1,ALB0}
C {lab_pin.sym} 1880 100 0 0 {name=l26 lab=CKN}
C {lab_pin.sym} 1920 130 0 0 {name=l27 lab=LN3,LN2,LN1,LN0}
C {lab_pin.sym} 1920 100 0 0 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 100 0 0 {name=MLIN1[3:0] l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pin reaches gates only} 2260 160 0 0 0.15 0.15 {}
C {lab_pin.sym} 2320 70 0 0 {name=l29 lab=LN3,LN2,LN1,LN0}
C {lab_pin.sym} 2280 100 0 0 {name=l30 lab=AB3,AB2,AB1,AB0}
C {lab_pin.sym} 2320 130 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 2320 100 0 0 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 360 0 0 {name=MLOP[3:0] l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {drives two predecode gates and the feedback} 1060 420 0 0 0.15 0.15 {}
C {lab_pin.sym} 1120 330 0 0 {name=l33 lab=VDDP}
C {lab_pin.sym} 1080 360 0 0 {name=l34 lab=ALB3,ALB2,ALB1,ALB0}
C {lab_pin.sym} 1120 390 0 0 {name=l35 lab=AL3,AL2,AL1,AL0}
C {lab_pin.sym} 1120 360 0 0 {name=l36 lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 360 0 0 {name=MLON[3:0] l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum} 1460 420 0 0 0.15 0.15 {}
C {lab_pin.sym} 1520 330 0 0 {name=l37 lab=AL3,AL2,AL1,AL0}
C {lab_pin.sym} 1480 360 0 0 {name=l38 lab=ALB3,ALB2,ALB1,ALB0}
C {lab_pin.sym} 1520 390 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 1520 360 0 0 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 360 0 0 {name=MLFP1[3:0] l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum feedback} 1860 420 0 0 0.15 0.15 {}
C {lab_pin.sym} 1920 330 0 0 {name=l41 lab=VDDP}
C {lab_pin.sym} 1880 360 0 0 {name=l42 lab=AL3,AL2,AL1,AL0}
C {lab_pin.sym} 1920 390 0 0 {name=l43 lab=FP3,FP2,FP1,FP0}
C {lab_pin.sym} 1920 360 0 0 {name=l44 lab=VDDP}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 360 0 0 {name=MLFP2[3:0] l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {closed loop while CK is high} 2260 420 0 0 0.15 0.15 {}
C {lab_pin.sym} 2320 330 0 0 {name=l45 lab=FP3,FP2,FP1,FP0}
C {lab_pin.sym} 2280 360 0 0 {name=l46 lab=CKN}
C {lab_pin.sym} 2320 390 0 0 {name=l47 lab=ALB3,ALB2,ALB1,ALB0}
C {lab_pin.sym} 2320 360 0 0 {name=l48 lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 620 0 0 {name=MLFN2[3:0] l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum} 1060 680 0 0 0.15 0.15 {}
C {lab_pin.sym} 1120 590 0 0 {name=l49 lab=ALB3,ALB2,ALB1,ALB0}
C {lab_pin.sym} 1080 620 0 0 {name=l50 lab=CK}
C {lab_pin.sym} 1120 650 0 0 {name=l51 lab=FN3,FN2,FN1,FN0}
C {lab_pin.sym} 1120 620 0 0 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 620 0 0 {name=MLFN1[3:0] l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum} 1460 680 0 0 0.15 0.15 {}
C {lab_pin.sym} 1520 590 0 0 {name=l53 lab=FN3,FN2,FN1,FN0}
C {lab_pin.sym} 1480 620 0 0 {name=l54 lab=AL3,AL2,AL1,AL0}
C {lab_pin.sym} 1520 650 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 1520 620 0 0 {name=l56 lab=VSS}
T {read enable latch, REB and READY, cleared by ISO} 2840 -40 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 100 0 0 {name=MEIP1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {clocked NAND of REB and READY} 2860 160 0 0 0.15 0.15 {}
C {lab_pin.sym} 2920 70 0 0 {name=l57 lab=VDDP}
C {lab_pin.sym} 2880 100 0 0 {name=l58 lab=REB}
C {lab_pin.sym} 2920 130 0 0 {name=l59 lab=EP}
C {lab_pin.sym} 2920 100 0 0 {name=l60 lab=VDDP}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 100 0 0 {name=MEIP2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {READY low ignores REB} 3260 160 0 0 0.15 0.15 {}
C {lab_pin.sym} 3320 70 0 0 {name=l61 lab=VDDP}
C {lab_pin.sym} 3280 100 0 0 {name=l62 lab=READY}
C {lab_pin.sym} 3320 130 0 0 {name=l63 lab=EP}
C {lab_pin.sym} 3320 100 0 0 {name=l64 lab=VDDP}
C {sg13g2_pr/sg13_lv_pmos.sym} 3700 100 0 0 {name=MEIP3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {open while CK is low} 3660 160 0 0 0.15 0.15 {}
C {lab_pin.sym} 3720 70 0 0 {name=l65 lab=EP}
C {lab_pin.sym} 3680 100 0 0 {name=l66 lab=CK}
C {lab_pin.sym} 3720 130 0 0 {name=l67 lab=ENB}
C {lab_pin.sym} 3720 100 0 0 {name=l68 lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 4100 100 0 0 {name=MEIN3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum} 4060 160 0 0 0.15 0.15 {}
C {lab_pin.sym} 4120 70 0 0 {name=l69 lab=ENB}
C {lab_pin.sym} 4080 100 0 0 {name=l70 lab=CKN}
C {lab_pin.sym} 4120 130 0 0 {name=l71 lab=EN1}
C {lab_pin.sym} 4120 100 0 0 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 360 0 0 {name=MEIN1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum} 2860 420 0 0 0.15 0.15 {}
C {lab_pin.sym} 2920 330 0 0 {name=l73 lab=EN1}
C {lab_pin.sym} 2880 360 0 0 {name=l74 lab=REB}
C {lab_pin.sym} 2920 390 0 0 {name=l75 lab=EN2}
C {lab_pin.sym} 2920 360 0 0 {name=l76 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 360 0 0 {name=MEIN2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum} 3260 420 0 0 0.15 0.15 {}
C {lab_pin.sym} 3320 330 0 0 {name=l77 lab=EN2}
C {lab_pin.sym} 3280 360 0 0 {name=l78 lab=READY}
C {lab_pin.sym} 3320 390 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 3320 360 0 0 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3700 360 0 0 {name=MEOP1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {NOR with ISO: EN low while isolated} 3660 420 0 0 0.15 0.15 {}
C {lab_pin.sym} 3720 330 0 0 {name=l81 lab=VDDP}
C {lab_pin.sym} 3680 360 0 0 {name=l82 lab=ISO}
C {lab_pin.sym} 3720 390 0 0 {name=l83 lab=EO}
C {lab_pin.sym} 3720 360 0 0 {name=l84 lab=VDDP}
C {sg13g2_pr/sg13_lv_pmos.sym} 4100 360 0 0 {name=MEOP2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum, EN is static for repeated reads} 4060 420 0 0 0.15 0.15 {}
C {lab_pin.sym} 4120 330 0 0 {name=l85 lab=EO}
C {lab_pin.sym} 4080 360 0 0 {name=l86 lab=ENB}
C {lab_pin.sym} 4120 390 0 0 {name=l87 lab=EN}
C {lab_pin.sym} 4120 360 0 0 {name=l88 lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 620 0 0 {name=MEON1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum} 2860 680 0 0 0.15 0.15 {}
C {lab_pin.sym} 2920 590 0 0 {name=l89 lab=EN}
C {lab_pin.sym} 2880 620 0 0 {name=l90 lab=ENB}
C {lab_pin.sym} 2920 650 0 0 {name=l91 lab=VSS}
C {lab_pin.sym} 2920 620 0 0 {name=l92 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 620 0 0 {name=MEON2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {ISO clears, the feedback then holds ENB high} 3260 680 0 0 0.15 0.15 {}
C {lab_pin.sym} 3320 590 0 0 {name=l93 lab=EN}
C {lab_pin.sym} 3280 620 0 0 {name=l94 lab=ISO}
C {lab_pin.sym} 3320 650 0 0 {name=l95 lab=VSS}
C {lab_pin.sym} 3320 620 0 0 {name=l96 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3700 620 0 0 {name=MEFP1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum feedback} 3660 680 0 0 0.15 0.15 {}
C {lab_pin.sym} 3720 590 0 0 {name=l97 lab=VDDP}
C {lab_pin.sym} 3680 620 0 0 {name=l98 lab=EN}
C {lab_pin.sym} 3720 650 0 0 {name=l99 lab=EFP}
C {lab_pin.sym} 3720 620 0 0 {name=l100 lab=VDDP}
C {sg13g2_pr/sg13_lv_pmos.sym} 4100 620 0 0 {name=MEFP2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {closed loop while CK is high} 4060 680 0 0 0.15 0.15 {}
C {lab_pin.sym} 4120 590 0 0 {name=l101 lab=EFP}
C {lab_pin.sym} 4080 620 0 0 {name=l102 lab=CKN}
C {lab_pin.sym} 4120 650 0 0 {name=l103 lab=ENB}
C {lab_pin.sym} 4120 620 0 0 {name=l104 lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 880 0 0 {name=MEFN2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum} 2860 940 0 0 0.15 0.15 {}
C {lab_pin.sym} 2920 850 0 0 {name=l105 lab=ENB}
C {lab_pin.sym} 2880 880 0 0 {name=l106 lab=CK}
C {lab_pin.sym} 2920 910 0 0 {name=l107 lab=EFN}
C {lab_pin.sym} 2920 880 0 0 {name=l108 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 880 0 0 {name=MEFN1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum} 3260 940 0 0 0.15 0.15 {}
C {lab_pin.sym} 3320 850 0 0 {name=l109 lab=EFN}
C {lab_pin.sym} 3280 880 0 0 {name=l110 lab=EN}
C {lab_pin.sym} 3320 910 0 0 {name=l111 lab=VSS}
C {lab_pin.sym} 3320 880 0 0 {name=l112 lab=VSS}
T {predecoder AB1 AB0, gated by the clock} 4640 -40 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4700 100 0 0 {name=MPCP[3:0] l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum, rises at the falling clock} 4660 160 0 0 0.15 0.15 {}
C {lab_pin.sym} 4720 70 0 0 {name=l113 lab=VDDP}
C {lab_pin.sym} 4680 100 0 0 {name=l114 lab=CK}
C {lab_pin.sym} 4720 130 0 0 {name=l115 lab=PN3,PN2,PN1,PN0}
C {lab_pin.sym} 4720 100 0 0 {name=l116 lab=VDDP}
C {sg13g2_pr/sg13_lv_pmos.sym} 5100 100 0 0 {name=MPAP[3:0] l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum} 5060 160 0 0 0.15 0.15 {}
C {lab_pin.sym} 5120 70 0 0 {name=l117 lab=VDDP}
C {lab_pin.sym} 5080 100 0 0 {name=l118 lab=AL1,AL1,ALB1,ALB1}
C {lab_pin.sym} 5120 130 0 0 {name=l119 lab=PN3,PN2,PN1,PN0}
C {lab_pin.sym} 5120 100 0 0 {name=l120 lab=VDDP}
C {sg13g2_pr/sg13_lv_pmos.sym} 4700 360 0 0 {name=MPBP[3:0] l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum} 4660 420 0 0 0.15 0.15 {}
C {lab_pin.sym} 4720 330 0 0 {name=l121 lab=VDDP}
C {lab_pin.sym} 4680 360 0 0 {name=l122 lab=AL0,ALB0,AL0,ALB0}
C {lab_pin.sym} 4720 390 0 0 {name=l123 lab=PN3,PN2,PN1,PN0}
C {lab_pin.sym} 4720 360 0 0 {name=l124 lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 5100 360 0 0 {name=MPCN[3:0] l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {clock next to the output, internal nodes stay low; 0.6 um to lower PN under the wider MPIP} 5060 420 0 0 0.15 0.15 {}
C {lab_pin.sym} 5120 330 0 0 {name=l125 lab=PN3,PN2,PN1,PN0}
C {lab_pin.sym} 5080 360 0 0 {name=l126 lab=CK}
C {lab_pin.sym} 5120 390 0 0 {name=l127 lab=PS3,PS2,PS1,PS0}
C {lab_pin.sym} 5120 360 0 0 {name=l128 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4700 620 0 0 {name=MPAN[3:0] l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MPCN} 4660 680 0 0 0.15 0.15 {}
C {lab_pin.sym} 4720 590 0 0 {name=l129 lab=PS3,PS2,PS1,PS0}
C {lab_pin.sym} 4680 620 0 0 {name=l130 lab=AL1,AL1,ALB1,ALB1}
C {lab_pin.sym} 4720 650 0 0 {name=l131 lab=PT3,PT2,PT1,PT0}
C {lab_pin.sym} 4720 620 0 0 {name=l132 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 5100 620 0 0 {name=MPBN[3:0] l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MPCN} 5060 680 0 0 0.15 0.15 {}
C {lab_pin.sym} 5120 590 0 0 {name=l133 lab=PT3,PT2,PT1,PT0}
C {lab_pin.sym} 5080 620 0 0 {name=l134 lab=AL0,ALB0,AL0,ALB0}
C {lab_pin.sym} 5120 650 0 0 {name=l135 lab=VSS}
C {lab_pin.sym} 5120 620 0 0 {name=l136 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4700 880 0 0 {name=MPIP[3:0] l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {raises P under four row NAND and four RWLB gates, 1.4 um to keep RWL on time} 4660 940 0 0 0.15 0.15 {}
C {lab_pin.sym} 4720 850 0 0 {name=l137 lab=VDDP}
C {lab_pin.sym} 4680 880 0 0 {name=l138 lab=PN3,PN2,PN1,PN0}
C {lab_pin.sym} 4720 910 0 0 {name=l139 lab=P3,P2,P1,P0}
C {lab_pin.sym} 4720 880 0 0 {name=l140 lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 5100 880 0 0 {name=MPIN[3:0] l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pulse falls with the clock} 5060 940 0 0 0.15 0.15 {}
C {lab_pin.sym} 5120 850 0 0 {name=l141 lab=P3,P2,P1,P0}
C {lab_pin.sym} 5080 880 0 0 {name=l142 lab=PN3,PN2,PN1,PN0}
C {lab_pin.sym} 5120 910 0 0 {name=l143 lab=VSS}
C {lab_pin.sym} 5120 880 0 0 {name=l144 lab=VSS}
T {predecoder AB3 AB2, gated by the read enable, Q on VDD and cleared by ISO} 5640 -40 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5700 100 0 0 {name=MQEP[3:0] l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum, static while the same word is read} 5660 160 0 0 0.15 0.15 {}
C {lab_pin.sym} 5720 70 0 0 {name=l145 lab=VDDP}
C {lab_pin.sym} 5680 100 0 0 {name=l146 lab=EN}
C {lab_pin.sym} 5720 130 0 0 {name=l147 lab=QN3,QN2,QN1,QN0}
C {lab_pin.sym} 5720 100 0 0 {name=l148 lab=VDDP}
C {sg13g2_pr/sg13_lv_pmos.sym} 6100 100 0 0 {name=MQAP[3:0] l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum} 6060 160 0 0 0.15 0.15 {}
C {lab_pin.sym} 6120 70 0 0 {name=l149 lab=VDDP}
C {lab_pin.sym} 6080 100 0 0 {name=l150 lab=AL3,AL3,ALB3,ALB3}
C {lab_pin.sym} 6120 130 0 0 {name=l151 lab=QN3,QN2,QN1,QN0}
C {lab_pin.sym} 6120 100 0 0 {name=l152 lab=VDDP}
C {sg13g2_pr/sg13_lv_pmos.sym} 5700 360 0 0 {name=MQBP[3:0] l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum} 5660 420 0 0 0.15 0.15 {}
C {lab_pin.sym} 5720 330 0 0 {name=l153 lab=VDDP}
C {lab_pin.sym} 5680 360 0 0 {name=l154 lab=AL2,ALB2,AL2,ALB2}
C {lab_pin.sym} 5720 390 0 0 {name=l155 lab=QN3,QN2,QN1,QN0}
C {lab_pin.sym} 5720 360 0 0 {name=l156 lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 6100 360 0 0 {name=MQEN[3:0] l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {settles in the low phase} 6060 420 0 0 0.15 0.15 {}
C {lab_pin.sym} 6120 330 0 0 {name=l157 lab=QN3,QN2,QN1,QN0}
C {lab_pin.sym} 6080 360 0 0 {name=l158 lab=EN}
C {lab_pin.sym} 6120 390 0 0 {name=l159 lab=QS3,QS2,QS1,QS0}
C {lab_pin.sym} 6120 360 0 0 {name=l160 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 5700 620 0 0 {name=MQAN[3:0] l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {three in series} 5660 680 0 0 0.15 0.15 {}
C {lab_pin.sym} 5720 590 0 0 {name=l161 lab=QS3,QS2,QS1,QS0}
C {lab_pin.sym} 5680 620 0 0 {name=l162 lab=AL3,AL3,ALB3,ALB3}
C {lab_pin.sym} 5720 650 0 0 {name=l163 lab=QT3,QT2,QT1,QT0}
C {lab_pin.sym} 5720 620 0 0 {name=l164 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 6100 620 0 0 {name=MQBN[3:0] l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {three in series} 6060 680 0 0 0.15 0.15 {}
C {lab_pin.sym} 6120 590 0 0 {name=l165 lab=QT3,QT2,QT1,QT0}
C {lab_pin.sym} 6080 620 0 0 {name=l166 lab=AL2,ALB2,AL2,ALB2}
C {lab_pin.sym} 6120 650 0 0 {name=l167 lab=VSS}
C {lab_pin.sym} 6120 620 0 0 {name=l168 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 5700 880 0 0 {name=MQOP[3:0] l=0.26u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {ISO at the top, 0.26 um long to cut its sleep leakage about 6x; on VDD, as the RWLB gates it holds} 5660 940 0 0 0.15 0.15 {}
C {lab_pin.sym} 5720 850 0 0 {name=l169 lab=VDD}
C {lab_pin.sym} 5680 880 0 0 {name=l170 lab=ISO}
C {lab_pin.sym} 5720 910 0 0 {name=l171 lab=QO3,QO2,QO1,QO0}
C {lab_pin.sym} 5720 880 0 0 {name=l172 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 6100 880 0 0 {name=MQIP[3:0] l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {two in series raise Q, 8 RN and RWLB gates and 12 fF of wire, within the low phase} 6060 940 0 0 0.15 0.15 {}
C {lab_pin.sym} 6120 850 0 0 {name=l173 lab=QO3,QO2,QO1,QO0}
C {lab_pin.sym} 6080 880 0 0 {name=l174 lab=QN3,QN2,QN1,QN0}
C {lab_pin.sym} 6120 910 0 0 {name=l175 lab=Q3,Q2,Q1,Q0}
C {lab_pin.sym} 6120 880 0 0 {name=l176 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 5700 1140 0 0 {name=MQIN[3:0] l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as the clocked predecoder} 5660 1200 0 0 0.15 0.15 {}
C {lab_pin.sym} 5720 1110 0 0 {name=l217 lab=Q3,Q2,Q1,Q0}
C {lab_pin.sym} 5680 1140 0 0 {name=l218 lab=QN3,QN2,QN1,QN0}
C {lab_pin.sym} 5720 1170 0 0 {name=l219 lab=VSS}
C {lab_pin.sym} 5720 1140 0 0 {name=l220 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 6100 1140 0 0 {name=MQON[3:0] l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum, holds Q low while isolated} 6060 1200 0 0 0.15 0.15 {}
C {lab_pin.sym} 6120 1110 0 0 {name=l221 lab=Q3,Q2,Q1,Q0}
C {lab_pin.sym} 6080 1140 0 0 {name=l222 lab=ISO}
C {lab_pin.sym} 6120 1170 0 0 {name=l223 lab=VSS}
C {lab_pin.sym} 6120 1140 0 0 {name=l224 lab=VSS}
T {row select on VDDP} 6640 -40 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6700 100 0 0 {name=MRAP[15:0] l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum, rises at the falling clock} 6660 160 0 0 0.15 0.15 {}
C {lab_pin.sym} 6720 70 0 0 {name=l177 lab=VDDP}
C {lab_pin.sym} 6680 100 0 0 {name=l178 lab=P3,P2,P1,P0,P3,P2,P1,P0,P3,P2,P1,P0,P3,P2,P1,P0}
C {lab_pin.sym} 6720 130 0 0 {name=l179 lab=RN15,RN14,RN13,RN12,RN11,RN10,RN9,RN8,RN7,RN6,RN5,RN4,RN3,RN2,RN1,RN0}
C {lab_pin.sym} 6720 100 0 0 {name=l180 lab=VDDP}
C {sg13g2_pr/sg13_lv_pmos.sym} 7100 100 0 0 {name=MRBP[15:0] l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum} 7060 160 0 0 0.15 0.15 {}
C {lab_pin.sym} 7120 70 0 0 {name=l181 lab=VDDP}
C {lab_pin.sym} 7080 100 0 0 {name=l182 lab=Q3,Q3,Q3,Q3,Q2,Q2,Q2,Q2,Q1,Q1,Q1,Q1,Q0,Q0,Q0,Q0}
C {lab_pin.sym} 7120 130 0 0 {name=l183 lab=RN15,RN14,RN13,RN12,RN11,RN10,RN9,RN8,RN7,RN6,RN5,RN4,RN3,RN2,RN1,RN0}
C {lab_pin.sym} 7120 100 0 0 {name=l184 lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 6700 360 0 0 {name=MRAN[15:0] l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {clocked input next to the output} 6660 420 0 0 0.15 0.15 {}
C {lab_pin.sym} 6720 330 0 0 {name=l185 lab=RN15,RN14,RN13,RN12,RN11,RN10,RN9,RN8,RN7,RN6,RN5,RN4,RN3,RN2,RN1,RN0}
C {lab_pin.sym} 6680 360 0 0 {name=l186 lab=P3,P2,P1,P0,P3,P2,P1,P0,P3,P2,P1,P0,P3,P2,P1,P0}
C {lab_pin.sym} 6720 390 0 0 {name=l187 lab=RS15,RS14,RS13,RS12,RS11,RS10,RS9,RS8,RS7,RS6,RS5,RS4,RS3,RS2,RS1,RS0}
C {lab_pin.sym} 6720 360 0 0 {name=l188 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 7100 360 0 0 {name=MRBN[15:0] l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {two in series} 7060 420 0 0 0.15 0.15 {}
C {lab_pin.sym} 7120 330 0 0 {name=l189 lab=RS15,RS14,RS13,RS12,RS11,RS10,RS9,RS8,RS7,RS6,RS5,RS4,RS3,RS2,RS1,RS0}
C {lab_pin.sym} 7080 360 0 0 {name=l190 lab=Q3,Q3,Q3,Q3,Q2,Q2,Q2,Q2,Q1,Q1,Q1,Q1,Q0,Q0,Q0,Q0}
C {lab_pin.sym} 7120 390 0 0 {name=l191 lab=VSS}
C {lab_pin.sym} 7120 360 0 0 {name=l192 lab=VSS}
T {RWL and RWLB drivers on VDD, forced by ISO; RWLB from the predecode lines, beside RN} 7640 -40 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 7700 100 0 0 {name=MWIP[15:0] l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {ISO at a gate; on VDD, so no path into VDDP} 7660 160 0 0 0.15 0.15 {}
C {lab_pin.sym} 7720 70 0 0 {name=l193 lab=VDD}
C {lab_pin.sym} 7680 100 0 0 {name=l194 lab=ISO}
C {lab_pin.sym} 7720 130 0 0 {name=l195 lab=RO15,RO14,RO13,RO12,RO11,RO10,RO9,RO8,RO7,RO6,RO5,RO4,RO3,RO2,RO1,RO0}
C {lab_pin.sym} 7720 100 0 0 {name=l196 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 8100 100 0 0 {name=MWAP[15:0] l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {two in series raise RWL, 24 fF with its 16 gates in the extracted array} 8060 160 0 0 0.15 0.15 {}
C {lab_pin.sym} 8120 70 0 0 {name=l197 lab=RO15,RO14,RO13,RO12,RO11,RO10,RO9,RO8,RO7,RO6,RO5,RO4,RO3,RO2,RO1,RO0}
C {lab_pin.sym} 8080 100 0 0 {name=l198 lab=RN15,RN14,RN13,RN12,RN11,RN10,RN9,RN8,RN7,RN6,RN5,RN4,RN3,RN2,RN1,RN0}
C {lab_pin.sym} 8120 130 0 0 {name=l199 lab=RWL15,RWL14,RWL13,RWL12,RWL11,RWL10,RWL9,RWL8,RWL7,RWL6,RWL5,RWL4,RWL3,RWL2,RWL1,RWL0}
C {lab_pin.sym} 8120 100 0 0 {name=l200 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 7700 360 0 0 {name=MWAN[15:0] l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {RWL falls with the clock} 7660 420 0 0 0.15 0.15 {}
C {lab_pin.sym} 7720 330 0 0 {name=l201 lab=RWL15,RWL14,RWL13,RWL12,RWL11,RWL10,RWL9,RWL8,RWL7,RWL6,RWL5,RWL4,RWL3,RWL2,RWL1,RWL0}
C {lab_pin.sym} 7680 360 0 0 {name=l202 lab=RN15,RN14,RN13,RN12,RN11,RN10,RN9,RN8,RN7,RN6,RN5,RN4,RN3,RN2,RN1,RN0}
C {lab_pin.sym} 7720 390 0 0 {name=l203 lab=VSS}
C {lab_pin.sym} 7720 360 0 0 {name=l204 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 8100 360 0 0 {name=MWIN[15:0] l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {holds RWL low while isolated} 8060 420 0 0 0.15 0.15 {}
C {lab_pin.sym} 8120 330 0 0 {name=l205 lab=RWL15,RWL14,RWL13,RWL12,RWL11,RWL10,RWL9,RWL8,RWL7,RWL6,RWL5,RWL4,RWL3,RWL2,RWL1,RWL0}
C {lab_pin.sym} 8080 360 0 0 {name=l206 lab=ISO}
C {lab_pin.sym} 8120 390 0 0 {name=l207 lab=VSS}
C {lab_pin.sym} 8120 360 0 0 {name=l208 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 7700 620 0 0 {name=MBAP[15:0] l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {RWLB rises at the falling clock, long before the next read} 7660 680 0 0 0.15 0.15 {}
C {lab_pin.sym} 7720 590 0 0 {name=l209 lab=VDD}
C {lab_pin.sym} 7680 620 0 0 {name=l210 lab=P3,P2,P1,P0,P3,P2,P1,P0,P3,P2,P1,P0,P3,P2,P1,P0}
C {lab_pin.sym} 7720 650 0 0 {name=l211 lab=RWLB15,RWLB14,RWLB13,RWLB12,RWLB11,RWLB10,RWLB9,RWLB8,RWLB7,RWLB6,RWLB5,RWLB4,RWLB3,RWLB2,RWLB1,RWLB0}
C {lab_pin.sym} 7720 620 0 0 {name=l212 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 8100 620 0 0 {name=MBBP[15:0] l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum, holds RWLB high while isolated, with Q low} 8060 680 0 0 0.15 0.15 {}
C {lab_pin.sym} 8120 590 0 0 {name=l213 lab=VDD}
C {lab_pin.sym} 8080 620 0 0 {name=l214 lab=Q3,Q3,Q3,Q3,Q2,Q2,Q2,Q2,Q1,Q1,Q1,Q1,Q0,Q0,Q0,Q0}
C {lab_pin.sym} 8120 650 0 0 {name=l215 lab=RWLB15,RWLB14,RWLB13,RWLB12,RWLB11,RWLB10,RWLB9,RWLB8,RWLB7,RWLB6,RWLB5,RWLB4,RWLB3,RWLB2,RWLB1,RWLB0}
C {lab_pin.sym} 8120 620 0 0 {name=l216 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 7700 880 0 0 {name=MBAN[15:0] l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {clocked input next to the output, half of MBBN because P switches on every read} 7660 940 0 0 0.15 0.15 {}
C {lab_pin.sym} 7720 850 0 0 {name=l225 lab=RWLB15,RWLB14,RWLB13,RWLB12,RWLB11,RWLB10,RWLB9,RWLB8,RWLB7,RWLB6,RWLB5,RWLB4,RWLB3,RWLB2,RWLB1,RWLB0}
C {lab_pin.sym} 7680 880 0 0 {name=l226 lab=P3,P2,P1,P0,P3,P2,P1,P0,P3,P2,P1,P0,P3,P2,P1,P0}
C {lab_pin.sym} 7720 910 0 0 {name=l227 lab=RBS15,RBS14,RBS13,RBS12,RBS11,RBS10,RBS9,RBS8,RBS7,RBS6,RBS5,RBS4,RBS3,RBS2,RBS1,RBS0}
C {lab_pin.sym} 7720 880 0 0 {name=l228 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 8100 880 0 0 {name=MBBN[15:0] l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {two in series lower RWLB and its 16 gates with RN, a stage ahead of RWL} 8060 940 0 0 0.15 0.15 {}
C {lab_pin.sym} 8120 850 0 0 {name=l229 lab=RBS15,RBS14,RBS13,RBS12,RBS11,RBS10,RBS9,RBS8,RBS7,RBS6,RBS5,RBS4,RBS3,RBS2,RBS1,RBS0}
C {lab_pin.sym} 8080 880 0 0 {name=l230 lab=Q3,Q3,Q3,Q3,Q2,Q2,Q2,Q2,Q1,Q1,Q1,Q1,Q0,Q0,Q0,Q0}
C {lab_pin.sym} 8120 910 0 0 {name=l231 lab=VSS}
C {lab_pin.sym} 8120 880 0 0 {name=l232 lab=VSS}
C {ipin.sym} 8740 60 0 0 {name=p1 lab=CLKB}
C {ipin.sym} 8740 90 0 0 {name=p2 lab=REB}
C {ipin.sym} 8740 120 0 0 {name=p3 lab=AB0}
C {ipin.sym} 8740 150 0 0 {name=p4 lab=AB1}
C {ipin.sym} 8740 180 0 0 {name=p5 lab=AB2}
C {ipin.sym} 8740 210 0 0 {name=p6 lab=AB3}
C {ipin.sym} 8740 240 0 0 {name=p7 lab=ISO}
C {ipin.sym} 8740 270 0 0 {name=p8 lab=READY}
C {opin.sym} 8740 300 0 0 {name=p9 lab=RWL0}
C {opin.sym} 8740 330 0 0 {name=p10 lab=RWL1}
C {opin.sym} 8740 360 0 0 {name=p11 lab=RWL2}
C {opin.sym} 8740 390 0 0 {name=p12 lab=RWL3}
C {opin.sym} 8740 420 0 0 {name=p13 lab=RWL4}
C {opin.sym} 8740 450 0 0 {name=p14 lab=RWL5}
C {opin.sym} 8740 480 0 0 {name=p15 lab=RWL6}
C {opin.sym} 8740 510 0 0 {name=p16 lab=RWL7}
C {opin.sym} 8740 540 0 0 {name=p17 lab=RWL8}
C {opin.sym} 8740 570 0 0 {name=p18 lab=RWL9}
C {opin.sym} 8740 600 0 0 {name=p19 lab=RWL10}
C {opin.sym} 8740 630 0 0 {name=p20 lab=RWL11}
C {opin.sym} 8740 660 0 0 {name=p21 lab=RWL12}
C {opin.sym} 8740 690 0 0 {name=p22 lab=RWL13}
C {opin.sym} 8740 720 0 0 {name=p23 lab=RWL14}
C {opin.sym} 8740 750 0 0 {name=p24 lab=RWL15}
C {opin.sym} 8740 780 0 0 {name=p25 lab=RWLB0}
C {opin.sym} 8740 810 0 0 {name=p26 lab=RWLB1}
C {opin.sym} 8740 840 0 0 {name=p27 lab=RWLB2}
C {opin.sym} 8740 870 0 0 {name=p28 lab=RWLB3}
C {opin.sym} 8740 900 0 0 {name=p29 lab=RWLB4}
C {opin.sym} 8740 930 0 0 {name=p30 lab=RWLB5}
C {opin.sym} 8740 960 0 0 {name=p31 lab=RWLB6}
C {opin.sym} 8740 990 0 0 {name=p32 lab=RWLB7}
C {opin.sym} 8740 1020 0 0 {name=p33 lab=RWLB8}
C {opin.sym} 8740 1050 0 0 {name=p34 lab=RWLB9}
C {opin.sym} 8740 1080 0 0 {name=p35 lab=RWLB10}
C {opin.sym} 8740 1110 0 0 {name=p36 lab=RWLB11}
C {opin.sym} 8740 1140 0 0 {name=p37 lab=RWLB12}
C {opin.sym} 8740 1170 0 0 {name=p38 lab=RWLB13}
C {opin.sym} 8740 1200 0 0 {name=p39 lab=RWLB14}
C {opin.sym} 8740 1230 0 0 {name=p40 lab=RWLB15}
C {iopin.sym} 8740 1260 0 0 {name=p41 lab=VDDP}
C {iopin.sym} 8740 1290 0 0 {name=p42 lab=VDD}
C {iopin.sym} 8740 1320 0 0 {name=p43 lab=VSS}
T {predecode lines along the 16 rows, estimated wire until drawn} 40 1280 0 0 0.3 0.3 {}
C {capa.sym} 100 1400 0 0 {name=CW0 m=1 value=12.2f footprint=1206 device="wire estimate"}
T {61 um at 0.2 fF/um} 60 1450 0 0 0.15 0.15 {}
C {lab_pin.sym} 100 1370 0 0 {name=lw0p lab=P0}
C {lab_pin.sym} 100 1430 0 0 {name=lw0m lab=VSS}
C {capa.sym} 300 1400 0 0 {name=CW1 m=1 value=12.2f footprint=1206 device="wire estimate"}
T {61 um at 0.2 fF/um} 260 1450 0 0 0.15 0.15 {}
C {lab_pin.sym} 300 1370 0 0 {name=lw1p lab=P1}
C {lab_pin.sym} 300 1430 0 0 {name=lw1m lab=VSS}
C {capa.sym} 500 1400 0 0 {name=CW2 m=1 value=12.2f footprint=1206 device="wire estimate"}
T {61 um at 0.2 fF/um} 460 1450 0 0 0.15 0.15 {}
C {lab_pin.sym} 500 1370 0 0 {name=lw2p lab=P2}
C {lab_pin.sym} 500 1430 0 0 {name=lw2m lab=VSS}
C {capa.sym} 700 1400 0 0 {name=CW3 m=1 value=12.2f footprint=1206 device="wire estimate"}
T {61 um at 0.2 fF/um} 660 1450 0 0 0.15 0.15 {}
C {lab_pin.sym} 700 1370 0 0 {name=lw3p lab=P3}
C {lab_pin.sym} 700 1430 0 0 {name=lw3m lab=VSS}
C {capa.sym} 900 1400 0 0 {name=CW4 m=1 value=12.2f footprint=1206 device="wire estimate"}
T {61 um at 0.2 fF/um} 860 1450 0 0 0.15 0.15 {}
C {lab_pin.sym} 900 1370 0 0 {name=lw4p lab=Q0}
C {lab_pin.sym} 900 1430 0 0 {name=lw4m lab=VSS}
C {capa.sym} 1100 1400 0 0 {name=CW5 m=1 value=12.2f footprint=1206 device="wire estimate"}
T {61 um at 0.2 fF/um} 1060 1450 0 0 0.15 0.15 {}
C {lab_pin.sym} 1100 1370 0 0 {name=lw5p lab=Q1}
C {lab_pin.sym} 1100 1430 0 0 {name=lw5m lab=VSS}
C {capa.sym} 1300 1400 0 0 {name=CW6 m=1 value=12.2f footprint=1206 device="wire estimate"}
T {61 um at 0.2 fF/um} 1260 1450 0 0 0.15 0.15 {}
C {lab_pin.sym} 1300 1370 0 0 {name=lw6p lab=Q2}
C {lab_pin.sym} 1300 1430 0 0 {name=lw6m lab=VSS}
C {capa.sym} 1500 1400 0 0 {name=CW7 m=1 value=12.2f footprint=1206 device="wire estimate"}
T {61 um at 0.2 fF/um} 1460 1450 0 0 0.15 0.15 {}
C {lab_pin.sym} 1500 1370 0 0 {name=lw7p lab=Q3}
C {lab_pin.sym} 1500 1430 0 0 {name=lw7m lab=VSS}
