// ----------------------------------------------------------------------
// ring_model.sv  Behavioural ring with one period per bank code
// ----------------------------------------------------------------------

`timescale 1ns / 1fs

module ring_model (
  input  logic [5:0] code,
  output logic       clock
);

  real    period_ps [0:63];
  integer entries;

  // ----------------------------------------------------------------------
  // Period table
  // ----------------------------------------------------------------------

  // One line per code in order, "code period_ps", with # comment lines.
  task automatic load_table(input string path);
    integer file;
    integer fields;
    integer index;
    integer line_number;
    real    value;
    string  line;
    string  word;
    string  extra;

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "ring table %s cannot be opened", path);

    entries     = 0;
    line_number = 0;
    while ($fgets(line, file)) begin
      line_number++;
      word   = "";
      fields = $sscanf(line, "%s", word);
      if (fields < 1 || word.len() == 0 || word.substr(0, 0) == "#") continue;

      fields = $sscanf(line, "%d %f %s", index, value, extra);
      if (fields != 2 || $isunknown(index))
        $fatal(1, "ring table %s line %0d: expected 'code period_ps'", path, line_number);
      if (index != entries)
        $fatal(1, "ring table %s line %0d: code %0d out of order", path, line_number, index);
      if (entries > 63)
        $fatal(1, "ring table %s: more than 64 codes", path);
      if (!(value > 0.0))
        $fatal(1, "ring table %s line %0d: period must be positive", path, line_number);
      period_ps[entries] = value;
      entries++;
    end
    $fclose(file);

    if (entries != 64)
      $fatal(1, "ring table %s holds %0d codes, 64 are needed", path, entries);
  endtask

  // ----------------------------------------------------------------------
  // Oscillation
  // ----------------------------------------------------------------------

  // A new code takes effect at the next half period. An unknown code holds
  // the code 0 period to avoid a zero delay loop before reset.
  initial begin : oscillate
    string path;
    real   start_ps;

    if (!$value$plusargs("ring_table=%s", path))
      $fatal(1, "+ring_table=PATH is required");
    load_table(path);

    if (!$value$plusargs("ring_start_ps=%f", start_ps)) start_ps = 0.0;

    clock = 1'b0;
    #(start_ps / 1000.0);
    forever begin
      if ($isunknown(code)) #(period_ps[0] / 2000.0);
      else                  #(period_ps[code] / 2000.0);
      clock = ~clock;
    end
  end

endmodule
