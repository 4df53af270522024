# Layout pictures

The pictures in this folder are generated from the GDS of the drawn bitcell and array by `layout/plot.py`, with the kit's KLayout layer colours. Run `make layout-images` to redraw them after a layout change.

| File | Contents |
|---|---|
| `issra_bitcell.png` | the 10T bitcell, 4.83 x 3.80 um |
| `issra_array_corner.png` | the lower-left corner of the 16 x 16 array, two rows by two columns with the VSS strap and the row 0 and row 1 word-line labels |
