module logic_fatal;
  initial begin
    $display("PASS first");
    $fatal(1, "watchdog");
    $display("END logic_fatal checks 1 failed 0");
  end
endmodule
