Design review
=============

The receiver plan was reviewed against the specification before any design work. Each finding is listed with its fix. No circuit is built yet, so every covering run is still open in ``signoff/pending``.

.. list-table::
   :header-rows: 1

   * - Failing case
     - Severity
     - Fix
     - Covering run
   * - O1 stage 1 starves at ss_cold on standard devices
     - serious
     - LVT devices, gm of 1 mS or more and C_out/gm under 0.15 ns at ss_cold
     - packet at ss_cold; precharge prints stage-1 current and gm (open)
   * - O2 level shifter has no low-voltage domain
     - serious
     - bias made from vdd inside the cell, input stage trips on a ratio of like devices
     - power_up_wake and wake_time (open)
   * - O3 SLEEP burns current in the detector
     - serious
     - every core gate at a rail in SLEEP, detector input inactive
     - standby, current per block (open)
   * - O4 packet run ends before sleep
     - serious
     - 12 us run, a missing return to sleep counts as a frame error
     - packet (open)
   * - O5 RC filter bound pointed the wrong way
     - serious
     - tau of 20 ns or more, bounded above by precharge settling, second filter for stages 2 and 3
     - decode_ripple at two phases; precharge_settling (open)
   * - L1 stuck awake in ARMED
     - serious
     - ARMED ends after 5 us or on captures at two consecutive edges
     - sequencer_bench; no_false_detect (open)
   * - L2 detector catches the release transient
     - serious
     - SETTLE holds det_rst one more cycle
     - packet first_bit and bit_errors (open)
   * - L3 and B2 skew ceiling judged at DC, without the bandwidth to reach it
     - serious
     - threshold judged on transient lobes, ceiling 40 mV
     - model transistor bisection; decode at ss_cold (open)
   * - L4 a 100 mV burst creeps up to wake
     - serious
     - defined bleed on the hold, trip set against the settled hold
     - no_wake_100mv prints final hold and slope (open)
   * - L5 a burst that starts in DISCHARGE waits 320 ns
     - minor
     - wake designed to 4.6 us
     - wake_time (open)
   * - L6 ripple phase fixed against the clock
     - minor
     - decode_ripple at two phases
     - decode_ripple (open)
   * - B1 wake window empty with a threshold-voltage trip
     - serious
     - trip on a subthreshold current ratio, hold and trip tabulated per corner
     - wake_time and no_wake_100mv at every corner (open)
   * - B3 skew floor short of the offset budget
     - serious
     - floor 25 mV, stages 2 and 3 on their own filter
     - no_false_detect and decode_ripple (open)
   * - B4 filter drop rule used the wrong figure
     - minor
     - bound the change of current across release times R
     - precharge_settling (open)
   * - channel lobes: the antenna-only run gives a second lobe of 1.21 times the first, not 0.73
     - minor
     - none needed, the weakest lobe is the first, which sets the amplitude
     - channel-amplitude test in ``tests/all.tcl``
