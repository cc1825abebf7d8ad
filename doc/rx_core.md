# Receiver core (rx_core)

The core turns a wavelet at rx_in into a det pulse. Three capacitively coupled inverter stages each bias themselves: while pre is high a transmission gate shorts every inverter's input to its output, so each input settles at that inverter's own trip point whatever its mismatch. When pre falls the switches open and the chain becomes an amplifier with a gain of roughly a thousand. Left at its trip, stage 1 would sit in the metastable middle and chatter on noise, so a small skew PMOS pushes its gate a fixed amount below the trip at release. This follows the precharge amplifier of "Power-saving inter-chip contactless communication circuit using a low-voltage wake-up circuit" (section 3.3.1), with the skew set by a charge rather than by the paper's extra current.

## Stage 1 and its skew

Stage 1 is an LVT inverter (PMOS 8/0.35 um, NMOS 2.6/0.15 um) behind a 16 um square MIM coupling capacitor, which passes about 0.9 of rx_in to the gate. The NMOS is short so that its intrinsic gain is close to the PMOS's. The stage current then stays flat when the gate leaves its trip at release, and vdda1 does not step (see doc/notes/release-current-step.md).

The skew is a PMOS capacitor (1.65/1 um, in its own well) between the gate and a node that a slow inverter pulls from vdda1 to ground when pre_b rises. The node falls only after the transmission gate has opened, so the charge it takes off the gate (about 13 fC) stays there and moves the gate 18 to 27 mV below the trip (skew bench, extracted layout, ss_cold to ff_hot). Because the offset is a charge over a capacitance it does not follow the inverter's overdrive. It does follow vdda1 and the PMOS threshold, which is why it grows from ss_cold to ff_hot. A negative skew leaves stage 1's output high, stage 2's low and stage 3's high, which is the same polarity as in sleep, so the detector input rests low in both states.

## Stages 2 and 3, buffers and detector

Stages 2 and 3 are the same cell without the skew, at about 60 uA each while precharged (PMOS 2.4/0.35 um, NMOS 1.2/0.25 um) behind 5 um square coupling capacitors. That keeps stage 1's load near 20 fF. Their precharge switch is wide on the nfet side (3/0.15 um), because at ss_cold the switch has only about 0.8 V of drive at mid-rail and a narrow one lets its gate pole fall onto the output pole, where the loop rings. The pfet half is 2/0.25 um. A standard pfet at L = 0.15 um leaks nanoamperes at ff_hot with the 1.7 V that an armed stage 3 holds across it, and at 0.25 um its channel area also matches the nfet's, so the charges at release cancel (see the design note "Middle stage rang in its precharge loop"). Once released they rest at a rail and draw almost nothing. Three kit-device inverters on vdd buffer stage 3 into the envelope detector. The detector is a diode-connected LVT NMOS charging a 2.5 um square MIM hold capacitor, a reset NMOS on det_rst, a shaping inverter with a weak pull-up and an LVT pull-down (low trip, so one short pulse trips it) and an output inverter.

## Supply filters

Stage 1 runs from vdda1 and stages 2 and 3 from vdda2. Each filter is a res_high_po resistor (205 ohm and about 410 ohm) and a capacitor of 140 pF and 70 pF. Each capacitor is a MIM plate (130 um and 92 um square) over an NMOS in inversion whose gate covers about 0.8 of the plate's area (135 and 68 devices of 10 um by 10 um), so the two take about 25,400 um2 where MIM alone took 105,000 um2. The MOS part is about three quarters of the capacitance and does not follow the MIM's cap corner, so the time constants spread less than before: 22.4 ns at ff_hot (low R and C), 25.8 ns at tt and 28.7 ns at ss_cold (precharge bench, vdda1). The drop at precharge has to settle within 2 mV by the end of the 80 ns settling window, and it does at every corner because the corner with the highest current also has the shortest time constant.

## Sleep

With off high and pre low, each off NMOS pulls its stage's gate to ground, every stage output goes to its vdda rail, the skew node sits at ground, det_rst clamps the hold node and the detector input is low. Every gate in the core is at a rail and the core draws only leakage.

## Results

Schematic with estimated wire loads, from the runs listed below the table.

