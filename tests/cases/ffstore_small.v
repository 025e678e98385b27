// small gate-level netlist in the flow's form, for the flip-flop store's reader
module ffstore (CLK, CE, WE, A, D, Q);
 input CLK;
 input CE;
 input WE;
 input [3:0] A;
 input [15:0] D;
 output [15:0] Q;
 wire _0_;
 wire \ctl.hold ;

 sg13g2_nand4_1 _10_ (.A(CLK), .B(CE), .C(WE), .D(A[0]), .Y(_0_));
 sg13g2_nand4_1 _11_ (.A(A[1]), .B(A[2]), .C(A[3]), .D(_0_), .Y(\ctl.hold ));
 sg13g2_buf_1 _20_ (.A(D[0]), .X(Q[0]));
 sg13g2_buf_1 _21_ (.A(D[1]), .X(Q[1]));
 sg13g2_buf_1 _22_ (.A(D[2]), .X(Q[2]));
 sg13g2_buf_1 _23_ (.A(D[3]), .X(Q[3]));
 sg13g2_buf_1 _24_ (.A(D[4]), .X(Q[4]));
 sg13g2_buf_1 _25_ (.A(D[5]), .X(Q[5]));
 sg13g2_buf_1 _26_ (.A(D[6]), .X(Q[6]));
 sg13g2_buf_1 _27_ (.A(D[7]), .X(Q[7]));
 sg13g2_buf_1 _28_ (.A(D[8]), .X(Q[8]));
 sg13g2_buf_1 _29_ (.A(D[9]), .X(Q[9]));
 sg13g2_buf_1 _30_ (.A(D[10]), .X(Q[10]));
 sg13g2_buf_1 _31_ (.A(D[11]), .X(Q[11]));
 sg13g2_buf_1 _32_ (.A(D[12]), .X(Q[12]));
 sg13g2_buf_1 _33_ (.A(D[13]), .X(Q[13]));
 sg13g2_buf_1 _34_ (.A(D[14]), .X(Q[14]));
 sg13g2_buf_1 _35_ (.A(D[15]), .X(Q[15]));
 sg13g2_fill_1 FILLER_0 ();
endmodule
