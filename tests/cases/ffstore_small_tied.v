// a netlist with a constant on a cell pin in place of a tie cell
module ffstore (CLK, CE, Y);
 input CLK;
 input CE;
 output Y;

 sg13g2_nand4_1 _10_ (.A(CLK), .B(CE), .C(1'b1), .D(1'b1), .Y(Y));
endmodule
