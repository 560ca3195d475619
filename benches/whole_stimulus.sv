`timescale 1ns / 1ps

// Sequencer as ngspice sees it through d_cosim. The outputs are split in two because the
// Icarus shim of d_cosim hangs once a bit below 32 of a wider port changes.
// CODE steps through the measured codes on a fixed schedule counted from reset release.
module whole_stimulus (
    input  logic [3:0]  inputs,
    output logic [30:0] controls,
    output logic [12:0] ladder
);

  localparam int FIRST_CODE_CYCLE = 124;
  localparam int HOLD_CYCLES = 3;
  localparam int CODES = 11;

  logic clk, rst_n, span, dec;
  assign {dec, span, rst_n, clk} = inputs;

  logic [11:0] schedule [CODES] = '{12'd255, 12'd256, 12'd511, 12'd512, 12'd1023, 12'd1024,
                                    12'd1365, 12'd2047, 12'd2048, 12'd2730, 12'd4095};
  logic [11:0] code;
  int cycle;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) cycle <= 0;
    else cycle <= cycle + 1;
  end

  always_comb begin
    int slot;
    slot = (cycle - FIRST_CODE_CYCLE) / HOLD_CYCLES;
    if (cycle < FIRST_CODE_CYCLE) code = '0;
    else if (slot < CODES) code = schedule[slot];
    else code = schedule[CODES - 1];
  end

  logic [11:0] legs;
  logic term, az, fast, blank, strobe, gain2, calen, done;
  logic [5:0] trim8, trim9, trim10, trim11;

  farspan_sequencer sequencer (
      .clk, .rst_n, .span, .dec, .code, .legs, .term,
      .trim8, .trim9, .trim10, .trim11,
      .az, .fast, .blank, .strobe, .gain2, .calen, .done
  );

  // trim codes for the log, two's complement steps of 0.5 LSB
  always @(posedge done) begin
    for (int i = 0; i < 4; i++)
      $display("trim_bit%0d_steps = %0d", i + 8, $signed({~sequencer.search[i][4], sequencer.search[i][3:0]}));
  end

  assign controls = {done, calen, gain2, strobe, az, fast, blank, trim11, trim10, trim9, trim8};
  assign ladder = {term, legs};

endmodule
