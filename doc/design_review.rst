Design review
=============

The receiver plan was reviewed against the specification before any design work, and read again twice as it changed. Each finding below gives its failing case, the fix in the design, and the run that covers it. A covering run that is not built yet, or a row that it does not meet yet, stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1

   * - Failing case
     - Severity
     - Fix
     - Covering run
   * - O1 stage 1 starves at ss_cold on standard devices
     - serious
     - LVT stage 1, gm of 1 mS or more at ss_cold
     - precharge prints stage-1 current, gm and tau1; packet at ss_cold
   * - O2 level shifter has no low-voltage domain
     - serious
     - bias made from vdd inside the cell, input stage trips on a ratio of like devices
     - power_up (power_up_wake) and wake
   * - O3 SLEEP burns current in the detector
     - serious
     - every core gate at a rail in SLEEP, detector input at its inactive level
     - standby, current per block
   * - O4 packet run ends before sleep
     - serious
     - 12 us run, a missing return to sleep is a frame error
     - packet (decoder test ``decode-no-sleep``)
   * - O5 RC filter bound pointed the wrong way
     - serious
     - tau of 20 ns or more, settled within 2 mV by the end of precharge, second filter for stages 2 and 3
     - precharge prints each filter's tau; decode_ripple at two phases; precharge_settling
   * - L1 stuck awake in ARMED
     - serious
     - ARMED ends after 250 cycles or on det_q high at two consecutive edges
     - sequencer_sim (det held high); clock_gate; no_false_detect
   * - L2 detector catches the release transient
     - serious
     - SETTLE holds det_rst one more cycle
     - packet first_bit and bit_errors
   * - L3 and B2 skew ceiling judged at DC, without the bandwidth to reach it
     - serious
     - stage 1 output time constant under 0.4 ns, threshold judged on transient lobes
     - precharge prints tau1; wavelet bench bisects the smallest wavelet of each polarity
   * - L4 a 100 mV burst creeps up to wake
     - serious
     - the discharge NMOS's leakage is a defined bleed, the trip is set against the settled hold
     - false_wake prints the final hold and its slope
   * - L5 a burst that starts in DISCHARGE waits 320 ns
     - minor
     - wake designed to 4.6 us
     - wake prints the hold at 4.6 us
   * - L6 ripple phase fixed against the clock
     - minor
     - decode_ripple at two phases
     - packet with ripple_phase 0 and 0.5
   * - B1 wake window empty with a threshold-voltage trip
     - serious
     - trip on a subthreshold current ratio, hold and trip per corner
     - wake and false_wake at every corner
   * - B3 skew floor short of the offset budget
     - serious
     - stages 2 and 3 on their own filter, static floor of 17 mV listed item by item
     - precharge prints the static skew; no_false_detect; decode_ripple
   * - B4 filter drop rule used the wrong figure
     - minor
     - bound the change of current across release times R
     - precharge prints the vdda1 step across release

Second review
-------------

.. list-table::
   :header-rows: 1

   * - Failing case
     - Severity
     - Fix
     - Covering run
   * - C1 the channel's second lobe is the largest (+0.0535, -0.0649, +0.0464 V/V), so a wavelet scaled by its first lobe peaks 21% high
     - serious
     - amplitude is the largest excursion at rx_in with the receiver removed, ``kchan`` = 0.0649 V/V, budgets use the weaker lobe at 0.82
     - ``channel-amplitude`` test; every wake and decode row
   * - C2 rx_data is not cleared between frames, so a frame after one ending in 1 comes out inverted
     - serious
     - PRECHARGE clears rx_data
     - sequencer_sim sends frames without a reset, the first ending in 1; clock_gate checks rx_data after a restart
   * - C3 det sampled by several registers, which can split at the setup limit
     - serious
     - det_q alone samples det; rx_edge, rx_data, the counters, the state and det_rst follow det_q
     - clock_gate with det just ahead of and just behind a gated edge
   * - C4 a runt clock pulse at the end of DISCHARGE can leave the core biased with the clock stopped
     - serious
     - wake latch (two kit nor2), enable is the latch OR busy, DISCHARGE goes straight to PRECHARGE while wake is synchronised high, busy falls at an edge where no other flop changes
     - clock_gate with wake falling 0.1 ns after an edge in SLEEP and at the end of DISCHARGE
   * - C5 the skew floor was set against 500 MHz lobes, while the slow errors see the full static gain
     - serious
     - two bounds, a static skew of 17 to 36 mV and a transient threshold under 70 mV (45 mV at tt); the skew is a fixed charge on stage 1's gate
     - rows skew_static (precharge) and skew_transient (wavelet bisection) over 20 samples at each corner; model_agreement stays pending
   * - R1 to R5 of the plan's own second reading (skew window, skew supply step, short wake pulse, loaded false-wake amplitude, busy in SLEEP)
     - serious (R1), minor (others)
     - as the plan gives them
     - precharge; clock_gate; false_wake prints the loaded pin peak

