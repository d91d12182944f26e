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

  localparam logic signed [STATE_BITS-1:0]   STATE_MAX    = {1'b0, {(STATE_BITS - 1){1'b1}}};
  localparam logic signed [STATE_BITS-1:0]   STATE_MIN    = -STATE_MAX;
  localparam logic        [POWER_BITS-1:0]   POWER_MAX    = '1;
  localparam logic signed [ERROR_BITS-1:0]   ERROR_MAX    = {1'b0, {(ERROR_BITS - 1){1'b1}}};
  localparam logic signed [ERROR_BITS-1:0]   ERROR_MIN    = -ERROR_MAX;
  localparam logic signed [SUM_BITS-1:0]     LIMIT        = SUM_BITS'(THRESHOLD);
  localparam logic signed [PRODUCT_BITS-1:0] SAMPLE       = 1 <<< INPUT_SHIFT;
  localparam logic        [COUNT_BITS-1:0]   BLOCK_CLOCKS = COUNT_BITS'(SKIP + LENGTH);

  localparam logic [1:0] STATUS_RUNNING      = 2'd0;
  localparam logic [1:0] STATUS_SETTLED      = 2'd1;
  localparam logic [1:0] STATUS_UPDATE_LIMIT = 2'd2;
  localparam logic [1:0] STATUS_HELD         = 2'd3;

  localparam logic [4:0] CLAMPED_START = int'(START_CODE) < CODE_LOW  ? 5'(CODE_LOW)  :
                                         int'(START_CODE) > CODE_HIGH ? 5'(CODE_HIGH) : START_CODE;

  // --------------------------------------------------------------------------
  // Registers
  // --------------------------------------------------------------------------

  logic                            running, running_next;
  logic                            done_next;
  logic [1:0]                      status_next;
  logic [4:0]                      code, code_next;
  logic [4:0]                      trim_next;
  logic                            excite_next;
  logic [3:0]                      phase, phase_next;
  logic [PAIR_BITS-1:0]            pair, pair_next;
  logic                            second, second_next;
  logic [COUNT_BITS-1:0]           count, count_next;
  logic signed [STATE_BITS-1:0]    state1, state1_next;
  logic signed [STATE_BITS-1:0]    state2, state2_next;
  logic [POWER_BITS-1:0]           power, power_next;
  logic [RUN_BITS-1:0]             run, run_next;
  logic                            last_bit, last_bit_next;
  logic                            overload, overload_next;
  logic [ENERGY_BITS-1:0]          first_energy, first_energy_next;
  logic                            first_overload, first_overload_next;
  logic signed [SUM_BITS-1:0]      correlation, correlation_next;
  logic [DECISION_BITS-1:0]        decisions, decisions_next;
  logic [HELD_BITS-1:0]            held_run, held_run_next;
  logic [1:0]                      reversals, reversals_next;
  logic                            moved, moved_next;
  logic                            moved_up, moved_up_next;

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
  // Search
  // --------------------------------------------------------------------------

  logic signed [SUM_BITS-1:0] correlation_sum;

  assign correlation_sum = correlation + SUM_BITS'(energy_difference);

  always_comb begin
    running_next        = running;
    done_next           = done;
    status_next         = status;
    code_next           = code;
    phase_next          = phase;
    pair_next           = pair;
    second_next         = second;
    count_next          = count;
    state1_next         = state1;
    state2_next         = state2;
    power_next          = power;
    run_next            = run;
    last_bit_next       = last_bit;
    overload_next       = overload;
    first_energy_next   = first_energy;
    first_overload_next = first_overload;
    correlation_next    = correlation;
    decisions_next      = decisions;
    held_run_next       = held_run;
    reversals_next      = reversals;
    moved_next          = moved;
    moved_up_next       = moved_up;

    if (!running) begin

      // start, with the code clamped first
      if (start && !done) begin
        running_next        = 1'b1;
        status_next         = STATUS_RUNNING;
        code_next           = CLAMPED_START;
        phase_next          = '0;
        pair_next           = '0;
        second_next         = 1'b0;
        count_next          = '0;
        state1_next         = '0;
        state2_next         = '0;
        power_next          = '0;
        run_next            = '0;
        last_bit_next       = 1'b0;
        overload_next       = 1'b0;
        first_energy_next   = '0;
        first_overload_next = 1'b0;
        correlation_next    = '0;
        decisions_next      = '0;
        held_run_next       = '0;
        reversals_next      = '0;
        moved_next          = 1'b0;
        moved_up_next       = 1'b0;
      end

    end else begin

      // one clock of measurement
      phase_next    = phase + 1'b1;
      state1_next   = resonator_out;
      state2_next   = state1;
      last_bit_next = bit_in;
      count_next    = count + 1'b1;
      if (in_block) begin
        power_next    = power_accum;
        run_next      = run_accum;
        overload_next = overload_accum;
      end

      // block end
      if (block_end) begin
        count_next    = '0;
        state1_next   = '0;
        state2_next   = '0;
        power_next    = '0;
        run_next      = '0;
        overload_next = 1'b0;

        if (!second) begin
          first_energy_next   = energy;
          first_overload_next = overload_accum;
          second_next         = 1'b1;
        end else begin
          second_next = 1'b0;

          if (first_overload && overload_accum) begin
            // Both blocks overloaded, so RC is far too low. Step up without
            // touching the held count, so that the held exit cannot fire.
            decisions_next   = decisions + 1'b1;
            correlation_next = '0;
            pair_next        = '0;
            if (code < 5'(CODE_HIGH)) begin
              if (moved && !moved_up)
                reversals_next = reversals + 1'b1;
              moved_next    = 1'b1;
              moved_up_next = 1'b1;
              code_next     = code + 1'b1;
            end
          end else begin
            correlation_next = correlation_sum;
            pair_next        = pair + 1'b1;

            // decision
            if (pair + 1'b1 == PAIR_BITS'(PAIRS)) begin
              decisions_next   = decisions + 1'b1;
              correlation_next = '0;
              pair_next        = '0;
              if (correlation_sum > LIMIT && code > 5'(CODE_LOW)) begin
                if (moved && moved_up)
                  reversals_next = reversals + 1'b1;
                moved_next    = 1'b1;
                moved_up_next = 1'b0;
                code_next     = code - 1'b1;
                held_run_next = '0;
              end else if (correlation_sum < -LIMIT && code < 5'(CODE_HIGH)) begin
                if (moved && !moved_up)
                  reversals_next = reversals + 1'b1;
                moved_next    = 1'b1;
                moved_up_next = 1'b1;
                code_next     = code + 1'b1;
                held_run_next = '0;
              end else begin
                held_run_next = held_run + 1'b1;
              end
            end
          end

          // freeze
          if (reversals_next == 2'd3) begin
            running_next = 1'b0;
            done_next    = 1'b1;
            status_next  = STATUS_SETTLED;
          end else if (held_run_next == HELD_BITS'(HELD)) begin
            running_next = 1'b0;
            done_next    = 1'b1;
            status_next  = STATUS_HELD;
          end else if (decisions_next == DECISION_BITS'(UPDATES)) begin
            running_next = 1'b0;
            done_next    = 1'b1;
            status_next  = STATUS_UPDATE_LIMIT;
          end
        end
      end

    end
  end

  // --------------------------------------------------------------------------
  // Outputs
  // --------------------------------------------------------------------------

  // The first block of even pairs applies c + 1.
  logic plus_next;

  assign plus_next   = pair_next[0] == second_next;
  assign trim_next   = !running_next ? code_next : plus_next ? code_next + 1'b1 : code_next - 1'b1;

  assign excite_next = running_next && phase_next[3];
  assign excite_en   = running;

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
      phase          <= '0;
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
      reversals      <= '0;
      moved          <= 1'b0;
      moved_up       <= 1'b0;
    end else begin
      running        <= running_next;
      done           <= done_next;
      status         <= status_next;
      code           <= code_next;
      trim           <= trim_next;
      excite         <= excite_next;
      phase          <= phase_next;
      pair           <= pair_next;
      second         <= second_next;
      count          <= count_next;
      state1         <= state1_next;
      state2         <= state2_next;
      power          <= power_next;
      run            <= run_next;
      last_bit       <= last_bit_next;
      overload       <= overload_next;
      first_energy   <= first_energy_next;
      first_overload <= first_overload_next;
      correlation    <= correlation_next;
      decisions      <= decisions_next;
      held_run       <= held_run_next;
      reversals      <= reversals_next;
      moved          <= moved_next;
      moved_up       <= moved_up_next;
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

  localparam int LOW = WIDTH / 2;

  if (WIDTH < 4) begin : g_narrow
    assign square = magnitude * magnitude;
  end else begin : g_split
    logic [WIDTH-LOW-1:0] high_half;
    logic [LOW-1:0]       low_half;

    assign high_half = magnitude[WIDTH-1:LOW];
    assign low_half  = magnitude[LOW-1:0];
    assign square    = ((2 * WIDTH)'(high_half * high_half) << (2 * LOW))
                     + ((2 * WIDTH)'(high_half * low_half) << (LOW + 1))
                     + (2 * WIDTH)'(low_half * low_half);
  end

endmodule
