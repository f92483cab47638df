Schematic dff_2 as a divide-by-two at 5 GHz
* ------------------------------------------------------------------
*  toggle.sp  Schematic dff_2 as a divide-by-two at 5 GHz
* ------------------------------------------------------------------
* A flip-flop of two latches with its Q_N fed back to D, clocked by an
* ideal 5 GHz clock with 10 ps edges. Its outputs drive the D pins of
* a second flip-flop on the same clock and 2 fF of wire each. A held
* latch (CLK = 1, D = 1) gives the DC swing. The figures are taken over
* clock periods 9 to 24, each from its rising clock edge.

.include corner.sp
.include sizes.sp
.include cells.sp

.param period = 200p edge = 10p cw = 2f
.csparam clock = {period}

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
set numdgt=10
define lag_least(lag, inside) vecmin(inside * lag + 2 * (1 - inside))
define lag_most(lag, inside) vecmax(inside * lag - (1 - inside))
tran 0.5p 5n
let out = v(q) - v(q_n)

* DC swing and output amplitude in mV
meas tran held find v(r) at=5n
meas tran held_n find v(r_n) at=5n
let start = clock / 2 + 8 * clock
let stop = start + 16 * clock
meas tran out_pp pp out from=$&start to=$&stop
let dc_swing = (held - held_n) * 1e3
let amplitude = out_pp / 2 * 1e3
let fraction = amplitude / dc_swing * 100
print dc_swing
print amplitude
print fraction

* Output crossings, interpolated between samples, by clock period.
* The phase counts clock periods from the first rising edge. Where the
* sign holds, 1 is added to the divisor to keep it off zero, and the
* mask drops those steps.
let last = length(time) - 1
let before = out[0, last - 1]
let after = out[1, last]
let flip = abs((after gt 0) - (before gt 0))
let at = time[0, last - 1] + (time[1, last] - time[0, last - 1]) * before / (before - after + 1 - flip)
let phase = (at - clock / 2) / clock
let inside = flip * (phase ge 8) * (phase lt 24)
if mean(inside) eq 0
  echo "error: the output never crosses zero in clock periods 9 to 24"
end

* least and most crossings in a period, spread of the lag in percent
let lag = phase - floor(phase)
let crossings = vector(16)
let index = 0
repeat 16
  let crossings[index] = mean(inside * (floor(phase) eq index + 8)) * length(inside)
  let index = index + 1
end
let crossings_least = vecmin(crossings)
let crossings_most = vecmax(crossings)
let lag_spread = (lag_most(lag, inside) - lag_least(lag, inside)) * 100
print crossings_least
print crossings_most
print lag_spread
quit
.endc
.end
