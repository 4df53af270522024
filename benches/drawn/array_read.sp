ISSRA array read delay, worst data cases

.include ../../build/xschem/issra_read_buffer.spice

* supplies
vdda vdda 0 {vdd}
vbench vbench 0 {vdd}

* write rows 0 to 14 with 0 and row 15 with 1, then row 14 with 0x5555 and row 15 with 0xAAAA
vwwl_rows wwl_rows_drive 0 pwl(0 0 0.5n 0 0.6n {vdd} 2.5n {vdd} 2.6n 0)
vwwl14 wwl14_drive 0 pwl(0 0 0.5n 0 0.6n {vdd} 2.5n {vdd} 2.6n 0 20.5n 0 20.6n {vdd} 22.5n {vdd} 22.6n 0)
vwwl15 wwl15_drive 0 pwl(0 0 3.5n 0 3.6n {vdd} 5.5n {vdd} 5.6n 0 23.5n 0 23.6n {vdd} 25.5n {vdd} 25.6n 0)
xbwwl0_0 wwl0_0 wwl_rows_drive vbench 0 sg13g2_buf_1
xbwwl0_1 wwl0_1 wwl_rows_drive vbench 0 sg13g2_buf_1
xbwwl1_0 wwl1_0 wwl_rows_drive vbench 0 sg13g2_buf_1
xbwwl1_1 wwl1_1 wwl_rows_drive vbench 0 sg13g2_buf_1
xbwwl2_0 wwl2_0 wwl_rows_drive vbench 0 sg13g2_buf_1
xbwwl2_1 wwl2_1 wwl_rows_drive vbench 0 sg13g2_buf_1
xbwwl3_0 wwl3_0 wwl_rows_drive vbench 0 sg13g2_buf_1
xbwwl3_1 wwl3_1 wwl_rows_drive vbench 0 sg13g2_buf_1
xbwwl4_0 wwl4_0 wwl_rows_drive vbench 0 sg13g2_buf_1
xbwwl4_1 wwl4_1 wwl_rows_drive vbench 0 sg13g2_buf_1
xbwwl5_0 wwl5_0 wwl_rows_drive vbench 0 sg13g2_buf_1
xbwwl5_1 wwl5_1 wwl_rows_drive vbench 0 sg13g2_buf_1
xbwwl6_0 wwl6_0 wwl_rows_drive vbench 0 sg13g2_buf_1
xbwwl6_1 wwl6_1 wwl_rows_drive vbench 0 sg13g2_buf_1
xbwwl7_0 wwl7_0 wwl_rows_drive vbench 0 sg13g2_buf_1
xbwwl7_1 wwl7_1 wwl_rows_drive vbench 0 sg13g2_buf_1
xbwwl8_0 wwl8_0 wwl_rows_drive vbench 0 sg13g2_buf_1
xbwwl8_1 wwl8_1 wwl_rows_drive vbench 0 sg13g2_buf_1
xbwwl9_0 wwl9_0 wwl_rows_drive vbench 0 sg13g2_buf_1
xbwwl9_1 wwl9_1 wwl_rows_drive vbench 0 sg13g2_buf_1
xbwwl10_0 wwl10_0 wwl_rows_drive vbench 0 sg13g2_buf_1
xbwwl10_1 wwl10_1 wwl_rows_drive vbench 0 sg13g2_buf_1
xbwwl11_0 wwl11_0 wwl_rows_drive vbench 0 sg13g2_buf_1
xbwwl11_1 wwl11_1 wwl_rows_drive vbench 0 sg13g2_buf_1
xbwwl12_0 wwl12_0 wwl_rows_drive vbench 0 sg13g2_buf_1
xbwwl12_1 wwl12_1 wwl_rows_drive vbench 0 sg13g2_buf_1
xbwwl13_0 wwl13_0 wwl_rows_drive vbench 0 sg13g2_buf_1
xbwwl13_1 wwl13_1 wwl_rows_drive vbench 0 sg13g2_buf_1
xbwwl14_0 wwl14_0 wwl14_drive vbench 0 sg13g2_buf_1
xbwwl14_1 wwl14_1 wwl14_drive vbench 0 sg13g2_buf_1
xbwwl15_0 wwl15_0 wwl15_drive vbench 0 sg13g2_buf_1
xbwwl15_1 wwl15_1 wwl15_drive vbench 0 sg13g2_buf_1

