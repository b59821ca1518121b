// ===========================================================================
// hilrow_bench_pkg.sv    Read check shared by the benches
// ===========================================================================
package hilrow_bench_pkg;

  // An X or Z bit counts as wrong.
  function automatic integer wrong_bits(input logic [15:0] value,
                                        input logic [15:0] expected);
    wrong_bits = 0;
    for (integer bit_index = 0; bit_index < 16; bit_index++)
      if (value[bit_index] !== expected[bit_index])
        wrong_bits++;
  endfunction

endpackage
