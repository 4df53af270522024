write path with a 16 x 16 array
.include corner.inc
.include sg13g2_stdcell.spice
.include ../../build/xschem/issra_bitcell.spice
.include ../../build/xschem/issra_write_decoder.spice
.include ../../build/xschem/issra_write_driver.spice
.include array.inc
.csparam vdd={vdd}
.options method=gear reltol=1e-4

* supplies, VDDP and VDDA tied to VDD through ammeters
vdd vdd 0 {vdd}
vddp vdd vddp 0
vdda vdd vdda 0
vbench vbench 0 {vdd}

* inputs, each through a kit buffer on the bench supply
* CLKA is parked high while ISO falls at 20 ns, as a wake-up leaves it, then rises at 75 ns and every
* 50 ns after. Every other input changes 0.5 ns after a rising edge, so each cycle's word is on the
* pins through the high phase and the falling edge before its own. The eight cycles write, by
* (row, WEA1 WEA0, data): (5, 11, A5C3), (3, 11, FFFF) with READY low, (6, 11, 0000) with ISO high,
* (10, 01, 3C5A), (15, 10, 0FF0), (0, 11, 9669), (5, 11, 5A3C) and (12, 00, FFFF).
vclka clka_in 0 pwl(0 {vdd} 50n {vdd} 50.1n 0 75n 0 75.1n {vdd} 100n {vdd} 100.1n 0 125n 0 125.1n {vdd} 150n {vdd} 150.1n 0 175n 0 175.1n {vdd} 200n {vdd} 200.1n 0 225n 0 225.1n {vdd} 250n {vdd} 250.1n 0 275n 0 275.1n {vdd} 300n {vdd} 300.1n 0 325n 0 325.1n {vdd} 350n {vdd} 350.1n 0 375n 0 375.1n {vdd} 400n {vdd} 400.1n 0 425n 0 425.1n {vdd} 450n {vdd} 450.1n 0)
xbclka clka clka_in vbench 0 sg13g2_buf_1
vwea0 wea0_in 0 pwl(0 {vdd} 225.5n {vdd} 225.6n 0 275.5n 0 275.6n {vdd} 375.5n {vdd} 375.6n 0)
xbwea0 wea0 wea0_in vbench 0 sg13g2_buf_1
vwea1 wea1_in 0 pwl(0 {vdd} 175.5n {vdd} 175.6n 0 225.5n 0 225.6n {vdd} 375.5n {vdd} 375.6n 0)
xbwea1 wea1 wea1_in vbench 0 sg13g2_buf_1
vready ready_in 0 pwl(0 {vdd} 75.5n {vdd} 75.6n 0 125.5n 0 125.6n {vdd})
xbready ready ready_in vbench 0 sg13g2_buf_1
viso iso_in 0 pwl(0 {vdd} 20n {vdd} 20.1n 0 125.5n 0 125.6n {vdd} 175.5n {vdd} 175.6n 0)
xbiso iso iso_in vbench 0 sg13g2_buf_1
vaa0 aa0_in 0 pwl(0 {vdd} 125.5n {vdd} 125.6n 0 225.5n 0 225.6n {vdd} 275.5n {vdd} 275.6n 0 325.5n 0 325.6n {vdd} 375.5n {vdd} 375.6n 0)
xbaa0 aa0 aa0_in vbench 0 sg13g2_buf_1
vaa1 aa1_in 0 pwl(0 0 75.5n 0 75.6n {vdd} 275.5n {vdd} 275.6n 0)
xbaa1 aa1 aa1_in vbench 0 sg13g2_buf_1
vaa2 aa2_in 0 pwl(0 {vdd} 75.5n {vdd} 75.6n 0 125.5n 0 125.6n {vdd} 175.5n {vdd} 175.6n 0 225.5n 0 225.6n {vdd} 275.5n {vdd} 275.6n 0 325.5n 0 325.6n {vdd})
xbaa2 aa2 aa2_in vbench 0 sg13g2_buf_1
vaa3 aa3_in 0 pwl(0 0 175.5n 0 175.6n {vdd} 275.5n {vdd} 275.6n 0 375.5n 0 375.6n {vdd})
xbaa3 aa3 aa3_in vbench 0 sg13g2_buf_1
vda0 da0_in 0 pwl(0 {vdd} 125.5n {vdd} 125.6n 0 275.5n 0 275.6n {vdd} 325.5n {vdd} 325.6n 0 375.5n 0 375.6n {vdd})
xbda0 da0 da0_in vbench 0 sg13g2_buf_1
vda1 da1_in 0 pwl(0 {vdd} 125.5n {vdd} 125.6n 0 175.5n 0 175.6n {vdd} 225.5n {vdd} 225.6n 0 375.5n 0 375.6n {vdd})
xbda1 da1 da1_in vbench 0 sg13g2_buf_1
vda2 da2_in 0 pwl(0 0 75.5n 0 75.6n {vdd} 125.5n {vdd} 125.6n 0 325.5n 0 325.6n {vdd})
xbda2 da2 da2_in vbench 0 sg13g2_buf_1
vda3 da3_in 0 pwl(0 0 75.5n 0 75.6n {vdd} 125.5n {vdd} 125.6n 0 175.5n 0 175.6n {vdd} 225.5n {vdd} 225.6n 0 275.5n 0 275.6n {vdd})
xbda3 da3 da3_in vbench 0 sg13g2_buf_1
vda4 da4_in 0 pwl(0 0 75.5n 0 75.6n {vdd} 125.5n {vdd} 125.6n 0 175.5n 0 175.6n {vdd} 275.5n {vdd} 275.6n 0 325.5n 0 325.6n {vdd})
xbda4 da4 da4_in vbench 0 sg13g2_buf_1
vda5 da5_in 0 pwl(0 0 75.5n 0 75.6n {vdd} 125.5n {vdd} 125.6n 0 225.5n 0 225.6n {vdd})
xbda5 da5 da5_in vbench 0 sg13g2_buf_1
vda6 da6_in 0 pwl(0 {vdd} 125.5n {vdd} 125.6n 0 175.5n 0 175.6n {vdd} 325.5n {vdd} 325.6n 0 375.5n 0 375.6n {vdd})
xbda6 da6 da6_in vbench 0 sg13g2_buf_1
vda7 da7_in 0 pwl(0 {vdd} 125.5n {vdd} 125.6n 0 225.5n 0 225.6n {vdd} 275.5n {vdd} 275.6n 0 375.5n 0 375.6n {vdd})
xbda7 da7 da7_in vbench 0 sg13g2_buf_1
vda8 da8_in 0 pwl(0 {vdd} 125.5n {vdd} 125.6n 0 225.5n 0 225.6n {vdd} 275.5n {vdd} 275.6n 0 375.5n 0 375.6n {vdd})
xbda8 da8 da8_in vbench 0 sg13g2_buf_1
vda9 da9_in 0 pwl(0 0 75.5n 0 75.6n {vdd} 125.5n {vdd} 125.6n 0 225.5n 0 225.6n {vdd})
xbda9 da9 da9_in vbench 0 sg13g2_buf_1
vda10 da10_in 0 pwl(0 {vdd} 125.5n {vdd} 125.6n 0 175.5n 0 175.6n {vdd} 325.5n {vdd} 325.6n 0 375.5n 0 375.6n {vdd})
xbda10 da10 da10_in vbench 0 sg13g2_buf_1
vda11 da11_in 0 pwl(0 0 75.5n 0 75.6n {vdd} 125.5n {vdd} 125.6n 0 175.5n 0 175.6n {vdd} 275.5n {vdd} 275.6n 0 325.5n 0 325.6n {vdd})
xbda11 da11 da11_in vbench 0 sg13g2_buf_1
vda12 da12_in 0 pwl(0 0 75.5n 0 75.6n {vdd} 125.5n {vdd} 125.6n 0 175.5n 0 175.6n {vdd} 225.5n {vdd} 225.6n 0 275.5n 0 275.6n {vdd})
xbda12 da12 da12_in vbench 0 sg13g2_buf_1
vda13 da13_in 0 pwl(0 {vdd} 125.5n {vdd} 125.6n 0 175.5n 0 175.6n {vdd} 225.5n {vdd} 225.6n 0 375.5n 0 375.6n {vdd})
xbda13 da13 da13_in vbench 0 sg13g2_buf_1
vda14 da14_in 0 pwl(0 0 75.5n 0 75.6n {vdd} 125.5n {vdd} 125.6n 0 325.5n 0 325.6n {vdd})
xbda14 da14 da14_in vbench 0 sg13g2_buf_1
vda15 da15_in 0 pwl(0 {vdd} 125.5n {vdd} 125.6n 0 275.5n 0 275.6n {vdd} 325.5n {vdd} 325.6n 0 375.5n 0 375.6n {vdd})
xbda15 da15 da15_in vbench 0 sg13g2_buf_1