Review of the sequencer as built
--------------------------------

The wake latch's clear was changed from the plan, because a clear that follows the second synchroniser flop loops while wake stays high. The latch is now held clear from the second cycle of PRECHARGE until four cycles before DISCHARGE ends. That change was read once by a fresh reviewer, on paper.

.. list-table::
   :header-rows: 1

   * - Failing case
     - Severity
     - Fix
     - Covering run
   * - S1 wake still high 240 ns into DISCHARGE sets the latch again and adds an empty frame of about 3 us, so the packet may not be asleep by 12 us
     - serious
     - wake must fall within 200 ns of wake_clr at every corner
     - wake prints ``wake_fall_ns``; packet counts a missing return to sleep as a frame error
   * - S2 busy sampling the latch would let a runt reach a flop whose D differs from Q
     - minor
     - none needed, busy's D is formed from the state and the two synchroniser flops only
     - clock_gate
   * - S3 a metastable det_q passes a short det_rst pulse that can clear the detector before the next edge captures it
     - minor
     - none needed for the pulse: a det_q that hangs and falls back leaves det_rst within 2.5 mV of ground. The late resolution missed the 1e12 row at ss_cold in a reset flop, so det_q now has no reset (see below)
     - det_q_metastability (rows det_q_failure, det_q_tau, det_q_reset_hold)

S3 was measured on transistors. Synthesis of the RTL onto the kit's cells (``make synth``) first put det_q in a sky130_fd_sc_hd__dfrtp_1, and puts it in a dfxtp_1 since det_q lost its reset. The det_q_metastability bench drives that flop through the clock gate (and2_1 behind 1 kohm, 60 fF of clock tree) and from the real envelope detector and input buffer, with every load that the netlist hangs on det_q and det_rst fed back to the detector. It bisects the det time across the gated edge in 36 steps, down to about 6e-20 s, and a post step fits the clock-to-Q delay against the log of the distance from the balance point. We take the window T0 as the width of offsets, both sides, whose clock-to-Q exceeds the nominal one.

det_cleared samples det_q at the falling edge, so det_q has half a cycle less 1 ns (setup and clock skew), 9 ns in all, before a register uses it. A det_q that resolves later leaves det_rst high for a further cycle, into the next wavelet's slot. det_rst itself never follows a hanging det_q, so the pulse that the finding feared does not occur.

.. list-table::
   :header-rows: 1

   * - Corner
     - Nominal clock-to-Q (ps)
     - tau (ps)
     - T0 (ps)
     - Wavelets per failure (log10)
   * - tt
     - 326
     - 44.4
     - 8.0
     - 88.2
   * - ss_cold
     - 656
     - 433
     - 5.3
     - 11.95
   * - ff_hot
     - 210
     - 21.4
     - 3.0
     - 182.5

The figures are from ``signoff sim signoff/beawick.toml det_q_metastability --corner CORNER --samples 0 -j 1`` at commit 2d1353c, on the kit cells' own netlists and rx_envelope as extracted from its layout. The paper estimate of 1e-5 a wavelet was far too pessimistic, but at ss_cold tau grows tenfold, because 1.62 V at 0 C leaves the flop's latch little overdrive, and the rate of 1.1e-12 a wavelet just misses the row's one failure in 1e12. Two cures were proposed. A det_q flop without the reset gate in its loop halves the window, and that cure was taken: det_q is now a dfxtp_1, which reaches 1e12.42 wavelets per failure at ss_cold (87.6 at tt, 187.4 at ff_hot, from the same bench on the change). Its tau of 424 ps still misses det_q_tau, because every drive strength of a kit flop has the same master latch, so that row stays pending. Alternatively det_cleared can sample det_q a full cycle after the capture, which gives 19 ns to settle, but det_rst then lasts 20 ns and the slot budget must be reworked to keep free time before the next wavelet.

