`timescale 1fs/1fs

module krenca_levels #(
  parameter string PARAMS = "",
  parameter string LEVELS = ""
) ();

  localparam real STEP = 1e-12;
  localparam longint STEP_FS = longint'(STEP * 1e15);
  localparam real PI = 3.14159265358979323846;
  localparam integer WINDOW = 100000;

  real rfin = 0.0, rfout;
  logic pd = 1'b1;
  integer settle;

  krenca #(.PARAMS(PARAMS), .STEP(STEP)) dut (.rfin(rfin), .rfout(rfout), .pd(pd));

  // amplitudes of rfout at 1.0 and 0.9 GHz, with tones at 1.0 and 1.1 GHz on rfin
  task automatic record(input real amplitude1, amplitude2, output real fundamental, im3);
    real t, phase, f_cos, f_sin, i_cos, i_sin;

    // clear the pole state for one step
    pd <= 1'b1;
    #(STEP_FS);
    pd <= 1'b0;

    f_cos = 0.0;
    f_sin = 0.0;
    i_cos = 0.0;
    i_sin = 0.0;
    for (integer k = 0; k < settle + WINDOW; k++) begin
      t = k * STEP;
      rfin <= amplitude1 * $cos(2.0 * PI * 1.0e9 * t) + amplitude2 * $cos(2.0 * PI * 1.1e9 * t);
      if (k >= settle) begin
        phase = 2.0 * PI * 1.0e9 * t;
        f_cos += rfout * $cos(phase);
        f_sin += rfout * $sin(phase);
        phase = 2.0 * PI * 0.9e9 * t;
        i_cos += rfout * $cos(phase);
        i_sin += rfout * $sin(phase);
      end
      #(STEP_FS);
    end
    fundamental = 2.0 / WINDOW * $sqrt(f_cos ** 2 + f_sin ** 2);
    im3 = 2.0 / WINDOW * $sqrt(i_cos ** 2 + i_sin ** 2);
  endtask

  initial begin
    real levels[$];
    real value, fundamental, im3;
    string line, rest;
    integer fd, count;

    // amplitude list
    fd = $fopen(LEVELS, "r");
    if (fd == 0)
      $fatal(1, "krenca_levels: cannot open level file '%s'", LEVELS);
    while ($fgets(line, fd)) begin
      rest = "";
      count = $sscanf(line, "%s", rest);
      if (count <= 0 || rest[0] == "#")
        continue;
      count = $sscanf(line, "%f %s", value, rest);
      if (count != 1 || !(value >= 0.0 && value - value == 0.0))
        $fatal(1, "krenca_levels: %s: bad amplitude line '%s'", LEVELS, line);
      levels.push_back(value);
    end
    $fclose(fd);
    if (levels.size() == 0)
      $fatal(1, "krenca_levels: %s holds no amplitude", LEVELS);

    // settle for 20 ns or 30 pole time constants, whichever is longer
    #(STEP_FS);
    settle = $rtoi(30.0 / (2.0 * PI * dut.pole_hz * STEP));
    if (settle < 20000)
      settle = 20000;

    foreach (levels[i]) begin
      record(levels[i], levels[i], fundamental, im3);
      $display("level %.6g fundamental %.9g im3 %.9g", levels[i], fundamental, im3);
      record(levels[i], 0.0, fundamental, im3);
      $display("single %.6g fundamental %.9g", levels[i], fundamental);
    end
    $finish(0);
  end

endmodule
