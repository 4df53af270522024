* ISSRA bitcell array
* drawn in layout/issra_array.tcl, so its wire capacitance comes from the extracted layout

* one row of 16 cells
.subckt issra_row WWL RWL RWLB
+ WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 WBL8 WBL9 WBL10 WBL11 WBL12 WBL13 WBL14 WBL15
+ WBLB0 WBLB1 WBLB2 WBLB3 WBLB4 WBLB5 WBLB6 WBLB7 WBLB8 WBLB9 WBLB10 WBLB11 WBLB12 WBLB13 WBLB14 WBLB15
+ RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15
+ VDDA VSS
xc0 WBL0 WBLB0 WWL RWL RWLB RBL0 VDDA VSS issra_bitcell
xc1 WBL1 WBLB1 WWL RWL RWLB RBL1 VDDA VSS issra_bitcell
xc2 WBL2 WBLB2 WWL RWL RWLB RBL2 VDDA VSS issra_bitcell
xc3 WBL3 WBLB3 WWL RWL RWLB RBL3 VDDA VSS issra_bitcell
xc4 WBL4 WBLB4 WWL RWL RWLB RBL4 VDDA VSS issra_bitcell
xc5 WBL5 WBLB5 WWL RWL RWLB RBL5 VDDA VSS issra_bitcell
xc6 WBL6 WBLB6 WWL RWL RWLB RBL6 VDDA VSS issra_bitcell
xc7 WBL7 WBLB7 WWL RWL RWLB RBL7 VDDA VSS issra_bitcell
xc8 WBL8 WBLB8 WWL RWL RWLB RBL8 VDDA VSS issra_bitcell
xc9 WBL9 WBLB9 WWL RWL RWLB RBL9 VDDA VSS issra_bitcell
xc10 WBL10 WBLB10 WWL RWL RWLB RBL10 VDDA VSS issra_bitcell
xc11 WBL11 WBLB11 WWL RWL RWLB RBL11 VDDA VSS issra_bitcell
xc12 WBL12 WBLB12 WWL RWL RWLB RBL12 VDDA VSS issra_bitcell
xc13 WBL13 WBLB13 WWL RWL RWLB RBL13 VDDA VSS issra_bitcell
xc14 WBL14 WBLB14 WWL RWL RWLB RBL14 VDDA VSS issra_bitcell
xc15 WBL15 WBLB15 WWL RWL RWLB RBL15 VDDA VSS issra_bitcell
.ends issra_row

