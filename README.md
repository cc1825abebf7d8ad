# Beawick near-field wake-up and data receiver

Beawick is a near-field wake-up and data receiver for a sealed power-management chip in SKY130, at transistor level. It sleeps on 92.7 nA at tt, wakes on a 250 mV burst of wavelets from a die a millimetre away, and decodes edge-coded data from 100 mV wavelets with a self-biasing precharge amplifier. Each wavelet marks one transition of the sent data, so the recovered data toggle on every detected wavelet. Its amplifier stages and envelope detector are drawn in Magic and every row simulates them from their extracted layout.

```
                 +---------+  bias_r, bias_l
                 | rx_bias |------------------+
                 +---------+                  |
            +---------------+  hold, ref  +------------------+  wake
 rx_in --+--| rx_rectifier  |------------>| rx_level_shifter |-----------+
         |  +---------------+             +------------------+           |
         |          ^ wake_clr                     ^ wake_clr             v
         |  +------------------ rx_core ------------------+      +---------------+
         +->| Cc1 stage1 -> Cc2 stage2 -> Cc3 stage3 -> buf |-det->| rx_logic      |-> rx_edge
            |  precharge, skew and off switches              |      | wake latch,   |-> rx_data
            |  RC filters: vdda1 (stage 1), vdda2 (2 and 3)  |<-----| clock gate,   |<- clk, rst_n
            +------------------------------------------------+ pre, | rx_sequencer  |
                                                    off, det_rst    +---------------+
```

The bias reference, rectifier and level shifter are always on. wake starts the 50 MHz sequencer, which precharges the three inverter stages so that each biases itself at its own trip, then lets the envelope detector report each wavelet for up to 5 us, and returns the core to sleep. The design of each part is in `doc/wake_path.md`, `doc/rx_core.md` and `doc/rx_logic.md`, the behavioural model in `doc/model.md`, the review of the plan and of each cut in `doc/design_review.rst`, and each design failure met so far in `doc/notes/`.

## Results

Every row of the specification and the project's own rows, from the sign-off run that `.ci/run` made on a clean clone of commit 9b2d984 (`signoff run signoff/beawick.toml` and the three cell configurations). The figure is the worst over the row's corners (tt, ss_cold, ff_hot unless the row names fewer) and mismatch samples, and the place is where it occurs. Rows whose bench holds the amplifier or the detector simulate rx_amp_stage1, rx_amp_stage and rx_envelope from their extracted layout (capacitance only) and everything else from the schematics; the wake-path cells, rx_bias, the filters, buffers and logic are not drawn yet. A missed row stands in `signoff/pending` with its reason and best figure.

