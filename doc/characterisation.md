# Characterisation of fc_ota

Every row of the specification is measured in a unity-gain buffer at 3.3 V into
1 pF, with IREF = 10 uA drawn from VDD and the input at 1.65 V, at the corners
tt, ss, ff, sf and fs (ss with res and cap wcs, ff with bcs) and at -40, 27 and
125 C. These 15 points are the specification's. The binding rows are signed
on the extracted netlist of the laid-out block, and the schematic's figures are
kept beside them.

## How each figure is measured

| row | bench | method |
|---|---|---|
| dc_gain, ugf, phase_margin | loop | A Tian probe between OUT and INN. One AC run injects a voltage, one a current, and Middlebrook's formula combines them into the loop gain. The DC gain is read at 1 Hz, the UGF where the gain crosses 0 dB, the phase margin there. |
| supply_current | supply | The current from VDD at the operating point, which holds IREF because the reference is drawn from VDD. The tail current flows through Q3/Q4 and is counted once. |
| slew_rise, slew_fall | slew | A step from 1.4 V to 2.4 V and back with a 1 ns edge. Each rate is the slope between 20 % and 80 % of the output's transition. Falling slew is printed as a positive number. |
| offset_sigma | offset | VOUT - VINP of the buffer at its operating point, one mismatch sample a run. signoff takes the sigma of 40 samples with fixed seeds at each point. |
| noise_10k | noise | .noise of the buffer from VINP to OUT, one frequency a run, referred to the input. The bench also prints the density at 1 MHz and, on the schematic, each device group's share of the output noise power at 10 kHz from ngspice's per-device contributions, which `signoff sim` of the bench at the commit that added them gave as 60.83 % for the pair, 24.57 % for Q3/Q4, 14.58 % for Q9/Q10 and 0.014 % for the rest at tt and 27 C. |
| psrr_1k | psrr | An AC source of 1 V on VDD. The buffer's gain is one, so the output's response is the input-referred one, and PSRR is its inverse at 1 kHz. |
| cmrr | cmrr | An AC source in series with each input, so that both move together while the loop holds the differential input. CMRR is the inverse of the output's response at 10 Hz. |
| settling | settle | A step from 1.4 V to 1.9 V with a 1 ns edge, a 0.2 ns time step. The time runs from the input edge to the last exit from a band of 0.5 mV around the value at 140 ns. |
| swing_high, swing_low | swing | The OTA in a gain of -1 with 1 GOhm resistors, a DC sweep of the input. The open-loop gain is dVOUT / d(VINP - VINN) along the sweep, and the swing is the output range over which it stays above half its peak. |
| startup | startup | VDD, VINP and IREF ramped together from 0 over 10 us. The time runs from the start until the supply current last leaves a band of 5 % around its value 1 us before the run's end, 10 us after the ramps. |
| startup_lag, startup_stuck and their cases | startup | The same run. VDD - VBP, VDD - VCP, VBN and VCN are timed by the same band of 5 %, the lines that hang on VDD measured from VDD. lag_us is the latest line's time less the current's. An operating point at the final supply comes first, and stuck_pct is the largest difference of the current and the four lines 1 us before the run's end from it. The cases set ramp to 1 us or 100 us, iref_delay to 5 us, or vdd to 3.0 V. |

A bench whose measure finds nothing, such as a settling band that the output
never leaves, fails its run; none of them prints a zero in its place.

`signoff run signoff/fc_ota.toml` runs these benches, and `turquoise-fold sim
ota` runs them through `signoff sim` while designing. Two more benches feed no
row. operating_point prints VDS, VDSAT, VGS, VSB and ID of each device's first
unit, and step prints the time constant of the buffer's response to a 10 mV
step.

## Binding rows at the 15 points

These figures are from `signoff run signoff/fc_ota.toml` at the commit that
added the remaining benches, before fc_ota was laid out, on the schematic, with
40 samples for the offset. Each row's ROW/schematic item passed.

