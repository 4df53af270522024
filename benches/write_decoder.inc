* Write decoder bench
* The sign-off deck and the block deck both include this. Each sets the models, .param vdd and the
* cells, includes the word line loads of the extracted array, and prints the figures in its own way.

* supplies
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}

* CLKA parked high while ISO pulses, then 34 write cycles of 10 ns, rising from 25 ns
* Inputs change 0.5 ns after each rising edge. Cycles 0 to 15 write byte 0 of addresses 0 to 15,
* cycles 16 to 31 byte 1, cycle 32 nothing at address 0 and cycle 33 both bytes of address 1.
vclka clka_drive 0 pulse({vdd} 0 20n 50p 50p 5n 10n)
viso iso_drive 0 pulse(0 {vdd} 2n 50p 50p 6n 1)
vready ready_drive 0 {vdd}
vwea0 wea0_drive 0 pwl(0 {vdd} 175.5n {vdd} 175.55n 0 345.5n 0 345.55n {vdd})
vwea1 wea1_drive 0 pwl(0 {vdd} 15.5n {vdd} 15.55n 0 175.5n 0 175.55n {vdd} 335.5n {vdd} 335.55n 0 345.5n 0 345.55n {vdd})
vaa0 aa0_drive 0 pulse(0 {vdd} 25.5n 50p 50p 9.95n 20n)
vaa1 aa1_drive 0 pulse(0 {vdd} 35.5n 50p 50p 19.95n 40n)
vaa2 aa2_drive 0 pulse(0 {vdd} 55.5n 50p 50p 39.95n 80n)
vaa3 aa3_drive 0 pulse(0 {vdd} 95.5n 50p 50p 79.95n 160n)
vda0 da0_drive 0 pulse(0 {vdd} 25.5n 50p 50p 9.95n 20n)
vda1 da1_drive 0 pulse({vdd} 0 25.5n 50p 50p 9.95n 20n)
xbclka clka clka_drive vbench 0 sg13g2_buf_1
xbiso iso iso_drive vbench 0 sg13g2_buf_1
xbready ready ready_drive vbench 0 sg13g2_buf_1
xbwea0 wea0 wea0_drive vbench 0 sg13g2_buf_1
xbwea1 wea1 wea1_drive vbench 0 sg13g2_buf_1
xbaa0 aa0 aa0_drive vbench 0 sg13g2_buf_1
xbaa1 aa1 aa1_drive vbench 0 sg13g2_buf_1
xbaa2 aa2 aa2_drive vbench 0 sg13g2_buf_1
xbaa3 aa3 aa3_drive vbench 0 sg13g2_buf_1
xbda0 da0 da0_drive vbench 0 sg13g2_buf_1
xbda1 da1 da1_drive vbench 0 sg13g2_buf_1

* core wires, as in the macro core
cclka clka 0 28f
ciso iso 0 40f
cready ready 0 28f
cwea0 wea0 0 3f
cwea1 wea1 0 3f
caa0 aa0 0 3f
caa1 aa1 0 3f
caa2 aa2 0 3f
caa3 aa3 0 3f

* decoder on the awake rails, VDDP at VDD
xdec clka wea0 wea1 aa0 aa1 aa2 aa3 iso ready
+ wwl0_0 wwl1_0 wwl2_0 wwl3_0 wwl4_0 wwl5_0 wwl6_0 wwl7_0 wwl8_0 wwl9_0 wwl10_0 wwl11_0 wwl12_0 wwl13_0 wwl14_0 wwl15_0
+ wwl0_1 wwl1_1 wwl2_1 wwl3_1 wwl4_1 wwl5_1 wwl6_1 wwl7_1 wwl8_1 wwl9_1 wwl10_1 wwl11_1 wwl12_1 wwl13_1 wwl14_1 wwl15_1
+ wt vdd vdd 0 issra_write_decoder