* move the write bitlines in every read from 42 ns on, 0.1 ns later in each read
* Even columns take WBL from one source and odd columns from another, so each WBL moves with its
* own column's RBL and against the RBLs beside it. Columns 13 and 14 sit alike, so the two rows'
* reads together step the inner column's edge through the read in 0.1 ns steps.
vwbl_even wbl_even_drive 0 pwl(0 0 3.0n 0 3.1n {vdd} 23.0n {vdd} 23.1n 0
+ 42.0n 0 42.1n {vdd} 47.1n {vdd} 47.2n 0
+ 52.2n 0 52.3n {vdd} 57.3n {vdd} 57.4n 0
+ 62.4n 0 62.5n {vdd} 67.5n {vdd} 67.6n 0
+ 72.6n 0 72.7n {vdd} 77.7n {vdd} 77.8n 0
+ 82.8n 0 82.9n {vdd} 87.9n {vdd} 88.0n 0
+ 93.0n 0 93.1n {vdd} 98.1n {vdd} 98.2n 0
+ 103.2n 0 103.3n {vdd} 108.3n {vdd} 108.4n 0
+ 113.4n 0 113.5n {vdd} 118.5n {vdd} 118.6n 0)
vwblb_even wblb_even_drive 0 pwl(0 {vdd} 3.0n {vdd} 3.1n 0 23.0n 0 23.1n {vdd}
+ 42.0n {vdd} 42.1n 0 47.1n 0 47.2n {vdd}
+ 52.2n {vdd} 52.3n 0 57.3n 0 57.4n {vdd}
+ 62.4n {vdd} 62.5n 0 67.5n 0 67.6n {vdd}
+ 72.6n {vdd} 72.7n 0 77.7n 0 77.8n {vdd}
+ 82.8n {vdd} 82.9n 0 87.9n 0 88.0n {vdd}
+ 93.0n {vdd} 93.1n 0 98.1n 0 98.2n {vdd}
+ 103.2n {vdd} 103.3n 0 108.3n 0 108.4n {vdd}
+ 113.4n {vdd} 113.5n 0 118.5n 0 118.6n {vdd})
vwbl_odd wbl_odd_drive 0 pwl(0 0 3.0n 0 3.1n {vdd} 20.0n {vdd} 20.1n 0 23.0n 0 23.1n {vdd}
+ 42.0n {vdd} 42.1n 0 47.1n 0 47.2n {vdd}
+ 52.2n {vdd} 52.3n 0 57.3n 0 57.4n {vdd}
+ 62.4n {vdd} 62.5n 0 67.5n 0 67.6n {vdd}
+ 72.6n {vdd} 72.7n 0 77.7n 0 77.8n {vdd}
+ 82.8n {vdd} 82.9n 0 87.9n 0 88.0n {vdd}
+ 93.0n {vdd} 93.1n 0 98.1n 0 98.2n {vdd}
+ 103.2n {vdd} 103.3n 0 108.3n 0 108.4n {vdd}
+ 113.4n {vdd} 113.5n 0 118.5n 0 118.6n {vdd})
vwblb_odd wblb_odd_drive 0 pwl(0 {vdd} 3.0n {vdd} 3.1n 0 20.0n 0 20.1n {vdd} 23.0n {vdd} 23.1n 0
+ 42.0n 0 42.1n {vdd} 47.1n {vdd} 47.2n 0
+ 52.2n 0 52.3n {vdd} 57.3n {vdd} 57.4n 0
+ 62.4n 0 62.5n {vdd} 67.5n {vdd} 67.6n 0
+ 72.6n 0 72.7n {vdd} 77.7n {vdd} 77.8n 0
+ 82.8n 0 82.9n {vdd} 87.9n {vdd} 88.0n 0
+ 93.0n 0 93.1n {vdd} 98.1n {vdd} 98.2n 0
+ 103.2n 0 103.3n {vdd} 108.3n {vdd} 108.4n 0
+ 113.4n 0 113.5n {vdd} 118.5n {vdd} 118.6n 0)
xbwbl0 wbl0 wbl_even_drive vbench 0 sg13g2_buf_1
xbwblb0 wblb0 wblb_even_drive vbench 0 sg13g2_buf_1
xbwbl1 wbl1 wbl_odd_drive vbench 0 sg13g2_buf_1
xbwblb1 wblb1 wblb_odd_drive vbench 0 sg13g2_buf_1
xbwbl2 wbl2 wbl_even_drive vbench 0 sg13g2_buf_1
xbwblb2 wblb2 wblb_even_drive vbench 0 sg13g2_buf_1
xbwbl3 wbl3 wbl_odd_drive vbench 0 sg13g2_buf_1
xbwblb3 wblb3 wblb_odd_drive vbench 0 sg13g2_buf_1
xbwbl4 wbl4 wbl_even_drive vbench 0 sg13g2_buf_1
xbwblb4 wblb4 wblb_even_drive vbench 0 sg13g2_buf_1
xbwbl5 wbl5 wbl_odd_drive vbench 0 sg13g2_buf_1
xbwblb5 wblb5 wblb_odd_drive vbench 0 sg13g2_buf_1
xbwbl6 wbl6 wbl_even_drive vbench 0 sg13g2_buf_1
xbwblb6 wblb6 wblb_even_drive vbench 0 sg13g2_buf_1
xbwbl7 wbl7 wbl_odd_drive vbench 0 sg13g2_buf_1
xbwblb7 wblb7 wblb_odd_drive vbench 0 sg13g2_buf_1
xbwbl8 wbl8 wbl_even_drive vbench 0 sg13g2_buf_1
xbwblb8 wblb8 wblb_even_drive vbench 0 sg13g2_buf_1
xbwbl9 wbl9 wbl_odd_drive vbench 0 sg13g2_buf_1
xbwblb9 wblb9 wblb_odd_drive vbench 0 sg13g2_buf_1
xbwbl10 wbl10 wbl_even_drive vbench 0 sg13g2_buf_1
xbwblb10 wblb10 wblb_even_drive vbench 0 sg13g2_buf_1
xbwbl11 wbl11 wbl_odd_drive vbench 0 sg13g2_buf_1
xbwblb11 wblb11 wblb_odd_drive vbench 0 sg13g2_buf_1
xbwbl12 wbl12 wbl_even_drive vbench 0 sg13g2_buf_1
xbwblb12 wblb12 wblb_even_drive vbench 0 sg13g2_buf_1
xbwbl13 wbl13 wbl_odd_drive vbench 0 sg13g2_buf_1
xbwblb13 wblb13 wblb_odd_drive vbench 0 sg13g2_buf_1
xbwbl14 wbl14 wbl_even_drive vbench 0 sg13g2_buf_1
xbwblb14 wblb14 wblb_even_drive vbench 0 sg13g2_buf_1
xbwbl15 wbl15 wbl_odd_drive vbench 0 sg13g2_buf_1
xbwblb15 wblb15 wblb_odd_drive vbench 0 sg13g2_buf_1

