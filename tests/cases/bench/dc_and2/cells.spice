* ------------------------------------------------------------------
*  cells.spice  Hand-written extracted AND2 for the bench tests
* ------------------------------------------------------------------
* X3 (B_N) and X6 (M3) have drain and source swapped, as Magic writes
* them.
.subckt uskel_and2_2 A A_N B B_N Y Y_N VBN VDD VSS
X0 tail VBN VSS VSS sg13_lv_nmos w=4u l=1u
X1 VSS VBN tail VSS sg13_lv_nmos w=4u l=1u
X2 n1 B tail VSS sg13_lv_nmos w=9u l=0.13u
X3 tail B_N n2 VSS sg13_lv_nmos w=9u l=0.13u
X4 Y_N A n1 VSS sg13_lv_nmos w=5.4u l=0.13u
X5 Y A_N n1 VSS sg13_lv_nmos w=5.4u l=0.13u
X6 n2 VDD Y VSS sg13_lv_nmos w=5.4u l=0.13u
X7 Y VDD VDD rppd l=7u w=1u
X8 VDD Y_N VDD rppd l=7u w=1u
Cw0 Y Y_N 2.4e-15
.ends uskel_and2_2
