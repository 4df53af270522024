bitcell write and read at typical
.lib cornerMOSlv.lib mos_tt
.include ../../build/xschem/issra_bitcell.spice
.param vdd=1.2
vdd vdda 0 {vdd}
vwwl wwl 0 pulse(0 {vdd} 1n 100p 100p 4n 10n)
vwbl wbl 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)
vwblb wblb 0 pwl(0 0 10n 0 10.1n {vdd})
vrwl rwl 0 pulse(0 {vdd} 6n 100p 100p 3n 10n)
vrwlb rwlb 0 pulse({vdd} 0 6n 100p 100p 3n 10n)
x1 wbl wblb wwl rwl rwlb rbl vdda 0 issra_bitcell
crbl rbl 0 20f
.nodeset v(x1.q)=0 v(x1.qb)={vdd}
.tran 10p 20n
.meas tran tr when v(rbl)={vdd/2} rise=1
.meas tran tf when v(rbl)={vdd/2} fall=1
.end
