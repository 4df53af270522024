read path with a 16 x 16 array
* run by make block-read_path and make crossings, and by the model bench for its critical column
* corner.inc sets the models, .param vdd and .temp, and cells.inc the cells and the array
.include corner.inc
.include cells.inc
.csparam supply={vdd}
.options method=gear reltol=1e-4

* supply, bench supply and the sleep block awake
vsupply vdd 0 {vdd}
vbench vbench 0 {vdd}
voff off_drive 0 0
xboff off off_drive vbench 0 sg13g2_buf_1
xsleep off off vdd vddp vdda 0 issra_sleep

* inputs through kit buffers, CLKB high for 10 ns of each 20 ns cycle
vclkb clkb_in 0 pwl( 0 0 20n 0 20.1n {vdd} 30n {vdd} 30.1n 0 40n 0 40.1n {vdd} 50n {vdd} 50.1n 0 60n
+ 0 60.1n {vdd} 70n {vdd} 70.1n 0 80n 0 80.1n {vdd} 90n {vdd} 90.1n 0 100n 0 100.1n {vdd} 110n {vdd}
+ 110.1n 0 120n 0 120.1n {vdd} 130n {vdd} 130.1n 0 140n 0 140.1n {vdd} 150n {vdd} 150.1n 0 160n 0
+ 160.1n {vdd} 170n {vdd} 170.1n 0 180n 0 180.1n {vdd} 190n {vdd} 190.1n 0 200n 0 200.1n {vdd} 210n
+ {vdd} 210.1n 0 220n 0 220.1n {vdd} 230n {vdd} 230.1n 0 240n 0 240.1n {vdd} 250n {vdd} 250.1n 0
+ 260n 0 260.1n {vdd} 270n {vdd} 270.1n 0 280n 0 280.1n {vdd} 290n {vdd} 290.1n 0 300n 0 300.1n
+ {vdd} 310n {vdd} 310.1n 0 320n 0 320.1n {vdd} 330n {vdd} 330.1n 0 340n 0 340.1n {vdd} 350n {vdd}
+ 350.1n 0 360n 0 360.1n {vdd} 370n {vdd} 370.1n 0)
vab0 ab0_in 0 pwl( 0 0 35n 0 35.1n {vdd} 75n {vdd} 75.1n 0 115n 0 115.1n {vdd} 155n {vdd} 155.1n 0
+ 175n 0 175.1n {vdd} 275n {vdd} 275.1n 0 295n 0 295.1n {vdd} 355n {vdd} 355.1n 0)
vab1 ab1_in 0 pwl( 0 0 95n 0 95.1n {vdd} 135n {vdd} 135.1n 0 155n 0 155.1n {vdd} 175n {vdd} 175.1n 0
+ 275n 0 275.1n {vdd})
vab2 ab2_in 0 pwl( 0 0 135n 0 135.1n {vdd} 255n {vdd} 255.1n 0 295n 0 295.1n {vdd})
vab3 ab3_in 0 pwl( 0 0 135n 0 135.1n {vdd} 215n {vdd} 215.1n 0 255n 0 255.1n {vdd} 275n {vdd} 275.1n
+ 0 295n 0 295.1n {vdd})
vreb reb_in 0 pwl( 0 {vdd} 335n {vdd} 335.1n 0 355n 0 355.1n {vdd})
viso iso_in 0 pwl( 0 0 315n 0 315.1n {vdd} 335n {vdd} 335.1n 0)
vready ready_in 0 {vdd}

* pin buffers and wires, which pins.inc brings from benches/blocks/read_pins.inc
.include pins.inc

* place the read decoder
xdec clkb reb ab0 ab1 ab2 ab3 iso ready
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ rwlb0 rwlb1 rwlb2 rwlb3 rwlb4 rwlb5 rwlb6 rwlb7 rwlb8 rwlb9 rwlb10 rwlb11 rwlb12 rwlb13 rwlb14 rwlb15
+ vddp vdd 0 issra_read_decoder

* hold the write bitlines and write word lines low
xarr
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ rwlb0 rwlb1 rwlb2 rwlb3 rwlb4 rwlb5 rwlb6 rwlb7 rwlb8 rwlb9 rwlb10 rwlb11 rwlb12 rwlb13 rwlb14 rwlb15
+ vdda 0 issra_array

