model loads
* corner.inc sets the models, .param vdd and .temp, and cells.inc the cells and the extracted array
.include corner.inc
.include cells.inc
.csparam supply={vdd}

* Each line of row 15 and column 15 moves once, as a read or a write moves it, and so does the
* same pin of one lone bitcell. Every RBL rises together, so the coupling between bitlines
* draws nothing. WBL15 and WBLB15 swap while the other columns hold a one, and the near byte's
* word line WWL15_0 rises onto row 15, which holds ones, so no cell flips. VDDA dips by a tenth
* first, while every access device is off, so that no bitline feeds current into it.
* The far byte's WWL15_1 rises last, with WWL15_0 held high. The charge that the WWL15_0
* source takes back during that step is the coupling between the two lines, since the far
* line runs over the near byte beside it.
vhigh high 0 {vdd}
vvdda15 vdda15 0 pwl( 0 {vdd} 0.5n {vdd} 1n {0.9*vdd} 2n {0.9*vdd} 2.5n {vdd})
vrbl15 rbl15 0 pwl( 0 0 3n 0 3.5n {vdd})
vrwl15 rwl15 0 pwl( 0 0 4.5n 0 5n {vdd})
vrwlb15 rwlb15 0 pwl( 0 {vdd} 4.5n {vdd} 5n 0)
vwbl15 wbl15 0 pwl( 0 0 6n 0 6.5n {vdd})
vwblb15 wblb15 0 pwl( 0 {vdd} 6n {vdd} 6.5n 0)
vwwl15_0 wwl15_0 0 pwl( 0 0 7.5n 0 8n {vdd})
vwwl15_1 wwl15_1 0 pwl( 0 0 9n 0 9.5n {vdd})
vrbl_rest rbl_rest 0 pwl( 0 0 3n 0 3.5n {vdd})
xarr high high high high high high high high high high high high high high high wbl15
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 wblb15
+ rbl_rest rbl_rest rbl_rest rbl_rest rbl_rest rbl_rest rbl_rest rbl_rest rbl_rest rbl_rest rbl_rest rbl_rest rbl_rest rbl_rest rbl_rest rbl15
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 wwl15_0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 wwl15_1
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rwl15
+ high high high high high high high high high high high high high high high rwlb15
+ vdda15 0 issra_array
vcell_vdda cell_vdda 0 pwl( 0 {vdd} 0.5n {vdd} 1n {0.9*vdd} 2n {0.9*vdd} 2.5n {vdd})
vcell_rbl cell_rbl 0 pwl( 0 0 3n 0 3.5n {vdd})
vcell_rwl cell_rwl 0 pwl( 0 0 4.5n 0 5n {vdd})
vcell_rwlb cell_rwlb 0 pwl( 0 {vdd} 4.5n {vdd} 5n 0)
vcell_wbl cell_wbl 0 pwl( 0 0 6n 0 6.5n {vdd})
vcell_wblb cell_wblb 0 pwl( 0 {vdd} 6n {vdd} 6.5n 0)
vcell_wwl cell_wwl 0 pwl( 0 0 7.5n 0 8n {vdd})
xcell cell_wbl cell_wblb cell_wwl cell_rwl cell_rwlb cell_rbl cell_vdda 0 issra_bitcell

