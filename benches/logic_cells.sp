logic_cells: the thick-oxide inv, nand2, nor2 and dffr through their functions, with their delays
.param vdd=3.3
.param edge=0.2n

.include ../build/cells/inv.spice
.include ../build/cells/nand2.spice
.include ../build/cells/nor2.spice
.include ../build/cells/dffr.spice

* SUPPLY
vdd vdd 0 {vdd}

* GATE INPUTS
* Rows of 10 ns in the order AB = 00 10 11 10 00 01 11 01 00, one input moving at a time, so every input
* switches both ways with the other input at the level that lets it through
va a 0 pwl(0 0 10n 0 {10n + edge} {vdd} 40n {vdd} {40n + edge} 0 60n 0 {60n + edge} {vdd} 70n {vdd} {70n + edge} 0)
vb b 0 pwl(0 0 20n 0 {20n + edge} {vdd} 30n {vdd} {30n + edge} 0 50n 0 {50n + edge} {vdd} 80n {vdd} {80n + edge} 0)

* GATES
* Each output drives an inv and one input of a nand2, a fan-out of two cells of the set
xinv a y_inv vdd 0 inv
xnand2 a b y_nand2 vdd 0 nand2
xnor2 a b y_nor2 vdd 0 nor2
xinv_inv y_inv inv_out1 vdd 0 inv
xinv_nand2 y_inv vdd inv_out2 vdd 0 nand2
xnand2_inv y_nand2 nand2_out1 vdd 0 inv
xnand2_nand2 y_nand2 vdd nand2_out2 vdd 0 nand2
xnor2_inv y_nor2 nor2_out1 vdd 0 inv
xnor2_nand2 y_nor2 vdd nor2_out2 vdd 0 nand2

* FLIP-FLOP INPUTS
* A 50 MHz clock rising at 10 ns, 30 ns and so on. The capture flip-flop sees D move in both clock phases.
* The reset flip-flop has D high and RN low from 35 ns to 105 ns (clock high) and from 125 ns to 155 ns
* (clock low).
vclk clk 0 pulse(0 {vdd} 10n {edge} {edge} {10n - edge} 20n)
vrn_start rn_start 0 pwl(0 0 3n 0 {3n + edge} {vdd})
vd d 0 pwl(0 {vdd} 15n {vdd} {15n + edge} 0 35n 0 {35n + edge} {vdd} 42n {vdd} {42n + edge} 0
+ 46n 0 {46n + edge} {vdd} 55n {vdd} {55n + edge} 0)
vrn rn 0 pwl(0 0 3n 0 {3n + edge} {vdd} 35n {vdd} {35n + edge} 0 105n 0 {105n + edge} {vdd}
+ 125n {vdd} {125n + edge} 0 155n 0 {155n + edge} {vdd})

* HOLD INPUTS
* The clock stands still for 1 us in each phase, first holding a 1 and then a 0, while D moves every 100 ns
vclk_hold clk_hold 0 pwl(0 0 10n 0 {10n + edge} {vdd} 1010n {vdd} {1010n + edge} 0 2010n 0 {2010n + edge} {vdd}
+ 3010n {vdd} {3010n + edge} 0)
vd_hold d_hold 0 pulse({vdd} 0 150n {edge} {edge} {100n - edge} 200n)

* FLIP-FLOPS
* Q drives the clock of a second dffr, as in the ripple divider, and QN an inv
xcapture d clk rn_start q_capture qn_capture vdd 0 dffr
xreset vdd clk rn q_reset qn_reset vdd 0 dffr
xhold d_hold clk_hold rn_start q_hold qn_hold vdd 0 dffr
xcapture_next 0 q_capture vdd capture_next capture_nextn vdd 0 dffr
xreset_next 0 q_reset vdd reset_next reset_nextn vdd 0 dffr
xhold_next 0 q_hold vdd hold_next hold_nextn vdd 0 dffr
xcapture_inv qn_capture capture_out vdd 0 inv
xreset_inv qn_reset reset_out vdd 0 inv
xhold_inv qn_hold hold_out vdd 0 inv

