* uskel_fill_1
* Written by tcl/build.tcl from the circuit description in tcl/circuit.tcl.

.SUBCKT uskel_fill_1 VBN VDD VSS
.ENDS uskel_fill_1
