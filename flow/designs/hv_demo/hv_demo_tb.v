// Bench of hv_demo: every operand pair and carry in through a four-phase cycle, zero delay.
// Compiled with the cells' Verilog models and either the written or the routed netlist.
`timescale 1ns / 1ps
module hv_demo_tb;
  reg REQ = 0, RDY = 0, CI = 0;
  reg [3:0] A = 0, B = 0;
  wire [3:0] S;
  wire C0O, C1O, DONE, DONE8, BUSY, VALL, SCO, SVO;
  wire [1:0] SS;
  wire [2:0] low = A[1:0] + B[1:0] + CI;
  integer a, b, c, cases = 0, errors = 0;
  reg [4:0] sum;

  hv_demo dut (.REQ(REQ), .RDY(RDY), .A(A), .A_N(~A), .B(B), .B_N(~B), .CI(CI), .CI_N(~CI),
               .S(S), .C0O(C0O), .C1O(C1O), .DONE(DONE), .DONE8(DONE8), .BUSY(BUSY), .VALL(VALL),
               .SS(SS), .SCO(SCO), .SVO(SVO));

  // DONE, DONE8, BUSY and VALL are high exactly when the carries are, in evaluate; the static
  // adder follows the operands and passes REQ to SVO whatever the phase
  task check(input [3:0] s, input c0, input c1, input [8*24-1:0] phase);
    begin
      cases = cases + 1;
      if (S !== s || C0O !== c0 || C1O !== c1 || DONE !== (c0 | c1) || DONE8 !== (c0 | c1) ||
          BUSY !== (c0 | c1) || VALL !== (c0 | c1) || {SCO, SS} !== low || SVO !== REQ) begin
        errors = errors + 1;
        if (errors <= 10)
          $display("hv_demo_tb: %0s A=%0d B=%0d CI=%0d: S=%b C0O=%b C1O=%b DONE=%b DONE8=%b BUSY=%b VALL=%b SS=%b SCO=%b SVO=%b, expected S=%b C0O=%b C1O=%b DONE=%b SCO,SS=%b",
                   phase, A, B, CI, S, C0O, C1O, DONE, DONE8, BUSY, VALL, SS, SCO, SVO, s, c0, c1, c0 | c1, low);
      end
    end
  endtask

  initial begin
    #10 check(0, 0, 0, "precharge");
    for (a = 0; a < 16; a = a + 1)
      for (b = 0; b < 16; b = b + 1)
        for (c = 0; c < 2; c = c + 1) begin
          // PRECHARGE: data set up, REQ low
          A = a; B = b; CI = c; RDY = 1;
          #10 check(0, 0, 0, "precharge");
          // EVALUATE
          sum = a + b + c;
          REQ = 1;
          #10 check(sum[3:0], !sum[4], sum[4], "evaluate");
          // RDY falling in evaluate cuts nothing short
          RDY = 0;
          #10 check(sum[3:0], !sum[4], sum[4], "hold");
          REQ = 0;
        end
    // RDY low keeps EVAL low, whatever REQ does
    #10 A = 4'b1111; B = 4'b0001; CI = 0; RDY = 0; REQ = 1;
    #10 check(0, 0, 0, "waiting for RDY");
    RDY = 1;
    #10 check(4'b0000, 1'b0, 1'b1, "RDY late");
    REQ = 0;
    #10 check(0, 0, 0, "precharge");
    $display("hv_demo_tb: %0d cases, %0d errors", cases, errors);
    $finish;
  end
endmodule
