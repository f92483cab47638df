.subckt uskel_buf_2 A A_N Y Y_N VBN VDD VSS
Cw0 A A_N one
.ends uskel_buf_2