* write decoder
xdec clka wea0 wea1 aa0 aa1 aa2 aa3 iso ready
+ wwl0_0 wwl1_0 wwl2_0 wwl3_0 wwl4_0 wwl5_0 wwl6_0 wwl7_0 wwl8_0 wwl9_0 wwl10_0 wwl11_0 wwl12_0 wwl13_0 wwl14_0 wwl15_0
+ wwl0_1 wwl1_1 wwl2_1 wwl3_1 wwl4_1 wwl5_1 wwl6_1 wwl7_1 wwl8_1 wwl9_1 wwl10_1 wwl11_1 wwl12_1 wwl13_1 wwl14_1 wwl15_1
+ wt vddp vdd 0 issra_write_decoder

* write drivers
xdrv0 clka wt da0 wbl0 wblb0 vddp 0 issra_write_driver
xdrv1 clka wt da1 wbl1 wblb1 vddp 0 issra_write_driver
xdrv2 clka wt da2 wbl2 wblb2 vddp 0 issra_write_driver
xdrv3 clka wt da3 wbl3 wblb3 vddp 0 issra_write_driver
xdrv4 clka wt da4 wbl4 wblb4 vddp 0 issra_write_driver
xdrv5 clka wt da5 wbl5 wblb5 vddp 0 issra_write_driver
xdrv6 clka wt da6 wbl6 wblb6 vddp 0 issra_write_driver
xdrv7 clka wt da7 wbl7 wblb7 vddp 0 issra_write_driver
xdrv8 clka wt da8 wbl8 wblb8 vddp 0 issra_write_driver
xdrv9 clka wt da9 wbl9 wblb9 vddp 0 issra_write_driver
xdrv10 clka wt da10 wbl10 wblb10 vddp 0 issra_write_driver
xdrv11 clka wt da11 wbl11 wblb11 vddp 0 issra_write_driver
xdrv12 clka wt da12 wbl12 wblb12 vddp 0 issra_write_driver
xdrv13 clka wt da13 wbl13 wblb13 vddp 0 issra_write_driver
xdrv14 clka wt da14 wbl14 wblb14 vddp 0 issra_write_driver
xdrv15 clka wt da15 wbl15 wblb15 vddp 0 issra_write_driver

