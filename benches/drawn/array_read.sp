ISSRA array read delay, critical column

.include ../../build/xschem/issra_read_buffer.spice

* supplies
vdda vdda 0 {vdd}
vbench vbench 0 {vdd}

* write port: both bytes of every row at 1 ns, row 15 again at 12 and 23 ns, data 0, 1, 0
vwwl_all wwl_all_drive 0 pwl(0 0 1n 0 1.1n {vdd} 4n {vdd} 4.1n 0)
vwwl15 wwl15_drive 0 pulse(0 {vdd} 1n 100p 100p 3n 11n)
vwbl wbl_drive 0 pwl(0 0 11n 0 11.1n {vdd} 22n {vdd} 22.1n 0)
vwblb wblb_drive 0 pwl(0 {vdd} 11n {vdd} 11.1n 0 22n 0 22.1n {vdd})
xbwwl0_0 wwl0_0 wwl_all_drive vbench 0 sg13g2_buf_1
xbwwl0_1 wwl0_1 wwl_all_drive vbench 0 sg13g2_buf_1
xbwwl1_0 wwl1_0 wwl_all_drive vbench 0 sg13g2_buf_1
xbwwl1_1 wwl1_1 wwl_all_drive vbench 0 sg13g2_buf_1
xbwwl2_0 wwl2_0 wwl_all_drive vbench 0 sg13g2_buf_1
xbwwl2_1 wwl2_1 wwl_all_drive vbench 0 sg13g2_buf_1
xbwwl3_0 wwl3_0 wwl_all_drive vbench 0 sg13g2_buf_1
xbwwl3_1 wwl3_1 wwl_all_drive vbench 0 sg13g2_buf_1
xbwwl4_0 wwl4_0 wwl_all_drive vbench 0 sg13g2_buf_1
xbwwl4_1 wwl4_1 wwl_all_drive vbench 0 sg13g2_buf_1
xbwwl5_0 wwl5_0 wwl_all_drive vbench 0 sg13g2_buf_1
xbwwl5_1 wwl5_1 wwl_all_drive vbench 0 sg13g2_buf_1
xbwwl6_0 wwl6_0 wwl_all_drive vbench 0 sg13g2_buf_1
xbwwl6_1 wwl6_1 wwl_all_drive vbench 0 sg13g2_buf_1
xbwwl7_0 wwl7_0 wwl_all_drive vbench 0 sg13g2_buf_1
xbwwl7_1 wwl7_1 wwl_all_drive vbench 0 sg13g2_buf_1
xbwwl8_0 wwl8_0 wwl_all_drive vbench 0 sg13g2_buf_1
xbwwl8_1 wwl8_1 wwl_all_drive vbench 0 sg13g2_buf_1
xbwwl9_0 wwl9_0 wwl_all_drive vbench 0 sg13g2_buf_1
xbwwl9_1 wwl9_1 wwl_all_drive vbench 0 sg13g2_buf_1
xbwwl10_0 wwl10_0 wwl_all_drive vbench 0 sg13g2_buf_1
xbwwl10_1 wwl10_1 wwl_all_drive vbench 0 sg13g2_buf_1
xbwwl11_0 wwl11_0 wwl_all_drive vbench 0 sg13g2_buf_1
xbwwl11_1 wwl11_1 wwl_all_drive vbench 0 sg13g2_buf_1
xbwwl12_0 wwl12_0 wwl_all_drive vbench 0 sg13g2_buf_1
xbwwl12_1 wwl12_1 wwl_all_drive vbench 0 sg13g2_buf_1
xbwwl13_0 wwl13_0 wwl_all_drive vbench 0 sg13g2_buf_1
xbwwl13_1 wwl13_1 wwl_all_drive vbench 0 sg13g2_buf_1
xbwwl14_0 wwl14_0 wwl_all_drive vbench 0 sg13g2_buf_1
xbwwl14_1 wwl14_1 wwl_all_drive vbench 0 sg13g2_buf_1
xbwwl15_0 wwl15_0 wwl15_drive vbench 0 sg13g2_buf_1
xbwwl15_1 wwl15_1 wwl15_drive vbench 0 sg13g2_buf_1
xbwbl0 wbl0 wbl_drive vbench 0 sg13g2_buf_1
xbwblb0 wblb0 wblb_drive vbench 0 sg13g2_buf_1
xbwbl1 wbl1 wbl_drive vbench 0 sg13g2_buf_1
xbwblb1 wblb1 wblb_drive vbench 0 sg13g2_buf_1
xbwbl2 wbl2 wbl_drive vbench 0 sg13g2_buf_1
xbwblb2 wblb2 wblb_drive vbench 0 sg13g2_buf_1
xbwbl3 wbl3 wbl_drive vbench 0 sg13g2_buf_1
xbwblb3 wblb3 wblb_drive vbench 0 sg13g2_buf_1
xbwbl4 wbl4 wbl_drive vbench 0 sg13g2_buf_1
xbwblb4 wblb4 wblb_drive vbench 0 sg13g2_buf_1
xbwbl5 wbl5 wbl_drive vbench 0 sg13g2_buf_1
xbwblb5 wblb5 wblb_drive vbench 0 sg13g2_buf_1
xbwbl6 wbl6 wbl_drive vbench 0 sg13g2_buf_1
xbwblb6 wblb6 wblb_drive vbench 0 sg13g2_buf_1
xbwbl7 wbl7 wbl_drive vbench 0 sg13g2_buf_1
xbwblb7 wblb7 wblb_drive vbench 0 sg13g2_buf_1
xbwbl8 wbl8 wbl_drive vbench 0 sg13g2_buf_1
xbwblb8 wblb8 wblb_drive vbench 0 sg13g2_buf_1
xbwbl9 wbl9 wbl_drive vbench 0 sg13g2_buf_1
xbwblb9 wblb9 wblb_drive vbench 0 sg13g2_buf_1
xbwbl10 wbl10 wbl_drive vbench 0 sg13g2_buf_1
xbwblb10 wblb10 wblb_drive vbench 0 sg13g2_buf_1
xbwbl11 wbl11 wbl_drive vbench 0 sg13g2_buf_1
xbwblb11 wblb11 wblb_drive vbench 0 sg13g2_buf_1
xbwbl12 wbl12 wbl_drive vbench 0 sg13g2_buf_1
xbwblb12 wblb12 wblb_drive vbench 0 sg13g2_buf_1
xbwbl13 wbl13 wbl_drive vbench 0 sg13g2_buf_1
xbwblb13 wblb13 wblb_drive vbench 0 sg13g2_buf_1
xbwbl14 wbl14 wbl_drive vbench 0 sg13g2_buf_1
xbwblb14 wblb14 wblb_drive vbench 0 sg13g2_buf_1
xbwbl15 wbl15 wbl_drive vbench 0 sg13g2_buf_1
xbwblb15 wblb15 wblb_drive vbench 0 sg13g2_buf_1

