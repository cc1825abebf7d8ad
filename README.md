# Beawick near-field wake-up and data receiver

Beawick is a near-field wake-up and data receiver for a sealed power-management chip in SKY130, at transistor level. It sleeps on about 22 nA (standby bench at tt), wakes on a 250 mV burst of wavelets from a die a millimetre away, and decodes edge-coded data from 100 mV wavelets with a self-biasing precharge amplifier. Each wavelet marks one transition of the sent data, so the recovered data toggle on every detected wavelet.

```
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

The rectifier and level shifter are always on. wake starts the 50 MHz sequencer, which precharges the three inverter stages so that each biases itself at its own trip, then lets the envelope detector report each wavelet for up to 5 us, and returns the core to sleep. The design of each part is in `doc/wake_path.md`, `doc/rx_core.md` and `doc/rx_logic.md`.

## Results

Every row of the specification, and the project's own rows, from `signoff run signoff/beawick.toml` on the schematic with estimated wire loads (no layout is drawn yet). The figure is the worst over the row's corners and mismatch samples, and the corner is where it occurs. A row that is missed stands in `signoff/pending` with its reason.

| Row | Limit | Figure | Corner | Source | Run |
|---|---|---|---|---|---|
| function_tt | 0 frame errors | 0 | tt | schematic | packet |
| function | 0 frame errors | 1 (missed) | ss_cold | schematic | packet |
| wake_time | 5 us max | no wake, read as 5.1 us (missed); 1.53 at tt | ss_cold | schematic | wake |
| no_wake_100mv | 0 wakes | a wake in 13 of 60 samples (missed) | all three | schematic | false_wake, 20 samples a corner |
| decode_100mv | 0 bit errors | 32 (missed, no wake); 0 at tt | ss_cold | schematic | packet |
| first_bit | 200 ns max | 12000 ns (missed, no wake); 191 at tt | ss_cold | schematic | packet |
| no_false_detect | 0 detections | 0 | every sample | schematic | armed_quiet, 20 samples a corner |
| decode_ripple | 0 bit errors | 32 (missed, no wake); 0 at tt | ss_cold | schematic | packet, two ripple phases |
| standby_current | 200 nA max | 21.7 nA | tt | schematic | standby |
| receive_current | 1000 uA max | 242 uA, sequencer left out | tt | schematic | packet |
| model_agreement | 20 % max | not built | | | |
| decode_50mv (stretch) | 0 bit errors | 0 | tt | schematic | packet |
| precharge_phase_margin | 60 deg min | 70.4 deg | tt | schematic | precharge |
| precharge_settling | 80 ns max | 53.9 ns | tt | schematic | precharge |
| power_up | 0 wakes | 0 | all three | schematic | power_up |
| power_up_wake | 5 us max | no wake in 8 us (missed); 5.48 at tt | ss_cold | schematic | power_up |
| sequencer_bench | 0 failures | 0 | RTL | Icarus | sequencer_sim |
| sequencer_reset | 0 unknown outputs | 0 | RTL | Icarus | sequencer_reset |
| sequencer_route, setup and hold slack | 0 violations, 0 ns min | not built | | | |
| clock_gate (own) | 0 failures | 0 | all three | schematic | clock_gate |
| skew_static (own) | 17 mV min | 18.4 mV | ss_cold, sample 13 | schematic | precharge, 20 samples a corner |
| skew_transient (own) | 70 mV max | 48.0 mV | ff_hot, sample 4 | schematic | wavelet, 20 samples a corner |
| skew_transient_tt (own, stretch) | 45 mV max | 43.6 mV | tt | schematic | wavelet |

The main open problem is the wake path. Its bias stacks follow the corner steeply, so nothing wakes at ss_cold, and mismatch of its small rectifier diodes spreads the rest level of the hold node by about 22 mV sigma (false_wake samples in the sign-off run), close to the 26.5 mV trip (wake_trip bench at tt, run with `signoff sim`, since no row uses it).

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

The project needs ngspice, xschem, Icarus Verilog, Tcl with tcllib's tcltest, GNU make, the SKY130 kit under `$PDK_ROOT`, and the sign-off command `signoff`. Only a `signoff run` that ends in SIGNOFF PASS is signed off. Until every row is met on the drawn layout, the run ends in SIGNOFF OPEN, and `signoff/pending` lists what is open.

## Use

```
make packet    # main job: the packet bench at tt, printing the bits sent and received, wake and first-bit times
make test      # unit tests, then signoff/pending, then the whole sign-off
```

`CORNER=ss_cold make packet` runs another corner. `.ci/run` installs what is missing, builds every netlist and the sequencer from source and runs `make test`; on a clean clone it took 10 min 20 s on 8 cores.

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells: rx_rectifier, rx_level_shifter, rx_amp_stage1, rx_amp_stage, rx_envelope |
| `spice/` | rx_core, rx_logic and the top level beawick_rx |
| `rtl/` | rx_sequencer in SystemVerilog |
| `benches/` | ngspice decks, the channel, the bench transmitter and the packet decoder |
| `tb/` | the sequencer's Icarus testbenches |
| `tests/` | unit tests, their inputs in `tests/cases/` and planted faults in `tests/faults/` |
| `signoff/` | sign-off configuration, locked limits and the pending list |
| `doc/` | design descriptions, the design review and design notes |
