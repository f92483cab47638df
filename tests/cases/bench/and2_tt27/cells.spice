* The cells of bench and2_2_dc
* uskel_bias
.subckt uskel_bias IREF VBN VDD VSS
XMREF IREF IREF VSS VSS sg13_lv_nmos w=8.32u l=1u ng=2
XRF IREF VBN VSS rppd w=0.5u l=4u
XMC VSS VBN VSS VSS sg13_lv_nmos w=8u l=2u ng=2
.ends uskel_bias

* uskel_buf_2
.subckt uskel_buf_2 A A_N Y Y_N VBN VDD VSS
XMT TAIL VBN VSS VSS sg13_lv_nmos w=33.28u l=1u ng=8
XMSW1 Y_N A TAIL VSS sg13_lv_nmos w=7.28u l=0.13u ng=8
XMSW2 Y A_N TAIL VSS sg13_lv_nmos w=7.28u l=0.13u ng=8
XRL1 VDD Y VDD rppd w=1u l=6.54u
XRL2 VDD Y_N VDD rppd w=1u l=6.54u
.ends uskel_buf_2

* uskel_and2_2
.subckt uskel_and2_2 A A_N B B_N Y Y_N VBN VDD VSS
XMT TAIL VBN VSS VSS sg13_lv_nmos w=33.28u l=1u ng=8
XML1 N1 B TAIL VSS sg13_lv_nmos w=17.64u l=0.13u ng=18
XML2 N2 B_N TAIL VSS sg13_lv_nmos w=17.64u l=0.13u ng=18
XMU1 Y_N A N1 VSS sg13_lv_nmos w=10.8u l=0.13u ng=12
XMU2 Y A_N N1 VSS sg13_lv_nmos w=10.8u l=0.13u ng=12
XMR2 Y VDD N2 VSS sg13_lv_nmos w=10.8u l=0.13u ng=12
XRL1 VDD Y VDD rppd w=1u l=6.54u
XRL2 VDD Y_N VDD rppd w=1u l=6.54u
.ends uskel_and2_2
