# Wake window: three cuts of the rectifier and level shifter

The window rows ask, in every one of 20 samples at every corner, for the trip T at least 10 mV above the settled hold of a 100 mV burst (H100) and at least 10 mV below the hold of a 250 mV burst at 4.6 us (H250). Each cut below was run on the same benches.

| Cut | Design | Worst T - H100 | Worst H250 - T | Sigma of T less resting hold |
|---|---|---|---|---|
| 1 | biased doubler of 1/0.15 um LVT diodes, comparator on a diode-stack tail | a wake in 13 of 60 samples (false_wake) | no wake at ss_cold | about 22 mV |
| 2 | 4/1 um diodes, follower clamp from vdd, 10 um pump MIM, level converter with a current generator | 7.7 mV at ff_hot (false_wake, 20 samples) | 9.6 mV at ff_hot (wake, 20 samples) | 4.8 to 5.3 mV |
| 3 | clamp diode from vb, 5 um hold MIM, start-up clamp and bias detector, rx_bias | 16.0 mV at ff_hot (false_wake, 14 samples) | 1.6 mV at ff_hot, 8 of 20 samples under 10 mV (wake_window, 20 samples) | 6.4 to 6.7 mV |

Cut 2 lost the 100 mV side to a resting offset of hold above ref that grew with vdd (9.7 mV at ff_hot), because the follower's drain sat on vdd and its replica's on vb. Cut 3 removed the offset (hold rests within 0.01 mV of ref at every corner, wake bench), but its hold capacitor and the clamp diode cut the rise of a 250 mV burst at ff_hot from 50.9 mV to 42.5 mV (wake, nominal), and sigma grew from 5.0 to 6.7 mV at tt.

At ff_hot the nominal window of cut 3 is H250 - H100 = 42.5 - 4.8 = 37.7 mV, while two margins of 4 sigma need about 54 mV and two of 10 mV on top of the 25 mV spread of T less the resting hold over the 20 samples need about 45 mV. No placement of the trip closes both sides there. A second doubler stage would add its full rise, but at ss_cold vb already sits at 1.32 V of the 1.62 V supply and two more LVT diodes need about 0.9 V. The ways left are a comparison that cancels the pair's offset (auto-zero on ref during SLEEP) or a rectifier whose rise does not fall with temperature, and neither is designed yet. The row stays in the pending list with its best figure.

With the trip measured by a slow ramp instead of a DC sweep (see the note on the level shifter trip), cut 3 reads 17.4 mV worst T - H100 at ss_cold (false_wake, 20 samples) and -0.25 mV worst H250 - T at ff_hot, with 11 of 20 samples under 10 mV (wake_window, 20 samples). The trip itself moved up by 2 to 3 mV, because the old sweep could land below the rising trip.
