// Bench of the ashen model: frequency sweep, tone amplitudes and the power-down hold, set by plusargs.
module ashen_tb;
  timeunit 1ns;
  timeprecision 1ps;

  parameter real STEP_S = 1.0e-9;

  localparam real    PI = 3.14159265358979323846;
  localparam int     TONES = 5;
  localparam longint MIN_WINDOW = 500;  // steps, keeps the frequency snap below 0.1 %
  localparam longint MIN_PERIODS = 2;

  real        inp, inn, outp, outn;
  logic       pd;
  logic [3:0] d;

  ashen #(.STEP_S(STEP_S)) dut (.inp, .inn, .pd, .d, .outp, .outn);

  int handle;

  // PLUSARGS
  // The number check is the one of the parameter file, so that both reject the same text.
  function automatic real real_arg(string name, real fallback, bit required);
    string text;
    if (!$value$plusargs({name, "=%s"}, text)) begin
      if (required) $fatal(1, "ashen_tb: +%s=VALUE is required", name);
      return fallback;
    end
    if (!dut.is_number(text)) $fatal(1, "ashen_tb: +%s=%s is not a number", name, text);
    return text.atoreal();
  endfunction

  // ONE STEP
  // The input is set half a step ahead of the model's step and the output is read half a
  // step after it, so y is exactly the response to x.
  task drive(input real x);
    inp = dut.vcm + 0.5 * x;
    inn = dut.vcm - 0.5 * x;
    #(STEP_S * 1s);
  endtask

  task sample(input real x, output real y);
    drive(x);
    y = outp - outn;
  endtask

  // slowest pole of one biquad at the current code, in steps
  function automatic longint settle_steps();
    real sigma, damping;
    damping = 0.5 / dut.q;
    if (damping < 1.0) sigma = dut.stage1.w0 * damping;
    else sigma = dut.stage1.w0 * (damping - $sqrt(damping * damping - 1.0));
    // Three equal stages decay as t^2 exp(-sigma t), which is below 1e-8 after 25 time
    // constants. That is needed because the far stopband is 70 dB down.
    return longint'($ceil(25.0 / (sigma * STEP_S)));
  endfunction

  // SWEEP
  // Each frequency is moved slightly so that the window holds exactly a whole number of
  // periods, which makes the sine and cosine sums exact without a long window. The written
  // frequency is the one that was run.
  task automatic sweep();
    real    fstart, fstop, ppd, amp, target, f, y, s, c, sum_sin, sum_cos, gain_db, phase_deg;
    longint points, periods, window, settle;

    fstart = real_arg("fstart", 0.0, 1);
    fstop  = real_arg("fstop", 0.0, 1);
    ppd    = real_arg("ppd", 0.0, 1);
    amp    = real_arg("amp", 1.0e-3, 0);
    if (fstart <= 0.0 || fstop < fstart || ppd <= 0.0 || amp <= 0.0)
      $fatal(1, "ashen_tb: sweep needs 0 < fstart <= fstop, ppd > 0 and amp > 0");
    if (fstop >= 0.25 / STEP_S)
      $fatal(1, "ashen_tb: fstop %g Hz is not below a quarter of the step rate", fstop);

    points = longint'($floor(ppd * $log10(fstop / fstart) + 1.0e-9)) + 1;
    settle = settle_steps();
    for (longint point = 0; point < points; point++) begin
      target  = fstart * 10.0 ** (point / ppd);
      periods = longint'($ceil(target * STEP_S * MIN_WINDOW));
      if (periods < MIN_PERIODS) periods = MIN_PERIODS;
      window  = longint'($floor(periods / (target * STEP_S) + 0.5));
      f       = periods / (window * STEP_S);

      sum_sin = 0.0;
      sum_cos = 0.0;
      for (longint n = 0; n < settle + window; n++) begin
        s = $sin(2.0 * PI * ((periods * n) % window) / window);
        sample(amp * s, y);
        if (n >= settle) begin
          c = $cos(2.0 * PI * ((periods * n) % window) / window);
          sum_sin += y * s;
          sum_cos += y * c;
        end
      end

      gain_db   = 20.0 * $log10(2.0 * $sqrt(sum_sin * sum_sin + sum_cos * sum_cos) / (window * amp));
      phase_deg = $atan2(sum_cos, sum_sin) * 180.0 / PI;
      $fwrite(handle, "%.10g %.9f %.6f\n", f, gain_db, phase_deg);
    end
  endtask

  // TONES
  // Amplitudes come from a least-squares fit of a sine and a cosine at each frequency, which
  // is exact for a lone tone over any window and needs whole periods only against the others.
  task automatic tones();
    real    f1, a1, f2, a2, tsettle, tmeas, x, y, cycles;
    real    frequency[TONES];
    string  name[TONES];
    bit     used[TONES];
    real    sum_ss[TONES], sum_cc[TONES], sum_sc[TONES], sum_ys[TONES], sum_yc[TONES];
    real    c, s, det, in_phase, quadrature;
    longint settle, window;

    f1      = real_arg("f1", 0.0, 1);
    a1      = real_arg("a1", 0.0, 1);
    f2      = real_arg("f2", 0.0, 0);
    a2      = real_arg("a2", 0.0, 0);
    tsettle = real_arg("tsettle", 0.0, 1);
    tmeas   = real_arg("tmeas", 0.0, 1);
    if (f1 <= 0.0 || tsettle < 0.0 || tmeas <= 0.0)
      $fatal(1, "ashen_tb: tones needs f1 > 0, tsettle >= 0 and tmeas > 0");
    settle = longint'($floor(tsettle / STEP_S + 0.5));
    window = longint'($floor(tmeas / STEP_S + 0.5));

    name = '{"fund1", "fund2", "hd3", "im3_low", "im3_high"};
    frequency = '{f1, f2, 3.0 * f1, 2.0 * f1 - f2, 2.0 * f2 - f1};
    for (int tone = 0; tone < TONES; tone++) begin
      used[tone] = frequency[tone] > 0.0 && !(tone != 0 && tone != 2 && f2 <= 0.0);
      for (int other = 0; other < tone; other++)
        if (used[other] && (frequency[other] - frequency[tone]) ** 2 < (1.0e-9 * f1) ** 2) used[tone] = 0;
      if (used[tone] && frequency[tone] >= 0.5 / STEP_S) begin
        $display("ashen_tb: %s at %g Hz is above the Nyquist frequency, not measured",
                 name[tone], frequency[tone]);
        used[tone] = 0;
      end
      sum_ss[tone] = 0.0;
      sum_cc[tone] = 0.0;
      sum_sc[tone] = 0.0;
      sum_ys[tone] = 0.0;
      sum_yc[tone] = 0.0;
    end

    for (longint n = 0; n < settle + window; n++) begin
      x = a1 * $sin(2.0 * PI * f1 * STEP_S * n) + a2 * $sin(2.0 * PI * f2 * STEP_S * n);
      sample(x, y);
      if (n >= settle)
        for (int tone = 0; tone < TONES; tone++)
          if (used[tone]) begin
            cycles = frequency[tone] * STEP_S * n;
            s = $sin(2.0 * PI * (cycles - $floor(cycles)));
            c = $cos(2.0 * PI * (cycles - $floor(cycles)));
            sum_ss[tone] += s * s;
            sum_cc[tone] += c * c;
            sum_sc[tone] += s * c;
            sum_ys[tone] += y * s;
            sum_yc[tone] += y * c;
          end
    end

    for (int tone = 0; tone < TONES; tone++)
      if (used[tone]) begin
        det        = sum_ss[tone] * sum_cc[tone] - sum_sc[tone] * sum_sc[tone];
        in_phase   = (sum_ys[tone] * sum_cc[tone] - sum_yc[tone] * sum_sc[tone]) / det;
        quadrature = (sum_yc[tone] * sum_ss[tone] - sum_ys[tone] * sum_sc[tone]) / det;
        $fwrite(handle, "%s %.10g %.6e %.4f\n", name[tone], frequency[tone],
                $sqrt(in_phase * in_phase + quadrature * quadrature),
                $atan2(quadrature, in_phase) * 180.0 / PI);
      end
  endtask

  // POWER-DOWN
  // The filter runs on a tone, is held in power-down while the tone goes on, and is released
  // with the tone restarted at zero phase. With +fresh only the last part is run, from time
  // zero, so the two records after release can be compared line by line.
  task automatic pdtest();
    localparam longint BUSY = 400, HELD = 200, RUN = 400;
    real f1, a1;

    f1 = real_arg("f1", dut.stage1.w0 / (2.0 * PI), 0);
    a1 = real_arg("a1", 0.1, 0);
    if (!$test$plusargs("fresh")) begin
      for (longint n = 0; n < BUSY + HELD; n++) begin
        pd = n >= BUSY;
        drive(a1 * $sin(2.0 * PI * f1 * STEP_S * n));
        $fwrite(handle, "%s %0d %.17g %.17g\n", pd ? "pd" : "busy", n, outp, outn);
      end
      pd = 1'b0;
    end
    for (longint n = 0; n < RUN; n++) begin
      drive(a1 * $sin(2.0 * PI * f1 * STEP_S * n));
      $fwrite(handle, "run %0d %.17g %.17g\n", n, outp, outn);
    end
  endtask

  // MAIN
  initial begin
    string out, mode, text;
    int    code;

    pd  = 1'b0;
    d   = 4'd0;
    inp = 0.0;
    inn = 0.0;
    wait (dut.loaded === 1'b1);

    code = dut.code_fit;
    if ($value$plusargs("code=%s", text)) begin
      code = text.atoi();
      if (!dut.is_integer(text) || code > 15) $fatal(1, "ashen_tb: +code=%s is not 0 to 15", text);
    end
    d = 4'(code);
    if (!$value$plusargs("out=%s", out)) $fatal(1, "ashen_tb: +out=FILE is required");
    mode = $test$plusargs("pdtest") ? "pdtest" : "sweep";
    void'($value$plusargs("mode=%s", mode));
    handle = $fopen(out, "w");
    if (handle == 0) $fatal(1, "ashen_tb: cannot write '%s'", out);

    #(0.5 * STEP_S * 1s);
    if (mode == "sweep") sweep();
    else if (mode == "tones") tones();
    else if (mode == "pdtest") pdtest();
    else $fatal(1, "ashen_tb: +mode=%s is not sweep, tones or pdtest", mode);
    $fclose(handle);
    $finish;
  end

endmodule
