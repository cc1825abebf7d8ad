# Envelope hold node coupled to its input in the first layout

The first drawn rx_envelope missed the pulse at ss_cold (envelope_pulse read 50 ns) although the schematic detected it in 0.48 ns. The hold and in tracks ran side by side below the nfet row and between the rows, and their jumpers stood next to each other, so Magic extracted 3.4 fF from hold to in. When in falls after the pulse, that coupling takes back part of the charge on the 2.5 um hold capacitor, and the hold node peaked at 0.78 V without tripping the shaping inverter.

The tracks were reordered so that hold and in sit at opposite ends of each group, and the hold jumper was moved next to the devices it serves. The coupling dropped to 1.1 fF and detection at ss_cold took 1.8 ns (envelope_pulse, ss_cold, extracted layout).
