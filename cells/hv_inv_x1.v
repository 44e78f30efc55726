// Inverter.
module hv_inv_x1 (A, Y);
  input A;
  output Y;

  assign Y = ~A;

  // SPECIFY, written by heavyoxide/verilog.py from lib/heavyoxide_tt.lib
  specify
    (A => Y) = (0.207, 0.158);
  endspecify
endmodule
