`timescale 1ns / 1ps

module sequencer_bench;

  localparam real PERIOD = 2000.0;
  localparam int  DONE_CYCLE = 128;
  localparam int  DONE_LIMIT = 200;
  // every case file has vref_v 0.5, nominal trims (0.5 LSB a step) and an ideal buffer
  localparam real LSB = 0.5 / 4096.0;
  localparam real DNL_TOLERANCE = 1.0e-3;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        span = 1'b1;
  logic [11:0] code = '0;
  logic        dec;
  logic [11:0] legs;
  logic        term, az, fast, blank, strobe, gain2, calen, done;
  logic [5:0]  trim8, trim9, trim10, trim11;
  real         vout;

  always #(PERIOD / 2) clk = ~clk;

  farspan_sequencer sequencer (
      .clk, .rst_n, .span, .dec, .code, .legs, .term,
      .trim8, .trim9, .trim10, .trim11,
      .az, .fast, .blank, .strobe, .gain2, .calen, .done
  );

  farspan_analog analog (
      .legs, .term, .trim8, .trim9, .trim10, .trim11, .gain2, .az, .strobe, .dec, .vout
  );

  // results
  int    failures = 0;
  int    known_misses = 0;
  int    cases = 0;
  string case_name;
  int    case_failures;

  // A case that fails for a known reason is listed here with that reason. It still runs and
  // prints, and is left out of the failures count; once it passes it must leave the list.
  function automatic string known_miss(input string name);
    return "";
  endfunction

  task automatic check(input bit ok, input string what);
    if (!ok) begin
      case_failures++;
      $display("  FAIL %s", what);
    end
  endtask

  task automatic begin_case(input string name, input string about);
    case_name = name;
    case_failures = 0;
    cases++;
    $display("case %s: %s", name, about);
  endtask

  task automatic end_case();
    string reason;
    reason = known_miss(case_name);
    if (reason != "" && case_failures > 0) begin
      known_misses++;
      $display("case %s: known miss, %0d checks failed: %s", case_name, case_failures, reason);
    end else if (reason != "") begin
      failures++;
      $display("case %s: FAIL, listed as a known miss but passes", case_name);
    end else if (case_failures > 0) begin
      failures++;
      $display("case %s: FAIL, %0d checks failed", case_name, case_failures);
    end else begin
      $display("case %s: pass", case_name);
    end
  endtask

  // Known codes. The search keeps the largest code t (-16 to +15) whose judge output is not
  // above the auto-zero output, error + t / 2 - 1 / 4 <= 0 in LSB. The error of bit k counts
  // against the sum of the lower bits as corrected, so the deviation of every corrected lower
  // bit (its error plus its trim) is taken off it.
  function automatic int known_code(input real error);
    real t;
    t = $floor(0.5 - 2.0 * error);
    if (t < -16.0) return -16;
    if (t > 15.0) return 15;
    return int'(t);
  endfunction

  // calibration protocol, counted from each reset release
  int strobes, az_pulses, blanks, fast_pulses, fast_errors, leg_errors, gain_errors;

  always @(posedge strobe) strobes++;
  always @(posedge az) az_pulses++;
  always @(posedge blank) blanks++;
  always @(posedge fast) fast_pulses++;

  // outside the fast phase FAST is a pulse in the first half of a decision's first cycle
  always @(negedge clk) begin
    #(PERIOD / 4);
    if (rst_n && !done && fast && !az) fast_errors++;
  end
  always @(posedge strobe) if (fast) fast_errors++;
  always @(posedge blank) if (fast) fast_errors++;

  // while calibrating, the legs hold an auto-zero or a judge code whatever CODE is
  function automatic bit calibration_legs(input logic [11:0] value);
    for (int k = 8; k <= 11; k++)
      if (value === 12'((1 << k) - 1) || value === 12'(1 << k)) return 1'b1;
    return 1'b0;
  endfunction

  always @(negedge clk)
    if (rst_n && !done) begin
      if (!calibration_legs(legs)) leg_errors++;
      if (!gain2) gain_errors++;
    end

  task automatic hold_reset(input string params);
    #(PERIOD / 3) rst_n = 1'b0;
    analog.load(params);
    repeat (3) @(negedge clk);
    check(legs == 12'h0ff && term && !done && !calen && !az && !fast && !blank && !strobe && gain2
          && trim8 == 0 && trim9 == 0 && trim10 == 0 && trim11 == 0,
          "outputs in reset are not the first auto-zero state");
  endtask

  task automatic release_reset(input real delay = PERIOD / 4);
    #(delay) rst_n = 1'b1;
    strobes = 0;
    az_pulses = 0;
    blanks = 0;
    fast_pulses = 0;
    fast_errors = 0;
    leg_errors = 0;
    gain_errors = 0;
  endtask

  task automatic wait_done();
    int cycles;
    cycles = 0;
    while (!done && cycles < DONE_LIMIT) begin
      @(posedge clk);
      #1 cycles++;
    end
    check(cycles == DONE_CYCLE, $sformatf("DONE on cycle %0d, expected %0d", cycles, DONE_CYCLE));
    check(strobes == 20 && az_pulses == 4 && blanks == 4 && fast_pulses == 20,
          $sformatf("%0d strobes, %0d auto-zero phases, %0d blanks, %0d FAST pulses, expected 20, 4, 4, 20",
                    strobes, az_pulses, blanks, fast_pulses));
    check(fast_errors == 0, $sformatf("FAST high outside its phases on %0d checks", fast_errors));
    check(leg_errors == 0, $sformatf("legs left the calibration codes on %0d cycles", leg_errors));
    check(gain_errors == 0, $sformatf("gain 1 on %0d calibration cycles", gain_errors));
  endtask

  task automatic apply_code(input logic [11:0] value);
    @(negedge clk) code = value;
    @(negedge clk);
  endtask

  // Trim codes read through the ports in normal operation: with every MSB off only the 16-cells
  // of negative codes inject, with every MSB on the 8- to 1-cells carry the low four bits. Code
  // 4095 keeps every MSB on after the 8 codes taken off for each negative trim.
  int         found [4];
  int         known [4];
  real        errors [4];
  real        residual [4];
  logic [5:0] off [4];
  logic [5:0] on [4];

  task automatic read_codes();
    apply_code(12'h000);
    {off[0], off[1], off[2], off[3]} = {trim8, trim9, trim10, trim11};
    apply_code(12'hfff);
    {on[0], on[1], on[2], on[3]} = {trim8, trim9, trim10, trim11};
    for (int i = 0; i < 4; i++) begin
      found[i] = int'(on[i][3:0]) - (off[i][4] ? 16 : 0);
      check(!off[i][5] && !on[i][5] && off[i][3:0] == 0 && !on[i][4],
            $sformatf("bit %0d trim %b off, %b on in normal operation", i + 8, off[i], on[i]));
    end
  endtask

  // the code that reaches the legs in normal operation, 8 codes less for each negative trim read
  // through the ports
  function automatic logic [11:0] applied(input logic [11:0] value);
    int shift;
    shift = 0;
    for (int i = 0; i < 4; i++) if (found[i] < 0) shift += 8;
    return value > shift ? value - 12'(shift) : 12'd0;
  endfunction

  function automatic int code_shift();
    return int'(12'hfff - applied(12'hfff));
  endfunction

  // Each MSB transition's DNL equals the bit's residual against the corrected lower bits, on
  // both spans. The transition lies 8 codes higher for each negative trim. The case's span is
  // restored afterwards.
  task automatic check_dnl();
    real low, high, dnl;
    logic span_before;
    span_before = span;
    for (int s = 1; s >= 0; s--) begin
      span = s[0];
      for (int i = 0; i < 4; i++) begin
        apply_code(12'((1 << (i + 8)) - 1 + code_shift()));
        check(legs == 12'((1 << (i + 8)) - 1), $sformatf("legs %h below bit %0d", legs, i + 8));
        low = vout;
        apply_code(12'((1 << (i + 8)) + code_shift()));
        check(legs == 12'(1 << (i + 8)), $sformatf("legs %h at bit %0d", legs, i + 8));
        high = vout;
        dnl = (high - low) / ((s == 1 ? 2.0 : 1.0) * LSB) - 1.0;
        check(dnl - residual[i] < DNL_TOLERANCE && residual[i] - dnl < DNL_TOLERANCE,
              $sformatf("bit %0d DNL %.4f LSB on the %s V span, expected %.4f", i + 8, dnl,
                        s == 1 ? "1.0" : "0.5", residual[i]));
      end
    end
    span = span_before;
  endtask

  // codes against the known codes; a noisy case may end one step away, and its later bits are
  // then judged against the lower bits as they were actually corrected
  task automatic check_codes(input int tolerance);
    real correction;
    read_codes();
    correction = 0.0;
    for (int i = 0; i < 4; i++) begin
      known[i] = known_code(errors[i] - correction);
      check(found[i] - known[i] <= tolerance && known[i] - found[i] <= tolerance,
            $sformatf("bit %0d ended at %0d, known code %0d", i + 8, found[i], known[i]));
      residual[i] = errors[i] - correction + 0.5 * found[i];
      correction += errors[i] + 0.5 * found[i];
    end
    $display("  codes %0d %0d %0d %0d, known %0d %0d %0d %0d", found[0], found[1], found[2],
             found[3], known[0], known[1], known[2], known[3]);
    check_dnl();
  endtask

  task automatic set_errors(input real bit8, bit9, bit10, bit11);
    errors[0] = bit8;
    errors[1] = bit9;
    errors[2] = bit10;
    errors[3] = bit11;
  endtask

  task automatic calibration_case(input string name, input string about, input string params,
                                  input int tolerance);
    begin_case(name, about);
    hold_reset(params);
    release_reset();
    wait_done();
    check_codes(tolerance);
    end_case();
  endtask

  // cases
  localparam string CASES = "tests/cases";

  logic [11:0] clamp_codes [4] = '{12'd0, 12'd31, 12'd33, 12'd4095};
  logic [11:0] clamp_legs [4] = '{12'd0, 12'd0, 12'd1, 12'd4063};

  int          scramble_seed;
  logic [11:0] value;
  real         previous;
  real         expected;

  initial begin
    $timeformat(-9, 0, " ns", 0);

    set_errors(0.4, -0.7, 1.6, -2.9);
    calibration_case("both_signs", "errors of both signs inside the trim range",
                     {CASES, "/seq_both_signs.txt"}, 0);

    // the trims correct -8 to +7.5 LSB: +8 ends at -16 and -7.5 at +15 with no residual, -8 at
    // +15 with -0.5 LSB left
    set_errors(8.0, -7.5, 7.5, -8.0);
    calibration_case("range_ends", "errors at both ends of the trim range",
                     {CASES, "/seq_range_ends.txt"}, 0);

    set_errors(10.0, -10.0, -10.0, 10.0);
    calibration_case("beyond", "errors of 10 LSB, where every code ends at an end of the range",
                     {CASES, "/seq_beyond.txt"}, 0);

    // A bit 1 LSB heavy decides the sign first and then searches the negative codes against the
    // auto-zero level held from before the sign decision.
    set_errors(1.0, -1.0, 0.6, -0.1);
    calibration_case("sign_change", "trials that cross zero after the held auto-zero",
                     {CASES, "/seq_sign_change.txt"}, 0);

    // bit 8 lies 0.02 LSB from a decision threshold, a fifth of the noise
    set_errors(0.27, -0.9, 1.8, -3.15);
    calibration_case("noisy", "24 uV of decision noise, each code within one step",
                     {CASES, "/seq_noisy.txt"}, 1);

    set_errors(0.4, -0.7, 1.6, -2.9);
    begin_case("reset_during_calibration", "reset in the first decision of bit 10, then a full run");
    hold_reset({CASES, "/seq_both_signs.txt"});
    release_reset();
    repeat (69) @(posedge clk);
    hold_reset({CASES, "/seq_both_signs.txt"});
    release_reset();
    wait_done();
    check_codes(0);
    end_case();

    begin_case("code_during_calibration", "CODE changes every cycle and is ignored until DONE");
    hold_reset({CASES, "/seq_both_signs.txt"});
    release_reset();
    fork
      wait_done();
      begin
        scramble_seed = 7;
        forever @(negedge clk) code = 12'($random(scramble_seed));
      end
    join_any
    disable fork;
    check_codes(0);
    // after DONE each code reaches the legs on the next rising edge
    for (int i = 0; i < 8; i++) begin
      value = 12'(i * 517 + 33);
      @(negedge clk) code = value;
      @(posedge clk) #1;
      check(legs == applied(value) && !term, $sformatf("legs %h after code %h", legs, value));
    end
    end_case();

    // Every trim negative takes 32 codes off in normal operation, so codes 0 to 32 all give the
    // legs of code 0 and code 4095 gives 4063. Above the clamp the output is the code itself
    // plus the deviation of each corrected bit that is on, with no offset left.
    set_errors(0.6, 1.2, 2.6, 4.1);
    begin_case("all_negative", "four negative trims, the code applied to the legs");
    hold_reset({CASES, "/seq_all_negative.txt"});
    release_reset();
    wait_done();
    check_codes(0);
    check(known[0] < 0 && known[1] < 0 && known[2] < 0 && known[3] < 0,
          $sformatf("known codes %0d %0d %0d %0d are not all negative", known[0], known[1],
                    known[2], known[3]));
    foreach (clamp_codes[i]) begin
      apply_code(clamp_codes[i]);
      check(legs == clamp_legs[i], $sformatf("legs %0d at code %0d, expected %0d", legs,
                                             clamp_codes[i], clamp_legs[i]));
    end
    for (int c = 256; c < 4096; c += 257) begin
      apply_code(12'(c));
      expected = real'(c);
      for (int i = 0; i < 4; i++)
        if (legs[i + 8]) expected += errors[i] + 0.5 * found[i];
      expected *= 2.0 * LSB;
      check(vout - expected < DNL_TOLERANCE * LSB && expected - vout < DNL_TOLERANCE * LSB,
            $sformatf("output %.6f V at code %0d, expected %.6f V", vout, c, expected));
    end
    end_case();

    // The reset is released at eight phases of the clock, none on an edge. The synchroniser
    // gives the same count to DONE and the same codes from each.
    set_errors(0.4, -0.7, 1.6, -2.9);
    begin_case("release_phases", "reset released at eight phases of the clock");
    for (int p = 0; p < 8; p++) begin
      hold_reset({CASES, "/seq_both_signs.txt"});
      @(posedge clk);
      release_reset(PERIOD * (2 * p + 1) / 16.0);
      wait_done();
      check_codes(0);
    end
    end_case();

    // calibration runs at gain 2 whatever SPAN does, and the codes serve both spans
    set_errors(1.0, -1.0, 0.6, -0.1);
    begin_case("span_low", "SPAN low at release and toggled during calibration");
    span = 1'b0;
    hold_reset({CASES, "/seq_sign_change.txt"});
    release_reset();
    fork
      wait_done();
      forever begin
        repeat (7) @(negedge clk);
        span = ~span;
      end
    join_any
    disable fork;
    span = 1'b0;
    #1 check(!gain2, "gain 2 with SPAN low after DONE");
    check_codes(0);
    span = 1'b1;
    end_case();

    set_errors(1.0, -1.0, 0.6, -0.1);
    begin_case("span_after_done", "SPAN toggled after DONE keeps the codes and sets the gain");
    hold_reset({CASES, "/seq_sign_change.txt"});
    release_reset();
    wait_done();
    apply_code(12'd2730);
    for (int i = 0; i < 6; i++) begin
      previous = vout;
      #(PERIOD * (i + 1) / 7.0) span = ~span;
      #1 check(gain2 == span && done && !calen && !az && !strobe,
               $sformatf("span %b: gain2 %b, done %b", span, gain2, done));
      check(vout > 0.0 && vout - (span ? 2.0 : 0.5) * previous < 1.0e-9
            && (span ? 2.0 : 0.5) * previous - vout < 1.0e-9,
            $sformatf("output %.6f V after %.6f V at span %b", vout, previous, span));
      repeat (3) @(posedge clk);
    end
    check_codes(0);
    end_case();

    $display("cases = %0d", cases);
    $display("known_misses = %0d", known_misses);
    $display("failures = %0d", failures);
    $finish;
  end

  // a run that hangs stops with an error, never with a count
  initial begin
    #(PERIOD * 5000);
    $fatal(1, "the bench did not finish within 5000 cycles");
  end

endmodule
