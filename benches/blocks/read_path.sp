read path with a 16 x 16 array
.include corner.inc
.include sg13g2_stdcell.spice
.include ../../build/xschem/issra_bitcell.spice
.include ../../build/xschem/issra_read_decoder.spice
.include ../../build/xschem/issra_read_buffer.spice
* the array netlist is chosen by make, the schematic one unless ARRAY_NETLIST names another
.include array.inc
.csparam vdd={vdd}
.options method=gear reltol=1e-4

* split the supplies to measure energy per rail
vdd vdd 0 {vdd}
vddp vddp 0 {vdd}
vdda vdda 0 {vdd}
vbench vbench 0 {vdd}

* drive the inputs through kit buffers on the bench supply
vclkb clkb_in 0 pwl(0 0 20n 0 20.1n {vdd} 45n {vdd} 45.1n 0 70n 0 70.1n {vdd} 95n {vdd} 95.1n 0 120n 0 120.1n {vdd} 145n {vdd} 145.1n 0 170n 0 170.1n {vdd} 195n {vdd} 195.1n 0 220n 0 220.1n {vdd} 245n {vdd} 245.1n 0 270n 0 270.1n {vdd} 295n {vdd} 295.1n 0 320n 0 320.1n {vdd} 345n {vdd} 345.1n 0 370n 0 370.1n {vdd} 395n {vdd} 395.1n 0)
vab0 ab0_in 0 pwl(0 0 55n 0 55.1n {vdd} 155n {vdd} 155.1n 0 205n 0 205.1n {vdd} 255n {vdd} 255.1n 0 305n 0 305.1n {vdd} 355n {vdd} 355.1n 0)
vab1 ab1_in 0 pwl(0 0 155n 0 155.1n {vdd} 255n {vdd} 255.1n 0 305n 0 305.1n {vdd} 355n {vdd} 355.1n 0)
vab2 ab2_in 0 pwl(0 0 55n 0 55.1n {vdd} 155n {vdd} 155.1n 0 205n 0 205.1n {vdd} 255n {vdd} 255.1n 0)
vab3 ab3_in 0 pwl(0 0 155n 0 155.1n {vdd} 255n {vdd} 255.1n 0)
vreb reb_in 0 pwl(0 {vdd} 355n {vdd} 355.1n 0)
vready ready_in 0 pwl(0 {vdd})
viso iso_in 0 pwl(0 0 255n 0 255.1n {vdd} 305n {vdd} 305.1n 0)
xbclkb clkb clkb_in vbench 0 sg13g2_buf_1
xbab0 ab0 ab0_in vbench 0 sg13g2_buf_1
xbab1 ab1 ab1_in vbench 0 sg13g2_buf_1
xbab2 ab2 ab2_in vbench 0 sg13g2_buf_1
xbab3 ab3 ab3_in vbench 0 sg13g2_buf_1
xbreb reb reb_in vbench 0 sg13g2_buf_1
xbready ready ready_in vbench 0 sg13g2_buf_1
xbiso iso iso_in vbench 0 sg13g2_buf_1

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
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ rwlb0 rwlb1 rwlb2 rwlb3 rwlb4 rwlb5 rwlb6 rwlb7 rwlb8 rwlb9 rwlb10 rwlb11 rwlb12 rwlb13 rwlb14 rwlb15
+ vdda 0 issra_array

* load each read buffer with one inv_1 and 10 fF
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
xload0 qbl0 qb0 vbench 0 sg13g2_inv_1
xload1 qbl1 qb1 vbench 0 sg13g2_inv_1
xload2 qbl2 qb2 vbench 0 sg13g2_inv_1
xload3 qbl3 qb3 vbench 0 sg13g2_inv_1
xload4 qbl4 qb4 vbench 0 sg13g2_inv_1
xload5 qbl5 qb5 vbench 0 sg13g2_inv_1
xload6 qbl6 qb6 vbench 0 sg13g2_inv_1
xload7 qbl7 qb7 vbench 0 sg13g2_inv_1
xload8 qbl8 qb8 vbench 0 sg13g2_inv_1
xload9 qbl9 qb9 vbench 0 sg13g2_inv_1
xload10 qbl10 qb10 vbench 0 sg13g2_inv_1
xload11 qbl11 qb11 vbench 0 sg13g2_inv_1
xload12 qbl12 qb12 vbench 0 sg13g2_inv_1
xload13 qbl13 qb13 vbench 0 sg13g2_inv_1
xload14 qbl14 qb14 vbench 0 sg13g2_inv_1
xload15 qbl15 qb15 vbench 0 sg13g2_inv_1
cqb0 qb0 0 10f
cqb1 qb1 0 10f
cqb2 qb2 0 10f
cqb3 qb3 0 10f
cqb4 qb4 0 10f
cqb5 qb5 0 10f
cqb6 qb6 0 10f
cqb7 qb7 0 10f
cqb8 qb8 0 10f
cqb9 qb9 0 10f
cqb10 qb10 0 10f
cqb11 qb11 0 10f
cqb12 qb12 0 10f
cqb13 qb13 0 10f
cqb14 qb14 0 10f
cqb15 qb15 0 10f

