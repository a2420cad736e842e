// One lossy bandpass biquad of the ashen model, bilinear at a fixed step and pre-warped at w0.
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
  input  real        a3
);
  timeunit 1ns;
  timeprecision 1ps;

  localparam real PI = 3.14159265358979323846;

  // TUNING
  // w0 and wz follow 1/(cfix + code), and Q and the gain are taken as the same at every code
  real scale, w0, wz;

  assign scale = (cfix + code_fit) / (cfix + code);
  assign w0    = 2.0 * PI * f0_hz * scale;
  assign wz    = 2.0 * PI * fz_hz * scale;

  // CONTINUOUS TIME
  // H(s) = (num_s1 s + num_s0) / (s^2 + den_s1 s + den_s0)
  real num_s1, num_s0, den_s1, den_s0;

  assign num_s1 = gain * w0 * w0 / (q * $sqrt(w0 * w0 + wz * wz));
  assign num_s0 = num_s1 * wz;
  assign den_s1 = w0 / q;
  assign den_s0 = w0 * w0;

  // DISCRETE TIME
  // s = k (1 - 1/z) / (1 + 1/z), with k chosen so that z = exp(j w0 STEP_S) maps to s = j w0
  real k, norm, b0, b1, b2, a1, a2;

  assign k    = w0 / $tan(0.5 * w0 * STEP_S);
  assign norm = k * k + den_s1 * k + den_s0;
  assign b0   = (num_s1 * k + num_s0) / norm;
  assign b1   = 2.0 * num_s0 / norm;
  assign b2   = (num_s0 - num_s1 * k) / norm;
  assign a1   = 2.0 * (den_s0 - k * k) / norm;
  assign a2   = (k * k - den_s1 * k + den_s0) / norm;

  // DIFFERENCE EQUATION
  // Transposed direct form II, advanced once a step by the cascade. The stages are called in
  // order within one step, so the cascade adds no delay between them.
  real s1, s2;

  task advance(input real x, output real y);
    real x_nl;
    x_nl = x + a3 * x * x * x;
    y    = b0 * x_nl + s1;
    s1   = b1 * x_nl - a1 * y + s2;
    s2   = b2 * x_nl - a2 * y;
  endtask

  task clear();
    s1 = 0.0;
    s2 = 0.0;
  endtask

endmodule