* array, read port idle
vrwl rwl 0 0
vrwlb rwlb 0 {vdd}
xarr wbl0 wbl1 wbl2 wbl3 wbl4 wbl5 wbl6 wbl7 wbl8 wbl9 wbl10 wbl11 wbl12 wbl13 wbl14 wbl15 wblb0 wblb1 wblb2 wblb3 wblb4 wblb5 wblb6 wblb7 wblb8 wblb9 wblb10 wblb11 wblb12 wblb13 wblb14 wblb15 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 wwl0_0 wwl1_0 wwl2_0 wwl3_0 wwl4_0 wwl5_0 wwl6_0 wwl7_0 wwl8_0 wwl9_0 wwl10_0 wwl11_0 wwl12_0 wwl13_0 wwl14_0 wwl15_0 wwl0_1 wwl1_1 wwl2_1 wwl3_1 wwl4_1 wwl5_1 wwl6_1 wwl7_1 wwl8_1 wwl9_1 wwl10_1 wwl11_1 wwl12_1 wwl13_1 wwl14_1 wwl15_1 rwl rwl rwl rwl rwl rwl rwl rwl rwl rwl rwl rwl rwl rwl rwl rwl rwlb rwlb rwlb rwlb rwlb rwlb rwlb rwlb rwlb rwlb rwlb rwlb rwlb rwlb rwlb rwlb vdda 0 issra_array

