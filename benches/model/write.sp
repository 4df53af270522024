model write path
* corner.inc sets the models, .param vdd and .temp, and cells.inc the cells. The model bench
* writes loads.inc with the lumped loads of the array's lines.
.include corner.inc
.include cells.inc
.include loads.inc
.csparam supply={vdd}

* KLU took about 28 Newton iterations a time point on this deck and Sparse about 4, so the deck
* keeps the Sparse solver
.option sparse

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

* Writes of column 15 at 10 ns and every 20 ns after, as (row, bit, byte mask):
* (15, 1, 3), (15, 1, 3), (14, 1, 3), (14, 1, 3), (15, 0, 3), (14, 0, 3), (15, 0, 3), (15, 0, 0),
* (15, 0, 0), (15, 0, 1), (15, 0, 1), (15, 0, 2), (15, 0, 2), (15, 1, 1), (14, 1, 2), (14, 1, 3)
* Row 15 starts at 1, row 14 at 0 and DA15 at 1. Writes 1 to 6 take whole words: 1 and 3
* change nothing, 2 and 5 flip a cell, 4 flips one and toggles the bus, and 6 changes only the
* address, by AA0. Writes 7 to 12 take no byte, the near byte and the far byte, each twice, so
* that the first of each pair also turns byte enables on or off and the second holds them.
* Write 13 toggles DA15 with the far byte masked, so its cell must keep its zero, write 14 flips
* the cell of row 14 through the far byte alone, and write 15 turns the near byte back on.
* Every input changes 5 ns before its edge.
vclka clka_in 0 pwl( 0 0 10n 0 10.1n {vdd} 20n {vdd} 20.1n 0 30n 0 30.1n {vdd} 40n {vdd} 40.1n 0 50n
+ 0 50.1n {vdd} 60n {vdd} 60.1n 0 70n 0 70.1n {vdd} 80n {vdd} 80.1n 0 90n 0 90.1n {vdd} 100n {vdd}
+ 100.1n 0 110n 0 110.1n {vdd} 120n {vdd} 120.1n 0 130n 0 130.1n {vdd} 140n {vdd} 140.1n 0 150n 0
+ 150.1n {vdd} 160n {vdd} 160.1n 0 170n 0 170.1n {vdd} 180n {vdd} 180.1n 0 190n 0 190.1n {vdd} 200n
+ {vdd} 200.1n 0 210n 0 210.1n {vdd} 220n {vdd} 220.1n 0 230n 0 230.1n {vdd} 240n {vdd} 240.1n 0
+ 250n 0 250.1n {vdd} 260n {vdd} 260.1n 0 270n 0 270.1n {vdd} 280n {vdd} 280.1n 0 290n 0 290.1n
+ {vdd} 300n {vdd} 300.1n 0 310n 0 310.1n {vdd} 320n {vdd} 320.1n 0)
vaa0 aa0_in 0 pwl( 0 {vdd} 45n {vdd} 45.1n 0 85n 0 85.1n {vdd} 105n {vdd} 105.1n 0 125n 0 125.1n
+ {vdd} 285n {vdd} 285.1n 0)
vaa1 aa1_in 0 {vdd}
vaa2 aa2_in 0 {vdd}
vaa3 aa3_in 0 {vdd}
vda15 da15_in 0 pwl( 0 {vdd} 85n {vdd} 85.1n 0 265n 0 265.1n {vdd})
vwea0 wea0_in 0 pwl( 0 {vdd} 145n {vdd} 145.1n 0 185n 0 185.1n {vdd} 225n {vdd} 225.1n 0 265n 0
+ 265.1n {vdd} 285n {vdd} 285.1n 0 305n 0 305.1n {vdd})
vwea1 wea1_in 0 pwl( 0 {vdd} 145n {vdd} 145.1n 0 225n 0 225.1n {vdd} 265n {vdd} 265.1n 0 285n 0
+ 285.1n {vdd})
vready ready_in 0 {vdd}
viso iso_in 0 0
vda_rest da_rest_in 0 0
xbclka clka clka_in vbench 0 sg13g2_buf_1
xbwea0 wea0 wea0_in vbench 0 sg13g2_buf_1
xbwea1 wea1 wea1_in vbench 0 sg13g2_buf_1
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
cwea0 wea0 0 3f
cwea1 wea1 0 3f
ciso iso 0 40f
cready ready 0 28f
cda15 da15 0 1f
cda_rest da_rest 0 15f
caa0 aa0 0 3f
caa1 aa1 0 3f
caa2 aa2 0 3f
caa3 aa3 0 3f

