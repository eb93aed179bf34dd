`timescale 1fs/1fs

module krenca_levels #(
  parameter string PARAMS = "",
  parameter string LEVELS = ""
) ();

  localparam integer WINDOW = 100000;

  real rfin = 0.0, rfout;
  logic pd = 1'b1;
  integer settle;

  `include "krenca_bench.svh"

  krenca #(.PARAMS(PARAMS), .STEP(STEP)) dut (.rfin(rfin), .rfout(rfout), .pd(pd));

  // two tones after one step of power-down, which clears the pole state
  task automatic record(input real amplitude1, amplitude2, output real fundamental, im3);
    pd <= 1'b1;
    #(STEP_FS);
    pd <= 1'b0;
    tones(settle, WINDOW, amplitude1, 1.0e9, amplitude2, 1.1e9, 1.0e9, 0.9e9, fundamental, im3);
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

    #(STEP_FS);
    settle = settle_steps(dut.pole_hz);

    foreach (levels[i]) begin
      record(levels[i], levels[i], fundamental, im3);
      $display("level %.6g fundamental %.9g im3 %.9g", levels[i], fundamental, im3);
      record(levels[i], 0.0, fundamental, im3);
      $display("single %.6g fundamental %.9g", levels[i], fundamental);
    end
    $finish(0);
  end

endmodule
