* ------------------------------------------------------------------
*  cells.spice  Hand-written extracted buffer for the bench tests
* ------------------------------------------------------------------
* One finger of each device has drain and source swapped, as Magic
* writes them.
.subckt uskel_bias IREF VBN VDD VSS
X0 IREF IREF VSS VSS sg13_lv_nmos w=2u l=1u
.ends uskel_bias
.subckt uskel_buf_2 A A_N Y Y_N VBN VDD VSS
X0 tail VBN VSS VSS sg13_lv_nmos ad=0.66p pd=3.85u as=0.66p ps=3.85u w=3.47u l=1u
X1 VSS VBN tail VSS sg13_lv_nmos w=3.47u l=1u
X2 Y_N A tail VSS sg13_lv_nmos w=0.84u l=0.13u
X3 tail A Y_N VSS sg13_lv_nmos w=0.84u l=0.13u
X4 Y A_N tail VSS sg13_lv_nmos w=0.84u l=0.13u
X5 tail A_N Y VSS sg13_lv_nmos w=0.84u l=0.13u
X6 Y VDD VDD rppd l=7u w=1u
X7 VDD Y_N VDD rppd l=7u
+ w=1u
Cw0 Y Y_N 2.4e-15
Cw1 A tail 1.9e-16
Rfloat0 net_1 0 1e15
.ends uskel_buf_2
