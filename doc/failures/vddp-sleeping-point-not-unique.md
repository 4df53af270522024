# VDDP had more than one sleeping point

## Symptom
After the 200 ms clamp start-up of the sleep bench, VDDP ended 18 mV (typ), 56 mV (slow) and 46 mV (sf) from the sleeping operating point that the bench imposed, and the wake bench at sf started 12.8 mV from where it should. VDDA agreed within 0.7 mV and every bit was held. The figures come from the first whole sign-off run on the schematic.

## Cause
The periphery header MHP only switched VDDP off, so the collapsed rail floated where the header's leakage met the periphery's. Once VDDP has collapsed, the periphery latches still hold a state in subthreshold, and that state sets the leakage. The operating point found from a sleeping start and the state left by an awake macro going to sleep are different latch states, so VDDP had more than one sleeping point, most visibly at the cold corners where leakage is weakest.

## Fix
The sleep block now discharges VDDP while PERIPH_OFF is high. An NMOS (MNP, 0.5 by 0.13 um) pulls VDDP to VSS, and its gate is driven from PERIPH_ON by a minimum inverter on VDD. The driver lets go 0.14 ns before the header gate falls, so the discharge is off before the header turns on. With VDDP at 0 V every periphery node is at 0 V, so the sleeping periphery has exactly one state and no periphery node needs imposing. The port list of issra_sleep is unchanged.

The header now sees all of VDD in sleep, so it was made longer. At L = 0.26 um a 40 um header leaks 22 nA at fast against 75 nA for the former 20 um at 0.13 um, and its on-resistance at slow is 126 ohm against 144 ohm, so the droop of a full write is no larger. These device figures come from single-transistor operating points in ngspice at each corner. A copy of the write-path block deck at slow with VDDP fed through the sleep block (schematic, VDDP loaded by the write decoder and drivers only) drooped 37.5 mV with the new header against 42.3 mV with the former one. Every write was correct in both, and the worst write time stayed at 1.72 ns.

The wake bench no longer starts the WEA latch at 1. A latch cannot hold a 1 on a rail at 0 V, and ISO holds WE low while VDDP rises with CLKA parked high, so the latch powers up cleared. The bench prints `wea_latch_max_mv`, the highest level of WE after release.

## Solver artefact found on the way
ngspice leaves the diagonal gmin of source stepping (1e-12 S from every node to ground) in place for the transient that follows the operating point. A deck of one resistor shows it: a node fed through 1e12 ohm reads 1.0 V at the operating point and 0.5 V in the transient. On the sleeping core this shunt draws about 1.4 nA at typical, enough to move VDDA by 7 mV at typical and 59 mV at slow, so a start-up whose operating point needed source stepping ended away from one that did not. The sleep bench therefore sets `gmin=1e-15`. It finds the sleeping point by source stepping, because gmin stepping ran for over 24 minutes at slow, and the awake point by gmin stepping. The wake bench's operating point also needs source stepping, and the shunt that stays in its transient moves VDDA by under 0.1 mV before release at slow. The earlier VDDP figures may include some of this artefact, because the earlier start-up runs were not checked for it.

## Results
Every figure below comes from the schematic with estimated wire loads, made by `signoff sim signoff/issra.toml sleep --corner X --out build/work-sleep/X` and `signoff sim signoff/issra.toml wake --corner slow --out build/work-sleep/wake`.

| Corner | rail_error_mv | iret_ua | bits_held |
|---|---|---|---|
| typ | 0.0076 | 0.0074 | 256 |
| slow | 0.00003 | 0.00025 | 256 |
| fast | 0.00044 | 0.645 | 256 |
| sf | 0.041 | 0.0044 | 256 |
| fs | 0.0072 | 0.099 | 256 |

The retention current at fast was 0.664 uA before the change and is 0.645 uA now, inside the 0.7 uA stretch goal. Note that sign-off does not judge the 0.25 nA at slow, because it takes a value that small for a missing unit prefix.

| Wake at slow | Result |
|---|---|
| wake_ns | 150.3 |
| first_read_bits_correct | 16 |
| bits_correct | 256 |
| rail_error_mv | 0.18 |
| wea_latch_max_mv | 15.8 |

After HEADER_ON, VDDP rises from 10% to 99% of VDD in 0.8 ns.