* read rows 14 and 15 in turn, every 5 ns from 7 ns, the other rows held off
* Two rows read in turn move the RBLs with no write between the reads, so the write bitlines
* move only where a case moves them.
vrwl14 rwl14_drive 0 pwl(0 0 7n 0 7.1n {vdd} 10n {vdd} 10.1n 0 17n 0 17.1n {vdd} 20n {vdd} 20.1n 0 32n 0 32.1n {vdd} 35n {vdd} 35.1n 0
+ 42n 0 42.1n {vdd} 45n {vdd} 45.1n 0 52n 0 52.1n {vdd} 55n {vdd} 55.1n 0 62n 0 62.1n {vdd} 65n {vdd} 65.1n 0 72n 0 72.1n {vdd} 75n {vdd} 75.1n 0
+ 82n 0 82.1n {vdd} 85n {vdd} 85.1n 0 92n 0 92.1n {vdd} 95n {vdd} 95.1n 0 102n 0 102.1n {vdd} 105n {vdd} 105.1n 0 112n 0 112.1n {vdd} 115n {vdd} 115.1n 0)
vrwlb14 rwlb14_drive 0 pwl(0 {vdd} 7n {vdd} 7.1n 0 10n 0 10.1n {vdd} 17n {vdd} 17.1n 0 20n 0 20.1n {vdd} 32n {vdd} 32.1n 0 35n 0 35.1n {vdd}
+ 42n {vdd} 42.1n 0 45n 0 45.1n {vdd} 52n {vdd} 52.1n 0 55n 0 55.1n {vdd} 62n {vdd} 62.1n 0 65n 0 65.1n {vdd} 72n {vdd} 72.1n 0 75n 0 75.1n {vdd}
+ 82n {vdd} 82.1n 0 85n 0 85.1n {vdd} 92n {vdd} 92.1n 0 95n 0 95.1n {vdd} 102n {vdd} 102.1n 0 105n 0 105.1n {vdd} 112n {vdd} 112.1n 0 115n 0 115.1n {vdd})
vrwl15 rwl15_drive 0 pwl(0 0 12n 0 12.1n {vdd} 15n {vdd} 15.1n 0 27n 0 27.1n {vdd} 30n {vdd} 30.1n 0 37n 0 37.1n {vdd} 40n {vdd} 40.1n 0
+ 47n 0 47.1n {vdd} 50n {vdd} 50.1n 0 57n 0 57.1n {vdd} 60n {vdd} 60.1n 0 67n 0 67.1n {vdd} 70n {vdd} 70.1n 0 77n 0 77.1n {vdd} 80n {vdd} 80.1n 0
+ 87n 0 87.1n {vdd} 90n {vdd} 90.1n 0 97n 0 97.1n {vdd} 100n {vdd} 100.1n 0 107n 0 107.1n {vdd} 110n {vdd} 110.1n 0 117n 0 117.1n {vdd} 120n {vdd} 120.1n 0)
vrwlb15 rwlb15_drive 0 pwl(0 {vdd} 12n {vdd} 12.1n 0 15n 0 15.1n {vdd} 27n {vdd} 27.1n 0 30n 0 30.1n {vdd} 37n {vdd} 37.1n 0 40n 0 40.1n {vdd}
+ 47n {vdd} 47.1n 0 50n 0 50.1n {vdd} 57n {vdd} 57.1n 0 60n 0 60.1n {vdd} 67n {vdd} 67.1n 0 70n 0 70.1n {vdd} 77n {vdd} 77.1n 0 80n 0 80.1n {vdd}
+ 87n {vdd} 87.1n 0 90n 0 90.1n {vdd} 97n {vdd} 97.1n 0 100n 0 100.1n {vdd} 107n {vdd} 107.1n 0 110n 0 110.1n {vdd} 117n {vdd} 117.1n 0 120n 0 120.1n {vdd})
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
xbrwl14 rwl14 rwl14_drive vbench 0 sg13g2_buf_1
xbrwlb14 rwlb14 rwlb14_drive vbench 0 sg13g2_buf_1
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

