* wiring of a small buffer
.subckt uskel_buf_2 A A_N Y Y_N VBN VDD VSS
X0 Y_N A tail VSS sg13_lv_nmos w=1u l=0.13u
Cw0 A A_N 1.2e-15
Cw1 A Y 1.0e-16
Cw2 A Y_N 2.0e-17
Cw3 A_N Y_N 9.0e-17
Cw4 Y_N A_N 1.0e-17
Cw5 A_N Y 2.0e-17
.ends uskel_buf_2
