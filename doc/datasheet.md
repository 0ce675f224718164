<!-- written by turquoise-fold datasheet from the signoff run in build/signoff/fc_ota, with its plots in doc/datasheet -->
# fc_ota

fc_ota is a wide-swing folded-cascode OTA with slew clamps and the bias network that feeds it, in
SG13G2 3.3 V CMOS (sg13_hv_nmos and sg13_hv_pmos). Its input pair is NMOS, the folding sources PMOS,
and a wide-swing cascode mirror gives a single-ended output. One reference current into IREF sets
every bias.

## The run

Every figure here is from `signoff run signoff/fc_ota.toml` at commit 15dafd0775d4, with signoff
1.6c, on 2026-12-26 01:35 UTC, whose verdict was OPEN. The figures are those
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
| dc_gain | dB | >= 60 | 79.54 | ss 125 C | 79.93 | 80.06 | 19.54 |
| ugf | MHz | >= 25 | 37.13 | ss 125 C | 45.94 | 53.01 | 12.13 |
| phase_margin | deg | >= 60 | 68.65 | fs -40 C | 69.26 | 69.9 | 8.65 |
| supply_current | uA | <= 250 | 116.6 | ff -40 C | 115.4 | 114.4 | 133.4 |
| slew_rise | V/us | >= 20 | 41.73 | ss 125 C | 42.77 | 43.56 | 21.73 |
| slew_fall | V/us | >= 20 | 39.47 | ss -40 C | 39.87 | 40.24 | 19.47 |
| offset_sigma | mV | <= 3 | 1.738 | sf 125 C | 1.724 | 1.718 | 1.262 |
| psrr_1k_mismatch | dB | >= 60 | 82.75 | tt 27 C | 82.75 | 129.1 | 22.75 |
| cmrr_mismatch | dB | >= 70 | 72.73 | ss -40 C | 73.39 | 125.6 | 2.726 |
| startup_lag | us | <= 0 | -0.9708 | ff 125 C | -1.272 | -1.512 | 0.9708 |
| startup_stuck | % | <= 5 | 4.303e-05 | ff 27 C | 2.267e-05 | 1.56e-05 | 5 |
| startup_lag_iref_late | us | <= 0 | -1.063 | ff 125 C | -1.415 | -1.702 | 1.063 |
| startup_stuck_iref_late | % | <= 5 | 4.303e-05 | ff 27 C | 2.267e-05 | 1.56e-05 | 5 |
| startup_lag_ramp_1us | us | <= 0 | -0.1001 | ff 125 C | -0.1329 | -0.1576 | 0.1001 |
| startup_stuck_ramp_1us | % | <= 5 | 6.801e-05 | fs 125 C | 2.267e-05 | 1.56e-05 | 5 |
| startup_lag_ramp_100us | us | <= 0 | -9.676 | ff 125 C | -12.67 | -15.05 | 9.676 |
| startup_stuck_ramp_100us | % | <= 5 | 4.303e-05 | ff 27 C | 2.267e-05 | 1.56e-05 | 5 |
| startup_lag_vdd_3v0 | us | <= 0 | -0.9758 | ff 125 C | -1.277 | -1.516 | 0.9758 |
| startup_stuck_vdd_3v0 | % | <= 5 | 4.339e-05 | fs 125 C | 3.048e-05 | 7.728e-06 | 5 |

## Stretch rows

A stretch row gates nothing in signoff, and a missed one is listed in signoff/pending.

| row | unit | limit | worst | at | typical | best | margin |
|---|---|---|---|---|---|---|---|
| noise_10k | nV/rtHz | <= 40 | 77.29 | ss 125 C | 62.64 | 52.31 | -37.29 |
| psrr_1k | dB | >= 60 | 108.7 | ss 125 C | 116.5 | 125.4 | 48.67 |
| cmrr | dB | >= 70 | 112.5 | ss -40 C | 114.8 | 119.7 | 42.49 |
| settling | ns | <= 100 | 32.11 | ss 125 C | 27.95 | 25.68 | 67.89 |
| swing_high | V | none | 2.494 | fs 125 C | 2.559 | 2.588 | - |
| swing_low | V | none | 0.5831 | ff -40 C | 0.6404 | 0.7478 | - |
| startup | us | none | 9.527 | ss 125 C | 9.531 | 9.535 | - |

## Area

The block is 2792 um2, its five cells fc_pair 277.9, fc_mirror 358.4, fc_fold 706.9, fc_bias 594.8, fc_clamp 61.2 um2, by signoff's lvs check.

## The reference paper

Design of a folded cascode operational transconductance amplifier for biosignal recording, in its
section 4, gives a flat gain of 47 dB and an average power of 0.770 mW at 1.8 V in 0.18 um
CMOS. fc_ota's typical DC gain is 79.93 dB and its typical power 0.3809 mW at 3.3 V. The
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
- check:wide_metal_space
