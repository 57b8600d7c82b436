// Wordline 5 is qualified by clk itself, not by a delayed clock.
module rf (clk, next, data, x, y);
  input clk;
  input [15:0] next;
  input [15:0] data;
  output x;
  output y;
  wire clkn, reset_n, wck, clkd, clkg;
  wire [15:0] select;
  wire [15:0] wordline;
  wire [15:0] in;
  wire [3:0] tree;

  // registered one-hot select
  sg13g2_inv_1 u_clkn (.A(clk), .Y(clkn));
  sg13g2_tiehi u_tie (.L_HI(reset_n));
  sg13g2_dfrbpq_1 u_select0 (.CLK(clkn), .D(next[0]), .RESET_B(reset_n), .Q(select[0]));
  sg13g2_dfrbpq_1 u_select1 (.CLK(clkn), .D(next[1]), .RESET_B(reset_n), .Q(select[1]));
  sg13g2_dfrbpq_1 u_select2 (.CLK(clkn), .D(next[2]), .RESET_B(reset_n), .Q(select[2]));
  sg13g2_dfrbpq_1 u_select3 (.CLK(clkn), .D(next[3]), .RESET_B(reset_n), .Q(select[3]));
  sg13g2_dfrbpq_1 u_select4 (.CLK(clkn), .D(next[4]), .RESET_B(reset_n), .Q(select[4]));
  sg13g2_dfrbpq_1 u_select5 (.CLK(clkn), .D(next[5]), .RESET_B(reset_n), .Q(select[5]));
  sg13g2_dfrbpq_1 u_select6 (.CLK(clkn), .D(next[6]), .RESET_B(reset_n), .Q(select[6]));
  sg13g2_dfrbpq_1 u_select7 (.CLK(clkn), .D(next[7]), .RESET_B(reset_n), .Q(select[7]));
  sg13g2_dfrbpq_1 u_select8 (.CLK(clkn), .D(next[8]), .RESET_B(reset_n), .Q(select[8]));
  sg13g2_dfrbpq_1 u_select9 (.CLK(clkn), .D(next[9]), .RESET_B(reset_n), .Q(select[9]));
  sg13g2_dfrbpq_1 u_select10 (.CLK(clkn), .D(next[10]), .RESET_B(reset_n), .Q(select[10]));
  sg13g2_dfrbpq_1 u_select11 (.CLK(clkn), .D(next[11]), .RESET_B(reset_n), .Q(select[11]));
  sg13g2_dfrbpq_1 u_select12 (.CLK(clkn), .D(next[12]), .RESET_B(reset_n), .Q(select[12]));
  sg13g2_dfrbpq_1 u_select13 (.CLK(clkn), .D(next[13]), .RESET_B(reset_n), .Q(select[13]));
  sg13g2_dfrbpq_1 u_select14 (.CLK(clkn), .D(next[14]), .RESET_B(reset_n), .Q(select[14]));
  sg13g2_dfrbpq_1 u_select15 (.CLK(clkn), .D(next[15]), .RESET_B(reset_n), .Q(select[15]));

  // clock shaping
  sg13g2_buf_1 u_wck (.A(clk), .X(wck));
  sg13g2_dlygate4sd3_1 u_clkd (.A(clk), .X(clkd));
  sg13g2_or2_2 u_clkg (.A(clk), .B(clkd), .X(clkg));

  // wordlines and gate inputs
  sg13g2_and2_1 u_wl0 (.A(select[0]), .B(wck), .X(wordline[0]));
  sg13g2_and2_1 u_wl1 (.A(select[1]), .B(wck), .X(wordline[1]));
  sg13g2_and2_1 u_wl2 (.A(select[2]), .B(wck), .X(wordline[2]));
  sg13g2_and2_1 u_wl3 (.A(select[3]), .B(wck), .X(wordline[3]));
  sg13g2_and2_1 u_wl4 (.A(select[4]), .B(wck), .X(wordline[4]));
  sg13g2_and2_1 u_wl5 (.A(select[5]), .B(clk), .X(wordline[5]));
  sg13g2_and2_1 u_wl6 (.A(select[6]), .B(wck), .X(wordline[6]));
  sg13g2_and2_1 u_wl7 (.A(select[7]), .B(wck), .X(wordline[7]));
  sg13g2_and2_1 u_wl8 (.A(select[8]), .B(wck), .X(wordline[8]));
  sg13g2_and2_1 u_wl9 (.A(select[9]), .B(wck), .X(wordline[9]));
  sg13g2_and2_1 u_wl10 (.A(select[10]), .B(wck), .X(wordline[10]));
  sg13g2_and2_1 u_wl11 (.A(select[11]), .B(wck), .X(wordline[11]));
  sg13g2_and2_1 u_wl12 (.A(select[12]), .B(wck), .X(wordline[12]));
  sg13g2_and2_1 u_wl13 (.A(select[13]), .B(wck), .X(wordline[13]));
  sg13g2_and2_1 u_wl14 (.A(select[14]), .B(wck), .X(wordline[14]));
  sg13g2_and2_1 u_wl15 (.A(select[15]), .B(wck), .X(wordline[15]));
  sg13g2_and2_1 u_in0 (.A(wordline[0]), .B(data[0]), .X(in[0]));
  sg13g2_and2_1 u_in1 (.A(wordline[1]), .B(data[1]), .X(in[1]));
  sg13g2_and2_1 u_in2 (.A(wordline[2]), .B(data[2]), .X(in[2]));
  sg13g2_and2_1 u_in3 (.A(wordline[3]), .B(data[3]), .X(in[3]));
  sg13g2_and2_1 u_in4 (.A(wordline[4]), .B(data[4]), .X(in[4]));
  sg13g2_and2_1 u_in5 (.A(wordline[5]), .B(data[5]), .X(in[5]));
  sg13g2_and2_1 u_in6 (.A(wordline[6]), .B(data[6]), .X(in[6]));
  sg13g2_and2_1 u_in7 (.A(wordline[7]), .B(data[7]), .X(in[7]));
  sg13g2_and2_1 u_in8 (.A(wordline[8]), .B(data[8]), .X(in[8]));
  sg13g2_and2_1 u_in9 (.A(wordline[9]), .B(data[9]), .X(in[9]));
  sg13g2_and2_1 u_in10 (.A(wordline[10]), .B(data[10]), .X(in[10]));
  sg13g2_and2_1 u_in11 (.A(wordline[11]), .B(data[11]), .X(in[11]));
  sg13g2_and2_1 u_in12 (.A(wordline[12]), .B(data[12]), .X(in[12]));
  sg13g2_and2_1 u_in13 (.A(wordline[13]), .B(data[13]), .X(in[13]));
  sg13g2_and2_1 u_in14 (.A(wordline[14]), .B(data[14]), .X(in[14]));
  sg13g2_and2_1 u_in15 (.A(wordline[15]), .B(data[15]), .X(in[15]));

  ardom_or16_footed_1 u_or0 (.A0(in[0]), .A1(in[1]), .A2(in[2]), .A3(in[3]), .A4(in[4]), .A5(in[5]), .A6(in[6]), .A7(in[7]), .A8(in[8]), .A9(in[9]), .A10(in[10]), .A11(in[11]), .A12(in[12]), .A13(in[13]), .A14(in[14]), .A15(in[15]), .CLK(clkg), .X(x));

  // the same inputs through the kit's static tree
  sg13g2_nor4_1 u_nor0 (.A(in[0]), .B(in[1]), .C(in[2]), .D(in[3]), .Y(tree[0]));
  sg13g2_nor4_1 u_nor1 (.A(in[4]), .B(in[5]), .C(in[6]), .D(in[7]), .Y(tree[1]));
  sg13g2_nor4_1 u_nor2 (.A(in[8]), .B(in[9]), .C(in[10]), .D(in[11]), .Y(tree[2]));
  sg13g2_nor4_1 u_nor3 (.A(in[12]), .B(in[13]), .C(in[14]), .D(in[15]), .Y(tree[3]));
  sg13g2_nand4_1 u_nand (.A(tree[0]), .B(tree[1]), .C(tree[2]), .D(tree[3]), .Y(y));
endmodule
