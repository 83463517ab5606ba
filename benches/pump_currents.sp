pump_currents: UP and DN output currents of the charge pump over Vctrl, supply current and start voltage
.param vdd=3.3

.include ../build/arrays/pump_up_array.spice
.include ../build/arrays/pump_dn_array.spice
.include ../build/chargepump/chargepump.spice

* STORED OPERATING POINT
* Each analysis starts from the pump's solved node voltages at its corner and supply, in place of a
* gmin-stepping search. The file is written by buttress solution and held equal to the build by sign-off.
.include ../benches/pump_currents.nodeset

* SUPPLY AND BIAS
* IBIAS is fed from the same VDD, so the supply figure includes the bias
vdd vdd 0 {vdd}
ibias vdd ibias dc 2u

* CONTROLS
vup up 0 {vdd}
vupb upb 0 0
vdn dn 0 0
vdnb dnb 0 {vdd}
ven en 0 {vdd}

* OUTPUT HELD BY A SOURCE
* The 1 Ohm series resistor becomes an open for the start voltage
vctrl hold 0 dc 1.65
rhold hold vctrl 1

xdut up upb dn dnb ibias vctrl en vdd 0 chargepump

.control
* UP on, DN off
dc vctrl 0.8 2.5 0.01
let iup = vctrl#branch
let idd_up = -mean(vdd#branch)
let offset_up = vecmax(abs(v(xdut.dummy) - v(vctrl)))

* DN on, UP off
* The controls change by alter, which keeps the last solution, so no operating point starts from zero
let supply = v(vdd)[0]
alter vup dc=0
alter vupb dc=$&supply
alter vdn dc=$&supply
alter vdnb dc=0
dc vctrl 0.8 2.5 0.01
let idn = -vctrl#branch
let idd_dn = -mean(vdd#branch)
let offset_dn = vecmax(abs(v(xdut.dummy) - v(vctrl)))

* FIGURES
let mismatch = 100 * (dc1.iup - idn) / ((dc1.iup + idn) / 2)
let mismatch_max_pct = vecmax(mismatch)
let mismatch_min_pct = vecmin(mismatch)
* The larger of two values a and b is (a + b) / 2 + |a - b| / 2
let idd_ua = 1e6 * ((dc1.idd_up + idd_dn) / 2 + abs(dc1.idd_up - idd_dn) / 2)
let iup_ua = 1e6 * dc1.iup[85]
let idn_ua = 1e6 * idn[85]
let buffer_offset_mv = 1000 * ((dc1.offset_up + offset_dn) / 2 + abs(dc1.offset_up - offset_dn) / 2)
print mismatch_max_pct mismatch_min_pct idd_ua iup_ua idn_ua buffer_offset_mv

* Curves for the datasheet's plot
set wr_singlescale
set wr_vecnames
let up_current = dc1.iup
wrdata pump_currents.txt up_current idn mismatch

* Start voltage, EN low and the output source removed
alter ven dc=0
alter rhold 1e12
op
let vstart_v = v(vctrl)
print vstart_v
.endc
.end
