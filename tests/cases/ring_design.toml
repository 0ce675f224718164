# Design of the planted ring cases: a small pair of two units per device.
kit = "ihp-sg13g2"

[device.Q1]
model = "sg13_hv_nmos"
w_um = 4.0
l_um = 0.5
units = 2

[device.Q2]
model = "sg13_hv_nmos"
w_um = 4.0
l_um = 0.5
units = 2

[cell.fc_pair]
dummies = 2
