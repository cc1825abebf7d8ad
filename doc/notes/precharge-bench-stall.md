# Precharge bench stalled at ff_hot

The precharge bench keeps its small-signal chains (Tian probes, a 1 GH bias inductor and a 1 F drive capacitor) in the same netlist as the settling transient. At ff_hot the transient made no progress in several minutes while tt finished in seconds. The bench now sets the supplies and controls of those chains to 0 V before the transient, and every corner runs in under 10 s.

The armed_quiet bench met the same thing in one ss_cold sample out of 20 ("timestep too small" at the start of precharge) while its .noise copy of stages 1 and 2 stayed powered through the transient. That copy is now unpowered before the transient as well, and the failing sample then ran through.
