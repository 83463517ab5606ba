pump_prediction: the charge pump at VCTRL = 1.65 V, UP on and then DN on, for the sizing's prediction check
.param vdd=3.3

.include ../build/arrays/pump_up_array.spice
.include ../build/arrays/pump_dn_array.spice
.include ../build/chargepump/chargepump.spice

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
ibias vdd ibias dc 2u

* CONTROLS
vup up 0 {vdd}
vupb upb 0 0
vdn dn 0 0
vdnb dnb 0 {vdd}
ven en 0 {vdd}

vctrl vctrl 0 dc 1.65

xdut up upb dn dnb ibias vctrl en vdd 0 chargepump

.control
* The check writes each run's own seed here
setseed 1
mc_source

* UP on, DN off
op
let iup_ua = 1e6 * vctrl#branch
let idd_up = -1e6 * vdd#branch

* DN on, UP off
let supply = v(vdd)
alter vup dc=0
alter vupb dc=$&supply
alter vdn dc=$&supply
alter vdnb dc=0
op
let idn_ua = -1e6 * vctrl#branch
let idd_dn = -1e6 * vdd#branch

* The larger of two values a and b is (a + b) / 2 + |a - b| / 2
let idd_ua = (op1.idd_up + idd_dn) / 2 + abs(op1.idd_up - idd_dn) / 2
let iup_ua = op1.iup_ua
print iup_ua idn_ua idd_ua
.endc
.end
