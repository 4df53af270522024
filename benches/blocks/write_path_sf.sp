write path with 16 x 16 array at sf
.lib cornerMOSlv.lib mos_sf
.include sg13g2_stdcell.spice
.include ../../build/xschem/issra_bitcell.spice
.include ../../build/xschem/issra_write_decoder.spice
.include ../../build/xschem/issra_write_driver.spice
.include ../../spice/issra_array.sp

.param vdd=1.08
.temp 0
.options method=gear reltol=1e-4

* supplies, VDDP and VDDA tied to VDD through ammeters
vdd vdd 0 {vdd}
vddp vdd vddp 0
vdda vdd vdda 0
vbench vbench 0 {vdd}

* inputs, each through a kit buffer on the bench supply
vclka clka_in 0 pwl(0 {vdd} 50n {vdd} 50.1n 0 75n 0 75.1n {vdd} 100n {vdd} 100.1n 0 125n 0 125.1n {vdd} 150n {vdd} 150.1n 0 175n 0 175.1n {vdd} 200n {vdd} 200.1n 0 225n 0 225.1n {vdd} 250n {vdd} 250.1n 0 275n 0 275.1n {vdd} 300n {vdd} 300.1n 0 325n 0 325.1n {vdd} 350n {vdd} 350.1n 0 375n 0 375.1n {vdd} 400n {vdd} 400.1n 0 425n 0 425.1n {vdd} 450n {vdd} 450.1n 0)
xbclka clka clka_in vbench 0 sg13g2_buf_1
vwea wea_in 0 pwl(0 {vdd} 410n {vdd} 410.1n 0)
xbwea wea wea_in vbench 0 sg13g2_buf_1
vready ready_in 0 pwl(0 {vdd} 160n {vdd} 160.1n 0 210n 0 210.1n {vdd})
xbready ready ready_in vbench 0 sg13g2_buf_1
viso iso_in 0 pwl(0 {vdd} 20n {vdd} 20.1n 0 260n 0 260.1n {vdd} 310n {vdd} 310.1n 0)
xbiso iso iso_in vbench 0 sg13g2_buf_1
vaa0 aa0_in 0 pwl(0 0 60n 0 60.1n {vdd} 110n {vdd} 110.1n 0 160n 0 160.1n {vdd} 260n {vdd} 260.1n 0 360n 0 360.1n {vdd} 410n {vdd} 410.1n 0)
xbaa0 aa0 aa0_in vbench 0 sg13g2_buf_1
vaa1 aa1_in 0 pwl(0 0 110n 0 110.1n {vdd} 310n {vdd} 310.1n 0)
xbaa1 aa1 aa1_in vbench 0 sg13g2_buf_1
vaa2 aa2_in 0 pwl(0 0 60n 0 60.1n {vdd} 110n {vdd} 110.1n 0 210n 0 210.1n {vdd} 310n {vdd} 310.1n 0 360n 0 360.1n {vdd})
xbaa2 aa2 aa2_in vbench 0 sg13g2_buf_1
vaa3 aa3_in 0 pwl(0 0 110n 0 110.1n {vdd} 160n {vdd} 160.1n 0 210n 0 210.1n {vdd} 260n {vdd} 260.1n 0 410n 0 410.1n {vdd})
xbaa3 aa3 aa3_in vbench 0 sg13g2_buf_1
vda0 da0_in 0 pwl(0 0 60n 0 60.1n {vdd} 110n {vdd} 110.1n 0 160n 0 160.1n {vdd} 210n {vdd} 210.1n 0 310n 0 310.1n {vdd} 360n {vdd} 360.1n 0 410n 0 410.1n {vdd})
xbda0 da0 da0_in vbench 0 sg13g2_buf_1
vda1 da1_in 0 pwl(0 0 60n 0 60.1n {vdd} 210n {vdd} 210.1n 0 410n 0 410.1n {vdd})
xbda1 da1 da1_in vbench 0 sg13g2_buf_1
vda2 da2_in 0 pwl(0 0 160n 0 160.1n {vdd} 210n {vdd} 210.1n 0 360n 0 360.1n {vdd})
xbda2 da2 da2_in vbench 0 sg13g2_buf_1
vda3 da3_in 0 pwl(0 0 110n 0 110.1n {vdd} 210n {vdd} 210.1n 0 310n 0 310.1n {vdd})
xbda3 da3 da3_in vbench 0 sg13g2_buf_1
vda4 da4_in 0 pwl(0 0 110n 0 110.1n {vdd} 260n {vdd} 260.1n 0 360n 0 360.1n {vdd})
xbda4 da4 da4_in vbench 0 sg13g2_buf_1
vda5 da5_in 0 pwl(0 0 160n 0 160.1n {vdd} 260n {vdd} 260.1n 0 310n 0 310.1n {vdd})
xbda5 da5 da5_in vbench 0 sg13g2_buf_1
vda6 da6_in 0 pwl(0 0 60n 0 60.1n {vdd} 260n {vdd} 260.1n 0 310n 0 310.1n {vdd} 360n {vdd} 360.1n 0 410n 0 410.1n {vdd})
xbda6 da6 da6_in vbench 0 sg13g2_buf_1
vda7 da7_in 0 pwl(0 0 60n 0 60.1n {vdd} 110n {vdd} 110.1n 0 160n 0 160.1n {vdd} 260n {vdd} 260.1n 0 410n 0 410.1n {vdd})
xbda7 da7 da7_in vbench 0 sg13g2_buf_1
vda8 da8_in 0 pwl(0 0 60n 0 60.1n {vdd} 110n {vdd} 110.1n 0 160n 0 160.1n {vdd} 260n {vdd} 260.1n 0 410n 0 410.1n {vdd})
xbda8 da8 da8_in vbench 0 sg13g2_buf_1
vda9 da9_in 0 pwl(0 0 160n 0 160.1n {vdd} 260n {vdd} 260.1n 0 310n 0 310.1n {vdd})
xbda9 da9 da9_in vbench 0 sg13g2_buf_1
vda10 da10_in 0 pwl(0 0 60n 0 60.1n {vdd} 260n {vdd} 260.1n 0 310n 0 310.1n {vdd} 360n {vdd} 360.1n 0 410n 0 410.1n {vdd})
xbda10 da10 da10_in vbench 0 sg13g2_buf_1
vda11 da11_in 0 pwl(0 0 110n 0 110.1n {vdd} 260n {vdd} 260.1n 0 360n 0 360.1n {vdd})
xbda11 da11 da11_in vbench 0 sg13g2_buf_1
vda12 da12_in 0 pwl(0 0 110n 0 110.1n {vdd} 210n {vdd} 210.1n 0 310n 0 310.1n {vdd})
xbda12 da12 da12_in vbench 0 sg13g2_buf_1
vda13 da13_in 0 pwl(0 0 60n 0 60.1n {vdd} 210n {vdd} 210.1n 0 410n 0 410.1n {vdd})
xbda13 da13 da13_in vbench 0 sg13g2_buf_1
vda14 da14_in 0 pwl(0 0 160n 0 160.1n {vdd} 210n {vdd} 210.1n 0 360n 0 360.1n {vdd})
xbda14 da14 da14_in vbench 0 sg13g2_buf_1
vda15 da15_in 0 pwl(0 0 60n 0 60.1n {vdd} 110n {vdd} 110.1n 0 160n 0 160.1n {vdd} 210n {vdd} 210.1n 0 310n 0 310.1n {vdd} 360n {vdd} 360.1n 0 410n 0 410.1n {vdd})
xbda15 da15 da15_in vbench 0 sg13g2_buf_1

