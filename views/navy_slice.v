// ----------------------------------------------------------------------------
// navy_slice.v    port view of the navy_slice macro
// ----------------------------------------------------------------------------

// Analog macro, placed from its LEF abstract. INP, REF and OUT are analog
// nets and must be routed as such, never buffered.
(* blackbox *)
module navy_slice (
    inout  wire VDD,
    inout  wire VSS,
    input  wire INP,
    input  wire REF,
    output wire OUT,
    input  wire FAST,
    input  wire MID,
    input  wire CHOP
);
endmodule
