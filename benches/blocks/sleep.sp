sleep block clamp start-up with the array as its load
.include corner.inc
.include sg13g2_stdcell.spice
.include ../../build/xschem/issra_bitcell.spice
.include ../../build/xschem/issra_sleep.spice
.include ../../spice/issra_array.sp
.csparam vdd={vdd}
.param awake=1
.options method=gear reltol=1e-4

* supplies
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}

* power-gating controls through kit buffers, periphery first and the array one cycle later
vperiph_off periph_off_drive 0 pwl(0 {vdd*(1-awake)} 10n {vdd*(1-awake)} 10.1n {vdd})
varray_off array_off_drive 0 pwl(0 {vdd*(1-awake)} 60n {vdd*(1-awake)} 60.1n {vdd})
xbperiph_off periph_off periph_off_drive vbench 0 sg13g2_buf_1
xbarray_off array_off array_off_drive vbench 0 sg13g2_buf_1

* place the sleep block by name, so that the deck follows its schematic
* VDDP carries only the header's drain here, the core sleep bench loads it with the periphery
xsleep periph_off array_off vdd vddp vdda 0 issra_sleep

* hold every word line off as the always-on isolation gates do
vwl_off wl_off_drive 0 0
vrwlb_on rwlb_on_drive 0 {vdd}
xbwl_off wl_off wl_off_drive vbench 0 sg13g2_buf_1
xbrwlb_on rwlb_on rwlb_on_drive vbench 0 sg13g2_buf_1

* the array with floating bitlines, as left by the collapsed periphery
xarr
+ wbl0 wbl1 wbl2 wbl3 wbl4 wbl5 wbl6 wbl7 wbl8 wbl9 wbl10 wbl11 wbl12 wbl13 wbl14 wbl15
+ wblb0 wblb1 wblb2 wblb3 wblb4 wblb5 wblb6 wblb7 wblb8 wblb9 wblb10 wblb11 wblb12 wblb13 wblb14 wblb15
+ rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15
+ wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off
+ wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off
+ wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off
+ rwlb_on rwlb_on rwlb_on rwlb_on rwlb_on rwlb_on rwlb_on rwlb_on rwlb_on rwlb_on rwlb_on rwlb_on rwlb_on rwlb_on rwlb_on rwlb_on
+ vdda 0 issra_array

