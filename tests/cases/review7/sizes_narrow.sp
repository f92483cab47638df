* ------------------------------------------------------------------
*  sizes_narrow.sp  4 um upper pairs, the first drawn buffer
* ------------------------------------------------------------------
* Upper pairs as in the first uskel_buf_2 build (4 um, 4 fingers),
* lower pair and tail as in sizes_gain3.sp.
.param wp  = 4.00u  ngp = 4
.param wl  = 19.00u ngl = 20
.param wt  = 13.72u ngt = 4
.param wr  = 3.43u  ngr = 1
.param rl  = 7.47u
