.subckt chargepump UP UPB DN DNB IBIAS VCTRL EN VDD VSS
* The sources switch when their lagged control crosses level, a fraction of the swing
.param iup=2u idn=2u up_delay=1n dn_delay=1n level=0.5 first_extra=0
.param up_tail=0 dn_tail=0 tail_time=50n
.param offset=0 pulse_gap=0 after_gap=0 after_time=200n
.func turned(x, threshold) = min(max((x - threshold) / 2m + 0.5, 0), 1)

* BIAS
rbias IBIAS VSS 100k

* TIME STEP
* In lock nothing else moves and ngspice steps straight over the timers' edges below. The clock sets a
* breakpoint every 2 ns to hold the step short.
vtick tick VSS pulse(0 1 0 2n 2n 2n 8n)
rtick tick VSS 1k

* CONTROLS
bupnow upnow VSS V = v(UP) / v(VDD) * (v(EN) > v(VDD) / 2)
bdnnow dnnow VSS V = v(DN) / v(VDD) * (v(EN) > v(VDD) / 2)

* DELAY
* Each lag crosses 0.5 the set delay after the half swing of its input. The capacitors on the switched
* controls hold the time step short through their edges.
rupslow upnow upslow 1meg
cupslow upslow VSS {up_delay / ln(2) / 1meg}
rdnslow dnnow dnslow 1meg
cdnslow dnslow VSS {dn_delay / ln(2) / 1meg}
bupon upon VSS V = turned(v(upslow), level)
bdnon dnon VSS V = turned(v(dnslow), level)
cupon upon VSS 1p
cdnon dnon VSS 1p

* HOLD TIMERS
* Each node is charged at once while its control is high and then decays, crossing 0.5 the set time after
* the control falls
bupheld VSS upheld I = 10m * max(v(upon) - v(upheld), 0) - v(upheld) * 1p * ln(2) / tail_time
bdnheld VSS dnheld I = 10m * max(v(dnon) - v(dnheld), 0) - v(dnheld) * 1p * ln(2) / tail_time
bgapheld VSS gapheld I = 10m * max(v(upnow) - v(gapheld), 0) - v(gapheld) * 1p * ln(2) / after_time
cupheld upheld VSS 1p
cdnheld dnheld VSS 1p
cgapheld gapheld VSS 1p
bupafter upafter VSS V = turned(v(upheld), 0.5) * (1 - v(upon))
bdnafter dnafter VSS V = turned(v(dnheld), 0.5) * (1 - v(dnon))
bgapafter gapafter VSS V = turned(v(gapheld), 0.5) * (1 - v(upnow))
cupafter upafter VSS 1p
cdnafter dnafter VSS 1p
cgapafter gapafter VSS 1p

* OUTPUT SOURCES
* first_extra flows while UP and DN are both high before 3 us, which is in the first period in lock alone
bup VDD VCTRL I = iup * (v(upon) + up_tail * v(upafter)) + first_extra * v(upnow) * v(dnnow) * (time < 3u)
bdn VCTRL VSS I = idn * (v(dnon) + dn_tail * v(dnafter))
bupd VDD dummy I = iup * (1 - v(upon))
bdnd dummy VSS I = idn * (1 - v(dnon))

* DUMMY BUFFER
bdummy dummy VSS V = v(VCTRL) + offset + pulse_gap * v(upnow) + after_gap * v(gapafter)
.ends chargepump