* start every cell with its word and every read bitline low
* use .ic, because the operating point needs gmin stepping, which drops a .nodeset
.ic v(xarr.xr0_xc0_q)={vdd} v(xarr.xr0_xc0_qb)=0
+ v(xarr.xr0_xc1_q)=0 v(xarr.xr0_xc1_qb)={vdd}
+ v(xarr.xr0_xc2_q)=0 v(xarr.xr0_xc2_qb)={vdd}
+ v(xarr.xr0_xc3_q)=0 v(xarr.xr0_xc3_qb)={vdd}
+ v(xarr.xr0_xc4_q)=0 v(xarr.xr0_xc4_qb)={vdd}
+ v(xarr.xr0_xc5_q)=0 v(xarr.xr0_xc5_qb)={vdd}
+ v(xarr.xr0_xc6_q)={vdd} v(xarr.xr0_xc6_qb)=0
+ v(xarr.xr0_xc7_q)={vdd} v(xarr.xr0_xc7_qb)=0
+ v(xarr.xr0_xc8_q)={vdd} v(xarr.xr0_xc8_qb)=0
+ v(xarr.xr0_xc9_q)=0 v(xarr.xr0_xc9_qb)={vdd}
+ v(xarr.xr0_xc10_q)={vdd} v(xarr.xr0_xc10_qb)=0
+ v(xarr.xr0_xc11_q)=0 v(xarr.xr0_xc11_qb)={vdd}
+ v(xarr.xr0_xc12_q)=0 v(xarr.xr0_xc12_qb)={vdd}
+ v(xarr.xr0_xc13_q)={vdd} v(xarr.xr0_xc13_qb)=0
+ v(xarr.xr0_xc14_q)={vdd} v(xarr.xr0_xc14_qb)=0
+ v(xarr.xr0_xc15_q)=0 v(xarr.xr0_xc15_qb)={vdd}
.ic v(xarr.xr1_xc0_q)={vdd} v(xarr.xr1_xc0_qb)=0
+ v(xarr.xr1_xc1_q)=0 v(xarr.xr1_xc1_qb)={vdd}
+ v(xarr.xr1_xc2_q)={vdd} v(xarr.xr1_xc2_qb)=0
+ v(xarr.xr1_xc3_q)=0 v(xarr.xr1_xc3_qb)={vdd}
+ v(xarr.xr1_xc4_q)={vdd} v(xarr.xr1_xc4_qb)=0
+ v(xarr.xr1_xc5_q)={vdd} v(xarr.xr1_xc5_qb)=0
+ v(xarr.xr1_xc6_q)=0 v(xarr.xr1_xc6_qb)={vdd}
+ v(xarr.xr1_xc7_q)=0 v(xarr.xr1_xc7_qb)={vdd}
+ v(xarr.xr1_xc8_q)={vdd} v(xarr.xr1_xc8_qb)=0
+ v(xarr.xr1_xc9_q)=0 v(xarr.xr1_xc9_qb)={vdd}
+ v(xarr.xr1_xc10_q)=0 v(xarr.xr1_xc10_qb)={vdd}
+ v(xarr.xr1_xc11_q)={vdd} v(xarr.xr1_xc11_qb)=0
+ v(xarr.xr1_xc12_q)=0 v(xarr.xr1_xc12_qb)={vdd}
+ v(xarr.xr1_xc13_q)=0 v(xarr.xr1_xc13_qb)={vdd}
+ v(xarr.xr1_xc14_q)={vdd} v(xarr.xr1_xc14_qb)=0
+ v(xarr.xr1_xc15_q)=0 v(xarr.xr1_xc15_qb)={vdd}
.ic v(xarr.xr2_xc0_q)=0 v(xarr.xr2_xc0_qb)={vdd}
+ v(xarr.xr2_xc1_q)={vdd} v(xarr.xr2_xc1_qb)=0
+ v(xarr.xr2_xc2_q)=0 v(xarr.xr2_xc2_qb)={vdd}
+ v(xarr.xr2_xc3_q)={vdd} v(xarr.xr2_xc3_qb)=0
+ v(xarr.xr2_xc4_q)=0 v(xarr.xr2_xc4_qb)={vdd}
+ v(xarr.xr2_xc5_q)={vdd} v(xarr.xr2_xc5_qb)=0
+ v(xarr.xr2_xc6_q)={vdd} v(xarr.xr2_xc6_qb)=0
+ v(xarr.xr2_xc7_q)=0 v(xarr.xr2_xc7_qb)={vdd}
+ v(xarr.xr2_xc8_q)=0 v(xarr.xr2_xc8_qb)={vdd}
+ v(xarr.xr2_xc9_q)={vdd} v(xarr.xr2_xc9_qb)=0
+ v(xarr.xr2_xc10_q)=0 v(xarr.xr2_xc10_qb)={vdd}
+ v(xarr.xr2_xc11_q)=0 v(xarr.xr2_xc11_qb)={vdd}
+ v(xarr.xr2_xc12_q)={vdd} v(xarr.xr2_xc12_qb)=0
+ v(xarr.xr2_xc13_q)=0 v(xarr.xr2_xc13_qb)={vdd}
+ v(xarr.xr2_xc14_q)={vdd} v(xarr.xr2_xc14_qb)=0
+ v(xarr.xr2_xc15_q)=0 v(xarr.xr2_xc15_qb)={vdd}
.ic v(xarr.xr3_xc0_q)={vdd} v(xarr.xr3_xc0_qb)=0
+ v(xarr.xr3_xc1_q)=0 v(xarr.xr3_xc1_qb)={vdd}
+ v(xarr.xr3_xc2_q)={vdd} v(xarr.xr3_xc2_qb)=0
+ v(xarr.xr3_xc3_q)=0 v(xarr.xr3_xc3_qb)={vdd}
+ v(xarr.xr3_xc4_q)=0 v(xarr.xr3_xc4_qb)={vdd}
+ v(xarr.xr3_xc5_q)={vdd} v(xarr.xr3_xc5_qb)=0
+ v(xarr.xr3_xc6_q)=0 v(xarr.xr3_xc6_qb)={vdd}
+ v(xarr.xr3_xc7_q)={vdd} v(xarr.xr3_xc7_qb)=0
+ v(xarr.xr3_xc8_q)={vdd} v(xarr.xr3_xc8_qb)=0
+ v(xarr.xr3_xc9_q)={vdd} v(xarr.xr3_xc9_qb)=0
+ v(xarr.xr3_xc10_q)=0 v(xarr.xr3_xc10_qb)={vdd}
+ v(xarr.xr3_xc11_q)=0 v(xarr.xr3_xc11_qb)={vdd}
+ v(xarr.xr3_xc12_q)={vdd} v(xarr.xr3_xc12_qb)=0
+ v(xarr.xr3_xc13_q)=0 v(xarr.xr3_xc13_qb)={vdd}
+ v(xarr.xr3_xc14_q)={vdd} v(xarr.xr3_xc14_qb)=0
+ v(xarr.xr3_xc15_q)=0 v(xarr.xr3_xc15_qb)={vdd}
.ic v(xarr.xr4_xc0_q)=0 v(xarr.xr4_xc0_qb)={vdd}
+ v(xarr.xr4_xc1_q)=0 v(xarr.xr4_xc1_qb)={vdd}
+ v(xarr.xr4_xc2_q)={vdd} v(xarr.xr4_xc2_qb)=0
+ v(xarr.xr4_xc3_q)=0 v(xarr.xr4_xc3_qb)={vdd}
+ v(xarr.xr4_xc4_q)={vdd} v(xarr.xr4_xc4_qb)=0
+ v(xarr.xr4_xc5_q)=0 v(xarr.xr4_xc5_qb)={vdd}
+ v(xarr.xr4_xc6_q)={vdd} v(xarr.xr4_xc6_qb)=0
+ v(xarr.xr4_xc7_q)={vdd} v(xarr.xr4_xc7_qb)=0
+ v(xarr.xr4_xc8_q)=0 v(xarr.xr4_xc8_qb)={vdd}
+ v(xarr.xr4_xc9_q)=0 v(xarr.xr4_xc9_qb)={vdd}
+ v(xarr.xr4_xc10_q)={vdd} v(xarr.xr4_xc10_qb)=0
+ v(xarr.xr4_xc11_q)=0 v(xarr.xr4_xc11_qb)={vdd}
+ v(xarr.xr4_xc12_q)=0 v(xarr.xr4_xc12_qb)={vdd}
+ v(xarr.xr4_xc13_q)={vdd} v(xarr.xr4_xc13_qb)=0
+ v(xarr.xr4_xc14_q)={vdd} v(xarr.xr4_xc14_qb)=0
+ v(xarr.xr4_xc15_q)=0 v(xarr.xr4_xc15_qb)={vdd}
.ic v(xarr.xr5_xc0_q)=0 v(xarr.xr5_xc0_qb)={vdd}
+ v(xarr.xr5_xc1_q)={vdd} v(xarr.xr5_xc1_qb)=0
+ v(xarr.xr5_xc2_q)={vdd} v(xarr.xr5_xc2_qb)=0
+ v(xarr.xr5_xc3_q)={vdd} v(xarr.xr5_xc3_qb)=0
+ v(xarr.xr5_xc4_q)={vdd} v(xarr.xr5_xc4_qb)=0
+ v(xarr.xr5_xc5_q)={vdd} v(xarr.xr5_xc5_qb)=0
+ v(xarr.xr5_xc6_q)=0 v(xarr.xr5_xc6_qb)={vdd}
+ v(xarr.xr5_xc7_q)=0 v(xarr.xr5_xc7_qb)={vdd}
+ v(xarr.xr5_xc8_q)=0 v(xarr.xr5_xc8_qb)={vdd}
+ v(xarr.xr5_xc9_q)={vdd} v(xarr.xr5_xc9_qb)=0
+ v(xarr.xr5_xc10_q)=0 v(xarr.xr5_xc10_qb)={vdd}
+ v(xarr.xr5_xc11_q)={vdd} v(xarr.xr5_xc11_qb)=0
+ v(xarr.xr5_xc12_q)={vdd} v(xarr.xr5_xc12_qb)=0
+ v(xarr.xr5_xc13_q)=0 v(xarr.xr5_xc13_qb)={vdd}
+ v(xarr.xr5_xc14_q)={vdd} v(xarr.xr5_xc14_qb)=0
+ v(xarr.xr5_xc15_q)=0 v(xarr.xr5_xc15_qb)={vdd}
.ic v(xarr.xr6_xc0_q)=0 v(xarr.xr6_xc0_qb)={vdd}
+ v(xarr.xr6_xc1_q)={vdd} v(xarr.xr6_xc1_qb)=0
+ v(xarr.xr6_xc2_q)={vdd} v(xarr.xr6_xc2_qb)=0
+ v(xarr.xr6_xc3_q)={vdd} v(xarr.xr6_xc3_qb)=0
+ v(xarr.xr6_xc4_q)={vdd} v(xarr.xr6_xc4_qb)=0
+ v(xarr.xr6_xc5_q)={vdd} v(xarr.xr6_xc5_qb)=0
+ v(xarr.xr6_xc6_q)=0 v(xarr.xr6_xc6_qb)={vdd}
+ v(xarr.xr6_xc7_q)=0 v(xarr.xr6_xc7_qb)={vdd}
+ v(xarr.xr6_xc8_q)={vdd} v(xarr.xr6_xc8_qb)=0
+ v(xarr.xr6_xc9_q)={vdd} v(xarr.xr6_xc9_qb)=0
+ v(xarr.xr6_xc10_q)={vdd} v(xarr.xr6_xc10_qb)=0
+ v(xarr.xr6_xc11_q)=0 v(xarr.xr6_xc11_qb)={vdd}
+ v(xarr.xr6_xc12_q)={vdd} v(xarr.xr6_xc12_qb)=0
+ v(xarr.xr6_xc13_q)={vdd} v(xarr.xr6_xc13_qb)=0
+ v(xarr.xr6_xc14_q)={vdd} v(xarr.xr6_xc14_qb)=0
+ v(xarr.xr6_xc15_q)=0 v(xarr.xr6_xc15_qb)={vdd}
.ic v(xarr.xr7_xc0_q)={vdd} v(xarr.xr7_xc0_qb)=0
+ v(xarr.xr7_xc1_q)={vdd} v(xarr.xr7_xc1_qb)=0
+ v(xarr.xr7_xc2_q)=0 v(xarr.xr7_xc2_qb)={vdd}
+ v(xarr.xr7_xc3_q)=0 v(xarr.xr7_xc3_qb)={vdd}
+ v(xarr.xr7_xc4_q)={vdd} v(xarr.xr7_xc4_qb)=0
+ v(xarr.xr7_xc5_q)={vdd} v(xarr.xr7_xc5_qb)=0
+ v(xarr.xr7_xc6_q)={vdd} v(xarr.xr7_xc6_qb)=0
+ v(xarr.xr7_xc7_q)=0 v(xarr.xr7_xc7_qb)={vdd}
+ v(xarr.xr7_xc8_q)=0 v(xarr.xr7_xc8_qb)={vdd}
+ v(xarr.xr7_xc9_q)=0 v(xarr.xr7_xc9_qb)={vdd}
+ v(xarr.xr7_xc10_q)=0 v(xarr.xr7_xc10_qb)={vdd}
+ v(xarr.xr7_xc11_q)=0 v(xarr.xr7_xc11_qb)={vdd}
+ v(xarr.xr7_xc12_q)=0 v(xarr.xr7_xc12_qb)={vdd}
+ v(xarr.xr7_xc13_q)=0 v(xarr.xr7_xc13_qb)={vdd}
+ v(xarr.xr7_xc14_q)={vdd} v(xarr.xr7_xc14_qb)=0
+ v(xarr.xr7_xc15_q)=0 v(xarr.xr7_xc15_qb)={vdd}
.ic v(xarr.xr8_xc0_q)=0 v(xarr.xr8_xc0_qb)={vdd}
+ v(xarr.xr8_xc1_q)=0 v(xarr.xr8_xc1_qb)={vdd}
+ v(xarr.xr8_xc2_q)=0 v(xarr.xr8_xc2_qb)={vdd}
+ v(xarr.xr8_xc3_q)={vdd} v(xarr.xr8_xc3_qb)=0
+ v(xarr.xr8_xc4_q)=0 v(xarr.xr8_xc4_qb)={vdd}
+ v(xarr.xr8_xc5_q)={vdd} v(xarr.xr8_xc5_qb)=0
+ v(xarr.xr8_xc6_q)=0 v(xarr.xr8_xc6_qb)={vdd}
+ v(xarr.xr8_xc7_q)={vdd} v(xarr.xr8_xc7_qb)=0
+ v(xarr.xr8_xc8_q)={vdd} v(xarr.xr8_xc8_qb)=0
+ v(xarr.xr8_xc9_q)=0 v(xarr.xr8_xc9_qb)={vdd}
+ v(xarr.xr8_xc10_q)=0 v(xarr.xr8_xc10_qb)={vdd}
+ v(xarr.xr8_xc11_q)={vdd} v(xarr.xr8_xc11_qb)=0
+ v(xarr.xr8_xc12_q)=0 v(xarr.xr8_xc12_qb)={vdd}
+ v(xarr.xr8_xc13_q)=0 v(xarr.xr8_xc13_qb)={vdd}
+ v(xarr.xr8_xc14_q)={vdd} v(xarr.xr8_xc14_qb)=0
+ v(xarr.xr8_xc15_q)=0 v(xarr.xr8_xc15_qb)={vdd}
.ic v(xarr.xr9_xc0_q)={vdd} v(xarr.xr9_xc0_qb)=0
+ v(xarr.xr9_xc1_q)=0 v(xarr.xr9_xc1_qb)={vdd}
+ v(xarr.xr9_xc2_q)={vdd} v(xarr.xr9_xc2_qb)=0
+ v(xarr.xr9_xc3_q)={vdd} v(xarr.xr9_xc3_qb)=0
+ v(xarr.xr9_xc4_q)={vdd} v(xarr.xr9_xc4_qb)=0
+ v(xarr.xr9_xc5_q)=0 v(xarr.xr9_xc5_qb)={vdd}
+ v(xarr.xr9_xc6_q)={vdd} v(xarr.xr9_xc6_qb)=0
+ v(xarr.xr9_xc7_q)={vdd} v(xarr.xr9_xc7_qb)=0
+ v(xarr.xr9_xc8_q)=0 v(xarr.xr9_xc8_qb)={vdd}
+ v(xarr.xr9_xc9_q)={vdd} v(xarr.xr9_xc9_qb)=0
+ v(xarr.xr9_xc10_q)=0 v(xarr.xr9_xc10_qb)={vdd}
+ v(xarr.xr9_xc11_q)=0 v(xarr.xr9_xc11_qb)={vdd}
+ v(xarr.xr9_xc12_q)={vdd} v(xarr.xr9_xc12_qb)=0
+ v(xarr.xr9_xc13_q)=0 v(xarr.xr9_xc13_qb)={vdd}
+ v(xarr.xr9_xc14_q)={vdd} v(xarr.xr9_xc14_qb)=0
+ v(xarr.xr9_xc15_q)=0 v(xarr.xr9_xc15_qb)={vdd}
.ic v(xarr.xr10_xc0_q)={vdd} v(xarr.xr10_xc0_qb)=0
+ v(xarr.xr10_xc1_q)=0 v(xarr.xr10_xc1_qb)={vdd}
+ v(xarr.xr10_xc2_q)=0 v(xarr.xr10_xc2_qb)={vdd}
+ v(xarr.xr10_xc3_q)=0 v(xarr.xr10_xc3_qb)={vdd}
+ v(xarr.xr10_xc4_q)={vdd} v(xarr.xr10_xc4_qb)=0
+ v(xarr.xr10_xc5_q)={vdd} v(xarr.xr10_xc5_qb)=0
+ v(xarr.xr10_xc6_q)=0 v(xarr.xr10_xc6_qb)={vdd}
+ v(xarr.xr10_xc7_q)=0 v(xarr.xr10_xc7_qb)={vdd}
+ v(xarr.xr10_xc8_q)={vdd} v(xarr.xr10_xc8_qb)=0
+ v(xarr.xr10_xc9_q)=0 v(xarr.xr10_xc9_qb)={vdd}
+ v(xarr.xr10_xc10_q)={vdd} v(xarr.xr10_xc10_qb)=0
+ v(xarr.xr10_xc11_q)=0 v(xarr.xr10_xc11_qb)={vdd}
+ v(xarr.xr10_xc12_q)={vdd} v(xarr.xr10_xc12_qb)=0
+ v(xarr.xr10_xc13_q)=0 v(xarr.xr10_xc13_qb)={vdd}
+ v(xarr.xr10_xc14_q)={vdd} v(xarr.xr10_xc14_qb)=0
+ v(xarr.xr10_xc15_q)=0 v(xarr.xr10_xc15_qb)={vdd}
.ic v(xarr.xr11_xc0_q)={vdd} v(xarr.xr11_xc0_qb)=0
+ v(xarr.xr11_xc1_q)={vdd} v(xarr.xr11_xc1_qb)=0
+ v(xarr.xr11_xc2_q)={vdd} v(xarr.xr11_xc2_qb)=0
+ v(xarr.xr11_xc3_q)=0 v(xarr.xr11_xc3_qb)={vdd}
+ v(xarr.xr11_xc4_q)=0 v(xarr.xr11_xc4_qb)={vdd}
+ v(xarr.xr11_xc5_q)=0 v(xarr.xr11_xc5_qb)={vdd}
+ v(xarr.xr11_xc6_q)={vdd} v(xarr.xr11_xc6_qb)=0
+ v(xarr.xr11_xc7_q)=0 v(xarr.xr11_xc7_qb)={vdd}
+ v(xarr.xr11_xc8_q)={vdd} v(xarr.xr11_xc8_qb)=0
+ v(xarr.xr11_xc9_q)=0 v(xarr.xr11_xc9_qb)={vdd}
+ v(xarr.xr11_xc10_q)={vdd} v(xarr.xr11_xc10_qb)=0
+ v(xarr.xr11_xc11_q)=0 v(xarr.xr11_xc11_qb)={vdd}
+ v(xarr.xr11_xc12_q)=0 v(xarr.xr11_xc12_qb)={vdd}
+ v(xarr.xr11_xc13_q)={vdd} v(xarr.xr11_xc13_qb)=0
+ v(xarr.xr11_xc14_q)={vdd} v(xarr.xr11_xc14_qb)=0
+ v(xarr.xr11_xc15_q)=0 v(xarr.xr11_xc15_qb)={vdd}
.ic v(xarr.xr12_xc0_q)=0 v(xarr.xr12_xc0_qb)={vdd}
+ v(xarr.xr12_xc1_q)=0 v(xarr.xr12_xc1_qb)={vdd}
+ v(xarr.xr12_xc2_q)={vdd} v(xarr.xr12_xc2_qb)=0
+ v(xarr.xr12_xc3_q)={vdd} v(xarr.xr12_xc3_qb)=0
+ v(xarr.xr12_xc4_q)={vdd} v(xarr.xr12_xc4_qb)=0
+ v(xarr.xr12_xc5_q)={vdd} v(xarr.xr12_xc5_qb)=0
+ v(xarr.xr12_xc6_q)={vdd} v(xarr.xr12_xc6_qb)=0
+ v(xarr.xr12_xc7_q)=0 v(xarr.xr12_xc7_qb)={vdd}
+ v(xarr.xr12_xc8_q)=0 v(xarr.xr12_xc8_qb)={vdd}
+ v(xarr.xr12_xc9_q)={vdd} v(xarr.xr12_xc9_qb)=0
+ v(xarr.xr12_xc10_q)={vdd} v(xarr.xr12_xc10_qb)=0
+ v(xarr.xr12_xc11_q)={vdd} v(xarr.xr12_xc11_qb)=0
+ v(xarr.xr12_xc12_q)=0 v(xarr.xr12_xc12_qb)={vdd}
+ v(xarr.xr12_xc13_q)={vdd} v(xarr.xr12_xc13_qb)=0
+ v(xarr.xr12_xc14_q)={vdd} v(xarr.xr12_xc14_qb)=0
+ v(xarr.xr12_xc15_q)=0 v(xarr.xr12_xc15_qb)={vdd}
.ic v(xarr.xr13_xc0_q)={vdd} v(xarr.xr13_xc0_qb)=0
+ v(xarr.xr13_xc1_q)=0 v(xarr.xr13_xc1_qb)={vdd}
+ v(xarr.xr13_xc2_q)=0 v(xarr.xr13_xc2_qb)={vdd}
+ v(xarr.xr13_xc3_q)=0 v(xarr.xr13_xc3_qb)={vdd}
+ v(xarr.xr13_xc4_q)={vdd} v(xarr.xr13_xc4_qb)=0
+ v(xarr.xr13_xc5_q)={vdd} v(xarr.xr13_xc5_qb)=0
+ v(xarr.xr13_xc6_q)=0 v(xarr.xr13_xc6_qb)={vdd}
+ v(xarr.xr13_xc7_q)={vdd} v(xarr.xr13_xc7_qb)=0
+ v(xarr.xr13_xc8_q)={vdd} v(xarr.xr13_xc8_qb)=0
+ v(xarr.xr13_xc9_q)={vdd} v(xarr.xr13_xc9_qb)=0
+ v(xarr.xr13_xc10_q)={vdd} v(xarr.xr13_xc10_qb)=0
+ v(xarr.xr13_xc11_q)=0 v(xarr.xr13_xc11_qb)={vdd}
+ v(xarr.xr13_xc12_q)={vdd} v(xarr.xr13_xc12_qb)=0
+ v(xarr.xr13_xc13_q)={vdd} v(xarr.xr13_xc13_qb)=0
+ v(xarr.xr13_xc14_q)={vdd} v(xarr.xr13_xc14_qb)=0
+ v(xarr.xr13_xc15_q)=0 v(xarr.xr13_xc15_qb)={vdd}
.ic v(xarr.xr14_xc0_q)=0 v(xarr.xr14_xc0_qb)={vdd}
+ v(xarr.xr14_xc1_q)={vdd} v(xarr.xr14_xc1_qb)=0
+ v(xarr.xr14_xc2_q)={vdd} v(xarr.xr14_xc2_qb)=0
+ v(xarr.xr14_xc3_q)=0 v(xarr.xr14_xc3_qb)={vdd}
+ v(xarr.xr14_xc4_q)=0 v(xarr.xr14_xc4_qb)={vdd}
+ v(xarr.xr14_xc5_q)={vdd} v(xarr.xr14_xc5_qb)=0
+ v(xarr.xr14_xc6_q)={vdd} v(xarr.xr14_xc6_qb)=0
+ v(xarr.xr14_xc7_q)={vdd} v(xarr.xr14_xc7_qb)=0
+ v(xarr.xr14_xc8_q)=0 v(xarr.xr14_xc8_qb)={vdd}
+ v(xarr.xr14_xc9_q)=0 v(xarr.xr14_xc9_qb)={vdd}
+ v(xarr.xr14_xc10_q)=0 v(xarr.xr14_xc10_qb)={vdd}
+ v(xarr.xr14_xc11_q)=0 v(xarr.xr14_xc11_qb)={vdd}
+ v(xarr.xr14_xc12_q)=0 v(xarr.xr14_xc12_qb)={vdd}
+ v(xarr.xr14_xc13_q)=0 v(xarr.xr14_xc13_qb)={vdd}
+ v(xarr.xr14_xc14_q)={vdd} v(xarr.xr14_xc14_qb)=0
+ v(xarr.xr14_xc15_q)=0 v(xarr.xr14_xc15_qb)={vdd}
.ic v(xarr.xr15_xc0_q)=0 v(xarr.xr15_xc0_qb)={vdd}
+ v(xarr.xr15_xc1_q)={vdd} v(xarr.xr15_xc1_qb)=0
+ v(xarr.xr15_xc2_q)={vdd} v(xarr.xr15_xc2_qb)=0
+ v(xarr.xr15_xc3_q)=0 v(xarr.xr15_xc3_qb)={vdd}
+ v(xarr.xr15_xc4_q)={vdd} v(xarr.xr15_xc4_qb)=0
+ v(xarr.xr15_xc5_q)=0 v(xarr.xr15_xc5_qb)={vdd}
+ v(xarr.xr15_xc6_q)=0 v(xarr.xr15_xc6_qb)={vdd}
+ v(xarr.xr15_xc7_q)={vdd} v(xarr.xr15_xc7_qb)=0
+ v(xarr.xr15_xc8_q)=0 v(xarr.xr15_xc8_qb)={vdd}
+ v(xarr.xr15_xc9_q)=0 v(xarr.xr15_xc9_qb)={vdd}
+ v(xarr.xr15_xc10_q)={vdd} v(xarr.xr15_xc10_qb)=0
+ v(xarr.xr15_xc11_q)={vdd} v(xarr.xr15_xc11_qb)=0
+ v(xarr.xr15_xc12_q)=0 v(xarr.xr15_xc12_qb)={vdd}
+ v(xarr.xr15_xc13_q)=0 v(xarr.xr15_xc13_qb)={vdd}
+ v(xarr.xr15_xc14_q)=0 v(xarr.xr15_xc14_qb)={vdd}
+ v(xarr.xr15_xc15_q)={vdd} v(xarr.xr15_xc15_qb)=0
.ic v(rbl0)=0 v(rbl1)=0 v(rbl2)=0 v(rbl3)=0 v(rbl4)=0 v(rbl5)=0 v(rbl6)=0 v(rbl7)=0
+ v(rbl8)=0 v(rbl9)=0 v(rbl10)=0 v(rbl11)=0 v(rbl12)=0 v(rbl13)=0 v(rbl14)=0 v(rbl15)=0

