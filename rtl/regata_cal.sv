// ============================================================================
// regata_cal.sv  Dithered linear trim search
// ============================================================================

module regata_cal
  import regata_cal_pkg::*;
#(
  parameter logic [4:0] START_CODE = 5'd16
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic       bit_in,
  output logic [4:0] trim,
  output logic       excite,
  output logic       dither,
  output logic       excite_en,
  output logic       done,
  output logic [1:0] status
);

  // --------------------------------------------------------------------------
  // Widths
  // --------------------------------------------------------------------------

  localparam int COUNT_BITS    = $clog2(SKIP + LENGTH + 1);
  localparam int PAIR_BITS     = $clog2(PAIRS + 1);
  localparam int DECISION_BITS = $clog2(UPDATES + 1);
  localparam int HELD_BITS     = $clog2(HELD + 1);
  localparam int RUN_BITS      = $clog2(RUN_LIMIT + 2);
  localparam int COEFF_BITS    = COEFF_FRAC + 3;
  localparam int PRODUCT_BITS  = STATE_BITS + COEFF_BITS;
  localparam int SCALED_BITS   = STATE_BITS > POWER_SHIFT ? STATE_BITS - POWER_SHIFT : 1;
  localparam int SQUARE_BITS   = 2 * SCALED_BITS;
  localparam int ACCUM_BITS    = (SQUARE_BITS > POWER_BITS ? SQUARE_BITS : POWER_BITS) + 1;
  localparam int DIFF_BITS     = POWER_BITS + 1;
  localparam int ENERGY_BITS   = 2 * ERROR_BITS - 2;
  localparam int SETTLE_BITS   = $clog2(SETTLES + 1);
  localparam int STEP_MAX      = STEP_LIMIT > OVERLOAD_STEP ? STEP_LIMIT : OVERLOAD_STEP;
  localparam int STEP_BITS     = $clog2(STEP_MAX + 1) + 1;
  localparam int TARGET_BITS   = STEP_BITS > 6 ? STEP_BITS + 1 : 7;

  localparam logic signed [STATE_BITS-1:0]   STATE_MAX    = {1'b0, {(STATE_BITS - 1){1'b1}}};
  localparam logic signed [STATE_BITS-1:0]   STATE_MIN    = -STATE_MAX;
  localparam logic        [POWER_BITS-1:0]   POWER_MAX    = '1;
  localparam logic signed [ERROR_BITS-1:0]   ERROR_MAX    = {1'b0, {(ERROR_BITS - 1){1'b1}}};
  localparam logic signed [ERROR_BITS-1:0]   ERROR_MIN    = -ERROR_MAX;
  localparam logic signed [PRODUCT_BITS-1:0] SAMPLE       = 1 <<< INPUT_SHIFT;
  localparam logic        [COUNT_BITS-1:0]   BLOCK_CLOCKS = COUNT_BITS'(SKIP + LENGTH);
  localparam logic        [LFSR_BITS-1:0]    SEED         = LFSR_BITS'(LFSR_SEED);

  localparam logic [1:0] STATUS_RUNNING      = 2'd0;
  localparam logic [1:0] STATUS_SETTLED      = 2'd1;
  localparam logic [1:0] STATUS_UPDATE_LIMIT = 2'd2;
  localparam logic [1:0] STATUS_HELD         = 2'd3;

  localparam logic [4:0] CLAMPED_START = int'(START_CODE) < CODE_LOW  ? 5'(CODE_LOW)  :
                                         int'(START_CODE) > CODE_HIGH ? 5'(CODE_HIGH) : START_CODE;

  // --------------------------------------------------------------------------
  // Registers
  // --------------------------------------------------------------------------

  logic                            running;
  logic [4:0]                      code;
  logic [3:0]                      phase;
  logic [LFSR_BITS-1:0]            lfsr;
  logic [PAIR_BITS-1:0]            pair;
  logic                            second;
  logic [COUNT_BITS-1:0]           count;
  logic signed [STATE_BITS-1:0]    state1;
  logic signed [STATE_BITS-1:0]    state2;
  logic [POWER_BITS-1:0]           power;
  logic [RUN_BITS-1:0]             run;
  logic                            last_bit;
  logic                            overload;
  logic [ENERGY_BITS-1:0]          first_energy;
  logic                            first_overload;
  logic signed [SUM_BITS-1:0]      correlation;
  logic [DECISION_BITS-1:0]        decisions;
  logic [HELD_BITS-1:0]            held_run;
  logic [SETTLE_BITS-1:0]          settles;
  logic                            moved;
  logic signed [STEP_BITS-1:0]     last_step;

  // --------------------------------------------------------------------------
  // Resonator at fs/16
  // --------------------------------------------------------------------------

  logic signed [PRODUCT_BITS-1:0]  product1, product2;
  logic signed [PRODUCT_BITS-1:0]  resonator_sum;
  logic signed [STATE_BITS-1:0]    resonator_out;

  // Value of the +1 digits (sign 0) or the -1 digits (sign 1) of a constant
  // in canonical signed digits.
  function automatic int signed_digits(int value, bit sign);
    int rest = value;
    int digit;
    signed_digits = 0;
    for (int position = 0; position < COEFF_BITS; position++) begin
      digit = rest % 2 == 0 ? 0 : 2 - rest % 4;
      rest  = (rest - digit) / 2;
      if (sign ? digit < 0 : digit > 0)
        signed_digits += 1 << position;
    end
  endfunction

  localparam logic signed [COEFF_BITS:0] POLE_A_PLUS  = (COEFF_BITS + 1)'(signed_digits(POLE_A, 1'b0));
  localparam logic signed [COEFF_BITS:0] POLE_A_MINUS = (COEFF_BITS + 1)'(signed_digits(POLE_A, 1'b1));
  localparam logic signed [COEFF_BITS:0] POLE_B_PLUS  = (COEFF_BITS + 1)'(signed_digits(POLE_B, 1'b0));
  localparam logic signed [COEFF_BITS:0] POLE_B_MINUS = (COEFF_BITS + 1)'(signed_digits(POLE_B, 1'b1));

  // Each coefficient is split into its +1 and -1 digits, so that a product
  // takes a few shifted additions of the state.
  assign product1 = POLE_A_PLUS * state1 - POLE_A_MINUS * state1;
  assign product2 = POLE_B_PLUS * state2 - POLE_B_MINUS * state2;

  assign resonator_sum = (bit_in ? SAMPLE : -SAMPLE)
                       + (product1 >>> COEFF_FRAC) - (product2 >>> COEFF_FRAC);

  assign resonator_out = resonator_sum > PRODUCT_BITS'(STATE_MAX) ? STATE_MAX :
                         resonator_sum < PRODUCT_BITS'(STATE_MIN) ? STATE_MIN :
                         resonator_sum[STATE_BITS-1:0];

  // --------------------------------------------------------------------------
  // Block power and bit runs
  // --------------------------------------------------------------------------

  logic signed [STATE_BITS-1:0]    scaled_full;
  logic signed [SCALED_BITS-1:0]   scaled;
  logic [SCALED_BITS-1:0]          scaled_magnitude;
  logic [SQUARE_BITS-1:0]          square;
  logic [ACCUM_BITS-1:0]           power_sum;
  logic [POWER_BITS-1:0]           power_accum;
  logic                            in_block;
  logic [RUN_BITS-1:0]             run_accum;
  logic                            overload_accum;
  logic                            block_end;

  assign scaled_full = resonator_out >>> POWER_SHIFT;
  assign scaled      = scaled_full[SCALED_BITS-1:0];
  assign scaled_magnitude = scaled[SCALED_BITS-1] ? -scaled : scaled;

  regata_cal_square #(.WIDTH(SCALED_BITS)) power_square (
    .magnitude (scaled_magnitude),
    .square    (square)
  );

  assign power_sum   = ACCUM_BITS'(power) + ACCUM_BITS'(square);
  assign power_accum = power_sum > ACCUM_BITS'(POWER_MAX) ? POWER_MAX : power_sum[POWER_BITS-1:0];

  assign in_block  = count >= COUNT_BITS'(SKIP);
  assign block_end = count + 1'b1 == BLOCK_CLOCKS;

  // A run saturates one past the limit, which is all the overload flag needs.
  always_comb begin
    if (count > COUNT_BITS'(SKIP) && bit_in == last_bit)
      run_accum = run > RUN_BITS'(RUN_LIMIT) ? run : run + 1'b1;
    else
      run_accum = RUN_BITS'(1);
  end

  assign overload_accum = overload || run_accum > RUN_BITS'(RUN_LIMIT);

  // --------------------------------------------------------------------------
  // Block error and its square
  // --------------------------------------------------------------------------

  logic [POWER_BITS-1:0]           power_final;
  logic signed [DIFF_BITS-1:0]     power_error;
  logic signed [DIFF_BITS-1:0]     error_full;
  logic signed [ERROR_BITS-1:0]    error;
  logic [ERROR_BITS-2:0]           error_magnitude;
  logic [ENERGY_BITS-1:0]          energy;
  logic [ENERGY_BITS-1:0]          energy_plus, energy_minus;
  logic signed [ENERGY_BITS:0]     energy_difference;

  assign power_final = overload_accum ? POWER_MAX : power_accum;
  assign power_error = $signed({1'b0, power_final}) - DIFF_BITS'(PNOM);
  assign error_full  = power_error >>> ERROR_SHIFT;
  assign error       = error_full > DIFF_BITS'(ERROR_MAX) ? ERROR_MAX :
                       error_full < DIFF_BITS'(ERROR_MIN) ? ERROR_MIN :
                       error_full[ERROR_BITS-1:0];

  // e saturates symmetrically, so its magnitude fits one bit less.
  assign error_magnitude = error[ERROR_BITS-1] ? -error[ERROR_BITS-2:0] : error[ERROR_BITS-2:0];

  regata_cal_square #(.WIDTH(ERROR_BITS - 1)) error_square (
    .magnitude (error_magnitude),
    .square    (energy)
  );

  // The first block of a pair applied c + 1 on even pairs, c - 1 on odd ones.
  assign energy_plus       = pair[0] ? energy : first_energy;
  assign energy_minus      = pair[0] ? first_energy : energy;
  assign energy_difference = $signed({1'b0, energy_plus}) - $signed({1'b0, energy_minus});

  // --------------------------------------------------------------------------
  // Step from the correlation
  // --------------------------------------------------------------------------

  logic signed [SUM_BITS-1:0]   correlation_sum;
  logic        [SUM_BITS-1:0]   sigma_magnitude;
  logic        [SUM_BITS-1:0]   half;
  logic        [SUM_BITS-1:0]   bound [STEP_LIMIT];
  logic        [STEP_LIMIT-1:0] reached;
  logic        [STEP_BITS-1:0]  step_size;
  logic signed [STEP_BITS-1:0]  proportional_step;

  assign correlation_sum = correlation + SUM_BITS'(energy_difference);
  assign sigma_magnitude = correlation_sum[SUM_BITS-1] ? -correlation_sum : correlation_sum;
  assign half            = SUM_BITS'(half_step(code));

  // round(|Sigma| / T(c)) limited to STEP_LIMIT is the number of bounds
  // (2k - 1) HALF[c] that |Sigma| reaches.
  for (genvar k = 0; k < STEP_LIMIT; k++) begin : g_bound
    assign bound[k]   = SUM_BITS'(2 * k + 1) * half;
    assign reached[k] = sigma_magnitude >= bound[k];
  end

  assign step_size = STEP_BITS'($countones(reached));

  assign proportional_step = correlation_sum > 0 ? -$signed(step_size) : $signed(step_size);

  // --------------------------------------------------------------------------
  // Decision
  // --------------------------------------------------------------------------

  logic                          pair_end;
  logic                          both_overloaded;
  logic                          decide;
  logic signed [STEP_BITS-1:0]   step;
  logic signed [TARGET_BITS-1:0] target;
  logic [4:0]                    moved_code;
  logic signed [STEP_BITS-1:0]   applied;
  logic                          single;
  logic [HELD_BITS-1:0]          held_after;
  logic [SETTLE_BITS-1:0]        settles_after;
  logic [DECISION_BITS-1:0]      decisions_after;
  logic                          freeze;
  logic [1:0]                    freeze_status;

  // A pair of overloaded blocks decides at once, whatever the sum.
  assign pair_end        = running && block_end && second;
  assign both_overloaded = first_overload && overload_accum;
  assign decide          = pair_end && (both_overloaded || pair + 1'b1 == PAIR_BITS'(PAIRS));

  // step, clamped into the bank
  assign step       = both_overloaded ? STEP_BITS'(OVERLOAD_STEP) : proportional_step;
  assign target     = $signed({{(TARGET_BITS - 5){1'b0}}, code}) + TARGET_BITS'(step);
  assign moved_code = target < TARGET_BITS'(CODE_LOW)  ? 5'(CODE_LOW)  :
                      target > TARGET_BITS'(CODE_HIGH) ? 5'(CODE_HIGH) : target[4:0];
  assign applied    = STEP_BITS'($signed({1'b0, moved_code}) - $signed({1'b0, code}));
  assign single     = applied == 1 || applied == -1;

  // Holds count only once the code has moved, so that a start on a flat
  // stretch at the clamp cannot freeze there.
  assign held_after = applied != '0 ? '0 : moved ? held_run + 1'b1 : held_run;

  // A wide swing reverses too, so only a reversal between two single-code
  // steps counts as a settle.
  assign settles_after = applied == '0         ? settles :
                         !single               ? '0 :
                         last_step == -applied ? settles + 1'b1 : settles;

  assign decisions_after = decisions + 1'b1;

  // freeze, in order of precedence
  assign freeze        = settles_after >= SETTLE_BITS'(SETTLES) || held_after >= HELD_BITS'(HELD)
                      || decisions_after >= DECISION_BITS'(UPDATES);
  assign freeze_status = settles_after >= SETTLE_BITS'(SETTLES) ? STATUS_SETTLED :
                         held_after >= HELD_BITS'(HELD)         ? STATUS_HELD : STATUS_UPDATE_LIMIT;

  // --------------------------------------------------------------------------
  // Next state
  // --------------------------------------------------------------------------

  logic                 begin_search;
  logic                 running_next;
  logic [4:0]           code_next;
  logic                 second_next;
  logic [PAIR_BITS-1:0] pair_next;
  logic [3:0]           phase_next;
  logic [LFSR_BITS-1:0] lfsr_next;
  logic [LFSR_BITS-1:0] lfsr_shifted;

  // start, sampled while idle
  assign begin_search = !running && start && !done;

  assign lfsr_shifted = {lfsr[LFSR_BITS-2:0], lfsr[LFSR_BITS-1] ^ lfsr[LFSR_BITS-2]};

  assign running_next = begin_search || running && !(decide && freeze);
  assign code_next    = begin_search ? CLAMPED_START : decide && applied != '0 ? moved_code : code;
  assign second_next  = begin_search ? 1'b0 : running && block_end ? !second : second;
  assign pair_next    = begin_search ? '0 : !pair_end ? pair : decide ? '0 : pair + 1'b1;
  assign phase_next   = begin_search ? '0 : running ? phase + 1'b1 : phase;
  assign lfsr_next    = begin_search ? SEED : running ? lfsr_shifted : lfsr;

  // --------------------------------------------------------------------------
  // Outputs
  // --------------------------------------------------------------------------

  // The first block of even pairs applies c + 1.
  logic       plus_next;
  logic [4:0] trim_next;

  assign plus_next = pair_next[0] == second_next;
  assign trim_next = !running_next ? code_next : plus_next ? code_next + 1'b1 : code_next - 1'b1;
  assign excite_en = running;

  // --------------------------------------------------------------------------
  // State
  // --------------------------------------------------------------------------

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      running        <= 1'b0;
      done           <= 1'b0;
      status         <= STATUS_RUNNING;
      code           <= START_CODE;
      trim           <= START_CODE;
      excite         <= 1'b0;
      dither         <= 1'b0;
      phase          <= '0;
      lfsr           <= SEED;
      pair           <= '0;
      second         <= 1'b0;
      count          <= '0;
      state1         <= '0;
      state2         <= '0;
      power          <= '0;
      run            <= '0;
      last_bit       <= 1'b0;
      overload       <= 1'b0;
      first_energy   <= '0;
      first_overload <= 1'b0;
      correlation    <= '0;
      decisions      <= '0;
      held_run       <= '0;
      settles        <= '0;
      moved          <= 1'b0;
      last_step      <= '0;
    end else begin
      running <= running_next;
      code    <= code_next;
      phase   <= phase_next;
      lfsr    <= lfsr_next;
      pair    <= pair_next;
      second  <= second_next;
      trim    <= trim_next;
      excite  <= running_next && phase_next[3];
      dither  <= running_next && lfsr_next[0];

      if (begin_search) begin
        status         <= STATUS_RUNNING;
        count          <= '0;
        state1         <= '0;
        state2         <= '0;
        power          <= '0;
        run            <= '0;
        last_bit       <= 1'b0;
        overload       <= 1'b0;
        first_energy   <= '0;
        first_overload <= 1'b0;
        correlation    <= '0;
        decisions      <= '0;
        held_run       <= '0;
        settles        <= '0;
        moved          <= 1'b0;
        last_step      <= '0;
      end else if (running) begin

        // one clock of measurement
        state1   <= resonator_out;
        state2   <= state1;
        last_bit <= bit_in;
        count    <= count + 1'b1;
        if (in_block) begin
          power    <= power_accum;
          run      <= run_accum;
          overload <= overload_accum;
        end

        // block end
        if (block_end) begin
          count    <= '0;
          state1   <= '0;
          state2   <= '0;
          power    <= '0;
          run      <= '0;
          overload <= 1'b0;
          if (!second) begin
            first_energy   <= energy;
            first_overload <= overload_accum;
          end else begin
            correlation <= decide ? '0 : correlation_sum;
          end
        end

        // decision and freeze
        if (decide) begin
          decisions <= decisions_after;
          held_run  <= held_after;
          settles   <= settles_after;
          if (applied != '0) begin
            moved     <= 1'b1;
            last_step <= applied;
          end
          if (freeze) begin
            done   <= 1'b1;
            status <= freeze_status;
          end
        end

      end
    end
  end

endmodule


// ============================================================================
// Square of an unsigned number
// ============================================================================

// The magnitude is split into halves a and b, so that a b is formed once:
// (a 2^h + b)^2 = a^2 2^2h + a b 2^(h+1) + b^2.
module regata_cal_square #(
  parameter int WIDTH = 8
) (
  input  logic [WIDTH-1:0]   magnitude,
  output logic [2*WIDTH-1:0] square
);

  localparam int LOW  = WIDTH / 2;
  localparam int HIGH = WIDTH - LOW;

  if (WIDTH < 4) begin : g_narrow
    assign square = magnitude * magnitude;
  end else begin : g_split
    logic [HIGH-1:0]       high_half;
    logic [LOW-1:0]        low_half;
    logic [2*HIGH-1:0]     high_square;
    logic [HIGH+LOW-1:0]   mixed;
    logic [2*LOW-1:0]      low_square;

    assign high_half   = magnitude[WIDTH-1:LOW];
    assign low_half    = magnitude[LOW-1:0];
    assign high_square = high_half * high_half;
    assign mixed       = high_half * low_half;
    assign low_square  = low_half * low_half;
    assign square      = ((2 * WIDTH)'(high_square) << (2 * LOW))
                       + ((2 * WIDTH)'(mixed) << (LOW + 1))
                       + (2 * WIDTH)'(low_square);
  end

endmodule
