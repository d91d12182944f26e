// ============================================================================
// regata_cal_tb.sv  Trim search against the model's vectors
// ============================================================================

`timescale 1ns / 1ps

module regata_cal_tb;

  parameter logic [4:0] START_CODE = 5'd0;

  localparam time PERIOD = 976;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       start = 1'b0;
  logic       bit_in = 1'b0;
  logic [4:0] trim;
  logic       excite;
  logic       dither;
  logic       excite_en;
  logic       done;
  logic [1:0] status;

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

  always #(PERIOD / 2) clk = ~clk;

  // --------------------------------------------------------------------------
  // Vectors
  // --------------------------------------------------------------------------

  string      vectors;
  int         file;
  int         fields;
  int         clocks;
  int         failures;
  int         reported;
  logic       want_rst_n, want_start, want_bit;
  logic [4:0] want_trim;
  logic       want_excite, want_dither, want_excite_en, want_done;
  logic [1:0] want_status;

  initial begin
    if (!$value$plusargs("vectors=%s", vectors)) begin
      $display("error: no +vectors=FILE");
      $fatal(1);
    end
    file = $fopen(vectors, "r");
    if (file == 0) begin
      $display("error: cannot open %s", vectors);
      $fatal(1);
    end

    // Inputs change and outputs are compared at the falling edge, half a
    // clock away from the rising edge that the model's clock() stands for.
    clocks   = 0;
    failures = 0;
    reported = 0;
    fields   = $fscanf(file, "%h %h %h %h %h %h %h %h %h\n", want_rst_n, want_start, want_bit,
                       want_trim, want_excite, want_dither, want_excite_en, want_done, want_status);
    while (fields == 9) begin
      @(negedge clk);
      rst_n  = want_rst_n;
      start  = want_start;
      bit_in = want_bit;
      #1;

      if ({trim, excite, dither, excite_en, done, status} !==
          {want_trim, want_excite, want_dither, want_excite_en, want_done, want_status}) begin
        failures = failures + 1;
        if (reported < 5) begin
          reported = reported + 1;
          $display("clock %0d: trim %0d excite %b dither %b excite_en %b done %b status %0d, model %0d %b %b %b %b %0d",
                   clocks, trim, excite, dither, excite_en, done, status,
                   want_trim, want_excite, want_dither, want_excite_en, want_done, want_status);
        end
      end
      clocks = clocks + 1;
      fields = $fscanf(file, "%h %h %h %h %h %h %h %h %h\n", want_rst_n, want_start, want_bit,
                       want_trim, want_excite, want_dither, want_excite_en, want_done, want_status);
    end

    if (!$feof(file)) begin
      $display("error: %s line %0d is not a vector", vectors, clocks + 1);
      $fatal(1);
    end
    $fclose(file);
    $display("clocks = %0d", clocks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
