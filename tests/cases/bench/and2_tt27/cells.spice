* signoff sim signoff/uskel.toml and2_2_dc --corner tt --at temp=27 (cells.spice of run tt_temp_27.0)
* The cells of bench and2_2_dc
* uskel_bias, extracted by Magic
.subckt uskel_bias IREF VBN VDD VSS
X0 VSS IREF IREF VSS sg13_lv_nmos ad=1.4246p pd=9.06u as=0.7961p ps=4.57u w=4.19u l=1u pre_layout=0
X1 IREF IREF VSS VSS sg13_lv_nmos ad=0.7961p pd=4.57u as=1.4246p ps=9.06u w=4.19u l=1u pre_layout=0
X2 IREF VBN VSS rppd l=4u w=0.5u
X3 VSS VBN VSS VSS sg13_lv_nmos ad=1.36p pd=8.68u as=22.4704p ps=75.52u w=4u l=2u pre_layout=0
X4 VSS VBN VSS VSS sg13_lv_nmos ad=0.76p pd=4.38u as=0 ps=0 w=4u l=2u pre_layout=0
Cw0 IREF VBN 1.4992e-16
Cw1 IREF VDD 3.732e-17
Cw2 IREF VSS 4.02852e-15
Cw3 IREF net_4_31_1_72 2.089e-17
Cw4 VBN VDD 8.91e-18
Cw5 VBN VSS 4.25776e-15
Cw6 VBN net_4_31_1_72 3.092e-17
Cw7 VDD VSS 1.49297e-15
Cw8 VSS net_4_31_1_72 4.9408e-16
Rfloat0 net_4_31_1_72 0 1e15
.ends uskel_bias