* place the write decoder, whose own WT wire is inside it
xwdec clka wea0 wea1 aa0 aa1 aa2 aa3 iso ready
+ wwl0_0 wwl1_0 wwl2_0 wwl3_0 wwl4_0 wwl5_0 wwl6_0 wwl7_0 wwl8_0 wwl9_0 wwl10_0 wwl11_0 wwl12_0 wwl13_0 wwl14_0 wwl15_0
+ wwl0_1 wwl1_1 wwl2_1 wwl3_1 wwl4_1 wwl5_1 wwl6_1 wwl7_1 wwl8_1 wwl9_1 wwl10_1 wwl11_1 wwl12_1 wwl13_1 wwl14_1 wwl15_1
+ wt decoder_vddp decoder_vdd 0 issra_write_decoder

* drivers: 15 hold their zeros and column 15 writes, each into its bitlines' lumped load
xwd0 clka wt da_rest wbl0 wblb0 drivers_vddp 0 issra_write_driver
cwbl0 wbl0 0 {c_wbl}
cwblb0 wblb0 0 {c_wblb}
xwd1 clka wt da_rest wbl1 wblb1 drivers_vddp 0 issra_write_driver
cwbl1 wbl1 0 {c_wbl}
cwblb1 wblb1 0 {c_wblb}
xwd2 clka wt da_rest wbl2 wblb2 drivers_vddp 0 issra_write_driver
cwbl2 wbl2 0 {c_wbl}
cwblb2 wblb2 0 {c_wblb}
xwd3 clka wt da_rest wbl3 wblb3 drivers_vddp 0 issra_write_driver
cwbl3 wbl3 0 {c_wbl}
cwblb3 wblb3 0 {c_wblb}
xwd4 clka wt da_rest wbl4 wblb4 drivers_vddp 0 issra_write_driver
cwbl4 wbl4 0 {c_wbl}
cwblb4 wblb4 0 {c_wblb}
xwd5 clka wt da_rest wbl5 wblb5 drivers_vddp 0 issra_write_driver
cwbl5 wbl5 0 {c_wbl}
cwblb5 wblb5 0 {c_wblb}
xwd6 clka wt da_rest wbl6 wblb6 drivers_vddp 0 issra_write_driver
cwbl6 wbl6 0 {c_wbl}
cwblb6 wblb6 0 {c_wblb}
xwd7 clka wt da_rest wbl7 wblb7 drivers_vddp 0 issra_write_driver
cwbl7 wbl7 0 {c_wbl}
cwblb7 wblb7 0 {c_wblb}
xwd8 clka wt da_rest wbl8 wblb8 drivers_vddp 0 issra_write_driver
cwbl8 wbl8 0 {c_wbl}
cwblb8 wblb8 0 {c_wblb}
xwd9 clka wt da_rest wbl9 wblb9 drivers_vddp 0 issra_write_driver
cwbl9 wbl9 0 {c_wbl}
cwblb9 wblb9 0 {c_wblb}
xwd10 clka wt da_rest wbl10 wblb10 drivers_vddp 0 issra_write_driver
cwbl10 wbl10 0 {c_wbl}
cwblb10 wblb10 0 {c_wblb}
xwd11 clka wt da_rest wbl11 wblb11 drivers_vddp 0 issra_write_driver
cwbl11 wbl11 0 {c_wbl}
cwblb11 wblb11 0 {c_wblb}
xwd12 clka wt da_rest wbl12 wblb12 drivers_vddp 0 issra_write_driver
cwbl12 wbl12 0 {c_wbl}
cwblb12 wblb12 0 {c_wblb}
xwd13 clka wt da_rest wbl13 wblb13 drivers_vddp 0 issra_write_driver
cwbl13 wbl13 0 {c_wbl}
cwblb13 wblb13 0 {c_wblb}
xwd14 clka wt da_rest wbl14 wblb14 drivers_vddp 0 issra_write_driver
cwbl14 wbl14 0 {c_wbl}
cwblb14 wblb14 0 {c_wblb}
xwd15 clka wt da15 wbl15 wblb15 drivers_vddp 0 issra_write_driver
cwbl15 wbl15 0 {c_wbl_shared}
cwblb15 wblb15 0 {c_wblb_shared}

