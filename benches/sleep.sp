ISSRA sleep testbench
* macro core from awake into sleep and onto the clamp, clocks stopped, address and data pins high

.include ../spice/issra_core.sp
.include ../spice/issra_array.sp
.include ../build/stimulus/sleep.sp
.include ../build/stimulus/sleep_probes.sp

.param awake=0

* ngspice keeps the diagonal gmin of source stepping on every node through the transient that
* follows it. At 1e-12 S that draws nanoamps from the sleeping array, so gmin is lowered to 1e-15 S.
.option gmin=1e-15

* KLU finds a singular matrix at a PSP gate node of the sleeping array and loses the operating point,
* so the sleeping point is found with the Sparse solver; the awake start below switches to KLU
.option sparse

* supplies
vdd vdd 0 {vdd}

* temperature of the run, read by the control section to choose how the awake point is found
btemperature temperature 0 v=temper
rtemperature temperature 0 1meg
.save v(temperature)
vbench vbench 0 {vdd}

* pins held through sleep, each through a kit buffer and a current sense
vclka clka_drive 0 0
xbclka clka_buffer clka_drive vbench 0 sg13g2_buf_1
vsense_clka clka_buffer clka 0
vwea0 wea0_drive 0 0
xbwea0 wea0_buffer wea0_drive vbench 0 sg13g2_buf_1
vsense_wea0 wea0_buffer wea0 0
vwea1 wea1_drive 0 0
xbwea1 wea1_buffer wea1_drive vbench 0 sg13g2_buf_1
vsense_wea1 wea1_buffer wea1 0
vclkb clkb_drive 0 0
xbclkb clkb_buffer clkb_drive vbench 0 sg13g2_buf_1
vsense_clkb clkb_buffer clkb 0
vreb reb_drive 0 0
xbreb reb_buffer reb_drive vbench 0 sg13g2_buf_1
vsense_reb reb_buffer reb 0
vaa0 aa0_drive 0 {vdd}
xbaa0 aa0_buffer aa0_drive vbench 0 sg13g2_buf_1
vsense_aa0 aa0_buffer aa0 0
vaa1 aa1_drive 0 {vdd}
xbaa1 aa1_buffer aa1_drive vbench 0 sg13g2_buf_1
vsense_aa1 aa1_buffer aa1 0
vaa2 aa2_drive 0 {vdd}
xbaa2 aa2_buffer aa2_drive vbench 0 sg13g2_buf_1
vsense_aa2 aa2_buffer aa2 0
vaa3 aa3_drive 0 {vdd}
xbaa3 aa3_buffer aa3_drive vbench 0 sg13g2_buf_1
vsense_aa3 aa3_buffer aa3 0
vda0 da0_drive 0 {vdd}
xbda0 da0_buffer da0_drive vbench 0 sg13g2_buf_1
vsense_da0 da0_buffer da0 0
vda1 da1_drive 0 {vdd}
xbda1 da1_buffer da1_drive vbench 0 sg13g2_buf_1
vsense_da1 da1_buffer da1 0
vda2 da2_drive 0 {vdd}
xbda2 da2_buffer da2_drive vbench 0 sg13g2_buf_1
vsense_da2 da2_buffer da2 0
vda3 da3_drive 0 {vdd}
xbda3 da3_buffer da3_drive vbench 0 sg13g2_buf_1
vsense_da3 da3_buffer da3 0
vda4 da4_drive 0 {vdd}
xbda4 da4_buffer da4_drive vbench 0 sg13g2_buf_1
vsense_da4 da4_buffer da4 0
vda5 da5_drive 0 {vdd}
xbda5 da5_buffer da5_drive vbench 0 sg13g2_buf_1
vsense_da5 da5_buffer da5 0
vda6 da6_drive 0 {vdd}
xbda6 da6_buffer da6_drive vbench 0 sg13g2_buf_1
vsense_da6 da6_buffer da6 0
vda7 da7_drive 0 {vdd}
xbda7 da7_buffer da7_drive vbench 0 sg13g2_buf_1
vsense_da7 da7_buffer da7 0
vda8 da8_drive 0 {vdd}
xbda8 da8_buffer da8_drive vbench 0 sg13g2_buf_1
vsense_da8 da8_buffer da8 0
vda9 da9_drive 0 {vdd}
xbda9 da9_buffer da9_drive vbench 0 sg13g2_buf_1
vsense_da9 da9_buffer da9 0
vda10 da10_drive 0 {vdd}
xbda10 da10_buffer da10_drive vbench 0 sg13g2_buf_1
vsense_da10 da10_buffer da10 0
vda11 da11_drive 0 {vdd}
xbda11 da11_buffer da11_drive vbench 0 sg13g2_buf_1
vsense_da11 da11_buffer da11 0
vda12 da12_drive 0 {vdd}
xbda12 da12_buffer da12_drive vbench 0 sg13g2_buf_1
vsense_da12 da12_buffer da12 0
vda13 da13_drive 0 {vdd}
xbda13 da13_buffer da13_drive vbench 0 sg13g2_buf_1
vsense_da13 da13_buffer da13 0
vda14 da14_drive 0 {vdd}
xbda14 da14_buffer da14_drive vbench 0 sg13g2_buf_1
vsense_da14 da14_buffer da14 0
vda15 da15_drive 0 {vdd}
xbda15 da15_buffer da15_drive vbench 0 sg13g2_buf_1
vsense_da15 da15_buffer da15 0
vab0 ab0_drive 0 {vdd}
xbab0 ab0_buffer ab0_drive vbench 0 sg13g2_buf_1
vsense_ab0 ab0_buffer ab0 0
vab1 ab1_drive 0 {vdd}
xbab1 ab1_buffer ab1_drive vbench 0 sg13g2_buf_1
vsense_ab1 ab1_buffer ab1 0
vab2 ab2_drive 0 {vdd}
xbab2 ab2_buffer ab2_drive vbench 0 sg13g2_buf_1
vsense_ab2 ab2_buffer ab2 0
vab3 ab3_drive 0 {vdd}
xbab3 ab3_buffer ab3_drive vbench 0 sg13g2_buf_1
vsense_ab3 ab3_buffer ab3 0