* uskel_buf_2, extracted by Magic
.subckt uskel_buf_2 A A_N Y Y_N VBN VDD VSS
X0 tail A_N Y VSS sg13_lv_nmos ad=0.1729p pd=1.29u as=0.1729p ps=1.29u w=0.91u l=0.13u pre_layout=0
X1 VSS VBN tail VSS sg13_lv_nmos ad=0.7961p pd=4.57u as=0.7961p ps=4.57u w=4.19u l=1u pre_layout=0
X2 tail A Y_N VSS sg13_lv_nmos ad=0.1729p pd=1.29u as=0.1729p ps=1.29u w=0.91u l=0.13u pre_layout=0
X3 Y_N A tail VSS sg13_lv_nmos ad=0.1729p pd=1.29u as=0.1729p ps=1.29u w=0.91u l=0.13u pre_layout=0
X4 tail VBN VSS VSS sg13_lv_nmos ad=0.7961p pd=4.57u as=1.4246p ps=9.06u w=4.19u l=1u pre_layout=0
X5 VSS VBN tail VSS sg13_lv_nmos ad=1.4246p pd=9.06u as=0.7961p ps=4.57u w=4.19u l=1u pre_layout=0
X6 Y_N A tail VSS sg13_lv_nmos ad=0.1729p pd=1.29u as=0.1729p ps=1.29u w=0.91u l=0.13u pre_layout=0
X7 Y_N A tail VSS sg13_lv_nmos ad=0.1729p pd=1.29u as=0.1729p ps=1.29u w=0.91u l=0.13u pre_layout=0
X8 Y A_N tail VSS sg13_lv_nmos ad=0.1729p pd=1.29u as=0.1729p ps=1.29u w=0.91u l=0.13u pre_layout=0
X9 tail A Y_N VSS sg13_lv_nmos ad=0.1729p pd=1.29u as=0.1729p ps=1.29u w=0.91u l=0.13u pre_layout=0
X10 Y VDD VDD rppd l=6.54u w=1u
X11 tail VBN VSS VSS sg13_lv_nmos ad=0.7961p pd=4.57u as=0.7961p ps=4.57u w=4.19u l=1u pre_layout=0
X12 tail A Y_N VSS sg13_lv_nmos ad=0.1729p pd=1.29u as=0.1729p ps=1.29u w=0.91u l=0.13u pre_layout=0
X13 tail A Y_N VSS sg13_lv_nmos ad=0.1729p pd=1.29u as=0.1729p ps=1.29u w=0.91u l=0.13u pre_layout=0
X14 VSS VBN tail VSS sg13_lv_nmos ad=0.7961p pd=4.57u as=0.7961p ps=4.57u w=4.19u l=1u pre_layout=0
X15 Y A_N tail VSS sg13_lv_nmos ad=0.1729p pd=1.29u as=0.1729p ps=1.29u w=0.91u l=0.13u pre_layout=0
X16 tail VBN VSS VSS sg13_lv_nmos ad=0.7961p pd=4.57u as=0.7961p ps=4.57u w=4.19u l=1u pre_layout=0
X17 Y A_N tail VSS sg13_lv_nmos ad=0.1729p pd=1.29u as=0.1729p ps=1.29u w=0.91u l=0.13u pre_layout=0
X18 Y A_N tail VSS sg13_lv_nmos ad=0.1729p pd=1.29u as=0.1729p ps=1.29u w=0.91u l=0.13u pre_layout=0
X19 Y_N A tail VSS sg13_lv_nmos ad=0.1729p pd=1.29u as=0.3094p ps=2.5u w=0.91u l=0.13u pre_layout=0
X20 tail A_N Y VSS sg13_lv_nmos ad=0.1729p pd=1.29u as=0.1729p ps=1.29u w=0.91u l=0.13u pre_layout=0
X21 tail A_N Y VSS sg13_lv_nmos ad=0.1729p pd=1.29u as=0.1729p ps=1.29u w=0.91u l=0.13u pre_layout=0
X22 VSS VBN tail VSS sg13_lv_nmos ad=0.7961p pd=4.57u as=0.7961p ps=4.57u w=4.19u l=1u pre_layout=0
X23 tail VBN VSS VSS sg13_lv_nmos ad=0.7961p pd=4.57u as=0.7961p ps=4.57u w=4.19u l=1u pre_layout=0
X24 Y_N VDD VDD rppd l=6.54u w=1u
X25 tail A_N Y VSS sg13_lv_nmos ad=0.3094p pd=2.5u as=0.1729p ps=1.29u w=0.91u l=0.13u pre_layout=0
Cw0 A A_N 1.46121e-15
Cw1 A VBN 7.365e-17
Cw2 A VDD 1.534e-17
Cw3 A VSS 1.41576e-15
Cw4 A Y 9.851e-17
Cw5 A Y_N 9.363e-17
Cw6 A net_12_98_3_03 1.16e-18
Cw7 A tail 3.4481e-16
Cw8 A_N VBN 9.245e-17
Cw9 A_N VDD 7.963e-17
Cw10 A_N VSS 1.41972e-15
Cw11 A_N Y 1.0947e-16
Cw12 A_N Y_N 2.2426e-16
Cw13 A_N net_12_98_3_03 2.55e-18
Cw14 A_N tail 1.6497e-16
Cw15 VBN VDD 6.692e-17
Cw16 VBN VSS 7.48862e-15
Cw17 VBN Y 3.1315e-16
Cw18 VBN Y_N 1.775e-17
Cw19 VBN net_12_98_3_03 1.547e-17
Cw20 VBN net_14_68_3_03 1.435e-17
Cw21 VBN tail 1.40543e-15
Cw22 VDD VSS 2.45735e-15
Cw23 VDD Y 8.8576e-16
Cw24 VDD Y_N 6.5961e-16
Cw25 VDD net_12_98_3_03 8.8579e-16
Cw26 VDD net_14_68_3_03 1.02182e-15
Cw27 VDD tail 9.456e-17
Cw28 VSS Y 5.7761e-16
Cw29 VSS Y_N 8.8687e-16
Cw30 VSS net_12_98_3_03 1.8935e-16
Cw31 VSS net_14_68_3_03 2.0858e-16
Cw32 VSS tail 1.89436e-15
Cw33 Y Y_N 1.52929e-15
Cw34 Y net_12_98_3_03 1.6902e-16
Cw35 Y net_14_68_3_03 2.5519e-16
Cw36 Y tail 2.5335e-15
Cw37 Y_N net_12_98_3_03 1.4105e-16
Cw38 Y_N net_14_68_3_03 2.662e-17
Cw39 Y_N tail 9.9476e-16
Cw40 net_12_98_3_03 net_14_68_3_03 1.1274e-16
Cw41 net_12_98_3_03 tail 5.94e-18
Rfloat0 net_12_98_3_03 0 1e15
Rfloat1 net_14_68_3_03 0 1e15
.ends uskel_buf_2

