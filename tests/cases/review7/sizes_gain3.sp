* ------------------------------------------------------------------
*  sizes_gain3.sp  Earlier uskel::size record, gm R_L of 3
* ------------------------------------------------------------------
* The levels 2 record before the overdrive rule: wpair 16.255 (gain
* rule), wlower 18.930, wtail 13.720, wref 3.430, rppd_l 7.470.
.param wp  = 16.29u ngp = 18
.param wl  = 19.00u ngl = 20
.param wt  = 13.72u ngt = 4
.param wr  = 3.43u  ngr = 1
.param rl  = 7.47u
