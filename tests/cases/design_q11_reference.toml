# The committed design at commit f56378c, before the Q11 study; tests/test_q11.py takes its hand calculations on it.
# Written by turquoise-fold size ota from specs/fc_ota.toml; re-size rather than edit.
kit = "ihp-sg13g2"

[device.Q1]
model = "sg13_hv_nmos"
w_um = 35.560
l_um = 1.000
units = 8

[device.Q2]
model = "sg13_hv_nmos"
w_um = 35.560
l_um = 1.000
units = 8

[device.Q3]
model = "sg13_hv_pmos"
w_um = 50.960
l_um = 1.000
units = 16

[device.Q4]
model = "sg13_hv_pmos"
w_um = 50.960
l_um = 1.000
units = 16

[device.Q5]
model = "sg13_hv_pmos"
w_um = 25.440
l_um = 0.500
units = 8

[device.Q6]
model = "sg13_hv_pmos"
w_um = 25.440
l_um = 0.500
units = 8

[device.Q7]
model = "sg13_hv_nmos"
w_um = 15.280
l_um = 1.000
units = 4

[device.Q8]
model = "sg13_hv_nmos"
w_um = 15.280
l_um = 1.000
units = 4

[device.Q9]
model = "sg13_hv_nmos"
w_um = 13.020
l_um = 2.000
units = 4

[device.Q10]
model = "sg13_hv_nmos"
w_um = 13.020
l_um = 2.000
units = 4

[device.Q11]
model = "sg13_hv_pmos"
w_um = 12.740
l_um = 1.000
units = 4

[device.Q12]
model = "sg13_hv_nmos"
w_um = 2.000
l_um = 1.000
units = 1

[device.Q13]
model = "sg13_hv_nmos"
w_um = 2.000
l_um = 1.000
units = 1

[device.QT]
model = "sg13_hv_nmos"
w_um = 41.500
l_um = 2.000
units = 20

[device.QB1]
model = "sg13_hv_nmos"
w_um = 8.300
l_um = 2.000
units = 4

[device.QB2]
model = "sg13_hv_nmos"
w_um = 8.300
l_um = 2.000
units = 4

[device.QB3]
model = "sg13_hv_nmos"
w_um = 4.150
l_um = 2.000
units = 2

[device.QB4]
model = "sg13_hv_pmos"
w_um = 2.110
l_um = 2.000
units = 1

[device.QB5]
model = "sg13_hv_pmos"
w_um = 6.370
l_um = 1.000
units = 2

[device.QB6]
model = "sg13_hv_nmos"
w_um = 2.710
l_um = 10.000
units = 1

# One dummy finger at each end of both rows of the pair
[cell.fc_pair]
dummies = 4

# Predictions of the sizing step from the device tables
[prediction]
dc_gain_db_typ_27 = 80
ugf_mhz_typ_27 = 53.45
slew_vus_typ_27 = 40.71
gm1_us_typ_27 = 346.8
cout_pf_typ_27 = 0.03286
dc_gain_db_ss_125 = 79.63
ugf_mhz_ss_125 = 43.03
slew_vus_ss_125 = 40.32
gm1_us_ss_125 = 279.4
cout_pf_ss_125 = 0.03339
dc_gain_db_ff_125 = 79.68
ugf_mhz_ff_125 = 45.27
slew_vus_ff_125 = 40.81
gm1_us_ff_125 = 293.7
cout_pf_ff_125 = 0.03274
supply_ua = 115.4
power_mw = 0.3807
offset_sigma_mv = 2

# Least VDS - VDSAT of each device over the 15 points of the specification
headroom_q1_v = 1.847  # at ff and 125 C
headroom_q2_v = 1.847  # at ff and 125 C
headroom_q3_v = 0.1501  # at ss and -40 C
headroom_q4_v = 0.1501  # at ss and -40 C
headroom_q5_v = 1.876  # at ss and 125 C
headroom_q6_v = 1.044  # at ff and 125 C
headroom_q7_v = 0.07958  # at ff and 125 C
headroom_q8_v = 0.9848  # at ss and 125 C
headroom_q9_v = 0.1504  # at ff and -40 C
headroom_q10_v = 0.1504  # at ff and -40 C
headroom_q11_v = 0.4918  # at ff and 125 C
headroom_qt_v = 0.5043  # at ss and 27 C
headroom_qb1_v = 0.4574  # at ff and 125 C
headroom_qb2_v = 2.146  # at ss and -40 C
headroom_qb3_v = 1.751  # at ss and 125 C
headroom_qb4_v = 0.7137  # at ff and 125 C
headroom_qb5_v = 1.733  # at ss and 125 C
headroom_qb6_v = 0.6415  # at ff and 125 C

