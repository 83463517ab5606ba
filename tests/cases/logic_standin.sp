* Stand-ins for the logic cells with ideal elements and known delays, for the benches' own tests. The
* tests set the parameters. Inside a cell every level is a fraction of the supply.
.param inv_rise=0.3n inv_fall=0.2n
.param nand2_rise=0.3n nand2_fall=0.2n nand2_a=0.1n nand2_b=0.15n nand2_and=0
.param nor2_rise=0.3n nor2_fall=0.2n nor2_a=0.1n nor2_b=0.15n nor2_ignore_b=0
.param dffr_rise=0.3n dffr_fall=0.2n dffr_falling=0 dffr_sync=0 dffr_leak=0 dffr_ratio=2 dffr_skew=0
.func turned(x, threshold) = min(max((x - threshold) / 2m + 0.5, 0), 1)

* DELAYS
* Each delay is an RC charged from a level that steps as the input crosses half way, so it crosses half way
* itself the set delay later. The output's RC takes the rise or the fall time by the way that it moves.
.subckt standin_input IN LATE VDD VSS params: delay=0.1n
bcharge VSS LATE I = 1f * 0.693147 / delay * (turned(v(IN, VSS), v(VDD, VSS) / 2) - v(LATE, VSS))
cstore LATE VSS 1f
.ends standin_input

.subckt standin_output LEVEL OUT VDD VSS params: rise=0.3n fall=0.2n
bcharge VSS late I = 1f * 0.693147 * (v(LEVEL, VSS) - v(late, VSS)) / (v(LEVEL, VSS) > v(late, VSS) ? rise : fall)
cstore late VSS 1f
bout OUT VSS V = v(late, VSS) * v(VDD, VSS)
.ends standin_output

* GATES
* nand2_and = 1 makes the nand2 an and2, and nor2_ignore_b = 1 leaves B out of the nor2
.subckt inv A Y VDD VSS
blevel level VSS V = 1 - turned(v(A, VSS), v(VDD, VSS) / 2)
xout level Y VDD VSS standin_output rise={inv_rise} fall={inv_fall}
.ends inv

.subckt nand2 A B Y VDD VSS
xa A a_late VDD VSS standin_input delay={nand2_a}
xb B b_late VDD VSS standin_input delay={nand2_b}
blevel level VSS V = nand2_and + (1 - 2 * nand2_and) * (1 - turned(v(a_late, VSS), 0.5) * turned(v(b_late, VSS), 0.5))
xout level Y VDD VSS standin_output rise={nand2_rise} fall={nand2_fall}
.ends nand2

.subckt nor2 A B Y VDD VSS
xa A a_late VDD VSS standin_input delay={nor2_a}
xb B b_late VDD VSS standin_input delay={nor2_b}
blevel level VSS V = (1 - turned(v(a_late, VSS), 0.5)) * (1 - (1 - nor2_ignore_b) * turned(v(b_late, VSS), 0.5))
xout level Y VDD VSS standin_output rise={nor2_rise} fall={nor2_fall}
.ends nor2

* FLIP-FLOP
* Master and slave are capacitors charged towards their input through 1 ps while open. The master
* closes as the clock leaves 0 and the slave opens as it reaches 1, and between the two the output
* follows the clock's ramp from the slave's level to the master's. dffr_falling = 1 takes the falling edge,
* dffr_sync = 1 lets RN only clear D, and dffr_leak (1/s) drains both stores. The 1 Tohm resistors give
* the stores a level at the operating point.
.subckt standin_flop D CLK RN OUT VDD VSS
bclock clock VSS V = dffr_falling + (1 - 2 * dffr_falling) * min(max(v(CLK, VSS) / v(VDD, VSS), 0), 1)
breset reset VSS V = 1 - turned(v(RN, VSS), v(VDD, VSS) / 2)
bdata data VSS V = turned(v(D, VSS), v(VDD, VSS) / 2) * (1 - dffr_sync * v(reset, VSS))
bforce force VSS V = (1 - dffr_sync) * v(reset, VSS)
bopen open VSS V = 1 - turned(v(clock, VSS), 0.01)
bpass pass VSS V = turned(v(clock, VSS), 0.99)
bmaster VSS master I = 1m * (v(open, VSS) * (1 - v(force, VSS)) * (v(data, VSS) - v(master, VSS))
+ - v(force, VSS) * v(master, VSS)) - 1f * dffr_leak * v(master, VSS)
cmaster master VSS 1f
rmaster master VSS 1T
bslave VSS slave I = 1m * (v(pass, VSS) * (1 - v(force, VSS)) * (turned(v(master, VSS), 0.5) - v(slave, VSS))
+ - v(force, VSS) * v(slave, VSS)) - 1f * dffr_leak * v(slave, VSS)
cslave slave VSS 1f
rslave slave VSS 1T
bout OUT VSS V = turned(v(slave, VSS), 0.5) + (turned(v(master, VSS), 0.5) - turned(v(slave, VSS), 0.5)) * v(clock, VSS)
.ends standin_flop

* Q is the main flip-flop's output, always low with dffr_ratio = 0, the clock itself with dffr_ratio = 1,
* or the first bit of a divide-by-three counter with dffr_ratio = 3. dffr_skew adds to every other rise
* of Q, switched at the fall before it. Only the parts in use are built, which keeps the runs short.
.subckt dffr D CLK RN Q QN VDD VSS
.if (dffr_ratio == 0)
bpick pick VSS V = 0
.elseif (dffr_ratio == 1)
bpick pick VSS V = turned(v(CLK, VSS), v(VDD, VSS) / 2)
.elseif (dffr_ratio == 3)
bcount count VSS V = v(VDD, VSS) * (1 - turned(v(pick, VSS), 0.5)) * (1 - turned(v(second, VSS), 0.5))
xfirst count CLK RN pick VDD VSS standin_flop
bfirst first VSS V = v(VDD, VSS) * v(pick, VSS)
xsecond first CLK RN second VDD VSS standin_flop
.else
xmain D CLK RN pick VDD VSS standin_flop
.endif

* Rise time in ns
.if (dffr_skew == 0)
brise rise VSS V = 1e9 * dffr_rise
.else
bfalls falls VSS V = v(VDD, VSS) * (1 - v(pick, VSS))
bother other VSS V = v(VDD, VSS) * (1 - turned(v(alternate, VSS), 0.5))
xalternate other falls RN alternate VDD VSS standin_flop
brise rise VSS V = 1e9 * (dffr_rise + dffr_skew * turned(v(alternate, VSS), 0.5))
.endif

bq VSS q_late I = 1f * 0.693147 * (v(pick, VSS) - v(q_late, VSS))
+ / (v(pick, VSS) > v(q_late, VSS) ? 1e-9 * v(rise, VSS) : dffr_fall)
cq q_late VSS 1f
bqout Q VSS V = v(q_late, VSS) * v(VDD, VSS)
bopposite opposite VSS V = 1 - v(pick, VSS)
xqn opposite QN VDD VSS standin_output rise={dffr_rise} fall={dffr_fall}
.ends dffr
