# VDDP ends away from its sleeping operating point at cold corners

## Symptom
In the first whole sign-off run, the clamp start-up transient of the sleep bench ended with VDDA within 0.7 mV of the sleeping operating point at every corner, but VDDP 43 mV below it at slow (285 mV against 328 mV after 20 ms, still falling) and 46 mV above it at sf (431 mV against 385 mV, settled by 3 ms). At typical, fast and fs both rails matched within 3 uV.

## Cause
Once VDDP has collapsed, the periphery latches still hold a state in subthreshold, and their leakage sets where VDDP comes to rest. The operating point found from a sleeping start and the state left by an awake macro going to sleep are two different latch states, so VDDP has more than one sleeping point at the cold corners, where leakage is weakest. The 20 ms transient was also too short for VDDP at slow.

## Fix
The start-up transient now runs 200 ms, with a 2 ms step limit. After 200 ms VDDP ends 18 mV (typ), 56 mV (slow) and 46 mV (sf) from the operating point, so the longer run did not bring it back. The project row on the rails at the end of the start-up stays as it is, and a miss at a cold corner is listed in `signoff/pending` with its figure. VDDA, which holds the data, and the retention current are not affected: every cell held its data at every corner.
