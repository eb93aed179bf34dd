`timescale 1fs/1fs

module krenca_tone #(
  parameter string PARAMS = ""
) ();

  localparam real FREQUENCY = 1e9;
  localparam real AMPLITUDE = 1e-3;
  localparam integer WINDOW = 200000;

  real rfin = 0.0, rfout;
  logic pd = 1'b0;

  `include "krenca_bench.svh"

  krenca #(.PARAMS(PARAMS), .STEP(STEP)) dut (.rfin(rfin), .rfout(rfout), .pd(pd));

  initial begin
    real amplitude_out, unused;

    #(STEP_FS);
    tones(settle_steps(dut.pole_hz), WINDOW, AMPLITUDE, FREQUENCY, 0.0, FREQUENCY, FREQUENCY, FREQUENCY,
          amplitude_out, unused);
    if (!(amplitude_out > 0.0))
      $fatal(1, "krenca_tone: no tone measured at rfout");
    $display("model_gain_1g_db = %.9g", 20.0 * $log10(amplitude_out / AMPLITUDE));
    $finish(0);
  end

endmodule