* hold the low storage node of every cell at 0 through the operating point
* .ic is used because gmin stepping drops a .nodeset and leaves the cells metastable
.ic v(xarr.xr0.xc0.q)=0 v(xarr.xr0.xc1.q)=0 v(xarr.xr0.xc2.qb)=0 v(xarr.xr0.xc3.q)=0 v(xarr.xr0.xc4.qb)=0 v(xarr.xr0.xc5.qb)=0 v(xarr.xr0.xc6.qb)=0 v(xarr.xr0.xc7.qb)=0
+ v(xarr.xr0.xc8.q)=0 v(xarr.xr0.xc9.q)=0 v(xarr.xr0.xc10.qb)=0 v(xarr.xr0.xc11.q)=0 v(xarr.xr0.xc12.qb)=0 v(xarr.xr0.xc13.qb)=0 v(xarr.xr0.xc14.q)=0 v(xarr.xr0.xc15.qb)=0
.ic v(xarr.xr1.xc0.qb)=0 v(xarr.xr1.xc1.q)=0 v(xarr.xr1.xc2.q)=0 v(xarr.xr1.xc3.qb)=0 v(xarr.xr1.xc4.q)=0 v(xarr.xr1.xc5.q)=0 v(xarr.xr1.xc6.q)=0 v(xarr.xr1.xc7.q)=0
+ v(xarr.xr1.xc8.qb)=0 v(xarr.xr1.xc9.q)=0 v(xarr.xr1.xc10.qb)=0 v(xarr.xr1.xc11.q)=0 v(xarr.xr1.xc12.q)=0 v(xarr.xr1.xc13.qb)=0 v(xarr.xr1.xc14.qb)=0 v(xarr.xr1.xc15.q)=0
.ic v(xarr.xr2.xc0.qb)=0 v(xarr.xr2.xc1.q)=0 v(xarr.xr2.xc2.q)=0 v(xarr.xr2.xc3.qb)=0 v(xarr.xr2.xc4.qb)=0 v(xarr.xr2.xc5.q)=0 v(xarr.xr2.xc6.qb)=0 v(xarr.xr2.xc7.q)=0
+ v(xarr.xr2.xc8.q)=0 v(xarr.xr2.xc9.qb)=0 v(xarr.xr2.xc10.q)=0 v(xarr.xr2.xc11.qb)=0 v(xarr.xr2.xc12.qb)=0 v(xarr.xr2.xc13.q)=0 v(xarr.xr2.xc14.qb)=0 v(xarr.xr2.xc15.qb)=0
.ic v(xarr.xr3.xc0.qb)=0 v(xarr.xr3.xc1.qb)=0 v(xarr.xr3.xc2.q)=0 v(xarr.xr3.xc3.qb)=0 v(xarr.xr3.xc4.q)=0 v(xarr.xr3.xc5.qb)=0 v(xarr.xr3.xc6.qb)=0 v(xarr.xr3.xc7.q)=0
+ v(xarr.xr3.xc8.qb)=0 v(xarr.xr3.xc9.qb)=0 v(xarr.xr3.xc10.q)=0 v(xarr.xr3.xc11.qb)=0 v(xarr.xr3.xc12.q)=0 v(xarr.xr3.xc13.q)=0 v(xarr.xr3.xc14.qb)=0 v(xarr.xr3.xc15.qb)=0
.ic v(xarr.xr4.xc0.qb)=0 v(xarr.xr4.xc1.q)=0 v(xarr.xr4.xc2.qb)=0 v(xarr.xr4.xc3.q)=0 v(xarr.xr4.xc4.qb)=0 v(xarr.xr4.xc5.qb)=0 v(xarr.xr4.xc6.q)=0 v(xarr.xr4.xc7.q)=0
+ v(xarr.xr4.xc8.q)=0 v(xarr.xr4.xc9.q)=0 v(xarr.xr4.xc10.q)=0 v(xarr.xr4.xc11.q)=0 v(xarr.xr4.xc12.qb)=0 v(xarr.xr4.xc13.qb)=0 v(xarr.xr4.xc14.qb)=0 v(xarr.xr4.xc15.qb)=0
.ic v(xarr.xr5.xc0.qb)=0 v(xarr.xr5.xc1.q)=0 v(xarr.xr5.xc2.qb)=0 v(xarr.xr5.xc3.q)=0 v(xarr.xr5.xc4.q)=0 v(xarr.xr5.xc5.qb)=0 v(xarr.xr5.xc6.q)=0 v(xarr.xr5.xc7.qb)=0
+ v(xarr.xr5.xc8.qb)=0 v(xarr.xr5.xc9.q)=0 v(xarr.xr5.xc10.qb)=0 v(xarr.xr5.xc11.qb)=0 v(xarr.xr5.xc12.qb)=0 v(xarr.xr5.xc13.qb)=0 v(xarr.xr5.xc14.qb)=0 v(xarr.xr5.xc15.q)=0
.ic v(xarr.xr6.xc0.qb)=0 v(xarr.xr6.xc1.qb)=0 v(xarr.xr6.xc2.q)=0 v(xarr.xr6.xc3.q)=0 v(xarr.xr6.xc4.q)=0 v(xarr.xr6.xc5.q)=0 v(xarr.xr6.xc6.q)=0 v(xarr.xr6.xc7.qb)=0
+ v(xarr.xr6.xc8.q)=0 v(xarr.xr6.xc9.q)=0 v(xarr.xr6.xc10.q)=0 v(xarr.xr6.xc11.q)=0 v(xarr.xr6.xc12.qb)=0 v(xarr.xr6.xc13.q)=0 v(xarr.xr6.xc14.qb)=0 v(xarr.xr6.xc15.q)=0
.ic v(xarr.xr7.xc0.qb)=0 v(xarr.xr7.xc1.q)=0 v(xarr.xr7.xc2.q)=0 v(xarr.xr7.xc3.qb)=0 v(xarr.xr7.xc4.qb)=0 v(xarr.xr7.xc5.q)=0 v(xarr.xr7.xc6.q)=0 v(xarr.xr7.xc7.q)=0
+ v(xarr.xr7.xc8.qb)=0 v(xarr.xr7.xc9.q)=0 v(xarr.xr7.xc10.qb)=0 v(xarr.xr7.xc11.qb)=0 v(xarr.xr7.xc12.qb)=0 v(xarr.xr7.xc13.qb)=0 v(xarr.xr7.xc14.qb)=0 v(xarr.xr7.xc15.qb)=0
.ic v(xarr.xr8.xc0.q)=0 v(xarr.xr8.xc1.q)=0 v(xarr.xr8.xc2.qb)=0 v(xarr.xr8.xc3.qb)=0 v(xarr.xr8.xc4.qb)=0 v(xarr.xr8.xc5.qb)=0 v(xarr.xr8.xc6.q)=0 v(xarr.xr8.xc7.qb)=0
+ v(xarr.xr8.xc8.q)=0 v(xarr.xr8.xc9.qb)=0 v(xarr.xr8.xc10.q)=0 v(xarr.xr8.xc11.qb)=0 v(xarr.xr8.xc12.q)=0 v(xarr.xr8.xc13.q)=0 v(xarr.xr8.xc14.q)=0 v(xarr.xr8.xc15.qb)=0
.ic v(xarr.xr9.xc0.q)=0 v(xarr.xr9.xc1.q)=0 v(xarr.xr9.xc2.q)=0 v(xarr.xr9.xc3.qb)=0 v(xarr.xr9.xc4.qb)=0 v(xarr.xr9.xc5.q)=0 v(xarr.xr9.xc6.qb)=0 v(xarr.xr9.xc7.q)=0
+ v(xarr.xr9.xc8.q)=0 v(xarr.xr9.xc9.qb)=0 v(xarr.xr9.xc10.qb)=0 v(xarr.xr9.xc11.qb)=0 v(xarr.xr9.xc12.q)=0 v(xarr.xr9.xc13.qb)=0 v(xarr.xr9.xc14.q)=0 v(xarr.xr9.xc15.q)=0
.ic v(xarr.xr10.xc0.q)=0 v(xarr.xr10.xc1.qb)=0 v(xarr.xr10.xc2.q)=0 v(xarr.xr10.xc3.q)=0 v(xarr.xr10.xc4.qb)=0 v(xarr.xr10.xc5.qb)=0 v(xarr.xr10.xc6.q)=0 v(xarr.xr10.xc7.qb)=0
+ v(xarr.xr10.xc8.qb)=0 v(xarr.xr10.xc9.q)=0 v(xarr.xr10.xc10.q)=0 v(xarr.xr10.xc11.q)=0 v(xarr.xr10.xc12.q)=0 v(xarr.xr10.xc13.qb)=0 v(xarr.xr10.xc14.q)=0 v(xarr.xr10.xc15.q)=0
.ic v(xarr.xr11.xc0.qb)=0 v(xarr.xr11.xc1.q)=0 v(xarr.xr11.xc2.qb)=0 v(xarr.xr11.xc3.q)=0 v(xarr.xr11.xc4.q)=0 v(xarr.xr11.xc5.qb)=0 v(xarr.xr11.xc6.q)=0 v(xarr.xr11.xc7.qb)=0
+ v(xarr.xr11.xc8.q)=0 v(xarr.xr11.xc9.qb)=0 v(xarr.xr11.xc10.qb)=0 v(xarr.xr11.xc11.qb)=0 v(xarr.xr11.xc12.q)=0 v(xarr.xr11.xc13.qb)=0 v(xarr.xr11.xc14.qb)=0 v(xarr.xr11.xc15.qb)=0
.ic v(xarr.xr12.xc0.q)=0 v(xarr.xr12.xc1.q)=0 v(xarr.xr12.xc2.q)=0 v(xarr.xr12.xc3.qb)=0 v(xarr.xr12.xc4.q)=0 v(xarr.xr12.xc5.qb)=0 v(xarr.xr12.xc6.qb)=0 v(xarr.xr12.xc7.q)=0
+ v(xarr.xr12.xc8.qb)=0 v(xarr.xr12.xc9.q)=0 v(xarr.xr12.xc10.qb)=0 v(xarr.xr12.xc11.qb)=0 v(xarr.xr12.xc12.qb)=0 v(xarr.xr12.xc13.q)=0 v(xarr.xr12.xc14.q)=0 v(xarr.xr12.xc15.q)=0
.ic v(xarr.xr13.xc0.q)=0 v(xarr.xr13.xc1.q)=0 v(xarr.xr13.xc2.q)=0 v(xarr.xr13.xc3.q)=0 v(xarr.xr13.xc4.q)=0 v(xarr.xr13.xc5.qb)=0 v(xarr.xr13.xc6.qb)=0 v(xarr.xr13.xc7.qb)=0
+ v(xarr.xr13.xc8.qb)=0 v(xarr.xr13.xc9.qb)=0 v(xarr.xr13.xc10.qb)=0 v(xarr.xr13.xc11.q)=0 v(xarr.xr13.xc12.qb)=0 v(xarr.xr13.xc13.q)=0 v(xarr.xr13.xc14.qb)=0 v(xarr.xr13.xc15.q)=0
.ic v(xarr.xr14.xc0.q)=0 v(xarr.xr14.xc1.qb)=0 v(xarr.xr14.xc2.q)=0 v(xarr.xr14.xc3.qb)=0 v(xarr.xr14.xc4.q)=0 v(xarr.xr14.xc5.qb)=0 v(xarr.xr14.xc6.q)=0 v(xarr.xr14.xc7.q)=0
+ v(xarr.xr14.xc8.qb)=0 v(xarr.xr14.xc9.q)=0 v(xarr.xr14.xc10.qb)=0 v(xarr.xr14.xc11.q)=0 v(xarr.xr14.xc12.q)=0 v(xarr.xr14.xc13.q)=0 v(xarr.xr14.xc14.qb)=0 v(xarr.xr14.xc15.qb)=0
.ic v(xarr.xr15.xc0.qb)=0 v(xarr.xr15.xc1.q)=0 v(xarr.xr15.xc2.qb)=0 v(xarr.xr15.xc3.qb)=0 v(xarr.xr15.xc4.q)=0 v(xarr.xr15.xc5.q)=0 v(xarr.xr15.xc6.qb)=0 v(xarr.xr15.xc7.q)=0
+ v(xarr.xr15.xc8.q)=0 v(xarr.xr15.xc9.q)=0 v(xarr.xr15.xc10.qb)=0 v(xarr.xr15.xc11.q)=0 v(xarr.xr15.xc12.q)=0 v(xarr.xr15.xc13.q)=0 v(xarr.xr15.xc14.q)=0 v(xarr.xr15.xc15.qb)=0

