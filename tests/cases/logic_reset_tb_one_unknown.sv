module farna_reset_tb;
  initial begin
    $display("FAIL 0.500 ns: 1 unknown outputs with reset asserted");
    $display("reset_unknowns = 1");
    $finish;
  end
endmodule