* word-line loads: each byte's 16 access gates, and every capacitor that the extraction of the
* drawn array puts on the line, all to ground (near byte 38 um, far byte 77 um of Metal3)
xg0_0 0 wwl0_0 0 0 sg13_lv_nmos w=0.20u l=0.13u m=16
cw0_0 wwl0_0 0 {c_wwl0_0}
xg1_0 0 wwl1_0 0 0 sg13_lv_nmos w=0.20u l=0.13u m=16
cw1_0 wwl1_0 0 {c_wwl1_0}
xg2_0 0 wwl2_0 0 0 sg13_lv_nmos w=0.20u l=0.13u m=16
cw2_0 wwl2_0 0 {c_wwl2_0}
xg3_0 0 wwl3_0 0 0 sg13_lv_nmos w=0.20u l=0.13u m=16
cw3_0 wwl3_0 0 {c_wwl3_0}
xg4_0 0 wwl4_0 0 0 sg13_lv_nmos w=0.20u l=0.13u m=16
cw4_0 wwl4_0 0 {c_wwl4_0}
xg5_0 0 wwl5_0 0 0 sg13_lv_nmos w=0.20u l=0.13u m=16
cw5_0 wwl5_0 0 {c_wwl5_0}
xg6_0 0 wwl6_0 0 0 sg13_lv_nmos w=0.20u l=0.13u m=16
cw6_0 wwl6_0 0 {c_wwl6_0}
xg7_0 0 wwl7_0 0 0 sg13_lv_nmos w=0.20u l=0.13u m=16
cw7_0 wwl7_0 0 {c_wwl7_0}
xg8_0 0 wwl8_0 0 0 sg13_lv_nmos w=0.20u l=0.13u m=16
cw8_0 wwl8_0 0 {c_wwl8_0}
xg9_0 0 wwl9_0 0 0 sg13_lv_nmos w=0.20u l=0.13u m=16
cw9_0 wwl9_0 0 {c_wwl9_0}
xg10_0 0 wwl10_0 0 0 sg13_lv_nmos w=0.20u l=0.13u m=16
cw10_0 wwl10_0 0 {c_wwl10_0}
xg11_0 0 wwl11_0 0 0 sg13_lv_nmos w=0.20u l=0.13u m=16
cw11_0 wwl11_0 0 {c_wwl11_0}
xg12_0 0 wwl12_0 0 0 sg13_lv_nmos w=0.20u l=0.13u m=16
cw12_0 wwl12_0 0 {c_wwl12_0}
xg13_0 0 wwl13_0 0 0 sg13_lv_nmos w=0.20u l=0.13u m=16
cw13_0 wwl13_0 0 {c_wwl13_0}
xg14_0 0 wwl14_0 0 0 sg13_lv_nmos w=0.20u l=0.13u m=16
cw14_0 wwl14_0 0 {c_wwl14_0}
xg15_0 0 wwl15_0 0 0 sg13_lv_nmos w=0.20u l=0.13u m=16
cw15_0 wwl15_0 0 {c_wwl15_0}
xg0_1 0 wwl0_1 0 0 sg13_lv_nmos w=0.20u l=0.13u m=16
cw0_1 wwl0_1 0 {c_wwl0_1}
xg1_1 0 wwl1_1 0 0 sg13_lv_nmos w=0.20u l=0.13u m=16
cw1_1 wwl1_1 0 {c_wwl1_1}
xg2_1 0 wwl2_1 0 0 sg13_lv_nmos w=0.20u l=0.13u m=16
cw2_1 wwl2_1 0 {c_wwl2_1}
xg3_1 0 wwl3_1 0 0 sg13_lv_nmos w=0.20u l=0.13u m=16
cw3_1 wwl3_1 0 {c_wwl3_1}
xg4_1 0 wwl4_1 0 0 sg13_lv_nmos w=0.20u l=0.13u m=16
cw4_1 wwl4_1 0 {c_wwl4_1}
xg5_1 0 wwl5_1 0 0 sg13_lv_nmos w=0.20u l=0.13u m=16
cw5_1 wwl5_1 0 {c_wwl5_1}
xg6_1 0 wwl6_1 0 0 sg13_lv_nmos w=0.20u l=0.13u m=16
cw6_1 wwl6_1 0 {c_wwl6_1}
xg7_1 0 wwl7_1 0 0 sg13_lv_nmos w=0.20u l=0.13u m=16
cw7_1 wwl7_1 0 {c_wwl7_1}
xg8_1 0 wwl8_1 0 0 sg13_lv_nmos w=0.20u l=0.13u m=16
cw8_1 wwl8_1 0 {c_wwl8_1}
xg9_1 0 wwl9_1 0 0 sg13_lv_nmos w=0.20u l=0.13u m=16
cw9_1 wwl9_1 0 {c_wwl9_1}
xg10_1 0 wwl10_1 0 0 sg13_lv_nmos w=0.20u l=0.13u m=16
cw10_1 wwl10_1 0 {c_wwl10_1}
xg11_1 0 wwl11_1 0 0 sg13_lv_nmos w=0.20u l=0.13u m=16
cw11_1 wwl11_1 0 {c_wwl11_1}
xg12_1 0 wwl12_1 0 0 sg13_lv_nmos w=0.20u l=0.13u m=16
cw12_1 wwl12_1 0 {c_wwl12_1}
xg13_1 0 wwl13_1 0 0 sg13_lv_nmos w=0.20u l=0.13u m=16
cw13_1 wwl13_1 0 {c_wwl13_1}
xg14_1 0 wwl14_1 0 0 sg13_lv_nmos w=0.20u l=0.13u m=16
cw14_1 wwl14_1 0 {c_wwl14_1}
xg15_1 0 wwl15_1 0 0 sg13_lv_nmos w=0.20u l=0.13u m=16
cw15_1 wwl15_1 0 {c_wwl15_1}

