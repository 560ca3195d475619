`timescale 1ns / 1ps

module farspan_model;

  localparam real CLOCK_PERIOD = 2000.0;
  localparam real RESET_RELEASE = 4000.0;
  localparam int  DONE_LIMIT = 200;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        span = 1'b1;
  logic [11:0] code = '0;
  logic        dec;
  logic [11:0] legs;
  logic        term;
  logic [5:0]  trim8, trim9, trim10, trim11;
  logic        az, fast, blank, strobe, gain2, calen, done;
  real         vout;
  real         vout_uncal;

  always #(CLOCK_PERIOD / 2) clk = ~clk;

  farspan_sequencer sequencer (
      .clk, .rst_n, .span, .dec, .code, .legs, .term,
      .trim8, .trim9, .trim10, .trim11,
      .az, .fast, .blank, .strobe, .gain2, .calen, .done
  );

  farspan_analog analog (
      .legs, .term, .trim8, .trim9, .trim10, .trim11, .gain2, .az, .strobe, .dec, .vout
  );

  // the same ladder and buffer with every trim cell off, for the uncalibrated transfer
  logic unused_dec;
  farspan_analog uncalibrated (
      .legs, .term, .trim8(6'b0), .trim9(6'b0), .trim10(6'b0), .trim11(6'b0), .gain2(1'b1),
      .az(1'b0), .strobe(1'b0), .dec(unused_dec), .vout(vout_uncal)
  );

  function automatic int steps(input logic [4:0] search);
    return $signed({~search[4], search[3:0]});
  endfunction

  string params, sweep_path, trims_path, forced;
  int    cycles, sweep, trims_file;
  int    forced_steps [4];
  real   levels [2][4096];
  real   uncal [4096];

  initial begin
    if (!$value$plusargs("params=%s", params)) $fatal(1, "+params=FILE is required");
    if (!$value$plusargs("sweep=%s", sweep_path)) sweep_path = "model_sweep.txt";
    if (!$value$plusargs("trims=%s", trims_path)) trims_path = "model_trims.txt";
    analog.load(params);
    uncalibrated.load(params);

    // reset and calibration
    #(RESET_RELEASE) rst_n = 1'b1;
    cycles = 0;
    while (!done && cycles < DONE_LIMIT) begin
      @(posedge clk);
      #1 cycles++;
    end
    if (!done) $fatal(1, "DONE did not rise within %0d cycles", DONE_LIMIT);
    $display("done_cycles = %0d", cycles);

    trims_file = $fopen(trims_path, "w");
    if (trims_file == 0) $fatal(1, "cannot write %s", trims_path);
    for (int i = 0; i < 4; i++) begin
      $fdisplay(trims_file, "%0d %0d", i + 8, steps(sequencer.search[i]));
      $display("trim_bit%0d_steps = %0d", i + 8, steps(sequencer.search[i]));
    end
    $fclose(trims_file);

    // Trim codes found elsewhere (the transistor run of the same draw) replace the model's own.
    // The search registers hold still once DONE is high, so they can be overwritten here.
    if ($value$plusargs("force_trims=%s", forced)) begin
      if ($sscanf(forced, "%d,%d,%d,%d", forced_steps[0], forced_steps[1], forced_steps[2],
                  forced_steps[3]) != 4)
        $fatal(1, "+force_trims needs four steps separated by commas, got '%s'", forced);
      for (int i = 0; i < 4; i++) begin
        if (forced_steps[i] < -16 || forced_steps[i] > 15)
          $fatal(1, "forced trim step %0d of bit %0d is out of range", forced_steps[i], i + 8);
        sequencer.search[i] = {~forced_steps[i][4], forced_steps[i][3:0]};
      end
    end

    // both spans, the code registered on one clock edge and sampled before the next
    for (int s = 0; s < 2; s++) begin
      span = s == 0;
      for (int c = 0; c < 4096; c++) begin
        @(negedge clk) code = 12'(c);
        @(negedge clk);
        levels[s][c] = vout;
        if (s == 0) uncal[c] = vout_uncal;
      end
    end

    sweep = $fopen(sweep_path, "w");
    if (sweep == 0) $fatal(1, "cannot write %s", sweep_path);
    for (int c = 0; c < 4096; c++)
      $fdisplay(sweep, "%0d %.12e %.12e %.12e", c, levels[0][c], levels[1][c], uncal[c]);
    $fclose(sweep);
    $finish;
  end

endmodule