Review of the biased wake path
------------------------------

The passive rectifier could not lift its hold at 250 mV, so the rectifier diodes now carry a few nanoamperes from a bias stack, the hold sits on a sink that copies a replica branch, and the level shifter compares hold with that replica's ref. wake_clr reaches the level shifter too. The changed plan was read by a fresh reviewer with the specification, who rebuilt the rectifier in ngspice from its device list, stood in for the level shifter with its stated trip and ran each case below.

.. list-table::
   :header-rows: 1

   * - Failing case
     - Severity
     - Fix
     - Covering run
   * - W1 the bias stack's current falls about 25 times at ss_cold, so hold - ref climbs at about 2 mV/us and a 250 mV burst gives no wake within 5 us
     - serious
     - none yet; the rectifier and the level shifter need a bias that holds its current across corners
     - wake and packet at ss_cold; wake_time, function and the decode rows stay in ``signoff/pending``
   * - W2 mismatch of the minimum-size diodes spreads hold - ref at rest with a sigma near 20 mV, so some samples sit above the trip with no input
     - serious
     - none yet; larger devices with a larger pump capacitor, or an auto-zeroed comparison
     - false_wake over 20 samples at each corner; no_wake_100mv stays in ``signoff/pending``
   * - W3 with nominal devices the trip window is already short: 22.5 mV of margin over a 100 mV burst at tt, and at ff_hot the trip lies above the hold that a 250 mV burst reaches by 4.6 us less 30 mV
     - margin
     - none yet; more rectified signal, then the trip ratio set to the middle of the window
     - wake_trip prints the trip, wake prints hold_rise_mv, false_wake prints hold_final_mv
   * - W4 wake_clr pulled hold to vss, which drained the bias node through the diodes and left the wake path deaf for about 10 us after each DISCHARGE
     - serious
     - the clear device now pulls hold to ref
     - wake sends a second burst that starts during DISCHARGE and prints its wake time under wake_time_us, and prints hold_after_clr_mv
   * - W5 the bias node's 10 um by 10 um capacitor, fed by about 3 nA, took about 130 us to charge after power-up
     - serious
     - capacitor cut to 2 um by 2 um and the bias mirror raised from 4 to 16 to 1
     - power_up; power_up_wake stays in ``signoff/pending`` while it misses

Review of the first cut as built
--------------------------------

The first cut was read as built: its netlists, benches and pending list, a clean-clone CI run and runs of the top level with wake forced. The amplifier, detector and sequencer held up, and the wake path did not. The plan was changed for F1 to F6, and the changed plan was read by one fresh reviewer, whose findings are P1 to P6.

