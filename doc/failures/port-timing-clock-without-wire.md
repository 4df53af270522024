# Port timing write deck stopped in the CLKA buffer

## Symptom

The write deck of the setup and hold search (`issra/port_timing.py`) was extended to the whole
word line's load: the two written rows drawn with all 16 cells, 16 write drivers with
neighbouring columns written with opposite data, and the sf and fs corners added. At fs, with AA
changed 5 ns before the rising CLKA edge, ngspice stopped 1.5 ns after the edge with "Timestep
too small" at `xbclka.net1`, the internal node of the bench's `sg13g2_buf_1` on CLKA, at
reltol 1e-4 with Gear integration and no mismatch.

## Cause

The deck drove CLKA into the gates of the write decoder and the 16 drivers with no wire on the
net. The macro's core carries the CLKA spine as 28 fF (140 um at 0.2 fF/um), and every
whole-macro bench passes with the same buffer into that load. The search deck had left the pin
wires out since it was first written, when one driver hung on CLKA.

## Fix

The search decks now carry the pin wires of the core: 28 fF on CLKA, 14 fF on CLKB, 3 fF on
each address and enable pin and 1 fF on each data pin. The same case then ran through with the
`sg13g2_buf_1` (schematic periphery, fs, 1.08 V, 85 C), and the search was rerun at slow, fast,
sf and fs.
