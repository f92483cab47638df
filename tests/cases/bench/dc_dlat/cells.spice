* ------------------------------------------------------------------
*  cells.spice  Hand-written extracted latch for the bench tests
* ------------------------------------------------------------------
.subckt uskel_dlat_2 D D_N CLK CLK_N Q Q_N VBN VDD VSS
X0 tail VBN VSS VSS sg13_lv_nmos w=4u l=1u
X1 VSS VBN tail VSS sg13_lv_nmos w=4u l=1u
X2 n1 CLK tail VSS sg13_lv_nmos w=9u l=0.13u
X3 tail CLK_N n2 VSS sg13_lv_nmos w=9u l=0.13u
X4 Q_N D n1 VSS sg13_lv_nmos w=5.4u l=0.13u
X5 Q D_N n1 VSS sg13_lv_nmos w=5.4u l=0.13u
X6 Q_N Q n2 VSS sg13_lv_nmos w=5.4u l=0.13u
X9 n2 Q_N Q VSS sg13_lv_nmos w=5.4u l=0.13u
X7 Q VDD VDD rppd l=7u w=1u
X8 VDD Q_N VDD rppd l=7u w=1u
.ends uskel_dlat_2
