// Real-number model of the ashen filter: three equal biquads in cascade, read from a parameter file.
module ashen #(
  parameter real   STEP_S = 1.0e-9,
  parameter string PARAMS = ""      // +params=FILE overrides
) (
  input  real        inp,
  input  real        inn,
  input  logic       pd,
  input  logic [3:0] d,
  output real        outp,
  output real        outn
);
  timeunit 1ns;
  timeprecision 1ps;

  // The supplies and IREF have no pins here because bias and supply are not modelled.

  localparam int KEYS = 11;

  // PARAMETERS FROM THE FILE
  string corner;
  int    code_fit;
  real   cfix, f0_hz, q, gain, fz_hz, a3, vcm, a3_loop, g4_ratio;
  int    stages;
  logic  loaded;

  function automatic string key_name(int index);
    case (index)
      0:       return "corner";
      1:       return "code";
      2:       return "cfix";
      3:       return "f0_hz";
      4:       return "q";
      5:       return "gain";
      6:       return "fz_hz";
      7:       return "a3";
      8:       return "vcm";
      9:       return "a3_loop";
      default: return "g4_ratio";
    endcase
  endfunction

  function automatic int key_index(string key);
    for (int index = 0; index < KEYS; index++)
      if (key == key_name(index)) return index;
    return -1;
  endfunction

  function automatic bit is_digit(byte c);
    return c >= "0" && c <= "9";
  endfunction

  // Icarus reads "\r" as a plain r, so the control characters are given by code.
  function automatic bit is_space(byte c);
    return c == " " || c == 8'd9 || c == 8'd10 || c == 8'd13;
  endfunction

  // plain decimal number with optional sign, fraction and exponent
  function automatic bit is_number(string text);
    int position, digits;
    position = 0;
    digits = 0;
    if (position < text.len() && (text[position] == "+" || text[position] == "-")) position++;
    while (position < text.len() && is_digit(text[position])) begin
      position++;
      digits++;
    end
    if (position < text.len() && text[position] == ".") begin
      position++;
      while (position < text.len() && is_digit(text[position])) begin
        position++;
        digits++;
      end
    end
    if (digits == 0) return 0;
    if (position < text.len() && (text[position] == "e" || text[position] == "E")) begin
      position++;
      digits = 0;
      if (position < text.len() && (text[position] == "+" || text[position] == "-")) position++;
      while (position < text.len() && is_digit(text[position])) begin
        position++;
        digits++;
      end
      if (digits == 0) return 0;
    end
    return position == text.len();
  endfunction

  function automatic bit is_integer(string text);
    if (text.len() == 0) return 0;
    for (int position = 0; position < text.len(); position++)
      if (!is_digit(text[position])) return 0;
    return 1;
  endfunction

  function automatic bit is_word(string text);
    if (text.len() == 0) return 0;
    for (int position = 0; position < text.len(); position++)
      if (!(is_digit(text[position]) || text[position] == "_" || text[position] == "-"
            || (text[position] >= "a" && text[position] <= "z")
            || (text[position] >= "A" && text[position] <= "Z")))
        return 0;
    return 1;
  endfunction

  // first two words of a line, comment removed
  task automatic split(input string line, output int count, output string first, output string second);
    int stop, start;
    stop = line.len();
    start = -1;
    count = 0;
    first = "";
    second = "";
    for (int position = 0; position < line.len(); position++)
      if (line[position] == "#" && stop == line.len()) stop = position;
    for (int position = 0; position <= stop; position++)
      if (position < stop && !is_space(line[position])) begin
        if (start < 0) start = position;
      end else if (start >= 0) begin
        if (count == 0) first = line.substr(start, position - 1);
        else if (count == 1) second = line.substr(start, position - 1);
        count++;
        start = -1;
      end
  endtask

  task automatic read_params(input string file);
    int    handle, number, count, index;
    string line, key, value;
    bit    seen[KEYS];
    real   number_value;

    handle = $fopen(file, "r");
    if (handle == 0) $fatal(1, "ashen: cannot open parameter file '%s'", file);
    number = 0;
    while (!$feof(handle)) begin
      line = "";
      if ($fgets(line, handle) == 0) break;
      number++;
      split(line, count, key, value);
      if (count == 0) continue;
      index = key_index(key);
      if (index < 0)
        $fatal(1, "ashen: %s line %0d: unknown key '%s'", file, number, key);
      if (count != 2)
        $fatal(1, "ashen: %s line %0d: key '%s' needs exactly one value", file, number, key);
      if (seen[index])
        $fatal(1, "ashen: %s line %0d: key '%s' is given twice", file, number, key);
      seen[index] = 1'b1;

      if (index == 0) begin
        if (!is_word(value))
          $fatal(1, "ashen: %s line %0d: key '%s' has unparsable value '%s'", file, number, key, value);
        corner = value;
      end else if (index == 1) begin
        if (!is_integer(value))
          $fatal(1, "ashen: %s line %0d: key '%s' has unparsable value '%s'", file, number, key, value);
        code_fit = value.atoi();
      end else begin
        if (!is_number(value))
          $fatal(1, "ashen: %s line %0d: key '%s' has unparsable value '%s'", file, number, key, value);
        number_value = value.atoreal();
        case (index)
          2:       cfix = number_value;
          3:       f0_hz = number_value;
          4:       q = number_value;
          5:       gain = number_value;
          6:       fz_hz = number_value;
          7:       a3 = number_value;
          8:       vcm = number_value;
          9:       a3_loop = number_value;
          default: g4_ratio = number_value;
        endcase
      end
    end
    $fclose(handle);

    for (index = 0; index < KEYS; index++)
      if (!seen[index]) $fatal(1, "ashen: %s: missing key '%s'", file, key_name(index));

    // RANGES
    if (code_fit < 0 || code_fit > 15)
      $fatal(1, "ashen: %s: key 'code' must be 0 to 15, not %0d", file, code_fit);
    if (cfix <= 0.0) $fatal(1, "ashen: %s: key 'cfix' must be positive, not %g", file, cfix);
    if (f0_hz <= 0.0) $fatal(1, "ashen: %s: key 'f0_hz' must be positive, not %g", file, f0_hz);
    if (q <= 0.0) $fatal(1, "ashen: %s: key 'q' must be positive, not %g", file, q);
    if (fz_hz < 0.0) $fatal(1, "ashen: %s: key 'fz_hz' must not be negative, not %g", file, fz_hz);
    if (g4_ratio < 0.0) $fatal(1, "ashen: %s: key 'g4_ratio' must not be negative, not %g", file, g4_ratio);

    // The cells of the loop need w0/Q above the zero and w0^2 above the damping times the zero.
    if (f0_hz / q <= fz_hz || f0_hz * f0_hz <= (f0_hz / q - fz_hz) * fz_hz)
      $fatal(1, "ashen: %s: keys 'f0_hz', 'q' and 'fz_hz' give no two-integrator loop", file);

    // Code 0 has the highest w0, and the pre-warp needs it below the Nyquist frequency.
    if (f0_hz * (cfix + code_fit) / cfix >= 0.5 / STEP_S)
      $fatal(1, "ashen: %s: key 'f0_hz' puts code 0 above the Nyquist frequency of the %g s step",
             file, STEP_S);
  endtask

  initial begin
    string file;
    loaded = 1'b0;
    file = PARAMS;
    void'($value$plusargs("params=%s", file));
    stages = 3;
    if ($value$plusargs("stages=%d", stages) && stages != 1 && stages != 3)
      $fatal(1, "ashen: +stages=%0d is not 1 or 3", stages);
    if (file == "") $fatal(1, "ashen: no parameter file, set PARAMS or +params=FILE");
    read_params(file);
    loaded = 1'b1;
    $display("ashen: %s, corner %s, code %0d, f0 %g Hz, q %g, gain %g", file, corner, code_fit,
             f0_hz, q, gain);
  end

  // CASCADE
  // In power-down every state is held at zero, so a release starts from rest and the model's
  // wake-up is the filter envelope alone. The settling of the transistor bias is not modelled.
  ashen_biquad #(.STEP_S(STEP_S)) stage1 (.code(d), .code_fit, .cfix, .f0_hz, .q, .gain, .fz_hz, .a3, .a3_loop, .g4_ratio);
  ashen_biquad #(.STEP_S(STEP_S)) stage2 (.code(d), .code_fit, .cfix, .f0_hz, .q, .gain, .fz_hz, .a3, .a3_loop, .g4_ratio);
  ashen_biquad #(.STEP_S(STEP_S)) stage3 (.code(d), .code_fit, .cfix, .f0_hz, .q, .gain, .fz_hz, .a3, .a3_loop, .g4_ratio);

  // TIME STEP
  // The inputs are sampled at every multiple of STEP_S, so a driver should change them
  // between steps. An unknown pd or code parks the model at rest, to avoid filtering with
  // undefined coefficients.
  logic rest;
  real  y1, y2, y3;

  always #(STEP_S * 1s) begin
    rest = pd !== 1'b0 || $isunknown(d) || !loaded;
    if (rest) begin
      stage1.clear();
      stage2.clear();
      stage3.clear();
      outp = vcm;
      outn = vcm;
    end else begin
      stage1.advance(inp - inn, y1);
      stage2.advance(y1, y2);
      stage3.advance(y2, y3);
      if (stages == 1) y3 = y1;
      outp = vcm + 0.5 * y3;
      outn = vcm - 0.5 * y3;
    end
  end

endmodule
