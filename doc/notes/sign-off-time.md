# Sign-off over 30 minutes

On a clean clone of commit fcd47e6, `.ci/run` took 35 min 31 s on 8 cores. The spec phase took 1,889 s with every core busy until the last 90 s, and the planted faults added 201 s after it. The runs of the spec phase added up to about 14,200 core-seconds, of which false_wake took 5,142 (60 runs), wake_window 2,624, packet 1,642, wavelet 1,495, armed_quiet 862 and the model bench 490 (run folders of that sign-off). Sign-off starts the runs in the order of the rows, so model_prediction, the last row, ran alone at the end.

## What each run spent

A nominal false_wake run at ss_cold spent 81 s in the 11 us burst and 3 s in the trip ramp (ngspice `rusage` added to a copy of the bench, signoff sim at commit be94530, nominal). The burst is held at a 0.1 ns step because the pin's tank rings at about 500 MHz (see the note on the trip finder), so its cost grows with its length. Sampling hold - ref every microsecond showed that it levels out 7 to 8 us into the burst and then sags by about 0.1 mV/us:

| Corner | 4 us | 6 us | 7 us | 8 us | 9 us | 10 us |
|---|---|---|---|---|---|---|
| tt | 5.55 | 6.18 | 6.26 | 6.26 | 6.20 | 6.13 |
| ss_cold | 6.37 | 7.15 | 7.29 | 7.32 | 7.28 | 7.20 |
| ff_hot | 4.10 | 4.68 | 4.81 | 4.86 | 4.86 | 4.83 |

The figures are hold - ref in mV at that time into the burst, read at a wavelet's edge. The same runs showed that each wavelet kicks the hold about 5 mV above these values (12.1 mV at most at ss_cold), so a reading at an edge is the low point of the ripple.

The precharge bench took 220 s at ss_cold against about 57 s at the other corners, which also set the 200 s of the faults phase (the resistor fault reruns precharge_settling). The cause is in the note on the precharge bench stall.

## Changes

- false_wake holds the burst for 8 us from 0.2 us and takes H100 as the mean of hold - ref over the last microsecond, with the slope against the mean 2 us earlier and the highest kick printed beside it. The mean is 0.1 to 0.25 mV above the old reading at 10 us (7.42 against 7.20 mV at ss_cold), so the margin row got slightly harder.
- wake_window starts its burst at 0.2 us instead of 1 us and still reads H250 3.6 us into it. The nominal figures did not move (42.164 mV at ff_hot).
- wavelet starts the core 40 ns into the run instead of 300 ns, every later time moved with it. The smallest wavelets came out unchanged (81.074 mV at ss_cold and 59.551 mV at tt, nominal) in 15 s for both runs.
- precharge sets the AC chain's 1 GH inductor and 1 F capacitor to 1 nH and 1 pF before its ringing transient, which at ss_cold now takes 34 s.
- The model and det_q rows come first among the project's own rows, so that their long runs start early.

On a clean clone of commit c92724b, `.ci/run` then took 22 min 8 s on 8 cores, with 1,187 s in the spec phase and 100 s in the faults phase. Against the run of fcd47e6, wake_margin_100 moved with the new H100 (worst 16.3 mV at tt against 16.5 mV), the det_q and flow slack figures moved with det_q's new flop, and wake_margin_250 and the phase margin moved by 1e-4 mV and 1e-4 degree. Every other figure of values.csv came out the same.
