// Real-number model of the kombank stage, one hold and one amplify phase for each CLK period.
`timescale 1ns / 1ps

module kb_stage #(
  parameter int SETTLE = 12  // wake-up count of kb_wakeup
) (
  input  logic       clk,
  input  logic       en,
  input  real        vin,    // V, differential line
  output real        vout,   // V, differential output
  output logic [5:0] d,      // thermometer code, valid while pha is high
  output logic       bank,   // 1 for bank X
  output logic       pha,
  output logic       ready
);

  localparam real PI = 3.141592653589793;

  // PARAMETERS, READ AT TIME ZERO
  // Index 0 is bank Y and index 1 bank X, so that bank can index them.
  real cs[2];         // CS / CF1
  real unit[2][1:3];  // CF2..CF4 / CF1, the DAC units
  real offset[2];     // V, input-referred
  real beta_hold;            // feedback factor in hold
  real loop_hold, loop_amp;  // DC loop gains
  real ugf_hold, ugf_amp;    // Hz, crossovers
  real time_hold, time_amp;  // s, settling time in each phase
  real vref;                 // V, VREFP - VREFN at the DAC units
  real trip[1:6];            // V, ladder tap difference plus comparator offset

  string path;

  function automatic real field(input string name);
    string line, key, rest;
    real   value;
    int    handle;
    handle = $fopen(path, "r");
    if (handle == 0) $fatal(1, "kb_stage: cannot open parameter file %s", path);
    while ($fgets(line, handle)) begin
      if (line.len() == 0 || line[0] == "#" || line[0] == "\n") continue;
      if ($sscanf(line, "%s %f %s", key, value, rest) != 2) $fatal(1, "kb_stage: unreadable line in %s: %s", path, line);
      if (key == name) begin
        $fclose(handle);
        return value;
      end
    end
    $fclose(handle);
    $fatal(1, "kb_stage: %s has no %s", path, name);
    return 0.0;
  endfunction

  initial begin
    if (!$value$plusargs("params=%s", path)) $fatal(1, "kb_stage: no +params=FILE given");
    cs[1] = field("cs_x");
    cs[0] = field("cs_y");
    for (int i = 1; i <= 3; i++) begin
      unit[1][i] = field($sformatf("unit%0d_x", i));
      unit[0][i] = field($sformatf("unit%0d_y", i));
    end
    offset[1] = field("offset_x");
    offset[0] = field("offset_y");
    beta_hold = field("beta_hold");
    loop_hold = field("loop_hold");
    loop_amp = field("loop_amp");
    ugf_hold = field("ugf_hold");
    ugf_amp = field("ugf_amp");
    time_hold = field("time_hold");
    time_amp = field("time_amp");
    vref = field("vref");
    for (int k = 1; k <= 6; k++) trip[k] = field($sformatf("ladder%0d", k)) + field($sformatf("comp_offset%0d", k));
  end

  // WAKE-UP SEQUENCER
  logic run;

  kb_wakeup #(.SETTLE(SETTLE)) sequencer (.clk(clk), .en(en), .run(run), .ready(ready));

  // TRANSFER
  real sampled[2];   // line as sampled by each bank, offset included
  real held;         // output at the end of hold
  real charge_node;  // summing-node voltage left on CS at the end of hold
  int  code;

  function automatic real settle(input real start, input real target, input real ugf, input real span);
    return target + (start - target) * $exp(-2.0 * PI * ugf * span);
  endfunction

  function automatic real gain_hold(input int b);
    return cs[b] / (1.0 + unit[b][1] + unit[b][2] + unit[b][3]);
  endfunction

  // Hold: CS onto all of CF, feedback factor beta_hold.
  task automatic hold(input int b);
    real target;
    target = gain_hold(b) * sampled[b] / (1.0 + 1.0 / loop_hold);
    held = settle(vout, target, ugf_hold, time_hold);
    charge_node = beta_hold * (held - gain_hold(b) * sampled[b]);
  endtask

  // Amplify: CS keeps its charge, CF1 on the output, CF2 to CF4 on the DAC levels.
  task automatic amplify(input int b);
    real dac, target;
    dac = 0.0;
    for (int i = 1; i <= 3; i++)
      if (code >= i) dac += unit[b][i] * vref;
      else if (code <= -i) dac -= unit[b][i] * vref;
    target = (cs[b] * (sampled[b] + charge_node) - dac) / (1.0 + 1.0 / loop_amp);
    vout = settle(held, target, ugf_amp, time_amp);
  endtask

  // SUB-ADC
  task automatic decide();
    code = -3;
    for (int k = 1; k <= 6; k++) begin
      d[k-1] = held > trip[k];
      code += d[k-1];
    end
  endtask

  // PHASES
  // The edge after the one that raises READY is the first sampling instant. Until then both banks
  // are in reset and the output rests at zero.
  logic processing;  // a conversion is in hold or amplify
  logic sampling;    // bank that samples next, 1 for X
  int   first;

  initial begin
    vout = 0.0;
    d = '0;
    bank = 1'b0;
    pha = 1'b0;
    processing = 1'b0;
    if (!$value$plusargs("first_bank=%d", first)) first = 1;
    sampling = first[0];
  end

  always @(posedge clk or negedge en) begin
    if (!en) begin
      processing <= 1'b0;
      pha <= 1'b0;
      vout = 0.0;
    end else begin
      pha <= 1'b0;
      if (ready) begin  // the value before this edge
        sampled[sampling] = vin + offset[sampling];
        bank <= sampling;
        hold(sampling);
        vout = held;
        sampling <= ~sampling;
        processing <= 1'b1;
      end else begin
        processing <= 1'b0;
      end
    end
  end

  always @(negedge clk) begin
    if (en && processing) begin
      decide();
      amplify(bank);
      pha <= 1'b1;
    end
  end

endmodule