.control
save v(clkb) v(iso) i(vdd) i(vddp) i(vdda) v(rbl1) v(rbl14) v(rbl15) v(qb0) v(qb1) v(qb2) v(qb3) v(qb4) v(qb5) v(qb6) v(qb7) v(qb8) v(qb9) v(qb10) v(qb11) v(qb12) v(qb13) v(qb14) v(qb15)
save v(rwl0) v(rwl1) v(rwl2) v(rwl3) v(rwl4) v(rwl5) v(rwl6) v(rwl7) v(rwl8) v(rwl9) v(rwl10) v(rwl11) v(rwl12) v(rwl13) v(rwl14) v(rwl15) v(rwlb0) v(rwlb1) v(rwlb2) v(rwlb3) v(rwlb4) v(rwlb5) v(rwlb6) v(rwlb7) v(rwlb8) v(rwlb9) v(rwlb10) v(rwlb11) v(rwlb12) v(rwlb13) v(rwlb14) v(rwlb15)
* let the time step grow to 1 ns between edges, the edges themselves are held by the error control
tran 1n 420n
rusage totiter traniter tranpoints
let fails = 0
let bits_wrong = 0

* check every QB bit in the high phase and before the next edge
compose expect values 26049 26049 23102 23102 23102 23102 21809 21809 35990 0 0 35990 21413 21413 21413 21413
compose tcheck values 40n 68n 90n 118n 140n 168n 190n 218n 240n 268n 290n 318n 340n 368n 390n 418n
let j = 0
while j < 16
  let w = expect[j]
  let tc = tcheck[j]
  let errors = 0
  foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let bit = floor(w / 2^$k) - 2 * floor(w / 2^($k + 1))
    let qv = -1
    meas tran qv find v(qb$k) at=$&tc
    if (abs(qv - bit * vdd) gt 0.1 * vdd)
      let errors = errors + 1
    end
  end
  echo "check at $&tc s: word $&w, $&errors bits wrong"
  let bits_wrong = bits_wrong + errors
  let j = j + 1
