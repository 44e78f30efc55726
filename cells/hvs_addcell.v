// Static adder cell: sum and carry of A, B and CI, and VO is START where A equals B, else VI.
module hvs_addcell (A, B, CI, START, VI, S, CO, VO);
  input A;
  input B;
  input CI;
  input START;
  input VI;
  output S;
  output CO;
  output VO;

  assign S = A ^ B ^ CI;
  assign CO = A & B | (A ^ B) & CI;
  assign VO = (A ^ B) ? VI : START;

  // SPECIFY, written by heavyoxide/verilog.py from lib/heavyoxide_tt.lib
  specify
    (A => CO) = (0.640, 0.672);
    (B => CO) = (0.626, 0.701);
    (CI => CO) = (0.343, 0.363);
    (A => S) = (0.861, 0.836);
    (B => S) = (0.860, 0.823);
    (CI => S) = (0.453, 0.355);
    (A => VO) = (0.705, 0.728);
    (B => VO) = (0.692, 0.727);
    (START => VO) = (0.220, 0.319);
    (VI => VO) = (0.270, 0.317);
  endspecify
endmodule
