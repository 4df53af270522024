# Substrate contacts too close across flipped rows

## Symptom
The bitcell passed the kit's KLayout DRC on its own, but the first 16 x 16 array failed Cnt.b (contact space 0.18 um) 560 times, every one on a VSS rail where two rows meet.

## Cause
The substrate tap contacts were placed 0.07 um from the cell's lower edge, the smallest enclosure that the tap diffusion allows. Flipping every second row about its VSS rail put each contact 0.14 um from its mirror image.

## Fix
The substrate tap and its contacts moved 0.02 um up (contacts 0.09 um from the edge, 0.18 um from their mirror images), and the write word line's poly bar, contact and metal3 track moved 0.03 um up to keep their spacing to the tap. Both the bitcell and the array then pass DRC.
