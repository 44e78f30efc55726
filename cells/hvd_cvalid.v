// Carry valid: V rises once either carry rail has risen, and falls when both are low again.
module hvd_cvalid (C0, C1, V);
  input C0;
  input C1;
  output V;

  assign V = C0 | C1;

  // SPECIFY, written by heavyoxide/verilog.py from lib/heavyoxide_tt.lib
  specify
    (C0 => V) = (0.253, 0.312);
    (C1 => V) = (0.234, 0.327);
  endspecify
endmodule
