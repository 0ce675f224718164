<!-- written by turquoise-fold datasheet from the signoff run in build/signoff/fc_ota, with its plots in doc/datasheet -->
# fc_ota

fc_ota is a wide-swing folded-cascode OTA with slew clamps and the bias network that feeds it, in
SG13G2 3.3 V CMOS (sg13_hv_nmos and sg13_hv_pmos). Its input pair is NMOS, the folding sources PMOS,
and a wide-swing cascode mirror gives a single-ended output. One reference current into IREF sets
every bias.

## The run

Every figure here is from `signoff run signoff/fc_ota.toml` at commit 8eed629e12ad, with signoff
1.6c, on 2026-12-26 06:47 UTC, whose verdict was OPEN. The figures are those
of its spec/values.csv, copied unchanged to doc/datasheet/values.csv, on the extracted block at the 15
points of the specification. Typical is the figure at tt and 27 C.

## Pins

| pin | direction | function |
|---|---|---|
| INP | input | non-inverting input |
| INN | input | inverting input |
| OUT | output | output |
| VDD | inout | 3.3 V supply |
| IREF | input | reference current of 10 uA into the pin, which sets every bias current |
| VSS | inout | ground |

## Specification

The worst of each row is the point nearest its limit, and the margin is its distance from the limit.

| row | unit | limit | worst | at | typical | best | margin |
|---|---|---|---|---|---|---|---|
| dc_gain | dB | >= 60 | 79.51 | ss 125 C | 79.9 | 80.03 | 19.51 |
| ugf | MHz | >= 25 | 37.17 | ss 125 C | 45.96 | 53.07 | 12.17 |
| phase_margin | deg | >= 60 | 69.02 | fs -40 C | 69.67 | 70.33 | 9.023 |
| supply_current | uA | <= 250 | 116.7 | ff -40 C | 115.4 | 114.4 | 133.3 |
| slew_rise | V/us | >= 20 | 41.98 | ss 125 C | 42.97 | 43.78 | 21.98 |
| slew_fall | V/us | >= 20 | 39.91 | ss -40 C | 40.3 | 40.65 | 19.91 |
| offset_sigma | mV | <= 3 | 1.738 | sf 125 C | 1.724 | 1.718 | 1.262 |
| psrr_1k_mismatch | dB | >= 60 | 82.96 | tt 27 C | 82.96 | 121.9 | 22.96 |
| psrr_1k_mismatch_ss | dB | >= 60 | 84 | ss 125 C | - | 113.4 | 24 |
| cmrr_mismatch | dB | >= 70 | 73.44 | tt 27 C | 73.44 | 113.7 | 3.436 |
| cmrr_mismatch_ss | dB | >= 70 | 72.77 | ss -40 C | - | 137.2 | 2.772 |
| startup_lag | us | <= 0 | -0.9653 | ff 125 C | -1.266 | -1.503 | 0.9653 |
| startup_stuck | % | <= 5 | 3.614e-05 | sf 125 C | 8.158e-06 | 8.158e-06 | 5 |
| startup_lag_iref_late | us | <= 0 | -1.06 | ff 125 C | -1.41 | -1.696 | 1.06 |
| startup_stuck_iref_late | % | <= 5 | 3.614e-05 | sf 125 C | 8.158e-06 | 8.158e-06 | 5 |
| startup_lag_ramp_1us | us | <= 0 | -0.09742 | ff 125 C | -0.1299 | -0.1552 | 0.09742 |
| startup_stuck_ramp_1us | % | <= 5 | 7.938e-05 | ff 27 C | 8.158e-06 | 8.158e-06 | 5 |
| startup_lag_ramp_100us | us | <= 0 | -9.641 | ff 125 C | -12.61 | -14.99 | 9.641 |
| startup_stuck_ramp_100us | % | <= 5 | 0.0001056 | sf -40 C | 8.158e-06 | 8.158e-06 | 5 |
| startup_lag_vdd_3v0 | us | <= 0 | -0.9705 | ff 125 C | -1.269 | -1.507 | 0.9705 |
| startup_stuck_vdd_3v0 | % | <= 5 | 4.014e-05 | fs 125 C | 1.748e-05 | 1.748e-05 | 5 |

