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
    output logic        strobe,
    output logic        gain2,
    output logic        calen,
    output logic        done
);

  localparam int SETTLE_CYCLES = 4;
  localparam int AUTOZERO_CYCLES = 2;
  // the ladder's step into the judge level disturbs the preamplifier, which needs 5 us to recover
  localparam int JUDGE_CYCLES = 3;

  typedef enum logic [2:0] {
    IDLE,
    START,
    SETTLE,
    AUTOZERO,
    JUDGE,
    FINISHED
  } state_t;

  state_t      state;
  logic [1:0]  bit_index;
  logic [2:0]  trial;
  logic [1:0]  count;
  logic [4:0]  search [4];
  logic [11:0] code_reg;
  logic        judge_last;
  logic        strobe_half;

  // sequence
  logic phase_end;
  assign phase_end = count == ((state == SETTLE) ? 2'(SETTLE_CYCLES - 1) :
                               (state == AUTOZERO) ? 2'(AUTOZERO_CYCLES - 1) : 2'(JUDGE_CYCLES - 1));

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state     <= IDLE;
      bit_index <= '0;
      trial     <= 3'd4;
      count     <= '0;
      for (int i = 0; i < 4; i++) search[i] <= 5'b10000;
      code_reg  <= '0;
    end else begin
      count <= (state == SETTLE || state == AUTOZERO || state == JUDGE) && !phase_end ? count + 1'b1 : 2'd0;

      case (state)
        IDLE: state <= START;

        START: state <= SETTLE;

        SETTLE: if (phase_end) state <= AUTOZERO;

        AUTOZERO: if (phase_end) state <= JUDGE;

        JUDGE:
          if (phase_end) begin
            // keep the trial bit unless the judge output rose above the auto-zero level
            if (dec) search[bit_index][trial] <= 1'b0;
            if (trial != 0) begin
              search[bit_index][trial - 1] <= 1'b1;
              trial <= trial - 1'b1;
              state <= AUTOZERO;
            end else if (bit_index != 2'd3) begin
              bit_index <= bit_index + 1'b1;
              trial <= 3'd4;
              state <= SETTLE;
            end else begin
              state <= FINISHED;
            end
          end

        FINISHED: code_reg <= code;

        default: state <= IDLE;
      endcase
    end
  end

  assign judge_last = (state == JUDGE) && phase_end;

  // strobe in the second half of the last judge cycle
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) strobe_half <= 1'b0;
    else strobe_half <= judge_last;
  end

  assign strobe = strobe_half & judge_last;

  // ladder legs
  logic        calibrating;
  logic        reference_phase;
  logic [3:0]  calibrated_bit;
  logic [11:0] lower_bits;

  assign calibrating = (state == START) || (state == SETTLE) || (state == AUTOZERO) || (state == JUDGE);
  assign reference_phase = (state == SETTLE) || (state == AUTOZERO);
  assign calibrated_bit = 4'd8 + 4'(bit_index);
  assign lower_bits = (12'd1 << calibrated_bit) - 12'd1;

  assign legs = (state == FINISHED) ? code_reg :
                reference_phase ? lower_bits :
                (state == JUDGE) ? 12'd1 << calibrated_bit : 12'd0;
  assign term = reference_phase;

  // trim steering: cells 1 to 8 while the bit is on, cell 16 while it is off
  function automatic logic [5:0] steer(input logic [4:0] offset_code, input logic leg, input logic half);
    logic [4:0] twos;
    twos = {~offset_code[4], offset_code[3:0]};
    return {half, ~leg & twos[4], {4{leg}} & twos[3:0]};
  endfunction

  logic [3:0] half_cell;
  assign half_cell = reference_phase ? 4'b0001 << bit_index : 4'b0000;

  assign trim8  = steer(search[0], legs[8], half_cell[0]);
  assign trim9  = steer(search[1], legs[9], half_cell[1]);
  assign trim10 = steer(search[2], legs[10], half_cell[2]);
  assign trim11 = steer(search[3], legs[11], half_cell[3]);

  // comparator and span
  assign az    = reference_phase;
  assign calen = calibrating;
  assign done  = (state == FINISHED);
  assign gain2 = done ? span : 1'b1;

endmodule
