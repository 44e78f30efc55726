// Two-input NOR.
module hv_nor2_x1 (A, B, Y);
  input A;
  input B;
  output Y;

  assign Y = ~(A | B);

  // SPECIFY, written by heavyoxide/verilog.py from lib/heavyoxide_tt.lib
  specify
    (A => Y) = (0.263, 0.177);
    (B => Y) = (0.276, 0.163);
  endspecify
endmodule