.. list-table::
   :header-rows: 1

   * - Failing case
     - Severity
     - Fix
     - Covering run
   * - F1 both wake-path bias stacks are diodes from vdd and spread 300 times over corners (0.49 nA at ss_cold, 149 nA at ff_hot), so nothing wakes at ss_cold, even on a 1 V burst
     - serious
     - rx_bias, a self-biased nanoampere reference with start-up, each output within a factor of 2 of tt over corners and supply
     - bias bench (own rows at every corner); wake, power_up and packet at every corner
   * - F2 mismatch of the minimum-size diodes and the small level-shifter pair spreads hold - ref by 22 mV sigma against a 26.5 mV trip, so 13 of 60 samples wake on a 100 mV burst
     - serious
     - the window and mismatch budgets: more rectified signal and larger devices
     - false_wake over 20 samples a corner, with own margin rows that print sigma
   * - F3 the level shifter is a comparator on a constant tail, not the input/output-monitoring kind
     - serious
     - level converter on a standing current and a current generator that runs only while its decision and wake differ
     - wake and wake_trip at every corner
   * - F4 the coupling capacitors of the stages have their bottom plate (metal 3) on the gate, where its parasitic divides the signal
     - minor
     - top plate on the gate, bottom plate on the driven node
     - skew_transient and the packet rows on the extracted core
   * - F5 the filter capacitors are 105,000 um2 of MIM, more than the rest of the receiver
     - minor
     - MIM over an inverted NMOS, 25,400 um2 for the same 140 pF and 70 pF
     - precharge_settling, precharge prints each filter's tau, decode_ripple
   * - F6 wake_fall_ns is judged by no row, while S1 relies on it
     - minor
     - own row at every corner, 200 ns max
     - wake
   * - P1 the hold's rise falls with temperature while the trip rises, so a trip centred at 25 C leaves 2 to 8 mV at 70 C
     - serious
     - window edges are H100 at ss_cold and H250 at ff_hot; more doubler signal
     - own margin rows at every corner
   * - P2 the level shifter's decision at a 4 sigma overdrive takes 2.4 us on 0.7 nA before the current generator starts
     - serious
     - wake time budgeted as hold rise plus decision time at ss_cold; a standing current near 9 nA at ss_cold or a decision node that swings little
     - wake_trip steps hold from T - 4 sigma to T + 4 sigma and prints the wake delay (own row)
   * - P3 a phase margin cannot be probed inside a drawn stage, whose loop lies wholly in the cell
     - serious
     - each drawn stage is judged closed-loop by its ringing after a 10 mV step with pre high, 0.1 max
     - stage_loop in the stages' own configurations; precharge
   * - P4 the hold's time constant was understated (50 fF at 2 nA is 0.9 us) and the pump node adds a second slow pole
     - minor
     - both nodes settle within 2 us at the lowest bias; not met by the third cut, whose hold under a 100 mV burst reaches 95% of its settled level about 5 us into the burst at tt (false_wake, nominal), although every wake time stays under 5 us
     - wake at ss_cold
   * - P5 the envelope row did not ask det to hold until it is captured
     - minor
     - det high within 10 ns, held until det_rst, cleared by it
     - envelope_pulse in the detector's own configuration
   * - P6 the trip and the resting hold came from different mismatch draws
     - minor
     - both from the same run of the same sample
     - false_wake margin row

Review of the wake path as designed
-----------------------------------

The second cut of the wake path (rx_rectifier and rx_level_shifter on the ports of rx_bias, with bench current sinks in place of rx_bias) was read by one fresh reviewer with the specification and the plan, before it was built into the top level. The reviewer ran the cells' benches at each corner, over 20 samples where a row asks for them, at half and twice the bias, and scratch decks for the supply ramps and the resting offset.

.. list-table::
   :header-rows: 1

   * - Failing case
     - Severity
     - Fix
     - Covering run
   * - V1 the trip less the settled hold of a 100 mV burst misses 10 mV at ff_hot (7.7 mV worst of 20 samples), because hold rests above ref by 2.8 mV at ss_cold and 9.7 mV at ff_hot: the follower's drain sits on vdd while its replica's sits on vb
     - serious
     - the clamp is now a diode from vb like its replica, so both see the same voltages; hold rests within 0.01 mV of ref at every corner (wake bench)
     - false_wake over 20 samples at every corner (row wake_margin_100)
   * - V2 at ff_hot H250 - H100 is 37.1 mV against 8 sigma of 38.7 mV, and half or twice the bias moves the trip against one edge
     - serious
     - open: a second doubler does not fit the headroom at ss_cold, and the third cut's hold capacitor lowered the rise (doc/notes, wake window); the row stays pending
     - wake and false_wake over 20 samples at every corner (rows wake_margin_250 and wake_margin_100)
   * - V3 a 10 us or 1 ms supply ramp raises wake: hold has no capacitor of its own and follows the level shifter's well on vdd, and ref takes 23 us after the ramp to reach its operating point
     - serious
     - hold MIM to vss, a start-up clamp that ties hold to ref during the ramp, a bias detector that holds the decision low until the level shifter's current is up, 1.8 V rx_bias that settles within 10 us; no wake during the ramp at any corner, but power_up_wake stays pending
     - power_up (rows power_up and power_up_wake); bias (start-up rows)
   * - V4 the standby bench still used the first cut's ports and could not run
     - serious
     - the bench runs rx_bias and passes the bias ports
     - standby (row standby_current)
   * - V5 the rectifier draws 27.9 nA and the level shifter 32.0 nA at tt against 10 and 25 nA in the plan's current table
     - minor
     - none needed: the standby total stays far under 200 nA (68.6 nA at tt)
     - standby prints the current of each block
   * - V6 the decision benches take sigma as 5 mV, while ss_cold gives 5.2 to 5.3 mV
     - minor
     - open: the benches still take 5 mV; the decision delay at 20 mV of overdrive is 1.05 to 1.16 us against 2 us (wake_trip)
     - wake_trip (row wake_trip_delay)

