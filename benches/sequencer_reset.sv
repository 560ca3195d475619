`timescale 1ns / 1ps

module sequencer_reset;

  localparam real PERIOD = 2000.0;
  localparam int HELD_CYCLES = 6;
  localparam int DONE_LIMIT = 200;
  localparam int OUTPUTS = 44;
  localparam logic [11:0] FIRST_CODE = 12'ha5c;

  logic        clk = 1'bx;
  logic        rst_n;
  logic        span = 1'bx;
  logic        dec = 1'bx;
  logic [11:0] code = 'x;

  logic [11:0] legs;
  logic        term, az, fast, blank, strobe, gain2, calen, done;
  logic [5:0]  trim8, trim9, trim10, trim11;

  farspan_sequencer sequencer (
      .clk, .rst_n, .span, .dec, .code, .legs, .term,
      .trim8, .trim9, .trim10, .trim11,
      .az, .fast, .blank, .strobe, .gain2, .calen, .done
  );

  logic [OUTPUTS-1:0] outputs;
  logic [OUTPUTS-1:0] unknown = '0;
  int samples = 0;
  int cycles = 0;
  logic [7:0] pattern = 8'hb4;

  assign outputs = {legs, term, trim8, trim9, trim10, trim11, az, fast, blank, strobe, gain2, calen,
                    done};

  task automatic sample(input string phase);
    samples++;
    for (int i = 0; i < OUTPUTS; i++)
      if ($isunknown(outputs[i]) && !unknown[i]) begin
        unknown[i] = 1'b1;
        $display("unknown output bit %0d (%b) at %0t, %s", i, outputs[i], $time, phase);
      end
  endtask

  // sample in the middle of both half cycles, because BLANK and STROBE change on the falling edge
  task automatic run_cycles(input int cycles, input string phase);
    repeat (cycles) begin
      #(PERIOD / 4) sample(phase);
      clk = 1'b1;
      #(PERIOD / 4) sample(phase);
      #(PERIOD / 4) sample(phase);
      clk = 1'b0;
      #(PERIOD / 4) sample(phase);
    end
  endtask

  // The reset falls from X to 0 in the nonblocking region of time 0, after the sequencer's
  // processes wait on its edge. A value given in the declaration makes no edge, and the
  // asynchronous reset would then wait for the first clock edge.
  initial rst_n <= 1'b0;

  initial begin
    $timeformat(-9, 0, " ns", 0);

    // power-up: the reset is the only known input, and the clock has not started
    #(PERIOD / 2) sample("reset, clock unknown");

    clk = 1'b0;
    run_cycles(HELD_CYCLES, "reset held");

    // After release DEC follows a fixed pattern, so calibration ends with known codes, and SPAN,
    // which sets the gain once DONE is high, is low. CODE stays unknown until DONE, and the cycle
    // after DONE registers a known code, so a register that the reset leaves unknown shows up
    // either while DONE is high or in that cycle.
    rst_n = 1'b1;
    span = 1'b0;
    while (done !== 1'b1 && cycles < DONE_LIMIT) begin
      dec = pattern[0];
      pattern = {pattern[6:0], pattern[7] ^ pattern[5] ^ pattern[4] ^ pattern[3]};
      run_cycles(1, "calibration");
      cycles++;
    end
    if (done !== 1'b1) $fatal(1, "DONE did not rise within %0d cycles of the release", DONE_LIMIT);
    $display("done_cycles = %0d", cycles);
    code = FIRST_CODE;
    run_cycles(2, "after DONE");
    if (legs === 'x || legs > FIRST_CODE || FIRST_CODE - legs > 12'd32)
      $fatal(1, "legs %h after code %h", legs, FIRST_CODE);

    $display("samples = %0d", samples);
    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
