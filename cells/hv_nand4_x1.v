// Four-input NAND.
module hv_nand4_x1 (A, B, C, D, Y);
  input A;
  input B;
  input C;
  input D;
  output Y;

  assign Y = ~(A & B & C & D);

  // SPECIFY, written by heavyoxide/verilog.py from lib/heavyoxide_tt.lib
  specify
    (A => Y) = (0.255, 0.233);
    (B => Y) = (0.245, 0.237);
    (C => Y) = (0.233, 0.241);
    (D => Y) = (0.220, 0.238);
  endspecify
endmodule
