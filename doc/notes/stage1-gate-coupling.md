# Stage 1 gate coupled to out and skew in the first layout

With the first drawn core extracted, the rising 100 mV wavelet never fired det at ss_cold and the packet lost 20 of 32 bits there. In the first stage 1 layout the gate track ran between the out and skew tracks above and below the rows, and the three metal3 jumpers stood side by side at the right edge. Magic extracted 6.2 fF from gate to out, which acts as a Miller capacitance across an inverter with a gain of 10 to 15, and 5.0 fF from gate to skew, which added to the 13 fF skew capacitor and raised the static skew to 30.1 mV at tt (skew bench).

Gate now lives on the middle track alone. The drains on it (M5, M3 and M4) reach that track on short metal3 jumpers from their own stripes, so the top and bottom gate tracks and the long gate jumper are gone. M1 and M2 have their out stripes at one x beyond the end of the gate track, so out is short and never runs beside gate. Gate to out dropped to 0.80 fF and gate to skew to 0.63 fF, and out carries 9.2 fF of wiring instead of 13.4 fF.

The extracted skew then came out slightly below the schematic (17.5 mV at ss_cold), so the skew PMOS went from 1.6 to 1.65 um, which gives 18.0, 21.8 and 27.1 mV at ss_cold, tt and ff_hot (skew bench, extracted layout). A skew at the middle of its 17 to 36 mV window (W = 1.95 um, 21.2 to 31.8 mV) raised the smallest rising wavelet at tt from 67 to 76 mV on the extracted core, so the skew is kept near the bottom of its window.

## The middle stage, and what is left

The middle stage had the same fault: its gate track ran beside out and extracted 4.5 fF from gate to out, whose Miller capacitance loads stage 1's output through the 5 um coupling MIM. Its gate now also sits on the middle track alone, reached by metal3 jumpers (1.17 fF from gate to out). The smallest rising wavelet that fires det, on the extracted core at ss_cold (wavelet bench, nominal), went through three drawings:

| Drawing | ss_cold | tt | ff_hot |
|---|---|---|---|
| first drawn core | no value (a 100 mV rising wavelet did not fire) | | |
| stage 1 rewired | 99.6 mV | 67.3 mV | 63.3 mV |
| stage 1 and the middle stage rewired | 81.1 mV | 59.6 mV | 57.7 mV |

The schematic gives 46.6 mV at ss_cold, so about 35 mV is still lost to the drawn wiring there. The remaining wiring puts 6.2 fF from stage 1's gate to vss, 7.3 fF on stage 1's out and 4.4 fF from the middle stage's gate to vss, which together slow stage 1's output pole at ss_cold. The skew_transient row (70 mV at every corner) stays in the pending list until the cells are drawn tighter.

## Where the rest went, and the column drawing

We traced the remaining loss by simulating the wavelet bench at ss_cold with one cell at a time taken from its extraction and the other two from the schematic (nominal sample, commit aad6cbe). These runs used the deck that `signoff sim` writes for wavelet, run directly in ngspice with its cells file put together by hand from the extracted and the schematic run. The schematic gives 47.7 mV. Stage 1 alone from its layout gives 52.1 mV, the envelope detector alone 49.2 mV, and the middle stage alone 69.6 mV, so most of the loss sat in the middle stage. Its extracted transistors without the wiring capacitances give 47.3 mV, and the schematic with only those capacitances added gives 70.3 mV. The loss is therefore all wiring, and no single capacitance dominates. Removing one capacitance at a time from the extracted middle stage (both instances, with stage 1 and the detector from the schematic, so starting from 69.6 mV) gave these gains:

| Middle stage capacitance | Extracted at aad6cbe (fF) | Gain when removed (mV) |
|---|---|---|
| out to vss | 5.23 | 6.3 |
| gate to vss | 4.44 | 5.9 |
| gate to out | 1.17 | 4.1 |
| in to vss | 1.97 | 2.6 |
| out to vdda | 1.92 | 1.5 |
| gate to vdda | 0.86 | 1.1 |

