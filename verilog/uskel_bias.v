// Written by tclsh char/verilog.tcl build/verilog from the cell table in tcl/library.tcl.
// Behaviour only: delays come with characterisation.

`timescale 1ns/10ps
`celldefine
module uskel_bias (
    IREF,
    VBN
`ifdef USE_POWER_PINS
    , VDD
    , VSS
`endif
);

    input  IREF;
    output VBN;
`ifdef USE_POWER_PINS
    inout  VDD;
    inout  VSS;
`endif
endmodule
`endcelldefine
