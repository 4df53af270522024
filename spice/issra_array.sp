* ISSRA bitcell array
* drawn in layout/issra_array.tcl, so its wire capacitance comes from the extracted layout

* one row of 16 cells, WWL_0 over the near byte (cells 0 to 7) and WWL_1 over the far byte (8 to 15)
.subckt issra_row WWL_0 WWL_1 RWL RWLB
+ WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 WBL8 WBL9 WBL10 WBL11 WBL12 WBL13 WBL14 WBL15
+ WBLB0 WBLB1 WBLB2 WBLB3 WBLB4 WBLB5 WBLB6 WBLB7 WBLB8 WBLB9 WBLB10 WBLB11 WBLB12 WBLB13 WBLB14 WBLB15
+ RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15
+ VDDA VSS
xc0 WBL0 WBLB0 WWL_0 RWL RWLB RBL0 VDDA VSS issra_bitcell
xc1 WBL1 WBLB1 WWL_0 RWL RWLB RBL1 VDDA VSS issra_bitcell
xc2 WBL2 WBLB2 WWL_0 RWL RWLB RBL2 VDDA VSS issra_bitcell
xc3 WBL3 WBLB3 WWL_0 RWL RWLB RBL3 VDDA VSS issra_bitcell
xc4 WBL4 WBLB4 WWL_0 RWL RWLB RBL4 VDDA VSS issra_bitcell
xc5 WBL5 WBLB5 WWL_0 RWL RWLB RBL5 VDDA VSS issra_bitcell
xc6 WBL6 WBLB6 WWL_0 RWL RWLB RBL6 VDDA VSS issra_bitcell
xc7 WBL7 WBLB7 WWL_0 RWL RWLB RBL7 VDDA VSS issra_bitcell
xc8 WBL8 WBLB8 WWL_1 RWL RWLB RBL8 VDDA VSS issra_bitcell
xc9 WBL9 WBLB9 WWL_1 RWL RWLB RBL9 VDDA VSS issra_bitcell
xc10 WBL10 WBLB10 WWL_1 RWL RWLB RBL10 VDDA VSS issra_bitcell
xc11 WBL11 WBLB11 WWL_1 RWL RWLB RBL11 VDDA VSS issra_bitcell
xc12 WBL12 WBLB12 WWL_1 RWL RWLB RBL12 VDDA VSS issra_bitcell
xc13 WBL13 WBLB13 WWL_1 RWL RWLB RBL13 VDDA VSS issra_bitcell
xc14 WBL14 WBLB14 WWL_1 RWL RWLB RBL14 VDDA VSS issra_bitcell
xc15 WBL15 WBLB15 WWL_1 RWL RWLB RBL15 VDDA VSS issra_bitcell
.ends issra_row

