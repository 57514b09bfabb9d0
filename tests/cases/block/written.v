// 16-bit double-edge shift register of ebhv cells: sin enters q[0] and moves one bit on every CLK edge.
module shiftreg16 (clk, sin, q);
  input clk;
  input sin;
  output [15:0] q;

  wire clk_b;
  wire [3:0] clk_leaf;
  wire tie_hi, tie_lo;
  wire [1:0] spare_y;

  // CLOCK TREE
  ebhv_inv_1 u_clk_root (.A(clk), .Y(clk_b));
  ebhv_inv_1 u_clk_leaf0 (.A(clk_b), .Y(clk_leaf[0]));
  ebhv_inv_1 u_clk_leaf1 (.A(clk_b), .Y(clk_leaf[1]));
  ebhv_inv_1 u_clk_leaf2 (.A(clk_b), .Y(clk_leaf[2]));
  ebhv_inv_1 u_clk_leaf3 (.A(clk_b), .Y(clk_leaf[3]));

  // SHIFT CHAIN
  ebhv_detff_cfi_1 u_bit0 (.CLK(clk_leaf[0]), .D(sin), .Q(q[0]));
  ebhv_detff_cfi_1 u_bit1 (.CLK(clk_leaf[0]), .D(q[0]), .Q(q[1]));
  ebhv_detff_cfi_1 u_bit2 (.CLK(clk_leaf[0]), .D(q[1]), .Q(q[2]));
  ebhv_detff_cfi_1 u_bit3 (.CLK(clk_leaf[0]), .D(q[2]), .Q(q[3]));
  ebhv_detff_cfi_1 u_bit4 (.CLK(clk_leaf[1]), .D(q[3]), .Q(q[4]));
  ebhv_detff_cfi_1 u_bit5 (.CLK(clk_leaf[1]), .D(q[4]), .Q(q[5]));
  ebhv_detff_cfi_1 u_bit6 (.CLK(clk_leaf[1]), .D(q[5]), .Q(q[6]));
  ebhv_detff_cfi_1 u_bit7 (.CLK(clk_leaf[1]), .D(q[6]), .Q(q[7]));
  ebhv_detff_cfi_1 u_bit8 (.CLK(clk_leaf[2]), .D(q[7]), .Q(q[8]));
  ebhv_detff_cfi_1 u_bit9 (.CLK(clk_leaf[2]), .D(q[8]), .Q(q[9]));
  ebhv_detff_cfi_1 u_bit10 (.CLK(clk_leaf[2]), .D(q[9]), .Q(q[10]));
  ebhv_detff_cfi_1 u_bit11 (.CLK(clk_leaf[2]), .D(q[10]), .Q(q[11]));
  ebhv_detff_cfi_1 u_bit12 (.CLK(clk_leaf[3]), .D(q[11]), .Q(q[12]));
  ebhv_detff_cfi_1 u_bit13 (.CLK(clk_leaf[3]), .D(q[12]), .Q(q[13]));
  ebhv_detff_cfi_1 u_bit14 (.CLK(clk_leaf[3]), .D(q[13]), .Q(q[14]));
  ebhv_detff_cfi_1 u_bit15 (.CLK(clk_leaf[3]), .D(q[14]), .Q(q[15]));

  // SPARE CELLS, INPUTS TIED OFF
  ebhv_tie_1 u_tie (.HI(tie_hi), .LO(tie_lo));
  ebhv_inv_1 u_spare_inv0 (.A(tie_lo), .Y(spare_y[0]));
  ebhv_inv_1 u_spare_inv1 (.A(tie_hi), .Y(spare_y[1]));
endmodule
