pump_switching: the charge pump driven as the PFD drives it in lock, VCTRL in the loop filter
.param vdd=3.3
.param vlock=1.65 width=15n period=5u edge=1n icp=2u
.param r1=559k c1=45p c2=5p
.param up_at=0.3u dn_at=1u long=200n
.csparam vlock={vlock} width={width} period={period} edge={edge} icp={icp} c1={c1} c2={c2} high={vdd}
.csparam up_at={up_at} dn_at={dn_at} long={long}

.include ../build/arrays/pump_up_array.spice
.include ../build/arrays/pump_dn_array.spice
.include ../build/chargepump/chargepump.spice

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
ibias vdd ibias dc 2u
ven en 0 {vdd}

* PFD OUTPUTS IN LOCK
* UP and DN both high for the reset width, measured at half swing, once a reference period
vup up 0 pulse(0 {vdd} 0.5u {edge} {edge} {width - edge} {period})
vupb upb 0 pulse({vdd} 0 0.5u {edge} {edge} {width - edge} {period})
vdn dn 0 pulse(0 {vdd} 0.5u {edge} {edge} {width - edge} {period})
vdnb dnb 0 pulse({vdd} 0 0.5u {edge} {edge} {width - edge} {period})

* LOOP FILTER
* The output current is read through vout, positive into the filter
vout vctrl filter 0
cfilter2 filter 0 {c2}
rfilter filter zero {r1}
cfilter1 zero 0 {c1}

* VCTRL HELD
* An .ic on VCTRL left some corners without an operating point, so a source holds the filter through a
* switch. In lock the switch opens at 10 ns. In the turn-on run it stays closed, so the current does not
* follow a ramp on the filter.
vhold hold 0 {vlock}
shold hold filter release 0 hold
vrelease release 0 pwl(0 1 10n 1 11n 0)
.model hold sw(vt=0.5 vh=0.1 ron=1 roff=1e15)

xdut up upb dn dnb ibias vctrl en vdd 0 chargepump

* At reltol 1e-3 with steps of up to 50 ns the charge of one period came out up to 0.72 fC off a run at
* gear and reltol 1e-5, so the lock run takes reltol 1e-4. Trapezoidal integration stopped on a time step
* too small at a pulse edge in 6 of 60 Monte Carlo samples of the schematic, and gear did not.
.options method=gear reltol=1e-4 abstol=1e-15 vntol=1e-7 chgtol=1e-18

.control
* IN LOCK
* Two pulses. The second period, from just before the second pulse to where the third would start,
* is measured, and the first gives the settling figure.
let first = 0.5u - 100n
let second = first + period
let third = second + period
let stop = third + 10n
tran 1n $&stop 0 50n

* The net charge is taken from the filter's capacitors, because an integral of the output current drifts
let charge = c2 * (v(filter) - vlock) + c1 * (v(zero) - vlock)
meas tran charge_first find charge at=$&first
meas tran charge_second find charge at=$&second
meas tran charge_third find charge at=$&third
let charge_fc = 1e15 * (charge_third - charge_second)
let settling_fc = 1e15 * (charge_second - charge_first)

* A positive charge in lock is cancelled by a longer DN pulse, so the feedback edge leads and the
* offset is negative
let offset_ns = -1e9 * charge_fc * 1e-15 / icp

meas tran filter_high max v(filter) from=$&second to=$&third
meas tran filter_low min v(filter) from=$&second to=$&third
let ripple_mv = 1000 * (filter_high - filter_low)

* DUMMY NODE
let gap = v(xdut.dummy) - v(vctrl)
meas tran gap_high max gap from=$&second to=$&third
meas tran gap_low min gap from=$&second to=$&third
let dummy_mv = 1000 * (abs(gap_high) + abs(gap_low) + abs(abs(gap_high) - abs(gap_low))) / 2

