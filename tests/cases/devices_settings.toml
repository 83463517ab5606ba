[sweep]
corners = ["tt", "ss"]
temperatures = [27]
width_um = 10.0
v_max = 3.6
v_step = 0.05
vsb = [0.0, 0.6, 1.2]

[sweep.nmos]
lengths_um = [0.45, 1.0, 2.0, 3.0, 5.0, 10.0]

[sweep.pmos]
lengths_um = [0.4, 0.5, 1.0, 2.0, 5.0, 10.0]

[pelgrom]
samples = 100
seed = 11
vds = 0.1
current_na = 100.0
strong_overdrive = 0.5
vgs_step = 0.005
geometries_um = [[1.0, 1.0], [2.0, 2.0], [10.0, 10.0], [10.0, 0.5], [0.5, 10.0]]

[mirror]
pairs = 20
seed = 13
width_um = 4.0
length_um = 4.0
current_ua = 1.0

[checks]
operating_point = { device = "nmos", corner = "tt", temperature = 27, length_um = 1.0, vds = 1.2, vsb = 0.6, gm_id = 12.0 }
operating_point_tolerance = 0.02
other_tolerance = 0.05
kit_tolerance = 0.10
mirror_tolerance = 0.10
