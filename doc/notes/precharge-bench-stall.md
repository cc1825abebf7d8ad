# Precharge bench stalled at ff_hot

The precharge bench keeps its small-signal chains (Tian probes, a 1 GH bias inductor and a 1 F drive capacitor) in the same netlist as the settling transient. At ff_hot the transient made no progress in several minutes while tt finished in seconds. The bench now sets the supplies and controls of those chains to 0 V before the transient, and every corner runs in under 10 s.

The armed_quiet bench met the same thing in one ss_cold sample out of 20 ("timestep too small" at the start of precharge) while its .noise copy of stages 1 and 2 stayed powered through the transient. That copy is now unpowered before the transient as well, and the failing sample then ran through.

The ringing transient of the shorted stages, added later, ran with those chains still powered, because they share the ringing chains' supply. At ss_cold it took about 150 s against 35 s at tt: 205,000 Newton iterations for 23,000 time steps (ngspice `rusage all`, precharge, ss_cold, nominal). The bias inductor and drive capacitor of the released stage-1 copy were the cause. The bench now sets them to 1 nH and 1 pF once its AC runs are done, and the ringing transient at ss_cold takes 43,000 iterations and 34 s, with the phase margin unchanged to 1e-4 degree (61.0688 against 61.0689). Holding the settling chain's controls still during the ringing, or unpowering the loop-gain chains' own supplies, changed nothing.
