* ISSRA macro core

.subckt issra_core CLKA WEA AA0 AA1 AA2 AA3
+ DA0 DA1 DA2 DA3 DA4 DA5 DA6 DA7 DA8 DA9 DA10 DA11 DA12 DA13 DA14 DA15
+ CLKB REB AB0 AB1 AB2 AB3
+ QB0 QB1 QB2 QB3 QB4 QB5 QB6 QB7 QB8 QB9 QB10 QB11 QB12 QB13 QB14 QB15
+ ISO PERIPH_OFF ARRAY_OFF READY VDD VSS

* power gating
xsleep PERIPH_OFF ARRAY_OFF VDD VDDP VDDA VSS issra_sleep

* write port
xwdec CLKA WEA AA0 AA1 AA2 AA3 ISO READY
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ VDDP VDD VSS issra_write_decoder
xwd0 CLKA DA0 WBL0 WBLB0 VDDP VSS issra_write_driver
xwd1 CLKA DA1 WBL1 WBLB1 VDDP VSS issra_write_driver
xwd2 CLKA DA2 WBL2 WBLB2 VDDP VSS issra_write_driver
xwd3 CLKA DA3 WBL3 WBLB3 VDDP VSS issra_write_driver
xwd4 CLKA DA4 WBL4 WBLB4 VDDP VSS issra_write_driver
xwd5 CLKA DA5 WBL5 WBLB5 VDDP VSS issra_write_driver
xwd6 CLKA DA6 WBL6 WBLB6 VDDP VSS issra_write_driver
xwd7 CLKA DA7 WBL7 WBLB7 VDDP VSS issra_write_driver
xwd8 CLKA DA8 WBL8 WBLB8 VDDP VSS issra_write_driver
xwd9 CLKA DA9 WBL9 WBLB9 VDDP VSS issra_write_driver
xwd10 CLKA DA10 WBL10 WBLB10 VDDP VSS issra_write_driver
xwd11 CLKA DA11 WBL11 WBLB11 VDDP VSS issra_write_driver
xwd12 CLKA DA12 WBL12 WBLB12 VDDP VSS issra_write_driver
xwd13 CLKA DA13 WBL13 WBLB13 VDDP VSS issra_write_driver
xwd14 CLKA DA14 WBL14 WBLB14 VDDP VSS issra_write_driver
xwd15 CLKA DA15 WBL15 WBLB15 VDDP VSS issra_write_driver

* read port
xrdec CLKB REB AB0 AB1 AB2 AB3 ISO READY
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ RWLB0 RWLB1 RWLB2 RWLB3 RWLB4 RWLB5 RWLB6 RWLB7 RWLB8 RWLB9 RWLB10 RWLB11 RWLB12 RWLB13 RWLB14 RWLB15
+ VDDP VDD VSS issra_read_decoder
xrb0 RBL0 ISO QB0 VDDP VDD VSS issra_read_buffer
xrb1 RBL1 ISO QB1 VDDP VDD VSS issra_read_buffer
xrb2 RBL2 ISO QB2 VDDP VDD VSS issra_read_buffer
xrb3 RBL3 ISO QB3 VDDP VDD VSS issra_read_buffer
xrb4 RBL4 ISO QB4 VDDP VDD VSS issra_read_buffer
xrb5 RBL5 ISO QB5 VDDP VDD VSS issra_read_buffer
xrb6 RBL6 ISO QB6 VDDP VDD VSS issra_read_buffer
xrb7 RBL7 ISO QB7 VDDP VDD VSS issra_read_buffer
xrb8 RBL8 ISO QB8 VDDP VDD VSS issra_read_buffer
xrb9 RBL9 ISO QB9 VDDP VDD VSS issra_read_buffer
xrb10 RBL10 ISO QB10 VDDP VDD VSS issra_read_buffer
xrb11 RBL11 ISO QB11 VDDP VDD VSS issra_read_buffer
xrb12 RBL12 ISO QB12 VDDP VDD VSS issra_read_buffer
xrb13 RBL13 ISO QB13 VDDP VDD VSS issra_read_buffer
xrb14 RBL14 ISO QB14 VDDP VDD VSS issra_read_buffer
xrb15 RBL15 ISO QB15 VDDP VDD VSS issra_read_buffer

* cells
xarray
+ WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 WBL8 WBL9 WBL10 WBL11 WBL12 WBL13 WBL14 WBL15
+ WBLB0 WBLB1 WBLB2 WBLB3 WBLB4 WBLB5 WBLB6 WBLB7 WBLB8 WBLB9 WBLB10 WBLB11 WBLB12 WBLB13 WBLB14 WBLB15
+ RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ RWLB0 RWLB1 RWLB2 RWLB3 RWLB4 RWLB5 RWLB6 RWLB7 RWLB8 RWLB9 RWLB10 RWLB11 RWLB12 RWLB13 RWLB14 RWLB15
+ VDDA VSS issra_array
.ends issra_core
