# Sequencer flow

The receive sequencer (`rtl/rx_sequencer.sv`) is taken from RTL to a routed block on sky130hd by the stock OpenROAD-flow-scripts installed at `$FLOW_HOME`. We keep only a design configuration (`flow/config.mk`) and an SDC (`flow/sequencer.sdc`) of our own, and `flow/sequencer.tcl` drives the flow's Makefile with every output under `build/flow/`. Yosys reads the SystemVerilog with its built-in `read_slang` (the flow's `SYNTH_HDL_FRONTEND = slang`), so no plugin is loaded.

After the flow, the script runs KLayout's DRC on the GDS, times the routed database in one OpenROAD session per corner (`flow/timing.tcl`) and prints the figures that the `sequencer_flow` bench hands to the sign-off rows. `make sequencer-flow` runs the same script outside sign-off.

## Floorplan

The block is small, with 27 flops among 127 routed logic cells, so we give it a fixed square die rather than a utilisation target. That keeps the pin ring and the power straps in the same place from run to run.

| Item | Value |
|---|---|
| Die | 64 x 64 um |
| Core | 5.52 to 58.42 um in x, 5.44 to 57.12 um in y (19 rows of unithd) |
| Placement density | 0.6 |
| Power grid | the platform's own (met1 rails, met4 and met5 straps about 27 um apart) |
| Pins | placed by the flow on met2 and met3 |
| Routing | met1 to met5, clock on met3 and above |

The core is wide enough for two met4 and two met5 straps. At 55% utilisation the detailed router starts with 43 violations and clears them by its fourth pass.

## Constraints

The sequencer runs on the gated 50 MHz clock of the receive logic, so the SDC times one clock on `clk` with a 20 ns period. Its three inputs are asynchronous to that clock, and its outputs go to kit buffers in the receive logic and from there to the analog core.

| Constraint | Value | Reason |
|---|---|---|
| clk period | 20 ns | the host clock |
| Clock uncertainty | 0.2 ns setup, 0.05 ns hold | margin for jitter of the host clock |
| Driver of clk | sky130_fd_sc_hd__and2_1 | the clock gate in the receive logic |
| Driver of the inputs | sky130_fd_sc_hd__buf_1 | the input buffers of the receive logic |
| Load on the outputs | 10 fF | a buf_2 input and its wire |
| rst_n, wake_latch, det to the registers | 2 ns at most, no hold check | asynchronous inputs |
| Output delay | 4 ns max, 0 min | leaves 16 ns of the cycle for the buffers and the core |
| Derate | 5% early and late, on cells and nets | on-chip variation |

The inputs are bounded with `set_max_delay -ignore_clock_latency` and have no hold check, because none of them has a fixed phase to the clock. `det` and the wake latch are each sampled by a flop of their own (`det_q`, `sync_first`), and `rst_n` clears the registers asynchronously. A hold check on `det` would let the flow pad it with delay cells, and that only moves the point where `det_q` samples the detector. The bound of 2 ns keeps the pin-to-flop delay small against the 10 ns of free time in each 50 ns slot. The one path from an input to an output (`rst_n` to `latch_clear`) is timed like any other output.

`det_cleared` is clocked on the falling edge, so the path from `det_q` to it gets half a period, and its path to `det_rst` starts at mid-cycle. Both are timed as they are, with no exception.

## Corners

The flow repairs both corners at once (`CORNERS = slow fast`) with a hold margin of 0.1 ns and a setup margin of 0.1 ns. Synthesis maps with the typical Liberty of the platform.

The figures come from separate OpenROAD sessions, each with one Liberty of the PDK loaded, the project's SDC read afresh with its 5% derate, propagated clocks, and parasitics extracted by OpenRCX with the PDK's own rules.

| Corner | Liberty | Extraction rules |
|---|---|---|
| slow | sky130_fd_sc_hd__ss_100C_1v60 | rules.openrcx.sky130A.max.calibre |
| fast | sky130_fd_sc_hd__ff_n40C_1v95 | rules.openrcx.sky130A.min.calibre |
| typical (power only) | sky130_fd_sc_hd__tt_025C_1v80 | rules.openrcx.sky130A.nom.calibre |

Each session first runs `check_setup`, and any unconstrained endpoint, missing clock or loop stops the bench. A slack that comes back infinite, as it does when no path is timed, also stops it.

## Results

These figures come from `signoff sim signoff/beawick.toml sequencer_flow --corner tt --samples 0 -j 1 --out build/sequencer_flow` at commit bf25b14. The flow itself took 86 s on one core, and the whole bench about a minute and a half.

| Figure | Value |
|---|---|
| route_violations | 0 (router DRC 0, antenna 0, KLayout DRC on the GDS 0) |
| setup_slack_slow_ns | 1.078 |
| hold_slack_slow_ns | 0.719 |
| setup_slack_fast_ns | 1.717 |
| hold_slack_fast_ns | 0.189 |
| sequencer_cells | 127 |
| sequencer_area_um2 | 1515.2 |
| utilization_pct | 55.4 |
| sequencer_power_uw | 158.4 |
| sequencer_current_ua | 88.0 |

The worst setup slack at both corners is the 2 ns bound from `det` to `det_q`. The worst register path for setup is far from binding (the falling-edge `det_cleared` to `det_rst` at 3.5 ns of slack at the slow corner). The worst hold path is `sync_first` to `sync_second`, a flop-to-flop wire with 0.19 ns left at the fast corner.

## Share of the receive current

The power is OpenSTA's estimate at the typical corner and 1.8 V, not a simulation. The clock runs at 50 MHz throughout, `rst_n` and the wake latch are held still, and `det` pulses once every other 50 ns slot. OpenSTA propagates activity through the logic from there. About 47% of the figure is in the flops and 19% in the clock tree, and most of both follows the clock rather than the data.

At 158.4 uW the sequencer draws about 88 uA from the 1.8 V supply while the clock gate is open. The transistor-level receive current is 258.6 uA at tt without the sequencer, so with this estimate added the receive current is about 347 uA, against the specification's limit of 1 mA. Note that the estimate is above the 50 uA that the architecture's current budget gives the sequencer. The standby current is not affected, because the gated clock is stopped in SLEEP and the block then draws only leakage (under 1 nA in the typical Liberty).

## Not run

The flow's `make lvs` fails as installed, so the routed block has no LVS here. The routed netlist is neither simulated at gate level nor brought into the transistor-level benches as kit cells, so the co-simulated RTL is still what the receiver benches see, and the receive current in the datasheet adds the estimate above rather than a simulated figure.
