pump_loop: loop gain of the dummy-node buffer, opened at its feedback input by Tian's probe
.param vdd=3.3
.param vlock=1.65
.param r1=559k c1=45p c2=5p

.include ../build/arrays/pump_up_array.spice
.include ../build/arrays/pump_dn_array.spice
.include ../build/chargepump/loop/chargepump_open.spice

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

* LOOP FILTER
* VCTRL is held at vlock through a resistor far above the filter's impedance
vhold hold 0 {vlock}
rhold hold vctrl 1g
cfilter2 vctrl 0 {c2}
rfilter vctrl zero {r1}
cfilter1 zero 0 {c1}

* From ngspice's own start the operating point failed at ff and VCTRL = 2.3 V, so VCTRL starts at
* vlock. A nodeset on the dummy node as well failed at ff and 1.0 V.
.nodeset v(vctrl)={vlock}

xdut up upb dn dnb ibias vctrl en vdd 0 chargepump

.control
* VOLTAGE INJECTION
* The netlist's probe is vprobe in series (ac 1) and iprobe into sense (ac 0)
ac dec 20 1 1g
let v1 = v(xdut.sense)
let i1 = i(v.xdut.vprobe)

* CURRENT INJECTION
alter @v.xdut.vprobe[acmag] = 0
alter @i.xdut.iprobe[acmag] = 1
ac dec 20 1 1g
let v2 = v(xdut.sense)
let i2 = i(v.xdut.vprobe)

* LOOP GAIN
* T is positive at low frequency for a negative-feedback loop, so the phase margin is 180 degrees
* plus the phase of T where its magnitude falls through one. That phase is taken in (-360, 0] from
* the value of T there, not unwrapped from the start of the sweep, because T's phase at a few hertz
* is not the buffer's own (see DC GAIN).
let loop = -1 / (1 - 1 / (2 * (ac1.i1 * v2 - ac1.v1 * i2) + ac1.v1 + i2))
let loop_db = db(loop)
let loop_re = real(loop)
let loop_im = imag(loop)
meas ac unity_hz when loop_db=0 fall=1
meas ac unity_re find loop_re at=unity_hz
meas ac unity_im find loop_im at=unity_hz
let unity_deg = 180 / pi * ph(unity_re + j(unity_im))
let unity_deg = unity_deg - 360 * (unity_deg gt 0)
let unity_mhz = unity_hz / 1e6
let phase_margin_deg = 180 + unity_deg

* Gain margin at the first fall of the phase through -180 degrees above the unity-gain frequency
let loop_deg = 180 / pi * ph(loop)
let loop_deg = loop_deg - 360 * (loop_deg gt 0)
meas ac turn_hz when loop_deg=-180 fall=1 from=unity_hz
meas ac turn_db find loop_db at=turn_hz
let gain_margin_db = -turn_db
print unity_mhz phase_margin_deg gain_margin_db

* DC GAIN
* Through 1 GOhm, the off switches' leakage from the dummy node into VCTRL closes a second loop
* through the buffer's VCTRL input, with a gain above one at DC, and T reads negative below a few
* hertz. The DC gain is therefore taken at 1 mHz with VCTRL held through 1 MOhm, which leaves the
* buffer's own loop.
alter rhold = 1meg
ac lin 1 1m 1m
let v3 = v(xdut.sense)
let i3 = i(v.xdut.vprobe)
alter @v.xdut.vprobe[acmag] = 1
alter @i.xdut.iprobe[acmag] = 0
ac lin 1 1m 1m
let v4 = v(xdut.sense)
let i4 = i(v.xdut.vprobe)
let loop_dc = -1 / (1 - 1 / (2 * (i4 * ac3.v3 - v4 * ac3.i3) + v4 + ac3.i3))
let dc_gain_db = db(loop_dc)
let dc_phase_deg = 180 / pi * ph(loop_dc)
print dc_gain_db dc_phase_deg
.endc
.end
