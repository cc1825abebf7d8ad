# Middle stage rang in its precharge loop

With the transmission gate at 0.42/0.15 um in both halves, the drawn middle stage rang with a ratio of 0.108 at tt in stage_loop (0.120 on the schematic), over the 0.1 limit. At ss_cold both halves have only about 0.8 V of drive at mid-rail, less body effect, so the switch resistance is high. The gate pole then falls towards the output pole and the loop settles in a slow, ringing way. The slow loop also makes the shorted stage's output inductive, and that inductance rings with the next stage's 5 um coupling capacitor. Widening both halves to 0.63 or 1.0 um helped at tt and ff_hot but made ss_cold worse, because it moved the gate pole onto the output pole there.

We now use a 3/0.15 um nfet, which keeps the gate pole well above the loop's crossover at ss_cold as well, so the stage settles like a single pole. The pfet half is 2/0.25 um. At L = 0.15 um a standard pfet leaks about 16 nA per micron of width at ff_hot with 1.7 V across it (a single-device operating point), which is what the armed stage 3 puts across its switch. The old 0.42 um half thus took about 7 nA, enough to move a gate node of about 70 fF by 0.1 V per microsecond. At 0.25 um it leaks about 2.5 pA per micron, and its channel area matches the nfet's, so the two charges at release still cancel. The new switch adds about 1.5 fF to stage 1's load (stage1_cout_ff 20.2 fF at tt in precharge, from 18.6).

The stage_loop bench drove the middle stage through 1 kohm. An AC run of a shorted stage 1 loaded as in rx_core gives 520 ohm at DC but 2 to 3 kohm at tt and near 10 kohm at ss_cold between 100 MHz and 1 GHz, where the loop rings. The bench now drives the middle stage from a real shorted stage 1 with the step in series. With the old 1 kohm source the new sizes give about 0.001 at tt and ff_hot but 0.12 at ss_cold on the schematic, so the row is met only with the source that rx_core really has.

An LVT nfet half of 1/0.15 um with a 1/0.25 um pfet half was tried as well. It met stage_loop on the extracted layout (0.029, 0.016 and 0.013), but stages 2 and 3 kept ringing with a ratio near 1 in the precharge chains at ff_hot, so we stayed with the standard device.