* load each QB with one inv_1 input, 10 fF of routing and the core's 2 fF to the pin
xbuf0 rbl0 iso qb0 vddp vdd 0 issra_read_buffer
xbuf1 rbl1 iso qb1 vddp vdd 0 issra_read_buffer
xbuf2 rbl2 iso qb2 vddp vdd 0 issra_read_buffer
xbuf3 rbl3 iso qb3 vddp vdd 0 issra_read_buffer
xbuf4 rbl4 iso qb4 vddp vdd 0 issra_read_buffer
xbuf5 rbl5 iso qb5 vddp vdd 0 issra_read_buffer
xbuf6 rbl6 iso qb6 vddp vdd 0 issra_read_buffer
xbuf7 rbl7 iso qb7 vddp vdd 0 issra_read_buffer
xbuf8 rbl8 iso qb8 vddp vdd 0 issra_read_buffer
xbuf9 rbl9 iso qb9 vddp vdd 0 issra_read_buffer
xbuf10 rbl10 iso qb10 vddp vdd 0 issra_read_buffer
xbuf11 rbl11 iso qb11 vddp vdd 0 issra_read_buffer
xbuf12 rbl12 iso qb12 vddp vdd 0 issra_read_buffer
xbuf13 rbl13 iso qb13 vddp vdd 0 issra_read_buffer
xbuf14 rbl14 iso qb14 vddp vdd 0 issra_read_buffer
xbuf15 rbl15 iso qb15 vddp vdd 0 issra_read_buffer
xnext0 next0 qb0 vbench 0 sg13g2_inv_1
xnext1 next1 qb1 vbench 0 sg13g2_inv_1
xnext2 next2 qb2 vbench 0 sg13g2_inv_1
xnext3 next3 qb3 vbench 0 sg13g2_inv_1
xnext4 next4 qb4 vbench 0 sg13g2_inv_1
xnext5 next5 qb5 vbench 0 sg13g2_inv_1
xnext6 next6 qb6 vbench 0 sg13g2_inv_1
xnext7 next7 qb7 vbench 0 sg13g2_inv_1
xnext8 next8 qb8 vbench 0 sg13g2_inv_1
xnext9 next9 qb9 vbench 0 sg13g2_inv_1
xnext10 next10 qb10 vbench 0 sg13g2_inv_1
xnext11 next11 qb11 vbench 0 sg13g2_inv_1
xnext12 next12 qb12 vbench 0 sg13g2_inv_1
xnext13 next13 qb13 vbench 0 sg13g2_inv_1
xnext14 next14 qb14 vbench 0 sg13g2_inv_1
xnext15 next15 qb15 vbench 0 sg13g2_inv_1
cqb0 qb0 0 12f
cqb1 qb1 0 12f
cqb2 qb2 0 12f
cqb3 qb3 0 12f
cqb4 qb4 0 12f
cqb5 qb5 0 12f
cqb6 qb6 0 12f
cqb7 qb7 0 12f
cqb8 qb8 0 12f
cqb9 qb9 0 12f
cqb10 qb10 0 12f
cqb11 qb11 0 12f
cqb12 qb12 0 12f
cqb13 qb13 0 12f
cqb14 qb14 0 12f
cqb15 qb15 0 12f

