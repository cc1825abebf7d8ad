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

The figures below come from two runs of `signoff sim crossings/crossings.toml BENCHES --corner ... --samples 0`: bias and clock_gate at commit 610c0b0, whose bias reference and logic are those of today, and wake_trip, wake, precharge, wavelet and envelope_pulse at commit 6415235, with the amplifier stages and the detector simulated from their extracted layout. A figure outside its row's limit is in bold.

## Wake path and bias

| Crossing | bias_r (nA) | 10 us start-up error (%) | trip T (mV) | decision delay (us) | wake time, first / second burst (us) | wake fall (ns) |
|---|---|---|---|---|---|---|
| ss_1v62_cold | 4.00 | 4.8 | 30.25 | 1.16 | 1.86 / 2.62 | 3.0 |
| ff_1v62_hot | 3.28 | 0.3 | 27.75 | 1.23 | 2.96 / 3.53 | 9.0 |
| ss_low_rc | 4.00 | 5.3 | 30.25 | 1.16 | 1.91 / 2.85 | 2.9 |
| ff_high_rc | 3.74 | 3.3 | 27.75 | 1.06 | 2.58 / 3.25 | 5.1 |
| sf_cold | 4.71 | 2.6 | 23.75 | 0.87 | 1.21 / 1.97 | 4.1 |
| sf_hot | 3.30 | 3.6 | 25.75 | 1.03 | 2.52 / 3.08 | 7.0 |
| fs_cold | 4.49 | 2.5 | 34.75 | 1.13 | 1.96 / 3.12 | 3.9 |
| fs_hot | 3.16 | 3.8 | 34.75 | 1.44 | 4.27 / **5.09** | 3.9 |

The bias reference holds its current within 3.16 to 4.71 nA and starts within 5.3% at every crossing, and the wake latch, clock gate and sequencer pass their bench at every crossing (clock_gate, 0 failures). At fs_hot the burst that starts during DISCHARGE wakes the receiver 5.09 us after it starts, past the 5 us of wake_time. The fast NMOS and slow PMOS there raise the trip to 34.75 mV while the hot rectifier rises least, which is the wake window's hot edge again (see the wake path description). It is listed in `signoff/pending` as `crossing_fs_hot_wake_time`.

## Amplifier and detector

| Crossing | phase margin (deg) | settling (ns) | smallest wavelet, rising / falling (mV) | envelope detect (ns) |
|---|---|---|---|---|
| ss_1v62_cold | **59.997** | 31.9 | **89.2** / 62.9 | 1.59 |
| ff_1v62_hot | 67.0 | 53.7 | 50.3 / 35.4 | 0.38 |
| ss_low_rc | **58.8** | 24.7 | **94.8** / 67.0 | 1.42 |
| ff_high_rc | 68.9 | 73.9 | 46.2 / 31.3 | 0.26 |
| sf_cold | 67.3 | 49.2 | 59.9 / 43.2 | 0.38 |
| sf_hot | 68.2 | 53.9 | 59.6 / 41.7 | 0.36 |
| fs_cold | **57.2** | 54.4 | 60.7 / 43.2 | 0.47 |
| fs_hot | 62.9 | 57.8 | 59.6 / 41.7 | 0.43 |

The limits are 60 degrees of phase margin (precharge_phase_margin), 80 ns of settling (precharge_settling), 70 mV for the smallest wavelet (skew_transient) and 10 ns for the detector (the detector's own row). The slow-NMOS crossings at 0 C are where the drawn core is weakest, as at ss_cold in the sign-off run: the smallest rising wavelet is 89 and 95 mV, and the shorted stages' loops are at 57 to 60 degrees, where the slow switch pole sits closest to the loop's crossover (the middle stage's design note). Both are listed in `signoff/pending` (`crossing_cold_phase_margin`, and the skew_transient row, whose figure at ss_cold is also over its limit). Every crossing settles within 74 ns and detects within 1.6 ns.