* Word lines: each byte's line to ground and the coupling of the far line over the near one,
* less one cell on the far lines of rows 14 and 15, where real cells hang
cwwl0_0 wwl0_0 0 {c_wwl_near_ground}
cwwl0_1 wwl0_1 0 {c_wwl_far_ground}
cwwl0_pair wwl0_0 wwl0_1 {c_wwl_pair}
cwwl1_0 wwl1_0 0 {c_wwl_near_ground}
cwwl1_1 wwl1_1 0 {c_wwl_far_ground}
cwwl1_pair wwl1_0 wwl1_1 {c_wwl_pair}
cwwl2_0 wwl2_0 0 {c_wwl_near_ground}
cwwl2_1 wwl2_1 0 {c_wwl_far_ground}
cwwl2_pair wwl2_0 wwl2_1 {c_wwl_pair}
cwwl3_0 wwl3_0 0 {c_wwl_near_ground}
cwwl3_1 wwl3_1 0 {c_wwl_far_ground}
cwwl3_pair wwl3_0 wwl3_1 {c_wwl_pair}
cwwl4_0 wwl4_0 0 {c_wwl_near_ground}
cwwl4_1 wwl4_1 0 {c_wwl_far_ground}
cwwl4_pair wwl4_0 wwl4_1 {c_wwl_pair}
cwwl5_0 wwl5_0 0 {c_wwl_near_ground}
cwwl5_1 wwl5_1 0 {c_wwl_far_ground}
cwwl5_pair wwl5_0 wwl5_1 {c_wwl_pair}
cwwl6_0 wwl6_0 0 {c_wwl_near_ground}
cwwl6_1 wwl6_1 0 {c_wwl_far_ground}
cwwl6_pair wwl6_0 wwl6_1 {c_wwl_pair}
cwwl7_0 wwl7_0 0 {c_wwl_near_ground}
cwwl7_1 wwl7_1 0 {c_wwl_far_ground}
cwwl7_pair wwl7_0 wwl7_1 {c_wwl_pair}
cwwl8_0 wwl8_0 0 {c_wwl_near_ground}
cwwl8_1 wwl8_1 0 {c_wwl_far_ground}
cwwl8_pair wwl8_0 wwl8_1 {c_wwl_pair}
cwwl9_0 wwl9_0 0 {c_wwl_near_ground}
cwwl9_1 wwl9_1 0 {c_wwl_far_ground}
cwwl9_pair wwl9_0 wwl9_1 {c_wwl_pair}
cwwl10_0 wwl10_0 0 {c_wwl_near_ground}
cwwl10_1 wwl10_1 0 {c_wwl_far_ground}
cwwl10_pair wwl10_0 wwl10_1 {c_wwl_pair}
cwwl11_0 wwl11_0 0 {c_wwl_near_ground}
cwwl11_1 wwl11_1 0 {c_wwl_far_ground}
cwwl11_pair wwl11_0 wwl11_1 {c_wwl_pair}
cwwl12_0 wwl12_0 0 {c_wwl_near_ground}
cwwl12_1 wwl12_1 0 {c_wwl_far_ground}
cwwl12_pair wwl12_0 wwl12_1 {c_wwl_pair}
cwwl13_0 wwl13_0 0 {c_wwl_near_ground}
cwwl13_1 wwl13_1 0 {c_wwl_far_ground}
cwwl13_pair wwl13_0 wwl13_1 {c_wwl_pair}
cwwl14_0 wwl14_0 0 {c_wwl_near_ground}
cwwl14_1 wwl14_1 0 {c_wwl_far_shared}
cwwl14_pair wwl14_0 wwl14_1 {c_wwl_pair}
cwwl15_0 wwl15_0 0 {c_wwl_near_ground}
cwwl15_1 wwl15_1 0 {c_wwl_far_shared}
cwwl15_pair wwl15_0 wwl15_1 {c_wwl_pair}

