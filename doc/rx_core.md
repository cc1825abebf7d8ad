# Receiver core (rx_core)

The core turns a wavelet at rx_in into a det pulse. Three capacitively coupled inverter stages each bias themselves: while pre is high a transmission gate shorts every inverter's input to its output, so each input settles at that inverter's own trip point whatever its mismatch. When pre falls the switches open and the chain becomes an amplifier with a gain of roughly a thousand. Left at its trip, stage 1 would sit in the metastable middle and chatter on noise, so a small skew PMOS pushes its gate a fixed amount below the trip at release. This follows the precharge amplifier of "Power-saving inter-chip contactless communication circuit using a low-voltage wake-up circuit" (section 3.3.1), with the skew set by a charge rather than by the paper's extra current.

## Stage 1 and its skew

Stage 1 is an LVT inverter (PMOS 8/0.35 um, NMOS 2.6/0.15 um) behind a 16 um square MIM coupling capacitor, which passes about 0.9 of rx_in to the gate. The NMOS is short so that its intrinsic gain is close to the PMOS's. The stage current then stays flat when the gate leaves its trip at release, and vdda1 does not step (see doc/notes/release-current-step.md).

The skew is a PMOS capacitor (1.6/1 um, in its own well) between the gate and a node that a slow inverter pulls from vdda1 to ground when pre_b rises. The node falls only after the transmission gate has opened, so the charge it takes off the gate (about 13 fC) stays there and moves the gate 18 to 28 mV below the trip. Because the offset is a charge over a capacitance it does not follow the inverter's overdrive. It does follow vdda1 and the PMOS threshold, which is why it grows from ss_cold to ff_hot. A negative skew leaves stage 1's output high, stage 2's low and stage 3's high, which is the same polarity as in sleep, so the detector input rests low in both states.

## Stages 2 and 3, buffers and detector

Stages 2 and 3 are the same cell without the skew, at about 60 uA each while precharged (PMOS 2.4/0.35 um, NMOS 1.2/0.25 um) behind 5 um square coupling capacitors. That keeps stage 1's load near 18 fF. Once released they rest at a rail and draw almost nothing. Three kit-device inverters on vdd buffer stage 3 into the envelope detector. The detector is a diode-connected LVT NMOS charging a 2.5 um square MIM hold capacitor, a reset NMOS on det_rst, a shaping inverter with a weak pull-up and an LVT pull-down (low trip, so one short pulse trips it) and an output inverter.

## Supply filters

Stage 1 runs from vdda1 and stages 2 and 3 from vdda2. Each filter is a res_high_po resistor (205 ohm and about 410 ohm) and a capacitor of 140 pF and 70 pF. Each capacitor is a MIM plate (130 um and 92 um square) over an NMOS in inversion whose gate covers about 0.8 of the plate's area (135 and 68 devices of 10 um by 10 um), so the two take about 25,400 um2 where MIM alone took 105,000 um2. The MOS part is about three quarters of the capacitance and does not follow the MIM's cap corner, so the time constants spread less than before: 22.4 ns at ff_hot (low R and C), 25.8 ns at tt and 28.7 ns at ss_cold (precharge bench, vdda1). The drop at precharge has to settle within 2 mV by the end of the 80 ns settling window, and it does at every corner because the corner with the highest current also has the shortest time constant.

## Sleep

With off high and pre low, each off NMOS pulls its stage's gate to ground, every stage output goes to its vdda rail, the skew node sits at ground, det_rst clamps the hold node and the detector input is low. Every gate in the core is at a rail and the core draws only leakage.

## Results

Schematic with estimated wire loads, from the runs listed below the table.

