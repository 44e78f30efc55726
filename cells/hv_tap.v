// Well and substrate tie; no logic.
module hv_tap ();
endmodule