* 16 rows, row 0 next to the write drivers and read buffers
.subckt issra_array
+ WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 WBL8 WBL9 WBL10 WBL11 WBL12 WBL13 WBL14 WBL15
+ WBLB0 WBLB1 WBLB2 WBLB3 WBLB4 WBLB5 WBLB6 WBLB7 WBLB8 WBLB9 WBLB10 WBLB11 WBLB12 WBLB13 WBLB14 WBLB15
+ RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ RWLB0 RWLB1 RWLB2 RWLB3 RWLB4 RWLB5 RWLB6 RWLB7 RWLB8 RWLB9 RWLB10 RWLB11 RWLB12 RWLB13 RWLB14 RWLB15
+ VDDA VSS
xr0 WWL0 RWL0 RWLB0 WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 WBL8 WBL9 WBL10 WBL11 WBL12 WBL13 WBL14 WBL15 WBLB0 WBLB1 WBLB2 WBLB3 WBLB4 WBLB5 WBLB6 WBLB7 WBLB8 WBLB9 WBLB10 WBLB11 WBLB12 WBLB13 WBLB14 WBLB15 RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15 VDDA VSS issra_row
xr1 WWL1 RWL1 RWLB1 WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 WBL8 WBL9 WBL10 WBL11 WBL12 WBL13 WBL14 WBL15 WBLB0 WBLB1 WBLB2 WBLB3 WBLB4 WBLB5 WBLB6 WBLB7 WBLB8 WBLB9 WBLB10 WBLB11 WBLB12 WBLB13 WBLB14 WBLB15 RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15 VDDA VSS issra_row
xr2 WWL2 RWL2 RWLB2 WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 WBL8 WBL9 WBL10 WBL11 WBL12 WBL13 WBL14 WBL15 WBLB0 WBLB1 WBLB2 WBLB3 WBLB4 WBLB5 WBLB6 WBLB7 WBLB8 WBLB9 WBLB10 WBLB11 WBLB12 WBLB13 WBLB14 WBLB15 RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15 VDDA VSS issra_row
xr3 WWL3 RWL3 RWLB3 WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 WBL8 WBL9 WBL10 WBL11 WBL12 WBL13 WBL14 WBL15 WBLB0 WBLB1 WBLB2 WBLB3 WBLB4 WBLB5 WBLB6 WBLB7 WBLB8 WBLB9 WBLB10 WBLB11 WBLB12 WBLB13 WBLB14 WBLB15 RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15 VDDA VSS issra_row
xr4 WWL4 RWL4 RWLB4 WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 WBL8 WBL9 WBL10 WBL11 WBL12 WBL13 WBL14 WBL15 WBLB0 WBLB1 WBLB2 WBLB3 WBLB4 WBLB5 WBLB6 WBLB7 WBLB8 WBLB9 WBLB10 WBLB11 WBLB12 WBLB13 WBLB14 WBLB15 RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15 VDDA VSS issra_row
xr5 WWL5 RWL5 RWLB5 WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 WBL8 WBL9 WBL10 WBL11 WBL12 WBL13 WBL14 WBL15 WBLB0 WBLB1 WBLB2 WBLB3 WBLB4 WBLB5 WBLB6 WBLB7 WBLB8 WBLB9 WBLB10 WBLB11 WBLB12 WBLB13 WBLB14 WBLB15 RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15 VDDA VSS issra_row
xr6 WWL6 RWL6 RWLB6 WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 WBL8 WBL9 WBL10 WBL11 WBL12 WBL13 WBL14 WBL15 WBLB0 WBLB1 WBLB2 WBLB3 WBLB4 WBLB5 WBLB6 WBLB7 WBLB8 WBLB9 WBLB10 WBLB11 WBLB12 WBLB13 WBLB14 WBLB15 RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15 VDDA VSS issra_row
xr7 WWL7 RWL7 RWLB7 WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 WBL8 WBL9 WBL10 WBL11 WBL12 WBL13 WBL14 WBL15 WBLB0 WBLB1 WBLB2 WBLB3 WBLB4 WBLB5 WBLB6 WBLB7 WBLB8 WBLB9 WBLB10 WBLB11 WBLB12 WBLB13 WBLB14 WBLB15 RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15 VDDA VSS issra_row
xr8 WWL8 RWL8 RWLB8 WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 WBL8 WBL9 WBL10 WBL11 WBL12 WBL13 WBL14 WBL15 WBLB0 WBLB1 WBLB2 WBLB3 WBLB4 WBLB5 WBLB6 WBLB7 WBLB8 WBLB9 WBLB10 WBLB11 WBLB12 WBLB13 WBLB14 WBLB15 RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15 VDDA VSS issra_row
xr9 WWL9 RWL9 RWLB9 WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 WBL8 WBL9 WBL10 WBL11 WBL12 WBL13 WBL14 WBL15 WBLB0 WBLB1 WBLB2 WBLB3 WBLB4 WBLB5 WBLB6 WBLB7 WBLB8 WBLB9 WBLB10 WBLB11 WBLB12 WBLB13 WBLB14 WBLB15 RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15 VDDA VSS issra_row
xr10 WWL10 RWL10 RWLB10 WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 WBL8 WBL9 WBL10 WBL11 WBL12 WBL13 WBL14 WBL15 WBLB0 WBLB1 WBLB2 WBLB3 WBLB4 WBLB5 WBLB6 WBLB7 WBLB8 WBLB9 WBLB10 WBLB11 WBLB12 WBLB13 WBLB14 WBLB15 RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15 VDDA VSS issra_row
xr11 WWL11 RWL11 RWLB11 WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 WBL8 WBL9 WBL10 WBL11 WBL12 WBL13 WBL14 WBL15 WBLB0 WBLB1 WBLB2 WBLB3 WBLB4 WBLB5 WBLB6 WBLB7 WBLB8 WBLB9 WBLB10 WBLB11 WBLB12 WBLB13 WBLB14 WBLB15 RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15 VDDA VSS issra_row
xr12 WWL12 RWL12 RWLB12 WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 WBL8 WBL9 WBL10 WBL11 WBL12 WBL13 WBL14 WBL15 WBLB0 WBLB1 WBLB2 WBLB3 WBLB4 WBLB5 WBLB6 WBLB7 WBLB8 WBLB9 WBLB10 WBLB11 WBLB12 WBLB13 WBLB14 WBLB15 RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15 VDDA VSS issra_row
xr13 WWL13 RWL13 RWLB13 WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 WBL8 WBL9 WBL10 WBL11 WBL12 WBL13 WBL14 WBL15 WBLB0 WBLB1 WBLB2 WBLB3 WBLB4 WBLB5 WBLB6 WBLB7 WBLB8 WBLB9 WBLB10 WBLB11 WBLB12 WBLB13 WBLB14 WBLB15 RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15 VDDA VSS issra_row
xr14 WWL14 RWL14 RWLB14 WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 WBL8 WBL9 WBL10 WBL11 WBL12 WBL13 WBL14 WBL15 WBLB0 WBLB1 WBLB2 WBLB3 WBLB4 WBLB5 WBLB6 WBLB7 WBLB8 WBLB9 WBLB10 WBLB11 WBLB12 WBLB13 WBLB14 WBLB15 RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15 VDDA VSS issra_row
xr15 WWL15 RWL15 RWLB15 WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 WBL8 WBL9 WBL10 WBL11 WBL12 WBL13 WBL14 WBL15 WBLB0 WBLB1 WBLB2 WBLB3 WBLB4 WBLB5 WBLB6 WBLB7 WBLB8 WBLB9 WBLB10 WBLB11 WBLB12 WBLB13 WBLB14 WBLB15 RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15 VDDA VSS issra_row
.ends issra_array
