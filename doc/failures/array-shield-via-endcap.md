# Shield vias on the array's edge rails

## Symptom
A VSS shield on Metal2 between paired read bitlines, tied by Via1 to every VSS rail that it crossed, failed M2.c1 (Metal2 endcap over Via1) 16 times, once at the lower end of each shield and once at the upper end.

## Cause
The VSS rails at the array's top and bottom edges are half rails, 0.25 um high, and the shield stops at the array's edge. A via centred on such a rail leaves only 0.025 um of Metal2 beyond it, where the rule asks for 0.05 um at a line end.

## Fix
The shield was tied only to the full rails between rows, seven vias each, and then passed DRC and LVS. The shield was not drawn in the end, because it slowed the read (`doc/attempts/read-access-stretch.md`, Attempt 1).
