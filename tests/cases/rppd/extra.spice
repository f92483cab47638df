* uskel_buf_2, extracted, ends in the other order
.subckt uskel_buf_2 A A_N Y Y_N VBN VDD VSS
X10 Y VDD VDD rppd l=6.5u w=1u
X11 Y VDD VDD rppd l=2u w=1u
X25 Y_N VDD
+ VDD rppd l=6.5u w=1u
X1 VSS VBN tail VSS sg13_lv_nmos w=4.16u l=1u
.ends
