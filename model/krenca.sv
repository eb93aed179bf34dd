`timescale 1fs/1fs

// PARAMS is left untyped because icarus 13 cannot override a string-typed
// parameter with another parameter (iverilog issue 1442)
module krenca #(
  parameter PARAMS = "",
  parameter real STEP = 1e-12,
  parameter integer SEED = 1
) (
  input real rfin,
  output real rfout,
  input logic pd
);

  localparam real PI = 3.14159265358979323846;
  localparam longint STEP_FS = longint'(STEP * 1e15);

  real gain_db, pole_hz, noise_nv, cubic_per_v2;
  real a1, c3, en, alpha;
  real u, w, y;
  real spare;
  bit have_spare;
  integer seed = SEED;

  // parameter file
  initial begin : load
    static string names[4] = '{"gain_db", "pole_hz", "noise_nv", "cubic_per_v2"};
    real values[4];
    bit seen[4];
    string line, name, rest;
    real value;
    integer fd, count, index;

    if (STEP_FS <= 0 || (STEP * 1e15 - STEP_FS) ** 2 > 1e-12)
      $fatal(1, "krenca: STEP %.9g s is not a whole number of fs", STEP);
    fd = $fopen(PARAMS, "r");
    if (fd == 0)
      $fatal(1, "krenca: cannot open parameter file '%s'", PARAMS);

    while ($fgets(line, fd)) begin
      name = "";
      count = $sscanf(line, "%s %f %s", name, value, rest);
      if (count <= 0 || name[0] == "#")
        continue;
      index = -1;
      foreach (names[i])
        if (name == names[i])
          index = i;
      if (index < 0)
        $fatal(1, "krenca: %s: unknown name '%s'", PARAMS, name);
      if (count != 2 || value - value != 0.0)
        $fatal(1, "krenca: %s: %s needs exactly one finite number", PARAMS, name);
      if (seen[index])
        $fatal(1, "krenca: %s: %s given twice", PARAMS, name);
      seen[index] = 1;
      values[index] = value;
    end
    $fclose(fd);

    foreach (names[i])
      if (!seen[i])
        $fatal(1, "krenca: %s: %s missing", PARAMS, names[i]);
    gain_db = values[0];
    pole_hz = values[1];
    noise_nv = values[2];
    cubic_per_v2 = values[3];
    if (pole_hz <= 0.0)
      $fatal(1, "krenca: %s: pole_hz must be above zero", PARAMS);
    if (noise_nv < 0.0)
      $fatal(1, "krenca: %s: noise_nv must not be negative", PARAMS);

    a1 = -(10.0 ** (gain_db / 20.0));
    c3 = cubic_per_v2;
    en = noise_nv * 1e-9;
    alpha = $exp(-2.0 * PI * pole_hz * STEP);
  end

  // standard normal, box-muller on $random
  function real uniform();
    return ($unsigned($random(seed)) + 0.5) / 4294967296.0;
  endfunction

  function real normal();
    real radius, angle;
    if (have_spare) begin
      have_spare = 0;
      return spare;
    end
    radius = $sqrt(-2.0 * $ln(uniform()));
    angle = 2.0 * PI * uniform();
    spare = radius * $sin(angle);
    have_spare = 1;
    return radius * $cos(angle);
  endfunction

  // pd is taken as off unless driven low
  always begin
    #(STEP_FS);
    if (pd !== 1'b0) begin
      y = 0.0;
      have_spare = 0;
      rfout <= 0.0;
    end else begin
      // input-referred white noise
      u = rfin + en * $sqrt(1.0 / (2.0 * STEP)) * normal();
      // inverting gain with cubic term
      w = a1 * (u + c3 * u * u * u);
      // impulse-invariant pole scaled to unity dc gain, its -3 dB point is off
      // by at most 0.006 dB up to 20 GHz at 1 ps, and a pole far above nyquist
      // passes w unchanged
      y = alpha * y + (1.0 - alpha) * w;
      rfout <= y;
    end
  end

endmodule
