# A design file cut off in the middle of a table.
kit = "ihp-sg13g2"
[device.Q1
model = "sg13_hv_
