// Drives kb_stage with one line level for each conversion and writes every conversion out.
`timescale 1ns / 1ps

module kb_stage_tb;

  localparam real PERIOD = 50.0;  // ns, 20 MHz

  logic       clk = 1'b0;
  logic       en = 1'b0;
  real        vin = 0.0;
  real        vout;
  logic [5:0] d;
  logic       bank, pha, ready;

  kb_stage dut (.clk(clk), .en(en), .vin(vin), .vout(vout), .d(d), .bank(bank), .pha(pha), .ready(ready));

  always #(PERIOD / 2) clk = ~clk;

  // LEVELS
  real   levels[$];
  real   applied[$];
  string input_path, output_path;
  int    input_file, output_file;

  initial begin
    real level;
    if (!$value$plusargs("levels=%s", input_path)) $fatal(1, "kb_stage_tb: no +levels=FILE given");
    if (!$value$plusargs("out=%s", output_path)) $fatal(1, "kb_stage_tb: no +out=FILE given");
    input_file = $fopen(input_path, "r");
    if (input_file == 0) $fatal(1, "kb_stage_tb: cannot open %s", input_path);
    while ($fscanf(input_file, "%f", level) == 1) levels.push_back(level);
    if (!$feof(input_file)) $fatal(1, "kb_stage_tb: unreadable level in %s", input_path);
    $fclose(input_file);
    if (levels.size() == 0) $fatal(1, "kb_stage_tb: %s holds no level", input_path);
    output_file = $fopen(output_path, "w");
    if (output_file == 0) $fatal(1, "kb_stage_tb: cannot write %s", output_path);
    $fwrite(output_file, "bank code vin residue\n");
  end

  // SEQUENCE
  // A level is applied at the CLK fall before the edge that samples it. A conversion is written
  // 1 ns before the CLK rise that ends it, when its residue is final.
  int written = 0;
  int total;

  initial begin
    #(3 * PERIOD + 10.0) en = 1'b1;
  end

  always @(negedge clk) begin
    if (ready && levels.size() > 0) begin
      vin = levels.pop_front();
      applied.push_back(vin);
    end
    #(PERIOD / 2 - 1.0);
    if (pha) begin
      $fwrite(output_file, "%0d %0d %.9f %.9f\n", bank, $countones(d) - 3, applied.pop_front(), vout);
      written++;
      if (levels.size() == 0 && applied.size() == 0) begin
        $fclose(output_file);
        $finish;
      end
    end
  end

  initial begin
    #(PERIOD * 100000.0);
    $fatal(1, "kb_stage_tb: the conversions did not end");
  end

endmodule