* write decoder
xdec clka wea aa0 aa1 aa2 aa3 iso ready wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 vddp vdd 0 issra_write_decoder

* write drivers
xdrv0 clka da0 wbl0 wblb0 vddp 0 issra_write_driver
xdrv1 clka da1 wbl1 wblb1 vddp 0 issra_write_driver
xdrv2 clka da2 wbl2 wblb2 vddp 0 issra_write_driver
xdrv3 clka da3 wbl3 wblb3 vddp 0 issra_write_driver
xdrv4 clka da4 wbl4 wblb4 vddp 0 issra_write_driver
xdrv5 clka da5 wbl5 wblb5 vddp 0 issra_write_driver
xdrv6 clka da6 wbl6 wblb6 vddp 0 issra_write_driver
xdrv7 clka da7 wbl7 wblb7 vddp 0 issra_write_driver
xdrv8 clka da8 wbl8 wblb8 vddp 0 issra_write_driver
xdrv9 clka da9 wbl9 wblb9 vddp 0 issra_write_driver
xdrv10 clka da10 wbl10 wblb10 vddp 0 issra_write_driver
xdrv11 clka da11 wbl11 wblb11 vddp 0 issra_write_driver
xdrv12 clka da12 wbl12 wblb12 vddp 0 issra_write_driver
xdrv13 clka da13 wbl13 wblb13 vddp 0 issra_write_driver
xdrv14 clka da14 wbl14 wblb14 vddp 0 issra_write_driver
xdrv15 clka da15 wbl15 wblb15 vddp 0 issra_write_driver

* array, read port idle
vrwl rwl 0 0
vrwlb rwlb 0 {vdd}
xarr wbl0 wbl1 wbl2 wbl3 wbl4 wbl5 wbl6 wbl7 wbl8 wbl9 wbl10 wbl11 wbl12 wbl13 wbl14 wbl15 wblb0 wblb1 wblb2 wblb3 wblb4 wblb5 wblb6 wblb7 wblb8 wblb9 wblb10 wblb11 wblb12 wblb13 wblb14 wblb15 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl rwl rwl rwl rwl rwl rwl rwl rwl rwl rwl rwl rwl rwl rwl rwl rwlb rwlb rwlb rwlb rwlb rwlb rwlb rwlb rwlb rwlb rwlb rwlb rwlb rwlb rwlb rwlb vdda 0 issra_array

