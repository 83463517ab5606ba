[narrow_units]
device = "nmos"
supply = "VSS"
source = { w = 1.0, l = 2.0 }
cascode = { w = 1.0, l = 0.5 }
groups = { a = 2, b = 2 }