.save v(vdda) v(array_off) i(vdd)
.save v(xarr.xr0.xc0.q) v(xarr.xr0.xc0.qb) v(xarr.xr0.xc1.q) v(xarr.xr0.xc1.qb) v(xarr.xr0.xc2.q) v(xarr.xr0.xc2.qb) v(xarr.xr0.xc3.q) v(xarr.xr0.xc3.qb) v(xarr.xr0.xc4.q) v(xarr.xr0.xc4.qb) v(xarr.xr0.xc5.q) v(xarr.xr0.xc5.qb) v(xarr.xr0.xc6.q) v(xarr.xr0.xc6.qb) v(xarr.xr0.xc7.q) v(xarr.xr0.xc7.qb) v(xarr.xr0.xc8.q) v(xarr.xr0.xc8.qb) v(xarr.xr0.xc9.q) v(xarr.xr0.xc9.qb) v(xarr.xr0.xc10.q) v(xarr.xr0.xc10.qb) v(xarr.xr0.xc11.q) v(xarr.xr0.xc11.qb) v(xarr.xr0.xc12.q) v(xarr.xr0.xc12.qb) v(xarr.xr0.xc13.q) v(xarr.xr0.xc13.qb) v(xarr.xr0.xc14.q) v(xarr.xr0.xc14.qb) v(xarr.xr0.xc15.q) v(xarr.xr0.xc15.qb)
.save v(xarr.xr1.xc0.q) v(xarr.xr1.xc0.qb) v(xarr.xr1.xc1.q) v(xarr.xr1.xc1.qb) v(xarr.xr1.xc2.q) v(xarr.xr1.xc2.qb) v(xarr.xr1.xc3.q) v(xarr.xr1.xc3.qb) v(xarr.xr1.xc4.q) v(xarr.xr1.xc4.qb) v(xarr.xr1.xc5.q) v(xarr.xr1.xc5.qb) v(xarr.xr1.xc6.q) v(xarr.xr1.xc6.qb) v(xarr.xr1.xc7.q) v(xarr.xr1.xc7.qb) v(xarr.xr1.xc8.q) v(xarr.xr1.xc8.qb) v(xarr.xr1.xc9.q) v(xarr.xr1.xc9.qb) v(xarr.xr1.xc10.q) v(xarr.xr1.xc10.qb) v(xarr.xr1.xc11.q) v(xarr.xr1.xc11.qb) v(xarr.xr1.xc12.q) v(xarr.xr1.xc12.qb) v(xarr.xr1.xc13.q) v(xarr.xr1.xc13.qb) v(xarr.xr1.xc14.q) v(xarr.xr1.xc14.qb) v(xarr.xr1.xc15.q) v(xarr.xr1.xc15.qb)
.save v(xarr.xr2.xc0.q) v(xarr.xr2.xc0.qb) v(xarr.xr2.xc1.q) v(xarr.xr2.xc1.qb) v(xarr.xr2.xc2.q) v(xarr.xr2.xc2.qb) v(xarr.xr2.xc3.q) v(xarr.xr2.xc3.qb) v(xarr.xr2.xc4.q) v(xarr.xr2.xc4.qb) v(xarr.xr2.xc5.q) v(xarr.xr2.xc5.qb) v(xarr.xr2.xc6.q) v(xarr.xr2.xc6.qb) v(xarr.xr2.xc7.q) v(xarr.xr2.xc7.qb) v(xarr.xr2.xc8.q) v(xarr.xr2.xc8.qb) v(xarr.xr2.xc9.q) v(xarr.xr2.xc9.qb) v(xarr.xr2.xc10.q) v(xarr.xr2.xc10.qb) v(xarr.xr2.xc11.q) v(xarr.xr2.xc11.qb) v(xarr.xr2.xc12.q) v(xarr.xr2.xc12.qb) v(xarr.xr2.xc13.q) v(xarr.xr2.xc13.qb) v(xarr.xr2.xc14.q) v(xarr.xr2.xc14.qb) v(xarr.xr2.xc15.q) v(xarr.xr2.xc15.qb)
.save v(xarr.xr3.xc0.q) v(xarr.xr3.xc0.qb) v(xarr.xr3.xc1.q) v(xarr.xr3.xc1.qb) v(xarr.xr3.xc2.q) v(xarr.xr3.xc2.qb) v(xarr.xr3.xc3.q) v(xarr.xr3.xc3.qb) v(xarr.xr3.xc4.q) v(xarr.xr3.xc4.qb) v(xarr.xr3.xc5.q) v(xarr.xr3.xc5.qb) v(xarr.xr3.xc6.q) v(xarr.xr3.xc6.qb) v(xarr.xr3.xc7.q) v(xarr.xr3.xc7.qb) v(xarr.xr3.xc8.q) v(xarr.xr3.xc8.qb) v(xarr.xr3.xc9.q) v(xarr.xr3.xc9.qb) v(xarr.xr3.xc10.q) v(xarr.xr3.xc10.qb) v(xarr.xr3.xc11.q) v(xarr.xr3.xc11.qb) v(xarr.xr3.xc12.q) v(xarr.xr3.xc12.qb) v(xarr.xr3.xc13.q) v(xarr.xr3.xc13.qb) v(xarr.xr3.xc14.q) v(xarr.xr3.xc14.qb) v(xarr.xr3.xc15.q) v(xarr.xr3.xc15.qb)
.save v(xarr.xr4.xc0.q) v(xarr.xr4.xc0.qb) v(xarr.xr4.xc1.q) v(xarr.xr4.xc1.qb) v(xarr.xr4.xc2.q) v(xarr.xr4.xc2.qb) v(xarr.xr4.xc3.q) v(xarr.xr4.xc3.qb) v(xarr.xr4.xc4.q) v(xarr.xr4.xc4.qb) v(xarr.xr4.xc5.q) v(xarr.xr4.xc5.qb) v(xarr.xr4.xc6.q) v(xarr.xr4.xc6.qb) v(xarr.xr4.xc7.q) v(xarr.xr4.xc7.qb) v(xarr.xr4.xc8.q) v(xarr.xr4.xc8.qb) v(xarr.xr4.xc9.q) v(xarr.xr4.xc9.qb) v(xarr.xr4.xc10.q) v(xarr.xr4.xc10.qb) v(xarr.xr4.xc11.q) v(xarr.xr4.xc11.qb) v(xarr.xr4.xc12.q) v(xarr.xr4.xc12.qb) v(xarr.xr4.xc13.q) v(xarr.xr4.xc13.qb) v(xarr.xr4.xc14.q) v(xarr.xr4.xc14.qb) v(xarr.xr4.xc15.q) v(xarr.xr4.xc15.qb)
.save v(xarr.xr5.xc0.q) v(xarr.xr5.xc0.qb) v(xarr.xr5.xc1.q) v(xarr.xr5.xc1.qb) v(xarr.xr5.xc2.q) v(xarr.xr5.xc2.qb) v(xarr.xr5.xc3.q) v(xarr.xr5.xc3.qb) v(xarr.xr5.xc4.q) v(xarr.xr5.xc4.qb) v(xarr.xr5.xc5.q) v(xarr.xr5.xc5.qb) v(xarr.xr5.xc6.q) v(xarr.xr5.xc6.qb) v(xarr.xr5.xc7.q) v(xarr.xr5.xc7.qb) v(xarr.xr5.xc8.q) v(xarr.xr5.xc8.qb) v(xarr.xr5.xc9.q) v(xarr.xr5.xc9.qb) v(xarr.xr5.xc10.q) v(xarr.xr5.xc10.qb) v(xarr.xr5.xc11.q) v(xarr.xr5.xc11.qb) v(xarr.xr5.xc12.q) v(xarr.xr5.xc12.qb) v(xarr.xr5.xc13.q) v(xarr.xr5.xc13.qb) v(xarr.xr5.xc14.q) v(xarr.xr5.xc14.qb) v(xarr.xr5.xc15.q) v(xarr.xr5.xc15.qb)
.save v(xarr.xr6.xc0.q) v(xarr.xr6.xc0.qb) v(xarr.xr6.xc1.q) v(xarr.xr6.xc1.qb) v(xarr.xr6.xc2.q) v(xarr.xr6.xc2.qb) v(xarr.xr6.xc3.q) v(xarr.xr6.xc3.qb) v(xarr.xr6.xc4.q) v(xarr.xr6.xc4.qb) v(xarr.xr6.xc5.q) v(xarr.xr6.xc5.qb) v(xarr.xr6.xc6.q) v(xarr.xr6.xc6.qb) v(xarr.xr6.xc7.q) v(xarr.xr6.xc7.qb) v(xarr.xr6.xc8.q) v(xarr.xr6.xc8.qb) v(xarr.xr6.xc9.q) v(xarr.xr6.xc9.qb) v(xarr.xr6.xc10.q) v(xarr.xr6.xc10.qb) v(xarr.xr6.xc11.q) v(xarr.xr6.xc11.qb) v(xarr.xr6.xc12.q) v(xarr.xr6.xc12.qb) v(xarr.xr6.xc13.q) v(xarr.xr6.xc13.qb) v(xarr.xr6.xc14.q) v(xarr.xr6.xc14.qb) v(xarr.xr6.xc15.q) v(xarr.xr6.xc15.qb)
.save v(xarr.xr7.xc0.q) v(xarr.xr7.xc0.qb) v(xarr.xr7.xc1.q) v(xarr.xr7.xc1.qb) v(xarr.xr7.xc2.q) v(xarr.xr7.xc2.qb) v(xarr.xr7.xc3.q) v(xarr.xr7.xc3.qb) v(xarr.xr7.xc4.q) v(xarr.xr7.xc4.qb) v(xarr.xr7.xc5.q) v(xarr.xr7.xc5.qb) v(xarr.xr7.xc6.q) v(xarr.xr7.xc6.qb) v(xarr.xr7.xc7.q) v(xarr.xr7.xc7.qb) v(xarr.xr7.xc8.q) v(xarr.xr7.xc8.qb) v(xarr.xr7.xc9.q) v(xarr.xr7.xc9.qb) v(xarr.xr7.xc10.q) v(xarr.xr7.xc10.qb) v(xarr.xr7.xc11.q) v(xarr.xr7.xc11.qb) v(xarr.xr7.xc12.q) v(xarr.xr7.xc12.qb) v(xarr.xr7.xc13.q) v(xarr.xr7.xc13.qb) v(xarr.xr7.xc14.q) v(xarr.xr7.xc14.qb) v(xarr.xr7.xc15.q) v(xarr.xr7.xc15.qb)
.save v(xarr.xr8.xc0.q) v(xarr.xr8.xc0.qb) v(xarr.xr8.xc1.q) v(xarr.xr8.xc1.qb) v(xarr.xr8.xc2.q) v(xarr.xr8.xc2.qb) v(xarr.xr8.xc3.q) v(xarr.xr8.xc3.qb) v(xarr.xr8.xc4.q) v(xarr.xr8.xc4.qb) v(xarr.xr8.xc5.q) v(xarr.xr8.xc5.qb) v(xarr.xr8.xc6.q) v(xarr.xr8.xc6.qb) v(xarr.xr8.xc7.q) v(xarr.xr8.xc7.qb) v(xarr.xr8.xc8.q) v(xarr.xr8.xc8.qb) v(xarr.xr8.xc9.q) v(xarr.xr8.xc9.qb) v(xarr.xr8.xc10.q) v(xarr.xr8.xc10.qb) v(xarr.xr8.xc11.q) v(xarr.xr8.xc11.qb) v(xarr.xr8.xc12.q) v(xarr.xr8.xc12.qb) v(xarr.xr8.xc13.q) v(xarr.xr8.xc13.qb) v(xarr.xr8.xc14.q) v(xarr.xr8.xc14.qb) v(xarr.xr8.xc15.q) v(xarr.xr8.xc15.qb)
.save v(xarr.xr9.xc0.q) v(xarr.xr9.xc0.qb) v(xarr.xr9.xc1.q) v(xarr.xr9.xc1.qb) v(xarr.xr9.xc2.q) v(xarr.xr9.xc2.qb) v(xarr.xr9.xc3.q) v(xarr.xr9.xc3.qb) v(xarr.xr9.xc4.q) v(xarr.xr9.xc4.qb) v(xarr.xr9.xc5.q) v(xarr.xr9.xc5.qb) v(xarr.xr9.xc6.q) v(xarr.xr9.xc6.qb) v(xarr.xr9.xc7.q) v(xarr.xr9.xc7.qb) v(xarr.xr9.xc8.q) v(xarr.xr9.xc8.qb) v(xarr.xr9.xc9.q) v(xarr.xr9.xc9.qb) v(xarr.xr9.xc10.q) v(xarr.xr9.xc10.qb) v(xarr.xr9.xc11.q) v(xarr.xr9.xc11.qb) v(xarr.xr9.xc12.q) v(xarr.xr9.xc12.qb) v(xarr.xr9.xc13.q) v(xarr.xr9.xc13.qb) v(xarr.xr9.xc14.q) v(xarr.xr9.xc14.qb) v(xarr.xr9.xc15.q) v(xarr.xr9.xc15.qb)
.save v(xarr.xr10.xc0.q) v(xarr.xr10.xc0.qb) v(xarr.xr10.xc1.q) v(xarr.xr10.xc1.qb) v(xarr.xr10.xc2.q) v(xarr.xr10.xc2.qb) v(xarr.xr10.xc3.q) v(xarr.xr10.xc3.qb) v(xarr.xr10.xc4.q) v(xarr.xr10.xc4.qb) v(xarr.xr10.xc5.q) v(xarr.xr10.xc5.qb) v(xarr.xr10.xc6.q) v(xarr.xr10.xc6.qb) v(xarr.xr10.xc7.q) v(xarr.xr10.xc7.qb) v(xarr.xr10.xc8.q) v(xarr.xr10.xc8.qb) v(xarr.xr10.xc9.q) v(xarr.xr10.xc9.qb) v(xarr.xr10.xc10.q) v(xarr.xr10.xc10.qb) v(xarr.xr10.xc11.q) v(xarr.xr10.xc11.qb) v(xarr.xr10.xc12.q) v(xarr.xr10.xc12.qb) v(xarr.xr10.xc13.q) v(xarr.xr10.xc13.qb) v(xarr.xr10.xc14.q) v(xarr.xr10.xc14.qb) v(xarr.xr10.xc15.q) v(xarr.xr10.xc15.qb)
.save v(xarr.xr11.xc0.q) v(xarr.xr11.xc0.qb) v(xarr.xr11.xc1.q) v(xarr.xr11.xc1.qb) v(xarr.xr11.xc2.q) v(xarr.xr11.xc2.qb) v(xarr.xr11.xc3.q) v(xarr.xr11.xc3.qb) v(xarr.xr11.xc4.q) v(xarr.xr11.xc4.qb) v(xarr.xr11.xc5.q) v(xarr.xr11.xc5.qb) v(xarr.xr11.xc6.q) v(xarr.xr11.xc6.qb) v(xarr.xr11.xc7.q) v(xarr.xr11.xc7.qb) v(xarr.xr11.xc8.q) v(xarr.xr11.xc8.qb) v(xarr.xr11.xc9.q) v(xarr.xr11.xc9.qb) v(xarr.xr11.xc10.q) v(xarr.xr11.xc10.qb) v(xarr.xr11.xc11.q) v(xarr.xr11.xc11.qb) v(xarr.xr11.xc12.q) v(xarr.xr11.xc12.qb) v(xarr.xr11.xc13.q) v(xarr.xr11.xc13.qb) v(xarr.xr11.xc14.q) v(xarr.xr11.xc14.qb) v(xarr.xr11.xc15.q) v(xarr.xr11.xc15.qb)
.save v(xarr.xr12.xc0.q) v(xarr.xr12.xc0.qb) v(xarr.xr12.xc1.q) v(xarr.xr12.xc1.qb) v(xarr.xr12.xc2.q) v(xarr.xr12.xc2.qb) v(xarr.xr12.xc3.q) v(xarr.xr12.xc3.qb) v(xarr.xr12.xc4.q) v(xarr.xr12.xc4.qb) v(xarr.xr12.xc5.q) v(xarr.xr12.xc5.qb) v(xarr.xr12.xc6.q) v(xarr.xr12.xc6.qb) v(xarr.xr12.xc7.q) v(xarr.xr12.xc7.qb) v(xarr.xr12.xc8.q) v(xarr.xr12.xc8.qb) v(xarr.xr12.xc9.q) v(xarr.xr12.xc9.qb) v(xarr.xr12.xc10.q) v(xarr.xr12.xc10.qb) v(xarr.xr12.xc11.q) v(xarr.xr12.xc11.qb) v(xarr.xr12.xc12.q) v(xarr.xr12.xc12.qb) v(xarr.xr12.xc13.q) v(xarr.xr12.xc13.qb) v(xarr.xr12.xc14.q) v(xarr.xr12.xc14.qb) v(xarr.xr12.xc15.q) v(xarr.xr12.xc15.qb)
.save v(xarr.xr13.xc0.q) v(xarr.xr13.xc0.qb) v(xarr.xr13.xc1.q) v(xarr.xr13.xc1.qb) v(xarr.xr13.xc2.q) v(xarr.xr13.xc2.qb) v(xarr.xr13.xc3.q) v(xarr.xr13.xc3.qb) v(xarr.xr13.xc4.q) v(xarr.xr13.xc4.qb) v(xarr.xr13.xc5.q) v(xarr.xr13.xc5.qb) v(xarr.xr13.xc6.q) v(xarr.xr13.xc6.qb) v(xarr.xr13.xc7.q) v(xarr.xr13.xc7.qb) v(xarr.xr13.xc8.q) v(xarr.xr13.xc8.qb) v(xarr.xr13.xc9.q) v(xarr.xr13.xc9.qb) v(xarr.xr13.xc10.q) v(xarr.xr13.xc10.qb) v(xarr.xr13.xc11.q) v(xarr.xr13.xc11.qb) v(xarr.xr13.xc12.q) v(xarr.xr13.xc12.qb) v(xarr.xr13.xc13.q) v(xarr.xr13.xc13.qb) v(xarr.xr13.xc14.q) v(xarr.xr13.xc14.qb) v(xarr.xr13.xc15.q) v(xarr.xr13.xc15.qb)
.save v(xarr.xr14.xc0.q) v(xarr.xr14.xc0.qb) v(xarr.xr14.xc1.q) v(xarr.xr14.xc1.qb) v(xarr.xr14.xc2.q) v(xarr.xr14.xc2.qb) v(xarr.xr14.xc3.q) v(xarr.xr14.xc3.qb) v(xarr.xr14.xc4.q) v(xarr.xr14.xc4.qb) v(xarr.xr14.xc5.q) v(xarr.xr14.xc5.qb) v(xarr.xr14.xc6.q) v(xarr.xr14.xc6.qb) v(xarr.xr14.xc7.q) v(xarr.xr14.xc7.qb) v(xarr.xr14.xc8.q) v(xarr.xr14.xc8.qb) v(xarr.xr14.xc9.q) v(xarr.xr14.xc9.qb) v(xarr.xr14.xc10.q) v(xarr.xr14.xc10.qb) v(xarr.xr14.xc11.q) v(xarr.xr14.xc11.qb) v(xarr.xr14.xc12.q) v(xarr.xr14.xc12.qb) v(xarr.xr14.xc13.q) v(xarr.xr14.xc13.qb) v(xarr.xr14.xc14.q) v(xarr.xr14.xc14.qb) v(xarr.xr14.xc15.q) v(xarr.xr14.xc15.qb)
.save v(xarr.xr15.xc0.q) v(xarr.xr15.xc0.qb) v(xarr.xr15.xc1.q) v(xarr.xr15.xc1.qb) v(xarr.xr15.xc2.q) v(xarr.xr15.xc2.qb) v(xarr.xr15.xc3.q) v(xarr.xr15.xc3.qb) v(xarr.xr15.xc4.q) v(xarr.xr15.xc4.qb) v(xarr.xr15.xc5.q) v(xarr.xr15.xc5.qb) v(xarr.xr15.xc6.q) v(xarr.xr15.xc6.qb) v(xarr.xr15.xc7.q) v(xarr.xr15.xc7.qb) v(xarr.xr15.xc8.q) v(xarr.xr15.xc8.qb) v(xarr.xr15.xc9.q) v(xarr.xr15.xc9.qb) v(xarr.xr15.xc10.q) v(xarr.xr15.xc10.qb) v(xarr.xr15.xc11.q) v(xarr.xr15.xc11.qb) v(xarr.xr15.xc12.q) v(xarr.xr15.xc12.qb) v(xarr.xr15.xc13.q) v(xarr.xr15.xc13.qb) v(xarr.xr15.xc14.q) v(xarr.xr15.xc14.qb) v(xarr.xr15.xc15.q) v(xarr.xr15.xc15.qb)