* start the array on a checkerboard and both write enable latches at 1
.ic v(xarr.xr0_xc0_q)=0 v(xarr.xr0_xc1_q)={vdd} v(xarr.xr0_xc2_q)=0 v(xarr.xr0_xc3_q)={vdd} v(xarr.xr0_xc4_q)=0 v(xarr.xr0_xc5_q)={vdd} v(xarr.xr0_xc6_q)=0 v(xarr.xr0_xc7_q)={vdd}
.ic v(xarr.xr0_xc8_q)=0 v(xarr.xr0_xc9_q)={vdd} v(xarr.xr0_xc10_q)=0 v(xarr.xr0_xc11_q)={vdd} v(xarr.xr0_xc12_q)=0 v(xarr.xr0_xc13_q)={vdd} v(xarr.xr0_xc14_q)=0 v(xarr.xr0_xc15_q)={vdd}
.ic v(xarr.xr1_xc0_q)={vdd} v(xarr.xr1_xc1_q)=0 v(xarr.xr1_xc2_q)={vdd} v(xarr.xr1_xc3_q)=0 v(xarr.xr1_xc4_q)={vdd} v(xarr.xr1_xc5_q)=0 v(xarr.xr1_xc6_q)={vdd} v(xarr.xr1_xc7_q)=0
.ic v(xarr.xr1_xc8_q)={vdd} v(xarr.xr1_xc9_q)=0 v(xarr.xr1_xc10_q)={vdd} v(xarr.xr1_xc11_q)=0 v(xarr.xr1_xc12_q)={vdd} v(xarr.xr1_xc13_q)=0 v(xarr.xr1_xc14_q)={vdd} v(xarr.xr1_xc15_q)=0
.ic v(xarr.xr2_xc0_q)=0 v(xarr.xr2_xc1_q)={vdd} v(xarr.xr2_xc2_q)=0 v(xarr.xr2_xc3_q)={vdd} v(xarr.xr2_xc4_q)=0 v(xarr.xr2_xc5_q)={vdd} v(xarr.xr2_xc6_q)=0 v(xarr.xr2_xc7_q)={vdd}
.ic v(xarr.xr2_xc8_q)=0 v(xarr.xr2_xc9_q)={vdd} v(xarr.xr2_xc10_q)=0 v(xarr.xr2_xc11_q)={vdd} v(xarr.xr2_xc12_q)=0 v(xarr.xr2_xc13_q)={vdd} v(xarr.xr2_xc14_q)=0 v(xarr.xr2_xc15_q)={vdd}
.ic v(xarr.xr3_xc0_q)={vdd} v(xarr.xr3_xc1_q)=0 v(xarr.xr3_xc2_q)={vdd} v(xarr.xr3_xc3_q)=0 v(xarr.xr3_xc4_q)={vdd} v(xarr.xr3_xc5_q)=0 v(xarr.xr3_xc6_q)={vdd} v(xarr.xr3_xc7_q)=0
.ic v(xarr.xr3_xc8_q)={vdd} v(xarr.xr3_xc9_q)=0 v(xarr.xr3_xc10_q)={vdd} v(xarr.xr3_xc11_q)=0 v(xarr.xr3_xc12_q)={vdd} v(xarr.xr3_xc13_q)=0 v(xarr.xr3_xc14_q)={vdd} v(xarr.xr3_xc15_q)=0
.ic v(xarr.xr4_xc0_q)=0 v(xarr.xr4_xc1_q)={vdd} v(xarr.xr4_xc2_q)=0 v(xarr.xr4_xc3_q)={vdd} v(xarr.xr4_xc4_q)=0 v(xarr.xr4_xc5_q)={vdd} v(xarr.xr4_xc6_q)=0 v(xarr.xr4_xc7_q)={vdd}
.ic v(xarr.xr4_xc8_q)=0 v(xarr.xr4_xc9_q)={vdd} v(xarr.xr4_xc10_q)=0 v(xarr.xr4_xc11_q)={vdd} v(xarr.xr4_xc12_q)=0 v(xarr.xr4_xc13_q)={vdd} v(xarr.xr4_xc14_q)=0 v(xarr.xr4_xc15_q)={vdd}
.ic v(xarr.xr5_xc0_q)={vdd} v(xarr.xr5_xc1_q)=0 v(xarr.xr5_xc2_q)={vdd} v(xarr.xr5_xc3_q)=0 v(xarr.xr5_xc4_q)={vdd} v(xarr.xr5_xc5_q)=0 v(xarr.xr5_xc6_q)={vdd} v(xarr.xr5_xc7_q)=0
.ic v(xarr.xr5_xc8_q)={vdd} v(xarr.xr5_xc9_q)=0 v(xarr.xr5_xc10_q)={vdd} v(xarr.xr5_xc11_q)=0 v(xarr.xr5_xc12_q)={vdd} v(xarr.xr5_xc13_q)=0 v(xarr.xr5_xc14_q)={vdd} v(xarr.xr5_xc15_q)=0
.ic v(xarr.xr6_xc0_q)=0 v(xarr.xr6_xc1_q)={vdd} v(xarr.xr6_xc2_q)=0 v(xarr.xr6_xc3_q)={vdd} v(xarr.xr6_xc4_q)=0 v(xarr.xr6_xc5_q)={vdd} v(xarr.xr6_xc6_q)=0 v(xarr.xr6_xc7_q)={vdd}
.ic v(xarr.xr6_xc8_q)=0 v(xarr.xr6_xc9_q)={vdd} v(xarr.xr6_xc10_q)=0 v(xarr.xr6_xc11_q)={vdd} v(xarr.xr6_xc12_q)=0 v(xarr.xr6_xc13_q)={vdd} v(xarr.xr6_xc14_q)=0 v(xarr.xr6_xc15_q)={vdd}
.ic v(xarr.xr7_xc0_q)={vdd} v(xarr.xr7_xc1_q)=0 v(xarr.xr7_xc2_q)={vdd} v(xarr.xr7_xc3_q)=0 v(xarr.xr7_xc4_q)={vdd} v(xarr.xr7_xc5_q)=0 v(xarr.xr7_xc6_q)={vdd} v(xarr.xr7_xc7_q)=0
.ic v(xarr.xr7_xc8_q)={vdd} v(xarr.xr7_xc9_q)=0 v(xarr.xr7_xc10_q)={vdd} v(xarr.xr7_xc11_q)=0 v(xarr.xr7_xc12_q)={vdd} v(xarr.xr7_xc13_q)=0 v(xarr.xr7_xc14_q)={vdd} v(xarr.xr7_xc15_q)=0
.ic v(xarr.xr8_xc0_q)=0 v(xarr.xr8_xc1_q)={vdd} v(xarr.xr8_xc2_q)=0 v(xarr.xr8_xc3_q)={vdd} v(xarr.xr8_xc4_q)=0 v(xarr.xr8_xc5_q)={vdd} v(xarr.xr8_xc6_q)=0 v(xarr.xr8_xc7_q)={vdd}
.ic v(xarr.xr8_xc8_q)=0 v(xarr.xr8_xc9_q)={vdd} v(xarr.xr8_xc10_q)=0 v(xarr.xr8_xc11_q)={vdd} v(xarr.xr8_xc12_q)=0 v(xarr.xr8_xc13_q)={vdd} v(xarr.xr8_xc14_q)=0 v(xarr.xr8_xc15_q)={vdd}
.ic v(xarr.xr9_xc0_q)={vdd} v(xarr.xr9_xc1_q)=0 v(xarr.xr9_xc2_q)={vdd} v(xarr.xr9_xc3_q)=0 v(xarr.xr9_xc4_q)={vdd} v(xarr.xr9_xc5_q)=0 v(xarr.xr9_xc6_q)={vdd} v(xarr.xr9_xc7_q)=0
.ic v(xarr.xr9_xc8_q)={vdd} v(xarr.xr9_xc9_q)=0 v(xarr.xr9_xc10_q)={vdd} v(xarr.xr9_xc11_q)=0 v(xarr.xr9_xc12_q)={vdd} v(xarr.xr9_xc13_q)=0 v(xarr.xr9_xc14_q)={vdd} v(xarr.xr9_xc15_q)=0
.ic v(xarr.xr10_xc0_q)=0 v(xarr.xr10_xc1_q)={vdd} v(xarr.xr10_xc2_q)=0 v(xarr.xr10_xc3_q)={vdd} v(xarr.xr10_xc4_q)=0 v(xarr.xr10_xc5_q)={vdd} v(xarr.xr10_xc6_q)=0 v(xarr.xr10_xc7_q)={vdd}
.ic v(xarr.xr10_xc8_q)=0 v(xarr.xr10_xc9_q)={vdd} v(xarr.xr10_xc10_q)=0 v(xarr.xr10_xc11_q)={vdd} v(xarr.xr10_xc12_q)=0 v(xarr.xr10_xc13_q)={vdd} v(xarr.xr10_xc14_q)=0 v(xarr.xr10_xc15_q)={vdd}
.ic v(xarr.xr11_xc0_q)={vdd} v(xarr.xr11_xc1_q)=0 v(xarr.xr11_xc2_q)={vdd} v(xarr.xr11_xc3_q)=0 v(xarr.xr11_xc4_q)={vdd} v(xarr.xr11_xc5_q)=0 v(xarr.xr11_xc6_q)={vdd} v(xarr.xr11_xc7_q)=0
.ic v(xarr.xr11_xc8_q)={vdd} v(xarr.xr11_xc9_q)=0 v(xarr.xr11_xc10_q)={vdd} v(xarr.xr11_xc11_q)=0 v(xarr.xr11_xc12_q)={vdd} v(xarr.xr11_xc13_q)=0 v(xarr.xr11_xc14_q)={vdd} v(xarr.xr11_xc15_q)=0
.ic v(xarr.xr12_xc0_q)=0 v(xarr.xr12_xc1_q)={vdd} v(xarr.xr12_xc2_q)=0 v(xarr.xr12_xc3_q)={vdd} v(xarr.xr12_xc4_q)=0 v(xarr.xr12_xc5_q)={vdd} v(xarr.xr12_xc6_q)=0 v(xarr.xr12_xc7_q)={vdd}
.ic v(xarr.xr12_xc8_q)=0 v(xarr.xr12_xc9_q)={vdd} v(xarr.xr12_xc10_q)=0 v(xarr.xr12_xc11_q)={vdd} v(xarr.xr12_xc12_q)=0 v(xarr.xr12_xc13_q)={vdd} v(xarr.xr12_xc14_q)=0 v(xarr.xr12_xc15_q)={vdd}
.ic v(xarr.xr13_xc0_q)={vdd} v(xarr.xr13_xc1_q)=0 v(xarr.xr13_xc2_q)={vdd} v(xarr.xr13_xc3_q)=0 v(xarr.xr13_xc4_q)={vdd} v(xarr.xr13_xc5_q)=0 v(xarr.xr13_xc6_q)={vdd} v(xarr.xr13_xc7_q)=0
.ic v(xarr.xr13_xc8_q)={vdd} v(xarr.xr13_xc9_q)=0 v(xarr.xr13_xc10_q)={vdd} v(xarr.xr13_xc11_q)=0 v(xarr.xr13_xc12_q)={vdd} v(xarr.xr13_xc13_q)=0 v(xarr.xr13_xc14_q)={vdd} v(xarr.xr13_xc15_q)=0
.ic v(xarr.xr14_xc0_q)=0 v(xarr.xr14_xc1_q)={vdd} v(xarr.xr14_xc2_q)=0 v(xarr.xr14_xc3_q)={vdd} v(xarr.xr14_xc4_q)=0 v(xarr.xr14_xc5_q)={vdd} v(xarr.xr14_xc6_q)=0 v(xarr.xr14_xc7_q)={vdd}
.ic v(xarr.xr14_xc8_q)=0 v(xarr.xr14_xc9_q)={vdd} v(xarr.xr14_xc10_q)=0 v(xarr.xr14_xc11_q)={vdd} v(xarr.xr14_xc12_q)=0 v(xarr.xr14_xc13_q)={vdd} v(xarr.xr14_xc14_q)=0 v(xarr.xr14_xc15_q)={vdd}
.ic v(xarr.xr15_xc0_q)={vdd} v(xarr.xr15_xc1_q)=0 v(xarr.xr15_xc2_q)={vdd} v(xarr.xr15_xc3_q)=0 v(xarr.xr15_xc4_q)={vdd} v(xarr.xr15_xc5_q)=0 v(xarr.xr15_xc6_q)={vdd} v(xarr.xr15_xc7_q)=0
.ic v(xarr.xr15_xc8_q)={vdd} v(xarr.xr15_xc9_q)=0 v(xarr.xr15_xc10_q)={vdd} v(xarr.xr15_xc11_q)=0 v(xarr.xr15_xc12_q)={vdd} v(xarr.xr15_xc13_q)=0 v(xarr.xr15_xc14_q)={vdd} v(xarr.xr15_xc15_q)=0
.ic v(xdec.we0)={vdd} v(xdec.we1)={vdd} v(xdec.wen0)=0 v(xdec.wen1)=0

