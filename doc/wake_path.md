# Wake path (rx_rectifier, rx_level_shifter)

The wake path is always on. It turns a 250 mV burst at rx_in into the 1.8 V wake flag within 5 us and stays quiet under a 100 mV burst, drawing nanoamperes from vdd.

```
.subckt rx_rectifier vdd rf_in hold ref clr vss
.subckt rx_level_shifter vdd vss in ref clr out
```

## Rectifier

The rectifier is a voltage doubler of two diode-connected nfet_01v8_lvt (1/0.15 um) that carry a small forward bias. A stack of three long diodes from vdd sets a fraction of a nanoampere, and a 16 to 1 PMOS mirror feeds node vb. From vb the current splits into two like branches. The replica branch runs through two diodes to ref and sinks into a long LVT diode. The signal branch runs through the clamp diode to the pump node, which a 4 um square MIM capacitor couples to rf_in, and through the peak diode to hold, which sinks through a copy of the replica's sink. At rest both branches carry the same current through like devices, so hold sits on ref.

A wavelet swings the pump node by about its own amplitude. The diode currents are exponential in their voltage, so their time average rises under the swing, and at a fixed sink current the drop across the pair must fall. hold therefore rises above ref by a few n kT/q. The rise does not depend on the threshold, and the bias current sets only how fast it builds. At tt the wake bench gives 82 mV of hold above ref 3.6 us into a 250 mV burst.

wake_clr pulls hold to ref through an NMOS. It clears to ref, not to vss, so that the diodes never run hard forward out of vb and a new burst can wake the receiver straight after DISCHARGE.

## Level shifter

The level shifter compares hold with ref. Its input pair is two LVT PMOS in subthreshold whose widths differ by 2 to 1, so it trips when hold is about n kT/q ln 2 above ref (26.5 mV at tt, wake_trip bench), not at a threshold voltage. Its bias comes from its own stack of long diodes from vdd. A gain stage and a Schmitt trigger drive wake. While wake_clr is high, an NMOS holds the compare node low and a PMOS holds the gain stage's output high, so wake falls within 5 ns.

## Open problems

Both bias stacks are diodes in subthreshold, so their current follows the corner steeply: the rectifier draws 9.6 nA at tt, 0.49 nA at ss_cold and 149 nA at ff_hot (wake bench). At ss_cold a 250 mV burst lifts hold by only 41 mV in 3.6 us and no wake comes within 5 us. The minimum-size diodes also spread hold against ref by about 22 mV sigma over mismatch samples, which is close to the trip, so some samples wake on a 100 mV burst. Both stand open in `signoff/pending` with their figures.
