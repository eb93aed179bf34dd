`timescale 1fs/1fs

module krenca_check #(
  parameter string PARAMS = "",
  parameter string WHITE_PARAMS = ""
) ();

  localparam integer SETTLE = 5000;
  localparam integer WINDOW = 200000;
  localparam integer NOISE_SAMPLES = 1000000;

  // known answer of model_known.params, model_white.params has the same gain and noise
  localparam real GAIN_DB = 20.0;
  localparam real POLE_HZ = 1e9;
  localparam real NOISE_NV = 1.0;
  localparam real CUBIC = -4.0;

  real rfin = 0.0, rfout, white_out;
  logic pd = 1'b1, white_pd = 1'b1;

  `include "krenca_bench.svh"

  krenca #(.PARAMS(PARAMS), .STEP(STEP)) dut (.rfin(rfin), .rfout(rfout), .pd(pd));
  krenca #(.PARAMS(WHITE_PARAMS), .STEP(STEP)) white (.rfin(rfin), .rfout(white_out), .pd(white_pd));

  task check(input string name, input real measured, expected, tolerance);
    $display("%-14s measured %11.6f expected %11.6f tolerance %.3f",
             name, measured, expected, tolerance);
    if (!((measured - expected) ** 2 <= tolerance ** 2))
      $fatal(1, "krenca_check: %s out of tolerance", name);
  endtask

  initial begin
    real low, corner, fundamental, im3, unused;
    real sum, squares, variance, largest;

    // gain well below the pole
    pd <= 1'b0;
    tones(SETTLE, WINDOW, 0.03, 100e6, 0.0, 0.0, 100e6, 100e6, low, unused);
    check("gain_100m_db", 20.0 * $log10(low / 0.03),
          GAIN_DB + 20.0 * $log10(1.0 + 0.75 * CUBIC * 0.03 ** 2)
          - 10.0 * $log10(1.0 + (100e6 / POLE_HZ) ** 2), 0.005);

    // -3 dB point
    tones(SETTLE, WINDOW, 0.03, POLE_HZ, 0.0, 0.0, POLE_HZ, POLE_HZ, corner, unused);
    check("gain_pole_db", 20.0 * $log10(corner / 0.03),
          GAIN_DB + 20.0 * $log10(1.0 + 0.75 * CUBIC * 0.03 ** 2) - 10.0 * $log10(2.0), 0.005);

    // im3 at 90 MHz against the 100 MHz fundamental, with compression and the pole
    tones(SETTLE, WINDOW, 0.1, 100e6, 0.1, 110e6, 100e6, 90e6, fundamental, im3);
    check("im3_db", 20.0 * $log10(im3 / fundamental),
          20.0 * $log10(0.75 * -CUBIC * 0.1 ** 2 / (1.0 + 2.25 * CUBIC * 0.1 ** 2))
          + 10.0 * $log10((1.0 + (100e6 / POLE_HZ) ** 2) / (1.0 + (90e6 / POLE_HZ) ** 2)), 0.03);

    // input noise density from the variance of the white model's output
    pd <= 1'b1;
    white_pd <= 1'b0;
    rfin <= 0.0;
    repeat (4) #(STEP_FS);
    sum = 0.0;
    squares = 0.0;
    repeat (NOISE_SAMPLES) begin
      sum += white_out;
      squares += white_out ** 2;
      #(STEP_FS);
    end
    variance = squares / NOISE_SAMPLES - (sum / NOISE_SAMPLES) ** 2;
    check("noise_nv", $sqrt(variance * 2.0 * STEP) / 10.0 ** (GAIN_DB / 20.0) * 1e9, NOISE_NV, 0.005);

    // power-down under a tone
    white_pd <= 1'b1;
    largest = 0.0;
    for (integer k = 0; k < 20000; k++) begin
      pd <= k >= 10000;
      rfin <= 0.03 * $cos(2.0 * PI * 100e6 * k * STEP);
      #(STEP_FS);
      if (k > 10000 && rfout ** 2 > largest ** 2)
        largest = rfout;
    end
    check("pd_rfout_v", largest, 0.0, 0.0);

    $display("MODEL CHECK PASS");
    $finish(0);
  end

endmodule
