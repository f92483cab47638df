* Test case for tests/test_views.tcl: uskel_or2_2 with fixed sizes, 200 uA and 0.35 V swing.
.SUBCKT uskel_or2_2 A A_N B B_N Y Y_N VBN VDD VSS
XMT TAIL VBN VSS VSS sg13_lv_nmos w=9.6u l=1u ng=4
XML1 N1 B_N TAIL VSS sg13_lv_nmos w=8u l=0.13u ng=8
XML2 N2 B TAIL VSS sg13_lv_nmos w=8u l=0.13u ng=8
XMU1 Y_N A N1 VSS sg13_lv_nmos w=4u l=0.13u ng=4
XMU2 Y A_N N1 VSS sg13_lv_nmos w=4u l=0.13u ng=4
XMR1 Y_N VDD N2 VSS sg13_lv_nmos w=4u l=0.13u ng=4
XRY VDD Y VDD rppd w=1u l=6.54u
XRYN VDD Y_N VDD rppd w=1u l=6.54u
.ENDS uskel_or2_2
