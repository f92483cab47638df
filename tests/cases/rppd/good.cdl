* uskel_buf_2, two loads in the n-well
.SUBCKT uskel_buf_2 A A_N Y Y_N VBN VDD VSS
XMT TAIL VBN VSS VSS sg13_lv_nmos w=33.28u l=1u ng=8
XRL1 VDD Y VDD rppd w=1u l=6.5u
XRL2 VDD Y_N VDD rppd w=1u l=6.5u
.ENDS uskel_buf_2
