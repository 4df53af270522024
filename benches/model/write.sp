model write path
* corner.inc sets the models, .param vdd and .temp, and cells.inc the cells. The model bench
* writes loads.inc with the lumped loads of the array's lines.
.include corner.inc
.include cells.inc
.include loads.inc
.csparam supply={vdd}

* supply, bench supply, the sleep block awake, and a 0 V ammeter from each rail into each block
vsupply vdd 0 {vdd}
vbench vbench 0 {vdd}
voff off_drive 0 0
xboff off off_drive vbench 0 sg13g2_buf_1
xsleep off off vdd vddp vdda 0 issra_sleep
vdecoder_vddp vddp decoder_vddp 0
vdecoder_vdd vdd decoder_vdd 0
vdrivers_vddp vddp drivers_vddp 0
vcells_vdda vdda cells_vdda 0

* Writes of column 15 at 10 ns and every 20 ns after, as (row, bit): (15, 1), (15, 1), (14, 1), (14, 1), (15, 0), (14, 0), (15, 0)
* Row 15 starts at 1, row 14 at 0 and DA15 at 1. Writes 1 and 3 change nothing, 2 and 5 flip
* a cell, 4 flips one and toggles the bus, and 6 changes only the address, by AA0.
vclka clka_in 0 pwl( 0 0 10n 0 10.1n {vdd} 20n {vdd} 20.1n 0 30n 0 30.1n {vdd} 40n {vdd} 40.1n 0 50n
+ 0 50.1n {vdd} 60n {vdd} 60.1n 0 70n 0 70.1n {vdd} 80n {vdd} 80.1n 0 90n 0 90.1n {vdd} 100n {vdd}
+ 100.1n 0 110n 0 110.1n {vdd} 120n {vdd} 120.1n 0 130n 0 130.1n {vdd} 140n {vdd} 140.1n 0)
vaa0 aa0_in 0 pwl( 0 {vdd} 45n {vdd} 45.1n 0 85n 0 85.1n {vdd} 105n {vdd} 105.1n 0 125n 0 125.1n
+ {vdd})
vaa1 aa1_in 0 {vdd}
vaa2 aa2_in 0 {vdd}
vaa3 aa3_in 0 {vdd}
vda15 da15_in 0 pwl( 0 {vdd} 85n {vdd} 85.1n 0)
vwea wea_in 0 {vdd}
vready ready_in 0 {vdd}
viso iso_in 0 0
vda_rest da_rest_in 0 0
xbclka clka clka_in vbench 0 sg13g2_buf_1
xbwea wea wea_in vbench 0 sg13g2_buf_1
xbaa0 aa0 aa0_in vbench 0 sg13g2_buf_1
xbaa1 aa1 aa1_in vbench 0 sg13g2_buf_1
xbaa2 aa2 aa2_in vbench 0 sg13g2_buf_1
xbaa3 aa3 aa3_in vbench 0 sg13g2_buf_1
xbda15 da15 da15_in vbench 0 sg13g2_buf_1
xbda_rest da_rest da_rest_in vbench 0 sg13g2_buf_1
xbready ready ready_in vbench 0 sg13g2_buf_1
xbiso iso iso_in vbench 0 sg13g2_buf_1

* core wires on the inputs
cclka clka 0 28f
cwea wea 0 3f
ciso iso 0 40f
cready ready 0 28f
cda15 da15 0 1f
cda_rest da_rest 0 15f
caa0 aa0 0 3f
caa1 aa1 0 3f
caa2 aa2 0 3f
caa3 aa3 0 3f

* place the write decoder
xwdec clka wea aa0 aa1 aa2 aa3 iso ready
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ decoder_vddp decoder_vdd 0 issra_write_decoder