| point | DC gain (dB) | UGF (MHz) | phase margin (deg) | supply (uA) | slew rise (V/us) | slew fall (V/us) | offset sigma (mV) |
|---|---|---|---|---|---|---|---|
| tt -40 C | 80.02 | 52.49 | 69.73 | 115.80 | 43.74 | 40.81 | 1.78 |
| tt 27 C | 79.93 | 46.61 | 70.09 | 115.42 | 43.97 | 40.88 | 1.78 |
| tt 125 C | 79.59 | 38.52 | 70.48 | 115.01 | 43.84 | 40.92 | 1.78 |
| ss -40 C | 79.97 | 51.26 | 69.96 | 115.05 | 42.68 | 40.43 | 1.78 |
| ss 27 C | 79.88 | 45.54 | 70.30 | 114.74 | 42.85 | 40.52 | 1.77 |
| ss 125 C | 79.54 | 37.66 | 70.69 | 114.42 | 42.96 | 40.54 | 1.78 |
| ff -40 C | 80.06 | 53.80 | 69.47 | 116.62 | 44.81 | 41.21 | 1.78 |
| ff 27 C | 79.97 | 47.73 | 69.85 | 116.15 | 44.90 | 41.25 | 1.78 |
| ff 125 C | 79.63 | 39.42 | 70.23 | 115.65 | 44.54 | 41.39 | 1.78 |
| sf -40 C | 80.04 | 51.96 | 70.01 | 115.73 | 43.88 | 40.77 | 1.79 |
| sf 27 C | 79.94 | 46.14 | 70.35 | 115.36 | 44.09 | 40.85 | 1.78 |
| sf 125 C | 79.60 | 38.14 | 70.74 | 114.96 | 43.90 | 40.87 | 1.79 |
| fs -40 C | 80.01 | 53.04 | 69.44 | 115.89 | 43.56 | 40.86 | 1.77 |
| fs 27 C | 79.92 | 47.09 | 69.81 | 115.49 | 43.78 | 40.92 | 1.77 |
| fs 125 C | 79.59 | 38.91 | 70.20 | 115.07 | 43.75 | 40.97 | 1.77 |

| row | worst | at | specification's limit |
|---|---|---|---|
| DC gain | 79.54 dB | ss 125 C | at least 60 dB |
| UGF | 37.66 MHz | ss 125 C | at least 25 MHz |
| phase margin | 69.44 deg | fs -40 C | at least 60 deg |
| supply current | 116.62 uA | ff -40 C | at most 250 uA |
| slew rate, rising | 42.68 V/us | ss -40 C | at least 20 V/us |
| slew rate, falling | 40.43 V/us | ss -40 C | at least 20 V/us |
| offset sigma | 1.79 mV | sf 125 C | at most 3 mV |

## Binding rows after extraction

These figures are from `signoff run signoff/fc_ota.toml` at the commit that
laid out fc_ota, on the netlist that signoff extracts from its layout, with 40
samples for the offset. Every binding row passed. The schematic column is the
table above; `turquoise-fold sim ota --corners all --mc 40 --seed 11` at the
same commit gave the same schematic figures for every row but the offset,
whose samples it draws from another seed.

| row | schematic | extracted | at | specification's limit |
|---|---|---|---|---|
| DC gain | 79.54 dB | 79.54 dB | ss 125 C | at least 60 dB |
| UGF | 37.66 MHz | 37.67 MHz | ss 125 C | at least 25 MHz |
| phase margin | 69.44 deg | 69.00 deg | fs -40 C | at least 60 deg |
| supply current | 116.62 uA | 116.62 uA | ff -40 C | at most 250 uA |
| slew rate, rising | 42.68 V/us | 42.09 V/us | ss -40 C | at least 20 V/us |
| slew rate, falling | 40.43 V/us | 39.24 V/us | ss -40 C | at least 20 V/us |
| offset sigma | 1.79 mV at sf 125 C | 1.92 mV at sf -40 C | | at most 3 mV |

| point | DC gain (dB) | UGF (MHz) | phase margin (deg) | supply (uA) | slew rise (V/us) | slew fall (V/us) | offset sigma (mV) |
|---|---|---|---|---|---|---|---|
| tt -40 C | 80.02 | 52.49 | 69.34 | 115.80 | 43.41 | 39.57 | 1.92 |
| tt 27 C | 79.93 | 46.61 | 69.66 | 115.42 | 43.84 | 39.63 | 1.91 |
| tt 125 C | 79.59 | 38.52 | 70.03 | 115.01 | 43.83 | 39.65 | 1.91 |
| ss -40 C | 79.97 | 51.26 | 69.54 | 115.05 | 42.09 | 39.24 | 1.92 |
| ss 27 C | 79.88 | 45.55 | 69.85 | 114.74 | 42.52 | 39.31 | 1.91 |
| ss 125 C | 79.54 | 37.67 | 70.23 | 114.42 | 42.85 | 39.35 | 1.91 |
| ff -40 C | 80.06 | 53.79 | 69.10 | 116.62 | 44.69 | 39.93 | 1.92 |
| ff 27 C | 79.97 | 47.73 | 69.44 | 116.15 | 44.93 | 39.97 | 1.91 |
| ff 125 C | 79.63 | 39.41 | 69.80 | 115.65 | 44.56 | 39.98 | 1.91 |
| sf -40 C | 80.04 | 51.95 | 69.66 | 115.73 | 43.57 | 39.53 | 1.92 |
| sf 27 C | 79.94 | 46.14 | 69.97 | 115.36 | 43.97 | 39.59 | 1.92 |
| sf 125 C | 79.60 | 38.15 | 70.34 | 114.96 | 43.91 | 39.61 | 1.92 |
| fs -40 C | 80.01 | 53.05 | 69.00 | 115.89 | 43.20 | 39.62 | 1.91 |
| fs 27 C | 79.92 | 47.09 | 69.34 | 115.49 | 43.65 | 39.67 | 1.91 |
| fs 125 C | 79.59 | 38.92 | 69.70 | 115.07 | 43.73 | 39.70 | 1.91 |

