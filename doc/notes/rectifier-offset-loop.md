# Rectifier with an offset loop: a cut that was not committed

In this cut of the rectifier a slow loop, not device area, removes the offset of hold against ref. It was simulated on the tree of commit d286f71 with this cell in place of rx_rectifier, and the cell was never committed, so the figures below cannot be rerun from the repository. They are kept here so that the next cut can start from them. The device list was read from the schematic that its generator wrote.

## Design

- Small LVT diodes (0.5/0.5 um, seven in parallel for the clamp M1 and two for the peak diode M2) keep the diodes' capacitance off the pump and hold nodes, so the rise is kept. The pump MIM is 12 um square, and about 0.97 of the pin's swing reaches the pump node.
- The clamp M1 is a follower from vdd with its gate on vb, so vb does not sag under a burst.
- A PMOS pair (MZR, MZH, 10/10 um) compares hold with ref through long LVT filters and trims the gate of the hold sink M3 on a 26 um square MIM (CG) tied to ref. The loop's time constant is about 300 us, so a 5 us burst barely moves the trim.
- A start-up boost (MBB, 1/0.25 um pfet, about 100 to 250 nA) charges vb until a copy of M5 (MDC) sees the replica chain carry about a third of its current. Meanwhile hold is held low and the loop's inputs are tied together. Once released only MDP's 1.3 nA stands.

| Device | Kind | W (um) | L (um) | Copies |
|---|---|---|---|---|
| MB1 | pfet_01v8 | 1 | 1 | 1 |
| MB2 | pfet_01v8 | 1 | 1 | 1 |
| CB | cap_mim_m3_1 | 8 | 8 | 1 |
| M4 | nfet_01v8_lvt | 1 | 1 | 1 |
| M5 | nfet_01v8_lvt | 1 | 1 | 1 |
| M6 | nfet_01v8 | 1 | 2 | 1 |
| C1 | cap_mim_m3_1 | 12 | 12 | 1 |
| M1 | nfet_01v8_lvt | 0.5 | 0.5 | 7 |
| M8 | nfet_01v8 | 1 | 2 | 5 |
| M2 | nfet_01v8_lvt | 0.5 | 0.5 | 2 |
| M3 | nfet_01v8 | 1 | 2 | 2 |
| CH | cap_mim_m3_1 | 5 | 5 | 1 |
| M7 | nfet_01v8 | 0.42 | 0.5 | 1 |
| MFH | nfet_01v8_lvt | 0.42 | 16 | 1 |
| MFR | nfet_01v8_lvt | 0.42 | 16 | 1 |
| MZT | pfet_01v8 | 0.42 | 12 | 1 |
| MZR | pfet_01v8 | 10 | 10 | 1 |
| MZH | pfet_01v8 | 10 | 10 | 1 |
| MZRC | pfet_01v8 | 0.42 | 8 | 1 |
| MZHC | pfet_01v8 | 0.42 | 8 | 1 |
| MZN1a-d | nfet_01v8 | 1 | 20 | 1 each |
| MZN2a-d | nfet_01v8 | 1 | 20 | 1 each |
| CG | cap_mim_m3_1 | 26 | 26 | 1 |
| MBB | pfet_01v8 | 1 | 0.25 | 1 |
| MBS | pfet_01v8 | 1 | 0.5 | 1 |
| MDP | pfet_01v8 | 1 | 3 | 1 |
| MDC | nfet_01v8_lvt | 1 | 1 | 1 |
| MIP | pfet_01v8 | 0.42 | 0.5 | 1 |
| MIN | nfet_01v8 | 0.42 | 0.5 | 1 |
| MOP | pfet_01v8 | 0.42 | 0.5 | 1 |
| MON | nfet_01v8 | 0.42 | 0.5 | 1 |
| MSC | nfet_01v8 | 0.42 | 4 | 1 |
| MZE1 | nfet_01v8 | 0.42 | 0.5 | 1 |
| MZE2 | nfet_01v8 | 0.42 | 0.5 | 1 |

## Figures reported for it

Single devices over 20 samples at 4 nA gave Pelgrom coefficients of 5.46 mV·um for nfet_01v8_lvt, 3.36 for nfet_01v8 and 5.86 for pfet_01v8, so a 4/1 um LVT diode has about 2.7 mV of threshold sigma, not 2.2.

With the first-cut topology and nine times the port current in the mirror, the settled rise of a 250 mV burst at tt was 71.7, 66.0, 51.5, 43.1 and 20.7 mV with diodes of 2/1, 4/1, 8/1, 4/2 and 4/4 um. Buying the rise back with capacitance (4/3 um diodes, a 25 um pump MIM, 20 um CB and CH) gave 62 mV but a 90% time of 8.5 us at 42 nA.

With the offset loop, from `signoff sim signoff/beawick.toml` runs of the old wake_window, false_wake, wake and power_up benches (20 samples where stated):

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| sigma of the resting hold less ref, 20 samples (mV) | 1.08 | 1.14 | 1.05 |
| rise250 / H100, nominal (mV) | 77.7 / 7.0 | 87.6 / 7.8 | 62.7 / 6.0 |
| worst margin_100 / margin_250, 20 samples (mV) | 14.6 / 31.2 | 15.7 / 39.4 | 15.2 / 19.9 |
| worst wake_time, 20 samples (us) | 1.76 | 1.88 | 1.92 |
| rectifier current, nominal (nA) | 43.8 | 40.8 | 41.5 |
| power_up, 10 us ramp: wake edges / wake time (us) | 0 / 1.50 | 0 / 2.48 | 0 / 0.98 |
| power_up, 1 ms ramp: wake edges / wake time (us) | 0 / 1.57 | 0 / 2.20 | 0 / 1.37 |

At ff, 1.62 V and 70 C both ramps gave no wake edge and a wake 1.52 and 1.66 us after the burst.

## Why it did not land

- The model bench no longer fits: the hold settles by 1.8 us, so the two-point estimate of the settled rise falls below the trace's end, and the shape fit stops. model_mda and model_agreement would lose their figures.
- Until the loop has trimmed, about a millisecond after power-up, the offset is the untrimmed one, about 10 mV sigma. Eight power-up runs with mismatch in a scratch deck gave -27 to +13 mV. The power_up bench runs nominal devices only and cannot see this, so a power-up row with mismatch is needed before this cut can be judged.
- M1, M8, M2 and M3 are kit devices with copies, which share one mismatch draw in ngspice, so the 1.05 to 1.14 mV sigma is likely low. The loop trims what it can see, but the copies should be separate instances.
- The single 1/1 um mirror MB2 lets the rectifier's current range from 26 to 72 nA over 20 samples.
- The hold and pump node reach 90% in 2.6 us at ss_cold in a scratch deck (the core replaced by 170 fF at the pin), against the plan's 2 us.
- It takes about 416 um2 of gate and 909 um2 of MIM, against about 230 and 159 um2 in the first cut.