.save v(clka) v(wt) v(xdec.we0) v(xdec.we1)
.save v(wwl0_0) v(wwl1_0) v(wwl2_0) v(wwl3_0) v(wwl4_0) v(wwl5_0) v(wwl6_0) v(wwl7_0) v(wwl8_0) v(wwl9_0) v(wwl10_0) v(wwl11_0) v(wwl12_0) v(wwl13_0) v(wwl14_0) v(wwl15_0)
.save v(wwl0_1) v(wwl1_1) v(wwl2_1) v(wwl3_1) v(wwl4_1) v(wwl5_1) v(wwl6_1) v(wwl7_1) v(wwl8_1) v(wwl9_1) v(wwl10_1) v(wwl11_1) v(wwl12_1) v(wwl13_1) v(wwl14_1) v(wwl15_1)
.save v(xarr.xr0_xc0_q) v(xarr.xr0_xc1_q) v(xarr.xr0_xc2_q) v(xarr.xr0_xc3_q) v(xarr.xr0_xc4_q) v(xarr.xr0_xc5_q) v(xarr.xr0_xc6_q) v(xarr.xr0_xc7_q) v(xarr.xr0_xc8_q) v(xarr.xr0_xc9_q) v(xarr.xr0_xc10_q) v(xarr.xr0_xc11_q) v(xarr.xr0_xc12_q) v(xarr.xr0_xc13_q) v(xarr.xr0_xc14_q) v(xarr.xr0_xc15_q) v(xarr.xr1_xc0_q) v(xarr.xr1_xc1_q) v(xarr.xr1_xc2_q) v(xarr.xr1_xc3_q) v(xarr.xr1_xc4_q) v(xarr.xr1_xc5_q) v(xarr.xr1_xc6_q) v(xarr.xr1_xc7_q) v(xarr.xr1_xc8_q) v(xarr.xr1_xc9_q) v(xarr.xr1_xc10_q) v(xarr.xr1_xc11_q) v(xarr.xr1_xc12_q) v(xarr.xr1_xc13_q) v(xarr.xr1_xc14_q) v(xarr.xr1_xc15_q) v(xarr.xr2_xc0_q) v(xarr.xr2_xc1_q) v(xarr.xr2_xc2_q) v(xarr.xr2_xc3_q) v(xarr.xr2_xc4_q) v(xarr.xr2_xc5_q) v(xarr.xr2_xc6_q) v(xarr.xr2_xc7_q) v(xarr.xr2_xc8_q) v(xarr.xr2_xc9_q) v(xarr.xr2_xc10_q) v(xarr.xr2_xc11_q) v(xarr.xr2_xc12_q) v(xarr.xr2_xc13_q) v(xarr.xr2_xc14_q) v(xarr.xr2_xc15_q) v(xarr.xr3_xc0_q) v(xarr.xr3_xc1_q) v(xarr.xr3_xc2_q) v(xarr.xr3_xc3_q) v(xarr.xr3_xc4_q) v(xarr.xr3_xc5_q) v(xarr.xr3_xc6_q) v(xarr.xr3_xc7_q) v(xarr.xr3_xc8_q) v(xarr.xr3_xc9_q) v(xarr.xr3_xc10_q) v(xarr.xr3_xc11_q) v(xarr.xr3_xc12_q) v(xarr.xr3_xc13_q) v(xarr.xr3_xc14_q) v(xarr.xr3_xc15_q) v(xarr.xr4_xc0_q) v(xarr.xr4_xc1_q) v(xarr.xr4_xc2_q) v(xarr.xr4_xc3_q) v(xarr.xr4_xc4_q) v(xarr.xr4_xc5_q) v(xarr.xr4_xc6_q) v(xarr.xr4_xc7_q) v(xarr.xr4_xc8_q) v(xarr.xr4_xc9_q) v(xarr.xr4_xc10_q) v(xarr.xr4_xc11_q) v(xarr.xr4_xc12_q) v(xarr.xr4_xc13_q) v(xarr.xr4_xc14_q) v(xarr.xr4_xc15_q) v(xarr.xr5_xc0_q) v(xarr.xr5_xc1_q) v(xarr.xr5_xc2_q) v(xarr.xr5_xc3_q) v(xarr.xr5_xc4_q) v(xarr.xr5_xc5_q) v(xarr.xr5_xc6_q) v(xarr.xr5_xc7_q) v(xarr.xr5_xc8_q) v(xarr.xr5_xc9_q) v(xarr.xr5_xc10_q) v(xarr.xr5_xc11_q) v(xarr.xr5_xc12_q) v(xarr.xr5_xc13_q) v(xarr.xr5_xc14_q) v(xarr.xr5_xc15_q) v(xarr.xr6_xc0_q) v(xarr.xr6_xc1_q) v(xarr.xr6_xc2_q) v(xarr.xr6_xc3_q) v(xarr.xr6_xc4_q) v(xarr.xr6_xc5_q) v(xarr.xr6_xc6_q) v(xarr.xr6_xc7_q) v(xarr.xr6_xc8_q) v(xarr.xr6_xc9_q) v(xarr.xr6_xc10_q) v(xarr.xr6_xc11_q) v(xarr.xr6_xc12_q) v(xarr.xr6_xc13_q) v(xarr.xr6_xc14_q) v(xarr.xr6_xc15_q) v(xarr.xr7_xc0_q) v(xarr.xr7_xc1_q) v(xarr.xr7_xc2_q) v(xarr.xr7_xc3_q) v(xarr.xr7_xc4_q) v(xarr.xr7_xc5_q) v(xarr.xr7_xc6_q) v(xarr.xr7_xc7_q) v(xarr.xr7_xc8_q) v(xarr.xr7_xc9_q) v(xarr.xr7_xc10_q) v(xarr.xr7_xc11_q) v(xarr.xr7_xc12_q) v(xarr.xr7_xc13_q) v(xarr.xr7_xc14_q) v(xarr.xr7_xc15_q) v(xarr.xr8_xc0_q) v(xarr.xr8_xc1_q) v(xarr.xr8_xc2_q) v(xarr.xr8_xc3_q) v(xarr.xr8_xc4_q) v(xarr.xr8_xc5_q) v(xarr.xr8_xc6_q) v(xarr.xr8_xc7_q) v(xarr.xr8_xc8_q) v(xarr.xr8_xc9_q) v(xarr.xr8_xc10_q) v(xarr.xr8_xc11_q) v(xarr.xr8_xc12_q) v(xarr.xr8_xc13_q) v(xarr.xr8_xc14_q) v(xarr.xr8_xc15_q) v(xarr.xr9_xc0_q) v(xarr.xr9_xc1_q) v(xarr.xr9_xc2_q) v(xarr.xr9_xc3_q) v(xarr.xr9_xc4_q) v(xarr.xr9_xc5_q) v(xarr.xr9_xc6_q) v(xarr.xr9_xc7_q) v(xarr.xr9_xc8_q) v(xarr.xr9_xc9_q) v(xarr.xr9_xc10_q) v(xarr.xr9_xc11_q) v(xarr.xr9_xc12_q) v(xarr.xr9_xc13_q) v(xarr.xr9_xc14_q) v(xarr.xr9_xc15_q) v(xarr.xr10_xc0_q) v(xarr.xr10_xc1_q) v(xarr.xr10_xc2_q) v(xarr.xr10_xc3_q) v(xarr.xr10_xc4_q) v(xarr.xr10_xc5_q) v(xarr.xr10_xc6_q) v(xarr.xr10_xc7_q) v(xarr.xr10_xc8_q) v(xarr.xr10_xc9_q) v(xarr.xr10_xc10_q) v(xarr.xr10_xc11_q) v(xarr.xr10_xc12_q) v(xarr.xr10_xc13_q) v(xarr.xr10_xc14_q) v(xarr.xr10_xc15_q) v(xarr.xr11_xc0_q) v(xarr.xr11_xc1_q) v(xarr.xr11_xc2_q) v(xarr.xr11_xc3_q) v(xarr.xr11_xc4_q) v(xarr.xr11_xc5_q) v(xarr.xr11_xc6_q) v(xarr.xr11_xc7_q) v(xarr.xr11_xc8_q) v(xarr.xr11_xc9_q) v(xarr.xr11_xc10_q) v(xarr.xr11_xc11_q) v(xarr.xr11_xc12_q) v(xarr.xr11_xc13_q) v(xarr.xr11_xc14_q) v(xarr.xr11_xc15_q) v(xarr.xr12_xc0_q) v(xarr.xr12_xc1_q) v(xarr.xr12_xc2_q) v(xarr.xr12_xc3_q) v(xarr.xr12_xc4_q) v(xarr.xr12_xc5_q) v(xarr.xr12_xc6_q) v(xarr.xr12_xc7_q) v(xarr.xr12_xc8_q) v(xarr.xr12_xc9_q) v(xarr.xr12_xc10_q) v(xarr.xr12_xc11_q) v(xarr.xr12_xc12_q) v(xarr.xr12_xc13_q) v(xarr.xr12_xc14_q) v(xarr.xr12_xc15_q) v(xarr.xr13_xc0_q) v(xarr.xr13_xc1_q) v(xarr.xr13_xc2_q) v(xarr.xr13_xc3_q) v(xarr.xr13_xc4_q) v(xarr.xr13_xc5_q) v(xarr.xr13_xc6_q) v(xarr.xr13_xc7_q) v(xarr.xr13_xc8_q) v(xarr.xr13_xc9_q) v(xarr.xr13_xc10_q) v(xarr.xr13_xc11_q) v(xarr.xr13_xc12_q) v(xarr.xr13_xc13_q) v(xarr.xr13_xc14_q) v(xarr.xr13_xc15_q) v(xarr.xr14_xc0_q) v(xarr.xr14_xc1_q) v(xarr.xr14_xc2_q) v(xarr.xr14_xc3_q) v(xarr.xr14_xc4_q) v(xarr.xr14_xc5_q) v(xarr.xr14_xc6_q) v(xarr.xr14_xc7_q) v(xarr.xr14_xc8_q) v(xarr.xr14_xc9_q) v(xarr.xr14_xc10_q) v(xarr.xr14_xc11_q) v(xarr.xr14_xc12_q) v(xarr.xr14_xc13_q) v(xarr.xr14_xc14_q) v(xarr.xr14_xc15_q) v(xarr.xr15_xc0_q) v(xarr.xr15_xc1_q) v(xarr.xr15_xc2_q) v(xarr.xr15_xc3_q) v(xarr.xr15_xc4_q) v(xarr.xr15_xc5_q) v(xarr.xr15_xc6_q) v(xarr.xr15_xc7_q) v(xarr.xr15_xc8_q) v(xarr.xr15_xc9_q) v(xarr.xr15_xc10_q) v(xarr.xr15_xc11_q) v(xarr.xr15_xc12_q) v(xarr.xr15_xc13_q) v(xarr.xr15_xc14_q) v(xarr.xr15_xc15_q)
.save i(vdd) i(vddp) i(vdda)

