// ============================================================================
// regata_cal_reset_tb.sv  Unknown outputs after reset
// ============================================================================

`timescale 1ns / 1ps

module regata_cal_reset_tb;
  import regata_cal_pkg::*;

  parameter logic [4:0] START_CODE = 5'd0;
  parameter int         SEED       = 7;

  localparam time PERIOD       = 976;
  localparam int  SEARCH_LIMIT = UPDATES * PAIRS * 2 * (SKIP + LENGTH) + 64;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        start = 1'bx;
  logic        bit_in = 1'bx;
  logic [4:0]  trim;
  logic        excite;
  logic        dither;
  logic        excite_en;
  logic        done;
  logic [1:0]  status;
  logic [10:0] outputs;

  regata_cal #(.START_CODE(START_CODE)) dut (
    .clk       (clk),
    .rst_n     (rst_n),
    .start     (start),
    .bit_in    (bit_in),
    .trim      (trim),
    .excite    (excite),
    .dither    (dither),
    .excite_en (excite_en),
    .done      (done),
    .status    (status)
  );

  assign outputs = {trim, excite, dither, excite_en, done, status};

  always #(PERIOD / 2) clk = ~clk;

  int unknown_outputs = 0;
  int checked_clocks  = 0;
  int searches_done   = 0;
  int random_state    = SEED;

  // --------------------------------------------------------------------------
  // Checks
  // --------------------------------------------------------------------------

  task automatic check;
    #1;
    for (int index = 0; index < $bits(outputs); index++)
      if (outputs[index] === 1'bx || outputs[index] === 1'bz)
        unknown_outputs++;
    checked_clocks++;
  endtask

  // reset with start and bit_in unknown throughout
  task automatic apply_reset(input int clocks);
    @(negedge clk);
    start  = 1'bx;
    bit_in = 1'bx;
    rst_n  = 1'b0;
    check();
    repeat (clocks) begin
      @(negedge clk);
      check();
    end
    @(negedge clk);
    rst_n = 1'b1;
    check();
  endtask

  // idle with bit_in unknown, one start, then random bits
  task automatic search(input int clocks);
    start = 1'b0;
    repeat (4) begin
      @(negedge clk);
      check();
    end
    @(negedge clk);
    start = 1'b1;
    check();
    @(negedge clk);
    start = 1'b0;
    for (int clock = 0; clock < clocks && !(done === 1'b1); clock++) begin
      bit_in = $random(random_state);
      check();
      @(negedge clk);
    end
    if (done === 1'b1) searches_done++;
    repeat (16) begin
      bit_in = 1'bx;
      check();
      @(negedge clk);
    end
  endtask

  // --------------------------------------------------------------------------
  // Sequence
  // --------------------------------------------------------------------------

  // The outputs are unknown before the first reset and are not counted.
  initial begin
    repeat (3) @(negedge clk);
    apply_reset(3);
    search(3 * (SKIP + LENGTH) + 100);
    apply_reset(2);
    search(SEARCH_LIMIT);
    $display("checked_clocks = %0d", checked_clocks);
    $display("searches_done = %0d", searches_done);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