* CHECK TIMES
* The corners of this source put a time point on the start of every window checked below, so a level
* that comes late by less than a time step is still seen
vmark mark 0 pwl(0 0 8n 0 15n 0 18n 0 28n 0 35n 0 38n 0 48n 0 55n 0 58n 0 68n 0 75n 0 78n 0 88n 0 115n 0
+ 128n 0 175n 0 2015n 0)

* With steps of up to 0.5 ns the delays at tt came out up to 4 ps off a run in 5 ps steps, and at
* reltol 1e-4 within 1 ps of it
.options reltol=1e-4

.control
tran 20p 4020n 0 0.5n

let supply = v(vdd)[0]
let half = supply / 2
let low = 0.1 * supply
let high = 0.9 * supply

* GATE FUNCTIONS
* Each output is checked over the last 2 ns of every row: above 0.9 vdd where the truth table gives 1,
* below 0.1 vdd where it gives 0. The figure is 0 unless all four input pairs were seen.
let row_end = (time - 10n * floor(time / 10n) gt 8n) * (time lt 90n)
let a_high = v(a) gt half
let b_high = v(b) gt half
let seen = vecmax(row_end * a_high * b_high) * vecmax(row_end * a_high * (1 - b_high))
let seen = seen * vecmax(row_end * (1 - a_high) * b_high) * vecmax(row_end * (1 - a_high) * (1 - b_high))
let inv_one = 1 - a_high
let nand2_one = 1 - a_high * b_high
let nor2_one = (1 - a_high) * (1 - b_high)
let inv_wrong = row_end * (inv_one * (v(y_inv) lt high) + (1 - inv_one) * (v(y_inv) gt low))
let nand2_wrong = row_end * (nand2_one * (v(y_nand2) lt high) + (1 - nand2_one) * (v(y_nand2) gt low))
let nor2_wrong = row_end * (nor2_one * (v(y_nor2) lt high) + (1 - nor2_one) * (v(y_nor2) gt low))
let inv_function = seen * (vecmax(inv_wrong) eq 0)
let nand2_function = seen * (vecmax(nand2_wrong) eq 0)
let nor2_function = seen * (vecmax(nor2_wrong) eq 0)

* EDGES
* Each node's crossings of half swing, interpolated between time points. first() gives the first
* crossing of a kind after a moment, or 1 s where there is none, so a missing edge reads as a delay far
* over any bound instead of a failed measure.
let points = length(time)
let last = points - 1
let before = points - 2
let earlier = time[0,$&before]
let later = time[1,$&last]
foreach node a b y_inv y_nand2 y_nor2 clk q_capture
  let signal = v($node)
  let was = signal[0,$&before]
  let now = signal[1,$&last]
  let cross_$node = earlier + (half - was) * (later - earlier) / (now - was + (now eq was))
  let up_$node = (was lt half) * (now ge half)
  let down_$node = (was ge half) * (now lt half)
end
* ngspice takes a vector of the same name in place of a define's argument, so the arguments have
* names of their own.
define first(edge_times, edge_kind, edge_after) vecmin(edge_kind * (edge_times gt edge_after) * edge_times + (1 - edge_kind * (edge_times gt edge_after)))
define delay(in_times, in_kind, out_times, out_kind, arc_after) first(out_times, out_kind, first(in_times, in_kind, arc_after)) - first(in_times, in_kind, arc_after)

