// Footed domino buffer with half keeper: Y follows A while EVAL is high and is low in precharge.
module hvd_pch (A, EVAL, Y);
  input A;
  input EVAL;
  output Y;

  assign Y = EVAL & A;
endmodule
