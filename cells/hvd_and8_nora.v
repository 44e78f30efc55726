// NORA AND8 completion gate: Y = EVAL & V0 & ... & V7, low in precharge.
module hvd_and8_nora (V0, V1, V2, V3, V4, V5, V6, V7, EVAL, Y);
  input V0;
  input V1;
  input V2;
  input V3;
  input V4;
  input V5;
  input V6;
  input V7;
  input EVAL;
  output Y;

  assign Y = EVAL & V0 & V1 & V2 & V3 & V4 & V5 & V6 & V7;

  // SPECIFY, written by heavyoxide/verilog.py from lib/heavyoxide_tt.lib
  specify
    (EVAL => Y) = (0.563, 0.269);
    (V0 => Y) = 0.483;
    (V1 => Y) = 0.496;
    (V2 => Y) = 0.506;
    (V3 => Y) = 0.512;
    (V4 => Y) = 0.458;
    (V5 => Y) = 0.473;
    (V6 => Y) = 0.483;
    (V7 => Y) = 0.489;
  endspecify
endmodule
