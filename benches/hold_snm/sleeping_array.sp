hold SNM: the sleeping array
* corner.inc sets the models, .param vdd and .temp, cells.inc the bitcell and the sleep block,
* and array.inc the array. The bench writes imposed.inc, which starts VDDA at an estimate of the
* retention voltage and every storage node at its bit.
.include corner.inc
.include cells.inc
.include array.inc

* no gmin stepping, because it forgets the nodesets and lets the cells settle anywhere
.option itl1=1000 gminsteps=0

* supply, and both headers off through the sleep block
vdd vdd 0 {vdd}
voff off 0 {vdd}
xsleep off off vdd vddp vdda 0 issra_sleep

* word lines low and read gates high, as the always-on drivers hold them
xa wbl0 wbl1 wbl2 wbl3 wbl4 wbl5 wbl6 wbl7 wbl8 wbl9 wbl10 wbl11 wbl12 wbl13 wbl14 wbl15 wblb0 wblb1 wblb2 wblb3 wblb4 wblb5 wblb6 wblb7 wblb8 wblb9 wblb10 wblb11 wblb12 wblb13 wblb14 wblb15 rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 rwlb0 rwlb1 rwlb2 rwlb3 rwlb4 rwlb5 rwlb6 rwlb7 rwlb8 rwlb9 rwlb10 rwlb11 rwlb12 rwlb13 rwlb14 rwlb15 vdda 0 issra_array
vwl0 wl0 0 0
vwl1 wl1 0 0
vwl2 wl2 0 0
vwl3 wl3 0 0
vwl4 wl4 0 0
vwl5 wl5 0 0
vwl6 wl6 0 0
vwl7 wl7 0 0
vwl8 wl8 0 0
vwl9 wl9 0 0
vwl10 wl10 0 0
vwl11 wl11 0 0
vwl12 wl12 0 0
vwl13 wl13 0 0
vwl14 wl14 0 0
vwl15 wl15 0 0
vrwlb0 rwlb0 0 {vdd}
vrwlb1 rwlb1 0 {vdd}
vrwlb2 rwlb2 0 {vdd}
vrwlb3 rwlb3 0 {vdd}
vrwlb4 rwlb4 0 {vdd}
vrwlb5 rwlb5 0 {vdd}
vrwlb6 rwlb6 0 {vdd}
vrwlb7 rwlb7 0 {vdd}
vrwlb8 rwlb8 0 {vdd}
vrwlb9 rwlb9 0 {vdd}
vrwlb10 rwlb10 0 {vdd}
vrwlb11 rwlb11 0 {vdd}
vrwlb12 rwlb12 0 {vdd}
vrwlb13 rwlb13 0 {vdd}
vrwlb14 rwlb14 0 {vdd}
vrwlb15 rwlb15 0 {vdd}

* start every cell at its bit and the rail at the estimate
.include imposed.inc

.control
op
print v(vdda)

* print both storage nodes of every cell, row by row
set xc = ".xc"
set q = ".q"
set qb = ".qb"
foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    print v(xa.xr$r$xc$c$q)
    print v(xa.xr$r$xc$c$qb)
  end
end
.endc
.end
