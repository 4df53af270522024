ISSRA patterns testbench
* the run starts from .ic values (uic), so the first 20 ns settle the periphery before any clock edge
* port A writes checkerboard (1), inverse (2), address-in-data (3) or its bytes alone (4); port B reads every word back
* both clocks in phase, so both ports switch their word lines and clock spines at once

.include ../spice/issra_top.sp
.include ../spice/issra_core.sp
.include ../spice/issra_array.sp
.include ../build/sequencer/issra_sequencer.spice
.include top_pins.inc
.include ../build/stimulus/patterns.sp
.include ../build/stimulus/sequencer_ready.sp

.param pattern=1

* supplies
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}

* sleep request low, reset released
vsleep sleep_drive 0 0
vrst_n rst_n_drive 0 {vdd}
xbsleep sleep sleep_drive vbench 0 sg13g2_buf_1
xbrst_n rst_n rst_n_drive vbench 0 sg13g2_buf_1

xdut clka wea0 wea1 aa0 aa1 aa2 aa3
+ da0 da1 da2 da3 da4 da5 da6 da7 da8 da9 da10 da11 da12 da13 da14 da15
+ clkb reb ab0 ab1 ab2 ab3
+ qb0 qb1 qb2 qb3 qb4 qb5 qb6 qb7 qb8 qb9 qb10 qb11 qb12 qb13 qb14 qb15
+ sleep ready rst_n vdd 0 issra_top

.save v(qb0) v(qb1) v(qb2) v(qb3) v(qb4) v(qb5) v(qb6) v(qb7) v(qb8) v(qb9) v(qb10) v(qb11) v(qb12) v(qb13) v(qb14) v(qb15) v(clkb) i(vdd)
.tran 0.5n {tstop} 0 5n uic

.control
set wr_singlescale
set wr_vecnames
run
rusage totiter traniter tranpoints time
wrdata waves.txt v(qb0) v(qb1) v(qb2) v(qb3) v(qb4) v(qb5) v(qb6) v(qb7) v(qb8) v(qb9) v(qb10) v(qb11) v(qb12) v(qb13) v(qb14) v(qb15) v(clkb) i(vdd)
.endc
.end
