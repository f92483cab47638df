// Written by tclsh char/verilog.tcl build/verilog from the cell table in tcl/library.tcl.
// Behaviour only: delays come with characterisation.

`timescale 1ns/10ps
`celldefine
module uskel_dlat_2 (
    D,
    D_N,
    CLK,
    CLK_N,
    Q,
    Q_N,
    VBN
`ifdef USE_POWER_PINS
    , VDD
    , VSS
`endif
);

    input  D;
    input  D_N;
    input  CLK;
    input  CLK_N;
    output Q;
    output Q_N;
    input  VBN;
`ifdef USE_POWER_PINS
    inout  VDD;
    inout  VSS;
`endif

    reg iq;

    always @(CLK or D)
        if (CLK)
            iq <= D;

    assign Q     = iq;
    assign Q_N   = ~iq;
endmodule
`endcelldefine