The layout costs 0.35 to 0.50 deg of phase margin, up to 0.6 V/us of rising
slew and 1.2 to 1.4 V/us of falling slew. The DC gain, the UGF and the supply
current move by less than 0.05 %. The offset sigma of 40 samples is 0.12 to
0.15 mV higher than the schematic's with the same seeds. A sigma from 40 samples
carries a standard error of about 11 %, and the extracted devices are numbered
differently from the schematic's, so we don't read this as a change of the
design's mismatch. doc/layout.md compares the phase margin with the estimate
made before the top cell was drawn.

## Binding rows after RC extraction

The specification asks for RC extraction, and signoff extracts capacitance
only unless a cell sets parasitics = "rc". Every cell now does, so the block's
netlist carries 1405 wire resistors and 344 capacitors where it carried 86
capacitors. The figures below are from `make` at commit 8eed629, whose
`signoff run signoff/fc_ota.toml` judged every row and goal on that netlist,
beside the same run on the capacitance-only netlist at commit a6e35b3, before
the benches' cost was cut. Every binding row, own row and goal passed.

| row | capacitance only | RC | at | specification's limit |
|---|---|---|---|---|
| DC gain | 79.54 dB | 79.51 dB | ss 125 C | at least 60 dB |
| UGF | 37.13 MHz | 37.17 MHz | ss 125 C | at least 25 MHz |
| phase margin | 68.65 deg | 69.02 deg | fs -40 C | at least 60 deg |
| supply current | 116.62 uA | 116.66 uA | ff -40 C | at most 250 uA |
| slew rate, rising | 41.73 V/us | 41.98 V/us | ss 125 C | at least 20 V/us |
| slew rate, falling | 39.47 V/us | 39.91 V/us | ss -40 C | at least 20 V/us |
| offset sigma | 1.74 mV | 1.74 mV | sf 125 C | at most 3 mV |

| point | DC gain (dB) | UGF (MHz) | phase margin (deg) | supply (uA) | slew rise (V/us) | slew fall (V/us) | offset sigma (mV) |
|---|---|---|---|---|---|---|---|
| tt -40 C | 79.99 | 51.77 | 69.33 | 115.83 | 43.06 | 40.22 | 1.73 |
| tt 27 C | 79.90 | 45.96 | 69.67 | 115.45 | 42.97 | 40.30 | 1.72 |
| tt 125 C | 79.56 | 38.00 | 70.06 | 115.03 | 42.77 | 40.36 | 1.73 |
| ss -40 C | 79.94 | 50.52 | 69.60 | 115.08 | 42.60 | 39.91 | 1.73 |
| ss 27 C | 79.85 | 44.88 | 69.92 | 114.77 | 42.29 | 40.01 | 1.72 |
| ss 125 C | 79.51 | 37.17 | 70.30 | 114.44 | 41.98 | 40.08 | 1.73 |
| ff -40 C | 80.03 | 53.07 | 69.04 | 116.66 | 43.70 | 40.55 | 1.73 |
| ff 27 C | 79.94 | 47.09 | 69.39 | 116.18 | 43.78 | 40.61 | 1.72 |
| ff 125 C | 79.60 | 38.86 | 69.79 | 115.67 | 43.49 | 40.65 | 1.73 |
| sf -40 C | 80.01 | 51.22 | 69.62 | 115.76 | 43.06 | 40.16 | 1.73 |
| sf 27 C | 79.91 | 45.49 | 69.95 | 115.39 | 43.03 | 40.25 | 1.73 |
| sf 125 C | 79.57 | 37.63 | 70.33 | 114.98 | 42.84 | 40.31 | 1.74 |
| fs -40 C | 79.98 | 52.34 | 69.02 | 115.92 | 43.04 | 40.28 | 1.72 |
| fs 27 C | 79.89 | 46.46 | 69.38 | 115.52 | 42.87 | 40.36 | 1.72 |
| fs 125 C | 79.56 | 38.38 | 69.78 | 115.09 | 42.68 | 40.42 | 1.73 |

The wire resistance raises the worst phase margin by 0.37 deg. In series with
the wiring it screens part of each net's capacitance from the folding nodes and
MG. The slew rates rise by 0.2 to 0.4 V/us, of which the shorter slew run
accounts for under 0.07 %. The wiring of F1, F2 and MG that check margin reads
from the cells' RC netlists sums to the same 27.86, 30.83 and 23.40 fF as
before, so its estimate of 66.63 deg at ff and -40 C is unchanged.

