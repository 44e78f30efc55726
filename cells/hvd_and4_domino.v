// Footed domino AND4 with half keeper: Y = EVAL & A & B & C & D, low in precharge.
module hvd_and4_domino (A, B, C, D, EVAL, Y);
  input A;
  input B;
  input C;
  input D;
  input EVAL;
  output Y;

  assign Y = EVAL & A & B & C & D;

  // SPECIFY, written by heavyoxide/verilog.py from lib/heavyoxide_tt.lib
  specify
    (A => Y) = 0.308;
    (B => Y) = 0.324;
    (C => Y) = 0.333;
    (D => Y) = 0.338;
    (EVAL => Y) = (0.344, 0.402);
  endspecify
endmodule
