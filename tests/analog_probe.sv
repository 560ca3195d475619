`timescale 1ns / 1ps

// farspan_analog alone, driven line by line from a stimulus file:
//   set LEGS TERM TRIM8 TRIM9 TRIM10 TRIM11 GAIN2   prints "vout = V"
//   az 0|1
//   strobe                                          prints "dec = D"
module analog_probe;

  logic [11:0] legs = '0;
  logic        term = 1'b0;
  logic [5:0]  trim8 = '0, trim9 = '0, trim10 = '0, trim11 = '0;
  logic        gain2 = 1'b0, az = 1'b0, strobe = 1'b0, dec;
  real         vout;

  farspan_analog analog (
      .legs, .term, .trim8, .trim9, .trim10, .trim11, .gain2, .az, .strobe, .dec, .vout
  );

  string params, stimulus, line, word;
  int    fd, fields, number;
  int    values [7];

  initial begin
    if (!$value$plusargs("params=%s", params)) $fatal(1, "+params=FILE is required");
    if (!$value$plusargs("stimulus=%s", stimulus)) $fatal(1, "+stimulus=FILE is required");
    analog.load(params);
    fd = $fopen(stimulus, "r");
    if (fd == 0) $fatal(1, "cannot open %s", stimulus);
    number = 0;
    while ($fgets(line, fd)) begin
      number++;
      word = "";
      if ($sscanf(line, "%s", word) != 1) continue;
      if (word == "set") begin
        fields = $sscanf(line, "set %d %d %d %d %d %d %d", values[0], values[1], values[2], values[3],
                         values[4], values[5], values[6]);
        if (fields != 7) $fatal(1, "%s:%0d: set needs seven numbers", stimulus, number);
        {legs, term} = {12'(values[0]), 1'(values[1])};
        {trim8, trim9, trim10, trim11} = {6'(values[2]), 6'(values[3]), 6'(values[4]), 6'(values[5])};
        gain2 = 1'(values[6]);
        #1 $display("vout = %.15e", vout);
      end else if (word == "az") begin
        if ($sscanf(line, "az %d", values[0]) != 1) $fatal(1, "%s:%0d: az needs 0 or 1", stimulus, number);
        az = 1'(values[0]);
        #1;
      end else if (word == "strobe") begin
        strobe = 1'b1;
        #1 strobe = 1'b0;
        #1 $display("dec = %0d", dec);
      end else begin
        $fatal(1, "%s:%0d: unknown command %s", stimulus, number, word);
      end
    end
    $fclose(fd);
    $finish;
  end

endmodule
