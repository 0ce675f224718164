* Noise of the unity-gain buffer, referred to its input, and each device group's share of it at 10 kHz
.param vdd=3.3 cl=1p iref=10u vcm=1.65
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.include ../cells/fc_pair.spice
.include ../cells/fc_mirror.spice
.include ../cells/fc_fold.spice
.include ../cells/fc_bias.spice
.include ../cells/fc_clamp.spice
.include ../cells/fc_ota.spice

VDD vdd 0 {vdd}
VSS vss 0 0
VINP inp 0 dc {vcm} ac 1
IREF vdd iref {iref}
XDUT vdd vss inp out out iref fc_ota
CL out 0 {cl}

.control
set num_threads=1

* One frequency a run, so that each spectrum holds just that point. At 10 kHz a summary every point also gives
* each device's output noise density, as the vector onoise_<instance>.
noise v(out) vinp lin 1 10k 10k 1
let vn_10k_nv = inoise_spectrum * 1e9
print vn_10k_nv
set noise = $curplot

* Output noise power of each device, its units summed
* $?& tests only a vector name written out whole, not one built from variables. Where the noise plot has no
* vector of a name, ngspice reads the constants plot's, so a stand-in of -1 there marks the end of a device's
* units. Each device is tried as both models, and one of them finds no units.
let found = 0
foreach device xpair.xq1 xpair.xq2 xfold.xq3 xfold.xq4 xmirror.xq9 xmirror.xq10
+ xfold.xq5 xfold.xq6 xfold.xq11 xfold.xqb4 xfold.xqb5 xmirror.xq7 xmirror.xq8
+ xbias.xqt xbias.xqb1 xbias.xqb2 xbias.xqb3 xbias.xqb6 xclamp.xq12 xclamp.xq13
  let power = 0
  let units = 0
  foreach model nsg13_hv_nmos nsg13_hv_pmos
    let unit = 1
    while 1
      set vector = onoise_n.xdut.{$device}_{$&unit}.{$model}
      setplot const
      let $vector = -1
      setplot $noise
      if $vector < 0
        break
      end
      let power = power + $vector^2
      let unit = unit + 1
    end
    let units = units + unit - 1
  end
  if units > 0
    let $device = power
  end
  let found = found + units
end

* Shares of the groups, on the schematic only
* An extracted block names its devices otherwise, so none is found there. On the schematic a device without
* units has no vector: its group's sum then fails with an error, and no share is printed.
if found > 0
  let pair = xpair.xq1 + xpair.xq2
  let fold = xfold.xq3 + xfold.xq4
  let mirror = xmirror.xq9 + xmirror.xq10
  let other = xfold.xq5 + xfold.xq6 + xfold.xq11 + xfold.xqb4 + xfold.xqb5 + xmirror.xq7 + xmirror.xq8 +
+ xbias.xqt + xbias.xqb1 + xbias.xqb2 + xbias.xqb3 + xbias.xqb6 + xclamp.xq12 + xclamp.xq13
  let output_power = onoise_spectrum^2
  let sum_error_pct = 100 * abs((pair + fold + mirror + other) / output_power - 1)
  * An if reads a quoted word as a vector's name, so the test of the check goes through a variable
  set summed = "$?&sum_error_pct"
  if $summed
    let share_pair_pct = 100 * pair / output_power
    let share_fold_pct = 100 * fold / output_power
    let share_mirror_pct = 100 * mirror / output_power
    let share_other_pct = 100 * other / output_power
    print share_pair_pct
    print share_fold_pct
    print share_mirror_pct
    print share_other_pct
    print sum_error_pct
  end
else
  echo "no device shares: none of the schematic's instances is in the noise plot"
end

noise v(out) vinp lin 1 1meg 1meg
let vn_1m_nv = inoise_spectrum * 1e9
print vn_1m_nv
.endc
.end
