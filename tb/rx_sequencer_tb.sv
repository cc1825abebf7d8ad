// Self-checking testbench of rx_sequencer with behavioural wake latch, clock gate and detector
`timescale 1ns/1ps
module rx_sequencer_tb;
  localparam real PERIOD = 20.0;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic wake = 1'b0;
  logic det_hold = 1'b0;
  logic det_stuck = 1'b0;
  logic wake_latch = 1'b0;
  logic gclk, det;
  logic off, pre, pre_b, det_rst, wake_clr, busy, latch_clear, rx_edge, rx_data;

  int failures = 0;
  logic started = 1'b0;
  int edges = 0;

  always #(PERIOD / 2) clk = ~clk;

  // kit-cell crossings of rx_logic
  always_comb
    if (latch_clear) wake_latch = 1'b0;
    else if (wake) wake_latch = 1'b1;
  assign gclk = clk && (wake_latch || busy);

  // Detector: a wavelet sets it and det_rst clears it.
  always @(posedge det_rst) det_hold = 1'b0;
  assign det = det_hold || det_stuck;

  rx_sequencer dut (
    .clk(gclk), .rst_n, .wake_latch, .det,
    .off, .pre, .pre_b, .det_rst, .wake_clr, .busy, .latch_clear, .rx_edge, .rx_data
  );

  // The wake hold falls below the level shifter's trip 60 ns into DISCHARGE.
  always @(posedge wake_clr) begin
    #60;
    if (wake_clr) wake = 1'b0;
  end

  always @(posedge rx_edge) edges++;

  task automatic check(input logic ok, input string what);
    if (!ok) begin
      failures++;
      $display("failure at %0.1f ns: %s", $realtime, what);
    end
  endtask

  task automatic wavelet();
    if (!det_rst) det_hold = 1'b1;
  endtask

  // rx_edge lasts one cycle and det_rst ends by the falling edge after the capture
  realtime edge_rise, det_rst_rise;
  logic capture_reset = 1'b0;
  always @(posedge rx_edge) edge_rise = $realtime;
  always @(negedge rx_edge) if (started) check($realtime - edge_rise > PERIOD - 0.5 && $realtime - edge_rise < PERIOD + 0.5, "rx_edge not one cycle long");
  always @(posedge det_rst) begin
    det_rst_rise = $realtime;
    #0.01 capture_reset = !pre && !off;
  end
  always @(negedge det_rst)
    if (capture_reset) check($realtime - det_rst_rise <= PERIOD / 2 + 0.1, "det_rst of a capture held past the falling edge");

  // pre_b is the complement of pre
  always @(pre or pre_b) #0.01 if (started) check(pre_b === !pre, "pre_b not the complement of pre");

  // phase lengths
  realtime pre_rise, discharge_rise, armed_start;
  always @(posedge pre) pre_rise = $realtime;
  always @(negedge pre) if (started) check($realtime - pre_rise > 5 * PERIOD - 0.5 && $realtime - pre_rise < 5 * PERIOD + 0.5, "PRECHARGE not 5 cycles");
  always @(posedge wake_clr) discharge_rise = $realtime;
  always @(negedge wake_clr) if (started) check($realtime - discharge_rise > 16 * PERIOD - 0.5 && $realtime - discharge_rise < 16 * PERIOD + 0.5, "DISCHARGE not 16 cycles");

  task automatic wait_armed();
    @(negedge pre);
    check(det_rst && !off, "SETTLE does not hold det_rst with the core on");
    @(negedge det_rst);
    armed_start = $realtime;
    check($realtime - pre_rise > 6 * PERIOD - 0.5 && $realtime - pre_rise < 6 * PERIOD + 0.5, "ARMED not one cycle after PRECHARGE");
  endtask

  // each wavelet must toggle rx_data from the 0 of PRECHARGE and give one rx_edge
  task automatic send_frame(input int frame, input int count, input real spacing);
    int edges_at_start;
    edges_at_start = edges;
    for (int i = 0; i < count; i++) begin
      wavelet();
      #(2 * PERIOD + 2.0);
      check(rx_data == ((i + 1) % 2), $sformatf("rx_data wrong after wavelet %0d of frame %0d", i + 1, frame));
      #(spacing - 2 * PERIOD - 2.0);
    end
    check(edges - edges_at_start == count, $sformatf("frame %0d did not give %0d rx_edge pulses", frame, count));
  endtask

  task automatic wait_asleep(input real limit);
    realtime start = $realtime;
    fork
      begin
        wait (off && !wake_clr && !busy);
        #(2 * PERIOD);
      end
      #(limit);
    join_any
    disable fork;
    check(off && !wake_clr && !busy && !wake_latch, $sformatf("not asleep within %0.0f ns", limit));
  endtask

  // one wavelet at each phase of the clock, 0.5 ns apart across one period
  task automatic sweep_phases(input int frame);
    int edges_at_start;
    @(posedge gclk);
    #(0.25);
    edges_at_start = edges;
    for (int i = 0; i < 40; i++) begin
      wavelet();
      #(2 * PERIOD + 1.0);
      check(rx_data == ((i + 1) % 2), $sformatf("rx_data wrong after the wavelet at phase %0.2f ns of frame %0d", 0.25 + 0.5 * i, frame));
      check(edges - edges_at_start == i + 1, $sformatf("wavelet at phase %0.2f ns of frame %0d did not give one rx_edge", 0.25 + 0.5 * i, frame));
      check(!det_hold, $sformatf("det not cleared after the wavelet at phase %0.2f ns of frame %0d", 0.25 + 0.5 * i, frame));
      #(PERIOD + 0.5 - 1.0);
    end
  endtask

  realtime wake_time, frame_end;

  initial begin
    #1 rst_n = 1'b0;
    #4 rst_n = 1'b1;
    started = 1'b1;
    #100;
    check(off && !pre && pre_b && det_rst && !wake_clr && !busy && !rx_edge && !rx_data, "outputs not at rest after reset");

    // frame 1: 7 wavelets, ending in 1, then quiet
    #3.7 wake = 1'b1;
    wake_time = $realtime;
    @(posedge pre);
    check($realtime - wake_time <= 3 * PERIOD + 0.5, "PRECHARGE later than the third gated edge after wake");
    wait_armed();
    check(rx_data == 1'b0, "rx_data not 0 at the start of frame 1");
    #(12.0);
    send_frame(1, 7, 50.0);
    frame_end = $realtime;
    @(posedge wake_clr);
    #0.1;
    // the last capture came one cycle after its wavelet; then 128 quiet cycles
    check($realtime - frame_end > 128 * PERIOD - 2 * PERIOD && $realtime - frame_end < 128 * PERIOD + 2 * PERIOD,
          "quiet exit not after 128 cycles");
    check(off && det_rst, "DISCHARGE without off and det_rst");
    check(rx_data == 1'b1, "rx_data not held through DISCHARGE");
    wait_asleep(16 * PERIOD + 200);
    check(rx_data == 1'b1, "rx_data not held in SLEEP");

    // frame 2, no reset in between: starts from 0 and takes 4 wavelets
    #(500.0 + 7.3) wake = 1'b1;
    @(posedge pre);
    wait_armed();
    check(rx_data == 1'b0, "rx_data not cleared by PRECHARGE");
    #(3.0);
    send_frame(2, 4, 100.0);
    wait_asleep(130 * PERIOD + 16 * PERIOD + 200);

    // frame 3: det stuck high ends ARMED within two captures
    #(300.0 + 1.1) wake = 1'b1;
    wake_time = $realtime;
    wait_armed();
    #(30.0) det_stuck = 1'b1;
    @(posedge wake_clr);
    check($realtime - armed_start < 30.0 + 3 * PERIOD + 1, "stuck det did not end ARMED");
    det_stuck = 1'b0;
    wait_asleep(5400);
    check($realtime - wake_time < 5400, "stuck frame not asleep within 5.4 us of wake");

    // frame 4: a wavelet every 200 ns runs into the 250-cycle frame limit
    #(400.0 + 11.9) wake = 1'b1;
    wait_armed();
    fork
      begin
        #(7.0);
        forever begin
          wavelet();
          #(200.0);
        end
      end
      @(posedge wake_clr);
    join_any
    disable fork;
    check($realtime - armed_start > 250 * PERIOD - 0.5 && $realtime - armed_start < 250 * PERIOD + 0.5, "frame limit not 250 cycles");
    wait_asleep(16 * PERIOD + 200);

    // frame 5: wake still high at the end of DISCHARGE restarts without sleeping
    #(300.0 + 4.4) wake = 1'b1;
    wait_armed();
    #(2 * PERIOD) det_stuck = 1'b1;
    @(posedge wake_clr);
    det_stuck = 1'b0;
    force wake = 1'b1;
    @(negedge wake_clr);
    #(1.0);
    check(pre && busy && !off, "DISCHARGE with wake high did not go straight to PRECHARGE");
    release wake;
    wake = 1'b0;
    wait_armed();
    #(2 * PERIOD) det_stuck = 1'b1;
    @(posedge wake_clr);
    det_stuck = 1'b0;
    wait_asleep(16 * PERIOD + 200);

    // a wake pulse shorter than a cycle is kept by the latch
    @(posedge clk);
    #(0.1) wake = 1'b1;
    #(2.0) wake = 1'b0;
    fork
      @(posedge pre);
      #(4 * PERIOD);
    join_any
    disable fork;
    check(pre, "short wake pulse lost");
    wait_armed();
    #(2 * PERIOD) det_stuck = 1'b1;
    @(posedge wake_clr);
    det_stuck = 1'b0;
    wait_asleep(16 * PERIOD + 200);

    // frame 7: det at every phase of the clock
    #(300.0 + 2.6) wake = 1'b1;
    wait_armed();
    sweep_phases(7);
    wait_asleep(130 * PERIOD + 16 * PERIOD + 200);

    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #200000;
    $display("failure: time-out");
    $display("failures = %0d", failures + 1);
    $finish;
  end
endmodule
