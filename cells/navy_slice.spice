* ----------------------------------------------------------------------------
* navy_slice.spice    gain-of-4 sensor amplifier, top level
* ----------------------------------------------------------------------------

.subckt navy_slice VDD VSS INP REF OUT FAST MID

Xamp   VDD VSS INP FB OUT FAST MID navy_amp
Xfb    OUT FB REF fb_string

* estimated wire loads
* FB is a short, shielded route.
Cw_fb   FB   VSS 5f
Cw_out  OUT  VSS 20f

.ends navy_slice