* start row 15 and the lone cell at one, every other cell at zero
.ic v(xarr.xr0_xc0_q)=0 v(xarr.xr0_xc0_qb)={vdd} v(xarr.xr0_xc1_q)=0 v(xarr.xr0_xc1_qb)={vdd}
+ v(xarr.xr0_xc2_q)=0 v(xarr.xr0_xc2_qb)={vdd} v(xarr.xr0_xc3_q)=0 v(xarr.xr0_xc3_qb)={vdd}
+ v(xarr.xr0_xc4_q)=0 v(xarr.xr0_xc4_qb)={vdd} v(xarr.xr0_xc5_q)=0 v(xarr.xr0_xc5_qb)={vdd}
+ v(xarr.xr0_xc6_q)=0 v(xarr.xr0_xc6_qb)={vdd} v(xarr.xr0_xc7_q)=0 v(xarr.xr0_xc7_qb)={vdd}
+ v(xarr.xr0_xc8_q)=0 v(xarr.xr0_xc8_qb)={vdd} v(xarr.xr0_xc9_q)=0 v(xarr.xr0_xc9_qb)={vdd}
+ v(xarr.xr0_xc10_q)=0 v(xarr.xr0_xc10_qb)={vdd} v(xarr.xr0_xc11_q)=0 v(xarr.xr0_xc11_qb)={vdd}
+ v(xarr.xr0_xc12_q)=0 v(xarr.xr0_xc12_qb)={vdd} v(xarr.xr0_xc13_q)=0 v(xarr.xr0_xc13_qb)={vdd}
+ v(xarr.xr0_xc14_q)=0 v(xarr.xr0_xc14_qb)={vdd} v(xarr.xr0_xc15_q)=0 v(xarr.xr0_xc15_qb)={vdd}
.ic v(xarr.xr1_xc0_q)=0 v(xarr.xr1_xc0_qb)={vdd} v(xarr.xr1_xc1_q)=0 v(xarr.xr1_xc1_qb)={vdd}
+ v(xarr.xr1_xc2_q)=0 v(xarr.xr1_xc2_qb)={vdd} v(xarr.xr1_xc3_q)=0 v(xarr.xr1_xc3_qb)={vdd}
+ v(xarr.xr1_xc4_q)=0 v(xarr.xr1_xc4_qb)={vdd} v(xarr.xr1_xc5_q)=0 v(xarr.xr1_xc5_qb)={vdd}
+ v(xarr.xr1_xc6_q)=0 v(xarr.xr1_xc6_qb)={vdd} v(xarr.xr1_xc7_q)=0 v(xarr.xr1_xc7_qb)={vdd}
+ v(xarr.xr1_xc8_q)=0 v(xarr.xr1_xc8_qb)={vdd} v(xarr.xr1_xc9_q)=0 v(xarr.xr1_xc9_qb)={vdd}
+ v(xarr.xr1_xc10_q)=0 v(xarr.xr1_xc10_qb)={vdd} v(xarr.xr1_xc11_q)=0 v(xarr.xr1_xc11_qb)={vdd}
+ v(xarr.xr1_xc12_q)=0 v(xarr.xr1_xc12_qb)={vdd} v(xarr.xr1_xc13_q)=0 v(xarr.xr1_xc13_qb)={vdd}
+ v(xarr.xr1_xc14_q)=0 v(xarr.xr1_xc14_qb)={vdd} v(xarr.xr1_xc15_q)=0 v(xarr.xr1_xc15_qb)={vdd}
.ic v(xarr.xr2_xc0_q)=0 v(xarr.xr2_xc0_qb)={vdd} v(xarr.xr2_xc1_q)=0 v(xarr.xr2_xc1_qb)={vdd}
+ v(xarr.xr2_xc2_q)=0 v(xarr.xr2_xc2_qb)={vdd} v(xarr.xr2_xc3_q)=0 v(xarr.xr2_xc3_qb)={vdd}
+ v(xarr.xr2_xc4_q)=0 v(xarr.xr2_xc4_qb)={vdd} v(xarr.xr2_xc5_q)=0 v(xarr.xr2_xc5_qb)={vdd}
+ v(xarr.xr2_xc6_q)=0 v(xarr.xr2_xc6_qb)={vdd} v(xarr.xr2_xc7_q)=0 v(xarr.xr2_xc7_qb)={vdd}
+ v(xarr.xr2_xc8_q)=0 v(xarr.xr2_xc8_qb)={vdd} v(xarr.xr2_xc9_q)=0 v(xarr.xr2_xc9_qb)={vdd}
+ v(xarr.xr2_xc10_q)=0 v(xarr.xr2_xc10_qb)={vdd} v(xarr.xr2_xc11_q)=0 v(xarr.xr2_xc11_qb)={vdd}
+ v(xarr.xr2_xc12_q)=0 v(xarr.xr2_xc12_qb)={vdd} v(xarr.xr2_xc13_q)=0 v(xarr.xr2_xc13_qb)={vdd}
+ v(xarr.xr2_xc14_q)=0 v(xarr.xr2_xc14_qb)={vdd} v(xarr.xr2_xc15_q)=0 v(xarr.xr2_xc15_qb)={vdd}
.ic v(xarr.xr3_xc0_q)=0 v(xarr.xr3_xc0_qb)={vdd} v(xarr.xr3_xc1_q)=0 v(xarr.xr3_xc1_qb)={vdd}
+ v(xarr.xr3_xc2_q)=0 v(xarr.xr3_xc2_qb)={vdd} v(xarr.xr3_xc3_q)=0 v(xarr.xr3_xc3_qb)={vdd}
+ v(xarr.xr3_xc4_q)=0 v(xarr.xr3_xc4_qb)={vdd} v(xarr.xr3_xc5_q)=0 v(xarr.xr3_xc5_qb)={vdd}
+ v(xarr.xr3_xc6_q)=0 v(xarr.xr3_xc6_qb)={vdd} v(xarr.xr3_xc7_q)=0 v(xarr.xr3_xc7_qb)={vdd}
+ v(xarr.xr3_xc8_q)=0 v(xarr.xr3_xc8_qb)={vdd} v(xarr.xr3_xc9_q)=0 v(xarr.xr3_xc9_qb)={vdd}
+ v(xarr.xr3_xc10_q)=0 v(xarr.xr3_xc10_qb)={vdd} v(xarr.xr3_xc11_q)=0 v(xarr.xr3_xc11_qb)={vdd}
+ v(xarr.xr3_xc12_q)=0 v(xarr.xr3_xc12_qb)={vdd} v(xarr.xr3_xc13_q)=0 v(xarr.xr3_xc13_qb)={vdd}
+ v(xarr.xr3_xc14_q)=0 v(xarr.xr3_xc14_qb)={vdd} v(xarr.xr3_xc15_q)=0 v(xarr.xr3_xc15_qb)={vdd}
.ic v(xarr.xr4_xc0_q)=0 v(xarr.xr4_xc0_qb)={vdd} v(xarr.xr4_xc1_q)=0 v(xarr.xr4_xc1_qb)={vdd}
+ v(xarr.xr4_xc2_q)=0 v(xarr.xr4_xc2_qb)={vdd} v(xarr.xr4_xc3_q)=0 v(xarr.xr4_xc3_qb)={vdd}
+ v(xarr.xr4_xc4_q)=0 v(xarr.xr4_xc4_qb)={vdd} v(xarr.xr4_xc5_q)=0 v(xarr.xr4_xc5_qb)={vdd}
+ v(xarr.xr4_xc6_q)=0 v(xarr.xr4_xc6_qb)={vdd} v(xarr.xr4_xc7_q)=0 v(xarr.xr4_xc7_qb)={vdd}
+ v(xarr.xr4_xc8_q)=0 v(xarr.xr4_xc8_qb)={vdd} v(xarr.xr4_xc9_q)=0 v(xarr.xr4_xc9_qb)={vdd}
+ v(xarr.xr4_xc10_q)=0 v(xarr.xr4_xc10_qb)={vdd} v(xarr.xr4_xc11_q)=0 v(xarr.xr4_xc11_qb)={vdd}
+ v(xarr.xr4_xc12_q)=0 v(xarr.xr4_xc12_qb)={vdd} v(xarr.xr4_xc13_q)=0 v(xarr.xr4_xc13_qb)={vdd}
+ v(xarr.xr4_xc14_q)=0 v(xarr.xr4_xc14_qb)={vdd} v(xarr.xr4_xc15_q)=0 v(xarr.xr4_xc15_qb)={vdd}
.ic v(xarr.xr5_xc0_q)=0 v(xarr.xr5_xc0_qb)={vdd} v(xarr.xr5_xc1_q)=0 v(xarr.xr5_xc1_qb)={vdd}
+ v(xarr.xr5_xc2_q)=0 v(xarr.xr5_xc2_qb)={vdd} v(xarr.xr5_xc3_q)=0 v(xarr.xr5_xc3_qb)={vdd}
+ v(xarr.xr5_xc4_q)=0 v(xarr.xr5_xc4_qb)={vdd} v(xarr.xr5_xc5_q)=0 v(xarr.xr5_xc5_qb)={vdd}
+ v(xarr.xr5_xc6_q)=0 v(xarr.xr5_xc6_qb)={vdd} v(xarr.xr5_xc7_q)=0 v(xarr.xr5_xc7_qb)={vdd}
+ v(xarr.xr5_xc8_q)=0 v(xarr.xr5_xc8_qb)={vdd} v(xarr.xr5_xc9_q)=0 v(xarr.xr5_xc9_qb)={vdd}
+ v(xarr.xr5_xc10_q)=0 v(xarr.xr5_xc10_qb)={vdd} v(xarr.xr5_xc11_q)=0 v(xarr.xr5_xc11_qb)={vdd}
+ v(xarr.xr5_xc12_q)=0 v(xarr.xr5_xc12_qb)={vdd} v(xarr.xr5_xc13_q)=0 v(xarr.xr5_xc13_qb)={vdd}
+ v(xarr.xr5_xc14_q)=0 v(xarr.xr5_xc14_qb)={vdd} v(xarr.xr5_xc15_q)=0 v(xarr.xr5_xc15_qb)={vdd}
.ic v(xarr.xr6_xc0_q)=0 v(xarr.xr6_xc0_qb)={vdd} v(xarr.xr6_xc1_q)=0 v(xarr.xr6_xc1_qb)={vdd}
+ v(xarr.xr6_xc2_q)=0 v(xarr.xr6_xc2_qb)={vdd} v(xarr.xr6_xc3_q)=0 v(xarr.xr6_xc3_qb)={vdd}
+ v(xarr.xr6_xc4_q)=0 v(xarr.xr6_xc4_qb)={vdd} v(xarr.xr6_xc5_q)=0 v(xarr.xr6_xc5_qb)={vdd}
+ v(xarr.xr6_xc6_q)=0 v(xarr.xr6_xc6_qb)={vdd} v(xarr.xr6_xc7_q)=0 v(xarr.xr6_xc7_qb)={vdd}
+ v(xarr.xr6_xc8_q)=0 v(xarr.xr6_xc8_qb)={vdd} v(xarr.xr6_xc9_q)=0 v(xarr.xr6_xc9_qb)={vdd}
+ v(xarr.xr6_xc10_q)=0 v(xarr.xr6_xc10_qb)={vdd} v(xarr.xr6_xc11_q)=0 v(xarr.xr6_xc11_qb)={vdd}
+ v(xarr.xr6_xc12_q)=0 v(xarr.xr6_xc12_qb)={vdd} v(xarr.xr6_xc13_q)=0 v(xarr.xr6_xc13_qb)={vdd}
+ v(xarr.xr6_xc14_q)=0 v(xarr.xr6_xc14_qb)={vdd} v(xarr.xr6_xc15_q)=0 v(xarr.xr6_xc15_qb)={vdd}
.ic v(xarr.xr7_xc0_q)=0 v(xarr.xr7_xc0_qb)={vdd} v(xarr.xr7_xc1_q)=0 v(xarr.xr7_xc1_qb)={vdd}
+ v(xarr.xr7_xc2_q)=0 v(xarr.xr7_xc2_qb)={vdd} v(xarr.xr7_xc3_q)=0 v(xarr.xr7_xc3_qb)={vdd}
+ v(xarr.xr7_xc4_q)=0 v(xarr.xr7_xc4_qb)={vdd} v(xarr.xr7_xc5_q)=0 v(xarr.xr7_xc5_qb)={vdd}
+ v(xarr.xr7_xc6_q)=0 v(xarr.xr7_xc6_qb)={vdd} v(xarr.xr7_xc7_q)=0 v(xarr.xr7_xc7_qb)={vdd}
+ v(xarr.xr7_xc8_q)=0 v(xarr.xr7_xc8_qb)={vdd} v(xarr.xr7_xc9_q)=0 v(xarr.xr7_xc9_qb)={vdd}
+ v(xarr.xr7_xc10_q)=0 v(xarr.xr7_xc10_qb)={vdd} v(xarr.xr7_xc11_q)=0 v(xarr.xr7_xc11_qb)={vdd}
+ v(xarr.xr7_xc12_q)=0 v(xarr.xr7_xc12_qb)={vdd} v(xarr.xr7_xc13_q)=0 v(xarr.xr7_xc13_qb)={vdd}
+ v(xarr.xr7_xc14_q)=0 v(xarr.xr7_xc14_qb)={vdd} v(xarr.xr7_xc15_q)=0 v(xarr.xr7_xc15_qb)={vdd}
.ic v(xarr.xr8_xc0_q)=0 v(xarr.xr8_xc0_qb)={vdd} v(xarr.xr8_xc1_q)=0 v(xarr.xr8_xc1_qb)={vdd}
+ v(xarr.xr8_xc2_q)=0 v(xarr.xr8_xc2_qb)={vdd} v(xarr.xr8_xc3_q)=0 v(xarr.xr8_xc3_qb)={vdd}
+ v(xarr.xr8_xc4_q)=0 v(xarr.xr8_xc4_qb)={vdd} v(xarr.xr8_xc5_q)=0 v(xarr.xr8_xc5_qb)={vdd}
+ v(xarr.xr8_xc6_q)=0 v(xarr.xr8_xc6_qb)={vdd} v(xarr.xr8_xc7_q)=0 v(xarr.xr8_xc7_qb)={vdd}
+ v(xarr.xr8_xc8_q)=0 v(xarr.xr8_xc8_qb)={vdd} v(xarr.xr8_xc9_q)=0 v(xarr.xr8_xc9_qb)={vdd}
+ v(xarr.xr8_xc10_q)=0 v(xarr.xr8_xc10_qb)={vdd} v(xarr.xr8_xc11_q)=0 v(xarr.xr8_xc11_qb)={vdd}
+ v(xarr.xr8_xc12_q)=0 v(xarr.xr8_xc12_qb)={vdd} v(xarr.xr8_xc13_q)=0 v(xarr.xr8_xc13_qb)={vdd}
+ v(xarr.xr8_xc14_q)=0 v(xarr.xr8_xc14_qb)={vdd} v(xarr.xr8_xc15_q)=0 v(xarr.xr8_xc15_qb)={vdd}
.ic v(xarr.xr9_xc0_q)=0 v(xarr.xr9_xc0_qb)={vdd} v(xarr.xr9_xc1_q)=0 v(xarr.xr9_xc1_qb)={vdd}
+ v(xarr.xr9_xc2_q)=0 v(xarr.xr9_xc2_qb)={vdd} v(xarr.xr9_xc3_q)=0 v(xarr.xr9_xc3_qb)={vdd}
+ v(xarr.xr9_xc4_q)=0 v(xarr.xr9_xc4_qb)={vdd} v(xarr.xr9_xc5_q)=0 v(xarr.xr9_xc5_qb)={vdd}
+ v(xarr.xr9_xc6_q)=0 v(xarr.xr9_xc6_qb)={vdd} v(xarr.xr9_xc7_q)=0 v(xarr.xr9_xc7_qb)={vdd}
+ v(xarr.xr9_xc8_q)=0 v(xarr.xr9_xc8_qb)={vdd} v(xarr.xr9_xc9_q)=0 v(xarr.xr9_xc9_qb)={vdd}
+ v(xarr.xr9_xc10_q)=0 v(xarr.xr9_xc10_qb)={vdd} v(xarr.xr9_xc11_q)=0 v(xarr.xr9_xc11_qb)={vdd}
+ v(xarr.xr9_xc12_q)=0 v(xarr.xr9_xc12_qb)={vdd} v(xarr.xr9_xc13_q)=0 v(xarr.xr9_xc13_qb)={vdd}
+ v(xarr.xr9_xc14_q)=0 v(xarr.xr9_xc14_qb)={vdd} v(xarr.xr9_xc15_q)=0 v(xarr.xr9_xc15_qb)={vdd}
.ic v(xarr.xr10_xc0_q)=0 v(xarr.xr10_xc0_qb)={vdd} v(xarr.xr10_xc1_q)=0 v(xarr.xr10_xc1_qb)={vdd}
+ v(xarr.xr10_xc2_q)=0 v(xarr.xr10_xc2_qb)={vdd} v(xarr.xr10_xc3_q)=0 v(xarr.xr10_xc3_qb)={vdd}
+ v(xarr.xr10_xc4_q)=0 v(xarr.xr10_xc4_qb)={vdd} v(xarr.xr10_xc5_q)=0 v(xarr.xr10_xc5_qb)={vdd}
+ v(xarr.xr10_xc6_q)=0 v(xarr.xr10_xc6_qb)={vdd} v(xarr.xr10_xc7_q)=0 v(xarr.xr10_xc7_qb)={vdd}
+ v(xarr.xr10_xc8_q)=0 v(xarr.xr10_xc8_qb)={vdd} v(xarr.xr10_xc9_q)=0 v(xarr.xr10_xc9_qb)={vdd}
+ v(xarr.xr10_xc10_q)=0 v(xarr.xr10_xc10_qb)={vdd} v(xarr.xr10_xc11_q)=0 v(xarr.xr10_xc11_qb)={vdd}
+ v(xarr.xr10_xc12_q)=0 v(xarr.xr10_xc12_qb)={vdd} v(xarr.xr10_xc13_q)=0 v(xarr.xr10_xc13_qb)={vdd}
+ v(xarr.xr10_xc14_q)=0 v(xarr.xr10_xc14_qb)={vdd} v(xarr.xr10_xc15_q)=0 v(xarr.xr10_xc15_qb)={vdd}
.ic v(xarr.xr11_xc0_q)=0 v(xarr.xr11_xc0_qb)={vdd} v(xarr.xr11_xc1_q)=0 v(xarr.xr11_xc1_qb)={vdd}
+ v(xarr.xr11_xc2_q)=0 v(xarr.xr11_xc2_qb)={vdd} v(xarr.xr11_xc3_q)=0 v(xarr.xr11_xc3_qb)={vdd}
+ v(xarr.xr11_xc4_q)=0 v(xarr.xr11_xc4_qb)={vdd} v(xarr.xr11_xc5_q)=0 v(xarr.xr11_xc5_qb)={vdd}
+ v(xarr.xr11_xc6_q)=0 v(xarr.xr11_xc6_qb)={vdd} v(xarr.xr11_xc7_q)=0 v(xarr.xr11_xc7_qb)={vdd}
+ v(xarr.xr11_xc8_q)=0 v(xarr.xr11_xc8_qb)={vdd} v(xarr.xr11_xc9_q)=0 v(xarr.xr11_xc9_qb)={vdd}
+ v(xarr.xr11_xc10_q)=0 v(xarr.xr11_xc10_qb)={vdd} v(xarr.xr11_xc11_q)=0 v(xarr.xr11_xc11_qb)={vdd}
+ v(xarr.xr11_xc12_q)=0 v(xarr.xr11_xc12_qb)={vdd} v(xarr.xr11_xc13_q)=0 v(xarr.xr11_xc13_qb)={vdd}
+ v(xarr.xr11_xc14_q)=0 v(xarr.xr11_xc14_qb)={vdd} v(xarr.xr11_xc15_q)=0 v(xarr.xr11_xc15_qb)={vdd}
.ic v(xarr.xr12_xc0_q)=0 v(xarr.xr12_xc0_qb)={vdd} v(xarr.xr12_xc1_q)=0 v(xarr.xr12_xc1_qb)={vdd}
+ v(xarr.xr12_xc2_q)=0 v(xarr.xr12_xc2_qb)={vdd} v(xarr.xr12_xc3_q)=0 v(xarr.xr12_xc3_qb)={vdd}
+ v(xarr.xr12_xc4_q)=0 v(xarr.xr12_xc4_qb)={vdd} v(xarr.xr12_xc5_q)=0 v(xarr.xr12_xc5_qb)={vdd}
+ v(xarr.xr12_xc6_q)=0 v(xarr.xr12_xc6_qb)={vdd} v(xarr.xr12_xc7_q)=0 v(xarr.xr12_xc7_qb)={vdd}
+ v(xarr.xr12_xc8_q)=0 v(xarr.xr12_xc8_qb)={vdd} v(xarr.xr12_xc9_q)=0 v(xarr.xr12_xc9_qb)={vdd}
+ v(xarr.xr12_xc10_q)=0 v(xarr.xr12_xc10_qb)={vdd} v(xarr.xr12_xc11_q)=0 v(xarr.xr12_xc11_qb)={vdd}
+ v(xarr.xr12_xc12_q)=0 v(xarr.xr12_xc12_qb)={vdd} v(xarr.xr12_xc13_q)=0 v(xarr.xr12_xc13_qb)={vdd}
+ v(xarr.xr12_xc14_q)=0 v(xarr.xr12_xc14_qb)={vdd} v(xarr.xr12_xc15_q)=0 v(xarr.xr12_xc15_qb)={vdd}
.ic v(xarr.xr13_xc0_q)=0 v(xarr.xr13_xc0_qb)={vdd} v(xarr.xr13_xc1_q)=0 v(xarr.xr13_xc1_qb)={vdd}
+ v(xarr.xr13_xc2_q)=0 v(xarr.xr13_xc2_qb)={vdd} v(xarr.xr13_xc3_q)=0 v(xarr.xr13_xc3_qb)={vdd}
+ v(xarr.xr13_xc4_q)=0 v(xarr.xr13_xc4_qb)={vdd} v(xarr.xr13_xc5_q)=0 v(xarr.xr13_xc5_qb)={vdd}
+ v(xarr.xr13_xc6_q)=0 v(xarr.xr13_xc6_qb)={vdd} v(xarr.xr13_xc7_q)=0 v(xarr.xr13_xc7_qb)={vdd}
+ v(xarr.xr13_xc8_q)=0 v(xarr.xr13_xc8_qb)={vdd} v(xarr.xr13_xc9_q)=0 v(xarr.xr13_xc9_qb)={vdd}
+ v(xarr.xr13_xc10_q)=0 v(xarr.xr13_xc10_qb)={vdd} v(xarr.xr13_xc11_q)=0 v(xarr.xr13_xc11_qb)={vdd}
+ v(xarr.xr13_xc12_q)=0 v(xarr.xr13_xc12_qb)={vdd} v(xarr.xr13_xc13_q)=0 v(xarr.xr13_xc13_qb)={vdd}
+ v(xarr.xr13_xc14_q)=0 v(xarr.xr13_xc14_qb)={vdd} v(xarr.xr13_xc15_q)=0 v(xarr.xr13_xc15_qb)={vdd}
.ic v(xarr.xr14_xc0_q)=0 v(xarr.xr14_xc0_qb)={vdd} v(xarr.xr14_xc1_q)=0 v(xarr.xr14_xc1_qb)={vdd}
+ v(xarr.xr14_xc2_q)=0 v(xarr.xr14_xc2_qb)={vdd} v(xarr.xr14_xc3_q)=0 v(xarr.xr14_xc3_qb)={vdd}
+ v(xarr.xr14_xc4_q)=0 v(xarr.xr14_xc4_qb)={vdd} v(xarr.xr14_xc5_q)=0 v(xarr.xr14_xc5_qb)={vdd}
+ v(xarr.xr14_xc6_q)=0 v(xarr.xr14_xc6_qb)={vdd} v(xarr.xr14_xc7_q)=0 v(xarr.xr14_xc7_qb)={vdd}
+ v(xarr.xr14_xc8_q)=0 v(xarr.xr14_xc8_qb)={vdd} v(xarr.xr14_xc9_q)=0 v(xarr.xr14_xc9_qb)={vdd}
+ v(xarr.xr14_xc10_q)=0 v(xarr.xr14_xc10_qb)={vdd} v(xarr.xr14_xc11_q)=0 v(xarr.xr14_xc11_qb)={vdd}
+ v(xarr.xr14_xc12_q)=0 v(xarr.xr14_xc12_qb)={vdd} v(xarr.xr14_xc13_q)=0 v(xarr.xr14_xc13_qb)={vdd}
+ v(xarr.xr14_xc14_q)=0 v(xarr.xr14_xc14_qb)={vdd} v(xarr.xr14_xc15_q)=0 v(xarr.xr14_xc15_qb)={vdd}
.ic v(xarr.xr15_xc0_q)={vdd} v(xarr.xr15_xc0_qb)=0 v(xarr.xr15_xc1_q)={vdd} v(xarr.xr15_xc1_qb)=0
+ v(xarr.xr15_xc2_q)={vdd} v(xarr.xr15_xc2_qb)=0 v(xarr.xr15_xc3_q)={vdd} v(xarr.xr15_xc3_qb)=0
+ v(xarr.xr15_xc4_q)={vdd} v(xarr.xr15_xc4_qb)=0 v(xarr.xr15_xc5_q)={vdd} v(xarr.xr15_xc5_qb)=0
+ v(xarr.xr15_xc6_q)={vdd} v(xarr.xr15_xc6_qb)=0 v(xarr.xr15_xc7_q)={vdd} v(xarr.xr15_xc7_qb)=0
+ v(xarr.xr15_xc8_q)={vdd} v(xarr.xr15_xc8_qb)=0 v(xarr.xr15_xc9_q)={vdd} v(xarr.xr15_xc9_qb)=0
+ v(xarr.xr15_xc10_q)={vdd} v(xarr.xr15_xc10_qb)=0 v(xarr.xr15_xc11_q)={vdd} v(xarr.xr15_xc11_qb)=0
+ v(xarr.xr15_xc12_q)={vdd} v(xarr.xr15_xc12_qb)=0 v(xarr.xr15_xc13_q)={vdd} v(xarr.xr15_xc13_qb)=0
+ v(xarr.xr15_xc14_q)={vdd} v(xarr.xr15_xc14_qb)=0 v(xarr.xr15_xc15_q)={vdd} v(xarr.xr15_xc15_qb)=0
.ic v(xcell.q)={vdd} v(xcell.qb)=0

