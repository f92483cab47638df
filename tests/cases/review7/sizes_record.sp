* ------------------------------------------------------------------
*  sizes_record.sp  uskel::size record, iss 200 uA, levels 2
* ------------------------------------------------------------------
* uskel::size iss 200e-6 swing 0.4 fanout 4 ltail 1.0 levels 2 gave
* wpair 7.965 (overdrive rule), wlower 12.090, wtail 28.975, wref
* 7.245, rppd_l 7.470. Fingers follow tcl/circuit.tcl: pairs at most
* 1.0 um a finger, even counts, 10 nm finger grid; the tail is four
* copies of the two-finger reference.
.param wp  = 8.00u  ngp = 8
.param wl  = 12.18u ngl = 14
.param wt  = 29.04u ngt = 8
.param wr  = 7.26u  ngr = 2
.param rl  = 7.47u
