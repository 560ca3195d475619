`timescale 1ns / 1ps

// Sequencer as ngspice sees it through d_cosim. The outputs are split in two because the
// Icarus shim of d_cosim hangs once a bit below 32 of a wider port changes.
// Once DONE is high, CODE steps through the measured codes, HOLD_CYCLES each, first on the
// 1.0 V span, then with SPAN dropped for the 0.5 V codes. The first slot after the span change
// is not measured, because the output needs more than one hold to settle from that step. The
// sequencer applies 8 codes less for each negative trim, so the codes on either side of an MSB
// transition are moved up by that many.
module whole_stimulus (
    input  logic [3:0]  inputs,
    output logic [30:0] controls,
    output logic [13:0] ladder
);

  localparam int HOLD_CYCLES = 2;
  localparam int CODES = 18;
  localparam int FIRST_HALF_SPAN_CODE = 12;

  logic clk, rst_n, span, dec;
  assign {dec, span, rst_n, clk} = inputs;

  logic [11:0] schedule [CODES] = '{12'd256, 12'd255, 12'd256, 12'd511, 12'd512, 12'd1023,
                                    12'd1024, 12'd1365, 12'd2047, 12'd2048, 12'd2730, 12'd4095,
                                    12'd4095, 12'd4095, 12'd2730, 12'd2048, 12'd1365, 12'd256};
  logic        moved [CODES] = '{0, 1, 1, 1, 1, 1, 1, 0, 1, 1, 0, 0, 0, 0, 0, 0, 0, 0};
  logic [5:0]  shift;
  logic [11:0] code;
  logic        span_drive;
  int          since_done;
  int          slot;

  logic [11:0] legs;
  logic term, az, fast, blank, strobe, gain2, calen, done;
  logic [5:0] trim8, trim9, trim10, trim11;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) since_done <= 0;
    else if (done) since_done <= since_done + 1;
  end

  assign shift = 6'd8 * (6'(!sequencer.search[0][4]) + 6'(!sequencer.search[1][4])
                         + 6'(!sequencer.search[2][4]) + 6'(!sequencer.search[3][4]));

  // the span pin is driven from here, so that it drops on the clock edge that registers the
  // first 0.5 V code
  always_comb begin
    slot = since_done / HOLD_CYCLES;
    if (slot >= CODES) slot = CODES - 1;
    code = done ? schedule[slot] + (moved[slot] ? 12'(shift) : 12'd0) : '0;
    span_drive = !(done && since_done > HOLD_CYCLES * FIRST_HALF_SPAN_CODE);
  end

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
  assign ladder = {span_drive, term, legs};

endmodule