| Figure | tt | ss_cold | ff_hot | Target |
|---|---|---|---|---|
| precharge.phase_margin_deg, from the ringing (worst stage) | 67.4 | 63.8 | 69.0 | 60 min |
| ringing ratio of stage 1 / 2 / 3 after a 10 mV step | 0.007 / 0.030 / 0.002 | 0.003 / 0.026 / 0.057 | 0.020 / 0.011 / 0.000 | |
| precharge.open_loop_phase_margin_deg (worst stage) | 81.6 | 81.6 | 87.4 | |
| precharge.settle_ns | 53.5 | 38.4 | 57.7 | 80 max |
| stage-1 current while precharged, ideal supply (uA) | 220 | 81 | 405 | 150 to 250 at tt |
| stage-1 gm (mS) | 1.90 | 1.31 | 2.16 | 1 min at ss_cold |
| stage-1 gain A1 | 11.2 | 15.2 | 8.1 | |
| stage-1 C_out (fF) | 20.2 | 19.6 | 18.8 | |
| tau1 (ns) | 0.120 | 0.227 | 0.070 | 0.4 max |
| static skew (mV) | 22.6 | 18.6 | 28.3 | 17 to 36 |
| vdda1 step across release (mV) | -0.2 | -0.2 | 0.1 | 1 max |
| filter tau vdda1 / vdda2 (ns) | 25.9 / 25.3 | 28.8 / 28.5 | 22.5 / 22.0 | 20 min |
| filter drop vdda1 / vdda2 (mV) | 41 / 46 | 17 / 21 | 66 / 71 | |
| smallest wavelet that fires det within 10 ns, rising / falling (mV) | 44.0 / 31.3 | 48.4 / 34.3 | 46.9 / 33.2 | 45 at tt, 70 |
| det delay after a 100 mV wavelet, rising / falling (ns) | 0.8 / 1.5 | 1.2 / 1.9 | 0.6 / 1.3 | 10 max |
| armed_quiet.false_detections (20 samples) | 0 | 0 | 0 | 0 |
| least distance of stage 1's gate from its trip while armed (mV) | 21.2 to 22.1 | 17.0 to 18.1 | 26.8 to 27.6 | |
| core current in sleep (nA) | 0.85 to 1.42 | 0.03 | 110 to 153 | 25 at tt |
| core current from vdd in the last 70 ns of precharge (uA) | 290 to 296 | 101 to 153 | 568 to 817 | |
| core current armed, listening (uA) | 229 to 243 | 75 to 86 | 444 to 459 | 400 at tt |

Ranges are over the 20 mismatch samples of armed_quiet (2 samples for the tt precharge current). The armed_quiet rows were taken before the middle stages got their wider switch and have not been run again. The wider switch raised the smallest wavelet at ss_cold from 44.3 to 48.4 mV (wavelet, nominal sample). The precharge current is what the core takes from vdd while the filter capacitors still supply part of the load, so the stages themselves draw somewhat more. The smallest-wavelet search is a bisection of eight steps (0.37 mV), so its figures move by one step when the time step is halved. Halving every bench's time step at tt moved settle_ns by 0.03 ns, the skew by 0.01 mV and the detection delay by 0.01 ns. Halving the step of the ringing run in precharge at tt moved no ratio by more than 3e-6.

Two crossings were run once with `--at vdd=...`. At ff_hot and 1.62 V nothing comes near a limit (margin 73.9 degrees, settling 41 ns, skew 21.4 mV, smallest wavelet 42.1 mV). At ss_cold and 1.98 V the margin is 66.0 degrees, settling takes 65 ns because the high R and C give a 30 ns filter with a 45 mV drop, and the vdda1 step across release is 1.05 mV, just over its 1 mV target. The skew there is 23.3 mV and the smallest wavelet 44.3 mV. These crossing figures were taken before the detector change, which does not touch the precharge bench.

Runs (from the project root):

```
signoff sim -j 1 signoff/beawick.toml precharge wavelet --corner tt
signoff sim -j 1 signoff/beawick.toml armed_quiet --corner tt
```

and the same with `--corner ss_cold` and `--corner ff_hot`.

## Layout

