# rx_bias: the loop settles too slowly for the 10 us ramp, and draws 6.3 nA

## What fails

The bias bench at each corner gives bias_r, 20 us after a 10 us ramp of vdd, at 1.8% off its settled value at tt, 14.4% at ss_cold and 21.6% at ff_hot. The row allows 10%. The 1 ms ramp passes at every corner (1.4 to 2.0%). The reference's own current is 6.2 to 6.6 nA, against the 5 nA in the standby budget.

## Why: mismatch and settling pull apart at a nanoampere

Every node of the loop settles with C/gm. At about 1 nA a branch, gm is about 30 nS, so 100 fF on a node takes 3 us. The loop is positive feedback, and near its operating point its own gain is 0.6 to 0.8, which stretches that time by a factor of 2 to 5. The same gain multiplies every device's threshold mismatch into the current. One millivolt on MNA, MNB or MP3 moved bias_r by 5 to 9%, against 2.8% for a plain mirror in weak inversion (a 1 mV gate offset on one device at a time, tt). With the kit's per-device spread, that takes tens of square microns on each of those devices (A_VT of about 4.2 mV·um for nfet_01v8, 5.7 for pfet_01v8_hvt, 7.0 for pfet_01v8 and 15 for pfet_g5v0d10v5, from 30-sample runs of single diode-connected devices), and that capacitance slows the loop.

Designs tried, all simulated on the same bench structure with 20 mismatch samples at tt or with the offset sensitivities above:
- Small pair and mirror devices (1 um² pair units, 0.42/4 um mirror): the loop settled within 2% by 30 us at every corner, but the mismatch sigma was 65 to 70%.
- Large devices (50 to 80 um² on the pair and the mirror): sigma 9%, but a small kick took over 60 us to decay. A 10 us ramp left bias_r at two to four times its final value 20 us later.
- The chosen cut: branches A and C each carry three times branch B, so the pair adds little current to the triode part. This lowered the loop gain, and with it both the mismatch and the settling time. The result is sigma 18% (20 samples at tt: bias_r from 2.63 to 5.76 nA) and settling that depends on where the start-up leaves the loop.
- Start-up sizes (injector length 0.5 to 2 um, sense copy length 0.5 to 4 um, hold capacitor 2 to 6 um square; 48 runs at three corners): the worst corner never came under 21%. The chosen sizes give 1.8, 14.4 and 21.6%.
- Thin-oxide PMOS in the self-cascode needs a longer chain for the same current and was slower. NMOS is worse still: the kit's nfet_01v8 has a specific current several times the PMOS's, so the chain would have to be hundreds of microns long. The kit's pfet_01v8 also shows a flat gm/Id of 17 to 20 from 1 to 100 nA at W/L = 1 (single-device runs), so a PMOS pair never reaches the clean weak inversion that the ΔVGS relies on. The pair is hvt, which is somewhat better.

## What would close it

- Spend current. The settling time goes about as the inverse of the branch current at fixed areas. Two to three times the present current would meet the 10 us ramp with the present mismatch, at a cost of 12 to 18 nA of standby.
- A start-up that injects a bounded current (for example a few nanoamperes through a weak path that the running loop turns off) would leave less to settle than the present injector. The present one is a switch from vdd that drives the loop far past its operating point. A bounded diode-stack injector was tried: too weak, and it left the loop on the zero state for over 100 us.
- Accept less area and so more mismatch in the loop's ratio devices, which is the wake path's call. Its bias budget asks for a factor of 2 at every mismatch sample as well.
