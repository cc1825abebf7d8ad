# Crossings

CI signs off the three corners of the specification table (tt; ss_cold at 1.62 V, 0 C, high R and C; ff_hot at 1.98 V, 70 C, low R and C). `make crossings` runs each block's shortest bench once more, nominal devices, at the crossings that the supply, temperature and process ranges also allow. The corners are in `crossings/crossings.toml`:

| Crossing | Process | vdd (V) | Temperature (C) | R and C |
|---|---|---|---|---|
| ss_1v62_cold | ss | 1.62 | 0 | typical |
| ff_1v62_hot | ff | 1.62 | 70 | typical |
| ss_low_rc | ss | 1.62 | 0 | low |
| ff_high_rc | ff | 1.98 | 70 | high |
| sf_cold, sf_hot | sf | 1.8 | 0, 70 | typical |
| fs_cold, fs_hot | fs | 1.8 | 0, 70 | typical |

The figures below come from one run of `make crossings` at commit f330bd5, with the amplifier stages and the detector simulated from their extracted layout and the wake path from its schematic. A figure outside its row's limit is in bold.

## Wake path and bias

| Crossing | bias_r (nA) | 10 us start-up error (%) | trip T (mV) | decision delay (us) | wake time, first / second burst (us) | wake fall (ns) |
|---|---|---|---|---|---|---|
| ss_1v62_cold | 4.00 | 4.8 | 33.51 | 1.01 | 1.88 / 2.64 | 3.0 |
| ff_1v62_hot | 3.28 | 0.3 | 30.42 | 1.06 | 2.93 / 3.50 | 9.0 |
| ss_low_rc | 4.00 | 5.3 | 33.48 | 1.00 | 1.93 / 2.87 | 2.9 |
| ff_high_rc | 3.74 | 3.3 | 30.51 | 0.89 | 2.55 / 3.23 | 5.1 |
| sf_cold | 4.71 | 2.6 | 26.22 | 0.80 | 1.27 / 2.04 | 4.1 |
| sf_hot | 3.30 | 3.6 | 27.87 | 0.97 | 2.60 / 3.17 | 7.0 |
| fs_cold | 4.49 | 2.5 | 36.49 | 0.94 | 1.87 / 3.03 | 3.9 |
| fs_hot | 3.16 | 3.8 | 37.44 | 1.15 | 4.14 / **5.04** | 3.9 |

The trip is read by the slow ramp after wake_clr has cleared wake, and the decision delay is the one at 4 sigma of overdrive with the measured 6.7 mV sigma. The bias reference holds its current within 3.16 to 4.71 nA and starts within 5.3% at every crossing, and the wake latch, clock gate and sequencer pass their bench at every crossing (clock_gate, 0 failures). At fs_hot the burst that starts during DISCHARGE wakes the receiver 5.04 us after it starts, past the 5 us of wake_time. The fast NMOS and slow PMOS there raise the trip to 37.4 mV while the hot rectifier rises least, which is the wake window's hot edge again (see the wake path description). That case is now an own row of `signoff/crossings.toml` (wake_time_fs_hot), which CI runs, and it stands in `signoff/pending` until it is met.

## Amplifier and detector

| Crossing | phase margin (deg) | settling (ns) | smallest wavelet, rising / falling (mV) | envelope detect (ns) |
|---|---|---|---|---|
| ss_1v62_cold | 61.2 | 31.8 | **72.5** / 51.4 | 0.75 |
| ff_1v62_hot | 67.1 | 53.8 | 44.3 / 31.3 | 0.29 |
| ss_low_rc | 60.2 | 24.5 | **77.4** / 55.1 | 0.70 |
| ff_high_rc | 69.1 | 73.9 | 41.4 / 28.4 | 0.20 |
| sf_cold | 67.6 | 49.1 | 52.5 / 37.3 | 0.29 |
| sf_hot | 68.6 | 53.9 | 51.8 / 36.5 | 0.27 |
| fs_cold | **57.7** | 54.4 | 53.2 / 37.7 | 0.37 |
| fs_hot | 63.1 | 57.8 | 52.5 / 37.3 | 0.34 |

The limits are 60 degrees of phase margin (precharge_phase_margin), 80 ns of settling (precharge_settling), 70 mV for the smallest wavelet (skew_transient) and 10 ns for the detector (the detector's own row). The slow-NMOS crossings at 0 C are where the drawn core is weakest: the smallest rising wavelet is 72.5 mV at ss, 1.62 V, 0 C and 77.4 mV with low R and C, and the shorted stages' loops reach 57.7 degrees at fs, 0 C, where the slow switch pole sits closest to the loop's crossover (the middle stage's design note). Both stay listed in `signoff/pending` (`crossing_cold_phase_margin` and `crossing_ss_low_rc_skew_transient`). Every crossing settles within 74 ns and detects within 0.8 ns. The settling figure is still read against each gate's value just before release, which hides a tail that is still moving; the bench is to take its final bias from a run with precharge held longer.