Cutting the benches' cost moved no figure by more than 0.25 %. Each change was
run against the bench before it, on the capacitance-only netlist at the 15
points and on the RC netlist at tt and 27 C, and the start-up bench on the RC
netlist at the 15 points in every case. The loop runs to 1 GHz at 20 points a
decade, the slew step is 0.4 us long at 1 ns steps, the settling run stops at
150 ns at 0.2 ns steps, and the swing sweep moves in 10 mV steps. The start-up
cases take steps of up to a hundredth of their ramp, but for the late
reference's case, whose rows keep 10 ns steps because longer ones failed to
converge as IREF starts at some points on the RC netlist. The start-up rows'
end distances, some 1e-5 %, moved by up to 9e-5 percentage points against their
limit of 5 %. A slew run then costs about a quarter, a settling run a seventh
and a start-up point a third of what it did on the RC netlist. The step bench of
the cross-check runs at 20 ps steps, whose time constant lay within 0.002 % of
5 ps steps' at tt and 27 C on the schematic.

## Stretch rows at the 15 points

These figures are from the schematic run of the first table. The stretch rows
are measured and printed, and gate nothing. On the extracted block the same
run of signoff gives noise from 52.31 to 77.29 nV/rtHz, PSRR from 108.5 to
124.0 dB, CMRR from 112.5 to 119.7 dB and settling from 25.5 to 31.9 ns.

| point | noise at 10 kHz (nV/rtHz) | PSRR at 1 kHz (dB) | CMRR (dB) | settling (ns) | swing high (V) | swing low (V) | start-up (us) |
|---|---|---|---|---|---|---|---|
| tt -40 C | 54.42 | 123.45 | 113.37 | 25.59 | 2.585 | 0.591 | 9.54 |
| tt 27 C | 62.64 | 116.58 | 114.80 | 27.32 | 2.559 | 0.640 | 9.54 |
| tt 125 C | 74.45 | 109.40 | 118.47 | 30.97 | 2.497 | 0.737 | 9.53 |
| ss -40 C | 56.51 | 122.04 | 112.49 | 26.07 | 2.588 | 0.599 | 9.54 |
| ss 27 C | 65.04 | 115.70 | 113.87 | 27.77 | 2.560 | 0.649 | 9.53 |
| ss 125 C | 77.29 | 108.69 | 117.18 | 31.33 | 2.496 | 0.748 | 9.53 |
| ff -40 C | 52.31 | 125.88 | 114.38 | 25.11 | 2.583 | 0.583 | 9.54 |
| ff 27 C | 60.23 | 118.10 | 115.75 | 26.88 | 2.557 | 0.631 | 9.54 |
| ff 125 C | 71.60 | 110.87 | 119.65 | 30.63 | 2.496 | 0.726 | 9.53 |
| sf -40 C | 55.36 | 123.75 | 113.45 | 25.72 | 2.587 | 0.597 | 9.54 |
| sf 27 C | 63.71 | 116.85 | 114.86 | 27.45 | 2.560 | 0.647 | 9.54 |
| sf 125 C | 75.70 | 109.59 | 118.47 | 31.08 | 2.499 | 0.744 | 9.53 |
| fs -40 C | 53.47 | 123.32 | 113.29 | 25.46 | 2.584 | 0.585 | 9.54 |
| fs 27 C | 61.56 | 116.42 | 114.71 | 27.19 | 2.556 | 0.634 | 9.54 |
| fs 125 C | 73.19 | 109.30 | 118.36 | 30.88 | 2.494 | 0.730 | 9.53 |

The noise row misses its goal of 40 nV/rtHz at every point, by 31 % at ff and
-40 C (52.31 nV/rtHz) to 93 % at ss and 125 C (77.29 nV/rtHz). At 10 kHz the
input pair's flicker noise dominates; the white floor at 1 MHz is 14.9 nV/rtHz
at tt and 27 C. PSRR, CMRR and settling meet their goals at every point. The
output swings from 0.58 V to 2.59 V at best and from 0.75 V to 2.49 V at
worst, narrowest at 125 C. The start-up time follows the 10 us ramp of IREF.

## Rejection with mismatch

The psrr_1k and cmrr rows of the specification run without mismatch, so they
give the rejection of a perfectly matched buffer. In a real part the mismatch
of the pair, the folding sources and the mirror turns common-mode and supply
signals into a differential one. The project's rows psrr_1k_mismatch and
cmrr_mismatch run the same benches over 40 fixed-seed mismatch samples (seeds 1
to 40) at tt and at the corner and temperature where the nominal figure is
worst, and every sample must meet the specification's goal. The figures below
are from `turquoise-fold sim ota --bench psrr,cmrr` on the schematic and with
--post-layout on the extracted block, at the commit that added these rows.
Each mismatch column gives the worst of the 40 samples.

