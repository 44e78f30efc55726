// Two-input NAND.
module hv_nand2_x1 (A, B, Y);
  input A;
  input B;
  output Y;

  assign Y = ~(A & B);

  // SPECIFY, written by heavyoxide/verilog.py from lib/heavyoxide_tt.lib
  specify
    (A => Y) = (0.227, 0.148);
    (B => Y) = (0.213, 0.164);
  endspecify
endmodule
