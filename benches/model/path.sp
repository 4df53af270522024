model read path
* corner.inc sets the models, .param vdd and .temp, and cells.inc the cells. The model bench
* writes loads.inc with the lumped loads, copies.inc with its copies of the decoder and sleep
* block, and shifts.inc with the threshold shifts.
.include corner.inc
.include cells.inc
.include copies.inc
.include loads.inc
.csparam supply={vdd}

* supply, bench supply and the sleep block's copy awake, cut to one column's share of the array header
vsupply vdd 0 {vdd}
vbench vbench 0 {vdd}
voff off_drive 0 0
xboff off off_drive vbench 0 sg13g2_buf_1
xsleep off off vdd vddp vdda 0 model_sleep

* read row 15 at 10 ns, then row 14 at 30 ns, through kit buffers
vclkb clkb_in 0 pwl( 0 0 10n 0 10.1n {vdd} 20n {vdd} 20.1n 0 30n 0 30.1n {vdd} 40n {vdd} 40.1n 0)
vab0 ab0_in 0 pwl( 0 {vdd} 25n {vdd} 25.1n 0)
vab1 ab1_in 0 {vdd}
vab2 ab2_in 0 {vdd}
vab3 ab3_in 0 {vdd}
vreb reb_in 0 {vdd}
vready ready_in 0 {vdd}
viso iso_in 0 0

* pin buffers and wires, which pins.inc brings from benches/blocks/read_pins.inc
.include pins.inc

* the decoder's copy, whose devices the shifts can name
xdec clkb reb ab0 ab1 ab2 ab3 iso ready
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ rwlb0 rwlb1 rwlb2 rwlb3 rwlb4 rwlb5 rwlb6 rwlb7 rwlb8 rwlb9 rwlb10 rwlb11 rwlb12 rwlb13 rwlb14 rwlb15
+ vddp vdd 0 model_read_decoder

* word lines: the array's load, less one cell where a real cell hangs on the line
crwl0 rwl0 0 {c_rwl}
crwlb0 rwlb0 0 {c_rwlb}
crwl1 rwl1 0 {c_rwl}
crwlb1 rwlb1 0 {c_rwlb}
crwl2 rwl2 0 {c_rwl}
crwlb2 rwlb2 0 {c_rwlb}
crwl3 rwl3 0 {c_rwl}
crwlb3 rwlb3 0 {c_rwlb}
crwl4 rwl4 0 {c_rwl}
crwlb4 rwlb4 0 {c_rwlb}
crwl5 rwl5 0 {c_rwl}
crwlb5 rwlb5 0 {c_rwlb}
crwl6 rwl6 0 {c_rwl}
crwlb6 rwlb6 0 {c_rwlb}
crwl7 rwl7 0 {c_rwl}
crwlb7 rwlb7 0 {c_rwlb}
crwl8 rwl8 0 {c_rwl}
crwlb8 rwlb8 0 {c_rwlb}
crwl9 rwl9 0 {c_rwl}
crwlb9 rwlb9 0 {c_rwlb}
crwl10 rwl10 0 {c_rwl}
crwlb10 rwlb10 0 {c_rwlb}
crwl11 rwl11 0 {c_rwl}
crwlb11 rwlb11 0 {c_rwlb}
crwl12 rwl12 0 {c_rwl}
crwlb12 rwlb12 0 {c_rwlb}
crwl13 rwl13 0 {c_rwl}
crwlb13 rwlb13 0 {c_rwlb}
crwl14 rwl14 0 {c_rwl_shared}
crwlb14 rwlb14 0 {c_rwlb_shared}
crwl15 rwl15 0 {c_rwl_shared}
crwlb15 rwlb15 0 {c_rwlb_shared}

* the two cells read on column 15, the rest of the column lumped on RBL and VDDA
xc15 0 0 0 rwl15 rwlb15 rbl vdda 0 issra_bitcell
xc14 0 0 0 rwl14 rwlb14 rbl vdda 0 issra_bitcell
crbl rbl 0 {c_rbl_shared}
cvdda vdda 0 {c_vdda_shared}
xbuf rbl iso qb vddp vdd 0 issra_read_buffer
xnext next qb vbench 0 sg13g2_inv_1
cqb qb 0 12f