Found sound: the headroom at ss_cold at half, nominal and twice the bias; the decision time at ss_cold and ff_hot at half bias (2.0 and 2.8 us in all); the current generator, which draws under 0.13 nA at rest and cannot latch on a creep below the trip; wake_clr (wake falls in 3 to 5 ns and hold is back on ref by the end of DISCHARGE); the settled H100 (slope under 0.01 mV/us). Not checked by the reviewer: rx_bias itself, mismatch at half and twice the bias, supply ripple coupling into hold, the extracted layout.

Fourth review
-------------

The receiver as built for corners, the drawn core, the model and the flow was read at its review, with runs of the cases below where the finding says so. The locked wake_time row runs over 20 samples at every corner since this review. The rows here are the wake path's findings; the framing, sleep gating and low-capacitance findings (G2 to G5, H4, H6 to H9) follow with their own work.

.. list-table::
   :header-rows: 1

   * - Failing case
     - Severity
     - Fix
     - Covering run
   * - G1 over 20 samples at ff_hot the first burst wakes between 1.96 and 4.86 us and a burst that starts during DISCHARGE never wakes in 5 samples, because the trip's spread (sigma 6.5 mV) exceeds the window
     - serious
     - second cut of the wake path to the budgets of H1 and H2
     - wake over 20 samples at every corner (rows wake_time, wake_margin_250)
   * - G6 a 1 ms supply ramp wakes the receiver at tt (1.37 V, 763 us in) and at ff_hot, because the MIM-held start nodes see almost no current on a slow ramp
     - serious
     - start-up nodes released by level, not held by a MIM; the start-up budget of H3
     - power_up on a 10 us and a 1 ms ramp at every corner (rows power_up, power_up_wake and power_up_slow)
   * - G7 the hold's time to T + 20 mV is read on the first wavelet's kick, and wake_trip assumes a sigma of 5 mV where the samples give 6.7
     - minor
     - the wake bench reads the hold's mean over each 50 ns wavelet period; both benches take sigma from one file (benches/trip_sigma.ctl) that holds the measured value
     - wake (hold_at_overdrive_us), wake_trip (row wake_trip_delay)
   * - G8 the wake bench's trip finder read -4.1 to -2.9 mV in samples whose second burst woke, because wake was still high when the ramp began
     - minor
     - the trip finder pulses wake_clr for its first microsecond and reads no trip unless wake was seen low after it
     - wake over 20 samples
   * - G9 supply ripple was never put on the always-on path
     - minor
     - false_wake takes 50 mV of 50 MHz square ripple at two phases
     - false_wake (row no_wake_ripple)
   * - H1 a trip of n·UT·ln K rises by a quarter from 0 to 70 C and cannot sit in the window at both ends of the range
     - serious
     - sigma of T less the resting hold at most 3 mV, rise250 at ff_hot at least 45 mV, a trip whose slope over temperature is flat or falling, printed per corner with the window's interval
     - wake and false_wake over 20 samples; the window table in the README
   * - H2 a burst that starts in DISCHARGE cannot wake within 5 us, because wake_clr pins the decision node at vss and the standing current needs about 1 us to bring it back
     - serious
     - after wake_clr the decision node starts from its resting level, below the output stage's threshold
     - wake (second burst) over 20 samples; the fs_hot crossing
   * - H3 the start-up boost was sized on the first cut's capacitances and a ramp to 1.8 V; at ss_cold rx_bias starts near the end of the ramp to 1.62 V
     - serious
     - a boost released by level and sized at ss_cold and at ff, 1.62 V, 70 C, and a reference that starts lower in the ramp
     - power_up at every corner and at ff, 1.62 V, 70 C; bias (start-up rows)
   * - H5 the CI time left out most of the new runs
     - serious
     - the wake_window bench is folded into the wake runs, mismatch runs only on the plain variants, and the wake run ends at its second wake
     - the clean-clone CI time in the README

