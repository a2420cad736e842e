// Self-checking bench of the tuner logic with the always-on latches and a table-driven oscillator.
`timescale 1ns / 1ps

// Bench delays are computed from reals, which Verilator cannot bound.
/* verilator lint_off ZERODLY */
module ashen_tuner_tb;

  localparam real TCLK_MHZ = 32.0;
  localparam int  TARGET_QUARTERS = 933;
  localparam real TARGET_COUNT = TARGET_QUARTERS / 4.0;
  localparam real LONG_US = 512 / TCLK_MHZ;
  localparam real SHORT_US = 128 / TCLK_MHZ;
  localparam real OFFSET = -0.0284;  // oscillation against fc, the mean of the oscillation bench at five corners (extracted)
  localparam real RESOLUTION = 2.0;  // long counts within which two codes are equally near

  // FC TABLES, MHz at codes 0 to 15
  localparam int CORNERS = 5;

  function automatic string corner_name(input int corner);
    case (corner)
      0: return "tt";
      1: return "ss_cold";
      2: return "ss_hot";
      3: return "ff_cold";
      default: return "ff_hot";
    endcase
  endfunction

  // PINS
  logic       tclk, tclk_run = 1'b1;
  logic       rstn = 1'b0, pd = 1'b0, auto_mode = 1'b1, tune = 1'b0;
  logic [3:0] d_pins = 4'b0000;

  // LOGIC
  logic       clk, osc;
  logic [3:0] code;
  logic       busy, store, write, fail;
  logic       request, request_clear;

  ashen_tuner dut (
      .clk, .rst_n(rstn), .pd, .auto(auto_mode), .tune(request), .osc,
      .code, .busy, .store, .write, .fail
  );

  // ALWAYS-ON LATCHES
  logic [3:0] lc, kept, a_code, q_pins;
  logic       lbusy, lstore, lwrite, lfail, srch, done_latch, fail_latch;
  logic       done_pin, fail_pin;

  // TUNE REQUEST AND CLOCK BLOCK
  assign request_clear = ~rstn | pd | ~auto_mode | srch;

  always_ff @(posedge tune or posedge request_clear)
    if (request_clear) request <= 1'b0;
    else request <= 1'b1;

  assign clk = tclk & auto_mode & ~pd & (request | srch);

  assign lc     = pd ? 4'b0000 : code;
  assign lbusy  = ~pd & busy;
  assign lstore = ~pd & store;
  assign lwrite = ~pd & write;
  assign lfail  = ~pd & fail;
  assign srch   = lbusy & auto_mode & ~pd & rstn;

  always_latch begin
    if (!rstn) begin
      kept       = 4'b0000;
      done_latch = 1'b0;
      fail_latch = 1'b0;
    end else if (lstore && !pd && auto_mode) begin
      done_latch = 1'b1;
      fail_latch = lfail;
      if (lwrite) kept = lc;
    end
  end

  assign a_code   = auto_mode ? (srch ? lc : kept) : d_pins;
  assign q_pins   = a_code;
  assign done_pin = done_latch & ~srch & ~request;
  assign fail_pin = fail_latch;

  // REFERENCE CLOCK
  initial begin
    tclk = 1'b0;
    forever begin
      #(500.0 / TCLK_MHZ);
      tclk = tclk_run ? ~tclk : 1'b0;
    end
  end

  // OSCILLATOR
  // fc(code) times (1 + OFFSET) times scale, or fixed_mhz for every code when it is set.
  // It runs only while SRCH is high and starts at a random phase.
  real table_mhz[16];
  real scale = 1.0, fixed_mhz = 0.0;
  bit  osc_never = 1'b0;
  int  seed = 7;

  // AC search of the whole filter on the sign-off view (extracted biquad), response bench
  task automatic fc_table(input int corner);
    case (corner)
      0: table_mhz = '{25.3281, 21.9896, 19.4727, 17.4482, 15.8247, 14.4847, 13.3517, 12.3854,
                11.4782, 10.7496, 10.1244, 9.5541, 9.0674, 8.614, 8.2058, 7.8334};
      1: table_mhz = '{16.8284, 14.5203, 12.7971, 11.4232, 10.331, 9.4312, 8.6738, 8.0319,
                7.4346, 6.9534, 6.5403, 6.1651, 5.8441, 5.5464, 5.279, 5.0356};
      2: table_mhz = '{14.5348, 12.5422, 11.054, 9.8671, 8.9222, 8.1448, 7.4915, 6.9363,
                6.4222, 6.0064, 5.6484, 5.3253, 5.047, 4.7909, 4.5604, 4.35};
      3: table_mhz = '{46.1756, 40.3541, 35.9239, 32.3167, 29.4127, 27.0006, 24.948, 23.1926,
                21.5179, 20.1859, 19.0402, 17.9889, 17.0933, 16.2578, 15.5038, 14.8129};
      default: table_mhz = '{30.4468, 26.6074, 23.6877, 21.3076, 19.3925, 17.799, 16.4468, 15.2875,
                      14.1876, 13.3077, 12.5527, 11.8599, 11.2693, 10.7174, 10.2202, 9.7645};
    endcase
  endtask

  function automatic real osc_mhz(input logic [3:0] at_code);
    if (fixed_mhz > 0.0) return fixed_mhz;
    return table_mhz[at_code] * (1.0 + OFFSET) * scale;
  endfunction

  real half_ns;

  initial forever begin
    osc = 1'b0;
    wait (srch && !osc_never);
    #($urandom(seed) % 40);
    while (srch && !osc_never) begin
      osc = ~osc;
      half_ns = 500.0 / osc_mhz(a_code);
      // an unknown code would give a zero delay and hang the simulator
      if (!(half_ns > 1.0 && half_ns < 1000.0)) $fatal(1, "oscillator: no frequency at code %b", a_code);
      #(half_ns);
    end
  end

  // MONITORS
  int  store_pulses, decisions;
  int  counts[8];
  real store_end;

  initial begin
    store_pulses = 0;
    store_end = 0.0;
    forever begin
      @(posedge store) store_pulses++;
      @(negedge store) store_end = $realtime;
    end
  end

  // the counts that the search decides on
  initial begin
    decisions = 0;
    forever begin
      @(posedge clk);
      if (dut.state == dut.FALL && !dut.ack_sync[1] && decisions < 8) begin
        counts[decisions] = int'(dut.count);
        decisions++;
      end
    end
  end

  // REPORTING
  int  cases = 0, failures = 0;
  real tune_time_us = 0.0;

  task automatic report(input string name, input bit ok, input string detail);
    cases++;
    if (ok) $display("case %s: pass", name);
    else begin
      failures++;
      $display("case %s: FAIL %s", name, detail);
    end
  endtask

  // HELPERS
  task automatic cycles(input int n);
    #(n * 1000.0 / TCLK_MHZ);
  endtask

  task automatic load_table(input int corner);
    fc_table(corner);
    scale = 1.0;
    fixed_mhz = 0.0;
  endtask

  task automatic start_up();
    tclk_run  = 1'b1;
    osc_never = 1'b0;
    pd        = 1'b0;
    auto_mode = 1'b1;
    tune      = 1'b0;
    rstn      = 1'b0;
    #100;
    rstn = 1'b1;
    cycles(8);
  endtask

  // Pulses TUNE and waits for the end of STORE; returns the time from TUNE in us, or a
  // negative time when no search ended within limit_us.
  task automatic search(input real width_ns, input real limit_us, output real took_us);
    real start_ns;
    int  pulses;
    pulses    = store_pulses;
    decisions = 0;
    start_ns  = $realtime;
    tune      = 1'b1;
    #(width_ns);
    tune = 1'b0;
    while (!(store_pulses > pulses && !store) && $realtime - start_ns < limit_us * 1000.0) #1;
    took_us = store_pulses > pulses && !store ? (store_end - start_ns) / 1000.0 : -1.0;
  endtask

  function automatic real distance(input logic [3:0] at_code);
    real counted;
    counted = osc_mhz(at_code) * LONG_US - TARGET_COUNT;
    return counted < 0.0 ? -counted : counted;
  endfunction

  function automatic int nearest_code();
    nearest_code = 0;
    for (int i = 1; i < 16; i++) if (distance(4'(i)) < distance(4'(nearest_code))) nearest_code = i;
  endfunction

  // a code whose long count lies within RESOLUTION of the nearest one's distance
  function automatic bit acceptable(input logic [3:0] at_code);
    return distance(at_code) - distance(4'(nearest_code())) < RESOLUTION;
  endfunction

  // any X or Z at an output
  function automatic bit unknown();
    return (^{code, busy, store, write, fail}) === 1'bx;
  endfunction

  function automatic string outcome();
    return $sformatf("kept %0d, DONE %b, FAIL %b, Q %0d", kept, done_pin, fail_pin, q_pins);
  endfunction

  // CASES
  real took;
  bit  ok;

  task automatic corner_case(input int corner);
    load_table(corner);
    search(100.0, 100.0, took);
    ok = took > 0.0 && acceptable(kept) && done_pin && !fail_pin && q_pins == kept;
    report({"corner_", corner_name(corner)}, ok,
           $sformatf("%s, nearest %0d, took %.2f us", outcome(), nearest_code(), took));
    if (ok && kept != 4'(nearest_code()))
      $display("note: %s kept code %0d beside the nearest %0d, within %.0f counts",
               corner_name(corner), kept, nearest_code(), RESOLUTION);
  endtask

  // The tt table is scaled so that the end code's oscillation sits beyond the target by
  // the given fraction (0 puts it on the target).
  task automatic end_case(input string name, input logic [3:0] end_code, input real beyond,
                          input bit expect_fail);
    load_table(0);
    scale = TARGET_COUNT / (table_mhz[end_code] * (1.0 + OFFSET) * LONG_US);
    scale = end_code == 0 ? scale * (1.0 - beyond) : scale * (1.0 + beyond);
    search(100.0, 100.0, took);
    ok = took > 0.0 && kept == end_code && done_pin && fail_pin == expect_fail;
    report(name, ok, $sformatf("%s, expected code %0d FAIL %b", outcome(), end_code, expect_fail));
  endtask

  task automatic fixed_case(input string name, input real mhz, input logic [3:0] end_code);
    int bad;
    real expected;
    load_table(0);
    fixed_mhz = mhz;
    search(100.0, 100.0, took);
    bad = 0;
    for (int i = 0; i < decisions; i++) begin
      expected = mhz * (i < 4 ? SHORT_US : LONG_US);
      if (counts[i] - expected > 2.0 || expected - counts[i] > 2.0 || counts[i] >= 1023) bad++;
    end
    ok = took > 0.0 && decisions == 5 && bad == 0 && kept == end_code && fail_pin;
    report(name, ok, $sformatf("%s, %0d counts read, %0d off (%0d %0d %0d %0d %0d)", outcome(),
                               decisions, bad, counts[0], counts[1], counts[2], counts[3], counts[4]));
  endtask

  // A search with tt, then a second one with ss_cold stopped at 20 us by TCLK and then
  // aborted by the named pin.
  localparam int PIN_PD = 0, PIN_AUTO = 1, PIN_RSTN = 2;

  task automatic abort_case(input int pin, input string name);
    real abort_ns, fall_ns;
    logic [3:0] kept_before;
    logic done_before, fail_before;
    start_up();
    load_table(0);
    search(100.0, 100.0, took);
    kept_before = kept;
    done_before = done_latch;
    fail_before = fail_latch;
    load_table(1);
    tune = 1'b1;
    #100;
    tune = 1'b0;
    #20000;
    tclk_run = 1'b0;
    #200;
    abort_ns = $realtime;
    case (pin)
      PIN_PD:   pd = 1'b1;
      PIN_AUTO: auto_mode = 1'b0;
      default:  rstn = 1'b0;
    endcase
    while (busy && $realtime - abort_ns < 1000.0) #0.01;
    fall_ns = $realtime - abort_ns;
    #500;
    if (pin == PIN_RSTN)
      ok = kept == 4'b0000 && !done_latch && !fail_latch;
    else
      ok = kept == kept_before && done_latch == done_before && fail_latch == fail_before;
    ok = ok && fall_ns < 5.0 && !srch && !store;
    report({"abort_", name}, ok, $sformatf("busy fell after %.2f ns, %s, before kept %0d DONE %b FAIL %b",
                                          fall_ns, outcome(), kept_before, done_before, fail_before));
  endtask

  initial begin
    #60ms;
    $display("tuner_logic: time-out of the bench");
    $fatal(1);
  end

  initial begin
    // reset: no unknown output during and after reset
    load_table(0);
    tclk_run = 1'b1;
    rstn = 1'b0;
    #50;
    ok = !unknown();
    rstn = 1'b1;
    for (int i = 0; i < 40; i++) begin
      #(250.0 / TCLK_MHZ);
      ok = ok && !unknown();
    end
    report("reset", ok, $sformatf("code %b busy %b store %b write %b fail %b",
                                  code, busy, store, write, fail));

    // corners and tune time
    start_up();
    for (int corner = 0; corner < CORNERS; corner++) begin
      corner_case(corner);
      if (corner == 0) tune_time_us = took;
    end
    ok = tune_time_us > 0.0 && tune_time_us < 60.0;
    report("tune_time", ok, $sformatf("%.2f us", tune_time_us));

    // targets at and beyond the end codes
    end_case("end_code0_at", 0, 0.0, 1'b0);
    end_case("end_code0_beyond3", 0, 0.03, 1'b0);
    end_case("end_code0_beyond6", 0, 0.06, 1'b0);
    end_case("end_code0_beyond10", 0, 0.10, 1'b1);
    end_case("end_code0_beyond20", 0, 0.20, 1'b1);
    end_case("end_code15_at", 15, 0.0, 1'b0);
    end_case("end_code15_beyond3", 15, 0.03, 1'b0);
    end_case("end_code15_beyond6", 15, 0.06, 1'b0);
    end_case("end_code15_beyond10", 15, 0.10, 1'b1);
    end_case("end_code15_beyond20", 15, 0.20, 1'b1);

    // range of the counters
    fixed_case("osc_4mhz", 4.0, 0);
    fixed_case("osc_50mhz", 50.0, 15);

    // aborts with TCLK stopped
    abort_case(PIN_PD, "pd");
    abort_case(PIN_AUTO, "auto");
    abort_case(PIN_RSTN, "rstn");

    // TUNE shorter than a clk period, between two clk edges
    start_up();
    load_table(4);
    @(posedge tclk);
    #3;
    search(5.0, 100.0, took);
    ok = took > 0.0 && acceptable(kept) && done_pin && !fail_pin;
    report("tune_short", ok, $sformatf("%s, took %.2f us", outcome(), took));

    // TUNE held high starts one search
    begin
      int pulses;
      load_table(0);
      pulses = store_pulses;
      tune = 1'b1;
      #200000;
      ok = store_pulses == pulses + 1 && !busy && acceptable(kept);
      tune = 1'b0;
      #1000;
      ok = ok && store_pulses == pulses + 1 && !busy;
      report("tune_held", ok, $sformatf("%0d searches, %s", store_pulses - pulses, outcome()));
    end

    // TUNE 5 ns after PD falls, with DONE high from the search before: DONE drops at
    // the edge and the search runs
    begin
      bit done_dropped;
      load_table(1);
      search(20.0, 100.0, took);
      pd = 1'b1;
      #1000;
      pd = 1'b0;
      #5;
      done_dropped = 1'b0;
      fork
        search(20.0, 100.0, took);
        begin
          #2;
          done_dropped = !done_pin;
        end
      join
      ok = done_dropped && took > 0.0 && acceptable(kept) && done_pin && !fail_pin;
      report("tune_at_wake", ok, $sformatf("DONE dropped %b, %s, took %.2f us", done_dropped, outcome(), took));
    end

    // TCLK stopping mid-search: the osc watchdog ends it and holds STORE until a start
    begin
      real stop_ns, end_ns;
      logic [3:0] kept_before;
      start_up();
      load_table(3);
      search(100.0, 100.0, took);
      kept_before = kept;
      load_table(0);
      tune = 1'b1;
      #100;
      tune = 1'b0;
      #10000;
      tclk_run = 1'b0;
      stop_ns = $realtime;
      while (busy && $realtime - stop_ns < 40000.0) #1;
      end_ns = $realtime - stop_ns;
      #20000;
      ok = !busy && store && !write && fail && kept == kept_before && done_pin && fail_pin;
      tclk_run = 1'b1;
      cycles(100);
      ok = ok && store && !busy;
      report("tclk_stop", ok, $sformatf("busy fell %.2f us after TCLK stopped, store %b write %b fail %b, %s",
                                        end_ns / 1000.0, store, write, fail, outcome()));
      search(100.0, 100.0, took);
      ok = took > 0.0 && !store && acceptable(kept) && !fail_pin && done_pin;
      report("tclk_stop_recovery", ok, $sformatf("%s, took %.2f us", outcome(), took));
    end

    // an oscillator that never starts
    begin
      logic [3:0] kept_before;
      kept_before = kept;
      osc_never = 1'b1;
      search(100.0, 100.0, took);
      ok = took > 0.0 && took < 10.0 && kept == kept_before && done_pin && fail_pin;
      report("osc_dead", ok, $sformatf("%s, took %.2f us", outcome(), took));
      osc_never = 1'b0;
    end

    $display("tune_time_us = %.2f", tune_time_us);
    $display("tuner_logic_cases = %0d", cases);
    $display("tuner_logic_failures = %0d", failures);
    $finish;
  end

endmodule
