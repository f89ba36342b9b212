module logic_known_reset;
  initial begin
    $display("unknown at 100.000 ns: direction");
    $display("failures = 5");
    $display("unknown_outputs = 1");
    $finish;
  end
endmodule