end

* measure access on column 1, rising in cycle 1 and falling in cycle 3
let half = vdd / 2
let t_rise = -1
let t_fall = -1
meas tran t_rise trig v(clkb) val=$&half rise=1 td=65n targ v(qb1) val=$&half rise=1 td=65n
meas tran t_fall trig v(clkb) val=$&half rise=1 td=165n targ v(qb1) val=$&half fall=1 td=165n
if (t_rise le 0) or (t_fall le 0)
  echo "access measure failed"
  let fails = fails + 1
end
let t_access = max(t_rise, t_fall)
echo "access rise $&t_rise s, fall $&t_fall s, worse $&t_access s"

* measure energy of a repeated word (cycle 2) and of 8 changed bits (cycle 3)
meas tran q_same_vdd integ i(vdd) from=104n to=154n
meas tran q_same_vddp integ i(vddp) from=104n to=154n
meas tran q_same_vdda integ i(vdda) from=104n to=154n
let e_same = -vdd * (q_same_vdd + q_same_vddp + q_same_vdda)
echo "energy same: $&e_same J (vdd" $&q_same_vdd "vddp" $&q_same_vddp "vdda" $&q_same_vdda "C)"
meas tran q_change8_vdd integ i(vdd) from=154n to=204n
meas tran q_change8_vddp integ i(vddp) from=154n to=204n
meas tran q_change8_vdda integ i(vdda) from=154n to=204n
let e_change8 = -vdd * (q_change8_vdd + q_change8_vddp + q_change8_vdda)
echo "energy change8: $&e_change8 J (vdd" $&q_change8_vdd "vddp" $&q_change8_vddp "vdda" $&q_change8_vdda "C)"
meas tran q_change14_vdd integ i(vdd) from=54n to=104n
meas tran q_change14_vddp integ i(vddp) from=54n to=104n
meas tran q_change14_vdda integ i(vdda) from=54n to=104n
let e_change14 = -vdd * (q_change14_vdd + q_change14_vddp + q_change14_vdda)
echo "energy change14: $&e_change14 J (vdd" $&q_change14_vdd "vddp" $&q_change14_vddp "vdda" $&q_change14_vdda "C)"

