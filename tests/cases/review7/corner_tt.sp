* ------------------------------------------------------------------
*  corner_tt.sp  tt corner, 1.20 V, 27 C
* ------------------------------------------------------------------
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.temp 27
.param vh = 1.20 vl = 0.80
