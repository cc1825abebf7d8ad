# Wake path: wake rose during the supply ramp

On a 10 us ramp at tt, wake rose at 5.4 us (vdd 0.97 V) and stayed high until 54 us. Two things caused it. Hold had no capacitor of its own, so the level shifter's input gate coupled it to its n-well on vdd, and hold reached 1.41 V against a ref of 0.15 V at the end of the ramp. Also, ref carries about 190 um2 of sink gates and the bias nodes about 130 um2 of 4 um long PMOS gates, which the nanoampere currents took 30 us or more to charge.

In the rectifier a start node, carried up with vdd by a MIM, now drives a follower that charges ref and a clear device that ties hold to ref. Start falls once ref is within about 55 mV of its level. Hold also has a 5 um square MIM to vss. The bias mirrors of both cells are now 1 um long.

Hold on ref was not enough by itself. With the level shifter's tail still off, compare floated to about 0.5 V and pulled the second stage down, and wake rose at 1.1 V of vdd. A bias detector in the level shifter now holds compare at vss until the port current is up.

power_up at tt then gives no wake during the ramp and a wake 1.92 us after the burst. At ss_cold and ff_hot the bench still fails (no wake within 8 us of the burst at either, and one wake during the ramp at ff_hot).

## With the 1.8 V rx_bias

Once rx_bias settled within 10% 20 us after a 10 us ramp at every corner, power_up gave no wake during the ramp at tt, ss_cold and ff_hot (power_up, nominal). The wake after the ramp is still late at two corners: ff_hot wakes 4.07 us after the burst, while at tt and ss_cold hold sits 90 mV and 277 mV below ref at the end of the run and no wake comes within 8 us (read as 7.99 us). The start-up follower leaves ref well above its operating point when the clamp lets go, and ref's 190 um2 of sink gates take longer than the 2 us before the burst to come down. This is the third cut to miss power_up_wake (the first woke 5.48 us after the burst at tt and not at all at ss_cold, the second woke during the ramp), and it stays pending.
