* Buffer of the chargepump subcircuit alone, for the open-loop writer's tests. A second subcircuit
* with the same device names comes first and must be left as it is.
.subckt follower in out VDD VSS
XMN1 a1 out tn VSS sg13_hv_nmos w=4u l=4u ng=1 m=1
XMP1 c1 dummy tp VDD sg13_hv_pmos w=4u l=4u ng=1 m=1
.ends follower

.subckt chargepump UP UPB DN DNB IBIAS VCTRL EN VDD VSS
XMNT tn IBIAS VSS VSS sg13_hv_nmos w=8.3u l=9.5u ng=1 m=3
XMN1 a1 dummy tn VSS sg13_hv_nmos w=4u l=4u ng=1 m=1
XMN2 a2 VCTRL tn VSS sg13_hv_nmos w=4u l=4u ng=1 m=1
XMPT tp vgp VDD VDD sg13_hv_pmos w=9.75u l=9.75u ng=1 m=1
XMP1 c1 dummy tp VDD sg13_hv_pmos w=4u l=4u ng=1 m=1
XMP2 c2 VCTRL tp VDD sg13_hv_pmos w=4u l=4u ng=1 m=1
XMO dummy x VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 m=1
XMPO dummy vgp VDD VDD sg13_hv_pmos w=9.75u l=9.75u ng=1 m=6
XCD dummy VSS cap_cmim w=18u l=18u m=1
.ends chargepump
