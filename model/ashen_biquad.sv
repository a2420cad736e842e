// One two-integrator-loop biquad of the ashen model, with a cubic on its input cell and on its loop cells.
module ashen_biquad #(
  parameter real STEP_S = 1.0e-9
) (
  input  logic [3:0] code,
  input  int         code_fit,
  input  real        cfix,
  input  real        f0_hz,
  input  real        q,
  input  real        gain,
  input  real        fz_hz,
  input  real        a3,
  input  real        a3_loop,
  input  real        g4_ratio
);
  timeunit 1ns;
  timeprecision 1ps;

  localparam real PI = 3.14159265358979323846;
  localparam int  ITERATIONS = 8;

  // TUNING
  // Every transconductance over C follows 1/(cfix + code), and Q and the gain are taken
  // as the same at every code.
  real scale, w0, wz;

  assign scale = (cfix + code_fit) / (cfix + code);
  assign w0    = 2.0 * PI * f0_hz * scale;
  assign wz    = 2.0 * PI * fz_hz * scale;

  // CELLS OVER C
  // H(s) = A (s + wz) / (s^2 + (w0/Q) s + w0^2) is split into the cells of the circuit:
  // G1/C = A, G2/C = G3/C = loop, G4/C + g1/C = damping and g2/C = wz. G4 takes its share
  // of the damping from its unit count against G1, and the rest is the node's own linear loss.
  real input_rate, damping, loop, g4_rate;

  assign input_rate = gain * w0 * w0 / (q * $sqrt(w0 * w0 + wz * wz));
  assign damping    = w0 / q - wz;
  assign loop       = $sqrt(w0 * w0 - damping * wz);
  assign g4_rate    = (g4_ratio * magnitude(input_rate) < damping) ? g4_ratio * magnitude(input_rate) : damping;

  // TRAPEZOIDAL STEP
  // h = 2/k with k pre-warped at w0 makes the linear part exactly the bilinear transform,
  // so the centre lands on w0 at any step. (I - h/2 M) x' = (I + h/2 M) x + h/2 (f + f').
  real h, m11, m12, m21, m22, det, p11, p12, p21, p22;

  assign h   = 2.0 * $tan(0.5 * w0 * STEP_S) / w0;
  assign m11 = -damping;
  assign m12 = -loop;
  assign m21 = loop;
  assign m22 = -wz;
  assign det = (1.0 - 0.5 * h * m11) * (1.0 - 0.5 * h * m22) - 0.25 * h * h * m12 * m21;
  assign p11 = (1.0 - 0.5 * h * m22) / det;
  assign p12 = 0.5 * h * m12 / det;
  assign p21 = 0.5 * h * m21 / det;
  assign p22 = (1.0 - 0.5 * h * m11) / det;

  // STATE
  // v1 is the bandpass output and v2 the second integrator, both differential. force1 and
  // force2 hold the nonlinear and input terms of the last step.
  real v1, v2, force1, force2;

  function automatic real magnitude(input real x);
    return x < 0.0 ? -x : x;
  endfunction

  function automatic real cubic(input real x, input real coefficient);
    return coefficient * x * x * x;
  endfunction

  // nonlinear and input part of dv/dt, beyond the linear matrix
  task automatic forces(input real x, input real u1, input real u2, output real f1, output real f2);
    f1 = input_rate * (x + cubic(x, a3)) - loop * cubic(u2, a3_loop) - g4_rate * cubic(u1, a3_loop);
    f2 = loop * cubic(u1, a3_loop);
  endtask

  task automatic advance(input real x, output real y);
    real r1, r2, n1, n2, next1, next2, last1, last2;
    r1 = v1 + 0.5 * h * (m11 * v1 + m12 * v2 + force1);
    r2 = v2 + 0.5 * h * (m21 * v1 + m22 * v2 + force2);

    // The cubic terms are a few percent of the linear ones, so the fixed point converges
    // to rounding within a few passes.
    next1 = v1;
    next2 = v2;
    for (int pass = 0; pass < ITERATIONS; pass++) begin
      last1 = next1;
      last2 = next2;
      forces(x, next1, next2, n1, n2);
      next1 = p11 * (r1 + 0.5 * h * n1) + p12 * (r2 + 0.5 * h * n2);
      next2 = p21 * (r1 + 0.5 * h * n1) + p22 * (r2 + 0.5 * h * n2);
      if (a3_loop == 0.0 || magnitude(next1 - last1) + magnitude(next2 - last2) <= 1.0e-14 * (magnitude(next1) + magnitude(next2)))
        break;
    end
    forces(x, next1, next2, force1, force2);
    v1 = next1;
    v2 = next2;
    y  = v1;
  endtask

  task clear();
    v1     = 0.0;
    v2     = 0.0;
    force1 = 0.0;
    force2 = 0.0;
  endtask

endmodule
