hold SNM: butterfly of one cell
* corner.inc sets the models, .param vdd and .temp, and cells.inc the bitcell. The bench writes
* rail.inc with .param rail, the retention voltage, and step, the sweep step.
.include corner.inc
.include cells.inc
.include rail.inc
.csparam rail={rail}
.csparam step={step}

* cell on the rail, read port off
vdda vdda 0 {rail}
vrwlb rwlb 0 {vdd}
x1 0 0 0 0 rwlb rbl vdda 0 issra_bitcell

* force Q or QB through 1 milliohm and leave the other side on 1e15 ohm
vq forceq 0 0
rq forceq x1.q 1m
vqb forceqb 0 0
rqb forceqb x1.qb 1e15

.control
* sweep Q and record QB, then swap the forcing resistors and sweep QB
dc vq 0 $&rail $&step
wrdata forward.txt v(x1.qb)
alter rq resistance=1e15
alter rqb resistance=1m
dc vqb 0 $&rail $&step
wrdata backward.txt v(x1.q)
.endc
.end
