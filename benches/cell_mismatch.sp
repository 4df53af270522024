ISSRA cell mismatch testbench
* critical word written and read back both ways, a second row written right after it; both clocks in phase

.include ../spice/issra_core.sp
.include ../spice/issra_array.sp
.include top_pins.inc
.include ../build/stimulus/cell_mismatch.sp

* supplies
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}

* awake controls, as the sequencer holds them in READY
viso iso_drive 0 0
vperiph_off periph_off_drive 0 0
varray_off array_off_drive 0 0
vready ready_drive 0 {vdd}
xbiso iso iso_drive vbench 0 sg13g2_buf_1
xbperiph_off periph_off periph_off_drive vbench 0 sg13g2_buf_1
xbarray_off array_off array_off_drive vbench 0 sg13g2_buf_1
xbready ready ready_drive vbench 0 sg13g2_buf_1

xdut clka wea0 wea1 aa0 aa1 aa2 aa3
+ da0 da1 da2 da3 da4 da5 da6 da7 da8 da9 da10 da11 da12 da13 da14 da15
+ clkb reb ab0 ab1 ab2 ab3
+ qb0 qb1 qb2 qb3 qb4 qb5 qb6 qb7 qb8 qb9 qb10 qb11 qb12 qb13 qb14 qb15
+ iso periph_off array_off ready vdd 0 issra_core

.save v(qb0) v(qb1) v(qb2) v(qb3) v(qb4) v(qb5) v(qb6) v(qb7) v(qb8) v(qb9) v(qb10) v(qb11) v(qb12) v(qb13) v(qb14) v(qb15) v(clkb) i(vdd)
* widen the truncation error bound only; reltol and the Newton test stay at the header's
.options trtol=20
.tran 0.5n {tstop} 0 5n uic

.control
set wr_singlescale
set wr_vecnames
run
rusage totiter traniter tranpoints time
wrdata waves.txt v(qb0) v(qb1) v(qb2) v(qb3) v(qb4) v(qb5) v(qb6) v(qb7) v(qb8) v(qb9) v(qb10) v(qb11) v(qb12) v(qb13) v(qb14) v(qb15) v(clkb) i(vdd)
.endc
.end
