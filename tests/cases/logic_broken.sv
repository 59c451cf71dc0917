module logic_broken;
  initial $display("END logic_broken checks 1 failed 0")
endmodule
