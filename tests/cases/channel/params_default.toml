# The built-in channel parameter set of model/channel.py (DEFAULTS), written out as a whole set.
z0_ohm = 40.0
k_ind = 0.08
k_cap = 0.08
c_pad_ff = 200.0
cell_ps_max = 4.0
cells_per_section = 4
f_loss_ghz = 8.0
f_z0_ghz = 2.0
long_loss_db = 10.0
short_loss_db = 3.0
skin_corners_ghz = [0.125, 1.25, 12.5]
diel_corners_ghz = [0.16, 1.6, 16.0]

[pkg]
length_mm = 15.0
delay_ps_mm = 6.3
rdc_ohm_mm = 0.038
rac_ohm_mm = 0.6
tand = 0.010

[brd]
length_mm = 120.0
delay_ps_mm = 6.67
rdc_ohm_mm = 0.0096
rac_ohm_mm = 0.25
tand = 0.020
