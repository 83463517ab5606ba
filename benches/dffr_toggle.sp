dffr_toggle: a dffr with QN fed back to D dividing a 50 MHz clock by two
.param vdd=3.3
.param edge=0.2n period=20n
.csparam period={period}

.include ../build/cells/dffr.spice

* SUPPLY
vdd vdd 0 {vdd}

* CLOCK AND RESET
* The clock rises at 10 ns and every period after, and RN rises at 3 ns, before the first edge
vclk clk 0 pulse(0 {vdd} 10n {edge} {edge} {period / 2 - edge} {period})
vrn rn 0 pwl(0 0 3n 0 {3n + edge} {vdd})

* DIVIDER
* Q clocks a second stage, as in the ripple divider
xfirst qn clk rn q qn vdd 0 dffr
xsecond qn_second q rn q_second qn_second vdd 0 dffr

.options reltol=1e-4

.control
* The window holds 64 clock periods from the falling edge at 20 ns, so no edge lies on its ends
let start = 20n
let stop = start + 64 * period
let end = stop + 10n
tran 20p $&end 0 0.5n

let supply = v(vdd)[0]
let half = supply / 2

* EDGES
* Each node's crossings of half swing, interpolated between time points. first() gives the first
* crossing of a kind after a moment, or 1 s where there is none.
let points = length(time)
let last = points - 1
let before = points - 2
let earlier = time[0,$&before]
let later = time[1,$&last]
foreach node clk q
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

* EDGE COUNTS
* With no Q edge at all the figure is the clock count
let window = (cross_clk gt start) * (cross_clk lt stop)
let clock_rises = mean(window * up_clk) * length(window)
let window = (cross_q gt start) * (cross_q lt stop)
let q_rises = mean(window * up_q) * length(window)
let divide_by = clock_rises / (q_rises + (q_rises eq 0))

* Q PERIODS
* Every period between two Q rising edges in the window must be within 0.1 ns of two clock periods
let previous = first(cross_q, up_q, start)
let worst = 0
let count = 1
while count lt q_rises
  let next = first(cross_q, up_q, previous)
  let error = abs(next - previous - 2 * period)
  let worst = (worst + error) / 2 + abs(worst - error) / 2
  let previous = next
  let count = count + 1
end
let q_periods = (q_rises gt 1) * (worst lt 0.1n)
let period_error_ns = 1e9 * worst

* CLOCK TO Q
* From the first Q edge of each kind in the window back to the clock edge within a period before it
let q_up = first(cross_q, up_q, start)
let q_down = first(cross_q, down_q, start)
let before_up = q_up - period
let before_down = q_down - period
let clk_to_q_rise_ns = 1e9 * (q_up - first(cross_clk, up_clk, before_up))
let clk_to_q_fall_ns = 1e9 * (q_down - first(cross_clk, up_clk, before_down))

print clock_rises q_rises divide_by q_periods period_error_ns clk_to_q_rise_ns clk_to_q_fall_ns
.endc
.end