* start row 15 at one, row 14 at zero, RBL low and the rails up
.ic v(xc15.q)={vdd} v(xc15.qb)=0 v(xc14.q)=0 v(xc14.qb)={vdd}
.ic v(rbl)=0 v(vddp)={vdd} v(vdda)={vdd}

.control
* Every run starts with uic from .ic and lets the periphery settle for 10 ns. An operating
* point under .ic passed a singular matrix on some threshold shifts.
tran 1n 38n uic
rusage totiter

* time each part of both reads, from one node's 50% crossing to the next. The decoder's part
* ends at the first of RWL rising and RWLB falling, since either gate of the cell's
* transmission gate starts the bitline, and RWLB comes from the predecode lines, not from RWL.
let half = supply / 2
meas tran clock_rise trig v(clkb) val=$&half rise=1 td=9n targ v(xdec.ck) val=$&half rise=1 td=9n
print clock_rise
meas tran rwl_rise trig v(xdec.ck) val=$&half rise=1 td=9n targ v(rwl15) val=$&half rise=1 td=9n
meas tran rwlb_rise trig v(xdec.ck) val=$&half rise=1 td=9n targ v(rwlb15) val=$&half fall=1 td=9n
meas tran rbl_rise trig v(xdec.ck) val=$&half rise=1 td=9n targ v(rbl) val=$&half rise=1 td=9n
let decoder_rise = rwl_rise
if rwlb_rise lt rwl_rise
  let decoder_rise = rwlb_rise
end
let bitline_rise = rbl_rise - decoder_rise
print decoder_rise
print bitline_rise
meas tran buffer_rise trig v(rbl) val=$&half rise=1 td=9n targ v(qb) val=$&half rise=1 td=9n
print buffer_rise
meas tran clock_fall trig v(clkb) val=$&half rise=1 td=29n targ v(xdec.ck) val=$&half rise=1 td=29n
print clock_fall
meas tran rwl_fall trig v(xdec.ck) val=$&half rise=1 td=29n targ v(rwl14) val=$&half rise=1 td=29n
meas tran rwlb_fall trig v(xdec.ck) val=$&half rise=1 td=29n targ v(rwlb14) val=$&half fall=1 td=29n
meas tran rbl_fall trig v(xdec.ck) val=$&half rise=1 td=29n targ v(rbl) val=$&half fall=1 td=29n
let decoder_fall = rwl_fall
if rwlb_fall lt rwl_fall
  let decoder_fall = rwlb_fall
end
let bitline_fall = rbl_fall - decoder_fall
print decoder_fall
print bitline_fall
meas tran buffer_fall trig v(rbl) val=$&half fall=1 td=29n targ v(qb) val=$&half fall=1 td=29n
print buffer_fall

* Shift each run's devices by one sigma and take both accesses again. shifts.inc lists the
* devices as alter targets, with the run and the shift in volts of each. Every tran makes a
* new plot, so the lists are shell variables, which every plot sees.
.include shifts.inc
foreach run $shift_runs
  let index = 1
  while index le $shift_count
    if $shift_run[$&index] eq $run
      alter $shift_targets[$&index] = $shift_volts[$&index]
    end
    let index = index + 1
  end
  tran 1n 38n uic
  let half = supply / 2
  meas tran rise trig v(clkb) val=$&half rise=1 td=9n targ v(qb) val=$&half rise=1 td=9n
  meas tran fall trig v(clkb) val=$&half rise=1 td=29n targ v(qb) val=$&half fall=1 td=29n
  echo "rise_shift$run = $&rise"
  echo "fall_shift$run = $&fall"
  let index = 1
  while index le $shift_count
    if $shift_run[$&index] eq $run
      alter $shift_targets[$&index] = 0
    end
    let index = index + 1
  end
end
rusage totiter
.endc
.end
