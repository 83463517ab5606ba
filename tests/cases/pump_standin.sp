* Stand-in for the chargepump subcircuit with ideal sources of known current, for the testbench's
* own tests. The test sets the parameters.
.subckt chargepump UP UPB DN DNB IBIAS VCTRL EN VDD VSS
.param iup0=2u iup_slope=0 idn0=2u idn_slope=0 extra_up=0 extra_dn=0

* IBIAS returns to ground
rbias IBIAS VSS 100k

* UP source, always drawn from VDD, steered by UP and EN
bup VDD VCTRL I = (iup0 + iup_slope * (v(VCTRL) - 0.8)) * (v(UP) > v(VDD) / 2) * (v(EN) > v(VDD) / 2)
bupd VDD dummy I = (iup0 + iup_slope * (v(VCTRL) - 0.8)) * (1 - (v(UP) > v(VDD) / 2) * (v(EN) > v(VDD) / 2))

* DN source, steered by DN and EN
bdn VCTRL VSS I = (idn0 + idn_slope * (v(VCTRL) - 0.8)) * (v(DN) > v(VDD) / 2) * (v(EN) > v(VDD) / 2)
bdnd dummy VSS I = (idn0 + idn_slope * (v(VCTRL) - 0.8)) * (1 - (v(DN) > v(VDD) / 2) * (v(EN) > v(VDD) / 2))

* Ideal buffer
edummy dummy VSS VCTRL VSS 1

* Extra supply current in one state
bextra VDD VSS I = extra_up * (v(UP) > v(VDD) / 2) + extra_dn * (v(DN) > v(VDD) / 2)

* Start voltage while EN is low
bstart VCTRL VSS I = (v(VCTRL) - 1.2) / 1meg * (v(EN) < v(VDD) / 2)
.ends chargepump
