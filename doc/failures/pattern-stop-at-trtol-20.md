# Slow pattern 3 stopped at trtol 20

## Symptom
With both clocks in phase and `trtol=20`, 29 of the 30 pattern runs of two clean-clone CI runs
read 256 of 256 bits, but pattern 3 at slow in the run of commit a55b89c stopped at 696.9 ns with
"timestep too small" on `xbclka.net1`, the inner node of the bench's CLKA buffer, 1.9 ns after a
falling CLKA edge, where the data latches reopen. A bench that stops fails its row, so that run
failed the patterns row. The other run, on the array with a gap inside each pair, read all 15.

## Cause
The same numerical stop as in 'Whole-macro runs stop with "timestep too small"': a failed Newton
iteration at the CLKA pin while the write port's latches reopen. Whether a run meets it depends
on the sequence of time steps, so a wider truncation bound moved it onto one run.

## Fix
The pattern decks keep the default `trtol` and stay in phase. All 17 pattern runs then read
256 of 256 bits (`signoff sim signoff/issra.toml patterns` at every corner and program, on a
scratch copy of the present circuit), pattern 3 at slow included. The mismatch decks keep
`trtol=20`, at which all 40 samples ran through in both clean-clone runs.
