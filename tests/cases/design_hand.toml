# The starting sizes of the plan's hand calculation for the pair and the mirror.
kit = "ihp-sg13g2"

# Input pair, two common-centroid rows
[device.Q1]
model = "sg13_hv_nmos"
w_um = 40.0
l_um = 1.0
units = 8

[device.Q2]
model = "sg13_hv_nmos"
w_um = 40.0
l_um = 1.0
units = 8

# Wide-swing mirror cascodes, gates on VCN
[device.Q7]
model = "sg13_hv_nmos"
w_um = 8.0
l_um = 1.0
units = 4

[device.Q8]
model = "sg13_hv_nmos"
w_um = 8.0
l_um = 1.0
units = 4

# Wide-swing mirror bottom devices
[device.Q9]
model = "sg13_hv_nmos"
w_um = 12.0
l_um = 2.0
units = 4

[device.Q10]
model = "sg13_hv_nmos"
w_um = 12.0
l_um = 2.0
units = 4

# Dummy fingers, one at each end of both rows
[cell.fc_pair]
dummies = 4
