// Frequency search of the ASHEN tuner: counts the relay oscillation against TCLK and finds the code.
`timescale 1ns / 1ps

module ashen_tuner #(
    parameter int SETTLE          = 32,   // clk cycles after each code change
    parameter int W_SHORT         = 128,  // clk cycles of a trial count
    parameter int TARGET_QUARTERS = 933,  // long-window count of the target, in quarter counts: 15 MHz less the 2.84% mean offset, over 16 us
    parameter int FAIL_MARGIN     = 76,   // quarter counts beyond an end code before FAIL
    parameter int ACK_TIMEOUT     = 64    // clk cycles for the count enable to come back
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       pd,
    // auto is also a C++ keyword, which Verilator renames for itself
    /* verilator lint_off SYMRSVDWORD */
    input  logic       auto,
    /* verilator lint_on SYMRSVDWORD */
    input  logic       tune,
    input  logic       osc,
    output logic [3:0] code,
    output logic       busy,
    output logic       store,
    output logic       write,
    output logic       fail
);

  localparam int W_LONG = 4 * W_SHORT;
  localparam int COUNT_BITS = 10;
  localparam int TIMER_BITS = 10;
  localparam int COMPARE_BITS = COUNT_BITS + 5;

  // The acknowledge is seen 2 to 3 cycles after the osc domain starts counting, so
  // the enable is held for the window less three. A count then reads f (W - 0.5) / fclk
  // + 0.5 on average, 0.3 above f W / fclk at 15 MHz.
  localparam int HOLD_TRIM = 3;

  localparam logic [2:0] IDLE = 3'd0, SETTLING = 3'd1, RISE = 3'd2, HOLD = 3'd3,
                         FALL = 3'd4, FINAL = 3'd5, STORING = 3'd6;

  localparam logic [TIMER_BITS-1:0] SETTLE_LAST  = TIMER_BITS'(SETTLE - 1);
  localparam logic [TIMER_BITS-1:0] TIMEOUT_LAST = TIMER_BITS'(ACK_TIMEOUT - 1);
  localparam logic [TIMER_BITS-1:0] SHORT_LAST   = TIMER_BITS'(W_SHORT - HOLD_TRIM - 1);
  localparam logic [TIMER_BITS-1:0] LONG_LAST    = TIMER_BITS'(W_LONG - HOLD_TRIM - 1);
  localparam logic [COMPARE_BITS-1:0] TARGET = COMPARE_BITS'(TARGET_QUARTERS);
  localparam logic [COMPARE_BITS-1:0] MARGIN = COMPARE_BITS'(FAIL_MARGIN);

  logic abort;
  assign abort = ~rst_n | pd | ~auto;

  // RESET SYNCHRONISER
  logic [1:0] reset_sync;
  logic       clk_rst_n;

  always_ff @(posedge clk or posedge abort)
    if (abort) reset_sync <= 2'b00;
    else reset_sync <= {reset_sync[0], 1'b1};

  assign clk_rst_n = reset_sync[1];

  // TUNE REQUEST
  // tune is the always-on leaf's request, set by a TUNE edge and cleared once busy is
  // seen, so a level starts a search here and the edge survives the logic's power-up.
  logic [1:0] request_sync;
  logic busy_reg;

  // CLK DOMAIN STATE
  logic [2:0]            state;
  logic [2:0]            step;
  logic [3:0]            trial;
  logic [TIMER_BITS-1:0] timer;
  logic                  enable, store_reg, keep, failed, clear_osc, upward;
  logic [1:0]            ack_sync, dead_sync;
  logic [4:0]            beat;

  // OSC DOMAIN STATE
  logic                  osc_rst_n;
  logic [1:0]            enable_sync;
  logic [COUNT_BITS-1:0] count;
  logic [2:0]            beat_sync;
  logic [6:0]            watchdog;
  logic                  osc_dead;

  // COMPARISONS
  // Counts are scaled to quarter counts of the long window: a short count by 16, a
  // long count by 4. The neighbour's long count is added to the result's. When the sum
  // is above twice the target the slower code of the two is nearer, whether or not they
  // straddle the target, which saves a count register.
  logic [COMPARE_BITS-1:0] short_scaled, long_scaled, long_distance;
  logic                    short_fast, long_fast, beyond_margin, sum_fast, neighbour_nearer;

  assign short_scaled  = {1'b0, count, 4'b0000};
  assign long_scaled   = {3'b000, count, 2'b00};
  assign short_fast    = short_scaled > TARGET;
  assign long_fast     = long_scaled > TARGET;
  assign long_distance = long_fast ? long_scaled - TARGET : TARGET - long_scaled;
  assign beyond_margin = long_distance > MARGIN;
  assign sum_fast      = long_scaled > {TARGET[COMPARE_BITS-2:0], 1'b0};

  // ties keep the smaller code
  assign neighbour_nearer = upward ? sum_fast : long_scaled <= {TARGET[COMPARE_BITS-2:0], 1'b0};

  // SEARCH SEQUENCE
  // step 0 to 3 decide bits 3 to 0 on short counts, step 4 counts the result long and
  // step 5 its neighbour across the target.
  logic starting, dead_seen, window_last, timed_out;

  assign starting    = state == IDLE && request_sync[1];
  assign dead_seen   = dead_sync[1] && !clear_osc && state != IDLE;
  assign window_last = timer == (step[2] ? LONG_LAST : SHORT_LAST);
  assign timed_out   = timer == TIMEOUT_LAST;

  always_ff @(posedge clk or negedge clk_rst_n)
    if (!clk_rst_n) begin
      request_sync <= 2'b00;
      ack_sync     <= 2'b00;
      dead_sync    <= 2'b00;
      beat         <= '0;
    end else begin
      request_sync <= {request_sync[0], tune};
      ack_sync     <= {ack_sync[0], enable_sync[1]};
      dead_sync    <= clear_osc ? 2'b00 : {dead_sync[0], osc_dead};
      beat         <= beat + 5'd1;
    end

  always_ff @(posedge clk or negedge clk_rst_n)
    if (!clk_rst_n) begin
      state       <= IDLE;
      step        <= '0;
      trial       <= '0;
      timer       <= '0;
      upward      <= 1'b0;
      enable      <= 1'b0;
      busy_reg    <= 1'b0;
      store_reg   <= 1'b0;
      keep        <= 1'b0;
      failed      <= 1'b0;
      clear_osc   <= 1'b0;
    end else begin
      clear_osc <= 1'b0;

      if (dead_seen) begin
        state     <= IDLE;
        enable    <= 1'b0;
        busy_reg  <= 1'b0;
        store_reg <= 1'b0;
      end else begin
        case (state)
          IDLE:
            if (starting) begin
              state     <= SETTLING;
              step      <= '0;
              trial     <= 4'b1000;
              timer     <= '0;
              busy_reg  <= 1'b1;
              keep      <= 1'b0;
              failed    <= 1'b0;
              clear_osc <= 1'b1;
            end

          SETTLING:
            if (timer == SETTLE_LAST) begin
              state  <= RISE;
              timer  <= '0;
              enable <= 1'b1;
            end else timer <= timer + 1'b1;

          RISE:
            if (ack_sync[1]) begin
              state <= HOLD;
              timer <= '0;
            end else if (timed_out) begin
              state  <= FINAL;
              enable <= 1'b0;
              failed <= 1'b1;
            end else timer <= timer + 1'b1;

          HOLD:
            if (window_last) begin
              state  <= FALL;
              timer  <= '0;
              enable <= 1'b0;
            end else timer <= timer + 1'b1;

          // the count no longer moves once the acknowledge has fallen
          FALL:
            if (!ack_sync[1]) begin
              timer <= '0;
              if (!step[2]) begin
                trial[~step[1:0]] <= short_fast;
                if (step[1:0] != 2'd3) trial[~step[1:0] - 2'd1] <= 1'b1;
                step  <= step + 3'd1;
                state <= SETTLING;
              end else if (step[0] == 1'b0) begin
                upward <= long_fast;
                if ((long_fast && trial == 4'd15) || (!long_fast && trial == 4'd0)) begin
                  state  <= FINAL;
                  keep   <= 1'b1;
                  failed <= beyond_margin;
                end else begin
                  trial <= long_fast ? trial + 4'd1 : trial - 4'd1;
                  step  <= step + 3'd1;
                  state <= SETTLING;
                end
              end else begin
                if (!neighbour_nearer) trial <= upward ? trial - 4'd1 : trial + 4'd1;
                state <= FINAL;
                keep  <= 1'b1;
              end
            end else if (timed_out) begin
              state  <= FINAL;
              failed <= 1'b1;
            end else timer <= timer + 1'b1;

          FINAL: begin
            state     <= STORING;
            store_reg <= 1'b1;
          end

          STORING: begin
            state     <= IDLE;
            store_reg <= 1'b0;
            busy_reg  <= 1'b0;
          end

          default: state <= IDLE;
        endcase
      end
    end

  // OSC DOMAIN
  // The oscillator stops while busy is low, so releasing these flops asynchronously
  // is safe. A start clears them through clear_osc, which also drops a held osc_dead.
  // step is read here without synchronisers because it settles SETTLE cycles before
  // the enable rises.
  logic accumulate;

  assign osc_rst_n  = clk_rst_n & ~clear_osc;
  assign accumulate = step == 3'd5;

  always_ff @(posedge osc or negedge osc_rst_n)
    if (!osc_rst_n) begin
      enable_sync <= 2'b00;
      count       <= '0;
    end else begin
      enable_sync <= {enable_sync[0], enable};
      if (enable_sync[0] && !enable_sync[1] && !accumulate) count <= '0;
      else if (enable_sync[0] && enable_sync[1] && !(&count)) count <= count + 1'b1;
    end

  // CLK WATCHDOG
  // beat[4] changes every 16 clk cycles (0.5 us). At 50 MHz that is 25 osc edges, well
  // under the 127 that set osc_dead, and at 4 MHz each level lasts two osc periods, so
  // no change is missed. A stopped clk is caught 127 osc edges after its last change.
  always_ff @(posedge osc or negedge osc_rst_n)
    if (!osc_rst_n) begin
      beat_sync <= 3'b000;
      watchdog  <= '0;
      osc_dead  <= 1'b0;
    end else begin
      beat_sync <= {beat_sync[1:0], beat[4]};
      if (beat_sync[2] != beat_sync[1]) watchdog <= '0;
      else if (!(&watchdog)) watchdog <= watchdog + 1'b1;
      if (&watchdog) osc_dead <= 1'b1;
    end

  // OUTPUTS
  assign code  = trial;
  assign busy  = busy_reg & ~osc_dead;
  assign store = store_reg | osc_dead;
  assign write = store_reg & keep & ~osc_dead;
  assign fail  = failed | osc_dead;

endmodule
