// One or two RF tones and the LO into the rxfe model, its IF written to a file.
module rxfe_model_tb;
  timeunit 1ps;
  timeprecision 1ps;

  localparam real STEP = 10e-12;
  localparam real PI = 3.141592653589793;

  logic clk = 1'b0;
  real rf = 0.0;
  real lo = 1.0;
  real if_out;

  rxfe_model #(.STEP(STEP)) dut (.clk(clk), .rf(rf), .lo(lo), .if_out(if_out));

  always #5 clk = ~clk;

  // RUN SETTINGS
  real lo_hz;
  real tone1_hz;
  real tone2_hz;                                 // 0 for a single tone
  real emf_v;                                    // peak EMF of each tone
  real record_s;
  real stop_s;
  string out_path;
  int out_file;
  longint step_count;
  longint record_from;

  initial begin
    if (!$value$plusargs("lo_hz=%e", lo_hz)) $fatal(1, "no +lo_hz");
    if (!$value$plusargs("tone1_hz=%e", tone1_hz)) $fatal(1, "no +tone1_hz");
    if (!$value$plusargs("tone2_hz=%e", tone2_hz)) $fatal(1, "no +tone2_hz");
    if (!$value$plusargs("emf_v=%e", emf_v)) $fatal(1, "no +emf_v");
    if (!$value$plusargs("record_s=%e", record_s)) $fatal(1, "no +record_s");
    if (!$value$plusargs("stop_s=%e", stop_s)) $fatal(1, "no +stop_s");
    if (!$value$plusargs("out=%s", out_path)) $fatal(1, "no +out=FILE");
    if (!(stop_s > record_s && record_s >= 0.0)) $fatal(1, "record window is empty");
    out_file = $fopen(out_path, "w");
    if (out_file == 0) $fatal(1, "cannot write %s", out_path);
    step_count = longint'(stop_s / STEP);
    record_from = longint'(record_s / STEP);
  end

  // STIMULUS AND RECORD
  longint n = 0;
  real t;

  always @(posedge clk) begin
    t = real'(n) * STEP;
    rf <= emf_v * ($cos(2.0 * PI * tone1_hz * t)
                   + (tone2_hz > 0.0 ? $cos(2.0 * PI * tone2_hz * t) : 0.0));
    lo <= $cos(2.0 * PI * lo_hz * t);

    // The model output lags the stimulus by two clocks, so the time written
    // is that of the stimulus it answers.
    if (n >= record_from + 2) $fwrite(out_file, "%.12e %.9e\n", real'(n - 2) * STEP, if_out);
    if (n == step_count + 2) begin
      $fclose(out_file);
      $finish;
    end
    n <= n + 1;
  end
endmodule