* the 16 write drivers on WT, each into its bitlines
xwd0 clka wt da0 wbl0 wblb0 vdd 0 issra_write_driver
cwbl0 wbl0 0 10f
cwblb0 wblb0 0 10f
xwd1 clka wt da1 wbl1 wblb1 vdd 0 issra_write_driver
cwbl1 wbl1 0 10f
cwblb1 wblb1 0 10f
xwd2 clka wt da0 wbl2 wblb2 vdd 0 issra_write_driver
cwbl2 wbl2 0 10f
cwblb2 wblb2 0 10f
xwd3 clka wt da1 wbl3 wblb3 vdd 0 issra_write_driver
cwbl3 wbl3 0 10f
cwblb3 wblb3 0 10f
xwd4 clka wt da0 wbl4 wblb4 vdd 0 issra_write_driver
cwbl4 wbl4 0 10f
cwblb4 wblb4 0 10f
xwd5 clka wt da1 wbl5 wblb5 vdd 0 issra_write_driver
cwbl5 wbl5 0 10f
cwblb5 wblb5 0 10f
xwd6 clka wt da0 wbl6 wblb6 vdd 0 issra_write_driver
cwbl6 wbl6 0 10f
cwblb6 wblb6 0 10f
xwd7 clka wt da1 wbl7 wblb7 vdd 0 issra_write_driver
cwbl7 wbl7 0 10f
cwblb7 wblb7 0 10f
xwd8 clka wt da0 wbl8 wblb8 vdd 0 issra_write_driver
cwbl8 wbl8 0 10f
cwblb8 wblb8 0 10f
xwd9 clka wt da1 wbl9 wblb9 vdd 0 issra_write_driver
cwbl9 wbl9 0 10f
cwblb9 wblb9 0 10f
xwd10 clka wt da0 wbl10 wblb10 vdd 0 issra_write_driver
cwbl10 wbl10 0 10f
cwblb10 wblb10 0 10f
xwd11 clka wt da1 wbl11 wblb11 vdd 0 issra_write_driver
cwbl11 wbl11 0 10f
cwblb11 wblb11 0 10f
xwd12 clka wt da0 wbl12 wblb12 vdd 0 issra_write_driver
cwbl12 wbl12 0 10f
cwblb12 wblb12 0 10f
xwd13 clka wt da1 wbl13 wblb13 vdd 0 issra_write_driver
cwbl13 wbl13 0 10f
cwblb13 wblb13 0 10f
xwd14 clka wt da0 wbl14 wblb14 vdd 0 issra_write_driver
cwbl14 wbl14 0 10f
cwblb14 wblb14 0 10f
xwd15 clka wt da1 wbl15 wblb15 vdd 0 issra_write_driver
cwbl15 wbl15 0 10f
cwblb15 wblb15 0 10f

* start awake with both enable latches at 1, as a sleep entered with CLKA high can leave them
.ic v(xdec.we0)={vdd} v(xdec.we1)={vdd} v(xdec.wen0)=0 v(xdec.wen1)=0

.csparam supply={vdd}
.tran 0.1n 365n 0 2n

.control
run
rusage totiter traniter tranpoints time
let fails = 0
let lo = 0.3
let hi = 0.8 * supply
let half = supply / 2
set n0 = "_0"
set n1 = "_1"