The wavelet is a damped ring near 500 MHz that lasts a few nanoseconds, so at ss_cold the chain works close to its bandwidth. The middle stage's gate and out carry only about 20 fF each, and every femtofarad there lowers both the coupling ratio and the output pole. Gate to out costs the most per femtofarad because it is a Miller capacitance. Stage 1 matters much less, because its gate sits on the 512 fF of its coupling MIM. Only its out node counts (about 1.1 mV per femtofarad), and its gate to skew and gate to pre_b capacitances move the skew, which has to stay above 17 mV anyway. Once the middle stage was partly mended (an intermediate drawing at 77.7 mV), the same kind of run showed the detector's wiring at about 6 mV, mostly hold to in (2.4 mV per femtofarad), in to vss and in to shape.

Three things in the old drawing made those capacitances:

- The tracks and jumpers were long. Each net had a track above and below the rows and a metal3 jumper at the right edge, so out ran the full width of the cell twice and climbed over the whole pfet row, and gate ran from the MIM past every column.
- The kit's generator puts a contact and metal1 along the full length of every source and drain stripe. Two such stripes across a gate, and our metal1 that left a stripe at its centre, ran side by side for the whole width of the device.
- The guard ring's metal1 bar always stood on the left of each device. In several devices that was the side of out or of the gate-side stripe.

### What was changed

Both stages are now placed in columns, and the devices of one column share their centre. The middle stage has DN1, M5 with DP1 above it, M3/M4, M2/M1 and DN2/DP2. Stage 1 has the same order with M8 and then M7/M6 between the inverter and the last dummies. The switch keeps gate on its left stripes and out on its right, and the inverter takes out on its left stripes, so the out stripes of the switch and the inverter face each other and one jumper between the two columns joins them. The nfets reach that jumper on a short track below their row. The pfets meet it at the channel end of their stripes, where the stripes of one row line up, so out no longer climbs over the pfet row (in stage 1 that is the 8 um of M1). Gate crosses out once, at that jumper. In the middle stage off and pre now share a track, which brings the rows 0.7 um closer.

Every stripe on a signal net now carries a single via, either at its centre or at the end nearest the track it goes to (the generator's via coverage, given per stripe as `sd_via`). The inverters keep full vias on their source stripes, because series resistance there would degenerate the inverter. A stripe fed from one via adds the resistance of its local interconnect (12.8 ohm per square, a third of the stripe's length for a stripe fed from one end). That is about 200 ohm on the drain of stage 1's 8 um pfet, whose corner with a 20 fF load lies near 40 GHz, and up to about 75 ohm on each side of the middle stage's 3 um switch nfet, against an on-resistance near a kilohm at ss_cold. The envelope detector uses centre vias on every device (at most 2 um wide, about 25 ohm). Our configuration extracts capacitance only, so none of this is in the figures below. We checked it once with `parasitics = "rc"` on the three cells, in a copy of signoff/beawick.toml under build/ (signoff sim at ss_cold, nominal, commit 3d6965d). The smallest wavelet then reads 69.2 mV instead of 67.7 mV, where the drawing at aad6cbe reads 86.3 mV instead of 81.1 mV, and the precharge phase margin reads 62.4 degrees with 40.3 ns of settling. The resistance thus costs the new drawing less than the old one, but with it the sampled figure at ss_cold would most likely cross 70 mV.

The guard ring's metal now stands beside the inverter's source, and beside the switch's gate-side stripe rather than its out stripe. In the envelope detector the in, shape and det jumpers stand in the gap beside their own devices instead of at the right edge, and the hold MIM moved 1.5 um closer. The coupling MIMs take their top plate at the right of the plate, sit 1.5 um closer to the rows, and carry the in pin on a small tab on their left.

