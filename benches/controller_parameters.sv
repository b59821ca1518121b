// ===========================================================================
// controller_parameters.sv    Core model timing for a chosen first code
// ===========================================================================
`timescale 1ns/1ps

module controller_parameters;

  // --------------------------------------------------------------------------
  // Block timing, ns
  // --------------------------------------------------------------------------
  // Every value is a multiple of 1/8 ns, which is exact in binary, so the
  // first passing code captures exactly when SENSE is ready and the code
  // below it exactly one step early.

  localparam real WORDLINE      = 0.750;
  localparam real SENSE_NOMINAL = 2.250;
  localparam real SENSE_SLOW    = 2.625;
  localparam real REPLICA       = 0.500;
  localparam real READ_END      = 0.250;
  localparam real CAPTURE_DOUT  = 0.125;
  localparam real STEP          = 0.125;

  real delay [0:15];

  // first code whose capture = replica + delay[code] is at or after ready
  function automatic integer first_code(input real ready);
    for (integer code = 0; code < 16; code++)
      if (REPLICA + delay[code] >= ready)
        return code;
    return 16;
  endfunction

  // --------------------------------------------------------------------------
  // Parameter file
  // --------------------------------------------------------------------------
  // +first_pass=16 means that no code passes. With +slow_word=N the slow
  // word sets the first passing code, and the other words pass three codes
  // earlier.

  initial begin
    string  path;
    integer first_pass, slow_word, file;
    real    ready, ready_nominal;

    slow_word = -1;
    if (!$value$plusargs("model_parameters=%s", path))
      $fatal(1, "controller_parameters: +model_parameters=FILE is not given");
    if (!$value$plusargs("first_pass=%d", first_pass) || first_pass < 0 || first_pass > 16)
      $fatal(1, "controller_parameters: +first_pass=0..16 is not given");
    void'($value$plusargs("slow_word=%d", slow_word));

    ready_nominal = WORDLINE + SENSE_NOMINAL;
    ready         = (slow_word >= 0) ? WORDLINE + SENSE_SLOW : ready_nominal;
    for (integer code = 0; code < 16; code++)
      delay[code] = ready - REPLICA + (code - first_pass) * STEP;

    // same comparison as the model's
    if (first_code(ready) != first_pass || delay[0] <= 0.0)
      $fatal(1, "controller_parameters: delays give first code %0d, not %0d",
             first_code(ready), first_pass);

    file = $fopen(path, "w");
    if (file == 0)
      $fatal(1, "controller_parameters: can't write %s", path);
    $fdisplay(file, "wordline_ns %.3f",      WORDLINE);
    $fdisplay(file, "sense_nominal_ns %.3f", SENSE_NOMINAL);
    $fdisplay(file, "sense_slow_ns %.3f",    SENSE_SLOW);
    $fdisplay(file, "replica_ns %.3f",       REPLICA);
    $fdisplay(file, "read_end_ns %.3f",      READ_END);
    $fdisplay(file, "capture_dout_ns %.3f",  CAPTURE_DOUT);
    for (integer code = 0; code < 16; code++)
      $fdisplay(file, "delay_code%0d_ns %.3f", code, delay[code]);
    $fclose(file);

    $display("first passing code %0d, slow word %0d, nominal words from code %0d",
             first_pass, slow_word, first_code(ready_nominal));
    $finish;
  end

endmodule
