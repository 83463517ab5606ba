pump_stability: a charge kick into VCTRL with the controls still, VCTRL in the loop filter
.param vdd=3.3
.param vlock=1.65 kick=10f
.param r1=559k c1=45p c2=5p
.param kick_at=0.2u window=2.5u
.param toward={vlock > 1.65 ? -1 : 1}
.csparam kick_at={kick_at} window={window} toward={toward}

.include ../build/arrays/pump_up_array.spice
.include ../build/arrays/pump_dn_array.spice
.include ../build/chargepump/chargepump.spice

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
ibias vdd ibias dc 2u
ven en 0 {vdd}

* CONTROLS STILL
* Both sources steered to the dummy node, as between the pulses in lock
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}

* LOOP FILTER AND KICK
* The kick delivers its charge in 1 ns, as a pulse of kick / 1 ns with 0.1 ns edges. It moves VCTRL
* towards the middle of the pump's range (toward), so a kick at 2.5 V does not leave the range.
cfilter2 vctrl 0 {c2}
rfilter vctrl zero {r1}
cfilter1 zero 0 {c1}
ikick 0 vctrl pulse(0 {toward * kick / 1n} {kick_at} 0.1n 0.1n 0.9n 1)

* VCTRL HELD FOR THE OPERATING POINT
* An .ic on VCTRL left some corners without an operating point, so a source holds the filter through a
* switch that opens at 10 ns
vhold hold 0 {vlock}
shold hold vctrl release 0 hold
vrelease release 0 pwl(0 1 10n 1 11n 0)
.model hold sw(vt=0.5 vh=0.1 ron=1 roff=1e15)

xdut up upb dn dnb ibias vctrl en vdd 0 chargepump

* The lock run's setting. Against gear at reltol 1e-5 with 2 ns steps, the ring ratio moved by up to 3 %
* and the decay by up to 9 ns, about one step.
.options method=gear reltol=1e-4 abstol=1e-15 vntol=1e-7 chgtol=1e-18

.control
let stop = kick_at + window
tran 1n $&stop 0 10n

* The gap is the dummy node less VCTRL, taken from its value just before the kick
let gap = v(xdut.dummy) - v(vctrl)
let before = kick_at - 10n
meas tran gap_before find gap at=$&before
let change = gap - gap_before
meas tran change_high max change from=$&kick_at to=$&stop
meas tran change_low min change from=$&kick_at to=$&stop
let peak_mv = 1000 * (abs(change_high) + abs(change_low) + abs(abs(change_high) - abs(change_low))) / 2

* The first peak of a settling response is its largest and the overshoot of the other sign its second,
* so their ratio is the smaller extreme over the larger. A sustained oscillation reads near 1, and a
* node that never moves reads 0.
let smaller = (abs(change_high) + abs(change_low) - abs(abs(change_high) - abs(change_low))) / 2
let ring_ratio = smaller * 1000 / (peak_mv + 1e-12)

* Decay is counted to the last time that the change is more than 1 mV. One that never decays reads the
* whole window.
let after = time gt kick_at
let late = (abs(change) gt 1m) * after * time
let decay_ns = 1e9 * ((vecmax(late) - kick_at) + abs(vecmax(late) - kick_at)) / 2

* Slew of the dummy node, 20 % to 80 % of the step that the kick gives VCTRL
let after_kick = kick_at + 2n
meas tran vctrl_before find v(vctrl) at=$&before
meas tran vctrl_after find v(vctrl) at=$&after_kick
meas tran dummy_before find v(xdut.dummy) at=$&before
let step = toward * (vctrl_after - vctrl_before)
let follow = toward * (v(xdut.dummy) - dummy_before)
let low_mark = 0.2 * step
let high_mark = 0.8 * step
meas tran low_at when follow=$&low_mark rise=1
meas tran high_at when follow=$&high_mark rise=1
let slew_v_us = 1e-6 * 0.6 * step / (high_at - low_at)
print peak_mv ring_ratio decay_ns slew_v_us
.endc
.end
