# Sleep bench stalled on the write timer's detector

## Symptom
The first sleep bench run at fast on the new write decoder did not finish within its 30-minute time-out (`signoff sim signoff/issra.toml sleep --corner fast`). The same bench had taken about 2.6 CPU minutes a corner before. The sleeping operating point alone took 143 s for 299 iterations, about 0.5 s an iteration against 35 ms for the awake point, and the awake start that follows it then stalled in source stepping.

## Cause
The timer's first version turned the falling copy word line into WTN with a low-threshold detector, a 0.60 um PMOS over a 0.15 by 0.52 um NMOS, on VDDP. In sleep VDDP is discharged and the copy line is held at 0 V by ISO, so WTN sat between two unbiased devices. The decoder netlist of the sleeping deck was cut apart and run at fast with ngspice alone (the sleeping point and 10 ns after it, and the awake start with its 200 ms):

| Decoder netlist | Sleeping point and 10 ns | Awake start and 200 ms |
|---|---|---|
| without the timer | 59 s | 48 s |
| timer without the detector and its output inverter | 41 s | 176 s |
| low-threshold detector on VDDP, as first drawn | over 7 minutes, stopped | stalled |
| low-threshold detector on VDD | 60 s | stalled |
| detector's NMOS at 0.13 um length, on VDDP | over 2 minutes, stopped | not run |
| minimum inverter on VDDP | 48 s | 135 s |

KLU in place of Sparse found the sleeping point at fast in 19 s but lost it at slow, as before (`doc/failures/klu-sleeping-operating-point.md`).

## Fix
The detector is now a minimum inverter on VDDP, like the other periphery gates, and the margin comes from the copy alone. The copy's pull-down is half that of a real driver, so the copy falls at half the rate, and a real line is near a quarter of the supply when the copy crosses half of it. The write decoder bench gives the latches reopening 0.78 ns (slow), 0.29 ns (fast), 0.56 ns (sf) and 0.55 ns (fs) after the last word line is below 0.3 V, against 0.26 ns (fast) and 0.53 ns (fs) with the low-threshold detector on VDD.
