Uskel fillers: leakage between the rails
* ------------------------------------------------------------------
*  fill_leak.sp  Rail-to-rail leakage of the three fillers
* ------------------------------------------------------------------

* ---- fillers
x1  VBN VDD VSS uskel_fill_1
x2  VBN VDD VSS uskel_fill_2
x4  VBN VDD VSS uskel_fill_4

* ---- rails, VBN at mid-supply
vdd VDD 0 {vdd}
vbn VBN 0 {vdd / 2}
vss VSS 0 0

.control
op
let leak_na = (abs(i(vdd)) + abs(i(vbn))) * 1e9
print leak_na
.endc
.end
