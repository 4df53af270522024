* ISSRA macro core

.subckt issra_core CLKA WEA0 WEA1 AA0 AA1 AA2 AA3
+ DA0 DA1 DA2 DA3 DA4 DA5 DA6 DA7 DA8 DA9 DA10 DA11 DA12 DA13 DA14 DA15
+ CLKB REB AB0 AB1 AB2 AB3
+ QB0 QB1 QB2 QB3 QB4 QB5 QB6 QB7 QB8 QB9 QB10 QB11 QB12 QB13 QB14 QB15
+ ISO PERIPH_OFF ARRAY_OFF READY VDD VSS

* power gating
xsleep PERIPH_OFF ARRAY_OFF VDD VDDP VDDA VSS issra_sleep

* write port
xwdec CLKA WEA0 WEA1 AA0 AA1 AA2 AA3 ISO READY
+ WWL0_0 WWL1_0 WWL2_0 WWL3_0 WWL4_0 WWL5_0 WWL6_0 WWL7_0 WWL8_0 WWL9_0 WWL10_0 WWL11_0 WWL12_0 WWL13_0 WWL14_0 WWL15_0
+ WWL0_1 WWL1_1 WWL2_1 WWL3_1 WWL4_1 WWL5_1 WWL6_1 WWL7_1 WWL8_1 WWL9_1 WWL10_1 WWL11_1 WWL12_1 WWL13_1 WWL14_1 WWL15_1
+ WT VDDP VDD VSS issra_write_decoder
xwd0 CLKA WT DA0 WBL0 WBLB0 VDDP VSS issra_write_driver
xwd1 CLKA WT DA1 WBL1 WBLB1 VDDP VSS issra_write_driver
xwd2 CLKA WT DA2 WBL2 WBLB2 VDDP VSS issra_write_driver
xwd3 CLKA WT DA3 WBL3 WBLB3 VDDP VSS issra_write_driver
xwd4 CLKA WT DA4 WBL4 WBLB4 VDDP VSS issra_write_driver
xwd5 CLKA WT DA5 WBL5 WBLB5 VDDP VSS issra_write_driver
xwd6 CLKA WT DA6 WBL6 WBLB6 VDDP VSS issra_write_driver
xwd7 CLKA WT DA7 WBL7 WBLB7 VDDP VSS issra_write_driver
xwd8 CLKA WT DA8 WBL8 WBLB8 VDDP VSS issra_write_driver
xwd9 CLKA WT DA9 WBL9 WBLB9 VDDP VSS issra_write_driver
xwd10 CLKA WT DA10 WBL10 WBLB10 VDDP VSS issra_write_driver
xwd11 CLKA WT DA11 WBL11 WBLB11 VDDP VSS issra_write_driver
xwd12 CLKA WT DA12 WBL12 WBLB12 VDDP VSS issra_write_driver
xwd13 CLKA WT DA13 WBL13 WBLB13 VDDP VSS issra_write_driver
xwd14 CLKA WT DA14 WBL14 WBLB14 VDDP VSS issra_write_driver
xwd15 CLKA WT DA15 WBL15 WBLB15 VDDP VSS issra_write_driver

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
+ WWL0_0 WWL1_0 WWL2_0 WWL3_0 WWL4_0 WWL5_0 WWL6_0 WWL7_0 WWL8_0 WWL9_0 WWL10_0 WWL11_0 WWL12_0 WWL13_0 WWL14_0 WWL15_0
+ WWL0_1 WWL1_1 WWL2_1 WWL3_1 WWL4_1 WWL5_1 WWL6_1 WWL7_1 WWL8_1 WWL9_1 WWL10_1 WWL11_1 WWL12_1 WWL13_1 WWL14_1 WWL15_1
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ RWLB0 RWLB1 RWLB2 RWLB3 RWLB4 RWLB5 RWLB6 RWLB7 RWLB8 RWLB9 RWLB10 RWLB11 RWLB12 RWLB13 RWLB14 RWLB15
+ VDDA VSS issra_array
* estimated periphery wires until drawn, 0.2 fF/um on Metal2 and Metal3 with their neighbours
* (the drawn array's word lines extract at 0.21 fF/um); the array is 77 um wide and 61 um tall
cclka CLKA VSS 28f $ 140 um: along the 16 write drivers, then up the write decoder
cclkb CLKB VSS 14f $ 70 um: up the read decoder
cwea0 WEA0 VSS 3f $ 15 um: pin to its write enable latch
cwea1 WEA1 VSS 3f $ 15 um
caa0 AA0 VSS 3f $ 15 um: pin to the address latch
caa1 AA1 VSS 3f $ 15 um
caa2 AA2 VSS 3f $ 15 um
caa3 AA3 VSS 3f $ 15 um
creb REB VSS 3f $ 15 um: pin to the read enable latch
cab0 AB0 VSS 3f $ 15 um: pin to the address latch
cab1 AB1 VSS 3f $ 15 um
cab2 AB2 VSS 3f $ 15 um
cab3 AB3 VSS 3f $ 15 um
cda0 DA0 VSS 1f $ 5 um: pin to its write driver
cda1 DA1 VSS 1f $ 5 um
cda2 DA2 VSS 1f $ 5 um
cda3 DA3 VSS 1f $ 5 um
cda4 DA4 VSS 1f $ 5 um
cda5 DA5 VSS 1f $ 5 um
cda6 DA6 VSS 1f $ 5 um
cda7 DA7 VSS 1f $ 5 um
cda8 DA8 VSS 1f $ 5 um
cda9 DA9 VSS 1f $ 5 um
cda10 DA10 VSS 1f $ 5 um
cda11 DA11 VSS 1f $ 5 um
cda12 DA12 VSS 1f $ 5 um
cda13 DA13 VSS 1f $ 5 um
cda14 DA14 VSS 1f $ 5 um
cda15 DA15 VSS 1f $ 5 um
ciso ISO VSS 40f $ 200 um: up both decoders and along the 16 read buffers
cready READY VSS 28f $ 140 um: up both decoders and to the pin
cperiph_off PERIPH_OFF VSS 6f $ 30 um: sequencer to the sleep block
carray_off ARRAY_OFF VSS 6f $ 30 um
cqb0 QB0 VSS 2f $ 10 um: read buffer to the pin
cqb1 QB1 VSS 2f $ 10 um
cqb2 QB2 VSS 2f $ 10 um
cqb3 QB3 VSS 2f $ 10 um
cqb4 QB4 VSS 2f $ 10 um
cqb5 QB5 VSS 2f $ 10 um
cqb6 QB6 VSS 2f $ 10 um
cqb7 QB7 VSS 2f $ 10 um
cqb8 QB8 VSS 2f $ 10 um
cqb9 QB9 VSS 2f $ 10 um
cqb10 QB10 VSS 2f $ 10 um
cqb11 QB11 VSS 2f $ 10 um
cqb12 QB12 VSS 2f $ 10 um
cqb13 QB13 VSS 2f $ 10 um
cqb14 QB14 VSS 2f $ 10 um
cqb15 QB15 VSS 2f $ 10 um
.ends issra_core
