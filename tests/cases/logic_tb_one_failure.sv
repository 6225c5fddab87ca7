module farna_tb;
  initial begin
    $display("FAIL 10.000 ns: register outputs changed to 0c040 while sen is high");
    $display("failures = 1");
    $finish;
  end
endmodule