* Start every cell at its word, every RBL low and the rails up, with uic. An operating point
* under .ic needs gmin stepping, which drops a .nodeset and can pass a singular matrix.
* Words by row: 4000 7FFF 5555 6AAA 7503 7263 58A0 42F1
*                4B43 65AC 7AA7 65A3 529A 4D0D 4A1F AAAA
* Rows 0 to 14 hold 1 on column 14 and 0 on column 15, and row 15 the opposite, so every
* read of row 15 moves the pair of RBL14 and RBL15 apart, against 15 opposite cells.
* Cycles 0 to 14 read rows 0 1 1 0 2 3 13 14 13 13 5 5 9 2 15, cycle 15 holds ISO high,
* cycle 16 holds REB low, and cycle 17 reads row 14.
.ic v(xarr.xr0_xc0_q)=0 v(xarr.xr0_xc0_qb)={vdd} v(xarr.xr0_xc1_q)=0 v(xarr.xr0_xc1_qb)={vdd}
+ v(xarr.xr0_xc2_q)=0 v(xarr.xr0_xc2_qb)={vdd} v(xarr.xr0_xc3_q)=0 v(xarr.xr0_xc3_qb)={vdd}
+ v(xarr.xr0_xc4_q)=0 v(xarr.xr0_xc4_qb)={vdd} v(xarr.xr0_xc5_q)=0 v(xarr.xr0_xc5_qb)={vdd}
+ v(xarr.xr0_xc6_q)=0 v(xarr.xr0_xc6_qb)={vdd} v(xarr.xr0_xc7_q)=0 v(xarr.xr0_xc7_qb)={vdd}
+ v(xarr.xr0_xc8_q)=0 v(xarr.xr0_xc8_qb)={vdd} v(xarr.xr0_xc9_q)=0 v(xarr.xr0_xc9_qb)={vdd}
+ v(xarr.xr0_xc10_q)=0 v(xarr.xr0_xc10_qb)={vdd} v(xarr.xr0_xc11_q)=0 v(xarr.xr0_xc11_qb)={vdd}
+ v(xarr.xr0_xc12_q)=0 v(xarr.xr0_xc12_qb)={vdd} v(xarr.xr0_xc13_q)=0 v(xarr.xr0_xc13_qb)={vdd}
+ v(xarr.xr0_xc14_q)={vdd} v(xarr.xr0_xc14_qb)=0 v(xarr.xr0_xc15_q)=0 v(xarr.xr0_xc15_qb)={vdd}
.ic v(xarr.xr1_xc0_q)={vdd} v(xarr.xr1_xc0_qb)=0 v(xarr.xr1_xc1_q)={vdd} v(xarr.xr1_xc1_qb)=0
+ v(xarr.xr1_xc2_q)={vdd} v(xarr.xr1_xc2_qb)=0 v(xarr.xr1_xc3_q)={vdd} v(xarr.xr1_xc3_qb)=0
+ v(xarr.xr1_xc4_q)={vdd} v(xarr.xr1_xc4_qb)=0 v(xarr.xr1_xc5_q)={vdd} v(xarr.xr1_xc5_qb)=0
+ v(xarr.xr1_xc6_q)={vdd} v(xarr.xr1_xc6_qb)=0 v(xarr.xr1_xc7_q)={vdd} v(xarr.xr1_xc7_qb)=0
+ v(xarr.xr1_xc8_q)={vdd} v(xarr.xr1_xc8_qb)=0 v(xarr.xr1_xc9_q)={vdd} v(xarr.xr1_xc9_qb)=0
+ v(xarr.xr1_xc10_q)={vdd} v(xarr.xr1_xc10_qb)=0 v(xarr.xr1_xc11_q)={vdd} v(xarr.xr1_xc11_qb)=0
+ v(xarr.xr1_xc12_q)={vdd} v(xarr.xr1_xc12_qb)=0 v(xarr.xr1_xc13_q)={vdd} v(xarr.xr1_xc13_qb)=0
+ v(xarr.xr1_xc14_q)={vdd} v(xarr.xr1_xc14_qb)=0 v(xarr.xr1_xc15_q)=0 v(xarr.xr1_xc15_qb)={vdd}
.ic v(xarr.xr2_xc0_q)={vdd} v(xarr.xr2_xc0_qb)=0 v(xarr.xr2_xc1_q)=0 v(xarr.xr2_xc1_qb)={vdd}
+ v(xarr.xr2_xc2_q)={vdd} v(xarr.xr2_xc2_qb)=0 v(xarr.xr2_xc3_q)=0 v(xarr.xr2_xc3_qb)={vdd}
+ v(xarr.xr2_xc4_q)={vdd} v(xarr.xr2_xc4_qb)=0 v(xarr.xr2_xc5_q)=0 v(xarr.xr2_xc5_qb)={vdd}
+ v(xarr.xr2_xc6_q)={vdd} v(xarr.xr2_xc6_qb)=0 v(xarr.xr2_xc7_q)=0 v(xarr.xr2_xc7_qb)={vdd}
+ v(xarr.xr2_xc8_q)={vdd} v(xarr.xr2_xc8_qb)=0 v(xarr.xr2_xc9_q)=0 v(xarr.xr2_xc9_qb)={vdd}
+ v(xarr.xr2_xc10_q)={vdd} v(xarr.xr2_xc10_qb)=0 v(xarr.xr2_xc11_q)=0 v(xarr.xr2_xc11_qb)={vdd}
+ v(xarr.xr2_xc12_q)={vdd} v(xarr.xr2_xc12_qb)=0 v(xarr.xr2_xc13_q)=0 v(xarr.xr2_xc13_qb)={vdd}
+ v(xarr.xr2_xc14_q)={vdd} v(xarr.xr2_xc14_qb)=0 v(xarr.xr2_xc15_q)=0 v(xarr.xr2_xc15_qb)={vdd}
.ic v(xarr.xr3_xc0_q)=0 v(xarr.xr3_xc0_qb)={vdd} v(xarr.xr3_xc1_q)={vdd} v(xarr.xr3_xc1_qb)=0
+ v(xarr.xr3_xc2_q)=0 v(xarr.xr3_xc2_qb)={vdd} v(xarr.xr3_xc3_q)={vdd} v(xarr.xr3_xc3_qb)=0
+ v(xarr.xr3_xc4_q)=0 v(xarr.xr3_xc4_qb)={vdd} v(xarr.xr3_xc5_q)={vdd} v(xarr.xr3_xc5_qb)=0
+ v(xarr.xr3_xc6_q)=0 v(xarr.xr3_xc6_qb)={vdd} v(xarr.xr3_xc7_q)={vdd} v(xarr.xr3_xc7_qb)=0
+ v(xarr.xr3_xc8_q)=0 v(xarr.xr3_xc8_qb)={vdd} v(xarr.xr3_xc9_q)={vdd} v(xarr.xr3_xc9_qb)=0
+ v(xarr.xr3_xc10_q)=0 v(xarr.xr3_xc10_qb)={vdd} v(xarr.xr3_xc11_q)={vdd} v(xarr.xr3_xc11_qb)=0
+ v(xarr.xr3_xc12_q)=0 v(xarr.xr3_xc12_qb)={vdd} v(xarr.xr3_xc13_q)={vdd} v(xarr.xr3_xc13_qb)=0
+ v(xarr.xr3_xc14_q)={vdd} v(xarr.xr3_xc14_qb)=0 v(xarr.xr3_xc15_q)=0 v(xarr.xr3_xc15_qb)={vdd}
.ic v(xarr.xr4_xc0_q)={vdd} v(xarr.xr4_xc0_qb)=0 v(xarr.xr4_xc1_q)={vdd} v(xarr.xr4_xc1_qb)=0
+ v(xarr.xr4_xc2_q)=0 v(xarr.xr4_xc2_qb)={vdd} v(xarr.xr4_xc3_q)=0 v(xarr.xr4_xc3_qb)={vdd}
+ v(xarr.xr4_xc4_q)=0 v(xarr.xr4_xc4_qb)={vdd} v(xarr.xr4_xc5_q)=0 v(xarr.xr4_xc5_qb)={vdd}
+ v(xarr.xr4_xc6_q)=0 v(xarr.xr4_xc6_qb)={vdd} v(xarr.xr4_xc7_q)=0 v(xarr.xr4_xc7_qb)={vdd}
+ v(xarr.xr4_xc8_q)={vdd} v(xarr.xr4_xc8_qb)=0 v(xarr.xr4_xc9_q)=0 v(xarr.xr4_xc9_qb)={vdd}
+ v(xarr.xr4_xc10_q)={vdd} v(xarr.xr4_xc10_qb)=0 v(xarr.xr4_xc11_q)=0 v(xarr.xr4_xc11_qb)={vdd}
+ v(xarr.xr4_xc12_q)={vdd} v(xarr.xr4_xc12_qb)=0 v(xarr.xr4_xc13_q)={vdd} v(xarr.xr4_xc13_qb)=0
+ v(xarr.xr4_xc14_q)={vdd} v(xarr.xr4_xc14_qb)=0 v(xarr.xr4_xc15_q)=0 v(xarr.xr4_xc15_qb)={vdd}
.ic v(xarr.xr5_xc0_q)={vdd} v(xarr.xr5_xc0_qb)=0 v(xarr.xr5_xc1_q)={vdd} v(xarr.xr5_xc1_qb)=0
+ v(xarr.xr5_xc2_q)=0 v(xarr.xr5_xc2_qb)={vdd} v(xarr.xr5_xc3_q)=0 v(xarr.xr5_xc3_qb)={vdd}
+ v(xarr.xr5_xc4_q)=0 v(xarr.xr5_xc4_qb)={vdd} v(xarr.xr5_xc5_q)={vdd} v(xarr.xr5_xc5_qb)=0
+ v(xarr.xr5_xc6_q)={vdd} v(xarr.xr5_xc6_qb)=0 v(xarr.xr5_xc7_q)=0 v(xarr.xr5_xc7_qb)={vdd}
+ v(xarr.xr5_xc8_q)=0 v(xarr.xr5_xc8_qb)={vdd} v(xarr.xr5_xc9_q)={vdd} v(xarr.xr5_xc9_qb)=0
+ v(xarr.xr5_xc10_q)=0 v(xarr.xr5_xc10_qb)={vdd} v(xarr.xr5_xc11_q)=0 v(xarr.xr5_xc11_qb)={vdd}
+ v(xarr.xr5_xc12_q)={vdd} v(xarr.xr5_xc12_qb)=0 v(xarr.xr5_xc13_q)={vdd} v(xarr.xr5_xc13_qb)=0
+ v(xarr.xr5_xc14_q)={vdd} v(xarr.xr5_xc14_qb)=0 v(xarr.xr5_xc15_q)=0 v(xarr.xr5_xc15_qb)={vdd}
.ic v(xarr.xr6_xc0_q)=0 v(xarr.xr6_xc0_qb)={vdd} v(xarr.xr6_xc1_q)=0 v(xarr.xr6_xc1_qb)={vdd}
+ v(xarr.xr6_xc2_q)=0 v(xarr.xr6_xc2_qb)={vdd} v(xarr.xr6_xc3_q)=0 v(xarr.xr6_xc3_qb)={vdd}
+ v(xarr.xr6_xc4_q)=0 v(xarr.xr6_xc4_qb)={vdd} v(xarr.xr6_xc5_q)={vdd} v(xarr.xr6_xc5_qb)=0
+ v(xarr.xr6_xc6_q)=0 v(xarr.xr6_xc6_qb)={vdd} v(xarr.xr6_xc7_q)={vdd} v(xarr.xr6_xc7_qb)=0
+ v(xarr.xr6_xc8_q)=0 v(xarr.xr6_xc8_qb)={vdd} v(xarr.xr6_xc9_q)=0 v(xarr.xr6_xc9_qb)={vdd}
+ v(xarr.xr6_xc10_q)=0 v(xarr.xr6_xc10_qb)={vdd} v(xarr.xr6_xc11_q)={vdd} v(xarr.xr6_xc11_qb)=0
+ v(xarr.xr6_xc12_q)={vdd} v(xarr.xr6_xc12_qb)=0 v(xarr.xr6_xc13_q)=0 v(xarr.xr6_xc13_qb)={vdd}
+ v(xarr.xr6_xc14_q)={vdd} v(xarr.xr6_xc14_qb)=0 v(xarr.xr6_xc15_q)=0 v(xarr.xr6_xc15_qb)={vdd}
.ic v(xarr.xr7_xc0_q)={vdd} v(xarr.xr7_xc0_qb)=0 v(xarr.xr7_xc1_q)=0 v(xarr.xr7_xc1_qb)={vdd}
+ v(xarr.xr7_xc2_q)=0 v(xarr.xr7_xc2_qb)={vdd} v(xarr.xr7_xc3_q)=0 v(xarr.xr7_xc3_qb)={vdd}
+ v(xarr.xr7_xc4_q)={vdd} v(xarr.xr7_xc4_qb)=0 v(xarr.xr7_xc5_q)={vdd} v(xarr.xr7_xc5_qb)=0
+ v(xarr.xr7_xc6_q)={vdd} v(xarr.xr7_xc6_qb)=0 v(xarr.xr7_xc7_q)={vdd} v(xarr.xr7_xc7_qb)=0
+ v(xarr.xr7_xc8_q)=0 v(xarr.xr7_xc8_qb)={vdd} v(xarr.xr7_xc9_q)={vdd} v(xarr.xr7_xc9_qb)=0
+ v(xarr.xr7_xc10_q)=0 v(xarr.xr7_xc10_qb)={vdd} v(xarr.xr7_xc11_q)=0 v(xarr.xr7_xc11_qb)={vdd}
+ v(xarr.xr7_xc12_q)=0 v(xarr.xr7_xc12_qb)={vdd} v(xarr.xr7_xc13_q)=0 v(xarr.xr7_xc13_qb)={vdd}
+ v(xarr.xr7_xc14_q)={vdd} v(xarr.xr7_xc14_qb)=0 v(xarr.xr7_xc15_q)=0 v(xarr.xr7_xc15_qb)={vdd}
.ic v(xarr.xr8_xc0_q)={vdd} v(xarr.xr8_xc0_qb)=0 v(xarr.xr8_xc1_q)={vdd} v(xarr.xr8_xc1_qb)=0
+ v(xarr.xr8_xc2_q)=0 v(xarr.xr8_xc2_qb)={vdd} v(xarr.xr8_xc3_q)=0 v(xarr.xr8_xc3_qb)={vdd}
+ v(xarr.xr8_xc4_q)=0 v(xarr.xr8_xc4_qb)={vdd} v(xarr.xr8_xc5_q)=0 v(xarr.xr8_xc5_qb)={vdd}
+ v(xarr.xr8_xc6_q)={vdd} v(xarr.xr8_xc6_qb)=0 v(xarr.xr8_xc7_q)=0 v(xarr.xr8_xc7_qb)={vdd}
+ v(xarr.xr8_xc8_q)={vdd} v(xarr.xr8_xc8_qb)=0 v(xarr.xr8_xc9_q)={vdd} v(xarr.xr8_xc9_qb)=0
+ v(xarr.xr8_xc10_q)=0 v(xarr.xr8_xc10_qb)={vdd} v(xarr.xr8_xc11_q)={vdd} v(xarr.xr8_xc11_qb)=0
+ v(xarr.xr8_xc12_q)=0 v(xarr.xr8_xc12_qb)={vdd} v(xarr.xr8_xc13_q)=0 v(xarr.xr8_xc13_qb)={vdd}
+ v(xarr.xr8_xc14_q)={vdd} v(xarr.xr8_xc14_qb)=0 v(xarr.xr8_xc15_q)=0 v(xarr.xr8_xc15_qb)={vdd}
.ic v(xarr.xr9_xc0_q)=0 v(xarr.xr9_xc0_qb)={vdd} v(xarr.xr9_xc1_q)=0 v(xarr.xr9_xc1_qb)={vdd}
+ v(xarr.xr9_xc2_q)={vdd} v(xarr.xr9_xc2_qb)=0 v(xarr.xr9_xc3_q)={vdd} v(xarr.xr9_xc3_qb)=0
+ v(xarr.xr9_xc4_q)=0 v(xarr.xr9_xc4_qb)={vdd} v(xarr.xr9_xc5_q)={vdd} v(xarr.xr9_xc5_qb)=0
+ v(xarr.xr9_xc6_q)=0 v(xarr.xr9_xc6_qb)={vdd} v(xarr.xr9_xc7_q)={vdd} v(xarr.xr9_xc7_qb)=0
+ v(xarr.xr9_xc8_q)={vdd} v(xarr.xr9_xc8_qb)=0 v(xarr.xr9_xc9_q)=0 v(xarr.xr9_xc9_qb)={vdd}
+ v(xarr.xr9_xc10_q)={vdd} v(xarr.xr9_xc10_qb)=0 v(xarr.xr9_xc11_q)=0 v(xarr.xr9_xc11_qb)={vdd}
+ v(xarr.xr9_xc12_q)=0 v(xarr.xr9_xc12_qb)={vdd} v(xarr.xr9_xc13_q)={vdd} v(xarr.xr9_xc13_qb)=0
+ v(xarr.xr9_xc14_q)={vdd} v(xarr.xr9_xc14_qb)=0 v(xarr.xr9_xc15_q)=0 v(xarr.xr9_xc15_qb)={vdd}
.ic v(xarr.xr10_xc0_q)={vdd} v(xarr.xr10_xc0_qb)=0 v(xarr.xr10_xc1_q)={vdd} v(xarr.xr10_xc1_qb)=0
+ v(xarr.xr10_xc2_q)={vdd} v(xarr.xr10_xc2_qb)=0 v(xarr.xr10_xc3_q)=0 v(xarr.xr10_xc3_qb)={vdd}
+ v(xarr.xr10_xc4_q)=0 v(xarr.xr10_xc4_qb)={vdd} v(xarr.xr10_xc5_q)={vdd} v(xarr.xr10_xc5_qb)=0
+ v(xarr.xr10_xc6_q)=0 v(xarr.xr10_xc6_qb)={vdd} v(xarr.xr10_xc7_q)={vdd} v(xarr.xr10_xc7_qb)=0
+ v(xarr.xr10_xc8_q)=0 v(xarr.xr10_xc8_qb)={vdd} v(xarr.xr10_xc9_q)={vdd} v(xarr.xr10_xc9_qb)=0
+ v(xarr.xr10_xc10_q)=0 v(xarr.xr10_xc10_qb)={vdd} v(xarr.xr10_xc11_q)={vdd} v(xarr.xr10_xc11_qb)=0
+ v(xarr.xr10_xc12_q)={vdd} v(xarr.xr10_xc12_qb)=0 v(xarr.xr10_xc13_q)={vdd} v(xarr.xr10_xc13_qb)=0
+ v(xarr.xr10_xc14_q)={vdd} v(xarr.xr10_xc14_qb)=0 v(xarr.xr10_xc15_q)=0 v(xarr.xr10_xc15_qb)={vdd}
.ic v(xarr.xr11_xc0_q)={vdd} v(xarr.xr11_xc0_qb)=0 v(xarr.xr11_xc1_q)={vdd} v(xarr.xr11_xc1_qb)=0
+ v(xarr.xr11_xc2_q)=0 v(xarr.xr11_xc2_qb)={vdd} v(xarr.xr11_xc3_q)=0 v(xarr.xr11_xc3_qb)={vdd}
+ v(xarr.xr11_xc4_q)=0 v(xarr.xr11_xc4_qb)={vdd} v(xarr.xr11_xc5_q)={vdd} v(xarr.xr11_xc5_qb)=0
+ v(xarr.xr11_xc6_q)=0 v(xarr.xr11_xc6_qb)={vdd} v(xarr.xr11_xc7_q)={vdd} v(xarr.xr11_xc7_qb)=0
+ v(xarr.xr11_xc8_q)={vdd} v(xarr.xr11_xc8_qb)=0 v(xarr.xr11_xc9_q)=0 v(xarr.xr11_xc9_qb)={vdd}
+ v(xarr.xr11_xc10_q)={vdd} v(xarr.xr11_xc10_qb)=0 v(xarr.xr11_xc11_q)=0 v(xarr.xr11_xc11_qb)={vdd}
+ v(xarr.xr11_xc12_q)=0 v(xarr.xr11_xc12_qb)={vdd} v(xarr.xr11_xc13_q)={vdd} v(xarr.xr11_xc13_qb)=0
+ v(xarr.xr11_xc14_q)={vdd} v(xarr.xr11_xc14_qb)=0 v(xarr.xr11_xc15_q)=0 v(xarr.xr11_xc15_qb)={vdd}
.ic v(xarr.xr12_xc0_q)=0 v(xarr.xr12_xc0_qb)={vdd} v(xarr.xr12_xc1_q)={vdd} v(xarr.xr12_xc1_qb)=0
+ v(xarr.xr12_xc2_q)=0 v(xarr.xr12_xc2_qb)={vdd} v(xarr.xr12_xc3_q)={vdd} v(xarr.xr12_xc3_qb)=0
+ v(xarr.xr12_xc4_q)={vdd} v(xarr.xr12_xc4_qb)=0 v(xarr.xr12_xc5_q)=0 v(xarr.xr12_xc5_qb)={vdd}
+ v(xarr.xr12_xc6_q)=0 v(xarr.xr12_xc6_qb)={vdd} v(xarr.xr12_xc7_q)={vdd} v(xarr.xr12_xc7_qb)=0
+ v(xarr.xr12_xc8_q)=0 v(xarr.xr12_xc8_qb)={vdd} v(xarr.xr12_xc9_q)={vdd} v(xarr.xr12_xc9_qb)=0
+ v(xarr.xr12_xc10_q)=0 v(xarr.xr12_xc10_qb)={vdd} v(xarr.xr12_xc11_q)=0 v(xarr.xr12_xc11_qb)={vdd}
+ v(xarr.xr12_xc12_q)={vdd} v(xarr.xr12_xc12_qb)=0 v(xarr.xr12_xc13_q)=0 v(xarr.xr12_xc13_qb)={vdd}
+ v(xarr.xr12_xc14_q)={vdd} v(xarr.xr12_xc14_qb)=0 v(xarr.xr12_xc15_q)=0 v(xarr.xr12_xc15_qb)={vdd}
.ic v(xarr.xr13_xc0_q)={vdd} v(xarr.xr13_xc0_qb)=0 v(xarr.xr13_xc1_q)=0 v(xarr.xr13_xc1_qb)={vdd}
+ v(xarr.xr13_xc2_q)={vdd} v(xarr.xr13_xc2_qb)=0 v(xarr.xr13_xc3_q)={vdd} v(xarr.xr13_xc3_qb)=0
+ v(xarr.xr13_xc4_q)=0 v(xarr.xr13_xc4_qb)={vdd} v(xarr.xr13_xc5_q)=0 v(xarr.xr13_xc5_qb)={vdd}
+ v(xarr.xr13_xc6_q)=0 v(xarr.xr13_xc6_qb)={vdd} v(xarr.xr13_xc7_q)=0 v(xarr.xr13_xc7_qb)={vdd}
+ v(xarr.xr13_xc8_q)={vdd} v(xarr.xr13_xc8_qb)=0 v(xarr.xr13_xc9_q)=0 v(xarr.xr13_xc9_qb)={vdd}
+ v(xarr.xr13_xc10_q)={vdd} v(xarr.xr13_xc10_qb)=0 v(xarr.xr13_xc11_q)={vdd} v(xarr.xr13_xc11_qb)=0
+ v(xarr.xr13_xc12_q)=0 v(xarr.xr13_xc12_qb)={vdd} v(xarr.xr13_xc13_q)=0 v(xarr.xr13_xc13_qb)={vdd}
+ v(xarr.xr13_xc14_q)={vdd} v(xarr.xr13_xc14_qb)=0 v(xarr.xr13_xc15_q)=0 v(xarr.xr13_xc15_qb)={vdd}
.ic v(xarr.xr14_xc0_q)={vdd} v(xarr.xr14_xc0_qb)=0 v(xarr.xr14_xc1_q)={vdd} v(xarr.xr14_xc1_qb)=0
+ v(xarr.xr14_xc2_q)={vdd} v(xarr.xr14_xc2_qb)=0 v(xarr.xr14_xc3_q)={vdd} v(xarr.xr14_xc3_qb)=0
+ v(xarr.xr14_xc4_q)={vdd} v(xarr.xr14_xc4_qb)=0 v(xarr.xr14_xc5_q)=0 v(xarr.xr14_xc5_qb)={vdd}
+ v(xarr.xr14_xc6_q)=0 v(xarr.xr14_xc6_qb)={vdd} v(xarr.xr14_xc7_q)=0 v(xarr.xr14_xc7_qb)={vdd}
+ v(xarr.xr14_xc8_q)=0 v(xarr.xr14_xc8_qb)={vdd} v(xarr.xr14_xc9_q)={vdd} v(xarr.xr14_xc9_qb)=0
+ v(xarr.xr14_xc10_q)=0 v(xarr.xr14_xc10_qb)={vdd} v(xarr.xr14_xc11_q)={vdd} v(xarr.xr14_xc11_qb)=0
+ v(xarr.xr14_xc12_q)=0 v(xarr.xr14_xc12_qb)={vdd} v(xarr.xr14_xc13_q)=0 v(xarr.xr14_xc13_qb)={vdd}
+ v(xarr.xr14_xc14_q)={vdd} v(xarr.xr14_xc14_qb)=0 v(xarr.xr14_xc15_q)=0 v(xarr.xr14_xc15_qb)={vdd}
.ic v(xarr.xr15_xc0_q)=0 v(xarr.xr15_xc0_qb)={vdd} v(xarr.xr15_xc1_q)={vdd} v(xarr.xr15_xc1_qb)=0
+ v(xarr.xr15_xc2_q)=0 v(xarr.xr15_xc2_qb)={vdd} v(xarr.xr15_xc3_q)={vdd} v(xarr.xr15_xc3_qb)=0
+ v(xarr.xr15_xc4_q)=0 v(xarr.xr15_xc4_qb)={vdd} v(xarr.xr15_xc5_q)={vdd} v(xarr.xr15_xc5_qb)=0
+ v(xarr.xr15_xc6_q)=0 v(xarr.xr15_xc6_qb)={vdd} v(xarr.xr15_xc7_q)={vdd} v(xarr.xr15_xc7_qb)=0
+ v(xarr.xr15_xc8_q)=0 v(xarr.xr15_xc8_qb)={vdd} v(xarr.xr15_xc9_q)={vdd} v(xarr.xr15_xc9_qb)=0
+ v(xarr.xr15_xc10_q)=0 v(xarr.xr15_xc10_qb)={vdd} v(xarr.xr15_xc11_q)={vdd} v(xarr.xr15_xc11_qb)=0
+ v(xarr.xr15_xc12_q)=0 v(xarr.xr15_xc12_qb)={vdd} v(xarr.xr15_xc13_q)={vdd} v(xarr.xr15_xc13_qb)=0
+ v(xarr.xr15_xc14_q)=0 v(xarr.xr15_xc14_qb)={vdd} v(xarr.xr15_xc15_q)={vdd} v(xarr.xr15_xc15_qb)=0
.ic v(rbl0)=0 v(rbl1)=0 v(rbl2)=0 v(rbl3)=0 v(rbl4)=0 v(rbl5)=0 v(rbl6)=0 v(rbl7)=0
+ v(rbl8)=0 v(rbl9)=0 v(rbl10)=0 v(rbl11)=0 v(rbl12)=0 v(rbl13)=0 v(rbl14)=0 v(rbl15)=0
.ic v(vddp)={vdd} v(vdda)={vdd}