* start the array on a checkerboard and the write enable latch at 1
.ic v(xarr.xr0.xc0.q)=0 v(xarr.xr0.xc1.q)={vdd} v(xarr.xr0.xc2.q)=0 v(xarr.xr0.xc3.q)={vdd} v(xarr.xr0.xc4.q)=0 v(xarr.xr0.xc5.q)={vdd} v(xarr.xr0.xc6.q)=0 v(xarr.xr0.xc7.q)={vdd}
.ic v(xarr.xr0.xc8.q)=0 v(xarr.xr0.xc9.q)={vdd} v(xarr.xr0.xc10.q)=0 v(xarr.xr0.xc11.q)={vdd} v(xarr.xr0.xc12.q)=0 v(xarr.xr0.xc13.q)={vdd} v(xarr.xr0.xc14.q)=0 v(xarr.xr0.xc15.q)={vdd}
.ic v(xarr.xr1.xc0.q)={vdd} v(xarr.xr1.xc1.q)=0 v(xarr.xr1.xc2.q)={vdd} v(xarr.xr1.xc3.q)=0 v(xarr.xr1.xc4.q)={vdd} v(xarr.xr1.xc5.q)=0 v(xarr.xr1.xc6.q)={vdd} v(xarr.xr1.xc7.q)=0
.ic v(xarr.xr1.xc8.q)={vdd} v(xarr.xr1.xc9.q)=0 v(xarr.xr1.xc10.q)={vdd} v(xarr.xr1.xc11.q)=0 v(xarr.xr1.xc12.q)={vdd} v(xarr.xr1.xc13.q)=0 v(xarr.xr1.xc14.q)={vdd} v(xarr.xr1.xc15.q)=0
.ic v(xarr.xr2.xc0.q)=0 v(xarr.xr2.xc1.q)={vdd} v(xarr.xr2.xc2.q)=0 v(xarr.xr2.xc3.q)={vdd} v(xarr.xr2.xc4.q)=0 v(xarr.xr2.xc5.q)={vdd} v(xarr.xr2.xc6.q)=0 v(xarr.xr2.xc7.q)={vdd}
.ic v(xarr.xr2.xc8.q)=0 v(xarr.xr2.xc9.q)={vdd} v(xarr.xr2.xc10.q)=0 v(xarr.xr2.xc11.q)={vdd} v(xarr.xr2.xc12.q)=0 v(xarr.xr2.xc13.q)={vdd} v(xarr.xr2.xc14.q)=0 v(xarr.xr2.xc15.q)={vdd}
.ic v(xarr.xr3.xc0.q)={vdd} v(xarr.xr3.xc1.q)=0 v(xarr.xr3.xc2.q)={vdd} v(xarr.xr3.xc3.q)=0 v(xarr.xr3.xc4.q)={vdd} v(xarr.xr3.xc5.q)=0 v(xarr.xr3.xc6.q)={vdd} v(xarr.xr3.xc7.q)=0
.ic v(xarr.xr3.xc8.q)={vdd} v(xarr.xr3.xc9.q)=0 v(xarr.xr3.xc10.q)={vdd} v(xarr.xr3.xc11.q)=0 v(xarr.xr3.xc12.q)={vdd} v(xarr.xr3.xc13.q)=0 v(xarr.xr3.xc14.q)={vdd} v(xarr.xr3.xc15.q)=0
.ic v(xarr.xr4.xc0.q)=0 v(xarr.xr4.xc1.q)={vdd} v(xarr.xr4.xc2.q)=0 v(xarr.xr4.xc3.q)={vdd} v(xarr.xr4.xc4.q)=0 v(xarr.xr4.xc5.q)={vdd} v(xarr.xr4.xc6.q)=0 v(xarr.xr4.xc7.q)={vdd}
.ic v(xarr.xr4.xc8.q)=0 v(xarr.xr4.xc9.q)={vdd} v(xarr.xr4.xc10.q)=0 v(xarr.xr4.xc11.q)={vdd} v(xarr.xr4.xc12.q)=0 v(xarr.xr4.xc13.q)={vdd} v(xarr.xr4.xc14.q)=0 v(xarr.xr4.xc15.q)={vdd}
.ic v(xarr.xr5.xc0.q)={vdd} v(xarr.xr5.xc1.q)=0 v(xarr.xr5.xc2.q)={vdd} v(xarr.xr5.xc3.q)=0 v(xarr.xr5.xc4.q)={vdd} v(xarr.xr5.xc5.q)=0 v(xarr.xr5.xc6.q)={vdd} v(xarr.xr5.xc7.q)=0
.ic v(xarr.xr5.xc8.q)={vdd} v(xarr.xr5.xc9.q)=0 v(xarr.xr5.xc10.q)={vdd} v(xarr.xr5.xc11.q)=0 v(xarr.xr5.xc12.q)={vdd} v(xarr.xr5.xc13.q)=0 v(xarr.xr5.xc14.q)={vdd} v(xarr.xr5.xc15.q)=0
.ic v(xarr.xr6.xc0.q)=0 v(xarr.xr6.xc1.q)={vdd} v(xarr.xr6.xc2.q)=0 v(xarr.xr6.xc3.q)={vdd} v(xarr.xr6.xc4.q)=0 v(xarr.xr6.xc5.q)={vdd} v(xarr.xr6.xc6.q)=0 v(xarr.xr6.xc7.q)={vdd}
.ic v(xarr.xr6.xc8.q)=0 v(xarr.xr6.xc9.q)={vdd} v(xarr.xr6.xc10.q)=0 v(xarr.xr6.xc11.q)={vdd} v(xarr.xr6.xc12.q)=0 v(xarr.xr6.xc13.q)={vdd} v(xarr.xr6.xc14.q)=0 v(xarr.xr6.xc15.q)={vdd}
.ic v(xarr.xr7.xc0.q)={vdd} v(xarr.xr7.xc1.q)=0 v(xarr.xr7.xc2.q)={vdd} v(xarr.xr7.xc3.q)=0 v(xarr.xr7.xc4.q)={vdd} v(xarr.xr7.xc5.q)=0 v(xarr.xr7.xc6.q)={vdd} v(xarr.xr7.xc7.q)=0
.ic v(xarr.xr7.xc8.q)={vdd} v(xarr.xr7.xc9.q)=0 v(xarr.xr7.xc10.q)={vdd} v(xarr.xr7.xc11.q)=0 v(xarr.xr7.xc12.q)={vdd} v(xarr.xr7.xc13.q)=0 v(xarr.xr7.xc14.q)={vdd} v(xarr.xr7.xc15.q)=0
.ic v(xarr.xr8.xc0.q)=0 v(xarr.xr8.xc1.q)={vdd} v(xarr.xr8.xc2.q)=0 v(xarr.xr8.xc3.q)={vdd} v(xarr.xr8.xc4.q)=0 v(xarr.xr8.xc5.q)={vdd} v(xarr.xr8.xc6.q)=0 v(xarr.xr8.xc7.q)={vdd}
.ic v(xarr.xr8.xc8.q)=0 v(xarr.xr8.xc9.q)={vdd} v(xarr.xr8.xc10.q)=0 v(xarr.xr8.xc11.q)={vdd} v(xarr.xr8.xc12.q)=0 v(xarr.xr8.xc13.q)={vdd} v(xarr.xr8.xc14.q)=0 v(xarr.xr8.xc15.q)={vdd}
.ic v(xarr.xr9.xc0.q)={vdd} v(xarr.xr9.xc1.q)=0 v(xarr.xr9.xc2.q)={vdd} v(xarr.xr9.xc3.q)=0 v(xarr.xr9.xc4.q)={vdd} v(xarr.xr9.xc5.q)=0 v(xarr.xr9.xc6.q)={vdd} v(xarr.xr9.xc7.q)=0
.ic v(xarr.xr9.xc8.q)={vdd} v(xarr.xr9.xc9.q)=0 v(xarr.xr9.xc10.q)={vdd} v(xarr.xr9.xc11.q)=0 v(xarr.xr9.xc12.q)={vdd} v(xarr.xr9.xc13.q)=0 v(xarr.xr9.xc14.q)={vdd} v(xarr.xr9.xc15.q)=0
.ic v(xarr.xr10.xc0.q)=0 v(xarr.xr10.xc1.q)={vdd} v(xarr.xr10.xc2.q)=0 v(xarr.xr10.xc3.q)={vdd} v(xarr.xr10.xc4.q)=0 v(xarr.xr10.xc5.q)={vdd} v(xarr.xr10.xc6.q)=0 v(xarr.xr10.xc7.q)={vdd}
.ic v(xarr.xr10.xc8.q)=0 v(xarr.xr10.xc9.q)={vdd} v(xarr.xr10.xc10.q)=0 v(xarr.xr10.xc11.q)={vdd} v(xarr.xr10.xc12.q)=0 v(xarr.xr10.xc13.q)={vdd} v(xarr.xr10.xc14.q)=0 v(xarr.xr10.xc15.q)={vdd}
.ic v(xarr.xr11.xc0.q)={vdd} v(xarr.xr11.xc1.q)=0 v(xarr.xr11.xc2.q)={vdd} v(xarr.xr11.xc3.q)=0 v(xarr.xr11.xc4.q)={vdd} v(xarr.xr11.xc5.q)=0 v(xarr.xr11.xc6.q)={vdd} v(xarr.xr11.xc7.q)=0
.ic v(xarr.xr11.xc8.q)={vdd} v(xarr.xr11.xc9.q)=0 v(xarr.xr11.xc10.q)={vdd} v(xarr.xr11.xc11.q)=0 v(xarr.xr11.xc12.q)={vdd} v(xarr.xr11.xc13.q)=0 v(xarr.xr11.xc14.q)={vdd} v(xarr.xr11.xc15.q)=0
.ic v(xarr.xr12.xc0.q)=0 v(xarr.xr12.xc1.q)={vdd} v(xarr.xr12.xc2.q)=0 v(xarr.xr12.xc3.q)={vdd} v(xarr.xr12.xc4.q)=0 v(xarr.xr12.xc5.q)={vdd} v(xarr.xr12.xc6.q)=0 v(xarr.xr12.xc7.q)={vdd}
.ic v(xarr.xr12.xc8.q)=0 v(xarr.xr12.xc9.q)={vdd} v(xarr.xr12.xc10.q)=0 v(xarr.xr12.xc11.q)={vdd} v(xarr.xr12.xc12.q)=0 v(xarr.xr12.xc13.q)={vdd} v(xarr.xr12.xc14.q)=0 v(xarr.xr12.xc15.q)={vdd}
.ic v(xarr.xr13.xc0.q)={vdd} v(xarr.xr13.xc1.q)=0 v(xarr.xr13.xc2.q)={vdd} v(xarr.xr13.xc3.q)=0 v(xarr.xr13.xc4.q)={vdd} v(xarr.xr13.xc5.q)=0 v(xarr.xr13.xc6.q)={vdd} v(xarr.xr13.xc7.q)=0
.ic v(xarr.xr13.xc8.q)={vdd} v(xarr.xr13.xc9.q)=0 v(xarr.xr13.xc10.q)={vdd} v(xarr.xr13.xc11.q)=0 v(xarr.xr13.xc12.q)={vdd} v(xarr.xr13.xc13.q)=0 v(xarr.xr13.xc14.q)={vdd} v(xarr.xr13.xc15.q)=0
.ic v(xarr.xr14.xc0.q)=0 v(xarr.xr14.xc1.q)={vdd} v(xarr.xr14.xc2.q)=0 v(xarr.xr14.xc3.q)={vdd} v(xarr.xr14.xc4.q)=0 v(xarr.xr14.xc5.q)={vdd} v(xarr.xr14.xc6.q)=0 v(xarr.xr14.xc7.q)={vdd}
.ic v(xarr.xr14.xc8.q)=0 v(xarr.xr14.xc9.q)={vdd} v(xarr.xr14.xc10.q)=0 v(xarr.xr14.xc11.q)={vdd} v(xarr.xr14.xc12.q)=0 v(xarr.xr14.xc13.q)={vdd} v(xarr.xr14.xc14.q)=0 v(xarr.xr14.xc15.q)={vdd}
.ic v(xarr.xr15.xc0.q)={vdd} v(xarr.xr15.xc1.q)=0 v(xarr.xr15.xc2.q)={vdd} v(xarr.xr15.xc3.q)=0 v(xarr.xr15.xc4.q)={vdd} v(xarr.xr15.xc5.q)=0 v(xarr.xr15.xc6.q)={vdd} v(xarr.xr15.xc7.q)=0
.ic v(xarr.xr15.xc8.q)={vdd} v(xarr.xr15.xc9.q)=0 v(xarr.xr15.xc10.q)={vdd} v(xarr.xr15.xc11.q)=0 v(xarr.xr15.xc12.q)={vdd} v(xarr.xr15.xc13.q)=0 v(xarr.xr15.xc14.q)={vdd} v(xarr.xr15.xc15.q)=0
.ic v(xdec.we)={vdd} v(xdec.wen)=0