| point | PSRR at 1 kHz, nominal | PSRR, worst sample, schematic | PSRR, worst sample, extracted |
|---|---|---|---|
| tt 27 C | 116.6 dB | 78.4 dB | 82.6 dB |
| tt 125 C | 109.4 dB | 79.2 dB | 83.7 dB |
| ss 27 C | 115.7 dB | 78.7 dB | 83.0 dB |
| ss 125 C | 108.7 dB | 79.5 dB | 83.9 dB |

| point | CMRR at 10 Hz, nominal | CMRR, worst sample, schematic | CMRR, worst sample, extracted |
|---|---|---|---|
| tt -40 C | 113.4 dB | 75.6 dB | 72.6 dB |
| tt 27 C | 114.8 dB | 76.1 dB | 73.0 dB |
| ss -40 C | 112.5 dB | 75.4 dB | 72.3 dB |
| ss 27 C | 113.9 dB | 75.9 dB | 72.7 dB |

signoff's spec check on the extracted block, in the CI run of the commit that
added these rows, gave the same worst samples, 82.61 dB of PSRR at tt and 27 C and 72.29 dB of
CMRR at ss and -40 C. Mismatch costs 26 to 33 dB of PSRR and 37 to 42 dB of CMRR. Both rows meet
their goals in every sample, the CMRR with 2.3 dB to spare on the extracted
block at ss and -40 C. The extracted block draws other mismatch values than
the schematic for the same seed, because its devices are numbered otherwise,
so the two columns are two draws of 40 and not the same parts. A designer
should use the figures with mismatch. The nominal figures only bound what
matching could reach.

The cmrr_open bench is the second method of the CMRR rows. It biases the
open-loop amplifier through a 1 TH inductor from OUT to INN with 1 F to ground,
so that the operating point is the buffer's and the loop is open at 10 Hz,
and divides the differential gain by the common-mode gain from two AC runs in
the same sample. tests/test_rejection.py holds both benches sample by sample
at tt and 27 C within 1 dB. Over the 40 samples of the row at tt and 27 C and
at ss and -40 C on the schematic, the two agreed within 0.002 dB, the
closed-loop bench reading higher by the buffer's 1 + 1 / A.

## Second methods

Each bench of a stretch row is held once at tt and 27 C against a second method
in tests/test_benches.py, with the figures of that run below.

| bench | bench's figure | second method | its figure | held within |
|---|---|---|---|---|
| noise | 14.92 nV/rtHz at 1 MHz | 2 x 4kT n (2/3) / gm1 x (1 + gm3 / gm1 + gm9 / gm1), with n = 1.3 and gm1, gm3 and gm9 of 346.8, 327.0 and 131.0 uS from the operating point | 13.87 nV/rtHz | 25 % |
| psrr | 116.58 dB | a 0.1 V, 1 kHz ripple on VDD in a transient run, the output's 1 kHz component | 116.70 dB | 1 dB |
| cmrr | 114.80 dB | the output's change over a DC common-mode sweep of +-0.1 V | 114.65 dB | 2 dB |
| swing | 79.68 dB of open-loop gain at 1.65 V | the loop bench's DC gain | 79.93 dB | 3 dB |
| settle | 27.316 ns | the same bench with a 5 ps step | 27.317 ns | 2 % |
| startup | 9.54 us | the times at which VDD - VBP, VDD - VCP, VBN and VCN last leave a band of 5 % around their final values | 7.14, 8.16, 7.05 and 8.28 us | no later |

## Start-up

The start-up bench measures the bias lines that hang on VDD from VDD, and VBN
and VCN from VSS, with the same band of 5 % as the supply current. An earlier
measure took VBP and VCP from ground, where they follow the VDD ramp and so
always settled after the current. The rows startup_lag and startup_stuck and
their cases hold every line against the current and the end of the ramp
against the operating point. The figures below are from `turquoise-fold sim
ota --bench startup` on the schematic at the commit that added the cases, the
worst of the 15 points of each case. The ramp to 3.0 V was run again at the
commit that gave the benches their conditions by name, where its input moved
from VDD/2 to the common mode of 1.65 V.