| Capacitance (fF) | aad6cbe | 3d6965d |
|---|---|---|
| middle stage gate to vss | 4.44 | 3.68 |
| middle stage gate to out | 1.17 | 0.96 |
| middle stage gate to vdda | 0.86 | 0.75 |
| middle stage out to vss | 5.23 | 2.00 |
| middle stage out to vdda | 1.92 | 0.67 |
| middle stage in to vss | 1.97 | 1.99 |
| stage 1 gate to out | 0.80 | 0.89 |
| stage 1 gate to vss | 6.19 | 5.18 |
| stage 1 out to vss | 4.41 | 2.02 |
| stage 1 out to vdda | 2.89 | 1.21 |
| stage 1 out to skew | 0.86 | below 0.03 |
| envelope hold to in | 1.11 | 0.69 |
| envelope in to shape | 1.98 | below 0.01 |
| envelope in to vss | 3.00 | 1.49 |
| envelope det to shape | 3.05 | 0.72 |

About 0.7 fF of the middle stage's gate to out is left inside the switch itself, between its two stripes, and its in to vss is the bottom plate of the 5 um MIM. Neither can be drawn away without changing the circuit.

### Results

The smallest wavelet that fires det (worse polarity, which is the rising one at every corner), extracted core, nominal sample:

| Drawing | ss_cold | tt | ff_hot |
|---|---|---|---|
| first drawn core | no value (a 100 mV rising wavelet did not fire) | | |
| stage 1 rewired | 99.6 mV | 67.3 mV | 63.3 mV |
| stage 1 and the middle stage rewired (aad6cbe) | 81.1 mV | 59.6 mV | 57.7 mV |
| columns, short out, single vias (3d6965d) | 67.7 mV | 52.1 mV | 52.5 mV |

Over 20 mismatch samples at ss_cold the figure runs from 65.9 to 69.9 mV, so the skew_transient row (70 mV) is met there, but only by the last step of the bench's bisection (0.37 mV). The tt and ff_hot corners were not run with samples. They sit about 18 mV under the limit at the nominal sample, and at ss_cold the samples spread over 4 mV. The skew_transient_tt row (45 mV at tt) is still missed at 52.1 mV.

| Figure | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| wavelet.min_wavelet_mv, nominal (mV) | 52.1 | 67.7 | 52.5 | 70 max |
| wavelet.min_wavelet_mv, worst of 20 samples (mV) | not run | 69.9 | not run | 70 max |
| smallest falling wavelet, nominal (mV) | 36.9 | 48.0 | 37.3 | |
| det delay after a 100 mV wavelet, rising / falling (ns) | 1.0 / 1.7 | 2.1 / 2.4 | 0.8 / 1.4 | 10 max |
| skew.skew_static_mv, nominal | 22.0 | 18.1 | 27.3 | 17 to 36 |
| precharge.phase_margin_deg | 67.1 | 62.1 | 68.6 | 60 min |
| precharge.settle_ns | 53.7 | 38.6 | 58.2 | 80 max |
| stage_loop ringing of stage 1 / middle stage | 0.0001 / 0.030 | 0.0035 / 0.031 | 0.0000 / 0.0094 | 0.1 max |
| envelope_pulse detect time (ns) | 0.31 | 0.83 | 0.18 | 10 max |

The wavelet, skew and precharge figures are from `signoff sim signoff/beawick.toml BENCH --corner CORNER --samples 0 -j 1` at commit 3d6965d, and the sampled wavelet figure from the same run with `--samples 20 -j 2` at ss_cold. The stage_loop and envelope_pulse figures are from `signoff run` of signoff/rx_amp_stage1.toml, signoff/rx_amp_stage.toml and signoff/rx_envelope.toml at the same commit, which also passed DRC in Magic and KLayout and LVS. The packet bench at ss_cold (same command, commit 3d6965d) decodes the 100 mV frame with no bit errors and its first bit at 191 ns, with no ripple and with the ripple at both phases. The skew was run only at the nominal sample. At ss_cold it reads 18.1 mV, where the previous drawing gave 17.9 mV as the worst of 20 samples, so the skew PMOS was left at 1.65 um.