* the two cells written on column 15, in the far byte, their read ports idle
xw15 wbl15 wblb15 wwl15_1 0 cells_vdda rbl_idle cells_vdda 0 issra_bitcell
xw14 wbl15 wblb15 wwl14_1 0 cells_vdda rbl_idle cells_vdda 0 issra_bitcell
vrbl_idle rbl_idle 0 0
.ic v(xw15.q)={vdd} v(xw15.qb)=0 v(xw14.q)=0 v(xw14.qb)={vdd}
.ic v(vddp)={vdd} v(vdda)={vdd}

.control
* start from .ic with uic and let the periphery settle for 10 ns before the first edge
tran 1n 343n uic
rusage totiter

* supply charge of each write from 7 ns before its edge
meas tran charge1 integ i(vsupply) from=23n to=43n
meas tran charge2 integ i(vsupply) from=43n to=63n
meas tran charge3 integ i(vsupply) from=63n to=83n
meas tran charge4 integ i(vsupply) from=83n to=103n
meas tran charge5 integ i(vsupply) from=103n to=123n
meas tran charge6 integ i(vsupply) from=123n to=143n
meas tran charge7 integ i(vsupply) from=143n to=163n
meas tran charge8 integ i(vsupply) from=163n to=183n
meas tran charge9 integ i(vsupply) from=183n to=203n
meas tran charge10 integ i(vsupply) from=203n to=223n
meas tran charge11 integ i(vsupply) from=223n to=243n
meas tran charge12 integ i(vsupply) from=243n to=263n
meas tran charge13 integ i(vsupply) from=263n to=283n
meas tran charge14 integ i(vsupply) from=283n to=303n
meas tran charge15 integ i(vsupply) from=303n to=323n

* Take each block's current over the last 5 ns, 30 ns after the last edge. Slow nodes still
* move for several ns after the start from .ic, so the start would read as leakage.
meas tran leak_decoder_vddp avg i(vdecoder_vddp) from=338n to=343n
meas tran leak_decoder_vdd avg i(vdecoder_vdd) from=338n to=343n
meas tran leak_drivers_vddp avg i(vdrivers_vddp) from=338n to=343n
meas tran leak_cells_vdda avg i(vcells_vdda) from=338n to=343n

* what the written row's cell holds at the end of each write
meas tran stored0 find v(xw15.q) at=22n
meas tran stored1 find v(xw15.q) at=42n
meas tran stored2 find v(xw14.q) at=62n
meas tran stored3 find v(xw14.q) at=82n
meas tran stored4 find v(xw15.q) at=102n
meas tran stored5 find v(xw14.q) at=122n
meas tran stored6 find v(xw15.q) at=142n
meas tran stored7 find v(xw15.q) at=162n
meas tran stored8 find v(xw15.q) at=182n
meas tran stored9 find v(xw15.q) at=202n
meas tran stored10 find v(xw15.q) at=222n
meas tran stored11 find v(xw15.q) at=242n
meas tran stored12 find v(xw15.q) at=262n
meas tran stored13 find v(xw15.q) at=282n
meas tran stored14 find v(xw14.q) at=302n
meas tran stored15 find v(xw14.q) at=322n
print charge1
print charge2
print charge3
print charge4
print charge5
print charge6
print charge7
print charge8
print charge9
print charge10
print charge11
print charge12
print charge13
print charge14
print charge15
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
print stored7
print stored8
print stored9
print stored10
print stored11
print stored12
print stored13
print stored14
print stored15
.endc
.end
