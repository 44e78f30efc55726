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

  // SPECIFY, written by heavyoxide/verilog.py from lib/heavyoxide_tt.lib
  specify
    $hold(negedge EVAL, posedge A, 0.000);
    $hold(negedge EVAL, negedge A, 0.000);
    $setup(posedge A, posedge EVAL, 0.031);
    $setup(negedge A, posedge EVAL, 0.031);
    $nochange(posedge EVAL, posedge A, 0.031, -0.023);
    $nochange(posedge EVAL, negedge A, 0.031, -0.023);
    $hold(negedge EVAL, posedge A_N, 0.000);
    $hold(negedge EVAL, negedge A_N, 0.000);
    $setup(posedge A_N, posedge EVAL, 0.031);
    $setup(negedge A_N, posedge EVAL, 0.031);
    $nochange(posedge EVAL, posedge A_N, 0.031, -0.023);
    $nochange(posedge EVAL, negedge A_N, 0.031, -0.023);
    $hold(negedge EVAL, posedge B, 0.000);
    $hold(negedge EVAL, negedge B, 0.000);
    $setup(posedge B, posedge EVAL, 0.031);
    $setup(negedge B, posedge EVAL, 0.031);
    $nochange(posedge EVAL, posedge B, 0.031, -0.092);
    $nochange(posedge EVAL, negedge B, 0.031, -0.092);
    $hold(negedge EVAL, posedge B_N, 0.000);
    $hold(negedge EVAL, negedge B_N, 0.000);
    $setup(posedge B_N, posedge EVAL, 0.031);
    $setup(negedge B_N, posedge EVAL, 0.031);
    $nochange(posedge EVAL, posedge B_N, 0.031, -0.092);
    $nochange(posedge EVAL, negedge B_N, 0.031, -0.092);
    (C0I => C0O) = 0.299;
    (EVAL => C0O) = (0.339, 0.570);
    (C1I => C1O) = 0.299;
    (EVAL => C1O) = (0.338, 0.569);
  endspecify
endmodule
