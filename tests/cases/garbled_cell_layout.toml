# The nand2 rows swap the nmos stack's inner net for the output
[row]
tracks = 6
pmos_w_max = 1.5
nmos_w_max = 0.6

[cell.nand2]
pmos = "VDD XMPA Y XMPB VDD"
nmos = "Y XMNA Y XMNB VSS"
