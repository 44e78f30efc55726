// Dual-rail domino carry: passes the carry in when A and B differ, else A, while EVAL is high.
module hvd_carry (A, A_N, B, B_N, C0I, C1I, EVAL, C0O, C1O);
  input A;
  input A_N;
  input B;
  input B_N;
  input C0I;
  input C1I;
  input EVAL;
  output C0O;
  output C1O;

  assign C1O = EVAL & (A & B | (A ^ B) & C1I);
  assign C0O = EVAL & (A_N & B_N | (A ^ B) & C0I);
endmodule
