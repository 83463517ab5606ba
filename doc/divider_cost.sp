divider_cost: four extracted dffr as a ripple divider of a 3.2 MHz clock, for the simulation cost
.lib cornerMOShv.lib mos_tt
.include ../build/extracted/dffr.spice
.temp 27

vdd vdd 0 3.3
vclk clk 0 pulse(0 3.3 100n 1n 1n 155.25n 312.5n)
ven en 0 pwl(0 0 50n 0 51n 3.3)

x1 q1n clk en q1 q1n vdd 0 dffr
x2 q2n q1n en q2 q2n vdd 0 dffr
x3 q3n q2n en q3 q3n vdd 0 dffr
x4 q4n q3n en q4 q4n vdd 0 dffr

* The plan's candidate setting for the PLL's transients. The largest step is set well above the
* clock's period, so the time step follows the circuit and not the print step.
.options method=trap reltol=1e-3 abstol=1e-15 vntol=1e-7 chgtol=1e-18

.control
tran 1n 20u 0 100n
meas tran first when v(q4)=1.65 rise=1
meas tran third when v(q4)=1.65 rise=3
let fb_period_us = (third - first) / 2 * 1e6
print fb_period_us
rusage all
.endc
.end