* read port: row 15 read at 6, 17 and 28 ns, the other rows held off
vrwl15 rwl15_drive 0 pulse(0 {vdd} 6n 100p 100p 4n 11n)
vrwlb15 rwlb15_drive 0 pulse({vdd} 0 6n 100p 100p 4n 11n)
vrwl_off rwl_off_drive 0 0
vrwlb_off rwlb_off_drive 0 {vdd}
xbrwl0 rwl0 rwl_off_drive vbench 0 sg13g2_buf_1
xbrwlb0 rwlb0 rwlb_off_drive vbench 0 sg13g2_buf_1
xbrwl1 rwl1 rwl_off_drive vbench 0 sg13g2_buf_1
xbrwlb1 rwlb1 rwlb_off_drive vbench 0 sg13g2_buf_1
xbrwl2 rwl2 rwl_off_drive vbench 0 sg13g2_buf_1
xbrwlb2 rwlb2 rwlb_off_drive vbench 0 sg13g2_buf_1
xbrwl3 rwl3 rwl_off_drive vbench 0 sg13g2_buf_1
xbrwlb3 rwlb3 rwlb_off_drive vbench 0 sg13g2_buf_1
xbrwl4 rwl4 rwl_off_drive vbench 0 sg13g2_buf_1
xbrwlb4 rwlb4 rwlb_off_drive vbench 0 sg13g2_buf_1
xbrwl5 rwl5 rwl_off_drive vbench 0 sg13g2_buf_1
xbrwlb5 rwlb5 rwlb_off_drive vbench 0 sg13g2_buf_1
xbrwl6 rwl6 rwl_off_drive vbench 0 sg13g2_buf_1
xbrwlb6 rwlb6 rwlb_off_drive vbench 0 sg13g2_buf_1
xbrwl7 rwl7 rwl_off_drive vbench 0 sg13g2_buf_1
xbrwlb7 rwlb7 rwlb_off_drive vbench 0 sg13g2_buf_1
xbrwl8 rwl8 rwl_off_drive vbench 0 sg13g2_buf_1
xbrwlb8 rwlb8 rwlb_off_drive vbench 0 sg13g2_buf_1
xbrwl9 rwl9 rwl_off_drive vbench 0 sg13g2_buf_1
xbrwlb9 rwlb9 rwlb_off_drive vbench 0 sg13g2_buf_1
xbrwl10 rwl10 rwl_off_drive vbench 0 sg13g2_buf_1
xbrwlb10 rwlb10 rwlb_off_drive vbench 0 sg13g2_buf_1
xbrwl11 rwl11 rwl_off_drive vbench 0 sg13g2_buf_1
xbrwlb11 rwlb11 rwlb_off_drive vbench 0 sg13g2_buf_1
xbrwl12 rwl12 rwl_off_drive vbench 0 sg13g2_buf_1
xbrwlb12 rwlb12 rwlb_off_drive vbench 0 sg13g2_buf_1
xbrwl13 rwl13 rwl_off_drive vbench 0 sg13g2_buf_1
xbrwlb13 rwlb13 rwlb_off_drive vbench 0 sg13g2_buf_1
xbrwl14 rwl14 rwl_off_drive vbench 0 sg13g2_buf_1
xbrwlb14 rwlb14 rwlb_off_drive vbench 0 sg13g2_buf_1
xbrwl15 rwl15 rwl15_drive vbench 0 sg13g2_buf_1
xbrwlb15 rwlb15 rwlb15_drive vbench 0 sg13g2_buf_1