| Row | Limit | Worst | Where | Status | Source | Bench |
|---|---|---|---|---|---|---|
| function_tt | at most 0 | 0 | tt | met | schematic, core extracted | packet |
| function | at most 0 | 0 | tt | met | schematic, core extracted | packet |
| wake_time | at most 5 | 3.72936 us | ff_hot | met | schematic, core extracted | wake |
| no_wake_100mv | at most 0 | 0 | tt sample 1 | met | schematic, core extracted | false_wake |
| decode_100mv | at most 0 | 0 | tt | met | schematic, core extracted | packet |
| first_bit | at most 200 | 191.0311 ns | ff_hot | met | schematic, core extracted | packet |
| no_false_detect | at most 0 | 0 in 59 of 60 samples | every corner | met where run; one ff_hot seed did not converge (mended since) | schematic, core extracted | armed_quiet |
| decode_ripple | at most 0 | 0 | tt ripple=0.05 ripple_phase=0 | met | schematic, core extracted | packet |
| standby_current | at most 200 | 92.7199 nA | tt | met | schematic, core extracted | standby |
| receive_current | at most 1000 | 258.641 uA | tt | met | schematic, core extracted | packet |
| model_agreement |  | not built |  | missed, pending | not built | model |
| precharge_phase_margin | at least 60 | 61.0689 deg | ss_cold | met | schematic, core extracted | precharge |
| precharge_settling | at most 80 | 58.1885 ns | ff_hot | met | schematic, core extracted | precharge |
| power_up | at most 0 | 0 | tt | met | schematic, core extracted | power_up |
| power_up_wake | at most 5 | 7.98991 us | tt | missed, pending | schematic, core extracted | power_up |
| sequencer_bench | at most 0 | 0 | tt | met | RTL, Icarus | sequencer_sim |
| sequencer_reset | at most 0 | 0 | tt | met | RTL, Icarus | sequencer_reset |
| sequencer_route |  | not built |  | missed, pending | not built | sequencer_flow |
| sequencer_setup_slow |  | not built |  | missed, pending | not built | sequencer_flow |
| sequencer_hold_slow |  | not built |  | missed, pending | not built | sequencer_flow |
| sequencer_setup_fast |  | not built |  | missed, pending | not built | sequencer_flow |
| sequencer_hold_fast |  | not built |  | missed, pending | not built | sequencer_flow |
| clock_gate (own) | at most 0 | 0 | tt | met | schematic | clock_gate |
| skew_static (own) | at least 17 | 17.8703 mV | ss_cold sample 1 | met | schematic, core extracted | skew |
| skew_transient (own) | at most 70 | 87.7539 mV | ss_cold sample 13 | missed, pending | schematic, core extracted | wavelet |
| bias_r_current (own) | at least 2.06, at most 8.24 | 3.73635 nA | ff_hot | met | schematic | bias |
| bias_l_current (own) | at least 4.1, at most 16.4 | 7.43959 nA | ff_hot | met | schematic | bias |
| bias_supply_ratio_r (own) | at most 2 | 1.15765 | ss_cold | met | schematic | bias |
| bias_supply_ratio_l (own) | at most 2 | 1.15805 | ss_cold | met | schematic | bias |
| bias_startup_10us (own) | at most 10 | 4.06264 % | ss_cold | met | schematic | bias |
| bias_startup_1ms (own) | at most 10 | 0.0737618 % | ff_hot | met | schematic | bias |
| wake_margin_100 (own) | at least 10 | 13.6914 mV | tt sample 7 | met | schematic, core extracted | false_wake |
| wake_margin_250 (own) | at least 10 | 2.22807 mV | ff_hot sample 9 | missed, pending | schematic, core extracted | wake_window |
| wake_trip_delay (own) | at most 2 | 1.16261 us | ss_cold | met | schematic | wake_trip |
| wake_fall (own) | at most 200 | 5.456 ns | tt | met | schematic, core extracted | wake |
| decode_50mv (stretch) | at most 0 | 20 bit errors | tt | missed, gates nothing | schematic, core extracted | packet |
| skew_transient_tt (own, stretch) | at most 45 mV | 59.6 mV | tt | missed, gates nothing | schematic, core extracted | wavelet |

