// Real-number model of the rxfe front-end at one corner.
module rxfe_model #(
  parameter real STEP = 10e-12                   // s, one sample a clock
) (
  input  logic clk,
  input  real  rf,                               // source EMF, V
  input  real  lo,                               // LO, unit cosine
  output real  if_out                            // differential IF, V
);
  timeunit 1ps;
  timeprecision 1ps;

  localparam real PI = 3.141592653589793;

  // PARAMETERS
  real a1;                                       // A/V, drain current of M3, M4 per volt of EMF
  real a3;                                       // A/V^3
  real commutation;                              // IF current per drain current, at the IF
  real if_ohms;                                  // IF load, differential, at low frequency
  real if_pole_hz;
  real noise_v2_hz;                              // own noise referred to the EMF, one-sided
  longint unsigned seed;

  real noise_rms;
  real alpha;
  longint unsigned state;

  initial begin : read_parameters
    string path;
    string name;
    real value;
    int file;
    int count;
    int found;

    if (!$value$plusargs("params=%s", path)) $fatal(1, "no +params=FILE");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot open %s", path);

    found = 0;
    while (!$feof(file)) begin
      count = $fscanf(file, "%s %e\n", name, value);
      if (count == 2) begin
        case (name)
          "a1":          begin a1 = value;          found |= 1;  end
          "a3":          begin a3 = value;          found |= 2;  end
          "commutation": begin commutation = value; found |= 4;  end
          "if_ohms":     begin if_ohms = value;     found |= 8;  end
          "if_pole_hz":  begin if_pole_hz = value;  found |= 16; end
          "noise_v2_hz": begin noise_v2_hz = value; found |= 32; end
          "seed":        begin seed = longint'(value); found |= 64; end
          default:       $fatal(1, "%s: unknown parameter %s", path, name);
        endcase
      end else if (count > 0 || !$feof(file)) begin
        $fatal(1, "%s: a line is not NAME VALUE", path);
      end
    end
    $fclose(file);
    if (found != 127) $fatal(1, "%s: parameters missing (mask %0d of 127)", path, found);
    if (if_ohms <= 0.0 || if_pole_hz <= 0.0 || noise_v2_hz < 0.0 || seed == 0)
      $fatal(1, "%s: if_ohms, if_pole_hz and seed must be positive, noise_v2_hz not negative", path);

    // White noise of one-sided density S over the band up to 1/(2 STEP)
    noise_rms = $sqrt(noise_v2_hz / (2.0 * STEP));
    alpha = 1.0 - $exp(-2.0 * PI * if_pole_hz * STEP);
    state = seed;
    if_out = 0.0;
  end

  // NOISE GENERATOR
  // xorshift64*, then Box-Muller
  function automatic real uniform();
    state ^= state >> 12;
    state ^= state << 25;
    state ^= state >> 27;
    return (real'((state * 64'h2545F4914F6CDD1D) >> 11) + 1.0) / 9007199254740992.0;
  endfunction

  function automatic real gaussian();
    real u1 = uniform();
    real u2 = uniform();
    return $sqrt(-2.0 * $ln(u1)) * $cos(2.0 * PI * u2);
  endfunction

  // SIGNAL PATH
  real x;
  real drain;
  real mixed;

  always @(posedge clk) begin
    x = rf + noise_rms * gaussian();
    drain = a1 * x + a3 * x * x * x;

    // Only the LO fundamental is kept, since the tanks ahead of the quad
    // leave nothing near its harmonics to fold down.
    mixed = 2.0 * commutation * drain * lo;

    if_out <= if_out + alpha * (if_ohms * mixed - if_out);
  end
endmodule
