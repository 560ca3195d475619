`timescale 1ns / 1ps

module farspan_analog (
    input  logic [11:0] legs,
    input  logic        term,
    input  logic [5:0]  trim8, trim9, trim10, trim11,
    input  logic        gain2,
    input  logic        az,
    input  logic        strobe,
    output logic        dec,
    output real         vout
);

  // parameters, filled by load()
  real vref;
  real ladder_offset;
  real weight [13];
  real zout;
  real ratio [8:10];
  real trim_off [8:11];
  real trim_cell [8:11][6];
  real buffer_low, buffer_high;
  real buffer_offset [2];
  real buffer_gain [2];
  real static_error;
  real decision_noise;
  int  seed;

  // trim cells in the order of the sequencer's bits {half, c16, c8, c4, c2, c1}
  localparam int HALF = 5;

  // ladder: superposition of the leg weights and the trim currents through their transimpedances
  real zin [8:11];
  real trim_table [8:11][64];
  real low_table [64];
  real high_table [64];

  function automatic real ladder(input logic [11:0] code, input logic terminating,
                                 input logic [5:0] t8, t9, t10, t11);
    return ladder_offset + vref * (low_table[code[5:0]] + high_table[code[11:6]]
                                   + (terminating ? weight[12] : 0.0))
           + zin[8] * trim_table[8][t8] + zin[9] * trim_table[9][t9]
           + zin[10] * trim_table[10][t10] + zin[11] * trim_table[11][t11];
  endfunction

  // tables of the sums above, so that an input change costs a few lookups
  task automatic tabulate();
    zin[11] = zout;
    for (int k = 10; k >= 8; k--) zin[k] = zin[k + 1] * ratio[k];
    for (int pattern = 0; pattern < 64; pattern++) begin
      low_table[pattern] = 0.0;
      high_table[pattern] = 0.0;
      for (int k = 0; k < 6; k++)
        if (pattern[k]) begin
          low_table[pattern] += weight[k];
          high_table[pattern] += weight[k + 6];
        end
      for (int node = 8; node <= 11; node++) begin
        trim_table[node][pattern] = trim_off[node];
        for (int c = 0; c < 6; c++) if (pattern[c]) trim_table[node][pattern] += trim_cell[node][c];
      end
    end
  endtask

  // buffer: chord through its end points plus the deviation, linear between quarter points
  real knots [2][5];

  function automatic real buffer(input real vin, input logic high_gain);
    int  g, segment;
    real position, deviation;
    g = high_gain ? 0 : 1;
    position = 4.0 * (vin - buffer_low) / (buffer_high - buffer_low);
    deviation = 0.0;
    if (position >= 0.0 && position <= 4.0) begin
      segment = position >= 4.0 ? 3 : int'($floor(position));
      deviation = knots[g][segment] + (position - segment) * (knots[g][segment + 1] - knots[g][segment]);
    end
    return buffer_offset[g] + buffer_gain[g] * vin + deviation;
  endfunction

  int revision = 0;

  always @(legs, term, trim8, trim9, trim10, trim11, gain2, revision)
    vout = buffer(ladder(legs, term, trim8, trim9, trim10, trim11), gain2);

  // comparator: auto-zero level tracked while az is high, one noise draw per decision
  real held;
  real noise;

  initial dec = 1'b0;

  always @(az, vout) if (az) held = vout;

  always @(posedge strobe) begin
    noise = decision_noise * $dist_normal(seed, 0, 1000000) / 1.0e6;
    dec <= vout + noise > held + static_error;
  end

  // parameter file
  localparam int MAX_ENTRIES = 128;
  string entry_name [MAX_ENTRIES];
  real   entry_value [MAX_ENTRIES];
  int    entry_line [MAX_ENTRIES];
  bit    entry_used [MAX_ENTRIES];
  int    entries;
  string source;

  function automatic real take(input string name);
    for (int i = 0; i < entries; i++)
      if (entry_name[i] == name) begin
        entry_used[i] = 1'b1;
        return entry_value[i];
      end
    $fatal(1, "%s: parameter %s is missing", source, name);
    return 0.0;
  endfunction

  task automatic load(input string path);
    int    fd, fields, number;
    string line, name, rest;
    real   value;

    source = path;
    entries = 0;
    number = 0;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "%s: cannot open the parameter file", path);
    while ($fgets(line, fd)) begin
      number++;
      name = "";
      rest = "";
      value = 0.0;
      fields = $sscanf(line, "%s %f %s", name, value, rest);
      if (fields <= 0 || name == "") continue;
      if (name[0] == "#") continue;
      if (fields != 2) begin
        if (line.len() > 0 && line[line.len() - 1] == "\n") line = line.substr(0, line.len() - 2);
        $fatal(1, "%s:%0d: expected 'name value', got '%s'", path, number, line);
      end
      // NaN is the only value unequal to itself; a value past 1e300 stands for infinity
      if (value != value || value > 1.0e300 || value < -1.0e300)
        $fatal(1, "%s:%0d: %s is not a finite number", path, number, name);
      for (int i = 0; i < entries; i++)
        if (entry_name[i] == name) $fatal(1, "%s:%0d: %s is given twice", path, number, name);
      if (entries == MAX_ENTRIES) $fatal(1, "%s:%0d: more than %0d parameters", path, number, MAX_ENTRIES);
      entry_name[entries] = name;
      entry_value[entries] = value;
      entry_line[entries] = number;
      entry_used[entries] = 1'b0;
      entries++;
    end
    $fclose(fd);

    vref = take("vref_v");
    ladder_offset = take("ladder_offset_v");
    for (int k = 0; k < 12; k++) weight[k] = take($sformatf("ladder_weight_%0d", k));
    weight[12] = take("ladder_weight_t");
    zout = take("ladder_zout_ohm");
    for (int k = 8; k <= 10; k++) ratio[k] = take($sformatf("ladder_ratio_%0d", k));
    for (int node = 8; node <= 11; node++) begin
      trim_off[node] = take($sformatf("trim%0d_off_a", node));
      for (int c = 0; c < 5; c++) trim_cell[node][c] = take($sformatf("trim%0d_cell%0d_a", node, 1 << c));
      trim_cell[node][HALF] = take($sformatf("trim%0d_half_a", node));
    end
    buffer_low = take("buffer_in_low_v");
    buffer_high = take("buffer_in_high_v");
    if (!(buffer_high > buffer_low)) $fatal(1, "%s: buffer_in_high_v must lie above buffer_in_low_v", path);
    foreach (buffer_offset[g]) begin
      string prefix;
      prefix = g == 0 ? "buffer_g2" : "buffer_g1";
      buffer_offset[g] = take({prefix, "_offset_v"});
      buffer_gain[g] = take({prefix, "_gain"});
      knots[g][0] = 0.0;
      for (int i = 1; i <= 3; i++) knots[g][i] = take($sformatf("%s_dev%0d_v", prefix, i));
      knots[g][4] = 0.0;
    end
    static_error = take("comparator_static_v");
    decision_noise = take("comparator_noise_v");
    if (decision_noise < 0.0) $fatal(1, "%s: comparator_noise_v is negative", path);
    seed = int'(take("seed"));

    for (int i = 0; i < entries; i++)
      if (!entry_used[i]) $fatal(1, "%s:%0d: unknown parameter %s", path, entry_line[i], entry_name[i]);

    tabulate();
    revision++;
  endtask

endmodule
