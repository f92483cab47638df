* uskel_dlat_2
* Written by tcl/build.tcl from the circuit description in tcl/circuit.tcl.

.SUBCKT uskel_dlat_2 D D_N CLK CLK_N Q Q_N VBN VDD VSS
XMT TAIL VBN VSS VSS sg13_lv_nmos w=33.52u l=1u ng=8
XML1 N1 CLK TAIL VSS sg13_lv_nmos w=17.64u l=0.13u ng=18
XML2 N2 CLK_N TAIL VSS sg13_lv_nmos w=17.64u l=0.13u ng=18
XMU1 Q_N D N1 VSS sg13_lv_nmos w=10.8u l=0.13u ng=12
XMU2 Q D_N N1 VSS sg13_lv_nmos w=10.8u l=0.13u ng=12
XMR1 Q_N Q N2 VSS sg13_lv_nmos w=10.8u l=0.13u ng=12
XMR2 Q Q_N N2 VSS sg13_lv_nmos w=10.8u l=0.13u ng=12
XRL1 VDD Q VDD rppd w=1u l=6.54u
XRL2 VDD Q_N VDD rppd w=1u l=6.54u
.ENDS uskel_dlat_2
