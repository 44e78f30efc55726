// Domino sum: XOR of A and B raised by carry 0, XNOR raised by carry 1, while EVAL is high.
module hvd_sum (A, A_N, B, B_N, C0I, C1I, EVAL, S);
  input A;
  input A_N;
  input B;
  input B_N;
  input C0I;
  input C1I;
  input EVAL;
  output S;

  assign S = EVAL & ((A ^ B) & C0I | ~(A ^ B) & C1I);
endmodule
