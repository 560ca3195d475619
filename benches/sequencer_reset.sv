`timescale 1ns / 1ps

module sequencer_reset;

  localparam real PERIOD = 2000.0;
  localparam int HELD_CYCLES = 6;
  // the first decision takes DEC on the 12th rising edge after release, so every output up to
  // that edge depends on the clock and the reset alone
  localparam int RELEASED_CYCLES = 11;
  localparam int OUTPUTS = 44;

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

    rst_n = 1'b1;
    run_cycles(RELEASED_CYCLES, "after release");

    $display("samples = %0d", samples);
    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
