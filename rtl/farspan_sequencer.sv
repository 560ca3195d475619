`timescale 1ns / 1ps

module farspan_sequencer (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        span,
    input  logic        dec,
    input  logic [11:0] code,
    output logic [11:0] legs,
    output logic        term,
    output logic [5:0]  trim8,
    output logic [5:0]  trim9,
    output logic [5:0]  trim10,
    output logic [5:0]  trim11,
    output logic        az,
    output logic        fast,
    output logic        blank,
    output logic        strobe,
    output logic        gain2,
    output logic        calen,
    output logic        done
);

  // at ss_cold the buffer slews into the input network for about 1.5 us of the fast phase
  localparam int FAST_CYCLES = 2;
  localparam int SETTLE_CYCLES = 4;
  localparam int DECISION_CYCLES = 5;

  typedef enum logic [2:0] {
    IDLE,
    START,
    FAST,
    SETTLE,
    JUDGE,
    FINISHED
  } state_t;

  state_t      state;
  logic [1:0]  bit_index;
  logic [2:0]  trial;
  logic [2:0]  count;
  logic [4:0]  search [4];
  logic [11:0] code_reg;
  logic        judge_first;
  logic        judge_last;
  logic        blank_half;
  logic        strobe_half;
  logic        bypass;

  // Reset synchroniser. RST_N asserts every flop at once but is released on the clock, because a
  // release that reached two state flops on either side of an edge would leave no state set.
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) reset_sync <= 2'b00;
    else reset_sync <= {reset_sync[0], 1'b1};
  end

  assign reset_n = reset_sync[1];

  // Each negative trim leaves its 16-cell on while its bit is off, 16 steps or 8 LSB at every
  // code, so normal operation applies the code less 8 for each negative trim. Codes below that
  // clamp at zero.
  logic [2:0]  negative_trims;
  logic [5:0]  code_offset;
  logic [11:0] applied_code;

  assign negative_trims = 3'(!search[0][4]) + 3'(!search[1][4]) + 3'(!search[2][4])
                          + 3'(!search[3][4]);
  assign code_offset = {negative_trims, 3'b000};
  assign applied_code = (code > 12'(code_offset)) ? code - 12'(code_offset) : 12'd0;

  // sequence
  logic phase_end;
  assign phase_end = count == ((state == FAST) ? 3'(FAST_CYCLES - 1) :
                               (state == SETTLE) ? 3'(SETTLE_CYCLES - 1) : 3'(DECISION_CYCLES - 1));

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      state     <= IDLE;
      bit_index <= '0;
      trial     <= 3'd4;
      count     <= '0;
      for (int i = 0; i < 4; i++) search[i] <= 5'b10000;
      code_reg  <= '0;
    end else begin
      count <= (state == FAST || state == SETTLE || state == JUDGE) && !phase_end ? count + 1'b1 : 3'd0;

      case (state)
        IDLE: state <= START;

        START: state <= FAST;

        FAST: if (phase_end) state <= SETTLE;

        SETTLE: if (phase_end) state <= JUDGE;

        // the auto-zero level is held over the five decisions of a bit
        JUDGE:
          if (phase_end) begin
            // keep the trial bit unless the judge output rose above the auto-zero level
            if (dec) search[bit_index][trial] <= 1'b0;
            if (trial != 0) begin
              search[bit_index][trial - 1] <= 1'b1;
              trial <= trial - 1'b1;
            end else if (bit_index != 2'd3) begin
              bit_index <= bit_index + 1'b1;
              trial <= 3'd4;
              state <= FAST;
            end else begin
              state <= FINISHED;
            end
          end

        FINISHED: code_reg <= applied_code;

        default: state <= IDLE;
      endcase
    end
  end

  assign judge_first = (state == JUDGE) && (count == 3'd0);
  assign judge_last = (state == JUDGE) && phase_end;

  // Input blanked in the first half cycle after the ladder's step into the judge code, strobe in
  // the second half of the last cycle of each decision. The filter resistor is bypassed in the
  // first half cycle of every later decision, so that the filter starts each one from the new
  // trial level instead of carrying part of the previous trial into the strobe.
  always_ff @(negedge clk or negedge reset_n) begin
    if (!reset_n) begin
      blank_half  <= 1'b0;
      strobe_half <= 1'b0;
    end else begin
      blank_half  <= judge_first;
      strobe_half <= judge_last;
    end
  end

  assign blank = judge_first & ~blank_half & (trial == 3'd4);
  assign bypass = judge_first & ~blank_half & (trial != 3'd4);
  assign strobe = strobe_half & judge_last;

  // ladder legs
  logic        calibrating;
  logic        reference_phase;
  logic        reference_code;
  logic [3:0]  calibrated_bit;
  logic [11:0] lower_bits;

  assign calibrating = (state == START) || (state == FAST) || (state == SETTLE) || (state == JUDGE);
  assign reference_phase = (state == FAST) || (state == SETTLE);
  // the reset state already sets the first auto-zero code, so that the buffer starts near it
  assign reference_code = reference_phase || (state == IDLE) || (state == START);
  assign calibrated_bit = 4'd8 + 4'(bit_index);
  assign lower_bits = (12'd1 << calibrated_bit) - 12'd1;

  assign legs = (state == FINISHED) ? code_reg :
                reference_code ? lower_bits :
                (state == JUDGE) ? 12'd1 << calibrated_bit : 12'd0;
  assign term = reference_code;

  // Trim steering. A calibrated bit uses two's complement: cells 1 to 8 while it is on, cell 16
  // while it is off. The bit under calibration uses offset binary (cell 16 on while it is off,
  // equal to the sign bit while it is on), so that the held auto-zero level does not depend on
  // the trial code; judge minus auto-zero is t steps in both cases.
  function automatic logic [5:0] steer(input logic [4:0] offset_code, input logic leg, input logic half,
                                       input logic own);
    logic [4:0] twos;
    twos = {~offset_code[4], offset_code[3:0]};
    if (own) return {half, leg ? offset_code[4] : 1'b1, {4{leg}} & offset_code[3:0]};
    else return {half, ~leg & twos[4], {4{leg}} & twos[3:0]};
  endfunction

  logic [3:0] half_cell;
  logic [3:0] own_bit;
  assign half_cell = reference_phase ? 4'b0001 << bit_index : 4'b0000;
  assign own_bit = calibrating ? 4'b0001 << bit_index : 4'b0000;

  assign trim8  = steer(search[0], legs[8], half_cell[0], own_bit[0]);
  assign trim9  = steer(search[1], legs[9], half_cell[1], own_bit[1]);
  assign trim10 = steer(search[2], legs[10], half_cell[2], own_bit[2]);
  assign trim11 = steer(search[3], legs[11], half_cell[3], own_bit[3]);

  // comparator and span
  assign az    = reference_phase;
  assign fast  = (state == FAST) | bypass;
  assign calen = calibrating;
  assign done  = (state == FINISHED);
  assign gain2 = done ? span : 1'b1;

endmodule
