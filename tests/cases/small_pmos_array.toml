[small_pmos_array]
device = "pmos"
supply = "VDD"
source = { w = 4.0, l = 2.0 }
cascode = { w = 4.0, l = 0.5 }
groups = { a = 2, b = 2 }
