module broken;
  initial $display("no semicolon")
endmodule