* force isolation in cycle 5 while CLKB runs
let worst_rwl = 0
let worst_rwlb = vdd
let worst_qb = 0
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran iso_rwl max v(rwl$k) from=265n to=300n
  let worst_rwl = max(worst_rwl, iso_rwl)
  meas tran iso_rwlb min v(rwlb$k) from=265n to=300n
  let worst_rwlb = min(worst_rwlb, iso_rwlb)
  meas tran iso_qb max v(qb$k) from=265n to=300n
  let worst_qb = max(worst_qb, iso_qb)
end
echo "isolated: highest RWL $&worst_rwl V, lowest RWLB $&worst_rwlb V, highest QB $&worst_qb V"
if (worst_rwl gt 0.1 * vdd) or (worst_rwlb lt 0.9 * vdd) or (worst_qb gt 0.1 * vdd)
  let fails = fails + 1
end

* hold RBL15 high and RBL14 low against 15 opposite cells
let hold_high = -1
let hold_low = 2 * vdd
meas tran hold_high min v(rbl15) from=250n to=318n
meas tran hold_low max v(rbl14) from=250n to=318n
echo "keeper hold: RBL15 lowest $&hold_high V, RBL14 highest $&hold_low V"
if (hold_high lt 0.9 * vdd) or (hold_low gt 0.1 * vdd)
  let fails = fails + 1
end

* print the figures of the row
let fails = fails + bits_wrong
let access_ns = t_access * 1e9
let keeper_high_mv = hold_high * 1e3
let keeper_low_mv = hold_low * 1e3
let isolated_mv = max(max(worst_rwl, vdd - worst_rwlb), worst_qb) * 1e3
let same_fj = e_same * 1e15
let change8_fj = e_change8 * 1e15
echo "figure access_ns = $&access_ns"
echo "figure bits_wrong = $&bits_wrong"
echo "figure keeper_high_mv = $&keeper_high_mv"
echo "figure keeper_low_mv = $&keeper_low_mv"
echo "figure isolated_mv = $&isolated_mv"
echo "figure same_fj = $&same_fj"
echo "figure change8_fj = $&change8_fj"
echo "read_path: $&fails failures"
if fails eq 0
  echo "read_path: PASS"
else
  echo "read_path: FAIL"
end
.endc
.end
