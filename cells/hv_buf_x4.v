// Buffer of four times the inverter's drive, for the EVAL line of a tile.
module hv_buf_x4 (A, Y);
  input A;
  output Y;

  assign Y = A;

  // SPECIFY, written by heavyoxide/verilog.py from lib/heavyoxide_tt.lib
  specify
    (A => Y) = (0.215, 0.252);
  endspecify
endmodule
