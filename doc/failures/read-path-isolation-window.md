# Read path deck judges isolation before QB has been forced low

## Symptom

The merged read path deck passed at typical, but at slow and under the planted RWL driver
fault it reported one failure with every bit read right: the highest QB in the isolation
window was 592 mV at slow and 1117 mV under the fault.

## Cause

The window for the ISO check opened 1 ns after ISO rose. The read before the ISO cycle leaves
QB high on some columns, and the buffer's forcing pull-down had not yet brought QB below
10% of VDD, so the check measured the forcing edge and not the isolated state.

## Fix

The window now opens at the clock edge of the ISO cycle, 5 ns after ISO rises, where a read
would raise RWL if ISO failed to hold it, and closes 1 ns before ISO falls.