.control
* let the time step grow to 1 ns between edges, the edges themselves are held by the error control
tran 1n 460n
rusage totiter traniter tranpoints
let fails = 0
let half = vdd / 2

* name the storage nodes and word lines through variables, because an underscore after $r would
* join the variable name
set xc = "_xc"
set q = "_q"
set near = "_0"
set far = "_1"

* no word line while ISO is high, parked or through cycle 3, and both cleared latches stay 0 after ISO
* falls with CLKA high
let wwl_parked = 0
let wwl_iso = 0
foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran wwl_peak max v(wwl$r$near) from=0 to=50n
  let wwl_parked = max(wwl_parked, wwl_peak)
  meas tran wwl_peak max v(wwl$r$far) from=0 to=50n
  let wwl_parked = max(wwl_parked, wwl_peak)
  meas tran wwl_peak max v(wwl$r$near) from=126n to=200n
  let wwl_iso = max(wwl_iso, wwl_peak)
  meas tran wwl_peak max v(wwl$r$far) from=126n to=200n
  let wwl_iso = max(wwl_iso, wwl_peak)
end
let we0_after_iso = -1
let we1_after_iso = -1
meas tran we0_after_iso find v(xdec.we0) at=45n
meas tran we1_after_iso find v(xdec.we1) at=45n
let we_after_iso = max(abs(we0_after_iso), abs(we1_after_iso))
echo "isolated: highest WWL $&wwl_parked V parked, $&wwl_iso V in cycles 2 and 3, WE latches $&we0_after_iso and $&we1_after_iso V after ISO"
if (wwl_parked gt 0.1) or (wwl_iso gt 0.1) or (we_after_iso gt 0.1)
  let fails = fails + 1