The three leaf cells are drawn by `layout/core.tcl` in Magic with the kit's transistor and MIM generators and straight wires, and `make layout` writes `build/layout/CELL.gds`. Every cell has an nfet row under a pfet row. Each transistor is one finger in its own guard ring (a substrate tap around an nfet, a well tap around a pfet), so every cell carries its own substrate and well ties. The gate contacts face the channel between the rows, where metal2 tracks carry the gate nets. Source and drain stripes leave the rows outwards, either to metal2 tracks or to the metal1 rails (vss at the bottom, vdd or vdda at the top). Metal3 jumpers join the tracks of one net, and a metal4 strap brings a MIM's top plate to its track. Ports are labelled on metal with the schematic's names.

![Drawn core cells](layout.png)

| Cell | nfet row, left to right | pfet row, left to right | Capacitor | Area (um2) | Wiring (fF) |
|---|---|---|---|---|---|
| rx_envelope | dummy, M1 rectifier, M2 reset, M4 shaping, M6 output, dummy | dummy, M3 pull-up, M5 output, dummy | 2.5 um hold MIM on the left | 431.6 | 25.7 |
| rx_amp_stage | dummy, M5 off, M3 switch, M2 inverter, dummy | dummy (above M5), M4 switch, M1 inverter, dummy | 5 um coupling MIM on the left | 377.7 | 22.6 |
| rx_amp_stage1 | dummy, M5 off, M3 switch, M2 inverter, M7 skew driver, dummy | dummy (above M5), M4 switch, M1 inverter, M8 skew capacitor, M6 skew driver, dummy | 16 um coupling MIM on the left, reaching below the rows | 1448.8 | 69.4 |

Area and wiring capacitance are the figures CELL.area_um2 and CELL.wiring_fF of the runs below.

The matching follows what the precharge cannot cancel:

- The transmission gate's nfet M3 and pfet M4 are placed at the same x, one in each row and mirrored about the channel, with the gate net on the left stripe and out on the right stripe of both. Their wiring is therefore alike, so their charge injection at release cancels as in the schematic. They sit one above the other rather than in one row, which keeps each row to one well type.
- In stage 1 the skew capacitor M8 stands next to the inverter's pfet M1 with the same orientation (gate contact at the bottom), so its gate contact sits on the gate track right beside M1's. Its guard ring is its own well tap and is tied to skew, as the schematic's body connection asks.
- Each coupling MIM has its top plate (metal4) on the gate track and its bottom plate (metal3) on in, where a metal3 tab carries the in pin. The hold MIM of the detector has its top plate on hold and its bottom plate strapped to vss.
- A dummy transistor ends each row on both sides. Its gate, source, drain and ring are all on that row's rail, and LVS drops it as a shorted device.