.save v(clka) v(xdec.we) v(wwl0) v(wwl1) v(wwl2) v(wwl3) v(wwl4) v(wwl5) v(wwl6) v(wwl7) v(wwl8) v(wwl9) v(wwl10) v(wwl11) v(wwl12) v(wwl13) v(wwl14) v(wwl15)
.save v(xarr.xr0.xc0.q) v(xarr.xr0.xc1.q) v(xarr.xr0.xc2.q) v(xarr.xr0.xc3.q) v(xarr.xr0.xc4.q) v(xarr.xr0.xc5.q) v(xarr.xr0.xc6.q) v(xarr.xr0.xc7.q) v(xarr.xr0.xc8.q) v(xarr.xr0.xc9.q) v(xarr.xr0.xc10.q) v(xarr.xr0.xc11.q) v(xarr.xr0.xc12.q) v(xarr.xr0.xc13.q) v(xarr.xr0.xc14.q) v(xarr.xr0.xc15.q) v(xarr.xr1.xc0.q) v(xarr.xr1.xc1.q) v(xarr.xr1.xc2.q) v(xarr.xr1.xc3.q) v(xarr.xr1.xc4.q) v(xarr.xr1.xc5.q) v(xarr.xr1.xc6.q) v(xarr.xr1.xc7.q) v(xarr.xr1.xc8.q) v(xarr.xr1.xc9.q) v(xarr.xr1.xc10.q) v(xarr.xr1.xc11.q) v(xarr.xr1.xc12.q) v(xarr.xr1.xc13.q) v(xarr.xr1.xc14.q) v(xarr.xr1.xc15.q) v(xarr.xr2.xc0.q) v(xarr.xr2.xc1.q) v(xarr.xr2.xc2.q) v(xarr.xr2.xc3.q) v(xarr.xr2.xc4.q) v(xarr.xr2.xc5.q) v(xarr.xr2.xc6.q) v(xarr.xr2.xc7.q) v(xarr.xr2.xc8.q) v(xarr.xr2.xc9.q) v(xarr.xr2.xc10.q) v(xarr.xr2.xc11.q) v(xarr.xr2.xc12.q) v(xarr.xr2.xc13.q) v(xarr.xr2.xc14.q) v(xarr.xr2.xc15.q) v(xarr.xr3.xc0.q) v(xarr.xr3.xc1.q) v(xarr.xr3.xc2.q) v(xarr.xr3.xc3.q) v(xarr.xr3.xc4.q) v(xarr.xr3.xc5.q) v(xarr.xr3.xc6.q) v(xarr.xr3.xc7.q) v(xarr.xr3.xc8.q) v(xarr.xr3.xc9.q) v(xarr.xr3.xc10.q) v(xarr.xr3.xc11.q) v(xarr.xr3.xc12.q) v(xarr.xr3.xc13.q) v(xarr.xr3.xc14.q) v(xarr.xr3.xc15.q) v(xarr.xr4.xc0.q) v(xarr.xr4.xc1.q) v(xarr.xr4.xc2.q) v(xarr.xr4.xc3.q) v(xarr.xr4.xc4.q) v(xarr.xr4.xc5.q) v(xarr.xr4.xc6.q) v(xarr.xr4.xc7.q) v(xarr.xr4.xc8.q) v(xarr.xr4.xc9.q) v(xarr.xr4.xc10.q) v(xarr.xr4.xc11.q) v(xarr.xr4.xc12.q) v(xarr.xr4.xc13.q) v(xarr.xr4.xc14.q) v(xarr.xr4.xc15.q) v(xarr.xr5.xc0.q) v(xarr.xr5.xc1.q) v(xarr.xr5.xc2.q) v(xarr.xr5.xc3.q) v(xarr.xr5.xc4.q) v(xarr.xr5.xc5.q) v(xarr.xr5.xc6.q) v(xarr.xr5.xc7.q) v(xarr.xr5.xc8.q) v(xarr.xr5.xc9.q) v(xarr.xr5.xc10.q) v(xarr.xr5.xc11.q) v(xarr.xr5.xc12.q) v(xarr.xr5.xc13.q) v(xarr.xr5.xc14.q) v(xarr.xr5.xc15.q) v(xarr.xr6.xc0.q) v(xarr.xr6.xc1.q) v(xarr.xr6.xc2.q) v(xarr.xr6.xc3.q) v(xarr.xr6.xc4.q) v(xarr.xr6.xc5.q) v(xarr.xr6.xc6.q) v(xarr.xr6.xc7.q) v(xarr.xr6.xc8.q) v(xarr.xr6.xc9.q) v(xarr.xr6.xc10.q) v(xarr.xr6.xc11.q) v(xarr.xr6.xc12.q) v(xarr.xr6.xc13.q) v(xarr.xr6.xc14.q) v(xarr.xr6.xc15.q) v(xarr.xr7.xc0.q) v(xarr.xr7.xc1.q) v(xarr.xr7.xc2.q) v(xarr.xr7.xc3.q) v(xarr.xr7.xc4.q) v(xarr.xr7.xc5.q) v(xarr.xr7.xc6.q) v(xarr.xr7.xc7.q) v(xarr.xr7.xc8.q) v(xarr.xr7.xc9.q) v(xarr.xr7.xc10.q) v(xarr.xr7.xc11.q) v(xarr.xr7.xc12.q) v(xarr.xr7.xc13.q) v(xarr.xr7.xc14.q) v(xarr.xr7.xc15.q) v(xarr.xr8.xc0.q) v(xarr.xr8.xc1.q) v(xarr.xr8.xc2.q) v(xarr.xr8.xc3.q) v(xarr.xr8.xc4.q) v(xarr.xr8.xc5.q) v(xarr.xr8.xc6.q) v(xarr.xr8.xc7.q) v(xarr.xr8.xc8.q) v(xarr.xr8.xc9.q) v(xarr.xr8.xc10.q) v(xarr.xr8.xc11.q) v(xarr.xr8.xc12.q) v(xarr.xr8.xc13.q) v(xarr.xr8.xc14.q) v(xarr.xr8.xc15.q) v(xarr.xr9.xc0.q) v(xarr.xr9.xc1.q) v(xarr.xr9.xc2.q) v(xarr.xr9.xc3.q) v(xarr.xr9.xc4.q) v(xarr.xr9.xc5.q) v(xarr.xr9.xc6.q) v(xarr.xr9.xc7.q) v(xarr.xr9.xc8.q) v(xarr.xr9.xc9.q) v(xarr.xr9.xc10.q) v(xarr.xr9.xc11.q) v(xarr.xr9.xc12.q) v(xarr.xr9.xc13.q) v(xarr.xr9.xc14.q) v(xarr.xr9.xc15.q) v(xarr.xr10.xc0.q) v(xarr.xr10.xc1.q) v(xarr.xr10.xc2.q) v(xarr.xr10.xc3.q) v(xarr.xr10.xc4.q) v(xarr.xr10.xc5.q) v(xarr.xr10.xc6.q) v(xarr.xr10.xc7.q) v(xarr.xr10.xc8.q) v(xarr.xr10.xc9.q) v(xarr.xr10.xc10.q) v(xarr.xr10.xc11.q) v(xarr.xr10.xc12.q) v(xarr.xr10.xc13.q) v(xarr.xr10.xc14.q) v(xarr.xr10.xc15.q) v(xarr.xr11.xc0.q) v(xarr.xr11.xc1.q) v(xarr.xr11.xc2.q) v(xarr.xr11.xc3.q) v(xarr.xr11.xc4.q) v(xarr.xr11.xc5.q) v(xarr.xr11.xc6.q) v(xarr.xr11.xc7.q) v(xarr.xr11.xc8.q) v(xarr.xr11.xc9.q) v(xarr.xr11.xc10.q) v(xarr.xr11.xc11.q) v(xarr.xr11.xc12.q) v(xarr.xr11.xc13.q) v(xarr.xr11.xc14.q) v(xarr.xr11.xc15.q) v(xarr.xr12.xc0.q) v(xarr.xr12.xc1.q) v(xarr.xr12.xc2.q) v(xarr.xr12.xc3.q) v(xarr.xr12.xc4.q) v(xarr.xr12.xc5.q) v(xarr.xr12.xc6.q) v(xarr.xr12.xc7.q) v(xarr.xr12.xc8.q) v(xarr.xr12.xc9.q) v(xarr.xr12.xc10.q) v(xarr.xr12.xc11.q) v(xarr.xr12.xc12.q) v(xarr.xr12.xc13.q) v(xarr.xr12.xc14.q) v(xarr.xr12.xc15.q) v(xarr.xr13.xc0.q) v(xarr.xr13.xc1.q) v(xarr.xr13.xc2.q) v(xarr.xr13.xc3.q) v(xarr.xr13.xc4.q) v(xarr.xr13.xc5.q) v(xarr.xr13.xc6.q) v(xarr.xr13.xc7.q) v(xarr.xr13.xc8.q) v(xarr.xr13.xc9.q) v(xarr.xr13.xc10.q) v(xarr.xr13.xc11.q) v(xarr.xr13.xc12.q) v(xarr.xr13.xc13.q) v(xarr.xr13.xc14.q) v(xarr.xr13.xc15.q) v(xarr.xr14.xc0.q) v(xarr.xr14.xc1.q) v(xarr.xr14.xc2.q) v(xarr.xr14.xc3.q) v(xarr.xr14.xc4.q) v(xarr.xr14.xc5.q) v(xarr.xr14.xc6.q) v(xarr.xr14.xc7.q) v(xarr.xr14.xc8.q) v(xarr.xr14.xc9.q) v(xarr.xr14.xc10.q) v(xarr.xr14.xc11.q) v(xarr.xr14.xc12.q) v(xarr.xr14.xc13.q) v(xarr.xr14.xc14.q) v(xarr.xr14.xc15.q) v(xarr.xr15.xc0.q) v(xarr.xr15.xc1.q) v(xarr.xr15.xc2.q) v(xarr.xr15.xc3.q) v(xarr.xr15.xc4.q) v(xarr.xr15.xc5.q) v(xarr.xr15.xc6.q) v(xarr.xr15.xc7.q) v(xarr.xr15.xc8.q) v(xarr.xr15.xc9.q) v(xarr.xr15.xc10.q) v(xarr.xr15.xc11.q) v(xarr.xr15.xc12.q) v(xarr.xr15.xc13.q) v(xarr.xr15.xc14.q) v(xarr.xr15.xc15.q)
.save i(vdd) i(vddp) i(vdda)
.tran 20p 460n

