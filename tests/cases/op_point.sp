* One operating point of each device, to hold the table against
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ

* NMOS at VGS 1.0 V, VDS 1.5 V, VSB 0.5 V
VgN gn 0 1.0
VdN dn 0 1.5
VbN bn 0 -0.5
XN dn gn 0 bn sg13_hv_nmos w=5u l=1u ng=1

* PMOS at VGS -1.2 V, VDS -1.0 V, VSB 0.25 V
VgP gp 0 -1.2
VdP dp 0 -1.0
VbP bp 0 0.25
XP dp gp 0 bp sg13_hv_pmos w=5u l=1u ng=1

.control
set num_threads=1
option temp=27
op
echo "n_ids = $&@n.xn.nsg13_hv_nmos[ids]"
echo "n_gm = $&@n.xn.nsg13_hv_nmos[gm]"
echo "n_gds = $&@n.xn.nsg13_hv_nmos[gds]"
echo "n_cgg = $&@n.xn.nsg13_hv_nmos[cgg]"
echo "n_cgsol = $&@n.xn.nsg13_hv_nmos[cgsol]"
echo "n_cgdol = $&@n.xn.nsg13_hv_nmos[cgdol]"
echo "p_ids = $&@n.xp.nsg13_hv_pmos[ids]"
echo "p_gm = $&@n.xp.nsg13_hv_pmos[gm]"
echo "p_gds = $&@n.xp.nsg13_hv_pmos[gds]"
echo "p_cgg = $&@n.xp.nsg13_hv_pmos[cgg]"
echo "p_cgsol = $&@n.xp.nsg13_hv_pmos[cgsol]"
echo "p_cgdol = $&@n.xp.nsg13_hv_pmos[cgdol]"
echo "n_drain_current = $&i(VdN)"
echo "p_drain_current = $&i(VdP)"
.endc
.end
