Schematic dff_2 as a divide-by-two at 5 GHz
* ------------------------------------------------------------------
*  toggle.sp  Schematic dff_2 as a divide-by-two at 5 GHz
* ------------------------------------------------------------------
* A flip-flop of two latches with its Q_N fed back to D, clocked by an
* ideal 5 GHz clock with 10 ps edges. Its outputs drive the D pins of
* a second flip-flop on the same clock and 2 fF of wire each. A held
* latch (CLK = 1, D = 1) gives the DC swing. The runner reads the
* differential output of periods 9 to 24 from toggle.txt.

.include corner.sp
.include sizes.sp
.include cells.sp

.param period = 200p edge = 10p cw = 2f

VDD  VDD 0 {vh}
VSS  VSS 0 0
XBIAS VBN VSS bias
VHI  HI  0 {vh}
VLO  LO  0 {vl}

* ---- clock, rising at 100 ps -------------------------------------------
VCK  CLK   0 pulse({vl} {vh} {period / 2 - edge / 2} {edge} {edge} {period / 2 - edge} {period})
VCKN CLK_N 0 pulse({vh} {vl} {period / 2 - edge / 2} {edge} {edge} {period / 2 - edge} {period})

* ---- divider and its load ------------------------------------------------
XDIV  Q_N Q   CLK CLK_N Q   Q_N VBN VDD VSS dff
XLOAD Q   Q_N CLK CLK_N L   L_N VBN VDD VSS dff
CQ    Q   0 {cw}
CQN   Q_N 0 {cw}

* The circuit is symmetric, so the operating point is set apart to let
* it start.
.ic v(Q)={vh} v(Q_N)={vl} v(XDIV.M)={vl} v(XDIV.M_N)={vh}

* ---- DC swing ----------------------------------------------------------
XHELD HI LO HI LO R R_N VBN VDD VSS dlat

.control
set wr_singlescale
set wr_vecnames
tran 0.5p 5n
let out = v(q) - v(q_n)
let clock = v(clk) - v(clk_n)
wrdata toggle.txt out clock
unlet swing
meas tran held find v(r) at=5n
meas tran held_n find v(r_n) at=5n
let swing = held - held_n
echo "result dc_swing $&swing"
quit
.endc
.end
