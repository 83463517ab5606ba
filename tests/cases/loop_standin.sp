* Stand-in for the open-loop chargepump subcircuit, an ideal two-pole follower from VCTRL to the dummy
* node with the loop probe in its feedback. The test sets the parameters.
.subckt chargepump UP UPB DN DNB IBIAS VCTRL EN VDD VSS
.param gm=1m rout=1meg cout=1.59n rbuf=1k cbuf=1p rpole=10k cpole=1.59p

* IBIAS returns to ground
rbias IBIAS VSS 100k

* INPUT STAGE
gin VSS first VCTRL sense {gm}
rfirst first VSS {rout}
cfirst first VSS {cout}

* BUFFER AND OUTPUT POLES
ebuf second VSS first VSS 1
rsecond second third {rbuf}
csecond third VSS {cbuf}
rthird third dummy {rpole}
cthird dummy VSS {cpole}

* LOOP PROBE
vprobe sense dummy dc 0 ac 1
iprobe 0 sense dc 0 ac 0
.ends chargepump
