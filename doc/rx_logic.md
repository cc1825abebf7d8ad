# Receive logic (rx_logic)

rx_logic holds the receive sequencer (`rtl/rx_sequencer.sv`) and the kit cells around it. The sequencer is co-simulated in ngspice through d_cosim and Icarus, and it reaches the pins and the core only through sky130_fd_sc_hd cells at transistor level. Bridges into the sequencer switch at mid-rail, and bridges out of it have 100 ps edges into a kit buffer or gate.

```
.subckt rx_logic vdd vss clk rst_n wake det pre pre_b off det_rst wake_clr rx_edge rx_data
```

## Wake latch and clock gate

wake sets a static latch of two nor2_1 cells, so a wake pulse of any length is kept until the sequencer has seen it. The gate enable is the latch or'd with the sequencer's busy flop (or2_1), and the gate itself is and2_1 with the enable on pin A and clk on pin B. With the enable low, clk moves only the isolated node between the two series NMOS, so a stopped gate draws leakage alone while the host clock runs.

The first synchroniser flop samples the latch. A gated clock pulse cut short by the enable can only reach that flop, because every other flop has D equal to Q whenever the enable can change:

- the enable rises only with the latch, while the sequencer rests in SLEEP;
- busy falls one cycle after SLEEP is reached, with both synchroniser flops at 0, at an edge where no other flop changes.

The sequencer clears the latch one cycle after PRECHARGE starts (busy is already high) and holds it clear through the frame. The clear is let go 4 cycles before the end of DISCHARGE. A wake that is still high, or rises again, then sets the latch and reaches the second synchroniser flop before the exit decision, so DISCHARGE goes straight back to PRECHARGE with busy kept high. Otherwise it goes to SLEEP. A wake that sets the latch later still is caught from SLEEP, since busy does not fall while either synchroniser flop is high.

## Sequencer

| State | Cycles | off | pre | det_rst | wake_clr | rx_data |
|---|---|---|---|---|---|---|
| SLEEP | until the synchronised wake | 1 | 0 | 1 | 0 | held |
| PRECHARGE | 5 | 0 | 1 | 1 | 0 | cleared |
| SETTLE | 1 | 0 | 0 | 1 | 0 | 0 |
| ARMED | up to 250 | 0 | 0 | after each capture | 0 | toggles on a capture |
| DISCHARGE | 16 | 1 | 0 | 1 | 1 | held |

PRECHARGE starts by the third gated edge after wake. In ARMED one flop (det_q) samples det and everything else follows det_q. A capture is det_q high after a low; it pulses rx_edge for one cycle and toggles rx_data at the next edge. det_rst rises from det_q at the capturing edge and a falling-edge flop ends it half a cycle later. ARMED ends after 128 cycles without a capture, after 250 cycles in all, or when det_q is high at two consecutive edges (a stuck detector). rst_n resets every flop but det_q asynchronously into SLEEP and holds the wake latch clear. det_q has no reset, because the reset device in a reset flop's master loop doubles its metastable window, and PRECHARGE clears it before ARMED reads it.

## Verification

| Bench | What it runs | Figures |
|---|---|---|
| clock_gate | rx_logic at transistor level with the co-simulated sequencer, 2 us: wake rising at a clock edge, a 2.1 ns wake pulse falling 0.1 ns after a clock edge in SLEEP, wake falling 0.1 ns after the clock edge that ends DISCHARGE, det a few picoseconds ahead of a gated edge and about 15 ps behind another, det stuck high | failures, det_rst_width_ns, det_setup_ps, det_hold_ps, gate_delay_ps, i_standby_na, i_receive_ua |
| sequencer_sim | `tb/rx_sequencer_tb.sv` in Icarus: frames without a reset, the first ending in 1, det stuck high, the quiet and frame limits, a restart from DISCHARGE, a short wake pulse, and a frame of 40 wavelets that puts det at every phase of the clock in 0.5 ns steps | failures |
| det_q_metastability | the kit flop that holds det_q (dfxtp_1 in `make synth` and the flow) with its clock gate, the envelope detector and every load of det_q and det_rst; det bisected across the gated edge | tcq0_ps, tau_ps, t0_ps, wavelets_per_failure_log10, cleared_misses |
| sequencer_reset | `tb/rx_sequencer_reset_tb.sv` in Icarus: every output sampled from the reset onwards | unknown_outputs |

The det offsets of clock_gate are set for the typical corner, where one pulse reaches the bridge 3 ps ahead of its gated edge and the other 19 ps behind. The gate delay moves with the corner (0.92 ns at ss_cold, 0.44 ns at ff_hot), so at ss_cold both pulses land about 0.2 ns ahead of their edges and at ff_hot both land 30 to 60 ps behind. Only tt puts one on each side, and every corner still checks that a single capture follows.

The clock_gate bench uses a stand-in for the detector: a nor2 latch that the bench sets and det_rst clears, or'd with a level that holds det high. Its current figures are for rx_logic's own cells, with the sequencer left out because it is co-simulated, and with 60 fF on the gated clock as an estimate of the sequencer's clock tree.

At tt the clock_gate run gives 4.2 nA asleep with the clock running (a two-cycle average once busy has fallen) and 5.8 uA armed. A rerun at half the step with reltol 1e-5 gave 2.3 nA and 5.8 uA, so the standby figure of the bench is good to about 2 nA and is an estimate.
