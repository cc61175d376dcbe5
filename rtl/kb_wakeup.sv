// Wake-up sequencer of the kombank stage.
`timescale 1ns / 1ps

module kb_wakeup #(
  parameter int SETTLE = 12  // cycles with both banks in reset
) (
  input  logic clk,
  input  logic en,
  output logic run,
  output logic ready
);

  // EN SYNCHRONIZER
  // EN clears the synchronizer at once, so power-down never waits for a clock.
  logic [1:0] sync;

  always_ff @(posedge clk or negedge en)
    if (!en) sync <= 2'b00;
    else     sync <= {sync[0], 1'b1};

  assign run = sync[1];

  // CLOCK GATE
  logic gate_enable;
  logic gated_clk;

  always_latch
    if (!clk) gate_enable = run & ~ready;

  assign gated_clk = clk & gate_enable;

  // SETTLING COUNTER
  logic [4:0] count;

  always_ff @(posedge gated_clk or negedge en)
    if (!en) begin
      count <= '0;
      ready <= 1'b0;
    end else if (count == 5'(SETTLE - 1)) begin
      ready <= 1'b1;
    end else begin
      count <= count + 5'd1;
    end

endmodule
