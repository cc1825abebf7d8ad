# Well and MIM spacing in the first drawn core

The first placement of rx_envelope put the pfets 3.6 um apart centre to centre, which left 0.6 um between the wells of neighbouring guard rings, and both Magic and KLayout reported nwell.2a (1.27 um). The script now places each row from left to right with 1.5 um between the generated cells, so every well clears its neighbour whatever the device's size.

In both stages the metal3 pad under the via that takes the coupling MIM's top plate down to the gate track stood 1.0 um from the bottom plate. Magic asks for 1.34 um from a MIM to unrelated metal3 (capm.11) and KLayout for 1.2 um (capm.2b_a). The plate now ends 1.8 um below the gate track.