.control
tran 0.1n 10.5n
rusage totiter
* charge into each line over its step, as a capacitance
meas tran q_vdda integ i(vvdda15) from=0.2n to=1.7n
let c_vdda_ff = abs(q_vdda) / (0.1 * supply) * 1e15
print c_vdda_ff
meas tran q_cell_vdda integ i(vcell_vdda) from=0.2n to=1.7n
let c_cell_vdda_ff = abs(q_cell_vdda) / (0.1 * supply) * 1e15
print c_cell_vdda_ff
meas tran q_rbl integ i(vrbl15) from=2.7n to=4.2n
let c_rbl_ff = abs(q_rbl) / (1 * supply) * 1e15
print c_rbl_ff
meas tran q_cell_rbl integ i(vcell_rbl) from=2.7n to=4.2n
let c_cell_rbl_ff = abs(q_cell_rbl) / (1 * supply) * 1e15
print c_cell_rbl_ff
meas tran q_rwl integ i(vrwl15) from=4.2n to=5.7n
let c_rwl_ff = abs(q_rwl) / (1 * supply) * 1e15
print c_rwl_ff
meas tran q_cell_rwl integ i(vcell_rwl) from=4.2n to=5.7n
let c_cell_rwl_ff = abs(q_cell_rwl) / (1 * supply) * 1e15
print c_cell_rwl_ff
meas tran q_rwlb integ i(vrwlb15) from=4.2n to=5.7n
let c_rwlb_ff = abs(q_rwlb) / (1 * supply) * 1e15
print c_rwlb_ff
meas tran q_cell_rwlb integ i(vcell_rwlb) from=4.2n to=5.7n
let c_cell_rwlb_ff = abs(q_cell_rwlb) / (1 * supply) * 1e15
print c_cell_rwlb_ff
meas tran q_wbl integ i(vwbl15) from=5.7n to=7.2n
let c_wbl_ff = abs(q_wbl) / (1 * supply) * 1e15
print c_wbl_ff
meas tran q_cell_wbl integ i(vcell_wbl) from=5.7n to=7.2n
let c_cell_wbl_ff = abs(q_cell_wbl) / (1 * supply) * 1e15
print c_cell_wbl_ff
meas tran q_wblb integ i(vwblb15) from=5.7n to=7.2n
let c_wblb_ff = abs(q_wblb) / (1 * supply) * 1e15
print c_wblb_ff
meas tran q_cell_wblb integ i(vcell_wblb) from=5.7n to=7.2n
let c_cell_wblb_ff = abs(q_cell_wblb) / (1 * supply) * 1e15
print c_cell_wblb_ff
meas tran q_wwl_near integ i(vwwl15_0) from=7.2n to=8.7n
let c_wwl_near_ff = abs(q_wwl_near) / (1 * supply) * 1e15
print c_wwl_near_ff
meas tran q_wwl_far integ i(vwwl15_1) from=8.7n to=10.2n
let c_wwl_far_ff = abs(q_wwl_far) / (1 * supply) * 1e15
print c_wwl_far_ff
meas tran q_wwl_pair integ i(vwwl15_0) from=8.7n to=10.2n
let c_wwl_pair_ff = abs(q_wwl_pair) / (1 * supply) * 1e15
print c_wwl_pair_ff
meas tran q_cell_wwl integ i(vcell_wwl) from=7.2n to=8.7n
let c_cell_wwl_ff = abs(q_cell_wwl) / (1 * supply) * 1e15
print c_cell_wwl_ff
.endc
.end
