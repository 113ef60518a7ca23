* ----------------------------------------------------------------------------
* navy_slice.spice    gain-of-4 sensor amplifier, top level
* ----------------------------------------------------------------------------

.subckt navy_slice VDD VSS INP REF OUT FAST MID CHOP

Xamp   VDD VSS INP FB OUT FAST MID CHOP navy_amp
Xfb    OUT FB REF VSS fb_string

.ends navy_slice