.control
let fails = 0

* name the storage nodes through variables, because a dot after $r would join the variable name
set xc = ".xc"
set q = ".q"
set qb = ".qb"
compose words values 46324 25865 55897 52075 61493 32165 20611 64793 35516 11864 8626 61093 7528 22496 50474 33869

* find the sleeping point with both headers off from the start
alterparam awake=0
reset
tran 1n 20n
rusage totiter traniter tranpoints
let vdda_sleep = v(vdda)[0]
let final = length(v(vdda)) - 1
let held = 0
foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let w = words[$r]
  foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let split = v(xarr.xr$r$xc$c$q) - v(xarr.xr$r$xc$c$qb)
    let bit = floor(w / 2^$c) - 2 * floor(w / 2^($c + 1))
    if split[final] * (2 * bit - 1) gt 0.5 * vdda_sleep
      let held = held + 1
    end
  end
end
echo "sleeping point: VDDA $&vdda_sleep V, $&held of 256 cells held 20 ns after release"
if held lt 256
  let fails = fails + 1
end

* carry the sleeping point as a string, because the next run's plot hides this one's vectors
set sleeping_point = $&vdda_sleep

* run the clamp start-up from the awake state for at least five rail time constants
alterparam awake=1
reset
tran 10n 200m 0 2m
rusage traniter tranpoints
let vdda_sleep = $sleeping_point
let vdda_sleep_mv = vdda_sleep * 1e3
let final = length(v(vdda)) - 1
let vdda_end = v(vdda)[final]
let i_sleep = -i(vdd)[final]
let held = 0
foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let w = words[$r]
  foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let split = v(xarr.xr$r$xc$c$q) - v(xarr.xr$r$xc$c$qb)
    let bit = floor(w / 2^$c) - 2 * floor(w / 2^($c + 1))
    if split[final] * (2 * bit - 1) gt 0.5 * vdda_end
      let held = held + 1
    end
  end
end

* measure when VDDA comes within 10 mV of its sleeping point
let level = vdda_sleep + 0.01
let t_settle = -1
meas tran t_settle when v(vdda)=$&level fall=last
let vdda_end_mv = vdda_end * 1e3
let rail_error_mv = abs(vdda_end - vdda_sleep) * 1e3
let settle_ms = t_settle * 1e3
let supply_na = i_sleep * 1e9
echo "start-up: VDDA $&vdda_end_mv mV after 200 ms, $&rail_error_mv mV from the sleeping point, settled at $&settle_ms ms"
echo "start-up: $&held of 256 cells held, VDD current $&supply_na nA"
if (held lt 256) or (rail_error_mv gt 10) or (t_settle le 0)
  let fails = fails + 1
end

* print the figures of the row
echo "figure vdda_sleep_mv = $&vdda_sleep_mv"
echo "figure vdda_end_mv = $&vdda_end_mv"
echo "figure rail_error_mv = $&rail_error_mv"
echo "figure settle_ms = $&settle_ms"
echo "figure cells_held = $&held"
echo "figure supply_na = $&supply_na"
echo "sleep: $&fails failures"
if fails eq 0
  echo "sleep: PASS"
else
  echo "sleep: FAIL"
end
.endc
.end
