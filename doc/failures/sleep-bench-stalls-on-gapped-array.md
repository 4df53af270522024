# Sleep bench stalls on the gapped array

## Symptom
With a 1 um gap drawn inside each mirrored column pair, a clean-clone CI run read every pattern
at every corner and met both read access rows, but the sleep bench at fast and at sf was
still in the transient of its awake start, the 200 ms clamp start-up, after 46 minutes of CPU
each, and its 60-minute time-out would have failed both rows. At typ the same transient took
784 s of analysis time, against 131 s at fs and 184 s at slow. On the array without the gap the
same deck at fast takes about 250 s (`signoff sim signoff/issra.toml sleep --corner fast`).

## Cause
Not found. The decks of the two arrays differ only in the extracted array netlist and in the
write timer's copy load, which was raised from 19.2 to 20.5 fF for the longer write word lines.
Runs of the sleep bench at fast, one each way, all started at the same time on the same machine:

| Array | Timer copy load | Result |
|---|---|---|
| no gap | 19.2 fF | finished, 0.650 uA, every bit held |
| 1 um gap | 19.2 fF | still in the awake start after 12 minutes, stopped |
| 1 um gap | 20.5 fF | still in the awake start after 12 minutes, stopped |

So the copy load is not the cause, and the gapped array's extraction is. The gap fills with the
cells' rails, the n-well and the RWL and RWLB tracks, which LVS matches, so the difference is in
the capacitances and their couplings on the rails and lines in the sleeping state. The failure
note 'Sleep bench stalled on the write timer's detector' shows how sensitive this transient is
to a node with weak bias.

## Fix
The gap was taken out again, so the drawn array is the one without it, and the read access
stretch stays missed (`doc/attempts/read-access-stretch.md`). Before a gap is drawn again, the
awake start must be taken apart on the gapped netlist as it was for the detector.

## Later fix
The awake start of the sleep bench then stalled on the array without the gap too, at sf, in
dynamic gmin stepping with the Sparse solver ('Sleep bench's awake start stalled at sf with the
RWLB gates on VDD'). With the awake point and the clamp start-up on KLU, the sleeping point still
on Sparse, the gapped array's sleep bench held 256 of 256 bits at typ, slow, fast, sf and fs with
rail errors of 1.7e-5 to 0.0083 mV and 0.650 uA at fast, each awake start and clamp start-up in
37 to 54 s of analysis time (`signoff sim signoff/issra.toml sleep --corner typ,slow,fast,sf,fs
-j 5` on a scratch copy with the gap drawn). The gap is drawn again.
