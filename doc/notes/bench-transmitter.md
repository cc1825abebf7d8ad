# Bench transmitter: one Icarus simulation a process

The packet bench's transmitter was first a small SystemVerilog model run through a second d_cosim instance, next to the sequencer's. ngspice runs one Icarus simulation a process, and the sequencer already holds it, so the two models could not share the run. The transmitter is now built of XSPICE digital models (a flop that keeps the first wake, a toggle flop for the burst and one delay line a data transition) behind a dac_bridge with 0.5 ns edges, and the sequencer keeps the only d_cosim instance.
