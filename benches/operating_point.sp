* Operating point of every device of the buffer, first unit of each, for the own reports
.param vdd=3.3 cl=1p iref=10u vcm=1.65
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.include ../cells/fc_pair.spice
.include ../cells/fc_mirror.spice
.include ../cells/fc_fold.spice
.include ../cells/fc_bias.spice
.include ../cells/fc_clamp.spice
.include ../cells/fc_ota.spice

* The probes name the schematic's instances, so this bench runs on the schematic only.
VDD vdd 0 {vdd}
VSS vss 0 0
VINP inp 0 {vcm}
IREF vdd iref {iref}
XDUT vdd vss inp out out iref fc_ota
CL out 0 {cl}

.control
set num_threads=1
op
echo "vds_q1 = $&@n.xdut.xpair.xq1_1.nsg13_hv_nmos[vds]"
echo "vdss_q1 = $&@n.xdut.xpair.xq1_1.nsg13_hv_nmos[vdss]"
echo "vgs_q1 = $&@n.xdut.xpair.xq1_1.nsg13_hv_nmos[vgs]"
echo "vsb_q1 = $&@n.xdut.xpair.xq1_1.nsg13_hv_nmos[vsb]"
echo "ids_q1 = $&@n.xdut.xpair.xq1_1.nsg13_hv_nmos[ids]"
echo "gm_q1 = $&@n.xdut.xpair.xq1_1.nsg13_hv_nmos[gm]"
echo "vds_q2 = $&@n.xdut.xpair.xq2_1.nsg13_hv_nmos[vds]"
echo "vdss_q2 = $&@n.xdut.xpair.xq2_1.nsg13_hv_nmos[vdss]"
echo "vgs_q2 = $&@n.xdut.xpair.xq2_1.nsg13_hv_nmos[vgs]"
echo "vsb_q2 = $&@n.xdut.xpair.xq2_1.nsg13_hv_nmos[vsb]"
echo "ids_q2 = $&@n.xdut.xpair.xq2_1.nsg13_hv_nmos[ids]"
echo "gm_q2 = $&@n.xdut.xpair.xq2_1.nsg13_hv_nmos[gm]"
echo "vds_q3 = $&@n.xdut.xfold.xq3_1.nsg13_hv_pmos[vds]"
echo "vdss_q3 = $&@n.xdut.xfold.xq3_1.nsg13_hv_pmos[vdss]"
echo "vgs_q3 = $&@n.xdut.xfold.xq3_1.nsg13_hv_pmos[vgs]"
echo "vsb_q3 = $&@n.xdut.xfold.xq3_1.nsg13_hv_pmos[vsb]"
echo "ids_q3 = $&@n.xdut.xfold.xq3_1.nsg13_hv_pmos[ids]"
echo "gm_q3 = $&@n.xdut.xfold.xq3_1.nsg13_hv_pmos[gm]"
echo "vds_q4 = $&@n.xdut.xfold.xq4_1.nsg13_hv_pmos[vds]"
echo "vdss_q4 = $&@n.xdut.xfold.xq4_1.nsg13_hv_pmos[vdss]"
echo "vgs_q4 = $&@n.xdut.xfold.xq4_1.nsg13_hv_pmos[vgs]"
echo "vsb_q4 = $&@n.xdut.xfold.xq4_1.nsg13_hv_pmos[vsb]"
echo "ids_q4 = $&@n.xdut.xfold.xq4_1.nsg13_hv_pmos[ids]"
echo "gm_q4 = $&@n.xdut.xfold.xq4_1.nsg13_hv_pmos[gm]"
echo "vds_q5 = $&@n.xdut.xfold.xq5_1.nsg13_hv_pmos[vds]"
echo "vdss_q5 = $&@n.xdut.xfold.xq5_1.nsg13_hv_pmos[vdss]"
echo "vgs_q5 = $&@n.xdut.xfold.xq5_1.nsg13_hv_pmos[vgs]"
echo "vsb_q5 = $&@n.xdut.xfold.xq5_1.nsg13_hv_pmos[vsb]"
echo "ids_q5 = $&@n.xdut.xfold.xq5_1.nsg13_hv_pmos[ids]"
echo "gm_q5 = $&@n.xdut.xfold.xq5_1.nsg13_hv_pmos[gm]"
echo "vds_q6 = $&@n.xdut.xfold.xq6_1.nsg13_hv_pmos[vds]"
echo "vdss_q6 = $&@n.xdut.xfold.xq6_1.nsg13_hv_pmos[vdss]"
echo "vgs_q6 = $&@n.xdut.xfold.xq6_1.nsg13_hv_pmos[vgs]"
echo "vsb_q6 = $&@n.xdut.xfold.xq6_1.nsg13_hv_pmos[vsb]"
echo "ids_q6 = $&@n.xdut.xfold.xq6_1.nsg13_hv_pmos[ids]"
echo "gm_q6 = $&@n.xdut.xfold.xq6_1.nsg13_hv_pmos[gm]"
echo "vds_q7 = $&@n.xdut.xmirror.xq7_1.nsg13_hv_nmos[vds]"
echo "vdss_q7 = $&@n.xdut.xmirror.xq7_1.nsg13_hv_nmos[vdss]"
echo "vgs_q7 = $&@n.xdut.xmirror.xq7_1.nsg13_hv_nmos[vgs]"
echo "vsb_q7 = $&@n.xdut.xmirror.xq7_1.nsg13_hv_nmos[vsb]"
echo "ids_q7 = $&@n.xdut.xmirror.xq7_1.nsg13_hv_nmos[ids]"
echo "gm_q7 = $&@n.xdut.xmirror.xq7_1.nsg13_hv_nmos[gm]"
echo "vds_q8 = $&@n.xdut.xmirror.xq8_1.nsg13_hv_nmos[vds]"
echo "vdss_q8 = $&@n.xdut.xmirror.xq8_1.nsg13_hv_nmos[vdss]"
echo "vgs_q8 = $&@n.xdut.xmirror.xq8_1.nsg13_hv_nmos[vgs]"
echo "vsb_q8 = $&@n.xdut.xmirror.xq8_1.nsg13_hv_nmos[vsb]"
echo "ids_q8 = $&@n.xdut.xmirror.xq8_1.nsg13_hv_nmos[ids]"
echo "gm_q8 = $&@n.xdut.xmirror.xq8_1.nsg13_hv_nmos[gm]"
echo "vds_q9 = $&@n.xdut.xmirror.xq9_1.nsg13_hv_nmos[vds]"
echo "vdss_q9 = $&@n.xdut.xmirror.xq9_1.nsg13_hv_nmos[vdss]"
echo "vgs_q9 = $&@n.xdut.xmirror.xq9_1.nsg13_hv_nmos[vgs]"
echo "vsb_q9 = $&@n.xdut.xmirror.xq9_1.nsg13_hv_nmos[vsb]"
echo "ids_q9 = $&@n.xdut.xmirror.xq9_1.nsg13_hv_nmos[ids]"
echo "gm_q9 = $&@n.xdut.xmirror.xq9_1.nsg13_hv_nmos[gm]"
echo "vds_q10 = $&@n.xdut.xmirror.xq10_1.nsg13_hv_nmos[vds]"
echo "vdss_q10 = $&@n.xdut.xmirror.xq10_1.nsg13_hv_nmos[vdss]"
echo "vgs_q10 = $&@n.xdut.xmirror.xq10_1.nsg13_hv_nmos[vgs]"
echo "vsb_q10 = $&@n.xdut.xmirror.xq10_1.nsg13_hv_nmos[vsb]"
echo "ids_q10 = $&@n.xdut.xmirror.xq10_1.nsg13_hv_nmos[ids]"
echo "gm_q10 = $&@n.xdut.xmirror.xq10_1.nsg13_hv_nmos[gm]"
echo "vds_q11 = $&@n.xdut.xfold.xq11_1.nsg13_hv_pmos[vds]"
echo "vdss_q11 = $&@n.xdut.xfold.xq11_1.nsg13_hv_pmos[vdss]"
echo "vgs_q11 = $&@n.xdut.xfold.xq11_1.nsg13_hv_pmos[vgs]"
echo "vsb_q11 = $&@n.xdut.xfold.xq11_1.nsg13_hv_pmos[vsb]"
echo "ids_q11 = $&@n.xdut.xfold.xq11_1.nsg13_hv_pmos[ids]"
echo "gm_q11 = $&@n.xdut.xfold.xq11_1.nsg13_hv_pmos[gm]"
echo "vds_q12 = $&@n.xdut.xclamp.xq12_1.nsg13_hv_nmos[vds]"
echo "vdss_q12 = $&@n.xdut.xclamp.xq12_1.nsg13_hv_nmos[vdss]"
echo "vgs_q12 = $&@n.xdut.xclamp.xq12_1.nsg13_hv_nmos[vgs]"
echo "vsb_q12 = $&@n.xdut.xclamp.xq12_1.nsg13_hv_nmos[vsb]"
echo "ids_q12 = $&@n.xdut.xclamp.xq12_1.nsg13_hv_nmos[ids]"
echo "gm_q12 = $&@n.xdut.xclamp.xq12_1.nsg13_hv_nmos[gm]"
echo "vds_q13 = $&@n.xdut.xclamp.xq13_1.nsg13_hv_nmos[vds]"
echo "vdss_q13 = $&@n.xdut.xclamp.xq13_1.nsg13_hv_nmos[vdss]"
echo "vgs_q13 = $&@n.xdut.xclamp.xq13_1.nsg13_hv_nmos[vgs]"
echo "vsb_q13 = $&@n.xdut.xclamp.xq13_1.nsg13_hv_nmos[vsb]"
echo "ids_q13 = $&@n.xdut.xclamp.xq13_1.nsg13_hv_nmos[ids]"
echo "gm_q13 = $&@n.xdut.xclamp.xq13_1.nsg13_hv_nmos[gm]"
echo "vds_qt = $&@n.xdut.xbias.xqt_1.nsg13_hv_nmos[vds]"
echo "vdss_qt = $&@n.xdut.xbias.xqt_1.nsg13_hv_nmos[vdss]"
echo "vgs_qt = $&@n.xdut.xbias.xqt_1.nsg13_hv_nmos[vgs]"
echo "vsb_qt = $&@n.xdut.xbias.xqt_1.nsg13_hv_nmos[vsb]"
echo "ids_qt = $&@n.xdut.xbias.xqt_1.nsg13_hv_nmos[ids]"
echo "gm_qt = $&@n.xdut.xbias.xqt_1.nsg13_hv_nmos[gm]"
echo "vds_qb1 = $&@n.xdut.xbias.xqb1_1.nsg13_hv_nmos[vds]"
echo "vdss_qb1 = $&@n.xdut.xbias.xqb1_1.nsg13_hv_nmos[vdss]"
echo "vgs_qb1 = $&@n.xdut.xbias.xqb1_1.nsg13_hv_nmos[vgs]"
echo "vsb_qb1 = $&@n.xdut.xbias.xqb1_1.nsg13_hv_nmos[vsb]"
echo "ids_qb1 = $&@n.xdut.xbias.xqb1_1.nsg13_hv_nmos[ids]"
echo "gm_qb1 = $&@n.xdut.xbias.xqb1_1.nsg13_hv_nmos[gm]"
echo "vds_qb2 = $&@n.xdut.xbias.xqb2_1.nsg13_hv_nmos[vds]"
echo "vdss_qb2 = $&@n.xdut.xbias.xqb2_1.nsg13_hv_nmos[vdss]"
echo "vgs_qb2 = $&@n.xdut.xbias.xqb2_1.nsg13_hv_nmos[vgs]"
echo "vsb_qb2 = $&@n.xdut.xbias.xqb2_1.nsg13_hv_nmos[vsb]"
echo "ids_qb2 = $&@n.xdut.xbias.xqb2_1.nsg13_hv_nmos[ids]"
echo "gm_qb2 = $&@n.xdut.xbias.xqb2_1.nsg13_hv_nmos[gm]"
echo "vds_qb3 = $&@n.xdut.xbias.xqb3_1.nsg13_hv_nmos[vds]"
echo "vdss_qb3 = $&@n.xdut.xbias.xqb3_1.nsg13_hv_nmos[vdss]"
echo "vgs_qb3 = $&@n.xdut.xbias.xqb3_1.nsg13_hv_nmos[vgs]"
echo "vsb_qb3 = $&@n.xdut.xbias.xqb3_1.nsg13_hv_nmos[vsb]"
echo "ids_qb3 = $&@n.xdut.xbias.xqb3_1.nsg13_hv_nmos[ids]"
echo "gm_qb3 = $&@n.xdut.xbias.xqb3_1.nsg13_hv_nmos[gm]"
echo "vds_qb4 = $&@n.xdut.xfold.xqb4_1.nsg13_hv_pmos[vds]"
echo "vdss_qb4 = $&@n.xdut.xfold.xqb4_1.nsg13_hv_pmos[vdss]"
echo "vgs_qb4 = $&@n.xdut.xfold.xqb4_1.nsg13_hv_pmos[vgs]"
echo "vsb_qb4 = $&@n.xdut.xfold.xqb4_1.nsg13_hv_pmos[vsb]"
echo "ids_qb4 = $&@n.xdut.xfold.xqb4_1.nsg13_hv_pmos[ids]"
echo "gm_qb4 = $&@n.xdut.xfold.xqb4_1.nsg13_hv_pmos[gm]"
echo "vds_qb5 = $&@n.xdut.xfold.xqb5_1.nsg13_hv_pmos[vds]"
echo "vdss_qb5 = $&@n.xdut.xfold.xqb5_1.nsg13_hv_pmos[vdss]"
echo "vgs_qb5 = $&@n.xdut.xfold.xqb5_1.nsg13_hv_pmos[vgs]"
echo "vsb_qb5 = $&@n.xdut.xfold.xqb5_1.nsg13_hv_pmos[vsb]"
echo "ids_qb5 = $&@n.xdut.xfold.xqb5_1.nsg13_hv_pmos[ids]"
echo "gm_qb5 = $&@n.xdut.xfold.xqb5_1.nsg13_hv_pmos[gm]"
echo "vds_qb6 = $&@n.xdut.xbias.xqb6_1.nsg13_hv_nmos[vds]"
echo "vdss_qb6 = $&@n.xdut.xbias.xqb6_1.nsg13_hv_nmos[vdss]"
echo "vgs_qb6 = $&@n.xdut.xbias.xqb6_1.nsg13_hv_nmos[vgs]"
echo "vsb_qb6 = $&@n.xdut.xbias.xqb6_1.nsg13_hv_nmos[vsb]"
echo "ids_qb6 = $&@n.xdut.xbias.xqb6_1.nsg13_hv_nmos[ids]"
echo "gm_qb6 = $&@n.xdut.xbias.xqb6_1.nsg13_hv_nmos[gm]"
.endc
.end