## Stretch rows

A stretch row gates nothing in signoff, and a missed one is listed in signoff/pending.

| row | unit | limit | worst | at | typical | best | margin |
|---|---|---|---|---|---|---|---|
| noise_10k | nV/rtHz | <= 40 | 77.3 | ss 125 C | 62.66 | 52.32 | -37.3 |
| psrr_1k | dB | >= 60 | 105.9 | ss 125 C | 110.2 | 112.5 | 45.92 |
| cmrr | dB | >= 70 | 123.7 | ff 125 C | 148.2 | 161.2 | 53.66 |
| settling | ns | <= 100 | 32.41 | ss 125 C | 28.22 | 25.86 | 67.59 |
| swing_high | V | none | 2.493 | fs 125 C | 2.559 | 2.588 | - |
| swing_low | V | none | 0.5854 | ff -40 C | 0.6427 | 0.75 | - |
| startup | us | none | 9.527 | ss 125 C | 9.531 | 9.536 | - |

## Area

The block is 2792 um2, its five cells fc_pair 277.9, fc_mirror 358.4, fc_fold 706.9, fc_bias 594.8, fc_clamp 61.2 um2, by signoff's lvs check.

## The reference paper

Design of a folded cascode operational transconductance amplifier for biosignal recording, in its
section 4, gives a flat gain of 47 dB and an average power of 0.770 mW at 1.8 V in 0.18 um
CMOS. fc_ota's typical DC gain is 79.9 dB and its typical power 0.381 mW at 3.3 V. The
two are set side by side for comparison only, since the process, the supply and the load differ.

## Plots

![the loop gain of the unity-gain buffer at tt and 27 C, ss and 125 C and ff and -40 C](datasheet/loop.png)

The loop gain of the unity-gain buffer at tt and 27 C, ss and 125 C and ff and -40 C, from benches/loop.sp on the run's extracted netlist.

![the large step of the unity-gain buffer at tt and 27 C, with and without Q12/Q13](datasheet/slew.png)

The large step of the unity-gain buffer at tt and 27 C, with and without Q12/Q13, from benches/slew.sp on the schematic, with the clamps and with fc_clamp left out.

![the input offset of the run's 40 mismatch samples at tt and 27 C](datasheet/offset.png)

The input offset of the run's 40 mismatch samples at tt and 27 C, from the offset bench's runs of the signoff run.

![the input-referred noise density at tt and 27 C, from 10 Hz to 10 MHz](datasheet/noise.png)

The input-referred noise density at tt and 27 C, from 10 Hz to 10 MHz, from the circuit of benches/noise.sp on the run's extracted netlist, with a noise sweep.

![the open-loop gain along the output swing at tt and 27 C](datasheet/swing.png)

The open-loop gain along the output swing at tt and 27 C, from benches/swing.sp on the run's extracted netlist.

![the start-up from a 10 us supply ramp at tt and 27 C](datasheet/startup.png)

The start-up from a 10 us supply ramp at tt and 27 C, from benches/startup.sp on the run's extracted netlist.

## Open items

signoff/pending lists what is not met or not built yet:

- fc_ota:faults:q11_half_width
- miss:noise_10k
- miss:bias_aspect
- miss:mc_seed_test
- miss:load_0p55_prediction
- cell:cgm_ref
- cell:fc_ota_cgm
- step:size_cgm
- step:blocks
- fault:start_up_removed
- fault:r_half_length
- bench:cgm_ref
- option:cap_cmim
- variant:sg13_lv
- fc_ota:rebuilt:views/fc_ota.va
- check:wide_metal_space