.control
* cycles start at 20 ns and last 20 ns, the last one is followed by 20 ns without an edge
tran 1n 393n uic
rusage totiter
let fails = 0
let half = supply / 2

* check every QB bit in the high phase and just before the next edge
* The read before the ISO cycle is forced to 0 before its next edge, and the ISO cycle shows
* the held word again once ISO falls. REB is low in the cycle after it, so QB holds.
compose expect values 16384 16384 32767 32767 32767 32767 16384 16384 21845 21845 27306 27306 19725 19725 18975 18975 19725 19725 19725 19725 29283 29283 29283 29283 26028 26028 21845 21845 43690 0 0 43690 43690 43690 18975 18975
let bits_wrong = 0
let j = 0
while j < 36
  let w = expect[j]
  let tc = (20 + 20 * floor(j / 2) + 8 + 10 * (j - 2 * floor(j / 2))) * 1e-9
  let errors = 0
  foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let bit = floor(w / 2^$k) - 2 * floor(w / 2^($k + 1))
    meas tran qv find v(qb$k) at=$&tc
    if (abs(qv - bit * supply) gt 0.1 * supply)
      let errors = errors + 1
    end
  end
  echo "check at $&tc s: word $&w, $&errors bits wrong"
  let bits_wrong = bits_wrong + errors
  let j = j + 1