end

* measure write time, CLKA rising to the storage node at 50%, one rising and one falling bit per write,
* in the near byte alone in cycle 4 and the far byte alone in cycle 5
let tw_1_rise = -1
let tw_1_fall = -1
let tw_4_rise = -1
let tw_4_fall = -1
let tw_5_rise = -1
let tw_5_fall = -1
let tw_6_rise = -1
let tw_6_fall = -1
let tw_7_rise = -1
let tw_7_fall = -1
meas tran tw_1_rise trig v(clka) val=$&half rise=1 td=70n targ v(xarr.xr5_xc1_q) val=$&half rise=1 td=70n
meas tran tw_1_fall trig v(clka) val=$&half rise=1 td=70n targ v(xarr.xr5_xc2_q) val=$&half fall=1 td=70n
meas tran tw_4_rise trig v(clka) val=$&half rise=1 td=220n targ v(xarr.xr10_xc4_q) val=$&half rise=1 td=220n
meas tran tw_4_fall trig v(clka) val=$&half rise=1 td=220n targ v(xarr.xr10_xc5_q) val=$&half fall=1 td=220n
meas tran tw_5_rise trig v(clka) val=$&half rise=1 td=270n targ v(xarr.xr15_xc9_q) val=$&half rise=1 td=270n
meas tran tw_5_fall trig v(clka) val=$&half rise=1 td=270n targ v(xarr.xr15_xc12_q) val=$&half fall=1 td=270n
meas tran tw_6_rise trig v(clka) val=$&half rise=1 td=320n targ v(xarr.xr0_xc0_q) val=$&half rise=1 td=320n
meas tran tw_6_fall trig v(clka) val=$&half rise=1 td=320n targ v(xarr.xr0_xc1_q) val=$&half fall=1 td=320n
meas tran tw_7_rise trig v(clka) val=$&half rise=1 td=370n targ v(xarr.xr5_xc2_q) val=$&half rise=1 td=370n
meas tran tw_7_fall trig v(clka) val=$&half rise=1 td=370n targ v(xarr.xr5_xc0_q) val=$&half fall=1 td=370n
let tw_all = vector(10)
let tw_all[0] = tw_1_rise
let tw_all[1] = tw_1_fall
let tw_all[2] = tw_4_rise
let tw_all[3] = tw_4_fall
let tw_all[4] = tw_5_rise
let tw_all[5] = tw_5_fall
let tw_all[6] = tw_6_rise
let tw_all[7] = tw_6_fall
let tw_all[8] = tw_7_rise
let tw_all[9] = tw_7_fall
let tw_worst = vecmax(tw_all)
let tw_shortest = vecmin(tw_all)
echo "write time: worst $&tw_worst s, shortest $&tw_shortest s"
if tw_shortest le 0
  let fails = fails + 1
