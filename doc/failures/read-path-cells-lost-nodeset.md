# Read path bench started with every cell at 0

## Symptom

The first run of benches/blocks/read_path.sp at typical read 0 on every bit.
RWL and RWLB pulsed correctly, yet RBL never rose and 118 QB checks failed.
Every storage node Q was near 0 V at t = 0, whatever its `.nodeset` said.

## Cause

The operating point of the 16 x 16 array with the read periphery needs
dynamic gmin stepping, and a nodeset is forgotten once gmin stepping takes
over. The cells then settled with Q low. The same mechanism is described for
the sequencer bench in sequencer-nodeset-lost-in-gmin-stepping.md.

## Fix

The deck imposes the stored words and the read bitlines with `.ic` instead.
An `.ic` is held through the whole transient operating point, so every cell
starts with its word and all QB checks pass.
