* uskel_buf_2 wiring, capacitors only
.subckt uskel_buf_2 A A_N Y Y_N VBN VDD VSS
X0 Y_N A tail VSS sg13_lv_nmos w=0.91u l=0.13u
Cw0 A Y 1.0e-16
Cw1 Y tail 2.0e-16
Cw2 Y_N TAIL 3.0e-16
Cw3 Y Y_N 4.0e-16
Cw4 VDD Y_N 5f
Cw5 A A_N 1.2e-15
.ends uskel_buf_2
