// Start-up sequence, band search, gain trim and reach check on the reference clock.
module komring_seq #(
  parameter int WIDTH = 12
) (
  input  logic             ref_clk,
  input  logic             rst_n,
  input  logic [WIDTH-1:0] fb_count,
  input  logic             m_written,
  input  logic [3:0]       m_setting,
  input  logic             relock_en,
  input  logic             band_override_en,
  input  logic [3:0]       band_override,
  input  logic             code_override_en,
  input  logic [3:0]       code_override,
  input  logic [11:0]      trim_target,
  input  logic [9:0]       search_window,
  input  logic [9:0]       trim_window,
  input  logic [9:0]       hold_settle,
  input  logic [9:0]       acquire_cycles,
  input  logic             lost,
  input  logic             bypass_setting,
  output logic             ldo_en,
  output logic             ldo_bypass,
  output logic             bias_en,
  output logic             nr_bypass,
  output logic             vco_en,
  output logic             hold_lo,
  output logic             hold_mid,
  output logic             hold_hi,
  output logic             pump_en,
  output logic             div_rstb,
  output logic [3:0]       band,
  output logic [3:0]       code,
  output logic [3:0]       m,
  output logic             cal_fail,
  output logic             clamp,
  output logic             lock_enable,
  output logic [WIDTH-1:0] count_lo,
  output logic [WIDTH-1:0] count_hi,
  output logic [3:0]       phase
);

  // 64 cycles with the nr filter bypassed and 36 more with it open: 400 ns in all
  localparam logic [9:0] BIAS_BYPASS_CYCLES = 10'd64;
  localparam logic [9:0] BIAS_OPEN_CYCLES   = 10'd36;
  localparam logic [9:0] RING_START_CYCLES  = 10'd8;
  localparam logic [9:0] BAND_SETTLE_CYCLES = 10'd4;
  // the regulator's own start budget to 1%, taken after every change of its mode
  localparam logic [5:0] SUPPLY_SETTLE_CYCLES = 6'd50;

  typedef enum logic [4:0] {
    BIAS, BIAS_OPEN, RING, RESTART, STOP,
    SEARCH_SETTLE, SEARCH_COUNT, SEARCH_DONE, PICK_SETTLE, PICK_COUNT,
    LO_SETTLE, LO_COUNT, HI_SETTLE, HI_COUNT, CODE, REACH,
    ACQUIRE, FAIL
  } state_t;

  state_t            state;
  logic [9:0]        timer;
  logic [WIDTH-1:0]  window_start;
  logic [WIDTH-1:0]  measured;
  logic [1:0]        bit_index;
  logic              pass_seen;
  logic              fail_seen;
  logic [WIDTH-1:0]  count_pass;
  logic [WIDTH-1:0]  count_fail;
  logic              stepped;
  logic signed [WIDTH:0] delta;
  logic [15:0]       product;
  logic [15:0]       product_next;
  logic [16:0]       error;
  logic [16:0]       best_error;
  logic [3:0]        best_code;
  logic [3:0]        trim_step;
  logic              startup;
  logic              timer_done;
  logic [WIDTH-1:0]  search_target;
  logic [WIDTH-1:0]  trim_count_target;
  logic [WIDTH-1:0]  distance_pass;
  logic [WIDTH-1:0]  distance_fail;
  logic [WIDTH-1:0]  distance_measured;
  logic              too_fast;
  logic              reach_lo;
  logic              reach_hi;
  logic [15:0]       delta_magnitude;
  logic              ring_held;
  logic              mode_pending;
  logic              mode_apply;
  logic [5:0]        supply_timer;
  logic              supply_ready;

  // The window's target count is its length in reference cycles, because fb runs at the
  // reference rate when the output is exactly N times the reference.
  assign search_target     = WIDTH'(search_window);
  assign trim_count_target = WIDTH'(trim_window);
  assign measured          = fb_count - window_start;
  assign timer_done        = timer == '0;
  assign ring_held         = state == BIAS || state == BIAS_OPEN || state == STOP;
  assign startup           = ring_held || state == RING;
  assign too_fast          = measured > search_target;

  function automatic logic [WIDTH-1:0] distance(input logic [WIDTH-1:0] count, input logic [WIDTH-1:0] target);
    distance = count > target ? count - target : target - count;
  endfunction

  assign distance_pass     = distance(count_pass, search_target);
  assign distance_fail     = distance(count_fail, search_target);
  assign distance_measured = distance(measured, search_target);

  // TRIM ARITHMETIC
  assign delta_magnitude = 16'(delta[WIDTH-1:0]);
  assign product_next    = product + delta_magnitude;
  assign error = {1'b0, product_next} > {5'b0, trim_target}
               ? {1'b0, product_next} - {5'b0, trim_target}
               : {5'b0, trim_target} - {1'b0, product_next};
  assign reach_lo = count_lo <= trim_count_target;
  assign reach_hi = count_hi >= trim_count_target;

  // REGULATOR MODE
  // The bypass bit moves only on an edge that finds vco_en already low, and the ring waits
  // for the regulator to settle after it. A write with the ring running waits for a restart.
  assign mode_pending = ldo_bypass != bypass_setting;
  assign mode_apply   = mode_pending && ring_held && !vco_en;
  assign supply_ready = supply_timer == '0 && !mode_pending;

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      ldo_bypass   <= 1'b0;
      supply_timer <= '0;
    end else if (mode_apply) begin
      ldo_bypass   <= bypass_setting;
      supply_timer <= SUPPLY_SETTLE_CYCLES - 1'b1;
    end else if (supply_timer != '0) begin
      supply_timer <= supply_timer - 1'b1;
    end
  end

  // SEQUENCE
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      state           <= BIAS;
      timer           <= BIAS_BYPASS_CYCLES - 1'b1;
      window_start    <= '0;
      bit_index       <= 2'd3;
      pass_seen       <= 1'b0;
      fail_seen       <= 1'b0;
      count_pass      <= '0;
      count_fail      <= '0;
      count_lo        <= '0;
      count_hi        <= '0;
      stepped         <= 1'b0;
      delta           <= '0;
      product         <= '0;
      best_error      <= '0;
      best_code       <= '0;
      trim_step       <= '0;
      band            <= 4'b1000;
      code            <= 4'd7;
      cal_fail        <= 1'b0;
      clamp           <= 1'b0;
    end else begin
      if (!timer_done) timer <= timer - 1'b1;

      // A write of m during start-up only loads, because the dividers are still in reset. A
      // restart with a new regulator mode pending stops the ring and starts it afresh.
      if ((m_written && !startup) || (state == ACQUIRE && lost && relock_en)) begin
        if (mode_pending) state <= STOP;
        else              state <= RESTART;
        timer           <= hold_settle;
        cal_fail        <= 1'b0;
        clamp           <= 1'b0;
      end else begin
        case (state)
          BIAS: if (timer_done) begin
            state <= BIAS_OPEN;
            timer <= BIAS_OPEN_CYCLES - 1'b1;
          end

          BIAS_OPEN, STOP: if (timer_done && supply_ready) begin
            state <= RING;
            timer <= RING_START_CYCLES - 1'b1;
          end

          RING, RESTART: if (timer_done) begin
            pass_seen <= 1'b0;
            fail_seen <= 1'b0;
            stepped   <= 1'b0;
            bit_index <= 2'd3;
            if (band_override_en) begin
              band  <= band_override;
              state <= LO_SETTLE;
              timer <= hold_settle;
            end else begin
              band  <= 4'b1000;
              state <= SEARCH_SETTLE;
              timer <= BAND_SETTLE_CYCLES - 1'b1;
            end
          end

          // BAND SEARCH
          SEARCH_SETTLE, PICK_SETTLE: if (timer_done) begin
            if (state == SEARCH_SETTLE) state <= SEARCH_COUNT;
            else                        state <= PICK_COUNT;
            window_start <= fb_count;
            timer        <= search_window - 1'b1;
          end

          SEARCH_COUNT: if (timer_done) begin
            if (too_fast) begin
              band[bit_index] <= 1'b0;
              fail_seen       <= 1'b1;
              count_fail      <= measured;
            end else begin
              pass_seen  <= 1'b1;
              count_pass <= measured;
            end
            if (bit_index == 2'd0) begin
              state <= SEARCH_DONE;
            end else begin
              band[bit_index - 1'b1] <= 1'b1;
              bit_index <= bit_index - 1'b1;
              state     <= SEARCH_SETTLE;
              timer     <= BAND_SETTLE_CYCLES - 1'b1;
            end
          end

          // b + 1 was always counted when b < 15, and b was counted unless it is 0
          SEARCH_DONE: begin
            if (!pass_seen) begin
              state <= PICK_SETTLE;
              timer <= BAND_SETTLE_CYCLES - 1'b1;
            end else begin
              if (fail_seen && distance_fail < distance_pass) band <= band + 1'b1;
              state <= LO_SETTLE;
              timer <= hold_settle;
            end
          end

          PICK_COUNT: if (timer_done) begin
            if (distance_fail < distance_measured) band <= 4'd1;
            state <= LO_SETTLE;
            timer <= hold_settle;
          end

          // GAIN TRIM
          LO_SETTLE, HI_SETTLE: if (timer_done) begin
            if (state == LO_SETTLE) state <= LO_COUNT;
            else                    state <= HI_COUNT;
            window_start <= fb_count;
            timer        <= trim_window - 1'b1;
          end

          LO_COUNT: if (timer_done) begin
            count_lo <= measured;
            state    <= HI_SETTLE;
            timer    <= hold_settle;
          end

          HI_COUNT: if (timer_done) begin
            count_hi  <= measured;
            delta     <= $signed({1'b0, measured}) - $signed({1'b0, count_lo});
            product   <= '0;
            trim_step <= '0;
            state     <= CODE;
          end

          // code + 1 nearest to the target over dC, by trying every code
          CODE: begin
            if (delta <= 0) begin
              state    <= FAIL;
              cal_fail <= 1'b1;
            end else begin
              product <= product_next;
              if (trim_step == '0 || error < best_error) begin
                best_error <= error;
                best_code  <= trim_step;
              end
              if (trim_step == 4'd15) state <= REACH;
              trim_step <= trim_step + 1'b1;
            end
          end

          // REACH CHECK
          REACH: begin
            code  <= code_override_en ? code_override : best_code;
            clamp <= !code_override_en
                     && (delta_magnitude > {4'b0, trim_target} || {delta_magnitude[11:0], 4'b0} < {4'b0, trim_target});
            if (reach_lo && reach_hi) begin
              state <= ACQUIRE;
              timer <= acquire_cycles;
            end else if (stepped || band_override_en
                         || (!reach_hi && band == 4'd15) || (!reach_lo && band == 4'd0)) begin
              state    <= FAIL;
              cal_fail <= 1'b1;
            end else begin
              band    <= reach_hi ? band - 1'b1 : band + 1'b1;
              stepped <= 1'b1;
              state   <= LO_SETTLE;
              timer   <= hold_settle;
            end
          end

          ACQUIRE: ;

          FAIL: ;

          default: state <= FAIL;
        endcase
      end
    end
  end

  // OUTPUTS
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      ldo_en    <= 1'b0;
      bias_en   <= 1'b0;
      nr_bypass <= 1'b1;
      vco_en    <= 1'b0;
      hold_lo   <= 1'b0;
      hold_mid  <= 1'b1;
      hold_hi   <= 1'b0;
      pump_en   <= 1'b0;
      div_rstb  <= 1'b0;
      m         <= 4'd8;
    end else begin
      ldo_en    <= 1'b1;
      bias_en   <= 1'b1;
      nr_bypass <= state == BIAS;
      vco_en    <= !ring_held;
      hold_lo   <= state == LO_SETTLE || state == LO_COUNT;
      hold_hi   <= state == HI_SETTLE || state == HI_COUNT || state == CODE || state == REACH;
      hold_mid  <= !(state == LO_SETTLE || state == LO_COUNT || state == HI_SETTLE || state == HI_COUNT
                     || state == CODE || state == REACH || state == ACQUIRE);
      pump_en   <= state == ACQUIRE;
      div_rstb  <= !(startup || state == RESTART);
      // the dividers are in reset whenever m changes
      if (!div_rstb) m <= m_setting;
    end
  end

  // lock is qualified only once the pull-in from hold_hi has had its time
  assign lock_enable = state == ACQUIRE && timer_done && !m_written;

  always_comb begin
    case (state)
      BIAS, BIAS_OPEN, RING:                                 phase = 4'd0;
      RESTART, STOP:                                         phase = 4'd1;
      SEARCH_SETTLE, SEARCH_COUNT, SEARCH_DONE,
      PICK_SETTLE, PICK_COUNT:                               phase = 4'd2;
      LO_SETTLE, LO_COUNT, HI_SETTLE, HI_COUNT, CODE, REACH: phase = 4'd3;
      ACQUIRE:                                               phase = 4'd4;
      default:                                               phase = 4'd5;
    endcase
  end

endmodule
