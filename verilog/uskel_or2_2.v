// Written by tclsh char/verilog.tcl build/verilog from the cell table in tcl/library.tcl.
// Behaviour only: delays come with characterisation.

`timescale 1ns/10ps
`celldefine
module uskel_or2_2 (
    A,
    A_N,
    B,
    B_N,
    Y,
    Y_N,
    VBN
`ifdef USE_POWER_PINS
    , VDD
    , VSS
`endif
);

    input  A;
    input  A_N;
    input  B;
    input  B_N;
    output Y;
    output Y_N;
    input  VBN;
`ifdef USE_POWER_PINS
    inout  VDD;
    inout  VSS;
`endif

    assign Y   = A|B;
    assign Y_N = ~(A|B);
endmodule
`endcelldefine