* uskel_and2_2, extracted by Magic
.subckt uskel_and2_2 A A_N B B_N Y Y_N VBN VDD VSS
X0 tail B n1 VSS sg13_lv_nmos ad=0.1862p pd=1.36u as=0.1862p ps=1.36u w=0.98u l=0.13u pre_layout=0
X1 n1 A Y_N VSS sg13_lv_nmos ad=0.171p pd=1.28u as=0.171p ps=1.28u w=0.9u l=0.13u pre_layout=0
X2 Y_N A n1 VSS sg13_lv_nmos ad=0.171p pd=1.28u as=0.171p ps=1.28u w=0.9u l=0.13u pre_layout=0
X3 n1 A Y_N VSS sg13_lv_nmos ad=0.171p pd=1.28u as=0.171p ps=1.28u w=0.9u l=0.13u pre_layout=0
X4 n1 A Y_N VSS sg13_lv_nmos ad=0.171p pd=1.28u as=0.171p ps=1.28u w=0.9u l=0.13u pre_layout=0
X5 n2 VDD Y VSS sg13_lv_nmos ad=0.171p pd=1.28u as=0.171p ps=1.28u w=0.9u l=0.13u pre_layout=0
X6 n1 B tail VSS sg13_lv_nmos ad=0.1862p pd=1.36u as=0.1862p ps=1.36u w=0.98u l=0.13u pre_layout=0
X7 VSS VBN tail VSS sg13_lv_nmos ad=0.7961p pd=4.57u as=0.7961p ps=4.57u w=4.19u l=1u pre_layout=0
X8 tail B n1 VSS sg13_lv_nmos ad=0.1862p pd=1.36u as=0.1862p ps=1.36u w=0.98u l=0.13u pre_layout=0
X9 n2 B_N tail VSS sg13_lv_nmos ad=0.1862p pd=1.36u as=0.1862p ps=1.36u w=0.98u l=0.13u pre_layout=0
X10 n2 B_N tail VSS sg13_lv_nmos ad=0.1862p pd=1.36u as=0.1862p ps=1.36u w=0.98u l=0.13u pre_layout=0
X11 tail VBN VSS VSS sg13_lv_nmos ad=0.7961p pd=4.57u as=1.4246p ps=9.06u w=4.19u l=1u pre_layout=0
X12 tail B_N n2 VSS sg13_lv_nmos ad=0.1862p pd=1.36u as=0.1862p ps=1.36u w=0.98u l=0.13u pre_layout=0
X13 n1 B tail VSS sg13_lv_nmos ad=0.1862p pd=1.36u as=0.1862p ps=1.36u w=0.98u l=0.13u pre_layout=0
X14 Y_N A n1 VSS sg13_lv_nmos ad=0.171p pd=1.28u as=0.171p ps=1.28u w=0.9u l=0.13u pre_layout=0
X15 n1 A_N Y VSS sg13_lv_nmos ad=0.171p pd=1.28u as=0.171p ps=1.28u w=0.9u l=0.13u pre_layout=0
X16 Y VDD n2 VSS sg13_lv_nmos ad=0.171p pd=1.28u as=0.171p ps=1.28u w=0.9u l=0.13u pre_layout=0
X17 n1 B tail VSS sg13_lv_nmos ad=0.1862p pd=1.36u as=0.1862p ps=1.36u w=0.98u l=0.13u pre_layout=0
X18 VSS VBN tail VSS sg13_lv_nmos ad=0.7961p pd=4.57u as=0.7961p ps=4.57u w=4.19u l=1u pre_layout=0
X19 n1 A Y_N VSS sg13_lv_nmos ad=0.171p pd=1.28u as=0.171p ps=1.28u w=0.9u l=0.13u pre_layout=0
X20 tail B n1 VSS sg13_lv_nmos ad=0.1862p pd=1.36u as=0.1862p ps=1.36u w=0.98u l=0.13u pre_layout=0
X21 Y A_N n1 VSS sg13_lv_nmos ad=0.171p pd=1.28u as=0.171p ps=1.28u w=0.9u l=0.13u pre_layout=0
X22 Y VDD n2 VSS sg13_lv_nmos ad=0.171p pd=1.28u as=0.171p ps=1.28u w=0.9u l=0.13u pre_layout=0
X23 tail VBN VSS VSS sg13_lv_nmos ad=0.7961p pd=4.57u as=0.7961p ps=4.57u w=4.19u l=1u pre_layout=0
X24 n2 B_N tail VSS sg13_lv_nmos ad=0.1862p pd=1.36u as=0.1862p ps=1.36u w=0.98u l=0.13u pre_layout=0
X25 tail B_N n2 VSS sg13_lv_nmos ad=0.1862p pd=1.36u as=0.1862p ps=1.36u w=0.98u l=0.13u pre_layout=0
X26 VSS VBN tail VSS sg13_lv_nmos ad=0.7961p pd=4.57u as=0.7961p ps=4.57u w=4.19u l=1u pre_layout=0
X27 Y A_N n1 VSS sg13_lv_nmos ad=0.171p pd=1.28u as=0.171p ps=1.28u w=0.9u l=0.13u pre_layout=0
X28 n1 A Y_N VSS sg13_lv_nmos ad=0.171p pd=1.28u as=0.171p ps=1.28u w=0.9u l=0.13u pre_layout=0
X29 Y_N A n1 VSS sg13_lv_nmos ad=0.171p pd=1.28u as=0.171p ps=1.28u w=0.9u l=0.13u pre_layout=0
X30 n2 VDD Y VSS sg13_lv_nmos ad=0.171p pd=1.28u as=0.171p ps=1.28u w=0.9u l=0.13u pre_layout=0
X31 n2 VDD Y VSS sg13_lv_nmos ad=0.171p pd=1.28u as=0.171p ps=1.28u w=0.9u l=0.13u pre_layout=0
X32 tail B n1 VSS sg13_lv_nmos ad=0.1862p pd=1.36u as=0.1862p ps=1.36u w=0.98u l=0.13u pre_layout=0
X33 VSS VBN tail VSS sg13_lv_nmos ad=1.4246p pd=9.06u as=0.7961p ps=4.57u w=4.19u l=1u pre_layout=0
X34 Y A_N n1 VSS sg13_lv_nmos ad=0.171p pd=1.28u as=0.171p ps=1.28u w=0.9u l=0.13u pre_layout=0
X35 n1 A_N Y VSS sg13_lv_nmos ad=0.171p pd=1.28u as=0.171p ps=1.28u w=0.9u l=0.13u pre_layout=0
X36 Y A_N n1 VSS sg13_lv_nmos ad=0.171p pd=1.28u as=0.171p ps=1.28u w=0.9u l=0.13u pre_layout=0
X37 n2 B_N tail VSS sg13_lv_nmos ad=0.1862p pd=1.36u as=0.1862p ps=1.36u w=0.98u l=0.13u pre_layout=0
X38 n2 VDD Y VSS sg13_lv_nmos ad=0.171p pd=1.28u as=0.171p ps=1.28u w=0.9u l=0.13u pre_layout=0
X39 n1 B tail VSS sg13_lv_nmos ad=0.1862p pd=1.36u as=0.3332p ps=2.64u w=0.98u l=0.13u pre_layout=0
X40 tail B n1 VSS sg13_lv_nmos ad=0.1862p pd=1.36u as=0.1862p ps=1.36u w=0.98u l=0.13u pre_layout=0
X41 tail B_N n2 VSS sg13_lv_nmos ad=0.1862p pd=1.36u as=0.1862p ps=1.36u w=0.98u l=0.13u pre_layout=0
X42 n2 B_N tail VSS sg13_lv_nmos ad=0.1862p pd=1.36u as=0.1862p ps=1.36u w=0.98u l=0.13u pre_layout=0
X43 n1 B tail VSS sg13_lv_nmos ad=0.1862p pd=1.36u as=0.1862p ps=1.36u w=0.98u l=0.13u pre_layout=0
X44 tail B n1 VSS sg13_lv_nmos ad=0.1862p pd=1.36u as=0.1862p ps=1.36u w=0.98u l=0.13u pre_layout=0
X45 Y_N VDD VDD rppd l=6.54u w=1u
X46 tail B_N n2 VSS sg13_lv_nmos ad=0.1862p pd=1.36u as=0.1862p ps=1.36u w=0.98u l=0.13u pre_layout=0
X47 tail B n1 VSS sg13_lv_nmos ad=0.1862p pd=1.36u as=0.1862p ps=1.36u w=0.98u l=0.13u pre_layout=0
X48 n2 B_N tail VSS sg13_lv_nmos ad=0.1862p pd=1.36u as=0.1862p ps=1.36u w=0.98u l=0.13u pre_layout=0
X49 tail VBN VSS VSS sg13_lv_nmos ad=0.7961p pd=4.57u as=0.7961p ps=4.57u w=4.19u l=1u pre_layout=0
X50 Y A_N n1 VSS sg13_lv_nmos ad=0.171p pd=1.28u as=0.171p ps=1.28u w=0.9u l=0.13u pre_layout=0
X51 n1 A Y_N VSS sg13_lv_nmos ad=0.171p pd=1.28u as=0.171p ps=1.28u w=0.9u l=0.13u pre_layout=0
X52 Y VDD n2 VSS sg13_lv_nmos ad=0.171p pd=1.28u as=0.171p ps=1.28u w=0.9u l=0.13u pre_layout=0
X53 n2 B_N tail VSS sg13_lv_nmos ad=0.1862p pd=1.36u as=0.1862p ps=1.36u w=0.98u l=0.13u pre_layout=0
X54 tail B_N n2 VSS sg13_lv_nmos ad=0.1862p pd=1.36u as=0.1862p ps=1.36u w=0.98u l=0.13u pre_layout=0
X55 Y VDD VDD rppd l=6.54u w=1u
X56 n1 B tail VSS sg13_lv_nmos ad=0.1862p pd=1.36u as=0.1862p ps=1.36u w=0.98u l=0.13u pre_layout=0
X57 Y_N A n1 VSS sg13_lv_nmos ad=0.171p pd=1.28u as=0.306p ps=2.48u w=0.9u l=0.13u pre_layout=0
X58 n1 A_N Y VSS sg13_lv_nmos ad=0.171p pd=1.28u as=0.171p ps=1.28u w=0.9u l=0.13u pre_layout=0
X59 Y_N A n1 VSS sg13_lv_nmos ad=0.171p pd=1.28u as=0.171p ps=1.28u w=0.9u l=0.13u pre_layout=0
X60 Y_N A n1 VSS sg13_lv_nmos ad=0.171p pd=1.28u as=0.171p ps=1.28u w=0.9u l=0.13u pre_layout=0
X61 n1 A_N Y VSS sg13_lv_nmos ad=0.306p pd=2.48u as=0.171p ps=1.28u w=0.9u l=0.13u pre_layout=0
X62 Y VDD n2 VSS sg13_lv_nmos ad=0.171p pd=1.28u as=0.171p ps=1.28u w=0.9u l=0.13u pre_layout=0
X63 n2 VDD Y VSS sg13_lv_nmos ad=0.306p pd=2.48u as=0.171p ps=1.28u w=0.9u l=0.13u pre_layout=0
X64 tail B_N n2 VSS sg13_lv_nmos ad=0.1862p pd=1.36u as=0.1862p ps=1.36u w=0.98u l=0.13u pre_layout=0
X65 n1 B tail VSS sg13_lv_nmos ad=0.1862p pd=1.36u as=0.1862p ps=1.36u w=0.98u l=0.13u pre_layout=0
X66 tail B n1 VSS sg13_lv_nmos ad=0.1862p pd=1.36u as=0.1862p ps=1.36u w=0.98u l=0.13u pre_layout=0
X67 n1 B tail VSS sg13_lv_nmos ad=0.1862p pd=1.36u as=0.1862p ps=1.36u w=0.98u l=0.13u pre_layout=0
X68 tail B n1 VSS sg13_lv_nmos ad=0.1862p pd=1.36u as=0.1862p ps=1.36u w=0.98u l=0.13u pre_layout=0
X69 tail VBN VSS VSS sg13_lv_nmos ad=0.7961p pd=4.57u as=0.7961p ps=4.57u w=4.19u l=1u pre_layout=0
X70 n2 B_N tail VSS sg13_lv_nmos ad=0.1862p pd=1.36u as=0.1862p ps=1.36u w=0.98u l=0.13u pre_layout=0
X71 tail B_N n2 VSS sg13_lv_nmos ad=0.3332p pd=2.64u as=0.1862p ps=1.36u w=0.98u l=0.13u pre_layout=0
X72 n2 B_N tail VSS sg13_lv_nmos ad=0.1862p pd=1.36u as=0.1862p ps=1.36u w=0.98u l=0.13u pre_layout=0
X73 tail B_N n2 VSS sg13_lv_nmos ad=0.1862p pd=1.36u as=0.1862p ps=1.36u w=0.98u l=0.13u pre_layout=0
X74 n1 A_N Y VSS sg13_lv_nmos ad=0.171p pd=1.28u as=0.171p ps=1.28u w=0.9u l=0.13u pre_layout=0
X75 n1 A_N Y VSS sg13_lv_nmos ad=0.171p pd=1.28u as=0.171p ps=1.28u w=0.9u l=0.13u pre_layout=0
X76 Y A_N n1 VSS sg13_lv_nmos ad=0.171p pd=1.28u as=0.171p ps=1.28u w=0.9u l=0.13u pre_layout=0
X77 Y VDD n2 VSS sg13_lv_nmos ad=0.171p pd=1.28u as=0.306p ps=2.48u w=0.9u l=0.13u pre_layout=0
X78 n2 VDD Y VSS sg13_lv_nmos ad=0.171p pd=1.28u as=0.171p ps=1.28u w=0.9u l=0.13u pre_layout=0
X79 Y VDD n2 VSS sg13_lv_nmos ad=0.171p pd=1.28u as=0.171p ps=1.28u w=0.9u l=0.13u pre_layout=0
X80 tail B_N n2 VSS sg13_lv_nmos ad=0.1862p pd=1.36u as=0.1862p ps=1.36u w=0.98u l=0.13u pre_layout=0
X81 n1 B tail VSS sg13_lv_nmos ad=0.1862p pd=1.36u as=0.1862p ps=1.36u w=0.98u l=0.13u pre_layout=0
Cw0 A A_N 1.60125e-15
Cw1 A B 9.35e-18
Cw2 A B_N 6.177e-17
Cw3 A VBN 1.251e-17
Cw4 A VDD 1.999e-17
Cw5 A VSS 2.07527e-15
Cw6 A Y 1.6121e-16
Cw7 A Y_N 1.41e-16
Cw8 A n1 5.0661e-16
Cw9 A n2 4.68e-18
Cw10 A tail 6.8e-18
Cw11 A_N B 1.18897e-15
Cw12 A_N B_N 2.066e-17
Cw13 A_N VBN 1.209e-17
Cw14 A_N VDD 1.2121e-16
Cw15 A_N VSS 1.94947e-15
Cw16 A_N Y 1.424e-16
Cw17 A_N Y_N 3.1209e-16
Cw18 A_N n1 1.5726e-16
Cw19 A_N tail 3.17e-18
Cw20 B B_N 1.80837e-15
Cw21 B VBN 1.4854e-16
Cw22 B VDD 5.35e-18
Cw23 B VSS 2.84882e-15
Cw24 B n1 1.8716e-16
Cw25 B n2 3.519e-17
Cw26 B tail 2.7925e-16
Cw27 B_N VBN 6.291e-17
Cw28 B_N VDD 7.24e-18
Cw29 B_N VSS 2.76442e-15
Cw30 B_N Y 1.761e-17
Cw31 B_N Y_N 1.167e-17
Cw32 B_N n1 2.8557e-16
Cw33 B_N n2 3.7682e-16
Cw34 B_N tail 7.857e-16
Cw35 VBN VDD 1.0019e-16
Cw36 VBN VSS 8.78631e-15
Cw37 VBN Y 2.1134e-16
Cw38 VBN Y_N 1.274e-17
Cw39 VBN n1 5.263e-17
Cw40 VBN n2 3.7317e-16
Cw41 VBN net_33_25_3_03 1.548e-17
Cw42 VBN net_34_95_3_03 1.437e-17
Cw43 VBN tail 1.93121e-15
Cw44 VDD VSS 6.08391e-15
Cw45 VDD Y 1.06486e-15
Cw46 VDD Y_N 1.20095e-15
Cw47 VDD n1 1.4107e-16
Cw48 VDD n2 1.8923e-16
Cw49 VDD net_33_25_3_03 8.8759e-16
Cw50 VDD net_34_95_3_03 1.02206e-15
Cw51 VDD tail 8.82e-18
Cw52 VSS Y 1.28943e-15
Cw53 VSS Y_N 1.77766e-15
Cw54 VSS n1 2.51637e-15
Cw55 VSS n2 1.59701e-15
Cw56 VSS net_33_25_3_03 1.9337e-16
Cw57 VSS net_34_95_3_03 2.0858e-16
Cw58 VSS tail 2.08656e-15
Cw59 Y Y_N 1.90852e-15
Cw60 Y n1 3.77348e-15
Cw61 Y n2 3.91977e-15
Cw62 Y net_33_25_3_03 1.6002e-16
Cw63 Y net_34_95_3_03 2.5439e-16
Cw64 Y tail 1.8911e-16
Cw65 Y_N n1 1.47289e-15
Cw66 Y_N n2 3.676e-17
Cw67 Y_N net_33_25_3_03 1.3844e-16
Cw68 Y_N net_34_95_3_03 2.523e-17
Cw69 Y_N tail 9.19e-18
Cw70 n1 n2 6.7018e-16
Cw71 n1 tail 4.74798e-15
Cw72 n2 net_33_25_3_03 1.28e-18
Cw73 n2 tail 9.20116e-15
Cw74 net_33_25_3_03 net_34_95_3_03 1.1274e-16
Rfloat0 net_33_25_3_03 0 1e15
Rfloat1 net_34_95_3_03 0 1e15
.ends uskel_and2_2