* no word line while ISO is high, and the cleared latch stays 0 after ISO falls with CLKA parked high
.meas tran wwl_parked max par('max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(v(wwl0), v(wwl1)), v(wwl2)), v(wwl3)), v(wwl4)), v(wwl5)), v(wwl6)), v(wwl7)), v(wwl8)), v(wwl9)), v(wwl10)), v(wwl11)), v(wwl12)), v(wwl13)), v(wwl14)), v(wwl15))') from=0 to=50n
.meas tran we_after_iso find v(xdec.we) at=45n
.meas tran wwl_iso max par('max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(v(wwl0), v(wwl1)), v(wwl2)), v(wwl3)), v(wwl4)), v(wwl5)), v(wwl6)), v(wwl7)), v(wwl8)), v(wwl9)), v(wwl10)), v(wwl11)), v(wwl12)), v(wwl13)), v(wwl14)), v(wwl15))') from=260n to=310n

* write time, CLKA rising to the storage node at 50%, one rising and one falling bit per write
.meas tran tw_1_rise trig v(clka) val={vdd/2} rise=1 td=70n targ v(xarr.xr5.xc1.q) val={vdd/2} rise=1 td=70n
.meas tran tw_1_fall trig v(clka) val={vdd/2} rise=1 td=70n targ v(xarr.xr5.xc2.q) val={vdd/2} fall=1 td=70n
.meas tran tw_2_rise trig v(clka) val={vdd/2} rise=1 td=120n targ v(xarr.xr10.xc4.q) val={vdd/2} rise=1 td=120n
.meas tran tw_2_fall trig v(clka) val={vdd/2} rise=1 td=120n targ v(xarr.xr10.xc5.q) val={vdd/2} fall=1 td=120n
.meas tran tw_4_rise trig v(clka) val={vdd/2} rise=1 td=220n targ v(xarr.xr15.xc5.q) val={vdd/2} rise=1 td=220n
.meas tran tw_4_fall trig v(clka) val={vdd/2} rise=1 td=220n targ v(xarr.xr15.xc0.q) val={vdd/2} fall=1 td=220n
.meas tran tw_6_rise trig v(clka) val={vdd/2} rise=1 td=320n targ v(xarr.xr0.xc0.q) val={vdd/2} rise=1 td=320n
.meas tran tw_6_fall trig v(clka) val={vdd/2} rise=1 td=320n targ v(xarr.xr0.xc1.q) val={vdd/2} fall=1 td=320n
.meas tran tw_7_rise trig v(clka) val={vdd/2} rise=1 td=370n targ v(xarr.xr5.xc2.q) val={vdd/2} rise=1 td=370n
.meas tran tw_7_fall trig v(clka) val={vdd/2} rise=1 td=370n targ v(xarr.xr5.xc0.q) val={vdd/2} fall=1 td=370n
.meas tran tw_worst param='max(max(max(max(max(max(max(max(max(tw_1_rise, tw_1_fall), tw_2_rise), tw_2_fall), tw_4_rise), tw_4_fall), tw_6_rise), tw_6_fall), tw_7_rise), tw_7_fall)'

