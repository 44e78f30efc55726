// hv_demo: a 4-bit dual-rail domino adder with its evaluate controller and completion, for the routed block.
// Structural netlist of heavyoxide row cells; the flow places and routes it as written.
//
// EVAL rises when REQ and RDY are both high and falls when REQ falls (hvd_celem_a), so a
// receiver that drops RDY during evaluate does not cut it short. hv_buf_x4 drives it into the
// bits as it drives the EVAL line of a tile. The carry in is encoded
// onto a dual-rail pair by two hvd_pch, which hold it low in precharge. The carry ripples
// through four hvd_carry; each hvd_sum takes its bit's carry in pair. Each bit's hvd_cvalid
// raises its V once the bit's carry out is known, and hvd_and4_domino raises DONE when all four are.
// hvd_and8_nora raises DONE8 on the same condition, each V driving one input of each of its nibbles.
// BUSY is the static OR of the four V lines (two hv_nor2_x1 into hv_nand2_x1), VALL their static
// AND (hv_nand4_x1 and hv_inv_x1). Two hvs_addcell add the low two bits statically: SS and SCO
// follow the operands, and SVO is START (REQ) passed along the VO chain.
module hv_demo (REQ, RDY, A, A_N, B, B_N, CI, CI_N, S, C0O, C1O, DONE, DONE8, BUSY, VALL, SS, SCO, SVO);
  input REQ, RDY;
  input [3:0] A, A_N, B, B_N;
  input CI, CI_N;
  output [3:0] S;
  output C0O, C1O, DONE, DONE8, BUSY, VALL;
  output [1:0] SS;
  output SCO, SVO;

  wire set, eval, none01, none23, all_n, carry, valid;
  wire [4:0] c0, c1;
  wire [3:0] v;

  // CONTROLLER
  hvd_celem_a ctl (.A(REQ), .B(RDY), .Z(set));
  hv_buf_x4 drive (.A(set), .Y(eval));

  // CARRY IN
  hvd_pch cin0 (.A(CI_N), .EVAL(eval), .Y(c0[0]));
  hvd_pch cin1 (.A(CI), .EVAL(eval), .Y(c1[0]));

  // BITS
  hvd_carry carry0 (.A(A[0]), .A_N(A_N[0]), .B(B[0]), .B_N(B_N[0]), .C0I(c0[0]), .C1I(c1[0]),
                    .EVAL(eval), .C0O(c0[1]), .C1O(c1[1]));
  hvd_carry carry1 (.A(A[1]), .A_N(A_N[1]), .B(B[1]), .B_N(B_N[1]), .C0I(c0[1]), .C1I(c1[1]),
                    .EVAL(eval), .C0O(c0[2]), .C1O(c1[2]));
  hvd_carry carry2 (.A(A[2]), .A_N(A_N[2]), .B(B[2]), .B_N(B_N[2]), .C0I(c0[2]), .C1I(c1[2]),
                    .EVAL(eval), .C0O(c0[3]), .C1O(c1[3]));
  hvd_carry carry3 (.A(A[3]), .A_N(A_N[3]), .B(B[3]), .B_N(B_N[3]), .C0I(c0[3]), .C1I(c1[3]),
                    .EVAL(eval), .C0O(c0[4]), .C1O(c1[4]));
  hvd_sum sum0 (.A(A[0]), .A_N(A_N[0]), .B(B[0]), .B_N(B_N[0]), .C0I(c0[0]), .C1I(c1[0]),
                .EVAL(eval), .S(S[0]));
  hvd_sum sum1 (.A(A[1]), .A_N(A_N[1]), .B(B[1]), .B_N(B_N[1]), .C0I(c0[1]), .C1I(c1[1]),
                .EVAL(eval), .S(S[1]));
  hvd_sum sum2 (.A(A[2]), .A_N(A_N[2]), .B(B[2]), .B_N(B_N[2]), .C0I(c0[2]), .C1I(c1[2]),
                .EVAL(eval), .S(S[2]));
  hvd_sum sum3 (.A(A[3]), .A_N(A_N[3]), .B(B[3]), .B_N(B_N[3]), .C0I(c0[3]), .C1I(c1[3]),
                .EVAL(eval), .S(S[3]));

  // COMPLETION
  hvd_cvalid valid0 (.C0(c0[1]), .C1(c1[1]), .V(v[0]));
  hvd_cvalid valid1 (.C0(c0[2]), .C1(c1[2]), .V(v[1]));
  hvd_cvalid valid2 (.C0(c0[3]), .C1(c1[3]), .V(v[2]));
  hvd_cvalid valid3 (.C0(c0[4]), .C1(c1[4]), .V(v[3]));
  hvd_and4_domino done (.A(v[0]), .B(v[1]), .C(v[2]), .D(v[3]), .EVAL(eval), .Y(DONE));
  hvd_and8_nora done8 (.V0(v[0]), .V1(v[1]), .V2(v[2]), .V3(v[3]), .V4(v[0]), .V5(v[1]), .V6(v[2]), .V7(v[3]),
                       .EVAL(eval), .Y(DONE8));

  // STATIC COMPLETION
  hv_nor2_x1 busy01 (.A(v[0]), .B(v[1]), .Y(none01));
  hv_nor2_x1 busy23 (.A(v[2]), .B(v[3]), .Y(none23));
  hv_nand2_x1 busy (.A(none01), .B(none23), .Y(BUSY));
  hv_nand4_x1 all4 (.A(v[0]), .B(v[1]), .C(v[2]), .D(v[3]), .Y(all_n));
  hv_inv_x1 all (.A(all_n), .Y(VALL));

  // STATIC ADDER
  hvs_addcell static0 (.A(A[0]), .B(B[0]), .CI(CI), .START(REQ), .VI(REQ), .S(SS[0]), .CO(carry), .VO(valid));
  hvs_addcell static1 (.A(A[1]), .B(B[1]), .CI(carry), .START(REQ), .VI(valid), .S(SS[1]), .CO(SCO), .VO(SVO));

  // CARRY OUT
  assign C0O = c0[4];
  assign C1O = c1[4];
endmodule
