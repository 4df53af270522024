# Model bench cannot shift a decoder device

## Symptom

The first threshold shifts of the model bench changed nothing. For a device of the
read decoder such as `XMPCN[3]`, ngspice answered
`alter @n.xdec.xmpcn[3].nsg13_lv_nmos[delvto]=0.05` with "no such device or model name
n.xdec.xmpcn", and the run went on with the nominal device.

## Cause

xschem names the devices of a bus symbol with brackets. ngspice reads the first bracket of
the `@device[parameter]` form as the start of the parameter, so a bracketed device name
cannot be altered. The kit's PSP wrapper fixes `delvto=0` on its inner device, so a shift has
to reach that inner instance by name.

## Fix

The bench writes its own copy of the read decoder (`model_read_decoder`) in which every
bracket of a device name is replaced by an underscore (`XMPCN_3`), and instantiates that copy
in the path deck only. The circuit is unchanged, so a fault in the schematic reaches the copy.