The three drawn cells are also judged alone in their own configurations of kind analog (DRC in Magic's full rules and the kit's KLayout deck, LVS, capacitance-only extraction, one locked row each). The last `signoff run` of each configuration gave: rx_amp_stage loop_ringing 0.031 worst (ss_cold, layout of commit aad6cbe), rx_amp_stage1 loop_ringing 0.0034 worst (ss_cold, commit bf228e7, before the middle stage that loads it was rewired), rx_envelope detect_time 1.81 ns worst (ss_cold, commit d848921), against 0.1, 0.1 and 10 ns, each with zero DRC errors and an LVS match. CI runs all three again. The layout fault (a missing via on the detector's hold capacitor strap) is caught by LVS.

The sign-off run of commit 9b2d984 ended in SIGNOFF FAIL for two reasons outside the table: the planted filter-resistor fault's patch no longer applied after the filter capacitors changed, and one armed_quiet seed at ff_hot stopped on a time step too small. Both are mended in commit 7472567. The table's worst figures are otherwise those of that run.

## Wake window

H100 is hold - ref settled under a continuous 100 mV burst (false_wake), H250 is hold - ref 4.6 us into a 250 mV burst (wake_window), T is the same sample's trip above ref, found by a DC sweep after the transient, and sigma is the spread of T less the resting hold - ref over the samples. All from the sign-off run of commit 9b2d984, 20 samples at each corner.

| Corner | H100 mean / max (mV) | H250 mean / min (mV) | T mean (mV) | sigma (mV) | worst T - H100 (mV) | worst H250 - T (mV) |
|---|---|---|---|---|---|---|
| tt | 4.4 / 13.1 | 57.2 / 49.3 | 30.6 | 6.9 | 13.7 | 16.3 |
| ss_cold | 5.4 / 14.2 | 66.8 / 59.7 | 32.4 | 6.8 | 14.1 | 22.5 |
| ff_hot | 3.1 / 11.7 | 41.4 / 33.7 | 29.2 | 6.6 | 14.1 | 2.2 |

T - H100 holds its 10 mV at every corner, but neither side reaches the plan's 4 sigma (27 mV), and H250 - T misses 10 mV at ff_hot in 8 of 20 samples. `doc/notes/wake-window-attempts.md` compares the three cuts.

## Area

The receiver's area is estimated at about 0.031 mm2, counted as follows. The three drawn cells take 2,998 um2 by their layout's bounding boxes (rx_amp_stage1 1,593 um2, rx_amp_stage 453 um2 twice, rx_envelope 498 um2, from signoff's area figures). The two supply-filter capacitors take 25,364 um2 as MIM plates of 130 and 92 um square over MOS capacitors of the same footprint. The cells not drawn yet (rx_bias, rx_rectifier, rx_level_shifter) are counted as four times the gate area of their transistors plus their MIM plates, about 1,900 um2, and the filter resistors and buffers as about 100 um2. The sequencer is not synthesised yet and is left out.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V, 0 to 70 C |
| rx_in | analog in | antenna terminal, DC return through the antenna |
| clk | in | free-running 50 MHz host clock |
| rst_n | in | host reset, asynchronous, active low |
| wake | out | 1.8 V wake flag |
| rx_edge | out | one clk-cycle pulse for each received wavelet |
| rx_data | out | recovered NRZ data, cleared at the start of each frame |

## Signals at the pin

Every bench drives rx_in through the same channel (`benches/channel.sp`): a step with 0.5 ns edges behind 50 ohm, coupled through 1 pF into a 10 nH, 9 pF, 160 ohm tank. The end of the step's edge reinforces the ringing, so the second lobe is the largest. Amplitude is the largest excursion at rx_in with the receiver removed, and the channel constant `kchan` is 0.0649 V per volt of step. A 100 mV wavelet thus has lobes of about +82, -100 and +72 mV. The `channel-amplitude` test of `make test` checks the constant against an antenna-only run within 2 mV.

## Tools

The project needs ngspice, xschem, Magic, KLayout, Icarus Verilog, Tcl with tcllib's tcltest, GNU make, the SKY130 kit under `$PDK_ROOT`, and the sign-off command `signoff`. Only a `signoff run` that ends in SIGNOFF PASS is signed off. Until every row is met, the run ends in SIGNOFF OPEN, and `signoff/pending` lists what is open.

## Use

```
make packet    # main job: the packet bench at tt, printing the bits sent and received, wake and first-bit times
make test      # unit tests, then signoff/pending, then the whole sign-off of every configuration
```

`CORNER=ss_cold make packet` runs another corner. `make layout` draws the core into `build/layout/`, `make picture` renders `doc/layout.png`, and `make crossings` runs each block's shortest bench at the crossings of the supply, temperature and process ranges (outside CI, recorded in `doc/crossings.md`). `make sweeps` runs the behavioural model at tt, ss_cold and ff_hot on parameters from its own block runs at each corner (outside CI, tables in `doc/sweeps/`, described in the model sweeps document). `.ci/run` installs what is missing, builds every netlist, the layout and the sequencer from source and runs `make test`; on a clean clone of commit 9b2d984 it took 38 min 43 s on 8 cores, against a 30 minute aim; the mismatch runs of false_wake, wake_window and wavelet take most of it.

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells: rx_bias, rx_rectifier, rx_level_shifter, rx_amp_stage1, rx_amp_stage, rx_envelope |
| `layout/` | the Magic script that draws rx_amp_stage1, rx_amp_stage and rx_envelope |
| `spice/` | rx_core, rx_logic and the top level beawick_rx |
| `rtl/` | rx_sequencer in SystemVerilog |
| `benches/` | ngspice decks, the channel, the bench transmitter and the packet decoder |
| `tb/` | the sequencer's Icarus testbenches |
| `tests/` | unit tests, their inputs in `tests/cases/` and planted faults in `tests/faults/` |
| `signoff/` | sign-off configurations, locked limits and the pending list |
| `crossings/` | the configuration of the crossing corners |
| `doc/` | design descriptions, the design review, the crossings, design notes and the layout picture |