| case | supply current settled | latest line's lag behind the current | end of the ramp against the operating point |
|---|---|---|---|
| VDD, VINP and IREF over 10 us | 9.531 to 9.540 us | -0.96 us at ff 125 C | 4.5e-5 % at ss -40 C |
| IREF from 5 us after VDD | 14.49 to 14.50 us | -1.07 us at ff 125 C | 4.3e-5 % at ff 27 C |
| a 1 us ramp | 0.955 to 0.960 us | -0.089 us at ff 125 C | 1.2e-4 % at tt -40 C |
| a 100 us ramp | 95.27 to 95.38 us | -9.66 us at ff 125 C | 4.3e-5 % at ff 27 C |
| a ramp to 3.0 V | 9.528 to 9.537 us | -0.97 us at ff 125 C | 3.9e-5 % at sf 27 C |

Every case comes up at every point with no stuck state, and VCN is the latest
line in every run. signoff's spec check on the extracted block, in the CI run of
the commit that added the cases, gave the latest line's lag at -0.96, -1.06,
-0.093, -9.67 and -0.97 us in the five cases, within 7 ns of these. The supply current follows IREF's ramp, which sets the
start-up time in each case. The 1 us ramp leaves the least margin, 89 ns.
The bench's measures are tested on a stand-in of fc_ota in
tests/cases/startup_stand_in.spice, whose current and lines reach set values
at set times, with each bound passed by a small step either way.

## Offset with 1000 samples

`make mc-long` and `make mc-long-post` run 1000 offset samples at tt and 27 C,
seeds 10001 to 11000, on the schematic and on the extracted block. The figures
below are from both at the commit that added `make mc-long-post`. The sizing
step predicts 2.0 mV from the kit's Pelgrom coefficients.

| netlist | sigma of 1000 | mean | samples from | to | sigma of 40, seeds 10001 to 10040 | sigmas of the 25 sets of 40 |
|---|---|---|---|---|---|---|
| schematic | 2.10 mV | -0.08 mV | -8.90 mV | 5.82 mV | 1.84 mV | 1.56 to 2.78 mV |
| extracted | 2.07 mV | -0.24 mV | -6.03 mV | 6.14 mV | 1.69 mV | 1.65 to 2.75 mV |

Both sigmas of 1000 lie within 5 % of the prediction. The row's 40 samples,
seeds 1 to 40, give 1.78 mV on the schematic and 1.91 mV on the extracted
block. The sample sigma of 40 normal values falls within 22 % of the true
sigma with 95 % probability (from the chi distribution with 39 degrees of
freedom), and the 25 disjoint sets of 40 of each run above spread from 26 %
below to 33 % above the sigma of 1000. A 40-sample sigma of this design can
therefore read anywhere from about 1.6 to 2.6 mV, and the highest set above
reached 2.78 mV, still under the specification's 3 mV.

## Cross-checks

`turquoise-fold check cross` holds two benches against a second method at
tt and 27 C and at the worst points of the ugf, slew_rise and slew_fall rows.
The slew rate times CL is divided by the tail current and by I3, both taken
from the operating_point bench. In this buffer a large step steers the whole
tail current into one side, and the folding source of that side, I3, limits
both edges, so SR x CL / ITAIL is expected near I3 / ITAIL. The check fails
outside 0.6 to 1.0. The UGF is held against 1 / (2 pi tau), where tau is the
time to 63.2 % of the buffer's response to a 10 mV step, within 25 %. With a
phase margin near 70 deg that estimate reads about 13 % low on a two-pole loop.

| point | edge | SR x CL / ITAIL | SR x CL / I3 | I3 / ITAIL |
|---|---|---|---|---|
| tt 27 C | rise | 0.882 | 1.045 | 0.844 |
| tt 27 C | fall | 0.820 | 0.972 | 0.844 |
| ss -40 C | rise | 0.865 | 1.019 | 0.849 |
| ss -40 C | fall | 0.819 | 0.965 | 0.849 |
| ss 125 C | rise | 0.861 | 1.030 | 0.836 |
| ss 125 C | fall | 0.812 | 0.972 | 0.836 |

| point | loop UGF | tau | 1 / (2 pi tau) | difference |
|---|---|---|---|---|
| tt 27 C | 46.61 MHz | 3.663 ns | 43.45 MHz | -6.8 % |
| ss -40 C | 51.26 MHz | 3.334 ns | 47.74 MHz | -6.9 % |
| ss 125 C | 37.66 MHz | 4.519 ns | 35.22 MHz | -6.5 % |

The rising edge runs 2 to 5 % faster than I3 / CL and the falling edge 3 to
4 % slower. The clamp study below shows what the clamps add to each edge.

## Headroom

`make check-headroom` runs the operating_point bench at the 15 points on the
schematic, through `signoff sim`. It reads each device by its instance name,
which the flat extracted netlist does not keep, so it runs on the schematic
only. Q3/Q4 and Q9/Q10 must keep 100 mV of VDS - VDSAT and every other device
that is on at rest 50 mV. The clamps are off at rest and are not judged.