# Typical operating point at 27 C; PMOS voltages are magnitudes
[operating_point.Q1]
id_ua = 24.92
gm_us = 346.8
vgs_v = 0.8888
vds_v = 2.1802
vsb_v = 0.7612
vdsat_v = 0.1468

[operating_point.Q2]
id_ua = 24.92
gm_us = 346.8
vgs_v = 0.8888
vds_v = 2.1802
vsb_v = 0.7612
vdsat_v = 0.1468

[operating_point.Q3]
id_ua = 42.04
gm_us = 326.8
vgs_v = 0.8612
vds_v = 0.3587
vsb_v = 0.0000
vdsat_v = 0.1897

[operating_point.Q4]
id_ua = 42.04
gm_us = 326.8
vgs_v = 0.8612
vds_v = 0.3587
vsb_v = 0.0000
vdsat_v = 0.1897

[operating_point.Q5]
id_ua = 17.12
gm_us = 196.2
vgs_v = 0.8769
vds_v = 2.1118
vsb_v = 0.3587
vdsat_v = 0.1521

[operating_point.Q6]
id_ua = 17.12
gm_us = 195.8
vgs_v = 0.8813
vds_v = 1.2913
vsb_v = 0.3587
vdsat_v = 0.1523

[operating_point.Q7]
id_ua = 17.12
gm_us = 195
vgs_v = 0.8552
vds_v = 0.4432
vsb_v = 0.3864
vdsat_v = 0.1658

[operating_point.Q8]
id_ua = 17.12
gm_us = 198
vgs_v = 0.8460
vds_v = 1.2636
vsb_v = 0.3864
vdsat_v = 0.1638

[operating_point.Q9]
id_ua = 17.12
gm_us = 131.1
vgs_v = 0.8296
vds_v = 0.3864
vsb_v = 0.0000
vdsat_v = 0.2205

[operating_point.Q10]
id_ua = 17.12
gm_us = 131.1
vgs_v = 0.8296
vds_v = 0.3864
vsb_v = 0.0000
vdsat_v = 0.2205

[operating_point.Q11]
id_ua = 10.63
gm_us = 82.88
vgs_v = 0.8612
vds_v = 0.8612
vsb_v = 0.0000
vdsat_v = 0.1899

[operating_point.Q12]
id_ua = 0
gm_us = 0
vgs_v = -0.5026
vds_v = -0.5026
vsb_v = 2.9413
vdsat_v = 0.0000

[operating_point.Q13]
id_ua = 0
gm_us = 0
vgs_v = -0.5026
vds_v = -0.5026
vsb_v = 2.9413
vdsat_v = 0.0000

[operating_point.QT]
id_ua = 49.85
gm_us = 398.9
vgs_v = 0.8134
vds_v = 0.7612
vsb_v = 0.0000
vdsat_v = 0.2117

[operating_point.QB1]
id_ua = 10
gm_us = 79.97
vgs_v = 0.8134
vds_v = 0.8134
vsb_v = 0.0000
vdsat_v = 0.2117

[operating_point.QB2]
id_ua = 10.63
gm_us = 83.53
vgs_v = 0.8134
vds_v = 2.4388
vsb_v = 0.0000
vdsat_v = 0.2136

[operating_point.QB3]
id_ua = 5.256
gm_us = 41.43
vgs_v = 0.8134
vds_v = 2.0644
vsb_v = 0.0000
vdsat_v = 0.2132

[operating_point.QB4]
id_ua = 5.256
gm_us = 17.6
vgs_v = 1.2356
vds_v = 1.2356
vsb_v = 0.0000
vdsat_v = 0.3826

[operating_point.QB5]
id_ua = 5.379
gm_us = 41.85
vgs_v = 0.8612
vds_v = 2.0584
vsb_v = 0.0000
vdsat_v = 0.1902

[operating_point.QB6]
id_ua = 5.379
gm_us = 17.2
vgs_v = 1.2416
vds_v = 1.2416
vsb_v = 0.0000
vdsat_v = 0.4910

[operating_point.nodes]
VBN = 0.8134
VBP = 2.4388
VCP = 2.0644
VCN = 1.2416
S7 = 0.3864
S8 = 0.3864
MG = 0.8296
OUT = 1.6500
F1 = 2.9413
F2 = 2.9413
TAIL = 0.7612
