localparam real STEP = 1e-12;
localparam longint STEP_FS = longint'(STEP * 1e15);
localparam real PI = 3.14159265358979323846;

// 20 ns or 30 pole time constants, whichever is longer
function automatic integer settle_steps(input real pole_hz);
  settle_steps = $rtoi(30.0 / (2.0 * PI * pole_hz * STEP));
  if (settle_steps < 20000)
    settle_steps = 20000;
endfunction

// amplitudes of rfout at fa and fb over window steps after settle, with tones at f1 and f2 on rfin
task automatic tones(input integer settle, window, input real amplitude1, f1, amplitude2, f2, fa, fb,
                     output real amplitude_a, amplitude_b);
  real t, ia = 0.0, qa = 0.0, ib = 0.0, qb = 0.0;
  for (integer k = 0; k < settle + window; k++) begin
    t = k * STEP;
    rfin <= amplitude1 * $cos(2.0 * PI * f1 * t) + amplitude2 * $cos(2.0 * PI * f2 * t);
    if (k >= settle) begin
      ia += rfout * $cos(2.0 * PI * fa * t);
      qa += rfout * $sin(2.0 * PI * fa * t);
      ib += rfout * $cos(2.0 * PI * fb * t);
      qb += rfout * $sin(2.0 * PI * fb * t);
    end
    #(STEP_FS);
  end
  amplitude_a = 2.0 / window * $sqrt(ia * ia + qa * qa);
  amplitude_b = 2.0 / window * $sqrt(ib * ib + qb * qb);
endtask
