# rx_rectifier: the passive hold does not build up at 250 mV

## Too little forward current

A diode-connected nfet_01v8_lvt at L = 0.15 um carries about 60 pA per micron of width at 200 mV and 220 pA at 250 mV (DC sweep of one device at tt). Only the top 30 mV or so of each lobe conducts, for about 0.3 ns, so a wavelet moves about 0.05 aC per micron. The same micron adds about 1 fF of junction and overlap capacitance to the pump and hold nodes, so the hold gains well under 0.1 mV a wavelet, a few millivolts over the 72 wavelets before 4.6 us. The wake bench at tt gives a hold of -0.3 mV at 4.6 us. The same deck with the burst raised to 0.75 V gives 281 mV at 4.6 us, and at 0.5 V it gives 17 mV.

Wider diodes or a smaller hold capacitor do not help, because the diodes' own capacitance grows with their width.

## Fix: bias the diodes

We now run a few nanoamperes through the two diodes and let the hold sit on an NMOS sink that copies a replica branch of like devices. The cell takes vdd for the bias and hands its ref node to the level shifter, which compares hold with ref. A wavelet raises the time average of each diode's exponential current, so at constant current the drop across the pair falls and hold rises above ref by a few n kT/q. The rise does not depend on the threshold, and the bias current sets only the speed. At tt the wake bench now gives 82 mV of hold above ref at 4.6 us and a wake 1.30 us after the burst starts.

The replica's diodes are minimum length, because longer ones (W = 2 um, L = 0.5 um) add so much gate charge that a 250 mV burst raised the hold by only 15 mV in a trial run. Their small area is also why hold against ref spreads with a sigma of about 22 mV over the false_wake bench's 20 mismatch samples, so that 3 to 6 of them woke on a 100 mV burst at each corner in the first runs. That row stays open.

## Slow start after power-up

The first biased cut had a 10 um by 10 um MIM capacitor on the bias node vb, fed by a 4 to 1 mirror of the stack. Ramping vdd over 10 us left vb at 0.26 V after 40 us, against 1.01 V at the operating point, so the power_up bench saw no wake at all. The pump and hold capacitors charge through the same node. Trials of the wake bench with 4 um and 2 um capacitors gave the same wake time within 0.15 us, so the capacitor is now 2 um by 2 um and the mirror 16 to 1. The power_up bench then wakes 5.48 us after the burst at tt, still above the 5 us limit, and the rectifier draws 9.6 nA.

## Clear to vss drained the bias

wake_clr first pulled hold to vss. The diodes then ran hard forward out of vb for the whole clear, and vb took about 10 us to recover, during which a new burst could not wake the receiver. The clear device now pulls hold to ref. The wake bench sends a second burst that starts during DISCHARGE, and at tt it wakes 1.53 us after that burst starts.

## Time step drift

With a 0.1 ns step and the trapezoidal rule a small hold node drifts negative by one or two millivolts a wavelet. This is integration error, not leakage: one W = 10 um diode on an 8 fF hold, four wavelets, gave -4.5 mV at a 10 ps step, -1.9 mV at 2 ps and -1.0 mV at 1 ps. In a trial of the biased doubler under a 100 mV burst, the trapezoidal rule gave a hold 4 mV below ref while Gear integration gave 2.2 mV above it (3.1 mV with trapezoidal at reltol 1e-4). Every bench that carries the rectifier therefore runs with method=gear.

## Large diodes lose the rise

For the mismatch budget we first gave every diode 20/1 um (about 1 mV of threshold sigma each, single-device runs at tt). A 250 mV burst then lifted hold by only 26 mV, against 51 mV with 4/1 um diodes and 65 mV with 2/0.5 um, at the same 0.85 to 0.94 of the pin's swing on the pump node (rectifier alone, tt). The pump's swing couples through the diodes' own capacitance onto hold and vb, which swung by 100 mV and 80 mV peak to peak, so the diodes see less of it. The diodes are now 4/1 um, and the sinks, which add no capacitance to the pump, carry the area instead.

## Slow pump node

The coupling capacitor dominates the pump node, so with the clamp diode carrying only the hold current the pump node's pole was several microseconds at the lowest bias. The clamp is now a follower from vdd with its gate on vb, and a sink on the pump node (with its copy in the replica) gives it three times the hold current, so the pump node settles three times faster without moving hold's rest level.

## Bias stacks

The stacks of diodes from vdd followed the corner by a factor of 300 and nothing woke at ss_cold. The cell now takes its current from rx_bias through its `bias` port.

## Second cut: three times the diode area

For the second cut's mismatch budget (sigma of the trip less the resting hold at most 3 mV) the four LVT diodes went from 4/1 um to 6/2 um (three times the area) and the pump MIM from 10 to 13 um square, with the level shifter's second cut in place. Over 20 samples at ff_hot (`signoff sim signoff/beawick.toml wake --corner ff_hot --samples 20`, tree of commit 595e2f7 with that change) the nominal rise 3.6 us into a 250 mV burst fell from 44.1 mV to 25.6 mV, every sample's margin_250_mv came out under 10 mV (worst -6.4 mV), and 36 of the 40 wake times missed 5 us. This is the same loss as the 20/1 um trial above, only smaller. The diodes stay at 4/1 um. A rectifier that keeps its rise with larger diodes needs the diode capacitance kept off the pump and hold nodes, or an offset-cancelled comparison, and neither is built yet.
