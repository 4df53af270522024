ISSRA bitcell read into a loaded read bitline

.include ../../build/xschem/issra_read_buffer.spice

* supplies
vdda vdda 0 {vdd}
vbench vbench 0 {vdd}

* write port, write 0, 1, 0 at 1, 12 and 23 ns
vwwl wwl_drive 0 pulse(0 {vdd} 1n 100p 100p 3n 11n)
vwbl wbl_drive 0 pwl(0 0 11n 0 11.1n {vdd} 22n {vdd} 22.1n 0)
vwblb wblb_drive 0 pwl(0 {vdd} 11n {vdd} 11.1n 0 22n 0 22.1n {vdd})
xbwwl wwl wwl_drive vbench 0 sg13g2_buf_1
xbwbl wbl wbl_drive vbench 0 sg13g2_buf_1
xbwblb wblb wblb_drive vbench 0 sg13g2_buf_1

* read port, reads at 6, 17 and 28 ns
vrwl rwl_drive 0 pulse(0 {vdd} 6n 100p 100p 4n 11n)
vrwlb rwlb_drive 0 pulse({vdd} 0 6n 100p 100p 4n 11n)
xbrwl rwl rwl_drive vbench 0 sg13g2_buf_1
xbrwlb rwlb rwlb_drive vbench 0 sg13g2_buf_1

xdut wbl wblb wwl rwl rwlb rbl vdda 0 issra_bitcell

* rest of the column, 15 cells and 61 um of bitline, taken as 20 fF from the read access budget
crbl rbl 0 20f

* read buffer awake, loaded as in the macro
viso iso_drive 0 0
xbiso iso iso_drive vbench 0 sg13g2_buf_1
xrb rbl iso qb vdda vdda 0 issra_read_buffer
xnext qbn qb vbench 0 sg13g2_inv_1
* QB routing, 20 um at 0.5 fF per um
cqb qb 0 10f

.save v(rwl) v(rbl) v(qb)
.tran 10p 34n

* read word line 50% to read bitline 50%, both edges
.meas tran rise_s trig v(rwl) val={vdd/2} rise=1 td=16n targ v(rbl) val={vdd/2} rise=1 td=16n
.meas tran fall_s trig v(rwl) val={vdd/2} rise=1 td=27n targ v(rbl) val={vdd/2} fall=1 td=27n
.meas tran rbl_high_v find v(rbl) at=21n
.meas tran rbl_low_v find v(rbl) at=32n
.meas tran rise_ns param='1e9 * rise_s'
.meas tran fall_ns param='1e9 * fall_s'
.meas tran rbl_ns param='1e9 * max(rise_s, fall_s)'
.end
