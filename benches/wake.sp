ISSRA wake testbench
* from the sleeping operating point to READY and a read of every held word, at slow
* the transient starts from the sleeping point: sequencer held in ARRAY_CLAMP and each cell's low node held at 0 by .ic
* the sleep block holds VDDP at 0 V, so every periphery latch starts discharged; CLKA stays parked high,
* so the WEA latch powers up closed and only ISO's clear keeps it from writing when READY rises

.include ../spice/issra_top.sp
.include ../spice/issra_core.sp
.include ../spice/issra_array.sp
.include ../build/sequencer/issra_sequencer.spice
.include top_pins.inc
.include ../build/stimulus/wake.sp
.include ../build/stimulus/sequencer_asleep.sp


* supplies
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}

* reset released, sleep request from the stimulus
vrst_n rst_n_drive 0 {vdd}
xbrst_n rst_n rst_n_drive vbench 0 sg13g2_buf_1
xbsleep sleep sleep_drive vbench 0 sg13g2_buf_1

xdut clka wea0 wea1 aa0 aa1 aa2 aa3
+ da0 da1 da2 da3 da4 da5 da6 da7 da8 da9 da10 da11 da12 da13 da14 da15
+ clkb reb ab0 ab1 ab2 ab3
+ qb0 qb1 qb2 qb3 qb4 qb5 qb6 qb7 qb8 qb9 qb10 qb11 qb12 qb13 qb14 qb15
+ sleep ready rst_n vdd 0 issra_top

.save v(qb0) v(qb1) v(qb2) v(qb3) v(qb4) v(qb5) v(qb6) v(qb7) v(qb8) v(qb9) v(qb10) v(qb11) v(qb12) v(qb13) v(qb14) v(qb15) v(clkb) v(sleep) v(ready) v(xdut.xcore.vdda) v(xdut.xcore.vddp) v(xdut.xcore.xwdec.we0) v(xdut.xcore.xwdec.we1) i(vdd)

* KLU finds a singular matrix at a PSP gate node of the sleeping array and loses the operating point,
* so this deck keeps the Sparse solver. Gmin stepping on the sleeping macro is slow, so the point
* uses source stepping, as the sleep bench does.
.option sparse gminsteps=0
.tran 0.5n {tstop} 0 5n

.control
set wr_singlescale
set wr_vecnames
run
rusage totiter traniter tranpoints time
wrdata waves.txt v(qb0) v(qb1) v(qb2) v(qb3) v(qb4) v(qb5) v(qb6) v(qb7) v(qb8) v(qb9) v(qb10) v(qb11) v(qb12) v(qb13) v(qb14) v(qb15) v(clkb) v(sleep) v(ready) v(xdut.xcore.vdda) v(xdut.xcore.vddp) v(xdut.xcore.xwdec.we0) v(xdut.xcore.xwdec.we1) i(vdd)
.endc
.end