* sequencer outputs: the first run starts asleep (awake=0) to find the sleeping point, the second starts
* awake (awake=1) and steps through DRAIN, PERIPH_DOWN and ARRAY_CLAMP
vready ready_drive 0 pwl(0 {vdd*awake} 10n {vdd*awake} 10.1n 0)
viso iso_drive 0 pwl(0 {vdd*(1-awake)} 60n {vdd*(1-awake)} 60.1n {vdd})
vperiph_off periph_off_drive 0 pwl(0 {vdd*(1-awake)} 60n {vdd*(1-awake)} 60.1n {vdd})
varray_off array_off_drive 0 pwl(0 {vdd*(1-awake)} 110n {vdd*(1-awake)} 110.1n {vdd})
xbready ready ready_drive vbench 0 sg13g2_buf_1
xbiso iso iso_drive vbench 0 sg13g2_buf_1
xbperiph_off periph_off periph_off_drive vbench 0 sg13g2_buf_1
xbarray_off array_off array_off_drive vbench 0 sg13g2_buf_1

* next stage on every output
xlqb0 qbnext0 qb0 vbench 0 sg13g2_inv_1
cqb0 qb0 0 10f
xlqb1 qbnext1 qb1 vbench 0 sg13g2_inv_1
cqb1 qb1 0 10f
xlqb2 qbnext2 qb2 vbench 0 sg13g2_inv_1
cqb2 qb2 0 10f
xlqb3 qbnext3 qb3 vbench 0 sg13g2_inv_1
cqb3 qb3 0 10f
xlqb4 qbnext4 qb4 vbench 0 sg13g2_inv_1
cqb4 qb4 0 10f
xlqb5 qbnext5 qb5 vbench 0 sg13g2_inv_1
cqb5 qb5 0 10f
xlqb6 qbnext6 qb6 vbench 0 sg13g2_inv_1
cqb6 qb6 0 10f
xlqb7 qbnext7 qb7 vbench 0 sg13g2_inv_1
cqb7 qb7 0 10f
xlqb8 qbnext8 qb8 vbench 0 sg13g2_inv_1
cqb8 qb8 0 10f
xlqb9 qbnext9 qb9 vbench 0 sg13g2_inv_1
cqb9 qb9 0 10f
xlqb10 qbnext10 qb10 vbench 0 sg13g2_inv_1
cqb10 qb10 0 10f
xlqb11 qbnext11 qb11 vbench 0 sg13g2_inv_1
cqb11 qb11 0 10f
xlqb12 qbnext12 qb12 vbench 0 sg13g2_inv_1
cqb12 qb12 0 10f
xlqb13 qbnext13 qb13 vbench 0 sg13g2_inv_1
cqb13 qb13 0 10f
xlqb14 qbnext14 qb14 vbench 0 sg13g2_inv_1
cqb14 qb14 0 10f
xlqb15 qbnext15 qb15 vbench 0 sg13g2_inv_1
cqb15 qb15 0 10f

xdut clka wea0 wea1 aa0 aa1 aa2 aa3
+ da0 da1 da2 da3 da4 da5 da6 da7 da8 da9 da10 da11 da12 da13 da14 da15
+ clkb reb ab0 ab1 ab2 ab3
+ qb0 qb1 qb2 qb3 qb4 qb5 qb6 qb7 qb8 qb9 qb10 qb11 qb12 qb13 qb14 qb15
+ iso periph_off array_off ready vdd 0 issra_core

.control
set wr_singlescale
set wr_vecnames

* find the sleeping point, then leave it free for 10 ns to show that every cell holds its data
* gmin stepping on the sleeping core ran for over 24 minutes at slow, so this point uses source stepping
* the sleep block discharges VDDP, so no periphery node is imposed
option gminsteps=0
tran 0.1n 10n
wrdata sleep_point.txt $rails $cells

* start the clamp from the awake state, clocks stopped
* The awake point is found by source stepping at 85 C, where dynamic gmin stepping ran for over
* 25 minutes, and by gmin stepping at 0 and 27 C, where source stepping failed at slow.
let hot = v(temperature)[0] > 50
alterparam awake=1
reset
if hot
  option gminsteps=0
else
  option gminsteps=1
end
* With Sparse, dynamic gmin stepping towards the awake point at sf, 0 C ran over 50 minutes
* without converging; KLU finds it in 416 iterations
option klu
tran 10n 200m 0 2m
rusage totiter traniter tranpoints time
wrdata sleep_rails.txt $rails
wrdata sleep_cells.txt $cells
.endc
.end
