# Sleep bench's awake start stalled at sf with the RWLB gates on VDD

## Symptom
After the read decoder began to make RWLB from the predecode lines with its NAND and the Q gate on
VDD, the sleep bench at sf, 1.08 V, 0 C no longer reached its clamp start-up. In the clean-clone
CI run of a55b89c it ran 47 CPU minutes without finishing, a lone run on the present circuit had
used 51.5 CPU minutes after 56 minutes and had still not finished, and the CI run of the next
submission failed its specification check after 6,918 s, with the bench given 90 minutes. Each
of those runs had found the sleeping point and was in dynamic gmin stepping towards the awake
point, with the Sparse solver.

## Cause
The awake point, not the transient. The deck's sleeping point and its awake start were taken
apart on the generated deck of the sf run (`signoff sim signoff/issra.toml sleep --corner sf`),
each cut run with ngspice alone, one thread, from the awake point to 20 ns:

| Awake point | Result |
|---|---|
| dynamic gmin stepping, Sparse (as committed) | still in gmin stepping after 4 minutes, stopped |
| source stepping, Sparse | still in source stepping after 4 minutes, stopped |
| transient operating point (`optran 0 0 0 100n 10u 0`), Sparse | timestep too small at the buffer of CLKA |
| dynamic gmin stepping, KLU | converged, 416 iterations, 29 s for the point and 20 ns |

Why the RWLB gates made Sparse slower here was not found. In the awake state with CLKB stopped
both inputs of every RWLB NAND are low, so its inner node sits between two off NMOS, as the
write timer's detector output once sat between two unbiased devices
('Sleep bench stalled on the write timer's detector').

## Fix
The deck keeps Sparse for the sleeping point, which KLU loses ('KLU loses the sleeping operating
point'), and switches to KLU with `option klu` after `reset`, for the awake point and the 200 ms
clamp start-up. `signoff sim signoff/issra.toml sleep --corner typ,slow,fast,sf,fs -j 5` on a
scratch copy of the present circuit then held 256 of 256 bits at every corner, with rail errors of
1.2e-5 to 0.0084 mV and 0.650 uA of retention current at fast, the same as before to the printed
digit. The awake start and clamp start-up took 42 to 62 s of analysis time a corner (49 s at sf),
and each whole run, with its sleeping point, 2.2 to 6.6 minutes of wall time with eight runs sharing the cores.

In the clean-clone CI run of commit 918db5d, on the array with the gap drawn, the sleep bench
held 256 of 256 bits at all five corners in 4.0 minutes of ngspice analysis for the five runs.