* drivers: 15 hold their zeros and column 15 writes, each into its bitlines' lumped load
xwd0 clka da_rest wbl0 wblb0 drivers_vddp 0 issra_write_driver
cwbl0 wbl0 0 {c_wbl}
cwblb0 wblb0 0 {c_wblb}
xwd1 clka da_rest wbl1 wblb1 drivers_vddp 0 issra_write_driver
cwbl1 wbl1 0 {c_wbl}
cwblb1 wblb1 0 {c_wblb}
xwd2 clka da_rest wbl2 wblb2 drivers_vddp 0 issra_write_driver
cwbl2 wbl2 0 {c_wbl}
cwblb2 wblb2 0 {c_wblb}
xwd3 clka da_rest wbl3 wblb3 drivers_vddp 0 issra_write_driver
cwbl3 wbl3 0 {c_wbl}
cwblb3 wblb3 0 {c_wblb}
xwd4 clka da_rest wbl4 wblb4 drivers_vddp 0 issra_write_driver
cwbl4 wbl4 0 {c_wbl}
cwblb4 wblb4 0 {c_wblb}
xwd5 clka da_rest wbl5 wblb5 drivers_vddp 0 issra_write_driver
cwbl5 wbl5 0 {c_wbl}
cwblb5 wblb5 0 {c_wblb}
xwd6 clka da_rest wbl6 wblb6 drivers_vddp 0 issra_write_driver
cwbl6 wbl6 0 {c_wbl}
cwblb6 wblb6 0 {c_wblb}
xwd7 clka da_rest wbl7 wblb7 drivers_vddp 0 issra_write_driver
cwbl7 wbl7 0 {c_wbl}
cwblb7 wblb7 0 {c_wblb}
xwd8 clka da_rest wbl8 wblb8 drivers_vddp 0 issra_write_driver
cwbl8 wbl8 0 {c_wbl}
cwblb8 wblb8 0 {c_wblb}
xwd9 clka da_rest wbl9 wblb9 drivers_vddp 0 issra_write_driver
cwbl9 wbl9 0 {c_wbl}
cwblb9 wblb9 0 {c_wblb}
xwd10 clka da_rest wbl10 wblb10 drivers_vddp 0 issra_write_driver
cwbl10 wbl10 0 {c_wbl}
cwblb10 wblb10 0 {c_wblb}
xwd11 clka da_rest wbl11 wblb11 drivers_vddp 0 issra_write_driver
cwbl11 wbl11 0 {c_wbl}
cwblb11 wblb11 0 {c_wblb}
xwd12 clka da_rest wbl12 wblb12 drivers_vddp 0 issra_write_driver
cwbl12 wbl12 0 {c_wbl}
cwblb12 wblb12 0 {c_wblb}
xwd13 clka da_rest wbl13 wblb13 drivers_vddp 0 issra_write_driver
cwbl13 wbl13 0 {c_wbl}
cwblb13 wblb13 0 {c_wblb}
xwd14 clka da_rest wbl14 wblb14 drivers_vddp 0 issra_write_driver
cwbl14 wbl14 0 {c_wbl}
cwblb14 wblb14 0 {c_wblb}
xwd15 clka da15 wbl15 wblb15 drivers_vddp 0 issra_write_driver
cwbl15 wbl15 0 {c_wbl_shared}
cwblb15 wblb15 0 {c_wblb_shared}

* word lines: the array's load, less one cell where a real cell hangs on the line
cwwl0 wwl0 0 {c_wwl}
cwwl1 wwl1 0 {c_wwl}
cwwl2 wwl2 0 {c_wwl}
cwwl3 wwl3 0 {c_wwl}
cwwl4 wwl4 0 {c_wwl}
cwwl5 wwl5 0 {c_wwl}
cwwl6 wwl6 0 {c_wwl}
cwwl7 wwl7 0 {c_wwl}
cwwl8 wwl8 0 {c_wwl}
cwwl9 wwl9 0 {c_wwl}
cwwl10 wwl10 0 {c_wwl}
cwwl11 wwl11 0 {c_wwl}
cwwl12 wwl12 0 {c_wwl}
cwwl13 wwl13 0 {c_wwl}
cwwl14 wwl14 0 {c_wwl_shared}
cwwl15 wwl15 0 {c_wwl_shared}

* the two cells written on column 15, their read ports idle
xw15 wbl15 wblb15 wwl15 0 cells_vdda rbl_idle cells_vdda 0 issra_bitcell
xw14 wbl15 wblb15 wwl14 0 cells_vdda rbl_idle cells_vdda 0 issra_bitcell
vrbl_idle rbl_idle 0 0
.ic v(xw15.q)={vdd} v(xw15.qb)=0 v(xw14.q)=0 v(xw14.qb)={vdd}
.ic v(vddp)={vdd} v(vdda)={vdd}

.control
* start from .ic with uic and let the periphery settle for 10 ns before the first edge
tran 1n 163n uic
rusage totiter

* supply charge of each write from 7 ns before its edge
meas tran charge1 integ i(vsupply) from=23n to=43n
meas tran charge2 integ i(vsupply) from=43n to=63n
meas tran charge3 integ i(vsupply) from=63n to=83n
meas tran charge4 integ i(vsupply) from=83n to=103n
meas tran charge5 integ i(vsupply) from=103n to=123n
meas tran charge6 integ i(vsupply) from=123n to=143n

* Take each block's current over the last 5 ns, 20 ns after the last edge. Slow nodes still
* move for several ns after the start from .ic, so the start would read as leakage.
meas tran leak_decoder_vddp avg i(vdecoder_vddp) from=158n to=163n
meas tran leak_decoder_vdd avg i(vdecoder_vdd) from=158n to=163n
meas tran leak_drivers_vddp avg i(vdrivers_vddp) from=158n to=163n
meas tran leak_cells_vdda avg i(vcells_vdda) from=158n to=163n

* what each cell holds at the end of each write
meas tran stored0 find v(xw15.q) at=22n
meas tran stored1 find v(xw15.q) at=42n
meas tran stored2 find v(xw14.q) at=62n
meas tran stored3 find v(xw14.q) at=82n
meas tran stored4 find v(xw15.q) at=102n
meas tran stored5 find v(xw14.q) at=122n
meas tran stored6 find v(xw15.q) at=142n
print charge1
print charge2
print charge3
print charge4
print charge5
print charge6
print leak_decoder_vddp
print leak_decoder_vdd
print leak_drivers_vddp
print leak_cells_vdda
print stored0
print stored1
print stored2
print stored3
print stored4
print stored5
print stored6
.endc
.end
