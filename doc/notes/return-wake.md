# Wake rose without input when the supply returned after a short power-down

## What failed

With vdd up on a 10 us ramp, 40 us at vdd, down in 1 us, 10 us at 0 V and back up on a 10 us ramp, and no input at rx_in, wake rose once on the return ramp at tt, ss_cold and ff_hot and fell again some microseconds later (power_cycle, nominal, with rx_bias already mended for its own restart). In the top level that wake would set the latch and run a frame. The first ramp gave no wake, as in power_up.

## Cause

The wake path keeps its charge through the 10 us at 0 V. At the start of the return ramp ref, vb and the pump node sat at 0.29, 0.35 and 0.44 V at tt (0.33, 0.43 and 0.58 V at ss_cold) instead of 0 V. With ref up, the rectifier's start clamp MSC (gate on start, between hold and ref) gets little gate drive over ref, while the level shifter's input gate carries hold up with vdd. At tt hold sat 0.15 V over ref when the level shifter's bias detector let go of compare, 8 us into the ramp, and wake rose. On the first ramp ref starts at 0 V and hold tracks it within a few millivolts.

## Fix

MDR and MDV (pfet_01v8_lvt 1/0.35 um, gates on vdd) empty ref and vb into vss once vdd falls below them, and MS6 in rx_bias does the same for the output diode's node no. power_cycle, nominal, on the 10 us return ramp: no wake edge at any corner, and the burst 40 us after the ramp still wakes the receiver in 2.10 us (tt), 1.89 us (ss_cold) and 3.09 us (ff_hot), against 2.10, 1.88 and 3.08 us before.

## How the nodes were found

Scratch copies of the power_cycle deck (build/x, not kept), 10 us return ramp, nominal. Ideal switches inside the cells tied chosen nodes to vss while vdd was under 50 mV, to find which charges matter, and then the switches were replaced by devices.

| Nodes emptied | tt | ss_cold | ff_hot |
|---|---|---|---|
| none | 1 edge | 1 edge | 1 edge |
| ref (device) | 0 | 0 | 1 edge |
| ref and ready in the level shifter (devices) | 0 | 0 | 1 edge |
| ref, vb, pump and hold (devices) | 0 | 0 | 1 edge |
| every internal node of the rectifier and the level shifter (switches) | | | 1 edge |
| the same and every node of rx_bias (switches) | | | 0 |
| the same, rx_bias's loop nodes only | | | 1 edge |
| the same, rx_bias's no, bias_r and bias_l only | | | 0 |
| ref and no (switches) | | | 1 edge |
| ref, vb and no (switches) | | | 0 |
| ref, hold and no (switches) | | | 0 |
| ref, vb, pump and hold (switches), not no | | | 1 edge |
| ref, vb and no (devices, the fix) | 0 | 0 | 0 |

At ff_hot a charged no brings both bias ports up earlier on the return than on the first ramp, so the level shifter's bias detector lets go while hold is still settling. ref with hold instead of vb also worked at ff_hot, but a device on hold would add junction leakage to the most sensitive node, so vb was chosen.

## The 1 ms return ramp

On a 1 ms return ramp wake still rises once at every corner (power_cycle with ramp 1 ms, nominal), ss_cold included, where a 1 ms ramp from 0 V gives none. This is the power_up_slow fault, and it stays listed there. Emptying the pump node as well removed the ss_cold edge but gave two edges at tt, so that device was left out.

## Mismatch draws

The kit draws each device's mismatch in the order of the flattened netlist, so the three new devices and the two of rx_bias's restart shift the draws of every device after them. Over 20 samples (signoff sim of wake and false_wake at tt, ss_cold and ff_hot) the worst wake time at ff_hot went from 5.09 to 4.79 us, wake_margin_250 from 0.0 to 4.4 mV (10 and 7 of 20 samples under 10 mV) and wake_margin_100 at tt from 16.3 to 10.5 mV. Nominal runs of the wake bench at ff_hot before and after the change gave the same wake times within 7 ns and rises within 0.05 mV, so these moves come from the new draws, not from the design. wake_time now passes in the sign-off's samples, but its margin at ff_hot is as thin as before.