Both stages are placed in columns whose devices share their centre: the switch M3/M4, then the inverter M2/M1, with the out stripes of the two facing each other. One metal3 jumper between the two columns joins them, reaching the nfets on a short track below their row and the pfets at the channel end of their stripes. Gate stays on the middle track, crosses out only at that jumper, and reaches the drains of M5, M3 and M4 on short metal3 jumpers from their own stripes. Stripes on signal nets carry a single via (at the centre or at the end nearest their track) instead of the generator's full row of vias, and the guard ring's metal stands beside the inverter's source or the switch's gate-side stripe. The inverters keep full vias on their source stripes. In stage 1 Magic extracts 0.89 fF from gate to out, 0.61 fF from gate to skew and 3.2 fF from out to the supplies. The first layout ran gate between out and skew on every track and had 6.2 fF and 5.0 fF there (see the design note "Stage 1 gate coupled to out and skew in the first layout", which also follows the middle stage's wiring).

The hold node of the detector is kept short and away from in, because every femtofarad on it divides the charge of one pulse (see the design note "Envelope hold node coupled to its input in the first layout").

Each cell has a configuration of kind analog with its one locked row, judged on the extracted layout at tt, ss_cold and ff_hot:

| Row | Cell | tt | ss_cold | ff_hot | Limit | Run |
|---|---|---|---|---|---|---|
| loop_ringing | rx_amp_stage1 | 0.0001 | 0.0035 | 0.0000 | 0.1 max | `signoff run signoff/rx_amp_stage1.toml` |
| loop_ringing | rx_amp_stage | 0.030 | 0.031 | 0.009 | 0.1 max | `signoff run signoff/rx_amp_stage.toml` |
| detect_time (ns) | rx_envelope | 0.31 | 0.83 | 0.18 | 10 max | `signoff run signoff/rx_envelope.toml` |

With its wide switch the middle stage settles like a single pole at every corner, so its first swing is small (1.1 mV at tt, 9.2 mV at ss_cold, 0.7 mV at ff_hot) and there is hardly a second one. stage_loop drives the middle stage from a real shorted stage 1 with the step in series, because a shorted stage is not a resistor. Its output impedance is 520 ohm at DC at tt but 2 to 3 kohm between 100 MHz and 1 GHz, and near 10 kohm at ss_cold, where the loop rings. With the 1 kohm source that the bench used before, the same sizes give 0.12 at ss_cold on the schematic. The precharge bench on the extracted stages (run through a copy of the models configuration with layout keys for both stage cells) gives a phase margin of 67.6, 61.7 and 68.7 degrees at tt, ss_cold and ff_hot, and the worst stage is stage 3 at ss_cold with a ratio of 0.073. Settling there is 53.7, 38.4 and 58.2 ns. Halving the time step of stage_loop at tt moved no ringing figure, and halving that of envelope_pulse at ss_cold moved detect_ns by 0.005 ns.

On the extracted core, with all three cells simulated from their layout in the column drawing, stage 1 gives these figures (signoff sim of wavelet, skew and precharge at commit 3d6965d, nominal unless a sample count is given):

| Figure | tt | ss_cold | ff_hot | Target | Run |
|---|---|---|---|---|---|
| static skew (mV) | 22.0 | 18.1 | 27.3 | 17 to 36 | skew |
| smallest wavelet that fires det within 10 ns, rising / falling (mV) | 52.1 / 36.9 | 67.7 / 48.0 | 52.5 / 37.3 | 70 max | wavelet |
| the same, worst of 20 samples, rising (mV) | | 69.9 | | 70 max | wavelet |
| det delay after a 100 mV wavelet, rising / falling (ns) | 1.0 / 1.7 | 2.1 / 2.4 | 0.8 / 1.4 | 10 max | wavelet |
| phase margin from the stages' ringing (deg) | 67.1 | 62.1 | 68.6 | 60 min | precharge |

The packet bench at ss_cold on this core decodes the 100 mV frame with no bit errors and its first bit at 191 ns, with no ripple and with the ripple at both phases. The 50 mV stretch frame still loses 20 bits, as before. The rising wavelet at ss_cold meets its 70 mV budget over 20 samples by a single step of the bench's bisection, and the design note on stage 1's gate coupling says where the wiring took it and how each drawing fared.

## Benches

| Bench | What it does |
|---|---|
| precharge | ringing of each shorted stage after a 10 mV step in series at its input, with its real neighbours, and the phase margin of a two-pole loop with that ringing; Tian loop gain of the open copies as a schematic cross-check; stage 1's loaded output pole with the switches open; then settling from off through kit-cell drivers |
| armed_quiet | rx_core behind the antenna, asleep, precharge, 2 us armed with 0.3 mV rms seeded input noise; counts det rising edges |
| wavelet | one rising and one falling wavelet 10 ns after listening starts, then a bisection for the smallest wavelet of each polarity that fires det |
| stage_loop | shorted stages from an ideal supply, a 10 mV step at in through 160 ohm (stage 1) or in series behind a shorted stage 1 (middle stage), each loaded by the next stage behind its coupling capacitor as in rx_core; prints the ringing ratio of the stage that the configuration names in `stage_loop_dut` |
| envelope_pulse | rx_envelope behind the last two buffers of rx_core, a 0.5 ns pulse 20 ns after det_rst falls and det_rst again 20 ns later; prints detect_ns, or 50 when det misses the pulse, falls early or does not clear |

The whole precharge loop lies inside each stage cell, so phase_margin_deg comes from the ringing of the cells themselves and follows the extracted netlists once the layout is simulated. The ratio r of each swing to the one before gives the damping as zeta = -ln r / sqrt(pi^2 + ln^2 r), and the phase margin is atan(2 zeta / sqrt(sqrt(1 + 4 zeta^4) - 2 zeta^2)). A ratio of 0.095 reads as about 60 degrees, and a ratio below 1e-6 is read as 1e-6 (76 degrees). The loop-gain chains use open copies of the two stage cells, written into the precharge deck with the gate node split. The deck prints the current error between each copy and its cell (0.005% at tt), so a size changed in a schematic but not in the copy shows up there.