* GATE DELAYS
* From the input's half swing to the output's, each arc once. A gate's figure is the slower of its two
* inputs. The larger of two values a and b is (a + b) / 2 + |a - b| / 2.
let inv_rise = delay(cross_a, down_a, cross_y_inv, up_y_inv, 39n)
let inv_fall = delay(cross_a, up_a, cross_y_inv, down_y_inv, 9n)
let nand2_a_rise = delay(cross_a, down_a, cross_y_nand2, up_y_nand2, 69n)
let nand2_a_fall = delay(cross_a, up_a, cross_y_nand2, down_y_nand2, 59n)
let nand2_b_rise = delay(cross_b, down_b, cross_y_nand2, up_y_nand2, 29n)
let nand2_b_fall = delay(cross_b, up_b, cross_y_nand2, down_y_nand2, 19n)
let nor2_a_rise = delay(cross_a, down_a, cross_y_nor2, up_y_nor2, 39n)
let nor2_a_fall = delay(cross_a, up_a, cross_y_nor2, down_y_nor2, 9n)
let nor2_b_rise = delay(cross_b, down_b, cross_y_nor2, up_y_nor2, 79n)
let nor2_b_fall = delay(cross_b, up_b, cross_y_nor2, down_y_nor2, 49n)
let inv_rise_ns = 1e9 * inv_rise
let inv_fall_ns = 1e9 * inv_fall
let nand2_rise_ns = 1e9 * ((nand2_a_rise + nand2_b_rise) / 2 + abs(nand2_a_rise - nand2_b_rise) / 2)
let nand2_fall_ns = 1e9 * ((nand2_a_fall + nand2_b_fall) / 2 + abs(nand2_a_fall - nand2_b_fall) / 2)
let nor2_rise_ns = 1e9 * ((nor2_a_rise + nor2_b_rise) / 2 + abs(nor2_a_rise - nor2_b_rise) / 2)
let nor2_fall_ns = 1e9 * ((nor2_a_fall + nor2_b_fall) / 2 + abs(nor2_a_fall - nor2_b_fall) / 2)

* CAPTURE
* Q must hold the D of the last rising edge from 5 ns after that edge up to the next one, and QN the
* opposite, so no change of D between the edges may reach Q
let clock_phase = time - 10n - 20n * floor((time - 10n) / 20n)
let settled = (clock_phase gt 5n) * (time gt 10n) * (time lt 90n)
let q_one = (time lt 30n) + (time gt 50n) * (time lt 70n)
let capture_wrong = settled * (q_one * (v(q_capture) lt high) + (1 - q_one) * (v(q_capture) gt low))
let capture_wrong = capture_wrong + settled * (q_one * (v(qn_capture) gt low) + (1 - q_one) * (v(qn_capture) lt high))
let dffr_capture = vecmax(capture_wrong) eq 0

* Clock to Q, from the clock's edges at 10 ns (Q rises) and 30 ns (Q falls)
let dffr_clk_q_rise_ns = 1e9 * delay(cross_clk, up_clk, cross_q_capture, up_q_capture, 9n)
let dffr_clk_q_fall_ns = 1e9 * delay(cross_clk, up_clk, cross_q_capture, down_q_capture, 29n)

* RESET
* Q must be below 0.1 vdd and QN above 0.9 vdd from 3 ns after RN falls, at 35 ns and 125 ns, which
* is at least 5 ns before the next rising clock edge. Both stay there while the clock runs with D high
* and until the first rising edge after RN rises (110 ns and 170 ns), from which Q is high again.
let reset_zero = (time gt 38n) * (time lt 110n) + (time gt 128n) * (time lt 170n)
let reset_one = (time gt 15n) * (time lt 35n) + (time gt 115n) * (time lt 125n) + (time gt 175n) * (time lt 190n)
let reset_wrong = reset_zero * ((v(q_reset) gt low) + (v(qn_reset) lt high))
let reset_wrong = reset_wrong + reset_one * ((v(q_reset) lt high) + (v(qn_reset) gt low))
let dffr_reset = vecmax(reset_wrong) eq 0

* HOLD
* Q is 1 from 5 ns after the edge at 10 ns to the edge at 2010 ns, then 0 to the end
let hold_one = (time gt 15n) * (time lt 2010n)
let hold_zero = (time gt 2015n)
let hold_wrong = hold_one * ((v(q_hold) lt high) + (v(qn_hold) gt low))
let hold_wrong = hold_wrong + hold_zero * ((v(q_hold) gt low) + (v(qn_hold) lt high))
let dffr_hold = vecmax(hold_wrong) eq 0

print inv_function nand2_function nor2_function dffr_capture dffr_hold dffr_reset
print inv_rise_ns inv_fall_ns nand2_rise_ns nand2_fall_ns nor2_rise_ns nor2_fall_ns
print dffr_clk_q_rise_ns dffr_clk_q_fall_ns
.endc
.end
