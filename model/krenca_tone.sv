`timescale 1fs/1fs

module krenca_tone #(
  parameter string PARAMS = ""
) ();

  localparam real STEP = 1e-12;
  localparam longint STEP_FS = longint'(STEP * 1e15);
  localparam real PI = 3.14159265358979323846;
  localparam real FREQUENCY = 1e9;
  localparam real AMPLITUDE = 1e-3;
  localparam integer WINDOW = 200000;

  real rfin = 0.0, rfout;
  logic pd = 1'b0;

  krenca #(.PARAMS(PARAMS), .STEP(STEP)) dut (.rfin(rfin), .rfout(rfout), .pd(pd));

  initial begin
    real t, phase_cos, phase_sin, in_cos, in_sin, out_cos, out_sin, amplitude_in, amplitude_out;
    integer settle;

    // settle for 20 ns or 30 pole time constants, whichever is longer
    #(STEP_FS);
    settle = $rtoi(30.0 / (2.0 * PI * dut.pole_hz * STEP));
    if (settle < 20000)
      settle = 20000;

    in_cos = 0.0;
    in_sin = 0.0;
    out_cos = 0.0;
    out_sin = 0.0;
    for (integer k = 0; k < settle + WINDOW; k++) begin
      t = k * STEP;
      phase_cos = $cos(2.0 * PI * FREQUENCY * t);
      phase_sin = $sin(2.0 * PI * FREQUENCY * t);
      rfin <= AMPLITUDE * phase_cos;
      if (k >= settle) begin
        in_cos += rfin * phase_cos;
        in_sin += rfin * phase_sin;
        out_cos += rfout * phase_cos;
        out_sin += rfout * phase_sin;
      end
      #(STEP_FS);
    end

    amplitude_in = $sqrt(in_cos ** 2 + in_sin ** 2);
    amplitude_out = $sqrt(out_cos ** 2 + out_sin ** 2);
    if (!(amplitude_in > 0.0 && amplitude_out > 0.0))
      $fatal(1, "krenca_tone: no tone measured at rfin or rfout");
    $display("model_gain_1g_db = %.9g", 20.0 * $log10(amplitude_out / amplitude_in));
    $finish(0);
  end

endmodule
