// Reset test of rx_sequencer: every output must be known from the reset onwards
`timescale 1ns/1ps
module rx_sequencer_reset_tb;
  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic wake_latch = 1'b0;
  logic det = 1'b0;
  logic [8:0] outputs;
  logic [8:0] unknown = '0;

  always #10 clk = ~clk;

  rx_sequencer dut (
    .clk, .rst_n, .wake_latch, .det,
    .off(outputs[0]), .pre(outputs[1]), .pre_b(outputs[2]), .det_rst(outputs[3]), .wake_clr(outputs[4]),
    .busy(outputs[5]), .latch_clear(outputs[6]), .rx_edge(outputs[7]), .rx_data(outputs[8])
  );

  // Sample just after every clock edge and in the middle of the reset pulse.
  task automatic sample();
    foreach (outputs[i])
      if ($isunknown(outputs[i])) unknown[i] = 1'b1;
  endtask

  always @(clk) if (!rst_n || $realtime > 2) #1 sample();

  initial begin
    #1 rst_n = 1'b0;
    #2 sample();
    #2 rst_n = 1'b1;
    #200 wake_latch = 1'b1;
    #300 det = 1'b1;
    #25 det = 1'b0;
    #2000;
    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end
endmodule