end

* print each read's word and address, and the supply energy of each read from 7 ns before its edge
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  let t_edge = (20 + 20 * $c) * 1e-9
  let t_high = t_edge + 8e-9
  let t_from = t_edge - 7e-9
  let t_to = t_edge + 13e-9
  let word = 0
  foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    meas tran qv find v(qb$k) at=$&t_high
    let word = word + 2^$k * (qv gt half)
  end
  let address = 0
  foreach k 0 1 2 3
    meas tran av find v(ab$k) at=$&t_edge
    let address = address + 2^$k * (av gt half)
  end
  meas tran charge integ i(vsupply) from=$&t_from to=$&t_to
  let energy = -supply * charge * 1e15
  echo "word$c = $&word"
  echo "address$c = $&address"
  echo "energy$c = $&energy"
end

* take the supply current over the last 5 ns, long after the last edge
meas tran supply_current avg i(vsupply) from=388n to=393n
let leakage_uw = -supply * supply_current * 1e6
echo "leakage_uw = $&leakage_uw"

* time the rising read of row 15 (cycle 14) and the falling read of row 14 (cycle 17) on column 15
* by part, each pair of RBLs moving apart
let t_rise = -1
let t_fall = -1
let after = 299e-9
meas tran clock_rise trig v(clkb) val=$&half rise=1 td=$&after targ v(xdec.ck) val=$&half rise=1 td=$&after
meas tran decoder_rise trig v(xdec.ck) val=$&half rise=1 td=$&after targ v(rwl15) val=$&half rise=1 td=$&after
meas tran bitline_rise trig v(rwl15) val=$&half rise=1 td=$&after targ v(rbl15) val=$&half rise=1 td=$&after
meas tran buffer_rise trig v(rbl15) val=$&half rise=1 td=$&after targ v(qb15) val=$&half rise=1 td=$&after
meas tran t_rise trig v(clkb) val=$&half rise=1 td=$&after targ v(qb15) val=$&half rise=1 td=$&after
let after = 359e-9
meas tran clock_fall trig v(clkb) val=$&half rise=1 td=$&after targ v(xdec.ck) val=$&half rise=1 td=$&after
meas tran decoder_fall trig v(xdec.ck) val=$&half rise=1 td=$&after targ v(rwl14) val=$&half rise=1 td=$&after
meas tran bitline_fall trig v(rwl14) val=$&half rise=1 td=$&after targ v(rbl15) val=$&half fall=1 td=$&after
meas tran buffer_fall trig v(rbl15) val=$&half fall=1 td=$&after targ v(qb15) val=$&half fall=1 td=$&after
meas tran t_fall trig v(clkb) val=$&half rise=1 td=$&after targ v(qb15) val=$&half fall=1 td=$&after
print clock_rise
print decoder_rise
print bitline_rise
print buffer_rise
print clock_fall
print decoder_fall
print bitline_fall
print buffer_fall
if (t_rise le 0) or (t_fall le 0)
  echo "access measure failed"
  let fails = fails + 1