* Settling is counted from the end of the pulse to the last time that the gap is more than 1 mV
* away from its value before the pulse, so the buffer's DC offset does not count
meas tran gap_before find gap at=$&second
let pulse_end = second + 100n + width + edge / 2
let window = (time gt pulse_end) * (time lt third)
let late = (abs(gap - gap_before) gt 1m) * window * time
let settle_ns = 1e9 * ((vecmax(late) - pulse_end) + abs(vecmax(late) - pulse_end)) / 2
print charge_fc settling_fc offset_ns ripple_mv dummy_mv settle_ns

* TURN-ON AND TURN-OFF
* UP alone for 200 ns from 0.3 us, then DN alone for 200 ns from 1 us. Vectors made after the
* second tran belong to its plot, so the times come from .csparam.
let flat = long - edge
let never = 10
alter @vup[pulse] = [ 0 $&high $&up_at $&edge $&edge $&flat $&never ]
alter @vupb[pulse] = [ $&high 0 $&up_at $&edge $&edge $&flat $&never ]
alter @vdn[pulse] = [ 0 $&high $&dn_at $&edge $&edge $&flat $&never ]
alter @vdnb[pulse] = [ $&high 0 $&dn_at $&edge $&edge $&flat $&never ]
alter @vrelease[pwl] = [ 0 1 10 1 ]
tran 0.1n 1.5u 0 5n

* Edges are timed at half swing. The settled current is the mean of the pulse's last 50 ns.
let up_on = up_at + edge / 2
let up_off = up_on + long
let dn_on = dn_at + edge / 2
let dn_off = dn_on + long
let up_late = up_off - 50n
let dn_late = dn_off - 50n
let output = i(vout)
meas tran up_current avg output from=$&up_late to=$&up_off
meas tran dn_current avg output from=$&dn_late to=$&dn_off

* Turn-on is the first moment after the edge that the current reaches 90 % of its settled value, and
* turn-off the last moment after the edge that it is more than 10 % of it, so a slow tail counts. A
* settled current under Icp counts as Icp, so a source that never turns on reads the whole pulse.
let up_full = (1e6 * up_current + 1e6 * icp + abs(1e6 * up_current - 1e6 * icp)) / 2e6
let dn_full = (-1e6 * dn_current + 1e6 * icp + abs(-1e6 * dn_current - 1e6 * icp)) / 2e6
let up_window = (time gt up_on) * (time lt up_off)
let up_short = (output lt 0.9 * up_full) * up_window
let up_reached = up_window - up_short
let up_turn_on_ns = 1e9 * (long - vecmax(up_reached * (up_off - time)))
let up_tail = (time gt up_off) * (time lt dn_at)
let up_lasting = (abs(output) gt 0.1 * up_full) * up_tail * time
let up_turn_off_ns = 1e9 * ((vecmax(up_lasting) - up_off) + abs(vecmax(up_lasting) - up_off)) / 2
let dn_window = (time gt dn_on) * (time lt dn_off)
let dn_short = (-output lt 0.9 * dn_full) * dn_window
let dn_reached = dn_window - dn_short
let dn_turn_on_ns = 1e9 * (long - vecmax(dn_reached * (dn_off - time)))
let dn_tail = time gt dn_off
let dn_lasting = (abs(output) gt 0.1 * dn_full) * dn_tail * time
let dn_turn_off_ns = 1e9 * ((vecmax(dn_lasting) - dn_off) + abs(vecmax(dn_lasting) - dn_off)) / 2
let turn_on_ns = (up_turn_on_ns + dn_turn_on_ns + abs(up_turn_on_ns - dn_turn_on_ns)) / 2
let turn_off_ns = (up_turn_off_ns + dn_turn_off_ns + abs(up_turn_off_ns - dn_turn_off_ns)) / 2
let up_ua = 1e6 * up_current
let dn_ua = -1e6 * dn_current
print up_turn_on_ns dn_turn_on_ns turn_on_ns up_turn_off_ns dn_turn_off_ns turn_off_ns up_ua dn_ua
.endc
.end
