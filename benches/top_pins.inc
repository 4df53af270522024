* ISSRA pins of the whole macro

* inputs through kit buffers on the bench supply
xbclka clka clka_drive vbench 0 sg13g2_buf_1
xbwea0 wea0 wea0_drive vbench 0 sg13g2_buf_1
xbwea1 wea1 wea1_drive vbench 0 sg13g2_buf_1
xbaa0 aa0 aa0_drive vbench 0 sg13g2_buf_1
xbaa1 aa1 aa1_drive vbench 0 sg13g2_buf_1
xbaa2 aa2 aa2_drive vbench 0 sg13g2_buf_1
xbaa3 aa3 aa3_drive vbench 0 sg13g2_buf_1
xbda0 da0 da0_drive vbench 0 sg13g2_buf_1
xbda1 da1 da1_drive vbench 0 sg13g2_buf_1
xbda2 da2 da2_drive vbench 0 sg13g2_buf_1
xbda3 da3 da3_drive vbench 0 sg13g2_buf_1
xbda4 da4 da4_drive vbench 0 sg13g2_buf_1
xbda5 da5 da5_drive vbench 0 sg13g2_buf_1
xbda6 da6 da6_drive vbench 0 sg13g2_buf_1
xbda7 da7 da7_drive vbench 0 sg13g2_buf_1
xbda8 da8 da8_drive vbench 0 sg13g2_buf_1
xbda9 da9 da9_drive vbench 0 sg13g2_buf_1
xbda10 da10 da10_drive vbench 0 sg13g2_buf_1
xbda11 da11 da11_drive vbench 0 sg13g2_buf_1
xbda12 da12 da12_drive vbench 0 sg13g2_buf_1
xbda13 da13 da13_drive vbench 0 sg13g2_buf_1
xbda14 da14 da14_drive vbench 0 sg13g2_buf_1
xbda15 da15 da15_drive vbench 0 sg13g2_buf_1
xbclkb clkb clkb_drive vbench 0 sg13g2_buf_1
xbreb reb reb_drive vbench 0 sg13g2_buf_1
xbab0 ab0 ab0_drive vbench 0 sg13g2_buf_1
xbab1 ab1 ab1_drive vbench 0 sg13g2_buf_1
xbab2 ab2 ab2_drive vbench 0 sg13g2_buf_1
xbab3 ab3 ab3_drive vbench 0 sg13g2_buf_1

* next stage on every output: one inverter input and 10 fF of routing
xlqb0 qbnext0 qb0 vbench 0 sg13g2_inv_1
xlqb1 qbnext1 qb1 vbench 0 sg13g2_inv_1
xlqb2 qbnext2 qb2 vbench 0 sg13g2_inv_1
xlqb3 qbnext3 qb3 vbench 0 sg13g2_inv_1
xlqb4 qbnext4 qb4 vbench 0 sg13g2_inv_1
xlqb5 qbnext5 qb5 vbench 0 sg13g2_inv_1
xlqb6 qbnext6 qb6 vbench 0 sg13g2_inv_1
xlqb7 qbnext7 qb7 vbench 0 sg13g2_inv_1
xlqb8 qbnext8 qb8 vbench 0 sg13g2_inv_1
xlqb9 qbnext9 qb9 vbench 0 sg13g2_inv_1
xlqb10 qbnext10 qb10 vbench 0 sg13g2_inv_1
xlqb11 qbnext11 qb11 vbench 0 sg13g2_inv_1
xlqb12 qbnext12 qb12 vbench 0 sg13g2_inv_1
xlqb13 qbnext13 qb13 vbench 0 sg13g2_inv_1
xlqb14 qbnext14 qb14 vbench 0 sg13g2_inv_1
xlqb15 qbnext15 qb15 vbench 0 sg13g2_inv_1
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
