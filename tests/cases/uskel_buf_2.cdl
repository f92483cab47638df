* Test case for tests/test_views.tcl: uskel_buf_2 with fixed sizes.
.SUBCKT uskel_buf_2 A A_N Y Y_N VBN VDD VSS
XMT TAIL VBN VSS VSS sg13_lv_nmos w=16u l=1u ng=4
XMA Y_N A TAIL VSS sg13_lv_nmos w=4u l=0.13u ng=4
XMAN Y A_N TAIL VSS sg13_lv_nmos w=4u l=0.13u ng=4
XRY VDD Y VDD rppd w=1u l=7.47u
XRYN VDD Y_N VDD rppd w=1u l=7.47u
.ENDS uskel_buf_2
