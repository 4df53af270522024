# Sleeping operating point left every cell metastable

## Symptom
The first sleep bench asked for the sleeping operating point with `.nodeset` on every storage node and the headers off. At typical the whole core came out with VDDA at 0.689 V and every cell at Q = QB = 0.342 V, the crowbar current of 256 metastable cells pulling the rail down. The array alone showed the same at typical, slow, sf and fs (13.7 uA at typical instead of a few nA).

## Cause
ngspice's direct Newton solve does not converge on the sleeping core, whose periphery nodes float once VDDP has collapsed. It then falls back to gmin and source stepping, which start again without the nodesets, and a symmetric cell settles at its metastable point.

## Fix
The sleep and wake benches hold the low storage node of every cell at 0 V with `.ic` and take the sleeping point as the operating point of a transient. ngspice keeps an `.ic` through gmin and source stepping, and the held node sits on a conducting pull-down, so holding it draws almost no current and does not move VDDA. The sleep bench then lets the cells go for 10 ns and stops with an error unless all 256 still hold their data. The hold SNM bench, which simulates the array without the periphery, converges directly when the rail and both storage nodes of every cell start at an estimate 0.2 V below VDD, and it retries other estimates and fails unless every cell holds.
