# Noise taken at the wrong node

The first noise estimate was read at stage 1's output while precharged and gave 0.7 mV rms, flat out to several gigahertz. That node sees only its own 18 fF above the loop bandwidth, so its noise is large and says nothing about the input. The frozen error that matters is on the gate node, where the coupling capacitor dominates, and .noise gives about 60 uV rms there at tt (36 uV at ss_cold, 81 uV at ff_hot). The armed_quiet bench now prints that figure beside its 0.3 mV rms input noise.