.csparam supply={vdd}
.save v(rwl14) v(rwl15) v(rbl13) v(rbl14) v(rbl15)
.tran 10p 121n 0 20p

.control
run
rusage totiter traniter tranpoints time
let half = supply / 2
let low = 0.2 * supply
let high = 0.8 * supply

* list the timed reads
* Cases are 1 for every bitline together, 2 for the pairs apart and 3 for the pairs apart with
* the write bitlines moving WBL_DELAY ns after the read word line's source edge.
compose start values 12n 17n 32n 37n 42n 47n 52n 57n 62n 67n 72n 77n 82n 87n 92n 97n 102n 107n 112n 117n
compose row values 15 14 14 15 14 15 14 15 14 15 14 15 14 15 14 15 14 15 14 15
compose read_case values 1 1 2 2 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3
compose even_rises values 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0
compose odd_rises values 1 0 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1
compose wbl_delay values 0 0 0 0 0.0 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2 1.3 1.4 1.5

* time columns 13, 14 and 15 in every read, RWL 50% to RBL 50%
* A failed measure keeps its old value, so each starts at -1 and the RBL must start and end
* the read at the opposite rails.
let worst = vector(6) * 0
let failures = 0
let i = 0
while i < length(start)
  let t = start[i]
  let t_from = t - 0.2n
  let t_end = t + 3n
  let r = row[i]
  set row_name = "$&r"
  let t_ns = t * 1e9
  let kind = read_case[i]
  let delay_ns = wbl_delay[i]
  if kind eq 3
    echo "read of row $row_name at $&t_ns ns, case $&kind, write bitlines moving $&delay_ns ns after RWL"
  else
    echo "read of row $row_name at $&t_ns ns, case $&kind"
  end
  foreach c 13 14 15
    let rising = odd_rises[i]
    if $c eq 14
      let rising = even_rises[i]
    end
    let delay_s = -1
    let rbl_start_v = -1
    let rbl_end_v = -1
    if rising
      meas tran delay_s trig v(rwl$row_name) val=$&half rise=1 td=$&t_from targ v(rbl$c) val=$&half rise=1 td=$&t_from
      meas tran rbl_start_v find v(rbl$c) at=$&t
      meas tran rbl_end_v find v(rbl$c) at=$&t_end
      let swung = (rbl_start_v lt low) and (rbl_end_v gt high)
    else
      meas tran delay_s trig v(rwl$row_name) val=$&half rise=1 td=$&t_from targ v(rbl$c) val=$&half fall=1 td=$&t_from
      meas tran rbl_start_v find v(rbl$c) at=$&t
      meas tran rbl_end_v find v(rbl$c) at=$&t_end
      let swung = (rbl_start_v gt high) and (rbl_end_v lt low)
    end
    let delay_ns = delay_s * 1e9
    if (delay_s gt 0) and (delay_s lt 2.9n) and swung
      echo "  column $c: $&delay_ns ns, rising $&rising"
      let slot = 2 * (read_case[i] - 1) + 1 - rising
      let worst[slot] = max(worst[slot], delay_s)
    else
      echo "  column $c: no read, RBL $&rbl_start_v V before and $&rbl_end_v V after, delay $&delay_ns ns"
      let failures = failures + 1
    end
  end
  let i = i + 1
end

* print each case and the worst
if failures gt 0
  echo "$&failures timed reads failed, so no figure is printed"
  quit 1
end
let together_rise_ns = worst[0] * 1e9
let together_fall_ns = worst[1] * 1e9
let apart_rise_ns = worst[2] * 1e9
let apart_fall_ns = worst[3] * 1e9
let wbl_rise_ns = worst[4] * 1e9
let wbl_fall_ns = worst[5] * 1e9
let read_ns = vecmax(worst) * 1e9
echo "together_rise_ns = $&together_rise_ns"
echo "together_fall_ns = $&together_fall_ns"
echo "apart_rise_ns = $&apart_rise_ns"
echo "apart_fall_ns = $&apart_fall_ns"
echo "wbl_rise_ns = $&wbl_rise_ns"
echo "wbl_fall_ns = $&wbl_fall_ns"
echo "read_ns = $&read_ns"
.endc
.end
