* ------------------------------------------------------------------
*  corner_ss.sp  ss corner, 1.08 V, 120 C
* ------------------------------------------------------------------
.lib cornerMOSlv.lib mos_ss
.lib cornerRES.lib res_wcs
.temp 120
.param vh = 1.08 vl = 0.68
