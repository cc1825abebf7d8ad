# Beawick near-field wake-up and data receiver

Beawick is a near-field wake-up and data receiver for a sealed power-management chip in SKY130. It sleeps on leakage, wakes on a 250 mV wavelet burst from a neighbouring die, and decodes edge-coded data from 100 mV wavelets with a self-biasing precharge amplifier.

```
           +--------------+   hold   +-----------------+  wake
 rx_in --+-| rx_rectifier |--------->| rx_level_shifter|-----------+
         | +--------------+          +-----------------+           |
         |        ^ wake_clr                                        v
         |  +---------------- rx_core -----------------+     +--------------+
         +->| Cc1 stage1 -> Cc stage -> Cc stage -> buf|-det-| rx_logic     |-> rx_edge
            |  (skew PMOS, precharge, off switches)   |     | clock gate,  |-> rx_data
            |   RC filters: vdda1 (stage 1), vdda2    |<----| rx_sequencer |<- clk, rst_n
            +-----------------------------------------+ pre, off, det_rst +--------------+
```

## Status

Only the project frame is in place: the locked limits, the sign-off configuration, the bench channel (`benches/channel.sp`) and the bench transmitter (`benches/tx_model.sv`). No leaf cell, SPICE level, bench deck or sequencer is built yet, so no row of the specification has a figure. Every row, part and planned fault stands open in `signoff/pending`.

| Row | Limit | Figure | Source | Run |
|---|---|---|---|---|
| every row of `signoff/beawick.limits.toml` | as locked | none yet | none | not run |

The channel constant `kchan` (first peak at rx_in per volt of transmitter step, 0.05345) comes from an antenna-only ngspice transient with a 0.5 ns step edge. The channel-amplitude test of `make test` (deck `tests/cases/channel_amplitude.sp`) checks it against 100 mV within 2 mV. The first antenna-only run also gave a second lobe of -0.0649 V/V and a third of 0.0464 V/V.

## Tools

The project needs ngspice, xschem, Icarus Verilog, GNU make and the SKY130 kit under `$PDK_ROOT`, and the sign-off command `signoff`. Only a `signoff run` that ends in SIGNOFF PASS is signed off.

## Use

```
make packet    # main job: the packet bench at the typical corner (its bench is not built yet)
make test      # prints signoff/pending and runs the whole sign-off
```
