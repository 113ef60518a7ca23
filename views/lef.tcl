# ----------------------------------------------------------------------------
# lef.tcl    LEF abstract of the navy_slice macro, run by Magic
# ----------------------------------------------------------------------------

gds read build/gds/navy_slice.gds
load navy_slice

# top-level labels become the pins
select top cell
port makeall
port VDD use power
port VSS use ground
foreach {pin direction} {VDD inout VSS inout INP input REF input OUT output FAST input MID input CHOP input} {
    port $pin class $direction
}

lef write build/lef/navy_slice.lef -hide
quit -noprompt
