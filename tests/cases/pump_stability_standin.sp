.subckt chargepump UP UPB DN DNB IBIAS VCTRL EN VDD VSS
.param r=30k l=3u c=1p current_limit=1 top=3.3 bottom=0

* BIAS
rbias IBIAS VSS 100k

* TIME STEP
* The clock sets a breakpoint every 0.5 ns, because ngspice otherwise takes steps of several nanoseconds
* across the buffer's response
vtick tick VSS pulse(0 1 0 0.5n 0.5n 0.5n 2n)
rtick tick VSS 1k

* DUMMY BUFFER
* VCTRL, clipped to the buffer's range, drives a series R and L into C. The series current saturates at
* current_limit, so the dummy node slews at current_limit / c.
binput input VSS V = min(max(v(VCTRL), bottom), top)
bseries input middle I = current_limit * tanh((v(input) - v(middle)) / (current_limit * r))
lseries middle dummy {l}
cdummy dummy VSS {c}
.ends chargepump