end
let t_access = max(t_rise, t_fall)
echo "access rise $&t_rise s, fall $&t_fall s, worse $&t_access s"

* force isolation in cycle 15 while CLKB runs, and judge it from that cycle's edge, 5 ns after ISO rises
let t_from = 320e-9
let t_to = 334e-9
let worst_rwl = 0
let worst_rwlb = supply
let worst_qb = 0
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran iso_rwl max v(rwl$k) from=$&t_from to=$&t_to
  let worst_rwl = max(worst_rwl, iso_rwl)
  meas tran iso_rwlb min v(rwlb$k) from=$&t_from to=$&t_to
  let worst_rwlb = min(worst_rwlb, iso_rwlb)
  meas tran iso_qb max v(qb$k) from=$&t_from to=$&t_to
  let worst_qb = max(worst_qb, iso_qb)
end
echo "isolated: highest RWL $&worst_rwl V, lowest RWLB $&worst_rwlb V, highest QB $&worst_qb V"
if (worst_rwl gt 0.1 * supply) or (worst_rwlb lt 0.9 * supply) or (worst_qb gt 0.1 * supply)
  let fails = fails + 1
end

* hold RBL15 high and RBL14 low against 15 opposite cells from cycle 14 to 17
let hold_high = -1
let hold_low = 2 * supply
meas tran hold_high min v(rbl15) from=312n to=359n
meas tran hold_low max v(rbl14) from=312n to=359n
echo "keeper hold: RBL15 lowest $&hold_high V, RBL14 highest $&hold_low V"
if (hold_high lt 0.9 * supply) or (hold_low gt 0.1 * supply)
  let fails = fails + 1
end

* print the figures of the row
let fails = fails + bits_wrong
let access_ns = t_access * 1e9
let keeper_high_mv = hold_high * 1e3
let keeper_low_mv = hold_low * 1e3
let isolated_mv = max(max(worst_rwl, supply - worst_rwlb), worst_qb) * 1e3
meas tran same_charge integ i(vsupply) from=53n to=73n
meas tran apart_charge integ i(vsupply) from=293n to=313n
let same_fj = -supply * same_charge * 1e15
let change16_fj = -supply * apart_charge * 1e15
echo "figure access_ns = $&access_ns"
echo "figure bits_wrong = $&bits_wrong"
echo "figure keeper_high_mv = $&keeper_high_mv"
echo "figure keeper_low_mv = $&keeper_low_mv"
echo "figure isolated_mv = $&isolated_mv"
echo "figure same_fj = $&same_fj"
echo "figure change16_fj = $&change16_fj"
echo "read_path: $&fails failures"
if fails eq 0
  echo "read_path: PASS"
else
  echo "read_path: FAIL"
end
.endc
.end