* check that both enable latches start at 1, because a cleared start would pass the ISO check
let we_start = 0
meas tran we_start min v(xdec.we0) from=0 to=1.5n
let we_start1 = 0
meas tran we_start1 min v(xdec.we1) from=0 to=1.5n

* measure what is left high after ISO falls, with CLKA still parked high
let iso_peak = 0
meas tran peak max v(xdec.we0) from=9n to=20n
let iso_peak = max(iso_peak, peak)
meas tran peak max v(xdec.we1) from=9n to=20n
let iso_peak = max(iso_peak, peak)
foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran peak max v(wwl$r$n0) from=9n to=20n
  let iso_peak = max(iso_peak, peak)
  meas tran peak max v(wwl$r$n1) from=9n to=20n
  let iso_peak = max(iso_peak, peak)
end
let iso_mv = iso_peak * 1e3
if (we_start lt hi) or (we_start1 lt hi)
  echo "before ISO: enable latches at $&we_start and $&we_start1 V, not at 1, so the ISO check has not run"
  let iso_mv = 1e3
end
echo "after ISO: highest WE or WWL $&iso_mv mV"

* check that each cycle raises exactly its own lines
* a line's own cycle starts at 25 ns + 10 ns x (row + 16 x byte); cycle 33 at 355 ns raises row 1
let wrong_lines = 0
let t33 = 355n
foreach b 0 1
  foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let t_own = 25n + 10n * ($r + 16 * $b)
    let t_own_end = t_own + 8n
    let t33_end = t33 + 8n
    let own = 0
    if $b eq 0
      meas tran own max v(wwl$r$n0) from=$&t_own to=$&t_own_end
    else
      meas tran own max v(wwl$r$n1) from=$&t_own to=$&t_own_end
    end
    if own lt hi
      echo "wwl$r byte $b: $&own V in its own cycle"
      let wrong_lines = wrong_lines + 1
    end
    let before = 0
    let after = 1
    let last = 1
    if $r + $b gt 0
      if $b eq 0
        meas tran before max v(wwl$r$n0) from=21n to=$&t_own
      else
        meas tran before max v(wwl$r$n1) from=21n to=$&t_own
      end
    end
    if $b eq 0
      meas tran after max v(wwl$r$n0) from=$&t_own_end to=$&t33
      meas tran last max v(wwl$r$n0) from=$&t33 to=$&t33_end
    else
      meas tran after max v(wwl$r$n1) from=$&t_own_end to=$&t33
      meas tran last max v(wwl$r$n1) from=$&t33 to=$&t33_end
    end
    if (before gt lo) or (after gt lo)
      echo "wwl$r byte $b: $&before V before and $&after V after its own cycle"
      let wrong_lines = wrong_lines + 1
    end
    if ($r eq 1) and (last lt hi)
      echo "wwl$r byte $b: $&last V in the whole-word write of cycle 33"
      let wrong_lines = wrong_lines + 1
    end
    if ($r ne 1) and (last gt lo)
      echo "wwl$r byte $b: $&last V in the whole-word write of cycle 33"
      let wrong_lines = wrong_lines + 1
    end
  end
end
echo "byte selection: $&wrong_lines wrong lines or cycles"

* measure the timer margin: the latch reopens, HOLD falling, after the last raised line is below 0.3 V
let margin = 1
foreach b 0 1
  foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let t_fall = 25n + 10n * ($r + 16 * $b) + 5n
    let t_low = 1
    let t_open = 0
    if $b eq 0
      meas tran t_low when v(wwl$r$n0)=$&lo fall=1 td=$&t_fall
    else
      meas tran t_low when v(wwl$r$n1)=$&lo fall=1 td=$&t_fall
    end
    meas tran t_open when v(xwd0.hold)=$&half fall=1 td=$&t_fall
    let margin = min(margin, t_open - t_low)
  end
end
let t_fall = t33 + 5n
let t_low0 = 1
let t_low1 = 1
let t_open = 0
meas tran t_low0 when v(wwl1_0)=$&lo fall=1 td=$&t_fall
meas tran t_low1 when v(wwl1_1)=$&lo fall=1 td=$&t_fall
meas tran t_open when v(xwd0.hold)=$&half fall=1 td=$&t_fall
let margin = min(margin, t_open - max(t_low0, t_low1))
let timer_margin_ns = margin * 1e9
echo "timer: latches reopen $&timer_margin_ns ns after the last word line is below 0.3 V"
.endc
