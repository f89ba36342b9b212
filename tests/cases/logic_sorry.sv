module logic_sorry;
  logic [3:0] a = 4'd0;
  logic b;

  // icarus compiles this with a sorry line and exits 0
  always_comb b = a[1];

  initial begin
    #1 $display("failures = 0");
    $finish;
  end
endmodule
