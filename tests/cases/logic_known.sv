module logic_known;
  initial begin
    $display("PASS first");
    $display("FAIL second: code_out 3, expected 2");
    $display("PASS third");
    $display("END logic_known checks 3 failed 1");
    $finish;
  end
endmodule
