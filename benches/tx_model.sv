// Bench-only transmitter. A wake burst of one edge every 50 ns from 1 us until
// wake rises, then quiet, then the 32-bit NRZ pattern from 190 ns after wake.
// The burst line keeps its last level, since a step back to 0 would be one more wavelet.
`timescale 1ns/1ps
module tx_model (
  input  logic wake,
  output logic burst,
  output logic data
);
  localparam logic [31:0] PATTERN = 32'hB3F029D2;
  localparam real BURST_START_NS = 1000.0;
  localparam real FIRST_BIT_NS = 190.0;
  localparam real SLOT_NS = 50.0;

  initial begin
    burst = 1'b0;
    data = 1'b0;
    #(BURST_START_NS);
    while (!wake) begin
      burst = ~burst;
      #(SLOT_NS);
    end
  end

  // one frame per wake
  always @(posedge wake) begin
    #(FIRST_BIT_NS);
    for (int bit_index = 31; bit_index >= 0; bit_index--) begin
      data = PATTERN[bit_index];
      #(SLOT_NS);
    end
    data = 1'b0;
  end
endmodule
