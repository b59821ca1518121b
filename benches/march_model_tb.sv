// ===========================================================================
// march_model_tb.sv    March C- on the controller and core model
// ===========================================================================
`timescale 1ns/1ps

module march_model_tb;

  hilrow_model_harness #(.MARCH(1'b1)) harness ();

  initial begin
    wait (harness.done === 1'b1);
    #1;
    $display("run_edges = %0d", harness.host.driver.edges);
    $finish;
  end

endmodule
