# Bitcell PMOS extracted as a vertical PNP

## Symptom
The first LVS of the drawn bitcell found one pnpMPA and no sg13_lv_pmos in the layout. The four PMOS were missing and their n-well showed up as the base of a PNP tied to VDDA and VSS.

## Cause
The n-well tap was painted with Magic's `ntap` and `ntapc` types. In the IHP technology file these are the taps of an isolated well, and Magic's GDS output draws nBuLay (32/0) under every n-well that holds one. Read back, an n-well over nBuLay is the PNP's base, so the PMOS inside it were lost.

## Fix
The well and substrate taps are painted as `nsd`/`nsc` and `psd`/`psc`, the ordinary substrate diffusion types, which write no nBuLay. LVS then matches all 10 devices.
