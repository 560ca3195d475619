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
  real rail_ref, rail_gnd;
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

  // Ladder. With ideal rails its output is the sum of the weights of the legs at VREF, plus the trim
  // currents through their transimpedances. The current that the legs at VREF draw, span * G, drops
  // across both rails and lowers the span for every leg at once, which no sum of single-leg weights
  // can hold. G comes from the nominal ladder with units of zout.
  real zin [8:11];
  real trim_table [8:11][64];
  real low_table [64];
  real high_table [64];
  real admittance [13][13];
  real pair_low [64];
  real pair_high [64];
  real across [64][64];
  real term_low [64];
  real term_high [64];

  function automatic real conductance(input logic [11:0] code, input logic terminating);
    return pair_low[code[5:0]] + pair_high[code[11:6]] + across[code[5:0]][code[11:6]]
           + (terminating ? admittance[12][12] + term_low[code[5:0]] + term_high[code[11:6]] : 0.0);
  endfunction

  function automatic real ladder(input logic [11:0] code, input logic terminating,
                                 input logic [5:0] t8, t9, t10, t11);
    real share, drawn, span;
    share = low_table[code[5:0]] + high_table[code[11:6]] + (terminating ? weight[12] : 0.0);
    drawn = conductance(code, terminating);
    span = vref / (1.0 + (rail_ref + rail_gnd) * drawn);
    return ladder_offset + rail_gnd * drawn * span + share * span
           + zin[8] * trim_table[8][t8] + zin[9] * trim_table[9][t9]
           + zin[10] * trim_table[10][t10] + zin[11] * trim_table[11][t11];
  endfunction

  // Current out of each leg's source per volt on one leg's source, all others at zero, in the
  // nominal ladder: legs of 2 zout at nodes 0 to 11 (the terminating leg, index 12, at node 0),
  // zout between nodes. Each column is one tridiagonal solve.
  task automatic admittances();
    real leg, series, pivot;
    real diagonal [12];
    real upper [12];
    real rhs [12];
    real node [12];
    leg = 1.0 / (2.0 * zout);
    series = 1.0 / zout;
    for (int j = 0; j < 13; j++) begin
      for (int k = 0; k < 12; k++) begin
        diagonal[k] = leg * (k == 0 ? 2.0 : 1.0) + series * ((k > 0 ? 1.0 : 0.0) + (k < 11 ? 1.0 : 0.0));
        rhs[k] = (k == j || (k == 0 && j == 12)) ? leg : 0.0;
      end
      upper[0] = -series / diagonal[0];
      rhs[0] = rhs[0] / diagonal[0];
      for (int k = 1; k < 12; k++) begin
        pivot = diagonal[k] + series * upper[k - 1];
        upper[k] = -series / pivot;
        rhs[k] = (rhs[k] + series * rhs[k - 1]) / pivot;
      end
      node[11] = rhs[11];
      for (int k = 10; k >= 0; k--) node[k] = rhs[k] - upper[k] * node[k + 1];
      for (int i = 0; i < 13; i++) admittance[i][j] = leg * ((i == j ? 1.0 : 0.0) - node[i == 12 ? 0 : i]);
    end
  endtask

  // tables of the sums above, so that an input change costs a few lookups
  task automatic tabulate();
    real rows [6][64];
    zin[11] = zout;
    for (int k = 10; k >= 8; k--) zin[k] = zin[k + 1] * ratio[k];
    admittances();
    for (int pattern = 0; pattern < 64; pattern++) begin
      low_table[pattern] = 0.0;
      high_table[pattern] = 0.0;
      pair_low[pattern] = 0.0;
      pair_high[pattern] = 0.0;
      term_low[pattern] = 0.0;
      term_high[pattern] = 0.0;
      for (int i = 0; i < 6; i++) begin
        rows[i][pattern] = 0.0;
        for (int j = 0; j < 6; j++) if (pattern[j]) rows[i][pattern] += 2.0 * admittance[i][j + 6];
        if (pattern[i]) begin
          low_table[pattern] += weight[i];
          high_table[pattern] += weight[i + 6];
          term_low[pattern] += 2.0 * admittance[12][i];
          term_high[pattern] += 2.0 * admittance[12][i + 6];
          for (int j = 0; j < 6; j++)
            if (pattern[j]) begin
              pair_low[pattern] += admittance[i][j];
              pair_high[pattern] += admittance[i + 6][j + 6];
            end
        end
      end
      for (int node = 8; node <= 11; node++) begin
        trim_table[node][pattern] = trim_off[node];
        for (int c = 0; c < 6; c++) if (pattern[c]) trim_table[node][pattern] += trim_cell[node][c];
      end
    end
    for (int low = 0; low < 64; low++)
      for (int high = 0; high < 64; high++) begin
        across[low][high] = 0.0;
        for (int i = 0; i < 6; i++) if (low[i]) across[low][high] += rows[i][high];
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
    rail_ref = take("ladder_rail_ref_ohm");
    rail_gnd = take("ladder_rail_gnd_ohm");
    zout = take("ladder_zout_ohm");
    if (!(zout > 0.0)) $fatal(1, "%s: ladder_zout_ohm must be positive", path);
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
