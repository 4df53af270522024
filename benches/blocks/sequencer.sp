ISSRA sleep sequencer on kit-cell transistors: reset, sleep, wake, and a start from ARRAY_CLAMP
* Run 2 is sequencer_clamp.sp in the run folder, a copy of this deck that mk/sequencer.mk makes
* with the @run1 lines dropped and the "*@run2 " lines enabled. It starts from the ARRAY_CLAMP
* operating point, whose .ic and .nodeset cards come from issra/sequencer_state.py, because gmin
* stepping drops a nodeset and the flops would otherwise settle in HEADER_ON.

.include corner.inc
.param trel=0.5n
.csparam vdd={vdd}
.csparam trel={trel}
.include sg13g2_stdcell.spice
.include ../../build/sequencer/issra_sequencer.spice
.options method=gear reltol=1e-4
*@run2 .include clamp_nodeset.inc

* sequencer supply and bench supply
vdd  vdd    0 {vdd}
vbch vbench 0 {vdd}

* sources, 100 ps edges, through kit buffers on the bench supply
vclk clk_src 0 pulse(0 {vdd} 25n 100p 100p 24.9n 50n)
vrst rst_src 0 pwl(0 0 40n 0 40.1n {vdd}) ; @run1
vslp slp_src 0 pwl(0 0 {225n+trel} 0 {225.1n+trel} {vdd} {475n+trel} {vdd} {475.1n+trel} 0) ; @run1
*@run2 vrst rst_src 0 {vdd}
*@run2 vslp slp_src 0 pwl(0 {vdd} {75n+trel} {vdd} {75.1n+trel} 0)
xbclk clkb  clk_src vbench 0 sg13g2_buf_1
xbrst rst_n rst_src vbench 0 sg13g2_buf_1
xbslp sleep slp_src vbench 0 sg13g2_buf_1

xseq clkb sleep rst_n iso periph_off array_off ready vdd 0 issra_sequencer
* output loads: an inverter input and a few fF of wire each
xliso  liso  iso        vdd 0 sg13g2_inv_1
xlpo   lpo   periph_off vdd 0 sg13g2_inv_1
xlao   lao   array_off  vdd 0 sg13g2_inv_1
xlrdy  lrdy  ready      vdd 0 sg13g2_inv_1
ciso iso       0 5f
cpo  periph_off 0 5f
cao  array_off  0 5f
crdy ready      0 5f

.save v(clkb) v(sleep) v(rst_n) v(iso) v(periph_off) v(array_off) v(ready) v(xseq.state_0) v(xseq.gclk) i(vdd)

.control
let nfail = 0
let half = vdd/2
* SLEEP falls trel after an edge, so 3 cycles give 150 ns - trel + clock-to-READY
let t_lo = 150e-9 - trel

* ---------------- run 1: reset, sleep, wake ----------------
echo "RUN1 reset -> READY -> sleep -> ARRAY_CLAMP -> wake -> READY"
tran 0.5n 700n
let nfail1 = 0
*               t/ns  state        ISO PO AO RDY SUB
compose tchk  values 20n 60n 100n 150n 200n 250n 300n 350n 400n 450n 500n 550n 600n 650n 695n
compose e_iso values   1   1    1    0    0    0    0    1    1    1    1    1    1    0    0
compose e_po  values   0   0    0    0    0    0    0    1    1    1    1    0    0    0    0
compose e_ao  values   0   0    0    0    0    0    0    0    1    1    1    0    0    0    0
compose e_rdy values   0   0    0    1    1    1    0    0    0    0    0    0    0    1    1
compose e_sub values   0   0    1    0    0    0    0    0    0    0    0    0    1    0    0
echo "RUN1 t_ns ISO PERIPH_OFF ARRAY_OFF READY SUB | expected"
let i = 0
while i lt length(tchk)
  let tt = tchk[i]
  let m_iso = -99
  let m_po = -99
  let m_ao = -99
  let m_rdy = -99
  let m_sub = -99
  meas tran m_iso find v(iso) at=$&tt
  meas tran m_po  find v(periph_off) at=$&tt
  meas tran m_ao  find v(array_off) at=$&tt
  meas tran m_rdy find v(ready) at=$&tt
  meas tran m_sub find v(xseq.state_0) at=$&tt
  let tns = tt*1e9
  let b_iso = m_iso gt half
  let b_po = m_po gt half
  let b_ao = m_ao gt half
  let b_rdy = m_rdy gt half
  let b_sub = m_sub gt half
  let bad = (b_iso ne e_iso[i]) + (b_po ne e_po[i]) + (b_ao ne e_ao[i]) + (b_rdy ne e_rdy[i]) + (b_sub ne e_sub[i])
  let bad = bad + (m_iso lt -1) + (m_po lt -1) + (m_ao lt -1) + (m_rdy lt -1) + (m_sub lt -1)
  let e_i = e_iso[i]
  let e_p = e_po[i]
  let e_a = e_ao[i]
  let e_r = e_rdy[i]
  let e_s = e_sub[i]
  if bad gt 0
    echo "RUN1 FAIL t=$&tns ns: $&b_iso $&b_po $&b_ao $&b_rdy $&b_sub | $&e_i $&e_p $&e_a $&e_r $&e_s"
    let nfail1 = nfail1 + 1
  else
    echo "RUN1 ok   t=$&tns ns: $&b_iso $&b_po $&b_ao $&b_rdy $&b_sub"
  end
  let i = i + 1