xdut wbl0 wbl1 wbl2 wbl3 wbl4 wbl5 wbl6 wbl7 wbl8 wbl9 wbl10 wbl11 wbl12 wbl13 wbl14 wbl15
+ wblb0 wblb1 wblb2 wblb3 wblb4 wblb5 wblb6 wblb7 wblb8 wblb9 wblb10 wblb11 wblb12 wblb13 wblb14 wblb15
+ rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15
+ wwl0_0 wwl1_0 wwl2_0 wwl3_0 wwl4_0 wwl5_0 wwl6_0 wwl7_0 wwl8_0 wwl9_0 wwl10_0 wwl11_0 wwl12_0 wwl13_0 wwl14_0 wwl15_0
+ wwl0_1 wwl1_1 wwl2_1 wwl3_1 wwl4_1 wwl5_1 wwl6_1 wwl7_1 wwl8_1 wwl9_1 wwl10_1 wwl11_1 wwl12_1 wwl13_1 wwl14_1 wwl15_1
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ rwlb0 rwlb1 rwlb2 rwlb3 rwlb4 rwlb5 rwlb6 rwlb7 rwlb8 rwlb9 rwlb10 rwlb11 rwlb12 rwlb13 rwlb14 rwlb15
+ vdda 0 issra_array

* read buffers awake, each loaded as in the macro
viso iso_drive 0 0
xbiso iso iso_drive vbench 0 sg13g2_buf_1
xrb0 rbl0 iso qb0 vdda vdda 0 issra_read_buffer
xnext0 qbn0 qb0 vbench 0 sg13g2_inv_1
xrb1 rbl1 iso qb1 vdda vdda 0 issra_read_buffer
xnext1 qbn1 qb1 vbench 0 sg13g2_inv_1
xrb2 rbl2 iso qb2 vdda vdda 0 issra_read_buffer
xnext2 qbn2 qb2 vbench 0 sg13g2_inv_1
xrb3 rbl3 iso qb3 vdda vdda 0 issra_read_buffer
xnext3 qbn3 qb3 vbench 0 sg13g2_inv_1
xrb4 rbl4 iso qb4 vdda vdda 0 issra_read_buffer
xnext4 qbn4 qb4 vbench 0 sg13g2_inv_1
xrb5 rbl5 iso qb5 vdda vdda 0 issra_read_buffer
xnext5 qbn5 qb5 vbench 0 sg13g2_inv_1
xrb6 rbl6 iso qb6 vdda vdda 0 issra_read_buffer
xnext6 qbn6 qb6 vbench 0 sg13g2_inv_1
xrb7 rbl7 iso qb7 vdda vdda 0 issra_read_buffer
xnext7 qbn7 qb7 vbench 0 sg13g2_inv_1
xrb8 rbl8 iso qb8 vdda vdda 0 issra_read_buffer
xnext8 qbn8 qb8 vbench 0 sg13g2_inv_1
xrb9 rbl9 iso qb9 vdda vdda 0 issra_read_buffer
xnext9 qbn9 qb9 vbench 0 sg13g2_inv_1
xrb10 rbl10 iso qb10 vdda vdda 0 issra_read_buffer
xnext10 qbn10 qb10 vbench 0 sg13g2_inv_1
xrb11 rbl11 iso qb11 vdda vdda 0 issra_read_buffer
xnext11 qbn11 qb11 vbench 0 sg13g2_inv_1
xrb12 rbl12 iso qb12 vdda vdda 0 issra_read_buffer
xnext12 qbn12 qb12 vbench 0 sg13g2_inv_1
xrb13 rbl13 iso qb13 vdda vdda 0 issra_read_buffer
xnext13 qbn13 qb13 vbench 0 sg13g2_inv_1
xrb14 rbl14 iso qb14 vdda vdda 0 issra_read_buffer
xnext14 qbn14 qb14 vbench 0 sg13g2_inv_1
xrb15 rbl15 iso qb15 vdda vdda 0 issra_read_buffer
xnext15 qbn15 qb15 vbench 0 sg13g2_inv_1
* QB routing, 20 um at 0.5 fF per um
cqb0 qb0 0 10f
cqb1 qb1 0 10f
cqb2 qb2 0 10f
cqb3 qb3 0 10f
cqb4 qb4 0 10f
cqb5 qb5 0 10f
cqb6 qb6 0 10f
cqb7 qb7 0 10f
cqb8 qb8 0 10f
cqb9 qb9 0 10f
cqb10 qb10 0 10f
cqb11 qb11 0 10f
cqb12 qb12 0 10f
cqb13 qb13 0 10f
cqb14 qb14 0 10f
cqb15 qb15 0 10f

.save v(rwl15) v(rbl15) v(qb15)
.tran 10p 34n

* read word line 50% at the array's edge to read bitline 50% at the read buffer, both edges
.meas tran rise_s trig v(rwl15) val={vdd/2} rise=1 td=16n targ v(rbl15) val={vdd/2} rise=1 td=16n
.meas tran fall_s trig v(rwl15) val={vdd/2} rise=1 td=27n targ v(rbl15) val={vdd/2} fall=1 td=27n
.meas tran rbl_high_v find v(rbl15) at=21n
.meas tran rbl_low_v find v(rbl15) at=32n
.meas tran rise_ns param='1e9 * rise_s'
.meas tran fall_ns param='1e9 * fall_s'
.meas tran read_ns param='1e9 * max(rise_s, fall_s)'
.end