* word-line timing of the first write
.meas tran wwl_on trig v(clka) val={vdd/2} rise=1 td=70n targ v(wwl5) val={vdd/2} rise=1 td=70n
.meas tran wwl_off trig v(clka) val={vdd/2} fall=1 td=95n targ v(wwl5) val={vdd/2} fall=1 td=95n
.meas tran wwl_off_low trig v(clka) val={vdd/2} fall=1 td=95n targ v(wwl5) val={vdd/10} fall=1 td=95n

* stored words, checked against the expected contents
.meas tran word5_mid find par('(v(xarr.xr5.xc0.q)>vdd/2)*1+(v(xarr.xr5.xc1.q)>vdd/2)*2+(v(xarr.xr5.xc2.q)>vdd/2)*4+(v(xarr.xr5.xc3.q)>vdd/2)*8+(v(xarr.xr5.xc4.q)>vdd/2)*16+(v(xarr.xr5.xc5.q)>vdd/2)*32+(v(xarr.xr5.xc6.q)>vdd/2)*64+(v(xarr.xr5.xc7.q)>vdd/2)*128+(v(xarr.xr5.xc8.q)>vdd/2)*256+(v(xarr.xr5.xc9.q)>vdd/2)*512+(v(xarr.xr5.xc10.q)>vdd/2)*1024+(v(xarr.xr5.xc11.q)>vdd/2)*2048+(v(xarr.xr5.xc12.q)>vdd/2)*4096+(v(xarr.xr5.xc13.q)>vdd/2)*8192+(v(xarr.xr5.xc14.q)>vdd/2)*16384+(v(xarr.xr5.xc15.q)>vdd/2)*32768') at=120n
.meas tran word0 find par('(v(xarr.xr0.xc0.q)>vdd/2)*1+(v(xarr.xr0.xc1.q)>vdd/2)*2+(v(xarr.xr0.xc2.q)>vdd/2)*4+(v(xarr.xr0.xc3.q)>vdd/2)*8+(v(xarr.xr0.xc4.q)>vdd/2)*16+(v(xarr.xr0.xc5.q)>vdd/2)*32+(v(xarr.xr0.xc6.q)>vdd/2)*64+(v(xarr.xr0.xc7.q)>vdd/2)*128+(v(xarr.xr0.xc8.q)>vdd/2)*256+(v(xarr.xr0.xc9.q)>vdd/2)*512+(v(xarr.xr0.xc10.q)>vdd/2)*1024+(v(xarr.xr0.xc11.q)>vdd/2)*2048+(v(xarr.xr0.xc12.q)>vdd/2)*4096+(v(xarr.xr0.xc13.q)>vdd/2)*8192+(v(xarr.xr0.xc14.q)>vdd/2)*16384+(v(xarr.xr0.xc15.q)>vdd/2)*32768') at=455n
.meas tran word1 find par('(v(xarr.xr1.xc0.q)>vdd/2)*1+(v(xarr.xr1.xc1.q)>vdd/2)*2+(v(xarr.xr1.xc2.q)>vdd/2)*4+(v(xarr.xr1.xc3.q)>vdd/2)*8+(v(xarr.xr1.xc4.q)>vdd/2)*16+(v(xarr.xr1.xc5.q)>vdd/2)*32+(v(xarr.xr1.xc6.q)>vdd/2)*64+(v(xarr.xr1.xc7.q)>vdd/2)*128+(v(xarr.xr1.xc8.q)>vdd/2)*256+(v(xarr.xr1.xc9.q)>vdd/2)*512+(v(xarr.xr1.xc10.q)>vdd/2)*1024+(v(xarr.xr1.xc11.q)>vdd/2)*2048+(v(xarr.xr1.xc12.q)>vdd/2)*4096+(v(xarr.xr1.xc13.q)>vdd/2)*8192+(v(xarr.xr1.xc14.q)>vdd/2)*16384+(v(xarr.xr1.xc15.q)>vdd/2)*32768') at=455n
.meas tran word2 find par('(v(xarr.xr2.xc0.q)>vdd/2)*1+(v(xarr.xr2.xc1.q)>vdd/2)*2+(v(xarr.xr2.xc2.q)>vdd/2)*4+(v(xarr.xr2.xc3.q)>vdd/2)*8+(v(xarr.xr2.xc4.q)>vdd/2)*16+(v(xarr.xr2.xc5.q)>vdd/2)*32+(v(xarr.xr2.xc6.q)>vdd/2)*64+(v(xarr.xr2.xc7.q)>vdd/2)*128+(v(xarr.xr2.xc8.q)>vdd/2)*256+(v(xarr.xr2.xc9.q)>vdd/2)*512+(v(xarr.xr2.xc10.q)>vdd/2)*1024+(v(xarr.xr2.xc11.q)>vdd/2)*2048+(v(xarr.xr2.xc12.q)>vdd/2)*4096+(v(xarr.xr2.xc13.q)>vdd/2)*8192+(v(xarr.xr2.xc14.q)>vdd/2)*16384+(v(xarr.xr2.xc15.q)>vdd/2)*32768') at=455n
.meas tran word3 find par('(v(xarr.xr3.xc0.q)>vdd/2)*1+(v(xarr.xr3.xc1.q)>vdd/2)*2+(v(xarr.xr3.xc2.q)>vdd/2)*4+(v(xarr.xr3.xc3.q)>vdd/2)*8+(v(xarr.xr3.xc4.q)>vdd/2)*16+(v(xarr.xr3.xc5.q)>vdd/2)*32+(v(xarr.xr3.xc6.q)>vdd/2)*64+(v(xarr.xr3.xc7.q)>vdd/2)*128+(v(xarr.xr3.xc8.q)>vdd/2)*256+(v(xarr.xr3.xc9.q)>vdd/2)*512+(v(xarr.xr3.xc10.q)>vdd/2)*1024+(v(xarr.xr3.xc11.q)>vdd/2)*2048+(v(xarr.xr3.xc12.q)>vdd/2)*4096+(v(xarr.xr3.xc13.q)>vdd/2)*8192+(v(xarr.xr3.xc14.q)>vdd/2)*16384+(v(xarr.xr3.xc15.q)>vdd/2)*32768') at=455n
.meas tran word4 find par('(v(xarr.xr4.xc0.q)>vdd/2)*1+(v(xarr.xr4.xc1.q)>vdd/2)*2+(v(xarr.xr4.xc2.q)>vdd/2)*4+(v(xarr.xr4.xc3.q)>vdd/2)*8+(v(xarr.xr4.xc4.q)>vdd/2)*16+(v(xarr.xr4.xc5.q)>vdd/2)*32+(v(xarr.xr4.xc6.q)>vdd/2)*64+(v(xarr.xr4.xc7.q)>vdd/2)*128+(v(xarr.xr4.xc8.q)>vdd/2)*256+(v(xarr.xr4.xc9.q)>vdd/2)*512+(v(xarr.xr4.xc10.q)>vdd/2)*1024+(v(xarr.xr4.xc11.q)>vdd/2)*2048+(v(xarr.xr4.xc12.q)>vdd/2)*4096+(v(xarr.xr4.xc13.q)>vdd/2)*8192+(v(xarr.xr4.xc14.q)>vdd/2)*16384+(v(xarr.xr4.xc15.q)>vdd/2)*32768') at=455n
.meas tran word5 find par('(v(xarr.xr5.xc0.q)>vdd/2)*1+(v(xarr.xr5.xc1.q)>vdd/2)*2+(v(xarr.xr5.xc2.q)>vdd/2)*4+(v(xarr.xr5.xc3.q)>vdd/2)*8+(v(xarr.xr5.xc4.q)>vdd/2)*16+(v(xarr.xr5.xc5.q)>vdd/2)*32+(v(xarr.xr5.xc6.q)>vdd/2)*64+(v(xarr.xr5.xc7.q)>vdd/2)*128+(v(xarr.xr5.xc8.q)>vdd/2)*256+(v(xarr.xr5.xc9.q)>vdd/2)*512+(v(xarr.xr5.xc10.q)>vdd/2)*1024+(v(xarr.xr5.xc11.q)>vdd/2)*2048+(v(xarr.xr5.xc12.q)>vdd/2)*4096+(v(xarr.xr5.xc13.q)>vdd/2)*8192+(v(xarr.xr5.xc14.q)>vdd/2)*16384+(v(xarr.xr5.xc15.q)>vdd/2)*32768') at=455n
.meas tran word6 find par('(v(xarr.xr6.xc0.q)>vdd/2)*1+(v(xarr.xr6.xc1.q)>vdd/2)*2+(v(xarr.xr6.xc2.q)>vdd/2)*4+(v(xarr.xr6.xc3.q)>vdd/2)*8+(v(xarr.xr6.xc4.q)>vdd/2)*16+(v(xarr.xr6.xc5.q)>vdd/2)*32+(v(xarr.xr6.xc6.q)>vdd/2)*64+(v(xarr.xr6.xc7.q)>vdd/2)*128+(v(xarr.xr6.xc8.q)>vdd/2)*256+(v(xarr.xr6.xc9.q)>vdd/2)*512+(v(xarr.xr6.xc10.q)>vdd/2)*1024+(v(xarr.xr6.xc11.q)>vdd/2)*2048+(v(xarr.xr6.xc12.q)>vdd/2)*4096+(v(xarr.xr6.xc13.q)>vdd/2)*8192+(v(xarr.xr6.xc14.q)>vdd/2)*16384+(v(xarr.xr6.xc15.q)>vdd/2)*32768') at=455n
.meas tran word7 find par('(v(xarr.xr7.xc0.q)>vdd/2)*1+(v(xarr.xr7.xc1.q)>vdd/2)*2+(v(xarr.xr7.xc2.q)>vdd/2)*4+(v(xarr.xr7.xc3.q)>vdd/2)*8+(v(xarr.xr7.xc4.q)>vdd/2)*16+(v(xarr.xr7.xc5.q)>vdd/2)*32+(v(xarr.xr7.xc6.q)>vdd/2)*64+(v(xarr.xr7.xc7.q)>vdd/2)*128+(v(xarr.xr7.xc8.q)>vdd/2)*256+(v(xarr.xr7.xc9.q)>vdd/2)*512+(v(xarr.xr7.xc10.q)>vdd/2)*1024+(v(xarr.xr7.xc11.q)>vdd/2)*2048+(v(xarr.xr7.xc12.q)>vdd/2)*4096+(v(xarr.xr7.xc13.q)>vdd/2)*8192+(v(xarr.xr7.xc14.q)>vdd/2)*16384+(v(xarr.xr7.xc15.q)>vdd/2)*32768') at=455n
.meas tran word8 find par('(v(xarr.xr8.xc0.q)>vdd/2)*1+(v(xarr.xr8.xc1.q)>vdd/2)*2+(v(xarr.xr8.xc2.q)>vdd/2)*4+(v(xarr.xr8.xc3.q)>vdd/2)*8+(v(xarr.xr8.xc4.q)>vdd/2)*16+(v(xarr.xr8.xc5.q)>vdd/2)*32+(v(xarr.xr8.xc6.q)>vdd/2)*64+(v(xarr.xr8.xc7.q)>vdd/2)*128+(v(xarr.xr8.xc8.q)>vdd/2)*256+(v(xarr.xr8.xc9.q)>vdd/2)*512+(v(xarr.xr8.xc10.q)>vdd/2)*1024+(v(xarr.xr8.xc11.q)>vdd/2)*2048+(v(xarr.xr8.xc12.q)>vdd/2)*4096+(v(xarr.xr8.xc13.q)>vdd/2)*8192+(v(xarr.xr8.xc14.q)>vdd/2)*16384+(v(xarr.xr8.xc15.q)>vdd/2)*32768') at=455n
.meas tran word9 find par('(v(xarr.xr9.xc0.q)>vdd/2)*1+(v(xarr.xr9.xc1.q)>vdd/2)*2+(v(xarr.xr9.xc2.q)>vdd/2)*4+(v(xarr.xr9.xc3.q)>vdd/2)*8+(v(xarr.xr9.xc4.q)>vdd/2)*16+(v(xarr.xr9.xc5.q)>vdd/2)*32+(v(xarr.xr9.xc6.q)>vdd/2)*64+(v(xarr.xr9.xc7.q)>vdd/2)*128+(v(xarr.xr9.xc8.q)>vdd/2)*256+(v(xarr.xr9.xc9.q)>vdd/2)*512+(v(xarr.xr9.xc10.q)>vdd/2)*1024+(v(xarr.xr9.xc11.q)>vdd/2)*2048+(v(xarr.xr9.xc12.q)>vdd/2)*4096+(v(xarr.xr9.xc13.q)>vdd/2)*8192+(v(xarr.xr9.xc14.q)>vdd/2)*16384+(v(xarr.xr9.xc15.q)>vdd/2)*32768') at=455n
.meas tran word10 find par('(v(xarr.xr10.xc0.q)>vdd/2)*1+(v(xarr.xr10.xc1.q)>vdd/2)*2+(v(xarr.xr10.xc2.q)>vdd/2)*4+(v(xarr.xr10.xc3.q)>vdd/2)*8+(v(xarr.xr10.xc4.q)>vdd/2)*16+(v(xarr.xr10.xc5.q)>vdd/2)*32+(v(xarr.xr10.xc6.q)>vdd/2)*64+(v(xarr.xr10.xc7.q)>vdd/2)*128+(v(xarr.xr10.xc8.q)>vdd/2)*256+(v(xarr.xr10.xc9.q)>vdd/2)*512+(v(xarr.xr10.xc10.q)>vdd/2)*1024+(v(xarr.xr10.xc11.q)>vdd/2)*2048+(v(xarr.xr10.xc12.q)>vdd/2)*4096+(v(xarr.xr10.xc13.q)>vdd/2)*8192+(v(xarr.xr10.xc14.q)>vdd/2)*16384+(v(xarr.xr10.xc15.q)>vdd/2)*32768') at=455n
.meas tran word11 find par('(v(xarr.xr11.xc0.q)>vdd/2)*1+(v(xarr.xr11.xc1.q)>vdd/2)*2+(v(xarr.xr11.xc2.q)>vdd/2)*4+(v(xarr.xr11.xc3.q)>vdd/2)*8+(v(xarr.xr11.xc4.q)>vdd/2)*16+(v(xarr.xr11.xc5.q)>vdd/2)*32+(v(xarr.xr11.xc6.q)>vdd/2)*64+(v(xarr.xr11.xc7.q)>vdd/2)*128+(v(xarr.xr11.xc8.q)>vdd/2)*256+(v(xarr.xr11.xc9.q)>vdd/2)*512+(v(xarr.xr11.xc10.q)>vdd/2)*1024+(v(xarr.xr11.xc11.q)>vdd/2)*2048+(v(xarr.xr11.xc12.q)>vdd/2)*4096+(v(xarr.xr11.xc13.q)>vdd/2)*8192+(v(xarr.xr11.xc14.q)>vdd/2)*16384+(v(xarr.xr11.xc15.q)>vdd/2)*32768') at=455n
.meas tran word12 find par('(v(xarr.xr12.xc0.q)>vdd/2)*1+(v(xarr.xr12.xc1.q)>vdd/2)*2+(v(xarr.xr12.xc2.q)>vdd/2)*4+(v(xarr.xr12.xc3.q)>vdd/2)*8+(v(xarr.xr12.xc4.q)>vdd/2)*16+(v(xarr.xr12.xc5.q)>vdd/2)*32+(v(xarr.xr12.xc6.q)>vdd/2)*64+(v(xarr.xr12.xc7.q)>vdd/2)*128+(v(xarr.xr12.xc8.q)>vdd/2)*256+(v(xarr.xr12.xc9.q)>vdd/2)*512+(v(xarr.xr12.xc10.q)>vdd/2)*1024+(v(xarr.xr12.xc11.q)>vdd/2)*2048+(v(xarr.xr12.xc12.q)>vdd/2)*4096+(v(xarr.xr12.xc13.q)>vdd/2)*8192+(v(xarr.xr12.xc14.q)>vdd/2)*16384+(v(xarr.xr12.xc15.q)>vdd/2)*32768') at=455n
.meas tran word13 find par('(v(xarr.xr13.xc0.q)>vdd/2)*1+(v(xarr.xr13.xc1.q)>vdd/2)*2+(v(xarr.xr13.xc2.q)>vdd/2)*4+(v(xarr.xr13.xc3.q)>vdd/2)*8+(v(xarr.xr13.xc4.q)>vdd/2)*16+(v(xarr.xr13.xc5.q)>vdd/2)*32+(v(xarr.xr13.xc6.q)>vdd/2)*64+(v(xarr.xr13.xc7.q)>vdd/2)*128+(v(xarr.xr13.xc8.q)>vdd/2)*256+(v(xarr.xr13.xc9.q)>vdd/2)*512+(v(xarr.xr13.xc10.q)>vdd/2)*1024+(v(xarr.xr13.xc11.q)>vdd/2)*2048+(v(xarr.xr13.xc12.q)>vdd/2)*4096+(v(xarr.xr13.xc13.q)>vdd/2)*8192+(v(xarr.xr13.xc14.q)>vdd/2)*16384+(v(xarr.xr13.xc15.q)>vdd/2)*32768') at=455n
.meas tran word14 find par('(v(xarr.xr14.xc0.q)>vdd/2)*1+(v(xarr.xr14.xc1.q)>vdd/2)*2+(v(xarr.xr14.xc2.q)>vdd/2)*4+(v(xarr.xr14.xc3.q)>vdd/2)*8+(v(xarr.xr14.xc4.q)>vdd/2)*16+(v(xarr.xr14.xc5.q)>vdd/2)*32+(v(xarr.xr14.xc6.q)>vdd/2)*64+(v(xarr.xr14.xc7.q)>vdd/2)*128+(v(xarr.xr14.xc8.q)>vdd/2)*256+(v(xarr.xr14.xc9.q)>vdd/2)*512+(v(xarr.xr14.xc10.q)>vdd/2)*1024+(v(xarr.xr14.xc11.q)>vdd/2)*2048+(v(xarr.xr14.xc12.q)>vdd/2)*4096+(v(xarr.xr14.xc13.q)>vdd/2)*8192+(v(xarr.xr14.xc14.q)>vdd/2)*16384+(v(xarr.xr14.xc15.q)>vdd/2)*32768') at=455n
.meas tran word15 find par('(v(xarr.xr15.xc0.q)>vdd/2)*1+(v(xarr.xr15.xc1.q)>vdd/2)*2+(v(xarr.xr15.xc2.q)>vdd/2)*4+(v(xarr.xr15.xc3.q)>vdd/2)*8+(v(xarr.xr15.xc4.q)>vdd/2)*16+(v(xarr.xr15.xc5.q)>vdd/2)*32+(v(xarr.xr15.xc6.q)>vdd/2)*64+(v(xarr.xr15.xc7.q)>vdd/2)*128+(v(xarr.xr15.xc8.q)>vdd/2)*256+(v(xarr.xr15.xc9.q)>vdd/2)*512+(v(xarr.xr15.xc10.q)>vdd/2)*1024+(v(xarr.xr15.xc11.q)>vdd/2)*2048+(v(xarr.xr15.xc12.q)>vdd/2)*4096+(v(xarr.xr15.xc13.q)>vdd/2)*8192+(v(xarr.xr15.xc14.q)>vdd/2)*16384+(v(xarr.xr15.xc15.q)>vdd/2)*32768') at=455n
.meas tran errors param='(word5_mid != 42435) + (word0 != 38505) + (word1 != 21845) + (word2 != 43690) + (word3 != 21845) + (word4 != 43690) + (word5 != 23100) + (word6 != 43690) + (word7 != 21845) + (word8 != 43690) + (word9 != 21845) + (word10 != 15450) + (word11 != 21845) + (word12 != 43690) + (word13 != 21845) + (word14 != 43690) + (word15 != 4080) + (wwl_parked > 0.1) + (wwl_iso > 0.1) + (we_after_iso > 0.1)'

* supply current over the clocked cycles
.meas tran i_vdd avg par('-i(vdd)') from=50n to=450n
.meas tran i_vddp avg i(vddp) from=50n to=450n
.meas tran i_vdda avg i(vdda) from=50n to=450n
.end