The second-cut wake path as designed (the level shifter's second cut beside the first cut's rectifier, with the mirror at 1.55) was read by one fresh reviewer, who got only the specification, the plan's wake path budgets, the design description, the three netlists and the wake benches, and ran ngspice on copies with the kit's binned models. Its findings follow as K1 to K6, each with what came of it.

.. list-table::
   :header-rows: 1

   * - Failing case
     - Severity
     - Fix
     - Covering run
   * - K1 with the kit's binned models, the tail MT (pfet_01v8 W 4 um in 4 fingers at L 1 um) mirrors 1.23 nA where four single devices give 32 nA, and at ss the model check stops on it
     - serious in the binned models
     - MT and the generator's MG3 are now single-finger units; the continuous models that sign-off simulates gave the same currents before and after, so no figure moved (wake_trip at tt: 44.2 nA in the second cut both ways, 36.5 nA in the first cut as before)
     - wake_trip at every corner
   * - K2 at ff_hot the window misses under mismatch: three of six seeds leave the 250 mV hold less than 10 mV over the trip, and the four 4/1 um diodes alone give 4.4 mV of sigma
     - serious
     - open: three times the diode area lost the rise (design note on the rectifier, second cut); a smaller pair (5/4 um) and a mirror of 1.5 gave 4.0 mV worst and 7 of 20 samples under 10 mV at ff_hot, but the cut was taken out because the model no longer fitted (design note on the level shifter); wake_margin_250 stays pending
     - wake over 20 samples at every corner (rows wake_margin_250, wake_time)
   * - K3 at ff_hot two of six seeds never wake on the burst that starts during DISCHARGE, and their first bursts wake after 4.6 us; the decision node is back at its resting level 80 ns after wake_clr, so the slow part is the hold
     - serious
     - open with K2: the rectifier's settling budget is not met yet; wake_time is met over the 20 samples drawn since the power-down devices shifted the draws (4.79 us worst), not by a change of design
     - wake over 20 samples (row wake_time)
   * - K4 after a 10 us ramp at ss_cold a burst does not wake within 8 us; ready crosses the detector's threshold 4.4 us into the burst, and the plan's start-up boost is not built
     - serious
     - open: power_up_wake stays pending; the boost is not in this cut
     - power_up at every corner (rows power_up_wake, power_up_slow_wake)
   * - K5 the design description gave the mirror as 1.45 and the trip as 25 to 26 mV while the netlist had 1.55, and quoted a decision of about 1 us
     - minor
     - moot once the second cut was taken out; the description gives the first cut again
     - wake_trip
   * - K6 at ff_hot the detector inverter's short PMOS (MRI, L 0.15 um) leaks tens of nanoamperes with its gate near vdd
     - minor
     - moot once the second cut was taken out, since the first cut has no such detector; a 0.5 um MRI of the same strength had released too early and woken the receiver during a 10 us ramp at ff_hot (power_up, nominal)
     - standby; power_up at ff_hot

Power-down and return
---------------------

.. list-table::
   :header-rows: 1

   * - Failing case
     - Severity
     - Fix
     - Covering run
   * - L1 after a power-down, rx_bias stays near zero current on a 1 ms return ramp at tt and ss_cold, because its start-up node s keeps 0.45 V
     - serious
     - MS4 and MS5 empty s and ng while vdd is down
     - power_cycle (power_cycle_slow_bias, power_cycle_slow_wake)
   * - L2 on a 10 us return ramp wake rises without input at every corner, because ref, vb and rx_bias's node no keep their charge
     - serious
     - MDR, MDV and MS6 empty those nodes while vdd is down
     - power_cycle (power_cycle_quiet)
