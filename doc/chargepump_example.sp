chargepump: enable, then one 1 us UP pulse into the loop filter
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../build/arrays/pump_up_array.spice
.include ../build/arrays/pump_dn_array.spice
.include ../build/chargepump/chargepump.spice

* SUPPLY, BIAS AND CONTROLS
* EN low holds VCTRL at the start voltage, so the operating point needs no initial condition
vdd vdd 0 3.3
ibias vdd ibias dc 2u
ven en 0 pwl(0 0 1u 0 1.001u 3.3)
vup up 0 pwl(0 0 3u 0 3.001u 3.3 4u 3.3 4.001u 0)
vupb upb 0 pwl(0 3.3 3u 3.3 3.001u 0 4u 0 4.001u 3.3)
vdn dn 0 0
vdnb dnb 0 3.3

xpump up upb dn dnb ibias vctrl en vdd 0 chargepump

* LOOP FILTER
c2 vctrl 0 5p
r1 vctrl zero 559k
c1 zero 0 45p

.control
tran 5n 30u
meas tran before find v(vctrl) at=2.9u
meas tran after find v(vctrl) at=30u
let step_mv = 1000 * (after - before)
echo "step_mv = $&step_mv"
.endc
.end
