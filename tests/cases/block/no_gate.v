// Only kit cells: a wordline and a data AND with no dynamic gate behind them.
module rf (clk, select, data, x);
  input clk;
  input select;
  input data;
  output x;
  wire wck, wordline;

  sg13g2_buf_1 u_wck (.A(clk), .X(wck));
  sg13g2_and2_1 u_wl0 (.A(select), .B(wck), .X(wordline));
  sg13g2_and2_1 u_in0 (.A(wordline), .B(data), .X(x));
endmodule
