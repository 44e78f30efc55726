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

  // SPECIFY, written by heavyoxide/verilog.py from lib/heavyoxide_tt.lib
  specify
    // no $hold of posedge A: negative over the whole table
    // no $hold of negedge A: negative over the whole table
    $setup(posedge A, posedge EVAL, 0.000);
    $setup(negedge A, posedge EVAL, 0.000);
    $nochange(posedge EVAL, posedge A, -0.004, -0.119);
    $nochange(posedge EVAL, negedge A, -0.016, -0.105);
    // no $hold of posedge A_N: negative over the whole table
    // no $hold of negedge A_N: negative over the whole table
    $setup(posedge A_N, posedge EVAL, 0.000);
    $setup(negedge A_N, posedge EVAL, 0.000);
    $nochange(posedge EVAL, posedge A_N, -0.016, -0.105);
    $nochange(posedge EVAL, negedge A_N, -0.004, -0.119);
    // no $hold of posedge B: negative over the whole table
    // no $hold of negedge B: negative over the whole table
    $setup(posedge B, posedge EVAL, 0.020);
    $setup(negedge B, posedge EVAL, 0.020);
    $nochange(posedge EVAL, posedge B, 0.020, -0.146);
    $nochange(posedge EVAL, negedge B, 0.020, -0.146);
    // no $hold of posedge B_N: negative over the whole table
    // no $hold of negedge B_N: negative over the whole table
    $setup(posedge B_N, posedge EVAL, 0.020);
    $setup(negedge B_N, posedge EVAL, 0.020);
    $nochange(posedge EVAL, posedge B_N, 0.020, -0.146);
    $nochange(posedge EVAL, negedge B_N, 0.020, -0.146);
    (C0I => S) = 0.283;
    (C1I => S) = 0.282;
    (EVAL => S) = (0.335, 0.440);
  endspecify
endmodule