| device | least VDS - VDSAT | at | limit |
|---|---|---|---|
| Q3 | 151.0 mV | ss -40 C | 100 mV |
| Q4 | 148.2 mV | ss -40 C | 100 mV |
| Q9 | 150.3 mV | ff -40 C | 100 mV |
| Q10 | 157.7 mV | ff -40 C | 100 mV |
| Q7 | 79.8 mV | ff 125 C | 50 mV |
| QT | 504.4 mV | ss 27 C | 50 mV |
| QB1 | 457.4 mV | ff 125 C | 50 mV |
| Q11 | 491.9 mV | ff 125 C | 50 mV |
| QB6 | 641.7 mV | ff 125 C | 50 mV |
| QB4 | 713.8 mV | ff 125 C | 50 mV |
| Q8 | 976.2 mV | ss 125 C | 50 mV |
| Q6 | 1047.9 mV | ff 125 C | 50 mV |

Q1, Q2, Q5, QB2, QB3 and QB5 keep more than 1.7 V at every point. The VDSAT of
the report is PSP's vdss. A test holds it for Q9 and Q3 at tt and 27 C against
the knee of an ID-VDS sweep of the same device at its bias, the VDS at which the
current reaches 95 % of the saturation line, within 15 %.

## Q11 at half width

The faults q11_half_width and q11_half_width_headroom plant Q11 at half width in
half its units, so that I3 doubles. On a copy of the project with that patch,
`turquoise-fold sim ota --bench loop,supply` gave a DC gain of 62.88 dB at ss and
125 C, its worst point, a phase margin of at least 77.97 deg and a supply current
of up to 202.6 uA, and `turquoise-fold check headroom` found Q3 at 14.3 mV and Q4
at 11.8 mV at ss and 125 C. QB5 hangs on VBP, so VCN rises with I3 and keeps
Q9/Q10 saturated (design review L1). signoff's faults check confirms that the
gain row does not catch the patch, which stays on signoff/pending, and the
headroom report does.

That was the design before the Q11 study (Sizing of fc_ota, The Q11 study). Since its attempt 2, with the
cascodes Q5/Q6 at a gm/ID of 9, became the design, the full `make` at commit 739b9d7 gives on the patched
RC-extracted block 58.17 dB at ss and 125 C and 58.17 to 61.99 dB over the 15 points, 7 of them under 60 dB,
and signoff's faults check catches q11_half_width by the gain row as the specification asks.

## Clamp study

`turquoise-fold sim ota --study clamps` runs the clamps bench, the slew step of
the slew bench with F1 and F2 watched, at the 15 points on the schematic, once
with Q12/Q13 and once on netlists rendered without them. It prints both slew
rates, the lowest voltage of each folding node after each edge, and the time
until the node last leaves a band of 50 mV around its value at rest, zero when
it never leaves it. The figures below are from that command at this commit.

| point | rise with / without (V/us) | fall with / without (V/us) | F1 low on the rise (V) | F2 low on the fall (V) | F1 recovery on the rise (ns) | F2 recovery on the fall (ns) |
|---|---|---|---|---|---|---|
| tt -40 C | 43.74 / 41.84 (+4.5 %) | 40.81 / 40.76 (+0.1 %) | 1.345 / 1.261 | 1.551 / 1.490 | 28.5 / 31.0 | 30.7 / 30.8 |
| tt 27 C | 43.97 / 40.55 (+8.4 %) | 40.88 / 40.83 (+0.1 %) | 1.395 / 1.265 | 1.483 / 1.405 | 28.1 / 31.5 | 30.9 / 31.1 |
| tt 125 C | 43.84 / 38.03 (+15.3 %) | 40.92 / 40.86 (+0.1 %) | 1.490 / 1.279 | 1.527 / 1.308 | 27.7 / 32.5 | 30.2 / 31.5 |
| ss -40 C | 42.68 / 41.47 (+2.9 %) | 40.43 / 40.38 (+0.1 %) | 1.265 / 1.219 | 1.554 / 1.494 | 29.9 / 31.5 | 31.1 / 31.2 |
| ss 27 C | 42.85 / 40.27 (+6.4 %) | 40.52 / 40.47 (+0.1 %) | 1.306 / 1.223 | 1.472 / 1.410 | 29.3 / 32.0 | 31.4 / 31.5 |
| ss 125 C | 42.96 / 37.88 (+13.4 %) | 40.54 / 40.50 (+0.1 %) | 1.400 / 1.239 | 1.456 / 1.315 | 28.6 / 32.9 | 31.0 / 31.9 |
| ff -40 C | 44.81 / 42.25 (+6.1 %) | 41.21 / 41.17 (+0.1 %) | 1.440 / 1.305 | 1.553 / 1.488 | 27.4 / 30.5 | 30.4 / 30.5 |
| ff 27 C | 44.90 / 40.83 (+10.0 %) | 41.25 / 41.23 (+0.0 %) | 1.493 / 1.308 | 1.535 / 1.402 | 27.2 / 31.1 | 30.1 / 30.8 |
| ff 125 C | 44.54 / 38.19 (+16.6 %) | 41.39 / 41.25 (+0.3 %) | 1.579 / 1.321 | 1.615 / 1.303 | 26.9 / 32.0 | 29.4 / 31.2 |
| sf -40 C | 43.88 / 42.04 (+4.4 %) | 40.77 / 40.72 (+0.1 %) | 1.344 / 1.247 | 1.586 / 1.527 | 28.4 / 30.9 | 30.6 / 30.7 |
| sf 27 C | 44.09 / 40.80 (+8.1 %) | 40.85 / 40.80 (+0.1 %) | 1.396 / 1.250 | 1.508 / 1.440 | 28.0 / 31.4 | 30.8 / 31.0 |
| sf 125 C | 43.90 / 38.30 (+14.6 %) | 40.87 / 40.83 (+0.1 %) | 1.490 / 1.264 | 1.534 / 1.340 | 27.6 / 32.3 | 30.2 / 31.4 |
| fs -40 C | 43.56 / 41.63 (+4.6 %) | 40.86 / 40.81 (+0.1 %) | 1.347 / 1.276 | 1.516 / 1.452 | 28.8 / 31.1 | 30.9 / 31.0 |
| fs 27 C | 43.78 / 40.29 (+8.7 %) | 40.92 / 40.88 (+0.1 %) | 1.396 / 1.280 | 1.462 / 1.369 | 28.2 / 31.6 | 30.9 / 31.2 |
| fs 125 C | 43.75 / 37.75 (+15.9 %) | 40.97 / 40.90 (+0.2 %) | 1.491 / 1.295 | 1.522 / 1.275 | 27.7 / 32.6 | 30.1 / 31.7 |

