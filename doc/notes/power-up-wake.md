# Wake path: wake rose during the supply ramp

On a 10 us ramp at tt, wake rose at 5.4 us (vdd 0.97 V) and stayed high until 54 us. Two things caused it. Hold had no capacitor of its own, so the level shifter's input gate coupled it to its n-well on vdd, and hold reached 1.41 V against a ref of 0.15 V at the end of the ramp. Also, ref carries about 190 um2 of sink gates and the bias nodes about 130 um2 of 4 um long PMOS gates, which the nanoampere currents took 30 us or more to charge.

In the rectifier a start node, carried up with vdd by a MIM, now drives a follower that charges ref and a clear device that ties hold to ref. Start falls once ref is within about 55 mV of its level. Hold also has a 5 um square MIM to vss. The bias mirrors of both cells are now 1 um long.

Hold on ref was not enough by itself. With the level shifter's tail still off, compare floated to about 0.5 V and pulled the second stage down, and wake rose at 1.1 V of vdd. A bias detector in the level shifter now holds compare at vss until the port current is up.

power_up at tt then gives no wake during the ramp and a wake 1.92 us after the burst. At ss_cold and ff_hot the bench still fails (no wake within 8 us of the burst at either, and one wake during the ramp at ff_hot).
