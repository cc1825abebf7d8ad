# Wake path (rx_rectifier, rx_level_shifter)

The wake path is always on. It turns a 250 mV burst at rx_in into the 1.8 V wake flag within 5 us and stays quiet under a 100 mV burst, drawing nanoamperes from vdd.

```
.subckt rx_rectifier vdd rf_in hold ref clr vss
.subckt rx_level_shifter vdd vss in ref clr out
```

## Bias reference

rx_bias (`.subckt rx_bias vdd vss bias_r bias_l`) replaces the first cut's diode stacks. It is a self-biased loop of three branches whose current is set by a long PMOS in triode, with no diode stack from vdd and no resistor.

- **Self-cascode.** Thirteen thick-oxide pfet_g5v0d10v5 of W 0.42 um and L 18 um share one gate, pg. The five next to pg (MP2a to MP2e, 90 um) form a diode in saturation; the eight next to vdd (MP1a to MP1h, 144 um) sit in triode between vdd and node x. Thick oxide gives a lower current per square than the 1.8 V PMOS, so the chain is shorter for the same nanoamperes.
- **Pair.** Two pfet_01v8_hvt of unit W 1 um and L 4 um hold x below vdd: MP3 (2 units, diode, from vdd) and MP4 (16 units, source on x). The pair runs near weak inversion at three times the current density in MP3, so vdd - x is a ΔVGS of about 112 mV at tt (112 mV at ss_cold, 117 mV at ff_hot).
- **Loop mirror.** nfet_01v8 with W 1 um and L 8 um. MNB is the diode that takes MP4's current (branch B). MNA (3 units) feeds the pair's diode (branch A), and MNC (3 devices of 0.42/4 um) feeds the self-cascode's diode (branch C). Branch B is the smallest of the three, so little of the current through the triode part comes from the pair.

**How the current is set.** The self-cascode's saturated part and its triode part share one gate, so at a given vdd - x they carry a current fixed by the chain's W/L, the mobility and UT², with the threshold voltage cancelled. The pair fixes vdd - x as a ΔVGS, which is also free of threshold voltage. The current therefore follows μ·UT² and the device ratios. The mobility falls with temperature while UT² rises, and ss and ff move both PMOS kinds alike. bias_r sinks 4.17 nA at ss_cold, 3.91 nA at tt and 3.70 nA at ff_hot. Long devices keep the supply dependence at 1.11 to 1.15 from 1.62 to 1.98 V.

**Outputs.** MPO, one unit of the pair's PMOS, copies half of branch A into the output diode MND (nfet_01v8, 1/8 um). bias_r is three of these units (MOR), and bias_l is six (MOL). Both sink into their consumer's diode-connected PMOS. From a port voltage of 0.6 V to vdd - 0.3 V an output moves by 8 to 11% (a swept port source at each corner).

**Start-up.** The loop also rests at zero current. An LVT NMOS leak (MS3, gate on vss) pulls node s low, and a 6 x 6 um MIM capacitor (CS) holds s low while vdd ramps. While s is low, MS1 (pfet_01v8 0.42/1 um) injects current into the mirror's diode ng. Once branch A conducts, MS2, a small copy of the pair's diode, lifts s to vdd and turns MS1 off. The zero state is therefore not a DC solution, and the bench's .dc sweep starts on the running state (its lowest bias_r is 3.7 nA at tt). Running, the start-up draws only the leak: 1.7 pA at tt and 40 pA at ff_hot.

| Figure (bench bias) | tt | ss_cold | ff_hot |
|---|---|---|---|
| bias_r, nA | 3.91 | 4.17 | 3.70 |
| bias_l, nA | 7.79 | 8.29 | 7.37 |
| supply ratio bias_r / bias_l, 1.62 to 1.98 V | 1.135 / 1.136 | 1.154 / 1.154 | 1.114 / 1.114 |
| reference's own current from vdd, start-up included, nA | 6.34 | 6.61 | 6.18 |
| bias_r 20 us after a 10 us ramp, off its settled value | 1.8% | 14.4% | 21.6% |
| bias_r 20 us after a 1 ms ramp, off its settled value | 1.8% | 1.4% | 2.0% |

Over 20 mismatch samples at tt (`--samples 20`), bias_r ranges from 2.63 to 5.76 nA (sigma 0.70 nA, 18%) and bias_l from 5.43 to 11.39 nA (sigma 1.36 nA).

Two results are not met:
- The loop settles slowly, with a time constant of tens of microseconds at 1 nA a branch, so the 10 us ramp misses the 10% bound at ss_cold and ff_hot.
- The reference draws 6.3 nA against the 5 nA in the standby budget.

doc/notes/rx_bias.md records both, with the trade between mismatch and settling that leads to them.

## Rectifier

The rectifier is a voltage doubler of two diode-connected nfet_01v8_lvt (1/0.15 um) that carry a small forward bias. A stack of three long diodes from vdd sets a fraction of a nanoampere, and a 16 to 1 PMOS mirror feeds node vb. From vb the current splits into two like branches. The replica branch runs through two diodes to ref and sinks into a long LVT diode. The signal branch runs through the clamp diode to the pump node, which a 4 um square MIM capacitor couples to rf_in, and through the peak diode to hold, which sinks through a copy of the replica's sink. At rest both branches carry the same current through like devices, so hold sits on ref.

A wavelet swings the pump node by about its own amplitude. The diode currents are exponential in their voltage, so their time average rises under the swing, and at a fixed sink current the drop across the pair must fall. hold therefore rises above ref by a few n kT/q. The rise does not depend on the threshold, and the bias current sets only how fast it builds. At tt the wake bench gives 82 mV of hold above ref 3.6 us into a 250 mV burst.

wake_clr pulls hold to ref through an NMOS. It clears to ref, not to vss, so that the diodes never run hard forward out of vb and a new burst can wake the receiver straight after DISCHARGE.

## Level shifter

The level shifter compares hold with ref. Its input pair is two LVT PMOS in subthreshold whose widths differ by 2 to 1, so it trips when hold is about n kT/q ln 2 above ref (26.5 mV at tt, wake_trip bench), not at a threshold voltage. Its bias comes from its own stack of long diodes from vdd. A gain stage and a Schmitt trigger drive wake. While wake_clr is high, an NMOS holds the compare node low and a PMOS holds the gain stage's output high, so wake falls within 5 ns.

## Open problems

Both bias stacks are diodes in subthreshold, so their current follows the corner steeply: the rectifier draws 9.6 nA at tt, 0.49 nA at ss_cold and 149 nA at ff_hot (wake bench). At ss_cold a 250 mV burst lifts hold by only 41 mV in 3.6 us and no wake comes within 5 us. The minimum-size diodes also spread hold against ref by about 22 mV sigma over mismatch samples, which is close to the trip, so some samples wake on a 100 mV burst. Both stand open in `signoff/pending` with their figures.