end

* measure the word-line pulse of the first write on the far byte's longer line
let wwl_on = -1
let wwl_off = -1
meas tran wwl_on trig v(clka) val=$&half rise=1 td=70n targ v(wwl5_1) val=$&half rise=1 td=70n
meas tran wwl_off trig v(clka) val=$&half fall=1 td=95n targ v(wwl5_1) val=$&half fall=1 td=95n

* check word 5 after its first write and every word at the end
let bits_wrong = 0
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let bit = floor(42435 / 2^$c) - 2 * floor(42435 / 2^($c + 1))
  let qv = -1
  meas tran qv find v(xarr.xr5$xc$c$q) at=120n
  if (qv gt half) ne bit
    let bits_wrong = bits_wrong + 1
  end
end
compose expect values 38505 21845 43690 21845 43690 23100 43690 21845 43690 21845 43610 21845 43690 21845 43690 3925
foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let w = expect[$r]
  foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let bit = floor(w / 2^$c) - 2 * floor(w / 2^($c + 1))
    let qv = -1
    meas tran qv find v(xarr.xr$r$xc$c$q) at=455n
    if (qv gt half) ne bit
      let bits_wrong = bits_wrong + 1
    end
  end
end
echo "stored words: $&bits_wrong bits wrong of 272"
let fails = fails + bits_wrong

* measure supply current over the clocked cycles, VDDP and VDDA are part of VDD
let i_vdd = 0
meas tran i_vdd avg i(vdd) from=50n to=450n
let supply_ua = -i_vdd * 1e6

* print the figures of the row
let write_ns = tw_worst * 1e9
let wwl_on_ns = wwl_on * 1e9
let wwl_off_ns = wwl_off * 1e9
let isolated_mv = max(wwl_parked, wwl_iso) * 1e3
echo "figure write_ns = $&write_ns"
echo "figure bits_wrong = $&bits_wrong"
echo "figure wwl_on_ns = $&wwl_on_ns"
echo "figure wwl_off_ns = $&wwl_off_ns"
echo "figure isolated_mv = $&isolated_mv"
echo "figure supply_ua = $&supply_ua"
echo "write_path: $&fails failures"
if fails eq 0
  echo "write_path: PASS"
else
  echo "write_path: FAIL"
end
.endc
.end
