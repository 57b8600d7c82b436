// X must stay high after its input falls early, until CLK falls, and go unknown while an input
// is high in precharge
`timescale 1ns/1ps
module hold_bench;
	reg [15:0] a;
	reg clk;
	wire x;
	integer errors;

	CELL dut (.A0(a[0]), .A1(a[1]), .A2(a[2]), .A3(a[3]), .A4(a[4]), .A5(a[5]), .A6(a[6]), .A7(a[7]),
		.A8(a[8]), .A9(a[9]), .A10(a[10]), .A11(a[11]), .A12(a[12]), .A13(a[13]), .A14(a[14]),
		.A15(a[15]), .CLK(clk), .X(x));

	task expect(input value, input [8*24-1:0] step);
		if (x !== value) begin
			$display("step %0s: X is %b, expected %b", step, x, value);
			errors = errors + 1;
		end
	endtask

	initial begin
		errors = 0;
		a = 0;
		clk = 0;
		#5 expect(1'b0, "precharge");
		clk = 1;
		#5 expect(1'b0, "evaluate, all low");
		a[7] = 1;
		#5 expect(1'b1, "A7 rises");
		a[7] = 0;
		#5 expect(1'b1, "A7 falls early");
		a[12] = 1;
		#5 expect(1'b1, "A12 rises too");
		a[12] = 0;
		#5 expect(1'b1, "A12 falls early");
		clk = 0;
		#5 expect(1'b0, "precharge again");
		clk = 1;
		#5 expect(1'b0, "next evaluation, all low");
		clk = 0;
		a[3] = 1;
		#5 expect(1'bx, "A3 high in precharge");
		a[3] = 0;
		#5 expect(1'b0, "A3 back low");
		a[15] = 1;
		#5 expect(1'bx, "A15 high in precharge");
		clk = 1;
		#5 expect(1'b1, "evaluate with A15 high");
		a[15] = 0;
		clk = 0;
		#5 expect(1'b0, "precharge, all low");
		$display("errors = %0d", errors);
		$finish;
	end
endmodule
