module logic_known;
  initial begin
    $display("failure at 1.000 ns: planted");
    $display("failures = 2");
    $finish;
  end
endmodule
