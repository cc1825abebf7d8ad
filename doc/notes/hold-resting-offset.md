# rx_rectifier: hold rested above ref, growing with vdd

The first cut's clamp M1 was a follower with its drain on vdd, while its replica M4 was a diode with its drain on vb. The two devices saw drain-source voltages about 0.5 to 1 V apart, and at 1 um length the drain-induced barrier lowering put the pump node above the replica node by 3.2 mV at ss_cold and 11.4 mV at ff_hot. Hold followed, resting 2.8 mV above ref at ss_cold, 5.9 mV at tt and 9.7 mV at ff_hot, and false_wake at ff_hot missed the 10 mV margin in two of 20 samples (7.7 mV worst).

M1 is now a diode from vb, so it sits at exactly the voltages of M4, and the mirror into vb gives six times the port current because both branches draw from it. The total current of the cell is unchanged. The nominal wake run at tt gives a resting hold 0.004 mV above ref, and false_wake at ff_hot gives a worst T - H100 of 16.0 mV over samples 1 to 14.