end
let t_wake = -1
meas tran t_wake trig v(sleep) val=$&half fall=1 targ v(ready) val=$&half rise=2
let t_wake_ns = t_wake*1e9
echo "RUN1 wake time SLEEP fall 50% -> READY rise 50%: $&t_wake_ns ns (expected 150..200; window 150-trel..200)"
if (t_wake lt t_lo) | (t_wake gt 200e-9)
  echo "RUN1 FAIL wake time"
  let nfail1 = nfail1 + 1
end
let t_sleep = -1
meas tran t_sleep trig v(sleep) val=$&half rise=1 targ v(array_off) val=$&half rise=1
let t_sleep_ns = t_sleep*1e9
echo "RUN1 SLEEP rise -> ARRAY_OFF rise: $&t_sleep_ns ns"
* clock gate: no gated clock pulse while READY with SLEEP low (edges at 175 and 225 ns)
let gclk_max = -99
meas tran gclk_max max v(xseq.gclk) from=160n to=224n
echo "RUN1 gated clock peak while READY and awake (160..224 ns): $&gclk_max V"
if (gclk_max lt -1) | (gclk_max gt 0.1)
  echo "RUN1 FAIL gated clock runs while READY"
  let nfail1 = nfail1 + 1
end
let nfail = nfail + nfail1

* carry run 1's figures as strings, because run 2's plot hides this one's vectors
let gclk_mv = gclk_max * 1e3
set wake_ns = $&t_wake_ns
set sleep_ns = $&t_sleep_ns
set gated_clock_mv = $&gclk_mv

* ---------------- run 2: start in ARRAY_CLAMP from nodesets ----------------
echo "RUN2 from the ARRAY_CLAMP operating point (SLEEP high, CLKB low), then wake"
source sequencer_clamp.sp
tran 0.5n 300n
let nfail2 = 0
compose tchk  values 0 20n 70n 120n 150n 200n 250n 295n
compose e_iso values 1   1   1    1    1    1    0    0
compose e_po  values 1   1   1    1    0    0    0    0
compose e_ao  values 1   1   1    1    0    0    0    0
compose e_rdy values 0   0   0    0    0    0    1    1
compose e_sub values 0   0   0    0    0    1    0    0
echo "RUN2 t_ns ISO PERIPH_OFF ARRAY_OFF READY SUB | expected"
let i = 0
while i lt length(tchk)
  let tt = tchk[i]
  let m_iso = -99
  let m_po = -99
  let m_ao = -99
  let m_rdy = -99
  let m_sub = -99
  meas tran m_iso find v(iso) at=$&tt
  meas tran m_po  find v(periph_off) at=$&tt
  meas tran m_ao  find v(array_off) at=$&tt
  meas tran m_rdy find v(ready) at=$&tt
  meas tran m_sub find v(xseq.state_0) at=$&tt
  let tns = tt*1e9
  let b_iso = m_iso gt half
  let b_po = m_po gt half
  let b_ao = m_ao gt half
  let b_rdy = m_rdy gt half
  let b_sub = m_sub gt half
  let bad = (b_iso ne e_iso[i]) + (b_po ne e_po[i]) + (b_ao ne e_ao[i]) + (b_rdy ne e_rdy[i]) + (b_sub ne e_sub[i])
  let bad = bad + (m_iso lt -1) + (m_po lt -1) + (m_ao lt -1) + (m_rdy lt -1) + (m_sub lt -1)
  let e_i = e_iso[i]
  let e_p = e_po[i]
  let e_a = e_ao[i]
  let e_r = e_rdy[i]
  let e_s = e_sub[i]
  if bad gt 0
    echo "RUN2 FAIL t=$&tns ns: $&b_iso $&b_po $&b_ao $&b_rdy $&b_sub | $&e_i $&e_p $&e_a $&e_r $&e_s"
    let nfail2 = nfail2 + 1
  else
    echo "RUN2 ok   t=$&tns ns: $&b_iso $&b_po $&b_ao $&b_rdy $&b_sub"
  end
  let i = i + 1
end
* the operating point itself, before any edge
let v0_iso = v(iso)[0]
let v0_ao = v(array_off)[0]
let v0_rdy = v(ready)[0]
echo "RUN2 operating point: ISO $&v0_iso V, ARRAY_OFF $&v0_ao V, READY $&v0_rdy V"
let t_wake2 = -1
meas tran t_wake2 trig v(sleep) val=$&half fall=1 targ v(ready) val=$&half rise=1
let t_wake2_ns = t_wake2*1e9
echo "RUN2 wake time SLEEP fall 50% -> READY rise 50%: $&t_wake2_ns ns (expected 150..200; window 150-trel..200)"
if (t_wake2 lt t_lo) | (t_wake2 gt 200e-9)
  echo "RUN2 FAIL wake time"
  let nfail2 = nfail2 + 1
end
let nfail = nfail + nfail2

* print the figures of the row
echo "figure wake_ns = $wake_ns"
echo "figure wake_clamp_ns = $&t_wake2_ns"
echo "figure sleep_ns = $sleep_ns"
echo "figure gated_clock_mv = $gated_clock_mv"
echo "figure failures = $&nfail"
echo "sequencer: $&nfail failures"
if nfail eq 0
  echo "sequencer: PASS"
else
  echo "sequencer: FAIL"
end
.endc
.end
