module shiftreg16 (clk,
    sin,
    q,
    VSS,
    VDD);
 input clk;
 input sin;
 output [15:0] q;
 inout VSS;
 inout VDD;

 wire clknet_0_clk;
 wire clk_b;
 wire \clk_leaf[0] ;
 wire \clk_leaf[1] ;
 wire \clk_leaf[2] ;
 wire \clk_leaf[3] ;
 wire tie_hi;
 wire tie_lo;
 wire \spare_y[0] ;
 wire \spare_y[1] ;

 ebhv_tap_1 TAP_TAPCELL_ROW_0_0 ();
 ebhv_tap_1 TAP_TAPCELL_ROW_0_1 ();
 ebhv_tap_1 TAP_TAPCELL_ROW_1_2 ();
 ebhv_tap_1 TAP_TAPCELL_ROW_1_3 ();
 ebhv_tap_1 TAP_TAPCELL_ROW_2_4 ();
 ebhv_tap_1 TAP_TAPCELL_ROW_2_5 ();
 ebhv_tap_1 TAP_TAPCELL_ROW_3_6 ();
 ebhv_tap_1 TAP_TAPCELL_ROW_3_7 ();
 ebhv_buf_2 clkbuf_0_clk (.A(clk),
    .X(clknet_0_clk));
 ebhv_inv_1 u_clk_root (.A(clknet_0_clk),
    .Y(clk_b));
 ebhv_inv_1 u_clk_leaf0 (.A(clk_b),
    .Y(\clk_leaf[0] ));
 ebhv_inv_1 u_clk_leaf1 (.A(clk_b),
    .Y(\clk_leaf[1] ));
 ebhv_inv_1 u_clk_leaf2 (.A(clk_b),
    .Y(\clk_leaf[2] ));
 ebhv_inv_1 u_clk_leaf3 (.A(clk_b),
    .Y(\clk_leaf[3] ));
 ebhv_detff_cfi_1 u_bit0 (.CLK(\clk_leaf[0] ),
    .D(sin),
    .Q(q[0]));
 ebhv_detff_cfi_1 u_bit1 (.CLK(\clk_leaf[0] ),
    .D(q[0]),
    .Q(q[1]));
 ebhv_detff_cfi_1 u_bit2 (.CLK(\clk_leaf[0] ),
    .D(q[1]),
    .Q(q[2]));
 ebhv_detff_cfi_1 u_bit3 (.CLK(\clk_leaf[0] ),
    .D(q[2]),
    .Q(q[3]));
 ebhv_detff_cfi_1 u_bit4 (.CLK(\clk_leaf[1] ),
    .D(q[3]),
    .Q(q[4]));
 ebhv_detff_cfi_1 u_bit5 (.CLK(\clk_leaf[1] ),
    .D(q[4]),
    .Q(q[5]));
 ebhv_detff_cfi_1 u_bit6 (.CLK(\clk_leaf[1] ),
    .D(q[5]),
    .Q(q[6]));
 ebhv_detff_cfi_1 u_bit7 (.CLK(\clk_leaf[1] ),
    .D(q[6]),
    .Q(q[7]));
 ebhv_detff_cfi_1 u_bit8 (.CLK(\clk_leaf[2] ),
    .D(q[7]),
    .Q(q[8]));
 ebhv_detff_cfi_1 u_bit9 (.CLK(\clk_leaf[2] ),
    .D(q[8]),
    .Q(q[9]));
 ebhv_detff_cfi_1 u_bit10 (.CLK(\clk_leaf[2] ),
    .D(q[9]),
    .Q(q[10]));
 ebhv_detff_cfi_1 u_bit11 (.CLK(\clk_leaf[2] ),
    .D(q[10]),
    .Q(q[11]));
 ebhv_detff_cfi_1 u_bit12 (.CLK(\clk_leaf[3] ),
    .D(q[11]),
    .Q(q[12]));
 ebhv_detff_cfi_1 u_bit13 (.CLK(\clk_leaf[3] ),
    .D(q[12]),
    .Q(q[13]));
 ebhv_detff_cfi_1 u_bit14 (.CLK(\clk_leaf[3] ),
    .D(q[13]),
    .Q(q[14]));
 ebhv_detff_cfi_1 u_bit15 (.CLK(\clk_leaf[3] ),
    .D(q[14]),
    .Q(q[15]));
 ebhv_tie_1 u_tie (.HI(tie_hi),
    .LO(tie_lo));
 ebhv_inv_1 u_spare_inv0 (.A(tie_lo),
    .Y(\spare_y[0] ));
 ebhv_inv_1 u_spare_inv1 (.A(tie_hi),
    .Y(\spare_y[1] ));
 ebhv_fill_4 FILLER_0_12 ();
 ebhv_fill_1 FILLER_0_16 ();
 ebhv_fill_4 FILLER_1_0 ();
 ebhv_fill_4 FILLER_2_20 ();
 ebhv_fill_1 FILLER_2_24 ();
 ebhv_fill_1 FILLER_3_8 ();
endmodule
