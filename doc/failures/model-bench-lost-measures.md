# Model bench loses the measures of its first run

## Symptom

The path deck printed no value for its cycle charges (`charge2` to `charge7`), and the log
held "vector charge2 is not available or has zero length" although the measures themselves
had succeeded.

## Cause

A `meas` in a control section stores its result in the current plot. The deck printed every
result at the end, after a second `tran` had made a new plot current, so the first run's
results were out of reach.

## Fix

The deck prints each run's measures right after that run. A missing value still stops the
bench, since `issra.spice.printed` requires every name.