| Figure | tt | ss_cold | ff_hot | Target |
|---|---|---|---|---|
| precharge.phase_margin_deg (worst stage) | 70.4 | 74.0 | 82.1 | 60 min |
| precharge.settle_ns | 53.8 | 47.2 | 57.7 | 80 max |
| stage-1 current while precharged, ideal supply (uA) | 220 | 81 | 405 | 150 to 250 at tt |
| stage-1 gm (mS) | 1.90 | 1.31 | 2.16 | 1 min at ss_cold |
| stage-1 gain A1 | 11.2 | 15.2 | 8.1 | |
| stage-1 C_out (fF) | 18.6 | 18.7 | 18.8 | |
| tau1 (ns) | 0.110 | 0.217 | 0.070 | 0.4 max |
| static skew (mV) | 22.6 | 18.6 | 28.2 | 17 to 36 |
| vdda1 step across release (mV) | -0.2 | -0.2 | 0.1 | 1 max |
| filter tau vdda1 / vdda2 (ns) | 25.8 / 25.8 | 28.7 / 30.4 | 22.4 / 22.2 | 20 min |
| filter drop vdda1 / vdda2 (mV) | 41 / 46 | 17 / 21 | 66 / 71 | |
| smallest wavelet that fires det within 10 ns, rising / falling (mV) | 43.6 / 31.0 | 44.3 / 31.7 | 47.7 / 35.1 | 45 at tt, 70 |
| det delay after a 100 mV wavelet, rising / falling (ns) | 0.7 / 1.4 | 1.1 / 1.8 | 0.6 / 1.3 | 10 max |
| armed_quiet.false_detections (20 samples) | 0 | 0 | 0 | 0 |
| least distance of stage 1's gate from its trip while armed (mV) | 21.2 to 22.1 | 17.0 to 18.1 | 26.8 to 27.6 | |
| core current in sleep (nA) | 0.85 to 1.42 | 0.03 | 110 to 153 | 25 at tt |
| core current from vdd in the last 70 ns of precharge (uA) | 290 to 296 | 101 to 153 | 568 to 817 | |
| core current armed, listening (uA) | 229 to 243 | 75 to 86 | 444 to 459 | 400 at tt |

Ranges are over the 20 mismatch samples of armed_quiet (2 samples for the tt precharge current). The precharge current is what the core takes from vdd while the filter capacitors still supply part of the load, so the stages themselves draw somewhat more. The smallest-wavelet search is a bisection of eight steps (0.37 mV), so its figures move by one step when the time step is halved. Halving every bench's time step at tt moved settle_ns by 0.03 ns, the skew by 0.01 mV and the detection delay by 0.01 ns.

Two crossings were run once with `--at vdd=...`. At ff_hot and 1.62 V nothing comes near a limit (margin 73.9 degrees, settling 41 ns, skew 21.4 mV, smallest wavelet 42.1 mV). At ss_cold and 1.98 V the margin is 66.0 degrees, settling takes 65 ns because the high R and C give a 30 ns filter with a 45 mV drop, and the vdda1 step across release is 1.05 mV, just over its 1 mV target. The skew there is 23.3 mV and the smallest wavelet 44.3 mV. These crossing figures were taken before the detector change, which does not touch the precharge bench.

Runs (from the project root):

```
signoff sim -j 1 signoff/beawick.toml precharge wavelet --corner tt
signoff sim -j 1 signoff/beawick.toml armed_quiet --corner tt
```

and the same with `--corner ss_cold` and `--corner ff_hot`.

## Benches

| Bench | What it does |
|---|---|
| precharge | Tian loop gain of each shorted stage in the chain with its real neighbours, stage 1's loaded output pole with the switches open, then settling from off through kit-cell drivers |
| armed_quiet | rx_core behind the antenna, asleep, precharge, 2 us armed with 0.3 mV rms seeded input noise; counts det rising edges |
| wavelet | one rising and one falling wavelet 10 ns after listening starts, then a bisection for the smallest wavelet of each polarity that fires det |

The loop-gain chains use open copies of the two stage cells, written into the precharge deck with the gate node split. The deck prints the current error between each copy and its cell (0.005% at tt), so a size changed in a schematic but not in the copy shows up there.
