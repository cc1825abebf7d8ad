# rx_level_shifter: faults met while sizing

## Tail below the load

With the input pair's n-well on its own tail, the tail settled at 0.17 to 0.22 V for a few nanoamperes, below the gate voltage that the LVT NMOS load needs at that current. The input PMOS sat in triode and the compare node never moved. We now tie the well to vdd. The reverse body bias lifts the tail to about 0.35 V, and both pair devices still share source and well, so the trip remains a ratio of like devices.

## Hold lifted by the input gate

The hold is a floating node, and the input PMOS gate couples it to the well. With the well on the tail, the hold followed the tail as it settled. With the well on vdd, a 10 us supply ramp still lifts the hold by about 39 mV (power_up at tt, hold_end_mv). A short input device and a 7 um by 7 um hold capacitor keep it there. It eats into the window between the settled hold and the trip, so the next rectifier must account for it, for example with a wake_clr pulse after reset.

## Wake during the supply ramp

The gain stage pulls its output up with a copy of the nanoampere bias, which cannot follow a 0.18 V/us ramp, so the Schmitt input sat low and wake rose at about 1 V. A MIM capacitor from that node to vdd now carries it up with the supply. Below about 0.5 V every node of the output chain sat near 0.6 of the supply, so the two output inverters are skewed (first towards vdd, last towards vss) to keep wake under half the supply there.

## Speed

The first cut had a 4 um wide gain-stage gate, a 5 um by 5 um capacitor on the Schmitt input and a 2 nA tail. At those currents the compare node moved at about 0.07 V/us, and with a 0.75 V burst (the only amplitude at which the present rectifier reaches the trip) wake had not risen by the end of the 7 us run. A 1 um gain device at minimum length, a 3 um by 3 um capacitor, smaller load mirrors and a tail about eight times wider bring that run's wake time to 1.24 us at tt, for about 8 nA of standby current. The bias comes from a stack of diode-connected standard devices in subthreshold, so its current follows the supply and the corner steeply: 8.4 nA at tt, 0.36 nA at ss_cold and 156 nA at ff_hot (trip bench). At ss_cold the same 0.75 V burst gives no wake within the 6 us after its start, although the hold is at 176 mV by 4.6 us against a trip of 82 mV. The bias needs a reference that holds its current across corners, which is not done yet.

## Slow fall after wake_clr

With the biased rectifier in place, the wake bench pulled hold to vss with wake_clr at 6.2 us, yet wake was still high 0.8 us later. The compare node falls on the tail's few nanoamperes and the gain-stage output rises on a fraction of the bias, so the output needs microseconds to fall, while the sequencer releases the wake latch 220 ns into DISCHARGE. The shifter now takes wake_clr. While it is high, an NMOS holds compare at vss and a PMOS holds the gain-stage output at vdd, and wake falls 4.8 ns after wake_clr at tt (wake bench, wake_fall_ns).

## Slow mirror node

With the input pair of the new converter and a mirror load of 2/8 um devices, a 40 mV step of hold across the trip gave no wake within 6 us (wake_trip at tt). The mirror's input node follows hold with a time constant of its gate capacitance times n·UT over the pair's current, about 1 us there. The loads are now 1/2 um, which gave 1.9 us.

## Decision pinned at vss

Below the trip the output side of the mirror pulls the decision node into triode, about 30 mV above vss, and on a standing current of a few nanoamperes it then needs microseconds to reach the second stage's threshold. A generator gated by the second stage's output, and then one gated by the decision node itself, each left the delay near 2 us, because the first tens of millivolts still came from the standing current. Three times more tail current brought the delay to 0.99 us at tt and 1.78 us at ss_cold with half the bias (wake_trip), for 32 nA in the cell at tt.
