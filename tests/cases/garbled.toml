[pump_up_array
device = "pmos"
