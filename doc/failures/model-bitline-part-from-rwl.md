# Model bitline part timed from RWL

## Symptom

With RWLB made from the predecode lines, the model bench at typ stopped on the planted fault
that draws MWIP and MWAP ten times too long, with "model: part bitline has a delay of
-1.188223 ns", so model_access_4sigma_typ gave no value.

## Cause

The path deck timed the decoder's part from CK to RWL and the bitline's part from RWL to RBL.
That held while RWLB was an inverter on RWL, because RWL always came first. RWLB now falls a
stage ahead of RWL, and under the fault RWL rose 2.1 ns after CK while RWLB fell on time, so the
rising RBL crossed half supply through the PMOS half of the gate 1.19 ns before RWL did.

## Fix

The path deck ends the decoder's part at the first of RWL rising and RWLB falling, and times the
bitline's part from there to RBL, for both reads. Without the fault RWLB is the first, and the
model reads 1.576 ns against 1.516 ns on the extracted column (3.95%). With the fault the model
gives 4.697 ns against the 3 ns of model_access_4sigma_typ, so the fault is caught on a value
again.
