<!-- written by turquoise-fold datasheet from the signoff run in build/signoff/fc_ota, with its plots in doc/datasheet -->
# fc_ota

fc_ota is a wide-swing folded-cascode OTA with slew clamps and the bias network that feeds it, in
SG13G2 3.3 V CMOS (sg13_hv_nmos and sg13_hv_pmos). Its input pair is NMOS, the folding sources PMOS,
and a wide-swing cascode mirror gives a single-ended output. One reference current into IREF sets
every bias.

## The run

Every figure here is from `signoff run signoff/fc_ota.toml` at commit 739b9d786a46, with signoff
1.6c, on 2026-12-26 09:50 UTC, whose verdict was OPEN. The figures are those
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
| dc_gain | dB | >= 60 | 79.04 | ss 125 C | 79.57 | 79.77 | 19.04 |
| ugf | MHz | >= 25 | 37.12 | ss 125 C | 45.91 | 53.02 | 12.12 |
| phase_margin | deg | >= 60 | 68.58 | fs -40 C | 69.24 | 69.93 | 8.58 |
| supply_current | uA | <= 250 | 117 | ff -40 C | 115.8 | 114.7 | 133 |
| slew_rise | V/us | >= 20 | 42.71 | ss 125 C | 43.77 | 44.71 | 22.71 |
| slew_fall | V/us | >= 20 | 39.87 | ss -40 C | 40.26 | 40.61 | 19.87 |
| offset_sigma | mV | <= 3 | 2.013 | sf -40 C | 1.988 | 1.975 | 0.9867 |
| psrr_1k_mismatch | dB | >= 60 | 79.64 | tt 27 C | 79.64 | 118.4 | 19.64 |
| psrr_1k_mismatch_ss | dB | >= 60 | 80.87 | ss 125 C | - | 123.4 | 20.87 |
| cmrr_mismatch | dB | >= 70 | 72.88 | tt 27 C | 72.88 | 119.7 | 2.884 |
| cmrr_mismatch_ss | dB | >= 70 | 72.24 | ss -40 C | - | 117 | 2.24 |
| startup_lag | us | <= 0 | -0.9645 | ff 125 C | -1.263 | -1.501 | 0.9645 |
| startup_stuck | % | <= 5 | 4.26e-05 | ss 27 C | 3.098e-05 | 9.912e-06 | 5 |
| startup_lag_iref_late | us | <= 0 | -1.045 | ff 125 C | -1.387 | -1.68 | 1.045 |
| startup_stuck_iref_late | % | <= 5 | 4.26e-05 | ss 27 C | 3.098e-05 | 9.912e-06 | 5 |
| startup_lag_ramp_1us | us | <= 0 | -0.09818 | ff 125 C | -0.13 | -0.1555 | 0.09818 |
| startup_stuck_ramp_1us | % | <= 5 | 0.0002832 | sf -40 C | 3.098e-05 | 3.098e-05 | 5 |
| startup_lag_ramp_100us | us | <= 0 | -9.629 | ff 125 C | -12.59 | -14.96 | 9.629 |
| startup_stuck_ramp_100us | % | <= 5 | 4.26e-05 | ss 27 C | 3.098e-05 | 9.912e-06 | 5 |
| startup_lag_vdd_3v0 | us | <= 0 | -0.9694 | ff 125 C | -1.264 | -1.504 | 0.9694 |
| startup_stuck_vdd_3v0 | % | <= 5 | 3.933e-05 | fs -40 C | 3.334e-05 | 1.662e-05 | 5 |

## Stretch rows

A stretch row gates nothing in signoff, and a missed one is listed in signoff/pending.

| row | unit | limit | worst | at | typical | best | margin |
|---|---|---|---|---|---|---|---|
| noise_10k | nV/rtHz | <= 40 | 77.37 | ss 125 C | 62.71 | 52.37 | -37.37 |
| psrr_1k | dB | >= 60 | 101.9 | ss 125 C | 106.2 | 108.5 | 41.88 |
| cmrr | dB | >= 70 | 122.8 | ff 125 C | 141.2 | 160.9 | 52.84 |
| settling | ns | <= 100 | 31.85 | ss 125 C | 27.63 | 25.31 | 68.15 |
| swing_high | V | none | 2.407 | fs 125 C | 2.49 | 2.532 | - |
| swing_low | V | none | 0.5809 | ff -40 C | 0.638 | 0.7445 | - |
| startup | us | none | 9.525 | ss 125 C | 9.529 | 9.534 | - |

## Area

The block is 3192 um2, its five cells fc_pair 277.9, fc_mirror 358.4, fc_fold 752.6, fc_bias 718.1, fc_clamp 61.2 um2, by signoff's lvs check.

## The reference paper

Design of a folded cascode operational transconductance amplifier for biosignal recording, in its
section 4, gives a flat gain of 47 dB and an average power of 0.770 mW at 1.8 V in 0.18 um
CMOS. fc_ota's typical DC gain is 79.57 dB and its typical power 0.3821 mW at 3.3 V. The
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

- miss:noise_10k
- miss:block_fill
- fc_ota:goals:spec.offset_sigma
- miss:lookup_pmos_id_w
- miss:lookup_nmos_ft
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