On the rising edge Q1 takes the whole tail current and F1 is starved, since Q3
gives it only 40 uA of the 50 uA that Q1 draws. In a buffer the tail node
follows the higher input gate, here INP, which has already jumped to 2.4 V, so
the tail sits near 1.3 V for the whole transition. Q5 carries no current and
its drain, MG, sits low, so nothing holds F1 up until Q1 reaches triode, at
1.22 to 1.32 V without the clamps. F1 passes the clamp's turn-on level, VBP less about
1 V, early in the step, Q12 conducts for the whole transition, and the current
that it draws through VBP raises I3 and I4. I4 charges the output through Q6,
so the rising rate rises by 3 to 17 %, most at 125 C, where the rate without
the clamps is lowest.

On the falling edge Q2 takes the tail current and F2 is starved. Q6 now carries
no current, so F2 is held to the output, and the tail node follows INN, which
is the output too. F2 therefore falls only as fast as the output itself and
passes the clamp's turn-on level only when the output nears the end of its
step. Q13 then holds F2 up by 60 to 310 mV, but too late to move the rate,
which is within 0.3 % with and without the clamps. The output falls with the
current that the mirror copies from F1's branch, and a late lift of VBP adds
little to it.

The clamps thus act on both folding nodes but buy slew rate on the rising edge
only. The recovery that they buy is 1.6 to 5.1 ns on F1 after the rising edge,
out of about 31 ns, and 0.1 to 1.8 ns on F2 after the falling edge. To act on the
falling edge, a clamp would have to turn on while F2 still sits near the output
at 2.4 V, about 1 V above where Q13 turns on. VBP lies 0.86 V below VDD and the
clamp's threshold with its body effect is about 1 V, so no size of Q12/Q13 or
choice of their bias line within this network reaches that, and the design is
not changed.

## Crossings

`turquoise-fold sim ota --study crossings` runs the loop and slew benches at
the crossings that the specification allows beyond its 15 points, on the
schematic. The figures are from that command at this commit, and every
crossing meets every row.

| crossing | DC gain (dB) | UGF (MHz) | phase margin (deg) | slew rise (V/us) | slew fall (V/us) |
|---|---|---|---|---|---|
| ss, -40 C, 3.3 V | 79.97 | 51.26 | 69.96 | 42.68 | 40.43 |
| ff, 125 C, 3.0 V | 79.24 | 39.25 | 70.06 | 41.25 | 41.32 |
| sf, -40 C, 3.3 V | 80.04 | 51.96 | 70.01 | 43.88 | 40.77 |
| sf, 125 C, 3.3 V | 79.60 | 38.14 | 70.74 | 43.90 | 40.87 |
| fs, -40 C, 3.3 V | 80.01 | 53.04 | 69.44 | 43.56 | 40.86 |
| fs, 125 C, 3.3 V | 79.59 | 38.91 | 70.20 | 43.75 | 40.97 |
