// Asymmetric C-element: Z rises when A and B are both high, falls when A is low and holds otherwise.
primitive hvd_celem_a_state (Z, A, B);
  output Z;
  input A;
  input B;
  reg Z;

  table
  // A B : Z : Z+
     0 ? : ? : 0 ;
     1 1 : ? : 1 ;
     1 0 : ? : - ;
     1 x : 1 : 1 ;
     x 0 : 0 : 0 ;
  endtable
endprimitive

module hvd_celem_a (A, B, Z);
  input A;
  input B;
  output Z;

  hvd_celem_a_state state (Z, A, B);

  // SPECIFY, written by heavyoxide/verilog.py from lib/heavyoxide_tt.lib
  specify
    (A => Z) = (0.247, 0.271);
    (B => Z) = 0.234;
  endspecify
endmodule