* 16 rows, row 0 next to the write drivers and read buffers
.subckt issra_array
+ WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 WBL8 WBL9 WBL10 WBL11 WBL12 WBL13 WBL14 WBL15
+ WBLB0 WBLB1 WBLB2 WBLB3 WBLB4 WBLB5 WBLB6 WBLB7 WBLB8 WBLB9 WBLB10 WBLB11 WBLB12 WBLB13 WBLB14 WBLB15
+ RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15
+ WWL0_0 WWL1_0 WWL2_0 WWL3_0 WWL4_0 WWL5_0 WWL6_0 WWL7_0 WWL8_0 WWL9_0 WWL10_0 WWL11_0 WWL12_0 WWL13_0 WWL14_0 WWL15_0
+ WWL0_1 WWL1_1 WWL2_1 WWL3_1 WWL4_1 WWL5_1 WWL6_1 WWL7_1 WWL8_1 WWL9_1 WWL10_1 WWL11_1 WWL12_1 WWL13_1 WWL14_1 WWL15_1
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ RWLB0 RWLB1 RWLB2 RWLB3 RWLB4 RWLB5 RWLB6 RWLB7 RWLB8 RWLB9 RWLB10 RWLB11 RWLB12 RWLB13 RWLB14 RWLB15
+ VDDA VSS
xr0 WWL0_0 WWL0_1 RWL0 RWLB0 WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 WBL8 WBL9 WBL10 WBL11 WBL12 WBL13 WBL14 WBL15 WBLB0 WBLB1 WBLB2 WBLB3 WBLB4 WBLB5 WBLB6 WBLB7 WBLB8 WBLB9 WBLB10 WBLB11 WBLB12 WBLB13 WBLB14 WBLB15 RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15 VDDA VSS issra_row
xr1 WWL1_0 WWL1_1 RWL1 RWLB1 WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 WBL8 WBL9 WBL10 WBL11 WBL12 WBL13 WBL14 WBL15 WBLB0 WBLB1 WBLB2 WBLB3 WBLB4 WBLB5 WBLB6 WBLB7 WBLB8 WBLB9 WBLB10 WBLB11 WBLB12 WBLB13 WBLB14 WBLB15 RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15 VDDA VSS issra_row
xr2 WWL2_0 WWL2_1 RWL2 RWLB2 WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 WBL8 WBL9 WBL10 WBL11 WBL12 WBL13 WBL14 WBL15 WBLB0 WBLB1 WBLB2 WBLB3 WBLB4 WBLB5 WBLB6 WBLB7 WBLB8 WBLB9 WBLB10 WBLB11 WBLB12 WBLB13 WBLB14 WBLB15 RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15 VDDA VSS issra_row
xr3 WWL3_0 WWL3_1 RWL3 RWLB3 WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 WBL8 WBL9 WBL10 WBL11 WBL12 WBL13 WBL14 WBL15 WBLB0 WBLB1 WBLB2 WBLB3 WBLB4 WBLB5 WBLB6 WBLB7 WBLB8 WBLB9 WBLB10 WBLB11 WBLB12 WBLB13 WBLB14 WBLB15 RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15 VDDA VSS issra_row
xr4 WWL4_0 WWL4_1 RWL4 RWLB4 WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 WBL8 WBL9 WBL10 WBL11 WBL12 WBL13 WBL14 WBL15 WBLB0 WBLB1 WBLB2 WBLB3 WBLB4 WBLB5 WBLB6 WBLB7 WBLB8 WBLB9 WBLB10 WBLB11 WBLB12 WBLB13 WBLB14 WBLB15 RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15 VDDA VSS issra_row
xr5 WWL5_0 WWL5_1 RWL5 RWLB5 WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 WBL8 WBL9 WBL10 WBL11 WBL12 WBL13 WBL14 WBL15 WBLB0 WBLB1 WBLB2 WBLB3 WBLB4 WBLB5 WBLB6 WBLB7 WBLB8 WBLB9 WBLB10 WBLB11 WBLB12 WBLB13 WBLB14 WBLB15 RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15 VDDA VSS issra_row
xr6 WWL6_0 WWL6_1 RWL6 RWLB6 WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 WBL8 WBL9 WBL10 WBL11 WBL12 WBL13 WBL14 WBL15 WBLB0 WBLB1 WBLB2 WBLB3 WBLB4 WBLB5 WBLB6 WBLB7 WBLB8 WBLB9 WBLB10 WBLB11 WBLB12 WBLB13 WBLB14 WBLB15 RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15 VDDA VSS issra_row
xr7 WWL7_0 WWL7_1 RWL7 RWLB7 WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 WBL8 WBL9 WBL10 WBL11 WBL12 WBL13 WBL14 WBL15 WBLB0 WBLB1 WBLB2 WBLB3 WBLB4 WBLB5 WBLB6 WBLB7 WBLB8 WBLB9 WBLB10 WBLB11 WBLB12 WBLB13 WBLB14 WBLB15 RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15 VDDA VSS issra_row
xr8 WWL8_0 WWL8_1 RWL8 RWLB8 WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 WBL8 WBL9 WBL10 WBL11 WBL12 WBL13 WBL14 WBL15 WBLB0 WBLB1 WBLB2 WBLB3 WBLB4 WBLB5 WBLB6 WBLB7 WBLB8 WBLB9 WBLB10 WBLB11 WBLB12 WBLB13 WBLB14 WBLB15 RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15 VDDA VSS issra_row
xr9 WWL9_0 WWL9_1 RWL9 RWLB9 WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 WBL8 WBL9 WBL10 WBL11 WBL12 WBL13 WBL14 WBL15 WBLB0 WBLB1 WBLB2 WBLB3 WBLB4 WBLB5 WBLB6 WBLB7 WBLB8 WBLB9 WBLB10 WBLB11 WBLB12 WBLB13 WBLB14 WBLB15 RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15 VDDA VSS issra_row
xr10 WWL10_0 WWL10_1 RWL10 RWLB10 WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 WBL8 WBL9 WBL10 WBL11 WBL12 WBL13 WBL14 WBL15 WBLB0 WBLB1 WBLB2 WBLB3 WBLB4 WBLB5 WBLB6 WBLB7 WBLB8 WBLB9 WBLB10 WBLB11 WBLB12 WBLB13 WBLB14 WBLB15 RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15 VDDA VSS issra_row
xr11 WWL11_0 WWL11_1 RWL11 RWLB11 WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 WBL8 WBL9 WBL10 WBL11 WBL12 WBL13 WBL14 WBL15 WBLB0 WBLB1 WBLB2 WBLB3 WBLB4 WBLB5 WBLB6 WBLB7 WBLB8 WBLB9 WBLB10 WBLB11 WBLB12 WBLB13 WBLB14 WBLB15 RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15 VDDA VSS issra_row
xr12 WWL12_0 WWL12_1 RWL12 RWLB12 WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 WBL8 WBL9 WBL10 WBL11 WBL12 WBL13 WBL14 WBL15 WBLB0 WBLB1 WBLB2 WBLB3 WBLB4 WBLB5 WBLB6 WBLB7 WBLB8 WBLB9 WBLB10 WBLB11 WBLB12 WBLB13 WBLB14 WBLB15 RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15 VDDA VSS issra_row
xr13 WWL13_0 WWL13_1 RWL13 RWLB13 WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 WBL8 WBL9 WBL10 WBL11 WBL12 WBL13 WBL14 WBL15 WBLB0 WBLB1 WBLB2 WBLB3 WBLB4 WBLB5 WBLB6 WBLB7 WBLB8 WBLB9 WBLB10 WBLB11 WBLB12 WBLB13 WBLB14 WBLB15 RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15 VDDA VSS issra_row
xr14 WWL14_0 WWL14_1 RWL14 RWLB14 WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 WBL8 WBL9 WBL10 WBL11 WBL12 WBL13 WBL14 WBL15 WBLB0 WBLB1 WBLB2 WBLB3 WBLB4 WBLB5 WBLB6 WBLB7 WBLB8 WBLB9 WBLB10 WBLB11 WBLB12 WBLB13 WBLB14 WBLB15 RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15 VDDA VSS issra_row
xr15 WWL15_0 WWL15_1 RWL15 RWLB15 WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 WBL8 WBL9 WBL10 WBL11 WBL12 WBL13 WBL14 WBL15 WBLB0 WBLB1 WBLB2 WBLB3 WBLB4 WBLB5 WBLB6 WBLB7 WBLB8 WBLB9 WBLB10 WBLB11 WBLB12 WBLB13 WBLB14 WBLB15 RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15 VDDA VSS issra_row
.ends issra_array
