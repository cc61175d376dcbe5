// Self-checking testbench of the wake-up sequencer, with its reset test.
`timescale 1ns / 1ps

module kb_wakeup_tb;

  localparam real PERIOD = 50.0;

  logic clk = 1'b0;
  logic en;
  logic run, ready;
  int failures = 0;
  int checks = 0;

  kb_wakeup dut (.clk(clk), .en(en), .run(run), .ready(ready));

  always #(PERIOD / 2) clk = ~clk;

  task automatic expect_state(input logic want_run, input logic want_ready, input string what);
    checks++;
    if (run !== want_run || ready !== want_ready) begin
      failures++;
      $display("FAIL %s at %0t: run=%b ready=%b, expected %b %b", what, $time, run, ready, want_run, want_ready);
    end
  endtask

  // UNKNOWN OUTPUTS
  // From EN low at time zero on, an X or Z on an output is a failure: when it appears between
  // edges, and at every clock edge for an output that never left X.
  always @(run, ready)
    if ($time > 0 && (^{run, ready}) === 1'bx) begin
      failures++;
      $display("FAIL output went unknown at %0t: run=%b ready=%b", $time, run, ready);
    end

  initial
    #1 if ((^{run, ready}) === 1'bx) begin
      failures++;
      $display("FAIL unknown output 1 ns after EN low: run=%b ready=%b", run, ready);
    end

  always @(posedge clk)
    if ($time > 1) begin
      checks++;
      if ((^{run, ready}) === 1'bx) begin
        failures++;
        $display("FAIL unknown output at %0t: run=%b ready=%b", $time, run, ready);
      end
    end

  // GATED CLOCK IN POWER-DOWN
  always @(posedge dut.gated_clk)
    if (!en) begin
      failures++;
      $display("FAIL gated clock toggles in power-down at %0t", $time);
    end

  task automatic wake_and_count(input real offset);
    int cycles;
    #(offset) en = 1'b1;
    expect_state(1'b0, 1'b0, "just after EN rises");
    @(posedge clk); #1 expect_state(1'b0, 1'b0, "one edge after EN");
    @(posedge clk); #1 expect_state(1'b1, 1'b0, "two edges after EN");
    cycles = 0;
    while (!ready && cycles < 3 * dut.SETTLE) begin
      @(posedge clk); #1 cycles++;
    end
    checks++;
    if (cycles != dut.SETTLE) begin
      failures++;
      $display("FAIL READY after %0d cycles of RUN, expected %0d", cycles, dut.SETTLE);
    end
    repeat (5) @(posedge clk);
    #1 expect_state(1'b1, 1'b1, "held awake");
  endtask

  initial begin
    // reset from EN low at time zero
    en = 1'b0;
    repeat (4) @(posedge clk);
    #1 expect_state(1'b0, 1'b0, "power-down");

    // wake-up with EN in the middle of a period, then a second one just after an edge
    wake_and_count(12.0);
    #7 en = 1'b0;
    #1 expect_state(1'b0, 1'b0, "EN low clears at once");
    repeat (3) @(posedge clk);
    #1 expect_state(1'b0, 1'b0, "stays down");
    @(posedge clk);
    wake_and_count(0.5);

    // EN dropped in the middle of the count restarts it
    en = 1'b0;
    repeat (2) @(posedge clk);
    #3 en = 1'b1;
    repeat (6) @(posedge clk);
    #2 en = 1'b0;
    #1 expect_state(1'b0, 1'b0, "EN low during the count");
    @(posedge clk);
    wake_and_count(20.0);

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
