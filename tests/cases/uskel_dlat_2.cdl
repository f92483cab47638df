* Test case for tests/test_views.tcl: uskel_dlat_2 with fixed sizes, 200 uA and 0.35 V swing.
.SUBCKT uskel_dlat_2 D D_N CLK CLK_N Q Q_N VBN VDD VSS
XMT TAIL VBN VSS VSS sg13_lv_nmos w=9.6u l=1u ng=4
XML1 N1 CLK TAIL VSS sg13_lv_nmos w=8u l=0.13u ng=8
XML2 N2 CLK_N TAIL VSS sg13_lv_nmos w=8u l=0.13u ng=8
XMU1 Q_N D N1 VSS sg13_lv_nmos w=4u l=0.13u ng=4
XMU2 Q D_N N1 VSS sg13_lv_nmos w=4u l=0.13u ng=4
XMR1 Q_N Q N2 VSS sg13_lv_nmos w=4u l=0.13u ng=4
XMR2 Q Q_N N2 VSS sg13_lv_nmos w=4u l=0.13u ng=4
XRQ VDD Q VDD rppd w=1u l=6.54u
XRQN VDD Q_N VDD rppd w=1u l=6.54u
.ENDS uskel_dlat_2
