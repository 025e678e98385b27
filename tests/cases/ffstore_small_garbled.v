// a netlist with a statement that is not a cell instance
module ffstore (D, Q);
 input [1:0] D;
 output [1:0] Q;

 sg13g2_buf_1 _20_ (.A(D[0]), .X(Q[0]));
 assign Q[1] = D[1];
endmodule
